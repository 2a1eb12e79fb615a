"""The reduced model library the plain ngspice benches load (slope_pair.benches.bench.kit_library) gives exactly the
kit's combined library's numbers: a Monte Carlo operating point (the mismatch draws) and a clocked transient of the
comparator pair, run both ways, must print identical values."""
import re

import pytest

from slope_pair import ngspice
from slope_pair.benches.bench import kit_library, use_kit_library
from slope_pair.benches.comparator import schematic_netlist
from slope_pair.errors import SlopePairError
from slope_pair.kit import require_kit

pytestmark = pytest.mark.slow

PORTS = "tn0 tn1 tn2 tn3 tn4 tn5 tp0 tp1 tp2 tp3 tp4 tp5"


def _deck(lib: str, section: str, dut, body: str) -> str:
    return f"""* model library check
.lib {lib} {section}
.include {dut}
.option reltol=3e-5
VDD vdd 0 1.62
Vsel sel 0 0
Vinp inp 0 0.4055
Vinn inn 0 0.4045
Vclk clk 0 pulse(0 1.62 200n 100p 100p 500n 1u)
Vt5 t5 0 1.62
X1 vdd 0 inp inn clk sel outp outn done 0 0 0 0 0 t5 0 0 0 0 0 t5 comparator_pair
.control
{body}
.endc
.end
"""


MC = """setseed 7
let k = 0
while k < 3
  mc_source
  op
  print v(x1.xp.ptail) v(x1.xn.ntail)
  let k = k + 1
end"""
TRAN = """tran 1n 1.5u 0 25n
meas tran td trig v(clk) val=0.81 rise=1 targ v(done) val=0.81 rise=1
meas tran q integ i(vdd) from=0 to=1.5u"""


def _values(log: str):
    return re.findall(r"^\s*(?:v\(\S+\)|td|q)\s*=\s*(\S+)", log, flags=re.M)


@pytest.mark.parametrize("section, body", [("ss_mm", MC), ("ff", TRAN)], ids=["monte_carlo_op", "transient"])
def test_reduced_library_gives_the_kits_numbers(tmp_path, section, body):
    kit = require_kit()
    full = kit.pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    dut = schematic_netlist("test/bench_library/dut")
    logs = {}
    for name, lib in (("full", full), ("reduced", kit_library(kit))):
        logs[name] = ngspice.run(_deck(str(lib), section, dut, body), tmp_path / name, name=name)
    full_values, reduced_values = _values(logs["full"]), _values(logs["reduced"])
    assert len(full_values) == (6 if body is MC else 2)
    assert reduced_values == full_values


def test_bench_decks_must_load_the_kits_library():
    kit = require_kit()
    with pytest.raises(SlopePairError, match="combined library"):
        use_kit_library(".lib /elsewhere/models.lib tt\n", kit)
    deck = use_kit_library(f".lib {kit.pdk}/libs.tech/combined/sky130.lib.spice tt\n", kit)
    assert str(kit_library(kit)) in deck and "combined/sky130.lib.spice" not in deck
    text = kit_library(kit).read_text()
    assert ".lib tt_mm" in text and "models_fet.spice" in text and "models_bjt" not in text
