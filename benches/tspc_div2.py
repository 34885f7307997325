import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

FREQUENCIES_GHZ = [0.125, 0.25, 0.5, 1.0, 1.4, 1.7, 2.0, 2.4, 2.8, 3.2, 3.6, 4.0, 4.5, 5.0, 6.0]
SETTLE_CYCLES = 8
MEASURE_CYCLES = 40
RESET_NS = 1.0
EDGE_PS = 50.0


def clock_source(period):
    high = 0.5 * period - EDGE_PS * 1e-12
    return (
        f"vclk src vss pulse(0 {{vdd}} 0 {EDGE_PS}p {EDGE_PS}p {high:.6e} {period:.6e})\n"
        "rsrc src drive 50\n"
        "cpad drive vss 0.4p\n"
        "xdrive drive vss vss vdd vdd clk sky130_fd_sc_hd__clkinv_4\n"
    )


def stage_deck(name, frequency):
    period = 1.0 / frequency
    stop = RESET_NS * 1e-9 + (SETTLE_CYCLES + MEASURE_CYCLES) * period
    return f"""tspc_div2 stage at {frequency / 1e9:.3f} GHz
{spice.includes()}
{spice.standard_cells()}

vsupply vdd vss {{vdd}}
vground vss 0 0
vreset rst vss pwl(0 {{vdd}} {RESET_NS * 0.8}n {{vdd}} {RESET_NS}n 0)
{clock_source(period)}
xdut clk out rst vdd vss tspc_div2
xnext out next rst vdd vss tspc_div2
cw_next next vss 2f

.options method=trap
.control
save v(clk) v(out)
tran {period / 50:.6e} {stop:.6e} 0 {period / 50:.6e}
wrdata {name}.txt v(clk) v(out)
.endc
.end
"""


def chain_deck(frequency):
    period = 1.0 / frequency
    stop = RESET_NS * 1e-9 + 64 * period
    return f"""four tspc_div2 stages at {frequency / 1e9:.3f} GHz
{spice.includes()}
{spice.standard_cells()}

vsupply vdd vss {{vdd}}
vchain vchain vdd 0
vground vss 0 0
vreset rst vss pwl(0 {{vdd}} {RESET_NS * 0.8}n {{vdd}} {RESET_NS}n 0)
{clock_source(period)}
x1 clk d1 rst vchain vss tspc_div2
x2 d1 d2 rst vchain vss tspc_div2
x3 d2 d3 rst vchain vss tspc_div2
x4 d3 fb rst vchain vss tspc_div2
xpfd fb vdd vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
cw_fb fb vss 10f

.options method=trap
.control
save v(fb) i(vchain)
tran {period / 50:.6e} {stop:.6e} 0 {period / 50:.6e}
wrdata chain.txt v(fb) i(vchain)
.endc
.end
"""


def divides(table, frequency, vdd):
    time = table["time"]
    clock = table["v(clk)"]
    out = table["v(out)"]
    start = RESET_NS * 1e-9 + SETTLE_CYCLES / frequency
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("the run ends before the measured cycles")
    if np.min(out[window]) > 0.1 * vdd or np.max(out[window]) < 0.9 * vdd:
        return False
    rises = measure.crossings(time[window], out[window], 0.5 * vdd)
    clock_rises = measure.crossings(time[window], clock[window], 0.5 * vdd)
    if rises.size < MEASURE_CYCLES // 2 - 2:
        return False
    expected = 2.0 / frequency
    if np.max(np.abs(np.diff(rises) / expected - 1.0)) > 0.02:
        return False
    return abs(2 * rises.size - clock_rises.size) <= 2


def dividing_range(frequencies, passing):
    """the unbroken run of dividing frequencies from the lowest one that divides

    Read from the bottom, a stage too slow for the highest band still gives the top of
    its range rather than no figure.
    """
    dividing = [f for f, flag in zip(frequencies, passing, strict=True) if flag]
    if not dividing:
        raise measure.MeasureError("the stage divides at no frequency of the sweep")
    return measure.passing_range(frequencies, passing, dividing[0])


def held_in_reset(table, vdd):
    return np.interp(0.8 * RESET_NS * 1e-9, table["time"], table["v(out)"]) >= 0.9 * vdd


def chain_current(table, vdd):
    """supply current of the four stages over the last 16 ns, once the chain is seen to divide by 16"""
    time = table["time"]
    output = measure.frequency(time, table["v(fb)"], 0.5 * vdd, 2)
    if abs(output / 125e6 - 1.0) > 0.01:
        raise measure.MeasureError(f"chain output at {output / 1e6:.2f} MHz, not 125 MHz")
    stop = time[-1]
    return -measure.average(time, table["i(vchain)"], stop - 16e-9, stop)


def main():
    corner = spice.corner()
    folder = Path(corner["dir"]) / "tspc_div2"
    vdd = corner["vdd"]
    started = os.times()

    names = [f"stage_{index:02d}" for index in range(len(FREQUENCIES_GHZ))]
    jobs = [(name, stage_deck(name, f * 1e9)) for name, f in zip(names, FREQUENCIES_GHZ)]
    jobs.append(("chain", chain_deck(2.0e9)))
    spice.run_many(folder, jobs)

    passing = []
    for name, f in zip(names, FREQUENCIES_GHZ):
        table = measure.read_table(folder / f"{name}.txt")
        passing.append(divides(table, f * 1e9, vdd))
    table = measure.read_table(folder / f"{names[FREQUENCIES_GHZ.index(2.0)]}.txt")
    if not held_in_reset(table, vdd):
        raise measure.MeasureError("rst does not hold out high")
    low, high = dividing_range(FREQUENCIES_GHZ, passing)
    spice.figure("fmin_ghz", low)
    spice.figure("fmax_ghz", high)

    # the chain's current is read only where the chain divides by 16 at 2 GHz, which
    # chain_divides reports, so a slow stage still gives its range figures
    try:
        current = chain_current(measure.read_table(folder / "chain.txt"), vdd)
    except measure.MeasureError as error:
        print(f"tspc_div2: no chain current: {error}", file=sys.stderr)
        spice.figure("chain_divides", 0)
    else:
        spice.figure("chain_divides", 1)
        spice.figure("current_ma", current * 1e3)
    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"tspc_div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
