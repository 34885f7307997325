import os
import re
import sys
from pathlib import Path

import measure
import spice

CYCLES = 48
SETTLE = 8e-9
RESET_CYCLES = 4
STEPS = 50
WINDOW = 16
TOLERANCE = 0.002
VB_TAP = 1.0

# the next stage, taken from spice/ where the configuration lists the divider alone
LOADS = {"cml2cmos": "spice/cml2cmos.sp", "tspc_div2": "spice/tspc_div2.sp"}

# differential peak at the tank, from the oscillator's amplitude at each process
AMPLITUDE = {"ss": 0.49}
DEFAULT_AMPLITUDE = 0.62


def missing_loads(netlist_text):
    """the load files whose subcircuit the netlist does not define"""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE))
    return [path for cell, path in LOADS.items() if cell not in {name.lower() for name in defined}]


def deck(frequency, amplitude, table, loads):
    step = 1 / (STEPS * frequency)
    stop = SETTLE + CYCLES / frequency
    release = RESET_CYCLES / frequency
    return f"""cml_div2 at {frequency / 1e9:.2f} GHz
{spice.includes(*loads)}

* supplies and bias
vdd_div vdd_div 0 {{vdd}}
vdd_load vdd_load 0 {{vdd}}
vtap vb_tap 0 {VB_TAP}
ibias_div ibias_div 0 25u
ibias_buf ibias_buf 0 25u
vrst rst_drive 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 50e-12:.4e} 0)
rrst rst_drive rst 1k

* tank model, 100 ohm a side
vclkp source_p 0 sin({{vdd}} {amplitude / 2} {frequency:.6e} 0 0 0)
vclkn source_n 0 sin({{vdd}} {amplitude / 2} {frequency:.6e} 0 0 180)
rclkp source_p clk_p 100
rclkn source_n clk_n 100

xdiv clk_p clk_n out_p out_n ibias_div vb_tap rst vdd_div 0 cml_div2
xbuf out_p out_n clock ibias_buf vb_tap vdd_load vdd_load vdd_load 0 cml2cmos
xtspc clock tspc_out 0 vdd_load 0 tspc_div2
cw_clock clock 0 10f

.options method=trap
.control
save v(clock) i(vdd_div)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
* resample so that the final time step, which can repeat the stop time, is not written
linearize v(clock) vdd_div#branch
wrdata {table} v(clock) i(vdd_div)
.endc
.end
"""


def check_point(table, frequency, vdd):
    """Divided-by-two clock with full swing over the last output cycles, and the divider's current."""
    t = table["time"]
    clock = table["v(clock)"]
    current = -table["i(vdd_div)"]
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    if rises.size < WINDOW + 1:
        # a stalled divider still draws current, taken over the span the window would have had
        start, stop = t[-1] - 2 * WINDOW / frequency, t[-1]
        return False, measure.average(t, current, start, stop)
    start, stop = rises[-1 - WINDOW], rises[-1]
    divided = measure.frequency(t, clock, vdd / 2, WINDOW)
    window = (t >= start) & (t <= stop)
    low = clock[window].min() < 0.1 * vdd
    high = clock[window].max() > 0.9 * vdd
    exact = abs(divided / (frequency / 2) - 1) <= TOLERANCE
    return bool(low and high and exact), measure.average(t, current, start, stop)


def main():
    started = os.times()
    corner = spice.corner()
    folder = Path(corner["dir"]) / "cml_div2"
    amplitude = AMPLITUDE.get(corner["process"], DEFAULT_AMPLITUDE)
    loads = missing_loads(Path(corner["netlist"]).read_text())
    frequencies = [round(2.6 + 0.2 * index, 1) * 1e9 for index in range(19)]

    jobs = []
    tables = []
    for frequency in frequencies:
        name = f"f{frequency / 1e8:.0f}"
        tables.append(folder / f"{name}.txt")
        jobs.append((name, deck(frequency, amplitude, tables[-1], loads)))
    spice.run_many(folder, jobs, workers=2)

    correct = []
    currents = []
    for frequency, table in zip(frequencies, tables):
        ok, current = check_point(measure.read_table(table), frequency, corner["vdd"])
        correct.append(ok)
        currents.append(current)

    low, high = measure.passing_range(frequencies, correct, 4.0e9)

    spice.figure("fmin_ghz", low / 1e9)
    spice.figure("fmax_ghz", high / 1e9)
    spice.figure("current_ma", currents[frequencies.index(4.0e9)] * 1e3)

    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"cml_div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
