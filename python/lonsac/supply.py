"""Pushing and buffer delay per volt from a run with a sine on the supply."""

import math
from pathlib import Path

import numpy as np

from lonsac.measure import MeasureError, crossings, load_wrdata

RIPPLE_FREQ = 10e6
MIN_PERIODS = 4
DRIFT_ORDER = 3
# vtune, and with it the tank, settles for a few hundred ns after the VCO bench's kick
SUPPLY_START = 100e-9


def tone_fit(time, value, freq, drift_order=DRIFT_ORDER):
    """Complex amplitude of `value` at `freq`, and the span of its drift, by least squares.

    `value` is taken as the real part of amplitude * exp(j 2 pi freq t) plus a polynomial in time
    of `drift_order`. The drift's span is the polynomial's greatest less its least over the record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("a tone fit needs one value for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a tone fit needs finite values")
    if len(time) < 4 * (drift_order + 3) or np.any(np.diff(time) <= 0):
        raise MeasureError("a tone fit needs enough samples at increasing times")
    if (time[-1] - time[0]) * freq < 1:
        raise MeasureError("the record is shorter than one period of the tone")
    span = time[-1] - time[0]
    centred = (time - 0.5 * (time[0] + time[-1])) / span
    drift = np.column_stack([centred ** order for order in range(drift_order + 1)])
    angle = 2 * np.pi * freq * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), drift])
    coef, *_ = np.linalg.lstsq(basis, value, rcond=None)
    trend = drift @ coef[2:]
    return complex(coef[0], -coef[1]), float(trend.max() - trend.min())


def fit_window(start, stop, freq=RIPPLE_FREQ, min_periods=MIN_PERIODS):
    """(start, end) of the most whole periods of `freq` from `start` that end by `stop`."""
    periods = math.floor((stop - start) * freq * (1 + 1e-9))
    if periods < min_periods:
        raise MeasureError(f"only {max(periods, 0)} periods of {freq:.4g} Hz after {start * 1e9:.1f} ns, "
                           f"at least {min_periods} needed")
    return start, start + periods / freq


def signed(value):
    """Magnitude of a complex ratio with the sign of its in-phase part."""
    return float(math.copysign(abs(value), value.real))


def supply_response(time, tank, clock, supply, start, freq=RIPPLE_FREQ, min_periods=MIN_PERIODS):
    """Pushing and buffer delay per volt over whole periods of the supply sine from `start`.

    The frequency of each tank period (between rising zero crossings) and the delay from each
    rising tank crossing to the next rising mid crossing of the clock are fitted at `freq` with a
    cubic drift, and divided by the supply's own fitted amplitude. The frequency's drift over
    the window is returned too, to be read against the tone.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in (tank, clock, supply)]
    if any(wave.shape != time.shape for wave in arrays):
        raise MeasureError("tank, clock and supply need one value for each time")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *arrays]) or np.any(np.diff(time) <= 0):
        raise MeasureError("the supply run holds non-finite values or times out of order")
    tank, clock, supply = arrays
    begin, end = fit_window(start, time[-1], freq, min_periods)
    inside = (time >= begin) & (time <= end)
    if clock[inside].max() - clock[inside].min() < 0.2:
        raise MeasureError("clock swing under 0.2 V: the buffer does not switch")
    level = 0.5 * (clock[inside].max() + clock[inside].min())

    edges = crossings(time, tank, 0.0)
    edges = edges[(edges >= begin) & (edges <= end)]
    clock_edges = crossings(time, clock, level)
    if len(edges) < 20 * min_periods:
        raise MeasureError(f"{len(edges)} tank edges in {min_periods} supply periods: not oscillating")
    periods = np.diff(edges)
    inst = 1 / periods
    if periods.max() > 1.5 * np.median(periods):
        raise MeasureError("a tank period is 1.5 times the median: a missed crossing")

    # delay from each tank edge to the next clock edge; one that wraps past a period is the next edge's
    later = np.searchsorted(clock_edges, edges, side="right")
    keep = later < len(clock_edges)
    if keep.sum() < 0.9 * len(edges):
        raise MeasureError("the clock has too few edges after the tank's")
    delays = clock_edges[later[keep]] - edges[keep]
    period = float(np.median(periods))
    delays -= period * np.round((delays - np.median(delays)) / period)

    supply_amp, _ = tone_fit(time[inside], supply[inside], freq, drift_order=1)
    if abs(supply_amp) < 1e-4:
        raise MeasureError(f"supply sine of {2 * abs(supply_amp) * 1e3:.3g} mV pp is too small")
    tone, drift = tone_fit(0.5 * (edges[1:] + edges[:-1]), inst, freq)
    delay_tone, delay_drift = tone_fit(edges[keep], delays, freq)
    return {
        "pushing_hz_per_v": signed(tone / supply_amp),
        "buffer_s_per_v": signed(delay_tone / supply_amp),
        "supply_pp_v": 2 * abs(supply_amp),
        "frequency_hz": float(np.mean(inst)),
        "tone_hz": abs(tone),
        "drift_hz": drift,
        "delay_drift_s": delay_drift,
        "start_s": begin,
        "periods": round((end - begin) * freq),
    }


def read_supply_run(path, start=SUPPLY_START):
    """supply_response of a wrdata file of the tank's two sides, clk_out and vdd."""
    time, (outp, outn, clock, supply) = load_wrdata(Path(path), 4, drop_repeats=True)
    return supply_response(time, outp - outn, clock, supply, start)
