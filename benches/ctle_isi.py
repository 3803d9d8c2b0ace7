#!/usr/bin/env python3
"""Pulse response at the slicer inputs through the channel and the front end, at one corner.

usage: python3 benches/ctle_isi.py PROCESS VDD TEMP [--passive typ|wcs|bcs] [--cm 0.6] [--ctle VARIANT.sp]
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import link_budget  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_io  # noqa: E402
# the ISI bench's own name for the shared bench error
from bench_io import BenchError as IsiError  # noqa: E402
from bench_io import cpu_seconds, figure  # noqa: E402

UI = 625e-12
DATA_EDGE = 50e-12 / 0.6
SAMPLES_PER_UI = 16
SPAN_UI = 1024
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
BLOCKS = ["rx_pad", "rx_term", "rx_bias", "rx_instage", "rx_ctle", "rx_sa"]
FAILURES = ("timestep too small", "aborted", "singular matrix", "no convergence", "error")


# measurement

def read_columns(path):
    """Names and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return bench_io.read_columns(Path(path))


def column(data, name):
    return bench_io.columns(data, name)[0]


def check_log(text):
    """Raises on the first line of an ngspice log that reports a failed or aborted run."""
    for line in text.splitlines():
        lower = line.lower()
        if any(word in lower for word in FAILURES) and "warning" not in lower:
            raise IsiError(f"ngspice: {line.strip()}")


def cursor_groups(values):
    """Main cursor, h1 and the residual ISI past h1, split into where it comes from.

    values is {k: cursor}. The residual is the sum of |cursors| other than the main one
    and h1: pre-cursors, h2 to h5, h6 to h20 and the tail past h20.
    """
    if 0 not in values or 1 not in values:
        raise IsiError("main cursor or h1 missing")
    cursors = {int(k): float(v) for k, v in values.items()}
    if not all(np.isfinite(v) for v in cursors.values()):
        raise IsiError("cursor not finite")
    if cursors[0] <= 0:
        raise IsiError("main cursor is not positive")

    def total(keep):
        return sum(abs(v) for k, v in cursors.items() if keep(k))

    groups = dict(main=cursors[0], h1=cursors[1],
                  pre=total(lambda k: k < 0),
                  near=total(lambda k: 2 <= k <= 5),
                  mid=total(lambda k: 6 <= k <= 20),
                  tail=total(lambda k: k > 20))
    groups["residual"] = groups["pre"] + groups["near"] + groups["mid"] + groups["tail"]
    rest = {k: v for k, v in cursors.items() if k not in (0, 1)}
    groups["largest_k"] = max(rest, key=lambda k: abs(rest[k])) if rest else 0
    return groups


def analyse(freq, response, dc, offset):
    """Pulse response, best sampling time, cursors and their groups."""
    time, pulse = link_budget.pulse_response(freq, response, UI, DATA_EDGE, SAMPLES_PER_UI, dc=dc)
    sample_time = link_budget.best_phase(time, pulse, UI)
    values = link_budget.cursors(time, pulse, sample_time, UI)
    groups = cursor_groups(values)
    return dict(time=time, pulse=pulse, sample_time=sample_time, values=values, groups=groups,
                offset=offset)


# corner folder and decks

def corner_folder(process, vdd, temp, passive, variant=None):
    if process not in PASSIVES:
        raise IsiError(f"unknown process {process}")
    passive = passive or PASSIVES[process]
    if passive not in ("typ", "wcs", "bcs"):
        raise IsiError(f"unknown passive corner {passive}")
    name = f"{process}-{vdd}V-{temp}C" + ("" if passive == PASSIVES[process] else f"-{passive}")
    if variant:
        name += "-" + Path(variant).stem
    folder = ROOT / "build" / "ctle_isi" / name
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(ROOT / "tools/corner.sh"), process, str(vdd), str(temp), passive], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise IsiError(f"corner.sh failed: {result.stderr.strip()}")
    text = (folder / "corner.spice").read_text()
    for section in (f"mos_{process}", f"res_{passive}", f"cap_{passive}", f".temp {temp}", f"vdd={vdd}"):
        if section not in text:
            raise IsiError(f"corner.spice lacks {section}")
    return folder


def front_end_deck(cm, ctle=None):
    step = 1.0 / (SPAN_UI * UI)
    points = SPAN_UI * SAMPLES_PER_UI // 2
    includes = [ROOT / f"cir/{block}.sp" for block in BLOCKS]
    if ctle:
        includes[BLOCKS.index("rx_ctle")] = Path(ctle).resolve()
    includes += [ROOT / "model/channel.sp", ROOT / "model/far_end.sp"]
    for path in includes:
        if not path.is_file():
            raise IsiError(f"missing file {path}")
    saves = "v(ctp) v(ctn) v(cm) v(isp) v(isn) v(ib_ctle) ctle_ma bias_ua"
    lines = ["front end pulse response", ".include corner.spice"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        "* supplies, the ctle on its own so that its current can be read",
        "vsup vdd 0 {vdd}",
        "vctle vddctle 0 {vdd}",
        "",
        "* far end and channel",
        f"vcmref cmref 0 {cm}",
        "vdata dsrc 0 dc 1 ac 1",
        "rdata dsrc data 50",
        "xfar txp txn data cmref far_end",
        "xchannel txp txn padp padn channel",
        "",
        "* front end as wired in rx_slice",
        "xpadp padp vdd 0 rx_pad",
        "xpadn padn vdd 0 rx_pad",
        "rcal 0 cal_short 1k",
        "xterm padp padn cal_short vdd 0 rx_term",
        "xbias ib_instage ib_ctle ib_dac vdd 0 rx_bias",
        "xdacload ib_dac ib_dac 0 0 sg13_lv_nmos w=1u l=1u m=4",
        "xinstage padp padn isp isn ib_instage vdd 0 rx_instage",
        "xctle isp isn ctp ctn cm ib_ctle 0 0 0 vddctle 0 rx_ctle",
        "",
        "* four slicers, one phase in reset and one evaluating",
        "vreset ckreset 0 0",
        "rreset ckreset ck0 50",
        "veval ckeval 0 {vdd}",
        "reval ckeval ck180 50",
        "xsa_e0 ctp ctn ck0 sp_e0 sn_e0 intp_e0 intn_e0 vdd 0 rx_sa",
        "xsa_e1 ctp ctn ck0 sp_e1 sn_e1 intp_e1 intn_e1 vdd 0 rx_sa",
        "xsa_o0 ctp ctn ck180 sp_o0 sn_o0 intp_o0 intn_o0 vdd 0 rx_sa",
        "xsa_o1 ctp ctn ck180 sp_o1 sn_o1 intp_o1 intn_o1 vdd 0 rx_sa",
        "",
        "* routes of rx_slice",
        "cw_isp isp 0 3f",
        "cw_isn isn 0 3f",
        "cw_ctp ctp 0 5f",
        "cw_ctn ctn 0 5f",
        "cw_cm cm 0 5f",
        "cw_ib_instage ib_instage 0 2f",
        "cw_ib_ctle ib_ctle 0 2f",
        "cw_ib_dac ib_dac 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let ctle_ma = -i(vctle)*1e3",
        "let bias_ua = @n.xbias.xout2.nsg13_lv_pmos[ids]*1e6",
        f"wrdata op_high.txt {saves}",
        "alter vdata dc=-1",
        "op",
        "let ctle_ma = -i(vctle)*1e3",
        "let bias_ua = @n.xbias.xout2.nsg13_lv_pmos[ids]*1e6",
        f"wrdata op_low.txt {saves}",
        "alter vdata dc=0",
        "op",
        "let ctle_ma = -i(vctle)*1e3",
        "let bias_ua = @n.xbias.xout2.nsg13_lv_pmos[ids]*1e6",
        f"wrdata op_mid.txt {saves}",
        "",
        "* a 1 Hz point stands for dc, because the dielectric still moves below the grid",
        "ac lin 1 1 1",
        "let dre = real(v(ctp) - v(ctn))",
        "wrdata dc.txt dre",
        f"ac lin {points} {step:.9g} {step * points:.9g}",
        "let hre = real(v(ctp) - v(ctn))",
        "let him = imag(v(ctp) - v(ctn))",
        "let ire = real(v(isp) - v(isn))",
        "let iim = imag(v(isp) - v(isn))",
        "wrdata ac.txt hre him ire iim",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines), step, points


def run_ngspice(folder, deck_name, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / (Path(deck_name).stem + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck_name, "-o", log.name], cwd=folder, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise IsiError(f"ngspice failed on {deck_name}, see {log}")
    check_log(text)
    return text


def front_end(folder, cm, ctle=None):
    text, step, points = front_end_deck(cm, ctle)
    (folder / "front_end.sp").write_text(text)
    outputs = ["op_high.txt", "op_low.txt", "op_mid.txt", "dc.txt", "ac.txt"]
    run_ngspice(folder, "front_end.sp", outputs)
    high, low, mid, dc, ac = (read_columns(folder / name) for name in outputs)

    freq = column(ac, "frequency")
    if freq.size != points or not np.allclose(freq, step * np.arange(1, points + 1), rtol=1e-6):
        raise IsiError("ac grid differs from the one asked for")
    response = column(ac, "hre") + 1j * column(ac, "him")
    level_high = float(column(high, "v(ctp)")[0] - column(high, "v(ctn)")[0])
    level_low = float(column(low, "v(ctp)")[0] - column(low, "v(ctn)")[0])
    operating = {name: float(column(mid, name)[0])
                 for name in ("v(ctp)", "v(ctn)", "v(cm)", "v(isp)", "v(isn)", "v(ib_ctle)", "ctle_ma",
                              "bias_ua")}
    return dict(freq=freq, response=response, dc=float(column(dc, "dre")[0]),
                high=level_high, low=level_low, operating=operating)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("process")
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    parser.add_argument("--passive", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--cm", type=float, default=0.6)
    parser.add_argument("--ctle", help="another rx_ctle netlist in place of cir/rx_ctle.sp")
    options = parser.parse_args(argv)
    temp = int(options.temp) if options.temp.is_integer() else options.temp
    folder = corner_folder(options.process, options.vdd, temp, options.passive, options.ctle)

    front = front_end(folder, options.cm, options.ctle)
    offset = 0.5 * (front["high"] + front["low"])
    result = analyse(front["freq"], front["response"], front["dc"], offset)
    groups = result["groups"]
    values = result["values"]
    operating = front["operating"]

    (folder / "pulse.json").write_text(json.dumps(dict(
        process=options.process, vdd=options.vdd, temp=temp, passive=options.passive or
        PASSIVES[options.process], cm=options.cm, ui=UI, step=float(result["time"][1] - result["time"][0]),
        pulse=result["pulse"].tolist(), sample_time=result["sample_time"], offset=offset)))

    figure("main_mv", groups["main"] * 1e3)
    figure("h1_mv", groups["h1"] * 1e3)
    figure("residual_isi_mv", groups["residual"] * 1e3)
    figure("pre_mv", groups["pre"] * 1e3)
    figure("h2_to_h5_mv", groups["near"] * 1e3)
    figure("h6_to_h20_mv", groups["mid"] * 1e3)
    figure("past_h20_mv", groups["tail"] * 1e3)
    figure("largest_residual_k", groups["largest_k"])
    for k in range(-2, 11):
        figure(f"cursor_{k}_mv".replace("-", "m"), values[k] * 1e3)
    figure("sample_ps", (result["sample_time"] % UI) * 1e12)
    figure("long_run_mv", 0.5 * (front["high"] - front["low"]) * 1e3)
    figure("offset_mv", offset * 1e3)
    figure("ctle_out_cm_v", 0.5 * (operating["v(ctp)"] + operating["v(ctn)"]))
    figure("ctle_replica_cm_v", operating["v(cm)"])
    figure("ctle_in_cm_v", 0.5 * (operating["v(isp)"] + operating["v(isn)"]))
    figure("ctle_ma", operating["ctle_ma"])
    figure("ib_ctle_ua", operating["bias_ua"])
    figure("ib_pin_v", operating["v(ib_ctle)"])
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (IsiError, link_budget.BudgetError) as failure:
        print(f"ctle_isi stopped: {failure}", file=sys.stderr)
        sys.exit(1)
