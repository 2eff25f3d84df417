import math

import numpy as np
import pytest

from lonsac.cycle_loop import CycleLoop, Pump, trim_cycles, trim_target
from lonsac.loop_response import (Filter, closed_loop, highpass, icp_for_bandwidth,
                                  supply_jitter_pp)
from lonsac.measure import MeasureError

# second-order loop: R2 and C2 alone, wn^2 = Icp Kvco / (N C2), 2 zeta wn = Icp Kvco R2 / N
SECOND = Filter(c1=0.0, r2=10e3, c2=100e-12, r3=0.0, c3=0.0)
KVCO, DIVIDE = 100e6, 24


def textbook(icp, filt=SECOND):
    gain = icp * KVCO / DIVIDE
    wn = math.sqrt(gain / filt.c2)
    zeta = gain * filt.r2 / (2 * wn)
    spread = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    w = np.logspace(4, 10, 200001)
    magnitude = (wn ** 4 + (2 * zeta * wn * w) ** 2) / ((wn ** 2 - w ** 2) ** 2 + (2 * zeta * wn * w) ** 2)
    return bandwidth, 10 * math.log10(magnitude.max())


@pytest.mark.parametrize("icp", [50e-6, 200e-6])
def test_second_order_bandwidth_and_peaking(icp):
    bandwidth, peaking = textbook(icp)
    response = closed_loop(SECOND, icp, KVCO, DIVIDE, points=20000)
    assert response.bandwidth == pytest.approx(bandwidth, rel=0.005)
    assert response.peaking_db == pytest.approx(peaking, abs=0.02)


def test_factor_of_two_in_gain_shows():
    low = closed_loop(SECOND, 100e-6, KVCO, DIVIDE)
    high = closed_loop(SECOND, 200e-6, KVCO, DIVIDE)
    assert high.bandwidth / low.bandwidth > 1.4


def test_plan_filter_matches_the_plan():
    # the plan's filter at 220 uA and 50 MHz/V with 0.7 pF of wells: 2.0 MHz, 1.3 dB, 56 degrees
    plan = Filter(1.5e-12, 18e3, 47e-12, 15e3, 0.6e-12, 0.7e-12)
    response = closed_loop(plan, 220e-6, 50e6, 24)
    assert response.bandwidth == pytest.approx(2.0e6, rel=0.03)
    assert response.peaking_db == pytest.approx(1.35, abs=0.15)
    assert response.phase_margin_deg == pytest.approx(55, abs=2)


def test_wells_raise_peaking():
    lean = closed_loop(Filter(1.5e-12, 18e3, 47e-12, 15e3, 0.6e-12, 0.4e-12), 220e-6, 50e6, 24)
    heavy = closed_loop(Filter(1.5e-12, 18e3, 47e-12, 15e3, 0.6e-12, 1.1e-12), 220e-6, 50e6, 24)
    assert heavy.peaking_db > lean.peaking_db + 0.1


def test_icp_for_bandwidth_inverts():
    icp = icp_for_bandwidth(SECOND, KVCO, DIVIDE, 2e6)
    assert closed_loop(SECOND, icp, KVCO, DIVIDE).bandwidth == pytest.approx(2e6, rel=1e-3)


def test_highpass_passes_above_and_blocks_below():
    assert highpass(SECOND, 100e-6, KVCO, DIVIDE, 1e3) < 0.01
    assert highpass(SECOND, 100e-6, KVCO, DIVIDE, 500e6) == pytest.approx(1, abs=0.01)


def test_supply_jitter_known_answer():
    # 1 MHz/V at 5 mV peak and 10 MHz on 2.4 GHz: 5 kHz / (2 pi 10 MHz 2.4 GHz) = 33.2 fs peak
    vco_only = supply_jitter_pp(1e6, 0.0, 10e-3, 10e6, 2.4e9, 1.0)
    assert vco_only == pytest.approx(2 * 5e3 / (2 * math.pi * 10e6 * 2.4e9), rel=1e-6)
    assert supply_jitter_pp(0.0, 40e-12, 10e-3, 10e6, 2.4e9, 1.0) == pytest.approx(0.4e-12)
    assert supply_jitter_pp(2e6, 0.0, 10e-3, 10e6, 2.4e9, 0.5) == pytest.approx(vco_only)


def test_bad_values_fail():
    with pytest.raises(MeasureError):
        closed_loop(Filter(1e-12, -1.0, 47e-12, 15e3, 0.6e-12), 100e-6, KVCO, DIVIDE)
    with pytest.raises(MeasureError):
        closed_loop(Filter(1e-12, float("nan"), 47e-12, 15e3, 0.6e-12), 100e-6, KVCO, DIVIDE)
    with pytest.raises(MeasureError):
        closed_loop(SECOND, 0.0, KVCO, DIVIDE)
    with pytest.raises(MeasureError):
        supply_jitter_pp(float("nan"), 0.0, 10e-3, 10e6, 2.4e9, 1.0)


PLAN = Filter(1.5e-12, 18e3, 47e-12, 15e3, 0.6e-12, 0.7e-12)


def test_cycle_loop_holds_its_balance():
    pump = Pump(200e-6, 200e-6, 1.5e-9)
    lags = CycleLoop(PLAN, pump, 50e6, 100e6, 24).run([0] * 30)
    assert np.allclose(lags, 1.5e-9, atol=1e-13)


def test_cycle_loop_step_moves_lag_one_vco_period():
    pump = Pump(200e-6, 200e-6, 1.5e-9)
    lags = CycleLoop(PLAN, pump, 50e6, 100e6, 24).run([0] * 5 + [1] + [0] * 5)
    assert lags[6] - lags[5] == pytest.approx(1 / 2.4e9, rel=0.02)


def test_trim_response_slows_with_less_gain():
    fast = trim_target(PLAN, Pump(300e-6, 300e-6, 1.5e-9), 50e6, 100e6, 24, 1.5e-9)
    slow = trim_target(PLAN, Pump(100e-6, 100e-6, 1.5e-9), 50e6, 100e6, 24, 1.5e-9)
    assert slow > fast


def test_trim_cycles_needs_a_held_change():
    assert trim_cycles([2, 2, 0, 2, 0, 0, 0], 1) == 3
    assert trim_cycles([0, 0, 2, 0, 2, 2, 2], 1) == 3
    with pytest.raises(MeasureError):
        trim_cycles([2, 2, 0, 2, 0, 2, 0], 1)
