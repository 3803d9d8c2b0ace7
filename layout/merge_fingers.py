#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

usage: python3 layout/merge_fingers.py EXTRACTED MERGED

Magic writes every finger of a multi-finger transistor as a device of its own. Fingers with the
same model, length, gate, body and pair of diffusion nets become one instance with their widths,
junction areas and perimeters summed and ng set to their count, which the kit's PSP subcircuit
simulates as the same fingers in parallel. Every other line is kept as it is.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a transistor line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{fields[0]}: parameter {field!r} has no value")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{fields[0]}: no {key}")
    if int(number(parameters.get("ng", "1"))) != 1 or int(number(parameters.get("m", "1"))) != 1:
        raise NetlistError(f"{fields[0]}: only single fingers are merged")
    return fields[0], fields[1:5], fields[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the count of devices before and after."""
    out, groups = [], {}
    before = 0
    for line in joined_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, body), model, parameters = device
        kept = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED + ("ng",)))
        key = (model, gate, body, tuple(sorted((drain, source))), kept)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{k: 0.0 for k in SUMMED}}
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        group["w"] += number(parameters["w"])
        for mine, other in (("ad", "as"), ("pd", "ps")):
            first, second = (other, mine) if flipped else (mine, other)
            if mine in parameters or other in parameters:
                group[mine] += number(parameters.get(first, "0"))
                group[other] += number(parameters.get(second, "0"))
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, gate, body, _, kept = item
        group = groups[item]
        fields = [group["name"], group["drain"], gate, group["source"], body, model,
                  f"w={group['w']:.6g}", f"ng={group['count']}"]
        fields += [f"{k}={group[k]:.6g}" for k in ("ad", "pd", "as", "ps") if group[k] > 0]
        fields += [f"{k}={v}" for k, v in kept]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: {source} holds no transistor", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{source}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
