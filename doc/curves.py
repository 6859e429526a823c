"""SOPHY datasheet curves"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

from matplotlib import pyplot  # noqa: E402

import measure  # noqa: E402
from sizing import kit  # noqa: E402

CONFIG = "signoff/sophy.toml"
OUT = ROOT / "build" / "curves"
DOC = ROOT / "doc"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "sophy" / "spec" / "values.csv"

# sweeps by name, each with its setting and points, run in a folder named after the setting
SWEEPS = {
    "temperature": ("temp", [-40, 0, 27, 85, 125]),
    "supply": ("vdd", [1.08, 1.14, 1.2, 1.26, 1.32]),
}
SWEEP_FIGURES = ("fall_v", "width_mv", "midpoint_mv")
CORNERS = ("slow_cold", "typical", "fast_hot")

# limits of the specification and of the window monitor's own row, drawn on the curves
TRIP_LIMITS_V = (2.842, 2.958)
TRIP_TARGET_V = 2.90
OV_LIMITS_V = (3.415, 3.554)
OV_TARGET_V = 3.484
WIDTH_LIMITS_MV = (8.0, 20.0)

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
SAMPLES = re.compile(r"^3sigma of (\d+) samples$")
SETTING = re.compile(r"^(\w+)=(\S+)$")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# run.sp lines that give the conditions of a run
CONDITIONS = {
    "process": re.compile(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$", re.IGNORECASE),
    "hv_process": re.compile(r"^\.lib\s+\S*cornerMOShv\.lib\s+mos_(\w+)\s*$", re.IGNORECASE),
    "res": re.compile(r"^\.lib\s+\S*cornerRES\.lib\s+res_(\w+)\s*$", re.IGNORECASE),
    "cap": re.compile(r"^\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)\s*$", re.IGNORECASE),
    "temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE),
}
NUMERIC_CONDITIONS = ("temp", "vdd")


class CurveError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    sweep: str
    conditions: dict
    figures: dict
    comparator: str


@dataclass(frozen=True)
class Band:
    corner: str
    low: float
    high: float
    samples: int

    @property
    def mean(self):
        return (self.low + self.high) / 2

    @property
    def sigma(self):
        return (self.high - self.low) / 6


# run folder files

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    return path.read_text()


def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise CurveError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise CurveError(f"{where}: {token!r} is not a finite number")
    return value


def read_figures(path, names):
    """Figures of a post step, one 'name = number' a line, each wanted name exactly once."""
    figures = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CurveError(f"{Path(path).name}: unparsed line {line.strip()!r}")
        name = match.group(1)
        if name in figures:
            raise CurveError(f"{Path(path).name}: {name} is printed twice")
        figures[name] = number(match.group(2), f"{Path(path).name} {name}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise CurveError(f"{Path(path).name} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_conditions(path):
    """Process, passives, temperature and supply of one run, from its deck."""
    found = {}
    for line in read_text(path).splitlines():
        for name, pattern in CONDITIONS.items():
            match = pattern.match(line.strip())
            if match:
                value = match.group(1).lower()
                if found.get(name, value) != value:
                    raise CurveError(f"{Path(path).name} sets {name} to both {found[name]} and {value}")
                found[name] = value
    missing = [name for name in CONDITIONS if name not in found]
    if missing:
        raise CurveError(f"{Path(path).name} does not set {', '.join(missing)}")
    if found["process"] != found["hv_process"]:
        raise CurveError(f"{Path(path).name} mixes lv {found['process']} with hv {found['hv_process']}")
    for name in NUMERIC_CONDITIONS:
        found[name] = number(found[name], f"{Path(path).name} {name}")
    return found


def netlist_sources(path):
    """Whether each cell of a run's cells.spice is extracted or schematic, from signoff's cell titles."""
    lines = read_text(path).splitlines()
    sources = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        cell = words[1].lower()
        title = lines[index - 1].strip().lower() if index else ""
        sources[cell] = "extracted" if title.startswith(f"* {cell},") and "extracted" in title else "schematic"
    if "sophy_comparator" not in sources and "sophy" not in sources:
        raise CurveError(f"{Path(path).name} holds neither the top cell sophy nor sophy_comparator")
    return sources


def source_text(sources):
    """Short words for the netlists of a run, for captions and tables."""
    if "sophy" in sources and "sophy_comparator" not in sources:
        return "extracted IP" if sources["sophy"] == "extracted" else "schematic top cell"
    core = sources["sophy_comparator"]
    others = {source for cell, source in sources.items() if cell != "sophy_comparator"}
    if core == "extracted" and others <= {"schematic"}:
        return "extracted core, other blocks schematic"
    if core == "schematic" and others <= {"schematic"}:
        return "schematic"
    return ", ".join(f"{cell} {source}" for cell, source in sorted(sources.items()))


def run_date(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, tz=datetime.timezone.utc)
    return moment.date().isoformat()


# signoff's values table

def read_values(path):
    """Rows of signoff's spec/values.csv, read by column name."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or sorted(reader.fieldnames) != sorted(VALUE_COLUMNS):
        raise CurveError(f"{Path(path).name} has columns {reader.fieldnames}, expected {list(VALUE_COLUMNS)}")
    rows = []
    for line, row in enumerate(reader, start=2):
        if None in row or any(row[name] is None for name in VALUE_COLUMNS):
            raise CurveError(f"{Path(path).name} line {line} has the wrong number of fields")
        rows.append({**row, "value": number(row["value"], f"{Path(path).name} line {line}")})
    if not rows:
        raise CurveError(f"{Path(path).name} holds no rows")
    return rows


def trip_bands(rows, corners=CORNERS, name="trip_fall"):
    """The 3 sigma band of a trip row at each corner, from the two values of each."""
    found = {}
    for row in rows:
        if row["row"] != name:
            continue
        corner, _, statistic = row["where"].partition(",")
        match = SAMPLES.match(statistic.strip())
        if not match:
            raise CurveError(f"{name} at {row['where']!r} is not a 3 sigma band")
        if row["unit"] != "V":
            raise CurveError(f"{name} at {corner} is in {row['unit']!r}, not V")
        found.setdefault(corner.strip(), []).append((row["value"], int(match.group(1))))
    bands = {}
    for corner in corners:
        values = found.get(corner, [])
        if len(values) != 2:
            raise CurveError(f"{name} has {len(values)} values at {corner}, expected the two ends of its band")
        (first, samples), (second, other) = values
        if samples != other:
            raise CurveError(f"{name} at {corner} mixes {samples} and {other} samples")
        bands[corner] = Band(corner, min(first, second), max(first, second), samples)
    return bands


# sweeps

def read_sweep(folder, sweep):
    """Points of one trip sweep, ordered by the swept setting, checked against signoff's values."""
    setting, _ = SWEEPS[sweep]
    folder = Path(folder)
    trip_runs = folder / "spec" / "trip"
    runs = sorted(path for path in trip_runs.iterdir() if path.is_dir()) if trip_runs.is_dir() else []
    if not runs:
        raise CurveError(f"{folder} holds no trip runs")
    widths = {}
    for row in read_values(folder / "spec" / "values.csv"):
        if row["row"] != "hysteresis":
            continue
        words = row["where"].split()
        match = SETTING.match(words[-1]) if len(words) == 2 else None
        if not match or match.group(1) != setting:
            raise CurveError(f"hysteresis at {row['where']!r} is not a point of the {setting} sweep")
        widths[number(match.group(2), row["where"])] = row["value"]

    points = []
    for run in runs:
        conditions = read_conditions(run / "run.sp")
        figures = read_figures(run / "post.log", SWEEP_FIGURES)
        sources = netlist_sources(run / "cells.spice")
        listed = [value for key, value in widths.items() if math.isclose(key, conditions[setting], abs_tol=1e-9)]
        if len(listed) != 1:
            raise CurveError(f"{run.name}: signoff lists no hysteresis at {setting} = {conditions[setting]:g}")
        if not math.isclose(listed[0], figures["width_mv"], rel_tol=1e-4, abs_tol=1e-4):
            raise CurveError(f"{run.name}: width_mv {figures['width_mv']:g} differs from signoff's {listed[0]:g}")
        points.append(Point(sweep, conditions, figures, source_text(sources)))
    points.sort(key=lambda point: point.conditions[setting])

    # the other conditions must stay put
    for name in ("process", "res", "cap", *[other for other in NUMERIC_CONDITIONS if other != setting]):
        held = {point.conditions[name] for point in points}
        if len(held) != 1:
            raise CurveError(f"the {sweep} sweep does not hold {name} ({sorted(map(str, held))})")
    return points


def check_points(points, sweep):
    setting, wanted = SWEEPS[sweep]
    got = [point.conditions[setting] for point in points]
    if len(got) != len(wanted) or not all(math.isclose(a, b, abs_tol=1e-9) for a, b in zip(got, wanted)):
        raise CurveError(f"the {sweep} sweep ran at {got}, expected {wanted}")


# response waveform

def response_edges(wave, vdd):
    """Step time, flag edge and delay of the response bench's waveform."""
    delay = 1e-9 * measure.response(wave, vdd)["delay_ns"]
    falls = measure.crossings(wave["time"], wave["bor_n"], vdd / 2, "fall")
    edge = falls[-1]
    return edge - delay, edge, delay


# table

TABLE_COLUMNS = ("sweep", "process", "res", "cap", "vdd_v", "temp_c", *SWEEP_FIGURES, "netlist")


def write_table(path, points, date):
    comment = f"Generated by doc/curves.py (make curves) from its signoff sim runs of {date}. Rerun it rather than editing."
    rows = [{"sweep": point.sweep, "process": point.conditions["process"], "res": point.conditions["res"],
             "cap": point.conditions["cap"], "vdd_v": point.conditions["vdd"], "temp_c": point.conditions["temp"],
             **point.figures, "netlist": point.comparator} for point in points]
    kit.write_table(path, [comment], TABLE_COLUMNS, rows, 6)


# plots

def figure(rows=1):
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    shape, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return shape, [row[0] for row in axes]


def save(shape, path, footer):
    shape.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    shape.tight_layout(rect=(0, 0.04, 1, 1))
    shape.savefig(path, dpi=100)
    pyplot.close(shape)
    print(f"curves: wrote {path} ({Path(path).stat().st_size // 1024} kB)", flush=True)


def plot_sweep(path, points, sweep, footer):
    setting, _ = SWEEPS[sweep]
    shape, (axis,) = figure()
    x = [point.conditions[setting] for point in points]
    widths = [point.figures["width_mv"] for point in points]
    axis.plot(x, widths, "o-", color="tab:blue")
    for value, width in zip(x, widths):
        axis.annotate(f"{width:.1f}", (value, width), textcoords="offset points", xytext=(0, 7),
                      ha="center", fontsize=8)
    for limit in WIDTH_LIMITS_MV:
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.set_ylim(WIDTH_LIMITS_MV[0] - 2, WIDTH_LIMITS_MV[1] + 2)
    axis.set_ylabel("hysteresis width at the tap (mV)")
    held = points[0].conditions
    if setting == "temp":
        axis.set_xlabel("temperature (C)")
        axis.set_title(f"Hysteresis against temperature, {held['process']}, vdd {held['vdd']:g} V")
    else:
        axis.set_xlabel("vdd (V)")
        axis.set_title(f"Hysteresis against supply, {held['process']}, {held['temp']:g} C")
    save(shape, path, footer)


def plot_bands(axis, bands, limits, target, colour):
    corners = list(bands)
    x = list(range(len(corners)))
    means = [bands[corner].mean for corner in corners]
    spans = [bands[corner].high - bands[corner].mean for corner in corners]
    axis.errorbar(x, means, yerr=spans, fmt="o", capsize=8, color=colour)
    for index, corner in enumerate(corners):
        band = bands[corner]
        axis.annotate(f"{band.high:.3f}", (index, band.high), textcoords="offset points", xytext=(12, -3), fontsize=8)
        axis.annotate(f"{band.low:.3f}", (index, band.low), textcoords="offset points", xytext=(12, -3), fontsize=8)
    for limit in limits:
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.axhline(target, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylim(limits[0] - 0.01, limits[1] + 0.01)
    return x


def plot_trip(path, bands, ov_bands, conditions, footer):
    shape, (upper, lower) = figure(rows=2)
    plot_bands(upper, ov_bands, OV_LIMITS_V, OV_TARGET_V, "tab:orange")
    upper.set_ylabel("rising overvoltage trip (V)")
    x = plot_bands(lower, bands, TRIP_LIMITS_V, TRIP_TARGET_V, "tab:blue")
    lower.set_ylabel("falling brown-out trip (V)")
    labels = []
    for corner in bands:
        held = conditions[corner]
        labels.append(f"{corner}\n{held['process']}, {held['vdd']:g} V, {held['temp']:g} C")
    lower.set_xticks(x, labels)
    samples = {band.samples for band in [*bands.values(), *ov_bands.values()]}
    upper.set_title(f"Both trips, mean and 3 sigma of {'/'.join(map(str, sorted(samples)))} mismatch samples")
    save(shape, path, footer)


def plot_window(path, wave, vdd, footer):
    """Timing diagram of both flags over the window-mode mission profile."""
    shape, axes = figure(rows=3)
    time = [1e6 * moment for moment in wave["time"]]
    axes[0].plot(time, wave["vddio"], color="tab:blue")
    axes[0].set_ylabel("VDDIO (V)")
    axes[0].set_title("Window mode: both flags over the mission profile")
    axes[1].plot(time, wave["en"], color="0.4", label="en")
    axes[1].plot(time, [level - 1.5 * vdd for level in wave["ov_en"]], color="tab:purple", label="ov_en")
    axes[1].set_yticks([vdd / 2, -vdd], ["en", "ov_en"])
    axes[2].plot(time, wave["bor_n"], color="tab:green")
    axes[2].plot(time, [level - 1.5 * vdd for level in wave["ov_n"]], color="tab:orange")
    axes[2].set_yticks([vdd / 2, -vdd], ["bor_n", "ov_n"])
    axes[2].set_xlabel("time (us)")
    save(shape, path, footer)


def plot_response(path, wave, vdd, footer, before=0.3e-6, after=0.3e-6):
    step, edge, delay = response_edges(wave, vdd)
    start, stop = step - before, edge + after
    time, vddio = wave["time"], wave["vddio"]
    kept = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(kept) < 10:
        raise CurveError("the response waveform has too few points around the step")
    x = [1e9 * (time[index] - step) for index in kept]
    drop = measure.at(time, vddio, max(time[0], step - 50e-9)) - measure.at(time, vddio, min(time[-1], step + 50e-9))

    shape, (upper, lower) = figure(rows=2)
    upper.plot(x, [vddio[index] for index in kept], color="tab:blue")
    upper.set_ylabel("VDDIO (V)")
    upper.set_title(f"Response to a {1e3 * drop:.0f} mV VDDIO step, delay {1e9 * delay:.0f} ns")
    lower.plot(x, [wave["bor_n"][index] for index in kept], color="tab:green")
    lower.axhline(vdd / 2, color="0.5", linestyle=":", linewidth=1)
    lower.axvline(1e9 * delay, color="tab:red", linestyle="--", linewidth=1)
    lower.set_ylabel("bor_n (V)")
    lower.set_xlabel("time from the middle of the step (ns)")
    save(shape, path, footer)


# runs

def simulate(arguments, log):
    command = ["signoff", "sim", CONFIG, *arguments]
    print(f"curves: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CurveError("signoff is not on PATH") from None
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CurveError(f"signoff sim exited with status {result.returncode}, see {log}")


def run_all(out, jobs):
    for sweep, (setting, values) in SWEEPS.items():
        simulate(["trip", "--corner", "typical", "--samples", "0",
                  "--at", f"{setting}={','.join(f'{value:g}' for value in values)}",
                  "-j", str(jobs), "--out", str(out / setting)], out / f"{setting}.log")
    simulate(["response", "--corner", "typical", "--samples", "0", "-j", "1", "--out", str(out / "response")],
             out / "response.log")


def draw(out, values, doc):
    # check the whole signoff run first
    rows = read_values(values)
    bands = trip_bands(rows)
    ov_bands = trip_bands(rows, name="ov_rise_v")
    signoff_runs = Path(values).parent / "trip"
    corner_conditions = {corner: read_conditions(signoff_runs / corner / "run.sp") for corner in bands}
    signoff_source = source_text(netlist_sources(signoff_runs / "typical" / "cells.spice"))
    signoff_date = run_date(values)

    # read both sweeps
    points = []
    dates = set()
    for sweep, (setting, _) in SWEEPS.items():
        found = read_sweep(out / setting, sweep)
        check_points(found, sweep)
        points += found
        dates.add(run_date(out / setting / "spec" / "values.csv"))
    date = max(dates)
    print(f"curves: read {len(points)} sweep points of {date}", flush=True)

    # read the response run
    response_run = out / "response" / "spec" / "response" / "typical"
    response_held = read_conditions(response_run / "run.sp")
    wave = measure.read_wave(response_run / "response.txt", ["vddio", "bor_n"])
    response_source = source_text(netlist_sources(response_run / "cells.spice"))

    # write the table and the plots
    write_table(doc / "curves.csv", points, date)
    print(f"curves: wrote {doc / 'curves.csv'}", flush=True)
    for sweep in SWEEPS:
        chosen = [point for point in points if point.sweep == sweep]
        plot_sweep(doc / f"hysteresis_{sweep}.png", chosen, sweep,
                   f"make curves of {date}, trip bench, {chosen[0].comparator}")
    plot_trip(doc / "trip_corners.png", bands, ov_bands, corner_conditions,
              f"signoff run of {signoff_date}, trip and ov_trip benches, {signoff_source}")
    window_run = Path(values).parent / "window_function" / "typical"
    window = measure.read_wave(window_run / "window_function.txt", ["vddio", "en", "ov_en", "bor_n", "ov_n"])
    plot_window(doc / "window_flags.png", window, read_conditions(window_run / "run.sp")["vdd"],
                f"signoff run of {signoff_date}, window_function bench at typical, {signoff_source}")
    plot_response(doc / "response.png", wave, response_held["vdd"],
                  f"make curves of {date}, response bench at typical, {response_source}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet sweeps and draw the datasheet curves.")
    parser.add_argument("--values", default=str(SIGNOFF_VALUES), help="spec/values.csv of a whole signoff run")
    parser.add_argument("--out", default=str(OUT), help="folder for the sweep runs")
    parser.add_argument("--doc", default=str(DOC), help="folder for the table and the pictures")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-sim", action="store_true", help="draw from the runs already in --out")
    args = parser.parse_args(argv)
    out, doc = Path(args.out).resolve(), Path(args.doc).resolve()

    try:
        if not Path(args.values).is_file():
            raise CurveError(f"{args.values} is missing. Run make signoff first, or give --values")
        if not args.no_sim:
            run_all(out, args.jobs)
        draw(out, Path(args.values), doc)
    except (CurveError, measure.MeasureError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    print("curves: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
