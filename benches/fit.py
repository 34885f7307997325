import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import oscillator
import spice

TARGET = 4.0e9
VMID = 0.85
WINDOW = (0.45, 1.25)
# the loop bandwidth sits in this range, so the control input is read there
AC_POINTS = (1e6, 3e6, 10e6)
CONTROL_LINES = ("vcontrol ", "rcontrol ", "ccontrol ")
CYCLES = oscillator.SETTLE_CYCLES
SETTLED = 1e-3


def run_name(prefix, band, control, temp):
    name = f"{prefix}_b{band}_v{int(round(control * 1000)):04d}"
    if temp is not None:
        name += f"_t{'m' if temp < 0 else ''}{abs(int(round(temp)))}"
    return name


def settled_frequency(path):
    """frequency of the i tank over its last cycles, refused while it still moves"""
    table = measure.read_table(path)
    t = table["time"]
    i_diff = table["v(i_p)"] - table["v(i_n)"]
    q_diff = table["v(q_p)"] - table["v(q_n)"]
    edges = measure.crossings(t, i_diff, 0.0, "rise")
    if edges.size < 2 * CYCLES + 1:
        raise measure.MeasureError(f"{path}: {edges.size} cycles, {2 * CYCLES + 1} wanted")
    last = CYCLES / (edges[-1] - edges[-1 - CYCLES])
    before = CYCLES / (edges[-1 - CYCLES] - edges[-1 - 2 * CYCLES])
    start = edges[-1 - CYCLES]
    amplitude = min(measure.amplitude(t, i_diff, start), measure.amplitude(t, q_diff, start))
    if amplitude < oscillator.MINIMUM_AMPLITUDE:
        raise measure.MeasureError(f"{path}: no oscillation ({amplitude:.3g} V)")
    if abs(last / before - 1) > SETTLED:
        raise measure.MeasureError(f"{path}: the frequency still moves ({before:.6g} then {last:.6g} Hz)")
    if abs(measure.frequency(t, q_diff, 0.0, CYCLES) / last - 1) > 1e-3:
        raise measure.MeasureError(f"{path}: the i and q tanks run at different frequencies")
    return float(last)


def tuning(corner, folder, controls, bands=range(8), temp=None, workers=2):
    folder = Path(folder)
    points = [(band, float(control)) for band in bands for control in controls]
    if not points:
        raise measure.MeasureError("no band or control to run")
    jobs = [
        (run_name("tune", band, control, temp), oscillator.deck(corner, band, control, temp=temp))
        for band, control in points
    ]
    oscillator.settled_runs(folder, jobs, workers=workers)
    return {
        point: settled_frequency(folder / f"{name}.txt")
        for point, (name, _) in zip(points, jobs)
    }


def band_curve(tuning, band):
    controls = sorted(control for key_band, control in tuning if key_band == band)
    if not controls:
        raise measure.MeasureError(f"band {band} has no tuning point")
    frequencies = np.array([tuning[band, control] for control in controls], dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasureError(f"band {band} has a frequency that is not a positive number")
    return np.array(controls), frequencies


def frequency_at(tuning, band, control):
    controls, frequencies = band_curve(tuning, band)
    if not controls[0] - 1e-9 <= control <= controls[-1] + 1e-9:
        raise measure.MeasureError(f"{control} V is outside band {band}'s points")
    return float(np.interp(control, controls, frequencies))


def bracket(corner, folder, vmid=VMID, target=TARGET, temp=None, first=3, workers=2):
    """tuning at vmid of two neighbouring bands at a time, walked until they straddle the target"""
    found = {}
    low = min(max(first, 0), 6)
    for _ in range(7):
        wanted = [band for band in (low, low + 1) if (band, vmid) not in found]
        if wanted:
            found.update(tuning(corner, folder, [vmid], wanted, temp, workers))
        below, above = found[low, vmid], found[low + 1, vmid]
        if above < below:
            raise measure.MeasureError(f"band {low + 1} runs below band {low} at {vmid} V")
        if below > target and low > 0:
            low -= 1
        elif above < target and low < 6:
            low += 1
        else:
            return found
    raise measure.MeasureError("the band walk did not settle")


def searched_band(tuning, target=TARGET, vmid=VMID):
    """the band whose frequency at vmid is nearest the target, as band search keeps it"""
    bands = sorted({band for band, _ in tuning})
    if not bands:
        raise measure.MeasureError("no tuning points")
    at_vmid = {band: frequency_at(tuning, band, vmid) for band in bands}
    return min(bands, key=lambda band: abs(at_vmid[band] - target)), at_vmid


def solve_control(controls, frequencies, target=TARGET):
    """vctrl where a local parabola reaches the target, with the slope and curvature there"""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size != frequencies.size or controls.size < 2 or np.any(np.diff(controls) <= 0):
        raise measure.MeasureError("controls must rise and match the frequencies")
    brackets = np.nonzero(np.diff(np.sign(frequencies - target)) != 0)[0]
    if brackets.size == 0:
        raise measure.MeasureError(
            f"{target / 1e9:.4g} GHz is not reached between {frequencies.min() / 1e9:.4g} and "
            f"{frequencies.max() / 1e9:.4g} GHz"
        )
    first = int(brackets[0])
    low_control, high_control = controls[first], controls[first + 1]
    slope = (frequencies[first + 1] - frequencies[first]) / (high_control - low_control)
    linear = low_control + (target - frequencies[first]) / slope
    if controls.size == 2:
        return float(linear), float(slope), 0.0

    # the three neighbouring points centred nearest the crossing
    starts = [k for k in (first - 1, first) if 0 <= k <= controls.size - 3]
    low = min(starts, key=lambda k: abs(controls[k:k + 3].mean() - linear))
    chosen = slice(low, low + 3)
    curvature, slope, offset = np.polyfit(controls[chosen] - linear, frequencies[chosen], 2)
    roots = np.roots([curvature, slope, offset - target]).astype(complex)
    roots = roots[np.abs(roots.imag) < 1e-12].real + linear
    roots = roots[(roots >= low_control - 1e-9) & (roots <= high_control + 1e-9)]
    if roots.size == 0:
        raise measure.MeasureError("the parabola misses the crossing between its points")
    v_lock = float(roots[np.argmin(np.abs(roots - linear))])
    return v_lock, float(2 * curvature * (v_lock - linear) + slope), float(curvature)


def lock_point(tuning, target=TARGET, vmid=VMID):
    band, _ = searched_band(tuning, target, vmid)
    controls, frequencies = band_curve(tuning, band)
    v_lock, kvco, curvature = solve_control(controls, frequencies, target)
    return {"band": band, "v_lock": v_lock, "kvco": kvco, "curvature": curvature}


def capacitance_deck(corner, band, vctrl):
    text = oscillator.deck(corner, band, vctrl)
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(CONTROL_LINES)]
    if len(lines) - len(kept) != len(CONTROL_LINES):
        raise spice.SimulationError("the oscillator deck's control lines are not where expected")
    end = next((k for k, line in enumerate(kept) if line.startswith(".options")), None)
    if end is None:
        raise spice.SimulationError("the oscillator deck has no .options line")
    kept = kept[:end] + [
        "",
        "* vctrl from a source, its current read by ac at the operating point",
        f"vcontrol vctrl 0 dc {vctrl} ac 1",
        ".control",
        "save v(vmid) i(vcontrol)",
        "op",
        "print v(vmid)",
        f"ac dec 10 {AC_POINTS[0]:g} {AC_POINTS[-1]:g}",
        "let capacitance = -imag(i(vcontrol))/(2*pi*real(frequency))",
        "let conductance = -real(i(vcontrol))",
        "wrdata capacitance.txt capacitance conductance",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(kept)


def read_capacitance(path):
    """capacitance at the middle AC point, checked to be flat across the loop's band"""
    table = measure.read_table(path)
    frequency = table["frequency"]
    capacitance = table["capacitance"]
    if frequency[0] > AC_POINTS[0] * 1.001 or frequency[-1] < AC_POINTS[-1] * 0.999:
        raise measure.MeasureError(f"{path}: the sweep does not span {AC_POINTS[0]:g} to {AC_POINTS[-1]:g} Hz")
    if np.any(capacitance <= 0):
        raise measure.MeasureError(f"{path}: the control input is not capacitive")
    values = np.interp(np.log(AC_POINTS), np.log(frequency), capacitance)
    if values.max() / values.min() > 1.1:
        raise measure.MeasureError(f"{path}: the capacitance moves {values.max() / values.min():.2f} times over the band")
    return float(values[1])


def read_vmid(log):
    found = re.findall(r"^v\(vmid\)\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} values of v(vmid) in the log, one wanted")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"unparsed v(vmid) {found[0]!r}") from None


def control_input(corner, folder, band, vctrl):
    """capacitance on vctrl and the bias cell's vmid, from one operating point"""
    folder = Path(folder)
    name = run_name("control", band, vctrl, None)
    text = capacitance_deck(corner, band, vctrl).replace("capacitance.txt", f"{name}.txt")
    log = spice.run(folder, name, text)
    return {"capacitance": read_capacitance(folder / f"{name}.txt"), "vmid": read_vmid(log)}


def control_capacitance(corner, folder, band, vctrl):
    return control_input(corner, folder, band, vctrl)["capacitance"]


# filter, pump and phase detector around the lock point

F_REF = 125e6
CODES = range(1, 16)
# the one code that meets the window rows at all three corners, from each corner's code table
PUMP_CODE = 4
SWEEP = (0.45, 1.25, 0.05)

BIAS_LOADS = """xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss bias
ven en 0 {vdd}
* outputs of the bias cell that feed the absent blocks, loaded as by them
rload_vco ib_vco vdd 20k
rload_div ib_div vdd 20k
rload_buf ib_buf vdd 8k"""


def code_sources(vdd, code):
    return "\n".join(f"vicp{bit} icp{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(4))


# filter

def filter_deck(corner, control, held, code):
    vdd = corner["vdd"]
    hold = f"vhold vctrl 0 dc {control}" if held else "* vctrl free"
    columns = "y_re y_im hold_re hold_im vctrl_re vctrl_im" + (" held_re held_im" if held else "")
    return f"""filter at the operating point, pump off{" and vctrl held" if held else ""}
{spice.includes()}

vsupply vdd 0 {vdd}
vground vss 0 0
{BIAS_LOADS.format(vdd=vdd)}
{code_sources(vdd, code)}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpreset preset 0 0
xcp up upb dn dnb in icp0 icp1 icp2 icp3 ib_cp en vdd vss cp
xlf in vctrl vmid preset vdd vss loop_filter
vdrive drive 0 dc {control} ac 1
vsense drive in 0
{hold}

.control
save i(vsense) v(xlf.hold) v(vctrl){" i(vhold)" if held else ""}
op
ac dec 20 1e3 1e10
let y_re = real(i(vsense))
let y_im = imag(i(vsense))
let hold_re = real(v(xlf.hold))
let hold_im = imag(v(xlf.hold))
let vctrl_re = real(v(vctrl))
let vctrl_im = imag(v(vctrl))
{"let held_re = real(i(vhold))" if held else ""}
{"let held_im = imag(i(vhold))" if held else ""}
wrdata filter_{"held" if held else "free"}.txt {columns}
.endc
.end
"""


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def band_of(frequency, low, high):
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 3:
        raise measure.MeasureError(f"fewer than three AC points between {low:g} and {high:g} Hz")
    return chosen


def filter_values(free, held):
    """r1, c1, c2, r3 and the filter's own capacitance on vctrl from the two AC runs"""
    f = free["frequency"]
    if not np.array_equal(f, held["frequency"]):
        raise measure.MeasureError("the two filter sweeps differ")
    s = 2j * np.pi * f
    y = complex_column(free, "y")
    hold = complex_column(free, "hold")
    vctrl = complex_column(free, "vctrl")

    # vctrl held at AC ground leaves r3 alone between in and the source
    low = band_of(f, 1e3, 1e6)
    r3 = float(np.median(1 / np.abs(complex_column(held, "held")[low].real)))

    # each rc branch divides v(in) by 1 + s tau
    middle = band_of(f, 1e5, 1e7)
    tau1 = float(np.median(((1 / hold - 1) / s)[middle].real))
    high = band_of(f, 1e8, 3e9)
    tau3 = float(np.median(((1 / vctrl - 1) / s)[high].real))
    c3 = tau3 / r3

    # y / s = c2 + c1 v(hold) + c3 v(vctrl), taken where c2 still shows
    fitted = band_of(f, 1e5, 1e8)
    rest = (y / s - c3 * vctrl)[fitted]
    basis = np.column_stack([hold[fitted], np.ones(np.count_nonzero(fitted))])
    stacked = np.vstack([basis.real, basis.imag])
    (c1, c2), *_ = np.linalg.lstsq(stacked, np.concatenate([rest.real, rest.imag]), rcond=None)
    values = {"r1": tau1 / c1, "c1": float(c1), "c2": float(c2), "r3": r3, "c3": c3}
    bad = [name for name, value in values.items() if not (np.isfinite(value) and value > 0)]
    if bad:
        raise measure.MeasureError("filter values not positive: " + " ".join(bad))
    return {name: float(value) for name, value in values.items()}


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)[a-z]*", word.lower())
    if not match:
        raise measure.MeasureError(f"unparsed value {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def wire_capacitance(text, subcircuit, net):
    """sum of the estimated wire loads (cw_*) between net and vss inside a subcircuit"""
    inside = False
    found = False
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("cw_"):
            if len(words) < 4:
                raise measure.MeasureError(f"unparsed wire load {line.strip()!r}")
            if set(words[1:3]) == {net, "vss"}:
                total += spice_number(words[3])
    if not found:
        raise measure.MeasureError(f"no subcircuit {subcircuit}")
    return total


# pump

def pump_deck(corner, control, codes=CODES):
    vdd = corner["vdd"]
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    commands = []
    for code in codes:
        commands += [f"alter vicp{bit} {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        for state, (up, upb, dn, dnb) in states.items():
            commands += [f"alter vup {up}", f"alter vupb {upb}", f"alter vdn {dn}", f"alter vdnb {dnb}"]
            commands += [f"dc vhold {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"wrdata pump_{code:02d}_{state}.txt i(vhold)"]
    body = "\n".join(commands)
    return f"""pump currents held at the filter
{spice.includes()}

vsupply vdd 0 {vdd}
vground vss 0 0
{BIAS_LOADS.format(vdd=vdd)}
{code_sources(vdd, 0)}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpreset preset 0 0
xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp
xlf out vctrl vmid preset vdd vss loop_filter
vhold out 0 dc {control}

.control
{body}
.endc
.end
"""


def pump_currents(tables):
    """up and down currents and the leakage (A, into the filter) against the held voltage"""
    voltage = tables["off"]["v-sweep"]
    for state in ("up", "dn"):
        if not np.array_equal(voltage, tables[state]["v-sweep"]):
            raise measure.MeasureError("the pump sweeps differ")
    # vhold takes what flows into the filter, so its branch current is positive for up
    off = tables["off"]["i(vhold)"]
    up = tables["up"]["i(vhold)"] - off
    down = off - tables["dn"]["i(vhold)"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("a pump current has the wrong sign")
    return {"voltage": voltage, "up": up, "dn": down, "leakage": off}


def read_pump(folder, codes=CODES):
    result = {}
    for code in codes:
        tables = {state: measure.read_table(Path(folder) / f"pump_{code:02d}_{state}.txt") for state in ("up", "dn", "off")}
        result[code] = pump_currents(tables)
    return result


def at_control(currents, name, control):
    return float(np.interp(control, currents["voltage"], currents[name]))


def mean_current(currents, control):
    return 0.5 * (at_control(currents, "up", control) + at_control(currents, "dn", control))


# loop

RATIO = 32


def top_wires():
    """the macro's estimated wire loads on the pump output and on vctrl"""
    top = (spice.ROOT / "spice" / "bloquad.sp").read_text()
    return {"in": wire_capacitance(top, "bloquad", "cp_out"), "vctrl": wire_capacitance(top, "bloquad", "vctrl")}


def loop_params(icp, kvco, filter_values, c_control, wires):
    """the model's loop from the filter as simulated, the control input and the wires"""
    return {
        "icp": icp,
        "kvco": kvco,
        "ratio": RATIO,
        "f_ref": F_REF,
        "r1": filter_values["r1"],
        "c1": filter_values["c1"],
        "c2": filter_values["c2"] + wires["in"],
        "r3": filter_values["r3"],
        "c3": filter_values["c3"] + wires["vctrl"] + c_control,
    }


def with_slope(params, ratio):
    """the loop with its detector gain at ratio times the DC pump current"""
    return {**params, "charge_slope": ratio * params["icp"]}


# phase detector

def reset_deck(corner, control, code):
    # reset_delay reads the pulses at the second and third edges and refuses one over
    # 2 ns, so the run ends 2 ns after the third edge
    vdd = corner["vdd"]
    period = 1 / F_REF
    sources = []
    for name in ("ref", "fb"):
        # the kit inverter turns the source's fall into the clock's rise
        sources.append(
            f"v{name}_source {name}_source 0 pulse({vdd} 0 2n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})\n"
            f"r{name} {name}_source {name}_drive 50\n"
            f"c{name} {name}_drive 0 0.4p\n"
            f"x{name}_drive {name}_drive 0 0 vdd vdd {name} sky130_fd_sc_hd__clkinv_4"
        )
    joined = "\n".join(sources)
    return f"""phase detector reset delay, ref and fb together
{spice.includes()}
{spice.standard_cells()}

vsupply vdd 0 {vdd}
vground vss 0 0
{BIAS_LOADS.format(vdd=vdd)}
{code_sources(vdd, code)}
vpreset preset 0 0
{joined}
xpfd ref fb up upb dn dnb pwin vdd vss pfd
xpwin_load pwin 0 0 vdd vdd pwin_b sky130_fd_sc_hd__inv_1
xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp
xlf out vctrl vmid preset vdd vss loop_filter
.ic v(out)={control} v(vctrl)={control} v(xlf.hold)={control}

.options method=trap
.control
tran 2p {2e-9 + 2 * period + 2e-9:.6e} 0 2p
wrdata reset.txt v(up) v(dn)
.endc
.end
"""


def reset_delay(table, vdd, skip=1):
    """mean width of the up and dn pulses when ref and fb arrive together"""
    t = table["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(t, table[name], 0.5 * vdd, "rise")
        falls = measure.crossings(t, table[name], 0.5 * vdd, "fall")
        if rises.size < skip + 1:
            raise measure.MeasureError(f"{name} has {rises.size} pulses, {skip + 1} wanted")
        for rise in rises[skip:]:
            after = falls[falls > rise]
            if after.size == 0:
                raise measure.MeasureError(f"{name} does not fall after {rise:.4g} s")
            widths.append(after[0] - rise)
    widths = np.array(widths)
    if np.any(widths > 2e-9):
        raise measure.MeasureError("a pulse lasts over 2 ns with ref and fb together")
    return float(widths.mean())
