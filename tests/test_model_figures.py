import math

import numpy as np
import pytest

from lonsac.measure import MeasureError
from lonsac.model_figures import (band_curves, curves_from_params, cycle_charges, delays_after,
                                  fractional_spur_dbc,
                                  edge_error, filter_values, kvco_at, pump_figures, read_params,
                                  stair_frequencies, threshold, tone_amplitude, vtune_for,
                                  warm_up_offset, worst, write_params)

GRID = np.linspace(0.35, 1.45, 5)
VMID = 0.9


def shape(kvco, bend):
    return kvco * (GRID - VMID) + bend * (GRID - VMID) ** 2


def test_band_curves_interpolate_in_band_index():
    vmid_freqs = 2.3e9 + 20e6 * np.arange(16)
    measured = {0: 2.3e9 + shape(40e6, 0.0), 8: 2.46e9 + shape(80e6, 10e6), 15: 2.6e9 + shape(60e6, 0.0)}
    curves = band_curves(vmid_freqs, GRID, measured, VMID)
    # every band passes through its own vmid frequency
    assert np.allclose([np.interp(VMID, GRID, curve) for curve in curves], vmid_freqs)
    # band 4 lies half-way between bands 0 and 8 in shape
    assert np.allclose(curves[4] - vmid_freqs[4], shape(60e6, 5e6))
    assert np.allclose(curves[8] - vmid_freqs[8], shape(80e6, 10e6))
    assert np.allclose(curves[12] - vmid_freqs[12], shape(80e6 - 20e6 * 4 / 7, 10e6 * 3 / 7))


def test_band_curves_refuse_bad_input():
    good = {0: 2.3e9 + shape(40e6, 0), 15: 2.6e9 + shape(60e6, 0)}
    with pytest.raises(MeasureError):
        band_curves(np.ones(15), GRID, good, VMID)
    with pytest.raises(MeasureError):
        band_curves(np.ones(16), GRID, {0: good[0]}, VMID)
    with pytest.raises(MeasureError):
        band_curves(np.ones(16), GRID, {0: good[0][:-1], 15: good[15]}, VMID)
    with pytest.raises(MeasureError):
        band_curves(np.ones(16), GRID[::-1], good, VMID)


def test_kvco_and_inverse():
    curve = 2.4e9 + shape(50e6, 0)
    assert kvco_at(GRID, curve, 0.7) == pytest.approx(50e6)
    assert vtune_for(GRID, curve, 2.4e9 + 10e6) == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        vtune_for(GRID, curve, 2.5e9)


def test_stair_frequency_of_known_clock():
    time = np.arange(0, 12e-9, 2e-12)
    clock = np.sin(2 * np.pi * 2.4e9 * time)
    assert stair_frequencies(time, clock, 0.0, [(7e-9, 12e-9)])[0] == pytest.approx(2.4e9, rel=1e-4)
    with pytest.raises(MeasureError):
        stair_frequencies(time, clock, 0.0, [(11e-9, 12e-9)])


def test_tone_amplitude_with_drift():
    time = np.linspace(0, 200e-9, 500)
    value = 3e-12 * np.sin(2 * np.pi * 10e6 * time + 0.4) + 1e-3 * time + 2e-12
    assert tone_amplitude(time, value, 10e6) == pytest.approx(3e-12, rel=0.01)
    with pytest.raises(MeasureError):
        tone_amplitude(time[:50], value[:50], 10e6)


def test_pushing_from_edges():
    # a VCO pushed by 1 MHz peak at 10 MHz: time error peak 1 MHz / (2 pi 10 MHz 2.4 GHz)
    f0, fm, dev = 2.4e9, 10e6, 1e6
    edges = []
    phase, t, step = 0.0, 0.0, 1e-12
    while t < 200e-9:
        phase += (f0 + dev * math.sin(2 * math.pi * fm * t)) * step
        t += step
        if phase >= len(edges) + 1:
            edges.append(t)
    error, freq = edge_error(np.array(edges))
    peak = tone_amplitude(np.array(edges), error, fm)
    assert freq == pytest.approx(f0, rel=1e-4)
    assert peak == pytest.approx(dev / (2 * math.pi * fm * f0), rel=0.03)


def test_delays_after():
    at, delay = delays_after([1.2, 2.3, 3.1, 4.25, 5.2], [1.0, 2.0, 3.0, 4.0, 5.0])
    assert np.allclose(delay, [0.2, 0.3, 0.1, 0.25, 0.2])


def test_pump_figures_known_currents():
    up, down, offs = 100e-6, 110e-6, 1.5e-9
    lags = np.array([-1.5, -1.0, -0.5, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]) * 1e-9
    charges = np.where(lags > 0, up * lags - down * offs, -down * (offs - lags))
    result = pump_figures(lags, charges)
    assert result["up_a"] == pytest.approx(up)
    assert result["down_a"] == pytest.approx(down)
    assert result["mismatch"] == pytest.approx(0.1)
    assert result["balance_s"] == pytest.approx(down * offs / up)
    assert result["offset_s"] == pytest.approx(offs)
    # a swapped sign shows as a failure
    with pytest.raises(MeasureError):
        pump_figures(lags, -charges)


def test_warm_up_offset_reads_the_lag_error():
    up, down, offs = 300e-6, 310e-6, 1.5e-9
    pump = {"up_a": up, "balance_s": down * offs / up}
    lags = np.array([1.5e-9, 1.5e-9, 1.5e-9])
    settled = up * lags - down * offs
    assert warm_up_offset(lags, settled, pump) == pytest.approx(0.0, abs=1e-15)
    # 30 fC short on the second cycle is 0.1 ns early at 300 uA, and the larger error wins
    shifted = settled + np.array([10e-15, -30e-15, 0.0])
    assert warm_up_offset(lags, shifted, pump) == pytest.approx(-0.1e-9)
    assert warm_up_offset(lags[::-1], shifted[::-1], pump) == pytest.approx(-0.1e-9)
    # a detector started with dn set carries a whole cycle of dn current
    stuck = np.full(3, -down * 10e-9)
    assert warm_up_offset(lags, stuck, pump) == pytest.approx(-(down * 10e-9 / up + 1.5e-9 - pump["balance_s"]))
    # on a pump balanced at the cycles' own lag, half the up current reads twice the error
    balanced = {"up_a": up / 2, "balance_s": 1.5e-9}
    assert warm_up_offset(lags, np.array([0.0, -30e-15, 0.0]), balanced) == pytest.approx(-0.2e-9)


def test_warm_up_offset_refuses_bad_input():
    pump = {"up_a": 300e-6, "balance_s": 1.5e-9}
    with pytest.raises(MeasureError):
        warm_up_offset([1.5e-9, 1.5e-9], [0.0], pump)
    with pytest.raises(MeasureError):
        warm_up_offset([1.5e-9], [float("nan")], pump)
    with pytest.raises(MeasureError):
        warm_up_offset([-0.5e-9], [0.0], pump)
    with pytest.raises(MeasureError):
        warm_up_offset([1.5e-9], [0.0], {"up_a": -1e-6, "balance_s": 1.5e-9})
    with pytest.raises(MeasureError):
        warm_up_offset([1.5e-9], [0.0], {"balance_s": 1.5e-9})


def test_cycle_charges():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time > 2e-9) & (time < 4e-9), 1e-3, 0.0)
    charges = cycle_charges(time, current, [0.0, 10e-9], 10e-9)
    assert charges[0] == pytest.approx(2e-12, rel=0.01)
    assert charges[1] == pytest.approx(0.0, abs=1e-16)
    with pytest.raises(MeasureError):
        cycle_charges(time, current, [15e-9], 10e-9)


def test_threshold_either_order():
    assert threshold([3.0, 3.5, 4.0, 4.5], [0, 0, 1, 1]) == pytest.approx(3.75)
    assert threshold([4.5, 4.0, 3.5, 3.0], [1, 1, 0, 0]) == pytest.approx(3.75)
    with pytest.raises(MeasureError):
        threshold([3.0, 3.5, 4.0], [0, 1, 0])


def test_filter_values_from_ideal_network():
    c1, r2, c2, r3, c3 = 1.5e-12, 18e3, 47e-12, 15e3, 0.6e-12
    freq = np.logspace(4, 8, 21)
    s = 2j * np.pi * freq
    admittance = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3))
    v_in = 1 / admittance
    v_zero = v_in / (1 + s * r2 * c2)
    v_tune = v_in / (1 + s * r3 * c3)
    values = filter_values(freq, v_in, v_zero, v_tune)
    for name, want in (("c1_f", c1), ("r2_ohm", r2), ("c2_f", c2), ("r3_ohm", r3), ("c3_f", c3)):
        assert values[name] == pytest.approx(want, rel=1e-3)


def test_params_round_trip_and_garbled_input(tmp_path):
    path = tmp_path / "params.txt"
    write_params(path, {"vdd": 1.8, "vco_points": 2, "vco_vt_0": 0.35, "vco_vt_1": 1.45,
                        **{f"vco_f_{b}_{k}": 2.3e9 + b * 1e7 + k * 5e7 for b in range(16) for k in range(2)}},
                 ["test"])
    params = read_params(path)
    assert params["vdd"] == 1.8
    grid, curves = curves_from_params(params)
    assert curves.shape == (16, 2) and grid[1] == 1.45
    (tmp_path / "bad.txt").write_text("vdd 1.8\nf_ref one\n")
    with pytest.raises(MeasureError):
        read_params(tmp_path / "bad.txt")
    with pytest.raises(MeasureError):
        read_params(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("vco_points 3\nvco_vt_0 1\n")
    with pytest.raises(MeasureError):
        curves_from_params(read_params(tmp_path / "short.txt"))
    with pytest.raises(MeasureError):
        write_params(tmp_path / "nan.txt", {"vdd": float("nan")})


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 3.0}, max) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}, max) == ("b", 3.0)
    assert worst({"a": 1.0, "b": 3.0}, min) == ("a", 1.0)
    assert worst({"b": 3.0, "a": 1.0}, min) == ("a", 1.0)
    with pytest.raises(MeasureError):
        worst({}, max)
    with pytest.raises(MeasureError):
        worst({"a": float("nan")}, max)


def spur_case(amplitude, delay=2, count=1024, word=24.01):
    rng = np.random.default_rng(3)
    moduli = rng.integers(22, 27, count).astype(float)
    running = np.cumsum(moduli - word) / (word * 100e6)
    quantisation = np.concatenate([np.zeros(delay), running[:count - delay]])
    tone = 100e6 * 37 / count
    lags = 1.5e-9 + quantisation + amplitude * np.sin(2 * np.pi * tone * np.arange(count) / 100e6)
    return lags, moduli, tone


def test_fractional_spur_reads_a_known_tone():
    lags, moduli, tone = spur_case(1e-12)
    dbc, freq = fractional_spur_dbc(lags, moduli, 24.01, 2.401e9, 100e6)
    assert freq == pytest.approx(tone)
    assert dbc == pytest.approx(20 * math.log10(math.pi * 2.401e9 * 1e-12), abs=0.1)
    double, _ = fractional_spur_dbc(*spur_case(2e-12)[:2], 24.01, 2.401e9, 100e6)
    assert double - dbc == pytest.approx(6.02, abs=0.1)


def test_fractional_spur_needs_the_modulus_delay():
    lags, moduli, _ = spur_case(1e-12, delay=1)
    dbc, _ = fractional_spur_dbc(lags, moduli, 24.01, 2.401e9, 100e6)
    assert dbc > -20


def test_fractional_spur_refuses_short_or_garbled_input():
    lags, moduli, _ = spur_case(1e-12)
    with pytest.raises(MeasureError):
        fractional_spur_dbc(lags[:100], moduli[:100], 24.01, 2.401e9, 100e6)
    with pytest.raises(MeasureError):
        fractional_spur_dbc(lags, moduli[:-1], 24.01, 2.401e9, 100e6)
    lags[5] = np.nan
    with pytest.raises(MeasureError):
        fractional_spur_dbc(lags, moduli, 24.01, 2.401e9, 100e6)
