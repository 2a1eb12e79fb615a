"""The bench result reader (slope_pair.ngspice.read_table) on stored ngspice output, and cut, garbled and NaN copies
of it; a bench run never reads an earlier run's result file as its own (slope_pair.benches.bench). No simulator runs
here: tests/cases/signoff/ngspice/ holds files ngspice wrote (tests/cases/signoff/README.md)."""
import pytest

from slope_pair import REPO
from slope_pair.benches import bench
from slope_pair.errors import SlopePairError
from slope_pair.ngspice import read_table

NGSPICE = REPO / "tests" / "cases" / "signoff" / "ngspice"
# The comparator's static-current bench: one row a sel value (the columns CACE's datasheet names for it).
STATIC = NGSPICE / "comparator_static_tb_0.data"
STATIC_COLUMNS = ["sel", "i_static", "i_static_gmin_check", "i_static_tran"]
# Its decision bench's summary row.
DECISION = NGSPICE / "comparator_decision_tb_0.data"
DECISION_COLUMNS = ["decision_errors", "decision_time", "energy_per_decision", "decisions", "offset_systematic",
                    "energy_per_decision_p"]


def test_stored_ngspice_tables_read():
    rows = read_table(STATIC, STATIC_COLUMNS, rows=2)
    assert [r["sel"] for r in rows] == [0.0, 1.0]
    assert rows[1]["i_static"] == 9.91265e-12 and rows[0]["i_static_tran"] == 9.35174e-12
    (row,) = read_table(DECISION, DECISION_COLUMNS, rows=1)
    assert row["decision_time"] == 2.1539e-08 and row["decision_errors"] == 0.0


def _one_line_error(path, columns=STATIC_COLUMNS, rows=None) -> str:
    with pytest.raises(SlopePairError) as info:
        read_table(path, columns, rows)
    message = str(info.value)
    assert message and "\n" not in message
    return message


ROW = "1 9.91265E-12 2.34701E-11 9.9064E-12"


@pytest.mark.parametrize("edit, why", [
    (lambda t: "", "is empty"),
    (lambda t: "\n", "is empty"),
    (lambda t: t[:-1], "cut off mid-row"),
    (lambda t: t[:t.index(ROW) + 15], "cut off mid-row"),
    (lambda t: t[:t.index(ROW) + len(ROW) - 1], "cut off mid-row"),  # 9.9064E-1: the right width, a wrong number
    # `echo $&a $&b ...` of a measure that failed: ngspice leaves that value out of the row
    (lambda t: t.replace(ROW, "1 9.91265E-12 9.9064E-12"), "3 fields, expected 4"),
    (lambda t: t.replace(ROW, "1 9.91265E-12 2.34701E-1l 9.9064E-12"), "not a number"),
    (lambda t: t.replace(ROW, "1 9.91265E-12 $&iop2 9.9064E-12"), "not a number"),
    (lambda t: t.replace(ROW, "1 nan 2.34701E-11 9.9064E-12"), "NaN or infinite"),
    (lambda t: t.replace(ROW, "1 -nan 2.34701E-11 9.9064E-12"), "NaN or infinite"),
    (lambda t: t.replace(ROW, "1 9.91265E-12 inf 9.9064E-12"), "NaN or infinite"),
    (lambda t: t.replace(ROW, "1 9.91265E-12 2.34701E-11 9.9064E-12 1"), "5 fields, expected 4"),
], ids=["empty", "blank", "last_newline_lost", "cut_mid_row", "cut_in_last_number", "failed_measure_left_out",
        "garbled_number", "unfilled_measure", "nan", "minus_nan", "inf", "extra_field"])
def test_cut_garbled_or_nan_tables_raise_one_line(tmp_path, edit, why):
    path = tmp_path / STATIC.name
    path.write_text(edit(STATIC.read_text()))
    assert why in _one_line_error(path)


def test_a_table_cut_at_a_row_boundary_fails_on_its_row_count(tmp_path):
    path = tmp_path / STATIC.name
    path.write_text(STATIC.read_text().replace(ROW + "\n", ""))
    assert len(read_table(path, STATIC_COLUMNS)) == 1  # nothing in the file itself says a row is missing
    assert "1 rows, the bench writes 2" in _one_line_error(path, rows=2)
    path.write_text(STATIC.read_text() + ROW + "\n")  # a row written twice
    assert "3 rows, the bench writes 2" in _one_line_error(path, rows=2)


def test_a_table_of_binary_garbage_raises_one_line(tmp_path):
    path = tmp_path / STATIC.name
    path.write_bytes(b"\xff\xfe\x00\x81 1 2 3\n")
    assert "not a number" in _one_line_error(path)


def test_a_missing_table_raises_one_line(tmp_path):
    assert "bench wrote no result file" in _one_line_error(tmp_path / STATIC.name)


# ------------------------------------------------------------------------------------------------ a bench run
def test_stale_results_are_the_benchs_own_files_only(tmp_path):
    for name in ("tb_0.data", "tb_0_codes.data", "tb_1.data", "tb_10.data", "tb_0.log", "other_0.data"):
        (tmp_path / name).write_text("1\n")
    assert [p.name for p in bench.stale_results(tmp_path, "tb", 0)] == ["tb_0.data", "tb_0_codes.data"]
    assert [p.name for p in bench.stale_results(tmp_path, "tb", 1)] == ["tb_1.data"]


def _run_without_tools(monkeypatch, folder, writes: dict):
    """run_bench with xschem's netlisting and ngspice stood in for: the deck is a stub, and `writes` ({file name:
    text}) is what the stood-in ngspice run leaves in the run folder."""
    template = folder / "tb.sch"
    template.write_text("")
    monkeypatch.setattr(bench, "netlist_bench", lambda template, run_dir, dut_symbol: _stub_netlist(run_dir))
    monkeypatch.setattr(bench, "use_kit_library", lambda deck, kit: deck)

    def ngspice_run(deck, run_dir, name, spiceinit, benign):
        for file, text in writes.items():
            (run_dir / file).write_text(text)
        return "log"

    monkeypatch.setattr(bench.ngspice, "run", ngspice_run)
    dut = folder / "dut.spice"
    dut.write_text(".subckt dut a b\n.ends\n")
    return bench.run_bench(template, folder / "run", {}, dut, folder / "dut.sym")


def _stub_netlist(run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)  # as netlist_bench makes it
    path = run_dir / "tb.spice"
    path.write_text("* stub\n")
    return path


def test_a_bench_that_writes_nothing_does_not_read_an_earlier_runs_file(monkeypatch, tmp_path):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    (run_folder / "tb_0.data").write_text(STATIC.read_text())  # an earlier run's result
    (run_folder / "tb_0_codes.data").write_text(STATIC.read_text())
    run = _run_without_tools(monkeypatch, tmp_path, writes={})
    assert not run.result_file().exists() and not run.result_file("_codes").exists()
    with pytest.raises(SlopePairError, match="bench wrote no result file"):
        run.table(STATIC_COLUMNS)


def test_a_bench_reads_what_its_run_wrote(monkeypatch, tmp_path):
    run = _run_without_tools(monkeypatch, tmp_path, writes={"tb_0.data": STATIC.read_text()})
    assert [r["sel"] for r in run.table(STATIC_COLUMNS, rows=2)] == [0.0, 1.0]
    with pytest.raises(SlopePairError, match="2 rows, the bench writes 3"):
        run.table(STATIC_COLUMNS, rows=3)
