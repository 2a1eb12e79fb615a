"""The one ngspice runner: a deck in a run folder, one thread, its log kept, failures as one-line errors.

Benches are xschem testbenches with CACE{name} placeholders; the same text runs under CACE or here, where
`substitute()` fills the placeholders from the spec's conditions.
"""
import math
import re
import subprocess
from pathlib import Path

from .errors import SlopePairError
from .kit import require_tool
from .runs import write_atomic

# ngspice-45 runs 2 OpenMP threads unless told; one thread a run keeps parallel workers from oversubscribing.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Log lines that mean the run did not do what the deck asked, even when ngspice exits 0.
FATAL = re.compile(
    r"(Timestep too small|simulation\(s\) aborted|no such vector|Error: |error: |could not find a valid modelname"
    r"|unknown subckt|Unknown model|singular matrix|is not a valid|MIF-ERROR|Fatal error"
    r"|Unable to open input file)",  # a co-simulated logic's image (d_cosim) that did not load: the logic never runs
    re.IGNORECASE,
)
PLACEHOLDER = re.compile(r"CACE\{([A-Za-z_][A-Za-z0-9_]*)(?:\|([^}]*))?\}")


def substitute(text: str, values: dict) -> str:
    """Fill CACE{name} (and CACE{name|default}) placeholders; an unknown name without a default is an error."""

    def fill(match):
        name, default = match.group(1), match.group(2)
        if name in values:
            return str(values[name])
        if default is not None:
            return default
        raise SlopePairError(f"bench placeholder CACE{{{name}}} has no value")

    return PLACEHOLDER.sub(fill, text)


def run(deck: str, run_dir: Path, name: str = "bench", spiceinit: str = SPICEINIT, benign: re.Pattern = None) -> str:
    """Run `deck` in batch mode inside run_dir (its .spiceinit: `spiceinit`, SPICEINIT or a bench's own extension of
    it); return the log text. Raises SlopePairError on any failure. `benign`: log lines a bench accounts for itself
    (matched whole, then left out of the FATAL search): the bench must check what they stand for."""
    ngspice = require_tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_atomic(run_dir / ".spiceinit", spiceinit)
    deck_file = run_dir / f"{name}.spice"
    write_atomic(deck_file, deck)
    log_file = run_dir / f"{name}.log"
    proc = subprocess.run(
        [ngspice, "-b", deck_file.name], cwd=run_dir, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    write_atomic(log_file, proc.stdout)
    searched = proc.stdout
    if benign is not None:
        searched = "\n".join(l for l in searched.splitlines() if not benign.fullmatch(l.strip()))
    fatal = FATAL.search(searched)
    if proc.returncode != 0 or fatal:
        context = f"exit {proc.returncode}"
        if fatal:  # the whole log line the match is on
            end = searched.find("\n", fatal.end())
            context = searched[searched.rfind("\n", 0, fatal.start()) + 1:len(searched) if end < 0 else end].strip()
        raise SlopePairError(f"ngspice failed in {deck_file}: {context} (log: {log_file})")
    return proc.stdout


def number_row(path: Path, number: int, line: str, columns: list) -> list:
    """One line of a bench's numbers (a result table's row, a waveform's point): one finite number a column, else a
    one-line error naming the file and the line."""
    fields = line.split()
    if len(fields) != len(columns):
        raise SlopePairError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)} ({' '.join(columns)})")
    try:
        values = [float(f) for f in fields]
    except ValueError:
        raise SlopePairError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if any(not math.isfinite(v) for v in values):
        raise SlopePairError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
    return values


def read_table(path: Path, columns: list, rows: int = None) -> list:
    """Read a whitespace table written by the bench (one row a line, `columns` numbers each) as dicts.

    ngspice's `echo ... >> file` and `wrdata` end every row with a newline, so a file whose last row has none was cut
    mid-row. An absent, empty, cut or malformed file, a row of another width (an `echo` of a measure that failed
    leaves its value out), a word that is not a number, a NaN or an infinity, or (given `rows`) another number of
    rows, is a one-line error: a bench that wrote nothing, or not all it should, never passes."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"bench wrote no result file {path}")
    text = path.read_text(errors="replace")
    if text.strip() and not text.endswith("\n"):
        raise SlopePairError(f"{path}: cut off mid-row (its last line {text.splitlines()[-1][:60]!r} has no end)")
    table = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        table.append(dict(zip(columns, number_row(path, number, line, columns))))
    if not table:
        raise SlopePairError(f"bench result file {path} is empty")
    if rows is not None and len(table) != rows:
        raise SlopePairError(f"{path}: {len(table)} rows, the bench writes {rows} (cut short, or written twice)")
    return table
