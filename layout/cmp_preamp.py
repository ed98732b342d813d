"""cmp_preamp layout: NMOS row, PMOS row, the input pair in its own well, and the shunt at the right."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import HALF_WIRE, Drawing, um  # noqa: E402

# device sizes as in spice/cmp_preamp.spice: kind, w, l (um), ng
SIZES = {
    "XMIP": ("pmos", 0.5, 0.13, 1),
    "XMIN": ("nmos", 0.3, 0.13, 1),
    "XMB": ("pmos", 5, 1, 1),
    "XMT": ("pmos", 40, 1, 8),
    "XMPD": ("pmos", 0.5, 0.13, 1),
    "XM1": ("pmos", 20, 0.5, 4),
    "XM2": ("pmos", 20, 0.5, 4),
    "XM3": ("nmos", 14, 1.5, 2),
    "XM4": ("nmos", 14, 1.5, 2),
    "XMC1": ("nmos", 0.3, 0.13, 1),
    "XMC2": ("nmos", 0.3, 0.13, 1),
}

# shunt halves: w, l (um) of the schematic, and the bends drawn
SHUNT = ("XRS1", "XRS2")
SHUNT_SIZE = (0.5, 96)
SHUNT_BENDS = 3
SHUNT_SPACE = 0.18

OUTPUT = globals().get("out", "build/cmp_preamp.gds")

# M3 spines, left to right, with a quiet net between OUTP and OUTN and between INN and INP
SPINES = ["OUTP", "VSS", "OUTN", "VDD", "IB", "TAIL", "INN", "EN", "INP", "ENB"]
SPINE_PITCH = 0.5
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IB", "ENB"]

# Channel levels, nearest the devices first. OUTP and OUTN never lie on neighbouring levels, because
# the differential output sees twice their coupling.
N_SOURCE = ["VSS", "OUTN", "EN", "OUTP"]
N_GATE = ["OUTN", "ENB"]
P_SOURCE = ["VDD", "IB", "TAIL", "EN"]
P_GATE = ["IB", "EN", "ENB"]
PAIR_SOURCE = ["OUTN", "TAIL", "OUTP"]

# PCell geometry of sg13_lv MOS: contact column 0.16 um, 0.11 um to each gate
COLUMN_STEP = 0.38
FIRST_COLUMN = 0.15
FIRST_GATE = 0.34
LEVEL = 0.5
DEVICE_GAP = 1.0
TIE_CLEAR = 0.5
WELL_SPACE = 1.8
SHUNT_CLEAR = 2.0

drawing = Drawing("cmp_preamp")
metal = drawing.metal


def finger_width(name, fingers):
    kind, w, l, ng = SIZES[name]
    width = w / fingers
    if width < 0.3 - 1e-9 or abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{name}: finger width {width:g} um is under 0.3 um or off the 10 nm grid")
    return width


class Row:
    """Devices on one base line. S/D legs run to the source channel, gate legs to the gate channel.

    A row with flip set is mirrored about its base: its devices hang below it, the source channel lies
    above and the gate channel below.
    """

    def __init__(self, base, source_levels, gate_levels, tallest, flip=False):
        self.base = base
        self.sign = -1 if flip else 1
        self.x = 0.0
        self.source = {net: self.y(-0.6 - LEVEL * k) for k, net in enumerate(source_levels)}
        head_top = tallest + 0.48
        self.gate = {net: self.y(head_top + 0.42 + LEVEL * k) for k, net in enumerate(gate_levels)}
        self.reach = {}

    def y(self, height):
        return self.base + self.sign * height

    def box(self, layer, x1, h1, x2, h2):
        drawing.rect(layer, x1, self.y(h1), x2, self.y(h2))

    def note(self, channel, net, x):
        low, high = self.reach.get((channel, net), (x, x))
        self.reach[(channel, net)] = (min(low, x), max(high, x))

    def place(self, kind, width, length, columns, gates):
        """One PCell of len(gates) fingers; a gate of None is a dummy tied to its outer column."""
        fingers = len(gates)
        pitch = length + COLUMN_STEP
        x0 = self.x
        drawing.pcell(kind, {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, x0, self.base,
                      mirror=self.sign < 0)

        # source and drain legs
        for index, net in enumerate(columns):
            cx = x0 + FIRST_COLUMN + index * pitch
            level = self.source[net]
            drawing.rect(metal[1], cx - 0.105, level, cx + 0.105, self.y(min(width, 0.3)))
            drawing.via(1, cx, level)
            self.note("source", net, cx)

        # gate heads and legs
        head = width + 0.18
        for index, net in enumerate(gates):
            gx = x0 + FIRST_GATE + length / 2 + index * pitch
            half = max(length, 0.3) / 2
            self.box("GatPoly", gx - length / 2, 0, gx + length / 2, head)
            self.box("GatPoly", gx - half, head, gx + half, head + 0.3)
            self.box("Cont", gx - 0.08, head + 0.07, gx + 0.08, head + 0.23)
            if net is None:
                outer = index if index == 0 else index + 1
                cx = x0 + FIRST_COLUMN + outer * pitch
                self.box(metal[1], cx - 0.08, width - 0.3, cx + 0.08, head + 0.28)
                self.box(metal[1], min(cx, gx) - 0.08, head + 0.02, max(cx, gx) + 0.08, head + 0.28)
                continue
            level = self.gate[net]
            drawing.rect(metal[1], gx - 0.105, self.y(head + 0.02), gx + 0.105, level)
            drawing.via(1, gx, level)
            self.note("gate", net, gx)

        right = x0 + 0.3 + fingers * pitch
        self.x = right + DEVICE_GAP
        return right

    def device(self, name, source, drain, gate):
        kind, w, l, ng = SIZES[name]
        columns = [source if index % 2 == 0 else drain for index in range(ng + 1)]
        return self.place(kind, finger_width(name, ng), l, columns, [gate] * ng)


def pair_row(row, first, second):
    """Dummy, two-finger unit of first, two-finger unit of second, dummy, on one diffusion."""
    (a, a_drain, a_gate), (b, b_drain, b_gate) = first, second
    kind, w, l, ng = SIZES[a]
    if SIZES[b] != SIZES[a]:
        raise ValueError(f"{a} and {b} differ in size, so they can't share a row")
    if ng != 4:
        raise ValueError(f"{a}: {ng} fingers don't make one two-finger unit in each of two rows")
    columns = ["TAIL", "TAIL", a_drain, "TAIL", b_drain, "TAIL", "TAIL"]
    gates = [None, a_gate, a_gate, b_gate, b_gate, None]
    return row.place(kind, finger_width(a, ng), l, columns, gates)


def mirror_row(row, diode, copy):
    """Dummy, A B B A, dummy, one finger a letter, with the drains outside and the dummies on the diode net.

    The dummies have every terminal on OUTN, so the comparison drops them. OUTN is the low-impedance
    diode node, where their capacitance costs least.
    """
    (a, a_drain), (b, b_drain) = diode, copy
    kind, w, l, ng = SIZES[a]
    if SIZES[b] != SIZES[a] or ng != 2:
        raise ValueError(f"{a} and {b} must be equal two-finger devices for an ABBA row")
    columns = [a_drain, a_drain, "VSS", b_drain, "VSS", a_drain, a_drain]
    return row.place(kind, finger_width(a, ng), l, columns, [a_drain] * 6)


def depth(levels):
    """From a row's base to the far edge of its furthest source channel track."""
    return 0.6 + LEVEL * (len(levels) - 1) + HALF_WIRE


def tallest(names):
    return max(SIZES[name][1] / SIZES[name][3] for name in names)


# vertical plan, bottom up: substrate tie, NMOS row, PMOS row, VDD tie, pair rows, TAIL tie
ptap_y = 0.0
n_row = Row(ptap_y + 1.0 + TIE_CLEAR + depth(N_SOURCE), N_SOURCE, N_GATE, tallest(["XM3", "XMC1", "XMIN"]))
p_row = Row(max(n_row.gate.values()) + HALF_WIRE + TIE_CLEAR + depth(P_SOURCE), P_SOURCE, P_GATE,
            tallest(["XMB", "XMT", "XMPD", "XMIP"]))
vdd_tap_y = max(p_row.gate.values()) + HALF_WIRE + TIE_CLEAR
vdd_well_top = vdd_tap_y + 1.24

# The two pair rows face each other across one gate channel of three tracks. Each row reaches only
# its own two, so no gate leg of one row can meet a leg of the other at the same x.
pair_width = tallest(["XM1"])
first_base = max(vdd_tap_y + 1.0 + TIE_CLEAR + depth(PAIR_SOURCE), vdd_well_top + WELL_SPACE + 0.31)
first = Row(first_base, PAIR_SOURCE, ["INP", "INN"], pair_width)
second = Row(first_base + 2 * (pair_width + 0.9) + 2 * LEVEL, PAIR_SOURCE, ["INP", "INN"], pair_width, flip=True)
second.gate = {"INP": first.gate["INN"] + LEVEL, "INN": first.gate["INN"]}
tail_tap_y = max(second.source.values()) + HALF_WIRE + TIE_CLEAR

spine_x = {}
for index, net in enumerate(SPINES):
    spine_x[net] = index * SPINE_PITCH
first_device = spine_x[SPINES[-1]] + 1.0
left = spine_x[SPINES[0]]

# NMOS row
n_row.x = first_device
mirror_row(n_row, ("XM3", "OUTN"), ("XM4", "OUTP"))
n_row.device("XMC1", "VSS", "OUTN", "ENB")
n_row.device("XMC2", "VSS", "OUTP", "ENB")
n_right = n_row.device("XMIN", "VSS", "EN", "ENB")

# PMOS row
p_row.x = first_device
p_row.device("XMB", "VDD", "IB", "IB")
p_row.device("XMT", "VDD", "TAIL", "IB")
p_row.device("XMPD", "VDD", "IB", "EN")
p_right = p_row.device("XMIP", "VDD", "EN", "ENB")

# input pair, A B over B A
first.x = second.x = first_device
pair_right = pair_row(first, ("XM1", "OUTN", "INP"), ("XM2", "OUTP", "INN"))
pair_row(second, ("XM2", "OUTP", "INN"), ("XM1", "OUTN", "INP"))

# shunt halves side by side, right of the rows, terminals down to the NMOS source channel
shunt_width, shunt_length = SHUNT_SIZE
shunt_leg = (shunt_length - SHUNT_BENDS * (2 * shunt_width + SHUNT_SPACE)) / (SHUNT_BENDS + 1)
shunt_x = max(n_right, p_right) + SHUNT_CLEAR
shunt_y = n_row.base
terminals = []
for name in SHUNT:
    cell = drawing.pcell("rppd", {"w": um(shunt_width), "l": um(shunt_leg), "b": str(SHUNT_BENDS),
                                  "ps": um(SHUNT_SPACE)}, shunt_x, shunt_y)
    pins = sorted((shape.dbox for shape in cell.each_shape(drawing.layers["Metal1.pin"])), key=lambda box: box.left)
    if len(pins) != 2:
        raise RuntimeError(f"{name}: the rppd PCell has {len(pins)} terminals, not 2")
    terminals += [box.moved(shunt_x, shunt_y) for box in pins]
    shunt_x += cell.dbbox().width() + 1.0
shunt_right = shunt_x - 1.0

# OUTP at the first end, RSMID joined between the halves, OUTN at the last end
outp_pin, mid_first, mid_second, outn_pin = terminals
drawing.rect(metal[1], mid_first.left, min(mid_first.bottom, mid_second.bottom), mid_second.right,
             min(mid_first.top, mid_second.top))
for net, pin in (("OUTP", outp_pin), ("OUTN", outn_pin)):
    x = pin.center().x
    level = n_row.source[net]
    drawing.rect(metal[1], x - 0.105, level, x + 0.105, pin.top)
    drawing.via(1, x, level)
    n_row.note("source", net, x)

right = max(n_right, p_right, pair_right, shunt_right)

# channel tracks, each from its spine to its last leg
spine_ends = {net: [] for net in SPINES}
for row in (n_row, p_row, first, second):
    for (channel, net), (low, high) in row.reach.items():
        level = (row.source if channel == "source" else row.gate)[net]
        low = min(low, spine_x[net])
        drawing.via(2, spine_x[net], level)
        spine_ends[net].append(level)
        drawing.rect(metal[2], low - HALF_WIRE, level - HALF_WIRE, high + HALF_WIRE, level + HALF_WIRE)

# substrate tie under everything, VDD tie over the PMOS row
tie_left = left - 0.5
drawing.pcell("ptap1", {"w": um(right - tie_left + 0.5), "l": "1u"}, tie_left, ptap_y)
drawing.via(1, spine_x["VSS"], ptap_y + 0.5, 0.2)
drawing.via(2, spine_x["VSS"], ptap_y + 0.5)
spine_ends["VSS"].append(ptap_y + 0.5)

vdd_right = p_right + 0.5
drawing.pcell("ntap1", {"w": um(vdd_right - tie_left), "l": "1u"}, tie_left, vdd_tap_y)
drawing.via(1, spine_x["VDD"], vdd_tap_y + 0.5, 0.2)
drawing.via(2, spine_x["VDD"], vdd_tap_y + 0.5)
spine_ends["VDD"].append(vdd_tap_y + 0.5)
drawing.rect("NWell", tie_left - 0.24, p_row.base - 0.31, vdd_right + 0.24, vdd_well_top)

# pair well on TAIL, with its own tie
tail_right = pair_right + 0.5
drawing.pcell("ntap1", {"w": um(tail_right - tie_left), "l": "1u"}, tie_left, tail_tap_y)
drawing.via(1, spine_x["TAIL"], tail_tap_y + 0.5, 0.2)
drawing.via(2, spine_x["TAIL"], tail_tap_y + 0.5)
spine_ends["TAIL"].append(tail_tap_y + 0.5)
drawing.rect("NWell", tie_left - 0.24, first.base - 0.31, tail_right + 0.24, tail_tap_y + 1.24)

# spines and port labels
drawing.spines(spine_x, spine_ends, PORTS)

drawing.write(OUTPUT)
