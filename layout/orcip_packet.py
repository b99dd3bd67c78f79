"""Orcip packet: 57 + 42 dummy cap_cmim units in one array, and the switches, fall devices and
delay logic of spice/orcip_packet.spice in two rows below it.

Array (11 x 9 units on a 7 um pitch): the 9 x 7 inside holds the 57 units and 6 dummies, a
ring of 36 dummies goes around it. Trim groups sit symmetrically about the centre: group 1 at
the centre, group 2 beside it, group 4 on the diagonals, group 8 about the centre column and
row; the base group fills the rest. Top plates (TopMetal1) are joined by one strap a row and
one down the centre column, and leave on TopMetal2. Each unit drops two Via4 from its bottom
plate (Metal5) onto its group's Metal4 track under the row (only the groups a row holds have
a track there); the dummies' plates are both on VSS, through the Metal5 band around the array.

Devices (read from the schematic, flattened): NMOS in one row, PMOS in one row, each gate's
NMOS and PMOS starting at the same x, in the order the signals run; the PMOS row has one
NWell a run of devices on one well net. Source strips join on Metal2 and drain strips on
Metal1 beside the device, and each drops one Metal2 stub to a Metal3 track of its net in the
channel beside the row; gates go to the two channels between the rows. Nets whose spans do not
overlap share a track. A net in two or more channels has one Metal4 column near its middle
terminal; TOP, VSS and the bottom plates have theirs left of the rows (TOP nearest, VSS as a
shield beside it), going up to the array. The delay capacitors sit above the PMOS channel.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402

NAME = "orcip_packet"
PITCH = 7.0            # unit pitch: 0.69 um between Metal5 plates, 1.96 um between TopMetal1 plates
TRACK = 0.7            # Metal3 track pitch: 0.29 wide, 0.41 apart, for less coupling
COLUMN = 2.0           # step of the search for a free Metal4 column x
WIDE = 2.0             # column pitch of the long bottom-plate and top-plate columns
GAP = 0.6              # between devices in a row
TAP_EVERY = 12.0       # a substrate tie at least this often along the NMOS row (LU.b: 20 um)


# ---- the schematic, flattened -----------------------------------------------------------

def flatten(path, top):
    """Devices of subcircuit top as (name, model, nets, params), with hierarchical net names."""
    text = open(path).read().replace("\n+", " ")
    cells, current = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    devices = []

    def expand(cell, prefix, mapping):
        for words in cells[cell]["lines"]:
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
            model, nets = nets[-1], nets[:-1]
            local = [mapping.get(n, prefix + n) for n in nets]
            if model in cells:
                expand(model, prefix + words[0] + "_", dict(zip(cells[model]["ports"], local)))
            else:
                devices.append((prefix + words[0], model, local, params))

    expand(top, "", {p: p for p in cells[top]["ports"]})
    return cells[top]["ports"], devices


def microns(value):
    return float(re.sub(r"u$", "", value))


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


class Channels:
    """The wire plan: terminals collected by channel, Metal3 tracks, Metal4 columns."""

    def __init__(self, block):
        self.block = block
        self.terminals = {}   # channel -> list of (net, x, y)

    def add(self, channel, net, x, y):
        self.terminals.setdefault(channel, []).append((net, x, y))

    def plan(self, fixed):
        """Columns and tracks. fixed: nets whose Metal4 column x is given. Every other net that
        uses two channels gets its own column x, the free slot nearest its middle terminal.
        In each channel, nets whose spans do not overlap share a track (left edge first).
        Returns columns and, per channel, net -> track index."""
        columns = dict(fixed)
        used = {round(x, 3) for x in columns.values()}
        channels_of = {}
        for name, found in self.terminals.items():
            for net, x, _ in found:
                channels_of.setdefault(net, set()).add(name)
        multi = [n for n in channels_of if len(channels_of[n]) > 1 and n not in columns]
        middle = {}
        for net in multi:
            xs = sorted(x for found in self.terminals.values() for m, x, _ in found if m == net)
            middle[net] = xs[len(xs) // 2]
        for net in sorted(multi, key=lambda n: middle[n]):
            slot = round(round(middle[net] - 0.5) + 0.5, 3)
            for step in range(400):
                x = round(slot + (step + 1) // 2 * (1 if step % 2 else -1) * COLUMN, 3)
                if x >= 0.5 and x not in used:
                    break
            used.add(x)
            columns[net] = x
        plan = {}
        for name, found in self.terminals.items():
            spans = {}
            for net, x, _ in found:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net in spans:
                if net in columns:
                    spans[net] = (min(spans[net][0], columns[net]), max(spans[net][1], columns[net]))
            ends, index = [], {}
            for net in sorted(spans, key=lambda n: spans[n]):
                low, high = spans[net]
                for track, end in enumerate(ends):
                    if end < low - 1.0:
                        break
                else:
                    track = len(ends)
                    ends.append(None)
                ends[track] = high
                index[net] = track
            plan[name] = index
        return columns, plan

    def draw(self, channels, columns, plan):
        """channels: name -> (first track y, direction). Returns net -> the y its column must
        reach, and net -> list of (channel, track y)."""
        reach, tracks = {}, {}
        for name, (start, step) in channels.items():
            for net, track in plan.get(name, {}).items():
                y = start + step * track * TRACK
                tracks.setdefault(net, []).append((name, y))
                xs = [x for m, x, _ in self.terminals[name] if m == net]
                ends = xs + ([columns[net]] if net in columns else [])
                right = max(max(ends) + 0.15, min(ends) + 0.35)  # M3.d: 0.144 um2
                self.block.box("Metal3", min(ends) - 0.15, y - 0.145, right, y + 0.145)
                for m, x, ypad in self.terminals[name]:
                    if m == net:
                        self.block.box("Metal2", x - 0.145, min(y, ypad) - 0.145, x + 0.145, max(y, ypad) + 0.145)
                        cut(self.block, "Via2", x, y, 0.19)
                if net in columns:
                    cut(self.block, "Via3", columns[net], y, 0.19)
                    reach.setdefault(net, []).append(y)
        return reach, tracks


# ---- transistor rows --------------------------------------------------------------------

def place_mos(block, router, device, x, row_y, pmos):
    """One MOS with its gate bar, contact and pads; NMOS Activ from row_y up, PMOS down to it."""
    name, model, (d, g, s, b), params = device
    kind = "pmos" if pmos else "nmos"
    given = {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", "1"))}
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
    router.add(channel, s, even[0], near_y)
    block.box("Metal1", odd[0] - 0.145, far_y - 0.15, odd[-1] + 0.145, far_y + 0.15)
    via12(block, odd[0], far_y)
    router.add(channel, d, odd[0], far_y)
    # gate bar across the fingers, one contact at its middle
    gx1, gx2 = polys[0][0], polys[-1][2]
    xc = (gx1 + gx2) / 2
    gx1, gx2 = min(gx1, xc - 0.18), max(gx2, xc + 0.18)
    if pmos:
        yc = bottom - 0.42
        block.box("GatPoly", gx1, bottom - 0.57, gx2, bottom - 0.10)
        router.add("Bp", g, xc, yc)
    else:
        yc = top + 0.42
        block.box("GatPoly", gx1, top + 0.10, gx2, top + 0.57)
        router.add("Bn", g, xc, yc)
    cut(block, "Cont", xc, yc, 0.16)
    via12(block, xc, yc)
    return right, (left, bottom, right, top)


def place_tap(block, router, kind, net, x, row_y, pmos):
    """A 1 x 1 um ptap1 or ntap1 in the row, its Metal1 tied to net in the row's channel."""
    y = row_y - 1.0 if pmos else row_y
    block.device(kind, {"w": "1u", "l": "1u"}, x, y)
    via12(block, x + 0.5, y + 0.5)
    router.add("A" if pmos else "C", net, x + 0.5, y + 0.5)
    return x + 1.0


def main(heights=None):
    """Draws the block; heights are the channels' track counts, from a first pass."""
    heights = heights or {}
    root = sg13g2.ROOT
    ports, devices = flatten(os.path.join(root, "spice", NAME + ".spice"), NAME)
    mos = [d for d in devices if d[1].startswith("sg13_lv_")]
    caps = [d for d in devices if d[1] == "cap_cmim"]
    units = [d for d in caps if d[3]["w"] == "5.11u"]
    small = [d for d in caps if d[3]["w"] != "5.11u"]
    # the devices on the plates' nets first, nearest the columns: short tracks for TOP and bot*
    near = re.compile(r"^(TOP|SUM|VRST|bot\d|t\d)$")
    # then the logic in the order its signals run, so that each net stays short
    flow = ["xmb", "xif1", "xif2", "xd1", "xg1", "xg2", "xg3", "xg4", "xg5", "xg6", "xg7", "xg8",
            "xib1", "xl1", "xl2", "xib2"]
    mos.sort(key=lambda d: (0, 0) if any(near.match(n) for n in d[2][:3])
             else (1, flow.index(d[0].split("_")[0]) if d[0].split("_")[0] in flow else len(flow)))
    pmos = [d for d in mos if d[1] == "sg13_lv_pmos"]

    def cell_of(device):
        """The gate a device belongs to: its instance path, or its group at the top level."""
        name = device[0]
        if "_" in name:
            return name.rsplit("_", 1)[0]
        found = re.match(r"^x(pd|nd|ph|nt|ns)(\d)$", name) or re.match(r"^xs([rs])[np]$", name)
        return found.group(found.lastindex) if found else name

    cells = {}
    for device in mos:
        cells.setdefault(cell_of(device), []).append(device)

    block = sg13g2.Block(NAME)
    router = Channels(block)

    # rows and channels: NMOS Activ from y = 0 up, NMOS gates, PMOS gates, PMOS Activ down from p_row
    n_top = max(max(microns(d[3]["w"]) / int(d[3].get("ng", "1")), 0.3) for d in mos if d[1] == "sg13_lv_nmos")
    bn_start = max(n_top, 1.0) + 1.2
    bp_start = bn_start + heights.get("Bn", 40) * TRACK + 0.8
    p_heights = [microns(d[3]["w"]) / int(d[3].get("ng", "1")) for d in pmos]
    p_row = bp_start + heights.get("Bp", 40) * TRACK + 0.8 + max(p_heights) + 0.6

    # each gate's NMOS and PMOS start at the same x; a substrate tie every TAP_EVERY um in the
    # NMOS row; in the PMOS row one NWell a run of devices on one well net, an ntap1 in each
    # TAP_EVERY um of it, 3 um between wells
    xn = place_tap(block, router, "ptap1", "VSS", 0.0, 0.0, False) + GAP
    last_ptap, xp, well = 0.0, 0.0, None
    run = start = last_ntap = bottom = None

    def close_well():
        block.box("pSD", run[0], run[1], run[2], p_row + 0.3)  # pSD.b: one implant over the devices
        block.box("NWell", start - 0.5, bottom - 0.4, xp - GAP + 0.5, p_row + 0.45)

    def width(device):
        kind = "pmos" if device[1] == "sg13_lv_pmos" else "nmos"
        cell = pcell(block, kind, {"w": device[3]["w"], "l": device[3]["l"], "ng": int(device[3].get("ng", "1"))})
        return sg13g2.pya.Region(cell.begin_shapes_rec(block.layer("Activ"))).bbox().width() / 1000

    # a tie goes in before any device that would end more than TAP_EVERY um past the last one
    for devices_of in cells.values():
        xn = xp = max(xn, xp)
        for device in devices_of:
            if device[1] == "sg13_lv_nmos":
                if xn + width(device) - last_ptap > TAP_EVERY:
                    last_ptap = xn
                    xn = place_tap(block, router, "ptap1", "VSS", xn, 0.0, False) + GAP
                xn = place_mos(block, router, device, xn, 0.0, False)[0] + GAP
                continue
            if device[2][3] != well:
                if well:
                    close_well()
                    xp += 3.0
                well, start, last_ntap, run, bottom = device[2][3], xp, xp, None, p_row - 1.0
                xp = place_tap(block, router, "ntap1", well, xp, p_row, True) + GAP
            elif xp + width(device) - last_ntap > TAP_EVERY:
                block.box("pSD", run[0], run[1], run[2], p_row + 0.3)
                last_ntap, run = xp, None
                xp = place_tap(block, router, "ntap1", well, xp, p_row, True) + GAP
            right, box = place_mos(block, router, device, xp, p_row, True)
            bottom = min(bottom, box[1])
            run = (min(run[0], xp - 0.18) if run else xp - 0.18, min(run[1], box[1] - 0.3) if run else box[1] - 0.3, right + 0.18)
            xp = right + GAP
    close_well()
    place_tap(block, router, "ptap1", "VSS", xn, 0.0, False)

    # delay capacitors above the PMOS channel: top plate and bottom plate each to a stack
    a_start = p_row + 1.9
    d_start = a_start + heights.get("A", 40) * TRACK + 0.5
    cap_y = d_start + heights.get("D", 5) * TRACK + 3.0
    x = 2.0
    vss_strip = []
    # each capacitor with its stack above its net's middle terminal, 8 um apart at least
    middle = {}
    for name, _, (plus, minus), params in small:
        xs = sorted(x for found in router.terminals.values() for m, x, _ in found if m == plus)
        middle[name] = xs[len(xs) // 2]
    for name, _, (plus, minus), params in sorted(small, key=lambda d: middle[d[0]]):
        size = microns(params["w"])
        x = max(x, middle[name] - size - 3.6)
        block.device("cmim", {"w": params["w"], "l": params["l"]}, x, cap_y)
        block.box("TopMetal1", x + 0.37, cap_y + size / 2 - 0.82, x + size + 2.6 + 1.0, cap_y + size / 2 + 0.82)
        stack_x = x + size + 2.6 + 1.0
        block.via("Metal2", "TopMetal1", stack_x, cap_y + size / 2, 2, 2)
        router.add("D", plus, stack_x, cap_y + size / 2)
        vss_strip.append((x - 0.6, cap_y - 0.6, x + size + 0.6, cap_y + size + 0.6))
        x = stack_x + 4.5
    # bottom plates joined on Metal5, taken down beside the last capacitor
    band_x2 = x
    block.box("Metal5", 1.4, cap_y - 2.6, band_x2, cap_y - 0.6)
    for x1, y1, x2, y2 in vss_strip:
        block.box("Metal5", x1, cap_y - 2.6, x2, y1 + 0.01)
    block.via("Metal2", "Metal5", band_x2 - 1.0, cap_y - 1.6, 2, 2)
    router.add("D", "VSS", band_x2 - 1.0, cap_y - 1.6)

    # the unit array above
    x0, y0 = 8.0, cap_y + 2.0 + 6.5  # 1.64 um of TopMetal1 between the ring's stacks and the capacitors
    array_nets = ["TOP", "bot0", "bot1", "bot2", "bot3", "bot4"]

    # fixed columns left of the rows for the array's nets: TOP nearest, then VSS as a shield,
    # then the bottom plates; every other net gets its column near its own terminals
    columns, x = {}, -2.0
    for net in ["TOP", "VSS"] + array_nets[1:]:
        columns[net] = x
        x -= WIDE
    columns, plan = router.plan(columns)
    counts = {name: max(index.values()) + 1 for name, index in plan.items()}
    if heights != counts:
        return counts
    reach, tracks = router.draw({"C": (-1.9, -1), "Bn": (bn_start, 1), "Bp": (bp_start, 1),
                                 "A": (a_start, 1), "D": (d_start, 1)}, columns, plan)

    group_of = {}
    groups = {"bot1": [(0, 0)], "bot2": [(-1, 0), (1, 0)], "bot3": [(-1, -1), (1, -1), (-1, 1), (1, 1)],
              "bot4": [(0, -1), (0, 1), (-2, 0), (2, 0), (-2, -1), (2, -1), (-2, 1), (2, 1)]}
    dummies_inside = [(-4, -3), (4, -3), (-4, 0), (4, 0), (-4, 3), (4, 3)]
    for net, places in groups.items():
        for place in places:
            group_of[place] = net
    for dx in range(-4, 5):
        for dy in range(-3, 4):
            if (dx, dy) not in group_of and (dx, dy) not in dummies_inside:
                group_of[(dx, dy)] = "bot0"
    sizes = {net: sum(1 for v in group_of.values() if v == net) for net in groups}
    sizes["bot0"] = sum(1 for v in group_of.values() if v == "bot0")
    expected = {"bot0": 42, "bot1": 1, "bot2": 2, "bot3": 4, "bot4": 8}
    assert sizes == expected, sizes
    assert len(units) == 57

    track_y = {"bot0": 0.45, "bot1": 1.55, "bot2": 2.65, "bot3": 3.75, "bot4": 4.85}
    for i in range(11):
        for j in range(9):
            ux, uy = x0 + i * PITCH, y0 + j * PITCH
            block.device("cmim", {"w": "5.11u", "l": "5.11u"}, ux, uy)
            net = group_of.get((i - 5, j - 4))
            if net:
                for vx in (ux + 2.255, ux + 2.855):
                    cut(block, "Via4", vx, uy + track_y[net], 0.19)

    # Metal4 tracks under each inside row for the groups it holds, out to the left and down to the columns
    left_edge = x0 - 0.6 - 4.0 - 0.5
    for j in range(1, 8):
        uy = y0 + j * PITCH
        for net, ty in track_y.items():
            if not any(group_of.get((i - 5, j - 4)) == net for i in range(1, 10)):
                continue
            block.box("Metal4", left_edge - 0.3, uy + ty - 0.15, x0 + 9 * PITCH + 5.71, uy + ty + 0.15)
            cut(block, "Via3", left_edge, uy + ty, 0.19)
            block.box("Metal3", columns[net] - 0.15, uy + ty - 0.145, left_edge + 0.145, uy + ty + 0.145)
            cut(block, "Via3", columns[net], uy + ty, 0.19)
            reach.setdefault(net, []).append(uy + ty)

    # top plates: one TopMetal1 strap a row, one down the centre column
    for j in range(1, 8):
        uy = y0 + j * PITCH
        span = [i for i in range(1, 10) if (i - 5, j - 4) in group_of]
        block.box("TopMetal1", x0 + span[0] * PITCH + 0.035, uy + 1.555, x0 + span[-1] * PITCH + 5.075, uy + 3.555)
    block.box("TopMetal1", x0 + 5 * PITCH + 1.555, y0 + PITCH + 0.035, x0 + 5 * PITCH + 3.555, y0 + 7 * PITCH + 5.075)
    # out on TopMetal2 from the unit left of the centre row's base units, down to the TOP column
    ty = y0 + 4 * PITCH + 2.555
    block.via("TopMetal1", "TopMetal2", x0 + 2 * PITCH + 2.555, ty, 2, 2)
    block.box("TopMetal2", columns["TOP"], ty - 1.0, x0 + 2 * PITCH + 2.555, ty + 1.0)
    block.via("TopMetal1", "TopMetal2", columns["TOP"] - 1.0, ty, 2, 2)
    block.via("Metal4", "TopMetal1", columns["TOP"], ty, 1, 2)
    reach.setdefault("TOP", []).append(ty)
    reach["VSS"].append(ty + 1.2)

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
    for dx, dy in dummies_inside:
        i, j = dx + 5, dy + 4
        ring = 0 if i == 1 else 10
        xa, xb = sorted((x0 + i * PITCH + 2.555, x0 + ring * PITCH + 2.555))
        yc = y0 + j * PITCH + 2.555
        block.box("TopMetal1", xa, yc - 1.0, xb, yc + 1.0)
        block.box("Metal5", xa, y0 + j * PITCH - 0.6, xb, y0 + j * PITCH + 5.71)
    # the band joins the delay capacitors' bottom plates (VSS)
    block.box("Metal5", 1.4, cap_y - 2.6, 1.4 + 2.0, ay1 - 3.0)

    # net columns
    for net, ys in reach.items():
        low, high = min(ys) - 0.15, max(max(ys) + 0.15, min(ys) + 0.45)  # M4.d: 0.144 um2
        block.box("Metal4", columns[net] - 0.15, low, columns[net] + 0.15, high)
    for port in ports:
        if port in reach:
            block.label("Metal4", columns[port], min(reach[port]), port)
        else:
            channel, y = tracks[port][0]
            x = min(x for m, x, _ in router.terminals[channel] if m == port)
            block.label("Metal3", x, y, port)

    block.write()
    return heights


# a first pass counts each channel's tracks, the second draws with them
main(main())
