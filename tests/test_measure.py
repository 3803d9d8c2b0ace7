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


def _rows(low_branch=None):
    # ones at +0.10 after a 0 and +0.16 after a 1, zeros at -0.06 and -0.02, each over an
    # aperture 5 mV wide; thresholds -0.01 (branch 0) and +0.05 (branch 1)
    rows = dict(sent=[], branch=[], threshold=[], low=[], high=[], phase=[])
    for phase in ("even", "odd"):
        for branch, (one, zero) in enumerate([(0.10, -0.06), (0.16, -0.02)]):
            for bit, level in ((1, one), (0, zero)):
                for shift in (0.0, 0.01):
                    rows["sent"].append(bit)
                    rows["branch"].append(branch)
                    rows["threshold"].append((-0.01, 0.05)[branch])
                    rows["low"].append(level + shift - 0.005)
                    rows["high"].append(level + shift + 0.005)
                    rows["phase"].append(phase)
    rows = {k: np.array(v) for k, v in rows.items()}
    if low_branch is not None:
        drop = (rows["branch"] == low_branch) & (rows["sent"] == 1) & (rows["phase"] == "odd")
        rows["low"][drop] -= 0.08
    return rows


def _eye(rows):
    return measure.eye_rows(rows["sent"], rows["branch"], rows["threshold"], rows["low"], rows["high"],
                            rows["phase"])


def test_eye_known_value():
    eye, eyes = _eye(_rows())
    # branch 0: ones 0.105 above -0.01, zeros 0.035 below it; branch 1: 0.105 and 0.055
    assert eyes[("even", 0)] == pytest.approx(2 * 0.035)
    assert eyes[("even", 1)] == pytest.approx(2 * 0.055)
    assert eyes[("odd", 1)] == pytest.approx(2 * 0.055)
    assert eye == pytest.approx(0.07)


def test_eye_picks_the_worst_branch_either_way():
    # odd ones drop by 0.08, leaving 0.025 above the threshold in the branch named
    eye, eyes = _eye(_rows(low_branch=1))
    assert eyes[("odd", 1)] == pytest.approx(2 * 0.025)
    assert eyes[("odd", 0)] == pytest.approx(2 * 0.035)
    assert eye == pytest.approx(0.05)
    eye, eyes = _eye(_rows(low_branch=0))
    assert eyes[("odd", 0)] == pytest.approx(2 * 0.025)
    assert eyes[("odd", 1)] == pytest.approx(2 * 0.055)
    assert eye == pytest.approx(0.05)


def test_eye_reads_the_selected_threshold():
    # a select that names the wrong branch puts the ones after a 0 against +0.05
    rows = _rows()
    swapped = rows["branch"] == 0
    rows["threshold"][swapped] = 0.05
    eye, eyes = _eye(rows)
    assert eyes[("even", 0)] == pytest.approx(2 * min(0.095 - 0.05, 0.05 + 0.045))
    assert eyes[("even", 0)] > _eye(_rows())[1][("even", 0)]


def test_eye_closed_is_negative():
    rows = _rows()
    rows["threshold"][rows["branch"] == 0] = 0.12
    eye, _ = _eye(rows)
    assert eye == pytest.approx(2 * (0.095 - 0.12))


def test_eye_rejects_garbled_input():
    rows = _rows()
    with pytest.raises(measure.MeasureError):
        measure.eye_rows(rows["sent"][:-1], rows["branch"], rows["threshold"], rows["low"], rows["high"],
                         rows["phase"])
    broken = dict(rows, low=rows["low"].copy())
    broken["low"][0] = np.nan
    with pytest.raises(measure.MeasureError):
        _eye(broken)
    with pytest.raises(measure.MeasureError):
        _eye(dict(rows, low=rows["high"] + 0.01))
    with pytest.raises(measure.MeasureError):
        _eye(dict(rows, branch=np.zeros(rows["branch"].size, dtype=int)))
    with pytest.raises(measure.MeasureError):
        measure.eye_rows([], [], [], [], [], [])


def test_window_extremes_of_a_ramp_and_a_dip():
    time = np.linspace(0, 10e-9, 10001)
    wave = time * 1e8
    wave[(time > 5.02e-9) & (time < 5.03e-9)] -= 0.2
    lows, highs = measure.window_extremes(time, wave, [2e-9, 5e-9], -10e-12, 40e-12)
    assert lows[0] == pytest.approx(0.199, abs=1e-4)
    assert highs[0] == pytest.approx(0.204, abs=1e-4)
    assert lows[1] == pytest.approx(0.3022, abs=2e-3)
    lows, _ = measure.window_extremes(time, wave, [5e-9], -10e-12, 15e-12)
    assert lows[0] == pytest.approx(0.499, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.window_extremes(time, wave, [9.99e-9], -10e-12, 40e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_extremes(time, wave, [5e-9], 40e-12, -10e-12)


def _select_record(swapped):
    # previous bit (other phase) and the two latches of this phase, chosen so that the latches
    # disagree on some bits
    select = np.array([0, 1, 1, 0, 1, 0, 0, 1]) * 1.2
    latch0 = np.array([0, 0, 1, 1, 0, 1, 0, 1]) * 1.2
    latch1 = np.array([1, 0, 1, 1, 1, 1, 0, 0]) * 1.2
    chosen = np.where(select > 0.6, latch1, latch0)
    other = np.where(select > 0.6, latch0, latch1)
    return (other if swapped else chosen), latch0, latch1, select


def test_select_check_passes_the_right_branch():
    branches, agree = measure.select_check(*_select_record(False), 0.6)
    assert branches.tolist() == [0, 1, 1, 0, 1, 0, 0, 1]
    assert agree.all()


def test_select_check_fails_a_swapped_select():
    _, agree = measure.select_check(*_select_record(True), 0.6)
    # the latches differ on bits 0, 4 and 7
    assert np.flatnonzero(~agree).tolist() == [0, 4, 7]


def test_select_check_rejects_garbled_input():
    mux, latch0, latch1, select = _select_record(False)
    with pytest.raises(measure.MeasureError):
        measure.select_check(mux[:-1], latch0, latch1, select, 0.6)
    latch0 = latch0.copy()
    latch0[2] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.select_check(mux, latch0, latch1, select, 0.6)


def test_agreement_in_both_orders():
    assert measure.agreement_pct(0.22, 0.20) == pytest.approx(10.0)
    assert measure.agreement_pct(0.18, 0.20) == pytest.approx(10.0)
    assert measure.agreement_pct(0.20, 0.22) == pytest.approx(100 * 0.02 / 0.22)
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(0.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(np.nan, 0.2)


EYE_TEXT = """bit phase sent previous_sent selected_branch threshold_v y_min_v y_max_v
40 even 1 0 0 -0.02 0.11 0.12
41 odd 0 1 1 0.021 -0.09 -0.08
42 even 0 0 0 -0.02 -0.15 -0.14
"""


def test_eye_file_reads_rows(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("# trained codes -9 9 -9 9\n" + EYE_TEXT)
    rows = measure.read_eye_file(path)
    assert rows["bit"].tolist() == [40, 41, 42]
    assert rows["phase"].tolist() == ["even", "odd", "even"]
    assert rows["selected_branch"].tolist() == [0, 1, 0]
    assert rows["threshold_v"][1] == pytest.approx(0.021)
    assert rows["y_min_v"][0] == pytest.approx(0.11)
    path.write_text(EYE_TEXT.replace(" even ", " 0 ").replace(" odd ", " 1 "))
    assert measure.read_eye_file(path)["phase"].tolist() == ["even", "odd", "even"]


def test_eye_file_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_eye_file(tmp_path / "none.txt")
    path = tmp_path / "eye.txt"
    for text in ("", EYE_TEXT.replace("0.12\n", "\n"), EYE_TEXT.replace("0.11", "x"),
                 EYE_TEXT.replace(" odd ", " left "), EYE_TEXT.replace("41 odd 0", "41 odd 2"),
                 EYE_TEXT.replace("42 even", "40 even"), EYE_TEXT.replace("-0.09", "nan")):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_eye_file(path)


def test_figures_read_and_checked():
    figures = measure.read_figures("train_us = 68.4\nstatus = CAL_RANGE\nnoise\ncode_e0 = -9\n")
    assert measure.number(figures, "train_us") == pytest.approx(68.4)
    assert measure.number(figures, "code_e0") == -9
    with pytest.raises(measure.MeasureError):
        measure.number(figures, "status")
    with pytest.raises(measure.MeasureError):
        measure.number(figures, "trained")
    with pytest.raises(measure.MeasureError):
        measure.number(measure.read_figures("trained = nan"), "trained")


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



def _kicked_wave(level, dip, at):
    time = np.arange(0.0, 2e-9, 1e-12)
    shape = np.interp(time, [at, at + 40e-12, at + 100e-12], [0.0, 1.0, 0.0], left=0.0, right=0.0)
    return time, level * (1.0 - dip * shape)


@pytest.mark.parametrize("level", [0.2, -0.15])
def test_kick_ratios_known_dip(level):
    time, wave = _kicked_wave(level, 0.3, 1e-9)
    ratios, each = measure.kick_ratios(time, wave, [1e-9], 20e-12, 6, 50e-12)
    assert ratios == pytest.approx([1.0, 0.85, 0.7, 0.8, 0.9, 1.0], abs=1e-9)
    assert each.shape == (1, 6)


def test_kick_ratios_mean_of_two_crossings():
    time, wave = _kicked_wave(0.2, 0.2, 0.5e-9)
    wave = wave * (1.0 - 0.4 * np.interp(time, [1.3e-9, 1.34e-9, 1.4e-9], [0.0, 1.0, 0.0]))
    ratios, each = measure.kick_ratios(time, wave, [0.5e-9, 1.3e-9], 20e-12, 3, 50e-12)
    assert each[:, 2].tolist() == pytest.approx([0.8, 0.6])
    assert ratios[2] == pytest.approx(0.7)


def test_kick_ratios_reject_bad_input():
    time, wave = _kicked_wave(0.2, 0.3, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, wave, [1.95e-9], 20e-12, 6, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, wave, [0.02e-9], 20e-12, 6, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, np.zeros_like(wave), [1e-9], 20e-12, 6, 50e-12)
    flipped = np.where(time < 1.2e-9, wave, -wave)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, flipped, [1e-9, 1.5e-9], 20e-12, 3, 50e-12)
    garbled = wave.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, garbled, [1e-9], 20e-12, 6, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, wave[:-1], [1e-9], 20e-12, 6, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratios(time, wave, [], 20e-12, 6, 50e-12)


def test_kick_ratio_between_and_beyond_samples():
    ratios = [0.9, 0.6, 0.8]
    step = 20e-12
    assert measure.kick_ratio_at(ratios, step, -30e-12) == 1.0
    assert measure.kick_ratio_at(ratios, step, -10e-12) == pytest.approx(0.95)
    assert measure.kick_ratio_at(ratios, step, 30e-12) == pytest.approx(0.7)
    assert measure.kick_ratio_at(ratios, step, 50e-12) == pytest.approx(0.9)
    assert measure.kick_ratio_at(ratios, step, 70e-12) == 1.0


def test_kick_depth_in_both_orders():
    step = 20e-12
    assert measure.kick_depth([1.0, 0.9, 0.6, 0.8], step, 0.0, 60e-12) == pytest.approx((0.6, 40e-12))
    assert measure.kick_depth([1.0, 0.6, 0.9, 0.8], step, 0.0, 60e-12) == pytest.approx((0.6, 20e-12))
    # the deepest sample lies outside the window, so the window's end is the least
    assert measure.kick_depth([1.0, 0.9, 0.5, 0.8], step, 0.0, 30e-12) == pytest.approx((0.7, 30e-12))
    with pytest.raises(measure.MeasureError):
        measure.kick_depth([1.0, 0.9], step, 30e-12, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.kick_depth([1.0, float("nan")], step, 0.0, 10e-12)
