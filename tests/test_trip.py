import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import trip  # noqa: E402


def ramp_run(path, threshold, start=-5e-3, stop=5e-3, cycles=40, swap=False):
    period = 1.25e-9
    time = np.arange(0, cycles * period, 5e-12)
    phase = np.mod(time, period)
    clk = np.clip((phase - 0.1e-9) / 50e-12, 0, 1) - np.clip((phase - 0.725e-9) / 50e-12, 0, 1)
    clk = 1.2 * clk
    vd = start + (stop - start) * time / time[-1]
    edge = time - phase + 0.125e-9
    high = np.interp(edge, time, vd) > threshold
    active = (phase > 0.35e-9) & (phase < 0.8e-9)
    outp = 1.2 * (active & high)
    outn = 1.2 * (active & ~high)
    if swap:
        outp, outn = outn, outp
    cm = np.full_like(time, 0.85)
    columns = []
    for trace in (clk, outp, outn, vd, cm):
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def test_known_trip_point(tmp_path):
    ramp_run(tmp_path / "trip_r0_c5.txt", 2.1e-3)
    value, band = trip.trip_from_file(tmp_path / "trip_r0_c5.txt")
    assert value == pytest.approx(2.1e-3, abs=0.2e-3)
    assert band < 0.3e-3


def test_negative_trip_point(tmp_path):
    ramp_run(tmp_path / "trip_r0_c-5.txt", -3.3e-3)
    value, _ = trip.trip_from_file(tmp_path / "trip_r0_c-5.txt")
    assert value == pytest.approx(-3.3e-3, abs=0.2e-3)


def test_swapped_outputs_fail(tmp_path):
    ramp_run(tmp_path / "trip_r0_c1.txt", 1e-3, swap=True)
    with pytest.raises(trip.TripError):
        trip.trip_from_file(tmp_path / "trip_r0_c1.txt")


def test_trip_outside_ramp_fails(tmp_path):
    ramp_run(tmp_path / "trip_r0_c1.txt", 9e-3)
    with pytest.raises(trip.TripError):
        trip.trip_from_file(tmp_path / "trip_r0_c1.txt")


def test_alternating_band_is_split():
    vin = np.linspace(0, 10e-3, 11)
    bits = np.array([0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1])
    value, band = trip.trip_point(vin, bits)
    assert value == pytest.approx(4.5e-3)
    assert band == pytest.approx(3e-3)


def test_largest_step_in_both_orders():
    rising = {0: 0.0, 1: 1e-3, 2: 4e-3, 3: 5e-3}
    assert trip.largest_step(rising) == (pytest.approx(3e-3), 1)
    falling = {0: 0.0, 1: 3e-3, 2: 4e-3, 3: 5e-3}
    assert trip.largest_step(falling) == (pytest.approx(3e-3), 0)


def test_span_takes_the_smaller_side():
    assert trip.span({-64: -0.12, 0: 0.0, 63: 0.1}) == pytest.approx(0.1)
    assert trip.span({-64: -0.09, 0: 0.0, 63: 0.1}) == pytest.approx(0.09)


def test_table_reads_codes(tmp_path):
    ramp_run(tmp_path / "trip_r1_c-2.txt", -2e-3)
    ramp_run(tmp_path / "trip_r1_c3.txt", 3e-3)
    rows = trip.table(tmp_path, 1)
    assert sorted(rows) == [-2, 3]
    assert rows[3][0] == pytest.approx(3e-3, abs=0.2e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(trip.TripError):
        trip.trip_from_file(tmp_path / "none.txt")
    (tmp_path / "short.txt").write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(trip.TripError):
        trip.trip_from_file(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("time clk\n" * 200)
    with pytest.raises(trip.TripError):
        trip.trip_from_file(tmp_path / "text.txt")
    with pytest.raises(trip.TripError):
        trip.table(tmp_path, 0)


def _search(trip_point, first=0.0, step=0.1, decisions=10):
    inputs, bits = [], []
    value = first
    for j in range(decisions):
        bit = int(value > trip_point)
        inputs.append(value)
        bits.append(bit)
        value += -step * 2.0 ** -j if bit else step * 2.0 ** -j
    return np.array(inputs), np.array(bits)


def test_search_finds_known_trip():
    inputs, bits = _search(0.0731)
    value, bracket = trip.search_trip(inputs, bits, 2 * 0.1 / 256)
    assert value == pytest.approx(0.0731, abs=0.1 / 256)
    assert bracket <= 0.1 / 256 + 1e-12
    inputs, bits = _search(-0.1523)
    assert trip.search_trip(inputs, bits, 2 * 0.1 / 256)[0] == pytest.approx(-0.1523, abs=0.1 / 256)


def test_search_with_inverted_decisions_fails():
    inputs, bits = _search(0.02)
    with pytest.raises(trip.TripError):
        trip.search_trip(inputs, 1 - bits, 2 * 0.1 / 256)


def test_search_beyond_reach_fails():
    inputs, bits = _search(0.25)
    with pytest.raises(trip.TripError):
        trip.search_trip(inputs, bits, 2 * 0.1 / 256)


def test_search_rejects_garbled_input():
    inputs, bits = _search(0.01)
    with pytest.raises(trip.TripError):
        trip.search_trip(inputs[:-1], bits, 1e-3)
    bits[:3] = -1
    with pytest.raises(trip.TripError):
        trip.search_trip(inputs, bits, 1e-3)
    with pytest.raises(trip.TripError):
        trip.search_trip([], [], 1e-3)


def test_search_leaves_out_an_unresolved_decision():
    inputs, bits = _search(0.0731)
    bits[-1] = -1
    value, _ = trip.search_trip(inputs, bits, 4 * 0.1 / 256)
    assert value == pytest.approx(0.0731, abs=2 * 0.1 / 256)


def test_search_takes_an_unresolved_decision_inside_the_bracket_as_the_trip():
    # the trip search of code 16 fine at ss, 1.14 V and 0 C: the decision at 28.128 mV did not
    # resolve, which left the resolved bracket at 25.0 to 28.523 mV, wider than 1.5625 mV
    inputs = np.array([0.0, 100.405, 50.068, 25.0, 37.543, 31.265, 28.128, 29.7, 28.915, 28.523]) * 1e-3
    bits = np.array([0, 1, 1, 0, 1, 1, -1, 1, 1, 1])
    value, bracket = trip.search_trip(inputs, bits, 1.5625e-3)
    assert value == pytest.approx(28.128e-3, abs=1e-9)
    assert bracket == pytest.approx(0.0, abs=1e-9)
    # the same decision resolved as 0 gives the same bracket's middle
    value, _ = trip.search_trip(inputs, np.where(bits < 0, 0, bits), 1.5625e-3)
    assert value == pytest.approx(0.5 * (28.128e-3 + 28.523e-3), abs=1e-9)


def test_search_ignores_an_unresolved_decision_outside_the_bracket():
    inputs, bits = _search(0.0731)
    resolved = trip.search_trip(inputs, bits, 2 * 0.1 / 256)[0]
    above = np.append(inputs, 0.09)
    below = np.append(inputs, 0.05)
    for extra in (above, below):
        value, _ = trip.search_trip(extra, np.append(bits, -1), 2 * 0.1 / 256)
        assert value == pytest.approx(resolved, abs=1e-12)


def test_search_with_two_unresolved_decisions_takes_their_middle_in_either_order():
    inputs = np.array([0.0, 10.0, 5.0, 2.0, 3.0, 2.6, 2.4, 2.8, 2.1, 2.9]) * 1e-3
    bits = np.array([0, 1, 1, 0, 1, -1, -1, 1, 0, 1])
    forward = trip.search_trip(inputs, bits, 2e-3)
    backward = trip.search_trip(inputs[::-1], bits[::-1], 2e-3)
    for value, bracket in (forward, backward):
        assert value == pytest.approx(2.5e-3, abs=1e-9)
        assert bracket == pytest.approx(0.2e-3, abs=1e-9)


def _latch_record(window, step_delays, height=4e-3, offset=0.0):
    # integrating slicer: a small imbalance builds from the input integrated over the window,
    # then regenerates with a time constant of 20 ps
    start, stop = window
    period = 1.25e-9
    time = np.arange(0, (len(step_delays) + 1) * period, 1e-12)
    crossings = (np.arange(len(step_delays)) + 0.5) * period
    wave = np.zeros(time.size)
    for crossing, delay in zip(crossings, step_delays):
        local = time - crossing
        inside = (local >= -0.2e-9) & (local < 0.6e-9)
        level = np.full(time.size, offset)
        if delay is not None:
            level += height * (local >= delay)
        weight = ((local >= start) & (local < stop)) / (stop - start)
        integral = np.cumsum(level * weight) * 1e-12
        growth = np.exp(np.clip(local - stop, 0, None) / 20e-12)
        wave[inside] = (integral * growth * 2)[inside]
    return time, wave, crossings


def test_step_weights_and_aperture_of_a_box():
    delays = [None, -150e-12, -20e-12, 0.0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 70e-12]
    time, wave, crossings = _latch_record((0.0, 40e-12), delays)
    weights = trip.step_weights(time, wave, crossings, base=0, full=1)
    assert weights[1] == pytest.approx(1.0)
    assert weights[3] == pytest.approx(1.0, abs=0.03)
    assert weights[5] == pytest.approx(0.5, abs=0.03)
    assert weights[9] == pytest.approx(0.0, abs=0.03)
    start, stop = trip.aperture(delays[2:], weights[2:])
    assert start == pytest.approx(4e-12, abs=1.5e-12)
    assert stop == pytest.approx(36e-12, abs=1.5e-12)


def test_step_weights_hold_for_a_negative_step_and_an_offset():
    delays = [None, -150e-12, 0.0, 20e-12, 40e-12, 70e-12]
    time, wave, crossings = _latch_record((0.0, 40e-12), delays, height=-4e-3, offset=1e-3)
    weights = trip.step_weights(time, wave, crossings, base=0, full=1)
    assert weights[3] == pytest.approx(0.5, abs=0.03)


def test_aperture_in_either_order_and_late_window():
    delays = np.array([-40, -20, 0, 20, 40, 60, 80, 100]) * 1e-12
    weights = np.array([1.0, 1.0, 1.0, 0.95, 0.6, 0.2, 0.0, 0.0])
    start, stop = trip.aperture(delays, weights)
    assert start == pytest.approx(20e-12 + 20e-12 * 0.05 / 0.35)
    assert stop == pytest.approx(60e-12 + 20e-12 * 0.1 / 0.2)
    order = np.arange(delays.size)[::-1]
    assert trip.aperture(delays[order], weights[order]) == pytest.approx((start, stop))


def test_aperture_needs_both_ends():
    delays = np.array([0, 20, 40, 60]) * 1e-12
    with pytest.raises(trip.TripError):
        trip.aperture(delays, [0.8, 0.6, 0.3, 0.0])
    with pytest.raises(trip.TripError):
        trip.aperture(delays, [1.0, 0.6, 0.3, 0.2])
    with pytest.raises(trip.TripError):
        trip.aperture(delays, [1.0, np.nan, 0.3, 0.0])


def test_step_weights_reject_a_flat_latch():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(trip.TripError):
        trip.step_weights(time, np.zeros(time.size), [1e-9, 2.25e-9, 3.5e-9], base=0, full=1)
    with pytest.raises(trip.TripError):
        trip.step_weights(time, np.zeros(time.size), [1e-9, 4.8e-9], base=0, full=1)
