# ---------------------------------------------------------------------------
# test_merge_fingers.py  Merging the fingers of an extracted netlist
# ---------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402


def merged_lines():
    with open(os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")) as handle:
        return merge_fingers.merge(handle.read().splitlines())


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_device_with_m():
    found = devices(merged_lines())
    main = [d for d in found if d[1:5] == ["A", "G", "B", "VSS"] and "l=0.15" in d]
    assert len(main) == 1
    assert "m=3" in main[0]
    params = dict(item.split("=") for item in main[0][6:])
    # the flipped finger's areas are swapped before the mean is taken
    assert float(params["ad"]) == pytest.approx(0.5)
    assert float(params["as"]) == pytest.approx(1.0)


def test_other_length_dummy_and_passives_stay_apart():
    lines = merged_lines()
    found = devices(lines)
    assert len(found) == 3
    assert any("l=0.3" in d and "m=1" in d for d in found)
    dummy = [d for d in found if d[1:5] == ["VSS"] * 4][0]
    assert float(dict(item.split("=") for item in dummy[6:])["as"]) == pytest.approx(1200)
    assert "X5 A B sky130_fd_pr__res_high_po w=0.35 l=10" in lines
    assert "C0 A VSS 1.5f" in lines


def test_a_number_it_cannot_read_is_an_error():
    with pytest.raises(ValueError):
        merge_fingers.number("1.2x")
