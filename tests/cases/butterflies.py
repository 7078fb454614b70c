import dataclasses
import math

import numpy as np

VDD = 0.8
EDGE = 1e-4  # half width of a step inverter's ramp, which bounds the error of a step case


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    q: np.ndarray  # sweep of QB(Q)
    qb_of_q: np.ndarray
    qb: np.ndarray  # sweep of Q(QB)
    q_of_qb: np.ndarray
    zero: float  # signed side of the Q = 0 lobe, volts
    one: float
    tolerance: float

    def mirrored(self):
        """The same cell with Q and QB named the other way round, so its lobes trade places."""
        return Case(self.name + " mirrored", self.qb, self.q_of_qb, self.q, self.qb_of_q, self.one, self.zero, self.tolerance)


def step(threshold, high=VDD, low=0.0):
    """An inverter of infinite gain switching at threshold, as four breakpoints."""
    return np.array([0.0, threshold - EDGE, threshold + EDGE, VDD]), np.array([high, high, low, low])


def ramp(start, stop):
    """A rail-to-rail inverter that falls linearly from start to stop."""
    return np.array([0.0, start, stop, VDD]), np.array([VDD, VDD, 0.0, 0.0])


def hold_cases():
    cases = []

    # STEP INVERTERS
    # The lobes are rectangles, [0, t1] x [t2, VDD] for Q = 0 and [t1, VDD] x [0, t2] for Q = 1.
    q, qb_of_q = step(0.30)
    qb, q_of_qb = step(0.40)
    cases.append(Case("steps 0.30 and 0.40", q, qb_of_q, qb, q_of_qb, zero=0.30, one=0.40, tolerance=1e-3))
    q, qb_of_q = step(0.40)
    qb, q_of_qb = step(0.30)
    cases.append(Case("steps 0.40 and 0.30", q, qb_of_q, qb, q_of_qb, zero=0.40, one=0.30, tolerance=1e-3))

    # EQUAL RAMPS
    # With slope g = VDD / (stop - start), the square spans from the foot of the vertical of
    # one curve to the slope of the other: side = stop (g - 1) / (g + 1), when that is at least start.
    q, curve = ramp(0.25, 0.45)
    gain = VDD / 0.20
    side = 0.45 * (gain - 1) / (gain + 1)
    cases.append(Case("ramps 0.25 to 0.45", q, curve, q, curve, zero=side, one=side, tolerance=1e-9))

    # TANH INVERTERS
    # The butterfly is symmetric about x + y = VDD, so the difference is twice v of one curve
    # less sqrt(2) VDD. Its peak is where the slope is -1: side = x + F(x) - VDD there.
    gain = 10.0
    k = 2 * gain / VDD
    x = VDD / 2 - math.acosh(math.sqrt(gain)) / k
    side = x + VDD / 2 * (1 - math.tanh(k * (x - VDD / 2))) - VDD
    sweep = np.linspace(0.0, VDD, 801)
    curve = VDD / 2 * (1 - np.tanh(k * (sweep - VDD / 2)))
    cases.append(Case("tanh of gain 10", sweep, curve, sweep, curve, zero=side, one=side, tolerance=2e-4))
    return cases


def write_cases():
    """Writes of Q = 0 against a cell that held Q = 1, as (case, written, margin).

    WBL at 0 V caps Q at the high level of the curve Q(QB). Below the other inverter's
    threshold t1 the Q = 1 lobe is gone and the two curves leave a strip of width t1 - high.
    Above it the lobe [t1, high] x [0, t2] is left.
    """
    q, qb_of_q = step(0.30)
    qb, q_of_qb = step(0.40, high=0.25)
    passing = Case("write passes by 50 mV", q, qb_of_q, qb, q_of_qb, zero=0.30, one=-0.05, tolerance=1e-3)
    qb, q_of_qb = step(0.40, high=0.50)
    failing = Case("write fails by 200 mV", q, qb_of_q, qb, q_of_qb, zero=0.30, one=0.20, tolerance=1e-3)
    return [(passing, 0, 0.05), (failing, 0, -0.20), (passing.mirrored(), 1, 0.05), (failing.mirrored(), 1, -0.20)]
