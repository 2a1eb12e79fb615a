"""Sign-off of the SAR logic macro (blocks/sar_logic): the flow's GDS is DRC-clean on both decks and matches its routed
netlist (transistors of every cell, pins), timing is met at the CI corners with a second method agreeing, and each
planted fault (tests/macro_faults.py: a copy of the GDS, edited) fails its gate for its cause.

The flow runs once a session (conftest `sar_logic_flow`, build/runs/test/sar_logic/); each check on the clean macro
(slope_pair.digital.macro_signoff.MacroSignoff) and on every planted copy (macro_faults.PlantedMacro) runs once. On 2 cores: the flow 2 to 4 minutes, STA 2 s,
KLayout DRC 15 s, Magic DRC 10 s, LVS 7 s a layout. The quick tests at the top (no tool) check the netlist
converter the LVS reference comes from.
"""
import re
from pathlib import Path

import pytest

import macro_faults
from slope_pair.digital import macro_signoff as M
from slope_pair.digital import netlist as N
from slope_pair.digital import orfs
from slope_pair.digital import sta as S
from slope_pair.errors import MissingTool, SlopePairError
from slope_pair.digital import constraints as C
from slope_pair.digital.constraints import TOP, flow_corners
from slope_pair.spec import Spec

SPEC = Spec()
ROWS = ("sar_logic.setup_slack", "sar_logic.hold_slack")


# ------------------------------------------------------------------------------------------------ quick: converter
NETLIST = r"""
module sar_logic (clk, code, busy);
 input clk;
 output [1:0] code;
 output busy;
 wire _01_;
 wire \acc[0] ;
 sky130_fd_sc_hd__dfrtp_1 \acc[0]$_DFFE_PN0P_  (.D(_01_),
    .Q(\acc[0] ),
    .RESET_B(busy),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _5_ (.A(\acc[0] ), .Y(code[1]));
 assign code[0] = _01_;
 sky130_fd_sc_hd__buf_1 _6_ (.A(code[1]), .X(_01_));
endmodule
"""


def test_routed_netlist_becomes_a_spice_subckt_with_kit_pin_order():
    netlist = N.parse_verilog(NETLIST)
    assert list(netlist.ports.items()) == [("clk", "input"), ("code[1]", "output"), ("code[0]", "output"),
                                           ("busy", "output")]
    text, ports = M.reference_spice(netlist, N.kit_cells())
    assert ports == ["VDD", "VSS", "clk", "code[1]", "code[0]", "busy"]
    lines = {l.split()[0]: l.split()[1:] for l in text.splitlines() if l.startswith("X")}
    # kit order: dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q; inv_1 A VGND VNB VPB VPWR Y; buf_1 A VGND VNB VPB VPWR X
    assert lines["Xacc_0___DFFE_PN0P_"] == ["clk", "code[0]", "busy", "VSS", "VSS", "VDD", "VDD", "n_acc_0_",
                                           "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["X_5_"] == ["n_acc_0_", "VSS", "VSS", "VDD", "VDD", "code[1]", "sky130_fd_sc_hd__inv_1"]
    # `assign code[0] = _01_`: the internal net takes the port's name
    assert lines["X_6_"] == ["code[1]", "VSS", "VSS", "VDD", "VDD", "code[0]", "sky130_fd_sc_hd__buf_1"]
    # the reference carries the used cells' SPICE itself
    assert all(f".subckt sky130_fd_sc_hd__{c} " in text for c in ("dfrtp_1", "inv_1", "buf_1"))


def test_converter_refuses_an_unknown_cell_a_constant_and_joined_ports():
    with pytest.raises(Exception, match="not in the kit"):
        M.reference_spice(N.parse_verilog(NETLIST.replace("inv_1", "inv_99")), N.kit_cells())
    with pytest.raises(Exception, match="constant"):
        M.reference_spice(N.parse_verilog(NETLIST.replace(".A(\\acc[0] )", ".A(1'b0)")), N.kit_cells())
    with pytest.raises(Exception, match="joins port"):
        M.reference_spice(N.parse_verilog(NETLIST.replace("assign code[0] = _01_;", "assign code[0] = busy;")),
                          N.kit_cells())


def test_macro_pins_are_in_the_symbols_order_whatever_the_routed_netlists():
    """The macro's pin order (both LVS netlists' .subckt lines) is its symbol's, not the order the flow writes."""
    rtl = [p for p in C.rtl_ports()]
    bits = [p.name if p.width == 1 else f"{p.name}[{i}]" for p in rtl for i in range(p.width - 1, -1, -1)]
    decls = " ".join(f"{p.direction} {f'[{p.width - 1}:0] ' if p.width > 1 else ''}{p.name};" for p in rtl)
    routed = N.parse_verilog(f"module sar_logic ({', '.join(sorted(p.name for p in rtl))}); {decls} endmodule")
    assert list(routed.ports) != bits  # the flow's order (sorted here) is not the symbol's
    ports = M.macro_ports(routed)
    symbol = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)",
                        (C.RTL.parent.parent / "xschem" / "sar_logic.sym").read_text(), re.M)
    assert [re.sub(r"\[(\d+)\]$", r"\1", p) for p in ports] == symbol
    text, written = M.reference_spice(routed, N.kit_cells(), ports=ports)
    assert written == ports and f".subckt sar_logic {' '.join(ports)}" in text
    with pytest.raises(SlopePairError, match="not the RTL's"):
        M.macro_ports(N.parse_verilog("module sar_logic (clk); input clk; endmodule"))


def test_flow_failure_names_its_step():
    make = ("make[1]: *** [/opt/orfs/flow/Makefile:512: do-4_1_cts] Error 1\n"
            "make: *** [/opt/orfs/flow/Makefile:512: /x/results/sky130hd/sar_logic/base/4_1_cts.odb] Error 2\n")
    assert orfs.failed_step(make) == "4_1_cts"
    assert orfs.failed_step("make: *** [Makefile:9: /x/results/sky130hd/sar_logic/base/5_2_route.odb] Error 2") \
        == "5_2_route"
    assert orfs.failed_step("all good") is None


def test_flow_without_orfs_or_its_tools_is_a_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(MissingTool, match="OpenROAD-flow-scripts"):
        orfs.run_flow(tmp_path / "run")
    real = orfs.DEFAULT_FLOW_HOME
    if (Path(real) / "Makefile").is_file():  # ORFS present, but no tool on PATH
        monkeypatch.setenv("FLOW_HOME", real)
        monkeypatch.setenv("PATH", str(tmp_path))
        with pytest.raises(MissingTool, match="make"):
            orfs.run_flow(tmp_path / "run")


# ------------------------------------------------------------------------------------------------ the macro
@pytest.fixture(scope="module")
def macro(sar_logic_flow):
    return M.MacroSignoff(sar_logic_flow, sar_logic_flow.run_dir.parent / "signoff")


@pytest.fixture(scope="module")
def faults(sar_logic_flow):
    return macro_faults.PlantedMacro(sar_logic_flow, sar_logic_flow.run_dir.parent / "faults")


@pytest.fixture(scope="module")
def timing(sar_logic_flow):
    results = S.run_sta(sar_logic_flow, sar_logic_flow.run_dir.parent / "sta", record_rows=True)
    print("\n  SAR logic STA (routed, extracted RC x corner scale):")
    for result in results.values():
        print("  " + result.summary())
    return results


@pytest.mark.slow
def test_flow_builds_the_macro(sar_logic_flow):
    flow = sar_logic_flow
    for view in (flow.gds, flow.netlist, flow.def_, flow.odb, flow.spef):
        assert view.is_file() and view.stat().st_size > 0, view
    assert flow.cells > 300 and flow.die_area_um2 > 0
    steps = ", ".join(f"{k} {v:.0f}" for k, v in flow.step_runtimes_s.items() if v >= 5)
    print(f"\n  SAR logic macro: {flow.cells} cells (+ {sum(flow.physical_cells.values())} fill/tap/diode), die "
          f"{flow.die_um[0]:.2f} x {flow.die_um[1]:.2f} um = {flow.die_area_um2:.0f} um^2; flow {flow.runtime_s:.0f} s "
          f"(steps of 5 s or more: {steps})")


@pytest.mark.slow
def test_clean_macro_klayout_drc_is_zero(macro):
    result = macro.klayout_drc()
    assert result.count == 0, result.summary()


@pytest.mark.slow
def test_clean_macro_magic_drc_is_zero(macro):
    result = macro.magic_drc()
    assert result.count == 0, result.summary()


@pytest.mark.slow
def test_clean_macro_lvs_matches_with_pins(macro, sar_logic_flow):
    result = macro.lvs()
    assert result.match, result.summary()
    text = result.comp_out.read_text()
    lines = [l.strip() for l in text.splitlines()]
    assert [l for l in lines if l.startswith("Final result:")][-1] == "Final result: Circuits match uniquely."
    assert "Property errors were found" not in text and "Cell pin lists are equivalent." in text
    # the extracted netlist holds the cells' transistors: every cell type is a subckt of devices, compared device by
    # device, and the top instantiates every cell the flow placed (fill and tap cells hold none and are not written)
    subckts = extracted_subckts(result.comp_out.parent / f"{TOP}.lvs.spice")
    top = subckts.pop(TOP)
    assert subckts and all(any(m.startswith("sky130_fd_pr__") for m in models) for models in subckts.values())
    placed = sar_logic_flow.cells + sar_logic_flow.physical_cells.get("sky130_fd_sc_hd__diode_2", 0)
    assert len(top) == placed and set(top) <= set(subckts)


def extracted_subckts(spice) -> dict:
    """{subckt: [model of each X line]} of a SPICE file (continuation lines joined)."""
    lines = []
    for raw in spice.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, current = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            current = out.setdefault(words[1], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current is not None and words and words[0].startswith("X"):
            current.append(next(w for w in reversed(words) if "=" not in w))
    return out


@pytest.mark.slow
def test_sta_rows_met_at_the_ci_corners(timing):
    for row in ROWS:
        for corner in SPEC.rows[row].corners:
            result = timing[corner]
            value = result.setup_slack if row.endswith("setup_slack") else result.hold_slack
            verdict = SPEC.check(row, value)
            print(f"  {corner}: {verdict.text}")
            assert verdict.passed, verdict.text


@pytest.mark.slow
def test_sta_second_method_agrees(timing, sar_logic_flow):
    checks = S.check_timing(timing)
    for name, result in timing.items():
        checks += S.check_scaled_spef(sar_logic_flow.spef, result.spef, result.rc_scale)
    bad = [f"{a.name}: {a.detail}" for a in checks if not a.ok]
    assert not bad, bad
    assert set(timing) == set(flow_corners())
    assert all(result.drv_violations == 0 for result in timing.values()), \
        {n: r.drv_violations for n, r in timing.items()}


# ------------------------------------------------------------------------------------------------ planted faults
@pytest.mark.slow
def test_fault_missize_fails_lvs(faults):
    planted = faults.fault("missize")
    assert planted.detail["from"] != planted.detail["to"]
    result = faults.lvs("missize")
    assert not result.match
    text = result.comp_out.read_text()
    # one cell fewer of the strong drive and one more of the weak, or its devices' sizes
    assert "Netlists do not match" in text or "Property errors were found" in text, result.summary()


@pytest.mark.slow
def test_fault_short_fails_lvs_naming_both_nets(faults):
    nets = faults.fault("short").detail["nets"]
    result = faults.lvs("short")
    assert not result.match
    assert set(nets) <= set(result.bad_nets), (nets, result.summary())


@pytest.mark.slow
def test_fault_open_fails_lvs_naming_the_net(faults):
    net = faults.fault("open").detail["net"]
    result = faults.lvs("open")
    assert not result.match
    assert net in result.summary(), (net, result.summary())


@pytest.mark.slow
def test_fault_spacing_fails_klayout_drc_on_its_rule(faults):
    planted = faults.fault("spacing")
    result = faults.klayout_drc("spacing")
    assert result.by_rule.get(planted.detail["rule"], 0) >= 1, result.summary()


@pytest.mark.slow
def test_fault_spacing_fails_magic_drc(faults):
    rule = faults.fault("spacing").detail["magic_rule"]
    result = faults.magic_drc("spacing")
    assert any(rule in found for found in result.by_rule), (rule, result.summary())


# ------------------------------------------------------------------------------------------------ LVS-only damages
# netgen alone on damaged copies of the clean macro's two LVS netlists (no extraction again): about 3 s a compare.
@pytest.fixture(scope="module")
def lvs_netlists(macro, sar_logic_flow):
    """(extracted layout netlist, reference netlist, the macro's pins) of the clean macro's LVS."""
    result = macro.lvs()
    assert result.match, result.summary()
    folder = result.comp_out.parent
    return folder / f"{TOP}.lvs.spice", folder / f"{TOP}.reference.spice", \
        M.macro_ports(N.read_verilog(sar_logic_flow.netlist))


def _statements(lines: list) -> list:
    """[(first line index, last line index)] of every SPICE statement (continuation lines joined)."""
    out = []
    for i, line in enumerate(lines):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], i)
        else:
            out.append((i, i))
    return out


def damage_device_size(src: Path, dst: Path, param: str, factor: float) -> str:
    """Deliberate test bug: one transistor's W or L in a copy of the extracted layout netlist scaled by factor.

    The device is the nFET of the first cell holding exactly one nFET and one pFET (an inverter: no parallel device
    for netgen to add its W to). Returns `cell device param old -> new`."""
    lines = src.read_text().splitlines()
    cell, devices = None, []
    for first, last in _statements(lines):
        words = " ".join(l.lstrip("+") for l in lines[first:last + 1]).split()
        if words[:1] == [".subckt"]:
            cell, devices = words[1], []
        elif words[:1] == [".ends"] and cell:
            models = sorted(m for _, m, _ in devices)
            if models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]:
                index, _, words = next(d for d in devices if d[1] == "sky130_fd_pr__nfet_01v8")
                old = next(w for w in words if w.startswith(f"{param}="))
                new = f"{param}={float(old.split('=')[1]) * factor:.6g}"
                lines[index] = re.sub(rf"(?<=\s){re.escape(old)}(?=\s|$)", new, lines[index], count=1)
                assert new in lines[index].split(), "the device's parameter is on its first line"
                dst.write_text("\n".join(lines) + "\n")
                return f"{cell} {words[0]} {old} -> {new}"
            cell = None
        elif cell and words and words[0].startswith("X"):
            devices.append((first, next(w for w in reversed(words) if "=" not in w), words))
    raise AssertionError(f"{src.name}: no cell of one nFET and one pFET")


def swap_subckt_ports(src: Path, dst: Path, cell: str, a: str, b: str) -> None:
    """Deliberate test bug: two pins swapped in the .subckt line of a copy of a netlist (the cell's body as it was)."""
    lines = src.read_text().splitlines()
    for first, last in _statements(lines):
        if lines[first].split()[:2] == [".subckt", cell]:
            swap = {a: b, b: a}
            for i in range(first, last + 1):
                lines[i] = " ".join(swap.get(w, w) for w in lines[i].split())
            assert a in " ".join(lines[first:last + 1]).split() and b in " ".join(lines[first:last + 1]).split()
            dst.write_text("\n".join(lines) + "\n")
            return
    raise AssertionError(f"{src.name}: no .subckt {cell}")


@pytest.mark.slow
@pytest.mark.parametrize("param, factor, fails", [("w", 1.011, True), ("w", 1.009, False),
                                                  ("l", 0.989, True), ("l", 0.991, False)])
def test_one_device_size_just_past_netgens_one_percent_fails_and_just_inside_passes(lvs_netlists, tmp_path, param,
                                                                                    factor, fails):
    layout, reference, ports = lvs_netlists
    damaged = tmp_path / layout.name
    what = damage_device_size(layout, damaged, param, factor)
    result = M.compare_netlists(damaged, reference, ports, tmp_path / "netgen")
    print(f"\n  {what}: {result.summary()[:200]}")
    if fails:
        assert not result.match and any(r.startswith("property errors") for r in result.reasons), (what,
                                                                                                   result.summary())
    else:
        assert result.match, (what, result.summary())


@pytest.mark.slow
@pytest.mark.parametrize("side", ["layout", "reference"])
def test_two_pins_swapped_in_a_subckt_line_fail_by_the_port_order_check(lvs_netlists, tmp_path, side):
    layout, reference, ports = lvs_netlists
    a, b = ports[2], ports[3]  # the first two signal pins (clk, rst_n)
    damaged = tmp_path / (layout if side == "layout" else reference).name
    swap_subckt_ports(layout if side == "layout" else reference, damaged, TOP, a, b)
    pair = (damaged, reference) if side == "layout" else (layout, damaged)
    result = M.compare_netlists(*pair, ports, tmp_path / "netgen")
    # netgen pairs pins by name and passes; the port-order check alone names the side
    assert not result.match
    assert len(result.reasons) == 1 and result.reasons[0].startswith(f"{side} subckt ports "), result.reasons
