"""Running ngspice from a bench and judging whether the run succeeded."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from lonsac.measure import MeasureError, load_raw

# A singular matrix during the operating point is a warning: gmin or source stepping follows, and
# a run that still fails then is aborted, which the patterns and the stop-time check catch.
FAILURE = re.compile(r"(^\s*error.*|simulation\(s\) aborted|timestep too small|iteration limit|"
                     r"no such vector|can't find|could not find|unknown subckt)", re.I | re.M)
# the varactor model's cosh overflows on a rejected Newton step; ngspice cuts the step and goes on
RECOVERED = re.compile(r"^\s*error: \S+ out of range for cosh\s*$", re.I)


# The loop bench's settling and ten-cycle runs are the sign-off's longest chain. The VCO bench's
# runs start beside the first two loop corners and hold the slots the third waits for, so they
# keep the loop bench's priority, and the benches that start later run below it.
BACKGROUND_NICE = 10


class BenchError(RuntimeError):
    """A command bench that cannot run as it was called."""


def bench_environment(*extra):
    """Run folder and vdd from the sign-off tool's variables, which must be set and name files."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def background():
    """Lower this bench's priority, and with it its simulators', below the loop bench's."""
    os.nice(BACKGROUND_NICE)


def spice_init(folder, source=None):
    """The folder's .spiceinit: the sign-off's start-up file, then one thread.

    ngspice reads a .spiceinit in its working folder instead of the one in SPICE_USERINIT_DIR,
    where the sign-off keeps the kit's settings (ngbehavior=hsa among them) for its deck runs.
    A run folder's file must carry them, or a command bench simulates the kit differently.
    """
    source = source or os.environ.get("SPICE_USERINIT_DIR")
    init = Path(source) / ".spiceinit" if source else None
    if init is None or not init.is_file():
        raise BenchError("SPICE_USERINIT_DIR names no folder with a .spiceinit")
    path = Path(folder) / ".spiceinit"
    if path.resolve() != init.resolve():
        path.write_text(init.read_text().rstrip("\n") + "\nset num_threads=1\n")
    return path


class SimulationError(RuntimeError):
    """A simulation that failed or stopped short."""


def log_failures(text):
    """Lines of an ngspice log that mean the run failed."""
    return [match.group(0).strip() for match in FAILURE.finditer(text)
            if not RECOVERED.match(match.group(0))]


def run(deck):
    """ngspice -b on a deck in its own folder, which must hold a .spiceinit with one thread."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    started = time.time()
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    print(f"{deck.name}: {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    found = log_failures(log.read_text(errors="replace"))
    if code != 0 or found:
        reason = found[0] if found else f"exit {code}"
        raise SimulationError(f"{deck.name}: ngspice failed ({reason}); see {log}")


def load_run(path, stop):
    """A raw file that reaches its stop time; a run cut short is a failed run."""
    table = load_raw(path)
    if table["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{path}: ends at {table['time'][-1]:.3e} s of {stop:.3e} s")
    return table


__all__ = ["MeasureError", "SimulationError", "background", "load_run", "log_failures", "run", "spice_init"]
