"""Sign-off of the DAC and sample-and-hold cell dac_sh: the clean layout passes every gate, and each deliberate layout
bug fails its gate for its cause; the two top plates' parasitics balance, and the RC extraction keeps the C
extraction's capacitance.

The clean layout is built once a test run (conftest's dac_views, build/runs/test/dac/), each check on it runs once; each
layout bug is a patch (tests/patches/dac/layout_<name>.patch) planted in a copy of blocks/ (conftest's planted_views:
the product builds and checks the copy as it does blocks/). The tests read the cached results. About 30 s on 2 cores
(layout 1 s, Magic DRC 1.5 s, KLayout DRC 6 s, LVS 2 s, each extraction 1 s; five bugs). Without the kit the run
reports `nokit`.

The schematic lists the layout's 100 dummy units (the ring round the array, both plates on VSS: dac_sh's CDUM), so the
LVS reference is the schematic's own netlist.
"""
import re
from collections import Counter, defaultdict
from dataclasses import dataclass

import pytest

from planting import PATCHES, read_patch
from slope_pair.signoff.lvs import subckt_ports

pytestmark = pytest.mark.slow


@dataclass(frozen=True)
class LayoutBug:
    """A deliberate layout bug (tests/patches/<patch>.patch) and how its gate must show it."""

    patch: str
    gate: str  # lvs | drc
    nets: tuple = ()  # lvs: nets netgen must name as bad
    decks: tuple = ()  # drc: the decks that must see it
    klayout_rules: tuple = ()  # drc: KLayout deck categories the report must hold


# The DAC's layout bugs: the gate each must fail, and how it must show.
LAYOUT_BUGS = {
    # the MSB halved: 64 of bit 7's 128 units (rows 1 and 14) left without their via2 and stub, their bottom plates
    # floating; the extracted netlist holds 64 units on bb7, not 128
    "halved_msb": LayoutBug("dac/layout_halved_msb", "lvs"),
    # a switch mis-sized: MRD (dac8's top-plate reset pFET) drawn W 2.5 for 2: a property (W) error
    "missize": LayoutBug("dac/layout_missize", "lvs"),
    # a met4 bar at the array's axis from the vdac line of gap 6 across rows 6 and 7 to the vhold line of gap 8
    "short": LayoutBug("dac/layout_short", "lvs", nets=("vdac", "vhold")),
    # the via3 and met4 jog from the array's vhold run up to MRH and MC left out: the array's vhold (the pin) and the
    # reset device's drain are two nets
    "open": LayoutBug("dac/layout_open", "lvs", nets=("vhold",)),
    # a top-row dummy's capm (and plate) 1.0 um wider: 0.745 um from its neighbour's capm (capm.2a = 0.84)
    "spacing": LayoutBug("dac/layout_spacing", "drc", decks=("magic", "klayout"), klayout_rules=("capm.2a",)),
}
FAULT_EXPECTATIONS = {
    "halved_msb": "lvs fails; the extracted netlist holds 64 units on bb7, not 128",
    "missize": "lvs property error (MRD W 2.5 against 2)",
    "short": "lvs fails; netgen names vdac and vhold (LAYOUT_BUGS nets)",
    "open": "lvs fails; netgen names vhold (LAYOUT_BUGS nets)",
    "spacing": "drc on both decks; capm.2a",
}
LVS_FAULTS = sorted(name for name, bug in LAYOUT_BUGS.items() if bug.gate == "lvs")
DRC_FAULTS = sorted(name for name, bug in LAYOUT_BUGS.items() if bug.gate == "drc")

MIM = "sky130_fd_pr__cap_mim_m3_1"
# The ring of dummies: 18 x 34 unit positions round the 16 x 32 active units (blocks/dac/layout/dac_sh.tcl).
DUMMY_UNITS = 18 * 34 - 16 * 32
# Units of each bottom-plate net: bit i 2^i units, CD (the DAC's dummy unit, bottom plate on VDD), the hold array.
UNITS_BY_BOTTOM_NET = {**{f"bb{i}": 2 ** i for i in range(8)}, "VDD": 1, "hb": 256}


@pytest.fixture(scope="module")
def views(dac_views):
    return dac_views


@pytest.fixture(scope="module")
def bug(planted_views):
    """bug(name) -> the views of the layout with that deliberate bug planted (LAYOUT_BUGS)."""
    return lambda name: planted_views("dac", LAYOUT_BUGS[name].patch)


def mim_bottom_nets(lvs_result):
    """{bottom-plate net: units} of the MIM units in the extracted LVS netlist (hierarchical prefixes dropped)."""
    spice = lvs_result.comp_out.parent / "dac_sh.lvs.spice"
    counts = Counter()
    for line in spice.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[3] == MIM:
            counts[(words[1].split(".")[-1], words[2].split(".")[-1])] += 1
    return counts


# ------------------------------------------------------------------------------------------------ clean layout
def test_clean_layout_magic_drc_is_zero(views):
    result = views.magic_drc()
    assert result.count == 0, result.summary()


def test_clean_layout_klayout_drc_is_zero(views):
    result = views.klayout_drc()
    assert result.count == 0, result.summary()


def test_clean_layout_lvs_matches_pins_and_sizes(views):
    result = views.lvs()
    assert result.match, result.summary()
    text = result.comp_out.read_text()
    assert "Property errors were found" not in text  # FET W, L; MIM W, L (1 %) and unit counts
    assert "Cell pin lists are equivalent." in text


def test_layout_array_holds_every_unit_on_its_nets(views):
    counts = mim_bottom_nets(views.lvs())
    want = {("vdac", net): n for net, n in UNITS_BY_BOTTOM_NET.items() if net != "hb"}
    want[("vhold", "hb")] = 256
    want[("VSS", "VSS")] = DUMMY_UNITS
    assert dict(counts) == want


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_pex_netlist_has_the_block_subckt_and_ports(views, mode):
    spice = views.pex(mode)
    assert subckt_ports(spice, views.block.cell) == list(views.block.ports)
    lines = spice.read_text().splitlines()
    assert sum(l.startswith("X") for l in lines) > 0, "no devices"
    caps = [l for l in lines if l.startswith("C")]
    assert caps, "no parasitic capacitance"
    # the top plates' parasitics are extracted (coupling included): both nets appear in capacitors
    assert any(" vdac " in f" {l} " for l in caps) and any(" vhold " in f" {l} " for l in caps)
    if mode == "rc":
        assert sum(l.startswith("R") for l in lines) > 0, "no parasitic resistance"


def top_plate_capacitance(spice):
    """{net: total parasitic capacitance, fF} of vdac and vhold in an extracted netlist (every capacitor on any node
    of the net, resistor nodes `net.t3` / `net.n0` included), less the capacitance between the two nets."""
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
    total = defaultdict(float)
    for line in spice.read_text().splitlines():
        words = line.split()
        if not line.startswith("C") or len(words) < 4:
            continue
        nets = [re.sub(r"\.[tn]\d+$", "", w) for w in words[1:3]]
        if set(nets) == {"vdac", "vhold"}:
            continue  # no charge flows through it where vhold = vdac (blocks/dac/README.md)
        number, suffix = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", words[3]).groups()
        value = float(number) * scale[suffix[:1].lower()]
        for net in set(nets) & {"vdac", "vhold"}:
            total[net] += value
    return dict(total)


# Top-plate balance. The gain of the hold path against the DAC is (C_H + C_p,H) / (C_total + C_p,D)
# (blocks/dac/README.md), so a difference dC of the two top plates' parasitics is a gain error of
# dC / (C_total + C_p): C_total = 256 units x 3.92 fF = 1003.5 fF and C_p = 119 fF (the checkerboard's extraction, less
# the capacitance between the two plates; 97 fF with the row plan), 1122 fF. dac.gain_error allows 0.03, but the
# behavioural model carries no gain term, and its 1 LSB code agreement with the circuit is already half taken by the pedestal (README, dac.sh_pedestal's
# row): the other half, 0.5 LSB at full scale (256 LSB), is 0.5 / 256 = 0.00195 of gain, a fifteenth of the row's
# 0.03, and bounds dC at 0.00195 x 1122 fF = 2.2 fF. Measured: 2.61 fF in the first layout and 2.75 fF in the
# compacted one before the trim (blocks/dac/layout/dac_sh.tcl, TRIM_L / TRIM_H), both failing; 0.11 fF with the trim.
# The row plan (DAC and hold units in row pairs, vhold with five lines to vdac's four): -9.3 fF untrimmed, -0.05 fF with
# its trims (TRIM_DH, TRIM_DB); the bench's gain error then +9.2e-4 at tt (nominal, C extraction).
# Twice the untrimmed imbalance (5.5 fF) fails by far.
UNIT_FF = 3.92
GAIN_SHARE = 0.5 / 256


def test_top_plates_parasitics_balance_within_the_gain_share(views):
    caps = top_plate_capacitance(views.pex("c"))
    bound = GAIN_SHARE * (256 * UNIT_FF + caps["vdac"])
    difference = caps["vdac"] - caps["vhold"]
    assert abs(difference) <= bound, f"vdac {caps['vdac']:.2f} fF, vhold {caps['vhold']:.2f} fF: " \
        f"{difference:+.2f} fF against {bound:.2f} fF"


def test_rc_extraction_keeps_the_c_extractions_top_plate_capacitance(views):
    # Magic's extresist put each net's coupling total on its resistor nodes again as capacitance to VSS (+152 fF on
    # each top plate: vdac 271.9 fF against the C extraction's 120.0 fF) until slope_pair.signoff.pex undid it;
    # measured since: within 0.03 fF (the flat RC extraction against the hierarchical C one), but vdac +0.40 fF with the
    # row plan's trim over the ring's bottom bar (dac_sh.tcl, TRIM_DB: grows with its length, not understood). 1 fF is
    # under 1 % of either plate and 1 % of the defect.
    c, rc = top_plate_capacitance(views.pex("c")), top_plate_capacitance(views.pex("rc"))
    for net in ("vdac", "vhold"):
        assert abs(rc[net] - c[net]) <= 1.0, f"{net}: rc {rc[net]:.2f} fF, c {c[net]:.2f} fF"


# ------------------------------------------------------------------------------------------------ planted bugs
def test_every_planted_fault_has_a_test():
    assert set(LAYOUT_BUGS) == set(FAULT_EXPECTATIONS)
    # every DAC layout patch is in the table, and each names its gate
    on_disk = {f"dac/{p.stem}" for p in (PATCHES / "dac").glob("layout_*.patch")}
    assert on_disk == {bug.patch for bug in LAYOUT_BUGS.values()}
    for bug in LAYOUT_BUGS.values():
        assert read_patch(bug.patch).gate.lower().startswith(bug.gate), bug.patch


def test_schematic_lists_the_layouts_dummy_units(views):
    # the LVS reference is the schematic's own netlist: it must hold the ring's dummies (both plates on VSS)
    spice = views.schematic_netlist(True)
    lines = spice.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", views.block.cell])
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".ends")
    dummies = [l for l in lines[start:end] if MIM in l and l.split()[1:3] == ["VSS", "VSS"]]
    assert len(dummies) == DUMMY_UNITS, len(dummies)


def test_fault_halved_msb_fails_lvs_with_half_the_msb_units(bug):
    result = bug("halved_msb").lvs()
    assert not result.match, result.summary()
    assert mim_bottom_nets(result)[("vdac", "bb7")] == 64  # 128 in the clean layout


def test_fault_missize_fails_lvs_with_a_property_error(bug):
    result = bug("missize").lvs()
    assert not result.match
    assert any(r.startswith("property errors") for r in result.reasons), result.summary()
    assert re.search(r"w circuit1: 2\.5 circuit2: 2\b", result.summary()), result.summary()


def test_fault_short_fails_lvs_naming_both_nets(bug):
    nets = LAYOUT_BUGS["short"].nets
    assert set(nets) == {"vdac", "vhold"}
    result = bug("short").lvs()
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()


def test_fault_open_fails_lvs_naming_the_net(bug):
    nets = LAYOUT_BUGS["open"].nets
    assert nets == ("vhold",)
    result = bug("open").lvs()
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()


def test_fault_spacing_fails_both_decks_on_capm_spacing(bug):
    assert any("(capm.2a)" in rule for rule in bug("spacing").magic_drc().by_rule), bug("spacing").magic_drc().summary()
    assert "capm.2a" in bug("spacing").klayout_drc().by_rule, bug("spacing").klayout_drc().summary()


@pytest.mark.parametrize("fault", DRC_FAULTS)
def test_drc_fault_shows_on_the_decks_the_table_declares(bug, fault):
    declared = LAYOUT_BUGS[fault]
    magic, klayout = bug(fault).magic_drc(), bug(fault).klayout_drc()
    assert ("magic" in declared.decks) == (magic.count >= 1), magic.summary()
    assert ("klayout" in declared.decks) == (klayout.count >= 1), klayout.summary()
    assert set(declared.klayout_rules) <= set(klayout.by_rule), klayout.summary()


@pytest.mark.parametrize("fault", LVS_FAULTS)
def test_lvs_faults_are_drc_clean(bug, fault):
    # an LVS bug must be seen by LVS, not hidden behind a DRC error its patch drew by accident
    assert bug(fault).magic_drc().count == 0, bug(fault).magic_drc().summary()
