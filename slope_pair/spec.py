"""The spec table (spec/spec.yaml): rows, corners, the one checker and the unmet list.

Every gate in the project that compares a figure with a limit goes through `check()`.
"""
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BUILD, SPEC_FILE
from .errors import SlopePairError
from .runs import write_atomic

VIEWS = ("schematic", "extracted")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # section of sky130.lib.spice
    temp: float  # degC
    vdd: float  # V

    @property
    def mismatch_process(self) -> str:
        """The same process corner with per-device mismatch switched on (section <process>_mm)."""
        return f"{self.process}_mm"


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    unit: str
    binding: bool
    brief: str
    statistic: str
    corners: tuple  # corner names
    views: tuple
    min: float = None
    max: float = None
    unmet: str = None  # declared reason, or None
    revised: dict = None
    conditions: dict = field(default_factory=dict)

    def limit_text(self) -> str:
        if self.min is not None and self.max is not None:
            if math.isclose(self.min, -self.max):
                return f"within +-{_fmt(self.max, self.unit)}"
            return f"{_fmt(self.min, self.unit)} .. {_fmt(self.max, self.unit)}"
        if self.max is not None:
            return f"<= {_fmt(self.max, self.unit)}"
        return f">= {_fmt(self.min, self.unit)}"


@dataclass(frozen=True)
class Verdict:
    row: str
    value: float
    passed: bool
    text: str


def _fmt(value, unit):
    if value is None:
        return "-"
    if unit in ("V", "A", "s", "J", "F") and value != 0:
        for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
            if abs(value) >= scale * 0.9999:
                return f"{value / scale:.4g} {prefix}{unit}"
        return f"{value:.3e} {unit}"
    return f"{value:.4g} {unit}"


class Spec:
    def __init__(self, path: Path = SPEC_FILE):
        self.path = Path(path)
        try:
            raw = yaml.safe_load(self.path.read_text())
        except (OSError, yaml.YAMLError) as exc:
            raise SlopePairError(f"cannot read the spec table {self.path}: {exc}".splitlines()[0]) from None
        self.raw = raw
        self.release = raw.get("release")
        self.seed = int(raw["monte_carlo"]["seed"])
        self.samples = dict(raw["monte_carlo"]["samples"])
        self.lsb_bits = int(raw["supply"]["lsb_bits"])
        self.corners = {n: Corner(n, c["process"], float(c["temp"]), float(c["vdd"])) for n, c in raw["corners"].items()}
        self.corner_sets = {}
        for set_name, members in raw["corner_sets"].items():
            if isinstance(members, dict):  # a product of process x temperature x supply
                for process, temp, vdd in itertools.product(members["process"], members["temp"], members["vdd"]):
                    name = f"{process}_{'m' if temp < 0 else ''}{abs(int(temp))}_{str(vdd).replace('.', 'v')}"
                    self.corners.setdefault(name, Corner(name, process, float(temp), float(vdd)))
                    self.corner_sets.setdefault(set_name, []).append(name)
            else:
                self.corner_sets[set_name] = list(members)
        self.rows = {}
        for item in raw["rows"]:
            corners = item["corners"]
            corners = tuple(self.corner_sets[corners]) if isinstance(corners, str) else tuple(corners)
            unknown = [c for c in corners if c not in self.corners]
            if unknown:
                raise SlopePairError(f"spec row {item['id']}: unknown corner {unknown[0]}")
            row = Row(
                id=item["id"], what=item["what"], unit=item["unit"], binding=bool(item["binding"]),
                brief=item["brief"], statistic=item["statistic"], corners=corners, views=tuple(item["views"]),
                min=_num(item.get("min")), max=_num(item.get("max")), unmet=item.get("unmet"),
                revised=item.get("revised"), conditions=item.get("conditions") or {},
            )
            if row.min is None and row.max is None:
                raise SlopePairError(f"spec row {row.id} has no limit")
            if row.id in self.rows:
                raise SlopePairError(f"spec row {row.id} appears twice")
            self.rows[row.id] = row

    def corner_set(self, name: str) -> list:
        return [self.corners[c] for c in self.corner_sets[name]]

    def lsb(self, vdd: float) -> float:
        return vdd / 2 ** self.lsb_bits

    def check(self, row_id: str, value: float) -> Verdict:
        """The one checker: inclusive limits; NaN or a non-number never passes."""
        row = self.rows[row_id]
        try:
            value = float(value)
        except (TypeError, ValueError):
            return Verdict(row_id, float("nan"), False, f"{row_id}: not a number ({value!r})")
        ok = math.isfinite(value)
        if ok and row.min is not None:
            ok = value >= row.min
        if ok and row.max is not None:
            ok = value <= row.max
        text = f"{row_id}: {_fmt(value, row.unit)} (limit {row.limit_text()}; brief: {row.brief})"
        return Verdict(row_id, value, ok, text)


def _num(value):
    return None if value is None else float(value)


# ------------------------------------------------------------------ results and the unmet list
RESULTS = BUILD / "results"


def record(block: str, view: str, corner: str, row_id: str, value: float, detail: dict = None) -> Path:
    """Store one measured figure (atomically) for the report and the unmet list."""
    if view not in VIEWS:
        raise SlopePairError(f"unknown view {view}")
    path = RESULTS / block / view / corner / f"{row_id}.json"
    write_atomic(path, json.dumps({"row": row_id, "value": float(value), "detail": detail or {}}, indent=1))
    return path


def load_results(block: str = None) -> list:
    """Every stored result as dicts with block, view, corner, row, value."""
    out = []
    pattern = f"{block or '*'}/*/*/*.json"
    for path in sorted(RESULTS.glob(pattern)):
        data = json.loads(path.read_text())
        blk, view, corner = path.parts[-4:-1]
        out.append({"block": blk, "view": view, "corner": corner, **data})
    return out


def unmet_list(spec: Spec, results: list) -> list:
    """Rows not met: declared unmet, measured and failing, or held at a corner/view with no result.

    Each entry: (row, reason text). Order: binding first, then as in the table.
    """
    by_row = {}
    for res in results:
        by_row.setdefault(res["row"], []).append(res)
    entries = []
    for row in spec.rows.values():
        if row.unmet:
            entries.append((row, f"not yet measurable: {row.unmet}"))
            continue
        misses = []
        measured = {(r["view"], r["corner"]) for r in by_row.get(row.id, [])}
        for res in by_row.get(row.id, []):
            verdict = spec.check(row.id, res["value"])
            if not verdict.passed:
                misses.append(f"{res['view']}/{res['corner']}: {_fmt(res['value'], row.unit)}")
        missing = [f"{v}/{c}" for v in row.views for c in row.corners if (v, c) not in measured]
        if misses:
            entries.append((row, f"missed (limit {row.limit_text()}): " + ", ".join(misses)))
        elif missing:
            entries.append((row, f"not measured at {', '.join(missing)}"))
    entries.sort(key=lambda e: not e[0].binding)
    return entries


def format_unmet(entries: list) -> str:
    lines = ["UNMET LIST (rows of spec/spec.yaml not met yet)"]
    if not entries:
        lines.append("  (empty)")
    for row, reason in entries:
        kind = "BINDING" if row.binding else "stretch"
        lines.append(f"  [{kind}] {row.id} ({row.brief}): {reason}")
    return "\n".join(lines)
