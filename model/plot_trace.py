#!/usr/bin/env python3
"""Plot a training trace of rx_train: the four DAC codes against time.

usage: python3 model/plot_trace.py TRACE PNG
"""

import sys
from pathlib import Path

import numpy as np

CYCLE_US = 0.005
COLUMNS = ("cycle", "state", "e0", "e1", "o0", "o1", "shift", "sel_force", "sel_value")
# shift column: 0 with the training shift off, 1 + shift[1:0] with it on
SHIFT_STATES = 5
SIZE_INCHES = (4, 3)
DPI = 72


class TraceError(ValueError):
    pass


def read_trace(path):
    """Columns of a trace file as a dict of integer arrays, with the time in microseconds."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path} is missing")
    if not any(line.split() and not line.lstrip().startswith("#") for line in path.read_text().splitlines()):
        raise TraceError(f"{path} holds no rows")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise TraceError(f"{path} is not numeric: {error}") from error
    if data.size == 0 or data.shape[1] != len(COLUMNS):
        raise TraceError(f"{path} has shape {data.shape}, {len(COLUMNS)} columns expected")
    if not np.all(np.isfinite(data)) or not np.all(data == np.round(data)):
        raise TraceError(f"{path} holds values that are not integers")
    trace = {name: data[:, i].astype(int) for i, name in enumerate(COLUMNS)}
    if np.any(np.diff(trace["cycle"]) <= 0):
        raise TraceError(f"{path} has cycles that do not increase")
    for name in ("e0", "e1", "o0", "o1"):
        if np.any(trace[name] < -64) or np.any(trace[name] > 63):
            raise TraceError(f"{path} has a code of {name} outside -64 .. 63")
    if np.any(trace["shift"] < 0) or np.any(trace["shift"] >= SHIFT_STATES):
        raise TraceError(f"{path} has a shift state outside 0 .. {SHIFT_STATES - 1}")
    for name in ("sel_force", "sel_value"):
        if not np.all((trace[name] == 0) | (trace[name] == 1)):
            raise TraceError(f"{path} has {name} other than 0 and 1")
    trace["time_us"] = trace["cycle"] * CYCLE_US
    return trace


def plot(trace_path, png_path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read_trace(trace_path)
    time = trace["time_us"]
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)

    # the training shift marks the shift selection and the level codes of adaptation
    shifted = trace["shift"] > 0
    for start, stop in zip(*_spans(shifted)):
        end = time[stop] if stop < time.size else time[-1]
        axes.axvspan(time[start], end, color="0.9", linewidth=0)
    for name, colour in zip(("e0", "e1", "o0", "o1"), ("C0", "C1", "C2", "C3")):
        axes.step(time, trace[name], where="post", color=colour, linewidth=1, label=name)

    axes.set_xlabel("time from reset release (µs)", fontsize=7)
    axes.set_ylabel("code (shaded: training shift on)", fontsize=7)
    axes.set_ylim(-66, 65)
    axes.tick_params(labelsize=6)
    axes.legend(fontsize=6, ncol=4, loc="lower right")
    if title:
        axes.set_title(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path, dpi=DPI)
    plt.close(figure)
    return Path(png_path)


def _spans(mask):
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return np.where(edges == 1)[0], np.where(edges == -1)[0]


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: plot_trace.py TRACE PNG [TITLE]", file=sys.stderr)
        return 2
    title = sys.argv[3] if len(sys.argv) == 4 else "rx_logic training on the model"
    try:
        plot(sys.argv[1], sys.argv[2], title=title)
    except TraceError as error:
        print(f"plot_trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
