#!/usr/bin/env python3
"""Logic bench: lonsac_ctrl around the real-number loop model under Verilator, every case at every parameter set."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.measure import figure_line  # noqa: E402

SETS = ["tt", "ss", "ff"]
LOCK_WORDS = [23.4, 23.7, 24.01, 24.6]
SOURCES = (["model/lonsac_params.sv"] + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
           + ["model/pfd.sv", "model/pump.sv", "model/filter.sv", "model/vco.sv", "model/divider.sv",
              "model/lonsac_model.sv", "tb/logic_tb.sv"])
# a run is about 50 us of loop, under a second; a hang is cut off by this
RUN_TIMEOUT = 120
BUILD_TIMEOUT = 600
ERROR_CASES = ["no_bracket", "end_stop", "no_lock", "no_count", "rail"]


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
    grid, curve = tuning(values, band)
    if v <= grid[0]:
        return curve[0]
    for k in range(1, len(grid)):
        if v <= grid[k]:
            return curve[k - 1] + (curve[k] - curve[k - 1]) * (v - grid[k - 1]) / (grid[k] - grid[k - 1])
    return curve[-1]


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

    # Pump balance 50 ps below the late threshold, so the trim must count the fall of late. The
    # trim word is whole at 24.01, so no dither blurs the settled reading.
    def low_balance(changed):
        changed["pump_mismatch"] = -50e-12 / (values["offs_s"] + values.get("pfd_reset_s", 200e-12))
    runs.append(("lock_low_balance", {"case": "lock", "nf": 24.01}, low_balance))

    runs.append(("integer", {"case": "integer", "nf": 24.6}, None))
    runs.append(("new_word", {"case": "new_word", "nf": 23.7, "nf2": 24.3}, None))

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

    # a leak the pump can only meet with pulses longer than the wide window
    def leaky_pump(changed):
        changed["pump_leak_a"] = 0.3 * 20 * values["icp_unit_a"]
    runs.append(("no_lock", {"case": "no_lock", "nf": 23.7}, leaky_pump))

    def dead_vco(changed):
        changed["vco_start_s"] = 1.0
    runs.append(("no_count", {"case": "no_count", "nf": 23.7}, dead_vco))

    # both bracketing bands flat, so vtune rails before and after the step
    rail_word = (at_vtune(values, band, vmid) + 0.3 * (upper - at_vtune(values, band, vmid))) / f_ref

    def flat_pair(changed, band=band):
        for b in (band, band + 1):
            flatten(changed, b, at_vtune(values, b, vmid), 0.05)
    runs.append(("rail", {"case": "rail", "nf": rail_word}, flat_pair))
    return runs


def parse_run(text):
    """failures, cal_error_flagged and the lock time (or None) printed by one run.

    Every summary or lock time line must parse, each summary comes exactly once, and the failure
    count must agree with the FAIL lines, or the run is refused.
    """
    values = {}
    times = []
    failed = 0
    for line in text.splitlines():
        if line.startswith("FAIL "):
            failed += 1
        if "lock_time_us" in line:
            match = re.fullmatch(r"\S+: lock_time_us = (\d+\.\d+)", line)
            if not match:
                raise BenchError(f"unparsed line: {line}")
            times.append(float(match.group(1)))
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
    return values["failures"], values["cal_error_flagged"], (max(times) if times else None)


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
    if changes:
        changed = dict(values)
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
    return parse_run(result.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    work.mkdir(parents=True, exist_ok=True)
    only = sys.argv[1:]
    binary = build(work)

    jobs = []
    for set_name in SETS:
        source = ROOT / "tests" / "cases" / f"params_{set_name}.txt"
        values = read_params(source)
        for name, plusargs, changes in cases(values):
            if only and name not in only:
                continue
            jobs.append((set_name, source, values, name, plusargs, changes))

    results = [run_case(binary, work, *job) for job in jobs]

    failures = flagged = 0
    lock_times = []
    print("| set | case | failures | lock time (us) |")
    print("|---|---|---|---|")
    for (set_name, _, _, name, _, _), (case_failures, case_flagged, lock_us) in zip(jobs, results):
        failures += case_failures
        flagged += case_flagged
        if lock_us is not None and name.startswith("lock"):
            lock_times.append(lock_us)
        shown = f"{lock_us:.2f}" if lock_us is not None else "-"
        print(f"| {set_name} | {name} | {case_failures} | {shown} |")

    print(figure_line("failures", failures))
    print(figure_line("cal_error_flagged", flagged))
    print(figure_line("cases", len(jobs)))
    if lock_times:
        print(figure_line("lock_time_max_us", max(lock_times)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
