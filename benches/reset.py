#!/usr/bin/env python3
"""Reset bench: lonsac_ctrl in Icarus, every output known after reset with div_clk running and stopped."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["mash111", "regs", "lock_detect", "band_search", "pump_trim", "sequencer", "lonsac_ctrl"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "reset_tb.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL] + [str(ROOT / "tb" / "reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        sys.exit(1)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        print("reset bench: no result from the simulation", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_outputs = {int(found[0])}")


if __name__ == "__main__":
    main()
