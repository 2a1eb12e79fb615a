"""Sign-off of the SAR logic macro from the flow's GDS, with the project's DRC and LVS runners.

- Magic DRC (drc(full), drc.magic_drc) on .mag files Magic writes from the GDS: about 10 s.
- KLayout DRC: the kit deck (slope_pair.signoff.drc.klayout_drc) on a copy of the GDS whose pin shapes (datatype 16,
  the only place the flow draws them) are copied to the drawing datatype 20, so the deck sees the pins as metal.
- LVS: Magic reads the GDS, standard cells included, so the extracted netlist holds their transistors (`extract no
  all`: connectivity only; the parasitic passes cost minutes on a macro and LVS needs none); netgen compares it with
  a SPICE netlist written here from the flow's routed Verilog and the kit's cell SPICE (lvs.run_netgen, parse_netgen
  with the macro's pins). Both .subckt lines carry the pins in the macro's order (macro_ports, its symbol's: Magic's
  port indices are set so before extraction), checked on each side by lvs.port_order_reasons. The flow's fill and well-tap cells hold no devices in the kit's SPICE and in their layout:
  Magic writes no instance for them, and check_empty_physical_cells proves each extracted one empty, so nothing with a
  device is left out. Decaps and antenna diodes hold devices and are not in the flow's Verilog: each the DEF places
  goes into the reference with its connections from the DEF (this flow places no decap; one diode per unused input).
- A GDS edit runner (klayout_edit) for scripts run with the klayout module on a copy of a GDS: here, the DRC copy's
  pins on the drawing datatype; the tests plant their faults into copies with it (tests/macro_faults.py).
"""
import json
import shutil
from pathlib import Path

from ..errors import SlopePairError
from ..runs import write_atomic
from ..signoff._proc import klayout_python, last_error_line, run_logged
from ..signoff.drc import DrcResult, klayout_drc, magic_drc
from ..signoff.lvs import LvsResult, parse_netgen, port_order_reasons, run_netgen, subckt_ports
from ..signoff.magic import run_magic, tcl_quote
from . import constraints as C
from . import netlist as N
from .orfs import PHYSICAL_ONLY

POWER = ("VDD", "VSS")  # the macro's power nets (the flow's PDN)
PIN_DATATYPE, DRAWING_DATATYPE = 16, 20


# ------------------------------------------------------------------------------------- routed Verilog -> SPICE
def macro_ports(netlist: N.Netlist, rtl: Path = C.RTL) -> list:
    """The macro's pins in the block's order, its symbol's (blocks/sar_logic/xschem/sar_logic.sym): the power nets,
    then the RTL's ports in its header's order, each bus MSB first. The routed netlist must have the same pins."""
    ports = list(POWER)
    for port in C.rtl_ports(rtl):
        ports += [port.name] if port.width == 1 else [f"{port.name}[{i}]" for i in range(port.width - 1, -1, -1)]
    routed = list(POWER) + list(netlist.ports)
    if sorted(ports) != sorted(routed):
        raise SlopePairError(f"the routed netlist's pins are not the RTL's: extra {sorted(set(routed) - set(ports))}, "
                             f"missing {sorted(set(ports) - set(routed))}")
    return ports


def reference_spice(netlist: N.Netlist, cells: dict, extra: list = (), ports: list = None) -> tuple:
    """(SPICE text, ports) of the macro with the one converter (slope_pair.digital.netlist): one subckt with the power
    nets and the Verilog ports (the layout's pin names; in the order `ports`, by default the netlist's), an X line
    per cell with devices, and the used cells' SPICE. `extra`: the DEF's physical cells with devices
    (N.physical_cells)."""
    nodes = N.node_names(netlist, *POWER, keep_ports=True, extra=extra)
    spice = N.instance_lines(list(netlist.instances) + list(extra), cells, nodes, *POWER)
    own = list(POWER) + list(netlist.ports)
    ports = own if ports is None else list(ports)
    if sorted(ports) != sorted(own):
        raise SlopePairError(f"the pin order {ports} is not of the netlist's pins {own}")
    text = "\n".join([f"* {netlist.top}: LVS reference written by slope_pair.digital.macro_signoff from the routed netlist",
                      N.cells_spice(spice.used, netlist.top), f".subckt {netlist.top} " + " ".join(ports),
                      *spice.lines, ".ends", ".end"])
    return text + "\n", ports


def write_reference(netlist_v: Path, out: Path, def_path: Path = None) -> tuple:
    """The LVS reference of the flow's routed netlist, its pins in the macro's order (macro_ports) -> (path, ports).
    The DEF's decaps and antenna diodes (cells with devices that the flow leaves out of its Verilog) are added with
    their connections."""
    netlist, cells = N.read_verilog(netlist_v), N.kit_cells()
    extra = N.physical_cells(def_path, netlist, cells) if def_path is not None else []
    text, ports = reference_spice(netlist, cells, extra, macro_ports(netlist))
    write_atomic(Path(out), text)
    return Path(out), ports


# ------------------------------------------------------------------------------------- extraction from the GDS
def extract_gds(gds: Path, cell: str, out_dir: Path, ports: list = None) -> Path:
    """Magic: read the GDS (cells and all), extract connectivity, `ext2spice lvs` -> out_dir/<cell>.lvs.spice.
    ports: the order of the extracted subckt's pins (Magic's port indices; a GDS carries none, and Magic's own is by
    name); a pin the layout lacks is left out, which the port-order check then names."""
    out_dir = Path(out_dir).resolve()
    ext_dir = out_dir / "ext"
    if ext_dir.exists():
        shutil.rmtree(ext_dir)
    ext_dir.mkdir(parents=True)
    spice = out_dir / f"{cell}.lvs.spice"
    partial = out_dir / f".{cell}.lvs.partial.spice"
    for old in (spice, partial):
        old.unlink(missing_ok=True)
    order = "".join(f"port {{{name}}} index {k + 1}\n" for k, name in enumerate(ports or ()))
    body = f"""\
gds read {tcl_quote(Path(gds).resolve())}
load {cell}
if {{[cellname list self] ne {{{cell}}}}} {{ error "loaded [cellname list self], not {cell}" }}
select top cell
{order}extract no all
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


def compare_netlists(layout: Path, reference: Path, ports: list, out_dir: Path, cell: str = C.TOP) -> LvsResult:
    """netgen on the two netlists (lvs.run_netgen, parse_netgen with the macro's pins), then each side's subckt pins
    in the macro's order (lvs.port_order_reasons): netgen pairs pins by name, so it passes two pins swapped in a
    .subckt line, which an instance of the macro by position would connect the wrong way round."""
    comp_out, comp_json = run_netgen(layout, reference, cell, out_dir)
    result = parse_netgen(comp_out, comp_json, cell, ports)
    reasons = list(result.reasons)
    reasons += port_order_reasons(layout, cell, ports, "layout")
    reasons += port_order_reasons(reference, cell, ports, "reference")
    return LvsResult(not reasons, reasons, comp_out, result.bad_nets)


def macro_lvs(gds: Path, netlist_v: Path, def_path: Path, out_dir: Path, cell: str = C.TOP) -> LvsResult:
    """LVS of the macro's GDS against its routed netlist (pins and their order compared, sizes through the cells'
    devices)."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    reference, ports = write_reference(netlist_v, out_dir / f"{cell}.reference.spice", def_path)
    layout = extract_gds(gds, cell, out_dir, ports)
    result = compare_netlists(layout, reference, ports, out_dir, cell)
    reasons = list(result.reasons) + check_empty_physical_cells(out_dir / "ext")
    return LvsResult(not reasons, reasons, result.comp_out, result.bad_nets)


# ------------------------------------------------------------------------------------- GDS edits (klayout)
# The head of every GDS edit script: its arguments (mode, source, destination, top cell, a JSON argument), the layout
# read, the datatypes and the kit's metal layers; a script ends with GDS_EDIT_TAIL, which writes the copy and prints
# what was done (`out`).
GDS_EDIT_HEAD = r'''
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


'''
GDS_EDIT_TAIL = r'''
layout.write(dst)
print("SP_GDS_TOOL " + json.dumps(out))
'''
_PINS_TO_DRAWING = r'''
if mode != "pins_to_drawing":
    sys.exit(f"unknown mode {mode}")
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
'''


def klayout_edit(body: str, mode: str, src: Path, dst: Path, work_dir: Path, arg: dict = None,
                 cell: str = C.TOP) -> dict:
    """Run one GDS edit with the klayout module: GDS_EDIT_HEAD + body + GDS_EDIT_TAIL on src, written to dst (a
    copy; src is never written); returns what it did (the script's `out`)."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    script = work_dir / f"gds_{mode}.py"
    write_atomic(script, GDS_EDIT_HEAD + body + GDS_EDIT_TAIL)
    dst = Path(dst).resolve()
    if dst == Path(src).resolve():
        raise SlopePairError(f"gds {mode}: the edit writes a copy, not its source {dst}")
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
    klayout_edit(_PINS_TO_DRAWING, "pins_to_drawing", gds, dst, out_dir)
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


# ------------------------------------------------------------------------------------------------ the checks
class MacroSignoff:
    """The macro's checks of a given GDS (default: the flow's), each run once in <folder>/, results cached."""

    def __init__(self, flow, folder: Path, gds: Path = None):
        self.flow = flow
        self.folder = Path(folder).resolve()
        self.gds = Path(gds or flow.gds)
        self._cache = {}

    def _once(self, key, make):
        if key not in self._cache:
            self._cache[key] = make()
        return self._cache[key]

    def klayout_drc(self) -> DrcResult:
        return self._once("drc", lambda: macro_klayout_drc(self.gds, self.folder / "drc"))

    def magic_drc(self) -> DrcResult:
        return self._once("magic_drc", lambda: macro_magic_drc(self.gds, self.folder / "magic_drc"))

    def lvs(self) -> LvsResult:
        return self._once("lvs", lambda: macro_lvs(self.gds, self.flow.netlist, self.flow.def_, self.folder / "lvs"))
