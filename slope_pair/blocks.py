"""A block is one folder under blocks/ with a block.yaml naming its cell, schematic, layout script and ports."""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BLOCKS
from .errors import SlopePairError


@dataclass(frozen=True)
class SchematicFault:
    """A fault planted in a copy of the block's schematics (block.yaml `schematic_faults`, slope_pair.schematic_faults),
    of one of two kinds: resized devices (each named device gets gate area / sigma_factor^2, so its mismatch sigma x
    sigma_factor), or nets tied elsewhere (in a cell, every net label of a net is relabelled to another net: the
    devices it reached now hang on that net; the cell's port of the old name keeps its pin, now unconnected)."""

    name: str
    sigma_factor: float = None
    devices: dict = field(default_factory=dict)  # cell (schematic stem) -> tuple of instance names
    nets: dict = field(default_factory=dict)  # cell (schematic stem) -> {net: net it is tied to}

    @property
    def cells(self) -> tuple:
        """The cells whose schematics the fault edits."""
        return tuple(sorted(set(self.devices) | set(self.nets)))


@dataclass(frozen=True)
class Block:
    name: str
    folder: Path
    cell: str
    schematic: Path
    layout_script: Path
    cace_datasheet: Path
    ports: tuple
    schematic_faults: dict = field(default_factory=dict)  # fault name -> SchematicFault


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
        schematic_faults=parse_schematic_faults(cfg.get("schematic_faults") or {}, f"{cfg_file.name} of block {name}"),
    )


def parse_schematic_faults(raw: dict, where: str) -> dict:
    """{name: SchematicFault} from block.yaml's `schematic_faults`: each {sigma_factor > 1, devices: {cell: [name]}}
    or {nets: {cell: {net: other net}}}."""
    if not isinstance(raw, dict):
        raise SlopePairError(f"{where}: schematic_faults must be a mapping of fault name to fault")
    faults = {}
    for name, entry in raw.items():
        if isinstance(entry, dict) and "nets" in entry:
            nets = entry["nets"]
            ok = set(entry) == {"nets"} and isinstance(nets, dict) and nets and all(
                isinstance(ties, dict) and ties and all(isinstance(a, str) and isinstance(b, str) and a and b and a != b
                                                        for a, b in ties.items()) for ties in nets.values())
            if not ok:
                raise SlopePairError(f"{where}: schematic fault `{name}` needs only nets: "
                                     "{cell: {net: other net}}, two different names each")
            faults[str(name)] = SchematicFault(str(name), nets={str(c): dict(t) for c, t in nets.items()})
            continue
        try:
            factor = float(entry["sigma_factor"])
            devices = {str(cell): tuple(str(d) for d in names) for cell, names in entry["devices"].items()}
        except (TypeError, KeyError, ValueError, AttributeError):
            raise SlopePairError(f"{where}: schematic fault `{name}` needs a numeric sigma_factor and "
                                 f"devices: {{cell: [device, ...]}}") from None
        if factor <= 1 or not devices or not all(devices.values()):
            raise SlopePairError(f"{where}: schematic fault `{name}` needs sigma_factor > 1 and named devices")
        faults[str(name)] = SchematicFault(str(name), factor, devices)
    return faults
