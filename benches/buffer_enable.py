"""The output buffer's en and clk_en on one buffer, run by hand.

python3 benches/buffer_enable.py HEADER FOLDER

HEADER is a kit header as signoff writes it for one corner. One cml2cmos is driven
by two 4 GHz sines (0.62 V differential peak, common mode at vdd) with 25 uA into
ibias, vb_tap at 1.0 V, and clkinv_4 and 30 fF on its output. clk_en is low for
10 ns and then switched sixteen times, 1 ns and a sixteenth of the period apart, so
each polarity meets eight phases of the output. A second run holds en low with the
inputs at rest.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import buffer_spread
import measure
import quad
import spice

FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.31
BIAS = 25e-6
TAP = 1.0
LOAD = "30f"
FIRST = 10e-9
STEP = PERIOD / 200

# the run starts from an operating point with the inputs already at full swing, which a
# tank never gives, so the first 2 ns are left out
SETTLE = 2e-9

# the bias cell's sink stops at ground, where an ideal source would pull ibias below it
SINK = f"i={BIAS:g}*tanh(v(ibias)/0.05)"


def deck(header, netlist, vdd, enabled):
    rises, falls, source = quad.enable_switches(vdd, first=FIRST)
    stop = falls[-1] + quad.ENABLE_TAIL
    inputs = (
        [f"vsrc_p in_p 0 sin({vdd} {AMPLITUDE:g} {FREQUENCY:g} 0 0 0)", f"vsrc_n in_n 0 sin({vdd} {AMPLITUDE:g} {FREQUENCY:g} 0 0 180)"]
        if enabled
        else [f"vsrc_p in_p 0 {vdd}", f"vsrc_n in_n 0 {vdd}"]
    )
    lines = [
        "* buffer enable",
        f".include {Path(header).resolve()}",
        spice.standard_cells(),
        f".include {Path(netlist).resolve()}",
        "",
        f"vbuf vdd_buf 0 {vdd}",
        f"vload vdd_load 0 {vdd}",
        f"vtap vb_tap 0 {TAP:g}",
        *inputs,
        f"bsink ibias 0 {SINK}",
        f"ven en 0 {vdd if enabled else 0}",
        f"vclk_en clk_en 0 {source if enabled else vdd}",
        "xbuf in_p in_n out ibias vb_tap en clk_en vdd_buf 0 cml2cmos",
        "xinv out 0 0 vdd_load vdd_load out_b sky130_fd_sc_hd__clkinv_4",
        f"cload out 0 {LOAD}",
        "",
        ".options method=trap klu",
        ".control",
        "save v(out) i(vbuf)",
        # a largest step equal to the print step stopped on a clk_en breakpoint at tt
        f"tran {STEP:.4g} {stop:.4g} 0 {0.8 * STEP:.4g}" if enabled else f"tran 10p 2n 0 10p",
        "wrdata wave.txt v(out) i(vbuf)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", rises, falls


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    header, folder = sys.argv[1], Path(sys.argv[2])
    vdd = buffer_spread.header_vdd(header)
    netlist = spice.ROOT / "spice/cml2cmos.sp"
    level = vdd / 2
    for name, enabled in (("enable", True), ("off", False)):
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(spice.SPICEINIT)
        text, rises, falls = deck(header, netlist, vdd, enabled)
        (run / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=run, check=False)
        problem = spice.failure((run / "deck.log").read_text(errors="replace"))
        if result.returncode or problem:
            raise spice.SimulationError(f"{name}: {problem or 'ngspice exited with ' + str(result.returncode)}")
        table = measure.read_table(run / "wave.txt")
        t, out = table["time"], table["v(out)"]
        if enabled:
            kept = t >= SETTLE
            t, out = t[kept], out[kept]
            runts, missed, early = quad.enable_figures(t, out, level, rises, falls)
            trains = quad.pulse_trains(t, out, level, 2 * PERIOD)
            highs, lows = quad.pulse_widths(t, out, level, rises[0])
            spice.figure("runts", runts)
            spice.figure("enable_missed", missed)
            spice.figure("start_pulses", early)
            spice.figure("shortest_high_ps", highs.min() * 1e12)
            spice.figure("shortest_low_ps", lows.min() * 1e12)
            spice.figure("latency_on_max_ps", max(start - rise for (start, _), rise in zip(trains, rises)) * 1e12)
            spice.figure("latency_off_max_ps", max(end - fall for (_, end), fall in zip(trains, falls)) * 1e12)
            spice.figure("duty_pct", 100 * np.median(highs) / (np.median(highs) + np.median(lows)))
            spice.figure("supply_ma", -np.mean(table["i(vbuf)"][table["time"] > rises[0]]) * 1e3)
        else:
            late = t > t[-1] / 2
            spice.figure("off_level_pct", 100 * np.max(np.minimum(np.abs(out[late]), np.abs(vdd - out[late]))) / vdd)
            spice.figure("off_current_ua", -np.mean(table["i(vbuf)"][late]) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"buffer_enable: {error}", file=sys.stderr)
        sys.exit(1)
