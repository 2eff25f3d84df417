import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402

LOCKED = """\
0.010 us: state 0 band 0 icp 0 vtune 0.000
12.790 us: state 3 band 8 icp 20 vtune 0.831
new_word: state 7 error 0 band 9 icp 23
new_word: lock_time_us = 22.895
new_word: lock_point band 9 icp 23 vtune 0.8512 nf 23.700000
new_word: mean N = 23.70012 against 23.70000
new_word: state 7 error 0 band 8 icp 21
new_word: lock_time_us = 21.440
new_word: lock_point band 8 icp 21 vtune 1.0250 nf 24.300000
new_word: mean N = 24.29990 against 24.30000
failures = 0
cal_error_flagged = 0
- tb/logic_tb.sv:232: Verilog $finish
"""

PARKED = """\
no_count: state 9 error 4 hold 1
FAIL no_count at 24.100 us: wanted error 4 parked with hold, read state 9 error 3 hold 1
FAIL no_count at 26.100 us: left the parked state
failures = 2
cal_error_flagged = -1
"""


def test_locked_run():
    failures, flagged, lock_us, points = logic.parse_run(LOCKED)
    assert (failures, flagged, lock_us) == (0, 0, pytest.approx(22.895))
    assert points == [(9, 23, pytest.approx(0.8512), pytest.approx(23.7)),
                      (8, 21, pytest.approx(1.025), pytest.approx(24.3))]


def test_lock_time_without_its_lock_point_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(LOCKED.replace("new_word: lock_point band 8 icp 21 vtune 1.0250 nf 24.300000\n", ""))


def test_garbled_lock_point_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(LOCKED.replace("vtune 0.8512", "vtune x"))


def test_bandwidth_rises_with_pump_code():
    values = logic.read_params(Path(__file__).resolve().parent / "cases" / "params_tt.txt")
    low = logic.bandwidth(values, 8, 10, 0.9, 24.0)
    high = logic.bandwidth(values, 8, 20, 0.9, 24.0)
    # about proportional to the pump current where the filter zero sets the crossover
    assert 1.6 < high / low < 2.2
    assert 0.5e6 < low < 2e6


def test_bandwidth_of_a_flat_curve_fails():
    values = logic.read_params(Path(__file__).resolve().parent / "cases" / "params_tt.txt")
    for k in range(int(values["vco_points"])):
        values[f"vco_f_8_{k}"] = 2.4e9
    with pytest.raises(logic.MeasureError):
        logic.bandwidth(values, 8, 20, 0.9, 24.0)


def test_later_lock_time_is_kept_in_either_order():
    swapped = LOCKED.replace("22.895", "X").replace("21.440", "22.895").replace("X", "21.440")
    assert logic.parse_run(swapped)[2] == pytest.approx(22.895)


def test_failures_and_negative_flag():
    assert logic.parse_run(PARKED) == (2, -1, None, [])


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(LOCKED.replace("cal_error_flagged = 0\n", ""))


def test_empty_run_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run("")


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(LOCKED.replace("failures = 0", "failures = O"))


def test_garbled_lock_time_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(LOCKED.replace("22.895", "nan"))


def test_repeated_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(LOCKED + "failures = 0\n")


def test_count_disagreeing_with_fail_lines_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(PARKED.replace("failures = 2", "failures = 1"))


CLEAN = """\
unknown_outputs = 0
tb/reset_tb.sv:55: $finish called at 501000 (1ps)
"""

UNKNOWN = """\
unknown output bit 3 in reset, div_clk stopped
unknown output bit 4 in reset, div_clk stopped
unknown_outputs = 2
"""


def test_reset_clean():
    assert reset.parse_log(CLEAN) == 0


def test_reset_unknown_bits():
    assert reset.parse_log(UNKNOWN) == 2


def test_reset_missing_summary_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_log("unknown output bit 3 in reset, div_clk stopped\n")


def test_reset_garbled_summary_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_log(CLEAN.replace("= 0", "= zero"))


def test_reset_count_disagreeing_with_list_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_log(UNKNOWN.replace("= 2", "= 1"))


# listed misses

def test_misses_are_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# header\n\nss/end_bottom  band 0 too flat\ntt/lock_24.01   trim reads slow\n")
    assert logic.read_misses(path) == {"ss/end_bottom": "band 0 too flat", "tt/lock_24.01": "trim reads slow"}


def test_missing_misses_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_misses(tmp_path / "misses.txt")


@pytest.mark.parametrize("line", ["ss/end_bottom", "xx/end_bottom  reason", "ss end_bottom  reason",
                                  "ss/end_bottom  a\nss/end_bottom  b"])
def test_garbled_misses_line_fails(tmp_path, line):
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_misses(path)


def test_project_misses_file_reads():
    logic.read_misses(logic.MISSES)


def test_listed_miss_is_not_counted_and_unlisted_is():
    outcomes = {"tt/a": 2, "ss/a": 0, "ff/a": 3}
    assert logic.judge(outcomes, {"tt/a": "why"}) == (3, ["tt/a"], [])
    assert logic.judge(outcomes, {"ff/a": "why"}) == (2, ["ff/a"], [])


def test_listed_case_that_passes_fails():
    assert logic.judge({"tt/a": 0, "ss/a": 0}, {"ss/a": "why"}) == (1, [], ["ss/a"])


def test_listed_case_the_bench_lacks_fails():
    with pytest.raises(logic.BenchError):
        logic.judge({"tt/a": 1}, {"tt/b": "why"})
