import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import slowest  # noqa: E402


def make_run(root, bench, run, start, stop):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("first", start), ("last", stop)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_orders_slowest_first(tmp_path):
    make_run(tmp_path, "lane", "tt", 1000.0, 1800.0)
    make_run(tmp_path, "term", "tt_cm_0.2", 1000.0, 1002.0)
    make_run(tmp_path, "model", "ss", 1000.0, 1300.0)
    rows = slowest.run_times(tmp_path)
    assert [(round(s), b) for s, b, _ in rows] == [(800, "lane"), (300, "model"), (2, "term")]


def test_order_does_not_follow_names(tmp_path):
    make_run(tmp_path, "a", "tt", 0.0, 5.0)
    make_run(tmp_path, "b", "tt", 0.0, 50.0)
    assert slowest.run_times(tmp_path)[0][1] == "b"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        slowest.run_times(tmp_path / "none")


def test_empty_spec_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        slowest.run_times(tmp_path)
