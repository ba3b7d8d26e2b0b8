import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_slacks_known_answer():
    setup, hold = run.slacks((CASES / "flow_timing_slow.log").read_text())
    assert setup == pytest.approx(797.997)
    assert hold == pytest.approx(0.300)


def test_setup_and_hold_not_swapped():
    setup, hold = run.slacks("worst slack min -0.2\nworst slack max 5.0\nendpoints 3\n")
    assert setup == pytest.approx(5.0)
    assert hold == pytest.approx(-0.2)


def test_untimed_design_fails():
    with pytest.raises(run.FlowError):
        run.slacks((CASES / "flow_timing_untimed.log").read_text())


def test_missing_hold_fails():
    with pytest.raises(run.FlowError):
        run.slacks("worst slack max 5.0\nendpoints 3\n")


def test_garbled_slack_fails():
    with pytest.raises(run.FlowError):
        run.slacks("worst slack max five\nworst slack min 0.1\nendpoints 3\n")


def test_worst_in_both_orders():
    assert run.worst([0.30, 0.05]) == pytest.approx(0.05)
    assert run.worst([0.05, 0.30]) == pytest.approx(0.05)
    assert run.worst([-0.1, 0.2]) == pytest.approx(-0.1)


def test_route_violations_known_answer():
    assert run.route_violations((CASES / "flow_route_two.rpt").read_text()) == 2
    assert run.route_violations("") == 0
