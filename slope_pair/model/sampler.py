"""Events and the extrema samplers: the ideal one, and the thesis's front end (section 6.3.1, Fig. 6.5).

An event is a local extremum of the input: its time, the voltage held for the ADC, and whether it is a max or a
min. Both samplers emit events that alternate max/min, because the SAR's extrema-enhanced skip relies on it.
"""
from dataclasses import dataclass

import numpy as np

from ..errors import SlopePairError
from .waveform import MIN_SAMPLES, Waveform, checked_series

MAX, MIN = 1, -1  # Events.kind
KIND_NAMES = {MAX: "max", MIN: "min"}

# Smallest swing the ideal sampler treats as an extremum: 50 mV, 7 LSB of 1.8 V / 256 = 7.03 mV. The smallest waves
# the reconstruction must keep swing 70-75 mV in the ECG cases (the P wave, 0.15 mV at 0.5 V/mV), so the prominence
# stays 30 % below them (at 100 mV the clean cases lose a quarter to a third of their events). It removes every
# wiggle of a few LSB and most of the committed cases' noise: all of the 50 Hz hum (41 mV peak to peak;
# ecg_mains_hum: 94 events/s at 7 mV, 6.4 at 50 mV), and the EMG-like bursts (10 mV rms, 76 mV peak to peak) but
# for a few of their largest swings (ecg_wander_emg: 51 events/s at 7 mV, 8.1 at 50 mV, 7.5 without its bursts).
# The tones swing 0.68 V or more between extrema, so it does not touch them.
DEFAULT_MIN_PROMINENCE_V = 0.05

# The front end's defaults, for ECG sampled at 1 kHz or faster:
# attack 1 ms: a QRS upstroke rises ~0.6-1 V in 10-20 ms (up to 60 V/s), so the envelope lags it by tens of mV
#   while rising and closes on the rounded R peak (sigma ~10 ms) within a few ms;
# decay 100 ms: slow enough that the slowest wave the sampler must catch, a 75 mV P wave (sigma ~22 ms), builds a
#   gap of `threshold` before the input turns (at 60 ms the ECG cases lose P waves); fast enough to re-arm: after
#   an R peak the envelope's gap over the input, ~0.7 V, must fall below threshold - hysteresis before the T wave's
#   peak, which at 170 bpm comes ~0.2 s later (at 150 ms the fast-rhythm case loses events);
# threshold 50 mV: the comparator plays the ideal sampler's prominence, so the same figure and reasoning;
# hysteresis 10 mV: above a few mV of comparator noise, so a gap hovering at the threshold fires once;
# pulse delay 1 us: a pulse generator of a few gates and a sample-and-hold switch at nA-uA bias settle within
#   about a microsecond, negligible against ECG extrema spaced by milliseconds, but kept so the model can be matched.
DEFAULT_ATTACK_S = 1e-3
DEFAULT_DECAY_S = 100e-3
DEFAULT_THRESHOLD_V = 0.05
DEFAULT_HYSTERESIS_V = 0.01
DEFAULT_PULSE_DELAY_S = 1e-6


@dataclass(frozen=True)
class Events:
    """Extrema events in time order: t (s), the held voltage v (V) and kind (+1 max, -1 min, alternating)."""
    t: np.ndarray
    v: np.ndarray
    kind: np.ndarray  # int8

    def __len__(self) -> int:
        return len(self.t)


def events_per_second(events: Events, wave: Waveform) -> float:
    """Ns of eq. 4.4: the number of events over the case's duration."""
    return len(events) / wave.duration


def _check_wave(wave: Waveform) -> tuple[np.ndarray, np.ndarray]:
    return checked_series(wave.t, wave.v, wave.name, "samples", MIN_SAMPLES, "an extremum")


def _local_extrema(t: np.ndarray, v: np.ndarray):
    """Interior sign changes of the sampled derivative: (sample index, kind, refined time, refined value).

    A single extreme sample is refined by the vertex of the parabola through it and its two neighbours (the
    sampler finds the derivative's zero crossing, not the nearest sample); a run of equal samples (a plateau, as in
    a quantised input) is placed at its middle at its value.
    """
    d = np.diff(v)
    moving = np.flatnonzero(d)  # steps that change the value; plateaus are skipped
    slope_sign = np.sign(d[moving])
    turn = np.flatnonzero(slope_sign[:-1] != slope_sign[1:])
    first = moving[turn] + 1  # first sample of the extreme run
    last = moving[turn + 1]  # its last sample
    kind = slope_sign[turn].astype(np.int8)  # rising then falling -> +1, a max
    te = 0.5 * (t[first] + t[last])
    ve = v[first].copy()

    single = first == last
    i = first[single]
    h1, h2 = t[i] - t[i - 1], t[i + 1] - t[i]
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    # y = a u^2 + b u + y1 through (-h1, y0), (0, y1), (h2, y2); the vertex lies within half a step of sample i
    s1, s2 = (y0 - y1) / h1, (y2 - y1) / h2
    a = (s1 + s2) / (h1 + h2)
    b = (s2 * h1 - s1 * h2) / (h1 + h2)
    te[single] = t[i] - b / (2 * a)
    ve[single] = y1 - b * b / (4 * a)
    return first, kind, te, ve


def ideal_extrema(wave: Waveform, min_prominence: float = DEFAULT_MIN_PROMINENCE_V) -> Events:
    """The ideal extrema sampler: sign changes of the input's derivative, with hysteresis.

    A zigzag: the running max since the last min is emitted as a max once the input has fallen more than
    `min_prominence` (V) below it, and symmetrically for a min; so events alternate, successive events differ by
    more than `min_prominence`, and a noise burst of smaller peak-to-peak swing adds no events. Only interior
    extrema are events (the record's first and last samples are not derivative zero crossings), the first event
    only if the input also swung more than the prominence into it, and the last only if the input has left it by
    the prominence before the record ends.
    Event time and value: the parabolic vertex through the extreme sample and its neighbours.
    """
    if not min_prominence >= 0:
        raise SlopePairError(f"{wave.name}: min_prominence {min_prominence} V must be >= 0")
    t, v = _check_wave(wave)
    idx, kind, te, ve = _local_extrema(t, v)
    # The zigzag only needs the local extrema and the two end samples: between them the input is monotone.
    # The end samples take part (the input may fall from its first sample) but are never emitted.
    values = [float(v[0]), *v[idx].tolist(), float(v[-1])]
    emitted = []  # positions in `values`; a confirmed max is always a local max (a min, a local min)
    mode = 0  # 0 before the first decision, +1 looking for a max, -1 looking for a min
    hi = lo = 0
    for j in range(1, len(values)):
        w = values[j]
        if mode >= 0 and w > values[hi]:
            hi = j
        if mode <= 0 and w < values[lo]:
            lo = j
        if mode >= 0 and values[hi] - w > min_prominence:
            # The first event must also have been reached by a swing: a noise wiggle near the start is no extremum.
            if mode or values[hi] - min(values[:hi + 1]) > min_prominence:
                emitted.append(hi)
            mode, lo = -1, j
        elif mode <= 0 and w - values[lo] > min_prominence:
            if mode or max(values[:lo + 1]) - values[lo] > min_prominence:
                emitted.append(lo)
            mode, hi = 1, j
    keep = np.array([j - 1 for j in emitted if 0 < j < len(values) - 1], dtype=int)
    return Events(t=te[keep], v=ve[keep], kind=kind[keep].astype(np.int8))


@dataclass(frozen=True)
class FrontEndTrace:
    """The front end's internal signals at the input's sample times, for matching a transistor front end."""
    envelope_max: np.ndarray  # V, the max locator's envelope
    envelope_min: np.ndarray  # V, the min locator's envelope
    comparator_max: np.ndarray  # bool, the max locator's comparator output
    comparator_min: np.ndarray  # bool


def front_end_extrema(wave: Waveform, attack_s: float = DEFAULT_ATTACK_S, decay_s: float = DEFAULT_DECAY_S,
                      threshold_v: float = DEFAULT_THRESHOLD_V, pulse_delay_s: float = DEFAULT_PULSE_DELAY_S,
                      hysteresis_v: float = DEFAULT_HYSTERESIS_V, trace: bool = False):
    """The thesis's analog front end (section 6.3.1, Fig. 6.5): two locators, max and min, each an asymmetric
    envelope detector, a comparator with hysteresis, a pulse generator and a sample-and-hold.

    Max locator: the envelope follows the input with time constant `attack_s` while the input is above it and
    relaxes toward it with `decay_s` (>> attack_s) while it is below; the comparator goes high when the envelope
    stands above the falling input by more than `threshold_v` and low when that gap drops below threshold_v -
    hysteresis_v; its rising edge fires the event pulse `pulse_delay_s` later, and the sample-and-hold takes the
    input at the pulse: the event is (pulse time, held input, max). The min locator is the mirror image.
    Alternation: a locator is armed only after the other has fired, so events alternate max/min; a comparator
    already high when armed must fall and rise again before it fires. Start-up: the first comparator edge fires
    nothing and arms the other locator (it marks the input's first swing away from the record's start).
    The RC envelopes are integrated exactly per step (alpha = 1 - exp(-dt/tau), the input held at the new sample);
    the comparator's crossing is placed between samples by linear interpolation of the envelope-input gap.

    Against the ideal sampler, each event is late by the time the input needs to fall (rise) `threshold_v` below
    (above) the envelope, about sqrt(2 threshold / |v''|) after a rounded peak, plus the pulse delay; and the held
    value is below a max (above a min) by about `threshold_v`, plus the envelope's attack lag at the peak (the
    envelope peaks below a peak too sharp for `attack_s`), less the envelope's decay over that time.
    The SER normaliser (gain, offset and delay) removes most of the lateness and the held values' shrinkage.
    Returns Events, or (Events, FrontEndTrace) when `trace`.
    """
    for name, value in (("attack_s", attack_s), ("decay_s", decay_s), ("threshold_v", threshold_v)):
        if not value > 0:
            raise SlopePairError(f"{wave.name}: {name} {value} must be > 0")
    if not 0 <= hysteresis_v < threshold_v:
        raise SlopePairError(f"{wave.name}: hysteresis_v {hysteresis_v} V must be in [0, threshold_v = {threshold_v})")
    if not pulse_delay_s >= 0:
        raise SlopePairError(f"{wave.name}: pulse_delay_s {pulse_delay_s} must be >= 0")
    t, v = _check_wave(wave)
    dt = np.diff(t)
    attack_alpha = (-np.expm1(-dt / attack_s)).tolist()  # 1 - exp(-dt / tau), exact for an input held over a step
    decay_alpha = (-np.expm1(-dt / decay_s)).tolist()

    n = len(v)
    vs = v.tolist()
    env_hi = [vs[0]] * n
    env_lo = [vs[0]] * n
    comp_hi = [False] * n
    comp_lo = [False] * n
    release = threshold_v - hysteresis_v
    edges = []  # (sample index of the first high sample, kind)
    e_hi = e_lo = vs[0]
    c_hi = c_lo = False
    for k in range(1, n):
        x = vs[k]
        e_hi += (attack_alpha if x > e_hi else decay_alpha)[k - 1] * (x - e_hi)
        e_lo += (attack_alpha if x < e_lo else decay_alpha)[k - 1] * (x - e_lo)
        lead_hi, lead_lo = e_hi - x, x - e_lo
        if not c_hi and lead_hi > threshold_v:
            c_hi = True
            edges.append((k, MAX))
        elif c_hi and lead_hi < release:
            c_hi = False
        if not c_lo and lead_lo > threshold_v:
            c_lo = True
            edges.append((k, MIN))
        elif c_lo and lead_lo < release:
            c_lo = False
        env_hi[k], env_lo[k], comp_hi[k], comp_lo[k] = e_hi, e_lo, c_hi, c_lo

    env_hi_a, env_lo_a = np.array(env_hi), np.array(env_lo)
    # Start-up: neither locator is armed; the first comparator edge only ends the start-up (it marks a swing away
    # from the record's start, which is no derivative zero crossing) and arms the other locator.
    armed = {MAX: False, MIN: False}
    times, kinds = [], []
    for k, kind in edges:
        if not (armed[MAX] or armed[MIN]):
            armed[-kind] = True
            continue
        if not armed[kind]:
            continue
        armed[kind], armed[-kind] = False, True
        if kind == MAX:
            before, after = env_hi_a[k - 1] - v[k - 1], env_hi_a[k] - v[k]
        else:
            before, after = v[k - 1] - env_lo_a[k - 1], v[k] - env_lo_a[k]
        crossing = t[k - 1] + (threshold_v - before) / (after - before) * (t[k] - t[k - 1])
        times.append(crossing + pulse_delay_s)
        kinds.append(kind)
    te = np.array(times, dtype=float)
    kind_a = np.array(kinds, dtype=np.int8)
    inside = te <= t[-1]  # a pulse after the record's end holds nothing
    events = Events(t=te[inside], v=np.interp(te[inside], t, v), kind=kind_a[inside])
    if trace:
        return events, FrontEndTrace(env_hi_a, env_lo_a, np.array(comp_hi), np.array(comp_lo))
    return events
