"""One error type for every user-facing failure: the CLI prints its message on one line and exits non-zero."""


class SlopePairError(Exception):
    """A clear, one-line failure (bad input, missing tool, failed flow step)."""

    exit_code = 2


class NoKit(SlopePairError):
    """The process kit is not installed where PDK_ROOT points. Message starts with `nokit`."""

    exit_code = 3


class MissingTool(SlopePairError):
    """A tool the flow needs is not on PATH."""

    exit_code = 4
