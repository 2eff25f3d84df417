"""Cycle-by-cycle charge-pump loop with a linear VCO, for the pump trim's target.

Each reference cycle delivers its pump charge as one impulse into C1 at the later of the two
edges, and the filter and the VCO phase run exactly between impulses. The pulses last a few ns
against a 10 ns cycle, so this is the usual impulse approximation of the sampled loop.
"""

import math
from dataclasses import dataclass

import numpy as np

from lonsac.loop_response import Filter
from lonsac.measure import MeasureError


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Pump:
    up: float
    down: float
    offset: float
    leak: float = 0.0

    def charge(self, lag, period):
        """Net charge into the filter for a div edge `lag` after the reference edge."""
        return (self.up * max(lag, 0.0) - self.down * (self.offset + max(-lag, 0.0))
                + self.leak * period)

    def balance(self, period):
        """The lag at which a cycle delivers no charge."""
        return (self.down * self.offset - self.leak * period) / self.up


class CycleLoop:
    def __init__(self, filt, pump, kvco, f_ref, modulus, steps=40):
        filt.check()
        if filt.c1 <= 0 or kvco <= 0 or f_ref <= 0 or modulus <= 0:
            raise MeasureError("the cycle loop needs C1, Kvco, f_ref and N above zero")
        c3 = filt.c3 + filt.wells
        self.c1 = filt.c1
        self.period = 1 / f_ref
        self.pump = pump
        self.modulus = modulus
        # states v1, v2, vtune, VCO phase in cycles, and 1 for the free-running frequency
        a = np.zeros((5, 5))
        a[0, 0] = -1 / (filt.r2 * filt.c1) - 1 / (filt.r3 * filt.c1)
        a[0, 1] = 1 / (filt.r2 * filt.c1)
        a[0, 2] = 1 / (filt.r3 * filt.c1)
        a[1, 0] = 1 / (filt.r2 * filt.c2)
        a[1, 1] = -1 / (filt.r2 * filt.c2)
        a[2, 0] = 1 / (filt.r3 * c3)
        a[2, 2] = -1 / (filt.r3 * c3)
        # vtune is a deviation from the lock point, so the free frequency is N f_ref
        a[3, 2] = kvco
        a[3, 4] = modulus * f_ref
        self.matrix = a
        self.step = self.period / steps
        self.step_map = expm(a * self.step)

    def advance(self, state, duration):
        return expm(self.matrix * duration) @ state

    def run(self, offsets, lag0=None):
        """Lag of each reference cycle for modulus offsets (VCO cycles) added cycle by cycle.

        The loop starts settled at the pump's balance lag (or `lag0`).
        """
        lag0 = self.pump.balance(self.period) if lag0 is None else lag0
        state = np.array([0.0, 0.0, 0.0, 0.0, 1.0])
        now = 0.0
        # first div edge lag0 after the first reference edge
        state[3] = -self.modulus * lag0 / self.period
        target = 0.0
        lags = []
        for cycle, offset in enumerate(offsets):
            ref = cycle * self.period
            # walk to the div edge, the phase reaching the modulus count
            target += 0 if cycle == 0 else self.modulus + offsets[cycle - 1]
            guard = 0
            while True:
                following = self.step_map @ state
                if following[3] >= target:
                    break
                state, now = following, now + self.step
                guard += 1
                if guard > 400:
                    raise MeasureError(f"cycle {cycle}: no div edge within four reference periods")
            low, high = 0.0, self.step
            for _ in range(40):
                middle = 0.5 * (low + high)
                if self.advance(state, middle)[3] >= target:
                    high = middle
                else:
                    low = middle
            edge = now + high
            state, now = self.advance(state, high), edge
            lag = edge - ref
            lags.append(lag)
            if edge < ref:
                state, now = self.advance(state, ref - edge), ref
            state = state.copy()
            state[0] += self.pump.charge(lag, self.period) / self.c1
        return np.array(lags)


def trim_cycles(lags_from, threshold, hold=3):
    """The trim's count: cycles to the first change of `late` that holds `hold` cycles.

    `lags_from` starts on the cycle on which the logic sees the pattern end, which sets the
    reference state of `late`; the count is 0 when late changes on the next cycle.
    """
    late = np.asarray(lags_from) > threshold
    for start in range(1, len(late) - hold + 1):
        if np.all(late[start:start + hold] != late[0]):
            return start - 1
    raise MeasureError("late never changes and holds after the trim step")


def trim_sequence(settle=40, after=200):
    """Modulus offsets of one trim step: +1 on four divide cycles, then -1 on four."""
    return [0] * settle + [1] * 4 + [-1] * 4 + [0] * after


# The pattern's end crosses to the reference domain through a two-flop synchroniser and is acted
# on one cycle later.
SYNC_CYCLES = 3


def trim_target(filt, pump, kvco, f_ref, modulus, threshold, settle=40, after=200):
    """Cycles the trim counts for a loop with these values."""
    loop = CycleLoop(filt, pump, kvco, f_ref, modulus)
    lags = loop.run(trim_sequence(settle, after))
    # the last -1 sets the lag of the div edge after it
    return trim_cycles(lags[settle + 8 + SYNC_CYCLES:], threshold)
