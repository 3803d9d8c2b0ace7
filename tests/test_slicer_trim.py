import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import slicer_trim as trim  # noqa: E402
from model import measure  # noqa: E402


def linear_slicer(offset, step):
    """Decision at zero input of a slicer whose threshold is offset + step * code."""
    return lambda code: int(0.0 > offset + step * code)


def approximate(slicer):
    search = trim.SuccessiveApproximation()
    while not search.done:
        search.record(slicer(search.trial))
    return search


# successive approximation

def test_code_for_positive_offset():
    search = approximate(linear_slicer(7e-3, 2.3e-3))
    assert search.code == -4
    assert search.history[0] == (0, 0)
    assert len(search.history) == 7


def test_code_for_negative_offset():
    assert approximate(linear_slicer(-7e-3, 2.3e-3)).code == 3


def test_code_leaves_trip_within_one_step_below_zero():
    for offset in np.linspace(-0.1, 0.1, 41):
        code = approximate(linear_slicer(offset, 2.0e-3)).code
        assert -2.0e-3 - 1e-12 <= offset + 2.0e-3 * code < 0


def test_code_follows_the_step():
    assert approximate(linear_slicer(7e-3, 4.6e-3)).code == -2


def test_codes_at_the_ends():
    high = approximate(linear_slicer(-1.0, 2e-3))
    low = approximate(linear_slicer(1.0, 2e-3))
    assert high.code == 63 and high.at_end
    assert low.code == -64 and low.at_end
    assert not approximate(linear_slicer(1e-3, 2e-3)).at_end


def test_search_rejects_garbled_decisions():
    search = trim.SuccessiveApproximation()
    with pytest.raises(trim.BenchError):
        search.record(-1)
    with pytest.raises(trim.BenchError):
        search.code
    for _ in range(7):
        search.record(1)
    with pytest.raises(trim.BenchError):
        search.record(0)


# trip search on the input

def bisect(trip, centre=0.0, reach=2e-3, resolution=0.5e-3, limit=30):
    search = trim.TripSearch(centre, reach, resolution)
    for _ in range(limit):
        if search.done:
            break
        value = search.target()
        search.observe(value, int(value > trip))
    return search.result()


@pytest.mark.parametrize("trip", [1.37e-3, -2.61e-3, 9.3e-3, -14.2e-3])
def test_trip_search_finds_known_trip(trip):
    found, width = bisect(trip)
    assert width <= 0.5e-3
    assert found == pytest.approx(trip, abs=0.25e-3)


def test_trip_search_tries_its_own_centre_first():
    search = trim.TripSearch(-5e-3, 2e-3, 0.5e-3)
    search.observe(3e-3, 1)
    assert search.target() == pytest.approx(-5e-3)
    search.observe(-5e-3, 1)
    assert search.target() == pytest.approx(-7e-3)


def test_trip_search_reports_a_band_where_decisions_alternate():
    search = trim.TripSearch(0.0, 2e-3, 0.1e-3)
    search.observe(1.0e-3, 1)
    search.observe(1.5e-3, 0)
    assert search.done and search.crossed
    assert search.result() == pytest.approx((1.25e-3, 0.5e-3))


def test_trip_search_without_both_decisions_fails():
    search = trim.TripSearch(0.0, 2e-3, 0.5e-3)
    search.observe(0.0, 1)
    search.observe(-2e-3, 1)
    with pytest.raises(trim.BenchError):
        search.result()
    with pytest.raises(trim.BenchError):
        search.observe(float("nan"), 0)
    with pytest.raises(trim.BenchError):
        search.observe(0.0, 2)


@pytest.mark.parametrize("values", [{"e0": -3e-3, "o0": 2e-3}, {"e0": 2e-3, "o0": -3e-3}])
def test_worst_picks_largest_magnitude_in_both_orders(values):
    key, value = trim.worst(values)
    assert value == pytest.approx(3e-3)
    assert values[key] == -3e-3


def test_worst_rejects_missing_values():
    with pytest.raises(trim.BenchError):
        trim.worst({})
    with pytest.raises(trim.BenchError):
        trim.worst({"e0": float("nan")})


# input plan and the joint search of both phases

def test_plan_drops_first_zero_sample_and_fits_gain():
    plan = trim.InputPlan(gain=1.0)
    plan.zero_samples["even"] += [5e-3, 1.0e-3, 1.2e-3]
    assert plan.zero("even") == pytest.approx(1.1e-3)
    for applied in (2e-3, -3e-3, 4e-3, -1e-3):
        plan.learn("even", applied, 1.1e-3 + 0.6 * applied)
    assert plan.gain == pytest.approx(0.6, abs=0.05)
    assert plan.input_for("even", 1.1e-3 + 1.2e-3) == pytest.approx(2e-3, rel=0.1)
    with pytest.raises(trim.BenchError):
        plan.zero("odd")


def joint_run(trips, settle_ok=True):
    """The read schedule of Clocked, with a front end of gain 0.6 and no settling error."""
    plan = trim.InputPlan()
    for phase in trim.PHASES:
        plan.zero_samples[phase] += [0.0, 0.4e-3]
    search = trim.InputSearch({"even": "e0", "odd": "o0"}, plan, 2e-3, 0.5e-3)
    tasks = search.tasks()
    history = [(-1.0, 0.0)]
    delays = {"even": 80e-12, "odd": 80e-12}
    for k in range(60):
        for phase in trim.PHASES:
            edge = trim.FIRST_EDGE + k * trim.PERIOD + (trim.UI if phase == "odd" else 0) + delays[phase]
            applied = [value for time, value in history if time < edge][-1]
            sample = 0.4e-3 + 0.6 * applied
            tasks[phase].observe(int(sample > trips[phase]), sample, edge)
            if search.done:
                return search
            _, value = tasks[phase].setting(edge + trim.UI + trim.LEAD)
            if value is not None:
                history.append((edge + trim.UI + trim.LEAD, value))
    raise AssertionError("joint search did not end")


@pytest.mark.parametrize("trips", [{"even": 1.9e-3, "odd": -0.7e-3}, {"even": -0.7e-3, "odd": 1.9e-3}])
def test_joint_search_finds_both_trips(trips):
    search = joint_run(trips)
    for phase, slicer in search.slicers.items():
        offset, width = search.offset(slicer)
        assert width <= 0.5e-3
        assert offset == pytest.approx(trips[phase] - 0.4e-3, abs=0.25e-3)


def test_joint_search_counts_only_settled_edges():
    plan = trim.InputPlan()
    for phase in trim.PHASES:
        plan.zero_samples[phase] += [0.0, 0.0]
    search = trim.InputSearch({"even": "e0", "odd": "o0"}, plan, 2e-3, 0.5e-3)
    search.at_read(1e-9)
    search.record("even", 1, 5e-3, 1.5e-9)
    assert search.searches["even"].observations == []
    search.record("even", 1, 5e-3, 2.2e-9)
    assert search.searches["even"].observations == [(5e-3, 1)]
    assert search.at_read(2.3e-9) is None


def test_small_steps_count_sooner_than_large_ones():
    plan = trim.InputPlan(gain=0.5)
    for phase in trim.PHASES:
        plan.zero_samples[phase] += [0.0, 0.0]
    search = trim.InputSearch({"even": "e0", "odd": "o0"}, plan, 2e-3, 1e-3, {"o0": 0.2e-3})
    search.at_read(0.0)
    assert all(one.centre_tried for one in search.searches.values())
    search.record("even", 1, 1e-3, 1.2e-9)
    search.record("odd", 1, 1e-3, 1.9e-9)
    step = search.at_read(2.0e-9) - search.previous[0]
    search.record("even", 1, 1e-3, 2.6e-9)
    assert abs(step) * plan.gain > 0.5e-3
    assert "even" not in search.seen
    search.value = search.previous[0] + 0.4e-3
    search.record("even", 1, 1e-3, 2.6e-9)
    assert "even" in search.seen


# decisions against the bits sent

def test_sampled_bits_of_even_edges():
    edges = 3e-9 + 0.4e-9 + 2 * trim.UI * np.arange(5)
    assert trim.sampled_bits(edges, 3e-9, 0.4e-9).tolist() == [0, 2, 4, 6, 8]
    with pytest.raises(trim.BenchError):
        trim.sampled_bits(edges + 0.3 * trim.UI, 3e-9, 0.4e-9)


def even_decisions(lag, flips=()):
    sent = measure.prbs7(300)
    index = np.arange(16, 16 + 254, 2) + lag
    decisions = sent[index - lag].copy()
    for n in flips:
        decisions[n] ^= 1
    return sent, index, decisions


def test_compare_finds_lag_and_counts_errors():
    sent, index, decisions = even_decisions(2, flips=(5, 60, 100))
    lag, errors, compared = trim.compare_decisions(decisions, index, sent, 16, 254, range(-4, 5))
    assert (lag, errors, compared) == (2, 3, 127)


def test_compare_counts_unresolved_decisions_as_errors():
    sent, index, decisions = even_decisions(0)
    decisions[7] = -1
    assert trim.compare_decisions(decisions, index, sent, 16, 254, range(-4, 5)) == (0, 1, 127)


def test_compare_rejects_inverted_and_garbled_decisions():
    sent, index, decisions = even_decisions(0)
    with pytest.raises(trim.BenchError):
        trim.compare_decisions(1 - decisions, index, sent, 16, 254, range(-4, 5))
    garbled = decisions.copy()
    garbled[3] = 2
    with pytest.raises(trim.BenchError):
        trim.compare_decisions(garbled, index, sent, 16, 254, range(-4, 5))
    with pytest.raises(trim.BenchError):
        trim.compare_decisions(decisions[:-1], index, sent, 16, 254, range(-4, 5))
    with pytest.raises(trim.BenchError):
        trim.compare_decisions(decisions, index, sent, 16, 400, range(-4, 5))


def test_longest_run_end():
    assert trim.longest_run_end([0, 1, 1, 0, 0, 0, 1]) == 5
    bits = measure.prbs7(127)
    end = trim.longest_run_end(bits)
    assert bits[end - 6:end + 1].tolist() == [1] * 7
    with pytest.raises(trim.BenchError):
        trim.longest_run_end([])


# h1_init from the logic package

@pytest.mark.parametrize("text, value", [
    ("localparam int unsigned H1_INIT_DEFAULT = 8;", 8),
    ("localparam logic [6:0] H1_INIT_DEFAULT = 7'd12;", 12),
    ("localparam H1_INIT_DEFAULT = 'h1F, OTHER = 3;", 31),
    ("// localparam int H1_INIT_DEFAULT = 40;\nlocalparam int H1_INIT_DEFAULT = 7'b000_0101;", 5),
])
def test_h1_init_is_read(tmp_path, text, value):
    path = tmp_path / "rx_pkg.sv"
    path.write_text(f"package rx_pkg;\n  {text}\nendpackage\n")
    assert trim.read_h1_init(path) == value


@pytest.mark.parametrize("text", [
    "localparam int H1_INIT = 8;",
    "localparam int H1_INIT_DEFAULT = eight;",
    "localparam int H1_INIT_DEFAULT = 64;",
    "localparam int H1_INIT_DEFAULT = 8;\nlocalparam int H1_INIT_DEFAULT = 9;",
])
def test_h1_init_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "rx_pkg.sv"
    path.write_text(f"package rx_pkg;\n  {text}\nendpackage\n")
    with pytest.raises(trim.BenchError):
        trim.read_h1_init(path)


def test_h1_init_without_package_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.read_h1_init(tmp_path / "rx_pkg.sv")


def test_code_bits_are_twos_complement():
    assert trim.code_bits(-1) == [1] * 7
    assert trim.code_bits(5) == [0, 0, 0, 0, 1, 0, 1]
    assert trim.code_bits(-64) == [1, 0, 0, 0, 0, 0, 0]
    with pytest.raises(trim.BenchError):
        trim.code_bits(64)


# ngspice output read through the pipe

def test_error_lines_are_caught():
    assert trim.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small; time = 7.4e-09")
    assert trim.ERROR_LINE.search("Error: no such vector v(q_x)")
    assert trim.ERROR_LINE.search(" meas tran input_p find v(ctp) at=1e-07 failed!")
    assert not trim.ERROR_LINE.search("Warning: redefinition of .subckt diodevdd_2kv, ignored")
    assert not trim.ERROR_LINE.search("Warning: singular matrix:  check node n.xinstage.xrl2.nr1#i1")
    assert not trim.ERROR_LINE.search("input_p             =  8.172865e-01")
    match = trim.VALUE_LINE.match("input_p             =  8.172865e-01")
    assert match.group(1) == "input_p" and float(match.group(2)) == pytest.approx(0.8172865)


def test_slicer_bank_holds_the_shift_off_and_gives_the_dacs_no_range():
    lines = trim.slicer_bank_lines({"e0": 0, "o1": 5})
    assert "xctle isp isn ctp ctn cm ib_ctle shift_on shift1 shift0 vdd 0 rx_ctle" in lines
    assert {"rshift_on 0 shift_on 1k", "rshift1 0 shift1 1k", "rshift0 0 shift0 1k"} <= set(lines)
    dacs = [line.split() for line in lines if line.startswith("xdac_")]
    assert [fields[0] for fields in dacs] == ["xdac_e0", "xdac_o1"]
    assert all(len(fields) == 16 and fields[5:7] == ["ib_dac", f"dac_{fields[0][5:]}_6"] for fields in dacs)
    assert not any("range" in line for line in lines)
