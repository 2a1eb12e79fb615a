"""Shared fixtures: the kit check, and each expensive view built once a session and reused by every test."""
import pytest

from slope_pair.errors import NoKit
from slope_pair.kit import require_kit


def pytest_sessionstart(session):
    # A run without the kit must say `nokit` and fail, never pass by doing nothing.
    try:
        require_kit()
    except NoKit as exc:
        pytest.exit(str(exc), returncode=3)


# Slow modules, cheapest first: the model library check and the comparator's window at tt about a minute each on 2
# cores, the SAR logic's RTL against the model under a minute, its flow, checks, gate level and leakage about 5, the
# analog sign-off flows about 2 minutes, the LVS damages on their netlists (netgen only) under a minute, CACE's tt
# parameters about 3, the DAC's suite about 5, the comparator's benches about 40; the converter last, as it takes the
# comparator's and the DAC's results of the test run (about 9).
SLOW_ORDER = ("test_signoff_parsers", "test_bench_library", "test_dac_area", "test_sar_logic_rtl",
              "test_sar_logic_constraints", "test_signoff_sar_logic", "test_sar_logic_gate_level",
              "test_sar_logic_leakage", "test_signoff_dac", "test_comparator_window",
              "test_signoff_comparator", "test_signoff_lvs_damage", "test_cace_comparator", "test_dac",
              "test_comparator_benches", "test_comparator_schematic_fault", "test_sar")


def pytest_collection_modifyitems(session, config, items):
    # The quick tests first, so a broken checker or parser fails within seconds; then the slow ones, cheapest first.
    def order(item):
        if item.get_closest_marker("slow") is None:
            return (0, 0)
        module = item.module.__name__.rsplit(".", 1)[-1]
        return (1, SLOW_ORDER.index(module) if module in SLOW_ORDER else len(SLOW_ORDER))

    items.sort(key=order)


@pytest.fixture(scope="session")
def comparator_views():
    """The comparator's layout, checks and extraction, each built once a test run (build/runs/test/comparator/)."""
    from slope_pair.flow import BlockViews

    return BlockViews("comparator", "test/comparator")


@pytest.fixture(scope="session")
def dac_views():
    """The DAC and sample-and-hold cell's (dac_sh) layout, checks and extraction, each built once a test run
    (build/runs/test/dac/): the sign-off tests and the DAC's benches on the extracted view share them."""
    from slope_pair.flow import BlockViews

    return BlockViews("dac", "test/dac")


@pytest.fixture(scope="session")
def planted_views():
    """planted_views(block, patch) -> the views (slope_pair.flow.BlockViews) of a copy of blocks/ with the deliberate
    test bug tests/patches/<patch>.patch planted, each built once a test run: the copy in
    build/runs/test/<block>/planted/<patch's name>/tree/blocks/, its layout, checks and extraction beside it. The
    product code builds and checks the copy as it does the repository's blocks/."""
    import functools

    from planting import planted_tree
    from slope_pair.flow import BlockViews
    from slope_pair.runs import run_dir

    @functools.cache
    def views(block_name, patch):
        root = f"test/{block_name}/planted/{patch.rsplit('/', 1)[-1]}"
        tree = planted_tree(patch, run_dir(f"{root}/tree"), parts=("blocks",))
        return BlockViews(block_name, root, blocks=tree / "blocks")

    return views


@pytest.fixture(scope="session")
def sar_logic_flow():
    """The SAR logic through the standard-cell flow (ORFS, slope_pair.digital.orfs), built once a session
    (build/runs/test/sar_logic/flow/): about 2 to 4 minutes on 2 cores."""
    from slope_pair.digital.orfs import run_flow
    from slope_pair.runs import run_dir

    return run_flow(run_dir("test/sar_logic/flow"))


@pytest.fixture(scope="session")
def dac_results(dac_views):
    """dac_results(view) -> the DAC's suite (measure_dac) on that view at the CI corners (the CI form), run once a
    session and recorded; its nominal every-code runs also feed the converter's model of the same chip."""
    import functools

    from slope_pair.benches import dac as D
    from slope_pair.spec import Spec

    spec = Spec()

    @functools.cache
    def run(view):
        dut = dac_views.schematic_netlist(False) if view == "schematic" else dac_views.pex("c")
        res = D.measure_dac(view, dut, "ci", D.DAC_SAMPLES["ci"], spec, record=True, folder="test/dac_benches")
        print("\n" + D.format_results(res, spec))
        return res

    return run


@pytest.fixture(scope="session")
def comparator_results(comparator_views):
    """comparator_results(view) -> the comparator's bench results on that view at the CI corners, run once a session
    and recorded in build/results (the unmet list reads them)."""
    import functools

    from slope_pair.benches import comparator as C
    from slope_pair.spec import Spec

    spec = Spec()

    @functools.cache
    def run(view):
        dut = comparator_views.schematic_netlist(False) if view == "schematic" else comparator_views.pex("c")
        res = C.measure_comparator(view, dut, "ci", record=True, spec=spec)
        print("\n" + C.format_results(res, spec))
        return res

    return run
