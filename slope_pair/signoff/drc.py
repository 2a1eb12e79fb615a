"""DRC with Magic (the kit's drc(full) style) and with KLayout (the kit's sky130A_mr.drc deck), and their parsers.

Neither tool's exit code says whether the layout is clean: both runners count the error boxes in the report.
The parsers are kept apart from the runners so they can be tested on stored reports.
"""
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SlopePairError
from ..kit import require_kit
from ._proc import fresh_outputs, last_error_line, run_logged
from .magic import load_cell_tcl, run_magic, tcl_quote

# Magic marks an error on the outside of the failing edge, so an error at the cell's edge lies outside its bounding
# box; `drc check` and `drc listall why` only see what is under the box. Grow the box well past every rule distance.
MAGIC_DRC_HALO_UM = 5.0

MAGIC_REPORT_HEAD = "# slope_pair magic drc report: rule<TAB>llx lly urx ury (um)"
MAGIC_REPORT_END = "# end"

# The deck checks nothing unless told to (FEOL and BEOL default to false); density is left out on purpose: it fails
# on any lone cell and is checked on a finished tile only.
KLAYOUT_DECK_SWITCHES = {"feol": 1, "beol": 1, "offgrid": 1, "floating_met": 1, "thr": 1}


@dataclass(frozen=True)
class DrcResult:
    count: int
    by_rule: dict = field(default_factory=dict)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        rules = ", ".join(f"{rule} x{n}" for rule, n in sorted(self.by_rule.items()))
        return f"{self.count} DRC errors" + (f" ({rules})" if rules else "")


# ---------------------------------------------------------------------------------------------------------- Magic
def magic_drc(mag_dir: Path, cell: str, out_dir: Path) -> DrcResult:
    """Run Magic's full DRC on <mag_dir>/<cell>.mag (whole hierarchy); report in out_dir/<cell>.magic_drc.txt."""
    out_dir, report, partial = fresh_outputs(out_dir, f"{cell}.magic_drc.txt", f".{cell}.magic_drc.txt.partial")
    body = load_cell_tcl(mag_dir, cell) + f"""\
box grow c {MAGIC_DRC_HALO_UM}um
drc euclidean on
drc style drc(full)
drc check
drc catchup
set sp_scale [cif scale out]
set sp_f [open {tcl_quote(partial)} w]
puts $sp_f {{{MAGIC_REPORT_HEAD}}}
set sp_n 0
foreach {{sp_why sp_boxes}} [drc listall why] {{
    set sp_why [string map {{"\\t" " " "\\n" " "}} $sp_why]
    foreach sp_b $sp_boxes {{
        set sp_um {{}}
        foreach sp_v $sp_b {{ lappend sp_um [format %.3f [expr {{$sp_v * $sp_scale}}]] }}
        puts $sp_f "$sp_why\\t$sp_um"
        incr sp_n
    }}
}}
puts $sp_f "{MAGIC_REPORT_END} $sp_n"
close $sp_f
file rename -force {tcl_quote(partial)} {tcl_quote(report)}
"""
    run_magic(body, out_dir, f"magic_drc_{cell}")
    if not report.is_file():
        raise SlopePairError(f"magic drc wrote no report {report}")
    return _with_report(parse_magic_drc(report.read_text()), report)


def parse_magic_drc(text: str) -> DrcResult:
    """Count the error boxes of a Magic DRC report written by magic_drc(); a cut-off report is an error."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != MAGIC_REPORT_HEAD:
        raise SlopePairError("magic drc report: missing header (not a report written by magic_drc)")
    ends = [l for l in lines if l.startswith(MAGIC_REPORT_END)]
    if len(ends) != 1 or lines[-1] != ends[0]:
        raise SlopePairError("magic drc report: cut off (no end line)")
    declared = ends[0][len(MAGIC_REPORT_END):].strip()
    rules = Counter()
    for number, line in enumerate(lines[1:-1], start=2):
        why, sep, box = line.partition("\t")
        if not sep or len(box.split()) != 4:
            raise SlopePairError(f"magic drc report: line {number} is not `rule<TAB>llx lly urx ury`: {line[:80]!r}")
        rules[why.strip()] += 1
    count = sum(rules.values())
    if not declared.isdigit() or int(declared) != count:
        raise SlopePairError(f"magic drc report: end line says {declared!r} boxes, report holds {count}")
    return DrcResult(count, dict(rules))


# -------------------------------------------------------------------------------------------------------- KLayout
def klayout_drc(gds: Path, cell: str, out_dir: Path) -> DrcResult:
    """Run the kit's KLayout deck (FEOL, BEOL, off-grid, floating metal; no density) on gds; report <cell>.lyrdb."""
    kit = require_kit()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SlopePairError(f"no GDS {gds}")
    out_dir, report, partial = fresh_outputs(out_dir, f"{cell}.lyrdb", f".{cell}.partial.lyrdb")
    cmd = ["klayout", "-b", "-r", kit.klayout_drc_deck, "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
           "-rd", f"report={partial}"]
    for name, value in KLAYOUT_DECK_SWITCHES.items():
        cmd += ["-rd", f"{name}={value}"]
    log = out_dir / f"klayout_drc_{cell}.log"
    code, text = run_logged(cmd, out_dir, log)
    if code != 0 or not partial.is_file():
        raise SlopePairError(f"klayout drc failed (exit {code}): {last_error_line(text)} (log: {log})")
    result = parse_lyrdb(partial)
    partial.rename(report)
    return _with_report(result, report)


def parse_lyrdb(path: Path) -> DrcResult:
    """Count the items of a KLayout report database, by category; an empty or malformed file is an error."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"lyrdb {path}: no such file")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise SlopePairError(f"lyrdb {path.name}: malformed XML ({exc})") from None
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise SlopePairError(f"lyrdb {path.name}: not a KLayout report database (root <{root.tag}>)")
    rules = Counter()
    for item in root.find("items").findall("item"):
        category = item.findtext("category")
        if category is None:
            raise SlopePairError(f"lyrdb {path.name}: an item has no category")
        rules[category.strip().strip("'")] += 1
    return DrcResult(sum(rules.values()), dict(rules))


def _with_report(result: DrcResult, report: Path) -> DrcResult:
    return DrcResult(result.count, result.by_rule, report)
