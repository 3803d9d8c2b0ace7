"""Trip point and aperture of a clocked slicer, and the DAC table built from its trip points."""

import re
import sys
from pathlib import Path

import numpy as np


class TripError(ValueError):
    pass


def read_wrdata(path):
    """Time and the five traces of a dac_trip run: clk, outp, outn, inp - inn, cm."""
    path = Path(path)
    if not path.is_file():
        raise TripError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TripError(f"{path} is not numeric: {error}") from error
    if data.shape[1] != 10 or data.shape[0] < 100:
        raise TripError(f"{path} has shape {data.shape}, expected 10 columns of wrdata")
    if not np.all(np.isfinite(data)):
        raise TripError(f"{path} holds NaN or infinity")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise TripError(f"{path} has a time axis that does not increase")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]


def decisions(time, clk, outp, outn, margin=30e-12):
    """Input at each rising clock edge and the decision read just before the next falling edge.

    The decision is 1 when outp is high and outn low, 0 for the reverse. Both high or both low
    at the read instant gives -1, which the trip search skips.
    """
    high = np.max(clk)
    if high - np.min(clk) < 0.5:
        raise TripError("the clock does not toggle")
    half = 0.5 * (high + np.min(clk))
    above = clk >= half
    rising = np.where(~above[:-1] & above[1:])[0]
    falling = np.where(above[:-1] & ~above[1:])[0]
    if rising.size < 3:
        raise TripError("fewer than three clock edges")

    def crossing(index):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = clk[index], clk[index + 1]
        return t0 + (half - v0) * (t1 - t0) / (v1 - v0)

    edges, reads = [], []
    for index in rising:
        later = falling[falling > index]
        if later.size == 0:
            break
        edges.append(crossing(index))
        reads.append(crossing(later[0]) - margin)
    edges = np.array(edges)
    reads = np.array(reads)
    p = np.interp(reads, time, outp) > half
    n = np.interp(reads, time, outn) > half
    bits = np.where(p & ~n, 1, np.where(n & ~p, 0, -1))
    return edges, bits


def trip_point(vin, bits, reach=5e-3):
    """Input at which a rising ramp turns the decisions from 0 to 1, and the width of the band.

    The turn is the step that disagrees with the fewest decisions. Where the decisions
    alternate, several steps tie and the middle one is taken, so the band is split in two.
    The band runs from the first 1 to the last 0 within reach of the turn, so that a stray
    decision of the warm-up far from it does not count.
    """
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    if vin.shape != bits.shape or vin.size == 0:
        raise TripError("inputs and decisions differ in length or are empty")
    valid = bits >= 0
    if np.count_nonzero(~valid) > 0.2 * bits.size:
        raise TripError(f"{np.count_nonzero(~valid)} of {bits.size} decisions are unresolved")
    vin, bits = vin[valid], bits[valid]
    if np.any(np.diff(vin) < -1e-3):
        raise TripError("the input does not rise")
    ones_below = np.concatenate(([0], np.cumsum(bits == 1)))
    zeros_above = np.concatenate((np.cumsum((bits == 0)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = np.flatnonzero(errors == errors.min())
    step = int(best[len(best) // 2])
    if np.count_nonzero(bits[:step] == 0) < 2 or np.count_nonzero(bits[step:] == 1) < 2:
        raise TripError(f"no 0 to 1 turn inside {vin[0]:.4g} .. {vin[-1]:.4g} V")
    if errors.min() > 0.25 * bits.size:
        raise TripError(f"{errors.min()} of {bits.size} decisions disagree with any turn")
    turn = 0.5 * (vin[step - 1] + vin[step])
    near = np.abs(vin - turn) <= reach
    ones = vin[near & (bits == 1)]
    zeros = vin[near & (bits == 0)]
    band = max(0.0, zeros.max() - ones.min()) if ones.size and zeros.size else 0.0
    return turn, band


def sampled_decisions(time, clk, outp, outn, vin, lead=50e-12):
    """Clock edges, the input read lead before each, and the decision that each edge made."""
    edges, bits = decisions(time, clk, outp, outn)
    return edges, np.interp(edges - lead, time, vin), bits


def search_trip(vin, bits, resolution):
    """Trip point of a successive-approximation search and the width of its bracket.

    vin is the input at each decision and bits the decisions (1 above the trip, -1 unresolved).
    The trip lies between the highest input decided 0 and the lowest decided 1. Where these
    overlap, the overlap is the band and the trip its middle. A bracket or band wider than
    resolution means that the search lost the trip (a trip beyond its reach). A slicer leaves a
    decision unresolved only with its input at the trip, so an unresolved input counts on both
    sides: inside the bracket it becomes the trip (at ss and 0 C one sat 0.4 mV below the lowest
    1 and left a resolved bracket of 3.5 mV). More than a quarter of them unresolved fails.
    """
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    if vin.shape != bits.shape or vin.size == 0:
        raise TripError("inputs and decisions differ in length or are empty")
    if not np.all(np.isfinite(vin)):
        raise TripError("an input is not finite")
    unresolved = np.count_nonzero(bits < 0)
    if unresolved > bits.size // 4:
        raise TripError(f"{unresolved} of {bits.size} decisions are unresolved")
    ones = vin[bits == 1]
    zeros = vin[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        side = "above" if ones.size == 0 else "below"
        raise TripError(f"the trip lies {side} the search, {vin.min():.4g} .. {vin.max():.4g} V")
    low, high = zeros.max(), ones.min()
    at_trip = vin[bits < 0]
    inside = at_trip[(at_trip > low) & (at_trip < high)]
    if inside.size:
        low, high = inside.max(), inside.min()
    width = abs(high - low)
    if width > resolution:
        raise TripError(f"search bracket of {width * 1e3:.3f} mV is wider than {resolution * 1e3:.3f} mV")
    return 0.5 * (low + high), width


def step_weights(time, difference, crossings, base, full, level=0.04, window=0.5e-9):
    """Share of a slicer's decision that each cycle's input step still reached.

    difference is the latch imbalance (positive for a 1) and crossings the clock crossing of
    each cycle. Cycle base carries no step and cycle full a step well ahead of the clock. Each
    response is read against base at the instant, after the crossing, at which the response of
    full first reaches level, which keeps the latch in its linear range.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if time.shape != difference.shape or time.size < 2:
        raise TripError("time and imbalance differ in length or are empty")
    if not (0 <= base < crossings.size and 0 <= full < crossings.size) or base == full:
        raise TripError("base and full must name two different cycles")
    if crossings.min() < time[0] or crossings.max() + window > time[-1]:
        raise TripError("a cycle lies outside the waveform")
    grid = np.linspace(0.0, window, 501)
    cycles = np.array([np.interp(c + grid, time, difference) for c in crossings])
    responses = cycles - cycles[base]
    reached = np.flatnonzero(np.abs(responses[full]) >= level)
    if reached.size == 0:
        raise TripError(f"the full step never moves the latch by {level * 1e3:.0f} mV")
    index = reached[0]
    return responses[:, index] / responses[full, index]


def aperture(delays, weights, low=0.1, high=0.9):
    """Window of the aperture: from the delay at which the weight after a step falls below high
    to the last delay at which it is still above low, interpolated."""
    delays = np.asarray(delays, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if delays.shape != weights.shape or delays.size < 3:
        raise TripError("delays and weights differ in length or are too few")
    if not np.all(np.isfinite(weights)) or not np.all(np.isfinite(delays)):
        raise TripError("a delay or weight is not finite")
    order = np.argsort(delays)
    delays, weights = delays[order], weights[order]
    if weights[0] < high or weights[-1] > low:
        raise TripError(f"the steps do not span the aperture, weights {weights[0]:.2f} .. {weights[-1]:.2f}")

    def crossing(index, level):
        d0, d1 = delays[index], delays[index + 1]
        w0, w1 = weights[index], weights[index + 1]
        return d0 + (w0 - level) * (d1 - d0) / (w0 - w1)

    start = crossing(int(np.flatnonzero(weights < high)[0]) - 1, high)
    stop = crossing(int(np.flatnonzero(weights > low)[-1]), low)
    return start, stop


def trip_from_file(path, skip=4, lead=50e-12):
    """Trip point and the width of its band for one run, warm-up cycles left out.

    The input is read lead before each clock edge, ahead of the kickback of the input pair.
    """
    time, clk, outp, outn, vd, _ = read_wrdata(path)
    _, vin, bits = sampled_decisions(time, clk, outp, outn, vd, lead)
    try:
        return trip_point(vin[skip:], bits[skip:])
    except TripError as error:
        raise TripError(f"{path}: {error}") from error


def table(folder, rng):
    """Trip point of every code found in folder for range rng, as {code: (trip, band)}."""
    pattern = re.compile(rf"trip_r{rng}_c(-?\d+)\.txt$")
    result = {}
    for path in sorted(Path(folder).glob(f"trip_r{rng}_c*.txt")):
        match = pattern.search(path.name)
        if match:
            result[int(match.group(1))] = trip_from_file(path)
    if not result:
        raise TripError(f"no trip files for range {rng} in {folder}")
    return result


def largest_step(trips):
    """Largest |trip(c + 1) - trip(c)| over the adjacent codes present, with its lower code."""
    codes = sorted(trips)
    worst = None
    for code in codes:
        if code + 1 in trips:
            step = abs(trips[code + 1] - trips[code])
            if worst is None or step > worst[0]:
                worst = (step, code)
    if worst is None:
        raise TripError("no two adjacent codes")
    return worst


def span(trips):
    """The smaller of the excursions from code 0 to +63 and to -64."""
    for code in (-64, 0, 63):
        if code not in trips:
            raise TripError(f"code {code} is missing")
    return min(trips[63] - trips[0], trips[0] - trips[-64])


def main(argv):
    if len(argv) != 3:
        print("usage: trip.py FOLDER RANGE", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1], int(argv[2]))
    except TripError as error:
        print(error, file=sys.stderr)
        return 1
    trips = {code: value[0] for code, value in rows.items()}
    for code in sorted(rows):
        print(f"{code:4d} {1e3 * rows[code][0]:9.2f} mV  band {1e3 * rows[code][1]:.2f} mV")
    status = 0
    try:
        step, code = largest_step(trips)
        print(f"largest step {1e3 * step:.2f} mV between {code} and {code + 1}")
    except TripError as error:
        print(f"largest step: {error}", file=sys.stderr)
        status = 1
    try:
        print(f"span {1e3 * span(trips):.1f} mV")
    except TripError as error:
        print(f"span: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
