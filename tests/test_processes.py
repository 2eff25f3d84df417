import pytest

from lonsac.processes import count


def fake_proc(tmp_path, names):
    for pid, name in enumerate(names, 100):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "comm").write_text(name + "\n")
    (tmp_path / "self").mkdir()
    return tmp_path


def test_counts_only_the_named_processes(tmp_path):
    proc = fake_proc(tmp_path, ["ngspice", "python3", "ngspice", "ngspice-old", "ngspice"])
    assert count("ngspice", proc) == 3
    assert count("python3", proc) == 1
    assert count("vvp", proc) == 0


def test_a_process_gone_mid_count_is_skipped(tmp_path):
    proc = fake_proc(tmp_path, ["ngspice", "ngspice"])
    (proc / "100" / "comm").unlink()
    assert count("ngspice", proc) == 1


def test_missing_proc_fails(tmp_path):
    with pytest.raises(OSError):
        count("ngspice", tmp_path / "absent")
