"""Orcip packet (spice/orcip_packet.spice) in layout: 59 reference units and 4 dummies in a 9 x 7
array inside a ring of 36 dummies, and the switches, fall devices and delay logic in two rows
below it. Everything this script draws comes from the tables below, written by hand: it reads
no schematic and runs no router. LVS holds the tables to the schematic.

Floor plan, bottom to top: channel C (NMOS sources and drains), the NMOS row, channel Bn (NMOS
gates), channel Bp (PMOS gates), the PMOS row, channel A (PMOS sources and drains), channel D
(the delay capacitors' top plates), the delay capacitors, the unit array.

Rows (SLICES): each slice's NMOS and PMOS start at the same x, left to right: the two TOP
switches nearest TOP's column, the base group, the trim groups from 8 units down to 10 fF, then
the logic in the order its signals run. A substrate tie at least every 12 um of the NMOS row
(LU.b: 20 um), and ties under a
channel longer than that; one NWell a run of PMOS on one body net, with an ntap1 every 12 um of it.

Wires: NMOS source strips join on a Metal2 bar and drain strips on a Metal1 bar beside the
device; each drops one Metal2 stub to its net's Metal3 track in its channel (TRACKS: one net a
track unless the table puts two whose spans lie apart on one). A net in two channels, or one
that goes up to the array, has one Metal4 column (COLUMNS): left of the rows for TOP, VSS and
the bottom plates, elsewhere beside a terminal named in the table.

TOP, the node that every error charge reaches, is shielded all the way: its Metal3 tracks in C
and A have a VSS track on either side over their whole length, its Metal4 column has a VSS
column on either side up to the array, no other net's column stands within its tracks' span,
and it crosses to the array's top plates on TopMetal2 above the Metal5 band of the dummy ring.

Array (11 x 9 units on a 7 um pitch): the 9 x 7 inside holds 42 base units, the trim groups of
1, 2, 4 and 8 units about the centre (common centroid), the 10 fF and 20 fF units of the two
lowest bits in the middle row's end slots, and 4 dummies in the inner corners. Top plates
(TopMetal1) are joined by one strap a row and one down the centre column. Each unit drops two
Via4 from its bottom plate (Metal5) onto its group's Metal4 track under its row (a row has a
track only for the groups it holds); the dummies' plates are both on VSS, through the Metal5
band around the array.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402

NAME = "orcip_packet"
PITCH = 7.0            # unit pitch: 0.69 um between Metal5 plates, 1.96 um between TopMetal1 plates
TRACK = 0.7            # Metal3 track pitch: 0.29 wide, 0.41 apart, for less coupling
GAP = 0.6              # between devices in a row
TAP_EVERY = 12.0       # a substrate tie at least this often along the NMOS row (LU.b: 20 um)

# ---- devices: (name, w, l, ng, drain, gate, source, body), sizes in um ---------------------
# slices left to right: (name, NMOS, PMOS)
SLICES = [
    ("rest switch", [("xsrn", 20, 0.13, 8, "TOP", "rston", "VRST", "VSS")],
                    [("xsrp", 30, 0.13, 12, "TOP", "rstoff", "VRST", "VRST")]),
    ("sum switch", [("xssn", 20, 0.13, 8, "TOP", "sumon", "SUM", "VSS")],
                   [("xssp", 19.2, 0.13, 8, "TOP", "sumoff", "SUM", "VRST")]),
    ("base group", [("xnfb", 0.4, 0.6, 1, "botb", "b", "VSS", "VSS"),
                    ("xnlb", 0.5, 0.13, 1, "botb", "snap", "VSS", "VSS")],
                   [("xpb", 48, 0.13, 24, "botb", "b", "VREF", "VDD")]),
    ("group 5", [("xnf5", 0.15, 1.3, 1, "bot5", "b", "sel5", "VSS"),
                 ("xnl5", 0.3, 0.13, 1, "bot5", "snap", "sel5", "VSS"),
                 ("xnt5", 0.5, 0.13, 1, "sel5", "TRIM5", "VSS", "VSS")],
                [("xpt5", 9, 0.13, 6, "bot5", "b", "VREF", "VDD"),
                 ("xph5", 9, 0.13, 6, "bot5", "TRIM5", "VREF", "VDD")]),
    ("group 4", [("xnf4", 0.15, 2.69, 1, "bot4", "b", "sel4", "VSS"),
                 ("xnl4", 0.15, 0.13, 1, "bot4", "snap", "sel4", "VSS"),
                 ("xnt4", 0.5, 0.13, 1, "sel4", "TRIM4", "VSS", "VSS")],
                [("xpt4", 4.5, 0.13, 3, "bot4", "b", "VREF", "VDD"),
                 ("xph4", 4.5, 0.13, 3, "bot4", "TRIM4", "VREF", "VDD")]),
    ("group 3", [("xnf3", 0.15, 5.47, 1, "bot3", "b", "sel3", "VSS"),
                 ("xnl3", 0.15, 0.13, 1, "bot3", "snap", "sel3", "VSS"),
                 ("xnt3", 0.5, 0.13, 1, "sel3", "TRIM3", "VSS", "VSS")],
                [("xpt3", 2.4, 0.13, 2, "bot3", "b", "VREF", "VDD"),
                 ("xph3", 2.4, 0.13, 2, "bot3", "TRIM3", "VREF", "VDD")]),
    ("group 2", [("xnf2", 0.15, 11, 1, "bot2", "b", "sel2", "VSS"),
                 ("xnl2", 0.15, 0.13, 1, "bot2", "snap", "sel2", "VSS"),
                 ("xnt2", 0.5, 0.13, 1, "sel2", "TRIM2", "VSS", "VSS")],
                [("xpt2", 1.2, 0.13, 1, "bot2", "b", "VREF", "VDD"),
                 ("xph2", 1.2, 0.13, 1, "bot2", "TRIM2", "VREF", "VDD")]),
    ("group 1", [("xnl1", 0.15, 0.13, 1, "bot1", "snap", "sel1", "VSS"),
                 ("xnt1", 0.3, 0.13, 1, "sel1", "TRIM1", "VSS", "VSS"),
                 ("xnf1", 0.15, 22, 1, "bot1", "b", "sel1", "VSS")],
                [("xpt1", 0.6, 0.13, 1, "bot1", "b", "VREF", "VDD"),
                 ("xph1", 0.6, 0.13, 1, "bot1", "TRIM1", "VREF", "VDD")]),
    ("group 0", [("xnl0", 0.15, 0.13, 1, "bot0", "snap", "sel0", "VSS"),
                 ("xnt0", 0.3, 0.13, 1, "sel0", "TRIM0", "VSS", "VSS"),
                 ("xnf0", 0.15, 44, 1, "bot0", "b", "sel0", "VSS")],
                [("xpt0", 0.3, 0.13, 1, "bot0", "b", "VREF", "VDD"),
                 ("xph0", 0.3, 0.13, 1, "bot0", "TRIM0", "VREF", "VDD")]),
    ("bias", [("xmb", 1, 1, 1, "IB", "IB", "VSS", "VSS")], []),
    ("xif1", [("xif1n", 0.3, 0.13, 1, "firen", "FIRE", "VSS", "VSS")],
             [("xif1p", 0.6, 0.13, 1, "firen", "FIRE", "VDD", "VDD")]),
    ("xif2", [("xif2n", 0.3, 0.13, 1, "x", "firen", "VSS", "VSS")],
             [("xif2p", 0.6, 0.13, 1, "x", "firen", "VDD", "VDD")]),
    ("delay s1", [("d1s1n", 0.3, 0.13, 1, "d_n1", "x", "d_m1", "VSS"),
                  ("d1s1s", 8, 1, 8, "d_m1", "IB", "VSS", "VSS")],
                 [("d1s1p", 0.3, 0.13, 1, "d_n1", "x", "VDD", "VDD")]),
    ("delay i1", [("d1i1n", 0.15, 0.4, 1, "d_n2", "d_n1", "VSS", "VSS")],
                 [("d1i1p", 0.3, 0.4, 1, "d_n2", "d_n1", "VDD", "VDD")]),
    ("delay i2", [("d1i2n", 0.3, 0.13, 1, "d_n3", "d_n2", "VSS", "VSS")],
                 [("d1i2p", 0.6, 0.13, 1, "d_n3", "d_n2", "VDD", "VDD")]),
    ("delay s2", [("d1s2n", 0.3, 0.13, 1, "d_n4", "d_n3", "d_m2", "VSS"),
                  ("d1s2s", 8, 1, 8, "d_m2", "IB", "VSS", "VSS")],
                 [("d1s2p", 0.3, 0.13, 1, "d_n4", "d_n3", "VDD", "VDD")]),
    ("delay i3", [("d1i3n", 0.15, 0.4, 1, "d_n5", "d_n4", "VSS", "VSS")],
                 [("d1i3p", 0.3, 0.4, 1, "d_n5", "d_n4", "VDD", "VDD")]),
    ("delay i4", [("d1i4n", 0.3, 0.13, 1, "y", "d_n5", "VSS", "VSS")],
                 [("d1i4p", 0.6, 0.13, 1, "y", "d_n5", "VDD", "VDD")]),
    ("xg1", [("g1na", 0.3, 0.13, 1, "rstpre", "x", "VSS", "VSS"),
             ("g1nb", 0.3, 0.13, 1, "rstpre", "y", "VSS", "VSS")],
            [("g1pa", 1.2, 0.13, 1, "g1_m", "x", "VDD", "VDD"),
             ("g1pb", 1.2, 0.13, 1, "rstpre", "y", "g1_m", "VDD")]),
    ("xg2", [("g2n", 1, 0.13, 1, "rstoff", "rstpre", "VSS", "VSS")],
            [("g2p", 2, 0.13, 2, "rstoff", "rstpre", "VDD", "VDD")]),
    ("xg3", [("g3n", 1, 0.13, 1, "rston", "rstoff", "VSS", "VSS")],
            [("g3p", 2, 0.13, 2, "rston", "rstoff", "VDD", "VDD")]),
    ("xg4", [("g4na", 0.6, 0.13, 1, "sumpre", "x", "g4_m", "VSS"),
             ("g4nb", 0.6, 0.13, 1, "g4_m", "y", "VSS", "VSS")],
            [("g4pa", 0.6, 0.13, 1, "sumpre", "x", "VDD", "VDD"),
             ("g4pb", 0.6, 0.13, 1, "sumpre", "y", "VDD", "VDD")]),
    ("xg5", [("g5n", 1, 0.13, 1, "sumon", "sumpre", "VSS", "VSS")],
            [("g5p", 2, 0.13, 2, "sumon", "sumpre", "VDD", "VDD")]),
    ("xg6", [("g6n", 1, 0.13, 1, "sumoff", "sumon", "VSS", "VSS")],
            [("g6p", 2, 0.13, 2, "sumoff", "sumon", "VDD", "VDD")]),
    ("xg7", [("g7na", 0.3, 0.13, 1, "zb", "y", "VSS", "VSS"),
             ("g7nb", 0.3, 0.13, 1, "zb", "z", "VSS", "VSS")],
            [("g7pa", 1.2, 0.13, 1, "g7_m", "y", "VDD", "VDD"),
             ("g7pb", 1.2, 0.13, 1, "zb", "z", "g7_m", "VDD")]),
    ("xg8", [("g8na", 0.3, 0.13, 1, "z", "rston", "VSS", "VSS"),
             ("g8nb", 0.3, 0.13, 1, "z", "zb", "VSS", "VSS")],
            [("g8pa", 1.2, 0.13, 1, "g8_m", "rston", "VDD", "VDD"),
             ("g8pb", 1.2, 0.13, 1, "z", "zb", "g8_m", "VDD")]),
    ("xib1", [("ib1n", 0.3, 0.13, 1, "bn", "z", "VSS", "VSS")],
             [("ib1p", 0.6, 0.13, 1, "bn", "z", "VDD", "VDD")]),
    ("late ramp", [("l1n", 0.3, 0.13, 1, "l_n1", "z", "l_m", "VSS"),
                   ("l1s", 1, 1, 1, "l_m", "IB", "VSS", "VSS")],
                  [("l1p", 0.3, 0.13, 1, "l_n1", "z", "VDD", "VDD")]),
    ("late weak", [("l1in", 0.15, 2, 1, "l_n2", "l_n1", "VSS", "VSS")],
                  [("l1ip", 0.15, 2, 1, "l_n2", "l_n1", "VDD", "VDD")]),
    ("late out", [("l1i2n", 0.15, 0.4, 1, "latn", "l_n2", "VSS", "VSS")],
                 [("l1i2p", 0.3, 0.4, 1, "latn", "l_n2", "VDD", "VDD")]),
    ("xl2", [("l2na", 0.3, 0.13, 1, "snap", "bn", "VSS", "VSS"),
             ("l2nb", 0.3, 0.13, 1, "snap", "latn", "VSS", "VSS")],
            [("l2pa", 1.2, 0.13, 1, "l2_m", "bn", "VDD", "VDD"),
             ("l2pb", 1.2, 0.13, 1, "snap", "latn", "l2_m", "VDD")]),
    ("xib2", [("ib2n", 1, 0.13, 1, "b", "bn", "VSS", "VSS")],
             [("ib2p", 2, 0.13, 2, "b", "bn", "VREF", "VREF")]),
]

# delay capacitors, above channel A: (name, side um, top plate net); bottom plates on VSS
DELAY_CAPS = [("d1s1c", 2.0, "d_n1"), ("d1s2c", 2.0, "d_n4"), ("l1c", 6.0, "l_n1")]

# ---- tracks: channel -> its tracks from the row outwards; a track holds one net, or several
# whose spans lie at least 1 um apart. TOP lies between two VSS tracks in C and in A. -----------
TRACKS = {
    "C": [["VSS"], ["TOP"], ["VSS"], ["VRST"], ["SUM"], ["botb"], ["bot5"], ["bot4"], ["bot3"],
          ["bot2"], ["bot1"], ["bot0"], ["sel5", "sel4", "sel3", "sel2"], ["sel1", "sel0"],
          ["IB"], ["firen"], ["x"], ["d_n1", "d_n3"], ["d_m1", "d_m2"], ["d_n2", "d_n4"], ["d_n5"],
          ["y"], ["rstpre"], ["rstoff"], ["rston"], ["sumpre", "zb"], ["g4_m", "z"], ["sumon"],
          ["sumoff"], ["bn"], ["l_n1"], ["l_m", "l_n2"], ["latn"], ["snap"], ["b"]],
    "Bn": [["rston"], ["sumon"], ["b"], ["snap"], ["TRIM5"], ["TRIM4"], ["TRIM3"], ["TRIM2"],
           ["TRIM1"], ["TRIM0"], ["IB"], ["FIRE"], ["firen"], ["x"], ["d_n1", "d_n3"],
           ["d_n2", "d_n4"], ["d_n5"], ["y"], ["rstpre"], ["rstoff"], ["sumpre"], ["z"], ["zb"],
           ["l_n1"], ["l_n2"], ["latn"], ["bn"]],
    "Bp": [["rstoff"], ["sumoff"], ["b"], ["TRIM5"], ["TRIM4"], ["TRIM3"], ["TRIM2"], ["TRIM1"],
           ["TRIM0"], ["FIRE"], ["firen"], ["x"], ["d_n1", "d_n3"], ["d_n2", "d_n4"], ["d_n5"],
           ["y"], ["rstpre"], ["sumpre"], ["sumon"], ["z"], ["zb"], ["rston"], ["l_n1"],
           ["l_n2"], ["latn"], ["bn"]],
    "A": [["VDD"], ["VSS"], ["TOP"], ["VSS"], ["VRST"], ["SUM"], ["VREF"], ["botb"], ["bot5"],
          ["bot4"], ["bot3"], ["bot2"], ["bot1"], ["bot0"], ["firen"], ["x"], ["d_n1", "d_n3"],
          ["d_n2", "d_n4"], ["d_n5"], ["y"], ["g1_m"], ["rstpre"], ["rstoff"], ["rston"],
          ["sumpre", "g7_m"], ["sumon", "g8_m"], ["sumoff"], ["zb"], ["z"], ["bn"], ["l_n1"],
          ["l_n2"], ["latn"], ["l2_m"], ["snap"], ["b"]],
    "D": [["VSS"], ["d_n1"], ["d_n4"], ["l_n1"]],
}

# ---- columns: net -> x of its Metal4 column(s). Left of the rows: VSS, TOP, VSS, then SUM and
# VRST (quiet, but kept out of TOP's span) and the bottom plates, each 2 um apart; other nets beside one of their terminals, given as (device,
# terminal, offset um). --------------------------------------------------------------------------
LEFT = {"VSS": [-2.0, -6.0], "TOP": [-4.0], "SUM": [-8.0], "VRST": [-10.0], "botb": [-12.0],
        "bot5": [-14.0], "bot4": [-16.0], "bot3": [-18.0], "bot2": [-20.0], "bot1": [-22.0], "bot0": [-24.0]}
BESIDE = {
    "b": ("ib2n", "d", 0.0), "snap": ("l2na", "d", 0.0), "IB": ("xmb", "d", -1.0),
    "TRIM5": ("xnt5", "g", 0.0), "TRIM4": ("xnt4", "g", 0.0), "TRIM3": ("xnt3", "g", 0.0),
    "TRIM2": ("xnt2", "g", 0.0), "TRIM1": ("xnt1", "g", 0.0), "TRIM0": ("xnt0", "g", 0.0),
    "FIRE": ("xif1n", "g", -0.8), "firen": ("xif1n", "d", 0.0), "x": ("xif2n", "d", 0.0),
    "d_n1": ("d1s1n", "d", 0.0), "d_n2": ("d1i1n", "d", 0.0), "d_n3": ("d1i2n", "d", 0.0),
    "d_n4": ("d1s2n", "d", 0.0), "d_n5": ("d1i3n", "d", 0.0), "y": ("d1i4n", "d", 0.0),
    "rstpre": ("g1nb", "d", 0.0), "rstoff": ("g2n", "d", 0.0), "rston": ("g3n", "d", 0.0),
    "sumpre": ("g4na", "d", 0.0), "sumon": ("g5n", "d", 0.0), "sumoff": ("g6n", "d", 0.0),
    "zb": ("g7na", "d", 0.0), "z": ("g8na", "d", 0.0), "bn": ("ib1n", "d", 0.0),
    "l_n1": ("l1n", "d", 0.0), "l_n2": ("l1in", "d", 0.0), "latn": ("l1i2n", "d", 0.0),
}

# ---- array: (dx, dy) about the centre -> group; the rest of the 9 x 7 inside is base ----------
GROUPS = {
    "bot2": [(0, 0)],
    "bot3": [(-1, 0), (1, 0)],
    "bot4": [(-1, -1), (1, -1), (-1, 1), (1, 1)],
    "bot5": [(0, -1), (0, 1), (-2, 0), (2, 0), (-2, -1), (2, -1), (-2, 1), (2, 1)],
    "bot1": [(-4, 0)],   # 20 fF: a single unit, whose gradient error is 0.1 % of its 1 %
    "bot0": [(4, 0)],    # 10 fF
}
DUMMIES_INSIDE = [(-4, -3), (4, -3), (-4, 3), (4, 3)]
SIDE = {"bot0": 2.48, "bot1": 3.58}   # MIM side of the small units (um), 5.11 for the rest
# Metal4 track of each group under a unit row, as y above the unit's lower edge: every track
# under the middle row lies within the 10 fF unit's Metal5 plate (0.715 to 4.395 um)
TRACK_Y = {"botb": 0.45, "bot5": 1.2, "bot0": 1.95, "bot1": 2.7, "bot2": 3.45, "bot3": 4.2, "bot4": 4.95}


# ---- drawing helpers of this block ------------------------------------------------------

def pcell(block, kind, params):
    """The kit's PCell for params, made once, as Block.device makes it."""
    key = (kind, tuple(sorted(params.items())))
    if key not in block.pcells:
        given = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
        block.pcells[key] = block.layout.create_cell(kind, "SG13_dev", given)
    return block.pcells[key]


def shapes(block, cell, layer, x, y):
    """Merged boxes of one layer of a PCell placed at (x, y), in um."""
    region = sg13g2.pya.Region(cell.begin_shapes_rec(block.layer(layer))).merged()
    boxes = [p.bbox() for p in region.each()]
    return [(x + b.left / 1000, y + b.bottom / 1000, x + b.right / 1000, y + b.top / 1000) for b in boxes]


def cut(block, layer, x, y, size):
    block.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via12(block, x, y):
    """Metal1 pad, Via1 and a Metal2 pad at (x, y)."""
    cut(block, "Metal1", x, y, 0.31)  # M1.d: 0.09 um2
    cut(block, "Via1", x, y, 0.19)
    cut(block, "Metal2", x, y, 0.29)


def params_of(device):
    _, w, l, ng, *_ = device
    return {"w": f"{w}u", "l": f"{l}u", "ng": ng}


def active_width(block, kind, device):
    cell = pcell(block, kind, params_of(device))
    return sg13g2.pya.Region(cell.begin_shapes_rec(block.layer("Activ"))).bbox().width() / 1000


class Wires:
    """Terminals by channel, as the rows place them: channel -> [(net, x, y)], and by device."""

    def __init__(self):
        self.terminals = {}
        self.at = {}          # (device, terminal) -> x

    def add(self, channel, net, x, y, device=None, terminal=None):
        self.terminals.setdefault(channel, []).append((net, x, y))
        if device:
            self.at[(device, terminal)] = x


def place_mos(block, wires, device, x, row_y, pmos):
    """One MOS with its gate bar, contact and pads; NMOS Activ from row_y up, PMOS down to it."""
    name, _, _, _, d, g, s, _ = device
    kind = "pmos" if pmos else "nmos"
    given = params_of(device)
    cell = pcell(block, kind, given)
    active = sg13g2.pya.Region(cell.begin_shapes_rec(block.layer("Activ"))).bbox()
    width, height = active.width() / 1000, active.height() / 1000
    y = row_y - height if pmos else row_y
    block.device(kind, given, x, y)
    left, bottom, right, top = x, y, x + width, y + height
    strips = sorted(shapes(block, cell, "Metal1", x, y))
    polys = sorted(shapes(block, cell, "GatPoly", x, y))
    # drain and source strips alternate: even strips (source) joined by a Metal2 bar next to the
    # device, odd strips (drain) by a Metal1 bar beyond it; one stub each to the channel, so
    # that the fingers' two nets do not run side by side to the tracks
    sign, edge = (1, top) if pmos else (-1, bottom)
    channel = "A" if pmos else "C"
    even = [(x1 + x2) / 2 for index, (x1, _, x2, _) in enumerate(strips) if index % 2 == 0]
    odd = [(x1 + x2) / 2 for index, (x1, _, x2, _) in enumerate(strips) if index % 2 == 1]
    near_y, far_y = edge + sign * 0.20, edge + sign * 1.05
    for (x1, y1, x2, y2), xc in zip(strips, [(a + b) / 2 for a, _, b, _ in strips]):
        inner = y2 - 0.05 if pmos else y1 + 0.05
        reach = near_y + sign * 0.155 if xc in even else far_y + sign * 0.15
        block.box("Metal1", xc - 0.145, min(inner, reach), xc + 0.145, max(inner, reach))
    for xc in even:
        via12(block, xc, near_y)
    block.box("Metal2", even[0] - 0.145, near_y - 0.145, even[-1] + 0.145, near_y + 0.145)
    wires.add(channel, s, even[0], near_y, name, "s")
    block.box("Metal1", odd[0] - 0.145, far_y - 0.15, odd[-1] + 0.145, far_y + 0.15)
    via12(block, odd[0], far_y)
    wires.add(channel, d, odd[0], far_y, name, "d")
    # gate bar across the fingers, one contact at its middle
    gx1, gx2 = polys[0][0], polys[-1][2]
    xc = (gx1 + gx2) / 2
    gx1, gx2 = min(gx1, xc - 0.18), max(gx2, xc + 0.18)
    if pmos:
        yc = bottom - 0.42
        block.box("GatPoly", gx1, bottom - 0.57, gx2, bottom - 0.10)
        wires.add("Bp", g, xc, yc, name, "g")
    else:
        yc = top + 0.42
        block.box("GatPoly", gx1, top + 0.10, gx2, top + 0.57)
        wires.add("Bn", g, xc, yc, name, "g")
    cut(block, "Cont", xc, yc, 0.16)
    via12(block, xc, yc)
    return right, (left, bottom, right, top)


def place_tap(block, wires, kind, net, x, row_y, pmos):
    """A 1 x 1 um ptap1 or ntap1 in the row, its Metal1 tied to net in the row's channel."""
    y = row_y - 1.0 if pmos else row_y
    block.device(kind, {"w": "1u", "l": "1u"}, x, y)
    via12(block, x + 0.5, y + 0.5)
    wires.add("A" if pmos else "C", net, x + 0.5, y + 0.5)
    return x + 1.0


def channel_nets(wires):
    return {name: {net for net, _, _ in found} for name, found in wires.terminals.items()}


def main():
    block = sg13g2.Block(NAME)
    wires = Wires()
    nmos = [d for _, n, _ in SLICES for d in n]
    pmos = [d for _, _, p in SLICES for d in p]

    # rows and channels: NMOS Activ from y = 0 up, NMOS gates, PMOS gates, PMOS Activ down from p_row
    n_top = max(max(d[1] / d[3], 0.3) for d in nmos)
    bn_start = max(n_top, 1.0) + 1.2
    bp_start = bn_start + len(TRACKS["Bn"]) * TRACK + 0.8
    p_row = bp_start + len(TRACKS["Bp"]) * TRACK + 0.8 + max(d[1] / d[3] for d in pmos) + 0.6

    # each slice's NMOS and PMOS start at the same x; a substrate tie every TAP_EVERY um in the
    # NMOS row; in the PMOS row one NWell a run of devices on one body net, an ntap1 in each
    # TAP_EVERY um of it, 3 um between wells
    xn = place_tap(block, wires, "ptap1", "VSS", 0.0, 0.0, False) + GAP
    last_ptap, xp, well = 0.0, 0.0, None
    run = start = last_ntap = bottom = None

    def close_well():
        block.box("pSD", run[0], run[1], run[2], p_row + 0.3)  # pSD.b: one implant over the devices
        block.box("NWell", start - 0.5, bottom - 0.4, xp - GAP + 0.5, p_row + 0.45)

    for _, n_devices, p_devices in SLICES:
        xn = xp = max(xn, xp)
        for device in n_devices:
            # a tie goes in before any device that would end more than TAP_EVERY um past the last one
            if xn + active_width(block, "nmos", device) - last_ptap > TAP_EVERY:
                last_ptap = xn
                xn = place_tap(block, wires, "ptap1", "VSS", xn, 0.0, False) + GAP
            right = place_mos(block, wires, device, xn, 0.0, False)[0]
            # a channel longer than the ties' reach gets ties under it, in channel C above its tracks
            for tx in [xn + t for t in range(10, int(right - xn) - 5, 12)]:
                place_tap(block, wires, "ptap1", "VSS", tx, -1.55, False)
            xn = right + GAP
        for device in p_devices:
            body = device[7]
            if body != well:
                if well:
                    close_well()
                    xp += 3.0
                well, start, last_ntap, run, bottom = body, xp, xp, None, p_row - 1.0
                xp = place_tap(block, wires, "ntap1", well, xp, p_row, True) + GAP
            elif xp + active_width(block, "pmos", device) - last_ntap > TAP_EVERY:
                block.box("pSD", run[0], run[1], run[2], p_row + 0.3)
                last_ntap, run = xp, None
                xp = place_tap(block, wires, "ntap1", well, xp, p_row, True) + GAP
            right, box = place_mos(block, wires, device, xp, p_row, True)
            bottom = min(bottom, box[1])
            run = (min(run[0], xp - 0.18) if run else xp - 0.18,
                   min(run[1], box[1] - 0.3) if run else box[1] - 0.3, right + 0.18)
            xp = right + GAP
    close_well()
    place_tap(block, wires, "ptap1", "VSS", xn, 0.0, False)

    # delay capacitors above channel A: top plate to a stack on its channel-D track, each with its
    # stack above its net's middle terminal, bottom plates joined on Metal5 to VSS
    a_start = p_row + 1.9
    d_start = a_start + len(TRACKS["A"]) * TRACK + 0.5
    cap_y = d_start + len(TRACKS["D"]) * TRACK + 3.0
    x = 2.0
    vss_strip = []
    middle = {}
    for name, size, plus in DELAY_CAPS:
        xs = sorted(x for found in wires.terminals.values() for m, x, _ in found if m == plus)
        middle[name] = xs[len(xs) // 2]
    for name, size, plus in sorted(DELAY_CAPS, key=lambda c: middle[c[0]]):
        x = max(x, middle[name] - size - 3.6)
        block.device("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, cap_y)
        block.box("TopMetal1", x + 0.37, cap_y + size / 2 - 0.82, x + size + 2.6 + 1.0, cap_y + size / 2 + 0.82)
        stack_x = x + size + 2.6 + 1.0
        block.via("Metal2", "TopMetal1", stack_x, cap_y + size / 2, 2, 2)
        wires.add("D", plus, stack_x, cap_y + size / 2)
        vss_strip.append((x - 0.6, cap_y - 0.6, x + size + 0.6, cap_y + size + 0.6))
        x = stack_x + 4.5
    band_x2 = x
    block.box("Metal5", 1.4, cap_y - 2.6, band_x2, cap_y - 0.6)
    for x1, y1, x2, y2 in vss_strip:
        block.box("Metal5", x1, cap_y - 2.6, x2, y1 + 0.01)
    block.via("Metal2", "Metal5", band_x2 - 1.0, cap_y - 1.6, 2, 2)
    wires.add("D", "VSS", band_x2 - 1.0, cap_y - 1.6)

    # ---- the tables against what the rows placed ----
    found = channel_nets(wires)
    for name, tracks in TRACKS.items():
        listed = {net for track in tracks for net in track}
        assert found.get(name, set()) <= listed, f"channel {name}: no track for {found[name] - listed}"
        assert listed <= found.get(name, set()) | {"VSS"}, f"channel {name}: tracks for no terminal {listed - found[name]}"
    columns = {net: list(xs) for net, xs in LEFT.items()}
    for net, (device, terminal, offset) in BESIDE.items():
        columns[net] = [round(wires.at[(device, terminal)] + offset, 3)]
    needs = {net for net in set().union(*found.values())
             if sum(net in nets for nets in found.values()) > 1}
    assert needs <= set(columns), f"nets in two channels with no column: {needs - set(columns)}"
    every = sorted((x, net) for net, xs in columns.items() for x in xs)
    if os.environ.get("PACKET_DEBUG"):
        for x, net in every:
            print(f"{x:8.2f} {net:8s}", sorted((round(t[1], 2), ch) for ch, f in wires.terminals.items() for t in f if t[0] == net))
    for (xa, na), (xb, nb) in zip(every, every[1:]):
        assert xb - xa >= 0.7, f"columns of {na} and {nb} {xb - xa:.2f} um apart"

    # ---- tracks ----
    starts = {"C": (-1.9, -1), "Bn": (bn_start, 1), "Bp": (bp_start, 1), "A": (a_start, 1), "D": (d_start, 1)}
    reach = {}
    top_span = []
    for name, tracks in TRACKS.items():
        first, step = starts[name]
        spans = {}
        for index, track in enumerate(tracks):
            y = first + step * index * TRACK
            for net in track:
                xs = [x for m, x, _ in wires.terminals[name] if m == net]
                ends = xs + (columns[net] if net in columns and net != "VSS" else [])
                if net == "VSS":
                    ends = xs + [min(columns["VSS"])] if xs else []
                if not ends:       # a shield: drawn below, over TOP's span
                    continue
                spans[(index, net)] = (min(ends), max(ends), y)
        # TOP's shields: the VSS tracks either side of TOP span TOP's track and both VSS columns
        if "TOP" in {n for t in tracks for n in t}:
            index = next(i for i, t in enumerate(tracks) if "TOP" in t)
            low, high, _ = spans[(index, "TOP")]
            top_span.append((low, high))
            for side in (index - 1, index + 1):
                assert tracks[side] == ["VSS"], f"channel {name}: TOP's neighbour is not VSS"
                y = first + step * side * TRACK
                old = spans.get((side, "VSS"), (low, high, y))
                spans[(side, "VSS")] = (min(old[0], min(columns["VSS"])), max(old[1], high + 0.5), y)
        # nets that share a track lie apart
        for index, track in enumerate(tracks):
            mine = sorted(spans[(index, n)][:2] for n in track if (index, n) in spans)
            for (a1, a2), (b1, b2) in zip(mine, mine[1:]):
                assert b1 - a2 >= 1.0, f"channel {name}, track {index}: {track} overlap"
        for (index, net), (low, high, y) in spans.items():
            right = max(high + 0.15, low + 0.35)  # M3.d: 0.144 um2
            block.box("Metal3", low - 0.15, y - 0.145, right, y + 0.145)
            for m, x, ypad in wires.terminals[name]:
                if m == net:
                    block.box("Metal2", x - 0.145, min(y, ypad) - 0.145, x + 0.145, max(y, ypad) + 0.145)
                    cut(block, "Via2", x, y, 0.19)
            for c in columns.get(net, []):
                if low - 0.01 <= c <= high + 0.01:
                    cut(block, "Via3", c, y, 0.19)
                    reach.setdefault((net, c), []).append(y)
    # no other net's column stands within TOP's tracks
    for low, high in top_span:
        for x, net in every:
            assert net in ("TOP", "VSS") or not low - 1.0 <= x <= high + 1.0, f"column {net} beside TOP"

    # ---- the unit array ----
    x0, y0 = 8.0, cap_y + 2.0 + 6.5  # 1.64 um of TopMetal1 between the ring's stacks and the capacitors
    group_of = {place: net for net, places in GROUPS.items() for place in places}
    for dx in range(-4, 5):
        for dy in range(-3, 4):
            if (dx, dy) not in group_of and (dx, dy) not in DUMMIES_INSIDE:
                group_of[(dx, dy)] = "botb"
    sizes = {net: sum(1 for v in group_of.values() if v == net) for net in TRACK_Y}
    assert sizes == {"botb": 42, "bot5": 8, "bot4": 4, "bot3": 2, "bot2": 1, "bot1": 1, "bot0": 1}, sizes

    for i in range(11):
        for j in range(9):
            ux, uy = x0 + i * PITCH, y0 + j * PITCH
            net = group_of.get((i - 5, j - 4))
            side = SIDE.get(net, 5.11)
            inset = round((5.11 - side) / 2, 3)   # the small units centred in their slots
            block.device("cmim", {"w": f"{side}u", "l": f"{side}u"}, ux + inset, uy + inset)
            if net:
                for vx in (ux + 2.255, ux + 2.855):
                    cut(block, "Via4", vx, uy + TRACK_Y[net], 0.19)

    # Metal4 tracks under each inside row for the groups it holds, out to the left and across on
    # Metal3 to the columns
    left_edge = x0 - 0.6 - 4.0 - 0.5
    for j in range(1, 8):
        uy = y0 + j * PITCH
        for net, ty in TRACK_Y.items():
            if not any(group_of.get((i - 5, j - 4)) == net for i in range(1, 10)):
                continue
            block.box("Metal4", left_edge - 0.3, uy + ty - 0.15, x0 + 9 * PITCH + 5.71, uy + ty + 0.15)
            cut(block, "Via3", left_edge, uy + ty, 0.19)
            block.box("Metal3", columns[net][0] - 0.15, uy + ty - 0.145, left_edge + 0.145, uy + ty + 0.145)
            cut(block, "Via3", columns[net][0], uy + ty, 0.19)
            reach.setdefault((net, columns[net][0]), []).append(uy + ty)

    # top plates: one TopMetal1 strap a row, one down the centre column
    for j in range(1, 8):
        uy = y0 + j * PITCH
        span = [i for i in range(1, 10) if (i - 5, j - 4) in group_of]
        block.box("TopMetal1", x0 + span[0] * PITCH + 0.035, uy + 1.555, x0 + span[-1] * PITCH + 5.075, uy + 3.555)
    block.box("TopMetal1", x0 + 5 * PITCH + 1.555, y0 + PITCH + 0.035, x0 + 5 * PITCH + 3.555, y0 + 7 * PITCH + 5.075)
    # out on TopMetal2 from the base unit left of the centre row's trim units, down to the TOP column
    ty = y0 + 4 * PITCH + 2.555
    top_x = columns["TOP"][0]
    block.via("TopMetal1", "TopMetal2", x0 + 2 * PITCH + 2.555, ty, 2, 2)
    block.box("TopMetal2", top_x, ty - 1.0, x0 + 2 * PITCH + 2.555, ty + 1.0)
    block.via("TopMetal1", "TopMetal2", top_x - 1.0, ty, 2, 2)
    block.via("Metal4", "TopMetal1", top_x, ty, 1, 2)
    reach.setdefault(("TOP", top_x), []).append(ty)
    # the VSS columns either side of TOP's run to the array's height
    for c in columns["VSS"]:
        reach.setdefault(("VSS", c), []).append(ty + 1.2)

    # dummies: Metal5 band around the array (their bottom plates), TopMetal1 to it on each ring unit
    ax1, ay1 = x0 - 0.6, y0 - 0.6
    ax2, ay2 = x0 + 10 * PITCH + 5.71, y0 + 8 * PITCH + 5.71
    block.box("Metal5", ax1 - 4.0, ay1 - 4.0, ax1 + 6.31, ay2 + 4.0)
    block.box("Metal5", ax2 - 6.31, ay1 - 4.0, ax2 + 4.0, ay2 + 4.0)
    block.box("Metal5", ax1 - 4.0, ay1 - 4.0, ax2 + 4.0, ay1 + 6.31)
    block.box("Metal5", ax1 - 4.0, ay2 - 6.31, ax2 + 4.0, ay2 + 4.0)
    for j in range(9):
        yc = y0 + j * PITCH + 2.555
        for ux, sx in ((x0, ax1 - 2.5), (x0 + 10 * PITCH, ax2 + 2.5)):
            block.box("TopMetal1", min(ux + 2.555, sx), yc - 1.0, max(ux + 2.555, sx), yc + 1.0)
            block.via("Metal5", "TopMetal1", sx, yc, 2, 2)
    for i in range(1, 10):
        xc = x0 + i * PITCH + 2.555
        for uy, sy in ((y0, ay1 - 2.5), (y0 + 8 * PITCH, ay2 + 2.5)):
            block.box("TopMetal1", xc - 1.0, min(uy + 2.555, sy), xc + 1.0, max(uy + 2.555, sy))
            block.via("Metal5", "TopMetal1", xc, sy, 2, 2)
    for dx, dy in DUMMIES_INSIDE:
        i, j = dx + 5, dy + 4
        ring = 0 if i == 1 else 10
        xa, xb = sorted((x0 + i * PITCH + 2.555, x0 + ring * PITCH + 2.555))
        yc = y0 + j * PITCH + 2.555
        block.box("TopMetal1", xa, yc - 1.0, xb, yc + 1.0)
        block.box("Metal5", xa, y0 + j * PITCH - 0.6, xb, y0 + j * PITCH + 5.71)
    # the band joins the delay capacitors' bottom plates (VSS)
    block.box("Metal5", 1.4, cap_y - 2.6, 1.4 + 2.0, ay1 - 3.0)

    # ---- columns and port labels ----
    for (net, c), ys in reach.items():
        low, high = min(ys) - 0.15, max(max(ys) + 0.15, min(ys) + 0.45)  # M4.d: 0.144 um2
        block.box("Metal4", c - 0.15, low, c + 0.15, high)
    ports = ["VDD", "VSS", "IB", "FIRE", "VREF", "VRST", "SUM", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]
    for port in ports:
        on_column = [(c, min(ys)) for (net, c), ys in reach.items() if net == port]
        if on_column:
            block.label("Metal4", on_column[0][0], on_column[0][1], port)
        else:
            name = next(n for n in ("A", "C", "Bn", "Bp") if any(m == port for m, _, _ in wires.terminals.get(n, [])))
            x, y = min((x, y) for m, x, y in wires.terminals[name] if m == port)
            index = next(i for i, t in enumerate(TRACKS[name]) if port in t)
            block.label("Metal3", x, starts[name][0] + starts[name][1] * index * TRACK, port)

    block.write()


main()
