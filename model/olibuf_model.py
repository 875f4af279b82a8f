# ---------------------------------------------------------------------------
# olibuf_model.py  Output error of olibuf from its block responses
# ---------------------------------------------------------------------------
"""Error-and-noise model of the olibuf output.

    e(t) = -Zout(f, I) * i_load(t) + H_avdd(f) * v_avdd(t) + V_os + n(t)

Zout(f, I) at a few load currents I and H_avdd(f) = 1/PSRR(f) come from AC
runs, V_os from mismatch operating points and n(t) from the .noise output
density, all at one corner. i_load is the current drawn from OUT, counted
from the operating point of the supply and offset runs, and v_avdd the
ripple on AVDD. The responses are applied on a uniform time grid through an
FFT, so every record is periodic and must be padded past the settling of
its last event. The noise is an estimate from .noise, because the devices
of a transient are silent.
"""

import math
import os
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# SAR case
# ---------------------------------------------------------------------------
# One charge kick a bit at the start of each bit period, its sign drawn with
# a fixed seed. A positive kick draws charge out of OUT. The aggressor is a
# trapezoid in series with AVDD that lifts it by its full swing for half of
# each period, so that it starts without a step.

KICK_CHARGE      = 1e-12       # C
KICK_WIDTH       = 1e-9        # s, at half height
KICK_EDGE        = 0.2e-9      # s
BIT_RATE         = 16e6        # Hz
STEADY_LOAD      = 1e-3        # A, the operating point of the AC runs
LEVEL            = 0.9         # V
AGGRESSOR_FREQ   = 24e6        # Hz
AGGRESSOR_PP     = 50e-3       # V peak to peak
AGGRESSOR_EDGE   = 1e-9        # s
TRAIN_SPAN       = 200e-6      # s
SIGN_SEED        = 1
NOISE_SEED       = 2

# time grid of the predictions
STEP             = 0.1e-9      # s


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@dataclass
class Response:
    """Complex transfer function sampled at rising frequencies."""
    frequency: np.ndarray
    value: np.ndarray


@dataclass
class Density:
    """Output noise density in V/sqrt(Hz) at rising frequencies."""
    frequency: np.ndarray
    value: np.ndarray


# the model's fits and interpolation want a few points a decade
LEAST_ROWS = 10


def _read_rows(path, width, least_rows):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][0].lower() != "frequency" or len(lines[0]) != width:
        raise ModelError(f"{path}: expected a header of {width} columns starting with frequency")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
    if len(rows) < least_rows:
        raise ModelError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: values that are not finite")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and rising")
    return lines[0], data


def read_response(path, least_rows=LEAST_ROWS):
    """A wrdata table of one complex vector: frequency, real, imaginary."""
    names, data = _read_rows(path, 3, least_rows)
    if names[1] != names[2]:
        raise ModelError(f"{path}: columns {names}, expected one complex vector")
    value = data[:, 1] + 1j * data[:, 2]
    if np.any(value == 0):
        raise ModelError(f"{path}: zero response")
    return Response(data[:, 0], value)


def read_density(path):
    """A wrdata table of onoise_spectrum: frequency, density."""
    _, data = _read_rows(path, 2, LEAST_ROWS)
    if np.any(data[:, 1] <= 0):
        raise ModelError(f"{path}: density must be positive")
    return Density(data[:, 0], data[:, 1])


# ---------------------------------------------------------------------------
# Responses on the FFT bins
# ---------------------------------------------------------------------------
# Inside the AC range, log magnitude and unwrapped phase are interpolated
# on log frequency. Below it, the real part is held and the imaginary part
# falls with frequency, as the even and odd parts of any real network do.

def _inside(bins, response):
    log_f = np.log10(response.frequency)
    magnitude = np.log(np.abs(response.value))
    phase = np.unwrap(np.angle(response.value))
    where = np.log10(np.clip(bins, response.frequency[0], response.frequency[-1]))
    return np.exp(np.interp(where, log_f, magnitude) + 1j * np.interp(where, log_f, phase))


def _below(bins, response):
    lowest = response.value[0]
    return lowest.real + 1j * lowest.imag * bins / response.frequency[0]


# Above the AC range the admittance 1/Zout is continued as a shunt
# capacitance C with an inductance 1/K beside it,
#   Y(f) = Y(f_top) + j (C (w - w_top) - K (1/w - 1/w_top)),
# with C and K fitted to the susceptance of the top octave. The load
# capacitor dominates there, so C must not be negative.
TOP_OCTAVE = 2.0


def shunt_fit(response):
    """C and K of the admittance over the top octave of Zout."""
    admittance = 1 / response.value
    top = response.frequency >= response.frequency[-1] / TOP_OCTAVE
    if np.count_nonzero(top) < 3:
        raise ModelError("fewer than three points in the top octave of Zout")
    omega_top = 2 * math.pi * response.frequency[-1]
    ratio = response.frequency[top] / response.frequency[-1]
    susceptance = admittance[top].imag - admittance[-1].imag
    # both columns of order one, so that the fit is well conditioned
    basis = np.column_stack([ratio - 1, -(1 / ratio - 1)])
    (scaled_c, scaled_k), *_ = np.linalg.lstsq(basis, susceptance, rcond=None)
    capacitance, inverse_inductance = scaled_c / omega_top, scaled_k * omega_top
    if capacitance * omega_top < -1e-9 * abs(admittance[-1]):
        raise ModelError(f"Zout is not capacitive at the top of its range (C = {capacitance:.3g} F)")
    return max(capacitance, 0.0), inverse_inductance


def _admittance_above(bins, response):
    capacitance, inverse_inductance = shunt_fit(response)
    omega = 2 * math.pi * np.maximum(bins, response.frequency[-1])
    omega_top = 2 * math.pi * response.frequency[-1]
    return 1 / response.value[-1] + 1j * (capacitance * (omega - omega_top)
                                          - inverse_inductance * (1 / omega - 1 / omega_top))


def impedance_on(bins, zout):
    """Zout on the bins, with its real value at DC."""
    value = _inside(bins, zout)
    low = bins < zout.frequency[0]
    high = bins > zout.frequency[-1]
    value[low] = _below(bins[low], zout)
    value[high] = 1 / _admittance_above(bins[high], zout)
    return value


def supply_gain_on(bins, zout, psrr):
    """H_avdd = v(OUT)/v(AVDD) on the bins.

    Above the AC range the supply is taken to drive a fixed current into OUT,
    its coupling admittance H/Zout held at the top of the range, through the
    continued Zout.
    """
    if psrr.frequency[-1] != zout.frequency[-1]:
        raise ModelError("Zout and PSRR end at different frequencies")
    value = _inside(bins, psrr)
    low = bins < psrr.frequency[0]
    high = bins > psrr.frequency[-1]
    value[low] = _below(bins[low], psrr)
    coupling = psrr.value[-1] / zout.value[-1]
    value[high] = coupling / _admittance_above(bins[high], zout)
    return value


def through(spectrum, signal):
    """Signal filtered by a transfer function sampled on its FFT bins."""
    return np.fft.irfft(np.fft.rfft(signal) * spectrum, n=len(signal))


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def time_grid(span, step=STEP):
    """Uniform grid of a power-of-two length covering span."""
    count = 1 << max(1, math.ceil(math.log2(span / step)))
    return np.arange(count) * step


def trapezoids(t, starts, amplitudes, width, edge):
    """Sum of trapezoids, width at half height, linear edges."""
    t = np.asarray(t)
    step = t[1] - t[0]
    result = np.zeros_like(t)
    reach = int(math.ceil((width + edge) / step)) + 2
    offsets = np.arange(reach) * step
    for start, amplitude in zip(starts, amplitudes):
        first = int(math.floor((start - 0.5 * edge - t[0]) / step))
        index = first + np.arange(reach)
        keep = (index >= 0) & (index < len(t))
        local = t[0] + (first * step + offsets) - start
        shape = np.clip(np.minimum(local + 0.5 * edge, width + 0.5 * edge - local) / edge, 0, 1)
        result[index[keep]] += amplitude * shape[keep]
    return result


def load_step(t, low, high, rise_at, fall_at, edge):
    """Load current stepped from low to high and back, linear edges."""
    t = np.asarray(t)
    up = np.clip((t - rise_at) / edge, 0, 1)
    down = np.clip((t - fall_at) / edge, 0, 1)
    return low + (high - low) * (up - down)


def kick_times(start, count, seed=SIGN_SEED):
    """Start and current of each kick at the bit rate, signs from a fixed seed."""
    signs = np.random.default_rng(seed).choice([-1.0, 1.0], size=count)
    return start + np.arange(count) / BIT_RATE, signs * KICK_CHARGE / KICK_WIDTH


def kick_train(t, start, count, seed=SIGN_SEED):
    starts, currents = kick_times(start, count, seed)
    return trapezoids(t, starts, currents, KICK_WIDTH, KICK_EDGE)


def aggressor_times(start, stop):
    """Start of each high half period of the AVDD ripple."""
    period = 1 / AGGRESSOR_FREQ
    return np.arange(start, stop - 0.5 * period, period)


def aggressor(t, start, stop):
    starts = aggressor_times(start, stop)
    return trapezoids(t, starts, np.full(len(starts), AGGRESSOR_PP), 0.5 / AGGRESSOR_FREQ, AGGRESSOR_EDGE)


def noise(t, density, seed=NOISE_SEED):
    """A record of output noise drawn from a .noise density.

    Each FFT bin inside the band of the .noise run gets a complex Gaussian
    whose variance holds the power of that bin. The part of the band below
    the first bin, which the record cannot resolve, is one constant draw.
    """
    t = np.asarray(t)
    count = len(t)
    step = t[1] - t[0]
    bins = np.fft.rfftfreq(count, step)
    spacing = bins[1]
    power = np.zeros(len(bins))
    inside = (bins >= density.frequency[0]) & (bins <= density.frequency[-1]) & (bins > 0)
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(density.frequency),
                                     2 * np.log(density.value)))
    generator = np.random.default_rng(seed)
    sigma = np.sqrt(power * count / (4 * step))
    spectrum = sigma * (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins)))
    record = np.fft.irfft(spectrum, n=count)

    below = density_power(density, density.frequency[0], min(0.5 * spacing, density.frequency[-1]))
    return record + math.sqrt(below) * generator.standard_normal()


def density_power(density, low, high):
    """Integral of the squared density from low to high, log-log between points."""
    if high <= low:
        return 0.0
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    squared = np.exp(np.interp(np.log(grid), np.log(density.frequency), 2 * np.log(density.value)))
    return float(np.trapezoid(squared, grid))


# ---------------------------------------------------------------------------
# Output error
# ---------------------------------------------------------------------------

# Zout falls as the load current rises, since the local loop crosses over
# higher with more current in MPCS. The load current is therefore cut into
# bands, and each band passes through the Zout measured at its current,
# interpolated between the AC runs and held beyond them.
LOAD_BANDS = 10


def _zout_at(current, currents, spectra):
    if current <= currents[0]:
        return spectra[0]
    if current >= currents[-1]:
        return spectra[-1]
    k = int(np.searchsorted(currents, current)) - 1
    share = (current - currents[k]) / (currents[k + 1] - currents[k])
    return (1 - share) * spectra[k] + share * spectra[k + 1]


def load_deviation(t, zout, load, reference):
    """-Zout * i_load for a load current sampled on t.

    zout maps the load current of each AC run to its Zout. The deviation is
    zero where the load equals reference.
    """
    if not zout:
        raise ModelError("no Zout given")
    load = np.asarray(load, dtype=float)
    bins = np.fft.rfftfreq(len(t), t[1] - t[0])
    currents = sorted(zout)
    spectra = [impedance_on(bins, zout[current]) for current in currents]
    low, high = min(float(load.min()), reference), max(float(load.max()), reference)
    # bands beyond the measured currents share one Zout and one FFT
    bands = {}
    edges = np.linspace(low, high, LOAD_BANDS + 1)
    for bottom, top in zip(edges[:-1], edges[1:]):
        middle = min(max(0.5 * (bottom + top), currents[0]), currents[-1])
        band = np.clip(load - bottom, 0, top - bottom) - np.clip(reference - bottom, 0, top - bottom)
        bands[middle] = bands.get(middle, 0) + band
    spectrum = np.zeros(len(bins), dtype=complex)
    for middle, band in bands.items():
        if np.any(band):
            spectrum += _zout_at(middle, currents, spectra) * np.fft.rfft(band)
    return -np.fft.irfft(spectrum, n=len(t))


@dataclass
class Inputs:
    zout: dict
    psrr: Response
    density: Density
    offset_mean: float
    offset_sigma: float


def output_error(t, inputs, load, avdd, seed=NOISE_SEED):
    """Terms of e(t) for a load current and an AVDD ripple sampled on t.

    PSRR and offset are taken at STEADY_LOAD, where the load term is zero.
    """
    if STEADY_LOAD not in inputs.zout:
        raise ModelError(f"no Zout at the steady load of {STEADY_LOAD:g} A")
    bins = np.fft.rfftfreq(len(t), t[1] - t[0])
    supply_gain = supply_gain_on(bins, inputs.zout[STEADY_LOAD], inputs.psrr)
    return {
        "load":   load_deviation(t, inputs.zout, load, STEADY_LOAD),
        "supply": through(supply_gain, avdd),
        "offset": np.full(len(t), inputs.offset_mean),
        "noise":  noise(t, inputs.density, seed),
    }


def load_step_deviation(t, zout, low, high, rise_at, fall_at, edge):
    """OUT deviation for a load step from low to high and back."""
    return load_deviation(t, zout, load_step(t, low, high, rise_at, fall_at, edge), low)


def sar_error(inputs, span=TRAIN_SPAN, start=0.0, settle=5e-6):
    """Terms of e(t) over span of kicks and aggressor from start.

    The record runs settle past the last kick, so that its tail has decayed
    before the FFT wraps it onto the start.
    """
    t = time_grid(start + span + settle)
    count = int(round(span * BIT_RATE))
    load = STEADY_LOAD + kick_train(t, start, count)
    avdd = aggressor(t, start, start + span)
    return t, output_error(t, inputs, load, avdd)


def peak_error(terms, offset_sigma, window):
    """Peak |e| over the window, for a part 3 sigma of offset from the mean."""
    total = sum(terms.values())[window]
    return float(np.max(np.abs(total))) + 3 * offset_sigma


def agreement_pct(model_peaks, transistor_peaks):
    """Worst |model - transistor| over the levels, in percent of the transistor."""
    if len(model_peaks) != len(transistor_peaks) or not model_peaks:
        raise ModelError("model and transistor peaks do not pair up")
    worst = 0.0
    for model, transistor in zip(model_peaks, transistor_peaks):
        if not transistor > 0:
            raise ModelError(f"transistor peak {transistor} is not positive")
        worst = max(worst, abs(model - transistor) / transistor * 100)
    return worst
