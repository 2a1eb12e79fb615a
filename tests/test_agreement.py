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


def _residuals(seed=4, n=30):
    """Calibrated residuals of each half: uniform over (0, step], steps differing."""
    rng = np.random.default_rng(seed)
    return {"n": list(rng.uniform(0.0, 0.3e-3, n)), "p": list(rng.uniform(0.0, 0.45e-3, n))}


def _all_valid(draws):
    return {key: [True] * len(v) for key, v in draws.items()}


def _offset_args(n=30):
    """(offsets, valid, residuals, calibrated): the draws rebuild_offset_figures takes."""
    offsets, residuals = _draws(n=n), _residuals(n=n)
    return offsets, _all_valid(offsets), residuals, _all_valid(residuals)


def test_offset_figures_rebuilt_take_the_worse_common_mode_and_the_residual_difference():
    offsets, valid, residuals, calibrated = _offset_args()
    fig = K.rebuild_offset_figures(offsets, valid, residuals, calibrated, LSB)
    assert fig["cmp.offset_sigma_n"] == max(np.std(offsets[0], ddof=1), np.std(offsets[2], ddof=1))
    assert fig["cmp.offset_sigma_p"] == pytest.approx(max(np.std(offsets[1], ddof=1), np.std(offsets[3], ddof=1)))
    assert fig["cmp.offset_sigma_diff"] == pytest.approx(
        np.std(np.subtract(residuals["n"], residuals["p"]), ddof=1) / LSB)
    untrimmed = np.std(np.subtract(offsets[0], offsets[1]), ddof=1) / LSB  # not the row any more
    assert fig["cmp.offset_sigma_diff"] != pytest.approx(untrimmed)
    valid[2][5] = False
    assert math.isinf(K.rebuild_offset_figures(offsets, valid, residuals, calibrated, LSB)["cmp.offset_sigma_n"])
    calibrated["p"][3] = False  # one half's calibration of one draw not valid: the row is inf
    assert math.isinf(K.rebuild_offset_figures(offsets, valid, residuals, calibrated, LSB)["cmp.offset_sigma_diff"])
    short = {"n": residuals["n"], "p": residuals["p"][:-1]}  # the halves not paired draw by draw
    assert math.isinf(K.rebuild_offset_figures(offsets, valid, short, _all_valid(short), LSB)["cmp.offset_sigma_diff"])


@pytest.mark.parametrize("row", ["cmp.offset_sigma_n", "cmp.offset_sigma_p", "cmp.offset_sigma_diff"])
def test_offset_figure_check_catches_a_figure_just_past_exact(row):
    args = _offset_args()
    good = K.rebuild_offset_figures(*args, LSB)
    assert all(a.ok for a in K.offset_figure_checks("tt", good, *args, LSB))
    bad = dict(good, **{row: _past(good[row])})
    assert [a.ok for a in K.offset_figure_checks("tt", bad, *args, LSB) if row in a.name] == [False]


def _result_rows(offsets, residuals, n=30):
    """OffsetResult rows (OFFSET_COLUMNS) holding the planted offsets and residuals, every check as it should be."""
    rows = []
    for k in range(n):
        row = {"k": float(k)}
        for m in range(4):
            row.update({f"vb{m}": offsets[m][k], f"okb{m}": 1.0, f"nu{m}": 0.0, f"f0{m}": 1.0, f"f1{m}": 0.0,
                        f"f2{m}": 1.0, f"vr{m}": offsets[m][k] if k == 0 else 0.0, f"okr{m}": 1.0 if k == 0 else 0.0})
        for h in ("n", "p"):
            row.update({f"code_{h}": float(20 + k), f"ndec_{h}": 13.0, f"nuc_{h}": 0.0, f"vres_{h}": residuals[h][k],
                        f"okres_{h}": 1.0, f"nures_{h}": 0.0, f"dc_{h}": 0.0, f"dc1_{h}": 1.0, f"rf0_{h}": 1.0,
                        f"rf1_{h}": 0.0, f"rf2_{h}": 1.0})
        row.update({"fpn": 1e-3 * (k + 1), "fpp": -2e-3 * (k + 1)})
        rows.append(row)
    return rows


def test_offset_figure_check_catches_min_for_max_and_a_factor_of_two():
    offsets, valid, residuals, calibrated = _offset_args()
    rows = _result_rows(offsets, residuals)
    result = C.OffsetResult(None, [], np.array([[r[c] for c in C.OFFSET_COLUMNS] for r in rows], dtype=float))
    reported = result.figures(LSB)  # the recorded figures, through the project's own aggregation
    assert all(a.ok for a in K.offset_figure_checks("tt", reported, offsets, valid, residuals, calibrated, LSB))
    s = {m: np.std(offsets[m], ddof=1) for m in range(4)}
    assert s[0] != s[2] and s[1] != s[3]
    min_for_max = dict(reported, **{"cmp.offset_sigma_n": min(s[0], s[2]), "cmp.offset_sigma_p": min(s[1], s[3])})
    assert sum(not a.ok for a in K.offset_figure_checks("tt", min_for_max, offsets, valid, residuals, calibrated,
                                                         LSB)) == 2
    double = {row: 2 * v for row, v in reported.items()}
    assert not any(a.ok for a in K.offset_figure_checks("tt", double, offsets, valid, residuals, calibrated, LSB))
    untrimmed = dict(reported, **{"cmp.offset_sigma_diff": result.sigma_diff_untrimmed_lsb(LSB)})  # the old row
    assert [a.ok for a in K.offset_figure_checks("tt", untrimmed, offsets, valid, residuals, calibrated, LSB)
            if "sigma_diff" in a.name] == [False]


def _summary(offsets, residuals):
    """The summary ngspice writes for these draws, unrounded."""
    args = (offsets, _all_valid(offsets), residuals, _all_valid(residuals))
    fig = K.rebuild_offset_figures(*args, LSB)
    summary = {"sigma_n": fig["cmp.offset_sigma_n"], "sigma_p": fig["cmp.offset_sigma_p"],
               "sigma_diff": fig["cmp.offset_sigma_diff"],
               "sigma_diff_untrimmed": np.std(np.subtract(offsets[0], offsets[1]), ddof=1) / LSB,
               "sigma_res_n": np.std(residuals["n"], ddof=1), "sigma_res_p": np.std(residuals["p"], ddof=1)}
    summary.update({f"sigma_{name}": np.std(offsets[m], ddof=1) for m, name in enumerate(C.MEASUREMENTS)})
    return summary


def test_bench_summary_check_allows_six_printed_digits_and_no_more():
    args = _offset_args(n=5)
    summary = _summary(args[0], args[2])
    printed = {k: float(f"{v:.6g}") for k, v in summary.items()}
    assert all(a.ok for a in K.bench_summary_checks("tt", printed, *args, LSB))
    assert len(K.bench_summary_checks("tt", printed, *args, LSB)) == len(summary)
    for key in summary:
        bad = dict(summary, **{key: summary[key] * (1 + K.BENCH_PRINT * 1.01)})
        assert [a.ok for a in K.bench_summary_checks("tt", bad, *args, LSB) if a.name.endswith(f"[{key}]")] == [False]


# ------------------------------------------------------------------------------------------------ calibration
def test_code_decision_check_needs_n_at_c_and_p_at_c_plus_one():
    good = [("n d0", 34, 0.0, 1.0), ("p d0", 36, 0.0, 1.0)]
    assert K.code_decision_check("x", good, 63).ok
    assert K.code_decision_check("x", good + [("n d1", 0, -1.0, 1.0), ("p d1", 63, 0.0, -1.0)], 63).ok  # the ends
    assert not K.code_decision_check("x", [], 63).ok
    for bad in [(34, 1.0, 1.0), (34, 0.0, 0.0), (34, 0.5, 1.0), (34, 0.0, 0.5),  # a wrong or undecided decision
                (34, -1.0, 1.0), (34, 0.0, -1.0),  # a decision missing inside the range
                (0, 0.0, 1.0), (63, 0.0, 1.0),  # a decision run where the code has no such side
                (64, 0.0, -1.0), (-1, -1.0, 1.0), (0, 1.0, 1.0)]:  # a code out of range; code 0 deciding p at c
        assert not K.code_decision_check("x", good + [("n d2", *bad)], 63).ok, bad


def test_residual_sign_check_at_its_floor():
    floor = K.RESIDUAL_FLOOR
    assert floor == -C.OFFSET["check_delta"]

    def case(vres, ok=True, code=17, untrimmed=-3e-3, half="p"):
        return ("d", ok, vres, code, untrimmed, half)

    assert K.residual_sign_check("x", [case(0.2e-3), case(floor * (1 - 1e-9))]).ok
    assert not K.residual_sign_check("x", [case(0.2e-3), case(floor * (1 + 1e-6))]).ok
    assert not K.residual_sign_check("x", [case(0.2e-3, ok=False)]).ok  # an invalid search
    assert not K.residual_sign_check("x", [case(-0.3e-3)]).ok  # the search went the wrong way
    assert not K.residual_sign_check("x", []).ok


def test_residual_sign_check_lets_a_draw_beyond_the_trim_end_at_code_0_only_when_the_trim_ran_out():
    ranges = {"n": 6e-3, "p": 5e-3}
    reach = K.RAN_OUT_FRACTION * ranges["p"]
    ran_out = ("p draw", True, -0.3e-3, 0, -0.3e-3 - reach * (1 + 1e-6), "p")
    assert K.residual_sign_check("x", [ran_out], ranges).ok
    assert not K.residual_sign_check("x", [ran_out]).ok  # without the trim's range no negative residual passes
    short = ("p draw", True, -0.3e-3, 0, -0.3e-3 - reach * (1 - 1e-6), "p")  # raised by less than the trim's reach
    assert not K.residual_sign_check("x", [short], ranges).ok
    stuck = ("p draw", True, -2.0e-3, 0, -2.0e-3, "p")  # bit 5 stuck: code 0 moved nothing
    assert not K.residual_sign_check("x", [stuck], ranges).ok
    elsewhere = ("p draw", True, -0.3e-3, 1, -0.3e-3 - 2 * reach, "p")  # only code 0 is never tried by the search
    assert not K.residual_sign_check("x", [elsewhere], ranges).ok
    other_half = ("n draw", True, -0.3e-3, 0, -0.3e-3 - reach * 1.01, "n")  # judged against its own half's range
    assert not K.residual_sign_check("x", [other_half], ranges).ok
    assert not K.residual_sign_check("x", [("p draw", False, -0.3e-3, 0, -9e-3, "p")], ranges).ok  # invalid search


def test_fingerprint_check_at_its_tolerance():
    a = 1.234e-3
    assert K.fingerprint_check("x", [("d0", a, a * (1 + K.FINGERPRINT_AGREE * (1 - 1e-6)))]).ok
    assert not K.fingerprint_check("x", [("d0", a, a * (1 + K.FINGERPRINT_AGREE * (1 + 1e-3)))]).ok
    assert not K.fingerprint_check("x", [("d0", a, -a)]).ok
    assert not K.fingerprint_check("x", [("d0", 0.0, 0.0)]).ok  # no mismatch drawn: nothing shown
    assert not K.fingerprint_check("x", []).ok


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


def test_energy_p_checks_at_and_past_each_tolerance():
    bench = [("vcm 0.050", [9.1e-13, 9.3e-13, 9.0e-13, 9.2e-13]), ("vcm 0.250", [6.1e-13, 6.0e-13, 6.2e-13, 6.1e-13])]
    wave = [(label, [v * 1.001 for v in cycles]) for label, cycles in bench]
    worst = 9.3e-13
    assert all(a.ok for a in K.energy_p_checks("tt", worst, bench, wave))
    assert not K.energy_p_checks("tt", 6.2e-13, bench, wave)[1].ok  # the best point's worst taken for the worst
    assert not K.energy_p_checks("tt", 9.0e-13, bench, wave)[1].ok  # the best cycle taken for the worst
    assert K.energy_p_checks("tt", worst * (1 + K.BENCH_PRINT * (1 - 1e-6)), bench, wave)[1].ok
    assert not K.energy_p_checks("tt", worst * (1 + K.BENCH_PRINT * (1 + 1e-3)), bench, wave)[1].ok
    off = [bench[0], (bench[1][0], [bench[1][1][0] * (1 + K.ENERGY_WINDOW_AGREE * 1.001)] + bench[1][1][1:])]
    checks = K.energy_p_checks("tt", worst, bench, off)
    assert not checks[0].ok and "vcm 0.250 cycle 1" in checks[0].detail
    far = [(label, [v / (1 - K.ENERGY_WINDOW_AGREE) * (1 + 1e-6) for v in cycles]) for label, cycles in bench]
    assert not K.energy_p_checks("tt", worst, bench, far)[2].ok
    assert not any(a.ok for a in K.energy_p_checks("tt", worst, [], []))
    assert not K.energy_p_checks("tt", worst, bench, wave[:1])[0].ok  # a point without its waveform


def test_pfet_half_points_are_those_below_mid_rail_in_the_rows_range():
    cond = {"energy_p_min": 0.05, "energy_p_max": 0.5}
    points = [{"f": round(0.05 * (j + 1), 6)} for j in range(19)]
    assert [p["f"] for p in C.pfet_half_points(points, cond)] == [round(0.05 * (j + 1), 6) for j in range(9)]
    assert [p["f"] for p in C.pfet_half_points(points, dict(cond, energy_p_min=0.2))][0] == 0.2


def test_drift_job_codes_are_checked():
    from slope_pair.errors import SlopePairError
    from slope_pair.spec import Spec

    spec = Spec()
    corner = spec.corners["ss_cold"]
    values = C.offset_values(corner, spec, 3, 5, 0, C.SCHEMATIC_PROBES, codes=([1, 2, 63], [0, 32, 40]))
    assert (values["mode"], values["codes_n"], values["codes_p"]) == ("1", "1 2 63", "0 32 40")
    assert C.offset_values(corner, spec, 3, 5, 0, C.SCHEMATIC_PROBES)["mode"] == "0"
    for bad in (([1, 2], [0, 32, 40]), ([1, 2, 64], [0, 32, 40]), ([1, 2, -1], [0, 1, 2]), ([1.5, 2, 3], [0, 1, 2])):
        with pytest.raises(SlopePairError, match="drift job needs 3 codes"):
            C.offset_values(corner, spec, 3, 5, 0, C.SCHEMATIC_PROBES, codes=bad)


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
    ramped at its bisection offset; every calibration as it should be) and the summary ngspice would print."""
    offsets, residuals = _draws(n=n), _residuals(n=n)
    rows = _result_rows(offsets, residuals, n)
    summary = dict(_summary(offsets, residuals), n_invalid=0.0, n_samples=float(n), n_invalid_cal=0.0)
    return C.OffsetJob("tt", 0, 1, rows, summary, None, ramp_samples=1)


def test_offset_checks_rebuild_from_the_lines_the_bench_wrote():
    res = C.collect_offset(None, [_job()])
    assert all(a.ok for a in K.offset_checks("tt", res, LSB)), [a for a in K.offset_checks("tt", res, LSB) if not a.ok]

    class ReadTwice(C.OffsetResult):  # the offsets read back 2x: the reported figures follow, the bench's lines do not
        def offsets(self, m):
            return 2 * super().offsets(m)

        def residuals(self, half):
            return 2 * super().residuals(half)

    doubled = ReadTwice(res.corner, res.jobs, res.samples)
    bad = [a.name for a in K.offset_checks("tt", doubled, LSB) if not a.ok]
    assert sorted(bad) == [f"tt: offset figure vs verified draws [{row}]" for row in
                           ("cmp.offset_sigma_diff", "cmp.offset_sigma_n", "cmp.offset_sigma_p")]

    class Untrimmed(C.OffsetResult):  # the untrimmed difference reported as the row
        def sigma_diff_lsb(self, lsb):
            return self.sigma_diff_untrimmed_lsb(lsb)

    bad = [a.name for a in K.offset_checks("tt", Untrimmed(res.corner, res.jobs, res.samples), LSB) if not a.ok]
    assert bad == ["tt: offset figure vs verified draws [cmp.offset_sigma_diff]"]


def test_offset_checks_need_every_fixed_input_decision():
    job = _job()
    job.samples[7]["f2" + "1"] = 0.0  # draw 7, pFET half at mid-rail: Vos + d decided n
    bad = [a for a in K.offset_checks("tt", C.collect_offset(None, [job]), LSB) if not a.ok]
    assert [a.name for a in bad] == ["tt: offset fixed inputs"] and "p_mid job 0 draw 7" in bad[0].detail


@pytest.mark.parametrize("column, value, check", [
    ("rf1_p", 1.0, "calibration residual fixed inputs"),  # the residual - d decided p
    ("dc_n", 1.0, "calibration code decisions"),  # c decided p with its inputs at -d
    ("dc1_p", 0.0, "calibration code decisions"),  # c + 1 decided n with +d
    ("vres_n", -0.2e-3, "calibration residual sign"),  # a residual below the floor
])
def test_offset_checks_catch_each_calibration_fault(column, value, check):
    job = _job()
    job.samples[4][column] = value
    bad = [a for a in K.offset_checks("tt", C.collect_offset(None, [job]), LSB) if not a.ok]
    names = {a.name for a in bad}
    assert f"tt: {check}" in names and "draw 4" in next(a.detail for a in bad if a.name == f"tt: {check}")
    # a moved residual also moves the rebuilt row and the job's summary; nothing else may fail
    allowed = {f"tt: {check}", "tt: offset figure vs verified draws [cmp.offset_sigma_diff]",
               "tt: offset bench summary vs draws [job 0] [sigma_diff]", "tt: offset bench summary vs draws [job 0] "
               "[sigma_res_n]"}
    assert names <= allowed, names


def test_an_undecided_calibration_vote_is_counted_not_voided_and_a_failed_search_is():
    job = _job()
    job.samples[2]["nuc_p"] = 1.0  # one vote metastable (neither output): taken as not outp, the draw still counts
    res = C.collect_offset(None, [job])
    assert math.isfinite(res.figures(LSB)["cmp.offset_sigma_diff"])
    assert all(a.ok for a in K.offset_checks("tt", res, LSB))
    assert C.calibration_summary(res, LSB)["undecided_votes_p"] == 1
    job.samples[2]["okres_p"] = 0.0  # the residual search hit its span's edge: the row is inf, the sign check fails
    res = C.collect_offset(None, [job])
    assert math.isinf(res.figures(LSB)["cmp.offset_sigma_diff"])
    bad = {a.name for a in K.offset_checks("tt", res, LSB) if not a.ok}
    assert {"tt: calibration residual sign", "tt: calibration residual fixed inputs"} <= bad


# ------------------------------------------------------------------------------------------------ drift
def _drift(n=30, shift=0.0):
    """A reference (calibration corner) result and a drift result drawn from the same rows, residuals widened."""
    ref = C.collect_offset(None, [_job(n)])
    rows = [dict(r) for r in ref.jobs[0].samples]
    for k, r in enumerate(rows):
        r["vres_n"] = 3 * r["vres_n"] - 0.4e-3 + shift
        r["vres_p"] = 2 * r["vres_p"] - 0.2e-3
    job = C.OffsetJob("ss_cold", 0, ref.jobs[0].seed, rows, {}, None)
    dr = C.DriftResult(None, [job], np.array([[r[c] for c in C.OFFSET_COLUMNS] for r in rows], dtype=float),
                       "tt", ref)
    return dr, rows


def test_drift_checks_pass_on_the_same_draws_and_catch_each_fault():
    dr, rows = _drift()
    assert all(a.ok for a in K.drift_checks("ss_cold", dr, LSB)), [a for a in K.drift_checks("ss_cold", dr, LSB)
                                                                   if not a.ok]
    fig = dr.figures_drift(LSB)
    assert fig["sigma_diff_lsb"] == pytest.approx(np.std([r["vres_n"] - r["vres_p"] for r in rows], ddof=1) / LSB)
    assert fig["sigma_diff"] == pytest.approx(fig["sigma_diff_lsb"] * LSB)
    for column, value, check in [("fpn", 1.1e-3, "drift same mismatch as tt"),  # another draw
                                 ("rf2_n", 0.0, "drift residual fixed inputs"),
                                 ("code_p", 5.0, "drift codes held")]:
        bad_rows = [dict(r) for r in rows]
        bad_rows[3][column] = value
        job = C.OffsetJob("ss_cold", 0, 1, bad_rows, {}, None)
        bad = C.DriftResult(None, [job], np.array([[r[c] for c in C.OFFSET_COLUMNS] for r in bad_rows], dtype=float),
                            "tt", dr.reference)
        names = [a.name for a in K.drift_checks("ss_cold", bad, LSB) if not a.ok]
        assert names == [f"ss_cold: {check}"], (column, names)

    class Doubled(C.DriftResult):
        def residuals(self, half):
            return 2 * super().residuals(half)

    doubled = Doubled(dr.corner, dr.jobs, dr.samples, "tt", dr.reference)
    assert [a.name for a in K.drift_checks("ss_cold", doubled, LSB) if not a.ok] == \
        ["ss_cold: drift figure vs verified residuals"]


def test_drift_plans_reuse_the_reference_jobs_seeds_and_codes():
    jobs = [_job(4), _job(3)]
    jobs[1].seed = 77
    jobs[1].samples[2]["code_p"] = 41.0
    ref = C.collect_offset(C.Corner("tt", "tt", 27.0, 1.8), jobs)
    corner = C.Corner("ss_cold", "ss", -40.0, 1.62)
    plans = C.drift_plans("schematic", ref, [corner])
    assert [(c.name, n, seed) for c, n, seed, _, _ in plans] == [("ss_cold", 4, 1), ("ss_cold", 3, 77)]
    for (_, _, _, codes, folder), job in zip(plans, ref.jobs):
        assert codes == tuple([int(r[f"code_{h}"]) for r in job.samples] for h in ("n", "p"))
        assert folder == f"schematic/drift/ss_cold_from_tt_job{job.job}"
    assert plans[1][3][1][2] == 41


# ------------------------------------------------------------------------------------------------ extraction ratio
def test_extraction_ratio_is_the_largest_of_the_three_and_needs_every_schematic_figure():
    rows = C.EXTRACTION_RATIO_ROWS
    schematic = {rows[0]: 30e-9, rows[1]: 0.5e-12, rows[2]: 0.8e-12}
    extracted = {rows[0]: 36e-9, rows[1]: 0.7e-12, rows[2]: 0.9e-12}
    assert C.extraction_ratio(extracted, schematic) == pytest.approx(1.4)  # the energy's, not the time's 1.2
    assert C.extraction_ratio(dict(extracted, **{rows[2]: 1.6e-12}), schematic) == pytest.approx(2.0)
    for row in rows:  # a schematic figure missing: not measured
        assert C.extraction_ratio(extracted, {r: v for r, v in schematic.items() if r != row}) is None
    assert C.extraction_ratio(extracted, dict(schematic, **{rows[1]: None})) is None
    for bad in (math.nan, math.inf, 0.0, -1e-12, "x"):  # a figure that is no positive number can never pass
        assert C.extraction_ratio(dict(extracted, **{rows[1]: bad}), schematic) == math.inf
        assert C.extraction_ratio(extracted, dict(schematic, **{rows[1]: bad})) == math.inf
    assert C.extraction_ratio(extracted, {**schematic, "cmp.other": 1.0}) == pytest.approx(1.4)
