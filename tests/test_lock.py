import numpy as np
import pytest

from lonsac.lock import lock_report, phase_lags, sample_moduli
from lonsac.measure import MeasureError

VDD = 1.8
STEP = 20e-12


def pulses(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def build(moduli, f_ref=100e6, lag=1.5e-9, slip=0.0, wide_at=(), vtune=0.9, drop=0):
    """A loop whose divider cycles hold `moduli`, VCO edges placed to match."""
    cycles = len(moduli)
    stop = cycles / f_ref
    time = np.arange(0, stop, STEP)
    ref_edges = np.arange(cycles) / f_ref + 1e-9
    div_edges = ref_edges + lag + slip * np.arange(cycles)
    clk_edges = []
    for k in range(1, cycles - 1):
        # cycle k runs on the p written after divider edge k - 1
        count = moduli[k - 1] - (drop if k == cycles // 2 else 0)
        clk_edges.extend(np.linspace(div_edges[k], div_edges[k + 1], count + 1)[1:] - 0.1e-9)
    clk = pulses(time, np.array(clk_edges), 0.15e-9)
    p_bits = []
    for bit in range(4):
        level = np.zeros_like(time)
        for k in range(cycles):
            value = (moduli[k] - 16) >> bit & 1
            end = div_edges[k + 1] if k + 1 < cycles else stop
            level[(time >= div_edges[k] + 0.5e-9) & (time < end + 0.5e-9)] = VDD * value
        p_bits.append(level)
    wide = pulses(time, np.array(wide_at), 2e-9)
    return dict(time=time, ref=pulses(time, ref_edges, 5e-9), div=pulses(time, div_edges, 1e-9),
                clk=clk, wide=wide, vtune=np.full_like(time, vtune), p_bits=p_bits)


def moduli(count=80, seed=1):
    rng = np.random.default_rng(seed)
    return list(rng.integers(20, 29, size=count))


def test_locked_loop_reads_locked():
    run = build(moduli())
    report = lock_report(**run, vdd=VDD, window=500e-9)
    assert report.locked == 1
    assert report.vco_count == report.moduli_sum
    assert report.lag_mean_ns == pytest.approx(1.5, abs=0.05)


def test_slipping_loop_reads_unlocked():
    run = build(moduli(), wide_at=[650e-9, 700e-9])
    assert lock_report(**run, vdd=VDD, window=500e-9).locked == 0


def test_missing_vco_edge_reads_unlocked():
    run = build(moduli(), drop=2)
    report = lock_report(**run, vdd=VDD, window=500e-9)
    assert report.locked == 0 and report.moduli_sum - report.vco_count == 2


def test_wrong_latency_is_caught():
    run = build(moduli(seed=3))
    assert lock_report(**run, vdd=VDD, window=500e-9, latency=1).locked == 1
    for latency in (0, 2):
        assert lock_report(**run, vdd=VDD, window=500e-9, latency=latency).locked == 0


def test_vtune_outside_window_reads_unlocked():
    for value in (0.2, 1.6):
        run = build(moduli(), vtune=value)
        assert lock_report(**run, vdd=VDD, window=500e-9).locked == 0


def test_sample_moduli_bit_order():
    time = np.linspace(0, 10e-9, 1001)
    bits = [np.full_like(time, VDD), np.zeros_like(time), np.zeros_like(time), np.full_like(time, VDD)]
    assert sample_moduli(time, bits, [1e-9], 1e-9)[0] == 16 + 9


def test_phase_lags_sign():
    run = build(moduli(20), lag=1.5e-9)
    _, lags = phase_lags(run["time"], run["ref"], run["div"], VDD)
    assert np.allclose(lags, 1.5e-9, atol=STEP)
    _, lags = phase_lags(run["time"], run["div"], run["ref"], VDD)
    assert np.allclose(lags, -1.5e-9, atol=STEP)


def test_short_run_fails():
    run = build(moduli(20))
    with pytest.raises(MeasureError):
        lock_report(**run, vdd=VDD, window=500e-9)


def test_dead_divider_fails():
    run = build(moduli())
    run["div"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        lock_report(**run, vdd=VDD, window=500e-9)
