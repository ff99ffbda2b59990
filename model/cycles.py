"""Cycle predictor"""

import math

import numpy as np


class CycleError(ValueError):
    """A fit or state that the predictor cannot run."""


def _number(table, key, default=None, positive=False, allow_zero=False):
    if key not in table:
        if default is None:
            raise CycleError(f"{key} is missing")
        return default
    try:
        value = float(table[key])
    except (TypeError, ValueError):
        raise CycleError(f"{key} = {table[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise CycleError(f"{key} = {value} is not finite")
    if positive and not (value > 0 or (allow_zero and value == 0)):
        raise CycleError(f"{key} = {value} must be positive")
    return value


class Filter:
    """R in series with C1, C2 across, driven by a constant current over each segment.

    The charge on both capacitors and the voltage across R move exactly as
    Q(t) = Q0 + I t and d(t) = d_end + (d0 - d_end) exp(-t / tau).
    """

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def terms(self, vtune, vc1, current, reference):
        """Coefficients of u(t) = vtune(t) - reference = a + b t + c exp(-t / tau)."""
        charge = self.c1 * vc1 + self.c2 * vtune
        d_end = current * self.r * self.c1 / self.total
        a = (charge + self.c1 * d_end) / self.total - reference
        b = current / self.total
        c = self.c1 * ((vtune - vc1) - d_end) / self.total if self.tau > 0 else 0.0
        return a, b, c, d_end

    def step(self, vtune, vc1, current, duration):
        charge = self.c1 * vc1 + self.c2 * vtune + current * duration
        d_end = current * self.r * self.c1 / self.total
        decay = math.exp(-duration / self.tau) if self.tau > 0 else 0.0
        across = d_end + ((vtune - vc1) - d_end) * decay
        return (charge + self.c1 * across) / self.total, (charge - self.c2 * across) / self.total


class Oscillator:
    """Frequency f_s + K u + K2 u^2 + D t of the tuning voltage's offset u from its value in the state.

    D is a drift of the free-running frequency with time t from the state, such as
    that of bias nodes still settling.
    """

    def __init__(self, frequency, kvco, kvco2, vtune, drift=0.0):
        self.frequency, self.kvco, self.kvco2, self.vtune, self.drift = frequency, kvco, kvco2, vtune, drift

    def at(self, vtune, time=0.0):
        u = vtune - self.vtune
        return self.frequency + self.kvco * u + self.kvco2 * u * u + self.drift * time

    def phase(self, loop_filter, vtune, vc1, current, duration, start=0.0):
        """Oscillator cycles over one segment of constant pump current that begins at start."""
        a, b, c, _ = loop_filter.terms(vtune, vc1, current, self.vtune)
        t, tau = duration, loop_filter.tau
        if tau > 0 and c != 0:
            grow = -math.expm1(-t / tau)
            e1 = tau * grow
            e2 = tau / 2 * -math.expm1(-2 * t / tau)
            te = tau * tau * (grow - t / tau * math.exp(-t / tau))
        else:
            e1 = e2 = te = 0.0
        first = a * t + b * t * t / 2 + c * e1
        second = (a * a * t + a * b * t * t + b * b * t ** 3 / 3 + c * c * e2
                  + 2 * a * c * e1 + 2 * b * c * te)
        return self.frequency * t + self.kvco * first + self.kvco2 * second + self.drift * (start * t + t * t / 2)

    def time_to(self, loop_filter, vtune, vc1, current, cycles, longest, start=0.0):
        """Time within a segment at which the phase reaches cycles, or None beyond longest."""
        if self.phase(loop_filter, vtune, vc1, current, longest, start) < cycles:
            return None
        low, high = 0.0, longest
        guess = min(max(cycles / max(self.at(vtune, start), 1.0), low), high)
        for _ in range(100):
            miss = self.phase(loop_filter, vtune, vc1, current, guess, start) - cycles
            if miss > 0:
                high = guess
            else:
                low = guess
            slope = self.at(loop_filter.step(vtune, vc1, current, guess)[0], start + guess)
            step = guess - miss / slope if slope > 0 else -1
            guess = step if low <= step <= high else (low + high) / 2
        return guess


def predict(fit, state, cycles):
    """Divider-edge error of each reference cycle after a known state, in seconds.

    The error is the divider edge minus the delayed reference edge, positive when
    the divider edge comes late. Entry 0 is the first cycle, whose error the state
    gives; the rest are predicted.

    fit holds icp_a, cp_mismatch, t_reset_s, r_ohm, c1_f, c2_f (with the vtune
    node), f_ref and ratio. state holds error_s, vtune_v, vc1_v, f_osc_hz and
    kvco_hz_per_v, and can add kvco2_hz_per_v2, drift_hz_per_s (of the free-running
    frequency from the first reference edge on), moduli (oscillator periods of each
    divider period) and ref_delays_s (extra delay of each reference edge).
    vtune_v and vc1_v are the filter's voltages just before the earlier of the
    first cycle's two edges, where its pump pulse starts.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise CycleError("at least one cycle must be asked for")
    icp = _number(fit, "icp_a", positive=True, allow_zero=True)
    mismatch = _number(fit, "cp_mismatch", 0.0)
    reset = _number(fit, "t_reset_s", positive=True, allow_zero=True)
    r = _number(fit, "r_ohm", positive=True, allow_zero=True)
    c1 = _number(fit, "c1_f", positive=True)
    c2 = _number(fit, "c2_f", positive=True, allow_zero=True)
    f_ref = _number(fit, "f_ref", positive=True)
    ratio = _number(fit, "ratio", positive=True)
    error = _number(state, "error_s")
    vtune = _number(state, "vtune_v")
    vc1 = _number(state, "vc1_v")
    oscillator = Oscillator(_number(state, "f_osc_hz", positive=True), _number(state, "kvco_hz_per_v"),
                            _number(state, "kvco2_hz_per_v2", 0.0), vtune, _number(state, "drift_hz_per_s", 0.0))
    period = 1 / f_ref
    moduli = list(state.get("moduli", [ratio] * cycles))
    delays = list(state.get("ref_delays_s", [0.0] * (cycles + 1)))
    if len(moduli) < cycles - 1 or len(delays) < cycles:
        raise CycleError(f"{len(moduli)} moduli and {len(delays)} reference delays for {cycles} cycles")
    if not abs(error) < period / 2:
        raise CycleError(f"a first error of {error:.4g} s is beyond half a reference period")
    loop_filter = Filter(r, c1, c2)
    up, down = icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)

    # Bring the state to the first divider edge
    reference = delays[0]
    divider = reference + error
    if divider > reference:
        vtune, vc1 = loop_filter.step(vtune, vc1, up, divider - reference)
    errors = [error]

    for k in range(cycles - 1):
        reference = k * period + delays[k]
        later = max(reference, divider)

        # Run this cycle's pulse from the divider edge on
        phase = 0.0
        segments = [(divider, later - divider, -down), (later, reset, up - down)]
        for begin, duration, current in segments:
            if duration > 0:
                phase += oscillator.phase(loop_filter, vtune, vc1, current, duration, begin - delays[0])
                vtune, vc1 = loop_filter.step(vtune, vc1, current, duration)
        now = later + reset

        # Find the next divider edge, before or after the next reference edge
        following = (k + 1) * period + delays[k + 1]
        remaining = moduli[k] - phase
        if remaining <= 0:
            raise CycleError(f"cycle {k}: the divider period ended inside the pump pulse")
        idle = following - now
        found = (oscillator.time_to(loop_filter, vtune, vc1, 0.0, remaining, idle, now - delays[0])
                 if idle > 0 else None)
        if found is not None:
            vtune, vc1 = loop_filter.step(vtune, vc1, 0.0, found)
            divider = now + found
        else:
            if idle > 0:
                remaining -= oscillator.phase(loop_filter, vtune, vc1, 0.0, idle, now - delays[0])
                vtune, vc1 = loop_filter.step(vtune, vc1, 0.0, idle)
            found = oscillator.time_to(loop_filter, vtune, vc1, up, remaining, period / 2,
                                       max(following, now) - delays[0])
            if found is None:
                raise CycleError(f"cycle {k + 1}: no divider edge within half a period of the reference")
            vtune, vc1 = loop_filter.step(vtune, vc1, up, found)
            divider = max(following, now) + found
        error = divider - following
        if not abs(error) < period / 2:
            raise CycleError(f"cycle {k + 1}: the error of {error:.4g} s is beyond half a period")
        errors.append(error)
    return np.array(errors)


def correction(errors):
    """How far the error moved toward zero over the cycles, in the first error's sign."""
    errors = np.asarray(errors, float)
    if len(errors) < 2:
        raise CycleError("a correction needs two cycles")
    return float((errors[0] - errors[-1]) * np.sign(errors[0]))
