"""Sign-off of the DAC and sample-and-hold cell dac_sh: the clean layout passes every gate, and each planted fault fails
its gate for its cause; the two top plates' parasitics balance, and the RC extraction keeps the C extraction's
capacitance.

Each layout (clean and every fault) is built once a session (build/runs/test/dac/), each check on it runs once; the
tests read the cached results. About 30 s on 2 cores (layout 1 s, Magic DRC 1.5 s, KLayout DRC 6 s, LVS 2 s, each
extraction 1 s; five faults). Without the kit the run reports `nokit`.

The schematic does not list the layout's 100 dummy units yet (the ring round the array, both plates on VSS): until it
does, the LVS reference is the schematic's netlist with those units added to dac_sh (DUMMY_UNITS below), and the
reference says so in its name.
"""
import re
from collections import Counter, defaultdict

import pytest

from slope_pair.blocks import load_block
from slope_pair.signoff.layout import NO_FAULT
from slope_pair.signoff.lvs import check_lvs, subckt_ports
from slope_pair.xschem import netlist

pytestmark = pytest.mark.slow

FAULT_EXPECTATIONS = {
    "halved_msb": "lvs fails; the extracted netlist holds 64 units on bb7, not 128",
    "missize": "lvs property error (MRD W 2.5 against 2)",
    "short": "lvs fails; netgen names vdac and vhold (block.yaml nets)",
    "open": "lvs fails; netgen names vhold (block.yaml nets)",
    "spacing": "drc on both decks; capm.2a",
}
BLOCK_FAULTS = load_block("dac").layout_faults
LVS_FAULTS = sorted(name for name, fault in BLOCK_FAULTS.items() if fault.gate == "lvs")
DRC_FAULTS = sorted(name for name, fault in BLOCK_FAULTS.items() if fault.gate == "drc")

MIM = "sky130_fd_pr__cap_mim_m3_1"
# The ring of dummies: 18 x 34 unit positions round the 16 x 32 active units (blocks/dac/layout/dac_sh.tcl).
DUMMY_UNITS = 18 * 34 - 16 * 32
# Units of each bottom-plate net: bit i 2^i units, CD (the DAC's dummy unit, bottom plate on VDD), the hold array.
UNITS_BY_BOTTOM_NET = {**{f"bb{i}": 2 ** i for i in range(8)}, "VDD": 1, "hb": 256}


def lvs_reference(block, folder):
    """The schematic's LVS netlist, with the dummy units added to dac_sh when the schematic does not list them."""
    spice = netlist(block.schematic, folder, lvs=True)
    lines = spice.read_text().splitlines()
    start = lines.index(next(l for l in lines if l.split()[:2] == [".subckt", block.cell]))
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".ends")
    top = lines[start:end]
    if any(MIM in l and l.split()[1:3] == ["VSS", "VSS"] for l in top):
        return spice
    dummies = [f"XCDUM{k} VSS VSS {MIM} W=1.25 L=1.25 m=1" for k in range(DUMMY_UNITS)]
    with_dummies = spice.with_name(f"{block.cell}_with_layout_dummies.spice")
    with_dummies.write_text("\n".join(lines[:end] + dummies + lines[end:]) + "\n")
    return with_dummies


@pytest.fixture(scope="module")
def views():
    import functools

    from slope_pair.flow import BlockViews

    class DacViews(BlockViews):
        @functools.cache
        def lvs(self, fault):
            reference = lvs_reference(self.block, self.folder("schematic") / "lvs_reference")
            return check_lvs(self.block, self.layout(fault), self.folder(fault) / "lvs", schematic=reference)

    return DacViews("dac", "test/dac")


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
    result = views.magic_drc(NO_FAULT)
    assert result.count == 0, result.summary()


def test_clean_layout_klayout_drc_is_zero(views):
    result = views.klayout_drc(NO_FAULT)
    assert result.count == 0, result.summary()


def test_clean_layout_lvs_matches_pins_and_sizes(views):
    result = views.lvs(NO_FAULT)
    assert result.match, result.summary()
    text = result.comp_out.read_text()
    assert "Property errors were found" not in text  # FET W, L; MIM W, L (1 %) and unit counts
    assert "Cell pin lists are equivalent." in text


def test_layout_array_holds_every_unit_on_its_nets(views):
    counts = mim_bottom_nets(views.lvs(NO_FAULT))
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


# ------------------------------------------------------------------------------------------------ planted faults
def test_every_planted_fault_has_a_test(views):
    assert set(views.block.layout_faults) == set(FAULT_EXPECTATIONS)


def test_fault_halved_msb_fails_lvs_with_half_the_msb_units(views):
    result = views.lvs("halved_msb")
    assert not result.match, result.summary()
    assert mim_bottom_nets(result)[("vdac", "bb7")] == 64  # 128 in the clean layout


def test_fault_missize_fails_lvs_with_a_property_error(views):
    result = views.lvs("missize")
    assert not result.match
    assert any(r.startswith("property errors") for r in result.reasons), result.summary()
    assert re.search(r"w circuit1: 2\.5 circuit2: 2\b", result.summary()), result.summary()


def test_fault_short_fails_lvs_naming_both_nets(views):
    nets = views.block.layout_faults["short"].nets
    assert set(nets) == {"vdac", "vhold"}
    result = views.lvs("short")
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()


def test_fault_open_fails_lvs_naming_the_net(views):
    nets = views.block.layout_faults["open"].nets
    assert nets == ("vhold",)
    result = views.lvs("open")
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()


def test_fault_spacing_fails_both_decks_on_capm_spacing(views):
    assert any("(capm.2a)" in rule for rule in views.magic_drc("spacing").by_rule), views.magic_drc("spacing").summary()
    assert "capm.2a" in views.klayout_drc("spacing").by_rule, views.klayout_drc("spacing").summary()


@pytest.mark.parametrize("fault", DRC_FAULTS)
def test_drc_fault_shows_on_the_decks_block_yaml_declares(views, fault):
    declared = BLOCK_FAULTS[fault]
    magic, klayout = views.magic_drc(fault), views.klayout_drc(fault)
    assert ("magic" in declared.decks) == (magic.count >= 1), magic.summary()
    assert ("klayout" in declared.decks) == (klayout.count >= 1), klayout.summary()
    assert set(declared.klayout_rules) <= set(klayout.by_rule), klayout.summary()


@pytest.mark.parametrize("fault", LVS_FAULTS)
def test_lvs_faults_are_drc_clean(views, fault):
    # an LVS fault must be seen by LVS, not hidden behind a DRC error the layout script drew by accident
    assert views.magic_drc(fault).count == 0, views.magic_drc(fault).summary()
