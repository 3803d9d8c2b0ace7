import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402


def test_prbs7_period_and_weight():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits():
    # from 0x7f the feedback of taps 7 and 6 is 0 for six steps, then 1
    assert measure.prbs7(8).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, seed=0)


def test_align_finds_known_lag_and_three_errors():
    sent = measure.prbs7(400)
    received = np.concatenate((np.ones(37, dtype=int), sent))
    flipped = [150, 201, 333]
    for n in flipped:
        received[n + 37] ^= 1
    lag, errors = measure.align(received, sent, 100, 254, range(0, 100))
    assert lag == 37
    assert errors == 3


def test_align_rejects_inverted_stream():
    sent = measure.prbs7(400)
    with pytest.raises(measure.MeasureError):
        measure.align(1 - sent, sent, 100, 254, range(-50, 50))


def test_align_rejects_periodic_ambiguity():
    sent = measure.prbs7(600)
    with pytest.raises(measure.MeasureError):
        measure.align(sent, sent, 10, 254, range(0, 200))


def test_align_rejects_short_stream():
    sent = measure.prbs7(400)
    with pytest.raises(measure.MeasureError):
        measure.align(sent[:200], sent, 100, 254, range(0, 10))


def test_align_rejects_garbled_bits():
    sent = measure.prbs7(400)
    received = sent.astype(float)
    received[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.align(received, sent, 100, 254, range(0, 10))
    with pytest.raises(measure.MeasureError):
        measure.align([], sent, 100, 254, range(0, 10))


def _eye_case(low_branch):
    # branch levels: ones at +0.10 / +0.16, zeros at -0.06 / -0.02, thresholds -0.01 / +0.05
    values, bits, previous, phases = [], [], [], []
    for phase in ("even", "odd"):
        for branch, (one, zero) in enumerate([(0.10, -0.06), (0.16, -0.02)]):
            for bit, level in ((1, one), (0, zero)):
                values += [level, level + 0.01]
                bits += [bit, bit]
                previous += [branch, branch]
                phases += [phase, phase]
    values = np.array(values)
    if low_branch == 1:
        values[(np.array(previous) == 1) & (np.array(bits) == 1)] -= 0.03
    thresholds = {"even": (-0.01, 0.05), "odd": (-0.01, 0.05)}
    return values, bits, previous, phases, thresholds


def test_eye_known_value_branch0_worse():
    eye, eyes = measure.eye_height(*_eye_case(low_branch=0))
    # branch 0: min(0.10 + 0.01, -0.01 + 0.05) -> 2 * 0.04; branch 1: min(0.11, 0.06) -> 0.12
    assert eyes[("even", 0)] == pytest.approx(0.08)
    assert eyes[("even", 1)] == pytest.approx(0.12)
    assert eye == pytest.approx(0.08)


def test_eye_known_value_branch1_worse():
    eye, eyes = measure.eye_height(*_eye_case(low_branch=1))
    # branch 1 ones drop to 0.13, so its upper half is 0.13 - 0.05 = 0.08 and the lower 0.06
    assert eyes[("odd", 1)] == pytest.approx(0.12)
    values, bits, previous, phases, thresholds = _eye_case(low_branch=1)
    values = values.copy()
    values[(np.array(previous) == 1) & (np.array(bits) == 1)] -= 0.05
    eye, eyes = measure.eye_height(values, bits, previous, phases, thresholds)
    assert eyes[("even", 1)] == pytest.approx(0.06)
    assert eyes[("even", 0)] == pytest.approx(0.08)
    assert eye == pytest.approx(0.06)


def test_eye_phase_picks_worst():
    values, bits, previous, phases, thresholds = _eye_case(low_branch=0)
    worse = dict(thresholds, odd=(0.0, 0.05))
    eye, eyes = measure.eye_height(values, bits, previous, phases, worse)
    assert eyes[("odd", 0)] == pytest.approx(0.10)
    assert eye == pytest.approx(0.08)
    worse = dict(thresholds, odd=(0.07, 0.05))
    eye, eyes = measure.eye_height(values, bits, previous, phases, worse)
    assert eyes[("odd", 0)] == pytest.approx(0.06)
    assert eye == pytest.approx(0.06)


def test_eye_closed_is_negative():
    values, bits, previous, phases, thresholds = _eye_case(low_branch=0)
    shifted = {"even": (0.12, 0.05), "odd": (-0.01, 0.05)}
    eye, _ = measure.eye_height(values, bits, previous, phases, shifted)
    assert eye == pytest.approx(2 * (0.10 - 0.12))


def test_eye_rejects_garbled_input():
    values, bits, previous, phases, thresholds = _eye_case(low_branch=0)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(values[:-1], bits, previous, phases, thresholds)
    broken = values.copy()
    broken[0] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye_height(broken, bits, previous, phases, thresholds)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(values, np.zeros(len(bits)), previous, phases, thresholds)
    with pytest.raises(measure.MeasureError):
        measure.eye_height([], [], [], [], thresholds)


def test_energy_of_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, 7.5e-3)
    energy = measure.energy_per_bit(time, current, 10e-9, 90e-9, 1.2, 128)
    assert energy == pytest.approx(7.5e-3 * 80e-9 * 1.2 / 128)


def test_energy_window_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.energy_per_bit(time, current, 0.5, 2.5, 2.0, 1) == pytest.approx(2.0 * 1.75)


def test_energy_rejects_bad_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.ones(10), 0.1, 0.9, 1.2, 10)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.ones(11), 0.1, 1.5, 1.2, 10)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.ones(11), 0.1, 0.9, 1.2, 0)
    current = np.ones(11)
    current[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, current, 0.1, 0.9, 1.2, 10)


def test_crossings_direction_and_time():
    time = np.linspace(0, 4, 401)
    wave = np.where((time % 2) < 1, time % 2, 2 - time % 2)
    rising = measure.crossings(time, wave, 0.25, True)
    falling = measure.crossings(time, wave, 0.25, False)
    assert rising == pytest.approx([0.25, 2.25])
    assert falling == pytest.approx([1.75, 3.75])


def test_sample_rejects_outside():
    time = np.linspace(0, 1, 11)
    assert measure.sample(time, 2 * time, [0.25])[0] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, time, [1.5])


def test_setup_margin_smallest_of_two():
    time = np.linspace(0, 10, 10001)
    clock = np.where((time % 2) >= 1, 1.0, 0.0)
    data = np.zeros(time.size)
    data[(time > 0.7) & (time < 2.6)] = 1.0
    data[time > 4.2] = 1.0
    margin = measure.setup_margin(time, data, clock, 0.5, 0, 10, 2.0)
    assert margin == pytest.approx(0.3, abs=2e-3)
    data2 = np.zeros(time.size)
    data2[(time > 0.2) & (time < 2.9)] = 1.0
    assert measure.setup_margin(time, data2, clock, 0.5, 0, 10, 2.0) == pytest.approx(0.1, abs=2e-3)


def test_hold_margin_smallest_of_two():
    time = np.linspace(0, 10, 10001)
    clock = np.where((time % 2) >= 1, 1.0, 0.0)
    data = np.zeros(time.size)
    data[(time > 1.4) & (time < 3.1)] = 1.0
    assert measure.hold_margin(time, data, clock, 0.5, 0, 10, 2.0) == pytest.approx(0.1, abs=2e-3)
    data2 = np.zeros(time.size)
    data2[(time > 1.2) & (time < 3.6)] = 1.0
    assert measure.hold_margin(time, data2, clock, 0.5, 0, 10, 2.0) == pytest.approx(0.2, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.hold_margin(time, np.zeros(time.size), clock, 0.5, 0, 10, 2.0)

