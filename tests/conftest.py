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


def pytest_collection_modifyitems(session, config, items):
    # The quick tests first: a broken checker or parser fails within seconds, before the benches start.
    items.sort(key=lambda item: item.get_closest_marker("slow") is not None)


@pytest.fixture(scope="session")
def comparator_views():
    """The comparator's layout, checks and extraction, each built once a session (build/runs/test/comparator/)."""
    from slope_pair.flow import BlockViews

    return BlockViews("comparator", "test/comparator")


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
