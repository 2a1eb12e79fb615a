"""The sign-off parsers on stored real outputs (tests/cases/signoff/README.md): clean passes, one step past fails.
Also the LVS gate itself (check_lvs) on the small inverter test cell, where a check lies outside netgen's parser.
"""
import shutil

import pytest

from slope_pair import REPO
from slope_pair.blocks import Block
from slope_pair.errors import SlopePairError
from slope_pair.runs import run_dir
from slope_pair.signoff.drc import parse_lyrdb, parse_magic_drc
from slope_pair.signoff.layout import run_layout_script
from slope_pair.signoff.lvs import check_lvs, parse_netgen, subckt_ports
from slope_pair.xschem import netlist

CASES = REPO / "tests" / "cases" / "signoff"
INV_PORTS = ["VDD", "VSS", "A", "Y"]
# The inverter test cell as a block (it has no datasheet).
INV_BLOCK = Block(name="inv_cell", folder=CASES, cell="inv_cell", schematic=CASES / "inv_cell.sch",
                  layout_script=CASES / "inv_cell.tcl", cace_datasheet=None, ports=tuple(INV_PORTS))


# ------------------------------------------------------------------------------------------------ Magic DRC report
def test_magic_drc_clean_report_counts_zero():
    result = parse_magic_drc((CASES / "magic_drc_clean.txt").read_text())
    assert result.count == 0 and result.clean and result.by_rule == {}


def test_magic_drc_one_error_is_not_clean():
    result = parse_magic_drc((CASES / "magic_drc_one_error.txt").read_text())
    assert result.count == 1 and not result.clean
    assert result.by_rule == {"Metal1 width < 0.14um (met1.1)": 1}


@pytest.mark.parametrize("text", ["", "Metal1 width < 0.14um (met1.1)\t0 0 1 1\n"])
def test_magic_drc_report_without_header_raises_one_line(text):
    with pytest.raises(SlopePairError) as info:
        parse_magic_drc(text)
    assert "\n" not in str(info.value)


def test_magic_drc_cut_report_raises_one_line():
    with pytest.raises(SlopePairError, match="cut off") as info:
        parse_magic_drc((CASES / "magic_drc_cut.txt").read_text())
    assert "\n" not in str(info.value)


def test_magic_drc_end_count_must_agree():
    text = (CASES / "magic_drc_one_error.txt").read_text().replace("# end 1", "# end 0")
    with pytest.raises(SlopePairError, match="end line says"):
        parse_magic_drc(text)


# ------------------------------------------------------------------------------------------------ KLayout lyrdb
def test_lyrdb_clean_counts_zero():
    result = parse_lyrdb(CASES / "klayout_clean.lyrdb.xml")
    assert result.count == 0 and result.clean


def test_lyrdb_one_error_is_not_clean():
    result = parse_lyrdb(CASES / "klayout_one_error.lyrdb.xml")
    assert result.count == 1 and not result.clean
    assert result.by_rule == {"m1.1": 1}


def test_lyrdb_empty_raises_one_line(tmp_path):
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    with pytest.raises(SlopePairError) as info:
        parse_lyrdb(empty)
    assert "\n" not in str(info.value)


def test_lyrdb_cut_raises_one_line():
    with pytest.raises(SlopePairError, match="malformed") as info:
        parse_lyrdb(CASES / "klayout_cut.lyrdb.xml")
    assert "\n" not in str(info.value)


def test_lyrdb_other_xml_raises(tmp_path):
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?><something/>")
    with pytest.raises(SlopePairError, match="not a KLayout report database"):
        parse_lyrdb(other)


def test_lyrdb_missing_raises(tmp_path):
    with pytest.raises(SlopePairError, match="no such file"):
        parse_lyrdb(tmp_path / "absent.lyrdb")


# ------------------------------------------------------------------------------------------------ netgen
def _netgen(case, cell="inv_cell", ports=INV_PORTS, folder=None):
    folder = folder or CASES / "netgen" / case
    return parse_netgen(folder / "comp.out", folder / "comp.json", cell, ports)


def _named_bad_nets(result) -> set:
    """The nets a failed result's reasons name as bad (what a reader of the summary sees)."""
    prefix = "nets netgen reports as bad:"
    return {n for r in result.reasons if r.startswith(prefix) for n in r[len(prefix):].strip().split(", ")}


def test_netgen_clean_matches():
    result = _netgen("clean")
    assert result.match, result.reasons
    assert result.reasons == []


def test_netgen_property_error_fails_despite_match_line():
    result = _netgen("property_error")
    assert not result.match
    assert any(r.startswith("property errors") and "w circuit1: 1.5 circuit2: 1" in r for r in result.reasons)
    assert any("top cell properties" in r for r in result.reasons)
    assert not any(r.startswith("final result") for r in result.reasons)  # the match line itself was there


def test_netgen_subcell_pin_mismatch_fails_despite_match_line():
    result = _netgen("subcell_pin_mismatch", cell="buf")
    assert not result.match
    assert any("pin mismatch in inv_cell" in r and "'EN'" in r for r in result.reasons)
    assert not any(r.startswith("final result") for r in result.reasons)


def test_netgen_match_with_ports_other_than_the_blocks_fails():
    result = _netgen("clean", ports=["VDD", "VSS", "IN", "Y"])
    assert not result.match
    assert any("layout pins differ" in r for r in result.reasons)


def test_netgen_short_fails_and_names_both_nets():
    result = _netgen("short")
    assert not result.match
    assert any(r.startswith("final result: Top level cell failed pin matching") for r in result.reasons)
    assert {"A", "Y"} <= set(result.bad_nets), result.bad_nets  # the fault shorts A to Y
    assert {"A", "Y"} <= _named_bad_nets(result), result.reasons


def test_netgen_open_fails_and_names_the_opened_net():
    result = _netgen("open")
    assert not result.match
    assert "A" in result.bad_nets, result.bad_nets  # the gate strip of A is cut: the pFET gate floats
    assert "A" in _named_bad_nets(result), result.reasons


def test_netgen_verdict_is_the_last_final_result_line():
    # One netgen session compared the subcell (a match) and then the top cell (a fault) into one comp.out.
    lines = (CASES / "netgen" / "two_final_results" / "comp.out").read_text().splitlines()
    finals = [l for l in lines if l.startswith("Final result:")]
    assert len(finals) == 2 and finals[0] == "Final result: Circuits match uniquely."  # the case is what it claims
    result = _netgen("two_final_results", cell="buf")
    assert not result.match
    assert "final result: Top level cell failed pin matching." in result.reasons, result.reasons


def test_netgen_missing_comp_out_fails(tmp_path):
    result = _netgen(None, folder=tmp_path)
    assert not result.match
    assert result.reasons and "no comp.out" in result.reasons[0]


def test_netgen_missing_json_fails(tmp_path):
    shutil.copy(CASES / "netgen" / "clean" / "comp.out", tmp_path / "comp.out")
    result = _netgen(None, folder=tmp_path)
    assert not result.match and any("no comp.json" in r for r in result.reasons)


def test_netgen_wrong_cell_name_fails():
    result = _netgen("clean", cell="other_cell")
    assert not result.match and any("no record for cell other_cell" in r for r in result.reasons)


# ------------------------------------------------------------------------------------------------ netlists
def test_subckt_ports_reads_continuation_lines(tmp_path):
    spice = tmp_path / "x.spice"
    spice.write_text("* x\n.subckt top VDD VSS\n+ A Y\nX1 A Y VDD VSS inv\n.ends\n")
    assert subckt_ports(spice, "top") == INV_PORTS
    with pytest.raises(SlopePairError, match="holds no `.subckt other`"):
        subckt_ports(spice, "other")


# ------------------------------------------------------------------------------------------------ check_lvs (real run)
@pytest.fixture(scope="module")
def inv_layout():
    return run_layout_script(INV_BLOCK.layout_script, INV_BLOCK.cell, run_dir("test/inv_cell") / "layout")


@pytest.mark.slow
def test_check_lvs_fails_on_schematic_ports_in_another_order(inv_layout):
    out = run_dir("test/inv_cell/port_order")
    schematic = netlist(INV_BLOCK.schematic, out / "schematic", lvs=True)
    assert subckt_ports(schematic, INV_BLOCK.cell) == INV_PORTS
    in_order = check_lvs(INV_BLOCK, inv_layout, out / "in_order", schematic=schematic)
    assert in_order.match, in_order.summary()

    # Same pins, another order: netgen pairs pins by name and matches; a bench connects them by position.
    reordered_ports = ["A", "Y", "VDD", "VSS"]
    header = f".subckt {INV_BLOCK.cell} {' '.join(INV_PORTS)}"
    text = schematic.read_text()
    assert text.count(header) == 1
    reordered = out / "inv_cell_reordered.spice"
    reordered.write_text(text.replace(header, f".subckt {INV_BLOCK.cell} {' '.join(reordered_ports)}"))
    result = check_lvs(INV_BLOCK, inv_layout, out / "reordered", schematic=reordered)
    assert not result.match
    assert result.reasons == [f"schematic subckt ports {reordered_ports} are not the block's {INV_PORTS}"], \
        result.summary()
