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
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TOPM1 = (126, 0)
EXTBLOCK = (111, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

HERE = os.path.dirname(os.path.abspath(__file__))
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


# kit pcells

_pcells = {}


def pcell(name, **params):
    """Draw one kit PCell through KLayout and return its shapes, pins and labels removed."""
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


# parts: one device with its wiring, its pins and its outline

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


def mos(name, kind, w, l, nets, fingers=1):
    """A kit MOS with its fingers joined: gate bar and pad below, sources below, drains above."""
    drain, gate, source = nets
    device = pcell(kind, w=f"{w * fingers:g}u", ws=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    top = max(r[3] for r in rects(device, ACTIV))
    contacts = rects(device, CONT)
    strips = sorted({round((r[0] + r[2]) / 2, 3) for r in contacts})
    polys = [r for r in rects(device, POLY)]
    polys = sorted({(r[0], r[2]) for r in polys})
    poly_bottom = min(r[1] for r in rects(device, POLY))
    poly_top = max(r[3] for r in rects(device, POLY))
    assert len(strips) == fingers + 1 and len(polys) == fingers, (name, strips, polys)

    # gate bar and contact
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


def tap(name, kind, net, height):
    device = pcell(kind, w="1u", l=f"{max(height, 1.0):g}u")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    part = Part(name, cell)
    metal = rects(device, M1)[0]
    part.pin(net, "down", (0.5, metal[1] + 0.2))
    part.well = kind == "ntap1"
    return part


def strap(name, kind, net, length):
    """A kit tap turned along a row, so that no device sits far from its tie."""
    device = pcell(kind, w="1u", l=f"{snap(length):g}u")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device, (snap(length), 0), rotation=1.5707963267948966))
    part = Part(name, cell)
    spots = [(x + 0.5, 0.5) for x in range(0, int(length) - 1, 3)]
    part.pin(net, "up", *spots)
    part.well = kind == "ntap1"
    return part


def landing(cell, x, y, top=M5):
    """Vias from Metal5 or Metal4 down to a Metal2 pad at (x, y)."""
    stack = [(VIA4, M4), (VIA3, M3), (VIA2, M2)]
    if top == M4:
        stack = stack[1:]
    for via, metal in stack:
        square(cell, via, x, y, VIA)
        square(cell, metal, x, y, 0.42)


def mim(name, w, l, nets):
    """A kit MIM with both plates brought down to Metal2 pads on its lower edge."""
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
    margin_x = (lower[0] + rects(device, (36, 0))[0][0]) / 2
    landing(cell, margin_x, via_y)

    part = Part(name, cell)
    part.pin(plate, "down", (island + 0.31, via_y), via=False)
    part.pin(bottom, "down", (margin_x, via_y), via=False)
    return part


def serpentine(name, kind, w, segment, count, pitch, ends, bulk):
    """Straight kit resistors in series, joined head to head on Metal1."""
    device = pcell(kind, w=f"{w:g}u", l=f"{segment:g}u", b="0") if kind == "rhigh" else \
        pcell(kind, w=f"{w:g}u", l=f"{segment:g}u")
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
    def __init__(self, net, x, y, track_side):
        self.net, self.x, self.y, self.side = net, x, y, track_side
        self.track_y = None


def clash(a, b):
    if abs(a.x - b.x) >= WIRE + 0.22:
        return False
    a0, a1 = sorted((a.y, a.track_y))
    b0, b1 = sorted((b.y, b.track_y))
    return a0 - 0.15 - 0.22 < b1 + 0.15 and b0 - 0.15 - 0.22 < a1 + 0.15


class Crowded(Exception):
    pass


def assemble(name, rows, ports, x_gap=GAP):
    """Place rows bottom up, and split a channel's tracks by side wherever its stubs cannot pass."""
    split = set()
    while True:
        try:
            return place(name, rows, ports, x_gap, split)
        except Crowded as crowded:
            channel = crowded.args[0]
            if channel in split:
                raise SystemExit(f"{name}: no room for a stub in channel {channel}")
            split.add(channel)


def place(name, rows, ports, x_gap, split):
    """Place rows bottom up, give each channel one track a net, and join each net's tracks on a spine."""
    top = gdstk.Cell(name)
    placed = []
    for parts, tie in rows:
        x = 0.0
        items = []
        for part in parts:
            (x0, y0), (x1, y1) = part.bbox()
            items.append((part, x - x0))
            x += x1 - x0 + x_gap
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

    # rows and channels; stubs from below land on the lower tracks, stubs from above on the upper ones
    y = 0.0
    channels = []
    row_origin = []

    def sides(items, side):
        return sorted({net for part, _ in items for net, pin_side, _, _ in part.pins if pin_side == side})

    for index, items in enumerate(placed):
        lower = sides(placed[index - 1], "up") if index > 0 else []
        upper = sides(items, "down")
        if index not in split:
            lower, upper = sorted(set(lower) | set(upper)), []
        channels.append((y, lower, upper))
        y += 2 * MARGIN + (len(lower) + len(upper)) * TRACK
        bottom = min(part.bbox()[0][1] for part, _ in items)
        height = max(part.bbox()[1][1] for part, _ in items) - bottom
        row_origin.append(y - bottom)
        y += height
    channels.append((y, sides(placed[-1], "up"), []))

    def track(channel, net, side):
        base, lower, upper = channels[channel]
        slot = lower.index(net) if side == "up" or channel not in split else len(lower) + upper.index(net)
        return snap(base + MARGIN + TRACK / 2 + slot * TRACK)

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
                choices = [Stub(net, snap(sx + dx), snap(sy + row_origin[index]), channel) for sx, sy in spots]
                for stub in choices:
                    stub.via = via
                for stub in choices:
                    stub.track_y = track(channel, net, side)
                for stub in choices:
                    stub.channel = channel
                stubs.append(choices)
        if wells:
            left = min(w[0] for w in wells)
            right = max(w[2] for w in wells)
            low = min(w[1] for w in wells)
            high = max(w[3] for w in wells)
            box(top, NWELL, left, low, right, high)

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
    all_nets = sorted({stub.net for stub in chosen})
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
        box(top, PIN[M2], spine[net] - WIRE / 2, ly - 0.3, spine[net] + WIRE / 2, ly + 0.3)
        top.add(gdstk.Label(port, (spine[net], ly), layer=PIN[M2][0], texttype=PIN[M2][1]))
    return top


# cells

def ref():
    size = {
        "xm1": (1.25, 4.0, 52), "xm2": (1.25, 4.0, 52),
        "xc1": (1.25, 1.0, 52), "xc2": (1.25, 1.0, 52),
        "xn1": (0.5, 40.0, 4), "xn2": (0.5, 40.0, 4), "xk": (0.5, 40.0, 1),
        "xpdb": (0.15, 4.0, 1), "xpdc": (0.15, 4.0, 1), "xpdl": (0.15, 10.0, 1),
        "xrhigh": (1.0, 102.0), "xrsil": (0.5, 9200.0),
    }
    block = 13
    w, l, m = size["xm1"]
    wc, lc, mc = size["xc1"]
    assert m % block == 0 and size["xm2"] == size["xm1"] and size["xc2"] == size["xc1"]

    # common centroid of the pmos pair: xm1 and xc1 blocks where the rows and columns average to the centre
    rows = 10
    ones = {(1, 0), (8, 1), (4, 1), (5, 0)}
    assert len(ones) * block == m and rows * 2 - len(ones) == 4 * m // block
    layout_rows = []

    # nmos mirror and clamps
    wn, ln, mn = size["xn1"]
    layout_rows.append(([mos("xn1a", "nmos", wn, ln, ("la", "la", "vss"), mn)], ("ptap1", "vss")))
    layout_rows.append(([mos("xn2", "nmos", wn, ln, ("na", "lb", "vss"), size["xn2"][2])], ("ptap1", "vss")))
    layout_rows.append(([mos("xn1b", "nmos", wn, ln, ("la", "la", "vss"), mn)], ("ptap1", "vss")))
    wk, lk, _ = size["xk"]
    wp, lp, _ = size["xpdl"]
    layout_rows.append(([mos("xk1a", "nmos", wk, lk, ("nc", "nc", "la")),
                        mos("xk1b", "nmos", wk, lk, ("nc", "nc", "la")),
                        mos("xk2", "nmos", wk, lk, ("pc", "nc", "na")),
                        mos("xpdla", "nmos", wp, lp, ("la", "pd", "vss")),
                        mos("xpdlb", "nmos", wp, lp, ("la", "pd", "vss"))], ("ptap1", "vss")))

    # pmos pair and cascodes
    count = {1: 0, 2: 0}
    for row in range(rows):
        parts = [dummy(f"xdm{row}l", "pmos", w, l, "vdd")]
        cascodes = [dummy(f"xdc{row}l", "pmos", wc, lc, "vdd")]
        for column in range(2):
            side = 1 if (row, column) in ones else 2
            count[side] += 1
            if side == 1:
                parts.append(mos(f"xm1_{count[1]}", "pmos", w, l, ("pb", "pb", "vdd"), block))
                cascodes.append(mos(f"xc1_{count[1]}", "pmos", wc, lc, ("pc", "pc", "pb"), block))
            else:
                parts.append(mos(f"xm2_{count[2]}", "pmos", w, l, ("d2", "pb", "rtop"), block))
                cascodes.append(mos(f"xc2_{count[2]}", "pmos", wc, lc, ("nc", "pc", "d2"), block))
        parts.append(dummy(f"xdm{row}r", "pmos", w, l, "vdd"))
        cascodes.append(dummy(f"xdc{row}r", "pmos", wc, lc, "vdd"))
        layout_rows.append((parts + cascodes, ("ntap1", "vdd")))

    # power-down clamps of pb and pc
    wd, ld, _ = size["xpdb"]
    layout_rows.append(([mos("xpdb", "pmos", wd, ld, ("pb", "pdb", "vdd")),
                        mos("xpdc", "pmos", wd, ld, ("pc", "pdb", "vdd"))], ("ntap1", "vdd")))

    # r_ref
    wh, lh = size["xrhigh"]
    ws, ls = size["xrsil"]
    layout_rows.append(([serpentine("xrhigh", "rhigh", wh, lh / 2, 2, wh + 1.0, ("vdd", "rmid"), "vss"),
                        serpentine("xrsil", "rsil", ws, ls / 200, 200, ws + 0.3, ("rmid", "rtop"), "vss")], None))

    return assemble("ref", layout_rows, ["VDD", "VSS", "PD", "PDB", "PB", "PC", "LA", "LB"])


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

    def n(name, nets):
        return mos(name, "nmos", *size[name.rstrip("1234") if name.startswith("xmrs") else name], nets)

    def p(name, nets):
        key = name[:4] if name[:4] in ("xmru", "xmrc") else name
        return mos(name, "pmos", *size[key], nets)

    rows = []

    # level detector sink, four fingers in series on la
    rows.append(([n("xmrs1", ("sense", "la", "sk1")), n("xmrs2", ("sk1", "la", "sk2"))], ("ptap1", "vss")))
    rows.append(([n("xmrs3", ("sk2", "la", "sk3")), n("xmrs4", ("sk3", "la", "vss"))], ("ptap1", "vss")))

    # small nmos
    rows.append(([n("xmkr", ("kickb", "pd", "la")), n("xmpr", ("primed", "pd", "la")),
                  n("xmrd", ("sense", "pd", "la")), n("xmrk", ("sense", "armed", "la")),
                  n("xmkin", ("kick", "kickb", "vss")), n("xman", ("armed", "primed", "vss")),
                  n("xmi1n", ("senseb", "sense", "vss")), n("xmo1n", ("alive", "senseb", "vss")),
                  n("xmo2n", ("alive", "pd", "vss"))], ("ptap1", "vss")))

    # replica units and the kick release
    rows.append(([p(f"xmru{i}", ("ru", "pb", "vdd")) for i in range(1, 6)] +
                 [p("xmkoff", ("kickb", "pb", "vdd"))], ("ntap1", "vdd")))
    rows.append(([p(f"xmrc{i}", ("sense", "pc", "ru")) for i in range(1, 6)] +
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

    return assemble("startup", rows, ["VDD", "VSS", "PD", "PDB", "PB", "PC", "LA", "ALIVE"])


def rx():
    size = {
        "xd": (0.3, 20.0), "xcd": (2.0, 1.0), "xo": (0.3, 20.0), "xco": (2.0, 1.0),
        "xtap": (1.0, 0.5), "xdump": (0.3, 0.5),
        "xbu": (0.3, 9.8, 15), "xbs": (0.3, 0.5), "xbp": (0.15, 20.0, 15),
        "xbn": (0.15, 0.13), "xbc": (0.15, 0.13),
        "xpdn": (0.15, 0.13), "xpdp": (0.3, 1.0), "xclamp": (0.3, 1.0),
    }
    units = 5

    def p(name, key, nets, fingers=1):
        return mos(name, "pmos", *size[key][:2], nets, fingers)

    def n(name, key, nets, fingers=1):
        return mos(name, "nmos", *size[key][:2], nets, fingers)

    rows = []

    # pixel copies, split over two rows
    wb, lb, mb = size["xbp"]
    half = (mb + 1) // 2
    rows.append(([n("xbp_a", "xbp", ("copy", "tap", "vss"), half)], ("ptap1", "vss")))
    rows.append(([n("xbp_b", "xbp", ("copy", "tap", "vss"), mb - half)], ("ptap1", "vss")))

    # copy switch and line clamp driver
    rows.append(([n("xbn0", "xbn", ("tap", "boost", "bn0")), n("xbn1", "xbn", ("bn0", "boost", "bn1")),
                  n("xbn2", "xbn", ("bn1", "boost", "bn")), n("xbc", "xbc", ("bn", "clampb", "copy")),
                  n("xpdn", "xpdn", ("pdb", "pd", "vss"))], ("ptap1", "vss")))

    # column diode and output unit, each unit's two fingers mirrored about the middle
    order = [f"xd{i}" for i in range(units)] + ["xo"]
    drain = {f"xd{i}": f"sd{i}" for i in range(units)}
    drain["xo"] = "so"
    for row, suffix, names in ((0, "a", order), (1, "b", order[::-1])):
        parts = [dummy(f"xdd{row}l", "pmos", *size["xd"], "vdd")]
        parts += [p(name + suffix, name[:2], (drain[name], "line", "vdd")) for name in names]
        parts.append(dummy(f"xdd{row}r", "pmos", *size["xd"], "vdd"))
        rows.append((parts, ("ntap1", "vdd")))

    # cascodes, tap clamp and line clamp
    rows.append(([p(f"xcd{i}", "xcd", ("line", "pc", f"sd{i}")) for i in range(units)] +
                 [p("xco", "xco", ("x", "pc", "so")), p("xtap", "xtap", ("tap", "clamp", "x")),
                  p("xdump", "xdump", ("vss", "clampb", "x")), p("xbs", "xbs", ("copy", "boostb", "xb")),
                  p("xpdp", "xpdp", ("pdb", "pd", "vdd")), p("xclamp", "xclamp", ("line", "pdb", "vdd"))],
                 ("ntap1", "vdd")))

    # boost units beside the diode
    wu, lu, mu = size["xbu"]
    half = (mu + 1) // 2
    rows.append(([p("xbu_a", "xbu", ("xb", "line", "vdd"), half),
                  p("xbu_b", "xbu", ("xb", "line", "vdd"), mu - half)], ("ntap1", "vdd")))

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
