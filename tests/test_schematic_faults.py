"""The comparator's schematic patches (tests/patches/comparator/schematic_*.patch), each planted into a copy of blocks/
and netlisted by xschem: the patched sizes follow from the product's by the patch's arithmetic and stay in the kit's
model bins, they reach exactly the named devices, the originals and the normal netlist stay as they are, and a netlist
that read a cell from anywhere but the copy is refused. xschem netlisting only (no simulation): fast."""
import hashlib
import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from planted_schematics import (by_name, in_a_bin, instances, kit_bins, netlist_planted, require_read_from,
                                sch_paths)
from planting import PlantError, planted_tree
from slope_pair import BLOCKS
from slope_pair.errors import SlopePairError
from slope_pair.xschem import netlist

MISSIZE = "comparator/schematic_missize_input_pair"
TRIM_STUCK = "comparator/schematic_trim_stuck"
COMPARATOR = BLOCKS / "comparator" / "xschem"
INPUT_UNITS = {"comparator_n": ["XMN1A", "XMN1B", "XMN2A", "XMN2B"],
               "comparator_p": ["XMP1A", "XMP1B", "XMP2A", "XMP2B"]}
DUMMIES = {"comparator_n": ["XMND1", "XMND2"], "comparator_p": ["XMPD1", "XMPD2"]}
SIGMA_FACTOR = 4  # the mis-sized pair's mismatch sigma x 4: gate area / 16
# The product's input units and the patch's: nfet_01v8 5/1 -> L / 4; pfet_01v8_lvt 28/1 -> L at 0.35 (its shortest
# bin), W making up the rest of the area.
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


def fingerprint(folder):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.iterdir()) if p.is_file()}


@pytest.mark.parametrize("lvs", [False, True], ids=["sim", "lvs"])
def test_missize_input_pair_reaches_exactly_the_input_units(tmp_path, lvs):
    originals = fingerprint(COMPARATOR)
    normal = netlist(COMPARATOR / "comparator_pair.sch", tmp_path / "normal", lvs=lvs)
    faulted = netlist_planted(MISSIZE, "comparator", tmp_path / "fault", lvs=lvs)
    copy = (tmp_path / "fault" / "tree" / "blocks").resolve()

    read_from = sch_paths(faulted)
    assert read_from["comparator_n"] == copy / "comparator" / "xschem" == read_from["comparator_p"]
    assert read_from["sp_inv"] == copy / "cells" / "xschem"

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


def test_missized_units_have_a_sixteenth_of_the_gate_area_within_the_kits_bins(tmp_path):
    """The patch's arithmetic, from the product's sizes: gate area exactly / SIGMA_FACTOR^2 (the kit's Vth mismatch
    goes as 1 / sqrt(W L)); L / SIGMA_FACTOR, or the type's shortest modelled L when that is shorter; every finger of
    the new size inside a bin of the kit's model. The copy differs from the originals in the input units' W and L
    only (the dummies and every other attribute and file as they were)."""
    tree = planted_tree(MISSIZE, tmp_path, parts=("blocks",))
    planted = tree / "blocks" / "comparator" / "xschem"
    copied = {p.name for p in planted.iterdir()}
    assert copied == {p.name for p in COMPARATOR.iterdir()}
    checked = 0
    for name in sorted(copied):
        old, new = (COMPARATOR / name).read_text(), (planted / name).read_text()
        if name not in ("comparator_n.sch", "comparator_p.sch"):
            assert new == old, name
            continue
        assert len(new.splitlines()) == len(old.splitlines())
        cell = name[:-4]
        was, now = by_name(COMPARATOR / name), by_name(planted / name)
        assert was.keys() == now.keys()
        for dev in was:
            a = {k: v[0] for k, v in was[dev].attributes.items()}
            b = {k: v[0] for k, v in now[dev].attributes.items()}
            if "X" + dev not in INPUT_UNITS[cell]:
                assert a == b, dev
                continue
            assert {k: v for k, v in a.items() if k not in ("W", "L")} == \
                {k: v for k, v in b.items() if k not in ("W", "L")}, dev
            assert (a["W"], a["L"]) == ORIGINAL[cell] and (b["W"], b["L"]) == FAULTED[cell], dev
            w0, l0, w1, l1 = (Fraction(x) for x in (a["W"], a["L"], b["W"], b["L"]))
            assert w1 * l1 * SIGMA_FACTOR ** 2 == w0 * l0, f"{dev}: gate area not / {SIGMA_FACTOR ** 2}"
            bins = kit_bins(b["model"])
            shortest = Fraction(str(round(min(lmin for lmin, _, _, _ in bins), 6)))
            assert l1 == max(l0 / SIGMA_FACTOR, shortest), dev
            fingers = int(b["nf"])
            assert in_a_bin(bins, float(w1) / fingers, float(l1)), f"{dev}: {w1}/{l1} outside the kit's bins"
            assert in_a_bin(bins, float(w0) / fingers, float(l0)), f"{dev}: the product's size outside the bins"
            checked += 1
    assert checked == 8
    # the pFET half is the one held at its type's shortest modelled L: the arithmetic's other branch
    assert min(lmin for lmin, _, _, _ in kit_bins("pfet_01v8_lvt")) == pytest.approx(0.35)
    assert min(lmin for lmin, _, _, _ in kit_bins("nfet_01v8")) == pytest.approx(0.15)


def test_a_size_outside_the_kits_bins_is_seen():
    bins = kit_bins("pfet_01v8_lvt")
    assert in_a_bin(bins, 5, 0.35) and not in_a_bin(bins, 5, 0.25) and not in_a_bin(bins, 0.3, 1)
    with pytest.raises(SlopePairError, match="nfet_9v9"):
        kit_bins("nfet_9v9")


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


def test_without_library_dirs_xschem_reads_the_originals_and_the_guard_refuses_it(tmp_path):
    """Why the copy's symbol folders go ahead: a bare `comparator_n.sym` resolves by XSCHEM_LIBRARY_PATH, not from
    the top schematic's folder, so the copy alone would silently netlist the unfaulted cells; require_read_from
    refuses such a netlist on one line."""
    tree = planted_tree(MISSIZE, tmp_path / "tree", parts=("blocks",))
    spice = netlist(tree / "blocks" / "comparator" / "xschem" / "comparator_pair.sch", tmp_path / "netlist", lvs=True)
    assert sch_paths(spice)["comparator_n"] == COMPARATOR.resolve()
    assert sizes(devices(spice)["comparator_n"]["XMN1A"]) == dict(zip("WL", ORIGINAL["comparator_n"]))
    with pytest.raises(SlopePairError) as exc:
        require_read_from(spice, tree)
    assert "not from the planted copy" in one_line(exc)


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
    found = instances(text)
    assert [i.symbol for i in found] == ["sky130_fd_pr/nfet_01v8.sym", "lab_pin.sym"]
    attrs = found[0].attributes
    assert {k: attrs[k][0] for k in ("name", "W", "L", "ad", "note")} == {
        "name": "M1", "W": "3", "L": "0.5", "ad": "'W * 0.29'", "note": "L=7 W=8"}
    assert text[attrs["W"][1]:attrs["W"][2]] == "3" and text[attrs["L"][1]:attrs["L"][2]] == "0.5"
    with pytest.raises(SlopePairError, match="line 2"):
        instances("G {}\nC {x.sym} 0 0 0 {name=M1}\n")


def one_line(exc):
    assert "\n" not in str(exc.value)
    return str(exc.value)


def test_unknown_patch_fails_and_writes_no_netlist(tmp_path):
    with pytest.raises(PlantError, match="no patch comparator/schematic_no_such_fault"):
        netlist_planted("comparator/schematic_no_such_fault", "comparator", tmp_path / "fault")
    assert not (tmp_path / "fault" / "netlist").exists()
    with pytest.raises(SlopePairError) as exc:
        netlist_planted(MISSIZE, "no_such_block", tmp_path / "other")
    assert "no_such_block" in one_line(exc)


def test_planting_under_blocks_is_refused():
    inside = COMPARATOR.parent / "xschem_fault_copy"  # a new folder, so a broken guard cannot touch the originals
    try:
        with pytest.raises(SlopePairError) as exc:
            netlist_planted(MISSIZE, "comparator", inside)
        assert "run folder" in one_line(exc)
        assert not inside.exists()
    finally:
        shutil.rmtree(inside, ignore_errors=True)


# ------------------------------------------------------------------ nets tied: the trim's largest bit stuck
def test_trim_stuck_ties_bit_5_to_vdd_in_both_trims_and_nothing_else(tmp_path):
    """The patch relabels net t5 to VDD in trim_n and trim_p: MA5X's control and the bit's inverter input on VDD
    (bit 5 reads 1 whatever tn5 / tp5 say), the port t5 left unconnected; every other line of the netlist as it was.
    In the .sch files only labels and wires of net t5 change, each to VDD."""
    originals = fingerprint(COMPARATOR)
    normal = netlist(COMPARATOR / "comparator_pair.sch", tmp_path / "normal", lvs=False)
    faulted = netlist_planted(TRIM_STUCK, "comparator", tmp_path / "fault", lvs=False)
    copy = (tmp_path / "fault" / "tree" / "blocks" / "comparator" / "xschem").resolve()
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

    for cell in ("trim_n", "trim_p"):
        old = (COMPARATOR / f"{cell}.sch").read_text().splitlines()
        new = (copy / f"{cell}.sch").read_text().splitlines()
        assert len(old) == len(new)
        edits = [(a, b) for a, b in zip(old, new) if a != b]
        assert len(edits) == 6 and all(a.endswith("lab=t5}") and b == a[:-len("t5}")] + "VDD}" for a, b in edits)
        assert all(a.startswith(("C {lab_pin.sym}", "N ")) for a, _ in edits), cell
        pins = [i for i in instances("\n".join(new)) if i.value("lab") == "t5"]
        assert [Path(i.symbol).name for i in pins] == ["ipin.sym"], cell  # only the pin keeps the name
    assert fingerprint(COMPARATOR) == originals
