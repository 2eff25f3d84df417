"""Free-running VCO phase noise at a corner, an estimate from kicks and frozen-point device noise.

benches/vco_noise.sp settles the VCO, then runs a reference and a train of small charge kicks into
each tank node; the phase each kick leaves gives the node's sensitivity (lonsac.isf).
benches/vco_noise_points.sp holds the tank nodes at points of the settled cycle and reads each
device's noise current into them. Run as a command bench it reads the sign-off's variables and
prints its figures; given a folder of earlier runs it only analyses them. vco_phase_noise is the
same for the noise budget.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from lonsac.isf import (cycle_phase, fourier_fit, fourier_mean_rms, fourier_value, kick_response,  # noqa: E402
                        period, phase_noise_dbc, rms_jitter, slow_rate, white_rate)
from lonsac.measure import MeasureError, figure_line, load_raw, load_wrdata  # noqa: E402
from lonsac.spice import BenchError, SimulationError, bench_environment, run as ngspice, spice_init  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KICK_DECK = ROOT / "benches" / "vco_noise.sp"
POINTS_DECK = ROOT / "benches" / "vco_noise_points.sp"

# kick train
# 30 fC moves the phase by at most about 22 mrad at ss 125 C, small enough to be linear and far
# above the runs' numerical disagreement. The swing recovers from a kick within about four
# cycles, and the phase is read over the rest of the gap.
STEPS_PER_CYCLE = 200
SETTLE_TIME = 15e-9
KICKS = 40
GAP_CYCLES = 8
SETTLE_CYCLES = 4
KICK_CHARGE = 30e-15
KICK_WIDTH = 15e-12
KICK_CENTRE = 10e-12
FIT_ORDER = 5
# the settling run's last three cycles must swing alike to this fraction
SETTLED = 0.01
NOMINAL_CARRIER = 2.4e9

# frozen points and offsets
POINTS = 24
OFFSET_SAMPLES = 21
SENSES = ("sensep", "sensen", "senseb")

# device groups by instance path, first match
GROUPS = [("pair", r"xcore\.xpair"), ("tail", r"xcore\.xtail"),
          ("tail filter", r"xcore\.x(diode|rfilter|sfilter)\b"), ("varactors", r"xcore\.xvar"),
          ("varactor bias", r"xcore\.x(rg|l\d|rs|sl|pre|rw)"), ("bank", r"xbank\."), ("coil", r"xcoil\."),
          ("rail", r"xrail\."), ("bias block", r"x(bias\.|unit)"), ("buffer and load", r"x(buf\.|load)")]
OTHER = "other"


def deck_text(template, header, netlist, parameters, run=None, holds=None):
    """A deck from its template with the sign-off's header and netlist, its .param line set from
    `parameters`, its wrdata file named `run` and its hold lists set from `holds`."""
    lines = template.read_text().splitlines()
    if sum(1 for line in lines if line.startswith(".param ")) != 1:
        raise BenchError(f"{template.name}: no single .param line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.startswith(".param "):
            line = ".param " + " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
        elif run and line.startswith("wrdata RUN.dat"):
            line = line.replace("RUN", run)
        elif holds and line.startswith("compose hold_p values"):
            line = "compose hold_p values " + " ".join(f"{value:.6f}" for value in holds[0])
        elif holds and line.startswith("compose hold_n values"):
            line = "compose hold_n values " + " ".join(f"{value:.6f}" for value in holds[1])
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def run_decks(folder, decks):
    """Run {name: text} side by side, each in the folder; the slot pool sets how many run at once."""
    paths = []
    for name, text in decks.items():
        path = Path(folder) / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    with ThreadPoolExecutor(max_workers=len(paths)) as pool:
        for job in [pool.submit(ngspice, path) for path in paths]:
            job.result()


def waves(folder, name):
    time, (outp, outn) = load_wrdata(Path(folder) / f"{name}.dat", 2)
    return time, outp - outn, outp, outn


def settled_cycle(folder, count):
    """Period and the tank voltages at `count` phases of the settling run's last whole cycle, phase
    0 at a rising zero crossing of outp - outn."""
    time, diff, outp, outn = waves(folder, "settle")
    late = time > time[-1] - 5e-9
    cycle = period(time[late], diff[late])
    check_settled(time, diff, cycle)
    rising = time[1:][(diff[:-1] < 0) & (diff[1:] >= 0)]
    start = rising[rising < time[-1] - 1.5 * cycle][-1]
    at = start + np.arange(count) / count * cycle
    phases = cycle_phase(time, diff, at)
    return cycle, phases, np.interp(at, time, outp), np.interp(at, time, outn)


def check_settled(time, diff, cycle, cycles=3):
    """The swing of each of the last `cycles` cycles within SETTLED of the last one's."""
    swings = []
    for index in range(cycles):
        end = time[-1] - index * cycle
        inside = (time > end - cycle) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError("too few samples a cycle to judge the settling")
        swings.append(np.ptp(diff[inside]))
    swings = np.array(swings)
    if not swings[0] > 0 or np.max(np.abs(swings / swings[0] - 1)) > SETTLED:
        raise MeasureError(f"the tank has not settled: swings {', '.join(f'{value:.4f}' for value in swings)} V "
                           "over the last cycles")


def sensitivity(folder, node, kicks):
    """Fitted phase shift per unit charge (rad/C) of kicks into `node`, and the worst spread of a
    reading against its shift."""
    time, diff, *_ = waves(folder, "reference")
    kick_time, kick_diff, *_ = waves(folder, f"kick_{node}")
    phases, shifts, spreads = kick_response(time, diff, kick_time, kick_diff, kicks, SETTLE_CYCLES)
    return fourier_fit(phases, shifts / KICK_CHARGE, FIT_ORDER), float(spreads.max() / np.abs(shifts).max())


def noise_table(folder, point, sense, sweep):
    """{generator: density (A^2/Hz)} and the frequencies of one noise run; each generator is a
    leaf vector (no other vector extends its name)."""
    table = load_raw(Path(folder) / f"point{point}_{sense}_{sweep}.raw")
    frequency = table.pop("time")
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise MeasureError(f"point{point}_{sense}_{sweep}.raw: no noise generators")
    stems = {name.rsplit(".", 1)[0] for name in names} | {name.rsplit("_", 1)[0] for name in names}
    leaves = {name: table[name] ** 2 for name in names if name not in stems}
    if not np.allclose(sum(leaves.values()), table["onoise_spectrum"] ** 2, rtol=1e-3, atol=0):
        raise MeasureError(f"point{point}_{sense}_{sweep}.raw: the generators do not add up to the total")
    return frequency, leaves


def logged_figure(path, name):
    """A `name = number` line that a run echoed into its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no log")
    found = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(errors="replace"), re.M)
    try:
        if len(found) == 1:
            return float(found[0])
    except ValueError:
        pass
    raise MeasureError(f"{path}: no single number for {name}")


def group_of(name):
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    return OTHER


def device_noise(folder, s_p, s_n):
    """Offsets, the density of dphi/dt (rad^2/s^2/Hz) by group at each offset, the white and slow
    totals, and the white total again with the transfers at twice the carrier: white sources with
    their transfer at the carrier, slow ones (every 1/f generator) at the offset."""
    white, slow, generators, second = {}, {}, None, 0.0
    tables = {(sense, sweep): [noise_table(folder, point, sense, sweep) for point in range(len(s_p))]
              for sense in SENSES for sweep in ("carrier", "offsets")}
    for (sense, sweep), rows in tables.items():
        names = set(rows[0][1])
        if any(set(row[1]) != names for row in rows):
            raise MeasureError(f"{sense} {sweep}: the points name different generators")
        generators = names if generators is None else generators
        if names != generators:
            raise MeasureError(f"{sense} {sweep}: generators differ between the senses")
    offsets = tables["sensep", "offsets"][0][0]
    if any(not np.array_equal(row[0], offsets) for row in (*tables["sensen", "offsets"], *tables["senseb", "offsets"])):
        raise MeasureError("the noise runs differ in their offsets")
    if offsets.size != OFFSET_SAMPLES:
        raise MeasureError(f"{offsets.size} offsets, expected {OFFSET_SAMPLES}")

    def densities(name, sweep, index):
        return [np.array([row[1][name][index] for row in tables[sense, sweep]]) for sense in SENSES]

    for name in sorted(generators):
        group = group_of(name)
        white[group] = white.get(group, 0.0) + white_rate(s_p, s_n, *densities(name, "carrier", 0))
        second += white_rate(s_p, s_n, *densities(name, "carrier", 1))
        if name.endswith("1overf"):
            rates = np.array([slow_rate(s_p, s_n, *densities(name, "offsets", k)) for k in range(offsets.size)])
            slow[group] = slow.get(group, 0.0) + rates
    groups = {group: white.get(group, 0.0) + slow.get(group, np.zeros(offsets.size)) for group in white}
    return offsets, groups, sum(white.values()), sum(slow.values()), second


def flicker_corner(offsets, ratio):
    """Offset where the slow sources' share falls through the white ones', log interpolated; 0 where
    it lies below the lowest offset."""
    if ratio[0] <= 1:
        return 0.0
    below = np.nonzero(ratio <= 1)[0]
    if below.size == 0:
        raise MeasureError("slow sources exceed the white ones at every offset")
    k = below[0]
    fraction = np.log(ratio[k - 1]) / np.log(ratio[k - 1] / ratio[k])
    return float(np.exp(np.log(offsets[k - 1]) + fraction * np.log(offsets[k] / offsets[k - 1])))


def kick_times(cycle, kicks=KICKS):
    """Spacing, stop time and centres of a train of `kicks` kicks for a period."""
    spacing = (GAP_CYCLES + 1 / kicks) * cycle
    return spacing, SETTLE_TIME + kicks * spacing - cycle, SETTLE_TIME + KICK_CENTRE + spacing * np.arange(kicks)


def vco_phase_noise(folder, vdd, band=8, vtune=None, header=None, netlist=None, kicks=KICKS):
    """Free-running VCO phase noise, an estimate: dict(offset_hz, l_dbc, groups={name: l_dbc},
    figures={name: value}), from runs in `folder` with the sign-off's header and netlist."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise BenchError("no header or netlist file")
    folder = Path(folder)
    vtune = vdd / 2 if vtune is None else vtune
    base = {"vtune_dc": vtune, "band": band}

    run_decks(folder, {"settle": deck_text(KICK_DECK, header, netlist, {
        **base, "time_step": 1 / (NOMINAL_CARRIER * STEPS_PER_CYCLE), "stop_time": SETTLE_TIME + 4e-9,
        "kick_p": 0, "kick_n": 0, "kick_start": SETTLE_TIME, "kick_spacing": 1e-9}, "settle")})
    cycle, _, hold_p, hold_n = settled_cycle(folder, POINTS)

    spacing, stop, _ = kick_times(cycle, kicks)
    current = KICK_CHARGE / KICK_WIDTH
    timing = {"time_step": cycle / STEPS_PER_CYCLE, "stop_time": stop, "kick_start": SETTLE_TIME,
              "kick_spacing": spacing}
    decks = {name: deck_text(KICK_DECK, header, netlist, {**base, **timing, "kick_p": p, "kick_n": n}, name)
             for name, p, n in (("reference", 0, 0), ("kick_p", current, 0), ("kick_n", 0, current))}
    decks["points"] = deck_text(POINTS_DECK, header, netlist, {**base, "carrier": 1 / cycle}, holds=(hold_p, hold_n))
    run_decks(folder, decks)
    return analyse(folder, kicks)


def analyse(folder, kicks=KICKS):
    """The result of vco_phase_noise from the files its runs left in `folder`."""
    folder = Path(folder)
    cycle, phases, _, _ = settled_cycle(folder, POINTS)
    tank_current = logged_figure(folder / "points.log", "points_tank_current")
    _, _, centres = kick_times(cycle, kicks)
    fit_p, spread_p = sensitivity(folder, "p", centres)
    fit_n, spread_n = sensitivity(folder, "n", centres)
    s_p, s_n = fourier_value(fit_p, phases), fourier_value(fit_n, phases)
    offsets, rates, white, slow, white_second = device_noise(folder, s_p, s_n)
    carrier = 1 / cycle
    l_dbc = phase_noise_dbc(offsets, white + slow)
    mean_p, rms_p = fourier_mean_rms(fit_p)
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    asymmetry = np.max(np.abs(fourier_value(fit_n, grid) - fourier_value(fit_p, grid + np.pi)))

    def at(frequency):
        return float(np.interp(np.log(frequency), np.log(offsets), l_dbc))

    figures = {
        "vco_carrier_ghz": carrier / 1e9,
        "vco_pn_100khz_dbc": at(1e5),
        "vco_pn_1mhz_dbc": at(1e6),
        "vco_pn_10mhz_dbc": at(1e7),
        "vco_pn_1mhz_white_dbc": float(phase_noise_dbc([1e6], [white])[0]),
        "vco_pn_1mhz_white_2f0_dbc": float(phase_noise_dbc([1e6], [white_second])[0]),
        "vco_flicker_corner_hz": flicker_corner(offsets, slow / white),
        "vco_free_jitter_10k_50m_fs": rms_jitter(offsets, l_dbc, carrier, 1e4, 5e7) * 1e15,
        "vco_free_jitter_2m_50m_fs": rms_jitter(offsets, l_dbc, carrier, 2e6, 5e7) * 1e15,
        "vco_isf_dc_over_rms": mean_p / rms_p,
        "vco_isf_rms_rad_per_pc": rms_p * 1e-12,
        "vco_isf_node_asymmetry": asymmetry / np.max(np.abs(fourier_value(fit_p, grid))),
        "vco_kick_spread": max(spread_p, spread_n),
        "vco_tank_current_ma": tank_current * 1e3,
    }
    return {"offset_hz": offsets, "l_dbc": l_dbc,
            "groups": {group: phase_noise_dbc(offsets, rate) for group, rate in sorted(rates.items())
                       if np.all(rate > 0)},
            "figures": figures}


def report(folder, result):
    """Print the figures and each group's share at 1 MHz, write the curves to vco_noise.csv, and the
    total alone to vco_pn.txt, the two-column table the noise budget reads."""
    for name, value in result["figures"].items():
        print(figure_line(name, value))
    offsets = result["offset_hz"]
    for group, l_dbc in result["groups"].items():
        at_1mhz = float(np.interp(np.log(1e6), np.log(offsets), l_dbc))
        print(figure_line(f"vco_pn_1mhz_{group.replace(' ', '_')}_dbc", at_1mhz))
    curves = np.column_stack([offsets, result["l_dbc"], *result["groups"].values()])
    np.savetxt(Path(folder) / "vco_noise.csv", curves, fmt="%.6g", delimiter=",",
               header="offset_hz,l_dbc," + ",".join(result["groups"]), comments="")
    np.savetxt(Path(folder) / "vco_pn.txt", np.column_stack([offsets, result["l_dbc"]]), fmt="%.6g",
               header="free-running VCO L(f), an estimate from kicks and device noise: offset (Hz), dBc/Hz")


def main(argv):
    """Run at the sign-off's corner, or with a folder given, analyse the runs already in it."""
    try:
        if len(argv) > 1:
            folder = Path(argv[1])
            result = analyse(folder)
        else:
            folder, vdd = bench_environment()
            spice_init(folder)
            band = int(os.environ.get("VCO_NOISE_BAND", "8"))
            vtune = os.environ.get("VCO_NOISE_VTUNE")
            result = vco_phase_noise(folder, vdd, band, float(vtune) if vtune else None)
        report(folder, result)
    except (BenchError, SimulationError, MeasureError) as err:
        print(f"vco_noise: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
