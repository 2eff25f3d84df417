import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from lonsac.isf import (MeasureError, cycle_phase, fourier_fit, fourier_mean_rms, fourier_value,  # noqa: E402
                        hajimiri_lee_dbc, kick_response, phase_noise_dbc, rms_jitter, slow_rate, white_rate)

BOLTZMANN_TEMP = 1.380649e-23 * 300

# van der Pol tank: 1 GHz, 1 nH, Q 10, twice the start-up conductance, 1 V amplitude
F0 = 1e9
INDUCTANCE = 1e-9
CAPACITANCE = 1 / ((2 * math.pi * F0) ** 2 * INDUCTANCE)
RESISTANCE = 10 / (2 * math.pi * F0 * CAPACITANCE)
G1 = 2 / RESISTANCE
G3 = 4 / (3 * RESISTANCE)
STEPS = 100
SPACING = 8.05
KICKS = 20


def van_der_pol(charge):
    """Tank voltage of the oscillator, kicked by `charge` into its node every SPACING cycles, and
    the kicks' times; RK4 from its steady swing."""
    step = 1 / (F0 * STEPS)

    def slope(v, i):
        return (-i - v / RESISTANCE + G1 * v - G3 * v ** 3) / CAPACITANCE, v / INDUCTANCE

    v, i = 0.0, -1.0 / math.sqrt(INDUCTANCE / CAPACITANCE)
    total = int((SPACING * (KICKS + 1) + 2) * STEPS)
    kick_steps = [int((2 + SPACING * k) * STEPS) for k in range(KICKS)]
    kicks = set(kick_steps)
    trace = np.empty(total)
    for n in range(total):
        if n in kicks:
            v += charge / CAPACITANCE
        trace[n] = v
        a_v, a_i = slope(v, i)
        b_v, b_i = slope(v + step / 2 * a_v, i + step / 2 * a_i)
        c_v, c_i = slope(v + step / 2 * b_v, i + step / 2 * b_i)
        d_v, d_i = slope(v + step * c_v, i + step * c_i)
        v += step / 6 * (a_v + 2 * b_v + 2 * c_v + d_v)
        i += step / 6 * (a_i + 2 * b_i + 2 * c_i + d_i)
    time = np.arange(total) * step
    return time, trace, np.array(kick_steps) * step


@pytest.fixture(scope="module")
def runs():
    charge = 0.01 * CAPACITANCE
    time, reference, kicks = van_der_pol(0.0)
    found, phases = {}, {}
    for scale in (1, 2, -1):
        _, kicked, _ = van_der_pol(scale * charge)
        phases[scale], found[scale], _ = kick_response(time, reference, time, kicked, kicks)
    return charge, phases, found, reference


def synthetic(kick_times, steps, frequency=2.4e9, stop=None):
    stop = stop or kick_times[-1] + 10 / frequency
    time = np.linspace(0, stop, int(stop * frequency * 200))
    phase = np.zeros_like(time)
    for kick, jump in zip(kick_times, steps):
        phase[time >= kick] += jump
    return time, np.sin(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time + phase)


def test_synthetic_steps_give_their_isf():
    frequency, charge = 2.4e9, 50e-15
    kick_times = 2e-9 + np.arange(30) * (8 + 1 / 30) / frequency

    def sensitivity(x):
        return 1e11 * (np.cos(x) + 0.3 * np.sin(2 * x) + 0.1)

    phases, steps, lead = [], [], 0.0
    for kick in kick_times:
        phases.append(2 * np.pi * ((kick * frequency) % 1) + lead)
        steps.append(sensitivity(phases[-1]) * charge)
        lead += steps[-1]
    phases, steps = np.mod(phases, 2 * np.pi), np.array(steps)
    time, reference, kicked = synthetic(kick_times, steps)
    measured, shifts, spreads = kick_response(time, reference, time, kicked, kick_times)
    assert np.allclose(shifts, steps, atol=0.01 * 1e11 * charge)
    assert np.all(spreads < 1e-3 * 1e11 * charge)
    assert np.allclose(np.angle(np.exp(1j * (measured - phases))), 0, atol=0.01)
    fit = fourier_fit(measured, shifts / charge, 4)
    assert np.allclose(fit[0][:2], [0.1e11, 1e11], rtol=0.02)
    assert fit[1][2] == pytest.approx(0.3e11, rel=0.02)
    mean, rms = fourier_mean_rms(fit)
    assert mean == pytest.approx(0.1e11, rel=0.02)
    assert rms == pytest.approx(1e11 * math.sqrt(0.01 + 0.5 + 0.045), rel=0.02)


def test_lc_tank_isf_is_cosine_over_its_charge(runs):
    charge, phases, found, reference = runs
    amplitude = np.max(reference[len(reference) // 2:])
    fit = fourier_fit(phases[1], found[1] / charge, 4)
    assert fit[0][1] == pytest.approx(1 / (CAPACITANCE * amplitude), rel=0.03)
    # the limiter turns a little of each kick's amplitude step into phase, a quadrature term of 4%
    assert abs(fit[1][1]) < 0.05 / (CAPACITANCE * amplitude)
    assert np.allclose(fourier_value(fit, phases[1]), found[1] / charge, atol=0.03 / (CAPACITANCE * amplitude))


def test_double_charge_doubles_the_shift(runs):
    charge, phases, found, _ = runs
    single = fourier_fit(phases[1], found[1] / charge, 4)
    double = fourier_fit(phases[2], found[2] / charge, 4)
    points = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    assert np.allclose(fourier_value(double, points), 2 * fourier_value(single, points),
                       atol=0.03 * np.abs(single[0][1]))
    assert np.max(np.abs(found[2])) == pytest.approx(2 * np.max(np.abs(found[1])), rel=0.02)


def test_swapped_kick_swaps_the_shift(runs):
    charge, phases, found, _ = runs
    single = fourier_fit(phases[1], found[1] / charge, 4)
    swapped = fourier_fit(phases[-1], found[-1] / charge, 4)
    points = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    assert np.allclose(fourier_value(swapped, points), -fourier_value(single, points),
                       atol=0.03 * np.abs(single[0][1]))
    assert swapped[0][1] < 0 < single[0][1]


def test_white_tank_noise_gives_leeson(runs):
    charge, phases, found, reference = runs
    amplitude = np.max(reference[len(reference) // 2:])
    fit = fourier_fit(phases[1], found[1] / charge, 4)
    points = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    density = np.full(points.size, 4 * BOLTZMANN_TEMP / RESISTANCE)
    none = np.zeros(points.size)
    rate = white_rate(fourier_value(fit, points), none, density, none, density)
    offset = np.array([1e5, 1e6, 1e7])
    power = amplitude ** 2 / (2 * RESISTANCE)
    quality = 2 * math.pi * F0 * RESISTANCE * CAPACITANCE
    leeson = 10 * np.log10(2 * BOLTZMANN_TEMP / power * (F0 / (2 * quality * offset)) ** 2)
    assert np.allclose(phase_noise_dbc(offset, np.full(3, rate)), leeson, atol=0.3)


def test_white_source_across_the_nodes_counts_both_ends():
    points = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    s_p, s_n, density = np.cos(points), -np.cos(points), np.full(32, 1e-22)
    across = white_rate(s_p, s_n, density, density, np.zeros(32))
    common = white_rate(s_p, s_n, density, density, 4 * density)
    assert across == pytest.approx(2e-22, rel=1e-9)
    assert common == pytest.approx(0, abs=1e-30)
    with pytest.raises(MeasureError):
        white_rate(s_p, s_n, density, -density, density)


def test_slow_source_gives_the_flicker_corner():
    q_max, points = 2e-12, np.linspace(0, 2 * np.pi, 32, endpoint=False)
    sensitivity = (0.2 + np.cos(points)) / q_max
    density, corner = 1e-22, 1e6
    offset = np.array([1e4, 1e5, 1e6, 1e7])
    none = np.zeros(points.size)
    white = white_rate(sensitivity, none, np.full(32, density), none, np.full(32, density))
    slow = np.array([slow_rate(sensitivity, none, np.full(32, density * corner / f), none,
                               np.full(32, density * corner / f)) for f in offset])
    total = phase_noise_dbc(offset, white + slow)
    closed = hajimiri_lee_dbc(offset, math.sqrt(0.04 + 0.5), density, q_max, 0.2, corner)
    assert np.allclose(total, closed, atol=0.01)


@pytest.mark.parametrize("polarity", [1, -1])
def test_slow_source_keeps_the_sign_of_its_two_transfers(polarity):
    points = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    s_p, s_n = np.cos(points) + 0.3, np.cos(points + np.pi) + 0.3
    h_p, h_n = polarity * (0.5 + 0.4 * np.cos(points)), polarity * (0.4 * np.sin(points) - 0.5)
    rate = slow_rate(s_p, s_n, h_p ** 2, h_n ** 2, (h_p + h_n) ** 2)
    assert rate == pytest.approx(np.mean(s_p * h_p + s_n * h_n) ** 2, rel=1e-9)
    assert rate != pytest.approx(np.mean(s_p * np.abs(h_p) + s_n * np.abs(h_n)) ** 2, rel=0.1)


def test_jitter_of_known_spectra():
    flat = rms_jitter(np.array([1e3, 1e6]), np.array([-100.0, -100.0]), 2.4e9)
    assert flat == pytest.approx(math.sqrt(2e-10 * (1e6 - 1e3)) / (2 * math.pi * 2.4e9), rel=1e-9)
    falling = rms_jitter(np.array([1e5, 1e7]), np.array([-90.0, -130.0]), 2.4e9)
    assert falling == pytest.approx(math.sqrt(2 * 1e-9 * 1e10 * (1 / 1e5 - 1 / 1e7)) / (2 * math.pi * 2.4e9),
                                    rel=1e-9)
    inside = rms_jitter(np.array([1e5, 1e7]), np.array([-90.0, -130.0]), 2.4e9, 1e6, 5e6)
    assert inside == pytest.approx(math.sqrt(2 * 1e-9 * 1e10 * (1 / 1e6 - 1 / 5e6)) / (2 * math.pi * 2.4e9),
                                   rel=1e-9)
    on_grid = rms_jitter(np.array([1e5, 1e6, 1e7]), np.array([-90.0, -110.0, -130.0]), 2.4e9, 1e6, 1e7)
    assert on_grid == pytest.approx(math.sqrt(2 * 1e-9 * 1e10 * (1 / 1e6 - 1 / 1e7)) / (2 * math.pi * 2.4e9),
                                    rel=1e-9)
    with pytest.raises(MeasureError):
        rms_jitter(np.array([1e5, 1e7]), np.array([-90.0, -130.0]), 2.4e9, 1e4, 5e6)


def test_garbled_or_missing_waveforms_fail():
    kick_times = 2e-9 + np.arange(5) * 8.2 / 2.4e9
    time, reference, kicked = synthetic(kick_times, np.full(5, 0.01), stop=25e-9)
    garbled = kicked.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        kick_response(time, reference, time, garbled, kick_times)
    with pytest.raises(MeasureError):
        kick_response(time, reference, time, np.zeros_like(kicked), kick_times)
    with pytest.raises(MeasureError):
        kick_response(time, reference, time[:-5], kicked, kick_times)
    with pytest.raises(MeasureError):
        kick_response(np.array([]), np.array([]), time, kicked, kick_times)
    with pytest.raises(MeasureError):
        kick_response(time, reference, time, kicked, kick_times[0] + np.arange(5) * 1e-9)
    with pytest.raises(MeasureError):
        kick_response(time, reference, time, np.sin(2 * np.pi * 2.4e9 * time + 2.0), kick_times)
    with pytest.raises(MeasureError):
        fourier_fit(np.zeros(12), np.ones(12), 4)
