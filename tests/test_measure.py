import math

import pytest

import measure
from measure import MeasureError

VDD = 1.2


def ideal_monitor(vddio_points, falling=0.593, rising=0.607, delay=100e-9, dt=50e-9, kick=0.0):
    """A sampled ramp through an ideal comparator with hysteresis and a fixed delay."""
    time, vddio = [], []
    for (t0, v0), (t1, v1) in zip(vddio_points, vddio_points[1:]):
        steps = max(1, int(round((t1 - t0) / dt)))
        for k in range(steps):
            time.append(t0 + (t1 - t0) * k / steps)
            vddio.append(v0 + (v1 - v0) * k / steps)
    time.append(vddio_points[-1][0])
    vddio.append(vddio_points[-1][1])
    tap = [v * 9 / 44 for v in vddio]
    state = tap[0] > rising
    decisions = []
    for moment, level in zip(time, tap):
        if state and level < falling:
            state = False
            decisions.append(moment)
        elif not state and level > rising:
            state = True
            decisions.append(moment)
    flag = []
    for moment in time:
        past = [d for d in decisions if d + delay <= moment]
        high = tap[0] > rising
        high = high if len(past) % 2 == 0 else not high
        flag.append(VDD if high else 0.0)
    for decision in decisions:
        for index, moment in enumerate(time):
            if decision <= moment <= decision + 0.3e-6:
                tap[index] += kick
    return {"time": time, "vddio": vddio, "tap": tap, "bor_n": flag}


def write_wave(path, names, columns):
    lines = [" ".join(["time", *names])]
    for index in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][index]:.9e}" for name in ["time", *names]))
    path.write_text("\n".join(lines) + "\n")


# edges and interpolation

def test_crossings_find_each_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(time, values, 0.5, "rise") == [0.5, 2.5]
    assert measure.crossings(time, values, 0.5, "fall") == [1.5, 3.5]


def test_crossings_reject_unknown_direction():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_at_interpolates_and_refuses_outside():
    assert measure.at([0, 2], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.at([0, 2], [1.0, 3.0], 2.5)


# waveform files

def test_read_wave_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, ["a"], {"time": [0, 1e-6, 2e-6], "a": [0.1, 0.2, 0.3]})
    wave = measure.read_wave(path, ["a"])
    assert wave["a"] == pytest.approx([0.1, 0.2, 0.3])


def test_read_wave_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wave(tmp_path / "none.txt", ["a"])


def test_read_wave_wrong_columns_fail(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, ["b"], {"time": [0, 1, 2], "b": [0, 1, 2]})
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wave(path, ["a"])


@pytest.mark.parametrize(
    "text, complaint",
    [
        ("time a\n0 0.1\n1e-6 zz\n2e-6 0.3\n", "not numeric"),
        ("time a\n0 0.1\n1e-6 nan\n2e-6 0.3\n", "NaN"),
        ("time a\n0 0.1\n1e-6\n2e-6 0.3\n", "fields"),
        ("time a\n0 0.1\n0 0.2\n2e-6 0.3\n", "does not increase"),
    ],
)
def test_read_wave_garbled_fails(tmp_path, text, complaint):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=complaint):
        measure.read_wave(path, ["a"])


# trip

RAMP = [(0, 3.10), (10e-6, 2.99), (350e-6, 2.82), (360e-6, 2.86), (740e-6, 3.05)]


def test_trip_known_answer():
    wave = ideal_monitor(RAMP, falling=0.590, rising=0.606)
    figures = measure.trip(wave, VDD)
    # the tap is read 1 us before each edge; the delay is 100 ns, the ramp 0.1 mV/us at the tap
    assert figures["width_mv"] == pytest.approx(16.0, abs=0.3)
    assert figures["midpoint_mv"] == pytest.approx(-2.0, abs=0.2)
    assert figures["fall_v"] == pytest.approx(0.590 * 44 / 9, abs=2e-3)
    assert figures["kick_mv"] < 0.2


def test_trip_sign_of_midpoint():
    above = measure.trip(ideal_monitor(RAMP, falling=0.598, rising=0.610), VDD)
    below = measure.trip(ideal_monitor(RAMP, falling=0.588, rising=0.600), VDD)
    assert above["midpoint_mv"] == pytest.approx(4.0, abs=0.2)
    assert below["midpoint_mv"] == pytest.approx(-6.0, abs=0.2)


def test_trip_prints_a_reversed_width():
    wave = ideal_monitor(RAMP)
    time, tap = wave["time"], wave["tap"]
    fall = measure.crossings(time, tap, 0.6001, "fall")[0] + 1e-6
    rise = measure.crossings(time, tap, 0.5999, "rise")[0] + 1e-6
    wave["bor_n"] = [0.0 if fall <= moment < rise else VDD for moment in time]
    assert measure.trip(wave, VDD)["width_mv"] == pytest.approx(-0.2, abs=0.02)


def test_trip_reads_kick():
    wave = ideal_monitor(RAMP, kick=2e-3)
    assert measure.trip(wave, VDD)["kick_mv"] == pytest.approx(2.0, abs=0.2)


def test_trip_refuses_extra_edges():
    wave = ideal_monitor(RAMP)
    index = len(wave["time"]) // 4
    wave["bor_n"][index] = 0.0
    with pytest.raises(MeasureError, match="exactly one"):
        measure.trip(wave, VDD)


def test_trip_refuses_start_below():
    wave = ideal_monitor([(0, 2.80), (300e-6, 3.05), (600e-6, 2.80)])
    with pytest.raises(MeasureError):
        measure.trip(wave, VDD)


# response

def response_wave(delay, released=True, release=None, asserted=True):
    """A falling VDDIO step at 10 us and, with a release delay, a rising one at 20 us."""
    time = [k * 5e-9 for k in range(0, 4001 if release is None else 6001)]
    vddio, flag = [], []
    for moment in time:
        if moment < 10e-6:
            vddio.append(2.91)
        elif moment < 10.01e-6:
            vddio.append(2.91 - 0.108 * (moment - 10e-6) / 10e-9)
        elif release is None or moment < 18e-6:
            vddio.append(2.802)
        elif moment < 19e-6:
            vddio.append(2.802 + 0.155 * (moment - 18e-6) / 1e-6)
        elif moment < 20e-6:
            vddio.append(2.957)
        elif moment < 20.01e-6:
            vddio.append(2.957 + 0.108 * (moment - 20e-6) / 10e-9)
        else:
            vddio.append(3.065)
        high = released and moment < 10.005e-6 + delay
        if release is not None and moment >= 20.005e-6 + release:
            high = True
        if release is not None and not asserted and moment >= 15e-6:
            high = True
        flag.append(VDD if high else 0.0)
    return {"time": time, "vddio": vddio, "bor_n": flag}


def test_response_known_delay():
    assert measure.response(response_wave(150e-9), VDD)["delay_ns"] == pytest.approx(150, abs=5)
    assert measure.response(response_wave(75e-9), VDD)["delay_ns"] == pytest.approx(75, abs=5)


def test_response_known_release_delay():
    figures = measure.response(response_wave(150e-9, release=60e-9), VDD)
    assert figures["delay_ns"] == pytest.approx(150, abs=5)
    assert figures["release_ns"] == pytest.approx(60, abs=5)
    figures = measure.response(response_wave(60e-9, release=150e-9), VDD)
    assert figures["delay_ns"] == pytest.approx(60, abs=5)
    assert figures["release_ns"] == pytest.approx(150, abs=5)


def test_response_without_rising_step_has_no_release():
    assert "release_ns" not in measure.response(response_wave(150e-9), VDD)


def test_response_needs_released_flag():
    with pytest.raises(MeasureError, match="not released"):
        measure.response(response_wave(150e-9, released=False), VDD)


def test_response_needs_asserted_flag_before_release():
    with pytest.raises(MeasureError, match="moved back|not asserted"):
        measure.response(response_wave(150e-9, release=60e-9, asserted=False), VDD)


def test_response_needs_a_step():
    wave = response_wave(150e-9)
    wave["vddio"] = [2.91] * len(wave["time"])
    with pytest.raises(MeasureError, match="step"):
        measure.response(wave, VDD)


def test_response_flag_that_never_releases_fails():
    wave = response_wave(150e-9, release=60e-9)
    wave["bor_n"] = [level if moment < 20e-6 else 0.0 for moment, level in zip(wave["time"], wave["bor_n"])]
    with pytest.raises(MeasureError, match="did not follow the rising"):
        measure.response(wave, VDD)


# ripple

def test_worst_count_in_both_orders():
    assert measure.worst_count([2, 3], 2) == 3
    assert measure.worst_count([3, 2], 2) == 3
    assert measure.worst_count([2, 1], 2) == 1
    assert measure.worst_count([1, 2], 2) == 1
    assert measure.worst_count([0, 4], 2) == 4
    assert measure.worst_count([4, 0], 2) == 4


def test_ripple_counts_edges():
    clean = ideal_monitor(RAMP)
    noisy = ideal_monitor(RAMP)
    noisy["bor_n"][len(noisy["time"]) // 4] = 0.0
    figures = measure.ripple({"50k": clean, "1m": noisy}, VDD)
    assert figures["edges_50k"] == 2
    assert figures["edges_1m"] == 4
    assert figures["edges"] == 4


# tap range

def tap_sweep(late=0.0):
    time = [k * 0.1e-6 for k in range(1501)]
    tap = [0.01e6 * t if t <= 75e-6 else 0.75 - 0.01e6 * (t - 75e-6) for t in time]
    flag = []
    for moment, level in zip(time, tap):
        shifted = measure.at(time, tap, max(0.0, moment - late))
        flag.append(VDD if shifted > 0.6 else 0.0)
    return {"time": time, "tap": tap, "bor_n": flag}


def test_taprange_correct_flag_is_never_wrong():
    assert measure.taprange(tap_sweep(), VDD)["wrong_us"] == pytest.approx(0.0, abs=1e-9)


def test_taprange_counts_late_flag():
    # a flag 3 us late is wrong for 3 us past 0.6251 V on the way up; on the way down it is
    # late too, but the fixed region starts only at 0.5813 V, 1.87 us after 0.6 V
    wrong = measure.taprange(tap_sweep(late=3e-6), VDD)["wrong_us"]
    assert wrong == pytest.approx(0.49 + 1.13, abs=0.15)


def test_taprange_needs_full_sweep():
    wave = tap_sweep()
    wave["tap"] = [min(level, 0.6) for level in wave["tap"]]
    with pytest.raises(MeasureError):
        measure.taprange(wave, VDD)


# enable

def enable_wave(ready=600e-9, low_glitch=0.0, disable=40e-9, band=(0.0, 0.0)):
    """en high from 5 us to 8 us, the healthy flag released after ready and asserted after disable."""
    time = [k * 10e-9 for k in range(1001)]
    en = [VDD if 5e-6 < t < 8e-6 else 0.0 for t in time]
    healthy = [VDD if 5e-6 + ready < t < 8e-6 + disable else 0.0 for t in time]
    low = [low_glitch if 6e-6 < t < 6.1e-6 else 0.0 for t in time]
    band_low = [band[0] if 5.5e-6 < t < 7e-6 else 0.0 for t in time]
    band_high = [band[1] if 5.5e-6 < t < 7e-6 else 0.0 for t in time]
    return {"time": time, "en": en, "bor_n": healthy, "bor_n_low": low,
            "bor_n_band_low": band_low, "bor_n_band_high": band_high}


def test_enable_known_ready_and_disable_times():
    figures = measure.enable(enable_wave(ready=600e-9, disable=40e-9), VDD)
    assert figures["ready_ns"] == pytest.approx(600, abs=15)
    assert figures["disable_ns"] == pytest.approx(40, abs=15)
    assert figures["low_flag_v"] == 0.0
    assert figures["off_flag_v"] == 0.0
    assert figures["band_flag_v"] == 0.0
    figures = measure.enable(enable_wave(ready=300e-9, disable=200e-9), VDD)
    assert figures["ready_ns"] == pytest.approx(300, abs=15)
    assert figures["disable_ns"] == pytest.approx(200, abs=15)


def test_enable_reports_glitch_at_low_vddio():
    assert measure.enable(enable_wave(low_glitch=0.4), VDD)["low_flag_v"] == pytest.approx(0.4)


def test_enable_band_takes_the_worse_copy_in_both_orders():
    assert measure.enable(enable_wave(band=(1.1, 0.2)), VDD)["band_flag_v"] == pytest.approx(1.1)
    assert measure.enable(enable_wave(band=(0.2, 1.1)), VDD)["band_flag_v"] == pytest.approx(1.1)


def test_enable_never_released_fails():
    wave = enable_wave()
    wave["bor_n"] = [0.0] * len(wave["time"])
    with pytest.raises(MeasureError):
        measure.enable(wave, VDD)


def test_enable_never_asserted_after_disable_fails():
    wave = enable_wave()
    wave["bor_n"] = [VDD if t > 5.6e-6 else 0.0 for t in wave["time"]]
    with pytest.raises(MeasureError, match="not asserted after en fell"):
        measure.enable(wave, VDD)


def test_enable_without_band_copies_fails():
    wave = enable_wave()
    del wave["bor_n_band_high"]
    with pytest.raises(MeasureError, match="bor_n_band_high"):
        measure.enable(wave, VDD)


# enable after short power-downs

REENABLE_EN = [(0.5e-6, 4.5e-6), (4.6e-6, 8.6e-6), (9.1e-6, 13.1e-6), (14.1e-6, 18.1e-6), (20.1e-6, None)]


def reenable_wave(readies, end=24.1e-6, dt=5e-9):
    """en high over REENABLE_EN, the flag released a given time after each rise and asserted 20 ns after en falls."""
    time = [k * dt for k in range(int(round(end / dt)) + 1)]
    en, flag = [], []
    for moment in time:
        high, released = False, False
        for (start, stop), ready in zip(REENABLE_EN, readies):
            high = high or start <= moment and (stop is None or moment < stop)
            released = released or start + ready <= moment and (stop is None or moment < stop + 20e-9)
        en.append(VDD if high else 0.0)
        flag.append(VDD if released else 0.0)
    return {"time": time, "en": en, "bor_n": flag}


def test_reenable_known_times_and_low_times():
    cycles = measure.reenable(reenable_wave([100e-9, 1500e-9, 300e-9, 700e-9, 200e-9]), VDD)
    assert [low is None if index == 0 else round(low * 1e9) for index, (low, _) in enumerate(cycles)] == \
        [True, 100, 500, 1000, 2000]
    assert [ready * 1e9 for _, ready in cycles] == pytest.approx([100, 1500, 300, 700, 200], abs=10)


def test_reenable_takes_the_last_entry_after_a_glitch():
    wave = reenable_wave([300e-9] * 5)
    wave["bor_n"] = [0.0 if 4.7e-6 < moment < 5.2e-6 else level for moment, level in zip(wave["time"], wave["bor_n"])]
    cycles = measure.reenable(wave, VDD)
    assert cycles[1][1] * 1e9 == pytest.approx(600, abs=10)


def test_reenable_late_release_fails():
    wave = reenable_wave([300e-9, 4.5e-6, 300e-9, 300e-9, 300e-9])
    with pytest.raises(MeasureError, match="not released"):
        measure.reenable(wave, VDD)


def test_reenable_flag_released_before_en_fails():
    wave = reenable_wave([300e-9] * 5)
    wave["bor_n"] = [VDD if 4.5e-6 <= moment < 4.7e-6 else level for moment, level in zip(wave["time"], wave["bor_n"])]
    with pytest.raises(MeasureError, match="not asserted"):
        measure.reenable(wave, VDD)


def test_reenable_swapped_en_fails():
    wave = reenable_wave([300e-9] * 5)
    wave["en"] = [VDD - level for level in wave["en"]]
    with pytest.raises(MeasureError):
        measure.reenable(wave, VDD)


def write_reenable(folder, readies_3v0, readies_above):
    for level, readies in (("3v0", readies_3v0), ("above", readies_above)):
        write_wave(folder / f"reenable_{level}.txt", ["en", "bor_n"], reenable_wave(readies))


def reenable_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_command_line_reenable_takes_the_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_reenable(tmp_path, [100e-9, 2500e-9, 300e-9, 300e-9, 300e-9], [200e-9, 400e-9, 400e-9, 400e-9, 400e-9])
    assert measure.main(["reenable"]) == 0
    figures = reenable_figures(capsys)
    assert figures["ready_ns"] == pytest.approx(2500, abs=10)
    assert figures["ready_3v0_off100_ns"] == pytest.approx(2500, abs=10)
    assert figures["ready_above_first_ns"] == pytest.approx(200, abs=10)
    write_reenable(tmp_path, [200e-9, 400e-9, 400e-9, 400e-9, 400e-9], [100e-9, 300e-9, 300e-9, 300e-9, 2500e-9])
    assert measure.main(["reenable"]) == 0
    figures = reenable_figures(capsys)
    assert figures["ready_ns"] == pytest.approx(2500, abs=10)
    assert figures["ready_above_off2000_ns"] == pytest.approx(2500, abs=10)


def test_command_line_reenable_missing_level_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_wave(tmp_path / "reenable_3v0.txt", ["en", "bor_n"], reenable_wave([300e-9] * 5))
    assert measure.main(["reenable"]) == 1
    assert "reenable_above.txt is missing" in capsys.readouterr().err


def test_command_line_reenable_short_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for level in ("3v0", "above"):
        write_wave(tmp_path / f"reenable_{level}.txt", ["en", "bor_n"], reenable_wave([300e-9] * 5, end=16e-6))
    assert measure.main(["reenable"]) == 1
    assert "expected 5" in capsys.readouterr().err


def test_command_line_reenable_garbled_line_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_reenable(tmp_path, [300e-9] * 5, [300e-9] * 5)
    path = tmp_path / "reenable_above.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["reenable"]) == 1
    assert "not numeric" in capsys.readouterr().err


# power-up

def powerup_wave(release_v, glitch=0.0):
    time = [k * 0.1e-6 for k in range(2101)]
    vddio = [min(3.6, 3.6 * t / 200e-6) for t in time]
    flag = [VDD if v >= release_v else (glitch if 1.0 < v < 1.1 else 0.0) for v in vddio]
    return {"time": time, "vddio": vddio, "bor_n": flag}


def test_powerup_clean_and_glitched():
    assert measure.powerup(powerup_wave(2.97), VDD)["glitch_v"] == pytest.approx(0.0)
    assert measure.powerup(powerup_wave(2.97, glitch=0.3), VDD)["glitch_v"] == pytest.approx(0.3)


def test_powerup_early_release_fails_the_row():
    assert measure.powerup(powerup_wave(2.5), VDD)["glitch_v"] == pytest.approx(VDD)


# mission profile

def test_function_counts_wrong_checks(tmp_path):
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("expect 0 2e-6 low\nexpect 3e-6 5e-6 high\n")
    windows = measure.read_schedule(schedule)
    time = [k * 0.1e-6 for k in range(61)]
    good = {"time": time, "bor_n": [VDD if t > 2.5e-6 else 0.0 for t in time]}
    stuck = {"time": time, "bor_n": [0.0 for _ in time]}
    assert measure.function(good, VDD, windows)["errors"] == 0
    assert measure.function(stuck, VDD, windows)["errors"] == 5


def test_schedule_garbled_fails(tmp_path):
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("expect 0 2e-6 maybe\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure.read_schedule(schedule)


def test_schedule_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_schedule(tmp_path / "schedule.txt")


# stress

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(b)\tvoltage
Values:
 0\t0.000000e+00
\t1.0
\t0.2
 1\t1.000000e-06
\t1.1
\t0.3
"""


def test_read_raw(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    columns = measure.read_raw(path)
    assert columns["v(a)"] == [1.0, 1.1]
    assert columns["v(b)"] == [0.2, 0.3]


def test_read_raw_garbled_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace("\t0.3", "\tx"))
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_lv_nets_follow_hierarchy():
    cells = measure.read_cells(measure.ROOT / "tests" / "cases" / "stress_top.spice")
    nets = measure.lv_nets(cells, "top", "xdut.", {"hi": "hi", "lo": "lo", "vss": "0"})
    assert nets == {"lo", "0", "xdut.xcore.mid", "xdut.link"}


def test_stress_takes_worst_state_in_both_orders():
    nets = {"v(a)", "v(b)", "0"}
    calm = {"time": [0.0], "v(a)": [1.0], "v(b)": [0.5]}
    harsh = {"time": [0.0], "v(a)": [1.4], "v(b)": [0.1]}
    transient = {"time": [0.0, 1.0], "v(a)": [1.0, 1.5], "v(b)": [0.0, 0.0]}
    first = measure.stress({"1": calm, "2": harsh}, transient, nets)
    second = measure.stress({"1": harsh, "2": calm}, transient, nets)
    assert first["lv_max_v"] == pytest.approx(1.4)
    assert second["lv_max_v"] == pytest.approx(1.4)
    assert first["lv_peak_v"] == pytest.approx(1.5)


def test_lv_devices_follow_hierarchy():
    cells = measure.read_cells(measure.ROOT / "tests" / "cases" / "stress_top.spice")
    devices = measure.lv_devices(cells, "top", "xdut.", {"hi": "hi", "lo": "lo", "vss": "0"})
    assert devices == [("xdut.xcore.xm1", ("xdut.link", "lo", "0", "0")),
                       ("xdut.xcore.xm2", ("xdut.xcore.mid", "xdut.link", "0", "0"))]


def test_stress_peak_is_taken_across_one_device_in_both_orders():
    nets = {"v(a)", "v(b)", "v(c)", "0"}
    state = {"time": [0.0], "v(a)": [1.0], "v(b)": [0.5], "v(c)": [0.0]}
    # a and c never share a device, so their 1.6 V apart is no stress
    transient = {"time": [0.0, 1.0], "v(a)": [1.0, 1.5], "v(b)": [0.0, 0.3], "v(c)": [0.0, -0.1]}
    first = measure.stress({"1": state}, transient, nets, [("m1", ("a", "b", "0", "0")), ("m2", ("b", "c", "0", "0"))])
    second = measure.stress({"1": state}, transient, nets, [("m2", ("b", "c", "0", "0")), ("m1", ("a", "b", "0", "0"))])
    assert first["lv_peak_v"] == pytest.approx(1.5)
    assert second["lv_peak_v"] == pytest.approx(1.5)
    assert measure.stress({"1": state}, transient, nets)["lv_peak_v"] == pytest.approx(1.6)


def test_stress_missing_device_net_fails():
    state = {"time": [0.0], "v(a)": [1.0]}
    with pytest.raises(MeasureError, match="device nets"):
        measure.stress({"1": state}, state, {"v(a)"}, [("m1", ("a", "z", "0", "0"))])


def test_stress_missing_net_fails():
    with pytest.raises(MeasureError, match="lacks"):
        measure.stress({"1": {"time": [0.0], "v(a)": [1.0]}}, {"time": [0.0], "v(a)": [1.0]}, {"v(a)", "v(b)"})


def test_command_line_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["trip"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_line_trip(tmp_path, monkeypatch, capsys):
    wave = ideal_monitor(RAMP)
    write_wave(tmp_path / "trip.txt", ["tap", "vddio", "bor_n"], wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["trip"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["width_mv"]) == pytest.approx(14.0, abs=0.3)
    assert not math.isnan(float(printed["fall_v"]))


# SPICE numbers

@pytest.mark.parametrize(
    "text, value",
    [("7.2m", 7.2e-3), ("-7.1M", -7.1e-3), ("80n", 80e-9), ("1meg", 1e6), ("2.5k", 2.5e3), ("-5e-3", -5e-3),
     (".5u", 0.5e-6), ("2f", 2e-15), ("450a", 4.5e-16), ("1.2e-15", 1.2e-15), ("0.003p", 3e-15)],
)
def test_spice_number_reads_suffixes(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "7.2x", "7.2mV", "nan", "inf", "1e999", "--1"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(MeasureError):
        measure.spice_number(text)


# overvoltage side

def ideal_window(vddio_points, falling=0.593, rising=0.607, delay=100e-9, dt=50e-9):
    """A sampled ramp through an ideal overvoltage comparator: ov_n low above the rising trip."""
    wave = ideal_monitor(vddio_points, falling=falling, rising=rising, delay=delay, dt=dt)
    tap = [level * 23 / 132 for level in wave["vddio"]]
    asserted = False
    decisions = []
    for moment, level in zip(wave["time"], tap):
        if not asserted and level > rising:
            asserted = True
            decisions.append(moment)
        elif asserted and level < falling:
            asserted = False
            decisions.append(moment)
    flag = []
    for moment in wave["time"]:
        past = sum(1 for decision in decisions if decision + delay <= moment)
        flag.append(0.0 if past % 2 else VDD)
    return {"time": wave["time"], "vddio": wave["vddio"], "ov_tap": tap, "ov_n": flag}


OV_RAMP = [(0, 3.30), (10e-6, 3.38), (450e-6, 3.60), (460e-6, 3.60), (470e-6, 3.52), (910e-6, 3.30)]


def test_ov_trip_known_answer():
    figures = measure.ov_trip(ideal_window(OV_RAMP, falling=0.592, rising=0.608), VDD)
    # read 1 us before each edge at 0.087 mV/us on the tap
    assert figures["rise_v"] == pytest.approx(0.608 * 132 / 23, abs=2e-3)
    assert figures["width_mv"] == pytest.approx(16.0, abs=0.3)
    assert figures["midpoint_mv"] == pytest.approx(0.0, abs=0.2)


def test_ov_trip_sign_of_midpoint_and_width():
    high = measure.ov_trip(ideal_window(OV_RAMP, falling=0.600, rising=0.610), VDD)
    low = measure.ov_trip(ideal_window(OV_RAMP, falling=0.590, rising=0.598), VDD)
    assert high["midpoint_mv"] == pytest.approx(5.0, abs=0.2)
    assert low["midpoint_mv"] == pytest.approx(-6.0, abs=0.2)
    assert high["width_mv"] == pytest.approx(10.0, abs=0.3)
    assert low["width_mv"] == pytest.approx(8.0, abs=0.3)


def test_ov_trip_refuses_a_ramp_that_starts_asserted():
    wave = ideal_window([(0, 3.60), (400e-6, 3.30), (800e-6, 3.60)])
    with pytest.raises(MeasureError):
        measure.ov_trip(wave, VDD)


def test_ov_trip_missing_column_fails():
    wave = ideal_window(OV_RAMP)
    del wave["ov_tap"]
    with pytest.raises(KeyError):
        measure.ov_trip(wave, VDD)


def ov_response_wave(delay, release=None, released=True):
    """A rising VDDIO step at 10 us and, with a release delay, a falling one at 20 us; ov_n moves against it."""
    wave = response_wave(delay, release=release)
    flag = wave["bor_n"]
    if not released:
        flag = [0.0 for _ in flag]
    return {"time": wave["time"], "vddio": [6.4 - level for level in wave["vddio"]], "ov_n": flag}


def test_ov_response_known_delays_in_both_orders():
    figures = measure.response(ov_response_wave(150e-9, release=60e-9), VDD, flag="ov_n", asserting="rise")
    assert figures["delay_ns"] == pytest.approx(150, abs=5)
    assert figures["release_ns"] == pytest.approx(60, abs=5)
    figures = measure.response(ov_response_wave(60e-9, release=150e-9), VDD, flag="ov_n", asserting="rise")
    assert figures["delay_ns"] == pytest.approx(60, abs=5)
    assert figures["release_ns"] == pytest.approx(150, abs=5)


def test_ov_response_needs_released_flag():
    with pytest.raises(MeasureError, match="not released"):
        measure.response(ov_response_wave(150e-9, released=False), VDD, flag="ov_n", asserting="rise")


def test_ov_response_read_as_brown_out_fails():
    with pytest.raises(MeasureError):
        measure.response(ov_response_wave(150e-9, release=60e-9), VDD, flag="ov_n", asserting="fall")


def ov_tap_sweep(late=0.0):
    wave = tap_sweep(late)
    flag = [VDD - level for level in wave["bor_n"]]
    return {"time": wave["time"], "ov_tap": wave["tap"], "ov_n": flag}


def test_ov_taprange_correct_and_late():
    assert measure.ov_taprange(ov_tap_sweep(), VDD)["wrong_us"] == pytest.approx(0.0, abs=1e-9)
    # 3 us late: wrong for 3 us less the 1.93 us from 0.6 V to 0.6193 V on the way up, and
    # for 3 us less the 2.5 us from 0.6 V to 0.5750 V on the way down
    assert measure.ov_taprange(ov_tap_sweep(late=3e-6), VDD)["wrong_us"] == pytest.approx(1.07 + 0.5, abs=0.15)


def test_ov_taprange_brown_out_sense_is_all_wrong():
    wave = ov_tap_sweep()
    wave["ov_n"] = [VDD - level for level in wave["ov_n"]]
    assert measure.ov_taprange(wave, VDD)["wrong_us"] > 100


def test_ov_taprange_needs_full_sweep():
    wave = ov_tap_sweep()
    wave["ov_tap"] = [min(level, 0.6) for level in wave["ov_tap"]]
    with pytest.raises(MeasureError):
        measure.ov_taprange(wave, VDD)


def test_schedule_names_flags(tmp_path):
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("expect bor_n 0 2e-6 low\nexpect ov_n 0 2e-6 high\nexpect 3e-6 5e-6 high\n")
    windows = measure.read_schedule(schedule)
    assert [window[3] for window in windows] == ["bor_n", "ov_n", "bor_n"]
    time = [k * 0.1e-6 for k in range(61)]
    good = {"time": time, "bor_n": [VDD if t > 2.5e-6 else 0.0 for t in time], "ov_n": [VDD for _ in time]}
    swapped = {"time": time, "bor_n": good["ov_n"], "ov_n": good["bor_n"]}
    assert measure.function(good, VDD, windows)["errors"] == 0
    assert measure.function(swapped, VDD, windows)["errors"] == 10


def test_schedule_flag_not_written_fails(tmp_path):
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("expect ov_n 0 2e-6 high\n")
    windows = measure.read_schedule(schedule)
    with pytest.raises(MeasureError, match="ov_n"):
        measure.function({"time": [0, 1e-6, 2e-6], "bor_n": [0, 0, 0]}, VDD, windows)


# mode changes

def modes_wave(dip=None, ov_edges=1, late_release=False):
    """Mode edges at 10 and 20 us, clean flags unless a dip (name, depth) or extra ov_n_c edges are given."""
    time = [k * 10e-9 for k in range(3001)]
    en_b = [VDD if t > 10e-6 else 0.0 for t in time]
    ov_en_a = [VDD if 10e-6 < t < 20e-6 else 0.0 for t in time]
    ov_en_c = [VDD if t < 20e-6 else 0.0 for t in time]
    wave = {"time": time, "en_b": en_b, "ov_en_a": ov_en_a, "ov_en_c": ov_en_c,
            "bor_n_a": [VDD for _ in time], "ov_n_a": [VDD for _ in time],
            "bor_n_b": [VDD if t > 10.1e-6 else 0.0 for t in time], "ov_n_b": [VDD for _ in time]}
    fall = 10.1e-6
    rise = 1.0 if late_release else 20.1e-6
    ov_n_c = [0.0 if fall < t < rise else VDD for t in time]
    if ov_edges == 3:
        ov_n_c = [VDD if 12e-6 < t < 12.2e-6 else level for t, level in zip(time, ov_n_c)]
    if ov_edges == 0:
        ov_n_c = [VDD for _ in time]
    wave["ov_n_c"] = ov_n_c
    if dip:
        name, depth = dip
        wave[name] = [level - depth if 15e-6 < t < 15.1e-6 else level for t, level in zip(time, wave[name])]
    return wave


def test_modes_clean():
    figures = measure.modes(modes_wave(), VDD)
    assert figures["glitch_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ov_edges"] == 1


@pytest.mark.parametrize("name", ["bor_n_a", "ov_n_a", "ov_n_b", "bor_n_b"])
def test_modes_finds_a_dip_on_each_flag(name):
    assert measure.modes(modes_wave(dip=(name, 0.3)), VDD)["glitch_v"] == pytest.approx(0.3)


def test_modes_takes_the_deeper_dip_in_both_orders():
    first = modes_wave(dip=("ov_n_a", 0.3))
    first["ov_n_b"] = [level - 0.5 if 16e-6 < t < 16.1e-6 else level for t, level in zip(first["time"], first["ov_n_b"])]
    second = modes_wave(dip=("ov_n_a", 0.5))
    second["ov_n_b"] = [level - 0.3 if 16e-6 < t < 16.1e-6 else level for t, level in zip(second["time"], second["ov_n_b"])]
    assert measure.modes(first, VDD)["glitch_v"] == pytest.approx(0.5)
    assert measure.modes(second, VDD)["glitch_v"] == pytest.approx(0.5)


def test_modes_counts_ov_edges():
    assert measure.modes(modes_wave(ov_edges=3), VDD)["ov_edges"] == 3
    assert measure.modes(modes_wave(ov_edges=0), VDD)["ov_edges"] == 0


def test_modes_ov_flag_left_asserted_fails_the_row():
    assert measure.modes(modes_wave(late_release=True), VDD)["glitch_v"] == pytest.approx(VDD)


def test_modes_needs_each_mode_edge():
    wave = modes_wave()
    wave["ov_en_a"] = [0.0 for _ in wave["time"]]
    with pytest.raises(MeasureError, match="ov_en_a"):
        measure.modes(wave, VDD)


def test_modes_slow_release_is_no_dip():
    wave = modes_wave()
    wave["bor_n_b"] = [min(VDD, max(0.0, (t - 10.1e-6) / 50e-9 * VDD)) for t in wave["time"]]
    assert measure.modes(wave, VDD)["glitch_v"] == pytest.approx(0.0, abs=1e-9)
    wave["bor_n_b"] = [0.0 for _ in wave["time"]]
    assert measure.modes(wave, VDD)["glitch_v"] == pytest.approx(VDD)


def test_drop_known_answer_in_both_orders():
    assert measure.drop([0.0, 1.0, 0.7, 1.2, 0.6, 1.2]) == pytest.approx(0.6)
    assert measure.drop([0.0, 1.2, 0.6, 1.0, 0.7, 1.2]) == pytest.approx(0.6)
    assert measure.drop([0.0, 0.5, 1.0]) == 0.0
