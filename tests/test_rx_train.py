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
    assert np.any(rows[:, 6] == 1)


def test_missing_or_garbled_parameters_fail(harness, tmp_path):
    assert _run(harness, tmp_path, tmp_path / "none.txt").returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMS.read_text().replace("noise_rms 0.001", "noise_rms 1mV"))
    assert _run(harness, tmp_path, garbled).returncode != 0
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("cm ")))
    assert _run(harness, tmp_path, short).returncode != 0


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
