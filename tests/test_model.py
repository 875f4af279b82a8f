# ---------------------------------------------------------------------------
# test_model.py  Error model on responses with known answers
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import olibuf_model as model  # noqa: E402
from olibuf_model import ModelError  # noqa: E402

# the bench is loaded by path, because its name is also the model folder's
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQUENCY = np.logspace(3, 9, 121)


def response(value):
    return model.Response(FREQUENCY, np.asarray(value, dtype=complex) * np.ones(len(FREQUENCY)))


def single_pole(resistance, capacitance):
    s = 2j * np.pi * FREQUENCY
    return model.Response(FREQUENCY, resistance / (1 + s * resistance * capacitance))


def step(t, zout, low=0.5e-3, high=1.5e-3):
    return model.load_step_deviation(t, zout, low, high, 1e-6, 3e-6, 20e-9)


def at(t, v, time):
    return float(np.interp(time, t, v))


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------

def test_read_response_of_a_written_case():
    zout = model.read_response(os.path.join(CASES, "model_zout_resistive.dat"))
    assert len(zout.frequency) == 10
    assert np.allclose(zout.value, 2.0)


@pytest.mark.parametrize("name", [
    "model_zout_garbled.dat",
    "model_zout_short_row.dat",
    "model_zout_falling.dat",
    "model_zout_no_header.dat",
    "model_none.dat",
])
def test_read_response_refuses_bad_files(name):
    with pytest.raises(ModelError):
        model.read_response(os.path.join(CASES, name))


def test_read_density_refuses_negative_density_and_wrong_width():
    with pytest.raises(ModelError):
        model.read_density(os.path.join(CASES, "model_noise_negative.dat"))
    with pytest.raises(ModelError):
        model.read_density(os.path.join(CASES, "model_zout_resistive.dat"))


# ---------------------------------------------------------------------------
# Load step through Zout
# ---------------------------------------------------------------------------

def test_resistive_zout_gives_r_times_the_step():
    zout = model.read_response(os.path.join(CASES, "model_zout_resistive.dat"))
    t = model.time_grid(20e-6)
    v = step(t, {1e-3: zout})
    assert at(t, v, 0.9e-6) == pytest.approx(0.0, abs=1e-6)
    assert at(t, v, 1.01e-6) == pytest.approx(-1e-3, rel=0.01)
    assert at(t, v, 2e-6) == pytest.approx(-2e-3, rel=1e-3)
    assert at(t, v, 4e-6) == pytest.approx(0.0, abs=1e-6)


def test_single_pole_zout_gives_its_exponential():
    resistance, tau, rise = 10.0, 50e-9, 20e-9
    t = model.time_grid(20e-6)
    v = step(t, {1e-3: single_pole(resistance, tau / resistance)})

    def ramp(x):
        x = np.maximum(x, 0)
        return resistance * (x - tau * (1 - np.exp(-x / tau)))

    for time in (1.01e-6, 1.02e-6, 1.05e-6, 1.1e-6, 1.3e-6):
        x = time - 1e-6
        expected = -1e-3 / rise * (ramp(x) - ramp(x - rise))
        assert at(t, v, time) == pytest.approx(expected, abs=0.005 * resistance * 1e-3)
    assert np.min(v) == pytest.approx(-resistance * 1e-3, rel=0.01)
    assert np.max(v[t < 5e-6]) < 0.01 * resistance * 1e-3


@pytest.mark.parametrize("low_ohm, high_ohm", [(1.0, 3.0), (3.0, 1.0)])
def test_each_band_of_load_sees_the_zout_at_its_current(low_ohm, high_ohm):
    zout = {0.5e-3: response(low_ohm), 1.5e-3: response(high_ohm)}
    t = model.time_grid(20e-6)
    # 0.5 to 1 mA crosses the lower half, where Zout runs from low to middle
    half = step(t, zout, 0.5e-3, 1.0e-3)
    assert at(t, half, 2e-6) == pytest.approx(-0.5e-3 * (low_ohm + (low_ohm + high_ohm) / 2) / 2, rel=1e-3)
    beyond = step(t, zout, 1.5e-3, 2.0e-3)
    assert at(t, beyond, 2e-6) == pytest.approx(-0.5e-3 * high_ohm, rel=1e-3)


def test_zout_with_falling_susceptance_at_the_top_is_refused():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(ModelError):
        model.shunt_fit(model.Response(FREQUENCY, 1 / (1e-3 - s * 50e-12)))


def test_zout_below_its_range_holds_resistance_and_scales_reactance():
    s = 2j * np.pi * FREQUENCY
    zout = model.Response(FREQUENCY, 0.01 + s * 1e-7)
    bins = np.array([0.0, 100.0, 500.0])
    expected = 0.01 + 2j * np.pi * bins * 1e-7
    assert np.allclose(model.impedance_on(bins, zout), expected, rtol=1e-9)


def test_shunt_fit_finds_the_load_capacitance():
    capacitance, _ = model.shunt_fit(single_pole(1e3, 50e-12))
    assert capacitance == pytest.approx(50e-12, rel=1e-6)


# ---------------------------------------------------------------------------
# Kicks, supply and noise
# ---------------------------------------------------------------------------

def test_trapezoid_holds_its_charge_off_the_grid():
    t = model.time_grid(1e-6)
    pulse = model.trapezoids(t, [100.03e-9], [2e-3], 1e-9, 0.2e-9)
    assert np.sum(pulse) * (t[1] - t[0]) == pytest.approx(2e-12, rel=1e-6)
    assert np.max(pulse) == pytest.approx(2e-3)
    assert pulse[int(round(99.9e-9 / (t[1] - t[0])))] == 0.0


def test_kick_train_rate_and_charge():
    t = model.time_grid(3e-6)
    starts, currents = model.kick_times(0.5e-6, 32)
    assert np.allclose(np.diff(starts), 1 / 16e6)
    assert set(np.sign(currents)) == {-1.0, 1.0}
    kicks = model.kick_train(t, 0.5e-6, 32)
    charge = np.sum(kicks) * (t[1] - t[0])
    assert charge == pytest.approx(np.sum(np.sign(currents)) * 1e-12, abs=1e-15)


def test_kick_into_the_load_capacitor_drops_out_by_q_over_c():
    t = model.time_grid(10e-6)
    load = model.STEADY_LOAD + model.trapezoids(t, [1e-6], [1e-3], 1e-9, 0.2e-9)
    v = model.load_deviation(t, {1e-3: single_pole(1e3, 50e-12)}, load, model.STEADY_LOAD)
    assert np.min(v) == pytest.approx(-1e-12 / 50e-12, rel=0.03)
    assert np.max(v) < 0.01 * 1e-12 / 50e-12


def test_positive_kick_pulls_out_down_in_the_output_error():
    t = model.time_grid(10e-6)
    load = model.STEADY_LOAD + model.trapezoids(t, [1e-6], [1e-3], 1e-9, 0.2e-9)
    terms = model.output_error(t, supply_inputs(single_pole(1e3, 50e-12)), load, np.zeros(len(t)))
    assert np.min(terms["load"]) == pytest.approx(-1e-12 / 50e-12, rel=0.03)
    assert np.max(terms["load"]) < 0.01 * 1e-12 / 50e-12


def test_aggressor_shape():
    t = model.time_grid(2e-6)
    ripple = model.aggressor(t, 0.5e-6, 1.5e-6)
    assert np.max(ripple) == pytest.approx(50e-3)
    assert np.min(ripple) == 0.0
    inside = (t >= 0.5e-6) & (t < 0.5e-6 + 12 / 24e6)
    assert np.mean(ripple[inside]) == pytest.approx(25e-3, rel=0.01)
    rises = np.count_nonzero((ripple[1:] >= 25e-3) & (ripple[:-1] < 25e-3))
    assert rises == 24


def supply_inputs(zout):
    return model.Inputs(zout={model.STEADY_LOAD: zout}, psrr=response(0.01),
                        density=model.Density(np.array([10.0, 1e6]), np.array([1e-12, 1e-12])),
                        offset_mean=0.0, offset_sigma=0.0)


def test_psrr_of_40_db_passes_one_percent_of_the_aggressor():
    t = model.time_grid(4e-6)
    ripple = model.aggressor(t, 0.5e-6, 3e-6)
    terms = model.output_error(t, supply_inputs(response(2.0)), np.full(len(t), model.STEADY_LOAD), ripple)
    assert np.allclose(terms["supply"], 0.01 * ripple, atol=1e-3 * 0.01 * 50e-3)
    assert np.allclose(terms["load"], 0.0)


def test_psrr_of_40_db_on_a_capacitive_zout():
    t = model.time_grid(10e-6)
    sine = 25e-3 * np.sin(2 * np.pi * 1e6 * t)
    terms = model.output_error(t, supply_inputs(single_pole(10.0, 50e-12)),
                               np.full(len(t), model.STEADY_LOAD), sine)
    assert np.max(np.abs(terms["supply"])) == pytest.approx(0.01 * 25e-3, rel=0.01)


def test_output_error_needs_zout_at_the_steady_load():
    inputs = supply_inputs(response(2.0))
    inputs.zout = {0.5e-3: response(2.0)}
    t = model.time_grid(1e-6)
    with pytest.raises(ModelError):
        model.output_error(t, inputs, np.full(len(t), model.STEADY_LOAD), np.zeros(len(t)))


def test_noise_record_holds_the_power_of_its_density():
    density = model.Density(np.array([10.0, 1e6]), np.array([100e-9, 100e-9]))
    t = np.arange(1 << 18) * 10e-9
    record = model.noise(t, density)
    assert np.std(record) == pytest.approx(100e-9 * math.sqrt(1e6), rel=0.05)
    assert np.array_equal(record, model.noise(t, density))


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("model_peaks, transistor_peaks, expected", [
    ([10.0, 20.0], [10.0, 10.0], 100.0),
    ([20.0, 10.0], [10.0, 10.0], 100.0),
    ([5.0, 10.0], [10.0, 10.0], 50.0),
    ([10.0, 5.0], [10.0, 10.0], 50.0),
])
def test_agreement_takes_the_worst_level(model_peaks, transistor_peaks, expected):
    assert model.agreement_pct(model_peaks, transistor_peaks) == pytest.approx(expected)


def test_agreement_refuses_unpaired_or_empty_peaks():
    with pytest.raises(ModelError):
        model.agreement_pct([1.0], [1.0, 2.0])
    with pytest.raises(ModelError):
        model.agreement_pct([1.0], [0.0])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_error_takes_the_larger_excursion_and_adds_three_sigma(sign):
    kick = np.zeros(10)
    kick[2], kick[6] = sign * 5e-3, -sign * 7e-3
    terms = {"load": kick, "offset": np.full(10, 1e-3)}
    window = np.ones(10, dtype=bool)
    assert model.peak_error(terms, 0.5e-3, window) == pytest.approx((7e-3 - sign * 1e-3) + 1.5e-3)


# ---------------------------------------------------------------------------
# Bench helpers
# ---------------------------------------------------------------------------

def test_mismatch_header_switches_mismatch_and_seed(tmp_path):
    runner = bench.Runner(ROOT, str(tmp_path), os.path.join(CASES, "model_header.spice"), "none")
    with open(runner.mismatch_header(7)) as handle:
        text = handle.read()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text


def test_mismatch_header_fails_without_its_lines(tmp_path):
    runner = bench.Runner(ROOT, str(tmp_path), os.path.join(CASES, "model_header_no_switch.spice"), "none")
    with pytest.raises(bench.BenchError):
        runner.mismatch_header(1)


def test_kick_sources_draw_the_model_waveforms():
    starts, currents = model.kick_times(1e-6, 8)
    text = bench.trapezoid_pwl(starts, currents, model.KICK_WIDTH, model.KICK_EDGE)
    values = np.array([float(word) for word in text[4:-1].split()])
    t = model.time_grid(2e-6)
    drawn = np.interp(t, values[0::2], values[1::2])
    assert np.allclose(drawn, model.kick_train(t, 1e-6, 8), atol=1e-9)


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model.py"]) == 2
    assert bench.main(["model.py", "nomode"]) == 2


def test_operating_point_keeps_circuit_node_voltages():
    voltages = bench.read_operating_point(os.path.join(CASES, "model_op.raw"))
    assert voltages == {"avdd": 1.8, "ibias": 0.7, "xdut.xota.x": 0.95}


@pytest.mark.parametrize("name", ["model_op_short.raw", "model_zout_resistive.dat", "model_none.raw"])
def test_operating_point_refuses_bad_files(name):
    with pytest.raises(bench.BenchError):
        bench.read_operating_point(os.path.join(CASES, name))
