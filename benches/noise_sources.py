#!/usr/bin/env python3
"""Noise of the pump, the loop filter, the reference input and the modulator at the corner, and the jitter budget."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from lonsac.loop_response import Filter, closed_loop  # noqa: E402
from lonsac.measure import MeasureError, crossings, load_wrdata  # noqa: E402
from lonsac.model_figures import curves_from_params, filter_values, kvco_at, read_params  # noqa: E402
from lonsac.noise_budget import (BAND, Loop, budget, divider_timing, figure_lines, filter_source,  # noqa: E402
                                 gated_psd, pump_source, read_table, reference_source, timing_source,
                                 vco_source)
from lonsac.spice import BenchError, SimulationError, background, run as ngspice, spice_init  # noqa: E402

import vco_noise  # noqa: E402

F_REF = 100e6
# Stated, not measured. A good 100 MHz crystal oscillator, flat from 100 kHz on at the floor of
# -150 dBc/Hz that the jitter budget assumes.
REFERENCE_OFFSETS = (1e3, 10e3, 100e3, 1e6, 10e6, 100e6)
REFERENCE_L = (-130.0, -145.0, -150.0, -150.0, -150.0, -150.0)
# div edge behind the ref edge in the reset run, near the lag of lock, and the reset pulses taken
# for real ones
DIV_LAG = 1.5e-9
RESET_RANGE = (20e-12, 2e-9)
NOISE_SWEEP = "dec 10 1e3 1e9"
MASH_CYCLES = 1 << 18
# Pump states for .noise, the switches on towards vtune in each, with their DC output current in
# Icp. In lock, offs and up start together at the reference edge and mostly overlap, and dn runs
# with up through the PFD's reset. Sources that conduct together cancel their shared bias noise.
PUMP_STATES = {"off": ((), 0), "up_offs": (("up", "offs"), 0), "up_dn": (("up", "dn"), 0), "up": (("up",), 1)}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file")
    return float(os.environ["SIGNOFF_VDD"])


def write_deck(folder, name, title, body, control):
    # ngspice runs .noise only on the Sparse solver, and KLU is its default here
    text = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".option sparse", *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    path = Path(folder) / name
    path.write_text("\n".join(text))
    return path


def noise_lines(output, source, name, vectors="onoise_spectrum"):
    return [f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1", f"wrdata {name} {vectors}", "destroy all"]


def bias_nodesets(vdd):
    return f".nodeset v(vgate)={vdd / 2 + 0.55:.4f} v(xbias.pgp)={vdd - 0.666:.4f} v(xbias.pgc)={vdd - 0.767:.4f}"


# decks

def pump_deck(folder, vdd, code, vtune):
    """Bias and pump at `code` with the output held at `vtune`, and its output current noise in each switch state.

    The output current is read as the voltage of a current-controlled source of 1 V/A, which adds no noise.
    """
    levels = {"up": ("up", "upb"), "dn": ("dn", "dnb"), "offs": ("offs", None)}
    body = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "vhold hold 0 0",
            *(f"vicp{bit} icp{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)),
            *(f"v{on} {on} 0 0" for on, _ in levels.values()),
            *(f"v{off} {off} 0 {vdd}" for _, off in levels.values() if off),
            "xbias en ivco iunit vmid vgate vref vrref pre vdd 0 bias",
            "xtaild ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.3 ps=20.6",
            "cvgate vgate 0 1p", "cvref vref 0 1p", "cvrref vrref 0 1p",
            "xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold vdd iunit vmid cpo vt_low vt_high vdd 0 charge_pump",
            "vsense cpo cpf 0", f"vforce cpf 0 dc {vtune:.4f} ac 1", "hcurrent nout 0 vsense 1",
            "clate vt_low 0 5f", "cwide vt_high 0 5f", bias_nodesets(vdd)]
    control = []
    for state, (switches, _) in PUMP_STATES.items():
        for name, (on, off) in levels.items():
            control.append(f"alter v{on} dc = {vdd if name in switches else 0}")
            if off:
                control.append(f"alter v{off} dc = {0 if name in switches else vdd}")
        control += ["op", f"wrdata pump_op_{state}.dat i(vsense)", "destroy all",
                    *noise_lines("v(nout)", "vforce", f"pump_{state}.dat")]
    return write_deck(folder, "noise_pump.sp", f"pump output current noise at code {code}, vtune {vtune:.3f} V",
                      body, control)


def filter_deck(folder, wells):
    """Filter values from an AC run, then its noise at vtune with the VCO's wells on it."""
    body = ["iin 0 in dc 0 ac 1", "rdc in 0 1t noisy=0", "xlf in vtune 0 loop_filter", "cwells vtune 0 1e-18"]
    control = ["ac dec 5 1e4 1e8", "wrdata filter_ac.dat v(in) v(xlf.zero) v(vtune)", "destroy all",
               f"alter cwells = {wells:.4e}", *noise_lines("v(vtune)", "iin", "filter_noise.dat")]
    return write_deck(folder, "noise_filter.sp", "loop filter resistor noise at vtune", body, control)


def reference_deck(folder, vdd):
    """The PFD's two reference input inverters, each as a copy with its load, its input held at its
    own threshold (a copy's input tied to its output), then the PFD's own ref edges for the slopes."""
    body = [f"vsupply vdd 0 {vdd}",
            "xm1 m1 m1 vdd 0 pfd_inv", "xm2 m2 m2 vdd 0 pfd_inv wn=0.84 wp=1.68",
            "vin1 in1 0 dc 0 ac 1", "xs1 in1 n1 vdd 0 pfd_inv", "xl1 n1 l1 vdd 0 pfd_inv wn=0.84 wp=1.68",
            "* second inverter's load: the phase flip-flop's two clock gates and the offset gate",
            "vin2 in2 0 dc 0 ac 1", "xs2 in2 n2 vdd 0 pfd_inv wn=0.84 wp=1.68",
            "xl2a vdd n2 vdd l2a vdd 0 pfd_nand3 k=3", "xl2b vdd n2 vdd l2b vdd 0 pfd_nand3 k=3",
            "xl2c n2 vdd l2c vdd 0 pfd_nand2",
            ".subckt ref_drive a y vdd vss",
            "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ".ends ref_drive",
            f"vrefs refs 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)", "rref refs refr 1k",
            "xr1 refr refb vdd 0 ref_drive", "xr2 refb ref vdd 0 ref_drive",
            "xpfd ref 0 up upb dn dnb offs late wide vdd 0 pfd", ".ic v(xpfd.qu)=0 v(xpfd.qd)=0",
            "* a second PFD with div 1.5 ns behind ref, for the reset pulse that up and dn share",
            "rref2 refs refr2 1k", "xr3 refr2 refb2 vdd 0 ref_drive", "xr4 refb2 ref2 vdd 0 ref_drive",
            f"vdivs divs 0 pwl(0 0 {1 + DIV_LAG * 1e9:.3f}n 0 {1.05 + DIV_LAG * 1e9:.3f}n {vdd} 7n {vdd} 7.05n 0)",
            "rdiv divs divr 1k", "xd1 divr divb vdd 0 ref_drive", "xd2 divb div vdd 0 ref_drive",
            "xpfr ref2 div rup rupb rdn rdnb roffs rlate rwide vdd 0 pfd", ".ic v(xpfr.qu)=0 v(xpfr.qd)=0"]
    control = ["op", "let level1 = v(m1)", "let level2 = v(m2)", "wrdata reference_op.dat v(m1) v(m2)",
               "alter vin1 dc = $&level1", "alter vin2 dc = $&level2", "destroy all",
               *noise_lines("v(n1)", "vin1", "reference_n1.dat", "inoise_spectrum onoise_spectrum"),
               *noise_lines("v(n2)", "vin2", "reference_n2.dat", "inoise_spectrum onoise_spectrum"),
               "tran 1p 10n", "wrdata reference_edges.dat v(ref) v(xpfd.refn) v(xpfd.refi)",
               "wrdata reference_reset.dat v(rup) v(rdn)"]
    return write_deck(folder, "noise_reference.sp",
                      "reference input inverters: noise at threshold, edge slopes, PFD reset pulse", body, control)


# readers

def read_noise(path, columns=1):
    """.noise spectra as (frequency, [V^2/Hz, ...])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable ({err})") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise MeasureError(f"{path}: expected {2 * columns} columns and a sweep, got {data.shape}")
    values = data[:, 1::2]
    if not np.all(np.isfinite(data)) or np.any(values <= 0):
        raise MeasureError(f"{path}: non-finite or non-positive noise (a device with negative noise?)")
    return data[:, 0], [values[:, k] ** 2 for k in range(columns)]


def pump_noise(folder, duty, icp, f_ref=F_REF):
    """Output current noise of the switched pump up to f_ref / 2, A^2/Hz: what reaches vtune with
    every switch off, plus each state's excess over it through the pulse train of the states.

    An estimate. The states follow each other from the ref edge in the order of `duty`, and their
    excess is taken as one source (the up mirror's gate noise leads), so it adds in amplitude.
    """
    check_pump_states(folder, icp)
    freq, (off,) = read_noise(Path(folder) / "pump_off.dat")
    states = []
    for state, fraction in duty.items():
        state_freq, (on,) = read_noise(Path(folder) / f"pump_{state}.dat")
        if not np.array_equal(state_freq, freq):
            raise MeasureError(f"pump state {state}: another frequency sweep")
        states.append((fraction, np.maximum(on - off, 0)))
    low, excess = gated_psd(freq, states, f_ref)
    return low, np.exp(np.interp(np.log(low), np.log(freq), np.log(off))) + excess


def check_pump_states(folder, icp):
    """Each state's DC output current against the Icp that it should carry."""
    for state, (_, sign) in PUMP_STATES.items():
        path = Path(folder) / f"pump_op_{state}.dat"
        if not path.is_file():
            raise MeasureError(f"{path}: no simulator output")
        current = float(np.loadtxt(path, ndmin=2)[0, 1])
        if not math.isfinite(current) or abs(current - sign * icp) > 0.3 * icp:
            raise MeasureError(f"pump state {state}: {current * 1e6:.1f} uA, not {sign * icp * 1e6:.1f} uA")


def edge_timing(freq, s_in, s_out, slope_in, slope_out, f_ref):
    """Timing PSD (s^2/Hz, single-sided up to f_ref / 2) of the edges through one inverter.

    An estimate. Noise slower than f_ref / 2 moves each edge as the input-referred noise over the
    input's slope. Faster noise, which a DC bias shows at the output past the stage's own pole, is
    sampled once an edge at the output's slope and folds into that band, taken as flat.
    """
    if not (slope_in > 0 and slope_out > 0):
        raise MeasureError(f"edge slopes {slope_in}, {slope_out} V/s must be positive")
    if freq[0] > BAND[0] or freq[-1] < f_ref:
        raise MeasureError(f"noise sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not reach {f_ref:.3g} Hz")
    above = freq > f_ref / 2
    folded = 2 / f_ref * float(np.trapezoid(s_out[above], freq[above])) / slope_out ** 2
    low = np.append(freq[~above], f_ref / 2)
    baseband = np.exp(np.interp(np.log(low), np.log(freq), np.log(s_in)))
    return low, baseband / slope_in ** 2 + folded


def edge_slope(time, value, level, rising):
    """dV/dt at the first crossing of `level` in the given direction."""
    edges = crossings(time, value, level, rising)
    if len(edges) < 1:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    return float(abs(np.interp(edges[0], time, np.gradient(value, time))))


def reset_pulse(time, up, dn, level):
    """Time that up and dn are both on after a div edge that follows a ref edge, each read at `level`."""
    up_on = crossings(time, up, level, rising=True)
    if up_on.size < 1:
        raise MeasureError("up never switches on")
    dn_on = crossings(time, dn, level, rising=True)
    dn_on = dn_on[dn_on > up_on[0]]
    if dn_on.size < 1:
        raise MeasureError("dn never switches on after up")
    up_off = crossings(time, up, level, rising=False)
    dn_off = crossings(time, dn, level, rising=False)
    up_off, dn_off = up_off[up_off > up_on[0]], dn_off[dn_off > dn_on[0]]
    if up_off.size < 1 or dn_off.size < 1:
        raise MeasureError("up or dn stays on")
    if up_off[0] <= dn_on[0]:
        raise MeasureError("up switched off before dn came on")
    width = float(min(up_off[0], dn_off[0]) - dn_on[0])
    if not RESET_RANGE[0] < width < RESET_RANGE[1]:
        raise MeasureError(f"a reset pulse of {width * 1e9:.3f} ns is out of reason")
    return width


def measured_reset(folder, vdd):
    time_, (up, dn) = load_wrdata(Path(folder) / "reference_reset.dat", 2, drop_repeats=True)
    return reset_pulse(time_, up, dn, vdd / 2)


def reference_stage(folder, vdd, f_ref=F_REF):
    """Timing PSD of the PFD's reference input, both inverters, at the slopes of a reference edge."""
    time_, (ref, refn, refi) = load_wrdata(Path(folder) / "reference_edges.dat", 3, drop_repeats=True)
    slopes = [edge_slope(time_, wave, vdd / 2, rising) for wave, rising in ((ref, True), (refn, False), (refi, True))]
    total = 0
    for stage, slope_in, slope_out in (("n1", slopes[0], slopes[1]), ("n2", slopes[1], slopes[2])):
        freq, (s_in, s_out) = read_noise(Path(folder) / f"reference_{stage}.dat", 2)
        low, timing = edge_timing(freq, s_in, s_out, slope_in, slope_out, f_ref)
        total = total + timing
        print(f"reference inverter {stage}: slopes {slope_in * 1e-9:.2f} V/ns in, {slope_out * 1e-9:.2f} V/ns out, "
              f"{math.sqrt(np.trapezoid(timing, low)) * 1e15:.1f} fs rms of edge timing", file=sys.stderr)
    return low, total


def mash_sequence(folder, word, cycles=MASH_CYCLES):
    """Divider moduli from a run of the MASH RTL at `word` under Icarus."""
    folder = Path(folder)
    out = folder / "mash_sequence.txt"
    binary = folder / "mash_sequence.vvp"
    top = "mash111_sequence_tb"
    build = ["iverilog", "-g2012", "-s", top, "-P", f"{top}.NF={word}", "-P", f"{top}.CYCLES={cycles}",
             "-P", f'{top}.OUT="{out}"', "-o", str(binary), str(ROOT / "tb/mash111_sequence_tb.sv"),
             str(ROOT / "rtl/mash111.sv")]
    for command in (build, ["vvp", "-n", str(binary)]):
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed: {done.stderr.strip() or done.stdout.strip()}")
    return read_sequence(out, cycles)


def read_sequence(path, cycles):
    """Moduli 16 + p from the sequence file, each line a p in the divider's range 4 to 12, and the
    modulator's word from the first line."""
    text = Path(path).read_text().splitlines()
    header = text[0].split() if text else []
    if len(header) != 5 or header[:2] != ["#", "n_int"] or header[3] != "frac":
        raise MeasureError(f"{path}: no `# n_int N frac F` line first")
    word = int(header[2]) + int(header[4]) / (1 << 20)
    values = []
    for number, line in enumerate(text[1:], 2):
        if not line.strip().isdigit() or not 4 <= int(line) <= 12:
            raise MeasureError(f"{path}:{number}: not a modulus code 4 to 12: {line!r}")
        values.append(16 + int(line))
    if len(values) != cycles:
        raise MeasureError(f"{path}: {len(values)} cycles of {cycles}")
    return np.array(values, dtype=float), word


def filter_noise(folder):
    freq, (noise,) = read_noise(Path(folder) / "filter_noise.dat")
    return freq, noise


def load_ac(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 9:
        raise MeasureError(f"{path}: expected 9 columns, got {data.shape[1]}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(3)]


# budget at the calibration's lock point

def operating_point(params, band, code, vtune):
    """Kvco and Icp at the calibration's band, code and vtune."""
    if not 0 <= band < len(curves_from_params(params)[1]) or not 1 <= code <= 63:
        raise MeasureError(f"band {band}, code {code} is no lock point")
    grid, curves = curves_from_params(params)
    kvco = kvco_at(grid, curves[band], vtune)
    if not kvco > 0:
        raise MeasureError(f"band {band}: Kvco {kvco:.3g} Hz/V at {vtune:.3f} V is not positive")
    return kvco, code * params["icp_unit_a"]


def pump_duty(params, reset):
    """Each pump state's fraction of the period in lock: up with offs from the ref edge, up and dn
    through the PFD's reset, and up alone for the rest of the lag."""
    period = 1 / params["f_ref"]
    return {"up_offs": params["offs_s"] / period,
            "up": max(params["zero_charge_lag_s"] - params["offs_s"], 0) / period,
            "up_dn": reset / period}


def jitter_budget(folder, vdd, params, word, band, code, vtune, kicks=vco_noise.KICKS):
    """Integrated jitter at the lock point that the calibration picked, every source simulated at
    the corner; returns the budget's result with the operating point under "point"."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "vco").mkdir(exist_ok=True)
    spice_init(folder / "vco")
    kvco, icp = operating_point(params, band, code, vtune)

    with ThreadPoolExecutor(max_workers=4) as pool:
        vco = pool.submit(vco_noise.vco_phase_noise, folder / "vco", vdd, band, vtune, kicks=kicks)
        decks = [pool.submit(ngspice, deck) for deck in (filter_deck(folder, params["wells_f"]),
                                                         pump_deck(folder, vdd, code, vtune),
                                                         reference_deck(folder, vdd))]
        moduli, mash_word = mash_sequence(folder, word)
        for job in decks:
            job.result()
        vco_result = vco.result()

    freq, (v_in, v_zero, v_tune) = load_ac(folder / "filter_ac.dat")
    values = filter_values(freq, v_in, v_zero, v_tune)
    filt = Filter(values["c1_f"], values["r2_ohm"], values["c2_f"], values["r3_ohm"], values["c3_f"], params["wells_f"])
    loop = Loop(filt, icp, kvco, word, params["f_ref"])
    reset = measured_reset(folder, vdd)
    sources = {"vco": vco_source(vco_result["offset_hz"], vco_result["l_dbc"]),
               "pump": pump_source(*pump_noise(folder, pump_duty(params, reset), icp, params["f_ref"])),
               "filter": filter_source(*filter_noise(folder)),
               "reference": reference_source(REFERENCE_OFFSETS, REFERENCE_L),
               "reference_stage": timing_source(*reference_stage(folder, vdd, params["f_ref"])),
               "modulator": timing_source(*divider_timing(moduli, mash_word, params["f_ref"]))}
    result = budget(loop, sources)
    result["point"] = {"word": word, "band": band, "code": code, "vtune_v": vtune, "kvco_mhz_per_v": kvco / 1e6,
                       "icp_ua": icp * 1e6, "bandwidth_mhz": closed_loop(filt, icp, kvco, word).bandwidth / 1e6,
                       "reset_ns": reset * 1e9, "vco_pn_1mhz_dbc": vco_result["figures"]["vco_pn_1mhz_dbc"]}
    save(folder / "jitter_budget.csv", result)
    return result


def point_lines(result):
    return [f"jitter_{name} = {value:.6g}" for name, value in result["point"].items()]


def offset_name(offset):
    for scale, unit in ((1e6, "mhz"), (1e3, "khz"), (1, "hz")):
        if offset >= scale:
            return f"{offset / scale:g}{unit}"
    raise MeasureError(f"offset {offset} Hz")


def reference_lines():
    """The stated reference profile, printed beside the figure."""
    return [f"jitter_reference_{offset_name(offset)}_dbc = {level:g}"
            for offset, level in zip(REFERENCE_OFFSETS, REFERENCE_L)]


def save(path, result):
    """Output phase PSD of each source on the budget's offsets, with the figures as comments."""
    names = list(result["psd"])
    header = [f"{line}" for line in figure_lines(result) + point_lines(result)]
    np.savetxt(path, np.column_stack([result["freq"], *result["psd"].values()]), fmt="%.6e", delimiter=",",
               header="\n".join(header + ["offset_hz," + ",".join(names)]))


def load_saved(path):
    """The result that `save` wrote: offsets, PSDs by source, shares and the total."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no saved budget")
    lines = path.read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    if not comments or not comments[-1].startswith("offset_hz,"):
        raise MeasureError(f"{path}: no column line")
    names = comments[-1].split(",")[1:]
    figures = {}
    for line in comments[:-1]:
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable figure line {line!r}") from None
    try:
        data = np.loadtxt(path, delimiter=",", ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable ({err})") from None
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected {len(names) + 1} finite columns, got {data.shape}")
    shares = {name: figures.get(f"jitter_{name}_ps") for name in names}
    if "jitter_ps" not in figures or None in shares.values():
        raise MeasureError(f"{path}: the figure lines lack the total or a share")
    return {"freq": data[:, 0], "psd": {name: data[:, k + 1] for k, name in enumerate(names)},
            "shares": shares, "jitter_ps": figures["jitter_ps"], "figures": figures}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameters file of the corner (benches/model.py)")
    parser.add_argument("--word", type=float, required=True)
    parser.add_argument("--band", type=int, required=True, help="the calibration's band at the word")
    parser.add_argument("--code", type=int, required=True, help="the calibration's pump code")
    parser.add_argument("--vtune", type=float, required=True, help="the calibration's vtune (V)")
    parser.add_argument("--out", default=".", help="run folder")
    args = parser.parse_args()

    vdd = environment()
    background()
    result = jitter_budget(args.out, vdd, read_params(args.params), args.word, args.band, args.code, args.vtune)
    print("\n".join(figure_lines(result) + point_lines(result) + reference_lines()))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, subprocess.SubprocessError, OSError) as err:
        print(f"noise sources failed: {err}", file=sys.stderr)
        sys.exit(1)
