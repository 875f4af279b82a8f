# ---------------------------------------------------------------------------
# test_stability_nodes.py  Node voltages read from an ASCII raw file
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_last_point_of_each_node():
    nodes = stability.last_nodes(os.path.join(CASES, "arrive_short.raw"))
    assert nodes == {"in": 0.9, "out": 0.8995, "s1": 0.0, "s2": 1.8, "xl.xout.fn": 1.25}


def test_a_cut_raw_file_fails(tmp_path):
    with open(os.path.join(CASES, "arrive_short.raw")) as handle:
        text = handle.read()
    path = tmp_path / "cut.raw"
    path.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        stability.last_nodes(str(path))


def test_a_raw_file_without_the_switch_lines_fails(tmp_path):
    with open(os.path.join(CASES, "arrive_short.raw")) as handle:
        text = handle.read()
    path = tmp_path / "no_s2.raw"
    path.write_text(text.replace("v(s2)", "v(s9)"))
    with pytest.raises(MeasureError):
        stability.last_nodes(str(path))
