"""CACE's side of the comparator's datasheet, without running it: the limits CACE is given hold a `below` row strictly
(judged by CACE 2.13's own evaluation code), and CACE's summary.md is read strictly (read_cace_summary), on the
summary of a real run (tests/cases/signoff/cace/) and on cut and garbled copies of it."""
import math

import pytest
import yaml

from slope_pair import REPO
from slope_pair.benches import cace_datasheet as D
from slope_pair.errors import SlopePairError
from slope_pair.spec import Spec

SPEC = Spec()
CACE_CASES = REPO / "tests" / "cases" / "signoff" / "cace"
SUMMARY = CACE_CASES / "comparator_pair_summary.md"
SHEET = yaml.safe_load((CACE_CASES / "comparator_pair_datasheet.yaml").read_text())
RAN = [name for name in SHEET["parameters"] if name.endswith("_tt")]  # the run was `-p *_tt`


# ------------------------------------------------------------------------------------------------ the strict below
def _cace_verdict(sheet: dict, parameter: str, figures: dict) -> dict:
    """{named result: CACE's status of its maximum} for `figures` ({named result: value}), by CACE 2.13's own
    Parameter.evaluate_result on the parameter of `sheet` as CACE reads it."""
    import cace.parameter  # noqa: F401  (cace.common imports the parameter package first)
    from cace.common.cace_read import validate_datasheet
    from cace.parameter.parameter import NamedResult, Parameter

    class Evaluated(Parameter):
        def implementation(self):
            pass

    sheet = validate_datasheet(sheet)
    param = sheet["parameters"][parameter]
    evaluated = Evaluated(parameter, {}, param, sheet, None, {}, {}, "/nonexistent", 1, None)
    for name, value in figures.items():
        result = NamedResult(name)
        result.values = [value]
        evaluated.add_result(result)
    evaluated.evaluate_result()
    return {name: evaluated.get_result(name).status["maximum"] for name in figures}


BELOW_ROWS = sorted(r.id for r in SPEC.rows.values() if r.sense == "below" and r.id.startswith("cmp."))


def test_the_comparator_sheet_holds_below_rows():
    assert BELOW_ROWS == ["cmp.offset_sigma_n", "cmp.offset_sigma_p"]


@pytest.mark.parametrize("variable", ["sigma_n", "sigma_p"])
def test_cace_fails_a_figure_equal_to_a_below_limit_and_passes_one_just_under(variable):
    sheet = yaml.safe_load(D.text(SPEC))  # the datasheet the spec gives, as CACE loads it
    row = SPEC.rows[D.FAMILIES["offset_mc"]["rows"][variable]]
    assert row.sense == "below"
    others = {v: 0.0 for v in D.FAMILIES["offset_mc"]["rows"] if v != variable}
    at_limit = _cace_verdict(sheet, "offset_mc_tt", {variable: row.max, **others})
    just_under = _cace_verdict(sheet, "offset_mc_tt", {variable: math.nextafter(row.max, 0.0), **others})
    assert (at_limit[variable], just_under[variable]) == ("fail", "pass")
    assert (row.passes(row.max), row.passes(math.nextafter(row.max, 0.0))) == (False, True)  # as the spec says


def test_cace_maximum_is_strict_for_below_only():
    for row in SPEC.rows.values():
        if row.max is None:
            continue
        if row.sense == "below":
            assert D.cace_maximum(row) < row.max and math.nextafter(D.cace_maximum(row), math.inf) == row.max, row.id
        else:
            assert D.cace_maximum(row) == row.max, row.id


def test_an_inclusive_maximum_would_pass_a_figure_equal_to_the_limit():
    # what the strict limit is for: CACE's maximum as such is inclusive
    sheet = yaml.safe_load(D.text(SPEC))
    for entry in sheet["parameters"]["offset_mc_tt"]["spec"].values():
        if "maximum" in entry and entry["maximum"]["value"] < 3e-3:
            entry["maximum"]["value"] = 3e-3
    verdict = _cace_verdict(sheet, "offset_mc_tt", {"sigma_n": 3e-3, "sigma_p": 0.0, "sigma_diff": 0.0})
    assert verdict["sigma_n"] == "pass"


# ------------------------------------------------------------------------------------------------ the summary
def test_the_stored_summary_reads_every_row_of_the_datasheet():
    rows = D.read_cace_summary(SUMMARY, SHEET)
    assert len(rows) == sum(len(p["spec"]) for p in SHEET["parameters"].values())
    assert {r.status for r in rows if r.parameter in RAN} == {"pass"}
    assert {r.status for r in rows if r.parameter not in RAN} == {"skip"}
    by = {(r.parameter, r.result): r for r in rows}
    assert by["offset_mc_tt", "sigma_p"].values == {"maximum": 0.00257554}
    assert by["decisions_tt", "decision_errors"].values == {"maximum": 0.0}
    assert by["offset_mc_ss_cold", "sigma_n"].values == {}
    assert D.summary_failures(rows, RAN) == []


def _one_line_error(path, sheet=SHEET) -> str:
    with pytest.raises(SlopePairError) as info:
        D.read_cace_summary(path, sheet)
    message = str(info.value)
    assert message and "\n" not in message
    return message


STATIC_TT = "| cmp.static_current (A) | ngspice              | i_static_tran        |"
SIGMA_P_TT = "| 0.0029999999999999996 | 0.00257554 |   Pass ✅    |"


def _lines():
    return SUMMARY.read_text().splitlines(keepends=True)


def _with(index, line):
    lines = _lines()
    lines.insert(index, line)
    return "".join(lines)


def _without(index):
    lines = _lines()
    del lines[index]
    return "".join(lines)


@pytest.mark.parametrize("edit, why", [
    (lambda t: "", "not CACE's summary of comparator_pair"),
    (lambda t: t.replace("for comparator_pair", "for dac_sh"), "not CACE's summary of comparator_pair"),
    (lambda t: t.replace("**netlist source**", "netlist source"), "not CACE's summary of comparator_pair"),
    (lambda t: t.replace("Max Value", "Max Figure"), "not CACE's summary table header"),
    (lambda t: "".join(_lines()[:-3]), f"no row for parameter {list(SHEET['parameters'])[-1]} result sigma_p"),
    (lambda t: "".join(_lines()[:8]), "no row for parameter static_current_tt result i_static_tran"),
    # a parameter's row left out: the next row stands where it should be
    (lambda t: _without(8), "not parameter static_current_tt result i_static_tran"),
    (lambda t: t + _lines()[-2], "a row the datasheet does not have"),
    (lambda t: t + "Traceback (most recent call last):\n", "not a table row"),
    (lambda t: t.replace(STATIC_TT, "CACE: " + STATIC_TT), "not a table row"),
    (lambda t: _with(9, "Traceback (most recent call last):\n"), "summary.md:10: not a table row"),
    (lambda t: t.replace("| ngspice              | i_static_tran        |", "| ngspice i_static_tran |", 1),
     "9 cells, not 10"),
    (lambda t: t.replace(SIGMA_P_TT, "| 0.0029999999999999996 | 0.0025755x4 |   Pass ✅    |"),
     "maximum figure '0.0025755x4' of offset_mc_tt sigma_p is not a number"),
    (lambda t: t.replace(SIGMA_P_TT, "| 0.0029999999999999996 | nan |   Pass ✅    |"),
     "maximum figure 'nan' of offset_mc_tt sigma_p is not a number"),
    (lambda t: t.replace(SIGMA_P_TT, "| 0.0029999999999999996 | \u200b |   Pass ✅    |"),
     "maximum figure '' of offset_mc_tt sigma_p is not a number"),
    (lambda t: t.replace(SIGMA_P_TT, "| 0.0029999999999999996 | 0.00257554 |   Passed    |"), "unknown status"),
    # a summary of the datasheet before `below` reached CACE strictly: another limit
    (lambda t: t.replace("0.0029999999999999996", "0.003"), "maximum limit '0.003' of offset_mc_tt sigma_n"),
    (lambda t: t.replace(
        "|               \u200b |          \u200b |            \u200b |          \u200b |        1e-08 | 9.91265e-12",
        "|          1e-09 |          \u200b |            \u200b |          \u200b |        1e-08 | 9.91265e-12", 1),
     "a minimum limit '1e-09' the datasheet does not give static_current_tt i_static"),
    (lambda t: "".join(l.replace("|          \u200b |   Skip", "|     1e-12 |   Skip", 1) for l in _lines()),
     "skipped but has a figure '1e-12'"),
], ids=["empty", "other_datasheet", "no_netlist_source", "header_garbled", "cut_last_rows", "cut_after_first_row",
        "row_left_out", "row_added", "line_added", "line_garbled", "traceback_line", "cell_lost", "figure_garbled",
        "figure_nan", "figure_empty", "status_garbled", "inclusive_limit", "limit_not_in_datasheet",
        "skipped_with_figure"])
def test_cut_or_garbled_summary_raises_one_line(tmp_path, edit, why):
    text = edit(SUMMARY.read_text())
    assert text != SUMMARY.read_text()  # the edit took
    path = tmp_path / "summary.md"
    path.write_text(text)
    assert why in _one_line_error(path)


def test_a_missing_summary_raises_one_line(tmp_path):
    assert "CACE wrote no summary" in _one_line_error(tmp_path / "summary.md")


def test_a_failed_or_skipped_row_of_a_parameter_run_is_a_failure(tmp_path):
    path = tmp_path / "summary.md"
    path.write_text(SUMMARY.read_text().replace(SIGMA_P_TT, SIGMA_P_TT.replace("Pass ✅", "Fail ❌")))
    assert D.summary_failures(D.read_cace_summary(path, SHEET), RAN) == ["offset_mc_tt sigma_p: fail"]
    # the same summary read as a run of every parameter: each skipped row is a failure too
    failures = D.summary_failures(D.read_cace_summary(SUMMARY, SHEET), list(SHEET["parameters"]))
    assert failures and all(f.endswith(": skip") for f in failures)
    assert "offset_mc_ss_cold sigma_n: skip" in failures
    # and read as a run of none: each row CACE evaluated is a failure
    failures = D.summary_failures(D.read_cace_summary(SUMMARY, SHEET), [])
    assert "offset_mc_tt sigma_p: pass, not run" in failures
