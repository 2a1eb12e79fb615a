"""The converter assembled (blocks/sar): its top cell, the logic's symbol and views, the conversion bench's readers and
checks fed planted numbers (no simulator), and (slow) the 24-input table at the CI corners on both views with every
second method, and CACE running the bench."""
import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slope_pair.benches import sar as S
from slope_pair.errors import SlopePairError
from slope_pair.model import sar as M
from slope_pair.spec import Spec, load_results

SPEC = Spec()
TT = SPEC.corners["tt"]
VTH = TT.vdd / 2
LSB = TT.vdd / 256


# ------------------------------------------------------------------------------------------------ the cell and its views
def _sym_pins(path: Path) -> list:
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)", path.read_text(), re.M)


def _rtl_ports() -> list:
    """The RTL's ports in declaration order, written out bit by bit (MSB first) as the symbol names them."""
    text = S.RTL.read_text()
    header = text[text.index("module sar_logic"):text.index(");", text.index(") ("))]
    header = header[header.index(") (") + 3:]
    out = []
    for decl in re.finditer(r"(input|output)\s+(?:wire|reg)?\s*(\[(\d+):(\d+)\])?\s*([\w\s,]+?)(?=,\s*(?://[^\n]*)?\s*"
                            r"(?:input|output)|\s*(?://[^\n]*)?\s*$)", header, re.S):
        names = [n.strip() for n in re.sub(r"//[^\n]*", "", decl.group(5)).split(",") if n.strip()]
        for name in names:
            if decl.group(2):
                hi, lo = int(decl.group(3)), int(decl.group(4))
                out += [f"{name}{i}" for i in range(hi, lo - 1, -1)]
            else:
                out.append(name)
    return out


def test_logic_symbol_pins_are_the_rtl_ports_in_order():
    """The logic's symbol: VDD, VSS (the routed macro's rails), then every RTL port in declaration order, buses bit by
    bit MSB first: one pin list for the simulation view (the bench's cosim subckt) and the LVS view alike."""
    pins = _sym_pins(S.BLOCKS / "sar_logic" / "xschem" / "sar_logic.sym")
    ports = _rtl_ports()
    assert ports[:3] == ["clk", "rst_n", "start"] and "dac_d7" in ports and ports[-1] == "clk_req", ports
    assert pins == ["VDD", "VSS"] + ports
    tb = S.CONVERT_TB.read_text()
    subckt = re.search(r"\.subckt sar_logic ([^\n]*(?:\n\+ [^\n]*)*)", tb.replace("\\\\\\\\", ""))
    names = " ".join(l.lstrip("+ ") for l in subckt.group(1).splitlines()).split()
    assert names == ["VDD", "VSS"] + ports  # the bench's cosim view has the symbol's pins, in order


def test_top_cell_wires_the_three_blocks_as_the_ports_say(tmp_path):
    """xschem's netlist of the top cell: the converter's ports, and each block instance on the nets its ports name
    (vdac to the pair's inp, vhold to its inn, the logic's bus bits to the DAC's and the trims' pins)."""
    from slope_pair.xschem import netlist

    text = netlist(S.SCHEMATIC, tmp_path, lvs=False).read_text()
    block = dict(S._subckt_blocks(text))[S.CELL]
    joined = re.sub(r"\n\+ ", " ", block)
    lines = {l.split()[0]: l.split() for l in joined.splitlines() if l[:1] in "X"}
    head = joined.splitlines()[0].split()
    assert head[2:] == ["VDD", "VSS", "vin", "clk", "rst_n", "start", "kind", "skip_en", "cal_req"] + \
        [f"code{i}" for i in range(7, -1, -1)] + ["valid", "busy", "cal_busy", "clk_req"]
    cmp_line, dac_line, logic = lines["XCMP"], lines["XDAC"], lines["XLOGIC"]
    assert cmp_line[1:-1] == ["VDD", "VSS", "vdac", "vhold", "cmp_clk", "sel", "outp", "outn", "done"] + \
        [f"trim_n{i}" for i in range(6)] + [f"trim_p{i}" for i in range(6)] and cmp_line[-1] == "comparator_pair"
    assert dac_line[1:-1] == ["VDD", "VSS", "vin"] + [f"dac_d{i}" for i in range(8)] + \
        ["dac_rst", "dac_trk", "dac_hold", "dac_cal", "vdac", "vhold"] and dac_line[-1] == "dac_sh"
    pins = _sym_pins(S.BLOCKS / "sar_logic" / "xschem" / "sar_logic.sym")
    nets = dict(zip(pins, logic[1:-1]))
    assert logic[-1] == "sar_logic" and len(logic) == len(pins) + 2
    assert {nets["cmp_outp"], nets["cmp_outn"], nets["cmp_done"]} == {"outp", "outn", "done"}
    assert all(nets[p] == p for p in pins if not p.startswith("cmp_out") and p != "cmp_done")
    assert not [n for n, c in _net_use(joined).items() if c < 2 and n not in head], "a net with one connection"


def _net_use(subckt: str) -> dict:
    counts = {}
    for line in subckt.splitlines():
        words = line.split()
        if words[:1] and words[0][0] == "X":
            for w in words[1:-1]:
                counts[w] = counts.get(w, 0) + 1
    return counts


@pytest.mark.slow
def test_the_logic_symbols_lvs_view_is_the_routed_netlist(sar_logic_flow, tmp_path):
    """The LVS view of the symbol: the routed netlist's reference (macro_signoff.write_reference) holds one pin for
    each of the symbol's, named the same once a bus bit name[i] is written name<i>."""
    from slope_pair.digital.macro_signoff import write_reference

    ref, ports = write_reference(sar_logic_flow.netlist, tmp_path / "sar_logic_ref.spice")
    pins = _sym_pins(S.BLOCKS / "sar_logic" / "xschem" / "sar_logic.sym")
    plain = [re.sub(r"\[(\d+)\]$", r"\1", p) for p in ports]
    assert sorted(plain) == sorted(pins), set(plain) ^ set(pins)
    assert ".subckt sar_logic" in ref.read_text()


# ------------------------------------------------------------------------------------------------ the DUT netlist
def test_dut_netlist_keeps_a_shared_cell_once_and_refuses_two_different(tmp_path):
    a = tmp_path / "a.spice"
    b = tmp_path / "b.spice"
    inv = ".subckt sp_inv A Y VDD VSS\nXMP Y A VDD VDD p\n.ends\n"
    a.write_text(".subckt comparator_pair x\nX1 x sp_inv\n.ends\n" + inv)
    b.write_text(".subckt dac_sh y\nX2 y sp_inv\n.ends\n* the same cell\n" + inv)
    text = S.dut_netlist(a, b, tmp_path / "dut").read_text()
    assert text.count(".subckt sp_inv") == 1 and ".subckt sar_adc" in text and ".subckt dac_sh" in text
    b.write_text(".subckt dac_sh y\nX2 y sp_inv\n.ends\n" + inv.replace("VDD VDD p", "VDD VDD q"))
    with pytest.raises(SlopePairError, match="defined differently"):
        S.dut_netlist(a, b, tmp_path / "dut2")
    with pytest.raises(SlopePairError, match="no netlist"):
        S.dut_netlist(a, tmp_path / "missing.spice", tmp_path / "dut3")
    b.write_text(".subckt something y\n.ends\n")
    with pytest.raises(SlopePairError, match="dac_sh"):
        S.dut_netlist(a, b, tmp_path / "dut4")


def test_subckt_blocks_refuse_a_cut_netlist():
    with pytest.raises(SlopePairError, match="no .ends"):
        S._subckt_blocks(".subckt a x\nR1 x 0 1\n")
    with pytest.raises(SlopePairError, match="nested"):
        S._subckt_blocks(".subckt a x\n.subckt b y\n.ends\n.ends\n")


# ------------------------------------------------------------------------------------------------ the bench's values
def test_bench_values_come_from_the_spec_and_refuse_bad_inputs():
    v = S.bench_values(TT, [5.12, 128.1], [1, 0], 1, SPEC)
    assert float(v["vdd"]) == TT.vdd and v["corner"] == TT.process and float(v["temperature"]) == TT.temp
    assert float(v["f_clk"]) == pytest.approx(1 / SPEC.raw["digital_flow"]["clock"]["period"], rel=1e-12)
    assert float(v["t_look"]) == SPEC.rows["sar.wrong_decision_margin"].conditions["t_look"]
    assert v["inputs"].split() == ["5.12", "128.1"] and v["kinds"] == "1 0" and v["skip"] == 1
    assert v["logic_vvp"] == S.RUN_IMAGE == v["logic_vvp"].lower()  # ngspice lowercases the .model line
    for bad in ([], [float("nan")], [256.0], [-0.1]):
        with pytest.raises(SlopePairError, match="levels in 0"):
            S.bench_values(TT, bad, spec=SPEC)
    with pytest.raises(SlopePairError, match="kinds"):
        S.bench_values(TT, [1.0, 2.0], [1], spec=SPEC)
    with pytest.raises(SlopePairError, match="kinds"):
        S.bench_values(TT, [1.0], [2], spec=SPEC)
    with pytest.raises(SlopePairError, match="skip"):
        S.bench_values(TT, [1.0], skip=2, spec=SPEC)


def test_the_table_is_the_issues_24_inputs():
    t = S.TABLE_INPUTS
    assert len(t) == 24 and t[:3] == (5.12, 21.504, 37.888) and t[15] == 250.88
    assert t[16:] == (127.25, 127.5, 127.75, 127.9, 128.1, 128.25, 128.5, 128.75)
    assert all(abs(v - round(v)) > 0.039 for v in t)  # none on an edge (87.04 and 168.96 are nearest)


def test_cace_datasheet_is_the_one_the_spec_gives():
    assert S.CACE_DATASHEET.read_text() == S.cace_text(SPEC), "run: python -m slope_pair.benches.sar --write-cace"
    assert S.CACE_SPICEINIT.read_text() == S.SPICEINIT and "xtrtol" in S.SPICEINIT
    proc = subprocess.run([sys.executable, "-m", "slope_pair.benches.sar", "--check-cace"], cwd=S.BLOCK_DIR.parent.parent,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


def test_cace_limits_corners_and_placeholders():
    import yaml

    sheet = yaml.safe_load(S.CACE_DATASHEET.read_text())
    row = SPEC.rows["sar.wrong_decision_margin"]
    template = S.CONVERT_TB.read_text()
    used = set(re.findall(r"CACE\\\{([A-Za-z_][A-Za-z0-9_]*)\\\}", template))
    reserved = {"PDK_ROOT", "PDK", "DUT_path", "simpath", "filename", "N"}
    names = set()
    for name, param in sheet["parameters"].items():
        corner = SPEC.corners[name.split("_", 1)[1]]
        cond = {k: str(v["typical"]) for k, v in param["conditions"].items()}
        assert cond["corner"] == corner.process and float(cond["vdd"]) == corner.vdd
        assert float(cond["temperature"]) == corner.temp
        assert cond["logic_vvp"] == S.CACE_IMAGE == S.CACE_IMAGE.lower()
        assert param["spec"]["margin"]["maximum"] == {"value": row.max, "fail": False}  # stretch: shown, not gating
        assert used - reserved == set(param["conditions"]), name
        names.add(corner.name)
    assert names == set(SPEC.corner_sets["ci"])


# ------------------------------------------------------------------------------------------------ decisions and margins
def _dec(dv, outp=1.8, outn=0.0, done=1.8, j=0, k=1, tk=20e-6, tf=20.15e-6, sel=1.8, word=128):
    return S.Decision(j, k, tk, tf, sel, dv, word, outp, outn, done)


def test_said_p_is_the_logics_rule():
    assert _dec(1e-3).said_p(VTH)
    assert not _dec(1e-3, outp=0.0, outn=1.8).said_p(VTH)
    assert not _dec(1e-3, outp=1.8, outn=1.8).said_p(VTH)  # both high: not outp
    assert not _dec(1e-3, done=0.0).said_p(VTH)  # no done: the timeout loads 0
    assert not _dec(1e-3, outp=0.0, outn=0.0, done=0.0).said_p(VTH)


def test_wrong_margin_is_the_largest_wrong_decision_in_both_orders():
    right = [_dec(5e-3), _dec(-5e-3, outp=0.0, outn=1.8)]
    small, large = _dec(1e-3, outp=0.0, outn=1.8), _dec(-3e-3)  # both wrong: 1 mV and 3 mV
    for order in ([small, large], [large, small]):
        assert S.wrong_margin(right + order, VTH, LSB) == pytest.approx(3e-3 / LSB)
    assert S.wrong_margin(right, VTH, LSB) == 0.0
    assert S.wrong_margin([_dec(0.0, outp=0.0, outn=1.8), _dec(0.0)], VTH, LSB) == 0.0  # dv = 0 is neither way
    assert S.wrong_margin([_dec(2e-3, done=0.0)], VTH, LSB) == pytest.approx(2e-3 / LSB)  # a timeout loads 0
    assert S.wrong_margin([_dec(-2e-3, done=0.0)], VTH, LSB) == 0.0
    assert math.isnan(S.wrong_margin([], VTH, LSB))
    assert math.isnan(S.wrong_margin([_dec(float("nan"))], VTH, LSB))
    # the row's limit: a margin just past it misses, one at it passes
    limit = SPEC.rows["sar.wrong_decision_margin"].max
    assert SPEC.check("sar.wrong_decision_margin", S.wrong_margin([_dec(-limit * LSB)], VTH, LSB)).passed
    assert not SPEC.check("sar.wrong_decision_margin", S.wrong_margin([_dec(-limit * LSB * 1.001)], VTH, LSB)).passed


def test_trial_bit_and_skipped_bits():
    assert _dec(0, word=128).trial_bit() == 7 and _dec(0, word=0b10110100).trial_bit() == 2
    assert _dec(0, word=0).trial_bit() == -1
    run = _run([_dec(0, k=1, word=128), _dec(0, k=2, word=0b11000000), _dec(0, k=3, word=0b10010000)], steps=3)
    assert run.skipped_bits(0) == [5, 3, 2, 1, 0]


def test_printed_equal_holds_six_digits_and_no_more():
    assert S.printed_equal(1.85763e-05, 1.857625123e-05)
    assert not S.printed_equal(1.85763e-05 * (1 + 2.5e-5), 1.857625e-05)
    assert S.printed_equal(0.0, 9.9e-6, S.DV_FLOOR) and not S.printed_equal(0.0, 10.1e-6, S.DV_FLOOR)
    assert not S.printed_equal(float("nan"), 1.0) and not S.printed_equal(1.0, float("inf"))


def _pair(**change):
    a = _dec(-2.0e-3, outp=0.0, outn=1.8)
    b = S.Decision(**{**a.__dict__, **change})
    return a, b


@pytest.mark.parametrize("change, ok", [
    ({}, True),
    ({"dv": -2.0e-3 - 9.9e-6}, True),  # within the printed digits and the floor
    ({"dv": -2.0e-3 * (1 + 2e-5) - 10.1e-6}, False),  # just past them
    ({"dv": -4.0e-3}, False),  # a factor of 2
    ({"dv": 2.0e-3}, False),  # the sign
    ({"tk": 20e-6 + 25e-9}, False),  # the clock's fall taken for its rise (half a period later)
    ({"tf": 20.15e-6 * (1 + 3e-5)}, False),
    ({"sel": 0.0}, False),
    ({"word": 64}, False),
    ({"outp": 1.8, "outn": 0.0}, False),
    ({"done": 0.0}, False),
    ({"k": 2}, False),
])
def test_decision_checks_inside_and_past(change, ok):
    a, b = _pair(**change)
    checks = {c.name.split(": ", 1)[1]: c for c in S.decision_checks("tt", [a], [b], VTH, LSB)}
    assert checks["decisions vs waveform"].ok is ok
    assert checks["decision count"].ok


def test_decision_checks_fail_on_one_bad_decision_among_good_ones():
    good = [_dec(1e-3 * (k + 1), k=k + 1, tk=20e-6 + k * 0.5e-6, tf=20.15e-6 + k * 0.5e-6) for k in range(8)]
    for bad_at in (0, 7):
        read = list(good)
        read[bad_at] = S.Decision(**{**good[bad_at].__dict__, "dv": -good[bad_at].dv})
        checks = {c.name.split(": ", 1)[1]: c for c in S.decision_checks("tt", good, read, VTH, LSB)}
        assert not checks["decisions vs waveform"].ok and f"clock {bad_at + 1}" in checks["decisions vs waveform"].detail
    assert all(c.ok for c in S.decision_checks("tt", good, list(good), VTH, LSB))


def test_worst_decision_is_the_largest_wrong_one_in_both_orders():
    small, large = _dec(1e-3, outp=0.0, outn=1.8, k=1), _dec(-3e-3, k=2)
    right = _dec(5e-3, k=3)
    for order in ([small, large, right], [right, large, small]):
        run = _run(order, steps=3)
        assert S.worst_decision(run) is large
    assert S.worst_decision(_run([right], steps=1)) is None


def test_codes_vs_decisions_holds_each_code_to_its_decisions():
    # code 0b10100000 = 160: trials 7 (said p), 6 (n), 5 (p), then 4..0 all n
    words = [128, 192, 160, 176, 168, 164, 162, 161]
    said = [1, 0, 1, 0, 0, 0, 0, 0]
    decs = [_dec(1e-3 if p else -1e-3, outp=1.8 * p, outn=1.8 * (1 - p), k=k + 1, word=w)
            for k, (w, p) in enumerate(zip(words, said))]
    assert S.code_decisions_check("tt", _run(decs, steps=8, codes=(160,))).ok
    assert not S.code_decisions_check("tt", _run(decs, steps=8, codes=(161,))).ok  # bit 0 against its decision
    assert not S.code_decisions_check("tt", _run(decs, steps=8, codes=(32,))).ok  # the MSB against its decision
    assert not S.code_decisions_check("tt", _run(decs[:7], steps=7, codes=(160,))).ok  # a bit never tried (skip off)
    twice = decs[:7] + [decs[6]]
    assert not S.code_decisions_check("tt", _run(twice, steps=8, codes=(160,))).ok  # a bit tried twice
    skip = _run(decs[:3], steps=3, codes=(160,))
    skip.skip = 1
    assert S.code_decisions_check("tt", skip).ok  # with the skip, only the tried bits are held


def test_read_wave_refuses_a_missing_vector_or_two_transients(tmp_path):
    wave = _wave_from([_dec(1e-3)])
    names = list(wave)
    f = tmp_path / "w.data"
    rows = np.column_stack([wave[n] for n in names])
    f.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows[:50]) + "\n")
    assert set(S.read_wave(f)) >= set(S.WAVE_VECTORS)
    f.write_text(" ".join(names[:-1]) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r[:-1]) for r in rows[:50]))
    with pytest.raises(SlopePairError, match="no vector out"):
        S.read_wave(f)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows[:50]) + "\n"
    f.write_text(text + text)
    with pytest.raises(SlopePairError, match="2 transients"):
        S.read_wave(f)
    with pytest.raises(SlopePairError, match="no waveform file"):
        S.read_wave(tmp_path / "none.data")


def test_decision_checks_catch_a_missing_decision_and_an_empty_run():
    a = _dec(1e-3)
    checks = S.decision_checks("tt", [a, a], [a], VTH, LSB)
    assert not [c for c in checks if c.name.endswith("decision count")][0].ok
    assert not all(c.ok for c in S.decision_checks("tt", [], [], VTH, LSB))


def test_margin_rebuilt_from_the_waveform_catches_a_flipped_decision():
    bench = [_dec(1e-3), _dec(-2e-3, outp=0.0, outn=1.8)]
    read = [bench[0], S.Decision(**{**bench[1].__dict__, "outp": 1.8, "outn": 0.0})]
    checks = {c.name.split(": ", 1)[1]: c for c in S.decision_checks("tt", bench, read, VTH, LSB)}
    assert not checks["margin vs waveform"].ok and not checks["decisions vs waveform"].ok


def _wave_from(decisions, t_end=60e-6, vdd=1.8, step=0.25e-9):
    """A planted waveform: the comparator clock high from each decision's tk to tf, dv constant before each rise, the
    outputs as planted; valid pulses after each conversion's last clock."""
    t = np.arange(0, t_end, step)
    clk, dv, outp, outn, done, sel, word = (np.zeros_like(t) for _ in range(7))
    valid, out = np.zeros_like(t), np.zeros_like(t)
    for d in decisions:
        m = (t >= d.tk) & (t < d.tf)
        clk[m] = vdd
        before = (t > d.tk - 20e-9) & (t <= d.tk + 1e-9)
        dv[before] = d.dv
        near = (t > d.tf - 5e-9) & (t <= d.tf + 1e-9)
        outp[near], outn[near], done[near] = d.outp, d.outn, d.done
        sel[(t > d.tk - 5e-9) & (t < d.tf)] = d.sel
        word[(t > d.tk - 5e-9) & (t < d.tf)] = d.word
    last = {}
    for d in decisions:
        last[d.j] = max(last.get(d.j, 0), d.tf)
    for j, tf in last.items():
        m = (t >= tf + 100e-9) & (t < tf + 150e-9)
        valid[m] = vdd
        out[(t >= tf + 100e-9) & (t < tf + 200e-9)] = 37 + j
    return {"time": t, "v(x1.vdac)": 1.0 + dv, "v(x1.vhold)": np.ones_like(t), "v(x1.cmp_clk)": clk, "v(x1.sel)": sel,
            "v(x1.outp)": outp, "v(x1.outn)": outn, "v(x1.done)": done, "v(valid)": valid,
            "v(cal_busy)": np.zeros_like(t), "v(vin)": np.zeros_like(t), "word": word, "out": out}


def test_decisions_from_wave_read_the_planted_decisions():
    planted = [_dec(1.5e-3, j=0, k=1, tk=20e-6, tf=20.15e-6, word=128),
               _dec(-0.7e-3, outp=0.0, outn=1.8, j=0, k=2, tk=20.5e-6, tf=20.65e-6, sel=0.0, word=192),
               _dec(2.5e-3, j=1, k=1, tk=27e-6, tf=27.15e-6, word=128)]
    read, tvs = S.decisions_from_wave(_wave_from(planted), 1.8, [18e-6, 25e-6], 1e-9)
    assert len(read) == 3 and len(tvs) == 2
    for a, b in zip(planted, read):
        assert (a.j, a.k, a.word) == (b.j, b.k, b.word)
        assert b.tk == pytest.approx(a.tk, abs=0.3e-9) and b.tf == pytest.approx(a.tf, abs=0.3e-9)
        assert b.dv == pytest.approx(a.dv, abs=1e-12)
        assert (b.outp > VTH, b.outn > VTH, b.sel > VTH) == (a.outp > VTH, a.outn > VTH, a.sel > VTH)
    with pytest.raises(SlopePairError, match="no valid"):
        S.decisions_from_wave(_wave_from(planted), 1.8, [18e-6, 25e-6, 50e-6], 1e-9)


def test_crossings_interpolate_both_ways():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert S._crossings(t, v, 1.0, True).tolist() == [0.5]
    assert S._crossings(t, v, 1.0, False).tolist() == [2.5]


# ------------------------------------------------------------------------------------------------ the bench's files
def _files(tmp_path, conv=None, dec=None, cal="31 31 0\n", summary="0 0 1 1\n", name="tb", N=0):
    conv = "0 5.12 0 5 1 1.8e-05 2.23e-05\n" if conv is None else conv
    dec = "0 1 1.85e-05 1.865e-05 1.8 -0.768 128 0 1.8 1.8\n" if dec is None else dec
    for suffix, text in (("_conv", conv), ("_dec", dec), ("_cal", cal), ("", summary)):
        (tmp_path / f"{name}_{N}{suffix}.data").write_text(text)
    return S.read_run(tmp_path, name, N, TT, S.bench_values(TT, [5.12], spec=SPEC), SPEC)


def test_read_run_reads_a_clean_run(tmp_path):
    run = _files(tmp_path)
    assert run.codes == [5] and run.trim_codes == (31, 31) and len(run.decisions) == 1
    assert run.decisions[0].dv == -0.768 and run.decisions[0].word == 128 and run.t_look == 1e-9


@pytest.mark.parametrize("kwargs, match", [
    ({"conv": ""}, "empty"),
    ({"conv": "0 5.12 0 5 1 1.8e-05\n"}, "fields"),
    ({"conv": "0 5.12 0 5 1 1.8e-05 nan\n"}, "NaN"),
    ({"conv": "0 6.12 0 5 1 1.8e-05 2.23e-05\n"}, "inputs differ"),
    ({"conv": "1 5.12 0 5 1 1.8e-05 2.23e-05\n"}, "conversions"),
    ({"dec": "0 1 1.85e-05 1.865e-05 1.8 -0.768 128 0 1.8 1.8\n0 2 1.9e-05 1.915e-05 1.8 0.1 64 0 1.8 1.8\n"},
     "decision rows"),
    ({"dec": "0 2 1.85e-05 1.865e-05 1.8 -0.768 128 0 1.8 1.8\n"}, "decision rows"),
    ({"dec": "0 1 1.85e-05 1.865e-05 1.8 x 128 0 1.8 1.8\n"}, "not a number"),
    ({"cal": "31 31 0\n31 31 0\n"}, "calibration"),
    ({"summary": "0 0 1\n"}, "fields"),
])
def test_read_run_refuses_a_garbled_or_cut_file(tmp_path, kwargs, match):
    with pytest.raises(SlopePairError, match=match):
        _files(tmp_path, **kwargs)


def test_read_run_refuses_a_missing_file(tmp_path):
    _files(tmp_path)
    (tmp_path / "tb_0_dec.data").unlink()
    with pytest.raises(SlopePairError, match="no result file"):
        S.read_run(tmp_path, "tb", 0, TT, S.bench_values(TT, [5.12], spec=SPEC), SPEC)


def _run(decisions, steps=1, codes=(5,), inputs=(5.12,), tv=22.3e-6, cal_busy=0.0, summary=None):
    conv = [{"j": j, "level": v, "kind": 0, "code": c, "steps": steps, "ts": 18e-6 + 7e-6 * j, "tv": tv + 7e-6 * j}
            for j, (v, c) in enumerate(zip(inputs, codes))]
    return S.ConversionRun(TT, list(inputs), [0] * len(inputs), 0, conv, decisions,
                           {"code_n": 31, "code_p": 31, "cal_busy": cal_busy},
                           summary or {"margin": 0.0, "code_error": 0.0, "conversions": len(inputs),
                                       "decisions": len(decisions)}, Path("none"), Path("none"), 1e-9)


def test_schedule_faults_each_assumption():
    assert S.schedule_faults(_run([_dec(0.1)])) == []
    assert "still running" in S.schedule_faults(_run([_dec(0.1)], cal_busy=1.8))[0]
    late = S.schedule_faults(_run([_dec(0.1)], tv=18e-6 + S.TIMING["t_vin"] + 1e-9))
    assert late and "valid" in late[0]
    assert S.schedule_faults(_run([_dec(0.1)], tv=17e-6))  # a valid before its start is another conversion's


def test_ideal_codes_and_the_worst_code_difference_in_both_orders():
    run = _run([], codes=(5, 21), inputs=(5.99, 21.0))
    assert run.ideal_codes() == [5, 21]
    assert S.worst_code_difference([5, 21, 40], [5, 23, 39]) == 2.0
    assert S.worst_code_difference([5, 23, 39], [5, 21, 40]) == 2.0
    assert S.worst_code_difference([1, 2], [2, 1]) == 1.0
    assert math.isnan(S.worst_code_difference([], [])) and math.isnan(S.worst_code_difference([1], [1, 2]))
    row = SPEC.rows["sar.model_code_agreement"]
    assert SPEC.check(row.id, S.worst_code_difference([10], [11])).passed
    assert not SPEC.check(row.id, S.worst_code_difference([10], [12])).passed


# ------------------------------------------------------------------------------------------------ the same chip
def _figures(g=0.846, vos32=None, weights=None, edges=None, windows=(0.0, 1.0)):
    vdd = TT.vdd
    codes = np.arange(256)
    edges = codes * vdd / 256 if edges is None else edges
    vdac = vdd - g * vdd * codes / 256
    return S.ChipFigures("tt", "schematic", tuple(float(e) for e in edges), tuple(float(d) for d in vdac), g,
                         vos32 or {"n": 0.0, "p": 0.0},
                         weights or {"n": (0.25e-3, 0.45e-3, 0.9e-3, 1.8e-3, 3.6e-3, 7.2e-3),
                                     "p": (0.2e-3, 0.43e-3, 0.95e-3, 1.9e-3, 3.8e-3, 7.6e-3)}, windows)


def test_same_chip_with_ideal_edges_and_no_offset_is_the_ideal_quantiser():
    fig = _figures(weights={"n": (1e-9,) * 6, "p": (1e-9,) * 6})
    chip = S.same_chip(fig, TT.vdd, (32, 32))
    run = _run([], codes=[0] * 24, inputs=S.TABLE_INPUTS)
    assert S.model_codes(chip, run) == run.ideal_codes()


def test_same_chip_takes_each_halfs_offset_at_the_found_code():
    fig = _figures(vos32={"n": 2e-3, "p": -1e-3})
    chip = S.same_chip(fig, TT.vdd, (32, 32))
    assert chip.vos_n == pytest.approx(2e-3) and chip.vos_p == pytest.approx(-1e-3)
    lower = S.same_chip(fig, TT.vdd, (33, 31))  # bit 0 set on n (lowers its offset by 2 d_0), cleared on p
    assert lower.vos_n == pytest.approx(2e-3 - 2 * 0.25e-3)  # bit 0 moves the offset by 2 d_0
    from slope_pair.benches.comparator_trim import predict

    assert lower.vos_n == pytest.approx(predict(2e-3, list(fig.weights["n"]), 33))
    assert lower.vos_p == pytest.approx(predict(-1e-3, list(fig.weights["p"]), 31))


def test_same_chip_moves_a_code_by_its_offset_and_its_edges():
    # an nFET-half offset of +0.6 LSB at the comparator moves an input 0.3 LSB above an edge (nFET half: codes < 128)
    # down by one code; a pFET-half offset does not touch it
    base = S.same_chip(_figures(weights={"n": (1e-9,) * 6, "p": (1e-9,) * 6}), TT.vdd, (32, 32))
    vin = np.array([5.3 * LSB])
    assert base.convert(vin).codes.tolist() == [5]
    shifted = S.same_chip(_figures(vos32={"n": 0.6 * LSB, "p": 0.0}, weights={"n": (1e-9,) * 6, "p": (1e-9,) * 6}),
                          TT.vdd, (32, 32))
    assert shifted.convert(vin).codes.tolist() == [4]
    p_only = S.same_chip(_figures(vos32={"n": 0.0, "p": 0.6 * LSB}, weights={"n": (1e-9,) * 6, "p": (1e-9,) * 6}),
                         TT.vdd, (32, 32))
    assert p_only.convert(vin).codes.tolist() == [5]
    edges = np.arange(256) * LSB
    edges[5] += 0.4 * LSB  # code 5's edge moved up past the input
    moved = S.same_chip(_figures(edges=edges, weights={"n": (1e-9,) * 6, "p": (1e-9,) * 6}), TT.vdd, (32, 32))
    assert moved.convert(vin).codes.tolist() == [4]


def test_same_chip_refuses_a_short_or_broken_edge_table():
    with pytest.raises(SlopePairError, match="edges"):
        S.same_chip(_figures(edges=np.arange(255) * LSB), TT.vdd, (32, 32))
    edges = np.arange(256) * LSB
    edges[7] = np.nan
    with pytest.raises(SlopePairError, match="finite"):
        S.same_chip(_figures(edges=edges), TT.vdd, (32, 32))


def test_model_codes_follow_the_skip_when_the_run_has_it():
    chip = S.same_chip(_figures(weights={"n": (1e-9,) * 6, "p": (1e-9,) * 6}), TT.vdd, (32, 32))
    run = _run([], codes=[0, 0, 0], inputs=(90.6, 40.3, 60.2))  # a maximum, a minimum, a maximum
    run.skip, run.kinds = 1, [1, 0, 1]
    expected = M.convert_sequence(chip, np.array(run.inputs) * LSB, np.array([M.MAX, M.MIN, M.MAX]), skip=True)
    assert S.model_codes(chip, run) == expected.codes.tolist() == [90, 40, 60]
    run.kinds = [0, 1, 0]  # the kinds the other way round: the skip forces the codes the extrema's order allows
    assert S.model_codes(chip, run) != [90, 40, 60]


# ------------------------------------------------------------------------------------------------ transistor level
@pytest.fixture(scope="module")
def sar_results(comparator_views, comparator_results, dac_results):
    """{view: SarResults}: the 24-input table on the schematic at the CI corners and on the extracted comparator and
    DAC at tt, one pool; the model of the same chip from the comparator's and the DAC's own suites of the same
    pytest run."""
    from slope_pair.runs import run_dir

    plans = {}
    for view, corners in (("schematic", SPEC.corner_set("ci")), ("extracted", [TT])):
        dac_res, cmp_res = dac_results(view), comparator_results(view)
        cmp_dut = comparator_views.schematic_netlist(False) if view == "schematic" else comparator_views.pex("c")
        chips = {c.name: S.chip_figures(c.name, view, dac_res.nominal[c.name], cmp_res.trim[c.name],
                                        S.windows(c.name, view)) for c in corners}
        plans[view] = (S.dut_netlist(cmp_dut, dac_res.dut, run_dir(f"test/sar/dut/{view}")), corners, chips)
    out = S.measure_sar(plans, SPEC, folder="test/sar/table")
    for res in out.values():
        print("\n" + S.format_table(res))
    return out


@pytest.mark.slow
def test_the_table_at_the_ci_corners_is_measured_recorded_and_agrees_with_its_second_methods(sar_results):
    """Every (view, corner) of CI's form: both rows measured and recorded, every second method agreeing (each
    decision read again from the waveform, the margin rebuilt, the codes and the summary), every schedule assumption
    kept, 24 conversions of 8 decisions each (the skip off)."""
    wanted = {("schematic", c) for c in SPEC.corner_sets["ci"]} | {("extracted", "tt")}
    got = {(v, c) for v, res in sar_results.items() for c in res.runs}
    assert got == wanted
    recorded = {(r["view"], r["corner"], r["row"]): r["value"] for r in load_results("sar")}
    for view, res in sar_results.items():
        assert {(c, v.row) for c, v, _ in res.verdicts} == {(c, r) for c in res.runs for r in S.ROWS}
        for c, v, _ in res.verdicts:
            assert math.isfinite(v.value), v.text
            assert recorded[(view, c, v.row)] == pytest.approx(v.value, rel=1e-12)
            print(f"  {view}/{c}: {v.text}")
        for run in res.runs.values():
            assert len(run.conversions) == 24 and len(run.decisions) == 24 * 8
        checks = S.cross_checks(res, SPEC)
        for check in checks:
            print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
        assert checks and all(c.ok for c in checks), [f"{c.name}: {c.detail}" for c in checks if not c.ok]


@pytest.mark.slow
def test_cace_runs_the_conversion_bench():
    """CACE's tt parameter end to end on the schematic: its DUT netlisted by CACE, the logic's image built here and put
    in the run path (CACE cannot compile), the bench's CACE row read and judged (exit 0 all pass; 2 a spec failed; 1 a
    tool error), and the row's counts: every conversion decided all eight bits (a logic that never ran decides none)."""
    from slope_pair.runs import run_dir

    runs = run_dir("test/sar/cace")
    S.cace_image(runs)
    cace = Path(sys.executable).with_name("cace")
    proc = subprocess.run([str(cace), S.CACE_DATASHEET.name, "-s", "schematic", "--no-progress-bar", "--no-plot",
                           "-j", "1", "-p", "*_tt", "--run-path", str(runs)], cwd=S.CACE_DIR, env=dict(os.environ),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = runs / "cace.log"
    log.write_text(proc.stdout + proc.stderr)
    summary = sorted(runs.glob("RUN_*/summary.md"))
    print(summary[-1].read_text() if summary else proc.stdout[-4000:])
    assert proc.returncode != 1, f"CACE tool error (log: {log})"
    data = sorted(runs.glob("RUN_*/parameters/conversions_tt/run_*/sar_convert_tb_*.data"))
    main = [p for p in data if re.fullmatch(r"sar_convert_tb_\d+\.data", p.name)]
    assert len(main) == 1, data
    margin, code_error, conversions, decisions = (float(x) for x in main[0].read_text().split())
    assert conversions == len(S.CACE_INPUTS) and decisions == 8 * len(S.CACE_INPUTS)
    assert proc.returncode == 0  # the row is a stretch row: CACE shows its limit (fail: false) and passes


def test_a_logic_that_did_not_load_fails_the_run_and_a_time_reversal_alone_does_not():
    """vvp's "Unable to open input file" (the image's path lowercased by ngspice, or missing) is fatal for every bench;
    the shim's time reversal is the converter bench's to account for (TIME_REVERSAL), and nothing else passes with it."""
    from slope_pair import ngspice

    assert ngspice.FATAL.search("/tmp/x/sar_logic.vvp: Unable to open input file.")
    line = "Error: time reversal (1.0525e-05->1.052137251e-05) in Icarus Shim VPI!"
    assert ngspice.FATAL.search(line) and S.TIME_REVERSAL.fullmatch(line)
    assert not S.TIME_REVERSAL.fullmatch("Error: time reversal in something else")
    assert not S.TIME_REVERSAL.fullmatch(line + " Error: singular matrix")


def test_ngspice_run_passes_an_accounted_line_only_where_the_bench_says_so(tmp_path, monkeypatch):
    """ngspice.run with `benign`: a log holding a time-reversal line passes; the same log fails without `benign`, and
    a real error beside the accounted line still fails (ngspice itself replaced by its log, planted)."""
    import subprocess as sp

    from slope_pair import ngspice

    line = "Error: time reversal (1.0e-05->0.9e-05) in Icarus Shim VPI!"
    logs = {"ok": f"Circuit: * benign\n{line}\nNo. of Data Rows : 1\n",
            "both": f"Circuit: * benign\n{line}\nError: singular matrix\n"}
    current = {}
    monkeypatch.setattr(ngspice, "require_tool", lambda name: name)
    monkeypatch.setattr(ngspice.subprocess, "run",
                        lambda *a, **k: sp.CompletedProcess(a, 0, stdout=logs[current["log"]], stderr=None))
    current["log"] = "ok"
    assert line in ngspice.run("* deck\n", tmp_path / "ok", benign=S.TIME_REVERSAL)
    with pytest.raises(SlopePairError, match="time reversal"):
        ngspice.run("* deck\n", tmp_path / "strict")
    current["log"] = "both"
    with pytest.raises(SlopePairError, match="singular matrix"):
        ngspice.run("* deck\n", tmp_path / "both", benign=S.TIME_REVERSAL)
