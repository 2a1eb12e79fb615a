"""Sign-off static timing of the routed SAR logic: OpenSTA at each corner of the table, the kit's Liberty for that
corner, the flow's SPEF with every R and C scaled by the corner's rc_scale, and the same SDC the flow read.

Reported: worst setup and hold slack a corner (recovery and removal of the asynchronous reset included), each with
its worst path's endpoints. Second method (check_timing): each corner's worst max and min paths printed in full and
rebuilt from their own lines by separate code: the arrival and the required time summed from the per-stage
increments, the capture edge one period after the launch for setup and on the same edge for hold, the check's own
library arc of the right kind (setup/recovery for max, hold/removal for min), the uncertainty taken off for setup and
added for hold, and slack = required - arrival (max) or arrival - required (min), each against OpenSTA's summary
(`report_worst_slack`). Across corners, the slow corner's worst max path arrives later than the fast corner's.
"""
import re
from dataclasses import dataclass
from shutil import which
from pathlib import Path

from .. import agree
from ..errors import MissingTool, SlopePairError
from ..kit import require_kit
from ..runs import write_atomic
from ..signoff._proc import last_error_line, run_logged
from ..spec import Spec, project_spec, record
from . import constraints as C
from . import netlist as N

NS = 1e-9
DIGITS = 6  # decimals OpenSTA prints (ns): 1 fs
# A rebuilt sum of N printed increments differs from the printed total by up to N half-units of the last digit, and
# OpenSTA adds in single precision (50 - 1 - 10 prints as 38.999996): 10 fs on top. Any error worth catching (a
# factor of 2, a swapped edge, a min for a max) moves a figure by a clock edge or a path delay, nanoseconds.
ROUNDING_NS = 0.5e-6
FLOAT32_NS = 1e-5
SLACK_TOL_NS = FLOAT32_NS
# The scaled SPEF's sums against the original's x scale: each value is printed to 9 significant digits (a relative
# rounding of 5e-9 a value), and a wrong scale (1.0 for 1.1, or 0.9) is 10 %; 0.01 % keeps far from both.
SPEF_SCALE_REL = 1e-4
ROWS = {"max": "sar_logic.setup_slack", "min": "sar_logic.hold_slack"}
SLOW, FAST = "ss_cold", "ff_hot"
END_MARK = "SP_STA_DONE"
DRV_MARK = "SP_STA_DRV"
# After the violator listing, OpenSTA's own count of each kind (sta::max_*_violation_count; called before
# report_check_types it crashes OpenSTA 2.x, so after): an empty listing is then a positive zero, not a missing one.
DRV_COUNT = "SP_STA_DRV_COUNT"
DRV_KINDS = ("max_slew", "max_capacitance", "max_fanout")
ANNOTATION_MARK, ANNOTATION_END = "SP_STA_ANNOTATION", "SP_STA_ANNOTATION_END"

# The check at a path's capture end: what may end a max (setup) path and a min (hold) path.
CHECKS = {"max": ("library setup time", "library recovery time", "output external delay"),
          "min": ("library hold time", "library removal time", "output external delay")}


@dataclass(frozen=True)
class TimingPath:
    path_type: str  # max | min
    startpoint: str
    endpoint: str
    group: str
    arrival_lines: tuple  # (incr ns, time ns, description)
    required_lines: tuple
    arrival: float  # ns, as printed
    required: float
    slack: float


@dataclass(frozen=True)
class CornerTiming:
    corner: str
    liberty: Path
    rc_scale: float
    setup_slack: float  # s
    hold_slack: float  # s
    setup_path: TimingPath
    hold_path: TimingPath
    paths: tuple  # every path printed (one a path group and type)
    drv_violations: int  # max slew / capacitance / fanout violators
    report: Path
    spef: Path

    def summary(self) -> str:
        return (f"{self.corner:8s} setup {self.setup_slack / NS:8.3f} ns ({self.setup_path.startpoint} -> "
                f"{self.setup_path.endpoint}), hold {self.hold_slack / NS:7.3f} ns ({self.hold_path.startpoint} -> "
                f"{self.hold_path.endpoint}); DRV violators {self.drv_violations}")


# ---------------------------------------------------------------------------------------------- the scaled SPEF
# A SPEF as OpenRCX writes it (IEEE 1481): a header of *KEYWORD lines, *NAME_MAP (`*N name`), *PORTS (`name I|O|B`),
# then one block a net: `*D_NET net total`, *CONN (`*I`/`*P` lines), *CAP (`k node value`, `k node node value`),
# *RES (`k node node value`), *END. The two readers below (scale_spef, spef_totals) each refuse what is not that:
# a garbled number, a line out of place, a net cut before its *END, a file without nets (SlopePairError, one line).
SPEF_ROWS = {"*CAP": (3, 4), "*RES": (4,)}


def _spef_value(word: str, where: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise SlopePairError(f"{where}: {word!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SlopePairError(f"{where}: {word!r} is not a finite number")
    return value


def _spef_text(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"no SPEF file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise SlopePairError(f"{path.name}: not a SPEF file (no *SPEF line first)")
    return lines


def scale_spef(src: Path, dst: Path, scale: float) -> Path:
    """A copy of a SPEF with every net's total capacitance, every *CAP (ground and coupling) and every *RES value
    multiplied by scale; pin loads and names untouched. A SPEF it cannot read is refused, and nothing is written."""
    out, section, net = [], None, None
    lines = _spef_text(src)
    for number, line in enumerate(lines, 1):
        where = f"{Path(src).name}, line {number}"
        words = line.split()
        if words and words[0] == "*D_NET":
            if net is not None:
                raise SlopePairError(f"{where}: net {words[1:2]} starts before net {net} ends (*END)")
            if len(words) != 3:
                raise SlopePairError(f"{where}: `*D_NET net total` wanted, the line is {line.strip()!r}")
            net, section = words[1], None
            line = f"*D_NET {words[1]} {_g(_spef_value(words[2], where) * scale)}"
        elif words and words[0] == "*END":
            if net is None:
                raise SlopePairError(f"{where}: *END outside a net")
            net, section = None, None
        elif words and words[0] in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SlopePairError(f"{where}: {words[0]} outside a net")
            section = words[0]
        elif net is not None and words:
            if section == "*CONN" and words[0] in ("*I", "*P", "*N"):
                pass
            elif section in SPEF_ROWS and len(words) in SPEF_ROWS[section] and words[0].isdigit():
                line = " ".join(words[:-1] + [_g(_spef_value(words[-1], where) * scale)])
            else:
                raise SlopePairError(f"{where}: unreadable line in net {net}: {line.strip()[:80]!r}")
        out.append(line)
    if net is not None:
        raise SlopePairError(f"{Path(src).name}: cut short: net {net} has no *END")
    if not any(l.startswith("*D_NET ") for l in out):
        raise SlopePairError(f"{Path(src).name}: no *D_NET: a SPEF without nets")
    write_atomic(Path(dst), "\n".join(out) + "\n")
    return Path(dst)


def _g(value: float) -> str:
    return f"{value:.9g}"


def spef_totals(path: Path) -> tuple:
    """(sum of *D_NET totals, sum of *CAP values, sum of *RES values): read apart from scale_spef, so the scaled copy
    can be checked against the original. Every line inside a net is one of its kinds, every net ends."""
    totals = caps = res = 0.0
    section, nets, open_net = None, 0, None
    for number, line in enumerate(_spef_text(path), 1):
        where = f"{Path(path).name}, line {number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            if open_net:
                raise SlopePairError(f"{where}: net {words[1:2]} starts before net {open_net} ends (*END)")
            if len(words) != 3:
                raise SlopePairError(f"{where}: `*D_NET net total` wanted, the line is {line.strip()!r}")
            totals += _spef_value(words[2], where)
            section, nets, open_net = None, nets + 1, words[1]
        elif words[0] == "*END":
            if not open_net:
                raise SlopePairError(f"{where}: *END outside a net")
            section, open_net = None, None
        elif words[0] in ("*CAP", "*RES", "*CONN"):
            if not open_net:
                raise SlopePairError(f"{where}: {words[0]} outside a net")
            section = words[0]
        elif not open_net:
            continue  # the header, the name map, the ports
        elif section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
            caps += _spef_value(words[-1], where)
        elif section == "*RES" and len(words) == 4 and words[0].isdigit():
            res += _spef_value(words[-1], where)
        elif section != "*CONN" or words[0] not in ("*I", "*P", "*N"):
            raise SlopePairError(f"{where}: unreadable line in net {open_net}: {line.strip()[:80]!r}")
    if open_net:
        raise SlopePairError(f"{Path(path).name}: cut short: net {open_net} has no *END")
    if not nets:
        raise SlopePairError(f"{Path(path).name}: no *D_NET: a SPEF without nets")
    return totals, caps, res


# ---------------------------------------------------------------------------------------------- OpenSTA
def sta_command() -> list:
    """OpenSTA itself, else OpenROAD (which embeds it)."""
    if which("sta"):
        return ["sta", "-no_splash", "-exit"]
    if which("openroad"):
        return ["openroad", "-no_splash", "-no_init", "-exit"]
    raise MissingTool("missing tool: neither `sta` (OpenSTA) nor `openroad` is on PATH")


def sta_script(liberty: Path, netlist: Path, sdc: Path, spef: Path, report: Path) -> str:
    drv_counts = "".join(f'puts $sp_f "{DRV_COUNT} {kind} [sta::{kind}_violation_count]"\n' for kind in DRV_KINDS)
    return f"""\
read_liberty {liberty}
read_verilog {netlist}
link_design {C.TOP}
read_sdc {sdc}
# the routed clock tree is in the netlist and the SPEF: its delays count (the SDC's ideal clock is for synthesis)
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -max -digits {DIGITS} > {report}
set sp_f [open {report} a]
puts $sp_f "{ANNOTATION_MARK}"
close $sp_f
report_parasitic_annotation -report_unannotated >> {report}
set sp_f [open {report} a]
puts $sp_f "{ANNOTATION_END}"
close $sp_f
report_worst_slack -min -digits {DIGITS} >> {report}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits {DIGITS} >> {report}
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits {DIGITS} >> {report}
set sp_f [open {report} a]
puts $sp_f "{DRV_MARK}"
close $sp_f
report_check_types -max_slew -max_capacitance -max_fanout -violators >> {report}
set sp_f [open {report} a]
{drv_counts}puts $sp_f "{END_MARK}"
close $sp_f
"""


def run_corner(flow, corner: C.FlowCorner, out_dir: Path) -> CornerTiming:
    kit = require_kit()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    liberty = C.liberty_path(kit, corner.liberty)
    if not liberty.is_file():
        raise SlopePairError(f"{corner.name}: no Liberty {liberty}")
    spef = scale_spef(flow.spef, out_dir / f"{C.TOP}.{corner.name}.spef", corner.rc_scale)
    report = out_dir / f"sta_{corner.name}.rpt"
    report.unlink(missing_ok=True)
    script = out_dir / f"sta_{corner.name}.tcl"
    write_atomic(script, sta_script(liberty, flow.netlist, flow.sdc, spef, report))
    log = out_dir / f"sta_{corner.name}.log"
    code, text = run_logged([*sta_command(), script], out_dir, log)
    body = report.read_text(errors="replace") if report.is_file() else ""
    if code != 0 or END_MARK not in body:
        raise SlopePairError(f"sta at {corner.name} failed (exit {code}): {last_error_line(text)} (log: {log})")
    if re.search(r"^Error", text, flags=re.M):
        raise SlopePairError(f"sta at {corner.name}: {last_error_line(text, ('error',))} (log: {log})")
    return read_report(body, corner, liberty, unconnected_pins(flow.netlist), report, spef)


def read_report(body: str, corner: C.FlowCorner, liberty: Path, loose: list = (), report: Path = None,
                spef: Path = None) -> CornerTiming:
    """A corner's timing from its report (sta_script's sections), every section read strictly: the worst slacks
    (report_worst_slack), the parasitics' annotation, every printed path, the DRV counts. The worst setup and hold
    paths are the printed paths of least slack of their kind (worst_path).
    loose: driver pins allowed without parasitics (the clock tree's dummy loads drive no net)."""
    where = f"sta at {corner.name}"
    # Every driver of a net must have its wire from the SPEF, or its delay is a guess: the only drivers allowed
    # without are outputs that drive no net (the clock tree's dummy loads). SPEF lines for cells the netlist leaves
    # out (the antenna diode) only draw warnings in the log.
    missing = [d for d in unannotated_drivers(body) if d not in set(loose)]
    if missing:
        raise SlopePairError(f"{where}: {len(missing)} drivers without parasitics, first {missing[0]} "
                             f"(report: {report})")
    worst = parse_worst(body)
    drv = count_drv_violations(body)
    paths = parse_paths(body)
    return CornerTiming(corner=corner.name, liberty=liberty, rc_scale=corner.rc_scale,
                        setup_slack=worst["max"] * NS, hold_slack=worst["min"] * NS,
                        setup_path=worst_path(paths, "max"), hold_path=worst_path(paths, "min"),
                        paths=tuple(paths), drv_violations=drv, report=report, spef=spef)


def worst_path(paths, path_type: str) -> TimingPath:
    """The path of least slack among the printed paths of a type (max: setup and recovery; min: hold and removal),
    wherever it is printed."""
    kind = [p for p in paths if p.path_type == path_type]
    if not kind:
        raise SlopePairError(f"sta report: no {path_type} path printed")
    return min(kind, key=lambda p: p.slack)


def run_sta(flow, out_dir: Path, spec: Spec = None, record_rows: bool = True) -> dict:
    """{corner: CornerTiming} at every corner of digital_flow.corners; the rows recorded (view extracted)."""
    spec = spec or project_spec()
    results = {name: run_corner(flow, corner, Path(out_dir) / name) for name, corner in C.flow_corners(spec).items()}
    if record_rows:
        for name, timing in results.items():
            for kind, row in ROWS.items():
                if name not in spec.rows[row].corners:
                    continue
                path = timing.setup_path if kind == "max" else timing.hold_path
                record(block=C.TOP, view="extracted", corner=name, row_id=row,
                       value=timing.setup_slack if kind == "max" else timing.hold_slack,
                       detail={"startpoint": path.startpoint, "endpoint": path.endpoint, "group": path.group,
                               "liberty": timing.liberty.name, "rc_scale": timing.rc_scale,
                               "drv_violations": timing.drv_violations, "report": str(timing.report)})
    return results


# ---------------------------------------------------------------------------------------------- parsers
def _section(text: str, start: str, end: str, what: str) -> str:
    """The lines between the mark lines start and end, each mark alone on its line exactly once."""
    lines = text.splitlines()
    if lines.count(start) != 1 or lines.count(end) != 1 or lines.index(start) > lines.index(end):
        raise SlopePairError(f"sta report: no {what} section (its marks {start} and {end} once each, in order)")
    return "\n".join(lines[lines.index(start) + 1:lines.index(end)])


def unannotated_drivers(text: str) -> list:
    """The driver pins `report_parasitic_annotation -report_unannotated` lists (between the annotation marks): each
    `Found N [partially ]unannotated drivers.` line followed by its N pins, nothing else."""
    section = _section(text, ANNOTATION_MARK, ANNOTATION_END, "parasitic annotation")
    found, drivers = {}, []
    for line in section.splitlines():
        match = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line.strip())
        if match:
            kind = bool(match.group(2))
            if kind in found:
                raise SlopePairError(f"sta report: `{line.strip()}` given twice")
            found[kind] = int(match.group(1))
        elif line.startswith(" ") and len(line.split()) == 1:
            drivers.append(line.strip())
        elif line.strip():
            raise SlopePairError(f"sta report: unreadable line in the annotation section: {line.strip()[:80]!r}")
    if set(found) != {False, True}:
        raise SlopePairError("sta report: no `Found N unannotated drivers` and `Found N partially unannotated "
                             "drivers` lines")
    if sum(found.values()) != len(drivers):
        raise SlopePairError(f"sta report: {sum(found.values())} unannotated drivers counted, {len(drivers)} listed")
    return drivers


def unconnected_pins(netlist_v: Path) -> list:
    """`instance/pin` of every cell output pin the routed netlist leaves without a net."""
    cells = N.kit_cells()
    out = []
    for inst in N.read_verilog(netlist_v).instances:
        if inst.cell in cells:
            out += [f"{inst.name}/{pin}" for pin in cells[inst.cell].pins if pin not in inst.pins
                    and pin not in N.SUPPLY_PINS | N.GROUND_PINS]
    return out


def parse_worst(text: str) -> dict:
    """{max: ns, min: ns} of the `worst slack max|min N` lines, each given exactly once."""
    found = re.findall(r"^worst slack (max|min) (\S+)\s*$", text, flags=re.M)
    kinds = [k for k, _ in found]
    if sorted(kinds) != ["max", "min"]:
        raise SlopePairError(f"sta report: want one `worst slack max` and one `worst slack min` line, found "
                             f"{kinds.count('max')} and {kinds.count('min')}")
    try:
        return {k: float(v) for k, v in found}
    except ValueError:
        raise SlopePairError(f"sta report: worst slack is not a number ({dict(found)})") from None


_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:[v^]\s+)?(.*\S)\s*$")
_TOTAL = re.compile(r"^\s*(-?\d+\.\d+)\s+(data arrival time|data required time|slack \((?:MET|VIOLATED)\))\s*$")
_HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.*\S)\s*$")


def parse_paths(text: str) -> list:
    """Every path of `report_checks -format full_clock_expanded`, its arrival and required halves kept as rows.
    Every line of a path is one it knows (its header, the column titles, a rule, a row, a total, the slack): any
    other is refused, as is a path without its arrival, required time or slack."""
    paths = []
    lines = text.splitlines()
    lines = lines[:lines.index(DRV_MARK)] if DRV_MARK in lines else lines
    # before the first path: the worst slack lines and the annotation section, nothing else
    inside = False
    for line in lines:
        if line.startswith("Startpoint: "):
            break
        if line in (ANNOTATION_MARK, ANNOTATION_END):
            inside = line == ANNOTATION_MARK
        elif not inside and line.strip() and not re.fullmatch(r"worst slack (max|min) \S+\s*", line):
            raise SlopePairError(f"sta report: unreadable line before the paths: {line.strip()[:80]!r}")
    text = "\n".join(lines)
    for block in re.split(r"(?=^Startpoint: )", text, flags=re.M)[1:]:
        head, previous = {}, None
        arrival_rows, required_rows = [], []
        part = arrival_rows
        arrival = required = slack = None
        for line in block.splitlines():
            stripped = line.strip()
            header = _HEADER.match(line)
            total = _TOTAL.match(line)
            row = _ROW.match(line)
            if header:
                if header.group(1) in head:
                    raise SlopePairError(f"sta report: a path with two `{header.group(1)}` lines")
                head[header.group(1)] = header.group(2)
            elif previous in ("Startpoint", "Endpoint") and re.fullmatch(r"\s+\(.*\)", line):
                pass  # the start or end point's kind, on a line of its own
            elif not stripped or re.fullmatch(r"-+", stripped) or stripped.split() == ["Delay", "Time", "Description"]:
                pass
            elif total and total.group(2) == "data arrival time":
                if arrival is None:
                    arrival, part = float(total.group(1)), required_rows
            elif total and total.group(2) == "data required time":
                if required is None:
                    required, part = float(total.group(1)), None
            elif total:
                if slack is not None:
                    raise SlopePairError(f"sta report: a path with two slack lines")
                slack = float(total.group(1))
            elif row and part is not None:
                part.append((float(row.group(1)), float(row.group(2)), row.group(3)))
            else:
                raise SlopePairError(f"sta report: unreadable line in a path: {stripped[:80]!r}")
            previous = header.group(1) if header else None
        if set(head) != {"Startpoint", "Endpoint", "Path Group", "Path Type"}:
            raise SlopePairError(f"sta report: a path without its header: {block[:120]!r}")
        if None in (arrival, required, slack):
            raise SlopePairError(f"sta report: path to {head['Endpoint'].split()[0]} lacks arrival, required or slack")
        if head["Path Type"] not in ("max", "min"):
            raise SlopePairError(f"sta report: path type {head['Path Type']!r} is neither max nor min")
        paths.append(TimingPath(
            path_type=head["Path Type"], startpoint=head["Startpoint"].split()[0],
            endpoint=head["Endpoint"].split()[0], group=head["Path Group"],
            arrival_lines=tuple(arrival_rows), required_lines=tuple(required_rows), arrival=arrival,
            required=required, slack=slack))
    if not paths:
        raise SlopePairError("sta report: no paths")
    return paths


def count_drv_violations(text: str) -> int:
    """Max slew, capacitance and fanout violators: OpenSTA's count of each kind (the DRV_COUNT lines, each once),
    which must be the count of violator lines report_check_types listed above them."""
    section = _section(text, DRV_MARK, END_MARK, "DRV")
    counts, listed = {}, 0
    for line in section.splitlines():
        words = line.split()
        if words[:1] == [DRV_COUNT]:
            if len(words) != 3 or words[1] not in DRV_KINDS or not words[2].isdigit():
                raise SlopePairError(f"sta report: unreadable count line {line.strip()!r}")
            if words[1] in counts:
                raise SlopePairError(f"sta report: the count of {words[1]} violators is given twice")
            counts[words[1]] = int(words[2])
        elif re.search(r"\(VIOLATED\)\s*$", line):
            listed += 1
        elif not words or re.fullmatch(r"-+", line.strip()) or words[0] == "Pin" or \
                line.strip() in ("max slew", "max capacitance", "max fanout"):
            pass
        else:
            raise SlopePairError(f"sta report: unreadable line in the DRV section: {line.strip()[:80]!r}")
    missing = [kind for kind in DRV_KINDS if kind not in counts]
    if missing:
        raise SlopePairError(f"sta report: the DRV section has no count of {missing[0]} violators")
    total = sum(counts.values())
    if total != listed:
        raise SlopePairError(f"sta report: {total} DRV violators counted, {listed} listed")
    return total


# ---------------------------------------------------------------------------------------------- second method
def path_checks(path: TimingPath, period_ns: float) -> list:
    """Agreements of one printed path with itself, rebuilt line by line (see the module's docstring)."""
    name = f"{path.path_type} path {path.startpoint} -> {path.endpoint}"
    out = []
    arrival_sum = sum(incr for incr, _, _ in path.arrival_lines)
    required_sum = sum(incr for incr, _, _ in path.required_lines)
    out.append(agree.close(f"{name}: arrival = sum of increments", path.arrival, arrival_sum,
                           abs_=ROUNDING_NS * (len(path.arrival_lines) + 1) + FLOAT32_NS, unit=" ns"))
    out.append(agree.close(f"{name}: required = sum of increments", path.required, required_sum,
                           abs_=ROUNDING_NS * (len(path.required_lines) + 1) + FLOAT32_NS, unit=" ns"))
    rebuilt = path.required - path.arrival if path.path_type == "max" else path.arrival - path.required
    out.append(agree.close(f"{name}: slack from required and arrival", path.slack, rebuilt, abs_=SLACK_TOL_NS,
                           unit=" ns"))
    launch = _edge(path.arrival_lines)
    capture = _edge(path.required_lines)
    want_capture = None if launch is None else launch + (period_ns if path.path_type == "max" else 0.0)
    ok = launch is not None and capture is not None and abs(capture - want_capture) <= FLOAT32_NS
    out.append(agree.Agreement(f"{name}: capture edge", ok,
                               f"launch {launch} ns, capture {capture} ns, expected {want_capture} ns "
                               f"({'one period later' if path.path_type == 'max' else 'the same edge'})"))
    checks = [d for _, _, d in path.required_lines if d in CHECKS["max"] + CHECKS["min"]]
    ok = len(checks) == 1 and checks[0] in CHECKS.get(path.path_type, ())
    out.append(agree.Agreement(f"{name}: check kind", ok, f"{path.path_type} path ends on {checks}"))
    unc = [incr for incr, _, d in path.required_lines if d == "clock uncertainty"]
    ok = len(unc) == 1 and (unc[0] < 0 if path.path_type == "max" else unc[0] > 0)
    out.append(agree.Agreement(f"{name}: uncertainty sign", ok, f"clock uncertainty {unc} ns on a {path.path_type} path"))
    return out


def _edge(rows) -> float | None:
    edges = [time for _, time, d in rows if re.fullmatch(r"clock \S+ \((rise|fall) edge\)", d)]
    return edges[0] if len(edges) == 1 else None


def check_timing(results: dict, period_s: float = None) -> list:
    """Every second-method agreement over the corners' results (each must hold)."""
    period_ns = (period_s or C.constraints().period) / NS
    out = []
    for name, timing in results.items():
        for path in timing.paths:
            out += [agree.Agreement(f"{name}: {c.name}", c.ok, c.detail) for c in path_checks(path, period_ns)]
        for kind, reported in (("max", timing.setup_slack), ("min", timing.hold_slack)):
            worst = worst_path(timing.paths, kind).slack
            out.append(agree.close(f"{name}: worst {kind} slack, summary against the worst printed path",
                                   reported / NS, worst, abs_=SLACK_TOL_NS, unit=" ns"))
    if SLOW in results and FAST in results:
        slow, fast = results[SLOW].setup_path.arrival, results[FAST].setup_path.arrival
        out.append(agree.Agreement("corners: the slow corner's worst max path arrives later than the fast corner's",
                                   slow > fast, f"{SLOW} {slow} ns, {FAST} {fast} ns"))
    return out


def check_scaled_spef(original: Path, scaled: Path, scale: float) -> list:
    """The scaled SPEF's totals against the original's x scale, within SPEF_SCALE_REL."""
    base, got = spef_totals(original), spef_totals(scaled)
    return scaled_totals_agree(base, got, scale)


def scaled_totals_agree(base: tuple, got: tuple, scale: float) -> list:
    """(net totals, capacitances, resistances) of the scaled copy against the original's x scale."""
    return [agree.close(f"spef x{scale}: {what}", g, b * scale, rel=SPEF_SCALE_REL)
            for what, b, g in zip(("net totals", "capacitances", "resistances"), base, got)]
