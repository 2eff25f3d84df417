import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/params_tt.txt"


@pytest.fixture(scope="module")
def step_tb(tmp_path_factory):
    """The model with tb/model_step_tb.sv under Verilator."""
    work = tmp_path_factory.mktemp("model_step")
    sources = sorted(str(path) for pattern in ("model/*.sv", "rtl/*.sv") for path in ROOT.glob(pattern))
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ns/1fs", "--top-module", "model_step_tb", "-Mdir", str(work / "obj"),
               "-o", "Vmodel_step_tb", *sources, str(ROOT / "tb/model_step_tb.sv")]
    built = subprocess.run(command, capture_output=True, text=True, timeout=600)
    binary = work / "obj/Vmodel_step_tb"
    assert built.returncode == 0 and binary.is_file(), built.stdout[-2000:] + built.stderr[-2000:]
    return binary


def run(binary, **plusargs):
    arguments = [str(binary), f"+params={PARAMS}", "+mode=step", "+cycles=2000",
                 *[f"+{name}={value}" for name, value in plusargs.items()]]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=300)


def summary(done):
    """The run's compared and failures lines, each exactly once."""
    found = {}
    for name in ("compared", "failures"):
        lines = re.findall(rf"^{name} = (\d+)$", done.stdout, re.M)
        assert len(lines) == 1, f"{name}: {lines}"
        found[name] = int(lines[0])
    return found


# band 6 runs at 2.371 GHz at vmid in the tt set, band 8 at 2.413 GHz
@pytest.mark.parametrize("band, word", [(6, 23.7), (8, 24.13)])
def test_step_moduli_follow_lonsac_ctrl(step_tb, band, word):
    done = run(step_tb, band=band, icp=20, vtune0=0.9, lag0_s=2.5e-9, nf=word)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "FAIL" not in done.stdout
    assert summary(done) == {"compared": 250, "failures": 0}


def test_step_run_without_a_word_fails(step_tb):
    done = run(step_tb, band=6, icp=20, vtune0=0.9, lag0_s=2.5e-9)
    assert done.returncode != 0
    assert "failures = 0" not in done.stdout
