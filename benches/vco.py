"""VCO bench: benches/vco.sp in four ngspice runs side by side, then benches/vco_post.py on their files.

The deck also runs whole by hand. Here three runs take some of the bands by its `set bands` line,
the first of them also the wells and drift runs by its `set others` line, and under make vco-supply
two more take one supply run each by its `set supply` line.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco_post  # noqa: E402
from lonsac.measure import figure_line, reaches  # noqa: E402
from lonsac.spice import BenchError, cpu_minutes, SimulationError, bench_environment, run as ngspice, spice_init  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "vco.sp"
ALL_BANDS = "set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )"
OTHERS = "set others = 1"
SUPPLY = "set supply = ( 5 -5 )"
# (bands, others, supply sines in mV): bands 0, 8 and 15 take 17 points and the rest 3, so each
# band run has 34 or 35 points' worth, longer than a 134 ns supply run
PARTS = [((), False, (5,)), ((), False, (-5,)), ((0, 1), True, ()), ((2, 3, 4, 5, 6, 7, 8), False, ()),
         ((9, 10, 11, 12, 13, 14, 15), False, ())]
# The sign-off takes pushing from the model bench, which runs this deck's supply runs at the
# corner's own temperature and at -40 and 125 C, so here they are only for
# `make vco-supply`.
SUPPLY_RUN = os.environ.get("VCO_SUPPLY", "0") == "1"
if not SUPPLY_RUN:
    PARTS = [part for part in PARTS if not part[2]]
# runs side by side; VCO_WORKERS lowers it on a shared machine
WORKERS = int(os.environ.get("VCO_WORKERS", len(PARTS)))


POINT_LISTS = ("set points = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )", "set points = ( 0 8 16 )")
POINT_STOP = 9e-9


def part_deck(text, header, netlist, bands, others, supply, temp=None, points=None):
    """The deck with the sign-off's header and netlist, taking `bands`, the wells and drift runs if
    `others` and a supply run for each sine (mV) in `supply`, at `temp` (C) where given instead of the header's,
    and only the tuning `points` given, where given, in each band."""
    lines = text.splitlines()
    for line in (ALL_BANDS, OTHERS, SUPPLY, ".control", *POINT_LISTS):
        if sum(1 for item in lines if item.strip() == line) != 1:
            raise BenchError(f"{DECK.name}: no single line '{line}'")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.strip() == ALL_BANDS:
            line = "set bands = ( " + " ".join(str(band) for band in bands) + " )"
        elif line.strip() == OTHERS:
            line = f"set others = {int(others)}"
        elif line.strip() == SUPPLY:
            line = "set supply = ( " + " ".join(f"{sine:g}" for sine in supply) + " )"
        elif points is not None and line.strip() in POINT_LISTS:
            line = line[:len(line) - len(line.lstrip())] + "set points = ( " + " ".join(map(str, points)) + " )"
        out.append(line.replace("$ROOT", str(ROOT)))
        if line.strip() == ".control" and temp is not None:
            out.append(f"option temp={temp:g}")
    return "\n".join(out) + "\n"


def band_points(band):
    """The tuning points the deck runs in `band`: 17 in bands 0, 8 and 15, else both ends and vmid."""
    return range(17) if band in (0, 8, 15) else (0, 8, 16)


def cut_short(folder, bands, error):
    """(band, point) of the points a failed part left short or missing, to run again alone.

    Each point's operating point starts from the one before it, and at ff -40 C one order took a
    Newton step out of the varactor model's cosh range where the same point passes from its own
    start. A part that failed elsewhere (wells, drift or supply runs, or every point) fails.
    """
    short = [(band, point) for band in bands for point in band_points(band)
             if not reaches(Path(folder) / f"band{band}_point{point}.dat", 4, POINT_STOP)]
    total = sum(len(band_points(band)) for band in bands)
    if not short or len(short) == total:
        raise error
    return short


def main():
    started = time.time()
    try:
        folder, _ = bench_environment()
        text = DECK.read_text()
        # the sign-off's start-up file and one thread, as its own deck runs read them
        spice_init(folder)
        decks = []
        for index, (bands, others, supply) in enumerate(PARTS):
            deck = folder / f"vco_{index}.sp"
            deck.write_text(part_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      bands, others, supply))
            decks.append(deck)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(ngspice, deck) for deck in decks]
            failed = []
            for job, (bands, _, _) in zip(jobs, PARTS):
                try:
                    job.result()
                except SimulationError:
                    failed.append(cut_short(folder, bands, job.exception()))
        for band, point in [item for items in failed for item in items]:
            print(f"vco: band {band} point {point} cut short, run again alone", file=sys.stderr)
            deck = folder / f"vco_b{band}_p{point}.sp"
            deck.write_text(part_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      (band,), False, (), points=(point,)))
            ngspice(deck)
    except (BenchError, SimulationError) as err:
        print(f"vco: {err}", file=sys.stderr)
        return 1
    code = vco_post.main(folder, supply=SUPPLY_RUN)
    if code == 0:
        print(figure_line("run_minutes", (time.time() - started) / 60))
        print(figure_line("cpu_minutes", cpu_minutes()))
    return code


if __name__ == "__main__":
    sys.exit(main())
