"""Waveform: a sampled input voltage, and the case file format (CSV) it is read from and written to.

A case file is text:
  - optional leading comment lines starting with '#' (name, generator, seed, sample rate, what it exercises);
  - a header line naming the comma-separated columns; it must hold `time_s` and `vin_V` (any order, other numeric
    columns allowed and ignored);
  - one row a sample, every field a number.
Times are strictly increasing, voltages within 0..VDD (bounds included), at least MIN_SAMPLES rows.
"""
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import SlopePairError
from ..runs import write_atomic
from ..spec import project_spec

VDD = project_spec().nominal_vdd  # V, the spec's nominal supply: the case voltages are bounded by it
TIME, VIN = "time_s", "vin_V"
MAX_CASE_BYTES = 32 * 2**20  # checked before reading: a 1e6-sample case takes about 20 MB
MIN_SAMPLES = 3  # the fewest that can hold an extremum between two neighbours
VOLT_DECIMALS = 6  # 1 uV, far below the 8-bit LSB (7 mV), and printed digits stay the same on every host
MAX_TIME_DECIMALS = 9  # 1 ns; used when no coarser step writes every time exactly


@dataclass(frozen=True)
class Waveform:
    name: str
    t: np.ndarray  # s, strictly increasing
    v: np.ndarray  # V, within 0..VDD

    @property
    def duration(self) -> float:
        return float(self.t[-1] - self.t[0])


def checked_series(t, v, what: str, noun: str, at_least: int, purpose: str) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) as float arrays, or a one-line SlopePairError starting with `what`: not 1-D arrays of one length,
    fewer than `at_least` points ("{n} {noun}; {purpose} needs at least {at_least}"), a NaN or an infinity, times
    not strictly increasing. The one check of a waveform's samples and of a list of events."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise SlopePairError(f"{what}: times and values must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if len(t) < at_least:
        raise SlopePairError(f"{what}: {len(t)} {noun}; {purpose} needs at least {at_least}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SlopePairError(f"{what}: times or values hold a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise SlopePairError(f"{what}: times are not strictly increasing")
    return t, v


# ------------------------------------------------------------------------------------------------------- writer
def time_decimals(t: np.ndarray) -> int:
    """The fewest decimals (up to MAX_TIME_DECIMALS) that print every time exactly, e.g. 3 for n/1 kHz."""
    t = np.asarray(t, dtype=float)
    for decimals in range(MAX_TIME_DECIMALS):
        scaled = t * 10.0**decimals
        # Within a millionth of the last printed digit: n/fs is off an exact decimal only by float rounding.
        if np.all(np.abs(scaled - np.round(scaled)) <= 1e-6):
            return decimals
    return MAX_TIME_DECIMALS


def format_case(waveform: Waveform, comments=()) -> str:
    """The case file text: '# ' + each comment, the header `time_s,vin_V`, then one `time,voltage` row a sample.

    Numbers are printed with fixed decimals (voltage 1 uV, time the fewest decimals that are exact), so the text of
    a regenerated case is the same byte for byte on every host.
    """
    where = f"case {waveform.name!r}"
    # The reader's checks of the samples: no file is written that it would refuse for their count, NaNs or times.
    t, v = checked_series(waveform.t, waveform.v, where, "samples", MIN_SAMPLES, "a case")
    lines = []
    for comment in comments:
        if "\n" in comment or "\r" in comment:
            raise SlopePairError(f"{where}: a comment must be one line: {comment!r}")
        lines.append(f"# {comment}".rstrip())
    lines.append(f"{TIME},{VIN}")
    decimals = time_decimals(t)
    t_text = [f"{x:.{decimals}f}" for x in t.tolist()]
    # The printed times are what a reader sees: they must still increase after rounding.
    if np.any(np.diff(np.array(t_text, dtype=float)) <= 0):
        raise SlopePairError(f"{where}: times do not strictly increase at {decimals} decimals")
    lines.extend(f"{a},{b:.{VOLT_DECIMALS}f}" for a, b in zip(t_text, v.tolist()))
    return "\n".join(lines) + "\n"


def write_case(path, waveform: Waveform, comments=()) -> Path:
    """Write `waveform` as a case file at `path`, atomically (a reader never sees half a file)."""
    path = Path(path)
    write_atomic(path, format_case(waveform, comments))
    return path


# ------------------------------------------------------------------------------------------------------- reader
def read_case(path, vdd: float = VDD, max_bytes: int = MAX_CASE_BYTES) -> Waveform:
    """Read a case file into a Waveform named after the file's stem.

    Every fault is a one-line SlopePairError `"{path}:{line}: {why}"` (line 0: the file as a whole): missing file,
    over `max_bytes` (checked before reading), not UTF-8, empty, no header or no data rows, a missing or repeated
    column, a row with the wrong number of fields, a field that is not a number, NaN or infinity, a time that does
    not increase, a voltage outside 0..vdd, fewer than MIN_SAMPLES rows. The first faulty line is the one named.
    """
    path = Path(path)
    try:
        size = path.stat().st_size
    except FileNotFoundError:
        raise SlopePairError(f"{path}:0: no such case file") from None
    except OSError as exc:
        raise SlopePairError(f"{path}:0: cannot read: {exc.strerror}") from None
    if not path.is_file():
        raise SlopePairError(f"{path}:0: not a regular file")
    if size > max_bytes:
        raise SlopePairError(f"{path}:0: {size} bytes, over the {max_bytes}-byte limit for a case file")
    try:
        raw = path.read_bytes()
    except OSError as exc:
        raise SlopePairError(f"{path}:0: cannot read: {exc.strerror}") from None
    if len(raw) > max_bytes:  # grew between the check and the read
        raise SlopePairError(f"{path}:0: {len(raw)} bytes, over the {max_bytes}-byte limit for a case file")
    try:
        text = raw.decode("utf-8-sig")  # a leading byte-order mark is not part of the header
    except UnicodeDecodeError as exc:
        line = raw.count(b"\n", 0, exc.start) + 1
        raise SlopePairError(f"{path}:{line}: not UTF-8 text") from None
    t, v = _parse(text, path, vdd)
    return Waveform(path.stem, t, v)


def _parse(text: str, path: Path, vdd: float):
    """(t, v) from the text of a case file; `path` only names it in errors."""
    def fail(line: int, why: str):
        raise SlopePairError(f"{path}:{line}: {why}")

    if not text.strip():
        fail(1, "empty file (no header, no samples)")
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()  # the final newline ends the last row, it does not start another
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines):
        fail(first + 1, f"no header line after {first} comment lines (expected columns {TIME},{VIN})")
    header_line = first + 1  # 1-based line numbers from here on
    columns = [name.strip() for name in lines[first].split(",")]
    for name in columns:
        if columns.count(name) > 1:
            fail(header_line, f"column {name!r} appears {columns.count(name)} times in the header")
    for name in (TIME, VIN):
        if name not in columns:
            fail(header_line, f"header lacks column {name!r} (has {', '.join(map(repr, columns))})")
    rows = lines[first + 1:]
    if not rows:
        fail(header_line + 1, "no data rows after the header")
    table = _table(rows, len(columns), path, header_line + 1)
    it, iv = columns.index(TIME), columns.index(VIN)
    t, v = table[:, it].copy(), table[:, iv].copy()

    # Each check gives the row of its first fault; the earliest row across all checks is reported.
    faults = []
    finite = np.isfinite(table)
    if not finite.all():
        row, col = np.argwhere(~finite)[0]
        faults.append((row, f"column {columns[col]}: {_field(rows[row], col)!r} is not a finite number"))
    step = np.diff(t)
    bad_step = np.flatnonzero(~(step > 0) & np.isfinite(step))
    if bad_step.size:
        row = bad_step[0] + 1
        faults.append((row, f"{TIME} {_field(rows[row], it)} does not increase (line {header_line + row}: "
                            f"{_field(rows[row - 1], it)})"))
    outside = np.flatnonzero((v < 0) | (v > vdd))
    if outside.size:
        row = outside[0]
        faults.append((row, f"{VIN} {_field(rows[row], iv)} outside 0..{vdd:g} V"))
    if faults:
        row, why = min(faults, key=lambda fault: fault[0])
        fail(header_line + 1 + int(row), why)
    if len(t) < MIN_SAMPLES:
        fail(header_line + len(t), f"{len(t)} samples; a case needs at least {MIN_SAMPLES}")
    return t, v


def _field(row: str, col: int) -> str:
    return row.split(",")[col].strip()


def _table(rows: list, n_columns: int, path: Path, first_line: int) -> np.ndarray:
    """The rows as a float array (rows x n_columns). numpy's reader does the work; when it refuses the rows (or skips
    a blank one), halving finds the first row it refuses, which is then named with the reason."""
    table = _numbers(rows, n_columns)
    if table is not None:
        return table
    lo, hi = 0, len(rows)  # rows[:lo] are good, rows[lo:hi] hold a bad one
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if _numbers(rows[lo:mid], n_columns) is None:
            hi = mid
        else:
            lo = mid
    row, number = rows[lo], first_line + lo
    if not row.strip():
        raise SlopePairError(f"{path}:{number}: empty row")
    fields = row.split(",")
    if len(fields) != n_columns:
        plural = "s" if len(fields) != 1 else ""
        raise SlopePairError(f"{path}:{number}: {len(fields)} field{plural}, the header has {n_columns}")
    for col, field in enumerate(fields, 1):
        if _numbers([field], 1) is None:
            raise SlopePairError(f"{path}:{number}: field {col} {field.strip()!r} is not a number")
    raise SlopePairError(f"{path}:{number}: cannot read this row as {n_columns} numbers")


def _numbers(rows: list, n_columns: int):
    """rows as a (len(rows), n_columns) float array, or None if any row is not n_columns numbers."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)  # "input contained no data": blank rows, judged below
            table = np.loadtxt(rows, delimiter=",", comments=None, dtype=float, ndmin=2)
    except ValueError:
        return None
    return table if table.shape == (len(rows), n_columns) else None
