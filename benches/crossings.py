"""Each block's shortest bench at the crossings of the specification's ranges (make crossings).

usage: python3 benches/crossings.py [CROSSING ...] [--bench NAME ...]
The crossings are corners of benches/crossings.toml, which adds them to the sign-off's own, and
`signoff sim` runs each bench there at -40 and 125 C. Every simulator run takes a slot of the
sign-off's pool (lonsac.spice.slot), so all of them start at once and at most eight simulate.
Output goes to build/crossings/<crossing>/<bench>/ and a summary to build/crossings/summary.md.
"""

import argparse
import contextlib
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from lonsac.spice import slot  # noqa: E402
CONFIG = "benches/crossings.toml"
BENCHES = ["bias", "out_buffer", "divider", "pump", "vco"]
# deck benches run their ngspice under signoff itself, so the script holds a slot for them
DECK_BENCHES = ("bias", "out_buffer")
TEMPS = "-40,125"
ROW = re.compile(r"^row (\S+), (.*)$")


def crossing_names():
    """The corners that crossings.toml adds to the sign-off's."""
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def run_one(crossing, bench):
    folder = ROOT / "build" / "crossings" / crossing / bench
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--at", f"temp={TEMPS}",
               "--out", str(folder), "-j", "1"]
    started = time.time()
    with slot() if bench in DECK_BENCHES else contextlib.nullcontext():
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    output, status = done.stdout + done.stderr, done.returncode
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.log").write_text(output)
    rows = [match.groups() for match in map(ROW.match, output.splitlines()) if match]
    return crossing, bench, status, rows, (time.time() - started) / 60


def verdict(status, rows):
    """"ran" for a sim that judged rows (met or missed) and measured at least one; else why not."""
    if status not in (0, 1) or not rows or all("not measured" in text for _, text in rows):
        return f"no figures (exit {status})"
    return "ran"


def main():
    names = crossing_names()
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="*", default=names)
    parser.add_argument("--bench", nargs="*", default=BENCHES)
    args = parser.parse_args()
    unknown = [name for name in args.crossings if name not in names]
    unknown += [name for name in args.bench if name not in BENCHES]
    if unknown:
        parser.error(f"unknown: {', '.join(unknown)}")

    jobs = [(crossing, bench) for crossing in args.crossings for bench in args.bench]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    lines = ["| Crossing | Bench | Status | Minutes | Rows |", "|---|---|---|---|---|"]
    failed = 0
    for crossing, bench, status, rows, minutes in results:
        state = verdict(status, rows)
        failed += state != "ran"
        shown = "; ".join(f"{name} {text}" for name, text in rows) or "-"
        lines.append(f"| {crossing} | {bench} | {state} | {minutes:.1f} | {shown} |")
    summary = ROOT / "build" / "crossings" / "summary.md"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
