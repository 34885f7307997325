import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

OUTPUTS = {"ib_vco": 2, "ib_cp": 1, "ib_div": 2, "ib_buf": 5}
VOLTAGES = ["vmid", "vb_var0", "vb_var1", "vb_var2", "vb_tap"]

EN_RISE = 100e-9
PRESET = 2.5e-6
STOP = 3.5e-6
VCTRL_START = 0.45

RAMPS = {"ramp_20us": 20e-6, "ramp_500us": 500e-6}
RAMP_SETTLE = 10e-6
RAMP_WINDOW = 1e-6


def loads():
    lines = []
    for port, count in OUTPUTS.items():
        lines.append(f"vs_{port} {port} {port}_load 0")
        for index in range(count):
            # receiving block's 25 uA diode
            lines.append(
                f"xl_{port}_{index} {port}_load {port}_load vdd vdd sky130_fd_pr__pfet_01v8 "
                "w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58"
            )
    return "\n".join(lines)


def dut(supply="{vdd}"):
    return (
        f"vsupply vdd 0 {supply}\n"
        "xdut en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd 0 bias\n"
        + loads()
    )


def start_deck(folder):
    probes = " ".join(f"i(vs_{port})" for port in OUTPUTS)
    return f"""bias start-up and vmid preset
{spice.includes()}
{spice.standard_cells()}
{dut()}

* en from a logic gate
ven en_n 0 pwl(0 {{vdd}} {EN_RISE - 50e-12} {{vdd}} {EN_RISE + 50e-12} 0)
xdrive en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
cw_en en 0 20f

* filter preset switch onto 60 pF held at the window's low end
vpre pre 0 pwl(0 0 {PRESET - 50e-12} 0 {PRESET + 50e-12} {{vdd}})
vpreb preb 0 pwl(0 {{vdd}} {PRESET - 50e-12} {{vdd}} {PRESET + 50e-12} 0)
xsw_n vmid pre vc 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsw_p vmid preb vc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
cfilter vc 0 60p
.ic v(vc)={VCTRL_START}

.options method=trap
.control
save {probes} i(vsupply) v(vmid) v(vc) v(en)
tran 1n {STOP} 0 1n
wrdata {folder}/start.txt {probes} i(vsupply) v(vmid) v(vc) v(en)
.endc
.end
"""


def ramp_deck(folder, name, ramp):
    probes = " ".join([f"i(vs_{port})" for port in OUTPUTS] + [f"v({node})" for node in VOLTAGES + ["vdd"]])
    stop = ramp + RAMP_SETTLE
    step = ramp / 2000
    return f"""bias start-up on a supply ramp
{spice.includes()}
{spice.standard_cells()}
{dut(f"pwl(0 0 {ramp} {{vdd}})")}

* en from a logic gate whose input is held low, so en rises with the supply
xdrive 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
cw_en en 0 20f

.options method=trap
.control
save {probes}
tran {step} {stop} 0 {step}
wrdata {folder}/{name}.txt {probes}
.endc
.end
"""


def op_deck():
    names = [f"i(vs_{port})" for port in OUTPUTS] + [f"v({node})" for node in VOLTAGES]
    return f"""bias operating point
{spice.includes()}
{dut()}
ven en 0 {{vdd}}

.control
op
print {" ".join(names)} i(vsupply)
.endc
.end
"""


def op_values(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise measure.MeasureError(f"{name} missing from the operating point")
        try:
            values[name] = float(found.group(1))
        except ValueError:
            raise measure.MeasureError(f"{name} reads {found.group(1)!r} in the operating point") from None
    return values


def last_outside(t, v, target, tolerance, start):
    """time of the last sample after start that lies outside target +- tolerance"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = t >= start
    if not np.any(window):
        raise measure.MeasureError("nothing after the start time")
    outside = window & (np.abs(v - target) > tolerance)
    if not np.any(outside):
        raise measure.MeasureError("never outside the band, so no settling was seen")
    index = np.nonzero(outside)[0][-1]
    if index + 1 >= t.size:
        raise measure.MeasureError("still outside the band at the end")
    return t[index + 1]


def start_time(table, vdd):
    """time from en until every output is within 5 % of its value before the preset"""
    t = table["time"]
    en_edge = measure.crossings(t, table["v(en)"], 0.5 * vdd, "rise")
    if en_edge.size != 1:
        raise measure.MeasureError(f"{en_edge.size} en edges")
    settled = []
    for port in OUTPUTS:
        current = -table[f"i(vs_{port})"]
        before = t < PRESET
        final = measure.average(t, current, PRESET - 200e-9, PRESET - 10e-9)
        settled.append(
            last_outside(t[before], current[before], final, 0.05 * abs(final), en_edge[0])
        )
    return max(settled) - en_edge[0]


def preset_settle(table):
    """time from the preset until the filter node is within 10 mV of vmid"""
    t = table["time"]
    vc = table["v(vc)"]
    held = np.interp(PRESET - 10e-9, t, vc)
    if abs(held - VCTRL_START) > 0.01:
        raise measure.MeasureError(f"filter node held at {held:.3f} V, not {VCTRL_START} V")
    final = measure.average(t, table["v(vmid)"], STOP - 100e-9, STOP)
    return last_outside(t, vc, final, 0.01, PRESET) - PRESET


def ramp_errors(table, values, ramp, vdd):
    """worst current error in percent and voltage error in volts against the operating point, averaged over the run's last RAMP_WINDOW"""
    t = table["time"]
    halfway = np.interp(ramp / 2, t, table["v(vdd)"])
    if abs(halfway - vdd / 2) > 0.05 * vdd:
        raise measure.MeasureError(f"supply at {halfway:.3f} V halfway up the ramp, not {vdd / 2:.3f} V")
    stop = ramp + RAMP_SETTLE
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the ramp run ends at {t[-1]:.4g} s, before {stop:.4g} s")

    current = 0.0
    for port in OUTPUTS:
        reference = values[f"i(vs_{port})"]
        if reference == 0:
            raise measure.MeasureError(f"{port} carries no current at the operating point")
        final = measure.average(t, table[f"i(vs_{port})"], t[-1] - RAMP_WINDOW, t[-1])
        current = max(current, abs(final - reference) / abs(reference) * 100)
    voltage = 0.0
    for node in VOLTAGES:
        final = measure.average(t, table[f"v({node})"], t[-1] - RAMP_WINDOW, t[-1])
        voltage = max(voltage, abs(final - values[f"v({node})"]))
    return current, voltage


def main():
    started = os.times()
    corner = spice.corner()
    folder = Path(corner["dir"])

    ramps = [(name, ramp_deck(folder, name, ramp)) for name, ramp in RAMPS.items()]
    op_log, *_ = spice.run_many(
        folder, [("op", op_deck()), ("start", start_deck(folder))] + ramps
    )

    # operating point
    names = [f"i(vs_{port})" for port in OUTPUTS] + [f"v({node})" for node in VOLTAGES]
    values = op_values(op_log, names + ["i(vsupply)"])
    for port in OUTPUTS:
        spice.figure(f"{port}_ua", -values[f"i(vs_{port})"] * 1e6)
    for node in VOLTAGES:
        spice.figure(f"{node}_v", values[f"v({node})"])
    spice.figure("current_ma", -values["i(vsupply)"] * 1e3)

    table = measure.read_table(folder / "start.txt")
    spice.figure("start_us", start_time(table, corner["vdd"]) * 1e6)
    spice.figure("vmid_settle_us", preset_settle(table) * 1e6)

    # start-up on supply ramps with en high
    errors = [
        ramp_errors(measure.read_table(folder / f"{name}.txt"), values, ramp, corner["vdd"])
        for name, ramp in RAMPS.items()
    ]
    spice.figure("ramp_current_error_pct", max(current for current, _ in errors))
    spice.figure("ramp_voltage_error_mv", max(voltage for _, voltage in errors) * 1e3)

    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
