"""The pump bench's VCO sweep start and its node files."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from lonsac.measure import MeasureError  # noqa: E402
from lonsac.spice import nodesets  # noqa: E402

CASE = ROOT / "tests/cases/vco_b0_start_ss_cold_seed6.ic"


def test_nodesets_from_the_cold_sample_case():
    lines = nodesets(CASE.read_text())
    assert len(lines) == 226
    assert lines[0] == ".nodeset v(vdd)=1.71"
    assert ".nodeset v(vtune)=0.35" in lines
    assert ".nodeset v(vgate)=1.45894" in lines
    assert all(line.startswith(".nodeset v(") for line in lines)


def test_nodesets_keep_sign_and_exponent():
    lines = nodesets(".ic v(a) = -1.5e-3\n.ic v(x.y) = 2\n")
    assert lines == [".nodeset v(a)=-0.0015", ".nodeset v(x.y)=2"]


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".ic v(a) = 1\n.ic i(v1) = 2\n",
                                  ".ic v(a) = one\n", ".ic v(a) = nan\n", ".ic v(a) = 1\nv1 a 0 1\n"])
def test_garbled_or_empty_node_files_fail(text):
    with pytest.raises(MeasureError):
        nodesets(text)


def test_each_band_starts_from_its_first_point(tmp_path, monkeypatch):
    """The start deck runs the first point's operating point and writes its nodes, and the sweep
    deck includes them as nodesets and keeps the direct start before source stepping."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    ran = []

    def fake_ngspice(path):
        ran.append(Path(path).name)
        if Path(path).name == "vco_b0_start.sp":
            (tmp_path / "vco_b0_start.ic").write_text(CASE.read_text())

    monkeypatch.setattr(pump, "ngspice", fake_ngspice)
    points = [0.35, 0.85, 1.36]
    options = "option method=gear noopiter gminsteps=0 gmin=1e-10"
    pump.vco_band(0, 1.71, points, ["vsupply vdd 0 {vdd}"], options, [], 9e-9)
    assert ran == ["vco_b0_start.sp", "vco_b0.sp"]

    start = (tmp_path / "vco_b0_start.sp").read_text().splitlines()
    assert start.index("alter vtune_src dc = 0.3500") < start.index("op") < start.index("wrnodev vco_b0_start.ic")
    assert options in start

    sweep = (tmp_path / "vco_b0.sp").read_text().splitlines()
    assert f".include {tmp_path / 'vco_b0_nodes.inc'}" in sweep
    assert "option method=gear gminsteps=0 gmin=1e-10" in sweep
    assert [line for line in sweep if line.startswith("alter vtune_src")] == [
        "alter vtune_src dc = 0.3500", "alter vtune_src dc = 0.8500", "alter vtune_src dc = 1.3600"]
    assert ".nodeset v(vtune)=0.35" in (tmp_path / "vco_b0_nodes.inc").read_text().splitlines()


def test_a_start_deck_that_writes_no_nodes_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    monkeypatch.setattr(pump, "ngspice", lambda path: None)
    with pytest.raises(OSError):
        pump.vco_band(0, 1.71, [0.35, 1.36], [], "option method=gear", [], 9e-9)
