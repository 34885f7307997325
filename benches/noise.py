import json
import resource
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# benches/model.py shares the model package's name, so the root comes first
sys.path[:0] = [str(HERE.parent), str(HERE)]
from model import noise as noise_model

import edge_noise
import measure as measurements
import noise_decks as decks
import spice
import oscillator

PERIOD = decks.PERIOD
PHASES = decks.PHASES
SETTLE = 10
BEFORE = 5
# An edge that falls while the kick flows has moved with it, and as the last edge
# before the kick it set the shift of a kick at 0.2 degrees at tt to the wrong sign.
KICK_GUARD = decks.KICK_RAMP + decks.KICK_FLAT / 2 + 1e-12
LINEARITY_TOLERANCE = 0.15

# the four tank nodes are equal by symmetry
TANK_NODES = 4
WHITE_OFFSETS = np.geomspace(1e3, 1e9, 7)
# the edges' flicker and white parts meet in this span, which log-log steps must follow
EDGE_OFFSETS = np.geomspace(1e3, 1e9, 61)
BAND_TOP = 1e8
PEAK_SPAN = 1.3

SECTIONS = 3
GAIN_CYCLES = 16
GAIN_TOLERANCE = 0.3

# parts of the oscillator deck that stand in for the filter and the pump
BENCH_PARTS = ("onoise_rcontrol", "onoise_rpump")

# device groups of the frequency noise, the first pattern found in a name wins;
# the rest of the oscillator's devices reach the frequency through the tails only
FREQUENCY_GROUPS = (("bias", ".xbias."), ("vco_varactor", ".xr_var"))
REST_GROUP = "vco_tail"

PUMP_UNIT = 50e-6
REFERENCE = decks.REFERENCE


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# impulse sensitivity


def kick_response(edges, kick_time, next_time, settle_time, before=BEFORE, guard=0.0):
    """phase of the kick in its cycle and the phase shift it leaves (rad, an advance is positive)

    The rising edges before the kick, less any within guard of its centre, and those
    after it has settled share one period and one drift of that period in a
    least-squares fit, and the step between the two curves is the shift.
    """
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    pre = index[edges < kick_time - guard][-before:]
    post = index[(edges > kick_time + settle_time) & (edges < next_time)]
    if pre.size < 3 or post.size < 3:
        raise measurements.MeasureError(f"too few edges around the kick at {kick_time:.4g} s")
    chosen = np.concatenate((pre, post))
    cycles = chosen - pre[-1]
    columns = np.column_stack((np.ones(chosen.size), cycles, cycles**2, np.isin(chosen, post)))
    (_, period, _, delay), *_ = np.linalg.lstsq(columns, edges[chosen], rcond=None)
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


def linearity(phases, sensitivities, doubled_phases, doubled, tolerance=LINEARITY_TOLERANCE):
    """each doubled kick's shift per unit charge against that of the single kicks
    either side of it in phase; a difference above tolerance of the larger of the
    two neighbours' value and the ISF's rms fails, because the kicks are not small or
    their shifts had not settled;
    the differences are returned on that scale"""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    sensitivities = np.asarray(sensitivities, dtype=float)
    order = np.argsort(phases)
    expected = np.interp(np.mod(doubled_phases, 2 * np.pi), phases[order], sensitivities[order], period=2 * np.pi)
    scale = np.maximum(np.abs(expected), np.sqrt(np.mean(sensitivities**2)))
    departures = (np.asarray(doubled, dtype=float) - expected) / scale
    if np.any(np.abs(departures) > tolerance):
        worst = int(np.argmax(np.abs(departures)))
        raise measurements.MeasureError(
            f"a doubled kick's shift per charge departs from its neighbours' by {departures[worst]:.3g} of the larger of their value and the ISF's rms, so the kicks are not small or their shifts have not settled"
        )
    return departures


def measure_isf(path):
    table = measurements.read_table(path)
    t = table["time"]
    difference = table["v(i_p)"] - table["v(i_n)"]
    times, charges = decks.kick_schedule()
    edges = measurements.crossings(t, difference, 0.0, "rise")
    if edges.size < 2 or t[-1] < times[-1] + (SETTLE + 2) * PERIOD:
        raise measurements.MeasureError(f"{path}: the run ends before the last kick has settled")
    before = t < times[0]
    amplitude = measurements.amplitude(t[before], difference[before], times[0] - 2 * PERIOD)
    if amplitude < oscillator.MINIMUM_AMPLITUDE:
        raise measurements.MeasureError(f"{path}: no oscillation before the kicks ({amplitude:.3g} V)")

    centres = times + decks.KICK_RAMP + decks.KICK_FLAT / 2
    ends = np.append(times[1:], t[-1])
    results = [kick_response(edges, centre, end, SETTLE * PERIOD, guard=KICK_GUARD) for centre, end in zip(centres, ends)]
    phases = np.array([phase for phase, _ in results])
    shifts = np.array([shift for _, shift in results])
    per_charge = shifts / charges
    departures = linearity(phases[:PHASES], per_charge[:PHASES], phases[PHASES:], per_charge[PHASES:])
    grid, isf = uniform_isf(phases[:PHASES], per_charge[:PHASES])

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
        "linearity": departures,
        "frequency": float(1 / (cycle_end - cycle_start)),
        "amplitude": float(amplitude),
        "tanks": tanks,
    }


# device noise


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



def grouped(names_and_values, groups, rest):
    """device noise summed into groups by the first pattern each name holds"""
    sums = {group: 0.0 for group, _ in groups}
    sums[rest] = 0.0
    for name, value in names_and_values:
        if name in BENCH_PARTS:
            continue
        group = next((group for group, pattern in groups if pattern in name), rest)
        sums[group] = sums[group] + value
    return sums


def split_noise(path, groups=FREQUENCY_GROUPS, rest=REST_GROUP):
    """output noise density (V^2/Hz) of each group of devices"""
    table = measurements.read_table(path)
    sums = grouped(device_totals(table).items(), groups, rest)
    return table["frequency"], {group: np.atleast_1d(value) * np.ones(table["frequency"].size) for group, value in sums.items()}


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
    return peak_window(f, sum(groups.values()))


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




def white_levels(path):
    """noise current into i_p at the oscillation frequency (A^2/Hz), every device of the deck"""
    _, groups = split_noise(path)
    return float(sum(value[0] for value in groups.values()))


def tank_source(isf, levels, offsets=WHITE_OFFSETS):
    """open-loop phase noise of the four tank nodes' white noise through the ISF"""
    return TANK_NODES * noise_model.isf_phase_noise(offsets, isf, 1.0, np.asarray(levels))


# frequency sensitivities


def short_run(path, lines=decks.BIAS_LINES):
    """oscillation frequency, total tail current and mean tail gate voltage over the
    last GAIN_CYCLES cycles of a short run"""
    table = measurements.read_table(path)
    t = table["time"]
    edges = measurements.crossings(t, table["v(i_p)"] - table["v(i_n)"], 0.0, "rise")
    if edges.size < GAIN_CYCLES + 1:
        raise measurements.MeasureError(f"{path}: {edges.size} cycles, {GAIN_CYCLES + 1} wanted")
    start, end = edges[-1 - GAIN_CYCLES], edges[-1]
    inside = (t >= start) & (t <= end)

    def mean(name):
        if name not in table:
            raise measurements.MeasureError(f"{path}: no {name}")
        return float(np.trapezoid(table[name][inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    current = sum(mean(f"v({node})") for node in decks.tail_signals(lines))
    gate = np.mean([mean(f"v({node})") for node in lines["tail_gates"]])
    return {"frequency": float(GAIN_CYCLES / (end - start)), "tail_current": current, "tail_gate": float(gate)}


def section_gains(nominal, shifted, kvco):
    """frequency per volt on each section's gate, from runs with its bias raised by SHIFT

    A section's capacitance follows its gate less vctrl on the wells, so the gains
    are negative and add up to minus Kvco.
    """
    gains = (np.asarray(shifted, dtype=float) - nominal) / decks.SHIFT
    if gains.shape != (SECTIONS,) or not np.all(np.isfinite(gains)):
        raise measurements.MeasureError("one frequency for each varactor section is needed")
    if np.any(gains > GAIN_TOLERANCE * kvco / SECTIONS):
        raise measurements.MeasureError(f"a section's gain is positive: {gains / 1e6} MHz/V")
    if abs(-gains.sum() / kvco - 1) > GAIN_TOLERANCE:
        raise measurements.MeasureError(
            f"the section gains add up to {-gains.sum() / 1e6:.0f} MHz/V against Kvco {kvco / 1e6:.0f} MHz/V"
        )
    return np.minimum(gains, 0.0)


def pushing(raised, lowered):
    """frequency per ampere of the total tail current and per volt on the tail gates,
    from the runs with current pushed into and out of the tail gates"""
    current = raised["tail_current"] - lowered["tail_current"]
    gate = raised["tail_gate"] - lowered["tail_gate"]
    if not current > 0 or not gate > 0:
        raise measurements.MeasureError(
            f"pushing into the tail gates moved them {gate * 1e3:.3g} mV and the tails {current * 1e6:.3g} uA"
        )
    change = raised["frequency"] - lowered["frequency"]
    return {"per_ampere": change / current, "per_volt": change / gate, "tail_current": 0.5 * (raised["tail_current"] + lowered["tail_current"])}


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


def edge_source(edges, offsets=EDGE_OFFSETS):
    """the fb path's timing noise at the PFD, every unit's edge once a reference cycle"""
    if not edges:
        raise measurements.MeasureError("no edge of the fb path was measured")
    variance = sum(unit["variance"] for unit in edges.values())
    flicker = sum(unit["flicker"] for unit in edges.values())
    return {"kind": "reference", "offsets": offsets, "density": noise_model.edge_phase_noise(offsets, variance, flicker, REFERENCE)}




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
    # and hands the tank's waveform to a fourth, the fb path's edges
    tank_waveform = Future()

    # a failed ISF run must reach the edge chain too, which waits for the tank's waveform
    def tank_chain():
        try:
            oscillator.fall_back(spice.run, folder, "isf", decks.isf_deck(corner, band, control))
            isf = measure_isf(folder / "isf.txt")
        except BaseException as error:
            tank_waveform.set_exception(error)
            raise
        tank_waveform.set_result(isf)
        spice.run(folder, "tank_noise", decks.tank_noise_deck(corner, band, control, isf["tanks"], isf["frequency"]))
        return isf

    def frequency_chain():
        runs = [("gain_nominal", decks.short_deck(corner, band, control))]
        runs += [(f"gain{k}", decks.short_deck(corner, band, control, section=k)) for k in range(SECTIONS)]
        runs += [
            ("push_up", decks.short_deck(corner, band, control, push=decks.PUSH)),
            ("push_down", decks.short_deck(corner, band, control, push=-decks.PUSH)),
        ]
        spice.run_many(folder, [(name, text.replace("wave.txt", f"{name}.txt")) for name, text in runs], workers=1)
        reads = {name: short_run(folder / f"{name}.txt") for name, _ in runs}
        gains = section_gains(
            reads["gain_nominal"]["frequency"], [reads[f"gain{k}"]["frequency"] for k in range(SECTIONS)], kvco
        )
        push = pushing(reads["push_up"], reads["push_down"])
        spice.run(folder, "fm_noise", decks.frequency_deck(corner, band, control, gains, push["per_ampere"], decks.SWEEP, "fm"))
        low, high = sweep_window(folder / "fm.txt")
        window = f"lin {decks.PEAK_POINTS} {low:.6e} {high:.6e}"
        spice.run(folder, "fm_peak", decks.frequency_deck(corner, band, control, gains, push["per_ampere"], window, "fm_peak"))
        return gains, push

    def pump_chain():
        spice.run(folder, "overlap", decks.overlap_deck(corner, code, control))
        width = measure_overlap(folder / "overlap.txt", corner["vdd"])
        spice.run(folder, "pump_noise", decks.pump_noise_deck(corner, code, control))
        low, high = peak_window(*read_density(folder / "pump_noise.txt"))
        window = f"lin {decks.PEAK_POINTS} {low:.6e} {high:.6e}"
        spice.run(folder, "pump_peak", decks.pump_noise_deck(corner, code, control, window, "pump_peak"))
        return width

    def edge_chain():
        return edge_noise.measure_chain(corner, folder / "edges", tank_waveform.result(), workers=workers)

    with ThreadPoolExecutor(max_workers=workers + 2) as pool:
        chains = [spice.submit(pool, chain) for chain in (tank_chain, frequency_chain, pump_chain, edge_chain)]
        isf, (gains, push), width, edges = (chain.result() for chain in chains)

    levels = [white_levels(folder / f"high{k:02d}.txt") for k in range(PHASES)]
    fm_f, fm = merged(folder / "fm.txt", folder / "fm_peak.txt")
    pump_offsets, pump_density = read_density(folder / "pump_noise.txt", folder / "pump_peak.txt")

    sources = {
        "vco": {"kind": "oscillator", "offsets": WHITE_OFFSETS, "density": tank_source(isf["isf"], levels)},
        "vco_varactor": {"kind": "frequency", "offsets": fm_f, "density": fm["vco_varactor"]},
        "vco_tail": {"kind": "frequency", "offsets": fm_f, "density": fm["vco_tail"]},
        "bias": {"kind": "frequency", "offsets": fm_f, "density": fm["bias"]},
        "pump": {"kind": "pump", "offsets": pump_offsets, "density": gated(pump_offsets, pump_density, width)},
        "filter": {"kind": "resistors", "temperature": corner["temp"] + 273.15},
        "divider_pfd": edge_source(edges),
    }
    details = {
        "corner": corner["name"],
        "band": band,
        "v_lock": control,
        "kvco": kvco,
        "pump_code": code,
        "pump_on_time": width,
        "isf_linearity": isf["linearity"].tolist(),
        "isf_frequency": isf["frequency"],
        "isf_amplitude": isf["amplitude"],
        "isf": isf["isf"].tolist(),
        "kick_phases": isf["kick_phases"].tolist(),
        "kick_shifts": isf["kick_shifts"].tolist(),
        "section_gains": gains.tolist(),
        "pushing_per_ampere": push["per_ampere"],
        "pushing_per_volt": push["per_volt"],
        "tail_current": push["tail_current"],
        "white_levels": levels,
        "edges": edges,
        "edge_cpu_seconds": spice.cpu_seconds(folder / "edges"),
    }
    (folder / "noise_details.json").write_text(json.dumps(details, indent=1))
    return sources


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
    if "charge_slope" in lock:
        params["charge_slope"] = lock["charge_slope"]
    result = noise_model.jitter(sources, params)
    save(folder / "noise.json", sources, params, result, corner["name"])
    details = json.loads((folder / "noise_details.json").read_text())
    spice.figure("pushing_tail_mhz_per_ma", details["pushing_per_ampere"] * 1e-9)
    spice.figure("pushing_tail_mhz_per_mv", details["pushing_per_volt"] * 1e-9)
    for section, gain in enumerate(details["section_gains"]):
        spice.figure(f"varactor_gain{section}_mhz_per_v", gain * 1e-6)
    spice.figure("isf_linearity_departure", max(np.abs(details["isf_linearity"])))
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
