#!/usr/bin/env python3
"""Steps at the DAC's carries over the mismatch samples of one run of the dac bench with
RX_DAC_CARRIES=1, from each run's command.log.

usage: python3 tools/dac_seeds.py RUN_FOLDER SAMPLES [LIMIT_MV]
"""

import re
import statistics
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
STEP = re.compile(rf"^(even|odd) step +(-?\d+) to +(-?\d+) +({NUMBER}) mV$", re.M)
SEED = re.compile(r"^seed (\S*)$", re.M)
FIGURES = ("carry_step_mv", "carry_span_mv", "carry_searched_again", "ramp_retries", "cpu_s")


class SummaryError(ValueError):
    pass


def read_run(path):
    """Seed, steps {(slicer, low, high): volts in mV} and figures of one command.log."""
    text = Path(path).read_text()
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise SummaryError(f"{path}: {len(seeds)} seed lines")
    seed = int(seeds[0]) if seeds[0].isdigit() else None
    steps = {}
    for slicer, low, high, value in STEP.findall(text):
        key = (slicer, int(low), int(high))
        if key in steps or int(high) != int(low) + 1:
            raise SummaryError(f"{path}: step {low} to {high} of the {slicer} slicer is repeated or not adjacent")
        steps[key] = float(value)
    if len(steps) < 2:
        raise SummaryError(f"{path}: no steps")
    pairs = {key[1:] for key in steps}
    if {(slicer, *pair) for slicer in ("even", "odd") for pair in pairs} != set(steps):
        raise SummaryError(f"{path}: the two slicers list different steps")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ({NUMBER})$", text, re.M)
        if len(found) != 1:
            raise SummaryError(f"{path}: figure {name} found {len(found)} times")
        figures[name] = float(found[0])
    worst = max(steps, key=lambda key: abs(steps[key]))
    if abs(abs(steps[worst]) - figures["carry_step_mv"]) > 0.002:
        raise SummaryError(f"{path}: carry_step_mv {figures['carry_step_mv']} is not the largest listed step "
                           f"{abs(steps[worst])}")
    return {"seed": seed, "steps": steps, "figures": figures}


def read_folder(folder, samples, corner="tt"):
    """The plain run and the samples of one corner under folder/spec/dac."""
    base = Path(folder) / "spec" / "dac"
    if not base.is_dir():
        raise SummaryError(f"no dac runs under {folder}")
    plain = None
    runs = []
    for run in sorted(base.iterdir()):
        if not (run.is_dir() and (run.name == corner or run.name.startswith(f"{corner}_sample_"))):
            continue
        log = run / "command.log"
        if not log.is_file():
            raise SummaryError(f"{run.name} has no command.log")
        found = read_run(log)
        found["name"] = run.name
        if run.name == corner:
            if found["seed"] is not None:
                raise SummaryError(f"the plain run {run.name} has seed {found['seed']}")
            plain = found
        elif found["seed"] is None:
            raise SummaryError(f"{run.name} has no seed")
        else:
            runs.append(found)
    seeds = sorted(run["seed"] for run in runs)
    if len(runs) != samples or len(set(seeds)) != samples:
        raise SummaryError(f"{len(runs)} samples with {len(set(seeds))} seeds, expected {samples}")
    if plain is not None and set(plain["steps"]) != set(runs[0]["steps"]):
        raise SummaryError("the plain run lists other steps than the samples")
    if any(set(run["steps"]) != set(runs[0]["steps"]) for run in runs):
        raise SummaryError("the samples list different steps")
    return plain, sorted(runs, key=lambda run: run["seed"])


def summarise(plain, runs, limit):
    """Lines of the summary and its figures."""
    lines = [f"{'run':<16}{'seed':>6}{'largest step':>14}  {'where':<18}{'span':>10}{'again':>7}{'cpu':>8}"]
    for run in ([plain] if plain else []) + runs:
        slicer, low, high = max(run["steps"], key=lambda key: abs(run["steps"][key]))
        figures = run["figures"]
        seed = "none" if run["seed"] is None else str(run["seed"])
        lines.append(f"{run['name']:<16}{seed:>6}{figures['carry_step_mv']:>11.3f} mV  "
                     f"{slicer:<5}{low:>4} to {high:<4}{figures['carry_span_mv']:>8.1f} mV"
                     f"{int(figures['carry_searched_again']):>7}{figures['cpu_s']:>7.0f} s")
    lines.append("")
    lines.append(f"{'step':<14}{'mean':>9}{'sigma':>9}{'largest':>10}{'nominal':>10}   (mV, samples of both slicers)")
    for low, high in sorted({key[1:] for key in runs[0]["steps"]}):
        values = [run["steps"][(slicer, low, high)] for run in runs for slicer in ("even", "odd")]
        nominal = max(plain["steps"][(slicer, low, high)] for slicer in ("even", "odd")) if plain else float("nan")
        lines.append(f"{low:>4} to {high:<6}{statistics.mean(values):>9.3f}{statistics.stdev(values):>9.3f}"
                     f"{max(values, key=abs):>10.3f}{nominal:>10.3f}")
    every = [(abs(value), run["seed"], *key) for run in runs for key, value in run["steps"].items()]
    worst = max(every)
    over = sum(1 for item in every if item[0] > limit)
    worsts = [run["figures"]["carry_step_mv"] for run in runs]
    lines.append("")
    lines.append(f"largest step of {len(runs)} seeds: {worst[0]:.3f} mV (seed {worst[1]}, {worst[2]} slicer, "
                 f"{worst[3]} to {worst[4]}); {over} of {len(every)} steps above {limit:g} mV")
    lines.append(f"largest step of each seed: mean {statistics.mean(worsts):.3f} mV, "
                 f"sigma {statistics.stdev(worsts):.3f} mV")
    spans = [run["figures"]["carry_span_mv"] for run in runs]
    lines.append(f"span: smallest {min(spans):.1f} mV, mean {statistics.mean(spans):.1f} mV, "
                 f"sigma {statistics.stdev(spans):.2f} mV")
    figures = {"seeds": len(runs), "step_mv": worst[0], "steps_over_limit": over,
               "span_min_mv": min(spans),
               "searched_again": sum(run["figures"]["carry_searched_again"] for run in runs),
               "cpu_s": sum(run["figures"]["cpu_s"] for run in runs)}
    return lines, figures


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        plain, runs = read_folder(argv[1], int(argv[2]))
        lines, figures = summarise(plain, runs, float(argv[3]) if len(argv) == 4 else 3.0)
    except (SummaryError, OSError, ValueError) as error:
        print(f"dac_seeds: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"dac_seeds_{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
