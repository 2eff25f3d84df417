import math

import numpy as np
import pytest

from lonsac.measure import MeasureError
from lonsac.spur import (flag_threshold, fourier_amplitude, settle_time, spur_dbc,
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
