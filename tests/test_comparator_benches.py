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
from slope_pair.spec import Spec, load_results

pytestmark = pytest.mark.slow

SPEC = Spec()
CI = SPEC.corner_sets["ci"]
MEASURED = ["cmp.offset_sigma_n", "cmp.offset_sigma_p", "cmp.offset_sigma_diff", "cmp.static_current",
            "cmp.decision_errors", "cmp.decision_time", "cmp.energy_per_decision", "cmp.offset_systematic"]

# Every second method, by the figure it confirms (the check's kind, as comparator_checks names it).
SECOND_METHODS = [
    "offset fixed inputs",  # every draw's bisection offset, held fixed -+0.1 mV without feedback, decides n, p
    "offset figure vs verified draws",  # the recorded sigma rows rebuilt from those verified draws
    "offset bench summary vs draws",  # the sigmas ngspice wrote (the row CACE reads) vs the same draws
    "offset ramp",  # the ramp's flip (first draw a job) at the bisection offset
    "static current drawn from VDD is positive",
    "static op vs gmin check",
    "static op vs clocked transient",  # op vs a transient that clocks four cycles, then idles 1 s
    "static figure vs worst transient",
    "decision time meas vs waveform",  # each cycle: ngspice meas vs crossings found in the waveform
    "decision time worst vs waveform worst",
    "energy integral vs trapezoid",  # each cycle: ngspice integ vs a trapezoid of the same waveform
    "energy figure vs worst bench cycle",
    "energy figure vs worst cycle at twice the period",  # a second run at a 2 us clock
    "systematic offset fixed inputs",  # each grid point's offset held fixed -+0.1 mV decides n, p
    "systematic offset vs grid rebuilt",
    "systematic offset vs Monte Carlo mean",
    "decision errors vs prediction",
    "decision errors figure vs count",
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
    assert measured == {(c, r) for c in CI for r in MEASURED}
    stored = {(r["corner"], r["row"]): r["value"] for r in load_results("comparator") if r["view"] == view}
    for corner, verdict, _ in results.verdicts:
        value = stored[(corner, verdict.row)]
        assert value == verdict.value or (math.isinf(value) and math.isinf(verdict.value))


def test_every_binding_row_meets_its_limit(results):
    failed = [f"{corner}: {v.text}" for corner, v, _ in results.verdicts if SPEC.gates(v.row) and not v.passed]
    assert not failed, "binding rows missed:\n" + "\n".join(failed)


def test_stretch_rows_are_printed_not_gated(results):
    stretch = [(corner, v) for corner, v, binding in results.verdicts if not binding]
    for corner, v in stretch:
        print(f"  stretch {corner}: {'pass' if v.passed else 'MISS'} {v.text}")
    assert {v.row for _, v in stretch} == {r for r in MEASURED if not SPEC.rows[r].binding}


def test_offset_diff_is_taken_per_draw_over_both_halves(results):
    # sigma(Vos,n - Vos,p) must come from the two halves measured on the same draw (one row of the bench's table).
    for corner in CI:
        res = results.offset[corner]
        n, p = res.offsets(0), res.offsets(1)
        assert len(n) == len(p) == results.samples
        lsb = SPEC.lsb(SPEC.corners[corner].vdd)
        assert res.sigma_diff_lsb(lsb) == pytest.approx(np.std(n - p, ddof=1) / lsb)


def test_systematic_offset_is_resolved_finer_than_the_figure(results):
    # The grid's bisection interval must be finer than the largest offset it reports, at every corner.
    resolution = 2 * C.DECISION["bisect_span"] / 2 ** C.DECISION["bisect_steps"]
    for corner in CI:
        figure = results.decision[corner].figures()["cmp.offset_systematic"] * SPEC.lsb(SPEC.corners[corner].vdd)
        assert figure > resolution, f"{corner}: {figure * 1e6:.2f} uV against a {resolution * 1e6:.2f} uV interval"


@pytest.mark.parametrize("kind", SECOND_METHODS)
def test_second_method_agrees_at_every_corner(checks, kind):
    mine = [c for c in checks if K.check_kind(c.name) == kind]
    assert {c.name.split(": ")[0] for c in mine} == set(CI), f"{kind}: not checked at every CI corner"
    bad = [f"{c.name}: {c.detail}" for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


def test_every_second_method_is_tested(checks):
    assert {K.check_kind(c.name) for c in checks} == set(SECOND_METHODS)
