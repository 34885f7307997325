import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for band in vco.BANDS:
        frequencies = [
            vco.measure_run(folder / "vco" / f"band{band}_{int(round(control * 100)):03d}.txt")["frequency"] / 1e9
            for control in vco.CONTROLS
        ]
        axes.plot(vco.CONTROLS, frequencies, marker=".", label=f"band {band}")
    axes.axhspan(3.9, 4.1, color="grey", alpha=0.2, linewidth=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, vco bench at {folder.name} (schematic)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
