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
