import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import link_budget  # noqa: E402

UI = 625e-12


def _single_pole(bandwidth, delay=0.0):
    step = 1 / (1024 * UI)
    freq = np.arange(1, 16385) * step
    response = np.exp(-2j * np.pi * freq * delay) / (1 + 1j * freq / bandwidth)
    return freq, response


def test_flat_channel_gives_the_bit():
    step = 1 / (1024 * UI)
    freq = np.arange(1, 16385) * step
    time, pulse = link_budget.pulse_response(freq, np.full(freq.size, 0.5), UI, 50e-12, amplitude=0.3)
    # the bit is centred on half a ui, so it is high at 0.5 ui and gone by 1.5 ui
    assert np.interp(0.5 * UI, time, pulse) == pytest.approx(0.15, rel=0.01)
    assert abs(np.interp(1.5 * UI, time, pulse)) < 0.005
    assert abs(np.interp(-0.5 * UI + time[-1] + time[1], time, pulse)) < 0.005


def test_pulse_delay_and_sign():
    freq, response = _single_pole(20e9, delay=3 * UI)
    time, pulse = link_budget.pulse_response(freq, -response, UI, 50e-12)
    assert np.interp(3.5 * UI, time, pulse) == pytest.approx(-1.0, abs=0.02)
    assert abs(np.interp(2.5 * UI, time, pulse)) < 0.02
    assert abs(np.interp(4.6 * UI, time, pulse)) < 0.02


def test_single_pole_first_postcursor():
    bandwidth = 400e6
    freq, response = _single_pole(bandwidth)
    time, pulse = link_budget.pulse_response(freq, response, UI, 1e-12)
    tau = 1 / (2 * np.pi * bandwidth)
    decay = np.exp(-UI / tau)
    # at the end of the bit the pulse is 1 - decay, one ui later it is (1 - decay) decay
    values = link_budget.cursors(time, pulse, UI, UI, pre=0, post=3)
    assert values[0] == pytest.approx(1 - decay, rel=0.02)
    assert values[1] == pytest.approx((1 - decay) * decay, rel=0.02)
    assert values[1] / values[0] == pytest.approx(decay, rel=0.02)


def test_pulse_rejects_bad_grid():
    freq, response = _single_pole(1e9)
    with pytest.raises(link_budget.BudgetError):
        link_budget.pulse_response(freq[:100], response[:100], UI, 50e-12)
    with pytest.raises(link_budget.BudgetError):
        link_budget.pulse_response(freq ** 1.01, response, UI, 50e-12)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(link_budget.BudgetError):
        link_budget.pulse_response(freq, broken, UI, 50e-12)
    with pytest.raises(link_budget.BudgetError):
        link_budget.pulse_response([], [], UI, 50e-12)


def _pulse(main, h1, h2, hm1=0.0):
    time = np.arange(-4, 60) * UI / 32
    time = np.arange(0, 64 * 32) * UI / 32
    pulse = np.zeros(time.size)
    for k, v in ((-1, hm1), (0, main), (1, h1), (2, h2)):
        pulse += v * np.clip(1 - abs(time - (10 + k) * UI) / UI, 0, None)
    return time, pulse


def test_inner_eye_and_phase():
    time, pulse = _pulse(0.15, 0.05, -0.02, 0.01)
    sample = link_budget.best_phase(time, pulse, UI)
    assert sample == pytest.approx(10 * UI, abs=UI / 64)
    values = link_budget.cursors(time, pulse, sample, UI)
    assert values[1] == pytest.approx(0.05)
    assert link_budget.inner_eye(values) == pytest.approx(2 * (0.15 - 0.02 - 0.01))


def test_ber_of_clean_pulse_matches_gaussian_tail():
    time, pulse = _pulse(0.01, 0.0, 0.0)
    # one cursor of 10 mV, 2 mV noise, threshold at zero: q(5) = 2.87e-7
    result = link_budget.log10_ber(time, pulse, 10 * UI, UI, (0.0, 0.0), 2e-3, 0.0)
    assert result == pytest.approx(np.log10(2.8665e-7), abs=0.01)


def test_ber_counts_isi_and_threshold_side():
    time, pulse = _pulse(0.01, 0.004, 0.002)
    clean = link_budget.log10_ber(time, pulse, 10 * UI, UI, (-0.004, 0.004), 2e-3, 0.0)
    # h2 of 2 mV leaves 8 mV or 12 mV of margin: half of q(4) plus half of q(6)
    assert clean == pytest.approx(np.log10(0.5 * 3.167e-5 + 0.5 * 9.87e-10), abs=0.01)
    wrong = link_budget.log10_ber(time, pulse, 10 * UI, UI, (0.004, -0.004), 2e-3, 0.0)
    assert wrong > clean + 2


def test_ber_rises_with_jitter():
    time, pulse = _pulse(0.02, 0.005, 0.0)
    quiet = link_budget.log10_ber(time, pulse, 10 * UI, UI, (-0.005, 0.005), 2e-3, 0.0)
    shaky = link_budget.log10_ber(time, pulse, 10 * UI, UI, (-0.005, 0.005), 2e-3, 0.1)
    assert shaky > quiet


def test_ber_rejects_bad_noise():
    time, pulse = _pulse(0.01, 0.0, 0.0)
    with pytest.raises(link_budget.BudgetError):
        link_budget.log10_ber(time, pulse, 10 * UI, UI, (0.0, 0.0), 0.0, 0.0)
    with pytest.raises(link_budget.BudgetError):
        link_budget.cursors(time, pulse, 100 * UI, UI)
    with pytest.raises(link_budget.BudgetError):
        link_budget.cursors(time, pulse, 0.5 * UI, UI)


def test_dc_point_sets_the_long_run_level():
    step = 1 / (1024 * UI)
    freq = np.arange(1, 8193) * step
    response = 0.5 / (1 + 1j * 2e6 / freq)
    time, pulse = link_budget.pulse_response(freq, response, UI, 50e-12, 16, dc=0.0)
    # the cursors of a high-passed bit sum to its dc response, here none
    values = link_budget.cursors(time, pulse, 3.5 * UI, UI, pre=3, post=1020)
    assert sum(values.values()) == pytest.approx(0.0, abs=1e-3)
    time, pulse = link_budget.pulse_response(freq, np.full(freq.size, 0.5), UI, 50e-12, 16, dc=0.3)
    values = link_budget.cursors(time, pulse, 3.5 * UI, UI, pre=3, post=1020)
    assert sum(values.values()) == pytest.approx(0.3, abs=1e-3)


def test_grid_cut_short_with_top():
    # four poles at 1 GHz fall by 65 dB at the cut, like the front end
    freq, response = _single_pole(1e9)
    response = response ** 4
    time, full = link_budget.pulse_response(freq, response, UI, 50e-12, samples_per_ui=32)
    short = freq < 6.4e9
    with pytest.raises(link_budget.BudgetError):
        link_budget.pulse_response(freq[short], response[short], UI, 50e-12, samples_per_ui=32)
    time_cut, cut = link_budget.pulse_response(freq[short], response[short], UI, 50e-12,
                                               samples_per_ui=32, top=True)
    assert time_cut.size == time.size
    assert np.max(abs(cut - full)) < 2e-3 * np.max(full)


TABLE_CODES = [-64, 0, 63]
FINE = {"e0": [-0.130, 0.002, 0.128], "e1": [-0.126, 0.006, 0.132],
        "o0": [-0.128, 0.0, 0.126], "o1": [-0.128, 0.0, 0.126]}


def test_trip_at_interpolates_and_refuses_outside():
    assert link_budget.trip_at(TABLE_CODES, FINE["o0"], 0) == pytest.approx(0.0)
    assert link_budget.trip_at(TABLE_CODES, FINE["o0"], 9) == pytest.approx(9 * 0.126 / 63)
    assert link_budget.trip_at(TABLE_CODES, FINE["o0"], -32) == pytest.approx(-0.064)
    with pytest.raises(link_budget.BudgetError):
        link_budget.trip_at(TABLE_CODES, FINE["o0"], 64)
    with pytest.raises(link_budget.BudgetError):
        link_budget.trip_at([0, -64, 63], FINE["o0"], 0)


def test_h1_error_of_exact_codes_is_small():
    # trims 0 and h1 of 18 mV: 9 codes of 2 mV land exactly on +-h1 for the odd phase
    codes = {"e0": -9, "e1": 9, "o0": -9, "o1": 9}
    trims = {s: 0 for s in codes}
    h1 = {"even": 0.018, "odd": 0.018}
    error, worst = link_budget.h1_error(codes, trims, h1, TABLE_CODES, FINE)
    assert error < 0.001


def test_h1_error_finds_the_worst_slicer_and_sign():
    codes = {"e0": -9, "e1": 9, "o0": -9, "o1": 14}
    trims = {s: 0 for s in codes}
    h1 = {"even": 0.018, "odd": 0.018}
    error, worst = link_budget.h1_error(codes, trims, h1, TABLE_CODES, FINE)
    assert worst == "o1"
    assert error == pytest.approx(5 * 0.126 / 63)
    # swapped branches put each threshold 2 h1 away
    swapped = {"e0": 9, "e1": -9, "o0": 9, "o1": -9}
    error, _ = link_budget.h1_error(swapped, trims, h1, TABLE_CODES, FINE)
    assert error == pytest.approx(2 * 0.018, abs=0.001)
    codes = {"e0": -20, "e1": 9, "o0": -9, "o1": 9}
    error, worst = link_budget.h1_error(codes, trims, h1, TABLE_CODES, FINE)
    assert worst == "e0"
    assert error == pytest.approx(20 * 0.132 / 64 - 0.018)


def test_h1_error_counts_from_the_trim():
    codes = {"e0": -3, "e1": 15, "o0": -9, "o1": 9}
    trims = {"e0": 6, "e1": 6, "o0": 0, "o1": 0}
    h1 = {"even": 0.018, "odd": 0.018}
    error, _ = link_budget.h1_error(codes, trims, h1, TABLE_CODES, FINE)
    assert error < 0.001


def test_h1_from_levels_is_half_their_difference_and_signed():
    # levels of 180 and 142 mV are 19 mV of h1; over-equalised, the (1, 0) level lies higher
    assert link_budget.h1_from_levels(0.180, 0.142) == pytest.approx(0.019)
    assert link_budget.h1_from_levels(0.142, 0.180) == pytest.approx(-0.019)
    assert link_budget.h1_from_levels(0.150, 0.150) == 0.0


def test_h1_from_levels_refuses_a_missing_level():
    for pair in ((float("nan"), 0.142), (0.180, None), (0.180, []), (float("inf"), 0.1), ("12mV", 0.1)):
        with pytest.raises(link_budget.BudgetError):
            link_budget.h1_from_levels(*pair)


def test_h1_error_of_a_negative_h1():
    # h1 of -18 mV puts branch 1 nine codes below the trim and branch 0 nine above
    codes = {"e0": 9, "e1": -9, "o0": 9, "o1": -9}
    trims = {s: 0 for s in codes}
    h1 = {"even": -0.018, "odd": -0.018}
    error, _ = link_budget.h1_error(codes, trims, h1, TABLE_CODES, FINE)
    assert error < 0.001
    # the same codes against a positive h1 are each 2 h1 away
    error, _ = link_budget.h1_error(codes, trims, {"even": 0.018, "odd": 0.018}, TABLE_CODES, FINE)
    assert error == pytest.approx(2 * 0.018, abs=0.001)


def test_h1_error_follows_each_phase_reference():
    # even trained for +18 mV, odd for -18 mV: each phase is judged on its own h1
    codes = {"e0": -9, "e1": 9, "o0": 9, "o1": -9}
    trims = {s: 0 for s in codes}
    error, _ = link_budget.h1_error(codes, trims, {"even": 0.018, "odd": -0.018}, TABLE_CODES, FINE)
    assert error < 0.001
    error, worst = link_budget.h1_error(codes, trims, {"even": 0.018, "odd": 0.010}, TABLE_CODES, FINE)
    assert worst in ("o0", "o1")
    assert error == pytest.approx(9 * 0.126 / 63 + 0.010, abs=1e-6)
    error, worst = link_budget.h1_error(codes, trims, {"even": -0.010, "odd": -0.018}, TABLE_CODES, FINE)
    assert worst in ("e0", "e1")
    assert error > 0.025


def test_h1_error_refuses_a_missing_reference():
    codes = {"e0": -9, "e1": 9, "o0": -9, "o1": 9}
    trims = {s: 0 for s in codes}
    with pytest.raises(KeyError):
        link_budget.h1_error(codes, trims, {"even": 0.018}, TABLE_CODES, FINE)
    with pytest.raises(link_budget.BudgetError):
        link_budget.h1_error(codes, trims, {"even": 0.018, "odd": float("nan")}, TABLE_CODES, FINE)


def test_large_signal_ratio_of_a_compressing_front_end():
    assert link_budget.large_signal_ratio(0.2, 0.1, -0.08) == pytest.approx(0.45)
    assert link_budget.large_signal_ratio(0.2, 0.2, -0.2) == pytest.approx(1.0)


def test_large_signal_ratio_refuses_swapped_levels_and_bad_gain():
    with pytest.raises(link_budget.BudgetError):
        link_budget.large_signal_ratio(0.2, -0.08, 0.1)
    with pytest.raises(link_budget.BudgetError):
        link_budget.large_signal_ratio(-0.2, 0.1, -0.08)
    with pytest.raises(link_budget.BudgetError):
        link_budget.large_signal_ratio(float("nan"), 0.1, -0.08)


def test_front_static_refers_the_sweep_to_the_input_and_drops_the_offset():
    pad = np.linspace(-0.5, 0.5, 21)
    out = 2.0 * np.tanh(pad) + 0.01
    table_in, table_out = link_budget.front_static(pad, out, 2.0)
    assert np.allclose(table_in, pad)
    assert np.allclose(table_out, np.tanh(pad), atol=1e-12)
    table_in, table_out = link_budget.front_static(pad[::-1], out[::-1], 2.0)
    assert np.allclose(table_out, np.tanh(pad), atol=1e-12)


@pytest.mark.parametrize("pad, out, gain, words", [
    (np.linspace(-0.5, 0.5, 11), -np.linspace(-0.5, 0.5, 11), 1.0, "monotonic"),
    (np.linspace(-0.5, 0.5, 11), np.linspace(-0.5, 0.5, 11), 0.0, "gain"),
    (np.linspace(0.1, 0.5, 11), np.linspace(0.1, 0.5, 11), 1.0, "zero"),
    (np.array([-0.1, 0.0, 0.0, 0.1]), np.array([-0.1, 0.0, 0.01, 0.1]), 1.0, "twice"),
    (np.array([-0.1, np.nan, 0.1]), np.array([-0.1, 0.0, 0.1]), 1.0, "finite"),
    (np.array([-0.1, 0.1]), np.array([-0.1, 0.1]), 1.0, "three"),
])
def test_front_static_refuses_a_bad_sweep(pad, out, gain, words):
    with pytest.raises(link_budget.BudgetError, match=words):
        link_budget.front_static(pad, out, gain)


def test_static_transfer_follows_its_end_segments_outside():
    table_in = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    table_out = np.array([-0.6, -0.4, 0.0, 0.4, 0.6])
    assert link_budget.static_transfer(0.25, table_in, table_out) == pytest.approx(0.2)
    assert link_budget.static_transfer(2.0, table_in, table_out) == pytest.approx(1.0)
    assert link_budget.static_transfer(-1.5, table_in, table_out) == pytest.approx(-0.8)


def triple_pole(pole, gain, top_ui=8):
    step = 1.0 / (1024 * UI)
    freq = step * np.arange(1, 1024 * top_ui // 2 + 1)
    return freq, gain / (1.0 + 1j * freq / pole) ** 3


def test_front_impulse_of_a_triple_pole():
    pole = 1.5e9
    freq, response = triple_pole(pole, 2.0)
    fast, tail, lost, gain = link_budget.front_impulse(freq, response, 2.0, UI, 32, 16, 256, 32)
    taps = link_budget.expand_taps(fast, tail, 32)
    assert fast.size == 256 and tail.size == 24 and taps.size == 32 * 32
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert lost < 1e-4
    # g t^2 / (2 tau^3) exp(-t / tau) dt from the lead on, peaking at 2 tau
    dt = UI / 32
    tau = 1.0 / (2 * np.pi * pole)
    t = np.arange(60) * dt
    expected = 2.0 * t ** 2 / (2 * tau ** 3) * np.exp(-t / tau) * dt
    assert abs(int(np.argmax(taps)) - 16 - int(np.argmax(expected))) <= 1
    assert np.allclose(taps[16:76], expected, atol=0.05 * np.max(expected))
    assert np.max(abs(taps[:12])) < 0.05 * np.max(expected)


def test_front_impulse_tail_holds_the_mean_of_each_unit_interval():
    # a slow pole of 5 ns beside a unit direct path: its tail runs far past the fast taps
    tau = 5e-9
    step = 1.0 / (1024 * UI)
    freq = step * np.arange(1, 1024 * 4 + 1)
    response = (0.5 + 0.5 / (1.0 + 2j * np.pi * freq * tau)) / (1.0 + 1j * freq / 3e9) ** 2
    fast, tail, lost, gain = link_budget.front_impulse(freq, response, 1.0, UI, 32, 16, 256, 64)
    assert gain == pytest.approx(1.0, rel=2e-3)
    assert lost < 1e-3
    dt = UI / 32
    middle = (256 - 16 + 32 * np.arange(tail.size) + 15.5) * dt
    assert np.allclose(tail, 0.5 * dt / tau * np.exp(-middle / tau), rtol=0.03)


def test_front_impulse_reports_a_response_ahead_of_time():
    freq, response = triple_pole(0.5e9, 1.0)
    _, _, lost, _ = link_budget.front_impulse(freq, np.conj(response), 1.0, UI, 32, 16, 256, 32)
    assert lost > 0.5


def test_front_impulse_refuses_taps_that_do_not_fit():
    freq, response = triple_pole(1.5e9, 1.0)
    for lead, fast, tail_ui in ((256, 256, 32), (16, 250, 32), (16, 256, 4096)):
        with pytest.raises(link_budget.BudgetError, match="fit"):
            link_budget.front_impulse(freq, response, 1.0, UI, 32, lead, fast, tail_ui)


def test_hammerstein_of_a_linear_front_end_is_the_convolution():
    pulse = np.zeros(96)
    pulse[10:40] = 0.1
    symbols = np.array([1.0, -1.0, -1.0, 1.0, 1.0, 1.0])
    wave = link_budget.hammerstein(symbols, pulse, [-1.0, 1.0], [-1.0, 1.0], [1.0], 32)
    train = np.zeros(symbols.size * 32)
    train[::32] = symbols
    assert np.allclose(wave, np.convolve(train, pulse)[:train.size])


def test_hammerstein_compresses_long_runs_and_not_fast_patterns():
    # a channel that passes 0.5 of each bit to the next: a long run reaches 1.0, alternation 0.5
    pulse = np.zeros(64)
    pulse[:32] = 1.0 / 1.5
    pulse[32:] = 0.5 / 1.5
    table_in = np.array([-2.0, -0.5, 0.5, 2.0])
    table_out = np.array([-0.875, -0.5, 0.5, 0.875])
    run = link_budget.hammerstein(np.ones(8), pulse, table_in, table_out, [1.0], 32)
    alternating = link_budget.hammerstein(np.array([1.0, -1.0] * 4), pulse, table_in, table_out, [1.0], 32)
    assert run[-1] == pytest.approx(0.625)
    assert abs(alternating[-1]) == pytest.approx(1.0 / 3.0)


def test_effective_pulse_of_a_linear_front_end_is_its_pulse():
    pulse = np.zeros(8 * 32)
    pulse[16:48] = 0.12
    pulse[48:80] = -0.03
    fitted, residual = link_budget.effective_pulse(pulse, [-1.0, 1.0], [-1.0, 1.0], [0.5, 0.5], 32, 8,
                                                   bits=512)
    expected = 0.5 * (pulse + np.concatenate(([0.0], pulse[:-1])))
    assert np.allclose(fitted, expected, atol=1e-9)
    assert np.max(residual) < 1e-9


def test_effective_pulse_of_a_compressing_front_end_leaves_a_residual():
    # cursors 0.3, 0.2, 0.1 into a table linear to 0.2 and at half slope beyond
    pulse = np.zeros(4 * 32)
    pulse[:32], pulse[32:64], pulse[64:96] = 0.3, 0.2, 0.1
    fitted, residual = link_budget.effective_pulse(pulse, [-1.0, -0.2, 0.2, 1.0], [-0.6, -0.2, 0.2, 0.6],
                                                   [1.0], 32, 4, bits=1024)
    assert 0.2 < fitted[0] < 0.28
    assert fitted[32] < 0.2 and fitted[64] < 0.1
    assert 0.01 < np.max(residual) < 0.05
