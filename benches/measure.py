#!/usr/bin/env python3
"""SOPHY bench measurements"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# trip points are read this long before each flag edge
READ_BEFORE_S = 1e-6

# fixed answers of the tap range sweep (2.842 x 9/44 and the highest falling trip plus widest width)
ASSERT_AT_OR_BELOW_V = 0.5813
RELEASE_AT_OR_ABOVE_V = 0.6251

# lowest allowed falling trip, below which a rising ramp must keep the flag asserted
LOWEST_TRIP_V = 2.842

# fixed answers of the overvoltage tap range sweep (3.554 x 23/132, and 3.415 x 23/132 less the widest width)
OV_ASSERT_AT_OR_ABOVE_V = 0.6193
OV_RELEASE_AT_OR_BELOW_V = 0.5750


# enables of the reenable bench: the first, then after 0.1, 0.5, 1 and 2 us low
REENABLE_CYCLES = 5


class MeasureError(Exception):
    pass


# figures for signoff

def print_figures(figures):
    """One "name = number" line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# SPICE numbers

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with an optional scale suffix (m is milli, meg is mega)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not a finite number")
    return value


# waveform files

def read_wave(path, names, scale="time"):
    """Read a wrdata file written with wr_vecnames and wr_singlescale; check its columns.

    A transient's scale is time and must increase. With scale None the first column
    may have any name, as a DC sweep's does, and is returned as "scale".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds fewer than two points")
    header = lines[0]
    if header[1:] != list(names) or (scale is not None and header[0] != scale):
        raise MeasureError(f"{path.name} has columns {header}, expected {[scale or 'a scale', *names]}")
    keys = [scale or "scale", *names]
    columns = {name: [] for name in keys}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(keys):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number} holds NaN or an infinity")
        for name, value in zip(keys, values):
            columns[name].append(value)
    time = columns[keys[0]]
    if scale == "time" and any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path.name} time does not increase")
    return columns


def crossings(time, values, level, direction):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if direction == "rise" and before < level <= after or direction == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def at(time, values, when):
    """Value at one time, by linear interpolation."""
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= when <= time[-1] + slack:
        raise MeasureError(f"time {when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span if span > 0 else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(time, values, start, stop):
    return [value for moment, value in zip(time, values) if start <= moment <= stop]


def one_edge_each(time, flag, threshold):
    """The single falling and single rising flag edge; any other count fails."""
    falls = crossings(time, flag, threshold, "fall")
    rises = crossings(time, flag, threshold, "rise")
    if len(falls) != 1 or len(rises) != 1:
        raise MeasureError(f"expected exactly one falling and one rising flag edge, got {len(falls)} and {len(rises)}")
    return falls[0], rises[0]


# figures

def trip(wave, vdd, vref=0.6):
    """Falling trip at VDDIO, and width, midpoint and kick at the tap."""
    time, flag, tap = wave["time"], wave["bor_n"], wave["tap"]
    fall, rise = one_edge_each(time, flag, vdd / 2)
    if rise < fall:
        raise MeasureError("the flag rose before it fell: the ramp did not start with the flag released")
    tap_fall = at(time, tap, fall - READ_BEFORE_S)
    tap_rise = at(time, tap, rise - READ_BEFORE_S)
    return {
        "fall_v": at(time, wave["vddio"], fall),
        "width_mv": 1e3 * (tap_rise - tap_fall),
        "midpoint_mv": 1e3 * ((tap_rise + tap_fall) / 2 - vref),
        "kick_mv": max(kick(time, tap, fall), kick(time, tap, rise)),
    }


def ov_trip(wave, vdd, vref=0.6):
    """Rising overvoltage trip at VDDIO, and width, midpoint and kick at the overvoltage tap.

    The ramp goes up first, so ov_n falls at the rising trip and rises at the falling one.
    """
    figures = trip({"time": wave["time"], "bor_n": wave["ov_n"], "tap": wave["ov_tap"], "vddio": wave["vddio"]},
                   vdd, vref)
    return {
        "rise_v": figures["fall_v"],
        "width_mv": -figures["width_mv"],
        "midpoint_mv": figures["midpoint_mv"],
        "kick_mv": figures["kick_mv"],
    }


def kick(time, tap, edge, fit_span=2e-6, look_before=1e-6, look_after=2e-6):
    """Largest departure of the tap from its ramp around a flag edge, in mV."""
    start = edge - look_before - fit_span
    points = [(moment, value) for moment, value in zip(time, tap) if start <= moment <= edge - look_before]
    if len(points) < 2:
        raise MeasureError("too few points before the edge to fit the tap ramp")
    mean_t = sum(moment for moment, _ in points) / len(points)
    mean_v = sum(value for _, value in points) / len(points)
    spread = sum((moment - mean_t) ** 2 for moment, _ in points)
    slope = sum((moment - mean_t) * (value - mean_v) for moment, value in points) / spread if spread else 0.0
    worst = 0.0
    for moment, value in zip(time, tap):
        if edge - look_before <= moment <= edge + look_after:
            worst = max(worst, abs(value - (mean_v + slope * (moment - mean_t))))
    return 1e3 * worst


def step_edge(wave, vdd, direction, after=None, flag="bor_n", follows=True):
    """Delay from the middle of the steepest VDDIO step in one direction to the flag's edge, in s.

    The brown-out flag follows VDDIO and the overvoltage flag (follows False) moves against it.
    The flag must start on the side it leaves. The step is sought after the time given, and no
    flag edge back may follow before the next step.
    """
    time, vddio, flag = wave["time"], wave["vddio"], wave[flag]
    sign = -1 if direction == "fall" else 1
    name = "falling" if direction == "fall" else "rising"
    edge = direction if follows else ("rise" if direction == "fall" else "fall")
    first = 1 if after is None else next((k for k in range(1, len(time)) if time[k - 1] >= after), len(time))
    rates = [(k - 1, sign * (vddio[k] - vddio[k - 1]) / (time[k] - time[k - 1])) for k in range(first, len(time))]
    if not rates:
        raise MeasureError(f"no {name} VDDIO step found")
    steepest, rate = max(rates, key=lambda item: item[1])
    if rate < 1e3:
        raise MeasureError(f"no {name} VDDIO step found")
    before = at(time, vddio, max(time[0], time[steepest] - 50e-9))
    after_level = at(time, vddio, min(time[-1], time[steepest + 1] + 50e-9))
    middle = crossings(time, vddio, (before + after_level) / 2, direction)
    if not middle:
        raise MeasureError(f"the {name} VDDIO step has no middle crossing")
    step = min(middle, key=lambda moment: abs(moment - time[steepest]))
    level = at(time, flag, step)
    if edge == "fall" and level < 0.9 * vdd:
        raise MeasureError(f"the flag was not released before the {name} step, so no edge is timed")
    if edge == "rise" and level > 0.1 * vdd:
        raise MeasureError(f"the flag was not asserted before the {name} step, so no edge is timed")
    edges = [moment for moment in crossings(time, flag, vdd / 2, edge) if moment > step]
    if not edges:
        raise MeasureError(f"the flag did not follow the {name} step")
    back = "rise" if edge == "fall" else "fall"
    if any(moment > edges[0] for moment in crossings(time, flag, vdd / 2, back)):
        raise MeasureError(f"the flag moved back after the {name} step")
    return step, edges[0] - step


def response(wave, vdd, flag="bor_n", asserting="fall"):
    """Delays from the middle of each VDDIO step to the flag's edge, in ns.

    The step that asserts the flag (falling for the brown-out flag, rising for the
    overvoltage one) gives delay_ns. A step back after it, where the bench has one,
    releases the flag and gives release_ns.
    """
    time, vddio = wave["time"], wave["vddio"]
    releasing = "rise" if asserting == "fall" else "fall"
    follows = asserting == "fall"
    sign = 1 if releasing == "rise" else -1
    back = [k for k in range(1, len(time)) if sign * (vddio[k] - vddio[k - 1]) / (time[k] - time[k - 1]) > 1e3]
    if not back:
        step, delay = step_edge(wave, vdd, asserting, flag=flag, follows=follows)
        return {"delay_ns": 1e9 * delay}
    split = time[back[-1] - 1] - 100e-9
    first = {name: [value for moment, value in zip(time, values) if moment <= split] for name, values in wave.items()}
    step, delay = step_edge(first, vdd, asserting, flag=flag, follows=follows)
    if step >= split:
        raise MeasureError("the releasing VDDIO step comes before the asserting one")
    _, release = step_edge(wave, vdd, releasing, after=split, flag=flag, follows=follows)
    return {"delay_ns": 1e9 * delay, "release_ns": 1e9 * release}


def count_edges(wave, vdd):
    time, flag = wave["time"], wave["bor_n"]
    return len(crossings(time, flag, vdd / 2, "rise")) + len(crossings(time, flag, vdd / 2, "fall"))


def worst_count(counts, wanted):
    """The count farthest from the wanted one (the larger on a tie)."""
    if not counts:
        raise MeasureError("no edge counts")
    return max(counts, key=lambda count: (abs(count - wanted), count))


def ripple(waves, vdd):
    counts = {name: count_edges(wave, vdd) for name, wave in waves.items()}
    figures = {f"edges_{name}": count for name, count in counts.items()}
    figures["edges"] = worst_count(list(counts.values()), 2)
    return figures


def taprange(wave, vdd, tap="tap", flag="bor_n", below=(ASSERT_AT_OR_BELOW_V, "low"),
             above=(RELEASE_AT_OR_ABOVE_V, "high")):
    """Time the flag is wrong where its answer is fixed, in us.

    The flag's answer is fixed at and below one tap level and at and above another.
    """
    time, tap, flag = wave["time"], wave[tap], wave[flag]
    (low_level, low_answer), (high_level, high_answer) = below, above
    wrong = 0.0
    for index in range(1, len(time)):
        middle_tap = (tap[index] + tap[index - 1]) / 2
        high_flag = (flag[index] + flag[index - 1]) / 2 >= vdd / 2
        if middle_tap <= low_level and high_flag != (low_answer == "high"):
            wrong += time[index] - time[index - 1]
        elif middle_tap >= high_level and high_flag != (high_answer == "high"):
            wrong += time[index] - time[index - 1]
    if max(tap) < high_level or min(tap) > low_level:
        raise MeasureError("the tap sweep did not reach both fixed regions")
    return {"wrong_us": 1e6 * wrong}


def ov_taprange(wave, vdd):
    """Time ov_n is wrong where its answer is fixed, in us."""
    return taprange(wave, vdd, tap="ov_tap", flag="ov_n", below=(OV_RELEASE_AT_OR_BELOW_V, "high"),
                    above=(OV_ASSERT_AT_OR_ABOVE_V, "low"))


def enable(wave, vdd, band=("bor_n_band_low", "bor_n_band_high")):
    """Ready and disable times at a healthy VDDIO, and the flag while disabled, low and inside the band."""
    time = wave["time"]
    starts = crossings(time, wave["en"], vdd / 2, "rise")
    stops = crossings(time, wave["en"], vdd / 2, "fall")
    if len(starts) != 1 or len(stops) != 1 or stops[0] <= starts[0]:
        raise MeasureError(f"expected one enable pulse, got {len(starts)} rising and {len(stops)} falling en edges")
    start, stop = starts[0], stops[0]
    healthy = wave["bor_n"]
    if max(window(time, healthy, start, stop)) < 0.9 * vdd:
        raise MeasureError("the flag was not released at the healthy VDDIO before en fell")
    rises = [moment for moment in crossings(time, healthy, vdd / 2, "rise") if start < moment < stop]
    if not rises:
        raise MeasureError("no release after enable")
    falls = [moment for moment in crossings(time, healthy, vdd / 2, "fall") if moment > rises[-1]]
    if not falls or at(time, healthy, time[-1]) > 0.1 * vdd:
        raise MeasureError("the flag was not asserted after en fell")
    missing = [name for name in band if name not in wave]
    if missing:
        raise MeasureError(f"no wave for {', '.join(missing)}")
    low = window(time, wave["bor_n_low"], start, time[-1])
    off = window(time, healthy, 0, start) + window(time, wave["bor_n_low"], 0, start)
    inside = [max(window(time, wave[name], start, time[-1])) for name in band]
    return {
        "ready_ns": 1e9 * (rises[-1] - start),
        "disable_ns": 1e9 * (falls[0] - stop),
        "low_flag_v": max(low),
        "off_flag_v": max(off),
        "band_flag_v": max(inside),
    }


def reenable(wave, vdd):
    """Time from each rising en edge until the flag last enters 90 % of vdd, and the low time before it.

    The first enable follows the run's start with en low. Each enable must end with the flag
    released before en falls again, or at the end of the run after the last one.
    """
    time, flag, half = wave["time"], wave["bor_n"], vdd / 2
    starts = crossings(time, wave["en"], half, "rise")
    stops = crossings(time, wave["en"], half, "fall")
    if not starts or len(stops) not in (len(starts), len(starts) - 1):
        raise MeasureError(f"expected en to rise and fall in turn, got {len(starts)} rising and {len(stops)} falling edges")
    if any(not (start < stop) for start, stop in zip(starts, stops)) or \
            any(not (stop < start) for stop, start in zip(stops, starts[1:])):
        raise MeasureError("the en edges do not alternate")
    ends = stops + [time[-1]] if len(stops) < len(starts) else stops
    cycles = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        low_s = start - stops[index - 1] if index else None
        if at(time, flag, start) > 0.1 * vdd:
            raise MeasureError(f"the flag was not asserted when en rose at {start * 1e6:.3f} us")
        if at(time, flag, end) < 0.9 * vdd:
            raise MeasureError(f"the flag was not released {1e6 * (end - start):.2f} us after en rose "
                               f"at {start * 1e6:.3f} us")
        entries = [moment for moment in crossings(time, flag, 0.9 * vdd, "rise") if start < moment <= end]
        cycles.append((low_s, entries[-1] - start))
    return cycles


def powerup(wave, vdd):
    """Highest flag level before its release on a rising VDDIO ramp."""
    time, vddio, flag = wave["time"], wave["vddio"], wave["bor_n"]
    if flag[-1] < 0.9 * vdd:
        raise MeasureError("the flag was not released at the top of the ramp")
    rises = crossings(time, flag, vdd / 2, "rise")
    if not rises:
        raise MeasureError("the flag was released from the start")
    release = rises[-1]
    if at(time, vddio, release) < LOWEST_TRIP_V:
        return {"glitch_v": max(flag)}
    return {"glitch_v": max(window(time, flag, time[0], release - READ_BEFORE_S))}


def read_schedule(path):
    """Windows of fixed flag answers: lines 'expect [FLAG] START STOP low|high', bor_n where no flag is named."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    windows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 4:
            fields.insert(1, "bor_n")
        if len(fields) != 5 or fields[0] != "expect" or fields[4] not in ("low", "high"):
            raise MeasureError(f"unparsed schedule line: {line!r}")
        try:
            start, stop = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"unparsed schedule line: {line!r}") from None
        if stop <= start:
            raise MeasureError(f"empty schedule window: {line!r}")
        windows.append((start, stop, fields[4], fields[1]))
    if not windows:
        raise MeasureError(f"{path.name} holds no windows")
    return windows


def function(wave, vdd, windows, step=0.5e-6):
    """Wrong flag states, checked every half microsecond inside each fixed window."""
    time = wave["time"]
    errors = 0
    checks = 0
    for start, stop, expected, name in windows:
        if name not in wave:
            raise MeasureError(f"the schedule names {name}, which the bench did not write")
        flag = wave[name]
        count = int(math.floor((stop - start) / step + 1e-6))
        for index in range(count + 1):
            level = at(time, flag, min(start + index * step, stop))
            wrong = level > 0.2 * vdd if expected == "low" else level < 0.8 * vdd
            errors += wrong
            checks += 1
    return {"errors": errors, "checks": checks}


def single_edge(time, values, threshold, direction, name):
    found = crossings(time, values, threshold, direction)
    if len(found) != 1:
        raise MeasureError(f"expected one {direction} of {name}, got {len(found)}")
    return found[0]


def drop(values):
    """Largest fall of a signal below its highest earlier value."""
    highest, largest = values[0], 0.0
    for value in values:
        highest = max(highest, value)
        largest = max(largest, highest - value)
    return largest


def modes(wave, vdd):
    """Flag glitches at mode changes, and ov_n edges when enabled during an overvoltage.

    Copy a holds en high at 3.3 V while ov_en pulses, copy b holds ov_en high at 3.3 V while
    en rises, and copy c holds ov_en high during an overvoltage while en rises, then drops ov_en.
    """
    time, half = wave["time"], vdd / 2
    window_on = single_edge(time, wave["ov_en_a"], half, "rise", "ov_en_a")
    window_off = single_edge(time, wave["ov_en_a"], half, "fall", "ov_en_a")
    enabled = single_edge(time, wave["en_b"], half, "rise", "en_b")
    released = single_edge(time, wave["ov_en_c"], half, "fall", "ov_en_c")
    if not window_on < window_off or not enabled < released:
        raise MeasureError("the mode edges come in the wrong order")
    if at(time, wave["bor_n_a"], window_on) < 0.9 * vdd:
        raise MeasureError("bor_n_a was not released before ov_en rose")
    end = time[-1]

    # flags that must hold still
    dips = {
        "bor_n_a": vdd - min(window(time, wave["bor_n_a"], window_on - READ_BEFORE_S, end)),
        "ov_n_a": vdd - min(wave["ov_n_a"]),
        "ov_n_b": vdd - min(wave["ov_n_b"]),
        "ov_n_c": vdd - min(window(time, wave["ov_n_c"], 0, enabled)),
        "bor_n_b": max(window(time, wave["bor_n_b"], 0, enabled)),
    }

    # bor_n_b releases once: its largest drop below an earlier level after the release edge
    rises = [moment for moment in crossings(time, wave["bor_n_b"], half, "rise") if moment > enabled]
    dips["bor_n_b_after"] = drop(window(time, wave["bor_n_b"], rises[0], end)) if rises else vdd

    # ov_n_c asserts once while enabled, and is high again after ov_en falls
    edges = sum(1 for direction in ("rise", "fall") for moment in crossings(time, wave["ov_n_c"], half, direction)
                if enabled < moment < released)
    dips["ov_n_c_after"] = vdd - wave["ov_n_c"][-1]
    return {"glitch_v": max(dips.values()), "ov_edges": edges, **{f"dip_{name}_v": dip for name, dip in dips.items()}}


# operating points of the stress states

def read_raw(path):
    """Read an ASCII ngspice raw file into named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path.name} is not an ASCII raw file") from None
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path.name}: unparsed value line {line!r}") from None
    if not numbers or len(numbers) % count:
        raise MeasureError(f"{path.name} holds {len(numbers)} values for {count} variables")
    columns = {name: numbers[k::count] for k, name in enumerate(names)}
    return columns


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


def read_cells(path):
    """Subcircuits of a netlist and the files it includes: name -> (ports, lines)."""
    cells = {}
    path = Path(path)
    current = None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        include = INCLUDE.match(line)
        if include:
            cells.update(read_cells(path.parent / include.group(1).strip("'\"")))
            continue
        header = SUBCKT.match(line)
        if header:
            current = header.group(1).lower()
            ports = [word.lower() for word in header.group(2).split() if "=" not in word]
            cells[current] = (ports, [])
            continue
        if line.lower().startswith(".ends"):
            current = None
            continue
        if current is not None and not line.startswith("+"):
            cells[current][1].append(line.lower())
    return cells


def lv_devices(cells, cell, prefix="", names=None):
    """Terminal nets of every sg13_lv device of the cell, in hierarchical names."""
    ports, lines = cells[cell]
    names = names or {port: port for port in ports}
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].startswith("x"):
            continue
        model = words[-1]
        nets = [names.get(net, prefix + net) for net in words[1:-1]]
        if model.startswith("sg13_lv_"):
            found.append((prefix + words[0], tuple(nets)))
        elif model in cells:
            child_ports = cells[model][0]
            if len(child_ports) != len(nets):
                raise MeasureError(f"{words[0]} has {len(nets)} nets for {len(child_ports)} ports of {model}")
            found += lv_devices(cells, model, f"{prefix}{words[0]}.", dict(zip(child_ports, nets)))
    return found


def lv_nets(cells, cell, prefix="", names=None):
    """Hierarchical names of every net that an sg13_lv device of the cell touches."""
    return {net for _, terminals in lv_devices(cells, cell, prefix, names) for net in terminals}


def stress(states, transient, nets, devices=()):
    """Highest voltage between any two lv nets in settled states, and the highest across one lv
    device's own terminals during a transient (across any two lv nets where no devices are given)."""
    def spread(columns, index, group=None):
        levels = [columns[net][index] if net != "0" else 0.0 for net in (group or nets)]
        return max(levels) - min(levels)

    def check(columns, name):
        missing = [net for net in nets if net != "0" and net not in columns]
        if missing:
            raise MeasureError(f"{name} lacks nets {sorted(missing)[:5]}")

    if not states:
        raise MeasureError("no settled states")
    settled = []
    for name, columns in states.items():
        check(columns, name)
        settled.append(spread(columns, -1))
    check(transient, "transient")
    length = len(transient["time"])
    if devices:
        groups = [tuple(net if net == "0" else f"v({net})" for net in terminals) for _, terminals in devices]
        missing = {net for group in groups for net in group if net != "0" and net not in transient}
        if missing:
            raise MeasureError(f"transient lacks device nets {sorted(missing)[:5]}")
        peak = max(spread(transient, index, group) for index in range(length) for group in set(groups))
    else:
        peak = max(spread(transient, index) for index in range(length))
    return {"lv_max_v": max(settled), "lv_peak_v": peak, "states": len(settled)}


def stress_nets(top_cell_file, dut_prefix, port_nets):
    """lv nets of the monitor in ngspice's raw-file names, and each lv device's terminals."""
    cells = read_cells(top_cell_file)
    if "sophy" not in cells:
        raise MeasureError("the top cell sophy is missing")
    ports = cells["sophy"][0]
    mapping = {port: port_nets[port] for port in ports}
    nets = lv_nets(cells, "sophy", dut_prefix, mapping)
    devices = lv_devices(cells, "sophy", dut_prefix, mapping)
    return {net if net == "0" else f"v({net})" for net in nets}, devices


# command line

def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(value)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def run(bench):
    here = folder()
    vdd = supply()
    if bench == "trip":
        return trip(read_wave(here / "trip.txt", ["tap", "vddio", "bor_n"]), vdd)
    if bench == "ov_trip":
        return ov_trip(read_wave(here / "ov_trip.txt", ["ov_tap", "vddio", "ov_n"]), vdd)
    if bench == "window_trip":
        wave = read_wave(here / "window_trip.txt", ["tap", "vddio", "bor_n", "window_tap", "window_bor_n"])
        alone = trip(wave, vdd)
        window = trip({"time": wave["time"], "tap": wave["window_tap"], "vddio": wave["vddio"],
                       "bor_n": wave["window_bor_n"]}, vdd)
        return {"fall_v": alone["fall_v"], "window_fall_v": window["fall_v"],
                "shift_mv": 1e3 * abs(window["fall_v"] - alone["fall_v"])}
    if bench == "ov_response":
        return response(read_wave(here / "ov_response.txt", ["vddio", "ov_n"]), vdd, flag="ov_n", asserting="rise")
    if bench == "ov_taprange":
        return ov_taprange(read_wave(here / "ov_taprange.txt", ["ov_tap", "ov_n"]), vdd)
    if bench == "modes":
        columns = ["en_b", "ov_en_a", "ov_en_c", "bor_n_a", "ov_n_a", "bor_n_b", "ov_n_b", "ov_n_c"]
        return modes(read_wave(here / "modes.txt", columns), vdd)
    if bench == "response":
        return response(read_wave(here / "response.txt", ["vddio", "bor_n"]), vdd)
    if bench == "ripple":
        waves = {
            name: read_wave(here / f"ripple_{name}.txt", ["bor_n"]) for name in ("50k", "1m")
        }
        return ripple(waves, vdd)
    if bench == "taprange":
        return taprange(read_wave(here / "taprange.txt", ["tap", "bor_n"]), vdd)
    if bench == "enable":
        columns = ["en", "bor_n", "bor_n_low", "bor_n_band_low", "bor_n_band_high"]
        return enable(read_wave(here / "enable.txt", columns), vdd)
    if bench == "reenable":
        figures = {}
        for level in ("3v0", "above"):
            wave = read_wave(here / f"reenable_{level}.txt", ["en", "bor_n"])
            cycles = reenable(wave, vdd)
            if len(cycles) != REENABLE_CYCLES:
                raise MeasureError(f"reenable_{level}.txt holds {len(cycles)} enables, expected {REENABLE_CYCLES}")
            for low_s, ready_s in cycles:
                after = "first" if low_s is None else f"off{round(1e9 * low_s)}"
                figures[f"ready_{level}_{after}_ns"] = 1e9 * ready_s
        return {"ready_ns": max(figures.values()), **figures}
    if bench == "powerup":
        figures = {}
        for name in ("fast", "slow"):
            figures[name] = powerup(read_wave(here / f"powerup_{name}.txt", ["vddio", "bor_n"]), vdd)
        return {
            "glitch_v": max(figure["glitch_v"] for figure in figures.values()),
            **{f"glitch_{name}_v": figure["glitch_v"] for name, figure in figures.items()},
        }
    if bench == "function":
        wave = read_wave(here / "function.txt", ["bor_n"])
        return function(wave, vdd, read_schedule(here / "schedule.txt"))
    if bench == "window_function":
        wave = read_wave(here / "window_function.txt", ["vddio", "en", "ov_en", "bor_n", "ov_n"])
        return function(wave, vdd, read_schedule(here / "schedule.txt"))
    if bench == "stress":
        ports = {
            "vddio": "xh.vddio", "vdd": "xh.vdd", "vss": "0", "vref": "xh.vref",
            "ibias": "xh.ibias", "en": "xh.en", "ov_en": "xh.ov_en", "bor_n": "bor_n", "ov_n": "ov_n",
        }
        # The deck as run holds the top cell that was simulated, schematic or extracted.
        nets, devices = stress_nets(here / "run.sp", "xh.xdut.", ports)
        states = {path.name: read_raw(path) for path in sorted(here.glob("state_*"))}
        return stress(states, read_raw(here / "transient.raw"), nets, devices)
    raise MeasureError(f"no bench {bench!r}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
