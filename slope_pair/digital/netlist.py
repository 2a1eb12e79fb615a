"""The one reader of the SAR logic's gate-level netlist and the one writer of it as SPICE (LVS reference, static current).

  parse_verilog / read_verilog   structural Verilog (the flow's routed 6_final.v, a synthesis netlist): ports, cell
                                 instances with named pins, buses, concatenations and sized constants bit by bit,
                                 `assign` aliases resolved (a port's name, an output's before an input's, or a constant
                                 stands for the joined bits; Netlist.aliases keeps the rest)
  kit_cells                      the kit's cell SPICE: every .subckt, its pins in order and whether it holds devices
  physical_cells                 the DEF's cells with devices that the flow leaves out of its Verilog (decaps, antenna
                                 diodes), as Instances with their connections from the DEF
  node_names / instance_lines    one X line a cell with devices, pins in the kit .subckt's order, power pins by name to
                                 the macro's rails; fill and tap cells (no devices) written as none
  cells_spice                    the used cells' .subckt text (a deck or a reference carries its own copy)
Errors are one line (SlopePairError).
"""
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SlopePairError
from ..kit import require_kit
from .constraints import CELL_LIBRARY, TOP
from .orfs import PHYSICAL_ONLY, def_component_instances

# Cell power pins by name: every supply pin of the hd cells to the macro's VDD, every ground/well pin to its VSS.
SUPPLY_PINS = frozenset({"VPWR", "VPB", "KAPWR", "VPWRIN", "LOWLVPWR"})
GROUND_PINS = frozenset({"VGND", "VNB"})
# Top-level nets that are the rails themselves (a netlist written with power pins).
SUPPLY_NETS = frozenset({"VPWR", "VDD", "vccd1", "vdd"})
GROUND_NETS = frozenset({"VGND", "VSS", "vssd1", "vss"})


# ------------------------------------------------------------------------------------------------ structural Verilog
@dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin -> bit: ("net", name) or ("const", 0|1); an unconnected pin is absent


@dataclass
class Netlist:
    top: str
    ports: dict  # bit name -> "input" | "output" | "inout"
    instances: list
    supplies: dict = field(default_factory=dict)  # bit name -> 0 | 1 (supply0/supply1 nets, rail names)
    aliases: dict = field(default_factory=dict)  # bit -> the bit an `assign` joined it to (the one name it goes by)

    def bit(self, name: str) -> tuple:
        """The bit a net name stands for after the `assign`s (a DEF names nets by their own Verilog names)."""
        return self.aliases.get(("net", name), ("net", name))


_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBdDhHoO][0-9a-fA-FxXzZ_?]+|\d+|[(){}\[\]:;,.=#]")


def _tokens(text: str) -> list:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out, pos = [], 0
    for match in _TOKEN.finditer(text):
        gap = text[pos:match.start()]
        if gap.strip():
            raise SlopePairError(f"structural Verilog: cannot read {gap.strip()[:40]!r}")
        tok = match.group(0)
        out.append(tok[1:] if tok.startswith("\\") else tok)  # an escaped name is the name itself
        pos = match.end()
    if text[pos:].strip():
        raise SlopePairError(f"structural Verilog: cannot read {text[pos:].strip()[:40]!r}")
    return out


def _constant_bits(tok: str) -> list:
    """A sized constant (1'b0, 4'hA) as bits, MSB first."""
    size, rest = tok.split("'")
    base = rest.lstrip("sS")[0].lower()
    digits = rest.lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise SlopePairError(f"structural Verilog: constant {tok} has x or z bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else max(1, value.bit_length())
    return [("const", (value >> i) & 1) for i in reversed(range(width))]


class _Parser:
    def __init__(self, tokens: list):
        self.toks, self.i = tokens, 0
        self.widths = {}  # name -> (msb, lsb) or None for a scalar

    def peek(self, k=0):
        return self.toks[self.i + k] if self.i + k < len(self.toks) else None

    def take(self, want=None):
        tok = self.peek()
        if tok is None or (want is not None and tok != want):
            raise SlopePairError(f"structural Verilog: expected {want!r}, found {tok!r}")
        self.i += 1
        return tok

    def range_(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def bits_of(self, name: str, sel=None) -> list:
        """Bit names, MSB first, of a (selected part of a) declared net."""
        if name not in self.widths:
            raise SlopePairError(f"structural Verilog: undeclared net {name!r}")
        rng = self.widths[name]
        if rng is None:
            if sel is not None:
                raise SlopePairError(f"structural Verilog: {name} is a scalar, selected [{sel}]")
            return [("net", name)]
        msb, lsb = sel if sel is not None else rng
        step = -1 if msb >= lsb else 1
        return [("net", f"{name}[{i}]") for i in range(msb, lsb + step, step)]

    def expr(self) -> list:
        tok = self.peek()
        if tok == "{":
            self.take("{")
            bits = self.expr()
            while self.peek() == ",":
                self.take(",")
                bits += self.expr()
            self.take("}")
            return bits
        if "'" in tok:
            self.take()
            return _constant_bits(tok)
        if tok[0].isdigit():
            raise SlopePairError(f"structural Verilog: unsized constant {tok}")
        name = self.take()
        if self.peek() == "[":
            self.take("[")
            hi = int(self.take())
            lo = hi
            if self.peek() == ":":
                self.take(":")
                lo = int(self.take())
            self.take("]")
            return self.bits_of(name, (hi, lo))
        return self.bits_of(name)


def read_verilog(path, top: str = TOP) -> Netlist:
    """The module `top` of a gate-level structural Verilog file: ports, cell instances (named pin connections),
    with `assign` aliases and constants resolved to bits."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"no netlist {path}")
    return parse_verilog(path.read_text(), top)


def parse_verilog(text: str, top: str = TOP) -> Netlist:
    """The module `top` of a gate-level structural Verilog text (see read_verilog)."""
    p = _Parser(_tokens(text))
    while p.peek() is not None:
        if p.take() == "module" and p.peek() == top:
            break
    else:
        raise SlopePairError(f"structural Verilog: no module {top}")
    p.take(top)
    directions, raw_instances, assigns, supplies = {}, [], [], {}
    if p.peek() == "(":  # the header's port list (names only, or ANSI declarations)
        p.take("(")
        while p.peek() != ")":
            tok = p.take()
            if tok in ("input", "output", "inout"):
                while p.peek() in ("wire", "reg", "signed"):
                    p.take()
                rng = p.range_()
                p.widths[p.peek()] = rng
                directions[p.take()] = tok
            elif tok != ",":
                directions.setdefault(tok, None)
        p.take(")")
    p.take(";")
    while True:
        tok = p.take()
        if tok == "endmodule":
            break
        if tok in ("input", "output", "inout", "wire", "tri", "supply0", "supply1", "reg"):
            while p.peek() in ("wire", "reg", "signed"):
                p.take()
            rng = p.range_()
            while True:
                name = p.take()
                p.widths[name] = rng
                if tok in ("input", "output", "inout"):
                    directions[name] = tok
                if tok in ("supply0", "supply1"):
                    supplies[name] = int(tok == "supply1")
                if p.peek() == ",":
                    p.take(",")
                    continue
                break
            p.take(";")
        elif tok == "assign":
            lhs = p.expr()
            p.take("=")
            rhs = p.expr()
            p.take(";")
            if len(lhs) != len(rhs):
                raise SlopePairError(f"structural Verilog: assign of {len(rhs)} bits to {len(lhs)}")
            assigns += list(zip(lhs, rhs))
        else:  # a cell instance: TYPE NAME ( .PIN(expr), ... );
            cell, name = tok, p.take()
            if name == "#":
                raise SlopePairError(f"structural Verilog: parameters on cell {cell} are not supported")
            p.take("(")
            pins = {}
            while p.peek() != ")":
                if p.peek() == ",":
                    p.take(",")
                    continue
                if p.peek() != ".":
                    raise SlopePairError(f"structural Verilog: instance {name} ({cell}) has positional connections")
                p.take(".")
                pin = p.take()
                p.take("(")
                bits = [] if p.peek() == ")" else p.expr()
                p.take(")")
                if len(bits) > 1:
                    raise SlopePairError(f"structural Verilog: {name}.{pin} connects {len(bits)} bits to one pin")
                if bits:
                    pins[pin] = bits[0]
            p.take(")")
            p.take(";")
            raw_instances.append(Instance(name, cell, pins))
    missing = [n for n, d in directions.items() if d is None]
    if missing:
        raise SlopePairError(f"structural Verilog: port {missing[0]} has no direction")
    ports = {}
    for name, direction in directions.items():
        for bit in p.bits_of(name):
            ports[bit[1]] = direction
    # assign aliases: union the two sides; a port's name (an output's before an input's) or a constant wins
    parent = {}

    def find(b):
        while parent.get(b, b) != b:
            b = parent[b]
        return b

    def rank(b):
        if b[0] == "const":
            return 0
        return {"input": 1, "output": 2, "inout": 2}.get(ports.get(b[1]), 3)

    for a, b in assigns:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra[0] == "const" and rb[0] == "const":
            raise SlopePairError("structural Verilog: an assign ties 1'b0 to 1'b1")
        keep, drop = (ra, rb) if (rank(ra), ra) <= (rank(rb), rb) else (rb, ra)
        parent[drop] = keep
    instances = [Instance(i.name, i.cell, {pin: find(b) for pin, b in i.pins.items()}) for i in raw_instances]
    for name in list(p.widths):
        for bit in p.bits_of(name):
            if bit[1] in SUPPLY_NETS or bit[1] in GROUND_NETS:
                supplies.setdefault(bit[1], int(bit[1] in SUPPLY_NETS))
    aliases = {b: find(b) for b in parent if find(b) != b}
    return Netlist(top, ports, instances, {b: v for n, v in supplies.items() for _, b in p.bits_of(n)}, aliases)




# ------------------------------------------------------------------------------------------------ the kit's cells
@dataclass(frozen=True)
class Subckt:
    name: str
    pins: tuple
    body: tuple  # device lines (continuations joined)
    models: frozenset  # device model names used

    @property
    def has_devices(self) -> bool:
        return bool(self.body)


def parse_subckts(text: str) -> dict:
    """{name: Subckt} of every .subckt in a SPICE text (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    out, current = {}, None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            current = (words[1], tuple(w for w in words[2:] if "=" not in w), [])
        elif low.startswith(".ends") and current:
            name, pins, body = current
            models = frozenset(next(w for w in reversed(d.split()) if "=" not in w) for d in body)
            out[name] = Subckt(name, pins, tuple(body), models)
            current = None
        elif current and line and not line.startswith("*"):
            current[2].append(line)
    return out


def cell_spice_dir(kit=None) -> Path:
    return (kit or require_kit()).pdk / "libs.ref" / CELL_LIBRARY / "spice"


@functools.cache
def _read_cells(spice_dir: Path) -> dict:
    cells = {}
    files = sorted(Path(spice_dir).glob("*.spice"))
    if not files:
        raise SlopePairError(f"no cell SPICE in {spice_dir}")
    for f in files:
        cells.update(parse_subckts(f.read_text(errors="replace")))
    return cells


def kit_cells(kit=None) -> dict:
    """{cell: Subckt} of the kit's cells: sky130_fd_sc_hd.spice and the ef_ cells' files beside it."""
    return _read_cells(cell_spice_dir(kit))


def cells_spice(used: dict, note: str) -> str:
    """The .subckt text of the used cells (a run-time copy of the kit's, so a deck or a reference stands alone)."""
    text = [f"* {note}: the kit's {CELL_LIBRARY} cells used here (run-time copy of its cell SPICE)"]
    for sub in used.values():
        text += [f".subckt {sub.name} {' '.join(sub.pins)}", *sub.body, ".ends"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------------------------ the DEF's cells
def def_instance_pins(def_path: Path) -> dict:
    """{instance: {pin: net}} from a DEF's NETS section (`- net ( inst PIN ) ...`)."""
    text = Path(def_path).read_text(errors="replace")
    nets = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, flags=re.S | re.M)
    if not nets:
        raise SlopePairError(f"{Path(def_path).name}: no NETS section")
    pins = {}
    for block in re.split(r"^\s*-\s+", nets.group(1), flags=re.M)[1:]:
        net = block.split()[0].replace("\\", "")
        head = block.split("+", 1)[0]
        for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head):
            if inst != "PIN":
                pins.setdefault(inst.replace("\\", ""), {})[pin] = net
    return pins


def physical_cells(def_path: Path, netlist: Netlist, cells: dict) -> list:
    """Instances of the DEF's physical-only cells (orfs.PHYSICAL_ONLY: left out of the flow's Verilog) that hold
    devices in the kit's SPICE (decaps, antenna diodes; fill and tap cells hold none), each pin on the bit its DEF net
    names in `netlist`. They draw current and are in the layout, so the LVS reference and the static current count
    them."""
    found, connections = [], None
    for name, master in def_component_instances(def_path):
        sub = cells.get(master)
        if not PHYSICAL_ONLY.search(master) or sub is None or not sub.has_devices:
            continue
        connections = connections if connections is not None else def_instance_pins(def_path)
        pins = {pin: netlist.bit(net) for pin, net in connections.get(name, {}).items()}
        found.append(Instance(name, master, pins))
    return found


# ------------------------------------------------------------------------------------------------ SPICE
def spice_name(name: str) -> str:
    """A plain SPICE name: every character but letters, digits and _ becomes _ (ngspice's vectors and netgen alike)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def node_names(netlist: Netlist, vdd: str, vss: str, keep_ports: bool = False, extra: list = ()) -> dict:
    """Net bit -> SPICE node. Rails (supply nets) and constants to vdd / vss; with keep_ports, each port bit keeps its
    own name (an LVS subckt's pins are the layout's pin names: a port joined to another port or to a constant cannot
    be one, and is refused); every other net n_<plain name>, made unique."""
    nodes, used = {}, {vdd.lower(), vss.lower()}
    if keep_ports:
        for port in netlist.ports:
            root = netlist.bit(port)
            if root != ("net", port):
                joined = f"constant {root[1]}" if root[0] == "const" else f"port {root[1]}"
                raise SlopePairError(f"the netlist joins port {port} to {joined}; a SPICE subckt cannot")
            nodes[root] = port
            used.add(port.lower())
    bits = [netlist.bit(p) for p in netlist.ports]
    bits += [b for i in list(netlist.instances) + list(extra) for b in i.pins.values()]
    for bit in bits:
        if bit in nodes:
            continue
        if bit[0] == "const":
            if keep_ports:  # the layout has no constant: the flow ties pins with tie cells
                raise SlopePairError(f"the netlist ties a pin to a constant ({bit[1]}); expected tie cells")
            nodes[bit] = vdd if bit[1] else vss
            continue
        if bit[1] in netlist.supplies:
            nodes[bit] = vdd if netlist.supplies[bit[1]] else vss
            continue
        base = "n_" + spice_name(bit[1])
        name, k = base, 1
        while name.lower() in used:
            k += 1
            name = f"{base}_{k}"
        used.add(name.lower())
        nodes[bit] = name
    return nodes


@dataclass
class SpiceInstances:
    lines: list  # X lines
    used: dict  # cell -> Subckt
    labels: dict  # instance -> its X line's name without the X (ngspice names its inner nodes x<label>.<node>)
    skipped: int  # instances of cells without devices (fill, tap): written as none


def instance_lines(instances: list, cells: dict, nodes: dict, vdd: str, vss: str) -> SpiceInstances:
    """X lines for every cell with devices (fill and tap cells have none; decaps and diodes do and stay), pins in the
    kit .subckt's order, power pins to vdd / vss by name, signal pins through nodes {bit: node}. An unconnected pin
    gets its own node nc_<instance>_<pin> (an output left open)."""
    lines, used, labels, skipped, taken = [], {}, {}, 0, set()
    for inst in instances:
        sub = cells.get(inst.cell)
        if sub is None:
            raise SlopePairError(f"cell {inst.cell} (instance {inst.name}) is not in the kit's cell SPICE")
        unknown = set(inst.pins) - set(sub.pins)
        if unknown:
            raise SlopePairError(f"instance {inst.name}: pin {sorted(unknown)[0]} is not a pin of {inst.cell}")
        if not sub.has_devices:
            skipped += 1
            continue
        used[sub.name] = sub
        label = spice_name(inst.name)
        while label.lower() in taken:
            label += "_"
        taken.add(label.lower())
        labels[inst.name] = label
        pins = []
        for pin in sub.pins:
            if pin in SUPPLY_PINS:
                pins.append(vdd)
            elif pin in GROUND_PINS:
                pins.append(vss)
            elif pin in inst.pins:
                pins.append(nodes[inst.pins[pin]])
            else:
                pins.append(f"nc_{label}_{pin}")
        lines.append(f"X{label} {' '.join(pins)} {sub.name}")
    return SpiceInstances(lines, used, labels, skipped)
