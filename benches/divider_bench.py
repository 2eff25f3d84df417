#!/usr/bin/env python3
"""Divider bench: the transistor divider over moduli 20 to 28 at 2.7 and 3.2 GHz, cycle by cycle."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.lock import division_counts  # noqa: E402
from lonsac.measure import MeasureError, crossings, figure_line, load_wrdata  # noqa: E402
from lonsac.spice import BenchError, background, cpu_minutes, bench_environment, SimulationError, run as ngspice, spice_init  # noqa: E402

FREQUENCIES = {"f2g7": 2.7e9, "f3g2": 3.2e9}
# the divider cells have no reset, so the first div edges are not whole cycles
SKIP_EDGES = 3
JUMPS = (-3, 4)
MODULI = range(20, 29)


def write_deck(folder, tag, fin):
    lines = (ROOT / "benches/divider.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines[0] = f"{lines[0]}, {fin / 1e9:.1f} GHz"
    body = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".param fin={fin:.4e}"]
    text = "\n".join([lines[0], *body, *lines[1:]]).replace("wrdata divider.dat", f"wrdata {tag}.dat")
    path = folder / f"{tag}.sp"
    path.write_text(text + "\n")
    return path


def cycles(path, vdd):
    """VCO counts and moduli of every whole division cycle in a run."""
    time, (clock, div, *bits, _) = load_wrdata(path, 7)
    edges = crossings(time, div, vdd / 2)
    if len(edges) < SKIP_EDGES + 3:
        raise MeasureError(f"{path.name}: only {len(edges)} div edges")
    return division_counts(time, clock, div, bits, vdd, edges[SKIP_EDGES], time[-1])


def judge(counts, moduli):
    """Miscounted cycles, and whether the moduli and the -3 and +4 jumps were all applied."""
    counts, moduli = np.asarray(counts), np.asarray(moduli)
    if counts.shape != moduli.shape or not len(counts):
        raise MeasureError("counts and moduli do not match")
    steps = set(np.diff(moduli).tolist())
    covered = set(MODULI) <= set(moduli.tolist()) and all(jump in steps for jump in JUMPS)
    return int(np.sum(counts != moduli)), covered


def main():
    background()
    folder, vdd = bench_environment()
    folder = folder.resolve()
    os.chdir(folder)
    spice_init(".")
    decks = [write_deck(folder, tag, fin) for tag, fin in FREQUENCIES.items()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for job in [pool.submit(ngspice, deck) for deck in decks]:
            job.result()
    lines = []
    total = 0
    for tag in FREQUENCIES:
        counts, moduli = cycles(folder / f"{tag}.dat", vdd)
        missed, covered = judge(counts, moduli)
        if not covered:
            raise BenchError(f"{tag}: the run applied moduli {sorted(set(moduli.tolist()))} and not every jump")
        total += missed
        lines += [figure_line(f"miscounts_{tag}", missed), figure_line(f"cycles_{tag}", len(counts))]
    print("\n".join([figure_line("miscounts", total), *lines, figure_line("cpu_minutes", cpu_minutes())]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, OSError) as err:
        print(f"divider bench failed: {err}", file=sys.stderr)
        sys.exit(1)
