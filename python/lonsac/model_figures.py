"""Block figures for the loop model: tuning curves, pushing, pump charge, filter values, params file."""

import math
from pathlib import Path

import numpy as np

from lonsac.measure import MeasureError, crossings, samples

BANDS = 16


# tuning curves

def stair_frequencies(time, clock, level, windows):
    """Mean frequency of `clock` over each (begin, end) window, from its rising crossings."""
    edges = crossings(time, clock, level)
    result = []
    for begin, end in windows:
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 5:
            raise MeasureError(f"window at {begin:.3g} s: only {len(inside)} edges")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def band_curves(vmid_freqs, grid, measured, vmid):
    """All 16 bands on one vtune grid from vmid frequencies and a few measured curves.

    `measured` maps a band to its frequencies on `grid`. Each band's curve is its own vmid
    frequency plus the measured curves' offsets from their vmid frequencies, interpolated
    linearly in band index between the measured bands.
    """
    vmid_freqs = np.asarray(vmid_freqs, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if vmid_freqs.shape != (BANDS,) or not np.all(np.isfinite(vmid_freqs)):
        raise MeasureError("need 16 finite vmid frequencies")
    if len(grid) < 3 or np.any(np.diff(grid) <= 0) or not grid[0] <= vmid <= grid[-1]:
        raise MeasureError("the vtune grid must rise and span vmid")
    if len(measured) < 2:
        raise MeasureError("need at least two measured bands")
    bands = sorted(measured)
    offsets = []
    for band in bands:
        curve = np.asarray(measured[band], dtype=float)
        if curve.shape != grid.shape or not np.all(np.isfinite(curve)):
            raise MeasureError(f"band {band}: curve does not match the grid")
        offsets.append(curve - np.interp(vmid, grid, curve))
    offsets = np.array(offsets)
    curves = np.empty((BANDS, len(grid)))
    for band in range(BANDS):
        offset = np.array([np.interp(band, bands, offsets[:, k]) for k in range(len(grid))])
        curves[band] = vmid_freqs[band] + offset
    return curves


def kvco_at(grid, curve, vtune):
    """Slope of a tuning curve at vtune (Hz/V), from the two grid points either side."""
    grid = np.asarray(grid, dtype=float)
    index = int(np.clip(np.searchsorted(grid, vtune) - 1, 0, len(grid) - 2))
    return float((curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index]))


def vtune_for(grid, curve, freq):
    """vtune at which a rising curve reaches `freq`; outside the grid is an error."""
    curve = np.asarray(curve, dtype=float)
    if np.any(np.diff(curve) <= 0):
        raise MeasureError("tuning curve does not rise over the grid")
    if not curve[0] <= freq <= curve[-1]:
        raise MeasureError(f"{freq:.6g} Hz lies outside the curve, {curve[0]:.6g} to {curve[-1]:.6g} Hz")
    return float(np.interp(freq, curve, grid))


# sinusoid at a known frequency

def tone_amplitude(time, value, freq, drift_order=2):
    """Amplitude of the component of `value` at `freq`, fitted with a polynomial drift."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 * drift_order + 6:
        raise MeasureError("too few samples for a tone fit")
    if (time[-1] - time[0]) * freq < 1:
        raise MeasureError("the record is shorter than one period of the tone")
    centred = (time - time.mean()) / (time[-1] - time[0])
    columns = [np.cos(2 * np.pi * freq * time), np.sin(2 * np.pi * freq * time)]
    columns += [centred ** order for order in range(drift_order + 1)]
    fit, *_ = np.linalg.lstsq(np.array(columns).T, value, rcond=None)
    return float(math.hypot(fit[0], fit[1]))


def edge_error(edges):
    """Time error of a run of edges against a straight-line fit of edge time on edge number."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 8:
        raise MeasureError("too few edges for a time error")
    index = np.arange(len(edges))
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (slope * index + intercept), 1 / slope


def delays_after(later, earlier):
    """For each edge of `later`, the time since the latest edge of `earlier` before it."""
    later = np.asarray(later, dtype=float)
    earlier = np.asarray(earlier, dtype=float)
    position = np.searchsorted(earlier, later) - 1
    keep = position >= 0
    if keep.sum() < 4:
        raise MeasureError("too few edge pairs for a delay")
    return later[keep], later[keep] - earlier[position[keep]]


# pump charge

def cycle_charges(time, current, starts, length):
    """Charge of `current` over [start, start + length) for each start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    starts = np.asarray(starts, dtype=float)
    if starts.min() < time[0] or (starts + length).max() > time[-1]:
        raise MeasureError("a charge window lies outside the run")
    return np.interp(starts + length, time, cumulative) - np.interp(starts, time, cumulative)


def pump_figures(lags, charges, up_range=(0.4e-9, 3.1e-9), down_range=(-2e-9, -0.2e-9)):
    """Up and down currents, zero-charge lag and offset width from charge against lag.

    A div edge `lag` after the reference gives charge Iup lag - Idn offs for lag above zero, and
    -Idn (offs - lag) below it, so the two slopes give the currents and the root the balance.
    """
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise MeasureError("lags and charges do not match")
    up = (lags >= up_range[0]) & (lags <= up_range[1])
    down = (lags >= down_range[0]) & (lags <= down_range[1])
    if up.sum() < 3 or down.sum() < 2:
        raise MeasureError("too few lags on one side of the pump's balance")
    up_slope, up_offset = np.polyfit(lags[up], charges[up], 1)
    down_slope, down_offset = np.polyfit(lags[down], charges[down], 1)
    if up_slope <= 0 or down_slope <= 0:
        raise MeasureError(f"pump slopes {up_slope:.3g} and {down_slope:.3g} A are not positive")
    balance = -up_offset / up_slope
    return {"up_a": float(up_slope), "down_a": float(down_slope),
            "balance_s": float(balance), "offset_s": float(-down_offset / down_slope),
            "mismatch": float(down_slope / up_slope - 1)}


def warm_up_offset(lags, charges, pump):
    """Worst lag error of cycles against the pump's settled charge line, signed, in seconds.

    Each cycle's charge, divided by the up current of `pump` (from pump_figures), is the lag the
    settled pump would need for it; less the cycle's own lag, that is its error. A detector that
    starts in the wrong state carries whole cycles of one current and reads nanoseconds off.
    """
    lags, charges = samples(lags, charges, what="warm-up lags and charges")
    if np.any(lags <= 0):
        raise MeasureError("warm-up cycles must lie on the up side, with div after ref")
    try:
        up, balance = float(pump["up_a"]), float(pump["balance_s"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the pump figures lack up_a or balance_s") from None
    if not (up > 0 and math.isfinite(balance)):
        raise MeasureError(f"pump up current {up:.3g} A is not positive")
    errors = charges / up - (lags - balance)
    return float(errors[np.argmax(np.abs(errors))])


def threshold(lags, flags):
    """Midpoint between the last lag with the flag low and the first with it high (sorted by lag)."""
    order = np.argsort(lags)
    lags = np.asarray(lags, dtype=float)[order]
    flags = np.asarray(flags, dtype=bool)[order]
    high = np.nonzero(flags)[0]
    if len(high) == 0 or high[0] == 0 or not np.all(flags[high[0]:]):
        raise MeasureError("the flag does not change once from low to high over the lags")
    return float(0.5 * (lags[high[0] - 1] + lags[high[0]]))


# start from enable

def settle_time(time, value, final, tolerance):
    """Time from which `value` stays within `tolerance` of `final`.

    The crossing is interpolated linearly between the last sample outside and the next one. When
    every sample is within, the first sample's time is returned, the earliest time the samples
    show. A last sample outside the tolerance means no settling in the record, which fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("settling needs matching time and value records of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and math.isfinite(final)):
        raise MeasureError("settling record or final value is not finite")
    if np.any(np.diff(time) <= 0) or not tolerance > 0:
        raise MeasureError("settling needs rising times and a positive tolerance")
    excess = np.abs(value - final) - tolerance
    if excess[-1] > 0:
        raise MeasureError(f"still {excess[-1] + tolerance:.4g} from its final value at the record's end")
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return float(time[0])
    k = outside[-1]
    return float(time[k] + excess[k] / (excess[k] - excess[k + 1]) * (time[k + 1] - time[k]))


def tank_frequency(time, tank, begin, end, min_swing=0.05):
    """Tank frequency over (begin, end) from its rising zero crossings, or 0 for a tank at rest.

    A tank whose swing in the window stays under `min_swing` (V, differential peak) has not started.
    A swinging tank with too few crossings fails.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 10 or time[0] > begin or time[-1] < end:
        raise MeasureError(f"the tank record does not cover {begin:.3g} to {end:.3g} s")
    if np.max(np.abs(tank[inside])) < min_swing:
        return 0.0
    return float(stair_frequencies(time, tank, 0.0, [(begin, end)])[0])


# fractional spur from the model's settled loop

def fractional_spur_dbc(lags, moduli, word, f_out, f_ref, low=10e3, delay=2):
    """Largest spur of the VCO phase from a settled lag and modulus sequence, in dBc, and its offset.

    The modulus read on cycle k sets the divide cycle that ends `delay` div edges later, so the lag
    carries the running sum of modulus less N.F up to cycle k - delay, in VCO periods. Taking that
    out leaves the VCO's own time error. A flat-top window keeps line amplitudes true.
    """
    lags = np.asarray(lags, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    if len(lags) < 256 or len(lags) != len(moduli) or not np.all(np.isfinite(lags)):
        raise MeasureError("need 256 or more settled cycles of lag and modulus")
    running = np.cumsum(moduli - word) / f_out
    quantisation = np.concatenate([np.zeros(delay), running[:len(running) - delay]])
    index = np.arange(len(lags))
    error = lags - quantisation
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    phase = 2 * np.pi * index / len(lags)
    window = (0.21557895 - 0.41663158 * np.cos(phase) + 0.277263158 * np.cos(2 * phase)
              - 0.083578947 * np.cos(3 * phase) + 0.006947368 * np.cos(4 * phase))
    spectrum = np.abs(np.fft.rfft(error * window)) * 2 / window.sum()
    freq = np.fft.rfftfreq(len(lags), 1 / f_ref)
    band = freq >= max(low, 5 * f_ref / len(lags))
    amplitude = spectrum[band].max()
    # phase modulation of beta radians puts beta/2 in each sideband
    beta = 2 * math.pi * f_out * amplitude
    return 20 * math.log10(max(beta / 2, 1e-12)), float(freq[band][np.argmax(spectrum[band])])


# filter from an AC run

def filter_values(freq, v_in, v_zero, v_tune):
    """C1, R2, C2, R3 and C3 from node voltages for 1 A of AC current into the filter input.

    V(zero)/V(in) = 1/(1 + s R2 C2) and V(tune)/V(in) = 1/(1 + s R3 C3) give the time constants,
    and the current balance 1 = s (C1 V(in) + C2 V(zero) + C3 V(tune)) the capacitors.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    v_in, v_zero, v_tune = (np.asarray(value, dtype=complex) for value in (v_in, v_zero, v_tune))
    if not (len(s) >= 3 and len(v_in) == len(s) == len(v_zero) == len(v_tune)):
        raise MeasureError("filter AC data needs three or more matching points")
    tau2 = np.median(((v_in / v_zero - 1) / s).real)
    tau3 = np.median(((v_in / v_tune - 1) / s).real)
    matrix = np.array([s * v_in, s * v_zero, s * v_tune]).T
    stacked = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    (c1, c2, c3), *_ = np.linalg.lstsq(stacked, rhs, rcond=None)
    values = {"c1_f": c1, "c2_f": c2, "c3_f": c3, "r2_ohm": tau2 / c2, "r3_ohm": tau3 / c3}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError(f"filter fit gives non-physical values {values}")
    return {key: float(value) for key, value in values.items()}


# parameters file

def write_params(path, params, comments=()):
    """One `name value` a line, SI units, with '#' comments first."""
    lines = [f"# {line}" for line in comments]
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"parameter {name}: {value!r} is not a finite number")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters file back into a dict; a line that is not `name number` is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameters file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = text.split()
        try:
            if len(parts) != 2:
                raise ValueError
            value = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not `name number`: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {parts[0]} is not finite")
        params[parts[0]] = value
    return params


def curves_from_params(params):
    """vtune grid and the 16 curves held in a parameters dict."""
    try:
        points = int(params["vco_points"])
        grid = np.array([params[f"vco_vt_{k}"] for k in range(points)])
        curves = np.array([[params[f"vco_f_{band}_{k}"] for k in range(points)] for band in range(BANDS)])
    except KeyError as err:
        raise MeasureError(f"parameters lack {err}") from None
    return grid, curves


def worst(values, pick):
    """The worst of named values: `pick` is max or min. Returns (name, value)."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name}: no finite value")
    name = pick(values, key=values.get)
    return name, values[name]


def sweep_words(params, low=23.4, high=24.6, step=0.05, aside=0.1e6):
    """Words every `step` from `low` to `high`, and each neighbouring band pair's knee words.

    The band search keeps the nearer of two bracketing bands at vmid, so its choice turns half-way
    between their vmid frequencies. A knee word lies `aside` (Hz) either side of that point.
    """
    if not (step > 0 and high > low):
        raise MeasureError(f"no sweep from {low} to {high} in steps of {step}")
    count = int(round((high - low) / step))
    words = {round(low + step * k, 6) for k in range(count + 1)}
    grid, curves = curves_from_params(params)
    try:
        vmid, f_ref = float(params["vmid_v"]), float(params["f_ref"])
    except KeyError as err:
        raise MeasureError(f"parameters lack {err}") from None
    centres = [float(np.interp(vmid, grid, curve)) for curve in curves]
    if any(upper <= lower for lower, upper in zip(centres, centres[1:])):
        raise MeasureError("band frequencies at vmid do not rise with the band")
    for lower, upper in zip(centres, centres[1:]):
        knee = (lower + upper) / 2
        for word in ((knee - aside) / f_ref, (knee + aside) / f_ref):
            if low <= word <= high:
                words.add(round(word, 6))
    return sorted(words)
