"""Planted bugs: patches under tests/patches/ that a test applies to a copy of the tree, never to the product.

A patch is a unified diff (paths a/<path> and b/<path> relative to the repository root) after a header of at least
three lines, the first of which says it is a deliberate test bug:

    Deliberate test bug: <what it breaks, in one line>.
    Gate: <the gate that must fail on it>
    Planted by: tests/<file>.py::<test>[, ...]
    <free text: why this damage, what it looks like>
    --- a/blocks/dac/layout/dac_sh.tcl
    +++ b/blocks/dac/layout/dac_sh.tcl
    @@ ... @@

A hunk is applied where its old lines stand exactly, once, in the file (line numbers in the @@ line are ignored, so a
patch survives edits elsewhere in the file; no fuzz: a hunk whose old lines are not there exactly once is refused).
A patch whose every hunk is already in the copy (its new lines there, its old ones not) is left as it is: in
`make mutants` the patch stands in the clone's product, and the test that plants it into a copy must still find it.

    plant(name, root)                      apply tests/patches/<name>.patch to the tree at root
    planted_tree(name, dest, parts=...)    copy parts of the repository to dest, then plant
    planted_package(name, dest)            a planted copy of slope_pair (with spec/ and blocks/) imported under its
                                           own name, for a test that calls the planted code in-process
    python tests/planting.py diff PATH EDITED   the body of a patch turning the repository's PATH into EDITED
"""
import difflib
import importlib.util
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
PATCHES = REPO / "tests" / "patches"
HEADER_FIRST = "Deliberate test bug: "
HEADER_KEYS = ("Gate: ", "Planted by: ")


class PlantError(Exception):
    """A patch that cannot be read or applied: the test that plants it fails (never skips)."""


@dataclass(frozen=True)
class Hunk:
    old: tuple  # the lines the hunk replaces (context and removed), each without its newline
    new: tuple  # the lines it leaves (context and added)


@dataclass(frozen=True)
class Patch:
    name: str
    what: str  # the first line after "Deliberate test bug: "
    gate: str
    planted_by: tuple  # test node ids
    files: dict  # path relative to the repository -> [Hunk]


def patch_path(name: str) -> Path:
    return PATCHES / f"{name}.patch"


def all_patches() -> list:
    """Every patch's name (its path under tests/patches/ without .patch), sorted."""
    return sorted(str(p.relative_to(PATCHES).with_suffix("")) for p in PATCHES.rglob("*.patch"))


def read_patch(name: str) -> Patch:
    path = patch_path(name)
    if not path.is_file():
        raise PlantError(f"no patch {name} ({path} is missing)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(HEADER_FIRST) or len(lines[0]) <= len(HEADER_FIRST):
        raise PlantError(f"patch {name}: its first line must say `{HEADER_FIRST}<what>`")
    start = next((i for i, l in enumerate(lines) if l.startswith("--- a/")), None)
    if start is None:
        raise PlantError(f"patch {name}: no `--- a/<path>` line: nothing to apply")
    header = lines[:start]
    fields = {}
    for key in HEADER_KEYS:
        found = [l[len(key):].strip() for l in header if l.startswith(key)]
        if len(found) != 1 or not found[0]:
            raise PlantError(f"patch {name}: its header needs one `{key.strip()}` line")
        fields[key] = found[0]
    files, i = {}, start
    while i < len(lines):
        if not lines[i].startswith("--- a/") or i + 1 >= len(lines) or not lines[i + 1].startswith("+++ b/"):
            raise PlantError(f"patch {name}: line {i + 1}: expected `--- a/<path>` then `+++ b/<path>`")
        path_a, path_b = lines[i][6:].split("\t")[0], lines[i + 1][6:].split("\t")[0]
        if path_a != path_b:
            raise PlantError(f"patch {name}: line {i + 1}: a patch edits files in place ({path_a} vs {path_b})")
        i += 2
        hunks = files.setdefault(path_a, [])
        while i < len(lines) and lines[i].startswith("@@"):
            m = re.match(r"@@ -\d+(?:,(\d+))? \+\d+(?:,(\d+))? @@", lines[i])
            if not m:
                raise PlantError(f"patch {name}: line {i + 1}: unreadable hunk header {lines[i]!r}")
            n_old = int(m.group(1)) if m.group(1) is not None else 1
            n_new = int(m.group(2)) if m.group(2) is not None else 1
            i += 1
            old, new = [], []
            while len(old) < n_old or len(new) < n_new:
                if i >= len(lines):
                    raise PlantError(f"patch {name}: a hunk of {path_a} ends early")
                line = lines[i]
                tag, body = (line[:1], line[1:]) if line else (" ", "")
                if tag == " ":
                    old.append(body), new.append(body)
                elif tag == "-":
                    old.append(body)
                elif tag == "+":
                    new.append(body)
                elif tag == "\\":
                    pass  # "\ No newline at end of file"
                else:
                    raise PlantError(f"patch {name}: line {i + 1}: not a hunk line: {line!r}")
                i += 1
            if len(old) != n_old or len(new) != n_new:
                raise PlantError(f"patch {name}: a hunk of {path_a} does not hold its counted lines")
            hunks.append(Hunk(tuple(old), tuple(new)))
            while i < len(lines) and lines[i].startswith("\\"):
                i += 1
        if not hunks:
            raise PlantError(f"patch {name}: {path_a} has no hunk")
    planted_by = tuple(t.strip() for t in fields["Planted by: "].split(","))
    return Patch(name, lines[0][len(HEADER_FIRST):].strip(), fields["Gate: "], planted_by, files)


def _find(lines: list, block: tuple) -> list:
    n = len(block)
    return [k for k in range(len(lines) - n + 1) if tuple(lines[k:k + n]) == block]


def plant(name: str, root: Path) -> Patch:
    """Apply the patch to the tree at root (all or nothing: every hunk is found before a file is written)."""
    patch = read_patch(name)
    root = Path(root)
    results = {}
    for path, hunks in patch.files.items():
        file = root / path
        if not file.is_file():
            raise PlantError(f"patch {name}: {path} is not in the copy at {root}")
        text = file.read_text()
        lines = text.split("\n")
        already = all(len(_find(lines, h.new)) == 1 and not _find(lines, h.old) for h in hunks)
        if already:
            continue  # planted in this tree already (make mutants: the patch stands in the clone's product)
        for h in hunks:
            where = _find(lines, h.old)
            if len(where) != 1:
                raise PlantError(f"patch {name} is stale: a hunk's {len(h.old)} old lines stand {len(where)} times in "
                                 f"{path} (first: {h.old[0] if h.old else ''!r}); expected once")
            k = where[0]
            lines[k:k + len(h.old)] = list(h.new)
        results[file] = "\n".join(lines)
    for file, text in results.items():
        tmp = file.with_name(file.name + ".planting")
        tmp.write_text(text)
        tmp.replace(file)
    return patch


def planted_tree(name, dest: Path, parts=("slope_pair", "spec", "blocks")) -> Path:
    """Copy `parts` of the repository (folders or files) to dest and plant the patch (or each of a list of patches).
    Returns dest."""
    dest = Path(dest)
    for part in parts:
        src = REPO / part
        if src.is_dir():
            shutil.copytree(src, dest / part, ignore=shutil.ignore_patterns("__pycache__"), dirs_exist_ok=True)
        else:
            (dest / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dest / part)
    for one in ([name] if isinstance(name, str) else name):
        plant(one, dest)
    return dest


def planted_package(name, dest: Path):
    """A planted copy of slope_pair (spec/ and blocks/ beside it), imported as its own package: the planted code's
    objects are not the product's, and the product's modules stay as they are."""
    dest = planted_tree(name, dest)
    alias = "planted_" + re.sub(r"\W", "_", str(name if isinstance(name, str) else "_".join(name)))
    alias += f"_{abs(hash(str(dest))) % 10 ** 8}"
    spec = importlib.util.spec_from_file_location(alias, dest / "slope_pair" / "__init__.py",
                                                  submodule_search_locations=[str(dest / "slope_pair")])
    module = importlib.util.module_from_spec(spec)
    sys.modules[alias] = module
    spec.loader.exec_module(module)
    return module


def planted_module(package, dotted: str):
    """A submodule of a planted package, e.g. planted_module(pkg, "model.sar")."""
    return importlib.import_module(f"{package.__name__}.{dotted}")


def diff(path: str, edited: Path) -> str:
    """The body of a patch turning the repository's file at `path` into the file `edited`."""
    old = (REPO / path).read_text().splitlines()
    new = Path(edited).read_text().splitlines()
    return "\n".join(difflib.unified_diff(old, new, f"a/{path}", f"b/{path}", n=3, lineterm="")) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "diff":
        print("usage: python tests/planting.py diff PATH EDITED", file=sys.stderr)
        sys.exit(2)
    sys.stdout.write(diff(sys.argv[2], Path(sys.argv[3])))
