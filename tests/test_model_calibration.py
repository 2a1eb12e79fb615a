"""The comparator halves' offset trim and its calibration (slope_pair.model.calibration): the trim formula and tables,
the search and its majority vote, saturation, the tie's error, drift between corners, a stuck element (a patch of
tests/patches/model/ planted into a copy of the model), the SAR hook, the report and bad input."""
import dataclasses
import inspect
import re

import numpy as np
import pytest

from slope_pair.errors import SlopePairError
from slope_pair.model import calibration
from slope_pair.model.calibration import (CAL_CODE, HALVES, REPORT_NOISE, REPORT_SIGMA, TRIM, TRIM_BITS,
                                          TRIM_WEIGHTS_MV, UNTRIMMED_CODE, VOTES, TrimParams, calibrate,
                                          calibrate_chip, calibrate_pair, calibrated_offsets, check_weights,
                                          corner_figures, main, out_of_range, report, residual, tie_decides,
                                          tie_level, trim_levels, trim_offset, trim_range, trim_step)
from slope_pair.model.sar import TODAY_COMPARATOR, TODAY_DAC_G, TODAY_WINDOWS, SarParams, draw_chip, today
from slope_pair.model.transfer import code_edges
from slope_pair.spec import Spec

from planting import planted_module, planted_package

SPEC = Spec()
# The trim's top element (bit 5) stuck at 0 or at 1: patches a test plants into a copy of the model.
STUCK_PATCHES = {0: "model/trim_top_element_stuck_at_0", 1: "model/trim_top_element_stuck_at_1"}
CODES = np.arange(2 ** TRIM_BITS)
TABLES = [(corner, half) for corner in TRIM_WEIGHTS_MV for half in HALVES]
SIGMA_DIFF_LIMIT = SPEC.rows["cmp.offset_sigma_diff"].max  # 0.1667 LSB


def largest_outn_code(vos0, weights, e_tie=0.0):
    """Brute force over every code: the largest code whose noise-free tied-input decision is outn (-e_tie <= Vos),
    0 when there is none (the search then drops every bit)."""
    levels = np.asarray(vos0)[..., None] + trim_levels(weights)  # Vos(c) for every chip and code
    outn = -e_tie <= levels
    return np.where(outn.any(axis=-1), (2 ** TRIM_BITS - 1) - np.argmax(outn[..., ::-1], axis=-1), 0)


@pytest.fixture(scope="module")
def stuck_calibration(tmp_path_factory):
    """{value: the calibration module of a copy of the model with the top trim element stuck at value}."""
    return {value: planted_module(planted_package(name, tmp_path_factory.mktemp(f"stuck_at_{value}")),
                                  "model.calibration")
            for value, name in STUCK_PATCHES.items()}


class ScriptedNoise:
    """An rng whose standard_normal gives the scripted z values in turn (each filling the requested shape)."""

    def __init__(self, values):
        self.values = list(values)
        self.shapes = []

    def standard_normal(self, shape):
        self.shapes.append(shape)
        return np.full(shape, self.values.pop(0), dtype=float)


def test_trim_offset_is_the_formula_and_falls_with_the_code():
    d = TRIM.weights("tt", "n")
    vos0 = 1.234e-3
    assert trim_offset(vos0, 0, d) == pytest.approx(vos0 + d.sum(), abs=1e-15)
    assert trim_offset(vos0, 63, d) == pytest.approx(vos0 - d.sum(), abs=1e-15)
    # Code 32 (the reset value): Vos0 - d5 + (d0 + .. + d4) = Vos0 - 0.276 mV with the tt nFET table.
    assert UNTRIMMED_CODE == 32
    assert trim_offset(vos0, UNTRIMMED_CODE, d) == pytest.approx(vos0 - 0.276e-3, abs=1e-12)
    assert trim_offset(vos0, 1, d) == pytest.approx(vos0 + d.sum() - 2 * d[0], abs=1e-15)
    # bit i alone against no bit: 2 d_i lower (a higher code makes the half say outp more readily)
    for i in range(TRIM_BITS):
        assert trim_offset(vos0, 1 << i, d) - trim_offset(vos0, 0, d) == pytest.approx(-2 * d[i], abs=1e-15)
    chips = np.array([-1e-3, 0.0, 2e-3])
    np.testing.assert_allclose(trim_offset(chips, np.array([0, 32, 63]), d),
                               chips + np.array([d.sum(), d.sum() - 2 * d[5], -d.sum()]), atol=1e-15)


@pytest.mark.parametrize("corner, half", TABLES)
def test_every_table_reaches_its_range_monotonically_without_gaps(corner, half):
    d = TRIM.weights(corner, half)
    levels = trim_levels(d)
    gaps = -np.diff(levels)
    assert np.all(gaps > 0)  # Vos falls strictly with the code: the search is an exact binary search
    assert trim_step(d) == pytest.approx(gaps.max(), rel=1e-12)
    lsb = SPEC.lsb(SPEC.corners[corner].vdd)
    assert trim_step(d) <= SPEC.rows["cmp.trim_step"].max * lsb  # 0.2 LSB
    up, down = trim_range(d)
    assert up == pytest.approx(2 * d[-1]) and down == pytest.approx(2 * (d.sum() - d[-1]))


def test_trim_step_is_the_residual_bound_for_a_redundant_table_too():
    # d2 < d0 + d1: truly sub-binary (Vos not monotonic in the code); the search still ends in [0, step).
    d = np.array([0.2, 0.4, 0.5, 1.0, 2.0, 4.0]) * 1e-3
    below = np.concatenate(([0.0], np.cumsum(d)[:-1]))
    assert trim_step(d) == pytest.approx(2 * max(d[0], np.max(d - below)))
    assert np.any(np.diff(trim_levels(d)) > 0)
    vos0 = np.random.default_rng(21).uniform(-d.sum() + 1e-5, d.sum() - 1e-5, 5000)
    left = residual(vos0, d)
    assert np.all((left >= 0) & (left < trim_step(d)))


@pytest.mark.parametrize("weights_mv, largest", [
    ((0.30, 0.35, 0.70, 1.40, 2.80, 5.60), 0.30),  # the largest gap is code 0 to 1: 2 d0
    ((0.10, 0.25, 0.80, 1.20, 2.40, 4.80), 0.45),  # bit 2's: 2 (d2 - d0 - d1)
    ((0.10, 0.25, 0.50, 1.00, 2.00, 4.50), 0.65),  # the top bit's, code 31 to 32: 2 (d5 - d0 - .. - d4)
], ids=["bottom", "middle", "top"])
def test_the_worst_residual_is_the_trim_step_wherever_the_largest_gap_lies(weights_mv, largest):
    """The calibration's worst residual, found by sweeping Vos0 across the trim's reach, is trim_step = twice the
    largest of d0 and d_i - (d0 + .. + d_(i-1)), whether the largest gap is the first, one in the middle or the last."""
    d = np.array(weights_mv) * 1e-3
    step = trim_step(d)
    assert step == pytest.approx(2 * largest * 1e-3, rel=1e-12)
    assert np.all(np.diff(trim_levels(d)) < 0)  # monotonic: the search is exact
    vos0 = np.linspace(-d.sum() + 1e-9, d.sum() - 1e-9, 400_001)
    left = residual(vos0, d)
    spacing = vos0[1] - vos0[0]
    assert np.all(left >= 0) and left.max() < step and left.max() > step - 2 * spacing


def test_the_reports_trim_range_is_the_smaller_reach_over_the_larger_datasheet_sigma():
    """The report's range cell: the smaller of the two reaches from code 32 (up, 2 d5, the smaller for the nFET table
    here; down, 2 (d0 + .. + d4), for the pFET one), in mV, in the report's sigma and in the datasheet's larger sigma
    of the two views (at tt the schematic's for the nFET half, the extracted view's for the pFET half)."""
    n_mv, p_mv = (0.5, 1.0, 2.0, 4.0, 8.0, 10.0), (0.25, 0.5, 1.0, 2.0, 4.0, 9.0)
    trim = TrimParams(weights_mv={"tt": {"n": n_mv, "p": p_mv}})
    assert trim_range(trim.weights("tt", "n")) == pytest.approx((20e-3, 31e-3))  # (up, down)
    assert trim_range(trim.weights("tt", "p")) == pytest.approx((18e-3, 15.5e-3))
    sheet_n, sheet_p = TODAY_COMPARATOR["cmp.offset_sigma_n"]["tt"], TODAY_COMPARATOR["cmp.offset_sigma_p"]["tt"]
    assert sheet_n["schematic"] == 1.787 > sheet_n["extracted"] and sheet_p["extracted"] == 1.978 > sheet_p["schematic"]
    text = report(chips=20, seed=1, trim=trim)
    row = next(line for line in text.splitlines() if line.startswith("tt ") and "sigma" in line)
    cells = re.split(r"\s{2,}", row)
    assert cells[4] == f"+-20.00 mV = {20 / 2.0:.2f} | {20 / 1.787:.2f} sigma"
    assert cells[6] == f"+-15.50 mV = {15.5 / 2.0:.2f} | {15.5 / 1.978:.2f} sigma"


@pytest.mark.parametrize("corner, half", TABLES)
def test_noise_free_search_finds_the_largest_code_deciding_outn(corner, half):
    d = TRIM.weights(corner, half)
    reach = d.sum()
    vos0 = np.random.default_rng(5).uniform(-1.2 * reach, 1.2 * reach, 5000)  # in range and beyond it
    code, decisions = calibrate(vos0, d)
    assert np.array_equal(code, largest_outn_code(vos0, d))
    assert np.all(decisions == 12)
    inside = ~out_of_range(vos0, d)
    assert 0.6 < np.mean(inside) < 0.95
    left = trim_offset(vos0, code, d)
    assert np.all((left[inside] >= 0) & (left[inside] < trim_step(d)))  # the bias: residual in [0, step)
    assert np.mean(left[inside]) > 0.3 * trim_step(d)
    # An exact tie decides outn (outp needs -e_tie > Vos strictly): the bit stays, residual exactly 0.
    ties = -trim_levels(d)[1:]
    tie_code, _ = calibrate(ties, d)
    assert np.array_equal(tie_code, CODES[1:])
    assert np.all(trim_offset(ties, tie_code, d) == 0.0)


def test_offsets_beyond_the_range_saturate_at_code_0_or_63():
    d = TRIM.weights("tt", "p")
    reach = d.sum()
    step = trim_step(d)
    low, high = np.array([-reach - 1e-3, -reach - 1e-6]), np.array([reach + step, reach + 1e-3, 0.1])
    assert np.all(calibrate(low, d)[0] == 0) and np.all(calibrate(high, d)[0] == 63)
    assert np.all(out_of_range(low, d)) and np.all(out_of_range(high, d))
    assert trim_offset(high, 63, d) == pytest.approx(high - reach)  # >= step: the rest stays
    # Code 63 itself still reaches the residual window just above the range: in range.
    assert int(calibrate(reach + 1e-6, d)[0]) == 63 and not out_of_range(reach + 1e-6, d)
    assert trim_offset(low, 0, d) == pytest.approx(low + reach)  # negative: the chip keeps offset + range
    just_inside = np.array([-reach + 1e-6, reach - 1e-6])
    assert np.array_equal(calibrate(just_inside, d)[0], [0, 62]) and not np.any(out_of_range(just_inside, d))


def test_decisions_stop_at_a_majority():
    d = TRIM.weights("tt", "n")
    vos0 = np.zeros((3, 4))
    for votes in (1, 3, 5):
        code, decisions = calibrate(vos0, d, noise=1e-3, votes=votes, rng=np.random.default_rng(0))
        assert code.shape == decisions.shape == (3, 4)
        assert np.all((decisions >= TRIM_BITS * (votes // 2 + 1)) & (decisions <= TRIM_BITS * votes))
        if votes > 1:
            assert np.any(decisions > TRIM_BITS * (votes // 2 + 1))  # splits took the extra votes
    # Without noise two equal decisions end each step of 3: 12 a half.
    assert VOTES == 3 and int(calibrate(0.0, d)[1]) == 12


def test_each_step_is_a_majority_of_fresh_votes():
    # z = -10 (with noise 1 V against mV offsets) forces outp, z = +10 outn. Per bit from the top the votes are
    # (p n n) keep, (p p n) drop, (n n n) keep, (p p p) drop, (n p n) keep, (n p p) drop: code 0b101010.
    p, n = -10.0, 10.0
    script = [p, n, n, p, p, n, n, n, n, p, p, p, n, p, n, n, p, p]
    rng = ScriptedNoise(script)
    code, decisions = calibrate(np.zeros(2), TRIM.weights("tt", "n"), noise=1.0, votes=3, rng=rng)
    # Decisions used: 3 (split) + 2 + 2 + 2 + 3 + 3 (a step stops at two equal votes); the draws stay 18 a chip.
    assert np.all(code == 0b101010) and np.all(decisions == 15)
    assert rng.shapes == [(2,)] * 18 and rng.values == []  # a fresh draw every vote, for every chip
    # A single vote a step follows each draw alone.
    rng = ScriptedNoise([p, n, n, p, n, p])
    assert int(calibrate(0.0, TRIM.weights("tt", "n"), noise=1.0, votes=1, rng=rng)[0]) == 0b011010


def test_noise_with_three_votes_stays_within_one_step():
    d = TRIM.weights("tt", "n")
    step = trim_step(d)
    vos0 = np.random.default_rng(8).normal(0, 2e-3, 4000)
    free = trim_offset(vos0, calibrate(vos0, d)[0], d)
    noisy = {votes: calibrate(vos0, d, noise=step / 2, votes=votes, rng=np.random.default_rng(9))[0]
             for votes in (1, 3)}
    left = trim_offset(vos0, noisy[3], d)
    assert np.mean(np.abs(left - free) <= step * (1 + 1e-9)) > 0.98
    exact = {votes: np.mean(trim_offset(vos0, code, d) == free) for votes, code in noisy.items()}
    assert 0.5 < exact[3] < 0.95 and exact[3] > exact[1] + 0.05  # the vote helps; the noise does show
    again = calibrate(vos0, d, noise=step / 2, rng=np.random.default_rng(9))[0]
    assert np.array_equal(again, noisy[3])  # seeded
    assert not np.array_equal(calibrate(vos0, d, noise=step / 2, rng=np.random.default_rng(10))[0], noisy[3])


def test_the_ties_error_is_calibrated_with_the_offset_and_cancels_in_the_difference():
    d_n, d_p = TRIM.weights("tt", "n"), TRIM.weights("tt", "p")
    rng = np.random.default_rng(12)
    vos0_n, vos0_p = rng.normal(0, 2e-3, 3000), rng.normal(0, 2e-3, 3000)
    e_tie = 1.3e-3
    code, _ = calibrate(vos0_n, d_n, e_tie=e_tie)
    assert np.array_equal(code, calibrate(vos0_n + e_tie, d_n)[0])
    assert np.array_equal(code, largest_outn_code(vos0_n, d_n, e_tie))
    left_n, left_p = calibrate_pair(vos0_n, vos0_p, e_tie=e_tie)
    inside = ~out_of_range(vos0_n + e_tie, d_n) & ~out_of_range(vos0_p + e_tie, d_p)
    assert np.all((left_n[inside] + e_tie >= 0) & (left_n[inside] + e_tie < trim_step(d_n)))
    assert np.mean(left_n) == pytest.approx(-e_tie, abs=0.3e-3)  # each half moves by -e_tie ...
    lsb = SPEC.lsb(1.8)
    assert np.std(left_n - left_p) < SIGMA_DIFF_LIMIT / 3 * lsb  # ... the difference does not
    assert abs(np.mean(left_n - left_p)) < 0.1e-3


def test_drift_is_one_minus_the_scale_times_the_offset():
    # A synthetic pair of tables, the second exactly 0.7 x the first: run there, a half keeps 0.3 Vos0 + 0.7 r_tt.
    base = {"n": TRIM_WEIGHTS_MV["tt"]["n"], "p": TRIM_WEIGHTS_MV["tt"]["p"]}
    trim = TrimParams(weights_mv={"tt": base, "ss_cold": {h: tuple(0.7 * x for x in base[h]) for h in HALVES}})
    vos0 = np.random.default_rng(14).normal(0, 2e-3, 2000)
    at_tt, _ = calibrate_pair(vos0, vos0, "tt", trim=trim)
    drifted, _ = calibrate_pair(vos0, vos0, "tt", "ss_cold", trim=trim)
    np.testing.assert_allclose(drifted, 0.3 * vos0 + 0.7 * at_tt, atol=1e-15)


def test_drift_from_tt_is_larger_than_calibrating_at_the_corner():
    rng = np.random.default_rng(15)
    vos0_n, vos0_p = rng.normal(0, 2e-3, 2000), rng.normal(0, 2e-3, 2000)
    for corner in ("ss_cold", "ff_hot"):
        here = np.subtract(*calibrate_pair(vos0_n, vos0_p, corner, noise_n=3e-4, noise_p=3e-4, rng=rng))
        drift = np.subtract(*calibrate_pair(vos0_n, vos0_p, "tt", corner, noise_n=3e-4, noise_p=3e-4, rng=rng))
        assert np.std(drift) > 1.5 * np.std(here)
    same = np.subtract(*calibrate_pair(vos0_n, vos0_p, "tt", "tt"))
    assert np.array_equal(same, np.subtract(*calibrate_pair(vos0_n, vos0_p, "tt")))


def test_a_stuck_top_element_corrects_one_sign_only_and_breaks_the_residual_sigma(stuck_calibration):
    """The planted copies of trim_top_element_stuck_at_0 and trim_top_element_stuck_at_1 on the tt nFET table."""
    d = TRIM.weights("tt", "n")
    vos0 = np.random.default_rng(16).normal(0, 2e-3, 2000)
    at_0, at_1 = stuck_calibration[0], stuck_calibration[1]
    # Stuck at 0: the reachable offsets all lie above Vos0, so a positive Vos0 is left (at least) as it was.
    left = at_0.residual(vos0, d)
    positive = vos0 > 0
    assert np.all(left[positive] >= vos0[positive])
    assert np.all((left[~positive & (vos0 > -2 * d.sum() + d[5])] < trim_step(d)))
    stuck_code, _ = at_0.calibrate(vos0, d)
    assert np.all(stuck_code[positive] == 0b111111)  # the register keeps trying; the element does not move
    # Stuck at 1: the mirror image.
    left = at_1.residual(vos0, d)
    assert np.all(left[~positive] <= vos0[~positive])
    # The spec statistic: sigma(Vos,n - Vos,p) in the tt LSB, healthy against the nFET half's element stuck at 1
    # (calibrate_pair's order: the nFET half, then the pFET half, from one generator).
    lsb = SPEC.lsb(1.8)
    vos0_p = np.random.default_rng(17).normal(0, 2e-3, 2000)
    healthy = np.subtract(*calibrate_pair(vos0, vos0_p, noise_n=3e-4, noise_p=3e-4, rng=np.random.default_rng(1)))
    rng = np.random.default_rng(1)
    stuck_n = at_1.residual(vos0, d, noise=3e-4, rng=rng)
    clean_p = residual(vos0_p, TRIM.weights("tt", "p"), noise=3e-4, rng=rng)
    stuck = stuck_n - clean_p
    assert np.std(healthy, ddof=1) < SIGMA_DIFF_LIMIT / 3 * lsb
    assert np.std(stuck, ddof=1) > SIGMA_DIFF_LIMIT * lsb
    assert np.mean(np.abs(stuck) > 0.5 * lsb) > 0.02 and not np.any(np.abs(healthy) > 0.5 * lsb)


def one_half_stuck(stuck_calibration, chips, seed, corners=("tt", "ss_cold", "ff_hot")):
    """{corner: {(half, value): Vos,n - Vos,p}} with that half's top element stuck at value (its calibration run in
    the planted copy, the other half's in the product), calibrated at the corner: the chips and the generator of
    corner_figures(chips, seed), which calibrates every corner cleanly first (tt, then the corners in turn) and then,
    corner by corner, each half stuck at 0 and at 1, nFET half before pFET half each time."""
    rng = np.random.default_rng(seed)
    vos0 = {"n": REPORT_SIGMA * rng.standard_normal(chips), "p": REPORT_SIGMA * rng.standard_normal(chips)}
    for corner in dict.fromkeys(("tt",) + tuple(corners)):
        for half in HALVES:
            calibrate(vos0[half], TRIM.weights(corner, half), REPORT_NOISE, TRIM.votes, rng)
    figures = {}
    for corner in corners:
        figures[corner] = {}
        for stuck_half in HALVES:
            for value in (0, 1):
                offset = {}
                for half in HALVES:
                    model = stuck_calibration[value] if half == stuck_half else calibration
                    d = TRIM.weights(corner, half)
                    code, _ = model.calibrate(vos0[half], d, REPORT_NOISE, TRIM.votes, rng)
                    offset[half] = model.trim_offset(vos0[half], code, d)
                figures[corner][(stuck_half, value)] = offset["n"] - offset["p"]
    return figures


def test_a_stuck_top_element_breaks_the_residual_sigma_at_every_corner(stuck_calibration):
    """The report's chips (2000, seed 3, Vos0 of 2 mV sigma a half, 0.3 mV of noise a decision), calibrated cleanly
    and with one half's top element stuck (the planted copies): the residual row cmp.offset_sigma_diff passes clean
    and fails, at every CI corner, with the worse of the four stuck cases (n or p, at 0 or at 1)."""
    clean = {fig.corner: fig for fig in corner_figures(chips=2000, seed=3)}
    stuck = one_half_stuck(stuck_calibration, chips=2000, seed=3)
    for corner, cases in stuck.items():
        lsb = SPEC.lsb(SPEC.corners[corner].vdd)
        assert np.std(clean[corner].calibrated, ddof=1) < SIGMA_DIFF_LIMIT / 3 * lsb
        assert max(np.std(cases[key], ddof=1) for key in cases) > SIGMA_DIFF_LIMIT * lsb, corner


def test_the_report_figures():
    figures = corner_figures(chips=2000, seed=3)
    assert [fig.corner for fig in figures] == ["tt", "ss_cold", "ff_hot"]
    by_corner = {fig.corner: fig for fig in figures}
    for fig in figures:
        lsb = SPEC.lsb(SPEC.corners[fig.corner].vdd)
        assert 0.35 < np.std(fig.untrimmed) / lsb < 0.5  # 2.83 mV untrimmed
        assert np.std(fig.calibrated, ddof=1) < SIGMA_DIFF_LIMIT / 3 * lsb
        assert fig.out_of_range == 0
    tt = by_corner["tt"]
    assert np.array_equal(tt.drift, tt.calibrated)  # at tt the drift is the calibration itself
    for corner in ("ss_cold", "ff_hot"):
        assert np.std(by_corner[corner].drift) > 1.5 * np.std(by_corner[corner].calibrated)
    again = corner_figures(chips=2000, seed=3)
    assert all(np.array_equal(a.calibrated, b.calibrated) for a, b in zip(figures, again))
    text = report(chips=200, seed=3)
    # The report holds no planted fault (a stuck element is a patch a test plants: trim_top_element_stuck_at_0, _1).
    assert "drift from tt" in text and "Planted" not in text and "stuck" not in text
    assert len(text.splitlines()) == 14


def test_main_prints_the_report_and_refuses_bad_options(capsys):
    assert main(["--chips", "100", "--seed", "1"]) == 0
    assert "calibrated here" in capsys.readouterr().out
    assert main(["--chips", "100", "--votes", "2"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error:") and err.count("\n") == 1


def test_a_sar_chip_takes_its_calibrated_offsets():
    params = SarParams(vos_sigma_n=2e-3, vos_sigma_p=2e-3, seed=4)
    chip = draw_chip(params)
    trimmed = calibrate_chip(chip)
    assert (chip.vos_n, chip.vos_p) == (draw_chip(params).vos_n, draw_chip(params).vos_p)  # the chip is kept
    assert trimmed.levels is chip.levels and trimmed.caps is chip.caps and trimmed.params is chip.params
    assert 0 <= trimmed.vos_n < trim_step(TRIM.weights("tt", "n"))
    assert 0 <= trimmed.vos_p < trim_step(TRIM.weights("tt", "p"))
    assert (trimmed.vos_n, trimmed.vos_p) == calibrated_offsets(params, chip.vos_n, chip.vos_p)
    assert dataclasses.replace(chip, vos_n=trimmed.vos_n, vos_p=trimmed.vos_p).vos_n == trimmed.vos_n
    # The hand-over code 128 is LSB + (Vos,p - Vos,n) / g wide (g = 1 here): calibrated, within one trim step of
    # the ideal LSB.
    width, untrimmed_width = np.diff(code_edges(trimmed))[128], np.diff(code_edges(chip))[128]
    assert width == pytest.approx(params.lsb + trimmed.vos_p - trimmed.vos_n, abs=1e-15)
    assert abs(width - params.lsb) < 0.42e-3 and abs(untrimmed_width - params.lsb) > 0.9e-3
    # The comparator noise of the SarParams, seeded by its noise_seed.
    noisy = params.with_(noise_n=3e-4, noise_p=3e-4, noise_seed=5)
    first = calibrated_offsets(noisy, np.full(500, chip.vos_n), np.full(500, chip.vos_p))
    again = calibrated_offsets(noisy, np.full(500, chip.vos_n), np.full(500, chip.vos_p))
    assert np.array_equal(first[0], again[0]) and np.unique(first[0]).size > 1


def test_the_calibration_ties_the_inputs_at_the_dacs_calibration_level():
    """Code 255 on the DAC with vdac tied to vhold: both at VDD (1 - g 255/512), the halves' hand-over level (0.578 VDD
    today; the DAC bench measured 0.5802 / 0.5798 / 0.5804 VDD), not mid-rail; both halves decide there at every CI
    corner."""
    assert CAL_CODE == 255
    for corner in TODAY_WINDOWS:
        params = today(corner)
        level = tie_level(params)
        assert level == pytest.approx(params.vdd * (1 - TODAY_DAC_G[corner] * 255 / 512), rel=1e-12)
        assert abs(level / params.vdd - 0.5802) < 0.003  # the bench's level within 0.3 % of VDD
        # half an LSB of the comparator's inputs above the MSB trial's level (code 255 of 512 against 128 of 256)
        assert level / params.vdd - (1 - params.g / 2) == pytest.approx(params.g / 512, rel=1e-9)
        assert tie_decides(params, level) == (True, True)
    # A drawn chip's own arrays: the DAC's step shared by both nodes, C_p on each.
    params = today("tt").with_(unit_sigma=0.01, seed=2)
    chip = draw_chip(params)
    c_p = params.top_plate_cp * 256
    expected = params.vdd - params.vdd * chip.caps[:8].sum() / (chip.caps.sum() + chip.hold_caps.sum() + 2 * c_p)
    assert tie_level(params, chip.caps, chip.hold_caps) == pytest.approx(expected, rel=1e-14)
    assert tie_level(SarParams(), code=0) == SarParams().vdd


def test_a_half_outside_its_window_at_the_tie_level_keeps_every_trim_bit():
    # A window that excludes the tie level (0.578 VDD): that half gives no decision, the search counts it as outn and
    # keeps every bit (code 63); the other half calibrates as usual.
    params = today("tt").with_(window_n_low=0.6, vos_sigma_n=0.0, vos_sigma_p=0.0)
    level = tie_level(params)
    assert tie_decides(params, level) == (False, True)
    vos_n, vos_p = calibrated_offsets(params, 1e-3, -1e-3)
    d_n, d_p = TRIM.weights("tt", "n"), TRIM.weights("tt", "p")
    assert vos_n == pytest.approx(float(trim_offset(1e-3, 63, d_n)))
    assert 0 <= vos_p < trim_step(d_p)
    # At today's windows the same chip calibrates both halves; at the old mid-rail level it would too (the level
    # matters where a window edge lies between the two).
    assert tie_decides(params.with_(window_n_low=0.55), level) == (True, True)
    assert tie_decides(params.with_(window_n_low=0.55), params.vdd / 2) == (False, True)
    assert calibrate(0.0, d_n, decides=False)[0] == 63


def test_bad_input_is_refused_in_one_line():
    d = TRIM.weights("tt", "n")
    bad_calls = [
        lambda: calibrate(np.nan, d),
        lambda: calibrate(np.array([0.0, np.inf]), d),
        lambda: trim_offset(np.nan, 3, d),
        lambda: calibrate(0.0, d, votes=2),
        lambda: calibrate(0.0, d, votes=0),
        lambda: calibrate(0.0, d, votes=-1),
        lambda: calibrate(0.0, d, votes=3.0),
        lambda: calibrate(0.0, d[:5]),  # five weights for six bits
        lambda: calibrate(0.0, np.append(d, 1e-3)),
        lambda: calibrate(0.0, d, bits=5),
        lambda: calibrate(0.0, np.vstack([d, d])),
        lambda: calibrate(0.0, np.where(np.arange(6) == 2, 0.0, d)),
        lambda: calibrate(0.0, -d),
        lambda: calibrate(0.0, np.where(np.arange(6) == 0, np.nan, d)),
        lambda: calibrate(0.0, "weights"),
        lambda: calibrate(0.0, d, noise=-1e-3),
        lambda: calibrate(0.0, d, e_tie=np.nan),
        lambda: trim_offset(0.0, 64, d),
        lambda: trim_offset(0.0, 1.5, d),
        lambda: check_weights(d, bits=0),
        lambda: TrimParams(votes=4),
        lambda: TrimParams(bits=5),  # the tables have six weights
        lambda: TrimParams(weights_mv={"tt": {"n": (0.1,) * 6}}),
        lambda: TrimParams(weights_mv={"tt": {"n": (0.1,) * 6, "p": (0.1,) * 5 + (-0.2,)}}),
        lambda: TRIM.weights("sf_hot", "n"),
        lambda: TRIM.weights("tt", "x"),
        lambda: calibrate_pair(0.0, np.nan),
        lambda: calibrated_offsets("tt", 0.0, 0.0),
        lambda: calibrate_chip(SarParams()),
        lambda: tie_level("tt"),
        lambda: tie_level(SarParams(), code=256),
        lambda: corner_figures(chips=1),
        lambda: corner_figures(chips=10, sigma=-1e-3),
    ]
    for call in bad_calls:
        with pytest.raises(SlopePairError) as err:
            call()
        assert "\n" not in str(err.value) and str(err.value)
    # No fault is an option of the product: a stuck trim element is a patch planted into a copy (STUCK_PATCHES).
    for function in (trim_offset, calibrate, residual, calibrate_pair, calibrated_offsets, calibrate_chip,
                     corner_figures):
        assert not any("stuck" in name for name in inspect.signature(function).parameters), function.__name__
    assert not any("stuck" in field.name for field in dataclasses.fields(calibration.CornerFigures))
