#!/usr/bin/env python3
"""Wiring capacitance of outa and outb"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import MeasureError, print_figures, spice_number  # noqa: E402

NETS = ("outa", "outb")


class WiringError(Exception):
    pass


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
        farads = spice_number(fields[3])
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


def figures(text, pairs=(NETS,)):
    """Each net's wiring in fF, each pair's difference, and the largest difference as difference_pct."""
    totals = capacitance(text, [net for pair in pairs for net in pair])
    result = {f"{net}_ff": total for net, total in totals.items()}
    for first, second in pairs:
        larger = max(totals[first], totals[second])
        result[f"difference_{first}_pct"] = 100 * abs(totals[first] - totals[second]) / larger
    result["difference_pct"] = max(result[f"difference_{first}_pct"] for first, _ in pairs)
    return result


def parse_pairs(words):
    pairs = []
    for word in words:
        nets = word.lower().split(":")
        if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
            raise WiringError(f"pair {word!r} is not two nets joined by a colon")
        pairs.append(tuple(nets))
    return pairs or [NETS]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: wiring.py EXTRACTED_NETLIST [NET:NET ...]", file=sys.stderr)
        return 2
    path = Path(argv[0])
    print(f"wiring: reading {path}", file=sys.stderr)
    try:
        pairs = parse_pairs(argv[1:])
        if not path.is_file():
            raise WiringError(f"{path} is missing")
        result = figures(path.read_text(), pairs)
    except (WiringError, MeasureError, UnicodeDecodeError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
