# ----------------------------------------------------------------------------
# llapso_core.py: drawn layout of the two-stage oscillator core
# ----------------------------------------------------------------------------
import os

import pya

# ============================================================================
# Device sizes (um), as in the cells' netlists
# ============================================================================

# name          kind    w      l     ng
MOS = {
    "XMN":   ("nmos", 4.0,  0.13, 2),
    "XMP":   ("pmos", 8.0,  0.13, 4),
    "XRN":   ("nmos", 0.5,  0.25, 1),
    "XRP":   ("pmos", 1.0,  0.25, 1),
    "XS0N":  ("nmos", 1.0,  0.13, 1),
    "XS0P":  ("pmos", 2.0,  0.13, 1),
    "XS1N":  ("nmos", 2.0,  0.13, 2),
    "XS1P":  ("pmos", 4.0,  0.13, 2),
    "XS2N":  ("nmos", 4.0,  0.13, 4),
    "XS2P":  ("pmos", 8.0,  0.13, 4),
    "XMIN":  ("nmos", 0.5,  0.13, 1),
    "XMIP":  ("pmos", 1.0,  0.13, 1),
    "XMKX":  ("nmos", 1.0,  0.13, 1),
    "XMKXP": ("pmos", 2.0,  0.13, 1),
    "XMKI":  ("nmos", 0.3,  0.13, 1),
    "XMKIP": ("pmos", 0.3,  0.13, 1),
    "XMSN":  ("nmos", 1.0,  0.13, 1),
    "XMSP":  ("pmos", 2.0,  0.13, 1),
    "XMH":   ("pmos", 20.0, 0.13, 8),
}

# name   w      l      (cap_cmim, top plate first in the netlist)
CAP = {
    "XCN": (4.0,  4.0),
    "XC":  (5.25, 5.25),
    "XC0": (2.62, 2.62),
    "XC1": (2.62, 5.24),
    "XC2": (5.24, 5.24),
}

RHIGH_W, RHIGH_L = 0.5, 20.0

# ============================================================================
# Floorplan (um); stage coordinates grow away from the axis
# ============================================================================

STAGE_X0 = 2.6                  # inner edge of a stage from the axis
RAIL_VSS = (0.0, 0.8)
RAIL_VDD = (15.4, 16.2)
NMOS_Y   = 1.5                  # bottom of NMOS active
PMOS_Y   = 12.4                 # bottom of PMOS active
NWELL_Y  = (11.65, 16.6)
TRACK_Y0, TRACK_PITCH = 4.8, 0.55
RHIGH_X  = 1.48                 # GN end of the bias resistor body

# channel tracks on Metal2, bottom to top
TRACKS = ["GN", "NBIAS", "KICK", "TRIM0", "TRIM1", "TRIM2", "VDDC|T0N", "VGN|T1N",
          "T2N", "IN", "VGP", "OUT", "KICK_N"]

# columns: x of NMOS and PMOS active, devices, and the net of each strip group
# (even strips, odd strips) and gate; "rail" ties a group to its rail
COLUMNS = [
    (1.0,   "XMN",  ("rail", "OUT"),  "GN",     "XMP",  ("VDDC", "OUT"), "IN"),
    (4.34,  "XRN",  ("IN", "OUT"),    "VGN",    "XRP",  ("IN", "OUT"),   "VGP"),
    (6.27,  "XMKI", ("rail", "IN"),   "kick_n", "XMKIP", ("rail", "IN"), "kick_p"),
    (8.08,  "XMKX", ("rail", "OUT"),  "xkick_n", "XMKXP", ("rail", "OUT"), "xkick_p"),
    (9.89,  "XS0N", ("OUT", "M0"),    "TRIM0",  "XS0P", ("OUT", "M0"),   "T0N"),
    (11.70, "XS1N", ("OUT", "M1"),    "TRIM1",  "XS1P", ("OUT", "M1"),   "T1N"),
    (14.02, "XS2N", ("OUT", "M2"),    "TRIM2",  "XS2P", ("OUT", "M2"),   "T2N"),
    (17.36, "XMIN", ("rail", "T0N"),  "TRIM0",  "XMIP", ("rail", "T0N"), "TRIM0"),
    (19.17, "XMIN", ("rail", "T1N"),  "TRIM1",  "XMIP", ("rail", "T1N"), "TRIM1"),
    (20.98, "XMIN", ("rail", "T2N"),  "TRIM2",  "XMIP", ("rail", "T2N"), "TRIM2"),
]

# kick and dummy gates: stage A holds the XA kick and the INA clamp, stage B
# the XB kick and the INB clamp, each with the other's device as a dummy
KICK_GATES = {
    "A": {"kick_n": "VSS",  "kick_p": "KICK_N", "xkick_n": "KICK", "xkick_p": "VDD"},
    "B": {"kick_n": "KICK", "kick_p": "VDD",    "xkick_n": "VSS",  "xkick_p": "KICK_N"},
}

# capacitor Metal5 plates, lower left corner; C's plate also carries the
# landing of the trim plates
CAP_AT = {
    "XCN": (0.4, 1.0),
    "XC0": (6.2, 1.0),
    "XC1": (10.62, 1.0),
    "XC2": (15.04, 1.0),
    "XC":  (4.4, 8.25),
}
NEXT_LANDING = (8.0, 5.9, 9.9, 8.25)
CROSS_Y = {"A": 9.25, "B": 8.4}

# ============================================================================
# Layers and rules
# ============================================================================

L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
     "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
     "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
     "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS   = ["via1", "via2", "via3", "via4"]
VIA, WIRE, EXT = 0.19, 0.2, 0.145
PAD_LONG, PAD_SHORT = 0.52, 0.29
PAD_VERTICAL = {"metal1": True, "metal2": True, "metal3": True, "metal4": False, "metal5": False}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("llapso_core")
layer = {name: layout.layer(*ln) for name, ln in L.items()}


def grid(value):
    return round(value / 0.005) * 0.005


# ============================================================================
# Drawing, in global or mirrored stage coordinates
# ============================================================================

class Frame:
    def __init__(self, sign=1, x0=0.0):
        self.sign, self.x0 = sign, x0

    def x(self, x):
        return grid(self.sign * (self.x0 + x))

    def box(self, name, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        top.shapes(layer[name]).insert(pya.DBox(xa, grid(y1), xb, grid(y2)))

    def trans(self, x, y, rotation=pya.DTrans.R0):
        mirror = pya.DTrans.M90 if self.sign < 0 else pya.DTrans.R0
        return mirror * pya.DTrans(self.x0 + x, y) * rotation

    def pcell(self, name, params, x, y, rotation=pya.DTrans.R0):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans(x, y, rotation)))
        return cell

    def hwire(self, name, x1, x2, y, width=WIRE):
        x1, x2 = sorted((x1, x2))
        self.box(name, x1 - EXT, y - width / 2, x2 + EXT, y + width / 2)

    def vwire(self, name, x, y1, y2, width=WIRE):
        y1, y2 = sorted((y1, y2))
        self.box(name, x - width / 2, y1 - EXT, x + width / 2, y2 + EXT)

    def pad(self, name, x, y, vertical=None):
        vertical = PAD_VERTICAL[name] if vertical is None else vertical
        dx, dy = (PAD_SHORT, PAD_LONG) if vertical else (PAD_LONG, PAD_SHORT)
        self.box(name, x - dx / 2, y - dy / 2, x + dx / 2, y + dy / 2)

    def via(self, name, x, y, size=VIA):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high, pads=None):
        """Vias from metal low to metal high (1 to 5), with pads on the levels between."""
        for level in range(low, high):
            self.via(VIAS[level - 1], x, y)
        for level in range(low, high + 1):
            if pads is None and low < level < high or pads and level in pads:
                self.pad(METALS[level - 1], x, y)

    def label(self, name, text, x, y):
        number = L[name][0]
        top.shapes(layout.layer(number, 25)).insert(pya.DText(text, self.x(x), grid(y)))


AXIS = Frame()


def track_y(net):
    for row, names in enumerate(TRACKS):
        if net in names.split("|"):
            return TRACK_Y0 + row * TRACK_PITCH
    raise KeyError(net)


# ============================================================================
# Transistors
# ============================================================================

def mos(frame, name, x, y, gate_side, gate_x=None):
    """A transistor with its active's lower left at (x, y) and the gate bar on one side.
    Returns strip centres, active span and the gate contact."""
    kind, w, l, ng = MOS[name]
    finger = w / ng
    frame.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    pitch = l + 0.38
    strips = [grid(x + 0.15 + i * pitch) for i in range(ng + 1)]
    width = ng * pitch + 0.30
    fingers = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]
    gate_x = x - 0.45 if gate_x is None else gate_x
    if gate_side == "top":
        bar = (y + finger + 0.18, y + finger + 0.52)
        gate_y = y + finger + 0.36
    else:
        bar = (y - 0.52, y - 0.18)
        gate_y = y - 0.36
    frame.box("gatpoly", min(gate_x - 0.15, fingers[0][0]), bar[0], max(gate_x + 0.15, fingers[-1][1]), bar[1])
    frame.via("cont", gate_x, gate_y, 0.16)
    frame.box("metal1", gate_x - 0.145, gate_y - 0.17, gate_x + 0.145, gate_y + 0.17)
    return {"strips": strips, "y": (y, y + finger), "gate": (gate_x, gate_y), "ng": ng, "x": (x, x + width)}


def strip_pad(frame, x, y):
    frame.box("metal1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    frame.via("via1", x, y)


def connect_groups(frame, device, nets, rail_y):
    """Ties each strip group to its rail or to a Metal2 bar; returns {net: (x, y) for Metal3}."""
    strips, (y0, y1) = device["strips"], device["y"]
    groups = [(nets[0], strips[0::2]), (nets[1], strips[1::2])]
    free = [(net, xs) for net, xs in groups if net != "rail"]
    if device["ng"] == 1:
        rows = [(y0 + y1) / 2] * len(free)
    elif len(free) == 1:
        rows = [(y0 + y1) / 2]
    else:
        rows = [y0 + (y1 - y0) / 4, y0 + 3 * (y1 - y0) / 4]
    ends = {}
    for net, xs in groups:
        if net == "rail":
            for sx in xs:
                frame.box("metal1", sx - 0.08, min(y0, rail_y), sx + 0.08, max(y1, rail_y))
    for (net, xs), y in zip(free, rows):
        for sx in xs:
            strip_pad(frame, sx, y)
        if device["ng"] == 1:
            frame.pad("metal2", xs[0], y, vertical=True)
        else:
            frame.box("metal2", min(xs) - 0.26, y - 0.145, max(xs) + 0.26, y + 0.145)
        ends[net] = (xs[0], y)
    return ends


def gate_to(frame, device, net, rail_y=None):
    """Gate to a channel track through Metal3, or to a rail on Metal1."""
    gx, gy = device["gate"]
    if rail_y is not None:
        frame.box("metal1", gx - 0.1, min(gy, rail_y), gx + 0.1, max(gy, rail_y))
        return None
    frame.stack(gx, gy, 1, 3)
    return gx, gy


# ============================================================================
# Stage
# ============================================================================

def draw_stage(side):
    frame = Frame(-1 if side == "A" else 1, STAGE_X0)
    vertical = {}            # x: [(y, net)] of Metal3 ends

    def reach(x, y, net):
        vertical.setdefault(x, []).append((y, net))

    for x, nname, nnets, ngate, pname, pnets, pgate in COLUMNS:
        nmos = mos(frame, nname, x, NMOS_Y, "top")
        pmos = mos(frame, pname, x, PMOS_Y, "bottom")
        for net, (sx, sy) in connect_groups(frame, nmos, nnets, RAIL_VSS[1]).items():
            frame.via("via2", sx, sy)
            reach(sx, sy, net)
        for net, (sx, sy) in connect_groups(frame, pmos, pnets, RAIL_VDD[0]).items():
            frame.via("via2", sx, sy)
            reach(sx, sy, net)
        for device, gate, rail in ((nmos, ngate, RAIL_VSS[1]), (pmos, pgate, RAIL_VDD[0])):
            net = KICK_GATES[side].get(gate, gate)
            if net in ("VSS", "VDD"):
                gate_to(frame, device, net, rail)
            else:
                gx, gy = gate_to(frame, device, net)
                reach(gx, gy, net)

    # bias resistor in the channel, GN end inward
    frame.pcell("rhigh", {"w": f"{RHIGH_W}u", "l": f"{RHIGH_L}u", "b": "0"},
                RHIGH_X, track_y("GN") + RHIGH_W / 2, pya.DTrans.R270)
    gn_end, nbias_end = RHIGH_X - 0.28, RHIGH_X + RHIGH_L + 0.28
    frame.via("via1", gn_end, track_y("GN"))
    frame.via("via1", nbias_end, track_y("GN"))
    frame.vwire("metal2", nbias_end, track_y("GN"), track_y("NBIAS"))

    # capacitors
    plates, tops = {}, {}
    for name, (w, l) in CAP.items():
        mx, my = CAP_AT[name]
        cell = frame.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, mx + 0.6, my + 0.6)
        plates[name] = (mx, my, mx + w + 1.2, my + l + 1.2)
        plate = cell.dbbox_per_layer(layer["topmetal1"])
        tops[name] = (mx + 0.6 + plate.left, my + 0.6 + plate.bottom, mx + 0.6 + plate.right, my + 0.6 + plate.top)
    frame.box("metal5", *NEXT_LANDING)

    # bottom plates down to Metal3
    xcn_in = 2.42
    frame.stack(xcn_in, track_y("GN"), 2, 5)
    frame.via("via2", xcn_in, track_y("GN"))
    for name, net in (("XC0", "M0"), ("XC1", "M1"), ("XC2", "M2")):
        mx = [x for x, ys in vertical.items() if any(n == net for _, n in ys)][0]
        px = min(max(mx, plates[name][0] + 0.4), plates[name][2] - 0.4)
        frame.via("via4", px, 3.0)
        frame.pad("metal4", px, 3.0)
        frame.hwire("metal4", px, mx, 3.0)
        frame.via("via3", mx, 3.0)

    # top plates out through TopMetal1
    def top_exit(x1, y1, x2, y2, vx, vy):
        frame.box("topmetal1", x1, y1, x2, y2)
        frame.via("topvia1", vx, vy, 0.42)
        frame.box("metal5", vx - 0.31, vy - 0.31, vx + 0.31, vy + 0.31)

    top_exit(1.6, 5.0, 3.24, 10.38, xcn_in, track_y("IN"))
    frame.stack(xcn_in, track_y("IN"), 3, 5)
    frame.via("via2", xcn_in, track_y("IN"))
    out_x, out_y = 11.85, 11.0
    top_exit(9.5, 10.18, 12.48, 11.82, out_x, out_y)
    frame.stack(out_x, out_y, 3, 5)

    # trim plates joined, landed on C's bottom plate
    frame.box("topmetal1", tops["XC0"][0], 3.0, tops["XC0"][2], 7.13)
    frame.box("topmetal1", 7.67, 4.82, 16.5, 6.46)
    frame.box("topvia1", 8.28, 6.29, 8.70, 6.71)

    # crossing to the other stage's input
    cross = CROSS_Y[side]
    frame.via("via4", 4.8, cross)
    frame.via("via3", -2 * STAGE_X0 - xcn_in, cross)

    # Metal3 verticals and Metal2 tracks
    spans = {}
    for x, ends in vertical.items():
        nets = {}
        for y, net in ends:
            nets.setdefault(net, []).append(y)
        for net, ys in nets.items():
            ty = track_y(net) if net not in ("M0", "M1", "M2") else None
            ys = ys + ([ty] if ty is not None else [])
            frame.vwire("metal3", x, min(ys), max(ys))
            if ty is not None:
                frame.via("via2", x, ty)
                spans.setdefault(net, []).append(x)
    spans["GN"] += [gn_end, xcn_in]
    spans["IN"] += [xcn_in]
    spans["NBIAS"] = [nbias_end]
    frame.vwire("metal3", xcn_in, CROSS_Y["B" if side == "A" else "A"], track_y("IN"))
    for net, xs in spans.items():
        inner = -STAGE_X0 if net in GLOBAL_TRACKS else min(xs)
        frame.hwire("metal2", inner, max(xs), track_y(net))
    return frame


GLOBAL_TRACKS = ["NBIAS", "KICK", "KICK_N", "TRIM0", "TRIM1", "TRIM2", "VDDC", "VGN", "VGP"]

# ============================================================================
# Core
# ============================================================================

stage_a = draw_stage("A")
stage_b = draw_stage("B")
half = STAGE_X0 + 22.4

# crossings: A's series capacitor to B's input and the reverse
for side, frame in (("A", stage_a), ("B", stage_b)):
    frame.hwire("metal4", 4.8, -2 * STAGE_X0 - 2.42, CROSS_Y[side])

# rails with their ties
for y1, y2, tie in ((*RAIL_VSS, "ptap"), (*RAIL_VDD, "ntap")):
    AXIS.box("metal1", -half, y1, half, y2)
    AXIS.box("activ", -half + 0.3, y1 + 0.2, half - 0.3, y2 - 0.2)
    if tie == "ptap":
        AXIS.box("psd", -half + 0.2, y1 + 0.1, half - 0.2, y2 - 0.1)
    x = -half + 0.5
    while x < half - 0.5:
        AXIS.via("cont", x, (y1 + y2) / 2, 0.16)
        x += 0.5
AXIS.box("nwell", -half, NWELL_Y[0], half, NWELL_Y[1])

# header, drain on the VDDC track
header = mos(AXIS, "XMH", -2.19, PMOS_Y, "bottom", gate_x=0.0)
connect_groups(AXIS, header, ("rail", "VDDC"), RAIL_VDD[0])
for sx in (-1.53, 1.53):
    AXIS.via("via2", sx, header["y"][0] + 1.25)
    AXIS.vwire("metal3", sx, track_y("VDDC"), header["y"][0] + 1.25)
    AXIS.via("via2", sx, track_y("VDDC"))

# enable inverter: NMOS in the NMOS row, PMOS above the VDD rail
sleep_n = mos(AXIS, "XMSN", -0.66, NMOS_Y, "top")
sleep_p = mos(AXIS, "XMSP", -0.66, 16.9, "top")
AXIS.box("nwell", -1.4, NWELL_Y[1] - 0.1, 0.8, 19.6)
for device, rail in ((sleep_n, RAIL_VSS[1]), (sleep_p, RAIL_VDD[1])):
    for net, (sx, sy) in connect_groups(AXIS, device, ("rail", "SLEEP"), rail).items():
        AXIS.via("via2", sx, sy)
    AXIS.stack(*device["gate"], 1, 3)
AXIS.stack(*header["gate"], 1, 3)
AXIS.vwire("metal3", 0.0, NMOS_Y + 0.5, 17.9)
AXIS.vwire("metal3", -1.11, sleep_n["gate"][1], sleep_p["gate"][1])

# ============================================================================
# Labels
# ============================================================================

AXIS.label("metal1", "VSS", 0.0, sum(RAIL_VSS) / 2)
AXIS.label("metal1", "VDD", 0.0, sum(RAIL_VDD) / 2)
AXIS.label("metal3", "EN", -1.11, 10.0)
for net in ("NBIAS", "KICK", "KICK_N", "TRIM0", "TRIM1", "TRIM2", "VGN", "VGP"):
    AXIS.label("metal2", net, -0.6, track_y(net))
for frame, out, inp in ((stage_a, "XA", "INA"), (stage_b, "XB", "INB")):
    frame.label("metal2", out, 1.66, track_y("OUT"))
    frame.label("metal2", inp, 4.49, track_y("IN"))

# ============================================================================
# Output
# ============================================================================

path = globals().get("gds") or os.environ.get("LLAPSO_GDS", "build/gds/llapso_core.gds")
os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
layout.write(path)
box = top.dbbox()
print(f"llapso_core: {box.width():.2f} x {box.height():.2f} um, written to {path}")

# picture for the datasheet
if globals().get("png"):
    view = pya.LayoutView()
    view.load_layout(path, "sg13g2")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 40)
