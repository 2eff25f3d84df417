#!/usr/bin/env python3
"""Write the logic bench's model parameter sets, one a corner.

With a model bench run folder per corner and the commit it ran at
(python3 tests/cases/write_params.py commit=HASH tt=RUN ss=RUN ff=RUN) each set is that run's
model_params.txt with a header naming the run. A corner given as CORNER=keep keeps its present set.
A corner with no run keeps the plan's figures, and its header says so. A set that lacks the VCO start
time gets the plan figure, marked as such.
"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# plan figures by corner: band 0 at vmid, band step, Kvco at vmid, wells, divider delay
PLAN = {
    "tt": dict(f_band0=2.245e9, step=21e6, kvco=60e6, wells=0.7e-12, div_delay=0.6e-9),
    "ss": dict(f_band0=2.262e9, step=18e6, kvco=42e6, wells=1.1e-12, div_delay=0.8e-9),
    "ff": dict(f_band0=2.222e9, step=25e6, kvco=100e6, wells=0.4e-12, div_delay=0.45e-9),
}

VDD = 1.8
VMID = 0.9
POINTS = 17
WINDOW = 0.55   # vtune from 0.35 V to vdd - 0.35 V

# time from enable until the VCO runs at its frequency
START_LINES = ["# vco_start_us: plan figure (bias estimate), not simulated", "vco_start_us 1.5"]


def plan_set(corner):
    figures = PLAN[corner]
    lines = [
        f"# Logic bench parameters, corner {corner}: plan figures, not from a sign-off run",
        "# written by tests/cases/write_params.py",
        f"vdd {VDD}",
        "f_ref 100e6",
        f"vt_low_v {0.45}",
        f"vt_high_v {VDD - 0.45}",
        f"vmid_v {VMID}",
        f"vco_points {POINTS}",
    ]
    grid = [VMID - WINDOW + 2 * WINDOW * k / (POINTS - 1) for k in range(POINTS)]
    for k, v in enumerate(grid):
        lines.append(f"vco_vt_{k} {v:.4f}")
    # Kvco falls to 0.42 of its vmid value at the window ends (tanh curve)
    for band in range(16):
        f_mid = figures["f_band0"] + band * figures["step"]
        for k, v in enumerate(grid):
            f = f_mid + figures["kvco"] * WINDOW * math.tanh((v - VMID) / WINDOW)
            lines.append(f"vco_f_{band}_{k} {f:.6e}")
    lines += [
        "pushing_hz_per_v 5e6",
        "buffer_s_per_v 40e-12",
        f"wells_f {figures['wells']:.3e}",
        "c1_f 1.5e-12",
        "r2_ohm 18e3",
        "c2_f 47e-12",
        "r3_ohm 15e3",
        "c3_f 0.6e-12",
        "icp_unit_a 10e-6",
        "pump_mismatch 0.03",
        "pump_leak_a 1e-9",
        "offs_s 1.5e-9",
        "zero_charge_lag_s 1.55e-9",
        "wide_threshold_s 3.5e-9",
        f"div_delay_s {figures['div_delay']:.3e}",
        "hold_r_ohm 500",
    ] + START_LINES + [
        "trim_target_cycles 24",
    ]
    return "\n".join(lines) + "\n"


def run_set(corner, run_folder, commit):
    source = Path(run_folder) / "model_params.txt"
    text = source.read_text()
    if "trim_target_cycles" not in text:
        raise SystemExit(f"{source}: no trim_target_cycles, so the run did not finish")
    header = (f"# Logic bench parameters, corner {corner}: from the sign-off run of the model bench at {corner},\n"
              f"# commit {commit}, folder {run_folder}\n"
              "# written by tests/cases/write_params.py\n")
    return with_start(header + text)


def with_start(text):
    if any(line.startswith("vco_start_us ") for line in text.splitlines()):
        return text
    return text + "\n".join(START_LINES) + "\n"


def main(arguments):
    runs = dict(argument.split("=", 1) for argument in arguments)
    commit = runs.pop("commit", None)
    if any(run != "keep" for run in runs.values()) and not commit:
        raise SystemExit("name the commit the runs were made at: commit=HASH")
    for corner in PLAN:
        path = HERE / f"params_{corner}.txt"
        if runs.get(corner) == "keep":
            text = with_start(path.read_text())
        elif corner in runs:
            text = run_set(corner, runs[corner], commit)
        else:
            text = plan_set(corner)
        path.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
