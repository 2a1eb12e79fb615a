"""The behavioural TDC (count rule, overflow, PVT factors, decoding) and gain-cell buffer (word format, FIFO, full
policy, wake read-out, retention and refresh)."""
import numpy as np
import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.model import buffer, tdc
from slope_pair.spec import Spec

F = 1.0e3  # Hz, the nominal count rate


def counts_of(intervals, f=F, t0=0.0):
    """TDC counts of events separated by the given intervals, the first one interval after t0."""
    return tdc.count_intervals(t0 + np.cumsum(intervals), f, t0)


# ---------------------------------------------------------------- TDC


def test_count_is_floor_of_interval_times_rate():
    f = 1.15e3  # the thesis's rate: exact multiples of its period are not round decimal numbers
    period = 1 / f
    intervals = [7 * period, 7 * period + 1e-7, 7 * period - 1e-7, 0.9 * period, 0.2 * period, 1022.999 * period,
                 1023 * period, 3 * period]
    got = counts_of(intervals, f, t0=0.37)
    assert got.count.tolist() == [7, 7, 6, 0, 0, 1022, 1023, 3]  # floor, not round; exact multiples land on k
    assert got.overflow.tolist() == [False] * 6 + [True, False]
    assert got.count.dtype == np.int64


def test_overflow_saturates_at_all_ones_and_flags():
    got = counts_of([1.2, 5.0, 1.0235, 1.0225, 0.0123])
    assert tdc.COUNT_FULL == 1023 == 2 ** tdc.COUNTER_BITS - 1
    assert got.count.tolist() == [1023, 1023, 1023, 1022, 12]
    assert got.overflow.tolist() == [True, True, True, False, False]


def test_each_event_clears_the_counter():
    # The same final interval after different histories reads the same count: nothing carries across an event.
    tail = 0.0374
    a = counts_of([0.0101, 0.2503, tail])
    b = counts_of([0.9999, 0.0007, 0.4, 1.7, tail])
    assert a.count[-1] == b.count[-1] == 37
    # A counter that was not cleared would read floor(t_k f); the cleared one reads each interval on its own.
    times = np.cumsum([0.0106, 0.0107, 0.0108])
    assert tdc.count_intervals(times, F).count.tolist() == [10, 10, 10]


def test_first_event_counts_from_the_enable_time():
    assert tdc.count_intervals([0.2057], F, t0=0.2).count.tolist() == [5]
    assert tdc.count_intervals([0.2057], F, t0=0.0).count.tolist() == [205]
    with pytest.raises(SlopePairError, match="before the enable"):
        tdc.count_intervals([0.1], F, t0=0.2)


def test_ring_factors_match_the_hand_analysis_and_slow_down_when_cold():
    spec = Spec()
    # The factors printed in the module doc and the README, at the corners of the spec table.
    assert {c.name: tdc.RING_FACTOR[c.name] for c in spec.corner_set("ci")} == {"tt": 1.0, "ss_cold": 0.62,
                                                                                   "ff_hot": 1.39}
    # Every corner of the table has one, at that corner's temperature and supply (the table is the one source).
    assert set(tdc.RING_FACTOR) == set(spec.corners)
    for corner in spec.corners.values():
        assert tdc.RING_FACTOR[corner.name] == round(tdc.ring_factor(corner.temp, corner.vdd), 2)
    tt = spec.corners["tt"]
    assert tdc.ring_factor(tt.temp, tt.vdd) == 1.0
    # The hand analysis by term: mobility (233.15 / 300.15)^1.5 = 0.68462; resistor (R(27) / R(-40))^2 = 0.81072
    # with R(T) = 1 + tc1 (T - 27) + tc2 (T - 27)^2; supply 1.80 / 1.62. Colder is slower, a lower supply (smaller
    # swing, same current) is faster.
    assert tdc.ring_factor(-40, 1.80) == pytest.approx(0.68462 * 0.81072, rel=1e-4)
    assert tdc.ring_factor(27, 1.62) == pytest.approx(1.80 / 1.62)
    assert tdc.ring_factor(-40, 1.62) == pytest.approx(0.68462 * 0.81072 * 1.80 / 1.62, rel=1e-4)  # ss_cold 0.6167
    assert tdc.ring_factor(85, 1.98) == pytest.approx(1.38842, rel=1e-4)  # ff_hot
    rates = {c: tdc.corner_frequency(c, F) for c in ("ss_cold", "tt", "ff_hot")}
    assert rates["ss_cold"] == pytest.approx(620.0)
    counts = {c: int(counts_of([0.1], rates[c]).count[0]) for c in rates}
    assert counts == {"ss_cold": 62, "tt": 100, "ff_hot": 139}
    assert tdc.corner_frequency("sf_m40_1v62", F) == rates["ss_cold"]  # a full-set corner at ss_cold's T and VDD
    with pytest.raises(SlopePairError, match="not a corner of the spec table"):
        tdc.corner_frequency("nokit_corner")


def test_decode_inverts_within_half_a_period_and_without_bias():
    rng = np.random.default_rng(6)
    n = 400
    intervals = rng.uniform(0.005, 0.5, n)
    t0 = 0.25
    true_t = t0 + np.cumsum(intervals)
    counts = tdc.count_intervals(true_t, F, t0)
    dec = tdc.decode_times(counts, F, t0)
    step_err = np.diff(np.concatenate(([t0], dec.t))) - intervals
    assert np.all(np.abs(step_err) <= 0.5 / F + 1e-12)
    assert np.all(np.abs(dec.t - true_t) <= np.arange(1, n + 1) * 0.5 / F + 1e-9)
    assert abs(step_err.mean()) < 0.05 / F  # midpoint decoding: unbiased
    # Lower-edge decoding shrinks every interval by half a period on average (thesis Fig. 6.14's shorter signal).
    low = tdc.decode_times(counts, F, t0, midpoint=False)
    low_err = np.diff(np.concatenate(([t0], low.t))) - intervals
    assert -0.55 / F < low_err.mean() < -0.45 / F
    assert np.all((low_err <= 1e-12) & (low_err > -1 / F))
    assert not dec.overflow.any() and not dec.segment.any()


def test_decode_needs_the_corner_rate():
    true_t = np.cumsum(np.full(50, 0.0213))
    f_cold = tdc.corner_frequency("ss_cold", F)
    counts = tdc.count_intervals(true_t, f_cold)
    assert np.all(np.abs(tdc.decode_times(counts, f_cold).t - true_t) <= 50 * 0.5 / f_cold)
    assert tdc.decode_times(counts, F).t[-1] < 0.65 * true_t[-1]  # decoded at tt, a cold record looks ~38 % short


def test_decode_marks_where_an_overflow_breaks_the_chain():
    dec = tdc.decode_times(np.array([5, 1023, 7, 1023, 2]), F, t0=1.0)
    assert dec.overflow.tolist() == [False, True, False, True, False]
    assert dec.segment.tolist() == [0, 1, 1, 2, 2]
    assert dec.t[1] == pytest.approx(1.0 + 5.5e-3 + 1.023)  # a saturated interval counts its lower bound
    given = tdc.decode_times(np.array([5, 6, 7, 8]), F, breaks=[False, False, True, False])
    assert given.segment.tolist() == [0, 0, 1, 1]
    assert not given.overflow.any()


@pytest.mark.parametrize("call, message", [
    (lambda: tdc.count_intervals([0.1, 0.1], F), "strictly increasing"),
    (lambda: tdc.count_intervals([0.2, 0.1], F), "strictly increasing"),
    (lambda: tdc.count_intervals([0.1], 0.0), "positive frequency"),
    (lambda: tdc.count_intervals([np.nan], F), "finite"),
    (lambda: tdc.decode_times(np.array([1024]), F), "count 1024 outside 0..1023"),
    (lambda: tdc.decode_times(np.array([-1]), F), "count -1 outside 0..1023"),
    (lambda: tdc.decode_times(np.array([1.5]), F), "counts must be integers"),
    (lambda: tdc.decode_times(np.array([1, 2]), F, breaks=[True]), "breaks has shape"),
])
def test_tdc_bad_input_is_one_line_error(call, message):
    with pytest.raises(SlopePairError, match=message) as info:
        call()
    assert "\n" not in str(info.value)


# ---------------------------------------------------------------- buffer: word format


def test_pack_unpack_round_trip_over_all_codes():
    codes = np.repeat(np.arange(256), 7)
    counts = np.tile([0, 1, 2, 511, 512, 1022, 1023], 256)
    words = buffer.pack_words(codes, counts)
    assert words.dtype == np.uint32 and int(words.max()) == 2 ** 18 - 1
    back_codes, back_counts = buffer.unpack_words(words)
    assert np.array_equal(back_codes, codes) and np.array_equal(back_counts, counts)
    assert len(np.unique(words)) == len(words)
    # The code is the high byte, the count the low 10 bits.
    assert int(buffer.pack_words(1, 0)) == 1024
    assert int(buffer.pack_words(0, 1)) == 1
    assert int(buffer.pack_words(0xA5, 0x2C3)) == (0xA5 << 10) | 0x2C3
    assert buffer.WORD_BITS == 18


@pytest.mark.parametrize("call, message", [
    (lambda: buffer.pack_words(256, 0), "code 256 outside 0..255"),
    (lambda: buffer.pack_words(-1, 0), "code -1 outside"),
    (lambda: buffer.pack_words(0, 1024), "count 1024 outside 0..1023"),
    (lambda: buffer.pack_words(0, -1), "count -1 outside"),
    (lambda: buffer.pack_words(1.0, 3), "codes must be integers"),
    (lambda: buffer.pack_words([1, 2], [3]), "2 codes but 1 counts"),
    (lambda: buffer.unpack_words(2 ** 18), "outside 0..262143"),
])
def test_pack_refuses_out_of_range(call, message):
    with pytest.raises(SlopePairError, match=message):
        call()


# ---------------------------------------------------------------- buffer: FIFO, full policy, wake


def manual(**kw):
    """A buffer whose fill-triggered read-out never comes within a test (the test wakes it itself)."""
    return buffer.GainCellBuffer(buffer.BufferPolicy(radio_latency=100.0, refresh_period=None, retention=1e3, **kw))


def test_fifo_order_and_wake_empties():
    buf = manual()
    for k in range(5):
        assert buf.write(0.01 * (k + 1), 40 + k, 100 + k)
    out = buf.wake(0.06)
    assert out.codes.tolist() == [40, 41, 42, 43, 44] and out.counts.tolist() == [100, 101, 102, 103, 104]
    assert out.t_written.tolist() == pytest.approx([0.01, 0.02, 0.03, 0.04, 0.05])
    assert buf.fill == 0 and out.dropped == 0 and not out.lost.any()
    assert len(buf.wake(0.07).words) == 0


def test_full_fifo_drops_the_newest_and_counts_it():
    buf = manual()
    stored = [buf.write(0.001 * (k + 1), k, k) for k in range(11)]
    assert stored == [True] * 8 + [False] * 3
    out = buf.wake(0.02)
    assert out.codes.tolist() == list(range(8))  # the oldest kept, the newest dropped
    assert out.dropped == 3 and buf.dropped == 3
    assert buf.write(0.021, 99, 1)
    again = buf.wake(0.03)
    assert again.dropped == 0 and again.codes.tolist() == [99]


def burst(n=20, spacing=0.3e-3, start=0.1):
    return start + spacing * np.arange(n)


def test_threshold_wake_after_latency_drops_the_burst_tail():
    t = burst()
    policy = buffer.BufferPolicy(wake_threshold=8, radio_latency=2e-3)
    run = buffer.run_buffer(t, np.arange(20), np.zeros(20, dtype=int), policy)
    # The 8th event (k = 7) requests the radio; the 6 events within the next 2 ms (0.3 .. 1.8 ms) find it full.
    first = run.readouts[0]
    assert first.reason == "threshold" and first.t == pytest.approx(t[7] + 2e-3)
    assert first.codes.tolist() == list(range(8)) and first.dropped == 6
    assert run.stored_mask.tolist() == [True] * 8 + [False] * 6 + [True] * 6
    assert (run.events, run.stored, run.dropped, run.read, run.unread) == (20, 14, 6, 14, 0)
    assert run.readouts[-1].reason == "flush"
    # An earlier request leaves room for the latency: at threshold 6 only 4 are dropped.
    early = buffer.run_buffer(t, np.arange(20), np.zeros(20, dtype=int), buffer.BufferPolicy(wake_threshold=6))
    assert early.dropped == 4
    assert early.stored_mask.tolist() == [True] * 8 + [False] * 4 + [True] * 8
    # The receiver sees the chain break at the first word after the drops.
    got = buffer.received(run.readouts, policy)
    assert got.codes.tolist() == list(range(8)) + list(range(14, 20))
    assert np.flatnonzero(got.breaks).tolist() == [8]


def test_periodic_wake_reads_on_schedule():
    t = 0.0005 + 0.003 * np.arange(17)  # 0.5 .. 48.5 ms
    policy = buffer.BufferPolicy(wake_threshold=None, wake_period=0.010)
    run = buffer.run_buffer(t, np.arange(17), np.zeros(17, dtype=int), policy, t_end=0.0505)
    assert [r.t for r in run.readouts] == pytest.approx([0.01, 0.02, 0.03, 0.04, 0.05])
    assert {r.reason for r in run.readouts} == {"period"}
    assert [len(r.words) for r in run.readouts] == [4, 3, 3, 4, 3]
    assert np.concatenate([r.codes for r in run.readouts]).tolist() == list(range(17))
    assert run.dropped == 0
    # A wake at the same instant as an event reads out first; the event goes into the next read-out.
    tie = buffer.run_buffer([0.004, 0.010, 0.013], [1, 2, 3], [0, 0, 0], policy, t_end=0.0205)
    assert [r.codes.tolist() for r in tie.readouts] == [[1], [2, 3]]


def test_keep_time_policy_keeps_the_time_chain_through_drops():
    f = 1.0e4  # 0.1 ms steps so that the 0.3 ms burst spacing is resolved
    t = burst()
    keep = buffer.BufferPolicy(full="drop_newest_keep_time")
    run = buffer.run_buffer(t, np.arange(20), policy=keep, f=f)
    assert run.dropped == 6
    assert run.counts[8:14].tolist() == [-1] * 6  # the dropped events neither read nor clear the TDC
    # 100 ms from the enable, then 0.3 ms steps; the first word after the drops spans them: 7 x 0.3 ms = 21 periods.
    assert run.counts[run.stored_mask].tolist() == [1000] + [3] * 7 + [21] + [3] * 5
    # The same counts as a TDC that only the stored events clear.
    assert np.array_equal(run.counts[run.stored_mask], tdc.count_intervals(t[run.stored_mask], f).count)
    assert np.array_equal(buffer.received(run.readouts, keep).counts, run.counts[run.stored_mask])
    got = buffer.received(run.readouts, keep)
    assert not got.breaks.any()
    dec = tdc.decode_times(got.counts, f, breaks=got.breaks)
    assert np.all(np.abs(dec.t - t[run.stored_mask]) <= 0.5 / f * np.arange(1, 15) + 1e-12)
    # The specification's drop_newest loses the dropped intervals: the first word after the drops decodes the 0.3 ms since
    # the last dropped event (0.35 ms at the midpoint) instead of the 2.1 ms since the last stored one.
    plain = buffer.BufferPolicy()
    lossy = buffer.run_buffer(t, np.arange(20), policy=plain, f=f)
    # Every event reads and clears the TDC, the dropped ones too: the counts are count_intervals' own, and giving
    # them makes the same run as giving the rate.
    assert np.array_equal(lossy.counts, tdc.count_intervals(t, f).count)
    given = buffer.run_buffer(t, np.arange(20), tdc.count_intervals(t, f).count, plain)
    assert [r.words.tolist() for r in given.readouts] == [r.words.tolist() for r in lossy.readouts]
    assert np.array_equal(given.counts, lossy.counts) and np.array_equal(given.stored_mask, lossy.stored_mask)
    got = buffer.received(lossy.readouts, plain)
    dec = tdc.decode_times(got.counts, f, breaks=got.breaks)
    assert dec.segment.tolist() == [0] * 8 + [1] * 6
    lag = t[lossy.stored_mask] - dec.t
    assert lag[8] - lag[7] == pytest.approx(2.1e-3 - 0.35e-3, abs=1e-9)


# ---------------------------------------------------------------- buffer: retention and refresh


def test_word_held_past_retention_reads_lost_without_refresh():
    policy = buffer.BufferPolicy(refresh_period=None, retention=1e-3, radio_latency=100.0)
    for age, lost in [(0.999e-3, False), (1.001e-3, True), (0.4e-3, False), (2.5e-3, True)]:
        buf = buffer.GainCellBuffer(policy)
        buf.write(0.1, 7, 9)
        out = buf.wake(0.1 + age)
        assert out.lost.tolist() == [lost], age
        assert out.codes.tolist() == [7]  # the value is kept for diagnosis, flagged
    assert buf.refresh_cycles == 0


def test_refresh_faster_than_retention_never_loses_and_is_counted():
    buf = buffer.GainCellBuffer(buffer.BufferPolicy(radio_latency=100.0))  # refresh every 0.5 ms, retention 1 ms
    assert buf.write(0.10025, 1, 2) and buf.write(0.10025, 3, 4)
    out = buf.wake(0.30025)  # held 200 ms, 200 x the retention
    assert not out.lost.any()
    assert buf.refresh_cycles == 400  # ticks k * 0.5 ms strictly inside (100.25 ms, 300.25 ms): k = 201..600
    assert buf.words_refreshed == 800
    buf.wake(5.0)  # the refresh clock is gated off while the buffer is empty
    assert buf.refresh_cycles == 400


def test_refresh_slower_than_retention_loses_words():
    policy = buffer.BufferPolicy(refresh_period=1.5e-3, retention=1e-3, radio_latency=100.0)
    buf = buffer.GainCellBuffer(policy)
    buf.write(0.0022, 1, 1)  # 0.8 ms before the tick at 3.0 ms, read 0.9 ms after it: every gap within retention
    assert buf.wake(0.0039).lost.tolist() == [False]
    buf.write(0.0040, 2, 2)  # held across two ticks 1.5 ms apart: decays between them, stays lost
    assert buf.wake(0.0076).lost.tolist() == [True]
    buf.write(0.0076, 3, 3)  # 1.4 ms to the first tick at 9.0 ms: lost before any refresh
    assert buf.wake(0.0091).lost.tolist() == [True]


def reference_refresh(t0, period, retention, t_written, t_read):
    """Refresh totals and lost flags counted apart from the buffer's bookkeeping: word i is stored from t_written[i]
    until t_read[i]. Ticks t0 + k * period (k >= 1) come after any operation at the same instant, so a tick refreshes
    word i when t_written[i] <= tick < t_read[i], and counts as a cycle when it refreshes any word. A word is lost
    when any gap between its write, its refreshes and its read exceeds the retention."""
    t_written, t_read = np.asarray(t_written, dtype=float), np.asarray(t_read, dtype=float)
    k = np.arange(1, int(np.ceil((t_read.max() - t0) / period)) + 2)
    ticks = t0 + k * period
    held = (t_written[:, None] <= ticks[None, :]) & (ticks[None, :] < t_read[:, None])
    fill = held.sum(axis=0)
    lost = [np.diff(np.concatenate(([tw], ticks[h], [tr]))).max() > retention
            for tw, tr, h in zip(t_written, t_read, held)]
    return int(np.count_nonzero(fill)), int(fill.sum()), np.array(lost)


@pytest.mark.parametrize("period", [0.37e-3, 0.5e-3, 0.9999e-3, 1.3e-3])
def test_refresh_totals_and_losses_match_an_independent_tick_count(period):
    rng = np.random.default_rng(61)
    t0, retention = 0.0132, 1.0e-3
    buf = buffer.GainCellBuffer(buffer.BufferPolicy(t0=t0, retention=retention, refresh_period=period,
                                                    radio_latency=100.0))
    # Operations 0..3 periods apart, a quarter of them exactly on a tick (the tick comes after the operation).
    times = t0 + np.cumsum(rng.uniform(0.0, 3.0, 600)) * period
    on_tick = rng.random(600) < 0.25
    times[on_tick] = t0 + np.ceil((times[on_tick] - t0) / period) * period
    times = np.maximum.accumulate(times)
    written, read, lost = [], [], []
    for t, is_wake in zip(times, rng.random(600) < 0.3):
        if is_wake:
            out = buf.wake(t)
            read += [t] * len(out.words)
            lost += out.lost.tolist()
        elif buf.write(t, 1, 1):
            written.append(t)
    out = buf.wake(times[-1] + 0.5 * period)
    read += [times[-1] + 0.5 * period] * len(out.words)
    lost += out.lost.tolist()
    cycles, words, ref_lost = reference_refresh(t0, period, retention, written, read)
    assert (buf.refresh_cycles, buf.words_refreshed) == (cycles, words)
    assert lost == ref_lost.tolist()
    assert 0 < cycles < words  # the case exercises both counts


def test_full_buffer_refreshes_at_the_stated_peak_rate():
    # The module doc's ceiling: 8 words held for 1 s at the default 0.5 ms period, 2000 cycles and 16000 words.
    buf = buffer.GainCellBuffer(buffer.BufferPolicy(radio_latency=100.0))
    for k in range(8):
        buf.write(0.10001 + 1e-6 * k, k, k)
    assert not buf.wake(1.10001).lost.any()
    assert (buf.refresh_cycles, buf.words_refreshed) == (2000, 16000)


def test_refresh_of_the_committed_72_bpm_case():
    # The module doc's figures: ecg_sinus_hrv through the ideal sampler at tt, the buffer's default policy.
    from slope_pair.model import sampler
    from slope_pair.model.waveform import read_case

    wave = read_case(REPO / "tests" / "cases" / "model" / "ecg_sinus_hrv.csv")
    events = sampler.ideal_extrema(wave)
    policy = buffer.BufferPolicy(t0=float(wave.t[0]))
    run = buffer.run_buffer(events.t, np.zeros(len(events.t), dtype=int), policy=policy, f=F, t_end=float(wave.t[-1]))
    assert (run.events, run.stored, run.wakes, run.lost) == (83, 83, 11, 0)
    assert (run.refresh_cycles, run.words_refreshed) == (21250, 83990)
    t_read = np.concatenate([[r.t] * len(r.words) for r in run.readouts])
    cycles, words, lost = reference_refresh(policy.t0, policy.refresh_period, policy.retention,
                                            events.t[run.stored_mask], t_read)
    assert (run.refresh_cycles, run.words_refreshed) == (cycles, words) and not lost.any()


def test_design_constants_meet_the_spec_table():
    spec = Spec()
    assert spec.check("tdc.counter_bits", tdc.COUNTER_BITS).passed
    assert spec.check("buffer.words", buffer.WORDS).passed
    assert buffer.CODE_BITS == spec.lsb_bits == 8
    assert buffer.RETENTION == spec.rows["buffer.retention"].min == 1.0e-3  # the worst cell the binding row allows
    assert spec.check("buffer.retention", buffer.RETENTION).passed


def test_run_totals_are_conserved():
    rng = np.random.default_rng(20261216)
    t = np.cumsum(rng.uniform(0.002, 0.3, 300))
    codes = rng.integers(0, 256, 300)
    counts = tdc.count_intervals(t, F).count
    run = buffer.run_buffer(t, codes, counts)
    assert run.stored + run.dropped == run.events == 300
    assert run.read == run.stored and run.unread == 0 and run.lost == 0
    got = buffer.received(run.readouts)
    assert np.array_equal(got.codes, codes[run.stored_mask]) and np.array_equal(got.counts, counts[run.stored_mask])
    # Refresh off: every word is lost, even the one that raised the wake, since the 2 ms radio latency alone
    # exceeds the 1 ms retention.
    off = buffer.run_buffer(t, codes, counts, buffer.BufferPolicy(refresh_period=None))
    assert off.lost == off.read == off.stored
    assert off.refresh_cycles == 0 and run.refresh_cycles > 0


@pytest.mark.parametrize("make, message", [
    (lambda: buffer.BufferPolicy(wake_threshold=9), "wake_threshold must be 1..8"),
    (lambda: buffer.BufferPolicy(wake_threshold=None), "no wake mechanism"),
    (lambda: buffer.BufferPolicy(full="drop_oldest"), "full policy"),
    (lambda: buffer.BufferPolicy(retention=-1e-3), "retention must be a positive"),
    (lambda: buffer.BufferPolicy(refresh_period=0.0), "refresh_period must be a positive"),
    (lambda: buffer.BufferPolicy(words=0), "words must be a positive"),
    (lambda: buffer.run_buffer([0.1], [1], [2], buffer.BufferPolicy(full="drop_newest_keep_time")), "give f"),
    (lambda: buffer.run_buffer([0.1], [1]), "counts or its rate"),
    (lambda: buffer.run_buffer([0.1, 0.2], [1], [2, 3]), "2 event times but 1 codes"),
    # Both policies check the times the same way when they make the counts.
    (lambda: buffer.run_buffer([0.1, 0.1], [1, 2], f=F), "strictly increasing"),
    (lambda: buffer.run_buffer([0.1, 0.1], [1, 2], policy=buffer.BufferPolicy(full="drop_newest_keep_time"), f=F),
     "strictly increasing"),
    (lambda: buffer.run_buffer([0.2, 0.1], [1, 2], policy=buffer.BufferPolicy(full="drop_newest_keep_time"), f=F),
     "strictly increasing"),
])
def test_buffer_bad_input_is_one_line_error(make, message):
    with pytest.raises(SlopePairError, match=message) as info:
        make()
    assert "\n" not in str(info.value)


def test_buffer_refuses_time_going_back():
    buf = manual()
    buf.write(0.2, 1, 1)
    with pytest.raises(SlopePairError, match="before the previous"):
        buf.write(0.1, 2, 2)
