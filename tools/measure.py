"""Measurements on ngspice results: tone amplitude, -3 dB point, phase margin,
settling time, band-averaged noise, time averages and a comparator's trip point.

Every function raises MeasureError when its input is missing, malformed or does
not contain what is asked for, so that a bench never prints a default figure.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _vectors(*arrays):
    result = []
    for array in arrays:
        try:
            vector = np.asarray(array, dtype=complex if np.iscomplexobj(array) else float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"not numeric: {error}") from None
        if vector.ndim != 1 or vector.size < 2:
            raise MeasureError("need a one-dimensional vector of two or more points")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("vector holds nan or inf")
        result.append(vector)
    if len({vector.size for vector in result}) != 1:
        raise MeasureError("vectors differ in length")
    return result


def _ascending(axis, name):
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} is not strictly ascending")


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name; it is returned complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        data = np.array([[float(item) for item in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: unparsed line") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def dft_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of the tone at frequency over [start, stop], which must hold whole periods."""
    time, values = _vectors(time, values)
    _ascending(time, "time")
    if frequency <= 0 or stop <= start:
        raise MeasureError("need a positive frequency and stop after start")
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
        raise MeasureError(f"window holds {periods:g} periods, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the record")
    points = max(1024, int(round(periods)) * 256)
    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(sampled * phasor)))


def average(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal on the simulator's own steps."""
    time, values = _vectors(time, values)
    _ascending(time, "time")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("window empty or outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    sampled = np.interp(grid, time, values)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def value_at(frequency, response, at):
    """Response at one frequency, interpolated on a log frequency axis (real and imaginary parts)."""
    frequency, response = _vectors(frequency, response)
    _ascending(frequency, "frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError("frequency outside the sweep")
    logf = np.log10(frequency)
    real = np.interp(math.log10(at), logf, response.real)
    if np.iscomplexobj(response):
        return complex(real, np.interp(math.log10(at), logf, response.imag))
    return float(real)


def bandwidth_3db(frequency, response, reference):
    """Frequency above reference where abs(response) first falls 3 dB below its value at reference."""
    frequency, response = _vectors(frequency, response)
    _ascending(frequency, "frequency")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError("reference frequency outside the sweep")
    level = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    logf = np.log10(frequency)
    target = np.interp(math.log10(reference), logf, level) - 3.0
    above = np.nonzero(frequency > reference)[0]
    for index in above:
        if level[index] < target:
            previous = index - 1
            fraction = (level[previous] - target) / (level[previous] - level[index])
            return float(10 ** (logf[previous] + fraction * (logf[index] - logf[previous])))
    raise MeasureError("response never falls 3 dB within the sweep")


def phase_margin(frequency, loop):
    """Phase margin in degrees of a return ratio (positive real at low frequency) at its unity-gain point."""
    frequency, loop = _vectors(frequency, loop)
    _ascending(frequency, "frequency")
    if not np.iscomplexobj(loop):
        raise MeasureError("loop gain must be complex")
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise MeasureError("loop gain at the lowest frequency is not a positive real part above one")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    logf = np.log10(frequency)
    for index in range(1, len(frequency)):
        if magnitude[index] < 1 <= magnitude[index - 1]:
            lower, upper = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
            fraction = lower / (lower - upper)
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            return float(180.0 + crossing_phase), float(10 ** (logf[index - 1] + fraction * (logf[index] - logf[index - 1])))
    raise MeasureError("loop gain never falls through one within the sweep")


def crossings(time, values, level, rising=True):
    """Times of every crossing of level in the given direction, linearly interpolated, in order."""
    time, values = _vectors(time, values)
    _ascending(time, "time")
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (level <= after))[0]
    else:
        index = np.nonzero((before > level) & (level >= after))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, rising=True):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    found = crossings(time, values, level, rising)
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    return float(found[0])


def settling_time(time, signals, tolerance, final_window=0.1):
    """Latest time after which every signal stays within tolerance of its final value.

    The final value is the mean of the last final_window of the record; a signal that has
    not settled before that window starts is an error, not a figure.
    """
    if not signals:
        raise MeasureError("no signals")
    (time,) = _vectors(time)
    _ascending(time, "time")
    tail_start = time[-1] - final_window * (time[-1] - time[0])
    tail = time >= tail_start
    latest = time[0]
    for name, values in signals.items():
        (values,) = _vectors(values)
        if values.size != time.size:
            raise MeasureError(f"{name}: length differs from time")
        final = values[tail].mean()
        outside = np.nonzero(np.abs(values - final) > tolerance)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last + 1 >= time.size or time[last + 1] >= tail_start:
            raise MeasureError(f"{name} has not settled within the record")
        latest = max(latest, time[last + 1])
    return float(latest)


def band_noise(frequency, density, low, high):
    """Rms of a noise density over [low, high]: sqrt of its squared integral over the bandwidth."""
    frequency, density = _vectors(frequency, density)
    _ascending(frequency, "frequency")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if high <= low or low < frequency[0] or high > frequency[-1]:
        raise MeasureError("band empty or outside the sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(np.log10(grid), np.log10(frequency), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid) / (high - low)))


def band_below(frequency, response, limit_db, inside):
    """Lower and upper edge (Hz) of the band around inside where 20*log10(abs(response)) stays at or below limit_db.

    Each edge is interpolated on a log frequency axis. An edge that the sweep does not reach
    is returned as the sweep's end, with False in its flag: (low, high, low_reached, high_reached).
    """
    frequency, response = _vectors(frequency, response)
    _ascending(frequency, "frequency")
    if not frequency[0] <= inside <= frequency[-1]:
        raise MeasureError("frequency inside the band is outside the sweep")
    level = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    logf = np.log10(frequency)
    at = float(np.interp(math.log10(inside), logf, level))
    if at > limit_db:
        raise MeasureError(f"the response exceeds {limit_db:g} dB at {inside:g} Hz")

    # the inside point joins the sweep, so each walk starts below the limit
    position = int(np.searchsorted(logf, math.log10(inside)))
    logf = np.insert(logf, position, math.log10(inside))
    level = np.insert(level, position, at)

    def crossing(index, step):
        while 0 <= index + step < logf.size:
            other = index + step
            if level[other] > limit_db:
                fraction = (limit_db - level[index]) / (level[other] - level[index])
                return float(10 ** (logf[index] + fraction * (logf[other] - logf[index]))), True
            index = other
        return float(10 ** logf[index]), False

    low, low_reached = crossing(position, -1)
    high, high_reached = crossing(position, +1)
    return low, high, low_reached, high_reached


def trip_point(inputs, decisions):
    """Input at which a comparator's decision changes from 0 to 1, for inputs in ascending order.

    The decision must change exactly once, and from 0 to 1. The point lies halfway between
    the last input decided 0 and the first decided 1.
    """
    inputs, decisions = _vectors(inputs, decisions)
    _ascending(inputs, "input")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size == 0:
        raise MeasureError(f"the decision stays {int(decisions[0])} over the whole sweep")
    if changes.size > 1:
        raise MeasureError(f"the decision changes {changes.size} times")
    index = changes[0]
    if decisions[index] != 0:
        raise MeasureError("the decision falls as the input rises")
    return float((inputs[index] + inputs[index + 1]) / 2)
