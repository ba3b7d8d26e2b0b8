import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_merge_with_their_total_junctions():
    lines = merge.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    merged = devices(lines)
    assert len(merged) == 2
    fingers = [words for words in merged if "l=4u" in words][0]
    params = dict(word.split("=") for word in fingers[6:])
    assert params["m"] == "3"
    assert 3 * float(params["ad"]) == pytest.approx(0.9e-12)
    assert 3 * float(params["as"]) == pytest.approx(0.3e-12)
    assert 3 * float(params["pd"]) == pytest.approx(6e-6)
    assert fingers[2] == "B"
    assert sorted((fingers[1], fingers[3])) == ["A", "VDD"]


def test_other_sizes_and_passives_pass_unchanged():
    lines = merge.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    single = [words for words in devices(lines) if "l=1u" in words][0]
    assert "m=1" in single
    assert "X4 A VSS VSS rsil l=46u w=0.5u" in lines
    assert "C0 A VSS 1.5e-15" in lines


def test_garbled_size_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A B VDD VDD sg13_lv_pmos ad=0.4q pd=3u as=0.2p ps=1.5u w=1.25u l=4u"])


def test_missing_geometry_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A B VDD VDD sg13_lv_pmos w=1.25u l=4u"])


def test_device_with_multiplier_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A B VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.25u l=4u m=2"])
