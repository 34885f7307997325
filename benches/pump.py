import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge
import fit
import measure
import pfd_cp
import spice

PERIOD = 8e-9
F_REFERENCE = 1 / PERIOD
START = 2e-9
WARMUP_CYCLES = 6
CYCLES = 4
STEP = PERIOD / 400
# the second offset is well past the pump's own offset, so the line through the
# two charges is not set by the measurement noise, which is about 0.3 fC a cycle
PROBE_OFFSET = 30e-12
REFINEMENTS = 2
# a locked run ends once its mean charge a cycle moves by less than this, about
# 0.25 ps at code 4, and runs to its full length otherwise
SETTLED_CHARGE = 0.05e-15
RESIDUAL = 1e-12
MINIMUM_SPACING = 0.05e-12
# the held sweep reaches below the window, because a long negative step takes the
# pump's output to about 0.35 V
HELD_SWEEP = (0.30, 1.30, 0.01)
FLOOR = 0.30
FIT_CONTROLS = (0.65, 1.05)
WIDE_CONTROLS = (0.45, 1.25)
WINDOW_ENDS = {"low": 0.45, "high": 1.25}
HARMONICS = 4
SAMPLES_PER_CYCLE = 512
# the first reference edge leaves room for an early fb
HELD_START = 4e-9
# two cycles to settle, then two read at the offset either side of one with fb
# later by the probe step
SETTLING_CYCLES = 2
READ_CYCLES = 2
HELD_CYCLES = SETTLING_CYCLES + 2 * READ_CYCLES + 1
# the step is well past the charge's numerical noise of about 0.2 fC a cycle
PROBE_STEP = 8e-12
# twice the offset of that noise at code 4
SETTLED_OFFSET = 2e-12
CODE_STEPS = 3
ERROR_CHECK = 2e-12


def code_sources(code):
    return "\n".join(f"vcode{bit} icp{bit} vss {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(4))


def common(code):
    return f"""{spice.includes()}
{spice.standard_cells()}

vsupply vdd vss {{vdd}}
vground vss 0 0
ven en vss {{vdd}}
vpreset preset vss 0
{code_sources(code)}

* bias cell, with the outputs of the absent blocks loaded as by them
xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss bias
rload_vco ib_vco vdd 20k
rload_div ib_div vdd 20k
rload_buf ib_buf vdd 8k"""


def clock(name, rises, stop):
    return f"""v{name}_src {name}_src vss pwl({pfd_cp.clock_pwl(rises, stop)})
r{name} {name}_src {name}_drive 50
c{name} {name}_drive vss 0.4p
x{name}_drive {name}_drive vss vss vdd vdd {name} sky130_fd_sc_hd__clkinv_4"""


def detector_and_pump(ref_rises, fb_rises, stop):
    """the two clocks into the pfd, its pwin load and the pump, whose output is out"""
    return f"""{clock("ref", ref_rises, stop)}
{clock("fb", fb_rises, stop)}

xpfd ref fb up upb dn dnb pwin vdd vss pfd
xpwin_load pwin vss vss vdd vdd pwin_n sky130_fd_sc_hd__inv_1
xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp"""


def locked_deck(name, code, v_lock, c_control, offset):
    ref_rises = [START + cycle * PERIOD for cycle in range(WARMUP_CYCLES + CYCLES + 2)]
    fb_rises = [rise + offset for rise in ref_rises]
    stop = ref_rises[-1] + 0.5 * PERIOD
    return f"""{name}: pfd, pump and filter with fb {offset * 1e12:.2f} ps after ref
{common(code)}

{detector_and_pump(ref_rises, fb_rises, stop)}
vprobe out in 0
xlf in vctrl vmid preset vdd vss loop_filter

* the oscillator's control input as measured at this corner, and the wires of the macro
ccontrol vctrl vss {c_control:.4e}
cw_cp_out out vss 5f
cw_vctrl vctrl vss 10f

.ic v(in)={v_lock:.6f} v(xlf.hold)={v_lock:.6f} v(vctrl)={v_lock:.6f}
.options method=trap klu
.control
save v(ref) v(fb) v(vctrl) i(vprobe)
tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}
wrdata {name}.txt v(ref) v(fb) v(vctrl) i(vprobe)
.endc
.end
"""


def held_deck(code, v_lock):
    low, high, step = HELD_SWEEP
    sweep = f"dc vhold {low:.6f} {high + 1e-6:.6f} {step:.6f}"
    return f"""pump held over the control range
{common(code)}

xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp
vhold out vss {v_lock:.6f}
vprobe out in 0
xlf in vctrl vmid preset vdd vss loop_filter
vup up vss 0
vupb upb vss {{vdd}}
vdn dn vss 0
vdnb dnb vss {{vdd}}

.control
{sweep}
wrdata held_idle.txt i(vhold) i(vprobe)
alter vup {{vdd}}
alter vupb 0
{sweep}
wrdata held_up.txt i(vhold) i(vprobe)
alter vup 0
alter vupb {{vdd}}
alter vdn {{vdd}}
alter vdnb 0
{sweep}
wrdata held_dn.txt i(vhold) i(vprobe)
.endc
.end
"""


def held_offsets(offset, probe=PROBE_STEP):
    """fb's offset in each cycle of a held run"""
    return [offset] * (SETTLING_CYCLES + READ_CYCLES) + [offset + probe] + [offset] * READ_CYCLES


def held_charge_deck(name, code, v_hold, vdd, offset, probe=PROBE_STEP):
    offsets = held_offsets(offset, probe)
    ref_rises = [HELD_START + cycle * PERIOD for cycle in range(HELD_CYCLES)]
    fb_rises = [rise + each for rise, each in zip(ref_rises, offsets)]
    stop = ref_rises[-1] + 0.5 * PERIOD + 0.5e-9
    return f"""{name}: pfd and pump at code {code} into {v_hold:.3f} V with fb {offset * 1e12:.2f} ps after ref
{common(code)}

{detector_and_pump(ref_rises, fb_rises, stop)}
vprobe out held 0
vhold held vss {v_hold:.6f}

{charge.detector_start(vdd)}
* the spikes of a cycle cancel to a small net charge, which the default charge
* tolerance of 10 fc leaves off by up to 0.2 fc at ss_hot
.options method=trap klu chgtol=1e-16
.control
save v(ref) v(fb) i(vprobe)
tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}
wrdata {name}.txt v(ref) v(fb) i(vprobe)
.endc
.end
"""


def held_zero(errors, charges, offset, probe=PROBE_STEP):
    """zero of the net charge, with its slope and the charge at offset, from one held run

    The cycles read before and after the probe cycle give the charge at offset,
    so a drift that is straight over them drops out of the slope.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.shape != (HELD_CYCLES,) or charges.shape != errors.shape:
        raise measure.MeasureError(f"{errors.size} whole cycles in a held run, {HELD_CYCLES} wanted")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a held run's error or charge is not finite")
    # the measured error carries up to about 0.7 ps of interpolation between time
    # points, so the offsets set at the sources are the errors and the measure a check
    if np.max(np.abs(errors - np.array(held_offsets(offset, probe)))) > ERROR_CHECK:
        raise measure.MeasureError("fb does not run at the offsets set")
    probe_cycle = SETTLING_CYCLES + READ_CYCLES
    read = np.r_[charges[SETTLING_CYCLES:probe_cycle], charges[probe_cycle + 1:]]
    at_offset = float(np.mean(read))
    slope = (charges[probe_cycle] - at_offset) / probe
    if slope <= 0:
        raise measure.MeasureError(f"the charge falls as fb comes later ({slope:.3e} A)")
    drift = abs(charges[SETTLING_CYCLES + 1] - charges[SETTLING_CYCLES]) / slope
    if drift > SETTLED_OFFSET:
        raise measure.MeasureError(f"the read cycles still move by {drift * 1e12:.2f} ps a cycle")
    return offset - at_offset / slope, slope, at_offset


def code_search(folder, code, v_hold, vdd, start, skew):
    """the zero of one code's net charge, from a run at start and, if the zero lies beyond the probe, one at that zero"""
    offset = start
    for step in range(CODE_STEPS):
        name = f"code{code:02d}_run{step}"
        spice.run(folder, name, held_charge_deck(name, code, v_hold, vdd, offset - skew))
        errors, charges = charge.cycle_charges(measure.read_table(Path(folder) / f"{name}.txt"), vdd)
        zero, slope, net = held_zero(errors, charges, offset)
        if abs(zero - offset) <= PROBE_STEP:
            return {"zero": zero, "slope": slope, "charge": net, "error": offset, "runs": step + 1}
        offset = zero
    raise measure.MeasureError(f"code {code}: the zero is still beyond the probe after {CODE_STEPS} runs")


def code_chain(folder, codes, v_hold, vdd, start, skew):
    """code_search over codes in turn, each starting at the zero of the one before"""
    found = {}
    for code in codes:
        found[code] = code_search(folder, code, v_hold, vdd, start, skew)
        start = found[code]["zero"]
    return found


def code_offsets(folder, codes, v_hold, vdd, start, skew, chains=2):
    """phase error of zero net charge at each code with the pump's output held at v_hold

    The codes are searched in interleaved chains side by side, since neighbouring
    codes differ little and most then need one run.
    """
    codes = sorted(codes)
    with ThreadPoolExecutor(max_workers=chains) as pool:
        futures = [spice.submit(pool, code_chain, folder, codes[k::chains], v_hold, vdd, start, skew) for k in range(chains)]
        found = {}
        for future in futures:
            found.update(future.result())
    return dict(sorted(found.items()))


def farthest_code(offsets):
    """the code whose offset lies farthest from zero, with that offset"""
    if not offsets:
        raise measure.MeasureError("no code offsets")
    worst = measure.farthest(list(offsets.values()), 0.0)
    return next(code for code, offset in offsets.items() if offset == worst), worst


def held_currents(idle, up, down, v_lock):
    """pump currents, the filter's own draw and the net idle current at v_lock

    vhold takes what the pump sources less what the filter draws through vprobe.
    """
    values = {}
    for state, table in (("idle", idle), ("up", up), ("dn", down)):
        voltage = table["v-sweep"]
        if not voltage[0] - 1e-9 <= v_lock <= voltage[-1] + 1e-9:
            raise measure.MeasureError(f"the {state} sweep does not span {v_lock} V")
        held = np.interp(v_lock, voltage, table["i(vhold)"])
        drawn = np.interp(v_lock, voltage, table["i(vprobe)"])
        values[state] = (held + drawn, drawn, held)
    icp_up = values["up"][0]
    icp_dn = -values["dn"][0]
    if icp_up <= 0 or icp_dn <= 0:
        raise measure.MeasureError("a held pump current has the wrong sign")
    return {"up": icp_up, "dn": icp_dn, "filter": values["idle"][1], "leakage": values["idle"][2]}


def net_charge(table, vdd, filter_draw, cycles=CYCLES):
    """mean phase error and mean net charge into the filter per cycle over the last cycles

    The filter's own DC draw leaves through its switches and not into its
    capacitors, so it is taken off the charge that vprobe carries.
    """
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], 0.5 * vdd)
    fb = measure.crossings(time, table["v(fb)"], 0.5 * vdd)
    if ref.size < cycles + 2 or fb.size < cycles + 2:
        raise measure.MeasureError(f"{ref.size} ref and {fb.size} fb edges, {cycles + 2} wanted")
    edges = ref[-cycles - 2:]
    errors = measure.phase_errors(edges[1:-1], fb)
    if np.ptp(errors) > 2e-12:
        raise measure.MeasureError(f"the phase error moves {np.ptp(errors) * 1e12:.1f} ps over the run")
    charges = measure.charges_around(time, table["i(vprobe)"], edges) - filter_draw * PERIOD
    return float(np.mean(errors)), float(np.mean(charges))


def locked_checks():
    """times just after each reference edge from the first that closes CYCLES + 1 whole cycles"""
    rises = [START + cycle * PERIOD for cycle in range(WARMUP_CYCLES + CYCLES + 2)]
    return [rise + 0.5e-9 for rise in rises[CYCLES + 2:-1]]


def settled_charge(table, vdd, cycles=CYCLES):
    """whether the mean charge of the last cycles moved less than SETTLED_CHARGE with the latest cycle"""
    ref = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    if ref.size < cycles + 3:
        return False
    charges = measure.charges_around(table["time"], table["i(vprobe)"], ref)
    return abs(charges[-1] - charges[-1 - cycles]) / cycles < SETTLED_CHARGE


def lock_offset(errors, charges):
    """phase error at which the net charge per cycle is zero, by the line through two runs"""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != (2,) or charges.shape != (2,):
        raise measure.MeasureError("two errors and two charges wanted")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("an error or a charge is not finite")
    if abs(errors[1] - errors[0]) < MINIMUM_SPACING:
        raise measure.MeasureError("the two runs have the same phase error")
    slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
    # a later fb must leave more charge on the filter
    if slope <= 0:
        raise measure.MeasureError(f"the charge falls as fb comes later ({slope:.3e} A)")
    return float(errors[0] - charges[0] / slope), float(slope)


def kept_run(runs, error, charge):
    """the earlier run to pair with a new one: across zero charge if one is, else the nearest"""
    if not runs:
        raise measure.MeasureError("no earlier run")
    across = [run for run in runs if np.sign(run[1]) != np.sign(charge) and abs(run[0] - error) >= MINIMUM_SPACING]
    spaced = [run for run in runs if abs(run[0] - error) >= MINIMUM_SPACING]
    if not spaced:
        raise measure.MeasureError("every earlier run has the new run's phase error")
    return min(across or spaced, key=lambda run: abs(run[0] - error))


def next_probe(runs, slope, error, charge):
    """after a run at error with charge: whether it is close enough, the runs to keep and the next offset"""
    if not (np.isfinite(error) and np.isfinite(charge)):
        raise measure.MeasureError("a run's error or charge is not finite")
    if abs(charge / slope) < RESIDUAL:
        return True, runs, None, slope
    runs = [kept_run(runs, error, charge), (error, charge)]
    offset, slope = lock_offset(*zip(*runs))
    return False, runs, offset, slope


def static_offsets(folder, code, controls, c_control, vdd, draws):
    """phase error of zero net charge at each control voltage, run side by side"""
    spice.run_many_until(
        folder,
        [
            (f"{name}_{probe}", locked_deck(f"{name}_{probe}", code, control, c_control, offset))
            for name, control in controls.items()
            for probe, offset in (("early", 0.0), ("late", PROBE_OFFSET))
        ],
        locked_checks(),
        lambda path: settled_charge(measure.read_table(path), vdd),
    )
    searches = {}
    for name in controls:
        runs = [
            net_charge(measure.read_table(folder / f"{name}_{probe}.txt"), vdd, draws[name]) for probe in ("early", "late")
        ]
        offset, slope = lock_offset(*zip(*runs))
        # the early run was set to zero, so its error is the skew of the two clock paths
        searches[name] = {"runs": runs, "offset": offset, "slope": slope, "probe_slope": slope, "skew": runs[0][0], "done": False}

    # the charge is not straight in the offset near zero, so each point is
    # refined by steps of false position
    for step in range(REFINEMENTS + 1):
        open_names = [name for name, search in searches.items() if not search["done"]]
        if not open_names:
            break
        jobs = []
        for name in open_names:
            search = searches[name]
            deck = f"{name}_locked{step}"
            jobs.append((deck, locked_deck(deck, code, controls[name], c_control, search["offset"] - search["skew"])))
        spice.run_many_until(folder, jobs, locked_checks(), lambda path: settled_charge(measure.read_table(path), vdd))
        for name, (deck, _) in zip(open_names, jobs):
            search = searches[name]
            table = measure.read_table(folder / f"{deck}.txt")
            error, charge = net_charge(table, vdd, draws[name])
            search.update(error=error, charge=charge, table=table, residual=charge / search["slope"])
            done, runs, offset, slope = next_probe(search["runs"], search["slope"], error, charge)
            search.update(done=done, runs=runs, slope=slope)
            if not done:
                search["offset"] = offset
    return searches


def ripple(time, vctrl, start, cycles, harmonic=1):
    """amplitude of the harmonic of the reference in vctrl over whole cycles from start"""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if cycles < 1 or harmonic < 1:
        raise measure.MeasureError("at least one cycle and the first harmonic wanted")
    stop = start + cycles * PERIOD
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"vctrl does not span {start:.4e} to {stop:.4e} s")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(vctrl)):
        raise measure.MeasureError("vctrl is not a rising, finite waveform")
    count = cycles * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) * (PERIOD / SAMPLES_PER_CYCLE)
    values = np.interp(grid, time, vctrl)
    # a residual drift would leak into every harmonic, so the straight line through
    # the window's ends is taken off first
    drift = (np.interp(stop, time, vctrl) - values[0]) / (stop - start)
    values = values - drift * (grid - start)
    coefficient = np.fft.rfft(values)[harmonic * cycles]
    return float(2 * np.abs(coefficient) / count)


def spur_dbc(amplitude, kvco, harmonic=1):
    """sideband of a sine of this amplitude on vctrl at the harmonic's offset, narrowband FM"""
    if kvco <= 0 or amplitude < 0 or harmonic < 1:
        raise measure.MeasureError(f"no spur from amplitude {amplitude} V and gain {kvco} Hz/V")
    index = kvco * amplitude / (harmonic * F_REFERENCE)
    # a clean vctrl still gives a number, far below any limit
    return float(20 * np.log10(max(0.5 * index, 1e-15)))


def oscillator_fit(corner, folder):
    """locked band, v_lock, Kvco and control capacitance from the oscillator on transistors"""
    tuning = fit.bracket(corner, folder)
    band, _ = fit.searched_band(tuning)
    tuning.update(fit.tuning(corner, folder, FIT_CONTROLS, [band]))
    try:
        point = fit.lock_point(tuning)
    except measure.MeasureError:
        tuning.update(fit.tuning(corner, folder, WIDE_CONTROLS, [band]))
        point = fit.lock_point(tuning)
    point["c_control"] = fit.control_capacitance(corner, folder, point["band"], point["v_lock"])
    return point


def main():
    corner = spice.corner()
    folder = Path(corner["dir"]) / "pump"
    vdd = corner["vdd"]
    code = fit.PUMP_CODE
    started = os.times()

    point = oscillator_fit(corner, folder / "fit")
    v_lock, c_control = point["v_lock"], point["c_control"]

    spice.run(folder, "held", held_deck(code, v_lock))
    tables = [measure.read_table(folder / f"held_{state}.txt") for state in ("idle", "up", "dn")]
    held = held_currents(*tables, v_lock)
    floor = held_currents(*tables, FLOOR)
    controls = {"lock": v_lock, **WINDOW_ENDS}
    ends = {name: held_currents(*tables, control) for name, control in controls.items()}
    draws = {name: ends[name]["filter"] for name in controls}

    searches = static_offsets(folder, code, controls, c_control, vdd, draws)
    table = searches["lock"]["table"]
    ref = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    start = ref[-CYCLES - 1] - 0.5 * PERIOD
    amplitudes = [ripple(table["time"], table["v(vctrl)"], start, CYCLES, k) for k in range(1, HARMONICS + 1)]
    spurs = [spur_dbc(amplitude, point["kvco"], k) for k, amplitude in enumerate(amplitudes, start=1)]

    lock = searches["lock"]
    codes = code_offsets(folder / "codes", fit.CODES, v_lock, vdd, lock["error"], lock["skew"])
    worst, worst_offset = farthest_code({each: search["zero"] for each, search in codes.items()})

    spice.figure("spur_dbc", spurs[0])
    spice.figure("spur_harmonic_dbc", max(spurs[1:]))
    spice.figure("ripple_uv", amplitudes[0] * 1e6)
    spice.figure("static_offset_ps", searches["lock"]["error"] * 1e12)
    spice.figure("static_offset_low_ps", searches["low"]["error"] * 1e12)
    spice.figure("static_offset_high_ps", searches["high"]["error"] * 1e12)
    spice.figure("lock_residual_ps", searches["lock"]["residual"] * 1e12)
    spice.figure("low_residual_ps", searches["low"]["residual"] * 1e12)
    spice.figure("high_residual_ps", searches["high"]["residual"] * 1e12)
    for each, search in codes.items():
        spice.figure(f"static_offset_code{each}_ps", search["zero"] * 1e12)
    spice.figure("code_offset_ps", worst_offset * 1e12)
    spice.figure("code_offset_code", worst)
    spice.figure("code_runs", sum(search["runs"] for search in codes.values()))
    spice.figure("icp_up_ua", held["up"] * 1e6)
    # charge per error from zero to the probe offset, against the held current
    spice.figure("charge_slope_ratio", searches["lock"]["probe_slope"] / held["up"])
    spice.figure("icp_dn_ua", held["dn"] * 1e6)
    spice.figure("icp_up_low_ua", ends["low"]["up"] * 1e6)
    spice.figure("icp_dn_low_ua", ends["low"]["dn"] * 1e6)
    spice.figure("icp_up_high_ua", ends["high"]["up"] * 1e6)
    spice.figure("icp_dn_high_ua", ends["high"]["dn"] * 1e6)
    spice.figure("icp_up_floor_ua", floor["up"] * 1e6)
    spice.figure("icp_dn_floor_ua", floor["dn"] * 1e6)
    spice.figure("leakage_na", held["leakage"] * 1e9)
    spice.figure("leakage_low_na", ends["low"]["leakage"] * 1e9)
    spice.figure("leakage_high_na", ends["high"]["leakage"] * 1e9)
    spice.figure("band", point["band"])
    spice.figure("v_lock_v", v_lock)
    spice.figure("kvco_mhz_per_v", point["kvco"] / 1e6)
    spice.figure("c_control_pf", c_control * 1e12)
    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
