import sys
import threading

import pytest

from lonsac.pooled import main, run_pooled
from lonsac.spice import SLOTS, slot


def test_command_runs_while_its_slots_are_held(tmp_path):
    # the command itself tries for a ninth slot and must find none free
    script = ("import fcntl, sys\n"
              f"held = 0\n"
              f"for k in range({SLOTS}):\n"
              f"    h = open('{tmp_path}/slot%d' % k, 'a')\n"
              "    try:\n"
              "        fcntl.flock(h, fcntl.LOCK_EX | fcntl.LOCK_NB)\n"
              "    except BlockingIOError:\n"
              "        held += 1\n"
              "sys.exit(held)\n")
    assert run_pooled(3, [sys.executable, "-c", script], folder=tmp_path, poll=0.01) == 3


def test_exit_code_is_passed_on_and_slots_freed(tmp_path):
    assert run_pooled(2, [sys.executable, "-c", "raise SystemExit(5)"], folder=tmp_path, poll=0.01) == 5
    got = threading.Event()

    def take():
        with slot(tmp_path, count=2, poll=0.01):
            got.set()

    thread = threading.Thread(target=take)
    thread.start()
    assert got.wait(5)
    thread.join()


def test_counts_outside_the_pool_and_bad_usage_fail(tmp_path):
    with pytest.raises(ValueError):
        run_pooled(SLOTS + 1, ["true"], folder=tmp_path)
    with pytest.raises(ValueError):
        run_pooled(0, ["true"], folder=tmp_path)
    assert main(["pooled", "two", "true"]) == 2
    assert main(["pooled", "2"]) == 2
