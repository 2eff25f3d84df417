"""Reference spur, pump balance and flag thresholds from the pump benches' waveforms."""

import math

import numpy as np

from lonsac.measure import MeasureError, crossings, samples


def fourier_amplitude(time, value, freq, start, cycles):
    """Peak amplitude of the `freq` component of `value` over `cycles` whole periods from `start`.

    A drift over the window (the filter still charging) is taken out as the straight line through
    the window's two ends, which leaves a periodic waveform unchanged.
    """
    time, value = samples(time, value, least=3, what="time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"{cycles} is not a whole number of cycles")
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    # at least 20 points a period, on a grid that holds both ends exactly
    count = int(cycles) * 400
    grid = np.linspace(start, stop, count + 1)
    points = np.interp(grid, time, value)
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 20 * cycles:
        raise MeasureError(f"{np.count_nonzero(inside)} simulated points over {cycles} cycles")
    points = points - (points[0] + (points[-1] - points[0]) * (grid - start) / (stop - start))
    phase = 2 * np.pi * freq * (grid - start)
    weight = np.full(grid.size, 1.0)
    weight[0] = weight[-1] = 0.5
    span = stop - start
    step = span / count
    real = 2 / span * np.sum(weight * points * np.cos(phase)) * step
    imag = 2 / span * np.sum(weight * points * np.sin(phase)) * step
    return float(math.hypot(real, imag))


def spur_dbc(kvco, amplitude, f_ref):
    """Sideband of narrowband FM by a tone of `amplitude` volts at f_ref on vtune, in dBc."""
    if not (kvco > 0 and amplitude > 0 and f_ref > 0):
        raise MeasureError(f"spur needs positive Kvco, amplitude and frequency, got {kvco}, {amplitude}, {f_ref}")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def zero_charge_lag(lags, charges):
    """Lag at which the net charge a cycle crosses zero going positive, linearly interpolated.

    The pump delivers more charge the later div comes, so the balance point is where the charge
    rises through zero. Exactly one such crossing must lie inside the swept lags.
    """
    lags, charges = samples(lags, charges, least=2, what="lags and charges")
    order = np.argsort(lags)
    lags, charges = lags[order], charges[order]
    rising = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    falling = np.nonzero((charges[:-1] > 0) & (charges[1:] <= 0))[0]
    if len(rising) != 1 or len(falling):
        raise MeasureError(f"net charge crosses zero {len(rising)} times rising and {len(falling)} times falling")
    k = rising[0]
    return float(lags[k] - charges[k] * (lags[k + 1] - lags[k]) / (charges[k + 1] - charges[k]))


def flag_threshold(values, flags):
    """Mid-point between the last value that leaves a flag clear and the first that sets it.

    The flags must read clear and then set as the value grows, once each.
    """
    values = np.asarray(values, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if values.shape != flags.shape or values.size < 2:
        raise MeasureError("values and flags differ in length, or hold fewer than two points")
    order = np.argsort(values)
    values, flags = values[order], flags[order]
    steps = np.diff(flags.astype(int))
    if np.any(steps < 0) or np.count_nonzero(steps) != 1:
        raise MeasureError(f"flag does not change once from clear to set: {flags.astype(int).tolist()}")
    k = int(np.nonzero(steps)[0][0])
    return float(0.5 * (values[k] + values[k + 1]))


def settle_time(time, value, target, band, start):
    """Time after `start` at which `value` last enters target +- band and stays there to the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value differ in length, or hold too few points")
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"still {value[-1] - target:+.4g} from the target at the end")
    if not outside.size:
        return 0.0
    k = outside[-1]
    # interpolate the entry between the last point outside and the first inside
    edge = target + band * np.sign(value[k] - target)
    t_in = time[k] + (edge - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
    return float(max(t_in - start, 0.0))


def ramp_threshold(time, ramp, flag, level, rising):
    """Level of `ramp` at which `flag` crosses `level`, from a ramp that rises and then falls.

    `rising` tells whether the flag rises as the ramp rises. It must cross once on each slope, the
    other way on the way down, and the threshold is the mean of the two ramp levels, so a
    comparator's delay, which moves them apart, drops out. Returns the threshold and half the gap
    between the two levels.
    """
    time, ramp, flag = samples(time, ramp, flag, least=5, what="time, ramp and flag")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    top = int(np.argmax(ramp))
    if top == 0 or top == time.size - 1 or np.any(np.diff(ramp[:top + 1]) < 0) or np.any(np.diff(ramp[top:]) > 0):
        raise MeasureError("the ramp does not rise and then fall")
    levels = []
    for part, direction in ((slice(0, top + 1), rising), (slice(top, None), not rising)):
        found = crossings(time[part], flag[part], level, rising=direction)
        other = crossings(time[part], flag[part], level, rising=not direction)
        if len(found) != 1 or len(other):
            slope = "rising" if part.start == 0 else "falling"
            raise MeasureError(f"the flag crosses {len(found)} times the expected way and {len(other)} times the "
                               f"other way on the {slope} ramp")
        levels.append(float(np.interp(found[0], time, ramp)))
    return 0.5 * (levels[0] + levels[1]), 0.5 * abs(levels[0] - levels[1])
