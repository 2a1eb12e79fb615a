"""The one Magic runner: every Magic batch step (layout build, DRC, extraction) goes through run_magic().

Magic's exit code says nothing about success, and a Tcl error in a batch script drops Magic to its prompt (which
ends on the closed stdin with exit 0). So the script body is wrapped in `catch`, a Tcl error is printed on one
marker line, and a run that reaches its end prints a done marker. A missing cell read is also a failure: Magic then
silently creates an empty cell of that name, and every later check on it would look clean.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import write_atomic
from ._proc import last_error_line, run_logged

ERROR_MARK = "SP_MAGIC_ERROR:"
DONE_MARK = "SP_MAGIC_DONE"

# Log lines that mean Magic read a different layout than the one asked for.
_READ_FAILURES = re.compile(r"couldn't be read|Failure to read|could not be found|No cell named|not found in search path",
                            re.IGNORECASE)

_WRAPPER = """\
# Written by slope_pair.signoff.magic; runs one sign-off step in batch.
crashbackups stop
if {{[catch {{
{body}
}} sp_err]}} {{
    puts stdout "{error_mark} [string map {{"\\n" " | "}} $sp_err]"
    flush stdout
    quit -noprompt
}}
puts stdout "{done_mark}"
flush stdout
quit -noprompt
"""


@dataclass(frozen=True)
class MagicRun:
    script: Path
    log: Path
    text: str


def tcl_quote(value) -> str:
    """A Tcl word that stays one literal word (paths with spaces or brackets)."""
    text = str(value)
    if re.fullmatch(r"[A-Za-z0-9_./:+=-]+", text):
        return text
    return "{" + text.replace("\\", "/") + "}"


def run_magic(body: str, workdir: Path, name: str, env: dict | None = None, require_done: bool = True,
              check_reads: bool = True) -> MagicRun:
    """Write <workdir>/<name>.tcl (body wrapped as above), run it with the kit magicrc in workdir, log to <name>.log.

    Raises SlopePairError with the last error line when the script raised a Tcl error, Magic exited non-zero,
    the done marker is missing (unless require_done is False, for scripts that end with their own `quit`), or
    (check_reads) a cell could not be read.
    """
    kit = require_kit()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    log = workdir / f"{name}.log"
    write_atomic(script, _WRAPPER.format(body=body, error_mark=ERROR_MARK, done_mark=DONE_MARK))
    code, text = run_logged(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, script.name], workdir, log, env)
    marked = [l for l in text.splitlines() if l.startswith(ERROR_MARK)]
    if marked:
        raise SlopePairError(f"magic {name}: {marked[-1][len(ERROR_MARK):].strip()} (log: {log})")
    if code != 0:
        raise SlopePairError(f"magic {name} exited {code}: {last_error_line(text)} (log: {log})")
    if require_done and DONE_MARK not in text.splitlines():
        raise SlopePairError(f"magic {name} stopped early: {last_error_line(text)} (log: {log})")
    if check_reads:
        bad = [l for l in text.splitlines() if _READ_FAILURES.search(l)]
        if bad:
            raise SlopePairError(f"magic {name}: {bad[-1].strip()} (log: {log})")
    return MagicRun(script, log, text)


def load_cell_tcl(mag_dir: Path, cell: str) -> str:
    """Tcl that loads <mag_dir>/<cell>.mag with its subcells from mag_dir, and fails if the file is absent or empty."""
    mag = Path(mag_dir).resolve() / f"{cell}.mag"
    return f"""\
if {{![file exists {tcl_quote(mag)}]}} {{ error "no layout {mag}" }}
addpath {tcl_quote(mag.parent)}
load {tcl_quote(mag.with_suffix(''))} -dereference
if {{[cellname list self] ne {{{cell}}}}} {{ error "loaded [cellname list self], not {cell}" }}
select top cell
if {{[llength [box values]] != 4 || [lindex [box values] 0] == [lindex [box values] 2]}} {{ error "cell {cell} is empty" }}
"""
