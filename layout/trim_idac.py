"""trim_idac layout: unit array with its reference diode rows and dummy ring, cascode and switch rows
below, the gm reference in a row under the switches and two over the array, one M3 spine a net."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import HALF_WIRE, DeviceRow, Drawing, resistor_pins, um  # noqa: E402

OUTPUT = globals().get("out", "build/trim_idac.gds")

# Magnitude array, top row first: a digit is a unit of that bit, '-' an inner dummy. Symmetric
# about the centre unit in both axes, so every bit's centroid is the array's centre.
MAGNITUDE = [
    "-44344-",
    "4432344",
    "3210123",
    "4432344",
    "-44344-",
]
DIODE_ROW = "B" * 7
DUMMY = "-"

# unit PCell (sg13_lv_pmos w=1u l=4u ng=1): S column at x 0.15, D column at 4.53, gate 0.34 to 4.34
UNIT_W, UNIT_L = 1.0, 4.0
UNIT_PITCH = 5.2
S_COLUMN = 0.15
D_COLUMN = 4.53
GATE_LEFT, GATE_RIGHT = 0.34, 4.34
STRIP_LOW, STRIP_HIGH = 1.18, 1.48     # poly strip over the gate ends, 0.18 above the active
STRIP_MID = 1.33
FIRST_TRACK = 0.45                      # from a row's base down to its nearest track
LEVEL = 0.5
WELL_SPACE = 1.8

TIE_CLEAR = 0.5

# spines, left to right; the array's nets nearest the array
BITS = range(5)
# A None leaves a free place. A kick on VC or on a cascode's source (D) takes tens of ns to leave the
# small bits, so both keep a place clear of the switched nets (C, T, TB) and of each other.
SPINES = (["VSS", "OUTL", "OUTR", "SUM", None] + [f"T{b}" for b in range(6)] + [f"TB{b}" for b in range(6)]
          + [f"C{b}" for b in BITS] + [None, "VC", None] + sum(([f"D{b}", None] for b in BITS), [])
          + ["NO", "DA", "DB", "GB", "GA", "RS", "IB", "REF", "VDD"])
SPINE_PITCH = 0.5
PORTS = ["VDD", "VSS", "IB", "T0", "T1", "T2", "T3", "T4", "T5", "OUTL", "OUTR"]

# periphery channels, nearest the devices first
P_BOTTOM = [f"D{b}" for b in BITS] + ["VDD"] + [f"TB{b}" for b in range(6)] + [f"C{b}" for b in BITS]
P_TOP = ["VC", None] + [f"T{b}" for b in range(6)]
N_BOTTOM = ["VSS"] + [f"TB{b}" for b in range(6)] + [f"C{b}" for b in BITS] + [None, "SUM", "OUTL", "OUTR"]
N_TOP = [f"T{b}" for b in range(6)] + [f"TB{b}" for b in range(6)]

# cascode and switches of bit b as in spice/trim_idac.py: a quarter um a unit, at least 0.5 um, in
# fingers of at most 2 um; the cascode 0.5 um long
CASCODE_L = 0.5


def switch_size(bit):
    """(finger width, fingers) of bit b's cascode and switches."""
    width = max(0.5, 0.25 * 2 ** bit)
    fingers = max(1, 2 ** bit // 8)
    return width / fingers, fingers


def grid():
    """Rows of the whole array, bottom up, each a string of column codes: dummy ring, diode rows."""
    rows = [DUMMY * 9, DUMMY + DIODE_ROW + DUMMY]
    rows += [DUMMY + row + DUMMY for row in reversed(MAGNITUDE)]
    rows += [DUMMY + DIODE_ROW + DUMMY, DUMMY * 9]
    return rows


def code_net(code):
    return "VDD" if code == DUMMY else "REF" if code == "B" else f"D{code}"


def check_counts(rows):
    """The drawn units must be the schematic's: 2**b units of bit b and 14 diode fingers."""
    text = "".join(rows)
    want = {str(b): 2 ** b for b in range(5)} | {"B": 14}
    got = {code: text.count(code) for code in want}
    if got != want:
        raise RuntimeError(f"array holds {got}, the schematic {want}")
    # every bit and the diode centred on the middle unit (rows lie symmetric, see the pitch below)
    middle = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for code in want:
        places = [(k, c) for k, row in enumerate(rows) for c, here in enumerate(row) if here == code]
        centroid = tuple(sum(axis) / len(places) for axis in zip(*places))
        if centroid != middle:
            raise RuntimeError(f"units {code} centre on {centroid}, not the array's middle {middle}")


d = Drawing("trim_idac")
reach = {}      # (net, level) -> (low x, high x) of each M2 track


def note(net, level, x):
    low, high = reach.get((net, level), (x, x))
    reach[(net, level)] = (min(low, x), max(high, x))


def leg(x, top, net, level):
    """M1 leg from a contact column down to its track, with the via onto the track."""
    d.rect("Metal1", x - 0.105, level, x + 0.105, top)
    d.via(1, x, level)
    note(net, level, x)


# ---- periphery rows ----

def depth(levels):
    return 0.6 + LEVEL * (len(levels) - 1) + HALF_WIRE


def top_edge(row):
    return max(row.gate.values()) + HALF_WIRE


spine_x = {net: k * SPINE_PITCH for k, net in enumerate(SPINES) if net}
first_device = spine_x[SPINES[-1]] + 1.5

ptap_y = 0.0
n_row = DeviceRow(d, ptap_y + 1.0 + TIE_CLEAR + depth(N_BOTTOM), N_BOTTOM, N_TOP, 2.0, x=first_device)
for bit in range(6):
    n_row.device("nmos", 0.3, 0.13, 1, "VSS", f"TB{bit}", f"T{bit}")
for bit in BITS:
    finger, fingers = switch_size(bit)
    n_row.device("nmos", finger * fingers, 0.13, fingers, f"C{bit}", "SUM", f"T{bit}")
    n_row.device("nmos", finger * fingers, 0.13, fingers, f"C{bit}", "VSS", f"TB{bit}")
n_row.device("nmos", 1.0, 0.13, 1, "SUM", "OUTL", "TB5")
n_right = n_row.device("nmos", 1.0, 0.13, 1, "SUM", "OUTR", "T5")

p_row = DeviceRow(d, top_edge(n_row) + TIE_CLEAR + depth(P_BOTTOM), P_BOTTOM, P_TOP, 2.0, x=first_device)
for bit in range(6):
    p_row.device("pmos", 0.5, 0.13, 1, "VDD", f"TB{bit}", f"T{bit}")
for bit in BITS:
    finger, fingers = switch_size(bit)
    periphery_right = p_row.device("pmos", finger * fingers, CASCODE_L, fingers, f"D{bit}", f"C{bit}", "VC")
periphery_right = max(periphery_right, n_right)
ntap_low = top_edge(p_row) + TIE_CLEAR

# ---- unit array ----

rows = grid()
check_counts(rows)
track_nets = []
for row in rows:
    nets = sorted({code_net(code) for code in row} - {"VDD"})
    track_nets.append(["VDD"] + nets)

# Row k sits one strip level, a space and its own tracks above row k-1; the pitch below row k is
# the larger of row k's and its mirror row's, so the rows lie symmetric about the centre row.
count = len(rows)
bases = [ntap_low + 1.0 + TIE_CLEAR + FIRST_TRACK + LEVEL * (len(track_nets[0]) - 1) + HALF_WIRE]
for k in range(1, count):
    tracks = max(len(track_nets[k]), len(track_nets[count - k]))
    bases.append(bases[-1] + STRIP_MID + LEVEL + LEVEL * (tracks - 1) + FIRST_TRACK)

grid_x = first_device
for k, (row, base) in enumerate(zip(rows, bases)):
    levels = {net: base - FIRST_TRACK - LEVEL * j for j, net in enumerate(track_nets[k])}
    live = [c for c, code in enumerate(row) if code != DUMMY]
    # one pSD over the row, since the units' own pSD lie closer than pSD.b allows
    d.rect("pSD", grid_x - 0.18, base - 0.3, grid_x + (len(row) - 1) * UNIT_PITCH + 4.86, base + 1.3)
    for c, code in enumerate(row):
        x0 = grid_x + c * UNIT_PITCH
        d.pcell("pmos", {"w": um(UNIT_W), "l": um(UNIT_L), "ng": "1"}, x0, base)
        leg(x0 + S_COLUMN, base + 0.3, "VDD", levels["VDD"])
        net = code_net(code)
        leg(x0 + D_COLUMN, base + 0.3, net, levels[net])
        if code == DUMMY:
            # gate stub with a contact, tied on M1 to the source column
            d.rect("GatPoly", x0 + GATE_LEFT, base + STRIP_LOW, x0 + GATE_RIGHT, base + STRIP_HIGH)
            d.rect("Cont", x0 + 0.52, base + 1.25, x0 + 0.68, base + 1.41)
            d.rect("Metal1", x0 + 0.07, base + 0.9, x0 + 0.23, base + 1.46)
            d.rect("Metal1", x0 + 0.07, base + 1.2, x0 + 0.705, base + 1.46)
    if live:
        if live != list(range(live[0], live[-1] + 1)):
            raise RuntimeError(f"row {k}: a dummy between live units would sit on the IB strip")
        # IB poly strip over the live units' gate ends, one contact at the first, M2 at strip level
        left = grid_x + live[0] * UNIT_PITCH
        right = grid_x + live[-1] * UNIT_PITCH
        d.rect("GatPoly", left + GATE_LEFT, base + STRIP_LOW, right + GATE_RIGHT, base + STRIP_HIGH)
        cx = left + 2.34
        d.rect("Cont", cx - 0.08, base + 1.25, cx + 0.08, base + 1.41)
        d.rect("Metal1", cx - 0.105, base + 1.2, cx + 0.5, base + 1.46)
        d.via(1, cx + 0.4, base + STRIP_MID)
        note("REF", base + STRIP_MID, cx + 0.4)

grid_right = grid_x + 9 * UNIT_PITCH - (UNIT_PITCH - 4.68)
right = max(grid_right, periphery_right)
ntap_high = bases[-1] + 1.0 + 0.9

# ---- gm reference ----

# NMOS and the gate resistors hang below the substrate tie, their sources and drains on tracks
# between the two; the ABBA row of XNDA (A) and XNMA (B) has its dummies wholly on DA.
REF_N_SOURCE = ["VSS", "DA", "DB", "NO", "REF", "GB", "GA", "VDD", None, "VC"]
REF_N_GATE = ["GB", "DA", "DB", "RS", "REF"]
REF_TALLEST = 4.0
n_ref = DeviceRow(d, ptap_y - TIE_CLEAR - (0.6 + LEVEL * (len(REF_N_SOURCE) - 1) + HALF_WIRE),
                  REF_N_SOURCE, REF_N_GATE, REF_TALLEST, flip=True, x=first_device)
n_ref.device("nmos", 4, 1, 1, "VSS", "GB", "GB")
n_ref.place("nmos", 4, 4, ["DA", "DA", "VSS", "DB", "VSS", "DA", "DA"], [None, "DA", "DA", "DA", "DA", None])
n_ref.device("nmos", 4, 4, 2, "DB", "VSS", "DB")
n_ref.device("nmos", 2, 4, 1, "VSS", "NO", "DB")
n_ref.device("nmos", 4, 1, 1, "NO", "REF", "RS")
n_ref.device("nmos", 2, 1, 1, "VDD", "VC", "REF")
n_ref.device("nmos", 0.8, 4, 1, "VC", "VSS", "DA")

# XRD is 16 um of rppd in two legs, as Magic reads a bend back; both stand with their pins up
RD_LENGTH, RD_BENDS, RES_W, RES_SPACE = 16.0, 1, 0.5, 0.18
rd_leg = (RD_LENGTH - RD_BENDS * (2 * RES_W + RES_SPACE)) / (RD_BENDS + 1)
res_y = n_ref.base - 0.6
rd_x = n_ref.x + 0.5
_, (ga_pin, gx_pin) = resistor_pins(d, "rppd", {"w": um(RES_W), "l": um(rd_leg), "b": str(RD_BENDS),
                                               "ps": um(RES_SPACE)}, rd_x, res_y, mirror=True)
rh_x = gx_pin.right + 1.5
_, (gb_pin, gx_top) = resistor_pins(d, "rhigh", {"w": um(RES_W), "l": um(1.3), "b": "0", "ps": um(RES_SPACE)},
                                    rh_x, res_y, mirror=True)
d.rect("Metal1", gx_pin.left, max(gx_pin.bottom, gx_top.bottom), gx_top.right, min(gx_pin.top, gx_top.top))
ga_x = ga_pin.center().x
d.rect("Metal1", ga_x - 0.105, ga_pin.bottom, ga_x + 0.105, n_ref.source["GA"])
d.via(1, ga_x, n_ref.source["GA"])
n_ref.note("source", "GA", ga_x)
gb_x = gb_pin.right + 0.5
d.rect("Metal1", gb_pin.left, gb_pin.bottom, gb_x + 0.105, gb_pin.top)
d.rect("Metal1", gb_x - 0.105, gb_pin.bottom, gb_x + 0.105, n_ref.source["GB"])
d.via(1, gb_x, n_ref.source["GB"])
n_ref.note("source", "GB", gb_x)
ref_right = gb_x + 1.0

# XMB0, XMF and the replica's tail in the VDD well over the array
P_REF_SOURCE = ["VDD", "IB", "GA", "RS"]
TAIL_FINGER = 8.0
p_ref = DeviceRow(d, ntap_high + 1.0 + TIE_CLEAR + 0.6 + LEVEL * (len(P_REF_SOURCE) - 1) + HALF_WIRE,
                  P_REF_SOURCE, ["IB"], TAIL_FINGER, x=first_device)
p_ref.device("pmos", 4, 4, 1, "VDD", "IB", "IB")
p_ref.device("pmos", 4, 4, 1, "VDD", "GA", "IB")
p_ref_right = p_ref.device("pmos", 40, 4, 5, "VDD", "RS", "IB")
vdd_well_top = p_ref.base + TAIL_FINGER + 0.31

# replica pair in its own well on RS, one row dummy A B B A dummy (A is XMRA on GA), dummies on DA
PAIR_SOURCE = ["DA", "RS", "DB"]
PAIR_FINGER = 5.0
pair_base = max(p_ref.gate["IB"] + HALF_WIRE + TIE_CLEAR + 0.6 + LEVEL * (len(PAIR_SOURCE) - 1) + HALF_WIRE,
                vdd_well_top + WELL_SPACE + 0.31)
pair = DeviceRow(d, pair_base, PAIR_SOURCE, ["GA", "GB"], PAIR_FINGER, x=first_device)
pair_right = pair.place("pmos", PAIR_FINGER, 0.5, ["DA", "DA", "RS", "DB", "RS", "DA", "DA"],
                        [None, "GA", "GB", "GB", "GA", None])
rs_tap = pair.gate["GB"] + HALF_WIRE + TIE_CLEAR

for row in (n_row, p_row, n_ref, p_ref, pair):
    for net, level, low, high in row.levels():
        note(net, level, low)
        note(net, level, high)
right = max(right, ref_right, p_ref_right, pair_right)

# ---- tracks, ties, well, spines ----

spine_ends = {net: [] for net in spine_x}
for (net, level), (low, high) in reach.items():
    low = min(low, spine_x[net])
    d.via(2, spine_x[net], level)
    spine_ends[net].append(level)
    d.rect("Metal2", low - HALF_WIRE, level - HALF_WIRE, high + HALF_WIRE, level + HALF_WIRE)

tie_left = spine_x[SPINES[0]] - 0.5
tie_length = right - tie_left + 0.5
d.pcell("ptap1", {"w": um(tie_length), "l": "1u"}, tie_left, ptap_y)
d.via(1, spine_x["VSS"], ptap_y + 0.5, 0.2)
d.via(2, spine_x["VSS"], ptap_y + 0.5)
spine_ends["VSS"].append(ptap_y + 0.5)
for y in (ntap_low, ntap_high):
    d.pcell("ntap1", {"w": um(tie_length), "l": "1u"}, tie_left, y)
    d.via(1, spine_x["VDD"], y + 0.5, 0.2)
    d.via(2, spine_x["VDD"], y + 0.5)
    spine_ends["VDD"].append(y + 0.5)
d.rect("NWell", tie_left - 0.24, p_row.base - 0.31, right + 0.74, vdd_well_top)

# RS well and its tie over the replica pair
rs_right = pair_right + 0.5
d.pcell("ntap1", {"w": um(rs_right - tie_left), "l": "1u"}, tie_left, rs_tap)
d.via(1, spine_x["RS"], rs_tap + 0.5, 0.2)
d.via(2, spine_x["RS"], rs_tap + 0.5)
spine_ends["RS"].append(rs_tap + 0.5)
d.rect("NWell", tie_left - 0.24, pair.base - 0.31, rs_right + 0.24, rs_tap + 1.24)

d.spines(spine_x, spine_ends, PORTS)

d.write(OUTPUT)
