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
new_word: mean N = 23.70012 against 23.70000
new_word: state 7 error 0 band 8 icp 21
new_word: lock_time_us = 21.440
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
    assert logic.parse_run(LOCKED) == (0, 0, pytest.approx(22.895))


def test_later_lock_time_is_kept_in_either_order():
    swapped = LOCKED.replace("22.895", "X").replace("21.440", "22.895").replace("X", "21.440")
    assert logic.parse_run(swapped)[2] == pytest.approx(22.895)


def test_failures_and_negative_flag():
    assert logic.parse_run(PARKED) == (2, -1, None)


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
