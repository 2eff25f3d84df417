"""Running ngspice from a bench and judging whether the run succeeded."""

import fcntl
import hashlib
import os
import re
import shutil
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
# six runs start beside the first two loop corners and hold the slots the third waits for, so
# they run first, the loop bench a little below them, and the benches that start later below it.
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


def run(deck, shared=False):
    """ngspice -b on a deck in its own folder, which must hold a .spiceinit with one thread.

    With `shared`, and LONSAC_RUN_CACHE naming a folder, a deck whose circuit and commands match
    one already run in this sign-off run (deck_key) takes that run's log and files instead.
    """
    deck = Path(deck)
    store = os.environ.get(CACHE_VARIABLE)
    if shared and store:
        return run_shared(deck, Path(store))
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


# Shared runs. The model bench and the loop bench measure the same block decks at a corner, and a
# planted fault leaves most of them as they were. A deck's key is its text with every include
# outside the kit expanded, only the subcircuits its instances reach, the folder's start-up file
# and the simulator's identity; equal keys run once, and a failed run fails each of them alike.
CACHE_VARIABLE = "LONSAC_RUN_CACHE"
CACHE_FORMAT = "lonsac shared run 1"
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.I)
LIBRARY = re.compile(r"^\s*\.lib\s+[\"']?([^\"'\s]+)\s+\S", re.I)
# the sign-off's start-up file names the project copy it runs in (a planted fault's differs)
SOURCE_PATH = re.compile(r"^\s*setcs\s+sourcepath\b.*$", re.I | re.M)
# inputs a key cannot see: co-simulation, data files, scripts
UNSEEN = re.compile(r"d_cosim|\bfile\s*=|filesource|^\s*(?:load|source|shell|codemodel)\b", re.I | re.M)


def expand_includes(path, kit, depth=0):
    """A deck's text with each include outside the kit replaced by the file's own text."""
    if depth > 20:
        raise BenchError(f"{path}: includes nest too deep")
    path = Path(path)
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        found = INCLUDE.match(line)
        if found:
            target = Path(found.group(1))
            target = target if target.is_absolute() else path.parent / target
            if kit and str(target.resolve()).startswith(kit):
                lines.append(line)
                continue
            if not target.is_file():
                raise BenchError(f"{path}: includes {target}, which is no file")
            lines.append(expand_includes(target, kit, depth + 1))
        elif LIBRARY.match(line):
            target = Path(LIBRARY.match(line).group(1))
            if not (target.is_absolute() and kit and str(target.resolve()).startswith(kit)):
                raise BenchError(f"{path}: library {target} is outside the kit, so it cannot be shared")
            lines.append(line)
        else:
            lines.append(line)
    return "\n".join(lines)


def logical_lines(text):
    """Lines with continuations joined, comment and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """The subcircuit an x line instantiates: its last word that sets no parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[-1].lower() if words else None


def reached_text(text):
    """Top-level lines, then the subcircuits that its instances reach, each once, by name."""
    top, blocks, stack = [], {}, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            stack.append((line.split()[1].lower(), [line]))
        elif word == ".ends" and stack:
            name, body = stack.pop()
            body.append(line)
            blocks[name] = body
        elif stack:
            stack[-1][1].append(line)
        else:
            top.append(line)
    if stack:
        raise BenchError(f"subcircuit {stack[-1][0]} has no .ends")
    wanted = [instance_cell(line) for line in top if line[0] in "xX"]
    reached = set()
    while wanted:
        name = wanted.pop()
        if name in reached or name not in blocks:
            continue
        reached.add(name)
        wanted += [instance_cell(line) for line in blocks[name][1:] if line[0] in "xX"]
    parts = top + [line for name in sorted(reached) for line in blocks[name]]
    return "\n".join(parts)


def simulator_identity():
    found = shutil.which("ngspice")
    if not found:
        raise BenchError("no ngspice on PATH")
    stat = Path(found).resolve().stat()
    return f"{Path(found).resolve()} {stat.st_size} {stat.st_mtime_ns}"


def deck_key(deck):
    """Hash of what a run of the deck depends on; BenchError where the text cannot show it."""
    deck = Path(deck)
    kit = os.environ.get("PDK_ROOT", "")
    kit = str(Path(kit).resolve()) if kit else ""
    text = expand_includes(deck, kit)
    if UNSEEN.search(text):
        raise BenchError(f"{deck.name}: reads files its text does not hold, so it cannot be shared")
    text = reached_text(text.replace(str(deck.parent.resolve()), "<run>"))
    init = deck.parent / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"{deck.parent} holds no .spiceinit")
    # Every include is expanded and every library is the kit's, so the search path cannot matter.
    init = SOURCE_PATH.sub("setcs sourcepath = <project>", init.read_text())
    digest = hashlib.sha256()
    for part in (CACHE_FORMAT, simulator_identity(), init, text):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def run_shared(deck, store):
    """Run the deck once for its key, in a folder of its own whose every file it wrote is kept; a
    later deck of the same key copies them, and fails as the first did where that failed."""
    key = deck_key(deck)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").is_file():
            copy_run(entry, deck)
            origin = (entry / "done").read_text().strip()
            print(f"{deck.name}: shared, {origin}", file=sys.stderr, flush=True)
            failed = (entry / "failed")
            if failed.is_file():
                raise SimulationError(f"{deck.name}: {failed.read_text().strip()}; see {deck.with_suffix('.log')}")
            return
        scratch = store / f"{key}.part"
        shutil.rmtree(scratch, ignore_errors=True)
        scratch.mkdir()
        shutil.copyfile(deck, scratch / deck.name)
        shutil.copyfile(deck.parent / ".spiceinit", scratch / ".spiceinit")
        error = None
        try:
            run(scratch / deck.name)
        except SimulationError as err:
            error = err
            (scratch / "failed").write_text(f"{err}\n")
        (scratch / "done").write_text(f"run as {deck}\n")
        copy_run(scratch, deck)
        scratch.rename(entry)
        if error:
            raise SimulationError(f"{deck.name}: {error}; see {deck.with_suffix('.log')}") from None


def copy_run(source, deck):
    """A shared run's files, its log among them, into the deck's folder."""
    for path in Path(source).iterdir():
        if path.name in (deck.name, ".spiceinit", "done", "failed"):
            continue
        target = deck.parent / path.name
        if path.is_dir():
            shutil.copytree(path, target, dirs_exist_ok=True)
        else:
            shutil.copyfile(path, target)


def load_run(path, stop):
    """A raw file that reaches its stop time; a run cut short is a failed run."""
    table = load_raw(path)
    if table["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{path}: ends at {table['time'][-1]:.3e} s of {stop:.3e} s")
    return table


__all__ = ["LOOP_NICE", "MeasureError", "SimulationError", "background", "deck_key", "load_run", "log_failures", "run",
           "spice_init"]
