# Orcip comparator layout: three rows of devices, Metal2 tracks in the channels between them,
# Metal3 spines joining the tracks of one net across channels.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402

block = sg13g2.Block("orcip_comparator")

GAP = 1.0          # Activ to Activ between devices in a row
PITCH = 0.6        # Metal2 track pitch
STUB = 0.2         # Metal1 stub width
SPINE_PITCH = 0.7  # least Metal3 spine pitch

# rows: (name, y, kind, devices); a device is (name, w, l, left, gate, right)
# The pair row is A B B A between dummies: m1 and m2 are each two fingers of 2 um.
ROWS = [
    ("bias", 0.0, "nmos", [
        ("xmt1", 2, 2, "tail", "IB", "VSS"),
        ("xmb", 2, 2, "IB", "IB", "VSS"),
        ("xmt2", 2, 2, "tail", "IB", "VSS"),
        ("xm6", 2, 2, "y", "IB", "VSS"),
    ]),
    ("pair", 8.0, "nmos", [
        ("dummy", 2, 1, "VSS", "VSS", "VSS"),
        ("xm1a", 2, 1, "d1", "INN", "tail"),
        ("xm2a", 2, 1, "tail", "INP", "x"),
        ("xm2b", 2, 1, "x", "INP", "tail"),
        ("xm1b", 2, 1, "tail", "INN", "d1"),
        ("dummy", 2, 1, "VSS", "VSS", "VSS"),
        ("xm8", 0.3, 0.13, "yb", "y", "VSS"),
        ("xm10", 1, 0.13, "OUT", "yb", "VSS"),
    ]),
    ("load", 18.0, "pmos", [
        ("xm3", 2, 1, "d1", "d1", "VDD"),
        ("xm4", 2, 1, "x", "d1", "VDD"),
        ("xm5", 2, 0.5, "y", "x", "VDD"),
        ("xm7", 0.6, 0.13, "yb", "y", "VDD"),
        ("xm9", 2, 0.13, "OUT", "yb", "VDD"),
    ]),
]

# pins of a channel: {channel: {net: [(x, y where the stub starts)]}}; channel "ROW.sd" lies
# below a row, "ROW.gate" above it
pins = {}


def pin(channel, net, x, y):
    pins.setdefault(channel, {}).setdefault(net, []).append((x, y))


# devices
x0 = 2.0
row_top = {}
for row, y, kind, devices in ROWS:
    x = x0
    top = 0.0
    for name, w, l, left, gate, right in devices:
        block.device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
        # source and drain strips go down to the channel below the row
        for net, strip in ((left, x + 0.15), (right, x + 0.53 + l)):
            pin(f"{row}.sd", net, strip, y + 0.2)
        # gate contact above the poly end, joined to it by poly
        gate_x = x + 0.34 + l / 2
        block.box("GatPoly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.48)
        block.via("GatPoly", "Metal1", gate_x, y + w + 0.33)
        pin(f"{row}.gate", gate, gate_x, y + w + 0.33)
        top = max(top, w)
        x += 0.68 + l + GAP
    row_top[row] = (y, y + top, x)

# substrate ties at both ends of the NMOS rows, well tie at the end of the PMOS row
for row in ("bias", "pair"):
    y, _, x_end = row_top[row]
    for tie_x in (x0 - 2.0, x_end):
        block.device("ptap1", {"w": "1u", "l": "1u"}, tie_x, y)
        pin(f"{row}.sd", "VSS", tie_x + 0.5, y + 0.5)
y_load, top_load, x_load = row_top["load"]
block.device("ntap1", {"w": "1u", "l": "1u"}, x_load, y_load)
pin("load.sd", "VDD", x_load + 0.5, y_load + 0.5)
block.box("NWell", x0 - 0.5, y_load - 0.5, x_load + 1.5, top_load + 0.7)

# tracks: S/D channels stack downward from 0.9 um below the row, gate channels upward from
# 1.1 um above the tallest device; each net of a channel gets its own track
tracks = {}
for row, y, _, _ in ROWS:
    bottom, top, _ = row_top[row]
    for side, first, step in (("sd", bottom - 0.9, -PITCH), ("gate", top + 1.1, PITCH)):
        channel = f"{row}.{side}"
        for index, net in enumerate(sorted(pins.get(channel, {}))):
            tracks[channel, net] = first + index * step

# Metal3 spines for nets with tracks in more than one channel, each near the middle of its
# pins to keep the high-impedance nodes light; Metal3 crosses the other nets' tracks freely
nets = sorted({net for _, net in tracks})
spanning = [net for net in nets if sum(1 for (_, other) in tracks if other == net) > 1]
spine_x = {}
for net in spanning:
    xs = sorted(x for (channel, other) in tracks if other == net for x, _ in pins[channel][net])
    x = xs[len(xs) // 2]
    while any(abs(x - other) < SPINE_PITCH for other in spine_x.values()):
        x += SPINE_PITCH
    spine_x[net] = x

for (channel, net), track_y in tracks.items():
    xs = [x for x, _ in pins[channel][net]]
    left = min(xs + [spine_x.get(net, min(xs))]) - 0.2
    right = max(xs + [spine_x.get(net, max(xs))]) + 0.2
    right = max(right, left + 0.8)  # M2.d: a lone via's track still needs 0.144 um2
    block.box("Metal2", left, track_y - 0.1, right, track_y + 0.1)
    for x, start in pins[channel][net]:
        # Metal1 stub from the strip, tie or gate contact to the track
        block.box("Metal1", x - STUB / 2, min(start, track_y), x + STUB / 2, max(start, track_y))
        block.via("Metal1", "Metal2", x, track_y)
    if net in spine_x:
        block.via("Metal2", "Metal3", spine_x[net], track_y)

for net, x in spine_x.items():
    ys = [track_y for (_, other), track_y in tracks.items() if other == net]
    block.box("Metal3", x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)

# port labels on the left end of each port's first track
for port in ("VDD", "VSS", "IB", "INP", "INN", "OUT"):
    channel, track_y = min(((channel, y) for (channel, net), y in tracks.items() if net == port), key=lambda item: item[1])
    x = min([x for x, _ in pins[channel][port]] + [spine_x.get(port, 1e9)])
    block.label("Metal2", x, track_y, port)

block.write()
