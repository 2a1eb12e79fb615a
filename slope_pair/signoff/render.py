"""A PNG of a layout, drawn without a display by KLayout's layout view with the kit's layer properties.

The klayout module lives in the EDA Python ($PYTHON_EXE), not in the project venv, so the drawing runs there.
"""
import os
from pathlib import Path

from .. import BUILD
from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import write_atomic
from ._proc import klayout_python, last_error_line, run_logged

_DRAW = """\
import sys
import klayout.lay as lay

gds, lyp, png, cell, width, height = sys.argv[1:7]
view = lay.LayoutView()
index = view.load_layout(gds, True)
if cell:
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"render: no cell {cell} in {gds}")
    view.select_cell(layout.cell(cell).cell_index(), index)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
print("rendered", png)
"""


def render_png(gds: Path, png: Path, cell: str = "", width: int = 1600, height: int = 1200) -> Path:
    """Draw gds (its top cell, or `cell`) into png; returns png. Raises SlopePairError if no image is written."""
    kit = require_kit()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SlopePairError(f"no GDS {gds}")
    python = klayout_python()
    png = Path(png).resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    partial = png.with_name(f".{png.stem}.partial.png")
    partial.unlink(missing_ok=True)
    # The drawing script and its log are build output: keep them under build/, whatever folder the PNG goes to.
    work = BUILD / "runs" / "render"
    work.mkdir(parents=True, exist_ok=True)
    script = work / f"{png.stem}.render.py"
    write_atomic(script, _DRAW)
    log = work / f"{png.stem}.render.log"
    code, text = run_logged([python, script, gds, kit.klayout_lyp, partial, cell, width, height], work, log)
    if code != 0 or not partial.is_file() or partial.stat().st_size == 0:
        raise SlopePairError(f"layout render failed (exit {code}): {last_error_line(text)} (log: {log})")
    os.replace(partial, png)
    return png
