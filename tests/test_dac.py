"""The DAC and sample-and-hold (blocks/dac): the arithmetic of both linearity methods, every second method's check fed
planted numbers (just inside and just past its tolerance, a factor of 2, a swapped bit, min for max), the hand
analysis's energy and mismatch arithmetic, the CACE datasheet against the spec, the planted schematic fault's
arithmetic; and (slow) the block's suite on each view at the CI corners (every row measured, recorded and agreeing
with its second method), the MSB capacitor halved failing dac.dnl, and CACE's tt parameters."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from slope_pair import REPO
from slope_pair.agree import sample_sigma
from slope_pair.benches import dac as D
from slope_pair.blocks import load_block
from slope_pair.model.transfer import linearity
from slope_pair.ngspice import SPICEINIT
from slope_pair.spec import Spec, load_results

SPEC = Spec()

VDD = 1.8
LSB = VDD / 256
IDEAL_W = 2.0 ** np.arange(8) / 256


def _ideal_edges():
    edges = np.arange(256) * LSB
    edges[0] = np.nan
    return edges


# ------------------------------------------------------------------------------------------------ arithmetic
def test_endpoint_linearity_of_ideal_edges_is_zero():
    dnl, inl, lsb_fit = D.endpoint_linearity(_ideal_edges())
    assert lsb_fit == pytest.approx(LSB, rel=1e-12)
    assert np.nanmax(np.abs(dnl)) < 1e-9 and np.nanmax(np.abs(inl)) < 1e-9
    assert math.isnan(dnl[0]) and math.isnan(dnl[255]) and math.isnan(inl[0])


def test_endpoint_linearity_of_one_moved_edge():
    edges = _ideal_edges()
    edges[100] += 0.3 * LSB  # an interior edge: the endpoint fit is unchanged
    dnl, inl, _ = D.endpoint_linearity(edges)
    assert dnl[99] == pytest.approx(0.3, abs=1e-9) and dnl[100] == pytest.approx(-0.3, abs=1e-9)
    assert inl[100] == pytest.approx(0.3, abs=1e-9) and abs(inl[99]) < 1e-9 and abs(inl[101]) < 1e-9


def test_endpoint_linearity_is_the_behavioural_views_definition():
    rng = np.random.default_rng(8)
    edges = _ideal_edges() + rng.normal(0, 0.2 * LSB, 256)
    dnl, inl, lsb_fit = D.endpoint_linearity(edges)
    model = linearity(edges)
    assert lsb_fit == pytest.approx(model.lsb_fit, rel=1e-12)
    assert np.allclose(dnl[1:255], model.dnl[1:255], atol=1e-12) and np.allclose(inl[1:], model.inl[1:], atol=1e-12)


def test_edges_from_levels_recovers_planted_dac_errors():
    """A hold node falling as VDD - g vin (g = 0.85) and a DAC whose code k sits e_k LSB off: T_k - k LSB = e_k."""
    g = 0.85
    vin = np.arange(256) * LSB
    errors = np.random.default_rng(2).normal(0, 0.05, 256)
    h = VDD - g * vin + 2e-3  # a pedestal on both nodes cancels
    d = VDD - g * (vin + errors * LSB) + 2e-3
    edges = D.edges_from_levels(vin, d, h)
    assert np.allclose((edges[1:] - vin[1:]) / LSB, errors[1:], atol=1e-9)


def test_edges_from_levels_with_the_layouts_couplings():
    """vdac falling with the input as e vin (the hold's bottom plate coupling into it, e = 0.05) and vhold moved by the
    code (the bottom-plate wiring's coupling, c_k): method 1 takes both slopes before the code (d_hold, h_hold), g - e;
    the slope of the settled vhold (after the code) or ignoring d_hold moves the edges."""
    g, e = 0.85, 0.05
    vin = np.arange(256) * LSB
    rng = np.random.default_rng(3)
    errors = rng.normal(0, 0.05, 256)
    coupling = -1e-4 * (np.arange(256) >> 7) - 2e-5 * ((np.arange(256) >> 6) & 1)  # bits 7 and 6 pull vhold down
    d_hold = VDD + 2e-3 - e * vin
    h_hold = VDD + 2e-3 - g * vin
    h = h_hold + coupling
    # code k's level, measured at vin_k: vhold - vdac crosses zero at vin = (k + errors_k) LSB with slope g - e
    d = h - (g - e) * errors * LSB
    edges = D.edges_from_levels(vin, d, h, d_hold, h_hold)
    assert np.allclose((edges[1:] - vin[1:]) / LSB, errors[1:], atol=1e-9)
    for wrong in (D.edges_from_levels(vin, d, h), D.edges_from_levels(vin, d, h, d_hold)):
        assert not np.allclose((wrong[1:] - vin[1:]) / LSB, errors[1:], atol=1e-5)


def test_weights_with_coupling_between_the_arrays():
    """Bit i's plates move vdac by a_i and vhold by b_i; the hold's plate moves vhold by g and vdac by e: the edge of
    code k is where g T - e T = VDD sum_i b_i(k) (a_i - b_i)."""
    a = 0.846 * IDEAL_W * 1.01
    b = 0.02 * IDEAL_W[::-1]
    g, e, p = 0.80, 0.06, 1e-4
    td = np.concatenate(([p + e, p], p + e + a))  # state 0 hold (the hold's plate moves), 1 track, 2 + i bit i too
    th = np.concatenate(([p + g, p], p + g + b))
    w = D.weights_from_ac(td, th)
    assert np.allclose(w, (a - b) / (g - e), rtol=1e-12)


def test_weights_and_edges_from_ac():
    full = 0.846  # the hold array's transfer
    td = np.concatenate(([1e-4, 1e-4], 1e-4 + full * IDEAL_W))  # a parasitic to VSS in every state
    th = np.concatenate(([1e-4 + full, 1e-4], np.full(8, 1e-4 + full)))
    w = D.weights_from_ac(td, th)
    assert np.allclose(w, IDEAL_W, rtol=1e-12)
    edges = D.edges_from_weights(w, VDD)
    assert np.allclose(edges[1:], np.arange(1, 256) * LSB, rtol=1e-12)


def test_bad_inputs_are_one_line_errors():
    with pytest.raises(D.SlopePairError):
        D.endpoint_linearity(np.arange(100.0))
    with pytest.raises(D.SlopePairError):
        D.weights_from_ac(np.zeros(9), np.zeros(9))
    vin = np.arange(256) * LSB
    with pytest.raises(D.SlopePairError):  # a hold node rising with the input
        D.edges_from_levels(vin, VDD - vin, VDD + 0.0 * vin)


# ------------------------------------------------------------------------------------------------ agreement
def _agree(edges_1, edges_2):
    return all(a.ok for a in D.agreement("planted", edges_1, edges_2))


def test_agreement_passes_just_inside_and_fails_just_past_its_tolerance():
    base = D.edges_from_weights(IDEAL_W, VDD)
    for k in (2, 77, 128, 253):  # interior edges: moving one moves two DNLs and one INL by exactly as much
        inside = base.copy()
        inside[k] += D.AGREE_LSB * (1 - 1e-6) * LSB
        past = base.copy()
        past[k] += D.AGREE_LSB * (1 + 1e-6) * LSB
        assert _agree(inside, base), k
        assert not _agree(past, base), k


def test_agreement_catches_a_factor_of_two_and_a_swapped_bit():
    base = D.edges_from_weights(IDEAL_W, VDD)
    for bit in range(8):
        doubled = IDEAL_W.copy()
        doubled[bit] *= 2
        assert not _agree(base, D.edges_from_weights(doubled, VDD)), bit
        halved = IDEAL_W.copy()
        halved[bit] /= 2
        assert not _agree(base, D.edges_from_weights(halved, VDD)), bit
    for a in range(7):
        swapped = IDEAL_W.copy()
        swapped[[a, a + 1]] = swapped[[a + 1, a]]
        assert not _agree(base, D.edges_from_weights(swapped, VDD)), a


def test_agreement_never_passes_on_nan_or_a_short_set():
    base = D.edges_from_weights(IDEAL_W, VDD)
    bad = base.copy()
    bad[40] = np.nan
    assert not _agree(bad, base) and not _agree(base, bad)
    assert not all(a.ok for a in D.agreement("x", base[:100], base[:100]))  # not 2^bits edges


# ------------------------------------------------------------------------------------------------ hand analysis
def test_mim_unit_from_the_kit_model():
    # C = 2 fF/um^2 (W + 0.15)(L + 0.15); sigma = 0.47 % um / sqrt((W + 0.15)(L + 0.15))
    assert D.mim_capacitance(1.25, 1.25) == pytest.approx(3.92e-15, rel=1e-12)
    assert D.mim_sigma(1.25, 1.25) == pytest.approx(4.7e-3 / 1.4, rel=1e-12)


def test_conversion_energy_worked_by_hand():
    """Two bits (C, 2C) and a dummy C, no parasitic: code 0 costs (1 + 3/4) C VDD^2, code 3 (1 + 1/4) C VDD^2
    (README, switching energy); one bit: C VDD^2 / 2 for either code."""
    c = 1e-15
    assert D.conversion_energy(0, c, 0.0, VDD, bits=2) == pytest.approx(1.75 * c * VDD ** 2, rel=1e-12)
    assert D.conversion_energy(3, c, 0.0, VDD, bits=2) == pytest.approx(1.25 * c * VDD ** 2, rel=1e-12)
    for code in (0, 1):
        assert D.conversion_energy(code, c, 0.0, VDD, bits=1) == pytest.approx(0.5 * c * VDD ** 2, rel=1e-12)


def test_average_energy_of_the_chosen_array_is_below_the_aim():
    """The issue's aim: at most 3 pJ at tt; the chosen unit with the bench's top-plate parasitic gives about 2.1 pJ."""
    energy = D.average_conversion_energy(D.mim_capacitance(), 182e-15, VDD)
    assert 2.0e-12 < energy < 2.2e-12


# ------------------------------------------------------------------------------------------------ the rows' statistics
def test_mean_3sigma_and_worst_magnitude():
    values = [0.1, 0.2, 0.3, 0.4]
    assert D.mean_3sigma(values) == pytest.approx(0.25 + 3 * sample_sigma(values), rel=1e-12)
    assert D.mean_3sigma([0.07]) == 0.07
    assert D.mean_3sigma([]) == math.inf and D.mean_3sigma([0.1, math.nan]) == math.inf
    assert D.worst_magnitude([1e-5, -3e-5, 2e-5]) == -3e-5 and D.worst_magnitude([]) == math.inf


def _ok(checks):
    checks = checks if isinstance(checks, list) else [checks]
    return bool(checks) and all(c.ok for c in checks)


def test_statistic_check_inside_past_factor_two_and_min_for_max():
    rng = np.random.default_rng(30)
    ac = list(0.05 + 0.02 * rng.standard_normal(30))
    reported = D.mean_3sigma(ac)
    n = len(ac)
    # draw 0's settled-levels value moved by d moves the rebuilt statistic by d/n + 3 d-derived sigma change;
    # the check's tolerance is on the statistic itself: find the level value at the edge numerically
    def rebuilt(level):
        v = [level] + ac[1:]
        return sum(v) / n + 3 * sample_sigma(v)
    for sign in (1, -1):
        lo, hi = ac[0], ac[0] + sign * 1.0
        for _ in range(200):  # bisect the level value where |rebuilt - reported| = AGREE_LSB
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if abs(rebuilt(mid) - reported) < D.AGREE_LSB else (lo, mid)
        inside, past = ac[0] + (lo - ac[0]) * (1 - 1e-6), ac[0] + (lo - ac[0]) * (1 + 1e-6)
        assert _ok(D.statistic_check("x", reported, ac, {0: inside}))
        assert not _ok(D.statistic_check("x", reported, ac, {0: past}))
    assert _ok(D.statistic_check("x", reported, ac, {0: ac[0]}))
    assert not _ok(D.statistic_check("x", 2 * reported, ac, {0: ac[0]}))  # a factor of 2
    minus = float(np.mean(ac) - 3 * np.std(ac, ddof=1))
    assert not _ok(D.statistic_check("x", minus, ac, {0: ac[0]}))  # mean - 3 sigma for + 3 sigma
    assert not _ok(D.statistic_check("x", float(np.max(ac)), ac, {0: ac[0]}))  # the largest draw for the statistic
    assert not _ok(D.statistic_check("x", reported, ac, {}))  # no level draw: nothing compared
    assert not _ok(D.statistic_check("x", reported, ac, {40: 0.1}))


def test_worst_gain_check_catches_min_for_max_and_a_sign():
    gains = [2e-5, -7e-5, 5e-5]
    assert _ok(D.worst_gain_check("x", D.worst_magnitude(gains), gains))
    assert not _ok(D.worst_gain_check("x", 2e-5, gains))  # the smallest magnitude
    assert not _ok(D.worst_gain_check("x", 7e-5, gains))  # the sign lost
    assert not _ok(D.worst_gain_check("x", 5e-5, gains))  # the largest value, not magnitude
    assert not _ok(D.worst_gain_check("x", -7e-5, []))


def test_pedestal_check_inside_and_past():
    g, w0 = 0.846, 1 / 256 * (1 + 0.002)
    h0, d0 = VDD + 2.21e-3, VDD + 2.25e-3
    true = abs((VDD * w0 + (h0 - d0) / g) / LSB - 1)
    assert _ok(D.pedestal_check("x", true + D.PEDESTAL_AGREE * (1 - 1e-6), VDD, w0, h0, d0, g))
    assert not _ok(D.pedestal_check("x", true + D.PEDESTAL_AGREE * (1 + 1e-6), VDD, w0, h0, d0, g))
    big = abs((VDD * w0 + 0.3 * LSB) / LSB - 1)  # a pedestal difference of 0.3 LSB of input
    assert _ok(D.pedestal_check("x", big, VDD, w0, d0 + 0.3 * LSB * g, d0, g))
    assert not _ok(D.pedestal_check("x", 2 * big, VDD, w0, d0 + 0.3 * LSB * g, d0, g))  # a factor of 2
    assert not _ok(D.pedestal_check("x", big, VDD, w0, d0 + 0.3 * LSB * g, d0, 0.0))


# ------------------------------------------------------------------------------------------------ droop
def _droop_case(case, drift_lsb, g=0.846):
    """A hold transient whose vhold - vdac drifts linearly by drift_lsb (input-referred) from t1 to t2."""
    t = np.linspace(0, 12e-6, 601)
    d = np.full(t.size, 1.0)
    t1, t2 = 1.72e-6, 11.72e-6
    h = 1.0 + 0.01 + np.clip((t - t1) / (t2 - t1), 0, 1) * drift_lsb * LSB * g
    row = {"case": case, "d1": 1.0, "h1": 1.01, "d2": 1.0, "h2": 1.01 + drift_lsb * LSB * g}
    return row, {"time": t, "v(vdac)": d, "v(vhold)": h}, t1, t2


def test_droop_checks_inside_past_and_min_for_max():
    g = 0.846
    cases = [_droop_case(k, x) for k, x in enumerate([0.001, 0.004, 0.002])]
    rows, waves = [c[0] for c in cases], [c[1] for c in cases]
    t1, t2 = cases[0][2], cases[0][3]
    assert _ok(D.droop_checks("x", 0.004, rows, waves, t1, t2, g, LSB))
    assert D.droop_from_wave(waves[1], t1, t2, g, LSB) == pytest.approx(0.004, rel=1e-9)
    # one case's meas moved just inside / past the tolerance
    for scale, ok in ((1 - 1e-6, True), (1 + 1e-6, False)):
        moved = [dict(r) for r in rows]
        moved[0]["h2"] += D.PRINT_LSB * scale * LSB * g
        reported = max(abs((r["h2"] - r["d2"]) - (r["h1"] - r["d1"])) / g / LSB for r in moved)
        assert _ok(D.droop_checks("x", reported, moved, waves, t1, t2, g, LSB)) is ok
    big = [_droop_case(k, x) for k, x in enumerate([0.01, 0.04, 0.02])]
    rows, waves = [c[0] for c in big], [c[1] for c in big]
    assert not _ok(D.droop_checks("x", 0.01, rows, waves, t1, t2, g, LSB))  # the best case for the worst
    assert not _ok(D.droop_checks("x", 0.08, rows, waves, t1, t2, g, LSB))  # a factor of 2
    assert not _ok(D.droop_checks("x", 0.04, rows, waves[:2], t1, t2, g, LSB))  # a waveform missing


# ------------------------------------------------------------------------------------------------ settling
STEP_TEST = {"t_step": 2e-6, "t_sample": 1.5e-6, "t_gap": 10e-9, "t_code": 50e-9, "t_guard": 5e-9}
T_BIT = STEP_TEST["t_sample"] + 2 * STEP_TEST["t_gap"] + STEP_TEST["t_code"]  # the code's edge in a step


def _settling_wave(taus, points=4000):
    """An every-code waveform of len(taus) codes (code c in step c): vdac steps at the code's edge, vhold at the
    hold's (t_code earlier), each settling exponentially with time constant taus[c] (vdac falls by c x 3 mV, vhold by
    c x 2 mV)."""
    t_all, d_all, h_all = [], [], []
    for c, tau in enumerate(taus):
        t0 = c * STEP_TEST["t_step"]
        t = t0 + np.linspace(0, STEP_TEST["t_step"], points, endpoint=False)
        t_bit = t0 + T_BIT
        x = 1 - np.exp(-np.maximum(t - t_bit, 0.0) / tau)
        xh = 1 - np.exp(-np.maximum(t - t_bit + STEP_TEST["t_code"], 0.0) / tau)
        t_all.append(t)
        d_all.append(1.8 - c * 3e-3 * x)
        h_all.append(1.8 - c * 2e-3 * xh)
    return {"time": np.concatenate(t_all), "v(vdac)": np.concatenate(d_all), "v(vhold)": np.concatenate(h_all)}


def test_settling_from_wave_finds_the_exponential_crossing():
    # band = step / (2 c) for a step of c x 3 mV: exp(-t / tau) = 1 / (2 c) at t = tau ln(2 c)
    wave = _settling_wave([1e-9, 4e-9, 3e-9])
    for c, tau in ((1, 4e-9), (2, 3e-9)):
        t0 = c * STEP_TEST["t_step"]
        found, gap = D.settling_from_wave(wave["time"], wave["v(vdac)"], t0 + T_BIT - 1e-9, t0 + T_BIT,
                                          t0 + 2e-6 - 5e-9, c)
        assert found == pytest.approx(tau * math.log(2 * c), abs=2e-11) and gap == pytest.approx(5e-10, rel=1e-6)


def test_settling_checks_inside_past_and_min_for_max():
    taus = [1e-9, 4e-9, 3e-9, 6e-9]
    wave = _settling_wave(taus)
    codes = {"c": np.arange(4.0)}
    # the meas lines planted as the waveform's own crossings (the exponential's: tau ln(2 c), previous test)
    found = {}
    for node in ("v(vdac)", "v(vhold)"):
        found[node] = [0.0]
        for c in range(1, 4):
            t0 = c * STEP_TEST["t_step"]
            t_from = t0 + T_BIT - 1e-9 if node == "v(vdac)" else t0 + 1.5e-6 + 9e-9
            found[node].append(D.settling_from_wave(wave["time"], wave[node], t_from, t0 + T_BIT,
                                                    t0 + 2e-6 - 5e-9, c)[0])
    exact = {"d": np.array(found["v(vdac)"]), "h": np.array(found["v(vhold)"])}
    codes["tsd"], codes["tsh"] = exact["d"], exact["h"]
    worst = float(max(exact["d"]))
    assert _ok(D.settling_checks("x", worst, codes, wave, STEP_TEST))
    gap = 2e-6 / 4000  # the synthetic waveform's point spacing: the crossing's interval
    for scale, ok in ((1 - 1e-3, True), (1 + 1e-3, False)):
        moved = dict(codes, tsd=codes["tsd"].copy())
        moved["tsd"][2] += (gap + D.SETTLE_SLACK) * scale
        assert _ok(D.settling_checks("x", worst, moved, wave, STEP_TEST)) is ok
    assert not _ok(D.settling_checks("x", float(min(exact["d"][1:])), codes, wave, STEP_TEST))  # min for max
    assert not _ok(D.settling_checks("x", 2 * worst, codes, wave, STEP_TEST))  # a factor of 2


# ------------------------------------------------------------------------------------------------ energy
# Planted drivers' charges (C), of the shape the drivers bench measures at ff_hot on the schematic: a set returns or
# draws a few fC, a clear draws 4-37 fC, a closing group draws its bits' clears and 2.2 fC more a further bit (the
# code-dependent part). Their energy is 7-11 % of the capacitors' model at 1.8 V; scaled by 0.4, 3-4.6 % (tt's shape).
_SET_FC = [1.6, 1.2, 0.7, 0.3, 0.1, -1.2, -2.0, -2.8]
_CLEAR_FC = [5.9, 5.4, 5.0, 4.5, 4.1, 8.7, 17.7, 36.7]
_GROUP_EXTRA_FC = 2.2


def _driver_charges(scale=1.0, extra=_GROUP_EXTRA_FC, codes=None):
    charges = {("set", i): scale * q * 1e-15 for i, q in enumerate(_SET_FC)}
    charges.update({("clear", i): scale * q * 1e-15 for i, q in enumerate(_CLEAR_FC)})
    for g in D.closing_groups(codes if codes is not None else D.energy_codes()):
        ones = [i for i in range(8) if (g >> i) & 1]
        charges[("group", g)] = scale * (sum(_CLEAR_FC[i] for i in ones) + extra * (len(ones) - 1)) * 1e-15
    return charges


def _energy_rows(unit=D.mim_capacitance(), c_p=182e-15, base=3.7e-14, drivers=None, offset=0.0, codes=None):
    """Energy bench lines made of the hand model, the baseline, the drivers' energy of the planted charges and a
    further constant offset a conversion; each waveform a constant current carrying exactly the line's charge over
    1 us."""
    codes = codes if codes is not None else D.energy_codes()
    drivers = drivers if drivers is not None else _driver_charges()
    rows, waves = [], []
    for code in [-1] + codes:
        e = base + (0.0 if code < 0 else D.conversion_energy(code, unit, c_p, VDD)
                    + D.drivers_energy(code, drivers, VDD) + offset)
        q = -e / VDD
        rows.append({"code": float(code), "q": q, "e": e})
        t = np.linspace(0, 1e-6, 11)
        waves.append({"time": t, "i(vdd)": np.full(t.size, q / 1e-6)})
    return rows, waves


def _hand(rows, c_p=182e-15):
    return [D.conversion_energy(int(r["code"]), D.mim_capacitance(), c_p, VDD) for r in rows[1:]]


def _drivers(rows, charges=None):
    charges = charges if charges is not None else _driver_charges()
    return [D.drivers_energy(int(r["code"]), charges, VDD) for r in rows[1:]]


def _names(checks):
    return {c.name.split(": ")[-1]: c.ok for c in checks}


def _echecks(figure, rows, waves, hand, drivers):
    return D.energy_checks("x", figure, rows, waves, hand, drivers, vdd=VDD)


def test_energy_checks_pass_on_the_hand_model_and_catch_each_error():
    unit, c_p = D.mim_capacitance(), 182e-15
    rows, waves = _energy_rows()
    figure = float(np.mean([r["e"] for r in rows[1:]]))
    assert _ok(_echecks(figure, rows, waves, _hand(rows), _drivers(rows)))
    assert not _ok(_echecks(2 * figure, rows, waves, _hand(rows), _drivers(rows)))  # a factor of 2
    assert not _ok(_echecks(min(r["e"] for r in rows[1:]), rows, waves, _hand(rows), _drivers(rows)))  # min for mean
    assert not _ok(_echecks(figure, rows, waves, _hand(rows, 2 * c_p), _drivers(rows)))  # C_p doubled in the model
    assert not _ok(_echecks(figure, rows, waves, _hand(rows)[::-1], _drivers(rows)))  # the model's codes reversed
    # a swapped bit: one code's line from the code with its two top bits swapped
    swapped = [dict(r) for r in rows]
    k = next(i for i, r in enumerate(rows) if r["code"] >= 0 and (int(r["code"]) >> 6) & 1 != (int(r["code"]) >> 7) & 1)
    code = int(swapped[k]["code"])
    other = (code & 0x3F) | ((code >> 7) & 1) << 6 | ((code >> 6) & 1) << 7
    swapped[k]["e"] = (rows[k]["e"] - D.conversion_energy(code, unit, c_p, VDD)
                       + D.conversion_energy(other, unit, c_p, VDD))
    swapped[k]["q"] = -swapped[k]["e"] / VDD
    waves_sw = list(waves)
    waves_sw[k] = {"time": waves[k]["time"], "i(vdd)": np.full(11, swapped[k]["q"] / 1e-6)}
    fig_sw = float(np.mean([r["e"] for r in swapped[1:]]))
    assert not _ok(_echecks(fig_sw, swapped, waves_sw, _hand(rows), _drivers(rows)))
    # integ against the trapezoid: one line's charge just inside / past its tolerance
    for scale, ok in ((1 - 1e-3, True), (1 + 1e-3, False)):
        moved = [dict(r) for r in rows]
        moved[5]["q"] += (D.ENERGY_INTEG_REL * abs(moved[5]["q"]) + D.ENERGY_INTEG_ABS) * scale
        assert _names(_echecks(figure, moved, waves, _hand(rows), _drivers(rows)))["energy integ vs trapezoid"] is ok
    # a residual past the model's tolerance on every code (the same for all: the model check and the drivers' check
    # see it, the spread does not)
    rows_big, waves_big = _energy_rows(offset=(D.ENERGY_HAND_REL + 0.01) * 2.33e-12)
    fig_big = float(np.mean([r["e"] for r in rows_big[1:]]))
    names = _names(_echecks(fig_big, rows_big, waves_big, _hand(rows), _drivers(rows)))
    assert not names["energy vs charge model + drivers + baseline"] and names["energy residual the same for every code"]
    assert not _ok(_echecks(figure, rows[1:], waves[1:], _hand(rows)[1:], _drivers(rows)[1:]))  # no baseline
    assert not _ok(_echecks(figure, rows, waves, _hand(rows)[1:], _drivers(rows)))  # a model figure missing
    assert not _ok(_echecks(figure, rows, waves, _hand(rows), _drivers(rows)[1:]))  # a drivers' figure missing


def test_energy_model_check_just_inside_and_past_its_tolerance():
    """The residual on one code at hand_rel of the capacitors' model, just inside and just past (the drivers' term in
    the lines and in the model, so that only the planted residual is left)."""
    rows, waves = _energy_rows()
    hand, drivers = _hand(rows), _drivers(rows)
    for scale, ok in ((1 - 1e-6, True), (1 + 1e-6, False)):
        moved = [dict(r) for r in rows]
        moved[3]["e"] += D.ENERGY_HAND_REL * hand[2] * scale
        moved[3]["q"] = -moved[3]["e"] / VDD
        waves_m = list(waves)
        waves_m[3] = {"time": waves[3]["time"], "i(vdd)": np.full(11, moved[3]["q"] / 1e-6)}
        figure = float(np.mean([r["e"] for r in moved[1:]]))
        assert bool(_names(_echecks(figure, moved, waves_m, hand, drivers))[
            "energy vs charge model + drivers + baseline"]) is ok


def test_energy_spread_check_just_inside_and_past_its_tolerance():
    rows, waves = _energy_rows()
    hand, drivers = _hand(rows), _drivers(rows)
    tol = D.ENERGY_SPREAD_REL * float(np.mean(hand))
    for scale, ok in ((1 - 1e-6, True), (1 + 1e-6, False)):
        moved = [dict(r) for r in rows]
        moved[7]["e"] += tol * scale
        moved[7]["q"] = -moved[7]["e"] / VDD
        waves_m = list(waves)
        waves_m[7] = {"time": waves[7]["time"], "i(vdd)": np.full(11, moved[7]["q"] / 1e-6)}
        figure = float(np.mean([r["e"] for r in moved[1:]]))
        names = _names(_echecks(figure, moved, waves_m, hand, drivers))
        assert bool(names["energy residual the same for every code"]) is ok


def test_energy_drivers_check_just_inside_and_past_its_tolerance():
    rows, waves = _energy_rows()
    hand, drivers = _hand(rows), _drivers(rows)
    for k in (1, 9, 16):
        tol = D.ENERGY_DRIVERS_REL * drivers[k - 1] + VDD * D.ENERGY_INTEG_ABS
        for sign in (1, -1):
            for scale, ok in ((1 - 1e-6, True), (1 + 1e-6, False)):
                moved = [dict(r) for r in rows]
                moved[k]["e"] += sign * tol * scale
                moved[k]["q"] = -moved[k]["e"] / VDD
                waves_m = list(waves)
                waves_m[k] = {"time": waves[k]["time"], "i(vdd)": np.full(11, moved[k]["q"] / 1e-6)}
                figure = float(np.mean([r["e"] for r in moved[1:]]))
                names = _names(_echecks(figure, moved, waves_m, hand, drivers))
                assert bool(names["energy residual within the drivers' term's tolerance"]) is ok, (k, sign, scale)


@pytest.mark.parametrize("scale", [1.0, 0.4])  # ff_hot's shape (7-11 % of the model) and tt's (3-4.6 %)
def test_energy_checks_hold_the_drivers_term(scale):
    """The drivers' term left out, doubled, halved, of the wrong sign, its codes reversed, or its closing groups priced
    as their bits' single clears: some check fails, at either size of the term."""
    charges = _driver_charges(scale)
    rows, waves = _energy_rows(drivers=charges)
    figure = float(np.mean([r["e"] for r in rows[1:]]))
    hand, good = _hand(rows), _drivers(rows, charges)
    share = [d / h for d, h in zip(good, hand)]
    assert (min(share) > D.ENERGY_HAND_REL) if scale == 1.0 else (max(share) < D.ENERGY_HAND_REL)
    assert _ok(_echecks(figure, rows, waves, hand, good))
    for label, wrong in (("left out", [0.0] * len(good)), ("doubled", [2 * d for d in good]),
                         ("halved", [d / 2 for d in good]), ("sign", [-d for d in good])):
        assert not _ok(_echecks(figure, rows, waves, hand, wrong)), label
        assert not _names(_echecks(figure, rows, waves, hand, wrong))[
            "energy residual within the drivers' term's tolerance"], label
    assert not _names(_echecks(figure, rows, waves, hand, good[::-1]))["energy residual the same for every code"]
    singles = {k: v for k, v in charges.items() if k[0] != "group"}
    for g in D.closing_groups(D.energy_codes()):
        singles[("group", g)] = sum(charges[("clear", i)] for i in range(8) if (g >> i) & 1)
    no_interaction = _drivers(rows, singles)
    names = _names(_echecks(figure, rows, waves, hand, no_interaction))
    assert not names["energy residual the same for every code"] or scale != 1.0
    assert not _ok(_echecks(figure, rows, waves, hand, no_interaction)) or scale != 1.0


def test_drivers_energy_worked_by_hand():
    """Two bits: code 0 sets and clears each bit alone; code 2 sets bit 1, sets bit 0 and clears it (a 0 decision), and
    its closing clear is bit 1's single clear; code 3 closes with the group {1, 0}."""
    charges = {("set", 0): 1e-15, ("set", 1): 2e-15, ("clear", 0): 10e-15, ("clear", 1): 20e-15, ("group", 3): 35e-15}
    assert D.drivers_energy(0, charges, VDD, bits=2) == pytest.approx(VDD * 33e-15, rel=1e-12)
    assert D.drivers_energy(2, charges, VDD, bits=2) == pytest.approx(VDD * 33e-15, rel=1e-12)
    assert D.drivers_energy(3, charges, VDD, bits=2) == pytest.approx(VDD * 38e-15, rel=1e-12)
    assert D.drivers_energy(1, charges, VDD, bits=2) == pytest.approx(VDD * 33e-15, rel=1e-12)
    del charges[("group", 3)]
    with pytest.raises(D.SlopePairError):
        D.drivers_energy(3, charges, VDD, bits=2)
    # every 8-bit conversion sets each bit once and clears it once (singly or in its closing group)
    full = _driver_charges(extra=0.0, codes=list(range(256)))
    for code in (0, 1, 8, 127, 128, 200, 255):
        assert D.drivers_energy(code, full, VDD) == pytest.approx(VDD * (sum(_SET_FC) + sum(_CLEAR_FC)) * 1e-15,
                                                                  rel=1e-12)


def test_closing_groups_and_the_drivers_schedule():
    codes = D.energy_codes()
    assert D.closing_groups(codes) == sorted(c for c in codes if bin(c).count("1") >= 2)
    assert D.closing_groups([0, 1, 128]) == []
    s = D.drivers_settings()
    assert s["t_edge"] == D.ENERGY["t_edge"] and s["t_event"] == D.ENERGY["t_trial"] / 2
    times, words, t_stop = D.driver_schedule([24, 248], s)
    assert words == [128, 0, 64, 0, 32, 0, 16, 0, 8, 0, 4, 0, 2, 0, 1, 0, 24, 0, 248, 0]
    t0 = s["t_start"] + 3 * s["t_gap"] + s["t_quiet"]
    assert times == pytest.approx([t0 + k * s["t_event"] for k in range(20)])
    assert t_stop == pytest.approx(t0 + 20 * 50e-9)
    pwl = D.driver_pwl(times, words, VDD, 1e-9)
    numbers = [float(x) for x in pwl["pwl_d7"][4:-1].split()]
    assert numbers == pytest.approx([0, 0, times[0], 0, times[0] + 1e-9, VDD, times[1], VDD, times[1] + 1e-9, 0,
                                     times[18], 0, times[18] + 1e-9, VDD, times[19], VDD, times[19] + 1e-9, 0])
    assert "pwl_d4" in pwl and len(pwl) == 8


def test_window_charges_recover_planted_pulses_and_the_quiet_current():
    s = D.drivers_settings()
    times, words, t_stop = D.driver_schedule([24], s)
    t = np.linspace(0, t_stop, 200001)
    quiet = 0.2e-9
    planted = np.linspace(-5e-15, 40e-15, len(times))
    i = np.full(t.size, quiet)
    for tk, q in zip(times, planted):  # a 1 ns square pulse of charge q right after each event
        i += np.where((t >= tk) & (t < tk + 1e-9), q / 1e-9, 0.0)
    charges, found = D.window_charges({"time": t, "i(vdd)": -i}, times, s)
    assert found == pytest.approx(quiet, rel=1e-6)
    assert np.allclose(charges, planted, atol=2e-18)
    halved = D.window_charges({"time": t, "i(vdd)": -i / 2}, times, s)[0]
    assert not np.allclose(halved, planted, atol=1e-16)  # a factor of 2 on the current


def test_driver_charges_take_the_network_out_of_each_event():
    """Measured = the inserted network's charge of each event + a planted own charge: the planted charges come back,
    for single toggles and for a group; the network's charge left in (or doubled) does not."""
    unit, c_p = D.mim_capacitance(), 182e-15
    caps = {(f"bb{i}", "vdac"): unit * 2 ** i for i in range(8)}
    caps[("VDD", "vdac")] = unit
    caps[("VSS", "bb7")] = 40e-15
    caps[("VSS", "vhold")] = 180e-15
    network = D.CapNetwork(caps, VDD, c_p)
    s = D.drivers_settings()
    times, words, _ = D.driver_schedule([24, 248], s)
    own = _driver_charges(codes=[24, 248])
    mask = lambda w: np.array([(w >> i) & 1 for i in range(8)], dtype=bool)  # noqa: E731
    measured, before = [], 0
    for w in words:
        up, down = w & ~before, before & ~w
        key = ("set", up.bit_length() - 1) if up and bin(up).count("1") == 1 else \
            ("clear", down.bit_length() - 1) if down and bin(down).count("1") == 1 else \
            ("group", before) if down else None
        measured.append(network.transition_charge(mask(before), mask(w)) + (own[key] if key else 0.0))
        before = w
    got = D.driver_charges(words, measured, network)
    assert set(got) == set(own)
    for key in own:
        assert got[key] == pytest.approx(own[key], abs=1e-20), key
    # bit 7's clear takes the ideal array's charge plus its 40 fF to VSS at VDD
    assert network.transition_charge(mask(128), mask(0)) > 40e-15 * VDD
    doubled = D.CapNetwork({k: 2 * v for k, v in caps.items()}, VDD, c_p)
    assert abs(D.driver_charges(words, measured, doubled)[("clear", 7)] - own[("clear", 7)]) > 50e-15
    with pytest.raises(D.SlopePairError):
        D.driver_charges(words, measured[:-1], network)


def _hier_netlist(extra=""):
    units = "\n".join(f"XC{i} top bb{i} sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25 MF=1 m={2 ** i}" for i in range(8))
    drivers = "\n".join(f"XI{i} d{i} bb{i} VDD VSS inv" for i in range(8))
    return (".subckt dac_sh VDD VSS d0 d1 d2 d3 d4 d5 d6 d7 vdac vhold\n"
            "XDAC VDD VSS d0 d1 d2 d3 d4 d5 d6 d7 vdac dac8\n"
            "XCH vhold hb sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25 m=256\n"
            "C9 vdac vhold 2f\n.ends\n"
            f".subckt dac8 VDD VSS d0 d1 d2 d3 d4 d5 d6 d7 top\n{units}\n"
            "XCD top VDD sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25 MF=1 m=1\n"
            f"{drivers}\nXMR top rstb VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2\n{extra}.ends\n"
            ".subckt inv A Y VDD VSS\nXMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=0.84\n"
            "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\nC1 Y VSS\n+ 0.1f\n.ends\n")


def test_driver_netlist_keeps_the_transistors_and_inserts_the_models_capacitors(tmp_path):
    dut = tmp_path / "dac_sh.spice"
    dut.write_text(_hier_netlist())
    caps = D.netlist_capacitors(dut)
    out = tmp_path / "drv.spice"
    inserted = D.driver_netlist(dut, caps, out)
    text = out.read_text()
    assert "cap_mim" not in text and not re.search(r"^C(?!drv)", text, re.M)  # every capacitor of the model removed
    assert text.count("sky130_fd_pr__pfet_01v8") == 2 and "XI7 d7 bb7 VDD VSS inv" in text
    unit = D.mim_capacitance()
    want = {(f"bb{i}", "vdac"): unit * 2 ** i for i in range(8)}
    want[("VDD", "vdac")] = unit
    want[("VSS", "vdac")] = 2e-15  # vhold's coupling, its far end lumped to VSS
    want[("VSS", "bb0")] = 0.1e-15  # the inverter's C1 on Y, read through the instance
    for i in range(1, 8):
        want[("VSS", f"bb{i}")] = 0.1e-15
    want[("VSS", "vhold")] = D.LOAD["cload"]
    assert inserted == pytest.approx(want)
    dac8 = text[text.index(".subckt dac8"):text.index(".ends", text.index(".subckt dac8"))]
    assert f"bb7 top {unit * 128!r}" in dac8 and "Cdrv" in dac8  # in the subcircuit that holds the plates, local names
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt dac_sh VDD VSS d3 vdac\n"
                    + "\n".join(f"X{i} vdac x.bb{i} sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25" for i in range(8))
                    + "\nC0 x.bb3 d3 0.7f\nC1 x.bb3 x.hb 1.1f\nC2 x.bb2 x.bb3 15f\nC3 d3 d2 0.4f\n"
                      "X9 VSS d3 x.bb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    got = D.driver_netlist(flat, D.netlist_capacitors(flat), tmp_path / "flat_drv.spice")
    assert got[("bb3", "d3")] == pytest.approx(0.7e-15) and got[("VSS", "bb3")] == pytest.approx(1.1e-15)
    assert got[("bb2", "bb3")] == pytest.approx(15e-15) and not any("d2" in k for k in got)  # d2 touches no plate
    flat_text = (tmp_path / "flat_drv.spice").read_text()
    assert "Cdrv" in flat_text and "X9 VSS d3 x.bb3" in flat_text
    broken = tmp_path / "broken.spice"
    broken.write_text(_hier_netlist().replace("XC5 top bb5", "XC5 top bb4"))
    with pytest.raises(D.SlopePairError):
        D.driver_netlist(broken, D.netlist_capacitors(broken), tmp_path / "b.spice")


def test_charge_network_of_the_ideal_array_is_the_hand_model():
    """CapNetwork on the ideal array (bit i: 2^i units to vdac, the dummy to VDD, C_p to ground) gives
    conversion_energy for every code, and the fitted C_p reproduces its MSB step."""
    unit, c_p = D.mim_capacitance(), 182e-15
    caps = {(f"bb{i}", "vdac"): unit * 2 ** i for i in range(8)}
    caps[("VDD", "vdac")] = unit
    caps[("hb", "vhold")] = 256 * unit
    network = D.CapNetwork(caps, VDD, c_p)
    for code in (0, 1, 77, 128, 200, 255):
        assert network.energy(code) == pytest.approx(D.conversion_energy(code, unit, c_p, VDD), rel=1e-12)
    step = VDD * 128 * unit / (256 * unit + c_p)
    assert network.msb_step() == pytest.approx(step, rel=1e-12)
    assert D.fit_top_capacitance(caps, VDD, step) == pytest.approx(c_p, rel=1e-9)
    # a coupling from bit 7's plates to ground costs C VDD^2 once a conversion (the clear at the end or after a 0)
    coupled = dict(caps)
    coupled[("VSS", "bb7")] = 100e-15
    more = D.CapNetwork(coupled, VDD, c_p)
    for code in (0, 200):
        assert more.energy(code) - network.energy(code) == pytest.approx(100e-15 * VDD ** 2, rel=1e-9)


def test_netlist_capacitors_flattens_subcircuits_and_reads_extracted_names(tmp_path):
    hier = tmp_path / "hier.spice"
    hier.write_text(".subckt dac_sh VDD VSS vdac vhold\nXA VDD VSS vdac arr\nC1 vdac vhold 2f\n.ends\n"
                    ".subckt arr VDD VSS top\nXC0 top bb0 sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25 MF=1 m=2\n"
                    "XM top bb0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1\nC9 bb0 VSS 0.5f\n.ends\n")
    caps = D.netlist_capacitors(hier)
    assert caps == pytest.approx({("bb0", "vdac"): 2 * D.mim_capacitance(), ("vdac", "vhold"): 2e-15,
                                  ("VSS", "bb0"): 0.5e-15})
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt dac_sh VDD VSS vdac vhold\nX0 vdac dac_sh_swb_0.bb7 sky130_fd_pr__cap_mim_m3_1 l=1.25 "
                    "w=1.25\nC0 dac_sh_swb_0.bb7 dac_sh_swb_0.hb 5.0f\nC1 d2 d3 0\n+\n.ends\n")
    assert D.netlist_capacitors(flat) == pytest.approx({("bb7", "vdac"): D.mim_capacitance(), ("bb7", "hb"): 5e-15})


def test_energy_code_set_mean_is_the_uniform_mean():
    unit = D.mim_capacitance()
    full = D.average_conversion_energy(unit, 182e-15, VDD)
    subset = np.mean([D.conversion_energy(c, unit, 182e-15, VDD) for c in D.energy_codes()])
    assert abs(subset / full - 1) < 1e-3  # module notes: -0.085 %
    assert D.energy_codes() == list(range(8, 256, 16))


# ------------------------------------------------------------------------------------------------ kickback
# Issue 15's switches at tt (the on-resistance bench on the schematic, Ohm): sp_inv N / P on bits 0..4; one, two and
# four sp_drv on bits 5, 6, 7; MH in nine fingers. Issue 8's: one sp_inv a bit, MH 0.84/0.15.
R_SET_15 = [2849.7] * 5 + [2379.4, 1189.7, 594.9]
R_CLEAR_15 = [6382.9] * 5 + [2149.9, 1075.0, 537.5]
R_HOLD_15 = 264.4
R_SET_8, R_CLEAR_8, R_HOLD_8 = [2849.7] * 8, [6382.9] * 8, 1239.9
G_KICK = 0.8463


def test_r_eff_worked_by_hand():
    """R_eff = sum_i R_i (C_i / C_t)^2: bit 7 weighs 1/4, bit 6 1/16, bit 5 1/64, bits 0..4 together 341/65536; the held
    resistance is the nFETs' for a set bit, the pFETs' for a clear one (README, "Kickback")."""
    for bit, weight in ((7, 1 / 4), (6, 1 / 16), (5, 1 / 64), (0, 1 / 65536)):
        r_set = [0.0] * 8
        r_set[bit] = 1000.0
        assert D.r_eff(r_set, [0.0] * 8, 1 << bit) == pytest.approx(1000.0 * weight, rel=1e-12)
        assert D.r_eff(r_set, [0.0] * 8, 0) == 0.0  # a clear bit holds on its pFETs
    assert D.r_eff([0.0] * 8, [1.0] * 5 + [0.0] * 3, 0) == pytest.approx(341 / 65536, rel=1e-12)
    # issue 8: 2.12 kOhm at code 0 (every plate on its pFET), 0.95 kOhm at 255 (every plate on its nFET)
    assert D.r_eff(R_SET_8, R_CLEAR_8, 0) == pytest.approx(6382.9 * 21845 / 65536, rel=1e-12)
    assert round(D.r_eff(R_SET_8, R_CLEAR_8, 0)) == 2128 and round(D.r_eff(R_SET_8, R_CLEAR_8, 255)) == 950
    # issue 15: 268 Ohm at code 0, 275 Ohm at code 255, against MH's 264
    assert round(D.r_eff(R_SET_15, R_CLEAR_15, 0)) == 268 and round(D.r_eff(R_SET_15, R_CLEAR_15, 255)) == 275
    # code 128: bit 7 on its nFETs, the rest on their pFETs
    mixed = 594.9 / 4 + 1075.0 / 16 + 2149.9 / 64 + 6382.9 * 341 / 65536
    assert D.r_eff(R_SET_15, R_CLEAR_15, 128) == pytest.approx(mixed, rel=1e-12)
    for bad in ((R_SET_15[:7], R_CLEAR_15, 0), (R_SET_15, R_CLEAR_15, 256), (R_SET_15, R_CLEAR_15, -1)):
        with pytest.raises(D.SlopePairError):
            D.r_eff(*bad)


def test_kick_hand_ohms_and_current():
    """dV / I = g^2 (R_hold - R_eff,dac); the bench's figure is its dV over the kick's flat current q / (t_flat +
    t_edge) = 72 fC / 10 ns = 7.2 uA."""
    assert D.kick_current() == pytest.approx(7.2e-6, rel=1e-12)
    assert D.kick_current({"t_kflat": 19e-9}) == pytest.approx(3.6e-6, rel=1e-12)
    hand = D.kick_hand(R_HOLD_8, R_SET_8, R_CLEAR_8, 0, G_KICK)
    assert hand == pytest.approx(G_KICK ** 2 * (1239.9 - 6382.9 * 21845 / 65536), rel=1e-12)
    assert round(hand) == -636  # the issue 8 schematic's bench figure was -594 Ohm: bit 7 not settled (kick_settled)
    assert D.kick_ohms(-4.2747e-3, 7.2e-6) == pytest.approx(-593.7, abs=0.05)
    with pytest.raises(D.SlopePairError):
        D.kick_ohms(1e-3, 0.0)


def test_kick_gain_from_the_hold_levels_in_either_order():
    vin = np.array([0, 31, 128, 255]) * LSB
    hpre = VDD + 2.2e-3 - G_KICK * vin  # a pedestal moves every level alike
    assert D.kick_gain(vin, hpre) == pytest.approx(G_KICK, rel=1e-12)
    assert D.kick_gain(vin[::-1], hpre[::-1]) == pytest.approx(G_KICK, rel=1e-12)
    with pytest.raises(D.SlopePairError):
        D.kick_gain([0.5, 0.5], [1.0, 1.0])


def test_kick_range_in_either_order():
    values = [-4.27e-3, 1.45e-3, -0.05e-3, 0.3e-3]
    assert D.kick_range(values) == (-4.27e-3, 1.45e-3)
    assert D.kick_range(values[::-1]) == (-4.27e-3, 1.45e-3)
    assert D.kick_range(sorted(values)) == D.kick_range(sorted(values, reverse=True)) == (-4.27e-3, 1.45e-3)
    assert D.kick_range([]) == (math.inf, math.inf) and D.kick_range([1.0, math.nan]) == (math.inf, math.inf)


def _kick(bench, r_hold=R_HOLD_15, r_set=R_SET_15, r_clear=R_CLEAR_15, code=0, g=G_KICK):
    return D.kick_check("kick", bench, r_hold, r_set, r_clear, code, g)


def test_kick_check_just_inside_and_past_its_tolerance():
    """|bench - hand| <= 0.05 |hand| + 0.01 g^2 (R_hold + R_eff,dac) + 0.5 Ohm, on both sides, at a balanced code
    (issue 15) and at a planted imbalance (MH at four fingers: R_hold 594.9 Ohm)."""
    for r_hold, code in ((R_HOLD_15, 128), (594.9, 0), (R_HOLD_15, 31)):
        hand = D.kick_hand(r_hold, R_SET_15, R_CLEAR_15, code, G_KICK)
        tol = 0.05 * abs(hand) + 0.01 * G_KICK ** 2 * (r_hold + D.r_eff(R_SET_15, R_CLEAR_15, code)) + 0.5
        assert D.kick_tolerance(hand, r_hold, D.r_eff(R_SET_15, R_CLEAR_15, code), G_KICK) == pytest.approx(tol)
        for sign in (1, -1):
            assert _kick(hand + sign * (tol - 1e-6), r_hold, code=code).ok
            assert not _kick(hand + sign * (tol + 1e-6), r_hold, code=code).ok
    assert not _kick(math.nan).ok and not _kick(math.inf).ok


def test_kick_check_catches_a_factor_of_two_and_the_missing_g_squared():
    """On the planted imbalance (MH at four fingers, the bench's 227 Ohm at tt, code 0, against the formula's 234):
    R_hold or R_eff,dac doubled or halved, the squares of the weights or g^2 left out, all fail; the measured figure
    passes."""
    r_hold, bench = 594.9, 227.1
    assert _kick(bench, r_hold).ok
    assert not _kick(bench, 2 * r_hold).ok and not _kick(bench, r_hold / 2).ok
    for scale in (2.0, 0.5):
        assert not _kick(bench, r_hold, [scale * r for r in R_SET_15], [scale * r for r in R_CLEAR_15]).ok
    assert not _kick(bench, r_hold, g=1.0).ok  # g^2 left out
    unsquared = G_KICK ** 2 * (r_hold - sum(r * 2 ** i / 256 for i, r in enumerate(R_CLEAR_15)))
    assert not D.close("unsquared", bench, unsquared, abs_=D.kick_tolerance(unsquared, r_hold, 0, G_KICK)).ok
    # the issue 15 schematic at ss_cold, code 0 (-47.5 Ohm measured against -49.5): a doubled bit 7 fails too
    r_set = [3167.6] * 5 + [2530.6, 1265.3, 632.6]
    r_clear = [8381.9] * 5 + [2719.3, 1359.7, 679.8]
    assert D.kick_check("ss_cold", -47.46, 271.9, r_set, r_clear, 0, 0.8462).ok
    doubled = r_clear[:7] + [2 * r_clear[7]]
    assert not D.kick_check("ss_cold", -47.46, 271.9, r_set, doubled, 0, 0.8462).ok


def test_kick_settled_compares_issue_15_and_not_issue_8():
    """The slowest branch's R C against t_kflat / 2 = 4.5 ns at the limit exp(-t / tau) <= 1e-3: issue 15's slowest is
    a small bit's pFET (6.4 kOhm x 16 units = 0.40 ns at tt), issue 8's bit 7 on one sp_inv (6.4 kOhm x 128 units =
    3.2 ns) has not settled."""
    unit = D.mim_capacitance()
    tau_15 = D.kick_tau(R_HOLD_15, R_SET_15, R_CLEAR_15, 0, unit)
    assert tau_15 == pytest.approx(6382.9 * 16 * unit, rel=1e-12) and D.kick_settled(tau_15)
    tau_8 = D.kick_tau(R_HOLD_8, R_SET_8, R_CLEAR_8, 0, unit)
    assert tau_8 == pytest.approx(6382.9 * 128 * unit, rel=1e-12) and not D.kick_settled(tau_8)
    assert D.kick_tau(R_HOLD_8, R_SET_8, R_CLEAR_8, 128, unit) == pytest.approx(6382.9 * 64 * unit, rel=1e-12)
    assert D.kick_tau(5000.0, R_SET_15, R_CLEAR_15, 0, unit) == pytest.approx(5000.0 * 256 * unit, rel=1e-12)
    limit = 4.5e-9 / math.log(1e3)  # exp(-4.5 ns / tau) = 1e-3
    assert D.kick_settled(limit * (1 - 1e-9)) and not D.kick_settled(limit * (1 + 1e-9))
    assert not D.kick_settled(0.0)


def test_plate_nodes_hierarchical_flat_and_split(tmp_path):
    """ngspice's names of the bottom-plate nets inside the bench's x1: the schematic's subcircuit path, the C
    extraction's flat names; None for an RC extraction (a plate net split by resistors); a missing net is an error."""
    hier = tmp_path / "hier.spice"
    hier.write_text(_hier_netlist().replace("XCH vhold hb", "XSH VDD VSS hold vhold sh\nXCH vhold hb0")
                    .replace("vdac dac8\n", "vdac dac8 scale='1 * 1'\n")  # a quoted parameter with spaces
                    + ".subckt sh VDD VSS hold top\nXCH top hb sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25 m=256\n"
                      "XMH hb hold VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=9\n.ends\n")
    nodes = D.plate_nodes(hier)
    assert nodes == {**{f"bb{i}": f"x1.xdac.bb{i}" for i in range(8)}, "hb": "x1.xsh.hb"}
    flat = tmp_path / "flat.spice"
    body = "\n".join(f"X{i} vdac dac_sh_swb_0.bb{i} sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25" for i in range(8))
    flat.write_text(f".subckt dac_sh VDD VSS hold vdac vhold\n{body}\nX8 vhold dac_sh_swb_0.hb "
                    "sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25\nX9 dac_sh_swb_0.hb hold VSS VSS "
                    "sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\nC0 dac_sh_swb_0.bb7 VSS 1f\n.ends\n")
    assert D.plate_nodes(flat) == {**{f"bb{i}": f"x1.dac_sh_swb_0.bb{i}" for i in range(8)},
                                   "hb": "x1.dac_sh_swb_0.hb"}
    split = tmp_path / "rc.spice"
    split.write_text(flat.read_text().replace("C0 dac_sh_swb_0.bb7 VSS 1f",
                                              "R0 dac_sh_swb_0.bb7 dac_sh_swb_0.bb7.n1 12.5"))
    assert D.plate_nodes(split) is None
    missing = tmp_path / "missing.spice"
    missing.write_text(flat.read_text().replace("dac_sh_swb_0.bb3", "dac_sh_swb_0.bbx"))
    with pytest.raises(D.SlopePairError, match="bb3"):
        D.plate_nodes(missing)


def test_kick_and_ron_templates_take_every_placeholder_they_use():
    """Each placeholder of the two templates is filled by the runner (or is CACE's reserved name), and none is
    left over; the kick bench is not a CACE parameter."""
    from slope_pair.benches.bench import RESERVED

    corner = SPEC.corners["tt"]
    filled = {D.KICK_TB: set(D.kick_values(corner)),
              D.RON_TB: {"corner", "temperature", "vdd", "v_ds"} | {f"node_bb{i}" for i in range(8)} | {"node_hb"}}
    for template, values in filled.items():
        used = set(re.findall(r"CACE\\\{([A-Za-z_][A-Za-z0-9_]*)\\\}", template.read_text()))
        assert used - set(RESERVED) == values, template.name
    assert D.kick_values(corner)["codes"] == "0 1 31 64 127 128 191 255"
    with pytest.raises(D.SlopePairError):
        D.kick_values(corner, codes=[0, 256])
    with pytest.raises(D.SlopePairError):
        D.kick_values(corner, settings={"t_code": 390e-9})
    sheet = D.CACE_DATASHEET.read_text()
    assert "dac_kick_tb" not in sheet and "dac_ron_tb" not in sheet


# ------------------------------------------------------------------------------------------------ CACE datasheet
def test_cace_datasheet_is_the_one_the_spec_gives():
    assert D.CACE_DATASHEET.read_text() == D.cace_text(SPEC), "run: python -m slope_pair.benches.dac --write-cace"
    assert D.CACE_SPICEINIT.read_text() == SPICEINIT
    proc = subprocess.run([sys.executable, "-m", "slope_pair.benches.dac", "--check-cace"], cwd=REPO,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


def test_cace_limits_corners_and_placeholders():
    sheet = yaml.safe_load(D.CACE_DATASHEET.read_text())
    covered = set()
    for name, param in sheet["parameters"].items():
        family = next(f for f in D.CACE_FAMILIES if name.startswith(f + "_"))
        corner = SPEC.corners[name[len(family) + 1:]]
        conditions = {k: str(v["typical"]) for k, v in param["conditions"].items()}
        mismatch = family == "linearity_mc"
        assert conditions["corner"] == (corner.mismatch_process if mismatch else corner.process)
        assert float(conditions["temperature"]) == corner.temp and float(conditions["vdd"]) == corner.vdd
        assert param["tool"]["ngspice"]["variables"] == D.CACE_FAMILIES[family]["variables"]
        template = (D.CACE_DIR / "templates" / param["tool"]["ngspice"]["template"]).read_text()
        used = set(re.findall(r"CACE\\\{([A-Za-z_][A-Za-z0-9_]*)\\\}", template))
        assert used - {"PDK_ROOT", "PDK", "DUT_path", "simpath", "filename", "N"} == set(param["conditions"]), name
        for variable, entry in param["spec"].items():
            row = SPEC.rows[D.CACE_FAMILIES[family]["rows"][variable]]
            assert entry.get("minimum", {}).get("value") == row.min and entry.get("maximum", {}).get("value") == row.max
            for side in ("minimum", "maximum"):
                if side in entry:
                    assert entry[side].get("fail", True) is row.binding
            covered.add((row.id, corner.name))
    wanted = {(r, c) for r in D.ROWS for c in SPEC.rows[r].corners if c in SPEC.corner_sets["ci"]}
    assert covered == wanted


def test_cace_tt_parameters_are_one_of_each_bench_family():
    names = list(yaml.safe_load(D.CACE_DATASHEET.read_text())["parameters"])
    assert {n[:-len("_tt")] for n in names if n.endswith("_tt")} == set(D.CACE_FAMILIES)


# ------------------------------------------------------------------------------------------------ the planted fault
HALVED_MSB = "dac/schematic_halved_msb_cap"  # issue 18's MSB capacitor halved, in the schematic


def test_halved_msb_fault_halves_each_msb_units_effective_area(tmp_path):
    """The patch, planted into a copy: dac8's C7 (the MSB's 128 units) at exactly half the product unit's effective
    area (W + dw)(L + dw), the area the kit's capacitance and mismatch follow: half the capacitance, sqrt(2) the
    mismatch sigma. Nothing else in the DAC's schematics changes."""
    from fractions import Fraction

    from planted_schematics import by_name
    from planting import planted_tree

    tree = planted_tree(HALVED_MSB, tmp_path, parts=("blocks",))
    product, copy = REPO / "blocks" / "dac" / "xschem", tree / "blocks" / "dac" / "xschem"
    assert {p.name for p in copy.iterdir()} == {p.name for p in product.iterdir()}
    for path in product.iterdir():
        if path.name != "dac8.sch":
            assert (copy / path.name).read_text() == path.read_text(), path.name
    was, now = by_name(product / "dac8.sch"), by_name(copy / "dac8.sch")
    assert was.keys() == now.keys()
    changed = [n for n in was if {k: v[0] for k, v in was[n].attributes.items()} !=
               {k: v[0] for k, v in now[n].attributes.items()}]
    assert changed == ["C7[127:0]"]  # the MSB's units; C0 to C6 keep the product's unit
    a = {k: v[0] for k, v in was["C7[127:0]"].attributes.items()}
    b = {k: v[0] for k, v in now["C7[127:0]"].attributes.items()}
    assert {k: v for k, v in a.items() if k not in ("W", "L")} == {k: v for k, v in b.items() if k not in ("W", "L")}
    assert b["model"] == "cap_mim_m3_1" and b["MF"] == "1"
    assert (float(a["W"]), float(a["L"])) == (D.UNIT_W_UM, D.UNIT_L_UM)
    dw = Fraction(str(D.MIM_DW))
    w0, l0, w1, l1 = (Fraction(x) for x in (a["W"], a["L"], b["W"], b["L"]))
    assert 2 * (w1 + dw) * (l1 + dw) == (w0 + dw) * (l0 + dw), "the MSB unit's effective area is not half"
    assert D.mim_capacitance(float(w1), float(l1)) == pytest.approx(D.mim_capacitance() / 2, rel=1e-12)
    assert D.mim_sigma(float(w1), float(l1)) == pytest.approx(D.mim_sigma() * math.sqrt(2), rel=1e-12)


def test_the_flow_knows_the_dac_suite():
    from slope_pair.flow import _suite

    measure, checks, notes, draws, verifies = _suite("dac", long_form=False)
    assert verifies == {}  # every DAC second method must agree
    assert draws(SPEC) == D.DAC_SAMPLES["ci"] and _suite("dac", long_form=True)[3](SPEC) == D.DAC_SAMPLES["full"]
    assert checks is D.cross_checks and notes is D.datasheet_notes and callable(measure)


# ------------------------------------------------------------------------------------------------ transistor level
VIEWS = ["schematic", "extracted"]
LAYOUT_SCRIPT = load_block("dac").layout_script


@pytest.mark.slow
@pytest.mark.parametrize("view", VIEWS)
def test_every_dac_row_is_measured_recorded_and_agrees_with_its_second_method(dac_results, view):
    """The CI form (30 draws a corner, the every-code transient on the first; nominal devices; the energy bench) at
    the CI corners: every row of the suite measured at every corner and recorded for the unmet list, and every
    second method agreeing."""
    res = dac_results(view)
    measured = {(v.row, c) for c, v, _ in res.verdicts}
    assert measured == {(r, c) for r in D.ROWS for c in SPEC.corner_sets["ci"]}
    for c, v, _ in res.verdicts:
        assert math.isfinite(v.value), v.text
    recorded = {(r["row"], r["corner"]): r["value"] for r in load_results("dac") if r["view"] == view}
    for c, v, _ in res.verdicts:
        assert recorded[(v.row, c)] == pytest.approx(v.value, rel=1e-12), (v.row, c)
    checks = D.cross_checks(res, SPEC)
    for check in checks:
        print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
    assert checks and all(c.ok for c in checks), [f"{c.name}: {c.detail}" for c in checks if not c.ok]
    for name, mc in res.mc.items():  # the CI form: 30 draws, the first with every code
        assert len(mc.draws) == D.DAC_SAMPLES["ci"] and [d.index for d in mc.level_draws] == [0], name


@pytest.mark.slow
def test_halved_msb_capacitor_fails_dac_dnl():
    """The MSB's 128 units at half their area (the patch dac/schematic_halved_msb_cap planted into a copy of blocks/
    and netlisted from there): the CI form's Monte Carlo draws (the spec's seed, AC weights) give bit 7 the weight of
    bit 6 and dac.dnl fails at tt, by the suite's statistic and by the bench's own summary (CACE's row)."""
    from planted_schematics import netlist_planted
    from slope_pair.runs import run_dir

    dut = netlist_planted(HALVED_MSB, "dac", run_dir("test/dac_benches/fault_halved_msb_cap"))
    corner = SPEC.corners["tt"]
    run = D.codes_bench(dut, corner, D.DAC_SAMPLES["ci"], SPEC.seed, "test/dac_benches/fault_halved_msb_cap_codes",
                        level_draws=0)
    figures = D.mc_figures(run)
    verdict = SPEC.check("dac.dnl", figures["dac.dnl"])
    print(f"  halved_msb_cap: {verdict.text}; the bench's summary {run.summary['dnl']:.4g} LSB")
    assert not verdict.passed and not SPEC.check("dac.dnl", run.summary["dnl"]).passed
    for draw in run.draws:  # bit 7 now weighs what bit 6 does (each unit's mismatch apart)
        w = draw.weights()
        assert w[7] == pytest.approx(w[6], rel=0.02), draw.index


@pytest.mark.slow
def test_cace_tt_parameters_pass_on_the_schematic():
    """CACE's tt parameters (one of each bench family: the short AC Monte Carlo, every code's levels, the energy)
    end to end on the schematic; `python -m cace` on the whole sheet runs the other corners."""
    from slope_pair.runs import run_dir

    runs = run_dir("test/dac_benches/cace")
    cace = Path(sys.executable).with_name("cace")
    proc = subprocess.run([str(cace), D.CACE_DATASHEET.name, "-s", "schematic", "--no-progress-bar", "--no-plot",
                           "-j", "2", "-p", "*_tt", "--run-path", str(runs)], cwd=D.CACE_DIR, env=dict(os.environ),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = runs / "cace.log"
    log.write_text(proc.stdout + proc.stderr)
    summary = sorted(runs.glob("RUN_*/summary.md"))
    print(summary[-1].read_text() if summary else proc.stdout[-4000:])
    assert proc.returncode != 1, f"CACE tool error (log: {log})"
    assert proc.returncode == 0, f"CACE: a spec failed (exit {proc.returncode}; log: {log})"
    text = summary[-1].read_text()
    passed = [line for line in text.splitlines() if "Pass" in line]
    assert len(passed) == sum(len([r for r in f["rows"].values() if "tt" in SPEC.rows[r].corners])
                              for f in D.CACE_FAMILIES.values())


@pytest.mark.slow
def test_kick_bench_agrees_with_the_hand_formula_at_tt():
    """`python -m slope_pair.benches.dac --kick` at tt on the schematic (about 10 s on 2 cores): every code's dV / I
    against g^2 (R_hold - R_eff,dac) on the on-resistance bench's figures, within kick_tolerance (notes above
    KICK_HAND_REL; planted just inside and past in test_kick_check_just_inside_and_past_its_tolerance), and the same on
    the schematic with MH at four fingers instead of nine (R_hold 595 Ohm: a 230 Ohm imbalance, where g^2 and a factor
    of 2 each move the formula far past the tolerance). The balanced design stays within 20 Ohm."""
    from slope_pair.runs import run_dir

    dut = D.dut_netlist("test/dac_kick/dut")
    text = dut.read_text()
    narrow = re.sub(r"^(XMH hb hold VSS VSS sky130_fd_pr__nfet_01v8 L=0\.15) W=4\.5 nf=9 ", r"\1 W=2 nf=4 ", text,
                    flags=re.M)
    assert narrow.count("W=2 nf=4 ") == 1, "MH not found in the schematic netlist"
    narrowed = run_dir("test/dac_kick/narrow") / "dac_sh.spice"
    narrowed.write_text(narrow)
    corner = SPEC.corners["tt"]
    jobs = [(name, kind) for name in ("design", "narrow") for kind in ("kick", "ron")]
    duts = {"design": dut, "narrow": narrowed}

    def run(job):
        name, kind = job
        bench = D.kick_bench if kind == "kick" else D.ron_bench
        return bench(duts[name], corner, f"test/dac_kick/{name}_{kind}")

    from slope_pair.corners import run_all

    done = dict(zip(jobs, run_all(jobs, run)))
    for name in duts:
        runs = {"tt": (done[(name, "kick")], done[(name, "ron")])}
        print("\n" + D.format_kick(runs, duts[name]))
        checks = D.kick_checks(runs)
        for check in checks:
            print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
        assert len(checks) == len(D.KICK_CODES) and all(c.ok for c in checks), name
    design, narrow_run = done[("design", "kick")].ohms(), done[("narrow", "kick")].ohms()
    assert max(abs(x) for x in design) < 20
    assert min(narrow_run) > 150 and done[("narrow", "ron")].r_hold > 2 * done[("design", "ron")].r_hold
