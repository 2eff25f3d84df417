"""Plots for the README: VCO tuning curves and the lock transient, from bench run folders.

usage: python doc/plots.py VCO_RUN_FOLDER VCO_LABEL LOOP_RUN_FOLDER LOOP_LABEL
       python doc/plots.py curves LABEL FOLDER NAME [FOLDER NAME ...]
       python doc/plots.py transient LOOP_RUN_FOLDER LOOP_LABEL
       python doc/plots.py noise MODEL_RUN_FOLDER LABEL
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lonsac.lock import reference_cycles, step_overlay  # noqa: E402
from lonsac.measure import load_raw  # noqa: E402
from lonsac.vco_figures import BANDS, read_band_table, read_curves  # noqa: E402
from noise_sources import load_saved  # noqa: E402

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


def run_vdd(folder):
    found = re.search(r"^\.param vdd=([0-9.]+)", (folder / "header.spice").read_text(), re.M)
    if not found:
        raise SystemExit(f"{folder}: header.spice sets no vdd")
    return float(found.group(1))


def step_rows(path):
    """The model's `cycle lag vtune` rows from a step run's log; Verilator's own lines start with '- '."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("- ") or not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3:
            raise SystemExit(f"{path}: unread line {line!r}")
        rows.append([float(part) for part in parts])
    return np.array(rows)


def transient(folder, label):
    """The loop bench's settling run, with the model's step run from its first regular cycle over it."""
    folder = Path(folder)
    vdd = run_vdd(folder)
    title = (folder / "settle.sp").read_text().splitlines()[0]
    setting = re.search(r"band (\d+), code (\d+)", title)
    if not setting:
        raise SystemExit(f"{folder}: settle.sp names no band and code")
    table = load_raw(folder / "settle.raw")
    time = table["time"]
    ref_edges, counts, lags = reference_cycles(time, table["v(ref_clk)"], table["v(div_clk)"], vdd)
    model = step_rows(folder / "step_settle/model_step/step.log")
    at, run_lags, model_lags, model_vtune = step_overlay(ref_edges, counts, lags, model)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(at * 1e6, run_lags * 1e9, "o", markersize=2.5, label="settling run")
    top.plot(at * 1e6, model_lags * 1e9, "x", markersize=3, label="model, step mode")
    top.set_ylabel("div lag behind ref (ns)")
    top.legend(loc="upper right", fontsize=7)
    top.set_title(f"Lock transient, band {setting.group(1)}, code {setting.group(2)}, {label}\n"
                  "loop bench settling run: PFD, pump, filter and bias on transistors, VCO and divider\n"
                  "behavioural; the second trace is the loop model from the same start", fontsize=8)
    step = max(1, len(time) // 20000)
    bottom.plot(time[::step] * 1e6, table["v(vtune)"][::step], linewidth=0.6, label="settling run")
    bottom.plot(at * 1e6, model_vtune, "-", linewidth=0.8, label="model, at each ref edge")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "lock_transient.png")


def noise(folder, label):
    """Output phase noise by source from the model bench's saved jitter budget."""
    result = load_saved(Path(folder) / "jitter" / "jitter_budget.csv")
    point = result["figures"]
    freq = result["freq"]
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, psd in result["psd"].items():
        axis.semilogx(freq, 10 * np.log10(psd / 2), linewidth=1,
                      label=f"{name.replace('_', ' ')} {result['shares'][name]:.3f} ps")
    total = sum(result["psd"].values())
    axis.semilogx(freq, 10 * np.log10(total / 2), "k", linewidth=2, label=f"total {result['jitter_ps']:.3f} ps")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, an estimate on the schematic\n{label}\n"
                   f"word {point['jitter_word']:g}, band {point['jitter_band']:.0f}, code {point['jitter_code']:.0f}, "
                   f"vtune {point['jitter_vtune_v']:.3f} V, {point['jitter_bandwidth_mhz']:.2f} MHz, "
                   f"jitter from 10 kHz to 50 MHz", fontsize=8)
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -180))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(OUT / "jitter_ss.png")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "noise":
        noise(sys.argv[2], sys.argv[3])
        sys.exit(0)
    if len(sys.argv) >= 5 and sys.argv[1] == "curves" and len(sys.argv) % 2 == 1:
        curves(sys.argv[2], list(zip(sys.argv[3::2], sys.argv[4::2])))
        sys.exit(0)
    if len(sys.argv) == 4 and sys.argv[1] == "transient":
        transient(sys.argv[2], sys.argv[3])
        sys.exit(0)
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    tuning(sys.argv[1], sys.argv[2])
    transient(sys.argv[3], sys.argv[4])
