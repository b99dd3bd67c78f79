"""Orcip overload clamp (spice/orcip_clamp.spice) in layout.

Floor plan, bottom to top: VSS rail with substrate ties, the NMOS row, a channel of Metal3
tracks (one net a track), the PMOS row in one NWell, VDD rail with well ties. Every NMOS
terminal rises to its track on a Metal2 line and every PMOS terminal falls to its track on a
Metal4 line, so the two rows never meet on one metal. The logic is on the left, each gate's
devices side by side, the NOR2 that drives the switch last. The switch stands alone in a
column on the right, beyond the end of both rows and of every track: en is the only net that
reaches it, on its gate bar, and SUM and OUT leave its strips on two short Metal2 buses to
the right edge, SUM's next to the quiet VSS rail and OUT's between it and the gate bar.

Drawing helpers of this script only: gate() for a poly contact beside a gate, drop_n() and
drop_p() for the vertical wire of one terminal, pad() and stack() for via landings of the
minimum metal area, row() for one row of the logic, switch() for the 8-finger switch.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2 import Block  # noqa: E402

b = Block("orcip_clamp")

# ---- devices, left to right: (name, w, l, ng, gate net, [strip nets left to right]) -------
# In each NAND2 the lower device (b input, on VSS) comes first, so that the stack node joins
# two neighbouring strips; the NAND2s are y = NAND(a, b) as in the schematic.
NMOS = [
    ("inv_n", 0.3, 0.13, 1, "IN", ["VSS", "inb"]),
    ("s_nb", 0.6, 0.13, 1, "FIRE", ["VSS", "xs_mid"]),        # setn = NAND(IN, FIRE)
    ("s_na", 0.6, 0.13, 1, "IN", ["xs_mid", "setn"]),
    ("r_nb", 0.6, 0.13, 1, "FIRE", ["VSS", "xr_mid"]),        # rstn = NAND(inb, FIRE)
    ("r_na", 0.6, 0.13, 1, "inb", ["xr_mid", "rstn"]),
    ("q_nb", 0.6, 0.13, 1, "ovlb", ["VSS", "xq_mid"]),        # ovl = NAND(setn, ovlb)
    ("q_na", 0.6, 0.13, 1, "setn", ["xq_mid", "ovl"]),
    ("qb_nb", 0.6, 0.13, 1, "ovl", ["VSS", "xqb_mid"]),       # ovlb = NAND(rstn, ovl)
    ("qb_na", 0.6, 0.13, 1, "rstn", ["xqb_mid", "ovlb"]),
    ("t_nb", 0.6, 0.13, 1, "ovlb", ["VSS", "xtrig_mid"]),     # TRIG = NAND(inb, ovlb)
    ("t_na", 0.6, 0.13, 1, "inb", ["xtrig_mid", "TRIG"]),
    ("en_na", 0.6, 0.13, 1, "ovlb", ["VSS", "en"]),           # en = NOR(ovlb, FIRE)
    ("en_nb", 0.6, 0.13, 1, "FIRE", ["en", "VSS"]),
]
PMOS = [
    # well ties at both ends of the row, whose P+ all lies within 20 um of one (LU.a); a well
    # under 3 um tall grows no buried layer, whose width NBL.a checks with the taps'
    ("tap", 1.0, 0, 0, "", []),
    ("inv_p", 0.6, 0.13, 1, "IN", ["VDD", "inb"]),
    ("s_pa", 0.6, 0.13, 1, "IN", ["VDD", "setn"]),
    ("s_pb", 0.6, 0.13, 1, "FIRE", ["setn", "VDD"]),
    ("r_pa", 0.6, 0.13, 1, "inb", ["VDD", "rstn"]),
    ("r_pb", 0.6, 0.13, 1, "FIRE", ["rstn", "VDD"]),
    ("q_pa", 0.6, 0.13, 1, "setn", ["VDD", "ovl"]),
    ("q_pb", 0.6, 0.13, 1, "ovlb", ["ovl", "VDD"]),
    ("qb_pa", 0.6, 0.13, 1, "rstn", ["VDD", "ovlb"]),
    ("qb_pb", 0.6, 0.13, 1, "ovl", ["ovlb", "VDD"]),
    ("t_pa", 0.6, 0.13, 1, "inb", ["VDD", "TRIG"]),
    ("t_pb", 0.6, 0.13, 1, "ovlb", ["TRIG", "VDD"]),
    # NOR2 pull-up, two fingers each: VDD on the outer strips of the first
    ("en_pa", 2.4, 0.13, 2, "ovlb", ["VDD", "xen_mid", "VDD"]),
    ("en_pb", 2.4, 0.13, 2, "FIRE", ["xen_mid", "en", "xen_mid"]),
    ("tap", 1.0, 0, 0, "", []),
]

# ---- vertical plan (um) --------------------------------------------------------------------
Y_N = 1.6                      # NMOS active bottom; 0.6 above the substrate ties
W_SW = 2.5                     # switch finger: 20 um in 8 fingers
Y_SWBAR = Y_N + W_SW + 0.40    # switch gate bar's contact row, above its fingers
TRACK0 = Y_SWBAR + 0.6         # first channel track, above every NMOS gate contact
PITCH = 0.45                   # Metal3 track pitch: 0.2 line, 0.21 space, and margin
TRACKS = ["en",                # lowest: the only track that reaches the switch
          "FIRE", "ovlb", "ovl", "rstn", "setn", "inb", "IN", "TRIG",
          "mid"]               # the six stack nodes share one track, apart in x
TRACK = {net: TRACK0 + i * PITCH for i, net in enumerate(TRACKS)}
Y_P = TRACK0 + (len(TRACKS) - 1) * PITCH + 1.2   # PMOS active bottom, above the last track
Y_VDD = Y_P + 1.8              # VDD rail, 0.6 above the tallest PMOS
GAP = 0.5                      # between device footprints
GATE_OFF = 0.43                # gate contact centre beyond the active edge
X_START = 1.0                  # room on the left for the IN, FIRE and TRIG ends

spans = {}                     # net -> (xmin, xmax) of its track


def track_y(net):
    """The y of a net's track; the stack nodes share one, apart in x."""
    return TRACK["mid"] if net.endswith("_mid") else TRACK[net]


def on_track(net, x):
    lo, hi = spans.get(net, (x, x))
    spans[net] = (min(lo, x), max(hi, x))
    return track_y(net)


def pad(metal, x, y, across=False):
    """A via landing of 0.15 um2 or more: the kit's one-cut stack alone is under M1.d to
    M4.d. Upright (0.29 x 0.52) on the rows' wires, across (0.62 x 0.26) on a track."""
    dx, dy = (0.31, 0.13) if across else (0.145, 0.26)
    b.box(metal, x - dx, y - dy, x + dx, y + dy)


def stack(bottom, top, x, y):
    """The kit's via stack with every metal that no wire continues padded to its area."""
    b.via(bottom, top, x, y)
    names = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for metal in names[names.index(bottom):names.index(top)]:
        pad(metal, x, y)


def drop_n(net, x, y):
    """NMOS terminal at (x, y) up to its track on Metal2."""
    yt = on_track(net, x)
    stack("Metal1", "Metal2", x, y)
    b.box("Metal2", x - 0.1, y, x + 0.1, yt)
    b.via("Metal2", "Metal3", x, yt)


def drop_p(net, x, y):
    """PMOS terminal at (x, y) down to its track on Metal4."""
    yt = on_track(net, x)
    stack("Metal1", "Metal4", x, y)
    b.box("Metal4", x - 0.1, yt, x + 0.1, y)
    b.via("Metal3", "Metal4", x, yt)


def shapes(cell, name):
    return [s.bbox() for s in cell.shapes(b.layer(name)).each()]


def gate(gates, x0, y_edge, y_pad):
    """Poly from the gate fingers to one contact 0.5 um left of the left strip, so that
    three terminal wires keep the Metal2 and Metal4 pitch; returns the contact's x (um)."""
    left = min(g.left for g in gates) / 1000 + x0
    right = max(g.right for g in gates) / 1000 + x0
    xc = x0 + 0.15 - 0.5
    lo, hi = sorted((y_edge, y_pad))
    for g in gates:
        b.box("GatPoly", g.left / 1000 + x0, lo, g.right / 1000 + x0, hi)
    b.box("GatPoly", min(xc - 0.15, left), y_pad - 0.15, max(xc + 0.15, right), y_pad + 0.15)
    b.via("GatPoly", "Metal1", xc, y_pad)
    return xc


def row(devices, kind, y0, x_start):
    """One row of transistors with active bottoms at y0; returns the right end (um)."""
    x = x_start
    for name, w, l, ng, g_net, nets in devices:
        if name == "tap":          # well tie: its metal up to the VDD rail
            b.device("ntap1", {"w": "1u", "l": "1u"}, x + 0.1, y0)
            b.box("Metal1", x + 0.18, y0 + 0.03, x + 1.02, Y_VDD + 0.5)
            x += 1.1 + GAP + 0.1
            continue
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        key = (kind, tuple(sorted({k: v if isinstance(v, int) else str(v)
                                   for k, v in params.items()}.items())))
        x0 = x + 0.5                # the gate contact on the left
        b.device(kind, params, x0, y0)
        cell = b.pcells[key]
        active = shapes(cell, "Activ")
        top = max(a.top for a in active) / 1000 + y0
        right = max(a.right for a in active) / 1000 + x0
        strips = sorted({(s.left + s.right) / 2000 for s in shapes(cell, "Metal1")})
        gates = shapes(cell, "GatPoly")
        if kind == "nmos":
            xg = gate(gates, x0, top, top + GATE_OFF)
            drop_n(g_net, xg, top + GATE_OFF)
        else:
            xg = gate(gates, x0, y0, y0 - GATE_OFF)
            drop_p(g_net, xg, y0 - GATE_OFF)
        for xs, net in zip(strips, nets):
            xs += x0
            if net == "VSS":       # source strip down to the rail
                b.box("Metal1", xs - 0.08, 0.5, xs + 0.08, y0 + 0.1)
            elif net == "VDD":     # source strip up to the rail
                b.box("Metal1", xs - 0.08, top - 0.1, xs + 0.08, Y_VDD + 0.5)
            elif kind == "nmos":
                drop_n(net, xs, (y0 + top) / 2)
            else:
                drop_p(net, xs, (y0 + top) / 2)
        x = right + GAP
    return x


n_end = row(NMOS, "nmos", Y_N, X_START)
p_end = row(PMOS, "pmos", Y_P, X_START)


# ---- the switch: xsw SUM en OUT, 20 um in 8 fingers of 2.5 um ------------------------------
def switch(x0):
    """The switch with its active's lower left at (x0, Y_N); returns its right end (um).
    OUT on the five even strips (the outer ones), SUM on the four odd ones: the smaller
    junction on the summing node."""
    pitch = 0.13 + 0.38
    b.device("nmos", {"w": "20u", "l": "0.13u", "ng": 8}, x0, Y_N)
    top = Y_N + W_SW
    # gate bar: poly over the finger ends, a contact on each finger, Metal1 over the contacts
    fingers = [x0 + 0.34 + k * pitch for k in range(8)]
    b.box("GatPoly", fingers[0] - 0.1, top + 0.18, fingers[-1] + 0.23, top + 0.62)
    for xf in fingers:
        xc = xf + 0.065
        b.box("Cont", xc - 0.08, Y_SWBAR - 0.08, xc + 0.08, Y_SWBAR + 0.08)
    x_en = x0 - 0.5                                  # en's riser, left of the fingers
    b.box("Metal1", x_en, Y_SWBAR - 0.15, fingers[-1] + 0.2, Y_SWBAR + 0.15)
    drop_n("en", x_en, Y_SWBAR)
    # the two buses: SUM low, next to the VSS rail, OUT above it, below the gate bar
    x_end = x0 + 0.3 + 8 * pitch + 1.0
    buses = {"SUM": (Y_N + 0.2, Y_N + 1.0), "OUT": (Y_N + 1.5, Y_N + 2.3)}
    for i in range(9):
        net = "OUT" if i % 2 == 0 else "SUM"
        y1, y2 = buses[net]
        b.via("Metal1", "Metal2", x0 + 0.15 + i * pitch, (y1 + y2) / 2, rows=2)
    for net, (y1, y2) in buses.items():
        left = x0 + 0.15 - 0.15 if net == "OUT" else x0 + 0.15 + pitch - 0.15
        b.box("Metal2", left, y1, x_end, y2)
    return x_end, buses


X_SW = max(n_end, p_end) + 1.0        # beyond both rows; only en's track reaches it
x_end, buses = switch(X_SW)

# ---- port ends: IN, FIRE and TRIG to the left edge ----------------------------------------
for net in ("IN", "FIRE", "TRIG"):
    on_track(net, 0.2)

# ---- the channel: one Metal3 track a net --------------------------------------------------
for net, (lo, hi) in spans.items():
    y = track_y(net)
    for other, (lo2, hi2) in spans.items():
        assert other == net or track_y(other) != y or lo2 > hi + 0.7 or hi2 < lo - 0.7, \
            f"{net} and {other} overlap on one track"
    b.box("Metal3", lo - 0.145, y - 0.1, max(hi + 0.145, lo + 0.6), y + 0.1)

# ---- rails, ties and the well --------------------------------------------------------------
b.box("Metal1", 0, 0.0, x_end, 1.0)                    # VSS, over the ties' metal
b.box("Metal1", 0, Y_VDD, p_end, Y_VDD + 1.0)          # VDD, over the PMOS row only
ties = int((x_end - 2.0) // 6.0) + 1                  # substrate ties 6 um apart at most,
for i in range(ties + 1):                              # the last under the switch's end
    b.device("ptap1", {"w": "1u", "l": "1u"}, 0.5 + i * (x_end - 2.0) / ties, 0.0)
b.box("NWell", 0.0, Y_P - 0.31, p_end, Y_P + 1.51)    # under 3 um tall: no buried layer

# ---- port labels ---------------------------------------------------------------------------
b.label("Metal1", 0.3, 0.5, "VSS")
b.label("Metal1", 0.3, Y_VDD + 0.5, "VDD")
for net in ("IN", "FIRE", "TRIG"):
    b.label("Metal3", 0.2, TRACK[net], net)
for net, (y1, y2) in buses.items():
    b.label("Metal2", x_end - 0.3, (y1 + y2) / 2, net)

b.write()
