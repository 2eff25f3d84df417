"""Lock figures of the closed-loop transient."""

from dataclasses import dataclass

import numpy as np

from lonsac.measure import MeasureError, crossings


@dataclass
class LockReport:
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


def sample_moduli(time, bits, edges, delay, base=16):
    """Modulus 16 + p read from the p bit waveforms (LSB first) `delay` after each edge."""
    levels = []
    for bit in bits:
        levels.append(np.interp(np.asarray(edges) + delay, time, bit))
    levels = np.array(levels)
    middle = 0.5 * (levels.max() + levels.min()) if levels.size else 0.0
    weights = 2 ** np.arange(len(bits))
    return base + (weights[:, None] * (levels > middle)).sum(axis=0)


def lock_report(time, ref, div, clk, wide, vtune, p_bits, vdd, window, vtune_margin=0.35,
                p_delay=2e-9, latency=1):
    """Judge lock over the last `window` seconds of a run.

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
    return LockReport(int(locked), wide_rises, vco_count, moduli_sum, worst_cycle, len(ref_in), len(div_in),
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
