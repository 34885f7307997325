import sys
from pathlib import Path

import klayout.db as db

CELL = "cml_div2"
OUTPUT = Path("build/gds/cml_div2.gds")

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# device rules
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
REGION = 0.40
ENDCAP = 0.13
IMPLANT = 0.125
LVTN = 0.18
NWELL = 0.18
TAP_WIDTH = 0.29
TAP_GAP = 0.5
END_POLY = 0.08

# gate pad above the diffusion, as the kit's generator draws it
PAD = 0.33
PAD_START = 0.11
PAD_CONTACT = 0.19
NPC_START = 0.09
NPC_END = 0.46

# wiring
COLUMN = 0.26
VIA = 0.15
VIA_END = 0.085
TRACK = 0.3
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.55
VIA2 = 0.2
RISER = 0.4

# high_po resistor heads, as the kit's generator draws them
RES_WIDTH = 0.35
RES_HEAD = 2.08
RES_PITCH = 0.83

# mim capacitor
CAPM_MARGIN = 0.2
CAPM_TAB = 1.66
TOP_PLATE_INSET = 0.195
VIA3 = 0.2
VIA3_PITCH = 0.8


def grid(value):
    return round(value * 200) / 200


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.channels = {}
        self.pins = {}
        self.risers = {}
        self.reach = {}
        self.spans = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, grid(x), grid(y)))

    def contacts(self, layer, x, y0, y1, pitch):
        count = int((y1 - y0 - CONTACT) / pitch + 1e-6) + 1
        start = (y0 + y1) / 2 - ((count - 1) * pitch) / 2
        for k in range(count):
            self.square(layer, x, start + k * pitch, CONTACT)
        return start - CONTACT / 2, start + (count - 1) * pitch + CONTACT / 2

    def pin(self, channel, net, x, end):
        """a met1 column from a device's metal at (x, end) to the net's track in channel"""
        self.pins.setdefault((channel, net), []).append((x, end))

    # a diffusion strip of fingers, every source and drain contacted

    def strip(self, x0, y0, width, length, regions, gates, kind, below, above, tap_side="right", end_poly=False):
        assert len(regions) == len(gates) + 1
        pitch = length + REGION
        x1 = x0 + len(gates) * pitch + REGION
        y1 = y0 + width
        self.box("diff", x0, y0, x1, y1)

        for i, net in enumerate(regions):
            x = x0 + REGION / 2 + i * pitch
            bottom, top = self.contacts("licon", x, y0 + 0.08, y1 - 0.08, CONTACT_PITCH)
            self.box("li", x - CONTACT / 2, bottom - 0.08, x + CONTACT / 2, top + 0.08)
            low, high = self.contacts("mcon", x, bottom - 0.08, min(top + 0.08, y1 - 0.06), MCON_PITCH)
            self.box("met1", x - COLUMN / 2, low - 0.06, x + COLUMN / 2, high + 0.06)
            self.pin(below, net, x, high + 0.06)

        # a p-diffusion keeps its gate contacts 0.045 um farther off (licon.9 with psdm.5a)
        lift = y1 + (0.045 if kind == "pfet" else 0.0)
        for i, net in enumerate(gates):
            x = x0 + REGION + i * pitch + length / 2
            half = max(PAD, length) / 2
            self.box("poly", x - length / 2, y0 - ENDCAP, x + length / 2, lift + PAD_START)
            self.box("poly", x - half, lift + PAD_START, x + half, lift + PAD_START + PAD)
            self.square("licon", x, lift + PAD_CONTACT + CONTACT / 2, CONTACT)
            self.box("li", x - PAD / 2, lift + PAD_CONTACT, x + PAD / 2, lift + PAD_CONTACT + CONTACT)
            self.square("mcon", x, lift + PAD_CONTACT + CONTACT / 2, CONTACT)
            self.box("met1", x - 0.145, lift + PAD_CONTACT - 0.03, x + 0.145, lift + PAD_CONTACT + CONTACT + 0.03)
            self.pin(above, net, x, lift + PAD_CONTACT - 0.03)
        first = x0 + REGION + length / 2
        last = first + (len(gates) - 1) * pitch
        if end_poly:
            for x in (x0 - END_POLY - length / 2, x1 + END_POLY + length / 2):
                self.box("poly", x - length / 2, y0 - ENDCAP, x + length / 2, y1 + ENDCAP)
        self.box("npc", first - 0.185, lift + NPC_START, last + 0.185, lift + NPC_END)

        implant = "psdm" if kind == "pfet" else "nsdm"
        self.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if kind == "lvt":
            self.box("lvtn", x0 - LVTN, y0 - LVTN, x1 + LVTN, y1 + LVTN)

        left, right = x0, x1
        if tap_side:
            net = "vdd" if kind == "pfet" else "vss"
            implant = "nsdm" if kind == "pfet" else "psdm"
            if tap_side == "right":
                right = x1 + TAP_GAP + TAP_WIDTH
                self.tap(x1 + TAP_GAP, y0, width, net, below, implant)
            else:
                left = x0 - TAP_GAP - TAP_WIDTH
                self.tap(left, y0, width, net, below, implant)
        if kind == "pfet":
            self.box("nwell", left - NWELL - 0.2, y0 - NWELL - 0.2, right + NWELL + 0.2, y1 + NWELL + 0.2)

    def tap(self, x0, y0, width, net, below, implant):
        x = x0 + TAP_WIDTH / 2
        self.box("tap", x0, y0, x0 + TAP_WIDTH, y0 + width)
        bottom, top = self.contacts("licon", x, y0 + 0.12, y0 + width - 0.12, CONTACT_PITCH)
        self.box("li", x - CONTACT / 2, bottom - 0.08, x + CONTACT / 2, top + 0.08)
        low, high = self.contacts("mcon", x, bottom - 0.08, top + 0.08, MCON_PITCH)
        self.box("met1", x - COLUMN / 2, low - 0.06, x + COLUMN / 2, high + 0.06)
        self.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + TAP_WIDTH + IMPLANT, y0 + width + IMPLANT)
        self.pin(below, net, x, high + 0.06)

    # a high_po_0p35 strip, standing upright

    def resistor(self, x, y0, length, lower, upper, below, above, implant=0.285):
        body = (y0 + RES_HEAD, y0 + RES_HEAD + length)
        y1 = body[1] + RES_HEAD
        half = RES_WIDTH / 2
        self.box("poly", x - half, y0, x + half, y1)
        self.box("poly_res", x - half, body[0], x + half, body[1])
        self.box("psdm", x - implant, y0 - 0.11, x + implant, y1 + 0.11)
        self.box("npc", x - 0.27, y0 - 0.095, x + 0.27, y1 + 0.095)
        self.box("rpm", x - 0.635, y0 - 0.2, x + 0.635, y1 + 0.2)
        for start, net, channel in ((body[0] - 2.0, lower, below), (body[1], upper, above)):
            self.box("licon", x - 0.095, start, x + 0.095, start + 2.0)
            self.box("li", x - half, start - 0.08, x + half, start + 2.08)
            self.contacts("mcon", x, start + 0.01, start + 1.99, MCON_PITCH)
            self.box("met1", x - COLUMN / 2, start - 0.055, x + COLUMN / 2, start + 2.05)
            self.pin(channel, net, x, start + 1.0)

    # mim capacitor, bottom plate tab facing the block

    def capacitor(self, x0, y0, size, side):
        self.box("capm", x0, y0, x0 + size, y0 + size)
        if side > 0:
            plate = (x0 - CAPM_MARGIN, x0 + size + CAPM_TAB)
            tab = x0 + size + 1.3 + VIA2 / 2
        else:
            plate = (x0 - CAPM_TAB, x0 + size + CAPM_MARGIN)
            tab = x0 - 1.3 - VIA2 / 2
        self.box("met3", plate[0], y0 - CAPM_MARGIN, plate[1], y0 + size + CAPM_MARGIN)
        self.box("met4", x0 + TOP_PLATE_INSET, y0 + TOP_PLATE_INSET, x0 + size - TOP_PLATE_INSET, y0 + size - TOP_PLATE_INSET)
        count = int((size - 0.6 - VIA3) / VIA3_PITCH) + 1
        start = x0 + size / 2 - (count - 1) * VIA3_PITCH / 2
        for i in range(count):
            for j in range(count):
                self.square("via3", start + i * VIA3_PITCH, y0 + size / 2 - (count - 1) * VIA3_PITCH / 2 + j * VIA3_PITCH, VIA3)
        return tab

    # channels of met2 tracks, one track a net, and a met3 riser a net

    def channel(self, name, base, nets):
        tracks = {net: base + TRACK_MARGIN + k * TRACK_PITCH for k, net in enumerate(nets)}
        self.channels[name] = tracks
        return base + TRACK_MARGIN + (len(nets) - 1) * TRACK_PITCH + TRACK_MARGIN

    def riser(self, net, x):
        self.risers[net] = x

    def wire(self, ports):
        spans = {}
        for (channel, net), points in self.pins.items():
            y = self.channels[channel][net]
            for x, end in points:
                if end > y:
                    self.box("met1", x - COLUMN / 2, y - VIA / 2 - VIA_END, x + COLUMN / 2, end)
                else:
                    self.box("met1", x - COLUMN / 2, end, x + COLUMN / 2, y + VIA / 2 + VIA_END)
                self.square("via", x, y, VIA)
                spans.setdefault((channel, net), []).append(x)

        for channel, tracks in self.channels.items():
            for net, y in tracks.items():
                xs = list(spans.get((channel, net), []))
                if net in self.risers:
                    xs.append(self.risers[net])
                    self.square("via2", self.risers[net], y, VIA2)
                for extra in self.reach.get((channel, net), []):
                    xs.append(extra)
                if not xs:
                    raise ValueError(f"track {net} in channel {channel} connects nothing")
                self.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
                self.spans[(channel, net)] = (min(xs), max(xs), y)

        for net, x in self.risers.items():
            ys = [tracks[net] for tracks in self.channels.values() if net in tracks]
            self.box("met3", x - RISER / 2, min(ys) - 0.2, x + RISER / 2, max(ys) + 0.2)

        for net, channel in ports.items():
            left, _, y = self.spans[(channel, net)]
            self.label("met2_label", left, y, net)


def pair(source, first, second, first_gate, second_gate):
    """four drains in the order first, second, second, first, each between two fingers"""
    regions = [source]
    gates = []
    for drain, gate in ((first, first_gate), (second, second_gate), (second, second_gate), (first, first_gate)):
        regions += [drain, source]
        gates += [gate, gate]
    return regions, gates


def mirror_half(order):
    """tail fingers in drain pairs, with a shorted dummy at each end"""
    regions = ["vss", "vss"]
    gates = ["vss"]
    for drain in order:
        regions += [drain, "vss"]
        gates += ["nb", "nb"]
    return regions + ["vss"], gates + ["vss"]


def main():
    block = Block()

    # tail mirror, two rows in common centroid
    top = block.channel("tail_lower", 0.0, ["tail_m", "tail_s", "nb", "vss"])
    lower_order = ("tail_m", "tail_s", "tail_s", "tail_m") * 3 + ("tail_m", "tail_s")
    upper_order = tuple("tail_s" if net == "tail_m" else "tail_m" for net in lower_order)
    regions, gates = mirror_half(lower_order)
    block.strip(-11.85, top, 2.0, 0.35, regions, gates, "nfet", "tail_lower", "tail_lower_gates")
    # the reference is one finger like the tails', so its drain ends the diffusion
    block.strip(12.45, top, 2.0, 0.35, ["vss", "vss", "nb"], ["vss", "nb"], "nfet", "tail_lower", "tail_lower_gates", end_poly=True)
    top = block.channel("tail_lower_gates", top + 2.0 + 0.5, ["nb", "vss"])
    top = block.channel("tail_upper", top - TRACK_MARGIN, ["vss", "tail_m", "tail_s"])
    regions, gates = mirror_half(upper_order)
    block.strip(-11.85, top, 2.0, 0.35, regions, gates, "nfet", "tail_upper", "tail_upper_gates")
    top = block.channel("tail_upper_gates", top + 2.0 + 0.5, ["nb", "vss"])

    # clock pairs, master left and slave right
    nets = ["tail_m", "track_m", "hold_m", "vss", "tail_s", "track_s", "hold_s"]
    top = block.channel("clock", top - TRACK_MARGIN, nets)
    regions, gates = pair("tail_m", "track_m", "hold_m", "cp", "cn")
    block.strip(-6.09, top, 3.0, 0.15, regions, gates, "lvt", "clock", "clock_gates", end_poly=True)
    regions, gates = pair("tail_s", "track_s", "hold_s", "cn", "cp")
    block.strip(1.29, top, 3.0, 0.15, regions, gates, "lvt", "clock", "clock_gates", "left", end_poly=True)
    top = block.channel("clock_gates", top + 3.0 + 0.5, ["cp", "cn"])

    # latches, data pairs at the centre and hold pairs outside
    nets = ["track_m", "hold_m", "m_p", "m_n", "vss", "track_s", "hold_s", "out_p", "out_n"]
    top = block.channel("latch", top - TRACK_MARGIN, nets)
    block.strip(-15.97, top, 2.0, 0.15, ["m_p", "vss", "m_n"], ["rst", "vss"], "nfet", "latch", "latch_gates")
    regions, gates = pair("hold_m", "m_p", "m_n", "m_n", "m_p")
    block.strip(-12.68, top, 2.0, 0.15, regions, gates, "nfet", "latch", "latch_gates", end_poly=True)
    regions, gates = pair("track_m", "m_p", "m_n", "out_n", "out_p")
    block.strip(-6.09, top, 1.5, 0.15, regions, gates, "nfet", "latch", "latch_gates", end_poly=True)
    regions, gates = pair("track_s", "out_p", "out_n", "m_p", "m_n")
    block.strip(1.29, top, 1.5, 0.15, regions, gates, "nfet", "latch", "latch_gates", "left", end_poly=True)
    regions, gates = pair("hold_s", "out_p", "out_n", "out_n", "out_p")
    block.strip(7.88, top, 2.0, 0.15, regions, gates, "nfet", "latch", "latch_gates", "left", end_poly=True)
    top = block.channel("latch_gates", top + 2.0 + 0.5, ["out_n", "out_p", "m_n", "m_p", "rst", "vss"])

    # loads, the master's left and the slave's mirrored right
    top = block.channel("loads", top - TRACK_MARGIN, ["m_p", "m_n", "out_p", "out_n"])
    master = ["m_p", "m_n"] * 3
    slave = ["out_n", "out_p"] * 3
    for k, net in enumerate(master):
        block.resistor(-0.6 - RES_PITCH * (5 - k), top, 1.6, net, "vdd", "loads", "supply", 0.6)
    for k, net in enumerate(slave):
        block.resistor(0.6 + RES_PITCH * k, top, 1.6, net, "vdd", "loads", "supply", 0.6)
    top = block.channel("supply", top + 1.6 + 2 * RES_HEAD + 0.2, ["vdd"])

    # bias copy
    top = block.channel("bias", top - TRACK_MARGIN, ["vdd", "ibias", "nb"])
    block.strip(-1.5, top + 0.5, 1.0, 0.15, ["vdd", "ibias", "vdd", "nb", "vdd"], ["ibias"] * 4, "pfet", "bias", "bias_gates")
    block.channel("bias_gates", top + 0.5 + 1.0 + 0.5, ["ibias"])

    # tank taps, capacitors outside the feed resistors
    clock = block.channels["clock_gates"]
    feed_length = 28.5
    feed_bottom = clock["cp"] - 1.0 - feed_length - RES_HEAD
    block.channel("tap", feed_bottom - TRACK_MARGIN, ["vb_tap"])
    for side, net in ((-1, "cp"), (1, "cn")):
        block.resistor(side * 17.8, feed_bottom, feed_length, "vb_tap", net, "tap", "clock_gates")
        capm = 12.0
        x0 = -33.2 if side < 0 else 21.2
        tab = block.capacitor(x0, clock[net] - capm / 2, capm, -side)
        block.square("via2", tab, clock[net], VIA2)
        block.reach[("clock_gates", net)] = [tab]
        port = "clk_p" if net == "cp" else "clk_n"
        block.label("met4_label", x0 + capm / 2, clock[net], port)

    # risers mirrored about the centre, the master's nets left and the slave's right
    risers = ["m_n", "m_p", "hold_m", "track_m", "tail_m", "nb", "vss",
              "vdd", "tail_s", "track_s", "hold_s", "out_p", "out_n", "ibias"]
    for k, net in enumerate(risers):
        block.riser(net, -4.8 + 0.8 * k)

    block.wire({"vss": "tail_lower", "vdd": "supply", "ibias": "bias_gates", "vb_tap": "tap",
                "rst": "latch_gates", "out_p": "loads", "out_n": "loads"})

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    sys.exit(main())
