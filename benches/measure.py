"""Waveform measurements"""

import math
import re

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path}: no 'time' header; write it with wr_singlescale and wr_vecnames")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}; there are {', '.join(header)}")
    _check_time(columns["time"])
    return columns


def read_raw(path):
    """Vectors of a real ngspice binary raw file, by their names in lower case."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section; write it with ngspice's default filetype")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in its header") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, not real")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    listed = header[start:start + count] if start else []
    names = [line.split()[1].lower() for line in listed if len(line.split()) >= 3]
    if len(names) != count or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed for {count}, the first not time")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} variables at {points} points")
    data = data.reshape(points, count)
    vectors = {name: data[:, index] for index, name in enumerate(names)}
    _check_time(vectors["time"])
    return vectors


def _check_time(time):
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time is not finite and rising")


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    _check_time(time)
    if value.shape != time.shape:
        raise MeasureError("time and value differ in length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    return time, value


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times where value crosses level, interpolated linearly.

    With hysteresis h, a rising crossing counts only after the signal has been
    below level - h since the last one, so ringing near the threshold is one edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, value = _check(time, value)

    # Flip a falling search into a rising one
    if edge == "fall":
        value, level = -value, -level
    above = value >= level
    armed = not above[0]
    found = []
    for index in range(1, len(value)):
        if not armed:
            armed = value[index] < level - hysteresis
            continue
        if above[index] and not above[index - 1]:
            t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(found)


def frequency(edges, start=None, stop=None):
    """Mean frequency from the edges of one kind that lie between start and stop."""
    edges = np.asarray(edges, float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise MeasureError("fewer than two edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_drift(edges, time, vtune, kvco, start, stop, window):
    """Slope in Hz/s of the frequency less kvco times vtune, over windows from start to stop.

    The frequency of each window comes from the edges in it and vtune is its mean
    there, so what is left is the drift that vtune does not explain.
    """
    centres, residues = frequency_residues(edges, time, vtune, kvco, start, stop, window)
    return float(np.polyfit(centres, residues, 1)[0])


def frequency_residues(edges, time, vtune, kvco, start, stop, window):
    """Centre times and the frequency less kvco times mean vtune of windows, half overlapping, from start to stop."""
    time, vtune = _check(time, vtune)
    edges = np.asarray(edges, float)
    if not stop - start >= 2 * window > 0:
        raise MeasureError("the span must hold at least two windows")
    centres, residues = [], []
    for begin in np.arange(start, stop - window * (1 - 1e-9), window / 2):
        inside = edges[(edges >= begin) & (edges <= begin + window)]
        if len(inside) < 3:
            raise MeasureError(f"fewer than three edges in the window from {begin:.4g} s")
        mean = window_means(time, vtune, [inside[-1]], inside[-1] - inside[0])[0]
        residues.append((len(inside) - 1) / (inside[-1] - inside[0]) - kvco * mean)
        centres.append((inside[0] + inside[-1]) / 2)
    return np.array(centres), np.array(residues)


def window_readings(edges, time, vtune, bounds):
    """Centre time, frequency and mean vtune of each window (begin, end) in bounds.

    The frequency comes from the edges inside a window and vtune is averaged over
    the same whole periods, so a window laid around a pump pulse takes in all of
    the vtune that the pulse moved.
    """
    time, vtune = _check(time, vtune)
    edges = np.asarray(edges, float)
    if len(bounds) == 0:
        raise MeasureError("no windows to read")
    centres, frequencies, means = [], [], []
    for begin, end in bounds:
        if not time[0] <= begin < end <= time[-1]:
            raise MeasureError(f"the window {begin:.4g} to {end:.4g} s is not inside the run")
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 3:
            raise MeasureError(f"fewer than three edges in the window from {begin:.4g} s")
        means.append(window_means(time, vtune, [inside[-1]], inside[-1] - inside[0])[0])
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
        centres.append((inside[0] + inside[-1]) / 2)
    return np.array(centres), np.array(frequencies), np.array(means)


def window_residues(edges, time, vtune, slope, bounds):
    """Centre times and the frequency less slope times mean vtune of each window (begin, end) in bounds."""
    centres, frequencies, means = window_readings(edges, time, vtune, bounds)
    return centres, frequencies - slope * means


def paired_slope(first, second, least):
    """Frequency against vtune from two runs that start from one state, each given as (frequencies, vtune means).

    The runs share any drift of the free oscillator, so the slope comes from their
    differences alone, as a fit through zero. Runs whose vtune differ by less
    than least give no slope.
    """
    f_first, v_first = (np.asarray(part, float) for part in first)
    f_second, v_second = (np.asarray(part, float) for part in second)
    if not (f_first.shape == v_first.shape == f_second.shape == v_second.shape) or len(f_first) < 2:
        raise MeasureError("the two runs need the same windows, at least two")
    apart, moved = v_first - v_second, f_first - f_second
    if not np.all(np.isfinite(apart)) or not np.all(np.isfinite(moved)):
        raise MeasureError("a window's reading is not finite")
    if not np.max(np.abs(apart)) >= least:
        raise MeasureError(f"the runs' vtune differ by at most {np.max(np.abs(apart)) * 1e3:.2f} mV, "
                           f"less than {least * 1e3:.2f} mV")
    return float(np.sum(apart * moved) / np.sum(apart * apart))


def trapezoid_lowering(frequency, steps):
    """Share by which the trapezoidal rule lowers a tank's frequency over the given time steps.

    A step of length h turns a lossless tank's phase by 2 atan(w h / 2) instead of
    w h, which is (w h)^2 / 12 short to second order.
    """
    steps = np.atleast_1d(np.asarray(steps, float))
    if len(steps) == 0 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise MeasureError("the time steps must be positive")
    if not frequency > 0:
        raise MeasureError("the frequency must be positive")
    omega = 2 * math.pi * frequency
    return float(1 - np.sum(2 * np.arctan(omega * steps / 2)) / (omega * np.sum(steps)))


def phase_errors(div_edges, ref_edges, period):
    """Divider edge minus the nearest reference edge, one for each reference edge.

    A positive error means the divider edge came late. A reference edge with no
    divider edge within half a period gives an error, since the loop has slipped.
    """
    div_edges, ref_edges = np.asarray(div_edges, float), np.asarray(ref_edges, float)
    if len(div_edges) == 0 or len(ref_edges) == 0:
        raise MeasureError("no edges to pair")
    if not period > 0:
        raise MeasureError("the period must be positive")
    errors = []
    for ref in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - ref))]
        if abs(nearest - ref) >= period / 2:
            raise MeasureError(f"no divider edge within half a period of the reference edge at {ref:.4g} s")
        errors.append(nearest - ref)
    return np.array(errors)


def worst_error(errors, last):
    """Largest magnitude among the last errors, with its sign."""
    errors = np.asarray(errors, float)
    if last < 1 or len(errors) < last:
        raise MeasureError(f"{len(errors)} errors, fewer than the {last} asked for")
    tail = errors[-last:]
    return float(tail[np.argmax(np.abs(tail))])


def mean_power(time, volts, amps, start, stop):
    """Mean of volts times amps between start and stop, by the trapezoid rule."""
    time, volts = _check(time, volts)
    _, amps = _check(time, amps)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")

    # Resample the window's ends so partial steps count
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, volts * amps)
    return float(np.trapezoid(power, grid) / (stop - start))


def read_figure(text, name):
    """The number that a log printed as 'name = number'. Absent, failed or repeated is an error."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{name} was printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[0]} is not finite")
    return value


def levels_at(time, bits, instants, threshold):
    """The number that named bits (b0 the least significant, as 'r0' to 'r4') spell at each instant."""
    if not bits:
        raise MeasureError("no bits to read")
    instants = np.asarray(instants, float)
    time = np.asarray(time, float)
    _check_time(time)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the run")
    order = sorted(bits, key=lambda name: int(re.sub(r"\D", "", name) or -1))
    if int(re.sub(r"\D", "", order[0]) or -1) != 0:
        raise MeasureError(f"bits {order} have no bit 0")
    value = np.zeros(len(instants), dtype=int)
    for weight, name in enumerate(order):
        _, level = _check(time, bits[name])
        value += (np.interp(instants, time, level) > threshold).astype(int) << weight
    return value


def edges_between(edges, bounds):
    """How many edges fall in each interval (bounds[k], bounds[k+1]]."""
    edges, bounds = np.asarray(edges, float), np.asarray(bounds, float)
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("the bounds must be two or more rising times")
    return np.array([int(np.sum((edges > start) & (edges <= end))) for start, end in zip(bounds[:-1], bounds[1:])])


def filter_charge(time, vtune, zero, c_series, c_shunt, bounds, average=0.0):
    """Charge delivered into the loop filter over each interval between bounds.

    The shunt capacitance holds vtune and the series one the node behind the
    resistor, so the charge is their voltage changes weighted by each. With an
    average window, each voltage is its mean over the window that ends at the bound,
    which takes out the oscillator's ripple on vtune. The mean is weighted by a
    triangle over the window, which leaves about a thousandth of a ripple whose
    period does not divide the window, against a few hundredths for a plain mean.
    """
    time, vtune = _check(time, vtune)
    _, zero = _check(time, zero)
    bounds = np.asarray(bounds, float)
    if not c_series > 0 or not c_shunt > 0:
        raise MeasureError("both capacitances must be positive")
    if not average >= 0:
        raise MeasureError("the average window cannot be negative")
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0) or bounds[0] - average < time[0] or bounds[-1] > time[-1]:
        raise MeasureError("the bounds and their windows must be rising times inside the run")
    held = c_shunt * triangle_means(time, vtune, bounds, average) + c_series * triangle_means(time, zero, bounds, average)
    return np.diff(held)


def triangle_means(time, value, ends, width):
    """Mean of value over [end - width, end] for each end, weighted by a triangle, or its value at the end for no width.

    The triangle is two plain means of half the width in cascade, from the
    integral of the integral.
    """
    ends = np.asarray(ends, float)
    if width == 0:
        return np.interp(ends, time, value)
    half = width / 2
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    twice = np.concatenate([[0.0], np.cumsum(np.diff(time) * (area[1:] + area[:-1]) / 2)])
    at = lambda instants: np.interp(instants, time, twice)  # noqa: E731
    return (at(ends) - 2 * at(ends - half) + at(ends - width)) / half ** 2


def window_means(time, value, ends, width):
    """Mean of value over [end - width, end] for each end, or its value at the end for no width."""
    ends = np.asarray(ends, float)
    if width == 0:
        return np.interp(ends, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return (np.interp(ends, time, area) - np.interp(ends - width, time, area)) / width


def correction_sign(errors, charges, threshold):
    """1 where every cycle's charge has the sign that corrects its error, else -1.

    A late divider edge (positive error) needs charge into the filter to speed the
    oscillator. Cycles with errors below the threshold are not judged, and a run
    with none left is an error.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape:
        raise MeasureError("errors and charges differ in length")
    judged = np.abs(errors) > threshold
    if not np.any(judged):
        raise MeasureError("no cycle has an error above the threshold")
    right = np.sign(charges[judged]) == np.sign(errors[judged])
    return 1 if np.all(right) else -1


def sign_mismatches(errors, decisions, threshold):
    """Cycles whose decision (true for a late divider) differs from the sign of an error above the threshold."""
    errors, decisions = np.asarray(errors, float), np.asarray(decisions, bool)
    if errors.shape != decisions.shape:
        raise MeasureError("errors and decisions differ in length")
    judged = np.abs(errors) > threshold
    if not np.any(judged):
        raise MeasureError("no cycle has an error above the threshold")
    return int(np.sum((errors[judged] > 0) != decisions[judged]))


def largest_gap_pct(measured, predicted, reference):
    """Largest |measured - predicted| over the cycles, as a percentage of a reference size."""
    measured, predicted = np.asarray(measured, float), np.asarray(predicted, float)
    if measured.shape != predicted.shape or len(measured) == 0:
        raise MeasureError("measured and predicted cycles differ in number or are missing")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(predicted)):
        raise MeasureError("a cycle's error is not finite")
    if not abs(reference) > 0:
        raise MeasureError("the reference size must not be zero")
    return 100 * float(np.max(np.abs(measured - predicted))) / abs(reference)


def window_frequencies(edges, start, stop, window):
    """Frequency in each window of the given width from start to stop, with the window's centre."""
    if not window > 0 or not stop - start >= window:
        raise MeasureError("the span must hold at least one window")
    count = int(round((stop - start) / window, 6))
    begins = start + window * np.arange(count)
    values = np.array([frequency(edges, begin, begin + window) for begin in begins])
    return begins + window / 2, values


def largest_span_move(centres, values, span):
    """Largest difference between two values whose centres lie at most span apart."""
    centres, values = _check(centres, values)
    if not span > 0:
        raise MeasureError("the span must be positive")
    worst = 0.0
    for index in range(len(values)):
        near = np.abs(centres[index:] - centres[index]) <= span * (1 + 1e-9)
        worst = max(worst, float(np.max(np.abs(values[index:][near] - values[index]))))
    return worst


def record_move(centres, values, bounds, span):
    """Largest move over any span of a record of window values, which must itself cover the span.

    bounds is the record's first and last instant, so a record shorter than the
    span is an error and never reads as a small move.
    """
    begin, end = bounds
    if not end - begin >= span * (1 - 1e-9):
        raise MeasureError(f"the record covers {(end - begin) * 1e9:.1f} ns, less than the {span * 1e9:.1f} ns span")
    centres = np.asarray(centres, float)
    if len(centres) and (centres.min() < begin or centres.max() > end):
        raise MeasureError("a window lies outside the record")
    return largest_span_move(centres, values, span)


def step_move(edges, step, hold, window):
    """Frequency move from the window before a step to the window ending hold after it.

    The move over the hold before the step is taken off, which removes a steady
    drift of the free oscillator.
    """
    if not 0 < window <= hold:
        raise MeasureError("the window must be positive and no longer than the hold")
    before = frequency(edges, step - window, step)
    after = frequency(edges, step + hold - window, step + hold)
    earlier = frequency(edges, step - hold - window, step - hold)
    return (after - before) - (before - earlier)


def step_share(edges, step, early, late, window):
    """Share of a held step's frequency move reached early after it.

    The frequency before comes from the window ending at the step, the early one
    from a window centred early after it, the final one from the window ending late
    after it.
    """
    if not 0 < window / 2 <= early < late - window:
        raise MeasureError("the early window must lie after the step and before the late one")
    before = frequency(edges, step - window, step)
    reached = frequency(edges, step + early - window / 2, step + early + window / 2)
    final = frequency(edges, step + late - window, step + late)
    if abs(final - before) < 1e-6 * before:
        raise MeasureError("the step moved the frequency by less than 1 ppm")
    return (reached - before) / (final - before)


def settling_time(times, values, share):
    """First time after which values stay within (1 - share) of their whole move from the first to the last."""
    times, values = _check(times, values)
    if not 0 < share < 1:
        raise MeasureError("the share lies between 0 and 1")
    move = values[-1] - values[0]
    if move == 0:
        raise MeasureError("the values do not move")
    outside = np.abs(values - values[-1]) > (1 - share) * abs(move)
    last = np.nonzero(outside)[0]
    return float(times[last[-1] + 1] if len(last) else times[0])
