# =============================================================================
# draw_core.py  Hand-placed layout of the drawn core
# =============================================================================
# Run by klayout -zz -r layout/draw_core.py [-rd out=PATH], with KLAYOUT_PATH
# on the PDK's klayout folder so that the SG13_dev PCell library is loaded.

import math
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
M3_LENGTH = 0.55    # centre to centre, for the 0.144 um^2 minimum area
M2_LENGTH = 0.21     # likewise on metal 2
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
# Column pair
# -----------------------------------------------------------------------------
# Sixteen rows in pairs, row 0 at the bottom next to the mux. Column 1 is
# column 0 mirrored about the word-line contact between them, which the two
# cells of a row share. A tap strip below row 0 and another above row 15
# hold the substrate tie beside the vss line and the n-well ties between the
# vdd lines. Every N+ area of the array stays well within the
# specification's reach of a substrate tie (LU.b) without a middle strip.

PAIR = 2 * (D_AXIS - S_ROW)
TIE_GAP = 0.83     # centre of a tap strip to the next source row
X_AXIS = X_WL_R    # mirror axis of the columns
X_VSS = -1.21
X_VDD = 2 * X_AXIS - X_WL_L - 0.05
EDGE_L = X_VSS - PAD / 2
EDGE_R = 2 * X_AXIS - X_WL_L + 0.25


def mirrored(x):
    return 2 * X_AXIS - x


JUNCTION_TOP = 0.0
strip_y = [JUNCTION_TOP + 0.60]
row_y = []
for index in range(16):
    pair, upper = divmod(index, 2)
    y = strip_y[0] + TIE_GAP - S_ROW + pair * PAIR
    row_y.append(y)
    if upper:
        transforms = (pya.DCplxTrans(1, 0, True, 0, y + 2 * D_AXIS),
                      pya.DCplxTrans(1, 180, False, 2 * X_AXIS,
                                     y + 2 * D_AXIS))
    else:
        transforms = (pya.DCplxTrans(1, 0, False, 0, y),
                      pya.DCplxTrans(1, 180, True, 2 * X_AXIS, y))
    for trans in transforms:
        top.insert(pya.DCellInstArray(bitcell.cell_index(), trans))
strip_y.append(row_y[15] + 2 * D_AXIS - S_ROW + TIE_GAP)
ARRAY_TOP = strip_y[-1]

# tap strips
for yc in strip_y:
    Device(top, "ptap1", 0.78, 0.78, X_VSS - 0.09, yc - 0.39)
    via1(top, X_VSS, yc)
    for left, right in ((X_PU_L, X_PU_R), (mirrored(X_PU_R), mirrored(X_PU_L))):
        Device(top, "ntap1", 0.6, 0.6, (left + right) / 2 - 0.3, yc - 0.3)
        rect(top, METAL1, left - PAD / 2, yc - 0.3, right + PAD / 2, yc + 0.3)
        via1(top, left, yc)
        via1(top, right, yc)
WELL_X = [(X_PD_L + 0.15 + WELL, X_PD_R - 0.15 - WELL)]
WELL_X.append((mirrored(WELL_X[0][1]), mirrored(WELL_X[0][0])))
for left, right in WELL_X:
    rect(top, NWELL, left, strip_y[0] - 0.80, right, ARRAY_TOP + 0.80)

# Word lines run the whole slice width on metal 3, so that slices abut.
for index, y in enumerate(row_y):
    gate = y + (2 * D_AXIS - GATE_Y if index % 2 else GATE_Y)
    rect(top, METAL3, EDGE_L, gate - TRACK / 2, EDGE_R, gate + TRACK / 2)
    label(top, METAL3, M3_PIN, f"wl{index}", EDGE_L, gate - 0.1,
          EDGE_L + 0.2, gate + 0.1)

COLUMN_LINES = [("bl", X_AX_L), ("vsrc", X_PD_L), ("vdd", X_PU_L),
                ("vdd", X_PU_R), ("vsrc", X_PD_R), ("blb", X_AX_R)]
LINES = ([(net + "0" if net[0] == "b" else net, x) for net, x in COLUMN_LINES]
         + [(net + "1" if net[0] == "b" else net, mirrored(x))
            for net, x in COLUMN_LINES])


# -----------------------------------------------------------------------------
# Periphery
# -----------------------------------------------------------------------------
# Row pairs under the columns, each a p row above an n row or, flipped, an
# n row above a p row. Sources and drains of the upper row climb on metal 2
# to metal 3 tracks in the channel above it, those of the lower row drop to
# the channel below, and every gate meets its track in the channel between
# the rows. Supplies reach the rows on metal 1 rails beyond them, and a net
# in more than one channel turns on a metal 2 riser.
#
# A device is its row, then kind, W, L, fingers, the net of each contact
# column and the gate, then the left edge of its active area. A column net
# of None joins nothing else. (STRAP, net) takes the column to its net's
# track in the channel between the rows, which joins a p and an n drain
# across it, and (THROUGH, net) drops a p drain onto the n drain below it.
# A gate is one net, one net a finger, or a net and its contact's offset
# from the centre.

N, P = "nmos", "pmos"
PTAP, NTAP = "ptap1", "ntap1"
STRAP, THROUGH = "strap", "through"
OFFSET = 0.25      # gate contact beside the gate, left in p rows


def mirror(half, swap):
    """The right half's copy of a left half, mirrored about X_AXIS, with
    its nets renamed by swap."""
    def rename(net):
        if isinstance(net, tuple):
            return (net[0], swap.get(net[1], net[1]))
        return swap.get(net, net)

    out = []
    for row, entry, x in reversed(half):
        kind, w, l, ng, nets, gate = entry
        if isinstance(gate, list):
            gate = [rename(net) for net in reversed(gate)]
        elif isinstance(gate, tuple):
            gate = (rename(gate[0]), -gate[1])
        elif gate is not None:
            gate = rename(gate)
        width = entry_device(entry).active.width()
        out.append((row, (kind, w, l, ng, [rename(net) for net in
                                           reversed(nets)], gate),
                    2 * X_AXIS - x - width))
    return out


def entry_device(entry, x=0.0, y=0.0, cell=None):
    kind, w, l, ng, nets, gate = entry
    return Device(cell, kind, w, l, x, y, ng=ng)


# -----------------------------------------------------------------------------
# Column feet
# -----------------------------------------------------------------------------
# Column 0's precharge, equaliser and mux legs are mirrored about its own
# centre, with the equaliser and a substrate tie on it, so that bl0 and blb0
# see the same devices and routes. Column 1 is column 0 mirrored about the
# axis. The bit lines come straight down from the array on metal 2 and
# never run beside each other. A mux leg's p drain drops onto its n drain,
# and the data lines join below the n row between vss tracks.

FOOT = [
    ("p", (P, 0.5, 0.13, 1, ["vdd", "bl0"], ("pre_b", OFFSET)), -0.01),
    ("p", (P, 0.4, 0.13, 1, ["bl0", (THROUGH, "dl")], ("csel0_b", -OFFSET)),
     1.01),
    ("n", (N, 1.2, 0.13, 1, ["bl0", "dl"], ("csel0", -OFFSET)), 1.01),
    ("p", (P, 0.3, 0.13, 1, ["bl0", "blb0"], ("pre_b", 0.0)), 2.375),
    ("n", (PTAP, 0.78, 0.78, 1, ["vss"], None), 2.39),
    ("p", (P, 0.4, 0.13, 1, [(THROUGH, "dlb"), "blb0"], ("csel0_b", OFFSET)),
     3.74),
    ("n", (N, 1.2, 0.13, 1, ["dlb", "blb0"], ("csel0", OFFSET)), 3.74),
    ("p", (P, 0.5, 0.13, 1, ["blb0", "vdd"], ("pre_b", -OFFSET)), 4.76),
]
FEET = FOOT + mirror(FOOT, {"bl0": "bl1", "blb0": "blb1", "csel0": "csel1",
                            "csel0_b": "csel1_b"})

# Each data line has a vss track on its other side. dlb's pair of tracks
# reaches 0.6 um further at both ends than dl's, to make up for dl's outer
# input fingers beside the dummies' gates, so that both lines carry the
# same wire and the latch's kick divides equally on them.
DATA_SPAN = (1.67, mirrored(1.67))
DLB_SPAN = (1.07, mirrored(1.07))
FEET_TRACKS = {
    "upper":  [["bl0", "blb0", "blb1", "bl1"]],
    "middle": [["pre_b"], ["csel0_b", "csel1_b"], ["csel0", "csel1"]],
    "lower":  [["bl0", "blb0", "blb1", "bl1"],
               [("vss",) + DLB_SPAN],
               [("dlb",) + DLB_SPAN],
               [("dl",) + DATA_SPAN],
               [("vss",) + DATA_SPAN]],
}


# -----------------------------------------------------------------------------
# Write driver and data-line precharge
# -----------------------------------------------------------------------------
# A flipped pair mirrored about the axis, with the equaliser on it, so that
# it shares its vss rail with the feet and its vdd rail with the write
# gates, whose well ties its own. Each hold device sits under its write
# driver, and the data line's riser passes through both drains on its way
# to the sense amplifier.

DRIVE_HALF = [
    ("p", (P, 1.0, 0.13, 1, ["vdd", (THROUGH, "dl")], ("wh0_b", -1.245)),
     2.73),
    ("n", (N, 3.0, 0.13, 2, ["vss", (THROUGH, "dl"), "vss"], ("wd0", 0.5)),
     2.73),
    ("p", (P, 0.35, 0.13, 1, ["dl", "vdd"], ("pre_b", OFFSET)), 3.75),
]
DRIVER = (DRIVE_HALF
          + [("p", (P, 0.2, 0.13, 1, ["dl", "dlb"], ("pre_b", 0.0)),
              X_AXIS - 0.405)]
          + mirror(DRIVE_HALF, {"dl": "dlb", "wh0_b": "wh1_b",
                                "wd0": "wd1"}))
DRIVER_TRACKS = {
    "upper":  [],
    "middle": [["pre_b"], ["wh0_b", "wh1_b"], ["wd0", "wd1"]],
    "lower":  [["dl", "dlb"]],
}


# -----------------------------------------------------------------------------
# Write gates
# -----------------------------------------------------------------------------
# Under the write driver, each NAND2 at one edge beside the inverter that
# it feeds and the din inverter at the left edge, clear of the data lines'
# risers.

GATES = [
    ("p", (P, 1.12, 0.13, 1, [(STRAP, "dinb"), "vdd"], ("din", OFFSET)),
     -0.80),
    ("n", (N, 0.74, 0.13, 1, [(STRAP, "dinb"), "vss"], ("din", OFFSET)),
     -0.80),
    ("p", (P, 2.24, 0.13, 2, ["wh0_b", "vdd", "wh0_b"], ["din", "wden"]), 0.22),
    ("n", (N, 1.48, 0.13, 2, ["vss", None, "wh0_b"], ["din", "wden"]), 0.22),
    ("p", (P, 1.12, 0.13, 1, ["vdd", (STRAP, "wd1")], ("wh0_b", -OFFSET)),
     4.00),
    ("n", (N, 0.74, 0.13, 1, ["vss", (STRAP, "wd1")], ("wh0_b", -OFFSET)),
     4.00),
    ("p", (NTAP, 1.0, 1.0, 1, ["vdd"], None), X_AXIS - 0.50),
    ("n", (PTAP, 0.78, 0.78, 1, ["vss"], None), X_AXIS - 0.39),
    ("p", (P, 1.12, 0.13, 1, [(STRAP, "wd0"), "vdd"], ("wh1_b", OFFSET)),
     7.55),
    ("n", (N, 0.74, 0.13, 1, [(STRAP, "wd0"), "vss"], ("wh1_b", OFFSET)),
     7.55),
    ("p", (P, 2.24, 0.13, 2, ["wh1_b", "vdd", "wh1_b"], ["wden", "dinb"]),
     10.82),
    ("n", (N, 1.48, 0.13, 2, ["wh1_b", None, "vss"], ["wden", "dinb"]),
     10.82),
]
GATES_TRACKS = {
    "upper":  [["wh0_b", "wh1_b"]],
    "middle": [["dinb"], ["din", "wden"], ["wh0_b", "wh1_b"], ["wd0"],
               ["wd1"]],
    "lower":  [["wh0_b", "wh1_b"]],
}


# -----------------------------------------------------------------------------
# Sense amplifier input pair
# -----------------------------------------------------------------------------
# Ten fingers of W 1 um in one diffusion on the axis, common-centroid
# about it as dummy, A A, B B B B, A A, dummy (A on dl, B on dlb). Each input
# device is two halves with its drain between their fingers, so x0 and x1
# see the same diffusion. The dummies' gates are on vss and their
# diffusions on tail. Every finger has its own gate contact, the tail device
# is split into halves at the ends, and the pair has no p row.

TAIL_HALF = [("n", (N, 1.0, 0.25, 1, ["tail", "vss"], ("sae", OFFSET)), 1.70)]
INPUT = (TAIL_HALF
         + [("n", (N, 10.0, 0.25, 10,
                   ["tail", "tail", "x0", "tail", "x1", "tail", "x1", "tail",
                    "x0", "tail", "tail"],
                   ["vss", "dl", "dl", "dlb", "dlb", "dlb", "dlb", "dl",
                    "dl", "vss"]), X_AXIS - 3.30)]
         + mirror(TAIL_HALF, {}))

# dl and dlb lie between vss tracks, x0 and x1 between tail tracks, and
# the second line of each pair reaches as far as the mirror image of the
# first, so that both lines of a pair see the same neighbours.
INPUT_TRACKS = {
    "upper":  [],
    "middle": [["sae"], [("vss", 3.345, 9.015)], ["dl"],
               [("dlb", 3.975, mirrored(3.39))], ["vss"]],
    "lower":  [["tail"], ["x0"], [("x1", 4.29, 8.07)],
               [("tail", 1.85, mirrored(1.85))]],
}


# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------
# A flipped pair, its n row on top so that the cross-coupled sources meet
# the input drains across one channel. The left half holds o0's devices and
# its inverter (set), the right half is its mirror image, so o0 and o1 run
# the same length and overlap only where they cross to each other's gates.
# sae reaches both halves on mirrored risers, and its two tracks lie either
# side of the o0 and o1 tracks.

LATCH_HALF = [
    ("n", (N, 0.74, 0.13, 1, ["vss", (STRAP, "set")], ("o0", 0.755)), 0.845),
    ("n", (N, 3.0, 0.5, 2, ["vss", "vss", "vss"], ("x0", 0.0)), 2.045),
    ("n", (N, 3.0, 0.35, 2, ["x0", (STRAP, "o0"), "x0"], ("o1", 0.73)),
     4.315),
    ("p", (NTAP, 0.6, 0.6, 1, ["vdd"], None), -0.07),
    ("p", (P, 1.12, 0.13, 1, ["vdd", (STRAP, "set")], ("o0", 0.755)), 0.845),
    ("p", (P, 0.5, 0.13, 1, [(STRAP, "o0"), "vdd"], ("sae", OFFSET)), 2.745),
    ("p", (P, 1.0, 0.13, 1, ["vdd", (STRAP, "x0")], ("sae", -OFFSET)), 3.805),
    ("p", (P, 1.0, 0.2, 1, [(STRAP, "o0"), "vdd"], ("o1", 0.44)), 5.045),
]
LATCH = LATCH_HALF + mirror(LATCH_HALF, {"o0": "o1", "o1": "o0", "x0": "x1",
                                         "x1": "x0", "set": "rst"})
LATCH_TRACKS = {
    "upper":  [["x0", "x1"]],
    "middle": [["set", "x0", "x1", "rst"], ["sae"], ["o0"], ["o1"],
               ["sae"]],
    "lower":  [],
}


# -----------------------------------------------------------------------------
# Output latch
# -----------------------------------------------------------------------------
# The NOR2 of set on the left and of rst on the right, the Q driver and its
# inverter between them, q strapped across the gate channel.

OUTPUT = [
    ("p", (P, 2.24, 0.13, 2, ["vdd", None, "qdb"], ["set", "qd"]), 2.30),
    ("n", (N, 1.48, 0.13, 2, ["qdb", "vss", "qdb"], ["set", "qd"]), 2.30),
    ("p", (P, 1.0, 0.13, 1, [(STRAP, "qn"), "vdd"], ("qd", OFFSET)), 4.50),
    ("n", (N, 0.64, 0.13, 1, [(STRAP, "qn"), "vss"], ("qd", OFFSET)), 4.50),
    ("p", (P, 2.24, 0.13, 2, ["vdd", (STRAP, "q"), "vdd"], ("qn", -0.5)),
     5.55),
    ("n", (N, 1.48, 0.13, 2, ["vss", (STRAP, "q"), "vss"], ("qn", -0.5)),
     5.55),
    ("p", (NTAP, 1.0, 1.0, 1, ["vdd"], None), 7.25),
    ("n", (PTAP, 0.78, 0.78, 1, ["vss"], None), 7.36),
    ("p", (P, 2.24, 0.13, 2, ["qd", None, "vdd"], ["qdb", "rst"]), 8.74),
    ("n", (N, 1.48, 0.13, 2, ["qd", "vss", "qd"], ["qdb", "rst"]), 8.74),
]
OUTPUT_TRACKS = {
    "upper":  [["qdb", "qd"]],
    "middle": [["set", "q", "rst"], ["qn"], ["qd"], ["qdb"]],
    "lower":  [["qdb", "qd"]],
}


# -----------------------------------------------------------------------------
# Route tables
# -----------------------------------------------------------------------------
# Pairs from the columns down, the driver and the latch flipped. The
# junction takes the array's vsrc lines onto one track above the feet. A
# riser is a net, its x and the channels of its first and last track.

PAIRS = [("feet", FEET, FEET_TRACKS, False),
         ("driver", DRIVER, DRIVER_TRACKS, True),
         ("gates", GATES, GATES_TRACKS, False),
         ("input", INPUT, INPUT_TRACKS, False),
         ("latch", LATCH, LATCH_TRACKS, True),
         ("output", OUTPUT, OUTPUT_TRACKS, False)]
JUNCTION_TRACKS = [["vsrc"]]

RISERS = [
    ("bl0",   0.00,              "feet.upper",    "feet.lower"),
    ("blb0",  X_AX_R,            "feet.upper",    "feet.lower"),
    ("blb1",  mirrored(X_AX_R),  "feet.upper",    "feet.lower"),
    ("bl1",   mirrored(0.0),     "feet.upper",    "feet.lower"),
    ("pre_b", 2.78,              "feet.middle",   "driver.middle"),
    ("pre_b", mirrored(2.78),    "feet.middle",   "driver.middle"),
    ("dl",    3.39,              "feet.lower",    "input.middle"),
    ("dlb",   mirrored(3.39),    "feet.lower",    "input.middle"),
    ("tail",  1.85,              "input.lower",   "input.lower"),
    ("tail",  mirrored(1.85),    "input.lower",   "input.lower"),
    ("sae",   0.98,              "input.middle",  "latch.middle"),
    ("sae",   mirrored(0.98),    "input.middle",  "latch.middle"),
    # The reset devices' sae contacts land under o1. A riser from each drain
    # reset's contact to the upper sae track evens the vias beside o0.
    ("sae",   3.96,              "latch.middle",  "latch.middle"),
    ("sae",   mirrored(3.96),    "latch.middle",  "latch.middle"),
    ("x0",    4.465,             "input.lower",   "latch.middle"),
    ("x1",    mirrored(4.465),   "input.lower",   "latch.middle"),
    ("set",   1.505,             "latch.middle",  "output.middle"),
    ("rst",   mirrored(1.505),   "latch.middle",  "output.middle"),
    ("qdb",   4.00,              "output.upper",  "output.lower"),
    ("qd",    8.36,              "output.upper",  "output.lower"),
    ("wh0_b", 1.89,              "driver.middle", "gates.lower"),
    ("wh1_b", mirrored(1.89),    "driver.middle", "gates.lower"),
    ("wd0",   2.39,              "driver.middle", "gates.middle"),
    ("wd1",   mirrored(2.39),    "driver.middle", "gates.middle"),
]


# -----------------------------------------------------------------------------
# Drawing the pairs
# -----------------------------------------------------------------------------

FINGER     = 0.63    # gate contacts of a split gate, centre to centre
RISE       = 0.20    # gate contact to the nearest gate track
RAIL_PITCH = 0.44    # vss rail of a pair to the vdd rail of the next
VIA_PITCH  = 0.50    # two rails of one net, their edge vias in line
GATE_DROP  = 0.40    # active edge to the centre of a gate contact
RAIL       = 0.47    # row edge to the centre of its supply rail
RAIL_WIDTH = 0.26
SUPPLY = {"vdd": X_VDD, "vss": X_VSS}
LEVELS = ["junction"] + [f"{pair[0]}.{side}" for pair in PAIRS
                         for side in ("upper", "middle", "lower")]


class Channel:
    """Metal 3 tracks between two rows, and the stubs that reach them. A
    track given as (net, left, right) reaches at least that far, and a
    supply track ends on its edge line."""

    def __init__(self, name, tracks):
        self.name = name
        self.level = LEVELS.index(name)
        self.index, self.reach = {}, {}
        for k, nets in enumerate(tracks):
            for net in nets:
                if isinstance(net, tuple):
                    net, left, right = net
                    self.reach.setdefault(net, []).extend([left, right])
                if net in SUPPLY:
                    self.reach.setdefault(net, []).append(SUPPLY[net])
                self.index.setdefault(net, []).append(k)
        self.count = len(tracks)
        self.stubs = []       # net, x, y of the via the stub starts from
        self.track = {}       # net and the y of each of its tracks

    def y(self, net, near=None):
        """The track of a net that a stub from near reaches, the nearest
        of its tracks."""
        if net not in self.track:
            raise RuntimeError(f"{self.name}: {net} has no track here")
        if near is None:
            return self.track[net][0]
        return min(self.track[net], key=lambda y: abs(y - near))

    def nets(self):
        return list(self.index)

    def risers(self, net):
        return [x for name, x, first, last in RISERS
                if name == net and LEVELS.index(first) <= self.level
                <= LEVELS.index(last)]

    def span(self, net):
        xs = ([x for name, x, y in self.stubs if name == net]
              + self.risers(net) + self.reach.get(net, []))
        if not xs:
            raise RuntimeError(f"{self.name}: track of {net} joins nothing")
        return min(xs), max(xs)


def gate_pads(entry, device, row):
    """Net and x of each gate contact of a device."""
    kind, w, l, ng, nets, gate = entry
    xs = [g.center().x for g in device.gates]
    centre = (xs[0] + xs[-1]) / 2
    if isinstance(gate, list):
        step = max(FINGER, xs[1] - xs[0])
        return [(net, centre + (k - (len(xs) - 1) / 2) * step)
                for k, net in enumerate(gate)]
    if isinstance(gate, tuple):
        return [(gate[0], centre + gate[1])]
    return [(gate, centre - OFFSET if row == "p" else centre + OFFSET)]


bottom_rails = []
vdd_rails = {}
channels = []
m2_segments = []     # net, x, y1, y2, half width, for the clash check
bridged = set()      # net and x of metal 2 pieces joined on metal 2


def stub(net, x, y1, y2, width=PAD):
    """Metal 2 as wide as its via pads, which leaves no notch between them.
    A short one grows beyond y1 to the minimum area."""
    short = max(0.0, M2_LENGTH - abs(y2 - y1))
    y1 += short if y1 > y2 else -short
    vline(top, METAL2, x, y1, y2, width)
    m2_segments.append((net, x, min(y1, y2) - PAD / 2, max(y1, y2) + PAD / 2,
                        width / 2))


def lay_pair(name, placed, tracks, top_y, flipped=False):
    """Place one row pair below top_y and return the bottom of its channels.
    A pair is a p row over an n row, or flipped, an n row over a p row, and
    either row may be empty. Each row's contacts climb or drop to the
    channel beyond it, its straps and gates reach the channel between."""
    upper, middle, lower = (Channel(f"{name}.{side}", tracks[side])
                            for side in ("upper", "middle", "lower"))
    top_row, bottom_row = ("n", "p") if flipped else ("p", "n")
    height = {row: max([entry_device(e).active.height()
                        for r, e, x in placed if r == row], default=0.0)
              for row in "pn"}

    # Vertical placement. The outer channels' nearest tracks lie on the
    # rows' edges, where a contact's via is still a minimum stub below.
    upper_y = [top_y - PITCH * k for k in range(max(1, upper.count))]
    top_base = upper_y[-1] - height[top_row]

    # With few tracks between the pairs the top row drops to keep its rail
    # clear of the bottom rail of the pair above. A rail of the same net
    # below the one above is shared with it, or kept a via's pitch away.
    rail_net = {"p": "vdd", "n": "vss"}
    if bottom_rails and height[top_row]:
        above_net, above_y = bottom_rails[-1]
        rail_y = top_base + height[top_row] + RAIL
        if rail_net[top_row] != above_net:
            top_base -= max(0.0, rail_y + RAIL_PITCH - above_y)
        elif rail_y > above_y:
            top_base -= rail_y - above_y
        else:
            top_base -= max(0.0, rail_y + VIA_PITCH - above_y)
    middle_top = top_base - GATE_DROP - RISE
    if not height[top_row]:
        middle_top = top_y - PITCH * upper.count
    middle_y = [middle_top - PITCH * k for k in range(middle.count)]
    bottom_top = middle_y[-1] - RISE - GATE_DROP
    lower_top = bottom_top - height[bottom_row]
    lower_y = [lower_top - PITCH * k for k in range(max(1, lower.count))]
    rails = {}
    if height[top_row]:
        rails[rail_net[top_row]] = [top_base + height[top_row] + RAIL,
                                    [SUPPLY[rail_net[top_row]]]]
    if height[bottom_row]:
        rails[rail_net[bottom_row]] = [lower_top - RAIL,
                                       [SUPPLY[rail_net[bottom_row]]]]
    bottom_rails.append((rail_net[bottom_row], lower_top - RAIL))
    if "vdd" in rails:
        vdd_rails[name] = rails["vdd"][0]
    for channel, ys in ((upper, upper_y), (middle, middle_y),
                        (lower, lower_y)):
        channel.track = {net: [ys[k] for k in index]
                         for net, index in channel.index.items()}

    # devices, contacts and stubs
    drains = {}
    through = []
    p_box = pya.DBox()
    implants = [pya.DBox()]
    for row, entry, x in placed:
        kind, w, l, ng, nets, gate = entry
        probe = entry_device(entry)
        up = row == top_row
        y = top_base if up else bottom_top - probe.active.height()
        device = entry_device(entry, x, y, top)
        if row == "p":
            p_box += device.active
        if kind == P:
            implants[-1] += device.active
        elif kind == NTAP and not implants[-1].empty():
            implants.append(pya.DBox())
        side = upper if up else lower

        if kind in (PTAP, NTAP):
            centre_point = device.active.center()
            rail_y, xs = rails[nets[0]]
            rect(top, METAL1, centre_point.x - 0.13, centre_point.y,
                 centre_point.x + 0.13, rail_y)
            xs.append(centre_point.x)
            continue

        for column, net in zip(device.columns, nets):
            if net is None:
                continue
            cx = column.center().x
            if net in SUPPLY:
                rail_y, xs = rails[net]
                rect(top, METAL1, cx - 0.105, column.center().y, cx + 0.105,
                     rail_y)
                xs.append(cx)
                continue

            # A strap takes its via at the contact's inner end, so that it
            # spans only the gate channel.
            inner = isinstance(net, tuple) and net[0] == STRAP
            if up != inner:
                cy = column.top - PAD / 2
                rect(top, METAL1, cx - 0.105,
                     min(column.bottom, cy - PAD / 2) if inner
                     else cy - PAD / 2,
                     cx + 0.105, column.top + (0.08 if inner else 0.16))
            else:
                cy = column.bottom + PAD / 2
                rect(top, METAL1, cx - 0.105,
                     column.bottom - (0.08 if inner else 0.16),
                     cx + 0.105,
                     max(column.top, cy + PAD / 2) if inner
                     else cy + PAD / 2)
            square(top, VIA1, cx, cy, VIA)
            square(top, METAL2, cx, cy, PAD)
            mark, name = net if isinstance(net, tuple) else (None, net)
            if row == "n":
                drains[name, round(cx, 3)] = cy
            if mark == THROUGH:
                if row == "p":
                    through.append((name, cx, cy))
            elif inner:
                middle.stubs.append((name, cx, cy))
            else:
                side.stubs.append((name, cx, cy))

        # A shared gate is joined beyond the active area at one contact, a
        # split gate gets a contact a finger.
        pad_y = (device.active.bottom - GATE_DROP if up
                 else device.active.top + GATE_DROP)
        pads = gate_pads(entry, device, row)
        fingers = ([[g] for g in device.gates] if len(pads) > 1
                   else [device.gates])
        for (net, pad_x), gates in zip(pads, fingers):
            for g in gates:
                rect(top, GATPOLY, g.left, pad_y, g.right,
                     g.bottom if up else g.top)
            rect(top, GATPOLY, min(gates[0].left, pad_x - HALF),
                 pad_y - HALF, max(gates[-1].right, pad_x + HALF),
                 pad_y + HALF)
            poly_contact(top, pad_x, pad_y)
            via1(top, pad_x, pad_y)
            middle.stubs.append((net, pad_x, pad_y))

    # A p drain drops onto the n drain below it at the array lines' width.
    for net, x, y in through:
        stub(net, x, y, drains[net, round(x, 3)], LINE)

    # supply rails on metal 1 beyond the rows, out to the edge lines
    for net, (rail_y, xs) in rails.items():
        hline(top, METAL1, min(xs), max(xs), rail_y, RAIL_WIDTH)
        via1(top, SUPPLY[net], rail_y)

    # One n-well over the p row, and one implant between n-well ties,
    # because the PCells' own pSD leaves gaps under the 0.31 um pSD spacing
    # between neighbours.
    if not p_box.empty():
        rect(top, NWELL, p_box.left - WELL, p_box.bottom - WELL,
             p_box.right + WELL, p_box.top + WELL)
    for box in implants:
        if not box.empty():
            rect(top, PSD, box.left - 0.18, box.bottom - 0.30,
                 box.right + 0.18, box.top + 0.30)

    channels.extend([upper, middle, lower])
    bottom = lower_y[-1] - PITCH if lower.count else lower_top
    return bottom, p_box


def lay_channel(channel):
    vias = {}

    # Two vias of one net closer than a via's pitch become one, joined to
    # the other place on metal 2 and 3, which leaves no notch between them.
    def via(net, x, y):
        for other in vias.setdefault((net, y), []):
            if abs(other - x) < 0.5 - 1e-6:
                if abs(other - x) > 1e-6:
                    hline(top, METAL2, x, other, y, PAD)
                    hline(top, METAL3, x, other, y, PAD)
                    bridged.add((net, round(min(x, other), 3),
                                 round(max(x, other), 3)))
                return
        vias[net, y].append(x)
        via2(top, x, y)

    for net, x, y in channel.stubs:
        track = channel.y(net, y)
        if y is not None:
            stub(net, x, y, track)
        via(net, x, track)
    for net in channel.nets():
        left, right = channel.span(net)
        short = math.ceil(max(0.0, M3_LENGTH - (right - left)) * 100) / 200
        for y in channel.track[net]:
            hline(top, METAL3, left - short, right + short, y)
            if net in SUPPLY:
                via(net, SUPPLY[net], y)
        for x in channel.risers(net):
            for y in channel.track[net]:
                via(net, x, y)


# junction: the columns' vsrc lines come down onto their track
junction = Channel("junction", JUNCTION_TRACKS)
for net, x in LINES:
    if net == "vsrc":
        junction.stubs.append((net, x, None))
junction.track = {net: [JUNCTION_TOP - PITCH * k for k in index]
                  for net, index in junction.index.items()}

y = JUNCTION_TOP - PITCH * len(JUNCTION_TRACKS)
wells = {}
for name, placed, tracks, flipped in PAIRS:
    y, wells[name] = lay_pair(name, placed, tracks, y, flipped)
BOTTOM = y

for channel in [junction] + channels:
    lay_channel(channel)

# The feet's n-well reaches up to the columns', whose strips tie it, and
# two wells closer than their spacing are joined.
for left, right in WELL_X:
    rect(top, NWELL, left, wells["feet"].top, right, strip_y[0])
boxes = [box.enlarged(WELL, WELL) for box in wells.values() if not box.empty()]
for upper_box, lower_box in zip(boxes, boxes[1:]):
    if upper_box.bottom - lower_box.top < 0.62:
        rect(top, NWELL, max(upper_box.left, lower_box.left), lower_box.top,
             min(upper_box.right, lower_box.right), upper_box.bottom)

# The feet's vdd rail lies too close to the lowest strip's n-well ties to
# stand apart, so it is joined to them.
for left, right in ((X_PU_L, X_PU_R), (mirrored(X_PU_R), mirrored(X_PU_L))):
    rect(top, METAL1, left - PAD / 2, vdd_rails["feet"], right + PAD / 2,
         strip_y[0])


# -----------------------------------------------------------------------------
# Risers and supply lines
# -----------------------------------------------------------------------------

for net, x, first, last in RISERS:
    ys = [y for channel in [junction] + channels if net in channel.track
          and LEVELS.index(first) <= channel.level <= LEVELS.index(last)
          for y in channel.track[net]]
    if len(ys) < 2:
        raise RuntimeError(f"riser of {net} at {x} meets {len(ys)} track")
    stub(net, x, min(ys), max(ys))

# The bit lines go on down through the feet on their risers.
feet_upper = channels[LEVELS.index("feet.upper") - 1]
for net, x in LINES:
    if net == "vdd":
        bottom = strip_y[0]
    elif net == "vsrc":
        bottom = junction.y(net)
    else:
        bottom = feet_upper.y(net)
    vline(top, METAL2, x, bottom, ARRAY_TOP, LINE)
    m2_segments.append((net, x, bottom - PAD / 2, ARRAY_TOP, LINE / 2))
vline(top, METAL2, X_VSS, BOTTOM, ARRAY_TOP, LINE)
vline(top, METAL2, X_VDD, BOTTOM, strip_y[0], LINE)
m2_segments.append(("vss", X_VSS, BOTTOM, ARRAY_TOP, LINE / 2))
m2_segments.append(("vdd", X_VDD, BOTTOM, strip_y[0], LINE / 2))

# The columns' vdd lines meet the edge line on the lowest strip's metal 1.
rect(top, METAL1, X_PU_L, strip_y[0] - 0.13, X_VDD, strip_y[0] + 0.13)
via1(top, X_VDD, strip_y[0])

# Every vertical metal 2 piece is checked against the others here, so a
# clash between nets stops the script rather than reaching DRC or LVS.
for k, (net, x, y1, y2, half) in enumerate(m2_segments):
    for other, x2, y3, y4, half2 in m2_segments[k + 1:]:
        if y2 <= y3 - 0.21 + 1e-6 or y4 <= y1 - 0.21 + 1e-6:
            continue
        gap = abs(x - x2) - half - half2
        if (net, round(min(x, x2), 3), round(max(x, x2), 3)) in bridged:
            continue
        if gap < 0.21 - 1e-6 and (net != other or gap > 1e-6):
            raise RuntimeError(f"metal 2 clash: {net} at {x:.3f}, "
                               f"{other} at {x2:.3f}, y {max(y1, y3):.3f}")


# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------

def track_label(net):
    for channel in [junction] + channels:
        if net in channel.track:
            left, right = channel.span(net)
            y = channel.track[net][0]
            label(top, METAL3, M3_PIN, net, left - 0.1, y - 0.1, left + 0.1,
                  y + 0.1)
            return
    raise RuntimeError(f"no track for port {net}")


for net in ("pre_b", "csel0", "csel0_b", "csel1", "csel1_b", "wden", "din",
            "sae", "q", "dl", "dlb", "vsrc"):
    track_label(net)
label(top, METAL2, M2_PIN, "vdd", X_VDD - 0.1, BOTTOM, X_VDD + 0.1,
      BOTTOM + 0.4)
label(top, METAL2, M2_PIN, "vss", X_VSS - 0.1, BOTTOM, X_VSS + 0.1,
      BOTTOM + 0.4)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
box = top.dbbox()
print(f"draw_core: {OUT}, {box.width():.2f} x {box.height():.2f} um")
