import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import settling
import spice

F_REFERENCE = 125e6
RATIO = 32
F_TARGET = RATIO * F_REFERENCE
PERIOD = 1 / F_REFERENCE
VMID = 0.85
WINDOW = (0.45, 1.25)
FIT_OFFSET = 0.15
ICP_CODE = 5
START_ERROR = 1e-9
RESET_RELEASE = 3e-9
FIT_STOP = 16e-9
PROBE_STOP = 30e-9
TRANSISTOR_CYCLES = 10
SETTLE_STOP = 1.5e-6
WHOLE_STOP = 1.1e-6
# a small lag that the ten-cycle run must correct, well above the pump's dead band
PROBE_LAG = 150e-12
FILTER_NODES = ("xdut.xlf.hold", "xdut.cp_out", "xdut.vctrl")

def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def control_sources(vdd, band, icp_code):
    lines = []
    for k, bit in enumerate(bits(band, 3)):
        lines.append(f"vband{k} band{k} 0 {vdd if bit else 0}")
    for k, bit in enumerate(bits(icp_code, 4)):
        lines.append(f"vicp{k} icp{k} 0 {vdd if bit else 0}")
    return "\n".join(lines)


def reference_source(vdd, first_edge):
    # the reference reaches the pfd through 50 ohm and two kit inverters, so the
    # source edge is placed one inverter pair early
    high = PERIOD / 2 - 50e-12
    return f"""vref ref_source 0 pulse(0 {vdd} {first_edge - 60e-12:.6e} 50p 50p {high:.6e} {PERIOD:.6e})
rref ref_source ref_a 50
xref_a ref_a 0 0 vload vload ref_b sky130_fd_sc_hd__clkinv_2
xref_b ref_b 0 0 vload vload ref sky130_fd_sc_hd__clkinv_4"""


def tank_start(vdd):
    # a kick on the tanks in the specified order, i leading q by a quarter cycle
    return f".ic v(xdut.i_p)={vdd + 0.3} v(xdut.i_n)={vdd - 0.3} v(xdut.q_p)={vdd} v(xdut.q_n)={vdd}"


def filter_start(vctrl):
    return ".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in FILTER_NODES)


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

xdut ref fb pwin clk0 clk90 clk180 clk270 en en rst_div preset band0 band1 band2 icp0 icp1 icp2 icp3 vdd 0 bloquad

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
.options method=trap
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(xdut.i_p) v(xdut.i_n) v(ref) v(fb) v({FILTER_NODES[0]}) v({FILTER_NODES[1]}) v({FILTER_NODES[2]}) i(vsupply)
.endc
.end
"""


def tank_edges(table):
    difference = table["v(xdut.i_p)"] - table["v(xdut.i_n)"]
    return measure.crossings(table["time"], difference, 0.0, "rise")


def tank_frequency(table, cycles=20):
    difference = table["v(xdut.i_p)"] - table["v(xdut.i_n)"]
    return measure.frequency(table["time"], difference, 0.0, cycles)


def solve_lock(voltages, frequencies):
    """vctrl for 4.0 GHz on a parabola through the points, and the gain there"""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size != 3 or frequencies.size != 3 or np.unique(voltages).size != 3:
        raise measure.MeasureError("three distinct control voltages are needed")
    curvature, slope, offset = np.polyfit(voltages - VMID, frequencies, 2)
    roots = np.roots([curvature, slope, offset - F_TARGET])
    roots = roots[np.isreal(roots)].real + VMID
    inside = roots[(roots > WINDOW[0]) & (roots < WINDOW[1])]
    if inside.size == 0:
        raise measure.MeasureError(f"4.0 GHz is not reached inside the window: {frequencies}")
    v_lock = float(inside[np.argmin(np.abs(inside - VMID))])
    return v_lock, float(2 * curvature * (v_lock - VMID) + slope), float(curvature)


def fit_oscillator(corner, folder):
    step = 1 / (F_TARGET * 50)
    jobs = [
        (f"fit_band{band}", transistor_deck(corner, f"fit_band{band}", band, VMID, 0, FIT_STOP, 1.0, step))
        for band in range(8)
    ]
    spice.run_many(folder, jobs, workers=2)
    at_vmid = [tank_frequency(measure.read_table(folder / f"fit_band{band}.txt")) for band in range(8)]
    band = int(np.argmin(np.abs(np.array(at_vmid) - F_TARGET)))

    points = [VMID - FIT_OFFSET, VMID + FIT_OFFSET]
    jobs = [
        (f"fit_{k}", transistor_deck(corner, f"fit_{k}", band, v, 0, FIT_STOP, 1.0, step))
        for k, v in enumerate(points)
    ]
    spice.run_many(folder, jobs, workers=2)
    voltages = np.array([points[0], VMID, points[1]])
    frequencies = np.array(
        [tank_frequency(measure.read_table(folder / "fit_0.txt")), at_vmid[band],
         tank_frequency(measure.read_table(folder / "fit_1.txt"))]
    )
    v_lock, kvco, curvature = solve_lock(voltages, frequencies)
    return {
        "band": band,
        "v_lock": v_lock,
        "kvco": kvco,
        "curvature": curvature,
        # an estimate of the varactor wells on vctrl, not measured; the filter's c3 assumes the same
        "c_control": 0.2e-12,
        "at_vmid": at_vmid,
    }


def first_feedback_edges(table):
    edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * table["v(fb)"].max(), "rise")
    if edges.size < 2:
        raise measure.MeasureError("fb has fewer than two rising edges in the probe run")
    if abs(edges[1] - edges[0] - PERIOD) > 0.05 * PERIOD:
        raise measure.MeasureError(f"fb's first period is {edges[1] - edges[0]:.3e} s, not 8 ns")
    return edges


def probe(corner, folder, fit):
    step = 1 / (F_TARGET * 200)
    spice.run(folder, "probe", transistor_deck(corner, "probe", fit["band"], fit["v_lock"], 0, PROBE_STOP, 1.0, step))
    table = measure.read_table(folder / "probe.txt")
    return {"fb": first_feedback_edges(table), "frequency": tank_frequency(table)}


def filter_charge(table):
    # total charge into the filter from its three capacitors, by conservation
    capacitors = (60e-12, 1.5e-12, 0.6e-12)
    return sum(c * table[f"v({node})"] for c, node in zip(capacitors, FILTER_NODES))


def lock_figures(table, vdd, ratio_cycles):
    t = table["time"]
    level = 0.5 * vdd
    reference = measure.crossings(t, table["v(ref)"], level, "rise")
    feedback = measure.crossings(t, table["v(fb)"], level, "rise")
    errors = measure.phase_errors(reference, feedback)
    charge = filter_charge(table)
    middles = 0.5 * (reference[1:] + reference[:-1])
    inner = np.interp(middles[1:], t, charge) - np.interp(middles[:-1], t, charge)
    return {
        "errors": errors,
        "sign": measure.correction_sign(errors[1:-1], inner),
        "ratio_ppm": measure.ratio_error_ppm(tank_edges(table), feedback, RATIO, ratio_cycles),
        "power_mw": 1e3 * vdd * -measure.average(t, table["i(vsupply)"], reference[-5], reference[-1]),
    }


def main():
    corner = spice.corner()
    folder = Path(corner["dir"])
    form = os.environ.get("LOOP_FORM", "two_run")
    started = os.times()

    fit = fit_oscillator(corner, folder)
    found = probe(corner, folder, fit)
    step = 1 / (F_TARGET * 200)

    if form == "whole":
        first = found["fb"][0] - START_ERROR
        stop = WHOLE_STOP
        spice.run(folder, "whole", transistor_deck(corner, "whole", fit["band"], fit["v_lock"], ICP_CODE, stop, first, step))
        whole = lock_figures(measure.read_table(folder / "whole.txt"), corner["vdd"], 16)
        spice.figure("lock_error_ps", 1e12 * measure.lock_error(whole["errors"], 16))
        spice.figure("ratio_error_ppm", whole["ratio_ppm"])
        spice.figure("correction_sign", whole["sign"])
        spice.figure("power_mw", whole["power_mw"])
    elif form == "two_run":
        first = found["fb"][0] - PROBE_LAG
        stop = first + (TRANSISTOR_CYCLES + 0.5) * PERIOD
        spice.run_many(
            folder,
            [
                ("transistor", transistor_deck(corner, "transistor", fit["band"], fit["v_lock"], ICP_CODE, stop, first, step)),
                ("settling", settling.deck(corner, "settling", fit, SETTLE_STOP)),
            ],
            workers=2,
        )
        transistor = lock_figures(measure.read_table(folder / "transistor.txt"), corner["vdd"], TRANSISTOR_CYCLES - 2)
        settled = measure.read_table(folder / "settling.txt")
        level = 0.5 * corner["vdd"]
        errors = measure.phase_errors(
            measure.crossings(settled["time"], settled["v(ref)"], level, "rise"),
            measure.crossings(settled["time"], settled["v(fb)"], level, "rise"),
        )
        spice.figure("lock_error_ps", 1e12 * measure.lock_error(errors, 16))
        spice.figure("ratio_error_ppm", transistor["ratio_ppm"])
        spice.figure("correction_sign", transistor["sign"])
        spice.figure("power_mw", transistor["power_mw"])
    else:
        raise SystemExit(f"unknown LOOP_FORM {form}")

    spice.figure("band", fit["band"])
    spice.figure("v_lock_v", fit["v_lock"])
    spice.figure("kvco_mhz_per_v", fit["kvco"] / 1e6)
    spice.figure("probe_error_mhz", (found["frequency"] - F_TARGET) / 1e6)
    spent = os.times()
    cpu = sum(getattr(spent, k) - getattr(started, k) for k in ("user", "system", "children_user", "children_system"))
    spice.figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    main()
