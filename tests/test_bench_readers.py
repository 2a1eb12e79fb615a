"""Every bench-output reader of slope_pair/benches/ fed synthetic bench files (no simulator): a clean output reads, and
a line missing, duplicated, garbled or cut, an index that is not the bench's, an empty or a missing file each fails
with one line (SlopePairError), never a raw Python error and never a figure from the lines that are left (a DAC
codes output missing one droop line once read as a droop of 0.0067 LSB instead of 0.0084)."""
import math

import numpy as np
import pytest

from slope_pair.benches import comparator as C
from slope_pair.benches import comparator_trim as T
from slope_pair.benches import comparator_window as W
from slope_pair.benches import dac as D
from slope_pair.benches import sar as S
from slope_pair.benches.bench import BenchRun
from slope_pair.errors import SlopePairError
from slope_pair.spec import Spec

SPEC = Spec()
TT = SPEC.corners["tt"]


def _line(values) -> str:
    return " ".join(f"{float(v):.9g}" for v in values)


def _table(rows) -> str:
    return "".join(_line(r) + "\n" for r in rows)


def _waves(blocks) -> str:
    """wrdata's text: per transient a header of names, then one line a time point."""
    out = []
    for names, rows in blocks:
        out.append(" ".join(names))
        out += [_line(r) for r in rows]
    return "\n".join(out) + "\n"


def _run(tmp_path, files, name="tb"):
    for suffix, text in files.items():
        (tmp_path / f"{name}_0{suffix}.data").write_text(text)
    return BenchRun(tmp_path, name, 0, tmp_path / "deck.spice", "")


# ------------------------------------------------------------------------------------------------ clean outputs
def dac_codes_files():
    step = D.STEP
    t_end = 256 * step["t_step"]
    t2 = step["t_sample"] + 2 * step["t_gap"] + step["t_settle"] + step["t_droop"]
    codes = [[0, c, 1.8, 1.8, 1.79, 1.79, 1.79, 1.79 - 0.0059 * c, 1.8 - 0.0059 * c, 1.79 - 0.0059 * c, 2e-9, 1e-9]
             for c in range(256)]
    droop = [[0, i, cv, cd, 1.5, 1.52, 1.5, 1.52 + 1e-5 * (i + 1)] for i, (cv, cd) in enumerate(D.DROOP_CASES)]
    ac = [[0, s, (2 ** (s - 2) / 256 if s >= 2 else 0.0), (-1.0 if s == 1 else 0.0)] for s in range(10)]
    wave = [(["time", "v(vdac)", "v(vhold)"], [[0, 1.8, 1.8], [1e-6, 1.7, 1.7], [t_end, 1.6, 1.6]])]
    droopwave = [(["time", "v(vdac)", "v(vhold)"], [[0, 1.5, 1.52], [t2 + 10e-9, 1.5, 1.52]])] * len(D.DROOP_CASES)
    return {"": _line([0.1, 0.2, 1e-3, 0.05, 15e-9, 0.004, 1]) + "\n", "_codes": _table(codes), "_droop": _table(droop),
            "_retrack": _line([0, 1.95]) + "\n", "_cal": _line([0, 1.7, 1.7, 1.7, 1.7, 1.71, 1.7]) + "\n",
            "_ac": _table(ac), "_wave": _waves(wave), "_droopwave": _waves(droopwave)}


def dac_codes(run):
    return D.read_codes(run, TT, 0, 1, write_waves=True)


def dac_energy_files():
    codes = [-1] + D.energy_codes()
    return {"": _line([2.2e-12, 3.6e-14, len(codes) - 1, 1.8, 1.02]) + "\n",
            "_codes": _table([[c, -1.2e-12, 2.16e-12, 1.8, 1.02] for c in codes]),
            "_wave": _waves([(["time", "i(vdd)"], [[0, 0.0], [1e-6, -1e-6], [2e-6, 0.0]])] * len(codes))}


def dac_energy(run):
    return D.read_energy(run, TT)


def dac_kick_files():
    rows = [[c, 0.01, 0.0100072, 0.011, 0.009, 0.01, 1.8 - 0.005 * c, 1.8 - 0.005 * c] for c in D.KICK_CODES]
    return {"_kick": _table(rows), "": _line([len(D.KICK_CODES), 7.2e-6, 7.2e-6]) + "\n"}


def dac_kick(run):
    return D.read_kick(run, TT)


def offset_files(n=3):
    rows = []
    for k in range(n):
        row = {c: 0.0 for c in C.OFFSET_COLUMNS}
        row.update({"k": k, **{f"vb{m}": 1e-3 * (k - 1) for m in range(4)}, **{f"okb{m}": 1 for m in range(4)}})
        rows.append([row[c] for c in C.OFFSET_COLUMNS])
    summary = {c: 1e-3 for c in C.OFFSET_SUMMARY}
    summary.update({"n_invalid": 0, "n_samples": n, "n_invalid_cal": 0})
    return {"_samples": _table(rows), "": _line([summary[c] for c in C.OFFSET_SUMMARY]) + "\n"}


def offset(run):
    return C.read_offset(run, 3)


def static_files():
    return {"": _table([[0, 1.2e-12, 1.21e-12, 1.2e-12], [1, 2.3e-12, 2.31e-12, 2.3e-12]])}


def decision_files(n=3):
    cycles = [[j, 0.2 + 0.3 * j, 1.8 * (j > 0), c, 1 - 2 * (c % 2 == 0), 1.8, 0, 1, 1e-6 * c, 1e-6 * c + 1e-7, 1e-7]
              for j in range(n) for c in range(1, C.DECISION_CYCLES + 1)]
    points = [[j, 0.2 + 0.3 * j, 1.8 * (j > 0), 1e-6, 1, 0, 0, 0, 1, 1e-13, 1e-13, 1e-13, 1e-13] for j in range(n)]
    wave = [(["time", "v(clk)", "v(done)", "i(vdd)"], [[0, 0, 0, 0], [1e-6, 1.8, 1.8, -1e-6]])] * n
    return {"": _line([0, 1e-7, 1e-13, n * C.DECISION_CYCLES, 0.01, 1e-13]) + "\n", "_cycles": _table(cycles),
            "_points": _table(points), "_wave": _waves(wave)}


def decision(run):
    return C.read_decision(run, 3)


def trim_files():
    rows = [[sel, code, 0, 1e-3, 9, 1e-4 * (32 - code), 1, 0] for sel in (1, 0) for code in T.TRIM_CODES]
    return {"_codes": _table(rows), "": _line([0.05, 1e-2, 1e-2, 1e-2, 1e-2, 0, 0, 0]) + "\n"}


def trim(run):
    return T.read_trim(run, TT)


FRACTIONS = [0.05, 0.5, 0.95]


def cin_files():
    ac = [[f, sel, st] + [1e-13] * 4 + [0.0] * 7 for f in FRACTIONS for sel in (1, 0) for st in range(4)]
    tran = [[f, sel, c, ph] + [1e-13] * 6 + [0, 0, 1e-9] for f in FRACTIONS for sel in (1, 0) for c in (1, 2)
            for ph in (0, 1)]
    cm = [[f, sel, 2e-13, 2e-13, 0, 0, 1e-6, -1e-6] for f in FRACTIONS for sel in (1, 0)]
    return {"_ac": _table(ac), "_tran": _table(tran), "_cm": _table(cm), "": _line([2e-13, 2e-13]) + "\n"}


def cin(run):
    return T.read_cin(run, TT, FRACTIONS)


def window_files():
    points = [[0, j, 0, 1 - j * 0.025, 1.0 * (j < 30), 1.0 * (j < 28)] for j in range(W.WINDOW["scan_points"])]
    points += [[1, 29, k, 0.26 - 0.005 * k, 1.0 * (k % 2), 1.0 * (k % 2)] for k in range(W.WINDOW["bisect_steps"])]
    cycles = [[p[0], p[1], p[2], p[3], c, 1 - 2 * (c % 2 == 0), 1.8, 0, 1, 1e-7] for p in points
              for c in range(1, W.JUDGED_CYCLES + 1)]
    summary = [1, 0.275, 0.25, 0, 1, 0.325, 0.3, 0, 0, 0.3]
    return {"": _line(summary) + "\n", "_points": _table(points), "_cycles": _table(cycles)}


def window(run):
    return W.read_window(run)


def sar_files():
    conv = [[0, 5.12, 0, 5, 2, 1.8e-05, 2.23e-05], [1, 21.504, 0, 21, 2, 2.5e-05, 2.93e-05]]
    dec = [[0, 1, 1.85e-05, 1.865e-05, 1.8, -0.768, 128, 0, 1.8, 1.8],
           [0, 2, 1.9e-05, 1.915e-05, 0, -0.3, 64, 0, 1.8, 1.8],
           [1, 1, 2.55e-05, 2.565e-05, 1.8, -0.7, 128, 0, 1.8, 1.8],
           [1, 2, 2.6e-05, 2.615e-05, 0, -0.2, 64, 0, 1.8, 1.8]]
    return {"_conv": _table(conv), "_dec": _table(dec), "_cal": "31 31 0\n", "": "0 0 2 4\n"}


def sar(run):
    return S.read_run(run.run_dir, run.name, run.N, TT, S.bench_values(TT, [5.12, 21.504], spec=SPEC), SPEC)


READERS = {"dac_codes": (dac_codes_files, dac_codes), "dac_energy": (dac_energy_files, dac_energy),
           "dac_kick": (dac_kick_files, dac_kick), "comparator_offset": (offset_files, offset),
           "comparator_static": (static_files, lambda run: C.read_static(run)),
           "comparator_decision": (decision_files, decision), "trim": (trim_files, trim), "cin": (cin_files, cin),
           "window": (window_files, window), "sar": (sar_files, sar)}


@pytest.mark.parametrize("reader", list(READERS))
def test_a_clean_output_reads(reader, tmp_path):
    files, read = READERS[reader]
    assert read(_run(tmp_path, files())) is not None


def test_the_clean_outputs_read_as_written(tmp_path):
    (tmp_path / "codes").mkdir()
    codes = dac_codes(_run(tmp_path / "codes", dac_codes_files()))
    assert len(codes.draws) == 1 and [int(r["case"]) for r in codes.draws[0].droop] == [0, 1, 2, 3, 4]
    assert len(codes.waves) == 1 and len(codes.droop_waves) == len(D.DROOP_CASES)
    (tmp_path / "dec").mkdir()
    summary, cycles, points, waves = decision(_run(tmp_path / "dec", decision_files()))
    assert len(cycles) == 12 and len(points) == 3 and len(waves) == 3 and summary["decisions"] == 12
    (tmp_path / "win").mkdir()
    summary, points, cycles = window(_run(tmp_path / "win", window_files()))
    assert len(points) == W.WINDOW["scan_points"] + W.WINDOW["bisect_steps"]


# ------------------------------------------------------------------------------------------------ damaged outputs
def _data_lines(text):
    return [i for i, l in enumerate(text.splitlines()) if l.split() and not l.split()[0].startswith(("#", "*"))
            and l.split()[0] != "time"]


def missing(text):
    lines = text.splitlines()
    data = _data_lines(text)
    del lines[data[len(data) // 2]]
    return "\n".join(lines) + "\n"


def duplicated(text):
    lines = text.splitlines()
    data = _data_lines(text)
    lines.insert(data[len(data) // 2], lines[data[len(data) // 2]])
    return "\n".join(lines) + "\n"


def garbled(text):
    lines = text.splitlines()
    i = _data_lines(text)[len(_data_lines(text)) // 2]
    fields = lines[i].split()
    fields[len(fields) // 2] = "1.2.3"
    lines[i] = " ".join(fields)
    return "\n".join(lines) + "\n"


def cut(text):
    """The file cut in the middle of its last line (a run killed while it wrote)."""
    lines = text.rstrip("\n").splitlines()
    last = lines[-1].split()
    lines[-1] = " ".join(last[:max(1, len(last) // 2)])
    return "\n".join(lines)


def empty(text):
    return ""


DAMAGE = {"missing": missing, "duplicated": duplicated, "garbled": garbled, "cut": cut, "empty": empty}
WAVE_SUFFIXES = ("_wave", "_droopwave")


def _cases():
    out = []
    for reader, (files, _) in READERS.items():
        for suffix in files():
            for kind in DAMAGE:
                if suffix in WAVE_SUFFIXES and kind in ("missing", "duplicated"):
                    continue  # a waveform point more or less moves no figure; a cut or garbled one must fail
                out.append((reader, suffix, kind))
            out.append((reader, suffix, "absent"))
    return out


def _fails_in_one_line(read, run):
    with pytest.raises(SlopePairError) as info:
        read(run)
    text = str(info.value)
    assert text and "\n" not in text, text
    return text


@pytest.mark.parametrize("reader, suffix, kind", _cases())
def test_a_damaged_output_fails_in_one_line(reader, suffix, kind, tmp_path):
    files, read = READERS[reader]
    written = files()
    if kind == "absent":
        del written[suffix]
    else:
        written[suffix] = DAMAGE[kind](written[suffix])
    _fails_in_one_line(read, _run(tmp_path, written))


def _replace_field(text, line, column, value):
    lines = text.splitlines()
    fields = lines[line].split()
    fields[column] = value
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


# Whole lines in the right count and format that are not what the bench was asked: each names a line and a field.
WRONG = [
    ("dac_codes", "_droop", 2, 1, "3", "droop cases"),  # case 2 written as 3: case 3 twice, case 2 never
    ("dac_codes", "_droop", 4, 3, "128", "droop cases"),  # case 4's DAC code not the template's
    ("dac_codes", "_droop", 1, 0, "1", "droop"),  # a line of another draw
    ("dac_codes", "_droop", 1, 1, "1.5", "whole number"),
    ("dac_codes", "_codes", 6, 1, "5", "codes out of order"),
    ("dac_codes", "_retrack", 0, 0, "1", "re-track"),
    ("dac_codes", "_cal", 0, 0, "0.5", "whole number"),
    ("dac_codes", "_ac", 3, 1, "2", "AC states"),
    ("dac_codes", "", 0, 6, "2", "summaries"),
    ("dac_energy", "_codes", 3, 0, "24", "codes"),
    ("dac_energy", "", 0, 2, "15", "codes"),
    ("dac_kick", "_kick", 2, 0, "30", "codes"),
    ("comparator_offset", "_samples", 1, 0, "2", "draws"),
    ("comparator_offset", "", 0, C.OFFSET_SUMMARY.index("n_samples"), "4", "draws"),
    ("comparator_static", "", 1, 0, "0", "sel"),
    ("comparator_decision", "_cycles", 5, 3, "1", "cycles"),
    ("comparator_decision", "_cycles", 5, 0, "2", "cycles"),
    ("comparator_decision", "_points", 1, 0, "2", "points"),
    ("comparator_decision", "", 0, 3, "11", "decisions"),
    ("trim", "_codes", 4, 0, "2", "codes"),
    ("trim", "_codes", 4, 1, "35", "codes"),
    ("cin", "_ac", 3, 0, "0.3", "vcm"),
    ("cin", "_tran", 5, 2, "2", "transient"),
    ("cin", "_cm", 2, 1, "0", "common-mode"),
    ("window", "_cycles", 9, 4, "1", "cycles"),
    ("window", "_cycles", 9, 3, "0.5", "cycles"),
    ("window", "_points", 3, 1, "4", "scan points"),
    ("sar", "_dec", 3, 0, "5", "decision rows"),
    ("sar", "_dec", 1, 1, "1.5", "whole number"),
    ("sar", "_conv", 1, 4, "3", "decision rows"),
]


@pytest.mark.parametrize("reader, suffix, line, column, value, match", WRONG)
def test_a_line_that_is_not_the_benchs_fails_in_one_line(reader, suffix, line, column, value, match, tmp_path):
    files, read = READERS[reader]
    written = files()
    written[suffix] = _replace_field(written[suffix], line, column, value)
    assert match in _fails_in_one_line(read, _run(tmp_path, written))


def test_a_decision_line_of_no_conversion_fails(tmp_path):
    written = sar_files()
    written["_dec"] += "2 1 3.2e-05 3.215e-05 1.8 -0.7 128 0 1.8 1.8\n"  # conversion 2 of two
    assert "decision rows" in _fails_in_one_line(sar, _run(tmp_path, written))


def test_a_trim_line_of_no_half_fails(tmp_path):
    written = trim_files()
    written["_codes"] += "2 32 0 0.001 9 0 1 0\n"
    assert "lines of sel" in _fails_in_one_line(trim, _run(tmp_path, written))


def test_a_missing_droop_line_is_never_a_smaller_droop(tmp_path):
    # the worst case (the last, 5e-5 V) dropped: the reader refuses, rather than report the worst of the other four
    written = dac_codes_files()
    written["_droop"] = "".join(written["_droop"].splitlines(True)[:-1])
    assert "droop rows" in _fails_in_one_line(dac_codes, _run(tmp_path, written))


@pytest.mark.parametrize("kind, last", [("every-code", "_wave"), ("droop", "_droopwave")])
def test_a_waveform_cut_at_a_line_ends_before_its_last_read(kind, last, tmp_path):
    written = dac_codes_files()
    lines = written[last].splitlines()
    header = [i for i, l in enumerate(lines) if l.startswith("time")]
    del lines[(header[1] if len(header) > 1 else len(lines)) - 1]  # the first transient's last point
    written[last] = "\n".join(lines) + "\n"
    if kind == "droop":  # a transient still of two points: a third one to lose
        written[last] = written[last].replace("time v(vdac) v(vhold)\n", "time v(vdac) v(vhold)\n0 1.5 1.52\n", 1)
        written[last] = written[last].replace("0 1.5 1.52\n0 1.5 1.52\n", "0 1.5 1.52\n1e-07 1.5 1.52\n", 1)
    assert "before its last read" in _fails_in_one_line(dac_codes, _run(tmp_path, written))


def test_read_waves_refuses_numbers_before_a_header_and_a_time_running_back(tmp_path):
    path = tmp_path / "w.data"
    path.write_text("0 1.8\n1e-9 1.7\n")
    with pytest.raises(SlopePairError, match="before the vector names"):
        C.read_waves(path)
    path.write_text("time v(x)\n0 1.8\n2e-9 1.7\n1e-9 1.6\n")
    with pytest.raises(SlopePairError, match="before the line above"):
        C.read_waves(path)
    path.write_text("time v(x)\n0 1.8\n1e-9 nan\n")
    with pytest.raises(SlopePairError, match="NaN"):
        C.read_waves(path)
    path.write_text("time v(x)\n0 1.8\ntime v(x)\n0 1.8\n1e-9 1.7\n")
    with pytest.raises(SlopePairError, match="fewer than two points"):
        C.read_waves(path)
    path.write_text("time v(x)\n0 1.8\n1e-9 1.7\ntime v(x)\n0 1.8\n1e-9 1.6\n")
    assert [float(w["v(x)"][-1]) for w in C.read_waves(path)] == [1.7, 1.6]


def test_integer_column_and_one_summary():
    assert C.integer_column([{"k": 0.0}, {"k": 3.0}], "k", "x") == [0, 3]
    with pytest.raises(SlopePairError, match="whole number"):
        C.integer_column([{"k": 2.5}], "k", "x")
    assert C.one_summary([{"a": 1.0}], "x") == {"a": 1.0}
    for rows in ([], [{"a": 1.0}, {"a": 1.0}]):
        with pytest.raises(SlopePairError, match="summary lines"):
            C.one_summary(rows, "x")
    assert not math.isnan(C.integer_column([{"k": -1.0}], "k", "x")[0])
    assert np.array_equal(C.integer_column([], "k", "x"), [])


def _sar_wave():
    names = list(S.WAVE_VECTORS)
    rows = [[t] + [0.9] * (len(names) - 1) for t in (0.0, 1e-9, 2e-9)]
    return _waves([(names, rows)])


@pytest.mark.parametrize("kind", ["garbled", "cut", "empty"])
def test_the_converters_waveform_reader_fails_in_one_line(kind, tmp_path):
    path = tmp_path / "tb_0_wave.data"
    path.write_text(_sar_wave())
    assert len(S.read_wave(path)["time"]) == 3
    path.write_text(DAMAGE[kind](_sar_wave()))
    with pytest.raises(SlopePairError) as info:
        S.read_wave(path)
    assert "\n" not in str(info.value)

