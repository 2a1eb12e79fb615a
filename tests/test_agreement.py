"""Every agreement check fed planted numbers: just inside its tolerance passes, just past it fails, an empty set or a
non-finite number fails. The checks themselves are slope_pair.agree and slope_pair.benches.comparator_checks."""
import math

import numpy as np
import pytest

from slope_pair.agree import close, every, sample_sigma
from slope_pair.benches import comparator as C
from slope_pair.benches import comparator_checks as K

LSB = 1.8 / 256


def _inside(x):
    return x * (1 - 1e-9)


def _past(x):
    return x * (1 + 1e-6)


# ------------------------------------------------------------------------------------------------ primitives
def test_close_at_and_past_its_tolerance():
    assert close("x", 2.0 * 1.1 + 0.01, 2.0, rel=0.1, abs_=0.01).ok  # the tolerance itself is inside
    assert not close("x", 2.0 * 1.1 + 0.01 + 1e-9, 2.0, rel=0.1, abs_=0.01).ok
    assert not close("x", 2.0 * 0.9 - 0.01 - 1e-9, 2.0, rel=0.1, abs_=0.01).ok
    for bad in (math.nan, math.inf, -math.inf, None, "1"):
        assert not close("x", bad, 1.0, rel=1.0).ok and not close("x", 1.0, bad, rel=1.0).ok


def test_every_fails_on_an_empty_set_and_on_one_disagreement():
    assert not every("x", []).ok
    assert every("x", [("a", True), ("b", True)]).ok
    result = every("x", [("a", True), ("b", False)])
    assert not result.ok and "first disagreeing: b" in result.detail


def test_sample_sigma_is_the_n_minus_1_sigma():
    values = [0.3, -1.2, 2.5, 0.1]
    assert sample_sigma(values) == pytest.approx(np.std(values, ddof=1), rel=1e-12)
    assert math.isinf(sample_sigma([1.0])) and math.isinf(sample_sigma([1.0, math.nan]))


# ------------------------------------------------------------------------------------------------ offset
def _draws(seed=3, n=30):
    rng = np.random.default_rng(seed)
    scale = {0: 1.7e-3, 1: 1.9e-3, 2: 1.8e-3, 3: 1.6e-3}  # four measurements, the hi/lo ones differing
    return {m: list(rng.normal(0, s, n)) for m, s in scale.items()}


def test_offset_figures_rebuilt_take_the_worse_common_mode_and_the_draw_by_draw_difference():
    offsets = _draws()
    valid = {m: [True] * len(v) for m, v in offsets.items()}
    fig = K.rebuild_offset_figures(offsets, valid, LSB)
    assert fig["cmp.offset_sigma_n"] == max(np.std(offsets[0], ddof=1), np.std(offsets[2], ddof=1))
    assert fig["cmp.offset_sigma_p"] == pytest.approx(max(np.std(offsets[1], ddof=1), np.std(offsets[3], ddof=1)))
    assert fig["cmp.offset_sigma_diff"] == pytest.approx(np.std(np.subtract(offsets[0], offsets[1]), ddof=1) / LSB)
    valid[2][5] = False
    assert math.isinf(K.rebuild_offset_figures(offsets, valid, LSB)["cmp.offset_sigma_n"])


@pytest.mark.parametrize("row", ["cmp.offset_sigma_n", "cmp.offset_sigma_p", "cmp.offset_sigma_diff"])
def test_offset_figure_check_catches_a_figure_just_past_exact(row):
    offsets = _draws()
    valid = {m: [True] * len(v) for m, v in offsets.items()}
    good = K.rebuild_offset_figures(offsets, valid, LSB)
    assert all(a.ok for a in K.offset_figure_checks("tt", good, offsets, valid, LSB))
    bad = dict(good, **{row: _past(good[row])})
    assert [a.ok for a in K.offset_figure_checks("tt", bad, offsets, valid, LSB) if row in a.name] == [False]


def test_offset_figure_check_catches_min_for_max_and_a_factor_of_two():
    offsets = _draws()
    valid = {m: [True] * len(v) for m, v in offsets.items()}
    result = C.OffsetResult(None, [], np.array([[k] + [v for m in range(4) for v in (offsets[m][k], 1, 0, 1, 0, 1, 0, 0)]
                                                for k in range(30)], dtype=float))
    reported = result.figures(LSB)  # the recorded figures, through the project's own aggregation
    assert all(a.ok for a in K.offset_figure_checks("tt", reported, offsets, valid, LSB))
    s = {m: np.std(offsets[m], ddof=1) for m in range(4)}
    assert s[0] != s[2] and s[1] != s[3]
    min_for_max = dict(reported, **{"cmp.offset_sigma_n": min(s[0], s[2]), "cmp.offset_sigma_p": min(s[1], s[3])})
    assert sum(not a.ok for a in K.offset_figure_checks("tt", min_for_max, offsets, valid, LSB)) == 2
    double = {row: 2 * v for row, v in reported.items()}
    assert not any(a.ok for a in K.offset_figure_checks("tt", double, offsets, valid, LSB))


def test_bench_summary_check_allows_six_printed_digits_and_no_more():
    offsets = _draws(n=5)
    valid = {m: [True] * 5 for m in range(4)}
    fig = K.rebuild_offset_figures(offsets, valid, LSB)
    summary = {"sigma_n": fig["cmp.offset_sigma_n"], "sigma_p": fig["cmp.offset_sigma_p"],
               "sigma_diff": fig["cmp.offset_sigma_diff"]}
    summary.update({f"sigma_{name}": np.std(offsets[m], ddof=1) for m, name in enumerate(C.MEASUREMENTS)})
    printed = {k: float(f"{v:.6g}") for k, v in summary.items()}
    assert all(a.ok for a in K.bench_summary_checks("tt", printed, offsets, valid, LSB))
    for key in summary:
        bad = dict(summary, **{key: summary[key] * (1 + K.BENCH_PRINT * 1.01)})
        assert [a.ok for a in K.bench_summary_checks("tt", bad, offsets, valid, LSB) if a.name.endswith(f"[{key}]")] == [False]


def test_fixed_input_check_needs_n_then_p_on_every_valid_draw():
    good = [("m0 draw 0", True, 1.0, 0.0, 1.0), ("m1 draw 0", True, 1.0, 0.0, 1.0)]
    assert K.fixed_input_check("x", good).ok
    assert not K.fixed_input_check("x", []).ok
    assert K.fixed_input_check("x", good + [("m2 draw 0", True, 0.0, 0.0, 1.0)]).ok  # the warm-up is not judged
    for bad in [(True, 1.0, 1.0, 1.0), (True, 1.0, 0.5, 1.0), (True, 1.0, 0.0, 0.5), (True, 0.0, 1.0, 0.0),
                (False, 1.0, 0.0, 1.0)]:
        assert not K.fixed_input_check("x", good + [("m2 draw 0", *bad)]).ok


def test_ramp_check_at_and_past_its_limit():
    step, interval = 2e-3, 50e-6
    limit = step / 2 + interval / 2 + C.NUMERIC_SLACK
    assert K.ramp_check("x", [("d", 1e-3, True, 1e-3 + limit * (1 - 1e-9), True)], step, interval).ok
    assert not K.ramp_check("x", [("d", 1e-3, True, 1e-3 + limit * (1 + 1e-6), True)], step, interval).ok
    assert not K.ramp_check("x", [("d", 1e-3, True, 1e-3, False)], step, interval).ok  # should have flipped
    assert not K.ramp_check("x", [("d", -1e-3, True, 1e-3, True)], step, interval).ok  # a swapped sign
    assert not K.ramp_check("x", [], step, interval).ok
    # a draw outside the ramp's span is not the ramp's to judge, but a check of nothing but such draws fails
    assert not K.ramp_check("x", [("d", 9.5e-3, True, 0.0, False)], step, interval).ok


# ------------------------------------------------------------------------------------------------ static current
def _static_rows(i0=5e-12, i1=4e-12):
    return [{"sel": 0.0, "i_op": i0, "i_op_check": i0, "i_tran": i0 * 1.01},
            {"sel": 1.0, "i_op": i1, "i_op_check": i1, "i_tran": i1 * 0.99}]


def test_static_checks_pass_on_agreeing_positive_currents():
    rows = _static_rows()
    assert all(a.ok for a in K.static_checks("tt", rows, max(r["i_op"] for r in rows), 10e-9))


def test_static_checks_need_a_positive_current():
    rows = [{**r, "i_op": -r["i_op"], "i_op_check": -r["i_op_check"], "i_tran": -r["i_tran"]} for r in _static_rows()]
    checks = K.static_checks("tt", rows, max(r["i_op"] for r in rows), 10e-9)
    assert not checks[0].ok  # the sign, though op and transient agree with each other
    rows = [{**r, "i_op": -r["i_op"], "i_op_check": -r["i_op_check"]} for r in _static_rows()]  # the op's sign only
    checks = K.static_checks("tt", rows, max(r["i_op"] for r in rows), 10e-9)
    assert not checks[0].ok and not checks[2].ok and not checks[3].ok and not checks[-1].ok


def test_static_checks_op_vs_transient_at_and_past_the_tolerance():
    i = 5e-12
    for factor, ok in ((1 + K.STATIC_AGREE * (1 - 1e-6), True), (1 + K.STATIC_AGREE * (1 + 1e-6), False),
                       (2.0, False), (0.5, False)):
        # the transient is the rebuilt figure: the tolerance is relative to it
        rows = [{"sel": 0.0, "i_op": i, "i_op_check": i, "i_tran": i / factor},
                {"sel": 1.0, "i_op": i / 2, "i_op_check": i / 2, "i_tran": i / 2}]
        assert K.static_checks("tt", rows, i, 10e-9)[2].ok is ok, factor


def test_static_checks_figure_must_be_the_worse_sel():
    rows = _static_rows(5e-12, 2e-12)
    assert not K.static_checks("tt", rows, 2e-12, 10e-9)[-1].ok  # the better sel reported: min for max
    assert not K.static_checks("tt", [], 2e-12, 10e-9)[0].ok


def test_static_gmin_check_at_its_limit():
    rows = _static_rows()
    rows[0]["i_op_check"] = rows[0]["i_op"] + K.STATIC_GMIN_AGREE * 10e-9 * (1 + 1e-6)
    assert not K.static_checks("tt", rows, rows[0]["i_op"], 10e-9)[1].ok


# ------------------------------------------------------------------------------------------------ decision time
def test_decision_time_worst_must_be_the_waveforms_worst():
    found = [20e-9, 35e-9, 21e-9, 34e-9]
    assert all(a.ok for a in K.decision_time_checks("tt", 35e-9, found, found))
    assert not K.decision_time_checks("tt", 20e-9, found, found)[1].ok  # min for max
    assert not K.decision_time_checks("tt", 35e-9 + K.TIME_AGREE * 1.001, found, found)[1].ok
    shifted = [t + K.TIME_AGREE * 1.001 for t in found]
    assert not K.decision_time_checks("tt", 35e-9, shifted, found)[0].ok
    assert not any(a.ok for a in K.decision_time_checks("tt", 35e-9, [], []))


def test_decision_times_and_energies_read_from_a_planted_waveform():
    clock = {"t_reset": 500e-9, "t_eval": 500e-9}
    t = np.linspace(0, 6e-6, 60001)
    tper = 1e-6
    phase = np.mod(t, tper)
    clk = np.where(phase >= 500e-9, 1.8, 0.0)
    delay = 30e-9
    done = np.where((phase >= 500e-9 + delay), 1.8, 0.0)
    current = np.where((phase >= 500e-9) & (phase < 510e-9), 1e-4, 0.0)  # 1 pC a cycle, 1.8 pJ at 1.8 V
    wave = {"time": t, "v(clk)": clk, "v(done)": done, "i(vdd)": -current}
    times = K.decision_times(wave, 1.8, clock)
    assert times == pytest.approx([delay] * 4, abs=2e-10)
    assert K.cycle_energies(wave, 1.8, clock) == pytest.approx([1.8e-12] * 4, rel=2e-3)


# ------------------------------------------------------------------------------------------------ energy
def test_energy_checks_at_and_past_each_tolerance():
    bench = [3.77e-13, 3.82e-13, 3.77e-13, 3.83e-13]
    second = [v * 1.02 for v in bench]
    assert all(a.ok for a in K.energy_checks("tt", max(bench), bench, bench, second))
    best = K.energy_checks("tt", min(bench), bench, bench, second)  # the best cycle taken for the worst
    assert not best[1].ok  # caught exactly; the second run's tolerance is wider than the spread between cycles
    off = [bench[0] * (1 + K.ENERGY_WINDOW_AGREE * 1.001)] + bench[1:]
    assert not K.energy_checks("tt", max(bench), bench, off, second)[0].ok
    far = [v / (1 - K.ENERGY_SECOND_AGREE) * (1 + 1e-6) for v in bench]  # |reported - rebuilt| > tol x rebuilt
    assert not K.energy_checks("tt", max(bench), bench, bench, far)[2].ok
    assert not K.energy_checks("tt", 2 * max(bench), bench, bench, second)[2].ok
    assert not any(a.ok for a in K.energy_checks("tt", max(bench), [], [], []))


# ------------------------------------------------------------------------------------------------ systematic offset
def _points():
    vos = [2e-6, -40e-6, 15e-6]
    return [{"j": j, "f": 0.25 + 0.25 * j, "vos": v, "okb": 1.0, "f0": 1.0, "f1": 0.0, "f2": 1.0}
            for j, v in enumerate(vos)]


def test_systematic_checks_rebuild_the_largest_offset():
    points = _points()
    figure = 40e-6 / LSB
    assert all(a.ok for a in K.systematic_checks("tt", figure, points, LSB))
    assert not K.systematic_checks("tt", 2e-6 / LSB, points, LSB)[1].ok  # the smallest taken for the largest
    assert K.systematic_checks("tt", figure * (1 + K.BENCH_PRINT) + 1e-6 * (1 - 1e-3), points, LSB)[1].ok
    assert not K.systematic_checks("tt", figure * (1 + K.BENCH_PRINT) + 1e-6 * (1 + 1e-3), points, LSB)[1].ok
    bad = points[:1] + [dict(points[1], f1=1.0)] + points[2:]
    assert K.systematic_checks("tt", figure, points[:1] + [dict(points[1], f0=0.0)] + points[2:], LSB)[0].ok
    assert not K.systematic_checks("tt", figure, bad, LSB)[0].ok
    unsettled = points[:1] + [dict(points[1], okb=0.0)] + points[2:]
    assert K.systematic_checks("tt", 1000.0, unsettled, LSB)[1].ok and not K.systematic_checks("tt", figure, unsettled,
                                                                                             LSB)[1].ok
    assert not any(a.ok for a in K.systematic_checks("tt", figure, [], LSB))


def test_systematic_vs_monte_carlo_at_its_tolerance():
    rng = np.random.default_rng(5)
    draws = list(rng.normal(1e-3, 2e-3, 30))
    mean = sum(draws) / 30
    tol = K.SYSTEMATIC_MC_SIGMAS * sample_sigma(draws) / math.sqrt(30) + K.SYSTEMATIC_MC_FLOOR
    assert K.systematic_vs_monte_carlo("tt", [("n_mid", mean + tol * (1 - 1e-9), draws)]).ok
    assert not K.systematic_vs_monte_carlo("tt", [("n_mid", mean + tol * (1 + 1e-6), draws)]).ok
    assert not K.systematic_vs_monte_carlo("tt", [("n_mid", -mean * 8, draws)]).ok
    assert not K.systematic_vs_monte_carlo("tt", [("n_mid", math.inf, draws)]).ok
    assert not K.systematic_vs_monte_carlo("tt", []).ok


# ------------------------------------------------------------------------------------------------ decision errors
def test_decision_errors_counted_against_prediction():
    vin = 1e-3
    points = [{"j": 0, "f": 0.5, "vos": 0.1e-3, "okb": 1.0}, {"j": 1, "f": 0.6, "vos": 1.5e-3, "okb": 1.0}]
    cycles = [{"j": 0, "sign": s, "ok": 1.0} for s in (1, -1, 1, -1)]
    cycles += [{"j": 1, "sign": s, "ok": 0.0 if s > 0 else 1.0} for s in (1, -1, 1, -1)]  # Vos 1.5 mV > vin
    checks = K.decision_error_check("tt", 2.0, points, cycles, vin)
    assert all(a.ok for a in checks)
    assert not K.decision_error_check("tt", 0.0, points, cycles, vin)[1].ok  # the figure must be the count
    wrong = [dict(c, ok=1.0) for c in cycles]  # the predicted errors did not happen
    assert not K.decision_error_check("tt", 0.0, points, wrong, vin)[0].ok
    assert not any(a.ok for a in K.decision_error_check("tt", 0.0, [], [], vin))


def _job(n=30):
    """One planted offset job: the lines a bench would write (every fixed-input decision n then p; the first draw
    ramped at its bisection offset) and the summary ngspice would print for them."""
    offsets = _draws(n=n)
    rows = []
    for k in range(n):
        row = {"k": float(k)}
        for m in range(4):
            row.update({f"vb{m}": offsets[m][k], f"okb{m}": 1.0, f"nu{m}": 0.0, f"f0{m}": 1.0, f"f1{m}": 0.0,
                        f"f2{m}": 1.0, f"vr{m}": offsets[m][k] if k == 0 else 0.0, f"okr{m}": 1.0 if k == 0 else 0.0})
        rows.append(row)
    fig = K.rebuild_offset_figures(offsets, {m: [True] * n for m in range(4)}, LSB)
    summary = {"sigma_n": fig["cmp.offset_sigma_n"], "sigma_p": fig["cmp.offset_sigma_p"],
               "sigma_diff": fig["cmp.offset_sigma_diff"], "n_invalid": 0.0, "n_samples": float(n)}
    summary.update({f"sigma_{name}": np.std(offsets[m], ddof=1) for m, name in enumerate(C.MEASUREMENTS)})
    return C.OffsetJob("tt", 0, 1, rows, summary, None, ramp_samples=1)


def test_offset_checks_rebuild_from_the_lines_the_bench_wrote():
    res = C.collect_offset(None, [_job()])
    assert all(a.ok for a in K.offset_checks("tt", res, LSB)), [a for a in K.offset_checks("tt", res, LSB) if not a.ok]

    class ReadTwice(C.OffsetResult):  # the offsets read back 2x: the reported figures follow, the bench's lines do not
        def offsets(self, m):
            return 2 * super().offsets(m)

    doubled = ReadTwice(res.corner, res.jobs, res.samples)
    bad = [a.name for a in K.offset_checks("tt", doubled, LSB) if not a.ok]
    assert sorted(bad) == [f"tt: offset figure vs verified draws [{row}]" for row in
                           ("cmp.offset_sigma_diff", "cmp.offset_sigma_n", "cmp.offset_sigma_p")]


def test_offset_checks_need_every_fixed_input_decision():
    job = _job()
    job.samples[7]["f2" + "1"] = 0.0  # draw 7, pFET half at mid-rail: Vos + d decided n
    bad = [a for a in K.offset_checks("tt", C.collect_offset(None, [job]), LSB) if not a.ok]
    assert [a.name for a in bad] == ["tt: offset fixed inputs"] and "p_mid job 0 draw 7" in bad[0].detail
