"""The behavioural SAR (slope_pair.model.sar): ideal quantiser, the DAC and hold arrays and their shared top-plate
division, offsets referred through it, the select rule and the windows on the comparator's inputs, noise, the skip,
the specification's mutants (patches of tests/patches/model/ planted into a copy of the model), and today's comparator
and DAC figures against the committed reports."""
import dataclasses
import re

import numpy as np
import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.model.sampler import MAX, MIN
from slope_pair.model.sar import (TODAY_COMPARATOR, TODAY_DAC_G, TODAY_WINDOWS, SarParams, array_charges, convert,
                                  convert_sequence, cp_from_g, dac_weights, draw_chip, in_window, mim_unit_sigma,
                                  nominal_caps, today, today_view)
from slope_pair.spec import Spec

from planting import planted_module, planted_package

IDEAL = SarParams()
LSB = IDEAL.lsb
TODAY_LIKE_WINDOWS = dict(window_n_low=0.30, window_p_high=0.70)
TODAY_CP = cp_from_g(0.8463)  # the DAC bench's measured top-plate division at tt (blocks/dac/README.md)
# The specification's mutants of the SAR, each a patch a test plants into a copy of the model.
MUTANT_PATCHES = {
    "flipped_msb_select": "model/mutant_flipped_msb_select",
    "halved_msb_cap": "model/mutant_halved_msb_cap",
    "bit_order_swap": "model/mutant_bit_order_swap",
    "stuck_bit": "model/mutant_stuck_bit",
    "comparator_polarity_swap": "model/mutant_comparator_polarity_swap",
}


@pytest.fixture(scope="module")
def mutant_sar(tmp_path_factory):
    """mutant_sar(name): the sar module of a copy of the model with that mutant's patch planted (one copy a mutant,
    made on first use). Its SarParams, Chip and functions are the planted copy's own."""
    planted = {}

    def get(name):
        if name not in planted:
            package = planted_package(MUTANT_PATCHES[name], tmp_path_factory.mktemp(name))
            planted[name] = planted_module(package, "model.sar")
        return planted[name]

    return get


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
    """Vos is inp - inn = vdac' - vhold' at the flip, at the comparator's inputs; referred to vin it is Vos / g."""
    vos_n, vos_p = 3e-3, -2e-3
    for cp in (0.0, TODAY_CP):
        chip = draw_chip(IDEAL.with_(vos_n=vos_n, vos_p=vos_p, top_plate_cp=cp))
        g = chip.g
        assert g == pytest.approx(1 / (1 + cp), rel=1e-14)
        mid = 128 * LSB  # the MSB trial, decided by the nFET half: bit 1 iff vdac' - vhold' >= Vos,n
        at = mid + vos_n / g
        assert convert(chip, [at - 1e-6, at]).codes.tolist() == [127, 128]
        assert chip.vdac[128] - chip.vhold(at) == pytest.approx(vos_n, abs=1e-12)
        low = 64 * LSB  # code 63 | 64 (MSB = 0): the nFET half again, sel = NOT MSB
        at = low + vos_n / g
        assert convert(chip, [at - 1e-6, at]).codes.tolist() == [63, 64]
        high = 192 * LSB  # code 191 | 192 (MSB = 1): the pFET half
        at = high + vos_p / g
        assert convert(chip, [at - 1e-6, at]).codes.tolist() == [191, 192]
        assert chip.vdac[192] - chip.vhold(at) == pytest.approx(vos_p, abs=1e-12)


def test_the_halves_follow_sel_not_msb(mutant_sar):
    """The nFET half decides the MSB and every trial below an MSB of 0 (the comparator's inputs high), the pFET half
    every trial below an MSB of 1: an offset on one half moves exactly the edges T_1 .. T_128, or T_129 .. T_255."""
    k = np.arange(256)
    below = (k + 0.2) * LSB  # 0.2 LSB above each ideal edge: below an edge moved up by 0.3 / g = 0.354 LSB
    for half, moved in (("vos_n", (k >= 1) & (k <= 128)), ("vos_p", k >= 129)):
        chip = draw_chip(IDEAL.with_(top_plate_cp=TODAY_CP, **{half: 0.3 * LSB}))
        assert np.array_equal(convert(chip, below).codes, k - moved), half
        assert np.array_equal(convert(chip, (k + 0.4) * LSB).codes, k), half
    words = np.array([128, 64, 127, 192, 129, 255])
    chip = draw_chip(IDEAL)
    assert chip.n_half(words, 7).tolist() == [True] * 6  # the MSB trial: sel forced to 1
    assert chip.n_half(words, 5).tolist() == [False, True, True, False, False, False]  # sel = NOT MSB
    flipped_sar = mutant_sar("flipped_msb_select")
    flipped = flipped_sar.draw_chip(flipped_sar.SarParams())
    assert flipped.n_half(words, 7).tolist() == [False] * 6
    assert flipped.n_half(words, 5).tolist() == [True, False, False, True, True, True]


def test_windows_never_bind_in_normal_operation_but_the_timeout_decides_outside():
    vin = np.linspace(0, IDEAL.vdd, 20_001)
    for cp in (0.0, TODAY_CP):
        windowed = IDEAL.with_(top_plate_cp=cp, **TODAY_LIKE_WINDOWS)
        assert np.array_equal(convert(windowed, vin).codes, floor_quantiser(vin))
    # Windows that exclude everything: every decision is the timeout bit.
    for timeout in (0, 1):
        shut = IDEAL.with_(window_n_low=1.0, window_p_high=0.0, timeout_decision=timeout)
        codes = convert(shut, vin[1:-1]).codes
        assert np.all(codes == (255 if timeout else 0))


def test_today_windows_never_bind_with_the_halves_chosen_right():
    """The comparator's inputs span VDD (1 - g) .. VDD: the nFET half sees them at or above the MSB trial's
    VDD (1 - g/2) = 0.58 VDD, the pFET half at or below it, inside both measured windows at every CI corner, with
    offsets of 5 sigma too."""
    vin = np.linspace(0, 1, 20_001)
    for corner in TODAY_WINDOWS:
        params = today(corner)
        window_n_low, window_p_high = TODAY_WINDOWS[corner]
        assert window_n_low < 1 - params.g / 2 < window_p_high
        for sign in (-5, 0, 5):
            chip = draw_chip(params.with_(vos_n=sign * params.vos_sigma_n, vos_p=-sign * params.vos_sigma_p,
                                          vos_sigma_n=0.0, vos_sigma_p=0.0, unit_sigma=0.0))
            wide = chip.params.with_(window_n_low=0.0, window_p_high=1.0)
            assert np.array_equal(convert(chip, vin * params.vdd).codes,
                                  convert(draw_chip(wide), vin * params.vdd).codes), (corner, sign)


def test_window_follows_the_stronger_input_not_the_mean():
    """The transistors' rule (blocks/comparator/cm_window.md) on the comparator's inputs vdac' and vhold' = VDD - g vin:
    the nFET half decides while max(vdac', vhold') reaches its edge, the pFET half while min(vdac', vhold') does; the
    mean of the inputs would give other codes. g = 1 here, so vhold' = VDD - vin."""
    vdd = IDEAL.vdd
    p_edge = IDEAL.with_(window_p_high=0.4)  # pFET trials (MSB = 1) with vdac' above 0.4 VDD decide only for
    codes = convert(p_edge, [0.55 * vdd, 0.61 * vdd]).codes.tolist()  # vhold' <= 0.4 VDD, i.e. vin >= 0.6 VDD
    # 0.61 VDD decides every trial; the mean rule would time out the trial of 144 (vdac' 0.4375, vhold' 0.39 VDD):
    # its code would stay below 144.
    assert codes == [128, 156]
    n_edge = IDEAL.with_(window_n_low=0.6)  # nFET trials with vdac' below 0.6 VDD decide only for vin <= 0.4 VDD
    inside, outside = convert(n_edge, [0.35 * vdd, 0.45 * vdd]).codes.tolist()
    assert inside == floor_quantiser(np.array([0.35 * vdd]))[0] == 89
    # The MSB trial (vdac' 0.5 VDD) times out to 0; trials 112 and 104 (vdac' 0.5625, 0.59375 VDD) time out to 0,
    # 100 and 102 (above 0.6 VDD) decide 1, 103 times out.
    assert outside == 102
    # Trial 144 at 0.61 VDD: the stronger input is inside the pFET half's window, the mean is not.
    chip = draw_chip(p_edge)
    assert in_window(p_edge, False, chip.vdac[144], chip.vhold(0.61 * vdd))
    assert (chip.vdac[144] + chip.vhold(0.61 * vdd)) / 2 > 0.4 * vdd


def test_top_plate_parasitic_moves_the_inputs_not_the_edges():
    """Both top plates carry C_p: the comparator's inputs fall by g per volt and the code edges stay at k LSB."""
    ideal = draw_chip(IDEAL)
    assert ideal.levels[255] == 255 * LSB and ideal.g == 1.0
    for cp in (0.1, TODAY_CP, 0.21):
        chip = draw_chip(IDEAL.with_(top_plate_cp=cp))
        g = 1 / (1 + cp)
        assert chip.g == pytest.approx(g, rel=1e-14)
        assert np.array_equal(chip.levels, ideal.levels)  # exactly: no gain term
        np.testing.assert_allclose(chip.vdac, IDEAL.vdd - g * np.arange(256) * LSB, rtol=0, atol=1e-15)
        np.testing.assert_allclose(chip.vhold([0.0, IDEAL.vdd]), [IDEAL.vdd, IDEAL.vdd * (1 - g)], rtol=1e-15)
        vin = np.random.default_rng(2).uniform(0, IDEAL.vdd, 50_000)
        assert np.array_equal(convert(chip, vin).codes, floor_quantiser(vin))
    # The MSB trial's level at the comparator: VDD (1 - g/2) = 0.577 VDD with the measured g.
    assert draw_chip(IDEAL.with_(top_plate_cp=TODAY_CP)).vdac[128] == pytest.approx(IDEAL.vdd * (1 - 0.8463 / 2))


class ScriptedNormals:
    """An rng whose standard_normal returns the scripted values in turn (a scalar or an array a call)."""

    def __init__(self, values):
        self.values = list(values)

    def standard_normal(self, size=None):
        return self.values.pop(0)


def _node_voltages(caps, hold_caps, c_p, word, vin, vdd):
    """The two floating top plates from their charge alone (blocks/dac/README.md, "The input range by construction"):
    reset at VDD with the DAC's bottom plates at VDD and the hold's at vin; then the set bits' plates and the hold's
    plate go to VSS. A method independent of draw_chip's closed form (binary arrays)."""
    bits = (word >> np.arange(8)) & 1
    c_dac, c_hold = caps.sum() + c_p, hold_caps.sum() + c_p
    # charge conservation on each node: C_node (V - VDD) + sum(C_i (V_bottom_after - V_bottom_before)) = 0
    vdac = vdd + (caps[:8] @ (bits * (0.0 - vdd))) / c_dac
    vhold = vdd + hold_caps.sum() * (0.0 - vin) / c_hold
    return vdac, vhold


def test_drawn_arrays_give_the_edge_where_the_two_nodes_meet():
    params = IDEAL.with_(unit_sigma=0.01, top_plate_cp=TODAY_CP, seed=8)
    chip = draw_chip(params)
    c_p = TODAY_CP * 256
    assert not np.array_equal(chip.caps, chip.hold_caps)  # drawn apart
    for word in (1, 77, 128, 200, 255):
        vdac, vhold = _node_voltages(chip.caps, chip.hold_caps, c_p, word, chip.levels[word], params.vdd)
        assert vdac == pytest.approx(vhold, abs=1e-13) and chip.vdac[word] == pytest.approx(vdac, abs=1e-13)
    # The edges, solved from the two nodes: vin = VDD S (C_H + C_p) / (C_H (C_D + C_p)), S the set bits' drawn units,
    # C_D and C_H each array's own total: VDD S / C_H when the totals are equal, whatever C_p. The arrays' totals
    # differ by the mismatch alone, so the gain that is left is (C_H - C_D) / C_D times C_p / (C_D + C_p) (0.15).
    bits = (np.arange(256)[:, None] >> np.arange(8)) & 1
    s_units, c_d, c_h = bits @ chip.caps[:8], chip.caps.sum(), chip.hold_caps.sum()
    np.testing.assert_allclose(chip.levels, params.vdd * s_units * (c_h + c_p) / (c_h * (c_d + c_p)), rtol=1e-14)
    z = np.random.default_rng(3).standard_normal(9)
    twins = draw_chip(params, ScriptedNormals([0.0, 0.0, z, z]))  # the hold drawn with the DAC's own draws
    assert np.array_equal(twins.caps, twins.hold_caps)
    np.testing.assert_allclose(twins.levels, params.vdd * bits @ twins.caps[:8] / twins.hold_caps.sum(), rtol=1e-14)


def test_ideal_bridge_equals_binary():
    for cp in (0.0, 0.07):
        binary, bridge = IDEAL.with_(top_plate_cp=cp), IDEAL.with_(dac="bridge", top_plate_cp=cp)
        np.testing.assert_allclose(draw_chip(bridge).levels, draw_chip(binary).levels, rtol=1e-13, atol=1e-16)
        np.testing.assert_allclose(draw_chip(bridge).vdac, draw_chip(binary).vdac, rtol=1e-13, atol=1e-15)
        assert draw_chip(bridge).g == pytest.approx(draw_chip(binary).g, rel=1e-13)
        vin = np.random.default_rng(2).uniform(0, IDEAL.vdd, 100_000)
        assert np.array_equal(convert(bridge, vin).codes, convert(binary, vin).codes)
    caps = nominal_caps(IDEAL.with_(dac="bridge"))
    assert caps.tolist()[:9] == [1, 2, 4, 8, 1, 2, 4, 8, 1] and caps[9] == pytest.approx(16 / 15)


def _nodal_weights(params):
    """The bridge array solved as a capacitor network (charge on the two top-plate nodes, one bit line at 1 V, the
    output's parasitic C_p = top_plate_cp * the array's capacitance seen from its top): the output's move per volt
    of each bit line and of the termination. A method independent of array_charges' closed form."""
    caps = nominal_caps(params)
    bits, low = params.bits, params.bits // 2
    c_b, c_t = caps[bits + 1], caps[bits]
    c_msb, c_lsb = caps[low:bits].sum(), caps[:low].sum()
    c_py = params.cp_lsb_ratio * 2 ** low
    c_l = c_lsb + c_t + c_py
    c_p = params.top_plate_cp * (c_msb + c_b * c_l / (c_b + c_l))
    matrix = np.array([[c_msb + c_p + c_b, -c_b], [-c_b, c_l + c_b]])
    weights = []
    for n in range(bits + 1):
        drive = np.array([caps[n], 0.0]) if low <= n < bits else np.array([0.0, caps[n]])
        weights.append(np.linalg.solve(matrix, drive)[0])
    return np.array(weights)


def test_bridge_weights_equal_the_network_solution():
    for params in (IDEAL.with_(dac="bridge"),
                   IDEAL.with_(dac="bridge", bridge_error=0.05, cp_lsb_ratio=0.1, top_plate_cp=0.03)):
        q, c_top = array_charges(params, nominal_caps(params))
        nodal = _nodal_weights(params)
        np.testing.assert_allclose(q / (c_top * (1 + params.top_plate_cp)), nodal, rtol=1e-12)
        np.testing.assert_allclose(dac_weights(params, nominal_caps(params)) * params.g, nodal[:-1], rtol=1e-12)
        # The chip's DAC node: vdac'(bit n alone) = VDD - VDD * (move of the output for bit n)
        chip = draw_chip(params)
        np.testing.assert_allclose(params.vdd - chip.vdac[2 ** np.arange(8)], params.vdd * nodal[:-1], rtol=1e-12)
    # A bridge capacitor 5 % high makes every LSB-side bit heavier than 1/16 of its twin.
    heavy = IDEAL.with_(dac="bridge", bridge_error=0.05)
    w = dac_weights(heavy, nominal_caps(heavy))
    assert w[3] / w[7] > 1 / 16 * 1.04


def test_mismatch_draw_follows_the_area_law_and_the_seed(mutant_sar):
    params = IDEAL.with_(unit_sigma=0.01)
    assert np.array_equal(draw_chip(params).caps, draw_chip(params).caps)
    assert not np.array_equal(draw_chip(params).caps, draw_chip(params.with_(seed=1)).caps)
    rng = np.random.default_rng(5)
    chips = [draw_chip(params, rng) for _ in range(4000)]
    expected = 0.01 / np.sqrt(nominal_caps(params))  # 128 units: 0.088 %, 1 unit: 1 %
    for array in ("caps", "hold_caps"):
        caps = np.array([getattr(chip, array) for chip in chips])
        relative_sigma = caps.std(axis=0, ddof=1) / nominal_caps(params)
        np.testing.assert_allclose(relative_sigma, expected, rtol=0.07)  # 4000 draws: sigma's 1-sigma error is 1.1 %
    # The hold array is drawn apart from the DAC: their totals are uncorrelated (|r| < 0.05 is 3 sigma at 4000).
    dac_total = np.array([chip.caps.sum() for chip in chips])
    hold_total = np.array([chip.hold_caps.sum() for chip in chips])
    assert abs(np.corrcoef(dac_total, hold_total)[0, 1]) < 0.05
    # The halved MSB mutant halves the DAC's MSB only; the hold array keeps its units.
    halved_sar = mutant_sar("halved_msb_cap")
    halved = halved_sar.draw_chip(halved_sar.SarParams())
    assert halved.caps[7] == 64 and halved.hold_caps[7] == 128 and halved.hold_caps.sum() == 256


def test_mim_unit_sigma_is_the_kit_model():
    from slope_pair.benches.dac import mim_sigma

    # 4.7e-3 um / sqrt((W + 0.15)(L + 0.15)): 0.336 % for the DAC's 1.25 um unit (blocks/dac/README.md)
    assert mim_unit_sigma() == pytest.approx(4.7e-3 / 1.4) == pytest.approx(0.003357, abs=1e-6)
    assert mim_unit_sigma(4, 4) == pytest.approx(4.7e-3 / 4.15)
    for w, l in ((1.25, 1.25), (2.0, 1.0), (4.0, 4.0)):
        assert mim_unit_sigma(w, l) == pytest.approx(mim_sigma(w, l), rel=1e-12)  # the bench's own hand analysis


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
    # The pFET half has its own rms: transition 192 (MSB = 1: the pFET half) with noise_p = 0 is noiseless, and
    # transition 64 (MSB = 0: the nFET half) is not.
    quiet_p = noisy.with_(noise_p=0.0)
    assert np.all(convert(quiet_p, np.full(1000, 192 * LSB + 1e-9)).codes == 192)
    assert 0.3 < np.mean(convert(quiet_p, np.full(1000, 64 * LSB + 1e-9)).codes == 64) < 0.7
    # The noise acts at the comparator's inputs: referred to vin it is divided by g, so 1 mV at the inputs is one
    # sigma at 1 mV / g above the transition.
    divided = noisy.with_(top_plate_cp=TODAY_CP)
    p_one = np.mean(convert(divided, np.full(20_000, 128 * LSB + 1e-3 / divided.g)).codes >= 128)
    assert abs(p_one - 0.8413) < 0.012
    assert np.mean(convert(divided, np.full(20_000, 128 * LSB + 1e-3)).codes >= 128) < 0.8413 - 0.03


@pytest.mark.parametrize("cp", [0.0, TODAY_CP])
@pytest.mark.parametrize("mutant", MUTANT_PATCHES)
def test_each_mutant_changes_codes_on_seeded_inputs(mutant, cp, mutant_sar):
    vin = np.random.default_rng(11).uniform(0, IDEAL.vdd, 10_000)
    # The flipped select only shows where a half cannot decide: with windows like today's at ss_cold.
    params = IDEAL.with_(top_plate_cp=cp, **TODAY_LIKE_WINDOWS)
    good = convert(params, vin).codes
    assert np.array_equal(good, floor_quantiser(vin))
    planted = mutant_sar(mutant)
    bad = planted.convert(planted.SarParams(top_plate_cp=cp, **TODAY_LIKE_WINDOWS), vin).codes
    errors = np.abs(bad - good)
    # The flipped select starves the pFET half below vin = 0.3 VDD / g and the nFET half above 1 - 0.3 VDD / g: codes
    # move below 0.30 and above 0.70 VDD at g = 1 (60 % of these inputs), below 0.354 and above 0.828 VDD at
    # g = 0.846 (53 %).
    assert np.mean(errors > 0) > 0.4
    assert errors.max() >= 2  # beyond a within-1-LSB replay


def test_mutant_details(mutant_sar):
    vin = (np.arange(256) + 0.5) * LSB
    ideal = np.arange(256)
    # Flipped select without windows or unequal offsets decides the same: it needs the windows to show.
    planted = mutant_sar("flipped_msb_select")
    assert np.array_equal(planted.convert(planted.SarParams(), vin).codes, ideal)
    flipped = planted.convert(planted.SarParams(**TODAY_LIKE_WINDOWS), vin).codes
    # The pFET half takes the MSB (min(vdac', vhold') <= 0.5 VDD: inside), the nFET half the trials above it, which
    # it decides only while vdac' >= 0.30 VDD (vhold' = 0.02 VDD at code 250): trials above code 179.2 time out (0),
    # and the code sticks at the last level below, 179. At the bottom the pFET half works the trials below the MSB,
    # deciding only while vdac' <= 0.70 VDD (vhold' = 0.98 VDD at code 5): every trial below code 76.8 times out,
    # and the code stays 0.
    assert flipped[250] == 179 and flipped[5] == 0
    planted = mutant_sar("stuck_bit")
    stuck = planted.convert(planted.SarParams(), vin).codes
    assert np.all((stuck >> planted.STUCK_BIT) & 1 == planted.STUCK_VALUE)
    planted = mutant_sar("bit_order_swap")
    swapped = planted.draw_chip(planted.SarParams())
    assert swapped.levels[0b00000001] == 128 * LSB and swapped.levels[0b10000000] == 1 * LSB
    planted = mutant_sar("halved_msb_cap")
    halved = planted.draw_chip(planted.SarParams())
    assert halved.levels[128] == pytest.approx(IDEAL.vdd * 64 / 256 * 256 / 192)  # C_H keeps 256 units
    # With C_p the hold keeps g, the DAC divides by its smaller total: levels VDD S (C_H + C_p) / (C_H (C_D + C_p)).
    c_p = TODAY_CP * 256  # the parasitic belongs to the node: the halved array does not change it
    halved = planted.draw_chip(planted.SarParams(top_plate_cp=TODAY_CP))
    assert halved.levels[128] == pytest.approx(IDEAL.vdd * 64 * (256 + c_p) / (256 * (192 + c_p)))
    assert halved.g == pytest.approx(1 / (1 + TODAY_CP))
    planted = mutant_sar("comparator_polarity_swap")
    polarity = planted.convert(planted.SarParams(), vin).codes
    assert np.all(polarity[:128] == 255) and np.all(polarity[128:] == 0)


def test_bad_parameters_are_refused_in_one_line():
    for bad in (dict(dac="ladder"), dict(bits=1), dict(timeout_decision=2), dict(window_n_low=1.5),
                dict(noise_n=-1e-3), dict(vdd=0.0)):
        with pytest.raises(SlopePairError) as err:
            SarParams(**bad)
        assert "\n" not in str(err.value)
    # No mutant is an option of the product: a mutant is a patch planted into a copy (MUTANT_PATCHES).
    assert "mutant" not in {f.name for f in dataclasses.fields(SarParams)}
    with pytest.raises(TypeError):
        IDEAL.with_(mutant="flipped_msb_select")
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
    chip = draw_chip(IDEAL.with_(vos_n=2 * LSB))  # codes below 128: the nFET half's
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
    assert params.unit_sigma == pytest.approx(4.7e-3 / 1.4)
    assert params.g == pytest.approx(0.8463, rel=1e-12) and params.top_plate_cp == pytest.approx(1 / 0.8463 - 1)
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
            assert params.g == pytest.approx(TODAY_DAC_G[corner], rel=1e-12)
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
    assert run == 30  # 5 a half at 3 corners, none skipped since the ff_hot pFET edge is 0.985 VDD (was 0.996)
