#!/usr/bin/env python3
"""Logic bench: lonsac_ctrl around the real-number loop model under Verilator, every case at every parameter set."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.loop_response import Filter, closed_loop  # noqa: E402
from lonsac.measure import MeasureError, figure_line  # noqa: E402
from lonsac.model_figures import curves_from_params, kvco_at  # noqa: E402

SETS = ["tt", "ss", "ff"]
LOCK_WORDS = [23.4, 23.7, 24.01, 24.6]
# words of this bench's own, none of them the model bench's
OWN_WORDS = [23.47, 23.58, 23.66, 23.79, 23.93, 24.06, 24.17, 24.29, 24.44, 24.53]
# VCO at vmid against the word, for the dead pump
DEAD_PUMP_OFFSETS_MHZ = [0, 3, -3, 6, -6]
SOURCES = (["model/lonsac_params.sv"] + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
           + ["model/pfd.sv", "model/pump.sv", "model/filter.sv", "model/vco.sv", "model/divider.sv",
              "model/lonsac_model.sv", "tb/logic_tb.sv"])
# a run is about 50 us of loop, under a second; a hang is cut off by this
RUN_TIMEOUT = 120
BUILD_TIMEOUT = 600
# runs side by side, each one thread
WORKERS = 2
ERROR_CASES = ["no_bracket", "end_stop", "no_lock", "no_count", "rail"]
# every lock holds the loop bandwidth of the specification's range
BANDWIDTH_MHZ = (1.5, 2.5)
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"


class BenchError(RuntimeError):
    pass


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
    if "vco_points" not in values:
        raise BenchError(f"{path}: no vco_points")
    return values


def write_params(path, values, header):
    lines = [f"# {header}"] + [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def tuning(values, band):
    points = int(values["vco_points"])
    return ([values[f"vco_vt_{k}"] for k in range(points)],
            [values[f"vco_f_{band}_{k}"] for k in range(points)])


def at_vtune(values, band, v):
    """Frequency at v, linear between grid points and with the end segment's slope beyond them."""
    grid, curve = tuning(values, band)
    k = 1
    while k < len(grid) - 1 and v > grid[k]:
        k += 1
    return curve[k - 1] + (curve[k] - curve[k - 1]) * (v - grid[k - 1]) / (grid[k] - grid[k - 1])


def flatten(values, band, centre, factor):
    """Band's curve squeezed toward `centre` by `factor`, so it barely tunes."""
    mid = at_vtune(values, band, values["vmid_v"])
    grid, curve = tuning(values, band)
    for k, f in enumerate(curve):
        values[f"vco_f_{band}_{k}"] = centre + factor * (f - mid)


def middle_band(values):
    target = 2.40e9
    return min(range(1, 14), key=lambda b: abs(at_vtune(values, b, values["vmid_v"]) - target))


def cases(values):
    """(name, plusargs, parameter changes, expected) for one set."""
    f_ref = values["f_ref"]
    vmid = values["vmid_v"]
    runs = []
    for word in LOCK_WORDS:
        runs.append((f"lock_{word:g}", {"case": "lock", "nf": word}, None))
    for word in OWN_WORDS:
        runs.append((f"word_{word:g}", {"case": "lock", "nf": word}, None))

    # band step: a band whose curve stops rising 50 mV above vmid, 3 MHz short of the word
    band = middle_band(values)
    upper = at_vtune(values, band + 1, vmid)
    knee = at_vtune(values, band, vmid + 0.05)
    word = (knee + 3e6) / f_ref

    def step_changes(changed, band=band, knee=knee):
        grid, curve = tuning(values, band)
        for k, v in enumerate(grid):
            if v > vmid + 0.05:
                changed[f"vco_f_{band}_{k}"] = knee
    runs.append(("band_step", {"case": "band_step", "nf": word}, step_changes))

    # the same band 0.1 MHz short of the word, the slowest way to a band step
    runs.append(("band_step_near", {"case": "band_step", "nf": (knee + 0.1e6) / f_ref}, step_changes))

    # Pump balance 50 ps below the late threshold, so the trim must count the fall of late. The
    # trim word is whole at 24.01, so no dither blurs the settled reading.
    def low_balance(changed):
        changed["pump_mismatch"] = -50e-12 / (values["offs_s"] + values.get("pfd_reset_s", 200e-12))
    runs.append(("lock_low_balance", {"case": "lock", "nf": 24.01}, low_balance))

    runs.append(("integer", {"case": "integer", "nf": 24.6}, None))

    # just under an integer, where the ff set ended in error 3 with a band stepped to the window top
    runs.append(("near_integer", {"case": "lock", "nf": 23.999}, None))
    runs.append(("new_word", {"case": "new_word", "nf": 23.7, "nf2": 24.3}, None))

    # a new word, or disable and enable, part way through the search or the trim
    runs.append(("search_word", {"case": "search_word", "nf": 23.4, "nf2": 24.6, "delay": 500}, None))
    runs.append(("trim_word", {"case": "trim_word", "nf": 23.7, "nf2": 24.3, "delay": 300}, None))
    runs.append(("search_toggle", {"case": "search_toggle", "nf": 23.7, "delay": 500}, None))

    runs.append(("single_slip", {"case": "single_slip", "nf": 23.7}, None))
    runs.append(("drift", {"case": "drift", "nf": 23.7}, None))
    runs.append(("phase_hit", {"case": "phase_hit", "nf": 23.7}, None))

    # rewrites that leave the word in use alone, and start, which recalibrates
    runs.append(("same_word", {"case": "same_word", "nf": 23.7}, None))
    runs.append(("integer_frac", {"case": "integer_frac", "nf": 24.3}, None))
    runs.append(("start_bit", {"case": "start_bit", "nf": 23.7}, None))
    runs.append(("trim_twice", {"case": "trim_twice", "nf": 23.7, "nf2": 24.3, "nf3": 23.5, "delay": 300}, None))

    # manual band and code, set to what the calibration chose
    for word in (23.4, 23.7):
        runs.append((f"manual_{word:g}", {"case": "manual", "nf": word}, None))

    # No pump current at all, the band nearest the word at vmid moved to the word plus an offset.
    def dead_pump(offset_hz, word=23.7):
        def changes(changed):
            nearest = min(range(16), key=lambda b: abs(at_vtune(values, b, vmid) - word * f_ref))
            shift = word * f_ref + offset_hz - at_vtune(values, nearest, vmid)
            points = int(values["vco_points"])
            changed["icp_unit_a"] = 0.0
            changed["pump_leak_a"] = 0.0
            for b in range(16):
                for k in range(points):
                    changed[f"vco_f_{b}_{k}"] = values[f"vco_f_{b}_{k}"] + shift
        return changes
    for offset in DEAD_PUMP_OFFSETS_MHZ:
        runs.append((f"dead_pump_{offset:+d}", {"case": "dead_pump", "nf": 23.7}, dead_pump(offset * 1e6)))

    # Both end words with every curve shifted so that the end band meets the word at nine tenths of
    # its reach from vmid to the window edge, where the count reads it well outside one count.
    def shifted(word, band, edge):
        reach_v = vmid + 0.9 * (edge - vmid)
        shift = word * f_ref - at_vtune(values, band, reach_v)

        def changes(changed):
            points = int(values["vco_points"])
            for b in range(16):
                for k in range(points):
                    changed[f"vco_f_{b}_{k}"] = values[f"vco_f_{b}_{k}"] + shift
        return changes
    runs.append(("end_top", {"case": "lock", "nf": 24.6, "want_band": 15, "edge": 1},
                 shifted(24.6, 15, values["vt_high_v"])))
    runs.append(("end_bottom", {"case": "lock", "nf": 23.4, "want_band": 0, "edge": 1},
                 shifted(23.4, 0, values["vt_low_v"])))

    # slip: the highest band that stays 10 MHz short of 23.7 at the window top
    top = values["vdd"] - 0.35
    short = [b for b in range(16) if at_vtune(values, b, top) < 23.7 * f_ref - 10e6]
    if not short:
        raise BenchError("no band falls short of 23.7 for the slip case")
    runs.append(("slip", {"case": "slip", "nf": 23.7, "band": max(short)}, None))

    # error cases
    lowest = at_vtune(values, 0, vmid)
    runs.append(("no_bracket", {"case": "no_bracket", "nf": (lowest - 60e6) / f_ref}, None))

    # an eighth of the unit, so the trim wants about 80 to 160 at the three sets
    def weak_pump(changed):
        changed["icp_unit_a"] = values["icp_unit_a"] / 8
    runs.append(("end_stop", {"case": "end_stop", "nf": 23.7}, weak_pump))

    # a leak the acquisition code can only meet with up pulses 1 ns longer than the wide window
    def leaky_pump(changed):
        excess = values["wide_threshold_s"] + 1e-9 - values["offs_s"]
        changed["pump_leak_a"] = 20 * values["icp_unit_a"] * excess * f_ref
    runs.append(("no_lock", {"case": "no_lock", "nf": 23.7}, leaky_pump))

    def dead_vco(changed):
        changed["vco_start_us"] = 1e6
    runs.append(("no_count", {"case": "no_count", "nf": 23.7}, dead_vco))

    # both bracketing bands flat, so vtune rails before and after the step
    rail_word = (at_vtune(values, band, vmid) + 0.3 * (upper - at_vtune(values, band, vmid))) / f_ref

    def flat_pair(changed, band=band):
        for b in (band, band + 1):
            flatten(changed, b, at_vtune(values, b, vmid), 0.05)
    runs.append(("rail", {"case": "rail", "nf": rail_word}, flat_pair))
    return runs


def read_misses(path):
    """Listed misses, {"set/case": reason}, one `set/case  reason` a line; any other line is refused."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no list of misses")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)/([\w.]+)\s+(\S.*)", line.strip())
        if not match or match.group(1) not in SETS:
            raise BenchError(f"{path}:{number}: unparsed line: {line}")
        key = f"{match.group(1)}/{match.group(2)}"
        if key in misses:
            raise BenchError(f"{path}:{number}: {key} listed twice")
        misses[key] = match.group(3)
    return misses


def judge(outcomes, misses):
    """failures counted, listed misses and listed cases that passed, from {"set/case": failures}.

    A listed case that fails is not counted; a listed case that passes counts as one failure, so the
    list stays true. A listed case the bench does not have is refused.
    """
    unknown = [key for key in misses if key not in outcomes]
    if unknown:
        raise BenchError(f"listed misses the bench does not run: {', '.join(unknown)}")
    counted = 0
    listed = []
    passed = []
    for key, case_failures in outcomes.items():
        if key in misses and case_failures:
            listed.append(key)
        elif key in misses:
            passed.append(key)
            counted += 1
        else:
            counted += case_failures
    return counted, listed, passed


def parse_run(text):
    """failures, cal_error_flagged, the lock time (or None) and the lock points printed by one run.

    Every summary, lock time or lock point line must parse, each summary comes exactly once, every
    lock time has its lock point, and the failure count must agree with the FAIL lines, or the run
    is refused. A lock point is (band, code, vtune, word).
    """
    values = {}
    times = []
    points = []
    failed = 0
    for line in text.splitlines():
        if line.startswith("FAIL "):
            failed += 1
        if "lock_time_us" in line:
            match = re.fullmatch(r"\S+: lock_time_us = (\d+\.\d+)", line)
            if not match:
                raise BenchError(f"unparsed line: {line}")
            times.append(float(match.group(1)))
        if "lock_point" in line:
            match = re.fullmatch(r"\S+: lock_point band (\d+) icp (\d+) vtune (-?\d+\.\d+) nf (\d+\.\d+)", line)
            if not match:
                raise BenchError(f"unparsed line: {line}")
            points.append((int(match.group(1)), int(match.group(2)), float(match.group(3)),
                           float(match.group(4))))
        for name, number in (("failures", r"\d+"), ("cal_error_flagged", r"-?\d+")):
            if line.startswith(name):
                match = re.fullmatch(rf"{name} = ({number})", line)
                if not match or name in values:
                    raise BenchError(f"unparsed or repeated line: {line}")
                values[name] = int(match.group(1))
    if len(values) != 2:
        raise BenchError("the run printed no summary")
    if values["failures"] != failed:
        raise BenchError(f"{values['failures']} failures against {failed} FAIL lines")
    if len(points) != len(times):
        raise BenchError(f"{len(times)} lock times against {len(points)} lock points")
    return values["failures"], values["cal_error_flagged"], (max(times) if times else None), points


def bandwidth(values, band, code, vtune, word):
    """Closed-loop bandwidth (Hz) of the model at a lock point, from its parameters."""
    grid, curves = curves_from_params(values)
    kvco = kvco_at(grid, curves[band], vtune)
    filt = Filter(values["c1_f"], values["r2_ohm"], values["c2_f"], values["r3_ohm"], values["c3_f"],
                  values["wells_f"])
    return closed_loop(filt, code * values["icp_unit_a"], kvco, word).bandwidth


def build(work):
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ns/1fs", "--top-module", "logic_tb", "-Mdir", str(work / "obj"),
               f"-I{ROOT / 'tb'}", "-o", "Vlogic_tb"] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    (work / "build.log").write_text(result.stdout + result.stderr)
    binary = work / "obj" / "Vlogic_tb"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator build failed, see {work / 'build.log'}")
    return binary


def run_case(binary, work, set_name, source, values, name, plusargs, changes):
    params = source
    changed = dict(values)
    if changes:
        changes(changed)
        params = work / f"{set_name}_{name}.txt"
        write_params(params, changed, f"{set_name} set with the {name} case's changes, written by benches/logic.py")
    arguments = [str(binary), f"+params={params}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{set_name} {name}: no end within {RUN_TIMEOUT} s")
    log = work / f"{set_name}_{name}.log"
    log.write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{set_name} {name}: the simulation failed, see {log}")
    failures, flagged, lock_us, points = parse_run(result.stdout)
    widths = [bandwidth(changed, *point) for point in points]
    return failures, flagged, lock_us, widths


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    work.mkdir(parents=True, exist_ok=True)
    only = sys.argv[1:]
    misses = read_misses(MISSES)
    binary = build(work)

    jobs = []
    for set_name in SETS:
        source = ROOT / "tests" / "cases" / f"params_{set_name}.txt"
        values = read_params(source)
        for name, plusargs, changes in cases(values):
            if only and name not in only:
                continue
            jobs.append((set_name, source, values, name, plusargs, changes))
    if only:
        misses = {key: reason for key, reason in misses.items() if key.split("/")[1] in only}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_case(binary, work, *job), jobs))

    flagged = 0
    lock_times = []
    outcomes = {}
    print("| set | case | failures | lock time (us) | bandwidth (MHz) |")
    print("|---|---|---|---|---|")
    for (set_name, _, _, name, _, _), (case_failures, case_flagged, lock_us, widths) in zip(jobs, results):
        narrow = [width for width in widths if not BANDWIDTH_MHZ[0] <= width / 1e6 <= BANDWIDTH_MHZ[1]]
        case_failures += len(narrow)
        outcomes[f"{set_name}/{name}"] = case_failures
        flagged += case_flagged
        if lock_us is not None:
            lock_times.append(lock_us)
        shown = f"{lock_us:.2f}" if lock_us is not None else "-"
        shown_widths = ", ".join(f"{width / 1e6:.2f}" for width in widths) or "-"
        print(f"| {set_name} | {name} | {case_failures} | {shown} | {shown_widths} |")

    failures, listed, passed = judge(outcomes, misses)
    for key in listed:
        print(f"listed miss: {key}, {misses[key]}")
    for key in passed:
        print(f"listed miss passes, take it off the list: {key}")
    missed = [key for key, count in outcomes.items() if count and key not in misses]
    print(f"missed cases: {', '.join(missed) if missed else 'none'}")
    print(figure_line("failures", failures))
    print(figure_line("cal_error_flagged", flagged))
    print(figure_line("cases", len(jobs)))
    if lock_times:
        print(figure_line("lock_time_max_us", max(lock_times)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
