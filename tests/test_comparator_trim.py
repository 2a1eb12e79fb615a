"""The comparator's trim and input-capacitance benches (slope_pair.benches.comparator_trim).

Quick tests feed every check planted numbers just inside and just past its tolerance (an empty or non-finite input never
passes). The benches run inside every comparator run (see the end of this file).
"""
import math

import numpy as np
import pytest

from slope_pair.benches import comparator_trim as T
from slope_pair.errors import SlopePairError
from slope_pair.spec import Corner, Spec

SPEC = Spec()
CORNER = Corner("tt", "tt", 27.0, 1.80)
LSB = 1.8 / 256
# A near-binary trim like the schematic's nFET half at tt (V): Vos0 and d_0 .. d_5.
D = [188e-6, 317e-6, 689e-6, 1398e-6, 2791e-6, 5648e-6]
VOS0 = -0.178e-3 + 5648e-6 - sum(D[:5])  # so that Vos(32) = -0.178 mV


def _inside(x):
    return x * (1 - 1e-9)


def _past(x):
    return x * (1 + 1e-6)


def model(code, d=D, vos0=VOS0):
    """The signed superposition model written out bit by bit (independent of T.predict)."""
    out = vos0
    for i, w in enumerate(d):
        out -= w if (code >> i) & 1 else -w
    return out


def half_vos(d=D, vos0=VOS0, extra=None):
    vos = {c: model(c, d, vos0) for c in T.TRIM_CODES}
    vos.update(extra or {})
    return vos


def trim_rows(halves, valid=None):
    rows = []
    for name, sel in T.HALVES.items():
        for code in T.TRIM_CODES:
            ok = 1.0 if valid is None else float(valid.get((name, code), True))
            rows.append({"sel": float(sel), "code": float(code), "centre": 0.0, "span": 1e-3, "steps": 9.0,
                         "vos": halves[name][code], "okb": ok, "nu": 0.0})
    return rows


def _summary(halves):
    d = {n: T.weights(v) for n, v in halves.items()}
    return {"step_max_lsb": max(max(T.steps(w)) for w in d.values()) / LSB,
            **{f"range_{n}_{c}": abs(v[c] - v[32]) for n, v in halves.items() for c in (0, 63)},
            "wrong_sign": float(sum(len(T.wrong_signs(v)) for v in halves.values())),
            "negative_steps": float(sum(1 for w in d.values() for s in T.steps(w) if s < 0)), "invalid": 0.0}


def trim_result(halves, valid=None, summary=None):
    rows = trim_rows(halves, valid)
    return T.collect_trim(CORNER, rows, summary if summary is not None else _summary(halves), None, 8)


# ------------------------------------------------------------------------------------------------ trim arithmetic
def test_each_step_is_the_fall_from_its_own_code_to_the_next():
    rough = [D[0] * 1.2, D[1] * 0.9] + D[2:]
    for d in (D, rough):
        assert T.steps(d) == pytest.approx([model(c, d) - model(c + 1, d) for c in range(63)], abs=1e-15)


def test_binary_weights_give_equal_steps_and_a_bit_swap_a_negative_one():
    d0 = 0.2e-3
    binary = [d0 * 2 ** i for i in range(6)]
    assert T.steps(binary) == pytest.approx([2 * d0] * 63, abs=1e-15)
    swapped = [binary[1], binary[0]] + binary[2:]
    assert min(T.steps(swapped)) == pytest.approx(2 * binary[0] - 2 * binary[1])  # 1 -> 2 rises
    assert T.monotonic_check("x", binary).ok and not T.monotonic_check("x", swapped).ok


def test_weights_and_signs_from_the_flipped_codes():
    vos = half_vos()
    assert T.weights(vos) == pytest.approx(D, rel=1e-12)
    assert T.wrong_signs(vos) == [] and T.sign_check("x", vos).ok
    for i in range(6):
        code = 32 ^ (1 << i)
        flipped = {**vos, code: 2 * vos[32] - vos[code]}  # the same weight, the other way
        assert T.wrong_signs(flipped) == [i]
        assert not T.sign_check("x", flipped).ok
        dead = {**vos, code: vos[32]}  # a bit that does nothing
        assert T.wrong_signs(dead) == [i] and not T.sign_check("x", dead).ok


def test_largest_step_by_the_lowest_zero_bit_matches_every_code_by_superposition():
    rng = np.random.default_rng(5)
    for _ in range(20):
        dn = list(np.array(D) * rng.uniform(0.8, 1.25, 6))
        dp = list(np.array(D) * rng.uniform(0.8, 1.25, 6))
        halves = {"n": half_vos(dn), "p": half_vos(dp, vos0=0.3e-3)}
        res = trim_result(halves)
        if not res.usable:
            continue
        rebuilt = T.rebuild_trim_step(halves, LSB)
        assert res.figures()["cmp.trim_step"] == pytest.approx(rebuilt, rel=1e-12)
        worst = max(max(model(c, d) - model(c + 1, d) for c in range(63)) for d in (dn, dp))
        assert rebuilt * LSB == pytest.approx(worst, rel=1e-12)


class _Reported(T.TrimResult):
    """A trim result that reports a planted figure instead of its own."""
    planted = None

    def figures(self):
        return {"cmp.trim_step": self.planted}


def _figure_check(res, planted):
    wrong = _Reported(res.corner, res.halves, res.rows, res.summary, None, 8)
    wrong.planted = planted
    return [c.ok for c in T.trim_checks("tt", wrong) if "trim step figure vs every code" in c.name]


def test_step_figure_check_catches_one_half_only_the_smallest_step_and_a_figure_just_past_exact():
    halves = {"n": half_vos(), "p": half_vos([w * 1.3 for w in D])}
    res = trim_result(halves)
    rebuilt = T.rebuild_trim_step(halves, LSB)
    assert _figure_check(res, res.figures()["cmp.trim_step"]) == [True]
    assert _figure_check(res, rebuilt * (1 - T.EXACT / 2)) == [True]
    n_only = max(T.steps(T.weights(halves["n"]))) / LSB
    smallest = min(min(T.steps(T.weights(h))) for h in halves.values()) / LSB
    for wrong in (n_only, smallest, _past(rebuilt), 2 * rebuilt, rebuilt * LSB):
        assert _figure_check(res, wrong) == [False]


def test_an_invalid_search_or_a_wrong_sign_makes_the_figures_fail():
    halves = {"n": half_vos(), "p": half_vos()}
    res = trim_result(halves, valid={("p", 40): False})
    figure = res.figures()["cmp.trim_step"]
    assert math.isinf(figure) and not SPEC.check("cmp.trim_step", figure).passed
    assert math.isnan(T.trim_range_figure(res, 1.6e-3, 1.6e-3))
    bad = {**halves["n"], 33: 2 * halves["n"][32] - halves["n"][33]}
    summary = _summary({"n": bad, "p": halves["p"]})
    assert summary["wrong_sign"] == 1.0  # as the bench counts it
    res = trim_result({"n": bad, "p": halves["p"]}, summary=summary)
    assert math.isinf(res.figures()["cmp.trim_step"])
    checks = T.trim_checks("tt", res)
    assert [c.ok for c in checks if "bit signs" in c.name] == [False, True]
    assert [c.ok for c in checks if c.name.endswith("[wrong_sign]")] == [True]
    checks = T.trim_checks("tt", trim_result(halves, valid={("n", 63): False}))
    assert [c.ok for c in checks if "searches valid" in c.name] == [False]


# ------------------------------------------------------------------------------------------------ superposition
def _cases(vos, shift=0.0, code=63, valid=True):
    return [(c, vos[c] + (shift if c == code else 0.0), valid) for c in T.CHECK_CODES]


def test_superposition_check_at_and_past_its_tolerance():
    vos = half_vos()
    tol = T.SUPERPOSITION_REL * min(D) + T.SUPERPOSITION_ABS
    assert T.superposition_tolerance(D) == pytest.approx(tol)
    assert T.superposition_check("x", vos[32], D, _cases(vos)).ok
    for code in T.CHECK_CODES:
        for sign in (1, -1):
            assert T.superposition_check("x", vos[32], D, _cases(vos, sign * _inside(tol), code)).ok
            assert not T.superposition_check("x", vos[32], D, _cases(vos, sign * _past(tol), code)).ok
    assert not T.superposition_check("x", vos[32], D, []).ok
    assert not T.superposition_check("x", vos[32], D, _cases(vos, valid=False)).ok
    assert not T.superposition_check("x", vos[32], D, _cases(vos, math.nan)).ok
    assert not T.superposition_check("x", math.nan, D, _cases(vos)).ok
    assert not T.superposition_check("x", vos[32], D[:5], _cases(vos)).ok
    assert not T.superposition_check("x", vos[32], [0.0] + D[1:], _cases(vos)).ok


def test_superposition_check_allows_an_unseen_weight_error_only_when_it_cannot_double_or_halve_the_figure():
    # the extracted pFET half at ss_cold: d_0 = 53 uV is below what superposition resolves, but twice or half of it
    # takes the largest step to 0.72 or 1.14 of itself: no factor of 2 on the figure hides there
    small = [53e-6, 111e-6, 353e-6, 705e-6, 1409e-6, 2803e-6]
    res = T.superposition_check("x", model(32, small), small, _cases(half_vos(small)))
    assert res.ok, res.detail
    # a binary trim of 40 uV steps: every step is 2 d_0, so doubling d_0 doubles the figure, and the predictions move
    # by 80 uV against a tolerance of 110 uV: the check must refuse itself
    binary = [40e-6 * 2 ** i for i in range(6)]
    assert max(T.steps(binary)) == pytest.approx(80e-6)
    res = T.superposition_check("x", model(32, binary), binary, _cases(half_vos(binary)))
    assert not res.ok and "factor 2 on d_0" in res.detail, res.detail
    # the same trim at twice the size: a factor of 2 on d_0 is seen, so the check passes
    big = [w * 4 for w in binary]
    assert T.superposition_check("x", model(32, big), big, _cases(half_vos(big))).ok


@pytest.mark.parametrize("i", range(6))
def test_superposition_check_catches_a_factor_of_two_on_any_weight(i):
    vos = half_vos()
    for factor in (2.0, 0.5):
        wrong = list(D)
        wrong[i] *= factor
        # the measured codes are the truth; a prediction built from a wrong weight must miss one of them
        assert not T.superposition_check("x", vos[32], wrong, _cases(vos)).ok


@pytest.mark.parametrize("i, j", [(4, 5), (3, 4), (0, 4), (2, 5)])
def test_superposition_check_catches_a_swapped_pair_of_weights(i, j):
    # The check codes 63 (bits 0-4 flipped from 32), 31 (all) and 47 (bits 0-3) separate bit 5 from the rest and bit 4
    # from bits 0-3; a swap within bits 0-3 leaves every check code's prediction unchanged (superposition does not see
    # a relabelling), and is the monotonic check's to catch.
    vos = half_vos()
    wrong = list(D)
    wrong[i], wrong[j] = wrong[j], wrong[i]
    assert not T.superposition_check("x", vos[32], wrong, _cases(vos)).ok
    low = list(D)
    low[0], low[1] = low[1], low[0]
    assert T.superposition_check("x", vos[32], low, _cases(vos)).ok and not T.monotonic_check("x", low).ok


def test_predict_is_the_signed_model():
    vos = half_vos()
    for code in range(64):
        assert T.predict(vos[32], D, code) == pytest.approx(model(code), abs=1e-15)


# ------------------------------------------------------------------------------------------------ bench summary
def test_trim_summary_check_allows_six_printed_digits_and_no_more():
    halves = {"n": half_vos(), "p": half_vos([w * 1.1 for w in D], vos0=0.2e-3)}
    summary = _summary(halves)
    printed = {k: float(f"{v:.6g}") for k, v in summary.items()}
    assert all(a.ok for a in T.trim_summary_checks("tt", printed, halves, LSB))
    for key in ("range_n_0", "range_n_63", "range_p_0", "range_p_63"):
        bad = dict(summary, **{key: summary[key] * (1 + T.BENCH_PRINT * 1.01) + T.BENCH_PRINT_ABS})
        assert [a.ok for a in T.trim_summary_checks("tt", bad, halves, LSB) if a.name.endswith(f"[{key}]")] == [False]
    # the step combines printed offsets: its tolerance adds STEP_PRINT_TERMS half-units of the largest offset
    vmax = max(abs(v) for vos in halves.values() for v in vos.values())
    step_tol = T.BENCH_PRINT * summary["step_max_lsb"] + T.STEP_PRINT_TERMS * T.PRINT_HALF_UNIT * vmax / LSB
    assert step_tol < 0.01 * summary["step_max_lsb"]  # still far below the step: a factor of 2 is caught
    for factor, ok in ((0.99, True), (1.01, False)):
        planted = dict(summary, step_max_lsb=summary["step_max_lsb"] + factor * step_tol)
        assert [a.ok for a in T.trim_summary_checks("tt", planted, halves, LSB)
                if a.name.endswith("[step_max_lsb]")] == [ok]
    # offsets printed to six digits (as the bench's lines are): the step rebuilt from them still agrees
    lines = {h: {c: float(f"{v:.6g}") for c, v in vos.items()} for h, vos in halves.items()}
    assert all(a.ok for a in T.trim_summary_checks("tt", summary, lines, LSB))
    for key in ("wrong_sign", "negative_steps"):
        bad = dict(summary, **{key: 1.0})
        assert [a.ok for a in T.trim_summary_checks("tt", bad, halves, LSB) if a.name.endswith(f"[{key}]")] == [False]


def test_monotonicity_is_flagged_apart_from_the_agreements():
    rough = [D[0] * 1.5, D[1] * 1.5] + D[2:]  # like the pFET half at ff_hot: bits 0, 1 heavy, 3 -> 4 rises
    res = trim_result({"n": half_vos(), "p": half_vos(rough)})
    assert all(c.ok for c in T.trim_checks("tt", res))
    assert [c.ok for c in T.trim_flags("tt", res)] == [True, False]
    detail = T.trim_detail(res)
    assert detail["n"]["negative_steps"] == 0 and detail["p"]["negative_steps"] > 0
    assert detail["p"]["step_min"] == pytest.approx(2 * rough[2] - 2 * rough[0] - 2 * rough[1])


def test_every_trim_check_agrees_on_a_consistent_planted_run():
    halves = {"n": half_vos(), "p": half_vos([w * 1.1 for w in D], vos0=0.2e-3)}
    res = trim_result(halves)
    checks = T.trim_checks("tt", res)
    assert not any(c.ok for c in T.trim_checks("tt", trim_result(halves, summary={})) if "summary" in c.name)
    assert checks and all(c.ok for c in checks), [c for c in checks if not c.ok]


def test_collect_trim_needs_every_code_once_in_order():
    halves = {"n": half_vos(), "p": half_vos()}
    rows = trim_rows(halves)
    with pytest.raises(SlopePairError, match="trim bench wrote codes"):
        T.collect_trim(CORNER, rows[:-1], {})
    swapped = rows[:]
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(SlopePairError, match="trim bench wrote codes"):
        T.collect_trim(CORNER, swapped, {})


# ------------------------------------------------------------------------------------------------ trim range
def test_trim_range_figure_is_the_weakest_half_and_direction_in_sigmas():
    dn, dp = list(D), [w * 1.2 for w in D]
    res = trim_result({"n": half_vos(dn), "p": half_vos(dp)})
    sn, sp = 1.6e-3, 1.9e-3
    ranges = {("n", 0): 2 * dn[5], ("n", 63): 2 * sum(dn[:5]), ("p", 0): 2 * dp[5], ("p", 63): 2 * sum(dp[:5])}
    expected = min(r / (sn if h == "n" else sp) for (h, _), r in ranges.items())
    assert T.trim_range_figure(res, sn, sp) == pytest.approx(expected, rel=1e-12)
    assert T.trim_range_figure(res, sn, sp) != pytest.approx(max(r / (sn if h == "n" else sp)
                                                                for (h, _), r in ranges.items()))
    assert T.trim_range_figure(res, math.inf, sp) == 0.0  # a failed offset Monte Carlo fails the row
    for bad in (0.0, -1e-3, math.nan, None, "1e-3"):
        assert math.isnan(T.trim_range_figure(res, bad, sp))
    assert not SPEC.check("cmp.trim_range", T.trim_range_figure(res, 0.0, sp)).passed


# ------------------------------------------------------------------------------------------------ input capacitance
def _ac_row(f, sel, st, cpp, cnn, cross=-1e-15, outp=0.0, outn=0.0, done=0.0, latch=(0.0, 0.0, 1.8, 1.8)):
    """latch: op_p, op_n, on_p, on_n at the operating point (default: the reset levels)."""
    opp, opn, onp, onn = latch
    return {"f": f, "sel": float(sel), "st": float(st), "cpp": cpp, "cnn": cnn, "cpn": cross, "cnp": cross,
            "outp": outp, "outn": outn, "done": done, "opp": opp, "opn": opn, "onp": onp, "onn": onn}


def _latch(sel, st, decides):
    """The latch nodes a valid state has: balanced (st 1) both nodes of each half equal; decided, the nFET half
    resolved its way (on_p low for +), the pFET half reset by done; otherwise the reset levels."""
    if st == 1:
        return (0.74, 0.74, 0.72, 0.72)
    if st >= 2 and decides and sel == 1:
        return (0.0, 0.0, 0.0, 1.8) if st == 2 else (0.0, 0.0, 1.8, 0.0)
    return (0.0, 0.0, 1.8, 1.8)


def cin_result(scale=1.0):
    """A consistent planted run: per (vcm, sel) four AC states, decided + and - unlike each other, a large cross term
    at the balanced point (as the pFET half's at mid-rail, -12 %), the transient and common-mode lines to match."""
    ac, tran, cm = [], [], []
    for f in (0.05, 0.5, 0.95):
        for sel in (1, 0):
            base = 100e-15 + 40e-15 * f + 10e-15 * sel
            c = {0: base, 1: 3 * base - 20e-15 * sel, 2: base * 1.5, 3: base * 1.3}
            cross = -0.12 * c[1]
            # the nFET half cannot decide at the bottom, the pFET half at the top: outputs and done stay low
            decides = not ((sel == 1 and f < 0.1) or (sel == 0 and f > 0.9))
            for st in range(4):
                won = st >= 2 and decides
                ac.append(_ac_row(f, sel, st, c[st], c[st] * 0.99, cross=cross if st == 1 else -1e-15,
                                  outp=1.8 if won and st == 2 else 0.0, outn=1.8 if won and st == 3 else 0.0,
                                  done=1.8 if won else 0.0, latch=_latch(sel, st, decides)))
            for cyc in (1, 2):
                for ph in (0, 1):
                    st = 0 if ph == 0 else 1 + cyc
                    won = ph == 1 and decides
                    cp, cn = c[st] * scale, c[st] * 0.99 * scale
                    tran.append({"f": f, "sel": float(sel), "c": float(cyc), "ph": float(ph), "cp_up": cp,
                                 "cp_dn": cp, "cp": cp, "cn_up": cn, "cn_dn": cn, "cn": cn,
                                 "outp": 1.8 if won and cyc == 1 else 0.0, "outn": 1.8 if won and cyc == 2 else 0.0,
                                 "t_settle": (20e-9 if won else 0.0) if ph == 1 else 1e-9})
            cm.append({"f": f, "sel": float(sel), "ccp": (c[1] + cross) * scale, "ccn": (c[1] * 0.99 + cross) * scale,
                       "outp": 0.0, "outn": 0.0, "latch0": 1e-6, "latch1": -1e-6})
    summary = {"c_ac_max": max(max(r["cpp"], r["cnn"]) for r in ac),
               "c_tran_max": max(max(r["cp"], r["cn"]) for r in tran)}
    return T.CinResult(CORNER, ac, tran, cm, summary)


def _ac(res, f, sel, st):
    return next(r for r in res.ac if r["f"] == f and int(r["sel"]) == sel and int(r["st"]) == st)


def test_every_cin_check_agrees_on_a_consistent_planted_run():
    res = cin_result()
    checks = T.cin_checks("tt", res)
    assert checks and all(c.ok for c in checks), [c for c in checks if not c.ok]
    worst = res.worst()
    assert res.figure() == max(worst[3], worst[4]) and worst[2] == "evaluating"


def test_cin_transient_check_at_and_past_its_tolerance():
    ac = 150e-15
    assert T.cin_tran_vs_ac_check("x", [("a", ac * (1 + _inside(T.CIN_AGREE)), ac)]).ok
    assert T.cin_tran_vs_ac_check("x", [("a", ac * (1 - _inside(T.CIN_AGREE)), ac)]).ok
    assert not T.cin_tran_vs_ac_check("x", [("a", ac * (1 + _past(T.CIN_AGREE)), ac)]).ok
    assert not T.cin_tran_vs_ac_check("x", [("a", ac * (1 - _past(T.CIN_AGREE)), ac)]).ok
    assert not T.cin_tran_vs_ac_check("x", []).ok
    for bad in ((math.nan, ac), (ac, math.nan), (ac, 0.0), (-ac, -ac), (math.inf, ac)):
        assert not T.cin_tran_vs_ac_check("x", [("a", *bad)]).ok


@pytest.mark.parametrize("scale, agrees", [(1 + 0.5 * T.CIN_AGREE, True), (1 + 1.2 * T.CIN_AGREE, False), (2.0, False),
                                           (0.5, False)])
def test_cin_transient_check_on_a_whole_run(scale, agrees):
    checks = {c.name.split(": ", 1)[1]: c.ok for c in T.cin_checks("tt", cin_result(scale))}
    assert checks["cin transient vs AC"] is agrees


def test_cin_pairs_match_each_transient_phase_to_its_ac_state():
    res = cin_result()
    pairs, cm = T.cin_pairs(res)
    assert len(pairs) == 2 * len(res.tran) and len(cm) == len(res.cm)
    assert all(abs(t - a) <= 1e-21 for _, t, a in pairs)
    assert all(abs(t - a) <= 1e-21 for _, t, a in cm)
    # cycle 1's evaluation is the +vdecide state (AC state 2), cycle 2's the -vdecide state (3); planted unlike
    for label, t, a in pairs:
        if "decided +" in label:
            assert "cycle 1" in label
        if "decided -" in label:
            assert "cycle 2" in label


def test_cin_common_mode_check_compares_the_mean_of_both_inputs_with_cpp_plus_cpn():
    res = cin_result()
    _, cm = T.cin_pairs(res)
    for (label, tran, ac), r in zip(cm, res.cm):
        a = next(x for x in res.ac if x["f"] == r["f"] and x["sel"] == r["sel"] and int(x["st"]) == 1)
        assert ac == pytest.approx((a["cpp"] + a["cpn"] + a["cnn"] + a["cnp"]) / 2)
        assert tran == pytest.approx((r["ccp"] + r["ccn"]) / 2)
    assert T.cin_tran_vs_ac_check("x", [("a", 300e-15 * (1 + _inside(T.CIN_CM_AGREE)), 300e-15)],
                                  rel=T.CIN_CM_AGREE).ok
    assert not T.cin_tran_vs_ac_check("x", [("a", 300e-15 * (1 + _past(T.CIN_CM_AGREE)), 300e-15)],
                                      rel=T.CIN_CM_AGREE).ok


def test_cin_figure_is_the_largest_valid_state_and_fails_on_a_wrong_operating_point():
    res = cin_result()
    assert res.figure() == T.cin_figure_rebuilt(res.ac, res.tran, 1.8) == max(max(r["cpp"], r["cnn"]) for r in res.ac)
    # the evaluating (balanced) point with an output high: done resets the pFET half, not the state meant
    res.ac[1]["outp"] = 1.8
    assert not T.ac_state_valid(res.ac[1], 1.8)
    assert math.isinf(res.figure()) and math.isinf(T.cin_figure_rebuilt(res.ac, res.tran, 1.8))
    assert not SPEC.check("cmp.input_capacitance", res.figure()).passed
    checks = {c.name.split(": ", 1)[1]: c.ok for c in T.cin_checks("tt", res)}
    assert not checks["cin operating points are their states"]
    assert math.isnan(T.cin_figure_rebuilt([], [], 1.8))


def test_cin_balanced_point_must_have_its_latch_unresolved():
    # the extracted view's first balanced points: a resolved pFET latch, its output held at 0.05-0.16 V by r_hold
    res = cin_result()
    row = _ac(res, 0.05, 0, 1)
    assert T.ac_state_valid(row, 1.8)
    edge = T.LATCH_BALANCE * 1.8
    for split, valid in ((_inside(edge), True), (_past(edge), False), (1.8, False)):
        row["opp"], row["opn"] = 0.74 + split, 0.74
        assert T.ac_state_valid(row, 1.8) is valid
    # the nFET half is judged by its own latch nodes, not by the pFET half's
    row = _ac(res, 0.5, 1, 1)
    row["opp"], row["opn"] = 1.8, 0.0
    assert T.ac_state_valid(row, 1.8)
    row["onp"], row["onn"] = 1.8, 0.0
    assert not T.ac_state_valid(row, 1.8)


def test_cin_decided_state_must_be_the_one_the_transient_reached():
    res = cin_result()
    for f, sel, st in ((0.05, 0, 2), (0.5, 0, 3), (0.5, 1, 2), (0.95, 1, 3), (0.05, 1, 2), (0.95, 0, 3)):
        row = _ac(res, f, sel, st)
        assert T.ac_state_valid(row, 1.8, T.decided_phase(res.tran, row)), (f, sel, st)
        assert not T.ac_state_valid(row, 1.8), "a decided state without its transient line is not valid"

    def valid_after(f, sel, st, **changed):
        res = cin_result()
        row = _ac(res, f, sel, st)
        row.update(changed)
        return T.ac_state_valid(row, 1.8, T.decided_phase(res.tran, row))

    # the extracted pFET half at tt, 0.05 VDD: its "decided +" operating point was its balanced point, outputs low
    assert not valid_after(0.05, 0, 2, outp=0.0, done=0.0, opp=0.745, opn=0.745)
    # the output latch set both ways, or the wrong way
    assert not valid_after(0.5, 0, 2, outn=1.8)
    assert not valid_after(0.5, 0, 3, outp=1.8, outn=0.0)
    # the pFET half not reset after its decision (done high but its latch nodes up)
    assert not valid_after(0.5, 0, 2, opn=1.8)
    # the nFET half's latch unresolved, or resolved the other way, behind a set output
    assert not valid_after(0.5, 1, 2, onp=0.72, onn=0.72)
    assert not valid_after(0.5, 1, 2, onp=1.8, onn=0.0)
    # where the transient did not decide, an operating point with an output set is not the state
    assert not valid_after(0.05, 1, 2, outp=1.8, done=1.8)
    assert not valid_after(0.95, 0, 3, outn=1.8, done=1.8)
    # and where the transient decided the wrong way there is no state to stand for
    res = cin_result()
    phase = next(t for t in res.tran if t["f"] == 0.5 and int(t["sel"]) == 0 and int(t["c"]) == 1 and int(t["ph"]) == 1)
    phase["outp"], phase["outn"] = 0.0, 1.8
    assert not T.ac_state_valid(_ac(res, 0.5, 0, 2), 1.8, phase)
    checks = {c.name.split(": ", 1)[1]: c.ok for c in T.cin_checks("tt", res)}
    assert not checks["cin operating points are their states"] and math.isinf(res.figure())


def test_cin_steps_must_come_after_the_phase_settled():
    # the pFET half at 0.95 VDD, ff_hot, extracted, decided 181 ns after the clock: steps at 100 ns saw it evaluating
    edge = T.CIN["t_first"] - T.CIN["t_before"]
    for t_settle, agrees in ((_inside(edge), True), (edge, False), (181e-9 + edge, False)):
        res = cin_result()
        phase = next(t for t in res.tran if t["f"] == 0.5 and int(t["sel"]) == 0 and int(t["c"]) == 2
                     and int(t["ph"]) == 1)
        phase["t_settle"] = t_settle
        pairs, _ = T.cin_pairs(res)
        assert T.cin_tran_vs_ac_check("x", pairs).ok is agrees
        if not agrees:
            assert "done settled" in T.cin_tran_vs_ac_check("x", pairs).detail


def test_cin_step_times_fit_in_a_phase():
    # four steps a phase, each window opening after the last one's step and closing before the clock's next edge
    from slope_pair.benches.comparator import CLOCK

    c = T.CIN
    assert 0 < c["t_before"] < c["t_first"] and c["t_after"] < c["t_gap"]
    assert c["t_first"] + 3 * c["t_gap"] + c["t_after"] < min(CLOCK["t_reset"], CLOCK["t_eval"])
    assert c["t_cm_max_step"] < min(c["t_cm_after_n"], c["t_cm_after_p"])


class _CinReported(T.CinResult):
    planted = None

    def figure(self):
        return self.planted


def test_cin_figure_check_catches_a_figure_off_the_ac_lines():
    res = cin_result()
    rebuilt = T.cin_figure_rebuilt(res.ac, res.tran, 1.8)

    def figure_check(planted):
        wrong = _CinReported(res.corner, res.ac, res.tran, res.cm, res.summary)
        wrong.planted = planted
        return [c.ok for c in T.cin_checks("tt", wrong) if c.name.endswith("cin figure vs AC lines")]

    assert figure_check(res.figure()) == [True] and figure_check(rebuilt * (1 - T.EXACT / 2)) == [True]
    second = sorted({max(r["cpp"], r["cnn"]) for r in res.ac})[-2]  # the worst state but one
    transient = max(max(r["cp"], r["cn"]) for r in res.tran)  # the worst the transient covers
    for wrong in (_past(rebuilt), second, transient, 2 * rebuilt):
        assert figure_check(wrong) == [False]


def test_cin_summary_checks_at_six_printed_digits():
    res = cin_result()
    res.summary = {k: float(f"{v:.6g}") for k, v in res.summary.items()}
    assert all(c.ok for c in T.cin_checks("tt", res) if "summary" in c.name)
    res.summary["c_tran_max"] *= 1 + 1.01 * T.BENCH_PRINT
    assert [c.ok for c in T.cin_checks("tt", res) if "summary vs transient" in c.name] == [False]


def test_tolerances_are_the_measured_ones():
    # Each tolerance is set from what the CI corners showed (module notes); a change must be deliberate and argued.
    assert (T.SUPERPOSITION_REL, T.SUPERPOSITION_ABS) == (0.75, 50e-6)
    assert (T.CIN_AGREE, T.CIN_CM_AGREE) == (0.08, 0.05)
    assert (T.EXACT, T.BENCH_PRINT) == (1e-9, 2e-5)


# ------------------------------------------------------------------------------------------------ conditions
def test_conditions_come_from_the_spec_rows():
    assert T.trim_conditions(SPEC) == 0.5
    assert T.cin_conditions(SPEC) == [0.05, 0.5, 0.95]


def test_conditions_reject_a_trim_of_another_width_or_split_common_modes(tmp_path):
    import yaml

    for row_id, key, value in (("cmp.trim_step", "trim_bits", 5), ("cmp.trim_range", "vcm_fraction", 0.45)):
        edited = yaml.safe_load(SPEC.path.read_text())
        next(r for r in edited["rows"] if r["id"] == row_id)["conditions"][key] = value
        path = tmp_path / f"{row_id}.yaml"
        path.write_text(yaml.safe_dump(edited))
        with pytest.raises(SlopePairError, match="the trim bench measures 6 bits"):
            T.trim_conditions(Spec(path))

# The benches themselves run in every comparator run (measure_comparator: both views, CI corners); their figures and
# every second method are checked by tests/test_comparator_benches.py (MEASURED, SECOND_METHODS).
