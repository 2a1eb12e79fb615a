"""Reconstruction from extrema events (section 4.3) and its figures: SER (eq. 4.3) and FOM (eq. 4.4).

Every reconstruction is defined between the first and the last event and is NaN outside: before the first event
nothing is known, and after the last one no method knows where the input goes.
"""
from dataclasses import dataclass

import numpy as np

from ..errors import SlopePairError
from .waveform import MIN_SAMPLES, checked_series

# The delay search of the SER normaliser: a grid over +-1 median event interval (step 1/32 interval) on at most
# DELAY_GRID_SAMPLES evenly strided input samples, then a golden-section search on every sample within one grid
# step of the grid's best point (20 steps narrow it to 1e-4 of a step). Counts, not tolerances, so every run takes
# the same steps; the subset keeps a minute of 1 kHz ECG well under a second a method.
DELAY_GRID_POINTS = 65
DELAY_GRID_SAMPLES = 4096
DELAY_REFINE_STEPS = 20


def _check_events(te, ve) -> tuple[np.ndarray, np.ndarray]:
    return checked_series(te, ve, "events", "events", 2, "a reconstruction")


def _segments(te, t):
    """For each time t: the segment k with te[k] <= t <= te[k+1], its fraction u in [0, 1], and whether t is inside
    [te[0], te[-1]]."""
    t = np.asarray(t, dtype=float)
    inside = (t >= te[0]) & (t <= te[-1])
    k = np.clip(np.searchsorted(te, t, side="right") - 1, 0, len(te) - 2)
    u = (t - te[k]) / (te[k + 1] - te[k])
    return k, np.clip(u, 0.0, 1.0), inside


def zoh(te, ve, t) -> np.ndarray:
    """Zero-order hold: each event's value held until the next event (the last event holds at its own time)."""
    return _zoh(*_check_events(te, ve), t)


def _zoh(te, ve, t) -> np.ndarray:
    k, u, inside = _segments(te, t)
    r = np.where(u >= 1.0, ve[k + 1], ve[k])
    return np.where(inside, r, np.nan)


def linear(te, ve, t) -> np.ndarray:
    """Linear interpolation from event to event."""
    return _linear(*_check_events(te, ve), t)


def _linear(te, ve, t) -> np.ndarray:
    k, u, inside = _segments(te, t)
    return np.where(inside, ve[k] + u * (ve[k + 1] - ve[k]), np.nan)


def thesis_bezier(x, t_km1, v_km1, t_k, v_k):
    """Eqs. 4.1 and 4.2 as printed: the segment between events k-1 and k at parameter x in [0, 1], returned as
    (T(x), V(x)). The voltage control points P1 = P2 sit at the extrema values (zero slope at both ends), the time
    control points at the segment's midpoint. As printed the segment runs from event k at x = 0 to k-1 at x = 1."""
    x = np.asarray(x, dtype=float)
    t_mid = 0.5 * (t_k + t_km1)
    v = (1 - x) ** 3 * v_k + 3 * (1 - x) ** 2 * x * v_k + 3 * (1 - x) * x ** 2 * v_km1 + x ** 3 * v_km1
    t = (1 - x) ** 3 * t_k + 3 * (1 - x) ** 2 * x * t_mid + 3 * (1 - x) * x ** 2 * t_mid + x ** 3 * t_km1
    return t, v


def bezier_curve(te, ve, points_per_segment: int = 32) -> tuple[np.ndarray, np.ndarray]:
    """The parametric Bezier reconstruction (eqs. 4.1, 4.2) as points (T, V), `points_per_segment` a segment plus
    the last event, in time order: for plotting. `bezier` samples the same curve at given times."""
    te, ve = _check_events(te, ve)
    if points_per_segment < 1:
        raise SlopePairError(f"points_per_segment {points_per_segment} must be >= 1")
    x = 1.0 - np.arange(points_per_segment) / points_per_segment  # x = 1 is event k-1: start of the segment
    tt, vv = thesis_bezier(x[None, :], te[:-1, None], ve[:-1, None], te[1:, None], ve[1:, None])
    return np.append(tt.ravel(), te[-1]), np.append(vv.ravel(), ve[-1])


def bezier(te, ve, t) -> np.ndarray:
    """The Bezier reconstruction (eqs. 4.1, 4.2) sampled at times t, exactly.

    With P1 = P2 and the time control points at the midpoint, 3(1-x)^2 x + 3(1-x) x^2 = 3x(1-x) and, measured from
    event k-1 (s = 1 - x), a segment is T = T_{k-1} + dT (1.5 s - 1.5 s^2 + s^3), V = V_{k-1} + dV (3 s^2 - 2 s^3).
    The time polynomial is strictly increasing (its derivative 1.5 - 3 s + 3 s^2 > 0), and with y = s - 1/2 it is
    y^3 + 0.75 y = u - 1/2 for the fraction u of the segment's duration: a depressed cubic with one real root,
    solved by Cardano's formula, so no curve points are interpolated.
    """
    return _bezier(*_check_events(te, ve), t)


def _bezier(te, ve, t) -> np.ndarray:
    k, u, inside = _segments(te, t)
    q = u - 0.5
    root = np.sqrt(0.25 * q * q + 0.75 ** 3 / 27.0)
    s = np.cbrt(0.5 * q + root) + np.cbrt(0.5 * q - root) + 0.5
    r = ve[k] + (ve[k + 1] - ve[k]) * s * s * (3.0 - 2.0 * s)
    return np.where(inside, r, np.nan)


METHODS = {"zoh": zoh, "linear": linear, "bezier": bezier}
# The same without the input checks, for the SER's delay search, which rebuilds checked events some 90 times.
_UNCHECKED = {"zoh": _zoh, "linear": _linear, "bezier": _bezier}


@dataclass(frozen=True)
class SerResult:
    """SER (eq. 4.3) after normalising amplitude, DC and delay (section 4.4): the input is fitted as
    gain * r(t - delay) + offset, with gain >= 0, over the samples where r is defined for every delay searched."""
    method: str
    ser: float  # sqrt(mean((x - mean x)^2) / MSE), an amplitude ratio
    ser_db: float  # 20 log10(ser)
    mse: float  # V^2
    delay: float  # s
    gain: float
    offset: float  # V
    samples: int  # samples the figure is taken over


def _fit(x, r):
    """Least-squares x ~ gain r + offset with gain >= 0: (mse, gain, offset)."""
    xm, rm = x.mean(), r.mean()
    rc = r - rm
    var_r = float(rc @ rc)
    gain = float(rc @ (x - xm)) / var_r if var_r > 0 else 0.0
    gain = max(gain, 0.0)  # an inverted reconstruction is no reconstruction (a sine half a period late fits at -1)
    offset = xm - gain * rm
    residual = x - gain * r - offset
    return float(residual @ residual) / len(x), gain, float(offset)


def ser(t, x, te, ve, method: str, delay: float = None) -> SerResult:
    """SER of reconstruction `method` ('zoh', 'linear' or 'bezier') of events (te, ve) against the input x(t).

    The MSE is "normalized for constant amplitude, DC offset, and delay error" (section 4.4): the delay d is searched
    over +-1 median event interval (a grid on a strided subset, then golden-section refinement on all samples) and,
    for each d, gain >= 0 and offset by least squares. The figure is taken over the input samples with
    te[0] + D <= t <= te[-1] - D (D the search range), so every delay is judged on the same samples.
    SER = sqrt(mean((x - mean x)^2) / MSE): eq. 4.3 with the DC removed, as the normalisation removes it from the
    error; ser_db = 20 log10(SER).
    delay: given, the search is skipped and only gain and offset are fitted (for a second reconstruction at the
    same event times, whose delay is the first's; the MSE is no smaller than a search would find).
    """
    if method not in METHODS:
        raise SlopePairError(f"unknown reconstruction `{method}`: expected one of {', '.join(METHODS)}")
    rebuild = _UNCHECKED[method]
    te, ve = _check_events(te, ve)
    t, x = checked_series(t, x, "SER input", "samples", MIN_SAMPLES, "the SER")
    span = float(np.median(np.diff(te)))
    window = (t >= te[0] + span) & (t <= te[-1] - span)
    if np.count_nonzero(window) < 3:
        raise SlopePairError(f"{len(te)} events leave {np.count_nonzero(window)} input samples to judge the "
                             f"reconstruction on (the delay search trims one event interval from each end)")
    tw, xw = t[window], x[window]
    if delay is not None:
        if not np.isfinite(delay) or abs(delay) > span:
            raise SlopePairError(f"delay {delay!r} s is outside the searched +-{span:.6g} s")
        return _result(method, xw, rebuild(te, ve, tw - delay), float(delay))

    def cost(shift, stride=1):
        return _fit(xw[::stride], rebuild(te, ve, tw[::stride] - shift))[0]

    grid = np.linspace(-span, span, DELAY_GRID_POINTS)
    stride = -(-len(xw) // DELAY_GRID_SAMPLES)
    costs = [cost(d, stride) for d in grid]
    best = int(np.argmin(costs))
    step = grid[1] - grid[0]
    lo, hi = max(grid[best] - step, -span), min(grid[best] + step, span)
    golden = (np.sqrt(5.0) - 1.0) / 2.0
    a, b = hi - golden * (hi - lo), lo + golden * (hi - lo)
    fa, fb = cost(a), cost(b)
    for _ in range(DELAY_REFINE_STEPS):
        if fa <= fb:
            hi, b, fb = b, a, fa
            a = hi - golden * (hi - lo)
            fa = cost(a)
        else:
            lo, a, fa = a, b, fb
            b = lo + golden * (hi - lo)
            fb = cost(b)
    delay = min((cost(grid[best]), grid[best]), (fa, a), (fb, b))[1]
    return _result(method, xw, rebuild(te, ve, tw - delay), float(delay))


def _result(method, xw, r, delay) -> SerResult:
    mse, gain, offset = _fit(xw, r)
    power = float(np.mean((xw - xw.mean()) ** 2))
    ratio = float(np.sqrt(power / mse)) if mse > 0 else float("inf")
    return SerResult(method=method, ser=ratio, ser_db=20.0 * float(np.log10(ratio)), mse=mse, delay=delay,
                     gain=gain, offset=offset, samples=len(xw))


def fom(ns: float, ser_db: float, f: float) -> float:
    """FOM of eq. 4.4, Ns / (SER x f), with SER in dB as Table 4.1 computes it (201.0051 / (24.4036 x 100) =
    0.0824 in its single-tone rows): Ns in events per second, f the signal frequency in Hz. Lower is better."""
    if not ser_db > 0:
        raise SlopePairError(f"SER {ser_db} dB: the FOM needs a positive SER in dB")
    if not f > 0:
        raise SlopePairError(f"signal frequency {f} Hz must be > 0")
    return ns / (ser_db * f)
