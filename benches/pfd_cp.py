import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit
import measure
import spice

PERIOD = 8e-9
EDGE = 50e-12
VMID = 0.85
ERRORS_NS = [-2.0, -1.0, -0.5, -0.1, 0.0, 0.1, 0.5, 1.0, 2.0]
WARMUP_CYCLES = 3
RAMP_CYCLES = 64
RAMP_STEP = 40e-12


def clock_pwl(rises, stop):
    # the bench source is inverted by the clkinv_4, so it falls where the clock must rise
    points = [(0.0, "{vdd}")]
    for rise in rises:
        fall = rise + 0.5 * PERIOD
        points += [(rise - EDGE, "{vdd}"), (rise, "0"), (fall - EDGE, "0"), (fall, "{vdd}")]
    if stop > points[-1][0]:
        points.append((stop, "{vdd}"))
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def code_sources():
    return "\n".join(f"vcode{bit} icp{bit} vss {'{vdd}' if (fit.PUMP_CODE >> bit) & 1 else 0}" for bit in range(4))


def loop_deck(name, title, ref_rises, fb_rises, stop, step, signals):
    return f"""{title}
{spice.includes()}
{spice.standard_cells()}

vsupply vdd vss {{vdd}}
vdut vdut vdd 0
vground vss 0 0

* the pad capacitance also keeps the 50 ohm pole slower than a time step, which
* trap integration would otherwise ring on
vref_src ref_src vss pwl({clock_pwl(ref_rises, stop)})
rref ref_src ref_drive 50
cref ref_drive vss 0.4p
xref_drive ref_drive vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4
vfb_src fb_src vss pwl({clock_pwl(fb_rises, stop)})
rfb fb_src fb_drive 50
cfb fb_drive vss 0.4p
xfb_drive fb_drive vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_4

xpfd ref fb up upb dn dnb pwin vdut vss pfd
xpwin_load pwin vss vss vdd vdd pwin_n sky130_fd_sc_hd__inv_1
xcp up upb dn dnb out icp0 icp1 icp2 icp3 ibias en vdut vss cp
vprobe out in 0
xfilter in vctrl vmid preset vdut vss loop_filter

ibias ibias vss 25u
vmid vmid vss {VMID}
vpreset preset vss 0
ven en vss {{vdd}}
{code_sources()}
.ic v(in)={VMID} v(xfilter.hold)={VMID} v(vctrl)={VMID}

.options method=trap
.control
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata {name}.txt {signals}
.endc
.end
"""


def current_deck():
    return f"""held pump current
{spice.includes()}

vsupply vdd vss {{vdd}}
vground vss 0 0
xcp up upb dn dnb out icp0 icp1 icp2 icp3 ibias en vdd vss cp
vhold out vss {VMID}
ibias ibias vss 25u
ven en vss {{vdd}}
{code_sources()}
vup up vss {{vdd}}
vupb upb vss 0
vdn dn vss 0
vdnb dnb vss {{vdd}}

.control
dc vhold 0.45 1.25 0.05
wrdata current_up.txt i(vhold)
alter vup 0
alter vupb {{vdd}}
alter vdn {{vdd}}
alter vdnb 0
dc vhold 0.45 1.25 0.05
wrdata current_dn.txt i(vhold)
.endc
.end
"""


def held_currents(up, down):
    voltage = up["v-sweep"]
    if not np.array_equal(voltage, down["v-sweep"]):
        raise measure.MeasureError("the up and down sweeps differ")
    # vhold takes what the pump sources, so its branch current is positive for up
    up_current = up["i(vhold)"]
    down_current = -down["i(vhold)"]
    if np.any(up_current <= 0) or np.any(down_current <= 0):
        raise measure.MeasureError("a held pump current has the wrong sign")
    at_vmid = np.argmin(np.abs(voltage - VMID))
    icp_up = up_current[at_vmid]
    icp_dn = down_current[at_vmid]
    spread = max(np.max(np.abs(up_current / icp_up - 1)), np.max(np.abs(down_current / icp_dn - 1)))
    return icp_up, icp_dn, 100 * spread


def pulse_overlap(time, up, down, level, start, stop):
    window = (time >= start) & (time <= stop)
    edges = {}
    for name, signal in (("up", up), ("dn", down)):
        rises = measure.crossings(time[window], signal[window], level, "rise")
        falls = measure.crossings(time[window], signal[window], level, "fall")
        if rises.size != 1 or falls.size != 1:
            raise measure.MeasureError(f"{name} has {rises.size} rises and {falls.size} falls at zero error")
        if falls[0] <= rises[0]:
            raise measure.MeasureError(f"{name} falls before it rises at zero error")
        edges[name] = (rises[0], falls[0])
    return min(edges["up"][1], edges["dn"][1]) - max(edges["up"][0], edges["dn"][0])


def ramp_threshold(table, vdd):
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], 0.5 * vdd)
    fb = measure.crossings(time, table["v(fb)"], 0.5 * vdd)
    errors = measure.delay(ref, fb)[:-1]
    flags = np.interp(ref[1:] + 0.5 * PERIOD, time, table["v(pwin)"]) > 0.5 * vdd
    size = np.abs(errors)
    order = np.argsort(size)
    size, flags = size[order], flags[order]
    if not flags[-1] or flags[0]:
        raise measure.MeasureError("pwin does not change over the ramp")
    first = np.argmax(flags)
    if not np.all(flags[first:]):
        raise measure.MeasureError("pwin is not set for every error above its threshold")
    return size[first]


def sweep_charges(table, ref, vdd):
    """measured error and net filter charge of the second cycle at each set error"""
    time = table["time"]
    fb = measure.crossings(time, table["v(fb)"], 0.5 * vdd)
    measured = measure.delay(ref, fb)
    if ref.size < WARMUP_CYCLES + 2 * len(ERRORS_NS) + 1:
        raise measure.MeasureError(f"{ref.size} reference edges are too few for the sweep")
    charge = []
    error = []
    for index, wanted in enumerate(ERRORS_NS):
        cycle = WARMUP_CYCLES + 2 * index + 1
        begin, end = ref[cycle] - 0.5 * PERIOD, ref[cycle] + 0.5 * PERIOD
        charge.append(measure.average(time, table["i(vprobe)"], begin, end) * PERIOD)
        error.append(measured[cycle])
        if abs(measured[cycle] - wanted * 1e-9) > 0.1e-9:
            raise measure.MeasureError(f"error {measured[cycle] * 1e9:.3f} ns where {wanted} ns was set")
    return np.array(error), np.array(charge)


def pump_gain(error, charge):
    """average pump current per error near lock in uA/ns, and 1 when late fb charges the filter up"""
    error = np.asarray(error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if error.shape != (len(ERRORS_NS),) or charge.shape != error.shape:
        raise measure.MeasureError(f"one error and one charge wanted at each of {len(ERRORS_NS)} points")
    near = np.abs(error) <= 0.6e-9
    if np.count_nonzero(near) < 2:
        raise measure.MeasureError("too few errors near lock for a gain")
    slope = np.polyfit(error[near] * 1e9, charge[near] / PERIOD * 1e6, 1)[0]
    late_charge = charge[ERRORS_NS.index(1.0)]
    early_charge = charge[ERRORS_NS.index(-1.0)]
    sign = 1 if (late_charge > 0 and early_charge < 0 and slope > 0) else -1
    return slope, sign


def main():
    corner = spice.corner()
    folder = Path(corner["dir"]) / "pfd_cp"
    vdd = corner["vdd"]
    step = PERIOD / 400

    start = 2e-9
    errors = [0.0] * WARMUP_CYCLES + [error for error in ERRORS_NS for _ in range(2)]
    ref_rises = [start + cycle * PERIOD for cycle in range(len(errors) + 1)]
    fb_rises = [rise + error * 1e-9 for rise, error in zip(ref_rises, errors + [0.0])]
    sweep_stop = ref_rises[-1] + 0.5 * PERIOD
    signals = "v(ref) v(fb) v(up) v(dn) v(pwin) v(vctrl) i(vprobe) i(vdut)"

    ramp_rises = [start + cycle * PERIOD for cycle in range(RAMP_CYCLES + 1)]
    ramp_stop = ramp_rises[-1] + 0.5 * PERIOD
    late = [rise + cycle * RAMP_STEP for cycle, rise in enumerate(ramp_rises)]
    early = [rise - cycle * RAMP_STEP for cycle, rise in enumerate(ramp_rises)]
    ramp_signals = "v(ref) v(fb) v(pwin)"

    jobs = [
        ("sweep", loop_deck("sweep", "phase error sweep", ref_rises, fb_rises, sweep_stop, step, signals)),
        ("late", loop_deck("late", "fb drifting late", ramp_rises, late, ramp_stop, PERIOD / 200, ramp_signals)),
        ("early", loop_deck("early", "fb drifting early", ramp_rises, early, ramp_stop, PERIOD / 200, ramp_signals)),
        ("current", current_deck()),
    ]
    spice.run_many(folder, jobs)

    icp_up, icp_dn, compliance = held_currents(
        measure.read_table(folder / "current_up.txt"), measure.read_table(folder / "current_dn.txt")
    )

    table = measure.read_table(folder / "sweep.txt")
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], 0.5 * vdd)
    if ref.size != len(ref_rises):
        raise measure.MeasureError(f"{ref.size} reference edges, {len(ref_rises)} expected")
    error, charge = sweep_charges(table, ref, vdd)
    slope, sign = pump_gain(error, charge)

    zero = WARMUP_CYCLES + 2 * ERRORS_NS.index(0.0) + 1
    overlap = pulse_overlap(
        time, table["v(up)"], table["v(dn)"], 0.5 * vdd, ref[zero] - 0.5 * PERIOD, ref[zero] + 0.5 * PERIOD
    )

    quiet = WARMUP_CYCLES - 1
    current = -measure.average(time, table["i(vdut)"], ref[quiet], ref[quiet + 1])

    threshold_late = ramp_threshold(measure.read_table(folder / "late.txt"), vdd)
    threshold_early = ramp_threshold(measure.read_table(folder / "early.txt"), vdd)

    spice.figure("icp_up_ua", icp_up * 1e6)
    spice.figure("icp_dn_ua", icp_dn * 1e6)
    spice.figure("mismatch_pct", 100 * (icp_up - icp_dn) / (0.5 * (icp_up + icp_dn)))
    spice.figure("compliance_error_pct", compliance)
    spice.figure("reset_delay_ps", overlap * 1e12)
    spice.figure("gain_ua_per_ns", slope)
    spice.figure("correction_sign", sign)
    spice.figure("pwin_late_ns", threshold_late * 1e9)
    spice.figure("pwin_early_ns", threshold_early * 1e9)
    spice.figure("pwin_ns", min(threshold_late, threshold_early) * 1e9)
    spice.figure("current_ma", current * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pfd_cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
