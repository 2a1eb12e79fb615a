"""The comparator pair's benches at the CI corners, before (schematic) and after extraction (extracted, Magic C
extraction of the signed-off layout): figures recorded, every binding row within its limit, and every figure agreeing
with its second, independent method (slope_pair.benches.comparator_checks).

One run of all benches a view (spec samples.ci draws a corner) is shared by the tests of this module.
"""
import math

import numpy as np
import pytest

from slope_pair.benches import comparator as C
from slope_pair.benches import comparator_checks as K
from slope_pair.spec import Spec, load_results, mark_unverified, unmet_list, unverified_figures

pytestmark = pytest.mark.slow

SPEC = Spec()
CI = SPEC.corner_sets["ci"]
MEASURED = ["cmp.offset_sigma_n", "cmp.offset_sigma_p", "cmp.offset_sigma_diff", "cmp.static_current",
            "cmp.decision_errors", "cmp.decision_time", "cmp.energy_per_decision", "cmp.energy_per_decision_p",
            "cmp.offset_systematic", "cmp.trim_step", "cmp.trim_range", "cmp.input_capacitance"]
MEASURED_EXTRACTED = MEASURED + ["cmp.extraction_ratio"]  # extracted over the same session's schematic figures

# Every second method, by the figure it confirms (the check's kind, as comparator_checks names it).
SECOND_METHODS = [
    "offset fixed inputs",  # every draw's bisection offset, held fixed -+0.1 mV without feedback, decides n, p
    "offset figure vs verified draws",  # the recorded sigma rows rebuilt from those verified draws
    "offset bench summary vs draws",  # the sigmas ngspice wrote (the row CACE reads) vs the same draws
    "offset ramp",  # the ramp's flip (first draw a job) at the bisection offset
    "calibration residual fixed inputs",  # every calibrated residual, held fixed -+0.1 mV, decides n, p
    "calibration code decisions",  # c decides n (inputs -0.1 mV), c + 1 decides p (+0.1 mV), after a warm-up at c
    "calibration residual sign",  # the residual is at least -0.1 mV: the search left Vos(c) in (0, step]
    "static current drawn from VDD is positive",
    "static op vs gmin check",
    "static op vs clocked transient",  # op vs a transient that clocks four cycles, then idles 1 s
    "static figure vs worst transient",
    "decision time meas vs waveform",  # each cycle: ngspice meas vs crossings found in the waveform
    "decision time worst vs waveform worst",
    "energy integral vs trapezoid",  # each cycle: ngspice integ vs a trapezoid of the same waveform
    "energy figure vs worst bench cycle",
    "energy figure vs worst cycle at twice the period",  # a second run at a 2 us clock
    "energy p integral vs trapezoid",  # each cycle of each pFET-half grid point: integ vs the waveform's trapezoid
    "energy p figure vs worst bench cycle",
    "energy p figure vs worst waveform cycle",
    "systematic offset fixed inputs",  # each grid point's offset held fixed -+0.1 mV decides n, p
    "systematic offset vs grid rebuilt",
    "systematic offset vs Monte Carlo mean",
    "decision errors vs prediction",
    "decision errors figure vs count",
    "trim searches valid",  # every offset search of the trim bench ended inside its window
    "trim bit signs",  # each bit moves its half's offset the designed way (per half)
    "trim superposition",  # codes 63, 31, 47 measured against the sum of the bits' weights (per half)
    "trim step figure vs every code",
    "trim bench summary vs lines",
    "trim steps non-negative",  # the offset falls with the code at every code (per half)
    "cin operating points are their states",
    "cin transient vs AC",  # charge of +-10 mV steps in a clocked transient vs the AC capacitance
    "cin common-mode step vs AC at the balanced point",
    "cin figure vs AC lines",
    "cin bench summary vs AC lines",
    "cin bench summary vs transient lines",
]


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def view(request):
    return request.param


@pytest.fixture(scope="module")
def results(view, comparator_results):
    return comparator_results(view)


@pytest.fixture(scope="module")
def checks(results):
    out = K.cross_checks(results, SPEC)
    for check in out:
        print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
    return out


def test_every_comparator_row_is_measured_and_recorded_at_every_ci_corner(view, results):
    measured = {(corner, v.row) for corner, v, _ in results.verdicts}
    assert measured == {(c, r) for c in CI for r in (MEASURED_EXTRACTED if view == "extracted" else MEASURED)}
    stored = {(r["corner"], r["row"]): r["value"] for r in load_results("comparator") if r["view"] == view}
    for corner, verdict, _ in results.verdicts:
        value = stored[(corner, verdict.row)]
        assert value == verdict.value or (math.isinf(value) and math.isinf(verdict.value))


def test_every_binding_row_meets_its_limit(results):
    failed = [f"{corner}: {v.text}" for corner, v, _ in results.verdicts if SPEC.gates(v.row) and not v.passed]
    assert not failed, "binding rows missed:\n" + "\n".join(failed)


def test_stretch_rows_are_printed_not_gated(view, results):
    stretch = [(corner, v) for corner, v, binding in results.verdicts if not binding]
    for corner, v in stretch:
        print(f"  stretch {corner}: {'pass' if v.passed else 'MISS'} {v.text}")
    rows = MEASURED_EXTRACTED if view == "extracted" else MEASURED
    assert {v.row for _, v in stretch} == {r for r in rows if not SPEC.rows[r].binding}


def test_offset_diff_is_taken_per_draw_over_both_calibrated_halves(results):
    # sigma(Vos,n - Vos,p) must come from the two halves' residuals after calibration on the same draw (one row of the
    # bench's table); the untrimmed difference is a detail.
    for corner in CI:
        res = results.offset[corner]
        n, p = res.residuals("n"), res.residuals("p")
        assert len(n) == len(p) == results.samples
        lsb = SPEC.lsb(SPEC.corners[corner].vdd)
        assert res.sigma_diff_lsb(lsb) == pytest.approx(np.std(n - p, ddof=1) / lsb)
        untrimmed = res.sigma_diff_untrimmed_lsb(lsb)
        assert untrimmed == pytest.approx(np.std(res.offsets(0) - res.offsets(1), ddof=1) / lsb)
        print(f"  {corner}: sigma(Vos,n - Vos,p) untrimmed {untrimmed:.4f} LSB, calibrated "
              f"{res.sigma_diff_lsb(lsb):.4f} LSB")


def test_extraction_ratio_uses_the_sessions_schematic_figures(comparator_results):
    # the extracted view's row, over the schematic figures this test run recorded (the schematic view runs first)
    schematic = comparator_results("schematic")
    extracted = comparator_results("extracted")
    stored = {(r["corner"], r["row"]): r["value"] for r in load_results("comparator") if r["view"] == "schematic"}
    ratios = [v for _, v, _ in extracted.verdicts if v.row == "cmp.extraction_ratio"]
    assert {c for c, v, _ in extracted.verdicts if v.row == "cmp.extraction_ratio"} == set(CI)
    assert not any(v.row == "cmp.extraction_ratio" for _, v, _ in schematic.verdicts)
    for corner, verdict, _ in extracted.verdicts:
        if verdict.row == "cmp.extraction_ratio":
            mine = extracted.decision[corner].figures()
            expected = max(mine[row] / stored[(corner, row)] for row in C.EXTRACTION_RATIO_ROWS)
            assert verdict.value == pytest.approx(expected, rel=1e-12)
    assert ratios


def test_systematic_offset_is_resolved_finer_than_the_figure(results):
    # The grid's bisection interval must be finer than the largest offset it reports, at every corner.
    resolution = 2 * C.DECISION["bisect_span"] / 2 ** C.DECISION["bisect_steps"]
    for corner in CI:
        figure = results.decision[corner].figures()["cmp.offset_systematic"] * SPEC.lsb(SPEC.corners[corner].vdd)
        assert figure > resolution, f"{corner}: {figure * 1e6:.2f} uV against a {resolution * 1e6:.2f} uV interval"


@pytest.mark.parametrize("kind", SECOND_METHODS)
def test_second_method_agrees_at_every_corner(view, checks, kind):
    """Every second method agrees at every CI corner; where one that confirms only stretch rows (K.VERIFIES) does not,
    those rows' figures at that corner stand unverified and the unmet list must hold them (never a binding row)."""
    mine = [c for c in checks if K.check_kind(c.name) == kind]
    assert {c.name.split(": ")[0] for c in mine} == set(CI), f"{kind}: not checked at every CI corner"
    doubted, failing = unverified_figures(SPEC, view, mine, K.VERIFIES)
    assert not failing, "\n".join(f"{c.name}: {c.detail}" for c in failing)
    for (row, corner), why in doubted.items():
        mark_unverified(SPEC, "comparator", view, corner, row, why)
        print(f"  UNVERIFIED {row} at {view}/{corner}: {why}")
    listed = {e.id: e.text for e in unmet_list(SPEC, load_results())}
    for row, corner in doubted:
        assert row in listed and f"{view}/{corner}" in listed[row] and "unverified" in listed[row], (row, corner)


def test_only_stretch_rows_can_stand_unverified():
    assert all(not SPEC.rows[row].binding for rows in K.VERIFIES.values() for row in rows)
    assert set(K.VERIFIES) <= set(SECOND_METHODS)
    for kind in ("offset fixed inputs", "offset figure vs verified draws", "calibration residual sign"):
        assert kind not in K.VERIFIES  # behind the binding offset rows and the shared draws: must agree


def test_every_second_method_is_tested(checks):
    assert {K.check_kind(c.name) for c in checks} == set(SECOND_METHODS)
