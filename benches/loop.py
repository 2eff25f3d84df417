#!/usr/bin/env python3
"""Loop bench: behavioural settling run, then ten cycles with every block on transistors."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from lonsac.lock import (cycle_check, cycle_report, cycles_verdict, integrated_phase,  # noqa: E402
                         lock_report, phase_tie, preset_lag_shift, reference_cycles, rest_between,
                         signed_drift, step_error_pct, step_overlay, tie_rms)
from lonsac.measure import MeasureError, crossings, figure_line  # noqa: E402
from lonsac.model_figures import curves_from_params, delays_after, vtune_for  # noqa: E402
from lonsac.spice import (LOOP_NICE, SLOT_RANK, BenchError, SimulationError, background, bench_environment,  # noqa: E402
                          cpu_minutes, load_run, run as ngspice, spice_init)

WORD = model_bench.LOOP_WORD
F_REF = 100e6
PERIOD = 1 / F_REF
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# settling run
SETTLE_TIME = 1.5e-6
TIE_WINDOW = 2e-6
SETTLE_STOP = SETTLE_TIME + TIE_WINDOW
# the settling run's copy to SETTLE_TIME must follow the run itself this closely
HELD_AGREEMENT = 1e-3
START_OFFSET = 1.3e-9
FIRST_COUNT = 40
STEP_CYCLES = 100
# the clearing pulse on both PFD inputs is over by then
KICK_END = 3e-9
# d_osc follows the tuning curve, so its integrated phase over a division cycle is a whole count
PHASE_COUNT_TOLERANCE = 0.02

# ten-cycle runs
PREROLL = 30e-9
PREROLL_STOP = 46e-9
OFFSET = 0.3e-9
# model step pairs tried for the rest lag
REST_TRIES = 4
CYCLES = 10
FALL_SHIFT = 1.3e-12
# ngspice runs side by side; LOOP_THREADS lowers it on a shared machine
THREADS = int(os.environ.get("LOOP_THREADS", "4"))
# the band search's provisional slope, the design's Kvco; only the band is read from that run
PROVISIONAL_KVCO = 50e6
# measured curves before a calibration that keeps changing band fails
BAND_TRIES = 3


def note(text, started):
    print(f"[{(time.time() - started) / 60:5.1f} min] {text}", file=sys.stderr, flush=True)


def static_inputs(vdd, band, code, locked):
    return [f"ven ens 0 {vdd}", "ren ens en 1k",
            *model_bench.bit_sources("b", 4, band, vdd),
            *model_bench.bit_sources("icp", 6, code, vdd),
            "vholds holds 0 0", "rhold holds hold 1k",
            f"vlockeds lockeds 0 {vdd if locked else 0}", "rlocked lockeds locked 1k"]


def reference_pwl(vdd, first, count, kick=1e-9, edge=30e-12):
    """Reference source, inverted by the kit driver: one kick pulse, then `count` rising edges from `first`."""
    points = [(0.0, vdd), (kick, vdd), (kick + edge, 0.0), (kick + 1e-9, 0.0), (kick + 1e-9 + edge, vdd)]
    for cycle in range(count):
        rise = first + cycle * PERIOD
        # Falling edge 1.3 ps past the half period. Exactly at it, both ten-cycle runs at ss put
        # a time point 2.6e-21 s short of this breakpoint and Newton failed on the step left.
        fall = rise + PERIOD / 2 + FALL_SHIFT
        points += [(rise, vdd), (rise + edge, 0.0), (fall, 0.0), (fall + edge, vdd)]
    return "pwl(" + " ".join(f"{at:.5e} {level:.4g}" for at, level in points) + ")"


def front_end(vdd, band, code, first, count, enable, wells=None, locked=False):
    """Reference, bias, PFD, pump and filter; the PFD's div input is div_clk through a kit gate.

    The gate passes div_clk while `enable` is high. Both PFD inputs get one pulse together at
    1 ns, which clears whatever state the operating point left in its flip-flops. `locked` is the
    control logic's flag at the pump: low while the loop acquires after the trim, high at lock.
    """
    lines = [f"vsupply vdd 0 {vdd}", f"vbench vbench 0 {vdd}",
             f"vrefsrc refsrc 0 {reference_pwl(vdd, first, count)}", "rrefsrc refsrc refdrv 50",
             "xrefinv refdrv 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2",
             "* div_clk and enable, or the clearing pulse, on the bench supply",
             f"vkicksrc kicksrc 0 pwl(0 0 1n 0 1.03n {vdd} 2n {vdd} 2.03n 0)", "rkick kicksrc kick 1k",
             f"xdivgate div_clk {enable} kick 0 0 vbench vbench pfd_div sky130_fd_sc_hd__a21o_1",
             *static_inputs(vdd, band, code, locked),
             model_bench.instance("xbias", "bias", model_bench.BIAS_NETS),
             "xpfd ref_clk pfd_div up upb dn dnb offs late wide vdd 0 pfd",
             "xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid vcp vt_low vt_high vdd 0 charge_pump",
             "xlf vcp vtune 0 loop_filter",
             "clate late 0 5f", "cwide wide 0 5f", "cvtl vt_low 0 5f", "cvth vt_high 0 5f"]
    if wells is not None:
        lines.append(f"cwells vtune 0 {wells:.4e}")
    return lines


def write_deck(folder, name, title, body, control):
    return model_bench.write_deck(folder, name, title, [f".include {STD_CELLS}", *body], control)


# block runs and calibration

def with_shape(params, grid, shape):
    """Parameters whose 16 curves are each band's vmid frequency plus one curve's offsets from its own."""
    _, curves = curves_from_params(params)
    shape = np.asarray(shape, dtype=float)
    if shape.shape != np.shape(grid) or not np.all(np.isfinite(shape)):
        raise MeasureError("the curve does not match the grid")
    vmid = params["vdd"] / 2
    offsets = shape - np.interp(vmid, grid, shape)
    out = dict(params)
    for band in range(len(curves)):
        centre = float(np.interp(vmid, grid, curves[band]))
        for index in range(len(grid)):
            out[f"vco_f_{band}_{index}"] = centre + float(offsets[index])
    return out


def blocks_and_calibration(folder, vdd):
    """Block runs near lock, band search, the band's curve, then the calibration on that curve.

    The band search counts at vmid, so the blocks measure every band there and no other curve; the
    search runs on a provisional slope, and the band it picks is measured on the whole grid. The
    calibration then runs on that curve, and a band it changes to is measured in turn.
    """
    params = model_bench.measure_blocks(folder / "blocks", workers=THREADS, near_lock=True, curve_bands=())
    build = folder / "model_build"
    build.mkdir(exist_ok=True)
    model = model_bench.build_model(build)
    grid, _ = curves_from_params(params)
    band = model_bench.search_band(with_shape(params, grid, PROVISIONAL_KVCO * grid), WORD, folder, model)
    for _ in range(BAND_TRIES):
        curve = band_curve(band, folder, vdd, grid)
        params = with_shape(params, grid, curve)
        for index in range(len(grid)):
            params[f"vco_f_{band}_{index}"] = float(curve[index])
        found, code, vtune, bandwidth = model_bench.calibrate(params, WORD, folder, model)
        if found == band:
            return params, band, code, vtune, bandwidth, grid, curve, model
        band = found
    raise BenchError(f"the calibration moved band over {BAND_TRIES} measured curves")


def band_curve(band, folder, vdd, grid):
    """A band's tuning curve on the model's grid, every point measured, vmid too, so that it comes from one kind of run."""
    vmid = vdd / 2
    stiff = [f"vtune_src vts 0 dc {vmid:.4f} pwl(0 {vmid:.4f} 1 {vmid:.4f})", "rtune vts vtune 100"]
    points = list(enumerate(grid))
    body = model_bench.vco_body(vdd, stiff, divider_cells=1)
    jobs = [(folder, vdd, f"band{band:02d}_{part}", f"loop bench: band {band} tuning curve", body,
             [(band, level, f"band{band:02d}_{index:02d}.dat") for index, level in points[part::THREADS]])
            for part in range(THREADS)]
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        for job in [pool.submit(model_bench.run_points, *job) for job in jobs]:
            job.result()
    curve = np.array([model_bench.point_frequency(folder / f"band{band:02d}_{index:02d}.dat") for index, _ in points])
    if np.any(np.diff(curve) <= 0):
        raise MeasureError(f"band {band}: the tuning curve does not rise over the window")
    return curve


# settling run

def cosim_divider(folder):
    out = folder / "settle_divider.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash_divider_cosim",
                    "-P", f"mash_divider_cosim.NF={WORD}", "-P", f"mash_divider_cosim.FIRST={FIRST_COUNT}",
                    "-o", str(out), str(ROOT / "rtl/mash111.sv"), str(ROOT / "benches/mash_divider_cosim.sv")],
                   check=True)
    return out


def settle_deck(folder, vdd, band, code, vtune, params, grid, curve, stop, held_at, name="settle"):
    """Transistor bias, PFD, pump and filter; d_osc on the band's curve, counter and MASH in d_cosim.

    The run pauses at `held_at`, writes its copy so far ({name}_held.raw) and then a mark
    ({name}_held.done), and goes on to `stop`.
    """
    f_start = float(np.interp(vtune, grid, curve))
    delay = params["div_delay_s"]
    # d_osc's first rising edge comes half a period after the start
    first_div = (FIRST_COUNT - 0.5) / f_start + delay
    first_ref = first_div - params["zero_charge_lag_s"] - START_OFFSET
    if first_ref < 4e-9:
        raise BenchError(f"the first div edge at {first_div * 1e9:.2f} ns leaves no room for the reference")
    count = int((stop - first_ref) / PERIOD) + 2
    vvp = cosim_divider(folder)
    cntl = " ".join(f"{level:.5f}" for level in grid)
    freq = " ".join(f"{value:.6e}" for value in curve)
    body = [*front_end(vdd, band, code, first_ref, count, "vbench", params["wells_f"]),
            "* oscillator on the band's measured curve, divider and MASH behind it",
            "aosc vtune osc vco_osc",
            f".model vco_osc d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0"
            " rise_delay=1e-12 fall_delay=1e-12)",
            "adiv [osc] [div_d] div_vlog",
            f".model div_vlog d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay - 25e-12:.4e}",
            "adivdac [div_d] [div_clk] div_dac",
            f".model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
            f".ic v(vcp)={vtune:.4f} v(xlf.zero)={vtune:.4f} v(vtune)={vtune:.4f}"]
    saved = "v(ref_clk) v(div_clk) v(pfd_div) v(vtune) v(vcp) v(xlf.zero) v(wide) v(late)"
    # A 200 ps longest step saved a third of the time points at ss, but at ff a step rejected after
    # the co-simulated divider had moved on stopped the run (time reversal in Icarus's shim).
    control = [f"save {saved}", f"stop when time > {held_at:.4e}", f"tran 20p {stop:.4e} 0 50p",
               "set filetype=binary", f"write {name}_held.raw {saved}", f"shell touch {name}_held.done",
               "delete all", "resume", f"write {name}.raw {saved}"]
    return write_deck(folder, f"{name}.sp", f"loop bench settling run, band {band}, code {code}", body, control)


def held_copy(folder, job, name="settle", poll=5.0):
    """Waits for the settling run's mark and returns its copy to the pause; a run that ends first fails."""
    mark = Path(folder) / f"{name}_held.done"
    while not mark.is_file():
        if job.done():
            job.result()
            raise SimulationError(f"{name}.sp ended without its copy to the pause")
        time.sleep(poll)
    return load_run(Path(folder) / f"{name}_held.raw", SETTLE_TIME)


def settled_values(table, vdd, cycles):
    """Filter nodes 1 ns before each of the last `cycles` reference edges, averaged."""
    t = table["time"]
    edges = crossings(t, table["v(ref_clk)"], vdd / 2)[-cycles - 1:-1] - 1e-9
    return {name: float(np.interp(edges, t, table[f"v({name})"]).mean()) for name in ("vcp", "xlf.zero", "vtune")}


def settle_analysis(table, vdd, zero_lag):
    """Lock report, cycles and gate delay of a settling run, at the PFD's inputs after the kick."""
    keep = table["time"] > KICK_END
    t = table["time"][keep]
    ref, div = table["v(ref_clk)"][keep], table["v(pfd_div)"][keep]
    report = lock_report(t, ref, div, table["v(wide)"][keep], table["v(vtune)"][keep], vdd, zero_lag)
    ref_edges, counts, lags = reference_cycles(t, ref, div, vdd)
    _, gate = delays_after(crossings(t, div, vdd / 2), crossings(t, table["v(div_clk)"][keep], vdd / 2))
    return {"table": table, "keep": keep, "t": t, "div": div, "report": report, "ref_edges": ref_edges,
            "counts": counts, "lags": lags, "gate_delay": float(np.median(gate))}


def start_apart(short, whole):
    """Largest vtune difference between a run and its copy over the copy's time."""
    inside = whole["time"] <= short["time"][-1]
    return float(np.max(np.abs(whole["v(vtune)"][inside]
                               - np.interp(whole["time"][inside], short["time"], short["v(vtune)"]))))


# ten-cycle runs

def cycles_vvp(folder):
    out = folder / "cycles_mash.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash_run_cosim", "-P", f"mash_run_cosim.NF={WORD}",
                    "-o", str(out), str(ROOT / "rtl/mash111.sv"), str(ROOT / "benches/mash_run_cosim.sv")],
                   check=True)
    include = folder / "mash_run_io.inc"
    include.write_text((ROOT / "benches/mash_run_io.inc").read_text().replace("@VVP@", str(out)))
    return include


def cycles_deck(folder, name, vdd, band, code, start, held, release, first_ref, stop, mash):
    """Every block on transistors. Until `release` the filter nodes are held, the PFD sees no div
    edges and the MASH keeps its preset, so the tank and divider reach a regular cycle.

    The divider cells have no reset, so the operating point decides where the first div edge falls,
    and a millivolt elsewhere in the circuit moves it by nanoseconds. Every run therefore starts
    from the same `start` values, and the holds move to the settling run's `held` values at 20 ns,
    once the divider runs regularly.
    """
    count = max(int((stop - first_ref) / PERIOD) + 1, 0)
    # The ten-cycle runs start at lock, where the logic has raised locked and the pump's gate
    # lines run through their filters.
    body = [*front_end(vdd, band, code, first_ref, count, "run", locked=True),
            model_bench.instance("xvco", "vco", model_bench.VCO_NETS),
            "xdiv div_in p0 p1 p2 p3 div_clk vdd 0 divider",
            f".include {mash}",
            "xmash div_clk run p0 p1 p2 p3 vdd 0 mash_run_io",
            "* released while div_clk is low, so the gate passes no part of a div pulse",
            f"vrunsrc runsrc 0 pwl(0 0 {release:.5e} 0 {release + 20e-12:.5e} {vdd})", "rrun runsrc run 1k",
            "* filter held until the release",
            *[line for tag, node in (("cp", "vcp"), ("zero", "xlf.zero"), ("vt", "vtune"))
              for line in (f"vheld{tag} held{tag} 0 pwl(0 {start[node]:.5f} 20n {start[node]:.5f} 25n {held[node]:.5f})",
                           f"sheld{tag} held{tag} {node} held 0 held_switch")],
            f"bheld held 0 v = {vdd} - v(run)",
            ".model held_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12",
            "* ADC clock input and wire",
            "cload clk_out 0 100f",
            f".ic v(vcp)={start['vcp']:.5f} v(xlf.zero)={start['xlf.zero']:.5f} v(vtune)={start['vtune']:.5f}",
            "* tank started by a current pulse: an initial condition on it takes the varactor model's",
            "* cosh out of range at ff, -40 C",
            "ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)",
            "* operating point, method and step as the tank points that fit the band's curve, so",
            "* the transistor tank runs at the frequency the curve gives",
            model_bench.bias_nodesets(vdd),
            ".option " + model_bench.POINT_METHOD.split(" ", 1)[1]]
    saved = ("v(ref_clk) v(div_clk) v(pfd_div) v(clk_out) v(vtune) v(wide) v(late) v(p0) v(p1) v(p2) v(p3)"
             " i(vsupply)")
    step = model_bench.POINT_STEP
    control = [f"save {saved}", f"tran {step} {stop:.4e} 0 {step}", "set filetype=binary", f"write {name}.raw {saved}"]
    return write_deck(folder, f"{name}.sp", f"loop bench ten-cycle run {name}", body, control)


def placement(table, vdd, lag):
    """Release time, the div_clk edge that the ten-cycle runs aim the reference at, and the
    reference driver's delay from the kick pulse."""
    t = table["time"]
    kick = crossings(t, table["v(ref_clk)"], vdd / 2)
    if not len(kick) or not 1e-9 < kick[0] < 1.5e-9:
        raise BenchError("the pre-roll shows no reference kick pulse")
    driver = float(kick[0] - 1.015e-9)
    rises = crossings(t, table["v(div_clk)"], vdd / 2)
    falls = crossings(t, table["v(div_clk)"], vdd / 2, rising=False)
    for edge in rises[rises > PREROLL]:
        release = edge - lag - OFFSET - 1e-9
        before = falls[falls < edge]
        if len(before) and release > before[-1] + 0.2e-9 and edge < t[-1] - 1e-9:
            return edge, release, driver
    raise BenchError("the pre-roll shows no div edge to aim the reference at")


def cycles_table(folder, name, stop):
    return load_run(folder / f"{name}.raw", stop)


def main():
    background(LOOP_NICE)
    # ranked ahead in the pool, since this bench's runs follow one another
    os.environ[SLOT_RANK] = "0"
    started = time.time()
    folder, vdd = bench_environment()
    folder = folder.resolve()
    os.chdir(folder)
    # one thread an ngspice run: the option must be read before the circuit is parsed
    spice_init(".")

    params, band, code, vtune, bandwidth, grid, curve, model = blocks_and_calibration(folder, vdd)
    note(f"calibration: band {band}, code {code}, vtune {vtune:.3f} V, {bandwidth / 1e6:.2f} MHz", started)
    zero_lag = params["zero_charge_lag_s"]
    f_out = WORD * F_REF

    # settling run, and beside it the pre-roll that places the ten-cycle runs' reference
    # The pre-roll holds vtune where the band's curve meets the word, which is where the settling
    # run's oscillator settles, so its div edges are those of the later runs to a few picoseconds.
    mash = cycles_vvp(folder)
    aim = dict.fromkeys(("vcp", "xlf.zero", "vtune"), vtune_for(grid, curve, f_out))
    never = 1.0
    # The ten-cycle runs start from the filter nodes held over the last cycles before SETTLE_TIME.
    # The settling run writes its copy to there and goes on, so they run beside the rest of the
    # settling run, whose error window they do not need.
    (folder / "settle_held.done").unlink(missing_ok=True)
    decks = [settle_deck(folder, vdd, band, code, vtune, params, grid, curve, SETTLE_STOP, SETTLE_TIME),
             cycles_deck(folder, "preroll", vdd, band, code, aim, aim, never, never, PREROLL_STOP, mash)]
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        whole, preroll = [pool.submit(ngspice, deck) for deck in decks]
        short = settle_analysis(held_copy(folder, whole), vdd, zero_lag)
        held = settled_values(short["table"], vdd, short["report"].cycles)
        settled_lag = short["report"].lag_mean_ns * 1e-9
        gate_delay = short["gate_delay"]
        note(f"settling run to {SETTLE_TIME * 1e6:.1f} us: locked {short['report'].locked}, "
             f"lag {short['report'].lag_mean_ns:.3f} ns", started)

        # the model from the same start: the settling run's filter nodes a reference period before
        # its first regular cycle
        regular = np.flatnonzero(short["counts"] == 1)
        if not regular.size:
            raise MeasureError("settling run: no reference cycle with one div edge")
        first = int(regular[0])
        first_ref = float(short["ref_edges"][first])
        start_at = max(first_ref - PERIOD, KICK_END)
        nodes = {name: float(np.interp(start_at, short["table"]["time"], short["table"][f"v({name})"]))
                 for name in ("vcp", "xlf.zero", "vtune")}
        model_settle = model_bench.step_run(params, band, code, nodes["vtune"], float(short["lags"][first]), WORD,
                                            cycles=int(np.ceil((SETTLE_STOP - first_ref) / PERIOD)) + 2,
                                            folder=folder / "step_settle", vin0=nodes["vcp"],
                                            vzero0=nodes["xlf.zero"], binary=model)

        # The ten-cycle runs' modulator starts from its preset, whose division sequence the model's
        # step run (the same RTL modulator, started the same way) gives. Moving the settled lag by
        # the sequence's mean lag left the rest about 0.1 ns high at tt and ss, because the loop
        # already answers the sequence's first cycles, so the model places the rest between two
        # step runs from the held filter nodes, one each side of that first estimate.
        preset_counts = np.round(np.diff(model_settle[:, 3])).astype(int)
        mean_rest = settled_lag + preset_lag_shift(preset_counts, WORD, F_REF)
        # A pair that drifts one way has the rest further that way, so it moves by its own width
        # until the two close on it. A modulator whose preset sequence starts with extra whole
        # divisions once put the rest 0.65 ns under the mean estimate.
        drifts, centre = {}, mean_rest
        for _ in range(REST_TRIES):
            for name, lag0 in (("low", centre - OFFSET), ("high", centre + OFFSET)):
                rows = model_bench.step_run(params, band, code, held["vtune"], lag0, WORD, cycles=CYCLES + 2,
                                            folder=folder / f"rest_{name}", vin0=held["vcp"],
                                            vzero0=held["xlf.zero"], binary=model)
                rest_counts = np.round(np.diff(rows[:CYCLES, 3])).astype(int)
                drifts[name] = (float(rows[0, 1]), signed_drift(rows[:CYCLES, 1], rest_counts, WORD, F_REF))
            low_drift, high_drift = drifts["low"][1], drifts["high"][1]
            if low_drift > 0 > high_drift:
                break
            centre += 2 * OFFSET if low_drift > 0 else -2 * OFFSET
        rest_lag = rest_between(*drifts["low"], *drifts["high"])
        note(f"rest lag {rest_lag * 1e9:.3f} ns from the model, {mean_rest * 1e9:.3f} ns from the mean", started)

        # the two offsets side by side, each aimed at the PFD's div input
        preroll.result()
        edge, release, driver = placement(cycles_table(folder, "preroll", PREROLL_STOP), vdd, rest_lag - gate_delay)
        targets = {"minus": rest_lag - OFFSET, "plus": rest_lag + OFFSET}
        stop = edge + gate_delay - rest_lag + (CYCLES - 1) * PERIOD + 6e-9
        decks = [cycles_deck(folder, name, vdd, band, code, aim, held, release, edge + gate_delay - target - driver,
                             stop, mash)
                 for name, target in targets.items()]
        for job in [pool.submit(ngspice, deck) for deck in decks]:
            job.result()
        whole.result()

    settle = load_run(folder / "settle.raw", SETTLE_STOP)
    full = settle_analysis(settle, vdd, zero_lag)
    report, t, div, ref_edges, counts, lags, keep = (full[key] for key in
                                                     ("report", "t", "div", "ref_edges", "counts", "lags", "keep"))
    # the short run is the whole run's start: same vtune and the same first regular cycle
    apart = start_apart(short["table"], settle)
    if apart > HELD_AGREEMENT or abs(float(ref_edges[first]) - first_ref) > 1e-12:
        raise MeasureError(f"the settling run and its copy to {SETTLE_TIME * 1e6:.1f} us part: vtune "
                           f"{apart * 1e3:.2f} mV apart")
    note(f"settling run: locked {report.locked}, lag {report.lag_mean_ns:.3f} ns", started)
    _, run_lags, model_lags, _ = step_overlay(ref_edges, counts, lags, model_settle)
    compare = min(STEP_CYCLES, len(run_lags))

    runs, checks = {}, {}
    for name, target in targets.items():
        result = cycle_report(cycles_table(folder, name, stop), vdd, edge + gate_delay - target, CYCLES,
                              lag_div="v(pfd_div)")
        runs[name] = result
        # a run that missed a div edge has no division to take out, and is not met already
        if result.bad_cycles == 0:
            if not np.array_equal(result.vco_counts, preset_counts[:len(result.vco_counts)]):
                raise MeasureError(f"ten-cycle run {name}: divisions {result.vco_counts.tolist()} are not the "
                                   "modulator's from its preset")
            checks[name] = cycle_check(result.lags, result.vco_counts, WORD, F_REF, target, rest_lag,
                                       result.vtune_end, held["vtune"])
    note("ten-cycle runs done", started)
    if len(checks) == len(runs):
        cycles_met, worst_start_ns, least_correction_ns, late_differs = cycles_verdict(list(runs.values()),
                                                                                      list(checks.values()))
    else:
        cycles_met = 0
    locked = int(report.locked and cycles_met)

    errors = {"settle": step_error_pct(run_lags[:compare], model_lags[:compare], settled_lag)}
    for name, result in runs.items():
        steps = model_bench.step_run(params, band, code, held["vtune"], float(result.lags[0]), WORD,
                                     cycles=CYCLES + 2, folder=folder / f"step_{name}",
                                     vin0=held["vcp"], vzero0=held["xlf.zero"], binary=model)
        errors[name] = step_error_pct(result.lags, steps[:, 1], settled_lag)

    # modulator time-interval error of the noiseless settling run and model, from the VCO's
    # integrated phase at each div edge over the last TIE_WINDOW
    window_start = t[-1] - TIE_WINDOW
    div_edges = crossings(t, div, vdd / 2)
    window = div_edges[div_edges >= window_start]
    phase = integrated_phase(t, settle["v(vtune)"][keep], grid, curve, window)
    # every division cycle must hold a whole number of the oscillator's cycles
    fraction = float(np.max(np.abs(np.diff(phase) - np.round(np.diff(phase)))))
    if fraction > PHASE_COUNT_TOLERANCE:
        raise MeasureError(f"settling run: the integrated phase counts {fraction:.3f} cycles off a whole "
                           "division; it does not follow the oscillator")
    tie_settle = tie_rms(phase_tie(window, phase, f_out), F_REF)
    # the model's reference edge of its cycle 1 stands at the run's first regular one
    model_times = model_settle[:, 0] * PERIOD + model_settle[:, 1] + float(ref_edges[first]) - PERIOD
    inside = model_times >= window_start
    if model_times[-1] < t[-1] - PERIOD:
        raise MeasureError("the model's step run ends before the settling run's window does")
    tie_model = tie_rms(phase_tie(model_times[inside], model_settle[inside, 3], f_out), F_REF)
    in_window = np.flatnonzero((ref_edges >= window_start) & np.isfinite(lags))
    if len(in_window) < 2 * report.cycles:
        raise MeasureError("the settling run's window holds too few cycles")
    drift = lags[in_window[-report.cycles:]].mean() - lags[in_window[:report.cycles]].mean()

    for name, result in runs.items():
        print(f"{name}: late " + " ".join(str(int(flag)) for flag in result.late)
              + "  lag ns " + " ".join(f"{lag * 1e9:.3f}" for lag in result.lags)
              + "  VCO counts " + " ".join(str(int(count)) for count in result.vco_counts), file=sys.stderr)
    lines = [figure_line("locked", locked),
             figure_line("power_mw", runs["plus"].power_mw),
             figure_line("step_error_pct", max(errors.values())),
             figure_line("band", band),
             figure_line("icp_code", code),
             figure_line("model_bandwidth_mhz", bandwidth / 1e6),
             figure_line("settle_locked", report.locked),
             figure_line("settle_lag_ns", report.lag_mean_ns),
             figure_line("settle_zero_charge_lag_ns", zero_lag * 1e9),
             figure_line("settle_lag_offset_ns", report.lag_offset_ns),
             figure_line("settle_trend_ns", report.trend_ns),
             figure_line("settle_start_offset_ns", report.start_offset_ns),
             figure_line("settle_bad_cycles", report.bad_cycles),
             figure_line("settle_wide_rises", report.wide_rises),
             figure_line("settle_vtune_min_v", report.vtune_min),
             figure_line("settle_vtune_max_v", report.vtune_max),
             figure_line("settle_step_error_pct", errors["settle"]),
             figure_line("settle_gate_delay_ps", gate_delay * 1e12),
             figure_line("cycles_rest_lag_ns", rest_lag * 1e9),
             figure_line("cycles_mean_rest_lag_ns", mean_rest * 1e9),
             figure_line("cycles_rest_drift_low_ns", drifts["low"][1] * 1e9),
             figure_line("cycles_rest_drift_high_ns", drifts["high"][1] * 1e9),
             figure_line("settle_tie_ps_noiseless", tie_settle * 1e12),
             figure_line("model_tie_ps_noiseless", tie_model * 1e12),
             figure_line("tie_window_us", (t[-1] - window_start) * 1e6),
             figure_line("settle_tie_window_drift_ps", drift * 1e12),
             figure_line("settle_phase_count_error", fraction)]
    for name, result in runs.items():
        lines += [figure_line(f"cycles_{name}_start_lag_ns", result.lags[0] * 1e9),
                  figure_line(f"cycles_{name}_target_lag_ns", targets[name] * 1e9),
                  figure_line(f"cycles_{name}_count_errors", result.count_errors),
                  figure_line(f"cycles_{name}_bad_cycles", result.bad_cycles),
                  figure_line(f"cycles_{name}_wide_cycles", result.wide_cycles),
                  figure_line(f"cycles_{name}_late_count", int(result.late.sum())),
                  figure_line(f"cycles_{name}_power_mw", result.power_mw),
                  figure_line(f"cycles_{name}_step_error_pct", errors[name])]
        if name in checks:
            check = checks[name]
            lines += [figure_line(f"cycles_{name}_start_error_ns", check.start_error_ns),
                      figure_line(f"cycles_{name}_distance_start_ns", check.distance_start_ns),
                      figure_line(f"cycles_{name}_distance_end_ns", check.distance_end_ns),
                      figure_line(f"cycles_{name}_vtune_step_mv", check.vtune_step_mv),
                      figure_line(f"cycles_{name}_met", check.met)]
    if len(checks) == len(runs):
        lines += [figure_line("cycles_start_error_max_ns", worst_start_ns),
                  figure_line("cycles_correction_min_ns", least_correction_ns),
                  figure_line("cycles_late_differs", late_differs)]
    lines += [figure_line("cycles_met", cycles_met),
              figure_line("run_minutes", (time.time() - started) / 60),
             figure_line("cpu_minutes", cpu_minutes())]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, model_bench.BenchError,
            subprocess.CalledProcessError, OSError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
