import numpy as np
import pytest

from lonsac.lock import (LAG_TOLERANCE, TREND_LIMIT, division_counts, lock_report, phase_lags,
                         reference_cycles, sample_moduli, step_overlay)
from lonsac.measure import MeasureError

VDD = 1.8
F_REF = 100e6
PERIOD = 1 / F_REF
WORD = 23.7
F_OUT = WORD * F_REF
ZERO_LAG = 1.5e-9
STEP = 10e-12
RAMP = 40e-12


def mash111(cycles, word=WORD, bits=20):
    """Moduli of a MASH 1-1-1 from its cleared state."""
    frac = int(round((word - int(word)) * 2 ** bits))
    mask = 2 ** bits - 1
    acc = [0, 0, 0]
    c2_d = c3_d = c3_dd = 0
    moduli = []
    for _ in range(cycles):
        s1 = acc[0] + frac
        s2 = acc[1] + (s1 & mask)
        s3 = acc[2] + (s2 & mask)
        c1, c2, c3 = s1 >> bits, s2 >> bits, s3 >> bits
        acc = [s1 & mask, s2 & mask, s3 & mask]
        moduli.append(int(word) + c1 + c2 - c2_d + c3 - 2 * c3_d + c3_dd)
        c2_d, c3_dd, c3_d = c2, c3_d, c3
    return np.array(moduli)


def dither(cycles):
    """Div edge time error of the modulator's quantisation, per reference cycle."""
    moduli = mash111(cycles)
    return np.concatenate([[0.0], np.cumsum(moduli - WORD)[:-1]]) / F_OUT


def pulses(time, edges, width):
    """Rising edges at `edges`, each high for `width`, with linear ramps."""
    points_t, points_v = [time[0]], [0.0]
    for edge in np.sort(edges):
        points_t += [edge - RAMP / 2, edge + RAMP / 2, edge + width - RAMP / 2, edge + width + RAMP / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def run(lags, wide_at=(), vtune=0.9, extra_div=()):
    """Reference at 100 MHz and a div edge `lags[k]` after each reference edge."""
    cycles = len(lags)
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    ref_edges = 2e-9 + np.arange(cycles) * PERIOD
    div_edges = np.concatenate([ref_edges + np.asarray(lags), extra_div])
    return dict(time=time, ref=pulses(time, ref_edges, PERIOD / 2), div=pulses(time, div_edges, 0.8e-9),
                wide=pulses(time, np.array(wide_at), 2e-9), vtune=np.full_like(time, vtune))


def settling(cycles=300, start=1.0e-9, zero_lag=ZERO_LAG):
    """A loop settling from `start` off its balance point, with the modulator's dither."""
    k = np.arange(cycles)
    return zero_lag + start * np.exp(-k / 25) * np.cos(k / 20) + dither(cycles)


def test_locked_loop_reads_locked():
    report = lock_report(**run(settling()), vdd=VDD, zero_lag=ZERO_LAG)
    assert report.locked == 1
    assert report.lag_mean_ns == pytest.approx(ZERO_LAG * 1e9, abs=0.15)
    assert report.start_offset_ns == pytest.approx(1.0, abs=0.02)
    assert abs(report.trend_ns) < TREND_LIMIT * 1e9 / 3


def test_dither_trend_is_small():
    # the lock window's trend limit sits well above what the modulator's dither gives
    lags = dither(2000)
    trends = []
    for first in range(0, 1950, 10):
        part = lags[first:first + 50]
        trends.append(abs(np.polyfit(np.arange(50) * PERIOD, part, 1)[0] * 49 * PERIOD))
    assert max(trends) < 0.6 * TREND_LIMIT


def test_dead_pump_reads_unlocked():
    # vtune at a close preset, the VCO 1 MHz off: the lag drifts 1.5 to -0.3 ns inside the wide window
    cycles = 430
    drift = ZERO_LAG - np.arange(cycles) * PERIOD * 1e6 / F_OUT
    lags = drift + dither(cycles)
    assert lags[-50:].mean() == pytest.approx(-0.3e-9, abs=0.1e-9)
    report = lock_report(**run(lags), vdd=VDD, zero_lag=ZERO_LAG)
    assert report.locked == 0
    assert report.wide_rises == 0 and report.bad_cycles == 0


def test_dead_pump_through_balance_reads_unlocked():
    # started 1 ns off and drifting through the balance point in the window: only the trend shows it
    cycles = 300
    drift = ZERO_LAG + 1.2e-9 - np.arange(cycles) * 4e-12
    report = lock_report(**run(drift + dither(cycles)), vdd=VDD, zero_lag=ZERO_LAG)
    assert abs(report.lag_offset_ns) < LAG_TOLERANCE * 1e9
    assert abs(report.trend_ns) > TREND_LIMIT * 1e9
    assert report.locked == 0


def test_slipping_loop_reads_unlocked():
    # VCO 20 MHz slow with wide read as never set: div falls a whole period behind every 119 cycles
    cycles = 300
    waves = run(np.full(cycles, ZERO_LAG))
    div_period = PERIOD * F_OUT / (F_OUT - 20e6)
    edges = 2e-9 + ZERO_LAG + np.arange(cycles) * div_period
    waves["div"] = pulses(waves["time"], edges[edges < waves["time"][-1] - 1e-9], 0.8e-9)
    report = lock_report(**waves, vdd=VDD, zero_lag=ZERO_LAG)
    assert report.wide_rises == 0
    assert report.locked == 0 and report.bad_cycles > 0


def test_extra_div_edge_reads_unlocked():
    lags = settling()
    report = lock_report(**run(lags, extra_div=[2e-9 + 280 * PERIOD + 5.5e-9]), vdd=VDD, zero_lag=ZERO_LAG)
    assert report.locked == 0 and report.bad_cycles == 1


def test_wide_reads_unlocked():
    report = lock_report(**run(settling(), wide_at=[2e-9 + 290 * PERIOD]), vdd=VDD, zero_lag=ZERO_LAG)
    assert report.locked == 0 and report.wide_rises == 1


def test_swapped_edges_read_unlocked():
    waves = run(settling())
    waves["ref"], waves["div"] = waves["div"], waves["ref"]
    report = lock_report(**waves, vdd=VDD, zero_lag=ZERO_LAG)
    assert report.lag_mean_ns == pytest.approx(-ZERO_LAG * 1e9, abs=0.15)
    assert report.locked == 0


def test_factor_of_two_reads_unlocked():
    # settled at twice the balance lag, and a divider at half the rate
    assert lock_report(**run(settling(zero_lag=2 * ZERO_LAG)), vdd=VDD, zero_lag=ZERO_LAG).locked == 0
    assert lock_report(**run(settling()), vdd=VDD, zero_lag=2 * ZERO_LAG).locked == 0
    lags = settling()
    halved = run(lags)
    edges = 2e-9 + np.arange(0, len(lags), 2) * PERIOD + lags[::2]
    halved["div"] = pulses(halved["time"], edges, 0.8e-9)
    assert lock_report(**halved, vdd=VDD, zero_lag=ZERO_LAG).locked == 0


def test_start_near_balance_reads_unlocked():
    report = lock_report(**run(settling(start=0.5e-9)), vdd=VDD, zero_lag=ZERO_LAG)
    assert report.start_offset_ns == pytest.approx(0.5, abs=0.02)
    assert report.locked == 0


def test_start_below_balance_counts():
    assert lock_report(**run(settling(start=-1.1e-9)), vdd=VDD, zero_lag=ZERO_LAG).locked == 1


def test_vtune_outside_window_reads_unlocked():
    for value in (0.2, 1.6):
        assert lock_report(**run(settling(), vtune=value), vdd=VDD, zero_lag=ZERO_LAG).locked == 0


def test_short_run_fails():
    with pytest.raises(MeasureError):
        lock_report(**run(settling(40)), vdd=VDD, zero_lag=ZERO_LAG)


def test_dead_divider_fails():
    waves = run(settling())
    waves["div"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        lock_report(**waves, vdd=VDD, zero_lag=ZERO_LAG)


def test_reference_cycles_sign_and_count():
    waves = run(np.full(20, 1.2e-9))
    _, counts, lags = reference_cycles(waves["time"], waves["ref"], waves["div"], VDD)
    assert np.all(counts == 1)
    assert np.allclose(lags, 1.2e-9, atol=2e-12)
    _, _, lags = reference_cycles(waves["time"], waves["div"], waves["ref"], VDD)
    assert np.allclose(lags, -1.2e-9, atol=2e-12)


def test_phase_lags_sign():
    waves = run(np.full(20, 1.5e-9))
    _, lags = phase_lags(waves["time"], waves["ref"], waves["div"], VDD)
    assert np.allclose(lags, 1.5e-9, atol=2e-12)


def test_sample_moduli_bit_order():
    time = np.linspace(0, 10e-9, 1001)
    bits = [np.full_like(time, VDD), np.zeros_like(time), np.zeros_like(time), np.full_like(time, VDD)]
    assert sample_moduli(time, bits, [1e-9], 1e-9)[0] == 16 + 9


def divided(moduli, drop_at=None):
    """Div edges whose cycles hold `moduli` VCO edges, p bits set after each div edge."""
    cycles = len(moduli)
    t_vco = 1 / F_OUT
    div_edges = [2e-9]
    for modulus in moduli[:-1]:
        div_edges.append(div_edges[-1] + modulus * t_vco)
    div_edges = np.array(div_edges)
    time = np.arange(0, div_edges[-1] + 3e-9, 2e-12)
    clk_edges = 2e-9 - 0.05e-9 + np.arange(1, int(round((div_edges[-1] - 2e-9) / t_vco)) + 1) * t_vco
    if drop_at is not None:
        clk_edges = np.delete(clk_edges, drop_at)
    p_bits = []
    for bit in range(4):
        level = np.zeros_like(time)
        # cycle k + 1 runs on the p written after edge k
        for k in range(cycles - 1):
            value = (moduli[k + 1] - 16) >> bit & 1
            end = div_edges[k + 1] if k + 1 < cycles else time[-1]
            level[(time >= div_edges[k] + 0.5e-9) & (time < end + 0.5e-9)] = VDD * value
        p_bits.append(level)
    return time, pulses(time, clk_edges, t_vco / 2), pulses(time, div_edges, 0.8e-9), p_bits, div_edges


def test_division_counts_match():
    moduli = mash111(30)
    time, clk, div, p_bits, edges = divided(moduli)
    counts, read = division_counts(time, clk, div, p_bits, VDD, edges[3] - 1e-10, edges[-1] + 1e-10)
    assert len(counts) == len(read) == len(edges) - 4
    assert np.array_equal(counts, read)
    assert np.array_equal(read, moduli[3:3 + len(read)])


def test_division_counts_catch_a_missing_edge_and_latency():
    moduli = mash111(30)
    time, clk, div, p_bits, edges = divided(moduli, drop_at=200)
    counts, read = division_counts(time, clk, div, p_bits, VDD, edges[3] - 1e-10, edges[-1] + 1e-10)
    assert np.sum(counts != read) == 1
    time, clk, div, p_bits, edges = divided(moduli)
    for latency in (0, 2):
        counts, read = division_counts(time, clk, div, p_bits, VDD, edges[3] - 1e-10, edges[-1] + 1e-10,
                                       latency=latency)
        assert np.any(counts != read)


def model_rows(lags, vtune=0.9):
    return np.column_stack([np.arange(1, len(lags) + 1), lags, np.full(len(lags), vtune)])


def test_step_overlay_starts_at_first_regular_cycle():
    edges = np.arange(8) * PERIOD
    counts = np.array([0, 2, 1, 1, 0, 1, 1, 1])
    lags = np.array([np.nan, 3e-9, 2e-9, 1.8e-9, np.nan, 1.6e-9, 1.5e-9, 1.4e-9])
    at, run_lags, model_lags, model_vtune = step_overlay(edges, counts, lags, model_rows([2e-9, 1.9e-9, 1.7e-9]))
    assert np.allclose(at, edges[2:5])
    assert np.allclose(run_lags[:2], [2e-9, 1.8e-9])
    assert np.allclose(model_lags, [2e-9, 1.9e-9, 1.7e-9])
    assert np.allclose(model_vtune, 0.9)


def test_step_overlay_takes_the_shorter_of_both():
    edges = np.arange(10) * PERIOD
    counts = np.ones(10, dtype=int)
    lags = np.linspace(2e-9, 1e-9, 10)
    assert len(step_overlay(edges, counts, lags, model_rows(np.full(4, 1e-9)))[0]) == 4
    assert len(step_overlay(edges[:5], counts[:5], lags[:5], model_rows(np.full(9, 1e-9)))[0]) == 5


def test_step_overlay_refuses_bad_input():
    edges = np.arange(6) * PERIOD
    lags = np.full(6, 1.5e-9)
    with pytest.raises(MeasureError):
        step_overlay(edges, np.full(6, 2), lags, model_rows(lags))
    shifted = model_rows(lags)
    shifted[:, 0] += 1
    with pytest.raises(MeasureError):
        step_overlay(edges, np.ones(6, dtype=int), lags, shifted)
    with pytest.raises(MeasureError):
        step_overlay(edges, np.ones(6, dtype=int), lags, model_rows(lags)[:, :2])
