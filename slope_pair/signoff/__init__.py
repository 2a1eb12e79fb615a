"""Sign-off runners every block reuses: layout build, DRC (Magic, KLayout), LVS (Magic + netgen), parasitic
extraction (Magic) and a layout PNG, each with a parser kept apart from its runner.

One runner per tool: Magic in magic.run_magic, netgen in lvs.run_netgen, KLayout DRC in drc.klayout_drc, the layout
PNG in render.render_png, xschem in slope_pair.xschem.netlist; all start processes through _proc.run_logged, which
writes every log under the run folder.
"""
from .drc import DrcResult, klayout_drc, magic_drc, parse_lyrdb, parse_magic_drc
from .layout import LayoutBuild, build_layout, run_layout_script
from .lvs import LvsResult, check_lvs, extract_lvs_netlist, parse_netgen, run_netgen, subckt_ports
from .magic import MagicRun, run_magic
from .pex import extract_parasitics, pex_block
from .render import render_png

__all__ = [
    "DrcResult", "LayoutBuild", "LvsResult", "MagicRun",
    "build_layout", "run_layout_script", "magic_drc", "klayout_drc", "parse_magic_drc", "parse_lyrdb",
    "extract_lvs_netlist", "run_netgen", "parse_netgen", "subckt_ports", "check_lvs", "extract_parasitics", "pex_block",
    "render_png", "run_magic",
]
