"""LVS on damaged copies of the comparator's and the DAC's netlists, where netgen alone would judge wrongly or at its
limit: a device size just inside and just outside netgen's property tolerance, and two ports trading places in a
`.subckt` line (netgen pairs pins by name; slope_pair.signoff.lvs checks the order).

The test run's clean layout and its extraction are reused (conftest's comparator_views, dac_views): each case edits
a copy of the extracted LVS netlist or of the schematic's LVS netlist, and only netgen and the port-order check run on
it (slope_pair.signoff.lvs.compare_netlists), well under a second a case.
"""
import re
from pathlib import Path

import pytest

from slope_pair.signoff.lvs import compare_netlists, subckt_ports

pytestmark = pytest.mark.slow

# netgen's tolerance on FET W and L in the kit's setup (sky130A_setup.tcl: `tolerance {l 0.01} {w 0.01}`).
TOLERANCE = 0.01
# One device a block with no parallel partner (netgen adds the W of parallel devices, which would halve a relative
# change), found in the extracted netlist by its model, gate net and source/drain nets:
DEVICES = {
    "comparator": ("sky130_fd_pr__nfet_01v8", "clkn", {"ntail", "VSS"}),  # MNtail, W 0.42
    "dac": ("sky130_fd_pr__pfet_01v8", "rstb", {"vdac", "VDD"}),  # MRD (dac8's top-plate reset), W 2
}
# Two ports a bench would connect crosswise if they traded places.
SWAPPED_PORTS = {"comparator": ("inp", "inn"), "dac": ("vdac", "vhold")}


def _net(name: str) -> str:
    return name.split(".")[-1]  # a subcell's net in the flat extraction: dac_sh_swt_0.rstb


def device_property_scaled(spice: Path, dest: Path, device: tuple, prop: str, factor: float) -> tuple:
    """Deliberate test bug: a copy of an LVS netlist at dest with one device's `prop` (w or l) times factor.

    device is (model, gate net, {drain, source nets}): exactly one instance must match. Returns (old value, new value).
    """
    model, gate, channel = device
    lines = Path(spice).read_text().splitlines()
    hits = [i for i, line in enumerate(lines)
            if line.startswith("X") and len(line.split()) > 5 and line.split()[5] == model
            and _net(line.split()[2]) == gate and {_net(line.split()[1]), _net(line.split()[3])} == channel]
    assert len(hits) == 1, f"{len(hits)} instances of {model} with gate {gate} on {sorted(channel)} in {spice}"
    line = lines[hits[0]]
    match = re.search(rf"\b{prop}=([0-9.eE+-]+)", line)
    assert match, f"no {prop}= on {line}"
    old = float(match.group(1))
    new = old * factor
    lines[hits[0]] = line[:match.start(1)] + f"{new:.6g}" + line[match.end(1):]
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text("\n".join(lines) + "\n")
    return old, float(f"{new:.6g}")


def ports_swapped(spice: Path, dest: Path, cell: str, a: str, b: str) -> None:
    """Deliberate test bug: a copy of a netlist at dest with ports a and b of `.subckt cell` trading places (the line
    and its `+` continuation lines keep their breaks)."""
    lines = Path(spice).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    words = [line.split() for line in lines[start:end]]
    where = {w: [(r, c) for r, row in enumerate(words) for c, word in enumerate(row) if word == w] for w in (a, b)}
    assert all(len(spots) == 1 for spots in where.values()), where
    (ra, ca), (rb, cb) = where[a][0], where[b][0]
    words[ra][ca], words[rb][cb] = b, a
    lines[start:end] = [" ".join(row) for row in words]
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def clean(comparator_views, dac_views):
    """clean(block) -> (views, the extracted LVS netlist, the schematic's LVS netlist) of the test run's clean layout.
    The clean LVS must match first, so every damaged case differs from a matching pair by its damage alone."""
    views = {"comparator": comparator_views, "dac": dac_views}

    def get(block):
        v = views[block]
        result = v.lvs()
        assert result.match, result.summary()
        return v, result.comp_out.parent / f"{v.block.cell}.lvs.spice", v.schematic_netlist(True)

    return get


@pytest.mark.parametrize("block", sorted(DEVICES))
@pytest.mark.parametrize("percent, passes", [(+0.9, True), (-0.9, True), (+1.1, False), (-1.1, False)])
def test_a_device_width_off_by_more_than_netgens_tolerance_fails_lvs(clean, block, percent, passes):
    views, layout_spice, schematic_spice = clean(block)
    assert abs(percent) / 100 != TOLERANCE  # each case lies clearly on one side of the limit
    name = f"w_{'up' if percent > 0 else 'down'}_{abs(percent):.1f}pct"
    out = views.folder(f"lvs_damage/{name}")
    damaged = out / layout_spice.name
    old, new = device_property_scaled(layout_spice, damaged, DEVICES[block], "w", 1 + percent / 100)
    assert abs(new / old - 1 - percent / 100) < 1e-4, (old, new)  # the written value keeps the damage
    result = compare_netlists(views.block, damaged, schematic_spice, out)
    print(f"\n  {block}: layout W {old} -> {new} ({percent:+.1f} %): {result.summary()}")
    if passes:
        assert result.match, result.summary()
    else:
        assert not result.match, result.summary()
        assert any(r.startswith("property errors") for r in result.reasons), result.summary()
        assert re.search(rf"w circuit1: {new:g} circuit2: {old:g}\b", result.summary()), result.summary()


@pytest.mark.parametrize("block", sorted(SWAPPED_PORTS))
@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_two_ports_swapped_in_a_subckt_line_fail_lvs_on_the_port_order(clean, block, side):
    views, layout_spice, schematic_spice = clean(block)
    cell, ports = views.block.cell, list(views.block.ports)
    a, b = SWAPPED_PORTS[block]
    out = views.folder(f"lvs_damage/ports_swapped_{side}")
    source = layout_spice if side == "layout" else schematic_spice
    damaged = out / f"{source.stem}.ports_swapped.spice"
    ports_swapped(source, damaged, cell, a, b)
    swapped = [b if p == a else a if p == b else p for p in ports]
    assert subckt_ports(damaged, cell) == swapped
    layout, schematic = (damaged, schematic_spice) if side == "layout" else (layout_spice, damaged)
    result = compare_netlists(views.block, layout, schematic, out)
    print(f"\n  {block}: {a} and {b} swapped in the {side} netlist: {result.summary()}")
    assert not result.match, result.summary()
    # netgen pairs pins by name, so it matches; only the port order fails it
    assert result.reasons == [f"{side} subckt ports {swapped} are not the block's {ports}"], result.summary()
