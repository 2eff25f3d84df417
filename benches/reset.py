#!/usr/bin/env python3
"""Reset bench: lonsac_ctrl in Icarus, every output known after reset with div_clk running and stopped."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["mash111", "regs", "lock_detect", "band_search", "pump_trim", "sequencer", "lonsac_ctrl"]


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
    print(f"unknown_outputs = {parse_log(run.stdout)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"reset bench: {error}", file=sys.stderr)
        sys.exit(1)
