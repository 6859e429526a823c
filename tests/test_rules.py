# Layout rule checks

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT))

from sizing import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def kit_layers():
    """Layer and datatype of each of the script's layers, read from the kit's KLayout layer table."""
    table = kit.model_dir().parents[1] / "klayout" / "tech" / "sg13g2.lyp"
    found = {(name, purpose): (int(layer), int(datatype)) for name, purpose, layer, datatype in
             re.findall(r"<name>(\w+)\.(\w+)</name>\s*<source>(\d+)/(\d+)</source>", table.read_text())}
    layers = {}
    for name in rules.LAYERS:
        base, _, purpose = name.partition(":")
        layers[name] = found[(base, purpose or "drawing")]
    return layers


# drawn from the kit's numbers, so a slip in the script's table fails the cases as well
LAYERS = kit_layers()

RULE_PREFIXES = ["m1e", "m2e", "m3e", "m4e", "m5e", "m1f", "m2f", "m3f", "m4f", "m5f", "tm2br"]
NAMES = ["lub_far_um", "lub_out_of_reach"] + [
    f"{prefix}_{kind}" for prefix in RULE_PREFIXES for kind in ("space_um", "violations")]


def test_script_layers_are_the_kits():
    assert rules.LAYERS == LAYERS


def draw(path, boxes, name="TOP"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def island(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def turn(boxes, quarters):
    turned = []
    for layer, x0, y0, x1, y1 in boxes:
        for _ in range(quarters):
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        turned.append((layer, x0, y0, x1, y1))
    return turned


def measure(tmp_path, capsys, boxes):
    path = draw(tmp_path / "case.gds", boxes)
    assert rules.main([str(path)]) == 0
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, captured.err


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# LU.b

def test_lub_island_25um_from_tie_reads_25(tmp_path, capsys):
    figures, _ = measure(tmp_path, capsys, tie(0, 0, 1, 10) + island(20, 2, 26, 8))
    assert figures["lub_far_um"] == pytest.approx(25, abs=0.05)
    assert figures["lub_out_of_reach"] == 1


def test_lub_island_within_reach_passes(tmp_path, capsys):
    figures, _ = measure(tmp_path, capsys, tie(0, 0, 1, 10) + island(5, 2, 10, 8))
    assert figures["lub_far_um"] == pytest.approx(9, abs=0.05)
    assert figures["lub_out_of_reach"] == 0


def test_lub_butted_tie_splits_activ_at_psd(tmp_path, capsys):
    boxes = [("Activ", 0, 0, 12, 2), ("pSD", -0.5, -0.5, 1, 2.5)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["lub_far_um"] == pytest.approx(11, abs=0.05)
    assert figures["lub_out_of_reach"] == 0


def test_lub_distance_is_euclidean(tmp_path, capsys):
    figures, _ = measure(tmp_path, capsys, tie(0, 0, 1, 1) + island(13, 13, 14, 14))
    assert figures["lub_far_um"] == pytest.approx(math.hypot(13, 13), abs=0.05)
    assert figures["lub_out_of_reach"] == 0


def test_lub_judges_every_part_of_an_island(tmp_path, capsys):
    figures, _ = measure(tmp_path, capsys, tie(0, 0, 1, 10) + island(2, 2, 30, 8))
    assert figures["lub_far_um"] == pytest.approx(29, abs=0.05)
    assert figures["lub_out_of_reach"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lub_reports_the_farthest_island(tmp_path, capsys, order):
    islands = [island(5, 1, 16, 3), island(5, 6, 25, 8)][::order]
    figures, _ = measure(tmp_path, capsys, tie(0, 0, 1, 10) + islands[0] + islands[1])
    assert figures["lub_far_um"] == pytest.approx(24, abs=0.05)
    assert figures["lub_out_of_reach"] == 1


def test_lub_without_any_tie_can_never_pass(tmp_path, capsys):
    # The distance reads inf, which is above every upper limit.
    boxes = island(0, 0, 2, 2) + island(10, 0, 12, 2) + tie(40, 0, 41, 1) + [("NWell", 39, -1, 42, 2)]
    figures, errors = measure(tmp_path, capsys, boxes)
    assert math.isinf(figures["lub_far_um"]) and figures["lub_far_um"] > 0
    assert figures["lub_out_of_reach"] == 2
    assert "no substrate tie" in errors


@pytest.mark.parametrize("layer", ["NWell", "PWell:block", "nSD:block"])
def test_lub_leaves_out_activ_that_is_not_nplus_in_pwell(tmp_path, capsys, layer):
    boxes = tie(0, 0, 1, 10) + island(60, 2, 62, 8) + [(layer, 59, 1, 63, 9)]
    figures, errors = measure(tmp_path, capsys, boxes)
    assert figures["lub_out_of_reach"] == 0
    assert figures["lub_far_um"] == 0
    assert "nothing to judge" in errors


# M1.e

WIDE_M1 = [("Metal1", 0, 0, 0.5, 10)]


@pytest.mark.parametrize("gap, violations", [(0.25, 0), (0.22, 0), (0.20, 1)])
def test_m1e_reads_the_space_back(tmp_path, capsys, gap, violations):
    boxes = WIDE_M1 + [("Metal1", 0.5 + gap, 0, 0.7 + gap, 10)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["m1e_space_um"] == gap
    assert figures["m1e_violations"] == violations


@pytest.mark.parametrize("quarters", [0, 1, 2, 3])
def test_m1e_looks_in_every_direction(tmp_path, capsys, quarters):
    boxes = turn(WIDE_M1 + [("Metal1", 0.7, 0, 0.9, 10)], quarters)
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["m1e_space_um"] == 0.2
    assert figures["m1e_violations"] == 1


@pytest.mark.parametrize("length, violations", [(1.0, 0), (1.2, 1)])
def test_m1e_run_must_exceed_1um(tmp_path, capsys, length, violations):
    boxes = WIDE_M1 + [("Metal1", 0.7, 4, 0.9, 4 + length)]
    figures, errors = measure(tmp_path, capsys, boxes)
    assert figures["m1e_violations"] == violations
    if not violations:
        assert math.isinf(figures["m1e_space_um"])
        assert "M1.e" in errors and "no line qualified" in errors


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_m1e_line_must_be_wider_than_0p3um(tmp_path, capsys, width, violations):
    boxes = [("Metal1", 0, 0, width, 10), ("Metal1", width + 0.2, 0, width + 0.4, 10)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["m1e_violations"] == violations


def test_m1e_two_wide_lines_make_one_violation(tmp_path, capsys):
    boxes = WIDE_M1 + [("Metal1", 0.7, 0, 1.2, 10)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["m1e_space_um"] == 0.2
    assert figures["m1e_violations"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_m1e_reports_the_smallest_space(tmp_path, capsys, order):
    neighbours = [("Metal1", 0.71, 0, 0.9, 10), ("Metal1", -0.5, 0, -0.3, 10)][::order]
    figures, _ = measure(tmp_path, capsys, WIDE_M1 + neighbours)
    assert figures["m1e_space_um"] == 0.21
    assert figures["m1e_violations"] == 1


# M2.e to M5.e

@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, violations", [(0.24, 0), (0.23, 1)])
def test_mne_reads_the_space_back(tmp_path, capsys, layer, gap, violations):
    prefix = f"m{layer[-1]}e"
    boxes = [(layer, 0, 0, 0.5, 10), (layer, 0.5 + gap, 0, 0.7 + gap, 10)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures[f"{prefix}_space_um"] == gap
    assert figures[f"{prefix}_violations"] == violations
    assert figures["m1e_violations"] == 0 and math.isinf(figures["m1e_space_um"])


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
def test_mne_line_must_be_wider_than_0p39um(tmp_path, capsys, layer):
    boxes = [(layer, 0, 0, 0.35, 10), (layer, 0.55, 0, 0.75, 10)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures[f"m{layer[-1]}e_violations"] == 0
    assert math.isinf(figures[f"m{layer[-1]}e_space_um"])


# M1.f to M5.f

@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_mnf_flags_a_wide_line_0p3um_from_its_neighbour(tmp_path, capsys, layer):
    number = layer[-1]
    boxes = [(layer, 0, 0, 12, 15), (layer, 12.3, 0, 12.6, 15)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures[f"m{number}e_space_um"] == 0.3
    assert figures[f"m{number}e_violations"] == 0
    assert figures[f"m{number}f_space_um"] == 0.3
    assert figures[f"m{number}f_violations"] == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_mnf_passes_at_0p6um(tmp_path, capsys, layer):
    boxes = [(layer, 0, 0, 12, 15), (layer, 12.6, 0, 12.9, 15)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures[f"m{layer[-1]}f_space_um"] == 0.6
    assert figures[f"m{layer[-1]}f_violations"] == 0


@pytest.mark.parametrize("length, violations", [(10.0, 0), (10.5, 1)])
def test_mnf_run_must_exceed_10um(tmp_path, capsys, length, violations):
    boxes = [("Metal2", 0, 0, 12, 15), ("Metal2", 12.3, 2, 12.6, 2 + length)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["m2f_violations"] == violations


@pytest.mark.parametrize("order", [1, -1])
def test_mnf_reports_the_smallest_space(tmp_path, capsys, order):
    neighbours = [("Metal2", 12.4, 0, 12.7, 15), ("Metal2", -0.8, 0, -0.5, 15)][::order]
    figures, _ = measure(tmp_path, capsys, [("Metal2", 0, 0, 12, 15)] + neighbours)
    assert figures["m2f_space_um"] == 0.4
    assert figures["m2f_violations"] == 2


# TM2.bR

@pytest.mark.parametrize("gap, violations", [(5.0, 0), (4.0, 1)])
def test_tm2br_reads_the_space_back(tmp_path, capsys, gap, violations):
    boxes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 6 + gap, 0, 8 + gap, 60)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["tm2br_space_um"] == gap
    assert figures["tm2br_violations"] == violations


@pytest.mark.parametrize("width, length", [(5.0, 60), (6.0, 50)])
def test_tm2br_needs_both_width_and_run(tmp_path, capsys, width, length):
    boxes = [("TopMetal2", 0, 0, width, length), ("TopMetal2", width + 4, 0, width + 6, length)]
    figures, errors = measure(tmp_path, capsys, boxes)
    assert figures["tm2br_violations"] == 0
    assert "TM2.bR" in errors and "no line qualified" in errors


def test_tm2br_is_not_checked_in_inductors(tmp_path, capsys):
    boxes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60), ("IND", -1, -1, 7, 61)]
    figures, _ = measure(tmp_path, capsys, boxes)
    assert figures["tm2br_violations"] == 0


# output

def test_every_figure_is_printed_in_a_fixed_order(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0, 1, 10) + island(5, 2, 10, 8) + WIDE_M1)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    for line in lines:
        float(line.split(" = ")[1])
    assert result.stderr.startswith("rules: reading")


def test_cell_option_picks_one_of_two_tops(tmp_path):
    library = gdstk.Library()
    for name, gap in (("A", 0.2), ("B", 0.3)):
        cell = library.new_cell(name)
        for box in WIDE_M1 + [("Metal1", 0.5 + gap, 0, 0.7 + gap, 10)]:
            cell.add(gdstk.rectangle(box[1:3], box[3:5], layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    assert run_script(path).returncode != 0
    result = run_script(path, "--cell", "B")
    assert result.returncode == 0
    assert "m1e_space_um = 0.3" in result.stdout.splitlines()


# unreadable input

def write_nothing(path):
    pass


def write_empty(path):
    path.write_bytes(b"")


def write_text(path):
    path.write_text("not a layout\n")


def write_garbled(path):
    data = draw(path, WIDE_M1).read_bytes()
    path.write_bytes(data[:6] + b"\x00\x03" + data[8:])


def write_truncated(path):
    data = draw(path, WIDE_M1).read_bytes()
    path.write_bytes(data[: len(data) // 2])


def write_slanted(path):
    library = gdstk.Library()
    library.new_cell("TOP").add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=8))
    library.write_gds(str(path))


@pytest.mark.parametrize("write, reason", [
    (write_nothing, "no such file"),
    (write_empty, "empty"),
    (write_text, "not a GDSII stream"),
    (write_garbled, "garbled record"),
    (write_truncated, "truncated"),
    (write_slanted, "non-Manhattan"),
])
def test_bad_input_fails_with_a_reason(tmp_path, write, reason):
    path = tmp_path / "case.gds"
    write(path)
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("rules: ") and reason in last


def test_reference_to_a_missing_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("TOP").add(gdstk.Reference("nocell", (0, 0)))
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    result = run_script(path)
    assert result.returncode != 0
    assert "missing cell nocell" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", WIDE_M1)
    result = run_script(path, "--cell", "nocell")
    assert result.returncode != 0
    assert "no cell named nocell" in result.stderr


# rule judgement

def test_check_passes_a_clean_layout(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0, 1, 1) + island(10, 0, 11, 1) + WIDE_M1)
    result = run_script("--check", path)
    assert result.returncode == 0
    assert "met" in result.stderr.splitlines()[-1]


@pytest.mark.parametrize("boxes, rule", [
    (tie(0, 0, 1, 1) + island(25, 0, 26, 1), "LU.b"),
    (island(0, 0, 1, 1), "LU.b"),
    (WIDE_M1 + [("Metal1", 0.7, 0, 0.9, 10)], "M1.e"),
    ([("Metal2", 0, 0, 12, 15), ("Metal2", 12.3, 0, 12.5, 15)], "M2.f"),
])
def test_check_fails_a_broken_rule(tmp_path, boxes, rule):
    result = run_script("--check", draw(tmp_path / "case.gds", boxes))
    assert result.returncode == 3
    assert f"rules: FAIL {rule}:" in result.stderr
    assert "_violations = " in result.stdout
