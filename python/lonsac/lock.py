"""Lock and cycle figures of the loop runs."""

from dataclasses import dataclass

import numpy as np

from lonsac.measure import MeasureError, crossings

# lock definition
LOCK_CYCLES = 50
LAG_TOLERANCE = 0.3e-9
START_OFFSET = 1e-9
# A 50-cycle window drifts 0.15 ns at 0.7 MHz of frequency error. The MASH's dither at 23.7 moves
# a line fitted over 50 cycles by up to 0.07 ns.
TREND_LIMIT = 0.15e-9
VTUNE_MARGIN = 0.35


@dataclass
class LockReport:
    locked: int
    cycles: int
    bad_cycles: int
    wide_rises: int
    lag_mean_ns: float
    lag_offset_ns: float
    trend_ns: float
    start_offset_ns: float
    vtune_min: float
    vtune_max: float


def reference_cycles(time, ref, div, vdd):
    """Per rising reference edge: the div edges within half a period either side, and the nearest one's lag.

    Lags are div edge less reference edge; a cycle without a div edge has a lag of nan.
    """
    ref_edges = crossings(time, ref, vdd / 2)
    div_edges = crossings(time, div, vdd / 2)
    if len(ref_edges) < 3:
        raise MeasureError(f"only {len(ref_edges)} reference edges")
    if len(div_edges) < 1:
        raise MeasureError("no div edges")
    period = float(np.median(np.diff(ref_edges)))
    counts = np.zeros(len(ref_edges), dtype=int)
    lags = np.full(len(ref_edges), np.nan)
    for index, edge in enumerate(ref_edges):
        near = div_edges[(div_edges >= edge - period / 2) & (div_edges < edge + period / 2)]
        counts[index] = len(near)
        if near.size:
            lags[index] = near[np.argmin(np.abs(near - edge))] - edge
    return ref_edges, counts, lags


def rises(time, flag, level, start, stop):
    """Rising crossings of a flag in [start, stop), counting one already high at start."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    inside = (time >= start) & (time < stop)
    if inside.sum() < 2:
        raise MeasureError("no samples of the flag in the window")
    count = len(crossings(time[inside], flag[inside], level))
    return count + int(flag[inside][0] > level)


def lock_report(time, ref, div, wide, vtune, vdd, zero_lag, cycles=LOCK_CYCLES,
                vtune_margin=VTUNE_MARGIN):
    """Judge lock over the last `cycles` reference cycles of a run.

    Lock means: exactly one div edge in every reference cycle, `wide` never rises, the mean lag
    within LAG_TOLERANCE of the pump's zero-charge lag `zero_lag`, the lag's fitted trend over the
    window under TREND_LIMIT, the run's first cycle at least START_OFFSET from `zero_lag`, and
    vtune inside the window. A dead pump with a close preset meets every other condition, so the
    lag must come back to the pump's own balance point from a start well away from it.
    """
    time = np.asarray(time, dtype=float)
    ref_edges, counts, lags = reference_cycles(time, ref, div, vdd)
    # the last edge's cycle may run past the end of the run
    complete = ref_edges < time[-1] - (ref_edges[-1] - ref_edges[-2]) / 2
    ref_edges, counts, lags = ref_edges[complete], counts[complete], lags[complete]
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference cycles, fewer than the {cycles} judged and a start")
    window = slice(len(ref_edges) - cycles, None)
    start, stop = ref_edges[window][0], time[-1]

    bad = int(np.sum(counts[window] != 1))
    wide_rises = rises(time, wide, vdd / 2, start, stop)
    found = np.isfinite(lags[window])
    if found.sum() < 3:
        raise MeasureError("fewer than three lags in the lock window")
    at, lag = ref_edges[window][found], lags[window][found]
    lag_mean = float(lag.mean())
    slope = np.polyfit(at - at[0], lag, 1)[0]
    trend = float(slope * (at[-1] - at[0]))
    first = np.flatnonzero(counts == 1)
    if not first.size:
        raise MeasureError("no reference cycle with one div edge")
    start_offset = float(lags[first[0]] - zero_lag)
    inside = time >= start
    vt = np.asarray(vtune, dtype=float)[inside]

    locked = (bad == 0 and wide_rises == 0
              and abs(lag_mean - zero_lag) <= LAG_TOLERANCE
              and abs(trend) <= TREND_LIMIT
              and abs(start_offset) >= START_OFFSET
              and vt.min() >= vtune_margin and vt.max() <= vdd - vtune_margin)
    return LockReport(int(locked), cycles, bad, wide_rises, lag_mean * 1e9, (lag_mean - zero_lag) * 1e9,
                      trend * 1e9, start_offset * 1e9, float(vt.min()), float(vt.max()))


def sample_moduli(time, bits, edges, delay, base=16):
    """Modulus 16 + p read from the p bit waveforms (LSB first) `delay` after each edge."""
    levels = []
    for bit in bits:
        levels.append(np.interp(np.asarray(edges) + delay, time, bit))
    levels = np.array(levels)
    middle = 0.5 * (levels.max() + levels.min()) if levels.size else 0.0
    weights = 2 ** np.arange(len(bits))
    return base + (weights[:, None] * (levels > middle)).sum(axis=0)


def division_counts(time, clk, div, p_bits, vdd, start, stop, p_delay=2e-9, latency=1):
    """VCO edges counted in each division cycle between `start` and `stop`, and its modulus.

    A modulus is read from p `p_delay` after a div edge and applies to the cycle that starts
    `latency` div edges later.
    """
    div_edges = crossings(time, div, vdd / 2)
    clk_edges = crossings(time, clk, vdd / 2)
    first = int(np.searchsorted(div_edges, start))
    last = int(np.searchsorted(div_edges, stop))
    if first < latency:
        raise MeasureError("the cycles start too early for the modulus latency")
    if last - first < 2:
        raise MeasureError("fewer than two div edges in the cycles")
    edges = div_edges[first:last]
    counts = np.histogram(clk_edges, bins=edges)[0]
    moduli = sample_moduli(time, p_bits, div_edges[first - latency:last - latency - 1], p_delay)
    return counts, moduli


@dataclass
class DividerReport:
    locked: int
    wide_rises: int
    vco_count: int
    moduli_sum: int
    worst_cycle: int
    ref_edges: int
    div_edges: int
    vtune_min: float
    vtune_max: float
    lag_mean_ns: float


def divider_report(time, ref, div, clk, wide, vtune, p_bits, vdd, window, vtune_margin=0.35,
                p_delay=2e-9, latency=1):
    """The one-run bench's older check over the last `window` seconds of a run.

    It shows the divider and the flags, not lock: a slipping loop or a dead pump with a close
    preset can pass it, so lock_report judges lock.

    Lock means, over the window: `wide` never rises, the VCO's rising edges between the first and
    last divider edge equal the sum of the moduli applied in those division cycles within one,
    every cycle's count is its modulus within one (so a wrong latency shows), the reference
    and divider edge counts agree within one, and vtune stays in the window.
    A modulus is read from p `p_delay` after a divider edge and applies `latency` cycles later.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 10 or time[-1] - time[0] < window:
        raise MeasureError("run shorter than the lock window")
    start = time[-1] - window
    level = vdd / 2
    inside = time >= start

    ref_edges = crossings(time, ref, level)
    div_edges = crossings(time, div, level)
    clk_edges = crossings(time, clk, level)
    ref_in = ref_edges[ref_edges >= start]
    div_all = div_edges
    div_in = div_all[div_all >= start]
    if len(ref_in) < 3 or len(div_in) < 3:
        raise MeasureError(f"too few edges in the window: ref {len(ref_in)}, div {len(div_in)}")
    if len(clk_edges) < 10:
        raise MeasureError("no VCO edges")

    wide_rises = len(crossings(time[inside], np.asarray(wide)[inside], level))
    if np.asarray(wide)[inside][0] > level:
        wide_rises += 1

    # moduli: cycle between div_in[k] and div_in[k+1] uses p read after the edge `latency` before
    first = np.searchsorted(div_all, div_in[0])
    if first < latency:
        raise MeasureError("window starts too early for the modulus latency")
    read_at = div_all[first - latency:first - latency + len(div_in) - 1]
    moduli = sample_moduli(time, p_bits, read_at, p_delay)
    counts = np.histogram(clk_edges, bins=div_in)[0]
    vco_count = int(counts.sum())
    moduli_sum = int(moduli.sum())
    worst_cycle = int(np.abs(counts - moduli).max())

    vt = np.asarray(vtune)[inside]
    lags = []
    for edge in ref_in:
        later = div_all[div_all >= edge - 5e-9]
        if later.size:
            lags.append(later[0] - edge)
    locked = (wide_rises == 0 and abs(vco_count - moduli_sum) <= 1 and worst_cycle <= 1
              and abs(len(ref_in) - len(div_in)) <= 1
              and vt.min() >= vtune_margin and vt.max() <= vdd - vtune_margin)
    return DividerReport(int(locked), wide_rises, vco_count, moduli_sum, worst_cycle, len(ref_in), len(div_in),
                      float(vt.min()), float(vt.max()), float(np.mean(lags) * 1e9))


def phase_lags(time, ref, div, vdd):
    """Divider lag behind each reference edge, nearest divider edge within half a period."""
    ref_edges = crossings(time, ref, vdd / 2)
    div_edges = crossings(time, div, vdd / 2)
    if len(ref_edges) < 2 or len(div_edges) < 1:
        raise MeasureError("too few edges for phase lags")
    period = np.median(np.diff(ref_edges))
    times, lags = [], []
    for edge in ref_edges:
        near = div_edges[np.abs(div_edges - edge) < period / 2]
        if near.size:
            times.append(edge)
            lags.append(near[np.argmin(np.abs(near - edge))] - edge)
    return np.array(times), np.array(lags)
