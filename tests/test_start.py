import math

import numpy as np
import pytest

from lonsac.measure import MeasureError
from lonsac.model_figures import settle_time, tank_frequency


# settling

def exponential(tau, final=1.4, start=0.0):
    time = np.linspace(0, 20e-6, 2001)
    return time, final + (start - final) * np.exp(-time / tau)


def test_settle_time_of_an_exponential():
    # within 10 mV of a 1.4 V step after tau ln(140)
    time, value = exponential(2e-6)
    assert settle_time(time, value, 1.4, 10e-3) == pytest.approx(2e-6 * math.log(140), rel=1e-3)


def test_settle_time_tells_a_factor_of_two():
    slow = settle_time(*exponential(2e-6), 1.4, 10e-3)
    fast = settle_time(*exponential(1e-6), 1.4, 10e-3)
    assert slow / fast == pytest.approx(2, rel=1e-2)


def test_settle_time_takes_the_last_exit_either_side():
    # an overshoot that leaves the band again, from below and from above
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    rising = np.array([0.0, 1.5, 1.0, 0.99, 1.03, 1.0])
    assert settle_time(time, rising, 1.0, 0.02) == pytest.approx(4.0 + 0.01 / 0.03)
    falling = 2.0 - rising
    assert settle_time(time, falling, 1.0, 0.02) == pytest.approx(4.0 + 0.01 / 0.03)


def test_settle_time_of_sparse_windows():
    # frequencies at a few times after enable against 6.25 MHz
    times = np.array([0.5, 1.0, 2.0, 4.0])
    freqs = 2.28e9 + np.array([0.0, 40e6, 10e6, 2e6]) - 2.28e9 * np.array([1, 0, 0, 0])
    assert settle_time(times, freqs, 2.28e9, 6.25e6) == pytest.approx(2.0 + 2.0 * 3.75 / 8)


def test_settle_time_within_from_the_start():
    time, value = exponential(1e-9)
    assert settle_time(time[1:], value[1:], 1.4, 10e-3) == time[1]


def test_settle_time_refuses_what_it_cannot_judge():
    time, value = exponential(2e-6)
    with pytest.raises(MeasureError):
        settle_time(time, value, 1.4, 1e-3 * 0.001)
    with pytest.raises(MeasureError):
        settle_time(time, value[:-1], 1.4, 10e-3)
    with pytest.raises(MeasureError):
        settle_time(time, np.where(time > 1e-6, np.nan, value), 1.4, 10e-3)
    with pytest.raises(MeasureError):
        settle_time(time[::-1], value, 1.4, 10e-3)
    with pytest.raises(MeasureError):
        settle_time(time, value, 1.4, 0.0)
    with pytest.raises(MeasureError):
        settle_time(time, value, float("nan"), 10e-3)
    with pytest.raises(MeasureError):
        settle_time(time[:1], value[:1], 1.4, 10e-3)


# tank frequency

def tank(freq, swing, stop=12e-9, step=4e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, swing * np.sin(2 * math.pi * freq * time + 0.3)


def test_tank_frequency_known_answer():
    time, value = tank(2.28e9, 0.7)
    assert tank_frequency(time, value, 7e-9, 12e-9) == pytest.approx(2.28e9, rel=2e-4)
    time, value = tank(1.14e9, 0.7)
    assert tank_frequency(time, value, 7e-9, 12e-9) == pytest.approx(1.14e9, rel=2e-4)


def test_tank_at_rest_reads_zero():
    time, value = tank(2.28e9, 0.01)
    assert tank_frequency(time, value, 7e-9, 12e-9) == 0.0


def test_tank_frequency_refuses_short_or_sparse_records():
    time, value = tank(2.28e9, 0.7, stop=10e-9)
    with pytest.raises(MeasureError):
        tank_frequency(time, value, 7e-9, 12e-9)
    # a swinging record with too few crossings in the window
    time, value = tank(0.3e9, 0.7)
    with pytest.raises(MeasureError):
        tank_frequency(time, value, 7e-9, 12e-9)
