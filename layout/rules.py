#!/usr/bin/env python3
# Latch-up and wide-metal spacing checks

import argparse
import bisect
import math
import struct
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# name, rule, layer, wider than (um), run above (um), min. space (um)
SPACING_RULES = [
    ("m1e", "M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("m2e", "M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("m3e", "M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("m4e", "M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("m5e", "M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("m1f", "M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("m2f", "M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("m3f", "M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("m4f", "M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("m5f", "M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("tm2br", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LUB_REACH_UM = 20.0
LUB_STEP_UM = 0.01

# Arcs of the grown ties are drawn as chords that fall inside the true circle by at
# most this much, so a distance can read high by it but never low.
ARC_SAG_UM = 0.0005

GDS_HEADER = 0x00
GDS_ENDLIB = 0x04


class RuleError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


# GDS input

def check_stream(path):
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    data = path.read_bytes()
    if len(data) < 4:
        raise RuleError(f"{path}: empty or too short to be a GDSII stream")
    length, kind = struct.unpack_from(">HB", data, 0)
    if kind != GDS_HEADER or length != 6:
        raise RuleError(f"{path}: not a GDSII stream (no HEADER record)")

    # Walk the record frames once, so that a cut or garbled file is named here
    # and not half-read.
    offset = 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack_from(">HB", data, offset)
        if length < 4 or length % 2:
            raise RuleError(f"{path}: garbled record of length {length} at byte {offset}")
        if offset + length > len(data):
            raise RuleError(f"{path}: truncated inside a record at byte {offset}")
        if kind == GDS_ENDLIB:
            return
        offset += length
    raise RuleError(f"{path}: truncated, no ENDLIB record")


def load_cell(path, name):
    check_stream(path)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    grid = library.precision / 1e-6
    cells = {cell.name: cell for cell in library.cells}
    if not cells:
        raise RuleError(f"{path}: the library holds no cell")

    if name is None:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    elif name in cells:
        cell = cells[name]
    else:
        raise RuleError(f"{path}: no cell named {name}")

    # Refuse references to cells the file does not hold
    for owner in [cell, *cell.dependencies(True)]:
        for reference in owner.references:
            if isinstance(reference.cell, str):
                raise RuleError(f"{path}: cell {owner.name} refers to missing cell {reference.cell}")
    return cell, grid


def region(cell, grid, layer):
    """The flattened layer as a Manhattan region on the database grid."""
    number, datatype = LAYERS[layer]
    edges = []
    for polygon in cell.get_polygons(depth=None, layer=number, datatype=datatype):
        points = []
        for x, y in polygon.points:
            column, row = round(x / grid), round(y / grid)
            if abs(x / grid - column) > 1e-3 or abs(y / grid - row) > 1e-3:
                raise RuleError(f"{layer}: vertex ({x}, {y}) is off the {grid:g} um grid")
            points.append((column, row))
        if len(points) < 3:
            raise RuleError(f"{layer}: polygon of only {len(points)} points")

        # Orient every polygon the same way, so that overlaps add up
        pairs = list(zip(points, points[1:] + points[:1]))
        if sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in pairs) < 0:
            pairs = [(end, start) for start, end in reversed(pairs)]
        for (x0, y0), (x1, y1) in pairs:
            if x0 != x1 and y0 != y1:
                raise RuleError(f"{layer}: non-Manhattan edge at ({x0 * grid:.3f}, {y0 * grid:.3f}), "
                                "only Manhattan geometry is measured")
            if x0 == x1 and y0 != y1:
                edges.append((x0, min(y0, y1), max(y0, y1), 1 if y1 < y0 else -1))
    return from_edges(edges)


# Manhattan regions
# A region is (ys, rows), where rows[k] holds the sorted, disjoint x intervals of the
# strip ys[k] <= y < ys[k + 1]. Coordinates are whole database units.

EMPTY = ([], [])


def merge_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            if high > merged[-1][1]:
                merged[-1] = (merged[-1][0], high)
        else:
            merged.append((low, high))
    return merged


def intersect_intervals(first, second):
    result = []
    i = j = 0
    while i < len(first) and j < len(second):
        low = max(first[i][0], second[j][0])
        high = min(first[i][1], second[j][1])
        if low < high:
            result.append((low, high))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return result


def subtract_intervals(first, second):
    result = []
    start = 0
    for low, high in first:
        while start < len(second) and second[start][1] <= low:
            start += 1
        index = start
        while index < len(second) and second[index][0] < high:
            if second[index][0] > low:
                result.append((low, second[index][0]))
            low = max(low, second[index][1])
            index += 1
        if low < high:
            result.append((low, high))
    return result


def compact(ys, rows):
    kept_ys, kept_rows = [], []
    for index, row in enumerate(rows):
        if kept_rows and kept_rows[-1] == row:
            continue
        kept_ys.append(ys[index])
        kept_rows.append(row)
    if not kept_rows:
        return EMPTY
    kept_ys.append(ys[len(rows)])

    # Trim empty strips at both ends
    first = next((index for index, row in enumerate(kept_rows) if row), None)
    if first is None:
        return EMPTY
    last = max(index for index, row in enumerate(kept_rows) if row)
    return kept_ys[first:last + 2], kept_rows[first:last + 1]


def from_edges(edges):
    """Union of the areas that vertical edges (x, y0, y1, winding) enclose."""
    if not edges:
        return EMPTY
    ys = sorted({y for _, low, high, _ in edges for y in (low, high)})
    edges.sort(key=lambda edge: edge[1])
    active, rows, index = [], [], 0
    for low in ys[:-1]:
        while index < len(edges) and edges[index][1] <= low:
            active.append(edges[index])
            index += 1
        active = [edge for edge in active if edge[2] > low]
        row, winding, start = [], 0, 0
        for x, _, _, sign in sorted(active):
            before = winding
            winding += sign
            if before == 0 and winding != 0:
                start = x
            elif before != 0 and winding == 0 and start < x:
                row.append((start, x))
        rows.append(merge_intervals(row))
    return compact(ys, rows)


def from_rectangles(rectangles):
    edges = []
    for x0, y0, x1, y1 in rectangles:
        if x0 < x1 and y0 < y1:
            edges += [(x0, y0, y1, 1), (x1, y0, y1, -1)]
    return from_edges(edges)


def rectangles(shape):
    ys, rows = shape
    return [(low, ys[index], high, ys[index + 1]) for index, row in enumerate(rows) for low, high in row]


def row_at(shape, y):
    ys, rows = shape
    index = bisect.bisect_right(ys, y) - 1
    return rows[index] if 0 <= index < len(rows) else []


def combine(first, second, operation):
    ys = sorted(set(first[0]) | set(second[0]))
    rows = [operation(row_at(first, low), row_at(second, low)) for low in ys[:-1]]
    return compact(ys, rows) if rows else EMPTY


def union(first, second):
    return combine(first, second, lambda a, b: merge_intervals(a + b))


def intersection(first, second):
    return combine(first, second, intersect_intervals)


def difference(first, second):
    return combine(first, second, subtract_intervals)


def transpose(shape):
    # Rebuild from the horizontal outline alone, which is far shorter than the strips.
    outline = sides(shape)
    edges = [(line, low, high, sign) for facing, sign in (("-y", 1), ("+y", -1))
             for line, spans in outline[facing].items() for low, high in spans]
    return from_edges(edges)


def shrink_rows(shape, distance):
    ys, rows = shape
    if distance >= 0:
        rows = [[(low + distance, high - distance) for low, high in row if high - low > 2 * distance]
                for row in rows]
    else:
        rows = [merge_intervals([(low + distance, high - distance) for low, high in row])
                for row in rows]
    return compact(ys, rows) if rows else EMPTY


def opening(shape, half):
    """Parts of the shape that a square of side 2 * half covers while inside it."""
    for distance in (half, -half):
        shape = transpose(shrink_rows(transpose(shrink_rows(shape, distance)), distance))
    return shape


def components(shape):
    """Groups of rectangles that touch along an edge."""
    ys, rows = shape
    parent = {(index, slot): (index, slot) for index, row in enumerate(rows) for slot in range(len(row))}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for index in range(1, len(rows)):
        below, above = rows[index - 1], rows[index]
        i = j = 0
        while i < len(below) and j < len(above):
            if min(below[i][1], above[j][1]) > max(below[i][0], above[j][0]):
                parent[root((index - 1, i))] = root((index, j))
            if below[i][1] < above[j][1]:
                i += 1
            else:
                j += 1

    groups = {}
    for (index, slot) in parent:
        low, high = rows[index][slot]
        groups.setdefault(root((index, slot)), []).append((low, ys[index], high, ys[index + 1]))
    return list(groups.values())


def sides(shape):
    """Outline pieces as {facing: {line: [(low, high), ...]}}."""
    ys, rows = shape
    found = {"+x": {}, "-x": {}, "+y": {}, "-y": {}}
    for index, row in enumerate(rows):
        for low, high in row:
            found["-x"].setdefault(low, []).append((ys[index], ys[index + 1]))
            found["+x"].setdefault(high, []).append((ys[index], ys[index + 1]))
    for index, y in enumerate(ys):
        below = rows[index - 1] if index > 0 else []
        above = rows[index] if index < len(rows) else []
        for piece in subtract_intervals(below, above):
            found["+y"].setdefault(y, []).append(piece)
        for piece in subtract_intervals(above, below):
            found["-y"].setdefault(y, []).append(piece)
    return {facing: {line: merge_intervals(pieces) for line, pieces in lines.items()}
            for facing, lines in found.items()}


# LU.b

def to_polygons(boxes, grid):
    return [gdstk.rectangle((x0 * grid, y0 * grid), (x1 * grid, y1 * grid)) for x0, y0, x1, y1 in boxes]


def grown(ties, distance, grid):
    points = max(16, math.ceil(math.pi / math.acos(1 - ARC_SAG_UM / distance)))
    return gdstk.offset(ties, distance, join="round", tolerance=points, precision=grid, use_union=True)


def latchup(cell, grid):
    activ = region(cell, grid, "Activ")
    psd = region(cell, grid, "pSD")
    outside = union(region(cell, grid, "NWell"), region(cell, grid, "PWell:block"))

    # Derive N+ Activ and substrate ties in PWell
    nplus = difference(difference(activ, union(psd, region(cell, grid, "nSD:block"))), outside)
    ties = difference(intersection(activ, psd), outside)
    islands = [to_polygons(group, grid) for group in components(nplus)]
    tie_polygons = to_polygons(rectangles(ties), grid)
    progress(f"LU.b: {len(islands)} N+ Activ and {len(components(ties))} substrate tie areas in PWell")

    if not islands:
        progress("LU.b: no N+ Activ in PWell, nothing to judge")
        return 0.0, 0
    if not tie_polygons:
        # An infinite distance fails every upper limit.
        progress("LU.b: no substrate tie at all, every N+ polygon is out of reach")
        return math.inf, len(islands)

    # Count N+ polygons with any part beyond reach
    reach = grown(tie_polygons, LUB_REACH_UM, grid)
    out_of_reach = sum(1 for island in islands if gdstk.boolean(island, reach, "not", precision=grid))

    everything = [polygon for island in islands for polygon in island]

    def covered(steps):
        return not gdstk.boolean(everything, grown(tie_polygons, steps * LUB_STEP_UM, grid), "not",
                                 precision=grid)

    # Bisect on the tie offset in whole steps, seeded by the count at the reach
    ys = nplus[0] + ties[0]
    xs = [x for x0, _, x1, _ in rectangles(nplus) + rectangles(ties) for x in (x0, x1)]
    diagonal = math.hypot(max(xs) - min(xs), max(ys) - min(ys)) * grid
    limit = math.ceil(diagonal / LUB_STEP_UM) + 1
    reach_steps = round(LUB_REACH_UM / LUB_STEP_UM)
    low, high = (reach_steps, max(limit, reach_steps + 1)) if out_of_reach else (0, reach_steps)
    for _ in range(high.bit_length() + 1):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    if high - low > 1 or (high == limit and not covered(high)):
        raise RuleError("LU.b: distance search did not converge")
    far = round(high * LUB_STEP_UM, 2)
    progress(f"LU.b: farthest N+ Activ is {far} um from a tie, "
             f"N+ polygons out of reach: {out_of_reach}")
    return far, out_of_reach


# Wide-metal spacing

def overlap(intervals, start, end):
    return [(max(low, start), min(high, end)) for low, high in intervals if low < end and high > start]


def facing_runs(pieces, neighbours, run):
    """Stretches of neighbours seen straight ahead of each piece over more than run."""
    neighbours = sorted(neighbours)
    lines = [line for line, _, _ in neighbours]
    for line, low, high in pieces:
        hidden = []
        for index in range(bisect.bisect_right(lines, line), len(neighbours)):
            other, start, end = neighbours[index]
            seen = overlap([(low, high)], start, end)
            if not seen:
                continue
            for first, last in subtract_intervals(seen, hidden):
                if last - first > run:
                    yield line, other, first, last
            hidden = merge_intervals(hidden + seen)
            if hidden == [(low, high)]:
                break


def flatten(lines, sign):
    return [(sign * line, low, high) for line, spans in lines.items() for low, high in spans]


def wide_spacing(cell, grid, rule, metal, outline):
    _, label, layer, wider, run, space = rule
    half = wider / 2 / grid
    if abs(half - round(half)) > 1e-6:
        raise RuleError(f"{label}: half of {wider} um is not a whole number of {grid:g} um grid steps")
    source = metal
    if layer == "TopMetal2":
        source = difference(metal, region(cell, grid, "IND"))
    wide = opening(source, round(half))
    if not wide[1]:
        progress(f"{label}: no {layer} line wider than {wider} um, no line qualified")
        return math.inf, 0

    # Keep the wide sides that lie on the metal outline
    edges = {}
    for facing, lines in sides(wide).items():
        edges[facing] = {}
        for line, spans in lines.items():
            kept = intersect_intervals(spans, outline[facing].get(line, []))
            if kept:
                edges[facing][line] = kept

    # Look across each gap, mirrored so that the neighbour lies ahead
    nearest = math.inf
    gaps = []
    for facing, opposite, sign, axis in (("+x", "-x", 1, "x"), ("-x", "+x", -1, "x"),
                                         ("+y", "-y", 1, "y"), ("-y", "+y", -1, "y")):
        pieces = flatten(edges[facing], sign)
        neighbours = flatten(outline[opposite], sign)
        for line, other, first, last in facing_runs(pieces, neighbours, round(run / grid)):
            distance = other - line
            nearest = min(nearest, distance)
            if distance < round(space / grid):
                near, far = sorted((sign * line, sign * other))
                gaps.append((near, first, far, last) if axis == "x" else (first, near, last, far))

    if nearest == math.inf:
        progress(f"{label}: {layer} lines wider than {wider} um have no neighbour over a run "
                 f"above {run} um, no line qualified")
        return math.inf, 0
    violations = len(components(from_rectangles(gaps)))
    nearest = round(nearest * grid, 6)
    progress(f"{label}: smallest space beside a wide {layer} line is {nearest} um, "
             f"{violations} below {space} um")
    return nearest, violations


# Report

def measure(path, name):
    progress(f"reading {path}")
    cell, grid = load_cell(path, name)
    progress(f"measuring cell {cell.name} on a {grid:g} um grid")

    figures = []
    far, out_of_reach = latchup(cell, grid)
    figures += [("lub_far_um", far), ("lub_out_of_reach", out_of_reach)]

    metals = {}
    for rule in SPACING_RULES:
        layer = rule[2]
        if layer not in metals:
            metal = region(cell, grid, layer)
            metals[layer] = (metal, sides(metal))
        space, violations = wide_spacing(cell, grid, rule, *metals[layer])
        figures += [(f"{rule[0]}_space_um", space), (f"{rule[0]}_violations", violations)]
    return figures


def misses(figures):
    """Rules that the figures break, each with its reason."""
    values = dict(figures)
    found = []
    if values["lub_out_of_reach"] > 0 or values["lub_far_um"] > LUB_REACH_UM:
        found.append(f"LU.b: N+ Activ {text(values['lub_far_um'])} um from a tie, "
                     f"{values['lub_out_of_reach']} areas out of reach")
    for name, rule, layer, wider, run, space in SPACING_RULES:
        if values[f"{name}_violations"] > 0:
            found.append(f"{rule}: {values[f'{name}_violations']} places below {space} um on {layer}")
    return found


def text(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return repr(round(value, 6))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of a Manhattan SG13G2 layout.",
        epilog="Figures: lub_far_um (largest distance from N+ Activ in PWell to a substrate tie, "
               "inf without any tie), lub_out_of_reach (N+ polygons with any part beyond 20 um), "
               "and for each of m1e to m5e, m1f to m5f and tm2br, NAME_space_um (smallest space "
               "beside a qualifying wide line, inf where none qualified) and NAME_violations.")
    parser.add_argument("gds", type=Path, help="GDSII file")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--check", action="store_true", help="exit 3 when a rule is broken")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {text(value)}")
    if not args.check:
        return 0

    # judge every rule
    broken = misses(figures)
    for reason in broken:
        print(f"rules: FAIL {reason}", file=sys.stderr)
    if broken:
        return 3
    progress(f"LU.b and {len(SPACING_RULES)} spacing rules met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
