"""DRC with Magic (the kit's drc(full) style) and with KLayout (the kit's sky130A_mr.drc deck), and their parsers.

Neither tool's exit code says whether the layout is clean: both runners count the error boxes in the report.
The parsers are kept apart from the runners so they can be tested on stored reports.
"""
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SlopePairError
from ..kit import PDK_NAME, require_kit
from ._proc import fresh_outputs, last_error_line, run_logged
from .magic import load_cell_tcl, run_magic, tcl_quote

# Magic marks an error on the outside of the failing edge, so an error at the cell's edge lies outside its bounding
# box; `drc check` and `drc listall why` only see what is under the box. Grow the box well past every rule distance.
MAGIC_DRC_HALO_UM = 5.0

MAGIC_REPORT_HEAD = "# slope_pair magic drc report: rule<TAB>llx lly urx ury (um)"
# The report's second line, written from Magic's own state after the check: the cell it checked and the DRC style.
MAGIC_REPORT_CELL = "# cell"
MAGIC_DRC_STYLE = "drc(full)"
MAGIC_REPORT_END = "# end"

KLAYOUT_DECK_NAME = f"{PDK_NAME}_mr.drc"

# Rule categories the deck declares in its report whenever a group of its checks runs, whether or not any finds an
# error (sky130A_mr.drc: its FEOL, BEOL and OFFGRID sections, and the floating-metal rules inside BEOL). A report
# without them comes from a run that did not check that group, however clean it reads.
KLAYOUT_GROUP_CATEGORIES = {
    "feol": ("dnwell.2", "nwell.1", "difftap.1", "poly.1a", "licon.1", "nsdm.1", "psdm.1"),
    "beol": ("li.1", "ct.1", "m1.1", "m2.1", "m3.1", "m4.1", "m5.1", "via4.1"),
    "offgrid": ("nwell_OFFGRID", "diff_OFFGRID", "poly_OFFGRID", "m1_OFFGRID", "m5_OFFGRID"),
    "floating_met": ("m1.x", "m2.x", "m3.x", "m4.x", "m5.x"),
}


def klayout_groups(switches: dict = None) -> tuple:
    """The groups of KLAYOUT_GROUP_CATEGORIES the deck switches (KLAYOUT_DECK_SWITCHES unless given) turn on."""
    switches = KLAYOUT_DECK_SWITCHES if switches is None else switches
    return tuple(g for g in KLAYOUT_GROUP_CATEGORIES if switches.get(g) == 1)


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
drc style {MAGIC_DRC_STYLE}
drc check
drc catchup
set sp_scale [cif scale out]
set sp_f [open {tcl_quote(partial)} w]
puts $sp_f {{{MAGIC_REPORT_HEAD}}}
puts $sp_f "{MAGIC_REPORT_CELL} [cellname list self] style [drc list style]"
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
    return _with_report(parse_magic_drc(report.read_text(errors="replace"), cell), report)


def parse_magic_drc(text: str, cell: str) -> DrcResult:
    """Count the error boxes of a Magic DRC report written by magic_drc() on `cell`. The report must say Magic checked
    that cell in the drc(full) style and end with its box count; anything else (missing header, another cell or
    style, a cut-off or garbled report) is a one-line error, never a clean result."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != MAGIC_REPORT_HEAD:
        raise SlopePairError("magic drc report: missing header (not a report written by magic_drc)")
    checked = f"{MAGIC_REPORT_CELL} {cell} style {MAGIC_DRC_STYLE}"
    if len(lines) < 2 or lines[1] != checked:
        got = lines[1][:80] if len(lines) > 1 else "nothing"
        raise SlopePairError(f"magic drc report: line 2 is {got!r}, not {checked!r} (drc did not run on {cell} in "
                             f"{MAGIC_DRC_STYLE})")
    ends = [l for l in lines if l.startswith(MAGIC_REPORT_END)]
    if len(ends) != 1 or lines[-1] != ends[0]:
        raise SlopePairError("magic drc report: cut off (no end line)")
    declared = ends[0][len(MAGIC_REPORT_END):].strip()
    rules = Counter()
    for number, line in enumerate(lines[2:-1], start=3):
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
    result = parse_lyrdb(partial, cell)
    partial.rename(report)
    return _with_report(result, report)


def parse_lyrdb(path: Path, cell: str, groups: tuple = None) -> DrcResult:
    """Count the items of a KLayout report database of the kit deck on `cell`, by category.

    The report must prove the deck ran: written by KLAYOUT_DECK_NAME, its top cell `cell`, and every category the
    deck declares for each group it was asked to run (`groups`, default klayout_groups()) listed, items or none.
    An absent, empty, cut or malformed file, another deck's or cell's report, a missing group, or an item of an
    undeclared category is a one-line error, never a clean result."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"lyrdb {path}: no such file")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise SlopePairError(f"lyrdb {path.name}: malformed XML ({exc})") from None
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise SlopePairError(f"lyrdb {path.name}: not a KLayout report database (root <{root.tag}>)")
    generator = (root.findtext("generator") or "").strip()
    if KLAYOUT_DECK_NAME not in generator:
        raise SlopePairError(f"lyrdb {path.name}: not written by the {KLAYOUT_DECK_NAME} deck "
                             f"(generator {generator[:80]!r})")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise SlopePairError(f"lyrdb {path.name}: top cell {top!r}, not {cell!r}")
    declared = set(_category_names(root.find("categories")))
    for group in klayout_groups() if groups is None else groups:
        missing = [c for c in KLAYOUT_GROUP_CATEGORIES[group] if c not in declared]
        if missing:
            raise SlopePairError(f"lyrdb {path.name}: the deck's {group} checks did not run (no category "
                                 f"{', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''})")
    rules = Counter()
    for item in root.find("items").findall("item"):
        category = item.findtext("category")
        if category is None:
            raise SlopePairError(f"lyrdb {path.name}: an item has no category")
        name = category.strip().strip("'")
        if name not in declared:
            raise SlopePairError(f"lyrdb {path.name}: an item of category {name!r}, which the report does not declare")
        rules[name] += 1
    return DrcResult(sum(rules.values()), dict(rules))


def _category_names(categories, prefix: str = "") -> list:
    """Every category's name in a lyrdb <categories> element; a sub-category as parent.child, as items name it."""
    names = []
    for category in categories.findall("category") if categories is not None else []:
        name = prefix + (category.findtext("name") or "").strip().strip("'")
        names.append(name)
        names += _category_names(category.find("categories"), name + ".")
    return names


def _with_report(result: DrcResult, report: Path) -> DrcResult:
    return DrcResult(result.count, result.by_rule, report)
