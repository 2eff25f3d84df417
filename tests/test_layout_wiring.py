import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import vco_layout  # noqa: E402

SCHEMATIC = """* core
.subckt vco_core outp outn tail vss
xpairp outp outn tail vss sky130_fd_pr__nfet_01v8 w=640 l=0.3 nf=64
xpairn outn outp tail vss sky130_fd_pr__nfet_01v8 w=640 l=0.3 nf=64
.ends vco_core
"""


def test_squares_of_one_and_two_metals():
    assert vco_layout.squares(10.0, 1.0, "met1") == pytest.approx(1.25)
    assert vco_layout.squares(10.0, 1.0, "met3", "met4") == pytest.approx(0.235)


def test_cuts_counted_in_the_box():
    canvas = vco_layout.Canvas("probe")
    canvas.cuts("via4", 0.0, 0.0, 2.4, 2.4)
    assert vco_layout.count(canvas, "via4", -1.0, -1.0, 3.0, 3.0) == 4
    assert vco_layout.cut(canvas, "via4", -1.0, -1.0, 3.0, 3.0) == pytest.approx(0.095)
    # half the array lies outside this box
    assert vco_layout.count(canvas, "via4", -1.0, -1.0, 1.2, 3.0) == 2


def test_box_without_cuts_fails():
    canvas = vco_layout.Canvas("probe")
    with pytest.raises(SystemExit):
        vco_layout.cut(canvas, "via2", 0.0, 0.0, 5.0, 5.0)


def test_drawn_pair_under_one_ohm_a_side():
    core = vco_layout.core()
    for sign in (-1, 1):
        gate, drain, poly = vco_layout.pair_wiring(core, sign)
        assert 0.3 < gate < 1.0
        assert 0.3 < drain < 1.0
        assert poly == pytest.approx(2.092, abs=0.001)


def test_wired_core_puts_each_resistor_on_its_own_terminal():
    text = vco_layout.wired_core(SCHEMATIC, {"p": (0.5, 0.7, 2.0), "n": (0.6, 0.8, 2.0)})
    lines = text.splitlines()
    assert ".subckt vco_core_wired outp outn tail vss" in lines
    assert ".ends vco_core_wired" in lines
    assert "rdp outp dp 0.7000" in lines
    assert "rgp outn gp 2.5000" in lines
    assert "rdn outn dn 0.8000" in lines
    assert "rgn outp gn 2.6000" in lines
    assert any(line.startswith("xpairp dp gp tail vss ") for line in lines)


def test_wired_core_without_the_pair_fails():
    garbled = SCHEMATIC.replace("xpairn", "xother")
    with pytest.raises(SystemExit):
        vco_layout.wired_core(garbled, {"p": (0.5, 0.7, 2.0), "n": (0.6, 0.8, 2.0)})
