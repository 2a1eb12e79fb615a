"""The SAR's static transfer (slope_pair.model.transfer): exact edges against a ramp, DNL/INL with the endpoint
fit, input range, Monte Carlo statistics, and the report of today's comparator figures."""
import math

import numpy as np
import pytest

from slope_pair.errors import SlopePairError
from slope_pair.model.sar import SarParams, draw_chip, today
from slope_pair.model.transfer import (code_edges, input_range, linearity, main, monte_carlo, offset_only_dnl_yield,
                                       input_span, ramp_inputs, report)

IDEAL = SarParams()
LSB = IDEAL.lsb
CODES = np.arange(256)
NONIDEAL = SarParams(unit_sigma=0.01, cp_ratio=0.05, vos_n=2e-3, vos_p=-1.5e-3, seed=3)


def test_exact_edges_of_an_ideal_sar_are_k_lsb():
    edges = code_edges(IDEAL)
    assert np.isnan(edges[0])
    assert np.array_equal(edges[1:], CODES[1:] * LSB)


def test_exact_edges_are_the_separating_decisions_threshold():
    # T_k = Vdac(k) + Vos of the half k's MSB selects (the MSB decision itself, k = 128, is the nFET half's).
    chip = draw_chip(NONIDEAL)
    half_offset = np.where(CODES >= 128, chip.vos_n, chip.vos_p)
    np.testing.assert_array_equal(code_edges(chip)[1:], (chip.levels + half_offset)[1:])


@pytest.mark.parametrize("params", [
    NONIDEAL,
    NONIDEAL.with_(dac="bridge", bridge_error=0.02, cp_lsb_ratio=0.05),
    NONIDEAL.with_(unit_sigma=0.05),  # large mismatch: missing codes
    NONIDEAL.with_(vos_n=-0.02, vos_p=0.02),  # 5.7 LSB apart the other way: missing codes at mid-scale
    NONIDEAL.with_(window_n_low=0.3, window_p_high=0.7),
    NONIDEAL.with_(window_n_low=0.45, window_p_high=0.55, vos_n=-0.02, vos_p=0.02),
    NONIDEAL.with_(window_n_low=0.6),  # the nFET half cannot decide the MSB below vin = 0.6 VDD: timeout 0
    NONIDEAL.with_(window_p_high=0.4, timeout_decision=1),  # the pFET half stops at 0.4 VDD: timeout 1
    NONIDEAL.with_(mutant="flipped_msb_select", window_n_low=0.3, window_p_high=0.7),  # codes stick past 0.7 VDD
    NONIDEAL.with_(mutant="halved_msb_cap"),
    NONIDEAL.with_(mutant="bit_order_swap"),
    NONIDEAL.with_(mutant="stuck_bit"),
], ids=["nonideal", "bridge", "mismatch", "offsets", "windows", "narrow_windows", "n_window_binds", "p_window_binds",
        "flipped_select_windows", "halved_msb_cap", "bit_order_swap", "stuck_bit"])
def test_exact_edges_agree_with_the_ramp(params):
    chip = draw_chip(params)
    exact, ramp = code_edges(chip), code_edges(chip, "ramp", points_per_lsb=64)
    step = LSB / 64
    assert np.max(np.abs(exact[1:] - ramp[1:])) <= step / 2 + 1e-12


def test_the_ramp_catches_a_swapped_bit_and_a_factor_of_two():
    exact = code_edges(draw_chip(NONIDEAL))
    step = LSB / 64
    for wrong in (NONIDEAL.with_(mutant="bit_order_swap"), NONIDEAL.with_(vos_n=2 * NONIDEAL.vos_n),
                  NONIDEAL.with_(cp_ratio=2 * NONIDEAL.cp_ratio)):
        assert np.max(np.abs(code_edges(draw_chip(wrong), "ramp")[1:] - exact[1:])) > 10 * step


def test_exact_edges_refuse_a_non_monotonic_transfer():
    with pytest.raises(SlopePairError, match="ramp"):
        code_edges(IDEAL.with_(mutant="comparator_polarity_swap"))
    # A window edge between a trial's level and its threshold (an offset straddling the edge) splits a decision:
    with pytest.raises(SlopePairError, match="ramp"):  # pFET half: threshold below 0.4 VDD, level above it
        code_edges(IDEAL.with_(window_p_high=0.4, vos_p=-0.05))
    with pytest.raises(SlopePairError, match="ramp"):  # nFET half with timeout 1: level below 0.6 VDD, threshold above
        code_edges(IDEAL.with_(window_n_low=0.6, vos_n=0.05, timeout_decision=1))
    with pytest.raises(SlopePairError, match="method"):
        code_edges(IDEAL, "histogram")
    with pytest.raises(SlopePairError):
        code_edges(IDEAL, "ramp", points_per_lsb=0)


def test_dnl_of_code_127_is_the_offset_difference():
    # Code 127's width is LSB + d (d = Vos,n - Vos,p); the endpoint fit's LSB is LSB + d/254 (T_1 = LSB + Vos,p,
    # T_255 = 255 LSB + Vos,n), so DNL[127] = (253/254) d / (LSB + d/254) exactly, = d/LSB within 0.6 % for
    # |d| <= 0.5 LSB; every other code is LSB wide: DNL = LSB / (LSB + d/254) - 1 (the fit's share of the step).
    for vos_n, vos_p in ((1.5e-3, -1.0e-3), (-2.0e-3, 0.5e-3), (0.0, 3.0e-3)):
        d = vos_n - vos_p
        lin = linearity(code_edges(IDEAL.with_(vos_n=vos_n, vos_p=vos_p)))
        assert lin.dnl[127] == pytest.approx((253 / 254) * d / (LSB + d / 254), abs=1e-12)
        assert lin.dnl[127] == pytest.approx(d / LSB, rel=0.006)
        others = np.delete(lin.dnl[1:255], 126)
        np.testing.assert_allclose(others, LSB / (LSB + d / 254) - 1, rtol=0, atol=1e-12)
        assert lin.lsb_fit == pytest.approx(LSB + d / 254, rel=1e-12)
        k = np.arange(1, 256)
        expected_inl = ((k - 1) * LSB + np.where(k >= 128, d, 0.0)) / (LSB + d / 254) - (k - 1)
        np.testing.assert_allclose(lin.inl[1:], expected_inl, atol=1e-9)


def test_linearity_of_a_planted_transfer():
    edges = np.concatenate(([np.nan], CODES[1:] * 1.0))  # LSB = 1 (any unit)
    edges[101:] += 0.3  # code 100 wider by 0.3 -> DNL +0.3 (the fit moves a little: recomputed below)
    edges[201:] -= 0.3  # code 200 narrower by 0.3
    edges[150] = edges[151]  # code 150 missing (zero width)
    edges[60], edges[61] = edges[61], edges[60]  # edges 60 and 61 swapped: code 60 of negative width
    lin = linearity(edges)
    lsb_fit = (edges[255] - edges[1]) / 254
    assert lsb_fit == 1.0 and lin.lsb_fit == 1.0  # the planted widenings cancel at the endpoints
    assert lin.dnl[100] == pytest.approx(0.3) and lin.dnl[200] == pytest.approx(-0.3)
    assert lin.dnl[150] == -1 and lin.dnl[149] == pytest.approx(1.0)
    assert lin.dnl[60] == -1 and lin.dnl[59] == pytest.approx(1.0) and lin.dnl[61] == pytest.approx(1.0)
    assert lin.missing.tolist() == [60, 150]
    assert np.isnan(lin.dnl[0]) and np.isnan(lin.dnl[255]) and np.isnan(lin.inl[0])
    assert lin.inl[1] == 0 and lin.inl[255] == pytest.approx(0)
    assert lin.inl[101] == pytest.approx(0.3) and lin.inl[150] == pytest.approx(1.3)
    assert lin.inl[60] == pytest.approx(1.0) and lin.inl[201] == pytest.approx(0.0)
    assert lin.dnl_worst == 1.0 and lin.inl_worst == pytest.approx(1.3)
    with pytest.raises(SlopePairError):
        linearity(edges[:100])
    flat = edges.copy()
    flat[255] = flat[1]
    with pytest.raises(SlopePairError):
        linearity(flat)


def test_input_range():
    assert input_range(code_edges(IDEAL), IDEAL.vdd) == 1.0
    for cp in (0.05, 0.2):
        assert input_range(code_edges(IDEAL.with_(cp_ratio=cp)), IDEAL.vdd) == pytest.approx(1 / (1 + cp), abs=1e-12)
    # A pFET offset of +2 LSB moves T_1 to 3 LSB: the range loses 2 fitted LSB at the bottom.
    edges = code_edges(IDEAL.with_(vos_p=2 * LSB, vos_n=2 * LSB))
    assert input_range(edges, IDEAL.vdd) == pytest.approx(1 - 2 / 256, abs=1e-12)
    edges = code_edges(IDEAL.with_(vos_p=-2 * LSB, vos_n=-2 * LSB))  # the top end loses 2 LSB
    assert input_range(edges, IDEAL.vdd) == pytest.approx(1 - 2 / 256, abs=1e-12)


def test_monte_carlo_of_offsets_only():
    # sigma_n = 0.2 LSB, sigma_p = 0.3 LSB, no DAC mismatch: DNL[127] ~ N(0, 0.3606 * 253/254 LSB) per chip (the
    # fit's 1/254 correction); 2000 chips measure a sigma to 1.6 % (1 sigma), so 5 % is about 3 sigma.
    mc = monte_carlo(IDEAL.with_(vos_sigma_n=0.2 * LSB, vos_sigma_p=0.3 * LSB), chips=2000, seed=12)
    sigma_diff_lsb = math.hypot(0.2, 0.3)
    assert np.std(mc.dnl_mid, ddof=1) == pytest.approx(sigma_diff_lsb * 253 / 254, rel=0.05)
    assert abs(np.mean(mc.dnl_mid)) < 3 * sigma_diff_lsb / math.sqrt(2000)
    assert np.std(mc.vos_n, ddof=1) == pytest.approx(0.2 * LSB, rel=0.05)
    assert np.std(mc.vos_p, ddof=1) == pytest.approx(0.3 * LSB, rel=0.05)
    # Only code 127 moves, so the worst DNL is |DNL[127]| and the worst INL is about half of it (the step sits at
    # mid-scale of the endpoint line); a step below -1 LSB (code 127 missing, DNL -1) leaves the INL at |d|/2.
    np.testing.assert_allclose(mc.dnl_worst, np.abs(mc.dnl_mid), atol=1e-9)
    present = mc.dnl_mid > -1
    assert 0 < np.sum(~present) < 20
    np.testing.assert_allclose(mc.inl_worst[present], np.abs(mc.dnl_mid[present]) / 2, rtol=0.01, atol=1e-9)
    assert np.all(mc.inl_worst[~present] > 0.5)
    expected_yield = offset_only_dnl_yield(sigma_diff_lsb * 253 / 254)  # 0.834
    assert abs(mc.dnl_yield() - expected_yield) < 0.03  # binomial standard error 0.008
    assert mc.binding_yield() == mc.dnl_yield()
    mean, three_sigma = mc.mean_3sigma(mc.dnl_worst)
    assert mean == pytest.approx(sigma_diff_lsb * math.sqrt(2 / math.pi), rel=0.05)  # E|N(0, s)| = s sqrt(2/pi)
    assert np.all(mc.input_range > 0.99)


def test_monte_carlo_of_dac_mismatch_only():
    # Code 127's width is C7 - (C0 + .. + C6 + C_term) + 1 unit: sigma = unit_sigma * sqrt(256) units = 0.16 LSB
    # at unit_sigma = 1 %.
    mc = monte_carlo(IDEAL.with_(unit_sigma=0.01), chips=2000, seed=13)
    assert np.std(mc.dnl_mid, ddof=1) == pytest.approx(0.01 * 16, rel=0.07)
    assert np.all(mc.vos_n == 0) and np.all(mc.vos_p == 0)


def test_monte_carlo_is_seeded_and_the_ramp_method_agrees():
    params = IDEAL.with_(vos_sigma_n=1e-3, vos_sigma_p=1e-3, unit_sigma=0.005)
    first, again = monte_carlo(params, 50, seed=3), monte_carlo(params, 50, seed=3)
    assert np.array_equal(first.dnl_max, again.dnl_max) and first.seed == 3
    assert not np.array_equal(first.dnl_max, monte_carlo(params, 50, seed=4).dnl_max)
    ramp = monte_carlo(params, 50, seed=3, method="ramp", points_per_lsb=64)
    np.testing.assert_allclose(ramp.dnl_mid, first.dnl_mid, atol=2 / 64)  # each width within one ramp step
    with pytest.raises(SlopePairError):
        monte_carlo(params, 1)


def test_report_prints_every_ci_corner_and_its_dnl_yield(capsys):
    assert main(["--chips", "200", "--seed", "5"]) == 0
    out = capsys.readouterr().out
    assert "200 chips a corner, seed 5" in out
    for corner in ("tt", "ss_cold", "ff_hot"):
        line = next(line for line in out.splitlines() if line.startswith(corner + " "))
        yields = [float(cell) for cell in line.split() if cell.replace(".", "").isdigit() and "." in cell][-3:]
        dnl_yield, binding_yield, offset_only = yields
        assert binding_yield <= dnl_yield and abs(dnl_yield - offset_only) < 10  # per cent, 200 chips
    assert "0.3511 LSB" in out and "0.3788 LSB" in out and "0.2915 LSB" in out


def test_today_dnl_yield_matches_the_offset_step_alone():
    # Today's figures: DAC mismatch at 0.12 % a unit adds about 0.02 LSB at mid-scale, so the DNL yield is close to
    # P(|N(0, sigma_diff)| <= 0.5 LSB) at every corner.
    for corner, sigma_lsb in (("tt", 0.3511), ("ff_hot", 0.2915)):
        mc = monte_carlo(today(corner), chips=1000, seed=1)
        assert abs(mc.dnl_yield() - offset_only_dnl_yield(sigma_lsb * 253 / 254)) < 0.04
        assert np.all(mc.input_range > 0.98)


def test_report_uses_the_requested_view():
    text = report(["tt"], chips=20, seed=1, view="schematic")
    assert "0.3289 LSB" in text and "schematic" in text
