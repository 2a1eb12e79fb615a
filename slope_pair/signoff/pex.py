"""Parasitic extraction with Magic: a flat SPICE subcircuit of the block, ports in the block's order, that a bench can
include in place of the schematic netlist.

mode "c":  capacitance to substrate and coupling capacitance (extract do capacitance/coupling/adjust, cthresh 0).
mode "rc": as "c" plus wire resistance: the cell is flattened first (extresist works on one flat cell), then
           extract do resistance, ext2sim, extresist all, ext2spice extresist on.

extresist (Magic 8.3.629) puts a copy of each net's coupling capacitance on the net's resistor nodes as capacitance
to the substrate, while ext2spice keeps the coupling capacitors and the net's own substrate capacitance as well
(upstream: RTimothyEdwards/magic issue 550, "coupling capacitance converted to substrate capacitance"): on the DAC's
top plate vdac the RC netlist had 196.0 fF to VSS against the C netlist's 44.1 fF, the excess (151.8 fF) equal to
vdac's coupling total (151.9 fF); the resistor-node capacitance of every net summed to its coupling total. So the
RC mode extracts in one Magic run, rescales each net's resistor-node capacitance in the .res.ext to the net's
substrate capacitance (keeping extresist's distribution along the net) and moves that capacitance off the net's
lumped node in the .ext (fix_extresist_caps), then writes the netlist in a second run. Each net then carries the
C extraction's substrate and coupling capacitance, the substrate part spread over its resistor nodes.
"""
import math
import os
import re
from pathlib import Path

from ..errors import SlopePairError
from ..runs import write_atomic
from ._proc import fresh_outputs
from .layout import LayoutBuild, as_block
from .lvs import subckt_ports
from .magic import load_cell_tcl, run_magic, tcl_quote

MODES = ("c", "rc")

_C_OPTIONS = """\
extract do capacitance
extract do coupling
extract do adjust
"""

_SPICE_OPTIONS = """\
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
"""


def extract_parasitics(mag_dir: Path, cell: str, out_dir: Path, ports, mode: str = "c") -> Path:
    """Extract <mag_dir>/<cell>.mag into out_dir/<cell>.pex_<mode>.spice holding `.subckt <cell> <ports...>`."""
    if mode not in MODES:
        raise SlopePairError(f"unknown extraction mode `{mode}` (use one of {', '.join(MODES)})")
    out_dir, final, partial = fresh_outputs(out_dir, f"{cell}.pex_{mode}.spice", f".{cell}.pex_{mode}.partial.spice")
    work = out_dir / f"ext_{mode}"
    work.mkdir(parents=True, exist_ok=True)
    for old in work.iterdir():
        if old.is_file():
            old.unlink()
    flat = f"{cell}_flat"
    if mode == "c":
        body = load_cell_tcl(mag_dir, cell) + f"""\
cd {tcl_quote(work)}
{_C_OPTIONS}extract all
{_SPICE_OPTIONS}ext2spice -o {tcl_quote(partial)}
"""
    else:
        # extresist needs one flat cell and its .sim/.nodes files in the current folder.
        body = load_cell_tcl(mag_dir, cell) + f"""\
flatten {flat}
load {flat}
select top cell
cd {tcl_quote(work)}
{_C_OPTIONS}extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
"""
        run_magic(body, work, f"pex_{mode}_{cell}_extract")
        fix_extresist_caps(work / f"{flat}.ext", work / f"{flat}.res.ext")
        # ext2spice reads the (fixed) .ext and .res.ext files of the flat cell from the folder
        body = f"""\
cd {tcl_quote(work)}
{_SPICE_OPTIONS}ext2spice extresist on
ext2spice -o {tcl_quote(partial)} {flat}
"""
    run = run_magic(body, work, f"pex_{mode}_{cell}")
    if not partial.is_file():
        raise SlopePairError(f"magic wrote no parasitic netlist for {cell} ({mode}) (log: {run.log})")
    text = partial.read_text(errors="replace")
    if mode == "rc":
        # The flattened copy carries the _flat name; the bench needs the block's own.
        text, renamed = re.subn(rf"^\.subckt {re.escape(flat)}\b", f".subckt {cell}", text, flags=re.MULTILINE)
        if renamed != 1:
            raise SlopePairError(f"rc netlist of {cell} holds no `.subckt {flat}` (log: {run.log})")
        write_atomic(partial, text)
    try:
        read_parasitic_netlist(partial, cell, ports, mode)
    except SlopePairError:
        partial.replace(out_dir / f"{cell}.pex_{mode}.failed.spice")  # kept to be looked at, never read as the netlist
        raise
    os.replace(partial, final)
    return final


# A SPICE number as ext2spice writes it (0.60778f, 113.797, 1e-15), with an optional scale suffix.
_SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)


def read_parasitic_netlist(path: Path, cell: str, ports, mode: str) -> dict:
    """Check an extracted netlist is what extract_parasitics asked Magic for, and count its elements: one
    `.subckt <cell>` with the block's ports in order, closed by `.ends`, holding devices and parasitic capacitors (and
    resistors in mode rc), every C and R line with two nodes and a number. Returns {"devices", "capacitors",
    "resistors"}. A missing, empty, cut or garbled netlist, or one of another cell, is a one-line error."""
    path = Path(path)
    name = path.name
    if not path.is_file():
        raise SlopePairError(f"magic wrote no parasitic netlist {name} for {cell} ({mode})")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SlopePairError(f"parasitic netlist {name} is empty")
    got = subckt_ports(path, cell)
    if got != list(ports):
        raise SlopePairError(f"parasitic netlist of {cell} has ports {got}, not the block's {list(ports)}")
    lines = text.splitlines()
    heads = [k for k, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise SlopePairError(f"parasitic netlist {name} holds {len(heads)} `.subckt {cell}` lines, not one")
    ends = [k for k in range(heads[0] + 1, len(lines)) if lines[k].split()[:1] == [".ends"]]
    if not ends:
        raise SlopePairError(f"parasitic netlist {name} is cut: `.subckt {cell}` has no `.ends`")
    counts = {"devices": 0, "capacitors": 0, "resistors": 0}
    for k in range(heads[0] + 1, ends[0]):
        words = lines[k].split("$")[0].split()  # ext2spice comments a floating node's capacitor after `$`
        if not words or words[0].startswith(("*", "+")):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            counts["devices"] += 1
        elif kind in "CR":
            if len(words) != 4 or not _SPICE_NUMBER.fullmatch(words[3]):
                raise SlopePairError(f"{name}:{k + 1}: not `{kind}<n> node node value`: {lines[k][:80]!r}")
            counts["capacitors" if kind == "C" else "resistors"] += 1
        else:
            raise SlopePairError(f"{name}:{k + 1}: an element ext2spice does not write: {lines[k][:80]!r}")
    wanted = ["devices", "capacitors"] + (["resistors"] if mode == "rc" else [])
    missing = [w for w in wanted if not counts[w]]
    if missing:
        raise SlopePairError(f"parasitic netlist {name} holds no {' and no '.join(missing)} (not a {mode} extraction "
                             f"of {cell})")
    return counts


def _unquote(word: str) -> str:
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def _number(word: str, path: Path, k: int) -> float:
    """A capacitance field of a Magic .ext or .res.ext line (aF), or a one-line error naming the line."""
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SlopePairError(f"{Path(path).name}:{k + 1}: capacitance {word!r} is not a number")
    return value


def fix_extresist_caps(ext: Path, res_ext: Path) -> dict:
    """Undo extresist's double count (see the module text) in place: every net's resistor-node capacitances in
    res_ext are scaled to sum to the net's substrate capacitance from ext, and that capacitance is taken off the net's
    node record in ext (ext2spice would put it on the lumped node again). Nets are matched through ext's `equiv`
    records (a resistor node of an alias belongs to the alias's net). Returns {net: (substrate aF, resistor-node aF
    before)} of the nets changed. Capacitances in both files are in aF."""
    for needed in (ext, res_ext):
        if not Path(needed).is_file():
            raise SlopePairError(f"extresist run wrote no {Path(needed).name}")
    ext_lines = ext.read_text(errors="replace").splitlines()
    canon, ground, node_at = {}, {}, {}

    def find(name):
        while canon.get(name, name) != name:
            name = canon[name]
        return name

    for k, line in enumerate(ext_lines):
        words = line.split()
        if not words:
            continue
        if words[0] == "node" and len(words) > 3:
            ground[_unquote(words[1])] = _number(words[3], ext, k)
            node_at[_unquote(words[1])] = k
        elif words[0] == "equiv" and len(words) >= 3:
            a, b = find(_unquote(words[1])), find(_unquote(words[2]))
            if a != b:
                canon[b] = a
    res_lines = res_ext.read_text(errors="replace").splitlines()
    rnode_net, total = {}, {}
    for k, line in enumerate(res_lines):
        words = line.split()
        if words and words[0] == "rnode" and len(words) > 3:
            base = re.sub(r"\.[tn]\d+$", "", _unquote(words[1]))
            net = find(base)
            rnode_net[k] = net
            total[net] = total.get(net, 0.0) + _number(words[3], res_ext, k)
    changed = {}
    for k, net in rnode_net.items():
        if net not in ground or total[net] <= 0.0:
            continue
        words = res_lines[k].split()
        words[3] = f"{float(words[3]) * ground[net] / total[net]:.6g}"
        res_lines[k] = " ".join(words)
        changed[net] = (ground[net], total[net])
    for net in changed:
        words = ext_lines[node_at[net]].split()
        words[3] = "0"
        ext_lines[node_at[net]] = " ".join(words)
    write_atomic(res_ext, "\n".join(res_lines) + "\n")
    write_atomic(ext, "\n".join(ext_lines) + "\n")
    return changed


def pex_block(block, layout: LayoutBuild, out_dir: Path, mode: str = "c") -> Path:
    """Parasitic netlist of a built block layout (see extract_parasitics)."""
    block = as_block(block)
    return extract_parasitics(layout.mag_dir, layout.cell, out_dir, block.ports, mode)
