#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  Figures of the olibuf benches from their data
# ---------------------------------------------------------------------------
"""Reads the tables that a bench wrote with wrdata and prints its figures.

Run as ``measure.py BENCH [FOLDER]``. FOLDER defaults to $SIGNOFF_DIR, the
run folder of the bench. Every figure is printed as ``name = value``. Any
missing, short or garbled input raises MeasureError and exits non-zero, so
that a run without its figures fails instead of passing silently.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_rows(path):
    """Column names and rows of values of a wrdata file written with
    wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, rows


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    names, rows = read_rows(path)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_point(path):
    """The one row of values of a file of names and one row (an operating
    point written with wrdata), by name."""
    names, rows = read_rows(path)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows of values, expected one")
    return dict(zip(names, rows[0]))


def column(table, name):
    wanted = {name.lower(), f"v({name.lower()})"}
    found = [key for key in table if key.lower() in wanted]
    if len(found) != 1:
        raise MeasureError(f"no single column {name} in {sorted(table)}")
    return table[found[0]]


# ---------------------------------------------------------------------------
# Waveform primitives
# ---------------------------------------------------------------------------

def crossing(x, y, level, direction, after=None):
    """First x at which y crosses level going up (+1) or down (-1)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    for k in range(1, len(x)):
        if after is not None and x[k - 1] < after:
            continue
        if direction > 0 and y[k - 1] < 0 <= y[k]:
            pass
        elif direction < 0 and y[k - 1] > 0 >= y[k]:
            pass
        else:
            continue
        span = y[k] - y[k - 1]
        share = 0.0 if span == 0 else -y[k - 1] / span
        return x[k - 1] + share * (x[k] - x[k - 1])
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g}")


def window_mean(t, v, start, stop):
    t = np.asarray(t)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g}")
    return float(np.mean(np.asarray(v)[inside]))


def window_peak(t, v, start, stop):
    """Largest |v| from start to stop."""
    t = np.asarray(t)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g}")
    return float(np.max(np.abs(np.asarray(v)[inside])))


def value_at(x, y, point):
    x = np.asarray(x)
    if point < min(x[0], x[-1]) or point > max(x[0], x[-1]):
        raise MeasureError(f"{point:g} lies outside the data")
    order = np.argsort(x)
    return float(np.interp(point, x[order], np.asarray(y)[order]))


# ---------------------------------------------------------------------------
# Settling, overshoot and deviation
# ---------------------------------------------------------------------------

def settle_time(t, v, start, final, band):
    """Time from start until v stays within band of final."""
    t = np.asarray(t)
    v = np.asarray(v)
    outside = np.nonzero((t >= start) & (np.abs(v - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("still outside the band at the end of the run")
    return float(t[last + 1] - start)


def overshoot(t, v, start, final):
    """Largest excursion past final, in the direction v travelled from start."""
    t = np.asarray(t)
    v = np.asarray(v)
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("no data after the start")
    rising = v[after][0] <= final
    excess = v[after] - final if rising else final - v[after]
    return max(0.0, float(np.max(excess)))


def peak_deviation(t, v, edges, settle_window):
    """Largest |v - level before the edge| between each edge and the next."""
    t = np.asarray(t)
    v = np.asarray(v)
    worst = 0.0
    bounds = list(edges) + [t[-1]]
    for edge, stop in zip(edges, bounds[1:]):
        base = window_mean(t, v, edge - settle_window, edge)
        inside = (t >= edge) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no data after the edge at {edge:g}")
        worst = max(worst, float(np.max(np.abs(v[inside] - base))))
    return worst


# ---------------------------------------------------------------------------
# Loop gain from a voltage and a current injection
# ---------------------------------------------------------------------------

def loop_gain(vx, vy, iy):
    """Loop gain by the general feedback theorem.

    vx, vy: voltages at the load and driver sides of a voltage injection.
    iy: current from the break into the driver side for a unit current
    injected at the load side.
    """
    vx = np.asarray(vx, dtype=complex)
    vy = np.asarray(vy, dtype=complex)
    iy = np.asarray(iy, dtype=complex)
    if np.any(vx == 0) or np.any(iy == 1):
        raise MeasureError("degenerate injection data")
    tv = -vy / vx
    ti = iy / (1 - iy)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin at the first downward crossing."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasureError("loop gain below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    for k in range(1, len(freq)):
        if magnitude[k - 1] > 0 >= magnitude[k]:
            share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
            log_f = math.log10(freq[k - 1]) + share * (math.log10(freq[k]) - math.log10(freq[k - 1]))
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            # the margin counts from -180 deg with the phase at DC taken as
            # 0, folded into (-180, 180] because whole turns cannot be told
            # apart once the phase has been sampled
            angle -= 360 * round(phase[0] / 360)
            margin = (180 + angle + 180) % 360 - 180
            return 10 ** log_f, 180.0 if margin == -180 else margin
    raise MeasureError("loop gain never falls through unity")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.6g}")


def bench_function(folder):
    table = read_table(os.path.join(folder, "function.dat"))
    t, vin, out, ready = (column(table, name) for name in ("time", "in", "out", "ready"))
    level = 0.5 * float(np.max(ready))
    t_ready = crossing(t, ready, level, +1)
    ends = [3e-6, 5e-6, 7e-6, 9e-6]
    if t_ready > ends[0] - 1e-6:
        raise MeasureError(f"READY rose late, at {t_ready:g} s")
    # the worst |OUT-IN| of each window, so that a ring does not average out
    errors = [window_peak(t, out - vin, end - 200e-9, end) for end in ends]
    emit("ready_us", t_ready * 1e6)
    for label, error in zip(("mid", "low", "high", "back"), errors):
        emit(f"err_{label}_mv", error * 1e3)
    emit("track_error_mv", max(errors) * 1e3)


WAKEUP_FINAL_WINDOW = 300e-9


def wakeup_figures(t, vin, out, pre, t_pd, t_stop):
    """Settle time, overshoot and replica error of one wake-up.

    The wake-up starts when PD falls at t_pd and is read up to t_stop, where
    PD rises again or the run ends. Its final value is the mean of OUT over
    the last WAKEUP_FINAL_WINDOW before t_stop.
    """
    t_pre_end = crossing(t, pre, 0.5 * float(np.max(pre)), -1, after=t_pd)
    if t_pre_end >= t_stop:
        raise MeasureError(f"PRE still high at {t_stop:g} s")
    inside = (t >= t_pd) & (t <= t_stop)
    final = window_mean(t, out, t_stop - WAKEUP_FINAL_WINDOW, t_stop)
    return {
        "pre_error_mv": (value_at(t, out, t_pre_end) - value_at(t, vin, t_pre_end)) * 1e3,
        "final_v": final,
        "settle_us": settle_time(t[inside], out[inside], t_pd, final, 2e-3) * 1e6,
        "overshoot_mv": overshoot(t[inside], out[inside], t_pd, final) * 1e3,
    }


def wakeup_edges(t, pd):
    """PD edges of the wake-up bench: first fall, rise, second fall."""
    half = 0.5 * float(np.max(pd))
    t_pd1 = crossing(t, pd, half, -1)
    t_up = crossing(t, pd, half, +1, after=t_pd1)
    return t_pd1, t_up, crossing(t, pd, half, -1, after=t_up)


def bench_wakeup(folder):
    """Two wake-ups, the second after 1 us of power-down; the rows take the worse."""
    table = read_table(os.path.join(folder, "wakeup.dat"))
    t, pd, vin, out, pre = (column(table, name) for name in ("time", "pd_in", "in", "out", "pre"))
    t_pd1, t_up, t_pd2 = wakeup_edges(t, pd)
    first = wakeup_figures(t, vin, out, pre, t_pd1, t_up)
    second = wakeup_figures(t, vin, out, pre, t_pd2, t[-1])
    for number, figures in ((1, first), (2, second)):
        for name, value in figures.items():
            stem, unit = name.rsplit("_", 1)
            emit(f"{stem}{number}_{unit}", value)
    emit("settle_us", max(first["settle_us"], second["settle_us"]))
    emit("overshoot_mv", max(first["overshoot_mv"], second["overshoot_mv"]))


def bench_loadstep(folder):
    table = read_table(os.path.join(folder, "loadstep.dat"))
    t, out = column(table, "time"), column(table, "out")
    emit("peak_dev_mv", peak_deviation(t, out, [1e-6, 3e-6], 100e-9) * 1e3)


OFFSET_DWELL = 0.45e-6
OFFSET_LEVELS = 33


def staircase_errors(t, vin, out, dwell, levels, window=60e-9):
    """Mean OUT-IN over the last window of every level of a staircase."""
    if t[-1] < levels * dwell - 1e-12:
        raise MeasureError(f"run ends at {t[-1]:g} s, before level {levels}")
    # each level ends 2 ns early, clear of the next step
    return np.array([window_mean(t, out - vin, (k + 1) * dwell - window, (k + 1) * dwell - 2e-9)
                     for k in range(levels)])


def bench_offset(folder):
    table = read_table(os.path.join(folder, "offset.dat"))
    t, vin, out = (column(table, name) for name in ("time", "in", "out"))
    errors = np.abs(staircase_errors(t, vin, out, OFFSET_DWELL, OFFSET_LEVELS))
    half = OFFSET_LEVELS // 2
    emit("up_mv", float(np.max(errors[:half + 1])) * 1e3)
    emit("down_mv", float(np.max(errors[half + 1:])) * 1e3)
    emit("max_abs_mv", float(np.max(errors)) * 1e3)


TRACK_DWELL = 1.1e-6
TRACK_STEP = 0.04
TRACK_READ_AFTER = 0.4e-6
TRACK_RAMP = (0.45, 1.15, 0.05e6)
TRACK_HOLD = 1.5e-6


def track_windows(vdd):
    """Read windows of the track bench: staircase levels, then the ramps.

    Returns (levels, ramps). Each level is (start, stop, IN) for the part of
    the level after the first TRACK_READ_AFTER, each ramp (start, stop).
    """
    steps = math.floor((vdd - 0.6) / TRACK_STEP + 0.5)
    if steps < 1:
        raise MeasureError(f"no staircase at AVDD {vdd:g} V")
    stair = (vdd - 0.6) / steps
    levels = []
    for k in range(2 * steps + 1):
        start = k * TRACK_DWELL
        height = 0.3 + stair * (k if k <= steps else 2 * steps - k)
        # each level ends 2 ns early, clear of the next step
        levels.append((start + TRACK_READ_AFTER, start + TRACK_DWELL - 2e-9, height))
    low, high, rate = TRACK_RAMP
    up = (2 * steps + 1) * TRACK_DWELL + TRACK_HOLD
    down = up + (high - low) / rate + TRACK_HOLD
    ramps = [(up, up + (high - low) / rate), (down, down + (high - low) / rate)]
    return levels, ramps


def bench_track(folder):
    table = read_table(os.path.join(folder, "track.dat"))
    t, vin, out, avdd = (column(table, name) for name in ("time", "in", "out", "avdd"))
    levels, ramps = track_windows(float(np.median(avdd)))
    if t[-1] < ramps[-1][1]:
        raise MeasureError(f"run ends at {t[-1]:g} s, before the last ramp ends")
    error = out - vin

    # every level must sit where the staircase puts it
    for start, stop, height in levels:
        if abs(window_mean(t, vin, start, stop) - height) > 2e-3:
            raise MeasureError(f"IN is not at {height:.4f} V from {start:g} to {stop:g} s")
    peaks = np.array([window_peak(t, error, start, stop) for start, stop, _ in levels])
    half = len(levels) // 2
    emit("stair_up_mv", float(np.max(peaks[:half + 1])) * 1e3)
    emit("stair_down_mv", float(np.max(peaks[half + 1:])) * 1e3)
    emit("stair_worst_level_v", levels[int(np.argmax(peaks))][2])

    worst = float(np.max(peaks))
    for label, (start, stop) in zip(("up", "down"), ramps):
        peak = window_peak(t, error, start, stop)
        emit(f"ramp_{label}_mv", peak * 1e3)
        worst = max(worst, peak)
    emit("track_error_mv", worst * 1e3)


def complex_column(table, name):
    return column(table, f"{name}_re") + 1j * column(table, f"{name}_im")


LOADS = ("0ma", "1ma", "2ma")


KICK_AT = 0.2e-6


def kick_damping(t, v, start):
    """Damping ratio from the first two half-cycles after a small kick.

    The deviation is taken from the level before the kick. The ratio of the
    extreme of the second half-cycle to that of the first is the half-cycle
    decrement of a second-order system. A deviation that never changes sign,
    or whose second half-cycle stays under 2% of the first, reads as 1 (no
    ring); a ring that grows reads negative.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = (t >= start - 0.1e-6) & (t < start)
    after = t >= start
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 20:
        raise MeasureError("too little data around the kick")
    d = v[after] - float(np.mean(v[before]))
    peak = float(np.max(np.abs(d)))
    if peak == 0:
        raise MeasureError("the kick does not move OUT")
    # the sign of the first clear excursion, then the half-cycles that follow
    first_big = int(np.nonzero(np.abs(d) > 0.2 * peak)[0][0])
    sign = np.sign(d[first_big])
    flips = np.nonzero(sign * d[first_big:] < 0)[0]
    if len(flips) == 0:
        return 1.0, peak
    half_one = sign * d[first_big:first_big + flips[0]]
    rest = -sign * d[first_big + flips[0]:]
    back = np.nonzero(rest < 0)[0]
    half_two = rest[:back[0]] if len(back) else rest
    first, second = float(np.max(half_one)), float(np.max(half_two))
    if second < 0.02 * first:
        return 1.0, peak
    decrement = math.log(first / second)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2), peak


def injection_table(paths):
    """The columns of the injection runs of one load, which must share their
    frequencies."""
    table = {}
    for path in paths:
        run = read_table(path)
        if "frequency" in table and not np.array_equal(table["frequency"], column(run, "frequency")):
            raise MeasureError(f"{path}: the injection runs differ in frequency")
        table.update(run)
    return table


def bench_stability(folder):
    worst = None
    for load in LOADS:
        table = injection_table(os.path.join(folder, f"stability_{loop}_{injection}_{load}.dat")
                                for loop in ("global", "local") for injection in ("v", "i"))
        margins = {loop: loop_margin(table, loop, load)[2] for loop in ("local", "global")}
        # the global reading is a margin only where the local loop, closed
        # during it, is stable
        valid = [margins["local"]] + ([margins["global"]] if margins["local"] > 0 else [])
        emit(f"global_valid_{load}", 1 if margins["local"] > 0 else 0)
        kick = read_table(os.path.join(folder, f"kick_{load}.dat"))
        zeta, peak = kick_damping(column(kick, "time"), column(kick, "out"), KICK_AT)
        emit(f"kick_zeta_{load}", zeta)
        emit(f"kick_peak_{load}_mv", peak * 1e3)
        least = min(valid)
        worst = least if worst is None else min(worst, least)
    emit("pm_deg", worst)


def bench_stability_closed(folder, ends, vout):
    """Margins of the gate break and the global break, every other loop
    closed, after IN's arrival from each end of the range.

    Each end's runs lie in FOLDER/END. The operating point of every load
    must keep the switch-line state that the arrival left, or the run
    fails: a margin of another detector state is not the one asked for.
    """
    least = {"gate": None, "global": None}
    for end in ends:
        sub = os.path.join(folder, end)
        arrival = read_point(os.path.join(sub, "arrive_state.dat"))
        if abs(column(arrival, "out") - vout) > 0.05:
            raise MeasureError(f"{end}: OUT is {column(arrival, 'out'):.4g} V at the end of the arrival")
        for load in LOADS:
            state = read_point(os.path.join(sub, f"closed_op_{load}.dat"))
            for line in ("s1", "s2"):
                if abs(column(state, line) - column(arrival, line)) > 0.3:
                    raise MeasureError(f"{end} {load}: {line} left the state of the arrival")
            if load == LOADS[0]:
                emit(f"arrive_step_{end}_mv", (column(state, "out") - column(arrival, "out")) * 1e3)
            table = injection_table(os.path.join(sub, f"closed_{loop}_{injection}_{load}.dat")
                                    for loop in ("gate", "global") for injection in ("v", "i"))
            for loop in ("gate", "global"):
                pm = loop_margin(table, loop, f"{end}_{load}")[2]
                least[loop] = pm if least[loop] is None else min(least[loop], pm)
    emit("pm_gate_deg", least["gate"])
    emit("pm_global_deg", least["global"])


def handoff_parts(table):
    """Held and built parts of a hand-off run, each split at its turn.

    The held part runs while mode is high, both followers on; the built
    part after mode has fallen. Each part's IN rises to its peak and falls.
    """
    t = column(table, "time")
    mode = column(table, "mode")
    held = mode > 0.5
    if np.count_nonzero(held) < 4 or np.count_nonzero(~held) < 4:
        raise MeasureError("the run has no held and built parts")
    start = int(np.argmax(~held))
    if np.any(held[start:]):
        raise MeasureError("mode rises again after the held part")
    vin = column(table, "in")
    parts = {}
    for name, span in (("held", slice(0, start)), ("built", slice(start, len(t)))):
        peak = span.start + int(np.argmax(vin[span]))
        if peak - span.start < 2 or span.stop - peak < 2:
            raise MeasureError(f"the {name} part does not rise and fall")
        parts[name] = (slice(span.start, peak + 1), slice(peak, span.stop))
    return parts


def reach_end(vin, headroom, label):
    """IN where a gate driver first runs out of headroom, or the ramp's end.

    A follower whose driver never runs out is given the end of the ramp,
    which can only understate its margin.
    """
    if headroom[0] <= 0:
        raise MeasureError(f"the {label} driver has no headroom at the start of its ramp")
    if np.all(headroom > 0):
        return float(vin[-1])
    return crossing(vin, headroom, 0.0, -1)


def handoff_levels(table):
    """Reaches and thresholds of one load, in volts.

    reach_n: IN, rising with both followers held on, where AVDD - GN first
    falls to the saturation voltage of the source that feeds GN.
    reach_p: IN, falling with both held on, where GP first falls to the
    saturation voltage of the sink that pulls it.
    Thresholds are taken where d1 (SW1) and d2 (SW2) cross AVDD/2.
    """
    parts = handoff_parts(table)
    vin = column(table, "in")
    avdd = column(table, "avdd")
    rise, fall = parts["held"]
    headroom_n = avdd - column(table, "xd.gn") - column(table, "vsat_gn")
    headroom_p = column(table, "xd.gp") - column(table, "vsat_gp")
    levels = {
        "reach_n": reach_end(vin[rise], headroom_n[rise], "GN"),
        "reach_p": reach_end(vin[fall], headroom_p[fall], "GP"),
    }
    rise, fall = parts["built"]
    sw1, sw2 = column(table, "d1"), column(table, "d2")
    high = 0.5 * float(np.max(avdd))
    levels["th_r"] = crossing(vin[rise], sw1[rise], high, +1)
    levels["tl_r"] = crossing(vin[rise], sw2[rise], high, -1)
    levels["th_f"] = crossing(vin[fall], sw1[fall], high, -1)
    levels["tl_f"] = crossing(vin[fall], sw2[fall], high, +1)
    return levels


def handoff_margins(levels):
    """Margin of each threshold inside the overlap of the two reaches.

    Falling thresholds are held against the reach of MPSF below them, rising
    ones against the reach of MNSF above them. Hysteresis puts each rising
    threshold above its falling one, so these four bound all of them.
    """
    return {
        "tl_f": levels["tl_f"] - levels["reach_p"],
        "th_f": levels["th_f"] - levels["reach_p"],
        "tl_r": levels["reach_n"] - levels["tl_r"],
        "th_r": levels["reach_n"] - levels["th_r"],
    }


HANDOFF_LOADS = ("0ma", "2ma")


def bench_handoff(folder):
    worst = None
    for load in HANDOFF_LOADS:
        table = read_table(os.path.join(folder, f"handoff_{load}.dat"))
        levels = handoff_levels(table)
        for name in ("reach_p", "reach_n", "tl_f", "tl_r", "th_f", "th_r"):
            emit(f"{name}_{load}", levels[name])
        margins = handoff_margins(levels)
        for name, value in margins.items():
            emit(f"margin_{name}_{load}_mv", value * 1e3)

        # OUT-IN over the built ramps from 0.45 V up, which shows a buffer
        # that rings; the settling after the held part is left out
        vin = column(table, "in")
        rise, fall = handoff_parts(table)["built"]
        span = slice(rise.start, fall.stop)
        error = (column(table, "out")[span] - vin[span])[vin[span] >= 0.45]
        if len(error) < 2:
            raise MeasureError("the built ramps never reach 0.45 V")
        emit(f"out_error_pp_{load}_mv", float(np.ptp(error)) * 1e3)

        # follower gate drives 10 mV each side of every threshold, from the
        # stage's ports, so that a drawn and extracted stage gives them too
        drives = {"vgs_mnsf": column(table, "xd.gn") - column(table, "out"),
                  "vsg_mpsf": column(table, "out") - column(table, "xd.gp")}
        for name in ("tl_f", "tl_r", "th_f", "th_r"):
            part = fall if name.endswith("_f") else rise
            for side, shift in (("below", -0.01), ("above", 0.01)):
                for device, drive in drives.items():
                    value = value_at(vin[part], drive[part], levels[name] + shift)
                    emit(f"{device}_{name}_{side}_{load}_mv", value * 1e3)

        least = min(margins.values())
        worst = least if worst is None else min(worst, least)
    emit("margin_mv", worst * 1e3)


def window(t, v, start, stop):
    t = np.asarray(t)
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g}")
    return t[inside], np.asarray(v)[inside]


def bench_kicks(folder):
    table = read_table(os.path.join(folder, "kicks.dat"))
    t, out = column(table, "time"), column(table, "out")
    for label, edge, stop in (("pos", 1e-6, 3e-6), ("neg", 3e-6, t[-1])):
        base = window_mean(t, out, edge - 100e-9, edge - 1e-9)
        t_kick, out_kick = window(t, out, edge, stop)
        emit(f"kick_{label}_mv", float(np.max(np.abs(out_kick - base))) * 1e3)
        _, out_tail = window(t, out, stop - 0.5e-6, stop)
        emit(f"tail_pp_{label}_mv", float(np.ptp(out_tail)) * 1e3)
        try:
            emit(f"recover_{label}_us", settle_time(t_kick, out_kick, edge, base, 2e-3) * 1e6)
        except MeasureError:
            # a run that never settles back is a result of its own
            emit(f"recovered_{label}", 0)


def bench_pd_pulse(folder):
    table = read_table(os.path.join(folder, "pd_pulse.dat"))
    t, pd, vin, out = (column(table, name) for name in ("time", "pd_in", "in", "out"))
    high = 0.5 * float(np.max(pd))
    outputs = ("en_bias", "en_amp", "pre", "close", "ready")

    # every output low 10 ns after each rise of PD
    stuck = 0
    start = 0.0
    rises = []
    for _ in range(10):
        try:
            rise = crossing(t, pd, high, +1, after=start)
        except MeasureError:
            break
        rises.append(rise)
        start = rise
        for name in outputs:
            if value_at(t, column(table, name), rise + 10e-9) > high:
                stuck += 1
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} PD pulses found, expected 2")
    last_fall = crossing(t, pd, high, -1, after=rises[-1])
    ready = crossing(t, column(table, "ready"), high, +1, after=last_fall)
    final = window_mean(t, out, t[-1] - 300e-9, t[-1])
    emit("pd_pulses", len(rises))
    emit("stuck_outputs", stuck)
    emit("ready_after_restart_us", (ready - last_fall) * 1e6)
    emit("final_error_mv", (final - window_mean(t, vin, t[-1] - 300e-9, t[-1])) * 1e3)
    emit("settle_after_restart_us", settle_time(t, out, last_fall, final, 2e-3) * 1e6)
    emit("overshoot_after_restart_mv", overshoot(t, out, last_fall, final) * 1e3)


def bench_overrange(folder):
    table = read_table(os.path.join(folder, "overrange.dat"))
    t, vin, out = (column(table, name) for name in ("time", "in", "out"))
    for label, start, back, stop in (("low", 1e-6, 3.01e-6, 5e-6), ("high", 5e-6, 7.01e-6, t[-1])):
        t_out, out_over = window(t, out, start + 0.5e-6, back - 0.01e-6)
        clip = float(np.min(out_over)) if label == "low" else float(np.max(out_over))
        emit(f"clip_{label}_v", clip)
        t_back, out_back = window(t, out, back, stop)
        final = window_mean(t, vin, stop - 200e-9, stop)
        emit(f"recover_{label}_us", settle_time(t_back, out_back, back, final, 2e-3) * 1e6)
        emit(f"error_after_{label}_mv", (window_mean(t, out, stop - 200e-9, stop) - final) * 1e3)


def log_interp(freq, values, point):
    """Complex values at one frequency, interpolated on a log axis."""
    freq = np.asarray(freq, dtype=float)
    if point < freq[0] or point > freq[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep")
    values = np.asarray(values, dtype=complex)
    where = np.log(point)
    return complex(np.interp(where, np.log(freq), values.real),
                   np.interp(where, np.log(freq), values.imag))


def loop_margin(table, loop, load):
    """Prints the crossover and margin of one loop; returns gain, fc, pm."""
    gain = loop_gain(complex_column(table, f"{loop}_vx"),
                     complex_column(table, f"{loop}_vy"),
                     complex_column(table, f"{loop}_iy"))
    fc, pm = phase_margin(column(table, "frequency"), gain)
    emit(f"ugf_{loop}_{load}_mhz", fc / 1e6)
    emit(f"pm_{loop}_{load}_deg", pm)
    return gain, fc, pm


def bench_loops(folder):
    for load in LOADS:
        table = read_table(os.path.join(folder, f"loops_{load}.dat"))
        freq = column(table, "frequency")
        admittance = complex_column(table, "y")
        for point, label in ((2e6, "2m"), (8e6, "8m"), (24e6, "24m")):
            emit(f"y_stage_{label}_{load}_ms", abs(log_interp(freq, admittance, point)) * 1e3)
        for loop in ("local", "global"):
            gain, fc, _ = loop_margin(table, loop, load)
            if loop == "global":
                emit(f"loop_2m_{load}", abs(1 + log_interp(freq, gain, 2e6)))
                ota = complex_column(table, "ota")
                phase = np.degrees(np.unwrap(np.angle(ota)))
                emit(f"ota_lag_{load}_deg", -float(np.interp(np.log(fc), np.log(freq), phase)))
        emit(f"zout_2m_{load}_ohm", abs(log_interp(freq, complex_column(table, "zout"), 2e6)))
        supply = complex_column(table, "supply")
        emit(f"psrr_1m_{load}_db", -20 * math.log10(abs(log_interp(freq, supply, 1e6))))


BENCHES = {
    "function": bench_function,
    "wakeup": bench_wakeup,
    "loadstep": bench_loadstep,
    "offset": bench_offset,
    "track": bench_track,
    "stability": bench_stability,
    "handoff": bench_handoff,
    "kicks": bench_kicks,
    "pd_pulse": bench_pd_pulse,
    "overrange": bench_overrange,
    "loops": bench_loops,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
