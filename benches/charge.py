import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit
import measure
import spice

PERIOD = 8e-9
# the first reference edge leaves room for an fb up to 3 ns early
START = 4e-9
CYCLES = 3
# 20 ps steps moved the measured error of a 25 ps point by 2.7 ps, 10 ps steps
# came within 0.5 ps and 2 % of the charge of 5 ps steps
STEP = PERIOD / 800
MAGNITUDES = tuple(float(e) for e in np.geomspace(5e-12, 3e-9, 9))
# The slope at lock reads the points within SLOPE_SPAN of the lock error and the nearest
# beyond, so the three smallest magnitudes give the whole law's slope while the lock error
# lies within 25 ps; past that one side has no point and the slope is refused.
LOCK_MAGNITUDES = MAGNITUDES[:3]
LOW_OUTPUT = 0.3
LOW_MAGNITUDES = MAGNITUDES[::2]
# the slope's span takes in the 5 ps point of each sign and zero
SLOPE_SPAN = 6e-12
# last two cycles of a point may differ by this much before it is refused
SETTLED_CHARGE = 0.5e-15
SETTLED_SHARE = 0.05
SOURCE_EDGE = 50e-12
FEEDBACK_EDGE = 90e-12


def sources(vdd, ref_first, fb_first):
    high = PERIOD / 2 - SOURCE_EDGE
    fb_high = PERIOD / 2 - FEEDBACK_EDGE
    return f"""* ref through the pad and the loop bench's two inverters
vref_source ref_source vss pulse(0 {vdd} {ref_first:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {high:.6e} {PERIOD:.6e})
rref ref_source ref_a 50
cref_pad ref_a vss 0.4p
xref_a ref_a vss vss vdd vdd ref_b sky130_fd_sc_hd__clkinv_2
xref_b ref_b vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4

* fb through the top level's driver, from an edge as slow as the last tspc stage's
vfb_source fb_source vss pulse(0 {vdd} {fb_first:.6e} {FEEDBACK_EDGE:.3e} {FEEDBACK_EDGE:.3e} {fb_high:.6e} {PERIOD:.6e})
rfb fb_source fb_div 50
cw_fb_div fb_div vss 1f
xfb_a fb_div vss vss vdd vdd fb_b sky130_fd_sc_hd__clkinv_2
xfb_b fb_b vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_4
cw_fb fb vss 8f"""


def detector_start(vdd):
    # both flip-flops start cleared, the kit cell's master and slave nodes
    levels = {"a_543_47#": vdd, "a_761_289#": 0, "a_1108_47#": 0, "a_1283_21#": vdd}
    return ".ic " + " ".join(f"v(xpfd.{flop}.{node})={level}" for flop in ("xflop_up", "xflop_dn") for node, level in levels.items())


def deck(name, vdd, code, v_out, c_control, offset, cycles=CYCLES):
    stop = START + (cycles - 0.5) * PERIOD + 0.5e-9
    return f"""{name}: pfd, pump and filter at {v_out:.3f} V with fb {offset * 1e12:.2f} ps after ref
{spice.includes()}
{spice.standard_cells()}

vsupply vdd vss {vdd}
vground vss 0 0
vpreset preset vss 0
{fit.BIAS_LOADS.format(vdd=vdd)}
{fit.code_sources(vdd, code)}

{sources(vdd, START, START + offset)}

xpfd ref fb up upb dn dnb pwin vdd vss pfd
xpwin_load pwin vss vss vdd vdd pwin_b sky130_fd_sc_hd__inv_1
xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp
vprobe out in 0
xlf in vctrl vmid preset vdd vss loop_filter

* the oscillator's control input at the lock point, and the top level's wires
ccontrol vctrl vss {c_control:.4e}
cw_cp_out out vss 5f
cw_vctrl vctrl vss 10f

.ic v(in)={v_out:.6f} v(xlf.hold)={v_out:.6f} v(vctrl)={v_out:.6f}
{detector_start(vdd)}
.options method=trap klu
.control
save v(ref) v(fb) i(vprobe)
tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}
wrdata {name}.txt v(ref) v(fb) i(vprobe)
.endc
.end
"""


def cycle_charges(table, vdd):
    """phase error and net charge into the filter of each whole cycle, a window of one period about each ref edge"""
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], 0.5 * vdd, "rise")
    fb = measure.crossings(time, table["v(fb)"], 0.5 * vdd, "rise")
    if ref.size < 2 or fb.size < 2:
        raise measure.MeasureError(f"{ref.size} ref and {fb.size} fb edges, at least two of each wanted")
    inside = ref[(ref - 0.5 * PERIOD >= time[0]) & (ref + 0.5 * PERIOD <= time[-1])]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two whole cycles in the run")
    errors = measure.phase_errors(inside, fb)
    charges = np.array([measure.average(time, table["i(vprobe)"], t - 0.5 * PERIOD, t + 0.5 * PERIOD) * PERIOD for t in inside])
    return errors, charges


def settled_point(errors, charges):
    """the last cycle's error and charge, refused if the cycle before differs"""
    if len(errors) < 2:
        raise measure.MeasureError("two cycles wanted")
    if abs(errors[-1] - errors[-2]) > 1e-12:
        raise measure.MeasureError(f"the phase error moves {abs(errors[-1] - errors[-2]) * 1e12:.2f} ps in the last cycle")
    change = abs(charges[-1] - charges[-2])
    if change > SETTLED_CHARGE + SETTLED_SHARE * abs(charges[-1]):
        raise measure.MeasureError(f"the charge moves {change * 1e15:.2f} fC in the last cycle")
    return float(errors[-1]), float(charges[-1])


def slope_at(errors, charges, at):
    """dQ/de (A) at an error, by a line through the points within SLOPE_SPAN

    The span grows to the nearest point on each side where the inner points do not
    reach both sides of the error.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    below, above = errors[errors <= at], errors[errors > at]
    if below.size == 0 or above.size == 0:
        raise measure.MeasureError(f"the law has no point on one side of {at * 1e12:.1f} ps")
    low = min(at - SLOPE_SPAN, below.max())
    high = max(at + SLOPE_SPAN, above.min())
    chosen = (errors >= low) & (errors <= high)
    slope = np.polyfit(errors[chosen], charges[chosen], 1)[0]
    if slope <= 0:
        raise measure.MeasureError(f"the charge falls with a later fb near {at * 1e12:.1f} ps")
    return float(slope)


def lock_error(errors, charges):
    """error at which the law's net charge is zero, on the segment that crosses it nearest zero error"""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    crossing = np.flatnonzero(np.sign(charges[1:]) != np.sign(charges[:-1]))
    if crossing.size == 0:
        raise measure.MeasureError("the law's charge never changes sign")
    k = crossing[np.argmin(np.abs(errors[crossing]))]
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))


def charge_law(errors, charges, icp):
    """the law in rising error, with its slope at zero error and at lock and their ratios to Icp

    A law of one sign (the low output's) has no lock point, so it gets neither slope.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise measure.MeasureError("a law needs equal lists of at least three errors and charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a law holds a value that is not finite")
    if not np.isfinite(icp) or icp <= 0:
        raise measure.MeasureError(f"the DC pump current {icp!r} is not a positive number")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) < 0.5e-12):
        raise measure.MeasureError("two points of the law have the same phase error")
    if np.any(np.diff(charges) <= 0):
        raise measure.MeasureError("the law's charge does not rise with the phase error")
    law = {"errors": errors, "charges": charges, "icp": float(icp)}
    if errors[0] < -SLOPE_SPAN and errors[-1] > SLOPE_SPAN:
        law["lock_error"] = lock_error(errors, charges)
        law["slope_zero"] = slope_at(errors, charges, 0.0)
        law["slope_lock"] = slope_at(errors, charges, law["lock_error"])
        law["ratio_zero"] = law["slope_zero"] / icp
        law["ratio_lock"] = law["slope_lock"] / icp
    return law


def targets(signs, magnitudes=MAGNITUDES):
    values = {0.0} | {sign * magnitude for sign in signs for magnitude in magnitudes}
    return sorted(values)


def point_name(prefix, error):
    return f"{prefix}_{'m' if error < 0 else 'p'}{abs(error) * 1e12:07.1f}".replace(".", "p")


def first_point(errors, charges):
    """the first cycle's error and charge, the filter still at its starting voltage"""
    return float(errors[0]), float(charges[0])


def measure_law(
    corner, folder, v_out, c_control, icp, code=fit.PUMP_CODE, signs=(-1, 1), magnitudes=MAGNITUDES, prefix="law", settle=True, skew=None, workers=2
):
    """charge per cycle against phase error at the pump output v_out

    Unless it is given, the skew of the two clock paths is measured first with ref
    and fb together, and that run is kept as a point of its own. The skew is taken
    off every point's offset. With settle, each point is read in its last cycle and
    refused if the cycle before differs; without it, in its first, and the run ends
    after the two whole cycles that cycle_charges needs.
    """
    folder = Path(folder)
    vdd = corner["vdd"]
    read = settled_point if settle else first_point
    cycles = CYCLES if settle else 2

    def run_points(named_offsets):
        spice.run_many(folder, [(name, deck(name, vdd, code, v_out, c_control, offset, cycles)) for name, offset in named_offsets], workers)
        return [read(*cycle_charges(measure.read_table(folder / f"{name}.txt"), vdd)) for name, _ in named_offsets]

    extra = []
    if skew is None:
        extra = run_points([(f"{prefix}_skew", 0.0)])
        skew = extra[0][0]
    points = run_points([(point_name(prefix, error), error - skew) for error in targets(signs, magnitudes)])
    points += [point for point in extra if min(abs(point[0] - error) for error, _ in points) > 1e-12]

    errors, charges = zip(*points)
    law = charge_law(errors, charges, icp)
    law["v_out"] = v_out
    law["skew"] = skew
    return law


def describe(law, reference=None):
    """the law as a table, with each charge over Icp e and, given a second law, over that law's charge"""
    lines = [f"charge law at {law['v_out']:.3f} V (schematic), Icp {law['icp'] * 1e6:.1f} uA:"]
    lines.append("  error_ps  charge_fc  over_icp_e" + ("  over_lock_law" if reference else ""))
    for error, charge in zip(law["errors"], law["charges"]):
        share = charge / (law["icp"] * error) if abs(error) >= 1e-12 else float("nan")
        line = f"  {error * 1e12:8.1f} {charge * 1e15:10.3f} {share:11.3f}"
        if reference:
            inside = reference["errors"][0] - 1e-12 <= error <= reference["errors"][-1] + 1e-12
            base = np.interp(error, reference["errors"], reference["charges"]) if inside else float("nan")
            line += f" {charge / base if abs(error) >= 1e-12 else float('nan'):14.3f}"
        lines.append(line)
    if "ratio_lock" in law:
        lines.append(
            f"  lock error {law['lock_error'] * 1e12:.2f} ps, slope at zero error {law['ratio_zero']:.3f} Icp, at lock {law['ratio_lock']:.3f} Icp"
        )
    return "\n".join(lines)


def save(law, path):
    kept = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in law.items()}
    Path(path).write_text(json.dumps(kept, indent=1))


def main():
    # the lock point, control capacitance and DC current come from the model bench at the same corner
    if len(sys.argv) != 4:
        raise measure.MeasureError("usage: charge.py V_LOCK C_CONTROL ICP")
    v_lock, c_control, icp = (float(word) for word in sys.argv[1:])
    started = os.times()
    corner = spice.corner()
    folder = Path(corner["dir"]) / "charge"

    law = measure_law(corner, folder, v_lock, c_control, icp)
    low = measure_law(
        corner, folder, LOW_OUTPUT, c_control, icp, signs=(-1,), magnitudes=LOW_MAGNITUDES, prefix="low", settle=False, skew=law["skew"]
    )
    print(describe(law))
    print(describe(low, law))
    save(law, folder / "law.json")
    save(low, folder / "law_low.json")

    spice.figure("charge_slope_ratio", law["ratio_lock"])
    spice.figure("charge_slope_zero_ratio", law["ratio_zero"])
    spice.figure("charge_lock_error_ps", law["lock_error"] * 1e12)
    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"charge: {error}", file=sys.stderr)
        sys.exit(1)
