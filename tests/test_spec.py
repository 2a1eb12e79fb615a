"""The spec table and its one checker: every limit held at its figure, a case just past it on each side, the gates,
the deliverables, the unmet list and the release rule."""
import copy
import math

import pytest
import yaml

from slope_pair.errors import SlopePairError
from slope_pair.spec import (SENSES, Spec, check_release, format_unmet, release_blockers, named_test_exists,
                             unmet_list)

SPEC = Spec()

# The specification's binding rows, as the specification words them: DNL within +-0.5 LSB; INL within +-1 LSB; input range at least
# 90 % of VDD; comparator offset sigma below 3 mV per half; static current below 100 nA; gain-cell retention of at
# least 1 ms at the hot corner. Written out here, not read from spec.yaml, so a limit that moves fails.
BRIEF = {
    "adc.dnl": ("within", -0.5, 0.5),
    "adc.inl": ("within", -1.0, 1.0),
    "adc.input_range": ("at_least", 0.90, None),
    "cmp.offset_sigma_n": ("below", None, 3e-3),
    "cmp.offset_sigma_p": ("below", None, 3e-3),
    "adc.static_current": ("below", None, 100e-9),
    "buffer.retention": ("at_least", 1e-3, None),
}
# The stretch rows' limits as their hand analysis set them once (spec.yaml `derivation`). Never eased.
STRETCH = {
    "cmp.offset_sigma_diff": ("at_most", None, 0.1667),
    "cmp.offset_systematic": ("at_most", None, 0.5),
    "cmp.decision_errors": ("at_most", None, 0.0),
    "cmp.decision_time": ("at_most", None, 250e-9),
    "cmp.energy_per_decision": ("at_most", None, 1e-12),
    "cmp.static_current": ("at_most", None, 10e-9),
    "cmp.energy_per_decision_p": ("at_most", None, 1e-12),
    "cmp.input_capacitance": ("at_most", None, 50e-15),
    "cmp.trim_step": ("at_most", None, 0.2),
    "cmp.trim_range": ("at_least", 4.0, None),
    "cmp.extraction_ratio": ("at_most", None, 1.5),
    "dac.dnl": ("within", -0.25, 0.25),
    "dac.inl": ("within", -0.5, 0.5),
    "dac.gain_error": ("within", -0.03, 0.03),
    "dac.sh_pedestal": ("at_most", None, 0.5),
    "dac.sh_droop": ("at_most", None, 0.1),
    "dac.settling_time": ("at_most", None, 250e-9),
    "dac.energy_per_conversion": ("at_most", None, 3e-12),
    "dac.area": ("at_most", None, 6000.0),
    "sar_logic.setup_slack": ("at_least", 0.0, None),
    "sar_logic.hold_slack": ("at_least", 0.0, None),
    "sar_logic.static_current": ("at_most", None, 25e-9),
    "sar_logic.model_disagreements": ("at_most", None, 0.0),
    "sar.wrong_decision_margin": ("at_most", None, 0.1),
    "sar.model_code_agreement": ("at_most", None, 1.0),
    "model.code_agreement": ("at_most", None, 1.0),
    "tdc.counter_bits": ("at_least", 10.0, None),
    "buffer.words": ("at_least", 8.0, None),
    "buffer.pattern_errors": ("at_most", None, 0.0),
}
FROZEN = {**BRIEF, **STRETCH}


# Each binding row's terms beside its limit, written out here: the corner set, the views, the statistic and the
# conditions the row is held at. A row whose corners, views, statistic or conditions move is a limit that moved.
BRIEF_TERMS = {
    "adc.dnl": ("full", ("schematic", "extracted"), "worst code over Monte Carlo, mean +- 3 sigma", {}),
    "adc.inl": ("full", ("schematic", "extracted"), "worst code over Monte Carlo, mean +- 3 sigma", {}),
    "adc.input_range": ("full", ("schematic", "extracted"), "span of codes 0..255 transitions, worst corner", {}),
    "cmp.offset_sigma_n": ("ci", ("schematic", "extracted"),
                           "sample sigma over the Monte Carlo (mismatch + corner), worst of the two common modes",
                           {"half": "n", "vcm_fraction": [0.75, 0.5]}),
    "cmp.offset_sigma_p": ("ci", ("schematic", "extracted"),
                           "sample sigma over the Monte Carlo (mismatch + corner), worst of the two common modes",
                           {"half": "p", "vcm_fraction": [0.25, 0.5]}),
    "adc.static_current": ("full", ("schematic", "extracted"), "worst corner, nominal devices", {}),
    "buffer.retention": (("ff_hot",), ("schematic", "extracted"), "worst cell, worst stored level", {}),
}


# ------------------------------------------------------------------------------------------------ limits
def test_binding_rows_are_exactly_the_specification_rows():
    assert {r.id for r in SPEC.rows.values() if r.binding} == set(BRIEF)
    assert {r.id for r in SPEC.rows.values() if not r.binding} == set(STRETCH)


@pytest.mark.parametrize("row_id", sorted(FROZEN))
def test_every_limit_and_sense_is_the_one_written_here(row_id):
    row = SPEC.rows[row_id]
    assert (row.sense, row.min, row.max) == FROZEN[row_id]



@pytest.mark.parametrize("row_id", sorted(BRIEF_TERMS))
def test_every_binding_rows_corners_views_statistic_and_conditions_are_the_ones_written_here(row_id):
    corners, views, statistic, conditions = BRIEF_TERMS[row_id]
    raw = next(r for r in yaml.safe_load(SPEC.path.read_text())["rows"] if r["id"] == row_id)
    assert raw["corners"] == (corners if isinstance(corners, str) else list(corners)), row_id
    row = SPEC.rows[row_id]
    want = SPEC.corner_sets[corners] if isinstance(corners, str) else list(corners)
    assert list(row.corners) == list(want), row_id
    assert tuple(row.views) == views and row.statistic == statistic and dict(row.conditions) == conditions, row_id


def test_the_full_and_ci_corner_sets_are_the_ones_written_here():
    assert list(SPEC.corner_sets["ci"]) == ["tt", "ss_cold", "ff_hot"]
    full = {(c.process, c.temp, c.vdd) for c in SPEC.corner_set("full")}
    assert len(full) == 45 and full == {(p, t, v) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 85)
                                        for v in (1.62, 1.80, 1.98)}
    assert [(c.process, c.temp, c.vdd) for c in SPEC.corner_set("ci")] == [("tt", 27, 1.80), ("ss", -40, 1.62),
                                                                             ("ff", 85, 1.98)]


def _edges(row_id):
    """(value, passes?) at the written figure itself and one floating-point step to either side of it."""
    sense, low, high = FROZEN[row_id]
    cases = []
    if high is not None:  # an upper limit
        cases += [(high, sense != "below"), (math.nextafter(high, math.inf), False),
                  (math.nextafter(high, -math.inf), True)]
    if low is not None:  # a lower limit
        cases += [(low, True), (math.nextafter(low, -math.inf), False), (math.nextafter(low, math.inf), True)]
    return cases


EDGE_CASES = [(row_id, value, ok) for row_id in sorted(FROZEN) for value, ok in _edges(row_id)]


@pytest.mark.parametrize("row_id,value,ok", EDGE_CASES)
def test_the_figure_itself_and_one_step_past_it(row_id, value, ok):
    # `below` is strict: the figure itself fails; `at_most`, `at_least` and `within` hold it. One floating-point step
    # outward fails, one inward passes, so a limit moved by any amount fails here.
    assert SPEC.check(row_id, value).passed is ok, f"{row_id} at {value!r}"


def test_below_rows_fail_at_equality_and_print_strict():
    assert not SPEC.check("cmp.offset_sigma_n", 3.000e-3).passed
    assert not SPEC.check("adc.static_current", 100e-9).passed
    assert SPEC.rows["cmp.offset_sigma_n"].limit_text() == "< 3 mV"
    assert SPEC.rows["adc.static_current"].limit_text() == "< 100 nA"
    assert SPEC.rows["adc.dnl"].limit_text() == "within +-0.5 LSB"
    assert SPEC.rows["buffer.retention"].limit_text() == ">= 1 ms"
    assert SPEC.rows["cmp.decision_time"].limit_text() == "<= 250 ns"


@pytest.mark.parametrize("row_id", sorted(SPEC.rows))
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf"), None, "3 mV", "0.001"])
def test_non_numbers_never_pass(row_id, bad):
    assert not SPEC.check(row_id, bad).passed


def test_every_row_prints_the_specification_and_every_stretch_row_its_derivation():
    for row in SPEC.rows.values():
        assert row.specification, f"{row.id} prints no figure of the specification"
        if not row.binding:
            assert len(row.derivation.split()) >= 8, f"{row.id}: the hand analysis must be written out"


def test_corners_ci_are_typical_and_the_two_extremes():
    ci = {c.name: (c.process, c.temp, c.vdd) for c in SPEC.corner_set("ci")}
    assert ci == {"tt": ("tt", 27, 1.80), "ss_cold": ("ss", -40, 1.62), "ff_hot": ("ff", 85, 1.98)}
    full = {(c.process, c.temp, c.vdd) for c in SPEC.corner_set("full")}
    assert len(full) == 45 and ("fs", 85, 1.62) in full and ("sf", -40, 1.98) in full
    assert SPEC.rows["buffer.retention"].corners == ("ff_hot",)


# ------------------------------------------------------------------------------------------------ the table refuses
def _table(tmp_path, change):
    """A copy of the real table, changed by `change(raw)`, loaded as a Spec."""
    raw = copy.deepcopy(SPEC.raw)
    change(raw)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(raw, sort_keys=False))
    return Spec(path)


def _row(raw, row_id):
    return next(r for r in raw["rows"] if r["id"] == row_id)


@pytest.mark.parametrize("key,value", [
    ("unmet", "the comparator is not built yet"),  # nothing declares a binding row met or waived
    ("revised", {"from": 3e-3, "reason": "eased for a written engineering reason of more than eight words"}),
    ("max", 6e-3),  # a limit without its sense
])
def test_a_binding_row_cannot_be_declared_unmet_revised_or_limited_without_a_sense(tmp_path, key, value):
    with pytest.raises(SlopePairError, match=f"unknown key `{key}`"):
        _table(tmp_path, lambda raw: _row(raw, "cmp.offset_sigma_n").update({key: value}))


@pytest.mark.parametrize("limit", [{"below": 3e-3, "at_most": 3e-3}, {"under": 3e-3}, {"within": [1, 0]},
                                   {"below": float("nan")}, {"below": "3 mV"}, {"within": [0.5]}])
def test_malformed_limits_are_refused(tmp_path, limit):
    with pytest.raises(SlopePairError):
        _table(tmp_path, lambda raw: _row(raw, "cmp.offset_sigma_n").update({"limit": limit}))


def test_a_stretch_row_needs_its_derivation(tmp_path):
    with pytest.raises(SlopePairError, match="derivation"):
        _table(tmp_path, lambda raw: _row(raw, "cmp.decision_time").pop("derivation"))


def test_needs_must_name_a_deliverable_and_go_once_built(tmp_path):
    with pytest.raises(SlopePairError, match="not a deliverable"):
        _table(tmp_path, lambda raw: _row(raw, "adc.dnl").update({"needs": ["no.such.thing"]}))
    with pytest.raises(SlopePairError, match="drop `needs`"):
        _table(tmp_path, lambda raw: _row(raw, "cmp.decision_time").update({"needs": ["comparator.layout"]}))


def test_deliverables_have_id_what_test_only(tmp_path):
    with pytest.raises(SlopePairError, match="keys are id, what, test"):
        _table(tmp_path, lambda raw: raw["deliverables"][0].update({"built": True}))
    with pytest.raises(SlopePairError, match="appears twice"):
        _table(tmp_path, lambda raw: raw["deliverables"].append(dict(raw["deliverables"][0])))


OUT_OF_REACH = {
    "analysis": " ".join(["word"] * 30),
    "attempts": [{"what": "first", "figure": 0.21}, {"what": "second", "figure": 0.19}, {"what": "third", "figure": 0.18}],
    "best": 0.18,
}


@pytest.mark.parametrize("change,why", [
    (lambda o: o.update({"analysis": "too short"}), "written out"),
    (lambda o: o["attempts"].pop(), "three or more attempts"),
    (lambda o: o["attempts"][0].pop("figure"), "three or more attempts"),
    (lambda o: o.update({"best": 0.1}), "meets the limit"),
    (lambda o: o.pop("best"), "exactly analysis, attempts, best"),
])
def test_out_of_reach_needs_analysis_three_attempts_and_a_missing_best(tmp_path, change, why):
    oor = copy.deepcopy(OUT_OF_REACH)
    change(oor)
    with pytest.raises(SlopePairError, match=why):
        _table(tmp_path, lambda raw: _row(raw, "cmp.offset_sigma_diff").update({"out_of_reach": oor}))


# ------------------------------------------------------------------------------------------------ gates
def test_every_binding_row_gates_and_no_stretch_row_does():
    for row in SPEC.rows.values():
        assert SPEC.gates(row.id) is row.binding, row.id
    assert SENSES == ("below", "at_most", "at_least", "within")


def test_only_a_row_shown_out_of_reach_stands_aside(tmp_path):
    oor = dict(OUT_OF_REACH, best=3.2e-3, attempts=[{"what": w, "figure": 3.3e-3} for w in "abc"])
    spec = _table(tmp_path, lambda raw: _row(raw, "cmp.offset_sigma_p").update({"out_of_reach": oor}))
    assert not spec.gates("cmp.offset_sigma_p") and spec.gates("cmp.offset_sigma_n")


# ------------------------------------------------------------------------------------------------ deliverables
BRIEF_DELIVERABLES = {
    "model.behavioural", "model.ecg_cases", "dac.schematic", "dac.layout", "sar_logic.netlist", "sar_logic.layout",
    "sar.layout", "sar.replay", "sar.mutant.flipped_msb_select", "sar.mutant.halved_msb_cap", "tdc.schematic",
    "tdc.layout", "buffer.gain_cell", "buffer.array", "buffer.layout", "buffer.pattern_test", "view.lef",
    "view.liberty", "view.verilog", "comparator.schematic", "comparator.layout",
} | {f"{block}.fault.{kind}" for block in ("comparator", "dac", "sar_logic", "tdc", "buffer", "sar")
     for kind in ("missize", "short", "open", "spacing", "lvs_size", "lvs_ports")}


def test_the_deliverables_cover_every_cell_view_and_fault_of_the_specification():
    assert BRIEF_DELIVERABLES <= set(SPEC.deliverables)


def test_every_deliverable_marked_built_names_a_test_that_exists():
    for item in SPEC.deliverables.values():
        for ref in item.tests:
            assert named_test_exists(ref), f"{item.id}: no test {ref}"


def test_named_test_exists_reads_the_file():
    assert named_test_exists("tests/test_spec.py::test_named_test_exists_reads_the_file")
    assert named_test_exists("tests/test_spec.py::test_the_figure_itself_and_one_step_past_it[adc.dnl-0.5-True]")
    for ref in ("tests/test_spec.py::test_no_such_thing", "tests/nothing.py::test_x", "tests/test_spec.py",
                "tests/test_spec.py::_table", "", None):
        assert not named_test_exists(ref), ref


# ------------------------------------------------------------------------------------------------ unmet list
def _met_everywhere(spec):
    """A result meeting every row at every corner and view it is held to."""
    out = []
    for row in spec.rows.values():
        if row.sense == "within":
            value = (row.min + row.max) / 2
        else:
            value = row.max / 2 if row.sense == "below" else (row.max if row.sense == "at_most" else row.min)
        out += [{"row": row.id, "view": v, "corner": c, "value": value} for v in row.views for c in row.corners]
    return out


def _all_built(raw):
    for item in raw["deliverables"]:
        item["test"] = "tests/test_spec.py::test_named_test_exists_reads_the_file"
    for row in raw["rows"]:
        row.pop("needs", None)


def test_unmet_list_holds_misses_unmeasured_rows_and_unbuilt_deliverables():
    row = SPEC.rows["cmp.offset_sigma_n"]
    good = [{"row": row.id, "view": v, "corner": c, "value": 1e-3} for v in row.views for c in row.corners]
    entries = {e.id: e for e in unmet_list(SPEC, good)}
    assert "cmp.offset_sigma_n" not in entries
    assert "not measured" in entries["adc.dnl"].text and "needs sar.layout" in entries["adc.dnl"].text
    assert "dac.schematic" not in entries["adc.dnl"].text  # built (issue 8): no longer among what the row needs
    assert "sar_logic.netlist" not in entries["adc.dnl"].text and "sar_logic.netlist" not in entries  # issue 9
    assert entries["sar.layout"].kind == "deliverable" and "not built" in entries["sar.layout"].text
    bad = good[:-1] + [{**good[-1], "value": 3.0e-3}]  # equal to a `below` limit: a miss
    entries = {e.id: e for e in unmet_list(SPEC, bad)}
    assert "missed" in entries["cmp.offset_sigma_n"].text and "3 mV" in entries["cmp.offset_sigma_n"].text
    entries = {e.id: e for e in unmet_list(SPEC, good[:-1])}
    assert "not measured" in entries["cmp.offset_sigma_n"].text
    lines = format_unmet(unmet_list(SPEC, good)).splitlines()
    assert lines[1].startswith("  [BINDING]") and any(l.startswith("  [not built]") for l in lines)


def test_unmet_list_is_empty_only_when_everything_is_built_and_met(tmp_path):
    spec = _table(tmp_path, _all_built)
    results = _met_everywhere(spec)
    assert unmet_list(spec, results) == []
    assert format_unmet([]).splitlines()[1] == "  (empty)"
    assert [e.id for e in unmet_list(spec, results[1:])] == [results[0]["row"]]


def test_a_deliverable_naming_a_missing_test_stays_on_the_list(tmp_path):
    def change(raw):
        _all_built(raw)
        raw["deliverables"][0]["test"] = "tests/test_spec.py::test_that_was_never_written"

    spec = _table(tmp_path, change)
    entries = unmet_list(spec, _met_everywhere(spec))
    assert [e.id for e in entries] == [spec.raw["deliverables"][0]["id"]]
    assert "does not exist" in entries[0].text


# ------------------------------------------------------------------------------------------------ release rule
def test_no_release_while_the_list_holds_a_row_or_a_deliverable(tmp_path):
    spec = _table(tmp_path, lambda raw: raw.update({"release": "v0.1"}))
    with pytest.raises(SlopePairError, match="cannot be cut"):
        check_release(spec, _met_everywhere(spec))  # deliverables not built
    built = _table(tmp_path, lambda raw: (_all_built(raw), raw.update({"release": "v0.1"})))
    results = _met_everywhere(built)
    check_release(built, results)  # everything built and met: the release stands
    with pytest.raises(SlopePairError, match="first: cmp.offset_sigma_n"):
        check_release(built, [r if r["row"] != "cmp.offset_sigma_n" else {**r, "value": 3e-3} for r in results])


def test_only_out_of_reach_rows_may_stand_at_a_release(tmp_path):
    oor = dict(OUT_OF_REACH, best=0.3)

    def change(raw):
        _all_built(raw)
        raw["release"] = "v0.1"
        _row(raw, "cmp.offset_sigma_diff")["out_of_reach"] = oor

    spec = _table(tmp_path, change)
    results = [r if r["row"] != "cmp.offset_sigma_diff" else {**r, "value": 0.3} for r in _met_everywhere(spec)]
    entries = unmet_list(spec, results)
    assert [e.id for e in entries] == ["cmp.offset_sigma_diff"] and entries[0].out_of_reach
    assert "best figure 0.3 LSB after 3 recorded attempts" in entries[0].text
    assert release_blockers(spec, results) == []
    check_release(spec, results)


def test_the_table_names_no_release_while_deliverables_are_unbuilt():
    assert release_blockers(SPEC, []) and not SPEC.release
    check_release(SPEC, [])


def test_an_unverified_figure_stays_on_the_unmet_list_and_only_a_stretch_row_can_be_one():
    from slope_pair.spec import mark_unverified

    row = SPEC.rows["cmp.offset_systematic"]
    good = [{"row": row.id, "view": v, "corner": c, "value": 0.1, "detail": {}} for v in row.views for c in row.corners]
    assert row.id not in {e.id for e in unmet_list(SPEC, good)}
    doubted = [dict(r) for r in good]
    doubted[-1] = {**doubted[-1], "detail": {"unverified": "systematic offset fixed inputs: 18 of 19 agree"}}
    entry = {e.id: e for e in unmet_list(SPEC, doubted)}[row.id]
    assert "unverified" in entry.text and f"{doubted[-1]['view']}/{doubted[-1]['corner']}" in entry.text
    assert not entry.binding
    with pytest.raises(SlopePairError):
        mark_unverified(SPEC, "comparator", "extracted", "tt", "cmp.offset_sigma_n", "a binding row")


def test_a_figure_taken_outside_the_rows_corners_is_no_verdict_of_the_row():
    row = SPEC.rows["dac.energy_per_conversion"]  # held at tt only
    assert tuple(row.corners) == ("tt",)
    good = [{"row": row.id, "view": v, "corner": "tt", "value": 2e-12, "detail": {}} for v in row.views]
    elsewhere = good + [{"row": row.id, "view": "extracted", "corner": "ff_hot", "value": 9e-12, "detail": {}}]
    assert row.id not in {e.id for e in unmet_list(SPEC, elsewhere)}
    missed = good[:-1] + [{**good[-1], "value": 3.1e-12}]
    assert "missed" in {e.id: e.text for e in unmet_list(SPEC, missed)}[row.id]


def test_unverified_figures_routes_only_stretch_rows_it_is_told_of():
    from slope_pair.agree import Agreement
    from slope_pair.spec import unverified_figures

    checks = [Agreement("ff_hot: systematic offset fixed inputs", False, "18 of 19 agree"),
              Agreement("tt: systematic offset fixed inputs", True, "19 of 19 agree"),
              Agreement("tt: offset fixed inputs", False, "47 of 48 agree")]
    verifies = {"systematic offset fixed inputs": ("cmp.offset_systematic",)}
    doubted, failing = unverified_figures(SPEC, "extracted", checks, verifies)
    assert doubted == {("cmp.offset_systematic", "ff_hot"): "systematic offset fixed inputs: 18 of 19 agree"}
    assert [c.name for c in failing] == ["tt: offset fixed inputs"]  # not listed: a failure
    with pytest.raises(SlopePairError):
        unverified_figures(SPEC, "extracted", checks, {"offset fixed inputs": ("cmp.offset_sigma_n",)})


def test_the_monte_carlo_seed_and_draw_counts_are_the_ones_written_here():
    # The draws a statistic is taken over are part of its row: fewer draws is a looser figure.
    raw = yaml.safe_load(SPEC.path.read_text())["monte_carlo"]
    assert raw == {"seed": 20261216, "samples": {"ci": 10, "full": 200}}
