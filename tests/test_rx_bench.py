import importlib.util
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rx_bench", ROOT / "benches" / "rx_bench.py")
rx_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rx_bench)


class FakeSetup:
    """Stands in for the bench's Setup: records each deck and fails the first runs as told."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.runs = []
        self.retries = 0
        self.vdd = 1.2
        self.lock = threading.Lock()

    def deck(self, title, body):
        return title + "\n" + body

    def run(self, name, text, outputs):
        self.runs.append((name, text, outputs))
        if self.failures:
            raise rx_bench.BenchError(self.failures.pop(0))
        return [(["time"], [[0.0]])]

    def count_retry(self):
        self.retries += 1


def groups():
    return [[dict(code=5, coarse=False, kind="table", phase="even")]]


def test_slicer_deck_runs_once_when_the_solver_holds():
    setup = FakeSetup([])
    rx_bench.slicer_deck(setup, "slicers_0", 0.85, groups(), 10, False)
    assert [run[0] for run in setup.runs] == ["slicers_0"] and setup.retries == 0
    assert "0 1e-10" in setup.runs[0][1]


def test_slicer_deck_reruns_once_on_another_grid_after_a_time_step_too_small():
    setup = FakeSetup(["ngspice reports 'Timestep too small' in slicers_0.log"])
    rx_bench.slicer_deck(setup, "slicers_0", 0.85, groups(), 10, False)
    assert [run[0] for run in setup.runs] == ["slicers_0", "slicers_0_retry"]
    assert setup.runs[1][2] == ["slicers_0_retry.txt"]
    assert "0 7e-11" in setup.runs[1][1] and "wrdata slicers_0_retry.txt" in setup.runs[1][1]
    assert setup.retries == 1


def test_slicer_deck_does_not_retry_other_failures_or_twice():
    setup = FakeSetup(["ngspice failed on slicers_0, see slicers_0.log"])
    with pytest.raises(rx_bench.BenchError, match="failed"):
        rx_bench.slicer_deck(setup, "slicers_0", 0.85, groups(), 10, False)
    setup = FakeSetup(["'Timestep too small'", "'Timestep too small'"])
    with pytest.raises(rx_bench.BenchError, match="Timestep"):
        rx_bench.slicer_deck(setup, "slicers_0", 0.85, groups(), 10, False)
    assert setup.retries == 1
