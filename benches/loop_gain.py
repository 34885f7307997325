import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# benches/model.py shares the model package's name, so the root comes first
sys.path[:0] = [str(ROOT), str(HERE)]
from model import loop as loop_model

import charge
import fit
import measure
import spice

TARGET = fit.RATIO * fit.F_REF
WORKERS = 2
# bands 4 and 5 hold the target at every corner, so the band walk starts there
FIRST_BAND = 4
# the kept band runs on a grid of this pitch from vmid, three points about the lock
PITCH = 0.1
KVCO_ESTIMATE = 400e6
EXTENSIONS = 4


def grid_controls(vmid, estimate, pitch=PITCH):
    """three grid controls centred on the grid point nearest the estimate"""
    centre = round((estimate - vmid) / pitch)
    return [vmid + (centre + k) * pitch for k in (-1, 0, 1)]


def beyond(found, target=TARGET, pitch=PITCH):
    """the next grid control past the end that the target lies beyond, or None once straddled"""
    controls = sorted(found)
    if found[controls[0]] > target:
        return controls[0] - pitch
    if found[controls[-1]] < target:
        return controls[-1] + pitch
    return None


def lock_point(run, vmid, at_vmid, target=TARGET):
    """v_lock, Kvco and curvature from the kept band's grid runs about the estimated lock

    run(controls) returns {control: frequency}. The grid starts at vmid, whose
    frequency is known from the band walk, and grows a point at a time while the
    target lies beyond its ends.
    """
    low, high = fit.WINDOW[0] - PITCH, fit.WINDOW[1] + PITCH
    found = {vmid: at_vmid}
    wanted = grid_controls(vmid, vmid + (target - at_vmid) / KVCO_ESTIMATE)
    for _ in range(EXTENSIONS + 1):
        found.update(run([v for v in wanted if v not in found and low <= v <= high]))
        further = beyond(found, target)
        if further is None:
            controls = sorted(found)
            v_lock, kvco, curvature = fit.solve_control(controls, [found[v] for v in controls], target)
            if not fit.WINDOW[0] <= v_lock <= fit.WINDOW[1]:
                raise measure.MeasureError(f"the lock point {v_lock:.3f} V lies outside the control window")
            return v_lock, kvco, curvature
        if not low <= further <= high:
            break
        wanted = [further]
    raise measure.MeasureError(f"{target / 1e9:.4g} GHz is not reached within the control window")


def cpu_minutes(started):
    spent = os.times()
    fields = ("user", "system", "children_user", "children_system")
    return sum(getattr(spent, k) - getattr(started, k) for k in fields) / 60


def simulate(corner, folder):
    spice.share(WORKERS)

    # band kept at vmid
    vmid = fit.control_input(corner, folder, FIRST_BAND, fit.VMID)["vmid"]
    walked = fit.bracket(corner, folder, vmid, first=FIRST_BAND, workers=WORKERS)
    band, at_vmid = fit.searched_band(walked, vmid=vmid)

    # lock point in the kept band
    def run(controls):
        if not controls:
            return {}
        found = fit.tuning(corner, folder, controls, [band], workers=WORKERS)
        return {v: f for (_, v), f in found.items()}

    v_lock, kvco, curvature = lock_point(run, vmid, at_vmid[band])

    # control input, filter and pump at the lock point
    with ThreadPoolExecutor(max_workers=3) as pool:
        capacitance = spice.submit(pool, fit.control_capacitance, corner, folder, band, v_lock)
        filters = [
            ("filter_free", fit.filter_deck(corner, v_lock, False, fit.PUMP_CODE)),
            ("filter_held", fit.filter_deck(corner, v_lock, True, fit.PUMP_CODE)),
        ]
        filter_run = spice.submit(pool, spice.run_many, folder, filters)
        pump_run = spice.submit(pool, spice.run, folder, "pump", fit.pump_deck(corner, v_lock, (fit.PUMP_CODE,)))
        c_control = capacitance.result()
        filter_run.result()
        pump_run.result()
    filtered = fit.filter_values(measure.read_table(folder / "filter_free.txt"), measure.read_table(folder / "filter_held.txt"))
    currents = fit.read_pump(folder, [fit.PUMP_CODE])[fit.PUMP_CODE]
    icp = fit.mean_current(currents, v_lock)

    # charge slope at lock
    law = charge.measure_law(corner, folder / "charge", v_lock, c_control, icp, magnitudes=charge.LOCK_MAGNITUDES, workers=WORKERS)
    return {
        "band": band,
        "vmid": vmid,
        "lock": (v_lock, kvco, curvature),
        "c_control": c_control,
        "filtered": filtered,
        "icp": icp,
        "law": law,
    }


def main():
    started = os.times()
    corner = spice.corner()
    folder = Path(corner["dir"]) / "loop_gain"
    found = simulate(corner, folder)
    v_lock, kvco, curvature = found["lock"]
    law, filtered = found["law"], found["filtered"]

    lock_dc = fit.loop_params(found["icp"], kvco, filtered, found["c_control"], fit.top_wires())
    lock = fit.with_slope(lock_dc, law["ratio_lock"])
    sampled = {**lock, "delay": 0.5 / fit.F_REF}
    print(charge.describe(law))

    spice.figure("band", found["band"])
    spice.figure("vmid_v", found["vmid"])
    spice.figure("v_lock_v", v_lock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("curvature_mhz_per_v2", curvature / 1e6)
    spice.figure("c_control_pf", found["c_control"] * 1e12)
    spice.figure("r1_kohm", filtered["r1"] / 1e3)
    spice.figure("c1_pf", filtered["c1"] * 1e12)
    spice.figure("c2_pf", lock["c2"] * 1e12)
    spice.figure("r3_kohm", filtered["r3"] / 1e3)
    spice.figure("c3_pf", lock["c3"] * 1e12)
    spice.figure("icp_ua", found["icp"] * 1e6)
    spice.figure("charge_slope_ratio", law["ratio_lock"])
    spice.figure("charge_lock_error_ps", law["lock_error"] * 1e12)
    spice.figure("bw_dc_mhz", loop_model.bandwidth(lock_dc) / 1e6)
    spice.figure("bw_mhz", loop_model.bandwidth(lock) / 1e6)
    spice.figure("pm_deg", loop_model.phase_margin(lock))
    spice.figure("pm_sampled_deg", loop_model.phase_margin(sampled))
    spice.figure("cpu_minutes", cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        if spice.SLOTS is not None:
            spice.SLOTS.close()
        print(f"loop_gain: {error}", file=sys.stderr)
        sys.exit(1)
