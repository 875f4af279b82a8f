#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  Datasheet curves and electrical tables of olibuf
# ---------------------------------------------------------------------------
"""Usage:
    datasheet.py curves RUNS [--out DIR] [--kick-train CSV] [--model-run DIR]
    datasheet.py tables VALUES --label LABEL [--limits TOML] [--out RST]

RUNS is the folder of make datasheet's runs, VALUES the spec/values.csv of
a sign-off run of signoff/olibuf.toml, LABEL the words that name that run.
"""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import olibuf_model  # noqa: E402
from measure import MeasureError  # noqa: E402


class DatasheetError(Exception):
    pass


CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LEVELS    = ("0.5", "0.9", "1.2")
DRAWN     = ("olibuf_outstage", "olibuf_pass", "olibuf_r2rdet")
EXTRACTED = "extracted drawn blocks, other blocks schematic"
LIMITS    = os.path.join(ROOT, "signoff", "olibuf.limits.toml")
MODEL_COLUMNS = ("time_us", "model_mv", "transistor_mv")

# 800 by 500 pixels
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_complex(path):
    """Frequency and complex values of a wrdata file of one AC vector."""
    try:
        response = olibuf_model.read_response(path, least_rows=2)
    except olibuf_model.ModelError as error:
        raise DatasheetError(str(error)) from None
    return response.frequency, response.value


def read_csv(path, names):
    """Named columns of a CSV file with a header line, all finite."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if len(rows) < 3:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} in {header}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        for name in names:
            try:
                columns[name].append(float(row[header.index(name)]))
            except ValueError as error:
                raise DatasheetError(f"{path}:{number}: {error}") from None
    arrays = {name: np.array(values) for name, values in columns.items()}
    if not all(np.all(np.isfinite(values)) for values in arrays.values()):
        raise DatasheetError(f"{path}: values that are not finite")
    return arrays


# "tt", "ss_hot vout=1.2" or "tt, 3sigma of 30 samples"
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: vout=(?P<vout>[0-9.]+))?(?:, (?P<note>.+))?$")


def read_values(path):
    """Rows of a spec/values.csv that signoff run or signoff sim wrote."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}")
        rows = []
        for number, row in enumerate(reader, start=2):
            match = WHERE.match(row["where"] or "")
            if not match:
                raise DatasheetError(f"{path}:{number}: unread place {row['where']!r}")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {row['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {row['value']!r}")
            rows.append({"row": row["row"], "corner": match["corner"], "vout": match["vout"],
                         "value": value, "unit": row["unit"]})
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def netlist_of(folders):
    """What the runs in folders simulated, from their cells.spice."""
    kinds = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: missing")
        with open(path) as handle:
            text = handle.read()
        extracted = [cell for cell in DRAWN if f"* {cell}, extracted by the project" in text]
        if len(extracted) == len(DRAWN):
            kinds.add(EXTRACTED)
        elif not extracted:
            kinds.add("schematic")
        else:
            raise DatasheetError(f"{path}: only {', '.join(extracted)} of the drawn blocks extracted")
    if len(kinds) != 1:
        raise DatasheetError(f"runs disagree on their netlist: {sorted(kinds)}")
    return kinds.pop()


def load_limits(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def limit_of(limits, name, key):
    for spec in limits.get("spec", []):
        if spec["name"] == name and key in spec:
            return float(spec[key])
    raise DatasheetError(f"no {key} limit for row {name}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def psrr_db(gain):
    """Rejection in dB from the AVDD-to-OUT gain of a 1 V AC ripple."""
    magnitude = np.abs(np.asarray(gain))
    if np.any(magnitude <= 0):
        raise DatasheetError("zero supply gain")
    return -20 * np.log10(magnitude)


def worst_run(figures, largest):
    """Key of the worst figure: the largest if largest, else the least."""
    if not figures:
        raise DatasheetError("no runs to choose the worst from")
    pick = max if largest else min
    return pick(figures, key=lambda key: figures[key])


# ---------------------------------------------------------------------------
# Run folders of make datasheet
# ---------------------------------------------------------------------------

class Runs:
    def __init__(self, root):
        self.root = root
        stamp = os.path.join(root, "commit.txt")
        if not os.path.isfile(stamp):
            raise DatasheetError(f"{stamp}: missing, run make datasheet-runs")
        with open(stamp) as handle:
            self.commit = handle.read().strip()
        if not self.commit:
            raise DatasheetError(f"{stamp}: empty")

    def folder(self, bench, corner, vout=None):
        name = corner if vout is None else f"{corner}_vout_{vout}"
        path = os.path.join(self.root, bench, "spec", bench, name)
        if not os.path.isdir(path):
            raise DatasheetError(f"{path}: missing")
        return path

    def figures(self, bench, row, keys):
        """Figures of one row as the bench printed them, by corner and level."""
        path = os.path.join(self.root, bench, "spec", "values.csv")
        found = {}
        for item in read_values(path):
            if item["row"] == row:
                key = (item["corner"], item["vout"])
                if key in found:
                    raise DatasheetError(f"{path}: row {row} twice at {key}")
                found[key] = item["value"]
        missing = [key for key in keys if key not in found]
        if missing:
            raise DatasheetError(f"{path}: row {row} has no figure at {missing}")
        return {key: found[key] for key in keys}

    def date(self, folder):
        path = os.path.join(folder, "run.log")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: missing")
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
        return stamp.strftime("%Y-%m-%d")

    def label(self, bench, folders, where):
        return (f"Run: ``make datasheet`` (``signoff sim signoff/olibuf.toml {bench}``), {where}, "
                f"commit {self.commit}, {self.date(folders[0])}. Netlist: {netlist_of(folders)}.")

    def title(self, folders):
        netlist = netlist_of(folders)
        return f"{'drawn blocks extracted' if netlist == EXTRACTED else netlist}, {self.commit}"


def transistor_netlist(folder):
    """Netlist of a model run's transistor side, where it left a cells.spice."""
    if os.path.isfile(os.path.join(folder, "cells.spice")):
        return netlist_of([folder])
    return "not recorded beside the data"


# ---------------------------------------------------------------------------
# Plot helpers
# ---------------------------------------------------------------------------

def new_figure(rows=1, ratios=None, columns=1):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN),
                                sharex=columns == 1, sharey=columns > 1,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    return figure, np.atleast_1d(axes)


def finish(figure, title, path, bottom=0.0):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def level_name(key):
    return f"{key[0]}, OUT {key[1]} V"


# ---------------------------------------------------------------------------
# Curves from the bench runs
# ---------------------------------------------------------------------------

def ac_runs(runs):
    table = {}
    for corner in CORNERS:
        for vout in LEVELS:
            folder = runs.folder("ac", corner, vout)
            table[(corner, vout)] = {
                "folder": folder,
                "zout": read_complex(os.path.join(folder, "zout.dat")),
                "psrr": read_complex(os.path.join(folder, "psrr.dat")),
            }
    return table


def shown_runs(worst):
    """The three tt levels and the worst run, where that is not at tt."""
    return [("tt", vout) for vout in LEVELS] + ([worst] if worst[0] != "tt" else [])


def plot_zout(runs, ac, limits, path):
    figures = runs.figures("ac", "zout_2mhz", list(ac))
    worst = worst_run(figures, largest=True)
    shown = shown_runs(worst)
    folders = [ac[key]["folder"] for key in shown]
    limit = limit_of(limits, "zout_2mhz", "max")

    figure, (axis,) = new_figure()
    for index, key in enumerate(shown):
        freq, zout = ac[key]["zout"]
        axis.loglog(freq, np.abs(zout), "-" if key[0] == "tt" else "--", color=f"C{index}",
                    label=f"{level_name(key)}: {figures[key]:.2f} ohm at 2 MHz")
    axis.plot([2e6], [limit], "kv", label=f"limit {limit:g} ohm at 2 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zout| (ohm)")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    finish(figure, f"Output impedance, 1 mA, 50 pF, worst {level_name(worst)}, {runs.title(folders)}", path)

    run = runs.label("ac", folders, f"tt and {worst[0]}")
    return (f"Output impedance against frequency with 1 mA sourced, at tt and at the worst "
            f"of the fifteen ac runs at 2 MHz ({level_name(worst)}). {run}")


def plot_psrr(runs, ac, limits, path):
    figures = runs.figures("ac", "psrr_1mhz", list(ac))
    worst = worst_run(figures, largest=False)
    shown = shown_runs(worst)
    folders = [ac[key]["folder"] for key in shown]
    at_1mhz = limit_of(limits, "psrr_1mhz", "min")
    at_10khz = limit_of(limits, "psrr_10khz", "min")

    figure, (axis,) = new_figure()
    for index, key in enumerate(shown):
        freq, gain = ac[key]["psrr"]
        axis.semilogx(freq, psrr_db(gain), "-" if key[0] == "tt" else "--", color=f"C{index}",
                      label=f"{level_name(key)}: {figures[key]:.1f} dB at 1 MHz")
    axis.plot([1e6], [at_1mhz], "k^", label=f"limit {at_1mhz:g} dB at 1 MHz")
    axis.plot([1e4], [at_10khz], "^", color="0.5", label=f"stretch {at_10khz:g} dB at 10 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR, AVDD to OUT (dB)")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    finish(figure, f"Supply rejection, 1 mA, worst {level_name(worst)}, {runs.title(folders)}", path)

    run = runs.label("ac", folders, f"tt and {worst[0]}")
    return (f"Rejection of AVDD ripple at OUT with a 1 mA load, at tt and at the worst of the "
            f"fifteen ac runs at 1 MHz ({level_name(worst)}). {run}")


def plot_noise(runs, path):
    key = ("tt", "0.9")
    folder = runs.folder("ac", *key)
    table = measure.read_table(os.path.join(folder, "noise.dat"))
    freq, density = measure.column(table, "frequency"), measure.column(table, "onoise_spectrum")
    total = runs.figures("ac", "noise", [key])[key]

    figure, (axis,) = new_figure()
    axis.loglog(freq, density * 1e9, color="C0", label=f"{level_name(key)}: {total:.1f} uVrms from 10 Hz to 1 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    finish(figure, f"Output noise density, .noise estimate, 1 mA, {runs.title([folder])}", path)

    run = runs.label("ac", [folder], "tt, vout=0.9")
    return (f"Output noise density at tt and OUT 0.9 V with 1 mA, the 1 kOhm of the input source "
            f"included, estimated from .noise. {run}")


LOAD_EDGES = ((1e-6, "0.5 to 1.5 mA at 1 us"), (3e-6, "1.5 to 0.5 mA at 3 us"))


def plot_loadstep(runs, limits, path):
    keys = [("tt", vout) for vout in LEVELS]
    peaks = runs.figures("loadstep", "load_step", keys)
    folders = [runs.folder("loadstep", *key) for key in keys]
    limit = limit_of(limits, "load_step", "max")

    figure, axes = new_figure(columns=2)
    for index, (key, folder) in enumerate(zip(keys, folders)):
        table = measure.read_table(os.path.join(folder, "loadstep.dat"))
        t, out = measure.column(table, "time"), measure.column(table, "out")
        for axis, (edge, _) in zip(axes, LOAD_EDGES):
            base = measure.window_mean(t, out, edge - 100e-9, edge)
            inside = (t >= edge - 50e-9) & (t <= edge + 400e-9)
            axis.plot((t[inside] - edge) * 1e9, (out[inside] - base) * 1e3, color=f"C{index}",
                      label=f"OUT {key[1]} V: peak {peaks[key]:.1f} mV")
    for axis, (_, title) in zip(axes, LOAD_EDGES):
        axis.set_title(f"load {title}", fontsize=9)
        axis.set_xlabel("time from the edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT - OUT before the edge (mV)")
    axes[1].legend(fontsize=8, loc="upper right")
    finish(figure, f"Load step at tt, 20 ns edges, 50 pF (limit {limit:g} mV), {runs.title(folders)}", path)

    run = runs.label("loadstep", folders, "tt, vout=0.5, 0.9, 1.2")
    return (f"Deviation of OUT for a load step from 0.5 mA to 1.5 mA and back with 20 ns edges "
            f"into 50 pF, at tt and OUT 0.5, 0.9 and 1.2 V. {run}")


def plot_wakeup(runs, limits, path):
    folder = runs.folder("wakeup", "tt")
    table = measure.read_table(os.path.join(folder, "wakeup.dat"))
    t, pd, vin, out, pre = (measure.column(table, name) for name in ("time", "pd_in", "in", "out", "pre"))
    t_pd1, t_up, t_pd2 = measure.wakeup_edges(t, pd)
    limit = limit_of(limits, "wakeup_settle", "max")
    shown = min(t_up - t_pd1, t[-1] - t_pd2)

    figure, (top, middle, bottom) = new_figure(3, [3, 2, 1])
    # each wake-up against the time from its own PD fall, read as the bench reads it
    for number, (start, stop, style) in enumerate(((t_pd1, t_up, "-"), (t_pd2, t[-1], "--")), 1):
        figures = measure.wakeup_figures(t, vin, out, pre, start, stop)
        inside = (t >= start - 0.1e-6) & (t <= start + shown)
        time_us = (t[inside] - start) * 1e6
        label = "first" if number == 1 else "second, after 1 us of power-down"
        if number == 1:
            top.plot(time_us, vin[inside], color="0.6", linewidth=2.0, label="IN")
            for index, (name, trace) in enumerate((("PD", pd), ("PRE", pre))):
                bottom.plot(time_us, index * 1.5 + trace[inside] / max(float(np.max(trace)), 1e-9),
                            color=f"C{index + 3}")
                bottom.text(time_us[-1], index * 1.5 + 0.2, name, fontsize=8, ha="right")
        color = f"C{number - 1}"
        top.plot(time_us, out[inside], color=color, linestyle=style, label=f"OUT, {label}")
        middle.plot(time_us, (out[inside] - figures["final_v"]) * 1e3, color=color, linestyle=style)
        middle.axvline(figures["settle_us"], color=color, linestyle=style,
                       label=f"{label}: settled {figures['settle_us']:.2f} us")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="center right")
    top.grid(alpha=0.3)
    middle.axhspan(-2, 2, color="C2", alpha=0.2, label="+/-2 mV")
    middle.axvline(limit, color="k", linestyle=":", label=f"limit {limit:g} us")
    middle.set_ylim(-10, 10)
    middle.set_ylabel("OUT - final (mV)")
    middle.legend(fontsize=8, loc="upper right")
    middle.grid(alpha=0.3)
    bottom.set_yticks([])
    bottom.set_xlabel("time from PD falling (us)")
    bottom.grid(alpha=0.3)
    finish(figure, f"Wake-up at tt, IN 1.2 V, 1 mA, 50 pF, {runs.title([folder])}", path)

    run = runs.label("wakeup", [folder], "tt")
    return (f"Wake-up from PD falling into 1 mA and 50 pF at IN 1.2 V, with the sequencer "
            f"co-simulated: the first from the operating point with PD high, the second "
            f"after the buffer has run and PD has been high for 1 us. {run}")


HANDOFF_MARKS = (("tl_r", "TL rising", "^", "C0"), ("tl_f", "TL falling", "v", "C0"),
                 ("th_r", "TH rising", "^", "C3"), ("th_f", "TH falling", "v", "C3"))


def plot_handoff(runs, path):
    folders = [runs.folder("handoff", corner) for corner in CORNERS]

    figure, axes = new_figure(columns=2)
    for axis, load in zip(axes, measure.HANDOFF_LOADS):
        for index, folder in enumerate(folders):
            levels = measure.handoff_levels(measure.read_table(os.path.join(folder, f"handoff_{load}.dat")))
            margin = min(measure.handoff_margins(levels).values())
            axis.bar(index, levels["reach_n"] - levels["reach_p"], bottom=levels["reach_p"], width=0.6,
                     color="C2", alpha=0.25, label="overlap, MPSF to MNSF reach" if index == 0 else None)
            for key, name, marker, color in HANDOFF_MARKS:
                axis.plot(index + (0.12 if key.endswith("_r") else -0.12), levels[key], marker,
                          color=color, markersize=6, label=name if index == 0 else None)
            axis.text(index, levels["reach_n"] + 0.01, f"{margin * 1e3:.0f} mV",
                      ha="center", va="bottom", fontsize=7)
        axis.set_xticks(range(len(CORNERS)))
        axis.set_xticklabels(CORNERS, fontsize=8)
        axis.set_title(f"load {load.replace('ma', ' mA')}", fontsize=9)
        axis.set_xlabel("corner; least margin above each bar")
        axis.grid(axis="y", alpha=0.3)
    axes[0].set_ylabel("IN (V)")
    handles, names = axes[0].get_legend_handles_labels()
    figure.legend(handles, names, fontsize=8, loc="lower center", ncol=5)
    finish(figure, f"Hand-off thresholds and follower reach, {runs.title(folders)}", path, bottom=0.07)

    run = runs.label("handoff", folders, ", ".join(CORNERS))
    return (f"Detector thresholds TL and TH, rising and falling, against the overlap between the "
            f"reach of MPSF (bottom of each bar) and of MNSF (top), at 0 and 2 mA and every corner. {run}")


# ---------------------------------------------------------------------------
# Curves of the model
# ---------------------------------------------------------------------------

def plot_kick_train(path_csv, commit, path):
    data = read_csv(path_csv, MODEL_COLUMNS)
    netlist = transistor_netlist(os.path.dirname(os.path.abspath(path_csv)))
    difference = data["model_mv"] - data["transistor_mv"]

    figure, (top, bottom) = new_figure(2, [3, 2])
    top.plot(data["time_us"], data["transistor_mv"], color="0.5", linewidth=1.5, label="transistors")
    top.plot(data["time_us"], data["model_mv"], color="C0", linewidth=0.8, label="model")
    top.set_ylabel("OUT error (mV)")
    top.legend(fontsize=8, loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(data["time_us"], difference, color="C3",
                label=f"model - transistors, peak {float(np.max(np.abs(difference))):.2f} mV")
    bottom.set_ylabel("difference (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="upper right")
    bottom.grid(alpha=0.3)
    finish(figure, f"Kick train at tt, model against transistors, {commit}", path)

    return (f"Output error over a train of SAR charge kicks with a digital supply aggressor at tt, "
            f"predicted by the model and simulated on the transistors. Run: ``make kick-train`` "
            f"({os.path.basename(path_csv)}), tt, commit {commit}. Netlist: model, against "
            f"transistors ({netlist}).")


def model_loadstep_files(folder):
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing")
    found = {}
    for name in sorted(os.listdir(folder)):
        match = re.fullmatch(r"loadstep_(\d+(?:\.\d+)?)\.csv", name)
        if match:
            found[match.group(1)] = os.path.join(folder, name)
    if not found:
        raise DatasheetError(f"{folder}: no loadstep_<vout>.csv")
    return found


def plot_model_loadstep(folder, commit, path):
    files = model_loadstep_files(folder)

    figure, (axis,) = new_figure()
    for index, vout in enumerate(sorted(files, key=float)):
        data = read_csv(files[vout], MODEL_COLUMNS)
        for column, style, width, name in (("transistor_mv", "-", 1.5, "transistors"),
                                           ("model_mv", "--", 1.0, "model")):
            peak = float(np.max(np.abs(data[column])))
            axis.plot(data["time_us"], data[column], style, color=f"C{index}", linewidth=width,
                      label=f"OUT {vout} V, {name}, peak {peak:.1f} mV")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT deviation (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    finish(figure, f"Load step at tt, model against transistors, {commit}", path)

    return (f"Load step from 0.5 mA to 1.5 mA and back at tt, predicted by the model and simulated "
            f"on the transistors. Run: ``make datasheet`` (``signoff sim signoff/olibuf.toml model``), "
            f"tt, commit {commit}. Netlist: model, against transistors ({transistor_netlist(folder)}).")


# ---------------------------------------------------------------------------
# Curves command
# ---------------------------------------------------------------------------

CURVE_FILES = (
    ("ds_zout.png", "Output impedance"),
    ("ds_psrr.png", "Supply rejection"),
    ("ds_loadstep.png", "Load step"),
    ("ds_wakeup.png", "Wake-up"),
    ("ds_noise.png", "Output noise density"),
    ("ds_handoff.png", "Hand-off thresholds and follower reach"),
    ("ds_kick_train.png", "Model and transistors over a kick train"),
    ("ds_model_loadstep.png", "Model and transistors on the load step"),
)


def make_curves(runs_root, out, kick_train, model_run, limits_path):
    runs = Runs(runs_root)
    limits = load_limits(limits_path)
    ac = {}

    def ac_data():
        if not ac:
            ac.update(ac_runs(runs))
        return ac

    makers = {
        "ds_zout.png": lambda path: plot_zout(runs, ac_data(), limits, path),
        "ds_psrr.png": lambda path: plot_psrr(runs, ac_data(), limits, path),
        "ds_loadstep.png": lambda path: plot_loadstep(runs, limits, path),
        "ds_wakeup.png": lambda path: plot_wakeup(runs, limits, path),
        "ds_noise.png": lambda path: plot_noise(runs, path),
        "ds_handoff.png": lambda path: plot_handoff(runs, path),
        "ds_kick_train.png": lambda path: plot_kick_train(kick_train, runs.commit, path),
        "ds_model_loadstep.png": lambda path: plot_model_loadstep(model_run, runs.commit, path),
    }

    # A curve that cannot be made loses its old picture, so that none is
    # left behind from an earlier run, and the command then fails.
    made, failed = [], []
    for name, title in CURVE_FILES:
        path = os.path.join(out, name)
        try:
            made.append((name, title, makers[name](path)))
            print(f"datasheet.py: {path}")
        except (DatasheetError, MeasureError) as error:
            failed.append((name, title, str(error)))
            if os.path.exists(path):
                os.remove(path)
            print(f"datasheet.py: {name} not made: {error}", file=sys.stderr)
    write_curves(os.path.join(out, "datasheet_curves.rst"), made, failed, runs_root)
    return 1 if failed else 0


def write_curves(path, made, failed, runs_root):
    lines = [
        ".. Generated by scripts/datasheet.py (make datasheet) from the runs in",
        f"   {runs_root}. Do not edit: run make datasheet again.",
        "",
    ]
    for index, (name, title, caption) in enumerate(made, start=1):
        lines += [f".. figure:: {name}", f"   :alt: {title}", "", f"   Figure 5.{index}. {caption}", ""]
    if failed:
        lines += ["The curves below were not made in this run.", ""]
        lines += [f"- {title} ({name}): {reason}" for name, title, reason in failed]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# ---------------------------------------------------------------------------
# Tables from a sign-off run
# ---------------------------------------------------------------------------

# parameter and conditions of each row; levels and corners come from the limits
ROW_TEXT = {
    "function_tt":      ("Track error after READY", "IN steps of 0.6 V or more over 0.3 V to AVDD-0.3 V, "
                         "1 mA, 50 pF, read in the last 200 ns of each level"),
    "function":         ("Track error after READY", "the same run at every corner"),
    "zout_2mhz":        ("Output impedance at 2 MHz", "1 mA sourced, 50 pF"),
    "load_step":        ("Load-step peak deviation", "0.5 to 1.5 mA and back, 20 ns edges, 50 pF"),
    "psrr_1mhz":        ("PSRR at 1 MHz", "AVDD ripple, 1 mA"),
    "offset":           ("Offset, before trim", "IN 0.3 V to AVDD-0.3 V both ways, 2 mA"),
    "wakeup_settle":    ("Wake-up time to within 2 mV", "PD falling, IN 1.2 V, 1 mA, 50 pF, the worse of "
                         "a first wake-up from the operating point with PD high and one after the buffer "
                         "has run and PD has been high for 1 us"),
    "wakeup_overshoot": ("Wake-up overshoot", "the same two wake-ups"),
    "iq":               ("Quiescent current", "no load, after READY"),
    "ipd":              ("Power-down current", "PD high, OUT floating"),
    "handoff":          ("Hand-off margin inside the follower overlap", "0 and 2 mA"),
    "stability":        ("Phase margin, least of two breaks", "global loop broken at INN with the local loop "
                         "closed, and local loop broken at G with the global loop held open at AC; "
                         "0, 1 and 2 mA, 50 pF"),
    "psrr_10khz":       ("PSRR at 10 kHz", "AVDD ripple, 1 mA"),
    "noise":            ("Output noise, 10 Hz to 1 MHz", "1 mA, estimated from .noise"),
    "model_agreement":  ("Model against transistors, load-step peak", "error of the model"),
    "model_kick_error": ("Peak output error over 200 us of kicks", "SAR kicks, digital supply aggressor"),
    "logic_bench":      ("Sequencer bench failures", "self-checking bench"),
    "logic_reset":      ("Unknown outputs after reset", "Icarus"),
    "logic_route":      ("Route violations", "OpenROAD flow"),
    "logic_setup":      ("Setup slack", "slow and fast corners, 5% derate"),
    "logic_hold":       ("Hold slack", "slow and fast corners, 5% derate"),
}

# benches with no transistors, which no corner bears on
BENCH_NETLIST = {"seq": "RTL in Icarus", "flow": "gate netlist of the OpenROAD flow"}

COLUMNS = ["Parameter", "Conditions", "Limit", "Typical (tt)", "Worst (corner, OUT)", "Netlist", "Status"]

GROUPS = (
    ("binding", "The table gives every row of the specification that was measured, at the corners of section 3."),
    ("stretch", "The stretch rows are printed and gate nothing."),
    ("open", "The rows below were not measured in this run."),
)


def read_status(path, specs):
    """Status of every row as the sign-off run printed it in table.md."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        cells = [re.split(r"(?<!\\)\|", line.strip())[1:-1] for line in handle if line.startswith("|")]
    if len(cells) < 2 or cells[0][0].strip() != "Row" or cells[0][-1].strip() != "Status":
        raise DatasheetError(f"{path}: no table of rows and status")
    printed = {}
    for fields in cells[2:]:
        printed.setdefault(fields[0].strip().replace("\\|", "|"), []).append(fields[-1].strip())
    status = {}
    for spec in specs:
        found = printed.get(spec.get("about", spec["name"]), [])
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} lines for row {spec['name']}")
        # the run calls every kind models row schematic, which row_netlist corrects
        status[spec["name"]] = re.sub(r" on the [a-z ]+?(?= \(|$)", "", found[0])
    return status


def larger_is_worse(spec):
    """Under a max, or with no limit at all, as for an error printed only."""
    return "max" in spec or "min" not in spec


def judged(values, spec):
    """The figure that the limit is held against."""
    return max(values) if larger_is_worse(spec) else min(values)


def number(value):
    magnitude = abs(value)
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    if magnitude == 0:
        return "0"
    digits = max(2, 1 - int(math.floor(math.log10(magnitude))))
    return f"{value:.{digits}f}"


def place(corner, vout):
    return corner if vout is None else f"{corner}, {vout} V"


def summarise(spec, values):
    """Typical figure at tt and worst figure with its place, as text."""
    unit = spec.get("unit", "")
    bench = spec["figure"].split(".")[0]
    places = {}
    for item in values:
        places.setdefault((item["corner"], item["vout"]), []).append(item["value"])
    figures = {key: judged(found, spec) for key, found in places.items()}

    # the sequencer's benches run once and span their own corners
    if bench in BENCH_NETLIST:
        return "", f"{number(judged(list(figures.values()), spec))} {unit}"

    typical = [value for (corner, _), value in figures.items() if corner == "tt"]
    if not typical:
        typical_text = ""
    elif min(typical) == max(typical):
        typical_text = f"{number(typical[0])} {unit}"
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))} {unit}"

    worst = worst_run(figures, largest=larger_is_worse(spec))
    return typical_text, f"{number(figures[worst])} {unit} ({place(*worst)})"


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g} {unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g} {unit}")
    if not parts:
        parts.append("none, printed only")
    if "samples" in spec:
        statistic = spec.get("statistic", "every sample").replace("3sigma", "3 sigma")
        parts.append(f"{statistic} of {spec['samples']} samples")
    return ", ".join(parts)


def condition_text(spec):
    parameter, condition = ROW_TEXT.get(spec["name"], (spec["name"], spec.get("about", "")))
    extra = []
    levels = spec.get("at", {}).get("vout")
    if levels:
        extra.append("OUT " + ", ".join(f"{level:g}" for level in levels) + " V")
    bench = spec["figure"].split(".")[0]
    if len(spec.get("corners", [])) == 1 and bench not in BENCH_NETLIST:
        extra.append(f"{spec['corners'][0]} only")
    return parameter, "; ".join([condition] + extra)


def row_netlist(spec, spec_folder):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_NETLIST:
        return BENCH_NETLIST[bench]
    folder = os.path.join(spec_folder, bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing, so the netlist of row {spec['name']} is unknown")
    runs = [os.path.join(folder, name) for name in sorted(os.listdir(folder))
            if os.path.isdir(os.path.join(folder, name))]
    if not runs:
        raise DatasheetError(f"{folder}: no runs")
    netlist = netlist_of(runs)
    return f"model, against {netlist}" if bench == "model" else netlist


def simple_table(rows):
    widths = [max(len(line[column]) for line in [COLUMNS] + rows) for column in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(COLUMNS, widths)).rstrip(), rule]
    for line in rows:
        # a blank first cell would join the line to the one above
        if not line[0]:
            raise DatasheetError(f"table line without a first cell: {line}")
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    return text + [rule]


def make_tables(values_path, label, limits_path, out):
    specs = load_limits(limits_path).get("spec", [])
    if not specs:
        raise DatasheetError(f"{limits_path}: no rows")
    values = read_values(values_path)
    spec_folder = os.path.dirname(os.path.abspath(values_path))
    status = read_status(os.path.join(spec_folder, "table.md"), specs)
    strays = sorted({item["row"] for item in values} - {spec["name"] for spec in specs})
    if strays:
        raise DatasheetError(f"{values_path}: rows not in the limits: {', '.join(strays)}")

    groups = {name: [] for name, _ in GROUPS}
    for spec in specs:
        found = [item for item in values if item["row"] == spec["name"]]
        for item in found:
            if item["unit"] != spec.get("unit", item["unit"]):
                raise DatasheetError(f"row {spec['name']}: unit {item['unit']}, the limits give {spec['unit']}")
        parameter, condition = condition_text(spec)
        if found:
            typical, worst = summarise(spec, found)
            netlist = row_netlist(spec, spec_folder)
            group = "stretch" if spec.get("stretch") else "binding"
        else:
            typical, worst, netlist, group = "", "not measured", "", "open"
        groups[group].append([parameter, condition, limit_text(spec), typical, worst, netlist, status[spec["name"]]])

    run_folder = os.path.relpath(os.path.dirname(spec_folder), ROOT)
    if run_folder.startswith(".."):
        run_folder = os.path.dirname(spec_folder)
    lines = [
        ".. Generated by scripts/datasheet.py, do not edit. Made by",
        f"   python3 scripts/datasheet.py tables {values_path} --label \"{label}\"",
        f"   from the run folder {run_folder}.",
        "",
        f"The figures in this section come from {label}.",
        "",
    ]
    for name, sentence in GROUPS:
        if groups[name]:
            lines += [sentence, ""] + simple_table(groups[name]) + [""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet.py: {out}")
    return 0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    curves = commands.add_parser("curves")
    curves.add_argument("runs")
    curves.add_argument("--out", default=os.path.join(ROOT, "doc"))
    curves.add_argument("--kick-train")
    curves.add_argument("--model-run")
    curves.add_argument("--limits", default=LIMITS)
    tables = commands.add_parser("tables")
    tables.add_argument("values")
    tables.add_argument("--label", required=True)
    tables.add_argument("--limits", default=LIMITS)
    tables.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_tables.rst"))
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.command == "curves":
            kick_train = arguments.kick_train or os.path.join(arguments.runs, "kick_train.csv")
            model_run = arguments.model_run or os.path.join(arguments.runs, "model", "spec", "model", "tt")
            return make_curves(arguments.runs, arguments.out, kick_train, model_run, arguments.limits)
        return make_tables(arguments.values, arguments.label, arguments.limits, arguments.out)
    except (DatasheetError, MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
