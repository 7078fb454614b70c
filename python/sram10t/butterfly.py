import dataclasses
import math

import numpy as np

from .worst import least

ROOT2 = math.sqrt(2.0)


@dataclasses.dataclass(frozen=True)
class Butterfly:
    """The difference curve of a butterfly drawn with V(Q) on x and V(QB) on y.

    Both half-cell curves are turned by 45 degrees into u = (x - y) / sqrt(2) and
    v = (x + y) / sqrt(2). difference is v of the curve QB(Q) less v of the curve Q(QB)
    at equal u, which is the diagonal of a square with a corner on each curve. It is
    positive inside the lobe of the state Q = 0 (upper left) and negative inside the lobe
    of Q = 1 (lower right).
    """

    u: np.ndarray
    difference: np.ndarray

    @classmethod
    def from_curves(cls, q, qb_of_q, qb, q_of_qb):
        """From QB as a function of Q (sweep q) and Q as a function of QB (sweep qb), in volts."""
        u_first, v_first = _rotated(q, qb_of_q, q, "QB(Q)")
        u_second, v_second = _rotated(q_of_qb, qb, qb, "Q(QB)")
        low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
        if not high > low:
            raise ValueError("the two half-cell curves share no stretch of the rotated axis")

        # Both curves are straight between their samples, so their difference is too, and its
        # extremes lie on the union of the samples.
        grid = np.unique(np.concatenate([[low, high], u_first, u_second]))
        grid = grid[(grid >= low) & (grid <= high)]
        difference = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)
        return cls(grid, difference)


@dataclasses.dataclass(frozen=True)
class Lobes:
    """Signed side of the largest square in each lobe, in volts.

    A negative side means that the lobe has closed: the state cannot be held, and the
    magnitude is the side of the smallest square that fits between the curves where the
    lobe was.
    """

    zero: float
    one: float

    @property
    def smaller(self):
        return least({"zero": self.zero, "one": self.one})[1]


def lobes(butterfly):
    """Each state's square. The larger lobe is found first, and the other side of its peak is the other lobe."""
    difference = butterfly.difference
    if difference.max() >= -difference.min():
        peak = int(np.argmax(difference))
        return Lobes(zero=float(difference[peak]) / ROOT2, one=float(np.max(-difference[peak:])) / ROOT2)
    peak = int(np.argmin(difference))
    return Lobes(zero=float(np.max(difference[:peak + 1])) / ROOT2, one=float(-difference[peak]) / ROOT2)


def hold_snm(butterfly):
    """The smaller lobe, negative for a cell that holds one state only."""
    return lobes(butterfly).smaller


def write_margin(butterfly, written):
    """Signed write margin of a write of Q = written (0 or 1) into a cell that held the other state.

    Positive where the lobe of the old state has vanished: the side of the smallest square
    between the curves there. Negative where the old state still holds: minus its lobe's side.
    """
    if written not in (0, 1):
        raise ValueError(f"the written value is 0 or 1, not {written!r}")
    found = lobes(butterfly)
    return -(found.one if written == 0 else found.zero)


def _rotated(x, y, sweep, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError(f"curve {what} needs two equal vectors of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"curve {what} has a value that is not finite")
    order = np.argsort(np.asarray(sweep, dtype=float), kind="stable")
    u, v = (x[order] - y[order]) / ROOT2, (x[order] + y[order]) / ROOT2
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if np.any(np.diff(u) <= 0):
        raise ValueError(f"curve {what} does not fall monotonically, so it is no inverter's transfer curve")
    return u, v
