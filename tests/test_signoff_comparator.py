"""Sign-off of the comparator pair: the clean layout passes every gate, and each planted fault fails its gate.

Each layout (clean and every fault) is built once a session (conftest's comparator_views, build/runs/test/comparator/),
and each check on it runs once; the tests only read the cached results. Without the kit the run reports `nokit`.
"""
import pytest

from slope_pair.blocks import load_block
from slope_pair.signoff.layout import NO_FAULT
from slope_pair.signoff.lvs import subckt_ports
from slope_pair.signoff.render import render_png
from slope_pair.xschem import netlist

pytestmark = pytest.mark.slow

# The gate each planted fault must fail (block.yaml names the gate; this says how it must show).
FAULT_EXPECTATIONS = {
    "missize_input": "lvs property error",
    "short": "lvs fails; netgen names both bridged nets (block.yaml nets)",
    "open": "lvs fails; netgen names the opened net (block.yaml nets)",
    "spacing": "drc on both decks; KLayout BEOL m1.2",
    "poly_spacing": "drc on both decks; KLayout FEOL poly.2 (fails if the deck's feol switch is off)",
    "trim_missing": "lvs fails; netgen finds a device missing (device counts differ)",
    "offgrid": "KLayout drc only, m2_OFFGRID (planted in the GDS: Magic cannot draw off its 5 nm grid, and its DRC "
               "reads the clean .mag)",
}
# Read without the kit, at collection: the faults of each gate as block.yaml declares them.
BLOCK_FAULTS = load_block("comparator").layout_faults
LVS_FAULTS = sorted(name for name, fault in BLOCK_FAULTS.items() if fault.gate == "lvs")
DRC_FAULTS = sorted(name for name, fault in BLOCK_FAULTS.items() if fault.gate == "drc")
# Front-end categories of the kit deck's FEOL section (wells, implants, diffusion and tap, poly, local contacts):
# none is reported unless the deck runs with feol=1.
KLAYOUT_FEOL_PREFIXES = ("dnwell.", "nwell.", "pwde.", "hvtp.", "hvtr.", "lvtn.", "ncm.", "difftap.", "tunm.", "poly.",
                         "rpm.", "urpm.", "npc.", "nsdm.", "psdm.", "licon.", "thkox.", "ldntm.")


@pytest.fixture(scope="module")
def views(comparator_views):
    return comparator_views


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
    built = views.layout(NO_FAULT)
    png = render_png(built.gds, views.folder(NO_FAULT) / "render" / f"{built.cell}.png", cell=built.cell,
                     width=400, height=300)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------------------------ planted faults
def test_every_planted_fault_has_a_test(views):
    assert set(views.block.layout_faults) == set(FAULT_EXPECTATIONS)


def test_fault_missize_input_fails_lvs_with_a_property_error(views):
    result = views.lvs("missize_input")
    assert not result.match
    assert any(r.startswith("property errors") for r in result.reasons), result.summary()


def test_fault_short_fails_lvs_naming_both_nets(views):
    nets = views.block.layout_faults["short"].nets
    assert set(nets) == {"outp", "outn"}  # the script's first choice of adjacent signal tracks (see its build log)
    result = views.lvs("short")
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()
    assert all(net in result.summary() for net in nets)  # the cause is printed, not only stored


def test_fault_open_fails_lvs_naming_the_net(views):
    nets = views.block.layout_faults["open"].nets
    assert nets == ("outp",)  # fault_open in the layout script: one outp source/drain stub left out
    result = views.lvs("open")
    assert not result.match, result.summary()
    assert set(nets) <= set(result.bad_nets), result.summary()
    assert all(net in result.summary() for net in nets)


def test_fault_trim_missing_fails_lvs_with_a_device_missing(views):
    # trim_p's MA5X (8 fingers on dp_p) is left out: the layout has one device fewer of its class than the schematic
    result = views.lvs("trim_missing")
    assert not result.match, result.summary()
    text = result.comp_out.read_text()
    assert "Netlists do not match" in text or "Top level cell failed pin matching" in text, result.summary()
    counts = [line for line in text.splitlines() if line.startswith("Number of devices:")]
    assert counts, "comp.out holds no device-count line"
    layout, schematic = (int(part.split(":")[1].split()[0]) for part in counts[-1].split("|"))
    assert layout == schematic - 1, counts[-1]


def test_fault_spacing_fails_magic_drc(views):
    result = views.magic_drc("spacing")
    assert any("(met1.2)" in rule for rule in result.by_rule), result.summary()


def test_fault_spacing_fails_klayout_beol_check(views):
    result = views.klayout_drc("spacing")
    assert "m1.2" in result.by_rule, result.summary()


def test_fault_poly_spacing_fails_magic_drc(views):
    result = views.magic_drc("poly_spacing")
    assert any("(poly.2)" in rule for rule in result.by_rule), result.summary()


def test_fault_poly_spacing_fails_klayout_feol_check(views):
    result = views.klayout_drc("poly_spacing")
    assert "poly.2" in result.by_rule, result.summary()
    assert any(rule.startswith(KLAYOUT_FEOL_PREFIXES) for rule in result.by_rule), result.summary()


def test_fault_offgrid_fails_klayout_offgrid_check(views):
    # Only KLayout's deck can see it: the fault is put into the GDS after Magic writes it (Magic draws nothing finer
    # than its 5 nm grid), and Magic's DRC reads the .mag.
    result = views.klayout_drc("offgrid")
    assert "m2_OFFGRID" in result.by_rule, result.summary()


@pytest.mark.parametrize("fault", DRC_FAULTS)
def test_drc_fault_shows_on_the_decks_block_yaml_declares(views, fault):
    declared = BLOCK_FAULTS[fault]
    magic, klayout = views.magic_drc(fault), views.klayout_drc(fault)
    if "magic" in declared.decks:
        assert magic.count >= 1, magic.summary()
    else:
        assert magic.count == 0, magic.summary()  # a GDS-only fault: the .mag Magic checks is the clean one
    assert ("klayout" in declared.decks) == (klayout.count >= 1), klayout.summary()
    assert set(declared.klayout_rules) <= set(klayout.by_rule), klayout.summary()


@pytest.mark.parametrize("fault", LVS_FAULTS)
def test_lvs_faults_are_drc_clean(views, fault):
    # An LVS fault must be seen by LVS, not hidden behind a DRC error the layout script drew by accident.
    assert views.magic_drc(fault).count == 0, views.magic_drc(fault).summary()
