import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

HEADER = "Index   v-sweep         current\n" + "-" * 80 + "\n"


def table_text(values, scale_length):
    # ngspice prints the vector against the sweep's longer scale, with a header again on each page
    lines = []
    for index in range(scale_length):
        if index % 55 == 0:
            lines.append(HEADER)
        value = f"{values[index]:.10e}" if index < len(values) else ""
        lines.append(f"{index}\t{32 - index / 32:.10e}\t{value}\t\n")
    return "".join(lines)


def test_dnl_known_answer():
    steps = plots.dnl(np.array([[0.0, 1.0, 3.0, 4.0]]))
    assert steps == pytest.approx(np.array([[-0.25, 0.5, -0.25]]))


def test_dnl_keeps_each_channel_in_both_orders():
    flat = np.arange(32) * 62.5e-12
    bent = flat.copy()
    bent[16:] += 0.4 * 62.5e-12
    first = plots.dnl(np.array([bent, flat]))
    second = plots.dnl(np.array([flat, bent]))
    assert first[0] == pytest.approx(second[1])
    assert np.max(np.abs(first[1])) < 1e-9
    lsb = bent[-1] / 31
    assert first[0, 15] == pytest.approx((bent[16] - bent[15]) / lsb - 1)
    assert 0.35 < first[0, 15] < 0.45


def test_dnl_rejects_falling_channel():
    with pytest.raises(plots.PlotError):
        plots.dnl(np.array([np.arange(32.0), 31.0 - np.arange(32.0)]))


def test_taps_reads_the_bench_table(tmp_path):
    values = np.arange(128) * 1e-12 + 5e-13
    path = tmp_path / "dnl_taps.txt"
    path.write_text(table_text(values, 1217))
    table = plots.taps(path)
    assert table.shape == (4, 32)
    assert table[1, 5] == pytest.approx(values[37])
    assert table[3, 31] == pytest.approx(values[127])


def test_short_table_fails():
    with pytest.raises(plots.PlotError, match="40 tap values"):
        plots.taps(CASES / "dnl_taps_short.txt")


def test_garbled_table_fails():
    with pytest.raises(plots.PlotError, match="unexpected row '70"):
        plots.taps(CASES / "dnl_taps_garbled.txt")


def test_value_missing_inside_table_fails(tmp_path):
    values = np.arange(128) * 1e-12
    text = table_text(values, 1217).replace(f"\t{values[50]:.10e}\t", "\t\t")
    path = tmp_path / "dnl_taps.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="unexpected row '51"):
        plots.taps(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.taps(tmp_path / "dnl_taps.txt")


def test_temperature_of_a_sweep_point():
    assert plots.temperature("tt temp=70.0") == 70.0
    with pytest.raises(plots.PlotError):
        plots.temperature("tt")
