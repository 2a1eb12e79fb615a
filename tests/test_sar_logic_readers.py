"""The SAR logic's readers of tool output (quick: no OpenSTA, no flow): the STA report (slope_pair.digital.sta) and the
SPEF, on a stored real report and SPEF (tests/cases/sar_logic/) and on planted edits of them.

The worst setup and hold paths are the printed paths of least slack wherever they are printed (both orders), and the
timing check compares the summary with that path, not with the last one printed. A report with a section missing or
empty, a line it does not know, or cut anywhere, and a SPEF cut or garbled, fail with one line (SlopePairError): never
a Python error, never a zero.
"""
from pathlib import Path

import pytest

from slope_pair.digital import constraints as C
from slope_pair.digital import sta as S
from slope_pair.errors import SlopePairError

CASES = Path(__file__).resolve().parent / "cases" / "sar_logic"
REPORT = (CASES / "sta_tt.rpt").read_text()
SPEF = CASES / "two_nets.spef.txt"
TT = C.FlowCorner("tt", "tt_025C_1v80", 1.0)
LOOSE = ("clkload0/Y", "clkload1/Y", "clkload2/Y")  # the clock tree's dummy loads: no net, so no parasitics
PERIOD_NS = C.constraints().period / S.NS
# The stored report's printed slacks (ns): max asynchronous and clk, min asynchronous and clk.
MAX_ASYNC, MAX_CLK, MIN_ASYNC, MIN_CLK = 38.543224, 36.587955, 9.072104, 0.257370


def read(text: str) -> S.CornerTiming:
    return S.read_report(text, TT, Path("tt.lib"), LOOSE)


def blocks(text: str) -> tuple:
    """(head, [path blocks], tail) of a report: before the first path, each path, from the DRV mark on."""
    head, rest = text.split("Startpoint: ", 1)
    body, tail = ("Startpoint: " + rest).split(S.DRV_MARK + "\n", 1)
    paths = ["Startpoint: " + b for b in body.split("Startpoint: ")[1:]]
    return head, paths, S.DRV_MARK + "\n" + tail


def reordered(text: str) -> str:
    """The same report with each type's two paths printed the other way round (the worst first)."""
    head, paths, tail = blocks(text)
    assert len(paths) == 4
    return head + "".join([paths[1], paths[0], paths[3], paths[2]]) + tail


def with_summary(text: str, kind: str, value: float) -> str:
    line = next(l for l in text.splitlines() if l.startswith(f"worst slack {kind} "))
    return text.replace(line + "\n", f"worst slack {kind} {value:.6f}\n")


def one_line_error(text: str, words: str = "") -> str:
    with pytest.raises(SlopePairError) as info:
        read(text)
    message = str(info.value)
    assert "\n" not in message and words in message, message
    return message


# ------------------------------------------------------------------------------------------------ the real report
def test_the_stored_report_reads_and_passes_its_second_method():
    timing = read(REPORT)
    assert timing.setup_slack == pytest.approx(MAX_CLK * S.NS, abs=1e-18)
    assert timing.hold_slack == pytest.approx(MIN_CLK * S.NS, abs=1e-18)
    assert [p.slack for p in timing.paths] == [MAX_ASYNC, MAX_CLK, MIN_ASYNC, MIN_CLK]
    assert timing.drv_violations == 0
    bad = [c for c in S.check_timing({"tt": timing}, C.constraints().period) if not c.ok]
    assert not bad, bad


# ------------------------------------------------------------------------------------------------ worst paths
@pytest.mark.parametrize("order", ["as printed (worst last)", "reordered (worst first)"])
def test_the_worst_setup_path_is_the_least_slack_in_either_order(order):
    text = REPORT if order.startswith("as") else reordered(REPORT)
    timing = read(text)
    printed = [p.slack for p in timing.paths if p.path_type == "max"]
    assert sorted(printed) == [MAX_CLK, MAX_ASYNC] and printed[0] != printed[1]
    assert timing.setup_path.slack == MAX_CLK == min(printed)
    assert (timing.setup_path.startpoint, timing.setup_path.endpoint) == ("state[2]$_DFFE_PN0P_", "busy")


@pytest.mark.parametrize("order", ["as printed (worst last)", "reordered (worst first)"])
def test_the_worst_hold_path_is_the_least_slack_in_either_order(order):
    text = REPORT if order.startswith("as") else reordered(REPORT)
    timing = read(text)
    assert timing.hold_path.slack == MIN_CLK
    assert (timing.hold_path.startpoint, timing.hold_path.endpoint) == ("done_s[0]$_DFF_PN0_", "done_s[1]$_DFF_PN0_")


def test_worst_path_of_planted_paths_with_unequal_slacks_in_both_orders():
    paths = read(REPORT).paths
    for kind, worst in (("max", MAX_CLK), ("min", MIN_CLK)):
        of_kind = [p for p in paths if p.path_type == kind]
        assert S.worst_path(of_kind, kind).slack == worst
        assert S.worst_path(list(reversed(of_kind)), kind).slack == worst
    with pytest.raises(SlopePairError, match="no min path"):
        S.worst_path([p for p in paths if p.path_type == "max"], "min")


@pytest.mark.parametrize("order", ["as printed (worst last)", "reordered (worst first)"])
def test_the_timing_check_takes_the_worst_path_not_the_last_printed(order):
    text = REPORT if order.startswith("as") else reordered(REPORT)
    ok = [c for c in S.check_timing({"tt": read(text)}, C.constraints().period) if "summary" in c.name]
    assert len(ok) == 2 and all(c.ok for c in ok), ok
    # a summary at the other printed path's slack (the best, not the worst) fails, for setup and for hold
    for kind, other in (("max", MAX_ASYNC), ("min", MIN_ASYNC)):
        checks = S.check_timing({"tt": read(with_summary(text, kind, other))}, C.constraints().period)
        bad = [c for c in checks if "summary" in c.name and not c.ok]
        assert [c.name for c in bad] == [f"tt: worst {kind} slack, summary against the worst printed path"], bad


# ------------------------------------------------------------------------------------------------ bad reports
@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace(S.DRV_MARK + "\n", ""), "no DRV section"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith(S.DRV_COUNT)) + "\n", "no count of max_slew"),
    (lambda t: t.replace(f"{S.DRV_COUNT} max_fanout 0\n", ""), "no count of max_fanout"),
    (lambda t: t.replace(f"{S.DRV_COUNT} max_slew 0", f"{S.DRV_COUNT} max_slew none"), "unreadable count line"),
    (lambda t: t.replace(f"{S.DRV_COUNT} max_slew 0", f"{S.DRV_COUNT} max_slew 0\n{S.DRV_COUNT} max_slew 0"),
     "given twice"),
    (lambda t: t.replace(f"{S.DRV_COUNT} max_slew 0", f"{S.DRV_COUNT} max_slew 1"), "1 DRV violators counted, 0"),
    (lambda t: t.replace(S.ANNOTATION_MARK + "\n", ""), "no parasitic annotation section"),
    (lambda t: t.replace("Found 3 unannotated drivers.", "Found 2 unannotated drivers."), "2 unannotated drivers"),
    (lambda t: t.replace("Found 0 partially unannotated drivers.\n", ""), "partially"),
    (lambda t: t.replace("worst slack max 36.587955\n", ""), "found 0 and 1"),
    (lambda t: t.replace("worst slack min 0.257370\n", "worst slack min 0.257370\nworst slack min 0.3\n"),
     "found 1 and 2"),
    (lambda t: t.replace("worst slack max 36.587955", "worst slack max 36.5.87955"), "not a number"),
    (lambda t: t.replace("Path Type: max", "Path Type: maximum", 1), "neither max nor min"),
    (lambda t: t.replace("Path Group: asynchronous\n", "", 1), "without its header"),
    (lambda t: t.replace("38.543224   slack (MET)", "38.543224   slack"), "unreadable line in a path"),
    (lambda t: t.replace("   0.109976   10.109976 ^ rst_n (in)", "   0.109976   10.1O9976 ^ rst_n (in)"),
     "unreadable line in a path"),
])
def test_a_report_with_a_section_missing_empty_or_unreadable_fails_with_one_line(edit, words):
    one_line_error(edit(REPORT), words)


def test_a_garbled_line_anywhere_in_the_report_fails_with_one_line():
    lines = REPORT.splitlines()
    survived = []
    for k in range(len(lines)):
        garbled = "\n".join(lines[:k] + ["%% garbled 12.5 ^ line %%"] + lines[k + 1:]) + "\n"
        try:
            read(garbled)
        except SlopePairError as exc:
            assert "\n" not in str(exc)
        else:
            survived.append(f"line {k + 1}: {lines[k]!r}")
    assert not survived, survived


def test_a_report_cut_anywhere_fails_with_one_line():
    lines = REPORT.splitlines()
    for k in range(len(lines)):
        one_line_error("\n".join(lines[:k]) + "\n")


def test_violators_listed_are_counted_and_must_agree_with_openstas_counts():
    listing = ("max slew\n\nPin                                    Limit    Slew   Slack\n" + "-" * 60 + "\n"
               "clkbuf_0_clk/A                          0.30    0.50   -0.20 (VIOLATED)\n"
               "_590_/A                                 0.30    0.50   -0.20 (VIOLATED)\n\n")
    text = REPORT.replace(S.DRV_MARK + "\n", S.DRV_MARK + "\n" + listing)
    assert read(text.replace(f"{S.DRV_COUNT} max_slew 0", f"{S.DRV_COUNT} max_slew 2")).drv_violations == 2
    one_line_error(text, "0 DRV violators counted, 2 listed")


# ------------------------------------------------------------------------------------------------ the SPEF
def _spef_error(text: str, tmp_path, words: str) -> None:
    src = tmp_path / "bad.spef"
    src.write_text(text)
    for read_spef in (lambda: S.scale_spef(src, tmp_path / "scaled.spef", 1.1), lambda: S.spef_totals(src)):
        with pytest.raises(SlopePairError) as info:
            read_spef()
        assert "\n" not in str(info.value) and words in str(info.value), str(info.value)
    assert not (tmp_path / "scaled.spef").exists()  # nothing written half


def test_the_stored_spef_scales_and_checks_against_itself(tmp_path):
    scaled = S.scale_spef(SPEF, tmp_path / "scaled.spef", 0.9)
    assert all(c.ok for c in S.check_scaled_spef(SPEF, scaled, 0.9))
    assert not all(c.ok for c in S.check_scaled_spef(SPEF, scaled, 1.0))
    totals = S.spef_totals(SPEF)
    assert totals[0] == pytest.approx(0.000675972 + 0.0271128, rel=1e-12)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t[:t.rindex("*END")], "no *END"),                                  # cut inside the last net
    (lambda t: t[:t.index("0.000225789") + 5], "no *END"),                       # cut inside a value
    (lambda t: t[:t.index("*D_NET")], "no *D_NET"),                              # the head alone
    (lambda t: t.replace("0.000225789", "0.000225789x", 1), "not a number"),     # a garbled value
    (lambda t: t.replace("*D_NET *1 0.000675972", "*D_NET *1 O.000675972"), "not a number"),
    (lambda t: t.replace("*D_NET *1 0.000675972", "*D_NET *1"), "*D_NET"),
    (lambda t: t.replace("*END\n", "", 1), "before net *1 ends"),                # two nets run together
    (lambda t: t.replace("*RES\n1 *604:Y *1087:D 32.1327", "*RES\n1 *604:Y 32.1327"), "unreadable line"),
    (lambda t: t.replace("*CAP\n1 *1087:D", "*CAP\n%% *1087:D", 1), "unreadable line"),
    (lambda t: t.replace("*SPEF", "SPEF", 1), "not a SPEF"),
    (lambda t: "", "not a SPEF"),
])
def test_a_cut_or_garbled_spef_fails_with_one_line(tmp_path, edit, words):
    text = SPEF.read_text()
    _spef_error(edit(text), tmp_path, words)


def test_binary_garbage_in_a_spef_fails_with_one_line(tmp_path):
    data = SPEF.read_bytes()
    cut = data.index(b"*RES")
    src = tmp_path / "binary.spef"
    src.write_bytes(data[:cut] + b"\xff\xfe\x00\x9c garbage\n" + data[cut:])
    for read_spef in (lambda: S.scale_spef(src, tmp_path / "scaled.spef", 1.1), lambda: S.spef_totals(src)):
        with pytest.raises(SlopePairError, match="unreadable line") as info:
            read_spef()
        assert "\n" not in str(info.value)


def test_a_missing_spef_fails_with_one_line(tmp_path):
    for read_spef in (lambda: S.scale_spef(tmp_path / "none.spef", tmp_path / "out.spef", 1.0),
                      lambda: S.spef_totals(tmp_path / "none.spef")):
        with pytest.raises(SlopePairError, match="no SPEF file"):
            read_spef()


@pytest.mark.parametrize("later", [S.SLOW, S.FAST])
def test_the_slow_corner_must_be_the_one_whose_worst_max_path_arrives_later(later):
    """Unequal arrivals of the two corners' worst max paths, either corner the later one."""
    import dataclasses

    timing = read(REPORT)
    early, late = timing.setup_path, dataclasses.replace(timing.setup_path, arrival=timing.setup_path.arrival + 1.0)
    results = {name: dataclasses.replace(timing, corner=name, setup_path=late if name == later else early)
               for name in (S.SLOW, S.FAST)}
    check = [c for c in S.check_timing(results, C.constraints().period) if c.name.startswith("corners:")]
    assert len(check) == 1 and check[0].ok is (later == S.SLOW), check
