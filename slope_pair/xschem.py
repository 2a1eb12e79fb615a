"""The one schematic netlister: xschem in batch, for simulation benches and for LVS.

xschem exits 0 even when a symbol is missing (the netlist then says `IS MISSING`), and without top_is_subckt the
top cell comes out commented; both are checked here, so a netlist returned by netlist() is a usable subcircuit.
"""
import os
from pathlib import Path
from typing import Sequence

from . import BLOCKS
from .errors import SlopePairError
from .kit import require_kit
from .runs import write_atomic
from .signoff._proc import last_error_line, run_logged

# The project's own symbols (one rc for all blocks); loaded after the kit's rc so it can extend XSCHEM_LIBRARY_PATH.
PROJECT_XSCHEMRC = BLOCKS / "xschemrc"


def netlist(sch: Path, out_dir: Path, lvs: bool, testbench: bool = False, library_dirs: Sequence[Path] = ()) -> Path:
    """Netlist schematic `sch` into out_dir/<stem>.spice (top cell as `.subckt <stem>`); lvs=True gives the LVS
    netlist (device W L nf m only). Raises SlopePairError (one line) when xschem fails, a symbol is missing, or the
    subcircuit is not written.

    testbench=True netlists a bench the way CACE does: the top level stays a deck (no .subckt wrapper), only the kit's
    rc is read and xschem runs in out_dir, so a DUT symbol copied there as type=primitive resolves ahead of the
    project's subcircuit symbol (the bench then includes the DUT netlist by path).

    library_dirs go AHEAD of every other symbol folder, so an edited copy of a block's schematics (a test's patched
    copy of blocks/) is netlisted instead of the originals: xschem resolves a bare `comparator_n.sym` by
    XSCHEM_LIBRARY_PATH alone, never from the top schematic's own folder. Without them the rc is as it always was."""
    kit = require_kit()
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise SlopePairError(f"no schematic {sch}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cell = sch.stem
    final = out_dir / f"{cell}.spice"
    partial_name = f".{cell}.partial.spice"
    partial = out_dir / partial_name
    partial.unlink(missing_ok=True)

    # One rc file: the kit's (it reads PDK_ROOT), then ours. Sourcing keeps [info script] right in each file.
    rc_lines = [f"source {{{kit.xschemrc}}}"]
    if PROJECT_XSCHEMRC.is_file() and not testbench:
        rc_lines.append(f"source {{{PROJECT_XSCHEMRC}}}")
    if library_dirs:
        dirs = [Path(d).resolve() for d in library_dirs]
        unusable = [d for d in dirs if not d.is_dir() or any(c in str(d) for c in "{}\\")]
        if unusable:
            raise SlopePairError(f"symbol folder missing or not usable in a Tcl list: {unusable[0]}")
        rc_lines.append(f"set XSCHEM_LIBRARY_PATH [join [list {' '.join(f'{{{d}}}' for d in dirs)} "
                        f"$XSCHEM_LIBRARY_PATH] :]")
    rcfile = out_dir / f"{cell}.xschemrc"
    write_atomic(rcfile, "\n".join(rc_lines) + "\n")

    settings = [f"set top_is_subckt {0 if testbench else 1}", f"set lvs_netlist {1 if lvs else 0}",
                "set bespice_listen_port {}"]  # the kit rc opens a TCP listener otherwise
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", "; ".join(settings),
           "-o", out_dir, "-N", partial_name, sch]
    log = out_dir / f"{cell}.xschem{'_lvs' if lvs else ''}.log"
    code, text = run_logged(cmd, out_dir, log, env={"PDK_ROOT": kit.root, "PDK": kit.pdk.name})
    if code != 0:
        raise SlopePairError(f"xschem failed on {sch.name} (exit {code}): {last_error_line(text)} (log: {log})")
    if not partial.is_file():
        raise SlopePairError(f"xschem wrote no netlist for {sch.name}: {last_error_line(text)} (log: {log})")
    body = partial.read_text(errors="replace")
    missing = [l.strip() for l in body.splitlines() if "IS MISSING" in l]
    if missing:
        partial.replace(out_dir / f"{cell}.failed.spice")
        raise SlopePairError(f"xschem netlist of {sch.name} has a missing symbol: {missing[0]}")
    if not testbench and not any(l.split()[:2] == [".subckt", cell] for l in body.splitlines() if l.strip()):
        partial.replace(out_dir / f"{cell}.failed.spice")
        raise SlopePairError(f"xschem netlist of {sch.name} holds no `.subckt {cell}`")
    os.replace(partial, final)
    return final
