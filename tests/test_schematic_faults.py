"""Schematic faults planted in an xschem copy of the block (slope_pair.schematic_faults), netlisted by xschem: the
faulted sizes reach exactly the named devices, the originals and the normal netlist stay as they are, and bad input
fails on one line. xschem netlisting only (no simulation): fast."""
import hashlib
import re
import shutil
from pathlib import Path

import pytest

from slope_pair import BLOCKS
from slope_pair import schematic_faults as SF
from slope_pair.errors import SlopePairError
from slope_pair.xschem import netlist

COMPARATOR = BLOCKS / "comparator" / "xschem"
INPUT_UNITS = {"comparator_n": ["XMN1A", "XMN1B", "XMN2A", "XMN2B"],
               "comparator_p": ["XMP1A", "XMP1B", "XMP2A", "XMP2B"]}
DUMMIES = {"comparator_n": ["XMND1", "XMND2"], "comparator_p": ["XMPD1", "XMPD2"]}
# Gate area / 16: nfet_01v8 5/1 -> L / 4; pfet_01v8_lvt 28/1 -> L held at 0.35 (its shortest bin), W makes up the rest.
ORIGINAL = {"comparator_n": ("5", "1"), "comparator_p": ("28", "1")}
FAULTED = {"comparator_n": ("1.25", "0.25"), "comparator_p": ("5", "0.35")}
SIZE = re.compile(r"(?<=\s)([WL])=(\S+)")


def devices(spice):
    """{subckt: {device: joined line}} of an xschem netlist (continuation lines joined)."""
    lines = []
    for line in spice.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, cell = {}, None
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            cell = fields[1]
            found[cell] = {}
        elif fields[:1] == [".ends"]:
            cell = None
        elif cell and fields and fields[0][0] in "xXmM":
            found[cell][fields[0]] = line
    return found


def sizes(line):
    return dict(SIZE.findall(line))


def sch_paths(spice):
    """{cell: folder its schematic was read from}, from xschem's `** sch_path:` comments."""
    paths = [Path(l.split(":", 1)[1].strip()) for l in spice.read_text().splitlines() if l.startswith("** sch_path:")]
    return {p.stem: p.parent for p in paths}


def fingerprint(folder):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.iterdir()) if p.is_file()}


@pytest.mark.parametrize("lvs", [False, True], ids=["sim", "lvs"])
def test_missize_input_pair_reaches_exactly_the_input_units(tmp_path, lvs):
    originals = fingerprint(COMPARATOR)
    normal = netlist(COMPARATOR / "comparator_pair.sch", tmp_path / "normal", lvs=lvs)
    faulted = SF.netlist_schematic_fault("comparator", "missize_input_pair", tmp_path / "fault", lvs=lvs)
    copy = tmp_path / "fault" / "xschem"

    read_from = sch_paths(faulted)
    assert read_from["comparator_n"] == copy.resolve() and read_from["comparator_p"] == copy.resolve()
    assert read_from["sp_inv"] == BLOCKS.resolve() / "cells" / "xschem"

    good, bad = devices(normal), devices(faulted)
    assert good.keys() == bad.keys()
    for cell in good:
        assert good[cell].keys() == bad[cell].keys(), cell
        for dev, line in good[cell].items():
            if dev in INPUT_UNITS.get(cell, ()):
                assert sizes(line) == dict(zip("WL", ORIGINAL[cell])), dev
                assert sizes(bad[cell][dev]) == dict(zip("WL", FAULTED[cell])), dev
                assert SIZE.sub("", bad[cell][dev]) == SIZE.sub("", line), f"{dev}: more than W and L changed"
            else:
                assert bad[cell][dev] == line, f"{dev} changed"
    for cell, dummies in DUMMIES.items():
        for dev in dummies:
            assert sizes(bad[cell][dev]) == dict(zip("WL", ORIGINAL[cell])), dev
    changed = sum(bad[c][d] != good[c][d] for c in good for d in good[c])
    assert changed == 8

    assert fingerprint(COMPARATOR) == originals, "planting or netlisting changed blocks/comparator/xschem"


def test_copy_differs_from_originals_only_in_the_input_units_sizes(tmp_path):
    top = SF.plant_schematic_fault("comparator", "missize_input_pair", tmp_path)
    assert top == (tmp_path / "comparator_pair.sch").resolve()
    copied = {p.name for p in tmp_path.iterdir() if p.suffix in (".sch", ".sym")}
    assert copied == {p.name for p in COMPARATOR.iterdir() if p.suffix in (".sch", ".sym")}
    for name in copied:
        old, new = (COMPARATOR / name).read_text(), (tmp_path / name).read_text()
        if name not in ("comparator_n.sch", "comparator_p.sch"):
            assert new == old, name
            continue
        cell = name[:-4]
        was = {i.attributes["name"][0]: i for i in SF.instances(old)}
        now = {i.attributes["name"][0]: i for i in SF.instances(new)}
        assert was.keys() == now.keys()
        for dev in was:
            a = {k: v[0] for k, v in was[dev].attributes.items()}
            b = {k: v[0] for k, v in now[dev].attributes.items()}
            if "X" + dev in INPUT_UNITS[cell]:
                assert (b["W"], b["L"]) == FAULTED[cell], dev
                assert {k: v for k, v in a.items() if k not in ("W", "L")} == \
                    {k: v for k, v in b.items() if k not in ("W", "L")}, dev
            else:
                assert a == b, dev
        assert len(new.splitlines()) == len(old.splitlines())


def test_normal_netlist_keeps_the_project_rc(tmp_path):
    """Without library_dirs the rc and netlist are as before the option existed; with an unedited copy ahead, only
    the path comments differ."""
    normal = netlist(COMPARATOR / "comparator_pair.sch", tmp_path / "normal", lvs=False)
    rc = (tmp_path / "normal" / "comparator_pair.xschemrc").read_text().splitlines()
    assert len(rc) == 2 and all(line.startswith("source {") for line in rc)
    copy = tmp_path / "copy"
    copy.mkdir()
    for path in COMPARATOR.iterdir():
        if path.suffix in (".sch", ".sym"):
            (copy / path.name).write_bytes(path.read_bytes())
    via_copy = netlist(copy / "comparator_pair.sch", tmp_path / "via_copy", lvs=False, library_dirs=[copy])
    assert sch_paths(via_copy)["comparator_n"] == copy.resolve()
    body = [[l for l in p.read_text().splitlines() if not l.startswith("**")] for p in (normal, via_copy)]
    assert body[0] == body[1]


def test_without_library_dirs_xschem_reads_the_originals(tmp_path):
    """Why netlist() takes library_dirs: a bare `comparator_n.sym` resolves by XSCHEM_LIBRARY_PATH, not from the top
    schematic's folder, so the copy alone would silently netlist the unfaulted cells."""
    top = SF.plant_schematic_fault("comparator", "missize_input_pair", tmp_path / "xschem")
    spice = netlist(top, tmp_path / "netlist", lvs=True)
    assert sch_paths(spice)["comparator_n"] == COMPARATOR.resolve()
    assert sizes(devices(spice)["comparator_n"]["XMN1A"]) == dict(zip("WL", ORIGINAL["comparator_n"]))


def test_faulted_sizes_per_device_type():
    assert SF.faulted_size(5, 1, "nfet_01v8", 4) == pytest.approx((1.25, 0.25))
    assert SF.faulted_size(35, 1, "pfet_01v8_lvt", 4) == pytest.approx((6.25, 0.35))
    assert SF.faulted_size(2, 0.5, "pfet_01v8", 4) == pytest.approx((2 * 0.5 / (16 * 0.15), 0.15))
    with pytest.raises(SlopePairError, match="nfet_g5v0d10v5"):
        SF.faulted_size(5, 1, "nfet_g5v0d10v5", 4)


def test_instance_records_parse_as_xschem_reads_them():
    text = ("v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
            "T {a \\{brace\\} and W=9} 0 0 0 0 0.4 0.4 {}\n"
            "P 4 3 0 0 10 0 10 10 {fill=true}\n"
            "A 4 0 0 5 0 360 {}\n"
            "C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 ad=\"'W * 0.29'\"\n"
            "W = 3 note=\"L=7 W=8\" L=0.5\n"
            "L=2 model=nfet_01v8}\n"
            "N 20 270 20 240 {lab=d}\n"
            "C {lab_pin.sym} 20 240 3 1 {name=l1 lab=d}\n")
    found = SF.instances(text)
    assert [i.symbol for i in found] == ["sky130_fd_pr/nfet_01v8.sym", "lab_pin.sym"]
    attrs = found[0].attributes
    assert {k: attrs[k][0] for k in ("name", "W", "L", "ad", "note")} == {
        "name": "M1", "W": "3", "L": "0.5", "ad": "'W * 0.29'", "note": "L=7 W=8"}
    assert text[attrs["W"][1]:attrs["W"][2]] == "3" and text[attrs["L"][1]:attrs["L"][2]] == "0.5"
    with pytest.raises(SlopePairError, match="line 2"):
        SF.instances("G {}\nC {x.sym} 0 0 0 {name=M1}\n")


def one_line(exc):
    assert "\n" not in str(exc.value)
    return str(exc.value)


def test_unknown_fault_or_block_fails_on_one_line(tmp_path):
    with pytest.raises(SlopePairError) as exc:
        SF.plant_schematic_fault("comparator", "no_such_fault", tmp_path)
    assert "no_such_fault" in one_line(exc)
    with pytest.raises(SlopePairError) as exc:
        SF.plant_schematic_fault("no_such_block", "missize_input_pair", tmp_path)
    assert "no_such_block" in one_line(exc)


@pytest.mark.parametrize("device, message", [("MN9Z", "no device MN9Z"), ("l11", "no numeric W and L")])
def test_bad_device_fails_on_one_line_and_writes_nothing(tmp_path, monkeypatch, device, message):
    fault = SF.SchematicFault("missize_input_pair", 4.0, {"comparator_n": ("MN1A", device)})
    monkeypatch.setattr(SF, "schematic_faults", lambda block: {fault.name: fault})
    with pytest.raises(SlopePairError) as exc:
        SF.plant_schematic_fault("comparator", "missize_input_pair", tmp_path / "copy")
    assert message in one_line(exc)
    assert not (tmp_path / "copy").exists()


def test_planting_under_blocks_is_refused():
    inside = COMPARATOR.parent / "xschem_fault_copy"  # a new folder, so a broken guard cannot touch the originals
    try:
        with pytest.raises(SlopePairError) as exc:
            SF.plant_schematic_fault("comparator", "missize_input_pair", inside)
        assert "run folder" in one_line(exc)
        assert not inside.exists()
    finally:
        shutil.rmtree(inside, ignore_errors=True)


# ------------------------------------------------------------------ nets tied: the trim's largest bit stuck
def test_trim_stuck_ties_bit_5_to_vdd_in_both_trims_and_nothing_else(tmp_path):
    """trim_stuck relabels net t5 to VDD in trim_n and trim_p: MA5X's control and the bit's inverter input on VDD
    (bit 5 reads 1 whatever tn5 / tp5 say), the port t5 left unconnected; every other line of the netlist as it was."""
    originals = fingerprint(COMPARATOR)
    normal = netlist(COMPARATOR / "comparator_pair.sch", tmp_path / "normal", lvs=False)
    faulted = SF.netlist_schematic_fault("comparator", "trim_stuck", tmp_path / "fault", lvs=False)
    copy = (tmp_path / "fault" / "xschem").resolve()
    read_from = sch_paths(faulted)
    assert read_from["trim_n"] == copy and read_from["trim_p"] == copy
    good, bad = devices(normal), devices(faulted)
    assert good.keys() == bad.keys()
    changed = {}
    for cell in good:
        assert good[cell].keys() == bad[cell].keys(), cell
        changed.update({(cell, d): (good[cell][d].split(), bad[cell][d].split()) for d in good[cell]
                        if good[cell][d] != bad[cell][d]})
    assert set(changed) == {("trim_n", "XMA5X"), ("trim_n", "XI5"), ("trim_p", "XMA5X"), ("trim_p", "XI5")}
    for (cell, dev), (was, now) in changed.items():
        tied = [i for i, (a, b) in enumerate(zip(was, now)) if a != b]
        assert len(was) == len(now) and all(was[i] == "t5" and now[i] == "VDD" for i in tied), (cell, dev, was, now)
        # the MOS capacitor's source and drain (its control), or the inverter's input
        assert tied == ([1, 3] if dev == "XMA5X" else [1]), (cell, dev, tied)
    subckts = {l.split()[1]: l.split()[2:] for l in faulted.read_text().splitlines() if l.startswith(".subckt")}
    assert "t5" in subckts["trim_n"] and "t5" in subckts["trim_p"]  # the port stays
    assert (tmp_path / "fault" / "xschem" / "schematic_fault.txt").read_text().startswith("comparator trim_stuck")
    assert fingerprint(COMPARATOR) == originals


def test_a_tie_of_a_net_without_labels_is_a_clear_error(tmp_path, monkeypatch):
    from slope_pair.blocks import SchematicFault

    bad = {"bad": SchematicFault("bad", nets={"trim_p": {"t9": "VDD"}})}
    monkeypatch.setattr(SF, "schematic_faults", lambda block: bad)
    with pytest.raises(SlopePairError, match="no label of net t9"):
        SF.plant_schematic_fault("comparator", "bad", tmp_path)


@pytest.mark.parametrize("raw", [{"nets": {"trim_p": {"t5": "t5"}}}, {"nets": {}}, {"nets": {"trim_p": ["t5"]}},
                                 {"nets": {"trim_p": {"t5": "VDD"}}, "sigma_factor": 4}])
def test_bad_net_ties_are_rejected(raw):
    from slope_pair.blocks import parse_schematic_faults

    with pytest.raises(SlopePairError, match="needs only nets"):
        parse_schematic_faults({"x": raw}, "block.yaml")
