import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco_noise  # noqa: E402
from lonsac.measure import MeasureError  # noqa: E402
from lonsac.spice import BenchError  # noqa: E402


def test_deck_takes_the_header_parameters_and_holds(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $ROOT/spice/vco.sp\n.param a=1\nwrdata RUN.dat v(x)\n"
                        "compose hold_p values 1\ncompose hold_n values 1\n")
    text = vco_noise.deck_text(template, "/h.spice", "/n.spice", {"a": 2.5, "b": 1e-12}, "reference",
                               ([0.5, 1.25], [1.25, 0.5]))
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include /h.spice", ".include /n.spice",
                         f".include {vco_noise.ROOT}/spice/vco.sp"]
    assert ".param a=2.5 b=1e-12" in lines
    assert "wrdata reference.dat v(x)" in lines
    assert "compose hold_p values 0.500000 1.250000" in lines
    assert "compose hold_n values 1.250000 0.500000" in lines


def test_deck_without_its_parameter_line_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nwrdata RUN.dat v(x)\n")
    with pytest.raises(BenchError):
        vco_noise.deck_text(template, "/h", "/n", {"a": 1})


def test_both_decks_have_the_lines_the_bench_sets():
    for template in (vco_noise.KICK_DECK, vco_noise.POINTS_DECK):
        lines = template.read_text().splitlines()
        assert sum(line.startswith(".param ") for line in lines) == 1
    assert any(line.startswith("wrdata RUN.dat") for line in vco_noise.KICK_DECK.read_text().splitlines())
    points = vco_noise.POINTS_DECK.read_text().splitlines()
    assert sum(line.startswith("compose hold_") for line in points) == 2


@pytest.mark.parametrize("name, group", [
    ("onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.id", "pair"),
    ("onoise.m.xcore.xtail.msky130_fd_pr__nfet_01v8.1overf", "tail"),
    ("onoise_r.xcore.xrfilter.x0.rbody_thermal", "tail filter"),
    ("onoise_r.xcore.xrgp3.x0.rbody_thermal", "varactor bias"),
    ("onoise_r.xcoil.ra_thermal", "coil"),
    ("onoise.m.xrail.xna.msky130_fd_pr__nfet_03v3_nvt.id", "rail"),
    ("onoise.m.xbank.xsw3.msky130_fd_pr__nfet_01v8.id", "bank"),
    ("onoise.m.m1.id", "other"),
])
def test_generators_fall_in_their_groups(name, group):
    assert vco_noise.group_of(name) == group


def test_flicker_corner_where_the_shares_cross():
    offsets = np.array([1e3, 1e4, 1e5, 1e6])
    assert vco_noise.flicker_corner(offsets, 3e4 / offsets) == pytest.approx(3e4, rel=1e-9)
    assert vco_noise.flicker_corner(offsets, 0.5e3 / offsets) == 0.0
    with pytest.raises(MeasureError):
        vco_noise.flicker_corner(offsets, 1e7 / offsets)


def write_noise_raw(path, frequency, vectors):
    names = ["frequency", *vectors]
    header = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    header += [f"\t{k}\t{name}\tnoise" for k, name in enumerate(names)]
    data = np.column_stack([frequency, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_noise_table_keeps_the_generators_alone(tmp_path):
    frequency = np.array([2.4e9, 4.8e9])
    thermal, flicker, resistor = np.array([3e-12, 3e-12]), np.array([4e-12, 1e-12]), np.array([2e-12, 2e-12])
    device = np.sqrt(thermal ** 2 + flicker ** 2)
    write_noise_raw(tmp_path / "point0_sensep_carrier.raw", frequency, {
        "onoise_spectrum": np.sqrt(device ** 2 + resistor ** 2),
        "onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8": device,
        "onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.id": thermal,
        "onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.1overf": flicker,
        "onoise_r.xcoil.ra": resistor, "onoise_r.xcoil.ra_thermal": resistor})
    found, table = vco_noise.noise_table(tmp_path, 0, "sensep", "carrier")
    assert np.array_equal(found, frequency)
    assert sorted(table) == ["onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.1overf",
                             "onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.id", "onoise_r.xcoil.ra_thermal"]
    assert np.allclose(table["onoise_r.xcoil.ra_thermal"], resistor ** 2)


def test_noise_table_that_does_not_add_up_or_is_missing_fails(tmp_path):
    frequency = np.array([2.4e9, 4.8e9])
    write_noise_raw(tmp_path / "point0_sensep_carrier.raw", frequency, {
        "onoise_spectrum": np.array([5e-12, 5e-12]), "onoise_r.xcoil.ra": np.array([2e-12, 2e-12]),
        "onoise_r.xcoil.ra_thermal": np.array([2e-12, 2e-12])})
    with pytest.raises(MeasureError):
        vco_noise.noise_table(tmp_path, 0, "sensep", "carrier")
    with pytest.raises(MeasureError):
        vco_noise.noise_table(tmp_path, 1, "sensep", "carrier")


def test_logged_figure_is_one_number(tmp_path):
    log = tmp_path / "points.log"
    log.write_text("Note: op\npoints_tank_current = 0.00326431\n")
    assert vco_noise.logged_figure(log, "points_tank_current") == pytest.approx(3.26431e-3)
    for text in ("points_tank_current = nope\n", "", "points_tank_current = 1\npoints_tank_current = 2\n"):
        log.write_text(text)
        with pytest.raises(MeasureError):
            vco_noise.logged_figure(log, "points_tank_current")
    with pytest.raises(MeasureError):
        vco_noise.logged_figure(tmp_path / "missing.log", "points_tank_current")


def test_settled_tank_passes_and_a_growing_one_fails():
    cycle = 1 / 2.3e9
    time = np.linspace(0, 20 * cycle, 4001)
    vco_noise.check_settled(time, 0.8 * np.sin(2 * np.pi * time / cycle), cycle)
    growing = 0.8 * (1 + 0.01 * time / cycle) * np.sin(2 * np.pi * time / cycle)
    with pytest.raises(MeasureError):
        vco_noise.check_settled(time, growing, cycle)
    with pytest.raises(MeasureError):
        vco_noise.check_settled(time[::400], np.sin(2 * np.pi * time[::400] / cycle), cycle)


def test_kick_train_length_follows_the_kick_count():
    cycle = 0.42e-9
    spacing, stop, centres = vco_noise.kick_times(cycle, 20)
    assert spacing == pytest.approx((vco_noise.GAP_CYCLES + 1 / 20) * cycle)
    assert centres.size == 20 and stop == pytest.approx(vco_noise.SETTLE_TIME + 20 * spacing - cycle)
    assert vco_noise.kick_times(cycle, 40)[1] - vco_noise.SETTLE_TIME > 1.9 * (stop - vco_noise.SETTLE_TIME)
