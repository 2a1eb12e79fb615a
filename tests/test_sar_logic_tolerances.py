"""The SAR logic's second methods' tolerances, each held at its value (written here literally) and shown through the
code that applies it on planted cases just inside and just past it, on each side (quick: no tool runs).

STA (slope_pair.digital.sta): the slack rebuilt from required and arrival, the summary against the worst printed
path (SLACK_TOL_NS), the arrival and required sums (ROUNDING_NS a row + FLOAT32_NS), the capture edge (FLOAT32_NS),
the scaled SPEF's sums (SPEF_SCALE_REL). Constraints (slope_pair.digital.constraints): SDC numbers (SDC_REL_TOL), each
corner's Liberty voltage and temperature (LIBERTY_VOLTAGE_TOL, LIBERTY_TEMP_TOL). Static current
(slope_pair.digital.leakage): the second method (AGREE_REL), the gmin check (GMIN_AGREE over GMIN and GMIN_CHECK), a
logic level (LEVEL_FRACTION). And the static current's gmin check names the class that moved most, in either order.
"""
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from slope_pair.digital import constraints as C
from slope_pair.digital import leakage as L
from slope_pair.digital import sta as S
from slope_pair.errors import SlopePairError
from slope_pair.spec import project_spec

REPORT = (Path(__file__).resolve().parent / "cases" / "sar_logic" / "sta_tt.rpt").read_text()
PERIOD_NS = C.constraints().period / S.NS
INSIDE, PAST = 0.99, 1.01  # a planted difference at 99 % and 101 % of the tolerance
SIDES = [(+1, INSIDE, True), (+1, PAST, False), (-1, INSIDE, True), (-1, PAST, False)]


def test_the_tolerances_keep_their_values():
    assert S.ROUNDING_NS == 0.5e-6
    assert S.FLOAT32_NS == 1e-5
    assert S.SLACK_TOL_NS == 1e-5
    assert S.SPEF_SCALE_REL == 1e-4
    assert C.SDC_REL_TOL == 1e-7
    assert C.LIBERTY_VOLTAGE_TOL == 0.05
    assert C.LIBERTY_TEMP_TOL == 15.0
    assert L.AGREE_REL == 0.05
    assert L.GMIN == 1e-18 and L.GMIN_CHECK == 1e-17
    assert L.GMIN_AGREE == 0.01
    assert L.LEVEL_FRACTION == 0.1


# ------------------------------------------------------------------------------------------------ STA
def _setup_path():
    return next(p for p in S.parse_paths(REPORT) if p.path_type == "max" and p.group == "clk")


def _check(path, start: str):
    found = [c for c in S.path_checks(path, PERIOD_NS) if c.name.split(": ", 1)[1].startswith(start)]
    assert len(found) == 1, [c.name for c in S.path_checks(path, PERIOD_NS)]
    return found[0]


@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_slack_from_required_and_arrival_within_slack_tol(sign, fraction, ok):
    path = _setup_path()
    rebuilt = path.required - path.arrival
    planted = dataclasses.replace(path, slack=rebuilt + sign * fraction * 1e-5)
    assert _check(planted, "slack from required").ok is ok


@pytest.mark.parametrize("half", ["arrival", "required"])
@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_a_sum_of_increments_within_rounding_a_row_and_float32(half, sign, fraction, ok):
    path = _setup_path()
    rows = path.arrival_lines if half == "arrival" else path.required_lines
    tolerance = 0.5e-6 * (len(rows) + 1) + 1e-5
    planted = dataclasses.replace(path, **{half: sum(r[0] for r in rows) + sign * fraction * tolerance})
    assert _check(planted, f"{half} = sum").ok is ok


@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_the_capture_edge_within_float32(sign, fraction, ok):
    path = _setup_path()
    rows = list(path.required_lines)
    k = next(i for i, r in enumerate(rows) if r[2] == "clock clk (rise edge)")
    rows[k] = (rows[k][0], rows[k][1] + sign * fraction * 1e-5, rows[k][2])
    assert _check(dataclasses.replace(path, required_lines=tuple(rows)), "capture edge").ok is ok


@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_the_summary_against_the_worst_path_within_slack_tol(kind, sign, fraction, ok):
    timing = S.read_report(REPORT, C.FlowCorner("tt", "tt_025C_1v80", 1.0), Path("tt.lib"),
                           ("clkload0/Y", "clkload1/Y", "clkload2/Y"))
    field = "setup_slack" if kind == "max" else "hold_slack"
    worst = S.worst_path(timing.paths, kind).slack
    planted = dataclasses.replace(timing, **{field: (worst + sign * fraction * 1e-5) * S.NS})
    checks = [c for c in S.check_timing({"tt": planted}, C.constraints().period) if f"worst {kind} slack" in c.name]
    assert len(checks) == 1 and checks[0].ok is ok, checks


@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_the_scaled_spef_sums_within_spef_scale_rel(sign, fraction, ok):
    base, scale = (0.5, 0.25, 1200.0), 1.1
    got = tuple(b * scale * (1 + sign * fraction * 1e-4) for b in base)
    assert all(c.ok is ok for c in S.scaled_totals_agree(base, got, scale))


# ------------------------------------------------------------------------------------------------ constraints
@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_an_sdc_number_within_sdc_rel_tol(sign, fraction, ok):
    values = C.parse_sdc(C.sdc_text())
    values.period = C.constraints().period * (1 + sign * fraction * 1e-7)
    reasons = C.check_sdc(values)
    assert (not any(r.startswith("period") for r in reasons)) is ok, reasons


def _kit_with_libertys(tmp_path, corner: str, dv: float = 0.0, dt: float = 0.0):
    """A stand-in kit whose hd Liberty files hold only the head: every corner's supply and temperature, the one
    `corner` moved by dv volt and dt kelvin."""
    spec = project_spec()
    folder = tmp_path / "libs.ref" / C.CELL_LIBRARY / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for name, flow_corner in C.flow_corners(spec).items():
        c = spec.corners[name]
        v, t = (c.vdd + dv, c.temp + dt) if name == corner else (c.vdd, c.temp)
        C.liberty_path(SimpleNamespace(pdk=tmp_path), flow_corner.liberty).write_text(
            f'library ("{C.CELL_LIBRARY}__{flow_corner.liberty}") {{\n  nom_voltage : {v!r};\n'
            f'  nom_temperature : {t!r};\n}}\n')
    return SimpleNamespace(pdk=tmp_path)


@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_a_liberty_voltage_within_its_tolerance(tmp_path, sign, fraction, ok):
    kit = _kit_with_libertys(tmp_path, "tt", dv=sign * fraction * 0.05)
    reasons = C.check_corners(C.flow_corners(), kit=kit)
    assert (not any(r.startswith("tt: Liberty at") and " V, " in r for r in reasons)) is ok, reasons


@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_a_liberty_temperature_within_its_tolerance(tmp_path, sign, fraction, ok):
    kit = _kit_with_libertys(tmp_path, "ss_cold", dt=sign * fraction * 15.0)
    reasons = C.check_corners(C.flow_corners(), kit=kit)
    assert (not any(r.startswith("ss_cold: Liberty at") and " C, " in r for r in reasons)) is ok, reasons


def test_the_stand_in_kit_passes_untouched(tmp_path):
    assert C.check_corners(C.flow_corners(), kit=_kit_with_libertys(tmp_path, "tt")) == []


# ------------------------------------------------------------------------------------------------ static current
@pytest.mark.parametrize("sign, fraction, ok", SIDES)
def test_the_second_method_within_agree_rel(sign, fraction, ok):
    rebuilt = 42.2e-9
    assert L.second_method_agreement(rebuilt * (1 + sign * fraction * 0.05), rebuilt).ok is ok


@pytest.mark.parametrize("fraction, ok", [(INSIDE, True), (PAST, False)])
def test_the_gmin_check_within_gmin_agree(fraction, ok):
    # two classes of 30 and 10 nA whose moves (magnitudes: one side only) sum to `fraction` of 1 % of 40 nA
    moved = fraction * 0.01 * 40e-9
    classes = [(0.25 * moved, 30e-9, "a"), (0.75 * moved, 10e-9, "b")]
    assert L.gmin_agreement(classes).ok is ok


def test_the_gmin_check_fails_on_no_current():
    assert not L.gmin_agreement([]).ok
    assert not L.gmin_agreement([(0.0, 0.0, "empty")]).ok


@pytest.mark.parametrize("order", [1, -1])
def test_the_gmin_check_names_the_class_that_moved_most_in_either_order(order):
    classes = [(1e-15, 1e-12, "small move"), (3e-15, 1e-12, "largest move"), (2e-15, 1e-12, "middle move")][::order]
    detail = L.gmin_agreement(classes).detail
    assert detail.endswith("most in relative terms: largest move"), detail


@pytest.mark.parametrize("fraction, expect", [(INSIDE, 0), (PAST, None)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_low_level_within_level_fraction(sign, fraction, expect):
    vdd = 1.8
    volts = sign * fraction * 0.1 * vdd
    if expect is None:
        with pytest.raises(SlopePairError, match="not at a logic level"):
            L.level(volts, vdd, "net")
    else:
        assert L.level(volts, vdd, "net") == expect


@pytest.mark.parametrize("fraction, expect", [(INSIDE, 1), (PAST, None)])
def test_a_high_level_within_level_fraction(fraction, expect):
    vdd = 1.8
    volts = vdd * (1 - fraction * 0.1)
    if expect is None:
        with pytest.raises(SlopePairError, match="not at a logic level"):
            L.level(volts, vdd, "net")
    else:
        assert L.level(volts, vdd, "net") == expect
