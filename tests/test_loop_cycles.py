import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from divider_bench import judge  # noqa: E402
from lonsac.lock import (CORRECTION_MIN, PRESET_CYCLES, START_TOLERANCE, cycle_check,  # noqa: E402
                         cycle_report, cycles_verdict, integrated_phase, phase_tie, preset_lag_shift,
                         quantisation_lags, rest_between, signed_drift, step_error_pct, tie_rms)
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
    assert np.array_equal(report.vco_counts, mash111(16)[3:12])
    assert list(np.flatnonzero(report.late)) == [2, 5]
    assert report.power_mw == pytest.approx(18.0, rel=1e-3)
    assert report.vtune_end == pytest.approx(0.95)


def test_cycle_report_lags_at_the_named_input():
    table, ref_edges, div_edges = ten_cycle_table()
    time = table["time"]
    # the gate in front of the PFD, 120 ps later
    table["v(pfd_div)"] = np.interp(time - 120e-12, time, table["v(div_clk)"])
    report = cycle_report(table, VDD, ref_edges[3], 10, lag_div="v(pfd_div)")
    assert np.allclose(report.lags, div_edges[3:13] - ref_edges[3:13] + 120e-12, atol=3e-12)
    assert np.array_equal(report.vco_counts, mash111(16)[3:12])
    with pytest.raises(KeyError):
        cycle_report(table, VDD, ref_edges[3], 10, lag_div="v(nothing)")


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


# ten-cycle check: a run started 0.3 ns off the settled lag, closing on it, with the modulator's
# division on top
SETTLED = 1.3e-9
OFFSET = 0.3e-9
HELD = 0.9


def ten_cycle_lags(side, correction=0.3e-9 * (1 - np.exp(-0.6)), drift=0.0, cycles=10):
    """Lags, VCO counts and the division-free lags of a run that starts `side` x OFFSET off."""
    counts = mash111(cycles - 1)
    steps = np.arange(cycles) / (cycles - 1)
    free = SETTLED + side * (OFFSET - correction * steps) + drift * steps
    lags = free + np.concatenate([[0.0], np.cumsum(counts - 23.7)]) / F_OUT
    return lags, counts, free


def check(side, lags, counts, vtune_end, target=None):
    target = SETTLED + side * OFFSET if target is None else target
    return cycle_check(lags, counts, 23.7, 100e6, target, SETTLED, vtune_end, HELD)


def test_quantisation_lags_known_values():
    lags = quantisation_lags([24, 23, 25], 23.5, 100e6)
    assert np.allclose(lags * 23.5 * 100e6, [0.0, 0.5, 0.0, 1.5])
    with pytest.raises(MeasureError):
        quantisation_lags([], 23.7, 100e6)
    with pytest.raises(MeasureError):
        quantisation_lags([24, np.nan], 23.7, 100e6)
    with pytest.raises(MeasureError):
        quantisation_lags([24, 23], 0.0, 100e6)
    # a count of another modulus range, as a dropped divider stage gives
    with pytest.raises(MeasureError):
        quantisation_lags([12, 11], 23.7, 100e6)


def test_preset_lag_shift_known_values():
    # 24 then 23 at 23.5: the division's lag alternates 0 and half a period, so the loop rests a
    # quarter of a period later than its first edge
    period = 1 / (23.5 * 100e6)
    counts = [24, 23] * (PRESET_CYCLES // 2)
    assert preset_lag_shift(counts, 23.5, 100e6) == pytest.approx(-0.25 * period, rel=1e-2)
    assert preset_lag_shift([23, 24] * (PRESET_CYCLES // 2), 23.5, 100e6) == pytest.approx(0.25 * period, rel=1e-2)
    # the modulator from its preset repeats the integer part first, so its lag runs early
    shift = preset_lag_shift(np.concatenate([[23, 23], mash111(400)]), 23.7, 100e6)
    assert shift == pytest.approx(1.4 / F_OUT, abs=0.1 / F_OUT)
    with pytest.raises(MeasureError):
        preset_lag_shift(counts[:PRESET_CYCLES - 1], 23.5, 100e6)


def test_signed_drift_takes_the_division_out():
    counts = [23, 24, 24, 23]
    lags = 2e-9 + quantisation_lags(counts, 23.5, 100e6) + np.linspace(0, 40e-12, 5)
    assert signed_drift(lags, counts, 23.5, 100e6) == pytest.approx(40e-12, abs=1e-15)
    assert signed_drift(lags[::-1], counts[::-1], 23.5, 100e6) == pytest.approx(-40e-12, abs=1e-15)
    assert abs(signed_drift(2e-9 + quantisation_lags(counts, 23.5, 100e6), counts, 23.5, 100e6)) < 1e-15
    with pytest.raises(MeasureError):
        signed_drift(lags[:4], counts, 23.5, 100e6)
    with pytest.raises(MeasureError):
        signed_drift([1e-9, np.nan, 1e-9, 1e-9, 1e-9], counts, 23.5, 100e6)


def test_rest_between_known_values():
    # drifts +0.072 and -0.122 ns from 2.434 and 3.034 ns close on 2.657 ns
    assert rest_between(2.434e-9, 0.072e-9, 3.034e-9, -0.122e-9) == pytest.approx(2.6567e-9, abs=1e-13)
    # equal and opposite drifts put rest halfway
    assert rest_between(1e-9, 0.05e-9, 2e-9, -0.05e-9) == pytest.approx(1.5e-9)
    # a larger pull from below moves rest toward the high run
    assert rest_between(1e-9, 0.1e-9, 2e-9, -0.05e-9) == pytest.approx(1e-9 + 2e-9 / 3)


def test_rest_between_refuses_runs_that_do_not_close():
    with pytest.raises(MeasureError):
        rest_between(1e-9, -0.05e-9, 2e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        rest_between(1e-9, 0.05e-9, 2e-9, 0.02e-9)
    with pytest.raises(MeasureError):
        rest_between(2e-9, 0.05e-9, 1e-9, -0.05e-9)
    with pytest.raises(MeasureError):
        rest_between(1e-9, np.nan, 2e-9, -0.05e-9)


def test_cycle_check_correcting_runs_are_met():
    for side in (1, -1):
        lags, counts, free = ten_cycle_lags(side)
        # the division moves the lags by far more than the correction
        assert np.ptp(lags - free) > 3 * CORRECTION_MIN
        result = check(side, lags, counts, HELD + side * 5e-3)
        assert result.met == 1
        assert result.start_error_ns == pytest.approx(0.0, abs=1e-6)
        assert result.distance_start_ns == pytest.approx(0.3)
        assert result.distance_end_ns == pytest.approx(0.3 * np.exp(-0.6), abs=1e-6)
        assert result.correction_ns == pytest.approx(0.3 * (1 - np.exp(-0.6)), abs=1e-6)
        assert result.vtune_step_mv == pytest.approx(side * 5.0)


def test_cycle_check_common_drift_fails():
    # Both runs drift 0.25 ns late while the gap between them closes by 0.2 ns, which the
    # differential check took for a correction. The late run moves away from the settled lag.
    plus, counts, _ = ten_cycle_lags(1, correction=0.1e-9, drift=0.25e-9)
    minus, _, _ = ten_cycle_lags(-1, correction=0.1e-9, drift=0.25e-9)
    assert (plus - minus)[-1] < (plus - minus)[0] - 0.15e-9
    result_plus = check(1, plus, counts, HELD + 2e-3)
    result_minus = check(-1, minus, counts, HELD + 4e-3)
    assert result_plus.correction_met == 0 and result_plus.met == 0
    # the early run's vtune rose with the common drift too
    assert result_minus.side_met == 0 and result_minus.met == 0


def test_cycle_check_dead_pump_fails():
    # no correction and vtune left where it was held: each run keeps its offset
    for side in (1, -1):
        lags, counts, _ = ten_cycle_lags(side, correction=0.0)
        result = check(side, lags, counts, HELD)
        assert result.correction_met == 0 and result.side_met == 0 and result.met == 0
        assert result.correction_ns == pytest.approx(0.0, abs=1e-6)


def test_cycle_check_start_tolerance():
    lags, counts, _ = ten_cycle_lags(1)
    inside = check(1, lags, counts, HELD + 5e-3, target=SETTLED + OFFSET - 0.9 * START_TOLERANCE)
    assert inside.start_met == 1
    outside = check(1, lags, counts, HELD + 5e-3, target=SETTLED + OFFSET - 1.1 * START_TOLERANCE)
    assert outside.start_met == 0 and outside.met == 0
    # started at twice its offset
    doubled = check(1, lags, counts, HELD + 5e-3, target=SETTLED + OFFSET / 2)
    assert doubled.start_error_ns == pytest.approx(0.15) and doubled.met == 0


def test_cycle_check_catches_swapped_signs():
    lags, counts, free = ten_cycle_lags(1)
    # the division added where it should be taken out
    swapped = 2 * free - lags
    assert check(1, swapped, counts, HELD + 5e-3).correction_met == 0
    # vtune on the wrong side, and a run moving away
    assert check(1, lags, counts, HELD - 5e-3).side_met == 0
    away, counts, _ = ten_cycle_lags(1, correction=-0.1e-9)
    assert check(1, away, counts, HELD + 5e-3).correction_met == 0


def test_cycle_check_refuses_bad_input():
    lags, counts, _ = ten_cycle_lags(1)
    broken = lags.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        check(1, broken, counts, HELD + 5e-3)
    with pytest.raises(MeasureError):
        check(1, lags, counts[:-1], HELD + 5e-3)
    with pytest.raises(MeasureError):
        check(1, lags, counts, HELD + 5e-3, target=SETTLED)
    with pytest.raises(MeasureError):
        check(1, lags, counts, np.nan)
    with pytest.raises(MeasureError):
        check(1, lags[:2], counts[:1], HELD + 5e-3)


def test_cycles_verdict_picks_the_worst_both_ways():
    table, ref_edges, _ = ten_cycle_table(late_cycles=(5,))
    late = cycle_report(table, VDD, ref_edges[3], 10)
    table, ref_edges, _ = ten_cycle_table()
    early = cycle_report(table, VDD, ref_edges[3], 10)
    plus_lags, counts, _ = ten_cycle_lags(1, correction=0.2e-9)
    minus_lags, _, _ = ten_cycle_lags(-1, correction=0.1e-9)
    plus = check(1, plus_lags, counts, HELD + 5e-3, target=SETTLED + OFFSET + 0.02e-9)
    minus = check(-1, minus_lags, counts, HELD - 5e-3, target=SETTLED - OFFSET + 0.05e-9)
    for reports, checks in (([late, early], [plus, minus]), ([early, late], [minus, plus])):
        met, start, correction, differs = cycles_verdict(reports, checks)
        assert met == 1 and differs == 1
        assert start == pytest.approx(0.05, abs=1e-6)
        assert correction == pytest.approx(0.1, abs=1e-6)
    # late the same in both runs, or one run's check failed
    assert cycles_verdict([early, early], [plus, minus])[0] == 0
    dead = check(1, *ten_cycle_lags(1, correction=0.0)[:2], HELD)
    assert cycles_verdict([late, early], [dead, minus])[0] == 0
    with pytest.raises(MeasureError):
        cycles_verdict([late], [plus])
    with pytest.raises(MeasureError):
        cycles_verdict([late, early], [plus])


# time-interval error from the integrated phase
def tuning():
    grid = np.linspace(0.35, 1.45, 11)
    return grid, F_OUT + 100e6 * (grid - 0.9)


def test_integrated_phase_known_values():
    grid, curve = tuning()
    time = np.linspace(0, 100e-9, 1001)
    at = np.array([10e-9, 30e-9, 70e-9])
    assert np.allclose(integrated_phase(time, np.full_like(time, 0.9), grid, curve, at),
                       F_OUT * (at - at[0]), atol=1e-6)
    # vtune rising 1 V in 100 ns adds 100 MHz/V x 0.5 x 1e-8 V s over the first 100 ns
    ramp = integrated_phase(time, 0.9 + time / 100e-9 * 0.5, grid, curve, np.array([0.0, 100e-9]))
    assert ramp[-1] == pytest.approx(F_OUT * 100e-9 + 100e6 * 0.25 * 100e-9, abs=1e-6)
    with pytest.raises(MeasureError):
        integrated_phase(time, np.full_like(time, 0.9), grid, curve, np.array([0.0, 200e-9]))
    with pytest.raises(MeasureError):
        integrated_phase(time, np.full(5, 0.9), grid, curve, at)


def test_tie_of_a_tone():
    grid, curve = tuning()
    # 50 kHz peak of frequency at 5 MHz, on an FFT bin of 1000 cycles
    time = np.arange(0, 10.05e-6, 0.1e-9)
    vtune = 0.9 + 50e3 / 100e6 * np.sin(2 * np.pi * 5e6 * time)
    at = np.arange(1000) * 10e-9 + 1.3e-9
    error = phase_tie(at, integrated_phase(time, vtune, grid, curve, at), F_OUT)
    expected = 50e3 / (2 * np.pi * 5e6 * F_OUT) / np.sqrt(2)
    assert tie_rms(error, 100e6) == pytest.approx(expected, rel=0.02)
    # the phase read against twice the frequency gives half the error
    halved = tie_rms(phase_tie(at, integrated_phase(time, vtune, grid, curve, at), 2 * F_OUT), 100e6)
    assert halved == pytest.approx(expected / 2, rel=0.02)
    # the same tone below the band's low end is left out
    slow = 0.9 + 50e3 / 100e6 * np.sin(2 * np.pi * 0.5e6 * time)
    error = phase_tie(at, integrated_phase(time, slow, grid, curve, at), F_OUT)
    assert tie_rms(error, 100e6) < 0.05 * expected


def test_tie_samples_the_phase_not_vtune():
    grid, curve = tuning()
    # 1 ns pulses on vtune each 10 ns, their height swinging at 5 MHz, read at their middle: vtune
    # there shows 10 times the frequency that the phase gathers over each cycle
    time = np.arange(0, 10.05e-6, 0.05e-9)
    cycle = np.floor(time / 10e-9 + 1e-6)
    inside = (time - cycle * 10e-9 > 4.5e-9) & (time - cycle * 10e-9 < 5.5e-9)
    vtune = 0.9 + 0.01 * (1 + np.sin(2 * np.pi * 5e6 * cycle * 10e-9)) * inside
    at = np.arange(1000) * 10e-9 + 5e-9
    error = phase_tie(at, integrated_phase(time, vtune, grid, curve, at), F_OUT)
    expected = 100e6 * 0.01 * 0.1 / (2 * np.pi * 5e6 * F_OUT) / np.sqrt(2)
    assert tie_rms(error, 100e6) == pytest.approx(expected, rel=0.05)


def test_tie_refuses_short_or_broken_input():
    with pytest.raises(MeasureError):
        tie_rms(np.zeros(20), 100e6)
    with pytest.raises(MeasureError):
        tie_rms(np.full(200, np.nan), 100e6)
    with pytest.raises(MeasureError):
        phase_tie(np.arange(100) * 1e-8, np.arange(99) * 237.0, F_OUT)
    with pytest.raises(MeasureError):
        phase_tie(np.arange(100) * 1e-8, np.arange(100) * 237.0, 0.0)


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


def test_settling_copy_agreement_reads_the_largest_vtune_gap():
    from loop import start_apart
    time = np.linspace(0, 2e-6, 2001)
    whole = {"time": time, "v(vtune)": 0.9 + 0.1 * np.sin(time * 1e7)}
    cut = time <= 1.5e-6
    copy = {"time": time[cut], "v(vtune)": whole["v(vtune)"][cut].copy()}
    assert start_apart(copy, whole) == pytest.approx(0.0, abs=1e-12)
    copy["v(vtune)"][700] += 2e-3
    assert start_apart(copy, whole) == pytest.approx(2e-3, rel=1e-6)
    # only the copy's span counts: a gap after its end is not read
    whole["v(vtune)"][1800] += 0.5
    assert start_apart(copy, whole) == pytest.approx(2e-3, rel=1e-6)
    copy["v(vtune)"][100] -= 4e-3
    assert start_apart(copy, whole) == pytest.approx(4e-3, rel=1e-6)
