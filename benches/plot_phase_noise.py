import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from model import noise as noise_model

LABELS = {
    "vco": "oscillator, tank noise through the ISF",
    "vco_varactor": "oscillator, varactor gate feeds",
    "vco_tail": "oscillator, tail reference and tails",
    "bias": "bias cell through the tails and varactor biases",
    "pump": "charge pump",
    "filter": "filter resistors R1 and R3",
    "divider_pfd": "divider and PFD",
}


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: plot_phase_noise.py NOISE_JSON [PNG]", file=sys.stderr)
        sys.exit(2)
    source = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else HERE.parent / "doc/plots/phase_noise.png"
    data = json.loads(source.read_text())
    params = data["params"]
    f = noise_model.grid()

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    total = np.zeros(f.size)
    for name, entry in data["sources"].items():
        spectrum = noise_model.output_noise(entry, f, params)
        total += spectrum
        part = data["parts"][name] * 1e15
        axes.semilogx(f, noise_model.ssb_dbc(spectrum), linewidth=1, label=f"{LABELS.get(name, name)}, {part:.0f} fs")
    axes.semilogx(f, noise_model.ssb_dbc(total), color="black", linewidth=1.6, label=f"total, {data['jitter'] * 1e12:.2f} ps rms")

    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    corner = data.get("corner", "unknown corner")
    axes.set_title(
        f"Phase noise by source at {corner}, loop closed, reference taken as noiseless\n"
        f"estimate from the model on simulated sensitivities and device noise (schematic)\n"
        f"run {data['run']}",
        fontsize=7,
    )
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
