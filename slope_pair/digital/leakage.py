"""The SAR logic's static (idle) supply current from the kit's standard-cell transistor netlists, in ngspice.

  reported        the gate-level netlist as one SPICE deck (slope_pair.digital.netlist: one X a cell with devices, the
                  kit's .subckt pin order, VPWR/VPB at VDD, VGND/VNB at VSS; with the DEF, its decaps and antenna
                  diodes too); every input low, rst_n high, the clock stopped low; one operating point at GMIN
                  (KLU: MACRO_KLU) with nodesets on every net (the idle state's logic levels from the cells' Liberty
                  functions, each flop at its clear/preset value) and on every node
                  inside each cell (from the second method's small deck, where each flop class is put in its state
                  by a real reset pulse in a transient): a bare .op may pick any state of a latch, and a nodeset on
                  Q alone does not reach the latch inside. A transient of the whole macro was not used: its
                  end is not DC (stack nodes settle through pA) and the 25k-equation deck costs minutes. The state
                  is read back: every net at its expected level, every flop's Q at its clear/preset value, named
                  outputs at the RTL's reset values (EXPECTED_IDLE).
  second method   each (cell, pin levels) class of the idle state once on its own in a small deck, inputs held by
                  ideal sources at the levels the reported run found (a flop's state set by its own clear/preset
                  pulse and read back), the same transient-then-nodeset operating point; the figure rebuilt as the
                  sum over instances of its class's supply current plus the current its high inputs draw from nets
                  driven inside the macro (in the macro that comes from the driving cell's VDD; from an input port it
                  comes from outside). Different topology, ideal drivers, separate code: a lost, doubled or misconnected
                  cell, or a wrong state, shows up as a difference.
  Liberty         the sum of each instance's cell_leakage_power at the corner's hd Liberty (digital_flow.corners) and
                  the state-dependent `when` entry matching the instance's idle pins, divided by the Liberty's voltage.
                  The hd Liberty is 20-80x above the models (flow notes): printed beside, never the sign-off figure.

Numerics: the default gmin (1e-12 S, also across every junction) fakes pA per junction, far above these cells'
leakage at ss_cold, so GMIN is as low as the operating point converges (see the constant), and GMIN_CHECK ten times
higher must give the same current within GMIN_AGREE for every cell class of the second method's deck (see
second_method: the macro's figure is the sum of the same devices in the same states, so it moves no more). Gate
leakage is not modelled in the kit (zero gate current). Corners run in parallel (measure_corners, corners.run_all).
"""
import argparse
import dataclasses
import functools
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD
from ..agree import Agreement, close, every
from ..benches.bench import kit_library
from ..corners import run_all
from ..errors import SlopePairError
from ..kit import require_kit
from ..ngspice import run as run_ngspice
from ..runs import write_atomic
from ..spec import Corner, mark_unverified, project_spec, record as record_row
from . import netlist as N
from .constraints import flow_corners, liberty_header, liberty_path
from .netlist import GROUND_PINS, SUPPLY_PINS, Netlist

ROW = "sar_logic.static_current"
CORNERS = ("ff_hot", "ss_cold")

VDD_NODE, VSS_NODE = "vdd", "0"

# The idle stimulus: every input low, the reset (active low) pulsed low then held high, the clock stopped.
RESET_PORT = "rst_n"
RESET = {"t_low_end": 2e-9, "t_edge": 0.1e-9, "t_stop": 10e-9, "t_step": 0.1e-9}
# Outputs at the RTL's reset values (blocks/sar_logic/rtl/sar_logic.v, the reset branch; clk_req is high because a
# calibration is owed after reset): read back from the operating point.
EXPECTED_IDLE = {"trim_n[5]": 1, "trim_p[5]": 1, "trim_n[0]": 0, "dac_rst": 1, "dac_trk": 1, "dac_hold": 0,
                 "dac_cal": 0, "sel": 1, "cmp_clk": 0, "busy": 0, "cal_busy": 0, "valid": 0, "clk_req": 1,
                 "dac_d[7]": 0, "code[0]": 0}

# gmin: 1e-12 S (ngspice's default) adds 1.98 pA a junction at ff_hot, far above an ss_cold cell's leakage. At 1e-18
# the operating point converges at both corners; GMIN_CHECK ten times higher moved the whole macro's figure by 2e-8
# (ff_hot) and 7e-5 (ss_cold) relative; GMIN_AGREE is 1 %, now held by every cell class of the second method's deck.
GMIN, GMIN_CHECK = 1e-18, 1e-17
GMIN_AGREE = 0.01
# The second method against the reported figure, relative. Measured on the yosys netlist (456 cells): 0.02 % at
# ff_hot (42.2 nA), 3.1 % at ss_cold (324 pA; the classes' currents there are about ngspice's abstol, 1 pA, and a
# tighter abstol does not converge). 5 % holds both; a lost or doubled cell, or one cell at twice VDD, is 100 % or more.
AGREE_REL = 0.05
# The whole macro's operating point with ngspice's KLU sparse solver (.options klu). KLU takes the deck's .nodeset
# lines (the state read back is the nodesets' one: every net at its level, every flop at its reset value). Measured on
# the routed netlist (711 cells), both corners in parallel on 2 cores: the op 150 s (KLU) against 215 s (default
# solver); ff_hot 89.222 nA against 89.227 nA (0.006 %); at ss_cold 0.508 nA against 0.457 nA: the default solver's
# figure there is 9.7 % off the second method (fails AGREE_REL), KLU's 0.4 %. At ss_cold the figure is about 0.7 pA a
# cell, at ngspice's abstol (1 pA), so the macro's sum is resolved to about 10 %; the second method is its check.
MACRO_KLU = True
# A net is at a logic level when within this fraction of VDD of a rail; anything else is an error (a fight or a float).
LEVEL_FRACTION = 0.1


# ------------------------------------------------------------------------------------------------ the kit's models
def model_includes(kit, section: str, models: set) -> list:
    """Model files the cells need beyond kit_library()'s FET and MIM files, from the combined library's own section
    (the special FETs of the flops' pass gates; the tie cell's poly resistor; the antenna diode)."""
    combined = kit.tech / "combined"
    out = []
    special = sorted(m for m in models if m.startswith("sky130_fd_pr__special_"))
    if special:
        corner = combined / "corners" / f"{section}.spice"
        for line in corner.read_text().splitlines():
            m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line)
            if m and any(Path(m.group(1)).name.startswith(s + "__") for s in special):
                out.append((corner.parent / m.group(1)).resolve())
    if any(m.startswith("sky130_fd_pr__res_") for m in models):
        out.append(combined / "continuous" / "models_resistors.spice")
    if any(m.startswith("sky130_fd_pr__diode_") for m in models):
        out.append(combined / "continuous" / "models_diodes.spice")
    for f in out:
        if not f.is_file():
            raise SlopePairError(f"model file {f} is missing from the kit")
    return out


# ------------------------------------------------------------------------------------------------ Liberty
@dataclass(frozen=True)
class LibCell:
    name: str
    directions: dict  # signal pin -> input | output | inout
    leakage: float  # cell_leakage_power, in the library's unit
    when: tuple  # ((expression, value), ...)
    clear: str = None  # the async clear / preset expressions of a flop or latch (e.g. "!RESET_B")
    preset: str = None
    functions: dict = field(default_factory=dict)  # output pin -> boolean function of the inputs (or IQ / IQ_N)


@dataclass(frozen=True)
class Liberty:
    name: str
    voltage: float
    power_unit: float  # W per leakage unit
    cells: dict


_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}


@functools.cache
def read_liberty(path: Path) -> Liberty:
    """Pin directions and leakage (default and `when`) of every cell of a Liberty file (a flat scan: cells follow one
    another at library level; within a cell, each pin's first direction, each leakage_power group's value/when)."""
    path = Path(path)
    head = liberty_header(path)
    text = path.read_text(errors="replace")
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\d*\.?\d*)\s*([munpf]?W)"?', text)
    if not unit:
        raise SlopePairError(f"{path.name}: no leakage_power_unit")
    power_unit = float(unit.group(1) or 1) * _UNITS[unit.group(2)]
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\n\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text)]
    cells = {}
    for k, (start, name) in enumerate(starts):
        block = text[start:starts[k + 1][0] if k + 1 < len(starts) else len(text)]
        try:
            cells[name] = _liberty_cell(name, block)
        except ValueError as exc:
            raise SlopePairError(f"{path.name}: cell {name}: a number it cannot read ({exc})") from None
    return Liberty(head["name"], head["voltage"], power_unit, cells)


def _liberty_cell(name: str, block: str) -> LibCell:
    """One cell's pins, functions, leakage and clear/preset from its block of a Liberty file (read_liberty)."""
    pins, functions = {}, {}
    heads = list(re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', block))
    for j, m in enumerate(heads):
        segment = block[m.end():heads[j + 1].start() if j + 1 < len(heads) else len(block)]
        d = re.search(r'direction\s*:\s*"?(\w+)"?', segment)
        pins[m.group(1)] = d.group(1) if d else None
        f = re.search(r'\bfunction\s*:\s*"([^"]*)"', segment)
        if f:
            functions[m.group(1)] = f.group(1)
    leak = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)", block)
    when = []
    for m in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^}]*)\}", block):
        v = re.search(r"value\s*:\s*([-+0-9.eE]+)", m.group(1))
        w = re.search(r'when\s*:\s*"([^"]*)"', m.group(1))
        if v and w:
            when.append((w.group(1), float(v.group(1))))
    clear = re.search(r'\bclear\s*:\s*"([^"]*)"', block)
    preset = re.search(r'\bpreset\s*:\s*"([^"]*)"', block)
    return LibCell(name, pins, float(leak.group(1)) if leak else math.nan, tuple(when),
                   clear.group(1) if clear else None, preset.group(1) if preset else None, functions)


def evaluate(expression: str, levels: dict) -> bool:
    """A Liberty boolean (! & | ^ ( ) and pin names) at the given pin levels."""
    python = re.sub(r"[A-Za-z_]\w*", lambda m: f"L[{m.group(0)!r}]", expression)
    python = python.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    try:
        return bool(eval(python, {"__builtins__": {}}, {"L": {k: bool(v) for k, v in levels.items()}}))
    except KeyError as exc:
        raise SlopePairError(f"Liberty expression {expression!r}: pin {exc} has no level") from None


def logic_state(netlist: Netlist, liberty: Liberty, inputs: dict) -> dict:
    """Every net's logic level in the idle state, from the cells' Liberty functions: the input ports at `inputs`
    {port: 0|1}, each flop or latch at its clear (Q 0) or preset (Q 1) value, the rest evaluated to a fixed point.
    Used as the operating point's nodesets and to check every net it settles to."""
    value = {("const", 0): 0, ("const", 1): 1}
    value.update({("net", n): v for n, v in netlist.supplies.items()})
    for port, direction in netlist.ports.items():
        if direction == "input":
            value[("net", port)] = inputs[port]
    pending = []
    for inst in netlist.instances:
        lib = liberty.cells.get(inst.cell)
        if lib is None or not lib.functions:
            continue
        for pin, function in lib.functions.items():
            if pin not in inst.pins:
                continue
            if function.strip() in ("IQ", "IQ_N"):
                if not (lib.clear or lib.preset):
                    raise SlopePairError(f"{inst.name} ({inst.cell}): a flop without clear or preset has no idle state")
                q = 0 if lib.clear else 1
                value[inst.pins[pin]] = q if function.strip() == "IQ" else 1 - q
            else:
                pending.append((inst, pin, function))
    while pending:
        left = []
        for inst, pin, function in pending:
            ins = {p: value.get(b) for p, b in inst.pins.items() if liberty.cells[inst.cell].directions.get(p) == "input"}
            needed = set(re.findall(r"[A-Za-z_]\w*", function))
            if any(ins.get(p) is None for p in needed):
                left.append((inst, pin, function))
                continue
            value[inst.pins[pin]] = int(evaluate(function, {p: ins[p] for p in needed}))
        if len(left) == len(pending):
            raise SlopePairError(f"cannot evaluate the idle state at {left[0][0].name}.{left[0][1]} (a loop or an "
                                 "undriven input)")
        pending = left
    return value


# ------------------------------------------------------------------------------------------------ the SPICE deck
def check_inputs_driven(netlist: Netlist, liberty: Liberty) -> None:
    """Every cell input connected (to a net, a constant or a rail): an open gate has no operating point."""
    for inst in netlist.instances:
        lib = liberty.cells.get(inst.cell)
        if lib is None:
            continue
        for pin, direction in lib.directions.items():
            if direction == "input" and pin not in inst.pins:
                raise SlopePairError(f"instance {inst.name} ({inst.cell}): input {pin} is not connected")


def deck_header(kit, corner: Corner, cells_file: Path, models: set) -> list:
    lines = [f".lib {kit_library(kit)} {corner.process}"]
    lines += [f".include {f}" for f in model_includes(kit, corner.process, models)]
    lines += [f".include {cells_file}", f".temp {corner.temp!r}"]
    return lines


def write_cells(used: dict, run_dir: Path) -> Path:
    """A run-time copy of the used cells' subcircuits (a smaller deck than the kit's whole file)."""
    path = Path(run_dir) / "cells.spice"
    write_atomic(path, N.cells_spice(used, "static current"))
    return path


# ------------------------------------------------------------------------------------------------ the idle runs
def _read_raw(path: Path) -> list:
    """An ASCII raw file as a list of {vector: value} points (real values)."""
    if not path.is_file():
        raise SlopePairError(f"ngspice wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        v0 = lines.index("Variables:") + 1
        names = [lines[v0 + k].split()[1].lower() for k in range(nvars)]
        values = [l.split()[-1] for l in lines[lines.index("Values:") + 1:] if l.strip()]
    except (StopIteration, ValueError, IndexError):
        raise SlopePairError(f"{path}: not an ASCII raw file") from None
    if len(values) != nvars * npts:
        raise SlopePairError(f"{path}: {len(values)} values for {npts} points of {nvars} vectors")
    return [dict(zip(names, map(float, values[k * nvars:(k + 1) * nvars]))) for k in range(npts)]


@dataclass
class OperatingPoint:
    volts: dict  # node -> V at GMIN
    currents: dict  # source -> A delivered into the circuit, at GMIN
    currents_check: dict  # the same at GMIN_CHECK (empty when the run was at GMIN only)
    seconds: float


def _sources(sources: dict, transient: bool) -> list:
    """V lines of {name: (node, level, pulse)}: a pulse source is 0 until RESET t_low_end, then its level (in the
    transient only; an operating point takes its level)."""
    out, r = [], RESET
    for src, (node, lv, pulse) in sources.items():
        if pulse and transient:
            t1, t2 = r["t_low_end"], r["t_low_end"] + r["t_edge"]
            out.append(f"V{src} {node} 0 pwl(0 0 {t1!r} 0 {t2!r} {lv!r})")
        else:
            out.append(f"V{src} {node} 0 {lv!r}")
    return out


def _chunks(items: list, prefix: str, fmt) -> list:
    return [f"{prefix} {' '.join(fmt(x) for x in items[k:k + 20])}" for k in range(0, len(items), 20)]


def operating_point(kit, corner: Corner, body: list, sources: dict, nodes: list, nodeset: dict, cells_file: Path,
                    models: set, run_dir: Path, name: str, save_all: bool = False, check: bool = False,
                    klu: bool = False) -> OperatingPoint:
    """One ngspice run: the operating point with `nodeset` {node: V} at GMIN (and, with check, again at GMIN_CHECK).
    save_all keeps every node (the cells' internal ones too), else only `nodes` and the sources' currents. klu: the
    KLU sparse solver (.options klu; it takes the .nodeset lines: see KLU)."""
    start = time.monotonic()
    gmins = (GMIN, GMIN_CHECK) if check else (GMIN,)
    runs = []
    for k, gmin in enumerate(gmins):
        runs += [*(["destroy all"] if k else []), f"option gmin={gmin!r}", "op", f"write {name}_op{k}.raw"]
    deck = "\n".join([f"* {name}: idle operating point at {corner.name}", *deck_header(kit, corner, cells_file, models),
                      *([".options klu"] if klu else []), *_sources(sources, False), *body,
                      *_chunks(sorted(nodeset), ".nodeset", lambda n: f"v({n})={nodeset[n]!r}"),
                      *([] if save_all else _chunks(nodes, ".save", lambda n: f"v({n})")),
                      *([] if save_all else _chunks(list(sources), ".save", lambda s: f"i(V{s})")),
                      ".control", "set filetype=ascii", *runs, ".endc", ".end", ""])
    run_ngspice(deck, run_dir, f"{name}_op")
    points = [_read_raw(Path(run_dir) / f"{name}_op{k}.raw")[0] for k in range(len(gmins))]

    def current(point, src):
        for key in (f"i(v{src})".lower(), f"v{src}#branch".lower()):
            if key in point:
                return -point[key]
        raise SlopePairError(f"{name}: no current of V{src} in the operating point")

    volts = {k[2:-1]: v for k, v in points[0].items() if k.startswith("v(") and k.endswith(")")}
    missing = [n for n in nodes if n.lower() not in volts]
    if missing:
        raise SlopePairError(f"{name}: no voltage of {missing[0]} in the operating point")
    return OperatingPoint(volts, {s: current(points[0], s) for s in sources},
                          {s: current(points[-1], s) for s in sources} if check else {}, time.monotonic() - start)


def transient_end(kit, corner: Corner, body: list, sources: dict, nodes: list, cells_file: Path, models: set,
                  run_dir: Path, name: str) -> dict:
    """{node: V} at the end of the reset-pulse transient (RESET): every circuit node, the cells' internal ones too
    (x<instance>.<node>; a latch's state lives there, so an operating point needs their nodesets)."""
    r = RESET
    deck = "\n".join([f"* {name}: reset pulse, then idle, at {corner.name}", *deck_header(kit, corner, cells_file, models),
                      f".option gmin={GMIN_CHECK!r}", *_sources(sources, True), *body,
                      ".control", "set filetype=ascii",
                      f"tran {r['t_step']!r} {r['t_stop']!r}", f"write {name}_tran.raw", ".endc", ".end", ""])
    run_ngspice(deck, run_dir, f"{name}_tran")
    end = _read_raw(Path(run_dir) / f"{name}_tran.raw")[-1]
    volts = {k[2:-1]: v for k, v in end.items() if k.startswith("v(") and k.endswith(")") and k.count(".") <= 1}
    missing = [n for n in nodes if n.lower() not in volts]
    if missing:
        raise SlopePairError(f"{name}: no voltage of {missing[0]} at the transient's end")
    return volts


def level(volts: float, vdd: float, what: str) -> int:
    if abs(volts) <= LEVEL_FRACTION * vdd:
        return 0
    if volts >= (1 - LEVEL_FRACTION) * vdd:  # above VDD too: a planted over-voltage shows in the current
        return 1
    raise SlopePairError(f"{what} sits at {volts:.3g} V, not at a logic level (VDD {vdd} V)")


# ------------------------------------------------------------------------------------------------ one corner
@dataclass
class CornerResult:
    corner: str
    current: float  # A from VDD, the whole macro's operating point at GMIN (the reported figure)
    rebuilt: float  # the second method (cell classes on their own), at GMIN
    rebuilt_check: float  # the second method at GMIN_CHECK (each class checked: gmin_checks)
    port_current: float  # A the high input ports deliver (outside the macro's VDD)
    liberty_default: float  # A, sum of cell_leakage_power / V
    liberty_when: float  # A, the `when` entries matching the idle pins (the default where none matches)
    liberty_name: str
    when_matched: int
    cells: int  # instances with devices (the Verilog's and the DEF's physical ones)
    skipped: int  # fill / tap instances (no devices)
    physical: int  # of `cells`, the DEF's decaps and antenna diodes the Verilog leaves out
    classes: int
    seconds: float
    seconds_second: float
    checks: list = field(default_factory=list)  # Agreement

    @property
    def ok(self) -> bool:
        return all(c.ok for c in self.checks)


def idle_levels(netlist: Netlist, op: OperatingPoint, nodes: dict, vdd: float, expected: dict) -> tuple:
    """({instance: {pin: 0|1}}, [(net, found, expected)]) at the operating point: every connected signal pin's level,
    and every net whose level differs from the logic evaluation (the state the nodesets asked for)."""
    out, wrong = {}, {}
    for inst in netlist.instances:
        pins = {}
        for pin, bit in inst.pins.items():
            node = nodes[bit]
            if node in (VDD_NODE, VSS_NODE):
                pins[pin] = int(node == VDD_NODE)
                continue
            pins[pin] = level(op.volts[node.lower()], vdd, f"{inst.name}.{pin} ({node})")
            if expected.get(bit) is not None and expected[bit] != pins[pin]:
                wrong[node] = (pins[pin], expected[bit])
        out[inst.name] = pins
    return out, [(n, f, e) for n, (f, e) in sorted(wrong.items())]


def state_checks(netlist: Netlist, levels: dict, port_levels: dict, liberty: Liberty) -> list:
    """The idle state read back: each flop at its clear/preset value, the named outputs at the RTL's reset values."""
    flops = []
    for inst in netlist.instances:
        lib = liberty.cells.get(inst.cell)
        if lib is None or not (lib.clear or lib.preset):
            continue
        q = next((p for p, d in lib.directions.items() if d == "output" and p in inst.pins), None)
        if q is None:
            continue
        want = 0 if lib.clear else 1
        if q.endswith("_N"):
            want = 1 - want
        flops.append((f"{inst.name} ({inst.cell}) {q}={levels[inst.name][q]}", levels[inst.name][q] == want))
    out = [every("flops at their reset value", flops)]
    named = [(f"{p}={port_levels.get(p)} (want {v})", port_levels.get(p) == v) for p, v in EXPECTED_IDLE.items()]
    out.append(every("outputs at the RTL's reset values", named))
    return out


def liberty_figures(netlist: Netlist, levels: dict, liberty: Liberty) -> tuple:
    default = when = 0.0
    matched = 0
    for inst in netlist.instances:
        lib = liberty.cells.get(inst.cell)
        if lib is None:  # ef_ fill/decap cells: not in the hd Liberty
            continue
        default += lib.leakage
        hits = [v for expr, v in lib.when if evaluate(expr, levels[inst.name])]
        if len(hits) == 1:
            matched += 1
            when += hits[0]
        else:
            when += lib.leakage
    scale = liberty.power_unit / liberty.voltage
    return default * scale, when * scale, matched


def second_method(kit, corner: Corner, netlist: Netlist, cells: dict, liberty: Liberty, levels: dict,
                  nodes: dict, run_dir: Path) -> tuple:
    """Each (cell, pin levels) class on its own with ideal drivers; the macro's VDD current rebuilt from the classes'
    supply currents and the input currents drawn from internally driven high nets, at GMIN and at GMIN_CHECK.
    Returns (A at GMIN, A at GMIN_CHECK, classes, seconds, {instance: its class's inner node voltages},
    the gmin check of every class)."""
    input_ports = {nodes[netlist.bit(p)] for p, d in netlist.ports.items() if d == "input"}
    classes = {}
    for inst in netlist.instances:
        sub = cells[inst.cell]
        if not sub.has_devices:
            continue
        key = (inst.cell, tuple(sorted(levels[inst.name].items())))
        classes.setdefault(key, []).append(inst)
    body, sources, probe_nodes, used = [], {}, [], {}
    for k, ((cell, pin_levels), members) in enumerate(sorted(classes.items())):
        sub, lib = cells[cell], liberty.cells.get(cell)
        pin_level = dict(pin_levels)
        directions = lib.directions if lib else {}
        used[cell] = sub
        supply = f"s{k}"
        sources[f"dd{k}"] = (supply, corner.vdd, False)
        # a flop's state: its clear or preset pin pulsed active (0) then released, whichever gives the wanted Q
        pulse_pin = None
        if lib is not None and (lib.clear or lib.preset):
            q = next(p for p, d in directions.items() if d == "output" and p in pin_level)
            want_q = pin_level[q]
            expr = lib.clear if want_q == 0 else lib.preset
            if not expr or not re.fullmatch(r"!\w+", expr.strip()):
                raise SlopePairError(f"{cell}: cannot set Q={want_q} through {expr!r} on its own")
            pulse_pin = expr.strip()[1:]
        pins = {}
        for pin in sub.pins:
            if pin in SUPPLY_PINS or pin in GROUND_PINS:
                continue
            node = f"c{k}_{pin}"
            pins[pin] = ("class", node)
            probe_nodes.append(node)
            if directions.get(pin) == "input":
                if pin not in pin_level:
                    raise SlopePairError(f"{cell}: input {pin} without a level")
                sources[f"in{k}_{pin}"] = (node, corner.vdd * pin_level[pin], pin == pulse_pin)
        # the one writer: X line c<k> (ngspice names its inner nodes xc<k>.<node>), own supply s<k>
        body += N.instance_lines([N.Instance(f"c{k}", cell, pins)], cells, {b: b[1] for b in pins.values()},
                                 supply, VSS_NODE).lines
    cells_file = write_cells(used, run_dir)
    models = set().union(*(s.models for s in used.values()))
    start = time.monotonic()
    end = transient_end(kit, corner, body, sources, probe_nodes, cells_file, models, run_dir, "cells")
    run = operating_point(kit, corner, body, sources, probe_nodes, end, cells_file, models, run_dir, "cells",
                          save_all=True, check=True)
    totals, internals, gmin_checks = [0.0, 0.0], {}, []
    for k, ((cell, pin_levels), members) in enumerate(sorted(classes.items())):
        pin_level = dict(pin_levels)
        lib = liberty.cells.get(cell)
        for pin, lv in pin_level.items():  # the class's own outputs came back at the levels the macro had
            if level(run.volts[f"c{k}_{pin}".lower()], corner.vdd, f"class {cell} pin {pin}") != lv:
                raise SlopePairError(f"class {k} ({cell}): pin {pin} is not at {lv} on its own (state differs)")
        supply = [run.currents[f"dd{k}"], run.currents_check[f"dd{k}"]]
        gmin_checks.append((abs(supply[1] - supply[0]) * len(members), supply[0] * len(members),
                            f"class {k} ({cell}, {len(members)}x) {supply[0]:.4g} A, {supply[1]:.4g} A"))
        # every node inside the class's cell (the latches' state lives there) seeds the macro's nodesets: Newton
        # then starts next to the solution (the devices' own body nodes cannot be nodeset: ngspice makes them later)
        inside = {n[len(f"xc{k}."):]: v for n, v in run.volts.items() if n.startswith(f"xc{k}.") and n.count(".") == 1}
        for inst in members:
            internals[inst.name] = inside
            for j, currents in enumerate((run.currents, run.currents_check)):
                totals[j] += currents[f"dd{k}"]
                for pin, lv in pin_level.items():
                    src = f"in{k}_{pin}"
                    if lv == 1 and src in sources and nodes[inst.pins[pin]] not in input_ports:
                        totals[j] += currents[src]
    # The gmin check, here and not on the whole macro (whose operating point costs a minute or more at each gmin):
    # the macro's figure is the sum over its instances of the same devices in the same states (its nets at the same
    # levels, read back by idle_levels, and the second method agreeing with it within AGREE_REL), so gmin's share of
    # it is the instance-weighted sum of these classes' shares (gmin sits across the devices' junctions, all inside
    # cells). The bound: the sum over classes of instances x |its move from GMIN to GMIN_CHECK| within GMIN_AGREE of
    # the sum of their currents. Each class's own relative move is not the test: a 10 fA class (1 % of it is 0.1 fA,
    # far under ngspice's abstol of 1 pA) moves by 1 % on numerical noise alone (o31ai_1 at ss_cold, measured).
    return totals[0], totals[1], len(classes), time.monotonic() - start, internals, gmin_agreement(gmin_checks)


def gmin_agreement(classes: list) -> Agreement:
    """The gmin check over the cell classes [(instances x |move from GMIN to GMIN_CHECK| A, instances x current at
    GMIN A, label)]: the moves' sum within GMIN_AGREE of the currents' sum; the detail names the class that moved
    most in relative terms (the greatest move / current, wherever it stands in the list)."""
    moved, total = sum(m for m, _, _ in classes), sum(t for _, t, _ in classes)
    worst = max((c for c in classes if c[1] > 0), key=lambda c: c[0] / c[1], default=(0, 0, "none"))
    return Agreement(f"gmin check, the cell classes at gmin {GMIN:g} and {GMIN_CHECK:g} S",
                     total > 0 and moved <= GMIN_AGREE * total,
                     f"{len(classes)} classes move {moved:.3g} A of {total:.4g} A in all (tolerance "
                     f"{GMIN_AGREE * total:.3g} A); most in relative terms: {worst[2]}")


def second_method_agreement(current: float, rebuilt: float) -> Agreement:
    """The macro's current against the second method's, within AGREE_REL of the second method's."""
    return close("second method (cells on their own)", current, rebuilt, rel=AGREE_REL, unit=" A")


def measure(netlist_path, corner_name: str, run_dir: Path = None, record: bool = False, spec=None, def_path=None,
            klu: bool = None) -> CornerResult:
    """The idle supply current of one corner (spec corner name) with its second method and the Liberty's figures.
    def_path: the routed DEF, whose decaps and antenna diodes (cells with devices the flow leaves out of its Verilog)
    are counted too. klu: the macro's solver (default MACRO_KLU)."""
    kit = require_kit()
    spec = spec or project_spec()
    if corner_name not in spec.corners:
        raise SlopePairError(f"unknown corner {corner_name}")
    corner = spec.corners[corner_name]
    fc = flow_corners(spec).get(corner_name)
    if fc is None:
        raise SlopePairError(f"digital_flow.corners has no {corner_name}")
    liberty = read_liberty(liberty_path(kit, fc.liberty))
    run_dir = Path(run_dir or BUILD / "runs" / "sar_logic_leakage" / corner_name).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = N.read_verilog(netlist_path)
    cells = N.kit_cells(kit)
    # The DEF's physical cells with devices. The flow's current output places no decap (its fill step uses fill cells,
    # which hold no devices, as do the tap cells); antenna diodes (diode_2) come and go with the RTL: 0 in the 711-cell
    # routing, 3 in the 570-cell one. Every one the DEF places is counted here.
    physical = N.physical_cells(def_path, netlist, cells) if def_path is not None else []
    netlist = dataclasses.replace(netlist, instances=[*netlist.instances, *physical])
    check_inputs_driven(netlist, liberty)
    nodes = N.node_names(netlist, VDD_NODE, VSS_NODE)
    spice = N.instance_lines(netlist.instances, cells, nodes, VDD_NODE, VSS_NODE)
    cells_file = write_cells(spice.used, run_dir)
    models = set().union(*(s.models for s in spice.used.values()))
    sources = {"dd": (VDD_NODE, corner.vdd, False)}
    for port, direction in netlist.ports.items():
        node = nodes[netlist.bit(port)]
        if direction == "input" and node not in (VDD_NODE, VSS_NODE):
            is_reset = port == RESET_PORT
            sources[f"p_{node}"] = (node, corner.vdd if is_reset else 0.0, is_reset)
    if not any(p == RESET_PORT for p in netlist.ports):
        raise SlopePairError(f"the netlist has no reset port {RESET_PORT}")
    in_deck = {w for line in spice.lines for w in line.split()[1:-1]} | {n for n, _, _ in sources.values()}
    net_nodes = sorted({n for n in nodes.values() if n in in_deck and n not in (VDD_NODE, VSS_NODE)})
    inputs = {p: int(p == RESET_PORT) for p, d in netlist.ports.items() if d == "input"}
    expected = logic_state(netlist, liberty, inputs)
    expected_pins = {i.name: {p: expected[b] for p, b in i.pins.items()} for i in netlist.instances}
    rebuilt, rebuilt_check, nclasses, seconds2, internals, gmin_check = second_method(
        kit, corner, netlist, cells, liberty, expected_pins, nodes, run_dir / "cells")
    nodeset = {nodes[b]: corner.vdd * v for b, v in expected.items() if b in nodes and nodes[b] in net_nodes}
    for inst, inside in internals.items():
        label = "x" + spice.labels[inst]
        nodeset.update({f"{label}.{n}": v for n, v in inside.items()})
    op = operating_point(kit, corner, spice.lines, sources, net_nodes, nodeset, cells_file, models, run_dir, "macro",
                         klu=MACRO_KLU if klu is None else klu)
    current = sum(v for s, v in op.currents.items() if not s.startswith("p_"))
    port_current = sum(v for s, v in op.currents.items() if s.startswith("p_"))
    levels, wrong = idle_levels(netlist, op, nodes, corner.vdd, expected)
    port_levels = {}
    for p in netlist.ports:
        node = nodes[netlist.bit(p)]
        port_levels[p] = (level(op.volts[node.lower()], corner.vdd, p) if node not in (VDD_NODE, VSS_NODE)
                          else int(node == VDD_NODE))
    checks = [every("nets at the idle state's logic levels",
                    [(f"{n} at {f}, want {e}", f == e) for n, f, e in wrong] or [("all nets", True)])]
    checks += state_checks(netlist, levels, port_levels, liberty)
    checks.append(gmin_check)
    checks.append(second_method_agreement(current, rebuilt))
    checks.append(Agreement("positive", current > 0 and rebuilt > 0, f"{current:.3g} A, {rebuilt:.3g} A"))
    lib_default, lib_when, matched = liberty_figures(netlist, levels, liberty)
    result = CornerResult(corner_name, current, rebuilt, rebuilt_check, port_current, lib_default, lib_when,
                          liberty.name, matched, len(spice.lines), spice.skipped, len(physical), nclasses,
                          op.seconds, seconds2, checks)
    if record:
        record_result(result, netlist_path, spec)
    return result


def record_result(result: CornerResult, netlist_path, spec) -> None:
    """The row at the result's corner; marked unverified when a check failed."""
    detail = {"netlist": str(netlist_path), "gmin": GMIN, "gmin_check": GMIN_CHECK, "second_method": result.rebuilt,
              "second_method_gmin_check": result.rebuilt_check, "cells": result.cells,
              "physical_cells": result.physical, "liberty": result.liberty_name,
              "liberty_default": result.liberty_default, "liberty_when": result.liberty_when,
              "liberty_over_spice": result.liberty_default / result.current}
    record_row(block="sar_logic", view="extracted", corner=result.corner, row_id=ROW, value=result.current,
               detail=detail)
    bad = [c for c in result.checks if not c.ok]
    if bad:
        mark_unverified(spec, "sar_logic", "extracted", result.corner, ROW, f"{bad[0].name}: {bad[0].detail}")


def measure_corners(netlist_path, def_path=None, corners=CORNERS, run_root: Path = None, record: bool = False,
                    spec=None) -> list:
    """measure() at every corner, in parallel through the one corner runner (one ngspice thread each), in order."""
    spec = spec or project_spec()
    run_root = Path(run_root or BUILD / "runs" / "sar_logic_leakage")
    return run_all(corners, lambda c: measure(netlist_path, c, run_root / c, record=record, spec=spec,
                                              def_path=def_path))


def format_results(results: list) -> str:
    head = (f"{'corner':8} {'SPICE I(VDD)':>13} {'2nd method':>11} {'2nd gmin10':>11} {'Liberty':>10} {'Lib when':>10} "
            f"{'Lib/SPICE':>9} {'cells':>5} {'macro op':>8} {'classes':>7}")
    lines = [head]
    for r in results:
        lines.append(f"{r.corner:8} {r.current:13.4g} {r.rebuilt:11.4g} {r.rebuilt_check:11.4g} "
                     f"{r.liberty_default:10.4g} {r.liberty_when:10.4g} {r.liberty_default / r.current:9.1f} "
                     f"{r.cells:5d} {r.seconds:7.1f}s {r.seconds_second:6.1f}s")
    for r in results:
        lines.append(f"{r.corner}: Liberty {r.liberty_name} ({r.when_matched} instances by `when`); "
                     f"{r.skipped} fill/tap instances without devices; {r.physical} decaps/diodes from the DEF; "
                     f"{r.classes} cell classes in the second method")
        lines += [f"  {'ok  ' if c.ok else 'FAIL'} {c.name}: {c.detail}" for c in r.checks]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.digital.leakage", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level structural Verilog (top module sar_logic)")
    parser.add_argument("--def", dest="def_path", help="the routed DEF (its decaps and antenna diodes are counted)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--record", action="store_true", help=f"record {ROW} (view extracted)")
    args = parser.parse_args(argv)
    try:
        corners = [c.strip() for c in args.corners.split(",") if c.strip()]
        results = measure_corners(args.netlist, args.def_path, corners, record=args.record)
    except SlopePairError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return exc.exit_code
    print(format_results(results))
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
