"""Where the process kit and the tools are, checked once: a missing kit says `nokit`, a missing tool names itself."""
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from .errors import MissingTool, NoKit

PDK_NAME = "sky130A"


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT
    pdk: Path  # $PDK_ROOT/sky130A

    @property
    def tech(self) -> Path:
        return self.pdk / "libs.tech"

    @property
    def spice_lib(self) -> Path:
        # The combined library loads several times faster than libs.tech/ngspice's; never mix the two.
        return self.tech / "combined" / "sky130.lib.spice"

    @property
    def xschemrc(self) -> Path:
        return self.tech / "xschem" / "xschemrc"

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{PDK_NAME}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{PDK_NAME}_setup.tcl"

    @property
    def klayout_drc_deck(self) -> Path:
        return self.tech / "klayout" / "drc" / f"{PDK_NAME}_mr.drc"

    @property
    def klayout_lyp(self) -> Path:
        return self.tech / "klayout" / "tech" / f"{PDK_NAME}.lyp"


def require_kit() -> Kit:
    """Return the kit, or raise NoKit (message begins with `nokit`) when PDK_ROOT holds no sky130A."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set")
    pdk = Path(root) / PDK_NAME
    needed = [pdk / "libs.tech" / "combined" / "sky130.lib.spice", pdk / "libs.tech" / "magic" / f"{PDK_NAME}.magicrc"]
    missing = [str(p) for p in needed if not p.is_file()]
    if missing:
        raise NoKit(f"nokit: {PDK_NAME} is not installed under PDK_ROOT={root} (missing {missing[0]})")
    return Kit(Path(root), pdk)


def require_tool(name: str) -> str:
    """Return the path of an executable, or raise MissingTool with a one-line message."""
    path = shutil.which(name)
    if not path:
        raise MissingTool(f"missing tool: `{name}` is not on PATH (see README, set-up)")
    return path
