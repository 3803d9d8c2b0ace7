import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, params  # noqa: E402

PARAMS = ROOT / "tests/cases/model_params_tt.txt"
BINARY = ROOT / "build/model/rx_train"


@pytest.fixture(scope="module")
def harness():
    done = subprocess.run(["make", "-C", str(ROOT / "tb"), "train"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return BINARY


def _run(binary, folder, params_path):
    return subprocess.run([str(binary), f"+params={params_path}", f"+trace={folder / 'trace.txt'}",
                           f"+eye={folder / 'eye.txt'}"], capture_output=True, text=True, cwd=folder)


def _figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture(scope="module")
def trained(harness, tmp_path_factory):
    folder = tmp_path_factory.mktemp("train")
    done = _run(harness, folder, PARAMS)
    assert done.returncode == 0, done.stdout + done.stderr
    return _figures(done.stdout), folder


def test_training_figures_agree(trained):
    figures, _ = trained
    assert figures["trained"] == 1
    assert figures["status"] == 0
    assert figures["train_us"] == pytest.approx(figures["train_cycles"] * 0.005, abs=0.006)
    for phase, suffix in (("even", "e"), ("odd", "o")):
        h1 = np.floor(figures[f"h1_{phase}"] + 0.5)
        assert h1 > 0
        assert figures[f"code_{suffix}1"] == figures[f"trim_{suffix}1"] + h1
        assert figures[f"code_{suffix}0"] == figures[f"trim_{suffix}0"] - h1


def test_shift_setting_puts_the_levels_midpoint_near_the_trim(trained):
    # main cursor 158.9 mV: 39 mV above 120 mV, beyond trim + 8 codes (16.8 mV), 9 mV above 150 mV
    figures, _ = trained
    assert figures["shift_setting"] == 1


def _median_levels(values):
    """Median noise-free y of each phase on the eye bits, keyed (phase, previous bit), from the pulse alone."""
    first, count = values["eye_bits"]
    pulse = values["pulse"]
    sequence = measure.prbs7(first + count + 8)
    symbols = 2.0 * sequence - 1.0
    medians = {}
    for phase, key in ((0, "sample_even"), (1, "sample_odd")):
        tick = int(np.floor(values[key] / values["ui"] * 32 + 0.5))
        # taps from the earliest precursor, so bit k + ahead meets pulse[tick % 32]
        taps = pulse[tick % 32::32]
        ahead = tick // 32
        levels = {0: [], 1: []}
        for k in range(first, first + count):
            if k % 2 == phase and sequence[k] == 1:
                history = symbols[k + ahead - np.arange(taps.size)]
                levels[sequence[k - 1]].append(float(np.dot(history, taps)))
        medians[phase] = {previous: float(np.median(v)) for previous, v in levels.items()}
    return medians


def test_median_levels_follow_the_pulse(trained):
    figures, _ = trained
    medians = _median_levels(params.read(PARAMS))
    for phase, name in ((0, "even"), (1, "odd")):
        for previous in (1, 0):
            assert figures[f"median_{name}_1{previous}_mv"] == pytest.approx(medians[phase][previous] * 1e3, abs=1e-3)
        # h1 of the levels, 20.8 mV, against 20.5 mV of the pulse alone
        h1 = 0.5 * (figures[f"median_{name}_11_mv"] - figures[f"median_{name}_10_mv"])
        assert 19.0 < h1 < 22.5


def test_eye_rows_follow_the_sent_prbs7(trained):
    figures, folder = trained
    first, count = params.read(PARAMS)["eye_bits"]
    rows = np.loadtxt(folder / "eye.txt", ndmin=2)
    assert rows.shape == (count, 8)
    assert figures["eye_bits"] == count
    bit, phase, sent, previous, branch, threshold, low, high = rows.T
    sequence = measure.prbs7(first + count)
    assert np.array_equal(bit, np.arange(first, first + count))
    assert np.array_equal(phase, bit % 2)
    assert np.array_equal(sent, sequence[first:first + count])
    assert np.array_equal(previous, sequence[first - 1:first + count - 1])
    assert np.array_equal(branch, previous)
    assert np.all(low <= high)
    assert np.all(low[sent == 1] > threshold[sent == 1])
    assert np.all(high[sent == 0] < threshold[sent == 0])


def test_trace_starts_at_reset_and_holds_the_final_codes(trained):
    figures, folder = trained
    rows = np.loadtxt(folder / "trace.txt", ndmin=2)
    assert rows.shape[1] == 9
    assert np.all(np.diff(rows[:, 0]) > 0)
    assert rows[-1, 2:6].tolist() == [figures["code_e0"], figures["code_e1"], figures["code_o0"],
                                      figures["code_o1"]]
    shift = rows[:, 6]
    assert np.all((shift >= 0) & (shift <= 4))
    assert np.any(shift == 1 + figures["shift_setting"])
    assert np.all(shift[rows[:, 1] == 15] >= 1)
    assert shift[-1] == 0


def test_missing_or_garbled_parameters_fail(harness, tmp_path):
    assert _run(harness, tmp_path, tmp_path / "none.txt").returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMS.read_text().replace("noise_rms 0.001", "noise_rms 1mV"))
    assert _run(harness, tmp_path, garbled).returncode != 0
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("cm ")))
    assert _run(harness, tmp_path, short).returncode != 0


def test_shift_parameters_are_checked(harness, tmp_path):
    text = PARAMS.read_text()
    lines = text.splitlines()
    cases = {
        "no_lambda": "\n".join(line for line in lines if not line.startswith("shift_lambda ")),
        "three_lambdas": text.replace("shift_lambda 4 0.12 0.15 0.18 0.21", "shift_lambda 3 0.12 0.15 0.18"),
        "cm_beyond": text.replace("shift_cm 4 0.002 0.002 0.002 0.002", "shift_cm 4 0.002 0.002 0.002 0.0051"),
        "cm_below": text.replace("shift_cm 4 0.002 0.002 0.002 0.002", "shift_cm 4 -0.0051 0.002 0.002 0.002"),
        "coarse_table": text + "range_e0 17" + " 0.1" * 17 + "\n",
    }
    for name, changed in cases.items():
        assert changed != text, name
        path = tmp_path / f"{name}.txt"
        path.write_text(changed)
        assert _run(harness, tmp_path, path).returncode != 0, name

    # 4.9 mV is still inside the limit
    inside = tmp_path / "inside.txt"
    inside.write_text(text.replace("shift_cm 4 0.002 0.002 0.002 0.002", "shift_cm 4 0.002 -0.0049 0.002 0.0049"))
    done = _run(harness, tmp_path, inside)
    assert done.returncode == 0, done.stdout + done.stderr


def test_kickback_out_of_range_fails(harness, tmp_path):
    deep = tmp_path / "deep.txt"
    deep.write_text(PARAMS.read_text().replace("kickback 8 1.0 1.0", "kickback 8 1.0 0.2"))
    assert _run(harness, tmp_path, deep).returncode != 0
    long = tmp_path / "long.txt"
    long.write_text(PARAMS.read_text().replace("kickback 8 1.0", "kickback 33 " + "1.0 " * 26 + "1.0"))
    assert _run(harness, tmp_path, long).returncode != 0


def test_kickback_scales_the_eye_rows_only(harness, trained, tmp_path):
    figures, folder = trained
    plain = np.loadtxt(folder / "eye.txt", ndmin=2)
    # a ratio of 0.5 over the whole window, while the decisions stay on the unkicked input
    halved = tmp_path / "halved.txt"
    text = PARAMS.read_text().replace("kickback 8 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0",
                                      "kickback 8 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5")
    assert text != PARAMS.read_text()
    halved.write_text(text)
    done = _run(harness, tmp_path, halved)
    assert done.returncode == 0, done.stdout + done.stderr
    kicked = np.loadtxt(tmp_path / "eye.txt", ndmin=2)
    assert _figures(done.stdout)["code_e0"] == figures["code_e0"]
    assert np.array_equal(kicked[:, :6], plain[:, :6])
    assert np.allclose(kicked[:, 6:], 0.5 * plain[:, 6:], rtol=1e-4, atol=1e-6)
