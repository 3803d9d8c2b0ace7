"""What every command bench shares: its error, how it prints a figure, its CPU time, and how it
reads an ngspice wrdata file (written with wr_singlescale and wr_vecnames)."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np


class BenchError(RuntimeError):
    pass


def environment(*names):
    """The named variables that signoff sets for a command bench; an unset one stops the bench."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("unset: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def figure(name, value, digits=6):
    """Print one figure as signoff reads it; a missing or non-finite value stops the bench."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    if float(value).is_integer() and abs(value) < 1e9:
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def cpu_seconds():
    """CPU time of the bench's finished child processes (its ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_columns(path):
    """Names and rows of a wrdata file; an empty, garbled or non-finite file stops the bench."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"no output {path.name}")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            rows = np.loadtxt(stream, ndmin=2)
        except ValueError as failure:
            raise BenchError(f"garbled output {path.name}: {failure}") from None
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise BenchError(f"garbled output {path.name}")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"NaN in {path.name}")
    return names, rows


def columns(data, *wanted):
    """The named columns of read_columns' result, by name in any case; a missing one stops the bench."""
    names, rows = data
    lower = [name.lower() for name in names]
    picked = []
    for name in wanted:
        if name.lower() not in lower:
            raise BenchError(f"vector {name} missing")
        picked.append(rows[:, lower.index(name.lower())])
    return picked


def run_ngspice(work, deck, log, out):
    """ngspice -b on deck in folder work, its log in log and its console in out.

    Returns the exit code and the CPU seconds of that process alone, which stay right when other
    decks run beside it.
    """
    with open(work / out, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck, "-o", log], cwd=work,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def side_by_side(*calls):
    """Run each (function, arguments...) in its own thread, so that their ngspice runs overlap.

    Returns the results in the order given; the first failure, in that order, is raised.
    """
    if not calls:
        return []
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        return [future.result() for future in futures]
