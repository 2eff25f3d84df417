#!/usr/bin/env python3
"""Loop model bench: block figures at the corner, then the SystemVerilog model with the C bring-up."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from lonsac.loop_response import Filter, closed_loop, highpass, supply_jitter_pp  # noqa: E402
from lonsac.measure import MeasureError, crossings, figure_line, load_wrdata, reaches  # noqa: E402
from lonsac.noise_budget import figure_lines  # noqa: E402
from lonsac.model_figures import (BANDS, band_curves, curves_from_params, cycle_charges,  # noqa: E402
                                  delays_after, edge_error, filter_values, fractional_spur_dbc,
                                  kvco_at, pump_figures, read_params, settle_time, stair_frequencies,
                                  sweep_words, tank_frequency, threshold, warm_up_offset, worst,
                                  write_params)
from lonsac.spice import (BenchError, background, SimulationError, cpu_minutes, load_run, run as ngspice,  # noqa: E402
                          slot, spice_init)
from lonsac.spur import ramp_threshold  # noqa: E402
from lonsac.supply import read_supply_run  # noqa: E402
import noise_sources  # noqa: E402
import vco as vco_bench  # noqa: E402

PARENTS = ["spice/vco.sp", "spice/divider.sp", "spice/lonsac.sp"]
F_REF = 100e6
SPUR_WORD = 24.01
LOOP_WORD = 23.7
# the harness's wait for lock, about 1 ms
NO_LOCK_US = 1e3
CURVE_BANDS = (0, 8, 15)
CURVE_POINTS = 11
# one VCO run: the tank settles in about 5 ns, then 5 ns are counted
POINT_STOP = 12e-9
# divider delay run: the buffer is up by 30 ns at every corner, then at least four div edges
DIVIDER_STOP = 70e-9
DIVIDER_START = 30e-9
RIPPLE_PP = 10e-3
RIPPLE_FREQ = 10e6
# the supply runs' sines (mV), the second inverted
SUPPLY_SINES = (5, -5)
# the supply runs take both ends of the temperature range as well as the corner's own
TEMP_ENDS = (-40.0, 125.0)
PUMP_CODES = (8, 63)
# div edge after the reference edge, per cycle (ns): warm-up, charge sweep and a gap
PUMP_WARM = 3
PUMP_CHARGE = [1.5] * PUMP_WARM + [0.5, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, -0.5, -1.0, -1.5, 1.5]
# The wide window is a timer of poly and MIM, about 2.6 ns of lag at ff and 5.6 ns at ss in the
# pump bench. The sweep runs past both, at the top code only, and a gap cycle reads its last flag.
PUMP_WIDE = [round(3.3 + 0.3 * k, 2) for k in range(14)] + [1.5]
PUMP_LAGS = PUMP_CHARGE + PUMP_WIDE
# worst warm-up cycle's lag error against the settled charge line, a third of the lock test's 0.3 ns
WARM_LIMIT = 0.1e-9
# window comparators: the held output ramps 0.2 V to vdd - 0.2 V and back, each way in this time
WINDOW_RAMP = 2e-6
WINDOW_HOLD = 100e-9
REF_START = 2e-9
# the model's default PFD reset pulse
PFD_RESET = 200e-12
MODEL_SOURCES = ["model/*.sv", "rtl/*.sv"]
# ngspice runs side by side in the block measurement, and the decks its tank points are split into
WORKERS = int(os.environ.get("MODEL_WORKERS", "5"))
# window runs of the start from enable side by side, inside one of the workers
START_WORKERS = 3
POINT_DECKS = 3
# start from enable: the enable edge, the slow run's length and its longest step
START_EDGE = 5e-9
START_STOP = 30e-6
START_STEP = 5e-9
# tank runs from the slow run's state (s after enable)
START_WINDOWS = (1.5e-6, 2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 11e-6, 15e-6, 20e-6)
# nodes on the large capacitors, which hold the start's state
START_NODES = ("vgate", "vref", "vrref", "vmid", "vtune", "cpo", "xlf.zero", "xbias.pgp", "xbias.pgc", "xbias.pt",
               "xcp.dump", "xvco.vrail", "xvco.xcore.tgate", "xvco.xcore.wells",
               *(f"xvco.xcore.gt{tap}" for tap in range(4)),
               *(f"xvco.xcore.g{side}{segment}" for side in "pn" for segment in range(5)))
# each tank run: 5 ns to settle after its kick, then 4 ns counted. An 8 ps step took the varactor
# model's cosh out of range at ff, -40 C, as in the tank points.
START_RUN = 9e-9
START_COUNT = 4e-9
START_TMAX = 4e-12
# one count of 256 reference cycles in the band search; bias nodes settle to 10 mV
COUNT_RESOLUTION = 6.25e6
BIAS_TOLERANCE = 10e-3
# ISF kicks a tank node in the jitter budget's VCO runs
JITTER_KICKS = 20
# corners of the jitter row (signoff/lonsac.limits.toml); the budget runs at these alone
JITTER_CORNERS = ("ss",)


# environment and decks

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file")
    return float(os.environ["SIGNOFF_VDD"])


def subckt_ports(name):
    """Port list of a subcircuit in the corner's netlist or the parents."""
    files = [Path(os.environ["SIGNOFF_NETLIST"])] + [ROOT / parent for parent in PARENTS]
    pattern = re.compile(rf"^\.subckt\s+{name}\s+(.*)$", re.I | re.M)
    for path in files:
        text = path.read_text().replace("\n+", " ")
        found = pattern.search(text)
        if found:
            return [port for port in found.group(1).split() if "=" not in port]
    raise BenchError(f"no subcircuit {name} in the netlist or parents")


def instance(label, cell, nets):
    """An instance line with its nets picked by port name; an unknown port fails."""
    ports = subckt_ports(cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{cell}: ports {unknown} have no net in this bench")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {cell}"


BIAS_NETS = {"en": "en", "ivco": "ivco", "iunit": "iunit", "vmid": "vmid", "vgate": "vgate",
             "vref": "vref", "vrref": "vrref", "pre": "pre", "vdd": "vdd", "vss": "0"}
VCO_NETS = {"vtune": "vtune", "vgate": "vgate", "ibias": "ivco", "vrref": "vrref", "b0": "b0",
            "b1": "b1", "b2": "b2", "b3": "b3", "en": "en", "vref": "vref", "clk_out": "clk_out",
            "div_in": "div_in", "pre": "pre", "vdd": "vdd", "vss": "0"}


def write_deck(folder, name, title, body, control):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    lines += body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    path = Path(folder) / name
    path.write_text("\n".join(lines))
    return path


def bit_sources(prefix, count, value, vdd):
    lines = []
    for bit in range(count):
        level = vdd * ((value >> bit) & 1)
        lines += [f"v{prefix}{bit} {prefix}{bit}s 0 {level}", f"r{prefix}{bit} {prefix}{bit}s {prefix}{bit} 1k"]
    return lines


def alter_bits(prefix, count, value, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * ((value >> bit) & 1)}" for bit in range(count)]


def bias_nodesets(vdd):
    """vgate and the bias mirror gates near their values, as in the VCO bench.

    The bias block feeds them from current sources, so Newton steps from zero can take vgate, and
    the varactor gates on its ladder, far enough out that the varactor model's cosh overflows.
    """
    return f".nodeset v(vgate)={vdd / 2 + 0.55:.4f} v(xbias.pgp)={vdd - 0.666:.4f} v(xbias.pgc)={vdd - 0.767:.4f}"


def divider_lines(cells):
    """The divider on div_in, whole (4 cells) or its first cell alone.

    The buffer drives only the first cell. With p0 low that cell divides by two whatever modin
    reads, so its load on the buffer is the whole divider's: band 15 at 0.5 V read the same tank
    frequency both ways to 0.3 kHz at ss and ff, in 62% of the time. The supply run keeps the
    whole divider: with the first two cells alone, pushing at ss read 7.70 against 3.64 MHz/V.
    """
    if cells == 4:
        return ["xdiv div_in p0 p1 p2 p3 div_clk vdd 0 divider"]
    if cells == 1:
        return ["xcell0 div_in p0 modin1 clk1 div_clk vdd 0 div23_tspc",
                "vmodin1 modin1 0 0",
                "* second cell's clock inverter, 3 um of gate",
                "cclk1 clk1 0 5f"]
    raise BenchError(f"no divider of {cells} cells")


def vco_body(vdd, vtune_line, supply="", modulus_bits=0, divider_cells=4):
    """Bias, VCO with its buffer load and the divider on div_in."""
    body = [f"vsupply vdd 0 dc {vdd} {supply}",
            f"ven ens 0 {vdd}", "ren ens en 1k",
            *bit_sources("b", 4, 8, vdd),
            *vtune_line,
            *bit_sources("p", 4, modulus_bits, vdd),
            instance("xbias", "bias", BIAS_NETS),
            instance("xvco", "vco", VCO_NETS),
            *divider_lines(divider_cells),
            "* ADC clock input and wire, PFD and modulator on div_clk",
            "cload clk_out 0 130f", "cdivclk div_clk 0 60f",
            "* Start-up kick and options as in the VCO bench. An initial condition on the tank",
            "* took the varactor model's cosh out of range at ff, -40 C, and the runs stopped.",
            "ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)",
            "* gmin of 0.1 nS and a 4 ps step keep the varactor model's cosh in range at ff -40 C",
            bias_nodesets(vdd),
            ".option method=trap xmu=0.48 itl1=500 noopiter gminsteps=0 gmin=1e-10"]
    return body


# The tank, not clk_out: at ss the buffer's output is still growing from its start 7 ns in, and
# stays under a threshold taken from its first cycles.
TANK_SAVE = "save v(xvco.outp) v(xvco.outn)"


def curve_grid(vdd):
    return np.linspace(0.35, vdd - 0.35, CURVE_POINTS)


# Tank points under the VCO bench's damped trap at 4 ps. Gear at 3 ps read the tank about 0.3%
# lower, moved the tt lock points up the curves and left a trim at 1.36 MHz; under either method
# one ff point of a run went out of the varactor model's cosh range, which run_points meets by
# running that point again alone.
POINT_METHOD = "option method=trap xmu=0.48 noopiter gminsteps=0 gmin=1e-10"
POINT_STEP = "4p"


def point_runs(vdd, band, level, name):
    return alter_bits("b", 4, band, vdd) + [
        f"alter vtune_src dc = {level:.4f}", f"alter @vtune_src[pwl] = [ 0 {level:.4f} 1 {level:.4f} ]",
        f"tran {POINT_STEP} {POINT_STOP:.3g} 0 {POINT_STEP}", f"wrdata {name} v(xvco.outp) v(xvco.outn)",
        "destroy all"]


def point_complete(path):
    """Whether a tank point's file reaches its stop time (ngspice writes a failed point cut short)."""
    return reaches(path, 2, POINT_STOP)


def run_points(folder, vdd, name, title, body, points, head=(), save=TANK_SAVE):
    """Tank points (band, vtune, file) one after another in one run, each from its own operating point.

    Each point's operating point starts from the one before it, and at ff -40 C one order took a
    Newton step out of the varactor model's cosh range where the same point passes from another
    start. A point cut short is run again alone, under the same method; one that fails alone, or
    a run in which every point fails, fails the bench.
    """
    control = [POINT_METHOD, *head, save]
    for band, level, dat in points:
        control += point_runs(vdd, band, level, dat)
    try:
        ngspice(write_deck(folder, f"{name}.sp", title, body, control))
        return
    except SimulationError:
        failed = [point for point in points if not point_complete(Path(folder) / point[2])]
        if not failed or len(failed) == len(points):
            raise
    for band, level, dat in failed:
        print(f"{name}: {dat} cut short, run again alone", file=sys.stderr)
        ngspice(write_deck(folder, f"{name}_{Path(dat).stem}.sp", f"{title}, one point again", body,
                           [POINT_METHOD, save, *point_runs(vdd, band, level, dat)]))


def curves_jobs(folder, vdd, parts=2, curve_bands=CURVE_BANDS):
    """Every band at vmid, the wells capacitance and the curves of `curve_bands`, in `parts` runs.

    Each point is its own run from the operating point. Stepping vtune inside one run moves the
    varactor gates through their coupling, and they take about a microsecond to return to vgate,
    so a staircase reads a faster, different curve. Returns the runs as (arguments of run_points)
    and the grid.
    """
    vmid = vdd / 2
    stiff = ["vtune_src vts 0 dc {0} ac 1 pwl(0 {0} 1 {0})".format(f"{vmid:.4f}"), "rtune vts vtune 100"]
    wells = ["save i(vtune_src)"]
    # wells at the window ends and vmid, the tank at its operating point
    for tag, level in (("low", 0.35), ("mid", vmid), ("high", vdd - 0.35)):
        wells += [f"alter vtune_src dc = {level:.4f}", f"alter @vtune_src[pwl] = [ 0 {level:.4f} 1 {level:.4f} ]",
                  "ac lin 3 0.5meg 1.5meg",
                  "let wells = -imag(i(vtune_src))/(2*pi*frequency)",
                  "let wells_real = real(wells)", f"wrdata wells_{tag}.dat wells_real", "destroy all"]
    points = [(band, vmid, f"vmid_{band:02d}.dat") for band in range(BANDS)]
    grid = curve_grid(vdd)
    others = [(index, level) for index, level in enumerate(grid) if abs(level - vmid) > 1e-6]
    points += [(band, level, f"curve_{band:02d}_{index:02d}.dat")
               for band in curve_bands for index, level in others]
    body = vco_body(vdd, stiff, divider_cells=1)
    jobs = [(folder, vdd, f"model_points_{part}", f"model bench: tank frequencies, part {part + 1} of {parts}",
             body, points[part::parts], wells if part == 0 else ())
            for part in range(parts)]
    return jobs, grid


def point_frequency(path):
    """Frequency from the tank's zero crossings over the last 5 ns of a point run."""
    time_, (outp, outn) = load_wrdata(path, 2, drop_repeats=True)
    return stair_frequencies(time_, outp - outn, 0.0, [(POINT_STOP - 5e-9, POINT_STOP)])[0]


def divider_deck(folder, vdd):
    """Band 8 at vmid with the whole divider on div_in, for the divider's delay; vtune on the filter."""
    vmid = vdd / 2
    held = [f"vhold vhs 0 {vmid:.4f}", "rhold vhs vcp 1g", "xlf vcp vtune 0 loop_filter"]
    body = vco_body(vdd, held)
    body.append(f".ic v(vcp)={vmid:.4f} v(vtune)={vmid:.4f} v(xlf.zero)={vmid:.4f}")
    saved = "v(clk_out) v(div_in) v(div_clk) v(xvco.outp) v(xvco.outn)"
    control = [f"save {saved}", f"tran 4p {DIVIDER_STOP:.3g} 0 4p",
               "let tank = v(xvco.outp) - v(xvco.outn)",
               "wrdata divider.dat v(clk_out) tank v(div_in) v(div_clk)"]
    return write_deck(folder, "model_divider.sp", "model bench: divider delay behind the buffer", body, control)


def supply_temperatures():
    """Both ends of the range and the corner's own temperature, in C."""
    corner = os.environ.get("SIGNOFF_TEMP")
    if corner is None:
        raise BenchError("not set: SIGNOFF_TEMP")
    return sorted(set(TEMP_ENDS) | {float(corner)})


def supply_tag(temp):
    return f"t{temp:g}".replace("-", "m")


def supply_decks(folder, temps):
    """The VCO bench's own supply runs (benches/vco.sp), two decks a temperature, each temperature in
    its own folder."""
    text = vco_bench.DECK.read_text()
    decks = []
    for temp in temps:
        sub = Path(folder) / f"supply_{supply_tag(temp)}"
        sub.mkdir(parents=True, exist_ok=True)
        spice_init(sub)
        for sine in SUPPLY_SINES:
            deck = sub / f"vco_supply_{'rising' if sine > 0 else 'falling'}.sp"
            deck.write_text(vco_bench.part_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                (), False, (sine,), temp=temp))
            decks.append(deck)
    return decks


def pump_deck(folder, vdd):
    """PFD, pump and bias with the pump output held at vmid; lags swept cycle by cycle.

    The lowest code runs the charge sweep alone; the top code goes on through the wide sweep and
    three cycles with the reference held off, which give the leak. Returns the three decks.
    """
    period = 1 / F_REF
    ref_pwl, div_pwl = ["0", "0"], ["0", "0"]
    for cycle, lag in enumerate(PUMP_LAGS):
        rise = REF_START + cycle * period
        ref_pwl += [f"{rise:.5e}", "0", f"{rise + 50e-12:.5e}", f"{vdd}",
                    f"{rise + period / 2:.5e}", f"{vdd}", f"{rise + period / 2 + 50e-12:.5e}", "0"]
        edge = rise + lag * 1e-9
        div_pwl += [f"{edge:.5e}", "0", f"{edge + 50e-12:.5e}", f"{vdd}",
                    f"{edge + 3e-9:.5e}", f"{vdd}", f"{edge + 3e-9 + 50e-12:.5e}", "0"]
    stop = REF_START + (len(PUMP_LAGS) + 3) * period
    charge_stop = REF_START + len(PUMP_CHARGE) * period
    vmid = vdd / 2
    body = [f"vsupply vdd 0 {vdd}", f"ven ens 0 {vdd}", "ren ens en 1k",
            ".subckt model_inv a y vdd vss",
            "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ".ends model_inv",
            f"vrefs refs 0 pwl({' '.join(ref_pwl)})", "rref refs refr 1k",
            "xr1 refr refn vdd 0 model_inv", "xr2 refn ref vdd 0 model_inv",
            f"vdivs divs 0 pwl({' '.join(div_pwl)})", "rdiv divs divr 1k",
            "xd1 divr divn vdd 0 model_inv", "xd2 divn div vdd 0 model_inv",
            *bit_sources("icp", 6, 0, vdd),
            "vholds holds 0 0", "rhold holds hold 1k",
            instance("xbias", "bias", BIAS_NETS),
            "* VCO tail diode on ivco, rail reference and vgate lightly loaded",
            "xtaild ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.3 ps=20.6",
            "cvgate vgate 0 1p", "cvref vref 0 1p", "cvrref vrref 0 1p",
            "xpfd ref div up upb dn dnb offs late wide vdd 0 pfd",
            "* Phase flip-flops start clear, as in lock. Left to the operating point, the div one",
            "* came up set at ff and every cycle read a whole period of dn.",
            ".ic v(xpfd.qu)=0 v(xpfd.qd)=0",
            "xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold 0 iunit vmid cpo vt_low vt_high vdd 0 charge_pump",
            "vsense cpo cpf 0", f"vforce cpf 0 dc {vmid:.4f} pwl(0 {vmid:.4f} 1 {vmid:.4f})",
            "clate late 0 5f", "cwide wide 0 5f", "cvtl vt_low 0 5f", "cvth vt_high 0 5f",
            bias_nodesets(vdd),
            "* Gear, not trap: the kit's 50 ohm body resistors ring undamped under trap after each",
            "* clock edge and stopped the run (timestep too small). There is no oscillator here.",
            ".option method=gear"]
    # three decks side by side, each from its own operating point: the hold currents and the
    # lowest code's charge sweep, the top code's sweeps and leak, the window comparators
    control = ["op", "print v(vmid)", "wrdata pump_vmid.dat v(vmid)", "destroy all", f"alter vholds dc = {vdd}"]
    for tag, shift in (("minus", -0.05), ("plus", 0.05)):
        control += [f"alter vforce dc = {vmid + shift:.4f}", "op", f"wrdata hold_{tag}.dat i(vsense)",
                    "destroy all"]
    control += ["alter vholds dc = 0", f"alter vforce dc = {vmid:.4f}"]
    controls = {"model_pump.sp": control, "model_pump_top.sp": []}
    for name, code in zip(controls, PUMP_CODES):
        end = stop if code == PUMP_CODES[-1] else charge_stop
        controls[name] += ["save i(vsense) v(late) v(wide)", *alter_bits("icp", 6, code, vdd),
                           f"tran 10p {end:.4e} 0 20p", f"wrdata pump_{code:02d}.dat i(vsense) v(late) v(wide)",
                           "destroy all"]

    # Window comparators on a slow ramp of the held output, the clocks stopped, at the top code.
    # Under the kit's settings a DC sweep needed gmin and then source stepping at every point at
    # ff, because the bias block's operating point does not converge from its neighbour's, and did
    # not end in 10 minutes. A transient ramp carries each point on from the last.
    low, high = 0.2, vdd - 0.2
    ramp = [0, low, WINDOW_HOLD, low, WINDOW_HOLD + WINDOW_RAMP, high, 2 * WINDOW_HOLD + WINDOW_RAMP, high,
            2 * (WINDOW_HOLD + WINDOW_RAMP), low]
    controls["model_pump_window.sp"] = [
        *alter_bits("icp", 6, PUMP_CODES[-1], vdd), "alter @vrefs[pwl] = [ 0 0 1 0 ]",
        "alter @vdivs[pwl] = [ 0 0 1 0 ]",
        "alter @vforce[pwl] = [ " + " ".join(f"{value:.6g}" for value in ramp) + " ]",
        "save v(cpf) v(vt_low) v(vt_high)", f"tran 1n {ramp[-2]:.4e} 0 5n",
        "wrdata pump_window.dat v(cpf) v(vt_low) v(vt_high)", "destroy all"]
    titles = {"model_pump.sp": "hold and lowest code's charge", "model_pump_top.sp": "top code's charge and leak",
              "model_pump_window.sp": "window comparators"}
    decks = [write_deck(folder, name, f"model bench: PFD and pump, {titles[name]}", body, control)
             for name, control in controls.items()]
    return decks, stop


PUMP_NETS = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "offs": "offs", "hold": "hold", "locked": "0",
             "iunit": "iunit", "vmid": "vmid", "vtune": "cpo", "vt_low": "vt_low", "vt_high": "vt_high",
             "vdd": "vdd", "vss": "0", **{f"icp{bit}": f"icp{bit}" for bit in range(6)}}


def start_body(vdd, enable, divider_cells):
    """Bias, pump on hold, loop filter and VCO in band 8, with the divider's first cell or none.

    Without the divider the buffer is off too. With the tank at rest its chain and the divider's
    first cell free-run from their self-biased inputs, which sets the step of the slow run and
    bears on none of its slow nodes.
    """
    vco_nets = VCO_NETS if divider_cells else {**VCO_NETS, "en": "0"}
    static = [f"v{name} {name}s 0 {level}" for name, level in
              (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd), ("offs", 0), ("hold", vdd))]
    static += [f"r{name} {name}s {name} 1k" for name in ("up", "upb", "dn", "dnb", "offs", "hold")]
    return [f"vsupply vdd 0 dc {vdd}", f"ven ens 0 {enable}", "ren ens en 1k",
            *bit_sources("b", 4, 8, vdd),
            *bit_sources("icp", 6, 0, vdd),
            *bit_sources("p", 1, 0, vdd),
            *static,
            instance("xbias", "bias", BIAS_NETS),
            instance("xcp", "charge_pump", PUMP_NETS),
            "xlf cpo vtune 0 loop_filter",
            instance("xvco", "vco", vco_nets),
            *(divider_lines(divider_cells) + ["cdivclk div_clk 0 60f"] if divider_cells else []),
            "cload clk_out 0 130f",
            "cvtl vt_low 0 5f", "cvth vt_high 0 5f"]


def start_deck(folder, vdd):
    """The slow run from enable: backward Euler with long steps, so the tank stays at rest."""
    body = start_body(vdd, f"dc 0 pwl(0 0 {START_EDGE:.4g} 0 {START_EDGE + 100e-12:.4g} {vdd})", 0)
    body.append(".option method=gear maxord=1 itl1=500 gmin=1e-10")
    control = [f"tran 2n {START_STOP:.4g} 0 {START_STEP:.4g}", "set filetype=binary", "write start.raw all"]
    return write_deck(folder, "model_start.sp", "model bench: bias and VCO from enable", body, control)


def start_state(table, at):
    """The slow run's large-capacitor nodes at time `at`, as .ic lines.

    The operating point then puts every other node where these put it. Forcing every net instead
    left resistive nodes to jump when the forcing let go, and the run at 1.5 us at ss stopped there.
    """
    time_ = table["time"]
    if not time_[0] <= at <= time_[-1]:
        raise MeasureError(f"the slow run does not reach {at * 1e6:.2f} us")
    lines = []
    for node in START_NODES:
        if f"v({node})" not in table:
            raise MeasureError(f"the slow run has no node {node}")
        lines.append(f".ic v({node})={np.interp(at, time_, table[f'v({node})']):.6f}")
    return lines


def start_window_deck(folder, vdd, name, state):
    """A short tank run from the slow run's state at one time, or from the settled state."""
    body = start_body(vdd, f"dc {vdd}", 1)
    body += ["ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)",
             *(state or [bias_nodesets(vdd)]),
             ".option method=trap xmu=0.48 itl1=500 noopiter gminsteps=0 gmin=1e-10"]
    saved = "v(xvco.outp) v(xvco.outn) v(vgate) v(vrref)"
    control = [f"save {saved}", f"tran {START_TMAX:.3g} {START_RUN:.3g} 0 {START_TMAX:.3g}",
               f"wrdata {name}.dat {saved}"]
    return write_deck(folder, f"model_{name}.sp", "model bench: VCO tank from the start's state", body, control)


def start_window(path):
    """Tank frequency over a window run's last nanoseconds, with vgate and vrref at its start."""
    time_, (outp, outn, gate, rail) = load_wrdata(path, 4, drop_repeats=True)
    return tank_frequency(time_, outp - outn, START_RUN - START_COUNT, START_RUN), gate[0], rail[0]


def start_figures(folder):
    """vco_start_us from the tank runs, and the settling of vgate and vrref, from the start runs."""
    folder = Path(folder)
    slow = load_run(folder / "start.raw", START_STOP)
    settled, gate_final, rail_final = start_window(folder / "start_settled.dat")
    if settled <= 0:
        raise MeasureError("the VCO does not oscillate from its settled operating point")
    freqs = [start_window(folder / f"start_{index:02d}.dat")[0] for index in range(len(START_WINDOWS))]
    for at, freq in zip(START_WINDOWS, freqs):
        print(f"start: {at * 1e6:.1f} us after enable, band 8 at {freq / 1e9:.4f} GHz "
              f"({(freq - settled) / 1e6:+.1f} MHz)", file=sys.stderr)
    start_us = settle_time(np.array(START_WINDOWS) * 1e6, freqs, settled, COUNT_RESOLUTION)
    after = (slow["time"] - START_EDGE) * 1e6
    figures = {"vco_start_us": start_us,
               "vgate_settle_us": settle_time(after, slow["v(vgate)"], gate_final, BIAS_TOLERANCE),
               "vrref_settle_us": settle_time(after, slow["v(vrref)"], rail_final, BIAS_TOLERANCE),
               "start_settled_ghz": settled / 1e9}
    return start_us, figures


def start_runs(folder, vdd, workers=START_WORKERS):
    """The slow run from enable, then the tank settled and at each window time, side by side."""
    ngspice(start_deck(folder, vdd))
    table = load_run(Path(folder) / "start.raw", START_STOP)
    decks = [start_window_deck(folder, vdd, "start_settled", None)]
    decks += [start_window_deck(folder, vdd, f"start_{index:02d}", start_state(table, START_EDGE + at))
              for index, at in enumerate(START_WINDOWS)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job in [pool.submit(ngspice, deck) for deck in decks]:
            job.result()


def filter_deck(folder):
    body = ["iin 0 in dc 0 ac 1", "rdc in 0 1t", "xlf in vtune 0 loop_filter"]
    control = ["ac dec 5 1e4 1e8", "wrdata filter.dat v(in) v(xlf.zero) v(vtune)"]
    return write_deck(folder, "model_filter.sp", "model bench: loop filter values from its AC response",
                      body, control)


def load_ac(path, columns):
    """Complex columns of an ngspice wrdata file of an AC run: frequency and the values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns:
        raise MeasureError(f"{path}: expected {3 * columns} columns, got {data.shape[1]}")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


# measurement

def measure_blocks(run_folder, workers=WORKERS, supply_temps=None, near_lock=False, curve_bands=CURVE_BANDS):
    """Block figures at the corner into the model's parameters; writes model_params.txt there.

    The supply runs are at `supply_temps` (C), or at the corner's own temperature alone.
    With `near_lock` there are neither supply nor start runs, for a loop that starts near lock on
    a quiet supply: pushing and the start time then play no part, so they are set to zero. A
    near-lock caller may also take no curve bands, and then gets flat curves on the vmid
    frequencies, to put its own band's measured curve in.
    """
    if not curve_bands and not near_lock:
        raise BenchError("the model needs measured tuning curves")
    vdd = environment()
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    if near_lock:
        supply_temps = []
    elif supply_temps is None:
        supply_temps = [float(os.environ.get("SIGNOFF_TEMP", "nan"))]
    if not near_lock and (not supply_temps or not all(math.isfinite(temp) for temp in supply_temps)):
        raise BenchError(f"supply runs need temperatures, not {supply_temps}")

    # longest first: the start runs, the 134 ns supply runs, the pump run, then the tank points
    jobs_points, grid = curves_jobs(folder, vdd, POINT_DECKS, curve_bands)
    decks_supply = supply_decks(folder, supply_temps)
    deck_divider = divider_deck(folder, vdd)
    decks_pump, pump_stop = pump_deck(folder, vdd)
    deck_filter = filter_deck(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [] if near_lock else [pool.submit(start_runs, folder, vdd)]
        jobs += [pool.submit(ngspice, deck) for deck in (*decks_supply, *decks_pump)]
        jobs += [pool.submit(run_points, *job) for job in jobs_points]
        jobs += [pool.submit(ngspice, deck) for deck in (deck_divider, deck_filter)]
        for job in jobs:
            job.result()
    return analyse_blocks(folder, vdd, grid, supply_temps, near_lock, curve_bands)


def analyse_blocks(folder, vdd, grid, supply_temps, near_lock=False, curve_bands=CURVE_BANDS):
    """Parameters from the block runs' files in `folder`."""
    params = {"vdd": vdd, "f_ref": F_REF}
    figures = {}
    vmid = vdd / 2

    # tuning curves
    vmid_freqs = [point_frequency(folder / f"vmid_{band:02d}.dat") for band in range(BANDS)]
    measured = {}
    for band in curve_bands:
        measured[band] = np.array([vmid_freqs[band] if abs(level - vmid) < 1e-6 else
                                   point_frequency(folder / f"curve_{band:02d}_{index:02d}.dat")
                                   for index, level in enumerate(grid)])
    if measured:
        curves = band_curves(vmid_freqs, grid, measured, vmid)
    else:
        # flat on the vmid frequencies, for a near-lock caller that measures its own band
        curves = np.repeat(np.array(vmid_freqs)[:, None], len(grid), axis=1)
    params["vco_points"] = len(grid)
    for index, level in enumerate(grid):
        params[f"vco_vt_{index}"] = float(level)
    for band in range(BANDS):
        for index in range(len(grid)):
            params[f"vco_f_{band}_{index}"] = float(curves[band, index])
    slopes = [np.diff(measured[band]) / np.diff(grid) for band in measured]
    if slopes:
        figures["kvco_min_mhz_per_v"] = min(float(s.min()) for s in slopes) / 1e6
        figures["kvco_max_mhz_per_v"] = max(float(s.max()) for s in slopes) / 1e6

    # wells
    wells = {}
    for tag in ("low", "mid", "high"):
        freq, (value,) = load_ac_real(folder / f"wells_{tag}.dat")
        wells[tag] = float(np.median(value))
    if not all(0 < value < 10e-12 for value in wells.values()):
        raise MeasureError(f"wells capacitance out of reason: {wells}")
    params["wells_f"] = wells["mid"]
    figures["wells_min_pf"] = min(wells.values()) * 1e12
    figures["wells_max_pf"] = max(wells.values()) * 1e12

    # filter
    freq, (v_in, v_zero, v_tune) = load_ac(folder / "filter.dat", 3)
    params.update(filter_values(freq, v_in, v_zero, v_tune))

    # supply sine at each temperature, by the VCO bench's deck and method; the corner's own
    # temperature gives the model's pushing
    corner = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    params["supply_runs"] = len(supply_temps)
    for index, temp in enumerate(supply_temps):
        run = read_supply_run(folder / f"supply_{supply_tag(temp)}")
        params[f"supply_temp_{index}"] = temp
        params[f"pushing_hz_per_v_{index}"] = run["pushing_hz_per_v"]
        params[f"buffer_s_per_v_{index}"] = run["buffer_s_per_v"]
        figures[f"supply_drift_khz_{supply_tag(temp)}"] = run["drift_hz"] / 1e3
        figures[f"supply_tone_khz_{supply_tag(temp)}"] = run["tone_hz"] / 1e3
        if temp == corner:
            params["pushing_hz_per_v"] = run["pushing_hz_per_v"]
            params["buffer_s_per_v"] = run["buffer_s_per_v"]
    if near_lock:
        params["pushing_hz_per_v"] = params["buffer_s_per_v"] = 0.0
        params["near_lock"] = 1
    if "pushing_hz_per_v" not in params:
        raise MeasureError(f"no supply run at the corner's own temperature, {corner} C")

    # divider delay behind the buffer
    time_, (clock, tank, div_in, div_clk) = load_wrdata(folder / "divider.dat", 4, drop_repeats=True)
    tank_edges = crossings(time_, tank, 0.0)
    tank_edges = tank_edges[tank_edges > DIVIDER_START]
    _, f_vco = edge_error(tank_edges)
    settled = time_ > DIVIDER_START
    in_level = 0.5 * (div_in[settled].max() + div_in[settled].min())
    in_edges = crossings(time_, div_in, in_level)
    out_edges = crossings(time_, div_clk, vdd / 2)
    out_edges = out_edges[out_edges > DIVIDER_START]
    _, div_delay = delays_after(out_edges, in_edges)
    params["div_delay_s"] = float(np.median(div_delay))
    figures["f_divider_run_ghz"] = f_vco / 1e9

    # pump
    _, (level_vmid,) = load_wrdata_op(folder / "pump_vmid.dat")
    params["vmid_v"] = level_vmid
    time_, (ramp, low_flag, high_flag) = load_wrdata(folder / "pump_window.dat", 3, drop_repeats=True)
    params["vt_low_v"], low_gap = ramp_threshold(time_, ramp, low_flag, vdd / 2, rising=False)
    params["vt_high_v"], high_gap = ramp_threshold(time_, ramp, high_flag, vdd / 2, rising=True)
    figures["window_ramp_gap_mv"] = 1e3 * max(low_gap, high_gap)
    _, (minus,) = load_wrdata_op(folder / "hold_minus.dat")
    _, (plus,) = load_wrdata_op(folder / "hold_plus.dat")
    # i(vsense) flows from the pump into the held node, so hold draws it back from vmid
    params["hold_r_ohm"] = 0.1 / abs(minus - plus)
    period = 1 / F_REF
    ref_edges = REF_START + period * np.arange(len(PUMP_LAGS))
    lags = np.array(PUMP_LAGS) * 1e-9
    charged = len(PUMP_CHARGE)
    ups, warm = {}, {}
    for code in PUMP_CODES:
        time_, (current, late, wide) = load_wrdata(folder / f"pump_{code:02d}.dat", 3)
        charges = cycle_charges(time_, current, ref_edges[:charged] - 2e-9, period)
        pump = pump_figures(lags[PUMP_WARM:charged], charges[PUMP_WARM:charged])
        ups[code] = pump
        warm[code] = warm_up_offset(lags[:PUMP_WARM], charges[:PUMP_WARM], pump)
        print(f"pump code {code}: warm-up cycles {' '.join(f'{q * 1e15:.1f}' for q in charges[:PUMP_WARM])} fC, "
              f"settled {pump['up_a'] * (lags[0] - pump['balance_s']) * 1e15:.1f} fC at {lags[0] * 1e9:.2f} ns, "
              f"{warm[code] * 1e9:+.3f} ns of lag", file=sys.stderr)
        if code == PUMP_CODES[-1]:
            late_flags = np.interp(ref_edges + 8e-9, time_, late) > vdd / 2
            early = np.arange(len(lags)) >= PUMP_WARM
            early &= (np.arange(len(lags)) < charged) & (lags < 3e-9)
            figures["late_threshold_ns"] = threshold(lags[early], late_flags[early]) * 1e9
            # An up pulse past the window shows at the next cycle's sample, so the flag of cycle
            # k is read in cycle k + 1.
            wide_flags = np.interp(ref_edges[1:] + 8e-9, time_, wide) > vdd / 2
            swept = (np.arange(len(lags) - 1) >= PUMP_WARM) & (lags[:-1] > 0)
            wide_lags, wide_flags = lags[:-1][swept], wide_flags[swept]
            if not wide_flags.any():
                raise MeasureError(f"wide never set up to a lag of {wide_lags.max() * 1e9:.2f} ns")
            window = threshold(wide_lags, wide_flags)
            figures["wide_threshold_ns"] = window * 1e9
            # The model times its pulse from the first edge to the end of its reset, so its window
            # is the lag threshold plus its reset pulse.
            params["wide_threshold_s"] = window + PFD_RESET
            print(f"wide sets beyond {window * 1e9:.2f} ns of lag (swept to {wide_lags.max() * 1e9:.2f} ns)",
                  file=sys.stderr)
            quiet = time_ > ref_edges[-1] + period + 5e-9
            # the model's leak is drawn out of the filter
            params["pump_leak_a"] = -float(np.trapezoid(current[quiet], time_[quiet])
                                           / (time_[quiet][-1] - time_[quiet][0]))
    # Judged at the top code: at code 8 a femtocoulomb is already 25 ps, and a detector started in
    # the wrong state shows at every code.
    top_code = PUMP_CODES[-1]
    figures["pump_warm_error_ns"] = warm[top_code] * 1e9
    if abs(warm[top_code]) > WARM_LIMIT:
        raise MeasureError(f"pump warm-up cycles at code {top_code} carry charge {warm[top_code] * 1e9:+.3f} ns "
                           f"of lag from the settled sweep (limit {WARM_LIMIT * 1e9:.2f} ns)")
    codes = np.array(PUMP_CODES, dtype=float)
    up = np.array([ups[code]["up_a"] for code in PUMP_CODES])
    params["icp_unit_a"] = float((codes * up).sum() / (codes * codes).sum())
    figures["icp_linearity_pct"] = float(100 * np.max(np.abs(up / (codes * params["icp_unit_a"]) - 1)))
    top = ups[PUMP_CODES[-1]]
    params["pump_mismatch"] = top["mismatch"]
    # The model's pump balances at (1 + mismatch) offs + mismatch reset, its PFD reset
    # overlapping both sources, so offs_s is set for the measured balance.
    params["zero_charge_lag_s"] = top["balance_s"]
    params["offs_s"] = (top["balance_s"] - top["mismatch"] * PFD_RESET) / (1 + top["mismatch"])
    figures["offset_width_ns"] = top["offset_s"] * 1e9
    figures["pump_mismatch_pct"] = 100 * max(abs(ups[code]["mismatch"]) for code in PUMP_CODES)

    # start from enable
    if near_lock:
        params["vco_start_us"] = 0.0
    else:
        params["vco_start_us"], start = start_figures(folder)
        figures.update(start)

    write_params(folder / "model_params.txt", params, params_comments(params))
    (folder / "model_blocks.txt").write_text(
        "".join(f"{name} {value:.6g}\n" for name, value in figures.items()))
    return params


def params_comments(params):
    lines = [f"Lonsac loop model parameters, {os.environ.get('SIGNOFF_CORNER', 'corner')} "
             f"({os.environ.get('SIGNOFF_PROCESS', '')}, {params['vdd']} V, {os.environ.get('SIGNOFF_TEMP', '')} C)",
             "written by benches/model.py from its block simulations",
             "tuning curves: all 16 bands at vmid, bands 0, 8 and 15 on the grid; the other bands",
             "take their vmid frequency plus the curve shape interpolated in band index"]
    if "trim_target_cycles" in params:
        lines.append("trim_target_cycles: the register's reset value, which the bring-up leaves in place")
    return lines


def load_ac_real(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 1:
        raise MeasureError(f"{path}: unreadable")
    return data[:, 0], [data[:, -1]]


def load_wrdata_op(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 1 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: unreadable")
    return None, [float(data[0, 1])]


# linear loop

def loop_filter(params, wells=None):
    return Filter(params["c1_f"], params["r2_ohm"], params["c2_f"], params["r3_ohm"], params["c3_f"],
                  params["wells_f"] if wells is None else wells)


def loop_figures(params, band, code, vtune, word):
    """Closed-loop response at a trimmed code and lock point."""
    grid, curves = curves_from_params(params)
    kvco = kvco_at(grid, curves[band], vtune)
    if kvco <= 0:
        raise MeasureError(f"band {band}: Kvco {kvco:.3g} Hz/V at {vtune:.3f} V is not positive")
    icp = code * params["icp_unit_a"]
    response = closed_loop(loop_filter(params), icp, kvco, word)
    share = highpass(loop_filter(params), icp, kvco, word, RIPPLE_FREQ)
    # a near-lock calibration has no supply runs and judges no supply jitter
    points = [] if params.get("near_lock") else supply_points(params)
    jitters = {temp: supply_jitter_pp(pushing, buffer, RIPPLE_PP, RIPPLE_FREQ, word * params["f_ref"], share)
               for temp, pushing, buffer in points}
    return {"kvco": kvco, "icp": icp, "bandwidth": response.bandwidth, "peaking_db": response.peaking_db,
            "phase_margin": response.phase_margin_deg, "supply_jitter": max(jitters.values(), default=math.nan),
            "supply_jitters": jitters}


def supply_points(params):
    """(temperature, pushing in Hz/V, buffer delay in s/V) of each supply run."""
    count = int(params.get("supply_runs", 0))
    if count < 1:
        raise MeasureError("the parameters hold no supply run")
    return [(params[f"supply_temp_{index}"], params[f"pushing_hz_per_v_{index}"], params[f"buffer_s_per_v_{index}"])
            for index in range(count)]


# model under Verilator

def build_model(folder):
    """Verilate the loop model with the C bring-up and the harness into folder/obj."""
    sources = sorted({str(path) for pattern in MODEL_SOURCES for path in ROOT.glob(pattern)})
    if not any(path.endswith("lonsac_model.sv") for path in sources):
        raise BenchError("there is no model/lonsac_model.sv to build")
    obj = Path(folder) / "obj"
    command = ["verilator", "--cc", "--exe", "--build", "--timing", "-j", "2", "-Wno-fatal",
               "--top-module", "lonsac_model", "-Mdir", str(obj), "-CFLAGS", f"-O1 -I{ROOT / 'sw'}",
               *sources, str(ROOT / "sw/harness.cpp"), str(ROOT / "sw/lonsac_bringup.c")]
    log = Path(folder) / "verilator.log"
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    binary = obj / "Vlonsac_model"
    if code != 0 or not binary.is_file():
        raise BenchError(f"the model did not build; see {log}")
    return binary


def parse_result(text):
    result = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2:
            try:
                result[parts[0]] = float(parts[1]) if not parts[1].startswith("0x") else int(parts[1], 16)
            except ValueError:
                continue
    needed = ("result", "band", "icp", "lock_time_us", "vtune_v", "trim_target")
    missing = [name for name in needed if name not in result]
    if missing:
        raise BenchError(f"the harness printed no {', '.join(missing)}")
    return result


def bring_up(binary, params_path, word, folder, lag_cycles=0):
    """One bring-up at a word, the trim target left at its reset value; the harness's figures."""
    tag = f"{word:.4f}".replace(".", "p")
    command = [str(binary), f"+params={params_path}", f"+word={word}"]
    if lag_cycles:
        command += [f"+lag_file={Path(folder) / f'lags_{tag}.txt'}", f"+lag_cycles={lag_cycles}"]
    with slot():
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (Path(folder) / f"bringup_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model run at {word} failed (exit {done.returncode})")
    return parse_result(done.stdout)


def search_band(params, word, folder=None, binary=None):
    """Band that the model's band search picks at `word`.

    The search counts with vtune held at vmid, so only the bands' vmid frequencies bear on it,
    whatever the rest of the bring-up then does; a search that finds no band (error 1) fails.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "model_search"
    folder.mkdir(parents=True, exist_ok=True)
    result = bring_up(binary or build_model(folder), params_file(params, folder), word, folder)
    if result["result"] == 1:
        raise BenchError(f"the band search at {word} found no band")
    return int(result["band"])


def calibrate(params, word, folder=None, binary=None):
    """Band, pump code and vtune that the model's calibration picks at `word`, and the bandwidth there.

    `params` is a parameters dict or the path of a parameters file. The model is built in `folder`
    (a scratch folder when none is given) unless a `binary` from build_model is given.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "model_calibrate"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = params_file(params, folder)
    binary = binary or build_model(folder)
    result = bring_up(binary, params_path, word, folder)
    if result["result"] != 0:
        raise BenchError(f"calibration at {word} ended with code {int(result['result'])}")
    band, code, vtune = int(result["band"]), int(result["icp"]), float(result["vtune_v"])
    figures = loop_figures(read_params(params_path), band, code, vtune, word)
    return band, code, vtune, figures["bandwidth"]


def params_file(params, folder):
    if isinstance(params, (str, Path)):
        return Path(params).resolve()
    path = Path(folder) / "model_params.txt"
    write_params(path, params)
    return path.resolve()


def step_run(params, band, code, vtune0, lag0, word=LOOP_WORD, cycles=400, folder=None, vin0=None, vzero0=None,
             binary=None):
    """The model's step mode: lag (s), vtune (V) and the VCO's phase at the div edge (cycles) per
    reference cycle, as an array of rows that start with the cycle.

    The logic stays in a fixed state with the given band and code, the filter starts at vtune0 (the
    pump node at vin0 and C2 at vzero0 where given) one reference period before the first reference
    edge, the first div edge comes lag0 after that edge, and the MASH runs from its preset. The
    parameters are read at run time, so a `binary` from build_model serves every step run.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "model_step"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = params_file(params, folder)
    binary = binary or build_model(folder)
    command = [str(binary), f"+params={params_path}", "+mode=step", f"+band={band}", f"+icp={code}",
               f"+vtune0={vtune0}", f"+lag0_s={lag0}", f"+nf={word}", f"+cycles={cycles}"]
    command += [f"+{name}={value}" for name, value in (("vin0", vin0), ("vzero0", vzero0)) if value is not None]
    with slot():
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / "step.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model's step run failed (exit {done.returncode})")
    rows = []
    for line in done.stdout.splitlines():
        parts = line.split()
        if len(parts) == 4:
            try:
                rows.append([float(part) for part in parts])
            except ValueError:
                continue
    if len(rows) < cycles // 2:
        raise BenchError(f"the step run printed {len(rows)} cycles of {cycles}")
    return np.array(rows)


def main():
    background()
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = measure_blocks(folder, supply_temps=supply_temperatures())
    params_path = (folder / "model_params.txt").resolve()
    binary = build_model(folder)

    words = sorted(set(sweep_words(params)) | {LOOP_WORD, SPUR_WORD})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {word: pool.submit(bring_up, binary, params_path, word, folder,
                                  lag_cycles=4096 if word == SPUR_WORD else 0) for word in words}
        runs = {word: job.result() for word, job in jobs.items()}
    params["trim_target_cycles"] = runs[LOOP_WORD]["trim_target"]
    write_params(params_path, params, params_comments(params))

    errors = sum(1 for result in runs.values() if result["result"] != 0)
    locked = {word: result for word, result in runs.items() if result["result"] == 0
              and result["lock_time_us"] >= 0}
    lock_times = {f"{word}": result["lock_time_us"] if word in locked else NO_LOCK_US
                  for word, result in runs.items()}
    lines = [figure_line("words_run", len(words))]
    bandwidths, jitters, peaks, codes = {}, {}, {}, {}
    temp_jitters = {temp: {} for temp, _, _ in supply_points(params)}
    for word, result in runs.items():
        if word not in locked:
            print(f"word {word}: band {int(result['band'])} code {int(result['icp'])} "
                  f"error {int(result['result'])}", file=sys.stderr)
            continue
        loop = loop_figures(params, int(result["band"]), int(result["icp"]), result["vtune_v"], word)
        bandwidths[f"{word}"] = loop["bandwidth"]
        peaks[f"{word}"] = loop["peaking_db"]
        jitters[f"{word}"] = loop["supply_jitter"]
        for temp, jitter in loop["supply_jitters"].items():
            temp_jitters[temp][f"{word}"] = jitter
        codes[f"{word}"] = result["icp"]
        print(f"word {word}: band {int(result['band'])} code {int(result['icp'])} vtune {result['vtune_v']:.3f} V "
              f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V bandwidth {loop['bandwidth'] / 1e6:.3f} MHz "
              f"peaking {loop['peaking_db']:.2f} dB supply {loop['supply_jitter'] * 1e12:.2f} ps "
              f"lock {result['lock_time_us']:.2f} us", file=sys.stderr)

    # each row's worst word beside it
    def judged(name, values, pick, scale=1.0):
        word, value = worst(values, pick)
        lines.append(figure_line(name, value * scale))
        lines.append(figure_line(f"{name}_word", float(word)))

    slowest, lock_time = worst(lock_times, max)
    lines.append(figure_line("lock_time_us", min(lock_time, NO_LOCK_US)))
    lines.append(figure_line("lock_time_us_word", float(slowest)))
    lines.append(figure_line("bringup_errors", errors))
    # These figures stand for the whole range, so a word that did not lock leaves them out. A
    # parked loop reads code 0, whichever end the trim stopped at.
    if len(locked) == len(words):
        judged("trim_code_min", codes, min)
        judged("trim_code_max", codes, max)
        judged("bandwidth_min_mhz", bandwidths, min, 1e-6)
        judged("bandwidth_max_mhz", bandwidths, max, 1e-6)
        judged("peaking_db", peaks, max)
        judged("supply_jitter_ps", jitters, max, 1e12)
        for temp, values in temp_jitters.items():
            judged(f"supply_jitter_ps_{supply_tag(temp)}", values, max, 1e12)
    spur_tag = f"{SPUR_WORD:.4f}".replace(".", "p")
    lag_path = folder / f"lags_{spur_tag}.txt"
    if SPUR_WORD in locked and lag_path.is_file():
        table = np.loadtxt(lag_path, ndmin=2)
        spur, _ = fractional_spur_dbc(table[:, 1], table[:, 2] + 16, SPUR_WORD, SPUR_WORD * F_REF, F_REF)
        lines.append(figure_line("frac_spur_dbc", spur))
    lines.append(figure_line("icp_unit_ua", params["icp_unit_a"] * 1e6))
    lines.append(figure_line("zero_charge_lag_ns", params["zero_charge_lag_s"] * 1e9))
    lines.append(figure_line("trim_target_cycles", params["trim_target_cycles"]))
    lines.append(figure_line("pushing_mhz_per_v", params["pushing_hz_per_v"] / 1e6))
    lines.append(figure_line("buffer_ps_per_v", params["buffer_s_per_v"] * 1e12))
    for temp, pushing, buffer in supply_points(params):
        lines.append(figure_line(f"pushing_mhz_per_v_{supply_tag(temp)}", pushing / 1e6))
        lines.append(figure_line(f"buffer_ps_per_v_{supply_tag(temp)}", buffer * 1e12))
    lines.append(figure_line("wells_pf", params["wells_f"] * 1e12))
    for line in (folder / "model_blocks.txt").read_text().splitlines():
        name, value = line.split()
        lines.append(figure_line(name, float(value)))
    print("\n".join(lines), flush=True)

    # random jitter at the loop word's own lock point
    # A word that does not lock is a figure of the bring-up rows, not a failed run, so the bench
    # goes on and jitter_ps stays unprinted, which the row reads as not measured.
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in JITTER_CORNERS:
        print(f"# jitter: the budget runs at {', '.join(JITTER_CORNERS)}, the jitter row's corner, not at {corner}")
    elif LOOP_WORD in locked:
        result = runs[LOOP_WORD]
        before = cpu_minutes()
        budget = noise_sources.jitter_budget(folder / "jitter", params["vdd"], params, LOOP_WORD, int(result["band"]),
                                             int(result["icp"]), float(result["vtune_v"]), kicks=JITTER_KICKS)
        print("# jitter: estimate from device-noise sensitivities at the calibration's lock point",
              "# jitter: VCO term from the schematic core and bank, the drawn cells not being in this configuration",
              "# jitter: reference term from a stated 100 MHz source profile, not a measurement", sep="\n")
        print("\n".join(figure_lines(budget) + noise_sources.point_lines(budget) + noise_sources.reference_lines()))
        print(figure_line("jitter_cpu_minutes", cpu_minutes() - before))
    else:
        print(f"# jitter: word {LOOP_WORD} did not lock, so there is no lock point and no jitter_ps")
    print(figure_line("run_minutes", (time.time() - started) / 60))
    print(figure_line("cpu_minutes", cpu_minutes()))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, subprocess.SubprocessError, OSError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
