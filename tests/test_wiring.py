"""Wiring capacitance of outa and outb"""

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import wiring  # noqa: E402
from measure import MeasureError  # noqa: E402
from wiring import WiringError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wiring_core.spice"
SCRIPT = ROOT / "layout" / "wiring.py"


def netlist(outa_ff, outb_ff):
    return f"C0 outa vss {outa_ff}f\nC1 outb vss {outb_ff}f\n"


def test_known_answer():
    figures = wiring.figures(CASE.read_text())
    assert figures["outa_ff"] == pytest.approx(2.25)
    assert figures["outb_ff"] == pytest.approx(2.20)
    assert figures["difference_pct"] == pytest.approx(100 * 0.05 / 2.25)


def test_difference_in_both_orders():
    larger_a = wiring.figures(netlist(4.0, 2.0))
    larger_b = wiring.figures(netlist(2.0, 4.0))
    assert larger_a["difference_pct"] == pytest.approx(50.0)
    assert larger_b["difference_pct"] == pytest.approx(50.0)
    assert larger_a["outa_ff"] == pytest.approx(4.0)
    assert larger_b["outb_ff"] == pytest.approx(4.0)


def test_missing_net_fails():
    with pytest.raises(WiringError, match="outb"):
        wiring.figures("C0 outa vss 1f\nC1 tail vss 1f\n")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        wiring.figures("C0 outa vss one\nC1 outb vss 1f\n")


def test_no_capacitor_fails():
    with pytest.raises(WiringError, match="no capacitor"):
        wiring.figures("X0 outa inp tail vss sg13_lv_nmos w=3u l=2u\n")


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, CASE], capture_output=True, text=True)
    assert result.returncode == 0
    assert "outa_ff = 2.25" in result.stdout
    missing = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice"], capture_output=True, text=True)
    assert missing.returncode != 0
    assert missing.stdout == ""
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00C0 outa")
    assert subprocess.run([sys.executable, SCRIPT, garbled], capture_output=True, text=True).returncode != 0


def two_pairs(outa_ff, outb_ff, ov_outa_ff, ov_outb_ff):
    return netlist(outa_ff, outb_ff) + f"C2 ov_outa vss {ov_outa_ff}f\nC3 ov_outb vss {ov_outb_ff}f\n"


def test_second_pair_worst_in_both_orders():
    pairs = [("outa", "outb"), ("ov_outa", "ov_outb")]
    first_worse = wiring.figures(two_pairs(4.0, 2.0, 3.0, 2.7), pairs)
    second_worse = wiring.figures(two_pairs(3.0, 2.7, 4.0, 2.0), pairs)
    assert first_worse["difference_pct"] == pytest.approx(50.0)
    assert first_worse["difference_ov_outa_pct"] == pytest.approx(10.0)
    assert second_worse["difference_pct"] == pytest.approx(50.0)
    assert second_worse["difference_outa_pct"] == pytest.approx(10.0)


def test_second_pair_missing_net_fails():
    with pytest.raises(WiringError, match="ov_outb"):
        wiring.figures(netlist(2.0, 2.0) + "C2 ov_outa vss 1f\n", [("outa", "outb"), ("ov_outa", "ov_outb")])


@pytest.mark.parametrize("word", ["outa", "outa:", "outa:outa", "a:b:c"])
def test_garbled_pair_fails(word):
    with pytest.raises(WiringError, match="pair"):
        wiring.parse_pairs([word])


def test_command_line_pairs(tmp_path):
    path = tmp_path / "ip.spice"
    path.write_text(two_pairs(2.0, 2.0, 2.0, 1.0))
    result = subprocess.run([sys.executable, SCRIPT, path, "outa:outb", "ov_outa:ov_outb"], capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert "difference_pct = 50" in result.stdout
    bad = subprocess.run([sys.executable, SCRIPT, path, "outa-outb"], capture_output=True, text=True)
    assert bad.returncode != 0
