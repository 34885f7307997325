import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

BANDS = range(8)
CONTROLS = (0.45, 0.65, 0.85, 1.05, 1.25)
MIDDLE = 0.85
TARGET = 4.0e9

STOP = 20e-9
# the reverse order took up to 40 ns to give way at tt
ORDER_STOP = 60e-9
ORDER_BANDS = (0, 7)
CYCLES = 40
FASTEST = 5.0e9
STEP = 1 / (50 * FASTEST)

TANK_WIRE = "12f"
MINIMUM_AMPLITUDE = 0.05


def deck(corner, band, control, order=1, stop=STOP):
    vdd = corner["vdd"]
    lines = [
        f"* vco band {band} vctrl {control} order {order}",
        spice.includes("spice/qvco.sp"),
        spice.standard_cells(),
        "",
        "* supplies, the loads on their own so the supply current is the oscillator's",
        f"vsupply vdd 0 {vdd}",
        f"vload vdd_load 0 {vdd}",
        "vground vss 0 0",
        "",
        "* bias",
        "xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd_load vss bias",
        "rpump ib_cp vdd_load 20k",
        f"venable en 0 {vdd}",
        "",
        "* oscillator and coils",
        "xqvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ib_vco en vdd vss qvco",
        "xcoil_i i_p i_n vdd vdd vss coil",
        "xcoil_q q_p q_n vdd vdd vss coil",
        "",
        "* tank loads as in the macro",
        "xbuf0 i_p i_n clk0 ib_buf vb_tap vdd_load vss cml2cmos",
        "xbuf180 i_n i_p clk180 ib_buf vb_tap vdd_load vss cml2cmos",
        "xbuf90 q_p q_n clk90 ib_buf vb_tap vdd_load vss cml2cmos",
        "xbuf270 q_n q_p clk270 ib_buf vb_tap vdd_load vss cml2cmos",
        "xdiv i_p i_n d_p d_n ib_div vb_tap vss vdd_load vss cml_div2",
        "xdummy q_p q_n ib_div vb_tap vdd_load vss cml_div2_dummy",
        "xbufdiv d_p d_n div2 ib_buf vb_tap vdd_load vss cml2cmos",
        "cdiv2 div2 vss 10f",
    ]
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append(f"xinv_{clock} {clock} vss vss vdd_load vdd_load {clock}_b sky130_fd_sc_hd__clkinv_4")
        lines.append(f"cwire_{clock} {clock} vss 30f")
    lines += [
        "",
        "* tank wiring to the coils and taps",
    ]
    for node in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"cwire_{node} {node} vss {TANK_WIRE}")
    lines += [
        "",
        "* control, as the filter drives it",
        f"vcontrol control 0 {control}",
        "rcontrol control vctrl 1k",
        "ccontrol vctrl vss 0.6p",
        "",
        "* band code",
    ]
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}")
    # The i coil starts with a current and the q tank is kicked a quarter cycle
    # apart, because a node .ic alone can only set the tanks in or out of phase.
    # The kick's sign chooses the phase order; it is zero after 10 ps.
    kick = 40e-3 * order
    lines += [
        "",
        "* start-up in the chosen order",
        f".ic v(i_p)={vdd + 0.025:.4f} v(i_n)={vdd - 0.025:.4f} v(q_p)={vdd} v(q_n)={vdd}",
        f"ikick q_n q_p pwl(0 0 1p {kick} 9p {kick} 10p 0)",
        "",
        ".options method=trap",
        ".control",
        f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
        "wrdata wave.txt v(i_p) v(i_n) v(q_p) v(q_n) i(vsupply)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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


def sweep(corner, points, order=1, workers=2):
    folder = Path(corner["dir"]) / "vco"
    jobs = []
    for band, control in points:
        name = f"band{band}_{int(round(control * 100)):03d}"
        jobs.append((name, deck(corner, band, control, order)))
    spice.run_many(folder, [(name, text.replace("wave.txt", f"{name}.txt")) for name, text in jobs], workers)
    results = {}
    for (band, control), (name, _) in zip(points, jobs):
        results[band, control] = measure_run(folder / f"{name}.txt")
    return results


def reverse_starts(corner, kick, workers=2):
    """q lag after a start in the reverse order, the one farthest from 90 degrees"""
    folder = Path(corner["dir"]) / "vco"
    jobs = []
    for band in ORDER_BANDS:
        name = f"reverse{band}_{int(round(abs(kick) * 1000)):04d}"
        jobs.append((name, deck(corner, band, MIDDLE, -kick, ORDER_STOP).replace("wave.txt", f"{name}.txt")))
    spice.run_many(folder, jobs, workers)
    lags = [measure_run(folder / f"{name}.txt")["lag"] for name, _ in jobs]
    return measure.farthest(lags, 90.0, period=360.0)


def tuning(results):
    """tuning figures of the band and control sweep, frequencies in Hz and gains in Hz/V"""
    missing = [(band, control) for band in BANDS for control in CONTROLS if (band, control) not in results]
    if missing:
        raise measure.MeasureError(f"no result for band and control {missing[0]}")
    f = {key: value["frequency"] for key, value in results.items()}

    overlap = min(f[band, CONTROLS[-1]] - f[band + 1, CONTROLS[0]] for band in BANDS[:-1])
    slopes = {
        band: np.diff([f[band, control] for control in CONTROLS]) / np.diff(CONTROLS)
        for band in BANDS
    }
    # a gain that is not positive across a band gives an infinite ratio, which fails the bench at its figure
    ratio = max(slope.max() / slope.min() if slope.min() > 0 else np.inf for slope in slopes.values())
    nearest = min(BANDS, key=lambda band: abs(f[band, MIDDLE] - TARGET))
    middle = CONTROLS.index(MIDDLE)
    return {
        "fmin": f[BANDS[0], CONTROLS[0]],
        "fmax": f[BANDS[-1], CONTROLS[-1]],
        "overlap": overlap,
        "ratio": ratio,
        "nearest": nearest,
        "kvco": 0.5 * (slopes[nearest][middle - 1] + slopes[nearest][middle]),
        "amplitude": min(results[band, MIDDLE]["amplitude"] for band in BANDS),
    }


def main():
    corner = spice.corner()
    points = [(band, control) for band in BANDS for control in CONTROLS]
    results = sweep(corner, points)
    start_lag = reverse_starts(corner, 0.1)
    held_lag = reverse_starts(corner, 1.0)
    figures = tuning(results)

    spice.figure("fmin_ghz", figures["fmin"] / 1e9)
    spice.figure("fmax_ghz", figures["fmax"] / 1e9)
    spice.figure("overlap_mhz", figures["overlap"] / 1e6)
    spice.figure("amplitude_v", figures["amplitude"])
    spice.figure("kvco_ratio", figures["ratio"])
    spice.figure("kvco_mhz_per_v", figures["kvco"] / 1e6)
    spice.figure("q_lag_deg", results[figures["nearest"], MIDDLE]["lag"])
    spice.figure("current_ma", results[figures["nearest"], MIDDLE]["current"] * 1e3)
    spice.figure("start_q_lag_deg", start_lag)
    spice.figure("held_q_lag_deg", held_lag)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
