import subprocess
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top, so the upper metals stay readable
LAYERS = [
    ("nwell", (64, 20), "#d8d8a0"),
    ("diff", (65, 20), "#3cb043"),
    ("tap", (65, 44), "#1f6f2a"),
    ("poly", (66, 20), "#d03030"),
    ("li", (67, 20), "#8060c0"),
    ("met1", (68, 20), "#3070e0"),
    ("met2", (69, 20), "#e08020"),
    ("met3", (70, 20), "#20a0a0"),
    ("capm", (89, 44), "#606060"),
    ("met4", (71, 20), "#c040a0"),
]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("git rev-parse failed: not in a git working copy")
    return result.stdout.strip()


def main(gds, output):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell("cml_div2")
    if cell is None:
        raise SystemExit(f"{gds} holds no cell cml_div2")

    figure, axes = plt.subplots(figsize=(7.0, 6.0), dpi=120)
    for name, (layer, datatype), color in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            hull = polygon.to_dtype(layout.dbu).each_point_hull()
            polygons.append([(point.x, point.y) for point in hull])
        alpha = 0.35 if name in ("met3", "met4", "capm", "nwell") else 0.7
        axes.add_collection(PolyCollection(polygons, facecolors=color, edgecolors="none", alpha=alpha, label=name))

    box = cell.dbbox()
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"cml_div2, {box.width():.1f} x {box.height():.1f} um, built by layout/cml_div2.py at {commit()}", fontsize=9)
    axes.legend(loc="upper center", ncol=5, fontsize=7, frameon=False, bbox_to_anchor=(0.5, -0.1))
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_cml_div2.py GDS PNG")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
