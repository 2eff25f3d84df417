"""Pushing and buffer delay per volt from two runs with a sine on the supply, one inverted."""

import math
from pathlib import Path

import numpy as np

from lonsac.measure import MeasureError, crossings, load_wrdata

RIPPLE_FREQ = 10e6
MIN_PERIODS = 1
DRIFT_ORDER = 3
# the tank's amplitude is up 10 ns after the VCO bench's kick; its slower settling is common
SUPPLY_START = 30e-9
SUPPLY_FILES = ("supply_rising.dat", "supply_falling.dat")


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
    # a whole ripple period of tank cycles spans one tank cycle less than the period
    if (time[-1] - time[0]) * freq < 0.9:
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


def edge_series(time, tank, clock, begin, end, min_periods):
    """Each tank period's frequency at its middle, and each tank edge's delay to the next clock edge,
    over `begin` to `end`: (middles, frequencies, edge times, delays)."""
    inside = (time >= begin) & (time <= end)
    if clock[inside].max() - clock[inside].min() < 0.2:
        raise MeasureError("clock swing under 0.2 V: the buffer does not switch")
    level = 0.5 * (clock[inside].max() + clock[inside].min())
    edges = crossings(time, tank, 0.0)
    edges = edges[(edges >= begin) & (edges <= end)]
    if len(edges) < 20 * min_periods:
        raise MeasureError(f"{len(edges)} tank edges in {min_periods} supply periods: not oscillating")
    periods = np.diff(edges)
    if periods.max() > 1.5 * np.median(periods):
        raise MeasureError("a tank period is 1.5 times the median: a missed crossing")

    # delay from each tank edge to the next clock edge; one that wraps past a period is the next edge's
    clock_edges = crossings(time, clock, level)
    later = np.searchsorted(clock_edges, edges, side="right")
    keep = later < len(clock_edges)
    if keep.sum() < 0.9 * len(edges):
        raise MeasureError("the clock has too few edges after the tank's")
    delays = clock_edges[later[keep]] - edges[keep]
    period = float(np.median(periods))
    delays -= period * np.round((delays - np.median(delays)) / period)
    return 0.5 * (edges[1:] + edges[:-1]), 1 / periods, edges[keep], delays


def checked(run):
    time, *waves = (np.asarray(wave, dtype=float) for wave in run)
    if len(waves) != 3 or any(wave.shape != time.shape for wave in waves):
        raise MeasureError("each supply run needs tank, clock and supply, one value for each time")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *waves]) or np.any(np.diff(time) <= 0):
        raise MeasureError("a supply run holds non-finite values or times out of order")
    return time, *waves


def supply_response(rising, falling, start, freq=RIPPLE_FREQ, min_periods=MIN_PERIODS):
    """Pushing and buffer delay per volt from two runs, the second with the supply sine inverted.

    Each run is (time, tank, clock, supply). Both start the same way, so the tank's own settling is
    common to them and drops out of their half difference, which is fitted at `freq` over whole
    periods from `start` with a linear drift and divided by the first run's fitted sine. The common
    part's drift over the window is returned too, to be read against the tone.
    """
    rising, falling = checked(rising), checked(falling)
    begin, end = fit_window(start, min(rising[0][-1], falling[0][-1]), freq, min_periods)
    series = [edge_series(time, tank, clock, begin, end, min_periods) for time, tank, clock, _ in (rising, falling)]
    amplitudes = []
    for time, _, _, supply in (rising, falling):
        inside = (time >= begin) & (time <= end)
        amplitudes.append(tone_fit(time[inside], supply[inside], freq, drift_order=1)[0])
    if abs(amplitudes[0]) < 1e-4:
        raise MeasureError(f"supply sine of {2 * abs(amplitudes[0]) * 1e3:.3g} mV pp is too small")
    if abs(amplitudes[1] + amplitudes[0]) > 0.05 * abs(amplitudes[0]):
        raise MeasureError("the second run's supply sine is not the first's inverted")

    (middles, inst, edge_times, delays), (middles_2, inst_2, edge_times_2, delays_2) = series
    inst_2 = np.interp(middles, middles_2, inst_2)
    delays_2 = np.interp(edge_times, edge_times_2, delays_2)
    tone, _ = tone_fit(middles, 0.5 * (inst - inst_2), freq, drift_order=1)
    delay_tone, _ = tone_fit(edge_times, 0.5 * (delays - delays_2), freq, drift_order=1)
    _, drift = tone_fit(middles, 0.5 * (inst + inst_2), freq)
    return {
        "pushing_hz_per_v": signed(tone / amplitudes[0]),
        "buffer_s_per_v": signed(delay_tone / amplitudes[0]),
        "supply_pp_v": 2 * abs(amplitudes[0]),
        "frequency_hz": float(np.mean(inst)),
        "tone_hz": abs(tone),
        "drift_hz": drift,
        "start_s": begin,
        "periods": round((end - begin) * freq),
    }


def read_supply_run(folder, start=SUPPLY_START):
    """supply_response of the wrdata files of the two runs (tank's two sides, clk_out and vdd)."""
    runs = []
    for name in SUPPLY_FILES:
        time, (outp, outn, clock, supply) = load_wrdata(Path(folder) / name, 4, drop_repeats=True)
        runs.append((time, outp - outn, clock, supply))
    return supply_response(*runs, start)
