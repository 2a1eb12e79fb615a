"""Build a block's layout by running its Magic Tcl script in a fresh folder.

The script is the block's own (block.yaml `layout_script`), read from wherever the block was loaded: the repository's
blocks/ or a copy of it (slope_pair.blocks.load_block), so the same code builds and checks any copy of the scripts.
"""
from dataclasses import dataclass
from pathlib import Path

from ..blocks import Block, load_block
from ..errors import SlopePairError
from .magic import run_magic, tcl_quote


@dataclass(frozen=True)
class LayoutBuild:
    cell: str
    mag_dir: Path  # holds <cell>.mag and every subcell .mag
    gds: Path
    log: Path


def as_block(block) -> Block:
    return block if isinstance(block, Block) else load_block(str(block))


def build_layout(block, out_dir: Path) -> LayoutBuild:
    """Run the block's layout script into out_dir (its files removed first) and return the views."""
    block = as_block(block)
    return run_layout_script(block.layout_script, block.cell, out_dir)


def run_layout_script(script: Path, cell: str, out_dir: Path) -> LayoutBuild:
    """Run one layout script (a block's, or a test cell's) into out_dir, emptied first.

    The script contract: `SP_OUT=<dir>`; it writes <dir>/<cell>.mag (+ subcells) and <dir>/<cell>.gds. Fails with a
    one-line SlopePairError if the script fails or either view is missing or empty.
    """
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
                    env={"SP_OUT": out_dir})
    mag = out_dir / f"{cell}.mag"
    gds = out_dir / f"{cell}.gds"
    for view in (mag, gds):
        if not view.is_file() or view.stat().st_size == 0:
            raise SlopePairError(f"layout script {script.name} wrote no {view.name} (log: {run.log})")
    return LayoutBuild(cell=cell, mag_dir=out_dir, gds=gds, log=run.log)
