import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

STEPS = 200
KICK_RAMP = 1e-12
KICK_FLAT = 2e-12
# kick times a node, spread over the window of its edge
KICKS = 6
# the detector's window holds a rise and a reset, so it takes more kicks, placed by activity
DETECTOR_KICKS = 12
# The detector is idle from the end of its reset to the next fb edge, so it is clocked
# faster than the reference. Its slow edges need a step bound of their own: at a
# reference period's two-hundredth (40 ps) the edges of up and dn moved by up to 12 ps
# from cycle to cycle at tt, which put the kicks off their offsets.
DETECTOR_PERIOD = 2.5e-9
DETECTOR_STEP = 20e-12
# The divider's latches hold part of a kick for the next cycles, so its copies are kicked
# every third cycle. Its waveforms are smooth, and a hundred steps a tank cycle gave its
# and the buffer's figures within 5 % of two hundred at tt in half the time.
DIVIDER_SPACING = 3
DIVIDER_STEPS = 100
# the doubled kick against the single one at the same offset
LINEARITY_TOLERANCE = 0.3
SINGLE_TOLERANCE = 0.5
CARRYING_SHARE = 0.05
VB_TAP = 1.0
# drives taken from a reference run are resampled on this step, because every point of a
# pwl source is a breakpoint and the runs' own points lie as close as 0.1 ps at an edge
PWL_STEP = 2.5e-12
# .noise at the white level and low enough for flicker
WHITE_FREQUENCY = 1e9
FLICKER_FREQUENCY = 1e4

SUPPLIES = {"vdd", "vss", "0"}
DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet|special_nfet)\w*", re.IGNORECASE)
RESISTOR = re.compile(r"sky130_fd_pr__res\w*", re.IGNORECASE)

# The phase detector's cells that set up and dn, and the window's first delay cell on fb.
# The rest of the lock window only loads ref, which the deck drives, and fb by one flop's
# clock pin and up_q and dn_q by a data pin each, so it is left out of the copies.
DETECTOR_PATH = (
    "xflop_up", "xflop_dn", "xboth", "xdelay1", "xdelay2",
    "xup1", "xup2", "xupn_tgn", "xupn_tgp", "xupn",
    "xdn1", "xdn2", "xdnn_tgn", "xdnn_tgp", "xdnn",
    "xwin_fb1",
)


# netlist reading


def rows(text):
    """element and subcircuit lines of a netlist, continuations joined and comments dropped"""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def library(*texts):
    """subcircuits by name: their ports and elements (name, nodes, subcircuit or None)"""
    found = {}
    current = None
    for text in texts:
        for row in rows(text):
            words = row.lower().split()
            if words[0] == ".subckt":
                current = (words[1], [w for w in words[2:] if "=" not in w], [])
                continue
            if words[0].startswith(".ends"):
                if current is not None:
                    found.setdefault(current[0], (current[1], current[2]))
                current = None
                continue
            if current is None or words[0].startswith("."):
                continue
            kind = words[0][0]
            plain = [w for w in words[1:] if "=" not in w]
            if kind == "x":
                current[2].append((words[0], plain[:-1], plain[-1]))
            elif kind == "m":
                current[2].append((words[0], plain[:4], None))
            else:
                current[2].append((words[0], plain[:2], None))
    return found


def noisy_terminals(nodes, cell):
    """the nodes of an element that carry its noise current: a fet's drain and source, a resistor's ends"""
    if cell and DEVICE.fullmatch(cell):
        return nodes[0], nodes[2]
    if cell and RESISTOR.fullmatch(cell):
        return nodes[0], nodes[1]
    return ()


def flat_name(net, prefix, mapping):
    """a subcircuit's net as its flat name: a port's outer net, a supply, or the prefixed name"""
    if net in mapping:
        return mapping[net]
    if net in SUPPLIES:
        return net
    return prefix + net


def flat_nets(cell, cells, prefix="", mapping=None):
    """every net of a subcircuit as its flat name, and those that carry device noise"""
    ports, elements = cells[cell]
    mapping = mapping or {port: port for port in ports}

    def flat(net):
        return flat_name(net, prefix, mapping)

    nets = []
    noisy = []
    for name, nodes, sub in elements:
        for node in nodes:
            if flat(node) not in nets:
                nets.append(flat(node))
        for node in noisy_terminals(nodes, sub):
            if flat(node) not in noisy:
                noisy.append(flat(node))
        if sub in cells:
            sub_ports = cells[sub][0]
            if len(sub_ports) != len(nodes):
                raise spice.SimulationError(f"{name} gives {sub} {len(nodes)} nodes for {len(sub_ports)} ports")
            inner = {port: flat(node) for port, node in zip(sub_ports, nodes)}
            sub_nets, sub_noisy = flat_nets(sub, cells, f"{prefix}{name}.", inner)
            nets += [net for net in sub_nets if net not in nets]
            noisy += [net for net in sub_noisy if net not in noisy]
    return nets, noisy


def flat_devices(cell, cells, prefix="", mapping=None):
    """every kit device and resistor of a subcircuit as (flat path, drain or first end, source or second end)"""
    ports, elements = cells[cell]
    mapping = mapping or {port: port for port in ports}

    def flat(net):
        return flat_name(net, prefix, mapping)

    found = []
    for name, nodes, sub in elements:
        ends = noisy_terminals(nodes, sub)
        if ends:
            found.append((prefix + name, flat(ends[0]), flat(ends[1])))
        elif sub in cells:
            inner = {port: flat(node) for port, node in zip(cells[sub][0], nodes)}
            found += flat_devices(sub, cells, f"{prefix}{name}.", inner)
    return found


def subcircuit_text(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise spice.SimulationError(f"no {name} subcircuit in the netlist")
    return found.group(0)


def detector_path(text):
    """the phase detector with the lock window's delay lines left out, pwin held at its own load"""
    body = subcircuit_text(text, "pfd")
    kept = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[0].lower() not in DETECTOR_PATH:
            continue
        kept.append(line)
    # a wire load left on a net that no kept cell drives would float
    driven = set()
    for line in kept:
        words = line.split()
        if words and words[0].lower()[0] in "x.":
            driven.update(word.lower() for word in words[1:])
    kept = [line for line in kept if not (line.split() and line.split()[0].lower().startswith("cw_") and line.split()[1].lower() not in driven)]
    text = "\n".join(kept)
    text = re.sub(r"^(\.subckt\s+)pfd\b", r"\1pfd_path", text, flags=re.IGNORECASE | re.MULTILINE)
    return re.sub(r"^(\.ends)\b.*$", r"\1 pfd_path", text, flags=re.IGNORECASE | re.MULTILINE)


# timing


def pulse_widths(t, up, down, level):
    """up's width less down's in each cycle where both pulse"""
    widths = []
    for signal in (up, down):
        rises = measure.crossings(t, signal, level, "rise")
        falls = measure.crossings(t, signal, level, "fall")
        falls = falls[falls > rises[0]] if rises.size else falls
        if rises.size == 0 or falls.size < rises.size:
            raise measure.MeasureError("a pulse does not end")
        widths.append(falls[: rises.size] - rises)
    if widths[0].size != widths[1].size:
        raise measure.MeasureError(f"{widths[0].size} up pulses against {widths[1].size} down pulses")
    return widths[0] - widths[1]


def kick_window(first, anchor, last, count=KICKS):
    """kick offsets from the anchor edge: from half the unit's delay before its input edge to just past its output"""
    delay = last - first
    if not delay > 0:
        raise measure.MeasureError(f"the unit's output edge comes {delay * 1e12:.3g} ps after its input")
    return np.linspace(first - 0.5 * delay, last + 0.1 * delay, count) - anchor


def spread_offsets(times, activity, count, floor=0.3):
    """count kick times over a window, closer where the nets move fastest

    activity is the summed slew of the kicked nets at the given times; a floor of its
    mean keeps some kicks in the quiet stretches.
    """
    times = np.asarray(times, dtype=float)
    activity = np.asarray(activity, dtype=float)
    if times.size < 2 or activity.shape != times.shape or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the activity needs rising times, one value each")
    if np.any(activity < 0) or not np.all(np.isfinite(activity)):
        raise measure.MeasureError("an activity is negative or not finite")
    weight = activity + floor * (activity.mean() or 1.0)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (weight[1:] + weight[:-1]) * np.diff(times))))
    return np.interp(np.linspace(0, cumulative[-1], count), cumulative, times)


def checked_kick(offsets, entry):
    """the kick nearest the unit's input edge, where the doubled kick checks the single one

    A chained stage's sensitivity peaks just after its input edge. At the window's middle
    offset the divider's had fallen to a tenth of its peak at ff_cold, and at the output
    edge the buffer's was falling steeply, so a few femtoseconds of drift from cycle to
    cycle read there as departures of half the largest value. The detector's kicks are
    placed by the nets' slew, so its middle kick already sits where they move.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)) or not np.isfinite(entry):
        raise measure.MeasureError("the kick offsets and the input edge must be finite")
    return int(np.argmin(np.abs(offsets - entry)))


def linearity(single, doubled, shares, tolerance=LINEARITY_TOLERANCE, single_tolerance=SINGLE_TOLERANCE, carrying=CARRYING_SHARE):
    """the doubled kick's shift per charge against the single kick's at the same offset, one value a net

    Each net's departure is taken on the scale of the unit's largest single value, so a net
    that barely moves the edge cannot fail the unit. The rms of the departures must stay
    within tolerance, and a net that carries a share of the unit's variance above carrying
    must stay within single_tolerance on its own.
    """
    single = np.asarray(single, dtype=float)
    doubled = np.asarray(doubled, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if single.shape != doubled.shape or single.shape != shares.shape or single.size == 0:
        raise measure.MeasureError("one single and one doubled value and one share a net are needed")
    if not (np.all(np.isfinite(single)) and np.all(np.isfinite(doubled)) and np.all(np.isfinite(shares))):
        raise measure.MeasureError("a shift or a share is not finite")
    scale = np.max(np.abs(single))
    if not scale > 0:
        raise measure.MeasureError("no net moves the edge at the doubled kick's offset")
    departures = (doubled - single) / scale
    rms = float(np.sqrt(np.mean(departures**2)))
    if rms > tolerance:
        raise measure.MeasureError(f"the doubled kicks depart from the single ones by {rms:.3g} of the largest, so the kicks are not small")
    worst = np.max(np.where(shares > carrying, np.abs(departures), 0.0))
    if worst > single_tolerance:
        raise measure.MeasureError(f"a net with more than {100 * carrying:.0f} % of the variance departs by {worst:.3g} of the largest")
    return departures


# variance


def edge_variance(offsets, sensitivity, white):
    """white timing variance of one edge (s^2) from one node: half the integral of h^2 S over the kicks

    sensitivity is the edge's shift per kicked charge (s/C) at each offset, white the
    node's single-sided current noise (A^2/Hz) at the same instants.
    """
    offsets, sensitivity, white = (np.asarray(x, dtype=float) for x in (offsets, sensitivity, white))
    if offsets.ndim != 1 or offsets.size < 2 or sensitivity.shape != offsets.shape or white.shape != offsets.shape:
        raise measure.MeasureError("offsets, sensitivities and densities must be equal lists of two or more")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white))):
        raise measure.MeasureError("a sensitivity or a density is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("kick offsets must rise")
    if np.any(white < 0):
        raise measure.MeasureError("a noise density is negative")
    return float(0.5 * np.trapezoid(sensitivity**2 * white, offsets))


def edge_flicker(offsets, sensitivity, flicker):
    """flicker coefficient of one edge's timing (s^2, density over f): (integral of h sqrt(K))^2"""
    offsets, sensitivity, flicker = (np.asarray(x, dtype=float) for x in (offsets, sensitivity, flicker))
    if np.any(flicker < 0):
        raise measure.MeasureError("a flicker coefficient is negative")
    return float(np.trapezoid(sensitivity * np.sqrt(flicker), offsets) ** 2)


def end_share(offsets, sensitivities, white):
    """the share of a unit's white variance that the first and last steps of the kick window carry"""
    total = ends = 0.0
    for net, h in sensitivities.items():
        terms = np.asarray(h, dtype=float) ** 2 * np.asarray(white[net], dtype=float)
        pieces = 0.5 * (terms[1:] + terms[:-1]) * np.diff(offsets)
        total += pieces.sum()
        ends += pieces[0] + pieces[-1]
    if not total > 0:
        raise measure.MeasureError("the unit's kicks and noise give no variance")
    return float(ends / total)


def split_density(frequencies, density, white_at=WHITE_FREQUENCY, flicker_at=FLICKER_FREQUENCY):
    """white level (A^2/Hz) and flicker coefficient (A^2) of a density sampled at two frequencies"""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    picks = []
    for target in (white_at, flicker_at):
        found = np.nonzero(np.isclose(frequencies, target, rtol=1e-3))[0]
        if found.size != 1:
            raise measure.MeasureError(f"no noise density at {target:.3g} Hz")
        picks.append(density[found[0]])
    white, low = picks
    if white < 0 or low < 0:
        raise measure.MeasureError("a noise density is negative")
    return float(white), float(max(low - white, 0.0) * flicker_at)


# decks


def kick_source(name, node, times, charges):
    points = ["0 0"]
    for start, charge in zip(times, charges):
        current = charge / (KICK_RAMP + KICK_FLAT)
        points += [
            f"{start:.9e} 0",
            f"{start + KICK_RAMP:.9e} {current:.6e}",
            f"{start + KICK_RAMP + KICK_FLAT:.9e} {current:.6e}",
            f"{start + 2 * KICK_RAMP + KICK_FLAT:.9e} 0",
        ]
    return f"i{name} 0 {node} pwl(" + " ".join(points) + ")"


def tank_sources(tanks, frequency, ports, harmonics=3):
    """the I tank's two nodes as sums of their measured harmonics over one cycle

    Time starts where i_p's fundamental crosses its mean, so the operating point leaves
    the coupling capacitors at their mean charge rather than a peak's, which the 29 kohm
    taps would take tens of nanoseconds to forget.
    """
    lines = []
    start = None
    for node, port in zip(("i_p", "i_n"), ports):
        samples = np.asarray(tanks[node], dtype=float)
        if samples.ndim != 1 or samples.size < 2 * harmonics + 1:
            raise measure.MeasureError(f"too few samples of {node} over the cycle")
        spectrum = np.fft.rfft(samples) / samples.size
        if start is None:
            start = np.mod(np.pi / 2 - np.angle(spectrum[1]), 2 * np.pi)
        terms = [f"{spectrum[0].real:.6f}"]
        for k in range(1, harmonics + 1):
            amplitude = 2 * abs(spectrum[k])
            phase = np.angle(spectrum[k]) + k * start
            terms.append(f"{amplitude:.6f}*cos({2 * np.pi * k * frequency:.8e}*time+{phase:.6f})")
        lines.append(f"b{node} {port} 0 v={' + '.join(terms)}")
    return lines


def pwl_points(times, values):
    return "pwl(" + " ".join(f"{x:.9e} {y:.6f}" for x, y in zip(times, values)) + ")"


def pwl_periodic(t, v, start, period, repeats, resolution=PWL_STEP):
    """one period of a simulated waveform from start, resampled evenly and repeated"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[0] > start or t[-1] < start + period:
        raise measure.MeasureError("the waveform does not hold a whole period from the start")
    steps = int(round(period / resolution))
    base = np.arange(steps) * period / steps
    values = np.interp(start + base, t, v)
    times = (np.arange(repeats)[:, None] * period + base[None, :]).ravel()
    return pwl_points(times, np.tile(values, repeats))


def edge_pwl(t, v, rise, fall, period, repeats, half=100e-12, resolution=PWL_STEP):
    """a square wave of the given period whose edges are the simulated rise and fall, resampled evenly"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if period < 4 * half:
        raise measure.MeasureError("the period is too short for the edges")
    offsets = np.arange(-half, half + resolution / 2, resolution)
    shapes = [np.interp(centre + offsets, t, v) for centre in (rise, fall)]
    times = [0.0]
    values = [float(shapes[1][-1])]
    for k in range(repeats):
        for shape, middle in zip(shapes, (0.25, 0.75)):
            times += list((k + middle) * period + offsets)
            values += list(shape)
    return pwl_points(times, values)


# units: a stage with its load, copied once for the reference and once a kicked node


class Unit:
    """one stage of the fb path with its load, as a subcircuit whose ports the deck drives or reads

    inputs are the ports driven from the deck, shared by every copy; outputs are read per
    copy. chain lists the (signal, edge) whose crossings frame the kick window, input
    first and the timed edge last; a signal is a port or a pair of ports (differential).
    """

    def __init__(self, name, body, inputs, outputs, stage, chain, charge, kicked, mirror=None, kicks=KICKS, spread=False):
        self.name = name
        self.kicks = kicks
        self.spread = spread
        self.mirror = mirror
        self.body = body
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.stage = stage
        self.chain = chain
        self.charge = charge
        self.kicked = kicked

    def subcircuit(self):
        ports = " ".join(self.inputs + self.outputs)
        return f".subckt unit_{self.name} {ports} vdd vss\n{self.body}\n.ends unit_{self.name}"

    def net(self, net, copy):
        """a net of the unit as the deck names it in one copy"""
        if net in self.inputs:
            return self.input_net(net)
        if net in self.outputs:
            return f"{self.name}{copy}_{net}"
        if net in SUPPLIES:
            return net
        return f"x{self.name}{copy}.{net}"

    def input_net(self, net):
        return f"{self.name}_in_{net}"

    def instance(self, copy):
        ports = " ".join([self.input_net(net) for net in self.inputs] + [self.net(net, copy) for net in self.outputs])
        return f"x{self.name}{copy} {ports} vdd vss unit_{self.name}"

    def nets(self, cells):
        """every net of the unit, and the noisy nets of its stage that the deck does not drive"""
        cells = dict(cells)
        cells[f"unit_{self.name}"] = library(self.subcircuit())[f"unit_{self.name}"]
        nets, _ = flat_nets(f"unit_{self.name}", cells)
        _, own = flat_nets(f"unit_{self.name}_stage", {**cells, f"unit_{self.name}_stage": self.stage_only(cells)})
        noisy = [net for net in own if net not in self.inputs and net not in SUPPLIES]
        missing = [net for net in self.kicked if net not in noisy]
        if missing:
            raise spice.SimulationError(f"{self.name}: no noisy net {' '.join(missing)}")
        noisy = [net for net in noisy if net in self.kicked]
        return [net for net in nets if net not in SUPPLIES], noisy

    def devices(self, cells, kicked):
        """the stage's devices with an end on a kicked net, as (path, first end, second end)"""
        cells = dict(cells)
        cells[f"unit_{self.name}_stage"] = self.stage_only({**cells, f"unit_{self.name}": library(self.subcircuit())[f"unit_{self.name}"]})
        found = flat_devices(f"unit_{self.name}_stage", cells)
        return [device for device in found if device[1] in kicked or device[2] in kicked]

    def stage_only(self, cells):
        ports, elements = cells[f"unit_{self.name}"]
        return ports, [element for element in elements if element[0] in self.stage]

    def signal(self, table, spec, copy):
        names = spec if isinstance(spec, tuple) else (spec,)
        values = [table[f"v({self.net(name, copy)})"] for name in names]
        return values[0] - values[1] if len(values) == 2 else values[0]

    def probes(self, copy):
        names = []
        for spec, _ in self.chain:
            for name in spec if isinstance(spec, tuple) else (spec,):
                probe = f"v({self.net(name, copy)})"
                if probe not in names:
                    names.append(probe)
        return names


def level_of(spec, vdd):
    return 0.0 if isinstance(spec, tuple) else 0.5 * vdd


def window_edges(unit, table, vdd, after):
    """the first crossing of the chain's input and the timed edge's own time, for the first timed cycle after a time"""
    t = table["time"]
    spec, edge = unit.chain[-1]
    if edge == "widths":
        falls = [measure.crossings(t, unit.signal(table, name, 0), 0.5 * vdd, "fall") for name in spec]
        rises = [measure.crossings(t, unit.signal(table, name, 0), 0.5 * vdd, "rise") for name in spec]
        start = min(r[r > after][0] for r in rises)
        last = max(f[f > start][0] for f in falls)
        anchor = start
    else:
        found = measure.crossings(t, unit.signal(table, spec, 0), level_of(spec, vdd), edge)
        found = found[found > after]
        if found.size == 0:
            raise measure.MeasureError(f"{unit.name}: no timed edge after {after:.4g} s")
        last = anchor = found[0]
    first = anchor
    for spec, edge in reversed(unit.chain[:-1]):
        values = unit.signal(table, spec, 0)
        level = level_of(spec, vdd)
        found = np.concatenate([measure.crossings(t, values, level, e) for e in (("rise", "fall") if edge == "any" else (edge,))])
        found = np.sort(found[found < first])
        if found.size == 0:
            raise measure.MeasureError(f"{unit.name}: no {spec} crossing before the timed edge")
        first = found[-1]
    return first, anchor, last


# Kicked nets. Kicked one by one with every other net at tt, the nets left out here
# carried 1.7 % of the divider's variance (its master latch, taps and bias lines),
# 2.9 % of the buffer's (its taps, self-bias, bias line and other half), 0.4 % of a tspc
# stage's (the first two stages' nodes and the reset stack) and 1.1 % of the detector's
# down side (the flip-flop's master and clock nodes, fb and dnb). The bias lines, taps
# and self-bias would also hold a kick into the next cycles. The detector's reset path
# is shared by both flip-flops, so its nets move the ends of up and dn alike and cancel
# in their difference (a kick on reset_b moved it by 0.04 ps/fC, against 20 on the
# flip-flop's own nodes).
DIVIDER_NETS = ("xstage.track_s", "xstage.hold_s", "xstage.tail_s", "xstage.m_n", "d_p", "d_n")
# The buffer's share was read before its output gate was added. The gate's nets c, x and
# xm are kicked, and its retiming flip-flops and latch, which hold still with clk_en tied
# high, are left out unread.
BUFFER_NETS = ("xstage.s0", "xstage.s1", "xstage.tail", "xstage.c", "xstage.x", "xstage.xm", "div2")
TSPC_NETS = ("xstage.q", "xstage.z", "out")
DETECTOR_NETS = (
    "fb_b",
    "xstage.xflop_dn.a_27_47#",
    "xstage.xflop_dn.a_761_289#",
    "xstage.xflop_dn.a_1108_47#",
    "xstage.xflop_dn.a_1283_21#",
    "xstage.xflop_dn.a_1462_47#",
    "xstage.dn_q",
    "xstage.dn_n1",
    "xstage.dn_t",
    "dn",
)


# ref is a copy of fb in the detector's deck and the two halves of the detector are the same
# cells with the same loads, so the up side's devices are read from the down side's
def mirrored(path):
    """the up side's device that matches a down side's device, or None"""
    twin = re.sub(r"^xstage\.x(flop_)?dn", r"xstage.x\1up", path)
    return twin if twin != path else None


def units():
    divider = Unit(
        "divider",
        "\n".join([
            "xstage tank_p tank_n d_p d_n ibias_div vb_tap rst vdd vss cml_div2",
            "idiv ibias_div vss 25u",
            "xbuffer d_p d_n div2 ibias_buf vb_tap vdd vdd vdd vss cml2cmos",
            "ibuf ibias_buf vss 25u",
            "xnext div2 div4 rst vdd vss tspc_div2",
            "cw_d_p d_p vss 4f",
            "cw_d_n d_n vss 4f",
            "cw_div2 div2 vss 3f",
        ]),
        ["tank_p", "tank_n", "vb_tap", "rst"],
        ["d_p", "d_n", "div2"],
        {"xstage"},
        [(("tank_p", "tank_n"), "any"), (("d_p", "d_n"), "any"), ("div2", "rise")],
        0.1e-15,
        kicked=DIVIDER_NETS,
    )
    buffer = Unit(
        "buffer",
        "\n".join([
            "xstage d_p d_n div2 ibias_buf vb_tap vdd vdd vdd vss cml2cmos",
            "ibuf ibias_buf vss 25u",
            "xnext div2 div4 rst vdd vss tspc_div2",
            "cw_div2 div2 vss 3f",
        ]),
        ["d_p", "d_n", "vb_tap", "rst"],
        ["div2"],
        {"xstage"},
        [(("d_p", "d_n"), "any"), ("div2", "rise")],
        0.2e-15,
        kicked=BUFFER_NETS,
    )
    stages = {}
    for index in range(1, 5):
        if index < 4:
            load = ["xnext out next rst vdd vss tspc_div2", "cw_out out vss 2f"]
        else:
            load = [
                "xfb_a out vss vss vdd vdd fb_b sky130_fd_sc_hd__clkinv_2",
                "xfb_b fb_b vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_4",
                "cw_out out vss 1f",
                "cw_fb fb vss 8f",
            ]
        stages[index] = Unit(
            f"tspc{index}",
            "\n".join(["xstage clk out rst vdd vss tspc_div2", *load]),
            ["clk", "rst"],
            ["out"],
            {"xstage"},
            [("clk", "rise"), ("out", "rise")],
            0.02e-15,
            kicked=TSPC_NETS,
        )
    detector = Unit(
        "detector",
        "\n".join([
            "xfb_a fb_div vss vss vdd vdd fb_b sky130_fd_sc_hd__clkinv_2",
            "xfb_b fb_b vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_4",
            "cw_fb fb vss 8f",
            "xstage ref fb up upb dn dnb vss vdd vss pfd_path",
        ]),
        ["fb_div", "ref"],
        ["fb", "up", "dn"],
        {"xfb_a", "xfb_b", "xstage"},
        [("fb_div", "rise"), (("up", "dn"), "widths")],
        0.02e-15,
        kicked=DETECTOR_NETS,
        mirror=mirrored,
        kicks=DETECTOR_KICKS,
        spread=True,
    )
    return divider, buffer, stages, detector


def circuit_text(corner):
    netlist = Path(corner["netlist"]).read_text()
    return "\n".join([spice.includes(), spice.standard_cells(), detector_path(netlist)])


def cell_library(corner):
    netlist = Path(corner["netlist"]).read_text()
    cells = Path(spice.standard_cells().split(maxsplit=1)[1]).read_text()
    return library(netlist, cells, detector_path(netlist))


def kick_deck(corner, title, drives, placed, stop, step, name, probes):
    """copies of units, each (unit, copy, net or None, times, charges); the deck's edges read from probes"""
    lines = [f"* {title}", circuit_text(corner), f"vsupply vdd 0 {corner['vdd']}", "vground vss 0 0", "", *drives, ""]
    written = set()
    for unit, copy, net, times, charges in placed:
        if unit.name not in written:
            lines.append(unit.subcircuit())
            written.add(unit.name)
        lines.append(unit.instance(copy))
        if net is not None:
            lines.append(kick_source(f"kick_{unit.name}{copy}", unit.net(net, copy), times, charges))
    lines += [
        "",
        ".options method=trap klu",
        ".control",
        "save " + " ".join(probes),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def noise_deck(corner, unit, nets, probes, held, name):
    """every net of one copy held at its voltage at each kick time, and each device's current noise read at one of its nets"""
    lines = [f"* {unit.name} noise along its edge", circuit_text(corner), f"vsupply vdd 0 {corner['vdd']}", "vground vss 0 0"]
    lines += [unit.subcircuit(), unit.instance("n")]
    for net in unit.inputs:
        lines.append(f"vhold_in_{net} {unit.input_net(net)} 0 dc {held[net][0]:.6f}")
    sources = {net: f"vhold_in_{net}" for net in unit.inputs}
    for index, net in enumerate(net for net in nets if net not in unit.inputs):
        top = unit.net(net, "n")
        if net in probes:
            lines += [f"vhold{index} force{index} 0 dc {held[net][0]:.6f} ac 1", f"vsense{index} force{index} {top} 0", f"hsense{index} sense{index} 0 vsense{index} 1"]
        else:
            lines.append(f"vhold{index} {top} 0 dc {held[net][0]:.6f}")
        sources[net] = f"vhold{index}"
    lines += ["* klu breaks .noise", ".options sparse", ".control", "set appendwrite"]
    count = len(next(iter(held.values())))
    for moment in range(count):
        lines += [f"alter {sources[net]} dc = {held[net][moment]:.6f}" for net in sources]
        for net in probes:
            index = sources[net].removeprefix("vhold")
            # The last argument makes noise keep each device's share. Each run's plots are
            # destroyed once written, since the kept ones slowed every later run (the
            # detector's deck took 54 s of CPU against 3.5 s).
            lines += [
                f"noise v(sense{index}) {sources[net]} lin 2 {FLICKER_FREQUENCY:.0e} {WHITE_FREQUENCY:.0e} 1",
                "setplot previous",
                f"wrdata {name}.txt all",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_blocks(path, count):
    """the blocks that appended wrdata lines wrote, in order, each as frequencies and a density (A^2/Hz) by vector"""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no file {path}")
    blocks = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            blocks.append((words, []))
            continue
        if not blocks or len(values) != len(blocks[-1][0]):
            raise measure.MeasureError(f"{path}: unparsed line {line[:80]!r}")
        blocks[-1][1].append(values)
    if len(blocks) != count or any(len(rows) < 2 for _, rows in blocks):
        raise measure.MeasureError(f"{path}: {len(blocks)} noise blocks, {count} wanted")
    found = []
    for names, rows in blocks:
        table = np.array(rows)
        found.append((table[:, 0], {name: table[:, k] ** 2 for k, name in enumerate(names) if name.startswith("onoise")}))
    return found


def device_density(vectors, copy, path):
    """one device's own noise density in a noise block: its top-level vectors, their parts left out

    ngspice names a fet's vector onoise.m.PATH and a resistor's onoise_r.PATH, and appends
    each part (.id, _thermal) to its element's name.
    """
    prefix = f".{copy}.{path}."
    head = len("onoise.m")
    names = [name for name in vectors if name.startswith("onoise") and name[head:].startswith(prefix)]
    top = [name for name in names if not any(name[:k] in vectors for k, char in enumerate(name) if char in "._" and k >= head + len(prefix))]
    if not top:
        raise measure.MeasureError(f"no noise of {path} in the noise block")
    return sum(vectors[name] for name in top)


def probe_nets(devices, kicked):
    """the kicked nets at which .noise reads every device, each device at its first kicked end"""
    chosen = {}
    for path, first, second in devices:
        end = first if first in kicked else second
        if end not in kicked:
            raise measure.MeasureError(f"{path} has no kicked end")
        chosen[path] = end
    probes = [net for net in kicked if net in chosen.values()]
    return probes, chosen


def timed(unit, table, copy, vdd):
    """the timed values of one copy (edge times, or pulse width differences) and each cycle's anchor time"""
    spec, edge = unit.chain[-1]
    t = table["time"]
    if edge != "widths":
        edges = measure.crossings(t, unit.signal(table, spec, copy), level_of(spec, vdd), edge)
        return edges, edges
    up, down = (unit.signal(table, name, copy) for name in spec)
    rises = [measure.crossings(t, signal, 0.5 * vdd, "rise") for signal in (up, down)]
    if rises[0].size != rises[1].size:
        raise measure.MeasureError(f"{unit.name}: {rises[0].size} up pulses against {rises[1].size} down pulses")
    return pulse_widths(t, up, down, 0.5 * vdd), np.minimum(*rises)


class Group:
    """units simulated in one deck: the reference copies first, then one copy a kicked net"""

    def __init__(self, name, members, drives, startup, period, step, spacing=1):
        self.name = name
        self.spacing = spacing
        self.members = members
        self.drives = drives
        self.startup = startup
        self.period = period
        self.step = step

    def stop(self):
        kicks = max(unit.kicks for unit in self.members)
        return self.startup + (self.spacing * (kicks + 1) + 1) * self.period


def plan(unit, table, nets, noisy, startup, vdd, cells, kicks=KICKS, spacing=1):
    """kick offsets, times and held voltages of one unit from its reference run, a kick every spacing cycles"""
    values, anchors = timed(unit, table, 0, vdd)
    start = int(np.searchsorted(anchors, startup))
    cycles = start + spacing * np.arange(kicks + 1)
    if anchors.size <= cycles[-1]:
        raise measure.MeasureError(f"{unit.name}: {anchors.size - start} cycles after the start, {cycles[-1] - start + 1} wanted")
    first, anchor, last = window_edges(unit, table, vdd, anchors[start] - 1e-15)
    offsets = kick_window(first, anchor, last, kicks)
    t = table["time"]
    if unit.spread:
        grid = np.linspace(anchor + offsets[0], anchor + offsets[-1], 1000)
        activity = sum(np.abs(np.gradient(np.interp(grid, t, table[f"v({unit.net(net, 0)})"]), grid)) for net in noisy)
        offsets = spread_offsets(grid, activity, kicks) - anchor
        check = kicks // 2
    else:
        check = checked_kick(offsets, first - anchor)
    times = anchors[cycles[:-1]] + offsets
    doubled = anchors[cycles[-1]] + offsets[check]
    held = {net: np.interp(times, t, table[f"v({unit.net(net, 0) if net not in unit.inputs else unit.input_net(net)})"]) for net in nets}
    devices = unit.devices(cells, noisy)
    probes, chosen = probe_nets(devices, noisy)
    return {
        "devices": devices,
        "probes": probes,
        "chosen": chosen,
        "offsets": offsets,
        "times": np.append(times, doubled),
        "charges": np.append(np.full(kicks, unit.charge), 2 * unit.charge),
        "cycles": cycles,
        "check": check,
        "spacing": spacing,
        "noisy": noisy,
        "held": held,
        "count": anchors.size,
    }


def sensitivities(unit, table, found, vdd):
    """shift per kicked charge (s/C) of each kicked net at each kick, and of the doubled kick"""
    reference, _ = timed(unit, table, 0, vdd)
    if reference.size != found["count"]:
        raise measure.MeasureError(f"{unit.name}: {reference.size} timed cycles with the kicks, {found['count']} without")
    result = {}
    for copy, net in enumerate(found["noisy"], start=1):
        values, _ = timed(unit, table, copy, vdd)
        if values.size != reference.size:
            raise measure.MeasureError(f"{unit.name}: the copy kicked on {net} has {values.size} cycles against {reference.size}")
        shift = values - reference
        cycles = found["cycles"]
        if found["spacing"] > 1:
            shift = shift[cycles] - lingering(shift, cycles)
        else:
            shift = shift[cycles]
        result[net] = shift / found["charges"]
    return result


def lingering(shift, cycles):
    """what earlier kicks still shift at each kicked cycle, read at the unkicked cycle before it

    A kick on the divider's latches is still there at the next cycles (up to a fifth of
    the kicked cycle's shift at tt), so the shift of the cycle before is taken off.
    """
    shift = np.asarray(shift, dtype=float)
    cycles = np.asarray(cycles)
    if cycles[0] < 1:
        raise measure.MeasureError("a kicked cycle needs an unkicked one before it")
    return shift[cycles - 1]


def unit_figures(unit, found, shifts, blocks):
    """the unit's white variance and flicker coefficient, summed over its devices, with each device's share

    A device's noise current leaves one end and enters the other, so it moves the edge by
    the difference of its ends' sensitivities. An end on a supply, an input or a net that
    is not kicked is taken as not moving the edge.
    """
    offsets = found["offsets"]
    kicks = offsets.size
    noisy = found["noisy"]
    probes = found["probes"]
    single = {net: np.asarray(shifts[net][:kicks], dtype=float) for net in noisy}
    quiet = np.zeros(kicks)
    copy = f"x{unit.name}n"
    devices = {}
    for path, first, second in found["devices"]:
        white = np.zeros(kicks)
        flicker = np.zeros(kicks)
        for moment in range(kicks):
            frequencies, vectors = blocks[moment * len(probes) + probes.index(found["chosen"][path])]
            white[moment], flicker[moment] = split_density(frequencies, device_density(vectors, copy, path))
        difference = single.get(first, quiet) - single.get(second, quiet)
        devices[path] = {
            "ends": [first, second],
            "variance": edge_variance(offsets, difference, white),
            "flicker": edge_flicker(offsets, difference, flicker),
            "sensitivity": difference.tolist(),
            "white": white.tolist(),
        }
    total = sum(device["variance"] for device in devices.values())
    if not total > 0:
        raise measure.MeasureError(f"{unit.name}: the kicks and noise give no variance")
    shares = [sum(device["variance"] for device in devices.values() if net in device["ends"]) / total for net in noisy]
    check = found["check"]
    departures = linearity([single[net][check] for net in noisy], [shifts[net][kicks] for net in noisy], shares).tolist()
    ends = end_share(offsets, {path: device["sensitivity"] for path, device in devices.items()}, {path: device["white"] for path, device in devices.items()})
    if unit.mirror is not None:
        for path in list(devices):
            twin = unit.mirror(path)
            if twin is not None:
                devices[twin] = {**devices[path], "read_from": path}
    return {
        "variance": sum(device["variance"] for device in devices.values()),
        "flicker": sum(device["flicker"] for device in devices.values()),
        "devices": devices,
        "nets": {net: {"sensitivity": single[net].tolist(), "share": share} for net, share in zip(noisy, shares)},
        "offsets": offsets.tolist(),
        "linearity": departures,
        "end_share": ends,
    }


def reference(corner, folder, group, cells):
    """the reference copies' run, and each unit's kick plan from it"""
    vdd = corner["vdd"]
    nets = {unit.name: unit.nets(cells) for unit in group.members}
    probes = []
    for unit in group.members:
        probes += [f"v({unit.input_net(net)})" for net in unit.inputs]
        probes += [f"v({unit.net(net, 0)})" for net in nets[unit.name][0] if net not in unit.inputs]
    placed = [(unit, 0, None, (), ()) for unit in group.members]
    name = f"{group.name}_reference"
    spice.run(folder, name, kick_deck(corner, f"{group.name}, reference copies", group.drives, placed, group.stop(), group.step, name, probes))
    table = measure.read_table(folder / f"{name}.txt")
    plans = {unit.name: plan(unit, table, *nets[unit.name], group.startup, vdd, cells, unit.kicks, group.spacing) for unit in group.members}
    return table, plans, nets


def kicked(corner, folder, group, plans, nets, workers=2):
    """the kicked copies and each unit's noise along its edge; each unit's figures"""
    vdd = corner["vdd"]
    placed = [(unit, 0, None, (), ()) for unit in group.members]
    probes = []
    for unit in group.members:
        kicks = plans[unit.name]
        placed += [(unit, copy, net, kicks["times"], kicks["charges"]) for copy, net in enumerate(kicks["noisy"], start=1)]
        for copy in range(len(kicks["noisy"]) + 1):
            probes += [probe for probe in unit.probes(copy) if probe not in probes]
    name = f"{group.name}_kicks"
    jobs = [(name, kick_deck(corner, f"{group.name}, kicked copies", group.drives, placed, group.stop(), group.step, name, probes))]
    for unit in group.members:
        kicks = plans[unit.name]
        jobs.append((f"{unit.name}_noise", noise_deck(corner, unit, nets[unit.name][0], kicks["probes"], kicks["held"], f"{unit.name}_noise")))
    spice.run_many(folder, jobs, workers=workers)

    table = measure.read_table(folder / f"{name}.txt")
    figures = {}
    for unit in group.members:
        kicks = plans[unit.name]
        blocks = read_blocks(folder / f"{unit.name}_noise.txt", len(kicks["probes"]) * unit.kicks)
        figures[unit.name] = unit_figures(unit, kicks, sensitivities(unit, table, kicks, vdd), blocks)
    return figures


def crossing_pair(table, name, vdd, after):
    """the first rise after a time and the fall that follows it"""
    t = table["time"]
    rises = measure.crossings(t, table[name], 0.5 * vdd, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise measure.MeasureError(f"no rise of {name} after {after:.4g} s")
    falls = measure.crossings(t, table[name], 0.5 * vdd, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError(f"no fall of {name} after its rise")
    return rises[0], falls[0]


def measure_chain(corner, folder, isf, workers=2):
    """each unit's white variance (s^2) and flicker coefficient (s^2) of its share of the fb edge at the PFD"""
    folder = Path(folder)
    vdd = corner["vdd"]
    cells = cell_library(corner)
    divider, buffer, stages, detector = units()
    # the operating point is taken out of reset, balanced with every tap at its mean, and a
    # short reset pulse then starts the divider in a known state
    reset = f"pwl(0 0 0.05n 0 0.06n {vdd} 0.2n {vdd} 0.21n 0)"
    tank_period = 1 / isf["frequency"]
    repeats = max(KICKS, DETECTOR_KICKS) + 4

    fast = Group(
        "fast",
        [divider, buffer],
        [
            *tank_sources(isf["tanks"], isf["frequency"], [divider.input_net("tank_p"), divider.input_net("tank_n")]),
            f"vtap_divider {divider.input_net('vb_tap')} 0 {VB_TAP}",
            f"vtap_buffer {buffer.input_net('vb_tap')} 0 {VB_TAP}",
            f"vrst_divider {divider.input_net('rst')} 0 {reset}",
            f"vrst_buffer {buffer.input_net('rst')} 0 {reset}",
            f"ebuffer_p {buffer.input_net('d_p')} 0 {divider.net('d_p', 0)} 0 1",
            f"ebuffer_n {buffer.input_net('d_n')} 0 {divider.net('d_n', 0)} 0 1",
        ],
        2e-9,
        2 * tank_period,
        tank_period / DIVIDER_STEPS,
        spacing=DIVIDER_SPACING,
    )

    def stage_group(index, clock):
        unit = stages[index]
        period = 2 ** index * 2 * tank_period
        return Group(
            unit.name,
            [unit],
            [f"vclk_{unit.name} {unit.input_net('clk')} 0 {clock}", f"vrst_{unit.name} {unit.input_net('rst')} 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0)"],
            period,
            period,
            period / 2 / STEPS,
        )

    def detector_group(clock):
        return Group(
            "detector",
            [detector],
            [f"vfb_div {detector.input_net('fb_div')} 0 {clock}", f"eref {detector.input_net('ref')} 0 {detector.net('fb', 0)} 0 1"],
            DETECTOR_PERIOD,
            DETECTOR_PERIOD,
            DETECTOR_STEP,
        )

    def whole(group):
        table, plans, nets = reference(corner, folder, group, cells)
        return kicked(corner, folder, group, plans, nets, workers=1)

    with ThreadPoolExecutor(max_workers=6) as pool:
        fast_table, fast_plans, fast_nets = reference(corner, folder, fast, cells)
        runs = [spice.submit(pool, kicked, corner, folder, fast, fast_plans, fast_nets, 1)]

        # the first tspc stage is clocked by the divider's div2, one period of it repeated
        t = fast_table["time"]
        div2 = fast_table[f"v({divider.net('div2', 0)})"]
        rise, _ = crossing_pair(fast_table, f"v({divider.net('div2', 0)})", vdd, fast.startup)
        first = stage_group(1, pwl_periodic(t, div2, rise - 0.5 * tank_period, 2 * tank_period, 4 * repeats))
        first_table, first_plans, first_nets = reference(corner, folder, first, cells)
        runs.append(spice.submit(pool, kicked, corner, folder, first, first_plans, first_nets, 1))

        # the later stages and the detector are clocked by square waves with the first stage's own edges
        out = f"v({stages[1].net('out', 0)})"
        rise, fall = crossing_pair(first_table, out, vdd, first.startup)
        shape = (first_table["time"], first_table[out], rise, fall)
        for index in (2, 3, 4):
            period = 2 ** index * tank_period
            runs.append(spice.submit(pool, whole, stage_group(index, edge_pwl(*shape, period, 2 * repeats))))
        runs.append(spice.submit(pool, whole, detector_group(edge_pwl(*shape, DETECTOR_PERIOD, repeats))))
        figures = {}
        for run in runs:
            figures.update(run.result())
    return figures
