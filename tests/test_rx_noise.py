import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("rx_noise", ROOT / "benches" / "rx_noise.py")
rx_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rx_noise)
BenchError = rx_noise.BenchError
CASES = ROOT / "tests" / "cases" / "rx_noise"
KT = 1.380649e-23 * 300.15


# noise density to rms

def test_white_density_integrates_to_its_bandwidth():
    freq = np.logspace(6, 10.5, 91)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * math.sqrt(20e9 - 1e6)
    assert rx_noise.integrated_rms(freq, density, 1e6, 20e9) == pytest.approx(expected, rel=1e-9)
    assert rx_noise.integrated_rms(freq, 2 * density, 1e6, 20e9) == pytest.approx(2 * expected, rel=1e-9)


def test_flicker_density_integrates_to_its_logarithm():
    freq = np.logspace(6, 10, 41)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(5e9 / 3e6))
    assert rx_noise.integrated_rms(freq, density, 3e6, 5e9) == pytest.approx(expected, rel=1e-9)


def test_a_band_edge_between_points_takes_part_of_the_interval():
    freq = np.array([1e6, 1e9, 2e9])
    density = np.array([1e-9, 1e-9, 1e-9])
    assert rx_noise.integrated_rms(freq, density, 1.5e9, 2e9) == pytest.approx(1e-9 * math.sqrt(0.5e9))


@pytest.mark.parametrize("freq, density, band", [
    ([1e6, 1e7, 1e8], [1e-9, -1e-9, 1e-9], (1e6, 1e8)),
    ([1e6, 1e7, 1e8], [1e-9, float("nan"), 1e-9], (1e6, 1e8)),
    ([1e6, 1e8, 1e7], [1e-9, 1e-9, 1e-9], (1e6, 1e8)),
    ([1e6, 1e7, 1e8], [1e-9, 1e-9], (1e6, 1e8)),
    ([1e6, 1e7, 1e8], [1e-9, 1e-9, 1e-9], (1e6, 2e10)),
    ([1e6], [1e-9], (1e6, 1e6)),
])
def test_a_garbled_density_fails(freq, density, band):
    with pytest.raises(BenchError):
        rx_noise.integrated_rms(freq, density, *band)


# noise source

def test_source_sigma_of_a_resistor():
    # 4 kT / 1 kohm over 2 x 10 ps
    assert rx_noise.source_sigma(4 * KT / 1e3, 10e-12) == pytest.approx(9.104e-7, rel=1e-3)


def test_interpolated_source_has_the_density_it_was_sized_for():
    # charge over a window of an interpolated sequence against white noise of one-sided density S,
    # whose integral over T has variance S T / 2
    density, hold, window = 1e-22, 10e-12, 400e-12
    sigma = rx_noise.source_sigma(density, hold)
    generator = np.random.default_rng(3)
    grid = np.arange(0, window + hold / 2, hold)
    fine = np.linspace(0, window, 801)
    samples = sigma * generator.standard_normal((4000, grid.size))
    charges = [np.trapezoid(np.interp(fine, grid, row), fine) for row in samples]
    assert np.var(charges) == pytest.approx(density * window / 2, rel=0.1)


@pytest.mark.parametrize("density, hold", [(-1e-22, 10e-12), (1e-22, 0.0), (float("nan"), 10e-12)])
def test_source_sigma_refuses_a_bad_input(density, hold):
    with pytest.raises(BenchError):
        rx_noise.source_sigma(density, hold)


# gaussian fit of the decisions

def exact_decisions(offset, sigma, count=2000, spread=(-2, -1, -0.5, 0, 0.5, 1, 2)):
    levels, bits = [], []
    for z in spread:
        level = offset + z * sigma
        ones = int(round(count * special.ndtr(z)))
        levels += [level] * count
        bits += [1] * ones + [0] * (count - ones)
    return np.array(levels), np.array(bits)


@pytest.mark.parametrize("offset", [0.12e-3, -0.2e-3])
def test_fit_recovers_offset_and_sigma(offset):
    levels, bits = exact_decisions(offset, 0.45e-3)
    found, sigma, error = rx_noise.gaussian_fit(levels, bits)
    assert sigma == pytest.approx(0.45e-3, rel=0.01)
    assert found == pytest.approx(offset, abs=0.01e-3)
    assert 0 < error < 0.02 * sigma


@pytest.mark.parametrize("offset", [0.03e-3, -0.03e-3])
def test_fit_moves_a_small_offset_off_the_middle_of_symmetric_levels(offset):
    levels, bits = [], []
    for level in np.array([-1.0, -0.7, -0.4, 0.4, 0.7, 1.0]) * 1e-3:
        ones = int(round(1000 * special.ndtr((level - offset) / 0.5e-3)))
        levels += [level] * 1000
        bits += [1] * ones + [0] * (1000 - ones)
    found, sigma, _ = rx_noise.gaussian_fit(levels, bits)
    assert found == pytest.approx(offset, abs=3e-6)
    assert sigma == pytest.approx(0.5e-3, rel=0.01)


def test_fit_of_random_decisions_lies_within_its_error():
    generator = np.random.default_rng(5)
    levels = np.repeat(np.array([-0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9]) * 1e-3, 60)
    bits = (levels + 0.5e-3 * generator.standard_normal(levels.size) > 0.05e-3).astype(int)
    offset, sigma, error = rx_noise.gaussian_fit(levels, bits)
    assert abs(sigma - 0.5e-3) < 3 * error
    assert 0.05 * sigma < error < 0.25 * sigma
    assert offset == pytest.approx(0.05e-3, abs=0.15e-3)


def test_fit_refuses_decisions_that_fall_with_the_input():
    levels, bits = exact_decisions(0.0, 0.45e-3)
    with pytest.raises(BenchError):
        rx_noise.gaussian_fit(levels, 1 - bits)


def test_fit_refuses_levels_that_miss_the_transition():
    levels, bits = exact_decisions(0.0, 0.45e-3, spread=(-0.3, -0.2, 0.0, 0.2, 0.3))
    with pytest.raises(BenchError, match="span"):
        rx_noise.gaussian_fit(levels, bits)


def test_fit_refuses_a_single_mixed_level():
    levels = np.repeat(np.array([-1.2, -0.8, -0.4, 0.4, 0.8, 1.2]) * 1e-3, 20)
    bits = (levels > 0).astype(int)
    bits[40:48] = 1
    with pytest.raises(BenchError, match="too few"):
        rx_noise.gaussian_fit(levels, bits)


def test_fit_refuses_a_sigma_that_the_decisions_leave_open():
    levels = np.array([-1.2, -0.4, -0.4, 0.4, 0.4, 1.2]) * 1e-3
    bits = np.array([0, 0, 1, 0, 1, 1])
    with pytest.raises(BenchError, match="uncertain"):
        rx_noise.gaussian_fit(levels, bits)


@pytest.mark.parametrize("levels, bits", [
    ([-1e-3, 0.0, 1e-3, 1e-3], [0, 0, 1, 1]),
    ([-1e-3, 0.0, 1e-3], [1, 1, 1]),
    ([-1e-3, 1e-3, -1e-3, 1e-3], [0, 1, 1, 0]),
    ([-1e-3, 0.0, float("nan")], [0, 1, 1]),
    ([-1e-3, 0.0, 1e-3], [0, -1, 1]),
    ([-1e-3, 0.0, 1e-3], [0, 1]),
    ([], []),
])
def test_fit_refuses_garbled_decisions(levels, bits):
    with pytest.raises(BenchError):
        rx_noise.gaussian_fit(levels, bits)


# clock edges

def test_jitter_of_a_sine_delay_is_its_amplitude_over_root_two():
    source = 0.5e-9 + 1.25e-9 * np.arange(200)
    pin = source + 70e-12 + 3e-12 * np.sin(2 * np.pi * np.arange(200) / 20)
    delays = rx_noise.edge_delays(source, pin, 1.25e-9)
    assert np.mean(delays) == pytest.approx(70e-12)
    assert rx_noise.rms_jitter(delays) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-6)
    assert rx_noise.rms_jitter(rx_noise.edge_delays(source, source + 70e-12, 1.25e-9)) == pytest.approx(0, abs=1e-18)


def test_an_edge_ahead_of_the_first_source_edge_is_not_counted():
    source = 1e-9 + 1.25e-9 * np.arange(10)
    pin = np.concatenate(([0.2e-9], source + 60e-12))
    assert rx_noise.edge_delays(source, pin, 1.25e-9) == pytest.approx(np.full(10, 60e-12))


@pytest.mark.parametrize("change", ["missing", "extra", "late", "nan", "backwards"])
def test_garbled_edges_fail(change):
    source = 1e-9 + 1.25e-9 * np.arange(10)
    pin = source + 60e-12
    if change == "missing":
        pin = np.delete(pin, 4)
    elif change == "extra":
        pin = np.sort(np.append(pin, source[3] + 0.6e-9))
    elif change == "late":
        pin = source + 1.3e-9
    elif change == "nan":
        pin[2] = float("nan")
    else:
        pin = pin[::-1]
    with pytest.raises(BenchError):
        rx_noise.edge_delays(source, pin, 1.25e-9)


@pytest.mark.parametrize("delays", [[1e-12], [1e-12, float("nan"), 2e-12]])
def test_jitter_of_too_few_or_garbled_delays_fails(delays):
    with pytest.raises(BenchError):
        rx_noise.rms_jitter(delays)


def test_worst_phase_in_both_orders():
    assert rx_noise.worst({"even": 2e-12, "odd": 1e-12}) == ("even", 2e-12)
    assert rx_noise.worst({"even": 1e-12, "odd": 2e-12}) == ("odd", 2e-12)
    with pytest.raises(BenchError):
        rx_noise.worst({})


# slicer netlist and noise sources

def test_schematic_slicer_devices_leave_out_the_output_inverters():
    lines = rx_noise.subckt_lines((ROOT / "cir" / "rx_sa.sp").read_text(), "rx_sa")
    devices = rx_noise.mos_devices(lines)
    names = [d["name"] for d in devices]
    assert len(devices) == 11
    assert "xbpp" not in names and "xbnn" not in names
    pair = devices[names.index("xinp")]
    assert (pair["drain"], pair["source"], pair["kind"]) == ("intp", "tail", "nmos")
    assert devices[names.index("xrip")]["kind"] == "pmos"


def test_extracted_slicer_joins_continuations():
    lines = rx_noise.subckt_lines((CASES / "slicer.spice").read_text(), "rx_sa")
    assert lines[0].startswith(".subckt rx_sa") and lines[-1].startswith(".ends")
    assert "ad=7.6e-12" in lines[1]
    devices = rx_noise.mos_devices(lines)
    assert [d["name"] for d in devices] == ["x0", "x1", "x2", "x3"]


def test_a_missing_or_doubled_slicer_fails():
    text = (CASES / "slicer.spice").read_text()
    with pytest.raises(BenchError):
        rx_noise.subckt_lines(text.replace("rx_sa", "rx_other"), "rx_sa")
    with pytest.raises(BenchError):
        rx_noise.subckt_lines(text + text, "rx_sa")
    with pytest.raises(BenchError):
        rx_noise.subckt_lines(text.replace(".ends rx_sa", ""), "rx_sa")


def test_time_table_holds_its_last_value():
    text = rx_noise.time_table("bx", "a 0", "v", [0.0, 1e-9, 2e-9], [0.0, 1.0, 0.5])
    assert text.startswith("bx a 0 v = pwl(time,\n+ 0, 0, 1e-09, 1, 2e-09, 0.5, 1.002e-06, 0.5")
    assert text.endswith(")")


def tables(value):
    offsets = rx_noise.window_offsets()
    return {name: np.full(offsets.size, value) for name in ("x0", "x1")}


def test_reset_switches_are_the_clocked_pull_ups():
    lines = rx_noise.subckt_lines((ROOT / "cir" / "rx_sa.sp").read_text(), "rx_sa")
    resets = rx_noise.reset_switches(lines, rx_noise.mos_devices(lines))
    assert {r["name"]: r["node"] for r in resets} == {"xrlp": "latp", "xrln": "latn", "xrip": "intp", "xrin": "intn"}
    lines = rx_noise.subckt_lines((CASES / "slicer.spice").read_text(), "rx_sa")
    assert [r["name"] for r in rx_noise.reset_switches(lines, rx_noise.mos_devices(lines))] == ["x3"]
    with pytest.raises(BenchError):
        rx_noise.reset_switches(lines, rx_noise.mos_devices(lines)[:3])


def test_noisy_slicer_has_one_source_a_device_and_is_quiet_between_windows():
    lines = rx_noise.subckt_lines((CASES / "slicer.spice").read_text(), "rx_sa")
    devices = [d for d in rx_noise.mos_devices(lines) if d["name"] in ("x0", "x1")]
    out = rx_noise.noisy_slicer(lines, "rx_sa_noisy_a", devices, tables(1e-6), [], 3, np.random.default_rng(1))
    assert out[0].startswith(".subckt rx_sa_noisy_a inp inn")
    sources = [line for line in out if line.startswith("bnoise")]
    assert [s.split()[:3] for s in sources] == [["bnoise0", "intp", "tail"], ["bnoise1", "intn", "tail"]]
    numbers = [float(v) for v in sources[0].split("pwl(time,", 1)[1].replace("+", " ").rstrip(")").split(",")]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    for k in range(3):
        edge = rx_noise.FIRST + k * rx_noise.PERIOD
        start, stop = edge - rx_noise.WINDOW[0], edge + rx_noise.WINDOW[1]
        assert np.interp([start, stop], times, values) == pytest.approx([0, 0], abs=1e-12)
        inner = (times > start) & (times < stop)
        assert 0.5e-6 < np.std(values[inner]) < 2e-6
    assert np.all(values[(times < rx_noise.FIRST - rx_noise.WINDOW[0])] == 0)


def test_window_ends_on_its_bounds():
    offsets = rx_noise.window_offsets()
    assert offsets[0] == pytest.approx(-rx_noise.WINDOW[0]) and offsets[-1] == pytest.approx(rx_noise.WINDOW[1])
    assert np.diff(offsets) == pytest.approx(np.full(offsets.size - 1, rx_noise.STEP))


def test_level_order_visits_every_level_once_a_block():
    order = rx_noise.level_order(3 * len(rx_noise.LEVELS), np.random.default_rng(2))
    for block in order.reshape(3, -1):
        assert sorted(block) == list(range(len(rx_noise.LEVELS)))
    assert np.array_equal(order, rx_noise.level_order(order.size, np.random.default_rng(2)))


def cycle(values):
    period = rx_noise.PERIOD
    time = np.linspace(0, rx_noise.FIRST + rx_noise.TRAJECTORY_CLOCKS * period, 2001)
    names = ["time"] + [rx_noise.sid_vector("xsa_a", {"name": n, "kind": "nmos"}) for n in values]
    rows = np.column_stack([time] + [np.full(time.size, v) for v in values.values()])
    return names, rows


def test_noise_tables_follow_the_density():
    devices = [{"name": "x0", "kind": "nmos"}, {"name": "x1", "kind": "nmos"}]
    found = rx_noise.noise_tables(cycle({"x0": 1e-22, "x1": 4e-22}), ["a"], devices)
    expected = math.sqrt(1e-22 / (2 * rx_noise.STEP))
    assert found["a"]["x0"] == pytest.approx(np.full(rx_noise.window_offsets().size, expected))
    assert found["a"]["x1"] == pytest.approx(2 * found["a"]["x0"])


def test_noise_tables_refuse_a_negative_density():
    devices = [{"name": "x0", "kind": "nmos"}, {"name": "x1", "kind": "nmos"}]
    with pytest.raises(BenchError, match="negative"):
        rx_noise.noise_tables(cycle({"x0": 1e-22, "x1": -1e-23}), ["a"], devices)


def test_reset_switch_pulls_to_a_held_voltage_that_changes_once_a_cycle():
    lines = rx_noise.subckt_lines((CASES / "slicer.spice").read_text(), "rx_sa")
    resets = [dict(r, sigma=0.4e-3) for r in rx_noise.reset_switches(lines, rx_noise.mos_devices(lines))]
    out = rx_noise.noisy_slicer(lines, "rx_sa_noisy_b", [], {}, resets, 400, np.random.default_rng(3))
    assert "X3 intp clk x3_held vdd sg13_lv_pmos w=4e-06 l=1.3e-07 ng=2" in out
    (source,) = [line for line in out if line.startswith("bheld_x3")]
    assert source.startswith("bheld_x3 x3_held vdd v = pwl(time,")
    numbers = [float(v) for v in source.split("pwl(time,", 1)[1].replace("+", " ").rstrip(")").split(",")]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    edges = rx_noise.FIRST + rx_noise.PERIOD * np.arange(400)
    held = np.interp(edges + 50e-12, times, values)
    assert np.std(held) == pytest.approx(0.4e-3, rel=0.1)
    assert np.array_equal(held, np.interp(edges - 200e-12, times, values))
    assert abs(np.corrcoef(held[:-1], held[1:])[0, 1]) < 0.15
