"""Deliberate test bugs planted in a copy of a GDS: the damage Magic cannot draw.

Magic works on the 5 nm manufacturing grid and refuses a finer one (`scalegrid 1 2` answers "Grid scaling is finer
than limit set by the process!"), so an off-grid shape cannot come from a patched layout script (tests/patches/): it is
put into a copy of the GDS the clean script wrote, here with the klayout module of the EDA Python. Only KLayout's deck
reads the GDS; Magic's DRC and the LVS extraction read the .mag, which stays clean, so such a bug is one for the
KLayout deck alone. The product's GDS is never touched: the planter writes the damaged copy elsewhere.
"""
import shutil
from pathlib import Path

from slope_pair.errors import SlopePairError
from slope_pair.runs import write_atomic
from slope_pair.signoff._proc import klayout_python, last_error_line, run_logged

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


def plant_offgrid(gds: Path, cell: str, dest: Path) -> tuple:
    """Deliberate test bug: a copy of gds at dest with one met2 edge of <cell> moved 1 nm off the 5 nm grid.

    Gate: KLayout's off-grid check (m2_OFFGRID). Planted by tests/test_signoff_comparator.py (the comparator's
    `offgrid` bug). Returns (dest, the line saying what moved); gds itself is left as it is.
    """
    gds, dest = Path(gds).resolve(), Path(dest).resolve()
    if dest == gds:
        raise SlopePairError(f"plant_offgrid writes a copy, never the GDS it reads ({gds})")
    work = dest.parent
    work.mkdir(parents=True, exist_ok=True)
    script = work / "plant_offgrid.py"
    write_atomic(script, _OFFGRID)
    partial = dest.with_name(f".{dest.stem}.partial.gds")
    partial.unlink(missing_ok=True)
    dest.unlink(missing_ok=True)
    log = work / "plant_offgrid.log"
    code, text = run_logged([klayout_python(), script, gds, partial, cell], work, log)
    done = [l for l in text.splitlines() if l.startswith(OFFGRID_MARK)]
    if code != 0 or not done or not partial.is_file():
        raise SlopePairError(f"planting the offgrid bug failed (exit {code}): {last_error_line(text)} (log: {log})")
    shutil.move(partial, dest)
    return dest, done[-1]
