"""Delay spread of a CML-to-CMOS buffer under the kit's mismatch, run by hand.

python3 benches/buffer_spread.py NETLIST SUBCKT FOLDER HEADER [HEADER ...]

Each HEADER is a kit header as signoff writes it for one corner sample. Every
sample runs sixteen copies of SUBCKT on one 4 GHz differential sine (0.5 V
differential peak, common mode at vdd, 50 ohm a side), each with its own 25 uA
into ibias, vb_tap at 1.0 V, and clkinv_4 and 30 fF on its output.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import quad
import spice

BUFFERS = 16
FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.25
SOURCE_OHMS = 50
BIAS = 25e-6
TAP = 1.0
LOAD = "30f"

# the taps settle for about 10 ns, as in the quad bench
START = 10e-9
STOP = 14e-9
STEP = PERIOD / 200
CYCLES = 15

TRANSFER_WINDOW = (0.40, 0.56)
TRANSFER_STEP = 0.01
WORKERS = 3


def deck(header, netlist, subckt, vdd):
    lines = [
        f"* buffer spread, {subckt}",
        f".include {Path(header).resolve()}",
        spice.standard_cells(),
        f".include {Path(netlist).resolve()}",
        "",
        "* supplies and source",
        "vbuf vdd_buf 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vtap vb_tap 0 " + f"{TAP:g}",
        f"vsrc_p src_p 0 sin({{vdd}} {AMPLITUDE:g} {FREQUENCY:g} 0 0 0)",
        f"vsrc_n src_n 0 sin({{vdd}} {AMPLITUDE:g} {FREQUENCY:g} 0 0 180)",
        f"rsrc_p src_p in_p {SOURCE_OHMS}",
        f"rsrc_n src_n in_n {SOURCE_OHMS}",
        "vsweep sweep 0 0",
        "",
        "* buffers and loads",
    ]
    for k in range(BUFFERS):
        lines += [
            f"ibias_{k} ibias_{k} 0 {BIAS:g}",
            f"xbuf_{k} in_p in_n out_{k} ibias_{k} vb_tap vdd_buf 0 {subckt}",
            f"xinv_{k} out_{k} 0 0 vdd_load vdd_load out_{k}_b sky130_fd_sc_hd__clkinv_4",
            f"cload_{k} out_{k} 0 {LOAD}",
            f"rforce_{k} out_{k} sweep {quad.FORCED:g}",
        ]
    outputs = " ".join(f"v(out_{k})" for k in range(BUFFERS))
    inverted = " ".join(f"v(out_{k}_b)" for k in range(BUFFERS))
    transfer = " ".join(f"v(out_{k}) v(out_{k}_b)" for k in range(BUFFERS))
    lines += [
        "",
        ".options method=trap",
        f".save v(src_p) v(src_n) i(vbuf) i(vload) {outputs} {inverted}",
        ".control",
        f"dc vsweep {TRANSFER_WINDOW[0] * vdd:.4f} {TRANSFER_WINDOW[1] * vdd:.4f} {TRANSFER_STEP:g}",
        f"wrdata transfer.txt {transfer}",
        *(f"alter rforce_{k} = {quad.RELEASED:g}" for k in range(BUFFERS)),
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"wrdata tran.txt v(src_p) v(src_n) i(vbuf) i(vload) {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def header_vdd(header):
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == "vdd":
            return spice.number(words[2])
    raise measure.MeasureError(f"{header}: no .param vdd")


def delays(t, reference, output, level, start):
    """delay of each rising output edge after start from the rising reference edge before it"""
    references = measure.crossings(t, reference, 0.0, "rise")
    edges = measure.crossings(t, output, level, "rise")
    edges = edges[edges > start]
    if edges.size < CYCLES or references.size == 0:
        raise measure.MeasureError(f"{edges.size} output edges after {start:g} s, {CYCLES} wanted")
    before = np.searchsorted(references, edges) - 1
    if np.any(before < 0):
        raise measure.MeasureError("an output edge comes before the first reference edge")
    values = edges - references[before]
    if np.ptp(values) > 0.25 * np.median(np.diff(references)):
        raise measure.MeasureError("the output does not follow the reference cycle by cycle")
    return values


def slope(t, v, level, start):
    """mean rate of rise where the output crosses level after start"""
    t, v = measure._check(t, v)
    rate = np.gradient(v, t)
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > start]
    if edges.size == 0:
        raise measure.MeasureError("no rising edge to read a slope at")
    return float(np.mean(np.interp(edges, t, rate)))


def pooled_sigma(groups):
    """standard deviation about each group's own mean, pooled over the groups"""
    groups = [np.asarray(group, dtype=float) for group in groups]
    if not groups or any(group.ndim != 1 or group.size < 2 for group in groups):
        raise measure.MeasureError("groups of at least two values wanted")
    if not all(np.all(np.isfinite(group)) for group in groups):
        raise measure.MeasureError("a value is not finite")
    squares = sum(float(np.sum((group - group.mean()) ** 2)) for group in groups)
    freedom = sum(group.size for group in groups) - len(groups)
    return float(np.sqrt(squares / freedom))


def measure_sample(transfer, table, vdd):
    thresholds = [
        quad.switching_threshold(transfer[f"v(out_{k})"], transfer[f"v(out_{k}_b)"])
        for k in range(BUFFERS)
    ]
    common = float(np.mean(thresholds))
    t = table["time"]
    reference = table["v(src_p)"] - table["v(src_n)"]
    own, shared, duties, lows, highs, slopes, drifts = [], [], [], [], [], [], []
    for k, level in enumerate(thresholds):
        v = table[f"v(out_{k})"]
        values = delays(t, reference, v, level, START)
        own.append(float(np.mean(values)))
        drifts.append(float(np.mean(values[-4:]) - np.mean(values[:4])))
        slopes.append(slope(t, v, level, START))
        shared.append(float(np.mean(delays(t, reference, v, common, START))))
        window = (t >= START) & (t <= STOP)
        duties.append(measure.duty(t[window], v[window], level, CYCLES))
        lows.append(float(v[window].min()))
        highs.append(float(v[window].max()))
    end = t[-1]
    begin = end - 16 * PERIOD
    return {
        "own": own,
        "shared": shared,
        "thresholds": thresholds,
        "slope": float(np.mean(slopes)),
        "drift": max(drifts, key=abs),
        "duty": duties,
        "low": min(lows),
        "high": max(highs),
        "swing": min(h - l for h, l in zip(highs, lows)) / vdd,
        "buffer_current": -measure.average(t, table["i(vbuf)"], begin, end) / BUFFERS,
        "load_current": -measure.average(t, table["i(vload)"], begin, end) / BUFFERS,
    }


def run_sample(header, netlist, subckt, folder):
    vdd = header_vdd(header)
    folder = Path(folder)
    spice.run_now(folder, "spread", deck(header, netlist, subckt, vdd))
    return measure_sample(
        measure.read_table(folder / "transfer.txt"), measure.read_table(folder / "tran.txt"), vdd
    )


def main(arguments):
    if len(arguments) < 4:
        raise SystemExit(__doc__.strip())
    netlist, subckt, folder, *headers = arguments
    folder = Path(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [
            pool.submit(run_sample, header, netlist, subckt, folder / Path(header).stem)
            for header in headers
        ]
        results = [job.result() for job in jobs]
    for header, result in zip(headers, results):
        name = Path(header).stem
        spice.figure(f"{name}_sigma_own_ps", np.std(result["own"], ddof=1) * 1e12)
        spice.figure(f"{name}_sigma_shared_ps", np.std(result["shared"], ddof=1) * 1e12)
        spice.figure(f"{name}_delay_ps", np.mean(result["own"]) * 1e12)
        spice.figure(f"{name}_threshold_sigma_mv", np.std(result["thresholds"], ddof=1) * 1e3)
        spice.figure(f"{name}_slope_mv_per_ps", result["slope"] * 1e-9)
        spice.figure(f"{name}_drift_ps", result["drift"] * 1e12)
        spice.figure(f"{name}_duty_min_pct", min(result["duty"]) * 100)
        spice.figure(f"{name}_duty_max_pct", max(result["duty"]) * 100)
        spice.figure(f"{name}_low_v", result["low"])
        spice.figure(f"{name}_high_v", result["high"])
        spice.figure(f"{name}_swing_pct", result["swing"] * 100)
        spice.figure(f"{name}_buffer_ma", result["buffer_current"] * 1e3)
        spice.figure(f"{name}_load_ma", result["load_current"] * 1e3)
    spice.figure("pooled_sigma_own_ps", pooled_sigma([r["own"] for r in results]) * 1e12)
    spice.figure("pooled_sigma_shared_ps", pooled_sigma([r["shared"] for r in results]) * 1e12)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
