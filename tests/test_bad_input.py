"""Bad input gets a clear one-line error and a non-zero exit, and leaves nothing half-written."""
import subprocess
import sys

import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.ngspice import read_table, substitute
from slope_pair.runs import write_atomic
from slope_pair.spec import Spec


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "slope_pair", *args], cwd=REPO, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_unknown_block_is_a_one_line_error():
    proc = _cli("signoff", "no_such_block")
    assert proc.returncode != 0
    assert proc.stderr.strip().splitlines() == ["unknown block `no_such_block`: no " +
                                                str(REPO / "blocks" / "no_such_block" / "block.yaml")]


@pytest.mark.parametrize("text,why", [
    ("", "is empty"),
    ("# only a comment\n", "is empty"),
    ("1 2\n", "2 fields, expected 3"),
    ("1 2 x\n", "not a number"),
    ("1 nan 3\n", "NaN or infinite"),
    ("1 2 inf\n", "NaN or infinite"),
])
def test_result_tables_reject_empty_malformed_and_nan(tmp_path, text, why):
    path = tmp_path / "r.data"
    path.write_text(text)
    with pytest.raises(SlopePairError, match=why):
        read_table(path, ["a", "b", "c"])


def test_missing_result_table_is_an_error(tmp_path):
    with pytest.raises(SlopePairError, match="wrote no result file"):
        read_table(tmp_path / "absent.data", ["a"])


def test_unfilled_placeholder_is_an_error():
    assert substitute("x CACE{vdd} CACE{t|5}", {"vdd": 1.8}) == "x 1.8 5"
    with pytest.raises(SlopePairError, match="CACE\\{corner\\} has no value"):
        substitute("CACE{corner}", {})


def test_malformed_spec_table_is_a_one_line_error(tmp_path):
    bad = tmp_path / "spec.yaml"
    bad.write_text("rows: [\n")
    with pytest.raises(SlopePairError) as info:
        Spec(bad)
    assert "\n" not in str(info.value)


def test_atomic_write_keeps_the_old_file_when_writing_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("old")

    class Boom:
        def __str__(self):
            raise RuntimeError("boom")

    with pytest.raises(TypeError):
        write_atomic(path, Boom())  # not text: nothing is written
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["datasheet.md"]
