import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import oscillator
import spice

BANDS = (0, 7)
SMALL_KICK = 0.1
FULL_KICK = 1.0
CYCLES = 40

# the reverse order took up to 40 ns to give way at tt
HOLD = 60e-9
OFF = 100e-9
# Band 0 at ss_hot takes about 75 ns to grow again: the shared tail reference
# recharges both tails' gates and the filter's 2 pF for about 40 ns, and the tanks
# then grow from their residue. The sequencer reads order 512 ns after a restart.
SETTLE = 120e-9
EDGE = 100e-12

# Each band's step gives 50 points a cycle above the fastest cycle of its runs in either
# order, so band 0 takes a longer step than band 7. The reverse order runs faster, and at
# tt its shortest cycles were 4.17 GHz in band 0 and 4.73 GHz in band 7. A faster run fails.
FASTEST = {0: 4.4e9, 7: 5.0e9}
STEPS = {band: 1 / (50 * frequency) for band, frequency in FASTEST.items()}
SAVED = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")

# A start or a restart ends early once the specified order has settled, because that
# order at full amplitude is a stable state that no run has left. A run in the reverse
# order goes on to HOLD or SETTLE, since that order has given way up to 40 ns late.
FIRST_CHECK = 16e-9
CHECK_EVERY = 2e-9
SETTLE_CYCLES = 20
SETTLED_LAG = 10.0
SETTLED_AMPLITUDE = 0.02

# qorder is given this long in one order before its level is read
ALLOWANCE = 5e-9
# tank amplitude just before en_vco rises, from the last stretch of the off time
REST_WINDOW = 10e-9
# a lag within this many degrees of 90 or 270 names the order of a cycle
ORDER_SPREAD = 45.0

# qorder alone, driven below the smallest tank amplitude and above the highest reverse-order frequency
LEVEL_AMPLITUDE = 0.3
LEVEL_FREQUENCY = 5.0e9
LEVEL_SEGMENT = 10e-9
LEVEL_SOURCE = 100


def deck(corner, band, kick, restart=True):
    """the oscillator started in the reverse order, with qorder on the tanks and en_vco on its own"""
    vdd = corner["vdd"]
    stop = HOLD + OFF + SETTLE if restart else HOLD
    text = oscillator.deck(corner, band, oscillator.MIDDLE, -kick, stop, step=STEPS[band], saved=SAVED, klu=True)
    lines = text.splitlines()

    # en_vco apart from the bias cell's en, as in the macro
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xqvco"]]
    if len(found) != 1 or lines[found[0]].split()[-5:-3] != ["en", "preset"]:
        raise spice.SimulationError("the oscillator deck has no single xqvco line with en and preset before vdd vss")
    words = lines[found[0]].split()
    words[-5] = "en_vco"
    lines[found[0]] = " ".join(words)
    lines = oscillator.with_buffer_enable(lines, "en_vco")

    # the sequencer holds preset high through start and restart, so the bias filters are shorted
    presets = [k for k, line in enumerate(lines) if line.split()[:1] == ["vpreset"]]
    if len(presets) != 1:
        raise spice.SimulationError("the oscillator deck has no single vpreset line")
    lines[presets[0]] = f"vpreset preset 0 {vdd}"

    if restart:
        fall = HOLD
        rise = HOLD + OFF
        sequence = (
            f"pwl(0 {vdd} {fall:.4e} {vdd} {fall + EDGE:.4e} 0 {rise:.4e} 0 {rise + EDGE:.4e} {vdd})"
        )
    else:
        sequence = f"dc {vdd}"
    added = [
        "",
        "* en_vco from the sequencer",
        f"vsequence en_seq 0 {sequence}",
        "xen_a en_seq vss vss vdd_load vdd_load en_b sky130_fd_sc_hd__inv_1",
        "xen_b en_b vss vss vdd_load vdd_load en_vco sky130_fd_sc_hd__inv_2",
        "cw_en_vco en_vco vss 20f",
    ]
    if not any(line.split()[:1] == ["xqorder"] for line in lines):
        raise spice.SimulationError("the oscillator deck has no qorder on its tanks")
    options = [k for k, line in enumerate(lines) if line.startswith(".options method=trap")]
    writes = [k for k, line in enumerate(lines) if line.startswith(("wrdata wave.txt", "save "))]
    if len(options) != 1 or len(writes) != 2:
        raise spice.SimulationError("the oscillator deck has no single .options method=trap, save and wrdata line")
    for k in writes:
        lines[k] += " v(order)"
    lines[options[0]:options[0]] = added
    return "\n".join(lines) + "\n"


def level_deck(corner):
    """qorder on four tank-like sources, specified, reverse and specified again"""
    vdd = corner["vdd"]
    half = LEVEL_AMPLITUDE / 2
    segment = LEVEL_SEGMENT
    step = 1 / (50 * LEVEL_FREQUENCY)
    # the q phase is reversed over 100 ps and restored 10 ns later
    phase = (
        f"pwl(0 -1.5708 {segment:.4e} -1.5708 {segment + EDGE:.4e} 1.5708 "
        f"{2 * segment:.4e} 1.5708 {2 * segment + EDGE:.4e} -1.5708)"
    )
    wave = f"2*pi*{LEVEL_FREQUENCY:.6g}*time"
    return f"""* qorder levels in both orders
{spice.includes()}
{spice.standard_cells()}

vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}
xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss bias
rvco ib_vco vdd 10k
rpump ib_cp vdd 20k
rdiv ib_div vdd 10k
rbuf ib_buf vdd 4k

* tanks
vphase phase 0 {phase}
bi_p si_p 0 v={vdd}+{half}*sin({wave})
bi_n si_n 0 v={vdd}-{half}*sin({wave})
bq_p sq_p 0 v={vdd}+{half}*sin({wave}+v(phase))
bq_n sq_n 0 v={vdd}-{half}*sin({wave}+v(phase))
ri_p si_p i_p {LEVEL_SOURCE}
ri_n si_n i_n {LEVEL_SOURCE}
rq_p sq_p q_p {LEVEL_SOURCE}
rq_n sq_n q_n {LEVEL_SOURCE}

vdetector vdd_order 0 {vdd}
xqorder i_p i_n q_p q_n order vb_tap vdd_order vss qorder
xsync order vss vss vdd vdd order_b sky130_fd_sc_hd__inv_1
cw_order order vss 10f

.options method=trap
.control
save v(i_p) v(i_n) v(q_p) v(q_n) v(order) i(vdetector)
tran {step:.4g} {3 * segment:.4g} 0 {step:.4g}
wrdata levels.txt v(i_p) v(i_n) v(q_p) v(q_n) v(order) i(vdetector)
.endc
.end
"""


def level_readings(table, segment=LEVEL_SEGMENT, allowance=ALLOWANCE):
    """lowest order level in the two specified segments and highest in the reverse one"""
    t = table["time"]
    level = table["v(order)"]
    if t[-1] < 3 * segment * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {t[-1]:.4g} s, before its third segment")
    readings = []
    for index in range(3):
        _, (part,) = window(t, (level,), index * segment + allowance, (index + 1) * segment)
        readings.append(part)
    return {1: float(min(readings[0].min(), readings[2].min())), -1: float(readings[1].max())}


def detector_current(table):
    """qorder's mean supply current over the whole level run"""
    t = table["time"]
    return -measure.average(t, table["i(vdetector)"], t[0], t[-1])


def tank_differences(table):
    return table["v(i_p)"] - table["v(i_n)"], table["v(q_p)"] - table["v(q_n)"]


def window(t, values, start, stop):
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no points between {start:.4g} and {stop:.4g} s")
    return t[inside], [value[inside] for value in values]


def lag_before(table, stop, cycles=CYCLES):
    """q lag over the last cycles before stop, refused for a dead tank"""
    i_diff, q_diff = tank_differences(table)
    t, (i_part, q_part) = window(table["time"], (i_diff, q_diff), 0.0, stop)
    frequency = measure.frequency(t, i_part, 0.0, cycles)
    start = t[-1] - cycles / frequency

    # the first cycles of the window too, so a tank still growing from rest is refused
    early = t < start + 4 / frequency
    amplitude = min(
        measure.amplitude(t, i_part, start),
        measure.amplitude(t, q_part, start),
        measure.amplitude(t[early], i_part[early], start),
        measure.amplitude(t[early], q_part[early], start),
    )
    if amplitude < oscillator.MINIMUM_AMPLITUDE:
        raise measure.MeasureError(f"no oscillation before {stop:.4g} s ({amplitude:.3g} V)")
    return measure.phase_deg(t, i_part, q_part, 0.0, cycles)


def rest_amplitude(table, start, stop):
    """largest differential amplitude of either tank between two times"""
    i_diff, q_diff = tank_differences(table)
    t, parts = window(table["time"], (i_diff, q_diff), start, stop)
    return max(measure.amplitude(t, part, start) for part in parts)


def cycle_orders(t, i_diff, q_diff):
    """start time, end time and order (1 specified, -1 reverse, 0 neither) of each i cycle"""
    i_edges = measure.crossings(t, i_diff, 0.0, "rise")
    q_edges = measure.crossings(t, q_diff, 0.0, "rise")
    cycles = []
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        inside = (t >= start) & (t <= stop)
        following = q_edges[(q_edges >= start) & (q_edges < stop)]
        live = (
            np.count_nonzero(inside) > 1
            and np.ptp(i_diff[inside]) > 2 * oscillator.MINIMUM_AMPLITUDE
            and np.ptp(q_diff[inside]) > 2 * oscillator.MINIMUM_AMPLITUDE
        )
        order = 0
        if live and following.size == 1:
            lag = 360.0 * (following[0] - start) / (stop - start)
            if abs(lag - 90.0) < ORDER_SPREAD:
                order = 1
            elif abs(lag - 270.0) < ORDER_SPREAD:
                order = -1
        cycles.append((start, stop, order))
    return cycles


def fastest(table):
    """highest frequency of a live cycle in either order"""
    i_diff, q_diff = tank_differences(table)
    periods = [stop - start for start, stop, order in cycle_orders(table["time"], i_diff, q_diff) if order]
    if not periods:
        raise measure.MeasureError("no live cycle in either order")
    return 1 / min(periods)


def order_levels(table, allowance=ALLOWANCE):
    """lowest order level in the specified order and highest in the reverse order

    A level counts once the tanks have run in one order for the allowance. Returns
    {1: lowest, -1: highest}, with an order left out when it never lasted that long.
    """
    t = table["time"]
    i_diff, q_diff = tank_differences(table)
    level = table["v(order)"]
    cycles = cycle_orders(t, i_diff, q_diff)

    # runs of cycles in one order, broken by a cycle of another order or a gap
    runs = []
    for start, stop, order in cycles:
        if runs and runs[-1][2] == order and abs(runs[-1][1] - start) < 1e-15:
            runs[-1][1] = stop
            runs[-1][3] = start
        else:
            runs.append([start, stop, order, start])

    # a run's last cycle may already hold the change to the next order, so it is not read
    levels = {}
    for start, stop, order, last in runs:
        if order == 0 or last - start <= allowance:
            continue
        inside = (t >= start + allowance) & (t < last)
        if not np.any(inside):
            continue
        if order == 1:
            value = float(level[inside].min())
            levels[1] = min(levels.get(1, value), value)
        else:
            value = float(level[inside].max())
            levels[-1] = max(levels.get(-1, value), value)
    return levels


def specified_settled(path, cycles=SETTLE_CYCLES):
    """true once the last two windows of cycles both run in the specified order, at a steady
    frequency and amplitude"""
    table = measure.read_table(path)
    try:
        return specified_windows(table, cycles)
    except measure.MeasureError:
        return False


def specified_windows(table, cycles):
    t = table["time"]
    i_diff, q_diff = tank_differences(table)
    edges = measure.crossings(t, i_diff, 0.0, "rise")
    if edges.size < 2 * cycles + 1:
        return False
    bounds = (edges[-1 - 2 * cycles], edges[-1 - cycles], edges[-1])
    lags = []
    amplitudes = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        part, (i_part, q_part) = window(t, (i_diff, q_diff), 0.0, stop + 1e-15)
        lags.append(measure.phase_deg(part, i_part, q_part, 0.0, cycles))
        inside = part >= start
        amplitudes.append(min(measure.amplitude(part[inside], i_part[inside], start), measure.amplitude(part[inside], q_part[inside], start)))
    if min(amplitudes) < oscillator.MINIMUM_AMPLITUDE:
        return False
    return (
        all(abs(lag - 90.0) <= SETTLED_LAG for lag in lags)
        and abs(amplitudes[1] / amplitudes[0] - 1) <= SETTLED_AMPLITUDE
        and oscillator.frequency_change(table, cycles) <= oscillator.SETTLED
    )


def check_times(first, stop):
    count = int(np.ceil((stop - first) / CHECK_EVERY - 1e-9))
    return [first + k * CHECK_EVERY for k in range(count)]


def measure_restart(path):
    table = measure.read_table(path)
    return {
        "held": lag_before(table, HOLD),
        "rest": rest_amplitude(table, HOLD + OFF - REST_WINDOW, HOLD + OFF),
        "restart": lag_before(table, HOLD + OFF + SETTLE),
        "levels": order_levels(table),
    }


def measure_start(path):
    table = measure.read_table(path)
    return {"start": lag_before(table, HOLD), "levels": order_levels(table)}


def run(corner, workers=2):
    folder = Path(corner["dir"]) / "order"
    # the restarts are the longest runs, so they start first and the starts and the levels share the third worker
    jobs = [(f"restart{band}", deck(corner, band, FULL_KICK)) for band in BANDS]
    jobs += [(f"start{band}", deck(corner, band, SMALL_KICK, restart=False)) for band in BANDS]
    jobs = [(name, text.replace("wave.txt", f"{name}.txt")) for name, text in jobs]
    starts_at = check_times(FIRST_CHECK, HOLD)
    restarts_at = check_times(HOLD + OFF + FIRST_CHECK, HOLD + OFF + SETTLE)
    stops = {}

    def staged(name, text):
        checks = starts_at if name.startswith("start") else restarts_at
        return oscillator.fall_back(spice.run_until, folder, name, text, checks, specified_settled)[1]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(name, pool.submit(staged, name, text)) for name, text in jobs]
        futures.append(("levels", pool.submit(spice.run, folder, "levels", level_deck(corner))))
        for name, future in futures:
            stops[name] = future.result()

    speeds = {band: 0.0 for band in BANDS}
    for name, _ in jobs:
        band = int(name[-1])
        speed = fastest(measure.read_table(folder / f"{name}.txt"))
        if speed > FASTEST[band]:
            raise measure.MeasureError(f"{name} runs at {speed / 1e9:.3f} GHz, above the {FASTEST[band] / 1e9:.1f} GHz of its step")
        speeds[band] = max(speeds[band], speed)

    starts = [measure_start(folder / f"start{band}.txt") for band in BANDS]
    restarts = [measure_restart(folder / f"restart{band}.txt") for band in BANDS]
    levels = [result["levels"] for result in starts + restarts]
    level_table = measure.read_table(folder / "levels.txt")
    levels.append(level_readings(level_table))
    specified = [reading[1] for reading in levels if 1 in reading]
    reverse = [reading[-1] for reading in levels if -1 in reading]
    return {
        "start": measure.farthest([result["start"] for result in starts], 90.0, period=360.0),
        "held": measure.farthest([result["held"] for result in restarts], 90.0, period=360.0),
        "restart": measure.farthest([result["restart"] for result in restarts], 90.0, period=360.0),
        "rest": max(result["rest"] for result in restarts),
        "specified": min(specified),
        "reverse": max(reverse),
        "current": detector_current(level_table),
        "simulated": sum(stops[name] for name, _ in jobs),
        "fastest": speeds,
    }


def report(figures):
    spice.figure("start_q_lag_deg", figures["start"])
    spice.figure("held_q_lag_deg", figures["held"])
    spice.figure("restart_q_lag_deg", figures["restart"])
    spice.figure("rest_amplitude_mv", figures["rest"] * 1e3)
    spice.figure("order_specified_v", figures["specified"])
    spice.figure("order_reverse_v", figures["reverse"])
    spice.figure("order_current_ma", figures["current"] * 1e3)
    spice.figure("simulated_ns", figures["simulated"] * 1e9)
    for band, speed in figures["fastest"].items():
        spice.figure(f"fastest_band{band}_ghz", speed / 1e9)


if __name__ == "__main__":
    try:
        report(run(spice.corner()))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"order: {error}", file=sys.stderr)
        sys.exit(1)
