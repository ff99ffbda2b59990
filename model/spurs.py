"""Spur estimates"""

import math
from dataclasses import replace

import numpy as np

ACCUMULATOR = 1 << 16
GAIN_SHIFT = 24
OFFSET_CODE = 254
CODES = 256

# The LMS moves the gain in steps of 64 of its 1/256 code units, and it
# dithers about its balance point by up to one step either way
LMS_STEP = 64

# Samples of each period in the grid that the ripple is fitted on
GRID = 1000


class SpurError(ValueError):
    """An input that cannot give a spur."""


def _finite_positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpurError(f"{name} = {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SpurError(f"{name} = {value} must be positive and finite")
    return value


def tone_amplitude(time, values, frequency, periods, degree=3):
    """Peak amplitude of the tone at frequency over the last whole periods of a waveform.

    The waveform is resampled on a uniform grid, and a polynomial of the given
    degree is fitted together with the tone and its next four harmonics, so the
    DC level and a slow settling drop out.
    """
    frequency = _finite_positive("frequency", frequency)
    if int(periods) != periods or periods < 2:
        raise SpurError(f"periods = {periods} must be a whole number of at least 2")
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise SpurError("time and values must be two rows of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not rise")
    span = periods / frequency
    stop = time[-1]
    if stop - span < time[0]:
        raise SpurError(f"the waveform lasts {time[-1] - time[0]:.4g} s, shorter than {periods} periods")

    # Resample whole periods on a uniform grid
    count = int(periods) * GRID
    grid = stop - span + (np.arange(count) + 0.5) * span / count
    level = np.interp(grid, time, values)

    # Fit the trend and the harmonics together
    scaled = (grid - grid.mean()) / span
    columns = [scaled ** power for power in range(degree + 1)]
    for harmonic in range(1, 6):
        angle = 2 * math.pi * harmonic * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, level, rcond=None)
    return float(math.hypot(solution[degree + 1], solution[degree + 2]))


def fm_spur_dbc(kvco, amplitude, offset):
    """Sideband of a tone of amplitude (V) on vtune at offset (Hz), for narrow-band FM through kvco (Hz/V)."""
    kvco = _finite_positive("kvco", kvco)
    amplitude = _finite_positive("amplitude", amplitude)
    offset = _finite_positive("offset", offset)
    return 20 * math.log10(kvco * amplitude / (2 * offset))


def pm_spur_dbc(carrier, timing):
    """Sideband of a timing modulation of peak timing (s) on a carrier (Hz), for narrow-band PM."""
    carrier = _finite_positive("carrier", carrier)
    timing = _finite_positive("timing", timing)
    return 20 * math.log10(math.pi * carrier * timing)


def divided_dbc(spur, divide=2):
    """The same spur after a frequency divider, which divides the modulation index."""
    if not math.isfinite(spur):
        raise SpurError(f"spur = {spur} is not finite")
    return spur - 20 * math.log10(_finite_positive("divide", divide))


# Fractional spur

def fraction_word(ratio):
    """The accumulator's fraction for a total ratio, as the logic bench rounds it."""
    ratio = _finite_positive("ratio", ratio)
    divider = ratio / 2
    return int(math.floor((divider - math.floor(divider)) * ACCUMULATOR + 0.5)) % ACCUMULATOR


def residues(fraction):
    """The accumulator's residues over one whole period of the fraction."""
    fraction = int(fraction)
    if not 0 < fraction < ACCUMULATOR:
        raise SpurError(f"fraction {fraction} has no fractional period")
    period = ACCUMULATOR // math.gcd(fraction, ACCUMULATOR)
    return (np.arange(period, dtype=np.int64) * fraction) % ACCUMULATOR


def dtc_codes(residue, gain):
    """Codes that the logic maps the residues to: the offset less gain x residue, rounded and clamped."""
    residue = np.asarray(residue, dtype=np.int64)
    scaled = (int(gain) * residue + (1 << (GAIN_SHIFT - 1))) >> GAIN_SHIFT
    return np.clip(OFFSET_CODE - scaled, 0, CODES - 1)


def dtc_curves(step, inl):
    """DTC delay against code with the fitted step, and a bow of either sign that gives the fitted INL.

    The dtc fit holds the slope through codes 0, 128 and 255 and the largest
    distance of those three from the line, so the bow is a parabola through
    the end codes, scaled to that distance.
    """
    step = _finite_positive("step", step)
    try:
        inl = float(inl)
    except (TypeError, ValueError):
        raise SpurError(f"inl = {inl!r} is not a number") from None
    if not (math.isfinite(inl) and inl >= 0):
        raise SpurError(f"inl = {inl} must be finite and not negative")
    fitted = np.array([0.0, 128.0, 255.0])
    bow = fitted * (fitted - 255)
    slope, intercept = np.polyfit(fitted, bow, 1)
    share = np.max(np.abs(bow - (slope * fitted + intercept)))
    codes = np.arange(CODES, dtype=float)
    shape = (codes * (codes - 255) - slope * codes) / share
    return [step * codes + sign * inl * shape for sign in (1, -1)]


def residual_errors(residue, gain, delays, period):
    """Detector error of each cycle, less its mean: the divider edge early by residue x period, the DTC's delay."""
    residue = np.asarray(residue, dtype=np.int64)
    codes = dtc_codes(residue, gain)
    error = -residue / ACCUMULATOR * period - (np.asarray(delays)[codes] - delays[OFFSET_CODE])
    return error - error.mean()


def best_gain(residue, delays, period):
    """Gain in the logic's units that leaves the least square residual error.

    A coarse search over 30 % either side of the DTC's mean slope is refined
    near its best point, since rounding makes the cost uneven at fine steps.
    """
    period = _finite_positive("period", period)
    step = (delays[-1] - delays[0]) / (len(delays) - 1)
    guess = period / step * 256
    cost = lambda gain: float(np.sum(residual_errors(residue, gain, delays, period) ** 2))
    coarse = np.arange(math.floor(guess * 0.7), math.ceil(guess * 1.3) + 1, 256)
    centre = int(coarse[int(np.argmin([cost(gain) for gain in coarse]))])
    fine = np.arange(centre - 512, centre + 513, 16)
    return int(fine[int(np.argmin([cost(gain) for gain in fine]))])


def tones(errors):
    """Frequency index and peak amplitude of each tone of a periodic error, over one period."""
    errors = np.asarray(errors, float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise SpurError("a periodic error needs two finite cycles or more")
    spectrum = np.fft.rfft(errors) / len(errors)
    indices = np.arange(1, len(spectrum))
    amplitudes = 2 * np.abs(spectrum[1:])
    if len(errors) % 2 == 0:
        amplitudes[-1] /= 2
    return indices, amplitudes


def fractional_spur(loop, ratio, step, inl, f_ref=100e6, divide=2):
    """Worst fractional spur (dBc at the divided output), its offset (Hz) and the gain, after LMS.

    The residual error of each cycle is a timing modulation of the reference,
    which the closed loop passes to the oscillator. The gain is taken one LMS
    step either side of the least-squares gain as well, and both bows of the
    DTC, and the worst of all is returned.
    """
    sequence = residues(fraction_word(ratio))
    carrier = ratio * f_ref
    period = 2 / carrier
    worst = (-math.inf, None, None)
    for delays in dtc_curves(step, inl):
        centre = best_gain(sequence, delays, period)
        for gain in (centre - LMS_STEP, centre, centre + LMS_STEP):
            indices, amplitudes = tones(residual_errors(sequence, gain, delays, period))
            offsets = indices * f_ref / len(sequence)
            passed = amplitudes * np.abs(loop.closed_loop(offsets))
            index = int(np.argmax(passed))
            if passed[index] > 0:
                spur = divided_dbc(pm_spur_dbc(carrier, passed[index]), divide)
                if spur > worst[0]:
                    worst = (spur, float(offsets[index]), gain)
    if worst[1] is None:
        raise SpurError(f"ratio {ratio} leaves no residual error, so it has no fractional spur")
    return worst


# Ratios of the logic bench's near-integer cases with a fraction, and the usual 31.25
FRACTIONAL_RATIOS = (31.25, 30.01, 31.0)


def worst_fractional_spur(fit, tell=print):
    """Worst fractional spur over the ratios, each through the loop fitted at the nearest lock target."""
    worst = -math.inf
    for ratio in FRACTIONAL_RATIOS:
        target = min(fit["targets"], key=lambda frequency: abs(frequency - ratio * fit["f_ref"]))
        loop = replace(fit["targets"][target]["loop"], ratio=ratio)
        spur, offset, gain = fractional_spur(loop, ratio, fit["dtc_step_s"], fit["dtc_inl_s"], fit["f_ref"])
        tell(f"ratio {ratio}: fractional spur {spur:.2f} dBc at {offset / 1e6:.4g} MHz offset, gain {gain}, "
             f"loop of {target / 1e9:.4f} GHz")
        worst = max(worst, spur)
    return worst
