"""Deliberate test bugs planted into copies of the SAR logic macro's GDS (the flow's 6_final.gds is never written):
each fault is a klayout edit of a copy (slope_pair.digital.macro_signoff.klayout_edit) that must fail its gate in
tests/test_signoff_sar_logic.py, for its cause.

  missize   one cell swapped for its weaker sibling of the same footprint (the first by name and place: an inv_2 made
            an inv_1; netgen finds the inverter's devices differ; the swap also leaves li1 errors where the route
            lands on the weaker cell's pins, so KLayout sees it too)
  short     a metal strap joining two neighbouring pins (netgen names both nets)
  open      the met1-met2 via of an output's two-terminal route removed (the pin is left alone; its wire is then also
            floating metal)
  spacing   a metal square closer to a pin than the layer's spacing rule (m2.2 0.14 um or m3.2 0.3 um; also floating
            metal, m2.x / m3.x)

PlantedMacro runs the product's checks (macro_signoff.macro_klayout_drc, macro_magic_drc, macro_lvs) on each planted
copy once, in <folder>/<fault>/.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from slope_pair.digital import constraints as C
from slope_pair.digital import macro_signoff as M
from slope_pair.digital import netlist as N
from slope_pair.errors import SlopePairError
from slope_pair.kit import require_kit

FAULTS = ("missize", "short", "open", "spacing")
# The spacing cut: a metal square beside a pin, closer than the layer's spacing rule, nothing else within 0.5 um;
# on the first pin layer that has such a place (the IO placer puts the pins on met2 and/or met3):
# (layer, gap um, square um, KLayout rule, Magic rule): met2 spacing 0.14 um, met3 spacing 0.3 um; each square
# above its layer's minimum area (0.0676, 0.24 um2), so the spacing and the floating metal are its only errors.
SPACING_CUTS = (("met2", 0.10, 0.30, "m2.2", "met2.2"), ("met3", 0.20, 0.50, "m3.2", "met3.2"))
SPACING_CLEARANCE_UM = 0.5

# The edits, run after macro_signoff.GDS_EDIT_HEAD (layout, top, METALS, PIN, DRAW, um, arg, out).
FAULT_EDITS = r'''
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


if mode == "weaker_drive":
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
'''


@dataclass(frozen=True)
class PlantedFault:
    name: str
    gds: Path  # the planted copy
    detail: dict  # what was changed (cells, nets, layer, place)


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


def _edit(mode: str, flow, gds: Path, out_dir: Path, arg: dict = None) -> dict:
    return M.klayout_edit(FAULT_EDITS, mode, flow.gds, gds, out_dir, arg)


def plant_missize(flow, gds: Path, out_dir: Path) -> dict:
    """Deliberate test bug: one cell of drive 2 or more swapped for its weaker sibling of the same footprint."""
    kit_gds = require_kit().pdk / "libs.ref" / C.CELL_LIBRARY / "gds" / f"{C.CELL_LIBRARY}.gds"
    return _edit("weaker_drive", flow, gds, out_dir, {"kit_gds": str(kit_gds)})


def plant_short(flow, gds: Path, out_dir: Path) -> dict:
    """Deliberate test bug: a metal strap joining two neighbouring pins."""
    return _edit("bridge", flow, gds, out_dir)


def plant_open(flow, gds: Path, out_dir: Path) -> dict:
    """Deliberate test bug: the met1-met2 via of an output's two-terminal route removed."""
    net, via, x, y = open_target(flow.def_, flow.netlist)
    return {**_edit("remove_via", flow, gds, out_dir, {"via": via, "at_um": [x, y]}), "net": net}


def plant_spacing(flow, gds: Path, out_dir: Path) -> dict:
    """Deliberate test bug: a metal square beside a pin, closer than its layer's spacing rule."""
    for layer, gap, size, rule, magic_rule in SPACING_CUTS:
        try:
            detail = _edit("spacing", flow, gds, out_dir, {"layer": layer, "gap_um": gap, "size_um": size,
                                                           "clearance_um": SPACING_CLEARANCE_UM})
        except SlopePairError:
            continue
        return {**detail, "rule": rule, "magic_rule": magic_rule}
    raise SlopePairError(f"spacing: no pin on {', '.join(c[0] for c in SPACING_CUTS)} with room beside it")


PLANTERS = {"missize": plant_missize, "short": plant_short, "open": plant_open, "spacing": plant_spacing}


def plant(fault: str, flow, out_dir: Path) -> PlantedFault:
    """A copy of the flow's GDS with the fault planted, in out_dir."""
    if fault not in PLANTERS:
        raise SlopePairError(f"no macro fault `{fault}` (known: {', '.join(FAULTS)})")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{C.TOP}.{fault}.gds"
    return PlantedFault(fault, gds, PLANTERS[fault](flow, gds, out_dir))


class PlantedMacro:
    """Each fault planted once into a copy of the flow's GDS in <folder>/<fault>/, and the product's checks of that
    copy (macro_signoff.MacroSignoff on the planted GDS), each run once."""

    def __init__(self, flow, folder: Path):
        self.flow = flow
        self.folder = Path(folder).resolve()
        self._planted, self._checks = {}, {}

    def fault(self, name: str) -> PlantedFault:
        if name not in self._planted:
            self._planted[name] = plant(name, self.flow, self.folder / name)
        return self._planted[name]

    def checks(self, name: str) -> M.MacroSignoff:
        if name not in self._checks:
            self._checks[name] = M.MacroSignoff(self.flow, self.folder / name / "checks", gds=self.fault(name).gds)
        return self._checks[name]

    def klayout_drc(self, name: str):
        return self.checks(name).klayout_drc()

    def magic_drc(self, name: str):
        return self.checks(name).magic_drc()

    def lvs(self, name: str):
        return self.checks(name).lvs()
