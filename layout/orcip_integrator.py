"""Orcip integrator: the Miller OTA's rows, Cc, Rz, the IB decoupling cap and Cf's array.

Rows from the bottom: output sink, tail and bias reference (the IB decoupling cap over their
left end), PMOS mirror and output device, input pair; Cf's eight 1 pF units above the pair
with a ring of dummy MIM strips around them; Rz and Cc right of the PMOS row.
Every self-cascode is one placement unit: the long bottom device beside the wide top device,
tops aligned so that one poly bar carries their common gate. The input pair is common-centroid
along the row (P N N P, the halves mirrored, a dummy at each end) and so is the PMOS mirror
(D A B B A D). SUM leaves the pair's middle straight up to Cf and never runs beside STAGE1,
OUT or ZERO. The area between SUM's riser and an OUT stub, under Cf's array (x 67..80.5,
y 37.5..46.5), stays free for a clamp between OUT and SUM.

Drawing helpers of this script beyond layout/sg13g2.py: Mos (a placed transistor and its
strips), gate_bar, bus, drop and stack.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2 import Block  # noqa: E402

b = Block("orcip_integrator")


# ---- drawing helpers of this block ---------------------------------------------------------

class Mos:
    """One kit MOS PCell: fingers of width wf, S/D strips numbered 0..ng from the left."""

    def __init__(self, kind, wf, l, ng, x, y):
        self.kind, self.wf, self.l, self.ng, self.x, self.y = kind, wf, l, ng, x, y
        self.pitch = l + 0.38
        b.device(kind, {"w": f"{round(wf * ng, 3):g}u", "l": f"{l:g}u", "ng": ng}, x, y)

    @property
    def length(self):
        return 0.3 + self.ng * self.pitch

    @property
    def right(self):
        return self.x + self.length

    @property
    def top(self):
        return self.y + self.wf

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def finger(self, k):
        """x centre of gate finger k."""
        return self.x + 0.34 + k * self.pitch + self.l / 2

    def even(self):
        return list(range(0, self.ng + 1, 2))

    def odd(self):
        return list(range(1, self.ng + 1, 2))


def after(device, gap=0.6):
    return device.right + gap


def gate_bar(devices, side="top", left=None, right=None):
    """Poly bar over (top) or under (bottom) the fingers, a contact on each finger, Metal1
    over the contacts; returns the bar's Metal1 y centre."""
    x1 = min(d.x + 0.34 for d in devices)
    x2 = max(d.x + 0.34 + (d.ng - 1) * d.pitch + d.l for d in devices)
    if side == "top":
        edge = max(d.top for d in devices)
        py1, py2, yc = edge + 0.18, edge + 0.62, edge + 0.40
    else:
        edge = min(d.y for d in devices)
        py1, py2, yc = edge - 0.62, edge - 0.18, edge - 0.40
    b.box("GatPoly", x1, py1, x2, py2)
    centres = [d.finger(k) for d in devices for k in range(d.ng)]
    for xc in centres:
        b.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    m1 = (min(centres) - 0.13 if left is None else left, max(centres) + 0.13 if right is None else right)
    b.box("Metal1", m1[0], yc - 0.15, m1[1], yc + 0.15)
    return yc


def bus(device, strips, y1, y2, layer="Metal2", x1=None, x2=None):
    """Via1 on each listed strip inside y1..y2 and a Metal2 bus over them."""
    rows = 2 if y2 - y1 >= 0.75 else 1
    xs = [device.strip(i) for i in strips]
    for xc in xs:
        b.via("Metal1", "Metal2", xc, (y1 + y2) / 2, rows=rows)
    b.box(layer, min(xs) - 0.15 if x1 is None else x1, y1, max(xs) + 0.15 if x2 is None else x2, y2)


def drop(device, strips, y_to):
    """Metal1 from each listed strip straight to y_to (a rail or a gate bar)."""
    for i in strips:
        xc = device.strip(i)
        b.box("Metal1", xc - 0.08, min(device.y, y_to), xc + 0.08, max(device.top, y_to))


PADS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(bottom, top, x, y):
    """Via stack from bottom to top metal at (x, y), with pads on the metals between (min. area)."""
    b.via(bottom, top, x, y)
    for metal in PADS[PADS.index(bottom) + 1:PADS.index(top)]:
        if metal in ("Metal2", "Metal3", "Metal4"):
            b.box(metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def line(layer, x1, y1, x2, y2, width=0.4):
    """A straight wire of given width between two points on one axis."""
    h = width / 2
    b.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def ptap_rail(x1, x2, y):
    """Substrate tie strip, 1 um tall, its Metal1 is VSS."""
    b.device("ptap1", {"w": f"{round(x2 - x1, 2):g}u", "l": "1u"}, x1, y)


# ---- rows ----------------------------------------------------------------------------------

# output sink in two halves, bottoms in the middle; a unit is 2 top fingers and 1 bottom finger
Y_SINK = 0.0
sink_a = Mos("nmos", 4, 0.5, 36, 2.0, Y_SINK)        # xmsink half: 18 of its 36 units
sinkb_a = Mos("nmos", 2, 1.0, 18, after(sink_a), Y_SINK + 2)   # xmsinkb half
sinkb_b = Mos("nmos", 2, 1.0, 18, after(sinkb_a), Y_SINK + 2)
sink_b = Mos("nmos", 4, 0.5, 36, after(sinkb_b), Y_SINK)
sink = [sink_a, sinkb_a, sinkb_b, sink_b]
ib_sink = gate_bar(sink, left=-1.0)                  # IB
for top in (sink_a, sink_b):
    bus(top, top.odd(), Y_SINK + 0.5, Y_SINK + 1.5, x1=sink_a.strip(1) - 0.15, x2=sink_b.strip(35) + 0.15)   # OUT
    bus(top, top.even(), Y_SINK + 2.5, Y_SINK + 3.5, x1=sink_a.strip(0) - 0.15, x2=sink_b.strip(36) + 0.15)  # SINKMID
for bottom in (sinkb_a, sinkb_b):
    bus(bottom, bottom.odd(), Y_SINK + 2.5, Y_SINK + 3.5)     # SINKMID
    drop(bottom, bottom.even(), Y_SINK - 1.5)                 # VSS
R0 = Y_SINK - 2.2
ptap_rail(2.0, 118.0, R0)

# tail (16 units) and reference (1 unit), same self-cascode
Y_TAIL = 9.0
R1 = 6.0
ptap_rail(2.0, 118.0, R1)
tail = Mos("nmos", 4, 0.5, 32, 2.0, Y_TAIL)          # xmtail: 16 units, 16 uA
tailb = Mos("nmos", 2, 1.0, 16, after(tail), Y_TAIL + 2)      # xmtailb
ref = Mos("nmos", 4, 0.5, 2, after(tailb, 1.0), Y_TAIL)       # xmref: the diode unit
refb = Mos("nmos", 2, 1.0, 1, after(ref), Y_TAIL + 2)         # xmrefb
ib_tail = gate_bar([tail, tailb, ref, refb], left=-1.0)   # IB, on to the decoupling cap
bus(tail, tail.odd(), Y_TAIL + 0.5, Y_TAIL + 1.5, x2=30.5)    # TAIL
bus(tail, tail.even(), Y_TAIL + 2.5, Y_TAIL + 3.5, x2=tailb.strip(15) + 0.15)    # TAILMID
bus(tailb, tailb.odd(), Y_TAIL + 2.5, Y_TAIL + 3.5)
drop(tailb, tailb.even(), R1 + 0.5)                           # VSS
bus(ref, ref.even(), Y_TAIL + 2.5, Y_TAIL + 3.5, x2=refb.strip(1) + 0.15)        # REFMID
bus(refb, [1], Y_TAIL + 2.5, Y_TAIL + 3.5)
drop(ref, [1], ib_tail)                                       # diode: drain on the IB bar
drop(refb, [0], R1 + 0.5)                                     # VSS
# IB joins the two bars at the left
for y in (ib_sink, ib_tail):
    b.via("Metal1", "Metal2", 1.2, y)
line("Metal2", 1.2, ib_sink, 1.2, ib_tail, 0.5)

# PMOS: mirror D A B B A D (A = diode xmmd, B = xmmo, halves of 2 fingers), then xmout
Y_P = 17.5
X_P = 40.0
pd1 = Mos("pmos", 4.5, 0.35, 1, X_P, Y_P)                     # dummy
md_a = Mos("pmos", 4.5, 0.35, 2, after(pd1), Y_P)             # xmmd half
mo_a = Mos("pmos", 4.5, 0.35, 2, after(md_a), Y_P)            # xmmo half
mo_b = Mos("pmos", 4.5, 0.35, 2, after(mo_a), Y_P)
md_b = Mos("pmos", 4.5, 0.35, 2, after(mo_b), Y_P)
pd2 = Mos("pmos", 4.5, 0.35, 1, after(md_b), Y_P)             # dummy
X_GAP = pd2.right + 1.2                                       # STAGE1 drops here to xmout's gate
mout = Mos("pmos", 4.5, 0.35, 19, pd2.right + 2.4, Y_P)       # xmout, 19 fingers
mirror = [md_a, mo_a, mo_b, md_b]
y_mirror = gate_bar(mirror, side="bottom")
for d in (pd1, pd2):
    yd = gate_bar([d], side="bottom", left=d.strip(0) - 0.08, right=d.strip(1) + 0.08)
    drop(d, [0, 1], yd)
y_stage1 = gate_bar([mout], side="bottom", left=X_GAP - 0.3)
P_MIRROR = (Y_P + 0.5, Y_P + 1.3)
P_STAGE1 = (Y_P + 1.8, Y_P + 2.6)
bus(md_a, [1], *P_MIRROR, x1=pd1.x, x2=md_b.strip(1) + 0.15)
bus(md_b, [1], *P_MIRROR)
bus(mo_a, [1], *P_STAGE1, x2=X_GAP + 0.25)
bus(mo_b, [1], *P_STAGE1)
drop(md_a, [1], y_mirror)                                     # diode
drop(md_b, [1], y_mirror)
bus(mout, mout.odd(), Y_P + 0.5, Y_P + 3.5)                   # OUT
NTAP = Y_P + 5.5
for d in [pd1, *mirror, pd2, mout]:
    drop(d, d.even() if d not in (pd1, pd2) else [0, 1], NTAP + 0.5)   # VDD
b.device("ntap1", {"w": f"{round(mout.right - X_P, 2):g}u", "l": "1u"}, X_P, NTAP)
b.box("NWell", X_P - 0.9, Y_P - 1.0, mout.right + 0.9, NTAP + 1.3)
b.box("pSD", X_P - 0.18, Y_P - 0.3, mout.right + 0.18, Y_P + 4.8)
# STAGE1 from the mirror's bus to xmout's gate and on to Rz
b.via("Metal1", "Metal2", X_GAP, y_stage1)
line("Metal2", X_GAP, sum(P_STAGE1) / 2, X_GAP, 14.5, 0.5)

# input pair: D [mp mpb] [mn mnb] [mnb mn] [mpb mp] D, 12 + 3 fingers a half
Y_Q = 29.5
X_Q = 26.85
qd1 = Mos("nmos", 5, 0.5, 2, X_Q, Y_Q)                        # dummy
mp_a = Mos("nmos", 5, 0.5, 12, after(qd1), Y_Q)               # xmp half (VCM)
mpb_a = Mos("nmos", 5, 1.0, 3, after(mp_a), Y_Q)              # xmpb half
mn_a = Mos("nmos", 5, 0.5, 12, after(mpb_a), Y_Q)             # xmn half (SUM)
mnb_a = Mos("nmos", 5, 1.0, 3, after(mn_a), Y_Q)              # xmnb half
mnb_b = Mos("nmos", 5, 1.0, 3, after(mnb_a), Y_Q)
mn_b = Mos("nmos", 5, 0.5, 12, after(mnb_b), Y_Q)
mpb_b = Mos("nmos", 5, 1.0, 3, after(mn_b), Y_Q)
mp_b = Mos("nmos", 5, 0.5, 12, after(mpb_b), Y_Q)
qd2 = Mos("nmos", 5, 0.5, 2, after(mp_b), Y_Q)                # dummy
X_SUM = (mnb_a.right + mnb_b.x) / 2
Q_TAIL = (Y_Q + 0.4, Y_Q + 1.2)
Q_MID = (Y_Q + 2.1, Y_Q + 2.9)
Q_DRAIN = (Y_Q + 3.8, Y_Q + 4.6)
y_vcm = gate_bar([mp_a, mpb_a])
gate_bar([mpb_b, mp_b])
y_sum = gate_bar([mn_a, mnb_a, mnb_b, mn_b])
for d in (qd1, qd2):
    gate_bar([d], left=d.strip(0) - 0.08, right=d.strip(2) + 0.08)
    drop(d, d.even(), Y_Q + 7.0)                              # VSS: S, D and gate to R2
    drop(d, [1], y_vcm)
# tail bus: every bottom device's outer strips
for d in (mpb_a, mnb_a, mnb_b, mpb_b):
    bus(d, d.even(), *Q_TAIL, x1=mp_a.x, x2=mp_b.right)
# mids: PMID in both P halves (joined on Metal4), NMID across the middle
bus(mp_a, mp_a.even(), *Q_MID, x2=mpb_a.strip(3) + 0.15)
bus(mpb_a, mpb_a.odd(), *Q_MID)
bus(mp_b, mp_b.even(), *Q_MID, x1=mpb_b.strip(0) - 0.15)
bus(mpb_b, mpb_b.odd(), *Q_MID)
bus(mn_a, mn_a.even(), *Q_MID, x2=mn_b.strip(0) - 0.15)
bus(mnb_a, mnb_a.odd(), *Q_MID)
bus(mnb_b, mnb_b.odd(), *Q_MID)
bus(mn_b, mn_b.even(), *Q_MID)
x_pmid = (mpb_a.strip(1) + 0.2, mpb_b.strip(2) - 0.2)
for x in x_pmid:
    stack("Metal2", "Metal4", x, sum(Q_MID) / 2)
line("Metal4", x_pmid[0], sum(Q_MID) / 2, x_pmid[1], sum(Q_MID) / 2, 0.5)
# drains: STAGE1 (mp) and MIRROR (mn), dropped on Metal3 to two tracks above the PMOS row
for d in (mp_a, mn_a, mn_b, mp_b):
    bus(d, d.odd(), *Q_DRAIN)
T_STAGE1, T_MIRROR = 24.9, 27.4     # 2.1 um apart: STAGE1 and MIRROR barely couple
x_stage1 = [mp_a.strip(7), mp_b.strip(5)]
x_mirror = [mn_a.strip(5), mn_b.strip(7)]
for x in x_stage1:
    b.via("Metal2", "Metal3", x, sum(Q_DRAIN) / 2)
    b.via("Metal2", "Metal3", x, T_STAGE1)
    line("Metal3", x, sum(Q_DRAIN) / 2, x, T_STAGE1)
for x in x_mirror:
    b.via("Metal2", "Metal3", x, sum(Q_DRAIN) / 2)
    b.via("Metal2", "Metal3", x, T_MIRROR)
    line("Metal3", x, sum(Q_DRAIN) / 2, x, T_MIRROR)
x_p_stage1 = mo_a.strip(1) + 0.5
x_p_mirror = pd1.x + 0.3
line("Metal2", x_stage1[0], T_STAGE1, x_stage1[1], T_STAGE1)
line("Metal2", x_p_mirror, T_MIRROR, x_mirror[1], T_MIRROR)
for x, y_track, y_bus in ((x_p_stage1, T_STAGE1, sum(P_STAGE1) / 2), (x_p_mirror, T_MIRROR, sum(P_MIRROR) / 2)):
    b.via("Metal2", "Metal3", x, y_track)
    b.via("Metal2", "Metal3", x, y_bus)
    line("Metal3", x, y_track, x, y_bus)
# TAIL down to the tail device
X_TAILDROP = 30.0
for y in (sum(Q_TAIL) / 2, Y_TAIL + 1.0):
    b.via("Metal2", "Metal3", X_TAILDROP, y)
line("Metal3", X_TAILDROP, sum(Q_TAIL) / 2, X_TAILDROP, Y_TAIL + 1.0)
# VCM: the two outer gate bars joined above the row
Y_VCM = Y_Q + 5.0 + 1.2
for x in (mp_a.finger(6), mp_b.finger(5)):
    b.via("Metal1", "Metal2", x, y_vcm)
    line("Metal2", x, y_vcm, x, Y_VCM, 0.3)
line("Metal2", mp_a.finger(6), Y_VCM, mp_b.finger(5), Y_VCM, 0.4)
R2 = Y_Q + 6.5
ptap_rail(10.0, 98.0, R2)

# VSS spine on Metal3 from R0 to R2
X_VSS = 24.0
for y in (R0 + 0.5, R1 + 0.5, R2 + 0.5):
    stack("Metal1", "Metal3", X_VSS, y)
line("Metal3", X_VSS, R0 + 0.5, X_VSS, R2 + 0.5, 0.6)

# ---- Rz, Cc, the IB decoupling cap ---------------------------------------------------------

# Rz, 26 um of rppd laid along x at y 14..15, STAGE1 on its left end, ZERO on its right
X_RZ = 92.0
Y_RZ = 14.0
b.device("rppd", {"w": "1u", "l": "26u"}, X_RZ, Y_RZ, rotation=1)
b.via("Metal1", "Metal2", X_RZ - 26.28, Y_RZ + 0.5)
line("Metal2", X_GAP, Y_RZ + 0.5, X_RZ - 26.28, Y_RZ + 0.5, 0.5)

# Cc, 23 x 23 um: ZERO on top (TopMetal1), OUT on the bottom plate (Metal5)
X_CC, Y_CC = 98.0, 6.0
b.device("cmim", {"w": "23u", "l": "23u"}, X_CC, Y_CC)
X_ZERO = 95.5
stack("Metal1", "TopMetal1", X_ZERO, Y_RZ + 0.5)
b.box("Metal1", X_RZ + 0.1, Y_RZ + 0.1, X_ZERO + 0.1, Y_RZ + 0.9)
b.box("TopMetal1", X_ZERO - 0.8, Y_RZ - 0.5, X_CC + 2.0, Y_RZ + 1.5)
# OUT: xmout's bus down to the sink's bus on Metal3, across to Cc on Metal4
X_OUT = mout.strip(17)
b.via("Metal2", "Metal3", X_OUT, Y_P + 2.0)
b.via("Metal2", "Metal3", X_OUT, Y_SINK + 1.0)
line("Metal3", X_OUT, Y_P + 2.0, X_OUT, Y_SINK + 1.0)
stack("Metal3", "Metal4", X_OUT, Y_P + 2.0)
Y_OUTTAB = 21.0
line("Metal4", X_OUT, Y_P + 2.0, X_OUT, Y_OUTTAB, 0.4)
line("Metal4", X_OUT, Y_OUTTAB, 96.3, Y_OUTTAB, 0.4)
stack("Metal4", "Metal5", 96.3, Y_OUTTAB)
b.box("Metal5", 95.8, Y_OUTTAB - 1.0, X_CC, Y_OUTTAB + 1.0)
# an OUT stub on Metal4 up to the free area for a clamp (x 67..80.5, y 37.5..46.5), whose
# other side is SUM's Metal3 riser at x 62..66
Y_OUTSTUB = 44.0
line("Metal4", 96.3, Y_OUTTAB, 96.3, Y_OUTSTUB)
line("Metal4", 81.0, Y_OUTSTUB, 96.3, Y_OUTSTUB)

# IB decoupling, 25 x 25 um over the sink and tail rows: IB on top, VSS on the bottom plate,
# which also screens those rows from everything above
X_CD, Y_CD = 1.5, -0.5
b.device("cmim", {"w": "25u", "l": "25u"}, X_CD, Y_CD)
X_IBSTACK = -0.8
stack("Metal1", "TopMetal1", X_IBSTACK, ib_tail)
b.box("TopMetal1", X_IBSTACK - 0.8, ib_tail - 0.8, X_CD + 2.0, ib_tail + 1.2)
stack("Metal1", "Metal5", 6.0, R0 + 0.5)
b.box("Metal5", 5.7, R0 + 0.2, 6.3, Y_CD)

# ---- Cf: 8 units of 25.77 um in 2 rows of 4, dummy strips all round ------------------------

UNIT = 25.77
GAP = 1.8                       # MIM to MIM: 0.6 Metal5 enclosure, 0.6 space, 0.6 enclosure
P = UNIT + GAP
X_CF, Y_CF = 8.0, 53.0
DUM = 3.0                       # dummy strip width: its TopMetal1 stays wider than 1.64 um
for i in range(4):
    for j in range(2):
        b.device("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, X_CF + i * P, Y_CF + j * P)   # xcf1..8
# FB: the bottom plates joined into one Metal5 plate
FB = (X_CF - 0.6, Y_CF - 0.6, X_CF + 3 * P + UNIT + 0.6, Y_CF + P + UNIT + 0.6)
b.box("Metal5", *FB)
# SUM: the top plates joined on TopMetal1
b.box("TopMetal1", X_CF + 0.3, Y_CF + 0.3, X_CF + 3 * P + UNIT - 0.3, Y_CF + P + UNIT - 0.3)
# dummies: bottom and top strips span the corners, left and right strips between them
x_left, x_right = X_CF - GAP - DUM, X_CF + 3 * P + UNIT + GAP
y_low, y_high = Y_CF - GAP - DUM, Y_CF + P + UNIT + GAP
span = x_right + DUM - x_left
b.device("cmim", {"w": f"{round(span, 3):g}u", "l": f"{DUM}u"}, x_left, y_low)
b.device("cmim", {"w": f"{round(span, 3):g}u", "l": f"{DUM}u"}, x_left, y_high)
b.device("cmim", {"w": f"{DUM}u", "l": f"{round(P + UNIT, 3):g}u"}, x_left, Y_CF)
b.device("cmim", {"w": f"{DUM}u", "l": f"{round(P + UNIT, 3):g}u"}, x_right, Y_CF)
# their bottom plates joined into a VSS ring, widened outwards for the ties of the top plates
RING = (x_left - 0.6, y_low - 0.6, x_right + DUM + 0.6, y_high + DUM + 0.6)
for x1, y1, x2, y2 in ((RING[0], RING[1], x_left + DUM + 0.6, RING[3]),
                       (x_right - 0.6, RING[1], RING[2], RING[3])):
    b.box("Metal5", x1, y1, x2, y2)
ties = [(RING[0] - 1.2, Y_CF + P, (RING[0] - 2.4, Y_CF + P - 1.2, RING[0] + 0.5, Y_CF + P + 1.2)),
        (RING[2] + 1.2, Y_CF + P, (RING[2] - 0.5, Y_CF + P - 1.2, RING[2] + 2.4, Y_CF + P + 1.2)),
        (X_CF + 2 * P, RING[3] + 1.2, (X_CF + 2 * P - 1.2, RING[3] - 0.5, X_CF + 2 * P + 1.2, RING[3] + 2.4)),
        (X_CF + 4.0, RING[1] - 1.2, (X_CF + 2.8, RING[1] - 2.4, X_CF + 5.2, RING[1] + 0.5))]
for x, y, tab in ties:
    b.box("Metal5", *tab)
    b.device("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                           "vt1_columns": 2, "vt1_rows": 2, "vt2_columns": 1, "vt2_rows": 1}, x, y)
# the tie's TopMetal1 reaches into the dummy's top plate
b.box("TopMetal1", RING[0] - 2.25, Y_CF + P - 1.05, x_left + 2.0, Y_CF + P + 1.05)
b.box("TopMetal1", x_right + 1.0, Y_CF + P - 1.05, RING[2] + 2.25, Y_CF + P + 1.05)
b.box("TopMetal1", X_CF + 2 * P - 1.05, y_high + 1.0, X_CF + 2 * P + 1.05, RING[3] + 2.25)
b.box("TopMetal1", X_CF + 2.95, RING[1] - 2.25, X_CF + 5.05, y_low + 2.0)
# the ring to VSS at R2, below the bottom-left tie
X_RINGTIE = X_CF + 4.0
stack("Metal1", "Metal5", X_RINGTIE, RING[1] - 1.8)
b.box("Metal1", X_RINGTIE - 0.3, R2 + 0.5, X_RINGTIE + 0.3, RING[1] - 1.5)

# SUM out of the array on TopMetal2 over the bottom dummy, down to the pair's SUM bar
Y_SUMPAD = Y_CF - 7.6
b.box("TopMetal2", X_SUM - 1.0, Y_SUMPAD - 1.0, X_SUM + 1.0, Y_CF + 2.5)
for y in (Y_SUMPAD, Y_CF + 1.5):
    b.box("TopVia2", X_SUM - 0.45, y - 0.45, X_SUM + 0.45, y + 0.45)
b.box("TopMetal1", X_SUM - 0.95, Y_SUMPAD - 0.95, X_SUM + 4.2, Y_SUMPAD + 0.95)
X_SUMV = X_SUM + 3.2
stack("Metal3", "TopMetal1", X_SUMV, Y_SUMPAD)
stack("Metal1", "Metal3", X_SUM, y_sum)
line("Metal3", X_SUM, y_sum, X_SUM, Y_SUMPAD, 0.4)
line("Metal3", X_SUM, Y_SUMPAD, X_SUMV, Y_SUMPAD, 0.4)

# ---- ports ---------------------------------------------------------------------------------
b.label("Metal1", X_P + 5.0, NTAP + 0.5, "VDD")
b.label("Metal1", 10.0, R0 + 0.5, "VSS")
b.label("Metal1", 0.0, ib_sink, "IB")
b.label("Metal2", mp_a.finger(6), Y_VCM, "VCM")
b.label("TopMetal1", X_CF + 10.0, Y_CF + 10.0, "SUM")
b.label("Metal2", 10.0, Y_SINK + 1.0, "OUT")
b.label("Metal5", X_CF + UNIT + GAP / 2, Y_CF + 10.0, "FB")

b.write()
