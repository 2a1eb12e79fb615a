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
ROWS = {"max": "sar_logic.setup_slack", "min": "sar_logic.hold_slack"}
SLOW, FAST = "ss_cold", "ff_hot"
END_MARK = "SP_STA_DONE"
DRV_MARK = "SP_STA_DRV"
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
def scale_spef(src: Path, dst: Path, scale: float) -> Path:
    """A copy of a SPEF with every net's total capacitance, every *CAP (ground and coupling) and every *RES value
    multiplied by scale; pin loads and names untouched."""
    out, section = [], None
    for line in Path(src).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("*"):
            key = words[0]
            if key == "*D_NET" and len(words) == 3:
                section = None
                line = f"*D_NET {words[1]} {_g(float(words[2]) * scale)}"
            elif key in ("*CAP", "*RES"):
                section = key
            elif key in ("*CONN", "*END", "*INDUC"):
                section = None
        elif section and len(words) in (3, 4) and words[0].isdigit():
            line = " ".join(words[:-1] + [_g(float(words[-1]) * scale)])
        out.append(line)
    write_atomic(Path(dst), "\n".join(out) + "\n")
    return Path(dst)


def _g(value: float) -> str:
    return f"{value:.9g}"


def spef_totals(path: Path) -> tuple:
    """(sum of *D_NET totals, sum of *CAP values, sum of *RES values): read apart from scale_spef, so the scaled copy
    can be checked against the original."""
    totals = caps = res = 0.0
    section = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            totals += float(words[2])
            section = None
        elif words[0] in ("*CAP", "*RES"):
            section = words[0]
        elif words[0].startswith("*"):
            section = None
        elif section == "*CAP":
            caps += float(words[-1])
        elif section == "*RES":
            res += float(words[-1])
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
puts $sp_f "{END_MARK}"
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
    body = report.read_text() if report.is_file() else ""
    if code != 0 or END_MARK not in body:
        raise SlopePairError(f"sta at {corner.name} failed (exit {code}): {last_error_line(text)} (log: {log})")
    if re.search(r"^Error", text, flags=re.M):
        raise SlopePairError(f"sta at {corner.name}: {last_error_line(text, ('error',))} (log: {log})")
    # Every driver of a net must have its wire from the SPEF, or its delay is a guess: the only drivers allowed
    # without are outputs that drive no net (the clock tree's dummy loads). SPEF lines for cells the netlist leaves
    # out (the antenna diode) only draw warnings in the log.
    loose = set(unconnected_pins(flow.netlist))
    missing = [d for d in unannotated_drivers(body) if d not in loose]
    if missing:
        raise SlopePairError(f"sta at {corner.name}: {len(missing)} drivers without parasitics, first {missing[0]} "
                             f"(report: {report})")
    worst = parse_worst(body)
    paths = parse_paths(body)
    setup = min((p for p in paths if p.path_type == "max"), key=lambda p: p.slack)
    hold = min((p for p in paths if p.path_type == "min"), key=lambda p: p.slack)
    return CornerTiming(corner=corner.name, liberty=liberty, rc_scale=corner.rc_scale,
                        setup_slack=worst["max"] * NS, hold_slack=worst["min"] * NS, setup_path=setup, hold_path=hold,
                        paths=tuple(paths), drv_violations=count_drv_violations(body), report=report, spef=spef)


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
def unannotated_drivers(text: str) -> list:
    """The driver pins `report_parasitic_annotation -report_unannotated` lists (between the annotation marks)."""
    if ANNOTATION_MARK not in text or ANNOTATION_END not in text:
        raise SlopePairError("sta report: no parasitic annotation section")
    section = text.split(ANNOTATION_MARK, 1)[1].split(ANNOTATION_END, 1)[0]
    counts = [int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", section)]
    drivers = [l.strip() for l in section.splitlines() if l.startswith(" ") and l.strip()]
    if not counts:
        raise SlopePairError("sta report: no `Found N unannotated drivers` line")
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
    found = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, flags=re.M))
    if set(found) != {"max", "min"}:
        raise SlopePairError("sta report: no `worst slack max/min` lines")
    try:
        return {k: float(v) for k, v in found.items()}
    except ValueError:
        raise SlopePairError(f"sta report: worst slack is not a number ({found})") from None


_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:[v^]\s+)?(.*\S)\s*$")


def parse_paths(text: str) -> list:
    """Every path of `report_checks -format full_clock_expanded`, its arrival and required halves kept as rows."""
    paths = []
    text = text.split(DRV_MARK, 1)[0]
    for block in re.split(r"(?=^Startpoint: )", text, flags=re.M)[1:]:
        head = {k: re.search(rf"^{k}: (.*(?:\n {{12}}\(.*\))?)", block, flags=re.M) for k in
                ("Startpoint", "Endpoint", "Path Group", "Path Type")}
        if not all(head.values()):
            raise SlopePairError(f"sta report: a path without its header: {block[:120]!r}")
        arrival_rows, required_rows = [], []
        part = arrival_rows
        arrival = required = slack = None
        for line in block.splitlines():
            stripped = line.strip()
            if stripped.endswith("data arrival time") and arrival is None:
                arrival = float(stripped.split()[0])
                part = required_rows
            elif stripped.endswith("data required time") and required is None:
                required = float(stripped.split()[0])
                part = None
            elif re.search(r"slack \((MET|VIOLATED)\)$", stripped):
                slack = float(stripped.split()[0])
            elif part is not None:
                match = _ROW.match(line)
                if match:
                    part.append((float(match.group(1)), float(match.group(2)), match.group(3)))
        if None in (arrival, required, slack):
            raise SlopePairError(f"sta report: path to {head['Endpoint'].group(1)} lacks arrival, required or slack")
        paths.append(TimingPath(
            path_type=head["Path Type"].group(1).strip(), startpoint=head["Startpoint"].group(1).split()[0],
            endpoint=head["Endpoint"].group(1).split()[0], group=head["Path Group"].group(1).strip(),
            arrival_lines=tuple(arrival_rows), required_lines=tuple(required_rows), arrival=arrival,
            required=required, slack=slack))
    if not paths:
        raise SlopePairError("sta report: no paths")
    return paths


def count_drv_violations(text: str) -> int:
    """Violator lines of report_check_types (max slew, capacitance, fanout), printed after the DRV mark."""
    if DRV_MARK not in text:
        raise SlopePairError("sta report: no DRV section")
    return len(re.findall(r"\(VIOLATED\)\s*$", text.split(DRV_MARK, 1)[1], flags=re.M))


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
            worst = min(p.slack for p in timing.paths if p.path_type == kind)
            out.append(agree.close(f"{name}: worst {kind} slack, summary against the worst printed path",
                                   reported / NS, worst, abs_=SLACK_TOL_NS, unit=" ns"))
    if SLOW in results and FAST in results:
        slow, fast = results[SLOW].setup_path.arrival, results[FAST].setup_path.arrival
        out.append(agree.Agreement("corners: the slow corner's worst max path arrives later than the fast corner's",
                                   slow > fast, f"{SLOW} {slow} ns, {FAST} {fast} ns"))
    return out


def check_scaled_spef(original: Path, scaled: Path, scale: float) -> list:
    """The scaled SPEF's totals against the original's x scale (0.01 %: the copy prints 9 digits)."""
    base, got = spef_totals(original), spef_totals(scaled)
    return [agree.close(f"spef x{scale}: {what}", g, b * scale, rel=1e-4)
            for what, b, g in zip(("net totals", "capacitances", "resistances"), base, got)]
