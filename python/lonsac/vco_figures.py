"""Figures of the VCO bench: band table, reach, overlap, pushing and buffer delay."""

from pathlib import Path

import numpy as np

from lonsac.measure import MeasureError, crossings, frequency, load_wrdata

BANDS = 16
POINTS = ("vlow", "vmid", "vhigh")


def settled_frequency(time, clock, settle_share=0.5, tolerance=2e-3):
    """Frequency of a clock over the last `settle_share` of the run, checked for settling.

    The window is split in halves; if they disagree by more than `tolerance` the
    oscillator has not settled and no figure is given.
    """
    start = time[-1] - settle_share * (time[-1] - time[0])
    level = 0.5 * (clock[time >= start].max() + clock[time >= start].min())
    if clock[time >= start].max() - clock[time >= start].min() < 0.2:
        raise MeasureError("clock swing under 0.2 V: not oscillating")
    middle = 0.5 * (start + time[-1])
    first = frequency(time[time <= middle], clock[time <= middle], level, start=start)
    second = frequency(time, clock, level, start=middle)
    if abs(first - second) > tolerance * second:
        raise MeasureError(f"not settled: {first:.6g} Hz then {second:.6g} Hz")
    return frequency(time, clock, level, start=start)


def read_band_table(folder):
    """Table [band][point] of (vtune, frequency in Hz) from the band files of one run."""
    folder = Path(folder)
    table = []
    for band in range(BANDS):
        row = []
        for point in POINTS:
            time, (clock, vtune) = load_wrdata(folder / f"band{band:02d}_{point}.dat", 2)
            row.append((float(np.mean(vtune)), settled_frequency(time, clock)))
        table.append(row)
    return table


def band_figures(table):
    """Range, overlap, Kvco, reach and step from a band table (frequencies in Hz)."""
    if len(table) < 2 or any(len(row) != 3 for row in table):
        raise MeasureError("band table needs at least two bands of three points")
    tune = np.array([[point[0] for point in row] for row in table])
    freq = np.array([[point[1] for point in row] for row in table])
    if np.any(np.diff(tune, axis=1) <= 0):
        raise MeasureError("tuning points are not increasing")
    middle = freq[:, 1]
    step = np.diff(middle)
    if np.any(step <= 0):
        raise MeasureError("band frequencies at vmid do not rise with the band code")
    overlap = 100 * (freq[:-1].max(axis=1) - freq[1:].min(axis=1)) / step

    # slopes of the parabola through the three points
    low, mid, high = freq.T
    h_low = tune[:, 1] - tune[:, 0]
    h_high = tune[:, 2] - tune[:, 1]
    slope_low = (mid - low) / h_low
    slope_high = (high - mid) / h_high
    curve = (slope_high - slope_low) / (h_low + h_high)
    kvco_mid = slope_low + curve * h_low
    kvco_low = slope_low - curve * h_low
    kvco_high = slope_high + curve * h_high
    kvco = np.column_stack([kvco_low, kvco_mid, kvco_high])

    reach_below = mid - freq.min(axis=1)
    reach_above = freq.max(axis=1) - mid
    figures = {
        "f_low_ghz": freq.min() / 1e9,
        "f_high_ghz": freq.max() / 1e9,
        "overlap_min_pct": overlap.min(),
        "kvco_vmid_min_mhz_per_v": kvco_mid.min() / 1e6,
        "kvco_vmid_max_mhz_per_v": kvco_mid.max() / 1e6,
        "kvco_vlow_min_mhz_per_v": kvco_low.min() / 1e6,
        "kvco_vhigh_min_mhz_per_v": kvco_high.min() / 1e6,
        "reach_below_min_mhz": reach_below.min() / 1e6,
        "reach_above_min_mhz": reach_above.min() / 1e6,
        "step_min_mhz": step.min() / 1e6,
        "step_max_mhz": step.max() / 1e6,
    }
    # a band that tunes backwards has no spread to give
    if np.all(kvco > 0):
        figures["kvco_spread_max"] = (kvco.max(axis=1) / kvco.min(axis=1)).max()
    if len(middle) > 8:
        figures["band8_vmid_ghz"] = middle[8] / 1e9
    figures["vmid_low_ghz"] = middle[0] / 1e9
    figures["vmid_high_ghz"] = middle[-1] / 1e9
    return figures


def reach_margin(figures, drift):
    """Least reach either side of vmid less what the band search needs: half the greatest step,
    the 6.25 MHz count resolution and the drift of a fixed band over temperature (all in MHz)."""
    need = figures["step_max_mhz"] / 2 + 6.25 + drift
    return min(figures["reach_below_min_mhz"], figures["reach_above_min_mhz"]) - need


def read_drift(folder):
    """Frequency change of band 8 at vmid from -40 to 125 C, in MHz (hot less cold)."""
    folder = Path(folder)
    frequencies = []
    for end in ("cold", "hot"):
        time, (clock, _) = load_wrdata(folder / f"drift_{end}.dat", 2)
        frequencies.append(settled_frequency(time, clock))
    return (frequencies[1] - frequencies[0]) / 1e6


def edge_delay(time, before, after, start):
    """Mean time from each rising zero crossing of `before` to the next rising mid crossing of `after`."""
    window = time >= start
    level = 0.5 * (after[window].max() + after[window].min())
    first = crossings(time, before, 0.0)
    second = crossings(time, after, level)
    first = first[first >= start]
    if len(first) < 4 or len(second) < 4:
        raise MeasureError("too few edges for a delay")
    delays = []
    for edge in first[:-1]:
        later = second[second > edge]
        if len(later):
            delays.append(later[0] - edge)
    return float(np.mean(delays))


def supply_figures(nominal, high):
    """Pushing (Hz/V) and buffer delay change (s/V) from two runs a small supply step apart.

    Each run is (time, clock, vtune, supply, tank), tank being outp - outn.
    """
    results = []
    for time, clock, _, supply, tank in (nominal, high):
        start = time[-1] - 0.5 * (time[-1] - time[0])
        results.append((float(np.mean(supply[time >= start])),
                        settled_frequency(time, clock),
                        edge_delay(time, tank, clock, start)))
    (v1, f1, d1), (v2, f2, d2) = results
    if v2 - v1 < 0.01:
        raise MeasureError(f"supply step {v2 - v1:.3g} V is too small")
    period = 1 / f1
    change = d2 - d1
    # the next clock edge may be taken in one run and the one after in the other
    change -= period * round(change / period)
    time, tank = nominal[0], nominal[4]
    settled = tank[time >= time[-1] - 0.5 * (time[-1] - time[0])]
    amplitude = 0.25 * (settled.max() - settled.min())
    return {
        "pushing_mhz_per_v": (f2 - f1) / (v2 - v1) / 1e6,
        "buffer_delay_ps_per_v": change / (v2 - v1) * 1e12,
        "swing_per_side_v": amplitude,
    }


def read_supply_runs(folder):
    folder = Path(folder)
    runs = []
    for name in ("push_nominal.dat", "push_high.dat"):
        time, columns = load_wrdata(folder / name, 4)
        runs.append((time, *columns))
    return runs


def wells_capacitance(folder):
    """Capacitance on vtune in F, from the .ac file (frequency, capacitance)."""
    path = Path(folder) / "wells_cap.dat"
    _, (cap,) = load_wrdata(path, 1)
    if np.any(cap <= 0):
        raise MeasureError(f"{path}: capacitance not positive")
    return float(np.mean(cap))
