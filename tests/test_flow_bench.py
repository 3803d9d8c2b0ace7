import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def make_run(folder, drc="drc_three.rpt", replace=None):
    """A run folder laid out as flow/run.sh leaves it, from the cases; replace maps a file name to
    (old, new) text to change in it."""
    reports = folder / "reports" / flow_bench.FLOW_PATH
    logs = folder / "logs" / flow_bench.FLOW_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    for corner in flow_bench.CORNERS:
        for suffix in ("rpt", "sdc"):
            shutil.copy(CASES / f"sta_{corner}.{suffix}", folder / f"sta_{corner}.{suffix}")
    for name, (old, new) in (replace or {}).items():
        path = next(folder.rglob(name))
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return folder


def printed(run):
    return dict(flow_bench.figures(run))


def test_known_run(tmp_path):
    figures = printed(flow_bench.read_run(make_run(tmp_path)))
    assert figures["drc_violations"] == 3
    assert figures["unrouted_nets"] == 2
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == pytest.approx(0.1079)
    assert figures["hold_slack_ns"] == pytest.approx(0.0713)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.1079)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.5754)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2354)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0713)
    assert figures["period_ns"] == pytest.approx(5.0)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["cells"] == 6322
    assert figures["cell_area_um2"] == pytest.approx(96625.9)
    assert figures["core_area_um2"] == pytest.approx(250039)


def test_worst_follows_the_values_not_the_corner(tmp_path):
    # the slow and fast slacks swapped: the worst setup is now fast's and the worst hold slow's
    swap = {
        "sta_slow.rpt": ("worst slack max 0.1079\nworst slack min 0.2354", "worst slack max 0.5754\nworst slack min 0.0713"),
        "sta_fast.rpt": ("worst slack max 0.5754\nworst slack min 0.0713", "worst slack max 0.1079\nworst slack min 0.2354"),
    }
    figures = printed(flow_bench.read_run(make_run(tmp_path, replace=swap)))
    assert figures["setup_slack_ns"] == pytest.approx(0.1079)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.1079)
    assert figures["hold_slack_ns"] == pytest.approx(0.0713)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0713)


@pytest.mark.parametrize("values, expected", [
    ({"slow": -0.25, "fast": 0.4}, (-0.25, "slow")),
    ({"slow": 0.4, "fast": -0.25}, (-0.25, "fast")),
    ({"fast": 0.3, "slow": 0.1}, (0.1, "slow")),
])
def test_worst_in_both_orders(values, expected):
    assert flow_bench.worst(values) == expected


def test_negative_slack_keeps_its_sign():
    text = (CASES / "sta_slow.rpt").read_text().replace("worst slack max 0.1079", "worst slack max -0.2160")
    assert flow_bench.timing(text)["setup"] == pytest.approx(-0.216)


def test_clean_run_counts_nothing(tmp_path):
    metrics = ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    unrouted = ("unrouted nets 2", "unrouted nets 0")
    run = make_run(tmp_path, drc="drc_empty.rpt",
                   replace={"5_2_route.json": metrics, "sta_slow.rpt": unrouted, "sta_fast.rpt": unrouted})
    figures = printed(flow_bench.read_run(run))
    assert figures["violations"] == 0


def test_drc_count():
    assert flow_bench.drc_count((CASES / "drc_three.rpt").read_text()) == 3
    assert flow_bench.drc_count("") == 0


@pytest.mark.parametrize("text", [
    "Number of violations = 3\n",
    "\tsrcs: net:_04711_\n",
    "violation type: Short\n  something else\n",
    "violation type:\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.drc_count(text)


@pytest.mark.parametrize("early, late, expected", [
    ("0.9500", "1.0500", 5.0),
    ("0.9700", "1.0500", 3.0),
    ("0.9000", "1.0200", 2.0),
])
def test_derate(early, late, expected):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow_bench.derate_pct(sdc) == pytest.approx(expected)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -late 1.0600\n",
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early x\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.derate_pct(sdc)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.1079\n", ""),
    ("worst slack min 0.2354\n", ""),
    ("worst slack max 0.1079", "worst slack max INF"),
    ("worst slack max 0.1079", "worst slack max 0.1079 ns"),
    ("worst slack min 0.2354", "worst slack min 0.2354\nworst slack min 0.1000"),
    ("corner slow\n", ""),
    ("unrouted nets 2\n", ""),
    ("unrouted nets 2", "unrouted nets two"),
    ("clk200                    5.00        0.00      2.50\n", ""),
    ("clk200                    5.00", "clk200                    abc"),
])
def test_garbled_timing_report_fails(old, new):
    text = (CASES / "sta_slow.rpt").read_text()
    assert old in text
    with pytest.raises(flow_bench.BenchError):
        flow_bench.timing(text.replace(old, new))


@pytest.mark.parametrize("missing", [
    "5_route_drc.rpt", "5_2_route.json", "6_report.json", "sta_slow.rpt", "sta_fast.rpt", "sta_slow.sdc", "sta_fast.sdc",
])
def test_missing_file_fails(tmp_path, missing):
    run = make_run(tmp_path)
    next(run.rglob(missing)).unlink()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_run(run)


@pytest.mark.parametrize("replace", [
    {"sta_fast.rpt": ("corner fast", "corner slow")},
    {"sta_fast.rpt": ("clk200                    5.00", "clk200                   10.00")},
    {"sta_fast.rpt": ("unrouted nets 2", "unrouted nets 0")},
    {"5_2_route.json": ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 1')},
    {"5_2_route.json": ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"')},
    {"5_2_route.json": ('"detailedroute__route__net": 6431,', '"detailedroute__route__net": 6431')},
    {"6_report.json": ('"finish__design__instance__count": 6322', '"finish__design__instance__count": 0')},
    {"6_report.json": ('"finish__design__instance__count": 6322', '"finish__design__instance__count": 6322.5')},
    {"6_report.json": ('"finish__design__instance__area": 96625.9', '"finish__design__instance__area": "96625.9"')},
    {"6_report.json": ('"finish__design__core__area": 250039,', '')},
])
def test_inconsistent_run_fails(tmp_path, replace):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_run(make_run(tmp_path, replace=replace))
