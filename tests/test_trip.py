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
