"""Plots for the README: VCO tuning curves and the lock transient, from bench run folders.

usage: python doc/plots.py VCO_RUN_FOLDER VCO_LABEL LOOP_RUN_FOLDER LOOP_LABEL
       python doc/plots.py curves LABEL FOLDER NAME [FOLDER NAME ...]
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from lonsac.measure import load_raw  # noqa: E402
from lonsac.vco_figures import BANDS, read_band_table, read_curves  # noqa: E402

OUT = Path(__file__).resolve().parent


def tuning(folder, label):
    table = read_band_table(folder)
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(BANDS):
        tune = [point[0] for point in table[band]]
        freq = [point[1] / 1e9 for point in table[band]]
        axis.plot(tune, freq, "o-", markersize=3, linewidth=1)
    axis.axhspan(2.34, 2.46, color="0.9", zorder=0, label="output range")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"VCO bands, schematic, {label}", fontsize=9)
    axis.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "vco_tuning.png")


def curves(label, runs):
    """17-point curves of bands 0, 8 and 15, one colour a run."""
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for (folder, name), colour in zip(runs, ("C0", "C1", "C2", "C3", "C4", "C5")):
        for index, (band, curve) in enumerate(sorted(read_curves(folder).items())):
            tune = [point[0] for point in curve]
            freq = [point[1] / 1e9 for point in curve]
            axis.plot(tune, freq, "o-", color=colour, markersize=2, linewidth=1,
                      label=name if index == 0 else None)
    axis.axhspan(2.34, 2.46, color="0.9", zorder=0, label="output range")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Bands 0, 8 and 15, schematic, {label}", fontsize=9)
    axis.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "vco_curves.png")


def transient(folder, label):
    folder = Path(folder)
    lags = np.loadtxt(folder / "lags.csv", delimiter=",", skiprows=1, ndmin=2)
    table = load_raw(folder / "loop.raw")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(lags[:, 0] * 1e6, lags[:, 1] * 1e9, ".", markersize=2)
    top.set_ylabel("div lag behind ref (ns)")
    top.set_title(f"Lock transient, transistor loop, schematic, {label}", fontsize=9)
    step = max(1, len(table["time"]) // 20000)
    bottom.plot(table["time"][::step] * 1e6, table["v(vtune)"][::step], linewidth=0.8)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(OUT / "lock_transient.png")


if __name__ == "__main__":
    if len(sys.argv) >= 5 and sys.argv[1] == "curves" and len(sys.argv) % 2 == 1:
        curves(sys.argv[2], list(zip(sys.argv[3::2], sys.argv[4::2])))
        sys.exit(0)
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    tuning(sys.argv[1], sys.argv[2])
    transient(sys.argv[3], sys.argv[4])
