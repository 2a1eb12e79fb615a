"""A block is one folder under blocks/ with a block.yaml naming its cell, schematic, layout script and ports."""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BLOCKS
from .errors import SlopePairError

FAULT_GATES = ("lvs", "drc")
DRC_DECKS = ("magic", "klayout")
# Where a fault is drawn: by the layout script (SP_FAULT), or into the GDS after it (what Magic cannot draw).
FAULT_STAGES = ("script", "gds")


@dataclass(frozen=True)
class LayoutFault:
    """One planted layout fault and how its gate must show it (block.yaml `layout_faults`)."""

    name: str
    gate: str  # lvs | drc
    nets: tuple = ()  # lvs: nets the fault involves; netgen must name each of them as bad
    decks: tuple = ()  # drc: the decks that must see it (Magic reads the .mag, KLayout the GDS)
    klayout_rules: tuple = ()  # drc: KLayout deck categories the report must hold
    planted_in: str = "script"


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
    layout_faults: dict  # fault name -> LayoutFault
    schematic_faults: dict = field(default_factory=dict)  # fault name -> SchematicFault


def load_block(name: str) -> Block:
    folder = BLOCKS / name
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
        layout_faults=parse_layout_faults(cfg.get("layout_faults") or {}, f"{cfg_file.name} of block {name}"),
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


def parse_layout_faults(raw: dict, where: str) -> dict:
    """{name: LayoutFault} from block.yaml's `layout_faults`: each value is a gate (`lvs`, `drc`) or a mapping
    {gate, nets, decks, klayout_rules, planted_in}. A drc fault names its decks (default both); an lvs fault has none."""
    if not isinstance(raw, dict):
        raise SlopePairError(f"{where}: layout_faults must be a mapping of fault name to gate")
    faults = {}
    for name, spec in raw.items():
        spec = {"gate": spec} if isinstance(spec, str) else spec
        if not isinstance(spec, dict):
            raise SlopePairError(f"{where}: layout fault `{name}` must be a gate name or a mapping")
        unknown = sorted(set(spec) - {"gate", "nets", "decks", "klayout_rules", "planted_in"})
        if unknown:
            raise SlopePairError(f"{where}: layout fault `{name}` has unknown keys {unknown}")
        gate = spec.get("gate")
        if gate not in FAULT_GATES:
            raise SlopePairError(f"{where}: layout fault `{name}` gate `{gate}` is not one of {', '.join(FAULT_GATES)}")
        lists = {}
        for key in ("nets", "decks", "klayout_rules"):
            value = spec.get(key, [])
            if not isinstance(value, list) or not all(isinstance(v, str) and v for v in value):
                raise SlopePairError(f"{where}: layout fault `{name}` {key} must be a list of names")
            lists[key] = tuple(value)
        decks = lists["decks"] or (DRC_DECKS if gate == "drc" else ())
        if gate == "lvs" and (lists["decks"] or lists["klayout_rules"]):
            raise SlopePairError(f"{where}: layout fault `{name}` is an lvs fault: decks and klayout_rules are for drc")
        if gate == "drc" and lists["nets"]:
            raise SlopePairError(f"{where}: layout fault `{name}` is a drc fault: nets are for lvs")
        if not set(decks) <= set(DRC_DECKS):
            raise SlopePairError(f"{where}: layout fault `{name}` decks {list(decks)} not among {', '.join(DRC_DECKS)}")
        if lists["klayout_rules"] and "klayout" not in decks:
            raise SlopePairError(f"{where}: layout fault `{name}` names klayout_rules but not the klayout deck")
        stage = spec.get("planted_in", "script")
        if stage not in FAULT_STAGES:
            raise SlopePairError(f"{where}: layout fault `{name}` planted_in `{stage}` is not one of "
                                 f"{', '.join(FAULT_STAGES)}")
        if stage == "gds" and "magic" in decks:
            raise SlopePairError(f"{where}: layout fault `{name}` is planted in the GDS, which Magic's DRC never reads "
                                 f"(it checks the .mag): list only the klayout deck")
        faults[name] = LayoutFault(name, gate, lists["nets"], decks, lists["klayout_rules"], stage)
    return faults
