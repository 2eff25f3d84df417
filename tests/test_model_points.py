"""Tank-point runs: a point cut short is run again alone; a lone failure fails the bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from lonsac.spice import SimulationError  # noqa: E402


def write_point(path, stop):
    time = np.linspace(0, stop, 50)
    rows = np.column_stack([time, np.sin(time * 1e10), time, np.cos(time * 1e10)])
    np.savetxt(path, rows)


def test_point_complete_needs_the_stop_time(tmp_path):
    write_point(tmp_path / "full.dat", model.POINT_STOP)
    write_point(tmp_path / "short.dat", 0.6 * model.POINT_STOP)
    assert model.point_complete(tmp_path / "full.dat")
    assert not model.point_complete(tmp_path / "short.dat")
    assert not model.point_complete(tmp_path / "missing.dat")


def fake_runs(monkeypatch, tmp_path, outcomes):
    """Each run writes its points' files as `outcomes` says for the run's index, then fails or not."""
    runs = []

    def write_deck(folder, name, title, body, control):
        deck = Path(folder) / name
        deck.write_text("\n".join(control))
        return deck

    def ngspice(deck):
        points = [line.split()[1] for line in deck.read_text().splitlines() if line.startswith("wrdata")]
        runs.append(points)
        stops, fails = outcomes[len(runs) - 1]
        for point, stop in zip(points, stops):
            write_point(tmp_path / point, stop * model.POINT_STOP)
        if fails:
            raise SimulationError(f"{deck.name}: ngspice failed (Timestep too small)")

    monkeypatch.setattr(model, "write_deck", write_deck)
    monkeypatch.setattr(model, "ngspice", ngspice)
    return runs


POINTS = [(15, 0.5, "a.dat"), (15, 1.0, "b.dat"), (15, 1.5, "c.dat")]


def test_point_cut_short_runs_again_alone(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, tmp_path, [((1, 0.6, 1), True), ((1,), False)])
    model.run_points(tmp_path, 1.89, "points", "test", [], POINTS)
    assert runs == [["a.dat", "b.dat", "c.dat"], ["b.dat"]]
    assert all(model.point_complete(tmp_path / name) for _, _, name in POINTS)


def test_point_failing_alone_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [((1, 0.6, 1), True), ((0.6,), True)])
    with pytest.raises(SimulationError):
        model.run_points(tmp_path, 1.89, "points", "test", [], POINTS)


def test_run_where_every_point_fails_is_not_rerun(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, tmp_path, [((0.5, 0.5, 0.5), True)])
    with pytest.raises(SimulationError):
        model.run_points(tmp_path, 1.89, "points", "test", [], POINTS)
    assert len(runs) == 1


def test_failure_outside_the_points_is_not_hidden(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [((1, 1, 1), True)])
    with pytest.raises(SimulationError):
        model.run_points(tmp_path, 1.89, "points", "test", [], POINTS)
