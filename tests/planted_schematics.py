"""Schematic patches (tests/patches/<block>/schematic_*.patch) planted into a copy of blocks/ and netlisted by the one
netlister, slope_pair.xschem.netlist; a reader of xschem's .sch records and of the kit's FET bins, for the tests that
check what a patch changes.

    netlist_planted(name, block, folder, lvs)   plant the patch into folder/tree/blocks (a copy of blocks/), netlist the
                                                copy's top schematic of the block into folder/netlist; every project
                                                cell is read from the copy (checked in the netlist's sch_path lines)
    instances(text)                             every C record of an .sch text, parsed as xschem loads it
    kit_bins(device_type)                       the kit model's (lmin, lmax, wmin, wmax) bins of a FET type, um

xschem resolves a bare `comparator_n.sym` by XSCHEM_LIBRARY_PATH alone, never from the top schematic's folder, so the
copy's symbol folders go ahead of the project's (netlist's library_dirs): without them the copy's top would netlist the
product's cells.
"""
import functools
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from planting import planted_tree, read_patch
from slope_pair import BLOCKS
from slope_pair.blocks import load_block
from slope_pair.errors import SlopePairError
from slope_pair.kit import require_kit
from slope_pair.xschem import netlist

# The project's symbol folders, in blocks/xschemrc's order.
SYMBOL_FOLDERS = ("cells", "comparator", "dac", "sar_logic", "sar")


def sch_paths(spice: Path) -> dict:
    """{cell: folder its schematic was read from}, from xschem's `** sch_path:` comments."""
    paths = [Path(l.split(":", 1)[1].strip()) for l in Path(spice).read_text().splitlines()
             if l.startswith("** sch_path:")]
    return {p.stem: p.parent for p in paths}


def require_read_from(spice: Path, tree: Path) -> None:
    """Every project cell of the netlist read from the copy of blocks/ under tree: raises SlopePairError naming the
    first cell read from elsewhere (the product's blocks/, where the patch is not)."""
    copy = (Path(tree) / "blocks").resolve()
    for cell, folder in sorted(sch_paths(spice).items()):
        if copy not in folder.parents:
            raise SlopePairError(f"netlist {spice} read cell {cell} from {folder}, not from the planted copy {copy}")


def netlist_planted(name: str, block: str, folder: Path, lvs: bool = False) -> Path:
    """Plant patch `name` into folder/tree (a copy of blocks/), netlist the block's top schematic there into
    folder/netlist and return the netlist. The folder must lie outside blocks/ (a run folder); a copy left there by an
    earlier run is removed first. Raises
    PlantError when the patch does not apply, SlopePairError when the netlist read a cell from anywhere but the copy
    or does not hold a cell the patch edits."""
    folder = Path(folder).resolve()
    if BLOCKS.resolve() in [folder, *folder.parents]:
        raise SlopePairError(f"a patch is planted in a run folder, not under blocks/: {folder}")
    load_block(block)  # an unknown block fails before anything is copied
    shutil.rmtree(folder / "tree", ignore_errors=True)
    tree = planted_tree(name, folder / "tree", parts=("blocks",))
    top = load_block(block, tree / "blocks").schematic
    symbols = [tree / "blocks" / part / "xschem" for part in SYMBOL_FOLDERS]
    symbols = [path for path in symbols if path.is_dir()]
    spice = netlist(top, folder / "netlist", lvs=lvs, library_dirs=symbols)
    require_read_from(spice, tree)
    read = sch_paths(spice)
    for path in read_patch(name).files:
        if path.endswith(".sch") and Path(path).stem not in read:
            raise SlopePairError(f"netlist {spice} holds no cell {Path(path).stem}: patch {name} edits nothing in it")
    return spice


# ------------------------------------------------------------------ xschem's file format
@dataclass(frozen=True)
class Instance:
    """One `C {symbol} x y rot flip {attributes}` record of an .sch file. attributes maps each key to
    (value as xschem reads it, start, end), start/end being the raw value's offsets in the file text."""
    symbol: str
    line: int
    attributes: dict

    def value(self, key: str, default=None):
        return self.attributes[key][0] if key in self.attributes else default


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


def by_name(path: Path) -> dict:
    """{instance name: Instance} of an .sch file; a name given twice is an error."""
    found = {}
    for inst in instances(Path(path).read_text(), str(path)):
        name = inst.value("name", "")
        if name in found:
            raise SlopePairError(f"{path}: instance {name} given twice")
        found[name] = inst
    return found


# ------------------------------------------------------------------ the kit's FET bins
@functools.cache
def kit_bins(device_type: str) -> list:
    """((lmin, lmax, wmin, wmax), ...) in um of the kit's model for sky130_fd_pr__<device_type> (the combined library's
    models_fet.spice: the subckt's M line names the model, each `.model <model>.<n>` its bin). Raises SlopePairError
    when the type or its bins are not found."""
    text = (require_kit().tech / "combined" / "continuous" / "models_fet.spice").read_text()
    sub = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device_type)}\s.*?^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                    text, re.M | re.S)
    if not sub:
        raise SlopePairError(f"no FET type sky130_fd_pr__{device_type} in the kit's models_fet.spice")
    model = sub.group(1)
    bins = []
    for m in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+(.*?)(?=^\.model|^\.subckt|^\.ends|\Z)", text,
                         re.M | re.S):
        limits = {k: float(v) * 1e6 for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", m.group(1))}
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise SlopePairError(f"kit model {model}: a bin without lmin, lmax, wmin and wmax")
        bins.append((limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
    if not bins:
        raise SlopePairError(f"kit model {model} (of {device_type}) has no bins")
    return tuple(bins)


def in_a_bin(bins: list, w_finger: float, l: float) -> bool:
    """A finger of W w_finger and L l (um) inside one of the bins (edges included, to a part in 10^9)."""
    eps = 1e-9
    return any(lmin - eps <= l <= lmax + eps and wmin - eps <= w_finger <= wmax + eps
               for lmin, lmax, wmin, wmax in bins)
