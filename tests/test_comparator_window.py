"""Each comparator half's common-mode window (slope_pair.benches.comparator_window, blocks/comparator/cm_window.md).

The quick tests plant ramps into the window checks: a consistent one agrees, and an edge off by a factor of 2, a
swapped sense and a second edge each fail. They plant large-differential verdicts: those the stronger-input rule
predicts agree, and one flipped verdict, a shifted input or a point run outside the rails fails and refuses the
report. The slow test measures both halves at tt on the schematic again. The bisection and the ramp must agree, the
edges must match the committed report, and so must each large-differential point's inputs and verdict.
"""
import math

import pytest
import yaml

from slope_pair.benches import comparator_window as W
from slope_pair.errors import SlopePairError
from slope_pair.spec import Spec

SPEC = Spec()
# Deterministic reruns land on the same bisection grid; allow one final interval (0.025 VDD / 2**bisect_steps).
REPORT_AGREE = 0.025 / 2 ** W.WINDOW["bisect_steps"]


def planted(half="n", edge=0.229, fast_edge=0.2445, extra_working=None):
    """A WindowResult whose ramp (0.25 % VDD a level) works on the strong side of `edge`, with decision times that
    double every 0.0168 VDD towards the starved rail (500 ns at the edge)."""
    corner = SPEC.corners["tt"]
    d = 1 if half == "p" else -1
    levels = []
    for k in range(25):
        vcm = fast_edge - d * 0.02 + d * k * W.WINDOW["ramp_step"]
        works = d * (edge - vcm) > 0 or (extra_working is not None and abs(vcm - extra_working) < 1e-6)
        t = 500e-9 * 2 ** (d * (vcm - edge) / 0.0168) if works else 500e-9
        levels.append(W.RampLevel(vcm, ["right", "right"] if works else ["none", "none"], [min(t, 499e-9)] * 2))
    step = W.Edge(1, edge - d * 0.0008, edge + d * 0.0008, 0)
    fast = W.Edge(1, fast_edge - d * 0.0008, fast_edge + d * 0.0008, 0)
    return W.WindowResult(corner, half, W.half_vin(SPEC, corner.vdd), W.t_fast(SPEC), {"step": step, "fast": fast},
                          [], [], levels, None, 0.0)


def failed(res):
    return [c.name for c in W.window_checks(res) if not c.ok]


def with_large(res, flip=None, shift=0.0, run_all=False):
    """`res` with large-differential points as large_specs places them around its step edge, each deciding as the
    rule says, except: `flip` (a label) the opposite way, every input moved by `shift`, and with `run_all` the
    points outside the rails run too."""
    edge = res.edges["step"].fraction
    res.large_specs = W.large_specs(res.half)
    res.large = []
    for spec in res.large_specs:
        hi, lo = spec.inputs(edge)
        ran = run_all or all(0 <= v <= 1 for v in (hi, lo))
        decides = W.rule_decides(res.half, hi, lo, edge) != (spec.label == flip)
        cycles = (["right"] * 2 if decides else ["none"] * 2) if ran else []
        times = ([300e-9] * 4 if decides else [500e-9] * 4) if ran else []
        res.large.append(W.LargePoint(spec.label, hi + shift, lo + shift, ran, cycles, list(cycles), times))
    return res


def large_failed(res):
    return [c.name for c in W.large_checks(res) if not c.ok]


def test_window_checks_pass_a_consistent_ramp_and_catch_planted_errors():
    assert failed(planted()) == []
    assert failed(planted(half="p", edge=0.882, fast_edge=0.8617)) == []
    assert math.isclose(planted().doubling(), 0.0168, rel_tol=0.05)

    doubled = planted()
    doubled.edges["step"] = W.Edge(1, 0.4586, 0.457, 0)  # the edge reported at twice its value
    assert "tt n: step edge: ramp vs bisection" in failed(doubled)

    swapped = planted()
    swapped.half = "p"  # the same ramp read as the other half: inside and outside swap
    assert "tt p: step edge: ramp levels inside work, outside fail" in failed(swapped)

    second = planted(extra_working=0.2445 + 0.02 - 22 * W.WINDOW["ramp_step"])  # a level far outside works again
    assert "tt n: step edge: one edge in the ramp" in failed(second)


def test_stronger_input_rule_and_its_points():
    # the scratch decks' tt readings: (0.235, 0) decided, (0.22, 0) did not; pFET half 0.875 did, 0.89 did not
    assert W.rule_decides("n", 0.235, 0.0, 0.229) and not W.rule_decides("n", 0.22, 0.0, 0.229)
    assert W.rule_decides("n", 0.0, 0.235, 0.229)  # either input may be the strong one
    assert W.rule_decides("p", 0.875, 1.0, 0.882) and not W.rule_decides("p", 0.89, 1.0, 0.882)
    d = W.LARGE_MARGIN
    n = {s.label: s.inputs(0.229) for s in W.large_specs("n")}
    assert n["inside_rail"] == pytest.approx((0.229 + d, 0.0)) and n["outside_mid"] == pytest.approx(
        (0.229 - d, (0.229 - d) / 2))
    assert n["control"] == pytest.approx((0.9, 0.5))
    p = {s.label: s.inputs(0.882) for s in W.large_specs("p")}
    assert p["inside_mid"] == pytest.approx(((1 + 0.882 - d) / 2, 0.882 - d)) and p["outside_rail"] == pytest.approx(
        (1.0, 0.882 + d))
    assert all(hi >= lo for hi, lo in list(n.values()) + list(p.values()))


def test_large_checks_pass_the_rule_and_catch_planted_errors():
    assert large_failed(with_large(planted())) == []
    p_half = with_large(planted(half="p", edge=0.882, fast_edge=0.8617))
    assert large_failed(p_half) == []
    assert [c.name for c in W.large_checks(p_half)][1:] == [f"tt p large: {s.label} follows the rule"
                                                            for s in W.large_specs("p")]
    # an edge within LARGE_MARGIN of VDD: the points outside it would need an input above VDD and are not run
    near_rail = with_large(planted(half="p", edge=0.9961, fast_edge=0.9758))
    assert [p.label for p in near_rail.large if not p.ran] == ["outside_rail", "outside_mid"]
    assert large_failed(near_rail) == []

    for flip in ("inside_rail", "outside_mid", "control"):
        assert large_failed(with_large(planted(), flip=flip)) == [f"tt n large: {flip} follows the rule"]
    assert "tt n large: inputs as designed" in large_failed(with_large(planted(), shift=0.002))
    assert "tt p large: inputs as designed" in large_failed(
        with_large(planted(half="p", edge=0.9961, fast_edge=0.9758), run_all=True))
    assert large_failed(planted()) == ["tt n large: points"]  # no large-differential points at all

    flipped = with_large(planted(), flip="outside_rail")
    with pytest.raises(SlopePairError, match="outside_rail follows the rule"):
        W.format_report([flipped], [], 0.0, SPEC, 1)
    text = W.format_report([with_large(planted())], [], 0.0, SPEC, 1)
    rows = yaml.safe_load(text[text.find("```yaml\n") + 8:text.rfind("```")])[W.LARGE_KEY]["corners"]["tt"]["n"]
    assert rows["inside_rail"]["verdict"] == "decides" and rows["outside_rail"]["verdict"] == "none"
    assert all(row["matches"] for row in rows.values())


# The window at tt, measured again in CI against the committed report (its edges are the behavioural view's). After
# issue 7 it was ragged at the benches' old 25 ns largest time step, a simulator artifact (blocks/comparator/README.md,
# "The window edges and the simulator's time step"); at 5 ns it is clean.
@pytest.mark.slow
def test_tt_windows_agree_with_their_ramp_and_the_committed_report(comparator_views):
    committed = W.committed_edges()["tt"]
    committed_large = W.committed_large()["corners"]["tt"]
    dut = comparator_views.schematic_netlist(False)  # the session's one schematic netlist
    results = W.measure_windows(dut, [SPEC.corners["tt"]], SPEC, prefix="test/cmwindow")
    checks = [c for res in results for c in W.window_checks(res) + W.large_checks(res)]
    print("\n" + W.format_results(results, checks))
    assert [c.name for c in checks if not c.ok] == []
    for res in results:  # the large-differential points: the same inputs (up to the edge's interval) and verdicts
        mine = committed_large[res.half]
        assert [p.label for p in res.large] == list(mine), res.half
        for point in res.large:
            strong, weak = (point.hi, point.lo) if res.half == "n" else (point.lo, point.hi)
            row = mine[point.label]
            assert point.verdict() == row["verdict"], (res.half, point.label)
            assert abs(strong - row["strong"]) <= REPORT_AGREE and abs(weak - row["weak"]) <= REPORT_AGREE, point
    for res in results:
        mine = committed[res.half]
        assert abs(res.edges["step"].fraction - mine["edge"]) <= REPORT_AGREE, res.half
        assert abs(res.edges["fast"].fraction - mine["edge_250ns"]) <= REPORT_AGREE, res.half
        assert res.failures().most_common(1)[0][0] == mine["failure"], res.half
    # the sense: the nFET half starves towards ground, the pFET half towards VDD
    by = {res.half: res.edges["step"].fraction for res in results}
    assert by["n"] < 0.5 < by["p"]
