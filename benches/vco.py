import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import order as phase_order
import oscillator
import quad
import spice

BANDS = range(8)
CONTROLS = (0.45, 0.65, 0.85, 1.05, 1.25)
MIDDLE = oscillator.MIDDLE
TARGET = 4.0e9
# the range and overlap rows read each band at the two ends of the window alone
ENDS = (CONTROLS[0], CONTROLS[-1])

# a band searched at one end of the range must hold lock at the other
REACH_TEMPS = (-40.0, 125.0)
REACH_CONTROLS = ((CONTROLS[0], MIDDLE), (MIDDLE, CONTROLS[-1]))

CYCLES = oscillator.SETTLE_CYCLES

# oscillator supply apart from the bias cell's, as an IR drop at 7 mA could leave it
SPLIT = 0.05
SPLIT_BAND = 3
SPLIT_STOP = 500e-9
SPLIT_SETTLE = 150e-9
SPLIT_CYCLES = 16
# 50 points a cycle at 4.2 GHz, above band 3 at vmid at every corner, and a faster run fails
SPLIT_FASTEST = 4.2e9
SPLIT_STEP = 1 / (50 * SPLIT_FASTEST)
# A split run ends once the current, in means over 16 cycles, stays within 1 uA over the
# last 75 ns. The tap loop once rang with a period near 0.46 us, and a swing at the row's
# limit moves that mean by 1.4 uA or more in any 75 ns, its crest included, for periods
# up to 1 us. A run that never flattens goes on to 500 ns and is read from 150 ns.
SPLIT_WINDOW = 75e-9
SPLIT_FLAT = 1e-6
# Preset is held through the start, as the sequencer holds it, so the bias filters settle
# shorted: the runs were then flat by 125 ns, while filters left in from the start drew
# the ff_cold current down 70 uA over the 500 ns of the run with their 1 us corners.
SPLIT_PRESET = 40e-9
SPLIT_FIRST_CHECK = SPLIT_PRESET + SPLIT_WINDOW
SPLIT_CHECK_EVERY = 5e-9
SPLIT_SAVED = ("v(i_p)", "v(i_n)", "i(vsupply)")

# Both supplies and the logic levels step from 20 mV below vdd to 20 mV above within one
# run at the lock point, which is taken from the range runs by a straight line along each
# band. The bias filters hold their nodes through the step, as they do for supply noise
# above their 160 kHz corner; a new operating point at each supply lets the varactor
# biases follow, and read +38 MHz/V at ss_hot against -213 MHz/V here. At ff_cold the
# frequency still drifts by about 0.25 MHz/ns at 10 ns from the start, and after the step
# it settles with a time constant of about 2 ns, so the step comes at 16 ns and the end
# 14 ns later. The two halves of each window must agree within 3 % of the step.
PUSH = 0.02
PUSH_STEP = 16e-9
PUSH_STOP = 30e-9
PUSH_EDGE = 100e-12
PUSH_WINDOW = 4e-9
PUSH_SETTLED = 0.03

# Start-up runs begin 5 mV across the i tank with a kick of a twentieth of the
# range runs' on the q tank, about 1 % of the settled swing, and the envelope's
# growth is read from its half-cycle peaks between a tenth and a third of the
# settled amplitude, where the pair is still near its small-signal gain. The
# window's two ends in the outer bands are the candidates for the slowest start.
EFOLD_START = 2.5e-3
EFOLD_STOP = 10e-9
EFOLD_POINTS_RUN = ((0, CONTROLS[0]), (0, CONTROLS[-1]), (7, CONTROLS[0]), (7, CONTROLS[-1]))
EFOLD_LOW = 0.1
EFOLD_HIGH = 0.35
EFOLD_POINTS = 3
MINIMUM_AMPLITUDE = oscillator.MINIMUM_AMPLITUDE


def measure_run(path):
    table = measure.read_table(path)
    t = table["time"]
    i_diff = table["v(i_p)"] - table["v(i_n)"]
    q_diff = table["v(q_p)"] - table["v(q_n)"]
    frequency = measure.frequency(t, i_diff, 0.0, CYCLES)
    start = t[-1] - CYCLES / frequency
    amplitude = min(measure.amplitude(t, i_diff, start), measure.amplitude(t, q_diff, start))

    # a tank that has died out still crosses zero on numerical noise
    if amplitude < MINIMUM_AMPLITUDE:
        raise measure.MeasureError(f"{path}: no oscillation ({amplitude:.3g} V)")
    if abs(measure.frequency(t, q_diff, 0.0, CYCLES) / frequency - 1) > 1e-3:
        raise measure.MeasureError(f"{path}: the i and q tanks run at different frequencies")

    return {
        "frequency": frequency,
        "amplitude": amplitude,
        "lag": measure.phase_deg(t, i_diff, q_diff, 0.0, CYCLES),
        "current": -measure.average(t, table["i(vsupply)"], start, t[-1]),
    }


def envelope_efold(t, v, low=EFOLD_LOW, high=EFOLD_HIGH, points=EFOLD_POINTS):
    """e-fold time of a growing oscillation's envelope, fitted to its half-cycle peaks
    from the first above low to the last below high of the settled amplitude"""
    edges = np.sort(np.concatenate([measure.crossings(t, v, 0.0, "rise"), measure.crossings(t, v, 0.0, "fall")]))
    if edges.size < 2 * CYCLES + 2:
        raise measure.MeasureError(f"{edges.size} zero crossings, too few to read the envelope")
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        k = np.argmax(np.abs(v[inside]))
        times.append(t[inside][k])
        peaks.append(abs(v[inside][k]))
    times, peaks = np.array(times), np.array(peaks)
    settled = np.mean(peaks[-2 * CYCLES :])

    above = np.flatnonzero(peaks >= low * settled)
    if above.size == 0:
        raise measure.MeasureError("the envelope never reaches its growth window")
    first = above[0]
    beyond = np.flatnonzero(peaks[first:] > high * settled)
    last = first + (beyond[0] if beyond.size else peaks.size - first)
    if first == 0:
        raise measure.MeasureError("the run starts inside the growth window, so its start is not small")
    if last - first < points:
        raise measure.MeasureError(f"{last - first} half-cycle peaks in the growth window, {points} wanted")
    slope = np.polyfit(times[first:last], np.log(peaks[first:last]), 1)[0]
    if not slope > 0:
        raise measure.MeasureError("the envelope does not grow")
    return float(1 / slope)


def slowest_start(corner, points=EFOLD_POINTS_RUN, workers=2):
    """the longest envelope e-fold time from a small start, and its band and control"""
    folder = Path(corner["dir"]) / "vco"
    saved = ("v(i_p)", "v(i_n)")
    jobs = [
        (name, oscillator.deck(corner, band, control, stop=EFOLD_STOP, start=EFOLD_START, saved=saved, klu=True).replace("wave.txt", f"{name}.txt"))
        for name, band, control in ((f"start_{run_name(band, control)}", band, control) for band, control in points)
    ]
    oscillator.run_many(folder, jobs, workers)
    found = []
    for (band, control), (name, _) in zip(points, jobs):
        table = measure.read_table(folder / f"{name}.txt")
        found.append((envelope_efold(table["time"], table["v(i_p)"] - table["v(i_n)"]), band, control))
    return max(found)


def supply_swing(table, start, cycles=SPLIT_CYCLES):
    """peak-to-peak frequency and oscillator supply current after start, each averaged over groups of cycles"""
    t = table["time"]
    difference = table["v(i_p)"] - table["v(i_n)"]
    edges = measure.crossings(t, difference, 0.0, "rise")
    edges = edges[edges >= start]
    groups = (edges.size - 1) // cycles
    if groups < 2:
        raise measure.MeasureError(f"{edges.size} edges after {start:.3g} s, two groups of {cycles} cycles wanted")
    bounds = edges[: groups * cycles + 1 : cycles]
    frequencies = cycles / np.diff(bounds)
    currents = np.array([-measure.average(t, table["i(vsupply)"], a, b) for a, b in zip(bounds[:-1], bounds[1:])])
    return {
        "frequency": float(frequencies.max()),
        "frequency_pp": float(frequencies.max() - frequencies.min()),
        "current_pp": float(currents.max() - currents.min()),
        "current": float(currents.mean()),
    }


def bank_deck(corner):
    """every band code of the bank alone, tanks held at vdd, driven differentially at the target"""
    vdd = corner["vdd"]
    lines = ["* bank admittance", spice.includes(), "", f"vsupply vdd 0 {vdd}", "vground vss 0 0"]
    for band in BANDS:
        lines += [
            "",
            f"va{band} a{band} vdd dc 0 ac 0.5",
            f"vb{band} b{band} vdd dc 0 ac -0.5",
        ]
        lines += [f"vbit{band}_{bit} bit{band}_{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines.append(f"xbank{band} a{band} b{band} bit{band}_0 bit{band}_1 bit{band}_2 vdd vss cap_bank")
    lines += [
        "",
        ".control",
        f"ac lin 1 {TARGET:.6g} {TARGET:.6g}",
        "print " + " ".join(f"i(va{band})" for band in BANDS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bank_admittances(log):
    """differential admittance of each band code from the printed source currents"""
    values = {}
    for band in BANDS:
        found = re.search(rf"^i\(va{band}\)\s*=\s*(\S+?),\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise measure.MeasureError(f"no current for band {band} in the bank run")
        try:
            current = complex(float(found.group(1)), float(found.group(2)))
        except ValueError:
            raise measure.MeasureError(f"band {band} reads {found.group(0)!r} in the bank run") from None
        # ngspice gives a source's current into its positive node, so the bank draws the negative
        values[band] = -current
    return values


def switched_quality(admittances):
    """quality factor of the capacitance that the bank switches in, band 0 against band 7"""
    switched = admittances[BANDS[0]] - admittances[BANDS[-1]]
    if switched.imag <= 0 or switched.real <= 0:
        raise measure.MeasureError(f"the switched admittance {switched:.3g} is not a lossy capacitance")
    return switched.imag / switched.real


def run_name(band, control, temp=None):
    name = f"band{band}_{int(round(control * 100)):03d}"
    if temp is not None:
        name += f"_t{'m' if temp < 0 else ''}{abs(int(round(temp)))}"
    return name


def sweep(corner, points, order=1, workers=2, temp=None):
    """measured runs at each (band, control), each ended once settled, and their stop times"""
    folder = Path(corner["dir"]) / "vco"
    jobs = [
        (run_name(band, control, temp), oscillator.deck(corner, band, control, order, temp=temp, klu=True))
        for band, control in points
    ]
    stops = oscillator.settled_runs(folder, jobs, workers=workers)
    results = {}
    for (band, control), (name, _) in zip(points, jobs):
        results[band, control] = {**measure_run(folder / f"{name}.txt"), "stop": stops[name]}
    return results


def range_figures(results):
    """lowest and highest frequency and the smallest overlap, from each band's two ends"""
    low, high = ENDS
    missing = [(band, control) for band in BANDS for control in ENDS if (band, control) not in results]
    if missing:
        raise measure.MeasureError(f"no result for band and control {missing[0]}")
    f = {key: value["frequency"] for key, value in results.items()}
    return {
        "fmin": f[BANDS[0], low],
        "fmax": f[BANDS[-1], high],
        "overlap": min(f[band, high] - f[band + 1, low] for band in BANDS[:-1]),
    }


def simulated_ns(results):
    return 1e9 * sum(value["stop"] for value in results.values())


def tuning(results):
    """tuning figures of the band and control sweep, frequencies in Hz and gains in Hz/V"""
    missing = [(band, control) for band in BANDS for control in CONTROLS if (band, control) not in results]
    if missing:
        raise measure.MeasureError(f"no result for band and control {missing[0]}")
    f = {key: value["frequency"] for key, value in results.items()}
    ends = range_figures(results)
    slopes = {
        band: np.diff([f[band, control] for control in CONTROLS]) / np.diff(CONTROLS)
        for band in BANDS
    }
    # a gain that is not positive across a band gives an infinite ratio, which fails the bench at its figure
    ratio = max(slope.max() / slope.min() if slope.min() > 0 else np.inf for slope in slopes.values())
    nearest = min(BANDS, key=lambda band: abs(f[band, MIDDLE] - TARGET))
    middle = CONTROLS.index(MIDDLE)
    return {
        **ends,
        "ratio": ratio,
        "nearest": nearest,
        "kvco": 0.5 * (slopes[nearest][middle - 1] + slopes[nearest][middle]),
        "amplitude": min(results[band, MIDDLE]["amplitude"] for band in BANDS),
    }


def reach(cold, hot, low=CONTROLS[0], middle=MIDDLE, high=CONTROLS[-1]):
    """least reach below and above the vmid frequency over every band, in Hz

    A band is searched at vmid at one end of the temperature range and held at
    the other, so each side is taken over both orders. A band that falls with
    temperature uses up its reach below when searched hot and held cold, and one
    that rises uses it up when searched cold and held hot.
    """
    below = above = np.inf
    for band in BANDS:
        try:
            for searched, held in ((cold, hot), (hot, cold)):
                below = min(below, searched[band, middle] - held[band, low])
                above = min(above, held[band, high] - searched[band, middle])
        except KeyError as missing:
            raise measure.MeasureError(f"no frequency for band and control {missing}") from None
    return below, above


def temperature_tunings(corner, workers=2):
    """frequencies at the two ends of the temperature range, at the corner's process and supply"""
    tunings = []
    for temp, controls in zip(REACH_TEMPS, REACH_CONTROLS):
        points = [(band, control) for band in BANDS for control in controls]
        runs = sweep(corner, points, workers=workers, temp=temp)
        tunings.append({key: value["frequency"] for key, value in runs.items()})
    return tunings


def split_start(table):
    """the first time of the split figures: the last window of a flat run, else the settling time"""
    return min(table["time"][-1] - SPLIT_WINDOW, SPLIT_SETTLE)


def split_flat(path):
    """true once the supply current has stayed flat over the last window"""
    table = measure.read_table(path)
    if table["time"][-1] < SPLIT_FIRST_CHECK * (1 - 1e-6):
        return False
    try:
        swing = supply_swing(table, table["time"][-1] - SPLIT_WINDOW)
    except measure.MeasureError:
        return False
    return swing["current_pp"] <= SPLIT_FLAT


def split_checks():
    count = int(round((SPLIT_STOP - SPLIT_FIRST_CHECK) / SPLIT_CHECK_EVERY))
    return [SPLIT_FIRST_CHECK + k * SPLIT_CHECK_EVERY for k in range(count)]


def supply_split(corner, workers=2):
    """largest swing of frequency and supply current with the oscillator's supply split either way"""
    folder = Path(corner["dir"]) / "vco"
    jobs = []
    for name, split in (("split_low", -SPLIT), ("split_high", SPLIT)):
        text = oscillator.deck(corner, SPLIT_BAND, MIDDLE, stop=SPLIT_STOP, split=split, step=SPLIT_STEP, preset_release=SPLIT_PRESET, saved=SPLIT_SAVED, klu=True)
        jobs.append((name, text.replace("wave.txt", f"{name}.txt")))
    stops = oscillator.run_many_until(folder, jobs, split_checks(), split_flat, workers)
    swings = []
    for name, _ in jobs:
        table = measure.read_table(folder / f"{name}.txt")
        swings.append(supply_swing(table, split_start(table)))
        if swings[-1]["frequency"] > SPLIT_FASTEST:
            raise measure.MeasureError(f"{name} runs at {swings[-1]['frequency'] / 1e9:.3f} GHz, above the {SPLIT_FASTEST / 1e9:.1f} GHz of its step")
    figures = {key: max(swing[key] for swing in swings) for key in ("frequency_pp", "current_pp")}
    return {**figures, "simulated": sum(stops)}


def lock_estimate(results):
    """band and vctrl for the target along a straight line through each band's window ends,
    the band kept being the one whose vmid runs nearest the target"""
    low, high = ENDS
    lines = {}
    for band in BANDS:
        try:
            bottom, top = results[band, low]["frequency"], results[band, high]["frequency"]
        except KeyError as missing:
            raise measure.MeasureError(f"no result for band and control {missing}") from None
        if not top > bottom:
            raise measure.MeasureError(f"band {band} does not tune upwards across the window")
        lines[band] = (bottom, (top - bottom) / (high - low))
    band = min(BANDS, key=lambda band: abs(lines[band][0] + lines[band][1] * (MIDDLE - low) - TARGET))
    bottom, gain = lines[band]
    return band, float(np.clip(low + (TARGET - bottom) / gain, low, high))


def window_frequency(t, v, start, stop):
    """frequency over the whole cycles between two times"""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} edges between {start:.4g} and {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def stepped_pushing(table, step=PUSH_STEP, stop=PUSH_STOP, window=PUSH_WINDOW, swing=2 * PUSH):
    """frequency change per volt of both supplies from the windows before the step and at the
    end of one run, with the mean frequency of the two and the larger change across a window"""
    t = table["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the pushing run ends at {t[-1]:.4g} s, before {stop:.4g} s")
    difference = table["v(i_p)"] - table["v(i_n)"]
    before = window_frequency(t, difference, step - window, step)
    after = window_frequency(t, difference, stop - window, stop)
    movements = []
    for end in (step, stop):
        halves = [window_frequency(t, difference, end - window * k / 2, end - window * (k - 1) / 2) for k in (2, 1)]
        movements.append(halves[1] - halves[0])
    settling = max(movements, key=abs)
    if abs(settling) > PUSH_SETTLED * abs(after - before):
        raise measure.MeasureError(f"the frequency still moves by {settling / 1e6:.3g} MHz across a window")
    return {"pushing": (after - before) / swing, "frequency": 0.5 * (before + after), "settling": settling}


def pushing_supply(vdd, step=PUSH_STEP, edge=PUSH_EDGE, push=PUSH):
    low, high = vdd - push, vdd + push
    return f"pwl(0 {low:.4f} {step:.4e} {low:.4f} {step + edge:.4e} {high:.4f})"


def supply_pushing(corner, results):
    """pushing by both supplies at the lock point, with the point and its frequency"""
    band, control = lock_estimate(results)
    folder = Path(corner["dir"]) / "vco"
    text = oscillator.deck(
        corner, band, control, stop=PUSH_STOP, saved=("v(i_p)", "v(i_n)"), klu=True, supply=pushing_supply(corner["vdd"])
    )
    # the supply's first value took a varactor gate out of range in the operating point at ff_cold
    text = quad.with_start(text, corner["vdd"])
    oscillator.run_many(folder, [("push", text.replace("wave.txt", "push.txt"))], workers=1)
    return {**stepped_pushing(measure.read_table(folder / "push.txt")), "band": band, "control": control, "simulated": PUSH_STOP}


def bank_quality(corner):
    folder = Path(corner["dir"]) / "vco"
    return switched_quality(bank_admittances(spice.run(folder, "bank", bank_deck(corner))))


def range_part(corner):
    results = sweep(corner, [(band, control) for band in BANDS for control in ENDS])
    figures = range_figures(results)

    spice.figure("fmin_ghz", figures["fmin"] / 1e9)
    spice.figure("fmax_ghz", figures["fmax"] / 1e9)
    spice.figure("overlap_mhz", figures["overlap"] / 1e6)
    push = supply_pushing(corner, results)
    spice.figure("supply_pushing_mhz_per_v", push["pushing"] / 1e6)
    spice.figure("pushing_band", push["band"])
    spice.figure("pushing_vctrl", push["control"])
    spice.figure("pushing_frequency_ghz", push["frequency"] / 1e9)
    spice.figure("pushing_settling_mhz", push["settling"] / 1e6)
    spice.figure("simulated_ns", simulated_ns(results) + push["simulated"] * 1e9)

    efold, band, control = slowest_start(corner)
    spice.figure("startup_efold_ns", efold * 1e9)
    spice.figure("startup_efold_band", band)
    spice.figure("startup_efold_vctrl", control)


def sweep_part(corner):
    results = sweep(corner, [(band, control) for band in BANDS for control in CONTROLS])
    bank_q = bank_quality(corner)
    figures = tuning(results)

    spice.figure("fmin_ghz", figures["fmin"] / 1e9)
    spice.figure("fmax_ghz", figures["fmax"] / 1e9)
    spice.figure("overlap_mhz", figures["overlap"] / 1e6)
    spice.figure("amplitude_v", figures["amplitude"])
    spice.figure("kvco_ratio", figures["ratio"])
    spice.figure("kvco_mhz_per_v", figures["kvco"] / 1e6)
    spice.figure("q_lag_deg", results[figures["nearest"], MIDDLE]["lag"])
    spice.figure("current_ma", results[figures["nearest"], MIDDLE]["current"] * 1e3)
    spice.figure("bank_q", bank_q)
    spice.figure("simulated_ns", simulated_ns(results))


def order_part(corner):
    phase_order.report(phase_order.run(corner))


def drift_part(corner):
    reach_low, reach_high = reach(*temperature_tunings(corner))

    spice.figure("reach_low_mhz", reach_low / 1e6)
    spice.figure("reach_high_mhz", reach_high / 1e6)


def split_part(corner):
    split = supply_split(corner)

    spice.figure("split_frequency_pp_mhz", split["frequency_pp"] / 1e6)
    spice.figure("split_current_pp_ma", split["current_pp"] * 1e3)
    spice.figure("simulated_ns", split["simulated"] * 1e9)


# the order starts, the temperature ends and the split supply each double the runs, so they form benches of their own
PARTS = {"range": range_part, "sweep": sweep_part, "order": order_part, "drift": drift_part, "split": split_part}


def main():
    started = os.times()
    part = os.environ.get("VCO_PART", "range")
    if part not in PARTS:
        raise spice.SimulationError(f"VCO_PART is {part!r}, not one of {', '.join(PARTS)}")
    if part == "order":
        spice.first(1)
    PARTS[part](spice.corner())

    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
