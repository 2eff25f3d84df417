import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from divider_bench import judge  # noqa: E402
from lonsac.lock import cycle_report, step_error_pct, tie_rms  # noqa: E402
from lonsac.measure import MeasureError  # noqa: E402
from test_lock import F_OUT, PERIOD, VDD, divided, mash111, pulses  # noqa: E402

LAG = 1.3e-9


def ten_cycle_table(drop_at=None, wide_at=(), late_cycles=(), current=-10e-3):
    moduli = mash111(16)
    time, clk, div, p_bits, div_edges = divided(moduli, drop_at=drop_at)
    # the reference leads each div edge by LAG less the modulator's dither
    ref_edges = div_edges[0] - LAG + np.arange(len(div_edges)) * PERIOD
    late_edges = np.array([ref_edges[k] + 2e-9 for k in late_cycles])
    table = {"time": time, "v(ref_clk)": pulses(time, ref_edges, PERIOD / 2), "v(div_clk)": div,
             "v(clk_out)": clk, "v(vtune)": np.linspace(0.9, 0.95, len(time)),
             "v(wide)": pulses(time, np.array(wide_at), 7e-9), "v(late)": pulses(time, late_edges, 7e-9),
             "i(vsupply)": np.full_like(time, current)}
    for bit in range(4):
        table[f"v(p{bit})"] = p_bits[bit]
    return table, ref_edges, div_edges


def test_cycle_report_clean_run():
    table, ref_edges, div_edges = ten_cycle_table(late_cycles=(5, 8))
    report = cycle_report(table, VDD, ref_edges[3], 10)
    assert report.met == 1
    assert report.count_errors == 0 and report.bad_cycles == 0 and report.wide_cycles == 0
    assert np.allclose(report.lags, div_edges[3:13] - ref_edges[3:13], atol=2e-12)
    assert list(np.flatnonzero(report.late)) == [2, 5]
    assert report.power_mw == pytest.approx(18.0, rel=1e-3)
    assert report.vtune_end == pytest.approx(0.95)


def test_cycle_report_catches_a_missing_vco_edge():
    table, ref_edges, div_edges = ten_cycle_table()
    # a VCO edge in the sixth division cycle of the ten
    edge = int(round((div_edges[8] - div_edges[0]) * F_OUT)) - 3
    table, ref_edges, _ = ten_cycle_table(drop_at=edge)
    report = cycle_report(table, VDD, ref_edges[3], 10)
    assert report.count_errors == 1 and report.met == 0


def test_cycle_report_catches_wide_and_a_lost_edge():
    _, ref_edges, _ = ten_cycle_table()
    table, ref_edges, _ = ten_cycle_table(wide_at=(ref_edges[6] + 2e-9,))
    report = cycle_report(table, VDD, ref_edges[3], 10)
    assert report.wide_cycles == 1 and report.met == 0
    # a flag left from before the first reference edge clears at the first sample
    table, ref_edges, _ = ten_cycle_table(wide_at=(ref_edges[3] - 5e-9,))
    report = cycle_report(table, VDD, ref_edges[3], 10)
    assert report.wide_cycles == 0 and report.met == 1
    table, ref_edges, div_edges = ten_cycle_table()
    time = table["time"]
    gone = (time > div_edges[7] - 0.1e-9) & (time < div_edges[7] + 1e-9)
    table["v(div_clk)"] = np.where(gone, 0.0, table["v(div_clk)"])
    report = cycle_report(table, VDD, ref_edges[3], 10)
    assert report.bad_cycles == 1 and report.met == 0


def test_cycle_report_short_run_fails():
    table, ref_edges, _ = ten_cycle_table()
    with pytest.raises(MeasureError):
        cycle_report(table, VDD, ref_edges[3], 20)


def test_step_error_known_values():
    run = 1.3e-9 + 1e-9 * np.exp(-np.arange(10) / 4)
    assert step_error_pct(run, run, 1.3e-9) == pytest.approx(0.0, abs=1e-9)
    assert step_error_pct(run, np.full(10, 1.3e-9), 1.3e-9) == pytest.approx(100.0)
    half = 1.3e-9 + 0.5 * (run - 1.3e-9)
    assert step_error_pct(run, half, 1.3e-9) == pytest.approx(50.0)
    # the run is the reference: the model at twice the response reads 100, not 50
    assert step_error_pct(half, run, 1.3e-9) == pytest.approx(100.0)
    assert step_error_pct(run, np.concatenate([run, [5e-9]]), 1.3e-9) == pytest.approx(0.0, abs=1e-9)


def test_step_error_refuses_bad_input():
    run = 1.3e-9 + 1e-9 * np.exp(-np.arange(10) / 4)
    with pytest.raises(MeasureError):
        step_error_pct(run[:2], run[:2], 1.3e-9)
    with pytest.raises(MeasureError):
        step_error_pct(np.full(10, 1.3e-9), run, 1.3e-9)
    broken = run.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        step_error_pct(broken, run, 1.3e-9)


def tuning():
    grid = np.linspace(0.35, 1.45, 11)
    return grid, F_OUT + 100e6 * (grid - 0.9)


def test_tie_of_a_tone():
    grid, curve = tuning()
    count = 1000
    index = np.arange(count)
    # 50 kHz peak of frequency at 5 MHz, on an FFT bin
    vtune = 0.9 + 50e3 / 100e6 * np.sin(2 * np.pi * 5e6 * index / 100e6)
    expected = 50e3 / (2 * np.pi * 5e6 * F_OUT) / np.sqrt(2)
    assert tie_rms(vtune, grid, curve, F_OUT, 100e6) == pytest.approx(expected, rel=0.03)
    # the same tone below the band's low end is left out
    slow = 0.9 + 50e3 / 100e6 * np.sin(2 * np.pi * 0.5e6 * index / 100e6)
    assert tie_rms(slow, grid, curve, F_OUT, 100e6) < 0.05 * expected


def test_tie_refuses_short_or_broken_input():
    grid, curve = tuning()
    with pytest.raises(MeasureError):
        tie_rms(np.full(20, 0.9), grid, curve, F_OUT, 100e6)
    with pytest.raises(MeasureError):
        tie_rms(np.full(200, np.nan), grid, curve, F_OUT, 100e6)


def test_divider_judge():
    moduli = np.array([23, 20, 24, 21, 25, 22, 26, 23, 27, 24, 28, 25])
    assert judge(moduli, moduli) == (0, True)
    counts = moduli.copy()
    counts[5] -= 1
    assert judge(counts, moduli) == (1, True)
    # no +4 jump applied
    steady = np.array([20, 21, 22, 23, 24, 25, 26, 27, 28, 25])
    assert judge(steady, steady) == (0, False)
    with pytest.raises(MeasureError):
        judge(moduli[:-1], moduli)
