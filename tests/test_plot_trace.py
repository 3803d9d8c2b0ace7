import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import plot_trace  # noqa: E402

TINY = Path(__file__).resolve().parent / "cases/trace_tiny.txt"


def test_read_tiny_trace():
    trace = plot_trace.read_trace(TINY)
    assert trace["cycle"].tolist() == [1, 202, 482, 506, 1116, 1140, 2000]
    assert trace["time_us"][-1] == pytest.approx(10.0)
    assert trace["e0"][3] == -16
    assert trace["o1"][5] == 30
    assert trace["e1"][5] == 32
    assert trace["shift"].tolist() == [0, 0, 0, 0, 1, 2, 0]
    assert trace["state"].tolist() == [0, 1, 3, 3, 15, 8, 11]


def test_plot_is_small_png(tmp_path):
    path = plot_trace.plot(TINY, tmp_path / "trace.png")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert (width, height) == (288, 216)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot_trace.TraceError):
        plot_trace.read_trace(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "# only a header\n",
    "1 0 0 0 0 0 0 0\n",
    "1 0 0 0 0 0 0 0 x\n",
    "1 0 0 0 0 0 0 0 0\n1 0 1 0 0 0 0 0 0\n",
    "5 0 0 0 0 0 0 0 0\n3 0 0 0 0 0 0 0 0\n",
    "1 0 70 0 0 0 0 0 0\n",
    "1 0 0 0 0 0 5 0 0\n",
    "1 0 0 0 0 0 -1 0 0\n",
    "1 0 0 0 0 0 0 2 0\n",
    "1 0 0.5 0 0 0 0 0 0\n",
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(plot_trace.TraceError):
        plot_trace.read_trace(path)
