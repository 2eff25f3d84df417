import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_settling_divider_runs_from_its_preset(tmp_path):
    """Every flop of mash111 is preset in the co-simulated divider, so Icarus shows no unknown p."""
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/mash111.sv"),
                    str(ROOT / "benches/mash_divider_cosim.sv"), str(ROOT / "tests/cases/mash_divider_cosim_tb.sv")],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    edges, unknown = map(int, re.search(r"div edges (\d+) x (\d+)", out).groups())
    # 2.4 GHz over 23.7 for 2 us
    assert unknown == 0
    assert 195 <= edges <= 210
