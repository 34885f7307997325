import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import integrate

HERE = Path(__file__).resolve().parent
# the model package must come before benches/model.py, which shares its name
sys.path[:0] = [str(HERE.parent), str(HERE)]
from model import loop as loop_model

import charge
import fit
import measure
import oscillator
import settling
import spice
from loop_parts import (
    FILTER_NODES,
    F_REFERENCE,
    F_TARGET,
    ICP_CODE,
    PERIOD,
    RATIO,
    START_ERROR,
    control_sources,
    detector_start,
    reference_source,
)

# the kept band is fitted at vmid and either side of it, inside the control window
FIT_CONTROLS = (0.65, 1.05)
# the band walk starts at bands 4 and 5, which hold 4.0 GHz at tt, and walks on from there
FIRST_BAND = 4
RESET_RELEASE = 3e-9
PROBE_STOP = 30e-9
# The probe ends once fb has risen twice, from 20 ns. The tank's frequency over its last
# 20 cycles there was 0.4 MHz above that at 30 ns at tt, 1 mV of vctrl.
PROBE_FIRST_CHECK = 20e-9
PROBE_CHECK = 0.5e-9
# the pump is off in the probe run, so its reference edges only time the reference path
PROBE_REFERENCE = 10e-9
# The tanks' start moves the varactors' charge onto vctrl and cp_out within the first
# nanosecond, and both then sit about 36 mV above hold at ff_cold. That step is read in
# the probe over this window, before the divider's reset is released.
JUMP_WINDOW = (2e-9, 3e-9)
TRANSISTOR_CYCLES = 10
SETTLE_STOP = 2.1e-6
# The settling run ends once the mean error of its last 16 cycles is within 0.5 ps of
# the 16 before, checked every 100 ns from 1.2 us. At ff_cold on 745df03 the largest
# difference from the model came at 0.1 us and the mean still moved 1 ps in 16 cycles
# at 1.5 us, so the end moves the lock point by under 1 ps.
SETTLE_FIRST_CHECK = 1.2e-6
SETTLE_CHECK = 0.1e-6
SETTLE_SHIFT = 0.5e-12
# the model is compared with the settling run over this time after the step, or up to its end
COMPARE_TIME = 2e-6
WHOLE_STOP = 1.1e-6
# the ten-cycle runs start this far either side of the settling run's lock point,
# well beyond any offset of the pump
LOCK_STEP = 50e-12
LOCK_CYCLES = 16
EDGE_FLOOR = 10e-12
VECTORS = " ".join(["v(xdut.i_p)", "v(xdut.i_n)", "v(ref)", "v(fb)", *(f"v({node})" for node in FILTER_NODES), "i(vsupply)"])
# the start run halts this often after the reset's release, and ends once fb has risen
START_CHECK = 0.25e-9
START_AFTER_EDGE = 0.1e-9


def tank_start(vdd):
    # a kick on the tanks in the specified order, i leading q by a quarter cycle
    return f".ic v(xdut.i_p)={vdd + 0.3} v(xdut.i_n)={vdd - 0.3} v(xdut.q_p)={vdd} v(xdut.q_n)={vdd}"


def filter_start(levels):
    if np.isscalar(levels):
        levels = [levels] * len(FILTER_NODES)
    return ".ic " + " ".join(f"v({node})={level:.6f}" for node, level in zip(FILTER_NODES, levels, strict=True))


# KLU solves the macro in about 60 % of the time of ngspice's default sparse solver,
# with the same waveforms to 1 mV and fb's edge to 0.1 ps
def transistor_deck(corner, name, band, vctrl, icp_code, stop, first_edge, step):
    vdd = corner["vdd"]
    return f"""{name}: whole loop on transistors
{spice.includes("spice/qvco.sp", "spice/bloquad.sp")}
{spice.standard_cells()}

vsupply vdd 0 {vdd}
vloads vload 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vreset rst_div 0 pwl(0 {vdd} {RESET_RELEASE - 0.1e-9:.4e} {vdd} {RESET_RELEASE:.4e} 0)
{control_sources(vdd, band, icp_code)}
{reference_source(vdd, first_edge)}

xdut ref fb pwin order clk0 clk90 clk180 clk270 en en en rst_div preset band0 band1 band2 icp0 icp1 icp2 icp3 vdd 0 bloquad

* the serializer's clock inputs, on their own supply
xload0 clk0 0 0 vload vload nc0 sky130_fd_sc_hd__clkinv_4
xload90 clk90 0 0 vload vload nc90 sky130_fd_sc_hd__clkinv_4
xload180 clk180 0 0 vload vload nc180 sky130_fd_sc_hd__clkinv_4
xload270 clk270 0 0 vload vload nc270 sky130_fd_sc_hd__clkinv_4
cwire0 clk0 0 30f
cwire90 clk90 0 30f
cwire180 clk180 0 30f
cwire270 clk270 0 30f
xpwin pwin 0 0 vload vload nc_pwin sky130_fd_sc_hd__inv_1

{tank_start(vdd)}
{filter_start(vctrl)}
{detector_start(vdd)}
.options method=trap klu
.control
save {VECTORS}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt {VECTORS}
.endc
.end
"""


def tank_edges(table):
    difference = table["v(xdut.i_p)"] - table["v(xdut.i_n)"]
    return measure.crossings(table["time"], difference, 0.0, "rise")


def tank_frequency(table, cycles=20):
    difference = table["v(xdut.i_p)"] - table["v(xdut.i_n)"]
    return measure.frequency(table["time"], difference, 0.0, cycles)


def fit_oscillator(corner, folder):
    """band, lock point and control capacitance from oscillator-only decks with the tank loads"""
    vmid = fit.control_input(corner, folder, 3, fit.VMID)["vmid"]
    tuning = fit.bracket(corner, folder, vmid=vmid, first=FIRST_BAND)
    band, _ = fit.searched_band(tuning, vmid=vmid)
    controls = (FIT_CONTROLS[0], vmid, FIT_CONTROLS[1])
    tuning.update(fit.tuning(corner, folder, [controls[0], controls[2]], [band]))
    v_lock, kvco, curvature = fit.solve_control(controls, [tuning[band, v] for v in controls])
    return {
        "band": band,
        "v_lock": v_lock,
        "kvco": kvco,
        "curvature": curvature,
        "c_control": fit.control_capacitance(corner, folder, band, v_lock),
        "vmid": vmid,
    }


def model_params(corner, folder, oscillator):
    """the settling run's loop for the model: its pump, filter, phase detector and charge law as simulated"""
    v_lock = oscillator["v_lock"]
    # The model's pump follows the measured charge law, which holds the reset's charge,
    # so the pump is read at the loop's own code only and the reset delay is not run.
    spice.run_many(
        folder,
        [
            ("pump", fit.pump_deck(corner, v_lock, [ICP_CODE])),
            ("filter_free", fit.filter_deck(corner, v_lock, False, ICP_CODE)),
            ("filter_held", fit.filter_deck(corner, v_lock, True, ICP_CODE)),
        ],
    )
    filtered = fit.filter_values(measure.read_table(folder / "filter_free.txt"), measure.read_table(folder / "filter_held.txt"))
    pump = fit.read_pump(folder, [ICP_CODE])[ICP_CODE]
    icp_up = fit.at_control(pump, "up", v_lock)
    icp_dn = fit.at_control(pump, "dn", v_lock)
    # The 3 ns points are left out, since the 1 ns step overshot to -174 ps at ff_cold
    # (model -188 ps) and the model refuses an error outside the law rather than guess.
    law = charge.measure_law(
        corner, Path(folder) / "charge", v_lock, oscillator["c_control"], 0.5 * (icp_up + icp_dn), code=ICP_CODE, magnitudes=charge.MAGNITUDES[:-1]
    )
    charge.save(law, Path(folder) / "charge" / "law.json")
    return {
        "icp": 0.5 * (icp_up + icp_dn),
        "charge_law": (law["errors"], law["charges"]),
        "charge_slope": law["slope_lock"],
        "icp_up": icp_up,
        "icp_dn": icp_dn,
        "leakage": fit.at_control(pump, "leakage", v_lock),
        "kvco": oscillator["kvco"],
        "ratio": RATIO,
        "f_ref": F_REFERENCE,
        "r1": filtered["r1"],
        "c1": filtered["c1"],
        "c2": filtered["c2"],
        "r3": filtered["r3"],
        # the settling run has the filter's own capacitance and the oscillator's on vctrl
        "c3": filtered["c3"] + oscillator["c_control"],
    }


def step_error(reference_edges, errors, params, step=START_ERROR, span=COMPARE_TIME):
    """largest difference of the model's phase error from the run's over the span, in % of the step

    The model starts from the run's own first error, because the edges reach the PFD
    through different gates, and is sampled at the same reference edges. Where the
    parameters hold a measured charge law, the model's pump follows it.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if reference_edges.size != errors.size or errors.size < 2:
        raise measure.MeasureError("one error per reference edge is needed")
    inside = reference_edges <= reference_edges[0] + span + 1e-12
    if reference_edges[-1] < reference_edges[0] + span - 1 / F_REFERENCE:
        raise measure.MeasureError(f"the run ends {reference_edges[-1] - reference_edges[0]:.3g} s after the step, {span:.3g} s wanted")
    if abs(errors[0] - step) > 0.2 * abs(step):
        raise measure.MeasureError(f"the first error is {errors[0]:.3g} s, not near the {step:.3g} s step")
    predicted = loop_model.step_errors(params, errors[0], int(np.count_nonzero(inside)))
    return float(100 * np.max(np.abs(errors[inside] - predicted)) / abs(step)), predicted


def first_feedback_edges(table):
    edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * table["v(fb)"].max(), "rise")
    if edges.size < 2:
        raise measure.MeasureError("fb has fewer than two rising edges in the probe run")
    if abs(edges[1] - edges[0] - PERIOD) > 0.05 * PERIOD:
        raise measure.MeasureError(f"fb's first period is {edges[1] - edges[0]:.3e} s, not 8 ns")
    return edges


def probe_deck(corner, oscillator):
    step = 1 / (F_TARGET * 200)
    return transistor_deck(corner, "probe", oscillator["band"], oscillator["v_lock"], 0, PROBE_STOP, PROBE_REFERENCE, step)


def probe_checks():
    return oscillator.check_times(PROBE_STOP, PROBE_FIRST_CHECK, PROBE_CHECK)


def probe_ended(path):
    """fb has risen twice in the probe run, the reference once, and the table runs on past fb's second edge"""
    table = measure.read_table(path)
    try:
        edges = first_feedback_edges(table)
    except measure.MeasureError:
        return False
    reference = measure.crossings(table["time"], table["v(ref)"], 0.5 * table["v(ref)"].max(), "rise")
    return reference.size > 0 and table["time"][-1] >= edges[1] + START_AFTER_EDGE


def probe_figures(table, vdd, cycles=20):
    """fb's first edges, the tank's frequency and vctrl over its last cycles, the start's step and the reference's lag"""
    t = table["time"]
    reference = measure.crossings(t, table["v(ref)"], 0.5 * vdd, "rise")
    if reference.size == 0:
        raise measure.MeasureError("the reference has no rising edge in the probe run")
    edges = tank_edges(table)
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"{edges.size} tank cycles in the probe run, {cycles + 1} wanted")
    step = table["v(xdut.cp_out)"] - table["v(xdut.xlf.hold)"]
    return {
        "fb": first_feedback_edges(table),
        "frequency": tank_frequency(table, cycles),
        "control": measure.average(t, table["v(xdut.vctrl)"], edges[-1 - cycles], edges[-1]),
        "jump": measure.average(t, step, *JUMP_WINDOW),
        "reference_lag": float(reference[0] - PROBE_REFERENCE),
    }


def filter_charge(table, params):
    """charge delivered into the filter, by conservation at hold and in and through r3

    vctrl carries tens of millivolts of the tank's ripple through the varactors, so
    the charge past r3 is integrated rather than read as c3 times v(vctrl).
    """
    t = table["time"]
    hold, node_in, vctrl = (table[f"v({node})"] for node in FILTER_NODES)
    through_r3 = integrate.cumulative_trapezoid((node_in - vctrl) / params["r3"], t, initial=0.0)
    return params["c1"] * hold + params["c2"] * node_in + through_r3


def lock_figures(table, vdd, ratio_cycles, params, centre=0.0):
    t = table["time"]
    level = 0.5 * vdd
    reference = measure.crossings(t, table["v(ref)"], level, "rise")
    feedback = measure.crossings(t, table["v(fb)"], level, "rise")
    errors = measure.phase_errors(reference, feedback)
    charge = filter_charge(table, params)
    middles = 0.5 * (reference[1:] + reference[:-1])
    inner = np.interp(middles[1:], t, charge) - np.interp(middles[:-1], t, charge)
    return {
        "errors": errors,
        "counted": errors[1:-1],
        "charges": inner,
        "sign": measure.correction_sign(errors[1:-1], inner, centre=centre),
        "ratio_ppm": measure.ratio_error_ppm(tank_edges(table), feedback, RATIO, ratio_cycles),
        "power_mw": 1e3 * vdd * -measure.average(t, table["i(vsupply)"], reference[-5], reference[-1]),
    }


def settling_checks():
    return oscillator.check_times(SETTLE_STOP, SETTLE_FIRST_CHECK, SETTLE_CHECK)


def lock_shift(table, vdd, cycles=LOCK_CYCLES):
    """change of the mean phase error from the cycles before the last ones to the last ones"""
    t = table["time"]
    level = 0.5 * vdd
    reference = measure.crossings(t, table["v(ref)"], level, "rise")
    errors = measure.phase_errors(reference, measure.crossings(t, table["v(fb)"], level, "rise"))
    if errors.size < 2 * cycles:
        raise measure.MeasureError(f"{errors.size} reference cycles, {2 * cycles} wanted")
    return float(np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles : -cycles]))


def settling_ended(path, vdd):
    """the settling run's mean error has stopped moving"""
    try:
        return abs(lock_shift(measure.read_table(path), vdd)) <= SETTLE_SHIFT
    except measure.MeasureError:
        return False


def lock_point(table, vdd, cycles=LOCK_CYCLES):
    """mean phase error and filter levels of the settling run over its last cycles"""
    t = table["time"]
    level = 0.5 * vdd
    reference = measure.crossings(t, table["v(ref)"], level, "rise")
    errors = measure.phase_errors(reference, measure.crossings(t, table["v(fb)"], level, "rise"))
    if errors.size < cycles + 1:
        raise measure.MeasureError(f"{errors.size} reference cycles in the settling run, {cycles + 1} wanted")
    start, stop = reference[-1 - cycles], reference[-1]
    levels = [measure.average(t, table[f"v({node.removeprefix('xdut.')})"], start, stop) for node in FILTER_NODES]
    return {"error": float(np.mean(errors[-cycles:])), "levels": levels}


def edge_error(reference_errors, predicted, floor=EDGE_FLOOR):
    """largest difference of the model from the run, in % of the run's own error, over edges beyond the floor"""
    return 100 * measure.relative_difference(reference_errors[: len(predicted)], predicted, floor)


def sign_levels(oscillator, point, found):
    """the filter's start for the ten-cycle runs, hold and then cp_out and vctrl

    The settling run's oscillator is fitted outside the macro, and the macro's
    own runs a few MHz away at the same vctrl, which moves fb by over 10 ps a cycle.
    Every level is moved by the probe's frequency error over Kvco, taken at the
    probe's vctrl over the counted cycles rather than at its start. cp_out and vctrl
    then start below hold by the step that the tanks' start puts on them, so that
    the pump works at the lock point from the first counted cycle.
    """
    at_start = found["frequency"] - oscillator["kvco"] * (found["control"] - oscillator["v_lock"])
    shift = -(at_start - F_TARGET) / oscillator["kvco"]
    hold, *rest = (level + shift for level in point["levels"])
    return [hold, *(level - found["jump"] for level in rest)]


def start_deck(corner, oscillator, levels):
    """the ten-cycle runs' own start up to fb's first edge, with the reference held low"""
    step = 1 / (F_TARGET * 200)
    stop = RESET_RELEASE + PERIOD
    return transistor_deck(corner, "start", oscillator["band"], levels, ICP_CODE, stop, stop + PERIOD, step)


def start_edge(table):
    edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * table["v(fb)"].max(), "rise")
    if edges.size == 0:
        raise measure.MeasureError("fb has no rising edge in the start run")
    return float(edges[0])


def start_checks():
    count = int(round(PERIOD / START_CHECK))
    return [RESET_RELEASE + k * START_CHECK for k in range(1, count)]


def start_ended(path):
    """fb has risen in the start run and the table runs on past that edge"""
    table = measure.read_table(path)
    try:
        edge = start_edge(table)
    except measure.MeasureError:
        return False
    return table["time"][-1] >= edge + START_AFTER_EDGE


def sign_decks(corner, oscillator, point, found, levels, first_feedback):
    """the two ten-cycle runs, one started late and one early of the lock point

    The dividers' start state after reset follows the filter levels and the pump
    code, and a probe at other levels once started fb 1 ns (four tank cycles) away
    from the ten-cycle runs at tt. fb's first edge is therefore taken from a start
    run of the same deck with the reference held low, which cannot act before that
    edge. The error is aimed at the second reference edge, the first that the sign
    counts, because fb's first period after the tank's start is about 30 ps long;
    that period comes from the probe, scaled to the lock frequency.
    """
    step = 1 / (F_TARGET * 200)
    first_period = (found["fb"][1] - found["fb"][0]) * found["frequency"] / F_TARGET
    second_feedback = first_feedback + first_period

    decks = []
    for name, error in (("late", point["error"] + LOCK_STEP), ("early", point["error"] - LOCK_STEP)):
        first = second_feedback - PERIOD - error - found["reference_lag"]
        stop = first + (TRANSISTOR_CYCLES + 0.5) * PERIOD
        decks.append((name, transistor_deck(corner, name, oscillator["band"], levels, ICP_CODE, stop, first, step)))
    return decks


def sign_figures(runs, point):
    """sign, ratio and power from the two ten-cycle runs together"""
    counted = np.concatenate([run["counted"] for run in runs])
    charges = np.concatenate([run["charges"] for run in runs])
    return {
        "sign": measure.correction_sign(counted, charges, centre=point["error"]),
        "sign_zero": measure.correction_sign(counted, charges),
        "ratio_ppm": max(run["ratio_ppm"] for run in runs),
        "power_mw": max(run["power_mw"] for run in runs),
        "cycles": np.column_stack([counted, charges]),
    }


def main():
    corner = spice.corner()
    folder = Path(corner["dir"])
    form = os.environ.get("LOOP_FORM", "two_run")
    spice.first()
    started = os.times()

    spice.share(2)
    oscillator = fit_oscillator(corner, folder)
    step = 1 / (F_TARGET * 200)

    if form == "whole":
        params = model_params(corner, folder / "blocks", oscillator)
        spice.run(folder, "probe", probe_deck(corner, oscillator))
        found = probe_figures(measure.read_table(folder / "probe.txt"), corner["vdd"])
        first = found["fb"][0] - START_ERROR
        stop = WHOLE_STOP
        spice.run(folder, "whole", transistor_deck(corner, "whole", oscillator["band"], oscillator["v_lock"], ICP_CODE, stop, first, step))
        whole = lock_figures(measure.read_table(folder / "whole.txt"), corner["vdd"], 16, params)
        spice.figure("lock_error_ps", 1e12 * measure.lock_error(whole["errors"], 16))
        spice.figure("ratio_error_ppm", whole["ratio_ppm"])
        spice.figure("correction_sign", whole["sign"])
        spice.figure("power_mw", whole["power_mw"])
    elif form == "two_run":
        # The settling run needs the oscillator's fit alone, so it holds one slot
        # while the probe and then the blocks for the model take the other.
        with ThreadPoolExecutor(max_workers=1) as pool:
            settling_deck = settling.deck(corner, "settling", oscillator, SETTLE_STOP)
            settling_run = spice.submit(
                pool, spice.run_until, folder, "settling", settling_deck, settling_checks(), lambda path: settling_ended(path, corner["vdd"])
            )
            spice.run_until(folder, "probe", probe_deck(corner, oscillator), probe_checks(), probe_ended)
            params = spice.at_rank(1, model_params, corner, folder / "blocks", oscillator)
            settling_run.result()
        found = probe_figures(measure.read_table(folder / "probe.txt"), corner["vdd"])
        settled = measure.read_table(folder / "settling.txt")
        point = lock_point(settled, corner["vdd"])

        # model against the settling run
        level = 0.5 * corner["vdd"]
        reference = measure.crossings(settled["time"], settled["v(ref)"], level, "rise")
        errors = measure.phase_errors(reference, measure.crossings(settled["time"], settled["v(fb)"], level, "rise"))
        span = min(COMPARE_TIME, reference[-1] - reference[0])
        agreement, predicted = step_error(reference, errors, params, span=span)
        np.savetxt(
            folder / "step_model.txt",
            np.column_stack([reference[: predicted.size], errors[: predicted.size], predicted]),
            header="reference_edge settling_error model_error",
            comments="",
        )
        spice.figure("lock_error_ps", 1e12 * measure.lock_error(errors, 16))
        spice.figure("step_error_pct", agreement)
        spice.figure("step_error_edge_pct", edge_error(errors, predicted))
        spice.figure("lock_point_ps", 1e12 * point["error"])
        spice.figure("lock_point_vctrl_v", point["levels"][FILTER_NODES.index("xdut.vctrl")])

        # ten-cycle runs either side of the lock point
        levels = sign_levels(oscillator, point, found)
        spice.run_until(folder, "start", start_deck(corner, oscillator, levels), start_checks(), start_ended)
        first_feedback = start_edge(measure.read_table(folder / "start.txt"))
        decks = sign_decks(corner, oscillator, point, found, levels, first_feedback)
        spice.run_many(folder, decks, workers=2)
        runs = [lock_figures(measure.read_table(folder / f"{name}.txt"), corner["vdd"], TRANSISTOR_CYCLES - 2, params, point["error"]) for name, _ in decks]
        signs = sign_figures(runs, point)
        labels = np.concatenate([np.full(run["counted"].size, k) for k, run in enumerate(runs)])
        np.savetxt(folder / "sign_cycles.txt", np.column_stack([labels, signs["cycles"]]), header="run error charge", comments="")

        spice.figure("reference_lag_ps", 1e12 * found["reference_lag"])
        spice.figure("start_vctrl_v", levels[FILTER_NODES.index("xdut.vctrl")])
        spice.figure("start_step_mv", 1e3 * found["jump"])
        spice.figure("late_start_ps", 1e12 * runs[0]["counted"][0])
        spice.figure("early_start_ps", 1e12 * runs[1]["counted"][0])
        spice.figure("ratio_error_ppm", signs["ratio_ppm"])
        spice.figure("correction_sign", signs["sign"])
        spice.figure("correction_sign_zero", signs["sign_zero"])
        spice.figure("power_mw", signs["power_mw"])
        spice.figure("static_offset_ps", 1e12 * measure.charge_zero(*signs["cycles"].T))
    else:
        raise SystemExit(f"unknown LOOP_FORM {form}")

    spice.figure("band", oscillator["band"])
    spice.figure("v_lock_v", oscillator["v_lock"])
    spice.figure("kvco_mhz_per_v", oscillator["kvco"] / 1e6)
    spice.figure("c_control_pf", oscillator["c_control"] * 1e12)
    spice.figure("probe_error_mhz", (found["frequency"] - F_TARGET) / 1e6)
    if form == "two_run":
        parts = {"probe": ["probe"], "settling": ["settling"], "start": ["start"], "sign": ["late", "early"]}
        spent = {part: spice.cpu_seconds(folder, names) for part, names in parts.items()}
        spent["fit"] = spice.cpu_seconds(folder) - sum(spent.values())
        spent["blocks"] = spice.cpu_seconds(folder / "blocks") + spice.cpu_seconds(folder / "blocks" / "charge")
        for part, seconds in spent.items():
            spice.figure(f"{part}_cpu_minutes", seconds / 60)
    ended = os.times()
    cpu = sum(getattr(ended, k) - getattr(started, k) for k in ("user", "system", "children_user", "children_system"))
    spice.figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
