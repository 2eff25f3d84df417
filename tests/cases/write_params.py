#!/usr/bin/env python3
"""Write the logic bench's model parameter sets, one a corner, from finished model bench runs.

python3 tests/cases/write_params.py commit=HASH tt=RUN ss=RUN ff=RUN, where RUN is the folder in
which the model bench wrote model_params.txt at that corner. CORNER=keep keeps a corner's present
set, and how="signoff run" names a whole sign-off run instead of `signoff sim`. Each set is the
run's model_params.txt under a header naming the run.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff")
NEEDED = ("trim_target_cycles", "vco_start_us", "vco_points")


def run_set(corner, run_folder, commit, how):
    source = Path(run_folder) / "model_params.txt"
    text = source.read_text()
    names = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}
    # the model bench writes the trim target only once every bring-up has ended
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise SystemExit(f"{source}: no {', '.join(missing)}, so the run did not finish")
    if not text.startswith(f"# Lonsac loop model parameters, {corner} ("):
        raise SystemExit(f"{source}: not a model bench run at {corner}")
    header = (f"# Logic bench parameters, corner {corner}: model bench, {how} at commit {commit}, schematic\n"
              "# written by tests/cases/write_params.py from that run's model_params.txt\n")
    return header + text


def main(arguments):
    runs = dict(argument.split("=", 1) for argument in arguments)
    commit = runs.pop("commit", None)
    how = runs.pop("how", "signoff sim")
    unknown = [name for name in runs if name not in CORNERS]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}")
    absent = [corner for corner in CORNERS if corner not in runs]
    if absent:
        raise SystemExit(f"name a run or keep for {', '.join(absent)}")
    if any(run != "keep" for run in runs.values()) and not commit:
        raise SystemExit("name the commit the runs were made at: commit=HASH")
    texts = {corner: run_set(corner, runs[corner], commit, how) for corner in CORNERS if runs[corner] != "keep"}
    for corner, text in texts.items():
        (HERE / f"params_{corner}.txt").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
