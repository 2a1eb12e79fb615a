"""Faults planted in a block's schematics, for the benches to fail on: the block's xschem folder is copied to a run
folder, the named devices' sizes are edited in the copied .sch text, and the copy is netlisted by the one netlister
(slope_pair.xschem.netlist) with the copy's folder ahead of the project's symbol folders.

The faults are data, under `schematic_faults:` in blocks/<block>/block.yaml, of two kinds:

    schematic_faults:
      missize_input_pair:
        sigma_factor: 4                     # mismatch sigma x 4: gate area / 16
        devices:
          comparator_n: [MN1A, MN1B, MN2A, MN2B]
      trim_stuck:
        nets:
          trim_p: {t5: VDD}                 # every label of net t5 in trim_p.sch becomes VDD

A resized device gets gate area / sigma_factor^2, because the kit draws a device's Vth mismatch / sqrt(W L):
L / sigma_factor, held at the device type's shortest modelled L, and W making up the rest of the area. A resized MIM
capacitor gets its effective area (W + dw)(L + dw) / sigma_factor^2, the area the kit's capacitance and mismatch
(sigma / sqrt of that area) follow: each effective side / sigma_factor, so sigma_factor sqrt(2) halves it. A tied net:
every net label (lab_pin) of the net in the cell is relabelled to the other net, so whatever the net reached hangs on
the other one; the cell's pin of the old name (ipin, opin, iopin) stays, unconnected.
"""
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import BLOCKS
from .blocks import SchematicFault, load_block  # noqa: F401 (SchematicFault is the type of schematic_faults())
from .errors import SlopePairError
from .runs import write_atomic
from .xschem import netlist

# Shortest channel the kit models for each FET type (um); sky130A's pfet_01v8_lvt has no bin below L = 0.35.
SHORTEST_L = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_hvt": 0.15,
              "pfet_01v8_lvt": 0.35}
# Narrowest finger the kit models for each of those types (um), so a shrunk device still falls in a model bin.
NARROWEST_FINGER_W = 0.42
# MIM capacitors and their edge term dw (um; the combined library's sw_cap_mim_dw): C = ca (W + dw)(L + dw).
MIM_DW = {"cap_mim_m3_1": 0.15}


@dataclass(frozen=True)
class Instance:
    """One `C {symbol} x y rot flip {attributes}` record of an .sch file. attributes maps each key to
    (value as xschem reads it, start, end), start/end being the raw value's offsets in the file text."""
    symbol: str
    line: int
    attributes: dict


# ------------------------------------------------------------------ the faults of a block
def schematic_faults(block: str) -> dict:
    """The block's schematic faults by name (block.yaml `schematic_faults`, read by slope_pair.blocks)."""
    return load_block(block).schematic_faults


# ------------------------------------------------------------------ xschem's file format
# Fields after each record tag: 'b' a {braced string}, 'w' a bare word, 'P' a polygon's point count and points.
_RECORD_FIELDS = {"v": "b", "G": "b", "K": "b", "V": "b", "S": "b", "E": "b", "F": "b",
                  "L": "wwwwwb", "B": "wwwwwb", "A": "wwwwwwb", "N": "wwwwb", "T": "bwwwwwwb", "C": "bwwwwb",
                  "P": "wPb", "[": "", "]": ""}


def _braced(text: str, i: int) -> tuple:
    """The string in braces at text[i] as xschem loads it (a backslash takes the next character literally), and for
    each of its characters the offset in text it came from; returns (string, offsets, index after the `}`)."""
    if i >= len(text) or text[i] != "{":
        raise ValueError("expected `{`")
    chars, offsets = [], []
    i += 1
    while i < len(text):
        c = text[i]
        if c == "\\":
            i += 1
            if i >= len(text):
                break
        elif c == "}":
            return "".join(chars), offsets, i + 1
        chars.append(text[i])
        offsets.append(i)
        i += 1
    raise ValueError("unterminated `{`")


def _word(text: str, i: int) -> tuple:
    j = i
    while j < len(text) and not text[j].isspace():
        j += 1
    if j == i:
        raise ValueError("expected a field")
    return text[i:j], j


def _skip_space(text: str, i: int) -> int:
    while i < len(text) and text[i].isspace():
        i += 1
    return i


def _attributes(prop: str) -> dict:
    """key -> (value as xschem reads it, start, end) for xschem's `key=value ...` syntax (xschem's get_tok_value:
    space, tab, newline and `;` separate; a double-quoted value may hold them; a backslash escapes one character).
    start/end are offsets of the raw value in prop. A key with no value is left out."""
    begin, token, endtok, sep, value = range(5)
    state, quote, escape = begin, False, False
    found, key, key_start, value_start = {}, "", 0, 0
    for i, c in enumerate(prop + "\0"):
        space = c in " \t\n;\0"
        if state in (begin, endtok) and not space and c != "=":
            state, key_start = token, i
        elif state == token and space and not quote and not escape:
            state, key = endtok, prop[key_start:i]
        elif state in (token, endtok) and c == "=":
            if state == token:
                key = prop[key_start:i]
            state = sep
        elif state == sep and not space:
            state, value_start = value, i
        elif state == value and space and not quote and not escape:
            raw = prop[value_start:i]
            cooked, esc = [], False
            for ch in raw:  # xschem drops unescaped quotes and backslashes from the value
                if esc or ch not in '"\\':
                    cooked.append(ch)
                esc = ch == "\\" and not esc
            found.setdefault(key, ("".join(cooked), value_start, i))  # xschem reads the first of a repeated key
            state = begin
        if c == '"' and not escape:
            quote = not quote
        escape = c == "\\" and not escape
    return found


def instances(text: str, source: str = "schematic") -> list:
    """Every instance (C record) of an xschem .sch text, each record parsed field by field as xschem loads it
    (braced strings may span lines). Raises SlopePairError on a record it cannot read."""
    found, i = [], 0
    while True:
        i = _skip_space(text, i)
        if i >= len(text):
            return found
        tag, line = text[i], text.count("\n", 0, i) + 1
        fields = _RECORD_FIELDS.get(tag)
        if fields is None:
            raise SlopePairError(f"{source} line {line}: unknown xschem record `{tag}`")
        i += 1
        values = []
        try:
            for kind in fields:
                i = _skip_space(text, i)
                if kind == "b":
                    value, offsets, i = _braced(text, i)
                    values.append((value, offsets))
                elif kind == "w":
                    word, i = _word(text, i)
                    values.append(word)
                else:  # a polygon: its point count, then that many x y pairs
                    count, i = _word(text, _skip_space(text, i))
                    for _ in range(2 * int(count)):
                        _, i = _word(text, _skip_space(text, i))
        except ValueError as exc:
            raise SlopePairError(f"{source} line {line}: cannot read the `{tag}` record ({exc})") from None
        if tag == "C":
            (symbol, _), (prop, offsets) = values[0], values[5]
            attrs = {key: (val, offsets[s], offsets[e - 1] + 1) for key, (val, s, e) in _attributes(prop).items()}
            found.append(Instance(symbol=symbol, line=line, attributes=attrs))


# ------------------------------------------------------------------ planting
def faulted_size(w: float, l: float, device_type: str, sigma_factor: float) -> tuple:
    """(W, L) with gate area W*L / sigma_factor^2: L / sigma_factor, held at the type's shortest modelled L; for a MIM
    capacitor, each effective side (W + dw, L + dw) / sigma_factor."""
    if device_type in MIM_DW:
        dw = MIM_DW[device_type]
        new_w, new_l = (w + dw) / sigma_factor - dw, (l + dw) / sigma_factor - dw
        if new_w <= 0 or new_l <= 0:
            raise SlopePairError(f"a {device_type} of {w:g} x {l:g} um cannot shrink its area by {sigma_factor:g}^2")
        return new_w, new_l
    if device_type not in SHORTEST_L:
        raise SlopePairError(f"no shortest modelled L known for device type `{device_type}`")
    new_l = max(l / sigma_factor, SHORTEST_L[device_type])
    return w * l / (sigma_factor ** 2 * new_l), new_l


def _number(attrs: dict, key: str):
    try:
        return float(attrs[key][0])
    except (KeyError, ValueError):
        return None


LABEL_SYMBOLS = ("lab_pin.sym", "lab_wire.sym")  # the net labels a tie relabels (not the cell's pins)


def _tie_nets(text: str, sch: Path, fault: str, ties: dict, record: list) -> str:
    """The .sch text with every net label of each tied net relabelled (lab=net -> lab=other); a net without a label
    in the cell is an error. Wires keep their cached lab= (xschem names nets from the labels when it netlists)."""
    spans = []
    for net, other in ties.items():
        found = [inst for inst in instances(text, str(sch)) if Path(inst.symbol).name in LABEL_SYMBOLS
                 and inst.attributes.get("lab", ("",))[0] == net]
        if not found:
            raise SlopePairError(f"schematic fault `{fault}`: no label of net {net} in {sch}")
        spans += [(inst.attributes["lab"][1], inst.attributes["lab"][2], other) for inst in found]
        record.append(f"{sch.stem}: net {net} tied to {other} ({len(found)} labels: "
                      + ", ".join(inst.attributes.get("name", ("?",))[0] for inst in found) + ")")
    for start, end, value in sorted(spans, reverse=True):
        text = text[:start] + value + text[end:]
    return text


def plant_schematic_fault(block: str, fault: str, out_dir: Path) -> Path:
    """Copy blocks/<block>/xschem's .sch and .sym files into out_dir, apply the fault to the copied .sch text (the
    devices' faulted W and L, or the nets' labels; nothing else in the files changes), and return the copied top
    schematic. Netlist it with slope_pair.xschem.netlist(..., library_dirs=[out_dir]) so the copies, not the
    originals, are read: or use netlist_schematic_fault. Raises SlopePairError (one line) on an unknown fault, a
    device or net not found, or a device without numeric W and L."""
    faults = schematic_faults(block)
    if fault not in faults:
        raise SlopePairError(f"unknown schematic fault `{fault}` for block {block} (known: {', '.join(faults)})")
    planted = faults[fault]
    top = load_block(block).schematic
    src = top.parent
    out_dir = Path(out_dir).resolve()
    if out_dir == BLOCKS.resolve() or BLOCKS.resolve() in out_dir.parents:
        raise SlopePairError(f"a schematic fault is planted in a run folder, not under blocks/: {out_dir}")

    edits, record = {}, []
    for cell, ties in planted.nets.items():
        sch = src / f"{cell}.sch"
        if not sch.is_file():
            raise SlopePairError(f"schematic fault `{fault}`: block {block} has no cell {cell} ({sch})")
        edits[f"{cell}.sch"] = _tie_nets(sch.read_text(), sch, fault, ties, record)
    for cell, names in planted.devices.items():
        sch = src / f"{cell}.sch"
        if not sch.is_file():
            raise SlopePairError(f"schematic fault `{fault}`: block {block} has no cell {cell} ({sch})")
        text = sch.read_text()
        by_name = {}
        for inst in instances(text, str(sch)):
            name = inst.attributes.get("name", ("",))[0]
            by_name.setdefault(name, []).append(inst)
        spans = []
        for name in names:
            matches = by_name.get(name, [])
            if len(matches) != 1:
                raise SlopePairError(f"schematic fault `{fault}`: {'no' if not matches else 'more than one'} device "
                                     f"{name} in {sch}")
            attrs = matches[0].attributes
            w, l = _number(attrs, "W"), _number(attrs, "L")
            if w is None or l is None or w <= 0 or l <= 0:
                raise SlopePairError(f"schematic fault `{fault}`: device {name} in {sch} has no numeric W and L")
            device_type = attrs.get("model", (Path(matches[0].symbol).stem,))[0]
            new_w, new_l = faulted_size(w, l, device_type, planted.sigma_factor)
            fingers = _number(attrs, "nf") or 1
            if device_type not in MIM_DW and new_w / fingers < NARROWEST_FINGER_W - 1e-9:
                raise SlopePairError(f"schematic fault `{fault}`: {name} would be {new_w:.6g}/{new_l:.6g} in "
                                     f"{fingers:g} fingers, narrower than the kit models ({NARROWEST_FINGER_W} um)")
            spans += [(attrs["W"][1], attrs["W"][2], f"{new_w:.6g}"), (attrs["L"][1], attrs["L"][2], f"{new_l:.6g}")]
            record.append(f"{cell} {name} {device_type}: W={w:g} L={l:g} -> W={new_w:.6g} L={new_l:.6g}")
        for start, end, value in sorted(spans, reverse=True):
            text = text[:start] + value + text[end:]
        edits[f"{cell}.sch"] = text

    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in [*out_dir.glob("*.sch"), *out_dir.glob("*.sym")]:
        stale.unlink()  # the folder goes ahead of the project's symbols: it must hold this block's copies only
    for path in sorted([*src.glob("*.sch"), *src.glob("*.sym")]):
        shutil.copyfile(path, out_dir / path.name)
    for name, text in edits.items():
        write_atomic(out_dir / name, text)
    kind = f"sigma x {planted.sigma_factor:g}" if planted.devices else "nets tied"
    write_atomic(out_dir / "schematic_fault.txt", f"{block} {fault} ({kind})\n" + "\n".join(record) + "\n")
    return out_dir / top.name


def netlist_schematic_fault(block: str, fault: str, out_dir: Path, lvs: bool = False) -> Path:
    """Plant the fault in out_dir/xschem and netlist the copy into out_dir/netlist; returns the netlist. Checks that
    every edited cell was read from the copy, not from blocks/."""
    top = plant_schematic_fault(block, fault, Path(out_dir) / "xschem")
    copy = top.parent
    spice = netlist(top, Path(out_dir) / "netlist", lvs=lvs, library_dirs=[copy])
    read_from = {}
    for line in spice.read_text().splitlines():
        if line.startswith("** sch_path:"):
            path = Path(line.split(":", 1)[1].strip())
            read_from[path.stem] = path.parent
    for cell in schematic_faults(block)[fault].cells:
        if read_from.get(cell) != copy:
            raise SlopePairError(f"netlist {spice} read cell {cell} from {read_from.get(cell)}, not from the "
                                 f"faulted copy {copy}")
    return spice
