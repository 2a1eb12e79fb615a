"""Planted schematic faults, each a patch (tests/patches/comparator/schematic_*.patch) planted into a copy of blocks/
and netlisted from there (tests/planted_schematics.py), must fail the row they are planted for: the input pair
mis-sized (gate area / 16, so mismatch sigma x 4) both offset rows; the trim's largest bit stuck the residual row
cmp.offset_sigma_diff, while the binding offset rows pass. (The layout's mis-sized input pair is LVS's to catch:
tests/test_signoff_comparator.py.)"""
import numpy as np
import pytest

from planted_schematics import netlist_planted
from slope_pair.benches import comparator as C
from slope_pair.benches import comparator_checks as K
from slope_pair.runs import run_dir
from slope_pair.spec import Spec

pytestmark = pytest.mark.slow

SPEC = Spec()
DRAWS = 8
STUCK_DRAWS = 4  # a job a seed of the real tt run (two jobs, one a CI core): its first 4 draws each
# The mis-sized input pair has sigma x 4 (about 7 mV): its searches need a wider span, the same final interval.
WIDE_OFFSET = {**C.OFFSET, "bisect_span": 51.2e-3, "bisect_steps": 11}


def test_missized_input_pair_fails_both_offset_rows(comparator_results):
    """The same first draws as the real run's first tt job (same seed, same devices) must give each half's offset
    sigma past the limit, and at least twice the real one at every measurement. The untrimmed rows only: no
    calibration (a trim cannot reach offsets of sigma x 4 anyway)."""
    results = comparator_results("schematic")
    corner = SPEC.corners["tt"]
    dut = netlist_planted("comparator/schematic_missize_input_pair", "comparator",
                          run_dir("schematic/fault_missize_input_pair"))
    seed = C.job_seed(SPEC.seed, "tt", 0)
    bad = C.offset_bench("schematic", dut, corner, DRAWS, SPEC, ramp_samples=0, condition="missized", seed=seed,
                         settings=WIDE_OFFSET, calibrate=False)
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


def test_trim_stuck_fails_the_residual_row_and_passes_the_binding_rows(comparator_results):
    """Bit 5 stuck at 1 (the untrimmed value) in both halves: the first draws of each real tt job (same seeds) give
    the good cell's untrimmed offsets, so both binding rows pass; but a half whose untrimmed offset is negative cannot
    be trimmed up any more, its residual search fails (or its residual stays negative), and the residual row fails.
    The halves with a positive offset still calibrate as in the good cell."""
    results = comparator_results("schematic")
    corner = SPEC.corners["tt"]
    lsb = SPEC.lsb(corner.vdd)
    good = results.offset["tt"]
    dut = netlist_planted("comparator/schematic_trim_stuck", "comparator", run_dir("schematic/fault_trim_stuck"))
    bad = C.offset_bench("schematic", dut, corner, STUCK_DRAWS, SPEC, ramp_samples=0, condition="trim_stuck",
                         seeds=[job.seed for job in good.jobs])
    figures = bad.figures(lsb)
    for row in ("cmp.offset_sigma_n", "cmp.offset_sigma_p", "cmp.offset_sigma_diff"):
        print(f"  trim_stuck: {SPEC.check(row, figures[row]).text}")
    for row in ("cmp.offset_sigma_n", "cmp.offset_sigma_p"):
        assert SPEC.check(row, figures[row]).passed, f"a stuck trim bit failed the binding row {row}"
    assert not SPEC.check("cmp.offset_sigma_diff", figures["cmp.offset_sigma_diff"]).passed, \
        "a stuck trim bit passed cmp.offset_sigma_diff"

    # code 32 is the good cell's: the same untrimmed offsets, draw by draw, within the search's final interval
    interval = 2 * C.OFFSET["bisect_span"] / 2 ** C.OFFSET["bisect_steps"]
    good_rows = [r for job in good.jobs for r in job.samples[:STUCK_DRAWS]]
    bad_rows = [r for job in bad.jobs for r in job.samples]
    for m in range(4):
        assert np.allclose([r[f"vb{m}"] for r in bad_rows], [r[f"vb{m}"] for r in good_rows], rtol=0, atol=interval)

    # why it fails: every half drawn below the residual search's reach keeps its offset; the sign check says so
    reach = C.CALIBRATION["cal_centre"] - C.CALIBRATION["cal_span"]
    stuck = [(h, i) for i, r in enumerate(bad_rows) for h, m in (("n", 0), ("p", 1)) if r[f"vb{m}"] < reach]
    assert stuck, "no draw with a negative enough offset: the fault is not shown"
    for h, i in stuck:
        r = bad_rows[i]
        assert r[f"okres_{h}"] < 0.5 or r[f"vres_{h}"] < K.RESIDUAL_FLOOR, f"{h} draw {i} was trimmed up"
        assert int(r[f"code_{h}"]) == 0, f"{h} draw {i}: every trial should have said outp"
    # with the good cell's trim ranges too: a stuck bit 5 is no draw beyond the trim's reach (code 0 moved nothing)
    ranges = {h: half.ranges()[0] for h, half in results.trim["tt"].halves.items()}
    for known in (None, ranges):
        sign = [a for a in K.calibration_checks("tt", bad, 63, known) if a.name.endswith("residual sign")]
        assert len(sign) == 1 and not sign[0].ok
    print(f"  trim_stuck: {len(stuck)} of {2 * len(bad_rows)} halves could not be trimmed; {sign[0].detail}")
    for h, m in (("n", 0), ("p", 1)):  # a half drawn positive still calibrates
        for i, r in enumerate(bad_rows):
            if r[f"vb{m}"] > 0.5e-3:
                assert r[f"okres_{h}"] > 0.5 and 0 < r[f"vres_{h}"] < C.CALIBRATION["cal_centre"] + \
                    C.CALIBRATION["cal_span"], f"{h} draw {i}"
