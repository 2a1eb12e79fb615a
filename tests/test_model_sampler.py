"""The extrema samplers: the ideal one (zigzag with a minimum prominence, parabolic refinement) and the thesis's
front end (asymmetric envelope, comparator with hysteresis, pulse, sample-and-hold; section 6.3.1, Fig. 6.5)."""
import numpy as np
import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.model import ecg
from slope_pair.model.sampler import (DEFAULT_MIN_PROMINENCE_V, DEFAULT_THRESHOLD_V, MAX, MIN, events_per_second,
                                      front_end_extrema, ideal_extrema)
from slope_pair.model.waveform import Waveform, read_case

CASES = REPO / "tests" / "cases" / "model"


def tone(f=100.0, amp=0.8, fs=10_000.0, seconds=1.0, phase=0.0, offset=0.9):
    t = np.arange(int(round(fs * seconds))) / fs
    return Waveform(f"tone_{f:g}hz", t, offset + amp * np.sin(2 * np.pi * f * t + phase))


def burst(t, start, stop, f, peak_to_peak):
    """A sine burst of the given peak-to-peak swing inside [start, stop), zero outside."""
    inside = (t >= start) & (t < stop)
    return np.where(inside, 0.5 * peak_to_peak * np.sin(2 * np.pi * f * (t - start)), 0.0)


def alternates(events):
    return bool(np.all(events.kind[1:] == -events.kind[:-1]))


# ------------------------------------------------------------------------------------------------ ideal sampler
def test_ideal_tone_gives_two_events_a_period_alternating_at_the_true_extrema():
    f = 100.0
    wave = tone(f)
    ev = ideal_extrema(wave)
    assert len(ev) == 200 and events_per_second(ev, wave) == pytest.approx(200 / 0.9999)
    assert alternates(ev) and ev.kind.dtype == np.int8
    assert ev.kind[0] == MAX  # the sine rises first: its first extremum is a max, never a min at t = 0
    k = np.arange(len(ev)) // 2
    expected_t = np.where(ev.kind == MAX, (k + 0.25) / f, (k + 0.75) / f)
    assert np.max(np.abs(ev.t - expected_t)) < 1e-9
    assert np.allclose(ev.v[ev.kind == MAX], 1.7, atol=1e-9) and np.allclose(ev.v[ev.kind == MIN], 0.1, atol=1e-9)


def test_ideal_parabola_puts_events_within_a_small_fraction_of_a_sample():
    # 123.4 Hz at 10 kHz with a phase: the true extrema fall anywhere between samples.
    f, fs, phase = 123.4, 10_000.0, 0.3
    wave = tone(f, fs=fs, phase=phase)
    ev = ideal_extrema(wave)
    k = np.round((ev.t * f + phase / (2 * np.pi) - np.where(ev.kind == MAX, 0.25, 0.75)))
    true_t = (k + np.where(ev.kind == MAX, 0.25, 0.75) - phase / (2 * np.pi)) / f
    error = np.abs(ev.t - true_t) * fs  # in samples
    assert len(ev) == 2 * int(f) + 1 and alternates(ev)
    assert error.max() < 0.01
    nearest = np.abs(np.round(true_t * fs) / fs - true_t) * fs
    assert nearest.max() > 0.4  # the nearest sample alone would be off by up to half a sample
    assert np.max(np.abs(np.abs(ev.v - 0.9) - 0.8)) < 1e-6  # the vertex value, not the sample's (up to 6 mV low)


def test_ideal_plateaus_of_a_quantised_tone_give_one_event_each_at_the_plateau_middle():
    lsb = 1.8 / 256
    wave = tone()
    quantised = Waveform("quantised", wave.t, np.round(wave.v / lsb) * lsb)
    ev = ideal_extrema(quantised)
    assert len(ev) == 200 and alternates(ev)
    k = np.arange(len(ev)) // 2
    expected_t = np.where(ev.kind == MAX, (k + 0.25) / 100, (k + 0.75) / 100)
    # a plateau of the quantised peak is ~8 samples wide and symmetric about the true peak
    assert np.max(np.abs(ev.t - expected_t)) <= 0.5e-4 + 1e-12


def test_ideal_prominence_suppresses_bursts_below_it_and_keeps_swings_above_it():
    # A dip (then the sampler looks for a max) and a burst below the prominence; a hump (then it looks for a min)
    # and another such burst; then a burst above the prominence.
    prominence = DEFAULT_MIN_PROMINENCE_V
    t = np.arange(16_000) / 10_000.0
    v = (np.interp(t, [0.0, 0.05, 0.1, 0.15, 0.65, 0.7, 0.75, 1.6], [0.9, 0.9, 0.5, 0.9, 0.9, 1.3, 0.9, 0.9])
         + burst(t, 0.2, 0.6, 300.0, 0.6 * prominence) + burst(t, 0.8, 1.0, 300.0, 0.6 * prominence)
         + burst(t, 1.1, 1.5, 300.0, 1.4 * prominence))
    wave = Waveform("bursts", t, v)
    ev = ideal_extrema(wave)
    assert list(ev.kind[ev.t < 1.05]) == [MIN, MAX]
    assert ev.t[0] == pytest.approx(0.1) and ev.t[1] == pytest.approx(0.7)
    assert np.count_nonzero((ev.t > 1.1) & (ev.t < 1.5)) == pytest.approx(240, abs=2)
    assert alternates(ev)
    assert len(ideal_extrema(wave, min_prominence=0.0)) == pytest.approx(2 + 2 * (120 + 60 + 120), abs=6)


def test_ideal_prominence_keeps_a_tone_through_seeded_noise_below_it():
    wave = tone(f=10.0, amp=0.5, seconds=2.0)
    rng = np.random.default_rng(6)
    noise = rng.uniform(-0.2, 0.2, len(wave.t)) * DEFAULT_MIN_PROMINENCE_V  # peak to peak 0.4 x prominence
    noisy = Waveform("noisy", wave.t, wave.v + noise)
    ev = ideal_extrema(noisy)
    assert len(ev) == 40 and alternates(ev) and ev.kind[0] == MAX
    assert np.all(np.abs(ev.v - np.where(ev.kind == MAX, 1.4, 0.4)) < 0.25 * DEFAULT_MIN_PROMINENCE_V)
    assert len(ideal_extrema(noisy, min_prominence=0.0)) > 2000  # without it, the noise floods the events


# Events a beat that the default prominence keeps: sinus P, the dip before Q, R, S, T and the dip after T; a dropped
# beat's P and the dip after it; an ectopic beat's wide R, its negative part, the rise between it and the inverted T,
# and that T (no P wave).
EVENTS_A_BEAT = {"sinus": 6, "dropped": 2, "ectopic": 4}


@pytest.mark.parametrize("name", ["ecg_sinus_hrv", "ecg_pauses_dropped", "ecg_ectopic", "ecg_mains_hum"])
def test_ideal_default_prominence_keeps_every_wave_of_the_ecg_and_none_of_the_hum(name):
    # Every wave, the 75 mV P waves included (at 100 mV a quarter to a third of the events go); and the hum's 41 mV
    # wiggles add none. The record ends on the last T wave, before the input rises out of the dip after it.
    wave = read_case(CASES / f"{name}.csv")
    beats = ecg.beats(name)
    ev = ideal_extrema(wave)
    assert len(ev) == sum(EVENTS_A_BEAT[beat.kind] for beat in beats) - 1
    assert alternates(ev) and ev.kind[0] == MAX and ev.kind[-1] == MAX
    # The first event is the first P wave and the last the last T wave (the hum moves a peak by up to 6 ms, a cycle
    # lengthened by a dropped beat moves the T wave by 23 ms; their neighbouring events are 0.1 s or more away).
    first_p = beats[0].t + ecg.SINUS_P.at_s * (0.8 + 0.2 * beats[0].rr)  # the PR scaling of ecg._beat_waves
    assert ev.t[0] == pytest.approx(first_p, abs=0.01)
    assert ev.t[-1] == pytest.approx(beats[-1].t + ecg.SINUS_T.at_s * np.sqrt(beats[-1].rr), abs=0.03)


@pytest.mark.parametrize("kwargs,why", [
    (dict(min_prominence=-0.01), "must be >= 0"),
])
def test_ideal_bad_arguments_are_one_line_errors(kwargs, why):
    with pytest.raises(SlopePairError, match=why):
        ideal_extrema(tone(), **kwargs)


@pytest.mark.parametrize("t,v,why", [
    ([0.0, 1.0], [0.5, 0.6], "2 samples"),
    ([0.0, 1.0, 1.0], [0.5, 0.6, 0.5], "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.5, np.nan, 0.5], "NaN"),
    ([0.0, 1.0, 2.0], [0.5, 0.6], "1-D arrays of one length"),
])
def test_samplers_reject_bad_waveforms(t, v, why):
    wave = Waveform("bad", np.array(t), np.array(v))
    for sampler in (ideal_extrema, front_end_extrema):
        with pytest.raises(SlopePairError, match=why):
            sampler(wave)


# ---------------------------------------------------------------------------------------------------- front end
def test_front_end_on_a_tone_is_late_and_holds_threshold_inside_each_peak():
    # An attack much faster than a sample step, so the envelope reaches each peak: then the comparator fires when
    # the input has fallen `threshold` below the peak, sqrt(2 threshold / (A w^2)) after it, plus the pulse delay.
    f, amp, threshold, pulse = 100.0, 0.8, 0.05, 20e-6
    wave = tone(f, amp)
    ideal = ideal_extrema(wave)
    fe = front_end_extrema(wave, attack_s=10e-6, decay_s=0.1, threshold_v=threshold, hysteresis_v=0.01,
                           pulse_delay_s=pulse)
    assert len(fe) == len(ideal) == 200
    assert np.array_equal(fe.kind, ideal.kind) and alternates(fe)
    late = fe.t - ideal.t
    expected_late = np.sqrt(2 * threshold / (amp * (2 * np.pi * f) ** 2)) + pulse  # 0.58 ms
    assert np.all(np.abs(late / expected_late - 1) < 0.05)
    inside = (ideal.v - fe.v) * ideal.kind  # how far each held value lies inside its extremum (> 0: below a max)
    assert np.all(np.abs(inside / threshold - 1) < 0.1)


def test_front_end_defaults_agree_with_the_ideal_sampler_on_clean_tones():
    for wave in (tone(100.0), tone(7.0, amp=0.3, fs=1000.0, seconds=3.0)):
        ideal, fe = ideal_extrema(wave), front_end_extrema(wave)
        assert len(fe) == len(ideal) and np.array_equal(fe.kind, ideal.kind)
        late = fe.t - ideal.t
        assert np.all(late > 0) and np.all(late < 0.25 / (len(ideal) / 2 / wave.duration))  # within 1/4 period
        inside = (ideal.v - fe.v) * ideal.kind
        assert np.all(inside > 0.5 * DEFAULT_THRESHOLD_V) and np.all(inside < 4 * DEFAULT_THRESHOLD_V)


@pytest.mark.parametrize("name", ["ecg_sinus_hrv", "ecg_fast_burst", "ecg_pauses_dropped"])
def test_front_end_defaults_find_the_ideal_events_of_clean_ecg(name):
    # The decay is slow enough for 75 mV P waves (60 ms loses them) and re-arms at 170 bpm (150 ms does not).
    # Each front-end event is the ideal one's, late: the same count and the same kinds in order.
    wave = read_case(CASES / f"{name}.csv")
    ideal, fe = ideal_extrema(wave), front_end_extrema(wave)
    assert alternates(fe)
    assert len(fe) == len(ideal) and np.array_equal(fe.kind, ideal.kind)
    assert np.all(fe.t > ideal.t)


def test_front_end_burst_below_threshold_does_not_fire_and_above_it_does():
    t = np.arange(20_000) / 10_000.0
    v = 0.9 + burst(t, 0.2, 0.6, 100.0, 0.6 * DEFAULT_THRESHOLD_V) + burst(t, 1.0, 1.4, 100.0,
                                                                          2.0 * DEFAULT_THRESHOLD_V)
    fe = front_end_extrema(Waveform("bursts", t, v))
    assert not np.any(fe.t < 0.9)
    assert np.count_nonzero((fe.t > 1.0) & (fe.t < 1.45)) == pytest.approx(80, abs=2)
    assert alternates(fe)


def test_front_end_arms_a_locator_only_after_the_other_fired():
    # A rise, then falling steps: the input falls 2 x threshold, recovers 0.6 x threshold, falls again. The max
    # comparator rises after each fall, the min comparator only on the first rise (which ends the start-up and
    # arms the max locator): one max, and no second max without a min between.
    fs = 10_000.0
    t = np.arange(5000) / fs
    shape = np.interp(t, [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.5],
                      [0.9, 1.2, 1.1, 1.13, 1.03, 1.06, 0.96, 0.99, 0.99])
    wave = Waveform("steps", t, shape)
    fe, trace = front_end_extrema(wave, attack_s=1e-4, decay_s=0.05, trace=True)
    rising_max = t[1:][trace.comparator_max[1:] & ~trace.comparator_max[:-1]]
    rising_min = t[1:][trace.comparator_min[1:] & ~trace.comparator_min[:-1]]
    assert len(rising_max) == 3 and len(rising_min) == 1 and rising_min[0] < 0.05
    assert list(fe.kind) == [MAX] and fe.t[0] == pytest.approx(rising_max[0], abs=1e-4)
    assert list(ideal_extrema(wave).kind) == [MAX]


@pytest.mark.parametrize("phase,first", [(0.0, MAX), (np.pi, MIN)])
def test_a_noisy_start_makes_no_event(phase, first):
    # Noise of 0.4 x threshold on a tone: a wiggle next to the first sample is no extremum for either sampler.
    wave = tone(f=10.0, amp=0.5, seconds=2.0, phase=phase)
    noise = np.random.default_rng(7).uniform(-0.2, 0.2, len(wave.t)) * DEFAULT_THRESHOLD_V
    noise[0] = 0.2 * DEFAULT_THRESHOLD_V * (1 if first == MAX else -1)  # a wiggle against the tone's direction
    noisy = Waveform("noisy", wave.t, wave.v + noise)
    for sampler in (ideal_extrema, front_end_extrema):
        ev = sampler(noisy)
        assert len(ev) == 40 and ev.kind[0] == first and ev.t[0] > 0.02, sampler.__name__


def test_front_end_holds_the_input_at_the_pulse():
    # The pulse delay moves each event later by exactly that much, and the held value is the input then.
    wave = tone()
    prompt = front_end_extrema(wave, pulse_delay_s=0.0)
    late = front_end_extrema(wave, pulse_delay_s=1e-3)
    assert np.allclose(late.t - prompt.t, 1e-3, rtol=0, atol=1e-12)
    assert np.allclose(late.v, 0.9 + 0.8 * np.sin(2 * np.pi * 100.0 * late.t), atol=2e-4)  # linear between samples


@pytest.mark.parametrize("dip_to,hysteresis,edges", [(0.045, 0.01, 1), (0.045, 0.0, 2), (0.035, 0.01, 2)])
def test_front_end_comparator_hysteresis(dip_to, hysteresis, edges):
    # After a peak at 1.2 V the envelope-input gap (the envelope barely decays) goes to 60 mV, back to `dip_to`, then
    # to 60 mV: with 10 mV of hysteresis a dip to 45 mV keeps the comparator high; without it, or dipping to 35 mV, it
    # toggles.
    t = np.arange(4000) / 10_000.0
    v = np.interp(t, [0.0, 0.05, 0.1, 0.15, 0.2, 0.4], [0.9, 1.2, 1.14, 1.2 - dip_to, 1.14, 1.14])
    _, trace = front_end_extrema(Waveform("dip", t, v), attack_s=1e-4, decay_s=100.0, threshold_v=0.05,
                                 hysteresis_v=hysteresis, trace=True)
    assert np.count_nonzero(trace.comparator_max[1:] & ~trace.comparator_max[:-1]) == edges


def test_front_end_trace_envelopes_bracket_the_input():
    wave = tone()
    _, trace = front_end_extrema(wave, trace=True)
    assert np.all(trace.envelope_min <= trace.envelope_max)
    lo, hi = wave.v.min(), wave.v.max()
    assert np.all((trace.envelope_max >= lo) & (trace.envelope_max <= hi))
    assert np.all((trace.envelope_min >= lo) & (trace.envelope_min <= hi))


@pytest.mark.parametrize("kwargs,why", [
    (dict(attack_s=0.0), "attack_s"),
    (dict(decay_s=-1.0), "decay_s"),
    (dict(threshold_v=0.0), "threshold_v"),
    (dict(threshold_v=0.05, hysteresis_v=0.05), "hysteresis_v"),
    (dict(pulse_delay_s=-1e-6), "pulse_delay_s"),
])
def test_front_end_bad_arguments_are_one_line_errors(kwargs, why):
    with pytest.raises(SlopePairError, match=why):
        front_end_extrema(tone(), **kwargs)
