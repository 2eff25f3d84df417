#!/usr/bin/env python3
"""Pump bench: PFD, charge pump and filter on transistors at the VCO's highest gain in the window."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.measure import MeasureError, crossings, figure_line  # noqa: E402
from lonsac.spice import (BenchError, cpu_minutes, background, bench_environment, nodesets, SimulationError,  # noqa: E402
                          load_run, run as ngspice, spice_init)
from lonsac.spur import (flag_threshold, fourier_amplitude, ramp_threshold, settle_time,  # noqa: E402
                         spur_dbc, zero_charge_lag)

F_REF = 100e6
PERIOD = 1 / F_REF
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# loop gain the trim holds, Icp times Kvco (220 uA at 50 MHz/V)
TRIM_PRODUCT = 220e-6 * 50e6
MODULATOR_EXCURSION = 0.9e-9
WINDOW_EDGE = 0.35
VCO_POINTS = 6
BANDS = (15, 0)

# lag sweeps of the PFD run, in ns: pump balance, then up-wide and dn-wide (leads)
CHARGE_LAGS = [round(0.6 + 0.3 * k, 3) for k in range(8)]
# The wide window is an RC timer that runs about 0.7 (ff) to 1.5 (ss) of its 3.8 ns at tt. The
# sweeps span 1.0 to 6.1 ns, so that a window short enough to miss the margin at ff is still
# measured rather than set from the first point.
WIDE_LAGS = [round(1.0 + 0.3 * k, 3) for k in range(18)]
SETTLE_LAG = 1.5
WARM_CYCLES = 3

# lock run: cycles to settle from the preset, then whole cycles for the Fourier component
LOCK_SETTLE = 6
LOCK_CYCLES = 10
HOLD_STOP = 8e-6
HOLD_START = 20e-9
TRIM_SETTLE_STOP = 3e-6
# The dump buffer's pair leaves saturation first near the window's top, so the lock point is
# measured there too.
WINDOW_TOP = 0.45
# window comparators: the pump output ramps 0.2 V to vdd - 0.2 V and back, each way in this time
WINDOW_RAMP = 2e-6
WINDOW_HOLD = 100e-9
# longest step of the clocked runs; the edges set their own
STEP = "40p"
# The lag sweeps take 100 ps: at ff that ran in 83% of the time and moved the balance lag by
# 6 ps and the flag thresholds by under 1 ps.
PFD_STEP = "100p"


def ports(text, cell):
    """Port names of a subcircuit, continuation lines included."""
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
    if not found:
        raise BenchError(f"no subcircuit {cell}")
    words = found.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def instance(name, cell, text, nets):
    """An instance line that wires each port of `cell` to the net named for it."""
    wanted = ports(text, cell)
    unknown = [port for port in wanted if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports the bench does not know: {', '.join(unknown)}")
    return f"{name} {' '.join(nets[port] for port in wanted)} {cell}"


def bias_line():
    nets = {"en": "en", "ivco": "ivco", "iunit": "iunit", "vmid": "vmid", "vgate": "vgate",
            "vref": "vref", "vrref": "vrref", "pre": "pre", "vdd": "vdd", "vss": "0"}
    return instance("xbias", "bias", Path(os.environ["SIGNOFF_NETLIST"]).read_text(), nets)


def deck(name, title, body, control, extra=(), params=None):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in extra]
    if params:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    lines += body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    path = Path(name)
    path.write_text("\n".join(lines))
    return path


def static_input(net, level):
    return [f"v{net} {net}_src 0 {level}", f"r{net} {net}_src {net} 1k"]


def bias_loads():
    """The bias block's other outputs, loaded about as the VCO loads them."""
    return ["* VCO tail diode and rail loads",
            "xmivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=4",
            "cvgate vgate 0 0.2p", "cvref vref 0 0.2p", "cvrref vrref 0 0.2p"]


# VCO sweep

def vco_points(vdd):
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    return [low + (high - low) * k / (VCO_POINTS - 1) for k in range(VCO_POINTS)]


def vco_sweep(vdd):
    """Clock frequency at each vtune point of the bands, one short transient a point, each from
    its own operating point: the varactor gates are AC-coupled, so after a vtune step the
    frequency takes several ns to settle. An AC run at vmid gives the capacitance vtune sees.
    Each band is its own deck, and the two run side by side."""
    points = vco_points(vdd)
    stop, start = 9e-9, 5e-9
    vco_text = (ROOT / "spice/vco.sp").read_text()
    nets = {"vtune": "vtune", "vgate": "vgate", "ibias": "ivco", "vrref": "vrref",
            "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3", "en": "en", "vref": "vref",
            "clk_out": "clk_out", "div_in": "div_in", "pre": "pre", "vdd": "vdd", "vss": "0"}
    body = [f".include {ROOT / 'spice/vco.sp'}",
            "vsupply vdd 0 {vdd}", *static_input("en", "{vdd}"),
            *[line for bit in range(4) for line in static_input(f"b{bit}", "{band_%d}" % bit)],
            f"vtune_src vtune_src 0 {vdd / 2:.4f} ac 1", "rtune vtune_src vtune 1k",
             bias_line(),
             "xmiunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 m=2",
             instance("xvco", "vco", vco_text, nets),
             "* ADC clock input and wire", "cload clk_out 0 130f",
             # div_in load as in the VCO bench: the TSPC latches' floating nodes leave the
             # operating point without a solution at -40 C
             "xloadc div_in loadina sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
             "xloadr loadina loadinb 0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
             "xloadrn loadinb loadina 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xloadrp loadinb loadina vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xloadb1n loadckb loadinb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xloadb1p loadckb loadinb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xloadb2n loadck loadckb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
             "xloadb2p loadck loadckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
             "cloadgates loadck 0 40f", "cloadwire loadck 0 6f", "cloadina loadina 0 2f",
             ".nodeset v(vgate)={vdd/2+0.55} v(xbias.pgp)={vdd-0.666} v(xbias.pgc)={vdd-0.767}",
             "* start-up kick, 0.3 pC across the tank, as in the VCO bench",
             "ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)"]
    # Operating points as in the VCO bench, but Gear and a 3 ps step in place of its damped trap and
    # 4 ps. Under the kit's settings at ff, -40 C, trap at 4 ps sent Newton out of the varactor
    # model's cosh range 6 ns into the fifth point of band 15, and Gear at 4 ps into the second
    # (timestep too small), while each point run alone passed. Gear reads the tank 0.3% lower than
    # trap, which Kvco, a ratio of differences, hardly sees.
    wells = ["ac lin 3 0.5meg 1.5meg",
             "let cap = real(-imag(i(vtune_src)) / (2 * pi * frequency))",
             "wrdata vco_cap.dat cap", "destroy all"]
    options = "option method=gear noopiter gminsteps=0 gmin=1e-10"
    with ThreadPoolExecutor(max_workers=len(BANDS)) as pool:
        for job in [pool.submit(vco_band, band, vdd, points, body, options, wells if band == BANDS[0] else [], stop)
                    for band in BANDS]:
            job.result()
    freqs = {}
    for band in BANDS:
        freqs[band] = []
        for k, point in enumerate(points):
            table = load_run(f"vco_b{band}_{k}.raw", stop)
            edges = crossings(table["time"], table["v(clk_out)"], vdd / 2)
            edges = edges[edges >= start]
            if len(edges) < 8:
                raise MeasureError(f"band {band}: {len(edges)} clock edges at vtune {point:.3f} V")
            freqs[band].append((len(edges) - 1) / (edges[-1] - edges[0]))
    cap = np.loadtxt("vco_cap.dat", ndmin=2)
    if cap.shape[1] < 2 or not np.all(np.isfinite(cap[:, 1])) or np.any(cap[:, 1] <= 0):
        raise MeasureError("no vtune capacitance from the AC run")
    return points, freqs, float(cap[:, 1].mean())


def vco_band(band, vdd, points, body, options, first, stop):
    """One band's points, each from the nodes of the band's first point.

    Each point's operating point first starts from those nodes and only then falls back to source
    stepping. From source stepping alone, ss at 1.71 V, -40 C, mismatch sample 6 had no operating
    point at band 0, vtune 1.36 V.
    """
    levels = {f"band_{bit}": vdd if band >> bit & 1 else 0 for bit in range(4)}
    params = {"vdd": vdd, **levels}
    start = [options, *first, f"alter vtune_src dc = {points[0]:.4f}", "op", f"wrnodev vco_b{band}_start.ic"]
    ngspice(deck(f"vco_b{band}_start.sp", f"pump bench VCO sweep, band {band}, first point", body, start,
                 params=params))
    nodes = Path(f"vco_b{band}_nodes.inc")
    nodes.write_text("\n".join(nodesets(Path(f"vco_b{band}_start.ic").read_text())) + "\n")
    control = [options.replace("noopiter ", ""), "save v(clk_out)", "set filetype=binary"]
    for k, point in enumerate(points):
        control += [f"alter vtune_src dc = {point:.4f}", f"tran 3p {stop:.3e} 0 3p",
                    f"write vco_b{band}_{k}.raw v(clk_out)", "destroy all"]
    ngspice(deck(f"vco_b{band}.sp", f"pump bench VCO sweep, band {band}", body, control,
                 extra=[nodes.resolve()], params=params))


def highest_gain(vdd):
    """Highest Kvco between neighbouring points over the bands, the vtune where it lies, the
    lowest one, and the capacitance vtune sees."""
    points, freqs, cap = vco_sweep(vdd)
    best = (-np.inf, None)
    lowest = np.inf
    for band in BANDS:
        slopes = np.diff(freqs[band]) / np.diff(points)
        print(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in freqs[band]) + " GHz", file=sys.stderr)
        if np.any(slopes <= 0):
            raise MeasureError(f"band {band}: Kvco not positive over the window ({slopes / 1e6} MHz/V)")
        k = int(np.argmax(slopes))
        if slopes[k] > best[0]:
            best = (float(slopes[k]), 0.5 * (points[k] + points[k + 1]))
        lowest = min(lowest, float(slopes.min()))
    return best[0], best[1], lowest, cap


# pump runs

def pump_body(code, vdd, hold="0", locked="{vdd}"):
    """Bias and pump with the code, through source resistances; the PFD's nets come from the caller.

    `locked` high engages the gate lines' filters, as in lock; low shorts them, as in the start
    and the trim.
    """
    lines = [bias_line(), *bias_loads(), *static_input("en", "{vdd}")]
    for bit in range(6):
        lines += static_input(f"icp{bit}", "{vdd}" if code >> bit & 1 else "0")
    lines += static_input("hold", hold)
    lines += static_input("locked", locked)
    return lines


def window_ramp(vdd):
    """PWL points of the comparators' ramp, and its stop time."""
    low, high = 0.2, vdd - 0.2
    times = [0, WINDOW_HOLD, WINDOW_HOLD + WINDOW_RAMP, 2 * WINDOW_HOLD + WINDOW_RAMP, 2 * (WINDOW_HOLD + WINDOW_RAMP)]
    levels = [low, low, high, high, low]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in zip(times, levels)) + ")", times[-1]


def static_pump(vdd, vtune):
    """Unit current at code 63, the dump buffer's nodes at vtune and at the window's top, and the
    window comparators' thresholds."""
    ramp, ramp_stop = window_ramp(vdd)
    body = ["vsupply vdd 0 {vdd}", *pump_body(63, vdd)]
    for net, level in (("up", "0"), ("upb", "{vdd}"), ("dn", "0"), ("dnb", "{vdd}"), ("offs", "0")):
        body += static_input(net, level)
    body += ["xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid out vt_low vt_high vdd 0 charge_pump",
             f"vout out 0 dc {vtune:.4f} {ramp}", "cflagl vt_low 0 5f", "cflagh vt_high 0 5f"]
    high = f"{vdd:.4f}"
    control = ["op", "wrdata static_idle.dat i(vout)",
               f"alter vup dc = {high}", "alter vupb dc = 0", "op", "wrdata static_up.dat i(vout)",
               "alter vup dc = 0", f"alter vupb dc = {high}",
               f"alter vdn dc = {high}", "alter vdnb dc = 0", "op", "wrdata static_dn.dat i(vout)",
               "alter vdn dc = 0", f"alter vdnb dc = {high}",
               f"alter voffs dc = {high}", "op", "wrdata static_offs.dat i(vout)",
               "alter voffs dc = 0",
               "op", "wrdata static_fold.dat v(xcp.f1) v(xcp.f2) v(xcp.bt) v(xcp.dump)",
               f"alter vout dc = {vdd - WINDOW_TOP:.4f}", "op",
               "wrdata static_fold_top.dat v(xcp.f1) v(xcp.f2) v(xcp.bt) v(xcp.dump)",
               f"alter vout dc = {vtune:.4f}",
               # The thresholds come from a slow ramp, not a DC sweep: under the kit's settings
               # each DC point at ff needed gmin and then source stepping, because the bias
               # block's operating point does not converge from its neighbour's, and the sweep
               # did not end in 10 minutes. A transient carries each point on from the last.
               "save v(out) v(vt_low) v(vt_high)", "option method=gear", f"tran 1n {ramp_stop:.4e} 0 5n",
               "wrdata static_flags.dat v(out) v(vt_low) v(vt_high)"]
    ngspice(deck("static.sp", "pump bench static currents", body, control, params={"vdd": vdd}))
    currents = []
    for name in ("idle", "up", "dn", "offs"):
        value = np.loadtxt(f"static_{name}.dat", ndmin=2)
        if value.shape != (1, 2) or not np.isfinite(value[0, 1]):
            raise MeasureError(f"static run wrote no {name} current")
        currents.append(float(value[0, 1]))
    idle, up, dn, offs = currents
    # dump buffer: folding nodes, the pair's drain-source voltage and the dump's offset
    fold = {}
    for name, level in (("fold", vtune), ("fold_top", vdd - WINDOW_TOP)):
        value = np.loadtxt(f"static_{name}.dat", ndmin=2)
        if value.shape != (1, 8) or not np.all(np.isfinite(value)):
            raise MeasureError(f"static run wrote no {name} voltages")
        f1, f2, bt, dump = value[0, 1::2]
        fold[name] = {"below_vdd": vdd - max(f1, f2), "pair_vds": min(f1, f2) - bt, "dump_offset": dump - level}
    # i(vout) is the current into the source, so the pump sourcing into it reads positive
    ramp = np.loadtxt("static_flags.dat", ndmin=2)
    if ramp.shape[1] != 6 or ramp.shape[0] < 10:
        raise MeasureError("static run wrote no flag ramp")
    time_, out, low, high = ramp[:, 0], ramp[:, 1], ramp[:, 3], ramp[:, 5]
    vt_low, low_gap = ramp_threshold(time_, out, low, vdd / 2, rising=False)
    vt_high, high_gap = ramp_threshold(time_, out, high, vdd / 2, rising=True)
    return {"up": up - idle, "dn": idle - dn, "offs": idle - offs,
            "vt_low": vt_low, "vt_high": vt_high, "ramp_gap": max(low_gap, high_gap), **fold}


def phase_preset():
    """Both phase flip-flops clear at the start, as in lock.

    Their DC state is otherwise left to mismatch, and a div flip-flop that starts set makes every
    div edge read as a whole cycle ahead of ref: dn then runs for most of each cycle and, with ref
    and div at one frequency, nothing brings the detector back.
    """
    return ["* phase flip-flops start clear", ".ic v(xpfd.qu)=0 v(xpfd.qd)=0"]


def clock_sources():
    """Reference and divider clocks: source, 50 ohm, kit inverter; both on the bench's own supply."""
    return ["vbench vbench 0 {vdd}",
            "rrefsrc refsrc refdrv 50", "xrefinv refdrv 0 0 vbench vbench ref sky130_fd_sc_hd__inv_2",
            "rdivsrc divsrc divdrv 50", "xdivinv divdrv 0 0 vbench vbench div sky130_fd_sc_hd__inv_2"]


def div_pwl(edges, vdd, width=2.5e-9, slope=30e-12):
    """Inverted divider source: low for `width` from each edge, so div rises at the edges."""
    points = ["0 {:.4f}".format(vdd)]
    for edge in edges:
        points += [f"{edge:.5e} {vdd:.4f}", f"{edge + slope:.5e} 0", f"{edge + width:.5e} 0",
                   f"{edge + width + slope:.5e} {vdd:.4f}"]
    return "pwl(" + " ".join(points) + ")"


def pfd_schedule(charge_only=False):
    """Programmed lag of each cycle (ns) and the sweep it belongs to."""
    cycles = [(SETTLE_LAG, "warm")] * WARM_CYCLES
    cycles += [(lag, "charge") for lag in CHARGE_LAGS]
    cycles += [(SETTLE_LAG, "gap")]
    if charge_only:
        return cycles
    cycles += [(lag, "up") for lag in WIDE_LAGS]
    cycles += [(SETTLE_LAG, "gap")] * 2
    cycles += [(-lag, "dn") for lag in WIDE_LAGS]
    cycles += [(SETTLE_LAG, "gap")] * 2
    return cycles


def pfd_run(vdd, code, vtune, tag="", charge_only=False):
    """Net charge, late and wide over the lag sweeps, with the pump output held at vtune."""
    cycles = pfd_schedule(charge_only)
    first = 12e-9
    refs = [first + k * PERIOD for k in range(len(cycles))]
    stop = refs[-1] + PERIOD
    body = ["vsupply vdd 0 {vdd}", *clock_sources(),
            f"vrefsrc refsrc 0 pulse({{vdd}} 0 {first:.4e} 30p 30p 5n {PERIOD:.4e})",
            f"vdivsrc divsrc 0 {div_pwl([r + lag * 1e-9 for r, (lag, _) in zip(refs, cycles)], vdd)}",
            "xpfd ref div up upb dn dnb offs late wide vdd 0 pfd",
            *phase_preset(),
            *pump_body(code, vdd),
            "xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid out vt_low vt_high vdd 0 charge_pump",
            "* pump output held at the lock point through a sense source",
            "vsense out held 0", f"vheld held 0 {vtune:.4f}",
            "* logic inputs", "clate late 0 5f", "cwide wide 0 5f", "cflagl vt_low 0 5f", "cflagh vt_high 0 5f"]
    saved = "v(ref) v(div) v(late) v(wide) i(vsense)"
    control = [f"save {saved}", f"tran 10p {stop:.4e} 0 {PFD_STEP}", "set filetype=binary", f"write pfd{tag}.raw {saved}"]
    ngspice(deck(f"pfd{tag}.sp", "pump bench PFD lag sweeps", body, control, extra=[STD_CELLS], params={"vdd": vdd}))
    table = load_run(f"pfd{tag}.raw", stop)
    t = table["time"]
    ref_edges = crossings(t, table["v(ref)"], vdd / 2)
    div_edges = crossings(t, table["v(div)"], vdd / 2)
    if len(ref_edges) != len(cycles) or len(div_edges) != len(cycles):
        raise MeasureError(f"{len(ref_edges)} ref and {len(div_edges)} div edges for {len(cycles)} cycles")
    lags = div_edges - ref_edges
    current = table["i(vsense)"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])

    def level(name, when):
        return float(np.interp(when, t, table[name])) > vdd / 2

    result = {"lags": lags, "charge": [], "late": [], "wide_up": [], "wide_dn": [],
              "charge_lags": [], "up_lags": [], "dn_lags": []}
    for k, (_, kind) in enumerate(cycles):
        if kind == "charge":
            start, end = ref_edges[k] - 2e-9, ref_edges[k] + 8e-9
            result["charge"].append(float(np.interp(end, t, charge) - np.interp(start, t, charge)))
            result["charge_lags"].append(lags[k])
            result["late"].append(level("v(late)", ref_edges[k] + 5e-9))
        elif kind == "up":
            # a pulse past the window ends after offs has fallen, so the next cycle shows it
            result["wide_up"].append(level("v(wide)", ref_edges[k + 1] + 5e-9))
            result["up_lags"].append(lags[k])
        elif kind == "dn":
            result["wide_dn"].append(level("v(wide)", ref_edges[k] + 5e-9))
            result["dn_lags"].append(-lags[k])
    try:
        result["late_delay"] = flag_delay(t, table["v(late)"], ref_edges, vdd)
    except MeasureError as err:
        print(f"late delay: {err}", file=sys.stderr)
        result["late_delay"] = None
    try:
        result["wide_delay"] = flag_delay(t, table["v(wide)"], ref_edges, vdd)
    except MeasureError:
        result["wide_delay"] = None
    result["offset"] = float(np.mean(lags - np.array([lag * 1e-9 for lag, _ in cycles])))
    return result


def flag_delay(t, flag, ref_edges, vdd):
    """Longest time from a reference edge to a change of the flag that follows it."""
    changes = np.concatenate([crossings(t, flag, vdd / 2, True), crossings(t, flag, vdd / 2, False)])
    changes = changes[changes > ref_edges[WARM_CYCLES]]
    if len(changes) < 2:
        raise MeasureError(f"the flag changes {len(changes)} times over the sweeps")
    delays = [change - ref_edges[np.searchsorted(ref_edges, change) - 1] for change in changes]
    return float(max(delays))


def lock_run(vdd, code, vtune, lag, wells, tag=""):
    """The filter preset to vtune, ref and div at the balance lag, vtune ripple after settling."""
    count = LOCK_SETTLE + LOCK_CYCLES
    first = 5e-9
    refs = [first + k * PERIOD for k in range(count + 1)]
    stop = refs[-1]
    body = ["vsupply vdd 0 {vdd}", *clock_sources(),
            f"vrefsrc refsrc 0 pulse({{vdd}} 0 {first:.4e} 30p 30p 5n {PERIOD:.4e})",
            f"vdivsrc divsrc 0 {div_pwl([r + lag for r in refs[:-1]], vdd)}",
            "xpfd ref div up upb dn dnb offs late wide vdd 0 pfd",
            *phase_preset(),
            *pump_body(code, vdd),
            "xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid cp vt_low vt_high vdd 0 charge_pump",
            "xlf cp vtune 0 loop_filter",
            f"* varactor wells as measured on the VCO at vmid", f"cwells vtune 0 {wells:.4e}",
            "clate late 0 5f", "cwide wide 0 5f", "cflagl vt_low 0 5f", "cflagh vt_high 0 5f",
            f".ic v(cp)={vtune:.4f} v(xlf.zero)={vtune:.4f} v(vtune)={vtune:.4f}"]
    saved = "v(ref) v(div) v(vtune) v(wide)"
    control = [f"save {saved}", f"tran 10p {stop:.4e} 0 {STEP}", "set filetype=binary", f"write lock{tag}.raw {saved}"]
    ngspice(deck(f"lock{tag}.sp", "pump bench in lock", body, control, extra=[STD_CELLS], params={"vdd": vdd}))
    table = load_run(f"lock{tag}.raw", stop)
    t = table["time"]
    ref_edges = crossings(t, table["v(ref)"], vdd / 2)
    div_edges = crossings(t, table["v(div)"], vdd / 2)
    if len(ref_edges) < count or len(div_edges) < count:
        raise MeasureError(f"{len(ref_edges)} ref and {len(div_edges)} div edges in the lock run")
    start = ref_edges[LOCK_SETTLE] - 2e-9
    amplitude = fourier_amplitude(t, table["v(vtune)"], F_REF, start, LOCK_CYCLES)
    inside = t >= start
    vt = table["v(vtune)"][inside]
    return {"amplitude": amplitude, "lag": float(np.mean((div_edges[:count] - ref_edges[:count])[LOCK_SETTLE:])),
            "ripple": float(vt.max() - vt.min()), "drift": float(vt[-1] - vt[0]),
            "wide": bool(np.any(table["v(wide)"][inside] > vdd / 2))}


def hold_run(vdd, code, wells):
    """Hold from 0 V on the whole filter, with vmid from the bias block."""
    body = ["vsupply vdd 0 {vdd}", *pump_body(code, vdd, hold=f"pwl(0 0 {HOLD_START:.3e} 0 {HOLD_START + 50e-12:.4e} {{vdd}})",
                                                       locked="0")]
    for net, level in (("up", "0"), ("upb", "{vdd}"), ("dn", "0"), ("dnb", "{vdd}"), ("offs", "0")):
        body += static_input(net, level)
    body += ["xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid cp vt_low vt_high vdd 0 charge_pump",
             "xlf cp vtune 0 loop_filter", f"cwells vtune 0 {wells:.4e}",
             "cflagl vt_low 0 5f", "cflagh vt_high 0 5f",
             ".ic v(cp)=0 v(xlf.zero)=0 v(vtune)=0"]
    saved = "v(vtune) v(vmid) v(hold)"
    control = [f"save {saved}", f"tran 2n {HOLD_STOP:.3e} 0 5n", "set filetype=binary", f"write hold.raw {saved}"]
    ngspice(deck("hold.sp", "pump bench hold from 0 V", body, control, params={"vdd": vdd}))
    table = load_run("hold.raw", HOLD_STOP)
    t = table["time"]
    rise = crossings(t, table["v(hold)"], vdd / 2)
    if len(rise) != 1:
        raise MeasureError(f"hold rises {len(rise)} times")
    target = float(table["v(vmid)"][-1])
    return settle_time(t, table["v(vtune)"], target, 0.01, float(rise[0])), target


def trim_step_run(vdd, vtune):
    """Up current after the code steps from 31 to 32 with the gate lines shorted, as in the trim,
    so that every bit switches at once. Returns the time to settle within 1% of the final current,
    and the currents before and after."""
    step_at = 100e-9
    body = ["vsupply vdd 0 {vdd}", *pump_body(31, vdd, locked="0")]
    for net, level in (("up", "{vdd}"), ("upb", "0"), ("dn", "0"), ("dnb", "{vdd}"), ("offs", "0")):
        body += static_input(net, level)
    body = [line for line in body if not line.startswith("vicp")]
    for bit in range(6):
        before, after = 31 >> bit & 1, 32 >> bit & 1
        levels = [f"0 {before * vdd:.4f}", f"{step_at:.4e} {before * vdd:.4f}", f"{step_at + 50e-12:.4e} {after * vdd:.4f}"]
        body.append(f"vicp{bit} icp{bit}_src 0 pwl({' '.join(levels)})")
    body += ["xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid out vt_low vt_high vdd 0 charge_pump",
             f"vout out 0 {vtune:.4f}", "cflagl vt_low 0 5f", "cflagh vt_high 0 5f"]
    stop = step_at + TRIM_SETTLE_STOP
    control = ["save i(vout)", "option method=gear", f"tran 1n {stop:.4e} 0 2n", "wrdata trim_step.dat i(vout)"]
    ngspice(deck("trim_step.sp", "pump bench trim code step", body, control, params={"vdd": vdd}))
    table = np.loadtxt("trim_step.dat", ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 10:
        raise MeasureError("trim step run wrote no output current")
    # into the source, so the up current reads positive
    t_, current = table[:, 0], table[:, 1]
    final = float(np.mean(current[t_ > stop - 50e-9]))
    before = float(np.interp(step_at - 5e-9, t_, current))
    if not (final > before > 0):
        raise MeasureError(f"the code step moved the up current from {before * 1e6:.2f} to {final * 1e6:.2f} uA")
    return settle_time(t_, current, final, 0.01 * final, step_at), before, final


def note(text, started):
    print(f"{text} after {(time.time() - started) / 60:.2f} min", file=sys.stderr, flush=True)


def main():
    background()
    started = time.time()
    run, vdd = bench_environment("SIGNOFF_CORNER")
    os.chdir(run)
    # one thread an ngspice run: the option must be read before the circuit is parsed
    spice_init(".")

    kvco, vtune, kvco_low, wells = highest_gain(vdd)
    note(f"VCO sweep: {kvco / 1e6:.1f} MHz/V at {vtune:.3f} V", started)
    static = static_pump(vdd, vtune)
    unit = 0.5 * (static["up"] + static["dn"]) / 63
    if not unit > 0:
        raise MeasureError(f"pump unit current {unit:.3g} A is not positive")
    # the code the trim's target asks at this gain; the logic's trim stops at the code's ends
    asked = int(round(TRIM_PRODUCT / kvco / unit))
    code = min(max(asked, 1), 63)
    if code != asked:
        print(f"the trim target asks for code {asked} at {kvco / 1e6:.1f} MHz/V; the trim stops at {code}",
              file=sys.stderr)

    note(f"static run: unit {unit * 1e6:.2f} uA, code {code}", started)
    top = vdd - WINDOW_TOP
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(pfd_run, vdd, code, vtune), pool.submit(pfd_run, vdd, code, top, "_top", True),
                pool.submit(trim_step_run, vdd, vtune), pool.submit(hold_run, vdd, code, wells)]
        pfd, pfd_top, (trim_settle, trim_before, trim_after), (hold_time, vmid) = [job.result() for job in jobs]
    note("PFD, trim step and hold runs", started)
    zero_top = zero_charge_lag(pfd_top["charge_lags"], pfd_top["charge"])
    zero = zero_charge_lag(pfd["charge_lags"], pfd["charge"])
    late_threshold = flag_threshold(pfd["charge_lags"], pfd["late"])
    # a wide flag that never sets over the sweep leaves its figures out, so its rows fail
    try:
        up_threshold = flag_threshold(pfd["up_lags"], pfd["wide_up"])
        dn_threshold = flag_threshold(pfd["dn_lags"], pfd["wide_dn"])
    except MeasureError as err:
        print(f"wide: {err} (lags {WIDE_LAGS[0]} to {WIDE_LAGS[-1]} ns)", file=sys.stderr)
        up_threshold = dn_threshold = None
    near = np.abs(np.array(pfd["charge_lags"]) - zero) < 0.7e-9
    icp = float(np.polyfit(np.array(pfd["charge_lags"])[near], np.array(pfd["charge"])[near], 1)[0])

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(lock_run, vdd, code, vtune, zero - pfd["offset"], wells),
                pool.submit(lock_run, vdd, code, top, zero_top - pfd_top["offset"], wells, "_top")]
        lock, lock_top = [job.result() for job in jobs]
    note("lock runs", started)
    # A window shorter than the lock point's pulse sets wide in lock. The spur is still measured,
    # and wide_margin, which is then negative, is the row that judges it.
    if lock["wide"]:
        print("wide rose in the lock run", file=sys.stderr)

    lines = [figure_line("ref_spur_dbc", spur_dbc(kvco, lock["amplitude"], F_REF)),
             figure_line("vtune_ripple_100mhz_mv", lock["amplitude"] * 1e3),
             figure_line("vtune_ripple_pp_mv", lock["ripple"] * 1e3),
             figure_line("lock_vtune_v", vtune),
             figure_line("lock_lag_ns", lock["lag"] * 1e9),
             figure_line("lock_wide", int(lock["wide"])),
             figure_line("zero_charge_lag_ns", zero * 1e9),
             figure_line("late_threshold_ns", late_threshold * 1e9),
             # at the window's top, Kvco still the window's highest
             figure_line("ref_spur_top_dbc", spur_dbc(kvco, lock_top["amplitude"], F_REF)),
             figure_line("lock_vtune_top_v", top),
             figure_line("lock_lag_top_ns", lock_top["lag"] * 1e9),
             figure_line("zero_charge_lag_top_ns", zero_top * 1e9),
             figure_line("fold_below_vdd_v", static["fold"]["below_vdd"]),
             figure_line("pair_vds_v", static["fold"]["pair_vds"]),
             figure_line("pair_vds_top_v", static["fold_top"]["pair_vds"]),
             figure_line("dump_offset_top_mv", static["fold_top"]["dump_offset"] * 1e3),
             figure_line("trim_settle_us", trim_settle * 1e6),
             figure_line("trim_step_ua", (trim_after - trim_before) * 1e6),
             figure_line("hold_settle_us", hold_time * 1e6),
             figure_line("vmid_v", vmid),
             figure_line("icp_code", code),
             figure_line("trim_code_top_gain", asked),
             figure_line("icp_unit_ua", unit * 1e6),
             figure_line("icp_ua", icp * 1e6),
             figure_line("pump_mismatch_pct", 100 * (static["dn"] / static["up"] - 1)),
             figure_line("offs_to_dn_pct", 100 * (static["offs"] / static["dn"] - 1)),
             figure_line("vt_low_threshold_v", static["vt_low"]),
             figure_line("vt_high_threshold_v", static["vt_high"]),
             figure_line("window_ramp_gap_mv", static["ramp_gap"] * 1e3),
             figure_line("kvco_max_mhz_per_v", kvco / 1e6),
             figure_line("kvco_min_mhz_per_v", kvco_low / 1e6),
             figure_line("wells_pf", wells * 1e12),
             figure_line("run_minutes", (time.time() - started) / 60),
             figure_line("cpu_minutes", cpu_minutes())]
    if pfd["late_delay"] is not None:
        lines.append(figure_line("late_delay_ns", pfd["late_delay"] * 1e9))
    if pfd["wide_delay"] is not None:
        lines.append(figure_line("wide_delay_ns", pfd["wide_delay"] * 1e9))
    if up_threshold is not None:
        lines += [figure_line("wide_threshold_up_ns", up_threshold * 1e9),
                  figure_line("wide_threshold_dn_ns", dn_threshold * 1e9),
                  figure_line("wide_margin_ns", (min(up_threshold, dn_threshold) - zero - MODULATOR_EXCURSION) * 1e9)]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, OSError, ValueError) as err:
        print(f"pump bench failed: {err}", file=sys.stderr)
        sys.exit(1)
