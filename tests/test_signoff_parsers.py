"""The sign-off parsers on stored real outputs (tests/cases/signoff/README.md): clean passes, one step past fails.
Also the LVS gate itself (check_lvs) on the small inverter test cell, where a check lies outside netgen's parser.
"""
import shutil

import pytest

from slope_pair import REPO
from slope_pair.blocks import Block
from slope_pair.errors import SlopePairError
from slope_pair.runs import run_dir
from slope_pair.signoff.drc import KLAYOUT_GROUP_CATEGORIES, klayout_groups, parse_lyrdb, parse_magic_drc
from slope_pair.signoff import lvs
from slope_pair.signoff.layout import LayoutBuild, run_layout_script
from slope_pair.signoff.pex import fix_extresist_caps, read_parasitic_netlist
from slope_pair.signoff.lvs import check_lvs, parse_netgen, port_order_reasons, subckt_ports
from slope_pair.xschem import netlist

CASES = REPO / "tests" / "cases" / "signoff"
INV_PORTS = ["VDD", "VSS", "A", "Y"]
# The inverter test cell as a block (it has no datasheet).
INV_BLOCK = Block(name="inv_cell", folder=CASES, cell="inv_cell", schematic=CASES / "inv_cell.sch",
                  layout_script=CASES / "inv_cell.tcl", cace_datasheet=None, ports=tuple(INV_PORTS))


# ------------------------------------------------------------------------------------------------ Magic DRC report
def _magic(text, cell="inv_cell"):
    return parse_magic_drc(text, cell)


def _magic_one_line_error(text, cell="inv_cell") -> str:
    with pytest.raises(SlopePairError) as info:
        _magic(text, cell)
    assert "\n" not in str(info.value)
    return str(info.value)


def test_magic_drc_clean_report_counts_zero():
    result = _magic((CASES / "magic_drc_clean.txt").read_text())
    assert result.count == 0 and result.clean and result.by_rule == {}


def test_magic_drc_one_error_is_not_clean():
    result = _magic((CASES / "magic_drc_one_error.txt").read_text())
    assert result.count == 1 and not result.clean
    assert result.by_rule == {"Metal1 width < 0.14um (met1.1)": 1}


@pytest.mark.parametrize("text", ["", "Metal1 width < 0.14um (met1.1)\t0 0 1 1\n"])
def test_magic_drc_report_without_header_raises_one_line(text):
    _magic_one_line_error(text)


def test_magic_drc_cut_report_raises_one_line():
    assert "cut off" in _magic_one_line_error((CASES / "magic_drc_cut.txt").read_text())


def test_magic_drc_end_count_must_agree():
    text = (CASES / "magic_drc_one_error.txt").read_text().replace("# end 1", "# end 0")
    assert "end line says" in _magic_one_line_error(text)


CLEAN_MAGIC = (CASES / "magic_drc_clean.txt").read_text()


@pytest.mark.parametrize("text, why", [
    # a clean report that does not say drc ran on the cell in drc(full): the report format before it said so
    (CLEAN_MAGIC.replace("# cell inv_cell style drc(full)\n", ""), "drc did not run on inv_cell"),
    (CLEAN_MAGIC.replace("# cell inv_cell ", "# cell (UNNAMED) "), "drc did not run on inv_cell"),
    (CLEAN_MAGIC.replace("style drc(full)", "style drc(fast)"), "drc did not run on inv_cell"),
    (CLEAN_MAGIC.split("\n")[0] + "\n", "drc did not run on inv_cell"),
    (CLEAN_MAGIC.replace("# end 0", "# end"), "end line says ''"),
    (CLEAN_MAGIC.replace("# end 0", "# end zero"), "end line says 'zero'"),
    (CLEAN_MAGIC.replace("# end 0", "# end 0\n# end 0"), "cut off"),
    ((CASES / "magic_drc_one_error.txt").read_text().replace("\t2.300 2.100", " 2.300 2.100"),
     "line 3 is not `rule<TAB>llx lly urx ury`"),
    ((CASES / "magic_drc_one_error.txt").read_text().replace(" 2.140", ""), "line 3 is not"),
], ids=["no_cell_line", "unnamed_cell", "other_style", "head_only", "end_without_count", "end_count_garbled",
        "two_end_lines", "box_line_without_tab", "box_of_three_numbers"])
def test_magic_drc_garbled_report_raises_one_line(text, why):
    assert why in _magic_one_line_error(text)


def test_magic_drc_report_of_another_cell_raises():
    assert "drc did not run on comparator_pair" in _magic_one_line_error(CLEAN_MAGIC, cell="comparator_pair")


# ------------------------------------------------------------------------------------------------ KLayout lyrdb
def _lyrdb_one_line_error(path, cell="inv_cell", **kwargs) -> str:
    with pytest.raises(SlopePairError) as info:
        parse_lyrdb(path, cell, **kwargs)
    assert "\n" not in str(info.value)
    return str(info.value)


def test_lyrdb_clean_counts_zero():
    result = parse_lyrdb(CASES / "klayout_clean.lyrdb.xml", "inv_cell")
    assert result.count == 0 and result.clean


def test_lyrdb_one_error_is_not_clean():
    result = parse_lyrdb(CASES / "klayout_one_error.lyrdb.xml", "inv_cell")
    assert result.count == 1 and not result.clean
    assert result.by_rule == {"m1.1": 1}


def test_lyrdb_empty_raises_one_line(tmp_path):
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    assert "malformed" in _lyrdb_one_line_error(empty)


def test_lyrdb_cut_raises_one_line():
    assert "malformed" in _lyrdb_one_line_error(CASES / "klayout_cut.lyrdb.xml")


def test_lyrdb_other_xml_raises(tmp_path):
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?><something/>")
    assert "not a KLayout report database" in _lyrdb_one_line_error(other)


def test_lyrdb_missing_raises(tmp_path):
    assert "no such file" in _lyrdb_one_line_error(tmp_path / "absent.lyrdb")


def test_lyrdb_without_items_or_categories_is_not_clean(tmp_path):
    # well formed, the deck and the cell named, no rule category and no item: no check ran
    bare = tmp_path / "bare.lyrdb"
    bare.write_text("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>SKY130 DRC runset"
                    "</description>\n <generator>drc: script='/opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc'"
                    "</generator>\n <top-cell>inv_cell</top-cell>\n <categories>\n </categories>\n <cells>\n"
                    " </cells>\n <items>\n </items>\n</report-database>\n")
    assert "the deck's feol checks did not run" in _lyrdb_one_line_error(bare)


def test_lyrdb_of_a_run_without_feol_and_offgrid_is_not_clean():
    # the deck run on the clean inverter with feol=0 offgrid=0 (a real report): clean for what it checked
    stored = CASES / "klayout_feol_offgrid_off.lyrdb.xml"
    assert "the deck's feol checks did not run" in _lyrdb_one_line_error(stored)
    assert "the deck's offgrid checks did not run" in _lyrdb_one_line_error(stored, groups=("beol", "offgrid"))
    assert parse_lyrdb(stored, "inv_cell", groups=("beol", "floating_met")).count == 0


@pytest.mark.parametrize("group", sorted(KLAYOUT_GROUP_CATEGORIES))
def test_lyrdb_clean_report_without_one_groups_category_is_not_clean(tmp_path, group):
    text = (CASES / "klayout_clean.lyrdb.xml").read_text()
    rule = KLAYOUT_GROUP_CATEGORIES[group][-1]
    assert text.count(f"<name>{rule}</name>") == 1
    path = tmp_path / "r.lyrdb"
    path.write_text(text.replace(f"<name>{rule}</name>", f"<name>{rule}_</name>"))
    assert f"the deck's {group} checks did not run (no category {rule})" in _lyrdb_one_line_error(path)


@pytest.mark.parametrize("old, new, why", [
    ("<top-cell>inv_cell</top-cell>", "<top-cell>buf</top-cell>", "top cell 'buf', not 'inv_cell'"),
    ("<top-cell>inv_cell</top-cell>", "", "top cell '', not 'inv_cell'"),
    ("sky130A_mr.drc", "other.drc", "not written by the sky130A_mr.drc deck"),
    ("<category>'m1.1'</category>", "<category>'m1.1a'</category>", "category 'm1.1a', which the report does not"),
    ("<category>'m1.1'</category>", "", "an item has no category"),
], ids=["other_top_cell", "no_top_cell", "other_deck", "undeclared_category", "item_without_category"])
def test_lyrdb_garbled_report_raises_one_line(tmp_path, old, new, why):
    text = (CASES / "klayout_one_error.lyrdb.xml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "r.lyrdb"
    path.write_text(text.replace(old, new))
    assert why in _lyrdb_one_line_error(path)


def test_lyrdb_of_another_cell_raises():
    assert "top cell 'inv_cell', not 'comparator_pair'" in _lyrdb_one_line_error(CASES / "klayout_clean.lyrdb.xml",
                                                                                  cell="comparator_pair")


def test_klayout_deck_is_asked_for_every_group_the_reader_requires():
    # the deck's groups (FEOL, BEOL, off-grid, floating metal) are all switched on, so the reader requires them all
    assert klayout_groups() == tuple(KLAYOUT_GROUP_CATEGORIES)
    assert klayout_groups({"feol": 0, "beol": 1, "offgrid": 0, "floating_met": 1}) == ("beol", "floating_met")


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


def test_netgen_device_count_mismatch_fails():
    # netgen on the two netlists stored beside it: an extra pFET in parallel (merged by netgen) on the layout side, a
    # MIM capacitor on the schematic side; netgen says so in its final result.
    result = _netgen("device_mismatch")
    assert not result.match
    assert "final result: Netlists do not match." in result.reasons, result.reasons
    assert "top cell inv_cell: Netlists do not match." in result.reasons, result.reasons


def test_netgen_reads_a_long_cell_name_cut_in_the_column_header():
    result = _netgen("long_cell_name", cell="a_rather_long_cell_name_for_the_column_check")
    assert result.match, result.reasons


def _one_line_error(case, cell="inv_cell", folder=None) -> str:
    with pytest.raises(SlopePairError) as info:
        _netgen(case, cell=cell, folder=folder)
    message = str(info.value)
    assert message and "\n" not in message
    return message


def _case_copy(tmp_path, case="clean", out_text=None, json_text=None):
    """A netgen case copied to tmp_path, its comp.out or comp.json replaced by the text given (None: as stored;
    False: left out)."""
    for name, text in (("comp.out", out_text), ("comp.json", json_text)):
        if text is None:
            shutil.copy(CASES / "netgen" / case / name, tmp_path / name)
        elif text is not False:
            (tmp_path / name).write_text(text)
    return tmp_path


def test_netgen_missing_comp_out_raises_one_line(tmp_path):
    assert "no comp.out" in _one_line_error(None, folder=_case_copy(tmp_path, out_text=False))


def test_netgen_missing_json_raises_one_line(tmp_path):
    assert "no comp.json" in _one_line_error(None, folder=_case_copy(tmp_path, json_text=False))


def test_netgen_wrong_cell_name_raises_one_line():
    assert "other_cell" in _one_line_error("clean", cell="other_cell")


def test_netgen_final_line_alone_beside_a_clean_json_raises(tmp_path):
    # comp.out cut down to its last line: the verdict without the comparison it is the verdict of.
    folder = _case_copy(tmp_path, out_text="Final result: Circuits match uniquely.\n")
    assert "holds no subcircuit summary of cell inv_cell" in _one_line_error(None, folder=folder)


def _clean_out_lines() -> list:
    return (CASES / "netgen" / "clean" / "comp.out").read_text().splitlines(keepends=True)


def _cut_before(marker: str) -> str:
    lines = _clean_out_lines()
    return "".join(lines[:next(i for i, l in enumerate(lines) if l.startswith(marker))])


@pytest.mark.parametrize("out_text, why", [
    ("", "is empty"),
    ("\n\n", "is empty"),
    (lambda: _cut_before("Final result:"), "no `Final result:` line"),
    (lambda: _cut_before("Number of nets: 4"), "cut inside the summary"),
    (lambda: _cut_before("Netlists match uniquely."), "no `Final result:` line"),
    # the top cell's table, its verdict and final line, and nothing before (no subcircuit summary)
    (lambda: "".join(_clean_out_lines()[-12:]), "holds no subcircuit summary"),
    (lambda: "".join(_clean_out_lines()).replace("Netlists match uniquely.", "Netlist match uniquely."),
     "holds no verdict"),
    (lambda: "".join(_clean_out_lines()).replace("Number of devices: 2                       |",
                                                 "Number of devices: two                     |"),
     "unreadable count row"),
    (lambda: "".join(_clean_out_lines()).replace("Number of nets: 4                          |Number",
                                                 "Number of nodes: 4                         |Number"),
     "unreadable count row"),
    (lambda: "".join(_clean_out_lines()).replace("Number of nets: 4                          |",
                                                 "Number of nets: 4                           "),
     "not a row of the summary"),
    (lambda: "".join(_clean_out_lines()).replace("Circuit 1: inv_cell                        |Circuit 2: inv_cell",
                                                 "Circuit 1: inv_cell                        |Circuit 2: inv_cel"),
     "holds no subcircuit summary"),
], ids=["empty", "blank", "cut_before_final", "cut_in_summary", "cut_before_verdict", "last_lines_only",
        "verdict_garbled", "device_count_garbled", "net_count_row_garbled", "column_bar_lost", "cell_name_garbled"])
def test_netgen_cut_or_garbled_comp_out_raises_one_line(tmp_path, out_text, why):
    text = out_text() if callable(out_text) else out_text
    assert why in _one_line_error(None, folder=_case_copy(tmp_path, out_text=text))


def test_netgen_binary_garbage_raises_one_line(tmp_path):
    folder = _case_copy(tmp_path)
    (folder / "comp.out").write_bytes(b"\xff\xfe\x00\x81\n")
    assert "holds no subcircuit summary" in _one_line_error(None, folder=folder)
    folder = _case_copy(tmp_path)
    (folder / "comp.json").write_bytes(b"\xff\xfe\x00\x81\n")
    assert "is not JSON" in _one_line_error(None, folder=folder)


def test_netgen_last_final_line_before_the_top_summary_raises(tmp_path):
    # two_final_results cut after the first compare's final line and the second's summary: the only final line left
    # is the subcell's, which says nothing about the top cell.
    lines = (CASES / "netgen" / "two_final_results" / "comp.out").read_text().splitlines(keepends=True)
    summary_end = max(i for i, l in enumerate(lines) if l.startswith("Number of nets: 5")) + 2
    folder = _case_copy(tmp_path, "two_final_results", out_text="".join(lines[:summary_end]))
    assert "comes before the summary of cell buf" in _one_line_error(None, cell="buf", folder=folder)


@pytest.mark.parametrize("json_text, why", [
    ("", "not JSON"),
    ("[\n  {\n   \"name\": [", "not JSON"),
    ("{}", "not netgen's list"),
    ("[]", "no record for cell inv_cell"),
    ('[{"name": ["inv_cell", "inv_cell"], "nets": [4, 4]}]', "no readable device list"),
    ('[{"name": ["inv_cell", "inv_cell"], "devices": [[["n", 1], ["p", 1]], [["n", 1], ["p", 1]]], "nets": [4]}]',
     "no readable net counts"),
    ('[{"name": ["inv_cell", "inv_cell"], "devices": [[["n", 1], ["p", "1"]], [["n", 1], ["p", 1]]], '
     '"nets": [4, 4]}]', "no readable device list"),
    ('[{"name": ["inv_cell", "inv_cell"], "devices": [[["n", 1], ["p", 1]], [["n", 1], ["p", 1]]], "nets": [4, 4], '
     '"badnets": 0}]', "`badnets` of cell inv_cell is not a list"),
], ids=["empty", "cut", "not_a_list", "no_records", "no_devices", "one_net_count", "device_count_text",
        "badnets_not_a_list"])
def test_netgen_cut_or_garbled_json_raises_one_line(tmp_path, json_text, why):
    assert why in _one_line_error(None, folder=_case_copy(tmp_path, json_text=json_text))


def test_netgen_out_and_json_of_different_runs_raise(tmp_path):
    # the clean comp.out beside the short's comp.json (3 layout nets, not 4)
    folder = _case_copy(tmp_path, json_text=(CASES / "netgen" / "short" / "comp.json").read_text())
    assert "disagree: nets (4, 4) vs (3, 4)" in _one_line_error(None, folder=folder)
    # and the clean comp.json beside the device mismatch's comp.out (2 and 3 devices, not 2 and 2)
    folder = _case_copy(tmp_path, "device_mismatch", json_text=(CASES / "netgen" / "clean" / "comp.json").read_text())
    assert "disagree: devices (2, 3) vs (2, 2)" in _one_line_error(None, folder=folder)


def test_netgen_verdict_against_the_final_line_fails(tmp_path):
    # a top-cell verdict of no match under a final "Circuits match uniquely." is a failure, not a pass
    text = "".join(_clean_out_lines()).replace("Netlists match uniquely.", "Netlists do not match.")
    result = _netgen(None, folder=_case_copy(tmp_path, out_text=text))
    assert not result.match and result.reasons == ["top cell inv_cell: Netlists do not match."], result.reasons


# ------------------------------------------------------------------------------------------------ netlists
def test_subckt_ports_reads_continuation_lines(tmp_path):
    spice = tmp_path / "x.spice"
    spice.write_text("* x\n.subckt top VDD VSS\n+ A Y\nX1 A Y VDD VSS inv\n.ends\n")
    assert subckt_ports(spice, "top") == INV_PORTS
    with pytest.raises(SlopePairError, match="holds no `.subckt other`"):
        subckt_ports(spice, "other")


def test_subckt_ports_of_a_missing_netlist_raises_one_line(tmp_path):
    with pytest.raises(SlopePairError, match="no netlist absent.spice"):
        subckt_ports(tmp_path / "absent.spice", "top")


# The clean inverter's netlists, as LVS read them: Magic's extraction and xschem's LVS netlist (tests/cases/signoff).
STORED_LAYOUT = CASES / "netgen" / "clean" / "layout.spice"
STORED_SCHEMATIC = CASES / "netgen" / "clean" / "schematic.spice"
INV_HEADER = ".subckt inv_cell VDD VSS A Y"
INV_SWAPPED = ".subckt inv_cell VDD VSS Y A"  # A and Y trade places


def _swapped_copy(netlist, folder):
    text = netlist.read_text()
    assert text.count(INV_HEADER) == 1  # the case is what it claims
    out = folder / f"swapped_{netlist.name}"
    out.write_text(text.replace(INV_HEADER, INV_SWAPPED))
    return out


def test_port_order_reasons_on_the_stored_layout_netlist(tmp_path):
    assert port_order_reasons(STORED_LAYOUT, "inv_cell", INV_PORTS, "layout") == []
    swapped = _swapped_copy(STORED_LAYOUT, tmp_path)
    assert port_order_reasons(swapped, "inv_cell", INV_PORTS, "layout") == [
        f"layout subckt ports ['VDD', 'VSS', 'Y', 'A'] are not the block's {INV_PORTS}"]


def _check_lvs_on_stored(monkeypatch, tmp_path, layout_spice, schematic_spice):
    """check_lvs with its two tool steps given their stored outputs: Magic's extraction is `layout_spice`, and netgen's
    comparison is the clean inverter's comp.out and comp.json. netgen pairs pins by name, so it writes that same
    match for netlists whose ports stand in another order (test_check_lvs_fails_on_schematic_ports_in_another_order
    runs it)."""
    monkeypatch.setattr(lvs, "extract_lvs_netlist", lambda mag_dir, cell, out_dir: layout_spice)
    clean = CASES / "netgen" / "clean"
    monkeypatch.setattr(lvs, "run_netgen", lambda layout, schematic, cell, out_dir: (clean / "comp.out",
                                                                                     clean / "comp.json"))
    built = LayoutBuild(cell="inv_cell", mag_dir=tmp_path, gds=tmp_path / "inv_cell.gds", log=tmp_path / "x.log")
    return lvs.check_lvs(INV_BLOCK, built, tmp_path / "lvs", schematic=schematic_spice)


def test_check_lvs_passes_the_stored_netlists_in_the_blocks_order(monkeypatch, tmp_path):
    result = _check_lvs_on_stored(monkeypatch, tmp_path, STORED_LAYOUT, STORED_SCHEMATIC)
    assert result.match and result.reasons == [], result.summary()


def test_check_lvs_fails_a_layout_netlist_with_two_ports_swapped(monkeypatch, tmp_path):
    result = _check_lvs_on_stored(monkeypatch, tmp_path, _swapped_copy(STORED_LAYOUT, tmp_path), STORED_SCHEMATIC)
    assert not result.match
    assert result.reasons == [f"layout subckt ports ['VDD', 'VSS', 'Y', 'A'] are not the block's {INV_PORTS}"], \
        result.summary()


def test_check_lvs_fails_a_schematic_netlist_with_two_ports_swapped(monkeypatch, tmp_path):
    result = _check_lvs_on_stored(monkeypatch, tmp_path, STORED_LAYOUT, _swapped_copy(STORED_SCHEMATIC, tmp_path))
    assert not result.match
    assert result.reasons == [f"schematic subckt ports ['VDD', 'VSS', 'Y', 'A'] are not the block's {INV_PORTS}"], \
        result.summary()


# ------------------------------------------------------------------------------------------------ parasitic netlists
PEX = CASES / "pex"


@pytest.mark.parametrize("mode, counts", [("c", {"devices": 2, "capacitors": 6, "resistors": 0}),
                                          ("rc", {"devices": 2, "capacitors": 23, "resistors": 48})])
def test_stored_parasitic_netlists_read(mode, counts):
    assert read_parasitic_netlist(PEX / f"inv_cell.pex_{mode}.spice", "inv_cell", INV_PORTS, mode) == counts


def _pex_one_line_error(path, mode="c", cell="inv_cell", ports=INV_PORTS) -> str:
    with pytest.raises(SlopePairError) as info:
        read_parasitic_netlist(path, cell, ports, mode)
    assert "\n" not in str(info.value)
    return str(info.value)


def _pex_variant(tmp_path, edit, mode="c"):
    path = tmp_path / f"inv_cell.pex_{mode}.spice"
    path.write_text(edit((PEX / path.name).read_text()))
    return path


PEX_C_LINE = "C0 VDD Y 0.60778f"


@pytest.mark.parametrize("edit, why", [
    (lambda t: "", "is empty"),
    (lambda t: "\n \n", "is empty"),
    (lambda t: t.replace(".subckt inv_cell", ".subckt buf"), "holds no `.subckt inv_cell`"),
    (lambda t: t.replace(".subckt inv_cell VDD VSS A Y", ".subckt inv_cell VDD VSS Y A"), "has ports"),
    (lambda t: t + t, "holds 2 `.subckt inv_cell` lines"),
    (lambda t: t.replace(".ends", ""), "is cut"),
    (lambda t: t[:t.index("C3 ")], "is cut"),
    (lambda t: t.replace(PEX_C_LINE, "C0 VDD Y 0.6O778f"), "not `C<n> node node value`"),
    (lambda t: t.replace(PEX_C_LINE, "C0 VDD 0.60778f"), "not `C<n> node node value`"),
    (lambda t: t.replace(PEX_C_LINE, "C0 VDD Y nan"), "not `C<n> node node value`"),
    (lambda t: t.replace(PEX_C_LINE, "V0 VDD Y 1.8"), "an element ext2spice does not write"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("C")), "holds no capacitors"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X")), "holds no devices"),
], ids=["empty", "blank", "other_cell", "ports_swapped", "two_subckts", "no_ends", "cut_mid_body", "value_garbled",
        "node_missing", "nan_value", "unknown_element", "no_capacitors", "no_devices"])
def test_cut_or_garbled_parasitic_netlist_raises_one_line(tmp_path, edit, why):
    assert why in _pex_one_line_error(_pex_variant(tmp_path, edit))


def test_parasitic_netlist_missing_raises_one_line(tmp_path):
    assert "magic wrote no parasitic netlist" in _pex_one_line_error(tmp_path / "inv_cell.pex_c.spice")


def test_c_netlist_read_as_rc_raises_and_lvs_netlist_read_as_c_raises():
    assert "holds no resistors (not a rc extraction" in _pex_one_line_error(PEX / "inv_cell.pex_c.spice", mode="rc")
    # the LVS extraction has subcircuits for the devices and no capacitance: not a parasitic netlist
    assert "holds no capacitors" in _pex_one_line_error(STORED_LAYOUT)


def _extresist_files(folder, node_cap="2036", rnode_cap="500"):
    ext, res_ext = folder / "x_flat.ext", folder / "x_flat.res.ext"
    # Magic's records: node <name> <R> <C (aF)> <x> <y> <type> ...; rnode <name> <R> <C (aF)> <x> <y> <type>
    ext.write_text(f'node "Y" 0 {node_cap} 400 95 m1 0 0\nequiv "Y" "out"\n')
    res_ext.write_text(f'rnode "Y.n0" 0 {rnode_cap} 158 0 0\nrnode "out.t1" 0 1500 158 0 0\n')
    return ext, res_ext


def test_fix_extresist_caps_moves_the_substrate_capacitance_onto_the_resistor_nodes(tmp_path):
    ext, res_ext = _extresist_files(tmp_path)
    assert fix_extresist_caps(ext, res_ext) == {"Y": (2036.0, 2000.0)}
    assert [l.split()[3] for l in res_ext.read_text().splitlines()] == ["509", "1527"]
    assert ext.read_text().splitlines()[0].split()[3] == "0"


@pytest.mark.parametrize("node_cap, rnode_cap, bad", [("2O36", "500", "2O36"), ("2036", "nan", "nan"),
                                                      ("2036", "-", "-")], ids=["ext", "res_ext_nan", "res_ext_dash"])
def test_fix_extresist_caps_on_garbled_files_raises_one_line(tmp_path, node_cap, rnode_cap, bad):
    ext, res_ext = _extresist_files(tmp_path, node_cap, rnode_cap)
    before = (ext.read_text(), res_ext.read_text())
    with pytest.raises(SlopePairError, match=f"capacitance '{bad}' is not a number") as info:
        fix_extresist_caps(ext, res_ext)
    assert "\n" not in str(info.value)
    assert (ext.read_text(), res_ext.read_text()) == before  # nothing written half


def test_fix_extresist_caps_without_its_files_raises_one_line(tmp_path):
    with pytest.raises(SlopePairError, match="wrote no x_flat.res.ext"):
        fix_extresist_caps(_extresist_files(tmp_path)[0], tmp_path / "x_flat.res.ext.absent")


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
