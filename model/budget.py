"""Noise budget"""

import json
import math
import sys
from pathlib import Path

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


# Edge and current noise as timing at the detector or the output

def log_interp(f, f_noise, density):
    """A noise density (per rtHz) read at f, interpolated on log scales."""
    f, f_noise, density = (np.asarray(value, float) for value in (f, f_noise, density))
    if f_noise.ndim != 1 or f_noise.shape != density.shape or len(f_noise) < 2:
        raise BudgetError("a noise spectrum needs equal frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(f_noise)) and np.all(f_noise > 0) and np.all(np.diff(f_noise) > 0)):
        raise BudgetError("a noise spectrum's frequencies must be positive and rise")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise BudgetError("a noise density must be positive and finite")
    if np.any(f < f_noise[0]) or np.any(f > f_noise[-1]):
        raise BudgetError(f"the noise spectrum from {f_noise[0]:g} to {f_noise[-1]:g} Hz does not cover the band")
    return np.exp(np.interp(np.log(f), np.log(f_noise), np.log(density)))


def folded(f_noise, power, rate):
    """Power above half the rate, spread evenly over 0 to half the rate, per Hz."""
    above = f_noise >= rate / 2
    if above.sum() < 2:
        return 0.0
    return float(np.trapezoid(power[above], f_noise[above])) / (rate / 2)


def edge_timing(f, f_noise, density, slope, rate):
    """Timing noise (s^2/Hz) of edges at rate whose threshold carries the noise density (V/rtHz) at slope (V/s).

    Each edge moves by the noise voltage over the slope ("Clock-chain noise
    accounting", Rule 4, Step 1). Noise below half the rate moves the edges as it
    is. Noise above it is sampled once an edge and folds into the band as white.
    """
    if not (math.isfinite(slope) and slope != 0 and math.isfinite(rate) and rate > 0):
        raise BudgetError(f"an edge needs a slope and a rate, not {slope} V/s and {rate} Hz")
    direct = log_interp(f, f_noise, density) ** 2
    return (direct + folded(np.asarray(f_noise, float), np.asarray(density, float) ** 2, rate)) / slope ** 2


def ramp_timing(f, f_noise, density, current, duration, rate):
    """Timing noise (s^2/Hz) of a ramp that a current (A) with the noise density (A/rtHz) runs for duration (s).

    A slow change of the current moves the edge by duration times its share of
    the current. Faster noise is integrated over the ramp, which weights it by
    sinc^2, and folds into the band as white.
    """
    if not (math.isfinite(current) and current != 0 and duration > 0 and rate > 0):
        raise BudgetError(f"a ramp needs a current, a duration and a rate, not {current}, {duration}, {rate}")
    f_noise = np.asarray(f_noise, float)
    power = np.asarray(density, float) ** 2 * np.sinc(f_noise * duration) ** 2
    direct = log_interp(f, f_noise, density) ** 2 * np.sinc(np.asarray(f, float) * duration) ** 2
    return duration ** 2 * (direct + folded(f_noise, power, rate)) / current ** 2


def line_distance(f, line, rate):
    """Distance (Hz) of f from a line of a sequence sampled at rate, taken over the line's images."""
    return np.abs(np.mod(np.asarray(f, float) - line + rate / 2, rate) - rate / 2)


def sequence_ramp_timing(f, f_noise, density, current, durations, rate):
    """Timing noise (s^2/Hz) of a ramp whose duration steps through a repeating sequence, as its mean and its lines.

    The current's slow noise moves each edge by that cycle's duration times its
    share of the current. The mean duration carries it as ramp_timing does; the
    sequence's other Fourier components carry it to lines at multiples of rate
    over the sequence's length. Noise closer to a line than the spectrum's lowest
    frequency is read at that frequency. Fast noise folds as white with the mean
    square duration.
    """
    durations = np.asarray(durations, float)
    if durations.ndim != 1 or len(durations) < 1 or not np.all(np.isfinite(durations)) or np.any(durations <= 0):
        raise BudgetError(f"a ramp sequence needs positive durations, not {durations}")
    if not (math.isfinite(current) and current != 0 and rate > 0):
        raise BudgetError(f"a ramp needs a current and a rate, not {current} and {rate}")
    mean = float(np.mean(durations))
    steady = ramp_timing(f, f_noise, density, current, mean, rate)
    f_noise = np.asarray(f_noise, float)
    power = np.asarray(density, float) ** 2 * np.sinc(f_noise * mean) ** 2
    white = (float(np.mean(durations ** 2)) - mean ** 2) * folded(f_noise, power, rate)
    coefficients = np.fft.fft(durations) / len(durations)
    lines = np.full(np.shape(f), white, dtype=float)
    for index in range(1, len(durations)):
        weight = abs(coefficients[index]) ** 2
        if weight == 0:
            continue
        distance = np.maximum(line_distance(f, index * rate / len(durations), rate), f_noise[0])
        lines = lines + weight * log_interp(distance, f_noise, density) ** 2 * np.sinc(distance * mean) ** 2
    return steady, lines / current ** 2


def current_timing(f, f_noise, density, icp, f_ref=F_REF):
    """Timing noise (s^2/Hz) at the detector of a noise current (A/rtHz) into vtune, against the detector's gain."""
    if not (math.isfinite(icp) and icp > 0):
        raise BudgetError(f"a detector gain of {icp} A carries no current noise")
    return (log_interp(f, f_noise, density) / (icp * f_ref)) ** 2


def timing(level, carrier):
    """Timing noise (s^2/Hz) of an SSB phase noise level in dBc/Hz on a carrier."""
    return 2 * 10 ** (np.asarray(level, float) / 10) / (2 * math.pi * carrier) ** 2


def level(noise, carrier):
    """SSB phase noise in dBc/Hz on a carrier of a timing noise (s^2/Hz)."""
    return 10 * np.log10(np.asarray(noise, float) * (2 * math.pi * carrier) ** 2 / 2)


def oscillator_isf(f, white, sensitivity_dc, f_noise, low_density):
    """Oscillator phase noise in dBc/Hz from its impulse sensitivity and tank noise currents.

    This is the formula of A. Hajimiri and T. H. Lee, "A General Theory of Phase
    Noise in Electrical Oscillators" (IEEE J. Solid-State Circuits, 1998), with
    Gamma / q_max measured directly as h, the phase step per coulomb of a kick.
    white is the cycle's mean of h^2 S_i at the carrier (rad^2/s^2/Hz), which
    weights the noise by the bias point it comes from. The tank's low-frequency
    noise current is carried by the mean of h, as Gamma_dc carries flicker noise.
    """
    if not (math.isfinite(white) and white > 0 and math.isfinite(sensitivity_dc)):
        raise BudgetError("the oscillator term needs a positive white sum and a finite mean sensitivity")
    low = sensitivity_dc ** 2 * log_interp(f, f_noise, low_density) ** 2
    return 10 * np.log10((white + low) / (2 * (2 * math.pi * np.asarray(f, float)) ** 2))


def jitter_timing(f, noise, band=BAND):
    """RMS jitter in seconds of a timing noise (s^2/Hz) over band."""
    f, noise = np.asarray(f, float), np.asarray(noise, float)
    if f.ndim != 1 or f.shape != noise.shape or len(f) < 2:
        raise BudgetError("frequency and timing noise must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(noise)) and np.all(noise >= 0) and np.all(np.diff(f) > 0)):
        raise BudgetError("timing noise must be finite and positive on rising frequencies")
    # Allow for the rounding of a log-spaced grid at the band's ends
    low, high = band
    slack = 1e-9
    if not (f[0] <= low * (1 + slack) and low < high and high * (1 - slack) <= f[-1]):
        raise BudgetError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (f >= low * (1 - slack)) & (f <= high * (1 + slack))
    return math.sqrt(float(np.trapezoid(noise[inside], f[inside])))


# Sources at a quadrature output, each with its path through the loop: "low" is
# timing at the detector through the low-pass, "high" timing at the oscillator
# or the divide-by-2 through the high-pass, "output" timing added at the output
SOURCES = [
    ("reference_buffer", "low", "reference buffer edge at its threshold, through the low-pass"),
    ("pump", "low", "pump current noise while up and down are both on, and off, into the detector's gain"),
    ("filter_resistor", "low", "filter's Norton noise current into vtune, which the loop treats as the pump's"),
    ("dtc", "low", "DTC ramp over the codes of the record's ratio, through the low-pass"),
    ("oscillator", "high", "tank noise currents through the impulse sensitivity, through the high-pass"),
    ("tail_gate", "high", "tail current noise through the tail's sensitivity, through the high-pass"),
    ("vgate_amplifier", "high", "vgate amplifier noise through the frequency's sensitivity, through the high-pass"),
    ("divide_by_2", "high", "divide-by-2 edge, seen by the lanes and the feedback alike, through the high-pass"),
    ("mmd_converter", "low", "MMD converter edge once a reference cycle, through the low-pass"),
    ("lane_driver", "output", "lane driver floor, added after the divide-by-2"),
]

PATHS = {"low": lowpass, "high": highpass}


def shaped(loop, f, noise, path):
    """Timing noise at the output after its path."""
    if path == "output":
        return np.asarray(noise, float)
    if path not in PATHS:
        raise BudgetError(f"no path {path!r} through the loop")
    return np.asarray(noise, float) * PATHS[path](loop, f)


def spectrum(record, name):
    """Frequencies and densities of one spectrum in a noise record."""
    try:
        f_noise, density = record["spectra"][name]
    except (KeyError, TypeError, ValueError):
        raise BudgetError(f"the noise record has no spectrum {name}") from None
    return np.asarray(f_noise, float), np.asarray(density, float)


def value(record, name):
    try:
        number = float(record["values"][name])
    except (KeyError, TypeError, ValueError):
        raise BudgetError(f"the noise record has no value {name}") from None
    if not math.isfinite(number):
        raise BudgetError(f"the noise record's {name} is {number}")
    return number


FULL_CODE = 255


def dtc_durations(record):
    """Ramp duration at each code that the logic drives, from the ramp at full code and the DTC's step."""
    codes = record.get("dtc_codes") if isinstance(record, dict) else None
    if not isinstance(codes, list) or not codes or not all(isinstance(code, int) and 0 <= code <= FULL_CODE
                                                           for code in codes):
        raise BudgetError(f"the noise record's dtc_codes must be a list of codes 0 to {FULL_CODE}, not {codes!r}")
    ramp, step = value(record, "dtc_ramp_s"), value(record, "dtc_step_s")
    durations = ramp - step * (FULL_CODE - np.array(codes, float))
    if not (step > 0 and np.all(durations > 0)):
        raise BudgetError(f"a ramp of {ramp} s at code {FULL_CODE} with steps of {step} s leaves no ramp at code "
                          f"{min(codes)}")
    return durations


def dtc_timing(record, f):
    """Timing noise of the DTC at the detector: its mean ramp over the code sequence, and the sequence's lines."""
    f_noise, density = spectrum(record, "dtc")
    steady, lines = sequence_ramp_timing(f, f_noise, density, value(record, "dtc_ramp_current_a"),
                                         dtc_durations(record), value(record, "f_ref_hz"))
    return {"dtc_mean": steady, "dtc_lines": lines}


def dtc_terms(record, points=2001):
    """Jitter (s) of the DTC's mean ramp, of its lines and of a ramp held at full code, each through the low-pass."""
    loop = record_loop(record)
    f = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)
    terms = dtc_timing(record, f)
    f_noise, density = spectrum(record, "dtc")
    terms["dtc_code255"] = ramp_timing(f, f_noise, density, value(record, "dtc_ramp_current_a"),
                                       value(record, "dtc_ramp_s"), value(record, "f_ref_hz"))
    return {name: jitter_timing(f, shaped(loop, f, noise, "low")) for name, noise in terms.items()}


def source_timing(record, f):
    """Timing noise of each source before its path: at the detector, the oscillator or the output."""
    f_osc, f_out, f_ref = value(record, "f_osc_hz"), value(record, "f_out_hz"), value(record, "f_ref_hz")
    icp = value(record, "icp_a")
    noise = {}
    for name, rate in (("reference_buffer", f_ref), ("mmd_converter", f_ref), ("divide_by_2", f_out),
                       ("lane_driver", f_out)):
        noise[name] = edge_timing(f, *spectrum(record, name), value(record, f"{name}_slope_v_per_s"), rate)
    # The pump's noise while both sides are on is charge over the reset pulse, a ramp of its own
    on = value(record, "pump_on_s")
    if not 0 < on < 1 / f_ref:
        raise BudgetError(f"a pump on for {on} s is not a share of the cycle")
    noise["pump"] = (ramp_timing(f, *spectrum(record, "pump_on"), icp, on, f_ref)
                     + (1 - on * f_ref) * current_timing(f, *spectrum(record, "pump_off"), icp, f_ref))
    noise["filter_resistor"] = current_timing(f, *spectrum(record, "filter"), icp, f_ref)
    noise["dtc"] = sum(dtc_timing(record, f).values())
    oscillator = oscillator_isf(f, value(record, "isf_white"), value(record, "isf_dc_rad_per_c"),
                                *spectrum(record, "tank_low"))
    noise["oscillator"] = timing(oscillator, f_osc)
    # Refer the tail's current noise to its gate, as the bias terms take it
    tail_f, tail_noise = spectrum(record, "tail")
    vgate_f, vgate_noise = spectrum(record, "vgate")
    current, gm = value(record, "tail_current_a"), value(record, "tail_gm_s")
    if not (current > 0 and gm > 0):
        raise BudgetError(f"a tail of {current} A and {gm} S has no gate to refer its noise to")
    inputs = {"tail_gate_noise_v": log_interp(f, tail_f, tail_noise) / gm,
              "tail_mhz_per_pct": value(record, "tail_hz_per_a") * current / 100 / 1e6,
              "tail_pct_per_mv": 100 * gm / current / 1e3,
              "vgate_noise_v": log_interp(f, vgate_f, vgate_noise),
              "vgate_mhz_per_mv": value(record, "vgate_hz_per_v") / 1e9}
    levels, pending = oscillator_bias(f, inputs)
    if pending:
        raise BudgetError(f"the bias terms {', '.join(pending)} have no inputs")
    for name, bias_level in levels.items():
        noise[name] = timing(bias_level, f_osc)
    return noise


def record_loop(record):
    """The loop that a noise record was taken in."""
    loop_values = record.get("loop") if isinstance(record, dict) else None
    if not isinstance(loop_values, dict):
        raise BudgetError("the noise record has no loop")
    try:
        return Loop(**{key: float(loop_values[key]) for key in ("icp", "kvco", "r", "c1", "c2", "ratio")})
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"the noise record's loop is incomplete: {error}") from None


def estimate(record, points=2001):
    """Timing noise at the output and jitter of each source, and the total, from one noise record."""
    loop = record_loop(record)
    f = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)
    noise = source_timing(record, f)
    output, jitters = {}, {}
    for name, path, _ in SOURCES:
        output[name] = shaped(loop, f, noise[name], path)
        jitters[name] = jitter_timing(f, output[name])
    total = jitter_timing(f, sum(output.values()))
    return f, output, jitters, total


# The main sign-off run's model bench, and make model's runs
MAIN_RUN = Path("build/signoff/lobbyclock/spec/model")
MODEL_RUNS = Path("build/model")


def from_fault(path):
    """Whether a record lies in a planted fault's folder of a sign-off run."""
    return "faults" in Path(path).parts


def run_records(root, corners=("slow", "tt", "fast")):
    """The noise record of each corner: the main sign-off run's, else the newest that make model wrote.

    A record from a planted fault's run describes a broken design, so it is never taken.
    """
    root = Path(root)
    found = {}
    for corner in corners:
        main = root / MAIN_RUN / corner / f"noise_{corner}.json"
        if main.is_file():
            found[corner] = main
            continue
        paths = [path for path in (root / MODEL_RUNS).glob(f"**/noise_{corner}.json")
                 if not from_fault(path.relative_to(root))]
        if paths:
            found[corner] = max(paths, key=lambda path: path.stat().st_mtime)
    return found


def main(arguments=None, root=None):
    root = Path(root) if root is not None else Path(__file__).resolve().parents[1]
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        records = {}
        for text in arguments:
            path = Path(text).resolve()
            if from_fault(path):
                print(f"budget: {text} comes from a planted fault's run, so it is not read", file=sys.stderr)
                return 1
            records[path.stem.removeprefix("noise_")] = path
    else:
        records = run_records(root)
    if not records:
        print(f"budget: no noise record in {MAIN_RUN} or {MODEL_RUNS}, run the model bench first "
              "(make model CORNER=slow)", file=sys.stderr)
        return 1
    status = 0
    for corner, path in records.items():
        try:
            record = json.loads(path.read_text())
            print(f"budget: corner {corner}, from {path.relative_to(root) if path.is_relative_to(root) else path}, "
                  f"an estimate from simulated sensitivities and device noise on the "
                  f"{record.get('origin', 'netlist the record does not name')}", flush=True)
            _, _, jitters, total = estimate(record)
            terms = dtc_terms(record)
        except (BudgetError, ValueError, OSError) as error:
            print(f"budget: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, path_name, about in SOURCES:
            print(f"budget:   {name:18s} {jitters[name] * 1e15:8.1f} fs  ({path_name}) {about}")
        print(f"budget:   {'total':18s} {total * 1e15:8.1f} fs, 10 kHz to 50 MHz at a quadrature output")
        print(f"budget:   the DTC's {jitters['dtc'] * 1e15:.1f} fs are its mean ramp over the codes "
              f"{record['dtc_codes']} ({terms['dtc_mean'] * 1e15:.1f} fs) and their lines "
              f"({terms['dtc_lines'] * 1e15:.1f} fs); a ramp held at code {FULL_CODE} would give "
              f"{terms['dtc_code255'] * 1e15:.1f} fs")
    return status


if __name__ == "__main__":
    sys.exit(main())
