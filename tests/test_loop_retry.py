import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from lonsac.spice import SimulationError  # noqa: E402


def fake(monkeypatch, logs):
    """ngspice that writes the next log of `logs` and fails where it names a failure."""
    runs = []

    def ngspice(deck):
        deck = Path(deck)
        runs.append(deck.name)
        text = logs[len(runs) - 1]
        deck.with_suffix(".log").write_text(text)
        if "Error" in text:
            raise SimulationError(f"{deck.name}: ngspice failed")

    monkeypatch.setattr(loop, "ngspice", ngspice)
    return runs


def deck(tmp_path):
    path = tmp_path / "preroll.sp"
    path.write_text(".option method=trap xmu=0.48 noopiter gminsteps=0 gmin=1e-10\n"
                    ".control\nwrite preroll.raw v(a)\n.endc\n")
    return path


def test_failed_operating_point_runs_again_with_a_newton_start(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: Transient op failed, timestep too small\n", "ok\n"])
    loop.run_cycles(deck(tmp_path))
    assert runs == ["preroll.sp", "preroll_newton.sp"]
    retry = (tmp_path / "preroll_newton.sp").read_text()
    assert "noopiter" not in retry and "gminsteps=0" in retry and "write preroll.raw" in retry


def test_other_failures_and_a_second_failure_fail(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["Error: timestep too small; time = 1e-9\n"])
    with pytest.raises(SimulationError):
        loop.run_cycles(deck(tmp_path))
    assert runs == ["preroll.sp"]
    runs = fake(monkeypatch, ["Error: Transient op failed\n", "Error: Transient op failed\n"])
    with pytest.raises(SimulationError):
        loop.run_cycles(deck(tmp_path))
    assert len(runs) == 2


def test_a_clean_run_is_run_once(tmp_path, monkeypatch):
    runs = fake(monkeypatch, ["ok\n"])
    loop.run_cycles(deck(tmp_path))
    assert runs == ["preroll.sp"]
