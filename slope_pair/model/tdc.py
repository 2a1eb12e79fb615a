"""The ring-oscillator TDC: a 10-bit counter cleared by each event, saturating overflow, and time decoding.

Behaviour (thesis section 6.5, Fig. 6.10):
  * The current-starved ring runs continuously. Each event pulse reads the counter (the time since the previous
    event), clears it, and forces the ring to a known state ("shorts part of the oscillator to logic high, which
    ensures that it begins in the same state after every reset"). There is therefore no random start phase:
    count = floor(dt * f) exactly, for the interval dt since the previous event and the count rate f.
  * The first event has no previous event: the counter and ring are reset when the block is enabled at t0, so the
    first count is floor((t_first - t0) * f). The receiver knows t0, so the first word is as useful as any other.
  * Overflow: the counter saturates (its clock is gated off at all ones), so code 2**10 - 1 = 1023 means
    "1023 periods or more". The flag is the all-ones code itself: the 18-bit buffer word needs no extra bit.
    A dt in [1023/f, 1024/f) also reads 1023 and is flagged; the code cannot tell it from a longer pause.
  * The reset pulse's width (microseconds at most) is below 1 % of a count period and is not modelled.

Count rate, from hand analysis (F_NOMINAL = 1.0 kHz):
  ECG extrema lie ~10-40 ms apart inside a QRS and up to ~1 s apart between beats. With 10 bits the rate sets both
  the step 1/f and the full scale 1023/f. At 1.0 kHz the step is 1 ms (2.5-10 % of a QRS interval, below the
  ~2-4 ms sample spacing a Nyquist ECG front end would use) and the full scale is 1.023 s, so only pauses longer
  than a resting RR interval overflow. The thesis ran its TDC at 1.15 kHz (section 6.6), the same choice.
  A ring running at 1 kHz directly would need I = f N C VDD ~ 0.2 pA (N = 5, C = 20 fF), below the kit's off-state
  leakage; the built TDC is expected to run the ring near 0.1-1 MHz and divide it down with a prescaler that the
  event also resets. The prescaler does not change this model: f here is the rate of the 10-bit counter.

PVT spread of the count rate (estimates until the TDC is built and simulated; RING_FACTOR):
  A starved stage's delay is C * (VDD/2) / I, so the period of an N-stage ring is N C VDD / I and f = I / (N C VDD).
  Assumed bias: the starve current is mirrored from a constant-gm (beta-multiplier) reference, I ~ 1/(mu R^2),
  with R the kit's xhigh_po poly resistor (tc1 = -1.47e-3/K, tc2 = 2.7e-6/K^2 from
  sky130_fd_pr__res_xhigh_po__base, whose `tnom = 30.0` is commented out, so ngspice applies them about its default
  TNOM of 27 degC). To first order such a current does not depend on the threshold voltage, the
  main quantity the ss/ff corners move; the mobility-oxide spread between process corners (~10 %) and the node
  capacitance's corner dependence (< 5 %) are neglected. So f/f_tt = (T/T_tt)^1.5 (mobility ~ T^-1.5)
  * (R(T_tt)/R(T))^2 * (VDD_tt/VDD), giving tt 1.00, ss_cold 0.62, ff_hot 1.39 (see ring_factor).
  A fixed bias voltage on the starving gates (the thesis's DC bias) would instead spread f by an order of
  magnitude or more over these corners through the threshold voltage's temperature and process shifts. At ff_hot
  the full scale falls to 1023 / 1.39 kHz = 0.74 s; at ss_cold the step grows to 1.6 ms. Both call for a calibrated
  f at the receiver (decode with corner_frequency(...) or a measured rate), or a trimmed bias.

Time quantisation: event times are rebuilt as cumulative sums of the per-interval estimates, so the per-interval
errors accumulate (thesis Fig. 6.14: "error aggregates creating the appearance of a shorter signal"). Decoding
each count as count/f biases every interval short by half a period on average, consistent with that shrinking;
decode_times uses the interval's midpoint (count + 1/2)/f by default: each interval's error is then within
+-1/2 period, the sum has zero mean and grows like sqrt(n/12) periods, and never exceeds n/2 periods.
"""
from dataclasses import dataclass

import numpy as np

from ..errors import SlopePairError
from ..spec import project_spec

COUNTER_BITS = 10
COUNT_FULL = 2 ** COUNTER_BITS - 1  # 1023: the saturated code, "1023 periods or more"
F_NOMINAL = 1.0e3  # Hz: the counter's rate at tt (1 ms step, 1.023 s full scale)

_CORNERS = project_spec().corners  # the spec table is the one source of corner temperatures and supplies
# sky130 xhigh_po poly resistor temperature coefficients, about ngspice's default TNOM (see the module doc)
_RES_TC1, _RES_TC2, _RES_TNOM = -1.47e-3, 2.7e-6, 27.0
# Tolerance on dt * f before the floor: float rounding of event times (ulp of 10 s ~ 2e-15 s) must not move an
# interval that is an exact multiple of the period down a count; 1e-9 period is 1 ps at 1 kHz, far below anything
# a ring edge can resolve.
_FLOOR_EPS = 1e-9


def ring_factor(temp_c: float, vdd: float) -> float:
    """Count-rate factor f/f_tt of the starved ring at temp_c (degC) and vdd (V), per the module doc's hand analysis."""
    def resistance(temp):
        d = temp - _RES_TNOM
        return 1.0 + _RES_TC1 * d + _RES_TC2 * d * d

    tt = _CORNERS["tt"]
    mobility_current = ((temp_c + 273.15) / (tt.temp + 273.15)) ** 1.5
    resistor_current = (resistance(tt.temp) / resistance(temp_c)) ** 2
    return float(mobility_current * resistor_current * (tt.vdd / vdd))


# Count-rate factor f/f_tt at each corner of the spec table: ring_factor() at its temperature and supply, rounded to
# two digits (the hand estimate is no better, and the corner rates stay round figures: 620 Hz at ss_cold).
RING_FACTOR = {name: round(ring_factor(c.temp, c.vdd), 2) for name, c in _CORNERS.items()}


def corner_frequency(corner: str, f_nominal: float = F_NOMINAL) -> float:
    """The counter's rate (Hz) at a corner of the spec table: f_nominal * RING_FACTOR[corner]."""
    if corner not in RING_FACTOR:
        raise SlopePairError(f"tdc: no ring factor for corner {corner!r}: not a corner of the spec table")
    return _positive("f_nominal", f_nominal) * RING_FACTOR[corner]


@dataclass(frozen=True)
class TdcCounts:
    """One count per event: count (int64, 0..COUNT_FULL); overflow (bool) is the saturated code itself."""
    count: np.ndarray

    @property
    def overflow(self) -> np.ndarray:
        return self.count == COUNT_FULL


def count_intervals(event_times, f: float = F_NOMINAL, t0: float = 0.0) -> TdcCounts:
    """Counts the TDC reads at each event: floor(dt * f) saturated at COUNT_FULL, dt since the previous event
    (since t0, the enable, for the first). event_times must be finite, strictly increasing and not before t0."""
    f = _positive("f", f)
    t = np.asarray(event_times, dtype=float)
    if t.ndim != 1:
        raise SlopePairError(f"tdc: event times must be one-dimensional, got shape {t.shape}")
    if not np.all(np.isfinite(t)) or not np.isfinite(t0):
        raise SlopePairError("tdc: event times and t0 must be finite")
    dt = np.diff(np.concatenate(([float(t0)], t)))
    if len(t) and dt[0] < 0:
        raise SlopePairError(f"tdc: first event at {t[0]!r} s is before the enable at t0 = {t0!r} s")
    if np.any(dt[1:] <= 0):
        k = int(np.argmax(dt[1:] <= 0)) + 1
        raise SlopePairError(f"tdc: event times must be strictly increasing (event {k} at {t[k]!r} s)")
    periods = np.floor(dt * f + _FLOOR_EPS)
    return TdcCounts(np.minimum(periods, COUNT_FULL).astype(np.int64))


def interval_estimate(count, f: float = F_NOMINAL, midpoint: bool = True) -> np.ndarray:
    """Interval (s) a count stands for: (count + 1/2)/f (unbiased) or count/f (the lower edge). A saturated count
    gives its lower bound COUNT_FULL/f either way, the only thing the code says."""
    f = _positive("f", f)
    c = integer_array("tdc", "count", count, COUNT_FULL)
    est = (c + (0.5 if midpoint else 0.0)) / f
    return np.where(c >= COUNT_FULL, COUNT_FULL / f, est)


@dataclass(frozen=True)
class DecodedTimes:
    """Event times rebuilt from counts. t: estimates (s). overflow: the interval before the event saturated.
    segment: 0 up to the first chain break, +1 at each break (an overflow or a given break); times are consistent
    only within a segment, and every time after a break is a lower bound on the true time (the pause is unknown)."""
    t: np.ndarray
    overflow: np.ndarray
    segment: np.ndarray


def decode_times(counts, f: float = F_NOMINAL, t0: float = 0.0, breaks=None, midpoint: bool = True) -> DecodedTimes:
    """Invert count_intervals: t_k = t0 + sum of interval_estimate over events 0..k. counts: a TdcCounts or an int
    array (overflow = the saturated code). breaks: optional bool per event, True where the interval before it is
    unknown for another reason (pairs the buffer dropped just before it); such an event starts a new segment too."""
    c = integer_array("tdc", "count", counts.count if isinstance(counts, TdcCounts) else counts, COUNT_FULL)
    overflow = c >= COUNT_FULL
    broken = overflow.copy()
    if breaks is not None:
        b = np.asarray(breaks, dtype=bool)
        if b.shape != c.shape:
            raise SlopePairError(f"tdc: breaks has shape {b.shape}, counts {c.shape}")
        broken |= b
    t = float(t0) + np.cumsum(interval_estimate(c, f, midpoint))
    return DecodedTimes(t, overflow, np.cumsum(broken).astype(np.int64))


def integer_array(owner: str, name: str, values, top: int) -> np.ndarray:
    """values as int64, every one an integer in 0..top; else a one-line error naming owner and name."""
    a = np.asarray(values)
    if a.size and not np.issubdtype(a.dtype, np.integer):
        raise SlopePairError(f"{owner}: {name}s must be integers, got {a.dtype}")
    a = a.astype(np.int64)
    if a.size and (a.min() < 0 or a.max() > top):
        bad = int(a.min()) if a.min() < 0 else int(a.max())
        raise SlopePairError(f"{owner}: {name} {bad} outside 0..{top}")
    return a


def _positive(name: str, value: float) -> float:
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise SlopePairError(f"tdc: {name} must be a positive frequency in Hz, got {value!r}")
    return value
