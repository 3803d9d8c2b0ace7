"""Trip point of a clocked slicer from a slow input ramp, and the DAC table built from it."""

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
