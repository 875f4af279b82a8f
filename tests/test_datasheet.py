# ---------------------------------------------------------------------------
# test_datasheet.py  Datasheet curves and tables on small known cases
# ---------------------------------------------------------------------------

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")
LIMITS = os.path.join(CASES, "limits.toml")
VALUES = os.path.join(CASES, "signoff", "spec", "values.csv")


def is_png(path):
    with open(path, "rb") as handle:
        return handle.read(8) == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def test_read_complex_known_value(tmp_path):
    path = tmp_path / "zout.dat"
    path.write_text(" frequency v(OUT) v(OUT)\n 1e3 3.0 4.0\n 1e4 0.3 -0.4\n")
    freq, values = datasheet.read_complex(str(path))
    assert list(freq) == [1e3, 1e4]
    assert abs(values[0]) == pytest.approx(5.0)
    assert values[1] == pytest.approx(0.3 - 0.4j)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(OUT) v(OUT)\n 1e3 3 4\n",
    " frequency v(OUT) v(IN)\n 1e3 3 4\n 1e4 3 4\n",
    " frequency v(OUT)\n 1e3 3\n 1e4 3\n",
    " frequency v(OUT) v(OUT)\n 1e3 3 4\n 1e4 3 nan\n",
    " frequency v(OUT) v(OUT)\n 1e4 3 4\n 1e3 3 4\n",
    " frequency v(OUT) v(OUT)\n 1e3 3 4\n 1e4 3 x\n",
])
def test_read_complex_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_complex(str(path))


def test_read_complex_refuses_missing_file(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_complex(str(tmp_path / "none.dat"))


@pytest.mark.parametrize("text", [
    "time_us,model_mv\n0,1\n1,2\n",
    "time_us,model_mv,transistor_mv\n0,1,2\n",
    "time_us,model_mv,transistor_mv\n0,1,2\n1,2\n",
    "time_us,model_mv,transistor_mv\n0,1,2\n1,2,abc\n",
    "time_us,model_mv,transistor_mv\n0,1,2\n1,2,inf\n",
])
def test_read_csv_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_csv(str(path), ("time_us", "model_mv", "transistor_mv"))


def test_psrr_of_a_known_gain():
    assert datasheet.psrr_db(np.array([0.01, 0.5]))[0] == pytest.approx(40.0)
    assert datasheet.psrr_db(np.array([0.01, 0.5]))[1] == pytest.approx(6.0206, abs=1e-3)


# ---------------------------------------------------------------------------
# Worst figures, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_both_orders(order):
    figures = dict(list({("tt", "0.5"): 1.7, ("ss_hot", "1.2"): 4.5, ("ff_cold", "0.9"): 0.6}.items())[::order])
    assert datasheet.worst_run(figures, largest=True) == ("ss_hot", "1.2")
    assert datasheet.worst_run(figures, largest=False) == ("ff_cold", "0.9")


def test_worst_run_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst_run({}, largest=True)


@pytest.mark.parametrize("order", [1, -1])
def test_summarise_max_and_min_rows(order):
    values = [
        {"corner": "tt", "vout": "0.5", "value": 1.7},
        {"corner": "tt", "vout": "1.2", "value": 2.6},
        {"corner": "ss_hot", "vout": "1.2", "value": 4.5},
        {"corner": "ff_cold", "vout": "0.9", "value": 0.6},
    ][::order]
    typical, worst = datasheet.summarise({"figure": "ac.zout_2mhz_ohm", "max": 5, "unit": "ohm"}, values)
    assert typical == "1.70 to 2.60 ohm"
    assert worst == "4.50 ohm (ss_hot, 1.2 V)"
    typical, worst = datasheet.summarise({"figure": "ac.zout_2mhz_ohm", "min": 0.1, "unit": "ohm"}, values)
    assert worst == "0.60 ohm (ff_cold, 0.9 V)"


@pytest.mark.parametrize("order", [1, -1])
def test_summarise_takes_the_judged_side_of_a_statistic(order):
    values = [{"corner": "tt", "vout": None, "value": -87.5},
              {"corner": "tt", "vout": None, "value": 131.7}][::order]
    typical, worst = datasheet.summarise({"figure": "offset.max_abs_mv", "max": 8, "unit": "mV"}, values)
    assert typical == "131.7 mV"
    assert worst == "131.7 mV (tt)"


@pytest.mark.parametrize("order", [1, -1])
def test_summarise_takes_the_largest_of_a_row_without_limit(order):
    values = [{"corner": "ss_cold", "vout": None, "value": 27.2},
              {"corner": "tt", "vout": None, "value": 32.1},
              {"corner": "ff_hot", "vout": None, "value": 33.2}][::order]
    typical, worst = datasheet.summarise({"figure": "model.kick_error_mv", "unit": "mV"}, values)
    assert typical == "32.1 mV"
    assert worst == "33.2 mV (ff_hot)"


def test_summarise_gives_no_corner_for_the_sequencer_benches():
    values = [{"corner": "tt", "vout": None, "value": 0.155}]
    typical, worst = datasheet.summarise({"figure": "flow.hold_slack_ns", "min": 0, "unit": "ns"}, values)
    assert typical == ""
    assert worst == "0.15 ns"


@pytest.mark.parametrize("value, text", [
    (131.72, "131.7"), (4.5044, "4.50"), (0.567, "0.57"), (0.0030676, "0.0031"), (0.0, "0"), (-87.46, "-87.5"),
])
def test_number_format(value, text):
    assert datasheet.number(value) == text


# ---------------------------------------------------------------------------
# Netlist of a run
# ---------------------------------------------------------------------------

def test_netlist_of_extracted_and_schematic_runs():
    extracted = os.path.join(CASES, "signoff", "spec", "ac", "tt_vout_0.5")
    assert datasheet.netlist_of([extracted]) == datasheet.EXTRACTED
    assert datasheet.netlist_of([os.path.join(CASES, "schematic_run")]) == "schematic"


@pytest.mark.parametrize("folders", [
    ["mixed_run"],
    ["schematic_run", "signoff/spec/ac/tt_vout_0.5"],
    ["signoff/spec/ac/tt_vout_0.5", "schematic_run"],
    ["model_run"],
])
def test_netlist_of_refuses_mixed_or_missing(folders):
    with pytest.raises(DatasheetError):
        datasheet.netlist_of([os.path.join(CASES, folder) for folder in folders])


# ---------------------------------------------------------------------------
# Model curves
# ---------------------------------------------------------------------------

def test_kick_train_plot(tmp_path):
    path = tmp_path / "kick.png"
    caption = datasheet.plot_kick_train(os.path.join(CASES, "kick_train.csv"), "abc1234", str(path))
    assert is_png(path)
    assert "commit abc1234" in caption


def test_kick_train_plot_refuses_a_missing_column(tmp_path):
    path = tmp_path / "kick.csv"
    path.write_text("time_us,model_mv\n0,1\n1,2\n2,3\n")
    with pytest.raises(DatasheetError):
        datasheet.plot_kick_train(str(path), "abc1234", str(tmp_path / "kick.png"))


def test_model_loadstep_plot(tmp_path):
    path = tmp_path / "model.png"
    datasheet.plot_model_loadstep(os.path.join(CASES, "model_run"), "abc1234", str(path))
    assert is_png(path)
    assert sorted(datasheet.model_loadstep_files(os.path.join(CASES, "model_run"))) == ["0.5", "0.9", "1.2"]


def test_model_loadstep_plot_refuses_an_empty_folder(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.plot_model_loadstep(str(tmp_path), "abc1234", str(tmp_path / "model.png"))


def test_curves_without_runs_fail(tmp_path):
    assert datasheet.main(["datasheet.py", "curves", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_curves_list_what_was_not_made(tmp_path):
    (tmp_path / "commit.txt").write_text("abc1234\n")
    out = tmp_path / "doc"
    out.mkdir()
    status = datasheet.main(["datasheet.py", "curves", str(tmp_path), "--out", str(out),
                             "--kick-train", os.path.join(CASES, "kick_train.csv"),
                             "--model-run", os.path.join(CASES, "model_run")])
    assert status == 1
    assert is_png(out / "ds_kick_train.png")
    text = (out / "datasheet_curves.rst").read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py")
    assert "ds_zout.png): " in text and ".. figure:: ds_kick_train.png" in text


def test_runs_figures_need_every_place(tmp_path):
    spec = tmp_path / "ac" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(VALUES, spec / "values.csv")
    (tmp_path / "commit.txt").write_text("abc1234\n")
    runs = datasheet.Runs(str(tmp_path))
    found = runs.figures("ac", "zout_2mhz", [("tt", "0.5"), ("ss_hot", "1.2")])
    assert found == {("tt", "0.5"): 1.7, ("ss_hot", "1.2"): 4.5}
    with pytest.raises(DatasheetError):
        runs.figures("ac", "zout_2mhz", [("tt", "0.9")])


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_tables_from_a_small_run(tmp_path):
    out = tmp_path / "tables.rst"
    assert datasheet.make_tables(VALUES, "a test run", LIMITS, str(out)) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py")
    lines = {line.split("  ")[0]: line for line in text.splitlines()}
    zout = lines["Output impedance at 2 MHz"]
    assert "1.70 to 2.60 ohm" in zout and "4.50 ohm (ss_hot, 1.2 V)" in zout
    assert datasheet.EXTRACTED in zout and zout.endswith("met")
    psrr = lines["PSRR at 1 MHz"]
    assert "45.4 to 49.8 dB" in psrr and "43.1 dB (ss_hot, 0.5 V)" in psrr
    offset = lines["Offset, before trim"]
    assert "3 sigma of 30 samples" in offset and "131.7 mV (tt)" in offset and offset.endswith("missed")
    assert "ff_hot only" in lines["Power-down current"]
    assert "not measured" in lines["Model against transistors, load-step peak"]


@pytest.mark.parametrize("edit", ["stray_row", "bad_where", "bad_value", "no_status", "no_cells"])
def test_tables_refuse_garbled_runs(tmp_path, edit):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "signoff"), run)
    values = run / "spec" / "values.csv"
    text = values.read_text()
    if edit == "stray_row":
        values.write_text(text + "unknown_row,tt,1.0,mV,schematic\n")
    elif edit == "bad_where":
        values.write_text(text + "ipd,ff_hot at 3 V,1.0,uA,schematic\n")
    elif edit == "bad_value":
        values.write_text(text + "ipd,ff_hot,nan,uA,schematic\n")
    elif edit == "no_status":
        table = run / "spec" / "table.md"
        table.write_text("".join(line for line in table.read_text().splitlines(True) if "psrr_1mhz" not in line))
    else:
        shutil.rmtree(run / "spec" / "offset")
    with pytest.raises(DatasheetError):
        datasheet.make_tables(str(values), "a test run", LIMITS, str(tmp_path / "tables.rst"))
