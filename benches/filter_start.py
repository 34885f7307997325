import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import oscillator
import quad
import spice

# logic times in clk_logic cycles, the reference divided by two
LOGIC_CYCLE = 16e-9
# rtl/sequencer.sv: BIAS_CYCLES, then START_CYCLES before the order read and SEARCH
BIAS_CYCLES = 63
START_CYCLES = 32
# rtl/band_search.sv: SETTLE runs until its timer reaches the settle time of SEARCH_CFG
# (reset value 16), so 17 cycles, then the first COUNT lasts window_cycles (128)
SETTLE_CYCLES = 17
COUNT_CYCLES = 128
# rtl/crossing_counter.sv: fb's Gray count reaches band search through two synchroniser
# flip-flops and the count register, so each end of the window is sampled 3 cycles early
CROSSING_CYCLES = 3

# en_bias rises this long after the start, from an operating point with everything off
EN_BIAS = 10e-9
EDGE = 100e-12
EN_VCO = EN_BIAS + BIAS_CYCLES * LOGIC_CYCLE
SEARCH = EN_VCO + START_CYCLES * LOGIC_CYCLE
WINDOW_START = SEARCH + (SETTLE_CYCLES - CROSSING_CYCLES) * LOGIC_CYCLE
WINDOW_STOP = WINDOW_START + COUNT_CYCLES * LOGIC_CYCLE

# band 0 is the band register's reset value, and band search loads band 4 as it starts
BAND_BEFORE = 0
FIRST_BAND = 4
CONTROL = oscillator.MIDDLE

# The tanks sit exactly balanced until en_vco, so they are kicked into the specified
# order once the tails conduct: the reference's 200 uA charges the tails' gates in
# about 20 ns. The i tank is kicked first and the q tank a quarter cycle later.
KICK_DELAY = 40e-9
KICK_CURRENT = 40e-3
KICK_WIDTH = 8e-12
QUARTER = 1 / (4 * 4.0e9)

FILTERED = ("xqvco.tail_gate", "xqvco.var_bias0", "xqvco.var_bias1", "xqvco.var_bias2")
TANKS = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")
SAVED = (*TANKS, *(f"v({node})" for node in FILTERED))

# The figure is a difference of two runs at one step, so the step's own shortfall in
# frequency cancels from it. At ss_hot the settled run read 0.54 % lower at 20 points a
# cycle than at 50, with the amplitude within 0.1 % and the bias nodes within 0.1 mV.
FASTEST = 4.4e9
STEPS = 20
STEP = 1 / (STEPS * FASTEST)

# each bias node is read as its mean over this span from the window's start
BIAS_SPAN = 4e-9
# the frequency trace averages groups of this many tank cycles
TRACE_CYCLES = 64
# a lag within this many degrees of 90 is the specified order
ORDER_SPREAD = 45.0

# the run goes on past the window, so the window's last cycle has its closing edge
AFTER_WINDOW = 2e-9
SETTLED_STOP = 60e-9


def sequence_sources(vdd):
    """en_bias, en_vco, the divider's reset and band bit 2 as the sequencer and band search drive them"""

    def step(time, rising):
        low, high = (0, vdd) if rising else (vdd, 0)
        return f"pwl(0 {low} {time:.6e} {low} {time + EDGE:.6e} {high})"

    if (BAND_BEFORE >> 2) & 1 or not (FIRST_BAND >> 2) & 1 or (BAND_BEFORE ^ FIRST_BAND) & 3:
        raise spice.SimulationError("the first band differs from the band before it in more than bit 2")
    return {
        "venable": f"venable en 0 {step(EN_BIAS, True)}",
        "ven_vco": f"ven_vco en_vco 0 {step(EN_VCO, True)}",
        "vrst_div": f"vrst_div rst_div 0 {step(SEARCH, False)}",
        "vband2": f"vband2 band2 0 {step(SEARCH, True)}",
    }


def settled_sources(vdd):
    """every control at its level during the first count"""
    return {
        "venable": f"venable en 0 {vdd}",
        "ven_vco": f"ven_vco en_vco 0 {vdd}",
        "vrst_div": "vrst_div rst_div 0 0",
        "vband2": f"vband2 band2 0 {vdd if (FIRST_BAND >> 2) & 1 else 0}",
    }


def kick_sources(start):
    """a charge into the i tank at start and into the q tank a quarter cycle later, q lagging i"""
    lines = []
    for name, (positive, negative), time in (("ikick_i", ("i_n", "i_p"), start), ("ikick_q", ("q_n", "q_p"), start + QUARTER)):
        pulse = f"pwl(0 0 {time:.6e} 0 {time + 1e-12:.6e} {KICK_CURRENT} {time + KICK_WIDTH:.6e} {KICK_CURRENT} {time + KICK_WIDTH + 1e-12:.6e} 0)"
        lines.append(f"{name} {positive} {negative} {pulse}")
    return lines


def replace_line(lines, first_word, new):
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [first_word]]
    if len(found) != 1:
        raise spice.SimulationError(f"the oscillator deck has no single {first_word} line")
    lines[found[0]] = new


def deck(corner, sequenced, stop, step=STEP):
    """the oscillator deck with its bias cell, en_vco, divider reset, band and preset driven apart

    sequenced gives the cold start from en_bias; otherwise every control is at its level
    during the first count from the operating point on, and the tanks start as in the vco bench.
    """
    vdd = corner["vdd"]
    text = oscillator.deck(corner, BAND_BEFORE if sequenced else FIRST_BAND, CONTROL, stop=stop, step=step, saved=SAVED, klu=True)
    lines = text.splitlines()
    sources = sequence_sources(vdd) if sequenced else settled_sources(vdd)

    # en_vco and the divider's reset apart from the bias cell's en, as in the macro
    for first_word, position, old, new in (("xqvco", -5, "en", "en_vco"), ("xdiv", -4, "vss", "rst_div")):
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [first_word]]
        if len(found) != 1 or lines[found[0]].split()[position] != old:
            raise spice.SimulationError(f"the oscillator deck has no single {first_word} line with {old} at {position}")
        words = lines[found[0]].split()
        words[position] = new
        lines[found[0]] = " ".join(words)
    lines = oscillator.with_buffer_enable(lines, "en_vco")
    replace_line(lines, "venable", sources["venable"])
    replace_line(lines, "vband2", sources["vband2"])

    # the sequencer holds preset high until band search has ended, so the filters stay shorted
    replace_line(lines, "vpreset", f"vpreset preset 0 {vdd}")

    if sequenced:
        starts = [k for k, line in enumerate(lines) if line.startswith((".ic ", "ikick "))]
        if len(starts) != 2:
            raise spice.SimulationError("the oscillator deck has no single .ic and ikick line")
        for k in reversed(starts):
            del lines[k]
    options = [k for k, line in enumerate(lines) if line.startswith(".options method=trap")]
    if len(options) != 1:
        raise spice.SimulationError("the oscillator deck has no single .options method=trap line")
    added = ["", "* sequencer", sources["ven_vco"], sources["vrst_div"]]
    if sequenced:
        added += ["", "* tank start in the specified order", *kick_sources(EN_VCO + KICK_DELAY)]
    lines[options[0]:options[0]] = added
    text = "\n".join(lines) + "\n"
    return text if sequenced else quad.with_start(text, vdd)


def phase_at(edges, times):
    """tank cycles completed at each time, from the rising edges by linear interpolation"""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("two or more rising edges in order wanted")
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise measure.MeasureError("a time lies outside the edges")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def window_frequency(edges, start, stop):
    """mean frequency between two times: tank cycles over the span, as a count sees them"""
    if not stop > start:
        raise measure.MeasureError(f"the window ends at {stop:.4g} s, not after its start at {start:.4g} s")
    first, last = phase_at(edges, [start, stop])
    return float((last - first) / (stop - start))


def frequency_trace(edges, cycles=TRACE_CYCLES):
    """mean frequency of each group of cycles, at the group's middle"""
    edges = np.asarray(edges, dtype=float)
    groups = (edges.size - 1) // cycles
    if groups < 1:
        raise measure.MeasureError(f"{edges.size} edges, a group of {cycles} cycles wanted")
    bounds = edges[: groups * cycles + 1 : cycles]
    return 0.5 * (bounds[1:] + bounds[:-1]), cycles / np.diff(bounds)


def bias_distance(t, v, final, start, span=BIAS_SPAN):
    """the node's mean over the span from start, less its final value"""
    return measure.average(t, v, start, start + span) - final


def tank_edges(table):
    return measure.crossings(table["time"], table["v(i_p)"] - table["v(i_n)"], 0.0, "rise")


def check_order(table, start, stop, cycles=16):
    """q's lag behind i over the cycles before stop, refused unless near 90 degrees"""
    t = table["time"]
    inside = (t >= start) & (t <= stop)
    lag = measure.phase_deg(t[inside], (table["v(i_p)"] - table["v(i_n)"])[inside], (table["v(q_p)"] - table["v(q_n)"])[inside], 0.0, cycles)
    if abs(lag - 90.0) > ORDER_SPREAD:
        raise measure.MeasureError(f"q lags i by {lag:.1f} deg, not in the specified order")
    return lag


def settled_frequency(table, cycles=oscillator.SETTLE_CYCLES):
    """frequency over the last cycles of the settled run, refused while it still moves"""
    edges = tank_edges(table)
    if edges.size < 2 * cycles + 1:
        raise measure.MeasureError(f"{edges.size} cycles in the settled run, {2 * cycles + 1} wanted")
    change = oscillator.frequency_change(table, cycles)
    if change > oscillator.SETTLED:
        raise measure.MeasureError(f"the settled run still moves by {change:.2g}")
    return float(cycles / (edges[-1] - edges[-1 - cycles]))


def figures(start_table, settled_table):
    """the first count's frequency against the settled one, each filtered node's distance from
    its final value at the window's start, and the largest drift of a node in the settled run

    The final values are the settled run's operating point, since the filtered nodes feed
    gates only and no DC current moves them once the tanks run.
    """
    edges = tank_edges(start_table)
    counted = window_frequency(edges, WINDOW_START, WINDOW_STOP)
    check_order(start_table, WINDOW_START, WINDOW_STOP)
    check_order(settled_table, 0.0, settled_table["time"][-1])
    settled = settled_frequency(settled_table)
    result = {"first_count_frequency": counted, "settled_frequency": settled, "difference": counted - settled}
    t = settled_table["time"]
    drifts = []
    for node in FILTERED:
        column = f"v({node})"
        final = settled_table[column][0]
        drifts.append(measure.average(t, settled_table[column], t[-1] - BIAS_SPAN, t[-1]) - final)
        result[node] = bias_distance(start_table["time"], start_table[column], final, WINDOW_START)
    result["settled_drift"] = measure.farthest(drifts, 0.0)
    return result


def trace_figures(table):
    """frequency of the first and last trace groups inside the window"""
    middles, frequencies = frequency_trace(tank_edges(table))
    inside = (middles >= WINDOW_START) & (middles <= WINDOW_STOP)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two trace groups inside the window")
    return frequencies[inside][0], frequencies[inside][-1]


def main():
    started = os.times()
    spice.share(2)
    corner = spice.corner()
    folder = Path(corner["dir"]) / "filter_start"
    jobs = [
        ("start", deck(corner, True, WINDOW_STOP + AFTER_WINDOW).replace("wave.txt", "start.txt")),
        ("settled", deck(corner, False, SETTLED_STOP).replace("wave.txt", "settled.txt")),
    ]
    oscillator.run_many(folder, jobs)
    start_table = measure.read_table(folder / "start.txt")
    settled_table = measure.read_table(folder / "settled.txt")
    result = figures(start_table, settled_table)
    early, late = trace_figures(start_table)

    spice.figure("first_count_ghz", result["first_count_frequency"] / 1e9)
    spice.figure("settled_ghz", result["settled_frequency"] / 1e9)
    spice.figure("difference_mhz", result["difference"] / 1e6)
    spice.figure("window_first_group_mhz", (early - result["settled_frequency"]) / 1e6)
    spice.figure("window_last_group_mhz", (late - result["settled_frequency"]) / 1e6)
    for node in FILTERED:
        spice.figure(f"{node.split('.')[-1]}_distance_mv", result[node] * 1e3)
    spice.figure("settled_drift_mv", result["settled_drift"] * 1e3)
    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"filter_start: {error}", file=sys.stderr)
        sys.exit(1)
