import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lonsac.model_figures import read_params

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/params_tt.txt"


@pytest.fixture(scope="module")
def step_tb(tmp_path_factory):
    """The model with tb/model_step_tb.sv under Verilator."""
    work = tmp_path_factory.mktemp("model_step")
    sources = sorted(str(path) for pattern in ("model/*.sv", "rtl/*.sv") for path in ROOT.glob(pattern))
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ns/1fs", "--top-module", "model_step_tb", "-Mdir", str(work / "obj"),
               f"-I{ROOT / 'tb'}", "-o", "Vmodel_step_tb", *sources, str(ROOT / "tb/model_step_tb.sv")]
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


@pytest.mark.parametrize("missing", ["nf", "vtune0", "lag0_s"])
def test_step_run_without_a_setting_fails(step_tb, missing):
    settings = dict(band=6, icp=20, vtune0=0.9, lag0_s=2.5e-9, nf=23.7)
    del settings[missing]
    done = run(step_tb, **settings)
    assert done.returncode != 0
    assert "failures = 0" not in done.stdout


def filter_nodes_after(start, duration, values):
    """The filter's three nodes `duration` after `start` with no pump current, by its eigenmodes."""
    c1, r2, c2, r3 = values["c1_f"], values["r2_ohm"], values["c2_f"], values["r3_ohm"]
    c3 = values["c3_f"] + values["wells_f"]
    g2, g3 = 1 / r2, 1 / r3
    conductance = np.array([[g2 + g3, -g2, -g3], [-g2, g2, 0.0], [-g3, 0.0, g3]])
    system = -np.diag(1 / np.array([c1, c2, c3])) @ conductance
    rates, modes = np.linalg.eig(system)
    return (modes @ np.diag(np.exp(rates * duration)) @ np.linalg.solve(modes, np.asarray(start))).real


def first_vtune(done):
    rows = [line.split() for line in done.stdout.splitlines() if re.fullmatch(r"\d+ \S+ \S+ \S+", line)]
    assert rows, done.stdout[-2000:] + done.stderr
    return float(rows[0][2])


# The first reference edge comes one period after the start, before any pump pulse, so vtune there
# is the passive filter's answer. Raising C1 or C2 alone gives different answers, which shows the two
# node names are not swapped.
@pytest.mark.parametrize("vin0, vzero0", [(1.0, 0.9), (0.9, 1.0), (0.8, 0.95)])
def test_step_filter_starts_from_the_nodes_given(step_tb, vin0, vzero0):
    values = read_params(PARAMS)
    done = run(step_tb, band=6, icp=20, vtune0=0.9, vin0=vin0, vzero0=vzero0, lag0_s=2.5e-9, nf=23.7)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    expected = filter_nodes_after([vin0, vzero0, 0.9], 1 / values["f_ref"], values)[2]
    assert first_vtune(done) - 0.9 == pytest.approx(expected - 0.9, rel=0.02)


def test_step_filter_starts_at_vtune0_alone(step_tb):
    done = run(step_tb, band=6, icp=20, vtune0=0.87, lag0_s=2.5e-9, nf=23.7)
    assert done.returncode == 0
    assert first_vtune(done) == pytest.approx(0.87, abs=1e-4)


def test_step_phase_counts_the_moduli(step_tb):
    # The phase printed at each div edge lies one divider delay past a whole count, so from edge to
    # edge it grows by the modulus applied, and over the run by the word on average.
    done = run(step_tb, band=6, icp=20, vtune0=0.9, lag0_s=1.5e-9, nf=23.7)
    assert done.returncode == 0
    rows = np.array([[float(part) for part in line.split()] for line in done.stdout.splitlines()
                     if re.fullmatch(r"\d+ \S+ \S+ \S+", line)])
    assert len(rows) > 350
    counts = np.diff(rows[:, 3])
    assert np.max(np.abs(counts - np.round(counts))) < 2e-3
    assert set(np.round(counts).astype(int)) <= set(range(20, 29))
    # the carries telescope, so 300 cycles hold the mean within 4/300 of the word
    assert np.round(counts[50:350]).mean() == pytest.approx(23.7, abs=4 / 300)
