# Pulse core layout

import os

import pya

# Copy sizes from the schematic
# MOS are (w, ng), rsil and cap_cmim (w, l); # stands for the stage, bit or element number.
SIZES = {
    "xp#": ("58.5u", 13),
    "xn#": ("39u", 13),
    "xfooter#": ("78u", 26),
    "xr#": ("0.5u", "180u"),
    "xtn#": ("2u", 1),
    "xtp#": ("2u", 1),
    "xh#p": ("1u", 1),
    "xh#n": ("0.5u", 1),
    "xcn#": ("1.2u", "1.2u"),
    "xgbp": ("4u", 2),
    "xgbn": ("2u", 1),
    "ring_decoder.x": ("0.5u", 1),
    "ring_bank.xc1": ("4.2u", "4.2u"),
    "ring_bank.xc2": ("4.35u", "4.35u"),
    "ring_bank.xc3": ("4.52u", "4.52u"),
    "ring_bank.xc4": ("4.73u", "4.73u"),
    "ring_bank.xc5": ("4.96u", "4.96u"),
    "ring_bank.xc6": ("5.19u", "5.19u"),
    "ring_bank.xc7": ("5.46u", "5.46u"),
    "ring_bank.xs1": ("3.06u", 2),
    "ring_bank.xs2": ("3.28u", 2),
    "ring_bank.xs3": ("3.56u", 2),
    "ring_bank.xs4": ("3.88u", 2),
    "ring_bank.xs5": ("4.26u", 2),
    "ring_bank.xs6": ("4.68u", 2),
    "ring_bank.xs7": ("5.18u", 2),
    "ring_bank.xk#": ("0.15u", 1, "2u"),
    "xd1p": ("4u", 2),
    "xd1n": ("2u", 1),
    "xd2p": ("12u", 6),
    "xd2n": ("6u", 3),
    "xnap": ("12u", 6),
    "xnbp": ("12u", 6),
    "xnan": ("32u", 16),
    "xnbn": ("32u", 16),
    "xep": ("48u", 16),
    "xen": ("32u", 16),
    "xrpull": ("0.5u", "70u"),
    "buffer_path.xs1p": ("9u", 3),
    "buffer_path.xs1n": ("6u", 3),
    "buffer_path.xs2p": ("36u", 12),
    "buffer_path.xs2n": ("24u", 12),
    "buffer_path.xcascode": ("48u", 24),
    "buffer_path.xamp": ("40u", 20),
    "buffer_path.xswitch": ("40u", 20),
    "buffer_path.xhold": ("7.3u", "7.3u"),
}
ELEMENTS = range(1, 8)

# Read the decoder's netlist from the schematic
# Each device is (name, drain, gate, source), in the order of the cell.
def decoder_devices(model):
    devices, inside = [], False
    for line in open("cells/ring_osc.spice"):
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "ring_decoder"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return devices
        elif inside and len(words) > 5 and words[5] == model:
            devices.append(tuple(words[:4]))
    raise SystemExit(f"pulse_core: no ring_decoder with {model} in cells/ring_osc.spice")


DECODER_NMOS = decoder_devices("sg13_lv_nmos")
DECODER_PMOS = decoder_devices("sg13_lv_pmos")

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

# Pitches and clearances of the floorplan
FINGER_PITCH = 0.51    # kit's MOS finger pitch
DEVICE_GAP = 1.0       # active to next active in a row, past the side gate contact
RAIL = 3.0             # tap rail with Metal1 and Metal2 on it
N_GAP = 0.4            # ptap rail to NMOS active
P_GAP = 0.55           # PMOS active to ntap rail
BAR = 0.28             # active edge to gate bar
CHANNEL_EDGE = 0.9     # active edge to the first or last track
TRACK = 0.6            # Metal4 track pitch
NODE_PITCH = 2.0       # Metal5 ring node track pitch, with no shield between
NODE_WIDTH = 0.2       # Metal5 ring node track width
BRIDGE = 1.64          # TopMetal1 bridge width, the kit's least
SPINE = 1.0            # Metal5 spine pitch
WIRE = 0.145           # half width of a via pad on a wire
RISER = 0.2            # Metal3 riser width
RSIL_PITCH = 0.8       # serpentine segment pitch
CAP_GAP = 0.4          # between the bottom plates of two cap_cmim
STRAP = 4.0            # edge strap width
STRAP_GAP = 0.8
BANK_PITCH = 3.6       # one bank element, switch and keeper


def um(text):
    return float(text.rstrip("u"))


def snap(value):
    return round(value / GRID) * GRID


def span(ng):
    return snap(0.3 + FINGER_PITCH * ng)


def finger(*keys):
    return max(snap(um(SIZES[key][0]) / SIZES[key][1]) for key in keys)


# Draw shapes
# Shapes on Metal2 to Metal5 carry their net, so that a short shows up before LVS does.
NET_SHAPES = {}


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(box)
    if net is not None and layer in METALS[1:5]:
        NET_SHAPES.setdefault((layer, net), pya.Region()).insert(pya.Box.from_dbox(box.transformed(pya.DCplxTrans(1000))))


def square(layer, x, y, half, net=None):
    rect(layer, x - half, y - half, x + half, y + half, net)


def hwire(layer, y, x1, x2, width, net=None):
    rect(layer, x1, y - width / 2, x2, y + width / 2, net)


def vwire(layer, x, y1, y2, width, net=None):
    rect(layer, x - width / 2, y1, x + width / 2, y2, net)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(kind, x, y, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


def via(x, y, lower, upper, net=None, half=0.195):
    """Stack cuts between two metals; the default pads meet the area rules alone, half=WIRE on wires."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        if CUTS[level] == "TopVia1":
            square("TopVia1", x, y, 0.21)
            square("Metal5", x, y, 0.31, net)
            square("TopMetal1", x, y, 0.82)
            continue
        square(CUTS[level], x, y, 0.095)
        for metal in METALS[level:level + 2]:
            square(metal, x, y, max(half, WIRE) if metal == "Metal1" else half, net)


def via_array(x1, x2, y1, y2, lower, upper, net, pitch=0.5):
    """Cuts at a fixed pitch between two metals over a box that both metals already cover."""
    columns, rows = max(1, int((x2 - x1) / pitch)), max(1, int((y2 - y1) / pitch))
    for column in range(columns):
        for row in range(rows):
            x = snap(x1 + (x2 - x1) * (column + 0.5) / columns)
            y = snap(y1 + (y2 - y1) * (row + 0.5) / rows)
            for level in range(METALS.index(lower), METALS.index(upper)):
                square(CUTS[level], x, y, 0.095)
                if METALS[level + 1] != upper:
                    square(METALS[level + 1], x, y, 0.195, net)
    return columns * rows


# Place one transistor
# Columns alternate between the two channel terminals. The gate bar is contacted beside
# the active, and each terminal gets a Metal2 strap at its own height, so a Metal3 riser
# can leave from any of its columns.

class Mos:
    def __init__(self, kind, key, x, y, nets, bars="above", rail=None, ng=None, y_rail=None):
        width, self.ng = SIZES[key][:2]
        if ng is not None:
            width, self.ng = f"{snap(um(width) / SIZES[key][1] * ng):g}u", ng
        self.finger = snap(um(width) / self.ng)
        assert self.finger >= 0.3, f"{key}: finger under 0.3 um"
        self.kind, self.nets = kind, dict(zip(("d", "g", "s"), nets))
        pcell(kind, x, y, {"w": width, "l": "0.13u", "ng": str(self.ng)})
        self.x1, self.y1 = snap(x), snap(y)
        self.x2, self.y2 = snap(x + span(self.ng)), snap(y + self.finger)
        self.cols = [snap(self.x1 + 0.15 + FINGER_PITCH * index) for index in range(self.ng + 1)]
        self.fingers = [snap(self.x1 + 0.405 + FINGER_PITCH * index) for index in range(self.ng)]
        self.terminal = {"s": self.cols[0::2], "d": self.cols[1::2]}
        self.height = {}

        # Tie the rail terminal by its columns
        for name in ("s", "d"):
            if self.nets[name] == rail:
                for x_col in self.terminal[name]:
                    vwire("Metal1", x_col, min(y_rail, self.y1 + 0.1), max(y_rail, self.y2 - 0.1), 0.16)
                self.terminal[name] = []

        # Strap each other terminal
        straps = [name for name in ("s", "d") if self.terminal[name]]
        for index, name in enumerate(straps):
            cols, net = self.terminal[name], self.nets[name]
            if self.ng == 1:
                y = snap((self.y1 + self.y2) / 2)
                for x_col in cols:
                    square("Metal1", x_col, y, WIRE)
                    square("Via1", x_col, y, 0.095)
                    rect("Metal2", x_col - WIRE, y - 0.25, x_col + WIRE, y + 0.25, net)
            else:
                share = 0.3 if index == 0 else 0.7
                y = snap(self.y1 + self.finger * (share if len(straps) == 2 else 0.5))
                for x_col in cols:
                    square("Metal1", x_col, y, WIRE)
                    square("Via1", x_col, y, 0.095)
                left, right = min(cols) - WIRE, max(cols) + WIRE
                if right - left < 0.5:
                    left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
                hwire("Metal2", y, left, right, 0.29, net)
            self.height[name] = y

        # Contact the gate beside the active
        y_bar = snap(self.y2 + BAR if bars == "above" else self.y1 - BAR)
        edge = self.y2 if bars == "above" else self.y1
        for x_finger in self.fingers:
            vwire("GatPoly", x_finger, edge, y_bar, 0.13)
        self.x_gate = snap(self.x2 + 0.45)
        hwire("GatPoly", y_bar, self.fingers[0] - 0.15, self.x_gate + 0.15, 0.3)
        square("Cont", self.x_gate, y_bar, 0.08)
        rect("Metal1", self.x_gate - 0.16, y_bar - WIRE, self.x_gate + 0.16, y_bar + WIRE)
        square("Via1", self.x_gate, y_bar, 0.095)
        rect("Metal2", self.x_gate - WIRE, y_bar - 0.25, self.x_gate + WIRE, y_bar + 0.25, self.nets["g"])
        self.y_bar = y_bar

    def pins(self, name, count=1):
        """Where risers of a terminal leave: (x, y) on its strap or gate pad."""
        if name == "g":
            return [(self.x_gate, self.y_bar)]
        cols = self.terminal[name]
        picks = [cols[round(index * (len(cols) - 1) / max(1, count - 1))] for index in range(min(count, len(cols)))]
        return [(x, self.height[name]) for x in picks]


# Place a keeper
# The PCell draws l = 2 um across x with the contacts at both ends, so the gate is
# contacted from the poly's middle.

class Keeper:
    def __init__(self, x, y, nets):
        width, _, length = SIZES["ring_bank.xk#"]
        pcell("pmos", x, y, {"w": width, "l": length, "ng": "1"})
        self.nets = dict(zip(("d", "g", "s"), nets))
        self.x1, self.y1 = snap(x), snap(y)
        self.x2, self.y2 = snap(x + 2.74), snap(y + 0.3)
        self.x_gate, self.y_bar = snap(x + 1.37), snap(y - 0.105 - 0.3)
        rect("GatPoly", self.x_gate - 0.15, self.y_bar - 0.15, self.x_gate + 0.15, y)
        square("Cont", self.x_gate, self.y_bar, 0.08)
        rect("Metal1", self.x_gate - 0.16, self.y_bar - 0.18, self.x_gate + 0.16, self.y_bar + 0.18)
        square("Via1", self.x_gate, self.y_bar, 0.095)
        rect("Metal2", self.x_gate - WIRE, self.y_bar - 0.25, self.x_gate + WIRE, self.y_bar + 0.25, self.nets["g"])
        vwire("Metal1", x + 0.15, y + 0.1, self.y2 + P_GAP + 0.2, 0.16)
        self.x_drain = snap(x + 2.59)
        y_mid = snap(y + 0.15)
        rect("Metal1", self.x_drain - WIRE, y_mid - 0.18, self.x_drain + WIRE, y_mid + 0.18)
        square("Via1", self.x_drain, y_mid, 0.095)
        rect("Metal2", self.x_drain - WIRE, y_mid - 0.25, self.x_drain + WIRE, y_mid + 0.25, self.nets["d"])
        self.y_mid = y_mid

    def pins(self, name, count=1):
        return [(self.x_gate, self.y_bar)] if name == "g" else [(self.x_drain, self.y_mid)]


# Place a band
# A band is a row of devices with their bars above, a channel of Metal4 tracks, and a row
# with their bars below. Each row sits on its own tap rail, on the far side from the channel.

class Band:
    def __init__(self, y0, lower, upper, tracks, x1, x2, lower_rail=True, upper_rail=True, spacing=None):
        self.lower_kind, lower_height = lower
        self.upper_kind, upper_height = upper
        self.y_lower_rail = snap(y0)
        gap_below = N_GAP if self.lower_kind == "nmos" else P_GAP
        gap_above = N_GAP if self.upper_kind == "nmos" else P_GAP
        self.y_lower = snap(y0 + RAIL + gap_below)
        spacing = spacing or {}
        y = snap(self.y_lower + lower_height + CHANNEL_EDGE)
        self.track = {}
        for index, net in enumerate(tracks):
            y = snap(y + (spacing.get(net, TRACK) if index else 0.0))
            self.track[net] = y
        self.y_upper = snap(y + CHANNEL_EDGE)
        self.upper_top = snap(self.y_upper + upper_height)
        self.y_upper_rail = snap(self.upper_top + gap_above)
        self.top = snap(self.y_upper_rail + RAIL)
        self.x1, self.x2 = x1, x2
        self.lower_height, self.upper_height = lower_height, upper_height
        if lower_rail:
            rail(self.lower_kind, x1, x2, self.y_lower_rail)
        if upper_rail:
            rail(self.upper_kind, x1, x2, self.y_upper_rail)
        for kind, y_bottom, y_top in ((self.lower_kind, self.y_lower, self.y_lower + lower_height),
                                      (self.upper_kind, self.y_upper, self.upper_top)):
            if kind == "pmos":
                rect("pSD", x1, y_bottom - 0.3, x2, y_top + 0.3)

    def lower_device(self, key, x, nets, rail_net, ng=None):
        return Mos(self.lower_kind, key, x, self.y_lower, nets, "above", rail_net, ng, self.y_lower_rail + RAIL - 0.2)

    def upper_device(self, key, x, nets, rail_net, ng=None):
        return Mos(self.upper_kind, key, x, self.y_upper, nets, "below", rail_net, ng, self.y_upper_rail + 0.2)


RAIL_NETS = {"nmos": "vss", "pmos": "vring"}
RAILS = []


def rail(kind, x1, x2, y, net=None):
    """Tap rail with Metal1 and Metal2 joined by a row of Via1, under every row of devices."""
    net = net or RAIL_NETS[kind]
    tap = "ptap1" if kind == "nmos" else "ntap1"
    pcell(tap, x1 + 0.3, y + RAIL / 2 - 0.5, {"w": f"{snap(x2 - x1 - 0.6):g}u", "l": "1u"})
    rect("Metal1", x1, y, x2, y + RAIL)
    rect("Metal2", x1, y, x2, y + RAIL, net)
    via_array(x1 + 0.2, x2 - 0.2, y + 0.2, y + RAIL - 0.2, "Metal1", "Metal2", net)
    if kind == "pmos":
        rect("NWell", x1, y + RAIL / 2 - 0.74, x2, y + RAIL / 2 + 0.74)
    RAILS.append((net, x1, x2, y))


def riser(net, x, y_from, y_to, y_end=None, upper="Metal4"):
    """Metal3 from a strap or pad to a Metal4 or Metal5 track, run on to y_end where a wire must match others."""
    y_end = y_to if y_end is None else y_end
    via(x, y_from, "Metal2", "Metal3", net, WIRE)
    low, high = min(y_from, y_to, y_end), max(y_from, y_to, y_end)
    vwire("Metal3", x, low - 0.1, high + 0.1, RISER, net)
    via(x, y_to, "Metal3", "Metal4", net, WIRE)
    if upper == "Metal5":
        # Widen the lone Metal4 pad of the stack to the kit's least area
        square("Metal4", x, y_to, 0.195, net)
        via(x, y_to, "Metal4", "Metal5", net, WIRE)


def connect(device, name, band, count=1, key=None, y_end=None):
    net = device.nets[name]
    for x, y in device.pins(name, count):
        riser(net, x, y, band.track[key or net], y_end)


def track(key, band, x1, x2, net=None, width=0.2, layer="Metal4"):
    hwire(layer, band.track[key], x1, x2, width, net or key)


def nwell(x1, y1, x2, y2):
    rect("NWell", x1, y1, x2, y2)


# Plan the columns
X_VSS_LEFT = 0.0
X_VRING_LEFT = STRAP + STRAP_GAP
SPINE_NETS = ["vdd", "gate", "gate_b", "enable"] + [f"on{element}" for element in ELEMENTS]
X_SPINE = {net: snap(2 * (STRAP + STRAP_GAP) + 0.6 + SPINE * index) for index, net in enumerate(SPINE_NETS)}
X_TILE0 = snap(max(X_SPINE.values()) + 1.5)
FOOTER_PARTS = 2
STAGE_ROW = 0.6 + 3 * span(13) + 2 * span(1) + 4 * 0.45 + 3 * 1.1 + 4 * DEVICE_GAP + 1.2 + 0.6
TILE = snap(max(STAGE_ROW, 2 * (span(20) + DEVICE_GAP) + 1.2, 7 * BANK_PITCH + 1.2, 26.2) + 0.6)
X_TILES = [snap(X_TILE0 + TILE * index) for index in range(3)]
X_CORE_END = snap(X_TILES[2] + TILE)
X_VRING_RIGHT = snap(X_CORE_END + 0.6)
X_VSS_RIGHT = snap(X_VRING_RIGHT + STRAP + STRAP_GAP)
X_END = snap(X_VSS_RIGHT + STRAP)
X_RAILS = (0.0, X_END)

# Plan the bands from the bottom
CONTROL_TRACKS = ["vss", "gate", "gate_b", "delay1", "delayed", "enable_b", "stack", "pull", "enable", "vdd"]
DECODER_TRACKS = (["vss", "ftrim0", "ftrim1", "ftrim2"] + [f"a{index}" for index in ELEMENTS]
                  + ["a1s1", "a1s2", "a2s1", "a3s1", "a3s2", "a5s1", "a5s2", "a6s1", "a7s1", "a7s2"]
                  + [f"on{element}" for element in ELEMENTS] + ["vring"])
BUFFER_TRACKS = ["vss", "enable", "source", "square2", "mid", "drain", "vdd"]
SQUARER_TRACKS = ["vss", "node", "square1", "square2", "vring"]
NODE_TRACKS = ["n1", "n2", "n3"]
STAGE_TRACKS = NODE_TRACKS + ["source", "feedback", "gate_b", "gate", "vdd", "vring", "vss"]
STAGE_SPACING = {"n2": NODE_PITCH, "n3": NODE_PITCH, "source": NODE_PITCH}
BANK_TRACKS = ["vss"] + [f"on{element}" for element in ELEMENTS] + ["vring"] + [f"plate{element}" for element in ELEMENTS]
HOLD = um(SIZES["buffer_path.xhold"][0])

print("pulse_core: control and decoder bands")
control = Band(0.0, ("nmos", finger("xgbn", "xd1n", "xd2n", "xnan", "xnbn", "xen")),
               ("pmos", finger("xgbp", "xd1p", "xd2p", "xnap", "xnbp", "xep")), CONTROL_TRACKS, *X_RAILS, upper_rail=False)
decoder = Band(control.top + 1.0, ("nmos", finger("ring_decoder.x")), ("pmos", finger("ring_decoder.x")), DECODER_TRACKS, *X_RAILS)
Y_HOLD = snap(decoder.top + 1.5)
buffer = Band(snap(Y_HOLD + HOLD + 2.0), ("nmos", finger("buffer_path.xswitch", "buffer_path.xamp")),
              ("nmos", finger("buffer_path.xcascode")), BUFFER_TRACKS, *X_RAILS)
squarer = Band(buffer.y_upper_rail, ("nmos", finger("buffer_path.xs1n", "buffer_path.xs2n")),
               ("pmos", finger("buffer_path.xs1p", "buffer_path.xs2p")), SQUARER_TRACKS, *X_RAILS, lower_rail=False)
stage = Band(squarer.y_upper_rail, ("pmos", finger("xp#", "xtp#", "xh#p")),
             ("nmos", finger("xn#", "xtn#", "xh#n", "xfooter#")), STAGE_TRACKS, *X_RAILS, lower_rail=False,
             spacing=STAGE_SPACING)
SEGMENTS = 24
RSIL_SEGMENT = snap(um(SIZES["xr#"][1]) / SEGMENTS)
Y_RSIL = snap(stage.top + 1.2)
bank = Band(snap(Y_RSIL + RSIL_SEGMENT + 1.5), ("nmos", finger(*[f"ring_bank.xs{element}" for element in ELEMENTS])),
            ("pmos", 0.3), BANK_TRACKS, *X_RAILS)
Y_JOGS = snap(bank.top + 0.8)
Y_CAPS = snap(Y_JOGS + TRACK * 8 + 0.6)

# Wells of the PMOS rows
nwell(X_RAILS[0], squarer.y_upper - 0.31, X_RAILS[1], stage.y_lower + stage.lower_height + 0.31)
nwell(X_RAILS[0], bank.y_upper - 0.6, X_RAILS[1], bank.y_upper_rail + RAIL)
nwell(X_RAILS[0], decoder.y_upper - 0.31, X_RAILS[1], decoder.y_upper_rail + RAIL)


# Draw one tile
# The three tiles are the same drawing. Only the track that a node riser lands on and the
# gate nets of the holders and keepers change. A node riser stops at its own Metal5 track.
# Every node has three risers of its own and two of the preceding stage's drains from each
# row, and the feedback resistor's riser runs on to the lowest node track, so the risers of
# n1, n2 and n3 add up to the same length whichever track they land on.
HOLDER_OFFSET = 1.2    # NMOS holder right of the PMOS one, so their gate risers pass
KEEPER_OFFSET = 1.0    # keeper right of its switch, so their risers pass
LANE = 1.1             # riser lane right of a gate contact
DRAIN_COLUMNS = (3, 9) # inverter drain columns that carry node risers
TG_JOG = 0.5           # transmission gate's node riser left of its source column


def tile(index):
    x0 = X_TILES[index]
    number = index + 1
    node, following = f"n{number}", f"n{number % 3 + 1}"
    source, feedback = f"source{number}", f"feedback{number}"
    node_low = stage.track[NODE_TRACKS[0]]

    def at(x):
        return snap(x0 + x)

    # Place stage inverter, transmission gate and holders
    holder_high = "gate" if number == 1 else "vdd"
    holder_low = "gate_b" if number == 2 else "vss"
    xp = stage.lower_device("xp#", at(0.6), (following, node, "vring"), "vring")
    xn = stage.upper_device("xn#", at(0.6), (following, node, source), None)
    x_feedback_lane = snap(xn.x_gate + LANE)
    x = snap(x_feedback_lane + LANE)
    xtp = stage.lower_device("xtp#", x, (feedback, "gate_b", node), None)
    xtn = stage.upper_device("xtn#", x, (feedback, "gate", node), None)
    x = snap(xtn.x2 + DEVICE_GAP)
    xhp = stage.lower_device("xh#p", x, (node, holder_high, "vring"), "vring")
    xhn = stage.upper_device("xh#n", x + HOLDER_OFFSET, (node, holder_low, "vss"), "vss")
    footers = []
    x = snap(xhn.x2 + DEVICE_GAP)
    for part in range(FOOTER_PARTS):
        footers.append(stage.upper_device("xfooter#", x, (source, "gate", "vss"), "vss", ng=SIZES["xfooter#"][1] // FOOTER_PARTS))
        x = snap(footers[-1].x2 + DEVICE_GAP)
    x_following_lane = snap(footers[-1].x_gate + LANE)
    assert x_following_lane < at(TILE - 0.6), "stage row does not fit the tile"

    # Join the stage to its channel
    # Each inverter drain takes only two risers, since its Metal2 strap already spans the
    # fingers. Their columns keep a free column between them and the source risers on
    # columns 0, 6 and 12, which would otherwise run beside them at the finger pitch.
    for device in (xp, xn):
        for column in DRAIN_COLUMNS:
            riser(following, device.cols[column], device.height["d"], stage.track[following], upper="Metal5")
        riser(node, device.x_gate, device.y_bar, stage.track[node], upper="Metal5")
    connect(xn, "s", stage, 3, "source")
    for footer in footers:
        connect(footer, "d", stage, 4, "source")
        connect(footer, "g", stage)
    # Jog the node riser of the transmission gate away from its feedback riser
    for device in (xtp, xtn):
        connect(device, "d", stage, 1, "feedback")
        connect(device, "g", stage)
        x_pin, y_pin = device.pins("s")[0]
        x_jog = snap(x_pin - TG_JOG)
        hwire("Metal2", y_pin, x_jog - WIRE, x_pin + WIRE, 0.29, node)
        riser(node, x_jog, y_pin, stage.track[node], upper="Metal5")
    for device in (xhp, xhn):
        x_pin, y_pin = device.pins("d")[0]
        riser(node, x_pin, y_pin, stage.track[node], upper="Metal5")
    riser(holder_high, xhp.x_gate, xhp.y_bar, stage.track[holder_high], stage.track["vdd"])
    riser(holder_low, xhn.x_gate, xhn.y_bar, stage.track[holder_low], stage.track["vss"])
    track("source", stage, at(0.3), at(TILE - 0.3), source)
    track("feedback", stage, at(0.3), at(TILE - 0.3), feedback)

    # Split feedback resistor
    # Straight segments keep the PCell's own l, and an even count puts both ends at the bottom.
    heads = []
    for segment in range(SEGMENTS):
        x_segment = at(0.6 + RSIL_PITCH * segment)
        pcell("rsil", x_segment, Y_RSIL, {"w": SIZES["xr#"][0], "l": f"{RSIL_SEGMENT:g}u"})
        heads.append(snap(x_segment + 0.25))
    for segment in range(SEGMENTS - 1):
        y = Y_RSIL + RSIL_SEGMENT + 0.2 if segment % 2 == 0 else Y_RSIL - 0.2
        hwire("Metal1", y, heads[segment] - 0.23, heads[segment + 1] + 0.23, 0.26)
    y_head = snap(Y_RSIL - 0.2)
    for x_head, x_lane, net, y_to, y_end, upper in ((heads[0], x_feedback_lane, feedback, stage.track["feedback"], None, "Metal4"),
                                                    (heads[-1], x_following_lane, following, stage.track[following], node_low, "Metal5")):
        square("Via1", x_head, y_head, 0.095)
        hwire("Metal2", y_head, min(x_head, x_lane) - WIRE, max(x_head, x_lane) + WIRE, 0.29, net)
        riser(net, x_lane, y_head, y_to, y_end, upper)

    # Place squarers
    s1n = squarer.lower_device("buffer_path.xs1n", at(0.6), ("square1", node, "vss"), "vss")
    s1p = squarer.upper_device("buffer_path.xs1p", at(0.6), ("square1", node, "vring"), "vring")
    x = snap(max(s1n.x_gate, s1p.x_gate) + 0.6)
    s2n = squarer.lower_device("buffer_path.xs2n", x, ("square2", "square1", "vss"), "vss")
    s2p = squarer.upper_device("buffer_path.xs2p", x, ("square2", "square1", "vring"), "vring")
    for device in (s1n, s1p, s2n, s2p):
        connect(device, "d", squarer, 3 if device.ng > 3 else 1)
        connect(device, "g", squarer, 1, "node" if device.nets["g"] == node else None)
    track("node", squarer, at(0.6), snap(max(s1n.x_gate, s1p.x_gate) + 0.3), node)
    for name in ("square1", "square2"):
        track(name, squarer, at(0.3), at(TILE - 0.3))

    # Stack switch, amplifier and cascode
    switch = buffer.lower_device("buffer_path.xswitch", at(0.6), ("source", "enable", "vss"), "vss")
    # Put the amplifier an odd number of fingers past the cascode, so their mid columns line up
    offset = FINGER_PITCH * (2 * int((switch.x2 + DEVICE_GAP - at(0.6)) / FINGER_PITCH / 2 + 0.5) + 1)
    amp = buffer.lower_device("buffer_path.xamp", snap(at(0.6) + offset), ("mid", "square2", "source"), None)
    cascode = buffer.upper_device("buffer_path.xcascode", at(0.6), ("drain", "vdd", "mid"), None)
    for device, name, count in ((switch, "d", 4), (switch, "g", 1), (amp, "s", 4), (amp, "d", 4), (amp, "g", 1),
                                (cascode, "s", 4), (cascode, "d", 4), (cascode, "g", 1)):
        connect(device, name, buffer, count)
    for name in ("source", "square2", "mid"):
        track(name, buffer, at(0.3), at(TILE - 0.3))

    # Lift square2 to the amplifier's channel
    # The second squarer's output drops past the cascode's end, where no other riser runs.
    x_lift = snap(max(cascode.x_gate, amp.x_gate, s2n.x_gate, s2p.x_gate) + LANE)
    assert x_lift < at(TILE - 0.6)
    via(x_lift, squarer.track["square2"], "Metal3", "Metal4", "square2", WIRE)
    vwire("Metal3", x_lift, buffer.track["square2"] - 0.1, squarer.track["square2"] + 0.1, RISER, "square2")
    via(x_lift, buffer.track["square2"], "Metal3", "Metal4", "square2", WIRE)

    # Hold the buffer's source
    # The plate's top drops on the switch's drain column; its bottom lands on the vss rail above.
    x_hold = at(1.2)
    pcell("cmim", x_hold, Y_HOLD, {"w": SIZES["buffer_path.xhold"][0], "l": SIZES["buffer_path.xhold"][1]})
    x_top, _ = switch.pins("d", 4)[1]
    x_top_via = snap(x_hold + HOLD + 1.6)
    y_top = snap(Y_HOLD + HOLD / 2)
    rect("TopMetal1", x_hold, Y_HOLD + 0.5, x_top_via + 0.82, Y_HOLD + HOLD - 0.5)
    via(x_top_via, y_top, "Metal4", "TopMetal1", "source")
    hwire("Metal4", y_top, x_top - 0.2, x_top_via + 0.2, 0.4, "source")
    via(x_top, y_top, "Metal3", "Metal4", "source", WIRE)
    vwire("Metal3", x_top, y_top - 0.1, switch.height["d"], RISER, "source")
    for x_bottom in (x_hold - 0.3, snap(x_hold + HOLD + 0.3)):
        vwire("Metal5", x_bottom, Y_HOLD, buffer.y_lower_rail + 1.0, 0.4, "vss")
        via(x_bottom, buffer.y_lower_rail + 1.0, "Metal2", "Metal5", "vss")

    # Place bank switches and keepers
    keepers = []
    for element in ELEMENTS:
        x = at(0.6 + BANK_PITCH * (element - 1))
        plate, code = f"plate{element}", f"on{element}"
        gate = "vring" if number == 2 else code
        switch = bank.lower_device(f"ring_bank.xs{element}", x, (plate, code, "vss"), "vss")
        keeper = Keeper(snap(x + KEEPER_OFFSET), bank.y_upper, (plate, gate, "vring"))
        connect(switch, "d", bank)
        connect(switch, "g", bank)
        x_pin, y_pin = keeper.pins("d")[0]
        riser(plate, x_pin, y_pin, bank.track[plate])
        riser(gate, keeper.x_gate, keeper.y_bar, bank.track[gate], bank.track["on1"])
        track(plate, bank, x, keeper.x_drain + 0.3)
        keepers.append(keeper)

    # Place bank plates
    # Each bottom plate drops to a jog of its own, which runs over to its keeper's drain.
    # The second row starts 1 um further in, so its drops pass the first row's.
    caps = {}
    x_sheet_end = 0.0
    y = Y_CAPS
    for row, x_start in (([1, 2, 3, 4], 2.0), ([5, 6, 7, "node"], 3.0)):
        x = at(x_start)
        height = 0
        for element in row:
            key = f"ring_bank.xc{element}" if element != "node" else "xcn#"
            side = um(SIZES[key][0])
            pcell("cmim", x + 0.6, y + 0.6, {"w": SIZES[key][0], "l": SIZES[key][1]})
            caps[element] = (x, y)
            x_sheet_end = max(x_sheet_end, x + 1.2 + side)
            x = snap(x + side + 1.2 + CAP_GAP)
            height = max(height, side + 1.2)
        y = snap(y + height + CAP_GAP)
    y_caps_top = y
    for element, (x_cap, y_cap) in caps.items():
        x_end = keepers[element - 1].x_drain if element != "node" else at(TILE - 0.6)
        x_drop, y_drop = snap(x_cap + 0.3), snap(y_cap + 0.3)
        if abs(x_drop - x_end) < 0.6:
            x_drop = snap(x_cap + 0.9)
        jog = snap(Y_JOGS + TRACK * (element if element != "node" else 0))
        net = f"plate{element}" if element != "node" else "vss"
        via(x_drop, y_drop, "Metal3", "Metal5", net)
        vwire("Metal3", x_drop, jog - 0.1, y_drop + 0.1, RISER, net)
        via(x_drop, jog, "Metal3", "Metal4", net, WIRE)
        hwire("Metal4", jog, min(x_drop, x_end) - 0.2, max(x_drop, x_end) + 0.2, 0.2, net)
        via(x_end, jog, "Metal3", "Metal4", net, WIRE)
        y_low = bank.y_upper if element != "node" else bank.track["vss"]
        vwire("Metal3", x_end, y_low - 0.1, jog + 0.1, RISER, net)
        if element == "node":
            via(x_end, bank.track["vss"], "Metal3", "Metal4", net, WIRE)
    rect("TopMetal1", at(0.3), Y_CAPS + 0.6, x_sheet_end, y_caps_top - CAP_GAP - 0.6)

    # Run the node spine
    # Narrow Metal5 joins the sheet over the bank to the squarers' input, and a TopMetal1 bridge
    # carries it over the three node tracks, landing on its own track on the way.
    x_spine = at(1.0)
    y_bridge_low = snap(stage.track[NODE_TRACKS[0]] - NODE_PITCH / 2)
    y_bridge_high = snap(stage.track[NODE_TRACKS[-1]] + NODE_PITCH / 2)
    vwire("Metal5", x_spine, squarer.track["node"] - 0.1, y_bridge_low, NODE_WIDTH, node)
    vwire("Metal5", x_spine, y_bridge_high, Y_CAPS + 1.3, NODE_WIDTH, node)
    vwire("TopMetal1", x_spine, y_bridge_low - BRIDGE / 2, y_bridge_high + BRIDGE / 2, BRIDGE)
    for y in (y_bridge_low, stage.track[node], y_bridge_high, Y_CAPS + 1.2):
        via(x_spine, y, "Metal5", "TopMetal1", node)
    via(x_spine, squarer.track["node"], "Metal4", "Metal5", node)
    return snap(y_caps_top)


for index in range(3):
    print(f"pulse_core: tile {index + 1}")
    Y_TOP = tile(index)


# Place the switch timing and driver
# Each device has a slot of its own, so risers from above and below never share a column.
# The gate inverse, delay and NAND sit on vdd in one well, and the driver on vring in its own.
print("pulse_core: control band")
CONTROL = [("xgbp", "upper", ("gate_b", "gate", "vdd")), ("xgbn", "lower", ("gate_b", "gate", "vss")),
           ("xd1p", "upper", ("delay1", "gate", "vdd")), ("xd1n", "lower", ("delay1", "gate", "vss")),
           ("xd2p", "upper", ("delayed", "delay1", "vdd")), ("xd2n", "lower", ("delayed", "delay1", "vss")),
           ("xnap", "upper", ("enable_b", "gate", "vdd")), ("xnan", "lower", ("enable_b", "gate", "stack")),
           ("xnbp", "upper", ("enable_b", "delayed", "vdd")), ("xnbn", "lower", ("stack", "delayed", "vss")),
           ("xep", "upper", ("enable", "enable_b", "vring")), ("xen", "lower", ("enable", "enable_b", "pull"))]
x = snap(X_TILE0)
devices = []
for key, row, nets in CONTROL:
    if key == "xep":
        x_vdd_well = snap(x - 0.3)
        x = snap(x + 4.0)
    place = control.upper_device if row == "upper" else control.lower_device
    rail_net = nets[2] if nets[2] in ("vdd", "vring", "vss") else None
    device = place(key, x, nets, rail_net)
    devices.append(device)
    x = snap(device.x_gate + 0.8)
ep, en = devices[-2:]
for device in devices:
    for name in ("d", "g", "s"):
        if name == "g" or device.terminal[name]:
            connect(device, name, control, 3 if name != "g" and device.ng > 3 else 1)
nwell(X_RAILS[0], control.y_upper - 0.31, x_vdd_well, control.y_upper_rail + RAIL)
nwell(snap(x_vdd_well + 3.6), control.y_upper - 0.31, X_RAILS[1], control.y_upper_rail + RAIL)
rail("pmos", X_RAILS[0], x_vdd_well, control.y_upper_rail, "vdd")
rail("pmos", snap(x_vdd_well + 3.6), X_RAILS[1], control.y_upper_rail)

# Split the driver's pull-down resistor
PULL_SEGMENTS = 10
PULL_SEGMENT = snap(um(SIZES["xrpull"][1]) / PULL_SEGMENTS)
x_pull = snap(max(ep.x_gate, en.x_gate) + 1.5)
y_pull = snap(control.y_lower + 1.6)
heads = []
for segment in range(PULL_SEGMENTS):
    pcell("rsil", x_pull + RSIL_PITCH * segment, y_pull, {"w": SIZES["xrpull"][0], "l": f"{PULL_SEGMENT:g}u"})
    heads.append(snap(x_pull + RSIL_PITCH * segment + 0.25))
for segment in range(PULL_SEGMENTS - 1):
    y = y_pull + PULL_SEGMENT + 0.2 if segment % 2 == 0 else y_pull - 0.2
    hwire("Metal1", y, heads[segment] - 0.23, heads[segment + 1] + 0.23, 0.26)
for x_head, net in ((heads[0], "pull"), (heads[-1], "vss")):
    y_head = snap(y_pull - 0.2)
    square("Via1", x_head, y_head, 0.095)
    rect("Metal2", x_head - WIRE, y_head - 0.25, x_head + WIRE, y_head + 0.25, net)
    riser(net, x_head, y_head, control.track[net])
x_control_end = snap(heads[-1] + 1.0)
for net in CONTROL_TRACKS:
    if net not in ("vss", "vdd", "gate", "gate_b", "enable"):
        track(net, control, snap(X_TILE0 - 0.3), x_control_end)

print("pulse_core: decoder band")

# Place the decoder
# NMOS below and PMOS above the channel, in the netlist's order, one device per slot.
DECODER_SLOT = 3.4
DECODER_SHIFT = 1.75   # PMOS half a slot over, so the two rows' risers interleave
x_decoder = snap(X_TILE0)
for devices_of_kind, place, shift in ((DECODER_NMOS, decoder.lower_device, 0.0), (DECODER_PMOS, decoder.upper_device, DECODER_SHIFT)):
    for slot, (name, drain, gate, source) in enumerate(devices_of_kind):
        rail_net = "vss" if place == decoder.lower_device else "vring"
        device = place("ring_decoder.x", snap(x_decoder + DECODER_SLOT * slot + shift), (drain, gate, source), rail_net)
        for terminal in ("d", "g", "s"):
            if terminal == "g" or device.terminal[terminal]:
                connect(device, terminal, decoder)
x_decoder_end = snap(x_decoder + DECODER_SLOT * len(DECODER_NMOS) + DECODER_SHIFT)
for net in DECODER_TRACKS:
    if net not in ("vss", "vring") and not net.startswith("on"):
        track(net, decoder, snap(x_decoder - 0.6), x_decoder_end)

# Run global tracks from their spines
for band, nets in ((control, ["gate", "gate_b", "enable", "vdd"]), (decoder, [f"on{element}" for element in ELEMENTS]),
                   (buffer, ["enable", "drain", "vdd"]), (stage, ["gate", "gate_b", "vdd"]),
                   (bank, [f"on{element}" for element in ELEMENTS])):
    for net in nets:
        x_end = x_control_end if band is control else (x_decoder_end if band is decoder else X_CORE_END)
        if net not in X_SPINE:
            track(net, band, X_TILES[0] + 0.3, x_end)
            continue
        track(net, band, X_SPINE[net] - 0.3, x_end)
        via(X_SPINE[net], band.track[net], "Metal4", "Metal5", net)
for net, x_spine in X_SPINE.items():
    bands = [band for band in (control, decoder, buffer, stage, bank) if net in band.track]
    low = min(band.track[net] for band in bands)
    high = max(band.track[net] for band in bands)
    vwire("Metal5", x_spine, low - 0.3, high + 0.3, 0.4, net)

# Tie the vdd rail of the control band to its spine
via(X_SPINE["vdd"], control.y_upper_rail + RAIL / 2, "Metal2", "Metal5", "vdd")

# Run the node tracks
# Every node track has the same length, on Metal5 at a wide pitch and with no shields.
for key in NODE_TRACKS:
    track(key, stage, X_TILES[0] + 0.3, X_CORE_END - 0.3, width=NODE_WIDTH, layer="Metal5")

# Draw the supply straps
# Metal3 straps run up both sides, and every tap rail and every vss or vring track lands on
# its own strap through a cut array, so vring and vss enter each tile from both ends. The
# extraction holds no resistance, so the drop is sized here from the kit's typical figures
# for the burst's 3.9 mA, taken whole on each rail that feeds the ring:
#   rail: Metal1 (0.110 ohm/sq) under Metal2 (0.088 ohm/sq), both 3 um wide, 16.3 mohm/um;
#     117 um between the vring straps and 127 um between the vss straps, loaded evenly and fed
#     from both ends, drops I r L / 8 = 0.93 mV (vring) and 1.01 mV (vss) at the middle tile
#   cuts: 35 Via2 of 9 ohm where a rail meets a strap, 0.26 ohm, carry half the current each,
#     0.50 mV
#   strap: the ports are labelled on each strap at the height of the ring's rails, so no strap
#     length is in the path
# That is 1.43 mV on vring and 1.51 mV on vss from either strap to the middle of the ring.
for x_strap, net in ((X_VSS_LEFT, "vss"), (X_VRING_LEFT, "vring"), (X_VRING_RIGHT, "vring"), (X_VSS_RIGHT, "vss")):
    rect("Metal3", x_strap, 0.0, x_strap + STRAP, Y_TOP, net)
    for rail_net, x1, x2, y in RAILS:
        if rail_net == net and x1 <= x_strap and x2 >= x_strap + STRAP:
            via_array(x_strap + 0.2, x_strap + STRAP - 0.2, y + 0.2, y + RAIL - 0.2, "Metal2", "Metal3", net)
    for band in (control, decoder, buffer, squarer, stage, bank):
        for key, y in band.track.items():
            if key.startswith(net):
                hwire("Metal4", y, X_RAILS[0], X_RAILS[1], 0.2, net)
                for x_cut in (x_strap + 0.6, x_strap + STRAP / 2, x_strap + STRAP - 0.6):
                    via(x_cut, y, "Metal3", "Metal4", net, WIRE)

# Label ports
label("Metal5", "gate", X_SPINE["gate"], control.track["gate"])
for bit in range(3):
    label("Metal4", f"ftrim{bit}", x_decoder - 0.3, decoder.track[f"ftrim{bit}"])
label("Metal4", "drain", X_CORE_END - 0.5, buffer.track["drain"])
for x_strap in (X_VRING_LEFT, X_VRING_RIGHT):
    label("Metal3", "vring", x_strap + STRAP / 2, squarer.y_upper_rail + RAIL / 2)
label("Metal5", "vdd", X_SPINE["vdd"], buffer.track["vdd"])
for x_strap in (X_VSS_LEFT, X_VSS_RIGHT):
    label("Metal3", "vss", x_strap + STRAP / 2, stage.y_upper_rail + RAIL / 2)


# Check nets on the upper metals
# Two nets closer than the kit's spacing are a short or a DRC error; list them before writing.
def short_report():
    found = []
    for metal in METALS[1:5]:
        nets = {net: region.merged() for (layer, net), region in NET_SHAPES.items() if layer == metal}
        for net, region in nets.items():
            grown = region.sized(205)
            for other, other_region in nets.items():
                if other > net and not (grown & other_region).is_empty():
                    box = (grown & other_region).bbox()
                    found.append(f"{metal}: {net} and {other} near ({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f})")
    return found


problems = short_report()
for line in problems[:40]:
    print(f"pulse_core: {line}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"pulse_core: {box.width():.2f} x {box.height():.2f} um, tile {TILE:.2f} um, {len(problems)} spacing conflicts, wrote {OUTPUT}")
