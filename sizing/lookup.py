"""Interpolate a gm/ID table at one length and one gm/ID or current density."""

import argparse
import csv
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"
KEYS = ["gm_id", "id_w", "vgs_v"]


def load(device_name, corner_name, folder=TABLES):
    path = Path(folder) / f"gmid_{device_name}_{corner_name}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no table {path.name}: run 'make tables' or check the names")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = []
    for record in csv.DictReader(lines):
        rows.append({name: float(value) for name, value in record.items()})
    if not rows:
        raise ValueError(f"{path.name} holds no rows")
    return rows


def at(rows, length_um, key, value):
    """Linear interpolation of every column where column `key` equals `value` at one length."""
    if key not in KEYS:
        raise ValueError(f"look-up key must be one of {KEYS}")
    sweep = [row for row in rows if abs(row["l_um"] - length_um) < 1e-9]
    if not sweep:
        raise ValueError(f"no sweep at L = {length_um} um")
    sweep.sort(key=lambda row: row[key])
    for low, high in zip(sweep, sweep[1:]):
        if low[key] <= value <= high[key] and high[key] > low[key]:
            share = (value - low[key]) / (high[key] - low[key])
            return {name: low[name] + share * (high[name] - low[name]) for name in low}
    span = (sweep[0][key], sweep[-1][key])
    raise ValueError(f"{key} = {value} lies outside the table's {span[0]:.4g} to {span[1]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("corner")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--gm-id", type=float)
    group.add_argument("--id-w", type=float, help="current density in A/um")
    group.add_argument("--vgs", type=float)
    args = parser.parse_args(argv)
    key, value = next(
        (name, getattr(args, attr))
        for name, attr in (("gm_id", "gm_id"), ("id_w", "id_w"), ("vgs_v", "vgs"))
        if getattr(args, attr) is not None
    )
    try:
        row = at(load(args.device, args.corner), args.l, key, value)
    except (FileNotFoundError, ValueError) as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 2
    print(", ".join(f"{name} {row[name]:.4g}" for name in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
