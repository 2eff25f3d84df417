#!/usr/bin/env python3
"""Reset bench: lonsac_ctrl in Icarus, every output known after reset, and every control output a flop in Yosys."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.measure import MeasureError  # noqa: E402
from lonsac.netlist import load, non_flop_bits  # noqa: E402

RTL = ["mash111", "regs", "lock_detect", "band_search", "pump_trim", "sequencer", "lonsac_ctrl"]

# Controls that leave lonsac_ctrl or enter its div_clk domain, and the sequencer's controls to the
# other engines. The bus outputs are left out: prdata is read data with constant unused bits, pready a
# constant and pslverr the address decode that the bus master samples.
CONTROLS = ["en", "hold", "band", "icp", "p", "locked", "mash_rst_n", "first_order", "align",
            "step_request", "step_up", "lock_clear", "search_start", "search_run",
            "trim_start", "trim_run", "mash_run"]


class BenchError(RuntimeError):
    pass


def parse_log(text):
    """Unknown output bits counted by the test, which must agree with the bits it listed."""
    lines = text.splitlines()
    found = [line for line in lines if line.startswith("unknown_outputs")]
    if len(found) != 1:
        raise BenchError("the test printed no single result")
    match = re.fullmatch(r"unknown_outputs = (\d+)", found[0])
    if not match:
        raise BenchError(f"unparsed line: {found[0]}")
    count = int(match.group(1))
    listed = sum(1 for line in lines if line.startswith("unknown output bit "))
    if listed != count:
        raise BenchError(f"{count} unknown outputs against {listed} listed")
    return count


def control_flops(work, sources):
    """Synthesise lonsac_ctrl and count control nets with a bit that no flop drives, listing them."""
    netlist = work / "lonsac_ctrl.json"
    script = (f"read_slang {' '.join(sources)} --top lonsac_ctrl; synth -top lonsac_ctrl; "
              f"write_json {netlist}")
    run = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", script],
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise BenchError("yosys failed:\n" + run.stdout + run.stderr)
    found = non_flop_bits(load(netlist), "lonsac_ctrl", CONTROLS)
    bad = [name for name, bits in found.items() if bits]
    for name in bad:
        print(f"{name}: not a flop output at bits {found[name]}", file=sys.stderr)
    return len(CONTROLS), len(bad)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "reset_tb.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL] + [str(ROOT / "tb" / "reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("the simulation failed")
    unknown = parse_log(run.stdout)

    checked, not_flops = control_flops(work, [str(ROOT / "rtl" / f"{name}.sv") for name in RTL])
    print(f"unknown_outputs = {unknown}")
    print(f"control_outputs_checked = {checked}")
    print(f"control_outputs_not_flop = {not_flops}")
    if not_flops:
        raise BenchError(f"{not_flops} control outputs are not flop outputs")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"reset bench: {error}", file=sys.stderr)
        sys.exit(1)
