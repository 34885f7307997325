import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    run = sys.argv[3] if len(sys.argv) > 3 else "settling"
    table = measure.read_table(folder / f"{run}.txt")
    t = table["time"]
    level = 0.5 * max(table["v(ref)"].max(), table["v(fb)"].max())
    reference = measure.crossings(t, table["v(ref)"], level)
    errors = measure.phase_errors(reference, measure.crossings(t, table["v(fb)"], level))

    model = measure.read_table(folder / "step_model.txt")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(reference * 1e6, errors * 1e12, ".", markersize=3, label=f"{run} run (schematic)")
    top.plot(model["reference_edge"] * 1e6, model["model_error"] * 1e12, linewidth=0.8, label="phase-domain model")
    top.legend(fontsize=8)
    top.axhline(100, color="grey", linewidth=0.8, linestyle="--")
    top.axhline(-100, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("phase error at PFD (ps)")
    bottom.plot(t * 1e6, table["v(vctrl)"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Lock transient at {folder.name}, {run} run of the loop bench (schematic)\n{folder}", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
