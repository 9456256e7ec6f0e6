"""Tow-Thomas biquad with finite op-amps."""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

SEARCH_POINTS = 4001
BISECTIONS = 60


class BudgetError(ValueError):
    pass


# filter and op-amp

@dataclass(frozen=True)
class Passives:
    """Half-circuit values in ohm and farad, with the source resistance inside rin."""
    r12: float
    r21: float
    rin: float
    rq: float
    c1: float
    c2: float

    def scaled(self, resistors=1.0, **factors):
        values = {name: getattr(self, name) * factors.get(name, 1.0)
                  for name in ("r12", "r21", "rin", "rq", "c1", "c2")}
        for name in ("r12", "r21", "rin", "rq"):
            values[name] *= resistors
        return Passives(**values)


@dataclass(frozen=True)
class Opamp:
    """A(s) = A0 / ((1 + s A0/wt) (1 + s/wp2)), single-pole when wp2 is infinite."""
    a0: float = math.inf
    gbw_hz: float = math.inf
    pole2_hz: float = math.inf

    @classmethod
    def from_figures(cls, a0_db, gbw_mhz, fp2_mhz=math.inf):
        if not (math.isfinite(a0_db) and math.isfinite(gbw_mhz) and gbw_mhz > 0 and fp2_mhz > 0):
            raise BudgetError(f"bad op-amp figures A0 {a0_db} dB, GBW {gbw_mhz} MHz, second pole {fp2_mhz} MHz")
        return cls(10 ** (a0_db / 20), gbw_mhz * 1e6, fp2_mhz * 1e6)

    def inverse_gain(self, w0):
        """1/A(p) = (1/A0 + p w0/wt) (1 + p w0/wp2) in the normalized frequency p = s/w0."""
        return polynomial.polymul([1 / self.a0, w0 / (2 * math.pi * self.gbw_hz)],
                                  [1, w0 / (2 * math.pi * self.pole2_hz)])


IDEAL = Opamp()


@dataclass(frozen=True)
class Response:
    f3db: float
    f0: float
    q: float
    dc_gain: float


# ideal biquad

def natural_frequency(passives):
    p = passives
    return 1 / (2 * math.pi * math.sqrt(p.r12 * p.r21 * p.c1 * p.c2))


def quality_factor(passives):
    p = passives
    return p.rq * math.sqrt(p.c1 / (p.c2 * p.r12 * p.r21))


def dc_gain(passives):
    return passives.r21 / passives.rin


def butterworth_ratio(q):
    """f3db / f0 of an ideal second-order low-pass."""
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def q_slope(q):
    """d ln(f3db) / d ln(Q) of an ideal second-order low-pass (1 at Q = 1/sqrt(2))."""
    a = 1 - 1 / (2 * q * q)
    root = math.sqrt(a * a + 1)
    return (1 + a / root) / (2 * (a + root)) / (q * q)


# transfer function with op-amps

def denominator(passives, opamp1=IDEAL, opamp2=IDEAL):
    """D(p), ascending coefficients in p = s/w0, for H = (R21/Rin) / D.

    Integrator 1 (lossy):  R21 Y1 = R21/RQ + s R21 C1 + R21 (G1 + s C1) / A1
    Integrator 2:          T2     = s R12 C2 + (1 + s R12 C2) / A2
    Loop:                  D      = 1 + R21 Y1 T2
    """
    p = passives
    w0 = 2 * math.pi * natural_frequency(p)
    g1 = 1 / p.rin + 1 / p.rq + 1 / p.r21

    lossy = polynomial.polyadd([p.r21 / p.rq, p.r21 * p.c1 * w0],
                               polynomial.polymul([p.r21 * g1, p.r21 * p.c1 * w0],
                                                  opamp1.inverse_gain(w0)))
    plain = polynomial.polyadd([0, p.r12 * p.c2 * w0],
                               polynomial.polymul([1, p.r12 * p.c2 * w0],
                                                  opamp2.inverse_gain(w0)))
    return polynomial.polytrim(polynomial.polyadd([1], polynomial.polymul(lossy, plain)), 0), w0


def dominant_pair(roots):
    """Natural frequency and Q of the two roots nearest the origin."""
    roots = sorted(np.asarray(roots, dtype=complex), key=abs)
    if len(roots) < 2:
        raise BudgetError("the filter has fewer than two poles")
    if any(root.real >= 0 for root in roots):
        raise BudgetError("the filter has a pole in the right half-plane")
    first, second = roots[:2]
    w0 = math.sqrt((first * second).real)
    return w0, w0 / -(first + second).real


def response(passives, opamp1=IDEAL, opamp2=None):
    """Corner, pole pair and DC gain of the exact transfer function."""
    opamp2 = opamp1 if opamp2 is None else opamp2
    coefficients, w0 = denominator(passives, opamp1, opamp2)
    gain = dc_gain(passives)

    def magnitude(p):
        return np.abs(gain / polynomial.polyval(p, coefficients))

    # find the first fall below the half-power level on a grid
    reference = magnitude(0)
    level = reference / math.sqrt(2)
    grid = np.logspace(-2, 2, SEARCH_POINTS)
    below = np.nonzero(magnitude(1j * grid) < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BudgetError("no -3 dB point between 0.01 and 100 times f0")

    # refine by bisection on a log axis
    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if magnitude(1j * math.exp(middle)) < level:
            high = middle
        else:
            low = middle
    f3db = math.exp((low + high) / 2) * w0 / (2 * math.pi)

    pole_w0, q = dominant_pair(polynomial.polyroots(coefficients) * w0)
    return Response(f3db, pole_w0 / (2 * math.pi), q, reference)


# first-order terms

@dataclass(frozen=True)
class Shift:
    """Relative shifts of w0, Q and the -3 dB frequency."""
    w0: float
    q: float
    f3db: float


def first_order(passives, opamp1=IDEAL, opamp2=None):
    """Shifts from 1/A0 and w0/wt of each op-amp, to first order, as (A0 shift, GBW shift).

    With t1 = w0 R21 C1, t2 = 1/t1, r = R21/RQ, g = R21 G1, a = 1/A0 and e = w0/wt:
      dw0/w0 = -(a1 + (1 - r) a2)/2 + (1/Q - g t2) e1/2 - t1 e2/2
      dQ/Q   = (1/2 - g/r) a1 + ((r - 1)/2 - Q t1) a2
               + (Q + g t2/2 - 1/(2Q)) e1 + (Q - t1/2) e2
    The p^3 term (e1 + e2) is split off as a far pole, which lowers the damping of the pair
    and raises its frequency. The corner then moves by df3db/f3db = dw0/w0 + S dQ/Q, where
    S = d ln(f3db) / d ln(Q).
    """
    opamp2 = opamp1 if opamp2 is None else opamp2
    p = passives
    w0 = 2 * math.pi * natural_frequency(p)
    q = quality_factor(p)
    t1 = w0 * p.r21 * p.c1
    t2 = 1 / t1
    r = p.r21 / p.rq
    g = p.r21 * (1 / p.rin + 1 / p.rq + 1 / p.r21)
    slope = q_slope(q)

    a1, a2 = 1 / opamp1.a0, 1 / opamp2.a0
    e1 = w0 / (2 * math.pi * opamp1.gbw_hz)
    e2 = w0 / (2 * math.pi * opamp2.gbw_hz)

    # add the gain terms
    w0_gain = -(a1 + (1 - r) * a2) / 2
    q_gain = (0.5 - g / r) * a1 + ((r - 1) / 2 - q * t1) * a2

    # add the bandwidth terms
    w0_bandwidth = (1 / q - g * t2) * e1 / 2 - t1 * e2 / 2
    q_bandwidth = (q + g * t2 / 2 - 1 / (2 * q)) * e1 + (q - t1 / 2) * e2

    return (Shift(w0_gain, q_gain, w0_gain + slope * q_gain),
            Shift(w0_bandwidth, q_bandwidth, w0_bandwidth + slope * q_bandwidth))
