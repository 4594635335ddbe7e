# Pulse core layout

import os
import re

import pya

# Copy sizes from the schematic
# MOS are (w, ng), rsil and cap_cmim (w, l); # stands for the stage or bit number.
SIZES = {
    "xp#": ("30u", 10),
    "xn#": ("20u", 10),
    "xfooter#": ("40u", 20),
    "xr#": ("0.5u", "280u"),
    "xtn#": ("2u", 1),
    "xtp#": ("2u", 1),
    "xh#p": ("1u", 1),
    "xh#n": ("0.5u", 1),
    "xcn#": ("1.2u", "1.2u"),
    "xgbp": ("4u", 2),
    "xgbn": ("2u", 1),
    "xcb#p": ("1u", 1),
    "xcb#n": ("0.5u", 1),
    "xcn#p": ("1u", 1),
    "xcn#n": ("0.5u", 1),
    "xc#p": ("1u", 1),
    "xc#n": ("0.5u", 1),
    "ring_bank_high.xs1": ("2u", 1),
    "ring_bank_high.xs2": ("4u", 2),
    "ring_bank_high.xs4": ("8u", 4),
    "ring_bank_low.xs1": ("1u", 1),
    "ring_bank_low.xs2": ("2u", 1),
    "ring_bank_low.xs4": ("4u", 2),
    "ring_bank.xc": ("4.1u", "4.1u"),
    "xs1p": ("9u", 3),
    "xs1n": ("6u", 3),
    "xs2p": ("36u", 12),
    "xs2n": ("24u", 12),
    "xamp": ("48u", 24),
    "xswitch": ("48u", 24),
    "xd1p": ("1u", 1),
    "xd1n": ("0.5u", 1),
    "xd2p": ("4u", 2),
    "xd2n": ("2u", 1),
    "xnap": ("12u", 6),
    "xnbp": ("12u", 6),
    "xnan": ("16u", 8),
    "xnbn": ("16u", 8),
    "xep": ("48u", 16),
    "xen": ("32u", 16),
}

DELAY_STAGES = sorted({int(match) for match in re.findall(r"xd(\d+)p", " ".join(SIZES))})
OUTPUT = "build/layout/pulse_core.gds"
GRID = 0.005

# Stop early without the kit's PCells
# KLayout finds library SG13_dev only through KLAYOUT_PATH, and create_cell then returns None.
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("pulse_core: library SG13_dev not found, set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pulse_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def um(text):
    return float(text.rstrip("u"))


def snap(value):
    return round(value / GRID) * GRID


def finger(key):
    width, ng = SIZES[key]
    return snap(um(width) / ng)


def span(ng):
    """Active width of a transistor with ng fingers at the kit's 0.51 um pitch."""
    return snap(0.3 + 0.51 * ng)


# Draw shapes

def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(box)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def hwire(layer, y, x1, x2, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(kind, x, y, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


WIRE = 0.145


def via(x, y, lower, upper, half=0.195):
    """Stack cuts between two metals; the default pads meet the area rules alone, half=WIRE on wires."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        if CUTS[level] == "TopVia1":
            square("TopVia1", x, y, 0.21)
            square("Metal5", x, y, 0.31)
            square("TopMetal1", x, y, 0.82)
            continue
        square(CUTS[level], x, y, 0.095)
        for metal in METALS[level:level + 2]:
            square(metal, x, y, max(half, WIRE) if metal == "Metal1" else half)


def contact(x, y, pad=True):
    square("Cont", x, y, 0.08)
    square("GatPoly", x, y, 0.15)
    if pad:
        square("Metal1", x, y, WIRE)


def gate_tap(x, y):
    """Via1 from a gate strip to a Metal2 riser."""
    rect("Metal1", x - 0.16, y - WIRE, x + 0.16, y + WIRE)
    square("Via1", x, y, 0.095)
    rect("Metal2", x - WIRE, y - 0.25, x + WIRE, y + 0.25)


def column_via(x, y):
    square("Metal1", x, y, WIRE)
    square("Via1", x, y, 0.095)


# Place transistors

def shapes_of(cell, layer):
    found, iterator = [], cell.begin_shapes_rec(LAYER[layer])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


class Mos:
    """One kit transistor, with its columns and fingers read back from the PCell."""

    def __init__(self, kind, key, x, y=None, top_edge=None, ng=None):
        width, self.ng = SIZES[key]
        self.finger = finger(key)
        assert self.finger >= 0.3 or abs(self.finger * 100 - round(self.finger * 100)) < 1e-6, f"{key}: the PCell breaks this finger"
        if ng is not None:
            width, self.ng = f"{snap(self.finger * ng):g}u", ng
        y = top_edge - self.finger if y is None else y
        cell = pcell(kind, x, y, {"w": width, "l": "0.13u", "ng": str(self.ng)})
        self.x1, self.y1, self.y2 = snap(x), snap(y), snap(y + self.finger)
        metal = [box for box in shapes_of(cell, "Metal1") if abs(box.height() - self.finger) < 0.01]
        self.cols = sorted({snap(self.x1 + box.center().x) for box in metal})
        self.fingers = sorted({snap(self.x1 + box.center().x) for box in shapes_of(cell, "GatPoly")})
        self.x2 = snap(self.x1 + span(self.ng))
        assert len(self.cols) == self.ng + 1 and len(self.fingers) == self.ng, key
        assert abs(self.cols[-1] + 0.15 - self.x2) < 0.01, key

    @property
    def even(self):
        return self.cols[0::2]

    @property
    def odd(self):
        return self.cols[1::2]

    def mid(self):
        return snap((self.y1 + self.y2) / 2)

    def extend(self, cols, y):
        """Metal1 columns from the active edge out to y."""
        edge = self.y2 if y > self.y2 else self.y1
        for x in cols:
            vwire("Metal1", x, edge, y, 0.16)

    def strap(self, cols, x_end=None, y=None, width=0.29):
        """Via1 on each column and a Metal2 strap across them, out to x_end."""
        y = self.mid() if y is None else y
        for x in cols:
            column_via(x, y)
        xs = list(cols) + ([x_end] if x_end is not None else [])
        left, right = min(xs) - WIRE, max(xs) + WIRE
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        hwire("Metal2", y, left, right, width)

    def bar(self, y, ends=False):
        """Poly bar joining the fingers at y, contacted at every finger, or only right of the
        active when columns cross the bar."""
        edge = self.y2 if y > self.y2 else self.y1
        for x in self.fingers:
            vwire("GatPoly", x, edge, y, 0.13)
        points = [snap(self.x2 + 0.45)] if ends else self.fingers
        hwire("GatPoly", y, self.fingers[0] - 0.15, max(points) + 0.15, 0.3)
        for x in points:
            contact(x, y, pad=ends)
        if not ends:
            hwire("Metal1", y, points[0] - 0.13, points[-1] + 0.13, 0.16)
        return points[-1]


def inverter(p, n, y_mid, x_in, x_out, y_p_rail, y_n_rail):
    """Join a PMOS and an NMOS as an inverter: common gate strip tapped at x_in, output riser at x_out."""
    p.bar(y_mid)
    n.bar(y_mid)
    hwire("Metal1", y_mid, min(x_in, p.fingers[0]), max(x_in, p.fingers[0]), 0.16)
    gate_tap(x_in, y_mid)
    p.extend(p.even, y_p_rail)
    n.extend(n.even, y_n_rail)
    p.strap(p.odd, x_out)
    n.strap(n.odd, x_out)
    vwire("Metal2", x_out, n.mid() - WIRE, p.mid() + WIRE, 0.2)


# Place taps

RAIL = 0.6
RING = 1.0


def rail(kind, x1, x2, y, height=RAIL):
    """Substrate or well tap strip under a Metal1 rail."""
    pcell(kind, x1, y, {"w": f"{snap(x2 - x1):g}u", "l": f"{snap(height):g}u"})
    rect("Metal1", x1, y, x2, y + height)


def via_row(x1, x2, y, lower, upper, pitch=0.6, half=0.195):
    count = max(1, int((x2 - x1) / pitch))
    for index in range(count):
        via(snap(x1 + (x2 - x1) * (index + 0.5) / count), y, lower, upper, half)


# Plan one tile in x
# A tile holds one ring stage, its trim bank and its buffer path.

RISERS_A = [0.3, 0.8, 1.3]
X_HOLD = 1.75
X_TG = X_HOLD + 1.3
X_SPINE = X_TG + 0.15
X_FEEDBACK = X_TG + 0.66
RISERS_B = [X_TG + 1.25, X_TG + 1.75]
X_INV = X_TG + 2.25
X_OUT = X_INV + span(max(SIZES["xp#"][1], SIZES["xn#"][1])) + 0.35
X_FOOT = 0.6
X_FOOT_GATE = X_FOOT + span(SIZES["xfooter#"][1]) + 0.45
X_SPINE_LOW = 0.45
X_SQ1 = 0.95
X_SQ1_OUT = X_SQ1 + span(max(SIZES["xs1p"][1], SIZES["xs1n"][1])) + 0.2
X_SQ2 = X_SQ1_OUT + 0.5
X_SQ2_OUT = X_SQ2 + span(max(SIZES["xs2p"][1], SIZES["xs2n"][1])) + 0.2
UNIT_W, UNIT_L = (um(value) for value in SIZES["ring_bank.xc"])
NODE_W, NODE_L = (um(value) for value in SIZES["xcn#"])
CAP_STEP = snap(UNIT_W + 0.6)
BANK_W = CAP_STEP + UNIT_W
BITS = [max(SIZES[f"ring_bank_{kind}.xs{1 << bit}"][1] for kind in ("high", "low")) for bit in range(3)]
X_SWITCHES = [snap(1.4 + sum(span(ng) + 1.6 for ng in BITS[:bit])) for bit in range(3)]
TILE = snap(max(X_OUT + 0.6, X_FOOT_GATE + 0.55, X_SQ2_OUT + 0.6, BANK_W + 0.08 + 1.7, X_SWITCHES[2] + span(BITS[2]) + 0.6) + 0.005)

X_CAP = snap((TILE - BANK_W) / 2)
X_SHEET = snap(min(X_CAP - 0.04, X_SPINE - 0.82))
X_SHEET_END = snap(max(X_CAP + BANK_W + 0.04, X_SPINE + 0.82))
assert TILE - (X_SHEET_END - X_SHEET) >= 1.64

# Fold amplifier and switch
# They split into two stacked parts when one row would not fit the tile.
X_BUFFER = 0.6
AMP_NG = SIZES["xamp"][1]
PARTS = 1 if X_BUFFER + span(AMP_NG) + 0.85 < X_SQ2_OUT - 0.3 else 2
AMP_PARTS = [AMP_NG // PARTS + (index < AMP_NG % PARTS) for index in range(PARTS)]
SWITCH_NG = SIZES["xswitch"][1]
SWITCH_PARTS = [SWITCH_NG // PARTS + (index < SWITCH_NG % PARTS) for index in range(PARTS)]
X_BUFFER_END = X_BUFFER + span(max(AMP_PARTS + SWITCH_PARTS))
X_DRAIN = snap(X_BUFFER + span(AMP_PARTS[0]) / 2)
assert X_BUFFER_END + 0.85 < X_SQ2_OUT, "amplifier parts do not fit the tile"

# Plan rows from the bottom

BAR_GAP = 0.7
STACK_GAP = 0.6
N_GAP = 0.4
P_GAP = 0.55
GAP = 1.4

f_switch, f_amp = finger("xswitch"), finger("xamp")
Y_SWITCH = [RING + BAR_GAP]
Y_AMP = [Y_SWITCH[0] + f_switch + STACK_GAP]
if PARTS == 2:
    Y_AMP.append(snap(Y_AMP[0] + f_amp + 0.56))
    Y_SWITCH.append(snap(Y_AMP[1] + f_amp + STACK_GAP))
    Y_RAIL_B1 = Y_SWITCH[1] + f_switch + BAR_GAP
else:
    Y_RAIL_B1 = Y_AMP[0] + f_amp + BAR_GAP
# Clear the NAND row's well tap, since the buffer rows reach over it
Y_NAND_TOP = RING + N_GAP + max(finger("xnan"), finger("xnbn")) + GAP + max(finger("xnap"), finger("xnbp")) + P_GAP + RAIL + 0.24
Y_RAIL_B1 = snap(max(Y_RAIL_B1, Y_NAND_TOP + 0.5))
Y_ENABLE = snap(Y_SWITCH[0] + f_switch / 2)
Y_SQN_TOP = Y_RAIL_B1 + RAIL + N_GAP + max(finger("xs1n"), finger("xs2n"), finger("xen"))
Y_SQP = Y_SQN_TOP + GAP
Y_SQ_MID = snap(Y_SQN_TOP + GAP / 2)
Y_RAIL_B2 = Y_SQP + max(finger("xs1p"), finger("xs2p"), finger("xep")) + P_GAP
Y_RAIL_S0 = snap(Y_RAIL_B2 + RAIL + 0.24 + 0.5)
Y_JOG = snap(Y_RAIL_S0 - 0.37)
Y_FOOT = Y_RAIL_S0 + RAIL + BAR_GAP
Y_GATE_TRACKS = {"gate": snap(Y_FOOT - 0.45), "gate_b": snap(Y_FOOT + 0.2), "vdd": snap(Y_FOOT + 0.85)}
Y_SOURCE = snap(Y_FOOT + finger("xfooter#") + 0.45)
Y_STN_TOP = Y_FOOT + finger("xfooter#") + 0.9 + max(finger("xn#"), finger("xtn#"), finger("xh#n"))
Y_STP = Y_STN_TOP + GAP
Y_RAIL_S1 = Y_STP + max(finger("xp#"), finger("xtp#"), finger("xh#p")) + P_GAP
CHANNEL = ["vss", "n1", "vss", "n2", "vss", "n3", "vss"]
PITCH_TRACK = 1.15
Y_TRACK = [snap(Y_RAIL_S1 + RAIL + 0.24 + 0.6 + PITCH_TRACK * index) for index in range(len(CHANNEL))]
Y_STACK = snap(Y_TRACK[-1] + 0.8)
SEGMENTS = 2 * int((TILE - 1.2) / 0.7 / 2 + 0.5)
while (SEGMENTS - 1) * 0.7 + 0.85 > TILE - 0.35:
    SEGMENTS -= 2
RSIL_L = snap(um(SIZES["xr#"][1]) / SEGMENTS)
Y_RSIL = snap(Y_STACK + 0.82 + 0.6 + 0.53)
Y_RAIL_SW = snap(Y_RSIL + RSIL_L + 0.53 + 0.45)
Y_SW = Y_RAIL_SW + RAIL + P_GAP
CODES = ["code0_b", "code1_b", "code2_b", "code0", "code1", "code2"]
Y_CODE = {name: snap(Y_SW + 2.0 + 0.28 + 0.7 + 0.6 * index) for index, name in enumerate(CODES)}
Y_BANK = snap(Y_RSIL + 0.8)
Y_PLATES = {"plate4": Y_BANK, "plate2": snap(Y_BANK + CAP_STEP + UNIT_L + 1.8)}
Y_PLATES["plate1"] = snap(Y_PLATES["plate2"] + UNIT_L + 1.8)
Y_BANK_TOP = Y_PLATES["plate1"] + UNIT_L + 1.2
Y_TOP_RING = snap(max(Y_CODE["code2"] + 0.65, Y_BANK_TOP + 1.0))

# Plan the logic column

X_COLUMN = RING + 0.75
X_VDD = X_COLUMN + 0.2
X_GATE = X_COLUMN + 0.75
X_ENABLE_B = X_GATE + 0.55
X_DRIVER = X_ENABLE_B + 0.5
X_NAND_A = X_ENABLE_B + 0.45
X_NAND_B = X_NAND_A + span(max(SIZES["xnap"][1], SIZES["xnan"][1])) + 0.8
X_DELAYED = snap(X_NAND_B + span(max(SIZES["xnbp"][1], SIZES["xnbn"][1])) + 0.3)
X_NAND_END = X_DELAYED + 0.4
X_DELAY_END = snap(X_GATE + 0.4 + span(max(SIZES["xgbp"][1], SIZES["xgbn"][1])) + 0.2
                   + sum(0.5 + span(max(SIZES[f"xd{stage}p"][1], SIZES[f"xd{stage}n"][1])) + 0.2 for stage in DELAY_STAGES) + 0.4)
X_CODE = X_GATE
CODE_PITCH = snap(0.45 + span(max(SIZES["xcn#p"][1], SIZES["xcn#n"][1])) + 0.7 + span(max(SIZES["xc#p"][1], SIZES["xc#n"][1])) + 0.2 + 0.5)
X_CODE_END = snap(X_CODE + 3 * CODE_PITCH - 0.1)
X_ENABLE = snap(max(X_DRIVER + span(max(SIZES["xep"][1], SIZES["xen"][1])) + 0.2, X_NAND_END + 0.35))
X0 = snap(max(X_ENABLE + 0.5 - X_BUFFER + 0.3, X_NAND_END + 0.3 + 0.24 + 1.0 - X_BUFFER + 0.1,
               X_DELAY_END + 0.3 + 1.8 + 0.3 + 0.1, X_CODE_END + 0.2))
X_TILES = [snap(X0 + TILE * index) for index in range(3)]
X_END = X_TILES[2] + TILE
X_STRAP = X_END + 0.9
X_RING = X_END + 2.6


# Draw one tile

def tile(index):
    x0 = X_TILES[index]
    stage = index + 1
    node, following = f"n{stage}", f"n{stage % 3 + 1}"
    high = stage != 2

    def at(x):
        return snap(x0 + x)

    # Place stage inverter
    p = Mos("pmos", "xp#", at(X_INV), Y_STP)
    n = Mos("nmos", "xn#", at(X_INV), top_edge=Y_STN_TOP)
    y_mid = snap((Y_STN_TOP + Y_STP) / 2)
    inverter(p, n, y_mid, at(X_SPINE), at(X_OUT), Y_RAIL_S1 + 0.1, Y_SOURCE)

    # Place footer
    # Its vss columns cross the gate bar, so the bar is contacted beside the active only.
    footer = Mos("nmos", "xfooter#", at(X_FOOT), Y_FOOT)
    footer.extend(footer.even, Y_SOURCE + 0.15)
    footer.extend(footer.odd, Y_RAIL_S0 + RAIL - 0.1)
    y_bar = snap(Y_FOOT - 0.28)
    x_gate = footer.bar(y_bar, ends=True)
    gate_tap(x_gate, y_bar)
    vwire("Metal2", x_gate, y_bar, Y_GATE_TRACKS["gate"], 0.29)
    via(x_gate, Y_GATE_TRACKS["gate"], "Metal2", "Metal3", WIRE)
    hwire("Metal1", Y_SOURCE, footer.cols[0] - 0.08, max(footer.cols[-1], n.cols[-1]) + 0.08, 0.3)

    # Place transmission gate
    tp = Mos("pmos", "xtp#", at(X_TG), Y_STP)
    tn = Mos("nmos", "xtn#", at(X_TG), top_edge=Y_STN_TOP)
    y_upper, y_lower = snap(Y_STP - 0.28), snap(Y_STN_TOP + 0.28)
    for device, y, x_riser, net in ((tp, y_upper, RISERS_B[0], "gate_b"), (tn, y_lower, RISERS_B[1], "gate")):
        device.bar(y)
        hwire("Metal1", y, device.fingers[0], at(x_riser), 0.16)
        gate_tap(at(x_riser), y)
        vwire("Metal2", at(x_riser), Y_GATE_TRACKS[net] - WIRE, y, 0.2)
        via(at(x_riser), Y_GATE_TRACKS[net], "Metal2", "Metal3", WIRE)
        for x in device.cols:
            column_via(x, device.mid())

    # Place holders
    # Every node gets both holders for equal load; only their gate nets differ.
    hp = Mos("pmos", "xh#p", at(X_HOLD), Y_STP)
    hn = Mos("nmos", "xh#n", at(X_HOLD), top_edge=Y_STN_TOP)
    y_floor = Y_RAIL_S0 + RAIL / 2
    for device, y, x_riser in ((hp, y_upper, RISERS_A[0]), (hn, y_lower, RISERS_A[1])):
        device.bar(y)
        hwire("Metal1", y, at(x_riser), device.fingers[0], 0.16)
        gate_tap(at(x_riser), y)
        vwire("Metal2", at(x_riser), y_floor, y, 0.2)
    rect("pSD", hp.x1 - 0.18, Y_STP - 0.3, tp.x2 + 0.18, hp.y2 + 0.3)
    hp.extend(hp.cols[:1], Y_RAIL_S1 + 0.1)
    hwire("Metal1", snap(Y_STP + 0.5), hp.cols[1] - 0.08, tp.cols[0] + 0.08, 0.3)
    hwire("Metal1", snap(Y_STN_TOP - 0.25), hn.cols[1] - 0.08, tn.cols[0] + 0.08, 0.3)
    column_via(hn.cols[0], hn.mid())
    hwire("Metal2", hn.mid(), at(RISERS_A[2]) - WIRE, hn.cols[0] + WIRE, 0.29)
    vwire("Metal2", at(RISERS_A[2]), y_floor, hn.mid(), 0.2)
    via(at(RISERS_A[2]), y_floor, "Metal1", "Metal2", WIRE)
    via(at(RISERS_A[0]), Y_GATE_TRACKS["gate" if stage == 1 else "vdd"], "Metal2", "Metal3", WIRE)
    if stage == 2:
        via(at(RISERS_A[1]), Y_GATE_TRACKS["gate_b"], "Metal2", "Metal3", WIRE)
    else:
        via(at(RISERS_A[1]), y_floor, "Metal1", "Metal2", WIRE)

    # Split feedback resistor
    # Straight segments keep the PCell's own l, and an even count puts both ends at the bottom.
    heads = []
    for segment in range(SEGMENTS):
        x = at(0.35 + 0.7 * segment)
        pcell("rsil", x, Y_RSIL, {"w": SIZES["xr#"][0], "l": f"{RSIL_L:g}u"})
        heads.append(x + 0.25)
    for segment in range(SEGMENTS - 1):
        y = Y_RSIL + RSIL_L + 0.2 if segment % 2 == 0 else Y_RSIL - 0.2
        hwire("Metal1", y, heads[segment] - 0.23, heads[segment + 1] + 0.23, 0.26)
    y_head = Y_RSIL - 0.2
    for x in (heads[0], heads[-1]):
        square("Via1", x, y_head, 0.095)
    for x_head, x_riser in ((heads[0], at(X_FEEDBACK)), (heads[-1], at(X_OUT))):
        hwire("Metal2", y_head, min(x_head, x_riser) - WIRE, max(x_head, x_riser) + WIRE, 0.29)
    vwire("Metal2", at(X_FEEDBACK), tn.mid() - WIRE, y_head, 0.2)

    # Run node wires
    # The input spine goes from the top plate through the channel down to the squarer, and
    # the output riser up through the channel to the resistor, both in every tile alike.
    vwire("Metal2", at(X_SPINE), Y_JOG - 0.1, Y_STACK + 0.2, 0.2)
    hwire("Metal2", Y_JOG, at(X_SPINE_LOW) - 0.1, at(X_SPINE) + 0.1, 0.2)
    vwire("Metal2", at(X_SPINE_LOW), Y_SQ_MID, Y_JOG + 0.1, 0.2)
    vwire("Metal2", at(X_OUT), n.mid() - WIRE, y_head + WIRE, 0.29)
    via(at(X_SPINE), Y_TRACK[CHANNEL.index(node)], "Metal2", "Metal3", WIRE)
    via(at(X_OUT), Y_TRACK[CHANNEL.index(following)], "Metal2", "Metal3", WIRE)

    # Place trim bank
    x_cap = at(X_CAP)
    groups = {"plate4": (Y_PLATES["plate4"], 2, 2), "plate2": (Y_PLATES["plate2"], 1, 2), "plate1": (Y_PLATES["plate1"], 1, 1)}
    plate_top = {}
    for plate, (y_plate, rows, columns) in groups.items():
        for row in range(rows):
            for column in range(columns):
                pcell("cmim", x_cap + column * CAP_STEP, y_plate + 0.6 + row * CAP_STEP,
                      {"w": SIZES["ring_bank.xc"][0], "l": SIZES["ring_bank.xc"][1]})
        rect("Metal5", x_cap - 0.6, y_plate, x_cap + (columns - 1) * CAP_STEP + UNIT_W + 0.6, y_plate + (rows - 1) * CAP_STEP + UNIT_L + 1.2)
        plate_top[plate] = y_plate + (rows - 1) * CAP_STEP + UNIT_L + 1.2
    y_trim = groups["plate1"][0]
    x_trim = snap(x_cap + CAP_STEP + 1.2)
    pcell("cmim", x_trim, y_trim + 0.6, {"w": SIZES["xcn#"][0], "l": SIZES["xcn#"][1]})
    rect("Metal5", x_trim - 0.6, y_trim, x_trim + NODE_W + 0.6, y_trim + NODE_L + 1.2)
    rect("TopMetal1", at(X_SHEET), Y_BANK + 0.56, at(X_SHEET_END), plate_top["plate1"] - 0.56)
    via(at(X_SPINE), Y_STACK, "Metal2", "TopMetal1")
    rect("TopMetal1", at(X_SPINE) - 0.82, Y_STACK - 0.82, at(X_SPINE) + 0.82, Y_BANK + 1.0)
    bank = "ring_bank_high" if high else "ring_bank_low"
    odd_counts = [(SIZES[f"{bank}.xs{1 << bit}"][1] + 1) // 2 for bit in range(3)]
    x_plates = [at(x + 0.15 + 0.51 * (2 * (count // 2) + 1)) for x, count in zip(X_SWITCHES, odd_counts)]
    x_trim_vss = max((snap(x_trim - 0.35), snap(x_trim + NODE_W + 0.35)),
                     key=lambda x: min(abs(x - plate) for plate in x_plates))
    via(x_trim_vss, y_trim + 0.3, "Metal4", "Metal5")
    vwire("Metal4", x_trim_vss, y_trim + 0.3, Y_TOP_RING + RING / 2, 0.4)
    via(x_trim_vss, Y_TOP_RING + RING / 2, "Metal1", "Metal4")

    # Place bank switches
    kind = "pmos" if high else "nmos"
    codes = CODES[:3] if high else CODES[3:]
    rail("ntap1" if high else "ptap1", at(0.5), at(TILE - 0.5), Y_RAIL_SW)
    if high:
        rect("NWell", at(0.2), Y_RAIL_SW - 0.3, at(TILE - 0.2), Y_SW + 2.0 + 0.31)
        via_row(at(0.6), at(TILE - 0.6), Y_RAIL_SW + RAIL / 2, "Metal1", "Metal3", pitch=1.5)
    else:
        x_tie = at(TILE - 1.0)
        via(x_tie, Y_RAIL_SW + RAIL / 2, "Metal1", "Metal2", WIRE)
        vwire("Metal2", x_tie, Y_RAIL_SW + RAIL / 2, Y_TOP_RING + RING / 2, 0.3)
        via(x_tie, Y_TOP_RING + RING / 2, "Metal1", "Metal2", WIRE)
    for bit, (plate, x) in enumerate(zip(["plate1", "plate2", "plate4"], X_SWITCHES)):
        switch = Mos(kind, f"{bank}.xs{1 << bit}", at(x), Y_SW)
        switch.extend(switch.even, Y_RAIL_SW + RAIL - 0.1)
        x_stack = switch.odd[len(switch.odd) // 2]
        assert x_stack == x_plates[bit]
        switch.strap(switch.odd)
        via(x_stack, switch.mid(), "Metal2", "Metal4")
        vwire("Metal4", x_stack, min(plate_top[plate] - 0.3, switch.mid()) - 0.2, max(plate_top[plate] - 0.3, switch.mid()) + 0.2, 0.4)
        via(x_stack, plate_top[plate] - 0.3, "Metal4", "Metal5")
        y_gate = snap(switch.y2 + 0.28)
        switch.bar(y_gate)
        x_gate = snap(switch.x1 - 0.45)
        hwire("Metal1", y_gate, x_gate, switch.fingers[0], 0.16)
        gate_tap(x_gate, y_gate)
        vwire("Metal2", x_gate, y_gate, Y_CODE[codes[bit]], 0.2)
        via(x_gate, Y_CODE[codes[bit]], "Metal2", "Metal3", WIRE)

    # Place squarers
    s1p = Mos("pmos", "xs1p", at(X_SQ1), Y_SQP)
    s1n = Mos("nmos", "xs1n", at(X_SQ1), top_edge=Y_SQN_TOP)
    s2p = Mos("pmos", "xs2p", at(X_SQ2), Y_SQP)
    s2n = Mos("nmos", "xs2n", at(X_SQ2), top_edge=Y_SQN_TOP)
    inverter(s1p, s1n, Y_SQ_MID, at(X_SPINE_LOW), at(X_SQ1_OUT), Y_RAIL_B2 + 0.1, Y_RAIL_B1 + RAIL - 0.1)
    inverter(s2p, s2n, Y_SQ_MID, at(X_SQ1_OUT), at(X_SQ2_OUT), Y_RAIL_B2 + 0.1, Y_RAIL_B1 + RAIL - 0.1)
    rect("pSD", s1p.x1 - 0.18, Y_SQP - 0.3, s2p.x2 + 0.18, Y_SQP + max(s1p.finger, s2p.finger) + 0.3)

    # Stack amplifier on switch
    # A second part is mirrored above the first around one shared gate bar.
    amps = [Mos("nmos", "xamp", at(X_BUFFER), Y_AMP[part], ng=AMP_PARTS[part]) for part in range(PARTS)]
    switches = [Mos("nmos", "xswitch", at(X_BUFFER), Y_SWITCH[part], ng=SWITCH_PARTS[part]) for part in range(PARTS)]
    y_amp_bar = snap(amps[0].y2 + 0.28)
    for amp in amps:
        amp.bar(y_amp_bar)
        amp.strap(amp.odd, width=0.4)
    hwire("Metal1", y_amp_bar, amps[0].fingers[-1], at(X_SQ2_OUT), 0.16)
    gate_tap(at(X_SQ2_OUT), y_amp_bar)
    vwire("Metal2", at(X_SQ2_OUT), y_amp_bar, s2n.mid(), 0.2)
    vwire("Metal2", at(X_DRAIN), RING / 2, amps[-1].mid() + 0.2, 0.6)
    via(at(X_DRAIN), RING / 2, "Metal2", "Metal3", WIRE)
    y_links = []
    for part, (amp, switch) in enumerate(zip(amps, switches)):
        below = part == 0
        amp.extend(amp.even, switch.y2 if below else switch.y1)
        switch.extend(switch.even, amp.y1 if below else amp.y2)
        y_link = snap((switch.y2 + amp.y1) / 2 if below else (amp.y2 + switch.y1) / 2)
        hwire("Metal1", y_link, at(X_BUFFER) - 0.38, max(amp.even[-1], switch.even[-1]) + 0.08, 0.24)
        y_links.append(y_link)
        switch.extend(switch.odd, RING - 0.1 if below else Y_RAIL_B1 + 0.1)
        y_switch_bar = snap(switch.y1 - 0.28 if below else switch.y2 + 0.28)
        x_gate = switch.bar(y_switch_bar, ends=True)
        gate_tap(x_gate, y_switch_bar)
        vwire("Metal2", x_gate, y_switch_bar, Y_ENABLE, 0.29)
        via(x_gate, Y_ENABLE, "Metal2", "Metal3", WIRE)
    vwire("Metal1", at(X_BUFFER) - 0.3, y_links[0] - 0.12, y_links[-1] + 0.12, 0.16)


for index in range(3):
    print(f"pulse_core: tile {index + 1}")
    tile(index)
print("pulse_core: logic column and tracks")

# Draw shared rails and wells
rail("ptap1", X_DRIVER - 0.1, X_RING, Y_RAIL_B1)
rail("ntap1", X_DRIVER - 0.1, X_END + 1.5, Y_RAIL_B2)
rail("ptap1", X_TILES[0], X_RING, Y_RAIL_S0)
rail("ntap1", X_TILES[0], X_END + 1.5, Y_RAIL_S1)
rect("NWell", X_DRIVER - 0.41, Y_SQP - 0.41, X_END + 1.8, Y_RAIL_B2 + RAIL + 0.24)
rect("NWell", X_TILES[0] - 0.3, Y_STP - 0.41, X_END + 1.8, Y_RAIL_S1 + RAIL + 0.24)

# Place switch driver
ep = Mos("pmos", "xep", X_DRIVER, Y_SQP)
en = Mos("nmos", "xen", X_DRIVER, top_edge=Y_SQN_TOP)
inverter(ep, en, Y_SQ_MID, X_ENABLE_B, X_ENABLE, Y_RAIL_B2 + 0.1, Y_RAIL_B1 + RAIL - 0.1)
vwire("Metal2", X_ENABLE, Y_ENABLE, ep.mid(), 0.2)
via(X_ENABLE, Y_ENABLE, "Metal2", "Metal3", WIRE)


class Row:
    """Logic row: NMOS on a vss rail, gate strips in the gap, PMOS under a well tap rail."""

    def __init__(self, y_vss, n_height, p_height, x2, own_rail=True):
        self.y_vss_top = snap(y_vss + (RAIL if own_rail else RING))
        if own_rail:
            rail("ptap1", RING, x2, y_vss)
        self.n_top = snap(self.y_vss_top + N_GAP + n_height)
        self.p_bottom = snap(self.n_top + GAP)
        self.mid = snap(self.n_top + GAP / 2)
        self.y_vdd = snap(self.p_bottom + p_height + P_GAP)
        rail("ntap1", X_COLUMN, x2, self.y_vdd)
        rect("NWell", X_COLUMN - 0.3, self.p_bottom - 0.41, x2 + 0.3, self.y_vdd + RAIL + 0.24)
        rect("pSD", X_COLUMN, self.p_bottom - 0.3, x2, self.p_bottom + p_height + 0.3)

    def inverter(self, x, p_key, n_key, x_in):
        p = Mos("pmos", p_key, x, self.p_bottom)
        n = Mos("nmos", n_key, x, top_edge=self.n_top)
        x_out = snap(x + span(max(p.ng, n.ng)) + 0.2)
        inverter(p, n, self.mid, x_in, x_out, self.y_vdd + 0.1, self.y_vss_top - 0.1)
        return x_out


def heights(*keys):
    return max(finger(key) for key in keys)


# Place NAND on the bottom ring
nand = Row(0.0, heights("xnan", "xnbn"), heights("xnap", "xnbp"), X_NAND_END, own_rail=False)
nap, nan = Mos("pmos", "xnap", X_NAND_A, nand.p_bottom), Mos("nmos", "xnan", X_NAND_A, top_edge=nand.n_top)
nbp, nbn = Mos("pmos", "xnbp", X_NAND_B, nand.p_bottom), Mos("nmos", "xnbn", X_NAND_B, top_edge=nand.n_top)
for device in (nap, nan, nbp, nbn):
    device.bar(nand.mid)
hwire("Metal1", nand.mid, X_GATE, nap.fingers[0], 0.16)
gate_tap(X_GATE, nand.mid)
hwire("Metal1", nand.mid, nbp.fingers[-1], X_DELAYED, 0.16)
gate_tap(X_DELAYED, nand.mid)
nap.extend(nap.even, nand.y_vdd + 0.1)
nbp.extend(nbp.even, nand.y_vdd + 0.1)
nbn.extend(nbn.even, RING - 0.1)
y_stack, y_enable_b = snap(nan.y1 + 0.45), snap(nan.y2 - 0.45)
for x in nap.odd + nbp.odd:
    column_via(x, nap.mid())
hwire("Metal2", nap.mid(), X_ENABLE_B - WIRE, nbp.odd[-1] + WIRE, 0.29)
nan.strap(nan.odd, X_ENABLE_B, y=y_enable_b)
for x in nan.even + nbn.odd:
    column_via(x, y_stack)
hwire("Metal2", y_stack, nan.even[0] - WIRE, nbn.odd[-1] + WIRE, 0.29)
vwire("Metal2", X_ENABLE_B, y_enable_b - WIRE, Y_SQ_MID, 0.2)

# Place gate inverse and switch delay
delay_row = Row(snap(Y_RAIL_B2 + RAIL + 0.8), heights("xgbn", *[f"xd{stage}n" for stage in DELAY_STAGES]),
                heights("xgbp", *[f"xd{stage}p" for stage in DELAY_STAGES]), X_DELAY_END)
x_gate_b = delay_row.inverter(X_GATE + 0.4, "xgbp", "xgbn", X_GATE)
x_in, x = X_GATE, x_gate_b + 0.5
for stage in DELAY_STAGES:
    x_in = delay_row.inverter(x, f"xd{stage}p", f"xd{stage}n", x_in)
    x = x_in + 0.5

# Drop delayed to the NAND
# Metal4 crosses the driver and the gate tracks without a via.
via(x_in, delay_row.mid, "Metal2", "Metal4")
hwire("Metal4", delay_row.mid, min(x_in, X_DELAYED) - 0.2, max(x_in, X_DELAYED) + 0.2, 0.4)
vwire("Metal4", X_DELAYED, nand.mid, delay_row.mid, 0.4)
via(X_DELAYED, nand.mid, "Metal2", "Metal4")

# Join column to gate tracks
vwire("Metal2", X_GATE, nand.mid, max(Y_GATE_TRACKS["gate"], delay_row.mid) + WIRE, 0.2)
via(X_GATE, Y_GATE_TRACKS["gate"], "Metal2", "Metal3", WIRE)
vwire("Metal2", x_gate_b, min(delay_row.mid, Y_GATE_TRACKS["gate_b"]) - WIRE, max(delay_row.mid, Y_GATE_TRACKS["gate_b"]) + WIRE, 0.2)
via(x_gate_b, Y_GATE_TRACKS["gate_b"], "Metal2", "Metal3", WIRE)

# Place code buffers
# ftrim feeds a vdd pair for the low bank's switches and a vring inverter for the high banks'.
code_row = Row(Y_RSIL, heights("xcn#n", "xc#n"), heights("xcn#p", "xc#p"), X_CODE_END)
code_b_row = Row(snap(code_row.y_vdd + RAIL + 0.8), heights("xcb#n"), heights("xcb#p"), X_CODE_END)
for bit in range(3):
    x = X_CODE + CODE_PITCH * bit
    label("Metal2", f"ftrim{bit}", x, code_row.mid)
    x_code_n = code_row.inverter(x + 0.45, f"xcn#p", f"xcn#n", x)
    x_code = code_row.inverter(x_code_n + 0.5, "xc#p", "xc#n", x_code_n)
    x_code_b = code_b_row.inverter(x + 0.45, "xcb#p", "xcb#n", x)
    vwire("Metal2", x, code_row.mid, code_b_row.mid, 0.2)
    for net, x_net, row in ((f"code{bit}_b", x_code_b, code_b_row), (f"code{bit}", x_code, code_row)):
        vwire("Metal2", x_net, row.mid, Y_CODE[net] + WIRE, 0.2)
        via(x_net, Y_CODE[net], "Metal2", "Metal3", WIRE)
x_code_tie = snap((x_code_b + x_code) / 2)

# Feed the vring row from the switch row's strap
vwire("Metal2", X_VDD, code_b_row.y_vdd + RAIL / 2, Y_RAIL_SW + RAIL / 2, 0.3)
via(X_VDD, code_b_row.y_vdd + RAIL / 2, "Metal1", "Metal2", WIRE)
via(X_VDD, Y_RAIL_SW + RAIL / 2, "Metal2", "Metal3", WIRE)

# Join vdd rails
vwire("Metal2", X_VDD, nand.y_vdd, code_row.y_vdd + RAIL, 0.3)
for row in (nand, delay_row, code_row):
    via(X_VDD, row.y_vdd + RAIL / 2, "Metal1", "Metal2", WIRE)
via(X_VDD, Y_GATE_TRACKS["vdd"], "Metal2", "Metal3", WIRE)

# Draw node tracks between shields
x_first, x_last = X_TILES[0] + X_SPINE - 0.2, X_TILES[2] + X_OUT + 0.2
for index, net in enumerate(CHANNEL):
    if net == "vss":
        hwire("Metal3", Y_TRACK[index], x_first - 0.3, X_RING + 0.5, 0.2)
        via(X_RING + 0.5, Y_TRACK[index], "Metal1", "Metal3")
    else:
        hwire("Metal3", Y_TRACK[index], x_first, x_last, 0.3)

# Flank outer banks with dummy plates
# A vss top plate beside each outer bank gives every node's plate a neighbour at the same
# spacing on both sides. The left one is tied between two code risers.
y_plate_bottom, y_plate_top = Y_BANK + 0.56, Y_BANK_TOP - 0.56
for x_dummy, x_tie, y_tie in ((X_TILES[0] + X_SHEET_END - TILE - 1.64, x_code_tie, code_b_row.y_vss_top - RAIL / 2),
                              (X_END + X_SHEET, X_RING + 0.18, snap((y_plate_bottom + y_plate_top) / 2))):
    rect("TopMetal1", x_dummy, y_plate_bottom, x_dummy + 1.64, y_plate_top)
    via(x_tie, y_tie, "Metal1", "TopMetal1")

# Draw signal tracks and drain
x_track = {"gate": X_GATE - 0.15, "gate_b": x_gate_b - 0.15, "vdd": X_VDD - 0.15}
for net, y in Y_GATE_TRACKS.items():
    hwire("Metal3", y, x_track[net], X_END, 0.3)
hwire("Metal3", Y_ENABLE, X_ENABLE - 0.15, X_END, 0.3)
for net, y in Y_CODE.items():
    hwire("Metal3", y, X_COLUMN, X_END, 0.3)
hwire("Metal3", RING / 2, X_TILES[0] + X_DRAIN - 0.5, X_TILES[2] + X_DRAIN + 0.5, 0.8)

# Draw vring strap and substrate ring
vwire("Metal2", X_STRAP, Y_RAIL_B2 - 0.2, Y_RAIL_SW + RAIL, 1.2)
for y in (Y_RAIL_B2, Y_RAIL_S1):
    via_row(X_STRAP - 0.4, X_STRAP + 0.4, y + RAIL / 2, "Metal1", "Metal2", pitch=0.4, half=WIRE)
hwire("Metal3", Y_RAIL_SW + RAIL / 2, X_VDD - 0.2, X_STRAP + 0.5, 0.4)
via_row(X_STRAP - 0.4, X_STRAP + 0.4, Y_RAIL_SW + RAIL / 2, "Metal2", "Metal3", pitch=0.4, half=WIRE)
rail("ptap1", 0.0, X_RING + RING, 0.0, RING)
rail("ptap1", 0.0, X_RING + RING, Y_TOP_RING, RING)
for x in (0.0, X_RING):
    pcell("ptap1", x, RING + 0.3, {"w": f"{RING:g}u", "l": f"{snap(Y_TOP_RING - RING - 0.6):g}u"})
    rect("Metal1", x, RING, x + RING, Y_TOP_RING)
    rect("pSD", x - 0.03, -0.03, x + RING + 0.03, Y_TOP_RING + RING + 0.03)

# Label ports
label("Metal3", "gate", X_GATE, Y_GATE_TRACKS["gate"])
label("Metal3", "drain", X_TILES[1] + X_DRAIN, RING / 2)
label("Metal2", "vring", X_STRAP, Y_RAIL_S1 + RAIL / 2)
label("Metal2", "vdd", X_VDD, Y_GATE_TRACKS["vdd"] - 1.0)
label("Metal1", "vss", X_RING + RING / 2, Y_TOP_RING / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"pulse_core: {box.width():.2f} x {box.height():.2f} um, tile {TILE:.2f} um, "
      f"{SEGMENTS} rsil segments of {RSIL_L:g} um, amplifier in {PARTS} part(s), wrote {OUTPUT}")
