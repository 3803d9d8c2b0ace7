import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import dac_seeds  # noqa: E402

CASE = ROOT / "tests" / "cases" / "dac_seeds" / "command.log"
PAIRS = ((-33, -32), (31, 32))


def log_text(seed, steps, span=105.0, again=0, cpu=2000.0):
    """A command.log as the dac bench prints it with RX_DAC_CARRIES=1; steps is {(slicer, low): mV}."""
    lines = [f"seed {'' if seed is None else seed}"]
    for slicer in ("even", "odd"):
        for low, high in PAIRS:
            lines.append(f"{slicer} step {low:4d} to {high:4d} {steps[(slicer, low)]:7.3f} mV")
    worst = max(steps, key=lambda key: abs(steps[key]))
    lines += [f"largest step {abs(steps[worst]):.3f} mV, {worst[0]} slicer, {worst[1]} to {worst[1] + 1}",
              f"carry_step_mv = {abs(steps[worst]):g}", "carry_step_from = 31", f"carry_span_mv = {span:g}",
              f"carry_searched_again = {again}", "ramp_retries = 0", f"cpu_s = {cpu:g}"]
    return "\n".join(lines) + "\n"


def write_run(root, name, text):
    folder = root / "spec" / "dac" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def steps(even_low, even_high, odd_low, odd_high):
    return {("even", -33): even_low, ("even", 31): even_high, ("odd", -33): odd_low, ("odd", 31): odd_high}


def make_folder(root, worst_seed=2, worst=3.2):
    write_run(root, "tt", log_text(None, steps(1.7, 1.75, 1.72, 1.74)))
    for seed in (1, 2, 3):
        value = worst if seed == worst_seed else 2.1
        write_run(root, f"tt_sample_{seed}", log_text(seed, steps(1.5, value, 1.9, 1.6), span=104.0 + seed))


def test_reads_the_bench_log_of_a_real_run():
    run = dac_seeds.read_run(CASE)
    assert run["seed"] is None or run["seed"] >= 1
    assert len(run["steps"]) == 16
    assert {key[1:] for key in run["steps"]} == {(-64, -63), (-49, -48), (-33, -32), (-17, -16), (15, 16),
                                                  (31, 32), (47, 48), (62, 63)}
    assert run["figures"]["carry_step_mv"] == pytest.approx(max(abs(v) for v in run["steps"].values()), abs=0.002)


def test_summary_finds_the_worst_step_in_either_slicer(tmp_path):
    make_folder(tmp_path, worst_seed=2, worst=3.2)
    plain, runs = dac_seeds.read_folder(tmp_path, 3)
    assert plain["seed"] is None and [run["seed"] for run in runs] == [1, 2, 3]
    lines, figures = dac_seeds.summarise(plain, runs, 3.0)
    assert figures["step_mv"] == pytest.approx(3.2)
    assert figures["steps_over_limit"] == 1
    assert figures["span_min_mv"] == pytest.approx(105.0)
    assert "seed 2, even slicer, 31 to 32" in lines[-3]
    assert lines[-1] == "span: smallest 105.0 mV, mean 106.0 mV, sigma 1.00 mV"
    odd = tmp_path / "odd"
    write_run(odd, "tt", log_text(None, steps(1.7, 1.75, 1.72, 1.74)))
    for seed in (1, 2):
        write_run(odd, f"tt_sample_{seed}", log_text(seed, steps(1.5, 2.0, -3.4 if seed == 1 else 1.8, 1.6)))
    lines, figures = dac_seeds.summarise(*dac_seeds.read_folder(odd, 2), 3.0)
    assert figures["step_mv"] == pytest.approx(3.4)
    assert "seed 1, odd slicer, -33 to -32" in lines[-3]


def test_summary_spread_of_a_pair(tmp_path):
    make_folder(tmp_path, worst_seed=1, worst=2.4)
    lines, _ = dac_seeds.summarise(*dac_seeds.read_folder(tmp_path, 3), 3.0)
    row = next(line for line in lines if line.startswith("  31 to 32"))
    mean, sigma, largest, nominal = (float(field) for field in row.split()[3:7])
    values = [2.4, 1.6, 2.1, 1.6, 2.1, 1.6]
    assert mean == pytest.approx(sum(values) / 6, abs=1e-3)
    assert sigma == pytest.approx(0.3464, abs=1e-3)
    assert (largest, nominal) == (2.4, 1.75)


def test_missing_sample_or_seed_fails(tmp_path):
    make_folder(tmp_path)
    with pytest.raises(dac_seeds.SummaryError):
        dac_seeds.read_folder(tmp_path, 4)
    shutil.rmtree(tmp_path / "spec" / "dac" / "tt_sample_2")
    write_run(tmp_path, "tt_sample_2", log_text(1, steps(1.5, 2.0, 1.9, 1.6)))
    with pytest.raises(dac_seeds.SummaryError):
        dac_seeds.read_folder(tmp_path, 3)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("seed 1\n", ""),
    lambda text: text.replace("cpu_s = 2000\n", ""),
    lambda text: text.replace("odd step  -33 to  -32", "odd step  -33 to  -31"),
    lambda text: text.replace("odd step   31 to   32   1.600 mV\n", ""),
    lambda text: text.replace("carry_step_mv = 3.2", "carry_step_mv = 1.6"),
    lambda text: text.replace("carry_span_mv = 105", "carry_span_mv = nan"),
])
def test_garbled_log_fails(tmp_path, change):
    text = log_text(1, steps(1.5, 3.2, 1.9, 1.6))
    assert change(text) != text
    path = tmp_path / "command.log"
    path.write_text(change(text))
    with pytest.raises(dac_seeds.SummaryError):
        dac_seeds.read_run(path)


def test_plain_run_with_a_seed_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "spec" / "dac" / "tt" / "command.log").write_text(log_text(7, steps(1.7, 1.75, 1.72, 1.74)))
    with pytest.raises(dac_seeds.SummaryError):
        dac_seeds.read_folder(tmp_path, 3)


def test_main_fails_without_runs(tmp_path, capsys):
    assert dac_seeds.main(["dac_seeds.py", str(tmp_path), "20"]) == 1
    assert "no dac runs" in capsys.readouterr().err
