"""Each block's shortest bench at the crossings of the specification's ranges (make crossings).

usage: python3 benches/crossings.py [CROSSING ...] [--bench NAME ...]
Results go to build/crossings/<crossing>/<bench>/ and a summary to build/crossings/summary.md.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from lonsac.spice import spice_init  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["bias", "loop_filter", "vco_rail", "coil", "vco_core", "vco_bank", "out_buffer", "div23_tspc",
         "div23", "pfd", "charge_pump"]

# process, vdd, temp, res, cap
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40, "high", "high"),
    "fast_hot_1v71": ("ff", 1.71, 125, "low", "low"),
    "ss_passives_low": ("ss", 1.71, 125, "low", "low"),
    "ff_passives_high": ("ff", 1.89, -40, "high", "high"),
}

# deck benches and command benches
BENCHES = {
    "bias": ("deck", "benches/bias.sp"),
    "out_buffer": ("deck", "benches/out_buffer.sp"),
    "divider": ("command", "benches/divider_bench.py"),
    "pump": ("command", "benches/pump.py"),
    "vco": ("command", "benches/vco.py"),
}
# the sign-off's start-up settings for this kit, which its own deck runs read
SPICE_INIT = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
MINUTES = 40


def header(process, vdd, temp, res, cap):
    """Corner header in the order of the sign-off tool's own."""
    cont = PDK / "continuous"
    lines = [f"* crossing: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{process}.spice",
             f".include {cont}/parameters_res_{res}.spice",
             f".include {cont}/parameters_cap_{cap}.spice"]
    lines += [f".include {cont}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def figures_of(text, bench=None):
    """Figures a bench printed: BENCH.NAME from a deck, plain NAME from a command bench."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and bench and "." not in match.group(1):
            match = FIGURE.match(f"{bench}.{line.strip()}")
        elif match and "." not in match.group(1):
            continue
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def bench_figures(kind, output, printed, bench):
    """A deck's own BENCH.NAME lines, and the plain names its post script or a command bench printed."""
    figures = figures_of(output) if kind == "deck" else {}
    figures.update(figures_of(printed, bench))
    return figures


def run_one(crossing, bench):
    process, vdd, temp, res, cap = CROSSINGS[crossing]
    folder = ROOT / "build" / "crossings" / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    head = folder / "header.spice"
    head.write_text(header(process, vdd, temp, res, cap))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    init = folder / "spice"
    init.mkdir(exist_ok=True)
    # stands in for the sign-off's own start-up folder; the decks read the run folder's copy
    (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    spice_init(folder, init)
    env = dict(os.environ, ROOT=str(ROOT), SPICE_USERINIT_DIR=str(init), SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(head),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
               SIGNOFF_PROCESS=process, SIGNOFF_CORNER=crossing, SIGNOFF_SEED="1")
    kind, path = BENCHES[bench]
    started = time.time()
    try:
        if kind == "deck":
            deck = (ROOT / path).read_text().splitlines()
            # title line first, then header and cells
            text = "\n".join([deck[0], head.read_text(), f".include {netlist}", *deck[1:]]) + "\n"
            (folder / "run.sp").write_text(text)
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
            output = done.stdout + done.stderr
            status = done.returncode
            printed = ""
        else:
            done = subprocess.run([sys.executable, str(ROOT / path)], cwd=folder, env=env,
                                  capture_output=True, text=True, timeout=MINUTES * 60)
            output = printed = done.stdout + done.stderr
            status = done.returncode
    except subprocess.TimeoutExpired:
        output, printed, status = f"time-out after {MINUTES} minutes", "", 124
    (folder / "output.log").write_text(output)
    figures = bench_figures(kind, output, printed, bench)
    if status == 0 and re.search(r"(?im)^\s*error\b|timestep too small", output):
        status = 2
    if status == 0 and not figures:
        status = 3
    return crossing, bench, status, figures, (time.time() - started) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--bench", nargs="*", default=list(BENCHES))
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()
    unknown = [name for name in args.crossings if name not in CROSSINGS]
    unknown += [name for name in args.bench if name not in BENCHES]
    if unknown:
        parser.error(f"unknown: {', '.join(unknown)}")

    jobs = [(crossing, bench) for crossing in args.crossings for bench in args.bench]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    lines = ["| Crossing | Bench | Status | Minutes | Figures |", "|---|---|---|---|---|"]
    failed = 0
    for crossing, bench, status, figures, minutes in results:
        shown = ", ".join(f"{name.split('.')[-1]} {value:.4g}" for name, value in figures.items())
        state = {0: "ran", 2: "simulator error", 3: "no figures", 124: "time-out"}.get(status, f"exit {status}")
        failed += status != 0
        lines.append(f"| {crossing} | {bench} | {state} | {minutes:.1f} | {shown} |")
    summary = ROOT / "build" / "crossings" / "summary.md"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
