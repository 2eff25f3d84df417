"""Running ngspice from a bench and judging whether the run succeeded."""

import contextlib
import fcntl
import itertools
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from lonsac.measure import MeasureError, load_raw

# A singular matrix during the operating point is a warning: gmin or source stepping follows, and
# a run that still fails then is aborted, which the patterns and the stop-time check catch.
FAILURE = re.compile(r"(^\s*error.*|simulation\(s\) aborted|timestep too small|iteration limit|"
                     r"no such vector|can't find|could not find|unknown subckt)", re.I | re.M)
# the varactor model's cosh overflows on a rejected Newton step; ngspice cuts the step and goes on
RECOVERED = re.compile(r"^\s*error: \S+ out of range for cosh\s*$", re.I)


# CPU priority while the pool's runs share the cores with model builds and the flow: the loop
# bench's settling chain is the sign-off's longest, the model, pump and divider benches wait most.
LOOP_NICE = 3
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


def background(level=BACKGROUND_NICE):
    """Lower this bench's priority, and with it its simulators': by default below the loop bench's."""
    os.nice(level)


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


# One pool of simulator slots for the whole sign-off, whatever the number of configurations,
# benches and corners running at once: every run holds one of SLOTS lock files while it simulates.
SLOTS = 8
SLOT_FOLDER = "LONSAC_SLOTS"
SLOT_POLL = 0.2
# A bench whose runs follow one another (the loop bench) asks rank 0, so its next run goes ahead
# of the queue and the sign-off is not held up behind it. Every other run is rank 5.
SLOT_RANK = "LONSAC_SLOT_RANK"
DEFAULT_RANK = 5


def slot_folder():
    folder = Path(os.environ.get(SLOT_FOLDER) or f"/tmp/lonsac-slots-{os.getuid()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _alive(ticket):
    try:
        os.kill(int(ticket.name.split("-")[1]), 0)
    except (ProcessLookupError, ValueError, IndexError):
        return False
    except PermissionError:
        pass
    return True


_tickets = itertools.count()


def slot_rank():
    text = os.environ.get(SLOT_RANK, str(DEFAULT_RANK))
    if not (len(text) == 1 and text.isdigit()):
        raise BenchError(f"{SLOT_RANK} must be one digit, not {text!r}")
    return int(text)


@contextlib.contextmanager
def slot(folder=None, count=SLOTS, poll=SLOT_POLL, rank=None):
    """Hold one of `count` slots under `folder` (the sign-off's pool by default) while the body runs.

    Each slot is a file held with flock, so a run that dies frees its slot with its process.
    Requests are served by rank, then in the order they came: a waiter tries for a slot only while
    it is among the `count` first tickets, so a bench with long runs cannot starve one with short runs.
    """
    rank = slot_rank() if rank is None else rank
    folder = Path(folder) if folder else slot_folder()
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{rank}{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}-{next(_tickets)}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            waiting = sorted(queue.iterdir())
            ahead = waiting[:waiting.index(ticket)]
            for other in ahead:
                if not _alive(other):
                    other.unlink(missing_ok=True)
            if sum(other.exists() for other in ahead) < count:
                for index in range(count):
                    candidate = open(folder / f"slot{index}", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        candidate.close()
                        continue
                    handle = candidate
                    break
            if handle is None:
                time.sleep(poll)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# The varactor model's cosh can overflow in the source stepping that noopiter goes to at once, and
# a start that fails at one corner passes at another. A deck whose operating point fails runs again
# with a Newton start first, then with gmin stepping as well; the transient is the same.
OP_FAILED = "Transient op failed"
OP_STARTS = ((" noopiter", "a Newton start"), (" gminsteps=0", "gmin stepping"))


def run(deck):
    """ngspice -b on a deck in its own folder, which must hold a .spiceinit with one thread.

    A failed operating point is tried again under the same name with each start of OP_STARTS that
    the deck turns off, the failed run's log kept beside it.
    """
    deck = Path(deck)
    try:
        run_once(deck)
        return
    except SimulationError as failed:
        error = failed
    log = deck.with_suffix(".log")
    for tries, (option, start) in enumerate(OP_STARTS, 1):
        text = deck.read_text()
        if OP_FAILED not in log.read_text(errors="replace"):
            raise error
        if option not in text:
            continue
        log.replace(deck.with_name(f"{deck.stem}_start{tries}.log"))
        deck.write_text(text.replace(option, ""))
        print(f"{deck.name}: operating point failed, run again with {start}", file=sys.stderr, flush=True)
        try:
            run_once(deck)
            return
        except SimulationError as failed:
            error = failed
    raise error


def run_once(deck):
    log = deck.with_suffix(".log")
    with slot():
        started = time.time()
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                       stderr=subprocess.STDOUT)
            # wait4 gives this run's own CPU time, whatever other threads have running
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    print(f"{deck.name}: {time.time() - started:.0f} s, {seconds:.0f} CPU-s", file=sys.stderr, flush=True)
    record_cpu(seconds)
    found = log_failures(log.read_text(errors="replace"))
    if code != 0 or found:
        reason = found[0] if found else f"exit {code}"
        raise SimulationError(f"{deck.name}: ngspice failed ({reason}); see {log}")


_cpu_lock = threading.Lock()
_cpu_seconds = 0.0


def record_cpu(seconds):
    global _cpu_seconds
    with _cpu_lock:
        _cpu_seconds += seconds


def cpu_minutes():
    """CPU time of this bench's simulator runs so far, in minutes."""
    with _cpu_lock:
        return _cpu_seconds / 60


def load_run(path, stop):
    """A raw file that reaches its stop time; a run cut short is a failed run."""
    table = load_raw(path)
    if table["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{path}: ends at {table['time'][-1]:.3e} s of {stop:.3e} s")
    return table


NODE_LINE = re.compile(r"^\.ic\s+(v\([^()\s]+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)


def nodesets(text):
    """.nodeset lines from the node voltages that ngspice's wrnodev writes as .ic lines.

    Comment lines are skipped; any other line that is not one node's .ic fails, as does a file
    with no node at all.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        found = NODE_LINE.match(line.strip())
        if not found:
            raise MeasureError(f"node file line {number}: not a node voltage: {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasureError(f"node file line {number}: {found.group(2)!r} is no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"node file line {number}: {value} V")
        lines.append(f".nodeset {found.group(1)}={value:.9g}")
    if not lines:
        raise MeasureError("node file holds no node voltage")
    return lines


__all__ = ["LOOP_NICE", "MeasureError", "SLOT_RANK", "SimulationError", "background", "cpu_minutes", "load_run", "log_failures",
           "nodesets", "run", "slot", "spice_init"]
