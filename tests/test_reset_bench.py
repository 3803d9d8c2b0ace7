import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reset_bench  # noqa: E402

BEFORE = "unknowns before reset = 52\n"


def test_count_is_read():
    log = BEFORE + "unknowns in reset = 0\nunknowns after release = 3\nunknowns = 3\nreset_tb.sv:85: $finish called\n"
    assert reset_bench.parse_unknowns(log) == 3


def test_zero_and_large_counts_differ():
    assert reset_bench.parse_unknowns(BEFORE + "unknowns = 0\n") == 0
    assert reset_bench.parse_unknowns("unknowns = 86\n" + BEFORE) == 86


def test_blind_detector_fails():
    with pytest.raises(reset_bench.BenchError):
        reset_bench.parse_unknowns("unknowns before reset = 0\nunknowns = 0\n")


@pytest.mark.parametrize("log", [
    "",
    BEFORE + "unknowns in reset = 0\nunknowns after release = 0\n",
    BEFORE + "unknown = 0\n",
    "unknowns = 0\n",
])
def test_missing_count_fails(log):
    with pytest.raises(reset_bench.BenchError):
        reset_bench.parse_unknowns(log)


@pytest.mark.parametrize("line", [
    "unknowns =",
    "unknowns = x",
    "unknowns = -1",
    "unknowns = 2.5",
    "unknowns = 4 bits",
    "unknowns = 0\nunknowns = 0",
])
def test_garbled_count_fails(line):
    with pytest.raises(reset_bench.BenchError):
        reset_bench.parse_unknowns(BEFORE + line + "\n")
