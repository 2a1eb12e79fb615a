"""A block is one folder under blocks/ with a block.yaml naming its cell, schematic, layout script and ports."""
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import BLOCKS
from .errors import SlopePairError


@dataclass(frozen=True)
class Block:
    name: str
    folder: Path
    cell: str
    schematic: Path
    layout_script: Path
    cace_datasheet: Path
    ports: tuple


def load_block(name: str, blocks: Path | None = None) -> Block:
    """The block `name` of the blocks folder `blocks` (the repository's blocks/ by default, or a copy of it)."""
    folder = Path(blocks or BLOCKS) / name
    cfg_file = folder / "block.yaml"
    if not cfg_file.is_file():
        raise SlopePairError(f"unknown block `{name}`: no {cfg_file}")
    cfg = yaml.safe_load(cfg_file.read_text())
    return Block(
        name=name,
        folder=folder,
        cell=cfg["cell"],
        schematic=folder / cfg["schematic"],
        layout_script=folder / cfg["layout_script"],
        cace_datasheet=folder / cfg["cace_datasheet"],
        ports=tuple(cfg["ports"]),
    )
