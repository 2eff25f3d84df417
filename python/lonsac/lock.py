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


@dataclass
class CycleReport:
    lags: np.ndarray
    vco_counts: np.ndarray
    late: np.ndarray
    count_errors: int
    bad_cycles: int
    wide_cycles: int
    vtune_end: float
    power_mw: float
    met: int


def cycle_report(table, vdd, first_ref, cycles, late_at=8e-9, supply="i(vsupply)", lag_div="v(div_clk)"):
    """A ten-cycle run's figures from its waveforms (`table` as load_raw gives it).

    Over the `cycles` reference edges from `first_ref`: one edge of `lag_div` (the PFD's div input)
    within half a period of each, and its lag, the VCO edges between each of those edges and the
    next, `wide` and `late` read `late_at` after each reference edge as the logic reads them, every
    division cycle's VCO count equal to its modulus (from the div edge before the first reference
    edge on), vtune at the end and the mean power from the supply named. The flags hold until the
    PFD's next sample, so a flag left from the start-up reads only until the first one.
    """
    t = np.asarray(table["time"], dtype=float)
    ref_edges = crossings(t, table["v(ref_clk)"], vdd / 2)
    ref_edges = ref_edges[ref_edges >= first_ref - 50e-12][:cycles]
    if len(ref_edges) < cycles:
        raise MeasureError(f"{len(ref_edges)} reference edges from the first, fewer than {cycles}")
    div_edges = crossings(t, table[lag_div], vdd / 2)
    period = float(np.median(np.diff(ref_edges)))
    counts = np.zeros(cycles, dtype=int)
    lags = np.full(cycles, np.nan)
    for index, edge in enumerate(ref_edges):
        near = div_edges[(div_edges >= edge - period / 2) & (div_edges < edge + period / 2)]
        counts[index] = len(near)
        if near.size:
            lags[index] = near[np.argmin(np.abs(near - edge))] - edge
    stop = ref_edges[-1] + period / 2
    if t[-1] < stop - 1e-12:
        raise MeasureError("the run ends inside its last reference cycle")
    bad = int(np.sum(counts != 1))
    if not np.isfinite(lags[0]):
        raise MeasureError("no div edge near the first reference edge")

    bits = [table[f"v(p{k})"] for k in range(4)]
    clk_edges = crossings(t, table["v(clk_out)"], vdd / 2)
    vco_counts, moduli = division_counts(t, table["v(clk_out)"], table["v(div_clk)"], bits, vdd,
                                         ref_edges[0] - period, stop)
    # a cycle without its one div edge leaves no division to count
    between = np.histogram(clk_edges, bins=ref_edges + lags)[0] if bad == 0 else np.zeros(0, dtype=int)
    late = np.interp(ref_edges + late_at, t, table["v(late)"]) > vdd / 2
    wide_cycles = int(np.sum(np.interp(ref_edges + late_at, t, table["v(wide)"]) > vdd / 2))
    inside = (t >= ref_edges[0]) & (t <= stop)
    current = np.asarray(table[supply], dtype=float)[inside]
    power = -vdd * float(np.trapezoid(current, t[inside]) / (t[inside][-1] - t[inside][0]))
    count_errors = int(np.sum(vco_counts != moduli))
    met = int(bad == 0 and wide_cycles == 0 and count_errors == 0)
    return CycleReport(lags, between, late, count_errors, bad, wide_cycles,
                       float(np.asarray(table["v(vtune)"])[-1]), power * 1e3, met)


# ten-cycle check
START_TOLERANCE = 0.1e-9
# Each run's distance from the settled lag must shrink by this much over the ten cycles, well
# clear of the picoseconds that edge interpolation leaves.
CORRECTION_MIN = 0.05e-9


def quantisation_lags(vco_counts, word, f_ref):
    """The lag that the division alone adds to each cycle, from the first, at the word's frequency.

    A cycle of M VCO periods moves the next div edge by (M - N.F) periods against the reference.
    """
    counts = np.asarray(vco_counts, dtype=float)
    if counts.ndim != 1 or not counts.size or not np.all(np.isfinite(counts)):
        raise MeasureError("no VCO counts between the div edges")
    if word <= 0 or f_ref <= 0:
        raise MeasureError("the word and reference frequency must be above zero")
    if np.any(np.abs(counts - word) > 8):
        raise MeasureError(f"VCO counts {counts.astype(int).tolist()} are not divisions of {word}")
    return np.concatenate([[0.0], np.cumsum(counts - word)]) / (word * f_ref)


# a mean over fewer division cycles than this still carries the sequence's own wander
PRESET_CYCLES = 200


def preset_lag_shift(vco_counts, word, f_ref):
    """How much later than the settled lag a run's first div edge must come for the loop to start at
    rest, when its modulator starts from its preset: the division's mean lag over the sequence,
    negated.

    From its preset the modulator first repeats the integer modulus, so the division's lag does not
    swing about zero but about its own mean, and the settled loop holds the lag's mean, not the
    first edge's, on the pump's balance.
    """
    if len(vco_counts) < PRESET_CYCLES:
        raise MeasureError(f"{len(vco_counts)} division cycles, fewer than the {PRESET_CYCLES} the mean needs")
    return -float(quantisation_lags(vco_counts, word, f_ref).mean())


def division_free_lags(lags, vco_counts, word, f_ref):
    """A run's lags, three or more, with the lag that its division alone adds taken out."""
    lags = np.asarray(lags, dtype=float)
    if len(lags) < 3 or not np.all(np.isfinite(lags)):
        raise MeasureError("a run needs three or more cycles, each with a lag")
    if len(vco_counts) != len(lags) - 1:
        raise MeasureError(f"{len(vco_counts)} VCO counts for {len(lags)} cycles")
    return lags - quantisation_lags(vco_counts, word, f_ref)


def signed_drift(lags, vco_counts, word, f_ref):
    """How far a run's lag moves from its first cycle to its last, with the division taken out."""
    corrected = division_free_lags(lags, vco_counts, word, f_ref)
    return float(corrected[-1] - corrected[0])


def rest_between(lag_low, drift_low, lag_high, drift_high):
    """The start lag at which a run would not drift, between two runs that drift toward each other.

    The model's loop pulls a run started below rest upward and one above it downward, and the
    drift is taken as linear in the start lag between the two.
    """
    values = (lag_low, drift_low, lag_high, drift_high)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a rest lag needs finite start lags and drifts")
    if not lag_low < lag_high:
        raise MeasureError("the low run must start below the high one")
    if not (drift_low > 0 > drift_high):
        raise MeasureError(f"drifts {drift_low * 1e9:+.3f} and {drift_high * 1e9:+.3f} ns do not close on a "
                           "rest between the runs")
    return float(lag_low + (lag_high - lag_low) * drift_low / (drift_low - drift_high))


@dataclass
class CycleCheck:
    start_error_ns: float
    distance_start_ns: float
    distance_end_ns: float
    correction_ns: float
    vtune_step_mv: float
    start_met: int
    correction_met: int
    side_met: int
    met: int


def cycle_check(lags, vco_counts, word, f_ref, target, settled_lag, vtune_end, vtune_held):
    """One ten-cycle run held on its own.

    Its first lag lies within START_TOLERANCE of `target`; its distance from the settled lag, with
    the modulator's division taken out, shrinks by CORRECTION_MIN from the first cycle to the last;
    and vtune ends on the side of `vtune_held` that corrects it (above for a run started late,
    whose div edge the pump must bring forward). `settled_lag` is the first cycle's lag at rest for
    a modulator started from its preset (the loop bench takes it from rest_between).
    """
    lags = np.asarray(lags, dtype=float)
    corrected = division_free_lags(lags, vco_counts, word, f_ref)
    values = (word, f_ref, target, settled_lag, vtune_end, vtune_held)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a ten-cycle check input is not a finite number")
    side = np.sign(target - settled_lag)
    if side == 0:
        raise MeasureError("the target lag equals the settled lag, so no correction can be judged")
    start_error = abs(lags[0] - target)
    distance_start = abs(corrected[0] - settled_lag)
    distance_end = abs(corrected[-1] - settled_lag)
    step = vtune_end - vtune_held
    start_met = start_error <= START_TOLERANCE
    correction_met = distance_end <= distance_start - CORRECTION_MIN
    side_met = side * step > 0
    return CycleCheck(start_error * 1e9, distance_start * 1e9, distance_end * 1e9,
                      (distance_start - distance_end) * 1e9, step * 1e3, int(start_met), int(correction_met),
                      int(side_met), int(start_met and correction_met and side_met))


def cycles_verdict(reports, checks):
    """The ten-cycle runs' verdict, with the largest start error and the least correction over them.

    Each run must meet its report and its check, and `late` must read differently in the runs
    somewhere, since they start on either side of the settled lag.
    """
    if len(reports) < 2 or len(reports) != len(checks):
        raise MeasureError("two or more ten-cycle runs, each with its report and its check")
    late_differs = any(np.any(report.late != reports[0].late) for report in reports[1:])
    met = all(report.met for report in reports) and all(check.met for check in checks) and late_differs
    return (int(met), max(check.start_error_ns for check in checks),
            min(check.correction_ns for check in checks), int(late_differs))


def step_overlay(ref_edges, counts, lags, model_rows):
    """A run's cycles beside the model's step run started at its first cycle with one div edge.

    `model_rows` are the step run's `cycle lag vtune` rows, numbered from 1. Returns the reference
    edges, the run's lags and the model's lags and vtune over the cycles both have.
    """
    counts = np.asarray(counts)
    regular = np.flatnonzero(counts == 1)
    if not regular.size:
        raise MeasureError("no reference cycle with one div edge")
    rows = np.asarray(model_rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 3 or len(rows) < 3:
        raise MeasureError("the model's step run needs three or more rows of cycle, lag and vtune")
    if not np.array_equal(rows[:, 0], np.arange(1, len(rows) + 1)):
        raise MeasureError("the model's cycles are not numbered 1, 2, 3 and on")
    first = int(regular[0])
    count = min(len(counts) - first, len(rows))
    if count < 3:
        raise MeasureError("fewer than three cycles to compare")
    span = slice(first, first + count)
    return (np.asarray(ref_edges, dtype=float)[span], np.asarray(lags, dtype=float)[span],
            rows[:count, 1], rows[:count, 2])


def step_error_pct(run_lags, model_lags, settled_lag):
    """Rms difference of two lag sequences over their common cycles, in percent of the rms of the
    run's lag less its settled value."""
    run_lags = np.asarray(run_lags, dtype=float)
    model_lags = np.asarray(model_lags, dtype=float)
    count = min(len(run_lags), len(model_lags))
    if count < 3:
        raise MeasureError("fewer than three cycles to compare")
    run_lags, model_lags = run_lags[:count], model_lags[:count]
    if not (np.all(np.isfinite(run_lags)) and np.all(np.isfinite(model_lags))):
        raise MeasureError("a compared cycle has no lag")
    scale = float(np.sqrt(np.mean((run_lags - settled_lag) ** 2)))
    if scale <= 0:
        raise MeasureError("the run's lag never leaves its settled value")
    return 100 * float(np.sqrt(np.mean((run_lags - model_lags) ** 2))) / scale


def integrated_phase(time, vtune, grid, curve, at):
    """The VCO's phase in cycles at the times `at`, from the tuning curve's frequency at vtune
    integrated over the run (trapezoids between its time points), counted from `at[0]`."""
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(time) < 3 or len(time) != len(vtune) or not np.all(np.isfinite(vtune)):
        raise MeasureError("need a vtune waveform with finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not len(at) or at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError("the phase is asked for outside the run")
    freq = np.interp(vtune, grid, curve)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    sampled = np.interp(at, time, phase)
    return sampled - sampled[0]


def phase_tie(times, phase, f_out):
    """Time-interval error of the output at `times` from its phase in cycles: the time the phase
    says has passed at the nominal frequency, less the time that has, with a straight line taken
    out."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(times) != len(phase) or len(times) < 64:
        raise MeasureError("need 64 or more phase samples, one for each time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phase))):
        raise MeasureError("a phase sample is not finite")
    if f_out <= 0:
        raise MeasureError("the output frequency must be above zero")
    error = (phase - phase[0]) / f_out - (times - times[0])
    index = np.arange(len(error))
    return error - np.polyval(np.polyfit(index, error, 1), index)


def tie_rms(error, f_ref, low=1e6, high=50e6):
    """Rms of a time-interval error sampled once a reference cycle, over [low, high]."""
    error = np.asarray(error, dtype=float)
    if len(error) < 64 or not np.all(np.isfinite(error)):
        raise MeasureError("need 64 or more finite error samples")
    spectrum = np.fft.rfft(error)
    bins = np.fft.rfftfreq(len(error), 1 / f_ref)
    keep = (bins >= low) & (bins <= high)
    if not keep.any():
        raise MeasureError("no frequency bin in the band; the window is too short")
    power = np.abs(spectrum[keep]) ** 2
    # one-sided bins count twice, except a Nyquist bin
    weight = np.where(np.isclose(bins[keep], f_ref / 2), 1.0, 2.0)
    return float(np.sqrt((weight * power).sum()) / len(error))
