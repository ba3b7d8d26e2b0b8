import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import delay, netlist, spice  # noqa: E402
from model.delay import ModelError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_thermal_voltage_and_slope_factor():
    assert delay.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    swing = 1.3 * delay.thermal_voltage(27) * math.log(16)
    assert delay.slope_factor(swing, 27) == pytest.approx(1.3)
    assert delay.slope_factor(swing, 70) < 1.3
    with pytest.raises(ModelError):
        delay.slope_factor(-swing, 27)


def test_replica_delay_known_answer():
    replica = delay.Replica(capacitance=1e-12, swing=0.1, tap_current=1e-9, discharge_current=1.02e-9, latency=5e-6)
    assert replica.ramp_time == pytest.approx(1e-12 * 0.1 / 1.02e-9)
    assert replica.delay == pytest.approx(98.039e-6 + 5e-6, rel=1e-4)
    assert replica.offset_current == pytest.approx(0.02e-9)
    slower = delay.Replica(capacitance=2e-12, swing=0.1, tap_current=1e-9, discharge_current=1.02e-9, latency=5e-6)
    assert slower.ramp_time == pytest.approx(2 * replica.ramp_time)


def test_replica_rejects_empty_parameters():
    with pytest.raises(ModelError):
        delay.Replica(capacitance=1e-12, swing=0.1, tap_current=1e-9, discharge_current=0.0, latency=5e-6)
    with pytest.raises(ModelError):
        delay.Replica(capacitance=1e-12, swing=-0.1, tap_current=1e-9, discharge_current=1e-9, latency=5e-6)
    with pytest.raises(ModelError):
        delay.Replica(capacitance=1e-12, swing=0.1, tap_current=1e-9, discharge_current=1e-9, latency=math.nan)


def test_node_from_ramps_known_answer_and_sign():
    capacitance, current, step, ramp = 1e-12, 1e-9, 0.1, 20e-6
    down = capacitance * step - current * ramp
    up = -(capacitance * step + current * ramp)
    assert delay.node_from_ramps(down, up, step, ramp) == pytest.approx((capacitance, current))
    with pytest.raises(ModelError):
        delay.node_from_ramps(up, down, step, ramp)


def test_diode_slope():
    step = 1.25 * delay.thermal_voltage(0) * math.log(2)
    assert delay.diode_slope(step, 0) == pytest.approx(1.25)
    with pytest.raises(ModelError):
        delay.diode_slope(-step, 0)


def test_error_is_relative_to_the_transistors_either_side():
    assert delay.error_pct(105e-6, 100e-6) == pytest.approx(5.0)
    assert delay.error_pct(95e-6, 100e-6) == pytest.approx(5.0)
    assert delay.error_pct(100e-6, 50e-6) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        delay.error_pct(100e-6, 0.0)


def test_worst_picks_the_largest_in_both_orders():
    assert delay.worst([1.2, 4.8]) == 4.8
    assert delay.worst([4.8, 1.2]) == 4.8
    assert delay.worst([0.3, 7.5, 2.0]) == delay.worst([7.5, 2.0, 0.3]) == 7.5
    with pytest.raises(ModelError):
        delay.worst([])
    with pytest.raises(ModelError):
        delay.worst([1.0, math.nan])


def test_mismatch_known_answers():
    assert delay.pelgrom_sigma(3.9e-3, 3.0, 48.0) == pytest.approx(3.9e-3 * math.sqrt(1 / 3 + 1 / 48))
    assert delay.pelgrom_sigma(2.2e-3, 4.0) == pytest.approx(1.1e-3)
    spread = delay.weak_inversion_spread(1e-3, 1.3, 27)
    assert spread == pytest.approx(1e-3 / (1.3 * 25.865e-3), rel=1e-4)
    assert delay.row_spread(0.03, 0.04, 0.0) == pytest.approx(0.05)
    with pytest.raises(ModelError):
        delay.pelgrom_sigma(3.9e-3, 3.0, 0.0)


def test_hit_fraction():
    assert delay.hit_fraction(0.07, 0.07) == pytest.approx(0.6827, abs=1e-4)
    assert delay.hit_fraction(0.07, 0.07, 0.07) == pytest.approx(math.erf(0.5), abs=1e-9)
    assert delay.hit_fraction(0.14, 0.07) == pytest.approx(0.9545, abs=1e-4)
    with pytest.raises(ModelError):
        delay.hit_fraction(0.07, 0.0)


def test_white_charge_noise_integrates_to_half_the_window():
    frequency = [10 ** (1 + k / 50) for k in range(351)]
    density = [1e-14] * len(frequency)
    window = 100e-6
    charge = delay.charge_noise(frequency, density, window)
    assert charge == pytest.approx(1e-14 * math.sqrt(window / 2), rel=0.03)
    assert delay.charge_noise(frequency, [2e-14] * len(frequency), window) == pytest.approx(2 * charge)


def test_band_and_reset_noise():
    frequency = [10.0, 100.0, 1e3, 1e4, 1e5]
    assert delay.band_noise(frequency, [1e-6] * 5, 1e4) == pytest.approx(1e-6 * math.sqrt(1e4 - 10))
    assert delay.reset_noise(1e-12, 27) == pytest.approx(64.4e-6, rel=1e-3)
    with pytest.raises(ModelError):
        delay.band_noise(frequency, [1e-6] * 5, 5.0)
    with pytest.raises(ModelError):
        delay.band_noise(list(reversed(frequency)), [1e-6] * 5, 1e4)
    with pytest.raises(ModelError):
        delay.band_noise(frequency, [1e-6, -1e-6, 1e-6, 1e-6, 1e-6], 1e4)


def test_jitter_adds_charge_and_voltage_terms():
    replica = delay.Replica(capacitance=1e-12, swing=0.1, tap_current=1e-9, discharge_current=1e-9, latency=0.0)
    assert delay.jitter(replica, 3e-17, 0.0) == pytest.approx(3e-4)
    assert delay.jitter(replica, 0.0, 4e-5) == pytest.approx(4e-4)
    assert delay.jitter(replica, 3e-17, 4e-5) == pytest.approx(5e-4)


def test_figures_reads_each_name_once():
    log = "i_x = 1.00317E-09\nv_top = 0.960346\nmeas i_x = 2 from= 3\n"
    assert spice.figures(log, ["i_x", "v_top"]) == {"i_x": pytest.approx(1.00317e-9), "v_top": pytest.approx(0.960346)}
    with pytest.raises(ModelError, match="printed no v_bot"):
        spice.figures(log, ["i_x", "v_bot"])
    with pytest.raises(ModelError, match="twice"):
        spice.figures(log + "i_x = 1e-9\n", ["i_x"])
    with pytest.raises(ModelError, match="not a number"):
        spice.figures("i_x = 1.0e-9,garbled\n", ["i_x"])
    with pytest.raises(ModelError):
        spice.figures("i_x = nan\n", ["i_x"])


def test_figures_fail_on_a_stalled_run():
    log = (CASES / "model_node_timestep.log").read_text()
    with pytest.raises(ModelError, match="Timestep too small"):
        spice.figures(log, ["q_down", "q_up", "out_high", "tap_step"])
    with pytest.raises(ModelError):
        spice.figures("chain_delay failed!\n", ["chain_delay"])


def test_spectrum_reads_two_columns_and_rejects_garbage():
    frequency, density = spice.spectrum(" 1.0e+01  2.0e-06 \n 1.0e+02  1.0e-06 \n")
    assert frequency == [10.0, 100.0] and density == [2e-6, 1e-6]
    with pytest.raises(ModelError):
        spice.spectrum((CASES / "model_noise_garbled.dat").read_text())
    with pytest.raises(ModelError):
        spice.spectrum("")
    with pytest.raises(ModelError):
        spice.spectrum("1 2 3\n4 5 6\n")


def test_analysis_time_takes_the_last():
    assert spice.analysis_time("Total analysis time (seconds) = 3.5\nTotal analysis time (seconds) = 9.25\n") == 9.25
    assert spice.analysis_time("no time here") is None


def test_netlist_areas_of_the_case_cells():
    cells = netlist.subcircuits((CASES / "model_cells.sp").read_text())
    assert netlist.replica_pixel(cells) == pytest.approx((3.0, 12.0, 3.0))
    ports, devices = cells["rx"]
    assert netlist.mirror(devices, ports[2], ports[-1], "pmos") == pytest.approx((12.0, 3.0))
    assert netlist.trigger_pairs(cells) == pytest.approx((3.0, 2.0, 4.8, 2.4))


def test_netlist_missing_or_ambiguous_parts_fail():
    cells = netlist.subcircuits((CASES / "model_cells.sp").read_text())
    with pytest.raises(ModelError):
        netlist.cell(cells, "dist")
    ports, devices = cells["rx"]
    with pytest.raises(ModelError):
        netlist.mirror(devices, "pb", ports[-1], "pmos")
    broken = (CASES / "model_cells.sp").read_text().replace("xms11 sink TAP VSS", "xms11 sink TAP c12")
    with pytest.raises(ModelError):
        netlist.replica_pixel(netlist.subcircuits(broken))
    with pytest.raises(ModelError):
        netlist.number("twenty")
