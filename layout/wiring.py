#!/usr/bin/env python3
"""Wiring capacitance of outa and outb"""

import re
import sys
from pathlib import Path

NETS = ("outa", "outb")

SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fapnumkgt])?[a-z]*$", re.IGNORECASE)


class WiringError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"{text!r} is not a SPICE number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise WiringError("the netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def capacitance(text, nets=NETS):
    """Sum of every capacitor with a terminal on each net, in fF."""
    totals = {net: 0.0 for net in nets}
    found = 0
    for line in statements(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"capacitor line {line!r} has no value")
        first, second = fields[1].lower(), fields[2].lower()
        farads = value(fields[3])
        found += 1
        for net in nets:
            if net in (first, second) and first != second:
                totals[net] += farads * 1e15
    if not found:
        raise WiringError("the netlist holds no capacitor")
    for net, total in totals.items():
        if total <= 0:
            raise WiringError(f"no capacitor touches {net}")
    return totals


def figures(text):
    totals = capacitance(text)
    larger = max(totals.values())
    difference = abs(totals["outa"] - totals["outb"])
    return {
        "outa_ff": totals["outa"],
        "outb_ff": totals["outb"],
        "difference_pct": 100 * difference / larger,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: wiring.py EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    path = Path(argv[0])
    print(f"wiring: reading {path}", file=sys.stderr)
    try:
        if not path.is_file():
            raise WiringError(f"{path} is missing")
        result = figures(path.read_text())
    except (WiringError, UnicodeDecodeError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
