import os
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


# shared runs: a fake ngspice that counts its calls and writes the deck's files

FAKE_NGSPICE = """#!/bin/sh
echo run >> "$CALLS"
for name in $(sed -n 's/^ *\\(wrdata\\|write\\) \\([^ ]*\\).*/\\2/p' "$2"); do echo "$PWD" > "$name"; done
echo "Circuit: fake"
exit ${FAKE_EXIT:-0}
"""

CELLS = """.subckt leaf a b
r1 a b 1k
.ends
.subckt used a b
x1 a b leaf
.ends
.subckt unused a b
r1 a b 2k
.ends
"""


def shared_setup(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("CALLS", str(tmp_path / "calls"))
    monkeypatch.setenv("LONSAC_RUN_CACHE", str(tmp_path / "store"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def shared_deck(folder, cells=CELLS, top="x1 a 0 used", init="set num_threads=1\n", control="wrdata out.dat v(a)"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "cells.spice").write_text(cells)
    deck = folder / "bench.sp"
    deck.write_text(f"* bench\n.include {folder / 'cells.spice'}\n.lib {os.environ['PDK_ROOT']}/kit.lib tt\n"
                    f"v1 a 0 1\n{top}\n.control\n{control}\n.endc\n.end\n")
    return deck


def calls(tmp_path):
    path = tmp_path / "calls"
    return len(path.read_text().splitlines()) if path.exists() else 0


def test_deck_key_follows_reached_cells_only(tmp_path, monkeypatch):
    from lonsac.spice import deck_key
    shared_setup(tmp_path, monkeypatch)
    first = deck_key(shared_deck(tmp_path / "a"))
    assert deck_key(shared_deck(tmp_path / "b")) == first
    assert deck_key(shared_deck(tmp_path / "c", CELLS.replace("2k", "3k"))) == first
    assert deck_key(shared_deck(tmp_path / "d", CELLS.replace("1k", "1.1k"))) != first
    assert deck_key(shared_deck(tmp_path / "e", top="x1 a 0 unused")) != first
    assert deck_key(shared_deck(tmp_path / "f", init="set num_threads=2\n")) != first
    assert deck_key(shared_deck(tmp_path / "g", control="wrdata out.dat v(b)")) != first


def test_deck_key_ignores_the_project_copy_in_the_search_path(tmp_path, monkeypatch):
    from lonsac.spice import deck_key
    shared_setup(tmp_path, monkeypatch)
    init = "set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{}' )\nset num_threads=1\n"
    first = deck_key(shared_deck(tmp_path / "a", init=init.format("/work/project")))
    assert deck_key(shared_deck(tmp_path / "b", init=init.format("/var/tmp/copy/project"))) == first
    assert deck_key(shared_deck(tmp_path / "c", init=init.format("/work/project").replace("hsa", "ps"))) != first


def test_deck_key_refuses_inputs_it_cannot_see(tmp_path, monkeypatch):
    from lonsac.spice import BenchError, deck_key
    shared_setup(tmp_path, monkeypatch)
    with pytest.raises(BenchError, match="cannot be shared"):
        deck_key(shared_deck(tmp_path / "a", top="x1 a 0 used\nvx b 0 pwl file=wave.txt"))
    deck = shared_deck(tmp_path / "b")
    (tmp_path / "b" / "cells.spice").unlink()
    with pytest.raises(BenchError, match="no file"):
        deck_key(deck)
    for library in ("models/kit.lib", "/elsewhere/kit.lib"):
        deck = shared_deck(tmp_path / "d")
        deck.write_text(deck.read_text().replace(f"{os.environ['PDK_ROOT']}/kit.lib", library))
        with pytest.raises(BenchError, match="outside the kit"):
            deck_key(deck)
    with pytest.raises(BenchError, match="no .ends"):
        deck_key(shared_deck(tmp_path / "c", CELLS.replace(".ends\n.subckt unused", ".subckt unused")[:-6]))


def test_shared_run_runs_once_and_copies_files(tmp_path, monkeypatch):
    from lonsac.spice import run
    shared_setup(tmp_path, monkeypatch)
    run(shared_deck(tmp_path / "a"), shared=True)
    run(shared_deck(tmp_path / "b"), shared=True)
    assert calls(tmp_path) == 1
    assert (tmp_path / "b" / "out.dat").read_text() == (tmp_path / "a" / "out.dat").read_text()
    assert "Circuit: fake" in (tmp_path / "b" / "bench.log").read_text()
    run(shared_deck(tmp_path / "c", CELLS.replace("1k", "1.1k")), shared=True)
    assert calls(tmp_path) == 2
    run(shared_deck(tmp_path / "d"))
    assert calls(tmp_path) == 3


def test_failed_shared_run_fails_each_deck_of_its_key(tmp_path, monkeypatch):
    from lonsac.spice import run
    shared_setup(tmp_path, monkeypatch)
    monkeypatch.setenv("FAKE_EXIT", "1")
    for folder in ("a", "b"):
        with pytest.raises(SimulationError, match="bench.log"):
            run(shared_deck(tmp_path / folder), shared=True)
        assert (tmp_path / folder / "out.dat").is_file()
    assert calls(tmp_path) == 1
    monkeypatch.setenv("FAKE_EXIT", "0")
    run(shared_deck(tmp_path / "c", CELLS.replace("1k", "1.1k")), shared=True)
    assert calls(tmp_path) == 2


def test_same_key_side_by_side_runs_once(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    from lonsac.spice import run
    shared_setup(tmp_path, monkeypatch)
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("exit ", "sleep 0.5\nexit "))
    decks = [shared_deck(tmp_path / folder) for folder in ("a", "b", "c")]
    with ThreadPoolExecutor(max_workers=3) as pool:
        for job in [pool.submit(run, deck, True) for deck in decks]:
            job.result()
    assert calls(tmp_path) == 1
    assert all((deck.parent / "out.dat").is_file() for deck in decks)
