"""The routed SAR logic (the flow's netlist, simulated with the kit's cell models, functional with unit delays)
against the behavioural model on the RTL's 10^4 cases; a mutant planted at the routed netlist's ports (the patch
sar_logic/ports_flipped_msb_select in a copy of the ports' wrapper) must fail."""
import functools

import pytest

from planting import planted_tree
from slope_pair.digital import rtlsim as R
from slope_pair.spec import Spec, record

pytestmark = pytest.mark.slow


@functools.cache
def _cases():
    return R.build_cases()


def test_routed_netlist_agrees_with_the_model_on_ten_thousand_cases(sar_logic_flow):
    design, defines = R.gate_level(sar_logic_flow.netlist)
    result = R.run_agreement(_cases(), design=design, defines=defines, run_name="test_gate_level",
                             source="routed netlist")
    print("\n" + result.summary())
    assert result.conversions >= 10_000
    record("sar_logic", "extracted", "tt", "sar_logic.model_disagreements", float(len(result.disagreements)),
           {"conversions": result.conversions, "chips": result.chips, "violations": result.violations,
            "hangs": result.hangs, "source": "the flow's routed netlist with the kit's cell models (Icarus, "
                                              "functional, unit delay)"})
    assert result.agrees, result.summary()
    assert Spec().check("sar_logic.model_disagreements", len(result.disagreements)).passed


def test_a_mutant_at_the_routed_netlists_ports_fails(sar_logic_flow, tmp_path):
    wrapper = "blocks/sar_logic/tb/under_test.v"
    planted = planted_tree("sar_logic/ports_flipped_msb_select", tmp_path, parts=(wrapper,)) / wrapper
    design, defines = R.gate_level(sar_logic_flow.netlist, under_test=planted)
    cases = R.build_cases(chips=3, per_chip=40, hang_chips=0)
    result = R.run_agreement(cases, design=design, defines=defines, run_name="test_gate_level_mutant",
                             source="routed netlist with sar_logic/ports_flipped_msb_select")
    assert not result.agrees
