"""The VCO bench's split of benches/vco.sp into runs side by side."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from lonsac.spice import BenchError  # noqa: E402


def test_parts_take_every_band_once_and_others_and_supply_once():
    bands = [band for part, _, _ in vco.PARTS for band in part]
    assert sorted(bands) == list(range(16))
    assert [others for _, others, _ in vco.PARTS].count(True) == 1
    assert [supply for _, _, supply in vco.PARTS].count(True) == int(vco.SUPPLY_RUN)


def test_part_deck_sets_bands_others_header_and_root():
    text = vco.DECK.read_text()
    deck = vco.part_deck(text, "/h/header.spice", "/h/cells.spice", (2, 8), False, ())
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "set bands = ( 2 8 )" in lines and "set others = 0" in lines and "set supply = (  )" in lines
    assert vco.ALL_BANDS not in lines and vco.OTHERS not in lines and vco.SUPPLY not in lines
    assert "$ROOT" not in deck and f".include {vco.ROOT}/spice/vco.sp" in lines
    assert not any(line.startswith("option temp") for line in lines)
    assert "set others = 1" in vco.part_deck(text, "h", "n", (0,), True, ()).splitlines()


def test_part_deck_for_a_supply_run_at_a_temperature():
    lines = vco.part_deck(vco.DECK.read_text(), "h", "n", (), False, (-5,), temp=-40).splitlines()
    assert "set bands = (  )" in lines and "set others = 0" in lines and "set supply = ( -5 )" in lines
    assert lines[lines.index(".control") + 1] == "option temp=-40"


def test_part_deck_without_the_lines_fails():
    text = vco.DECK.read_text().replace(vco.ALL_BANDS, "set bands = ( 0 )")
    with pytest.raises(BenchError):
        vco.part_deck(text, "h", "n", (0,), True, ())
    doubled = vco.DECK.read_text().replace(vco.OTHERS, vco.OTHERS + "\n" + vco.OTHERS)
    with pytest.raises(BenchError):
        vco.part_deck(doubled, "h", "n", (0,), True, ())


def test_part_deck_takes_only_the_points_given():
    text = vco.part_deck(vco.DECK.read_text(), "header.spice", "cells.spice", (15,), False, (), points=(11,))
    assert "set bands = ( 15 )" in text
    assert text.count("set points = ( 11 )") == 2
    for line in vco.POINT_LISTS:
        assert line not in text


def write_point(path, stop):
    time = np.linspace(0, stop, 40)
    np.savetxt(path, np.column_stack([time, time, time, time, time, time, time, time]))


def test_cut_short_names_the_points_to_run_again(tmp_path):
    for point in vco.band_points(15):
        write_point(tmp_path / f"band15_point{point}.dat", vco.POINT_STOP)
    write_point(tmp_path / "band15_point10.dat", 0.88 * vco.POINT_STOP)
    (tmp_path / "band15_point11.dat").unlink()
    for point in vco.band_points(14):
        write_point(tmp_path / f"band14_point{point}.dat", vco.POINT_STOP)
    error = vco.SimulationError("vco_2.sp: ngspice failed (Timestep too small)")
    assert vco.cut_short(tmp_path, (14, 15), error) == [(15, 10), (15, 11)]


def test_cut_short_fails_a_part_that_failed_elsewhere_or_everywhere(tmp_path):
    error = vco.SimulationError("vco_1.sp: ngspice failed (Timestep too small)")
    for point in vco.band_points(9):
        write_point(tmp_path / f"band9_point{point}.dat", vco.POINT_STOP)
    with pytest.raises(vco.SimulationError):
        vco.cut_short(tmp_path, (9,), error)
    with pytest.raises(vco.SimulationError):
        vco.cut_short(tmp_path, (10,), error)
    with pytest.raises(vco.SimulationError):
        vco.cut_short(tmp_path, (), error)


def test_drift_runs_set_band_8_at_vmid_first():
    # the band runs before leave their last band and point, so the drift block must set its own
    text = vco.DECK.read_text()
    block = text[text.index("* drift of band 8 at vmid"):]
    block = block[:block.index("tran ")]
    assert "alter vb0 dc = 0" in block and "alter vb1 dc = 0" in block and "alter vb2 dc = 0" in block
    assert "alter vb3 dc = $&vddc" in block
    assert "let vmid = vddc/2" in block and "alter vtset dc = $&vmid" in block
