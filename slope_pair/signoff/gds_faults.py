"""Faults planted into a block's GDS after its layout script wrote it: the ones Magic cannot draw.

Magic works on the 5 nm manufacturing grid and refuses a finer one (`scalegrid 1 2` answers "Grid scaling is finer
than limit set by the process!"), so an off-grid shape can only be put into the GDS afterwards, here with the klayout
module of the EDA Python. Only KLayout's deck reads the GDS; Magic's DRC and the LVS extraction read the .mag, which
stays clean, so such a fault is declared for the klayout deck alone (block.yaml, planted_in: gds).
"""
import os
from pathlib import Path

from ..errors import SlopePairError
from ..runs import write_atomic
from ._proc import klayout_python, last_error_line, run_logged

OFFGRID_MARK = "offgrid planted:"

# The lowest met2 shape's bottom edge goes down one database unit (1 nm in Magic's GDS): below the lowest met2 shape
# there is no other met2, so the only rule it can break is the 5 nm grid (KLayout: m2_OFFGRID).
_OFFGRID = """\
import sys
import klayout.db as db

src, dst, cell = sys.argv[1:4]
MET2 = (69, 20)
GRID_UM = 0.005
layout = db.Layout()
layout.read(src)
if not layout.has_cell(cell):
    sys.exit(f"offgrid: no cell {cell} in {src}")
top = layout.cell(cell)
shapes = top.shapes(layout.layer(*MET2))
boxes = [s for s in shapes.each() if s.is_box()]
if not boxes:
    sys.exit(f"offgrid: cell {cell} has no met2 box")
target = min(boxes, key=lambda s: (s.box.bottom, s.box.left))
old = target.box
target.box = db.Box(old.left, old.bottom - 1, old.right, old.top)
y_um = target.box.bottom * layout.dbu
if abs(y_um / GRID_UM - round(y_um / GRID_UM)) < 1e-9:
    sys.exit(f"offgrid: the moved edge y={y_um} um is still on the {GRID_UM} um grid (dbu {layout.dbu})")
layout.write(dst)
print(f"{OFFGRID_MARK} met2 box {old} of {cell}: bottom edge moved to y={y_um:.4f} um")
""".replace("{OFFGRID_MARK}", OFFGRID_MARK)


def plant_offgrid(gds: Path, cell: str, work_dir: Path) -> str:
    """Move one met2 edge of <cell> in gds 1 nm off the 5 nm grid (in place); returns the line saying what moved."""
    gds = Path(gds).resolve()
    work_dir = Path(work_dir).resolve()
    script = work_dir / "plant_offgrid.py"
    write_atomic(script, _OFFGRID)
    partial = gds.with_name(f".{gds.stem}.offgrid.partial.gds")
    partial.unlink(missing_ok=True)
    log = work_dir / "plant_offgrid.log"
    code, text = run_logged([klayout_python(), script, gds, partial, cell], work_dir, log)
    done = [l for l in text.splitlines() if l.startswith(OFFGRID_MARK)]
    if code != 0 or not done or not partial.is_file():
        raise SlopePairError(f"planting the offgrid fault failed (exit {code}): {last_error_line(text)} (log: {log})")
    os.replace(partial, gds)
    return done[-1]


# Fault name -> planter(gds, cell, work_dir): the faults a block may declare with `planted_in: gds`.
GDS_FAULTS = {"offgrid": plant_offgrid}
