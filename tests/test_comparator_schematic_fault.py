"""A planted schematic fault: the input pair mis-sized in an edited copy of the xschem schematics (gate area / 16, so
mismatch sigma x 4) must fail both offset rows of the spec check. (The layout's mis-sized input pair is LVS's to
catch: tests/test_signoff_comparator.py.)"""
import numpy as np
import pytest

from slope_pair.benches import comparator as C
from slope_pair.runs import run_dir
from slope_pair.schematic_faults import netlist_schematic_fault
from slope_pair.spec import Spec

pytestmark = pytest.mark.slow

SPEC = Spec()
DRAWS = 8


def test_missized_input_pair_fails_both_offset_rows(comparator_results):
    """The same first draws as the real run's first tt job (same seed, same devices) must give each half's offset
    sigma past the limit, and at least twice the real one at every measurement."""
    results = comparator_results("schematic")
    corner = SPEC.corners["tt"]
    dut = netlist_schematic_fault("comparator", "missize_input_pair", run_dir("schematic/fault_missize_input_pair"))
    seed = C.job_seed(SPEC.seed, "tt", 0)
    bad = C.offset_bench("schematic", dut, corner, DRAWS, SPEC, ramp_samples=0, condition="missized", seed=seed,
                         settings=C.FAULT_OFFSET)
    good = results.offset["tt"].jobs[0]
    assert good.seed == seed
    figures = bad.figures(SPEC.lsb(corner.vdd))
    for row, ms in (("cmp.offset_sigma_n", (0, 2)), ("cmp.offset_sigma_p", (1, 3))):
        verdict = SPEC.check(row, figures[row])
        print(f"  missized: {verdict.text}")
        assert not verdict.passed, f"a mis-sized input pair passed {row}"
        for m in ms:
            real = np.array([r[f"vb{m}"] for r in good.samples[:DRAWS]])
            assert bad.sigma(m) > 2 * np.std(real, ddof=1), f"{row} m={m}: shrinking the pair did not raise sigma"
