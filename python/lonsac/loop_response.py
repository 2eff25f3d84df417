"""Linear phase-domain response of the charge-pump loop, and its figures."""

import math
from dataclasses import dataclass

import numpy as np

from lonsac.measure import MeasureError


@dataclass
class Filter:
    c1: float
    r2: float
    c2: float
    r3: float
    c3: float
    wells: float = 0.0

    def check(self):
        values = (self.c1, self.r2, self.c2, self.r3, self.c3, self.wells)
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise MeasureError(f"filter values must be finite and not negative: {values}")
        if self.r2 <= 0 or self.c2 <= 0:
            raise MeasureError("the filter needs its zero, R2 and C2")


def transimpedance(filt, freq):
    """vtune over pump current, in ohms, at the frequencies given (Hz)."""
    filt.check()
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    c3 = filt.c3 + filt.wells
    # C1, the zero branch and the third-pole branch in parallel at the pump node
    admittance = s * filt.c1 + 1 / (filt.r2 + 1 / (s * filt.c2))
    if c3 > 0:
        admittance = admittance + 1 / (filt.r3 + 1 / (s * c3))
        return (1 / admittance) / (1 + s * filt.r3 * c3)
    return 1 / admittance


def open_loop(filt, icp, kvco, divide, freq):
    """Loop gain G = Icp Kvco Z / (N s) with Icp in A and Kvco in Hz/V."""
    if not (icp > 0 and kvco > 0 and divide > 0):
        raise MeasureError(f"Icp {icp}, Kvco {kvco} and N {divide} must be positive")
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * kvco * transimpedance(filt, freq) / (divide * s)


@dataclass
class Response:
    bandwidth: float
    peaking_db: float
    crossover: float
    phase_margin_deg: float


def closed_loop(filt, icp, kvco, divide, low=1e3, high=1e9, points=4000):
    """Closed-loop -3 dB frequency, peaking, crossover and phase margin.

    The bandwidth is where the closed-loop gain (normalised to N) last falls through -3 dB.
    """
    freq = np.logspace(math.log10(low), math.log10(high), points)
    gain = open_loop(filt, icp, kvco, divide, freq)
    closed = np.abs(gain / (1 + gain))
    level = 20 * np.log10(closed)
    if level[0] < -0.1 or level[-1] > -3:
        raise MeasureError("the closed loop does not span -3 dB inside the frequency grid")
    above = np.nonzero(level >= -3.0103)[0][-1]
    fraction = (-3.0103 - level[above]) / (level[above + 1] - level[above])
    bandwidth = 10 ** (math.log10(freq[above]) + fraction * math.log10(freq[above + 1] / freq[above]))
    unity = np.nonzero(np.abs(gain) >= 1)[0]
    if len(unity) == 0 or unity[-1] + 1 >= len(freq):
        raise MeasureError("the loop gain does not cross unity inside the frequency grid")
    cross = unity[-1]
    margin = 180 + math.degrees(float(np.angle(gain[cross])))
    return Response(float(bandwidth), float(max(level.max(), 0.0)), float(freq[cross]), margin)


def highpass(filt, icp, kvco, divide, freq):
    """Share of a phase disturbance at the VCO that reaches the output, |1 / (1 + G)|."""
    gain = open_loop(filt, icp, kvco, divide, [freq])[0]
    return float(abs(1 / (1 + gain)))


def supply_jitter_pp(pushing, buffer_s_per_v, ripple_pp, ripple_freq, f_out, share):
    """Peak-to-peak timing error from supply ripple.

    Pushing of K Hz/V at ripple peak Vp moves the VCO phase by K Vp / f_m cycles at the ripple
    frequency f_m, times `share` that the loop lets through; the buffer's delay moves by its s/V
    times Vp. The two are added in magnitude, which is their worst phase relation.
    """
    for name, value in (("pushing", pushing), ("buffer", buffer_s_per_v), ("ripple", ripple_pp),
                        ("ripple frequency", ripple_freq), ("output frequency", f_out)):
        if not math.isfinite(value):
            raise MeasureError(f"{name}: no finite value")
    peak = ripple_pp / 2
    vco = abs(pushing) * peak / (2 * math.pi * ripple_freq * f_out) * share
    return 2 * (vco + abs(buffer_s_per_v) * peak)


def icp_for_bandwidth(filt, kvco, divide, target, low=1e-6, high=5e-3):
    """Pump current that gives a closed-loop bandwidth of `target` Hz, by bisection."""
    def bandwidth(icp):
        return closed_loop(filt, icp, kvco, divide).bandwidth

    if not bandwidth(low) < target < bandwidth(high):
        raise MeasureError(f"{target:.3g} Hz is not reached between {low:g} and {high:g} A")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if bandwidth(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
