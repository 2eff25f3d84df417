"""Run a command that starts simulators of its own while holding that many slots of the pool.

usage: python -m lonsac.pooled N COMMAND ...
A configuration whose deck benches signoff simulates itself runs under `-j N` this way, so that
its runs count in the same pool of eight as the command benches' (lonsac.spice.slot).
"""

import contextlib
import subprocess
import sys

from lonsac.spice import SLOTS, slot


def run_pooled(count, command, folder=None, poll=None):
    """Exit code of `command`, run while `count` slots of the pool are held."""
    if not 1 <= count <= SLOTS:
        raise ValueError(f"{count} slots of a pool of {SLOTS}")
    with contextlib.ExitStack() as held:
        for _ in range(count):
            held.enter_context(slot(folder, poll=poll))
        return subprocess.run(command).returncode


def main(argv):
    if len(argv) < 3 or not argv[1].isdigit():
        print("usage: python -m lonsac.pooled N COMMAND ...", file=sys.stderr)
        return 2
    return run_pooled(int(argv[1]), argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
