"""Build a block's layout by running its Magic Tcl script in a fresh folder (optionally with a planted fault)."""
from dataclasses import dataclass
from pathlib import Path

from ..blocks import Block, load_block
from ..errors import SlopePairError
from ..runs import run_dir
from .gds_faults import GDS_FAULTS
from .magic import run_magic, tcl_quote

NO_FAULT = "none"


@dataclass(frozen=True)
class LayoutBuild:
    cell: str
    mag_dir: Path  # holds <cell>.mag and every subcell .mag
    gds: Path
    log: Path
    fault: str


def as_block(block) -> Block:
    return block if isinstance(block, Block) else load_block(str(block))


def build_layout(block, run_name: str, fault: str | None = None) -> LayoutBuild:
    """Run the block's layout script into build/runs/<run_name>/layout/ (made fresh) and return the views.

    The script contract: `SP_OUT=<dir> SP_FAULT=<none|fault>`; it writes <dir>/<cell>.mag (+ subcells) and
    <dir>/<cell>.gds. A fault declared `planted_in: gds` (one Magic cannot draw) is then put into the GDS here; the
    script draws the clean layout for it. Fails with a one-line SlopePairError if the script fails, either view is
    missing or empty, or the fault cannot be planted.
    """
    block = as_block(block)
    fault = fault or NO_FAULT
    if fault != NO_FAULT and fault not in block.layout_faults:
        known = ", ".join(sorted(block.layout_faults)) or "none"
        raise SlopePairError(f"block {block.name} has no layout fault `{fault}` (known: {known})")
    built = run_layout_script(block.layout_script, block.cell, run_dir(run_name, fresh=False) / "layout", fault)
    if fault != NO_FAULT and block.layout_faults[fault].planted_in == "gds":
        if fault not in GDS_FAULTS:
            raise SlopePairError(f"block {block.name}: no GDS planter for fault `{fault}` "
                                 f"(known: {', '.join(sorted(GDS_FAULTS))})")
        GDS_FAULTS[fault](built.gds, built.cell, built.mag_dir)
    return built


def run_layout_script(script: Path, cell: str, out_dir: Path, fault: str = NO_FAULT) -> LayoutBuild:
    """Run one layout script (the block's, or a test cell's) into out_dir, emptied first."""
    script = Path(script).resolve()
    if not script.is_file():
        raise SlopePairError(f"no layout script {script}")
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        # Stale .mag files would be re-read in place of the regenerated gencells (see FLOW-NOTES).
        for old in out_dir.iterdir():
            if old.is_file():
                old.unlink()
    out_dir.mkdir(parents=True, exist_ok=True)
    run = run_magic(f"source {tcl_quote(script)}", out_dir, f"build_{cell}", require_done=False, check_reads=False,
                    env={"SP_OUT": out_dir, "SP_FAULT": fault})
    mag = out_dir / f"{cell}.mag"
    gds = out_dir / f"{cell}.gds"
    for view in (mag, gds):
        if not view.is_file() or view.stat().st_size == 0:
            raise SlopePairError(f"layout script {script.name} wrote no {view.name} (log: {run.log})")
    return LayoutBuild(cell=cell, mag_dir=out_dir, gds=gds, log=run.log, fault=fault)
