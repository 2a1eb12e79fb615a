"""Sign-off of the SAR logic macro from the flow's GDS, with the project's DRC and LVS runners.

- Magic DRC (drc(full), drc.magic_drc) on .mag files Magic writes from the GDS: about 10 s.
- KLayout DRC: the kit deck (slope_pair.signoff.drc.klayout_drc) on a copy of the GDS whose pin shapes (datatype 16,
  the only place the flow draws them) are copied to the drawing datatype 20, so the deck sees the pins as metal.
- LVS: Magic reads the GDS, standard cells included, so the extracted netlist holds their transistors (`extract no
  all`: connectivity only; the parasitic passes cost minutes on a macro and LVS needs none); netgen compares it with
  a SPICE netlist written here from the flow's routed Verilog and the kit's cell SPICE (lvs.run_netgen, parse_netgen
  with the macro's pins). The flow's fill and well-tap cells hold no devices in the kit's SPICE and in their layout:
  Magic writes no instance for them, and check_empty_physical_cells proves each extracted one empty, so nothing with a
  device is left out. Decaps and antenna diodes hold devices and are not in the flow's Verilog: each the DEF places
  goes into the reference with its connections from the DEF (this flow places no decap; one diode per unused input).
- Planted faults in copies of the GDS (klayout module), each failing its gate in tests/test_signoff_sar_logic.py:
  missize: one cell swapped for its weaker sibling of the same footprint (the first by name and place: an inv_2 made
  an inv_1; netgen finds the inverter's devices differ; the swap also leaves li1 errors where the route lands on the
  weaker cell's pins, so KLayout sees it too); short: a met2 strap joining two neighbouring pins (netgen names both
  nets); open: the met1-met2 via of an output's two-terminal route removed (the pin is left alone; its wire is then
  also floating metal); spacing: a met2 square 0.10 um beside a pin (m2.2, 0.14 um; also floating, m2.x).
"""
import json
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import write_atomic
from ..signoff._proc import klayout_python, last_error_line, run_logged
from ..signoff.drc import DrcResult, klayout_drc, magic_drc
from ..signoff.lvs import LvsResult, parse_netgen, run_netgen, subckt_ports
from ..signoff.magic import run_magic, tcl_quote
from . import constraints as C
from . import netlist as N
from .orfs import PHYSICAL_ONLY

POWER = ("VDD", "VSS")  # the macro's power nets (the flow's PDN)
PIN_DATATYPE, DRAWING_DATATYPE = 16, 20


# ------------------------------------------------------------------------------------- routed Verilog -> SPICE
def reference_spice(netlist: N.Netlist, cells: dict, extra: list = ()) -> tuple:
    """(SPICE text, ports) of the macro with the one converter (slope_pair.digital.netlist): one subckt with the power
    nets and the Verilog ports (the layout's pin names), an X line per cell with devices, and the used cells' SPICE.
    `extra`: the DEF's physical cells with devices (N.physical_cells)."""
    nodes = N.node_names(netlist, *POWER, keep_ports=True, extra=extra)
    spice = N.instance_lines(list(netlist.instances) + list(extra), cells, nodes, *POWER)
    ports = list(POWER) + list(netlist.ports)
    text = "\n".join([f"* {netlist.top}: LVS reference written by slope_pair.digital.macro_signoff from the routed netlist",
                      N.cells_spice(spice.used, netlist.top), f".subckt {netlist.top} " + " ".join(ports),
                      *spice.lines, ".ends", ".end"])
    return text + "\n", ports


def write_reference(netlist_v: Path, out: Path, def_path: Path = None) -> tuple:
    """The LVS reference of the flow's routed netlist -> (path, ports). The DEF's decaps and antenna diodes (cells
    with devices that the flow leaves out of its Verilog) are added with their connections."""
    netlist, cells = N.read_verilog(netlist_v), N.kit_cells()
    extra = N.physical_cells(def_path, netlist, cells) if def_path is not None else []
    text, ports = reference_spice(netlist, cells, extra)
    write_atomic(Path(out), text)
    return Path(out), ports


# ------------------------------------------------------------------------------------- extraction from the GDS
def extract_gds(gds: Path, cell: str, out_dir: Path) -> Path:
    """Magic: read the GDS (cells and all), extract connectivity, `ext2spice lvs` -> out_dir/<cell>.lvs.spice."""
    out_dir = Path(out_dir).resolve()
    ext_dir = out_dir / "ext"
    if ext_dir.exists():
        shutil.rmtree(ext_dir)
    ext_dir.mkdir(parents=True)
    spice = out_dir / f"{cell}.lvs.spice"
    partial = out_dir / f".{cell}.lvs.partial.spice"
    for old in (spice, partial):
        old.unlink(missing_ok=True)
    body = f"""\
gds read {tcl_quote(Path(gds).resolve())}
load {cell}
if {{[cellname list self] ne {{{cell}}}}} {{ error "loaded [cellname list self], not {cell}" }}
select top cell
extract no all
extract path {tcl_quote(ext_dir)}
extract all
ext2spice lvs
ext2spice -p {tcl_quote(ext_dir)} -o {tcl_quote(partial)}
"""
    run = run_magic(body, out_dir, f"extract_gds_{cell}", check_reads=False)
    if not partial.is_file():
        raise SlopePairError(f"magic extraction wrote no netlist (log: {run.log})")
    subckt_ports(partial, cell)
    partial.rename(spice)
    return spice


def check_empty_physical_cells(ext_dir: Path) -> list:
    """Reasons, if any extracted fill or tap cell holds a device (they are left out of the reference)."""
    reasons = []
    for ext in sorted(Path(ext_dir).glob("*.ext")):
        sub = N.kit_cells().get(ext.stem)
        if PHYSICAL_ONLY.search(ext.stem) and (sub is None or not sub.has_devices):
            devices = [l for l in ext.read_text(errors="replace").splitlines() if l.startswith(("device", "fet"))]
            if devices:
                reasons.append(f"{ext.stem} holds {len(devices)} devices but is left out of the reference")
    return reasons


def macro_lvs(gds: Path, netlist_v: Path, def_path: Path, out_dir: Path, cell: str = C.TOP) -> LvsResult:
    """LVS of the macro's GDS against its routed netlist (pins compared, sizes through the cells' devices)."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = extract_gds(gds, cell, out_dir)
    reference, ports = write_reference(netlist_v, out_dir / f"{cell}.reference.spice", def_path)
    comp_out, comp_json = run_netgen(layout, reference, cell, out_dir)
    result = parse_netgen(comp_out, comp_json, cell, ports)
    reasons = list(result.reasons) + check_empty_physical_cells(out_dir / "ext")
    return LvsResult(not reasons, reasons, comp_out, result.bad_nets)


# ------------------------------------------------------------------------------------- GDS edits (klayout)
_GDS_TOOL = r'''
import json, sys
import klayout.db as db

mode, src, dst, top_name, arg = sys.argv[1:6]
arg = json.loads(arg)
PIN, DRAW = 16, 20
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
layout = db.Layout()
layout.read(src)
top = layout.cell(top_name)
if top is None:
    sys.exit(f"no cell {top_name}")
um = lambda v: int(round(v / layout.dbu))
out = {}


def pins(layer):
    """(label text, pin box) of the top cell's pins on a metal layer: label on datatype 16 or 5 inside a 16 box."""
    boxes = [s.bbox() for s in top.shapes(layout.layer(layer, PIN)).each() if not s.is_text()]
    texts = []
    for dt in (PIN, 5):
        li = layout.find_layer(layer, dt)
        if li is not None:
            texts += [s.text for s in top.shapes(li).each() if s.is_text()]
    found = []
    for t in texts:
        p = db.Point(t.x, t.y)
        for b in boxes:
            if b.contains(p):
                found.append((t.string, b))
                break
    return found


def box_um(box):
    return [box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu]


def drawn(layer):
    region = db.Region(top.begin_shapes_rec(layout.layer(layer, DRAW)))
    region += db.Region(top.begin_shapes_rec(layout.layer(layer, PIN)))
    return region.merged()


if mode == "pins_to_drawing":
    for name, layer in METALS.items():
        li_pin = layout.find_layer(layer, PIN)
        if li_pin is None:
            continue
        n = 0
        for s in top.shapes(li_pin).each():
            if not s.is_text():
                top.shapes(layout.layer(layer, DRAW)).insert(s)
                n += 1
        out[name] = n

elif mode == "weaker_drive":
    # one instance of a cell swapped for a weaker sibling of the same footprint (the first such instance by cell name
    # and position); the sibling's layout comes from the kit's GDS when the design has none
    kit = db.Layout()
    kit.read(arg["kit_gds"])
    def footprint(name):
        c = kit.cell(name)
        return None if c is None else c.bbox()
    chosen = None
    for inst in sorted(top.each_inst(), key=lambda i: (i.cell.name, i.trans.disp.x, i.trans.disp.y)):
        stem, _, drive = inst.cell.name.rpartition("_")
        if not stem.startswith("sky130_fd_sc_hd__") or not drive.isdigit() or int(drive) < 2:
            continue
        weaker = [f"{stem}_{d}" for d in range(1, int(drive))
                  if footprint(f"{stem}_{d}") is not None and footprint(f"{stem}_{d}") == footprint(inst.cell.name)]
        if weaker:
            chosen = (inst, inst.cell.name, weaker[0])
            break
    if chosen is None:
        sys.exit("weaker_drive: no instance has a weaker sibling of the same footprint")
    inst, name, weaker = chosen
    target = layout.cell(weaker)
    if target is None:
        target = layout.create_cell(weaker)
        target.copy_tree(kit.cell(weaker))
    at = [inst.trans.disp.x * layout.dbu, inst.trans.disp.y * layout.dbu]
    inst.cell_index = target.cell_index()
    out = {"from": name, "to": weaker, "at_um": at}

elif mode == "bridge":
    # a strap on the pins' own layer joining two neighbouring pins along the die edge, touching nothing else
    for lname in ("met3", "met2"):
        layer = METALS[lname]
        found = sorted(pins(layer), key=lambda p: (p[1].left, p[1].bottom))
        metal = drawn(layer)
        for (na, a), (nb, b) in zip(found, found[1:]):
            strap = a + b
            if strap.width() > um(20) and strap.height() > um(20):
                continue
            touched = metal.interacting(db.Region(strap))
            if touched.count() == 2:
                top.shapes(layout.layer(layer, DRAW)).insert(strap)
                out = {"layer": lname, "nets": [na, nb], "box_um": box_um(strap)}
                break
        if out:
            break
    if not out:
        sys.exit("bridge: no two neighbouring pins can be joined without touching other metal")

elif mode == "remove_via":
    # the flow's via instance of the given via (cell VIA_<via>) placed at a point of a route
    at = db.Point(um(arg["at_um"][0]), um(arg["at_um"][1]))
    hits = [i for i in top.each_inst() if i.cell.name == "VIA_" + arg["via"] and i.trans.disp == db.Vector(at.x, at.y)]
    if len(hits) != 1:
        sys.exit(f"remove_via: {len(hits)} VIA_{arg['via']} instances at {arg['at_um']} (want 1)")
    hits[0].delete()
    out = {"removed": "VIA_" + arg["via"], "at_um": arg["at_um"]}

elif mode == "spacing":
    # a small metal square beside a pin (on any of its four sides), closer to it than the layer's spacing rule and
    # with nothing else within the clearance around it, so the only error is that one spacing
    layer = METALS[arg["layer"]]
    gap, size, clear = um(arg["gap_um"]), um(arg["size_um"]), um(arg["clearance_um"])
    metal = drawn(layer)
    for name, b in sorted(pins(layer), key=lambda p: p[0]):
        for side in ("right", "left", "top", "bottom"):
            x0 = {"right": b.right + gap, "left": b.left - gap - size}.get(side, b.left)
            y0 = {"top": b.top + gap, "bottom": b.bottom - gap - size}.get(side, b.bottom)
            square = db.Box(x0, y0, x0 + size, y0 + size)
            if not top.bbox().contains(square.p1) or not top.bbox().contains(square.p2):
                continue
            near = metal.interacting(db.Region(square.enlarged(clear, clear)))
            if near.count() == 1 and not metal.interacting(db.Region(square)).count():
                top.shapes(layout.layer(layer, DRAW)).insert(square)
                out = {"beside": name, "side": side, "layer": arg["layer"], "gap_um": arg["gap_um"],
                       "box_um": box_um(square)}
                break
        if out:
            break
    if not out:
        sys.exit("spacing: no pin with room beside it")
else:
    sys.exit(f"unknown mode {mode}")

layout.write(dst)
print("SP_GDS_TOOL " + json.dumps(out))
'''


def def_net_vias(def_path: Path, net: str) -> list:
    """(via, x um, y um) of every via on a net's routes in the DEF (`NEW met1 ( x y ) M1M2_PR`; `*` repeats)."""
    text = Path(def_path).read_text()
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, flags=re.M).group(1))
    nets = text[text.index("\nNETS "):]
    match = re.search(rf"^\s*- {re.escape(net)} (.*?);\s*$", nets, flags=re.M | re.S)
    if not match:
        raise SlopePairError(f"{Path(def_path).name}: no net {net}")
    vias, point = [], None
    routing = match.group(1).split("+ ROUTED", 1)[-1] if "+ ROUTED" in match.group(1) else ""
    for token in re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)|(\b[A-Za-z_]\w*\b)", routing):
        x, y, word = token
        if x:
            px = point[0] if x == "*" else int(x)
            py = point[1] if y == "*" else int(y)
            point = (px, py)
        elif word and word not in ("NEW", "li1", "met1", "met2", "met3", "met4", "met5", "RECT", "MASK", "VIRTUAL"):
            if point is None:
                raise SlopePairError(f"net {net}: via {word} before any point")
            vias.append((word, point[0] / units, point[1] / units))
    return vias


def gds_tool(mode: str, src: Path, dst: Path, work_dir: Path, arg: dict = None, cell: str = C.TOP) -> dict:
    """Run one GDS edit (see _GDS_TOOL) with the klayout module: src -> dst; returns what it did."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    script = work_dir / "gds_tool.py"
    write_atomic(script, _GDS_TOOL)
    dst = Path(dst).resolve()
    dst.unlink(missing_ok=True)
    log = work_dir / f"gds_{mode}.log"
    code, text = run_logged([klayout_python(), script, mode, Path(src).resolve(), dst, cell, json.dumps(arg or {})],
                            work_dir, log)
    done = [l for l in text.splitlines() if l.startswith("SP_GDS_TOOL ")]
    if code != 0 or not done or not dst.is_file():
        raise SlopePairError(f"gds {mode} failed (exit {code}): {last_error_line(text)} (log: {log})")
    return json.loads(done[-1][len("SP_GDS_TOOL "):])


def drc_copy(gds: Path, out_dir: Path) -> Path:
    """A copy of the flow's GDS with its pin shapes also on the drawing datatype (FLOW-NOTES)."""
    dst = Path(out_dir).resolve() / f"{C.TOP}.drc.gds"
    gds_tool("pins_to_drawing", gds, dst, out_dir)
    return dst


def macro_klayout_drc(gds: Path, out_dir: Path, cell: str = C.TOP) -> DrcResult:
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    return klayout_drc(drc_copy(gds, out_dir), cell, out_dir)


def macro_magic_drc(gds: Path, out_dir: Path, cell: str = C.TOP) -> DrcResult:
    """Magic's full DRC (drc.magic_drc) on the GDS, cells and all: the GDS is read and written out as .mag files
    first (Magic reads its pins from the label datatype, so no pin copy is needed)."""
    out_dir = Path(out_dir).resolve()
    mag_dir = out_dir / "mag"
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True)
    run_magic(f"gds read {tcl_quote(Path(gds).resolve())}\nload {cell}\nwriteall force\n", mag_dir, "gds_to_mag",
              check_reads=False)
    if not (mag_dir / f"{cell}.mag").is_file():
        raise SlopePairError(f"magic wrote no {cell}.mag from {Path(gds).name} (log: {mag_dir / 'gds_to_mag.log'})")
    return magic_drc(mag_dir, cell, out_dir)


# ------------------------------------------------------------------------------------------------ planted faults
NO_FAULT = "none"
FAULTS = ("missize", "short", "open", "spacing")
# The spacing cut: a metal square beside a pin, closer than the layer's spacing rule, nothing else within 0.5 um;
# on the first pin layer that has such a place (the IO placer puts the pins on met2 and/or met3):
# (layer, gap um, square um, KLayout rule, Magic rule): met2 spacing 0.14 um, met3 spacing 0.3 um; each square
# above its layer's minimum area (0.0676, 0.24 um2), so the spacing and the floating metal are its only errors.
SPACING_CUTS = (("met2", 0.10, 0.30, "m2.2", "met2.2"), ("met3", 0.20, 0.50, "m3.2", "met3.2"))
SPACING_CLEARANCE_UM = 0.5


@dataclass(frozen=True)
class PlantedFault:
    name: str
    gds: Path
    detail: dict  # what was changed (cells, nets, layer, place)


def open_target(def_path: Path, netlist_v: Path) -> tuple:
    """(net, via, x um, y um): the first output port (in the netlist's order) whose net joins its pin to exactly one
    cell pin, and the first met1-met2 via of its route; removing that via leaves the pin on its own."""
    connections = N.def_instance_pins(def_path)
    netlist = N.read_verilog(netlist_v)
    for port, direction in netlist.ports.items():
        if direction != "output":
            continue
        sinks = [(inst, pin) for inst, pins in connections.items() for pin, net in pins.items() if net == port]
        vias = [v for v in def_net_vias(def_path, port) if v[0] == "M1M2_PR"]
        if len(sinks) == 1 and vias:
            return (port, *vias[0])
    raise SlopePairError("no output port with a two-terminal net and a met1-met2 via to open")


def plant(fault: str, flow, out_dir: Path) -> PlantedFault:
    """A copy of the flow's GDS with the fault planted, in out_dir."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{C.TOP}.{fault}.gds"
    if fault == "missize":
        kit_gds = require_kit().pdk / "libs.ref" / C.CELL_LIBRARY / "gds" / f"{C.CELL_LIBRARY}.gds"
        detail = gds_tool("weaker_drive", flow.gds, gds, out_dir, {"kit_gds": str(kit_gds)})
    elif fault == "short":
        detail = gds_tool("bridge", flow.gds, gds, out_dir)
    elif fault == "open":
        net, via, x, y = open_target(flow.def_, flow.netlist)
        detail = {**gds_tool("remove_via", flow.gds, gds, out_dir, {"via": via, "at_um": [x, y]}), "net": net}
    elif fault == "spacing":
        for layer, gap, size, rule, magic_rule in SPACING_CUTS:
            try:
                detail = gds_tool("spacing", flow.gds, gds, out_dir, {"layer": layer, "gap_um": gap, "size_um": size,
                                                                      "clearance_um": SPACING_CLEARANCE_UM})
            except SlopePairError:
                continue
            detail.update(rule=rule, magic_rule=magic_rule)
            break
        else:
            raise SlopePairError(f"spacing: no pin on {', '.join(c[0] for c in SPACING_CUTS)} with room beside it")
    else:
        raise SlopePairError(f"no macro fault `{fault}` (known: {', '.join(FAULTS)})")
    return PlantedFault(fault, gds, detail)


class MacroSignoff:
    """The macro's checks, each run once (clean or with a fault) in <folder>/<fault>/, results cached."""

    def __init__(self, flow, folder: Path):
        self.flow = flow
        self.folder = Path(folder).resolve()
        self._cache = {}

    def _once(self, key, make):
        if key not in self._cache:
            self._cache[key] = make()
        return self._cache[key]

    def fault(self, name: str) -> PlantedFault:
        if name == NO_FAULT:
            return PlantedFault(NO_FAULT, self.flow.gds, {})
        return self._once(("plant", name), lambda: plant(name, self.flow, self.folder / name))

    def klayout_drc(self, name: str = NO_FAULT) -> DrcResult:
        return self._once(("drc", name), lambda: macro_klayout_drc(self.fault(name).gds, self.folder / name / "drc"))

    def magic_drc(self, name: str = NO_FAULT) -> DrcResult:
        return self._once(("magic_drc", name), lambda: macro_magic_drc(self.fault(name).gds,
                                                                       self.folder / name / "magic_drc"))

    def lvs(self, name: str = NO_FAULT) -> LvsResult:
        return self._once(("lvs", name), lambda: macro_lvs(self.fault(name).gds, self.flow.netlist, self.flow.def_,
                                                           self.folder / name / "lvs"))
