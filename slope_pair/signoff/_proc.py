"""Run one external tool with its output captured to a log file: the only place the sign-off code starts processes.

Every EDA tool here (Magic, netgen, KLayout, xschem) exits 0 on most failures, so callers judge success from the
log and the files written; this helper only guarantees the log exists and a missing tool is a clear error. No run is
bounded in seconds (the project bounds work by counts); stdin is closed, so a tool asking for input reads end-of-file.
"""
import os
import subprocess
from pathlib import Path

from ..errors import MissingTool
from ..kit import require_tool

# The EDA Python that holds the klayout module (the project venv does not).
DEFAULT_PYTHON_EXE = "/opt/eda/bin/python3"


def run_logged(cmd: list, cwd: Path, log: Path, env: dict | None = None) -> tuple[int, str]:
    """Run cmd in cwd with stdin closed; stdout+stderr go to log. Returns (exit code, log text)."""
    exe = require_tool(cmd[0]) if os.sep not in cmd[0] else cmd[0]
    full_env = dict(os.environ)
    if env:
        full_env.update({k: str(v) for k, v in env.items()})
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        handle.write("# " + " ".join(str(c) for c in [exe, *cmd[1:]]) + "\n")
        handle.flush()
        proc = subprocess.run([exe, *[str(c) for c in cmd[1:]]], cwd=cwd, env=full_env, stdin=subprocess.DEVNULL,
                              stdout=handle, stderr=subprocess.STDOUT)
    return proc.returncode, log.read_text(errors="replace")


def klayout_python() -> str:
    """The Python holding the klayout module ($PYTHON_EXE, or the EDA default); MissingTool if it is absent."""
    python = os.environ.get("PYTHON_EXE", DEFAULT_PYTHON_EXE)
    if not Path(python).is_file():
        raise MissingTool(f"missing tool: PYTHON_EXE={python} (the Python holding the klayout module)")
    return python


def fresh_outputs(out_dir: Path, final_name: str, partial_name: str) -> tuple[Path, Path, Path]:
    """(out_dir, final, partial) with out_dir made and both files gone: a tool writes `partial`, the caller renames it
    to `final` once checked, so a reader never takes a stale or half-written result for a new one."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    final, partial = out_dir / final_name, out_dir / partial_name
    for old in (final, partial):
        old.unlink(missing_ok=True)
    return out_dir, final, partial


def last_error_line(text: str, patterns=("error", "fatal", "couldn't", "cannot", "can't", "failed")) -> str:
    """The last log line naming an error, for a one-line failure message."""
    for line in reversed(text.splitlines()):
        low = line.lower()
        if any(p in low for p in patterns):
            return line.strip()
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    return lines[-1] if lines else "(empty log)"
