#!/usr/bin/env python3
"""Block runs, trained model and transistor lane of the receive slice.

usage: python3 benches/rx_bench.py model|lane
"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import link_budget, measure, params, trip  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_io  # noqa: E402
from bench_io import BenchError, columns, cpu_seconds, figure, read_columns  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
DATA_EDGE = 50e-12 / 0.6
CLOCK_EDGE = 50e-12
SPAN_UI = 1024
AC_SAMPLES_PER_UI = 8
SAMPLES_PER_UI = 32
PULSE_UI = 160
NOISE = 1.0e-3
JITTER_UI = 0.02
SEED = 1
# shorter lanes are for bring-up only
COUNTED = int(os.environ.get("RX_LANE_BITS", "254"))
LATENCY_BITS = 28
TABLE_CODES = list(params.TABLE_CODES)
SLICERS = ("e0", "e1", "o0", "o1")
HARNESS = ROOT / "build/model/rx_train"
PLOT_TRACE = ROOT / "model/plot_trace.py"

# trip search, one decision a clock
DECISIONS = 10
FIRST_STEP = 0.10
UPDATE_START = 0.66e-9
UPDATE_STOP = 1.12e-9
STATE_CAP = 1e-12

# aperture, input steps on two slicers against the clock at their pins
APERTURE_STEP = 4e-3
APERTURE_FULL = -150e-12
APERTURE_DELAYS = ([-60e-12, -30e-12, 0.0, 20e-12, 40e-12, 60e-12, 100e-12],
                   [-45e-12, -15e-12, 10e-12, 30e-12, 50e-12, 75e-12, 130e-12])
APERTURE_EDGE = 30e-12
STEP_END = 0.5e-9
NOMINAL_DELAY = 80e-12
# the latch regenerates through 40 mV within about 60 ps at ff, and the 10 to 18 ps steps that the
# tables' deck takes there moved single shares by up to 0.1 (0.88 for a step 49 ps ahead at ff,
# 100 C and 1.0 V), so the aperture slicers run in a deck of their own on a 10 ps step
APERTURE_TIME_STEP = 10e-12
APERTURE_RETRY_STEP = 7e-12

# kickback, the slice held at a long run of ones
KICK_SAMPLES = 8
KICK_LEAD = 50e-12

# training shift of the ctle
SHIFT_SETTINGS = 4
SHIFT_PORTS = ("shift_on", "shift1", "shift0")

# solver settings
# gear integration, because the trapezoidal rule stopped at ss with a time step too small in an
# sr latch whose slicer sat near its trip at the end of a search
SLICER_OPTIONS = ".options klu method=gear"
SLICER_STEP = 100e-12
SLICER_RETRY_STEP = 70e-12
LANE_OPTIONS = ".options klu"
LANE_STEP = 20e-12
# under klu the operating point of the whole slice took 25 s at ss against 5 s on the default solver
KICK_OPTIONS = ""


def extra_offsets():
    """Recorded-run option RX_EXTRA_OFFSET_MV=e0,e1,o0,o1 (mV), added to the model's slicers."""
    text = os.environ.get("RX_EXTRA_OFFSET_MV", "").strip()
    if not text:
        return {s: 0.0 for s in SLICERS}
    fields = text.split(",")
    try:
        values = [float(f) * 1e-3 for f in fields]
    except ValueError as error:
        raise BenchError(f"RX_EXTRA_OFFSET_MV={text} is not four numbers") from error
    if len(values) != 4 or not all(np.isfinite(values)):
        raise BenchError(f"RX_EXTRA_OFFSET_MV={text} is not four numbers")
    return dict(zip(SLICERS, values))


class Setup:
    def __init__(self):
        bench_io.environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                             "SIGNOFF_VDD", "SIGNOFF_CM")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cm = float(os.environ["SIGNOFF_CM"])
        self.includes = [self.header, self.netlist, ROOT / "cir/rx_slice.sp",
                         ROOT / "model/channel.sp", ROOT / "model/far_end.sp"]
        for path in self.includes:
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / "cpu.txt").unlink(missing_ok=True)
        self.lock = threading.Lock()
        self.retries = 0

    def deck(self, title, body):
        lines = [title] + [f".include {p}" for p in self.includes] + [body, ".end", ""]
        return "\n".join(lines)

    def run(self, name, text, outputs):
        path = self.work / f"{name}.sp"
        path.write_text(text)
        log = self.work / f"{name}.log"
        for output in outputs:
            (self.work / output).unlink(missing_ok=True)
        returncode, seconds = bench_io.run_ngspice(self.work, path.name, log.name, f"{name}.out")
        self.note_cpu(name, seconds)
        bench_io.check_run(self.work, name, log.name, returncode)
        return [read_columns(self.work / o) for o in outputs]

    def count_retry(self):
        with self.lock:
            self.retries += 1

    def note_cpu(self, name, seconds):
        with self.lock, open(self.work / "cpu.txt", "a") as stream:
            stream.write(f"{name} {seconds:.1f}\n")


# sources and the slice instance

def code_bits(code):
    if not -64 <= code <= 63:
        raise BenchError(f"code {code} out of range")
    value = code & 0x7F
    return [(value >> b) & 1 for b in range(6, -1, -1)]


def static_lines(codes, rst_high=True, shift_select=None):
    """Supplies and static inputs of the slice; the training shift is off unless shift_select
    names a node whose value picks the setting (see shift_sources)."""
    lines = ["vsup vdd 0 {vdd}", "vlogic vhi 0 {vdd}"]
    for suffix in SLICERS:
        for bit, level in zip(range(6, -1, -1), code_bits(codes[suffix])):
            node = "vhi" if level else "0"
            lines.append(f"rcode_{suffix}_{bit} {node} dac_{suffix}_{bit} 1k")
    if shift_select is None:
        lines += [f"r{port} 0 {port} 1k" for port in SHIFT_PORTS]
    else:
        lines += shift_sources(shift_select)
    lines += ["rforce 0 sel_force 1k", "rvalue 0 sel_value 1k",
              "vcal calsrc 0 0", "rcal calsrc cal_short 1k"]
    if rst_high:
        lines.append("rrst vhi rst_n 1k")
    for n in range(8):
        lines.append(f"cload_d{n} d{n} 0 10f")
    lines.append("cload_clk200 clk200 0 10f")
    return lines


def shift_sources(select):
    """Logic levels of shift_on, shift1 and shift0 from v(select): 0 is off, 1 + k is setting k on.

    The levels are steps of v(select), so a dc sweep of it over whole numbers walks the settings.
    """
    on = f"v({select}) > 0.5"
    high = f"v({select}) > 2.5"
    low = f"(v({select}) > 1.5 && v({select}) < 2.5) || v({select}) > 3.5"
    lines = []
    for port, test in zip(SHIFT_PORTS, (on, high, low)):
        lines += [f"b{port} {port}_src 0 v = ({test}) ? {{vdd}} : 0", f"r{port} {port}_src {port} 1k"]
    return lines


def slice_instance():
    codes = " ".join(f"dac_{s}_{b}" for s in SLICERS for b in range(6, -1, -1))
    return ("xslice padp padn ck0 ck180 rst_n " + codes + " " + " ".join(SHIFT_PORTS) +
            " sel_force sel_value cal_short d7 d6 d5 d4 d3 d2 d1 d0 clk200 vdd 0 rx_slice")


def far_end_lines(cm):
    return [f"vcmref cmref 0 {cm}", "rdata dsrc data 50",
            "xfar txp txn data cmref far_end", "xchannel txp txn padp padn channel"]


def clock_source(name, node, first):
    return (f"{name} {node} 0 pulse(0 {{vdd}} {first - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.6g} "
            f"{CLOCK_EDGE:.6g} {UI - CLOCK_EDGE:.6g} {PERIOD:.6g})")


# front end response, dc levels and the shorted termination

def front_end(setup):
    """Levels at the slicer input for a long 1 and a long 0, the ctle's training shift, and the
    small-signal response.

    Every op of the whole slice takes several seconds of gmin stepping, so the levels and the
    shift come from one dc sweep, which starts each point from the last: the shift setting
    (off, then 0 .. 3 on) inside the far end's data input (-1, 0, +1). The 1 Hz point that stands
    for DC rides at the head of the ac grid (the grid is shifted by 1 Hz, which no pulse response
    can see), and the shorted termination takes an ac point, not two ops.
    """
    step = 1.0 / (SPAN_UI * UI)
    points = SPAN_UI * AC_SAMPLES_PER_UI // 2
    zero = {s: 0 for s in SLICERS}
    probe = "v(select) v(dsrc) v(xslice.ctp) v(xslice.ctn)"
    body = "\n".join(far_end_lines(setup.cm) + static_lines(zero, shift_select="select") + [
        "vdata dsrc 0 dc 1 ac 1",
        "vselect select 0 0",
        "vck0 cks 0 0", "rck0 cks ck0 50",
        "vck180 ckh 0 {vdd}", "rck180 ckh ck180 50",
        slice_instance(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames",
        f"dc vselect 0 {SHIFT_SETTINGS} 1 vdata -1 1 1", f"wrdata levels.txt {probe}",
        "alter vdata dc=0",
        f"ac lin {points + 1} 1 {step * points + 1:.9g}",
        "let hre = real(v(xslice.ctp) - v(xslice.ctn))",
        "let him = imag(v(xslice.ctp) - v(xslice.ctn))",
        "wrdata ac.txt hre him",
        f"alter vcal dc={setup.vdd:g}",
        "ac lin 1 1 1",
        "let sre = real(v(xslice.ctp) - v(xslice.ctn))",
        "wrdata short.txt sre",
        ".endc"])
    levels, ac, short = setup.run("front_end", setup.deck("front end response", body),
                                  ["levels.txt", "ac.txt", "short.txt"])
    found = sweep_levels(levels)
    (high_level, high_cm), (low_level, low_cm) = found[(1, None)], found[(-1, None)]
    shift = shift_steps(found)
    freq, hre, him = columns(ac, "frequency", "hre", "him")
    if freq.size != points + 1 or not np.allclose(freq, 1 + step * np.arange(points + 1), rtol=1e-6):
        raise BenchError("ac grid differs from the one asked for")
    if high_level <= low_level or hre[0] <= 0:
        raise BenchError("the front end inverts or passes no signal")
    (shorted,) = columns(short, "sre")
    return dict(freq=freq[1:] - 1.0, response=hre[1:] + 1j * him[1:], dc=float(hre[0]), high=high_level,
                low=low_level, offset=0.5 * (high_level + low_level), output_cm=0.5 * (high_cm + low_cm),
                short_ratio=abs(float(shorted[0])) / float(hre[0]), **shift)


def sweep_levels(data):
    """Differential level and common mode at the ctle output for each point of the front end's dc
    sweep, keyed (data input, shift setting), the setting None when the shift is off."""
    select, drive, ctp, ctn = columns(data, "v(select)", "v(dsrc)", "v(xslice.ctp)", "v(xslice.ctn)")
    found = {}
    for s, d, p, n in zip(select, drive, ctp, ctn):
        setting, level = round(float(s)), round(float(d))
        if abs(s - setting) > 1e-6 or abs(d - level) > 1e-6:
            raise BenchError(f"front end sweep holds a point off its grid ({s:g}, {d:g})")
        key = (level, None if setting == 0 else setting - 1)
        if key in found:
            raise BenchError(f"front end sweep holds the point {key} twice")
        found[key] = (float(p - n), float(0.5 * (p + n)))
    wanted = [(level, setting) for level in (-1, 0, 1) for setting in (None,) + tuple(range(SHIFT_SETTINGS))]
    missing = [key for key in wanted if key not in found]
    if missing or len(found) != len(wanted):
        raise BenchError(f"front end sweep lacks the points {missing}" if missing else
                         "front end sweep holds points off its grid")
    return found


def shift_steps(found):
    """Training shift of each setting from the sweep: Lambda, the fall of outp - outn when shift_on
    rises, and the move of the output common mode, both at a zero input and at a long 1."""
    result = {}
    for name, level in (("shift", 0), ("shift_long", 1)):
        off_level, off_cm = found[(level, None)]
        result[f"{name}_lambda"] = np.array([off_level - found[(level, k)][0] for k in range(SHIFT_SETTINGS)])
        result[f"{name}_cm"] = np.array([found[(level, k)][1] - off_cm for k in range(SHIFT_SETTINGS)])
    return result


# slicer runs: dac tables by trip search, aperture, clock buffer delay

def search_schedule(name, node, first):
    """Halving update rate after each decision but the last, a raised cosine in time.

    Written as an expression of time rather than a pwl, so that it places no breakpoints:
    every pwl corner restarts the time step, and the run then spends most of its points there.
    """
    width = UPDATE_STOP - UPDATE_START
    start = first + UPDATE_START
    end = first + (DECISIONS - 2) * PERIOD + UPDATE_STOP
    cycle = f"floor((time - {start:.6g}) / {PERIOD:.6g})"
    phase = f"(time - {start:.6g} - {PERIOD:.6g} * {cycle})"
    window = f"({phase} < {width:.6g} ? 0.5 - 0.5 * cos({2 * math.pi / width:.9g} * {phase}) : 0)"
    return (f"{name} {node} 0 v = (time > {start:.6g} && time < {end:.6g}) ? "
            f"pow(2, -{cycle}) * {window} : 0")


def aperture_cycles(delays):
    """Step delay of each cycle: none in the first two (warm-up and base), then full, then delays."""
    cycles = [None, None, APERTURE_FULL] + list(delays)
    if len(cycles) != DECISIONS:
        raise BenchError("aperture cycles do not fill the search")
    return cycles


def step_source(name, node, first, cycles, nominal):
    """Input steps of a real edge, rising at each cycle's delay and falling after the decision."""
    scale = APERTURE_EDGE / 2.2
    terms = []
    for n, delay in enumerate(cycles):
        if delay is not None:
            edge = first + n * PERIOD + nominal
            terms.append(f"tanh((time - {edge + delay:.6g}) / {scale:.6g})"
                         f" - tanh((time - {edge + STEP_END:.6g}) / {2 * scale:.6g})")
    return f"{name} {node} 0 v = {APERTURE_STEP / 2:.6g} * ({' + '.join(terms)})"


def slicer_deck(setup, name, cm, groups, clocks, odd_clock, step=SLICER_STEP, retry_step=SLICER_RETRY_STEP):
    """Slicers with their dacs, each group on its own bias and clock buffer as in the slice.

    A table slot searches its trip with one decision a clock, its input driven from a state
    capacitor that a current steps up or down after each decision. An aperture slot holds code 0
    and takes an input step at a different delay each cycle. A load slot sees a fixed input.
    Without odd_clock, ck180 stays low, so that no odd edge cuts the time step of the run.
    """
    first = 0.5e-9
    stop = first + (clocks - 1) * PERIOD + (2 if odd_clock else 1) * UI + 0.15e-9
    half = setup.vdd / 2
    lines = ["vsup vdd 0 {vdd}", "vlogic vhi 0 {vdd}", f"vcmref cmsrc 0 {cm:.6g}",
             clock_source("vck0", "ck0src", first),
             clock_source("vck180", "ck180src", first + UI) if odd_clock else "vck180 ck180src 0 0",
             search_schedule("bsched0", "sched0", first)]
    if odd_clock:
        lines.append(search_schedule("bsched180", "sched180", first + UI))
    saves = ["v(ck0src)", "v(ck180src)"]
    index = 0
    for number, group in enumerate(groups):
        g = f"g{number}"
        lines += [f"xbias_{g} ibi_{g} ibc_{g} ibd_{g} vdd 0 rx_bias",
                  f"rli_{g} ibi_{g} 0 8k", f"rlc_{g} ibc_{g} 0 8k",
                  f"rck0_{g} ck0src ck0_{g} 50", f"rck180_{g} ck180src ck180_{g} 50",
                  f"xclk_{g} ck0_{g} ck180_{g} cks0_{g} cks180_{g} ckd0_{g} ckd180_{g} vdd 0 rx_clkbuf",
                  f"cd0_{g} ckd0_{g} 0 30f", f"cd180_{g} ckd180_{g} 0 30f",
                  f"rcm_{g} cmsrc cm_{g} 1k"]
        saves += [f"v(cks0_{g})", f"v(cks180_{g})"]
        for slot in group:
            s = f"s{index}"
            index += 1
            odd = slot["phase"] == "odd"
            clock = f"cks180_{g}" if odd else f"cks0_{g}"
            slot.update(name=s, clock=clock, first=first + (UI if odd else 0.0))
            bits = " ".join(f"c{b}_{s}" for b in range(6, -1, -1))
            if slot["kind"] == "table":
                gain = -STATE_CAP * FIRST_STEP / (0.5 * (UPDATE_STOP - UPDATE_START))
                sched = "sched180" if odd else "sched0"
                drive = f"v(st_{s})"
                source = 300
                lines += [f"cst_{s} st_{s} 0 {STATE_CAP:g}", f"rst_{s} st_{s} 0 1e12",
                          f"bst_{s} 0 st_{s} i = {gain:.6g} * v({sched}) * tanh(20 * (v(q_{s}) - {half:g}))"]
                saves += [f"v(op_{s})", f"v(on_{s})", f"v(inp_{s})", f"v(inn_{s})"]
            elif slot["kind"] == "aperture":
                slot["cycles"] = aperture_cycles(slot["delays"])
                lines.append(step_source(f"bstep_{s}", f"step_{s}", slot["first"], slot["cycles"],
                                         NOMINAL_DELAY))
                drive = f"v(step_{s})"
                source = 50
                saves += [f"v(xsa_{s}.latp)", f"v(xsa_{s}.latn)"]
            else:
                drive = "0.005"
                source = 300
            lines += [f"bip_{s} rp_{s} 0 v = {cm:.6g} + 0.5 * {drive}",
                      f"bin_{s} rn_{s} 0 v = {cm:.6g} - 0.5 * {drive}",
                      f"rinp_{s} rp_{s} inp_{s} {source}", f"rinn_{s} rn_{s} inn_{s} {source}",
                      f"xsa_{s} inp_{s} inn_{s} {clock} op_{s} on_{s} ip_{s} in_{s} vdd 0 rx_sa",
                      f"xdac_{s} ip_{s} in_{s} {clock} cm_{g} ibd_{g} {bits} vdd 0 rx_dac",
                      f"xsr_{s} op_{s} on_{s} q_{s} vdd 0 rx_sr"]
            for bit, level in zip(range(6, -1, -1), code_bits(slot["code"])):
                lines.append(f"rc{bit}_{s} {'vhi' if level else '0'} c{bit}_{s} 1k")
    def run(deck, step):
        control = [SLICER_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   f"save {' '.join(saves)}",
                   f"tran 10p {stop:.6g} 0 {step:.6g}",
                   f"wrdata {deck}.txt {' '.join(saves)}", ".endc"]
        (data,) = setup.run(deck, setup.deck(f"slicer runs {deck}", "\n".join(lines + control)), [f"{deck}.txt"])
        return data

    # a slicer left at its trip by the search can hold the solver on one point; the same deck on
    # another time grid gets past it (at ss and 0 C one of two decks did), once, and is counted
    return bench_io.rerun_on_stall(setup, run, name, step, retry_step)


def slicer_decks():
    """Name, groups and time steps of each slicer deck: the table in two halves, the aperture alone."""
    table = [dict(code=c, kind="table", phase="even") for c in TABLE_CODES]
    groups = [table[n:n + 2] for n in range(0, len(table), 2)]
    aperture = [dict(code=0, kind="aperture", phase="even", delays=d) for d in APERTURE_DELAYS]
    return [("slicers_0", groups[:len(groups) // 2], SLICER_STEP, SLICER_RETRY_STEP),
            ("slicers_1", groups[len(groups) // 2:], SLICER_STEP, SLICER_RETRY_STEP),
            ("aperture", [aperture], APERTURE_TIME_STEP, APERTURE_RETRY_STEP)]


def slicer_run(setup, cm):
    """DAC table and aperture, every slicer on the even phase, two a group."""
    # decks side by side, so that the block runs take less wall time where cores are free (the
    # faults, the tail of a sign-off run)
    decks = slicer_decks()
    found = bench_io.side_by_side(*[(slicer_deck, setup, name, cm, groups, DECISIONS, False, step, retry)
                                    for name, groups, step, retry in decks])
    slots = []
    for (_, groups, _, _), data in zip(decks, found):
        for group in groups:
            for slot in group:
                slot["data"] = data
                slots.append(slot)
    half = setup.vdd / 2

    # trip points
    trips = {}
    for slot in slots:
        if slot["kind"] != "table":
            continue
        s = slot["name"]
        data = slot["data"]
        time, clk, outp, outn, inp, inn = columns(data, "time", f"v({slot['clock']})", f"v(op_{s})",
                                                  f"v(on_{s})", f"v(inp_{s})", f"v(inn_{s})")
        edges, inputs, bits = trip.sampled_decisions(time, clk, outp, outn, inp - inn)
        if edges.size != DECISIONS:
            raise BenchError(f"slot {s} made {edges.size} decisions, {DECISIONS} expected")
        resolution = 4 * FIRST_STEP * 2.0 ** -(DECISIONS - 2)
        try:
            trips[slot["code"]] = trip.search_trip(inputs, bits, resolution)[0]
        except trip.TripError as error:
            raise BenchError(f"code {slot['code']}: {error}")
    fine = np.array([trips[c] for c in TABLE_CODES])
    if np.any(np.diff(fine) <= 0):
        raise BenchError("the dac table is not monotonic")

    # aperture against the clock crossing at the slicer
    delays, weights = [], []
    for slot in slots:
        if slot["kind"] != "aperture":
            continue
        s = slot["name"]
        time, clk, latp, latn = columns(slot["data"], "time", f"v({slot['clock']})", f"v(xsa_{s}.latp)",
                                        f"v(xsa_{s}.latn)")
        crossings = measure.crossings(time, clk, half, True)
        if crossings.size != DECISIONS:
            raise BenchError(f"aperture slot {s} saw {crossings.size} clock edges")
        share = trip.step_weights(time, latn - latp, crossings, base=1, full=2)
        for n, delay in enumerate(slot["cycles"]):
            if n >= 3:
                placed = slot["first"] + n * PERIOD + NOMINAL_DELAY + delay
                delays.append(placed - crossings[n])
                weights.append(share[n])
    start, stop = trip.aperture(delays, weights)
    return dict(codes=np.array(TABLE_CODES), fine=fine, aperture=(start, stop),
                aperture_points=(np.array(delays), np.array(weights)))


def clock_run(setup, cm):
    """Clock buffer delay of both phases, from the source to the slicer pins, four slicers as load."""
    groups = [[dict(code=0, kind="load", phase=p) for p in ("even", "even", "odd", "odd")]]
    data = slicer_deck(setup, "clock", cm, groups, 3, odd_clock=True)
    half = setup.vdd / 2
    delay = []
    for source, pin in (("v(ck0src)", "v(cks0_g0)"), ("v(ck180src)", "v(cks180_g0)")):
        time, a, b = columns(data, "time", source, pin)
        rising_source = measure.crossings(time, a, half, True)
        rising_pin = measure.crossings(time, b, half, True)
        count = min(rising_source.size, rising_pin.size)
        if count < 2:
            raise BenchError("clock buffer does not toggle")
        value = float(np.mean(rising_pin[:count] - rising_source[:count]))
        if not 0 < value < UI:
            raise BenchError("clock buffer delay out of range")
        delay.append(value)
    return delay


def clock_and_kick(setup, cm):
    """Clock buffer delays, then the kickback that the even delay places."""
    delays = clock_run(setup, cm)
    return delays, kick_run(setup, delays[0])


def kick_run(setup, delay):
    """Slicer input over each clock crossing, as a ratio to its value ahead of the edge.

    The whole slice runs with its codes at 0 and the far end's data input held at +1, clocked and
    stepped as in the lane. The first clock is warm-up, and the even and odd crossings of the
    second are used.
    """
    first = 0.1e-9
    step = UI / SAMPLES_PER_UI
    stop = first + PERIOD + UI + delay + KICK_SAMPLES * step + 30e-12
    zero = {s: 0 for s in SLICERS}
    saves = ["v(xslice.ctp)", "v(xslice.ctn)", "v(xslice.cks0)", "v(xslice.cks180)"]
    body = "\n".join(far_end_lines(setup.cm) + static_lines(zero) + [
        "vdata dsrc 0 dc 1",
        clock_source("vck0", "cksrc0", first), "rck0 cksrc0 ck0 50",
        clock_source("vck180", "cksrc180", first + UI), "rck180 cksrc180 ck180 50",
        slice_instance(), KICK_OPTIONS,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran {LANE_STEP:.6g} {stop:.6g} 0 {LANE_STEP:.6g}",
        "wrdata kickback.txt " + " ".join(saves), ".endc"])
    (data,) = setup.run("kickback", setup.deck("slicer kickback on a long run", body), ["kickback.txt"])
    time, ctp, ctn, cks0, cks180 = columns(data, "time", *saves)
    half = setup.vdd / 2
    edges = np.sort(np.concatenate((measure.crossings(time, cks0, half, True),
                                    measure.crossings(time, cks180, half, True))))
    edges = edges[(edges > first + PERIOD) & (edges + (KICK_SAMPLES - 1) * step < time[-1])]
    if edges.size != 2:
        raise BenchError(f"kickback run saw {edges.size} usable clock crossings")
    ratios, each = measure.kick_ratios(time, ctp - ctn, edges, step, KICK_SAMPLES, KICK_LEAD)
    spread = float(np.max(np.abs(each - ratios)))
    return ratios, spread, float(np.mean(np.interp(edges - KICK_LEAD, time, ctp - ctn)))


# model and link budget

def channel_module():
    path = ROOT / "model/channel.py"
    spec = importlib.util.spec_from_file_location("channel", path)
    if spec is None or not path.is_file():
        raise BenchError("model/channel.py missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def preamble_bits(time, pulse):
    """Bits from the start of the pulse response until it stays under 1% of its peak, even."""
    peak = np.max(abs(pulse))
    tail = np.nonzero(abs(pulse) > 0.01 * peak)[0]
    length = int(math.ceil(time[tail[-1]] / UI)) + 2
    return max(32, length + length % 2)


def run_harness(setup, values):
    path = setup.work / "params.txt"
    params.write(path, values)
    trace = setup.work / "trace.txt"
    eye = setup.work / "eye.txt"
    for stale in (trace, eye):
        stale.unlink(missing_ok=True)
    if not HARNESS.is_file():
        raise BenchError(f"training harness {HARNESS.relative_to(ROOT)} is missing (make -C tb train)")
    before = cpu_seconds()
    result = subprocess.run([str(HARNESS), f"+params={path}", f"+trace={trace}", f"+eye={eye}"],
                            cwd=setup.work, capture_output=True, text=True)
    setup.note_cpu("rx_train", cpu_seconds() - before)
    (setup.work / "train.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"training harness exited with {result.returncode}, see train.log")
    found = measure.read_figures(result.stdout)
    if not trace.is_file() or not eye.is_file():
        raise BenchError("training harness wrote no trace or no eye file")
    plot = setup.work / f"train_trace_{setup.corner}.png"
    if not PLOT_TRACE.is_file():
        raise BenchError("model/plot_trace.py is missing")
    title = f"rx_logic training on the model, {setup.corner}"
    drawn = subprocess.run([sys.executable, str(PLOT_TRACE), str(trace), str(plot), title], cwd=ROOT,
                           capture_output=True, text=True)
    if drawn.returncode != 0 or not plot.is_file():
        raise BenchError(f"plot_trace.py failed: {drawn.stderr.strip()[-200:]}")
    return found, measure.read_eye_file(eye)


def model_h1(found):
    """h1 of each phase from the model's own median samples on the levels (1, 1) and (1, 0), in
    volts and signed; a missing or garbled median stops the bench."""
    h1 = {}
    for phase in ("even", "odd"):
        try:
            levels = [measure.number(found, f"median_{phase}_{p}_mv") * 1e-3 for p in ("11", "10")]
        except measure.MeasureError as error:
            raise BenchError(f"training harness: {error}") from error
        h1[phase] = link_budget.h1_from_levels(*levels)
    return h1


def run_model(setup, offsets):
    channel = channel_module()
    figure("channel_loss_db", float(channel.loss_db(800e6)))
    front = front_end(setup)
    slicers, ((delay0, delay180), (kickback, kick_spread, kick_level)) = bench_io.side_by_side(
        (slicer_run, setup, front["output_cm"]), (clock_and_kick, setup, front["output_cm"]))
    figure("slicer_retries", setup.retries)
    table_codes = slicers["codes"]
    tables = {s: slicers["fine"] for s in SLICERS}
    start, stop = slicers["aperture"]

    # rx_instage compresses the lane's swing, which the ac response can't see, so the pulse is
    # scaled by the large-signal gain at the long-run level
    time, pulse = link_budget.pulse_response(front["freq"], front["response"], UI, DATA_EDGE,
                                             SAMPLES_PER_UI, dc=front["dc"], top=True)
    ratio = link_budget.large_signal_ratio(front["dc"], front["high"], front["low"])
    pulse = pulse * ratio

    # the eye centre is placed in the middle of the aperture
    centre = link_budget.best_phase(time, pulse, UI)
    sample_even = centre - 0.5 * (start + stop)
    sample_odd = sample_even + delay180 - delay0
    first = preamble_bits(time, pulse)
    length = PULSE_UI * SAMPLES_PER_UI
    if first > PULSE_UI:
        raise BenchError(f"pulse response longer than the {PULSE_UI} UI written to the model")

    # the idle request and the idle level each cross the channel's bulk delay
    idle_delay = 2 * channel.bulk_delay() + time[int(np.argmax(pulse))]
    values = dict(corner=setup.corner, ui=UI, samples_per_ui=SAMPLES_PER_UI, pulse=pulse[:length],
                  sample_even=sample_even, sample_odd=sample_odd, aperture_start=start,
                  aperture_stop=stop, kickback=kickback, front_offset=front["offset"], noise_rms=NOISE,
                  short_ratio=front["short_ratio"], idle_delay=idle_delay, cm=front["output_cm"],
                  table_codes=table_codes, shift_lambda=front["shift_lambda"], shift_cm=front["shift_cm"],
                  seed=SEED, eye_bits=(first, COUNTED))
    for s in SLICERS:
        values[f"fine_{s}"] = tables[s]
        values[f"extra_offset_{s}"] = offsets[s]
    found, rows = run_harness(setup, values)

    codes = {s: int(measure.number(found, f"code_{s}")) for s in SLICERS}
    trims = {s: int(measure.number(found, f"trim_{s}")) for s in SLICERS}
    samples = {"even": sample_even, "odd": sample_odd}
    h1_model = model_h1(found)
    error, _ = link_budget.h1_error(codes, trims, h1_model, table_codes, tables)
    thresholds = {}
    for phase, prefix in (("even", "e"), ("odd", "o")):
        thresholds[phase] = tuple(link_budget.trip_at(table_codes, tables[prefix + b], codes[prefix + b])
                                  + offsets[prefix + b] for b in "01")
    model_eye, _ = measure.eye_rows(rows["sent"], rows["selected_branch"], rows["threshold_v"],
                                    rows["y_min_v"], rows["y_max_v"], rows["phase"])
    if not np.array_equal(rows["bit"], np.arange(first, first + COUNTED)):
        raise BenchError("the eye file does not hold the lane's counted bits")

    centre_ber = -np.inf
    worst_ber = -np.inf
    for phase in ("even", "odd"):
        middle = samples[phase] + 0.5 * (start + stop)
        centre_ber = max(centre_ber, link_budget.log10_ber(time, pulse, middle, UI, thresholds[phase],
                                                           NOISE, JITTER_UI, front["offset"]))
        for side in (-0.25, 0.25):
            worst_ber = max(worst_ber, link_budget.log10_ber(time, pulse, middle + side * UI, UI,
                                                             thresholds[phase], NOISE, JITTER_UI,
                                                             front["offset"]))
    cursor = link_budget.cursors(time, pulse, centre, UI)
    residual = sum(abs(v) for k, v in cursor.items() if k not in (0, 1))

    figure("main_mv", cursor[0] * 1e3)
    figure("h1_mv", cursor[1] * 1e3)
    for phase in ("even", "odd"):
        figure(f"h1_model_mv_{phase}", h1_model[phase] * 1e3)
    figure("residual_isi_mv", residual * 1e3)
    figure("front_offset_mv", front["offset"] * 1e3)
    figure("long_run_mv", 0.5 * (front["high"] - front["low"]) * 1e3)
    figure("large_signal_ratio", ratio)
    figure("ctle_cm_v", front["output_cm"])
    figure("short_ratio", front["short_ratio"])
    figure("idle_delay_ns", idle_delay * 1e9)
    figure("clkbuf_ps", delay0 * 1e12)
    figure("sample_even_ps", sample_even * 1e12)
    figure("sample_odd_ps", sample_odd * 1e12)
    figure("aperture_start_ps", start * 1e12)
    figure("aperture_stop_ps", stop * 1e12)
    least, least_delay = measure.kick_depth(kickback, UI / SAMPLES_PER_UI, start, stop)
    figure("kick_ratio_least", least)
    figure("kick_least_ps", least_delay * 1e12)
    figure("kick_spread", kick_spread)
    figure("kick_level_mv", kick_level * 1e3)
    figure("slicer_offset_mv", float(np.interp(0, table_codes, slicers["fine"])) * 1e3)
    figure("dac_fine_step_mv", (slicers["fine"][-1] - slicers["fine"][0]) / 127 * 1e3)
    for k in range(SHIFT_SETTINGS):
        figure(f"shift_lambda_mv_{k}", front["shift_lambda"][k] * 1e3)
        figure(f"shift_cm_mv_{k}", front["shift_cm"][k] * 1e3)
        figure(f"shift_lambda_long_mv_{k}", front["shift_long_lambda"][k] * 1e3)
        figure(f"shift_cm_long_mv_{k}", front["shift_long_cm"][k] * 1e3)
    reserved = {"eye_mv", "errors", "bits", "cpu_s", "agreement_pct", "train_us", "trained"}
    for name, text in found.items():
        try:
            value = float(text)
        except ValueError:
            continue
        if name not in reserved and np.isfinite(value):
            figure(name, value)
    for name in ("train_us", "trained"):
        figure(name, measure.number(found, name))
    figure("h1_error_mv", error * 1e3)
    figure("noise_mv_rms", NOISE * 1e3)
    figure("jitter_ui_rms", JITTER_UI)
    figure("log10_ber_centre", centre_ber)
    figure("log10_ber", worst_ber)
    return dict(codes=codes, thresholds=thresholds, tables=tables, table_codes=table_codes,
                eye_model=model_eye, first=first, sample_even=sample_even, delay=delay0,
                aperture=(start, stop))


# transistor lane

def data_source(bits, start):
    # the line rests at its mid level until the first bit, so the slow dielectric tails of the
    # channel carry no long-run history into the counted bits
    points = [(0.0, 0.0), (start - DATA_EDGE / 4, 0.0), (start + DATA_EDGE / 4, 2.0 * bits[0] - 1.0)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            edge = start + n * UI
            points += [(edge - DATA_EDGE / 2, 2.0 * bits[n - 1] - 1.0),
                       (edge + DATA_EDGE / 2, 2.0 * bits[n] - 1.0)]
    text = " ".join(f"{t:.6g} {v:g}" for t, v in points)
    return f"vdata dsrc 0 pwl({text})"


def lane_deck(setup, model, bits, start, release, options, step, name):
    edge = start + model["sample_even"] - model["delay"]
    edge -= math.floor((edge - 0.3e-9) / PERIOD) * PERIOD
    stop = start + bits.size * UI
    saves = ["v(xslice.ctp)", "v(xslice.ctn)", "v(xslice.cks0)", "v(xslice.cks180)",
             "v(xslice.ckd0)", "v(xslice.ckd180)", "v(xslice.mux_e)", "v(xslice.mux_o)",
             "v(xslice.q_e0)", "v(xslice.q_e1)", "v(xslice.q_o0)", "v(xslice.q_o1)",
             "v(clk200)"] + [f"v(d{n})" for n in range(8)] + ["i(vsup)"]
    body = "\n".join(far_end_lines(setup.cm) + static_lines(model["codes"], rst_high=False) + [
        data_source(bits, start),
        clock_source("vck0", "cksrc0", edge), "rck0 cksrc0 ck0 50",
        clock_source("vck180", "cksrc180", edge + UI), "rck180 cksrc180 ck180 50",
        f"vrst rstsrc 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {{vdd}})", "rrst rstsrc rst_n 1k",
        slice_instance(), options,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {name}.txt " + " ".join(saves), ".endc"])
    return setup.deck("receive lane prbs7", body), saves


def run_lane(setup, model, options=LANE_OPTIONS, step=LANE_STEP, name="lane"):
    start = 2e-9
    release = 1e-9
    first = model["first"]
    total = first + COUNTED + LATENCY_BITS
    bits = measure.prbs7(total)
    text, saves = lane_deck(setup, model, bits, start, release, options, step, name)
    before = cpu_seconds()
    (data,) = setup.run(name, text, [f"{name}.txt"])
    lane_cpu = cpu_seconds() - before

    time, ctp, ctn, cks0, cks180, ckd0, ckd180, mux_e, mux_o, q_e0, q_e1, q_o0, q_o1, clk200, supply = \
        columns(data, *(["time"] + saves[:13] + ["i(vsup)"]))
    outputs = columns(data, *[f"v(d{n})" for n in range(8)])
    level = setup.vdd / 2
    signal = ctp - ctn
    start_window, stop_window = model["aperture"]

    # slicer instants, retiming edges and the select that each bit met
    rows = dict(sent=[], branch=[], threshold=[], low=[], high=[], phase=[], instant=[])
    select_errors = 0
    for phase, clock, retime, mux, latch0, latch1, select, parity in (
            ("even", cks0, ckd180, mux_e, q_e0, q_e1, mux_o, 0),
            ("odd", cks180, ckd0, mux_o, q_o0, q_o1, mux_e, 1)):
        edges = measure.crossings(time, clock, level, True)
        position = (edges - start - model["sample_even"]) / UI
        nearest = np.round(position).astype(int)
        keep = (nearest >= first) & (nearest < first + COUNTED)
        if np.any(abs(position[keep] - nearest[keep]) > 0.2) or np.any(nearest[keep] % 2 != parity):
            raise BenchError(f"{phase} slicer clock is off its bits")
        instants = edges[keep]
        retimes = measure.crossings(time, retime, level, True)
        following = np.searchsorted(retimes, instants)
        if np.any(following >= retimes.size):
            raise BenchError(f"{phase} bits have no retiming edge")
        at = retimes[following]
        if np.any(at - instants > PERIOD):
            raise BenchError(f"{phase} retiming edge more than a clock after its slicer")
        values = [measure.sample(time, wave, at) for wave in (mux, latch0, latch1, select)]
        branches, agree = measure.select_check(*values, level)
        select_errors += int(np.count_nonzero(~agree))
        lows, highs = measure.window_extremes(time, signal, instants, start_window, stop_window)
        rows["sent"] += bits[nearest[keep]].tolist()
        rows["branch"] += branches.tolist()
        rows["threshold"] += [model["thresholds"][phase][b] for b in branches]
        rows["low"] += lows.tolist()
        rows["high"] += highs.tolist()
        rows["phase"] += [phase] * int(keep.sum())
        rows["instant"] += instants.tolist()
    if len(rows["sent"]) != COUNTED:
        raise BenchError(f"{len(rows['sent'])} sampling instants over {COUNTED} counted bits")
    eye, eyes = measure.eye_rows(rows["sent"], rows["branch"], rows["threshold"], rows["low"],
                                 rows["high"], np.array(rows["phase"]))

    # bits read at each rising edge of clk200
    reads = measure.crossings(time, clk200, level, True)
    reads = reads[reads > release + 2 * PERIOD]
    if reads.size < 4:
        raise BenchError("clk200 does not run")
    words = [measure.sample(time, wave, reads) > level for wave in outputs]
    received = np.array(words, dtype=int).T.reshape(-1)
    base = int(math.floor(7 - (reads[0] - start - model["sample_even"]) / UI))
    lag, bit_errors = measure.align(received, bits, first, COUNTED, range(base, base + LATENCY_BITS + 8))

    window = (start + first * UI, start + (first + COUNTED) * UI)
    energy = measure.energy_per_bit(time, -supply, window[0], window[1], setup.vdd, COUNTED)
    margin = min(measure.setup_margin(time, mux_e, ckd180, level, *window, PERIOD),
                 measure.setup_margin(time, mux_o, ckd0, level, *window, PERIOD))
    hold = min(measure.hold_margin(time, mux_e, ckd180, level, *window, PERIOD),
               measure.hold_margin(time, mux_o, ckd0, level, *window, PERIOD))
    return dict(errors=bit_errors + select_errors, bit_errors=bit_errors, select_errors=select_errors,
                total=total, eye=eye, eyes=eyes, energy=energy, margin=margin, hold=hold, lag=lag,
                cpu=lane_cpu, time=time, signal=signal, instants=np.array(rows["instant"]),
                phases=np.array(rows["phase"]))


def report_lane(setup, model, lane):
    figure("errors", lane["errors"])
    figure("bit_errors", lane["bit_errors"])
    figure("select_errors", lane["select_errors"])
    figure("bits", COUNTED)
    figure("sim_bits", lane["total"])
    figure("eye_mv", lane["eye"] * 1e3)
    for (phase, branch), value in sorted(lane["eyes"].items()):
        figure(f"eye_{phase}{branch}_mv", value * 1e3)
    figure("eye_model_mv", model["eye_model"] * 1e3)
    figure("agreement_pct", measure.agreement_pct(model["eye_model"], lane["eye"]))
    figure("energy_pj", lane["energy"] * 1e12)
    figure("retime_margin_ps", lane["margin"] * 1e12)
    figure("retime_hold_ps", lane["hold"] * 1e12)
    figure("latency_bits", lane["lag"])
    figure("lane_cpu_s", lane["cpu"])
    figure("lane_cpu_s_per_bit", lane["cpu"] / lane["total"])
    eye_plot(setup, model, lane)


def eye_plot(setup, model, lane):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawing, axes = plt.subplots(figsize=(4.0, 3.0), dpi=72)
    grid = np.linspace(-UI, UI, 81)
    for t in lane["instants"]:
        axes.plot(grid * 1e12, np.interp(t + grid, lane["time"], lane["signal"]) * 1e3, color="tab:blue",
                  linewidth=0.4, alpha=0.3)
    start, stop = model["aperture"]
    axes.axvspan(start * 1e12, stop * 1e12, color="0.85", zorder=0)
    colours = {"even": "tab:red", "odd": "tab:green"}
    for phase, (low, high) in model["thresholds"].items():
        for value in (low, high):
            axes.plot([-60, 60], [value * 1e3] * 2, color=colours[phase], linewidth=1.2)
    axes.set_xlabel("time from slicer clock crossing (ps)")
    axes.set_ylabel("v(ctp, ctn) (mV)")
    axes.set_title(f"slicer input, {setup.corner}, rx_term and rx_instage extracted, other blocks schematic, "
                   f"{lane['total']} bits simulated", fontsize=7)
    drawing.tight_layout()
    drawing.savefig(setup.work / f"lane_eye_{setup.corner}.png")
    plt.close(drawing)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        print("usage: rx_bench.py model|lane")
        return 2
    offsets = extra_offsets()
    if sys.argv[1] == "lane" and any(offsets.values()):
        raise BenchError("RX_EXTRA_OFFSET_MV is a recorded-run option of the model bench alone")
    setup = Setup()
    model = run_model(setup, offsets)
    if sys.argv[1] == "model":
        figure("eye_mv", model["eye_model"] * 1e3)
    else:
        report_lane(setup, model, run_lane(setup, model))
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, link_budget.BudgetError, trip.TripError,
            params.ParamsError) as failure:
        # the caller reads these words on stdout as a crash of the bench itself
        text = re.sub(r"(?i)error|fatal", "fault", str(failure))
        print(f"bench stopped: {text}")
        sys.exit(1)
