"""Waveform measurements of the receive lane: PRBS7, alignment, eye, select, energy, edges."""

import re
from pathlib import Path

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


def eye_rows(sent, branches, thresholds, lows, highs, phases):
    """Inner eye of each phase and selected branch, and the smallest of them.

    Each row is one decided bit: the bit sent, the branch whose slicer the mux selected, that
    slicer's threshold, and the least and greatest slicer input over its aperture. A 1 counts
    its least input above the threshold, a 0 its greatest input below it, and the eye is twice
    the smaller of the two margins. Every phase and branch must hold both a 1 and a 0.
    """
    lows = _clean("least inputs", lows)
    highs = _clean("greatest inputs", highs, lows.size)
    thresholds = _clean("thresholds", thresholds, lows.size)
    sent = _bits("sent bits", sent, lows.size)
    branches = _bits("selected branches", branches, lows.size)
    phases = np.asarray(phases)
    if phases.shape != lows.shape:
        raise MeasureError("phases and rows differ in length")
    if np.any(lows > highs):
        raise MeasureError("a least input lies above its greatest input")
    margins = np.where(sent == 1, lows - thresholds, thresholds - highs)
    eyes = {}
    for phase in ("even", "odd"):
        for branch in (0, 1):
            group = (phases == phase) & (branches == branch)
            ones = margins[group & (sent == 1)]
            zeros = margins[group & (sent == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise MeasureError(f"phase {phase} branch {branch} has no ones or no zeros")
            eyes[(phase, branch)] = 2.0 * min(ones.min(), zeros.min())
    return min(eyes.values()), eyes


def window_extremes(time, wave, instants, start, stop):
    """Least and greatest value of wave over [t + start, t + stop] for each instant t."""
    time = _clean("time", time)
    wave = _clean("waveform", wave, time.size)
    instants = _clean("instants", instants)
    if not start <= stop:
        raise MeasureError("the window starts after it stops")
    if instants.min() + start < time[0] or instants.max() + stop > time[-1]:
        raise MeasureError("window outside the waveform")
    lows, highs = np.empty(instants.size), np.empty(instants.size)
    for n, instant in enumerate(instants):
        inside = (time > instant + start) & (time < instant + stop)
        ends = np.interp([instant + start, instant + stop], time, wave)
        values = np.concatenate((ends, wave[inside]))
        lows[n], highs[n] = values.min(), values.max()
    return lows, highs


def select_check(mux, latch0, latch1, select, level):
    """Branch named by the select at each retiming edge, and whether the mux passed that
    branch's latch. All four are the values read at the edges."""
    mux = _clean("mux output", mux)
    latch0 = _clean("branch 0 latch", latch0, mux.size)
    latch1 = _clean("branch 1 latch", latch1, mux.size)
    select = _clean("select", select, mux.size)
    branches = (select > level).astype(int)
    expected = np.where(branches == 1, latch1 > level, latch0 > level)
    return branches, (mux > level) == expected


def agreement_pct(model, lane):
    """|model - lane| / |lane| in percent."""
    if not (np.isfinite(model) and np.isfinite(lane)) or lane == 0:
        raise MeasureError("eye of the model or the lane is missing or zero")
    return abs(model - lane) / abs(lane) * 100.0


EYE_COLUMNS = ("bit", "phase", "sent", "previous_sent", "selected_branch", "threshold_v",
               "y_min_v", "y_max_v")
PHASE_NAMES = {"even": "even", "e": "even", "0": "even", "odd": "odd", "o": "odd", "1": "odd"}


def read_eye_file(path):
    """Rows of the training harness's eye file, one a counted bit, as a dict of arrays.

    Lines starting with # and a first line of column names are skipped. The phase may be
    written as even or odd, e or o, or 0 (even) or 1 (odd).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"eye file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or (not rows and fields[0] == "bit"):
            continue
        if len(fields) != len(EYE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(EYE_COLUMNS)} expected")
        phase = PHASE_NAMES.get(fields[1].lower())
        if phase is None:
            raise MeasureError(f"{path}:{number}: unknown phase {fields[1]}")
        try:
            values = [float(v) for v in fields[2:]]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        try:
            bit = int(fields[0])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: bit {fields[0]} is not an integer") from error
        rows.append([bit, phase] + values)
    if not rows:
        raise MeasureError(f"eye file {path} holds no rows")
    table = {name: [row[n] for row in rows] for n, name in enumerate(EYE_COLUMNS)}
    result = {"bit": np.array(table["bit"], dtype=int), "phase": np.array(table["phase"])}
    for name in EYE_COLUMNS[2:5]:
        result[name] = _bits(name, table[name])
    for name in EYE_COLUMNS[5:]:
        result[name] = _clean(name, table[name])
    if np.any(np.diff(result["bit"]) <= 0):
        raise MeasureError(f"eye file {path}: bits are not in increasing order")
    return result


def read_figures(text):
    """Lines of the form name = value as a dict of strings; other lines are left out."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def number(figures, name):
    """Figure name as a finite float, or MeasureError when it is missing or garbled."""
    if name not in figures:
        raise MeasureError(f"figure {name} is missing")
    try:
        value = float(figures[name])
    except ValueError as error:
        raise MeasureError(f"figure {name} = {figures[name]} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    return value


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



def kick_ratios(time, wave, crossings, step, count, lead):
    """Ratio of wave at crossing + j step (j = 0 .. count - 1) to its value lead ahead of the
    crossing, as the mean over the crossings and as one row a crossing."""
    time = _clean("time", time)
    wave = _clean("waveform", wave, time.size)
    crossings = _clean("crossings", crossings)
    if count < 1 or not step > 0 or not lead >= 0:
        raise MeasureError("kick samples need a positive count and step and a lead of at least 0")
    if crossings.min() - lead < time[0] or crossings.max() + (count - 1) * step > time[-1]:
        raise MeasureError("kick samples fall outside the waveform")
    before = np.interp(crossings - lead, time, wave)
    if np.any(np.abs(before) < 1e-3) or np.any(np.sign(before) != np.sign(before[0])):
        raise MeasureError("the input ahead of an edge is under 1 mV or changes sign")
    delays = np.arange(count) * step
    each = np.array([np.interp(c + delays, time, wave) for c in crossings]) / before[:, None]
    return each.mean(axis=0), each


def kick_ratio_at(ratios, step, delay):
    """Kick ratio at a delay from the crossing, linear between the samples and running to 1 one
    step before the first sample and one step after the last."""
    ratios = _clean("kick ratios", ratios)
    grid = np.arange(-1, ratios.size + 1) * step
    return np.interp(delay, grid, np.concatenate(([1.0], ratios, [1.0])), left=1.0, right=1.0)


def kick_depth(ratios, step, start, stop):
    """Least kick ratio over [start, stop] after the crossing, and its delay."""
    ratios = _clean("kick ratios", ratios)
    if not start <= stop:
        raise MeasureError("the window starts after it stops")
    delays = np.arange(ratios.size) * step
    candidates = np.concatenate(([start, stop], delays[(delays > start) & (delays < stop)]))
    values = kick_ratio_at(ratios, step, candidates)
    least = int(np.argmin(values))
    return float(values[least]), float(candidates[least])
