"""The SAR logic's constraints against spec/spec.yaml `digital_flow` (quick: no tool runs).

The SDC the flow and the STA read is parsed back and compared with the table; the RTL's parameter defaults with the
cycles the table derives; the STA's corners (Liberty, RC scale) with the table and with each Liberty's own header.
Each check is shown failing on a planted case just past its limit. The STA's second method (slope_pair.digital.sta,
path_checks) is fed planted reports: a slack off by a factor of 2, a capture edge swapped, a hold check read as setup.
"""
import math
import re

import pytest
import yaml

from slope_pair.digital import constraints as C
from slope_pair.digital import sta as S
from slope_pair.errors import SlopePairError
from slope_pair.kit import require_kit
from slope_pair.spec import Spec, project_spec

FLOW = project_spec().raw["digital_flow"]
PERIOD = FLOW["clock"]["period"]


def reasons_of(text: str) -> list:
    return C.check_sdc(C.parse_sdc(text))


# ------------------------------------------------------------------------------------------------ the SDC
def test_written_sdc_reads_back_as_the_table():
    values = C.parse_sdc(C.sdc_text())
    assert C.check_sdc(values) == []
    # the table's own numbers, read here straight from the YAML (not through constraints())
    assert values.clock_port == FLOW["clock"]["port"]
    assert values.period == pytest.approx(PERIOD, rel=1e-9)
    assert values.uncertainty_setup == pytest.approx(FLOW["clock"]["uncertainty"]["setup"], rel=1e-9)
    assert values.uncertainty_hold == pytest.approx(FLOW["clock"]["uncertainty"]["hold"], rel=1e-9)
    assert values.clock_transition == pytest.approx(FLOW["clock"]["transition"], rel=1e-9)
    assert values.derate_early == FLOW["derate"]["early"] and values.derate_late == FLOW["derate"]["late"]
    assert values.max_transition == pytest.approx(FLOW["limits"]["max_transition"], rel=1e-9)
    assert values.max_fanout == FLOW["limits"]["max_fanout"]
    assert values.max_capacitance == pytest.approx(FLOW["limits"]["max_capacitance"], rel=1e-9)
    io = FLOW["io_delay_fraction"] * PERIOD
    ports = C.rtl_ports()
    inputs = {p.name for p in ports if p.direction == "input"} - {FLOW["clock"]["port"]}
    outputs = {p.name for p in ports if p.direction == "output"}
    assert "rst_n" in inputs and set(values.input_delays) == inputs and set(values.output_delays) == outputs
    assert all(v == pytest.approx(io, rel=1e-9) for v in [*values.input_delays.values(), *values.output_delays.values()])


def _replace(text, old, new):
    assert old in text, old
    return text.replace(old, new)


SDC = C.sdc_text()
PLANTED = {
    # each one step past the table: the check must name it
    "period +1 ps": (lambda t: _replace(t, "-period 50 ", "-period 50.001 "), "period"),
    "period -1 ps": (lambda t: _replace(t, "-period 50 ", "-period 49.999 "), "period"),
    "setup uncertainty +1 ps": (lambda t: _replace(t, "set_clock_uncertainty -setup 1 ",
                                                   "set_clock_uncertainty -setup 1.001 "), "clock uncertainty setup"),
    "hold uncertainty +1 ps": (lambda t: _replace(t, "set_clock_uncertainty -hold 0.1 ",
                                                  "set_clock_uncertainty -hold 0.101 "), "clock uncertainty hold"),
    "setup and hold uncertainty swapped": (lambda t: _replace(_replace(t, "-setup 1 ", "-setup X "), "-hold 0.1 ",
                                                              "-hold 1 ").replace("-setup X ", "-setup 0.1 "),
                                           "clock uncertainty setup"),
    "one uncertainty for both": (lambda t: _replace(_replace(t, "set_clock_uncertainty -setup 1 ",
                                                             "set_clock_uncertainty 1 "),
                                                    "set_clock_uncertainty -hold 0.1 [get_clocks clk]\n", ""),
                                 "clock uncertainty hold"),
    "clock transition +1 ps": (lambda t: _replace(t, "set_clock_transition 0.5 ", "set_clock_transition 0.501 "),
                               "clock transition"),
    "derate swapped": (lambda t: _replace(_replace(t, "-early 0.95", "-early X"), "-late 1.05", "-late 0.95")
                       .replace("-early X", "-early 1.05"), "derate early"),
    "derate late missing": (lambda t: _replace(t, "set_timing_derate -late 1.05\n", ""), "derate late"),
    "max_transition missing": (lambda t: _replace(t, "set_max_transition 1.5 [current_design]\n", ""),
                               "max_transition"),
    "max_fanout 11": (lambda t: _replace(t, "set_max_fanout 10 ", "set_max_fanout 11 "), "max_fanout"),
    "max_capacitance +1 fF": (lambda t: _replace(t, "set_max_capacitance 0.1 ", "set_max_capacitance 0.101 "),
                              "max_capacitance"),
    "rst_n without input delay": (lambda t: _replace(t, "set_input_delay 10 -clock clk [get_ports rst_n]\n", ""),
                                  "input delay ports"),
    "an output delay +1 ps": (lambda t: _replace(t, "set_output_delay 10 -clock clk [get_ports valid]",
                                                 "set_output_delay 10.001 -clock clk [get_ports valid]"),
                              "output delay valid"),
    "clock on another port": (lambda t: _replace(t, "[get_ports clk]\nset_clock_uncertainty -setup",
                                                 "[get_ports start]\nset_clock_uncertainty -setup"), "clock port"),
}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_sdc_fails_its_check(name):
    plant, expect = PLANTED[name]
    reasons = reasons_of(plant(SDC))
    assert any(r.startswith(expect) for r in reasons), reasons


def test_sdc_reader_refuses_a_command_given_twice():
    with pytest.raises(Exception, match="twice"):
        C.parse_sdc(SDC + "set_max_fanout 12 [current_design]\n")


@pytest.mark.parametrize("edit, words", [
    (lambda t: _replace(t, "-period 50 ", "-period 5O "), "cannot read"),
    (lambda t: _replace(t, "-period 50 ", "-period "), "cannot read"),
    (lambda t: _replace(t, "set_max_fanout 10 ", "set_max_fanout ten "), "cannot read"),
    (lambda t: _replace(t, "set_load 0.02 [get_ports valid]", "set_load [get_ports valid]"), "cannot read"),
    (lambda t: _replace(t, "set_max_fanout 10 ", "set_max_fanot 10 "), "unknown command"),
    (lambda t: t + "set_false_path -from [get_ports rst_n]\n", "unknown command"),
])
def test_an_sdc_line_the_reader_cannot_read_fails_with_one_line(edit, words):
    with pytest.raises(SlopePairError) as info:
        C.parse_sdc(edit(SDC))
    assert words in str(info.value) and "sdc line " in str(info.value) and "\n" not in str(info.value)


def test_sdc_limits_in_liberty_units():
    # a limit written in seconds (a factor of 1e9) or a load in farads is caught like any other difference
    bad = _replace(SDC, "set_max_transition 1.5 ", "set_max_transition 1.5e-09 ")
    assert any(r.startswith("max_transition") for r in reasons_of(bad))


# ------------------------------------------------------------------------------------------------ RTL parameters
def test_rtl_parameter_defaults_are_the_tables_cycles():
    params = C.rtl_parameters()
    spec = project_spec()
    cycles = FLOW["cycles"]
    # rebuilt here directly from the rows and times (whole periods, rounded up)
    want = {
        "SETTLE": math.ceil(round(spec.rows[cycles["settle"]["row"]].max * cycles["settle"]["factor"] / PERIOD, 6)),
        "TIMEOUT": math.ceil(round(spec.rows[cycles["timeout"]["row"]].max * cycles["timeout"]["factor"] / PERIOD, 6)),
        "CAL_WAIT": math.ceil(round(cycles["cal_wait"]["time"] / PERIOD, 6)),
        "TRACK": math.ceil(round(cycles["track"]["time"] / PERIOD, 6)),
    }
    assert params == want == {"SETTLE": 5, "TIMEOUT": 15, "CAL_WAIT": 20, "TRACK": 20}
    assert C.check_rtl_parameters(C.rtl_parameter_defaults()) == []


def _spec_with(tmp_path, edit) -> Spec:
    raw = yaml.safe_load(project_spec().path.read_text())
    edit(raw)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(raw, sort_keys=False))
    return Spec(path)


def _row(raw, row_id):
    return next(r for r in raw["rows"] if r["id"] == row_id)


def test_a_row_limit_just_past_a_whole_period_fails_the_rtl_default(tmp_path):
    settle_row = FLOW["cycles"]["settle"]["row"]

    def longer(raw):  # 1 ps more settling: one more cycle
        _row(raw, settle_row)["limit"] = {"at_most": _row(raw, settle_row)["limit"]["at_most"] + 1e-12}

    params = C.rtl_parameters(_spec_with(tmp_path, longer))
    assert params["SETTLE"] == 6
    assert any(r.startswith("SETTLE") for r in C.check_rtl_parameters(C.rtl_parameter_defaults(), params))


def test_a_planted_rtl_default_fails(tmp_path):
    text = C.RTL.read_text()
    planted = tmp_path / "sar_logic.v"
    planted.write_text(re.sub(r"parameter TIMEOUT\s*=\s*15", "parameter TIMEOUT  = 14", text, count=1))
    defaults = C.rtl_parameter_defaults(planted)
    assert defaults["TIMEOUT"] == 14
    assert [r for r in C.check_rtl_parameters(defaults) if r.startswith("TIMEOUT")]


# ------------------------------------------------------------------------------------------------ STA corners
def test_sta_corners_are_the_tables_and_each_liberty_is_its_corner():
    corners = C.flow_corners()
    assert {n: (c.liberty, c.rc_scale) for n, c in corners.items()} == {
        n: (c["liberty"], c["rc_scale"]) for n, c in FLOW["corners"].items()}
    assert C.check_corners(corners, kit=require_kit()) == []
    for corner in corners.values():
        assert C.liberty_path(require_kit(), corner.liberty).is_file()


def _planted_corners(**changes):
    corners = dict(C.flow_corners())
    for name, (liberty, rc) in changes.items():
        corners[name] = C.FlowCorner(name, liberty, rc)
    return corners


@pytest.mark.parametrize("changes, expect", [
    ({"ff_hot": ("ss_n40C_1v60", 0.9)}, "process"),          # the slow Liberty at the fast corner
    ({"ss_cold": ("ss_n40C_1v60", 0.9), "ff_hot": ("ff_100C_1v95", 1.1)}, "rc"),  # RC scales swapped
    ({"tt": ("tt_100C_1v80", 1.0)}, "C, the corner"),         # 100 C for 27 C
    ({"ss_cold": ("ss_n40C_1v40", 1.1)}, "V, the corner"),    # 1.40 V for 1.62 V
])
def test_planted_corner_fails(changes, expect):
    reasons = C.check_corners(_planted_corners(**changes), kit=require_kit())
    assert any(expect in r for r in reasons), reasons


def test_a_missing_ci_corner_fails():
    corners = dict(C.flow_corners())
    corners.pop("ff_hot")
    assert C.check_corners(corners)


# ------------------------------------------------------------------------------------------------ STA second method
# A real OpenSTA path pair (the routed macro, tt), cut to what the parser reads.
SETUP_PATH = """\
Startpoint: state[0]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: clk_req (output port clocked by clk)
Path Group: clk
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk (rise edge)
   0.000000    0.000000   clock source latency
   0.000000    0.000000 ^ clk (in)
   0.686997    0.686997 ^ clkbuf_0_clk/X (sky130_fd_sc_hd__clkbuf_16)
   0.392032    1.079029 ^ clkbuf_4_9_0_clk/X (sky130_fd_sc_hd__clkbuf_16)
   0.001412    1.080441 ^ state[0]$_DFFE_PN0P_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.835204    1.915645 v state[0]$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_1)
   5.358516    7.274161 v clk_req (out)
               7.274161   data arrival time

  50.000000   50.000000   clock clk (rise edge)
   0.000000   50.000000   clock network delay (propagated)
  -1.000000   49.000000   clock uncertainty
   0.000000   49.000000   clock reconvergence pessimism
 -10.000000   38.999996   output external delay
              38.999996   data required time
-----------------------------------------------------------------
              38.999996   data required time
              -7.274161   data arrival time
-----------------------------------------------------------------
              31.725838   slack (MET)
"""
HOLD_PATH = """\
Startpoint: dac_d[5]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: dac_d[5]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk (rise edge)
   0.000000    0.000000   clock source latency
   0.000000    0.000000 ^ clk (in)
   0.976045    0.976045 ^ dac_d[5]$_DFFE_PN0P_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.668513    1.644558 ^ dac_d[5]$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_1)
   1.238396    2.882954 ^ dac_d[5]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)
               2.882954   data arrival time

   0.000000    0.000000   clock clk (rise edge)
   0.000000    0.000000   clock source latency
   0.000000    0.000000 ^ clk (in)
   1.078787    1.078787 ^ dac_d[5]$_DFFE_PN0P_/CLK (sky130_fd_sc_hd__dfrtp_1)
   1.000000    2.078787   clock uncertainty
  -0.102676    1.976111   clock reconvergence pessimism
  -0.066232    1.909879   library hold time
               1.909879   data required time
-----------------------------------------------------------------
               1.909879   data required time
              -2.882954   data arrival time
-----------------------------------------------------------------
               0.973075   slack (MET)
"""
PERIOD_NS = PERIOD / 1e-9


def failed(text):
    return [a.name.split(": ", 1)[1] for p in S.parse_paths(text) for a in S.path_checks(p, PERIOD_NS) if not a.ok]


def test_real_paths_pass_their_second_method():
    assert failed(SETUP_PATH + "\n" + HOLD_PATH) == []


@pytest.mark.parametrize("name, text, expect", [
    ("slack doubled", SETUP_PATH.replace("31.725838   slack", "63.451676   slack"), "slack from required"),
    ("hold slack doubled", HOLD_PATH.replace("0.973075   slack", "1.946150   slack"), "slack from required"),
    ("capture on the launch edge", SETUP_PATH.replace("  50.000000   50.000000   clock clk (rise edge)",
                                                      "   0.000000    0.000000   clock clk (rise edge)"),
     "capture edge"),
    ("hold captured a period later", HOLD_PATH.replace(
        "   0.000000    0.000000   clock clk (rise edge)\n   0.000000    0.000000   clock source latency\n"
        "   0.000000    0.000000 ^ clk (in)\n   1.078787",
        "  50.000000   50.000000   clock clk (rise edge)\n   0.000000    0.000000   clock source latency\n"
        "   0.000000    0.000000 ^ clk (in)\n   1.078787"), "capture edge"),
    ("a hold check on a max path", HOLD_PATH.replace("Path Type: min", "Path Type: max"), "check kind"),
    ("a setup path read as min", SETUP_PATH.replace("Path Type: max", "Path Type: min"), "slack from required"),
    ("a stage left out of the arrival", SETUP_PATH.replace("   0.835204    1.915645 v state", "   0.000000    1.915645 v state"),
     "arrival = sum"),
    ("uncertainty added on setup", SETUP_PATH.replace("  -1.000000   49.000000   clock uncertainty",
                                                      "   1.000000   49.000000   clock uncertainty"), "uncertainty sign"),
])
def test_planted_path_fails_the_second_method(name, text, expect):
    assert any(f.startswith(expect) for f in failed(text)), (name, failed(text))


def test_worst_slack_summary_is_compared_with_the_paths():
    paths = S.parse_paths(SETUP_PATH + "\n" + HOLD_PATH)
    timing = S.CornerTiming(corner="tt", liberty=None, rc_scale=1.0, setup_slack=31.725838e-9,
                            hold_slack=0.973075e-9, setup_path=paths[0], hold_path=paths[1], paths=tuple(paths),
                            drv_violations=0, report=None, spef=None)
    assert all(a.ok for a in S.check_timing({"tt": timing}))
    doubled = S.CornerTiming(**{**timing.__dict__, "setup_slack": 2 * 31.725838e-9})
    assert not all(a.ok for a in S.check_timing({"tt": doubled}))
    swapped = S.CornerTiming(**{**timing.__dict__, "setup_slack": 0.973075e-9, "hold_slack": 31.725838e-9})
    assert not all(a.ok for a in S.check_timing({"tt": swapped}))


def test_slow_corner_must_arrive_later_than_the_fast_corner():
    paths = S.parse_paths(SETUP_PATH + "\n" + HOLD_PATH)
    base = dict(liberty=None, rc_scale=1.0, setup_slack=31.725838e-9, hold_slack=0.973075e-9, setup_path=paths[0],
                hold_path=paths[1], paths=tuple(paths), drv_violations=0, report=None, spef=None)
    same = {S.SLOW: S.CornerTiming(corner=S.SLOW, **base), S.FAST: S.CornerTiming(corner=S.FAST, **base)}
    corner_check = [a for a in S.check_timing(same) if a.name.startswith("corners:")]
    assert len(corner_check) == 1 and not corner_check[0].ok


def test_spef_scaling_is_checked_against_the_original(tmp_path):
    spef = tmp_path / "a.spef"
    spef.write_text("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*D_NET *1 0.003\n*CONN\n"
                    "*I *2:A I *D sky130_fd_sc_hd__inv_1\n*CAP\n1 *2:A 0.001\n2 *2:A *3:Y 0.002\n*RES\n"
                    "1 *3:Y *2:A 36.5 \n*END\n")
    scaled = S.scale_spef(spef, tmp_path / "b.spef", 1.1)
    assert all(a.ok for a in S.check_scaled_spef(spef, scaled, 1.1))
    assert not all(a.ok for a in S.check_scaled_spef(spef, scaled, 1.0))
    assert S.spef_totals(scaled) == pytest.approx((0.0033, 0.0033, 40.15))
