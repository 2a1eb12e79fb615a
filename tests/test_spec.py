"""The spec table and its one checker: every limit has a case just past it, on each side, that must fail."""
import math

import pytest

from slope_pair.spec import Spec, format_unmet, unmet_list

SPEC = Spec()
BRIEF_ROWS = {
    "adc.dnl", "adc.inl", "adc.input_range", "cmp.offset_sigma_n", "cmp.offset_sigma_p",
    "adc.static_current", "buffer.retention",
}


def _just_past(limit, direction):
    """A value a hair beyond the limit: 1e-6 relative (or absolute at zero) in `direction` (+1 above, -1 below)."""
    step = abs(limit) * 1e-6 if limit else 1e-9
    return limit + direction * step


LIMIT_CASES = [(row.id, side) for row in SPEC.rows.values() for side in ("min", "max") if getattr(row, side) is not None]


@pytest.mark.parametrize("row_id,side", LIMIT_CASES)
def test_just_past_each_limit_fails_and_the_limit_itself_passes(row_id, side):
    row = SPEC.rows[row_id]
    limit = getattr(row, side)
    outward = +1 if side == "max" else -1
    assert not SPEC.check(row_id, _just_past(limit, outward)).passed
    assert SPEC.check(row_id, limit).passed
    assert SPEC.check(row_id, _just_past(limit, -outward)).passed or (row.min is not None and row.max is not None
                                                                          and row.min == row.max)


@pytest.mark.parametrize("row_id", sorted(SPEC.rows))
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf"), None, "3 mV"])
def test_non_numbers_never_pass(row_id, bad):
    assert not SPEC.check(row_id, bad).passed


def test_binding_rows_are_exactly_the_brief_rows():
    assert {r.id for r in SPEC.rows.values() if r.binding} == BRIEF_ROWS


def test_the_brief_limits_are_held():
    rows = SPEC.rows
    assert (rows["adc.dnl"].min, rows["adc.dnl"].max) == (-0.5, 0.5)
    assert (rows["adc.inl"].min, rows["adc.inl"].max) == (-1.0, 1.0)
    assert rows["adc.input_range"].min == 0.90
    assert rows["cmp.offset_sigma_n"].max == rows["cmp.offset_sigma_p"].max == 3.0e-3
    assert rows["adc.static_current"].max == 100e-9
    assert rows["buffer.retention"].min == 1e-3 and rows["buffer.retention"].corners == ("ff_hot",)


def test_revised_limits_move_once_by_at_most_a_factor_of_two_and_keep_the_brief_figure():
    for row in SPEC.rows.values():
        assert row.brief, f"{row.id} prints no brief figure"
        if not row.revised:
            continue
        assert set(row.revised) == {"from", "reason"}, f"{row.id}: a revision is one `from` and one `reason`"
        assert len(row.revised["reason"].split()) >= 8, f"{row.id}: the reason must be written out"
        new = row.max if row.max is not None else row.min
        old = float(row.revised["from"])
        assert old and new and abs(math.log2(abs(new / old))) <= 1.0 + 1e-12, f"{row.id}: more than a factor of 2"


def test_corners_ci_are_typical_and_the_two_extremes():
    ci = {c.name: (c.process, c.temp, c.vdd) for c in SPEC.corner_set("ci")}
    assert ci == {"tt": ("tt", 27, 1.80), "ss_cold": ("ss", -40, 1.62), "ff_hot": ("ff", 85, 1.98)}
    full = {(c.process, c.temp, c.vdd) for c in SPEC.corner_set("full")}
    assert len(full) == 45 and ("fs", 85, 1.62) in full and ("sf", -40, 1.98) in full


def test_unmet_list_holds_declared_rows_misses_and_unmeasured_rows():
    row = SPEC.rows["cmp.offset_sigma_n"]
    good = [{"row": row.id, "view": v, "corner": c, "value": 1e-3} for v in row.views for c in row.corners]
    entries = dict((r.id, why) for r, why in unmet_list(SPEC, good))
    assert "cmp.offset_sigma_n" not in entries
    assert "adc.dnl" in entries and "not yet measurable" in entries["adc.dnl"]
    bad = good[:-1] + [{**good[-1], "value": 3.1e-3}]
    entries = dict((r.id, why) for r, why in unmet_list(SPEC, bad))
    assert "missed" in entries["cmp.offset_sigma_n"] and "3.1 mV" in entries["cmp.offset_sigma_n"]
    entries = dict((r.id, why) for r, why in unmet_list(SPEC, good[:-1]))
    assert "not measured" in entries["cmp.offset_sigma_n"]
    text = format_unmet(unmet_list(SPEC, good))
    assert text.splitlines()[1].startswith("  [BINDING]")
