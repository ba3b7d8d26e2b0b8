import json
import os
import subprocess
import sys

import gdstk

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
M1 = (8, 0)
M2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
M3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TOPM1 = (126, 0)
EXTBLOCK = (111, 0)
PIN_M2 = (10, 2)

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(HERE, "..", "cells")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CACHE = "build/gds/pcell"

GRID = 0.005
VIA = 0.19
WIRE = 0.3
TRACK = 0.6
GAP = 1.0
MARGIN = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def rects(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# the size tables against the schematics

def microns(text):
    return float(text.rstrip("u"))


def check(cell, size, counts):
    found = {}
    for line in open(os.path.join(CELLS, f"{cell}.sp")):
        words = line.split("$")[0].split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if not words or not words[0].lower().startswith("x") or "w" not in params:
            continue
        name = words[0].lower()
        key = max((key for key in size if name.startswith(key)), key=len)
        found[key] = found.get(key, 0) + 1
        drawn = size[key]
        wanted = (microns(params["w"]), microns(params["l"]), int(params.get("m", 1)))
        same = all(abs(a - b) < 1e-6 for a, b in zip(drawn, wanted))
        if not same or (len(drawn) < 3 and wanted[2] != 1):
            raise SystemExit(f"{cell}: {name} is w={params['w']} l={params['l']} in the schematic, "
                             f"the table has {drawn}")
    for key, count in counts.items():
        if found.get(key) != count:
            raise SystemExit(f"{cell}: the schematic has {found.get(key)} of {key}, the script draws {count}")


# kit pcells

_pcells = {}


# one PCell a KLayout run, kept in build/gds/pcell; its own pin shapes are dropped
def pcell(name, **params):
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in _pcells:
        return _pcells[key]
    os.makedirs(CACHE, exist_ok=True)
    path = os.path.join(CACHE, key + ".gds")
    if not os.path.exists(path):
        subprocess.run([PYTHON_EXE, os.path.join(HERE, "pcell.py"), name, json.dumps(params), path],
                       check=True, stdout=subprocess.DEVNULL)
    source = gdstk.read_gds(path).cells
    flat = [c for c in source if c.name == "device"][0].flatten()
    cell = gdstk.Cell(key)
    for polygon in flat.polygons:
        if polygon.datatype == 2 and polygon.layer in (1, 5, 8, 10, 30, 31):
            continue
        cell.add(polygon.copy())
    _pcells[key] = cell
    return cell


# parts: a device with its own wiring and the spots where its nets may leave on Metal2

class Part:
    def __init__(self, name, cell):
        self.name = name
        self.cell = cell
        self.pins = []
        self.well = False

    def pin(self, net, side, *spots, via=True):
        self.pins.append((net, side, [(snap(x), snap(y)) for x, y in spots], via))

    def bbox(self):
        return self.cell.bounding_box()


# gate bar and sources below, drains above
def mos(name, kind, w, l, nets, fingers=1):
    drain, gate, source = nets
    device = pcell(kind, w=f"{w * fingers:g}u", ws=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    top = max(r[3] for r in rects(device, ACTIV))
    contacts = rects(device, CONT)
    strips = sorted({round((r[0] + r[2]) / 2, 3) for r in contacts})
    polys = sorted({(r[0], r[2]) for r in rects(device, POLY)})
    poly_bottom = min(r[1] for r in rects(device, POLY))
    poly_top = max(r[3] for r in rects(device, POLY))
    assert len(strips) == fingers + 1 and len(polys) == fingers, (name, strips, polys)

    # gate bar, contacted at both ends
    bar = (-0.75, -0.45)
    right = max(r[2] for r in rects(device, ACTIV))
    for x0, x1 in polys:
        box(cell, POLY, x0, bar[0], x1, poly_bottom + 0.01)
    box(cell, POLY, -0.8, bar[0], right + 0.8, bar[1])
    pads = [-0.555, right + 0.555]
    for x in pads:
        square(cell, CONT, x, -0.6, 0.16)
        box(cell, M1, x - 0.245, bar[0], x + 0.245, bar[1])

    # sources and drains
    lower = (-1.25, -0.95)
    upper = (top + 0.3, top + 0.6)
    sources, drains = strips[0::2], strips[1::2]
    for x in sources:
        box(cell, M1, x - 0.08, lower[1], x + 0.08, 0.1)
    for x in drains:
        box(cell, M1, x - 0.08, top - 0.1, x + 0.08, upper[0])
    box(cell, M1, sources[0] - 0.15, lower[0], sources[-1] + 0.15, lower[1])
    box(cell, M1, drains[0] - 0.15, upper[0], drains[-1] + 0.15, upper[1])

    part = Part(name, cell)
    part.pin(gate, "down", *[(x, -0.6) for x in pads])
    part.pin(source, "down", *[(x, sum(lower) / 2) for x in sources])
    part.pin(drain, "up", *[(x, sum(upper) / 2) for x in drains])
    part.well = kind == "pmos"
    assert poly_top < upper[0]
    return part


def dummy(name, kind, w, l, rail):
    return mos(name, kind, w, l, (rail, rail, rail))


# a tap turned along the row, 1 um wide, so that every device lies within a few um of its tie
def strap(name, kind, net, length):
    device = pcell(kind, w="1u", l=f"{snap(length):g}u")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device, (snap(length), 0), rotation=1.5707963267948966))
    part = Part(name, cell)
    spots = [(x + 0.5, 0.5) for x in range(0, int(length) - 1, 3)]
    part.pin(net, "up", *spots)
    part.well = kind == "ntap1"
    return part


def landing(cell, x, y):
    for via, metal in [(VIA4, M4), (VIA3, M3), (VIA2, M2)]:
        square(cell, via, x, y, VIA)
        square(cell, metal, x, y, 0.42)


# both plates come down to Metal2 near the lower edge
def mim(name, w, l, nets):
    plate, bottom = nets
    device = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    lower = rects(device, M5)[0]
    upper = rects(device, TOPM1)[0]

    # top plate out to a Metal5 island on the right
    island = lower[2] + 0.5
    box(cell, TOPM1, upper[2] - 1.0, upper[1], island + 1.05, upper[1] + 1.7)
    via_y = upper[1] + 0.85
    square(cell, TOPVIA1, island + 0.31, via_y, 0.42)
    square(cell, M5, island + 0.31, via_y, 0.62)
    landing(cell, island + 0.31, via_y)

    # bottom plate through its margin on the left
    margin_x = (lower[0] + rects(device, MIM)[0][0]) / 2
    landing(cell, margin_x, via_y)

    part = Part(name, cell)
    part.pin(plate, "down", (island + 0.31, via_y), via=False)
    part.pin(bottom, "down", (margin_x, via_y), via=False)
    return part


# straight segments in series, head to head on Metal1, so that no bend enters the length
def serpentine(name, kind, w, length, count, space, ends):
    segment = length / count
    pitch = w + space
    bends = {"b": "0"} if kind == "rhigh" else {}
    device = pcell(kind, w=f"{w:g}u", l=f"{segment:g}u", **bends)
    # Magic's own rhigh lacks EXTBlock and nSD, the PCell's must carry them
    assert rects(device, EXTBLOCK) and (kind != "rhigh" or rects(device, NSD))
    cell = gdstk.Cell(name)
    heads = sorted(rects(device, M1), key=lambda r: r[1])
    low, high = heads[0], heads[-1]
    for index in range(count):
        cell.add(gdstk.Reference(device, (index * pitch, 0)))
    for index in range(count - 1):
        head = high if index % 2 == 0 else low
        box(cell, M1, head[0] + index * pitch, head[1], head[2] + (index + 1) * pitch, head[3])
    part = Part(name, cell)
    first = ((low[0] + low[2]) / 2, (low[1] + low[3]) / 2)
    last_head = low if count % 2 == 0 else high
    last = ((last_head[0] + last_head[2]) / 2 + (count - 1) * pitch, (last_head[1] + last_head[3]) / 2)
    part.pin(ends[0], "down", first)
    part.pin(ends[1], "down" if count % 2 == 0 else "up", last)
    return part


# assembly: rows of parts, channels of Metal3 tracks between rows, Metal2 spines on the left

class Stub:
    def __init__(self, net, x, y, channel, track_y, via):
        self.net, self.x, self.y = net, x, y
        self.channel, self.track_y, self.via = channel, track_y, via


def clash(a, b):
    if abs(a.x - b.x) >= WIRE + 0.22:
        return False
    a0, a1 = sorted((a.y, a.track_y))
    b0, b1 = sorted((b.y, b.track_y))
    return a0 - 0.15 - 0.22 < b1 + 0.15 and b0 - 0.15 - 0.22 < a1 + 0.15


class Crowded(Exception):
    pass


# a channel whose stubs from above and below collide gets separate tracks for each side
def assemble(name, rows, ports, pitch=TRACK, first=(), last=()):
    split = set()
    while True:
        try:
            return place(name, rows, ports, split, pitch, first, last)
        except Crowded as crowded:
            channel = crowded.args[0]
            if channel in split:
                raise SystemExit(f"{name}: no room for a stub in channel {channel}")
            split.add(channel)


def place(name, rows, ports, split, pitch, first, last):
    top = gdstk.Cell(name)
    placed = []
    for parts, tie in rows:
        x = 0.0
        items = []
        for part in parts:
            (x0, y0), (x1, y1) = part.bbox()
            items.append((part, x - x0))
            x += x1 - x0 + GAP
        if tie:
            kind, net = tie
            left = min(part.bbox()[0][0] + dx for part, dx in items)
            right = max(part.bbox()[1][0] + dx for part, dx in items)
            above = max(part.bbox()[1][1] for part, dx in items) + 0.4
            tied = strap(f"{name}_tie{len(placed)}", kind, net, right - left)
            cell = gdstk.Cell(tied.cell.name + "_at")
            cell.add(gdstk.Reference(tied.cell, (0, snap(above))))
            moved = Part(tied.name, cell)
            moved.well = tied.well
            for net_name, side, spots, via in tied.pins:
                moved.pin(net_name, side, *[(x, y + snap(above)) for x, y in spots], via=via)
            items.append((moved, snap(left)))
        placed.append(items)

    # rows and channels
    y = 0.0
    channels = []
    row_origin = []

    # tracks in name order, except the nets named first and last, which keep to the channel's edges
    def rank(net):
        if net in first:
            return (0, first.index(net), net)
        if net in last:
            return (2, last.index(net), net)
        return (1, 0, net)

    def sides(items, side):
        return sorted({net for part, _ in items for net, pin_side, _, _ in part.pins if pin_side == side}, key=rank)

    for index, items in enumerate(placed):
        lower = sides(placed[index - 1], "up") if index > 0 else []
        upper = sides(items, "down")
        if index not in split:
            lower, upper = sorted(set(lower) | set(upper), key=rank), []
        channels.append((y, lower, upper))
        y += 2 * MARGIN + (len(lower) + len(upper)) * pitch
        bottom = min(part.bbox()[0][1] for part, _ in items)
        height = max(part.bbox()[1][1] for part, _ in items) - bottom
        row_origin.append(y - bottom)
        y += height
    channels.append((y, sides(placed[-1], "up"), []))

    def track(channel, net, side):
        base, lower, upper = channels[channel]
        slot = lower.index(net) if side == "up" or channel not in split else len(lower) + upper.index(net)
        return snap(base + MARGIN + pitch / 2 + slot * pitch)

    # parts, wells and stubs
    stubs = []
    for index, items in enumerate(placed):
        wells = []
        for part, dx in items:
            origin = (snap(dx), snap(row_origin[index]))
            top.add(gdstk.Reference(part.cell, origin))
            if part.well:
                for polygon in part.cell.get_polygons(layer=NWELL[0], datatype=NWELL[1]):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    wells.append((x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]))
        for part, dx in items:
            for net, side, spots, via in part.pins:
                channel = index if side == "down" else index + 1
                stubs.append([Stub(net, snap(sx + dx), snap(sy + row_origin[index]), channel,
                                   track(channel, net, side), via) for sx, sy in spots])
        if wells:
            left = min(w[0] for w in wells)
            right = max(w[2] for w in wells)
            low = min(w[1] for w in wells)
            high = max(w[3] for w in wells)
            box(top, NWELL, left, low, right, high)

    # stubs with the fewest spots first
    chosen = []
    for choices in sorted(stubs, key=len):
        for stub in choices:
            if not any(clash(stub, other) for other in chosen):
                chosen.append(stub)
                break
        else:
            raise Crowded(choices[0].channel)

    for stub in chosen:
        if stub.via:
            square(top, VIA1, stub.x, stub.y, VIA)
        y0, y1 = sorted((stub.y, stub.track_y))
        box(top, M2, stub.x - WIRE / 2, y0 - 0.15, stub.x + WIRE / 2, y1 + 0.15)
        square(top, VIA2, stub.x, stub.track_y, VIA)

    # tracks and spines
    all_nets = sorted({stub.net for stub in chosen}, key=rank)
    left = min(stub.x for stub in chosen) - 2.0
    spine = {net: snap(left - index * 0.8) for index, net in enumerate(all_nets)}
    reach = {}
    for channel, (base, lower, upper) in enumerate(channels):
        for net, side in [(net, "up") for net in lower] + [(net, "down") for net in upper]:
            ty = track(channel, net, side)
            xs = [s.x for s in chosen if s.net == net and s.track_y == ty]
            if not xs:
                continue
            box(top, M3, spine[net] - WIRE / 2, ty - WIRE / 2, max(xs) + WIRE / 2, ty + WIRE / 2)
            square(top, VIA2, spine[net], ty, VIA)
            reach.setdefault(net, []).append(ty)
    for net, ys in reach.items():
        box(top, M2, spine[net] - WIRE / 2, min(ys) - 0.4, spine[net] + WIRE / 2, max(ys) + 0.4)

    # port labels on the spines, and a lone pad for a port that nothing inside uses
    for port in ports:
        net = port.lower()
        if net not in reach:
            spine[net] = snap(left - len(spine) * 0.8)
            reach[net] = [channels[0][0] + 0.6]
            box(top, M2, spine[net] - WIRE / 2, reach[net][0] - 0.4, spine[net] + WIRE / 2, reach[net][0] + 0.4)
        ys = reach[net]
        ly = snap((min(ys) + max(ys)) / 2)
        box(top, PIN_M2, spine[net] - WIRE / 2, ly - 0.3, spine[net] + WIRE / 2, ly + 0.3)
        top.add(gdstk.Label(port, (spine[net], ly), layer=PIN_M2[0], texttype=PIN_M2[1]))
    return top


# cells

def ref():
    size = {
        "xm1": (1.25, 4.0, 52), "xm2": (1.25, 4.0, 52),
        "xc1": (1.25, 1.0, 52), "xc2": (1.25, 1.0, 52),
        "xn1": (0.5, 40.0, 4), "xn2": (0.5, 40.0, 4),
        "xk1": (0.5, 40.0, 1), "xk2": (0.5, 40.0, 1),
        "xpdb": (0.15, 4.0, 1), "xpdc": (0.15, 4.0, 1), "xpdl": (0.15, 10.0, 1),
        "xrhigh": (1.0, 18.6), "xrsil": (0.5, 18360.0),
    }
    copies = 4
    block = 13
    segments = {"xrhigh": 2, "xrsil": 240}
    check("ref", size, {"xm2": copies, "xc2": copies, "xn1": 2, "xk1": 2, "xpdl": 2})

    def device(name, key, kind, nets, fingers=None):
        w, l, m = size[key]
        return mos(name, kind, w, l, nets, fingers or m)

    rows = []

    # nmos mirror, the output between the two halves of the diode
    for name, nets in (("xn1a", ("la", "la", "vss")), ("xn2", ("na", "lb", "vss")), ("xn1b", ("la", "la", "vss"))):
        rows.append(([device(name, name[:3], "nmos", nets)], ("ptap1", "vss")))
    rows.append(([device("xk1a", "xk1", "nmos", ("nc", "nc", "la")),
                  device("xk1b", "xk1", "nmos", ("nc", "nc", "la")),
                  device("xk2", "xk2", "nmos", ("pc", "nc", "na")),
                  device("xpdla", "xpdl", "nmos", ("la", "pd", "vss")),
                  device("xpdlb", "xpdl", "nmos", ("la", "pd", "vss"))], ("ptap1", "vss")))

    # pmos pair, common centroid
    # xm1 takes four blocks of 13 fingers and the xm2 copies sixteen, in ten rows of two; the xm1 blocks
    # average to the middle of the array in both directions, and each cascode block follows its mirror block.
    ones = {(1, 0), (8, 1), (4, 1), (5, 0)}
    assert size["xm1"][2] == len(ones) * block and copies * size["xm2"][2] == (20 - len(ones)) * block
    assert size["xc1"][2] == size["xm1"][2] and size["xc2"][2] == size["xm2"][2]
    count = {"xm1": 0, "xm2": 0}
    for row in range(10):
        mirrors = [dummy(f"xdm{row}l", "pmos", *size["xm1"][:2], "vdd")]
        cascodes = [dummy(f"xdc{row}l", "pmos", *size["xc1"][:2], "vdd")]
        for column in range(2):
            if (row, column) in ones:
                count["xm1"] += 1
                index = count["xm1"]
                mirrors.append(device(f"xm1_{index}", "xm1", "pmos", ("pb", "pb", "vdd"), block))
                cascodes.append(device(f"xc1_{index}", "xc1", "pmos", ("pc", "pc", "pb"), block))
            else:
                count["xm2"] += 1
                index = count["xm2"]
                mirrors.append(device(f"xm2_{index}", "xm2", "pmos", ("d2", "pb", "rtop"), block))
                cascodes.append(device(f"xc2_{index}", "xc2", "pmos", ("nc", "pc", "d2"), block))
        mirrors.append(dummy(f"xdm{row}r", "pmos", *size["xm1"][:2], "vdd"))
        cascodes.append(dummy(f"xdc{row}r", "pmos", *size["xc1"][:2], "vdd"))
        rows.append((mirrors + cascodes, ("ntap1", "vdd")))

    # power-down clamps
    rows.append(([device("xpdb", "xpdb", "pmos", ("pb", "pdb", "vdd")),
                  device("xpdc", "xpdc", "pmos", ("pc", "pdb", "vdd"))], ("ntap1", "vdd")))

    # r_ref
    rows.append(([serpentine("xrhigh", "rhigh", *size["xrhigh"], segments["xrhigh"], 1.0, ("vdd", "rmid")),
                  serpentine("xrsil", "rsil", *size["xrsil"], segments["xrsil"], 0.3, ("rmid", "rtop"))], None))

    return assemble("ref", rows, ["VDD", "VSS", "PD", "PDB", "PB", "PC", "LA", "LB"])


def startup():
    size = {
        "xckick": (8.0, 8.0), "xcprimed": (2.6, 2.6), "xcarmed": (3.65, 3.65),
        "xcsenseb": (3.65, 3.65), "xcsense": (3.65, 3.65),
        "xmkr": (0.15, 2.0), "xmkoff": (1.25, 4.0), "xmkl": (0.15, 6.0), "xminj": (2.0, 0.5),
        "xmkin": (0.15, 2.0), "xmkip": (0.15, 2.0),
        "xmpr": (0.15, 2.0), "xmpc": (1.25, 0.5), "xman": (0.5, 0.5), "xmap": (0.15, 4.0),
        "xmru": (1.25, 4.0), "xmrc": (1.25, 1.0), "xmrs": (0.5, 40.0),
        "xmrd": (0.15, 2.0), "xmrk": (0.15, 2.0), "xmfb": (0.15, 4.0),
        "xmi1n": (0.15, 0.3), "xmi1p": (0.3, 0.5),
        "xmo1n": (0.3, 0.5), "xmo2n": (0.3, 0.5), "xmo1p": (0.6, 0.5), "xmo2p": (0.6, 0.5),
    }
    replicas = 5
    check("startup", size, {"xmru": replicas, "xmrc": replicas, "xmrs": 4})

    def n(name, nets, key=None):
        return mos(name, "nmos", *size[key or name], nets)

    def p(name, nets, key=None):
        return mos(name, "pmos", *size[key or name], nets)

    rows = []

    # level detector sink, four fingers in series
    rows.append(([n("xmrs1", ("sense", "la", "sk1"), "xmrs"), n("xmrs2", ("sk1", "la", "sk2"), "xmrs")],
                 ("ptap1", "vss")))
    rows.append(([n("xmrs3", ("sk2", "la", "sk3"), "xmrs"), n("xmrs4", ("sk3", "la", "vss"), "xmrs")],
                 ("ptap1", "vss")))

    # resets, kick buffer and output nor
    rows.append(([n("xmkr", ("kickb", "pd", "la")), n("xmpr", ("primed", "pd", "la")),
                  n("xmrd", ("sense", "pd", "la")), n("xmrk", ("sense", "armed", "la")),
                  n("xmkin", ("kick", "kickb", "vss")), n("xman", ("armed", "primed", "vss")),
                  n("xmi1n", ("senseb", "sense", "vss")), n("xmo1n", ("alive", "senseb", "vss")),
                  n("xmo2n", ("alive", "pd", "vss"))], ("ptap1", "vss")))

    # replica units and the kick release
    rows.append(([p(f"xmru{i}", ("ru", "pb", "vdd"), "xmru") for i in range(1, replicas + 1)] +
                 [p("xmkoff", ("kickb", "pb", "vdd"))], ("ntap1", "vdd")))
    rows.append(([p(f"xmrc{i}", ("sense", "pc", "ru"), "xmrc") for i in range(1, replicas + 1)] +
                 [p("xmpc", ("primed", "pb", "vdd")), p("xminj", ("vss", "kickb", "pc"))], ("ntap1", "vdd")))

    # small pmos
    rows.append(([p("xmkl", ("kickb", "kick", "vdd")), p("xmkip", ("kick", "kickb", "vdd")),
                  p("xmap", ("armed", "primed", "vdd")), p("xmfb", ("sense", "senseb", "ru")),
                  p("xmi1p", ("senseb", "sense", "vdd")), p("xmo1p", ("nor1", "pd", "vdd")),
                  p("xmo2p", ("alive", "senseb", "nor1"))], ("ntap1", "vdd")))

    # capacitors, top plate first
    rows.append(([mim("xckick", *size["xckick"], ("kickb", "vss")),
                  mim("xcprimed", *size["xcprimed"], ("primed", "vss")),
                  mim("xcarmed", *size["xcarmed"], ("vdd", "armed")),
                  mim("xcsenseb", *size["xcsenseb"], ("vdd", "senseb")),
                  mim("xcsense", *size["xcsense"], ("sense", "vss"))], None))

    # The tracks are spread to 1.5 um, and each timer node is kept off the track of the net that it must not
    # follow. At 0.6 um in name order kickb, primed and sense picked up 10 to 25 fF from their neighbours, which
    # lifted kickb by 0.18 v as the rail came up, and sense next to senseb slewed with a miller load.
    return assemble("startup", rows, ["VDD", "VSS", "PD", "PDB", "PB", "PC", "LA", "ALIVE"], pitch=1.5,
                    first=("sense", "vss", "primed", "la", "kickb"), last=("vdd", "pd", "kick", "senseb"))


def rx():
    size = {
        "xd": (0.3, 20.0), "xcd": (2.0, 1.0), "xo": (0.3, 20.0), "xco": (2.0, 1.0),
        "xtap": (1.0, 0.5), "xdump": (0.3, 0.5),
        "xbu": (0.3, 9.8), "xbs": (0.3, 0.5), "xbp": (0.15, 20.0),
        "xbn": (0.15, 0.13), "xbc": (0.15, 0.13),
        "xpdn": (0.15, 0.13), "xpdp": (0.3, 1.0), "xclamp": (0.3, 1.0),
    }
    units = 5
    boost = 15
    pixels = 15
    strings = 4
    check("rx", size, {"xd": 2 * units, "xo": 2 * strings, "xcd": units, "xbu": boost, "xbp": pixels, "xbn": 3})

    def n(name, nets, key=None, fingers=1):
        return mos(name, "nmos", *size[key or name], nets, fingers)

    def p(name, nets, key=None, fingers=1):
        return mos(name, "pmos", *size[key or name], nets, fingers)

    rows = []

    # pixel copies in two rows
    rows.append(([n("xbp_a", ("copy", "tap", "vss"), "xbp", (pixels + 1) // 2)], ("ptap1", "vss")))
    rows.append(([n("xbp_b", ("copy", "tap", "vss"), "xbp", pixels // 2)], ("ptap1", "vss")))

    # copy switch and power-down inverter
    rows.append(([n("xbn0", ("tap", "boost", "bn0"), "xbn"), n("xbn1", ("bn0", "boost", "bn1"), "xbn"),
                  n("xbn2", ("bn1", "boost", "bn"), "xbn"), n("xbc", ("bn", "clampb", "copy")),
                  n("xpdn", ("pdb", "pd", "vss"))], ("ptap1", "vss")))

    # column diode and output unit
    # each diode unit's two fingers sit mirrored about the middle of two rows, so every unit shares one
    # centroid; the output unit's four strings keep their upper fingers in the first row and their lower ones
    # in the second, at the mirrored end
    diode = [p(f"xd{i}a", (f"sd{i}", "line", "vdd"), "xd") for i in range(units)]
    upper = [p(f"xo{'aceg'[i]}", (f"so{i + 1}", "line", "vdd"), "xo") for i in range(strings)]
    rows.append(([dummy("xdd0l", "pmos", *size["xd"], "vdd")] + diode + upper +
                 [dummy("xdd0r", "pmos", *size["xd"], "vdd")], ("ntap1", "vdd")))
    diode = [p(f"xd{i}b", (f"sd{i}", "line", "vdd"), "xd") for i in reversed(range(units))]
    lower = [p(f"xo{'bdfh'[i]}", ("so", "line", f"so{i + 1}"), "xo") for i in reversed(range(strings))]
    rows.append(([dummy("xdd1l", "pmos", *size["xd"], "vdd")] + lower + diode +
                 [dummy("xdd1r", "pmos", *size["xd"], "vdd")], ("ntap1", "vdd")))

    # cascodes, tap clamp and line clamp
    rows.append(([p(f"xcd{i}", ("line", "pc", f"sd{i}"), "xcd") for i in range(units)] +
                 [p("xco", ("x", "pc", "so")), p("xtap", ("tap", "clamp", "x")),
                  p("xdump", ("vss", "clampb", "x")), p("xbs", ("copy", "boostb", "xb")),
                  p("xpdp", ("pdb", "pd", "vdd")), p("xclamp", ("line", "pdb", "vdd"))], ("ntap1", "vdd")))

    # boost units
    rows.append(([p("xbu_a", ("xb", "line", "vdd"), "xbu", (boost + 1) // 2),
                  p("xbu_b", ("xb", "line", "vdd"), "xbu", boost // 2)], ("ntap1", "vdd")))

    return assemble("rx", rows, ["VDD", "VSS", "LINE", "PB", "PC", "CLAMP", "CLAMPB", "BOOST", "BOOSTB", "PD", "TAP"])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    cells = {"ref": ref, "startup": startup, "rx": rx}
    for name in (sys.argv[2:] or cells):
        top = cells[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(os.path.join(out, f"{name}.gds"))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
