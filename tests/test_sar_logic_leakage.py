"""The SAR logic's idle supply current (slope_pair.digital.leakage): the one Verilog reader and SPICE writer
(slope_pair.digital.netlist) on a hand-written netlist, the Liberty reader and logic evaluation (quick); the SPICE figure
at ff_hot and ss_cold with its second method on the flow's routed netlist and DEF (the session fixture
`sar_logic_flow`), and planted faults that must fail it (slow): the patch sar_logic/leakage_flop_at_twice_vdd runs in
a planted copy of slope_pair (tests/planting.py). The two corners and the planted run go through the one corner runner
together (build/runs/test/sar_logic_leakage/).
"""
import pytest

from planting import planted_module, planted_package

from slope_pair.corners import run_all
from slope_pair.digital import leakage as L
from slope_pair.digital import netlist as N
from slope_pair.digital.constraints import liberty_path
from slope_pair.errors import SlopePairError
from slope_pair.kit import require_kit
from slope_pair.runs import run_dir

HD = "sky130_fd_sc_hd__"

TINY = f"""
// a hand-written netlist: an inverter, a nand with a constant, a flop with reset, a tie cell, fill and tap
module sar_logic(a, rst_n, clk, y, q, bus);
  input a; input rst_n; input clk;
  output y; output q; output [1:0] bus;
  wire n1, hi, lo, \\esc.net ;
  {HD}inv_1 u_inv (.A(a), .Y(n1));
  {HD}nand2_1 u_nand (.A(n1), .B(1'b1), .Y(\\esc.net ));
  {HD}dfrtp_1 u_ff (.CLK(clk), .D(\\esc.net ), .RESET_B(rst_n), .Q(q));
  {HD}conb_1 u_tie (.HI(hi), .LO(lo));
  {HD}fill_2 u_fill ();
  {HD}tapvpwrvgnd_1 u_tap ();
  {HD}decap_3 u_decap ();
  assign y = n1;
  assign bus = {{lo, hi}};
endmodule
"""


@pytest.fixture(scope="module")
def kit():
    return require_kit()


@pytest.fixture(scope="module")
def tiny():
    return N.parse_verilog(TINY)


# ------------------------------------------------------------------------------------------------ quick: parsing
def test_parse_tiny_ports_instances_aliases(tiny):
    assert tiny.ports == {"a": "input", "rst_n": "input", "clk": "input", "y": "output", "q": "output",
                          "bus[1]": "output", "bus[0]": "output"}
    by = {i.name: i for i in tiny.instances}
    assert len(by) == 7
    # `assign y = n1` joins the two: the port's name stands for both
    assert by["u_inv"].pins["Y"] == ("net", "y")
    assert by["u_nand"].pins == {"A": ("net", "y"), "B": ("const", 1), "Y": ("net", "esc.net")}
    # {lo, hi} onto bus[1:0]: lo is bus[1], hi is bus[0]
    assert by["u_tie"].pins == {"HI": ("net", "bus[0]"), "LO": ("net", "bus[1]")}
    assert by["u_fill"].pins == {}


def test_converter_pin_order_power_and_constants(kit, tiny):
    cells = N.kit_cells(kit)
    nodes = N.node_names(tiny, "vdd", "0")
    spice = N.instance_lines(tiny.instances, cells, nodes, "vdd", "0")
    lines, skipped = spice.lines, spice.skipped
    by = {line.split()[0]: line.split()[1:] for line in lines}
    # fill and tap cells have no devices: no X line; the decap has devices and stays
    assert skipped == 2 and "Xu_fill" not in by and "Xu_tap" not in by and "Xu_decap" in by
    assert cells[f"{HD}dfrtp_1"].pins == ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert by["Xu_ff"] == ["n_clk", "n_esc_net", "n_rst_n", "0", "0", "vdd", "vdd", "n_q", f"{HD}dfrtp_1"]
    assert cells[f"{HD}nand2_1"].pins == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert by["Xu_nand"] == ["n_y", "vdd", "0", "0", "vdd", "vdd", "n_esc_net", f"{HD}nand2_1"]
    assert cells[f"{HD}conb_1"].pins == ("VGND", "VNB", "VPB", "VPWR", "HI", "LO")
    assert by["Xu_tie"] == ["0", "0", "vdd", "vdd", "n_bus_0_", "n_bus_1_", f"{HD}conb_1"]
    assert by["Xu_decap"] == ["0", "0", "vdd", "vdd", f"{HD}decap_3"]


def test_model_includes_add_the_cells_special_models(kit):
    files = L.model_includes(kit, "ff", {"sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__res_generic_po"})
    names = [f.name for f in files]
    assert "sky130_fd_pr__special_nfet_01v8__ff.pm3.spice" in names
    assert "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice" in names
    assert "models_resistors.spice" in names and all(f.is_file() for f in files)


def test_liberty_reader_and_idle_logic(kit, tiny):
    lib = L.read_liberty(liberty_path(kit, "ff_100C_1v95"))
    assert lib.power_unit == 1e-9 and lib.voltage == 1.95
    ff = lib.cells[f"{HD}dfrtp_1"]
    assert ff.clear == "!RESET_B" and ff.directions["Q"] == "output" and ff.functions["Q"] == "IQ"
    assert len(ff.when) == 12 and ff.leakage > 0
    assert L.evaluate("!RESET_B&!CLK&D&Q", {"RESET_B": 0, "CLK": 0, "D": 1, "Q": 1})
    state = L.logic_state(tiny, lib, {"a": 0, "rst_n": 1, "clk": 0})
    assert state[("net", "y")] == 1 and state[("net", "esc.net")] == 0 and state[("net", "q")] == 0
    assert state[("net", "bus[0]")] == 1 and state[("net", "bus[1]")] == 0


@pytest.mark.parametrize("text, words", [
    ("module sar_logic(a); input a; foo u1 (a); endmodule", "positional"),
    ("module sar_logic(a); input a; foo u1 (.A(b)); endmodule", "undeclared"),
    ("module other(a); input a; endmodule", "no module sar_logic"),
    ("module sar_logic(a); input a; wire [1:0] w; foo u1 (.A(w)); endmodule", "2 bits"),
])
def test_bad_netlists_raise_one_line(text, words):
    with pytest.raises(SlopePairError) as info:
        N.parse_verilog(text)
    assert words in str(info.value) and "\n" not in str(info.value)


def test_a_liberty_number_it_cannot_read_fails_with_one_line(tmp_path):
    head = ('library ("sky130_fd_sc_hd__tt_025C_1v80") {\n  leakage_power_unit : "1nW";\n  nom_voltage : 1.8;\n'
            '  nom_temperature : 25.0;\n')
    cell = '\n  cell ("sky130_fd_sc_hd__inv_1") {\n    cell_leakage_power : %s;\n    pin ("A") { direction : input; }\n  }\n}\n'
    good, bad = tmp_path / "good.lib", tmp_path / "bad.lib"
    good.write_text(head + cell % "0.0019")
    bad.write_text(head + cell % "0.00.19")
    assert L.read_liberty(good).cells[f"{HD}inv_1"].leakage == 0.0019
    with pytest.raises(SlopePairError) as info:
        L.read_liberty(bad)
    assert "cell sky130_fd_sc_hd__inv_1: a number it cannot read" in str(info.value) and "\n" not in str(info.value)


def test_open_cell_input_is_refused(kit):
    netlist = N.parse_verilog(f"module sar_logic(a, y); input a; output y; {HD}nand2_1 u (.A(a), .Y(y)); endmodule")
    with pytest.raises(SlopePairError, match="input B is not connected"):
        L.check_inputs_driven(netlist, L.read_liberty(liberty_path(kit, "ff_100C_1v95")))


# ------------------------------------------------------------------------------------------------ slow: SPICE
# The planted run: the ff_hot corner through a copy of slope_pair with this patch (one flop at twice VDD).
PLANTED = "sar_logic/leakage_flop_at_twice_vdd"


@pytest.fixture(scope="module")
def leakage(sar_logic_flow, tmp_path_factory):
    """{corner: CornerResult} of the routed macro at both corners, and under PLANTED the ff_hot run of the planted
    copy: the three through the one corner runner in parallel (one ngspice thread each)."""
    flow = sar_logic_flow
    planted = planted_module(planted_package(PLANTED, tmp_path_factory.mktemp("planted_leakage")), "digital.leakage")
    jobs = [(c, L) for c in L.CORNERS] + [("ff_hot", planted)]

    def one(job):
        corner, module = job
        is_planted = module is planted
        folder = run_dir(f"test/sar_logic_leakage/{corner}_{'planted' if is_planted else 'reported'}")
        # the reported runs record the row (the unmet list reads it); the planted one never does
        return module.measure(flow.netlist, corner, folder, record=not is_planted, def_path=flow.def_)

    results = run_all(jobs, one)
    return {**dict(zip(L.CORNERS, results)), PLANTED: results[-1]}


@pytest.mark.slow
@pytest.mark.parametrize("corner", L.CORNERS)
def test_idle_current_and_its_second_method(leakage, corner):
    result = leakage[corner]
    print("\n" + L.format_results([result]))
    assert result.ok, [c.detail for c in result.checks if not c.ok]
    assert result.current > 0 and result.cells > 300
    # the gmin check is the cell classes' (the macro runs once, at the low gmin): every class took part
    gmin = next(c for c in result.checks if c.name.startswith("gmin check"))
    assert gmin.ok and gmin.detail.startswith(f"{result.classes} classes move"), gmin.detail
    # the hd Liberty's leakage is far above the models' at the hot end (flow notes: 20-80x at ff_100C); at ss_cold it
    # is about half the models' (measured 0.5x), so only the hot end is held to it
    if corner == "ff_hot":
        assert result.liberty_default > 10 * result.current


@pytest.mark.slow
def test_hot_leaks_more_than_cold(leakage):
    assert leakage["ff_hot"].current > 10 * leakage["ss_cold"].current


@pytest.mark.slow
@pytest.mark.parametrize("corner", L.CORNERS)
def test_planted_doubled_count_exceeds_the_tolerance(leakage, corner):
    # every cell counted twice on one side (a doubled deck is 50k equations: it does not converge in minutes, so the
    # doubling is planted in the figures the check compares); the measured pair itself agrees
    result = leakage[corner]
    assert L.close("second method", result.current, result.rebuilt, rel=L.AGREE_REL).ok
    assert not L.close("second method", 2 * result.current, result.rebuilt, rel=L.AGREE_REL).ok
    assert not L.close("second method", result.current, 2 * result.rebuilt, rel=L.AGREE_REL).ok


@pytest.mark.slow
def test_planted_double_supply_on_one_flop_disagrees(leakage):
    check = next(c for c in leakage[PLANTED].checks if c.name.startswith("second method"))
    assert not check.ok
