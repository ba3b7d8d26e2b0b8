#!/usr/bin/env python3
"""Delay model of the replica pixel, fed by its own block simulations and compared with the replica chain."""

import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import delay, netlist, spice  # noqa: E402
from model.delay import ModelError  # noqa: E402

DECKS = ROOT / "benches/model"
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3
RESET_END = 340e-6
NOISE_LOW = 10.0
NOISE_HIGH = 100e6
TRIANGLE = 20e-6
SECOND_START = 1.5


class Bench:
    def __init__(self, work, header, cells):
        self.work, self.header, self.cells = work, header, cells
        self.seconds = 0.0

    def run(self, name, template, fields, figures):
        text = (DECKS / template).read_text()
        fields = {"HEADER": self.header, "NETLIST": self.cells, "ROOT": ROOT, "MEASURES": "", **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        if "@" in text.split(".end\n")[0].replace("$&", ""):
            raise ModelError(f"deck {name} has a field left unfilled")
        deck = self.work / f"{name}.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, capture_output=True, text=True, timeout=3600)
        log = done.stdout + done.stderr
        (self.work / f"{name}.log").write_text(log)
        seconds = spice.analysis_time(log)
        if seconds is not None:
            self.seconds += seconds
            print(f"{name}: Total analysis time (seconds) = {seconds:.2f}")
        if done.returncode != 0:
            raise ModelError(f"ngspice stopped on deck {name} with code {done.returncode}, see {name}.log")
        try:
            return spice.figures(log, figures)
        except ModelError as error:
            raise ModelError(f"deck {name}: {error}") from None


def echo(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def bias_measures():
    probes = {"i_x": "i(vtap)", "v_top": "v(vtop)", "v_bot": "v(vbot)", "v_rail": "v(vdd)", "pb": "v(pb)", "pc": "v(pc)",
              "la": "v(la)", "dx": "v(dx)", "lxr": "v(lxr)", "tap": "v(tap)"}
    lines = [f"meas tran {name} avg {probe} from=330u to={RESET_END}" for name, probe in probes.items()]
    return probes, "\n".join(lines) + "\n" + echo(probes)


def triangle(bias):
    """Down and up ramps over the upper part of the swing. Their charges differ by 2 C dV and add to twice the
    charge that the node loses, which cancels the sink and any leakage from the capacitance."""
    low = bias["v_bot"] + 0.2 * (bias["v_top"] - bias["v_bot"])
    start, down, up = 5e-6, 5e-6 + TRIANGLE, 5e-6 + 2 * TRIANGLE
    ramp = f"0 {bias['v_top']} {start} {bias['v_top']} {down} {low} {up} {bias['v_top']} {up + 5e-6} {bias['v_top']}"
    measures = f"""meas tran q_down integ i(vvc) from={start} to={down}
meas tran q_up integ i(vvc) from={down} to={up}
meas tran out_high max v(out) from=0 to={up}
{echo(["q_down", "q_up", "out_high"])}
dc itap {bias['i_x']} {2 * bias['i_x']} {bias['i_x']}
let tap_step = v(tap)[1] - v(tap)[0]
{echo(["tap_step"])}"""
    return ramp, up + 5e-6, bias["v_top"] - low, measures


def latency_ramp(bias, slope):
    """The node discharged at the replica's own rate through V_BOT, and the trigger's output timed from the crossing."""
    start, swing = 5e-6, bias["v_top"] - bias["v_bot"]
    above, below = bias["v_bot"] + 0.3 * swing, bias["v_bot"] - 0.5 * swing
    end = start + (above - below) / slope
    ramp = f"0 {above} {start} {above} {end} {below}"
    measures = f"""meas tran crossing when v(vc)={bias['v_bot']} fall=1
meas tran trip when v(out)={bias['v_rail'] / 2} rise=1
let latency = trip - crossing
{echo(["latency"])}"""
    return ramp, end, measures


def nodeset(bias):
    nets = ("pb", "pc", "la", "dx", "lxr", "tap")
    return " ".join([f"v({net})={bias[net]}" for net in nets] + [f"v(vtop)={bias['v_top']}", f"v(vbot)={bias['v_bot']}", f"v(vdd)={bias['v_rail']}"])


def mismatch(cells, slope_p, slope_n, temp):
    """Relative delay sigma of one pixel against the row: its sink, its column group's tap and its trigger."""
    unit, column, _ = netlist.replica_pixel(cells)
    pixel = delay.weak_inversion_spread(delay.pelgrom_sigma(AVT_NMOS, unit, column), slope_n, temp)
    rx_ports, rx_devices = netlist.cell(cells, "rx")
    rx_in, rx_out = netlist.mirror(rx_devices, rx_ports[2], rx_ports[-1], "pmos")
    dist_ports, dist_devices = netlist.cell(cells, "dist")
    _, line = netlist.mirror(dist_devices, dist_ports[2], dist_ports[6], "nmos")
    tap = math.hypot(delay.weak_inversion_spread(delay.pelgrom_sigma(AVT_PMOS, rx_in, rx_out), slope_p, temp),
                     delay.weak_inversion_spread(delay.pelgrom_sigma(AVT_NMOS, line), slope_n, temp))
    sense, reference, diode, sink = netlist.trigger_pairs(cells)
    trip_pmos = delay.pelgrom_sigma(AVT_PMOS, sense, reference)
    trip_nmos = slope_p / slope_n * delay.pelgrom_sigma(AVT_NMOS, diode, sink)
    return pixel, tap, math.hypot(trip_pmos, trip_nmos)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        header, cells_file, temp = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; run the bench through signoff") from None
    cells = netlist.subcircuits(pathlib.Path(cells_file).read_text())
    bench = Bench(work, header, cells_file)

    # operating point from the zero state
    probes, measures = bias_measures()
    bias = bench.run("bias", "bias.sp", {"STOP": RESET_END, "STEP": "200n", "MEASURES": measures}, list(probes))
    swing = bias["v_top"] - bias["v_bot"]
    slope_p = delay.slope_factor(swing, temp)

    # replica node and trigger
    ramp, stop, step, measures = triangle(bias)
    node = bench.run("node", "node.sp", {**fields(bias), "RAMP": ramp, "STOP": stop, "STEP": "50n", "MEASURES": measures},
                     ["q_down", "q_up", "out_high", "tap_step"])
    if node["out_high"] > bias["v_rail"] / 2:
        raise ModelError("the trigger tripped while the node stayed above V_BOT")
    capacitance, discharge = delay.node_from_ramps(node["q_down"], node["q_up"], step, TRIANGLE)
    slope_n = delay.diode_slope(node["tap_step"], temp)
    ramp, stop, measures = latency_ramp(bias, discharge / capacitance)
    trip = bench.run("latency", "node.sp", {**fields(bias), "RAMP": ramp, "STOP": stop, "STEP": "20n", "MEASURES": measures},
                     ["latency"])
    replica = delay.Replica(capacitance, swing, bias["i_x"], discharge, trip["latency"])

    # noise, an estimate from .noise
    noise_fields = {"V_MID": bias["v_bot"] + swing / 2, "NODESET": nodeset(bias), "F_LOW": NOISE_LOW, "F_HIGH": NOISE_HIGH,
                    "SINK": "sink.dat", "SWING": "swing.dat"}
    quiet = bench.run("noise", "noise.sp", noise_fields, ["noise_i_x"])
    if abs(quiet["noise_i_x"] / bias["i_x"] - 1) > 0.03:
        raise ModelError(f"the noise run's operating point carries {quiet['noise_i_x'] * 1e9:.3f} nA, not the {bias['i_x'] * 1e9:.3f} nA of the bias run")
    sink_f, sink_density = spice.spectrum((work / "sink.dat").read_text())
    swing_f, swing_density = spice.spectrum((work / "swing.dat").read_text())
    charge = delay.charge_noise(sink_f, [value * 1e-9 for value in sink_density], replica.ramp_time)
    trip_band = 1 / (2 * max(abs(replica.latency), 1e-6))
    voltage = math.hypot(delay.band_noise(swing_f, swing_density, trip_band), delay.reset_noise(replica.capacitance, temp))
    jitter = delay.jitter(replica, charge, voltage)

    # spread and hits over a row
    pixel, tap, trip_offset = mismatch(cells, slope_p, slope_n, temp)
    spread = delay.row_spread(pixel, tap, trip_offset / swing)
    hits = delay.hit_fraction(spread, spread, jitter)

    # the transistors
    chain = bench.run("chain", "chain.sp", chain_fields(replica.delay), ["chain_delay", "chain_repeat"])
    if chain["chain_delay"] > SECOND_START * replica.delay:
        raise ModelError(f"the first delay of the chain, {chain['chain_delay'] * 1e6:.2f} us, ran into the second start pulse")
    errors = [delay.error_pct(replica.delay, chain[name]) for name in ("chain_delay", "chain_repeat")]
    error = delay.worst(errors)

    report = [
        ("tap_na", bias["i_x"] * 1e9), ("discharge_na", replica.discharge_current * 1e9),
        ("offset_pct", 100 * replica.offset_current / replica.tap_current), ("swing_mv", swing * 1e3),
        ("slope_pmos", slope_p), ("slope_nmos", slope_n), ("node_pf", replica.capacitance * 1e12),
        ("latency_us", replica.latency * 1e6), ("model_us", replica.delay * 1e6), ("transistor_us", chain["chain_delay"] * 1e6),
        ("transistor_repeat_us", chain["chain_repeat"] * 1e6), ("first_error_pct", errors[0]), ("repeat_error_pct", errors[1]),
        ("delay_error_pct", error), ("pixel_pct", 100 * pixel), ("tap_pct", 100 * tap),
        ("trip_pct", 100 * trip_offset / swing), ("spread_pct", 100 * spread), ("hit_fraction", hits),
        ("jitter_charge_pct", 100 * charge / (replica.discharge_current * replica.ramp_time)),
        ("jitter_voltage_pct", 100 * voltage / swing), ("jitter_pct", 100 * jitter)]
    print("figures from the model and its own block runs; jitter is an estimate from .noise, since ngspice devices are silent in transient")
    for name, value in report:
        print(f"{name} = {value:.6g}")
    print(f"model: Total analysis time (seconds) = {bench.seconds:.2f}")
    return 0


def chain_fields(predicted):
    """Start pulses placed by the model's own delay, and a stop once the second delay has ended."""
    second = RESET_END + SECOND_START * predicted
    edge = 5e-9
    return {"SECOND": second, "SECOND_LOW": second + edge, "SECOND_END": second + 10e-6, "SECOND_HIGH": second + 10e-6 + edge,
            "SECOND_TRIG": second + 5e-6, "SECOND_TARG": second + 11e-6, "SECOND_CHECK": second + 15e-6, "OUT_HIGH": 0.8 * float(os.environ["SIGNOFF_VDD"]),
            "STOP": second + 10e-6 + 2 * predicted + 20e-6}


def fields(bias):
    return {"V_RAIL": bias["v_rail"], "PB": bias["pb"], "PC": bias["pc"], "V_TOP": bias["v_top"], "V_BOT": bias["v_bot"],
            "I_X": bias["i_x"]}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
