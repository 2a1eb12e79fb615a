"""LVS: Magic extracts the layout netlist, xschem netlists the schematic, netgen compares them; a strict parser judges.

netgen exits 0 whatever happens and says "Circuits match uniquely." even when device sizes differ, so the verdict is
read from comp.out and comp.json (see parse_netgen), and the subcircuit port lists are checked against the block's.
"""
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import xschem
from ..errors import SlopePairError
from ..kit import require_kit
from ._proc import fresh_outputs, last_error_line, run_logged
from .layout import LayoutBuild, as_block
from .magic import load_cell_tcl, run_magic, tcl_quote

MATCH_LINE = "Circuits match uniquely."
FINAL_PREFIX = "Final result:"


@dataclass(frozen=True)
class LvsResult:
    match: bool
    reasons: list = field(default_factory=list)
    comp_out: Path | None = None
    # Nets netgen reports as bad in the top cell (comp.json `badnets`), layout and schematic names together, sorted:
    # what a failure is about, so a planted short or open can be checked for its cause.
    bad_nets: tuple = ()

    def summary(self) -> str:
        return "LVS match" if self.match else "LVS FAIL: " + "; ".join(self.reasons)


# ---------------------------------------------------------------------------------------------------- extraction
def extract_lvs_netlist(mag_dir: Path, cell: str, out_dir: Path) -> Path:
    """Magic `ext2spice lvs` netlist of <mag_dir>/<cell>.mag (hierarchical) -> out_dir/<cell>.lvs.spice."""
    out_dir, spice, partial = fresh_outputs(out_dir, f"{cell}.lvs.spice", f".{cell}.lvs.partial.spice")
    ext_dir = out_dir / "ext"
    ext_dir.mkdir(parents=True, exist_ok=True)
    body = load_cell_tcl(mag_dir, cell) + f"""\
extract path {tcl_quote(ext_dir)}
extract all
ext2spice lvs
ext2spice -p {tcl_quote(ext_dir)} -o {tcl_quote(partial)}
"""
    run = run_magic(body, out_dir, f"extract_lvs_{cell}")
    _require_subckt(partial, cell, f"magic extraction (log: {run.log})")
    partial.rename(spice)
    return spice


# -------------------------------------------------------------------------------------------------------- netgen
def run_netgen(layout_spice: Path, schematic_spice: Path, cell: str, out_dir: Path) -> tuple[Path, Path]:
    """The one netgen runner: compare cell in the two netlists with the kit setup. Returns (comp.out, comp.json)
    paths; either may be absent when netgen failed (the parser reports that)."""
    kit = require_kit()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    comp_out = out_dir / "comp.out"
    comp_json = out_dir / "comp.json"
    for old in (comp_out, comp_json):
        old.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
           f"{Path(schematic_spice).resolve()} {cell}", kit.netgen_setup, comp_out.name, "-json"]
    code, text = run_logged(cmd, out_dir, out_dir / "netgen.log")
    if code != 0 and not comp_out.is_file():
        raise SlopePairError(f"netgen exited {code}: {last_error_line(text)} (log: {out_dir / 'netgen.log'})")
    return comp_out, comp_json


def parse_netgen(comp_out: Path, comp_json: Path, cell: str, ports) -> LvsResult:
    """Judge a netgen run from its comp.out and comp.json.

    What a real run writes must be there, or the reader raises one SlopePairError line (missing, empty, cut or
    garbled, or the two files of different runs): comp.out holds the top cell's `Subcircuit summary:` (both sides
    named `cell`, each with its device and net counts), then netgen's verdict on it (`Netlists ...`), then a
    `Final result:` line; comp.json holds the top cell's record, whose device and net counts are the summary's.

    The run passes only when: the last `Final result:` line says exactly `Circuits match uniquely.`; the top cell's
    verdict is a match; no property errors; no pin list altered or unmatched; the top-cell JSON record has empty
    badnets, badelements and properties; and both circuits' pins are exactly the block's ports. Every failed
    condition is one reason."""
    comp_out, comp_json = Path(comp_out), Path(comp_json)
    lines = _comp_out_lines(comp_out)
    top = _top_record(comp_json, cell)
    summary = _top_summary(lines, cell, comp_out.name)
    verdict, final = _verdict_and_final(lines, summary.end, cell, comp_out.name)
    _require_agreement(summary, top, comp_out.name, comp_json.name)
    reasons = []
    if final != MATCH_LINE:
        reasons.append(f"final result: {final}")
    if not verdict.startswith(VERDICT_MATCH):
        reasons.append(f"top cell {cell}: {verdict}")
    if any("Property errors were found" in l or "with property errors" in l for l in lines):
        reasons.append(f"property errors ({_property_lines(lines)})")
    if any("altered to match" in l for l in lines):
        reasons.append("pin lists altered to match")
    if any("with port errors" in l for l in lines):
        reasons.append("netgen found port errors")
    # Any cell, not only the top: a subcell's pin that matches nothing still leaves "Circuits match uniquely." at the
    # end once netgen has worked around it.
    reasons += [f"pin mismatch in {owner}: layout {left!r} vs schematic {right!r}"
                for owner, left, right in _pin_rows(lines) if left.startswith("(no") or right.startswith("(no")]
    json_reasons, bad_nets = _json_reasons(top, comp_json.name, ports)
    reasons += json_reasons
    return LvsResult(not reasons, reasons, comp_out, bad_nets)


# netgen's verdict on one compared cell, printed after the cell's summary ("Netlists match uniquely.", "Netlists match
# with 2 symmetries.", "Netlists match uniquely with property errors.", "Netlists do not match.").
VERDICT_PREFIX = "Netlists "
VERDICT_MATCH = "Netlists match"
NETGEN_COLUMN = 42  # characters of text a comp.out column holds (then a space and the bar)
_COUNT = re.compile(r"^Number of (devices|nets): (\d+)(?: \*\*Mismatch\*\*)?$")


@dataclass(frozen=True)
class _Summary:
    """The top cell's `Subcircuit summary:` table: {"devices": (layout, schematic), "nets": (layout, schematic)}."""
    counts: dict
    end: int  # index of the table's closing line


def _comp_out_lines(comp_out: Path) -> list:
    if not comp_out.is_file():
        raise SlopePairError(f"netgen wrote no {comp_out.name} ({comp_out}): a wrong cell name or an unreadable "
                             f"netlist")
    lines = [l.strip() for l in comp_out.read_text(errors="replace").splitlines()]
    if not any(lines):
        raise SlopePairError(f"{comp_out.name} is empty ({comp_out})")
    return lines


def _two_sides(line: str) -> tuple | None:
    """(layout, schematic) halves of a two-column comp.out row, or None when the row has no column bar."""
    left, bar, right = line.partition("|")
    return (left.strip(), right.strip()) if bar else None


def _top_summary(lines: list, cell: str, name: str) -> _Summary:
    """The last `Subcircuit summary:` table whose both sides name `cell`, with both sides' device and net counts."""
    # netgen cuts a column's text at NETGEN_COLUMN characters, so a long cell name stands cut in the header.
    wanted = [f"circuit {n}: {cell}".lower()[:NETGEN_COLUMN] for n in (1, 2)]
    heads = []
    for i, line in enumerate(lines[:-1]):
        sides = _two_sides(lines[i + 1]) if line == "Subcircuit summary:" else None
        if sides and [s.lower() for s in sides] == wanted:
            heads.append(i)
    if not heads:
        raise SlopePairError(f"{name} holds no subcircuit summary of cell {cell} (cut, or not netgen's comparison "
                             f"of {cell})")
    head = heads[-1]
    counts = {}
    for i in range(head + 3, len(lines)):
        row = lines[i]
        if row.startswith("---") and "|" not in row:
            missing = sorted({"devices", "nets"} - set(counts))
            if missing:
                raise SlopePairError(f"{name}: the summary of cell {cell} has no {' or '.join(missing)} count "
                                     f"(line {head + 1})")
            return _Summary(counts, i)
        sides = _two_sides(row)
        if sides is None:
            raise SlopePairError(f"{name}:{i + 1}: not a row of the summary of cell {cell}: {row[:80]!r}")
        found = [_COUNT.match(s) for s in sides]
        if any(found):
            if not all(found) or found[0].group(1) != found[1].group(1):
                raise SlopePairError(f"{name}:{i + 1}: unreadable count row {row[:80]!r}")
            counts[found[0].group(1)] = (int(found[0].group(2)), int(found[1].group(2)))
    raise SlopePairError(f"{name} is cut inside the summary of cell {cell} (line {head + 1})")


def _verdict_and_final(lines: list, after: int, cell: str, name: str) -> tuple:
    """(netgen's verdict on the top cell, the last `Final result:` text); both must follow the top cell's summary."""
    verdicts = [l for l in lines[after + 1:] if l.startswith(VERDICT_PREFIX)]
    finals = [(i, l[len(FINAL_PREFIX):].strip()) for i, l in enumerate(lines) if l.startswith(FINAL_PREFIX)]
    if not finals:
        raise SlopePairError(f"{name} has no `{FINAL_PREFIX}` line (cut before netgen's verdict)")
    if finals[-1][0] < after:
        raise SlopePairError(f"{name}: the last `{FINAL_PREFIX}` line comes before the summary of cell {cell} "
                             f"(cut after the top cell's comparison)")
    if not verdicts:
        raise SlopePairError(f"{name} holds no verdict (`{VERDICT_PREFIX}...`) on cell {cell}")
    return verdicts[0], finals[-1][1]


def _top_record(comp_json: Path, cell: str) -> dict:
    """The top cell's record of comp.json (the last one naming `cell` on both sides), its counts readable."""
    if not comp_json.is_file():
        raise SlopePairError(f"netgen wrote no {comp_json.name} ({comp_json})")
    try:
        records = json.loads(comp_json.read_text(errors="replace"))
    except json.JSONDecodeError as exc:
        raise SlopePairError(f"{comp_json.name} is not JSON ({exc.msg}, line {exc.lineno})") from None
    if not isinstance(records, list):
        raise SlopePairError(f"{comp_json.name} is not netgen's list of cell records")
    tops = [r for r in records if isinstance(r, dict) and isinstance(r.get("name"), list)
            and [str(n).lower() for n in r["name"]] == [cell.lower()] * 2]
    if not tops:
        raise SlopePairError(f"{comp_json.name} has no record for cell {cell}")
    top = tops[-1]
    devices, nets = top.get("devices"), top.get("nets")
    if not (isinstance(devices, list) and len(devices) == 2 and all(
            isinstance(side, list) and all(isinstance(d, list) and len(d) == 2 and isinstance(d[1], int) for d in side)
            for side in devices)):
        raise SlopePairError(f"{comp_json.name}: the record of cell {cell} has no readable device list")
    if not (isinstance(nets, list) and len(nets) == 2 and all(isinstance(n, int) for n in nets)):
        raise SlopePairError(f"{comp_json.name}: the record of cell {cell} has no readable net counts")
    for key in ("badnets", "badelements", "properties", "pins"):
        if key in top and not isinstance(top[key], list):
            raise SlopePairError(f"{comp_json.name}: `{key}` of cell {cell} is not a list")
    return top


def _require_agreement(summary: _Summary, top: dict, out_name: str, json_name: str) -> None:
    """comp.out's summary and comp.json's record count the same devices and nets on each side (one netgen run)."""
    from_json = {"devices": tuple(sum(d[1] for d in side) for side in top["devices"]), "nets": tuple(top["nets"])}
    for key in ("devices", "nets"):
        if summary.counts[key] != from_json[key]:
            raise SlopePairError(f"{out_name} and {json_name} disagree: {key} {summary.counts[key]} vs "
                                 f"{from_json[key]} (not the same netgen run)")


def _property_lines(lines: list) -> str:
    """The first few property mismatches, as netgen states them (`<inst> vs. <inst>: w circuit1: 1.5 circuit2: 1`)."""
    hits = []
    for i, line in enumerate(lines):
        if "circuit1:" in line and "circuit2:" in line:
            owner = lines[i - 1] if i and lines[i - 1].endswith(":") else ""
            hits.append(" ".join(f"{owner} {line}".split()))
    return "; ".join(hits[:4]) or "see comp.out"


def _pin_rows(lines: list) -> list:
    """(cell, layout pin, schematic pin) rows of every `Subcircuit pins:` table in comp.out."""
    rows = []
    for i, line in enumerate(lines):
        if line != "Subcircuit pins:" or i + 3 >= len(lines):
            continue
        header = lines[i + 1].split("|")[0].split()
        owner = header[2] if len(header) >= 3 and header[:2] == ["Circuit", "1:"] else "?"
        for row in lines[i + 3:]:
            if row.startswith("---") or "|" not in row:
                break
            left, right = row.split("|", 1)
            rows.append((owner, left.strip(), right.strip()))
    return rows


def _json_reasons(top: dict, name: str, ports) -> tuple[list, tuple]:
    """(reasons, bad net names) from the top cell's record of comp.json."""
    reasons = []
    for key in ("badnets", "badelements", "properties"):
        if top.get(key):
            reasons.append(f"top cell {key}: {len(top[key])} entries")
    bad_nets = _bad_net_names(top.get("badnets") or [])
    if bad_nets:
        reasons.append(f"nets netgen reports as bad: {', '.join(bad_nets)}")
    pins = top.get("pins")
    if not pins or len(pins) != 2 or not all(isinstance(side, list) for side in pins):
        reasons.append(f"{name}: the top cell record lists no pins")
    else:
        want = sorted(ports)
        for side, names in zip(("layout", "schematic"), pins):
            got = sorted(str(n) for n in names)
            if got != want:
                extra = sorted(set(got) - set(want))
                lost = sorted(set(want) - set(got))
                reasons.append(f"{side} pins differ from the block's ports (extra {extra}, missing {lost})")
    return reasons, bad_nets


# netgen's placeholder for the side of a mismatch that has no net.
_NO_NET = "(no matching net)"


def _bad_net_names(badnets: list) -> tuple:
    """Net names of comp.json `badnets`: a list of mismatch groups, each [layout side, schematic side], each side a
    list of [net name, fanout list]. Both sides' names, sorted, without netgen's "(no matching net)"."""
    names = set()
    for group in badnets:
        for side in group if isinstance(group, list) else []:
            for entry in side if isinstance(side, list) else []:
                if isinstance(entry, list) and entry and isinstance(entry[0], str) and entry[0] != _NO_NET:
                    names.add(entry[0])
    return tuple(sorted(names))


# --------------------------------------------------------------------------------------------- netlist port lists
def subckt_ports(spice: Path, cell: str) -> list:
    """The port list of `.subckt <cell>` in a SPICE file (continuation lines joined); raises if there is none."""
    if not Path(spice).is_file():
        raise SlopePairError(f"no netlist {Path(spice).name} ({spice})")
    joined = []
    for raw in Path(spice).read_text(errors="replace").splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise SlopePairError(f"{Path(spice).name} holds no `.subckt {cell}`")


def _require_subckt(spice: Path, cell: str, what: str) -> None:
    if not Path(spice).is_file():
        raise SlopePairError(f"{what} wrote no netlist {Path(spice).name}")
    subckt_ports(spice, cell)


def port_order_reasons(spice: Path, cell: str, ports, side: str) -> list:
    got = subckt_ports(spice, cell)
    return [] if got == list(ports) else [f"{side} subckt ports {got} are not the block's {list(ports)}"]


# ------------------------------------------------------------------------------------------------------ the gate
def check_lvs(block, layout: LayoutBuild, out_dir: Path, schematic: Path | None = None) -> LvsResult:
    """Full LVS of a built layout against the block's schematic (or `schematic`, an .sch or a .spice netlist)."""
    block = as_block(block)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    layout_spice = extract_lvs_netlist(layout.mag_dir, layout.cell, out_dir)
    source = Path(schematic) if schematic else block.schematic
    if source.suffix == ".sch":
        schematic_spice = xschem.netlist(source, out_dir / "schematic", lvs=True)
    else:
        schematic_spice = source
    _require_subckt(schematic_spice, block.cell, "schematic netlister")
    return compare_netlists(block, layout_spice, schematic_spice, out_dir)


def compare_netlists(block, layout_spice: Path, schematic_spice: Path, out_dir: Path) -> LvsResult:
    """The LVS verdict on two netlists of the block's cell (no extraction): netgen, its strict parser, both port
    orders."""
    block = as_block(block)
    for spice, side in ((layout_spice, "layout"), (schematic_spice, "schematic")):
        _require_subckt(spice, block.cell, f"the {side} netlist")
    comp_out, comp_json = run_netgen(layout_spice, schematic_spice, block.cell, out_dir)
    result = parse_netgen(comp_out, comp_json, block.cell, block.ports)
    reasons = list(result.reasons)
    # netgen pairs pins by name, so it matches a subcircuit whose pins are in another order; a bench instantiates
    # the block by position, so the order is checked here.
    reasons += port_order_reasons(layout_spice, block.cell, block.ports, "layout")
    reasons += port_order_reasons(schematic_spice, block.cell, block.ports, "schematic")
    return LvsResult(not reasons, reasons, comp_out, result.bad_nets)
