import sys
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from lonsac.measure import MeasureError  # noqa: E402
from lonsac.spice import SimulationError  # noqa: E402

VDD = 1.8
GRID = np.linspace(0.35, VDD - 0.35, 11)
VMID_FREQS = [2.2e9 + 20e6 * band for band in range(16)]


def flat_params():
    params = {"vdd": VDD, "vco_points": len(GRID)}
    for index, level in enumerate(GRID):
        params[f"vco_vt_{index}"] = float(level)
    for band, freq in enumerate(VMID_FREQS):
        for index in range(len(GRID)):
            params[f"vco_f_{band}_{index}"] = freq
    return params


def test_shape_moves_every_band_by_the_curve_offsets_from_vmid():
    shape = 2.3e9 + 40e6 * GRID + 30e6 * GRID ** 2
    params = loop.with_shape(flat_params(), GRID, shape)
    offsets = 40e6 * (GRID - VDD / 2) + 30e6 * (GRID ** 2 - (VDD / 2) ** 2)
    for band in (0, 7, 15):
        curve = np.array([params[f"vco_f_{band}_{k}"] for k in range(len(GRID))])
        assert curve == pytest.approx(VMID_FREQS[band] + offsets, rel=1e-12)
        # the band keeps its own vmid frequency, not the shape's
        assert np.interp(VDD / 2, GRID, curve) == pytest.approx(VMID_FREQS[band], rel=1e-12)
    # a falling shape gives falling curves: the sign is kept
    params = loop.with_shape(flat_params(), GRID, -50e6 * GRID)
    assert params["vco_f_3_0"] - params["vco_f_3_10"] == pytest.approx(50e6 * (GRID[-1] - GRID[0]), rel=1e-9)
    # the input is left as it was
    assert flat_params()["vco_f_3_0"] == VMID_FREQS[3]


def test_shape_off_the_grid_fails():
    with pytest.raises(MeasureError):
        loop.with_shape(flat_params(), GRID, np.ones(len(GRID) - 1))
    shape = np.linspace(2.3e9, 2.4e9, len(GRID))
    shape[4] = np.nan
    with pytest.raises(MeasureError):
        loop.with_shape(flat_params(), GRID, shape)


def test_held_copy_waits_for_the_mark(tmp_path, monkeypatch):
    read = []
    monkeypatch.setattr(loop, "load_run", lambda path, stop: read.append((Path(path).name, stop)) or "table")
    job = Future()
    (tmp_path / "settle_held.done").touch()
    assert loop.held_copy(tmp_path, job, poll=0.01) == "table"
    assert read == [("settle_held.raw", loop.SETTLE_TIME)]


def test_held_copy_of_a_run_that_ended_without_its_mark_fails(tmp_path):
    ended = Future()
    ended.set_result(None)
    with pytest.raises(SimulationError):
        loop.held_copy(tmp_path, ended, poll=0.01)
    failed = Future()
    failed.set_exception(SimulationError("settle.sp: ngspice failed"))
    with pytest.raises(SimulationError, match="ngspice failed"):
        loop.held_copy(tmp_path, failed, poll=0.01)


def test_settling_deck_pauses_for_its_copy(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "cosim_divider", lambda folder: Path(folder) / "settle_divider.vvp")
    spice = Path(__file__).resolve().parent.parent / "spice"
    cells = "".join((spice / f"{cell}.sp").read_text() for cell in ("bias", "pfd", "charge_pump", "loop_filter"))
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    params = {"div_delay_s": 100e-12, "zero_charge_lag_s": 1.5e-9, "wells_f": 1e-12}
    curve = 2.3e9 + 50e6 * GRID
    deck = loop.settle_deck(tmp_path, VDD, 8, 30, 0.9, params, GRID, curve, 3.5e-6, 1.5e-6)
    lines = [line.strip() for line in Path(deck).read_text().splitlines()]
    order = [lines.index(line) for line in ("stop when time > 1.5000e-06", "tran 20p 3.5000e-06 0 50p",
                                            "shell touch settle_held.done", "delete all", "resume")]
    assert order == sorted(order)
    held = next(line for line in lines if line.startswith("write settle_held.raw"))
    assert lines.index(held) < order[2]
    assert lines.index(next(line for line in lines if line.startswith("write settle.raw"))) > order[4]
