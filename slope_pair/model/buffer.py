"""The gain-cell buffer: a FIFO of 8 words x 18 bits, its full policy, wake read-out, retention and refresh.

Word: code (8 bits, high) << 10 | count (10 bits, low); pack_words / unpack_words, every value range-checked.

Full policy (BufferPolicy.full), both drop the NEWEST pair and count it, so the stored words stay a contiguous run
and the next read-out reports how many pairs were dropped since the previous one. Drops happen only while the FIFO
is full, i.e. after the last word of a read-out and before the first word of the next, so that is where the gap is.
  "drop_newest"            the dropped event still clears the TDC (the specification's behaviour): the count stored with
                           the next word measures from the dropped event, the interval back to the last stored
                           word is lost, and the receiver's time chain breaks there (received() marks it).
  "drop_newest_keep_time"  a full FIFO also gates the event's clear of the TDC (one gate), so the next stored count
                           spans the dropped events and the time chain stays whole; only the dropped extrema's
                           values are missing. Recommended: absolute time survives a drop at the cost of one gate
                           (the spanning count may saturate if the FIFO stays full longer than 1023 periods).

Wake read-out: a wake reads every stored word in FIFO order and empties the buffer. The radio wakes
  (a) on fill: when a write brings the fill to wake_threshold, a request is raised and the read-out happens
      radio_latency later; events arriving meanwhile are stored while there is room and dropped after that.
      With threshold = words (the default) every event within the latency is dropped; a threshold of
      words - ceil(latency * fastest event rate) avoids drops;
  (b) on a schedule: at t0 + k * wake_period (k = 1, 2, ...), whatever the fill.
A wake at the same instant as an event reads out first, so that event is stored.

Retention and refresh: a word written (or last refreshed) more than `retention` before it is read reads back flagged
lost; its value is kept for diagnosis but is not to be used. The binding row buffer.retention asks only
retention >= 1 ms at the hot corner, while ECG extrema lie 10 ms to 1 s apart and a full buffer of 8 words spans
roughly a heartbeat: without refresh every word is lost before a fill-triggered read-out, even the word that raised
it, since the 2 ms radio latency alone exceeds the 1 ms retention. The buffer therefore refreshes (reads and writes
back) every stored word at t0 + k * refresh_period, with the period below the retention (default: half of the
binding 1 ms, so a word is never held more than 0.5 ms unrefreshed). A refresh of
a word already held longer than the retention writes back a decayed value, so it stays lost. The refresh clock is
gated off while the buffer is empty. refresh_cycles and words_refreshed are counted for the energy budget: at the
default period that is up to 2000 cycles and 16000 word refreshes per second (the committed 72 bpm case
ecg_sinus_hrv, 83 extrema in 12 s: 1771 cycles and 7000 word refreshes per second, ~1000 refreshes per stored word,
as the buffer is seldom empty between fill-triggered read-outs; the other committed ECG cases 1670-1790 cycles and
6200-7700 word refreshes per second), likely the buffer's dominant energy once the gain cell is sized; a longer
retention or more frequent read-outs trade against it.
"""
import math
from dataclasses import dataclass

import numpy as np

from ..errors import SlopePairError
from . import tdc
from ..spec import project_spec

_SPEC = project_spec()
WORDS = 8  # the design's size, the least the spec row buffer.words allows
CODE_BITS = _SPEC.lsb_bits  # the ADC's resolution
COUNT_BITS = tdc.COUNTER_BITS
WORD_BITS = CODE_BITS + COUNT_BITS  # 18
CODE_MAX = 2 ** CODE_BITS - 1
WORD_MAX = 2 ** WORD_BITS - 1
RETENTION = _SPEC.rows["buffer.retention"].min  # s: the binding row's limit (1 ms at ff_hot), the worst cell allowed
FULL_POLICIES = ("drop_newest", "drop_newest_keep_time")


def _duration(name: str, value, allow_zero: bool = False) -> None:
    ok = isinstance(value, (int, float)) and math.isfinite(value) and (value >= 0 if allow_zero else value > 0)
    if not ok:
        raise SlopePairError(f"buffer: {name} must be a {'non-negative' if allow_zero else 'positive'} time in s, "
                             f"got {value!r}")


def pack_words(codes, counts) -> np.ndarray:
    """18-bit words code << 10 | count (uint32 array; 0-d for scalars); any value out of range is an error."""
    c = tdc.integer_array("buffer", "code", codes, CODE_MAX)
    n = tdc.integer_array("buffer", "count", counts, tdc.COUNT_FULL)
    if c.shape != n.shape:
        raise SlopePairError(f"buffer: {c.size} codes but {n.size} counts")
    return ((c << COUNT_BITS) | n).astype(np.uint32)


def unpack_words(words) -> tuple:
    """(codes, counts) of 18-bit words; a word outside 0..2**18 - 1 is an error."""
    w = tdc.integer_array("buffer", "word", words, WORD_MAX)
    return w >> COUNT_BITS, w & tdc.COUNT_FULL


@dataclass(frozen=True)
class BufferPolicy:
    """Buffer size, wake, retention and refresh parameters (seconds). None switches a mechanism off."""
    words: int = WORDS
    wake_threshold: int | None = WORDS  # fill that raises a wake request
    radio_latency: float = 2.0e-3  # from the request to the read-out
    wake_period: float | None = None  # scheduled read-outs at t0 + k * wake_period
    retention: float = RETENTION
    refresh_period: float | None = RETENTION / 2
    full: str = "drop_newest"
    t0: float = 0.0  # enable time: origin of the refresh and wake schedules and of the TDC's first count

    def __post_init__(self):
        if not isinstance(self.words, int) or self.words < 1:
            raise SlopePairError(f"buffer: words must be a positive integer, got {self.words!r}")
        if self.wake_threshold is not None and (not isinstance(self.wake_threshold, int)
                                                or not 1 <= self.wake_threshold <= self.words):
            raise SlopePairError(f"buffer: wake_threshold must be 1..{self.words} or None, got {self.wake_threshold!r}")
        if self.wake_threshold is None and self.wake_period is None:
            raise SlopePairError("buffer: no wake mechanism (set wake_threshold or wake_period)")
        _duration("radio_latency", self.radio_latency, allow_zero=True)
        _duration("retention", self.retention)
        for name in ("wake_period", "refresh_period"):
            if getattr(self, name) is not None:
                _duration(name, getattr(self, name))
        if self.full not in FULL_POLICIES:
            raise SlopePairError(f"buffer: full policy {self.full!r} is not one of {', '.join(FULL_POLICIES)}")
        if not math.isfinite(self.t0):
            raise SlopePairError(f"buffer: t0 must be finite, got {self.t0!r}")


@dataclass(frozen=True)
class ReadOut:
    """One wake: its time t (s) and reason (threshold, period, flush, request); the words in FIFO order with their
    lost flags and write times; dropped = pairs dropped since the previous read-out (all after this read-out's
    last word)."""
    t: float
    reason: str
    words: np.ndarray
    lost: np.ndarray
    t_written: np.ndarray
    dropped: int

    @property
    def codes(self) -> np.ndarray:
        return unpack_words(self.words)[0]

    @property
    def counts(self) -> np.ndarray:
        return unpack_words(self.words)[1]


class GainCellBuffer:
    """The FIFO with its clocks. Drive it in time order: write(t, ...) per event, and wake(t) at each time
    next_wake() returns that is not later than the next event."""

    def __init__(self, policy: BufferPolicy = BufferPolicy()):
        self.policy = policy
        self.time = policy.t0  # time of the latest operation; operations may not go back in time
        self._words, self._t_written, self._t_refreshed, self._lost = [], [], [], []
        self._dropped_since_read = 0
        self.dropped = 0
        self.refresh_cycles = 0
        self.words_refreshed = 0
        self._next_refresh = 1  # index k of the next refresh tick t0 + k * refresh_period
        self._next_period = 1  # index k of the next scheduled wake t0 + k * wake_period
        self._threshold_wake = None  # time of the pending fill-triggered read-out

    @property
    def fill(self) -> int:
        return len(self._words)

    @property
    def full(self) -> bool:
        return self.fill >= self.policy.words

    def write(self, t: float, code: int, count: int) -> bool:
        """Store (code, count) at t; False (and the drop counted) if the FIFO is full."""
        word = int(pack_words(code, count))
        self._advance(t)
        if self.full:
            self._dropped_since_read += 1
            self.dropped += 1
            return False
        self._words.append(word)
        self._t_written.append(t)
        self._t_refreshed.append(t)
        self._lost.append(False)
        threshold = self.policy.wake_threshold
        if threshold is not None and self.fill >= threshold and self._threshold_wake is None:
            self._threshold_wake = t + self.policy.radio_latency
        return True

    def next_wake(self):
        """(time, reason) of the next read-out the radio will make, or None."""
        due = []
        if self._threshold_wake is not None:
            due.append((self._threshold_wake, "threshold"))
        if self.policy.wake_period is not None:
            due.append((self.policy.t0 + self._next_period * self.policy.wake_period, "period"))
        return min(due) if due else None

    def wake(self, t: float, reason: str = "request") -> ReadOut:
        """Read out every stored word in FIFO order at t and empty the buffer."""
        self._advance(t)
        age = t - np.array(self._t_refreshed, dtype=float)
        lost = np.array(self._lost, dtype=bool) | (age > self.policy.retention)
        out = ReadOut(t, reason, np.array(self._words, dtype=np.uint32), lost,
                      np.array(self._t_written, dtype=float), self._dropped_since_read)
        self._words, self._t_written, self._t_refreshed, self._lost = [], [], [], []
        self._dropped_since_read = 0
        self._threshold_wake = None  # the radio is up now: any pending request is served by this read-out
        if self.policy.wake_period is not None:
            while self.policy.t0 + self._next_period * self.policy.wake_period <= t:
                self._next_period += 1
        return out

    def _advance(self, t: float) -> None:
        """Apply the refresh ticks before t (a tick at exactly t comes after the operation at t)."""
        t = float(t)
        if not math.isfinite(t) or t < self.time:
            raise SlopePairError(f"buffer: operation at {t!r} s is before the previous one at {self.time!r} s")
        self.time = t
        period = self.policy.refresh_period
        if period is None:
            return
        t0 = self.policy.t0
        last = math.ceil((t - t0) / period) - 1  # the last tick index strictly before t
        while last >= 1 and t0 + last * period >= t:  # guard the ceil against float rounding
            last -= 1
        while t0 + (last + 1) * period < t:
            last += 1
        ticks = last - self._next_refresh + 1
        if ticks <= 0:
            return
        if self._words:
            first = t0 + self._next_refresh * period
            for i, t_ref in enumerate(self._t_refreshed):
                held_too_long = first - t_ref > self.policy.retention or (ticks > 1 and period > self.policy.retention)
                self._lost[i] = self._lost[i] or held_too_long
                self._t_refreshed[i] = t0 + last * period
            self.refresh_cycles += ticks
            self.words_refreshed += ticks * len(self._words)
        self._next_refresh = last + 1


@dataclass(frozen=True)
class BufferRun:
    """A run's read-outs and totals. stored_mask: per event, whether it was written. counts: per event, the count
    the TDC read (-1 for an event dropped under drop_newest_keep_time, whose clear is gated off)."""
    readouts: tuple
    stored_mask: np.ndarray
    counts: np.ndarray
    refresh_cycles: int
    words_refreshed: int
    unread: int  # words still stored at the end (0 with flush)

    @property
    def events(self) -> int:
        return len(self.stored_mask)

    @property
    def stored(self) -> int:
        return int(self.stored_mask.sum())

    @property
    def dropped(self) -> int:
        return self.events - self.stored

    @property
    def read(self) -> int:
        return sum(len(r.words) for r in self.readouts)

    @property
    def lost(self) -> int:
        return sum(int(r.lost.sum()) for r in self.readouts)

    @property
    def wakes(self) -> int:
        return len(self.readouts)


def run_buffer(event_times, codes, counts=None, policy: BufferPolicy = BufferPolicy(), *, f: float = None,
               t_end: float = None, flush: bool = True) -> BufferRun:
    """Drive a GainCellBuffer with events (times in s, 8-bit codes) and their TDC counts.

    counts: per event, as count_intervals gives them (every event clears the TDC); or None with f (Hz) given, and
    then the TDC's counts are made here (either policy; drop_newest_keep_time needs it, since under that policy a
    dropped event does not clear the TDC).
    t_end: wakes due up to t_end are made (default: the last event plus the radio latency); with flush, the words
    still stored at t_end are read in a final `flush` read-out."""
    t = np.asarray(event_times, dtype=float)
    code = np.asarray(codes)
    if t.ndim != 1 or code.shape != t.shape:
        raise SlopePairError(f"buffer: {t.size} event times but {code.size} codes")
    keep_time = policy.full == "drop_newest_keep_time"
    if counts is None:
        if f is None:
            raise SlopePairError("buffer: give the TDC counts or its rate f")
        # The counts of a TDC that every event clears; made under either policy, since it also checks the times
        # (finite, strictly increasing, none before t0) for the spanning counts below.
        counts = tdc.count_intervals(t, f, policy.t0).count
    elif keep_time:
        raise SlopePairError("buffer: drop_newest_keep_time makes its own counts; give f instead of counts")
    else:
        counts = np.asarray(counts)
        if counts.shape != t.shape:
            raise SlopePairError(f"buffer: {t.size} event times but {counts.size} counts")

    buf = GainCellBuffer(policy)
    readouts, stored = [], np.zeros(len(t), dtype=bool)
    read_counts = np.full(len(t), -1, dtype=np.int64)
    t_clear = policy.t0  # the TDC's last clear, for drop_newest_keep_time's counts that span dropped events

    def wakes_until(limit):
        while (due := buf.next_wake()) is not None and due[0] <= limit:
            readouts.append(buf.wake(*due))

    for i, (ti, ci) in enumerate(zip(t, code)):
        wakes_until(ti)
        if keep_time:
            if buf.full:
                buf.write(ti, int(ci), 0)  # counted as dropped; the TDC is not read or cleared
                continue
            count = int(tdc.count_intervals([ti], f, t_clear).count[0])
            t_clear = ti
        else:
            count = int(counts[i])
        read_counts[i] = count
        stored[i] = buf.write(ti, int(ci), count)

    end = t_end if t_end is not None else (t[-1] if len(t) else policy.t0) + policy.radio_latency
    wakes_until(end)
    if flush and buf.fill:
        readouts.append(buf.wake(max(end, buf.time), "flush"))
    return BufferRun(tuple(readouts), stored, read_counts, buf.refresh_cycles, buf.words_refreshed, buf.fill)


@dataclass(frozen=True)
class Received:
    """What the receiver holds after concatenating read-outs: codes, counts, lost flags, and breaks (True where the
    interval before a word is unknown: pairs dropped under drop_newest just before it, or the word itself lost)."""
    codes: np.ndarray
    counts: np.ndarray
    lost: np.ndarray
    breaks: np.ndarray


def received(readouts, policy: BufferPolicy = BufferPolicy()) -> Received:
    """Concatenate read-outs in order; the breaks feed tdc.decode_times(counts, f, t0, breaks=...)."""
    words, lost, breaks = [], [], []
    drop_pending = False
    for r in readouts:
        for k, w in enumerate(r.words):
            words.append(int(w))
            lost.append(bool(r.lost[k]))
            breaks.append(bool(r.lost[k]) or drop_pending)
            drop_pending = False
        if r.dropped and policy.full == "drop_newest":
            drop_pending = True
    c, n = unpack_words(np.array(words, dtype=np.int64))
    return Received(c, n, np.array(lost, dtype=bool), np.array(breaks, dtype=bool))
