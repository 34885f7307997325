import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    record_path, output = Path(arguments[0]), Path(arguments[1])
    title = arguments[2] if len(arguments) > 2 else str(record_path)
    record = json.loads(record_path.read_text())
    history = np.asarray(record["history"], dtype=float)
    if history.ndim != 2 or history.shape[1] != 4 or not len(history):
        raise SystemExit(f"{record_path}: no cold start history")
    time = history[:, 0] - record["started_us"]
    band, vctrl, frequency = history[:, 1], history[:, 2], history[:, 3]
    lock = record["lock_us"]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), dpi=100)
    # the oscillator is off before en_vco, so those cycles are left blank
    top.plot(time, np.where(frequency > 0, frequency / 1e9, np.nan), linewidth=0.8)
    top.axhline(4.0, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("oscillator (GHz)")
    middle.step(time, band, where="post", linewidth=0.8)
    middle.set_ylabel("band")
    middle.set_yticks(range(8))
    bottom.plot(time, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from reset release (us)")
    if lock is not None:
        for axis in (top, middle, bottom):
            axis.axvline(lock, color="tab:red", linewidth=0.8, linestyle=":")
        top.text(lock, top.get_ylim()[1], " lock", color="tab:red", fontsize=8, va="top")
    top.set_title(title, fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
