"""Sign-off of the comparator pair: the clean layout passes every gate, and each planted fault fails its gate.

Each layout (clean and every fault) is built once a session (conftest's comparator_views, build/runs/test/comparator/),
and each check on it runs once; the tests only read the cached results. Without the kit the run reports `nokit`.
"""
import pytest

from slope_pair.signoff.layout import NO_FAULT
from slope_pair.signoff.lvs import subckt_ports
from slope_pair.signoff.render import render_png
from slope_pair.xschem import netlist

# The gate each planted fault must fail (block.yaml names the gate; this says how it must show).
FAULT_EXPECTATIONS = {
    "missize_input": "lvs property error",
    "short": "lvs fails",
    "open": "lvs fails",
    "spacing": "drc on both decks",
}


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


def test_fault_short_fails_lvs(views):
    result = views.lvs("short")
    assert not result.match, result.summary()


def test_fault_open_fails_lvs(views):
    result = views.lvs("open")
    assert not result.match, result.summary()


def test_fault_spacing_fails_magic_drc(views):
    assert views.magic_drc("spacing").count >= 1


def test_fault_spacing_fails_klayout_drc(views):
    assert views.klayout_drc("spacing").count >= 1


@pytest.mark.parametrize("fault", ["missize_input", "short", "open"])
def test_lvs_faults_are_drc_clean(views, fault):
    # An LVS fault must be seen by LVS, not hidden behind a DRC error the layout script drew by accident.
    assert views.magic_drc(fault).count == 0, views.magic_drc(fault).summary()
