"""Every worst, least or greatest value that a gate judges or a datasheet reports on the comparator's, the DAC's and
the converter's benches, fed unequal values in both orders (no simulator): a min taken for a max (or the reverse),
the first or last value for the worst, or one half's value for the other's fails here. The DAC's own figures
(Draw.figures, mc_figures, nominal_figures, the droop check) are in tests/test_dac_figures.py."""
import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from slope_pair.benches import comparator as C
from slope_pair.benches import comparator_checks as K
from slope_pair.benches import comparator_trim as T
from slope_pair.benches import comparator_window as W
from slope_pair.benches import dac as D
from slope_pair.benches import sar as S
from slope_pair.spec import Spec

from dac_edges import ideal_edges

SPEC = Spec()
TT = SPEC.corners["tt"]
VDD = TT.vdd
LSB = VDD / 256


def _ok(checks, name=None):
    checks = [c for c in (checks if isinstance(checks, list) else [checks]) if name is None or name in c.name]
    assert checks, name
    return all(c.ok for c in checks)


def orders(values):
    """Every order of a short list of unequal values."""
    assert len(set(values)) == len(values)
    return [list(p) for p in itertools.permutations(values)]


# ------------------------------------------------------------------------------------------------ comparator: offset
def _offset_result(spreads, ndec=(12, 13, 12, 14)):
    """An OffsetResult of four draws whose untrimmed offsets of measurement m are spreads[m] x (-1.5, -0.5, 0.5, 1.5)
    (sample sigma spreads[m] x 1.291) and whose calibrations took ndec decisions."""
    rows = []
    for k, x in enumerate((-1.5, -0.5, 0.5, 1.5)):
        row = {c: 0.0 for c in C.OFFSET_COLUMNS}
        row.update({"k": k, **{f"vb{m}": s * x for m, s in enumerate(spreads)}, **{f"okb{m}": 1.0 for m in range(4)}})
        for h, sign in (("n", 1), ("p", -1)):
            row.update({f"vres_{h}": 1e-4 * (k + 1) * sign, f"okres_{h}": 1.0, f"code_{h}": 30 + k,
                        f"ndec_{h}": ndec[k] + (h == "p"), f"nuc_{h}": 0.0})
        rows.append(row)
    return C.OffsetResult(TT, [], np.array([[r[c] for c in C.OFFSET_COLUMNS] for r in rows]))


@pytest.mark.parametrize("spreads", orders([1.0e-3, 2.0e-3, 1.5e-3, 2.5e-3]))
def test_offset_sigma_of_each_half_is_its_worse_common_mode(spreads):
    figures = _offset_result(spreads).figures(LSB)
    unit = np.std([-1.5, -0.5, 0.5, 1.5], ddof=1)
    assert figures["cmp.offset_sigma_n"] == pytest.approx(max(spreads[0], spreads[2]) * unit, rel=1e-12)
    assert figures["cmp.offset_sigma_p"] == pytest.approx(max(spreads[1], spreads[3]) * unit, rel=1e-12)


@pytest.mark.parametrize("ndec", orders([11, 14, 12, 13]))
def test_calibration_summary_reports_the_fewest_and_most_decisions(ndec):
    cal = C.calibration_summary(_offset_result([1e-3] * 4, ndec), LSB)
    assert cal["decisions_n"] == {"mean": 12.5, "min": 11, "max": 14}
    assert cal["decisions_p"] == {"mean": 13.5, "min": 12, "max": 15}


@pytest.mark.parametrize("spreads", orders([1.0e-3, 2.0e-3, 1.5e-3, 2.5e-3]))
def test_rebuilt_offset_figures_take_the_worse_common_mode(spreads):
    values = {m: [s * x for x in (-1.5, -0.5, 0.5, 1.5)] for m, s in enumerate(spreads)}
    valid = {m: [True] * 4 for m in range(4)}
    res = {"n": [1e-4, 2e-4, 3e-4], "p": [3e-4, 1e-4, 2e-4]}
    rebuilt = K.rebuild_offset_figures(values, valid, res, {h: [True] * 3 for h in res}, LSB)
    unit = np.std([-1.5, -0.5, 0.5, 1.5], ddof=1)
    assert rebuilt["cmp.offset_sigma_n"] == pytest.approx(max(spreads[0], spreads[2]) * unit, rel=1e-12)
    assert rebuilt["cmp.offset_sigma_p"] == pytest.approx(max(spreads[1], spreads[3]) * unit, rel=1e-12)


# ------------------------------------------------------------------------------------------------ comparator: static
@pytest.mark.parametrize("currents", orders([1.2e-12, 3.4e-12]))
def test_static_figure_is_the_larger_sel_and_its_check_the_larger_transient(currents):
    rows = [{"sel": float(s), "i_op": i, "i_op_check": i, "i_tran": i} for s, i in enumerate(currents)]
    figure = C.StaticResult(TT, rows, None).figure()
    assert figure == 3.4e-12
    limit = SPEC.rows["cmp.static_current"].max
    assert _ok(K.static_checks("tt", rows, figure, limit), "worst transient")
    assert not _ok(K.static_checks("tt", rows, 1.2e-12, limit), "worst transient")


# ------------------------------------------------------------------------------------------------ comparator: decisions
@pytest.mark.parametrize("found", orders([80e-9, 130e-9, 95e-9, 110e-9]))
def test_decision_time_check_holds_the_figure_to_the_slowest_cycle(found):
    assert _ok(K.decision_time_checks("tt", 130e-9, list(found), list(found)))
    assert not _ok(K.decision_time_checks("tt", 80e-9, list(found), list(found)), "worst")
    assert not _ok(K.decision_time_checks("tt", found[-1] if found[-1] != 130e-9 else found[0], list(found),
                                          list(found)), "worst")


@pytest.mark.parametrize("cycles", orders([1.00e-13, 1.08e-13, 1.03e-13, 1.05e-13]))
def test_energy_checks_hold_the_figure_to_the_worst_cycle(cycles):
    worst = 1.08e-13
    assert _ok(K.energy_checks("tt", worst, cycles, cycles, cycles))
    for other in (1.00e-13, 1.03e-13, 1.05e-13):
        assert not _ok(K.energy_checks("tt", other, cycles, cycles, cycles), "worst bench cycle")


@pytest.mark.parametrize("points", orders([(1.0e-13, 1.02e-13), (1.07e-13, 1.01e-13), (0.98e-13, 1.04e-13)]))
def test_energy_p_checks_hold_the_figure_to_the_worst_cycle_of_any_point(points):
    bench = [(f"vcm {i}", [a, b]) for i, (a, b) in enumerate(points)]
    assert _ok(K.energy_p_checks("tt", 1.07e-13, bench, bench))
    assert not _ok(K.energy_p_checks("tt", 1.04e-13, bench, bench), "worst bench cycle")
    assert not _ok(K.energy_p_checks("tt", 0.98e-13, bench, bench), "worst bench cycle")


@pytest.mark.parametrize("offsets", orders([-12e-6, 30e-6, -45e-6]))
def test_systematic_offset_is_the_largest_magnitude_on_the_grid(offsets):
    points = [{"f": 0.1 * (i + 1), "vos": v, "okb": 1.0, "f0": 1.0, "f1": 0.0, "f2": 1.0} for i, v in enumerate(offsets)]
    assert _ok(K.systematic_checks("tt", 45e-6 / LSB, points, LSB))
    assert not _ok(K.systematic_checks("tt", 12e-6 / LSB, points, LSB), "grid rebuilt")
    assert not _ok(K.systematic_checks("tt", 30e-6 / LSB, points, LSB), "grid rebuilt")


@pytest.mark.parametrize("ratios", orders([1.2, 1.4, 0.9]))
def test_extraction_ratio_is_the_largest_row_ratio_in_every_order(ratios):
    rows = C.EXTRACTION_RATIO_ROWS
    schematic = {row: 1e-12 * (i + 1) for i, row in enumerate(rows)}
    extracted = {row: schematic[row] * r for row, r in zip(rows, ratios)}
    assert C.extraction_ratio(extracted, schematic) == pytest.approx(1.4, rel=1e-12)


# ------------------------------------------------------------------------------------------------ comparator: trim
D_N = [0.11e-3, 0.23e-3, 0.44e-3, 0.9e-3, 1.8e-3, 3.7e-3]  # a heavy bit 1: the largest step at 1 -> 2 .. 3 -> 4
D_P = [0.12e-3, 0.21e-3, 0.47e-3, 0.93e-3, 1.85e-3, 3.6e-3]


def _half_vos(d, vos32=-0.2e-3):
    vos0 = vos32 + sum((2 * b - 1) * w for b, w in zip(T.bits(32), d))
    return {c: vos0 - sum((2 * b - 1) * w for b, w in zip(T.bits(c), d)) for c in T.TRIM_CODES}


def _trim(dn, dp):
    rows = [{"sel": float(sel), "code": float(c), "centre": 0.0, "span": 1e-3, "steps": 9.0, "vos": vos[c],
             "okb": 1.0, "nu": 0.0} for sel, vos in ((1, _half_vos(dn)), (0, _half_vos(dp))) for c in T.TRIM_CODES]
    return T.collect_trim(TT, rows, {}, None, 8)


@pytest.mark.parametrize("swap", [False, True])
def test_trim_step_is_the_largest_step_of_either_half(swap):
    dn, dp = (D_P, D_N) if swap else (D_N, D_P)
    res = _trim(dn, dp)
    steps = T.steps(dn) + T.steps(dp)
    assert res.largest_step() == pytest.approx(max(steps), rel=1e-9)
    assert res.figures()["cmp.trim_step"] == pytest.approx(max(steps) / res.lsb, rel=1e-9)
    vos = {"n": _half_vos(dn), "p": _half_vos(dp)}
    assert T.rebuild_trim_step(vos, res.lsb) == pytest.approx(max(steps) / res.lsb, rel=1e-9)
    for name, half in res.halves.items():
        d, step, _ = T.half_summary(half)
        assert step == pytest.approx(max(T.steps(d)), rel=1e-12)
        detail = T.trim_detail(res)[name]
        assert detail["step_min"] == pytest.approx(min(T.steps(d)), rel=1e-12)
        assert detail["step_max"] == pytest.approx(max(T.steps(d)), rel=1e-12)
        assert detail["step_min"] < detail["step_max"]


@pytest.mark.parametrize("sigmas", orders([1.6e-3, 2.2e-3]))
def test_trim_range_is_the_weakest_half_and_direction(sigmas):
    res = _trim(D_N, D_P)
    ranges = {(h, c): r for h, half in res.halves.items() for c, r in half.ranges().items()}
    sig = {"n": sigmas[0], "p": sigmas[1]}
    expected = min(r / sig[h] for (h, _), r in ranges.items())
    assert T.trim_range_figure(res, *sigmas) == pytest.approx(expected, rel=1e-12)
    assert expected < max(r / sig[h] for (h, _), r in ranges.items())


# ------------------------------------------------------------------------------------------------ comparator: input C
def _cin(values):
    """A CinResult whose reset states at the three common modes hold the given (cpp, cnn) of the nFET half, every
    other state 50 fF (all valid: reset rows with outputs low)."""
    ac, tran = [], []
    for (f, (cpp, cnn)) in zip((0.05, 0.5, 0.95), values):
        for sel in (1, 0):
            c = (cpp, cnn) if sel == 1 else (50e-15, 50e-15)
            ac.append({"f": f, "sel": float(sel), "st": 0.0, "cpp": c[0], "cnn": c[1], "cpn": 0.0, "cnp": 0.0,
                       "outp": 0.0, "outn": 0.0, "done": 0.0, "opp": 0.0, "opn": 0.0, "onp": 1.8, "onn": 1.8})
            tran.append({"f": f, "sel": float(sel), "c": 1.0, "ph": 0.0, "cp": c[0], "cn": c[1], "t_settle": 1e-9})
    return T.CinResult(TT, ac, tran, [], {"c_ac_max": max(max(r["cpp"], r["cnn"]) for r in ac),
                                          "c_tran_max": max(max(r["cp"], r["cn"]) for r in tran)})


@pytest.mark.parametrize("values", orders([(120e-15, 90e-15), (80e-15, 180e-15), (100e-15, 110e-15)]))
def test_input_capacitance_is_the_largest_of_either_input_and_state(values):
    res = _cin(values)
    assert res.figure() == 180e-15
    assert res.worst()[2:] == ("reset", 80e-15, 180e-15)
    assert res.by_state() == {"reset": 180e-15}
    assert T.cin_figure_rebuilt(res.ac, res.tran, VDD) == 180e-15
    checks = T.cin_checks("tt", res)
    assert _ok(checks, "figure vs AC lines") and _ok(checks, "summary vs AC lines")
    assert _ok(checks, "summary vs transient lines")
    res.summary["c_ac_max"] = 120e-15
    assert not _ok(T.cin_checks("tt", res), "summary vs AC lines")


# ------------------------------------------------------------------------------------------------ comparator: window
def _window(times_at_edge, ramp_times):
    corner = TT
    cycles = [{"phase": 0.0, "j": 0.0, "k": 0.0, "f": 0.3, "c": float(c + 1), "sign": 1.0, "dp": 1.8, "dn": 0.0,
               "ok": 1.0, "td": t} for c, t in enumerate(times_at_edge)]
    levels = [W.RampLevel(0.3 - 0.0025 * k, ["right", "right"], list(t)) for k, t in enumerate(ramp_times)]
    step = W.Edge(1, 0.3, 0.2975, 0)
    return W.WindowResult(corner, "n", W.half_vin(SPEC, corner.vdd), W.t_fast(SPEC), {"step": step, "fast": step},
                          [], cycles, levels, None, 0.0)


@pytest.mark.parametrize("times", orders([120e-9, 310e-9, 200e-9, 150e-9]))
def test_window_edge_time_is_the_slowest_decision_at_the_edge(times):
    assert _window(times, []).edge_time() == 310e-9


@pytest.mark.parametrize("first_slow", [False, True])
def test_window_doubling_fits_each_levels_slowest_decision(first_slow):
    # each level's slowest decision doubles every 0.0025 VDD towards the rail (the other is far faster)
    slow = [100e-9 * 2 ** k + 1e-9 for k in range(5)]
    ramp = [(s, 50e-9) if first_slow else (50e-9, s) for s in slow]
    res = _window([], ramp)
    assert res.doubling() == pytest.approx(0.0025, rel=0.01)


@pytest.mark.parametrize("times", orders([120e-9, 310e-9, 200e-9, 150e-9]))
def test_large_table_reports_each_points_slowest_decision(times):
    res = _window([], [])
    res.large_specs = [W.LargeSpec("control", (0.0, 0.9), (0.0, 0.5))]
    res.large = [W.LargePoint("control", 0.9, 0.5, True, ["right"] * 2, ["right"] * 2, list(times))]
    assert W.large_table([res])["tt"]["n"]["control"]["t_max_ns"] == 310.0


# ------------------------------------------------------------------------------------------------ DAC
@pytest.mark.parametrize("gains", orders([2e-5, -7e-5, 5e-5]))
def test_worst_gain_check_rebuilds_the_largest_magnitude_in_every_order(gains):
    assert D.worst_magnitude(gains) == -7e-5
    assert _ok(D.worst_gain_check("x", -7e-5, gains))
    for other in (2e-5, 7e-5, 5e-5):
        assert not _ok(D.worst_gain_check("x", other, gains))


@pytest.mark.parametrize("moves", [[(100, 0.3), (180, -0.05)], [(100, -0.05), (180, 0.3)]])
def test_dac_agreement_compares_the_worst_codes_of_both_methods(moves):
    edges = ideal_edges(moves)
    checks = D.agreement("x", edges, edges)
    assert all(c.ok for c in checks)
    worst = {c.name.split(": ")[1]: c.detail for c in checks}
    assert "reported 0.3" in worst["worst |DNL|"] and "reported 0.3" in worst["worst |INL|"]


@pytest.mark.parametrize("order", [False, True])
def test_dac_settling_check_holds_the_figure_to_the_slowest_code(order):
    # two codes whose vdac steps settle with 5 ns and 2 ns time constants; the slower is code 1 or code 2
    taus = [1e-9, 5e-9, 2e-9] if not order else [1e-9, 2e-9, 5e-9]
    step = {"t_step": 2e-6, "t_sample": 1.5e-6, "t_gap": 10e-9, "t_code": 50e-9, "t_guard": 5e-9}
    t_bit = step["t_sample"] + 2 * step["t_gap"] + step["t_code"]
    t, d, h = [], [], []
    for c, tau in enumerate(taus):
        tt = c * 2e-6 + np.linspace(0, 2e-6, 4000, endpoint=False)
        x = 1 - np.exp(-np.maximum(tt - c * 2e-6 - t_bit, 0.0) / tau)
        t.append(tt), d.append(1.8 - c * 3e-3 * x), h.append(np.full(tt.size, 1.8))
    wave = {"time": np.concatenate(t), "v(vdac)": np.concatenate(d), "v(vhold)": np.concatenate(h)}
    found = [0.0] + [D.settling_from_wave(wave["time"], wave["v(vdac)"], c * 2e-6 + t_bit - 1e-9, c * 2e-6 + t_bit,
                                          c * 2e-6 + 2e-6 - 5e-9, c)[0] for c in (1, 2)]
    codes = {"c": np.arange(3.0), "tsd": np.array(found), "tsh": np.zeros(3)}
    assert found[1 if not order else 2] > found[2 if not order else 1]
    assert _ok(D.settling_checks("x", max(found), codes, wave, step))
    assert not _ok(D.settling_checks("x", min(found[1:]), codes, wave, step), "worst waveform")


@pytest.mark.parametrize("residuals", orders([-1e-15, 3e-15, 0.5e-15]))
def test_energy_residual_spread_is_largest_less_least(residuals):
    # three codes whose residuals against the model differ: the spread is 4 fJ whatever their order
    hand = [2e-12, 2.1e-12, 2.2e-12]
    rows = [{"code": -1.0, "q": -2e-14, "e": 3.6e-14}]
    rows += [{"code": float(c), "q": -(h + r + 3.6e-14) / VDD, "e": h + r + 3.6e-14}
             for c, h, r in zip((8, 24, 40), hand, residuals)]
    waves = [{"time": np.array([0.0, 1.0]), "i(vdd)": np.full(2, 2 * r["q"] / 2)} for r in rows]
    figure = sum(r["e"] for r in rows[1:]) / 3
    spread = [c for c in D.energy_checks("x", figure, rows, waves, hand, [0.0] * 3, vdd=VDD) if "same" in c.name][0]
    assert "spread 4e-15" in spread.detail and spread.ok
    tight = [c for c in D.energy_checks("x", figure, rows, waves, hand, [0.0] * 3, spread_rel=1.9e-3, vdd=VDD)
             if "same" in c.name][0]
    assert not tight.ok  # 4 fJ past 0.19 % of the 2.1 pJ mean model (3.99 fJ)


@pytest.mark.parametrize("r2, r7, slowest", [(50e3, 1e3, 50e3 * 4), (50e3, 3e3, 3e3 * 128)])
def test_kick_tau_is_the_slowest_branch(r2, r7, slowest):
    # bit 2 held through r2 (4 units), bit 7 through r7 (128 units), every other plate and the hold fast
    r_set, r_clear = [10.0] * 8, [10.0] * 8
    r_set[2], r_clear[7] = r2, r7
    unit = D.mim_capacitance()
    assert D.kick_tau(10.0, r_set, r_clear, 0b00000100, unit) == pytest.approx(slowest * unit, rel=1e-12)


@pytest.mark.parametrize("values", orders([-4.27e-3, 1.45e-3, -0.05e-3]))
def test_kick_summary_agrees_only_with_the_rows_least_and_largest(values):
    rows = [{"pre": 0.01, "mid": 0.01 + v} for v in values]
    assert D.kick_summary_agrees(rows, {"dvmin": -4.27e-3, "dvmax": 1.45e-3})
    assert not D.kick_summary_agrees(rows, {"dvmin": 1.45e-3, "dvmax": -4.27e-3})
    assert not D.kick_summary_agrees(rows, {"dvmin": -0.05e-3, "dvmax": 1.45e-3})


# ------------------------------------------------------------------------------------------------ the converter
def _dec(dv, **kw):
    base = dict(j=0, k=1, tk=20e-6, tf=20.15e-6, sel=1.8, dv=dv, word=128, outp=1.8, outn=0.0, done=1.8)
    base.update(kw)
    return S.Decision(**base)


def _conversion(codes, inputs, decisions, summary):
    conv = [{"j": j, "level": v, "kind": 0, "code": c, "steps": 1, "ts": 18e-6 + 7e-6 * j, "tv": 22e-6 + 7e-6 * j}
            for j, (v, c) in enumerate(zip(inputs, codes))]
    return S.ConversionRun(TT, list(inputs), [0] * len(inputs), 0, conv, decisions,
                           {"code_n": 31, "code_p": 31, "cal_busy": 0.0}, summary, Path("none"), Path("none"), 1e-9)


@pytest.mark.parametrize("codes", orders([5, 23, 39]))
def test_converter_summary_code_error_is_the_largest_against_the_ideal(codes):
    inputs = {5: 5.5, 23: 21.5, 39: 40.5}  # code - ideal: 0, +2, -1
    run = _conversion(codes, [inputs[c] for c in codes], [], {"margin": 0.0, "code_error": 2.0, "conversions":
                                                               3.0, "decisions": 0.0})
    checks = {c.name.split(": ", 1)[1]: c for c in S.summary_checks("tt", run)}
    assert checks["summary code error vs rows"].ok
    run.summary["code_error"] = 1.0
    assert not {c.name.split(": ", 1)[1]: c for c in S.summary_checks("tt", run)}["summary code error vs rows"].ok


@pytest.mark.parametrize("order", orders([0, 1, 2]))
def test_converter_code_agreement_is_the_largest_difference_from_the_model(order):
    codes, model = [40, 23, 5], [39, 25, 5]  # differences 1, 2, 0
    pick = lambda xs: [xs[i] for i in order]  # noqa: E731
    assert S.worst_code_difference(pick(codes), pick(model)) == 2.0
    assert S.worst_code_difference(pick(model), pick(codes)) == 2.0


@pytest.mark.parametrize("order", orders([0, 1, 2]))
def test_converter_summary_margin_is_the_largest_wrong_decision(order):
    decisions = [_dec(1e-3, outp=0.0, outn=1.8), _dec(-3e-3), _dec(4e-3)]  # wrong by 1 mV and 3 mV, one right
    decisions = [decisions[i] for i in order]
    run = _conversion([5], [5.5], decisions, {"margin": 3e-3 / LSB, "code_error": 0.0, "conversions": 1.0,
                                              "decisions": 3.0})
    assert run.margin() == pytest.approx(3e-3 / LSB)
    assert S.worst_decision(run).dv == -3e-3
    assert all(c.ok for c in S.summary_checks("tt", run))
    run.summary["margin"] = 1e-3 / LSB
    assert not S.summary_checks("tt", run)[0].ok


def _codes_run(edges, g, hhold_gain=None):
    vin = np.arange(256) * LSB
    h_hold = VDD - g * vin
    h = h_hold.copy()
    d = h - g * (np.nan_to_num(edges) - vin)
    d[0] = VDD
    codes = {"k": np.zeros(256), "c": np.arange(256.0), "dhold": np.full(256, VDD), "hhold": h_hold, "d": d, "h": h,
             "tsd": np.zeros(256), "tsh": np.zeros(256)}
    draw = D.Draw(TT, 0, codes, [], {})
    return D.CodesRun(TT, 0, [draw], Path("none"), {})


@pytest.mark.parametrize("swap", [False, True])
def test_chip_figures_take_each_halfs_own_offset_and_weights(swap):
    dn, dp = (D_P, D_N) if swap else (D_N, D_P)
    rows = [{"sel": float(sel), "code": float(c), "centre": 0.0, "span": 1e-3, "steps": 9.0, "vos": vos[c],
             "okb": 1.0, "nu": 0.0} for sel, vos in ((1, _half_vos(dn, -0.2e-3)), (0, _half_vos(dp, 0.3e-3)))
            for c in T.TRIM_CODES]
    trim = T.collect_trim(TT, rows, {}, None, 8)
    edges = ideal_edges([(100, 0.3)])
    fig = S.chip_figures("tt", "schematic", _codes_run(edges, 0.846), trim)
    assert fig.vos32 == {"n": pytest.approx(-0.2e-3, abs=1e-15), "p": pytest.approx(0.3e-3, abs=1e-15)}
    for half, d in (("n", dn), ("p", dp)):
        assert fig.weights[half] == pytest.approx(tuple(d), rel=1e-9)
    assert fig.g == pytest.approx(0.846, rel=1e-9)
    assert fig.edges[100] == pytest.approx(100.3 * LSB, rel=1e-9) and math.isnan(fig.edges[0])
    assert fig.offset("n", 32) == pytest.approx(-0.2e-3, abs=1e-15)
