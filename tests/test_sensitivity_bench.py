import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sensitivity_bench as bench  # noqa: E402
import slicer_trim as trim  # noqa: E402


def level_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_data_levels_at_bit_centres():
    bits = [1, 0, 0, 1, 1, 0]
    start = 2e-9
    points = bench.data_points(bits, start, -15e-3, 15e-3)
    centres = start + (np.arange(len(bits)) + 0.5) * trim.UI
    assert level_at(points, centres) == pytest.approx([15e-3, -15e-3, -15e-3, 15e-3, 15e-3, -15e-3])
    assert level_at(points, start - 0.2e-9) == pytest.approx(0.0)


def test_data_edges_are_centred_on_bit_boundaries():
    points = bench.data_points([0, 1], 1e-9, -1.0, 1.0)
    assert level_at(points, 1e-9 + trim.UI) == pytest.approx(0.0, abs=1e-9)
    times = [t for t, _ in points]
    assert np.all(np.diff(times) > 0)


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    time, b = bench.read_columns(path, ["time", "v(b)"])
    assert time.tolist() == [0, 1e-9]
    assert b.tolist() == [2, 4]


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9 nan\n", "time v(a)\n0 1 2\n", "time v(c)\n0 1\n",
                                  "time v(a)\n0 one\n"])
def test_missing_or_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(trim.BenchError):
        bench.read_columns(path, ["time", "v(a)"])


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        bench.read_columns(tmp_path / "waves.txt", ["time"])
