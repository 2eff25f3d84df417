"""VCO bench: benches/vco.sp in three ngspice runs side by side, then benches/vco_post.py on their files.

The deck also runs whole by hand. Here each run takes some of the bands by the deck's own
`set bands` line, and the first also the wells, supply and drift runs by its `set others` line.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco_post  # noqa: E402
from lonsac.measure import figure_line  # noqa: E402
from lonsac.spice import BenchError, SimulationError, bench_environment, run as ngspice, spice_init  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "vco.sp"
ALL_BANDS = "set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )"
OTHERS = "set others = 1"
# bands 0, 8 and 15 take 17 points and the rest 3, so each run has 34 or 35 runs' worth
PARTS = [((0, 1), True), ((2, 3, 4, 5, 6, 7, 8), False), ((9, 10, 11, 12, 13, 14, 15), False)]


def part_deck(text, header, netlist, bands, others):
    """The deck with the sign-off's header and netlist, taking `bands` and, if `others`, the rest."""
    lines = text.splitlines()
    for line in (ALL_BANDS, OTHERS):
        if sum(1 for item in lines if item.strip() == line) != 1:
            raise BenchError(f"{DECK.name}: no single line '{line}'")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.strip() == ALL_BANDS:
            line = "set bands = ( " + " ".join(str(band) for band in bands) + " )"
        elif line.strip() == OTHERS:
            line = f"set others = {int(others)}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def main():
    started = time.time()
    try:
        folder, _ = bench_environment()
        text = DECK.read_text()
        # the sign-off's start-up file and one thread, as its own deck runs read them
        spice_init(folder)
        decks = []
        for index, (bands, others) in enumerate(PARTS):
            deck = folder / f"vco_{index}.sp"
            deck.write_text(part_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      bands, others))
            decks.append(deck)
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            for job in [pool.submit(ngspice, deck) for deck in decks]:
                job.result()
    except (BenchError, SimulationError) as err:
        print(f"vco: {err}", file=sys.stderr)
        return 1
    code = vco_post.main(folder)
    if code == 0:
        print(figure_line("run_minutes", (time.time() - started) / 60))
    return code


if __name__ == "__main__":
    sys.exit(main())
