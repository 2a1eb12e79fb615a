"""The known mutants (slope_pair.mutants) stay applicable: each one's old text is still in the tree exactly as often as
it says, so `python -m slope_pair.mutants` keeps testing the gates it names (its report: tests/mutants_report.md)."""
import shutil

import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.mutants import MUTANTS, Mutant, apply


@pytest.mark.parametrize("mutant", MUTANTS, ids=lambda m: m.name)
def test_every_mutant_applies_to_the_tree(mutant, tmp_path):
    for path, _, _, _ in mutant.edits:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(REPO / path, tmp_path / path)
    apply(mutant, tmp_path)
    for path, old, new, _ in mutant.edits:
        assert (tmp_path / path).read_text() != (REPO / path).read_text()


def test_a_stale_mutant_is_refused(tmp_path):
    (tmp_path / "x.py").write_text("a = 1\n")
    with pytest.raises(SlopePairError, match="stale"):
        apply(Mutant("m", "what", (("x.py", "a = 2", "a = 3", 1),)), tmp_path)


def test_the_specification_eight_are_all_there():
    numbers = {m.what.split(".")[0] for m in MUTANTS if m.what[0].isdigit()}
    assert numbers == {str(n) for n in range(1, 9)}
    assert len({m.name for m in MUTANTS}) == len(MUTANTS)
