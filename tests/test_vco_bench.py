"""The VCO bench's split of benches/vco.sp into runs side by side."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from lonsac.spice import BenchError  # noqa: E402


def test_parts_take_every_band_once_and_others_once():
    bands = [band for part, _ in vco.PARTS for band in part]
    assert sorted(bands) == list(range(16))
    assert [others for _, others in vco.PARTS].count(True) == 1


def test_part_deck_sets_bands_others_header_and_root():
    text = vco.DECK.read_text()
    deck = vco.part_deck(text, "/h/header.spice", "/h/cells.spice", (2, 8), False)
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "set bands = ( 2 8 )" in lines and "set others = 0" in lines
    assert vco.ALL_BANDS not in lines and vco.OTHERS not in lines
    assert "$ROOT" not in deck and f".include {vco.ROOT}/spice/vco.sp" in lines
    assert "set others = 1" in vco.part_deck(text, "h", "n", (0,), True).splitlines()


def test_part_deck_without_the_lines_fails():
    text = vco.DECK.read_text().replace(vco.ALL_BANDS, "set bands = ( 0 )")
    with pytest.raises(BenchError):
        vco.part_deck(text, "h", "n", (0,), True)
    doubled = vco.DECK.read_text().replace(vco.OTHERS, vco.OTHERS + "\n" + vco.OTHERS)
    with pytest.raises(BenchError):
        vco.part_deck(doubled, "h", "n", (0,), True)
