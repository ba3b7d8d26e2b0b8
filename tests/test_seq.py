import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import seq  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_known_answer():
    figures = seq.parse((CASES / "seq_three_failures.log").read_text())
    assert figures == {"checks": 14948, "failures": 3, "reset_unknowns": 0}


def test_reset_unknowns_kept_apart_from_failures():
    figures = seq.parse("checks = 5\nfailures = 0\nreset_unknowns = 2\n")
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 2


def test_garbled_figure_fails():
    with pytest.raises(seq.BenchError):
        seq.parse((CASES / "seq_garbled.log").read_text())


def test_missing_figure_fails():
    with pytest.raises(seq.BenchError):
        seq.parse("checks = 5\nfailures = 0\n")


def test_empty_log_fails():
    with pytest.raises(seq.BenchError):
        seq.parse("")


def test_no_checks_fails():
    with pytest.raises(seq.BenchError):
        seq.parse("checks = 0\nfailures = 0\nreset_unknowns = 0\n")


def test_figure_printed_twice_fails():
    with pytest.raises(seq.BenchError):
        seq.parse("checks = 5\nfailures = 0\nfailures = 1\nreset_unknowns = 0\n")
