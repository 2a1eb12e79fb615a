"""The sign-off parsers on stored real outputs (tests/cases/signoff/README.md): clean passes, one step past fails."""
import shutil

import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.signoff.drc import parse_lyrdb, parse_magic_drc
from slope_pair.signoff.lvs import parse_netgen, subckt_ports

CASES = REPO / "tests" / "cases" / "signoff"
INV_PORTS = ["VDD", "VSS", "A", "Y"]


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


def test_netgen_short_fails():
    result = _netgen("short")
    assert not result.match
    assert any(r.startswith("final result: Top level cell failed pin matching") for r in result.reasons)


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
