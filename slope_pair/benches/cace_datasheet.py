"""The comparator's CACE datasheet, written from spec/spec.yaml and the bench settings in comparator.py.

One source of truth: the limits and corners come from the spec table, the method settings from comparator.py, so
CACE and our driver run the same benches with the same numbers. CACE evaluates a parameter's conditions as a product,
so each (bench, corner) is one parameter with the corner's process, temperature and supply fixed.

Binding rows fail CACE (exit 2) when missed; stretch rows carry their limit with `fail: false`, as they gate nothing.
CACE runs the quick forms: static current, decisions, and a short offset Monte Carlo (CACE_OFFSET_SAMPLES draws, no
ramps, seeded like our first offset job of the corner, so its draws are the first of ours); the Monte Carlo figures
of record (the spec's samples.ci or samples.full draws a corner) come from slope_pair.benches.comparator.

A `below` row's strict limit reaches CACE, whose maximum is inclusive, as the largest float under it (cace_maximum).
CACE's summary of a run is read by read_cace_summary (every row of the datasheet, or one clear error line).

    python -m slope_pair.benches.cace_datasheet --write   # regenerate blocks/comparator/cace/comparator_pair.yaml
    python -m slope_pair.benches.cace_datasheet --check   # exit 1 when the file is not what the spec gives
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import BLOCKS
from ..errors import SlopePairError
from ..ngspice import SPICEINIT
from ..runs import write_atomic
from ..spec import Spec
from . import comparator as C

CACE_DIR = BLOCKS / "comparator" / "cace"
DATASHEET = CACE_DIR / "comparator_pair.yaml"
SPICEINIT_FILE = CACE_DIR / "spiceinit"  # CACE's own .spiceinit lacks num_threads=1
CACE_OFFSET_SAMPLES = 4

# Each CACE parameter family: its bench, the columns of the file CACE reads (None = not a result) and the spec row
# each named result is held to.
FAMILIES = {
    "static_current": {
        "template": C.STATIC_TB, "mismatch": False,
        "variables": [None, "i_static", "i_static_gmin_check", "i_static_tran"],
        "rows": {"i_static": "cmp.static_current", "i_static_tran": "cmp.static_current"},
        "what": "static supply current, clock stopped low, per sel (operating point; and a transient that clocks four "
                "cycles and idles, averaged late in the idle)",
    },
    "decisions": {
        "template": C.DECISION_TB, "mismatch": False,
        "variables": ["decision_errors", "decision_time", "energy_per_decision", None, "offset_systematic",
                      "energy_per_decision_p"],
        "rows": {"decision_errors": "cmp.decision_errors", "decision_time": "cmp.decision_time",
                 "energy_per_decision": "cmp.energy_per_decision", "offset_systematic": "cmp.offset_systematic",
                 "energy_per_decision_p": "cmp.energy_per_decision_p"},
        "what": "decisions 1 mV apart over the vcm grid: wrong ones, worst clk-to-done time, energy at mid-rail and "
                "worst over the pFET half's points, largest nominal offset",
    },
    "offset_mc": {
        "template": C.OFFSET_TB, "mismatch": True,
        "variables": ["sigma_n", "sigma_p", "sigma_diff", None, None, None, None, "invalid_searches", None,
                      "sigma_diff_untrimmed", None, None, "invalid_calibrations"],
        "rows": {"sigma_n": "cmp.offset_sigma_n", "sigma_p": "cmp.offset_sigma_p",
                 "sigma_diff": "cmp.offset_sigma_diff"},
        "what": "untrimmed offset sigma by bisection, checked by fixed inputs, and sigma(Vos,n - Vos,p) of the "
                f"residuals after each half's trim calibration, a short Monte Carlo of {CACE_OFFSET_SAMPLES} draws (ours: "
                "the spec's samples.ci in CI, samples.full in make signoff-long)",
    },
}

PINS = {
    "VDD": ("power", "inout", "supply"), "VSS": ("ground", "inout", "ground"),
    "inp": ("signal", "input", "positive input"), "inn": ("signal", "input", "negative input"),
    "clk": ("signal", "input", "clock: low = reset, high = decide"),
    "sel": ("signal", "input", "1 = nFET half decides, 0 = pFET half"),
    "outp": ("signal", "output", "1 when inp > inn"), "outn": ("signal", "output", "1 when inp < inn"),
    "done": ("signal", "output", "outp OR outn"),
    **{f"t{h}{i}": ("signal", "input", f"{'nFET' if h == 'n' else 'pFET'} half's trim bit {i} (code = sum t_i 2^i; a "
                                      "higher code lowers that half's offset; 32 untrimmed)")
       for h in "np" for i in range(C.TRIM_PORTS)},
}


def bench_values(family: str, corner, spec: Spec) -> dict:
    """Every placeholder of the family's bench (not CACE's reserved names), as strings."""
    values = {**C.corner_values(corner, mismatch=FAMILIES[family]["mismatch"])}
    if family == "static_current":
        values.update(C._values({**C.CLOCK, **C.NUMERICS, **C.LOAD, **C.IDLE_BISECT, **C.STATIC}))
    elif family == "decisions":
        values.update(C._values({**C.CLOCK, **C.NUMERICS, **C.LOAD, **C.DECISION}))
        values.update(C._values(C.decision_conditions(spec)))
        values["lsb_bits"] = str(spec.lsb_bits)
    else:
        # the schematic's probes: CACE netlists the same schematic, with the DUT as instance x1
        values = C.offset_values(corner, spec, CACE_OFFSET_SAMPLES, C.job_seed(spec.seed, corner.name, 0), 0,
                                 C.SCHEMATIC_PROBES)
    return values


def cace_maximum(row) -> float:
    """The `maximum` CACE is given for a row with an upper limit. CACE 2.13 fails a maximum only when the figure is
    greater than it (cace/parameter/parameter.py, evaluate_result: `result > value`), so its maximum is inclusive. A
    `below` row is strict (a figure equal to the limit fails, spec/spec.yaml), so CACE gets the largest float under
    the limit: a figure equal to the limit is then greater than CACE's maximum and fails, as Row.passes says."""
    return math.nextafter(row.max, -math.inf) if row.sense == "below" else row.max


def limit_entry(row) -> dict:
    """The row's limits as CACE reads them (minimum inclusive, maximum as cace_maximum gives it); a stretch row gates
    nothing (spec.yaml), so CACE shows its limit with `fail: false`."""
    entry = {}
    maximum = cace_maximum(row) if row.max is not None else None
    for side, value in (("minimum", row.min), ("maximum", maximum)):
        if value is not None:
            entry[side] = {"value": value} if row.binding else {"value": value, "fail": False}
    return entry


def datasheet(spec: Spec = None) -> dict:
    spec = spec or Spec()
    corners = spec.corner_set("ci")
    params = {}
    for family, fam in FAMILIES.items():
        for corner in corners:
            rows = {var: spec.rows[row_id] for var, row_id in fam["rows"].items()}
            if any(corner.name not in r.corners or "schematic" not in r.views for r in rows.values()):
                continue
            params[f"{family}_{corner.name}"] = parameter(family, fam, corner, rows, SPICEINIT_FILE.name,
                                                          bench_values(family, corner, spec))
    return document("comparator_pair",
                    "Rail-to-rail clocked comparator pair (nFET and pFET StrongARM halves, chosen by sel) of slope-pair",
                    "comparator", PINS, params)


# ---------------------------------------------------------------- the one shape of every block's CACE datasheet
def parameter(family: str, fam: dict, corner, rows: dict, spiceinit_name: str, values: dict) -> dict:
    """One CACE parameter: a bench family (its `what`, `template`, `variables`) at one corner, the spec rows it
    reports (variable -> row) with their limits, the bench's settings as typical conditions."""
    return {
        "display": f"{family.replace('_', ' ')} at {corner.name}",
        "description": (f"{fam['what']}; corner {corner.name} ({corner.process}, {corner.temp:g} degC, "
                        f"{corner.vdd:g} V); spec rows " + ", ".join(sorted({r.id for r in rows.values()}))),
        "spec": {var: {"display": f"{row.id} ({row.unit})", **limit_entry(row)} for var, row in rows.items()},
        "tool": {"ngspice": {
            "template": fam["template"].name, "format": "ascii", "suffix": ".data",
            "variables": list(fam["variables"]), "spiceinit_path": f"cace/{spiceinit_name}"}},
        "conditions": {name: {"typical": value} for name, value in values.items()},
    }


def held_parameters(families: dict, spec: Spec, values, spiceinit_name: str) -> dict:
    """{family_corner: parameter} of every bench family at every CI corner where any of its rows is held on the
    schematic (those rows only); values(family, corner) gives the bench's placeholders."""
    params = {}
    for family, fam in families.items():
        for corner in spec.corner_set("ci"):
            rows = {var: spec.rows[r] for var, r in fam["rows"].items()
                    if corner.name in spec.rows[r].corners and "schematic" in spec.rows[r].views}
            if rows:
                params[f"{family}_{corner.name}"] = parameter(family, fam, corner, rows, spiceinit_name,
                                                              values(family, corner))
    return params


def write_or_check(write: bool, files: dict, command: str) -> int:
    """A generated datasheet and its spiceinit ({path: wanted text}): write them (exit 0), or exit 1 naming the first
    that is missing or differs, with the command that writes them."""
    if write:
        for path, text in files.items():
            write_atomic(path, text)
            print(f"wrote {path}")
        return 0
    stale = [p for p, want in files.items() if not Path(p).is_file() or Path(p).read_text() != want]
    if stale:
        print(f"out of date: {stale[0]} (run {command})", file=sys.stderr)
        return 1
    return 0


def document(cell: str, description: str, build_name: str, pins: dict, params: dict) -> dict:
    """A block's CACE datasheet: its cell, pins (name -> (type, direction, description)) and parameters; netlists and
    runs under build/cace/<build_name>/."""
    return {
        "name": cell,
        "description": description,
        "PDK": "sky130A",
        "cace_format": 5.2,
        "authorship": {"designer": "slope-pair", "company": "slope-pair", "license": "Apache-2.0"},
        "paths": {"root": "..", "schematic": "xschem", "templates": "cace/templates",
                  "netlist": f"../../build/cace/{build_name}/netlist", "runs": f"../../build/cace/{build_name}/runs"},
        "pins": {name: {"display": name, "description": desc, "type": kind, "direction": direction}
                 for name, (kind, direction, desc) in pins.items()},
        "default_conditions": {},
        "parameters": params,
    }


def generated_text(command: str, settings: str, yaml_name: str, doc: dict) -> str:
    """The committed file: a header naming the command that wrote it and where its settings live, then the YAML."""
    header = (f"# GENERATED by `{command}` from spec/spec.yaml (limits, corners)\n"
              f"# and {settings} (bench settings). Do not edit; tests check it is up to date.\n"
              f"# Run from this folder: cace {yaml_name} -s schematic --no-progress-bar --no-plot -j 2\n")
    return header + yaml.safe_dump(doc, sort_keys=False, default_flow_style=False, width=118)


def text(spec: Spec = None) -> str:
    return generated_text("python -m slope_pair.benches.cace_datasheet --write", "slope_pair/benches/comparator.py",
                          DATASHEET.name, datasheet(spec))


# --------------------------------------------------------------------------------------- CACE's summary.md
# The summary CACE 2.13 writes into its run folder (RUN_<tag>/summary.md; cace/common/cace_write.py, markdown_summary):
# a title naming the datasheet, the netlist source, and a table of one row for each named result of each parameter,
# in the datasheet's order, a parameter CACE did not run included (status Skip).
SUMMARY_COLUMNS = ("Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target", "Typ Value", "Max Limit",
                   "Max Value", "Status")
# CACE's statuses as the summary prints them (cace/parameter/parameter.py, ResultType.__str__).
SUMMARY_STATUSES = {"Pass ✅": "pass", "Fail ❌": "fail", "Skip 🟧": "skip", "Error ❗": "error",
                    "Unknown ❓": "unknown", "Cancel 🟧": "cancel"}
_EMPTY_CELL = "\u200b"  # CACE writes an empty cell as one zero-width space
_SIDES = (("minimum", 3, 4), ("typical", 5, 6), ("maximum", 7, 8))  # limit and value cells of each side


@dataclass(frozen=True)
class SummaryRow:
    parameter: str
    result: str  # the named result (a bench column)
    status: str  # a value of SUMMARY_STATUSES
    values: dict  # {side: figure} of every side the spec limits, when CACE evaluated the row (pass or fail)


def read_cace_summary(path: Path, sheet: dict) -> list:
    """The rows of CACE's summary.md of the datasheet `sheet` (as loaded from its YAML), checked against it: every
    parameter's every named result in the sheet's order, each row's limits the sheet's, each status one CACE prints,
    each evaluated row's figures numbers. A missing summary, another datasheet's, a parameter or result absent, an
    unparsed line or cell is a one-line error, never a pass."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"CACE wrote no summary {path}")
    lines = [(n, l.strip()) for n, l in enumerate(path.read_text(errors="replace").splitlines(), 1) if l.strip()]
    title = f"# CACE Summary for {sheet.get('name')}"
    if len(lines) < 4 or lines[0][1] != title or not lines[1][1].startswith("**netlist source**:"):
        raise SlopePairError(f"{path.name}: not CACE's summary of {sheet.get('name')} (no `{title}` and netlist "
                             f"source at its head)")
    header = _cells(lines[2], path.name)
    if tuple(header) != SUMMARY_COLUMNS or not all(re.fullmatch(r":?-+:?", c) for c in _cells(lines[3], path.name)):
        raise SlopePairError(f"{path.name}:{lines[2][0]}: not CACE's summary table header")
    expected = [(name, var, entry, param) for name, param in sheet["parameters"].items()
                for var, entry in param["spec"].items()]
    body = lines[4:]
    rows = [_summary_row(line, want, path.name) for line, want in zip(body, expected)]
    if len(body) < len(expected):
        name, var = expected[len(body)][:2]
        raise SlopePairError(f"{path.name}: no row for parameter {name} result {var} (cut, or not this datasheet's "
                             f"summary)")
    if len(body) > len(expected):
        _cells(body[len(expected)], path.name)
        raise SlopePairError(f"{path.name}:{body[len(expected)][0]}: a row the datasheet does not have")
    return rows


def _cells(line: tuple, name: str) -> list:
    number, text = line
    if not (text.startswith("|") and text.endswith("|")):
        raise SlopePairError(f"{name}:{number}: not a table row: {text[:80]!r}")
    cells = [c.strip().replace(_EMPTY_CELL, "") for c in text[1:-1].split("|")]
    if len(cells) != len(SUMMARY_COLUMNS):
        raise SlopePairError(f"{name}:{number}: {len(cells)} cells, not {len(SUMMARY_COLUMNS)}: {text[:80]!r}")
    return cells


def _summary_row(line: tuple, want: tuple, name: str) -> SummaryRow:
    number = line[0]
    cells = _cells(line, name)
    parameter, result, entry, param = want
    tool = param["tool"] if isinstance(param["tool"], str) else next(iter(param["tool"]))
    if cells[:3] != [entry.get("display", param.get("display")), tool, result]:
        raise SlopePairError(f"{name}:{number}: row {cells[:3]}, not parameter {parameter} result {result}")
    status = SUMMARY_STATUSES.get(cells[9])
    if status is None:
        raise SlopePairError(f"{name}:{number}: unknown status {cells[9]!r} for {parameter} {result}")
    values = {}
    for side, limit_cell, value_cell in _SIDES:
        limit = entry.get(side, {}).get("value") if isinstance(entry.get(side), dict) else None
        if limit is None:
            if cells[limit_cell]:
                raise SlopePairError(f"{name}:{number}: a {side} limit {cells[limit_cell]!r} the datasheet does not "
                                     f"give {parameter} {result}")
            continue
        if _number(cells[limit_cell]) != limit:
            raise SlopePairError(f"{name}:{number}: {side} limit {cells[limit_cell]!r} of {parameter} {result} is "
                                 f"not the datasheet's {limit!r}")
        if status in ("pass", "fail"):
            value = _number(cells[value_cell])
            if value is None:
                raise SlopePairError(f"{name}:{number}: {side} figure {cells[value_cell]!r} of {parameter} {result} "
                                     f"is not a number")
            values[side] = value
        elif status == "skip" and cells[value_cell]:
            raise SlopePairError(f"{name}:{number}: {parameter} {result} skipped but has a figure "
                                 f"{cells[value_cell]!r}")
    return SummaryRow(parameter, result, status, values)


def _number(cell: str):
    try:
        value = float(cell)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def summary_failures(rows: list, ran) -> list:
    """What a summary says against a run of the parameters `ran`: each row of a parameter run that did not pass, and
    each row of a parameter not run that CACE did not skip. Empty: every parameter asked for ran and passed."""
    ran = set(ran)
    return ([f"{r.parameter} {r.result}: {r.status}" for r in rows if r.parameter in ran and r.status != "pass"]
            + [f"{r.parameter} {r.result}: {r.status}, not run" for r in rows
               if r.parameter not in ran and r.status != "skip"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--write", action="store_true")
    group.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)
    try:
        wanted = text()
    except SlopePairError as exc:
        print(str(exc), file=sys.stderr)
        return exc.exit_code
    return write_or_check(args.write, {DATASHEET: wanted, SPICEINIT_FILE: SPICEINIT},
                          "python -m slope_pair.benches.cace_datasheet --write")


if __name__ == "__main__":
    sys.exit(main())
