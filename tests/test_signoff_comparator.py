"""Sign-off of the comparator pair: the clean layout passes every gate, and each deliberate layout bug fails its gate
for its cause.

The clean layout is built once a test run (conftest's comparator_views, build/runs/test/comparator/). Each layout bug
is a patch (tests/patches/comparator/layout_<name>.patch) planted in a copy of blocks/ (conftest's planted_views:
the product builds and checks the copy as it does blocks/), built once a test run; `offgrid`, which Magic cannot draw,
is planted in a copy of the clean GDS (tests/gds_planting.py). Each check runs once; the tests read the cached
results. Without the kit the run reports `nokit`.
"""
import functools
from dataclasses import dataclass

import pytest

from gds_planting import plant_offgrid
from planting import PATCHES, read_patch
from slope_pair.signoff.drc import klayout_drc
from slope_pair.signoff.lvs import subckt_ports
from slope_pair.signoff.render import render_png
from slope_pair.xschem import netlist

pytestmark = pytest.mark.slow


@dataclass(frozen=True)
class LayoutBug:
    """A deliberate layout bug and how its gate must show it."""

    patch: str | None  # tests/patches/<patch>.patch; None: planted in a copy of the GDS (tests/gds_planting.py)
    gate: str  # lvs | drc
    nets: tuple = ()  # lvs: nets netgen must name as bad
    decks: tuple = ()  # drc: the decks that must see it (Magic reads the .mag, KLayout the GDS)
    klayout_rules: tuple = ()  # drc: KLayout deck categories the report must hold


# The comparator's layout bugs: the gate each must fail, and how it must show.
LAYOUT_BUGS = {
    # the four nFET input units drawn 0.5 um wider: a property (W) error
    "missize_input": LayoutBug("comparator/layout_missize_input", "lvs"),
    # a met4 bar across the outp and outn risers (via3 on each; nothing else is on met4)
    "short": LayoutBug("comparator/layout_short", "lvs", nets=("outp", "outn")),
    # the met1 stub from outp's track to the first outp source/drain (a pFET of XNoutp) cut short
    "open": LayoutBug("comparator/layout_open", "lvs", nets=("outp",)),
    # BEOL: a met1 stub widened to 0.12 um from its neighbour (met1.2 = 0.14)
    "spacing": LayoutBug("comparator/layout_spacing", "drc", decks=("magic", "klayout"), klayout_rules=("m1.2",)),
    # FEOL: a floating poly bar 0.17 um beside MN3's gate poly (poly.2 = 0.21)
    "poly_spacing": LayoutBug("comparator/layout_poly_spacing", "drc", decks=("magic", "klayout"),
                              klayout_rules=("poly.2",)),
    # the trim's largest element (trim_p's MA5X, 8 fingers on dp_p) left out: its place stays empty, and netgen must
    # find a device missing (device counts differ)
    "trim_missing": LayoutBug("comparator/layout_trim_missing", "lvs"),
    # one met2 edge moved 1 nm off the 5 nm grid in a copy of the GDS: only KLayout's deck (offgrid check) can see
    # it, Magic's DRC reads the clean .mag
    "offgrid": LayoutBug(None, "drc", decks=("klayout",), klayout_rules=("m2_OFFGRID",)),
}
FAULT_EXPECTATIONS = {
    "missize_input": "lvs property error",
    "short": "lvs fails; netgen names both bridged nets (LAYOUT_BUGS nets)",
    "open": "lvs fails; netgen names the opened net (LAYOUT_BUGS nets)",
    "spacing": "drc on both decks; KLayout BEOL m1.2",
    "poly_spacing": "drc on both decks; KLayout FEOL poly.2 (fails if the deck's feol switch is off)",
    "trim_missing": "lvs fails; netgen finds a device missing (device counts differ)",
    "offgrid": "KLayout drc only, m2_OFFGRID (planted in a copy of the GDS: Magic cannot draw off its 5 nm grid, and "
               "its DRC reads the clean .mag)",
}
LVS_FAULTS = sorted(name for name, bug in LAYOUT_BUGS.items() if bug.gate == "lvs")
DRC_FAULTS = sorted(name for name, bug in LAYOUT_BUGS.items() if bug.gate == "drc")
# Front-end categories of the kit deck's FEOL section (wells, implants, diffusion and tap, poly, local contacts):
# none is reported unless the deck runs with feol=1.
KLAYOUT_FEOL_PREFIXES = ("dnwell.", "nwell.", "pwde.", "hvtp.", "hvtr.", "lvtn.", "ncm.", "difftap.", "tunm.", "poly.",
                         "rpm.", "urpm.", "npc.", "nsdm.", "psdm.", "licon.", "thkox.", "ldntm.")


@pytest.fixture(scope="module")
def views(comparator_views):
    return comparator_views


class GdsPlantedViews:
    """The clean layout's checks with its GDS swapped for a copy holding a bug Magic cannot draw
    (tests/gds_planting.py): KLayout reads the planted copy, Magic's DRC the clean .mag."""

    def __init__(self, clean):
        self.clean = clean

    @functools.cache
    def gds(self):
        built = self.clean.layout()
        planted, line = plant_offgrid(built.gds, built.cell, self.clean.folder("planted/offgrid") / f"{built.cell}.gds")
        print(f"\n  {line}")
        return planted

    @functools.cache
    def klayout_drc(self):
        cell = self.clean.layout().cell
        return klayout_drc(self.gds(), cell, self.clean.folder("planted/offgrid/drc"))

    def magic_drc(self):
        return self.clean.magic_drc()


@pytest.fixture(scope="module")
def bug(views, planted_views):
    """bug(name) -> the views of the layout with that deliberate bug planted (LAYOUT_BUGS)."""
    gds_planted = GdsPlantedViews(views)

    def get(name):
        patch = LAYOUT_BUGS[name].patch
        return gds_planted if patch is None else planted_views("comparator", patch)

    return get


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
    assert "Property errors were found" not in text  # sizes: W and L of every device (1 % tolerance)
    assert "Cell pin lists are equivalent." in text


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_pex_netlist_has_the_block_subckt_and_ports(views, mode):
    spice = views.pex(mode)
    assert spice.is_file()
    assert subckt_ports(spice, views.block.cell) == list(views.block.ports)
    lines = spice.read_text().splitlines()
    assert sum(l.startswith("X") for l in lines) > 0, "no devices"
    assert sum(l.startswith("C") for l in lines) > 0, "no parasitic capacitance"
    if mode == "rc":
        assert sum(l.startswith("R") for l in lines) > 0, "no parasitic resistance"


def test_simulation_netlist_has_the_block_ports_in_order(views, tmp_path):
    spice = netlist(views.block.schematic, tmp_path, lvs=False)
    assert subckt_ports(spice, views.block.cell) == list(views.block.ports)


def test_layout_renders_to_png(views):
    built = views.layout()
    png = render_png(built.gds, views.folder("render") / f"{built.cell}.png", cell=built.cell, width=400, height=300)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------------------------ planted bugs
def test_every_planted_fault_has_a_test():
    assert set(LAYOUT_BUGS) == set(FAULT_EXPECTATIONS)
    # every comparator layout patch is in the table, and each names its gate
    on_disk = {f"comparator/{p.stem}" for p in (PATCHES / "comparator").glob("layout_*.patch")}
    assert on_disk == {bug.patch for bug in LAYOUT_BUGS.values() if bug.patch}
    for bug in LAYOUT_BUGS.values():
        if bug.patch:
            assert read_patch(bug.patch).gate.lower().startswith(bug.gate), bug.patch


def test_fault_missize_input_fails_lvs_with_a_property_error(bug):
    result = bug("missize_input").lvs()
    assert not result.match
    assert any(r.startswith("property errors") for r in result.reasons), result.summary()


def test_fault_short_fails_lvs_naming_both_nets(bug):
    nets = LAYOUT_BUGS["short"].nets
    assert set(nets) == {"outp", "outn"}  # the patch's fault_short_risers
    result = bug("short").lvs()
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()
    assert all(net in result.summary() for net in nets)  # the cause is printed, not only stored


def test_fault_open_fails_lvs_naming_the_net(bug):
    nets = LAYOUT_BUGS["open"].nets
    assert nets == ("outp",)  # the patch's fault_open: one outp source/drain stub cut short
    result = bug("open").lvs()
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()
    assert all(net in result.summary() for net in nets)


def test_fault_trim_missing_fails_lvs_with_a_device_missing(bug):
    # trim_p's MA5X (8 fingers on dp_p) is left out: the layout has one device fewer of its class than the schematic
    result = bug("trim_missing").lvs()
    assert not result.match, result.summary()
    text = result.comp_out.read_text()
    assert "Netlists do not match" in text or "Top level cell failed pin matching" in text, result.summary()
    counts = [line for line in text.splitlines() if line.startswith("Number of devices:")]
    assert counts, "comp.out holds no device-count line"
    layout, schematic = (int(part.split(":")[1].split()[0]) for part in counts[-1].split("|"))
    assert layout == schematic - 1, counts[-1]


def test_fault_spacing_fails_magic_drc(bug):
    result = bug("spacing").magic_drc()
    assert any("(met1.2)" in rule for rule in result.by_rule), result.summary()


def test_fault_spacing_fails_klayout_beol_check(bug):
    result = bug("spacing").klayout_drc()
    assert "m1.2" in result.by_rule, result.summary()


def test_fault_poly_spacing_fails_magic_drc(bug):
    result = bug("poly_spacing").magic_drc()
    assert any("(poly.2)" in rule for rule in result.by_rule), result.summary()


def test_fault_poly_spacing_fails_klayout_feol_check(bug):
    result = bug("poly_spacing").klayout_drc()
    assert "poly.2" in result.by_rule, result.summary()
    assert any(rule.startswith(KLAYOUT_FEOL_PREFIXES) for rule in result.by_rule), result.summary()


def test_fault_offgrid_fails_klayout_offgrid_check(bug):
    # Only KLayout's deck can see it: the bug is put into a copy of the GDS Magic wrote (Magic draws nothing finer
    # than its 5 nm grid), and Magic's DRC reads the .mag.
    result = bug("offgrid").klayout_drc()
    assert "m2_OFFGRID" in result.by_rule, result.summary()


@pytest.mark.parametrize("fault", DRC_FAULTS)
def test_drc_fault_shows_on_the_decks_the_table_declares(bug, fault):
    declared = LAYOUT_BUGS[fault]
    magic, klayout = bug(fault).magic_drc(), bug(fault).klayout_drc()
    if "magic" in declared.decks:
        assert magic.count >= 1, magic.summary()
    else:
        assert magic.count == 0, magic.summary()  # a GDS-only bug: the .mag Magic checks is the clean one
    assert ("klayout" in declared.decks) == (klayout.count >= 1), klayout.summary()
    assert set(declared.klayout_rules) <= set(klayout.by_rule), klayout.summary()


@pytest.mark.parametrize("fault", LVS_FAULTS)
def test_lvs_faults_are_drc_clean(bug, fault):
    # An LVS bug must be seen by LVS, not hidden behind a DRC error its patch drew by accident.
    assert bug(fault).magic_drc().count == 0, bug(fault).magic_drc().summary()
