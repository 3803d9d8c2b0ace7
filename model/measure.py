"""Waveform measurements of the receive lane: PRBS7, alignment, eye, energy, edges."""

import numpy as np


class MeasureError(ValueError):
    pass


def _clean(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} values, {length} expected")
    return array


def _bits(name, values, length=None):
    array = _clean(name, values, length)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def prbs7(count, seed=0x7F):
    """PRBS7 of x^7 + x^6 + 1, as a 0/1 integer array."""
    if count < 0:
        raise MeasureError("negative bit count")
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("the PRBS7 seed must not be zero")
    bits = np.empty(count, dtype=int)
    for n in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[n] = feedback
    return bits


def align(received, sent, first, count, lags):
    """Find the lag L with received[n + L] == sent[n] over sent[first:first + count].

    Returns (lag, errors). Raises when no lag fits or when two lags fit about equally.
    """
    received = _bits("received bits", received)
    sent = _bits("sent bits", sent)
    if count <= 0 or first < 0 or first + count > sent.size:
        raise MeasureError("counted bits fall outside the sent stream")
    window = np.arange(first, first + count)
    scores = []
    for lag in lags:
        index = window + lag
        if index[0] < 0 or index[-1] >= received.size:
            continue
        scores.append((int(np.sum(received[index] != sent[window])), lag))
    if not scores:
        raise MeasureError("no lag covers the counted bits")
    scores.sort()
    errors, lag = scores[0]
    if errors > count // 4:
        raise MeasureError(f"no alignment found, best lag {lag} has {errors} errors in {count}")

    # a second lag within an eighth of the count is as plausible as the best one
    if len(scores) > 1 and scores[1][0] <= errors + count // 8:
        raise MeasureError(f"ambiguous alignment, lags {lag} and {scores[1][1]}")
    return lag, errors


def eye_height(values, bits, previous, phases, thresholds):
    """Inner eye, conditional on the previous bit, against each branch threshold.

    thresholds[phase][branch] is the trip point of that slicer. Returns the smallest
    eye and a dict {(phase, branch): eye}.
    """
    values = _clean("samples", values)
    bits = _bits("bits", bits, values.size)
    previous = _bits("previous bits", previous, values.size)
    phases = np.asarray(phases)
    if phases.shape != values.shape:
        raise MeasureError("phases and samples differ in length")
    eyes = {}
    for phase in thresholds:
        for branch in (0, 1):
            threshold = float(thresholds[phase][branch])
            if not np.isfinite(threshold):
                raise MeasureError(f"threshold of {phase} branch {branch} is not finite")
            group = (phases == phase) & (previous == branch)
            ones = values[group & (bits == 1)]
            zeros = values[group & (bits == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise MeasureError(f"phase {phase} branch {branch} has no ones or no zeros")
            eyes[(phase, branch)] = 2.0 * min(ones.min() - threshold, threshold - zeros.max())
    if not eyes:
        raise MeasureError("no thresholds given")
    return min(eyes.values()), eyes


def energy_per_bit(time, current, start, stop, vdd, bits):
    """Supply charge over [start, stop] times vdd, per bit, in joules.

    current is the current drawn from the supply (positive when the slice takes charge).
    """
    time = _clean("time", time)
    current = _clean("current", current, time.size)
    if bits <= 0:
        raise MeasureError("bit count must be positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("energy window lies outside the waveform")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return charge * vdd / bits


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in the given direction, linearly interpolated."""
    time = _clean("time", time)
    wave = _clean("waveform", wave, time.size)
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def any_crossings(time, wave, level):
    both = np.concatenate((crossings(time, wave, level, True), crossings(time, wave, level, False)))
    return np.sort(both)


def sample(time, wave, instants):
    """Values of wave at the given instants, linearly interpolated."""
    time = _clean("time", time)
    wave = _clean("waveform", wave, time.size)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, wave)


def setup_margin(time, data, clock, level, start, stop, period):
    """Smallest time from a data transition to the next rising clock edge in [start, stop].

    Only edges preceded by a data transition within one clock period are counted.
    """
    return _edge_margin(time, data, clock, level, start, stop, period, after=False)


def hold_margin(time, data, clock, level, start, stop, period):
    """Smallest time from a rising clock edge in [start, stop] to the next data transition.

    Only edges followed by a data transition within one clock period are counted.
    """
    return _edge_margin(time, data, clock, level, start, stop, period, after=True)


def _edge_margin(time, data, clock, level, start, stop, period, after):
    edges = crossings(time, clock, level, True)
    edges = edges[(edges >= start) & (edges <= stop)]
    changes = any_crossings(time, data, level)
    margins = []
    for edge in edges:
        if after:
            near = changes[(changes > edge) & (changes < edge + period)]
            if near.size:
                margins.append(near[0] - edge)
        else:
            near = changes[(changes < edge) & (changes > edge - period)]
            if near.size:
                margins.append(edge - near[-1])
    if not margins:
        side = "after" if after else "before"
        raise MeasureError(f"no data transition {side} any clock edge")
    return min(margins)

