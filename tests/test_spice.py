import numpy as np
import pytest

from lonsac.spice import SimulationError, load_run, log_failures
from test_measure import write_raw


def test_clean_log_passes():
    assert log_failures("Circuit: loop\nNo. of Data Rows : 100\n") == []


def test_aborted_runs_fail():
    for text in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                 "run simulation(s) aborted\n",
                 "Error: unknown subckt: x1 a b nosuch\n",
                 "doAnalyses: iteration limit reached\n"):
        assert log_failures(text), text


def test_singular_matrix_warning_with_stepping_passes():
    text = ("Warning: singular matrix:  check node xdiv.ina\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert log_failures(text) == []


def test_varactor_cosh_overflow_is_recovered_but_other_errors_are_not():
    assert log_failures("Error: -1234.47 out of range for cosh\n") == []
    assert log_failures("Error: -1234.47 out of range for cosh\nError: no such vector v(x)\n")


def test_short_run_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], np.column_stack([time, time]))
    assert load_run(path, 1e-9)["time"][-1] == pytest.approx(1e-9)
    with pytest.raises(SimulationError):
        load_run(path, 2e-9)


def test_bench_environment(tmp_path, monkeypatch):
    from lonsac.spice import bench_environment
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("*\n")
    netlist.write_text("*\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.71")):
        monkeypatch.setenv(name, str(value))
    assert bench_environment() == (tmp_path, 1.71)


def test_bench_environment_refuses_missing_and_absent(tmp_path, monkeypatch):
    from lonsac.spice import BenchError, bench_environment
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    with pytest.raises(BenchError, match="names no file"):
        bench_environment()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        bench_environment("SIGNOFF_CORNER")


def test_spice_init_carries_the_sign_off_settings_and_one_thread(tmp_path, monkeypatch):
    from lonsac.spice import spice_init
    source = tmp_path / "signoff"
    source.mkdir()
    (source / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(source))
    lines = spice_init(run).read_text().splitlines()
    assert lines == ["set ngbehavior=hsa", "set numdgt=10", "set num_threads=1"]


def test_spice_init_refuses_a_missing_start_up_file(tmp_path, monkeypatch):
    from lonsac.spice import BenchError, spice_init
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(BenchError, match="SPICE_USERINIT_DIR"):
        spice_init(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "absent"))
    with pytest.raises(BenchError, match="SPICE_USERINIT_DIR"):
        spice_init(tmp_path)


def test_no_bench_writes_a_start_up_file_of_its_own():
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    writes = re.compile(r"\.spiceinit[\"']?\s*\)?\s*\.(write_text|open)|open\([^)]*\.spiceinit")
    found = [f"{path.name}:{number}" for path in sorted((root / "benches").glob("*.py"))
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if writes.search(line) and "SPICE_INIT" not in line]
    assert found == []
