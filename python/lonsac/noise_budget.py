"""Integrated jitter of the locked loop from its noise sources, each through its transfer function."""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from lonsac.loop_response import Filter, open_loop
from lonsac.measure import MeasureError

# Phase PSDs are single-sided, rad^2/Hz over positive offsets, so that the phase variance is their
# integral and L(f) = S_phi(f) / 2. Every other PSD here is single-sided too.
BAND = (10e3, 50e6)
POINTS = 2000


@dataclass
class Loop:
    filt: Filter
    icp: float
    kvco: float
    divide: float
    f_ref: float

    @property
    def f_out(self):
        return self.divide * self.f_ref

    def gain(self, freq):
        return open_loop(self.filt, self.icp, self.kvco, self.divide, freq)


# transfer functions, output phase (rad) per unit of the source

def closed_loop_gain(loop, freq):
    """N G / (1 + G) per radian of reference phase, a low-pass."""
    gain = loop.gain(freq)
    return loop.divide * gain / (1 + gain)


def vco_transfer(loop, freq):
    """1 / (1 + G) per radian of free-running VCO phase, a high-pass."""
    return 1 / (1 + loop.gain(freq))


def pump_transfer(loop, freq):
    """Per ampere of noise at the pump output, which the loop reads as Icp / (2 pi) per radian."""
    return 2 * np.pi / loop.icp * closed_loop_gain(loop, freq)


def timing_transfer(loop, freq):
    """Per second of timing error of a reference or divider edge at the PFD."""
    return 2 * np.pi * loop.f_ref * closed_loop_gain(loop, freq)


def vtune_transfer(loop, freq):
    """Per volt of noise at vtune, which the VCO integrates as 2 pi Kvco / s and the loop high-passes."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 2 * np.pi * loop.kvco / s * vco_transfer(loop, freq)


# sources

@dataclass
class Source:
    transfer: Callable
    freq: np.ndarray
    psd: np.ndarray

    def at(self, freq):
        """The source's PSD on `freq`, interpolated log-log; the table must span it."""
        if self.freq[0] > freq[0] * (1 + 1e-9) or self.freq[-1] < freq[-1] * (1 - 1e-9):
            raise MeasureError(f"source table spans {self.freq[0]:.3g} to {self.freq[-1]:.3g} Hz, "
                               f"not {freq[0]:.3g} to {freq[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(freq), np.log(self.freq), np.log(self.psd)))


def table(freq, values, what):
    """Offsets and values as float arrays: matching, finite, two or more, offsets rising from above 0."""
    try:
        freq = np.asarray(freq, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{what}: not numbers ({err})") from None
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasureError(f"{what}: offsets and values must be matching lists of two or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: non-finite entries")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{what}: offsets must be positive and rising")
    return freq, values


def read_table(path):
    """Two columns from a text file, an offset in Hz and a value a line; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        try:
            if len(text) != 2:
                raise ValueError
            rows.append([float(word) for word in text])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not two numbers: {line!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    freq, values = np.array(rows).T
    return table(freq, values, str(path))


def source(transfer, freq, values, what, dbc=False):
    """A source from its table: L(f) in dBc/Hz where `dbc`, else a positive PSD."""
    freq, values = table(freq, values, what)
    if dbc and np.any(values >= 0):
        raise MeasureError(f"{what}: L(f) of 0 dBc/Hz or more is no small-angle phase noise")
    if not dbc and np.any(values <= 0):
        raise MeasureError(f"{what}: a noise PSD must be positive")
    return Source(transfer, freq, 2 * 10 ** (values / 10) if dbc else values)


def vco_source(offset, l_dbc):
    return source(vco_transfer, offset, l_dbc, "VCO L(f)", dbc=True)


def reference_source(offset, l_dbc):
    return source(closed_loop_gain, offset, l_dbc, "reference L(f)", dbc=True)


def pump_source(freq, a2_per_hz):
    return source(pump_transfer, freq, a2_per_hz, "pump current noise")


def filter_source(freq, v2_per_hz):
    return source(vtune_transfer, freq, v2_per_hz, "filter noise at vtune")


def switched_psd(freq, psd, duty, f_ref):
    """Baseband PSD (up to f_ref / 2) of stationary noise `psd` on `freq` that reaches the output
    only through a pulse train of duty `duty` at f_ref: D^2 for what lies below f_ref / 2, D for a
    white floor. See gated_psd."""
    return gated_psd(freq, [(duty, psd)], f_ref)


def gated_psd(freq, states, f_ref):
    """Baseband PSD (up to f_ref / 2) of noise that reaches the output through consecutive states of
    each period, `states` a list of (fraction of the period, PSD on `freq`) from the period's start.

    The states' noise is taken as one source whose gain changes from state to state, so amplitudes
    add, which overstates states whose noise is independent. The noise near the k-th harmonic lands
    at the offset weighted by |sum c_k sqrt(S)|^2, c_k the states' Fourier coefficients. One state
    of duty D gives D^2 below f_ref / 2 and D for a white floor. Above the sweep each spectrum is
    taken flat at its last value, which takes the rest of the harmonics' weight (Parseval).
    """
    if not states:
        raise MeasureError("gated noise: no states")
    start, spans, amplitudes = 0.0, [], []
    for duty, psd in states:
        grid, psd = table(freq, psd, "switched noise")
        if not 0 <= duty <= 1:
            raise MeasureError(f"a duty of {duty} is no fraction of the period")
        if np.any(psd < 0):
            raise MeasureError("switched noise: negative density")
        spans.append((start, duty))
        amplitudes.append(np.sqrt(psd))
        start += duty
    freq = grid
    if start > 1 + 1e-9:
        raise MeasureError(f"the states fill {start:.3f} of the period")
    if freq[0] > BAND[0] or freq[-1] < 2 * f_ref:
        raise MeasureError(f"switched noise sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not reach "
                           f"{BAND[0]:.3g} and {2 * f_ref:.3g} Hz")

    def coefficient(harmonic, begin, duty):
        if harmonic == 0:
            return duty
        return (np.exp(-2j * np.pi * harmonic * begin) - np.exp(-2j * np.pi * harmonic * (begin + duty))) / \
            (2j * np.pi * harmonic)

    def amplitude(index, at):
        return np.interp(np.log(at), np.log(freq), amplitudes[index])

    low = np.append(freq[freq < f_ref / 2], f_ref / 2)
    out = np.zeros(low.size)
    top = np.array([values[-1] for values in amplitudes])
    rest = float(sum(duty * level ** 2 for (_, duty), level in zip(spans, top)))
    harmonics = int((freq[-1] - f_ref / 2) // f_ref)
    for harmonic in range(-harmonics, harmonics + 1):
        weights = [coefficient(harmonic, begin, duty) for begin, duty in spans]
        at = np.abs(low + harmonic * f_ref)
        out += np.abs(sum(weight * amplitude(index, at) for index, weight in enumerate(weights))) ** 2
        rest -= abs(sum(weight * level for weight, level in zip(weights, top))) ** 2
    return low, out + max(rest, 0.0)


def timing_source(freq, s2_per_hz):
    return source(timing_transfer, freq, s2_per_hz, "edge timing noise")


# budget

def output_psd(loop, source, freq):
    """Output phase PSD of one source, rad^2/Hz."""
    return source.at(freq) * np.abs(source.transfer(loop, freq)) ** 2


def jitter_s(freq, phase_psd, f_out):
    """rms timing error of a phase PSD integrated over `freq`, sqrt(integral S_phi df) / (2 pi f_out)."""
    return math.sqrt(float(np.trapezoid(phase_psd, freq))) / (2 * math.pi * f_out)


def budget(loop, sources, band=BAND, points=POINTS):
    """Output phase PSD of each source, its jitter share and their RSS, in ps."""
    if not sources:
        raise MeasureError("the budget has no sources")
    freq = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    psd = {name: output_psd(loop, source, freq) for name, source in sources.items()}
    shares = {name: jitter_s(freq, value, loop.f_out) * 1e12 for name, value in psd.items()}
    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    return {"jitter_ps": total, "shares": shares, "freq": freq, "psd": psd}


def figure_lines(result):
    return [f"jitter_ps = {result['jitter_ps']:.4g}"] + \
        [f"jitter_{name}_ps = {share:.4g}" for name, share in result["shares"].items()]


# modulator

def sequence_psd(values, rate, segment=1 << 14):
    """Single-sided PSD of a sampled sequence (units^2/Hz), Welch with Hann windows half overlapped.

    Returns the bins from the first above 0 to rate / 2.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 * segment or not np.all(np.isfinite(values)):
        raise MeasureError(f"a sequence of {values.size} samples is too short for segments of {segment}")
    window = np.hanning(segment)
    starts = range(0, values.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        part = values[start:start + segment]
        power += np.abs(np.fft.rfft((part - part.mean()) * window)) ** 2
    psd = power / len(starts) / (rate * np.sum(window ** 2))
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate)[1:], psd[1:]


def divider_timing(moduli, word, f_ref, segment=1 << 14):
    """Divider edge timing error from a modulus sequence: the running sum of each modulus less the
    word, in VCO periods, as a PSD in s^2/Hz at the reference rate.

    The word must be the modulator's own, exactly. The sequence's mean is off by up to a few moduli
    over its length, and that ramp would swamp the lowest offsets.
    """
    moduli = np.asarray(moduli, dtype=float)
    if not abs(moduli.mean() - word) < 8 / moduli.size + 1e-12:
        raise MeasureError(f"a modulus mean of {moduli.mean():.7f} is not the word {word:.7f}")
    timing = np.cumsum(moduli - word) / (word * f_ref)
    return sequence_psd(timing, f_ref, segment)


def mash_psd(freq, f_ref, order=3):
    """Textbook MASH quantisation noise of the modulus, (1/12) (2/f_ref) (2 sin(pi f/f_ref))^(2 order)."""
    return 2 / (12 * f_ref) * (2 * np.sin(np.pi * np.asarray(freq) / f_ref)) ** (2 * order)
