#!/usr/bin/env python3
"""Wall time of each bench run of a sign-off run, slowest first.

usage: python3 tools/slowest.py BUILD_FOLDER [COUNT]
"""

import sys
from pathlib import Path


def run_times(folder):
    """(seconds, bench, run) for every run folder under folder/spec/BENCH/RUN.

    A run lasts from its oldest file to its newest one.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder under {folder}")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            stamps = [f.stat().st_mtime for f in run.rglob("*") if f.is_file()]
            if stamps:
                rows.append((max(stamps) - min(stamps), bench.name, run.name))
    if not rows:
        raise FileNotFoundError(f"no bench runs under {spec}")
    return sorted(rows, reverse=True)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1])
        return 2
    count = int(argv[2]) if len(argv) == 3 else 10
    for seconds, bench, run in run_times(argv[1])[:count]:
        print(f"{seconds:8.0f} s  {bench} {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
