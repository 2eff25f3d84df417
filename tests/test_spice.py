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


# the simulator pool

def test_ninth_run_waits_for_a_slot(tmp_path):
    import threading
    from lonsac.spice import SLOTS, slot
    assert SLOTS == 8
    release, held, got = threading.Event(), [], threading.Event()

    def hold():
        with slot(tmp_path, poll=0.01) as index:
            held.append(index)
            release.wait(10)

    holders = [threading.Thread(target=hold) for _ in range(SLOTS)]
    for thread in holders:
        thread.start()
    for _ in range(500):
        if len(held) == SLOTS:
            break
        threading.Event().wait(0.01)
    assert sorted(held) == list(range(SLOTS))

    def ninth():
        with slot(tmp_path, poll=0.01):
            got.set()

    late = threading.Thread(target=ninth)
    late.start()
    assert not got.wait(0.5)
    release.set()
    assert got.wait(5)
    for thread in (*holders, late):
        thread.join(5)


def test_slot_is_freed_when_its_run_fails(tmp_path):
    from lonsac.spice import slot
    with pytest.raises(RuntimeError):
        with slot(tmp_path, count=1, poll=0.01):
            raise RuntimeError("run failed")
    with slot(tmp_path, count=1, poll=0.01) as index:
        assert index == 0


FAKE_NGSPICE = """#!/bin/sh
echo "Circuit: fake"
exit ${FAKE_EXIT:-0}
"""


def fake_simulator(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("LONSAC_SLOTS", str(tmp_path / "slots"))
    deck = tmp_path / "run" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("* bench\n.end\n")
    return deck


def test_run_takes_a_slot_and_fails_on_exit(tmp_path, monkeypatch):
    from lonsac.spice import run
    deck = fake_simulator(tmp_path, monkeypatch)
    run(deck)
    assert "Circuit: fake" in deck.with_suffix(".log").read_text()
    assert len(list((tmp_path / "slots").glob("slot*"))) >= 1
    monkeypatch.setenv("FAKE_EXIT", "3")
    with pytest.raises(SimulationError, match="exit 3"):
        run(deck)


def test_nothing_shares_runs_between_benches():
    """No run's files may reach another bench, corner or planted fault (design review 52)."""
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    store = re.compile(r"RUN_CACHE|run_shared|deck_key|shared=True|ngspice, \w+, True")
    paths = [root / "Makefile", *sorted((root / "benches").glob("*.py")), *sorted((root / "python").rglob("*.py")),
             *sorted((root / "signoff").glob("*.toml"))]
    found = [f"{path.name}:{number}" for path in paths
             for number, line in enumerate(path.read_text().splitlines(), 1) if store.search(line)]
    assert found == []


def served_order(folder, requests):
    """Names of (name, rank) requests in the order one slot serves them, asked 0.1 s apart while
    the slot is held."""
    import threading
    import time
    from lonsac.spice import slot
    order, release = [], threading.Event()

    def hold():
        with slot(folder, count=1, poll=0.01):
            release.wait(10)

    def wait(name, rank):
        with slot(folder, count=1, poll=0.01, rank=rank):
            order.append(name)

    holder = threading.Thread(target=hold)
    holder.start()
    time.sleep(0.2)
    waiters = []
    for name, rank in requests:
        waiters.append(threading.Thread(target=wait, args=(name, rank)))
        waiters[-1].start()
        time.sleep(0.1)
    release.set()
    for thread in (holder, *waiters):
        thread.join(5)
    return order


def test_slots_go_in_the_order_asked(tmp_path):
    assert served_order(tmp_path, [("first", None), ("second", None), ("third", None)]) == ["first", "second", "third"]


def test_a_dead_process_ticket_is_dropped(tmp_path):
    from lonsac.spice import slot
    queue = tmp_path / "queue"
    queue.mkdir()
    # a ticket older than any new one, of a process that no longer runs
    (queue / f"{0:020d}-999999999-1-0").touch()
    with slot(tmp_path, count=1, poll=0.01) as index:
        assert index == 0
    assert list(queue.iterdir()) == []


def test_rank_zero_goes_ahead_of_the_queue(tmp_path):
    assert served_order(tmp_path, [("first", 5), ("second", 5), ("chain", 0)]) == ["chain", "first", "second"]


def test_rank_comes_from_the_environment(monkeypatch):
    from lonsac.spice import DEFAULT_RANK, BenchError, slot_rank
    monkeypatch.delenv("LONSAC_SLOT_RANK", raising=False)
    assert slot_rank() == DEFAULT_RANK
    monkeypatch.setenv("LONSAC_SLOT_RANK", "0")
    assert slot_rank() == 0
    for garbled in ("", "-1", "10", "a"):
        monkeypatch.setenv("LONSAC_SLOT_RANK", garbled)
        with pytest.raises(BenchError):
            slot_rank()
