"""Every agreement tolerance of the benches (slope_pair/benches/*.py, the users of slope_pair.agree): each constant held
at its value written here, and its check fed planted cases just inside and just past it on each side, the cases
derived from the value written here, not from the constant (a tolerance widened 10x would move such cases with it).
The values and their reasons are in the modules' notes beside each constant. The SAR logic's digital tolerances and
the behavioural view (slope_pair/model/) are tested in their own files."""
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
from slope_pair.benches.bench import BenchRun
from slope_pair.errors import SlopePairError
from slope_pair.spec import Spec

from dac_edges import ideal_edges

SPEC = Spec()
TT = SPEC.corners["tt"]
VDD = TT.vdd
LSB = VDD / 256
SIDES = (1.0, -1.0)


def inside(tol, eps=1e-4):
    return tol * (1 - eps)


def past(tol, eps=1e-4):
    return tol * (1 + eps)


def _ok(checks, name=None):
    checks = [c for c in (checks if isinstance(checks, list) else [checks]) if name is None or name in c.name]
    assert checks, name
    return all(c.ok for c in checks)


def just(check, tol, eps=1e-4):
    """check(offset) -> ok, for offsets just inside and just past tol on each side."""
    for side in SIDES:
        assert check(side * inside(tol, eps)), f"{side * inside(tol, eps)!r} inside {tol!r} failed"
        assert not check(side * past(tol, eps)), f"{side * past(tol, eps)!r} past {tol!r} passed"


# ------------------------------------------------------------------------------------------------ the DAC
def test_dac_tolerances_hold_their_values():
    assert D.AGREE_LSB == 0.01
    assert D.PRINT_LSB == 0.004 and D.PEDESTAL_AGREE == 0.004
    assert D.SUMMARY_LSB == 1e-3 and D.SUMMARY_GAIN == 1e-5 and D.SUMMARY_SETTLING == 1e-12
    assert D.SUMMARY_TOLERANCES == {"dac.dnl": ("dnl", 1e-3), "dac.inl": ("inl", 1e-3),
                                    "dac.gain_error": ("gain_error", 1e-5), "dac.sh_pedestal": ("pedestal", 0.004),
                                    "dac.sh_droop": ("droop", 0.004), "dac.settling_time": ("settling", 1e-12)}
    assert D.GAIN_AGREE == 0.01 / 254 and D.GAIN_EXACT == 1e-12
    assert D.SETTLE_SLACK == 1e-12
    assert D.ENERGY_INTEG_REL == 2e-3 and D.ENERGY_INTEG_ABS == 2e-15 and D.ENERGY_FIGURE_REL == 2e-5
    assert D.ENERGY_HAND_REL == 0.05 and D.ENERGY_SPREAD_REL == 0.005 and D.ENERGY_DRIVERS_REL == 0.25
    assert D.KICK_HAND_REL == 0.05 and D.KICK_SPREAD_REL == 0.01 and D.KICK_FLOOR_OHM == 0.5
    assert D.KICK_SETTLED == 1e-3 and D.KICK_PRINT == 1e-5


def test_dac_method_agreement_at_a_hundredth_of_an_lsb():
    # one code edge of method 2 moved: its DNL, INL and worst values differ from method 1's by the move
    just(lambda x: _ok(D.agreement("x", ideal_edges(), ideal_edges([(100, x)]))), 0.01, eps=1e-3)


def test_dac_statistic_check_at_a_hundredth_of_an_lsb():
    per_draw = [0.10, 0.20, 0.15, 0.12]
    rebuilt = sum(per_draw) / 4 + 3 * np.std(per_draw, ddof=1)
    just(lambda x: _ok(D.statistic_check("x", rebuilt + x, per_draw, {0: 0.10})), 0.01)


def _droop(change, t1=1.72e-6, t2=11.72e-6, g=0.846):
    t = np.linspace(0, 12e-6, 601)
    h = 1.52 + np.clip((t - t1) / (t2 - t1), 0, 1) * change
    row = {"case": 0.0, "d1": 1.5, "h1": 1.52, "d2": 1.5, "h2": 1.52 + change}
    return row, {"time": t, "v(vdac)": np.full(t.size, 1.5), "v(vhold)": h}


def test_dac_droop_checks_at_their_printed_digits():
    g, t1, t2 = 0.846, 1.72e-6, 11.72e-6
    row, wave = _droop(1e-3)
    figure = 1e-3 / g / LSB

    def meas_moved(x):  # the meas line moved by x LSB of input against its waveform
        moved = dict(row, h2=row["h2"] + x * g * LSB)
        return _ok(D.droop_checks("x", figure + x, [moved], [wave], t1, t2, g, LSB), "meas vs waveform")

    just(meas_moved, 0.004)
    just(lambda x: _ok(D.droop_checks("x", figure + x, [row], [wave], t1, t2, g, LSB), "worst waveform"), 0.004)


def test_dac_pedestal_check_at_its_printed_digits():
    g, w0, h0, d0 = 0.846, 1 / 256 * 1.002, VDD + 2.21e-3, VDD + 2.25e-3
    rebuilt = abs((VDD * w0 + (h0 - d0) / g) / LSB - 1)
    just(lambda x: _ok(D.pedestal_check("x", rebuilt + x, VDD, w0, h0, d0, g)), 0.004)


@pytest.mark.parametrize("row, figure, tol", [("dac.dnl", 0.3, 1e-3), ("dac.inl", 0.4, 1e-3),
                                              ("dac.gain_error", -3e-5, 1e-5), ("dac.sh_pedestal", 0.05, 0.004),
                                              ("dac.sh_droop", 0.02, 0.004), ("dac.settling_time", 4e-9, 1e-12)])
def test_dac_summary_checks_at_their_tolerances(row, figure, tol):
    column = {"dac.dnl": "dnl", "dac.inl": "inl", "dac.gain_error": "gain_error", "dac.sh_pedestal": "pedestal",
              "dac.sh_droop": "droop", "dac.settling_time": "settling"}[row]
    just(lambda x: D.summary_check("x", row, figure, {column: figure + x}).ok, tol, eps=1e-3)
    assert not D.summary_check("x", row, figure, {}).ok  # no summary column: never agrees


def test_dac_gain_error_levels_vs_ac_at_a_hundredth_of_an_lsb_over_the_range():
    ideal = 2.0 ** np.arange(8) / 256
    for side in SIDES:
        for x, ok in ((inside(0.01 / 254, 1e-3), True), (past(0.01 / 254, 1e-3), False)):
            t = np.arange(256) * LSB * (1 + side * x)
            t[0] = np.nan
            assert D.gain_levels_vs_ac("x", t, ideal, VDD).ok is ok


def test_dac_worst_gain_check_is_exact():
    gains = [2e-5, -7e-5, 5e-5]
    just(lambda x: D.worst_gain_check("x", -7e-5 + x, gains).ok, 1e-12, eps=0.1)


def test_dac_settling_checks_at_the_point_spacing_and_slack():
    step = {"t_step": 2e-6, "t_sample": 1.5e-6, "t_gap": 10e-9, "t_code": 50e-9, "t_guard": 5e-9}
    t_bit = step["t_sample"] + 2 * step["t_gap"] + step["t_code"]
    tt = 2e-6 + np.linspace(0, 2e-6, 4000, endpoint=False)
    x = 1 - np.exp(-np.maximum(tt - 2e-6 - t_bit, 0.0) / 4e-9)
    wave = {"time": np.concatenate((np.linspace(0, 2e-6, 4000, endpoint=False), tt)),
            "v(vdac)": np.concatenate((np.full(4000, 1.8), 1.8 - 3e-3 * x)), "v(vhold)": np.full(8000, 1.8)}
    found, gap = D.settling_from_wave(wave["time"], wave["v(vdac)"], 2e-6 + t_bit - 1e-9, 2e-6 + t_bit,
                                      4e-6 - 5e-9, 1)
    assert gap == pytest.approx(5e-10, rel=1e-9)

    def meas(x):
        codes = {"c": np.array([0.0, 1.0]), "tsd": np.array([0.0, found + x]), "tsh": np.zeros(2)}
        return _ok(D.settling_checks("x", found, codes, wave, step), "meas vs waveform")

    for side in SIDES:  # the spacing of the crossing's points plus 1 ps
        assert meas(side * (gap + 0.9e-12)) and not meas(side * (gap + 1.1e-12))
    figure = lambda x: _ok(D.settling_checks("x", found + x, {"c": np.array([0.0, 1.0]),  # noqa: E731
                                                              "tsd": np.array([0.0, found]), "tsh": np.zeros(2)},
                                             wave, step), "worst waveform")
    for side in SIDES:
        assert figure(side * (gap + 0.9e-12)) and not figure(side * (gap + 1.1e-12))


def _energy(residuals, hand, drivers, base=3.6e-14, q_shift=0.0):
    """Energy rows (baseline first), their waveforms (a constant current whose trapezoid is each row's q less
    q_shift) for codes whose energy is baseline + hand + drivers + residual."""
    rows = [{"code": -1.0, "q": -base / VDD, "e": base}]
    rows += [{"code": float(8 + 16 * j), "q": -(base + h + d + r) / VDD, "e": base + h + d + r}
             for j, (h, d, r) in enumerate(zip(hand, drivers, residuals))]
    waves = [{"time": np.array([0.0, 1.0]), "i(vdd)": np.full(2, r["q"] - q_shift)} for r in rows]
    return rows, waves


def _energy_checks(rows, waves, hand, drivers, figure=None):
    figure = sum(r["e"] for r in rows[1:]) / (len(rows) - 1) if figure is None else figure
    return D.energy_checks("x", figure, rows, waves, hand, drivers, vdd=VDD)


def test_dac_energy_integ_vs_trapezoid_relative_and_floor():
    hand, drivers = [2e-12], [1e-13]
    rows, _ = _energy([0.0], hand, drivers)
    # a transient of 1 nC: the relative term (2e-12 C) holds the tolerance
    big = [dict(r, q=-1e-9) for r in rows]

    def relative(x):  # integ moved by x against a trapezoid of -1 nC
        waves = [{"time": np.array([0.0, 1.0]), "i(vdd)": np.full(2, -1e-9)} for _ in big]
        return _ok(_energy_checks([dict(r, q=-1e-9 + x) for r in big], waves, hand, drivers), "integ vs trapezoid")

    just(relative, 2e-3 * 1e-9 + 2e-15, eps=1e-3)

    def floor(x):  # a transient of no charge: the floor alone
        waves = [{"time": np.array([0.0, 1.0]), "i(vdd)": np.zeros(2)} for _ in rows]
        return _ok(_energy_checks([dict(r, q=x) for r in rows], waves, hand, drivers), "integ vs trapezoid")

    just(floor, 2e-15, eps=1e-3)


def test_dac_energy_figure_vs_code_lines_at_six_digits():
    hand, drivers = [2e-12, 2.1e-12], [1e-13, 1e-13]
    rows, waves = _energy([0.0, 0.0], hand, drivers)
    mean = sum(r["e"] for r in rows[1:]) / 2
    just(lambda x: _ok(_energy_checks(rows, waves, hand, drivers, mean * (1 + x)), "figure vs code lines"), 2e-5)


def test_dac_energy_against_the_capacitors_model_at_5_percent():
    hand, drivers = [2e-12], [2e-12]  # a drivers' term as large as the model: its own check far away
    just(lambda x: _ok(_energy_checks(*_energy([x * 2e-12], hand, drivers), hand, drivers), "charge model"), 0.05)


def test_dac_energy_residual_spread_at_half_a_percent():
    hand, drivers = [2e-12, 2.2e-12], [2e-12, 2e-12]
    spread = 0.005 * 2.1e-12

    def check(x):
        rows, waves = _energy([x / 2, -x / 2], hand, drivers)
        return _ok(_energy_checks(rows, waves, hand, drivers), "the same for every code")

    just(check, spread, eps=1e-3)


def test_dac_energy_residual_against_the_drivers_term_at_25_percent_and_the_floor():
    hand, drivers = [2e-12], [1e-13]
    tol = 0.25 * 1e-13 + VDD * 2e-15
    just(lambda x: _ok(_energy_checks(*_energy([x], hand, drivers), hand, drivers), "drivers' term's"), tol, eps=1e-3)


def test_dac_kick_check_at_its_three_terms():
    r_hold, r_set, r_clear, code, g = 200.0, [50.0] * 8, [50.0] * 8, 0b10010110, 0.85
    r_dac = sum(50.0 * (2 ** i / 256) ** 2 for i in range(8))
    hand = g * g * (r_hold - r_dac)
    tol = 0.05 * abs(hand) + 0.01 * g * g * (r_hold + r_dac) + 0.5
    assert D.kick_hand(r_hold, r_set, r_clear, code, g) == pytest.approx(hand, rel=1e-12)
    just(lambda x: D.kick_check("x", hand + x, r_hold, r_set, r_clear, code, g).ok, tol, eps=1e-6)
    # each term alone: the floor (no resistance), and the relative and spread terms (no floor to speak of)
    zero = [0.0] * 8
    just(lambda x: D.kick_check("x", x, 0.0, zero, zero, 0, g).ok, 0.5, eps=1e-6)


def test_dac_kick_settled_at_a_thousandth_of_the_branchs_share():
    tau = D.KICK["t_kflat"] / 2 / math.log(1e3)
    assert D.kick_settled(tau * (1 - 1e-6)) and not D.kick_settled(tau * (1 + 1e-6))


def test_dac_kick_summary_against_its_rows_at_six_digits():
    rows = [{"pre": 0.01, "mid": 0.01 - 4e-3}, {"pre": 0.01, "mid": 0.01 + 1.5e-3}]
    tol_min = 1e-5 * 0.0115 + 1e-5 * 4e-3  # the largest printed level, and the change itself
    tol_max = 1e-5 * 0.0115 + 1e-5 * 1.5e-3
    least, largest = rows[0]["mid"] - rows[0]["pre"], rows[1]["mid"] - rows[1]["pre"]
    just(lambda x: D.kick_summary_agrees(rows, {"dvmin": least + x, "dvmax": largest}), tol_min, eps=1e-3)
    just(lambda x: D.kick_summary_agrees(rows, {"dvmin": least, "dvmax": largest + x}), tol_max, eps=1e-3)


# ------------------------------------------------------------------------------------------------ the comparator
def test_comparator_tolerances_hold_their_values():
    assert K.EXACT == 1e-9 and K.BENCH_PRINT == 2e-5
    assert K.STATIC_GMIN_AGREE == 0.01 and K.STATIC_AGREE == 0.02
    assert K.TIME_AGREE == 2e-12
    assert K.ENERGY_WINDOW_AGREE == 0.005 and K.ENERGY_SECOND_AGREE == 0.035
    assert K.SYSTEMATIC_MC_SIGMAS == 4 and K.SYSTEMATIC_MC_FLOOR == 0.3e-3 and K.SYSTEMATIC_PRINT_FLOOR == 1e-6
    assert K.RESIDUAL_FLOOR == -0.1e-3 and K.RAN_OUT_FRACTION == 0.75 and K.FINGERPRINT_AGREE == 2e-5
    assert C.NUMERIC_SLACK == 0.15e-3 and C.MARGINAL == 2 * 4e-3 / 2 ** 14 + 0.15e-3


def _offset_inputs(n=6):
    offsets = {m: [1e-3 * (k - 2.5) * (1 + 0.1 * m) for k in range(n)] for m in range(4)}
    residuals = {"n": [1e-4 * (k + 1) for k in range(n)], "p": [2e-4 * ((3 * k) % n + 1) for k in range(n)]}
    return offsets, {m: [True] * n for m in range(4)}, residuals, {h: [True] * n for h in residuals}


def test_comparator_offset_figures_are_exact():
    args = _offset_inputs()
    rebuilt = K.rebuild_offset_figures(*args, LSB)
    for row in rebuilt:
        def check(x, row=row):
            reported = dict(rebuilt, **{row: rebuilt[row] * (1 + x)})
            return _ok(K.offset_figure_checks("tt", reported, *args, LSB), row)
        just(check, 1e-9, eps=1e-3)


def test_comparator_offset_bench_summary_at_six_digits():
    offsets, valid, residuals, calibrated = _offset_inputs()
    rebuilt = K.rebuild_offset_figures(offsets, valid, residuals, calibrated, LSB)
    summary = {"sigma_n": rebuilt["cmp.offset_sigma_n"], "sigma_p": rebuilt["cmp.offset_sigma_p"],
               "sigma_diff": rebuilt["cmp.offset_sigma_diff"],
               "sigma_diff_untrimmed": np.std(np.subtract(offsets[0], offsets[1]), ddof=1) / LSB,
               **{f"sigma_{name}": np.std(offsets[m], ddof=1) for m, name in enumerate(C.MEASUREMENTS)},
               **{f"sigma_res_{h}": np.std(residuals[h], ddof=1) for h in residuals}}
    assert all(c.ok for c in K.bench_summary_checks("tt", summary, offsets, valid, residuals, calibrated, LSB))
    for key in summary:
        def check(x, key=key):
            moved = dict(summary, **{key: summary[key] * (1 + x)})
            return _ok(K.bench_summary_checks("tt", moved, offsets, valid, residuals, calibrated, LSB), f"[{key}]")
        just(check, 2e-5, eps=1e-3)


def test_comparator_static_checks_at_their_tolerances():
    limit = SPEC.rows["cmp.static_current"].max
    rows = lambda **kw: [dict({"sel": 0.0, "i_op": 2e-12, "i_op_check": 2e-12, "i_tran": 2e-12}, **kw)]  # noqa: E731
    just(lambda x: _ok(K.static_checks("tt", rows(i_op_check=2e-12 + x), 2e-12, limit), "gmin"), 0.01 * limit,
         eps=1e-3)
    just(lambda x: _ok(K.static_checks("tt", rows(i_op=2e-12 * (1 + x)), 2e-12 * (1 + x), limit), "clocked"), 0.02,
         eps=1e-3)
    just(lambda x: _ok(K.static_checks("tt", rows(), 2e-12 * (1 + x), limit), "worst transient"), 0.02, eps=1e-3)


def test_comparator_decision_time_checks_at_two_picoseconds():
    found = [80e-9, 130e-9, 95e-9]
    just(lambda x: _ok(K.decision_time_checks("tt", 130e-9, [80e-9 + x, 130e-9, 95e-9], found), "meas vs waveform"),
         2e-12, eps=1e-2)
    just(lambda x: _ok(K.decision_time_checks("tt", 130e-9 + x, found, found), "worst"), 2e-12, eps=1e-2)


def test_comparator_energy_checks_at_their_tolerances():
    cycles = [1.00e-13, 1.08e-13, 1.03e-13, 1.05e-13]

    def window(x):
        return _ok(K.energy_checks("tt", 1.08e-13, cycles, [cycles[0] * (1 + x)] + cycles[1:], cycles),
                   "integral vs trapezoid")

    # the tolerance is relative to the bench's cycle: |a - b| <= 0.005 |a|
    just(window, 0.005, eps=1e-3)
    just(lambda x: _ok(K.energy_checks("tt", 1.08e-13 * (1 + x), cycles, cycles, cycles), "worst bench cycle"),
         2e-5, eps=1e-3)
    just(lambda x: _ok(K.energy_checks("tt", 1.08e-13 * (1 + x), cycles, cycles, [c * (1 + 0.0) for c in cycles]),
                       "twice the period"), 0.035, eps=1e-3)
    bench = [("vcm 0.1", cycles), ("vcm 0.2", [c * 0.9 for c in cycles])]
    just(lambda x: _ok(K.energy_p_checks("tt", 1.08e-13 * (1 + x), bench, bench), "worst bench cycle"), 2e-5,
         eps=1e-3)
    just(lambda x: _ok(K.energy_p_checks("tt", 1.08e-13, bench, [("vcm 0.1", [cycles[0] * (1 + x)] + cycles[1:]),
                                                                bench[1]]), "integral vs trapezoid"), 0.005, eps=1e-3)


def test_comparator_systematic_checks_at_their_tolerances():
    points = [{"f": 0.1, "vos": -45e-6, "okb": 1.0, "f0": 1.0, "f1": 0.0, "f2": 1.0}]
    worst = 45e-6 / LSB
    just(lambda x: _ok(K.systematic_checks("tt", worst + x, points, LSB), "grid rebuilt"), 2e-5 * worst + 1e-6,
         eps=1e-3)
    zero = [dict(points[0], vos=0.0)]
    just(lambda x: _ok(K.systematic_checks("tt", x, zero, LSB), "grid rebuilt"), 1e-6, eps=1e-3)
    # against the Monte Carlo mean: four standard errors plus 0.3 mV (equal draws: the floor alone)
    draws = [1e-3] * 8
    just(lambda x: K.systematic_vs_monte_carlo("tt", [("n_mid", 1e-3 + x, draws)]).ok, 0.3e-3)
    spread = [1e-3 + 4e-3 * (k - 3.5) for k in range(8)]
    mean = sum(spread) / 8
    tol = 4 * np.std(spread, ddof=1) / math.sqrt(8) + 0.3e-3
    just(lambda x: K.systematic_vs_monte_carlo("tt", [("n_mid", mean + x, spread)]).ok, tol)


def test_comparator_residual_floor_and_the_trims_reach():
    assert K.residual_sign_check("x", [("d", True, -inside(0.1e-3), 31, 0.0, "n")]).ok
    assert not K.residual_sign_check("x", [("d", True, -past(0.1e-3), 31, 0.0, "n")]).ok
    # code 0 below the floor: right only when code 0 raised the offset by 0.75 of the trim's range to code 0
    reach = 0.75 * 10e-3
    for shift, ok in ((past(reach), True), (inside(reach), False)):
        case = [("d", True, -0.5e-3, 0, -0.5e-3 - shift, "n")]
        assert K.residual_sign_check("x", case, {"n": 10e-3}).ok is ok


def test_comparator_fingerprints_at_six_digits():
    just(lambda x: K.fingerprint_check("x", [("d", 1.2e-3, 1.2e-3 * (1 + x))]).ok, 2e-5, eps=1e-3)
    just(lambda x: K.fingerprint_check("x", [("d", -1.2e-3, -1.2e-3 * (1 + x))]).ok, 2e-5, eps=1e-3)


def test_comparator_ramp_check_at_half_a_step_half_an_interval_and_the_slack():
    step, interval = 2 * 10e-3 / 10, 2 * 12.8e-3 / 2 ** 9
    assert step == 2 * C.OFFSET["ramp_span"] / C.OFFSET["ramp_cycles"]
    assert interval == 2 * C.OFFSET["bisect_span"] / 2 ** C.OFFSET["bisect_steps"]
    limit = step / 2 + interval / 2 + 0.15e-3
    just(lambda x: K.ramp_check("x", [("d", 1e-3, True, 1e-3 + x, True)], step, interval).ok, limit, eps=1e-6)


def test_comparator_decision_errors_leave_out_the_marginal_points():
    vin = 3.5e-3
    marginal = 2 * 4e-3 / 2 ** 14 + 0.15e-3
    # +vin decided right at both points; point 1 far from the threshold keeps the check from comparing nothing
    cycles = [{"j": 0.0, "c": 1.0, "sign": 1.0, "ok": 1.0}, {"j": 1.0, "c": 1.0, "sign": 1.0, "ok": 1.0}]
    for side in SIDES:  # |Vos| near vin: predicted wrong (Vos >= vin) or right; the count says right
        for x, left_out in ((inside(marginal), True), (past(marginal), False)):
            vos = vin + side * x
            points = [{"j": 0.0, "f": 0.5, "vos": vos, "okb": 1.0}, {"j": 1.0, "f": 0.6, "vos": 0.0, "okb": 1.0}]
            ok = _ok(K.decision_error_check("tt", 0.0, points, cycles, vin), "prediction")
            predicted_wrong = vos >= vin
            assert ok is (left_out or not predicted_wrong), (side, x)


# ------------------------------------------------------------------------------------------------ trim and input C
def test_trim_and_cin_tolerances_hold_their_values():
    assert T.EXACT == 1e-9 and T.BENCH_PRINT == 2e-5 and T.BENCH_PRINT_ABS == 1e-9
    assert T.PRINT_HALF_UNIT == 5e-6 and T.STEP_PRINT_TERMS == 24
    assert T.SUPERPOSITION_REL == 0.75 and T.SUPERPOSITION_ABS == 50e-6
    assert T.CIN_AGREE == 0.08 and T.CIN_CM_AGREE == 0.05 and T.LATCH_BALANCE == 0.1
    assert T.CIN_FRACTION_PRINT == 1e-6


D_N = [0.11e-3, 0.23e-3, 0.44e-3, 0.9e-3, 1.8e-3, 3.7e-3]


def _vos(d=D_N, vos32=-0.2e-3):
    vos0 = vos32 + sum((2 * b - 1) * w for b, w in zip(T.bits(32), d))
    return {c: vos0 - sum((2 * b - 1) * w for b, w in zip(T.bits(c), d)) for c in T.TRIM_CODES}


def _trim_result(vos_n, vos_p, figure=None):
    rows = [{"sel": float(sel), "code": float(c), "centre": 0.0, "span": 1e-3, "steps": 9.0, "vos": vos[c],
             "okb": 1.0, "nu": 0.0} for sel, vos in ((1, vos_n), (0, vos_p)) for c in T.TRIM_CODES]
    res = T.collect_trim(TT, rows, {}, None, 8)

    class Planted(T.TrimResult):
        def figures(self):
            return {"cmp.trim_step": figure}

    return Planted(res.corner, res.halves, res.rows, _trim_summary({"n": vos_n, "p": vos_p}, res.lsb), None, 8)


def _trim_summary(halves, lsb):
    return {"step_max_lsb": T.rebuild_trim_step(halves, lsb),
            **{f"range_{n}_{c}": abs(v[c] - v[32]) for n, v in halves.items() for c in (0, 63)},
            "wrong_sign": 0.0, "negative_steps": float(sum(1 for v in halves.values()
                                                           for s in T.steps(T.weights(v)) if s < 0)), "invalid": 0.0}


def test_trim_step_figure_is_exact():
    vos = _vos()
    rebuilt = T.rebuild_trim_step({"n": vos, "p": vos}, LSB)
    just(lambda x: _ok(T.trim_checks("tt", _trim_result(vos, vos, rebuilt * (1 + x))), "step figure"), 1e-9,
         eps=1e-3)


def test_trim_bench_summary_at_six_digits():
    halves = {"n": _vos(), "p": _vos(vos32=0.1e-3)}
    summary = _trim_summary(halves, LSB)
    step = summary["step_max_lsb"]
    vmax = max(abs(v) for vos in halves.values() for v in vos.values())
    tol = 2e-5 * step + 24 * 5e-6 * vmax / LSB
    just(lambda x: _ok(T.trim_summary_checks("x", dict(summary, step_max_lsb=step + x), halves, LSB), "step_max"),
         tol, eps=1e-3)
    r0 = summary["range_n_0"]
    just(lambda x: _ok(T.trim_summary_checks("x", dict(summary, range_n_0=r0 + x), halves, LSB), "range_n_0"),
         2e-5 * r0 + 1e-9, eps=1e-3)
    flat = {"n": {c: 1e-3 for c in T.TRIM_CODES}, "p": halves["p"]}  # a range of 0: the absolute floor
    flat_summary = _trim_summary(flat, LSB)
    just(lambda x: _ok(T.trim_summary_checks("x", dict(flat_summary, range_n_63=x), flat, LSB), "range_n_63"),
         1e-9, eps=1e-3)


def test_trim_superposition_at_three_quarters_of_the_smallest_weight_and_50_uv():
    vos = _vos()
    tol = 0.75 * min(D_N) + 50e-6
    for code in T.CHECK_CODES:
        just(lambda x: T.superposition_check("x", vos[32], D_N, [(code, vos[code] + x, True)]).ok, tol, eps=1e-6)


def test_cin_transient_vs_ac_at_8_percent():
    just(lambda x: T.cin_tran_vs_ac_check("x", [("s", 100e-15 * (1 + x), 100e-15)]).ok, 0.08, eps=1e-6)


def test_cin_common_mode_step_at_5_percent():
    ac = [{"f": 0.5, "sel": 1.0, "st": 1.0, "cpp": 300e-15, "cnn": 290e-15, "cpn": -30e-15, "cnp": -30e-15,
           "outp": 0.0, "outn": 0.0, "done": 0.0, "opp": 0.7, "opn": 0.7, "onp": 0.7, "onn": 0.7}]
    rebuilt = (300e-15 - 30e-15 + 290e-15 - 30e-15) / 2

    def check(x):
        cm = [{"f": 0.5, "sel": 1.0, "ccp": rebuilt * (1 + x), "ccn": rebuilt * (1 + x), "outp": 0.0, "outn": 0.0,
               "latch0": 0.0, "latch1": 0.0}]
        res = T.CinResult(TT, ac, [], cm, {"c_ac_max": 300e-15, "c_tran_max": math.nan})
        return _ok(T.cin_checks("tt", res), "common-mode step")

    just(check, 0.05, eps=1e-6)


def test_cin_figure_and_summary_at_their_tolerances():
    row = {"f": 0.5, "sel": 1.0, "st": 0.0, "cpp": 150e-15, "cnn": 140e-15, "cpn": 0.0, "cnp": 0.0, "outp": 0.0,
           "outn": 0.0, "done": 0.0, "opp": 0.0, "opn": 0.0, "onp": 1.8, "onn": 1.8}
    tran = [{"f": 0.5, "sel": 1.0, "c": 1.0, "ph": 0.0, "cp": 150e-15, "cn": 140e-15, "t_settle": 1e-9}]

    class Planted(T.CinResult):
        def figure(self):
            return self.planted

    def run(figure=150e-15, ac_max=150e-15, tran_max=150e-15):
        res = Planted(TT, [row], tran, [], {"c_ac_max": ac_max, "c_tran_max": tran_max})
        res.planted = figure
        return T.cin_checks("tt", res)

    just(lambda x: _ok(run(figure=150e-15 * (1 + x)), "figure vs AC lines"), 1e-9, eps=1e-3)
    just(lambda x: _ok(run(ac_max=150e-15 * (1 + x)), "summary vs AC lines"), 2e-5, eps=1e-3)
    just(lambda x: _ok(run(tran_max=150e-15 * (1 + x)), "summary vs transient lines"), 2e-5, eps=1e-3)


def test_cin_balanced_latch_within_a_tenth_of_vdd():
    row = {"f": 0.5, "sel": 1.0, "st": 1.0, "outp": 0.0, "outn": 0.0, "done": 0.0, "opp": 0.0, "opn": 0.0}
    for x, ok in ((inside(0.1 * VDD), True), (past(0.1 * VDD), False)):
        for onp, onn in ((0.7 + x, 0.7), (0.7, 0.7 + x)):
            assert T.ac_state_valid(dict(row, onp=onp, onn=onn), VDD) is ok


def test_cin_reader_matches_a_common_mode_to_six_digits(tmp_path):
    fractions = [0.05, 0.5, 0.95]

    def write(shift):
        ac = [[f + (shift if k == 0 else 0.0), sel, st] + [1e-13] * 4 + [0.0] * 7
              for k, (f, sel, st) in enumerate((f, sel, st) for f in fractions for sel in (1, 0) for st in range(4))]
        tran = [[f, sel, c, ph] + [1e-13] * 6 + [0, 0, 1e-9] for f in fractions for sel in (1, 0) for c in (1, 2)
                for ph in (0, 1)]
        cm = [[f, sel, 2e-13, 2e-13, 0, 0, 0, 0] for f in fractions for sel in (1, 0)]
        for suffix, rows in (("_ac", ac), ("_tran", tran), ("_cm", cm), ("", [[2e-13, 2e-13]])):
            (tmp_path / f"tb_0{suffix}.data").write_text("".join(" ".join(f"{v:.12g}" for v in r) + "\n" for r in rows))
        return BenchRun(tmp_path, "tb", 0, tmp_path / "deck", "")

    def reads(x):
        try:
            T.read_cin(write(x), TT, fractions)
            return True
        except SlopePairError:
            return False

    just(reads, 1e-6, eps=1e-3)


# ------------------------------------------------------------------------------------------------ the window
def test_window_tolerances_hold_their_values():
    assert W.RAMP_AGREE == 0.005 and W.CHECK_DISTANCE == 0.01 and W.LARGE_INPUT_AGREE == 1e-5


def _window(edge, levels, works_limit=None):
    """An nFET-half WindowResult: a bisection edge at `edge` and ramp levels (vcm, works) from inside out."""
    ramp = [W.RampLevel(v, ["right", "right"] if ok else ["none", "none"], [100e-9, 100e-9] if ok else
                        [500e-9, 500e-9]) for v, ok in levels]
    e = W.Edge(1, edge + 1e-9, edge - 1e-9, 0)
    return W.WindowResult(TT, "n", W.half_vin(SPEC, VDD), W.t_fast(SPEC), {"step": e, "fast": e}, [], [], ramp, None,
                          0.0)


def test_window_ramp_vs_bisection_within_two_ramp_levels():
    # the ramp's edge halfway between its last working level (0.30) and first failing one (0.2975): 0.29875
    levels = [(0.35 - 0.0025 * k, k <= 20) for k in range(41)]
    ramp_edge = (0.30 + 0.2975) / 2

    def check(x):
        return _ok(W.window_checks(_window(ramp_edge + x, levels)), "step edge: ramp vs bisection")

    just(check, 0.005, eps=1e-3)


def test_window_levels_a_hundredth_inside_must_work():
    def check(distance):  # one failing level `distance` inside the edge at 0.25 (the nFET half: inside is above)
        levels = [(0.30, True), (0.25 + distance, False), (0.24, False), (0.2, False)]
        return W.inside_outside_check("x", _window(0.25, levels), "step").ok

    assert check(inside(0.01, 1e-6)) and not check(past(0.01, 1e-6))

    def outside(distance):  # one working level `distance` outside it
        levels = [(0.30, True), (0.25 - distance, True), (0.2, False)]
        return W.inside_outside_check("x", _window(0.25, levels), "step").ok

    assert outside(inside(0.01, 1e-6)) and not outside(past(0.01, 1e-6))


def test_window_large_differential_inputs_within_six_digits():
    res = _window(0.3, [])
    res.large_specs = [W.LargeSpec("control", (0.0, 0.9), (0.0, 0.5))]

    def check(x):
        res.large = [W.LargePoint("control", 0.9 + x, 0.5, True, ["right"] * 2, ["right"] * 2, [1e-7] * 4)]
        return _ok(W.large_checks(res), "inputs as designed")

    just(check, 1e-5, eps=1e-3)


# ------------------------------------------------------------------------------------------------ the converter
def test_converter_tolerances_hold_their_values():
    assert S.DV_FLOOR == 10e-6 and S.BENCH_PRINT == 2e-5
    assert S.SUMMARY_MARGIN_ABS == 1e-9 and S.SUMMARY_CODE_ERROR == 0.0


def _dec(dv, **kw):
    base = dict(j=0, k=1, tk=20e-6, tf=20.15e-6, sel=1.8, dv=dv, word=128, outp=0.0, outn=1.8, done=1.8)
    base.update(kw)
    return S.Decision(**base)


def test_converter_printed_equal_at_six_digits_and_the_dv_floor():
    just(lambda x: S.printed_equal(1.85763e-05 * (1 + x), 1.85763e-05), 2e-5, eps=1e-3)
    just(lambda x: S.printed_equal(x, 0.0, S.DV_FLOOR), 10e-6, eps=1e-3)


def test_converter_decision_checks_at_the_dv_floor():
    a = _dec(-2e-3)
    tol = 2e-5 * 2e-3 + 10e-6

    def check(x):
        b = _dec(-2e-3 + x)
        return {c.name.split(": ", 1)[1]: c.ok for c in S.decision_checks("tt", [a], [b], VDD / 2, LSB)}

    for side in SIDES:
        assert check(side * inside(tol, 1e-3))["decisions vs waveform"]
        assert not check(side * past(tol, 1e-3))["decisions vs waveform"]
    # the margin rebuilt from the reads: a wrong decision of 2 mV read 2 mV + x
    wrong = _dec(2e-3)
    mtol = 2e-5 * 2e-3 / LSB + 10e-6 / LSB
    just(lambda x: _ok(S.decision_checks("tt", [wrong], [_dec(2e-3 + x * LSB)], VDD / 2, LSB), "margin vs waveform"),
         mtol, eps=1e-3)


def _run(margin_summary, code_error_summary, decisions=(), codes=(5,), inputs=(5.5,)):
    conv = [{"j": j, "level": v, "kind": 0, "code": c, "steps": 0, "ts": 18e-6, "tv": 22e-6}
            for j, (v, c) in enumerate(zip(inputs, codes))]
    return S.ConversionRun(TT, list(inputs), [0] * len(inputs), 0, conv, list(decisions),
                           {"code_n": 31, "code_p": 31, "cal_busy": 0.0},
                           {"margin": margin_summary, "code_error": code_error_summary,
                            "conversions": float(len(codes)), "decisions": float(len(decisions))},
                           Path("none"), Path("none"), 1e-9)


def test_converter_summary_margin_and_code_error():
    right = [_dec(-1e-3)]  # decided n on a negative dv: right, a margin of 0
    just(lambda x: _ok(S.summary_checks("tt", _run(x, 0.0, right)), "summary margin"), 1e-9, eps=1e-3)
    wrong = [_dec(3e-3)]
    m = 3e-3 / LSB
    just(lambda x: _ok(S.summary_checks("tt", _run(m + x, 0.0, wrong)), "summary margin"), 2e-5 * m + 1e-9, eps=1e-3)
    # the code error is a count: exact
    assert _ok(S.summary_checks("tt", _run(0.0, 2.0, right, codes=(7,))), "code error")
    for x in (1e-9, -1e-9, 1.0, -1.0):
        assert not _ok(S.summary_checks("tt", _run(0.0, 2.0 + x, right, codes=(7,))), "code error")
