"""Parasitic extraction with Magic: a flat SPICE subcircuit of the block, ports in the block's order, that a bench can
include in place of the schematic netlist.

mode "c":  capacitance to substrate and coupling capacitance (extract do capacitance/coupling/adjust, cthresh 0).
mode "rc": as "c" plus wire resistance: the cell is flattened first (extresist works on one flat cell), then
           extract do resistance, ext2sim, extresist all, ext2spice extresist on.
"""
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
{_SPICE_OPTIONS}ext2spice extresist on
ext2spice -o {tcl_quote(partial)}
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
    got = subckt_ports(partial, cell)
    if got != list(ports):
        partial.replace(out_dir / f"{cell}.pex_{mode}.failed.spice")
        raise SlopePairError(f"parasitic netlist of {cell} has ports {got}, not the block's {list(ports)}")
    os.replace(partial, final)
    return final


def pex_block(block, layout: LayoutBuild, out_dir: Path, mode: str = "c") -> Path:
    """Parasitic netlist of a built block layout (see extract_parasitics)."""
    block = as_block(block)
    return extract_parasitics(layout.mag_dir, layout.cell, out_dir, block.ports, mode)
