#!/usr/bin/env python3
# kpm_maxcore layout: rows of fingers read from the schematic, one MOS primitive, channel straps (klayout.db)
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

SCHEMATIC = "ip/kpm_maxcore.spice"
CELL = "kpm_maxcore"
Device = namedtuple("Device", "kind w l nf d g s b")

# layers (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5),
}

# rules used (um)
END = 0.36          # diffusion past the outer gate
INNER = 0.30        # contacted diffusion between gates
CUT = 0.17          # licon, mcon
CUT_PITCH = 0.36
GAP = 0.7           # between islands
HOLE_GAP = 2.2      # between isolated p-wells
HOLE = 0.34         # p-well past n+ diffusion
DEEP = 1.6          # deep n-well past the diffusion it holds
TAP_WIDTH = 0.41
BAR = (-0.65, -0.30)  # gate bar below the diffusion
TRACK = 0.3         # met2 track width
TRACK_PITCH = 0.7
MARGIN = 0.45       # first and last track from a row
SPINE = 0.4         # met3 spine width
SPINE_PITCH = 1.0
PIN_EVERY = 8       # gate contacts between two met1 pins on a long gate run
SEGMENT = 20.0      # longest island between two taps


def snap(value):
    return round(value * 200) / 200


def nm(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


# schematic devices, a cell's under NAME_k
def read_schematic(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            subckts[current][1].append(words)

    def expand(cell, nets, suffix, devices):
        for words in subckts[cell][1]:
            positional = [word for word in words[1:] if "=" not in word]
            model, pins = positional[-1], [nets.get(net, net + suffix) for net in positional[:-1]]
            if model in subckts:
                index = sum(1 for other in subckts[cell][1][:subckts[cell][1].index(words)]
                            if [w for w in other[1:] if "=" not in w][-1] == model)
                expand(model, dict(zip(subckts[model][0], pins)), f"_{index}", devices)
                continue
            kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}.get(model)
            if kind is None:
                sys.exit(f"{words[0]}: no primitive for {model}")
            size = {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            devices[words[0][1:] + suffix] = Device(kind, size["w"], size["l"], int(size.get("nf", 1)), *pins)
        return devices

    return subckts[CELL][0], expand(CELL, {}, "", {})


PORTS, DEVICES = read_schematic(SCHEMATIC)
WELL = next(device.b for device in DEVICES.values() if device.kind == "p")
INPUTS = sorted(int(name[3:]) for name in DEVICES if name.startswith("M1_"))


def share(name, parts):
    fingers = DEVICES[name].nf
    if fingers % parts:
        sys.exit(f"{name}: nf={fingers} does not split into {parts} rows")
    return fingers // parts


# One column an input keeps each input's wiring short, and the winner's input node is what sets the
# bandwidth. Even inputs go right to left, then the odd ones, so that mirrored limiters sit side by side.
COLUMNS = INPUTS[::2][::-1] + INPUTS[1::2]


# M1 group, common centroid
# Each M1 and its cascode share one diffusion (M1 half, cascode, M1 half). The outer rows follow the
# columns and the inner two mirror them, so every device's centroid is the group's in x and in y.
def m1_rows():
    units = {}
    for k in INPUTS:
        half = share(f"M1_{k}", 8)
        units[k] = [(f"M1_{k}", half), (f"M1C_{k}", share(f"M1C_{k}", 4)), (f"M1_{k}", half)]
    half = share("MC", 8)
    units["C"] = [("MC", half), ("MCC", share("MCC", 4)), ("MC", half)]
    diodes = sorted(name for name in DEVICES if name.startswith("MA"))
    for name in diodes:
        units[name] = [(name, share(name, 4))]
    middle, half = len(COLUMNS) // 2, len(diodes) // 2
    order = [*COLUMNS[:middle], *diodes[:half], "C", *diodes[half:], *COLUMNS[middle:]]
    row = [units[key] for key in order]
    return [row, row[::-1], row[::-1], row]


# M5 pairs, M5R inside the outer pairs
# Both rows are drawn alike, so that each strip faces its own net across the channel between them.
def m5_rows():
    reference = ("M5R", share("M5R", 4))
    row = []
    pairs = list(zip(COLUMNS[::2], COLUMNS[1::2]))
    for index, (a, b) in enumerate(pairs):
        between = [reference] if index in (0, len(pairs) - 1) else []
        row += ["tap", [("dummy", 1), (f"M5_{a}", share(f"M5_{a}", 2))] + between + [(f"M5_{b}", share(f"M5_{b}", 2)), ("dummy", 1)]]
    # the VRF diode MF, half in each row, past the last pair
    row += ["tap", [("dummy", 1), ("MF", share("MF", 2)), ("dummy", 1)]]
    return [row + ["tap"]] * 2


def whole(name):
    return (name, DEVICES[name].nf)


# M4 pairs, Md and the VCM diode centred
def limiters():
    pairs = [join([whole(f"M4_{a}"), whole(f"M4_{b}")]) for a, b in zip(COLUMNS[::2], COLUMNS[1::2])]
    middle = len(pairs) // 2
    islands = ["dummy"] + [item for pair in pairs[:middle] for item in (*pair, "tap")]
    islands += join([whole("MD"), whole("MP")]) + [item for pair in pairs[middle:] for item in ("tap", *pair)]
    return ["tap"] + islands + ["dummy", "tap"]


# limiter cascodes over their columns, Md's in the middle
def cascodes():
    singles = [[whole(f"M4C_{k}")] for k in COLUMNS]
    middle = len(singles) // 2
    islands = [item for single in singles[:middle] for item in ("tap", single)]
    islands += ["tap", [whole("MDC")]] + [item for single in singles[middle:] for item in ("tap", single)]
    return islands + ["tap"]


# A long run of units is cut into islands of at most SEGMENT um with taps between them, because Magic's
# latch-up rule wants every diffusion within 15 um of its well's tap. The cuts fall between units, and
# on a run that reads the same both ways they are mirrored too, so a common centroid survives them.
def tapped(units, dummies=0):
    lengths = [sum(count * (DEVICES[name].l + INNER) for name, count in unit) for unit in units]
    total, edges = sum(lengths), [sum(lengths[:i + 1]) for i in range(len(units) - 1)]
    count = max(1, math.ceil(total / SEGMENT - 1e-6))
    nearest = lambda at: min(range(len(edges)), key=lambda j: abs(edges[j] - at))
    if lengths == lengths[::-1]:
        if count % 2 == 0 and not any(abs(edge - total / 2) < 1e-6 for edge in edges):
            count += 1
        left = {nearest(total * i / count) for i in range(1, (count + 1) // 2)}
        cuts = left | {len(units) - 2 - j for j in left} | ({nearest(total / 2)} if count % 2 == 0 else set())
    else:
        cuts = {nearest(total * i / count) for i in range(1, count)}
    islands, current = [], []
    for j, unit in enumerate(units):
        current += unit
        if j in cuts or j == len(units) - 1:
            islands += join(current)
            current = []
    ends = [("dummy", dummies)] if dummies else []
    return [item for island in islands for item in ("tap", ends + island + ends)] + ["tap"]


# parts side by side in as few islands as their widths and nets allow
def join(parts):
    islands, current = [], []
    for part in parts:
        try:
            island_nets(current + [part])
            current.append(part)
        except ValueError:
            islands.append(current)
            current = [part]
    return islands + [current]


def pieces(name, count):
    return [(name, share(name, count))] * count


# rows, bottom to top: well, flipped, p-well holes of islands
# An island is "tap", "dummy" or a list of (device, fingers); ("dummy", count) adds end fingers. A hole
# given as "well" is an n-well tap in the gap before the next hole.
def floorplan():
    mirror = [[part] for part in pieces("IB2", 4)]
    bias = tapped(mirror[:2] + [[whole("TN")]] + mirror[2:], 1)
    bias += tapped([[whole("RB"), whole("RA")]])[1:]
    bias += tapped([[whole("FC")]])[1:]
    rows = [("sub", False, [bias])]
    rows.append(("sub", True, [tapped([[whole("CR")], [whole("CB")]])]))
    for i, row in enumerate(m1_rows()):
        rows.append(("sub", i % 2 == 1, [tapped(row, 2)]))
    rows.append(("nwell", False, [tapped([[whole("TP"), whole("RP")], [whole("RS")], [whole("FD"), whole("FS")]])]))
    rows.append(("nwell", False, [limiters()]))
    rows.append(("nwell", False, [cascodes()]))
    # Each cell's steering pair M6, M7 sits in its own well on node X; alternate columns share a row.
    steering = [["tap", [whole(f"M6_{k}")], [whole(f"M7_{k}")]] for k in COLUMNS]
    rows.append(("iso", False, [item for hole in steering[::2] for item in ("well", hole)] + ["well"]))
    rows.append(("iso", False, [item for hole in steering[1::2] for item in ("well", hole)] + ["well"]))
    m2 = [(f"M2_{k}", share(f"M2_{k}", 4)) for k in COLUMNS]
    for i in range(4):
        rows.append(("iso", i % 2 == 1, [tapped([[part] for part in m2], 1)]))
    for i, row in enumerate(m5_rows()):
        rows.append(("iso", i % 2 == 1, [row]))

    # Each clamp has its own well and is wider than a column, so alternate columns share a row.
    # Magic checks the n-well taps within a window, so these rows far from the p-channel rows tap it too.
    clamps = [["tap", [whole(f"M3_{k}")]] for k in COLUMNS]
    rows.append(("iso", False, [item for hole in clamps[::2] for item in ("well", hole)] + ["well"]))
    rows.append(("iso", False, [item for hole in clamps[1::2] for item in ("well", hole)] + ["well"]))
    rows.append(("iso", True, ["well", tapped([[whole("R2")]]), "well"]))
    return rows


# nets nearest their rows
CRITICAL = ["VA", "VCM", "OUTA"]


# One row in its own frame, gate bars below y = 0 and strip contacts above. An island that holds a
# device of targets moves right to centre it on its column.
class Row:
    def __init__(self, well, flipped, holes, targets=None):
        self.well, self.flipped, targets = well, flipped, targets or {}
        self.shapes, self.pins, self.holes, self.diffusion, self.centres = [], [], [], [], {}
        named = [part[0] for hole in holes if hole != "well" for island in hole if island not in ("tap", "dummy")
                 for part in island if part[0] != "dummy"]
        self.height = max(DEVICES[name].w / DEVICES[name].nf for name in named)
        self.kind = DEVICES[named[0]].kind
        x = 0.0
        for hole in holes:
            if hole == "well":
                self.well_tap(x - (HOLE_GAP + TAP_WIDTH) / 2)
                continue
            members = [part[0] for island in hole if island not in ("tap", "dummy") for part in island
                       if part[0] != "dummy"]
            bodies = {DEVICES[name].b for name in members}
            if len(bodies) != 1 or self.kind != DEVICES[members[0]].kind:
                sys.exit(f"a hole of {members} needs one body and one kind")
            body = bodies.pop()
            left = None
            for position, island in enumerate(hole):
                aim = self.aim(hole[position:], targets, DEVICES[members[0]])
                if aim is not None and aim > x:
                    x = aim
                left = x if left is None else left
                x = self.island(x, island, body, DEVICES[members[0]]) + GAP
            self.holes.append((db.DBox(left, 0, x - GAP, self.height), body))
            x += HOLE_GAP - GAP
        self.width = x - HOLE_GAP

    # left edge of the next targeted island, less the taps and dummies in front of it
    def aim(self, rest, targets, model):
        lead = 0.0
        for island in rest:
            if island in ("tap", "dummy"):
                lead += (TAP_WIDTH if island == "tap" else 2 * END + model.l) + GAP
                continue
            _, gates, _ = island_nets(island)
            lefts = gate_lefts(0.0, gates)
            wanted = [targets[name] - (lefts[i] + gates[i][1] / 2) for i, (_, _, name) in enumerate(gates)
                      if name in targets]
            return snap(sum(wanted) / len(wanted)) - lead if wanted else None
        return None

    # n-well tap in the gap between two p-well holes
    def well_tap(self, x0):
        x0 = snap(x0)
        self.box("tap", x0, 0, x0 + TAP_WIDTH, self.height)
        self.box("nsdm", x0 - 0.125, -0.125, x0 + TAP_WIDTH + 0.125, self.height + 0.125)
        self.strip(x0 + TAP_WIDTH / 2, WELL, self.height)
        self.diffusion.append(db.DBox(x0, 0, x0 + TAP_WIDTH, self.height))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def column(self, layer, xc, y1, y2):
        count = max(1, int((y2 - y1 - CUT) / CUT_PITCH + 1e-6) + 1)
        start = snap((y1 + y2) / 2 - ((count - 1) * CUT_PITCH + CUT) / 2)
        for i in range(count):
            self.box(layer, xc - CUT / 2, start + i * CUT_PITCH, xc + CUT / 2, start + i * CUT_PITCH + CUT)
        return start, start + (count - 1) * CUT_PITCH + CUT

    # A diode's drain strip inside its own gate run is tied to the bar on li1 and needs no strap.
    def strip(self, xc, net, width, tied=False):
        bottom, top = self.column("licon", xc, 0.1, width - 0.1)
        self.box("li1", xc - CUT / 2, -0.64 if tied else bottom - 0.08, xc + CUT / 2, top + 0.08)
        if not tied:
            self.column("mcon", xc, 0.1, width - 0.1)
            self.pins.append((xc, net, "strip", bottom - 0.06))

    def island(self, x0, island, body, model):
        n_type = self.kind == "n"
        if island == "tap":
            self.box("tap", x0, 0, x0 + TAP_WIDTH, self.height)
            self.box("psdm" if n_type else "nsdm", x0 - 0.125, -0.125, x0 + TAP_WIDTH + 0.125, self.height + 0.125)
            self.strip(x0 + TAP_WIDTH / 2, body, self.height)
            self.diffusion.append(db.DBox(x0, 0, x0 + TAP_WIDTH, self.height))
            return x0 + TAP_WIDTH
        if island == "dummy":
            strips, gates = [body, body], [(body, model.l, "dummy")]
            width = model.w / model.nf
        else:
            strips, gates, width = island_nets(island)

        lefts = gate_lefts(x0, gates)
        x1 = snap(lefts[-1] + gates[-1][1] + END)
        self.box("diff", x0, 0, x1, width)
        self.box("nsdm" if n_type else "psdm", x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)
        self.diffusion.append(db.DBox(x0, 0, x1, width))
        centres = [snap(x0 + END - INNER / 2)] + [snap(left + length + INNER / 2) for left, (_, length, _) in zip(lefts, gates)]
        for left, (_, length, name) in zip(lefts, gates):
            self.box("poly", left, BAR[0], left + length, width + 0.13)
            self.centres.setdefault(name, []).append(left + length / 2)

        # gate bars, one a run of gates on one net
        start, tied = 0, set()
        for i in range(1, len(gates) + 1):
            if i < len(gates) and gates[i][0] == gates[start][0]:
                continue
            net = gates[start][0]
            xa, xb = lefts[start], lefts[i - 1] + gates[i - 1][1]
            contacts = centres[start + 1:i] or [snap((xa + xb) / 2)]
            tied |= {j for j in range(start + 1, i) if strips[j] == net}
            self.box("poly", xa, BAR[0], xb, BAR[1])
            for xc in contacts:
                self.box("licon", xc - CUT / 2, -0.56, xc + CUT / 2, -0.39)
            self.box("npc", contacts[0] - 0.185, -0.66, contacts[-1] + 0.185, -0.29)
            self.box("li1", contacts[0] - CUT / 2, -0.64, contacts[-1] + CUT / 2, -0.31)
            middle = len(contacts) // 2
            for xc in sorted(set(contacts[middle::PIN_EVERY] + contacts[middle::-PIN_EVERY])):
                self.box("mcon", xc - CUT / 2, -0.56, xc + CUT / 2, -0.39)
                self.pins.append((xc, net, "gate", -0.305))
            start = i
        for j, (xc, net) in enumerate(zip(centres, strips)):
            self.strip(xc, net, width, j in tied)
        return x1


def gate_lefts(x0, gates):
    lefts, x = [], x0 + END
    for _, length, _ in gates:
        lefts.append(snap(x))
        x += length + INNER
    return lefts


# Strips and gates of an island. Neighbouring parts share a strip and critical nets keep off the outer
# strips. A dummy finger takes the net of the strip it stands on, so LVS drops it as shorted.
def island_nets(parts):
    real = [(name, count) for name, count in parts if name != "dummy"]
    widths = {DEVICES[name].w / DEVICES[name].nf for name, _ in real}
    if len(widths) != 1:
        raise ValueError(f"{real}: one island needs one finger width")
    strips, gates = [], []
    for name, count in real:
        device = DEVICES[name]
        if strips:
            first = strips[-1]
            if first not in (device.d, device.s):
                raise ValueError(f"{name}: shares no strip with its neighbour")
        else:
            after = DEVICES[real[1][0]] if len(real) > 1 else None
            shared = [net for net in (device.s, device.d) if after and net in (after.d, after.s)]
            shared.sort(key=lambda net: net in CRITICAL)
            if device.d == device.s:
                first = device.s
            elif shared:
                first = shared[0] if count % 2 == 0 else ({device.d, device.s} - {shared[0]}).pop()
            else:
                first = device.s if count % 2 == 0 else device.d
            strips.append(first)
        other = device.d if first == device.s else device.s
        for i in range(count):
            strips.append(other if i % 2 == 0 else first)
            gates.append((device.g, device.l, name))
    head = parts[0][1] if parts[0][0] == "dummy" else 0
    tail = parts[-1][1] if parts[-1][0] == "dummy" else 0
    strips = [strips[0]] * head + strips + [strips[-1]] * tail
    gates = [(strips[0], gates[0][1], "dummy")] * head + gates + [(strips[-1], gates[-1][1], "dummy")] * tail
    return strips, gates, widths.pop()


def check_fingers(rows):
    placed = {}
    for _, _, holes in rows:
        for hole in holes:
            for island in hole if hole != "well" else []:
                for name, count in (island if island not in ("tap", "dummy") else []):
                    placed[name] = placed.get(name, 0) + count
    placed.pop("dummy", None)
    for name, device in DEVICES.items():
        if placed.get(name) != device.nf:
            sys.exit(f"{name}: {placed.get(name, 0)} fingers placed against nf={device.nf}")


# straps of a channel
def segments(below, above, tracks):
    return ([(x, net, y, tracks[net]) for x, net, y in below] +
            [(x, net, tracks[net], y) for x, net, y in above])


# Straps less than 0.4 um apart (met1 width and space) clash where they overlap, unless one net shares an x.
def crossing(parts):
    for i, (x, net, y1, y2) in enumerate(parts):
        for other in parts[i + 1:]:
            apart = abs(other[0] - x)
            if (other[1] != net or apart > 1e-6) and apart < 0.4 - 1e-6 and \
                    min(y1, y2) - 0.3 < max(other[2:]) and min(other[2:]) < max(y1, y2) + 0.3:
                return f"{net} and {other[1]} at x = {x:.2f}"
    return None


# tracks, bottom to top: row below, both rows, row above
def order_tracks(below, above):
    lower = list(dict.fromkeys(net for _, net, _ in below))
    upper = list(dict.fromkeys(net for _, net, _ in above))
    shared = [net for net in lower if net in upper]
    lower = sorted((net for net in lower if net not in shared), key=lambda net: net not in CRITICAL)
    upper = sorted((net for net in upper if net not in shared), key=lambda net: net in CRITICAL)
    names, offsets, y = lower + shared + upper, {}, 0.0
    for j, net in enumerate(names):
        if j:
            y += TRACK_PITCH
        offsets[net] = y
    return offsets, y


def main():
    plan = floorplan()
    check_fingers(plan)
    rows = [Row(well, flipped, holes) for well, flipped, holes in plan]

    # columns from the M2 rows
    model = next(row for row in rows if "M2_0" in row.centres)
    columns = {k: sum(model.centres[f"M2_{k}"]) / len(model.centres[f"M2_{k}"]) for k in INPUTS}
    targets = {f"{prefix}_{k}": x for k, x in columns.items() for prefix in ("M3", "M4", "M4C", "M5", "M6")}
    rows = [Row(well, flipped, holes, targets) for well, flipped, holes in plan]
    bases = [0.0 if set(row.centres) & (set(targets) | set(model.centres)) else snap(max(0.0, (model.width - row.width) / 2))
             for row in rows]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def draw(layer, box):
        top.shapes(index[layer]).insert(nm(box))

    # rows upwards, each moved sideways until its straps clear those of the row below
    def local(row, ly):
        return row.height - ly if row.flipped else ly

    y, below, channels, placed = 0.0, [], [], []
    for i, (row, start) in enumerate(zip(rows, bases)):
        low = 0.13 if row.flipped else -BAR[0] + 0.01
        high = -BAR[0] + 0.01 if row.flipped else 0.13
        facing = [(x, net, ly) for x, net, side, ly in row.pins if (side == "gate") != row.flipped]
        offsets, extent = order_tracks(below, facing)
        tracks = {net: y + MARGIN + offset for net, offset in offsets.items()}
        y0 = y + 2 * MARGIN + extent + low
        for step in range(400):
            dx = snap(start + 0.05 * ((step + 1) // 2) * (-1) ** (step + 1))
            downs = [(x + dx, net, y0 + local(row, ly)) for x, net, ly in facing]
            problem = crossing(segments(below, downs, tracks))
            if not problem:
                break
        else:
            sys.exit(f"row {i}: {problem}")
        channels.append((tracks, below, downs))
        placed.append((row, dx, y0))
        below = [(x + dx, net, y0 + local(row, ly)) for x, net, side, ly in row.pins if (side == "gate") == row.flipped]
        y = y0 + row.height + high
    offsets, _ = order_tracks(below, [])
    channels.append(({net: y + MARGIN + offset for net, offset in offsets.items()}, below, []))

    # rows
    for row, dx, y0 in placed:
        for layer, box in row.shapes:
            if row.flipped:
                box = db.DBox(box.left, row.height - box.top, box.right, row.height - box.bottom)
            draw(layer, box.moved(dx, y0))

    # met3 spines over the middle of their pins, the inputs' up their columns
    users, reach = {}, {}
    for tracks, ups, downs in channels:
        for net, ty in tracks.items():
            users.setdefault(net, []).extend(x for x, name, _ in ups + downs if name == net)
            low, high = reach.get(net, (ty, ty))
            reach[net] = (min(low, ty), max(high, ty))
    shift = next(dx for row, dx, _ in placed if "M2_0" in row.centres)
    wanted = {f"IN{k}": x + shift for k, x in columns.items()}
    nets = [net for net in users if reach[net][0] < reach[net][1] or net in PORTS]
    nets.sort(key=lambda net: (net not in wanted, net not in CRITICAL, net))
    spine_x = {}
    for net in nets:
        xs = sorted(users[net])
        aim = wanted.get(net, xs[len(xs) // 2])
        for step in range(400):
            x = snap(aim + SPINE_PITCH * ((step + 1) // 2) * (-1) ** step)
            if all(abs(x - other) >= SPINE_PITCH or reach[net][1] + 1 < reach[name][0] or reach[name][1] + 1 < reach[net][0]
                   for name, other in spine_x.items()):
                spine_x[net] = x
                break

    # straps, tracks and spines
    spans = {}
    for tracks, ups, downs in channels:
        parts = segments(ups, downs, tracks)
        for net, ty in tracks.items():
            users = [part for part in parts if part[1] == net]
            vias = []
            for x, _, y1, y2 in users:
                draw("met1", db.DBox(x - 0.13, min(y1, y2, ty - 0.16), x + 0.13, max(y1, y2, ty + 0.16)))

                # one via where straps of the net share an x
                if all(abs(x - other) > 1e-6 for other in vias):
                    draw("via", db.DBox(x - 0.075, ty - 0.075, x + 0.075, ty + 0.075))
                    vias.append(x)
            xs = [part[0] for part in users]
            if net in spine_x:
                sx = spine_x[net]
                xs.append(sx)
                draw("via2", db.DBox(sx - 0.1, ty - 0.1, sx + 0.1, ty + 0.1))
                low, high = spans.get(net, (ty, ty))
                spans[net] = (min(low, ty), max(high, ty))
            draw("met2", db.DBox(min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2))
    for net, (low, high) in spans.items():
        sx = spine_x[net]
        draw("met3", db.DBox(sx - SPINE / 2, low - 0.3, sx + SPINE / 2, high + 0.3))
        if net in PORTS:
            top.shapes(index["met3_label"]).insert(db.Text(net, db.Trans(round(sx * 1000), round((low + high) * 500))))
    missing = [net for net in PORTS if net not in spans]
    if missing:
        sys.exit(f"ports with no spine: {missing}")

    # deep n-well, n-well around the p-well holes
    deep, holes = db.DBox(), db.Region()
    for row, dx, y0 in placed:
        if row.well == "sub":
            continue
        for box in row.diffusion:
            deep += box.moved(dx, y0)
        for hole, _ in row.holes if row.well == "iso" else []:
            holes.insert(nm(hole.moved(dx, y0).enlarged(HOLE, HOLE)))
    deep = deep.enlarged(DEEP, DEEP)
    draw("dnwell", deep)
    top.shapes(index["nwell"]).insert(db.Region(nm(deep.enlarged(0.4, 0.4))) - holes)

    out = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    bbox = top.dbbox()
    print(f"{CELL}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")


if __name__ == "__main__":
    main()
