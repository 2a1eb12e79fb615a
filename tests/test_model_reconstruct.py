"""Reconstruction from extrema events (ZOH, linear, Bezier by eqs. 4.1 and 4.2), SER (eq. 4.3, normalised as
section 4.4 says) and FOM (eq. 4.4); the thesis's Table 4.1 reproduced on the committed test tones."""
import numpy as np
import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.model.reconstruct import (METHODS, bezier, bezier_curve, fom, linear, ser, thesis_bezier, zoh)
from slope_pair.model.sampler import events_per_second, ideal_extrema
from slope_pair.model.waveform import read_case

CASES = REPO / "tests" / "cases" / "model"

# Table 4.1, extrema-sampling rows: signal frequency f (Hz; the dual tone's FOM is printed as FOM x f), Ns (S/s),
# SER (dB) and FOM (FOM x f for the dual tone) of each reconstruction.
TABLE_4_1 = {
    "tone_100hz": dict(f=100.0, ns=201.0051, ser_db=dict(zoh=7.1855, linear=17.9894, bezier=24.4036),
                       fom=dict(zoh=0.279737, linear=0.1117, bezier=0.0824)),
    "tone_200hz_2khz": dict(f=None, ns=4001.1, ser_db=dict(zoh=8.4746, linear=17.3777, bezier=25.3398),
                            fom_times_f=dict(zoh=472.1249, linear=230.2417, bezier=157.8971)),
}


@pytest.fixture(scope="module")
def table_rows():
    """(case, method, Ns, SER result) for both tones and the three reconstructions, with ideal extrema sampling."""
    rows = []
    for case in TABLE_4_1:
        wave = read_case(CASES / f"{case}.csv")
        events = ideal_extrema(wave)
        ns = events_per_second(events, wave)
        for method in METHODS:
            rows.append((case, method, ns, ser(wave.t, wave.v, events.t, events.v, method)))
    return rows


def test_table_4_1_is_reproduced_on_the_test_tones(table_rows, capsys):
    lines = ["", f"{'Table 4.1':<16} {'method':<7} {'Ns model':>9} {'Ns table':>9} {'SER model':>10} "
                 f"{'SER table':>10} {'diff dB':>8}"]
    for case, method, ns, result in table_rows:
        row = TABLE_4_1[case]
        lines.append(f"{case:<16} {method:<7} {ns:9.2f} {row['ns']:9.2f} {result.ser_db:10.2f} "
                     f"{row['ser_db'][method]:10.2f} {result.ser_db - row['ser_db'][method]:+8.2f}")
    with capsys.disabled():
        print("\n".join(lines))
    for case, method, ns, result in table_rows:
        row = TABLE_4_1[case]
        assert ns == pytest.approx(row["ns"], rel=0.01), (case, method)
        assert result.ser_db == pytest.approx(row["ser_db"][method], abs=1.0), (case, method)
        assert result.gain > 0


def test_table_4_1_foms_are_ns_over_ser_in_db_times_f():
    row = TABLE_4_1["tone_100hz"]
    for method, expected in row["fom"].items():
        assert fom(row["ns"], row["ser_db"][method], row["f"]) == pytest.approx(expected, abs=5e-5)
    # with SER as an amplitude ratio the Bezier row would read 0.12, not 0.0824
    assert row["ns"] / (10 ** (row["ser_db"]["bezier"] / 20) * row["f"]) == pytest.approx(0.121, abs=1e-3)
    row = TABLE_4_1["tone_200hz_2khz"]
    for method, expected in row["fom_times_f"].items():
        assert fom(row["ns"], row["ser_db"][method], 1.0) == pytest.approx(expected, rel=2e-5)


def test_fom_rejects_a_non_positive_ser():
    with pytest.raises(SlopePairError, match="positive SER"):
        fom(200.0, -1.0, 100.0)


# ----------------------------------------------------------------------------------------- the reconstructions
def random_events(n=40, seed=3):
    """Alternating extrema at irregular times."""
    rng = np.random.default_rng(seed)
    te = np.cumsum(rng.uniform(0.5e-3, 3e-3, n))
    swing = rng.uniform(0.1, 0.8, n) * np.where(np.arange(n) % 2 == 0, 1.0, -1.0)
    return te, 0.9 + 0.5 * swing


def test_every_reconstruction_passes_through_every_event_and_is_nan_outside():
    te, ve = random_events()
    for rebuild in METHODS.values():
        assert np.allclose(rebuild(te, ve, te), ve, rtol=0, atol=1e-12), rebuild.__name__
        outside = rebuild(te, ve, np.array([te[0] - 1e-6, te[-1] + 1e-6]))
        assert np.all(np.isnan(outside)), rebuild.__name__


def test_zoh_holds_until_the_next_event_and_linear_is_the_chord():
    te, ve = random_events()
    just_before = te[1:] - 1e-9
    assert np.array_equal(zoh(te, ve, just_before), ve[:-1])
    middle = 0.5 * (te[:-1] + te[1:])
    assert np.allclose(linear(te, ve, middle), 0.5 * (ve[:-1] + ve[1:]), atol=1e-12)
    quarter = 0.75 * te[:-1] + 0.25 * te[1:]
    assert np.allclose(linear(te, ve, quarter), 0.75 * ve[:-1] + 0.25 * ve[1:], atol=1e-12)


def test_thesis_equations_run_from_event_k_at_x0_to_event_k_minus_1_at_x1():
    t_km1, v_km1, t_k, v_k = 1.0e-3, 0.3, 3.0e-3, 1.5
    assert thesis_bezier(0.0, t_km1, v_km1, t_k, v_k) == pytest.approx((t_k, v_k))
    assert thesis_bezier(1.0, t_km1, v_km1, t_k, v_k) == pytest.approx((t_km1, v_km1))
    # symmetric about the segment's middle; at x = 1/4 the time is a quarter way in less the pull of the midpoint
    assert thesis_bezier(0.5, t_km1, v_km1, t_k, v_k) == pytest.approx((2.0e-3, 0.9))
    t_q, v_q = thesis_bezier(0.25, t_km1, v_km1, t_k, v_k)
    assert v_q == pytest.approx(v_k + (v_km1 - v_k) * (3 * 0.25**2 - 2 * 0.25**3))
    assert t_q == pytest.approx(t_k + (t_km1 - t_k) * (1.5 * 0.25 - 1.5 * 0.25**2 + 0.25**3))


def test_bezier_samples_the_thesis_curve_exactly():
    te, ve = random_events()
    tt, vv = bezier_curve(te, ve, points_per_segment=50)
    assert np.all(np.diff(tt) > 0) and len(tt) == 50 * (len(te) - 1) + 1
    assert np.max(np.abs(bezier(te, ve, tt) - vv)) < 1e-12


def test_bezier_has_zero_slope_at_each_event_and_twice_the_chord_slope_at_each_midpoint():
    te, ve = random_events()
    interval = np.diff(te)
    chord = np.diff(ve) / interval
    h = 1e-7 * interval.min()
    after_start = (bezier(te, ve, te[:-1] + h) - ve[:-1]) / h
    before_end = (ve[1:] - bezier(te, ve, te[1:] - h)) / h
    assert np.max(np.abs(after_start / chord)) < 1e-5 and np.max(np.abs(before_end / chord)) < 1e-5
    middle = 0.5 * (te[:-1] + te[1:])
    slope = (bezier(te, ve, middle + h) - bezier(te, ve, middle - h)) / (2 * h)
    assert np.allclose(slope / chord, 2.0, rtol=1e-4)  # dV/dx = 1.5 dV, dT/dx = 0.75 dT at x = 1/2


# ------------------------------------------------------------------------------------------------------- SER
def result_span(te):
    """The SER's delay search range: the median event interval."""
    return float(np.median(np.diff(te)))


def fine_time(te, fs=200_000.0):
    return np.arange(te[0], te[-1], 1 / fs)


def test_ser_of_a_perfect_reconstruction_is_large():
    te, ve = random_events()
    t = fine_time(te)
    for method, rebuild in METHODS.items():
        result = ser(t, rebuild(te, ve, t), te, ve, method)
        assert result.ser_db > 100, method
        # a ZOH's jumps fit equally at any delay that moves no jump across an input sample
        assert abs(result.delay) < np.diff(t).max() and result.gain == pytest.approx(1.0, abs=1e-6)


def test_ser_of_a_known_error_is_the_known_figure():
    te, ve = random_events()
    t = fine_time(te)
    clean = linear(te, ve, t)
    sigma = 0.01
    noise = sigma * np.random.default_rng(11).standard_normal(len(t))
    result = ser(t, clean + noise, te, ve, "linear")
    window = (t >= te[0] + result_span(te)) & (t <= te[-1] - result_span(te))
    expected_db = 20 * np.log10(np.std(clean[window] + noise[window]) / sigma)  # ~27 dB
    assert result.ser_db == pytest.approx(expected_db, abs=0.1)
    assert result.samples == np.count_nonzero(window)


@pytest.mark.parametrize("method", list(METHODS))
def test_the_normaliser_removes_a_planted_gain_offset_and_delay(method):
    te, ve = random_events()
    t = fine_time(te)
    span = result_span(te)
    gain, offset, delay = 0.7, 0.2, 0.37 * span
    x = np.nan_to_num(offset + gain * METHODS[method](te, ve, t - delay), nan=offset + gain * 0.9)
    result = ser(t, x, te, ve, method)
    assert result.delay == pytest.approx(delay, abs=1e-4 * span)
    assert result.gain == pytest.approx(gain, rel=1e-3) and result.offset == pytest.approx(offset, abs=1e-3)
    assert result.ser_db > 50
    # the planted errors matter: the fit with one of them left out is poor
    no_delay = np.nanmean((x - offset - gain * METHODS[method](te, ve, t)) ** 2)
    assert 10 * np.log10(np.var(x) / no_delay) < 25


def test_a_given_delay_skips_the_search_and_refits_only_gain_and_offset():
    # The pipeline's second reconstruction (from the codes, at the events' times) takes the first one's delay.
    te, ve = random_events()
    t = fine_time(te)
    span = result_span(te)
    gain, offset, delay = 0.7, 0.2, 0.37 * span
    x = np.nan_to_num(offset + gain * linear(te, ve, t - delay), nan=offset + gain * 0.9)
    searched = ser(t, x, te, ve, "linear")
    assert ser(t, x, te, ve, "linear", searched.delay) == searched  # the search's own fit, figure for figure
    planted = ser(t, x, te, ve, "linear", delay)
    assert planted.delay == delay and planted.samples == searched.samples
    assert planted.gain == pytest.approx(gain, rel=1e-9) and planted.offset == pytest.approx(offset, abs=1e-9)
    assert planted.ser_db > 150
    # Given a wrong delay it does not search: it keeps that delay and fits gain and offset there by least squares.
    window = (t >= te[0] + span) & (t <= te[-1] - span)
    late = ser(t, x, te, ve, "linear", 0.0)
    slope, intercept = np.polyfit(linear(te, ve, t[window]), x[window], 1)
    assert late.delay == 0.0 and late.ser_db < 25
    assert late.gain == pytest.approx(slope, rel=1e-9) and late.offset == pytest.approx(intercept, rel=1e-9)
    # The planted delay with its sign swapped fits worse than no reconstruction: gain 0, SER 1 (0 dB).
    early = ser(t, x, te, ve, "linear", -delay)
    assert early.delay == -delay and early.gain == 0.0 and early.ser_db == pytest.approx(0.0, abs=1e-9)
    # The search's own bounds hold: +-1 median event interval.
    assert ser(t, x, te, ve, "linear", -span).delay == -span
    for bad in (1.001 * span, -1.001 * span, float("nan"), float("inf")):
        with pytest.raises(SlopePairError, match="outside the searched"):
            ser(t, x, te, ve, "linear", bad)


def test_the_normaliser_never_inverts_the_reconstruction():
    # An inverted tone fits best at gain -1; with gain > 0 the search finds it a whole event interval away instead.
    te = (np.arange(60) + 0.5) / 200.0  # extrema of a 100 Hz sine, max first
    ve = 0.9 + 0.8 * np.where(np.arange(60) % 2 == 0, 1.0, -1.0)
    t = fine_time(te, 50_000.0)
    x = 0.9 - 0.8 * np.sin(2 * np.pi * 100.0 * t)
    result = ser(t, x, te, ve, "bezier")
    assert result.gain > 0 and abs(result.delay) == pytest.approx(1 / 200.0, abs=1e-3 / 200.0)
    assert result.ser_db > 20


@pytest.mark.parametrize("args,why", [
    (dict(method="spline"), "unknown reconstruction `spline`"),
    (dict(te=[1e-3]), "1 events"),
    (dict(te=[1e-3, 1e-3, 2e-3]), "not strictly increasing"),
    (dict(te=[1e-3, 2e-3, 3e-3]), "leave 0 input samples"),
    (dict(ve=[0.9, np.nan, 0.9]), "events: times or values hold a NaN"),
    (dict(ve=[0.9, 1.0]), "events: times and values must be 1-D arrays of one length"),
    (dict(x=np.full(99, 0.9)), "SER input: times and values must be 1-D arrays of one length"),
    (dict(x=np.where(np.arange(100) == 50, np.nan, 0.9)), "SER input: times or values hold a NaN"),
])
def test_ser_bad_input_is_a_one_line_error(args, why):
    t = np.arange(100) * 1e-5
    te = np.asarray(args.get("te", [1e-4, 5e-4, 9e-4]))
    ve = np.asarray(args.get("ve", 0.9 + 0.1 * np.arange(len(te))))
    with pytest.raises(SlopePairError, match=why) as info:
        ser(t, args.get("x", 0.9 + 0 * t), te, ve, args.get("method", "linear"))
    assert "\n" not in str(info.value)


def test_bezier_curve_needs_a_point_a_segment():
    te, ve = random_events()
    with pytest.raises(SlopePairError, match="points_per_segment 0 must be >= 1"):
        bezier_curve(te, ve, points_per_segment=0)
    tt, vv = bezier_curve(te, ve, points_per_segment=1)  # one point a segment: the events themselves
    assert np.array_equal(tt, te) and np.array_equal(vv, ve)
