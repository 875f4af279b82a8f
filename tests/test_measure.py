# ---------------------------------------------------------------------------
# test_measure.py  Bench figures on signals with known answers
# ---------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "a.dat"
    write_table(path, {"time": np.arange(4.0), "v(out)": np.array([1.0, 2.0, 3.0, 4.0])})
    table = measure.read_table(str(path))
    assert measure.column(table, "out")[2] == 3.0


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n0 1\n",
    "time v(out)\n0 1\n1 2 3\n",
    "time v(out)\n0 1\n1 abc\n",
    "time v(out)\n0 1\n1 nan\n",
    "time time\n0 1\n1 2\n",
])
def test_read_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "none.dat"))


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(3)}, "out")


def test_main_fails_without_data(tmp_path, capsys):
    assert measure.main(["measure.py", "wakeup", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "nobench", str(tmp_path)]) == 2


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def test_crossing_direction_and_position():
    x = np.linspace(0, 1, 11)
    y = 2 * x
    assert measure.crossing(x, y, 0.5, +1) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        measure.crossing(x, y, 0.5, -1)
    assert measure.crossing(x[::-1], y[::-1], 0.5, -1) == pytest.approx(0.25)


def test_settle_time_of_exponential():
    tau = 100e-9
    t = np.linspace(0, 3e-6, 30001)
    v = 1.2 * (1 - np.exp(-t / tau))
    expected = tau * math.log(1.2 / 2e-3)
    assert measure.settle_time(t, v, 0.0, 1.2, 2e-3) == pytest.approx(expected, rel=0.01)
    assert measure.settle_time(t, v, 0.2e-6, 1.2, 2e-3) == pytest.approx(expected - 0.2e-6, rel=0.01)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t * 1e6, 0.0, 2.0, 2e-3)


def test_overshoot_both_directions():
    t = np.linspace(0, 1, 101)
    rising = np.minimum(t * 4, 1.015)
    rising[60:] = 1.0
    assert measure.overshoot(t, rising, 0.0, 1.0) == pytest.approx(0.015)
    falling = 2.0 - rising
    assert measure.overshoot(t, falling, 0.0, 1.0) == pytest.approx(0.015)
    assert measure.overshoot(t, np.minimum(t * 4, 1.0), 0.0, 1.0) == 0.0


@pytest.mark.parametrize("first, second", [(0.030, 0.020), (0.020, 0.030)])
def test_peak_deviation_takes_the_worse_edge(first, second):
    t = np.linspace(0, 5e-6, 5001)
    v = np.full_like(t, 0.9)
    v[(t > 1.1e-6) & (t < 1.2e-6)] -= first
    v[(t > 3.1e-6) & (t < 3.2e-6)] += second
    assert measure.peak_deviation(t, v, [1e-6, 3e-6], 100e-9) == pytest.approx(0.030)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def two_pole_injections(freq, gain, pole1, pole2, r_driver, r_load, c_load):
    """Injection data of a VCVS driver with output resistance into an RC load."""
    s = 2j * np.pi * freq
    amp = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    z_load = r_load / (1 + s * r_load * c_load)
    vx = 1 / (1 + amp + r_driver / z_load)
    vy = vx - 1
    v = 1 / (1 / z_load + (1 + amp) / r_driver)
    iy = v * (1 + amp) / r_driver
    true_gain = amp * z_load / (z_load + r_driver)
    return vx, vy, iy, true_gain


def reference_margin(function, low, high):
    """Bisection on |T| = 1 of an analytic loop gain, independent of measure."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    angle = math.degrees(np.angle(function(low)))
    return low, 180 + angle


def test_loop_gain_recovers_the_true_loop():
    freq = np.logspace(1, 9, 801)
    vx, vy, iy, true_gain = two_pole_injections(freq, 1000, 1e4, 20e6, 5e3, 20e3, 1e-12)
    assert np.allclose(measure.loop_gain(vx, vy, iy), true_gain, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(1, 9, 1601)
    vx, vy, iy, _ = two_pole_injections(freq, 1000, 1e4, 20e6, 5e3, 20e3, 1e-12)
    fc, pm = measure.phase_margin(freq, measure.loop_gain(vx, vy, iy))

    def analytic(f):
        s = 2j * np.pi * f
        amp = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 20e6)))
        z_load = 20e3 / (1 + s * 20e3 * 1e-12)
        return amp * z_load / (z_load + 5e3)

    fc_ref, pm_ref = reference_margin(analytic, 1e3, 1e9)
    assert fc == pytest.approx(fc_ref, rel=0.01)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    assert 20 < pm < 60


def test_phase_margin_fails_without_crossing():
    freq = np.logspace(1, 6, 11)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, np.full(11, 10.0 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, np.full(11, 0.5 + 0j))


# ---------------------------------------------------------------------------
# Bench figures from written tables
# ---------------------------------------------------------------------------

def staircase(errors):
    dwell = measure.OFFSET_DWELL
    t = np.linspace(0, dwell * len(errors), 20 * len(errors) + 1)
    level = np.minimum((t / dwell).astype(int), len(errors) - 1)
    vin = 0.3 + 0.05 * level
    return t, vin, vin + np.asarray(errors)[level]


@pytest.mark.parametrize("worst_first", [True, False])
def test_offset_takes_the_worse_direction(tmp_path, capsys, worst_first):
    errors = np.full(measure.OFFSET_LEVELS, 0.001)
    errors[3 if worst_first else 28] = -0.006
    errors[28 if worst_first else 3] = 0.004
    t, vin, out = staircase(errors)
    write_table(tmp_path / "offset.dat", {"time": t, "v(in)": vin, "v(out)": out})
    measure.bench_offset(str(tmp_path))
    text = capsys.readouterr().out
    assert "max_abs_mv = 6\n" in text
    assert ("up_mv = 6\n" in text) == worst_first


def test_offset_fails_on_a_short_run(tmp_path):
    t, vin, out = staircase(np.zeros(measure.OFFSET_LEVELS - 3))
    write_table(tmp_path / "offset.dat", {"time": t, "v(in)": vin, "v(out)": out})
    with pytest.raises(MeasureError):
        measure.bench_offset(str(tmp_path))


def wakeup_run(overshoot1=0.0, overshoot2=0.0, stop=6.975e-6):
    """PD as the wake-up bench drives it; OUT rises to IN after each fall.

    OUT settles exponentially (tau 100 ns) 0.9 us after PD falls, with a
    bump of the given height 0.2 us later, and falls to 0 while PD is high.
    """
    t = np.arange(0, stop, 1e-9)
    falls, rise = (100e-9, 4475e-9), 3475e-9
    pd = np.where((t < falls[0]) | ((t >= rise) & (t < falls[1])), 1.8, 0.0)
    pre = np.zeros_like(t)
    out = np.zeros_like(t)
    for fall, bump in zip(falls, (overshoot1, overshoot2)):
        start = fall + 0.9e-6
        pre = np.where((t >= fall + 0.5e-6) & (t < start), 1.8, pre)
        rising = (t >= start) & ((t < rise) if fall < rise else (t >= fall))
        out = np.where(rising, 1.2 * (1 - np.exp(-(t - start) / 100e-9)), out)
        out = np.where(rising & (t >= start + 0.2e-6) & (t < start + 0.25e-6), 1.2 + bump, out)
    return {"time": t, "v(pd_in)": pd, "v(in)": np.full_like(t, 1.2), "v(out)": out, "v(pre)": pre}


@pytest.mark.parametrize("bumps", [(0.0, 0.05), (0.05, 0.0)])
def test_wakeup_takes_the_worse_of_two(tmp_path, capsys, bumps):
    write_table(tmp_path / "wakeup.dat", wakeup_run(*bumps))
    measure.bench_wakeup(str(tmp_path))
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.splitlines())
    bumped, clean = (1, 2) if bumps[0] else (2, 1)
    assert float(figures["overshoot_mv"]) == pytest.approx(50, abs=0.01)
    assert float(figures[f"overshoot{bumped}_mv"]) == pytest.approx(50, abs=0.01)
    assert float(figures[f"overshoot{clean}_mv"]) < 0.01
    expected = 0.9 + 0.1 * math.log(1.2 / 2e-3)
    assert float(figures["settle1_us"]) == pytest.approx(expected, rel=0.01)
    assert float(figures["settle2_us"]) == pytest.approx(expected, rel=0.01)
    assert float(figures["settle_us"]) == pytest.approx(expected, rel=0.01)


def test_wakeup_fails_without_a_second_wakeup(tmp_path):
    write_table(tmp_path / "wakeup.dat", wakeup_run(stop=4e-6))
    with pytest.raises(MeasureError):
        measure.bench_wakeup(str(tmp_path))


def track_run(vdd=1.8, spikes=(), stop=None):
    """IN as the track bench drives it, OUT 0.5 mV above, plus spikes.

    Each spike is (time, error in V) and lasts 20 ns.
    """
    levels, ramps = measure.track_windows(vdd)
    end = ramps[-1][1] + 1e-6 if stop is None else stop
    t = np.arange(0, end, 5e-9)
    steps = round((vdd - 0.6) / measure.TRACK_STEP)
    stair = (vdd - 0.6) / steps
    k = np.floor(t / measure.TRACK_DWELL)
    vin = 0.3 + stair * np.where(k <= steps, k, np.maximum(2 * steps - k, 0))
    low, high, rate = measure.TRACK_RAMP
    (up0, up1), (down0, down1) = ramps
    after = t >= (2 * steps + 1) * measure.TRACK_DWELL
    vin = np.where(after, low, vin)
    vin = np.where((t >= up0) & (t < up1), low + rate * (t - up0), vin)
    vin = np.where((t >= up1) & (t < down0), high, vin)
    vin = np.where((t >= down0) & (t < down1), high - rate * (t - down0), vin)
    out = vin + 0.5e-3
    for at, error in spikes:
        out = np.where((t >= at) & (t < at + 20e-9), vin + error, out)
    return {"time": t, "v(in)": vin, "v(out)": out, "v(avdd)": np.full_like(t, vdd)}


@pytest.mark.parametrize("worst_up", [True, False])
def test_track_takes_the_worst_level_and_skips_the_settling(tmp_path, capsys, worst_up):
    levels, ramps = measure.track_windows(1.8)
    up, down = levels[10][0], levels[50][0]
    spikes = [(up + 0.1e-6, 0.005 if worst_up else 0.003),
              (down + 0.2e-6, -0.003 if worst_up else -0.005),
              # inside the first 0.4 us of a level, which is not read
              (levels[20][0] - 0.2e-6, 0.020)]
    write_table(tmp_path / "track.dat", track_run(spikes=spikes))
    measure.bench_track(str(tmp_path))
    text = capsys.readouterr().out
    assert ("stair_up_mv = 5\n" in text) == worst_up
    assert ("stair_down_mv = 5\n" in text) != worst_up
    assert "ramp_up_mv = 0.5\n" in text
    assert "track_error_mv = 5\n" in text


def test_track_reads_a_ramp_spike(tmp_path, capsys):
    levels, ramps = measure.track_windows(1.62)
    spikes = [(ramps[1][0] + 3e-6, -0.007)]
    write_table(tmp_path / "track.dat", track_run(vdd=1.62, spikes=spikes))
    measure.bench_track(str(tmp_path))
    text = capsys.readouterr().out
    assert "ramp_down_mv = 7\n" in text
    assert "track_error_mv = 7\n" in text


def test_track_windows_follow_avdd():
    low, high = measure.track_windows(1.62), measure.track_windows(1.98)
    # 26 steps of 39.2 mV at 1.62 V, 35 steps of 39.4 mV at 1.98 V
    assert len(low[0]) == 53 and len(high[0]) == 71
    assert low[0][26][2] == pytest.approx(1.32)
    assert high[0][35][2] == pytest.approx(1.68)
    assert low[1][0][1] - low[1][0][0] == pytest.approx(14e-6)


def test_track_fails_on_a_short_run(tmp_path):
    levels, ramps = measure.track_windows(1.8)
    write_table(tmp_path / "track.dat", track_run(stop=ramps[1][0]))
    with pytest.raises(MeasureError):
        measure.bench_track(str(tmp_path))


def test_track_fails_when_in_is_off_its_levels(tmp_path):
    run = track_run(vdd=1.8)
    # the staircase of 1.8 V read as if AVDD were 1.62 V
    run["v(avdd)"] = np.full_like(run["time"], 1.62)
    write_table(tmp_path / "track.dat", run)
    with pytest.raises(MeasureError):
        measure.bench_track(str(tmp_path))


def test_track_fails_without_avdd(tmp_path):
    run = track_run()
    del run["v(avdd)"]
    write_table(tmp_path / "track.dat", run)
    with pytest.raises(MeasureError):
        measure.bench_track(str(tmp_path))


def test_function_tracking_error_and_late_ready(tmp_path, capsys):
    t = np.linspace(0, 9e-6, 9001)
    vin = np.full_like(t, 0.9)
    out = vin + 0.001
    out[(t > 4.5e-6) & (t <= 5e-6)] = 0.9 - 0.003
    ready = np.where(t > 1.6e-6, 1.8, 0.0)
    write_table(tmp_path / "function.dat", {"time": t, "in": vin, "out": out, "ready": ready})
    measure.bench_function(str(tmp_path))
    text = capsys.readouterr().out
    assert "track_error_mv = 3\n" in text
    ready_us = float(text.split("ready_us = ")[1].split()[0])
    assert ready_us == pytest.approx(1.6, abs=0.002)
    write_table(tmp_path / "function.dat", {"time": t, "in": vin, "out": out, "ready": np.zeros_like(t)})
    with pytest.raises(MeasureError):
        measure.bench_function(str(tmp_path))


def test_function_catches_a_ring_that_averages_out(tmp_path, capsys):
    # 1 mV of offset with a 4.5 mV ring at 11.7 MHz over the last window of
    # every level: the mean is about 1 mV, the worst error 5.5 mV
    t = np.linspace(0, 9e-6, 90001)
    vin = np.full_like(t, 0.9)
    ring = 0.0045 * np.sin(2 * np.pi * 11.7e6 * t)
    out = vin + 0.001 + ring
    out[(t > 2.5e-6) & (t <= 3e-6)] = 0.9 - 0.001 - ring[(t > 2.5e-6) & (t <= 3e-6)]
    ready = np.where(t > 1.6e-6, 1.8, 0.0)
    write_table(tmp_path / "function.dat", {"time": t, "in": vin, "out": out, "ready": ready})
    measure.bench_function(str(tmp_path))
    text = capsys.readouterr().out
    worst = float(text.split("track_error_mv = ")[1].split()[0])
    assert worst == pytest.approx(5.5, abs=0.05)
    first = float(text.split("err_mid_mv = ")[1].split()[0])
    assert first == pytest.approx(5.5, abs=0.05)


def handoff_table(levels, avdd=1.8, vsat=0.1, points=2001):
    """A hand-off run with known reaches and thresholds.

    Held part: IN 0.3 V to 1.5 V and back with GN = IN + Vgs and GP = IN -
    Vsg, so that each driver runs out of headroom exactly at its reach.
    Built part: the same trip with d1 and d2 switching at the thresholds.
    """
    ramp = np.linspace(0.3, 1.5, points)
    vin = np.concatenate([ramp, ramp[::-1], ramp[1:], ramp[::-1]])
    t = np.arange(len(vin)) * 10e-9
    held = np.arange(len(vin)) < 2 * points
    rising = np.concatenate([np.ones(points, bool), np.zeros(points, bool),
                             np.ones(points - 1, bool), np.zeros(points, bool)])
    gn = vin + (avdd - vsat - levels["reach_n"])
    gp = vin - (levels["reach_p"] - vsat)
    sw1 = np.where(rising, vin > levels["th_r"], vin > levels["th_f"]) * avdd
    sw2 = np.where(rising, vin < levels["tl_r"], vin < levels["tl_f"]) * avdd
    return {
        "time": t, "v(in)": vin, "v(avdd)": np.full_like(t, avdd), "v(out)": vin,
        "v(mode)": held * 1.8, "v(d1)": sw1 * ~held, "v(d2)": sw2 * ~held,
        "v(xd.gn)": gn, "v(xd.gp)": gp,
        "vsat_gn": np.full_like(t, vsat), "vsat_gp": np.full_like(t, vsat),
    }


GOOD = {"reach_p": 0.70, "tl_f": 0.7905, "tl_r": 0.8105, "th_f": 0.8305, "th_r": 0.8505, "reach_n": 0.95}


def test_handoff_levels_of_a_known_run():
    levels = measure.handoff_levels(handoff_table(GOOD))
    for name, value in GOOD.items():
        assert levels[name] == pytest.approx(value, abs=1e-3), name
    margins = measure.handoff_margins(levels)
    assert margins["tl_f"] == pytest.approx(0.0905, abs=1e-3)
    assert margins["th_f"] == pytest.approx(0.1305, abs=1e-3)
    assert margins["tl_r"] == pytest.approx(0.1395, abs=1e-3)
    assert margins["th_r"] == pytest.approx(0.0995, abs=1e-3)


def test_handoff_margin_is_negative_outside_the_overlap():
    outside = dict(GOOD, reach_p=0.80, reach_n=0.84)
    margins = measure.handoff_margins(measure.handoff_levels(handoff_table(outside)))
    assert margins["tl_f"] == pytest.approx(-0.0095, abs=1e-3)
    assert margins["th_r"] == pytest.approx(-0.0105, abs=1e-3)


def test_handoff_thresholds_may_cross():
    crossed = dict(GOOD, tl_f=0.84, tl_r=0.85, th_f=0.80, th_r=0.81)
    levels = measure.handoff_levels(handoff_table(crossed))
    assert levels["tl_r"] == pytest.approx(0.85, abs=1e-3)
    assert levels["th_r"] == pytest.approx(0.81, abs=1e-3)
    assert min(measure.handoff_margins(levels).values()) == pytest.approx(0.10, abs=1e-3)


@pytest.mark.parametrize("tight_first", [True, False])
def test_handoff_takes_the_worst_of_0_and_2_ma(tmp_path, capsys, tight_first):
    tight = dict(GOOD, reach_n=0.8705)
    loads = {"0ma": tight if tight_first else GOOD, "2ma": GOOD if tight_first else tight}
    for load, levels in loads.items():
        write_table(tmp_path / f"handoff_{load}.dat", handoff_table(levels))
    measure.bench_handoff(str(tmp_path))
    text = capsys.readouterr().out
    assert float(text.split("margin_mv = ")[1].split()[0]) == pytest.approx(20, abs=1)
    assert float(text.split("reach_n_2ma = ")[1].split()[0]) == pytest.approx(
        loads["2ma"]["reach_n"], abs=1e-3)
    # OUT follows IN in the table, GP sits reach_p - vsat below it
    assert float(text.split("vsg_mpsf_tl_f_below_0ma_mv = ")[1].split()[0]) == pytest.approx(
        (GOOD["reach_p"] - 0.1) * 1e3, abs=1)
    assert float(text.split("out_error_pp_0ma_mv = ")[1].split()[0]) == pytest.approx(0)


def test_handoff_out_error_of_a_ringing_buffer(tmp_path, capsys):
    for load in measure.LOADS:
        table = handoff_table(GOOD)
        built = table["v(mode)"] < 0.9
        ring = 0.03 * np.sin(np.arange(len(table["time"])) / 3.0)
        table["v(out)"] = table["v(out)"] + np.where(built, ring, 0.0)
        write_table(tmp_path / f"handoff_{load}.dat", table)
    measure.bench_handoff(str(tmp_path))
    text = capsys.readouterr().out
    assert float(text.split("out_error_pp_2ma_mv = ")[1].split()[0]) == pytest.approx(60, abs=0.5)


def test_handoff_reach_beyond_the_ramp_is_bounded():
    wide = dict(GOOD, reach_p=0.20, reach_n=1.7)
    levels = measure.handoff_levels(handoff_table(wide))
    assert levels["reach_p"] == pytest.approx(0.3)
    assert levels["reach_n"] == pytest.approx(1.5)


def test_handoff_fails_without_headroom_at_the_start():
    with pytest.raises(MeasureError):
        measure.handoff_levels(handoff_table(dict(GOOD, reach_n=0.25)))


def test_handoff_fails_without_a_built_part():
    table = handoff_table(GOOD)
    table["v(mode)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(MeasureError):
        measure.handoff_levels(table)


def test_handoff_fails_without_a_switch_edge():
    table = handoff_table(GOOD)
    table["v(d1)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        measure.handoff_levels(table)


@pytest.mark.parametrize("case", ["handoff_no_vsat.dat", "handoff_garbled.dat"])
def test_handoff_fails_on_bad_input(tmp_path, case):
    source = os.path.join(os.path.dirname(__file__), "cases", case)
    for load in measure.LOADS:
        shutil.copy(source, tmp_path / f"handoff_{load}.dat")
    with pytest.raises(MeasureError):
        measure.bench_handoff(str(tmp_path))


def test_handoff_fails_on_a_missing_load(tmp_path):
    for load in ("0ma", "1ma"):
        write_table(tmp_path / f"handoff_{load}.dat", handoff_table(GOOD))
    with pytest.raises(MeasureError):
        measure.bench_handoff(str(tmp_path))


def test_kicks_both_signs(tmp_path, capsys):
    t = np.linspace(0, 5e-6, 50001)
    out = np.full_like(t, 0.3)
    tau = 50e-9
    after_pos = t >= 1e-6
    out[after_pos] += 0.040 * np.exp(-(t[after_pos] - 1e-6) / tau)
    after_neg = t >= 3e-6
    out[after_neg] -= 0.025 * np.exp(-(t[after_neg] - 3e-6) / tau)
    write_table(tmp_path / "kicks.dat", {"time": t, "in": np.full_like(t, 0.3), "out": out})
    measure.bench_kicks(str(tmp_path))
    text = capsys.readouterr().out
    assert float(text.split("kick_pos_mv = ")[1].split()[0]) == pytest.approx(40, abs=0.1)
    assert float(text.split("kick_neg_mv = ")[1].split()[0]) == pytest.approx(25, abs=0.1)
    recover = float(text.split("recover_pos_us = ")[1].split()[0])
    assert recover == pytest.approx(tau * math.log(40 / 2) * 1e6, rel=0.02)


def test_phase_margin_folds_whole_turns():
    freq = np.logspace(3, 8, 501)
    s = 2j * np.pi * freq
    # three coincident poles and a delay: a negative margin, sampled densely
    gain = 100 / (1 + s / (2 * np.pi * 1e5)) ** 3 * np.exp(-s * 20e-9)
    fc, pm = measure.phase_margin(freq, gain)
    reference = 180 + math.degrees(-3 * math.atan(fc / 1e5) - 2 * math.pi * fc * 20e-9)
    assert pm == pytest.approx(reference, abs=0.5)
    assert -180 < pm < 0


def test_crossing_after_moves_past_each_edge():
    t = np.linspace(0, 10, 1001)
    pulses = ((t > 2) & (t < 3)) | ((t > 6) & (t < 7))
    first = measure.crossing(t, pulses * 1.0, 0.5, +1)
    second = measure.crossing(t, pulses * 1.0, 0.5, +1, after=first)
    assert first == pytest.approx(2.0, abs=0.02)
    assert second == pytest.approx(6.0, abs=0.02)
    with pytest.raises(MeasureError):
        measure.crossing(t, pulses * 1.0, 0.5, +1, after=second)


# ---------------------------------------------------------------------------
# Stability: kick damping and the least valid margin
# ---------------------------------------------------------------------------

def kick_wave(zeta, freq=10e6, peak=2e-3, level=0.9):
    t = np.linspace(0, 0.7e-6, 7001)
    start = measure.KICK_AT
    after = np.clip(t - start, 0, None)
    w = 2 * np.pi * freq
    if zeta < 1:
        wd = w * math.sqrt(1 - zeta ** 2)
        d = peak * np.exp(-zeta * w * after) * np.sin(wd * after)
    else:
        d = peak * (np.exp(-w * after / 4) - np.exp(-4 * w * after))
    return t, level + np.where(t >= start, d, 0.0)


@pytest.mark.parametrize("zeta", [0.05, 0.3, 0.6])
def test_kick_damping_of_a_known_ring(zeta):
    t, v = kick_wave(zeta)
    found, _ = measure.kick_damping(t, v, measure.KICK_AT)
    assert found == pytest.approx(zeta, abs=0.02)


def test_kick_damping_without_ring_and_with_growth():
    t, v = kick_wave(2.0)
    assert measure.kick_damping(t, v, measure.KICK_AT)[0] == 1.0
    t = np.linspace(0, 0.7e-6, 7001)
    after = np.clip(t - measure.KICK_AT, 0, None)
    growing = 0.9 + np.where(after > 0, 1e-4 * np.exp(2e6 * after) * np.sin(2 * np.pi * 10e6 * after), 0)
    # a decrement of -ln(exp(2e6 * 50 ns)) = -0.1 per half-cycle
    zeta, _ = measure.kick_damping(t, growing, measure.KICK_AT)
    assert zeta == pytest.approx(-0.1 / math.sqrt(math.pi ** 2 + 0.01), abs=0.005)


def test_kick_damping_fails_on_a_short_run():
    t, v = kick_wave(0.3)
    keep = t < measure.KICK_AT + 1e-9
    with pytest.raises(MeasureError):
        measure.kick_damping(t[keep], v[keep], measure.KICK_AT)


def injections(freq, amp, r_driver=5e3, r_load=20e3, c_load=1e-12):
    s = 2j * np.pi * freq
    z_load = r_load / (1 + s * r_load * c_load)
    vx = 1 / (1 + amp + r_driver / z_load)
    vy = vx - 1
    v = 1 / (1 / z_load + (1 + amp) / r_driver)
    iy = v * (1 + amp) / r_driver
    return vx, vy, iy


def poles(freq, gain, *frequencies):
    s = 2j * np.pi * freq
    amp = np.full_like(s, gain)
    for pole in frequencies:
        amp = amp / (1 + s / (2 * np.pi * pole))
    return amp


def write_injections(prefix, name, amp, freq):
    """The voltage and current injection runs of one break, as the loop
    decks write them, to PREFIX_v_<load>.dat and PREFIX_i_<load>.dat."""
    vx, vy, iy = injections(freq, amp)
    voltages = {"frequency": freq}
    currents = {"frequency": freq}
    for part, value, columns in (("vx", vx, voltages), ("vy", vy, voltages), ("iy", iy, currents)):
        columns[f"{name}_{part}_re"] = value.real
        columns[f"{name}_{part}_im"] = value.imag
    write_table(prefix("v"), voltages)
    write_table(prefix("i"), currents)


def write_stability(folder, local_amps, global_amps, freq):
    for load, local, global_ in zip(measure.LOADS, local_amps, global_amps):
        for name, amp in (("local", local), ("global", global_)):
            write_injections(lambda kind: folder / f"stability_{name}_{kind}_{load}.dat", name, amp, freq)
        t, v = kick_wave(0.4)
        write_table(folder / f"kick_{load}.dat", {"time": t, "v(out)": v})


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


@pytest.mark.parametrize("order", [1, -1])
def test_stability_takes_the_least_margin(tmp_path, capsys, order):
    freq = np.logspace(1, 9, 801)
    good = poles(freq, 1000, 1e4, 80e6)
    poor = poles(freq, 1000, 1e4, 3e6)
    locals_ = [good, good, good]
    globals_ = [good, poor, good][::order]
    write_stability(tmp_path, locals_, globals_, freq)
    measure.bench_stability(str(tmp_path))
    text = capsys.readouterr().out
    poor_load = measure.LOADS[1]
    assert figure(text, "pm_deg") == pytest.approx(figure(text, f"pm_global_{poor_load}_deg"))
    assert figure(text, "pm_deg") < 30
    assert figure(text, "kick_zeta_0ma") == pytest.approx(0.4, abs=0.02)


def test_stability_drops_a_global_reading_over_an_unstable_local_loop(tmp_path, capsys):
    freq = np.logspace(1, 10, 901)
    good = poles(freq, 1000, 1e4, 80e6)
    unstable = poles(freq, 1000, 1e5, 2e6, 4e6)
    worse = poles(freq, 3000, 1e5, 1e6, 2e6)
    write_stability(tmp_path, [good, unstable, good], [good, worse, good], freq)
    measure.bench_stability(str(tmp_path))
    text = capsys.readouterr().out
    assert figure(text, "global_valid_1ma") == 0
    assert figure(text, "pm_global_1ma_deg") < figure(text, "pm_local_1ma_deg") < 0
    assert figure(text, "pm_deg") == pytest.approx(figure(text, "pm_local_1ma_deg"))


def write_closed(folder, ends, gate_amps, global_amps, freq, states=None):
    """Runs of stability.py closed: per end a folder with the arrival's last
    state, each load's operating point and both breaks' injections."""
    for end in ends:
        sub = folder / end
        sub.mkdir()
        with open(sub / "arrive_state.dat", "w") as handle:
            handle.write("out s1 s2\n0.9 0 1.8\n")
        for load in measure.LOADS:
            s2 = 1.8 if states is None else states[end][load]
            with open(sub / f"closed_op_{load}.dat", "w") as handle:
                handle.write(f"avdd v(OUT) v(IN) v(s1) v(s2)\n1.8 0.9001 0.9 0 {s2}\n")
        for load, gate, global_ in zip(measure.LOADS, gate_amps[end], global_amps[end]):
            for name, amp in (("gate", gate), ("global", global_)):
                write_injections(lambda kind: sub / f"closed_{name}_{kind}_{load}.dat", name, amp, freq)


def test_closed_breaks_take_the_least_margin_of_each_break_over_both_ends(tmp_path, capsys):
    freq = np.logspace(1, 9, 801)
    good = poles(freq, 1000, 1e4, 80e6)
    poor = poles(freq, 1000, 1e4, 3e6)
    gates = {"low": [good] * 3, "high": [good, good, poor]}
    globals_ = {"low": [good, poor, good], "high": [good] * 3}
    write_closed(tmp_path, ("low", "high"), gates, globals_, freq)
    measure.bench_stability_closed(str(tmp_path), ("low", "high"), 0.9)
    text = capsys.readouterr().out
    assert figure(text, "pm_gate_deg") == pytest.approx(figure(text, "pm_gate_high_2ma_deg"))
    assert figure(text, "pm_global_deg") == pytest.approx(figure(text, "pm_global_low_1ma_deg"))
    assert figure(text, "pm_gate_deg") < 30
    assert figure(text, "pm_gate_low_0ma_deg") > 60
    assert figure(text, "arrive_step_low_mv") == pytest.approx(0.1)


def test_closed_breaks_fail_where_a_load_leaves_the_arrival_state(tmp_path):
    freq = np.logspace(1, 9, 801)
    good = poles(freq, 1000, 1e4, 80e6)
    states = {"low": {"0ma": 1.8, "1ma": 1.8, "2ma": 0.0}, "high": {load: 1.8 for load in measure.LOADS}}
    write_closed(tmp_path, ("low", "high"), {"low": [good] * 3, "high": [good] * 3},
                 {"low": [good] * 3, "high": [good] * 3}, freq, states)
    with pytest.raises(MeasureError, match="s2 left the state"):
        measure.bench_stability_closed(str(tmp_path), ("low", "high"), 0.9)


@pytest.mark.parametrize("missing", ["high/closed_gate_i_1ma.dat", "low/closed_op_2ma.dat",
                                     "low/arrive_state.dat"])
def test_closed_breaks_fail_without_a_run(tmp_path, missing):
    freq = np.logspace(1, 9, 801)
    good = poles(freq, 1000, 1e4, 80e6)
    write_closed(tmp_path, ("low", "high"), {"low": [good] * 3, "high": [good] * 3},
                 {"low": [good] * 3, "high": [good] * 3}, freq)
    os.remove(tmp_path / missing)
    with pytest.raises(MeasureError):
        measure.bench_stability_closed(str(tmp_path), ("low", "high"), 0.9)


@pytest.mark.parametrize("text", [
    "avdd v(OUT)\n1.8 0.9\n1.8 0.9\n",
    "avdd v(OUT)\n",
    "avdd v(OUT)\n1.8 nan\n",
    "avdd avdd\n1.8 0.9\n",
])
def test_read_point_refuses_other_than_one_finite_row(tmp_path, text):
    path = tmp_path / "op.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_point(str(path))


def test_read_point_round_trip(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text("v(OUT) v(s1)\n0.9 1.8\n")
    assert measure.read_point(str(path)) == {"v(OUT)": 0.9, "v(s1)": 1.8}


@pytest.mark.parametrize("missing", ["kick_2ma.dat", "stability_local_i_1ma.dat"])
def test_stability_fails_without_a_run(tmp_path, missing):
    freq = np.logspace(1, 9, 801)
    good = poles(freq, 1000, 1e4, 80e6)
    write_stability(tmp_path, [good] * 3, [good] * 3, freq)
    os.remove(tmp_path / missing)
    with pytest.raises(MeasureError):
        measure.bench_stability(str(tmp_path))
