import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("ctle_isi", ROOT / "benches/ctle_isi.py")
ctle_isi = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ctle_isi)

UI = ctle_isi.UI


def _grid():
    step = 1 / (ctle_isi.SPAN_UI * UI)
    return np.arange(1, ctle_isi.SPAN_UI * ctle_isi.SAMPLES_PER_UI // 2 + 1) * step


def _delayed(freq, response):
    return response * np.exp(-2j * np.pi * freq * 8 * UI)


def test_flat_response_gives_main_cursor_only():
    freq = _grid()
    result = ctle_isi.analyse(freq, _delayed(freq, np.full(freq.size, 0.2)), 0.2, 0.0)
    groups = result["groups"]
    assert groups["main"] == pytest.approx(0.2, rel=0.01)
    assert abs(groups["h1"]) < 0.002
    assert groups["residual"] < 0.004


@pytest.mark.parametrize("sign", [1, -1])
def test_echo_lands_on_its_cursor_with_its_sign(sign):
    freq = _grid()
    delay = 3 * UI
    response = 0.2 * (1 + sign * 0.25 * np.exp(-2j * np.pi * freq * delay))
    result = ctle_isi.analyse(freq, _delayed(freq, response), 0.2 * (1 + sign * 0.25), 0.0)
    groups = result["groups"]
    assert groups["main"] == pytest.approx(0.2, rel=0.02)
    assert result["values"][3] == pytest.approx(sign * 0.05, abs=0.003)
    assert groups["near"] == pytest.approx(0.05, abs=0.004)
    assert groups["largest_k"] == 3


def test_groups_split_the_residual():
    values = {-2: 0.001, -1: -0.004, 0: 0.15, 1: 0.03, 2: -0.01, 5: 0.002, 6: 0.003, 20: -0.001, 21: 0.005, 90: -0.002}
    groups = ctle_isi.cursor_groups(values)
    assert groups["main"] == pytest.approx(0.15)
    assert groups["h1"] == pytest.approx(0.03)
    assert groups["pre"] == pytest.approx(0.005)
    assert groups["near"] == pytest.approx(0.012)
    assert groups["mid"] == pytest.approx(0.004)
    assert groups["tail"] == pytest.approx(0.007)
    assert groups["residual"] == pytest.approx(0.028)
    assert groups["largest_k"] == 2


def test_largest_residual_in_either_order():
    first = ctle_isi.cursor_groups({0: 0.1, 1: 0.02, 2: 0.004, 3: -0.009})
    second = ctle_isi.cursor_groups({0: 0.1, 1: 0.02, 2: -0.009, 3: 0.004})
    assert first["largest_k"] == 3
    assert second["largest_k"] == 2


@pytest.mark.parametrize("values", [{1: 0.02, 2: 0.01}, {0: 0.1}, {0: -0.1, 1: 0.02}, {0: float("nan"), 1: 0.0}])
def test_bad_cursors_fail(values):
    with pytest.raises(ctle_isi.IsiError):
        ctle_isi.cursor_groups(values)


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency hre him\n1e6 0.5 -0.1\n2e6 0.4 -0.2\n")
    data = ctle_isi.read_columns(path)
    assert ctle_isi.column(data, "him") == pytest.approx([-0.1, -0.2])
    with pytest.raises(ctle_isi.IsiError):
        ctle_isi.column(data, "ire")


@pytest.mark.parametrize("text", ["", "frequency hre\n1e6 0.5 0.3\n", "frequency hre\n1e6 nan\n",
                                  "frequency hre\n1e6 abc\n"])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ctle_isi.IsiError):
        ctle_isi.read_columns(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(ctle_isi.IsiError):
        ctle_isi.read_columns(tmp_path / "ac.txt")


def test_failed_run_in_log_fails():
    ctle_isi.check_log("Warning: model parameter out of range\nac analysis done\n")
    with pytest.raises(ctle_isi.IsiError):
        ctle_isi.check_log("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ctle_isi.IsiError):
        ctle_isi.check_log("Error: unknown subckt: rx_ctle\n")
