"""The planted bugs (tests/planting.py): every patch under tests/patches/ says first that it is a deliberate test bug,
names its gate and who plants it, applies to the product's files as they stand (so `make mutants` and the tests that
plant it keep testing what they name), and each test it names exists and plants it by name. The applier refuses what
it cannot apply, all or nothing."""
import re
import shutil

import pytest

from planting import PATCHES, REPO, PlantError, all_patches, plant, planted_tree, read_patch

NAMES = all_patches()


def test_there_are_patches_and_no_fault_switch_remains_in_the_product():
    assert len(NAMES) >= 20, NAMES
    # The product holds no fault or mutant option: a planted bug lives in a patch only. The words below are the
    # options that stood in the product before (the layout scripts' SP_FAULT and fault/omit options, block.yaml's
    # fault tables, the model's and the logic's mutant options, the calibration's stuck element, the leakage bench's
    # plant); a module named for faults or mutants is one too.
    words = ("SP_FAULT", "MUTANT", "mutant=", "--mutant", "layout_faults", "schematic_faults", "stuck=", "stuck_n",
             "stuck_p", "plant=", "def plant")
    tcl_words = ("fault_short", "fault_open", "fault_poly", "$opts omit", "$opts fault", "set fault ")
    for folder in ("slope_pair", "blocks", "spec"):
        for path in (REPO / folder).rglob("*"):
            if not path.is_file():
                continue
            stem = path.stem.lower()
            assert "fault" not in stem and "mutant" not in stem, f"{path.relative_to(REPO)}: a fault module"
            if path.suffix in (".py", ".tcl", ".v", ".sch", ".sym", ".yaml", ".spice", ".mk"):
                text = path.read_text(errors="replace")
                for word in words + (tcl_words if path.suffix == ".tcl" else ()):
                    assert word not in text, f"{path.relative_to(REPO)} holds `{word}`"


@pytest.mark.parametrize("name", NAMES)
def test_every_patch_applies_to_the_product_and_names_tests_that_plant_it(name, tmp_path):
    patch = read_patch(name)
    assert patch.what and patch.gate
    planted_tree(name, tmp_path, parts=tuple(patch.files))
    for path in patch.files:
        assert (tmp_path / path).read_text() != (REPO / path).read_text(), f"{name} leaves {path} as it was"
    for test in patch.planted_by:
        if test == "make mutants":
            continue
        m = re.fullmatch(r"(tests/test_\w+\.py)::(test_\w+)(\[.*\])?", test)
        assert m, f"{name}: `Planted by: {test}` is not tests/<file>.py::<test> or `make mutants`"
        text = (REPO / m.group(1)).read_text()
        assert re.search(rf"^def {m.group(2)}\(", text, re.M), f"{name}: {test} does not exist"
        assert name in text or name.rsplit("/", 1)[-1] in text, f"{name}: {m.group(1)} never names it"


def _write(name, text):
    path = PATCHES / "_selftest" / f"{name}.patch"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return f"_selftest/{name}"


GOOD = ("Deliberate test bug: b becomes B.\nGate: none (the applier's own test)\nPlanted by: make mutants\n"
        "--- a/x.txt\n+++ b/x.txt\n@@ -1,3 +1,3 @@\n a\n-b\n+B\n c\n")


@pytest.fixture()
def selftest():
    yield
    shutil.rmtree(PATCHES / "_selftest", ignore_errors=True)


def test_the_applier_plants_once_leaves_a_planted_tree_and_refuses_the_rest(tmp_path, selftest):
    (tmp_path / "x.txt").write_text("z\na\nb\nc\n")
    name = _write("good", GOOD)
    plant(name, tmp_path)
    assert (tmp_path / "x.txt").read_text() == "z\na\nB\nc\n"
    plant(name, tmp_path)  # already planted: left as it is
    assert (tmp_path / "x.txt").read_text() == "z\na\nB\nc\n"
    (tmp_path / "x.txt").write_text("a\nb\nc\na\nb\nc\n")  # the old lines twice: ambiguous
    with pytest.raises(PlantError, match="stale"):
        plant(name, tmp_path)
    (tmp_path / "x.txt").write_text("a\nq\nc\n")  # the old lines gone
    with pytest.raises(PlantError, match="stale"):
        plant(name, tmp_path)
    for bad, why in ((GOOD.replace("Deliberate test bug: ", "Test bug: "), "first line"),
                     (GOOD.replace("Gate: none (the applier's own test)\n", ""), "Gate"),
                     (GOOD.replace("Planted by: make mutants\n", ""), "Planted by"),
                     (GOOD.split("--- a/")[0], "nothing to apply"),
                     (GOOD.replace("@@ -1,3 +1,3 @@", "@@ -1,4 +1,3 @@"), "ends early|counted"),
                     (GOOD.replace(" a\n-b", " a\n*b"), "not a hunk line"),
                     (GOOD.replace("+++ b/x.txt", "+++ b/y.txt"), "in place")):
        with pytest.raises(PlantError, match=why):
            plant(_write("bad", bad), tmp_path)
    with pytest.raises(PlantError, match="no patch"):
        plant("_selftest/absent", tmp_path)


def test_a_patch_of_two_files_writes_neither_when_one_is_stale(tmp_path, selftest):
    (tmp_path / "x.txt").write_text("a\nb\nc\n")
    (tmp_path / "y.txt").write_text("nothing here\n")
    two = GOOD + "--- a/y.txt\n+++ b/y.txt\n@@ -1 +1 @@\n-p\n+P\n"
    with pytest.raises(PlantError, match="stale"):
        plant(_write("two", two), tmp_path)
    assert (tmp_path / "x.txt").read_text() == "a\nb\nc\n"
