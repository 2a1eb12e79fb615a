"""A planted schematic fault: the input pair mis-sized in the schematic must fail the offset rows of the spec check.
(The layout's mis-sized input pair is LVS's to catch: tests/test_signoff_comparator.py.)"""
import numpy as np

from slope_pair.benches import comparator as C
from slope_pair.runs import run_dir
from slope_pair.spec import Spec

SPEC = Spec()


def test_missized_input_pair_fails_the_offset_row(comparator_views, comparator_results):
    """The input units' W and L / 4 (area / 16): the same first draws as the real run's first tt job must give an
    offset sigma past the limit, and well above the real one."""
    dut = comparator_views.schematic_netlist(False)
    results = comparator_results("schematic")
    corner = SPEC.corners["tt"]
    folder = run_dir("schematic/offset/tt_missized_dut")
    shrunk, changed = C.shrink_input_pair(dut, folder / "comparator_pair_missized.spice")
    assert changed >= 4  # both halves' input units
    draws = 8
    seed = C.job_seed(SPEC.seed, "tt", 0)
    bad = C.offset_bench("schematic", shrunk, corner, draws, SPEC, ramp_samples=0, condition="missized", seed=seed)
    good = results.offset["tt"]
    first = np.array([r["k"] for r in good.jobs[0].samples]) < draws  # the same draws of the real run's first job
    failed = []
    for row, ms in (("cmp.offset_sigma_n", (0, 2)), ("cmp.offset_sigma_p", (1, 3))):
        verdict = SPEC.check(row, bad.figures(SPEC.lsb(corner.vdd))[row])
        print(f"  missized: {verdict.text}")
        if not verdict.passed:
            failed.append(row)
        for m in ms:
            real = np.array([r[f"vb{m}"] for r in good.jobs[0].samples])[first]
            assert bad.sigma(m) > 2 * np.std(real, ddof=1), f"{row} m={m}: shrinking the pair did not raise sigma"
    assert failed, "a mis-sized input pair passed both offset rows"
