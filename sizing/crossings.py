"""Block benches at the corner crossings"""

import argparse
import csv
import datetime
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from sizing import kit
from sizing.run import prepare

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "blocks"
PAGE = ROOT / "doc" / "crossings.rst"
TRIP_FOLDER = ROOT / "build" / "crossings"
TRIP_SAMPLES = 30
TRIP_LIMITS = (2.842, 2.958)
TRIP_MET = re.compile(r"^row trip_fall, met( on the schematic)?:")

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
MESSAGE = re.compile(r"^(\w+): (.+)$")
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|simulation interrupted", re.IGNORECASE)


@dataclass(frozen=True)
class Row:
    figures: tuple
    unit: str
    reason: str
    low: float | None = None
    high: float | None = None
    magnitude: bool = False
    positive: bool = False
    supply: bool = False
    key: bool = False
    digits: int = 4
    limit: str = ""

    def bounds(self, setting):
        """Limits at one corner; a supply row holds offsets from vdd."""
        shift = setting["vdd"] if self.supply else 0.0
        low = None if self.low is None else self.low + shift
        high = None if self.high is None else self.high + shift
        return low, high

    def bound_text(self, bound):
        if not self.supply:
            return f"{bound:g}"
        return f"vdd {'-' if bound < 0 else '+'} {abs(bound):g}"

    def text(self):
        if self.limit:
            return self.limit
        unit = f" {self.unit}" if self.unit else ""
        words = "magnitude " if self.magnitude else ""
        if self.positive:
            return f"above 0, at most {self.high:g}{unit}" if self.high is not None else f"above 0{unit}"
        if self.low is not None and self.high is not None:
            return f"{words}{self.bound_text(self.low)} to {self.bound_text(self.high)}{unit}"
        if self.low is not None:
            return f"{words}{self.bound_text(self.low)}{unit} or more"
        return f"{words}{self.bound_text(self.high)}{unit} or less"


@dataclass(frozen=True)
class Block:
    bench: str
    rows: tuple


@dataclass
class Outcome:
    block: str
    corner: str
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


# rows of each block
ENABLE = "A tenth of the enable_time row (flag correct within 2 us)."
TOP_HIGH = "top_off within 0.1 V of its rail keeps the divider switch off."

BLOCKS = {
    "divider": Block(
        "divider.sp",
        (
            Row(("tap_ratio",), "", "The ratio sets the trip, whose 2 % window is mostly spent on offset.",
                low=9 / 44 * 0.999, high=9 / 44 * 1.001, key=True, digits=6, limit="9/44 within 0.1 %"),
            Row(("switch_arm_ppm",), "ppm", "The top switch takes at most 0.05 % of the upper arm at VDDIO = 2.8 V.",
                low=0, high=500),
            Row(("clamp_leak_na",), "nA", "The open tap clamp leaks at most 0.05 % of the 2 uA string.",
                high=1, magnitude=True),
            Row(("release_lead_ns",), "ns", "The tap clamp releases before the top switch closes.", positive=True),
            Row(("enable_ns",), "ns", "The enable_time row (flag correct within 2 us).", high=2000, positive=True, key=True),
            Row(("enable_overshoot_mv",), "mV",
                "Scaled to VDDIO = 2.7 V it stays under the 37 mV from that tap to the lowest rising trip.", high=30),
            Row(("step_error_100ns_mv",), "mV", "A tenth of the 20 mV overdrive of the response row.",
                high=2, magnitude=True),
            Row(("kick_mv",), "mV", "Half of the narrowest hysteresis (8 mV), so a kick can't cross the band.",
                low=0, high=4, key=True),
            Row(("tap_off_mv",), "mV", "The clamp holds the tap at ground while disabled.", high=10, magnitude=True),
        ),
    ),
    "level_shifter": Block(
        "level_shifter.sp",
        (
            Row(("off_high_high",), "V", TOP_HIGH, low=3.5),
            Row(("off_low_high",), "V", TOP_HIGH, low=1.4),
            Row(("off_high_low", "off_low_low"), "V", "top_off at ground turns the divider switch fully on.",
                high=0.1, magnitude=True),
            Row(("fall_ns_3v6", "rise_ns_3v6", "fall_ns_1v5", "rise_ns_1v5"), "ns", ENABLE,
                high=200, positive=True, key=True),
            Row(("idle_na_3v6_en_low", "idle_na_3v6_en_high", "idle_na_1v5_en_low", "idle_na_1v5_en_high"), "nA",
                "A settled shifter draws leakage only, where a stuck contention draws microamperes.",
                high=100, magnitude=True, key=True),
        ),
    ),
    "bias": Block(
        "bias.sp",
        (
            Row(("mirror_on_ua",), "uA", "The bias input takes the host's 1 uA with the host mirror saturated.",
                low=0.9, high=1.1, key=True),
            Row(("bias_ready_ns",), "ns", "Half of the enable_time row (flag correct within 2 us).", high=1000, positive=True, key=True),
            Row(("nbias_off_mv",), "mV", "The clamp holds nbias at ground while disabled.", high=10, magnitude=True),
            Row(("out_off_v",), "V", "The comparator outputs are held at vdd while disabled.", low=-0.1, supply=True),
            Row(("mirror_off_na",), "nA", "The open switch passes at most 1 % of the bias.", high=10, magnitude=True),
        ),
    ),
    "comparator": Block(
        "comparator.sp",
        (
            Row(("width_mv",), "mV", "The hysteresis row (8 to 20 mV at the comparator input).", low=8, high=20, key=True),
            Row(("core_delay_ns",), "ns", "The response row (300 ns into 2 pF), which the core alone must meet.", high=300, positive=True, key=True),
        ),
    ),
    "output": Block(
        "output.sp",
        (
            Row(("flag_edges",), "", "Assert, release, disable and enable give one edge each, "
                "and the load swaps while disabled give none.", low=3.99, high=4.01, key=True, limit="exactly 4"),
            Row(("released_flag_v",), "V", "The flag is released above the trip.", low=-0.1, supply=True),
            Row(("asserted_flag_v",), "V", "The flag is asserted below the trip.", high=0.1, magnitude=True),
            Row(("off_flag_v",), "V", "The disabled_flag row (0.1 V while en is low).", high=0.1, magnitude=True),
            Row(("fall_delay_ns",), "ns", "The response row (300 ns into 2 pF), which the stage alone must meet.", high=300, positive=True, key=True),
            Row(("rise_delay_ns",), "ns", "The flag is released again.", positive=True),
            Row(("release_delay_ns",), "ns", "The enable_time row (flag correct within 2 us).", high=2000, positive=True),
            Row(("clamp_cmp_v", "clamp_mirn_v"), "V", "The clamps hold cmp and mirn at ground while disabled.",
                high=0.1, magnitude=True),
        ),
    ),
}


# bench output

def parse(text):
    """Figures printed as 'name = number', and the problems met reading them."""
    figures = {}
    problems = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, token = match.group(1), match.group(2)
        try:
            value = float(token)
        except ValueError:
            problems.append(f"garbled figure line '{line.strip()}'")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} is not a finite number ({token})")
            continue
        if name in figures and figures[name] != value:
            problems.append(f"{name} is printed twice with different values")
            continue
        figures[name] = value
    return figures, problems


def bench_message(text, stem):
    """The bench's own last message, which names the reason when it stops itself."""
    found = ""
    for line in text.splitlines():
        match = MESSAGE.match(line.strip())
        if match and match.group(1) == stem:
            found = line.strip()
    return found


# judging

def worst(values, low=None, high=None, magnitude=False):
    """The (name, value) pair with the least room to its limits; the first on a tie."""
    if not values:
        raise ValueError("no values to compare")

    def room(item):
        value = abs(item[1]) if magnitude else item[1]
        margins = [math.inf]
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values.items(), key=room)


def check(row, figures, setting):
    """The worst figure of a row, its value and why it fails (None when it holds)."""
    values = {name: figures[name] for name in row.figures if name in figures}
    if len(values) < len(row.figures):
        return None, None, None
    low, high = row.bounds(setting)
    unit = f" {row.unit}" if row.unit else ""

    # refuse a failed measure first, since its preset -1 meets a lone maximum
    if row.positive:
        for name, value in values.items():
            if value <= 0:
                return name, value, f"{name} is {value:.5g}{unit}, below its row of {row.text()}"

    name, value = worst(values, low, high, row.magnitude)
    measured = abs(value) if row.magnitude else value
    if low is not None and measured < low:
        return name, value, f"{name} is {value:.5g}{unit}, below its row of {row.text()}"
    if high is not None and measured > high:
        side = "outside" if row.magnitude else "above"
        return name, value, f"{name} is {value:.5g}{unit}, {side} its row of {row.text()}"
    return name, value, None


def judge(block_name, corner_name, stdout, returncode, stderr=""):
    """The outcome of one bench run from its printed figures and exit status."""
    block = BLOCKS[block_name]
    setting = kit.corner(corner_name)
    outcome = Outcome(block_name, corner_name)
    figures, problems = parse(stdout)

    # read the exit status and any stop
    if returncode != 0:
        message = bench_message(stdout, Path(block.bench).stem)
        detail = f": '{message}'" if message else ""
        outcome.problems.append(f"the bench exited with status {returncode}{detail}")
    stops = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if STOPPED.search(line)]
    if stops:
        outcome.problems.append(f"ngspice stopped the run ('{stops[0]}')")
    if not figures:
        outcome.problems.append("the bench printed no figure")
    outcome.problems.extend(problems)
    outcome.figures = figures

    # judge each row
    missing = [name for row in block.rows for name in row.figures if name not in figures]
    if missing:
        outcome.problems.append(f"no figure for {', '.join(missing)}")
    for row in block.rows:
        _, _, problem = check(row, figures, setting)
        if problem:
            outcome.problems.append(problem)
    return outcome


def key_figures(outcome):
    """Worst figure of each key row that the run printed."""
    setting = kit.corner(outcome.corner)
    shown = []
    for row in BLOCKS[outcome.block].rows:
        if not row.key:
            continue
        name, value, _ = check(row, outcome.figures, setting)
        if name is not None:
            shown.append(f"{name} {value:.{row.digits}g}")
    return shown


# runs

def run_one(block_name, corner_name, parent, kit_name, init, timeout):
    folder = parent / f"{block_name}-{corner_name}"
    folder.mkdir()
    try:
        deck = prepare(BENCHES / BLOCKS[block_name].bench, corner_name, kit_name=kit_name)
        result = kit.run_in(folder, deck, init, timeout)
    except subprocess.TimeoutExpired:
        return Outcome(block_name, corner_name, problems=[f"ngspice did not finish within {timeout} s"])
    except (kit.KitError, OSError, ValueError) as error:
        return Outcome(block_name, corner_name, problems=[f"the bench could not be run ({error})"])
    return judge(block_name, corner_name, result.stdout, result.returncode, result.stderr)


def run_all(blocks, corners, kit_name, jobs, timeout, keep):
    init = kit.spiceinit(kit_name)
    parent = Path(tempfile.mkdtemp(prefix="crossings-"))
    pairs = [(block, corner) for block in blocks for corner in corners]
    print(f"crossings: {len(pairs)} bench runs, {jobs} at a time, in {parent}", flush=True)
    outcomes = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, block, corner, parent, kit_name, init, timeout): (block, corner)
                   for block, corner in pairs}
        for future in as_completed(futures):
            outcome = future.result()
            outcomes[futures[future]] = outcome
            verdict = "PASS" if outcome.passed else "FAIL"
            print(f"crossings: {outcome.block} at {outcome.corner}: {verdict}", flush=True)
    results = [outcomes[pair] for pair in pairs]
    if keep or not all(outcome.passed for outcome in results):
        print(f"crossings: run folders kept in {parent}")
    else:
        shutil.rmtree(parent)
    return results


# trip row with mismatch

@dataclass
class TripOutcome:
    corner: str
    low: float | None = None
    high: float | None = None
    samples: int = 0
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def trip_config(corners):
    """A configuration that adds the crossings to the monitor's own, for signoff sim."""
    lines = ['include = "signoff/sophy.toml"', 'name = "crossings"', ""]
    for name in corners:
        setting = kit.corner(name)
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{setting["process"]}"',
                  f"vdd = {setting['vdd']:g}", f"temp = {setting['temp']:g}"]
        for key in ("res", "cap"):
            if setting[key] != "typ":
                lines.append(f'{key} = "{setting[key]}"')
        lines += [f"params = {{vddio = {setting['vddio']:g}}}", ""]
    return "\n".join(lines)


def trip_window(values_text, corner, samples):
    """Mean - 3 sigma and mean + 3 sigma of the falling trip from signoff's values.csv."""
    where = f"{corner}, 3sigma of {samples} samples"
    found = []
    for line in values_text.splitlines()[1:]:
        fields = next(csv.reader([line]), [])
        if len(fields) < 3 or fields[0] != "trip_fall":
            continue
        if fields[1] != where:
            raise ValueError(f"trip_fall is given for '{fields[1]}', not for '{where}'")
        try:
            found.append(float(fields[2]))
        except ValueError:
            raise ValueError(f"garbled trip_fall value '{fields[2]}'") from None
    if len(found) != 2:
        raise ValueError(f"expected the two edges of the trip_fall window, found {len(found)} values")
    return min(found), max(found)


def run_trip(corner, config, samples, jobs):
    """The trip row with its mismatch samples at one crossing."""
    out = TRIP_FOLDER / corner
    outcome = TripOutcome(corner, samples=samples)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "trip", "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (TRIP_FOLDER / f"{corner}.log").write_text(result.stdout + result.stderr)
    status = [line for line in result.stdout.splitlines() if line.startswith("row trip_fall")]
    if result.returncode != 0:
        outcome.problems.append(f"signoff sim exited with status {result.returncode}")
    if not status:
        outcome.problems.append("signoff sim printed no trip_fall row")
    elif not TRIP_MET.match(status[0]):
        outcome.problems.append(status[0].removeprefix("row "))
    try:
        outcome.low, outcome.high = trip_window((out / "spec" / "values.csv").read_text(), corner, samples)
    except (OSError, ValueError) as error:
        outcome.problems.append(f"no trip window ({error})")
        return outcome
    if outcome.low < TRIP_LIMITS[0] or outcome.high > TRIP_LIMITS[1]:
        outcome.problems.append(f"window {outcome.low:.4f} to {outcome.high:.4f} V outside "
                                f"{TRIP_LIMITS[0]} to {TRIP_LIMITS[1]} V")
    return outcome


def run_trips(corners, samples, jobs):
    TRIP_FOLDER.mkdir(parents=True, exist_ok=True)
    config = TRIP_FOLDER / "signoff.toml"
    config.write_text(trip_config(corners))
    outcomes = []
    for corner in corners:
        print(f"crossings: trip row with {samples} samples at {corner}", flush=True)
        outcome = run_trip(corner, config, samples, jobs)
        verdict = "PASS" if outcome.passed else "FAIL"
        window = "" if outcome.low is None else f", {outcome.low:.4f} to {outcome.high:.4f} V"
        print(f"crossings: trip at {corner}: {verdict}{window}", flush=True)
        outcomes.append(outcome)
    return outcomes


# page

def page(results, corners, date, trips=()):
    blocks = list(dict.fromkeys(outcome.block for outcome in results))
    by_pair = {(outcome.block, outcome.corner): outcome for outcome in results}
    failed = [outcome for outcome in results if not outcome.passed]
    lines = [
        ".. Generated by sizing/crossings.py (python3 -m sizing.crossings). Rerun it rather than editing this page.",
        "",
        "Corner crossings",
        "================",
        "",
        f"This page is generated by ``python3 -m sizing.crossings`` from its run of {date}.",
        "Every block testbench in ``benches/blocks`` was run once, outside CI, at each",
        "crossing of the specification's ranges that the three project corners leave",
        "out. VDDIO is 3.6 V at every crossing, its highest level, where the level",
        "shifter meets its hardest contention. The level shifter testbench sets its",
        "own rails of 3.6 V and 1.5 V. ``make crossings`` reruns it after you change a",
        "cell.",
        "",
    ]

    # list the crossings
    lines += ["Crossings", "---------", ""]
    rows = []
    for name in corners:
        setting = kit.corner(name)
        rows.append([f"``{name}``", setting["process"], f"{setting['vdd']:g} V", f"{setting['temp']:g} C",
                     setting["res"], setting["cap"], f"{setting['vddio']:g} V"])
    lines += kit.rst_table(["Crossing", "Process", "vdd", "Temperature", "Resistors", "Capacitors", "VDDIO"], rows)
    lines.append("")

    # tabulate the results
    lines += ["Results", "-------", ""]
    lines += [
        f"{len(results) - len(failed)} of {len(results)} runs pass. Each cell gives the verdict and the",
        "worst figure of each key row.",
        "",
    ]
    rows = []
    for block in blocks:
        row = [f"``{block}``"]
        for name in corners:
            outcome = by_pair[(block, name)]
            row.append(["PASS" if outcome.passed else "FAIL", *key_figures(outcome)])
        rows.append(row)
    lines += kit.rst_table(["Block", *[f"``{name}``" for name in corners]], rows)
    lines.append("")

    # give each failure
    lines += ["Failures", "--------", ""]
    if not failed:
        lines += ["No run failed.", ""]
    for outcome in failed:
        reasons = "; ".join(outcome.problems)
        lines += [f"``{outcome.block}`` at ``{outcome.corner}``: {reasons}.", ""]

    # give the trip row at each crossing
    if trips:
        samples = trips[0].samples
        lines += ["Trip row with mismatch", "----------------------", ""]
        lines += [
            f"The whole-monitor trip testbench ran {samples} mismatch samples at each crossing with",
            "``signoff sim`` on the configuration of the monitor, so the whole IP is simulated from",
            "its extracted layout. signoff's mean +/- 3 sigma window of the falling VDDIO trip is",
            f"judged against the specification's {TRIP_LIMITS[0]} to {TRIP_LIMITS[1]} V.",
            "",
        ]
        rows = []
        for outcome in trips:
            window = "none" if outcome.low is None else f"{outcome.low:.4f} to {outcome.high:.4f} V"
            verdict = "PASS" if outcome.passed else "FAIL: " + "; ".join(outcome.problems)
            rows.append([f"``{outcome.corner}``", window, verdict])
        lines += kit.rst_table(["Crossing", "Falling trip, mean +/- 3 sigma", "Verdict"], rows)
        lines.append("")

    # list the rows
    lines += ["Rows", "----", ""]
    lines += [
        "Each figure below is judged against its limit. Where a row holds several figures,",
        "the one with the least room is judged. A run also fails when its testbench exits",
        "with a non-zero status, when ngspice stops the run, and when a figure is missing",
        "or garbled.",
        "",
    ]
    rows = []
    for block in blocks:
        for row in BLOCKS[block].rows:
            rows.append([f"``{block}``", ", ".join(f"``{name}``" for name in row.figures), row.text(), row.reason])
    lines += kit.rst_table(["Block", "Figures", "Limit", "Reason"], rows)
    return "\n".join(lines) + "\n"


def write_page(path, text):
    path = Path(path)
    partial = path.with_suffix(".part")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block testbench at the corner crossings.")
    parser.add_argument("--out", default=str(PAGE))
    parser.add_argument("--corner", action="append", help="a crossing or corner; all crossings when none is given")
    parser.add_argument("--block", action="append", help="one of the blocks; all when none is given")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=1800)
    parser.add_argument("--keep", action="store_true", help="keep the run folders after a clean run")
    parser.add_argument("--trip-samples", type=int, default=TRIP_SAMPLES,
                        help="mismatch samples of the trip row at each crossing; 0 leaves it out")
    args = parser.parse_args(argv)
    corners = args.corner or list(kit.CROSSINGS)
    blocks = args.block or list(BLOCKS)

    # check every name before any run
    try:
        if args.jobs < 1:
            raise ValueError(f"--jobs must be 1 or more, not {args.jobs}")
        for name in corners:
            kit.corner(name)
        for name in blocks:
            if name not in BLOCKS:
                raise ValueError(f"no block {name!r} (known: {', '.join(BLOCKS)})")
            if not (BENCHES / BLOCKS[name].bench).is_file():
                raise ValueError(f"the {name} testbench {BLOCKS[name].bench} is missing")
        kit.model_dir(args.kit)
        if shutil.which("ngspice") is None:
            raise kit.KitError("ngspice is not on PATH")
        if args.trip_samples > 0 and shutil.which("signoff") is None:
            raise kit.KitError("signoff is not on PATH")
    except (kit.KitError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    results = run_all(blocks, corners, args.kit, args.jobs, args.timeout, args.keep)
    trips = run_trips(corners, args.trip_samples, args.jobs) if args.trip_samples > 0 else []
    write_page(args.out, page(results, corners, datetime.date.today().isoformat(), trips))
    failed = [outcome for outcome in [*results, *trips] if not outcome.passed]
    total = len(results) + len(trips)
    print(f"crossings: {total - len(failed)} of {total} runs pass, page written to {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
