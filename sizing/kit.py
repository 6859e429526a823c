"""Kit and corner lookup for the sizing sweeps."""

import argparse
import csv
import io
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
    "slow_cold": {"process": "ss", "vdd": 1.08, "vddio": 3.6, "temp": -40, "res": "wcs", "cap": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 1.32, "vddio": 3.6, "temp": 125, "res": "bcs", "cap": "bcs"},
}

# crossings of the ranges, run outside CI
# They stay out of CORNERS, which sets the corners of the committed sizing tables.
CROSSINGS = {
    "fast_hot_low_supply": {"process": "ff", "vdd": 1.08, "vddio": 3.6, "temp": 125, "res": "typ", "cap": "typ"},
    "slow_cold_fast_passives": {"process": "ss", "vdd": 1.08, "vddio": 3.6, "temp": -40, "res": "bcs", "cap": "bcs"},
    "fast_hot_slow_passives": {"process": "ff", "vdd": 1.32, "vddio": 3.6, "temp": 125, "res": "wcs", "cap": "wcs"},
    "slow_hot": {"process": "ss", "vdd": 1.08, "vddio": 3.6, "temp": 125, "res": "typ", "cap": "typ"},
    "fast_cold": {"process": "ff", "vdd": 1.32, "vddio": 3.6, "temp": -40, "res": "typ", "cap": "typ"},
}

# log lines of a run that ngspice stopped or that lost part of its deck
FAILED_RUN = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|simulation interrupted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)

DEVICES = {
    "sg13_lv_nmos": {"library": "cornerMOSlv.lib", "polarity": 1},
    "sg13_lv_pmos": {"library": "cornerMOSlv.lib", "polarity": -1},
    "sg13_hv_nmos": {"library": "cornerMOShv.lib", "polarity": 1},
    "sg13_hv_pmos": {"library": "cornerMOShv.lib", "polarity": -1},
}


class KitError(RuntimeError):
    pass


def model_dir(kit=KIT, pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported (only {KIT})")
    path = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    if not (path / "cornerMOSlv.lib").is_file():
        raise KitError(f"no {kit} models under {path}")
    return path


def corner(name):
    for table in (CORNERS, CROSSINGS):
        if name in table:
            return table[name]
    raise KitError(f"no corner {name!r} (known: {', '.join([*CORNERS, *CROSSINGS])})")


def device(name):
    if name not in DEVICES:
        raise KitError(f"no device {name!r} (known: {', '.join(DEVICES)})")
    return DEVICES[name]


def header(kit, corner_name, pdk_root=None, seed=None):
    """Model, temperature and supply lines of a deck at one corner, with mismatch when seeded."""
    models = model_dir(kit, pdk_root)
    setting = corner(corner_name)
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{setting['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{setting['res']}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{setting['cap']}{suffix}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f".param vddio={setting['vddio']}",
        ".option reltol=1e-4",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def spiceinit(kit=KIT, pdk_root=None):
    models = model_dir(kit, pdk_root)
    osdi = models.parent / "osdi"
    lines = [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    return "\n".join(["set num_threads=1", *lines]) + "\n"


def run_in(folder, deck, spiceinit, timeout=300):
    """Run one deck on one thread in the given folder, with its log beside it.

    With spiceinit None the folder gets no .spiceinit, so the caller's set-up stands.
    """
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = Path(folder)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


def run_checked(folder, deck, outputs, spiceinit=None):
    """Run one deck in a new folder; a failed exit, a stop or error in the log, or a missing output fails."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    result = run_in(folder, deck, spiceinit, timeout=None)
    problem = FAILED_RUN.search(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit status {result.returncode}"
        raise KitError(f"ngspice failed in {folder.name} ({reason}), see {folder / 'run.log'}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise KitError(f"ngspice wrote no {', '.join(missing)}, see {folder / 'run.log'}")
    return folder


def run_ngspice(deck, spiceinit, outputs, timeout=300):
    """Run one deck in a folder of its own and return the named output files' text.

    The folder is removed after a clean run and kept, with its log, after a failed one.
    """
    folder = Path(tempfile.mkdtemp(prefix="sizing-"))
    result = run_in(folder, deck, spiceinit, timeout)
    missing = [name for name in outputs if not (folder / name).is_file()]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"ngspice failed in {folder} (missing {missing}): see run.log")
    texts = {name: (folder / name).read_text() for name in outputs}
    shutil.rmtree(folder)
    return texts


def read_columns(text, names):
    """Read ngspice wrdata text into named columns (wrdata repeats the scale)."""
    fields = text.split()
    if not fields:
        raise ValueError("the sweep output is empty")
    try:
        numbers = [float(value) for value in fields]
    except ValueError as error:
        raise ValueError(f"the sweep output holds a value that is not a number: {error}") from None
    width = 2 * len(names)
    if len(numbers) % width:
        raise ValueError(f"the sweep output does not hold {len(names)} scale-value pairs a row")
    rows = [numbers[i : i + width] for i in range(0, len(numbers), width)]
    columns = {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(names)}
    columns["scale"] = [row[0] for row in rows]
    return columns


def table_arguments(argv, description, item, known, check):
    """Command line of a table builder: its items and corners, all checked before any run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="sizing/tables")
    parser.add_argument(f"--{item}", action="append")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    items = getattr(args, item) or list(known)
    corners = args.corner or list(CORNERS)
    model_dir(args.kit)
    for name in items:
        check(name)
    for name in corners:
        corner(name)
    return args, items, corners


def write_table(path, comments, columns, rows, digits):
    """Write a CSV table with its comment header, in one step so that no partial file is left.

    Numbers are written to the given significant digits and words as they are.
    """
    lines = io.StringIO()
    lines.writelines(f"# {comment}\n" for comment in comments)
    writer = csv.writer(lines, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([f"{row[name]:.{digits}g}" if isinstance(row[name], (int, float)) else row[name]
                         for name in columns])
    path = Path(path)
    partial = path.with_suffix(".part")
    partial.write_text(lines.getvalue())
    partial.replace(path)


def rst_table(header, rows, indent="   "):
    """A reStructuredText list-table; a cell given as a list becomes a line block."""
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            mark = "* -" if index == 0 else "  -"
            cells = cell if isinstance(cell, list) else [cell]
            if len(cells) == 1:
                lines.append(f"{indent}{mark} {cells[0]}".rstrip())
            else:
                lines.append(f"{indent}{mark} | {cells[0]}")
                lines.extend(f"{indent}    | {part}" for part in cells[1:])
    return lines
