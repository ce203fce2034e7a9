# ----------------------------------------------------------------------------
# llapso_core.py: drawn layout of the two-stage oscillator core
# ----------------------------------------------------------------------------
import os

import pya

# ============================================================================
# Device sizes (um), as in the schematics
# ============================================================================

# name          kind    w      l     ng
MOS = {
    "XMN":   ("nmos", 8.0,  0.13, 4),
    "XMP":   ("pmos", 8.0,  0.13, 4),
    "XRN":   ("nmos", 0.665, 0.25, 1),
    "XRP":   ("pmos", 1.33, 0.25, 1),
    "XS0N":  ("nmos", 0.3,  0.13, 1),
    "XS0P":  ("pmos", 0.6,  0.13, 1),
    "XS1N":  ("nmos", 0.6,  0.13, 1),
    "XS1P":  ("pmos", 1.2,  0.13, 1),
    "XS2N":  ("nmos", 1.2,  0.13, 1),
    "XS2P":  ("pmos", 2.4,  0.13, 1),
    "XMIN":  ("nmos", 0.5,  0.13, 1),
    "XMIP":  ("pmos", 1.0,  0.13, 1),
    "XMKO":  ("nmos", 1.0,  0.13, 1),     # XMKA, and its copy XMDB
    "XMKOP": ("pmos", 2.0,  0.13, 1),     # XMKB, and its copy XMDA
    "XMKI":  ("nmos", 0.3,  0.13, 1),     # XMKIB, and its copy XMDIA
    "XMKIP": ("pmos", 0.3,  0.13, 1),     # XMKIA, and its copy XMDIB
    "XMSN":  ("nmos", 1.0,  0.13, 1),
    "XMSP":  ("pmos", 2.0,  0.13, 1),
    "XMH":   ("pmos", 10.0, 0.13, 4),     # each half of the 20 um header
}

# Room is kept for the TG up to 1.0 and 2.0 um, which stays inside its one
# finger's column. XMN fills its column of 4 fingers at 8 um, so ROOM_FINGERS
# only holds that column's width if XMN is ever drawn narrower.
ROOM_FINGERS = {"XMN": 4}

# name   w     l      (cap_cmim, top plate first in the netlist)
CAP = {
    "XCN": (4.0, 4.0),
    "XC":  (6.1, 6.1),
    "XC0": (3.7, 3.7),
    "XC1": (3.7, 7.4),
    "XC2": (7.4, 7.4),
}

RHIGH_W, RHIGH_L = 0.5, 20.0

# ============================================================================
# Floorplan (um); stage coordinates grow away from the axis
# ============================================================================

# NMOS hang below a 0.7 um gap and PMOS stand above it, gates outward
GAP_Y       = 7.0
NMOS_TOP    = GAP_Y - 0.35
PMOS_BOTTOM = GAP_Y + 0.35
BUS         = (NMOS_TOP + 0.22, NMOS_TOP + 0.48)      # Metal1 in the gap
RAIL_VSS    = (0.0, 0.8)
RAIL_VDD    = (14.05, 14.85)
NWELL_Y     = (PMOS_BOTTOM - 0.31, 14.9)

# static Metal2 tracks below the NMOS row and above the PMOS row
TRACK_Y = {
    "NBIAS":  1.5,  "TRIM0": 1.95, "TRIM1": 2.4,  "TRIM2": 2.85, "KICK": 3.3,  "VGN": 3.75,
    "SLEEP": 10.85, "VDDC": 11.5, "KICK_N": 12.15, "T0N": 12.15, "VGP": 12.8, "T1N": 12.8,
    "T2N":   13.45,
}

# Columns from the axis outward, each no nearer than its u, with the N and P
# devices, the nets of their even and odd strips and their gates. A "poly"
# gate is joined to the N gate through the gap. Each switch sits under its
# own plate.
COLUMNS = [
    (3.6,   "XMKI", ("VSS", "IN"),  "kick_in_n",  "XMKIP", ("VDD", "IN"),   "kick_in_p"),
    (0.0,   "XRN",  ("IN", "OUT"),  "VGN",        "XRP",   ("IN", "OUT"),   "VGP"),
    (0.0,   "XMN",  ("VSS", "OUT"), "GN",         "XMP",   ("VDDC", "OUT"), "IN"),
    (0.0,   "XMKO", ("OUT", "VSS"), "kick_out_n", "XMKOP", ("OUT", "VDD"),  "kick_out_p"),
    (0.0,   "XMIN", ("VSS", "T0N"), "TRIM0",      "XMIP",  ("VDD", "T0N"),  "poly"),
    (0.0,   "XMIN", ("VSS", "T1N"), "TRIM1",      "XMIP",  ("VDD", "T1N"),  "poly"),
    (0.0,   "XMIN", ("VSS", "T2N"), "TRIM2",      "XMIP",  ("VDD", "T2N"),  "poly"),
    (0.0,   None,   None,           None,         "XMH",   ("VDDC", "VDD"), "SLEEP"),
    (0.0,   "XS0N", ("OUT", "M0"),  "TRIM0",      "XS0P",  ("OUT", "M0"),   "T0N"),
    (0.0,   "XS2N", ("OUT", "M2"),  "TRIM2",      "XS2P",  ("OUT", "M2"),   "T2N"),
    (22.8,  "XS1N", ("OUT", "M1"),  "TRIM1",      "XS1P",  ("OUT", "M1"),   "T1N"),
]
COLUMN_GAP = 0.71           # active to active, room for a gate contact

# kick and dummy gates: stage A holds the XA kick and the INA clamp, stage B
# the XB kick and the INB clamp, each with the other's device as a dummy
KICK_GATES = {
    "A": {"kick_out_n": "KICK", "kick_out_p": "VDD",    "kick_in_n": "VSS",  "kick_in_p": "KICK_N"},
    "B": {"kick_out_n": "VSS",  "kick_out_p": "KICK_N", "kick_in_n": "KICK", "kick_in_p": "VDD"},
}

# Lower left corners of the capacitor Metal5 plates. CN is below the gap and C
# above it, C2 stands over C0, and C1 is at the outer end. Plates of different
# nets stand 0.75 um (C beside C2), 1.1 um (C over CN), 1.35 um (C2 over C0)
# and 1.5 um (C0 beside C1) apart, well clear of the minimum space, where
# their side walls would add about 0.2 fF per um. TopMetal1 couples over the whole 8 um
# side-wall reach of the extraction, so no top plate of the trim bank faces
# CN's within it, and the two CN face each other across more than that.
CAP_AT = {
    "XCN": (3.4,   1.25),
    "XC":  (7.1,   7.55),
    "XC2": (16.6,  6.25),
    "XC0": (16.6,  0.0),
    "XC1": (23.0,  0.0),
}
SPINE_U   = 2.9             # riser of IN to the crossings and the XMP gate
LANDING_U = 4.93            # CN top plate down to the gap, flush with its edge
OUT_U     = 10.3            # OUT bus up to the top plate of C
NEXT_TAB  = (10.2, 10.82)   # tab of C's bottom plate under the trim top plates
PLATE_AT  = {"M0": 4.4, "M1": 4.4, "M2": 8.55}   # switch stubs end inside the plates

HALF = 31.9                 # half width of the rails

# INB leaves C of stage A at one height and INA leaves C of stage B at
# another, 3 um higher. Each lands on the other stage's riser, which reaches
# both heights, so the two crossings are equal in length and layer.
CROSS_Y   = {"A": 10.2, "B": 13.2}
SPINE_TOP = 13.5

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
STRAP = 0.16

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
    def __init__(self, sign=1):
        self.sign = sign

    def x(self, u):
        return grid(self.sign * u)

    def box(self, name, u1, y1, u2, y2):
        xa, xb = sorted((self.x(u1), self.x(u2)))
        top.shapes(layer[name]).insert(pya.DBox(xa, grid(y1), xb, grid(y2)))

    def trans(self, u, y, rotation=pya.DTrans.R0):
        mirror = pya.DTrans.M90 if self.sign < 0 else pya.DTrans.R0
        return mirror * pya.DTrans(u, y) * rotation

    def pcell(self, name, params, u, y, rotation=pya.DTrans.R0):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans(u, y, rotation)))
        return cell

    def hwire(self, name, u1, u2, y, width=WIRE):
        u1, u2 = sorted((u1, u2))
        self.box(name, u1 - EXT, y - width / 2, u2 + EXT, y + width / 2)

    def vwire(self, name, u, y1, y2, width=WIRE):
        y1, y2 = sorted((y1, y2))
        self.box(name, u - width / 2, y1 - EXT, u + width / 2, y2 + EXT)

    def pad(self, name, u, y, vertical=True):
        du, dy = (PAD_SHORT, PAD_LONG) if vertical else (PAD_LONG, PAD_SHORT)
        self.box(name, u - du / 2, y - dy / 2, u + du / 2, y + dy / 2)

    def via(self, name, u, y, size=VIA):
        self.box(name, u - size / 2, y - size / 2, u + size / 2, y + size / 2)

    def stack(self, u, y, low, high, vertical=True):
        """Vias from metal low to metal high (1 to 5), with pads on the levels between."""
        for level in range(low, high):
            self.via(VIAS[level - 1], u, y)
        for level in range(low + 1, high):
            self.pad(METALS[level - 1], u, y, vertical)

    def landing(self, u, y):
        """Metal5 island, TopVia1 and a TopMetal1 pad."""
        self.box("metal5", u - 0.31, y - 0.31, u + 0.31, y + 0.31)
        self.via("topvia1", u, y, 0.42)
        self.box("topmetal1", u - 0.82, y - 0.82, u + 0.82, y + 0.82)

    def label(self, name, text, u, y):
        number = L[name][0]
        top.shapes(layout.layer(number, 25)).insert(pya.DText(text, self.x(u), grid(y)))


AXIS = Frame()

# ============================================================================
# Transistors
# ============================================================================

class Device:
    pass


def mos(frame, name, u, row):
    """A transistor hung from the gap (N) or standing on it (P), with its
    gate bar on the outer side and the contact on the axis side."""
    kind, w, l, ng = MOS[name]
    finger = w / ng
    y0 = NMOS_TOP - finger if row == "N" else PMOS_BOTTOM
    frame.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, u, y0)
    device = Device()
    device.row = row
    pitch = l + 0.38
    device.strips = [u + 0.15 + i * pitch for i in range(ng + 1)]
    device.fingers = [(u + 0.34 + i * pitch, u + 0.34 + i * pitch + l) for i in range(ng)]
    device.outer = y0 if row == "N" else y0 + finger
    device.side = 1 if row == "N" else -1
    device.inner = NMOS_TOP if row == "N" else PMOS_BOTTOM
    device.gate = (u - 0.45, device.outer - 0.36 * device.side)
    return device


def gate_bar(frame, device, over_strip=None):
    """Poly bar along the outer ends of the fingers, contacted on the axis side
    or over the end of a strip that leaves the other way."""
    if over_strip is not None:
        device.gate = (device.strips[over_strip], device.gate[1])
    gx, gy = device.gate
    y1, y2 = sorted((device.outer - 0.52 * device.side, device.outer - 0.18 * device.side))
    frame.box("gatpoly", min(gx - 0.15, device.fingers[0][0]), y1, device.fingers[-1][1], y2)
    frame.via("cont", gx, gy, 0.16)
    frame.box("metal1", gx - 0.145, gy - 0.17, gx + 0.145, gy + 0.17)


def m1_via(frame, u, y, wide=False):
    # a wide pad keeps the Metal1 of a 0.3 um strip above the minimum area
    half = 0.16 if wide else 0.105
    frame.via("via1", u, y)
    frame.box("metal1", u - half, y - 0.145, u + half, y + 0.145)


def to_track(frame, u, y_from, net):
    y = TRACK_Y[net]
    frame.box("metal1", u - STRAP / 2, min(y, y_from), u + STRAP / 2, max(y, y_from))
    m1_via(frame, u, y)
    return u


def to_rail(frame, u, y_from, net):
    y = RAIL_VSS[1] if net == "VSS" else RAIL_VDD[0]
    frame.box("metal1", u - STRAP / 2, min(y, y_from), u + STRAP / 2, max(y, y_from))


def into_gap(frame, device, u):
    if device.row == "N":
        frame.box("metal1", u - STRAP / 2, NMOS_TOP, u + STRAP / 2, BUS[1])
    else:
        frame.box("metal1", u - STRAP / 2, BUS[0], u + STRAP / 2, PMOS_BOTTOM)


# ============================================================================
# Stage
# ============================================================================

def column_positions():
    """Lower left u of each column's actives."""
    positions, u = [], 0.0
    for least, nname, _, _, pname, _, _ in COLUMNS:
        u = max(u, least)
        positions.append(u)
        widths = []
        for name in (nname, pname):
            if name:
                _, _, l, ng = MOS[name]
                ng = max(ng, ROOM_FINGERS.get(name, 0))
                widths.append(ng * (l + 0.38) + 0.30)
        u += max(widths) + COLUMN_GAP
    return positions


def draw_stage(side):
    frame = Frame(-1 if side == "A" else 1)
    gates = KICK_GATES[side]
    ends = {"IN": [SPINE_U], "OUT": [OUT_U]}
    tracks = {}
    switch_m = {}

    for u, (_, nname, nnets, ngate, pname, pnets, pgate) in zip(column_positions(), COLUMNS):
        devices = []
        if nname:
            devices.append((mos(frame, nname, u, "N"), nnets, ngate))
        devices.append((mos(frame, pname, u, "P"), pnets, pgate))

        for device, nets, gate in devices:
            for i, su in enumerate(device.strips):
                net = nets[i % 2]
                if net in ("VSS", "VDD"):
                    to_rail(frame, su, device.outer, net)
                elif net == "VDDC":
                    tracks.setdefault(net, []).append(to_track(frame, su, device.outer, net))
                elif net in ("IN", "OUT"):
                    into_gap(frame, device, su)
                    ends[net].append(su)
                elif net.startswith("M"):
                    y = device.inner - 0.2 * device.side
                    m1_via(frame, su, y, wide=True)
                    switch_m.setdefault(net, []).append((su, y))
                else:
                    # inverter output over the OUT bus on Metal2
                    m1_via(frame, su, device.inner - 0.2 * device.side)
                    if device.row == "P":
                        frame.vwire("metal2", su, NMOS_TOP - 0.2, PMOS_BOTTOM + 0.2)
                        tracks.setdefault(net, []).append(to_track(frame, su, device.outer, net))

            gate = gates.get(gate, gate)
            if gate == "poly":
                finger = devices[0][0].fingers[0]
                frame.box("gatpoly", finger[0], NMOS_TOP, finger[1], PMOS_BOTTOM)
                continue
            gate_bar(frame, device, 1 if gate == "GN" else None)
            gx, gy = device.gate
            if gate in ("VSS", "VDD"):
                to_rail(frame, gx, gy, gate)
            elif gate == "GN":
                gn = (gx, gy)
            elif gate == "IN":
                xmp_gate = (gx, gy)
            else:
                tracks.setdefault(gate, []).append(to_track(frame, gx, gy, gate))

    # IN gap piece, CN landing, riser and XMP gate
    frame.hwire("metal1", min(ends["IN"]), max(ends["IN"]) - 0.08, sum(BUS) / 2, BUS[1] - BUS[0])
    frame.stack(LANDING_U, GAP_Y, 1, 5)
    frame.landing(LANDING_U, GAP_Y)
    frame.stack(SPINE_U, GAP_Y, 1, 3)
    frame.vwire("metal3", SPINE_U, GAP_Y, SPINE_TOP)
    m1_via(frame, *xmp_gate)
    frame.hwire("metal2", SPINE_U, xmp_gate[0], xmp_gate[1])
    frame.via("via2", SPINE_U, xmp_gate[1])

    # OUT bus and its stack up to C
    frame.hwire("metal1", min(ends["OUT"]) + 0.08, max(ends["OUT"]), sum(BUS) / 2, BUS[1] - BUS[0])
    frame.stack(OUT_U, GAP_Y, 1, 5)
    frame.landing(OUT_U, GAP_Y)

    # bias resistor in the lower band, GN end under the XMN gate
    gx, gy = gn
    frame.pcell("rhigh", {"w": f"{RHIGH_W}u", "l": f"{RHIGH_L}u", "b": "0"},
                gx + 0.28, TRACK_Y["NBIAS"] + RHIGH_W / 2, pya.DTrans.R270)
    frame.box("metal1", gx - STRAP / 2, TRACK_Y["NBIAS"], gx + STRAP / 2, gy)
    frame.stack(gx, gy, 1, 5, vertical=False)
    nbias_end = gx + 0.28 + RHIGH_L + 0.28
    frame.via("via1", nbias_end, TRACK_Y["NBIAS"])
    tracks.setdefault("NBIAS", []).append(nbias_end)

    # capacitors, with the top plate of each as drawn
    tops = {}
    for name, (w, l) in CAP.items():
        mu, my = CAP_AT[name]
        if name == "XC1":
            cell = frame.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, mu + 0.6 + l, my + 0.6, pya.DTrans.R90)
            plate = cell.dbbox_per_layer(layer["topmetal1"]).transformed(pya.DTrans(pya.DTrans.R90))
            tops[name] = (mu + 0.6 + l + plate.left, my + 0.6 + plate.bottom,
                          mu + 0.6 + l + plate.right, my + 0.6 + plate.top)
        else:
            cell = frame.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, mu + 0.6, my + 0.6)
            plate = cell.dbbox_per_layer(layer["topmetal1"])
            tops[name] = (mu + 0.6 + plate.left, my + 0.6 + plate.bottom, mu + 0.6 + plate.right, my + 0.6 + plate.top)

    # top plates of CN and C down to their landings
    frame.box("topmetal1", LANDING_U - 0.82, tops["XCN"][3] - 0.5, LANDING_U + 0.82, GAP_Y + 0.82)
    frame.box("topmetal1", OUT_U - 0.82, GAP_Y - 0.82, OUT_U + 0.82, tops["XC"][1] + 0.5)

    # trim switch nodes down to their plates
    for net, points in sorted(switch_m.items()):
        su = points[0][0]
        ys = [y for _, y in points] + [PLATE_AT[net]]
        frame.vwire("metal2", su, min(ys), max(ys))
        frame.stack(su, PLATE_AT[net], 2, 5)

    # trim top plates, landed on C's bottom plate
    c_right = CAP_AT["XC"][0] + CAP["XC"][0] + 1.2
    tab_u = tops["XC"][2] + 1.64 + 0.63
    tab_y = sum(NEXT_TAB) / 2
    frame.box("metal5", c_right - 0.3, NEXT_TAB[0], tab_u + 0.31, NEXT_TAB[1])
    frame.via("topvia1", tab_u, tab_y, 0.42)
    frame.box("topmetal1", tops["XC"][2] + 1.64, tab_y - 0.82, tops["XC2"][0] + 0.1, tab_y + 0.82)
    frame.box("topmetal1", tops["XC0"][2] - 0.5, 1.5, tops["XC1"][0] + 0.5, 3.14)
    bridge = (max(tops["XC0"][0], tops["XC2"][0]) + min(tops["XC0"][2], tops["XC2"][2])) / 2
    frame.box("topmetal1", bridge - 0.82, tops["XC0"][3] - 0.1, bridge + 0.82, tops["XC2"][1] + 0.1)

    # crossing to the other stage's riser
    cross = CROSS_Y[side]
    entry = CAP_AT["XC"][0] + 0.3
    frame.via("via4", entry, cross)
    frame.hwire("metal4", entry, -SPINE_U, cross)
    frame.via("via3", -SPINE_U, cross)

    # static tracks, global ones out to the axis
    local = ("T0N", "T1N", "T2N")
    for net, us in tracks.items():
        inner = min(us) if net in local else 0.0
        frame.hwire("metal2", inner, max(max(us), inner + 0.5), TRACK_Y[net])
    return frame


# ============================================================================
# Core
# ============================================================================

stage_a = draw_stage("A")
stage_b = draw_stage("B")

# rails with their ties
for y1, y2, tie in ((*RAIL_VSS, "ptap"), (*RAIL_VDD, "ntap")):
    AXIS.box("metal1", -HALF, y1, HALF, y2)
    AXIS.box("activ", -HALF + 0.3, y1 + 0.2, HALF - 0.3, y2 - 0.2)
    if tie == "ptap":
        AXIS.box("psd", -HALF + 0.2, y1 + 0.1, HALF - 0.2, y2 - 0.1)
    x = -HALF + 0.5
    while x < HALF - 0.5:
        AXIS.via("cont", x, (y1 + y2) / 2, 0.16)
        x += 0.5
AXIS.box("nwell", -HALF, NWELL_Y[0], HALF, NWELL_Y[1])

# enable inverter on the axis, gate joined through the gap
sleep_n = mos(AXIS, "XMSN", -0.405, "N")
sleep_p = mos(AXIS, "XMSP", -0.405, "P")
gate_bar(AXIS, sleep_n)
finger = sleep_n.fingers[0]
AXIS.box("gatpoly", finger[0], NMOS_TOP, finger[1], PMOS_BOTTOM)
to_rail(AXIS, sleep_n.strips[0], sleep_n.outer, "VSS")
to_rail(AXIS, sleep_p.strips[0], sleep_p.outer, "VDD")
AXIS.box("metal1", sleep_n.strips[1] - STRAP / 2, NMOS_TOP, sleep_n.strips[1] + STRAP / 2, PMOS_BOTTOM)
to_track(AXIS, sleep_p.strips[1], sleep_p.outer, "SLEEP")

# ============================================================================
# Labels
# ============================================================================

AXIS.label("metal1", "VSS", 0.0, sum(RAIL_VSS) / 2)
AXIS.label("metal1", "VDD", 0.0, sum(RAIL_VDD) / 2)
AXIS.label("metal1", "EN", *sleep_n.gate)
for net in ("NBIAS", "KICK", "KICK_N", "TRIM0", "TRIM1", "TRIM2", "VGN", "VGP"):
    AXIS.label("metal2", net, 0.0, TRACK_Y[net])
for frame, out, inp in ((stage_a, "XA", "INA"), (stage_b, "XB", "INB")):
    frame.label("metal1", out, OUT_U, sum(BUS) / 2)
    frame.label("metal3", inp, SPINE_U, GAP_Y + 1.2)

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
