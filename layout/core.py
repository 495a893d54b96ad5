# ----------------------------------------------------------------------------
# core.py  Donbia core layout, klayout.db script
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

# ============================================================================
# Layers and grid
# ============================================================================

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABEL = {"met2": (69, 5), "met3": (70, 5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYER.items()}
        self.index.update({key + ".label": self.layout.layer(*pair) for key, pair in LABEL.items()})

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        left, bottom = snap(x - size / 2), snap(y - size / 2)
        self.top.shapes(self.index[layer]).insert(db.DBox(left, bottom, left + size, bottom + size))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))


# ============================================================================
# Rules in use (um)
# ============================================================================

CONTACT = 0.17          # licon and mcon
MCON_PITCH = 0.36
LICON_PITCH = 0.34
VIA1 = 0.15
VIA2 = 0.20
VIA3 = 0.20
PIN_WIDTH = 0.26        # met1 risers
TRACK_WIDTH = 0.30      # met2 channel tracks
TRACK_PITCH = 0.70
SPINE_WIDTH = 0.40      # met3 spines
SPINE_PITCH = 0.90
ISLAND_GAP = 1.0        # diffusion to diffusion inside a well group
GROUP_GAP = 3.0         # between well groups
HEAD_LICON = 0.30       # gate contact above the diffusion edge
TAP_HEIGHT = 0.41
ISLAND_BASE = 0.90      # diffusion bottom above the tap strip bottom

# ============================================================================
# Device tables
# ============================================================================
# name: (kind, drain, gate, source, body, w, l), as in the block netlists.
# Nets are local to the block, and its PORTS table maps them to core nets.
# Kinds are nfet, nlvt, pfet and plvt (the 1.8 V devices of the kit).

NMOS = ("nfet", "nlvt")

AMP_PORTS = {"VIN": "VIN", "VSS": "VSS", "VREF": "VREF", "FB": "FB", "EA_OUT": "EA_OUT",
             "THRESHOLD": "THRESHOLD", "FOLD_OUT": "FOLD_OUT", "FOLD_REF": "FOLD_REF",
             "IB": "IB_AMP", "CAL": "CAL", "EQ": "EQ", "READY": "READY", "REPP": "REPP"}
AMP = {
    # control inverters
    "XICP": ("pfet", "cal_n",      "CAL",       "VIN",        "VIN",    0.84, 0.15),
    "XICN": ("nfet", "cal_n",      "CAL",       "VSS",        "VSS",    0.42, 0.15),
    "XIEP": ("pfet", "eq_n",       "EQ",        "VIN",        "VIN",    0.84, 0.15),
    "XIEN": ("nfet", "eq_n",       "EQ",        "VSS",        "VSS",    0.42, 0.15),
    "XIRP": ("pfet", "ready_n",    "READY",     "VIN",        "VIN",    0.84, 0.15),
    "XIRN": ("nfet", "ready_n",    "READY",     "VSS",        "VSS",    0.42, 0.15),
    # bias
    "XPB":  ("plvt", "IB",         "IB",        "VIN",        "VIN",    8,    2),
    "XPT":  ("plvt", "tail",       "IB",        "VIN",        "VIN",    48,   2),
    "XPS":  ("plvt", "bias_n",     "IB",        "VIN",        "VIN",    8,    4),
    "XNS":  ("nfet", "bias_n",     "bias_n",    "VSS",        "VSS",    8,    3),
    "XPN":  ("plvt", "cascode_n",  "IB",        "VIN",        "VIN",    8,    8),
    "XNCT": ("nfet", "cascode_n",  "cascode_n", "foot_n",     "VSS",    1,    1),
    "XNCB": ("nfet", "foot_n",     "cascode_n", "VSS",        "VSS",    0.42, 5),
    "XNP":  ("nfet", "cascode_p",  "bias_n",    "VSS",        "VSS",    4,    3),
    "XPCT": ("plvt", "cascode_p",  "cascode_p", "foot_p",     "VIN",    4,    1),
    "XPCB": ("plvt", "foot_p",     "cascode_p", "VIN",        "VIN",    0.42, 2),
    # input selection
    "XSFN": ("nfet", "FB",         "cal_n",     "fb_gate",    "VSS",    1,    0.15),
    "XSFP": ("plvt", "FB",         "CAL",       "fb_gate",    "VIN",    1,    0.35),
    "XSRN": ("nfet", "VREF",       "CAL",       "fb_gate",    "VSS",    1,    0.15),
    "XSRP": ("plvt", "VREF",       "cal_n",     "fb_gate",    "VIN",    1,    0.35),
    # amplifier
    "XP1":  ("plvt", "FOLD_REF",   "fb_gate",   "tail",       "tail",   240,  0.5),
    "XP2":  ("plvt", "FOLD_OUT",   "VREF",      "tail",       "tail",   240,  0.5),
    "XN1":  ("nfet", "FOLD_REF",   "bias_n",    "VSS",        "VSS",    72,   3),
    "XN2":  ("nfet", "FOLD_OUT",   "bias_n",    "VSS",        "VSS",    72,   3),
    "XNC1": ("nfet", "THRESHOLD",  "cascode_n", "FOLD_REF",   "VSS",    5,    1),
    "XNC2": ("nfet", "EA_OUT",     "cascode_n", "FOLD_OUT",   "VSS",    5,    1),
    "XPM1": ("plvt", "mirror_ref", "THRESHOLD", "VIN",        "VIN",    6,    4),
    "XPM2": ("plvt", "mirror_out", "THRESHOLD", "VIN",        "VIN",    6,    4),
    "XPC1": ("plvt", "THRESHOLD",  "cascode_p", "mirror_ref", "VIN",    10,   1),
    "XPC2": ("plvt", "EA_OUT",     "cascode_p", "mirror_out", "VIN",    10,   1),
    # equalizer
    "XEQN": ("nfet", "EA_OUT",     "EQ",        "THRESHOLD",  "VSS",    0.42, 0.15),
    "XEQP": ("pfet", "EA_OUT",     "eq_n",      "THRESHOLD",  "VIN",    0.42, 0.15),
    # network switch
    "XZSN": ("nfet", "EA_OUT",     "cal_n",     "rz_top",     "VSS",    1,    0.15),
    "XZSP": ("pfet", "EA_OUT",     "CAL",       "rz_top",     "VIN",    1,    0.15),
    # plate hold until READY
    "XZP":  ("plvt", "zp_mid",     "zp_mid",    "VIN",        "VIN",    8,    0.5),
    "XZF":  ("plvt", "cz_hold",    "cz_hold",   "zp_mid",     "zp_mid", 32,   0.5),
    "XZB":  ("nfet", "cz_hold",    "bias_n",    "zb_foot",    "VSS",    64,   3),
    "XZE":  ("nfet", "zb_foot",    "ready_n",   "VSS",        "VSS",    1,    0.15),
    "XZHN": ("nfet", "cz_hold",    "ready_n",   "cz_plate",   "VSS",    1,    0.15),
    "XZHP": ("pfet", "cz_hold",    "READY",     "cz_plate",   "VIN",    1,    0.15),
    # segment follower
    "XFT":  ("plvt", "ftail",      "IB",        "VIN",        "VIN",    8,    2),
    "XF1":  ("plvt", "fdiode",     "cz_plate",  "ftail",      "ftail",  4,    4),
    "XF2":  ("plvt", "drive",      "drive",     "ftail",      "ftail",  4,    4),
    "XFM1": ("nfet", "fdiode",     "fdiode",    "VSS",        "VSS",    4,    8),
    "XFM2": ("nfet", "drive",      "fdiode",    "VSS",        "VSS",    4,    8),
    # threshold sink bias
    "XPH":  ("plvt", "bias_h",     "IB",        "VIN",        "VIN",    8,    4),
    "XNH":  ("nfet", "bias_h",     "bias_h",    "VSS",        "VSS",    8,    3),
}
# segment k: switches, drive switches and comparator, with the width of its
# replica share XRk
AMP_SHARE = {1: 10, 2: 4.5, 3: 1.7}
SEGMENTS = tuple(AMP_SHARE)
for k, share in AMP_SHARE.items():
    AMP.update({
        f"XS{k}N": ("nfet", "cz_plate",  f"on{k}",     f"seg{k}",   "VSS",  1,     0.15),
        f"XS{k}P": ("pfet", "cz_plate",  f"off{k}",    f"seg{k}",   "VIN",  1,     0.15),
        f"XD{k}N": ("nfet", "drive",     f"off{k}",    f"seg{k}",   "VSS",  0.42,  0.15),
        f"XD{k}P": ("pfet", "drive",     f"on{k}",     f"seg{k}",   "VIN",  0.42,  0.15),
        f"XR{k}":  ("plvt", f"share{k}", "REPP",       "VIN",       "VIN",  share, 1),
        f"XRC{k}": ("plvt", f"cmp{k}",   "cascode_p",  f"share{k}", "VIN",  1,     0.5),
        f"XSC{k}": ("nfet", f"cmp{k}",   "cascode_n",  f"sink{k}",  "VSS",  1,     1),
        f"XSK{k}": ("nfet", f"sink{k}",  "bias_h",     "VSS",       "VSS",  8,     3),
        f"XHX{k}": ("nfet", f"hys{k}",   "bias_h",     "VSS",       "VSS",  2,     3),
        f"XHE{k}": ("nfet", f"sink{k}",  f"on{k}",     f"hys{k}",   "VSS",  1,     0.15),
        f"XIP{k}": ("pfet", f"on{k}",    f"cmp{k}",    "VIN",       "VIN",  0.42,  1),
        f"XIN{k}": ("nfet", f"on{k}",    f"cmp{k}",    "VSS",       "VSS",  0.42,  1),
        f"XOP{k}": ("pfet", f"off{k}",   f"on{k}",     "VIN",       "VIN",  0.84,  0.15),
        f"XON{k}": ("nfet", f"off{k}",   f"on{k}",     "VSS",       "VSS",  0.42,  0.15),
    })
# Rz segments (w, l) from rz_top to cz_plate, and the MIM plates (w, l): Cs
# (cz_plate to VIN), the 12 pF units of each segment (segK to VIN) and the
# comparator filters XHCk (cmpK to VSS)
AMP_RZ = [(0.35, 134)] * 8
AMP_CS = (45, 45)
AMP_UNIT = (77.5, 77.5)
AMP_UNITS = {"seg1": 4, "seg2": 2, "seg3": 1}
AMP_HC = (16, 16)

TRIM_PORTS = {"VIN": "VIN", "VSS": "VSS", "IB": "IB_TRIM", "FOLD_OUT": "FOLD_OUT", "FOLD_REF": "FOLD_REF",
              **{f"T{bit}": f"T{bit}" for bit in range(6)}}
TRIM = {}
for bit in range(6):
    TRIM[f"XIP{bit}"] = ("pfet", f"t{bit}_n", f"T{bit}", "VIN", "VIN", 0.84, 0.15)
    TRIM[f"XIN{bit}"] = ("nfet", f"t{bit}_n", f"T{bit}", "VSS", "VSS", 0.42, 0.15)
    TRIM[f"XSO{bit}"] = ("plvt", "FOLD_OUT", f"t{bit}_n", f"cell{bit}", "VIN", 1, 0.35)
    TRIM[f"XSR{bit}"] = ("plvt", "FOLD_REF", f"T{bit}", f"cell{bit}", "VIN", 1, 0.35)
# units per cell, and the 60 reference units of the diode XREF
TRIM_UNIT = (0.5, 16)
TRIM_CELLS = {f"cell{bit}": 2 ** bit for bit in range(6)}
TRIM_REFERENCE = 60

BUF_PORTS = {"VIN": "VIN", "VSS": "VSS", "EA_OUT": "EA_IN", "GATE": "GATE", "HOLD": "HOLD", "IB": "IB_BUF",
             "REPP": "REPP"}
BUF = {
    # fixed pull-up
    "XPB":  ("plvt", "IB",     "IB",     "VIN",    "VIN",    1,    2),
    "XPU":  ("plvt", "GATE",   "IB",     "VIN",    "VIN",    3,    2),
    # follower and its shunt
    "XSF":  ("plvt", "FOLLOW", "EA_OUT", "GATE",   "GATE",   4,    0.5),
    "XSW":  ("nfet", "FOLLOW", "HOLD_N", "DIODE",  "VSS",    2,    0.15),
    "XND":  ("nlvt", "DIODE",  "DIODE",  "VSS",    "VSS",    4,    0.5),
    **{f"XNS{k}": ("nlvt", "GATE", "DIODE", "VSS", "VSS", 4, 0.5) for k in range(1, 9)},
    # floor assist
    "XFP":  ("plvt", "FLOOR",  "IB",     "VIN",    "VIN",    0.5,  2),
    "XAT":  ("plvt", "ATAIL",  "IB",     "VIN",    "VIN",    8,    2),
    "XA1":  ("pfet", "ADIODE", "EA_OUT", "ATAIL",  "ATAIL",  12,   0.5),
    "XA2":  ("pfet", "VSS",    "FLOOR",  "ATAIL",  "ATAIL",  12,   0.5),
    # replica part of the floor assist
    "XAR":  ("plvt", "RTAIL",  "REPP",   "VIN",    "VIN",    1,    0.5),
    "XA3":  ("pfet", "ADIODE", "EA_OUT", "RTAIL",  "RTAIL",  12,   0.5),
    "XA4":  ("pfet", "VSS",    "FLOOR",  "RTAIL",  "RTAIL",  12,   0.5),
    "XAC":  ("plvt", "VSS",    "GATE",   "RTAIL",  "RTAIL",  8,    0.5),
    "XNAD": ("nfet", "ADIODE", "ADIODE", "VSS",    "VSS",    4,    0.5),
    **{f"XNA{k}": ("nfet", "GATE", "ADIODE", "VSS", "VSS", 8, 0.5) for k in range(1, 13)},
    # ceiling pull-up
    "XCP":  ("plvt", "CBIAS",  "IB",     "VIN",    "VIN",    0.5,  2),
    "XCB":  ("nfet", "CBIAS",  "CBIAS",  "VSS",    "VSS",    1,    2),
    "XCS":  ("nfet", "CEIL",   "CBIAS",  "VSS",    "VSS",    1,    2),
    "XCT":  ("nfet", "CTAIL",  "CBIAS",  "VSS",    "VSS",    2,    2),
    "XC1":  ("nfet", "CDRV",   "EA_OUT", "CTAIL",  "VSS",    2,    0.5),
    "XC2":  ("nfet", "VIN",    "CEIL",   "CTAIL",  "VSS",    2,    0.5),
    "XCD":  ("plvt", "CDRV",   "CDRV",   "VIN",    "VIN",    0.42, 4),
    "XCU":  ("plvt", "GATE",   "CDRV",   "VIN",    "VIN",    40,   0.5),
    # pass replica
    "XREP": ("plvt", "REPN",   "GATE",   "VIN",    "VIN",    7.6,  0.5),
    "XRN1": ("nfet", "REPN",   "REPN",   "VSS",    "VSS",    5,    0.5),
    "XRN2": ("nfet", "REPP",   "REPN",   "VSS",    "VSS",    5,    0.5),
    "XRP1": ("plvt", "REPP",   "REPP",   "VIN",    "VIN",    5,    0.5),
    "XRP2": ("plvt", "GATE",   "REPP",   "VIN",    "VIN",    3,    0.5),
    # hold
    "XIP":  ("pfet", "HOLD_N", "HOLD",   "VIN",    "VIN",    1,    0.15),
    "XIN":  ("nfet", "HOLD_N", "HOLD",   "VSS",    "VSS",    0.5,  0.15),
    "XHU":  ("pfet", "GATE",   "HOLD_N", "VIN",    "VIN",    4,    0.15),
    "XNC":  ("nfet", "DIODE",  "HOLD",   "VSS",    "VSS",    0.42, 0.15),
    "XNAC": ("nfet", "ADIODE", "HOLD",   "VSS",    "VSS",    0.42, 0.15),
}
# FLOOR and CEIL strings (w, l), each from its first net to its last
BUF_FLOOR = [(0.35, 125)] * 3
BUF_CEIL = [(0.35, 125)] * 3


def core_net(block, ports, net):
    return ports.get(net, f"{block}_{net}")


# ============================================================================
# Islands: one diffusion with its fingers
# ============================================================================
# cols holds the net of each source or drain column, gates the net of each
# finger between them, so devices that share a column share a diffusion.

class Island:
    def __init__(self, kind, body, width, length, cols, gates):
        assert len(cols) == len(gates) + 1
        self.kind, self.body, self.width, self.length = kind, body, width, length
        self.cols, self.gates = cols, gates
        self.sd = snap(max(0.3, 0.8 - length))

    @property
    def extent(self):
        return len(self.gates) * self.length + len(self.cols) * self.sd

    @property
    def height(self):
        return self.width + HEAD_LICON + CONTACT + 0.08


PLACED = []


def device(table, ports, block, name, fingers=1):
    """One device as an island of its own, source columns outside."""
    PLACED.append((block, name))
    kind, drain, gate, source, body, width, length = table[name]
    drain, gate, source, body = (core_net(block, ports, net) for net in (drain, gate, source, body))
    cols = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return Island(kind, body, width / fingers, length, cols, [gate] * fingers)


def paired(table, ports, block, pattern, dummy=None):
    """Devices sharing their source, in units of two fingers around a drain.
    pattern names the device of each unit; dummy adds a finger at each end."""
    first = table[pattern[0]]
    kind, source, width, length = first[0], core_net(block, ports, first[3]), first[5], first[6]
    units = {name: pattern.count(name) for name in set(pattern)}
    PLACED.extend((block, name) for name in sorted(units))
    cols, gates = [source], []
    for name in pattern:
        entry = table[name]
        assert entry[3] == first[3] and entry[4] == first[4] and entry[5] == width and entry[6] == length
        drain, gate = core_net(block, ports, entry[1]), core_net(block, ports, entry[2])
        cols += [drain, source]
        gates += [gate, gate]
    finger_width = width / (2 * units[pattern[0]])
    assert all(abs(table[name][5] / (2 * count) - finger_width) < 1e-9 for name, count in units.items())
    if dummy:
        cols, gates = [dummy] + cols + [dummy], [dummy] + gates + [dummy]
    return Island(kind, core_net(block, ports, first[4]), finger_width, length, cols, gates)


def interleaved(table, ports, block, drains):
    """Devices sharing their source, one finger at each end and two around
    every inner drain. drains names the device of each drain column."""
    first = table[drains[0]]
    kind, source, width, length = first[0], core_net(block, ports, first[3]), first[5], first[6]
    fingers = {name: 2 * drains.count(name) - (name == drains[0]) - (name == drains[-1]) for name in set(drains)}
    PLACED.extend((block, name) for name in sorted(fingers))
    cols, gates = [], []
    for k, name in enumerate(drains):
        entry = table[name]
        assert entry[3] == first[3] and entry[4] == first[4] and entry[6] == length
        assert abs(entry[5] / fingers[name] - width / fingers[drains[0]]) < 1e-9
        if k:
            gates.append(core_net(block, ports, table[drains[k - 1]][2]))
            cols.append(source)
            gates.append(core_net(block, ports, entry[2]))
        cols.append(core_net(block, ports, entry[1]))
    return Island(kind, core_net(block, ports, first[4]), width / fingers[drains[0]], length, cols, gates)


def merged(table, ports, block, left, right):
    """Two single-finger devices that share one terminal, in one diffusion."""
    PLACED.extend([(block, left), (block, right)])
    a, b = table[left], table[right]
    shared = {a[1], a[3]} & {b[1], b[3]}
    assert len(shared) == 1 and a[0] == b[0] and a[4] == b[4] and a[5] == b[5] and a[6] == b[6]
    middle = shared.pop()
    outer_a = a[1] if a[3] == middle else a[3]
    outer_b = b[1] if b[3] == middle else b[3]
    nets = [core_net(block, ports, net) for net in (outer_a, middle, outer_b)]
    gates = [core_net(block, ports, a[2]), core_net(block, ports, b[2])]
    return Island(a[0], core_net(block, ports, a[4]), a[5], a[6], nets, gates)


def dummy_island(kind, width, length, rail):
    return Island(kind, rail, width, length, [rail, rail], [rail])


def mirror_islands(diode, units):
    """Mirror units with their diode in the middle and a dummy at each end."""
    edge = dummy_island(diode.kind, diode.width, diode.length, diode.body)
    half = len(units) // 2
    return [edge] + units[:half] + [diode] + units[half:] + [edge]


# ============================================================================
# Drawing of islands, groups and taps
# ============================================================================

def contact_column(canvas, x, bottom, top):
    """licon column over a diffusion, li and mcons over it; met1 starts at the return value."""
    count = max(1, int((top - bottom - 0.08 - CONTACT) / LICON_PITCH) + 1)
    first = (bottom + top) / 2 - (count - 1) * LICON_PITCH / 2
    for k in range(count):
        canvas.square("licon", x, first + k * LICON_PITCH, CONTACT)
    low, high = first - CONTACT / 2 - 0.08, first + (count - 1) * LICON_PITCH + CONTACT / 2 + 0.08
    if high - low < 0.36:
        low, high = (low + high) / 2 - 0.18, (low + high) / 2 + 0.18
    canvas.box("li", x - CONTACT / 2, low, x + CONTACT / 2, high)
    mcons = max(1, int((high - low - CONTACT) / MCON_PITCH) + 1)
    first = (low + high) / 2 - (mcons - 1) * MCON_PITCH / 2
    for k in range(mcons):
        canvas.square("mcon", x, first + k * MCON_PITCH, CONTACT)
    return first - CONTACT / 2 - 0.06


def poly_head(canvas, x, y, poly_width):
    """Gate contact centred at (x, y): poly, licon, li, mcon; met1 starts at the return value."""
    canvas.box("poly", x - max(poly_width, 0.27) / 2, y - 0.165, x + max(poly_width, 0.27) / 2, y + 0.165)
    canvas.square("licon", x, y, CONTACT)
    canvas.box("li", x - CONTACT / 2, y - 0.165, x + CONTACT / 2, y + 0.165)
    canvas.square("mcon", x, y, CONTACT)
    canvas.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    return y - CONTACT / 2 - 0.06


def draw_island(canvas, island, x0, y0, pins):
    """Fingers run up from the diffusion at (x0, y0). Every column and gate gets a met1 riser pin."""
    top = y0 + island.width
    x = x0
    centres = []
    for k, net in enumerate(island.cols):
        centres.append(("col", x + island.sd / 2, net))
        x += island.sd
        if k < len(island.gates):
            centres.append(("gate", x + island.length / 2, island.gates[k]))
            x += island.length
    right = x
    canvas.box("diff", x0, y0, right, top)
    implant = "nsdm" if island.kind in NMOS else "psdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if island.kind in ("plvt", "nlvt"):
        canvas.box("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)
    head_y = top + HEAD_LICON + CONTACT / 2
    for role, xc, net in centres:
        if role == "col":
            pins.append((xc, contact_column(canvas, xc, y0 + 0.04, top - 0.04), net))
        else:
            canvas.box("poly", xc - island.length / 2, y0 - 0.13, xc + island.length / 2, head_y)
            pins.append((xc, poly_head(canvas, xc, head_y, island.length), net))
    return right


def tap_strip(canvas, x0, x1, y, pwell):
    """Substrate or well tap from x0 to x1 with li along it; returns the li centre line."""
    canvas.box("tap", x0, y, x1, y + TAP_HEIGHT)
    canvas.box("psdm" if pwell else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_HEIGHT + 0.125)
    middle = y + TAP_HEIGHT / 2
    for k in range(int((x1 - x0 - 0.24 - CONTACT) / 0.5) + 1):
        canvas.square("licon", x0 + 0.12 + CONTACT / 2 + 0.5 * k, middle, CONTACT)
    canvas.box("li", x0, middle - CONTACT / 2, x1, middle + CONTACT / 2)
    return middle


class TapColumn:
    """Upright tap beside an island too tall for the latch-up distance to the
    group's tap strip, which it joins at the bottom."""

    extent = TAP_HEIGHT

    def __init__(self, pwell, body, width):
        self.kind, self.body, self.width = ("nfet" if pwell else "pfet"), body, width
        self.height = width

    def draw(self, canvas, x0, base, y0):
        top = y0 + self.width
        canvas.box("tap", x0, base, x0 + TAP_HEIGHT, top)
        implant = "psdm" if self.kind in NMOS else "nsdm"
        canvas.box(implant, x0 - 0.125, base - 0.125, x0 + TAP_HEIGHT + 0.125, top + 0.125)
        middle = x0 + TAP_HEIGHT / 2
        for k in range(int((top - y0 - CONTACT) / 0.5) + 1):
            canvas.square("licon", middle, y0 + CONTACT / 2 + 0.5 * k, CONTACT)
        canvas.box("li", middle - CONTACT / 2, base + TAP_HEIGHT / 2, middle + CONTACT / 2, top)
        return x0 + TAP_HEIGHT


class Group:
    """Islands in one well (or on the substrate) with their tap strip and its riser.
    Islands and groups stand with their tops level under the channel, so the
    risers of short devices stay short beside a tall one."""

    def __init__(self, body, islands):
        self.body, self.islands = body, islands
        self.pwell = all(island.kind in NMOS for island in islands)
        assert self.pwell or all(island.kind not in NMOS for island in islands)
        assert all(island.body == body for island in islands), [island.body for island in islands]

    def width(self):
        return 1.2 + sum(island.extent for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1) + 0.3

    def height(self):
        return ISLAND_BASE + max(island.height for island in self.islands)

    def draw(self, canvas, x0, base, pins):
        x1 = x0 + self.width()
        y0 = base + ISLAND_BASE
        x = x0 + 1.2
        tallest = max(island.width for island in self.islands)
        if tallest > 13.0 and not any(isinstance(island, TapColumn) for island in self.islands):
            raise SystemExit(f"a {tallest} um island is beyond the latch-up distance of its tap strip")
        for island in self.islands:
            if isinstance(island, TapColumn):
                x = island.draw(canvas, x, base, y0) + ISLAND_GAP
            else:
                x = draw_island(canvas, island, x, y0 + tallest - island.width, pins) + ISLAND_GAP
        middle = tap_strip(canvas, x0, x1, base, self.pwell)
        canvas.square("mcon", x0 + 0.3, middle, CONTACT)
        pins.append((x0 + 0.3, middle - CONTACT / 2 - 0.06, self.body))
        if not self.pwell:
            top = y0 + max(island.width for island in self.islands)
            canvas.box("nwell", x0 - 0.4, base - 0.4, x1 + 0.4, top + 0.4)
        return x1


# ============================================================================
# Trim unit array
# ============================================================================
# Units stand upright (W across, L up) under one gate poly. The cell units and
# the reference units are spread in symmetric pairs about the centre unit,
# which is the single unit of cell 0.

def trim_order():
    needed = {core_net("trim", TRIM_PORTS, "IB"): TRIM_REFERENCE // 2}
    needed.update({f"trim_{cell}": units // 2 for cell, units in TRIM_CELLS.items() if units > 1})
    given = dict.fromkeys(needed, 0)
    side = []
    for _ in range(sum(needed.values())):
        net = min(needed, key=lambda one: ((given[one] + 0.5) / needed[one], -needed[one], one))
        given[net] += 1
        side.append(net)
    return side[::-1] + ["trim_cell0"] + side


class TrimArray:
    pitch = 1.0

    def __init__(self, rail):
        self.rail = rail
        self.order = trim_order()

    def width(self):
        return 1.3 + 1.5 + len(self.order) * self.pitch + 1.0 + 1.5

    def height(self):
        return 1.0 + 0.45 + TRIM_UNIT[1] + 0.45 + 1.3

    def draw(self, canvas, x0, base, pins):
        strip, length = TRIM_UNIT
        x1 = x0 + self.width()
        bottom = base + 1.0
        gate_low, gate_high = bottom + 0.45, bottom + 0.45 + length
        top = gate_high + 0.45
        dummy_left = x0 + 1.3
        first = dummy_left + 1.5
        lefts = [first + k * self.pitch for k in range(len(self.order))]
        dummy_right = lefts[-1] + strip + 1.0

        # tap strip and source rail
        middle = tap_strip(canvas, x0, x1, base, False)
        rail_y = bottom + 0.185
        canvas.box("li", x0, rail_y - 0.125, dummy_right + strip + 0.3, rail_y + 0.125)
        canvas.box("li", x0, middle, x0 + 0.3, rail_y)
        canvas.square("mcon", x0 + 0.15, rail_y, CONTACT)
        pins.append((x0 + 0.15, rail_y - CONTACT / 2 - 0.06, self.rail))

        # A second tap strip over the drains keeps every unit within the
        # latch-up distance of a well tap.
        upper = tap_strip(canvas, x0, x1, top + 0.5, False)
        canvas.box("li", x0, rail_y, x0 + 0.3, upper)

        # units and dummies
        for left in [dummy_left] + lefts + [dummy_right]:
            centre = left + strip / 2
            canvas.box("diff", left, bottom, left + strip, top)
            canvas.square("licon", centre, rail_y, CONTACT)
            canvas.square("licon", centre, top - 0.185, CONTACT)
        for left, net in zip(lefts, self.order):
            centre = left + strip / 2
            canvas.box("li", centre - CONTACT / 2, top - 0.37, centre + CONTACT / 2, top)
            canvas.square("mcon", centre, top - 0.185, CONTACT)
            pins.append((centre, top - 0.185 - CONTACT / 2 - 0.06, net))

        # dummies with gate, drain and source on the rail
        for left, outward in ((dummy_left, -1), (dummy_right, 1)):
            centre = left + strip / 2
            canvas.box("li", centre - CONTACT / 2, rail_y, centre + CONTACT / 2, top)
            canvas.box("poly", left - 0.13, gate_low, left + strip + 0.13, gate_high)
            head = centre + outward * (strip / 2 + 0.325)
            canvas.box("poly", min(head, centre), gate_low, max(head, centre), gate_low + 0.45)
            canvas.box("poly", head - 0.165, gate_low, head + 0.165, gate_low + 0.45)
            canvas.square("licon", head, gate_low + 0.225, CONTACT)
            canvas.box("npc", head - 0.185, gate_low + 0.04, head + 0.185, gate_low + 0.41)
            canvas.box("li", min(head, centre) - CONTACT / 2, gate_low + 0.06, max(head, centre) + CONTACT / 2, gate_low + 0.39)

        # shared gate with a contact at each end
        canvas.box("poly", dummy_left + strip + 0.34, gate_low, dummy_right - 0.34, gate_high)
        heads = (dummy_left + strip + 0.535, dummy_right - 0.535)
        gate_net = core_net("trim", TRIM_PORTS, "IB")
        for head in heads:
            pins.append((head, poly_head(canvas, head, (gate_low + gate_high) / 2, 0.37), gate_net))

        canvas.box("psdm", dummy_left - 0.125, bottom - 0.125, dummy_right + strip + 0.125, top + 0.125)
        canvas.box("lvtn", dummy_left - 0.18, bottom - 0.18, dummy_right + strip + 0.18, top + 0.18)
        canvas.box("nwell", x0 - 0.4, base - 0.4, x1 + 0.4, top + 1.3)
        return x1


# ============================================================================
# Resistor strings
# ============================================================================
# Horizontal res_high_po strips, stacked and joined head to head in li. The
# first end is contacted on the top strip's left head. The last end comes out
# beside the bottom strip's free head, on the left for an even count and on
# the right for an odd one.

class ResistorChain:
    pitch = 2.0
    head = 2.08

    def __init__(self, segments, first, last):
        assert all(width == 0.35 for width, _ in segments), "heads are drawn for res_high_po_0p35"
        self.segments, self.first, self.last = segments, first, last

    def width(self):
        margin = 0.8 if len(self.segments) % 2 == 0 else 2.0
        return 2.0 + max(length for _, length in self.segments) + 2 * self.head + margin

    def height(self):
        return 0.8 + len(self.segments) * self.pitch

    def draw(self, canvas, x0, base, pins):
        left = x0 + 2.0
        count = len(self.segments)
        rows = []
        for k, (width, length) in enumerate(self.segments):
            y = base + 0.8 + (count - 1 - k) * self.pitch
            right = left + 2 * self.head + length
            canvas.box("poly", left, y, right, y + width)
            canvas.box("polyres", left + self.head, y, right - self.head, y + width)
            canvas.box("npc", left - 0.095, y - 0.095, right + 0.095, y + width + 0.095)
            canvas.box("psdm", left - 0.11, y - 0.11, right + 0.11, y + width + 0.11)
            canvas.box("licon", left + 0.08, y + 0.08, left + self.head, y + width - 0.08)
            canvas.box("licon", right - self.head, y + 0.08, right - 0.08, y + width - 0.08)
            canvas.box("li", left, y, left + self.head + 0.08, y + width)
            canvas.box("li", right - self.head - 0.08, y, right, y + width)
            rows.append((y, right))
        top_y = rows[0][0] + 0.35
        canvas.box("rpm", left - 0.2, rows[-1][0] - 0.46, max(right for _, right in rows) + 0.2, top_y + 0.46)

        # head to head joints, alternating ends
        for k in range(count - 1):
            (upper, upper_right), (lower, lower_right) = rows[k], rows[k + 1]
            at = (upper_right - self.head + 0.5) if k % 2 == 0 else left + 0.5
            canvas.box("li", at, lower, at + 0.3, upper + 0.35)

        # ends
        y = rows[0][0] + 0.175
        canvas.square("mcon", left + 1.6, y, CONTACT)
        pins.append((left + 1.6, y - CONTACT / 2 - 0.06, self.first))
        y, right = rows[-1][0] + 0.175, rows[-1][1]
        if count % 2 == 0:
            canvas.box("li", left - 1.4, y - 0.175, left, y + 0.175)
            exit_x = left - 1.2
        else:
            canvas.box("li", right, y - 0.175, right + 1.4, y + 0.175)
            exit_x = right + 1.2
        canvas.square("mcon", exit_x, y, CONTACT)
        pins.append((exit_x, y - CONTACT / 2 - 0.06, self.last))
        return x0 + self.width()


# ============================================================================
# Rows, channels and spines
# ============================================================================
# Every pin rises in met1 to a met2 track of its net in the channel above its
# row. A net on more than one row gets a met3 spine near the middle of its
# pins. Nothing else in the rows uses met3.

class Row:
    def __init__(self, name, blocks):
        self.name, self.blocks = name, blocks


class Routing:
    def __init__(self):
        self.rows = []          # (row, pins, tracks)
        self.spine_x = {}
        self.spans = {}
        self.right = 0.0


def channel(nets, quiet, loud):
    """Track slots of a channel. Quiet nets take the lowest slots, where their
    risers are shortest, each with an empty slot above it. Loud nets take the
    highest, in their given order upward, where no spine runs over them."""
    slots = []
    for net in sorted(nets - set(loud), key=lambda one: (one not in quiet, one)):
        slots += [net, None] if net in quiet else [net]
    return slots + [net for net in loud if net in nets]


def place_rows(canvas, rows, forced_right, quiet, loud):
    routing = Routing()
    base = 0.0
    for row in rows:
        pins, x = [], 0.0
        height = max(block.height() for block in row.blocks)
        for block in row.blocks:
            x = block.draw(canvas, x, base + height - block.height(), pins) + GROUP_GAP
        routing.right = max(routing.right, x)
        top = base + height + 0.6
        slots = channel({net for _, _, net in pins}, quiet, loud)
        tracks = {net: top + 0.3 + k * TRACK_PITCH for k, net in enumerate(slots) if net}
        routing.rows.append((row, pins, tracks))
        base = top + 0.3 + len(slots) * TRACK_PITCH + 1.5

    # spines, sensitive nets first
    rows_of, xs_of = {}, {}
    for _, pins, tracks in routing.rows:
        for net, y in tracks.items():
            rows_of.setdefault(net, []).append(y)
        for x, _, net in pins:
            xs_of.setdefault(net, []).append(x)
    spined = [net for net, ys in rows_of.items() if len(ys) > 1 or net in forced_right]
    spined.sort(key=lambda net: (net not in forced_right, net not in quiet, net))
    # Other spines keep three pitches from a quiet one, whose capacitance
    # sets a pole of the loop.
    taken = []

    def taken_by(net):
        return [(x, lo, hi, 3 if (net in quiet) != other_quiet else 1) for x, lo, hi, other_quiet in taken]

    edge = routing.right + 1.0
    for net in spined:
        low, high = min(rows_of[net]) - 0.3, max(rows_of[net]) + 0.3
        if net in forced_right:
            x = edge + forced_right.index(net) * SPINE_PITCH
        else:
            xs = sorted(xs_of[net])
            want = round(xs[len(xs) // 2] / SPINE_PITCH) * SPINE_PITCH
            for step in range(1000):
                x = want + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
                if x > 1.0 and all(abs(x - other) > pitch * SPINE_PITCH - 0.01 or high + 0.6 < lo or low - 0.6 > hi
                                   for other, lo, hi, pitch in taken_by(net)):
                    break
            else:
                raise SystemExit(f"no room for the spine of {net}")
        taken.append((x, low, high, net in quiet))
        routing.spine_x[net] = x
        routing.spans[net] = (low + 0.3, high - 0.3)

    for row, pins, tracks in routing.rows:
        for x, bottom, net in pins:
            y = tracks[net]
            canvas.box("met1", x - PIN_WIDTH / 2, bottom, x + PIN_WIDTH / 2, y + VIA1 / 2 + 0.085)
            canvas.square("via1", x, y, VIA1)
        for net, y in tracks.items():
            xs = [x for x, _, one in pins if one == net]
            low, high = min(xs) - 0.2, max(xs) + 0.2
            if net in routing.spine_x:
                low, high = min(low, routing.spine_x[net] - 0.3), max(high, routing.spine_x[net] + 0.3)
                canvas.square("via2", routing.spine_x[net], y, VIA2)
            canvas.box("met2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
    return routing


def draw_spines(canvas, routing, reach):
    for net, x in routing.spine_x.items():
        low, high = routing.spans[net]
        low, high = min(low, reach.get(net, (low, high))[0]), max(high, reach.get(net, (low, high))[1])
        canvas.box("met3", x - SPINE_WIDTH / 2, low - 0.3, x + SPINE_WIDTH / 2, high + 0.3)


def label_ports(canvas, routing, ports):
    for net in ports:
        if net in routing.spine_x:
            low, high = routing.spans[net]
            canvas.label("met3", net, routing.spine_x[net], (low + high) / 2)
            continue
        for _, pins, tracks in routing.rows:
            if net in tracks:
                x = min(x for x, _, one in pins if one == net)
                canvas.label("met2", net, x, tracks[net])
                break


# ============================================================================
# Compensation plates
# ============================================================================
# Cs and the seven segment units stand in a grid of two columns right of the
# spines, bottom row first. Every met3 bottom plate is VIN and takes a met3
# bar from the VIN spine, the rightmost one, or from its neighbour in the
# first column, so no met3 bar crosses a spine. Every met4 top plate takes a
# met4 bar from its own spine over the others. A second-column unit on the
# net of its neighbour is joined to it in met4 instead, and the seg3 unit
# takes its bar over the free space above the shorter Cs.

PLATE_GRID = [("amp_seg1", "amp_seg1"), ("amp_seg1", "amp_seg1"), ("amp_seg2", "amp_seg2"),
              ("amp_cz_plate", "amp_seg3")]
PLATE_GAP = 3.0


def draw_plate(canvas, x0, y0, width, length):
    """MIM plate with its met3 corner at (x0, y0), giving back its middle height."""
    canvas.box("met3", x0, y0, x0 + width + 0.4, y0 + length + 0.4)
    canvas.box("capm", x0 + 0.2, y0 + 0.2, x0 + 0.2 + width, y0 + 0.2 + length)
    canvas.box("met4", x0 + 0.395, y0 + 0.395, x0 + width + 0.005, y0 + length + 0.005)
    count = min(20, int((min(width, length) - 4.0) / 0.4))
    for i in range(count):
        for j in range(count):
            canvas.square("via3", x0 + 2.0 + 0.4 * i, y0 + length / 2 - 0.2 * (count - 1) + 0.4 * j, VIA3)
    return y0 + length / 2


def plate_size(net):
    return AMP_CS if net == "amp_cz_plate" else AMP_UNIT


def draw_plates(canvas, spine_x):
    """Cs and the segment units with their bars. The return value is the reach of each spine."""
    drawn = [net for nets in PLATE_GRID for net in nets]
    assert all(drawn.count(f"amp_{net}") == count for net, count in AMP_UNITS.items()) and "amp_cz_plate" in drawn
    vin_x = spine_x["VIN"]
    column_pitch = AMP_UNIT[0] + 0.4 + PLATE_GAP
    row_pitch = AMP_UNIT[1] + 0.4 + PLATE_GAP
    joints = {}
    for row, nets in enumerate(PLATE_GRID):
        y = row * row_pitch
        right = vin_x - SPINE_WIDTH / 2 + 0.2
        for column, net in enumerate(nets):
            x0 = vin_x + PLATE_GAP + column * column_pitch
            width, length = plate_size(net)
            middle = draw_plate(canvas, x0, y, width, length)
            canvas.box("met3", right - 0.2, y + 1.0, x0 + 0.2, y + 5.0)
            if column and net == nets[column - 1]:
                canvas.box("met4", right - 1.0, middle - 2.0, x0 + 1.0, middle + 2.0)
            else:
                if column:
                    middle = y + (plate_size(nets[column - 1])[1] + length) / 2 + 0.4
                canvas.box("met4", spine_x[net] - 0.3, middle - 2.0, x0 + 1.0, middle + 2.0)
                canvas.square("via3", spine_x[net], middle, VIA3)
                joints.setdefault(net, []).append(middle)
            right = x0 + width + 0.4
    reach = {net: (min(ys), max(ys)) for net, ys in joints.items()}
    reach["VIN"] = (1.0, (len(PLATE_GRID) - 1) * row_pitch + 5.0)
    return reach


def draw_comparator_caps(canvas, routing, rows_top):
    """XHC1 to XHC3, each over its own comparator. A met3 riser from each cmp
    track takes a via3 and a met4 bar into the top plate. One met3 bar joins
    the bottom plates to the VSS spine. The return value is its reach."""
    vss_x = routing.spine_x["VSS"]
    width, length = AMP_HC
    y0 = rows_top + 3.0
    joint_y = y0 - 1.5
    lefts = []
    for k in SEGMENTS:
        net = f"amp_cmp{k}"
        _, pins, tracks = next(one for one in routing.rows if net in one[2])
        xs = [x for x, _, one in pins if one == net]
        track_y = tracks[net]

        # The riser keeps clear of every spine that ends in this channel.
        near = [x for one, x in routing.spine_x.items() if one == "VSS" or routing.spans[one][1] > track_y - 3.0]
        want = (min(xs) + max(xs)) / 2
        for step in range(200):
            riser_x = snap(want + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            if all(abs(riser_x - x) > SPINE_PITCH + 0.1 for x in near):
                break
        else:
            raise SystemExit(f"no room for the {net} riser")
        x0 = max(0.0, riser_x - width / 2)

        # The VSS spine rises into the bottom plates, so it must stand under
        # a plate or well clear of its capm edge (capm.11).
        if x0 - 1.6 < vss_x < x0 + 0.5:
            x0 = vss_x - 1.0
        elif x0 + width - 0.1 < vss_x < x0 + width + 2.0:
            x0 = vss_x - width + 0.6
        assert x0 + 1.0 < riser_x < x0 + width - 0.5
        assert not lefts or x0 > lefts[-1] + width + 0.4 + 1.0, "comparator plates overlap"

        # riser and bar
        canvas.square("via2", riser_x, track_y, VIA2)
        canvas.box("met2", min(riser_x - 0.3, min(xs)), track_y - TRACK_WIDTH / 2, max(riser_x + 0.3, max(xs)),
                   track_y + TRACK_WIDTH / 2)
        canvas.box("met3", riser_x - SPINE_WIDTH / 2, track_y - 0.2, riser_x + SPINE_WIDTH / 2, joint_y + 0.2)
        canvas.square("via3", riser_x, joint_y, VIA3)
        canvas.box("met4", riser_x - 0.5, joint_y - 0.3, riser_x + 0.5, y0 + 3.0)
        draw_plate(canvas, x0, y0, width, length)
        lefts.append(x0)

    # VSS into the bottom plates
    right = lefts[-1] + width + 0.4
    assert right < routing.right, "comparator plates over the spines"
    canvas.box("met3", min(vss_x - SPINE_WIDTH / 2, lefts[0] + 1.0), y0 + 1.0,
               max(vss_x + SPINE_WIDTH / 2, right - 1.0), y0 + 5.0)
    return {"VSS": (rows_top, y0 + 5.0)}


# ============================================================================
# Floorplan
# ============================================================================

def amp(name, *args, **kwargs):
    return device(AMP, AMP_PORTS, "amp", name, *args, **kwargs)


def trim(name, *args, **kwargs):
    return device(TRIM, TRIM_PORTS, "trim", name, *args, **kwargs)


def buf(name, *args, **kwargs):
    return device(BUF, BUF_PORTS, "buf", name, *args, **kwargs)


def amp_pair(left, right, body):
    """Two amplifier devices on a shared terminal, with a dummy on either side."""
    kind, _, _, _, _, width, length = AMP[left]
    edge = dummy_island(kind, width, length, core_net("amp", AMP_PORTS, body))
    return [edge, merged(AMP, AMP_PORTS, "amp", left, right), edge]


def build():
    canvas = Canvas("core")
    rows = []

    # trim DAC
    rows.append(Row("trim array", [TrimArray("VIN")]))
    rows.append(Row("trim switches", [
        Group("VIN", [merged(TRIM, TRIM_PORTS, "trim", f"XSO{bit}", f"XSR{bit}") for bit in range(6)]
              + [trim(f"XIP{bit}") for bit in range(6)]),
        Group("VSS", [trim(f"XIN{bit}") for bit in range(6)]),
    ]))

    # amplifier, folding sinks
    # XN1/XN2 interleave drain by drain in 8 um fingers, as wide as XNS, and
    # swap places about the middle. Both ends of the island are drains, so the
    # dummies stand apart.
    folding = ["XN1", "XN2", "XN1", "XN2", "XN1", "XN2", "XN1", "XN2", "XN1", "XN2"]
    sink_dummy = dummy_island("nfet", AMP["XNS"][5], AMP["XNS"][6], "VSS")
    rows.append(Row("folding", [
        Group("VSS", [sink_dummy, interleaved(AMP, AMP_PORTS, "amp", folding), sink_dummy,
                      amp("XNS"), amp("XZB", 8), amp("XNP"), amp("XNCT"), amp("XNCB")]),
    ]))

    # input pair, tail and mirror
    # XP1/XP2 in units of two 10 um fingers, (ABBA) x 6, in their own well on
    # tail. The end dummies are tied to tail because a VIN diffusion would
    # forward-bias that well. XPM1/XPM2 keep their single fingers side by side
    # on a shared source, between dummies.
    pair = ["XP1", "XP2", "XP2", "XP1"] * 6
    rows.append(Row("input pair", [
        Group("amp_tail", [paired(AMP, AMP_PORTS, "amp", pair, dummy="amp_tail")]),
        Group("VIN", amp_pair("XPM1", "XPM2", "VIN") + [amp("XPT", 6), amp("XPB"), amp("XPS"), amp("XPN")]),
    ]))
    rows.append(Row("amplifier bias", [
        Group("VSS", [amp(name) for name in ("XZE", "XZHN", "XSFN", "XSRN", "XICN", "XIEN", "XIRN")]),
        Group("VIN", [amp(name) for name in ("XPCT", "XPCB", "XSFP", "XSRP", "XZP", "XZHP", "XICP", "XIEP", "XIRP")]),
        Group("amp_zp_mid", [amp("XZF", 4)]),
    ]))

    # output branch
    # Every device on EA_OUT sits in this row around the n/p boundary, and the
    # Rz chain starts right above, so EA_OUT and rz_top stay short. Both load
    # the output pole Rz C(EA_OUT).
    rows.append(Row("output", [
        Group("VSS", [amp(name) for name in ("XNC1", "XNC2", "XEQN", "XZSN")]),
        Group("VIN", [amp("XZSP"), amp("XEQP"), amp("XPC2"), amp("XPC1")]),
    ]))
    rows.append(Row("rz", [ResistorChain(AMP_RZ, "amp_rz_top", "amp_cz_plate")]))

    # buffer, shunt mirrors
    # Every shunt unit stands in a diffusion of its own, in the one finger of
    # its netlist, with its diode in the middle and a dummy at each end.
    follower = mirror_islands(buf("XND"), [buf(f"XNS{k}") for k in range(1, 9)])
    assist = mirror_islands(buf("XNAD"), [buf(f"XNA{k}") for k in range(1, 13)])
    rows.append(Row("buffer sinks", [Group("VSS", follower), Group("VSS", assist)]))

    # buffer, input
    # Every device on EA_IN sits in this row of short islands, so its risers
    # stay short. XA1/XA2, XA3/XA4 and XC1/XC2 stand in single fingers on a
    # shared source, between dummies. XA3/XA4 and the clamp XAC share the
    # RTAIL well, and the two assist pairs stand side by side.
    assist_dummy = dummy_island("pfet", BUF["XA1"][5], BUF["XA1"][6], "buf_ATAIL")
    replica_dummy = dummy_island("pfet", BUF["XA3"][5], BUF["XA3"][6], "buf_RTAIL")
    ceiling_dummy = dummy_island("nfet", BUF["XC1"][5], BUF["XC1"][6], "VSS")
    assist_pair = [assist_dummy, merged(BUF, BUF_PORTS, "buf", "XA1", "XA2"), assist_dummy]
    replica_pair = [replica_dummy, merged(BUF, BUF_PORTS, "buf", "XA3", "XA4"), replica_dummy, buf("XAC")]
    ceiling_pair = [ceiling_dummy, merged(BUF, BUF_PORTS, "buf", "XC1", "XC2"), ceiling_dummy]
    rows.append(Row("buffer input", [
        Group("GATE", [buf("XSF")]),
        Group("buf_ATAIL", assist_pair),
        Group("buf_RTAIL", replica_pair),
        Group("VSS", ceiling_pair + [buf(name) for name in ("XCT", "XCS", "XCB", "XSW", "XNC", "XNAC", "XIN")]),
    ]))

    # buffer, pull-ups and replica
    # The replica group holds every copy of XRP1: XRP2 into GATE, XAR into
    # RTAIL and the comparator shares XR1 to XR3. XR1,
    # with the lowest threshold, stands next to XRP1.
    # Every device here keeps the single finger of its netlist, XCU at 40 um
    # included. Split fingers fall in other model bins and carry other
    # currents at the same bias, which would move the segment thresholds
    # away from the schematic's. The 40 um finger is beyond the latch-up
    # distance from the tap strip, so a tap column stands beside it.
    # XCD stands on the other side of XCU, and CDRV is a quiet net. The pole
    # of CDRV lies near the crossing at ff_hot and 2 mA, where 20 fF of its
    # wiring cost about 3 degrees (stability, extracted core).
    replica = [buf("XREP"), buf("XRP2"), amp("XR2"), amp("XR1"), buf("XRP1"), amp("XR3"), buf("XAR")]
    rows.append(Row("buffer drivers", [
        Group("VSS", [buf("XRN1"), buf("XRN2")]),
        Group("VIN", [TapColumn(False, "VIN", BUF["XCU"][5]), buf("XCU"), buf("XCD")]),
        Group("VIN", [buf("XPU"), buf("XHU")] + replica
              + [buf(name) for name in ("XAT", "XFP", "XCP", "XPB", "XIP")]),
    ]))
    rows.append(Row("floor string", [ResistorChain(BUF_FLOOR, "buf_FLOOR", "VSS")]))
    rows.append(Row("ceiling string", [ResistorChain(BUF_CEIL, "VIN", "buf_CEIL")]))

    # segment follower and threshold sinks
    # XSK1 to XSK3 copy their diode XNH in its 8 um finger and XHX1 to XHX3
    # keep its length, all beside it between dummies, because their 0.5 uA
    # and 0.125 uA against the replica shares set the segment thresholds.
    threshold_dummy = dummy_island("nfet", AMP["XNH"][5], AMP["XNH"][6], "VSS")
    thresholds = [threshold_dummy] + [amp(name) for name in ("XHX1", "XHX2", "XSK1", "XNH", "XSK2", "XSK3", "XHX3")]
    rows.append(Row("segment follower", [
        Group("VIN", [amp("XFT"), amp("XPH")]),
        Group("amp_ftail", amp_pair("XF1", "XF2", "ftail")),
        Group("VSS", amp_pair("XFM1", "XFM2", "VSS")),
        Group("VSS", thresholds + [threshold_dummy]),
    ]))

    # segment comparators
    # cmpK, onK and offK swing rail to rail, so each comparator, its inverters
    # and the switches of its segment stand in the top row, far from EA_OUT,
    # EA_IN, rz_top, bias_n and REPP, with its XHC plate right above. These
    # nets take the top tracks of the channel, where no spine runs over them.
    # The shares and sinks carry little swing under the cascodes and come up
    # on spines.
    comparators = []
    for k in SEGMENTS:
        comparators += [
            Group("VSS", [amp(f"{name}{k}") for name in ("XSC", "XHE", "XIN", "XON")]
                  + [amp(f"XS{k}N"), amp(f"XD{k}N")]),
            Group("VIN", [amp(f"{name}{k}") for name in ("XRC", "XIP", "XOP")] + [amp(f"XS{k}P"), amp(f"XD{k}P")]),
        ]
    rows.append(Row("comparators", comparators))

    ports = ["VIN", "VSS", "VREF", "FB", "EA_OUT", "EA_IN", "GATE", "THRESHOLD", "IB_AMP", "IB_TRIM", "IB_BUF",
             "CAL", "EQ", "HOLD", "READY"] + [f"T{bit}" for bit in range(6)]

    # nets kept short or apart
    quiet = {"EA_OUT", "EA_IN", "amp_rz_top", "buf_CDRV"}
    loud = [f"amp_{net}{k}" for k in SEGMENTS for net in ("off", "on", "cmp")]
    routing = place_rows(canvas, rows, ["amp_cz_plate"] + [f"amp_seg{k}" for k in SEGMENTS] + ["VIN"], quiet, loud)
    rows_top = max(y for _, _, tracks in routing.rows for y in tracks.values()) + 0.3
    reach = draw_plates(canvas, routing.spine_x)
    reach.update(draw_comparator_caps(canvas, routing, rows_top))
    draw_spines(canvas, routing, reach)
    label_ports(canvas, routing, ports)

    # every table entry drawn exactly once
    for block, table in (("amp", AMP), ("trim", TRIM), ("buf", BUF)):
        drawn = [name for one, name in PLACED if one == block]
        missing = sorted(set(table) - set(drawn))
        twice = sorted({name for name in drawn if drawn.count(name) > 1})
        if missing or twice or set(drawn) - set(table):
            raise SystemExit(f"{block}: not drawn {missing}, drawn twice {twice}, unknown {sorted(set(drawn) - set(table))}")
    return canvas


if __name__ == "__main__":
    build().layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/core.gds")
