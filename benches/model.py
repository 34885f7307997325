import json
import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# this script shares its name with the model package, so the project's root must come first
sys.path[:0] = [str(ROOT), str(HERE)]
from model import loop as loop_model
from model import noise as noise_model

import charge
import fit
import measure
import noise as noise_bench
import spice

F_REF = 125e6
RATIO = 32
TARGET = RATIO * F_REF
WINDOW = (0.45, 1.25)
WINDOW_CONTROLS = (0.45, 0.65, 1.05, 1.25)
TEMPERATURES = (-40.0, 125.0)
# band search ends on 512-cycle counts (long_final), which halves its one-count error
FINAL_COUNT_CYCLES = 512
BANDWIDTH = (1.5e6, 4e6)
MARGIN = 55.0

# Two simulations at once, each ngspice on one thread. Three crowded the cores in the
# spec check, where every bench runs beside seven others.
WORKERS = 2
BRANCHES = 32
# ranks of the simulations' queue, lowest first; the long runs off the lock point's chain
# go before the charge laws' short ones, so the bench does not end on a long run
LOCK, BANDS, NEXT, LONG, SHORT = range(5)
# the bands near the target first, so the kept band is known early
BAND_ORDER = (4, 5, 3, 6, 2, 7, 1, 0)
# The rows read the chosen code alone, so the other codes run only with MODEL_CODES=all
# (make codes), for the table of window figures by code from which the code was chosen.
# The chosen code goes first, since the charge law and the cold start wait for it.
PUMP_DECKS = (
    ("pump", (fit.PUMP_CODE,)),
    ("pump_low_codes", tuple(code for code in fit.CODES if code < 9 and code != fit.PUMP_CODE)),
    ("pump_high_codes", tuple(code for code in fit.CODES if code >= 9 and code != fit.PUMP_CODE)),
)

def pump_decks():
    return PUMP_DECKS if os.environ.get("MODEL_CODES") == "all" else PUMP_DECKS[:1]


# loop over the window

def window_figures(points):
    """bandwidth and margin at each (icp, kvco, ...) point of the window, with their extremes"""
    bandwidths = np.array([loop_model.bandwidth(params) for params in points])
    margins = np.array([loop_model.phase_margin(params) for params in points])
    return {
        "bandwidths": bandwidths,
        "margins": margins,
        "bw_min": float(bandwidths.min()),
        "bw_max": float(bandwidths.max()),
        "pm_min": float(margins.min()),
        "passes": bool(bandwidths.min() >= BANDWIDTH[0] and bandwidths.max() <= BANDWIDTH[1] and margins.min() >= MARGIN),
    }


def gains(controls, frequencies):
    """Kvco at each control from a second-order difference"""
    return np.gradient(np.asarray(frequencies, dtype=float), np.asarray(controls, dtype=float), edge_order=2)


# drift with temperature

def lock_control(controls, frequencies, target=TARGET):
    """vctrl for the target, extrapolated past the ends along the end slopes"""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("a tuning curve must rise with vctrl")
    if target < frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
        return float(controls[0] + (target - frequencies[0]) / slope)
    if target > frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (controls[-1] - controls[-2])
        return float(controls[-1] + (target - frequencies[-1]) / slope)
    return float(np.interp(target, frequencies, controls))


def drift_margin(curves, vmid, step, count, target=TARGET, window=WINDOW, points=41):
    """least distance of vctrl from the window's ends, searched at one temperature end and held to the other

    curves maps each temperature end to (controls, frequencies) of the kept band. The
    band's curve is shifted so that the target lands anywhere within half a band step
    and one count of the searched band's vmid frequency, which covers every position of
    the target within the band and the search's one-count error against it.
    """
    if len(curves) != 2:
        raise measure.MeasureError("the drift needs the curves at both temperature ends")
    reach = step / 2 + count
    worst = {"margin": np.inf}
    for start, end in (tuple(curves), tuple(curves)[::-1]):
        searched = target - np.interp(vmid, *curves[start])
        for offset in np.linspace(-reach, reach, points):
            shift = searched + offset
            for temperature in (start, end):
                controls, frequencies = curves[temperature]
                v = lock_control(controls, np.asarray(frequencies) + shift, target)
                margin = min(v - window[0], window[1] - v)
                if margin < worst["margin"]:
                    worst = {"margin": margin, "searched": start, "held": temperature, "offset": offset, "vctrl": v}
    return worst


# cold start

def plant(controls, curve, at_vmid, vmid, params):
    """plant parameters for the cold start

    Only the kept band is measured over the window. Every other band takes that
    band's curve moved to its own measured frequency at vmid, which is all that the
    search counts.
    """
    curve = np.asarray(curve, dtype=float)
    middle = float(np.interp(vmid, controls, curve))
    bands = [[float(f) for f in curve - middle + at_vmid[band]] for band in range(8)]
    return {
        "f_ref": F_REF,
        "ratio": RATIO,
        "controls": [float(v) for v in controls],
        "bands": bands,
        "icp": params["icp"],
        "icp_code": fit.PUMP_CODE,
        **{name: params[name] for name in ("r1", "c1", "c2", "r3", "c3")},
        "vmid": vmid,
        "window": list(WINDOW),
        "reverse_starts": 0,
        "long_final": 1,
    }


def read_cold_start(output):
    found = {}
    for name in ("lock_us", "band"):
        values = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"{len(values)} values of {name} from the cold start, one wanted")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"unparsed {name} {values[0]!r}") from None
    return found


def cold_start(folder, plant_params):
    path = Path(folder) / "plant.json"
    path.write_text(json.dumps(plant_params, indent=1))
    with spice.slot():
        result = subprocess.run(
            [sys.executable, str(ROOT / "tb" / "coldstart.py"), str(path), "--folder", str(Path(folder) / "coldstart")],
            capture_output=True,
            text=True,
            cwd=ROOT,
        )
    (Path(folder) / "coldstart.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the cold start failed, see {Path(folder) / 'coldstart.log'}")
    return read_cold_start(result.stdout)


def cpu_minutes(started):
    spent = os.times()
    fields = ("user", "system", "children_user", "children_system")
    return sum(getattr(spent, k) - getattr(started, k) for k in fields) / 60


def straddled(found, target=TARGET):
    """the nearer of two finished neighbouring bands whose frequencies at vmid straddle the target, or None"""
    for band in range(7):
        if band in found and band + 1 in found and found[band] <= target <= found[band + 1]:
            return min((band, band + 1), key=lambda b: abs(found[b] - target))
    return None


def band_frequency(corner, folder, band, vmid):
    return fit.tuning(corner, folder, [vmid], [band], workers=1)[band, vmid]


def bands_at_vmid(run_band, run_window, order=BAND_ORDER, first=WORKERS):
    """each band's frequency at vmid, and the window started on the band that two finished neighbours straddle

    run_band(band, rank) and run_window(band) return futures. The other bands wait for
    the window, or for the first ones to finish without straddling the target.
    """
    queued = list(order)
    runs = {}
    found = {}
    window = {}

    def more(count):
        for _ in range(min(count, len(queued))):
            band = queued.pop(0)
            runs[run_band(band, BANDS + len(runs) / len(order))] = band

    more(first)
    while len(found) < len(order):
        done, _ = wait([future for future, band in runs.items() if band not in found], return_when=FIRST_COMPLETED)
        for future in done:
            found[runs[future]] = future.result()
        guess = straddled(found)
        if not window and guess is not None:
            window[guess] = run_window(guess)
        if queued and (window or len(found) == len(runs)):
            more(len(queued))
    return found, window


def simulate(corner, folder):
    """every simulation of the bench on WORKERS slots, the chain to the noise runs first

    Each band at vmid runs on its own, from the middle out, and the kept band's window
    starts once two finished neighbours straddle the target. searched_band over all
    eight bands then decides, and a window started on another band is run again.
    """
    spice.share(WORKERS)
    pool = ThreadPoolExecutor(max_workers=BRANCHES)

    def start(rank, function, *args, **kwargs):
        return pool.submit(spice.at_rank, rank, function, *args, **kwargs)

    try:
        # vmid from the bias cell, then every band at vmid
        vmid = spice.at_rank(LOCK, fit.control_input, corner, folder, 3, fit.VMID)["vmid"]
        controls = tuple(sorted(WINDOW_CONTROLS + (vmid,)))
        others = [v for v in controls if v != vmid]
        found, window = bands_at_vmid(
            lambda band, rank: start(rank, band_frequency, corner, folder, band, vmid),
            lambda band: start(LOCK, fit.tuning, corner, folder, others, [band], workers=WORKERS),
        )
        tuning = {(band, vmid): frequency for band, frequency in found.items()}
        band, _ = fit.searched_band(tuning, vmid=vmid)
        if band not in window:
            window[band] = start(LOCK, fit.tuning, corner, folder, others, [band], workers=WORKERS)
        ends = {
            temperature: start(LONG, fit.tuning, corner, folder, controls, [band], temp=temperature, workers=WORKERS)
            for temperature in TEMPERATURES
            if temperature != corner["temp"]
        }
        tuning.update(window[band].result())
        curve = np.array([tuning[band, v] for v in controls])
        v_lock, kvco, curvature = fit.solve_control(controls, curve)

        # noise at the lock point; it runs at the chosen code, whose current the pump gives later
        lock = {"band": band, "v_lock": v_lock, "kvco": kvco, "code": fit.PUMP_CODE}
        noise_run = start(LOCK, noise_bench.measure, corner, folder / "noise", lock, workers=WORKERS)

        # control input, filter, pump and phase detector
        capacitances = {
            v: start(LOCK if v == v_lock else NEXT, fit.control_capacitance, corner, folder, band, v) for v in controls + (v_lock,)
        }
        filters = [
            ("filter_free", fit.filter_deck(corner, v_lock, False, fit.PUMP_CODE)),
            ("filter_held", fit.filter_deck(corner, v_lock, True, fit.PUMP_CODE)),
        ]
        filter_run = start(NEXT, spice.run_many, folder, filters)
        pump_runs = [
            start(NEXT if codes == (fit.PUMP_CODE,) else LONG, spice.run, folder, name, fit.pump_deck(corner, v_lock, codes))
            for name, codes in pump_decks()
        ]

        # charge slope at the lock point
        pump_runs[0].result()
        chosen = fit.read_pump(folder, [fit.PUMP_CODE])[fit.PUMP_CODE]
        icp_up, icp_dn = fit.at_control(chosen, "up", v_lock), fit.at_control(chosen, "dn", v_lock)
        c_control = {v: future.result() for v, future in capacitances.items()}

        law_run = start(
            SHORT,
            charge.measure_law,
            corner,
            folder / "charge",
            v_lock,
            c_control[v_lock],
            0.5 * (icp_up + icp_dn),
            magnitudes=charge.LOCK_MAGNITUDES,
            workers=WORKERS,
        )

        # cold start with the DC loop, whose filter and current it reads
        filter_run.result()
        filtered = fit.filter_values(measure.read_table(folder / "filter_free.txt"), measure.read_table(folder / "filter_held.txt"))
        wires = fit.top_wires()
        lock_dc = fit.loop_params(0.5 * (icp_up + icp_dn), kvco, filtered, c_control[v_lock], wires)
        at_vmid = {b: tuning[b, vmid] for b in range(8)}
        cold_run = start(SHORT, cold_start, folder, plant(controls, curve, at_vmid, vmid, lock_dc))

        for future in pump_runs:
            future.result()
        law = law_run.result()
        curves = {}
        for temperature in TEMPERATURES:
            if temperature in ends:
                end = ends[temperature].result()
                curves[temperature] = (np.array(controls), np.array([end[band, v] for v in controls]))
            else:
                curves[temperature] = (np.array(controls), curve)
        return {
            "vmid": vmid,
            "band": band,
            "controls": controls,
            "curve": curve,
            "at_vmid": at_vmid,
            "lock": (v_lock, kvco, curvature),
            "curves": curves,
            "c_control": c_control,
            "filtered": filtered,
            "wires": wires,
            "pump": fit.read_pump(folder, sorted(code for _, codes in pump_decks() for code in codes)),
            "law": law,
            "sources": noise_run.result(),
            "cold": cold_run.result(),
        }
    except BaseException:
        spice.SLOTS.close()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main():
    started = os.times()
    corner = spice.corner()
    folder = Path(corner["dir"]) / "model"
    spice.first(1)
    found = simulate(corner, folder)
    band, vmid, controls, curve = found["band"], found["vmid"], found["controls"], found["curve"]
    v_lock, kvco, curvature = found["lock"]
    c_control, filtered, wires, pump = found["c_control"], found["filtered"], found["wires"], found["pump"]
    law, cold = found["law"], found["cold"]
    chosen = pump[fit.PUMP_CODE]
    icp_up, icp_dn = fit.at_control(chosen, "up", v_lock), fit.at_control(chosen, "dn", v_lock)
    charge.save(law, folder / "charge" / "law.json")
    ratio = law["ratio_lock"]

    # bandwidth and margin of every code over the window
    # Every code and window point takes the lock point's ratio of charge slope to DC
    # current, because the law is measured for the chosen code at v_lock alone.
    window_gains = gains(controls, curve)
    table = {}
    table_dc = {}
    for code in pump:
        points = [
            fit.loop_params(fit.mean_current(pump[code], v), k, filtered, c_control[v], wires)
            for v, k in zip(controls, window_gains)
        ]
        table_dc[code] = window_figures(points)
        table[code] = window_figures([fit.with_slope(point, ratio) for point in points])
    lock_dc = fit.loop_params(0.5 * (icp_up + icp_dn), kvco, filtered, c_control[v_lock], wires)
    lock_params = fit.with_slope(lock_dc, ratio)
    sampled = {**lock_params, "delay": 0.5 / F_REF}

    # drift
    at_vmid = found["at_vmid"]
    steps = np.diff([at_vmid[b] for b in range(8)])
    neighbours = [steps[k] for k in (band - 1, band) if 0 <= k < steps.size]
    drift = drift_margin(found["curves"], vmid, max(neighbours), TARGET / FINAL_COUNT_CYCLES)

    # noise
    sources = found["sources"]
    noise = noise_model.jitter(sources, lock_params)
    noise_dc = noise_model.jitter(sources, lock_dc)
    noise_bench.save(folder / "noise" / "noise.json", sources, lock_params, noise, corner["name"])

    print(charge.describe(law))
    print(f"pump codes over the window {WINDOW[0]} to {WINDOW[1]} V in band {band}, charge slope {ratio:.3f} Icp (model):")
    print("  code   icp_ua  bw_min_mhz  bw_max_mhz  pm_min_deg  meets  dc_bw_min  dc_bw_max  dc_pm_min  dc_meets")
    for code, row in table.items():
        icp = 0.5 * (fit.at_control(pump[code], "up", v_lock) + fit.at_control(pump[code], "dn", v_lock))
        dc = table_dc[code]
        print(
            f"  {code:4d} {icp * 1e6:8.1f} {row['bw_min'] / 1e6:11.3f} {row['bw_max'] / 1e6:11.3f} {row['pm_min']:11.2f}  {'yes' if row['passes'] else 'no':5s}"
            f" {dc['bw_min'] / 1e6:10.3f} {dc['bw_max'] / 1e6:10.3f} {dc['pm_min']:10.2f}  {'yes' if dc['passes'] else 'no'}"
        )
    print("lock figures with the DC current and with the measured charge law (model):")
    compared = {
        "bw_mhz": (loop_model.bandwidth(lock_dc) / 1e6, loop_model.bandwidth(lock_params) / 1e6),
        "pm_deg": (loop_model.phase_margin(lock_dc), loop_model.phase_margin(lock_params)),
        "pm_sampled_deg": (loop_model.phase_margin({**lock_dc, "delay": 0.5 / F_REF}), loop_model.phase_margin(sampled)),
        "bw_window_min_mhz": (table_dc[fit.PUMP_CODE]["bw_min"] / 1e6, table[fit.PUMP_CODE]["bw_min"] / 1e6),
        "bw_window_max_mhz": (table_dc[fit.PUMP_CODE]["bw_max"] / 1e6, table[fit.PUMP_CODE]["bw_max"] / 1e6),
        "pm_window_min_deg": (table_dc[fit.PUMP_CODE]["pm_min"], table[fit.PUMP_CODE]["pm_min"]),
        "jitter_ps": (noise_dc["jitter"] * 1e12, noise["jitter"] * 1e12),
    }
    for name, (dc, measured) in compared.items():
        print(f"  {name:18s} {dc:9.3f} {measured:9.3f}")
    print("window points:", " ".join(f"{v:.3f} V {k / 1e6:.0f} MHz/V {c_control[v] * 1e12:.3f} pF;" for v, k in zip(controls, window_gains)))
    print(f"filter as simulated: r1 {filtered['r1']:.4g} ohm, c1 {filtered['c1']:.4g} F, c2 {filtered['c2']:.4g} F, r3 {filtered['r3']:.4g} ohm, own c3 {filtered['c3']:.4g} F")
    print(f"drift worst case: searched at {drift['searched']:g} C, held at {drift['held']:g} C, offset {drift['offset'] / 1e6:.1f} MHz, vctrl {drift['vctrl']:.3f} V")
    print("jitter (estimate from device noise and simulated sensitivities; ngspice has no periodic noise):")
    for name, share in noise["shares"].items():
        print(f"  {name:14s} {noise['parts'][name] * 1e15:8.1f} fs  {100 * share:5.1f} % of the variance")
    details = json.loads((folder / "noise" / "noise_details.json").read_text())
    edges = details["edges"]
    print("fb path edges at the PFD, once a reference cycle (kicks and .noise on transistors):")
    print("  unit        white_fs  flicker_over_white_at_10khz  linearity  largest devices")
    for name, unit in edges.items():
        largest = sorted(unit["devices"], key=lambda path: -unit["devices"][path]["variance"])[:3]
        print(
            f"  {name:10s} {np.sqrt(unit['variance']) * 1e15:9.2f} {unit['flicker'] / 1e4 / (2 * unit['variance'] / F_REF):28.3g}"
            f"  {max(np.abs(unit['linearity'])):9.3f}  {' '.join(largest)}"
        )

    row = table[fit.PUMP_CODE]
    spice.figure("pump_code", fit.PUMP_CODE)
    spice.figure("band", band)
    spice.figure("vmid_v", vmid)
    spice.figure("v_lock_v", v_lock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("curvature_mhz_per_v2", curvature / 1e6)
    spice.figure("c_control_pf", c_control[v_lock] * 1e12)
    spice.figure("c3_pf", lock_params["c3"] * 1e12)
    spice.figure("r1_kohm", filtered["r1"] / 1e3)
    spice.figure("c1_pf", filtered["c1"] * 1e12)
    spice.figure("c2_pf", lock_params["c2"] * 1e12)
    spice.figure("r3_kohm", filtered["r3"] / 1e3)
    spice.figure("icp_up_ua", icp_up * 1e6)
    spice.figure("icp_dn_ua", icp_dn * 1e6)
    spice.figure("leakage_na", fit.at_control(chosen, "leakage", v_lock) * 1e9)
    spice.figure("charge_slope_ratio", ratio)
    spice.figure("charge_slope_zero_ratio", law["ratio_zero"])
    spice.figure("charge_lock_error_ps", law["lock_error"] * 1e12)
    spice.figure("bw_mhz", loop_model.bandwidth(lock_params) / 1e6)
    spice.figure("pm_deg", loop_model.phase_margin(lock_params))
    spice.figure("pm_sampled_deg", loop_model.phase_margin(sampled))
    spice.figure("bw_window_min_mhz", row["bw_min"] / 1e6)
    spice.figure("bw_window_max_mhz", row["bw_max"] / 1e6)
    spice.figure("pm_window_min_deg", row["pm_min"])
    spice.figure("drift_margin_mv", drift["margin"] * 1e3)
    spice.figure("jitter_ps", noise["jitter"] * 1e12)
    for name, share in noise["shares"].items():
        spice.figure(f"jitter_{name}_pct", 100 * share)
    spice.figure("jitter_divider_pfd_fs", noise["parts"]["divider_pfd"] * 1e15)
    spice.figure("edge_white_fs", np.sqrt(sum(unit["variance"] for unit in edges.values())) * 1e15)
    spice.figure("edge_cpu_minutes", details["edge_cpu_seconds"] / 60)
    spice.figure("lock_us", cold["lock_us"])
    spice.figure("cold_start_band", cold["band"])
    spice.figure("cpu_minutes", cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, noise_model.NoiseError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
