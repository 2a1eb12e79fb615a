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


@pytest.fixture(scope="session")
def comparator_views():
    """The comparator's layout, checks and extraction, each built once a session (build/runs/test/comparator/)."""
    from slope_pair.flow import BlockViews

    return BlockViews("comparator", "test/comparator")
