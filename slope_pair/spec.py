"""The spec table (spec/spec.yaml): rows, corners, the one checker and the unmet list.

Every gate in the project that compares a figure with a limit goes through `check()`.
"""
import functools
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BUILD, REPO, SPEC_FILE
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


SENSES = ("below", "at_most", "at_least", "within")
ROW_KEYS = {"id", "what", "unit", "binding", "limit", "specification", "statistic", "corners", "views", "conditions",
            "derivation", "needs", "out_of_reach"}
REQUIRED_ROW_KEYS = {"id", "what", "unit", "binding", "limit", "specification", "statistic", "corners", "views"}


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    unit: str
    binding: bool
    specification: str
    statistic: str
    corners: tuple  # corner names
    views: tuple
    sense: str  # one of SENSES
    min: float = None  # lower limit (at_least, within), inclusive
    max: float = None  # upper limit (below: strict; at_most, within: inclusive)
    derivation: str = None  # the hand analysis of a derived stretch limit
    needs: tuple = ()  # deliverable ids that must be built before the row can be measured
    out_of_reach: dict = None  # {analysis, attempts, best}: the one way a row may stand at a release
    conditions: dict = field(default_factory=dict)

    def limit_text(self) -> str:
        if self.sense == "within":
            if self.min == -self.max:
                return f"within +-{_fmt(self.max, self.unit)}"
            return f"within {_fmt(self.min, self.unit)} .. {_fmt(self.max, self.unit)}"
        if self.sense == "below":
            return f"< {_fmt(self.max, self.unit)}"
        if self.sense == "at_most":
            return f"<= {_fmt(self.max, self.unit)}"
        return f">= {_fmt(self.min, self.unit)}"

    def passes(self, value: float) -> bool:
        """The limit's sense applied to a finite number."""
        if self.sense == "below":
            return value < self.max
        if self.sense == "at_most":
            return value <= self.max
        if self.sense == "at_least":
            return value >= self.min
        return self.min <= value <= self.max


@dataclass(frozen=True)
class Deliverable:
    id: str
    what: str
    tests: tuple = ()  # "tests/<file>.py::<function>" proving it is built; empty = not built yet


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


def _limit(row_id: str, limit) -> tuple:
    """(sense, min, max) of a row's `limit:` mapping, which holds exactly one sense."""
    if not isinstance(limit, dict) or len(limit) != 1 or next(iter(limit)) not in SENSES:
        raise SlopePairError(f"spec row {row_id}: `limit` must be one of {{{', '.join(SENSES)}: ...}}, got {limit!r}")
    sense, value = next(iter(limit.items()))
    if sense == "within":
        if not (isinstance(value, list) and len(value) == 2):
            raise SlopePairError(f"spec row {row_id}: `within` takes [low, high], got {value!r}")
        low, high = _number(row_id, value[0]), _number(row_id, value[1])
        if not low < high:
            raise SlopePairError(f"spec row {row_id}: `within` needs low < high, got {value!r}")
        return sense, low, high
    value = _number(row_id, value)
    return (sense, value, None) if sense == "at_least" else (sense, None, value)


def _number(row_id, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SlopePairError(f"spec row {row_id}: a limit must be a finite number, got {value!r}")
    return float(value)


class Spec:
    def __init__(self, path: Path = SPEC_FILE):
        self.path = Path(path)
        try:
            raw = yaml.safe_load(self.path.read_text())
        except (OSError, yaml.YAMLError) as exc:
            raise SlopePairError(f"cannot read the spec table {self.path}: {exc}".splitlines()[0]) from None
        if not isinstance(raw, dict):
            raise SlopePairError(f"spec table {self.path} is not a mapping")
        self.raw = raw
        self.release = raw.get("release")
        self.seed = int(raw["monte_carlo"]["seed"])
        self.samples = dict(raw["monte_carlo"]["samples"])
        self.lsb_bits = int(raw["supply"]["lsb_bits"])
        self.nominal_vdd = float(raw["supply"]["nominal_vdd"])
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
        self.deliverables = {}
        for item in raw.get("deliverables") or []:
            if set(item) - {"id", "what", "test"} or not {"id", "what", "test"} <= set(item):
                raise SlopePairError(f"deliverable {item.get('id')!r}: keys are id, what, test (test: null if not built)")
            if item["id"] in self.deliverables:
                raise SlopePairError(f"deliverable {item['id']} appears twice")
            tests = item["test"] or ()
            tests = (tests,) if isinstance(tests, str) else tuple(tests)
            if not all(isinstance(ref, str) for ref in tests):
                raise SlopePairError(f"deliverable {item['id']}: test is null, a test id or a list of test ids")
            self.deliverables[item["id"]] = Deliverable(item["id"], item["what"], tests)
        self.rows = {}
        for item in raw["rows"]:
            row = self._row(item)
            if row.id in self.rows:
                raise SlopePairError(f"spec row {row.id} appears twice")
            self.rows[row.id] = row

    def _row(self, item: dict) -> Row:
        row_id = item.get("id", "?")
        unknown = sorted(set(item) - ROW_KEYS)
        if unknown:
            # `unmet:`, `revised:`, `min:`/`max:` included: nothing declares a row met, waived or eased.
            raise SlopePairError(f"spec row {row_id}: unknown key `{unknown[0]}` (a row has {', '.join(sorted(ROW_KEYS))})")
        missing = sorted(REQUIRED_ROW_KEYS - set(item))
        if missing:
            raise SlopePairError(f"spec row {row_id}: no `{missing[0]}`")
        corners = item["corners"]
        corners = tuple(self.corner_sets[corners]) if isinstance(corners, str) else tuple(corners)
        unknown = [c for c in corners if c not in self.corners]
        if unknown:
            raise SlopePairError(f"spec row {row_id}: unknown corner {unknown[0]}")
        views = tuple(item["views"])
        if not views or set(views) - set(VIEWS):
            raise SlopePairError(f"spec row {row_id}: views must be among {', '.join(VIEWS)}")
        sense, low, high = _limit(row_id, item["limit"])
        needs = tuple(item.get("needs") or ())
        for need in needs:
            if need not in self.deliverables:
                raise SlopePairError(f"spec row {row_id}: needs `{need}`, which is not a deliverable")
        if needs and all(self.deliverables[n].tests for n in needs):
            raise SlopePairError(f"spec row {row_id}: everything it needs is built; drop `needs` and measure it")
        binding = item["binding"]
        if not isinstance(binding, bool):
            raise SlopePairError(f"spec row {row_id}: binding must be true or false")
        row = Row(
            id=row_id, what=item["what"], unit=item["unit"], binding=binding, specification=item["specification"],
            statistic=item["statistic"], corners=corners, views=views, sense=sense, min=low, max=high,
            derivation=item.get("derivation"), needs=needs, out_of_reach=item.get("out_of_reach"),
            conditions=item.get("conditions") or {},
        )
        if not binding and not row.derivation:
            raise SlopePairError(f"spec row {row_id}: a stretch row states the hand analysis of its limit (`derivation`)")
        if row.out_of_reach is not None:
            _check_out_of_reach(row)
        return row

    def corner_set(self, name: str) -> list:
        return [self.corners[c] for c in self.corner_sets[name]]

    def lsb(self, vdd: float) -> float:
        return vdd / 2 ** self.lsb_bits

    def check(self, row_id: str, value: float) -> Verdict:
        """The one checker: the row's sense (below strict; at_most, at_least, within inclusive); NaN, infinity or a
        non-number never passes."""
        row = self.rows[row_id]
        try:
            if isinstance(value, (str, bytes)):
                raise TypeError
            value = float(value)
        except (TypeError, ValueError):
            return Verdict(row_id, float("nan"), False, f"{row_id}: not a number ({value!r})")
        ok = math.isfinite(value) and row.passes(value)
        text = f"{row_id}: {_fmt(value, row.unit)} (limit {row.limit_text()}; specification: {row.specification})"
        return Verdict(row_id, value, ok, text)

    def gates(self, row_id: str) -> bool:
        """Does a miss of this row fail CI? Every binding row does; only a row shown out of reach (analysis, three
        recorded attempts, best figure) stands aside. Stretch rows are printed in the unmet list."""
        row = self.rows[row_id]
        return row.binding and row.out_of_reach is None


@functools.cache
def project_spec() -> Spec:
    """The project's table (spec/spec.yaml), read once a process: the one source the models take their supply,
    resolution, corners and limits from."""
    return Spec()


def _check_out_of_reach(row: Row) -> None:
    """An out_of_reach row carries a written analysis, three or more recorded attempts each with its figure, and the
    best figure, which must itself miss the limit (a row that is met is not out of reach)."""
    oor = row.out_of_reach
    if not isinstance(oor, dict) or set(oor) != {"analysis", "attempts", "best"}:
        raise SlopePairError(f"spec row {row.id}: out_of_reach holds exactly analysis, attempts, best")
    if not isinstance(oor["analysis"], str) or len(oor["analysis"].split()) < 30:
        raise SlopePairError(f"spec row {row.id}: out_of_reach analysis must be written out (30 words or more)")
    attempts = oor["attempts"]
    if not isinstance(attempts, list) or len(attempts) < 3 or not all(
            isinstance(a, dict) and set(a) == {"what", "figure"} and isinstance(a["figure"], (int, float))
            and not isinstance(a["figure"], bool) for a in attempts):
        raise SlopePairError(f"spec row {row.id}: out_of_reach needs three or more attempts, each {{what, figure}}")
    best = oor["best"]
    if isinstance(best, bool) or not isinstance(best, (int, float)) or not math.isfinite(best):
        raise SlopePairError(f"spec row {row.id}: out_of_reach best must be a number")
    if row.passes(float(best)):
        raise SlopePairError(f"spec row {row.id}: out_of_reach best {best} meets the limit; the row is not out of reach")


# ------------------------------------------------------------------ results and the unmet list
RESULTS = BUILD / "results"


def record(block: str, view: str, corner: str, row_id: str, value: float, detail: dict = None) -> Path:
    """Store one measured figure (atomically) for the report and the unmet list."""
    if view not in VIEWS:
        raise SlopePairError(f"unknown view {view}")
    path = RESULTS / block / view / corner / f"{row_id}.json"
    write_atomic(path, json.dumps({"row": row_id, "value": float(value), "detail": detail or {}}, indent=1))
    return path


def mark_unverified(spec: "Spec", block: str, view: str, corner: str, row_id: str, reason: str) -> Path:
    """A stretch row's recorded figure whose second method disagrees: kept, but marked unverified, so the unmet list
    holds it (not measured until a second method confirms it). A binding row cannot be marked: its figure must be
    confirmed or the run fails."""
    row = spec.rows.get(row_id)
    if row is None or row.binding:
        raise SlopePairError(f"{row_id}: only a stretch row's figure can stand unverified")
    path = RESULTS / block / view / corner / f"{row_id}.json"
    if not path.is_file():
        raise SlopePairError(f"{row_id}: no figure recorded at {view}/{corner} to mark unverified")
    data = json.loads(path.read_text())
    data["detail"] = {**data.get("detail", {}), "unverified": str(reason).splitlines()[0]}
    write_atomic(path, json.dumps(data, indent=1))
    return path


def unverified_figures(spec: "Spec", view: str, checks, verifies: dict) -> tuple:
    """Split a view's disagreeing second methods (Agreement named `<corner>: <kind>[ [part]]`): those whose kind
    `verifies` maps to stretch rows held at that view and corner leave those figures unverified; any other is a
    failure. Returns ({(row, corner): reason}, [failing Agreement]). A binding row in `verifies` is refused."""
    doubted, failing = {}, []
    for check in checks:
        if check.ok:
            continue
        corner, _, rest = check.name.partition(": ")
        kind = rest.split(" [", 1)[0]
        rows = [r for r in verifies.get(kind, ()) if view in spec.rows[r].views and corner in spec.rows[r].corners]
        if any(spec.rows[r].binding for r in rows):
            raise SlopePairError(f"{kind}: a binding row's figure cannot stand unverified")
        for row in rows:
            doubted[(row, corner)] = f"{kind}: {check.detail}"
        if not rows:
            failing.append(check)
    return doubted, failing


def load_results(block: str = None) -> list:
    """Every stored result as dicts with block, view, corner, row, value."""
    out = []
    pattern = f"{block or '*'}/*/*/*.json"
    for path in sorted(RESULTS.glob(pattern)):
        data = json.loads(path.read_text())
        blk, view, corner = path.parts[-4:-1]
        out.append({"block": blk, "view": view, "corner": corner, **data})
    return out


@dataclass(frozen=True)
class Unmet:
    """One entry of the unmet list: a row missed or not measured, or a deliverable not built."""
    kind: str  # "row" or "deliverable"
    id: str
    binding: bool
    text: str
    out_of_reach: bool = False  # a row shown out of reach: printed, with its best figure, but no release blocker


def named_test_exists(ref: str) -> bool:
    """Does `tests/<file>.py::<function>` name a test function defined at the top level of that file?"""
    import ast

    path, sep, name = (ref or "").partition("::")
    name = name.split("[", 1)[0]
    file = REPO / path
    if not sep or not name.startswith("test") or not path.startswith("tests/") or not file.is_file():
        return False
    try:
        tree = ast.parse(file.read_text())
    except SyntaxError:
        return False
    return any(isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name == name for node in tree.body)


def unmet_list(spec: Spec, results: list) -> list:
    """Every row missed or not measured at a corner and view the table holds it to, and every deliverable not built
    (no test named, or the named test does not exist). Binding rows first, then stretch rows, then deliverables."""
    by_row = {}
    for res in results:
        by_row.setdefault(res["row"], []).append(res)
    rows = []
    for row in spec.rows.values():
        misses, unverified = [], []
        # a figure taken where the row is not held (a bench that measures at more corners than the row) is a report,
        # not a verdict of the row
        held = [r for r in by_row.get(row.id, []) if r["view"] in row.views and r["corner"] in row.corners]
        measured = {(r["view"], r["corner"]) for r in held}
        for res in held:
            if not spec.check(row.id, res["value"]).passed:
                misses.append(f"{res['view']}/{res['corner']}: {_fmt(res['value'], row.unit)}")
            elif (res.get("detail") or {}).get("unverified"):  # a pass its second method does not confirm
                unverified.append(f"{res['view']}/{res['corner']}: {_fmt(res['value'], row.unit)} "
                                  f"({res['detail']['unverified']})")
        missing = [f"{v}/{c}" for v in row.views for c in row.corners if (v, c) not in measured]
        parts = []
        if misses:
            parts.append(f"missed (limit {row.limit_text()}): " + ", ".join(misses))
        if unverified:
            parts.append("unverified (its second method disagrees): " + ", ".join(unverified))
        if missing:
            unbuilt = [n for n in row.needs if not spec.deliverables[n].tests]
            why = f" (needs {', '.join(unbuilt)}: not built)" if unbuilt else ""
            total = len(row.views) * len(row.corners)
            where = f"any of its {total} corner/view pairs" if len(missing) == total > 6 else _span(missing)
            parts.append(f"not measured at {where}{why}")
        if not parts:
            continue
        if row.out_of_reach:
            parts.append(f"out of reach: best figure {_fmt(row.out_of_reach['best'], row.unit)} after "
                         f"{len(row.out_of_reach['attempts'])} recorded attempts")
        rows.append(Unmet("row", row.id, row.binding, "; ".join(parts), bool(row.out_of_reach)))
    rows.sort(key=lambda e: not e.binding)
    built = []
    for item in spec.deliverables.values():
        missing = [ref for ref in item.tests if not named_test_exists(ref)]
        if not item.tests:
            built.append(Unmet("deliverable", item.id, False, f"not built: {item.what}"))
        elif missing:
            built.append(Unmet("deliverable", item.id, False, f"names a test that does not exist: {missing[0]}"))
    return rows + built


def _span(cells: list) -> str:
    """'schematic/tt, schematic/ss_cold, ...', shortened when it covers many corners."""
    return ", ".join(cells) if len(cells) <= 6 else f"{', '.join(cells[:3])} and {len(cells) - 3} more"


def release_blockers(spec: Spec, results: list) -> list:
    """What stops a release: every unmet entry but rows shown out of reach. A release is cut only when empty."""
    return [e for e in unmet_list(spec, results) if not e.out_of_reach]


def check_release(spec: Spec, results: list) -> None:
    """A release named in the table (`release:`) stands only when nothing blocks it; raises otherwise."""
    blockers = release_blockers(spec, results)
    if spec.release and blockers:
        raise SlopePairError(f"release {spec.release} cannot be cut: the unmet list holds {len(blockers)} entries "
                             f"(first: {blockers[0].id})")


def format_unmet(entries: list) -> str:
    lines = ["UNMET LIST (rows of spec/spec.yaml not met or not measured, deliverables not built)"]
    if not entries:
        lines.append("  (empty)")
    for entry in entries:
        if entry.kind == "row":
            kind = "BINDING" if entry.binding else "stretch"
            if entry.out_of_reach:
                kind += ", out of reach"
        else:
            kind = "not built"
        lines.append(f"  [{kind}] {entry.id}: {entry.text}")
    return "\n".join(lines)
