#!/usr/bin/env python3
"""Block runs, link budget and transistor lane of the receive slice.

usage: python3 benches/rx_bench.py model|lane
"""

import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import link_budget, measure, trip  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
DATA_EDGE = 50e-12 / 0.6
CLOCK_EDGE = 50e-12
SAMPLES_PER_UI = 16
SPAN_UI = 1024
NOISE = 1.0e-3
JITTER_UI = 0.02
# shorter lanes are for bring-up only
COUNTED = int(os.environ.get("RX_LANE_BITS", "254"))
LATENCY_BITS = 28
TABLE_CODES = [-64, -56, -48, -40, -32, -24, -16, -8, 0, 8, 16, 24, 32, 40, 48, 56, 63]
PHASE_BRANCHES = [("even", 0, "e0"), ("even", 1, "e1"), ("odd", 0, "o0"), ("odd", 1, "o1")]


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    if float(value).is_integer() and abs(value) < 1e9:
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


class Setup:
    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_CM"]
        missing = [n for n in names if not os.environ.get(n)]
        if missing:
            raise BenchError("unset: " + " ".join(missing))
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

    def deck(self, title, body):
        lines = [title] + [f".include {p}" for p in self.includes] + [body, ".end", ""]
        return "\n".join(lines)

    def run(self, name, text, outputs):
        path = self.work / f"{name}.sp"
        path.write_text(text)
        log = self.work / f"{name}.log"
        for output in outputs:
            (self.work / output).unlink(missing_ok=True)
        before = cpu_seconds()
        with open(self.work / f"{name}.out", "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=self.work,
                                    stdout=stream, stderr=subprocess.STDOUT)
        with open(self.work / "cpu.txt", "a") as stream:
            stream.write(f"{name} {cpu_seconds() - before:.1f}\n")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {name}, see {log}")
        text = log.read_text(errors="replace") if log.exists() else ""
        for bad in ("Timestep too small", "aborted", "singular matrix", "no convergence"):
            if bad.lower() in text.lower():
                raise BenchError(f"ngspice reports '{bad}' in {log}")
        return [read_columns(self.work / o) for o in outputs]


def read_columns(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"no output {path.name}")
    with open(path) as stream:
        names = stream.readline().split()
        rows = np.loadtxt(stream, ndmin=2)
    if rows.size == 0 or rows.shape[1] != len(names):
        raise BenchError(f"garbled output {path.name}")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"NaN in {path.name}")
    return names, rows


def columns(data, *wanted):
    names, rows = data
    lower = [n.lower() for n in names]
    picked = []
    for name in wanted:
        if name.lower() not in lower:
            raise BenchError(f"vector {name} missing")
        picked.append(rows[:, lower.index(name.lower())])
    return picked


# sources and the slice instance

def code_bits(code):
    if not -64 <= code <= 63:
        raise BenchError(f"code {code} out of range")
    value = code & 0x7F
    return [(value >> b) & 1 for b in range(6, -1, -1)]


def static_lines(codes, rst_high=True, cal_short=0):
    lines = ["vsup vdd 0 {vdd}", "vlogic vhi 0 {vdd}"]
    for suffix in ("e0", "e1", "o0", "o1"):
        for bit, level in zip(range(6, -1, -1), code_bits(codes[suffix])):
            node = "vhi" if level else "0"
            lines.append(f"rcode_{suffix}_{bit} {node} dac_{suffix}_{bit} 1k")
    lines += ["rrange 0 dac_range 1k", "rforce 0 sel_force 1k", "rvalue 0 sel_value 1k",
              f"rcal {'vhi' if cal_short else '0'} cal_short 1k"]
    if rst_high:
        lines.append("rrst vhi rst_n 1k")
    for n in range(8):
        lines.append(f"cload_d{n} d{n} 0 10f")
    lines.append("cload_clk200 clk200 0 10f")
    return lines


def slice_instance():
    codes = " ".join(f"dac_{s}_{b}" for s in ("e0", "e1", "o0", "o1") for b in range(6, -1, -1))
    return ("xslice padp padn ck0 ck180 rst_n " + codes +
            " dac_range sel_force sel_value cal_short d7 d6 d5 d4 d3 d2 d1 d0 clk200 vdd 0 rx_slice")


def far_end_lines(cm):
    return [f"vcmref cmref 0 {cm}", "rdata dsrc data 50",
            "xfar txp txn data cmref far_end", "xchannel txp txn padp padn channel"]


# front end response and dc levels

def front_end(setup):
    step = 1.0 / (SPAN_UI * UI)
    points = SPAN_UI * SAMPLES_PER_UI // 2
    zero = {s: 0 for s in ("e0", "e1", "o0", "o1")}
    body = "\n".join(far_end_lines(setup.cm) + static_lines(zero) + [
        "vdata dsrc 0 dc 1 ac 1",
        "vck0 cks 0 0", "rck0 cks ck0 50",
        "vck180 ckh 0 {vdd}", "rck180 ckh ck180 50",
        slice_instance(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames",
        "op",
        "wrdata op_high.txt v(xslice.ctp) v(xslice.ctn) v(xslice.cm) v(padp) v(padn)",
        "alter vdata dc=-1",
        "op",
        "wrdata op_low.txt v(xslice.ctp) v(xslice.ctn) v(xslice.cm) v(padp) v(padn)",
        "alter vdata dc=0",
        "ac lin 1 1 1",
        "let dre = real(v(xslice.ctp) - v(xslice.ctn))",
        "wrdata dc.txt dre",
        f"ac lin {points} {step:.9g} {step * points:.9g}",
        "let hre = real(v(xslice.ctp) - v(xslice.ctn))",
        "let him = imag(v(xslice.ctp) - v(xslice.ctn))",
        "let pre = real(v(padp) - v(padn))",
        "let pim = imag(v(padp) - v(padn))",
        "wrdata ac.txt hre him pre pim",
        ".endc"])
    high, low, dc, ac = setup.run("front_end", setup.deck("front end response", body),
                                  ["op_high.txt", "op_low.txt", "dc.txt", "ac.txt"])
    ctp_h, ctn_h = columns(high, "v(xslice.ctp)", "v(xslice.ctn)")
    ctp_l, ctn_l = columns(low, "v(xslice.ctp)", "v(xslice.ctn)")
    freq, hre, him = columns(ac, "frequency", "hre", "him")
    if freq.size != points or not np.allclose(freq, step * np.arange(1, points + 1), rtol=1e-6):
        raise BenchError("ac grid differs from the one asked for")
    high_level = float(ctp_h[0] - ctn_h[0])
    low_level = float(ctp_l[0] - ctn_l[0])
    (dc_gain,) = columns(dc, "dre")
    return dict(freq=freq, response=hre + 1j * him, dc=float(dc_gain[0]), high=high_level, low=low_level,
                offset=0.5 * (high_level + low_level),
                output_cm=float(0.25 * (ctp_h[0] + ctn_h[0] + ctp_l[0] + ctn_l[0])))


# dac table by a slow ramp while clocking

def trip_groups(setup, name, slots, windows, clocks, cm):
    """Four slicers with their dacs on one bias and one clock buffer per group, as in the slice.

    slots: list of (code, coarse); windows: list of (low, high) ramp of v(inp) - v(inn).
    Returns the trip point of every slot.
    """
    while len(slots) % 4:
        slots.append(slots[-1])
        windows.append(windows[-1])
    start = 2 * PERIOD
    stop = start + clocks * PERIOD
    lines = ["vsup vdd 0 {vdd}", "vlogic vhi 0 {vdd}", f"vcmref cmsrc 0 {cm:.6g}",
             f"vck0 cks 0 pulse(0 {{vdd}} {PERIOD / 4:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
             f"{UI - CLOCK_EDGE:.6g} {PERIOD:.6g})",
             f"vck180 ckh 0 pulse(0 {{vdd}} {PERIOD / 4 + UI:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
             f"{UI - CLOCK_EDGE:.6g} {PERIOD:.6g})"]
    saves = []
    for group in range(len(slots) // 4):
        g = f"g{group}"
        lines += [f"xbias_{g} ibi_{g} ibc_{g} ibd_{g} vdd 0 rx_bias",
                  f"rli_{g} ibi_{g} 0 8k", f"rlc_{g} ibc_{g} 0 8k",
                  f"rck0_{g} cks ck0_{g} 50", f"rck180_{g} ckh ck180_{g} 50",
                  f"xclk_{g} ck0_{g} ck180_{g} cks0_{g} cks180_{g} ckd0_{g} ckd180_{g} vdd 0 rx_clkbuf",
                  f"cd0_{g} ckd0_{g} 0 30f", f"cd180_{g} ckd180_{g} 0 30f",
                  f"rcm_{g} cmsrc cm_{g} 1k"]
        for slot in range(4):
            index = 4 * group + slot
            code, coarse = slots[index]
            low, high = windows[index]
            s = f"s{index}"
            clock = f"cks0_{g}" if slot < 2 else f"cks180_{g}"
            ramp_p = f"pwl(0 {cm + low / 2:.6g} {start:.6g} {cm + low / 2:.6g} {stop:.6g} {cm + high / 2:.6g})"
            ramp_n = f"pwl(0 {cm - low / 2:.6g} {start:.6g} {cm - low / 2:.6g} {stop:.6g} {cm - high / 2:.6g})"
            bits = " ".join(f"c{b}_{s}" for b in range(6, -1, -1))
            lines += [f"vinp_{s} rp_{s} 0 {ramp_p}", f"vinn_{s} rn_{s} 0 {ramp_n}",
                      f"rinp_{s} rp_{s} inp_{s} 300", f"rinn_{s} rn_{s} inn_{s} 300",
                      f"xsa_{s} inp_{s} inn_{s} {clock} op_{s} on_{s} ip_{s} in_{s} vdd 0 rx_sa",
                      f"xdac_{s} ip_{s} in_{s} {clock} cm_{g} ibd_{g} range_{s} {bits} vdd 0 rx_dac",
                      f"xsr_{s} op_{s} on_{s} q_{s} vdd 0 rx_sr",
                      f"rrange_{s} {'vhi' if coarse else '0'} range_{s} 1k"]
            for bit, level in zip(range(6, -1, -1), code_bits(code)):
                lines.append(f"rc{bit}_{s} {'vhi' if level else '0'} c{bit}_{s} 1k")
            saves += [f"v(op_{s})", f"v(on_{s})", f"v(inp_{s})", f"v(inn_{s})", f"v({clock})"]
    wanted = list(dict.fromkeys(saves))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(wanted)}",
              f"tran 100p {stop + 2 * PERIOD:.6g}",
              f"wrdata {name}.txt {' '.join(wanted)}", ".endc"]
    (data,) = setup.run(name, setup.deck(f"dac trip points {name}", "\n".join(lines)),
                        [f"{name}.txt"])
    trips = []
    for index in range(len(slots)):
        s = f"s{index}"
        group, slot = divmod(index, 4)
        clock = f"cks0_g{group}" if slot < 2 else f"cks180_g{group}"
        time, outp, outn, inp, inn, clk = columns(data, "time", f"v(op_{s})", f"v(on_{s})",
                                                  f"v(inp_{s})", f"v(inn_{s})", f"v({clock})")
        edges, inputs, bits = trip.sampled_decisions(time, clk, outp, outn, inp - inn)
        keep = (edges > start) & (edges < stop)
        try:
            trips.append(trip.trip_point(inputs[keep], bits[keep])[0])
        except trip.TripError:
            trips.append(None)
    return trips


def dac_table(setup, cm):
    rough_slots = [(-64, False), (0, False), (63, False), (63, True)]
    rough_windows = [(-0.30, 0.30), (-0.30, 0.30), (-0.30, 0.30), (-0.10, 0.90)]
    rough = trip_groups(setup, "dac_rough", rough_slots, rough_windows, 64, cm)
    if None in rough:
        raise BenchError("a dac end code trips outside the rough ramp")
    fine_neg = (rough[1] - rough[0]) / 64
    fine_pos = (rough[2] - rough[1]) / 63
    coarse_slope = (rough[3] - rough[1]) / 63
    slots, windows = [], []
    for coarse in (False, True):
        for code in TABLE_CODES:
            slope = coarse_slope if coarse else (fine_pos if code >= 0 else fine_neg)
            centre = rough[1] + slope * code
            half = (0.015 + 0.10 * abs(slope * code)) if coarse else (0.007 + 0.05 * abs(slope * code))
            slots.append((code, coarse))
            windows.append((centre - half, centre + half))
    trips = trip_groups(setup, "dac_table", list(slots), list(windows), 24, cm)

    # codes that fall outside their narrow ramp get one more run on a ramp four times wider
    missed = [n for n in range(len(slots)) if trips[n] is None]
    if missed:
        wide = [((a + b) / 2 - 2 * (b - a), (a + b) / 2 + 2 * (b - a)) for a, b in (windows[n] for n in missed)]
        again = trip_groups(setup, "dac_retry", [slots[n] for n in missed], wide, 64, cm)
        for n, value in zip(missed, again):
            if value is None:
                raise BenchError(f"dac code {slots[n][0]} trips outside its ramp")
            trips[n] = value
    count = len(TABLE_CODES)
    return np.array(TABLE_CODES), np.array(trips[:count]), np.array(trips[count:2 * count])


def code_for(codes, trips, target):
    every = np.arange(-64, 64)
    table = np.interp(every, codes, trips)
    if np.any(np.diff(trips) <= 0):
        raise BenchError("dac table is not monotonic")
    if target < table[0] or target > table[-1]:
        raise BenchError(f"threshold {target * 1e3:.1f} mV beyond the dac span")
    return int(every[np.argmin(abs(table - target))])


# clock buffer delay

def clock_delay(setup):
    zero = {s: 0 for s in ("e0", "e1", "o0", "o1")}
    stop = 6 * PERIOD
    body = "\n".join(far_end_lines(setup.cm) + static_lines(zero) + [
        "vdata dsrc 0 dc 1",
        clock_source("vck0", "cksrc0", 0.5 * PERIOD), "rck0 cksrc0 ck0 50",
        clock_source("vck180", "cksrc180", 0.5 * PERIOD + UI), "rck180 cksrc180 ck180 50",
        slice_instance(),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(cksrc0) v(cksrc180) v(xslice.cks0) v(xslice.cks180)",
        f"tran 20p {stop:.6g} 0 20p",
        "wrdata clock.txt v(cksrc0) v(cksrc180) v(xslice.cks0) v(xslice.cks180)",
        ".endc"])
    (data,) = setup.run("clock", setup.deck("clock buffer delay", body), ["clock.txt"])
    time, ck0, ck180, cks0, cks180 = columns(data, "time", "v(cksrc0)", "v(cksrc180)",
                                             "v(xslice.cks0)", "v(xslice.cks180)")
    delays = []
    for pin, out in ((ck0, cks0), (ck180, cks180)):
        a = measure.crossings(time, pin, setup.vdd / 2, True)
        b = measure.crossings(time, out, setup.vdd / 2, True)
        a = a[a > 3 * PERIOD]
        b = b[b > a[0]]
        count = min(a.size, b.size)
        if count < 2:
            raise BenchError("clock buffer does not toggle")
        delays.append(float(np.mean(b[:count] - a[:count])))
    if not all(0 < d < UI for d in delays):
        raise BenchError("clock buffer delay out of range")
    return delays


def clock_source(name, node, first):
    return (f"{name} {node} 0 pulse(0 {{vdd}} {first - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.6g} "
            f"{CLOCK_EDGE:.6g} {UI - CLOCK_EDGE:.6g} {PERIOD:.6g})")


# model and link budget

def channel_loss():
    path = ROOT / "model/channel.py"
    spec = importlib.util.spec_from_file_location("channel", path)
    if spec is None or not path.is_file():
        raise BenchError("model/channel.py missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return float(module.loss_db(800e6))


def thresholds_of(codes, table_codes, table_trips):
    result = {}
    for phase, branch, suffix in PHASE_BRANCHES:
        result.setdefault(phase, [0.0, 0.0])[branch] = float(np.interp(codes[suffix], table_codes, table_trips))
    return {k: tuple(v) for k, v in result.items()}


def run_model(setup):
    figure("channel_loss_db", channel_loss())
    front = front_end(setup)
    table_codes, fine, coarse = dac_table(setup, front["output_cm"])
    offset = float(np.interp(0, table_codes, fine))
    delays = clock_delay(setup)

    time, pulse = link_budget.pulse_response(front["freq"], front["response"], UI, DATA_EDGE,
                                             SAMPLES_PER_UI, dc=front["dc"])
    sample_time = link_budget.best_phase(time, pulse, UI)
    values = link_budget.cursors(time, pulse, sample_time, UI)
    h1 = values[1]
    codes = {}
    for phase, branch, suffix in PHASE_BRANCHES:
        codes[suffix] = code_for(table_codes, fine, front["offset"] + (h1 if branch else -h1))
    thresholds = thresholds_of(codes, table_codes, fine)

    bits = measure.prbs7(preamble_bits(time, pulse) + COUNTED + LATENCY_BITS)
    first = preamble_bits(time, pulse)
    eye_model, _ = link_budget.model_eye(time, pulse, bits, first, COUNTED, sample_time, UI,
                                         thresholds, 0, front["offset"])
    worst = -np.inf
    for side in (-0.25, 0.25):
        for phase in ("even", "odd"):
            worst = max(worst, link_budget.log10_ber(time, pulse, sample_time + side * UI, UI,
                                                     thresholds[phase], NOISE, JITTER_UI, front["offset"]))
    centre = max(link_budget.log10_ber(time, pulse, sample_time, UI, thresholds[p], NOISE, JITTER_UI,
                                       front["offset"]) for p in ("even", "odd"))
    residual = sum(abs(v) for k, v in values.items() if k not in (0, 1))

    figure("noise_mv_rms", NOISE * 1e3)
    figure("jitter_ui_rms", JITTER_UI)
    figure("main_mv", values[0] * 1e3)
    figure("h1_mv", h1 * 1e3)
    figure("residual_isi_mv", residual * 1e3)
    figure("front_offset_mv", front["offset"] * 1e3)
    figure("long_run_mv", 0.5 * (front["high"] - front["low"]) * 1e3)
    figure("ctle_cm_v", front["output_cm"])
    figure("sample_ps", (sample_time % UI) * 1e12)
    figure("eye_model_mv", eye_model * 1e3)
    figure("log10_ber_centre", centre)
    figure("log10_ber", worst)
    figure("slicer_offset_mv", offset * 1e3)
    figure("dac_fine_step_mv", (fine[-1] - fine[0]) / (table_codes[-1] - table_codes[0]) * 1e3)
    figure("dac_coarse_step_mv", (coarse[-1] - coarse[0]) / (table_codes[-1] - table_codes[0]) * 1e3)
    figure("clkbuf_ps", delays[0] * 1e12)
    for suffix in ("e0", "e1", "o0", "o1"):
        figure(f"code_{suffix}", codes[suffix])
    return dict(time=time, pulse=pulse, sample_time=sample_time, codes=codes, thresholds=thresholds,
                eye_model=eye_model, delay=delays[0], offset=front["offset"], first=first,
                table=(table_codes, fine))


def preamble_bits(time, pulse):
    """Bits from the start of the pulse response until it stays under 1% of its peak, even."""
    peak = np.max(abs(pulse))
    tail = np.nonzero(abs(pulse) > 0.01 * peak)[0]
    length = int(math.ceil(time[tail[-1]] / UI)) + 2
    return max(32, length + length % 2)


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


def run_lane(setup, model):
    start = 2e-9
    release = 1e-9
    first = model["first"]
    total = first + COUNTED + LATENCY_BITS
    bits = measure.prbs7(total)
    sample_time = model["sample_time"]
    edge = start + sample_time - model["delay"]
    edge -= math.floor((edge - 0.3e-9) / PERIOD) * PERIOD
    stop = start + total * UI

    saves = ["v(xslice.ctp)", "v(xslice.ctn)", "v(xslice.cks0)", "v(xslice.cks180)",
             "v(xslice.ckd0)", "v(xslice.ckd180)", "v(xslice.mux_e)", "v(xslice.mux_o)",
             "v(clk200)"] + [f"v(d{n})" for n in range(8)] + ["i(vsup)"]
    body = "\n".join(far_end_lines(setup.cm) + static_lines(model["codes"], rst_high=False) + [
        data_source(bits, start),
        clock_source("vck0", "cksrc0", edge), "rck0 cksrc0 ck0 50",
        clock_source("vck180", "cksrc180", edge + UI), "rck180 cksrc180 ck180 50",
        f"vrst rstsrc 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {{vdd}})", "rrst rstsrc rst_n 1k",
        slice_instance(),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran 20p {stop:.6g} 0 20p",
        "wrdata lane.txt " + " ".join(saves), ".endc"])
    before = cpu_seconds()
    (data,) = setup.run("lane", setup.deck("receive lane prbs7", body), ["lane.txt"])
    lane_cpu = cpu_seconds() - before

    time, ctp, ctn, cks0, cks180, ckd0, ckd180, mux_e, mux_o, clk200, supply = columns(
        data, "time", "v(xslice.ctp)", "v(xslice.ctn)", "v(xslice.cks0)", "v(xslice.cks180)",
        "v(xslice.ckd0)", "v(xslice.ckd180)", "v(xslice.mux_e)", "v(xslice.mux_o)", "v(clk200)", "i(vsup)")
    outputs = columns(data, *[f"v(d{n})" for n in range(8)])
    level = setup.vdd / 2
    signal = ctp - ctn

    # eye at each slicer's sampling instant
    instants, index, phases = [], [], []
    for phase, clock, parity in (("even", cks0, 0), ("odd", cks180, 1)):
        edges = measure.crossings(time, clock, level, True)
        position = (edges - start - sample_time) / UI
        nearest = np.round(position).astype(int)
        keep = (nearest >= first) & (nearest < first + COUNTED)
        if np.any(abs(position[keep] - nearest[keep]) > 0.2) or np.any(nearest[keep] % 2 != parity):
            raise BenchError(f"{phase} slicer clock is off its bits")
        instants.append(edges[keep])
        index.append(nearest[keep])
        phases += [phase] * int(keep.sum())
    instants = np.concatenate(instants)
    index = np.concatenate(index)
    if index.size != COUNTED:
        raise BenchError(f"{index.size} sampling instants over {COUNTED} counted bits")
    samples = measure.sample(time, signal, instants)
    eye, eyes = measure.eye_height(samples, bits[index], bits[index - 1], np.array(phases),
                                   model["thresholds"])

    # bits read at each rising edge of clk200
    reads = measure.crossings(time, clk200, level, True)
    reads = reads[reads > release + 2 * PERIOD]
    if reads.size < 4:
        raise BenchError("clk200 does not run")
    words = [measure.sample(time, wave, reads) > level for wave in outputs]
    received = np.array(words, dtype=int).T.reshape(-1)
    base = int(math.floor(7 - (reads[0] - start - sample_time) / UI))
    lag, errors = measure.align(received, bits, first, COUNTED, range(base, base + LATENCY_BITS + 8))

    window = (start + first * UI, start + (first + COUNTED) * UI)
    energy = measure.energy_per_bit(time, -supply, window[0], window[1], setup.vdd, COUNTED)
    margin = min(measure.setup_margin(time, mux_e, ckd180, level, *window, PERIOD),
                 measure.setup_margin(time, mux_o, ckd0, level, *window, PERIOD))
    hold = min(measure.hold_margin(time, mux_e, ckd180, level, *window, PERIOD),
               measure.hold_margin(time, mux_o, ckd0, level, *window, PERIOD))

    figure("errors", errors)
    figure("bits", COUNTED)
    figure("sim_bits", total)
    figure("eye_mv", eye * 1e3)
    for (phase, branch), value in sorted(eyes.items()):
        figure(f"eye_{phase}{branch}_mv", value * 1e3)
    figure("agreement_pct", abs(model["eye_model"] - eye) / abs(eye) * 100)
    figure("energy_pj", energy * 1e12)
    figure("retime_margin_ps", margin * 1e12)
    figure("retime_hold_ps", hold * 1e12)
    figure("latency_bits", lag)
    figure("lane_cpu_s", lane_cpu)
    eye_plot(setup, time, signal, instants, model["thresholds"], np.array(phases))


def eye_plot(setup, time, signal, instants, thresholds, phases):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(4.0, 3.0), dpi=72)
    grid = np.linspace(-UI, UI, 81)
    for t in instants:
        axes.plot(grid * 1e12, np.interp(t + grid, time, signal) * 1e3, color="tab:blue",
                  linewidth=0.4, alpha=0.3)
    colours = {"even": "tab:red", "odd": "tab:green"}
    for phase, (low, high) in thresholds.items():
        for value in (low, high):
            axes.plot([-60, 60], [value * 1e3] * 2, color=colours[phase], linewidth=1.2)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("v(ctp, ctn) (mV)")
    axes.set_title(f"slicer input, {setup.corner}", fontsize=9)
    figure_.tight_layout()
    target = setup.work / f"lane_eye_{setup.corner}.png"
    figure_.savefig(target)
    plt.close(figure_)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        print("usage: rx_bench.py model|lane")
        return 2
    setup = Setup()
    model = run_model(setup)
    if sys.argv[1] == "lane":
        run_lane(setup, model)
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, link_budget.BudgetError, trip.TripError) as failure:
        # the caller reads these words on stdout as a crash of the bench itself
        text = re.sub(r"(?i)error|fatal", "fault", str(failure))
        print(f"bench stopped: {text}")
        sys.exit(1)
