import math

import numpy as np
import pytest

from lonsac.measure import MeasureError
from lonsac.supply import SUPPLY_FILES, fit_window, read_supply_run, supply_response, tone_fit


def test_tone_fit_recovers_amplitude_and_phase():
    time = np.linspace(0, 400e-9, 2001)
    value = 3e-3 * np.cos(2 * np.pi * 10e6 * time - 0.7) + 0.9
    amplitude, drift = tone_fit(time, value, 10e6)
    assert abs(amplitude) == pytest.approx(3e-3, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_tone_fit_removes_a_drift_twenty_times_the_tone():
    time = np.linspace(0, 400e-9, 4001)
    drift = 60e3 * np.exp(-time / 300e-9)
    value = 2.4e9 + 3e3 * np.sin(2 * np.pi * 10e6 * time) + drift
    amplitude, span = tone_fit(time, value, 10e6)
    assert abs(amplitude) == pytest.approx(3e3, rel=0.02)
    assert span == pytest.approx(drift.max() - drift.min(), rel=0.02)


def test_tone_fit_tells_a_factor_of_two_and_the_sign():
    time = np.linspace(0, 400e-9, 2001)
    one, _ = tone_fit(time, np.sin(2 * np.pi * 10e6 * time), 10e6)
    two, _ = tone_fit(time, -2 * np.sin(2 * np.pi * 10e6 * time), 10e6)
    assert two / one == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "backwards", "short", "few", "shapes"])
def test_tone_fit_refuses_garbled_input(case):
    time = np.linspace(0, 400e-9, 2001)
    value = np.sin(2 * np.pi * 10e6 * time)
    if case == "nan":
        value[100] = np.nan
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "short":
        time, value = time[:200], value[:200]
    elif case == "few":
        time, value = time[::400], value[::400]
    elif case == "shapes":
        value = value[:-1]
    with pytest.raises(MeasureError):
        tone_fit(time, value, 10e6)


def test_fit_window_whole_periods():
    assert fit_window(20e-9, 245e-9) == pytest.approx((20e-9, 220e-9))
    assert fit_window(20e-9, 220e-9) == pytest.approx((20e-9, 220e-9))
    with pytest.raises(MeasureError):
        fit_window(20e-9, 110e-9)


def supply_run(push=20e6, delay_per_v=30e-12, stop=240e-9, step=4e-12, drift=0.0, settle=200e-9, sign=1):
    """Tank, clock and supply of a pushed oscillator with a buffer whose delay follows the supply.

    `drift` (Hz) is a frequency settling away with a time constant of `settle`; `sign` -1 inverts
    the supply sine.
    """
    time = np.arange(0, stop, step)
    supply = 1.8 + sign * 5e-3 * np.sin(2 * np.pi * 10e6 * time)
    freq = 2.4e9 + push * (supply - 1.8) + drift * np.exp(-time / settle)
    phase = 2 * np.pi * np.cumsum(freq) * step
    tank = 0.6 * np.sin(phase)
    delay = 50e-12 + delay_per_v * (supply - 1.8)
    clock = 0.7 + 0.7 * np.tanh(4 * np.sin(phase - 2 * np.pi * 2.4e9 * delay))
    return time, tank, clock, supply


def pair(**options):
    return supply_run(**options), supply_run(sign=-1, **options)


def test_pushing_and_delay_of_a_known_pair():
    figures = supply_response(*pair(), start=20e-9)
    assert figures["pushing_hz_per_v"] == pytest.approx(20e6, rel=0.02)
    assert figures["buffer_s_per_v"] == pytest.approx(30e-12, rel=0.05)
    assert figures["supply_pp_v"] == pytest.approx(10e-3, rel=1e-3)
    assert figures["periods"] == 2
    one = supply_response(*pair(stop=130e-9), start=20e-9)
    assert one["periods"] == 1
    assert one["pushing_hz_per_v"] == pytest.approx(20e6, rel=0.02)
    assert one["buffer_s_per_v"] == pytest.approx(30e-12, rel=0.05)
    assert figures["tone_hz"] == pytest.approx(0.1e6, rel=0.02)
    assert figures["drift_hz"] < 0.01 * figures["tone_hz"]


def test_factor_of_two_and_sign_of_pushing_and_delay():
    figures = supply_response(*pair(push=-40e6, delay_per_v=-60e-12), start=20e-9)
    assert figures["pushing_hz_per_v"] == pytest.approx(-40e6, rel=0.02)
    assert figures["buffer_s_per_v"] == pytest.approx(-60e-12, rel=0.05)


def test_either_run_first_gives_the_same_figures():
    rising, falling = pair()
    figures = supply_response(falling, rising, start=20e-9)
    assert figures["pushing_hz_per_v"] == pytest.approx(20e6, rel=0.02)
    assert figures["supply_pp_v"] == pytest.approx(10e-3, rel=1e-3)


def test_common_settling_drops_out_and_is_reported():
    # the tank settles by 20 MHz, two hundred times the tone, with a 100 ns time constant
    figures = supply_response(*pair(drift=20e6, settle=100e-9), start=20e-9)
    assert figures["pushing_hz_per_v"] == pytest.approx(20e6, rel=0.02)
    assert figures["buffer_s_per_v"] == pytest.approx(30e-12, rel=0.05)
    assert figures["drift_hz"] == pytest.approx(20e6 * (math.exp(-0.2) - math.exp(-2.2)), rel=0.05)


def test_under_one_period_fails():
    with pytest.raises(MeasureError):
        supply_response(*pair(stop=110e-9), start=20e-9)


def test_runs_not_inverted_fail():
    rising, _ = pair()
    with pytest.raises(MeasureError):
        supply_response(rising, supply_run(), start=20e-9)
    with pytest.raises(MeasureError):
        supply_response(rising, supply_run(sign=-0.5), start=20e-9)


def test_dead_clock_or_tank_fails():
    (time, tank, clock, supply), falling = pair()
    with pytest.raises(MeasureError):
        supply_response((time, tank, np.full_like(clock, 1.4), supply), falling, start=20e-9)
    with pytest.raises(MeasureError):
        supply_response((time, 1e-3 * np.sin(2 * np.pi * 1e6 * time), clock, supply), falling, start=20e-9)


def test_flat_supply_fails():
    (time, tank, clock, _), (_, tank_2, clock_2, _) = pair()
    flat = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        supply_response((time, tank, clock, flat), (time, tank_2, clock_2, flat), start=20e-9)


def test_garbled_run_fails():
    (time, tank, clock, supply), falling = pair()
    with pytest.raises(MeasureError):
        supply_response((time, tank[:-1], clock, supply), falling, start=20e-9)
    tank = tank.copy()
    tank[500] = np.nan
    with pytest.raises(MeasureError):
        supply_response((time, tank, clock, supply), falling, start=20e-9)


def test_supply_files_round_trip_and_garbled(tmp_path):
    for name, (time, tank, clock, supply) in zip(SUPPLY_FILES, pair()):
        columns = [time, tank / 2, time, -tank / 2, time, clock, time, supply]
        np.savetxt(tmp_path / name, np.column_stack(columns))
    assert read_supply_run(tmp_path, 20e-9)["pushing_hz_per_v"] == pytest.approx(20e6, rel=0.02)
    np.savetxt(tmp_path / SUPPLY_FILES[1], np.column_stack(columns[:6]))
    with pytest.raises(MeasureError):
        read_supply_run(tmp_path, 20e-9)
    (tmp_path / SUPPLY_FILES[1]).unlink()
    with pytest.raises(MeasureError):
        read_supply_run(tmp_path, 20e-9)
