import re
from dataclasses import dataclass

from .delay import ModelError

RAILS = {"vdd", "vss", "0"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    area: float

    @property
    def channel(self):
        return {self.drain, self.source} - RAILS


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ModelError(f"{text} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subcircuits(text):
    """{name: (ports, [Transistor])} of every .subckt, names and nets in lower case."""
    found, current = {}, None
    lines = re.sub(r"\n\+", " ", text).split("\n")
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x") and len(words) > 5 and "mos" in words[5].lower():
            found[current][1].append(transistor(words))
    return found


def transistor(words):
    size = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if "w" not in size or "l" not in size:
        raise ModelError(f"{words[0]} has no w or l")
    area = number(size["w"]) * number(size["l"]) * number(size.get("m", "1")) * 1e12
    drain, gate, source = (word.lower() for word in words[1:4])
    return Transistor(words[0].lower(), drain, gate, source, words[5].lower(), area)


def cell(cells, name):
    if name not in cells:
        raise ModelError(f"the netlist holds no subcircuit {name}")
    return cells[name]


def strings(devices, gate, kind=""):
    """Devices on one gate net, grouped into series-parallel strings by their channel nets."""
    chosen = [device for device in devices if device.gate == gate and kind in device.model]
    groups = []
    for device in chosen:
        joined = [group for group in groups if any(device.channel & other.channel for other in group)]
        merged = [device] + [member for group in joined for member in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def nets(group):
    return set().union(*(device.channel for device in group))


def area(group):
    return sum(device.area for device in group)


def hops(devices, start, goal):
    """Fewest channels between two nets, never through a rail."""
    seen, front, count = {start}, {start}, 0
    while front:
        if goal in front:
            return count
        front = {net for device in devices for net in device.channel if device.channel & front} - seen
        seen |= front
        count += 1
    return None


def mirror(devices, gate, output, kind=""):
    """Input and output gate areas of a mirror on the gate net. Input strings reach the gate net through
    their own cascode or directly; the output string is the other one nearest the output net."""
    groups = strings(devices, gate, kind)
    inputs = [group for group in groups if hops(devices, gate, next(iter(nets(group)))) in (0, 1)]
    others = [(hops(devices, next(iter(nets(group))), output), group) for group in groups if not any(group is one for one in inputs)]
    others = [(count, group) for count, group in others if count is not None]
    if not inputs or not others:
        raise ModelError(f"no mirror on {gate} with an input string and an output string toward {output}")
    nearest = min(count for count, _ in others)
    outputs = [group for count, group in others if count == nearest]
    if len(outputs) > 1:
        raise ModelError(f"{len(outputs)} strings on {gate} are equally near {output}")
    return sum(area(group) for group in inputs), area(outputs[0])


def replica_pixel(cells):
    """Pixel device, column diode and sink of the replica: unit area, diode area, sink area."""
    ports, devices = cell(cells, "rdly")
    tap = ports[2]
    groups = strings(devices, tap, "nmos")
    diode = [group for group in groups if tap in nets(group)]
    sink = [group for group in groups if tap not in nets(group)]
    if len(diode) != 1 or len(sink) != 1:
        raise ModelError(f"rdly has {len(diode)} column diodes and {len(sink)} sinks on {tap}, not one of each")
    units = {device.area for device in sink[0]}
    if len(units) != 1:
        raise ModelError("the replica sink is not made of one pixel device")
    return units.pop(), area(diode[0]), area(sink[0])


def trigger_pairs(cells):
    """PMOS sense and reference areas and NMOS diode and sink areas of the trigger."""
    ports, devices = cell(cells, "cist")
    vc, vbot = ports[2], ports[3]
    sense = strings(devices, vc, "pmos")
    reference = strings(devices, vbot, "pmos")
    if len(sense) != 1 or len(reference) != 1:
        raise ModelError("cist needs one sense string on VC and one reference string on VBOT")
    gates = {device.gate for device in devices if "nmos" in device.model and device.gate in nets(reference[0])}
    if len(gates) != 1:
        raise ModelError("the reference string of cist feeds no single NMOS diode")
    diode_gate = gates.pop()
    sinks = strings(devices, diode_gate, "nmos")
    diode = [group for group in sinks if diode_gate in nets(group)]
    sink = [group for group in sinks if nets(group) & nets(sense[0])]
    if len(diode) != 1 or len(sink) != 1:
        raise ModelError(f"cist needs one diode and one sink on {diode_gate}")
    return area(sense[0]), area(reference[0]), area(diode[0]), area(sink[0])
