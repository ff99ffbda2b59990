"""Noise budget"""

import math
import sys

import numpy as np

from model.equations import Loop

F_REF = 100e6
RATIO = 31.25
BAND = (10e3, 50e6)


class BudgetError(ValueError):
    """A spectrum or band that the budget cannot integrate."""


def times(ratio):
    """Phase noise gained by multiplying the frequency, in dB."""
    if not ratio > 0:
        raise BudgetError(f"a ratio of {ratio} has no logarithm")
    return 20 * math.log10(ratio)


def divided(level, ratio):
    """Phase noise after an ideal divider, in dBc/Hz."""
    return np.asarray(level, float) - times(ratio)


def power_sum(*levels):
    """Levels in dBc/Hz added as uncorrelated powers."""
    if not levels:
        raise BudgetError("nothing to add")
    return 10 * np.log10(sum(10 ** (np.asarray(level, float) / 10) for level in levels))


def lowpass_second_order(f, natural, damping):
    """|H_lp|^2 of a type-II second-order loop with natural frequency natural and damping ratio damping."""
    x = np.asarray(f, float) / natural
    lead = (2 * damping * x) ** 2
    return (1 + lead) / ((1 - x * x) ** 2 + lead)


def highpass_second_order(f, natural, damping):
    """|H_hp|^2 = |1 - H_lp|^2 of the same loop."""
    x = np.asarray(f, float) / natural
    return x ** 4 / ((1 - x * x) ** 2 + (2 * damping * x) ** 2)


def lowpass(loop, f):
    """|H_lp|^2 of the charge-pump loop, from its open-loop gain with the detector delay."""
    return np.abs(loop.closed_loop(f)) ** 2


def highpass(loop, f):
    return np.abs(1 / (1 + loop.open_loop(f))) ** 2


def jitter(f, level, carrier, band=None):
    """RMS jitter in seconds of an SSB phase noise level in dBc/Hz, integrated over band."""
    f, level = np.asarray(f, float), np.asarray(level, float)
    if f.ndim != 1 or f.shape != level.shape or len(f) < 2:
        raise BudgetError("frequency and level must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level)) and np.all(np.diff(f) > 0)):
        raise BudgetError("frequency must rise and every level must be finite")
    low, high = band if band is not None else (f[0], f[-1])
    if not f[0] <= low < high <= f[-1]:
        raise BudgetError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (f >= low) & (f <= high)
    phase = 2 * np.trapezoid(10 ** (level[inside] / 10), f[inside])
    if not carrier > 0:
        raise BudgetError("the carrier frequency must be positive")
    return math.sqrt(phase) / (2 * math.pi * carrier)


def through_loop(f, reference, oscillator, ratio, low, high):
    """Output phase noise: the reference times ratio^2 through low, the oscillator through high."""
    return 10 * np.log10(10 ** ((np.asarray(reference, float) + times(ratio)) / 10) * low
                         + 10 ** (np.asarray(oscillator, float) / 10) * high)


def modulated(f, noise, hz_per_v):
    """SSB phase noise in dBc/Hz of an oscillator whose frequency follows a noise voltage (V/rtHz) at hz_per_v."""
    f, noise = np.asarray(f, float), np.asarray(noise, float)
    if not (np.all(np.isfinite(f)) and np.all(f > 0)):
        raise BudgetError("offset frequencies must be positive and finite")
    if not (np.all(np.isfinite(noise)) and np.all(noise > 0)):
        raise BudgetError("a noise density must be positive and finite")
    if not (math.isfinite(hz_per_v) and hz_per_v != 0):
        raise BudgetError(f"a sensitivity of {hz_per_v} Hz/V carries no noise")
    return 20 * np.log10(abs(hz_per_v) * noise / f) - 10 * math.log10(2)


def tail_gate(f, noise, mhz_per_pct, pct_per_mv):
    """Noise at the tail's gate, through the tail current and the frequency's sensitivity to it."""
    return modulated(f, noise, mhz_per_pct * 1e6 * pct_per_mv * 1e3)


def vgate_amplifier(f, noise, mhz_per_mv):
    """Noise of the varactor gates' bias amplifier, through the frequency's sensitivity to vgate."""
    return modulated(f, noise, mhz_per_mv * 1e9)


# The oscillator's bias terms and their inputs, from the oscillator's own .noise
# and sensitivity runs: noise densities in V/rtHz, sensitivities as named
BIAS_TERMS = {
    "tail_gate": (tail_gate, ("tail_gate_noise_v", "tail_mhz_per_pct", "tail_pct_per_mv")),
    "vgate_amplifier": (vgate_amplifier, ("vgate_noise_v", "vgate_mhz_per_mv")),
}


def oscillator_bias(f, inputs):
    """Phase noise at the oscillator of each bias term whose inputs are all given, and the terms still pending."""
    unknown = set(inputs) - {name for _, names in BIAS_TERMS.values() for name in names}
    if unknown:
        raise BudgetError(f"no bias term takes {', '.join(sorted(unknown))}")
    levels, pending = {}, []
    for term, (path, names) in BIAS_TERMS.items():
        if any(inputs.get(name) is None for name in names):
            pending.append(term)
            continue
        levels[term] = path(f, *(inputs[name] for name in names))
    return levels, pending


# Sources at a quadrature output, each with its path through the loop
SOURCES = [
    ("reference", "reference buffer, times N^2 through the low-pass"),
    ("detector_pump", "detector and pump current noise, through the low-pass"),
    ("filter_resistor", "filter resistor, through the oscillator gain and the high-pass"),
    ("dtc", "DTC delay noise, times N^2 through the low-pass"),
    ("oscillator", "oscillator, through the high-pass"),
    ("tail_gate", "tail gate noise through the tail current and the frequency's sensitivity, through the high-pass"),
    ("vgate_amplifier", "vgate amplifier noise through the frequency's sensitivity, through the high-pass"),
    ("dividers_sampler", "divide-by-2, divider and sampler, times N^2 through the low-pass"),
    ("lane_driver", "lane driver floor, added in power after the divide-by-2"),
]


# Bias inputs measured so far, None while pending
OSCILLATOR_BIAS = {name: None for _, names in BIAS_TERMS.values() for name in names}


def main():
    print("budget: loop shaping at the plan's values (Icp 200 uA, Kvco 100 MHz/V, R 13 kOhm, C1 37 pF, C2 2.9 pF)",
          flush=True)
    loop = Loop(icp=200e-6, kvco=100e6, r=13e3, c1=37e-12, c2=2.9e-12, ratio=RATIO)
    f = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 4001)
    gain = lowpass(loop, f)
    print(f"budget: low-pass peak {10 * math.log10(gain.max()):.2f} dB, "
          f"-3 dB at {loop.bandwidth_hz() / 1e6:.3f} MHz; divide-by-2 takes {times(2):.2f} dB")

    # Take the oscillator's bias terms once their inputs are measured
    levels, pending = oscillator_bias(f, OSCILLATOR_BIAS)
    for term in pending:
        names = ", ".join(BIAS_TERMS[term][1])
        print(f"budget: {term} is pending, it needs {names} from the oscillator's .noise and sensitivity runs")

    # Device noise comes from .noise and the oscillator's impulse sensitivity, which are not run yet
    missing = []
    for name, path in SOURCES:
        if name in levels:
            continue
        print(f"budget: {name:18s} {path}: no simulated spectrum")
        missing.append(name)
    if missing:
        print(f"budget: no jitter estimate, {len(missing)} sources have no simulated spectrum", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
