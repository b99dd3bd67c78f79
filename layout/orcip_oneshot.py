"""Orcip one-shot (spice/orcip_oneshot.spice) in layout.

Floor plan, bottom to top: VSS rail with substrate ties, the NMOS row, a channel of Metal3
tracks (one net a track), the PMOS row in one NWell, VDD rail with well ties. Every NMOS
terminal rises to its track on a Metal2 line and every PMOS terminal falls to its track on a
Metal4 line, so the two rows never meet on one metal. Logic on the left, the ramps on the
right. The two ramp capacitors sit side by side in the same orientation over the right end of
the rows, each over its own current source; their Metal5 bottom plates (VSS) shield the
wiring below from the ramp top plates.

Drawing helpers of this script only: gate() for a poly contact beside or above a gate,
drop_n() and drop_p() for the vertical wire of one terminal, pad() and stack() for via
landings of the minimum metal area, ramp_via() for a top plate down to its track.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2 import Block  # noqa: E402

b = Block("orcip_oneshot")

# ---- vertical plan (um) --------------------------------------------------------------------
Y_N = 1.6                      # NMOS active bottom; 0.6 above the substrate ties
TRACK0 = Y_N + 3.0             # first channel track, above every NMOS gate contact
PITCH = 0.45                   # Metal3 track pitch: 0.2 line, 0.21 space, and margin
TRACKS = ["ramp1", "-", "ramp2", "-",   # the ramps lowest, where no other PMOS wire
                               # reaches, each with an empty track above: 4.8 fF from
                               # fire_t beside ramp2 stretched the rearm time by 3 ns
          "fire_t", "end1", "arm_b", "rst_n", "armed", "IN", "set_n", "q", "qb", "fire_b",
          "FIRE", "mid",       # the three NAND stack nodes share one track, apart in x
          "-", "IB", "-", "pbias"]   # the mirror gates last, an empty track from any edge:
                               # 3.8 fF from ramp2 beside IB kicked the 1 uA sink at each pulse
TRACK = {net: TRACK0 + i * PITCH for i, net in enumerate(TRACKS)}
Y_P = TRACK0 + (len(TRACKS) - 1) * PITCH + 1.2   # PMOS active bottom, above the last track
Y_VDD = Y_P + 2.6              # VDD rail, 0.6 above the tallest PMOS
GAP = 0.5                      # between device footprints
GATE_OFF = 0.43                # gate contact centre beyond the active edge

# ---- devices, left to right: (name, w, l, ng, gate net, [strip nets left to right]) -------
NMOS = [
    # set NAND: IN and armed
    ("set_na", 0.6, 0.13, 1, "IN", ["mid1", "set_n"]),
    ("set_nb", 0.6, 0.13, 1, "armed", ["VSS", "mid1"]),
    # latch NANDs
    ("lq_na", 0.6, 0.13, 1, "set_n", ["mid2", "q"]),
    ("lq_nb", 0.6, 0.13, 1, "qb", ["VSS", "mid2"]),
    ("lqb_na", 0.6, 0.13, 1, "rst_n", ["mid3", "qb"]),
    ("lqb_nb", 0.6, 0.13, 1, "q", ["VSS", "mid3"]),
    # buffers
    ("m6n", 0.5, 0.13, 1, "q", ["VSS", "fire_b"]),
    ("m7n", 0.5, 0.13, 1, "fire_b", ["VSS", "fire_t"]),
    ("m8n", 2.0, 0.13, 1, "fire_b", ["VSS", "FIRE"]),
    # rearm detect and rearm reset
    ("m4n", 0.3, 0.13, 1, "arm_b", ["VSS", "armed"]),
    ("m3n", 0.3, 0.5, 1, "ramp2", ["VSS", "arm_b"]),
    ("mr2", 0.5, 0.13, 1, "fire_t", ["VSS", "ramp2"]),
    # bias: PMOS feed, diode between, pulse sink beside it
    ("mpf", 2.0, 4.0, 1, "IB", ["VSS", "pbias"]),
    ("mb", 2.0, 4.0, 1, "IB", ["VSS", "IB"]),
    ("ms1", 2.0, 4.0, 1, "IB", ["VSS", "ramp1"]),
    # pulse end
    ("m2n", 0.3, 0.13, 1, "end1", ["VSS", "rst_n"]),
    ("m1n", 0.3, 0.5, 1, "ramp1", ["VSS", "end1"]),
]
PMOS = [
    # well ties sit in the row, one every 26 um at most (LU.a: 20 um to any P+): a well
    # under 3 um tall grows no buried layer, whose width NBL.a checks with the taps'
    ("tap", 1.0, 0, 0, "", []),
    ("set_pa", 0.6, 0.13, 1, "IN", ["VDD", "set_n"]),
    ("set_pb", 0.6, 0.13, 1, "armed", ["VDD", "set_n"]),
    ("lq_pa", 0.6, 0.13, 1, "set_n", ["VDD", "q"]),
    ("lq_pb", 0.6, 0.13, 1, "qb", ["VDD", "q"]),
    ("lqb_pa", 0.6, 0.13, 1, "rst_n", ["VDD", "qb"]),
    ("lqb_pb", 0.6, 0.13, 1, "q", ["VDD", "qb"]),
    ("m6p", 1.0, 0.13, 1, "q", ["VDD", "fire_b"]),
    ("m7p", 1.0, 0.13, 1, "fire_b", ["VDD", "fire_t"]),
    ("m8p", 4.0, 0.13, 2, "fire_b", ["VDD", "FIRE", "VDD"]),
    ("m4p", 0.6, 0.13, 1, "arm_b", ["VDD", "armed"]),
    ("m3p", 0.6, 0.5, 1, "ramp2", ["VDD", "arm_b"]),
    ("tap", 1.0, 0, 0, "", []),
    # 2 uA source: two units either side of the diode
    ("ms2a", 2.0, 4.0, 1, "pbias", ["VDD", "ramp2"]),
    ("mpd", 2.0, 4.0, 1, "pbias", ["VDD", "pbias"]),
    ("ms2b", 2.0, 4.0, 1, "pbias", ["VDD", "ramp2"]),
    ("m2p", 0.6, 0.13, 1, "end1", ["VDD", "rst_n"]),
    ("m1p", 0.6, 0.5, 1, "ramp1", ["VDD", "end1"]),
    ("mr1", 1.0, 0.13, 1, "fire_t", ["VDD", "ramp1"]),
    ("tap", 1.0, 0, 0, "", []),
]
X_START = 1.0                  # room on the left for the IN and FIRE ends

spans = {}                     # net -> (xmin, xmax) of its track
m5_keepout = []                # (net, x, track y) of the Metal4 wires, clear of the ramp vias


def track_y(net):
    """The y of a net's track; the NAND stack nodes share one, apart in x."""
    for shared in ("mid",):
        if net.startswith(shared):
            return TRACK[shared]
    return TRACK[net]


def on_track(net, x):
    lo, hi = spans.get(net, (x, x))
    spans[net] = (min(lo, x), max(hi, x))
    return track_y(net)


def pad(metal, x, y, across=False):
    """A via landing of 0.15 um2 or more: the kit's one-cut stack alone is under M1.d to
    M4.d. Upright (0.29 x 0.52) on the rows' wires, across (0.62 x 0.26) on a track."""
    dx, dy = (0.31, 0.13) if across else (0.145, 0.26)
    b.box(metal, x - dx, y - dy, x + dx, y + dy)


def stack(bottom, top, x, y, on_track=False):
    """The kit's via stack with every metal that no wire continues padded to its area;
    on a track, the bottom metal is the track itself and the rest lie across it."""
    b.via(bottom, top, x, y)
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in names[names.index(bottom) + on_track:names.index(top) if top in names else 4]:
        pad(metal, x, y, across=on_track)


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
    m5_keepout.append((net, x, yt))


def shapes(cell, name):
    return [s.bbox() for s in cell.shapes(b.layer(name)).each()]


def gate(gates, x0, y_edge, y_pad, long_gate):
    """Poly from the gate fingers to one contact; returns the contact's x (um).
    Long gates take the contact above their middle; short ones beside the left strip, 0.5 um
    from it, so that three terminal wires keep the Metal2 and Metal4 pitch."""
    left = min(g.left for g in gates) / 1000 + x0
    right = max(g.right for g in gates) / 1000 + x0
    xc = (left + right) / 2 if long_gate else x0 + 0.15 - 0.5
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
        long_gate = l >= 1.0
        wide_sd = 0.4 if kind == "pmos" and long_gate else 0.0   # pSD.b beside long PMOS
        x0 = x + wide_sd if long_gate else x + 0.5       # short gates: contact on the left
        b.device(kind, params, x0, y0)
        cell = b.pcells[key]
        active = shapes(cell, "Activ")
        top = max(a.top for a in active) / 1000 + y0
        right = max(a.right for a in active) / 1000 + x0
        strips = sorted({(s.left + s.right) / 2000 for s in shapes(cell, "Metal1")})
        gates = [g for g in shapes(cell, "GatPoly")]
        if kind == "nmos":
            xg = gate(gates, x0, top, top + GATE_OFF, long_gate)
            drop_n(g_net, xg, top + GATE_OFF)
        else:
            xg = gate(gates, x0, y0, y0 - GATE_OFF, long_gate)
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
        x = right + GAP + wide_sd
    return x


n_end = row(NMOS, "nmos", Y_N, X_START)
p_end = row(PMOS, "pmos", Y_P, X_START)

# ---- ramp capacitors, side by side over the right end, each over its current source ---------
C1, C2 = 11.75, 6.8            # MIM sides (um), as in the schematic
CY = 0.8                       # MIM bottom; the Metal5 plates reach down over the VSS rail
x_c1 = max(n_end, p_end) - C1 - 0.6 - GAP
x_c2 = x_c1 - C2 - 1.7         # Metal5 plates 0.5 apart, TopMetal1 plates 2.66 apart
b.device("cmim", {"w": f"{C1}u", "l": f"{C1}u"}, x_c1, CY)
b.device("cmim", {"w": f"{C2}u", "l": f"{C2}u"}, x_c2, CY)

# bottom plates to VSS: three via stacks each from the rail
for x_c, side in ((x_c1, C1), (x_c2, C2)):
    for i in range(3):
        stack("Metal1", "Metal5", x_c + side * (i + 1) / 4, 0.5)


def ramp_via(net, xv, x_plate):
    """The top plate out on TopMetal1, down to the ramp's track beside the Metal5 plate."""
    # onto a wire of its own net within reach, so that their Via3 cuts coincide (V3.a)
    xv = next((xk for nk, xk, _ in m5_keepout if nk == net and abs(xk - xv) < 0.55), xv)
    yt = on_track(net, xv)
    for nk, xk, yk in m5_keepout:
        assert nk == net or abs(xk - xv) > 0.7 or yk > yt + 0.4, f"Metal4 wire at {xk} under the {net} via"
    stack("Metal3", "TopMetal1", xv, yt, on_track=True)
    b.box("TopMetal1", xv, yt - 0.82, x_plate, yt + 0.82)


ramp_via("ramp1", x_c1 + C1 + 1.6, x_c1 + C1 - 1.0)
ramp_via("ramp2", x_c2 - 1.6, x_c2 + 1.0)
x_end = x_c1 + C1 + 1.6 + 1.2

# ---- port ends: IN and FIRE to the left edge, IB to the right edge -------------------------
on_track("IN", 0.2)
on_track("FIRE", 0.2)
on_track("IB", x_end - 0.2)

# ---- the channel: one Metal3 track a net --------------------------------------------------
for net, (lo, hi) in spans.items():
    y = track_y(net)
    for other, (lo2, hi2) in spans.items():
        assert other == net or track_y(other) != y or lo2 > hi + 0.7 or hi2 < lo - 0.7, \
            f"{net} and {other} overlap on one track"
    b.box("Metal3", lo - 0.145, y - 0.1, hi + 0.145, y + 0.1)

# ---- rails, ties and the well --------------------------------------------------------------
b.box("Metal1", 0, 0.0, x_end, 1.0)                    # VSS, over the ties' metal
b.box("Metal1", 0, Y_VDD, x_end, Y_VDD + 1.0)          # VDD
x = 0.5
while x < x_end - 1.0:                                 # substrate ties every 8 um
    b.device("ptap1", {"w": "1u", "l": "1u"}, x, 0.0)
    x += 8.0
b.box("NWell", 0.0, Y_P - 0.31, p_end, Y_P + 2.31)    # under 3 um tall: no buried layer

# ---- port labels ---------------------------------------------------------------------------
b.label("Metal1", 0.3, 0.5, "VSS")
b.label("Metal1", 0.3, Y_VDD + 0.5, "VDD")
b.label("Metal3", 0.2, TRACK["IN"], "IN")
b.label("Metal3", 0.2, TRACK["FIRE"], "FIRE")
b.label("Metal3", x_end - 0.2, TRACK["IB"], "IB")

b.write()
