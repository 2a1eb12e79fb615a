"""The SAR's static transfer (slope_pair.model.transfer): exact edges against a ramp, DNL/INL with the endpoint
fit, the hand-over step at code 128, input range, Monte Carlo statistics, the report of today's figures, and the
transfer of the specification's mutants (patches of tests/patches/model/ planted into a copy of the model)."""
import math
import re

import numpy as np
import pytest

from slope_pair.errors import SlopePairError
from slope_pair.model.sar import TODAY_COMPARATOR, TODAY_DAC_G, TODAY_WINDOWS, SarParams, cp_from_g, draw_chip, today
from slope_pair.model import sar, transfer
from slope_pair.model.transfer import (REPORT_COLUMNS, MonteCarlo, code_edges, handover_code, input_range, linearity,
                                       main, monte_carlo, offset_only_dnl_yield, report, report_row)
from slope_pair.spec import Spec

from planting import planted_module, planted_package

IDEAL = SarParams()
LSB = IDEAL.lsb
CODES = np.arange(256)
NONIDEAL_FIELDS = dict(unit_sigma=0.01, top_plate_cp=cp_from_g(0.8463), vos_n=2e-3, vos_p=-1.5e-3, seed=3)
NONIDEAL = SarParams(**NONIDEAL_FIELDS)
# The specification's mutants of the SAR, each a patch a test plants into a copy of the model.
MUTANT_PATCHES = {
    "flipped_msb_select": "model/mutant_flipped_msb_select",
    "halved_msb_cap": "model/mutant_halved_msb_cap",
    "bit_order_swap": "model/mutant_bit_order_swap",
    "stuck_bit": "model/mutant_stuck_bit",
    "comparator_polarity_swap": "model/mutant_comparator_polarity_swap",
}


@pytest.fixture(scope="module")
def model_with(tmp_path_factory):
    """model_with(mutant): the (sar, transfer) modules of a copy of the model with that mutant's patch planted (one
    copy a mutant, made on first use), or the product's own for None."""
    planted = {None: (sar, transfer)}

    def get(name):
        if name not in planted:
            package = planted_package(MUTANT_PATCHES[name], tmp_path_factory.mktemp(name))
            planted[name] = planted_module(package, "model.sar"), planted_module(package, "model.transfer")
        return planted[name]

    return get


def test_exact_edges_of_an_ideal_sar_are_k_lsb():
    edges = code_edges(IDEAL)
    assert np.isnan(edges[0])
    assert np.array_equal(edges[1:], CODES[1:] * LSB)


def test_exact_edges_are_the_separating_decisions_threshold():
    # T_k = levels(k) + Vos / g of the half that decides k's trial: the nFET half's for k <= 128 (the MSB trial and
    # every trial below an MSB of 0), the pFET half's above.
    chip = draw_chip(NONIDEAL)
    half_offset = np.where(CODES <= 128, chip.vos_n, chip.vos_p)
    np.testing.assert_array_equal(code_edges(chip)[1:], (chip.levels + half_offset / chip.g)[1:])
    assert chip.g == pytest.approx(0.8463, rel=2e-3)  # the two arrays' mismatch moves it a little


@pytest.mark.parametrize("mutant, changes", [
    (None, {}),
    (None, dict(dac="bridge", bridge_error=0.02, cp_lsb_ratio=0.05)),
    (None, dict(unit_sigma=0.05)),  # large mismatch: missing codes
    (None, dict(vos_n=-0.02, vos_p=0.02)),  # 5.7 LSB apart the other way: missing codes at mid-scale
    (None, dict(window_n_low=0.3, window_p_high=0.7)),
    (None, dict(window_n_low=0.45, window_p_high=0.55, vos_n=-0.02, vos_p=0.02)),
    (None, dict(window_n_low=0.6)),  # the nFET half: the MSB trial (0.58 VDD) never decides: timeout 0
    (None, dict(window_n_low=0.55, timeout_decision=1)),  # decides the MSB for vin <= 0.53 VDD: timeout 1 above
    (None, dict(window_p_high=0.4, timeout_decision=1)),  # the pFET half only where vhold' <= 0.4 VDD: timeout 1
    (None, dict(window_p_high=0.3)),  # the pFET half only where vhold' <= 0.3 VDD: timeout 0
    ("flipped_msb_select", dict(window_n_low=0.3, window_p_high=0.7)),  # codes stick near the ends
    ("halved_msb_cap", {}),
    ("bit_order_swap", {}),
    ("stuck_bit", {}),
], ids=["nonideal", "bridge", "mismatch", "offsets", "windows", "narrow_windows", "n_window_binds",
        "n_window_binds_timeout_1", "p_window_binds", "p_window_binds_timeout_0", "flipped_select_windows",
        "halved_msb_cap", "bit_order_swap", "stuck_bit"])
def test_exact_edges_agree_with_the_ramp(mutant, changes, model_with):
    """NONIDEAL with the changes, on the product or (mutant) on a copy with the mutant's patch planted."""
    model_sar, model_transfer = model_with(mutant)
    chip = model_sar.draw_chip(model_sar.SarParams(**{**NONIDEAL_FIELDS, **changes}))
    exact, ramp = model_transfer.code_edges(chip), model_transfer.code_edges(chip, "ramp", points_per_lsb=64)
    step = LSB / 64
    assert np.max(np.abs(exact[1:] - ramp[1:])) <= step / 2 + 1e-12


def test_the_ramp_catches_a_swapped_bit_and_a_factor_of_two(model_with):
    exact = code_edges(draw_chip(NONIDEAL))
    step = LSB / 64
    for mutant, changes in (("bit_order_swap", {}), (None, dict(vos_n=2 * NONIDEAL.vos_n)),
                            (None, dict(vos_p=2 * NONIDEAL.vos_p)), ("halved_msb_cap", {})):
        model_sar, model_transfer = model_with(mutant)
        wrong = model_sar.draw_chip(model_sar.SarParams(**{**NONIDEAL_FIELDS, **changes}))
        assert np.max(np.abs(model_transfer.code_edges(wrong, "ramp")[1:] - exact[1:])) > 10 * step


def test_exact_edges_refuse_a_non_monotonic_transfer(model_with):
    polarity_sar, polarity_transfer = model_with("comparator_polarity_swap")
    with pytest.raises(polarity_sar.SlopePairError, match="ramp"):
        polarity_transfer.code_edges(polarity_sar.SarParams())
    # A window edge between a trial's threshold and the node's end (an offset straddling the edge) splits a decision:
    with pytest.raises(SlopePairError, match="ramp"):  # nFET half, timeout 0: decides 1 from its threshold (7 LSB
        code_edges(IDEAL.with_(window_n_low=0.6, vos_n=-0.05))  # below the level) up to vin = 0.4 VDD only
    with pytest.raises(SlopePairError, match="ramp"):  # pFET half, timeout 1: 1 below vin = 0.6 VDD (no decision),
        code_edges(IDEAL.with_(window_p_high=0.4, vos_p=0.05, timeout_decision=1))  # 0 up to its threshold, 1 above
    with pytest.raises(SlopePairError, match="method"):
        code_edges(IDEAL, "histogram")
    with pytest.raises(SlopePairError):
        code_edges(IDEAL, "ramp", points_per_lsb=0)


def test_dnl_of_code_128_is_the_offset_difference():
    # The halves hand over at code 128: its lower edge is the MSB trial's (nFET half), its upper edge the pFET half's,
    # so its width is LSB + d with d = (Vos,p - Vos,n) / g. The endpoint fit's LSB is LSB + d/254 (T_1 = LSB +
    # Vos,n / g, T_255 = 255 LSB + Vos,p / g), so DNL[128] = (253/254) d / (LSB + d/254) exactly, = d/LSB within
    # 0.6 % for |d| <= 0.5 LSB; every other code is LSB wide: DNL = LSB / (LSB + d/254) - 1 (the fit's share).
    assert handover_code(8) == 128
    for cp in (0.0, cp_from_g(0.8463)):
        for vos_n, vos_p in ((1.5e-3, -1.0e-3), (-2.0e-3, 0.5e-3), (0.0, 3.0e-3)):
            params = IDEAL.with_(vos_n=vos_n, vos_p=vos_p, top_plate_cp=cp)
            d = (vos_p - vos_n) / params.g
            lin = linearity(code_edges(params))
            assert lin.dnl[128] == pytest.approx((253 / 254) * d / (LSB + d / 254), abs=1e-12)
            assert lin.dnl[128] == pytest.approx(d / LSB, rel=0.006)
            others = np.delete(lin.dnl[1:255], 127)
            np.testing.assert_allclose(others, LSB / (LSB + d / 254) - 1, rtol=0, atol=1e-12)
            assert lin.lsb_fit == pytest.approx(LSB + d / 254, rel=1e-12)
            k = np.arange(1, 256)
            expected_inl = ((k - 1) * LSB + np.where(k >= 129, d, 0.0)) / (LSB + d / 254) - (k - 1)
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


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("largest_first", [True, False])
def test_the_worst_dnl_and_inl_are_the_largest_magnitudes_in_either_order(sign, largest_first):
    """Codes 60, 120 and 180 off by a, b, c LSB with a + b + c = 0 (the endpoints stay put: LSB_fit = 1): one code
    0.4 off and two 0.2 the other way, the 0.4 first or last, with either sign. The worst |DNL| is 0.4 whichever
    sign it has and wherever it lies; the worst |INL| too (the INL steps by each code's DNL)."""
    widened = (-0.4, 0.2, 0.2) if largest_first else (0.2, 0.2, -0.4)
    edges = np.concatenate(([np.nan], CODES[1:] * 1.0))
    for code, d in zip((60, 120, 180), widened):
        edges[code + 1:] += sign * d
    lin = linearity(edges)
    assert lin.lsb_fit == pytest.approx(1.0, abs=1e-12)
    assert [lin.dnl[60], lin.dnl[120], lin.dnl[180]] == pytest.approx([sign * d for d in widened], abs=1e-12)
    assert lin.dnl_worst == pytest.approx(0.4, abs=1e-12)
    assert lin.inl_worst == pytest.approx(0.4, abs=1e-12)


def test_input_range():
    assert input_range(code_edges(IDEAL), IDEAL.vdd) == 1.0
    for cp in (0.05, 0.2, 0.3):  # both top plates' parasitic: no gain term, the full range (issue 8's DAC)
        assert input_range(code_edges(IDEAL.with_(top_plate_cp=cp)), IDEAL.vdd) == 1.0
    # Offsets at the comparator's inputs are divided by g on the way to vin: -2 LSB there is -2.36 LSB at g = 0.846.
    params = IDEAL.with_(vos_p=-2 * LSB, vos_n=-2 * LSB, top_plate_cp=cp_from_g(0.8463))
    assert input_range(code_edges(params), IDEAL.vdd) == pytest.approx(1 - 2 / 0.8463 / 256, abs=1e-12)
    # A pFET offset of +2 LSB moves T_1 to 3 LSB: the range loses 2 fitted LSB at the bottom.
    edges = code_edges(IDEAL.with_(vos_p=2 * LSB, vos_n=2 * LSB))
    assert input_range(edges, IDEAL.vdd) == pytest.approx(1 - 2 / 256, abs=1e-12)
    edges = code_edges(IDEAL.with_(vos_p=-2 * LSB, vos_n=-2 * LSB))  # the top end loses 2 LSB
    assert input_range(edges, IDEAL.vdd) == pytest.approx(1 - 2 / 256, abs=1e-12)


def test_monte_carlo_of_offsets_only():
    # sigma_n = 0.2 LSB, sigma_p = 0.3 LSB, no DAC mismatch: DNL[128] ~ N(0, 0.3606 * 253/254 LSB) per chip (the
    # fit's 1/254 correction); 2000 chips measure a sigma to 1.6 % (1 sigma), so 5 % is about 3 sigma.
    mc = monte_carlo(IDEAL.with_(vos_sigma_n=0.2 * LSB, vos_sigma_p=0.3 * LSB), chips=2000, seed=12)
    sigma_diff_lsb = math.hypot(0.2, 0.3)
    assert np.std(mc.dnl_mid, ddof=1) == pytest.approx(sigma_diff_lsb * 253 / 254, rel=0.05)
    assert abs(np.mean(mc.dnl_mid)) < 3 * sigma_diff_lsb / math.sqrt(2000)
    assert np.std(mc.vos_n, ddof=1) == pytest.approx(0.2 * LSB, rel=0.05)
    assert np.std(mc.vos_p, ddof=1) == pytest.approx(0.3 * LSB, rel=0.05)
    # Only code 128 moves, so the worst DNL is |DNL[128]| and the worst INL is about half of it (the step sits at
    # mid-scale of the endpoint line); a step below -1 LSB (code 128 missing, DNL -1) leaves the INL at |d|/2.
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
    # Code 127's width is C7 - (C0 + .. + C6 + C_dummy) + 1 unit of the DAC: sigma = unit_sigma * sqrt(256) units =
    # 0.16 LSB at unit_sigma = 1 %; the hold array's total scales every width alike (sigma 1 % / 16 of an LSB).
    # Code 128, the hand-over, is C0 wide: sigma 1 % of an LSB.
    params = IDEAL.with_(unit_sigma=0.01, top_plate_cp=cp_from_g(0.8463))
    mc = monte_carlo(params, chips=2000, seed=13)
    assert np.std(mc.dnl_mid, ddof=1) == pytest.approx(0.01, rel=0.1)
    assert np.all(mc.vos_n == 0) and np.all(mc.vos_p == 0)
    rng = np.random.default_rng(13)
    dnl_127 = [linearity(code_edges(draw_chip(params, rng))).dnl[127] for _ in range(2000)]
    assert np.std(dnl_127, ddof=1) == pytest.approx(0.01 * 16, rel=0.07)
    np.testing.assert_array_less(np.abs(mc.dnl_mid), mc.dnl_worst + 1e-15)


def test_monte_carlo_is_seeded_and_the_ramp_method_agrees():
    params = IDEAL.with_(vos_sigma_n=1e-3, vos_sigma_p=1e-3, unit_sigma=0.005)
    first, again = monte_carlo(params, 50, seed=3), monte_carlo(params, 50, seed=3)
    assert np.array_equal(first.dnl_max, again.dnl_max) and first.seed == 3
    assert not np.array_equal(first.dnl_max, monte_carlo(params, 50, seed=4).dnl_max)
    ramp = monte_carlo(params, 50, seed=3, method="ramp", points_per_lsb=64)
    # Each edge within half a ramp step, so each width within one step (1/64 LSB) over an LSB_fit within 1 % of LSB.
    np.testing.assert_allclose(ramp.dnl_mid, first.dnl_mid, rtol=0, atol=1.02 / 64)
    np.testing.assert_allclose(ramp.dnl_max, first.dnl_max, rtol=0, atol=1.02 / 64)
    with pytest.raises(SlopePairError):
        monte_carlo(params, 1)


def test_monte_carlo_statistics_of_planted_chips():
    # Four chips: 0 inside both rows, 1 exactly on every limit (inclusive: passes), 2 with a DNL below -0.5, 3 with
    # its DNL inside but an INL of 1.2.
    zeros = np.zeros(4)
    mc = MonteCarlo(IDEAL, 4, 0, "exact", vos_n=zeros, vos_p=zeros,
                    dnl_min=np.array([-0.2, -0.5, -0.6, -0.1]), dnl_max=np.array([0.1, 0.5, 0.2, 0.3]),
                    inl_min=np.array([-0.3, -1.0, -0.2, -0.4]), inl_max=np.array([0.4, 1.0, 0.1, 1.2]),
                    dnl_mid=zeros, input_range=np.ones(4))
    assert mc.dnl_worst.tolist() == [0.2, 0.5, 0.6, 0.3]
    assert mc.inl_worst.tolist() == [0.4, 1.0, 0.2, 1.2]
    assert mc.dnl_yield() == 0.75 and mc.binding_yield() == 0.5
    mean, three_sigma = mc.mean_3sigma(np.array([1.0, 2.0, 3.0, 4.0]))
    assert mean == 2.5 and three_sigma == pytest.approx(3 * math.sqrt(5 / 3), rel=1e-12)  # sample sigma: 5 / (n - 1)
    assert offset_only_dnl_yield(0.5) == pytest.approx(0.6826894921370859, rel=1e-12)  # P(|Z| <= 1)
    assert offset_only_dnl_yield(0.25, 0.5) == pytest.approx(0.9544997361036416, rel=1e-12)  # P(|Z| <= 2)


@pytest.mark.parametrize("narrowest_first", [True, False])
def test_the_reports_worst_range_is_the_narrowest_chips_in_either_order(narrowest_first):
    """The report's row from planted chips: "range worst" is the narrowest input range of any chip, first or last
    of them; the worst |DNL| and |INL| columns average each chip's larger magnitude."""
    ranges = np.array([0.9712, 0.9987, 0.9954])
    ranges = ranges if narrowest_first else ranges[::-1]
    zeros = np.zeros(3)
    mc = MonteCarlo(today("tt"), 3, 0, "exact", vos_n=zeros, vos_p=zeros,
                    dnl_min=np.array([-0.3, -0.1, -0.2]), dnl_max=np.array([0.1, 0.2, 0.2]),
                    inl_min=np.array([-0.4, -0.2, -0.1]), inl_max=np.array([0.2, 0.3, 0.1]),
                    dnl_mid=zeros, input_range=ranges)
    row = dict(zip(REPORT_COLUMNS, report_row("tt", "extracted", 0.3511, mc)))
    assert row["range worst"] == "0.9712 VDD"
    assert row["worst |DNL| mean +- 3s"].startswith(f"{np.mean([0.3, 0.2, 0.2]):.3f} +- ")
    assert row["worst |INL| mean +- 3s"].startswith(f"{np.mean([0.4, 0.3, 0.1]):.3f} +- ")


# The view of the larger sigma(Vos,n - Vos,p) in the committed datasheet, per CI corner.
WORSE_VIEW = {"tt": "extracted", "ss_cold": "extracted", "ff_hot": "schematic"}
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


def report_table(text):
    """{corner: {column: cell}} of the report's table (columns are separated by two or more spaces)."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("corner "))
    header = re.split(r"\s{2,}", lines[start])
    table = {}
    for line in lines[start + 1:]:
        if not line:
            break
        cells = re.split(r"\s{2,}", line)
        assert len(cells) == len(header), line
        table[cells[0]] = dict(zip(header, cells))
    return table


def independent_figures(corner, view, chips, seed):
    """The report's figures for one corner, computed without slope_pair.model: each chip drawn in draw_chip's
    order (Vos,n, Vos,p, the DAC's 8 capacitors and its dummy, then the hold array's 9) from one generator, all chips
    at once; the edges from the two floating nodes' charge, vin = VDD S (C_H + C_p) / (C_H (C_D + C_p)) + Vos / g
    with g = C_H / (C_H + C_p) and Vos that of the half deciding k's trial (nFET for k <= 128, pFET above; today's
    windows never bind: the nFET half sees its inputs at or above VDD (1 - g/2), the pFET half at or below it); DNL,
    INL (endpoint fit), range and yields by their definitions."""
    window_n_low, window_p_high = TODAY_WINDOWS[corner]
    g_nominal = TODAY_DAC_G[corner]
    assert window_n_low < 1 - g_nominal / 2 - 0.01 and window_p_high > 1 - g_nominal / 2 + 0.01
    spec = Spec()
    vdd = spec.corners[corner].vdd
    lsb = spec.lsb(vdd)
    sigma_lsb = TODAY_COMPARATOR["cmp.offset_sigma_diff"][corner][view]
    s_n, s_p = (TODAY_COMPARATOR[row][corner][view] for row in ("cmp.offset_sigma_n", "cmp.offset_sigma_p"))
    sigma_n = sigma_lsb * lsb * s_n / math.hypot(s_n, s_p)
    sigma_p = sigma_lsb * lsb * s_p / math.hypot(s_n, s_p)
    z = np.random.default_rng(seed).standard_normal((chips, 20))
    nominal = np.array([1, 2, 4, 8, 16, 32, 64, 128, 1.0])
    unit_sigma = 4.7e-3 / (1.25 + 0.15)  # the kit's MIM mismatch on the 1.25 um unit's effective area
    caps = nominal + unit_sigma * np.sqrt(nominal) * z[:, 2:11]
    hold = nominal + unit_sigma * np.sqrt(nominal) * z[:, 11:20]
    c_p = (1 / g_nominal - 1) * 256
    c_d, c_h = caps.sum(axis=1, keepdims=True), hold.sum(axis=1, keepdims=True)
    g = c_h / (c_h + c_p)
    k = np.arange(1, 256)
    units = caps[:, :8] @ ((k[:, None] >> np.arange(8)) & 1).T
    edges = vdd * units * (c_h + c_p) / (c_h * (c_d + c_p))
    edges += np.where(k <= 128, sigma_n * z[:, :1], sigma_p * z[:, 1:2]) / g
    fit = (edges[:, -1] - edges[:, 0]) / 254
    dnl = np.maximum(np.diff(edges, axis=1) / fit[:, None] - 1, -1)
    inl = (edges - edges[:, :1]) / fit[:, None] - np.arange(255)
    worst_dnl, worst_inl = np.abs(dnl).max(axis=1), np.abs(inl).max(axis=1)
    span = (np.minimum(edges[:, -1] + fit, vdd) - np.maximum(edges[:, 0] - fit, 0)) / vdd
    d_row, i_row = spec.rows["adc.dnl"], spec.rows["adc.inl"]
    dnl_ok = (dnl.min(axis=1) >= d_row.min) & (dnl.max(axis=1) <= d_row.max)
    inl_ok = (inl.min(axis=1) >= i_row.min) & (inl.max(axis=1) <= i_row.max)
    at_vin = sigma_lsb / g_nominal
    return {"VDD": [vdd], "sigma_diff": [sigma_lsb * lsb * 1e3, sigma_lsb], "at vin": [at_vin],
            "worst |DNL| mean +- 3s": [worst_dnl.mean(), 3 * worst_dnl.std(ddof=1)],
            "worst |INL| mean +- 3s": [worst_inl.mean(), 3 * worst_inl.std(ddof=1)],
            "range worst": [span.min()], "DNL yield": [100 * dnl_ok.mean()],
            "binding yield": [100 * (dnl_ok & inl_ok).mean()],
            "offset-only": [100 * math.erf(d_row.max / (at_vin * math.sqrt(2)))]}


def assert_report_is_recomputed(text, views, chips, seed):
    """Every figure of the report's table equals the independent computation to the last printed digit."""
    table = report_table(text)
    assert list(table) == list(views)
    for corner, view in views.items():
        row = table[corner]
        assert row["view"] == view
        for column, values in independent_figures(corner, view, chips, seed).items():
            printed = NUMBER.findall(row[column])
            assert len(printed) == len(values), (corner, column, row[column])
            for number, value in zip(printed, values):
                decimals = len(number.partition(".")[2])
                assert abs(float(number) - value) <= 0.5 * 10 ** -decimals + 1e-9, (corner, column, number, value)


def test_report_figures_are_recomputed_independently(capsys):
    assert main(["--chips", "200", "--seed", "5"]) == 0
    out = capsys.readouterr().out
    assert "200 chips a corner, seed 5" in out
    assert list(WORSE_VIEW) == Spec().corner_sets["ci"]
    assert_report_is_recomputed(out, WORSE_VIEW, 200, 5)


def test_report_uses_the_requested_view():
    text = report(["ss_cold", "tt"], chips=60, seed=1, view="schematic")
    assert_report_is_recomputed(text, {"ss_cold": "schematic", "tt": "schematic"}, 60, 1)


def test_report_refuses_bad_input_in_one_line(capsys):
    assert main(["--chips", "1", "--corner", "tt"]) == SlopePairError.exit_code
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: monte_carlo: chips must be") and captured.err.count("\n") == 1


def test_today_dnl_yield_matches_the_offset_step_alone():
    # Today's figures: the hand-over code 128 is one DAC unit wide (0.336 % of an LSB of mismatch) plus the offset
    # difference referred to vin, (Vos,p - Vos,n) / g; the DAC's own worst code (127, sigma 0.054 LSB) stays far from
    # 0.5 LSB, so the DNL yield is close to P(|N(0, sigma_diff / g)| <= 0.5 LSB) at every corner.
    for corner, sigma_lsb in (("tt", 0.3511), ("ff_hot", 0.2915)):
        mc = monte_carlo(today(corner), chips=1000, seed=1)
        assert abs(mc.dnl_yield() - offset_only_dnl_yield(sigma_lsb / TODAY_DAC_G[corner] * 253 / 254)) < 0.04
        assert np.all(mc.input_range > 0.98)
