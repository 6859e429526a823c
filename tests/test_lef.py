# LEF abstract

import re
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402
from lef import LefError  # noqa: E402

SCRIPT = ROOT / "layout" / "lef.py"


def block(tmp_path, labels=(("en", 30, 1.0, 0.2), ("vss", 8, 5.0, 9.8)), name="macro"):
    """A 10 x 10 um cell with a Metal3 stub at the bottom, a Metal1 strip at the top and Metal2 inside."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.85, 0), (1.15, 2), layer=30, datatype=0))
    cell.add(gdstk.rectangle((0, 9.6), (10, 10), layer=8, datatype=0))
    cell.add(gdstk.rectangle((3, 3), (4, 6), layer=10, datatype=0))
    for text, layer, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
    path = tmp_path / "block.gds"
    library.write_gds(path)
    return path


def rects(text, section):
    body = re.search(rf"{section}\n(.*?)\n\s+END", text, re.S).group(1)
    return [tuple(float(v) for v in match) for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]


def test_pins_sit_on_their_own_metal_with_the_shape_under_the_label(tmp_path):
    text = lef.abstract(lef.load(block(tmp_path)), ["en", "vss"])
    assert "SIZE 10.000 BY 10.000 ;" in text
    en = re.search(r"PIN en\n(.*?)END en", text, re.S).group(1)
    assert "LAYER Metal3 ;" in en and "DIRECTION INPUT ;" in en
    assert rects(text, "PIN en") == [(0.85, 0.0, 1.15, 2.0)]
    vss = re.search(r"PIN vss\n(.*?)END vss", text, re.S).group(1)
    assert "LAYER Metal1 ;" in vss and "USE GROUND ;" in vss
    assert rects(text, "PIN vss") == [(0.0, 9.6, 10.0, 10.0)]


def test_obstruction_covers_every_metal_used(tmp_path):
    text = lef.abstract(lef.load(block(tmp_path)), ["en", "vss"])
    obstruction = text[text.index("  OBS"):]
    for metal in ("Metal1", "Metal2", "Metal3"):
        assert f"LAYER {metal} ;" in obstruction
    assert "Metal4" not in obstruction
    assert obstruction.count("RECT 0.000 0.000 10.000 10.000 ;") == 3


def test_pins_follow_the_port_order_given(tmp_path):
    text = lef.abstract(lef.load(block(tmp_path)), ["vss", "en"])
    assert text.index("PIN vss") < text.index("PIN en")


def test_missing_port_label_fails(tmp_path):
    with pytest.raises(LefError, match="bor_n"):
        lef.abstract(lef.load(block(tmp_path)), ["en", "vss", "bor_n"])


def test_label_off_its_metal_fails(tmp_path):
    path = block(tmp_path, labels=(("en", 30, 5.0, 5.0),))
    with pytest.raises(LefError, match="lies on no Metal3 shape"):
        lef.abstract(lef.load(path), ["en"])


def test_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LefError):
        lef.load(garbled)
    with pytest.raises(LefError, match="missing"):
        lef.load(tmp_path / "absent.gds")


def test_command_writes_nothing_on_error(tmp_path):
    out = tmp_path / "out.lef"
    result = subprocess.run([sys.executable, str(SCRIPT), str(block(tmp_path)), str(out), "--ports", "en nothere"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "nothere" in result.stderr
    assert not out.exists()
