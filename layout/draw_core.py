# =============================================================================
# draw_core.py  Hand-placed layout of the drawn core
# =============================================================================
# Run by klayout -zz -r layout/draw_core.py [-rd out=PATH], with KLAYOUT_PATH
# on the PDK's klayout folder so that the SG13_dev PCell library is loaded.

import os

import pya

OUT = globals().get("out", "build/gds/core.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
M2_PIN  = (10, 2)
VIA2    = (29, 0)
METAL3  = (30, 0)
M3_PIN  = (30, 2)
NWELL   = (31, 0)
PSD     = (14, 0)

# -----------------------------------------------------------------------------
# Dimensions (um)
# -----------------------------------------------------------------------------

VIA      = 0.19     # Via1 and Via2
PAD      = 0.29     # metal around a via, 0.05 on every side
CONT_W   = 0.16
POLY_PAD = 0.30
M1_PAD   = 0.26     # metal 1 around a poly contact
LINE     = 0.26     # vertical metal 2 lines of the array
TRACK    = 0.20     # metal 3 tracks and word lines
PITCH    = 0.50     # metal 3 tracks
WELL     = 0.32     # n-well past p+ and short of n+ (NW.c, NW.d 0.31)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("core")
layer = {spec: ly.layer(*spec) for spec in
         (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, M2_PIN, VIA2,
          METAL3, M3_PIN, NWELL, PSD)}


# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer[spec]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, spec, x, y, size):
    rect(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(cell, spec, x1, x2, y, width=TRACK):
    rect(cell, spec, min(x1, x2) - width / 2, y - width / 2,
         max(x1, x2) + width / 2, y + width / 2)


def vline(cell, spec, x, y1, y2, width=PAD):
    rect(cell, spec, x - width / 2, min(y1, y2) - width / 2,
         x + width / 2, max(y1, y2) + width / 2)


def via1(cell, x, y):
    rect(cell, METAL1, x - PAD / 2, y - 0.16, x + PAD / 2, y + 0.16)
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL2, x, y, PAD)


def via2(cell, x, y):
    square(cell, METAL2, x, y, PAD)
    square(cell, VIA2, x, y, VIA)
    square(cell, METAL3, x, y, PAD)


def poly_contact(cell, x, y):
    square(cell, GATPOLY, x, y, POLY_PAD)
    square(cell, CONT, x, y, CONT_W)
    square(cell, METAL1, x, y, M1_PAD)


def label(cell, spec, pin, name, x1, y1, x2, y2):
    """Pin box and text on the pin purpose of a metal."""
    rect(cell, pin, x1, y1, x2, y2)
    cell.shapes(layer[pin]).insert(
        pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# -----------------------------------------------------------------------------
# PCells
# -----------------------------------------------------------------------------

class Device:
    """A placed PCell with its contact columns and gates in parent units.
    With no cell it is only measured."""

    def __init__(self, cell, kind, w, l, x, y, ng=1, turned=False):
        params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
        if kind in ("ptap1", "ntap1"):
            params = {"w": f"{w}u", "l": f"{l}u"}
        pcell = ly.create_cell(kind, "SG13_dev", params)
        active = pcell.dbbox_per_layer(layer[ACTIV])

        # Turned devices lie on their side: contacts below and above a
        # horizontal gate, centred on x, with the first contact row at y.
        if turned:
            shift = (active.bottom + active.top) / 2
            trans = pya.DCplxTrans(1, 90, False, x + shift, y)
        else:
            trans = pya.DCplxTrans(1, 0, False, x - active.left,
                                   y - active.bottom)
        if cell is not None:
            cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

        self.active = trans * active
        metal = {(b.left, b.bottom, b.right, b.top)
                 for b in (s.dbox for s in pcell.shapes(layer[METAL1]).each()
                           if s.is_box())}
        columns = [trans * pya.DBox(*b) for b in sorted(metal)]
        gates = {(b.left, b.bottom, b.right, b.top)
                 for b in (s.dbox for s in pcell.shapes(layer[GATPOLY]).each()
                           if s.is_box())}
        self.gates = [trans * pya.DBox(*b) for b in sorted(gates)]
        key = (lambda b: b.center().y) if turned else (lambda b: b.center().x)
        self.columns = sorted(columns, key=key)
        self.gates.sort(key=key)


# -----------------------------------------------------------------------------
# Bit cell
# -----------------------------------------------------------------------------
# Devices lie on their side, sources on the lower contact row and drains on
# the upper one, gates horizontal between them. Rows are mirrored about the
# source row, where neighbours share their bl, blb, vsrc and vdd contacts,
# and about D_AXIS above the drains.

S_ROW, GATE_Y, D_ROW, Q_ROW = 0.15, 0.435, 0.72, 0.83
D_AXIS = 1.08

X_AX_L, X_PD_L, X_PU_L = 0.00, 0.75, 1.73
X_PU_R, X_PD_R, X_AX_R = 3.83, 4.81, 5.56
X_WL_L, X_WL_R = X_AX_L - 0.62, X_AX_R + 0.62

# Cross-coupling in the gap between the loads. The left gate poly ends in
# its contact at X_QB, the right one turns up at X_Q to a contact above the
# drain row, and qb runs at gate height from X_QB to X_QB_UP and climbs to
# the drain row there. Nothing in the gap lies on the shared source row.
X_QB, X_Q, X_QB_UP = 2.44, 2.94, 3.35

bitcell = ly.create_cell("bitcell")
# access, driver and load of each half
for kind, w, l, x in (("nmos", 0.15, 0.13, X_AX_L),
                      ("nmos", 0.22, 0.13, X_PD_L),
                      ("pmos", 0.40, 0.20, X_PU_L),
                      ("pmos", 0.40, 0.20, X_PU_R),
                      ("nmos", 0.22, 0.13, X_PD_R),
                      ("nmos", 0.15, 0.13, X_AX_R)):
    Device(bitcell, kind, w, l, x, 0, turned=True)

# gate poly, full contact width up to the q contact to leave no notch
GATE_LO, GATE_HI = 0.37, 0.50
HALF = POLY_PAD / 2
rect(bitcell, GATPOLY, X_PD_L, GATE_LO, X_QB + HALF, GATE_HI)
poly_contact(bitcell, X_QB, GATE_Y)
rect(bitcell, GATPOLY, X_Q - HALF, GATE_LO, X_PD_R, GATE_HI)
rect(bitcell, GATPOLY, X_Q - HALF, GATE_LO, X_Q + HALF, Q_ROW)
poly_contact(bitcell, X_Q, Q_ROW)

# q and qb straps
rect(bitcell, METAL1, X_AX_L, D_ROW - 0.08, X_PU_L, D_ROW + 0.08)
rect(bitcell, METAL1, X_PU_L, Q_ROW - 0.08, X_Q, Q_ROW + 0.08)
rect(bitcell, METAL1, X_QB, GATE_Y - 0.08, X_QB_UP + 0.08, GATE_Y + 0.08)
rect(bitcell, METAL1, X_QB_UP - 0.08, GATE_Y - 0.08, X_QB_UP + 0.08,
     D_ROW + 0.08)
rect(bitcell, METAL1, X_QB_UP - 0.08, D_ROW - 0.08, X_AX_R, D_ROW + 0.08)

# Word line, poly to metal 3 at both ends. The metal 2 pad is stretched
# along x to its minimum area, because rows sharing a source row leave no
# room for it along y.
for x, gate_x in ((X_WL_L, X_AX_L), (X_WL_R, X_AX_R)):
    rect(bitcell, GATPOLY, x, GATE_LO, gate_x, GATE_HI)
    poly_contact(bitcell, x, GATE_Y)
    via1(bitcell, x, GATE_Y)
    via2(bitcell, x, GATE_Y)
    rect(bitcell, METAL2, x - 0.25, GATE_Y - PAD / 2, x + 0.25,
         GATE_Y + PAD / 2)
hline(bitcell, METAL3, X_WL_L, X_WL_R, GATE_Y)

# sources down to the vertical lines
for x in (X_AX_L, X_PD_L, X_PU_L, X_PU_R, X_PD_R, X_AX_R):
    via1(bitcell, x, S_ROW)

# One n-well for both loads, and their implant up to D_AXIS, because the
# PCells' own pSD stops 0.04 um short of the mirrored row's.
rect(bitcell, NWELL, X_PD_L + 0.15 + WELL, S_ROW,
     X_PD_R - 0.15 - WELL, D_AXIS)
for x in (X_PU_L, X_PU_R):
    rect(bitcell, PSD, x - 0.50, S_ROW, x + 0.50, D_AXIS)


# -----------------------------------------------------------------------------
# Column
# -----------------------------------------------------------------------------
# Sixteen rows in pairs, row 0 at the bottom next to the mux. A tap strip
# below row 0, between rows 7 and 8 and above row 15 holds the substrate tie
# under the vss line and the n-well tie between the two vdd lines.

PAIR = 2 * (D_AXIS - S_ROW)
TIE_GAP = 1.08     # centre of a tap strip to the next source row
X_VSS = -1.30
X_MID = (X_PU_L + X_PU_R) / 2

JUNCTION_TOP = 0.0
strip_y = [JUNCTION_TOP + 1.10]
row_y = []
for index in range(16):
    pair, upper = divmod(index, 2)
    if index == 8:
        strip_y.append(row_y[7] + 2 * D_AXIS - S_ROW + TIE_GAP)
    first = strip_y[-1] + TIE_GAP - S_ROW
    y = first + (pair % 4) * PAIR
    row_y.append(y)
    if upper:
        trans = pya.DCplxTrans(1, 0, True, 0, y + 2 * D_AXIS)
    else:
        trans = pya.DCplxTrans(1, 0, False, 0, y)
    top.insert(pya.DCellInstArray(bitcell.cell_index(), trans))
strip_y.append(row_y[15] + 2 * D_AXIS - S_ROW + TIE_GAP)
ARRAY_TOP = strip_y[-1]


def array_ties(yc):
    Device(top, "ptap1", 0.78, 0.78, X_VSS - 0.39, yc - 0.39)
    via1(top, X_VSS, yc)
    Device(top, "ntap1", 1.0, 1.0, X_MID - 0.5, yc - 0.5)
    rect(top, METAL1, X_PU_L - PAD / 2, yc - 0.3, X_PU_R + PAD / 2, yc + 0.3)
    via1(top, X_PU_L, yc)
    via1(top, X_PU_R, yc)


for yc in strip_y:
    array_ties(yc)
rect(top, NWELL, X_PD_L + 0.15 + WELL, strip_y[0] - 0.80,
     X_PD_R - 0.15 - WELL, ARRAY_TOP + 0.80)

# word lines
for index, y in enumerate(row_y):
    gate = y + (2 * D_AXIS - GATE_Y if index % 2 else GATE_Y)
    label(top, METAL3, M3_PIN, f"wl{index}", X_WL_L - 0.1, gate - 0.1,
          X_WL_L + 0.1, gate + 0.1)


# -----------------------------------------------------------------------------
# Periphery
# -----------------------------------------------------------------------------
# Two row pairs under the column, each a p row above an n row. Sources and
# drains of the p row climb on metal 2 to metal 3 tracks in the channel above
# it, those of the n row drop to the channel below, and every gate meets its
# track in the channel between the rows. Devices stand in slots with a riser
# lane after each, so a net that spans channels turns on metal 2 next to its
# devices. Gate contacts sit 0.25 um left of the gate in p rows and right of
# it in n rows, so stubs from the two rows never share an x.

N, P = "nmos", "pmos"
PTAP, NTAP = "ptap1", "ntap1"

# Bit-line precharge and equaliser symmetric about eq with the mux legs
# outside, then data-line precharge, write driver and high-side hold.
BIT_LINES = [
    ((NTAP, 1.0, 1.0, 1, ["vdd"], None),
     (PTAP, 0.78, 0.78, 1, ["vss"], None)),
    ((P, 0.4, 0.13, 1, ["dl", "bl"], "csel_b"),
     (N, 1.2, 0.13, 1, ["dl", "bl"], "csel")),
    ((P, 0.5, 0.13, 1, ["vdd", "bl"], "pre_b"), None),
    ((P, 0.3, 0.13, 1, ["bl", "blb"], "pre_b"),
     (N, 0.74, 0.13, 1, ["vss", "wn2"], "din")),
    ((P, 0.5, 0.13, 1, ["blb", "vdd"], "pre_b"),
     (N, 0.74, 0.13, 1, ["wn2", "wh0_b"], "wden")),
    ((P, 0.4, 0.13, 1, ["blb", "dlb"], "csel_b"),
     (N, 1.2, 0.13, 1, ["blb", "dlb"], "csel")),
    ((P, 1.0, 0.13, 1, ["vdd", "dl"], "pre_b"),
     (N, 3.0, 0.13, 2, ["wn0", "dl", "wn0"], "wden")),
    ((P, 0.5, 0.13, 1, ["dl", "dlb"], "pre_b"),
     (N, 3.0, 0.13, 2, ["vss", "wn0", "vss"], "dinb")),
    ((P, 1.0, 0.13, 1, ["dlb", "vdd"], "pre_b"),
     (N, 3.0, 0.13, 2, ["vss", "wn1", "vss"], "din")),
    ((P, 1.0, 0.13, 1, ["vdd", "dl"], "wh0_b"),
     (N, 3.0, 0.13, 2, ["wn1", "dlb", "wn1"], "wden")),
    ((P, 1.0, 0.13, 1, ["dlb", "vdd"], "wh1_b"),
     (N, 0.74, 0.13, 1, ["dinb", "vss"], "din")),
    ((P, 1.12, 0.13, 1, ["dinb", "vdd"], "din"),
     (N, 0.74, 0.13, 1, ["vss", "wn3"], "dinb")),
    ((P, 1.12, 0.13, 1, ["vdd", "wh0_b"], "din"),
     (N, 0.74, 0.13, 1, ["wn3", "wh1_b"], "wden")),
    ((P, 1.12, 0.13, 1, ["wh0_b", "vdd"], "wden"),
     (PTAP, 0.78, 0.78, 1, ["vss"], None)),
    ((P, 1.12, 0.13, 1, ["vdd", "wh1_b"], "dinb"), None),
    ((P, 1.12, 0.13, 1, ["wh1_b", "vdd"], "wden"), None),
    ((NTAP, 1.0, 1.0, 1, ["vdd"], None), None),
]

# Sense amplifier and output. The input pair is split into halves of 1 um
# placed A B B A between off dummies, so a gradient along the row cancels.
SENSE = [
    (None, (PTAP, 0.78, 0.78, 1, ["vss"], None)),
    (None, (N, 1.0, 0.25, 1, ["vss", "vss"], "vss")),
    ((P, 0.3, 0.13, 1, ["vdd", "x0"], "sae"),
     (N, 1.0, 0.25, 1, ["x0", "tail"], "dl")),
    ((P, 0.5, 0.13, 1, ["vdd", "o0"], "sae"),
     (N, 1.0, 0.25, 1, ["tail", "x1"], "dlb")),
    ((P, 0.5, 0.13, 1, ["vdd", "o0"], "o1"),
     (N, 1.0, 0.25, 1, ["x1", "tail"], "dlb")),
    ((P, 0.5, 0.13, 1, ["o1", "vdd"], "o0"),
     (N, 1.0, 0.25, 1, ["tail", "x0"], "dl")),
    ((P, 0.5, 0.13, 1, ["o1", "vdd"], "sae"),
     (N, 1.0, 0.25, 1, ["vss", "vss"], "vss")),
    ((P, 0.3, 0.13, 1, ["x1", "vdd"], "sae"),
     (N, 2.0, 0.13, 2, ["vss", "tail", "vss"], "sae")),
    ((P, 1.12, 0.13, 1, ["set", "vdd"], "o0"),
     (N, 1.0, 0.13, 1, ["x0", "o0"], "o1")),
    ((P, 1.12, 0.13, 1, ["vdd", "rst"], "o1"),
     (N, 1.0, 0.13, 1, ["o1", "x1"], "o0")),
    ((NTAP, 1.0, 1.0, 1, ["vdd"], None),
     (N, 0.74, 0.13, 1, ["set", "vss"], "o0")),
    ((P, 1.12, 0.13, 1, ["vdd", "nl0"], "rst"),
     (N, 0.74, 0.13, 1, ["vss", "rst"], "o1")),
    ((P, 1.12, 0.13, 1, ["nl0", "qd"], "qdb"),
     (N, 0.74, 0.13, 1, ["qd", "vss"], "rst")),
    ((P, 1.12, 0.13, 1, ["vdd", "nl1"], "set"),
     (N, 0.74, 0.13, 1, ["vss", "qd"], "qdb")),
    ((P, 1.12, 0.13, 1, ["nl1", "qdb"], "qd"),
     (N, 0.74, 0.13, 1, ["qdb", "vss"], "set")),
    ((P, 1.0, 0.13, 1, ["qn", "vdd"], "qd"),
     (N, 0.74, 0.13, 1, ["vss", "qdb"], "qd")),
    (None, (N, 0.64, 0.13, 1, ["qn", "vss"], "qd")),
    ((P, 2.24, 0.13, 2, ["vdd", "q", "vdd"], "qn"),
     (N, 1.48, 0.13, 2, ["vss", "q", "vss"], "qn")),
    ((NTAP, 1.0, 1.0, 1, ["vdd"], None),
     (PTAP, 0.78, 0.78, 1, ["vss"], None)),
]

# slot geometry
X_SLOTS   = 0.60
LANE_GAP  = 0.75
OFFSET    = 0.25
RISE      = 0.45     # via on a device to the nearest track
GATE_DROP = 0.55     # active edge to the centre of a gate contact
X_LANES   = [-0.50, 0.00]    # dl and dlb between the pairs, left of the slots
SUPPLY    = ("vdd", "vss")


class Channel:
    """Metal 3 tracks between two rows, packed where nets do not overlap."""

    def __init__(self, name):
        self.name = name
        self.stubs = []       # net, x, y of the via the stub starts from
        self.track = {}

    def nets(self):
        return list(dict.fromkeys(net for net, x, y in self.stubs))

    def span(self, net, extra):
        xs = [x for name, x, y in self.stubs if name == net] + extra
        return min(xs), max(xs)

    def pack(self, extras):
        """Track index of each net, left-edge first."""
        spans = sorted((self.span(net, extras.get(net, [])), net)
                       for net in self.nets())
        ends = []
        index = {}
        for (left, right), net in spans:
            for k, end in enumerate(ends):
                if left - end >= 0.60:
                    ends[k] = right
                    index[net] = k
                    break
            else:
                index[net] = len(ends)
                ends.append(right)
        self.index = index
        return len(ends)


def entry_device(entry, x=0.0, y=0.0, cell=None):
    kind, w, l, ng, nets, gate = entry
    return Device(cell, kind, w, l, x, y, ng=ng)


risers = {}          # net: [x, [y, ...]]
channels = []
m2_segments = []     # net, x, y1, y2, half width, for the clash check


def stub(net, x, y1, y2):
    """Metal 2 as wide as its via pads, which leaves no notch between them."""
    vline(top, METAL2, x, y1, y2, PAD)
    m2_segments.append((net, x, min(y1, y2) - PAD / 2, max(y1, y2) + PAD / 2,
                        PAD / 2))


def slot_places(slots):
    """Row, entry and left edge of every device, the riser lanes between
    slots and the right edge."""
    x = X_SLOTS
    placed = []
    lanes = []
    for p_entry, n_entry in slots:
        width = max(entry_device(e).active.width()
                    for e in (p_entry, n_entry) if e)
        placed += [(row, entry, x) for row, entry in (("p", p_entry),
                                                     ("n", n_entry)) if entry]
        x += width + LANE_GAP
        lanes.append(x - LANE_GAP / 2)
    return placed, lanes[:-1], x - LANE_GAP


def lay_pair(slots, top_y, fixed_lanes):
    """Place one row pair below top_y and return the bottom of its channels."""
    placed, lanes, right = slot_places(slots)

    # stubs on a trial placement, to size the channels
    upper, middle, lower = (Channel(name)
                            for name in ("upper", "middle", "lower"))
    for row, entry, x in placed:
        device = entry_device(entry, x)
        kind, w, l, ng, nets, gate = entry
        side = upper if row == "p" else lower
        if kind in (PTAP, NTAP):
            side.stubs.append((nets[0], device.active.center().x, 0.0))
            continue
        for column, net in zip(device.columns, nets):
            side.stubs.append((net, column.center().x, 0.0))
        xs = [g.center().x for g in device.gates]
        centre = (xs[0] + xs[-1]) / 2
        middle.stubs.append(
            (gate, centre - OFFSET if row == "p" else centre + OFFSET, 0.0))

    # risers: nets in two channels of the pair, or joined from outside
    where = {}
    for channel in (upper, middle, lower):
        for net in channel.nets():
            where.setdefault(net, set()).add(channel.name)
    free = list(lanes)
    for net, names in where.items():
        if net in SUPPLY or net in risers:
            continue
        if len(names) < 2 and net not in fixed_lanes:
            continue
        if net in fixed_lanes:
            risers[net] = [fixed_lanes[net], []]
            continue
        xs = [x for channel in (upper, middle, lower)
              for name, x, y in channel.stubs if name == net]
        centre = sum(xs) / len(xs)
        lane = min(free, key=lambda lane: abs(lane - centre))
        free.remove(lane)
        risers[net] = [lane, []]

    def extras(channel):
        extra = {}
        for net in channel.nets():
            if net in risers:
                extra[net] = [risers[net][0]]
            elif net == "vss":
                extra[net] = [X_VSS]
            elif net == "vdd":
                extra[net] = [X_VDD]
        return extra

    counts = {channel.name: channel.pack(extras(channel))
              for channel in (upper, middle, lower)}

    # vertical placement
    p_height = max(entry_device(e).active.height()
                   for row, e, x in placed if row == "p")
    n_height = max(entry_device(e).active.height()
                   for row, e, x in placed if row == "n")
    upper_y = [top_y - PITCH * k for k in range(counts["upper"])]
    p_base = upper_y[-1] - RISE - 0.16 - p_height
    middle_top = p_base - GATE_DROP - RISE
    middle_y = [middle_top - PITCH * k for k in range(counts["middle"])]
    n_top = middle_y[-1] - RISE - GATE_DROP
    lower_top = n_top - n_height - 0.16 - RISE
    lower_y = [lower_top - PITCH * k for k in range(counts["lower"])]
    for channel, ys in ((upper, upper_y), (middle, middle_y),
                        (lower, lower_y)):
        channel.track = {net: ys[k] for net, k in channel.index.items()}
        channel.extra = extras(channel)
        channel.stubs = []

    # devices, contacts and stubs
    p_box = pya.DBox()
    implants = [pya.DBox()]
    for row, entry, x in placed:
        kind, w, l, ng, nets, gate = entry
        probe = entry_device(entry)
        if row == "p":
            device = entry_device(entry, x, p_base, top)
        else:
            device = entry_device(entry, x, n_top - probe.active.height(), top)
        if row == "p":
            p_box += device.active
        if kind == P:
            implants[-1] += device.active
        elif kind == NTAP and not implants[-1].empty():
            implants.append(pya.DBox())
        side = upper if row == "p" else lower

        if kind in (PTAP, NTAP):
            centre = device.active.center()
            via1(top, centre.x, centre.y)
            side.stubs.append((nets[0], centre.x, centre.y))
            continue

        for column, net in zip(device.columns, nets):
            cx = column.center().x
            if row == "p":
                cy = column.top - PAD / 2
                rect(top, METAL1, cx - 0.105, cy - PAD / 2, cx + 0.105,
                     column.top + 0.16)
            else:
                cy = column.bottom + PAD / 2
                rect(top, METAL1, cx - 0.105, column.bottom - 0.16,
                     cx + 0.105, cy + PAD / 2)
            square(top, VIA1, cx, cy, VIA)
            square(top, METAL2, cx, cy, PAD)
            side.stubs.append((net, cx, cy))

        # gates joined beyond the active area, one contact
        xs = [g.center().x for g in device.gates]
        centre = (xs[0] + xs[-1]) / 2
        if row == "p":
            pad_x, pad_y = centre - OFFSET, device.active.bottom - GATE_DROP
        else:
            pad_x, pad_y = centre + OFFSET, device.active.top + GATE_DROP
        for g in device.gates:
            rect(top, GATPOLY, g.left, pad_y, g.right,
                 g.bottom if row == "p" else g.top)
        rect(top, GATPOLY, min(device.gates[0].left, pad_x - HALF),
             pad_y - HALF, max(device.gates[-1].right, pad_x + HALF),
             pad_y + HALF)
        poly_contact(top, pad_x, pad_y)
        via1(top, pad_x, pad_y)
        middle.stubs.append((gate, pad_x, pad_y))

    # One n-well over the p row, and one implant between n-well ties,
    # because the PCells' own pSD leaves gaps under the 0.31 um pSD spacing
    # between neighbours.
    rect(top, NWELL, p_box.left - WELL, p_box.bottom - WELL,
         p_box.right + WELL, p_box.top + WELL)
    for box in implants:
        if not box.empty():
            rect(top, PSD, box.left - 0.18, box.bottom - 0.30,
                 box.right + 0.18, box.top + 0.30)

    channels.extend([upper, middle, lower])
    return lower_y[-1] - 0.60


def lay_channel(channel):
    for net, x, y in channel.stubs:
        track = channel.track[net]
        if y is not None:
            stub(net, x, y, track)
        via2(top, x, track)
    for net in channel.nets():
        extra = channel.extra.get(net, [])
        left, right = channel.span(net, extra)
        hline(top, METAL3, left, right, channel.track[net])
        for x in extra:
            via2(top, x, channel.track[net])
            if net in risers:
                risers[net][1].append(channel.track[net])


# junction: the column's lines come down onto their tracks
junction = Channel("junction")
for net, x in (("vsrc", X_PD_L), ("vsrc", X_PD_R), ("vdd", X_PU_L),
               ("vdd", X_PU_R), ("bl", X_AX_L), ("blb", X_AX_R)):
    junction.stubs.append((net, x, None))
junction.track = {net: JUNCTION_TOP - PITCH * k
                  for k, net in enumerate(("vsrc", "vdd", "bl", "blb"))}

X_VDD = max(slot_places(slots)[2] for slots in (BIT_LINES, SENSE)) + 1.0
bottom = lay_pair(BIT_LINES, JUNCTION_TOP - PITCH * 4 - 0.30,
                  {"dl": X_LANES[0], "dlb": X_LANES[1]})
BOTTOM = lay_pair(SENSE, bottom, {})

junction.extra = {"vdd": [X_VDD], "bl": [risers["bl"][0]],
                  "blb": [risers["blb"][0]]}
for channel in [junction] + channels:
    lay_channel(channel)


# -----------------------------------------------------------------------------
# Risers and supply lines
# -----------------------------------------------------------------------------

for net, (x, ys) in risers.items():
    stub(net, x, min(ys), max(ys))

for net, x in (("bl", X_AX_L), ("vsrc", X_PD_L), ("vdd", X_PU_L),
               ("vdd", X_PU_R), ("vsrc", X_PD_R), ("blb", X_AX_R)):
    vline(top, METAL2, x, junction.track[net], ARRAY_TOP, LINE)
    m2_segments.append((net, x, junction.track[net] - PAD / 2, ARRAY_TOP,
                        LINE / 2))
vline(top, METAL2, X_VSS, BOTTOM, ARRAY_TOP, LINE)
vline(top, METAL2, X_VDD, BOTTOM, JUNCTION_TOP, LINE)
m2_segments.append(("vss", X_VSS, BOTTOM, ARRAY_TOP, LINE / 2))
m2_segments.append(("vdd", X_VDD, BOTTOM, JUNCTION_TOP, LINE / 2))

# Every vertical metal 2 piece is checked against the others here, so a
# clash between nets stops the script rather than reaching DRC or LVS.
for k, (net, x, y1, y2, half) in enumerate(m2_segments):
    for other, x2, y3, y4, half2 in m2_segments[k + 1:]:
        if y2 <= y3 - 0.21 or y4 <= y1 - 0.21:
            continue
        gap = abs(x - x2) - half - half2
        if gap < 0.21 and (net != other or gap > 0):
            raise RuntimeError(f"metal 2 clash: {net} at {x:.3f}, "
                               f"{other} at {x2:.3f}, y {max(y1, y3):.3f}")


# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------

def track_label(net):
    for channel in [junction] + channels:
        if net in channel.track:
            left, right = channel.span(net, channel.extra.get(net, []))
            y = channel.track[net]
            label(top, METAL3, M3_PIN, net, left - 0.1, y - 0.1, left + 0.1,
                  y + 0.1)
            return
    raise RuntimeError(f"no track for port {net}")


for net in ("pre_b", "csel", "csel_b", "wden", "din", "sae", "q", "dl",
            "dlb", "vsrc"):
    track_label(net)
label(top, METAL2, M2_PIN, "vdd", X_VDD - 0.1, BOTTOM, X_VDD + 0.1,
      BOTTOM + 0.4)
label(top, METAL2, M2_PIN, "vss", X_VSS - 0.1, BOTTOM, X_VSS + 0.1,
      BOTTOM + 0.4)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"draw_core: {OUT}, {top.dbbox().width():.2f} x "
      f"{top.dbbox().height():.2f} um")
