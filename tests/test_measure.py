import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_dnl_known_answer():
    codes = np.arange(32)
    current = codes * 62.5e-12
    current[16:] += 0.4 * 62.5e-12
    table = np.column_stack([current, codes * 62.5e-12, codes * 62.5e-12, codes * 62.5e-12])
    worst = measure.worst_dnl(codes, table)
    lsb = current[-1] / 31
    assert worst == pytest.approx(abs((current[16] - current[15]) / lsb - 1), rel=1e-9)
    assert 0.35 < worst < 0.45


def test_dnl_picks_worst_channel_in_both_orders():
    codes = np.arange(32)
    good = codes * 1.0
    bad = codes * 1.0
    bad[10:] += 0.3
    worse = codes * 1.0
    worse[20:] += 0.6
    first = measure.worst_dnl(codes, np.column_stack([bad, worse, good, good]))
    second = measure.worst_dnl(codes, np.column_stack([worse, bad, good, good]))
    assert first == second
    assert first == pytest.approx(measure.worst_dnl(codes, np.column_stack([worse] * 4)))
    assert first > measure.worst_dnl(codes, np.column_stack([bad] * 4))


def test_dnl_catches_non_monotonic_step():
    codes = np.arange(32)
    current = codes * 1.0
    current[16] = current[15] - 0.1
    assert measure.worst_dnl(codes, np.column_stack([current] * 4)) > 1.0


def test_dnl_rejects_missing_code_and_reversed_scale():
    with pytest.raises(measure.MeasureError):
        measure.worst_dnl(np.arange(31), np.ones((31, 4)))
    codes = np.arange(32)
    with pytest.raises(measure.MeasureError):
        measure.worst_dnl(codes, np.column_stack([31.0 - codes] * 4))


def test_tap_deviation_sign_and_scale():
    assert measure.tap_deviation(1.02e-9, 0.98e-9) == pytest.approx(100 * 0.04 / (math.sqrt(2) * 1.0))
    assert measure.tap_deviation(0.98e-9, 1.02e-9) == pytest.approx(-100 * 0.04 / math.sqrt(2))
    with pytest.raises(measure.MeasureError):
        measure.tap_deviation(0.0, 0.0)


WINDOW = 100e-6


def test_settle_known_answer():
    time = np.linspace(0, 400e-6, 4001)
    tau = 30e-6
    signal = 1e-9 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    settle = measure.settle_time(time, signal, 10e-6, window=WINDOW)
    assert settle == pytest.approx(tau * math.log(1 / 0.05), rel=0.01)


def test_settle_from_above_and_never():
    time = np.linspace(0, 400e-6, 4001)
    signal = 1e-9 * (1 + 15 * np.exp(-time / 20e-6))
    assert measure.settle_time(time, signal, 0.0, window=WINDOW) == pytest.approx(20e-6 * math.log(15 / 0.05), rel=0.01)
    ramp = np.linspace(0, 1, 4001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, ramp[::-1] + 0.0, 0.0, window=WINDOW)


def slow_tail(time, event=0.0):
    """A column current 50% low at the event, recovering with a 300 us time constant."""
    return 1e-9 * (1 - 0.5 * np.exp(-np.clip(time - event, 0, None) / 300e-6))


def test_slow_tail_fails_on_an_unsettled_record_end():
    time = np.linspace(0, 300e-6, 3001)
    signal = slow_tail(time)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(time, signal, 0.0, window=measure.flat_window(16))


def test_slow_tail_fails_against_a_given_final_value():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(measure.MeasureError, match="outside 5%"):
        measure.settle_time(time, slow_tail(time), 0.0, final=1e-9)


def test_slow_tail_settles_once_the_record_is_long_enough():
    time = np.linspace(0, 3e-3, 30001)
    settle = measure.settle_time(time, slow_tail(time), 0.0, final=1e-9)
    assert settle == pytest.approx(300e-6 * math.log(0.5 / 0.05), rel=0.01)


def test_given_final_value_known_answer():
    time = np.linspace(0, 400e-6, 4001)
    tau = 30e-6
    signal = 1e-9 * (1 - np.exp(-time / tau))
    settle = measure.settle_time(time, signal, 0.0, final=1.02e-9)
    assert settle == pytest.approx(tau * math.log(1 / (1 - 1.02 * 0.95)), rel=0.01)
    assert settle > measure.settle_time(time, signal, 0.0, window=WINDOW)


def test_given_final_value_from_below_the_record():
    time = np.linspace(0, 400e-6, 4001)
    signal = 1e-9 * (1 + 15 * np.exp(-time / 20e-6))
    settle = measure.settle_time(time, signal, 0.0, final=0.98e-9)
    assert settle == pytest.approx(20e-6 * math.log(15 / (0.98 * 1.05 - 1)), rel=0.01)


def test_flat_window_scales_with_code():
    assert measure.flat_window(16) == pytest.approx(100e-6)
    assert measure.flat_window(1) == pytest.approx(1.6e-3)
    assert measure.flat_window(31) == pytest.approx(100e-6 * 16 / 31)
    with pytest.raises(measure.MeasureError):
        measure.flat_window(0)


def test_settle_needs_a_final_value_or_a_window():
    time = np.linspace(0, 400e-6, 401)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.ones_like(time), 0.0)


def test_record_shorter_than_its_window_fails():
    time = np.linspace(0, 400e-6, 401)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.settle_time(time, np.ones_like(time), 0.0, window=measure.flat_window(1))


def test_crossing_edges():
    time = np.linspace(0, 10, 11)
    pulse = np.array([0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0], dtype=float)
    assert measure.crossing(time, pulse, 0.5, rising=True) == pytest.approx(2.5)
    assert measure.crossing(time, pulse, 0.5, rising=False) == pytest.approx(6.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, pulse, 0.5, rising=True, after=4)


def test_settle_report_worst_column_in_both_orders(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    ready = np.where(time > 290e-6, 1.2, 0.0)
    fast = 1e-9 * (1 - np.exp(-time / 10e-6))
    slow = 1e-9 * (1 - np.exp(-time / 40e-6))
    for order in ([fast, slow], [slow, fast]):
        path = tmp_path / "settle.dat"
        np.savetxt(path, np.column_stack([time, ready, *order]))
        settle, margin = measure.settle_report(path, 0.0, 0.6, code=16)
        assert settle == pytest.approx(40 * math.log(20), rel=0.01)
        assert margin == pytest.approx(290.05 - settle, abs=0.2)


def test_settle_report_given_finals_in_both_orders(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    ready = np.where(time > 290e-6, 1.2, 0.0)
    first = 1e-9 * (1 - np.exp(-time / 20e-6))
    second = 2e-9 * (1 - np.exp(-time / 20e-6))
    path = tmp_path / "settle.dat"
    np.savetxt(path, np.column_stack([time, ready, first, second]))
    low = measure.settle_report(path, 0.0, 0.6, finals=[1e-9, 2.04e-9])
    high = measure.settle_report(path, 0.0, 0.6, finals=[1.02e-9, 2e-9])
    assert low[0] == pytest.approx(high[0], rel=1e-6)
    assert low[0] == pytest.approx(20 * math.log(1 / (1 - 1.02 * 0.95)), rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_report(path, 0.0, 0.6, finals=[1e-9])


def test_settle_report_fails_on_a_slow_tail(tmp_path):
    time = np.linspace(0, 300e-6, 3001)
    ready = np.where(time > 290e-6, 1.2, 0.0)
    path = tmp_path / "settle.dat"
    np.savetxt(path, np.column_stack([time, ready, 1e-9 * np.ones_like(time), slow_tail(time)]))
    with pytest.raises(measure.MeasureError):
        measure.settle_report(path, 0.0, 0.6, code=16)
    with pytest.raises(measure.MeasureError):
        measure.settle_report(path, 0.0, 0.6, finals=[1e-9, 1e-9])


def test_ready_before_settling_gives_negative_margin(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    ready = np.where(time > 50e-6, 1.2, 0.0)
    slow = 1e-9 * (1 - np.exp(-time / 40e-6))
    path = tmp_path / "settle.dat"
    np.savetxt(path, np.column_stack([time, ready, slow]))
    settle, margin = measure.settle_report(path, 0.0, 0.6, code=16)
    assert margin < 0


def test_ready_before_the_ramp_end_counts_against_the_margin(tmp_path):
    time = np.linspace(0, 1.4e-3, 14001)
    ready = np.where(time > 0.9e-3, 1.2, 0.0)
    current = 1e-9 * (1 - np.exp(-np.maximum(time - 0.8e-3, 0) / 40e-6))
    path = tmp_path / "ramp.dat"
    np.savetxt(path, np.column_stack([time, ready, current]))
    settle, margin = measure.settle_report(path, 1e-3, 0.6, code=16)
    assert settle == pytest.approx(0.0, abs=1.0)
    assert margin == pytest.approx(-100.0, abs=1.0)


def test_wrdata_pairs_are_stripped(tmp_path):
    path = tmp_path / "pairs.dat"
    time = np.arange(5.0)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    assert np.array_equal(measure.strip_wrdata(path), np.column_stack([time, time * 2, time * 3]))


def test_command_line_known_file(capsys):
    assert measure.main(["match", str(CASES / "match_two_percent.dat")]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(100 * 0.02 / (math.sqrt(2) * 1.01e-9) * 1e-9, rel=1e-5)


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat"])
def test_command_line_fails_on_bad_input(name, capsys):
    assert measure.main(["dnl", str(CASES / name)]) == 1
    assert "measure:" in capsys.readouterr().err


def write_pairs(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_command_line_settle_with_given_finals(tmp_path, capsys):
    time = np.linspace(0, 400e-6, 4001)
    ready = np.where(time > 290e-6, 1.2, 0.0)
    column = 1e-9 * (1 - np.exp(-time / 20e-6))
    write_pairs(tmp_path / "wake.dat", time, ready, column, column)
    arguments = ["settle", str(tmp_path / "wake.dat"), "--start", "0", "--ready-level", "0.6"]
    assert measure.main(arguments + ["--final", str(CASES / "final_two_columns.dat")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["settle_us"]) == pytest.approx(20 * math.log(1 / (1 - 1.02 * 0.95)), rel=0.01)
    assert float(figures["ready_margin_us"]) == pytest.approx(290.05 - float(figures["settle_us"]), abs=0.2)


@pytest.mark.parametrize("final", ["missing.dat", "garbled.dat", "final_one_column.dat"])
def test_command_line_settle_fails_on_bad_finals(tmp_path, final, capsys):
    time = np.linspace(0, 400e-6, 4001)
    column = 1e-9 * (1 - np.exp(-time / 20e-6))
    write_pairs(tmp_path / "wake.dat", time, np.where(time > 290e-6, 1.2, 0.0), column, column)
    arguments = ["settle", str(tmp_path / "wake.dat"), "--start", "0", "--ready-level", "0.6"]
    assert measure.main(arguments + ["--final", str(CASES / final)]) == 1
    assert "measure:" in capsys.readouterr().err


def test_command_line_settle_needs_one_source_of_final_value(tmp_path, capsys):
    time = np.linspace(0, 400e-6, 4001)
    column = 1e-9 * (1 - np.exp(-time / 20e-6))
    write_pairs(tmp_path / "wake.dat", time, np.where(time > 290e-6, 1.2, 0.0), column)
    arguments = ["settle", str(tmp_path / "wake.dat"), "--start", "0", "--ready-level", "0.6"]
    assert measure.main(arguments) == 1
    assert measure.main(arguments + ["--code", "16", "--final", str(CASES / "final_one_column.dat")]) == 1
    assert measure.main(arguments + ["--code", "16"]) == 0


def test_command_line_settle_prints_no_figures_on_a_slow_tail(tmp_path, capsys):
    # the settling rows then get no value and fail, while the deck's own figures stand
    time = np.linspace(0, 300e-6, 3001)
    write_pairs(tmp_path / "ramp.dat", time, np.where(time > 290e-6, 1.2, 0.0), slow_tail(time))
    arguments = ["settle", str(tmp_path / "ramp.dat"), "--start", "0", "--ready-level", "0.6", "--code", "16"]
    assert measure.main(arguments) == 0
    out = capsys.readouterr()
    assert "settle_us" not in out.out and "ready_margin_us" not in out.out
    assert "not settled" in out.err


def test_cli_prints_settling_figures_for_a_settled_record(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 400e-6, 4001)
    ready = np.where(time > 290e-6, 1.2, 0.0)
    settled = 1e-9 * (1 - np.exp(-time / 20e-6))
    np.savetxt(tmp_path / "wake.dat", np.column_stack([time, ready, time, settled]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = measure.main(["settle", "wake.dat", "--start", "0", "--ready-level", "0.6", "--code", "16"])
    out = capsys.readouterr().out
    assert status == 0
    settle = float(out.split("settle_us = ")[1].split()[0])
    margin = float(out.split("ready_margin_us = ")[1].split()[0])
    assert settle == pytest.approx(20e-6 * np.log(20) * 1e6, rel=0.02)
    assert margin == pytest.approx(290 - settle, abs=1.0)


def test_cli_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "wake.dat", "--start", "0", "--ready-level", "0.6", "--code", "16"]) == 1
