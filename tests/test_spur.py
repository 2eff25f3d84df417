import math

import numpy as np
import pytest

from lonsac.measure import MeasureError
from lonsac.spur import (flag_threshold, fourier_amplitude, ramp_threshold, settle_time, spur_dbc,
                         zero_charge_lag)


def ripple(amplitude, freq, stop=200e-9, points=40001, drift=0.0, phase=0.4):
    time = np.linspace(0, stop, points)
    return time, 0.9 + drift * time + amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_amplitude_of_known_sine():
    time, value = ripple(1e-3, 100e6)
    assert fourier_amplitude(time, value, 100e6, 20e-9, 10) == pytest.approx(1e-3, rel=1e-3)


def test_second_harmonic_is_not_the_reference_tone():
    time, value = ripple(1e-3, 200e6)
    assert fourier_amplitude(time, value, 100e6, 20e-9, 10) < 1e-6


def test_amplitude_on_uneven_steps():
    time = np.unique(np.concatenate([np.linspace(0, 200e-9, 20001), np.linspace(50.00001e-9, 51e-9, 500)]))
    value = 0.9 + 2e-3 * np.cos(2 * np.pi * 100e6 * time)
    assert fourier_amplitude(time, value, 100e6, 30e-9, 12) == pytest.approx(2e-3, rel=1e-3)


def test_drift_is_taken_out():
    time, value = ripple(1e-4, 100e6, drift=1e4)
    assert fourier_amplitude(time, value, 100e6, 20e-9, 10) == pytest.approx(1e-4, rel=1e-2)


def test_spur_of_known_tone():
    # 1 mV at 100 MHz with 100 MHz/V: beta = 1e-3, sideband beta/2 = -66.02 dBc
    assert spur_dbc(100e6, 1e-3, 100e6) == pytest.approx(20 * math.log10(5e-4), abs=1e-9)
    assert spur_dbc(200e6, 1e-3, 100e6) - spur_dbc(100e6, 1e-3, 100e6) == pytest.approx(6.0206, abs=1e-3)


def test_window_outside_the_waveform_fails():
    time, value = ripple(1e-3, 100e6)
    with pytest.raises(MeasureError):
        fourier_amplitude(time, value, 100e6, 150e-9, 10)


def test_garbled_waveform_fails():
    time, value = ripple(1e-3, 100e6)
    with pytest.raises(MeasureError):
        fourier_amplitude(time, value[:-5], 100e6, 20e-9, 10)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        fourier_amplitude(time, value, 100e6, 20e-9, 10)
    with pytest.raises(MeasureError):
        fourier_amplitude(time[::-1], value, 100e6, 20e-9, 10)
    with pytest.raises(MeasureError):
        fourier_amplitude(time[:2], value[:2], 100e6, 0, 1)


def test_spur_refuses_no_tone():
    with pytest.raises(MeasureError):
        spur_dbc(100e6, 0.0, 100e6)


def test_zero_charge_lag_rising_crossing():
    lags = np.array([0.6, 0.9, 1.2, 1.5, 1.8, 2.1]) * 1e-9
    charges = 50e-6 * (lags - 1.37e-9)
    assert zero_charge_lag(lags, charges) == pytest.approx(1.37e-9, abs=1e-15)
    assert zero_charge_lag(lags[::-1], charges[::-1]) == pytest.approx(1.37e-9, abs=1e-15)


def test_zero_charge_lag_refuses_the_wrong_sign():
    lags = np.array([0.6, 0.9, 1.2, 1.5, 1.8, 2.1]) * 1e-9
    with pytest.raises(MeasureError):
        zero_charge_lag(lags, -50e-6 * (lags - 1.37e-9))


def test_zero_charge_lag_needs_a_crossing():
    lags = np.array([0.6, 0.9, 1.2]) * 1e-9
    with pytest.raises(MeasureError):
        zero_charge_lag(lags, 50e-6 * (lags + 1e-9))
    with pytest.raises(MeasureError):
        zero_charge_lag(lags, [1.0, np.nan, 2.0])


def test_flag_threshold():
    lags = [2.7, 2.85, 3.0, 3.15, 3.3]
    assert flag_threshold(lags, [0, 0, 1, 1, 1]) == pytest.approx(2.925)
    assert flag_threshold(lags[::-1], [1, 1, 1, 0, 0]) == pytest.approx(2.925)


def test_flag_that_does_not_change_once_fails():
    with pytest.raises(MeasureError):
        flag_threshold([1, 2, 3, 4], [0, 1, 0, 1])
    with pytest.raises(MeasureError):
        flag_threshold([1, 2, 3], [0, 0, 0])
    with pytest.raises(MeasureError):
        flag_threshold([1, 2, 3], [1, 1, 0])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 1e-6, 0.0, 0.9 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    # 10 mV of 0.9 V after ln(90) time constants
    assert settle_time(time, value, 0.9, 0.01, 1e-6) == pytest.approx(1e-6 * math.log(90), rel=1e-3)


def test_unsettled_waveform_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(time, 0.9 * time / 1e-6 * 0.5, 0.9, 0.01, 0.0)


def ramp_and_flag(threshold, delay, rising=True, vdd=1.8):
    """A ramp 0.2 to 1.6 V and back over 2 us each way, and a comparator flag `delay` behind it."""
    time = np.linspace(0, 4.2e-6, 42001)
    ramp = np.interp(time, [0, 0.1e-6, 2.1e-6, 2.2e-6, 4.2e-6], [0.2, 0.2, 1.6, 1.6, 0.2])
    seen = np.interp(time - delay, time, ramp)
    flag = np.where(seen > threshold, vdd, 0.0) if rising else np.where(seen > threshold, 0.0, vdd)
    return time, ramp, flag


def test_ramp_threshold_takes_out_the_delay():
    # 20 ns behind a 0.7 mV/ns ramp puts the two crossings 14 mV either side
    time, ramp, flag = ramp_and_flag(1.35, 20e-9)
    threshold, half_gap = ramp_threshold(time, ramp, flag, 0.9, rising=True)
    assert threshold == pytest.approx(1.35, abs=1e-3)
    assert half_gap == pytest.approx(0.014, abs=1e-3)
    time, ramp, flag = ramp_and_flag(0.45, 20e-9, rising=False)
    assert ramp_threshold(time, ramp, flag, 0.9, rising=False)[0] == pytest.approx(0.45, abs=1e-3)


def test_ramp_threshold_refuses_the_wrong_sense():
    time, ramp, flag = ramp_and_flag(0.45, 20e-9, rising=False)
    with pytest.raises(MeasureError):
        ramp_threshold(time, ramp, flag, 0.9, rising=True)


def test_ramp_threshold_needs_one_crossing_each_way():
    time, ramp, flag = ramp_and_flag(1.35, 0.0)
    stuck = np.where(time < 1.5e-6, 0.0, 1.8)
    with pytest.raises(MeasureError):
        ramp_threshold(time, ramp, stuck, 0.9, rising=True)
    never = np.zeros_like(time)
    with pytest.raises(MeasureError):
        ramp_threshold(time, ramp, never, 0.9, rising=True)
    chatter = flag.copy()
    chatter[(time > 0.5e-6) & (time < 0.6e-6)] = 1.8
    with pytest.raises(MeasureError):
        ramp_threshold(time, ramp, chatter, 0.9, rising=True)


def test_ramp_threshold_refuses_garbled_input():
    time, ramp, flag = ramp_and_flag(1.35, 0.0)
    with pytest.raises(MeasureError):
        ramp_threshold(time, ramp, flag[:-1], 0.9, rising=True)
    with pytest.raises(MeasureError):
        ramp_threshold(time, np.where(time < 1e-6, np.nan, ramp), flag, 0.9, rising=True)
    with pytest.raises(MeasureError):
        ramp_threshold(time, time, flag, 0.9, rising=True)
