"""Run folders: one folder a worker, under build/runs/, made fresh for each run."""
import os
import re
import shutil
import tempfile
from pathlib import Path

from . import BUILD


def run_dir(name: str, fresh: bool = True) -> Path:
    """build/runs/<name>/ (name may contain '/'); emptied first when fresh."""
    if not re.fullmatch(r"[A-Za-z0-9_.\-/]+", name) or ".." in name:
        raise ValueError(f"bad run folder name: {name!r}")
    path = BUILD / "runs" / name
    if fresh and path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_atomic(path: Path, text: str) -> None:
    """Write a file so that a reader never sees it half-written: temp file in the same folder, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as handle:
            handle.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
