import re
import subprocess
from pathlib import Path

import pytest

from sizing import crossings, kit

ROOT = Path(__file__).resolve().parent.parent

COMPARATOR_GOOD = """\
Circuit: * sophy comparator and bias block bench
comparator: slow ramp
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tfall               =  2.322304e-04
supply              =  -2.132809e-06 from=  1.000000e-05 to=  2.005000e-05
fall_mv = 592.879
rise_mv = 607.092
width_mv = 14.2137
midpoint_mv = 599.985
comparator: step
core_delay_ns = 60.5
"""


def comparator(width="14.2137", delay="60.5"):
    return COMPARATOR_GOOD.replace("width_mv = 14.2137", f"width_mv = {width}").replace(
        "core_delay_ns = 60.5", f"core_delay_ns = {delay}"
    )


def fake_kit(root):
    models = root / kit.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("* stand-in\n")
    return models


# parsing

def test_parse_reads_echo_and_meas_lines():
    figures, problems = crossings.parse(COMPARATOR_GOOD)
    assert problems == []
    assert figures["width_mv"] == pytest.approx(14.2137)
    assert figures["supply"] == pytest.approx(-2.132809e-06)
    assert figures["tfall"] == pytest.approx(2.322304e-04)
    assert "Doing" not in figures


def test_parse_keeps_the_first_number_of_a_sentence():
    figures, problems = crossings.parse("top_off_3v6 = 3.59997 V with en low, 4.2E-10 V with en high\n")
    assert problems == []
    assert figures["top_off_3v6"] == pytest.approx(3.59997)


@pytest.mark.parametrize(
    "line",
    ["width_mv = ", "width_mv = $&width_mv", "width_mv = 14.2.1", "width_mv = nan", "width_mv = inf"],
)
def test_parse_flags_garbled_lines(line):
    figures, problems = crossings.parse(line + "\n")
    assert "width_mv" not in figures
    assert len(problems) == 1


def test_parse_flags_a_name_printed_twice():
    _, problems = crossings.parse("width_mv = 14\nwidth_mv = 15\n")
    assert problems and "twice" in problems[0]


def test_bench_message_is_the_last_of_its_bench():
    text = "comparator: slow ramp\nrun: other\ncomparator: fewer than two decision edges, no trip figures\n"
    assert crossings.bench_message(text, "comparator") == "comparator: fewer than two decision edges, no trip figures"
    assert crossings.bench_message(text, "bias") == ""


# worst of several figures

def test_worst_under_a_maximum_in_both_orders():
    assert crossings.worst({"a": 3.0, "b": 5.0}, high=10) == ("b", 5.0)
    assert crossings.worst({"b": 5.0, "a": 3.0}, high=10) == ("b", 5.0)


def test_worst_over_a_minimum_in_both_orders():
    assert crossings.worst({"a": 3.0, "b": 5.0}, low=0) == ("a", 3.0)
    assert crossings.worst({"b": 5.0, "a": 3.0}, low=0) == ("a", 3.0)


def test_worst_magnitude_takes_the_larger_swing_in_both_orders():
    assert crossings.worst({"a": -0.05, "b": 0.02}, high=0.1, magnitude=True) == ("a", -0.05)
    assert crossings.worst({"b": 0.02, "a": -0.05}, high=0.1, magnitude=True) == ("a", -0.05)


def test_worst_between_limits_takes_the_nearer_edge():
    assert crossings.worst({"a": 9.0, "b": 15.0}, low=8, high=20) == ("a", 9.0)
    assert crossings.worst({"a": 19.5, "b": 9.0}, low=8, high=20) == ("a", 19.5)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        crossings.worst({}, high=1)


def test_positive_row_takes_the_slowest_delay_in_both_orders():
    row = crossings.BLOCKS["level_shifter"].rows[3]
    setting = kit.corner("slow_hot")
    figures = {"fall_ns_3v6": 3.9, "rise_ns_3v6": 7.0, "fall_ns_1v5": 2.3, "rise_ns_1v5": 19.5}
    assert crossings.check(row, figures, setting) == ("rise_ns_1v5", 19.5, None)
    reordered = dict(reversed(list(figures.items())))
    assert crossings.check(row, reordered, setting) == ("rise_ns_1v5", 19.5, None)


def test_positive_row_refuses_a_failed_measure():
    row = crossings.BLOCKS["level_shifter"].rows[3]
    figures = {"fall_ns_3v6": -1e9, "rise_ns_3v6": 7.0, "fall_ns_1v5": 2.3, "rise_ns_1v5": 19.5}
    name, _, problem = crossings.check(row, figures, kit.corner("slow_hot"))
    assert name == "fall_ns_3v6" and "below" in problem


# known answers

def test_comparator_inside_its_rows_passes():
    outcome = crossings.judge("comparator", "slow_hot", comparator(), 0)
    assert outcome.passed, outcome.problems
    assert crossings.key_figures(outcome) == ["width_mv 14.21", "core_delay_ns 60.5"]


@pytest.mark.parametrize(
    "width, delay, figure",
    [
        ("7.1", "60.5", "width_mv"),
        ("28.4", "60.5", "width_mv"),
        ("-14.2137", "60.5", "width_mv"),
        ("14.2137", "600", "core_delay_ns"),
        ("14.2137", "-60.5", "core_delay_ns"),
    ],
)
def test_comparator_outside_its_rows_fails(width, delay, figure):
    outcome = crossings.judge("comparator", "fast_cold", comparator(width, delay), 0)
    assert not outcome.passed
    assert any(problem.startswith(f"{figure} is") for problem in outcome.problems)


def test_width_limits_hold_at_their_edges():
    assert crossings.judge("comparator", "slow_hot", comparator(width="8"), 0).passed
    assert crossings.judge("comparator", "slow_hot", comparator(width="20"), 0).passed
    assert not crossings.judge("comparator", "slow_hot", comparator(width="20.01"), 0).passed


def test_supply_row_follows_the_crossing_vdd():
    block = crossings.BLOCKS["output"]
    row = next(row for row in block.rows if row.figures == ("released_flag_v",))
    assert crossings.check(row, {"released_flag_v": 1.08}, kit.corner("slow_hot"))[2] is None
    assert "below" in crossings.check(row, {"released_flag_v": 1.08}, kit.corner("fast_cold"))[2]


def test_magnitude_row_judges_both_signs():
    row = next(row for row in crossings.BLOCKS["divider"].rows if row.figures == ("step_error_100ns_mv",))
    setting = kit.corner("slow_cold_fast_passives")
    assert crossings.check(row, {"step_error_100ns_mv": -1.5}, setting)[2] is None
    assert "outside" in crossings.check(row, {"step_error_100ns_mv": -2.5}, setting)[2]
    assert "outside" in crossings.check(row, {"step_error_100ns_mv": 4.0}, setting)[2]


def test_divider_ratio_catches_a_small_error():
    row = crossings.BLOCKS["divider"].rows[0]
    setting = kit.corner("fast_hot_slow_passives")
    assert crossings.check(row, {"tap_ratio": 0.204516}, setting)[2] is None
    assert crossings.check(row, {"tap_ratio": 0.2048}, setting)[2] is not None
    assert crossings.check(row, {"tap_ratio": 0.2045 / 2}, setting)[2] is not None


# missing and garbled output

def test_empty_output_fails():
    outcome = crossings.judge("comparator", "slow_hot", "", 0)
    assert not outcome.passed
    assert "the bench printed no figure" in outcome.problems


def test_missing_figure_fails():
    outcome = crossings.judge("comparator", "slow_hot", comparator().replace("core_delay_ns = 60.5\n", ""), 0)
    assert not outcome.passed
    assert "no figure for core_delay_ns" in outcome.problems


def test_garbled_figure_fails():
    outcome = crossings.judge("comparator", "slow_hot", comparator(delay=""), 0)
    assert not outcome.passed
    assert any("garbled" in problem for problem in outcome.problems)


def test_exit_status_fails_with_the_bench_message():
    text = "comparator: slow ramp\ncomparator: fewer than two decision edges, no trip figures\n"
    outcome = crossings.judge("comparator", "slow_hot", text, 1)
    assert not outcome.passed
    assert "fewer than two decision edges" in outcome.problems[0]


def test_stopped_run_fails_even_with_every_figure():
    stderr = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n"
    outcome = crossings.judge("comparator", "slow_hot", comparator(), 0, stderr)
    assert not outcome.passed
    assert "stopped" in outcome.problems[0]


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    init = kit.spiceinit()
    outcome = crossings.run_one("output", "slow_hot", tmp_path, kit.KIT, init, 60)
    assert not outcome.passed
    assert "ngspice is not on PATH" in outcome.problems[0]


def test_every_row_figure_is_printed_by_its_bench():
    for name, block in crossings.BLOCKS.items():
        deck = (crossings.BENCHES / block.bench).read_text()
        printed = set(re.findall(r'echo "(\w+) = ', deck)) | set(re.findall(r"meas tran (\w+) ", deck))
        for row in block.rows:
            for figure in row.figures:
                assert figure in printed, f"{name}: {figure} is not printed by {block.bench}"


# page

def test_page_names_its_generator_and_each_failure():
    good = crossings.judge("comparator", "slow_hot", comparator(), 0)
    bad = crossings.judge("comparator", "fast_cold", comparator(width="7.1"), 0)
    text = crossings.page([good, bad], ["slow_hot", "fast_cold"], "2000-01-01")
    first = text.splitlines()[0]
    assert first.startswith("..") and "generated" in first.lower() and "sizing/crossings.py" in first
    assert "2000-01-01" in text
    assert "1 of 2 runs pass" in text
    assert "``comparator`` at ``fast_cold``: width_mv is 7.1 mV, below its row of 8 to 20 mV." in text
    assert "| PASS" in text and "| FAIL" in text


# kit corners and names

PROJECT_HEADERS = {
    "typical": ["mos_tt", "mos_tt", "res_typ", "cap_typ", ".temp 27", ".param vdd=1.2", ".param vddio=3.3"],
    "slow_cold": ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", ".temp -40", ".param vdd=1.08", ".param vddio=3.6"],
    "fast_hot": ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", ".temp 125", ".param vdd=1.32", ".param vddio=3.6"],
}


@pytest.mark.parametrize("name", list(PROJECT_HEADERS))
def test_project_corner_headers_are_unchanged(tmp_path, name):
    models = fake_kit(tmp_path)
    mos, hv, res, cap, temp, vdd, vddio = PROJECT_HEADERS[name]
    expected = [
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {hv}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        temp,
        vdd,
        vddio,
        ".option reltol=1e-4",
    ]
    assert kit.header(kit.KIT, name, pdk_root=str(tmp_path)).splitlines() == expected
    seeded = kit.header(kit.KIT, name, pdk_root=str(tmp_path), seed=7).splitlines()
    assert seeded[0] == f".lib {models}/cornerMOSlv.lib {mos}_mismatch"
    assert seeded[-1] == ".option seed=7"


def test_project_corners_are_the_table_corners():
    assert list(kit.CORNERS) == ["typical", "slow_cold", "fast_hot"]
    assert not set(kit.CORNERS) & set(kit.CROSSINGS)


def test_crossing_header(tmp_path):
    models = fake_kit(tmp_path)
    lines = kit.header(kit.KIT, "slow_cold_fast_passives", pdk_root=str(tmp_path)).splitlines()
    assert lines[0] == f".lib {models}/cornerMOSlv.lib mos_ss"
    assert lines[2] == f".lib {models}/cornerRES.lib res_bcs"
    assert lines[4:7] == [".temp -40", ".param vdd=1.08", ".param vddio=3.6"]


def test_every_crossing_runs_at_the_highest_vddio():
    assert {setting["vddio"] for setting in kit.CROSSINGS.values()} == {3.6}


def test_unknown_corner_fails(tmp_path):
    fake_kit(tmp_path)
    with pytest.raises(kit.KitError, match="slow_warm"):
        kit.corner("slow_warm")
    with pytest.raises(kit.KitError):
        kit.header(kit.KIT, "slow_warm", pdk_root=str(tmp_path))


def test_made_up_kit_fails(tmp_path):
    fake_kit(tmp_path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.header("nokit", "slow_hot", pdk_root=str(tmp_path))


def test_command_writes_nothing_on_bad_names(tmp_path, monkeypatch, capsys):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--kit", "nokit", "--out", str(out)]) == 2
    assert crossings.main(["--corner", "slow_warm", "--out", str(out)]) == 2
    assert crossings.main(["--block", "regulator", "--out", str(out)]) == 2
    assert crossings.main(["--jobs", "0", "--out", str(out)]) == 2
    assert not out.exists()
    errors = capsys.readouterr().err
    assert "nokit" in errors and "slow_warm" in errors


# trip row with mismatch

def values_csv(low, high, corner="fast_cold", samples=30):
    where = f'"{corner}, 3sigma of {samples} samples"'
    return "\n".join([
        "row,where,value,unit,netlist",
        f"trip_fall,{where},{low},V,schematic",
        f"trip_fall,{where},{high},V,schematic",
        "hysteresis,fast_cold,12.99,mV,schematic",
    ]) + "\n"


def test_trip_window_known_answer_in_both_orders():
    assert crossings.trip_window(values_csv(2.8886, 2.9050), "fast_cold", 30) == (2.8886, 2.9050)
    assert crossings.trip_window(values_csv(2.9050, 2.8886), "fast_cold", 30) == (2.8886, 2.9050)


def test_trip_window_refuses_another_sample_count_or_corner():
    with pytest.raises(ValueError, match="3sigma of 30"):
        crossings.trip_window(values_csv(2.88, 2.90, samples=29), "fast_cold", 30)
    with pytest.raises(ValueError, match="slow_hot"):
        crossings.trip_window(values_csv(2.88, 2.90), "slow_hot", 30)


def test_trip_window_refuses_a_missing_edge_or_garbled_value():
    text = values_csv(2.88, 2.90)
    one_edge = "\n".join(line for k, line in enumerate(text.splitlines()) if k != 2) + "\n"
    with pytest.raises(ValueError, match="found 1"):
        crossings.trip_window(one_edge, "fast_cold", 30)
    with pytest.raises(ValueError, match="garbled"):
        crossings.trip_window(values_csv("2.88V", 2.90), "fast_cold", 30)
    with pytest.raises(ValueError, match="found 0"):
        crossings.trip_window("row,where,value,unit,netlist\n", "fast_cold", 30)


def test_trip_config_adds_each_crossing_with_its_passives():
    text = crossings.trip_config(["fast_cold", "slow_cold_fast_passives"])
    assert text.startswith('include = "signoff/sophy.toml"')
    assert 'name = "fast_cold"' in text and 'process = "ff"' in text
    assert text.count('res = "bcs"') == 1
    assert "vddio = 3.6" in text


def trip_run(tmp_path, monkeypatch, low, high, status):
    out = tmp_path / "fast_cold" / "spec"
    out.mkdir(parents=True)
    (out / "values.csv").write_text(values_csv(low, high))
    monkeypatch.setattr(crossings, "TRIP_FOLDER", tmp_path)

    def finished(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, status, "")

    monkeypatch.setattr(crossings.subprocess, "run", finished)
    return crossings.run_trip("fast_cold", crossings.ROOT / "build" / "x.toml", 30, 1)


def test_trip_outcome_inside_the_limits_passes(tmp_path, monkeypatch):
    status = "row trip_fall, met: 2.878121 V (at least 2.842, at most 2.958) at fast_cold, 3sigma of 30 samples\n"
    outcome = trip_run(tmp_path, monkeypatch, 2.8781, 2.9159, status)
    assert outcome.passed, outcome.problems
    assert (outcome.low, outcome.high) == (2.8781, 2.9159)


def test_trip_outcome_with_a_missed_or_missing_row_fails(tmp_path, monkeypatch):
    status = "row trip_fall, not measured: 1 of 30 runs gave no value\n"
    outcome = trip_run(tmp_path, monkeypatch, 2.8781, 2.9159, status)
    assert not outcome.passed and "not measured" in outcome.problems[0]
    outcome = trip_run(tmp_path / "again", monkeypatch, 2.8781, 2.9159, "")
    assert not outcome.passed and "no trip_fall row" in outcome.problems[0]


def test_trip_outcome_outside_the_limits_fails(tmp_path, monkeypatch):
    out = tmp_path / "fast_cold" / "spec"
    out.mkdir(parents=True)
    (out / "values.csv").write_text(values_csv(2.8400, 2.9050))
    monkeypatch.setattr(crossings, "TRIP_FOLDER", tmp_path)

    def finished(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, "row trip_fall, met on the schematic: 2.84 V\n", "")

    monkeypatch.setattr(crossings.subprocess, "run", finished)
    outcome = crossings.run_trip("fast_cold", crossings.ROOT / "build" / "x.toml", 30, 1)
    assert not outcome.passed
    assert "outside 2.842 to 2.958" in outcome.problems[0]
