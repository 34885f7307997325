import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import oscillator
import spice

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
TANKS = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")
TARGET = 4.0e9
TOLERANCE = 8e6
FINAL_TOLERANCE = 20e6

# The search starts at the band and vctrl that this bench kept at the corner, mismatch
# samples included, or in band 3 at the window's middle elsewhere. The step and gain
# below only choose the next trial point, and every kept point is measured. A jump of
# several bands that lands farther from 4.0 GHz falls back to one band.
FIRST_BAND = 3
STARTS = {"tt": (4, 0.92), "ss_hot": (5, 0.886), "ff_cold": (4, 0.874)}
# the gain is taken as known within 25 % when a start estimates its band's middle
KVCO_SPREAD = 0.25
BAND_STEP = 80e6
BAND_JUMP = 3
KVCO = 450e6
WINDOW = (0.45, 1.25)
SEARCH_STOP = 6e-9
SEARCH_STEPS = 62.5
SEARCH_CYCLES = 16
SEARCH_TRIES = 6

# The buffers' input taps and the ss_hot amplitude settle for about 10 ns after the
# start-up kick. Re-read on the 27 runs of a whole run, the last 16 cycles of 14 ns
# gave quarters within 0.05 degrees and duties within 0.04 % of those of 16 ns.
STOP = 14e-9
CYCLES = 16
STEPS = 200

# Each load inverter's transfer is swept in place before the transient, over
# 0.40 to 0.56 of the supply only: every point of the whole deck needs gmin stepping
# (about 1.4 s), and the thresholds of every corner and sample lay between 0.44 and
# 0.52 of it. 10 mV steps place the threshold within 0.02 mV of a 2 mV sweep at tt.
TRANSFER_WINDOW = (0.40, 0.56)
TRANSFER_STEP = 0.01
FORCED = 1e-3
RELEASED = 1e12

# a pulse narrower than this at an output is a runt to the serializer
RUNT = 100e-12

# The buffers leave power-down 0.1 ns into the start, as en_vco starts them in the macro,
# so their flip-flops start cleared. clk_en stays low through the start and is then
# switched sixteen times, 1 ns and a sixteenth of the period apart, so that each polarity
# meets eight phases of the output. The first edge waits 20 ns, three time constants of
# the driver's self-bias (15 kohm and 400 fF), which power-down leaves at ground; the
# sequencer raises clk_en microseconds later. An edge takes effect within four output
# cycles: two flip-flops, the latch and the gate.
ENABLE_RELEASE = 0.1e-9
ENABLE_FIRST = 20e-9
ENABLE_SPACING = 1e-9 + 1 / (16 * TARGET)
ENABLE_EDGES = 16
ENABLE_RISE = 30e-12
ENABLE_TAIL = 1.2e-9
ENABLE_STEPS = 80
ENABLE_LATENCY = 1e-9

# with en_vco low the outputs and the five buffers' supply are read over the second half
OFF_STOP = 2e-9
OFF_STEP = 10e-12
OUTPUTS = (*CLOCKS, "div2")

# the I coil against the Q coil, with nominal devices
COIL_CASES = {"larger": 1.002, "smaller": 0.998}


def switching_threshold(vin, vout):
    """input level where an inverter's output equals its input, from a dc sweep"""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 3:
        raise measure.MeasureError("the sweep must be two equal one-dimensional arrays")
    if np.any(np.diff(vin) <= 0):
        raise measure.MeasureError("the sweep input does not rise")
    difference = vout - vin
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] < 0))[0]
    if index.size != 1 or np.any(difference[1:] > difference[:-1] + 1e-9):
        raise measure.MeasureError("the output does not cross the input exactly once, falling")
    k = index[0]
    return float(vin[k] + difference[k] * (vin[k + 1] - vin[k]) / (difference[k] - difference[k + 1]))


def load_thresholds(table):
    """switching threshold of each clock's own load inverter, from its transfer in place"""
    return [switching_threshold(table[f"v({clock})"], table[f"v({clock}_b)"]) for clock in CLOCKS]


def quarter_errors(edges, cycles):
    """mean departure from 90 degrees of each quarter period, clk0 to clk90 first

    edges holds the rising crossings of clk0, clk90, clk180 and clk270 in that
    order. In each of the cycles periods of clk0 before its last two, every
    clock's first edge is followed to the next edge of the clock after it, and
    the span is taken against the clk0 period, so a reversed order reads as
    180 degrees.
    """
    if len(edges) != 4:
        raise measure.MeasureError(f"four clocks wanted, {len(edges)} given")
    edges = [np.asarray(clock, dtype=float) for clock in edges]
    starts = edges[0]
    if starts.size < cycles + 2:
        raise measure.MeasureError(f"{starts.size} clk0 edges, {cycles + 2} wanted")
    period = (starts[-2] - starts[-2 - cycles]) / cycles

    def following(clock, time):
        later = clock[clock >= time]
        if later.size == 0:
            raise measure.MeasureError("a clock has no edge after the last clk0 cycles")
        return later[0]

    errors = []
    for start in starts[-2 - cycles:-2]:
        spans = []
        for k in range(4):
            edge = following(edges[k], start)
            spans.append(following(edges[(k + 1) % 4], edge + 1e-15) - edge)
        errors.append(360.0 * np.array(spans) / period - 90.0)
    return np.mean(errors, axis=0)


def worst_signed(values):
    """the value of largest magnitude, with its sign"""
    return measure.farthest(values, 0.0)


def coil_quarter(errors):
    """magnitude of the worst quarter over the coil cases"""
    return abs(worst_signed(errors))


def swing_pct(t, v, start, vdd):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if vdd <= 0:
        raise measure.MeasureError("the supply must be positive")
    window = v[t >= start]
    if window.size < 2:
        raise measure.MeasureError("nothing after the start time")
    return float(100.0 * (window.max() - window.min()) / vdd)


def pulse_widths(t, v, level, start):
    """widths of every whole high and low pulse that begins after start, in time order

    A pulse is the span between two neighbouring crossings of level. The pulse
    running at start and the one still running at the end are left out.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size and not t[0] <= start < t[-1]:
        raise measure.MeasureError("the start lies outside the run")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges >= start]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two edges after the start")
    high = np.isin(edges[:-1], rises)
    widths = np.diff(edges)
    return widths[high], widths[~high]


def short_pulses(t, v, level, start, shortest=RUNT):
    """number of high and low pulses after start that are narrower than shortest"""
    high, low = pulse_widths(t, v, level, start)
    return int(np.count_nonzero(high < shortest) + np.count_nonzero(low < shortest))


def pulse_trains(t, v, level, gap):
    """start and end of each train of pulses, a train ending where no rise follows within gap

    A train starts at its first rise and ends at the fall after its last rise, or at
    infinity when it runs to the end.
    """
    if gap <= 0:
        raise measure.MeasureError("the gap must be positive")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size == 0:
        return []
    breaks = np.nonzero(np.diff(rises) > gap)[0]
    firsts = rises[np.concatenate([[0], breaks + 1])]
    lasts = rises[np.concatenate([breaks, [rises.size - 1]])]
    trains = []
    for first, last in zip(firsts, lasts):
        after = falls[falls > last]
        trains.append((float(first), float(after[0]) if after.size else np.inf))
    return trains


def missed_enable_edges(trains, rises, falls, latency):
    """clk_en edges that did not take effect within latency, and trains that no edge opened

    Train k must start within latency after clk_en's rise k and end within latency
    after its fall k; a rise with no fall after it leaves its train running to the end.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if latency <= 0:
        raise measure.MeasureError("the latency must be positive")
    if not falls.size <= rises.size <= falls.size + 1 or np.any(falls < rises[:falls.size]) or np.any(rises[1:] < falls[:rises.size - 1]):
        raise measure.MeasureError("clk_en's rises and falls must alternate, a rise first")
    missed = abs(len(trains) - rises.size)
    for k, (start, end) in enumerate(trains[:rises.size]):
        opened = rises[k] <= start <= rises[k] + latency
        closed = falls[k] <= end <= falls[k] + latency if k < falls.size else end == np.inf
        missed += (not opened) + (not closed)
    return int(missed)


def enable_switches(vdd, first=ENABLE_FIRST, spacing=ENABLE_SPACING, edges=ENABLE_EDGES, rise=ENABLE_RISE):
    """clk_en's rise and fall times and its pwl source, low until first and then alternating"""
    times = first + spacing * np.arange(edges)
    points = ["0 0"]
    for k, time in enumerate(times):
        before, after = (0, vdd) if k % 2 == 0 else (vdd, 0)
        points += [f"{time:.6e} {before}", f"{time + rise:.6e} {after}"]
    return times[0::2], times[1::2], f"pwl({' '.join(points)})"


def enable_figures(t, v, level, rises, falls, latency=ENABLE_LATENCY, gap=2 / TARGET):
    """runts, clk_en edges without effect and pulses before the first rise, at one output"""
    t = np.asarray(t, dtype=float)
    runts = short_pulses(t, v, level, t[0])
    trains = pulse_trains(t, v, level, gap)
    missed = missed_enable_edges(trains, rises, falls, latency)
    early = int(np.count_nonzero(measure.crossings(t, v, level, "rise") < rises[0]))
    return runts, missed, early


def off_figures(table, vdd, outputs=OUTPUTS):
    """largest distance of an output from its nearer rail, as a share of vdd, and the
    buffers' mean supply current, both over the run's second half"""
    if vdd <= 0:
        raise measure.MeasureError("the supply must be positive")
    t = table["time"]
    late = t >= 0.5 * (t[0] + t[-1])
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError("too few points in the second half")
    levels = []
    for output in outputs:
        v = table[f"v({output})"][late]
        levels.append(float(np.max(np.minimum(np.abs(v), np.abs(vdd - v)))))
    current = -float(np.mean(table["i(vbuffers)"][late]))
    return 100.0 * max(levels) / vdd, current


def with_qorder(text, netlist):
    """qorder placed on the tanks as in the macro, unless the deck has it already"""
    if "wave.txt" not in text or ".options method=trap" not in text:
        raise spice.SimulationError("the oscillator deck has changed its form")
    if " qorder" in text:
        return text
    text = text.replace(".options method=trap", QORDER + ".options method=trap", 1)
    return text.replace("\n", "\n" + qorder_include(netlist), 1)


# bias outputs against vdd at tt, only a first guess for the operating point
BIAS_LEVELS = {"vb_var0": 0.314, "vb_var1": 0.561, "vb_var2": 0.835, "vb_tap": 0.570, "vmid": 0.469}


def with_start(text, vdd):
    """the bias outputs given a first guess near their levels

    From the default start a newton step at tt sample 6 took a varactor gate to
    about -75 V and the model's cosh overflowed, so ngspice logged an error. The
    guess is dropped once the operating point converges.
    """
    if ".options method=trap" not in text:
        raise spice.SimulationError("the oscillator deck has changed its form")
    if ".nodeset" in text:
        return text
    guess = " ".join(f"v({node})={fraction * vdd:.4f}" for node, fraction in BIAS_LEVELS.items())
    return text.replace(".options method=trap", f".nodeset {guess}\n.options method=trap", 1)


def search_deck(corner, band, control, name):
    text = oscillator.deck(corner, band, control, stop=SEARCH_STOP, step=1 / (SEARCH_STEPS * TARGET), saved=("v(i_p)", "v(i_n)"), klu=True)
    text = with_start(with_qorder(text, corner["netlist"]), corner["vdd"])
    return text.replace("wave.txt", f"{name}.txt")


def frequency_of(table):
    t = table["time"]
    return measure.frequency(t, table["v(i_p)"] - table["v(i_n)"], 0.0, SEARCH_CYCLES)


def find_lock_point(frequency_at, start=None):
    """band and vctrl where frequency_at(band, control) gives 4.0 GHz

    The band kept is the one whose middle of the window runs nearest 4.0 GHz,
    as band search keeps it, and vctrl is then found by secant steps. A start
    away from the middle keeps its band without a run at the middle when the
    middle's frequency, estimated along KVCO, lies clearly within a band step.
    """
    results = {}

    def run(band, control):
        control = float(np.clip(round(control, 4), *WINDOW))
        if (band, control) not in results:
            results[band, control] = frequency_at(band, control)
        return control, results[band, control]

    middle = 0.5 * sum(WINDOW)
    band, first = start if start is not None else (FIRST_BAND, middle)
    control, frequency = run(band, first)
    if control != middle:
        steps = (TARGET - frequency - KVCO * (middle - control)) / BAND_STEP
        spread = KVCO_SPREAD * KVCO * abs(middle - control) / BAND_STEP
        if round(steps) != 0 or abs(abs(steps) - 0.5) < spread:
            control, frequency = run(band, middle)

    if control == middle:
        for _ in range(SEARCH_TRIES):
            move = int(np.clip(band + round((TARGET - frequency) / BAND_STEP), 0, 7)) - band
            move = int(np.clip(move, -BAND_JUMP, BAND_JUMP))
            if move == 0:
                break
            _, following = run(band + move, middle)
            if abs(following - TARGET) >= abs(frequency - TARGET) and abs(move) > 1:
                move = int(np.sign(move))
                _, following = run(band + move, middle)
            if abs(following - TARGET) >= abs(frequency - TARGET):
                break
            band, frequency = band + move, following

    near = min((abs(value - TARGET), point) for (kept, point), value in results.items() if kept == band)
    if near[0] <= TOLERANCE:
        return band, near[1]
    last = (control, frequency)
    wanted = last[0] + (TARGET - frequency) / KVCO
    for _ in range(SEARCH_TRIES):
        control, frequency = run(band, wanted)
        if abs(frequency - TARGET) <= TOLERANCE:
            return band, control
        if control == last[0]:
            break
        slope = (frequency - last[1]) / (control - last[0])
        if slope <= 0:
            raise measure.MeasureError(f"band {band} does not tune upwards near {control:.3f} V")
        last = (control, frequency)
        wanted = control + (TARGET - frequency) / slope
    raise measure.MeasureError(f"no control in band {band} gives 4.0 GHz within {TOLERANCE / 1e6:.0f} MHz")


def oscillator_runs(corner, folder):
    def frequency_at(band, control):
        name = f"search_band{band}_{int(round(control * 1e4)):05d}"
        oscillator.fall_back(spice.run, folder, name, search_deck(corner, band, control, name))
        return frequency_of(measure.read_table(folder / f"{name}.txt"))

    return frequency_at


def with_transfer(text, vdd, table):
    """the load inverters' inputs held on one swept source for a dc sweep, then let go

    The sweep runs in the same deck as the transient, so each inverter keeps its
    own mismatch draw. A milliohm holds each input during the sweep and is
    raised to a teraohm before the transient.

    en is held low through the sweep and raised before the transient. With the
    buffers on, each driver rests at its own threshold in a dc solution and the
    retiming flip-flops with it, and at tt sample 8 every point of the sweep
    failed gmin and source stepping and took about a CPU minute of transient op.
    The loads' transfer does not see en: at tt sample 7 both ways agreed within
    0.04 mV.
    """
    if ".options method=trap" not in text or "\ntran " not in text or "\nsave " not in text:
        raise spice.SimulationError("the oscillator deck has changed its form")
    enables = re.findall(r"^venable en 0 (\S+)$", text, re.MULTILINE)
    if len(enables) != 1:
        raise spice.SimulationError("the deck has no single en source")
    text = re.sub(r"^venable en 0 \S+$", "venable en 0 0", text, count=1, flags=re.MULTILINE)
    if "vsweep " in text:
        raise spice.SimulationError("the deck sweeps its loads already")
    for clock in CLOCKS:
        if f"xinv_{clock} {clock} vss vss vdd_load vdd_load {clock}_b sky130_fd_sc_hd__clkinv_4" not in text:
            raise spice.SimulationError(f"the deck has no load inverter on {clock}")
    force = ["* load inverters' transfer", "vsweep sweep 0 0"]
    force += [f"rforce_{clock} {clock} sweep {FORCED:g}" for clock in CLOCKS]
    text = text.replace(".options method=trap", "\n".join(force) + "\n\n.options method=trap", 1)
    columns = [f"v({clock}) v({clock}_b)" for clock in CLOCKS]
    sweep = [
        f"dc vsweep {TRANSFER_WINDOW[0] * vdd:.4f} {TRANSFER_WINDOW[1] * vdd:.4f} {TRANSFER_STEP:g}",
        f"wrdata {table} " + " ".join(columns),
        *(f"alter rforce_{clock} = {RELEASED:g}" for clock in CLOCKS),
        f"alter venable = {enables[0]}",
    ]
    head, marker, rest = text.partition("\nsave ")
    saved, newline, rest = rest.partition("\n")
    saved += " " + " ".join(f"v({clock}_b)" for clock in CLOCKS)
    text = head + marker + saved + newline + rest
    return text.replace("\ntran ", "\n" + "\n".join(sweep) + "\ntran ", 1)


def with_coil_scale(text, scale):
    """the I coil's inductance scaled against the Q coil's"""
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xcoil_i"] and line.split()[-1] == "coil"]
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} I coils in the deck, one expected")
    lines[found[0]] += f" inductance_scale={scale:.6g}"
    return "\n".join(lines)


def quad_deck(corner, band, control, name, transfer=True, coil_scale=None):
    probes = tuple(f"v({clock})" for clock in CLOCKS)
    text = oscillator.deck(corner, band, control, stop=STOP, step=1 / (STEPS * TARGET), probes=probes, saved=TANKS, klu=True)
    text = with_start(with_qorder(text, corner["netlist"]), corner["vdd"])
    if transfer:
        text = with_transfer(text, corner["vdd"], f"{name}_transfer.txt")
    if coil_scale is not None:
        text = with_coil_scale(text, coil_scale)
    return text.replace("wave.txt", f"{name}.txt")


def enable_deck(corner, band, control, name):
    """the quad run from the start with the buffers released and clk_en switched, at
    ENABLE_STEPS points a cycle"""
    step = 1 / (ENABLE_STEPS * TARGET)
    stop = ENABLE_FIRST + ENABLE_SPACING * (ENABLE_EDGES - 1) + ENABLE_TAIL
    probes = tuple(f"v({clock})" for clock in CLOCKS)
    text = oscillator.deck(corner, band, control, stop=stop, step=step, probes=probes, saved=("v(i_p)", "v(i_n)"), klu=True)
    text = with_start(with_qorder(text, corner["netlist"]), corner["vdd"])
    _, _, source = enable_switches(corner["vdd"])
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["vclock_enable"]]
    trans = [k for k, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1 or len(trans) != 1:
        raise spice.SimulationError("the oscillator deck has no single clk_en source and tran line")
    lines[found[0]] = f"vclock_enable clk_en 0 {source}"
    # A largest step equal to the print step stopped a hand bench on a clk_en breakpoint
    # with a step of 1.6e-24 s at tt; 0.8 of it ran through at every corner.
    words = lines[trans[0]].split()
    words[-1] = f"{0.8 * step:.4g}"
    lines[trans[0]] = " ".join(words)
    lines = oscillator.with_buffer_enable(lines, "en_buffers")
    release = f"pwl(0 0 {ENABLE_RELEASE:.4e} 0 {ENABLE_RELEASE + ENABLE_RISE:.4e} {corner['vdd']})"
    lines.insert(found[0] + 1, f"ven_buffers en_buffers 0 {release}")
    return "\n".join(lines).replace("wave.txt", f"{name}.txt")


def off_deck(corner, band, control, name):
    """the oscillator and the buffers with en_vco low and the bias cell on, the tanks at rest
    and the five buffers on a supply of their own"""
    vdd = corner["vdd"]
    saved = tuple(f"v({output})" for output in OUTPUTS) + ("i(vbuffers)",)
    text = oscillator.deck(corner, band, control, stop=OFF_STOP, step=OFF_STEP, saved=saved)
    text = with_start(with_qorder(text, corner["netlist"]), vdd)
    lines = [line for line in text.split("\n") if not line.startswith((".ic ", "ikick "))]
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xqvco"]]
    if len(found) != 1 or lines[found[0]].split()[-5] != "en":
        raise spice.SimulationError("the oscillator deck has no single xqvco line with en at -5")
    words = lines[found[0]].split()
    words[-5] = "en_vco"
    lines[found[0]] = " ".join(words)
    lines = oscillator.with_buffer_enable(lines, "en_vco")
    for k, line in enumerate(lines):
        if line.split()[:1] and line.split()[0] in oscillator.BUFFERS:
            words = line.split()
            words[-3] = "vdd_buffers"
            lines[k] = " ".join(words)
    options = [k for k, line in enumerate(lines) if line.startswith(".options method=trap")]
    if len(options) != 1:
        raise spice.SimulationError("the oscillator deck has no single .options method=trap line")
    lines[options[0]:options[0]] = ["* en_vco low, the buffers on their own supply", "ven_vco en_vco 0 0", f"vbuffers vdd_buffers 0 {vdd}", ""]
    return "\n".join(lines).replace("wave.txt", f"{name}.txt")


# qorder on the tanks as in the macro, with its output to the logic's input
QORDER = "xqorder i_p i_n q_p q_n order vb_tap vdd_load vss qorder\ncw_order order vss 5f\n\n"


def qorder_include(netlist):
    """the qorder cell when the configuration does not list it"""
    text = Path(netlist).read_text(errors="replace").lower()
    if ".subckt qorder " in text:
        return ""
    path = spice.ROOT / "spice/qorder.sp"
    if not path.is_file():
        raise spice.SimulationError(f"no file {path}")
    return f".include {path}\n"


def measure_quad(table, levels, vdd):
    """figures of a quad run, each clock read at its own load inverter's threshold"""
    levels = [float(level) for level in levels]
    if len(levels) != 4 or not all(0 < level < vdd for level in levels):
        raise measure.MeasureError("four thresholds within the supply wanted")
    t = table["time"]
    i_diff = table["v(i_p)"] - table["v(i_n)"]
    q_diff = table["v(q_p)"] - table["v(q_n)"]
    frequency = measure.frequency(t, i_diff, 0.0, CYCLES)
    start = t[-1] - CYCLES / frequency
    edges = [measure.crossings(t, table[f"v({clock})"], level, "rise") for clock, level in zip(CLOCKS, levels)]
    errors = quarter_errors(edges, CYCLES)
    figures = {
        "frequency": frequency,
        "quarters": errors,
        "quad_error": abs(worst_signed(errors)),
        "quad_signed": worst_signed(errors),
        "tank_error": measure.phase_deg(t, i_diff, q_diff, 0.0, CYCLES) - 90.0,
        "amplitude_i": measure.amplitude(t, i_diff, start),
        "amplitude_q": measure.amplitude(t, q_diff, start),
        "swing": {},
        "duty": {},
    }
    for clock, level in zip(CLOCKS, levels):
        v = table[f"v({clock})"]
        figures["swing"][clock] = swing_pct(t, v, start, vdd)
        figures["duty"][clock] = 100.0 * measure.duty(t, v, level, CYCLES)
    return figures


def main():
    started = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = spice.corner()
    folder = Path(corner["dir"]) / "quad"
    nominal = re.sub(r"_sample_\d+$", "", corner["name"])

    band, control = find_lock_point(oscillator_runs(corner, folder), STARTS.get(nominal))
    decks = [("quad", quad_deck(corner, band, control, "quad"))]
    # the coil, clk_en and en_vco cases, with nominal devices only, run beside it
    if not corner["seed"]:
        decks += [(f"coil_{case}", quad_deck(corner, band, control, f"coil_{case}", transfer=False, coil_scale=scale)) for case, scale in COIL_CASES.items()]
        decks += [("enable", enable_deck(corner, band, control, "enable")), ("off", off_deck(corner, band, control, "off"))]
    oscillator.run_many(folder, decks, workers=2)
    levels = load_thresholds(measure.read_table(folder / "quad_transfer.txt"))
    figures = measure_quad(measure.read_table(folder / "quad.txt"), levels, corner["vdd"])
    # the search runs take a coarser step, which moves the frequency by a few MHz
    if abs(figures["frequency"] - TARGET) > FINAL_TOLERANCE:
        raise measure.MeasureError(f"the quad run is at {figures['frequency'] / 1e9:.4f} GHz, not 4.0 GHz")

    spice.figure("band", band)
    spice.figure("vctrl_v", control)
    spice.figure("frequency_ghz", figures["frequency"] / 1e9)
    for clock, level in zip(CLOCKS, levels):
        spice.figure(f"threshold_{clock}_v", level)
    for clock, error in zip(CLOCKS, figures["quarters"]):
        spice.figure(f"quarter_{clock}_deg", error)
    spice.figure("quad_error_deg", figures["quad_error"])
    spice.figure("quad_signed_deg", figures["quad_signed"])
    spice.figure("early_error_deg", min(figures["quarters"]))
    spice.figure("tank_error_deg", figures["tank_error"])
    spice.figure("amplitude_i_v", figures["amplitude_i"])
    spice.figure("amplitude_q_v", figures["amplitude_q"])
    for clock in CLOCKS:
        spice.figure(f"swing_{clock}_pct", figures["swing"][clock])
        spice.figure(f"duty_{clock}_pct", figures["duty"][clock])
    spice.figure("swing_min_pct", min(figures["swing"].values()))
    spice.figure("duty_min_pct", min(figures["duty"].values()))
    spice.figure("duty_max_pct", max(figures["duty"].values()))

    # the coil case is read at the loads' thresholds, which do not see the coils
    if not corner["seed"]:
        worst = []
        for case in COIL_CASES:
            name = f"coil_{case}"
            coil = measure_quad(measure.read_table(folder / f"{name}.txt"), levels, corner["vdd"])
            spice.figure(f"coil_{case}_quarter_deg", coil["quad_signed"])
            spice.figure(f"coil_{case}_tank_deg", coil["tank_error"])
            worst.append(coil["quad_signed"])
        spice.figure("coil_quarter_deg", coil_quarter(worst))

        table = measure.read_table(folder / "enable.txt")
        rises, falls, _ = enable_switches(corner["vdd"])
        totals = np.zeros(3, dtype=int)
        for clock, level in zip(CLOCKS, levels):
            counts = enable_figures(table["time"], table[f"v({clock})"], level, rises, falls)
            for name, count in zip(("runts", "enable_missed", "start_pulses"), counts):
                spice.figure(f"{name}_{clock}", count)
            totals += counts
        for name, total in zip(("runts", "enable_missed", "start_pulses"), totals):
            spice.figure(name, total)

        level, current = off_figures(measure.read_table(folder / "off.txt"), corner["vdd"])
        spice.figure("off_level_pct", level)
        spice.figure("off_current_ua", current * 1e6)

    ended = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(end.ru_utime + end.ru_stime - begin.ru_utime - begin.ru_stime for begin, end in zip(started, ended))
    spice.figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
