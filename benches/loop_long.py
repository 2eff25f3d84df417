#!/usr/bin/env python3
"""Whole transistor loop in one run (make loop-long): a short VCO sweep picks band and vtune, then the loop runs."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.lock import divider_report, phase_lags  # noqa: E402
from lonsac.measure import MeasureError, crossings, figure_line, frequency  # noqa: E402
from lonsac.spice import BenchError, cpu_minutes, bench_environment, SimulationError, load_run, run as ngspice, spice_init  # noqa: E402

TARGET_NF = 23.7
F_REF = 100e6
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARENTS = ["spice/vco.sp", "spice/divider.sp", "spice/lonsac.sp"]
ICP_CODE = 22
WINDOW = 50 / F_REF
# the tt loop settles inside the modulator's dither by about 0.8 us; 2 us leaves the last 0.5 us
# to judge with margin, at about an hour a corner on one core
STOP = 2e-6
# vco_rail's follower drop at the tank's current
RAIL_DROP = 0.26


def deck(name, title, params, body, control, extra=(), netlist=()):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    lines += [f".include {path}" for path in extra]
    lines += [".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    lines += [f".include {ROOT / 'benches' / body}", *netlist, ".control", "set num_threads=1"]
    lines += control + [".endc", ".end", ""]
    path = Path(name)
    path.write_text("\n".join(lines))
    return path


def bits(value, count, prefix):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(count)}


def sweep_point(band, vtune, vdd, tag):
    params = {"vdd": vdd, "vtune_set": round(vtune, 4), **bits(band, 4, "bit")}
    control = ["save v(clk_out)", "tran 4p 30n 0 8p",
               "set filetype=binary",
               f"write sweep_{tag}.raw v(clk_out)"]
    ngspice(deck(f"sweep_{tag}.sp", f"loop bench sweep band {band} vtune {vtune:.3f}",
                 params, "loop_sweep.inc", control, netlist=initial_conditions(vtune, vdd, "")))
    table = load_run(f"sweep_{tag}.raw", 30e-9)
    return frequency(table["time"], table["v(clk_out)"], vdd / 2, start=12e-9)


def pick_band(vdd, target):
    """Binary search over bands at vmid, then keep the nearer of the two bracketing bands."""
    vmid = vdd / 2
    low, high = 0, 15
    measured = {}
    while low < high:
        band = (low + high + 1) // 2
        measured[band] = sweep_point(band, vmid, vdd, f"b{band}")
        if measured[band] <= target:
            low = band
        else:
            high = band - 1
    for band in (low, low + 1):
        if 0 <= band <= 15 and band not in measured:
            measured[band] = sweep_point(band, vmid, vdd, f"b{band}")
    candidates = [band for band in (low, low + 1) if band in measured]
    best = min(candidates, key=lambda band: abs(measured[band] - target))
    return best, measured


def preset_vtune(band, f_mid, vdd, target):
    """Two-point Kvco about vmid, towards the target, and the vtune that meets it."""
    vmid = vdd / 2
    probe = vmid + (0.25 if target > f_mid else -0.25)
    f_probe = sweep_point(band, probe, vdd, f"b{band}_probe")
    kvco = (f_probe - f_mid) / (probe - vmid)
    if kvco <= 0:
        raise BenchError(f"band {band}: Kvco {kvco:.3g} Hz/V is not positive")
    vtune = vmid + (target - f_mid) / kvco
    return min(max(vtune, 0.35), vdd - 0.35), kvco


def build_modulator(run):
    out = run / "mash"
    subprocess.run(["bash", str(ROOT / "benches/mash_build.sh"), str(out), f"{TARGET_NF}"],
                   check=True, stdout=subprocess.DEVNULL, env={**os.environ, "PRESET": "1"})
    include = out / "mash_io.inc"
    if not (out / "mash111_cosim.vvp").is_file() or not include.is_file():
        raise BenchError("the modulator build left no .vvp or mash_io.inc")
    return include


def loop_params(vdd, band, vtune, tref):
    return {"vdd": vdd, "tref": f"{tref:.4e}", "vtune0": round(vtune, 4),
            **bits(band, 4, "bit"), **bits(ICP_CODE, 6, "icp_")}


def initial_conditions(vtune, vdd, prefix="xtop."):
    """Filter preset to vtune, p at the modulator's preset word, a tank imbalance to start."""
    kick = 0.05
    # the centre tap sits on vco_rail's output, not on vdd
    rail = vdd - RAIL_DROP
    word = int(TARGET_NF) - 16
    lines = []
    if prefix:
        lines.append(f".ic v(xtop.vcp)={vtune:.4f} v(xtop.xlf.zero)={vtune:.4f} v(vtune)={vtune:.4f}")
        lines.append(".ic " + " ".join(f"v(p{k})={vdd * (word >> k & 1):.3f}" for k in range(4)))
    lines.append(f".ic v({prefix}xvco.outp)={rail + kick:.3f} v({prefix}xvco.outn)={rail - kick:.3f}")
    return lines


def first_regular_edge(edges, period=1 / F_REF, tolerance=0.15):
    """The first divider edge that ends a whole division cycle, after the start-up edges."""
    for before, edge in zip(edges[:-1], edges[1:]):
        if abs(edge - before - period) < tolerance * period:
            return float(edge)
    raise BenchError("no regular divider cycle in the pre-run")


def reference_start(edges, aligned, lock_lag=1.5e-9, error=1e-9, period=1 / F_REF):
    """First reference edge, ahead of the first divider edge so that edges pair in order, placed
    to give the first regular divider edge a phase error as near 1 ns as the start allows.

    The divider's first cycle after start-up is short, so a +1 ns error is not always reachable
    with the reference starting first; the error is then the nearest to 1 ns either way.
    """
    latest = edges[0] - 0.3e-9
    if latest < 0.05e-9:
        raise BenchError("the first divider edge leaves no room for a reference edge before it")
    index = int(np.searchsorted(edges, aligned))
    starts = np.arange(0.05e-9, latest, 0.01e-9)
    errors = aligned - (starts + index * period) - lock_lag
    return float(starts[np.argmin(np.abs(np.abs(errors) - error) - 1e-3 * np.sign(errors))])


def divider_edges(vdd, band, vtune, mash):
    """Divider edges of the closed-loop deck with the reference held low, over its first 60 ns."""
    params = loop_params(vdd, band, vtune, 1e-6)
    control = ["save v(div_clk)", "tran 4p 60n 0 8p", "set filetype=binary",
               "write prerun.raw v(div_clk)"]
    ngspice(deck("prerun.sp", "loop bench pre-run, reference held low", params,
                 "loop_closed.inc", control, extra=[STD_CELLS, mash],
                 netlist=initial_conditions(vtune, vdd)))
    table = load_run("prerun.raw", 60e-9)
    edges = crossings(table["time"], table["v(div_clk)"], vdd / 2)
    if len(edges) < 3:
        raise BenchError("fewer than three divider edges in the pre-run")
    return edges


def main():
    started = time.time()
    run, vdd = bench_environment("SIGNOFF_CORNER")
    os.chdir(run)
    # one thread an ngspice run: the option must be read before the circuit is parsed
    spice_init(".")
    target = TARGET_NF * F_REF

    band, measured = pick_band(vdd, target)
    vtune, kvco = preset_vtune(band, measured[band], vdd, target)
    mash = build_modulator(run)

    edges = divider_edges(vdd, band, vtune, mash)
    aligned = first_regular_edge(edges)
    tref = reference_start(edges, aligned)

    saved = "v(ref_clk) v(div_clk) v(clk_out) v(wide) v(late) v(vtune) v(p0) v(p1) v(p2) v(p3) i(vsupply)"
    # ngspice keeps every node of the run in memory unless told which to save
    control = [f"save {saved}", f"tran 4p {STOP:.3e} 0 8p", "set filetype=binary",
               f"write loop.raw {saved}"]
    ngspice(deck("loop.sp", f"loop bench closed loop at N.F {TARGET_NF}",
                 loop_params(vdd, band, vtune, tref), "loop_closed.inc", control,
                 extra=[STD_CELLS, mash], netlist=initial_conditions(vtune, vdd)))

    table = load_run("loop.raw", STOP)
    t = table["time"]
    p_bits = [table[f"v(p{k})"] for k in range(4)]
    report = divider_report(t, table["v(ref_clk)"], table["v(div_clk)"], table["v(clk_out)"],
                         table["v(wide)"], table["v(vtune)"], p_bits, vdd, WINDOW)
    inside = t >= t[-1] - WINDOW
    supply = table["i(vsupply)"]
    power_mw = -vdd * float((supply[inside][1:] * (t[inside][1:] - t[inside][:-1])).sum()
                            / (t[inside][-1] - t[inside][0])) * 1e3
    lag_times, lags = phase_lags(t, table["v(ref_clk)"], table["v(div_clk)"], vdd)
    start_lag = lags[np.argmin(np.abs(lag_times - aligned))]

    lines = [figure_line("locked", report.locked),
             figure_line("power_mw", power_mw),
             figure_line("band", band),
             figure_line("vtune_preset_v", vtune),
             figure_line("kvco_preset_mhz_per_v", kvco / 1e6),
             figure_line("start_lag_ns", start_lag * 1e9),
             figure_line("start_phase_error_ns", start_lag * 1e9 - report.lag_mean_ns),
             figure_line("settled_lag_ns", report.lag_mean_ns),
             figure_line("wide_rises", report.wide_rises),
             figure_line("vco_count_error", report.vco_count - report.moduli_sum),
             figure_line("worst_cycle_error", report.worst_cycle),
             figure_line("vtune_min_v", report.vtune_min),
             figure_line("vtune_max_v", report.vtune_max),
             figure_line("run_minutes", (time.time() - started) / 60),
             figure_line("cpu_minutes", cpu_minutes())]
    with open("lags.csv", "w") as out:
        out.write("time_s,lag_s\n")
        for when, lag in zip(lag_times, lags):
            out.write(f"{when:.6e},{lag:.6e}\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, subprocess.CalledProcessError, OSError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
