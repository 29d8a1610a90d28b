"""Capacitance balance of the differential net pairs in the extracted hq_otacm."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from arrays import ArrangementError, find_twins, read_devices  # noqa: E402

TOP = "hq_otacm"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?:f|farad)?$")
DOT_LINES = {".subckt", ".ends", ".end", ".include", ".lib", ".param", ".global", ".option", ".options"}


class BenchError(Exception):
    """The netlist can't be judged."""


def canonical(net):
    """The schematic net that an extracted net stands for (xota_foldp, xota.foldp and FOLDP are FOLDP)."""
    return re.split(r"[._/]", net)[-1].upper()


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"can't read the value {text}")
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def totals(text):
    """Total capacitance of every net of the top cell, by canonical name, and the nets behind each name."""
    total = {}
    names = {}
    inside = False
    found = False
    capacitors = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == TOP
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("."):
            if keyword not in DOT_LINES:
                raise BenchError(f"line {number}: unknown control line {words[0]}")
            continue
        if keyword[0] in "xm":
            continue
        if keyword[0] != "c" or len(words) < 4:
            raise BenchError(f"line {number}: not a capacitor or a device: {line.strip()}")
        if not inside:
            continue
        farads = value(words[3])
        capacitors += 1
        first, second = words[1], words[2]
        if first == second:
            continue
        for net in (first, second):
            key = canonical(net)
            total[key] = total.get(key, 0.0) + farads
            names.setdefault(key, set()).add(net)
    if not found:
        raise BenchError(f"no subcircuit {TOP} in the netlist")
    if not capacitors:
        raise BenchError(f"no capacitor in {TOP}")
    return total, names


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not path:
        print("balance: no netlist given ($SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        text = Path(path).read_text()
        _, devices = read_devices(ROOT / "cells")
        _, halves = find_twins(devices)
        total, names = totals(text)
        print(f"balance: {len(halves)} differential pairs in {path}", file=sys.stderr)
        worst = None
        for first, second in halves:
            for net in (first, second):
                if net not in total:
                    raise BenchError(f"net {net} is not in the extraction")
                if len(names[net]) > 1:
                    raise BenchError(f"net {net} stands for {', '.join(sorted(names[net]))}")
            cp, cn = total[first], total[second]
            imbalance = abs(cp - cn) / ((cp + cn) / 2) * 100
            print(f"pair {first} {cp * 1e15:.2f} fF, {second} {cn * 1e15:.2f} fF, imbalance {imbalance:.2f} %")
            if worst is None or imbalance > worst[0]:
                worst = (imbalance, first, second)
    except (BenchError, ArrangementError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    print(f"worst pair {worst[1]} {worst[2]}")
    print(f"imbalance_pct = {worst[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
