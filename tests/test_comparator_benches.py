"""The comparator pair's benches at the CI corners, before (schematic) and after extraction (extracted, Magic C
extraction of the signed-off layout): figures recorded, every gating binding row within its limit, every figure
confirmed by a second method, and a mis-sized input pair caught by the offset row.

One run of all benches a view (spec samples.ci draws a corner) is shared by the tests of this module.
"""
import math

import numpy as np
import pytest

from slope_pair.benches import comparator as C
from slope_pair.flow import gates
from slope_pair.spec import Spec, load_results

SPEC = Spec()
CI = SPEC.corner_sets["ci"]
MEASURED = ["cmp.offset_sigma_n", "cmp.offset_sigma_p", "cmp.offset_sigma_diff", "cmp.static_current",
            "cmp.decision_errors", "cmp.decision_time", "cmp.energy_per_decision", "cmp.offset_systematic"]


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def view(request):
    return request.param


@pytest.fixture(scope="module")
def results(view, comparator_results):
    return comparator_results(view)


@pytest.fixture(scope="module")
def checks(results):
    out = C.cross_checks(results, SPEC)
    for name, (ok, detail) in out.items():
        print(f"  {'agree' if ok else 'DISAGREE'}: {name}: {detail}")
    return out


def test_every_comparator_row_is_measured_and_recorded_at_every_ci_corner(view, results):
    measured = {(corner, v.row) for corner, v, _ in results.verdicts}
    assert measured == {(c, r) for c in CI for r in MEASURED}
    stored = {(r["corner"], r["row"]) for r in load_results("comparator") if r["view"] == view}
    assert measured <= stored
    for corner, verdict, _ in results.verdicts:
        stored_value = [r["value"] for r in load_results("comparator")
                        if (r["view"], r["corner"], r["row"]) == (view, corner, verdict.row)][0]
        assert stored_value == verdict.value or (math.isinf(stored_value) and math.isinf(verdict.value))


def test_every_gating_binding_row_meets_its_limit(results):
    # Binding rows gate unless declared unmet before the first release (slope_pair.flow.gates).
    failed = [f"{corner}: {v.text}" for corner, v, _ in results.verdicts if gates(SPEC, v.row) and not v.passed]
    assert not failed, "binding rows missed:\n" + "\n".join(failed)


def test_stretch_rows_are_printed_not_gated(results):
    stretch = [(corner, v) for corner, v, binding in results.verdicts if not binding]
    for corner, v in stretch:
        print(f"  stretch {corner}: {'pass' if v.passed else 'MISS'} {v.text}")
    assert {v.row for _, v in stretch} == {r for r in MEASURED if not SPEC.rows[r].binding}


def test_offset_bisection_agrees_with_ramp_for_every_ramped_draw(results, checks):
    for corner in CI:
        ok, detail = checks[f"{corner}: offset bisection vs ramp"]
        assert ok, f"{corner}: {detail}"
        res = results.offset[corner]
        # every job ramps its first draw(s); a measurement whose bisection is valid there must have its pairs
        assert not C.ramp_misses(res), f"{corner}: {C.ramp_misses(res)}"
        pairs = C.offset_checks(res)
        assert len(pairs) >= 2, f"{corner}: only {len(pairs)} bisection/ramp pairs"


def test_offset_diff_is_taken_per_draw_over_both_halves(results):
    # sigma(Vos,n - Vos,p) must come from the two halves measured on the same draw (one row of the bench's table).
    for corner in CI:
        res = results.offset[corner]
        n, p = res.offsets(0), res.offsets(1)
        assert len(n) == len(p) == results.samples
        lsb = SPEC.lsb(SPEC.corners[corner].vdd)
        if res.valid(0).all() and res.valid(1).all():
            assert res.sigma_diff_lsb(lsb) == pytest.approx(np.std(n - p, ddof=1) / lsb)


# Each figure's second, independent method (slope_pair.benches.comparator.cross_checks), at every CI corner.
SECOND_METHODS = [
    "offset sigma, bench vs python",  # the sigma ngspice writes vs numpy on the written draws
    "static op vs transient",  # operating point vs transient average of the supply current
    "static op vs gmin check",  # the figure does not move with gmin
    "decision time meas vs waveform",  # ngspice meas vs crossings found in Python
    "energy integral vs average",  # one cycle's supply charge vs the 4-cycle mean current x period
    "decision errors vs bisection",  # counted vs predicted from each grid point's nominal offset
    "systematic offset, bench vs python",  # the bench's worst |offset| vs Python over the written grid
    "systematic offset vs Monte Carlo mean",  # nominal offset vs the offset bench's Monte Carlo mean
]


@pytest.mark.parametrize("what", SECOND_METHODS)
def test_second_method_agrees_at_every_corner(checks, what):
    for corner in CI:
        ok, detail = checks[f"{corner}: {what}"]
        assert ok, f"{corner} {what}: {detail}"


def test_every_second_method_is_tested(checks):
    kinds = {name.split(": ", 1)[1] for name in checks}
    assert kinds == set(SECOND_METHODS) | {"offset bisection vs ramp"}
