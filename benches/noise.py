import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# benches/model.py shares the model package's name, so the root comes first
sys.path[:0] = [str(HERE.parent), str(HERE)]
from model import noise as noise_model

import measure as measurements
import spice
import oscillator

TARGET = 4.0e9
PERIOD = 1 / TARGET
STEPS = 200

# charge kicks on i_p, one a window, the last one doubled to show the response is linear
PHASES = 20
CHARGE = 20e-15
KICK_RAMP = 1e-12
KICK_FLAT = 2e-12
START = 4e-9
WINDOW = 8
SETTLE = 5
BEFORE = 3
LINEARITY_TOLERANCE = 0.15

# the four tank nodes are equal by symmetry, and within a core the flicker of the
# tail reaches both nodes with one sign, so it adds as amplitudes
TANK_NODES = 4
FLICKER_PAIRS = 2

# slow noise is read above its floor at 100 MHz, just above the band, where the
# coils' thermal noise into a held tank node is within 6 % of its level at 1 kHz
SLOW = 1e3
FLOOR = 1e8
SWEEP = "dec 20 1e3 1e8"
BAND_TOP = 1e8

# a lightly damped bias loop can peak within one coarse step, so every sweep
# is run again finely round its peak
PEAK_SPAN = 1.3
PEAK_POINTS = 160

# to the reference frequency, where the folded white level is read
PUMP_SWEEP = "dec 20 1e3 1e9"

# each varactor section's gate bias is moved in its own short run, and the
# section gains must add up to the fit's Kvco
SECTIONS = 3
GATES = ("xcore_i.g{}_p", "xcore_i.g{}_n", "xcore_q.g{}_p", "xcore_q.g{}_n")
SHIFT = 0.02
GAIN_STOP = 6e-9
GAIN_CYCLES = 16
GAIN_TOLERANCE = 0.3

# parts of the oscillator deck that stand in for the filter and the pump
BENCH_PARTS = ("onoise_rcontrol", "onoise_rpump")
BIAS_PART = ".xbias."

PUMP_UNIT = 50e-6
REFERENCE = 125e6


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# impulse sensitivity


def kick_schedule():
    times = [START + k * WINDOW * PERIOD + (k % PHASES) / PHASES * PERIOD for k in range(PHASES + 1)]
    charges = [CHARGE] * PHASES + [2 * CHARGE]
    return np.array(times), np.array(charges)


def kick_source(times, charges):
    points = ["0 0"]
    for start, charge in zip(times, charges):
        current = charge / (KICK_RAMP + KICK_FLAT)
        points += [
            f"{start:.6e} 0",
            f"{start + KICK_RAMP:.6e} {current:.6e}",
            f"{start + KICK_RAMP + KICK_FLAT:.6e} {current:.6e}",
            f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0",
        ]
    return "ikick_isf 0 i_p pwl(" + " ".join(points) + ")"


def isf_deck(corner, band, control):
    times, charges = kick_schedule()
    stop = START + (PHASES + 1) * WINDOW * PERIOD
    step = PERIOD / STEPS
    text = oscillator.deck(corner, band, control, stop=stop)
    head, marker, _ = text.partition(".options method=trap")
    if not marker:
        raise spice.SimulationError("the oscillator deck has no .options method=trap line")
    lines = [
        head.rstrip(),
        "",
        "* charge kicks on i_p",
        kick_source(times, charges),
        "",
        ".options method=trap",
        ".control",
        "save v(i_p) v(i_n) v(q_p) v(q_n)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "wrdata isf.txt v(i_p) v(i_n) v(q_p) v(q_n)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def kick_response(edges, kick_time, next_time, settle_time, before=BEFORE):
    """phase of the kick in its cycle and the phase shift it leaves (rad, an advance is positive)

    The rising edges just before the kick and those after it has settled share one
    period in a least-squares fit, and the step between the two lines is the shift.
    """
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    pre = index[edges < kick_time][-before:]
    post = index[(edges > kick_time + settle_time) & (edges < next_time)]
    if pre.size < 2 or post.size < 2:
        raise measurements.MeasureError(f"too few edges around the kick at {kick_time:.4g} s")
    chosen = np.concatenate((pre, post))
    columns = np.column_stack((np.ones(chosen.size), chosen, np.isin(chosen, post)))
    (_, period, delay), *_ = np.linalg.lstsq(columns, edges[chosen], rcond=None)
    if not period > 0:
        raise measurements.MeasureError("the edges do not advance")
    phase = np.mod(2 * np.pi * (kick_time - edges[pre[-1]]) / period, 2 * np.pi)
    return float(phase), float(-2 * np.pi * delay / period)


def uniform_isf(phases, sensitivities, points=PHASES):
    """sensitivities at scattered phases, interpolated round the cycle onto equal steps"""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if phases.size < 4 or phases.shape != sensitivities.shape:
        raise measurements.MeasureError("the ISF needs four or more kicks")
    if np.unique(np.round(phases, 6)).size != phases.size:
        raise measurements.MeasureError("two kicks fall at the same phase")
    grid = 2 * np.pi * np.arange(points) / points
    return grid, np.interp(grid, phases, sensitivities, period=2 * np.pi)


def measure_isf(path):
    table = measurements.read_table(path)
    t = table["time"]
    difference = table["v(i_p)"] - table["v(i_n)"]
    times, charges = kick_schedule()
    edges = measurements.crossings(t, difference, 0.0, "rise")
    if edges.size < 2 or t[-1] < times[-1] + (SETTLE + 2) * PERIOD:
        raise measurements.MeasureError(f"{path}: the run ends before the last kick has settled")
    before = t < times[0]
    amplitude = measurements.amplitude(t[before], difference[before], times[0] - 2 * PERIOD)
    if amplitude < oscillator.MINIMUM_AMPLITUDE:
        raise measurements.MeasureError(f"{path}: no oscillation before the kicks ({amplitude:.3g} V)")

    centres = times + KICK_RAMP + KICK_FLAT / 2
    ends = np.append(times[1:], t[-1])
    results = [kick_response(edges, centre, end, SETTLE * PERIOD) for centre, end in zip(centres, ends)]
    phases = np.array([phase for phase, _ in results])
    shifts = np.array([shift for _, shift in results])

    # the doubled kick against the single kick nearest it in phase
    distance = np.abs(np.angle(np.exp(1j * (phases[:PHASES] - phases[-1]))))
    nearest = int(np.argmin(distance))
    single = shifts[nearest] / charges[nearest]
    double = shifts[-1] / charges[-1]
    if single == 0 or abs(double / single - 1) > LINEARITY_TOLERANCE:
        raise measurements.MeasureError(
            f"{path}: a doubled kick moved the phase {2 * double / single:.3g} times as far, so the kicks are not small"
        )
    grid, isf = uniform_isf(phases[:PHASES], shifts[:PHASES] / charges[:PHASES])

    # tank voltages over the last whole cycle before the first kick
    first = edges[edges < times[0]]
    if first.size < 3:
        raise measurements.MeasureError(f"{path}: too few cycles before the first kick")
    cycle_start, cycle_end = first[-3], first[-2]
    instants = cycle_start + grid / (2 * np.pi) * (cycle_end - cycle_start)
    tanks = {node: np.interp(instants, t, table[f"v({node})"]) for node in ("i_p", "i_n", "q_p", "q_n")}
    return {
        "phases": grid,
        "isf": isf,
        "kick_phases": phases,
        "kick_shifts": shifts,
        "linearity": float(double / single),
        "frequency": float(1 / (cycle_end - cycle_start)),
        "amplitude": float(amplitude),
        "tanks": tanks,
    }


# device noise at the cycle's bias points


def thermal_coil(netlist_text, temperature):
    """the coil with its temperature written in, because a resistor whose value reads
    temper becomes a behavioural source and is silent in .noise"""
    found = re.search(r"^\.subckt\s+coil\b.*?^\.ends\b[^\n]*", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise spice.SimulationError("no coil subcircuit in the netlist")
    text = found.group(0)
    # pi is known to behavioural sources only, so the copy defines it
    text = re.sub(r"^(\.subckt\s+)coil\b([^\n]*)", r"\1coil_thermal\2\n.param pi=3.141592653589793", text, flags=re.IGNORECASE)
    text = re.sub(r"^(\.ends)\b.*$", r"\1 coil_thermal", text, flags=re.IGNORECASE | re.MULTILINE)
    return re.sub(r"\btemper\b", f"({temperature:g})", text, flags=re.IGNORECASE)


def forced_deck(corner, band, control):
    """the oscillator deck held still, every tank node on a source, the coils made noisy"""
    text = oscillator.deck(corner, band, control)
    head, marker, _ = text.partition("\n.ic ")
    if not marker:
        raise spice.SimulationError("the oscillator deck has no .ic line")
    coils = 0
    lines = []
    for line in head.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xcoil") and words[-1].lower() == "coil":
            line = " ".join(words[:-1] + ["coil_thermal"])
            coils += 1
        lines.append(line)
    if coils != 2:
        raise spice.SimulationError(f"{coils} coils in the oscillator deck, two expected")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST names no file")
    netlist = Path(netlist).read_text()
    lines += [
        "",
        thermal_coil(netlist, corner["temp"]),
        "",
        "* tank nodes held, the current into i_p read through hsense",
        "vforce_ip force_ip 0 dc 1.8 ac 1",
        "vsense_ip force_ip i_p 0",
        "hsense_ip sense_ip 0 vsense_ip 1",
        "vforce_in i_n 0 dc 1.8",
        "vforce_qp q_p 0 dc 1.8",
        "vforce_qn q_n 0 dc 1.8",
        "",
        "* klu breaks .noise",
        ".options sparse",
    ]
    return "\n".join(lines)


def alter_tanks(tanks, k):
    sources = (("i_p", "vforce_ip"), ("i_n", "vforce_in"), ("q_p", "vforce_qp"), ("q_n", "vforce_qn"))
    return [f"alter {source} dc = {tanks[node][k]:.6f}" for node, source in sources]


def noise_lines(output, source, analysis, name):
    # the spectral plot is the one before the integrated plot that noise leaves current
    return [f"noise v({output}) {source} {analysis} 1", "setplot previous", f"wrdata {name}.txt all"]


def conducting_phase(tanks):
    """the phase where i_n is highest, so the tail current reaches i_p through its switch"""
    return int(np.argmax(np.asarray(tanks["i_n"]) - np.asarray(tanks["i_p"])))


def tank_noise_deck(corner, band, control, tanks, frequency):
    """per phase the slow and the floor density and the density at the oscillation
    frequency, and at the conducting phase a sweep for the shape of the slow noise"""
    lines = [forced_deck(corner, band, control), ".control"]
    for k in range(len(tanks["i_p"])):
        lines += alter_tanks(tanks, k)
        lines += noise_lines("sense_ip", "vforce_ip", f"lin 2 {SLOW:g} {FLOOR:g}", f"low{k:02d}")
        lines += noise_lines("sense_ip", "vforce_ip", f"lin 2 {frequency:.6e} {1.01 * frequency:.6e}", f"high{k:02d}")
    lines += alter_tanks(tanks, conducting_phase(tanks))
    lines += noise_lines("sense_ip", "vforce_ip", SWEEP, "shape")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shifted_deck(corner, band, control, section=None):
    """the oscillator deck with one section's gate bias raised by SHIFT"""
    text = oscillator.deck(corner, band, control, stop=GAIN_STOP)
    if section is None:
        return text
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xqvco"]]
    if len(found) != 1:
        raise spice.SimulationError("the oscillator deck has no single xqvco line")
    words = lines[found[0]].split()
    net = f"vb_var{section}"
    if words.count(net) != 1:
        raise spice.SimulationError(f"xqvco does not take {net} once")
    words[words.index(net)] = f"{net}_shifted"
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"vshift {net}_shifted {net} dc {SHIFT}")
    return "\n".join(lines)


def oscillation_frequency(path):
    table = measurements.read_table(path)
    difference = table["v(i_p)"] - table["v(i_n)"]
    return measurements.frequency(table["time"], difference, 0.0, GAIN_CYCLES)


def section_gains(nominal, shifted, kvco):
    """frequency per volt on each section's gate, from runs with its bias raised by SHIFT

    A section's capacitance follows its gate less vctrl on the wells, so the gains
    are negative and add up to minus Kvco.
    """
    gains = (np.asarray(shifted, dtype=float) - nominal) / SHIFT
    if gains.shape != (SECTIONS,) or not np.all(np.isfinite(gains)):
        raise measurements.MeasureError("one frequency for each varactor section is needed")
    if np.any(gains > GAIN_TOLERANCE * kvco / SECTIONS):
        raise measurements.MeasureError(f"a section's gain is positive: {gains / 1e6} MHz/V")
    if abs(-gains.sum() / kvco - 1) > GAIN_TOLERANCE:
        raise measurements.MeasureError(
            f"the section gains add up to {-gains.sum() / 1e6:.0f} MHz/V against Kvco {kvco / 1e6:.0f} MHz/V"
        )
    return np.minimum(gains, 0.0)


def fm_deck(corner, band, control, gains, analysis, name):
    """frequency noise (Hz/rtHz as volts on fm) from the noise of the twelve varactor gates"""
    nodes = []
    weights = []
    for section, gain in enumerate(gains):
        for gate in GATES:
            nodes.append(f"xqvco.{gate.format(section)} 0")
            weights.append(f"{gain / len(GATES):.6e}")
    lines = [
        forced_deck(corner, band, control),
        "",
        "* sum of the gate voltages weighted by their share of the gain",
        f"efm fm 0 poly({len(nodes)}) {' '.join(nodes)} 0 {' '.join(weights)}",
        ".control",
        *noise_lines("fm", "vforce_ip", analysis, name),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def peak_deck(corner, band, control, tanks, window):
    """a finer sweep round the peak of the coarse shape sweep, so a resonance is integrated whole"""
    lines = [forced_deck(corner, band, control), ".control"]
    lines += alter_tanks(tanks, conducting_phase(tanks))
    low, high = window
    lines += noise_lines("sense_ip", "vforce_ip", f"lin {PEAK_POINTS} {low:.6e} {high:.6e}", "shape_peak")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_totals(table):
    """each device's output noise (V^2/Hz) from a noise plot, its generators left out"""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        cuts = [k for k, char in enumerate(name) if char in "._" and k > len("onoise")]
        if any(name[:k] in known for k in cuts):
            continue
        totals[name] = table[name] ** 2
    if not totals:
        raise measurements.MeasureError("no device noise in the noise plot")
    total = sum(totals.values())
    if not np.allclose(total, table["onoise_spectrum"] ** 2, rtol=0.02):
        raise measurements.MeasureError("the device noises do not add up to the output noise")
    return totals


def split_noise(path):
    """output noise density (V^2/Hz) of the oscillator's own devices and of the bias cell"""
    table = measurements.read_table(path)
    totals = device_totals(table)
    bias = sum(value for name, value in totals.items() if BIAS_PART in name)
    own = sum(
        value for name, value in totals.items() if BIAS_PART not in name and name not in BENCH_PARTS
    )
    return table["frequency"], {"vco": np.atleast_1d(own), "bias": np.atleast_1d(bias)}


def peak_window(f, density, top=BAND_TOP, reach=3):
    """a span round the point that stands highest above its neighbours on a log scale"""
    f = np.asarray(f, dtype=float)
    level = np.log(np.maximum(np.asarray(density, dtype=float), 1e-300))
    inside = np.arange(reach, f.size - reach)
    inside = inside[f[inside] <= top]
    if inside.size == 0:
        raise measurements.MeasureError("too few points in the sweep to find its peak")
    prominence = level[inside] - 0.5 * (level[inside - reach] + level[inside + reach])
    centre = f[inside[np.argmax(prominence)]]
    return centre / PEAK_SPAN, centre * PEAK_SPAN


def sweep_window(path):
    f, groups = split_noise(path)
    return peak_window(f, groups["vco"] + groups["bias"])


def merged(*paths):
    """the groups of several sweeps as one spectrum in rising frequency"""
    parts = [split_noise(path) for path in paths]
    f = np.concatenate([part[0] for part in parts])
    order = np.argsort(f, kind="stable")
    keep = np.append(np.diff(f[order]) > 0, True)
    groups = {
        group: np.concatenate([part[1][group] for part in parts])[order][keep] for group in parts[0][1]
    }
    return f[order][keep], groups


def phase_levels(low_path, high_path):
    """for each group: white level at the oscillation frequency, and slow density
    above the floor (both A^2/Hz)"""
    low_f, low = split_noise(low_path)
    _, high = split_noise(high_path)
    if low_f.size != 2 or abs(low_f[0] / SLOW - 1) > 0.01 or abs(low_f[1] / FLOOR - 1) > 0.01:
        raise measurements.MeasureError(f"{low_path}: the slow points are not at {SLOW:g} and {FLOOR:g} Hz")
    return {group: (float(high[group][0]), max(float(low[group][0] - low[group][1]), 0.0)) for group in low}


def slow_shape(f, density):
    """a group's slow density above its floor, relative to its value at the slowest point"""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    floor = np.exp(np.interp(np.log(FLOOR), np.log(f), np.log(np.maximum(density, 1e-300))))
    excess = np.maximum(density - floor, 0.0)
    if not excess[0] > 1e-6 * floor:
        raise measurements.MeasureError("no slow noise above the floor at the slowest point")
    if abs(f[0] / SLOW - 1) > 0.01:
        raise measurements.MeasureError(f"the sweep does not start at {SLOW:g} Hz")
    return np.where(f < FLOOR, excess / excess[0], 0.0)


def oscillator_sources(isf, levels, f, shapes):
    """open-loop phase noise of each group from its ISF and cyclostationary densities"""
    sources = {}
    for group in ("vco", "bias"):
        white = np.array([level[group][0] for level in levels])
        slow = np.array([level[group][1] for level in levels])
        density = TANK_NODES * noise_model.isf_phase_noise(f, isf, 1.0, white)
        density += FLICKER_PAIRS**2 * noise_model.upconverted(f, isf, 1.0, slow, shapes[group])
        sources[group] = density
    return sources


# pump


def pump_code(lock):
    """the lock point's pump code, or the code nearest its measured current"""
    if "code" in lock:
        code = int(lock["code"])
    else:
        icp = float(lock["icp"])
        code = int(round(icp / PUMP_UNIT))
        # the current moves about 10 % with the bias voltage
        if code >= 1 and abs(code * PUMP_UNIT - icp) > 0.15 * icp:
            raise measurements.MeasureError(f"no pump code gives {icp:.3g} A")
    if not 1 <= code <= 15:
        raise measurements.MeasureError(f"pump code {code} is not 1 to 15")
    return code


def pump_bias(corner, code):
    vdd = corner["vdd"]
    lines = [
        "* bias cell, its other outputs on resistors",
        "xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss bias",
        f"venable en 0 {vdd}",
        "rvco ib_vco vdd 10k",
        "rdiv ib_div vdd 10k",
        "rbuf ib_buf vdd 4k",
        "",
        "* pump code",
    ]
    for bit in range(4):
        lines.append(f"vicp{bit} icp{bit} 0 {vdd * ((code >> bit) & 1)}")
    return lines


def pump_noise_deck(corner, code, vctrl, analysis=PUMP_SWEEP, name="pump_noise"):
    vdd = corner["vdd"]
    lines = [
        f"* pump noise at {vctrl:.3f} V, code {code}",
        spice.includes(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *pump_bias(corner, code),
        "",
        "* both sources steered to out, as in the reset pulse at lock",
        "xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "",
        "* out held at the lock point, its current read through hsense",
        f"vforce force 0 dc {vctrl:.4f} ac 1",
        "vsense force out 0",
        "hsense sense 0 vsense 1",
        ".options sparse",
        ".control",
        f"noise v(sense) vforce {analysis}",
        "setplot previous",
        f"wrdata {name}.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def overlap_deck(corner, code, vctrl):
    """PFD and pump with ref and fb in step, so each cycle holds only the reset pulse"""
    vdd = corner["vdd"]
    period = 1 / REFERENCE
    lines = [
        f"* pfd overlap at {vctrl:.3f} V, code {code}",
        spice.includes(),
        spice.standard_cells(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *pump_bias(corner, code),
        "",
        "* ref and fb from one source through their own drivers",
        f"vclock clock 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})",
        "xdrive_ref clock vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_2",
        "xdrive_ref2 ref_b vss vss vdd vdd ref sky130_fd_sc_hd__inv_2",
        "xdrive_fb clock vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_2",
        "xdrive_fb2 fb_b vss vss vdd vdd fb sky130_fd_sc_hd__inv_2",
        "",
        "xpfd ref fb up upb dn dnb pwin vdd vss pfd",
        "xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp",
        "cpwin pwin vss 5f",
        "",
        "* the filter held at the lock point by a large capacitor",
        f"vhold hold 0 {vctrl:.4f}",
        "rhold hold out 100",
        "chold out vss 100p",
        "",
        ".options method=trap",
        ".control",
        "save v(up) v(dn)",
        f"tran 5p {3 * period + 1e-9:.4g} 0 5p",
        "wrdata overlap.txt v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure_overlap(path, vdd):
    """mean width of the up and dn pulses over the last two reference cycles"""
    table = measurements.read_table(path)
    t = table["time"]
    start = t[-1] - 2 / REFERENCE
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measurements.crossings(t, table[name], vdd / 2, "rise")
        falls = measurements.crossings(t, table[name], vdd / 2, "fall")
        rises = rises[rises > start]
        if rises.size < 2:
            raise measurements.MeasureError(f"{path}: {name} pulses {rises.size} times in the last two cycles")
        for rise in rises:
            after = falls[falls > rise]
            if after.size == 0:
                raise measurements.MeasureError(f"{path}: {name} does not fall after {rise:.4g} s")
            widths.append(after[0] - rise)
    width = float(np.mean(widths))
    if not 0 < width < 0.5 / REFERENCE:
        raise measurements.MeasureError(f"{path}: pulse width {width:.3g} s")
    return width


def gated(offsets, density, on_time):
    """noise of a pump that conducts for on_time each reference cycle (A^2/Hz)

    Slow noise passes at the duty cycle in amplitude, so flicker falls by its square.
    Gating folds the white noise near every harmonic of the reference down as well,
    which adds the rest of the duty cycle at the white level above the reference.
    """
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    duty = on_time * REFERENCE
    if not 0 < duty < 1:
        raise measurements.MeasureError(f"duty cycle {duty:.3g} is not between 0 and 1")
    if offsets[-1] < REFERENCE:
        raise measurements.MeasureError("the pump noise does not reach the reference frequency")
    white = float(np.exp(np.interp(np.log(REFERENCE), np.log(offsets), np.log(density))))
    return duty**2 * density + duty * (1 - duty) * white


def read_density(*paths):
    """output noise (V^2/Hz) of one or more sweeps as one spectrum in rising frequency"""
    tables = [measurements.read_table(path) for path in paths]
    f = np.concatenate([table["frequency"] for table in tables])
    density = np.concatenate([table["onoise_spectrum"] for table in tables]) ** 2
    if np.any(density <= 0):
        raise measurements.MeasureError(f"{paths[0]}: a noise density is not positive")
    order = np.argsort(f, kind="stable")
    keep = np.append(np.diff(f[order]) > 0, True)
    return f[order][keep], density[order][keep]


# all sources at the lock point


def measure(corner, folder, lock, workers=2):
    """noise sources of the loop at the lock point, for model.noise.jitter"""
    missing = [key for key in ("band", "v_lock", "kvco") if key not in lock]
    if "icp" not in lock and "code" not in lock:
        missing.append("icp")
    if missing:
        raise measurements.MeasureError("lock point missing " + " ".join(missing))
    folder = Path(folder)
    band, control, kvco = int(lock["band"]), float(lock["v_lock"]), float(lock["kvco"])
    code = pump_code(lock)

    # three chains, each a coarse run, then a fine sweep round its peak; the ISF chain is the longest
    def tank_chain():
        spice.run(folder, "isf", isf_deck(corner, band, control))
        isf = measure_isf(folder / "isf.txt")
        spice.run(folder, "tank_noise", tank_noise_deck(corner, band, control, isf["tanks"], isf["frequency"]))
        spice.run(folder, "peak_noise", peak_deck(corner, band, control, isf["tanks"], sweep_window(folder / "shape.txt")))
        return isf

    def fm_chain():
        runs = [("gain_nominal", shifted_deck(corner, band, control))]
        runs += [(f"gain{k}", shifted_deck(corner, band, control, k)) for k in range(SECTIONS)]
        spice.run_many(folder, [(name, text.replace("wave.txt", f"{name}.txt")) for name, text in runs], workers=1)
        gains = section_gains(
            oscillation_frequency(folder / "gain_nominal.txt"),
            [oscillation_frequency(folder / f"gain{k}.txt") for k in range(SECTIONS)],
            kvco,
        )
        spice.run(folder, "fm_noise", fm_deck(corner, band, control, gains, SWEEP, "fm"))
        low, high = sweep_window(folder / "fm.txt")
        spice.run(folder, "fm_peak", fm_deck(corner, band, control, gains, f"lin {PEAK_POINTS} {low:.6e} {high:.6e}", "fm_peak"))
        return gains

    def pump_chain():
        spice.run(folder, "overlap", overlap_deck(corner, code, control))
        width = measure_overlap(folder / "overlap.txt", corner["vdd"])
        spice.run(folder, "pump_noise", pump_noise_deck(corner, code, control))
        low, high = peak_window(*read_density(folder / "pump_noise.txt"))
        spice.run(folder, "pump_peak", pump_noise_deck(corner, code, control, f"lin {PEAK_POINTS} {low:.6e} {high:.6e}", "pump_peak"))
        return width

    with ThreadPoolExecutor(max_workers=workers) as pool:
        chains = [spice.submit(pool, chain) for chain in (tank_chain, fm_chain, pump_chain)]
        isf, gains, width = (chain.result() for chain in chains)

    levels = [phase_levels(folder / f"low{k:02d}.txt", folder / f"high{k:02d}.txt") for k in range(PHASES)]
    shape_f, shape = merged(folder / "shape.txt", folder / "shape_peak.txt")
    shapes = {group: slow_shape(shape_f, density) for group, density in shape.items()}
    oscillator = oscillator_sources(isf["isf"], levels, shape_f, shapes)
    fm_f, fm = merged(folder / "fm.txt", folder / "fm_peak.txt")
    pump_offsets, pump_density = read_density(folder / "pump_noise.txt", folder / "pump_peak.txt")

    sources = {
        "vco": {"kind": "oscillator", "offsets": shape_f, "density": oscillator["vco"]},
        "vco_varactor": {"kind": "frequency", "offsets": fm_f, "density": fm["vco"]},
        "bias_tail": {"kind": "oscillator", "offsets": shape_f, "density": oscillator["bias"]},
        "bias_varactor": {"kind": "frequency", "offsets": fm_f, "density": fm["bias"]},
        "pump": {"kind": "pump", "offsets": pump_offsets, "density": gated(pump_offsets, pump_density, width)},
        "filter": {"kind": "resistors", "temperature": corner["temp"] + 273.15},
    }
    details = {
        "corner": corner["name"],
        "band": band,
        "v_lock": control,
        "kvco": kvco,
        "pump_code": code,
        "pump_on_time": width,
        "isf_linearity": isf["linearity"],
        "isf_frequency": isf["frequency"],
        "isf_amplitude": isf["amplitude"],
        "isf": isf["isf"].tolist(),
        "kick_phases": isf["kick_phases"].tolist(),
        "kick_shifts": isf["kick_shifts"].tolist(),
        "section_gains": gains.tolist(),
        "levels": levels,
    }
    (folder / "noise_details.json").write_text(json.dumps(details, indent=1))
    return sources


def as_json(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: as_json(item) for key, item in value.items()}
    return value


def save(path, sources, params, result, corner):
    """the sources, the loop and the result in one file for plot_phase_noise.py"""
    run = Path(path).resolve().parent
    if run.is_relative_to(HERE.parent):
        run = run.relative_to(HERE.parent)
    data = {
        "corner": corner,
        "run": str(run),
        "sources": as_json(sources),
        "params": as_json(dict(params)),
        "jitter": result["jitter"],
        "parts": result["parts"],
    }
    Path(path).write_text(json.dumps(data, indent=1))


def main():
    if len(sys.argv) != 2:
        raise measurements.MeasureError("usage: noise.py LOCK.json (band, v_lock, kvco, icp and the loop's parameters)")
    lock = json.loads(Path(sys.argv[1]).read_text())
    corner = spice.corner()
    folder = Path(corner["dir"]) / "noise"
    sources = measure(corner, folder, lock)
    params = {key: lock[key] for key in ("icp", "kvco", "ratio", "f_ref", "r1", "c1", "c2", "r3", "c3")}
    result = noise_model.jitter(sources, params)
    save(folder / "noise.json", sources, params, result, corner["name"])
    spice.figure("jitter_ps", result["jitter"] * 1e12)
    for name, part in result["parts"].items():
        spice.figure(f"jitter_{name}_fs", part * 1e15)
    spice.figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measurements.MeasureError, noise_model.NoiseError, OSError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
