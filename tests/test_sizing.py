import math

import pytest

from sizing import delay, gmid, kit, lookup


def exponential_sweep(slope=1.3, temp_c=27.0, cgg=1e-13):
    thermal_v = gmid.BOLTZMANN_OVER_Q * (temp_c + 273.15)
    gates = [0.01 * k for k in range(30)]
    ids = [1e-9 * math.exp(v / (slope * thermal_v)) for v in gates]
    gm = [current / (slope * thermal_v) for current in ids]
    return {
        "scale": gates,
        "ids": ids,
        "gm": gm,
        "gds": [current / 10 for current in ids],
        "vth": [0.3] * len(gates),
        "vdss": [0.1] * len(gates),
        "cgg": [cgg] * len(gates),
    }, thermal_v


# derived columns

def test_gm_over_id_of_weak_inversion():
    columns, thermal_v = exponential_sweep(slope=1.3)
    rows = gmid.derive(columns, 27.0, 1, 2.0)
    for row in rows:
        assert row["gm_id"] == pytest.approx(1 / (1.3 * thermal_v), rel=1e-6)
        assert row["ic"] == pytest.approx(0.0, abs=1e-9)
        assert row["id_w"] == pytest.approx(row["id_a"] / gmid.WIDTH_UM)


def test_transit_frequency():
    columns, _ = exponential_sweep(cgg=2e-13)
    row = gmid.derive(columns, 27.0, 1, 2.0)[5]
    gm = columns["gm"][5]
    assert row["ft_hz"] == pytest.approx(gm / (2 * math.pi * 2e-13))


def test_pmos_sweep_reads_magnitudes():
    columns, _ = exponential_sweep()
    columns["scale"] = [-v for v in columns["scale"]]
    columns["ids"] = [-i for i in columns["ids"]]
    rows = gmid.derive(columns, 27.0, -1, 2.0)
    assert all(row["vgs_v"] >= 0 and row["id_a"] > 0 for row in rows)


def test_inversion_coefficient_known_points():
    thermal_v = 0.025
    slope = 1.25
    # gm/ID n Ut = 2 / (1 + sqrt(1 + 4 IC)): IC = 1 gives 0.618, IC = 10 gives 0.270
    for ic in (1.0, 10.0):
        ratio = 2 / (1 + math.sqrt(1 + 4 * ic))
        assert gmid.inversion_coefficient(ratio / (slope * thermal_v), slope, thermal_v) == pytest.approx(ic)


def test_derive_without_current_fails():
    columns, _ = exponential_sweep()
    columns["ids"] = [0.0] * len(columns["ids"])
    with pytest.raises(ValueError):
        gmid.derive(columns, 27.0, 1, 2.0)


# sweep output

def test_read_columns_pairs():
    text = "0 1 0 2\n0.1 3 0.1 4\n"
    columns = kit.read_columns(text, ["a", "b"])
    assert columns["scale"] == [0, 0.1]
    assert columns["a"] == [1, 3]
    assert columns["b"] == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x\n"])
def test_read_columns_garbled_fails(text):
    with pytest.raises(ValueError):
        kit.read_columns(text, ["a", "b"])


def test_delay_parse_requires_every_measure():
    with pytest.raises(ValueError, match="missing"):
        delay.parse("tphl = 1e-9\ntplh = 1e-9\ntfall = 1e-9\n")
    with pytest.raises(ValueError, match="positive"):
        delay.parse("tphl = 1e-9\ntplh = -1e-9\ntfall = 1e-9\ntrise = 1e-9\n")
    with pytest.raises(ValueError, match="unparsed"):
        delay.parse("tphl = \n")


# kit and names

def test_wrong_kit_name_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_dir("nokit", pdk_root=str(tmp_path))


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.model_dir()


def test_empty_kit_folder_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 models"):
        kit.model_dir(pdk_root=str(tmp_path))


def test_unknown_device_and_corner_fail():
    with pytest.raises(kit.KitError):
        kit.device("sg13_lv_nfet")
    with pytest.raises(kit.KitError):
        kit.corner("slow_warm")


def test_table_command_writes_nothing_on_bad_names(tmp_path, capsys):
    out = tmp_path / "tables"
    assert gmid.main(["--kit", "nokit", "--out", str(out)]) == 2
    assert gmid.main(["--device", "sg13_lv_nfet", "--out", str(out)]) == 2
    assert gmid.main(["--corner", "slow_warm", "--out", str(out)]) == 2
    assert delay.main(["--gate", "inv_n9", "--out", str(out)]) == 2
    assert not out.exists()
    assert "nokit" in capsys.readouterr().err


def test_table_command_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "tables"
    assert gmid.main(["--out", str(out)]) == 2
    assert not out.exists()


# look-up

def test_lookup_interpolates(tmp_path):
    path = tmp_path / "gmid_sg13_lv_nmos_typical.csv"
    path.write_text(
        "# test table\n" + ",".join(gmid.COLUMNS) + "\n"
        "2,0.1,1e-7,30,1e-8,0.3,0.1,1e6,40,0.01\n"
        "2,0.2,1e-6,20,1e-7,0.3,0.1,1e7,40,0.5\n"
    )
    rows = lookup.load("sg13_lv_nmos", "typical", tmp_path)
    row = lookup.at(rows, 2.0, "gm_id", 25)
    assert row["vgs_v"] == pytest.approx(0.15)
    with pytest.raises(ValueError, match="outside"):
        lookup.at(rows, 2.0, "gm_id", 35)
    with pytest.raises(ValueError, match="no sweep"):
        lookup.at(rows, 1.0, "gm_id", 25)
    with pytest.raises(FileNotFoundError):
        lookup.load("sg13_lv_nmos", "slow_hot", tmp_path)


def test_rst_table_rows_and_line_blocks():
    lines = kit.rst_table(["Name", "Value"], [["a", ["1", "2"]], ["b", ""]])
    assert lines == [
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Name", "     - Value",
        "   * - a", "     - | 1", "       | 2",
        "   * - b", "     -",
    ]
