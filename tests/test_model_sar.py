"""The behavioural SAR (slope_pair.model.sar): ideal quantiser, offsets and windows, DAC arrays, noise, the skip,
mutants, and today's comparator figures against the committed datasheet."""
import re

import numpy as np
import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.model.sampler import MAX, MIN
from slope_pair.model.sar import (MUTANTS, STUCK_BIT, STUCK_VALUE, TODAY_COMPARATOR, TODAY_WINDOWS, SarParams,
                                  convert, convert_sequence, dac_weights, draw_chip, in_window, mim_unit_sigma,
                                  nominal_caps, today, today_view)
from slope_pair.spec import Spec

IDEAL = SarParams()
LSB = IDEAL.lsb
TODAY_LIKE_WINDOWS = dict(window_n_low=0.30, window_p_high=0.70)


def floor_quantiser(vin, params=IDEAL):
    return np.clip(np.floor(np.asarray(vin) / params.lsb), 0, 2 ** params.bits - 1).astype(int)


def test_ideal_sar_is_the_floor_quantiser():
    rng = np.random.default_rng(1)
    vin = rng.uniform(-0.05 * IDEAL.vdd, 1.05 * IDEAL.vdd, 100_000)
    ties = np.arange(257) * LSB  # every transition exactly, and both rails (0 and VDD = 256 LSB)
    vin = np.concatenate((vin, ties, [0.0, IDEAL.vdd, -1e-12, IDEAL.vdd + 1e-12]))
    result = convert(IDEAL, vin)
    assert np.array_equal(result.codes, floor_quantiser(vin))
    assert np.array_equal(convert(IDEAL, ties).codes, np.minimum(np.arange(257), 255))  # a tie decides 1
    assert np.all(result.steps == 8) and np.all(result.cap_units == 255)


def test_convert_keeps_the_input_shape_and_takes_scalars():
    grid = np.full((3, 4), 100.5 * LSB)
    assert convert(IDEAL, grid).codes.shape == (3, 4)
    assert int(convert(IDEAL, 3.5 * LSB).codes) == 3


def test_offset_sign_is_the_comparator_benches_input_at_which_the_decision_flips():
    vos_n, vos_p = 3e-3, -2e-3
    chip = draw_chip(IDEAL.with_(vos_n=vos_n, vos_p=vos_p))
    mid = 128 * LSB  # the MSB trial, decided by the nFET half: bit 1 iff vin - vdac >= Vos,n
    assert convert(chip, [mid + vos_n - 1e-6, mid + vos_n]).codes.tolist() == [127, 128]
    low = 64 * LSB  # code 63 | 64 is decided by the pFET half (MSB = 0)
    assert convert(chip, [low + vos_p - 1e-6, low + vos_p]).codes.tolist() == [63, 64]
    high = 192 * LSB  # code 191 | 192: the nFET half again (MSB = 1)
    assert convert(chip, [high + vos_n - 1e-6, high + vos_n]).codes.tolist() == [191, 192]


def test_windows_never_bind_in_normal_operation_but_the_timeout_decides_outside():
    vin = np.linspace(0, IDEAL.vdd, 20_001)
    windowed = IDEAL.with_(**TODAY_LIKE_WINDOWS)
    assert np.array_equal(convert(windowed, vin).codes, floor_quantiser(vin))
    # Windows that exclude everything: every decision is the timeout bit.
    for timeout in (0, 1):
        shut = IDEAL.with_(window_n_low=1.0, window_p_high=0.0, timeout_decision=timeout)
        codes = convert(shut, vin[1:-1]).codes
        assert np.all(codes == (255 if timeout else 0))


def test_window_follows_the_stronger_input_not_the_mean():
    """The transistors' rule (blocks/comparator/cm_window.md): the nFET half decides while max(vin, vdac) reaches its
    edge, the pFET half while min(vin, vdac) does; the mean of the inputs would give other codes."""
    vdd = IDEAL.vdd
    n_edge = IDEAL.with_(window_n_low=0.6)  # MSB trial at vdac = 0.5 VDD: decided only for vin >= 0.6 VDD
    codes = convert(n_edge, [0.55 * vdd, 0.61 * vdd]).codes.tolist()
    assert codes == [127, 156]  # the mean rule would time out at 0.61 VDD too (vcm = 0.555 VDD): 127
    p_edge = IDEAL.with_(window_p_high=0.4)  # trials above 0.4 VDD decided only for vin <= 0.4 VDD
    inside, outside = convert(p_edge, [0.35 * vdd, 0.45 * vdd]).codes.tolist()
    assert inside == floor_quantiser(np.array([0.35 * vdd]))[0] == 89
    # Trials 112 and 104 (0.4375, 0.40625 VDD) time out to 0, 100 and 102 (below 0.4 VDD) decide 1, 103 times out.
    assert outside == 102


def test_top_plate_parasitic_compresses_the_levels():
    cp = 0.1
    chip, ideal = draw_chip(IDEAL.with_(cp_ratio=cp)), draw_chip(IDEAL)
    np.testing.assert_allclose(chip.levels, ideal.levels / (1 + cp), rtol=1e-14, atol=0)
    assert ideal.levels[255] == 255 * LSB


def test_ideal_bridge_equals_binary():
    for cp in (0.0, 0.07):
        binary, bridge = IDEAL.with_(cp_ratio=cp), IDEAL.with_(dac="bridge", cp_ratio=cp)
        np.testing.assert_allclose(draw_chip(bridge).levels, draw_chip(binary).levels, rtol=1e-13, atol=1e-16)
        vin = np.random.default_rng(2).uniform(0, IDEAL.vdd, 100_000)
        assert np.array_equal(convert(bridge, vin).codes, convert(binary, vin).codes)
    caps = nominal_caps(IDEAL.with_(dac="bridge"))
    assert caps.tolist()[:9] == [1, 2, 4, 8, 1, 2, 4, 8, 1] and caps[9] == pytest.approx(16 / 15)


def _nodal_weights(params):
    """The bridge array solved as a capacitor network (charge on the two top-plate nodes, one bit line at 1 V):
    a method independent of dac_weights' closed form."""
    caps = nominal_caps(params)
    bits, low = params.bits, params.bits // 2
    c_b, c_t = caps[bits + 1], caps[bits]
    c_msb, c_lsb = caps[low:bits].sum(), caps[:low].sum()
    c_py = params.cp_lsb_ratio * 2 ** low
    c_l = c_lsb + c_t + c_py
    c_p = params.cp_ratio * (c_msb + c_b * c_l / (c_b + c_l))  # the parasitic's definition: cp_ratio * C seen
    matrix = np.array([[c_msb + c_p + c_b, -c_b], [-c_b, c_l + c_b]])
    weights = []
    for n in range(bits):
        drive = np.array([caps[n], 0.0]) if n >= low else np.array([0.0, caps[n]])
        weights.append(np.linalg.solve(matrix, drive)[0])
    return np.array(weights)


def test_bridge_weights_equal_the_network_solution():
    for params in (IDEAL.with_(dac="bridge"),
                   IDEAL.with_(dac="bridge", bridge_error=0.05, cp_lsb_ratio=0.1, cp_ratio=0.03)):
        np.testing.assert_allclose(dac_weights(params, nominal_caps(params)), _nodal_weights(params), rtol=1e-12)
    # A bridge capacitor 5 % high makes every LSB-side bit heavier than 1/16 of its twin.
    heavy = IDEAL.with_(dac="bridge", bridge_error=0.05)
    w = dac_weights(heavy, nominal_caps(heavy))
    assert w[3] / w[7] > 1 / 16 * 1.04


def test_mismatch_draw_follows_the_area_law_and_the_seed():
    params = IDEAL.with_(unit_sigma=0.01)
    assert np.array_equal(draw_chip(params).caps, draw_chip(params).caps)
    assert not np.array_equal(draw_chip(params).caps, draw_chip(params.with_(seed=1)).caps)
    rng = np.random.default_rng(5)
    caps = np.array([draw_chip(params, rng).caps for _ in range(4000)])
    relative_sigma = caps.std(axis=0, ddof=1) / nominal_caps(params)
    expected = 0.01 / np.sqrt(nominal_caps(params))  # 128 units: 0.088 %, 1 unit: 1 %
    np.testing.assert_allclose(relative_sigma, expected, rtol=0.07)  # 4000 draws: sigma's 1-sigma error is 1.1 %


def test_mim_unit_sigma_is_the_kit_model():
    assert mim_unit_sigma(4, 4) == pytest.approx(4.7e-3 / 4)
    assert mim_unit_sigma(2, 2) == pytest.approx(2 * mim_unit_sigma(4, 4))


def test_noise_is_seeded_and_has_its_rms():
    noisy = IDEAL.with_(noise_n=1e-3, noise_p=1e-3, noise_seed=7)
    vin = np.random.default_rng(3).uniform(0, IDEAL.vdd, 20_000)
    first, again = convert(noisy, vin).codes, convert(noisy, vin).codes
    assert np.array_equal(first, again)
    assert np.array_equal(first, convert(noisy, vin, rng=np.random.default_rng(7)).codes)
    assert not np.array_equal(first, convert(noisy.with_(noise_seed=8), vin).codes)
    assert 0.05 < np.mean(first != floor_quantiser(vin)) < 0.5
    # At one sigma above the MSB transition the nFET half says 1 with P = Phi(1) = 0.841 (Phi(0.5) = 0.69 if the
    # rms were twice as large, Phi(2) = 0.977 if half); 20000 trials: standard error 0.0026.
    one_sigma_above = np.full(20_000, 128 * LSB + 1e-3)
    p_one = np.mean(convert(noisy, one_sigma_above).codes >= 128)
    assert abs(p_one - 0.8413) < 0.012
    # The pFET half has its own rms: transition 64 with noise_p = 0 is noiseless.
    quiet_p = noisy.with_(noise_p=0.0)
    assert np.all(convert(quiet_p, np.full(1000, 64 * LSB + 1e-9)).codes == 64)


@pytest.mark.parametrize("mutant", MUTANTS)
def test_each_mutant_changes_codes_on_seeded_inputs(mutant):
    vin = np.random.default_rng(11).uniform(0, IDEAL.vdd, 10_000)
    # The flipped select only shows where a half cannot decide: with today's window estimates.
    params = IDEAL.with_(**TODAY_LIKE_WINDOWS)
    good = convert(params, vin).codes
    assert np.array_equal(good, floor_quantiser(vin))
    bad = convert(params.with_(mutant=mutant), vin).codes
    errors = np.abs(bad - good)
    assert np.mean(errors > 0) > 0.4
    assert errors.max() >= 2  # beyond a within-1-LSB replay


def test_mutant_details():
    vin = (np.arange(256) + 0.5) * LSB
    ideal = np.arange(256)
    # Flipped select without windows or unequal offsets decides the same: it needs the windows to show.
    assert np.array_equal(convert(IDEAL.with_(mutant="flipped_msb_select"), vin).codes, ideal)
    flipped = convert(IDEAL.with_(mutant="flipped_msb_select", **TODAY_LIKE_WINDOWS), vin).codes
    # The pFET half takes the MSB (min(vin, vdac) = 0.5 VDD: inside) and every trial up to 0.70 VDD, and times out
    # (0) above: the code sticks at the last level below 0.70 VDD, 179.
    assert flipped[250] == 179
    stuck = convert(IDEAL.with_(mutant="stuck_bit"), vin).codes
    assert np.all((stuck >> STUCK_BIT) & 1 == STUCK_VALUE)
    swapped = draw_chip(IDEAL.with_(mutant="bit_order_swap"))
    assert swapped.levels[0b00000001] == 128 * LSB and swapped.levels[0b10000000] == 1 * LSB
    halved = draw_chip(IDEAL.with_(mutant="halved_msb_cap"))
    assert halved.levels[128] == pytest.approx(IDEAL.vdd * 64 / 192)
    polarity = convert(IDEAL.with_(mutant="comparator_polarity_swap"), vin).codes
    assert np.all(polarity[:128] == 255) and np.all(polarity[128:] == 0)


def test_bad_parameters_are_refused_in_one_line():
    for bad in (dict(mutant="no_such_mutant"), dict(dac="ladder"), dict(bits=1), dict(timeout_decision=2),
                dict(window_n_low=1.5), dict(noise_n=-1e-3), dict(vdd=0.0)):
        with pytest.raises(SlopePairError) as err:
            SarParams(**bad)
        assert "\n" not in str(err.value)
    with pytest.raises(SlopePairError, match="unknown mutant 'no_such_mutant'"):
        IDEAL.with_(mutant="no_such_mutant")
    with pytest.raises(SlopePairError):
        convert(IDEAL, 0.5, prev_code=300, prev_kind=MIN)
    with pytest.raises(SlopePairError):
        convert(IDEAL, 0.5, prev_code=3, prev_kind=2)
    with pytest.raises(SlopePairError):
        convert(IDEAL, 0.5, prev_code=3)
    for kinds in ([MIN, MAX, 0], [MIN, MAX, 2], [5]):  # every event's kind, the last and a lone one included
        with pytest.raises(SlopePairError, match="every kind") as err:
            convert_sequence(IDEAL, np.full(len(kinds), 0.5), kinds)
        assert "\n" not in str(err.value)


def consistent_pairs(bits):
    """Every (previous, current) code pair an extremum sequence allows: after a minimum the maximum is >= it."""
    prev, cur = np.triu_indices(2 ** bits)  # prev <= cur
    return prev, cur


def skipped_bits(prev, cur, kind, bits):
    """The bits the skip loads without a decision, in closed form: extrema mode lasts down to the highest bit where
    the two codes differ (there the current extremum's bit is the mode, so the decision ends it), and skips above it
    the previous code's bits equal to the mode (1 after a minimum, 0 after a maximum); equal codes: all of those."""
    above = prev ^ cur
    for shift in (1, 2, 4, 8):  # smear the highest differing bit down: the bits at and below it
        above |= above >> shift
    above = (2 ** bits - 1) & ~above
    return above & (prev if kind == MIN else ~prev)


def skip_savings(bits):
    """Steps saved and DAC capacitance saved (fraction) by the skip, over all consistent pairs with equal weight,
    for both kinds (previous min -> current >= previous; previous max -> current <= previous). Every pair's steps
    and capacitance are checked against the closed form of `skipped_bits` first."""
    params = SarParams(bits=bits)
    prev, cur = consistent_pairs(bits)
    full_cap = 2 ** bits - 1
    figures = []
    for kind, p, c in ((MIN, prev, cur), (MAX, cur, prev)):
        result = convert(params, (c + 0.5) * params.lsb, prev_code=p, prev_kind=kind)
        assert np.array_equal(result.codes, c)
        skipped = skipped_bits(p, c, kind, bits)
        assert np.array_equal(result.cap_units, full_cap - skipped)
        assert np.array_equal(result.steps, bits - sum((skipped >> n) & 1 for n in range(bits)))
        figures.append((bits - result.steps.mean(), 1 - result.cap_units.mean() / full_cap))
    return figures


def test_skip_reproduces_the_thesis_16_7_percent_at_10_bits():
    # Thesis Fig. 7.5: 16.7 % of the DAC capacitance saved at 10 bits (its text reads 0.6 steps off Fig. 7.4; the
    # count over all consistent pairs gives 0.504). Metric: per evaluated step the bit's 2^n units, averaged over
    # every consistent (previous, current) pair with uniform codes.
    for steps_saved, cap_saved in skip_savings(10):
        assert steps_saved == pytest.approx(0.5039024390243902, abs=1e-12)
        assert cap_saved == pytest.approx(0.1671544715447154, abs=1e-12)
        assert round(100 * cap_saved, 1) == 16.7


def test_skip_at_8_bits():
    for steps_saved, cap_saved in skip_savings(8):
        assert steps_saved == pytest.approx(0.5116731517509727, abs=1e-12)
        assert cap_saved == pytest.approx(0.16861219195849543, abs=1e-12)


def test_skip_never_changes_an_ideal_code_on_consistent_pairs():
    rng = np.random.default_rng(4)
    prev, cur = consistent_pairs(8)
    vin = (cur + rng.uniform(0, 1, cur.size)) * LSB
    vin[::7] = cur[::7] * LSB  # exact ties too
    for kind, p, c, v in ((MIN, prev, cur, vin), (MAX, cur, prev, (prev + rng.uniform(0, 1, prev.size)) * LSB)):
        skipped = convert(IDEAL, v, prev_code=p, prev_kind=kind)
        assert np.array_equal(skipped.codes, convert(IDEAL, v).codes)
        assert np.all(skipped.steps <= 8) and np.mean(skipped.steps) < 7.6
    # The kind matters: the same pairs with min and max swapped are inconsistent and the skip forces wrong codes.
    wrong = convert(IDEAL, vin, prev_code=prev, prev_kind=MAX).codes
    assert np.mean(wrong != cur) > 0.5 and np.all(wrong <= prev)


def test_skip_forces_max_not_below_the_previous_min():
    # With an offset the full search may put a maximum below the previous minimum's code; the skip cannot.
    chip = draw_chip(IDEAL.with_(vos_p=2 * LSB))
    vin = np.full(100, 100.5 * LSB)
    assert np.all(convert(chip, vin).codes == 98)
    assert np.all(convert(chip, vin, prev_code=99, prev_kind=MIN).codes >= 99)
    assert np.all(convert(chip, vin, prev_code=99, prev_kind=MAX).codes == 98)


def test_skip_counts_single_cases():
    # previous min 0b10110000, current 0b11000000: bit 7 skipped (prev 1 = mode), bit 6 evaluated -> 1 = mode: normal.
    result = convert(IDEAL, 0b11000000 * LSB + LSB / 2, prev_code=0b10110000, prev_kind=MIN)
    assert int(result.codes) == 0b11000000 and int(result.steps) == 7 and float(result.cap_units) == 255 - 128
    # previous max 0b00001111, current 0b00001111 (equal): bits 7..4 are 0 = mode: skipped; bits 3..0 are 1: each
    # evaluated and decided 1 (not mode), so extrema mode stays on: 4 steps, 15 units.
    result = convert(IDEAL, 0b00001111 * LSB + LSB / 2, prev_code=0b00001111, prev_kind=MAX)
    assert int(result.codes) == 0b00001111 and int(result.steps) == 4 and float(result.cap_units) == 15


def test_convert_sequence_uses_each_previous_extremum():
    rng = np.random.default_rng(6)
    count = 400
    kind = np.where(np.arange(count) % 2 == 0, MIN, MAX)
    level = rng.uniform(0.2, 0.8, count) * IDEAL.vdd
    v = np.where(kind == MAX, level + 0.1, level - 0.1)  # maxima above both neighbouring minima
    v[1:-1] = np.where(kind[1:-1] == MAX, np.maximum(v[1:-1], np.maximum(v[:-2], v[2:])),
                       np.minimum(v[1:-1], np.minimum(v[:-2], v[2:])))
    ideal = convert_sequence(IDEAL, v, kind)
    assert np.array_equal(ideal.codes, floor_quantiser(v))
    assert ideal.steps[0] == 8 and ideal.steps[1:].mean() < 8
    # A flat stretch under noise: the full search's codes wander, the skip keeps every maximum >= the minimum before
    # it and every minimum <= the maximum before it, so its codes differ and chain from event to event.
    noisy = IDEAL.with_(noise_n=2e-3, noise_p=2e-3, vos_n=1e-3)
    flat = np.full(count, 127.9 * LSB)
    sequence = convert_sequence(noisy, flat, kind, rng=np.random.default_rng(9))
    full = convert_sequence(noisy, flat, kind, skip=False, rng=np.random.default_rng(9))
    assert np.all(full.steps == 8) and np.mean(sequence.steps) < 7
    assert np.mean(sequence.codes != full.codes) > 0.05
    after_min = kind[1:] == MAX
    assert np.all(sequence.codes[1:][after_min] >= sequence.codes[:-1][after_min])
    assert np.all(sequence.codes[1:][~after_min] <= sequence.codes[:-1][~after_min])
    # Event by event, with the same noise draws, the sequence is the conversion with the previous code and kind.
    z = np.random.default_rng(9).standard_normal((count, 8))
    prev = np.concatenate(([0], sequence.codes[:-1]))
    prev_kind = np.concatenate(([0], kind[:-1]))
    again = draw_chip(noisy)._search(flat, prev, prev_kind, z, flat.shape)
    assert np.array_equal(again.codes, sequence.codes) and np.array_equal(again.steps, sequence.steps)


def _datasheet_figures():
    text = (REPO / "blocks/comparator/datasheet_ci_corners_200_draws.md").read_text()
    figures = {}
    for section in re.split(r"^### ", text, flags=re.M)[1:]:
        row = section.split()[0]
        if row not in TODAY_COMPARATOR:
            continue
        for corner, schematic, extracted in re.findall(r"^\| (\w+) \| ([^|]+) \| ([^|]+) \|$", section, flags=re.M):
            if corner == "corner":
                continue
            for view, cell in (("schematic", schematic), ("extracted", extracted)):
                value, unit = cell.split()[:2]
                figures[(row, corner, view)] = (float(value), unit)
    return figures


def test_today_figures_are_the_committed_datasheet():
    figures = _datasheet_figures()
    expected = {(row, corner, view): (TODAY_COMPARATOR[row][corner][view], TODAY_COMPARATOR[row]["unit"])
                for row in TODAY_COMPARATOR for corner in TODAY_WINDOWS for view in ("schematic", "extracted")}
    assert len(expected) == 18
    assert figures == expected


def test_today_params():
    params = today("tt")
    assert today_view("tt") == "extracted" and today_view("ss_cold") == "extracted"
    assert today_view("ff_hot") == "schematic"
    sigma_diff = TODAY_COMPARATOR["cmp.offset_sigma_diff"]["tt"]["extracted"] * 1.8 / 256
    assert np.hypot(params.vos_sigma_n, params.vos_sigma_p) == pytest.approx(sigma_diff, rel=1e-12)
    assert params.vos_sigma_p / params.vos_sigma_n == pytest.approx(1.978 / 1.752)
    assert (params.window_n_low, params.window_p_high) == TODAY_WINDOWS["tt"]
    assert today("ss_cold").vdd == 1.62 and today("ff_hot", "extracted").vdd == 1.98
    assert params.unit_sigma == pytest.approx(4.7e-3 / 4)
    with pytest.raises(SlopePairError):
        today("nokit_corner")
    with pytest.raises(SlopePairError):
        today("tt", "layout")
    spec = Spec()
    assert list(TODAY_WINDOWS) == spec.corner_sets["ci"]
    for corner in TODAY_WINDOWS:
        vdd = spec.corners[corner].vdd
        for view in ("schematic", "extracted"):
            params = today(corner, view)
            assert params.vdd == vdd and params.lsb == spec.lsb(vdd)
            s_n, s_p = (TODAY_COMPARATOR[row][corner][view] for row in ("cmp.offset_sigma_n", "cmp.offset_sigma_p"))
            sigma_diff = TODAY_COMPARATOR["cmp.offset_sigma_diff"][corner][view] * vdd / 256
            assert np.hypot(params.vos_sigma_n, params.vos_sigma_p) == pytest.approx(sigma_diff, rel=1e-12)
            assert params.vos_sigma_p / params.vos_sigma_n == pytest.approx(s_p / s_n, rel=1e-12)
            assert (params.window_n_low, params.window_p_high) == TODAY_WINDOWS[corner]
        assert today(corner) == today(corner, today_view(corner))


def test_today_windows_are_the_committed_transistor_measurement():
    from slope_pair.benches.comparator_window import committed_edges

    edges = committed_edges()
    assert {corner: (edges[corner]["n"]["edge"], edges[corner]["p"]["edge"]) for corner in edges} == TODAY_WINDOWS


def test_window_rule_is_the_transistors_at_large_differential():
    """in_window (the rule every conversion uses) against each large-differential point simulated at transistor level
    (blocks/comparator/cm_window.md): the strong input 0.01 VDD inside or outside the edge, the weak one at the rail
    or halfway, both input orders; the mean of the inputs or the weaker input would miss points here."""
    from slope_pair.benches.comparator_window import committed_large

    run = 0
    for corner, halves in committed_large()["corners"].items():
        params = today(corner)
        for half, points in halves.items():
            for name, point in points.items():
                if point["verdict"] == "skipped":  # an input outside the rails: not simulated
                    continue
                assert point["verdict"] in ("decides", "none"), (corner, half, name)
                strong, weak = point["strong"] * params.vdd, point["weak"] * params.vdd
                for a, b in ((strong, weak), (weak, strong)):
                    decides = bool(in_window(params, half == "n", a, b))
                    assert decides == (point["verdict"] == "decides"), (corner, half, name)
                run += 1
    assert run == 28
