"""A block's views and its main job. BlockViews builds each view (layout, checks, extraction) once, in its own
run folder, for the CLI and the tests alike."""
import functools

from .blocks import load_block
from .kit import require_kit
from .runs import run_dir
from .signoff.drc import klayout_drc, magic_drc
from .signoff.layout import NO_FAULT, build_layout
from .signoff.lvs import check_lvs
from .signoff.pex import pex_block
from .spec import Spec, format_unmet, load_results, unmet_list
from .xschem import netlist


class BlockViews:
    """Lazily built, cached views and check results of one block, one run folder a fault.

    Every cached method takes its key positionally and always gets it: functools.cache keys `f()` and `f("none")`
    apart, and a second build would wipe the first one's folder.
    """

    def __init__(self, block_name: str, run_root: str):
        require_kit()  # raises NoKit (`nokit`) before anything is built
        self.block = load_block(block_name)
        self.run_root = run_root

    def folder(self, key):
        return run_dir(f"{self.run_root}/{key}", fresh=False)

    @functools.cache
    def schematic_netlist(self, lvs):
        return netlist(self.block.schematic, self.folder("schematic"), lvs=lvs)

    @functools.cache
    def layout(self, fault):
        run_dir(f"{self.run_root}/{fault}", fresh=True)
        return build_layout(self.block, f"{self.run_root}/{fault}", fault)

    @functools.cache
    def magic_drc(self, fault):
        built = self.layout(fault)
        return magic_drc(built.mag_dir, built.cell, self.folder(fault) / "drc")

    @functools.cache
    def klayout_drc(self, fault):
        built = self.layout(fault)
        return klayout_drc(built.gds, built.cell, self.folder(fault) / "drc")

    @functools.cache
    def lvs(self, fault):
        return check_lvs(self.block, self.layout(fault), self.folder(fault) / "lvs")

    @functools.cache
    def pex(self, mode):
        return pex_block(self.block, self.layout(NO_FAULT), self.folder(NO_FAULT) / "pex", mode)


def signoff(block_name: str, corner_set: str) -> int:
    require_kit()
    raise NotImplementedError


def print_unmet() -> int:
    spec = Spec()
    print(format_unmet(unmet_list(spec, load_results())))
    return 0
