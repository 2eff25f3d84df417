import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings


def test_header_slow_cold():
    text = crossings.header(*crossings.CROSSINGS["slow_cold"])
    assert "parameters_fet_ss.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".temp -40" in text
    assert ".param vdd=1.71" in text


def test_header_passives_against_transistors():
    fast = crossings.header(*crossings.CROSSINGS["ff_passives_high"])
    slow = crossings.header(*crossings.CROSSINGS["ss_passives_low"])
    assert "parameters_fet_ff.spice" in fast and "res_high__cap_high" in fast
    assert "parameters_fet_ss.spice" in slow and "res_low__cap_low" in slow


def test_figures_named_by_bench_only():
    text = "bias.ivco_ua = 107.9\nr1 = 1.5e-08\nvco.f_low_ghz = 2.15\nbias.vref_v = nan-ish\n"
    assert crossings.figures_of(text) == {"bias.ivco_ua": 107.9, "vco.f_low_ghz": 2.15}


def test_no_figures_from_garbled_output():
    assert crossings.figures_of("Error: 2205.14 out of range for cosh\n") == {}


def test_command_bench_figures_take_its_name():
    text = "miscounts = 0\ncycles_f2g7 = 30\nnote: ten-cycle run\n"
    assert crossings.figures_of(text, "divider") == {"divider.miscounts": 0.0, "divider.cycles_f2g7": 30.0}


def test_post_script_figures_take_the_bench_name():
    output = "vco.f_low_ghz = 2.15\nreach_margin_mhz = -44.5\n"
    printed = "reach_margin_mhz = -44.5\ndrift_mhz = -41.6\n"
    assert crossings.bench_figures("deck", output, printed, "vco") == {
        "vco.f_low_ghz": 2.15, "vco.reach_margin_mhz": -44.5, "vco.drift_mhz": -41.6}


def test_deck_without_post_keeps_only_named_lines():
    assert crossings.bench_figures("deck", "bias.ivco_ua = 107.9\nstray = 1\n", "", "bias") == {"bias.ivco_ua": 107.9}
