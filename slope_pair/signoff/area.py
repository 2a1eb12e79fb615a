"""A block's layout area (the bounding box), read two independent ways: Magic's own bounding box of the cell read back
from the GDS it wrote, and the rectangles of the .mag file summed up here in Python. Both in um."""
import re
from pathlib import Path

from ..errors import SlopePairError
from .layout import LayoutBuild
from .magic import run_magic, tcl_quote

# Magic's internal unit for sky130A (`magscale 1 2` on a 0.01 um lambda grid): 0.005 um.
MAG_UNIT_UM = 0.005
_BOX = re.compile(r"^SP_BBOX\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", re.M)


def magic_bbox_um(built: LayoutBuild, workdir: Path) -> tuple:
    """(x0, y0, x1, y1) of the cell as Magic reads it back from the block's GDS (`property FIXED_BBOX` aside: the
    drawn extent), in um."""
    body = f"""\
cd {tcl_quote(workdir)}
gds read {tcl_quote(built.gds)}
load {built.cell}
select top cell
set b [box values]
set s [expr {{[cif scale out] * 1.0}}]
puts "SP_BBOX [expr {{[lindex $b 0] * $s}}] [expr {{[lindex $b 1] * $s}}] [expr {{[lindex $b 2] * $s}}] [expr {{[lindex $b 3] * $s}}]"
"""
    run = run_magic(body, workdir, f"bbox_{built.cell}")
    found = _BOX.findall(run.text)
    if len(found) != 1:
        raise SlopePairError(f"magic bbox of {built.cell}: no bounding box printed (log: {run.log})")
    return tuple(float(v) for v in found[0])


def mag_bbox_um(mag: Path) -> tuple:
    """(x0, y0, x1, y1) over every `rect` of a flat .mag file, in um; a .mag with subcell uses is refused (this reader
    does not place them)."""
    text = Path(mag).read_text()
    if re.search(r"^use\s", text, re.M):
        raise SlopePairError(f"{mag}: holds subcell uses; the .mag reader reads flat cells only")
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)\s*$", text, re.M)
    unit = MAG_UNIT_UM if scale and scale.groups() == ("1", "2") else None
    if unit is None:
        raise SlopePairError(f"{mag}: expected `magscale 1 2` (sky130A)")
    rects = [tuple(int(v) for v in m) for m in re.findall(r"^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$",
                                                          text, re.M)]
    if not rects:
        raise SlopePairError(f"{mag}: no rectangles")
    return (min(r[0] for r in rects) * unit, min(r[1] for r in rects) * unit,
            max(r[2] for r in rects) * unit, max(r[3] for r in rects) * unit)


def area_um2(box: tuple) -> float:
    x0, y0, x1, y1 = box
    if not (x1 > x0 and y1 > y0):
        raise SlopePairError(f"empty bounding box {box}")
    return (x1 - x0) * (y1 - y0)
