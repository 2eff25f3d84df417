"""Phase noise from an oscillator's impulse sensitivity function and its cyclostationary device noise.

The sensitivity is kept per unit charge, s(x) = delta_phi / q in rad/C, which is Hajimiri and Lee's
Gamma(x) / q_max without an estimate of q_max. Phase x runs from 0 at a rising zero crossing of the
observed voltage. Noise densities are single-sided (A^2/Hz, as SPICE gives them), and L(f) is the
single-sideband phase noise S_phi(f) / 2 in dBc/Hz, valid where it is far below 0 dBc/Hz.

A white source i gives dphi/dt the density mean_x((s i)^2), so L = Gamma_rms^2 i^2 / (2 q_max^2 w^2)
with w = 2 pi f. A slow source gives the square of the cycle mean instead, which is how Gamma_dc
sets the 1/f^3 part. The result is an estimate: each source is white or slow noise modulated by
the cycle, read at frozen points of it.
"""

import numpy as np

from lonsac.measure import MeasureError, crossings, samples


def zero_crossings(time, value):
    """Times of the zero crossings of `value`, sorted, with +1 for rising and -1 for falling."""
    time, value = samples(time, value, least=3, what="waveform samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    rising = crossings(time, value, 0.0, rising=True)
    falling = crossings(time, value, 0.0, rising=False)
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(times)
    return times[order], kinds[order]


def period(time, value):
    """Median period between rising zero crossings."""
    rising = crossings(*samples(time, value, least=3, what="waveform samples"), 0.0)
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising zero crossings, too few for a period")
    return float(np.median(np.diff(rising)))


def cycle_phase(time, value, at):
    """Phase (rad, 0 to 2 pi) of each time in `at`, from the last rising zero crossing of `value`
    before it over the cycle that holds it."""
    rising = crossings(*samples(time, value, least=3, what="waveform samples"), 0.0)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    index = np.searchsorted(rising, at) - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise MeasureError("a time lies outside the cycles of the waveform")
    return 2 * np.pi * (at - rising[index]) / (rising[index + 1] - rising[index])


def phase_offsets(time_reference, reference, time_kicked, kicked):
    """Phase (rad) by which the kicked run leads the reference at each zero crossing of the reference.

    Each crossing is matched to the kicked run's crossing of the same direction nearest in time,
    which must lie within a quarter period."""
    cycle = period(time_reference, reference)
    times, kinds = zero_crossings(time_reference, reference)
    other, other_kinds = zero_crossings(time_kicked, kicked)
    if times.size < 4 or other.size < 4:
        raise MeasureError("too few zero crossings to compare the runs")
    inside = (times >= other[0] - cycle / 4) & (times <= other[-1] + cycle / 4)
    times, kinds = times[inside], kinds[inside]
    lead = np.empty(times.size)
    for kind in (1, -1):
        mine, theirs = kinds == kind, other[other_kinds == kind]
        if theirs.size == 0:
            raise MeasureError("the kicked run has no zero crossing of one direction")
        index = np.clip(np.searchsorted(theirs, times[mine]), 1, theirs.size - 1)
        before, after = theirs[index - 1], theirs[index]
        nearest = np.where(times[mine] - before < after - times[mine], before, after)
        lead[mine] = times[mine] - nearest
    if np.any(np.abs(lead) > cycle / 4):
        raise MeasureError("a crossing of the kicked run lies a quarter period or more from the reference's")
    return times, 2 * np.pi * lead / cycle


def kick_response(time_reference, reference, time_kicked, kicked, kick_times, settle=3.0):
    """Phase (rad) at which each kick lands, the phase shift (rad, positive ahead) it leaves, and the
    spread of the readings of that shift.

    A kick's shift is the mean offset over the crossings from `settle` periods after it to a quarter
    period before the next kick, less the same after the kick before (or the offset over the last
    `settle` periods before the first kick). Each window must hold two crossings or more. The
    kicked run leads the reference by the shifts of the kicks before, so a kick lands that much
    later in its cycle."""
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if kick_times.size < 1:
        raise MeasureError("no kicks")
    cycle = period(time_reference, reference)
    times, offsets = phase_offsets(time_reference, reference, time_kicked, kicked)
    starts = np.concatenate([[kick_times[0] - settle * cycle], kick_times + settle * cycle])
    ends = np.concatenate([kick_times - cycle / 4, [times[-1] + cycle]])
    levels, spreads = [], []
    for start, end in zip(starts, ends):
        window = offsets[(times >= start) & (times < end)]
        if window.size < 2:
            raise MeasureError(f"fewer than two crossings between {start:.4g} s and {end:.4g} s")
        levels.append(window.mean())
        spreads.append(window.std())
    levels = np.asarray(levels)
    phases = np.mod(cycle_phase(time_reference, reference, kick_times) + levels[:-1], 2 * np.pi)
    return phases, np.diff(levels), np.asarray(spreads[1:])


def fourier_fit(phase, value, order):
    """Least-squares Fourier series through (phase, value): arrays a and b of order + 1 terms, with
    value(x) = sum a_k cos(k x) + b_k sin(k x), so a_0 is the mean."""
    phase, value = samples(phase, value, least=2 * order + 2, what="ISF samples")
    columns = [np.cos(k * phase) for k in range(order + 1)] + [np.sin(k * phase) for k in range(1, order + 1)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the kicks' phases are too few or too bunched for the fit")
    solution = np.linalg.lstsq(matrix, value, rcond=None)[0]
    return solution[:order + 1], np.concatenate([[0.0], solution[order + 1:]])


def fourier_value(coefficients, phase):
    """A fitted series at each phase."""
    a, b = coefficients
    phase = np.asarray(phase, dtype=float)
    k = np.arange(a.size)
    return np.cos(np.multiply.outer(phase, k)) @ a + np.sin(np.multiply.outer(phase, k)) @ b


def fourier_mean_rms(coefficients):
    """Mean and rms over a cycle of a fitted series: Gamma_dc and Gamma_rms per unit charge."""
    a, b = coefficients
    return float(a[0]), float(np.sqrt(a[0] ** 2 + np.sum(a[1:] ** 2 + b[1:] ** 2) / 2))


def white_rate(sensitivity_p, sensitivity_n, noise_p, noise_n, noise_sum):
    """Single-sided density of dphi/dt (rad^2/s^2/Hz) from white sources, as the cycle mean of
    (s_p i_p + s_n i_n)^2.

    Each array holds one value per frozen point of the cycle: the sensitivities of the two tank
    nodes, and the densities (A^2/Hz) of the noise current into node p, into node n and into both
    together, whose difference gives the correlation of the two."""
    s_p, s_n, n_p, n_n, n_sum = samples(sensitivity_p, sensitivity_n, noise_p, noise_n, noise_sum,
                                        what="cycle points")
    if np.any(n_p < 0) or np.any(n_n < 0) or np.any(n_sum < 0):
        raise MeasureError("negative noise density")
    cross = (n_sum - n_p - n_n) / 2
    return float(np.mean(s_p ** 2 * n_p + s_n ** 2 * n_n + 2 * s_p * s_n * cross))


def slow_rate(sensitivity_p, sensitivity_n, noise_p, noise_n, noise_sum):
    """Single-sided density of dphi/dt (rad^2/s^2/Hz) from one slow source (flicker), as the square
    of the cycle mean of s_p h_p + s_n h_n, with h the source's signed transfer into each node.

    A noise analysis gives magnitudes only. The sign of h_n against h_p comes from the density into
    both nodes, and the sign of (h_p, h_n) from point to point is chosen so that it never reverses
    between neighbouring points. A transfer that passes through zero and changes sign is misread."""
    s_p, s_n, n_p, n_n, n_sum = samples(sensitivity_p, sensitivity_n, noise_p, noise_n, noise_sum,
                                        what="cycle points")
    if np.any(n_p < 0) or np.any(n_n < 0) or np.any(n_sum < 0):
        raise MeasureError("negative noise density")
    cross = (n_sum - n_p - n_n) / 2
    transfers = np.column_stack([np.sqrt(n_p), np.sqrt(n_n) * np.where(cross < 0, -1.0, 1.0)])
    for k in range(1, len(transfers)):
        if transfers[k] @ transfers[k - 1] < 0:
            transfers[k] = -transfers[k]
    return float(np.mean(s_p * transfers[:, 0] + s_n * transfers[:, 1]) ** 2)


def phase_noise_dbc(offset, rate):
    """L(f) = S_phi(f) / 2 in dBc/Hz, with S_phi = rate / (2 pi f)^2 from the density of dphi/dt."""
    offset, rate = samples(offset, rate, what="offsets")
    if np.any(offset <= 0) or np.any(rate <= 0):
        raise MeasureError("offsets and densities must be positive")
    return 10 * np.log10(rate / (2 * (2 * np.pi * offset) ** 2))


def hajimiri_lee_dbc(offset, gamma_rms, current_density, q_max, gamma_dc=0.0, flicker_corner=0.0):
    """Hajimiri and Lee's closed form: Gamma_rms^2 i^2 / (2 q_max^2 w^2), plus the 1/f^3 part that
    Gamma_dc = c0 / 2 gives a source whose density rises below `flicker_corner`."""
    offset = np.asarray(offset, dtype=float)
    white = gamma_rms ** 2 * current_density / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)
    return 10 * np.log10(white * (1 + (gamma_dc / gamma_rms) ** 2 * flicker_corner / offset))


def rms_jitter(offset, l_dbc, carrier, low=None, high=None):
    """RMS jitter (s) of L(f) integrated from `low` to `high` (the ends of the offsets given where
    not set), power law between points: sqrt(2 * integral of L df) / (2 pi f0)."""
    offset, l_dbc = samples(offset, l_dbc, least=2, what="phase noise points")
    if np.any(np.diff(offset) <= 0) or offset[0] <= 0:
        raise MeasureError("offsets must be positive and increasing")
    low, high = low or offset[0], high or offset[-1]
    if not offset[0] <= low < high <= offset[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the offsets given")
    ends = np.interp(np.log([low, high]), np.log(offset), l_dbc)
    inside = (offset > low * (1 + 1e-9)) & (offset < high * (1 - 1e-9))
    offset = np.concatenate([[low], offset[inside], [high]])
    power = 10 ** (np.concatenate([[ends[0]], l_dbc[inside], [ends[1]]]) / 10)
    slope = np.diff(np.log(power)) / np.diff(np.log(offset))
    start, stop, level = offset[:-1], offset[1:], power[:-1]
    near_flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(near_flat, 1.0, slope + 1)
    area = np.where(near_flat, level * start * np.log(stop / start),
                    level * start / exponent * ((stop / start) ** exponent - 1))
    return float(np.sqrt(2 * area.sum()) / (2 * np.pi * carrier))
