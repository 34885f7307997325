import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscillator
import spice

TARGET = 4.0e9
PERIOD = 1 / TARGET
STEPS = 200

# charge kicks on i_p, one a window; the last three are doubled and fall between
# single kicks, so each is read against its two neighbours in phase
PHASES = 20
DOUBLED = (3.5, 10.5, 16.5)
CHARGE = 20e-15
KICK_RAMP = 1e-12
KICK_FLAT = 2e-12
# The first kicks, from 4 ns, read shifts 1.2 to 2.8 times those of later kicks at the same
# phase at tt and ff_cold while the oscillator was still settling from its start, so the
# kicks begin at 16 ns. At ss_hot the I tank's phase was still moving after five cycles
# as the pair returned to quadrature after a kick on I, and shifts read from the third,
# fourth and fifth cycle differed by 10 to 20 %, so each kick has 16 cycles and is read
# from the tenth.
START = 16e-9
WINDOW = 16

# slow sweeps, and a finer one round the peak of each so a resonance is integrated whole
SWEEP = "dec 20 1e3 1e8"
PEAK_POINTS = 160

# to the reference frequency, where the folded white level is read
PUMP_SWEEP = "dec 20 1e3 1e9"
REFERENCE = 125e6

# The oscillator's bias lines as the circuit names them. The short runs raise the
# deck's preset source, so that the filter resistors are shorted and the lines
# settle within the run.
BIAS_LINES = {
    "oscillator": "qvco",
    "core": "qvco_core",
    "cores": ("xcore_i", "xcore_q"),
    "tail_device": "xm_tail",
    "tail_gates": ("xqvco.tail_gate",),
    "varactor_gates": ("g{}_p", "g{}_n"),
    "varactor_ports": ("vb_var0", "vb_var1", "vb_var2"),
    "preset_source": "vpreset",
}

# the varactor gates are moved 20 mV and the shared tail gate by 8 uA (about 5 mV), in 6 ns runs
SHIFT = 0.02
PUSH = 8e-6
GAIN_STOP = 6e-9


def kick_schedule():
    """kick times and charges: PHASES single kicks, then the doubled ones"""
    phases = [k / PHASES for k in range(PHASES)] + [k / PHASES for k in DOUBLED]
    times = [START + k * WINDOW * PERIOD + phase * PERIOD for k, phase in enumerate(phases)]
    charges = [CHARGE] * PHASES + [2 * CHARGE] * len(DOUBLED)
    return np.array(times), np.array(charges)


def kick_source(times, charges):
    points = ["0 0"]
    for start, charge in zip(times, charges):
        current = charge / (KICK_RAMP + KICK_FLAT)
        points += [
            f"{start:.6e} 0",
            f"{start + KICK_RAMP:.6e} {current:.6e}",
            f"{start + KICK_RAMP + KICK_FLAT:.6e} {current:.6e}",
            f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0",
        ]
    return "ikick_isf 0 i_p pwl(" + " ".join(points) + ")"


def isf_stop():
    times, _ = kick_schedule()
    return START + times.size * WINDOW * PERIOD


def isf_deck(corner, band, control):
    times, charges = kick_schedule()
    stop = isf_stop()
    step = PERIOD / STEPS
    text = oscillator.deck(corner, band, control, stop=stop)
    head, marker, _ = text.partition(".options method=trap")
    if not marker:
        raise spice.SimulationError("the oscillator deck has no .options method=trap line")
    lines = [
        head.rstrip(),
        "",
        "* charge kicks on i_p",
        kick_source(times, charges),
        "",
        # KLU on a line of its own, which the fallback takes out: under KLU the ISF run at
        # ss_hot on 3b378f6 stopped at its first step on a varactor's cosh
        ".options method=trap",
        ".options klu",
        ".control",
        "save v(i_p) v(i_n) v(q_p) v(q_n)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "wrdata isf.txt v(i_p) v(i_n) v(q_p) v(q_n)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def netlist_text():
    """the netlist and the oscillator's own file, which the oscillator deck includes beside it"""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST names no file")
    return Path(netlist).read_text() + "\n" + (spice.ROOT / "spice" / "qvco.sp").read_text()


def subcircuit(text, name):
    found = re.search(
        rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not found:
        raise spice.SimulationError(f"no {name} subcircuit in the netlist")
    return found.group(0)


def renamed(text, old, new):
    text = re.sub(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", text, flags=re.IGNORECASE | re.MULTILINE)
    return re.sub(r"^(\.ends)\b.*$", rf"\1 {new}", text, flags=re.IGNORECASE | re.MULTILINE)


def thermal_coil(text, temperature):
    """the coil with its temperature written in, because a resistor whose value reads
    temper becomes a behavioural source and is silent in .noise"""
    text = renamed(subcircuit(text, "coil"), "coil", "coil_thermal")
    # pi is known to behavioural sources only, so the copy defines it
    text = re.sub(r"^(\.subckt\s+coil_thermal\b[^\n]*)", r"\1\n.param pi=3.141592653589793", text, flags=re.IGNORECASE)
    return re.sub(r"\btemper\b", f"({temperature:g})", text, flags=re.IGNORECASE)


def sensed_oscillator(text, lines=BIAS_LINES):
    """copies of the oscillator and its core with a 0 V source in the tail's drain,
    whose current a noiseless CCVS gives as the voltage of the core's node
    tail_signal, 1 V an ampere"""
    oscillator_name, core_name = lines["oscillator"], lines["core"]
    core = renamed(subcircuit(text, core_name), core_name, core_name + "_sensed")
    rows = core.splitlines()
    found = [k for k, row in enumerate(rows) if row.split()[:1] == [lines["tail_device"]]]
    if len(found) != 1:
        raise spice.SimulationError(f"{core_name} has {len(found)} devices named {lines['tail_device']}")
    words = rows[found[0]].split()
    drain = words[1]
    words[1] = "tail_sensed"
    rows[found[0]] = " ".join(words)
    rows[found[0] + 1 : found[0] + 1] = [
        f"vtail_sense {drain} tail_sensed 0",
        "htail_sense tail_signal 0 vtail_sense 1",
    ]
    core = "\n".join(rows)

    top = renamed(subcircuit(text, oscillator_name), oscillator_name, oscillator_name + "_sensed")
    rows = top.splitlines()
    cores = []
    for k, row in enumerate(rows):
        words = row.split("$")[0].split()
        if words and words[-1].lower() == core_name:
            cores.append(words[0])
            rows[k] = " ".join(words[:-1] + [core_name + "_sensed"])
    if sorted(cores) != sorted(lines["cores"]):
        raise spice.SimulationError(f"{oscillator_name} holds cores {cores}, the table names {list(lines['cores'])}")
    return core + "\n\n" + "\n".join(rows)


def with_sensed_tails(text, lines=BIAS_LINES):
    """a deck with its oscillator swapped for the copy whose tails are sensed"""
    rows = text.splitlines()
    found = [k for k, row in enumerate(rows) if row.split()[:1] == ["xqvco"]]
    if len(found) != 1:
        raise spice.SimulationError("the oscillator deck has no single xqvco line")
    words = rows[found[0]].split()
    if words[-1] != lines["oscillator"]:
        raise spice.SimulationError(f"xqvco is a {words[-1]}, the table names {lines['oscillator']}")
    rows[found[0]] = " ".join(words[:-1] + [lines["oscillator"] + "_sensed"])
    rows[1:1] = [sensed_oscillator(netlist_text(), lines), ""]
    return "\n".join(rows)


def tail_signals(lines=BIAS_LINES):
    return [f"xqvco.{core}.tail_signal" for core in lines["cores"]]


def varactor_gates(section, lines=BIAS_LINES):
    return [f"xqvco.{core}.{gate.format(section)}" for core in lines["cores"] for gate in lines["varactor_gates"]]


def preset_high(text, vdd, lines=BIAS_LINES):
    """the preset source raised, so that filtered bias lines settle in a short run"""
    name = lines["preset_source"]
    if name is None:
        return text
    rows = text.splitlines()
    found = [k for k, row in enumerate(rows) if row.split()[:1] == [name]]
    if len(found) != 1:
        raise spice.SimulationError(f"the oscillator deck has no single {name} line")
    words = rows[found[0]].split()
    rows[found[0]] = " ".join(words[:3] + [f"{vdd}"])
    return "\n".join(rows)


def forced_deck(corner, band, control):
    """the oscillator deck held still, every tank node on a source, the coils made noisy"""
    text = with_sensed_tails(oscillator.deck(corner, band, control))
    head, marker, _ = text.partition("\n.ic ")
    if not marker:
        raise spice.SimulationError("the oscillator deck has no .ic line")
    coils = 0
    lines = []
    for line in head.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xcoil") and words[-1].lower() == "coil":
            line = " ".join(words[:-1] + ["coil_thermal"])
            coils += 1
        lines.append(line)
    if coils != 2:
        raise spice.SimulationError(f"{coils} coils in the oscillator deck, two expected")
    lines += [
        "",
        thermal_coil(netlist_text(), corner["temp"]),
        "",
        "* tank nodes held, the current into i_p read through hsense",
        "vforce_ip force_ip 0 dc 1.8 ac 1",
        "vsense_ip force_ip i_p 0",
        "hsense_ip sense_ip 0 vsense_ip 1",
        "vforce_in i_n 0 dc 1.8",
        "vforce_qp q_p 0 dc 1.8",
        "vforce_qn q_n 0 dc 1.8",
        "",
        "* klu breaks .noise",
        ".options sparse",
    ]
    return "\n".join(lines)


def alter_tanks(tanks, k):
    sources = (("i_p", "vforce_ip"), ("i_n", "vforce_in"), ("q_p", "vforce_qp"), ("q_n", "vforce_qn"))
    return [f"alter {source} dc = {tanks[node][k]:.6f}" for node, source in sources]


def noise_lines(output, source, analysis, name):
    # the spectral plot is the one before the integrated plot that noise leaves current
    return [f"noise v({output}) {source} {analysis} 1", "setplot previous", f"wrdata {name}.txt all"]


def tank_noise_deck(corner, band, control, tanks, frequency):
    """at each phase of the cycle the noise current into i_p at the oscillation frequency"""
    lines = [forced_deck(corner, band, control), ".control"]
    for k in range(len(tanks["i_p"])):
        lines += alter_tanks(tanks, k)
        lines += noise_lines("sense_ip", "vforce_ip", f"lin 2 {frequency:.6e} {1.01 * frequency:.6e}", f"high{k:02d}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def short_deck(corner, band, control, section=None, push=0.0, lines=BIAS_LINES):
    """a short oscillator run with one varactor section's gate bias raised by SHIFT,
    or a current of push into every tail gate; the tail currents are saved"""
    probes = [f"v({node})" for node in (*tail_signals(lines), *lines["tail_gates"])]
    text = oscillator.deck(corner, band, control, stop=GAIN_STOP, probes=probes)
    text = preset_high(with_sensed_tails(text, lines), corner["vdd"], lines)
    rows = text.splitlines()
    found = [k for k, row in enumerate(rows) if row.split()[:1] == ["xqvco"]]
    if section is not None:
        words = rows[found[0]].split()
        net = lines["varactor_ports"][section]
        if words.count(net) != 1:
            raise spice.SimulationError(f"xqvco does not take {net} once")
        words[words.index(net)] = f"{net}_shifted"
        rows[found[0]] = " ".join(words)
        rows.insert(found[0] + 1, f"vshift {net}_shifted {net} dc {SHIFT}")
    if push:
        for k, node in enumerate(lines["tail_gates"]):
            rows.insert(found[0] + 1, f"ipush{k} 0 {node} dc {push:.4g}")
    return "\n".join(rows)


def weighted_sum(name, nodes, weights):
    """a noiseless source whose voltage is the sum of the node voltages, each weighted"""
    if len(nodes) != len(weights) or not nodes:
        raise spice.SimulationError("one weight a node is needed")
    if not all(np.isfinite(weights)):
        raise spice.SimulationError("a weight is not finite")
    controls = " ".join(f"{node} 0" for node in nodes)
    coefficients = " ".join(f"{weight:.6e}" for weight in weights)
    return f"e{name} {name} 0 poly({len(nodes)}) {controls} 0 {coefficients}"


def frequency_deck(corner, band, control, gains, pushing, analysis, name, lines=BIAS_LINES):
    """frequency noise (Hz/rtHz as volts on fm) of the varactor gates and the tail currents

    Each gate is weighted by its share of its section's gain and each tail current by
    the pushing, so the sum keeps the correlation of every source that reaches more
    than one of them.
    """
    nodes, weights = [], []
    for section, gain in enumerate(gains):
        gates = varactor_gates(section, lines)
        nodes += gates
        weights += [gain / len(gates)] * len(gates)
    nodes += tail_signals(lines)
    weights += [pushing] * len(lines["cores"])
    text = [
        forced_deck(corner, band, control),
        "",
        "* gate voltages and tail currents weighted by their share of the frequency",
        weighted_sum("fm", nodes, weights),
        ".control",
        *noise_lines("fm", "vforce_ip", analysis, name),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def pump_bias(corner, code):
    vdd = corner["vdd"]
    lines = [
        "* bias cell, its other outputs on resistors",
        "xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss bias",
        f"venable en 0 {vdd}",
        "rvco ib_vco vdd 10k",
        "rdiv ib_div vdd 10k",
        "rbuf ib_buf vdd 4k",
        "",
        "* pump code",
    ]
    for bit in range(4):
        lines.append(f"vicp{bit} icp{bit} 0 {vdd * ((code >> bit) & 1)}")
    return lines
def pump_noise_deck(corner, code, vctrl, analysis=PUMP_SWEEP, name="pump_noise"):
    vdd = corner["vdd"]
    lines = [
        f"* pump noise at {vctrl:.3f} V, code {code}",
        spice.includes(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *pump_bias(corner, code),
        "",
        "* both sources steered to out, as in the reset pulse at lock",
        "xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "",
        "* out held at the lock point, its current read through hsense",
        f"vforce force 0 dc {vctrl:.4f} ac 1",
        "vsense force out 0",
        "hsense sense 0 vsense 1",
        ".options sparse",
        ".control",
        f"noise v(sense) vforce {analysis}",
        "setplot previous",
        f"wrdata {name}.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def overlap_deck(corner, code, vctrl):
    """PFD and pump with ref and fb in step, so each cycle holds only the reset pulse"""
    vdd = corner["vdd"]
    period = 1 / REFERENCE
    lines = [
        f"* pfd overlap at {vctrl:.3f} V, code {code}",
        spice.includes(),
        spice.standard_cells(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *pump_bias(corner, code),
        "",
        "* ref and fb from one source through their own drivers",
        f"vclock clock 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})",
        "xdrive_ref clock vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_2",
        "xdrive_ref2 ref_b vss vss vdd vdd ref sky130_fd_sc_hd__inv_2",
        "xdrive_fb clock vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_2",
        "xdrive_fb2 fb_b vss vss vdd vdd fb sky130_fd_sc_hd__inv_2",
        "",
        "xpfd ref fb up upb dn dnb pwin vdd vss pfd",
        "xcp up upb dn dnb out icp0 icp1 icp2 icp3 ib_cp en vdd vss cp",
        "cpwin pwin vss 5f",
        "",
        "* the filter held at the lock point by a large capacitor",
        f"vhold hold 0 {vctrl:.4f}",
        "rhold hold out 100",
        "chold out vss 100p",
        "",
        ".options method=trap klu",
        ".control",
        "save v(up) v(dn)",
        f"tran 5p {3 * period + 1e-9:.4g} 0 5p",
        "wrdata overlap.txt v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


