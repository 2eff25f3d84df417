"""Peak number of simulator processes over a sign-off run."""

import os
import sys
import time
from pathlib import Path


def count(name, proc="/proc"):
    """Processes whose command name is `name`."""
    found = 0
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == name:
                found += 1
        except OSError:
            continue
    return found


def watch(name, out, interval=1.0, proc="/proc"):
    """Write the peak count of `name` to `out` after every sample, until stopped."""
    peak = 0
    out = Path(out)
    while True:
        peak = max(peak, count(name, proc))
        out.write_text(f"{peak}\n")
        time.sleep(interval)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m lonsac.processes NAME OUT", file=sys.stderr)
        return 2
    watch(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
