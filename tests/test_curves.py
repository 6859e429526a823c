import csv
import struct

import pytest

from doc import curves
from doc.curves import CurveError

DECK = """\
* run at {process}, {vdd} V, {temp} C
.lib /kit/models/cornerMOSlv.lib mos_{process}
.lib /kit/models/cornerMOShv.lib mos_{process}
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.temp {temp}
.param vdd={vdd}
.param vddio=3.3
.include cells.spice
.param vdd={vdd}
"""

CELLS = """\
* The cells of bench trip
* sophy_comparator, extracted by Magic
.subckt sophy_comparator inp inn nbias en outa outb vdd vss
Cw0 en foot 2.4756e-16
.ends sophy_comparator

* sophy_divider
.subckt sophy_divider vddio tap top_off enb vss
.ends sophy_divider
"""

POST = "fall_v = {fall}\nwidth_mv = {width}\nmidpoint_mv = {midpoint}\nkick_mv = 1.02\n"

BANDS = """\
row,where,value,unit,netlist
trip_fall,"typical, 3sigma of 30 samples",2.88,V,schematic
trip_fall,"typical, 3sigma of 30 samples",2.92,V,schematic
trip_fall,"slow_cold, 3sigma of 30 samples",2.887,V,schematic
trip_fall,"slow_cold, 3sigma of 30 samples",2.925,V,schematic
trip_fall,"fast_hot, 3sigma of 30 samples",2.874,V,schematic
trip_fall,"fast_hot, 3sigma of 30 samples",2.912,V,schematic
hysteresis,typical,14.29,mV,schematic
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck(process="tt", vdd=1.2, temp=27):
    return DECK.format(process=process, vdd=vdd, temp=temp)


def make_run(folder, name, width, temp=27, vdd=1.2, fall=2.9, midpoint=-0.02):
    run = folder / "spec" / "trip" / name
    write(run / "run.sp", deck(vdd=vdd, temp=temp))
    write(run / "cells.spice", CELLS)
    write(run / "post.log", POST.format(fall=fall, width=width, midpoint=midpoint))
    return run


def make_temperature_sweep(folder, widths, listed=None):
    """Runs at each temperature, and signoff's values listing the widths (listed, where given)."""
    lines = ["row,where,value,unit,netlist"]
    for temp, width in widths.items():
        make_run(folder, f"typical_temp_{float(temp)}", width, temp=temp)
    for temp, width in (listed or widths).items():
        lines.append(f"hysteresis,typical temp={float(temp)},{width},mV,schematic")
    write(folder / "spec" / "values.csv", "\n".join(lines) + "\n")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# figures of a post step

def test_read_figures_known_answer(tmp_path):
    path = write(tmp_path / "post.log", POST.format(fall=2.90308, width=12.3458, midpoint=-0.00975802))
    figures = curves.read_figures(path, curves.SWEEP_FIGURES)
    assert figures == {"fall_v": 2.90308, "width_mv": 12.3458, "midpoint_mv": -0.00975802}


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        curves.read_figures(tmp_path / "post.log", curves.SWEEP_FIGURES)


def test_read_figures_missing_figure_fails(tmp_path):
    path = write(tmp_path / "post.log", "fall_v = 2.9\nwidth_mv = 14.3\n")
    with pytest.raises(CurveError, match="midpoint_mv"):
        curves.read_figures(path, curves.SWEEP_FIGURES)


@pytest.mark.parametrize(
    "line",
    ["width_mv = 1x", "width_mv = nan", "width_mv = inf", "width_mv = 14.3 mV", "width_mv 14.3",
     "measure trip: no flag edge", "width_mv = 13.0"],
)
def test_read_figures_garbled_fails(tmp_path, line):
    path = write(tmp_path / "post.log", POST.format(fall=2.9, width=14.3, midpoint=0) + line + "\n")
    with pytest.raises(CurveError):
        curves.read_figures(path, curves.SWEEP_FIGURES)


# conditions and netlists of a run

def test_read_conditions_known_answer(tmp_path):
    path = write(tmp_path / "run.sp", deck(process="ss", vdd=1.08, temp=-40))
    held = curves.read_conditions(path)
    assert (held["process"], held["res"], held["cap"]) == ("ss", "typ", "typ")
    assert held["vdd"] == 1.08
    assert held["temp"] == -40


@pytest.mark.parametrize(
    "change",
    [(".temp -40\n", ""), (".param vdd=1.2\n.param vddio", ".param vdd=1.32\n.param vddio"),
     ("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_ff"), (".temp -40", ".temp cold")],
)
def test_read_conditions_refuses_a_bad_deck(tmp_path, change):
    text = deck(temp=-40).replace(*change)
    assert text != deck(temp=-40)
    with pytest.raises(CurveError):
        curves.read_conditions(write(tmp_path / "run.sp", text))


def test_netlist_sources_tell_extracted_from_schematic(tmp_path):
    sources = curves.netlist_sources(write(tmp_path / "cells.spice", CELLS))
    assert sources == {"sophy_comparator": "extracted", "sophy_divider": "schematic"}
    assert curves.source_text(sources) == "extracted core, other blocks schematic"
    schematic = CELLS.replace("* sophy_comparator, extracted by Magic", "* sophy_comparator")
    sources = curves.netlist_sources(write(tmp_path / "cells.spice", schematic))
    assert curves.source_text(sources) == "schematic"


def test_netlist_sources_tell_the_extracted_top_cell(tmp_path):
    flat = "* The cells of bench trip\n* sophy, extracted by Magic\n.subckt sophy vddio vdd vss\n.ends\n"
    sources = curves.netlist_sources(write(tmp_path / "cells.spice", flat))
    assert sources == {"sophy": "extracted"}
    assert curves.source_text(sources) == "extracted IP"
    sources = curves.netlist_sources(write(tmp_path / "cells.spice", flat.replace(", extracted by Magic", "")))
    assert curves.source_text(sources) == "schematic top cell"


def test_netlist_sources_need_the_comparator(tmp_path):
    with pytest.raises(CurveError):
        curves.netlist_sources(write(tmp_path / "cells.spice", "* sophy_divider\n.subckt sophy_divider a b\n"))


# signoff's values

def test_trip_bands_known_answer(tmp_path):
    bands = curves.trip_bands(curves.read_values(write(tmp_path / "values.csv", BANDS)))
    typical = bands["typical"]
    assert (typical.low, typical.high, typical.samples) == (2.88, 2.92, 30)
    assert typical.mean == pytest.approx(2.90, abs=1e-12)
    assert typical.sigma == pytest.approx(0.04 / 6, rel=1e-9)
    assert list(bands) == ["slow_cold", "typical", "fast_hot"]
    assert bands["fast_hot"].low == 2.874


OV_BANDS = BANDS.replace("trip_fall", "ov_rise_v").replace(",2.", ",3.")


def window_wave():
    time = [k * 1e-6 for k in range(151)]
    return {"time": time, "vddio": [3.3 for _ in time], "en": [1.2 for _ in time], "ov_en": [1.2 for _ in time],
            "bor_n": [1.2 for _ in time], "ov_n": [1.2 for _ in time]}


def test_trip_bands_pick_the_named_row(tmp_path):
    both = write(tmp_path / "values.csv", BANDS + "\n".join(OV_BANDS.splitlines()[1:]) + "\n")
    rows = curves.read_values(both)
    assert curves.trip_bands(rows)["typical"].high == 2.92
    assert curves.trip_bands(rows, name="ov_rise_v")["typical"].high == 3.92
    with pytest.raises(CurveError, match="ov_fall"):
        curves.trip_bands(rows, name="ov_fall")


def test_trip_bands_in_both_orders(tmp_path):
    lines = BANDS.splitlines()
    reversed_rows = "\n".join([lines[0], *reversed(lines[1:])]) + "\n"
    forward = curves.trip_bands(curves.read_values(write(tmp_path / "forward.csv", BANDS)))
    backward = curves.trip_bands(curves.read_values(write(tmp_path / "backward.csv", reversed_rows)))
    assert forward == backward


def test_trip_bands_read_columns_by_name(tmp_path):
    rows = list(csv.reader(BANDS.splitlines()))
    swapped = [[row[0], row[1], row[3], row[2], row[4]] for row in rows]
    path = tmp_path / "swapped.csv"
    with path.open("w", newline="") as stream:
        csv.writer(stream).writerows(swapped)
    assert curves.trip_bands(curves.read_values(path))["typical"].high == 2.92


@pytest.mark.parametrize(
    "change",
    [
        ("2.92,V", "2.92,mV"),
        ("2.92,V", "2.9x,V"),
        ("2.92,V", "nan,V"),
        ("2.92,V", "2.92,V,schematic,extra"),
        ('"typical, 3sigma of 30 samples",2.92', '"typical, sigma of 30 samples",2.92'),
        ('"slow_cold, 3sigma of 30 samples",2.925', '"slow_cold, 3sigma of 29 samples",2.925'),
        ('trip_fall,"fast_hot, 3sigma of 30 samples",2.912,V,schematic\n', ""),
        ("hysteresis,typical", 'trip_fall,"typical, 3sigma of 30 samples",2.9,V,schematic\nhysteresis,typical'),
        ("row,where,value,unit,netlist", "row,where,number,unit,netlist"),
    ],
)
def test_trip_bands_refuse_bad_values(tmp_path, change):
    text = BANDS.replace(*change)
    assert text != BANDS
    with pytest.raises(CurveError):
        curves.trip_bands(curves.read_values(write(tmp_path / "values.csv", text)))


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n"])
def test_read_values_refuses_an_empty_table(tmp_path, text):
    with pytest.raises(CurveError):
        curves.read_values(write(tmp_path / "values.csv", text))


def test_read_values_missing_file_fails(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        curves.read_values(tmp_path / "values.csv")


# sweeps

def test_read_sweep_orders_points_and_matches_signoff(tmp_path):
    make_temperature_sweep(tmp_path, {125: 16.2586, -40: 12.3458, 27: 14.2901})
    points = curves.read_sweep(tmp_path, "temperature")
    assert [point.conditions["temp"] for point in points] == [-40, 27, 125]
    assert [point.figures["width_mv"] for point in points] == [12.3458, 14.2901, 16.2586]
    assert points[0].comparator == "extracted core, other blocks schematic"


def test_read_sweep_refuses_widths_that_differ_from_signoff(tmp_path):
    make_temperature_sweep(tmp_path, {-40: 12.3458, 125: 16.2586}, listed={-40: 16.2586, 125: 12.3458})
    with pytest.raises(CurveError, match="differs"):
        curves.read_sweep(tmp_path, "temperature")


def test_read_sweep_refuses_a_halved_width(tmp_path):
    make_temperature_sweep(tmp_path, {-40: 12.3458, 125: 16.2586}, listed={-40: 6.1729, 125: 16.2586})
    with pytest.raises(CurveError, match="differs"):
        curves.read_sweep(tmp_path, "temperature")


def test_read_sweep_needs_the_other_conditions_held(tmp_path):
    make_temperature_sweep(tmp_path, {-40: 12.3458, 125: 16.2586})
    run = tmp_path / "spec" / "trip" / "typical_temp_125.0"
    write(run / "run.sp", deck(vdd=1.32, temp=125))
    with pytest.raises(CurveError, match="does not hold vdd"):
        curves.read_sweep(tmp_path, "temperature")


def test_read_sweep_fails_without_runs_or_logs(tmp_path):
    with pytest.raises(CurveError):
        curves.read_sweep(tmp_path, "temperature")
    make_temperature_sweep(tmp_path, {-40: 12.3458, 125: 16.2586})
    (tmp_path / "spec" / "trip" / "typical_temp_-40.0" / "post.log").unlink()
    with pytest.raises(CurveError, match="missing"):
        curves.read_sweep(tmp_path, "temperature")


def test_check_points_needs_every_point(tmp_path):
    make_temperature_sweep(tmp_path, {-40: 12.3, 0: 13.5, 27: 14.3, 85: 15.7, 125: 16.3})
    points = curves.read_sweep(tmp_path, "temperature")
    curves.check_points(points, "temperature")
    with pytest.raises(CurveError):
        curves.check_points(points[:-1], "temperature")


# response waveform

def response_wave(delay=93e-9, released=True, falling=True):
    """A 110 mV VDDIO step at 1.0 to 1.01 us and a 2 ns flag edge, delay after the step's middle."""
    time = [index * 1e-9 for index in range(2001)]
    vddio = [2.91 if t <= 1.0e-6 else 2.80 if t >= 1.01e-6 else 2.91 - 0.11 * (t - 1.0e-6) / 1e-8 for t in time]
    edge = 1.005e-6 + delay
    high, low = (1.2, 0.0) if falling else (0.0, 1.2)
    if not released:
        high = low
    flag = [high if t <= edge - 1e-9 else low if t >= edge + 1e-9 else (high + low) / 2 + (low - high) * (t - edge) / 2e-9
            for t in time]
    return {"time": time, "vddio": vddio, "bor_n": flag}


def test_response_edges_known_answer():
    step, edge, delay = curves.response_edges(response_wave(), 1.2)
    assert step == pytest.approx(1.005e-6, abs=0.5e-9)
    assert delay == pytest.approx(93e-9, abs=0.5e-9)
    assert edge - step == pytest.approx(delay)


def test_response_edges_refuse_a_swapped_edge_or_a_held_flag():
    with pytest.raises(curves.measure.MeasureError):
        curves.response_edges(response_wave(falling=False), 1.2)
    with pytest.raises(curves.measure.MeasureError):
        curves.response_edges(response_wave(released=False), 1.2)


# table and pictures

def test_write_table_names_its_generator(tmp_path):
    make_temperature_sweep(tmp_path, {-40: 12.3458, 125: 16.2586})
    points = curves.read_sweep(tmp_path, "temperature")
    path = tmp_path / "curves.csv"
    curves.write_table(path, points, "2026-12-25")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by doc/curves.py") and "2026-12-25" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert [row["temp_c"] for row in rows] == ["-40", "125"]
    assert [float(row["width_mv"]) for row in rows] == [12.3458, 16.2586]
    assert rows[0]["netlist"] == "extracted core, other blocks schematic"


def test_pictures_are_small(tmp_path):
    make_temperature_sweep(tmp_path, {-40: 12.3, 0: 13.5, 27: 14.3, 85: 15.7, 125: 16.3})
    points = curves.read_sweep(tmp_path, "temperature")
    bands = curves.trip_bands(curves.read_values(write(tmp_path / "values.csv", BANDS)))
    held = {corner: curves.read_conditions(write(tmp_path / "run.sp", deck())) for corner in bands}
    ov_bands = curves.trip_bands(curves.read_values(write(tmp_path / "ov.csv", OV_BANDS)), name="ov_rise_v")
    pictures = [tmp_path / "sweep.png", tmp_path / "trip.png", tmp_path / "response.png", tmp_path / "window.png"]
    curves.plot_sweep(pictures[0], points, "temperature", "test")
    curves.plot_trip(pictures[1], bands, ov_bands, held, "test")
    curves.plot_response(pictures[2], response_wave(), 1.2, "test")
    curves.plot_window(pictures[3], window_wave(), 1.2, "test")
    for picture in pictures:
        assert png_size(picture) == (600, 400)
        assert picture.stat().st_size < 60_000


def test_main_fails_without_inputs(tmp_path):
    assert curves.main(["--values", str(tmp_path / "values.csv"), "--no-sim",
                        "--out", str(tmp_path), "--doc", str(tmp_path)]) == 1
    write(tmp_path / "values.csv", BANDS)
    assert curves.main(["--values", str(tmp_path / "values.csv"), "--no-sim",
                        "--out", str(tmp_path / "runs"), "--doc", str(tmp_path)]) == 1
