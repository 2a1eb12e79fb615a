"""The SAR logic's constraints, all written from spec/spec.yaml `digital_flow`: the SDC the flow and the sign-off STA
read, the RTL's cycle parameters, and the corner -> Liberty / RC-scale table of the STA.

Each has a reader or a checker kept apart from its writer, so a test compares what was written with the table
(tests/test_sar_logic_constraints.py): an SDC is parsed back into numbers, the RTL's parameter defaults are read
from its source, a corner's Liberty is judged from its own header.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import BLOCKS
from ..errors import SlopePairError
from ..spec import Spec, project_spec

TOP = "sar_logic"
RTL = BLOCKS / "sar_logic" / "rtl" / "sar_logic.v"
CELL_LIBRARY = "sky130_fd_sc_hd"

# SDC numbers are in the kit's hd Liberty units (time_unit 1ns, capacitive_load_unit 1 pf).
NS = 1e-9
PF = 1e-12

# The analog neighbours are not in the table: every input comes from a small driver (the comparator pair's output
# inverters, the event detector, the oscillator's enable logic), taken as the library's weakest inverter, so input
# slews are not optimistic; every output drives a few switch gates of the DAC or the comparator and the wire across
# to them, taken as 20 fF (the DAC's switch inverters are a few fF each; the rest is routing at the SAR's top).
DRIVING_CELL = (f"{CELL_LIBRARY}__inv_1", "Y")
OUTPUT_LOAD = 20e-15

# Two SDC numbers agree when they differ by less than this, relative: the writer prints 9 significant digits, and a
# 1 ps change of the 50 ns period (2e-5) must be seen.
SDC_REL_TOL = 1e-7


# ------------------------------------------------------------------------------------------------- the table
@dataclass(frozen=True)
class Constraints:
    """The digital_flow section in SI units."""
    clock_port: str
    period: float  # s
    uncertainty_setup: float  # s
    uncertainty_hold: float  # s
    transition: float  # s
    io_delay: float  # s, io_delay_fraction x period
    derate_early: float
    derate_late: float
    max_transition: float  # s
    max_fanout: float
    max_capacitance: float  # F
    driving_cell: tuple = DRIVING_CELL  # (lib cell, pin)
    output_load: float = OUTPUT_LOAD  # F


@dataclass(frozen=True)
class FlowCorner:
    """One sign-off corner of the STA: the kit's hd Liberty (its name, e.g. ss_n40C_1v60) and the wiring's RC scale."""
    name: str
    liberty: str
    rc_scale: float


def constraints(spec: Spec = None) -> Constraints:
    flow = _flow(spec)
    clock, limits, derate = flow["clock"], flow["limits"], flow["derate"]
    period = float(clock["period"])
    return Constraints(
        clock_port=str(clock["port"]), period=period, uncertainty_setup=float(clock["uncertainty"]["setup"]),
        uncertainty_hold=float(clock["uncertainty"]["hold"]),
        transition=float(clock["transition"]), io_delay=float(flow["io_delay_fraction"]) * period,
        derate_early=float(derate["early"]), derate_late=float(derate["late"]),
        max_transition=float(limits["max_transition"]), max_fanout=float(limits["max_fanout"]),
        max_capacitance=float(limits["max_capacitance"]))


def flow_corners(spec: Spec = None) -> dict:
    """{corner name: FlowCorner} of digital_flow.corners, in the table's order."""
    return {name: FlowCorner(name, str(c["liberty"]), float(c["rc_scale"])) for name, c in _flow(spec)["corners"].items()}


def liberty_path(kit, liberty: str) -> Path:
    """The kit's hd Liberty file of a corner name (the platform's lib/ holds tt only)."""
    return kit.pdk / "libs.ref" / CELL_LIBRARY / "lib" / f"{CELL_LIBRARY}__{liberty}.lib"


def rtl_parameters(spec: Spec = None) -> dict:
    """The RTL's cycle parameters from digital_flow.cycles: a row's limit x factor, or a time, in whole periods,
    rounded up ({"SETTLE": 5, "TIMEOUT": 15, ...})."""
    spec = spec or project_spec()
    flow = _flow(spec)
    period = float(flow["clock"]["period"])
    out = {}
    for name, entry in flow["cycles"].items():
        if "row" in entry:
            row = spec.rows.get(entry["row"])
            if row is None or row.max is None:
                raise SlopePairError(f"digital_flow.cycles.{name}: row {entry['row']!r} has no upper limit")
            time = row.max * float(entry.get("factor", 1))
        elif "time" in entry:
            time = float(entry["time"])
        else:
            raise SlopePairError(f"digital_flow.cycles.{name}: give `row` (and `factor`) or `time`")
        # 3 x 250 ns / 50 ns is 15.000000000000002 in floating point: round away the last bits before the ceiling,
        # so a whole number of periods stays whole.
        out[name.upper()] = math.ceil(round(time / period, 6))
    return out


def check_rtl_parameters(defaults: dict, params: dict = None) -> list:
    """Each parameter the table sets must be the RTL's default (the flow passes the table's values too, but a
    simulation of the bare RTL uses the defaults)."""
    params = params if params is not None else rtl_parameters()
    return [f"{name}: RTL default {defaults.get(name)!r}, table {value}" for name, value in sorted(params.items())
            if defaults.get(name) != value]


def _flow(spec: Spec = None) -> dict:
    spec = spec or project_spec()
    flow = spec.raw.get("digital_flow")
    if not isinstance(flow, dict):
        raise SlopePairError(f"{spec.path.name} has no digital_flow section")
    return flow


# ------------------------------------------------------------------------------------------------- the RTL
@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # input | output
    width: int


def _strip_comments(text: str) -> str:
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def _module_header(text: str, module: str) -> str:
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\)\s*;", _strip_comments(text), flags=re.S)
    if not match:
        raise SlopePairError(f"no `module {module}` header")
    return match.group(1)


def rtl_ports(path: Path = RTL, module: str = TOP) -> list:
    """The module's ports in order (ANSI header: `input wire [7:0] name`)."""
    header = _module_header(Path(path).read_text(), module)
    ports = []
    for match in re.finditer(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(?:\[(\d+)\s*:\s*(\d+)\]\s*)?(\w+)", header):
        direction, msb, lsb, name = match.groups()
        width = abs(int(msb) - int(lsb)) + 1 if msb is not None else 1
        ports.append(Port(name, direction, width))
    if not ports:
        raise SlopePairError(f"module {module}: no ports found in {Path(path).name}")
    return ports


def rtl_parameter_defaults(path: Path = RTL, module: str = TOP) -> dict:
    """{NAME: default} of `parameter NAME = N` in the module's header."""
    header = _module_header(Path(path).read_text(), module)
    return {name: int(value) for name, value in re.findall(r"\bparameter\s+(\w+)\s*=\s*(\d+)", header)}


# ------------------------------------------------------------------------------------------------- the SDC
def _num(value: float) -> str:
    return f"{value:.9g}"


def _port_ref(port: Port) -> str:
    return f"{{{port.name}[*]}}" if port.width > 1 else port.name


def sdc_text(cons: Constraints = None, ports: list = None, design: str = TOP) -> str:
    """The SDC of the SAR logic (ns, pF). Every non-clock input (rst_n included) and every output gets its own
    io delay line, so the reader can tell a port left out."""
    cons = cons or constraints()
    ports = ports if ports is not None else rtl_ports()
    clk = cons.clock_port
    if clk not in [p.name for p in ports if p.direction == "input"]:
        raise SlopePairError(f"clock port {clk} is not an input of {design}")
    cell, pin = cons.driving_cell
    lines = [
        f"# {design}: written by slope_pair.digital.constraints from spec/spec.yaml digital_flow (units ns, pF).",
        f"current_design {design}",
        f"create_clock -name {clk} -period {_num(cons.period / NS)} [get_ports {clk}]",
        f"set_clock_uncertainty -setup {_num(cons.uncertainty_setup / NS)} [get_clocks {clk}]",
        f"set_clock_uncertainty -hold {_num(cons.uncertainty_hold / NS)} [get_clocks {clk}]",
        f"set_clock_transition {_num(cons.transition / NS)} [get_clocks {clk}]",
        # the clock port's own slew, for the propagated (built) clock tree, for which set_clock_transition is ignored
        f"set_input_transition {_num(cons.transition / NS)} [get_ports {clk}]",
    ]
    for port in ports:
        if port.name == clk:
            continue
        kind = "input" if port.direction == "input" else "output"
        lines.append(f"set_{kind}_delay {_num(cons.io_delay / NS)} -clock {clk} [get_ports {_port_ref(port)}]")
    for port in ports:
        if port.name == clk:
            continue
        if port.direction == "input":
            lines.append(f"set_driving_cell -lib_cell {cell} -pin {pin} [get_ports {_port_ref(port)}]")
        else:
            lines.append(f"set_load {_num(cons.output_load / PF)} [get_ports {_port_ref(port)}]")
    lines += [
        f"set_max_transition {_num(cons.max_transition / NS)} [current_design]",
        f"set_max_fanout {_num(cons.max_fanout)} [current_design]",
        f"set_max_capacitance {_num(cons.max_capacitance / PF)} [current_design]",
        f"set_timing_derate -early {_num(cons.derate_early)}",
        f"set_timing_derate -late {_num(cons.derate_late)}",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class SdcValues:
    """What an SDC says, in SI units; None where a command is missing."""
    clock_port: str = None
    period: float = None
    uncertainty_setup: float = None
    uncertainty_hold: float = None
    clock_transition: float = None
    clock_port_transition: float = None
    input_delays: dict = field(default_factory=dict)  # port -> s
    output_delays: dict = field(default_factory=dict)
    driving_cells: dict = field(default_factory=dict)  # port -> (cell, pin)
    loads: dict = field(default_factory=dict)  # port -> F
    max_transition: float = None
    max_fanout: float = None
    max_capacitance: float = None
    derate_early: float = None
    derate_late: float = None


# An object reference of a command, dropped to leave its plain words: [get_ports {dac_d[*]}], [current_design].
_OBJECT_REF = re.compile(r"\[(?:get_ports|get_clocks|current_design)(?:\s+(?:\{[^}]*\}|[^\]\s]+))?\s*\]")


def _ports_in(text: str) -> list:
    """Port names of every `[get_ports ...]` in a line (`{dac_d[*]}` -> dac_d)."""
    names = []
    for group in re.findall(r"\[get_ports\s+(\{[^}]*\}|[^\]\s]+)\s*\]", text):
        for word in group.strip("{}").split():
            names.append(re.sub(r"\[\*\]$", "", word))
    return names


def _option(words: list, name: str):
    return words[words.index(name) + 1] if name in words and words.index(name) + 1 < len(words) else None


SDC_COMMANDS = ("current_design", "create_clock", "set_clock_uncertainty", "set_clock_transition",
                "set_input_transition", "set_input_delay", "set_output_delay", "set_driving_cell", "set_load",
                "set_max_transition", "set_max_fanout", "set_max_capacitance", "set_timing_derate")


def parse_sdc(text: str) -> SdcValues:
    """Read the commands sdc_text writes back into numbers (SI). A command given twice for the same object is an
    error: the reader must not silently keep one of two values. So is a command it does not know and a line it cannot
    read (a number that is not one, a value missing): one line naming it (SlopePairError)."""
    out = SdcValues()
    seen = set()

    def once(key):
        if key in seen:
            raise SlopePairError(f"sdc: {key} is given twice")
        seen.add(key)

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line.split()[0] not in SDC_COMMANDS:
            raise SlopePairError(f"sdc line {number}: unknown command {line.split()[0]!r}")
        try:
            _read_sdc_line(line, out, once)
        except (ValueError, TypeError, IndexError, StopIteration):
            raise SlopePairError(f"sdc line {number}: cannot read {line[:80]!r}") from None
    return out


def _read_sdc_line(line: str, out: SdcValues, once) -> None:
    """One SDC command into `out` (parse_sdc)."""
    words = line.split()
    cmd = words[0]
    ports = _ports_in(line)
    bare = _OBJECT_REF.sub(" ", line).split()[1:]
    if cmd == "create_clock":
        once("create_clock")
        out.period = float(_option(words, "-period")) * NS
        out.clock_port = ports[0] if ports else None
    elif cmd == "set_clock_uncertainty":
        sides = [side for side in ("setup", "hold") if f"-{side}" in words] or ["setup", "hold"]
        for side in sides:  # no -setup / -hold: one value for both
            once(f"{cmd} {side}")
            setattr(out, f"uncertainty_{side}", float(bare[-1]) * NS)
    elif cmd == "set_clock_transition":
        once(cmd)
        out.clock_transition = float(bare[-1]) * NS
    elif cmd == "set_input_transition":
        once(cmd)
        out.clock_port_transition = float(bare[-1]) * NS
    elif cmd in ("set_input_delay", "set_output_delay"):
        value = float(next(w for w in bare if not w.startswith("-") and w != _option(words, "-clock"))) * NS
        target = out.input_delays if cmd == "set_input_delay" else out.output_delays
        for port in ports:
            once(f"{cmd} {port}")
            target[port] = value
    elif cmd == "set_driving_cell":
        for port in ports:
            once(f"{cmd} {port}")
            out.driving_cells[port] = (_option(words, "-lib_cell"), _option(words, "-pin"))
    elif cmd == "set_load":
        for port in ports:
            once(f"{cmd} {port}")
            out.loads[port] = float(bare[-1]) * PF
    elif cmd in ("set_max_transition", "set_max_fanout", "set_max_capacitance"):
        once(cmd)
        scale = {"set_max_transition": NS, "set_max_fanout": 1.0, "set_max_capacitance": PF}[cmd]
        setattr(out, cmd[len("set_"):], float(bare[0]) * scale)
    elif cmd == "set_timing_derate":
        for side in ("early", "late"):
            if f"-{side}" in words:
                once(f"derate {side}")
                setattr(out, f"derate_{side}", float(bare[-1]))


def _same(a, b) -> bool:
    return a is not None and b is not None and math.isfinite(a) and abs(a - b) <= SDC_REL_TOL * abs(b)


def check_sdc(values: SdcValues, cons: Constraints = None, ports: list = None) -> list:
    """Every disagreement between a parsed SDC and the table, one line each; empty when they agree."""
    cons = cons or constraints()
    ports = ports if ports is not None else rtl_ports()
    reasons = []

    def compare(what, got, want, unit=""):
        if not _same(got, want):
            reasons.append(f"{what}: sdc {got!r}{unit}, table {want!r}{unit}")

    if values.clock_port != cons.clock_port:
        reasons.append(f"clock port: sdc {values.clock_port!r}, table {cons.clock_port!r}")
    compare("period", values.period, cons.period, " s")
    compare("clock uncertainty setup", values.uncertainty_setup, cons.uncertainty_setup, " s")
    compare("clock uncertainty hold", values.uncertainty_hold, cons.uncertainty_hold, " s")
    compare("clock transition", values.clock_transition, cons.transition, " s")
    compare("clock port transition", values.clock_port_transition, cons.transition, " s")
    compare("max_transition", values.max_transition, cons.max_transition, " s")
    compare("max_fanout", values.max_fanout, cons.max_fanout)
    compare("max_capacitance", values.max_capacitance, cons.max_capacitance, " F")
    compare("derate early", values.derate_early, cons.derate_early)
    compare("derate late", values.derate_late, cons.derate_late)
    inputs = {p.name for p in ports if p.direction == "input" and p.name != cons.clock_port}
    outputs = {p.name for p in ports if p.direction != "input"}
    for kind, got, want in (("input delay", values.input_delays, inputs), ("output delay", values.output_delays, outputs)):
        if set(got) != want:
            reasons.append(f"{kind} ports: missing {sorted(want - set(got))}, extra {sorted(set(got) - want)}")
        for port in sorted(set(got) & want):
            compare(f"{kind} {port}", got[port], cons.io_delay, " s")
    if set(values.driving_cells) != inputs:
        reasons.append(f"driving cell ports: missing {sorted(inputs - set(values.driving_cells))}")
    reasons += [f"driving cell {p}: {c}" for p, c in sorted(values.driving_cells.items()) if c != tuple(cons.driving_cell)]
    if set(values.loads) != outputs:
        reasons.append(f"load ports: missing {sorted(outputs - set(values.loads))}")
    for port in sorted(set(values.loads) & outputs):
        compare(f"load {port}", values.loads[port], cons.output_load, " F")
    return reasons


# ------------------------------------------------------------------------------------------------- the corners
LIBERTY_VOLTAGE_TOL = 0.05  # V: the kit's hd Liberty sets are 1.60 / 1.80 / 1.95 V against 1.62 / 1.80 / 1.98 V
LIBERTY_TEMP_TOL = 15.0  # K: ff at 100 C stands for 85 C (the kit has no ff_085C)


def liberty_header(path: Path) -> dict:
    """{name, process, voltage, temperature} from a Liberty file's head (its `library (...)` and nom_* lines)."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"no Liberty file {path}")
    with open(path, errors="replace") as handle:
        head = handle.read(20000)
    name = re.search(r'library\s*\(\s*"?([\w.]+)"?\s*\)', head)
    values = {k: re.search(rf"\bnom_{k}\s*:\s*([-+0-9.eE]+)", head) for k in ("voltage", "temperature")}
    if not name or not all(values.values()):
        raise SlopePairError(f"{path.name}: no library name or nom_voltage/nom_temperature in its head")
    corner = name.group(1).split("__")[-1]
    return {"name": name.group(1), "process": corner.split("_")[0], "voltage": float(values["voltage"].group(1)),
            "temperature": float(values["temperature"].group(1))}


def check_corners(corners: dict, spec: Spec = None, kit=None) -> list:
    """The STA's corner table against the spec: each CI corner present, its Liberty and RC scale the table's, and the
    Liberty file's own header of the corner's process, within 0.05 V and 15 K of its supply and temperature."""
    spec = spec or project_spec()
    want = flow_corners(spec)
    reasons = []
    if set(corners) != set(want):
        reasons.append(f"corners {sorted(corners)} are not the table's {sorted(want)}")
    for name in sorted(set(corners) & set(want)):
        got = corners[name]
        if (got.liberty, got.rc_scale) != (want[name].liberty, want[name].rc_scale):
            reasons.append(f"{name}: ({got.liberty}, rc {got.rc_scale}) is not the table's "
                           f"({want[name].liberty}, rc {want[name].rc_scale})")
        if kit is None:
            continue
        head = liberty_header(liberty_path(kit, got.liberty))
        corner = spec.corners[name]
        if head["process"] != corner.process:
            reasons.append(f"{name}: Liberty {head['name']} is process {head['process']}, the corner {corner.process}")
        if abs(head["voltage"] - corner.vdd) > LIBERTY_VOLTAGE_TOL:
            reasons.append(f"{name}: Liberty at {head['voltage']} V, the corner at {corner.vdd} V")
        if abs(head["temperature"] - corner.temp) > LIBERTY_TEMP_TOL:
            reasons.append(f"{name}: Liberty at {head['temperature']} C, the corner at {corner.temp} C")
    ci = set(spec.corner_sets.get("ci", ()))
    if not ci <= set(corners):
        reasons.append(f"CI corners without an STA corner: {sorted(ci - set(corners))}")
    return reasons
