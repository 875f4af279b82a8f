# ---------------------------------------------------------------------------
# test_seq_figures.py  Sequencer testbench and flow figures, known answers
# ---------------------------------------------------------------------------

import json
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run_flow  # noqa: E402
import run_seq  # noqa: E402
from run_flow import FlowError  # noqa: E402
from run_seq import BenchError  # noqa: E402


# ---------------------------------------------------------------------------
# Testbench output
# ---------------------------------------------------------------------------

BENCH_TEXT = """mismatch at 5 ps: EN_BIAS EN_AMP PRE CLOSE READY = 10000, expected 00000 (or 00000)
cases = 248
compares = 13528
wakeups_to_ready = 29
uncovered = 0
failures = 3
"""


def test_bench_figures_read():
    figures = run_seq.figures_of(BENCH_TEXT)
    assert run_seq.check_bench(figures, "bench") == 3
    assert figures["compares"] == 13528


@pytest.mark.parametrize("text", [
    BENCH_TEXT.replace("uncovered = 0", "uncovered = 2"),
    BENCH_TEXT.replace("compares = 13528", "compares = 0"),
    BENCH_TEXT.replace("failures = 3\n", ""),
    BENCH_TEXT.replace("failures = 3", "failures = three"),
    BENCH_TEXT + "failures = 0\n",
])
def test_bench_figures_refused(text):
    with pytest.raises(BenchError):
        run_seq.check_bench(run_seq.figures_of(text), "bench")


@pytest.mark.parametrize("text", [
    "samples = 0\nwakeups = 6\nunknown_outputs = 0\n",
    "samples = 300\nwakeups = 6\n",
    "",
])
def test_reset_figures_refused(text):
    with pytest.raises(BenchError):
        run_seq.check_reset(run_seq.figures_of(text), "reset")


# ---------------------------------------------------------------------------
# The testbench against the RTL and a copy with a slip
# ---------------------------------------------------------------------------
# Without the break cycle, PRE falls and CLOSE rises on one edge: one cycle of
# CLOSE too many in each wake-up that reaches it.

def bench_failures(tmp_path, rtl):
    parameters = dict(SYNC_CYCLES=2, BIAS_CYCLES=3, PRE_CYCLES=2, CLOSE_CYCLES=3,
                      DEFAULTS=0, SEED=7, RANDOM_CASES=20)
    figures = run_seq.run(str(tmp_path), "bench", "olibuf_seq_tb",
                          (os.path.join(ROOT, run_seq.REFERENCE), os.path.join(ROOT, run_seq.BENCH), rtl),
                          parameters)
    return run_seq.check_bench(figures, "bench")


def test_bench_passes_rtl(tmp_path):
    assert bench_failures(tmp_path, os.path.join(ROOT, run_seq.RTL)) == 0


def test_bench_catches_missing_break(tmp_path):
    with open(os.path.join(ROOT, run_seq.RTL)) as handle:
        text = handle.read()
    slipped = text.replace("CLOSE_AT = BREAK_AT + 1;", "CLOSE_AT = BREAK_AT;")
    assert slipped != text
    rtl = tmp_path / "olibuf_seq.sv"
    rtl.write_text(slipped)
    assert bench_failures(tmp_path, str(rtl)) > 0


# ---------------------------------------------------------------------------
# Flow reports
# ---------------------------------------------------------------------------

DRC_BLOCK = """  violation type: Short
    srcs: net:_01_ net:VDD
    bbox = ( 12.1, 20.3 ) - ( 12.4, 20.5 ) on Layer met1
"""


def write_route(tmp_path, blocks, metrics):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_BLOCK * blocks)
    metrics_path = tmp_path / "5_2_route.json"
    metrics_path.write_text(json.dumps(metrics))
    return str(report), str(metrics_path)


def test_route_violations_counted(tmp_path):
    paths = write_route(tmp_path, 2, {"detailedroute__route__drc_errors": 2,
                                      "detailedroute__antenna__violating__nets": 1})
    assert run_flow.route_violations(*paths) == (2, 1)


@pytest.mark.parametrize("blocks, metrics", [
    (1, {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}),
    (0, {"detailedroute__route__drc_errors": 0}),
    (0, {"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}),
])
def test_route_violations_refused(tmp_path, blocks, metrics):
    with pytest.raises(FlowError):
        run_flow.route_violations(*write_route(tmp_path, blocks, metrics))


def test_route_report_missing(tmp_path):
    _, metrics = write_route(tmp_path, 0, {"detailedroute__route__drc_errors": 0,
                                           "detailedroute__antenna__violating__nets": 0})
    with pytest.raises(FlowError):
        run_flow.route_violations(str(tmp_path / "absent.rpt"), metrics)


def test_slack_read_by_corner():
    text = "slack slow setup 19.5130 hold 0.6380\nslack fast setup 19.8220 hold -0.0150\ncells 55\n"
    assert run_flow.corner_slack(text, "slow") == (19.513, 0.638)
    assert run_flow.corner_slack(text, "fast") == (19.822, -0.015)
    assert run_flow.cell_count(text) == 55


@pytest.mark.parametrize("text", [
    "slack slow setup 19.5130 hold 0.6380\n",
    "slack fast setup INF hold 0.1\n",
    "slack fast setup 1.0 hold 0.1\nslack fast setup 1.0 hold 0.1\n",
])
def test_slack_refused(text):
    with pytest.raises(FlowError):
        run_flow.corner_slack(text, "fast")
