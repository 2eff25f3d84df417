import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cpu_table  # noqa: E402


def log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_sums_by_bench_and_keeps_faults_apart(tmp_path):
    log(tmp_path / "spec" / "model" / "tt", "bench says\ncpu_minutes = 20.5\n")
    log(tmp_path / "spec" / "model" / "ss", "cpu_minutes = 12\n")
    log(tmp_path / "faults" / "shunt" / "spec" / "model" / "ff", "cpu_minutes = 7.25\n")
    table = cpu_table.collect(tmp_path)
    assert table[("spec", "model")] == {"tt": 20.5, "ss": 12.0}
    assert table[("faults/shunt", "model")] == {"ff": 7.25}
    text = cpu_table.markdown(table, "run X")
    assert "| spec | model | 2 | 32.5 | 20.5 (tt) |" in text
    assert "| all | | 3 | 39.8 | |" in text


def test_largest_run_in_both_orders(tmp_path):
    for first, second in ((3.0, 9.0), (9.0, 3.0)):
        table = {("spec", "pump"): {"a": first, "b": second}}
        assert "9.0 (" + ("b" if second > first else "a") + ")" in cpu_table.markdown(table, "r")


def test_missing_doubled_or_garbled_figures_fail(tmp_path):
    for text in ("cpu_minutes = 1\ncpu_minutes = 2\n", "cpu_minutes = nan\n",
                 "cpu_minutes = -1\n"):
        folder = tmp_path / text.replace(" ", "").replace("\n", "")[:12]
        log(folder / "spec" / "vco" / "tt", text)
        with pytest.raises(ValueError):
            cpu_table.collect(folder)
    with pytest.raises(ValueError, match="no bench logs"):
        cpu_table.collect(tmp_path / "empty")


def test_readme_markers():
    text = f"head\n{cpu_table.START}\nold\n{cpu_table.END}\ntail\n"
    assert cpu_table.replace(text, "new") == f"head\n{cpu_table.START}\nnew\n{cpu_table.END}\ntail\n"
    with pytest.raises(ValueError):
        cpu_table.replace("head\n", "new")


def test_a_run_that_printed_none_is_shown(tmp_path):
    log(tmp_path / "spec" / "loop" / "tt", "loop bench failed\n")
    log(tmp_path / "spec" / "loop" / "ss", "cpu_minutes = 40\n")
    log(tmp_path / "spec" / "logic" / "tt", "failures = 0\n")
    text = cpu_table.markdown(cpu_table.collect(tmp_path), "r")
    assert "| spec | loop | 2, 1 printed none | 40.0 | 40.0 (ss) |" in text
    assert "| spec | logic | 1, 1 printed none | none printed | |" in text
