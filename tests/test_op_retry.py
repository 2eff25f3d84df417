"""A deck whose operating point fails runs again with a Newton start, then with gmin stepping."""

from pathlib import Path

import pytest

import lonsac.spice as spice
from lonsac.spice import SimulationError

OPTIONS = ".option method=trap xmu=0.48 noopiter gminsteps=0 gmin=1e-10\n"


def fake(monkeypatch, logs):
    """ngspice that writes the next log of `logs` and fails where it names an error."""
    runs = []

    def run_once(deck):
        deck = Path(deck)
        runs.append(deck.read_text())
        text = logs[len(runs) - 1]
        deck.with_suffix(".log").write_text(text)
        if "Error" in text:
            raise SimulationError(f"{deck.name}: ngspice failed")

    monkeypatch.setattr(spice, "run_once", run_once)
    return runs


def deck(tmp_path, options=OPTIONS):
    path = tmp_path / "preroll.sp"
    path.write_text(options + ".control\nwrite preroll.raw v(a)\n.endc\n")
    return path


def test_newton_start_after_a_failed_operating_point(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: Transient op failed, timestep too small\n", "ok\n"])
    spice.run(deck(tmp_path))
    assert len(runs) == 2
    assert "noopiter" in runs[0] and "noopiter" not in runs[1] and "gminsteps=0" in runs[1]
    assert "write preroll.raw" in runs[1]
    assert (tmp_path / "preroll_start1.log").read_text().startswith("Error: Transient op failed")
    assert (tmp_path / "preroll.log").read_text() == "ok\n"


def test_gmin_stepping_after_a_failed_newton_start(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: Transient op failed\n", "Error: Transient op failed\n", "ok\n"])
    spice.run(deck(tmp_path))
    assert len(runs) == 3
    assert "noopiter" not in runs[2] and "gminsteps" not in runs[2] and "gmin=1e-10" in runs[2]


def test_three_failed_starts_fail(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: Transient op failed\n"] * 3)
    with pytest.raises(SimulationError):
        spice.run(deck(tmp_path))
    assert len(runs) == 3


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: timestep too small; time = 1e-9\n"])
    with pytest.raises(SimulationError):
        spice.run(deck(tmp_path))
    assert len(runs) == 1
    # a failure after a retry that is not the operating point's ends it too
    runs = fake(monkeypatch, ["Error: Transient op failed\n", "Error: timestep too small\n"])
    with pytest.raises(SimulationError):
        spice.run(deck(tmp_path))
    assert len(runs) == 2


def test_a_deck_with_no_start_turned_off_is_not_run_again(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: Transient op failed\n"])
    with pytest.raises(SimulationError):
        spice.run(deck(tmp_path, ".option method=trap gmin=1e-10\n"))
    assert len(runs) == 1


def test_a_clean_run_is_run_once(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["ok\n"])
    spice.run(deck(tmp_path))
    assert len(runs) == 1
