"""The converter assembled (blocks/sar, issue 15): the comparator pair, the DAC with its sample-and-hold and the SAR
logic, converting at transistor level with the logic's RTL inside ngspice (d_cosim + Icarus).

The conversion bench (blocks/sar/cace/templates/sar_convert_tb.sch, run here and by CACE) resets the converter, lets
the logic calibrate both trims at its tie level, then runs one conversion a t_conv. It writes per conversion the code
and the comparator clocks it took (steps; skipped bits are the trials without a clock), and per comparator clock the
half (sel), the trial word, the input difference dv = vdac - vhold t_look before the clock and the pair's outputs just
before the clock falls. From those:

  wrong-decision margin   the largest |dv| decided against its sign (the logic takes outp only with done, outp and not
                          outn; a timeout loads 0), in LSB of VDD/256 at the comparator's inputs: row
                          sar.wrong_decision_margin. The kickback the issue found shows here first.
  code against the model  each code against the behavioural view's SAR of the same chip (`same_chip`: the DAC's own
                          settled levels at that corner and view, each comparator half's offset at the trim code the
                          logic found, from the comparator's trim bench): row sar.model_code_agreement; and against the
                          ideal quantiser floor(vin / LSB) (reported).

Second methods (`cross_checks`): every decision read again from the written waveform by code of its own (clock edges
found by crossing, dv and the outputs interpolated), against the bench's rows; the margin rebuilt from those reads; the
codes read from the waveform at each `valid`; the summary row (CACE's) against the rows; the calibration codes against
the waveform. The codes' second method is the model of the same chip (above).

Views: `schematic` is every block from its schematic; `extracted` the comparator pair and the DAC from their Magic C
extractions (the logic stays its RTL: its routed netlist is signed off by its own suite). The converter's own layout
(sar.layout) is a later deliverable.
"""
import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BLOCKS, BUILD, ngspice, xschem
from ..agree import Agreement, close, every
from ..corners import run_all
from ..errors import SlopePairError
from ..kit import require_tool
from ..model import sar as model_sar
from ..runs import run_dir, write_atomic
from ..signoff._proc import run_logged
from ..spec import Corner, Spec, record
from .bench import check_dut, fmt, run_bench
from .comparator import NUMERICS, corner_values, integer_column, read_waves
from .comparator_checks import BENCH_PRINT

BLOCK = "sar"
BLOCK_DIR = BLOCKS / "sar"
CELL = "sar_adc"
SCHEMATIC = BLOCK_DIR / "xschem" / f"{CELL}.sch"
SYMBOL = BLOCK_DIR / "xschem" / f"{CELL}.sym"
CONVERT_TB = BLOCK_DIR / "cace" / "templates" / "sar_convert_tb.sch"
RTL = BLOCKS / "sar_logic" / "rtl" / "sar_logic.v"
# The logic's compiled image, written once by `logic_image`. ngspice lowercases a .model line, its quoted strings too,
# so the bench names the image by a lowercase path relative to its run folder (CACE{logic_vvp}): a plain run copies it
# into its own folder (RUN_IMAGE); CACE's run folders lie four levels below the run path given to CACE
# (RUN_<tag>/parameters/<parameter>/run_<n>), where `cace_image` copies it (CACE_IMAGE).
LOGIC_VVP = BUILD / "sar" / "logic" / "sar_logic.vvp"
RUN_IMAGE = "sar_logic.vvp"
CACE_IMAGE = "../../../../sar_logic.vvp"
BITS = 8

# Bench timing (s). The logic (blocks/sar_logic/rtl/sar_logic.v, its cycle parameters from spec digital_flow) needs:
# after reset, a calibration of 2 halves x 6 bits x 2-3 votes of about 8 cycles each, 20 cycles of the tie's settling:
# about 9 us at 20 MHz (0.2 us of reset before it); a conversion of 3 + 8 x 11 + 4 cycles, about 4.8 us without a
# timeout; 20 cycles (1 us) of track before the next sample. t_first leaves the calibration twice its length; the input
# changes t_vin into a conversion's period (after its end, during track) and is tracked 1.5 us before the next sample
# (the DAC's README asks 1 us; 0.79 us settle a full-scale step at ss_cold). The bench checks each assumption it makes:
# the calibration over by t_first, every valid before t_vin.
TIMING = {"t_reset": 200e-9, "t_first": 18e-6, "t_conv": 7e-6, "t_vin": 5.5e-6, "t_start_width": 300e-9,
          "t_edge": 0.5e-9}
MARGIN_ROW = "sar.wrong_decision_margin"  # its condition t_look: how long before the clock dv is read
AGREEMENT_ROW = "sar.model_code_agreement"

# The table: 16 inputs across the range (vin / LSB = 5.12 + 16.384 k, none on an edge) and 8 round the
# hand-over at code 128, where the MSB's decision and the two halves meet.
TABLE_INPUTS = tuple([round(5.12 + 16.384 * k, 3) for k in range(16)]
                     + [127.25, 127.5, 127.75, 127.9, 128.1, 128.25, 128.5, 128.75])

CONV_COLUMNS = ["j", "level", "kind", "code", "steps", "ts", "tv"]
DEC_COLUMNS = ["j", "k", "tk", "tf", "sel", "dv", "word", "outp", "outn", "done"]
CAL_COLUMNS = ["code_n", "code_p", "cal_busy"]
SUMMARY_COLUMNS = ["margin", "code_error", "conversions", "decisions"]

ROWS = ("sar.wrong_decision_margin", "sar.model_code_agreement")  # MARGIN_ROW, AGREEMENT_ROW

# XSPICE forces trtol = 1 on the whole circuit; xtrtol = 7 gives the analog devices their default back
# (../shared/FLOW-NOTES.md: 1.24x faster, the same decisions).
SPICEINIT = ngspice.SPICEINIT + "set xtrtol=7\n"
# When ngspice rejects a time step after the co-simulated logic has run past its start, Icarus cannot go back: the shim
# prints this and the logic stays where it is (a few runs in a hundred show one, with trtol = 1 more). The logic only
# sees its inputs at its clock edges, so a rejected step changes nothing unless an input crossed its threshold inside
# it; `run_checks` holds each conversion's code to its own decisions bit by bit (the logic and the analog side parted
# would fail it), and each run reports how many it had.
TIME_REVERSAL = re.compile(r"Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!")

# Second-method tolerances. The bench's rows are ngspice's `echo`: six significant digits (BENCH_PRINT, 2e-5
# relative), while the waveform's read has the nine digits wrdata wrote. A time (1e-5 .. 2e-4 s) thus agrees to 4 ns
# at most: a tenth of the clock's period, so the same edge is always the one found, and a swapped edge (the fall for
# the rise: 25 ns) shows. dv: the floating top plates ring from time point to time point by a few microvolts at the
# 5 ns step (trapezoidal integration; +-3.2 uV seen at tt), and the two reads place a clock's edge some tens of
# picoseconds apart (ngspice's `when` against this module's crossing), so they agree to their printed digits and
# DV_FLOOR, 10 uV: 0.0014 LSB at tt, a seventieth of the margin row's 0.1 LSB; a factor of 2 or a sign on any dv above
# 10 uV shows. The margin is rebuilt from the reads' dv: their printed digits and DV_FLOOR in LSB.
DV_FLOOR = 10e-6


# ------------------------------------------------------------------------------------------------ the logic's view
def logic_image(rtl: Path = RTL, out: Path = LOGIC_VVP) -> Path:
    """The RTL compiled by Icarus for ngspice's d_cosim (ivlng): a timescale first (without one the logic never moves,
    and ngspice still exits 0: ../shared/FLOW-NOTES.md), then the module. Written to a temporary name and renamed, so a
    run never loads half an image; recompiled when the RTL is newer."""
    iverilog = require_tool("iverilog")
    rtl, out = Path(rtl), Path(out)
    if not rtl.is_file():
        raise SlopePairError(f"no RTL {rtl}")
    if out.is_file() and out.stat().st_mtime >= rtl.stat().st_mtime:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    timescale = out.parent / "timescale.v"
    write_atomic(timescale, "`timescale 1ps/1ps\n")
    partial = out.with_name(f".{out.name}.partial")
    code, text = run_logged([iverilog, "-g2005", "-o", str(partial), "-s", "sar_logic", str(timescale), str(rtl)],
                            out.parent, out.parent / "iverilog.log")
    if code != 0 or not partial.is_file():
        raise SlopePairError(f"iverilog failed on {rtl.name} (log: {out.parent / 'iverilog.log'})")
    partial.replace(out)
    return out


# ------------------------------------------------------------------------------------------------ the DUT netlist
def _subckt_blocks(text: str) -> list:
    """[(name, text)] of every .subckt ... .ends block of a SPICE text, in order (names lower-case)."""
    blocks, name, cur = [], None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if name is not None:
                raise SlopePairError(f"nested .subckt {words[1]} inside {name}")
            name, cur = words[1].lower(), [line]
        elif name is not None:
            cur.append(line)
            if words[:1] and words[0].lower() == ".ends":
                blocks.append((name, "\n".join(cur)))
                name, cur = None, []
    if name is not None:
        raise SlopePairError(f".subckt {name} has no .ends")
    return blocks


def dut_netlist(comparator: Path, dac: Path, folder: Path) -> Path:
    """The converter's DUT: xschem's subckt of the top cell (sar_adc: the three blocks' instances and its own nets)
    with the comparator pair's and the DAC's netlists of the view (schematic or extracted) after it. A shared cell both
    netlists define (sp_inv) is kept once; the two copies must be the same text, or this refuses. The logic's subckt
    is the bench's (its simulation view)."""
    folder = Path(folder)
    top = xschem.netlist(SCHEMATIC, folder / "top", lvs=False)
    mine = [b for b in _subckt_blocks(top.read_text()) if b[0] == CELL]
    if len(mine) != 1:
        raise SlopePairError(f"xschem's netlist of {SCHEMATIC.name} holds {len(mine)} subckts {CELL}")
    seen, parts = {}, [f"* {CELL}: the converter's DUT written by slope_pair.benches.sar.dut_netlist",
                       f"* top cell from {SCHEMATIC.relative_to(BLOCKS.parent)}", mine[0][1]]
    for source in (comparator, dac):
        source = Path(source)
        if not source.is_file():
            raise SlopePairError(f"no netlist {source}")
        parts.append(f"* from {source}")
        for name, body in _subckt_blocks(source.read_text()):
            if name in seen:
                if _norm(seen[name]) != _norm(body):
                    raise SlopePairError(f"subckt {name} is defined differently in two block netlists")
                continue
            seen[name] = body
            parts.append(body)
    for needed in ("comparator_pair", "dac_sh"):
        if needed not in seen:
            raise SlopePairError(f"the block netlists define no subckt {needed}")
    out = folder / f"{CELL}.spice"
    write_atomic(out, "\n".join(parts) + "\n.end\n")
    return out


def _norm(text: str) -> str:
    return "\n".join(l.strip() for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*"))


# ------------------------------------------------------------------------------------------------ the bench
def inputs_text(values) -> str:
    return " ".join(fmt(float(v)) for v in values)


def bench_values(corner: Corner, inputs, kinds=None, skip: int = 0, spec: Spec = None) -> dict:
    """Placeholders of the conversion bench: corner, numerics, timing, the step clock from spec digital_flow, the
    inputs (LSB of VDD/256), the events' kinds (1 maximum, 0 minimum) and the skip enable (0/1)."""
    spec = spec or Spec()
    inputs = [float(v) for v in inputs]
    if not inputs or not all(math.isfinite(v) and 0 <= v < 2 ** spec.lsb_bits for v in inputs):
        raise SlopePairError(f"conversion inputs must be levels in 0 .. {2 ** spec.lsb_bits} LSB, got {inputs!r}")
    kinds = [0] * len(inputs) if kinds is None else [int(k) for k in kinds]
    if len(kinds) != len(inputs) or set(kinds) - {0, 1}:
        raise SlopePairError("kinds must be 0 or 1, one an input")
    if skip not in (0, 1):
        raise SlopePairError(f"skip must be 0 or 1, not {skip!r}")
    period = float(spec.raw["digital_flow"]["clock"]["period"])
    values = {**corner_values(corner, mismatch=False), **{k: fmt(v) for k, v in NUMERICS.items()},
              **{k: fmt(v) for k, v in TIMING.items()}, "f_clk": fmt(1.0 / period), "bits": spec.lsb_bits,
              "t_look": fmt(float(spec.rows[MARGIN_ROW].conditions["t_look"])),
              "inputs": inputs_text(inputs), "kinds": " ".join(str(k) for k in kinds), "skip": skip,
              "logic_vvp": RUN_IMAGE}
    return values


@dataclass(frozen=True)
class Decision:
    """One comparator clock: conversion j (0-based), k-th clock of it, the clock's rise and fall (s), sel (V), the
    input difference dv = vdac - vhold (V) t_look before the rise, the trial word, outp, outn, done (V) before the
    fall."""
    j: int
    k: int
    tk: float
    tf: float
    sel: float
    dv: float
    word: int
    outp: float
    outn: float
    done: float

    def said_p(self, vth: float) -> bool:
        """What the logic takes: outp only with done high, outp high and outn low (blocks/sar_logic/rtl)."""
        return self.done > vth and self.outp > vth and not self.outn > vth

    def half(self, vth: float) -> str:
        return "n" if self.sel > vth else "p"

    def trial_bit(self) -> int:
        """The bit on trial: the lowest bit set in the trial word (every lower bit is still 0)."""
        if self.word <= 0:
            return -1
        return (self.word & -self.word).bit_length() - 1


def wrong_margin(decisions: list, vth: float, lsb: float) -> float:
    """The largest |dv| (LSB) of a decision taken against the sign of dv (dv = 0 is neither); 0 when none is wrong.
    NaN for no decisions or a non-finite dv (a figure that saw nothing proves nothing)."""
    if not decisions or not all(math.isfinite(d.dv) for d in decisions):
        return math.nan
    worst = 0.0
    for d in decisions:
        if d.dv != 0 and d.said_p(vth) != (d.dv > 0):
            worst = max(worst, abs(d.dv) / lsb)
    return worst


@dataclass
class ConversionRun:
    corner: Corner
    inputs: list  # LSB
    kinds: list
    skip: int
    conversions: list  # dicts of CONV_COLUMNS
    decisions: list  # Decision
    cal: dict  # CAL_COLUMNS
    summary: dict  # SUMMARY_COLUMNS, as ngspice computed them (CACE's row)
    wave_file: Path
    run_dir: Path
    t_look: float
    lsb_bits: int = BITS
    time_reversals: int = 0  # the shim's "time reversal" lines in the run's log (TIME_REVERSAL)

    @property
    def lsb(self) -> float:
        return self.corner.vdd / 2 ** self.lsb_bits

    @property
    def vth(self) -> float:
        return self.corner.vdd / 2

    @property
    def codes(self) -> list:
        return [int(round(c["code"])) for c in self.conversions]

    @property
    def trim_codes(self) -> tuple:
        return int(round(self.cal["code_n"])), int(round(self.cal["code_p"]))

    def ideal_codes(self) -> list:
        return [int(math.floor(v)) for v in self.inputs]

    def margin(self) -> float:
        """Row sar.wrong_decision_margin from the bench's rows."""
        return wrong_margin(self.decisions, self.vth, self.lsb)

    def steps(self, j: int) -> list:
        return [d for d in self.decisions if d.j == j]

    def skipped_bits(self, j: int) -> list:
        """The bits of conversion j that got no comparator clock (the extrema skip's), MSB first."""
        clocked = {d.trial_bit() for d in self.steps(j)}
        return [b for b in range(self.lsb_bits - 1, -1, -1) if b not in clocked]


def conversion_bench(dut: Path, corner: Corner, inputs, kinds=None, skip: int = 0, folder: str = None,
                     spec: Spec = None) -> ConversionRun:
    """One ngspice run of the conversion bench at `corner` (nominal devices)."""
    spec = spec or Spec()
    values = bench_values(corner, inputs, kinds, skip, spec)
    folder = run_dir(folder or f"sar/convert/{corner.name}")
    shutil.copyfile(logic_image(), folder / RUN_IMAGE)
    run = run_bench(CONVERT_TB, folder, values, dut, SYMBOL, spiceinit=SPICEINIT, benign=TIME_REVERSAL)
    out = read_run(run.run_dir, run.name, run.N, corner, values, spec)
    out.time_reversals = sum(1 for line in run.log.splitlines() if TIME_REVERSAL.fullmatch(line.strip()))
    return out


def read_run(folder: Path, name: str, N: int, corner: Corner, values: dict, spec: Spec = None) -> ConversionRun:
    """The files a conversion bench wrote (one row a line): the conversions, the decisions, the calibration and the
    summary; every count checked against what the bench was asked."""
    spec = spec or Spec()
    folder = Path(folder)

    def file(suffix):
        return folder / f"{name}_{N}{suffix}.data"

    inputs = [float(v) for v in str(values["inputs"]).split()]
    kinds = [int(float(v)) for v in str(values["kinds"]).split()]
    conv = ngspice.read_table(file("_conv"), CONV_COLUMNS)
    dec_rows = ngspice.read_table(file("_dec"), DEC_COLUMNS)
    cal = ngspice.read_table(file("_cal"), CAL_COLUMNS)
    summary = ngspice.read_table(file(""), SUMMARY_COLUMNS)
    if len(conv) != len(inputs) or integer_column(conv, "j", folder) != list(range(len(inputs))):
        raise SlopePairError(f"conversion bench wrote {len(conv)} conversions for {len(inputs)} inputs ({folder})")
    if any(abs(r["level"] - v) > 1e-9 for r, v in zip(conv, inputs)):
        raise SlopePairError(f"conversion bench's inputs differ from those asked ({folder})")
    if len(cal) != 1 or len(summary) != 1:
        raise SlopePairError(f"conversion bench wrote {len(cal)} calibration and {len(summary)} summary rows ({folder})")
    decisions = [Decision(j, k, r["tk"], r["tf"], r["sel"], r["dv"], int(round(r["word"])), r["outp"], r["outn"],
                          r["done"]) for r, j, k in zip(dec_rows, integer_column(dec_rows, "j", folder),
                                                        integer_column(dec_rows, "k", folder))]
    steps_asked = integer_column(conv, "steps", folder)
    for j, n in enumerate(steps_asked):
        steps = [d for d in decisions if d.j == j]
        if len(steps) != n or [d.k for d in steps] != list(range(1, len(steps) + 1)):
            raise SlopePairError(f"conversion {j}: {len(steps)} decision rows for {n} steps ({folder})")
    if len(decisions) != sum(steps_asked):
        raise SlopePairError(f"conversion bench wrote {len(decisions)} decision rows, {sum(steps_asked)} for its "
                             f"{len(conv)} conversions' steps ({folder})")
    return ConversionRun(corner, inputs, kinds, int(values["skip"]), conv, decisions, cal[0], summary[0],
                         file("_wave"), folder, float(values["t_look"]), spec.lsb_bits)


def schedule_faults(run: ConversionRun, timing: dict = None) -> list:
    """What the bench assumed and the run did not keep: the calibration still busy at t_first, a conversion's valid
    after its input changed (t_vin into its period) or before it started. Empty when every assumption held."""
    timing = timing or TIMING
    out = []
    if run.cal["cal_busy"] > run.vth:
        out.append("the calibration was still running at t_first")
    for r in run.conversions:
        if not r["ts"] < r["tv"] < r["ts"] + timing["t_vin"]:
            out.append(f"conversion {int(r['j'])}: valid at {r['tv']:.4g} s, outside its start "
                       f"{r['ts']:.4g} s .. the input's change {r['ts'] + timing['t_vin']:.4g} s")
    return out


# ------------------------------------------------------------------------------------------------ second methods
def read_wave(path: Path) -> dict:
    blocks = read_waves(path)
    if len(blocks) != 1:
        raise SlopePairError(f"{path}: {len(blocks)} transients, expected 1")
    wave = blocks[0]
    missing = [n for n in WAVE_VECTORS if n not in wave]
    if missing:
        raise SlopePairError(f"{path}: no vector {missing[0]}")
    return wave


WAVE_VECTORS = ("time", "v(x1.vdac)", "v(x1.vhold)", "v(x1.cmp_clk)", "v(x1.sel)", "v(x1.outp)", "v(x1.outn)",
                "v(x1.done)", "v(valid)", "v(cal_busy)", "v(vin)", "word", "out")


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses `level` upwards (rising) or downwards, by linear interpolation between the samples."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def decisions_from_wave(wave: dict, vdd: float, starts: list, t_look: float) -> tuple:
    """The second method: (decisions, valid times) read from the waveform alone. Conversion j runs from its start
    (the bench's schedule) to the first rise of `valid` after it; each rise of the comparator clock in between is a
    decision: dv interpolated t_look before it, sel and the trial word at it, the outputs t_look before the clock's
    next fall."""
    t = wave["time"]
    vth = vdd / 2
    rises = _crossings(t, wave["v(x1.cmp_clk)"], vth, True)
    falls = _crossings(t, wave["v(x1.cmp_clk)"], vth, False)
    valids = _crossings(t, wave["v(valid)"], vth, True)
    dv = wave["v(x1.vdac)"] - wave["v(x1.vhold)"]
    out, tvs = [], []
    for j, ts in enumerate(starts):
        after = valids[valids > ts]
        if not after.size:
            raise SlopePairError(f"the waveform has no valid after conversion {j}'s start")
        tv = after[0]
        tvs.append(tv)
        for k, tk in enumerate(rises[(rises > ts) & (rises < tv)], 1):
            later = falls[falls > tk]
            if not later.size:
                raise SlopePairError(f"conversion {j}: the comparator clock at {tk:.6g} s never falls")
            tf = later[0]
            at = lambda name, when: float(np.interp(when, t, wave[name]))
            out.append(Decision(j, k, float(tk), float(tf), at("v(x1.sel)", tk), float(np.interp(tk - t_look, t, dv)),
                                int(round(at("word", tk))), at("v(x1.outp)", tf - t_look),
                                at("v(x1.outn)", tf - t_look), at("v(x1.done)", tf - t_look)))
    return out, tvs


def printed_equal(printed: float, exact: float, floor: float = 0.0) -> bool:
    """A number ngspice printed (six digits) against the same number read with every digit."""
    return math.isfinite(printed) and math.isfinite(exact) and abs(printed - exact) <= BENCH_PRINT * abs(exact) + floor


def decision_checks(name: str, bench: list, read: list, vth: float, lsb: float) -> list:
    """Each decision of the bench against the waveform's own read: the same count, and per decision the clock's edges
    and dv as printed_equal allows, the same half, word and outputs (each on the same side of VDD/2); then the
    margin rebuilt from the reads against the bench's."""
    pairs = list(zip(bench, read))
    out = [Agreement(f"{name}: decision count", len(bench) == len(read) and len(bench) > 0,
                     f"bench {len(bench)}, waveform {len(read)}")]

    def same(a, b):
        return (a.j == b.j and a.k == b.k and printed_equal(a.tk, b.tk) and printed_equal(a.tf, b.tf)
                and printed_equal(a.dv, b.dv, DV_FLOOR) and (a.sel > vth) == (b.sel > vth) and a.word == b.word
                and (a.outp > vth) == (b.outp > vth) and (a.outn > vth) == (b.outn > vth)
                and (a.done > vth) == (b.done > vth))

    out.append(every(f"{name}: decisions vs waveform",
                     [(f"conversion {a.j} clock {a.k}: bench dv {a.dv:.6g} V at {a.tk:.9g} s, waveform dv {b.dv:.6g} V "
                       f"at {b.tk:.9g} s", same(a, b)) for a, b in pairs]))
    out.append(close(f"{name}: margin vs waveform", wrong_margin(bench, vth, lsb), wrong_margin(read, vth, lsb),
                     rel=BENCH_PRINT, abs_=DV_FLOOR / lsb, unit=" LSB"))
    return out


def run_checks(run: ConversionRun, view: str) -> list:
    """Every second method of one run (names `<corner>: <kind>`, as spec.unverified_figures reads them)."""
    name = run.corner.name
    starts = [r["ts"] for r in run.conversions]
    wave = read_wave(run.wave_file)
    read, tvs = decisions_from_wave(wave, run.corner.vdd, starts, run.t_look)
    out = decision_checks(name, run.decisions, read, run.vth, run.lsb)
    out.append(every(f"{name}: valid times vs waveform",
                     [(f"conversion {int(r['j'])}", printed_equal(r["tv"], tv))
                      for r, tv in zip(run.conversions, tvs)] if len(tvs) == len(run.conversions) else []))
    t = wave["time"]
    falls = _crossings(t, wave["v(valid)"], run.vth, False)
    codes_read = []
    for tv in tvs:
        after = falls[falls > tv]
        codes_read.append(int(round(float(np.interp(after[0], t, wave["out"])))) if after.size else -1)
    out.append(every(f"{name}: codes vs waveform", [(f"conversion {j}: bench {a}, waveform {b}", a == b)
                                                     for j, (a, b) in enumerate(zip(run.codes, codes_read))]))
    out += summary_checks(name, run)
    out.append(code_decisions_check(name, run))
    out.append(every(f"{name}: schedule kept", [(f, False) for f in schedule_faults(run)] or [("all", True)]))
    return out


# The summary's margin (ngspice's, from unrounded numbers) against the rows' printed dv: six digits, and a floor for a
# margin of 0 (no wrong decision). The code error is a whole number of codes either way: exact.
SUMMARY_MARGIN_ABS = 1e-9
SUMMARY_CODE_ERROR = 0.0


def summary_checks(name: str, run: ConversionRun) -> list:
    """The summary row (CACE's) against the rows it sums up: the margin, the largest |code - ideal code| and the
    counts."""
    code_error = max((abs(c - i) for c, i in zip(run.codes, run.ideal_codes())), default=math.nan)
    return [close(f"{name}: summary margin vs rows", run.summary["margin"], run.margin(), rel=BENCH_PRINT,
                  abs_=SUMMARY_MARGIN_ABS, unit=" LSB"),
            close(f"{name}: summary code error vs rows", run.summary["code_error"], code_error,
                  abs_=SUMMARY_CODE_ERROR),
            Agreement(f"{name}: summary counts", int(run.summary["conversions"]) == len(run.conversions)
                      and int(run.summary["decisions"]) == len(run.decisions),
                      f"summary {int(run.summary['conversions'])} conversions {int(run.summary['decisions'])} "
                      f"decisions; rows {len(run.conversions)}, {len(run.decisions)}")]


def code_decisions_check(name: str, run: ConversionRun) -> Agreement:
    """Each conversion's code against its own decisions: the bit each comparator clock tried is the decision the logic
    took (said_p), and with the skip off every bit was tried once. The logic's view (its code) and the analog side's
    (the pair's outputs as the waveform holds them) must tell one story."""
    items = []
    for r in run.conversions:
        j, code = int(r["j"]), int(round(r["code"]))
        steps = run.steps(j)
        bits = [d.trial_bit() for d in steps]
        ok = len(set(bits)) == len(bits) and all(((code >> d.trial_bit()) & 1) == int(d.said_p(run.vth))
                                                 for d in steps if d.trial_bit() >= 0)
        if not run.skip:
            ok = ok and sorted(bits) == list(range(run.lsb_bits))
        items.append((f"conversion {j}: code {code}, trials {bits}, decisions "
                      f"{[int(d.said_p(run.vth)) for d in steps]}", ok))
    return every(f"{name}: codes vs decisions", items)


# ------------------------------------------------------------------------------------------------ the same chip
@dataclass(frozen=True)
class ChipFigures:
    """What the behavioural view of the same chip takes from the blocks' own benches at one corner and view: the
    DAC's code edges T_k and its node's level D_k per code (nominal every-code bench, settled levels), the top plate's
    division g, and per comparator half its offset at the untrimmed code 32 and its six trim weights d_i (trim bench,
    nominal devices, mid-rail)."""
    corner: str
    view: str
    edges: tuple  # V, index = code (edges[0] unused)
    vdac: tuple  # V, index = code
    g: float
    vos32: dict  # half -> V
    weights: dict  # half -> (d_0 .. d_5) V
    windows: tuple = (0.0, 1.0)  # (window_n_low, window_p_high), fractions of VDD

    def offset(self, half: str, code: int) -> float:
        """The half's offset at trim code `code` (V, at the comparator's inputs): the trim bench's superposition
        model, Vos(c) = Vos(32) + sum_i ((2 b_i(32) - 1) - (2 b_i(c) - 1)) d_i."""
        from .comparator_trim import predict

        return predict(self.vos32[half], list(self.weights[half]), code)


def chip_figures(corner: str, view: str, dac_nominal, trim, windows=(0.0, 1.0)) -> ChipFigures:
    """ChipFigures from the DAC's nominal codes run (dac.CodesRun) and the comparator's trim result
    (comparator_trim.TrimResult) at one corner and view."""
    draw = dac_nominal.level_draws[0]
    edges = draw.edges_levels()
    return ChipFigures(corner, view, tuple(float(e) for e in edges), tuple(float(d) for d in draw.codes["d"]),
                       float(draw.gain()), {h: float(trim.halves[h].vos[32]) for h in ("n", "p")},
                       {h: tuple(float(w) for w in trim.halves[h].weights()) for h in ("n", "p")}, tuple(windows))


def same_chip(figures: ChipFigures, vdd: float, trim_codes: tuple) -> model_sar.Chip:
    """The behavioural view's SAR of this chip: its levels are the DAC's measured edges (levels[word] = T_word), its
    DAC node the measured D_word, one g, and each half's offset at the trim code the logic found. The model's halves
    carry one offset each (no common-mode dependence)."""
    edges = np.array(figures.edges, dtype=float)
    if edges.size != 2 ** BITS or not np.all(np.isfinite(edges[1:])):
        raise SlopePairError(f"same_chip: {edges.size} DAC edges, expected {2 ** BITS}, all finite")
    levels = edges.copy()
    levels[0] = 0.0
    params = model_sar.SarParams(vdd=vdd, top_plate_cp=model_sar.cp_from_g(figures.g),
                                 window_n_low=figures.windows[0], window_p_high=figures.windows[1])
    caps = model_sar.nominal_caps(params, "dac")
    return model_sar.Chip(params, caps, model_sar.nominal_caps(params, "hold"),
                          figures.offset("n", trim_codes[0]), figures.offset("p", trim_codes[1]), figures.g, levels,
                          np.array(figures.vdac, dtype=float))


def model_codes(chip: model_sar.Chip, run: ConversionRun) -> list:
    """The model's codes for the run's inputs: each conversion alone (skip off), or the run's sequence of extrema with
    the skip (kind 1 maximum, 0 minimum; the first conversion after reset has no previous extremum)."""
    vin = np.array(run.inputs, dtype=float) * run.lsb
    if not run.skip:
        return [int(c) for c in chip.convert(vin).codes]
    kinds = np.where(np.array(run.kinds) == 1, model_sar.MAX, model_sar.MIN)
    return [int(c) for c in model_sar.convert_sequence(chip, vin, kinds, skip=True).codes]


def worst_code_difference(codes, other) -> float:
    """max |a - b| over the conversions (LSB); NaN for none or unequal lengths."""
    codes, other = list(codes), list(other)
    if not codes or len(codes) != len(other):
        return math.nan
    return float(max(abs(int(a) - int(b)) for a, b in zip(codes, other)))


# ------------------------------------------------------------------------------------------------ the suite
@dataclass
class SarResults:
    view: str
    runs: dict  # corner name -> ConversionRun
    chips: dict  # corner name -> ChipFigures
    model: dict  # corner name -> list of model codes
    verdicts: list  # (corner, Verdict, binding)


def measure_sar(plans: dict, spec: Spec = None, inputs=TABLE_INPUTS, record_rows: bool = True,
                folder: str = "sar") -> dict:
    """The 24-input table (or `inputs`) on each view of `plans` ({view: (DUT netlist, corners, {corner name:
    ChipFigures of that view})}), one ngspice run a (view, corner), every run in one corners.run_all pool; each run's
    figures against the model of the same chip. Returns {view: SarResults}."""
    spec = spec or Spec()
    jobs = []
    for view, (dut, corners, chips) in plans.items():
        dut = check_dut(view, dut)
        missing = [c.name for c in corners if c.name not in chips]
        if missing:
            raise SlopePairError(f"no figures of the blocks for the model of the same chip at {view}/{missing[0]}")
        jobs += [(view, dut, c) for c in corners]
    if not jobs:
        raise SlopePairError("measure_sar: nothing to run")
    logic_image()  # once, before the pool: every run reads the same image
    # the slowest first (extracted, then ss_cold): two cores finish together
    jobs.sort(key=lambda j: (j[0] != "extracted", j[2].name != "ss_cold"))
    runs = run_all(jobs, lambda j: conversion_bench(j[1], j[2], inputs, folder=f"{folder}/{j[0]}/{j[2].name}",
                                                     spec=spec))
    out = {view: SarResults(view, {}, {}, {}, []) for view in plans}
    for (view, _, corner), run in zip(jobs, runs):
        res = out[view]
        res.runs[corner.name] = run
        res.chips[corner.name] = plans[view][2][corner.name]
        chip = same_chip(res.chips[corner.name], corner.vdd, run.trim_codes)
        res.model[corner.name] = model_codes(chip, run)
        figures = {MARGIN_ROW: run.margin(), AGREEMENT_ROW: worst_code_difference(run.codes, res.model[corner.name])}
        for row_id, value in figures.items():
            res.verdicts.append((corner.name, spec.check(row_id, value), spec.rows[row_id].binding))
            if record_rows:
                record(BLOCK, view, corner.name, row_id, value, {"inputs": len(run.inputs)})
    for res in out.values():  # the corners in the table's order
        order = {c: i for i, c in enumerate(spec.corners)}
        res.runs = dict(sorted(res.runs.items(), key=lambda kv: order[kv[0]]))
        res.verdicts.sort(key=lambda v: order[v[0]])
    return out


def cross_checks(results: SarResults, spec: Spec = None) -> list:
    out = []
    for run in results.runs.values():
        out += run_checks(run, results.view)
    return out


def table_rows(results: SarResults) -> list:
    """Per conversion: (corner, input LSB, code, model code, ideal code)."""
    out = []
    for name, run in results.runs.items():
        for v, c, m, i in zip(run.inputs, run.codes, results.model[name], run.ideal_codes()):
            out.append((name, v, c, m, i))
    return out


def format_table(results: SarResults) -> str:
    lines = [f"| corner ({results.view}) | vin / LSB | code | model | ideal |", "|---|---|---|---|---|"]
    for name, v, c, m, i in table_rows(results):
        flag = "" if abs(c - m) <= 1 else " (beyond 1 LSB of the model)"
        lines.append(f"| {name} | {v:.3f} | {c}{flag} | {m} | {i} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------ the blocks' figures
def blocks_figures(view: str, comparator_dut: Path, dac_dut: Path, corners: list, spec: Spec,
                   folder: str = "sar/blocks") -> dict:
    """{corner name: ChipFigures} of a view, measured here: the DAC's every-code bench with nominal devices and the
    comparator's trim bench at each corner (one corners.run_all pool). The tests take the same figures from the
    blocks' own suites instead (tests/conftest.py)."""
    from . import comparator_trim, dac

    jobs = [(kind, c) for kind in ("trim", "dac") for c in corners]

    def go(job):
        kind, corner = job
        if kind == "trim":
            return comparator_trim.measure_trim(view, comparator_dut, corner, spec, f"{folder}/{view}/trim/{corner.name}")
        return dac.codes_bench(dac_dut, corner, 0, spec.seed, f"{folder}/{view}/dac/{corner.name}", None,
                               {"t_droop": float(spec.rows["dac.sh_droop"].conditions["t_hold"])})

    done = dict(zip(jobs, run_all(jobs, go)))
    return {c.name: chip_figures(c.name, view, done[("dac", c)], done[("trim", c)], windows(c.name, view))
            for c in corners}


def windows(corner: str, view: str) -> tuple:
    """Each half's common-mode window edge for the model (blocks/comparator/cm_window.md, measured on the schematic:
    the behavioural view's TODAY_WINDOWS); the extracted view takes the schematic's (its windows are not measured)."""
    return model_sar.TODAY_WINDOWS.get(corner, (0.0, 1.0))


# ------------------------------------------------------------------------------------------------ CACE
CACE_DIR = BLOCK_DIR / "cace"
CACE_DATASHEET = CACE_DIR / f"{CELL}.yaml"
CACE_SPICEINIT = CACE_DIR / "spiceinit"
# CACE's quick form: five inputs (two round the hand-over, three across the range, each where the kickback first
# showed); the table of record is ours (measure_sar, 24 inputs).
CACE_INPUTS = (21.504, 87.04, 127.9, 128.1, 168.96)
CACE_FAMILIES = {
    "conversions": {
        "template": CONVERT_TB, "variables": ["margin", None, None, None],
        "rows": {"margin": MARGIN_ROW},
        "what": f"reset, the logic's calibration, then {len(CACE_INPUTS)} conversions (vin / LSB "
                f"{', '.join(f'{v:g}' for v in CACE_INPUTS)}): the worst wrong-decision margin at the comparator's "
                "inputs (ours: the 24-input table, measure_sar)"},
}
CACE_PINS = {
    "VDD": ("power", "inout", "supply"), "VSS": ("ground", "inout", "ground"),
    "vin": ("signal", "input", "the input, 0 .. VDD"),
    "clk": ("signal", "input", "the logic's step clock (spec digital_flow's period)"),
    "rst_n": ("signal", "input", "asynchronous reset, active low; a calibration follows it"),
    "start": ("signal", "input", "event request, held until busy rises"),
    "kind": ("signal", "input", "the event's extremum: 1 maximum, 0 minimum"),
    "skip_en": ("signal", "input", "1: the extrema-enhanced skip"),
    "cal_req": ("signal", "input", "calibration request"),
    **{f"code{i}": ("signal", "output", f"code bit {i}, valid from valid") for i in range(BITS - 1, -1, -1)},
    "valid": ("signal", "output", "one clock cycle with a new code"),
    "busy": ("signal", "output", "a conversion is running"),
    "cal_busy": ("signal", "output", "a calibration is running"),
    "clk_req": ("signal", "output", "the logic needs its step clock"),
}


def cace_values(corner: Corner, spec: Spec) -> dict:
    """The bench's placeholders for CACE: the image where `cace_image` puts it for CACE's run folders."""
    values = bench_values(corner, CACE_INPUTS, spec=spec)
    values["logic_vvp"] = CACE_IMAGE
    return {k: str(v) for k, v in values.items()}


def cace_image(run_path: Path) -> Path:
    """The logic's image copied into a CACE run path (`cace --run-path`), where the datasheet's runs look for it."""
    run_path = Path(run_path)
    run_path.mkdir(parents=True, exist_ok=True)
    out = run_path / Path(CACE_IMAGE).name
    shutil.copyfile(logic_image(), out)
    return out


def cace_datasheet(spec: Spec = None) -> dict:
    from .cace_datasheet import document, held_parameters

    spec = spec or Spec()
    params = held_parameters(CACE_FAMILIES, spec, lambda family, corner: cace_values(corner, spec),
                             CACE_SPICEINIT.name)
    return document(CELL, "The slope-pair converter assembled: comparator pair, DAC and sample-and-hold, SAR logic "
                          "(its RTL under d_cosim)", "sar", CACE_PINS, params)


def cace_text(spec: Spec = None) -> str:
    from .cace_datasheet import generated_text

    return generated_text("python -m slope_pair.benches.sar --write-cace", "slope_pair/benches/sar.py",
                          CACE_DATASHEET.name, cace_datasheet(spec))


# ------------------------------------------------------------------------------------------------ the main job
def notes(results: dict) -> str:
    """The datasheet's own sections: the 24-input table per view and corner (code, model, ideal), and per run the
    calibration codes, the model's inputs, the worst wrong decision and the co-simulation's time reversals."""
    lines = ["## The 24-input table", "",
             "Each code against the behavioural view of the same chip (`same_chip`: the DAC's settled levels, each "
             "half's offset at the trim code the logic found) and against the ideal quantiser floor(vin / LSB).", ""]
    for view, res in results.items():
        lines += [format_table(res), ""]
        for name, run in res.runs.items():
            fig = res.chips[name]
            worst = worst_decision(run)
            lines.append(
                f"- {view}/{name}: trim codes found n {run.trim_codes[0]}, p {run.trim_codes[1]} (the model's offsets "
                f"there {fig.offset('n', run.trim_codes[0]) * 1e3:+.3f} / {fig.offset('p', run.trim_codes[1]) * 1e3:+.3f}"
                f" mV, the DAC's g {fig.g:.4f}); {len(run.decisions)} decisions; worst wrong-decision margin "
                f"{run.margin():.4f} LSB" + (f" (conversion {worst.j}, clock {worst.k}, word {worst.word}, half "
                                             f"{worst.half(run.vth)})" if worst is not None else "")
                + f"; time reversals of the co-simulation (TIME_REVERSAL): {run.time_reversals}")
        lines.append("")
    return "\n".join(lines)


def decision_margin(d: Decision, vth: float, lsb: float) -> float:
    """|dv| in LSB when the decision went against dv's sign, else 0."""
    return abs(d.dv) / lsb if d.dv != 0 and d.said_p(vth) != (d.dv > 0) else 0.0


def worst_decision(run: ConversionRun) -> Decision:
    """The decision that sets the run's margin (the first of equals); None when no decision went wrong."""
    worst, best = None, 0.0
    for d in run.decisions:
        m = decision_margin(d, run.vth, run.lsb)
        if m > best:
            worst, best = d, m
    return worst


def signoff(corner_set: str = "ci", sample_form: str = "ci") -> int:
    """The converter's main job (`python -m slope_pair signoff sar`): the comparator's and the DAC's netlists of both
    views (schematic; Magic C extraction of their signed-off layouts), the blocks' own figures at each corner for the
    model of the same chip, the 24-input table on each view at every corner of the set with its second methods, the
    datasheet and the block's unmet list. Non-zero when a step fails or a binding row misses."""
    from types import SimpleNamespace

    from ..flow import BlockViews, Steps, finish
    from ..report import datasheet

    if sample_form != "ci":
        raise SlopePairError("the converter's table runs nominal devices only: --samples ci")
    spec = Spec()
    corners = spec.corner_set(corner_set)
    cmp_views, dac_views = BlockViews("comparator", "signoff/sar/comparator"), BlockViews("dac", "signoff/sar/dac")
    step, figures, results = Steps(), [], {}
    steps, failures = step.steps, step.failures

    for view in ("schematic", "extracted"):
        if view == "schematic":
            cmp_dut, dac_dut = cmp_views.schematic_netlist(False), dac_views.schematic_netlist(False)
        else:
            cmp_dut, dac_dut = cmp_views.pex("c"), dac_views.pex("c")
        chips = blocks_figures(view, cmp_dut, dac_dut, corners, spec, "signoff/sar/blocks")
        dut = dut_netlist(cmp_dut, dac_dut, run_dir(f"signoff/sar/dut/{view}"))
        res = measure_sar({view: (dut, corners, chips)}, spec, folder="signoff/sar/table")[view]
        results[view] = res
        misses = [v for _, v, _ in res.verdicts if not v.passed and spec.gates(v.row)]
        step(f"conversion table, {view} view ({corner_set} corners, {len(TABLE_INPUTS)} inputs)", not misses,
             f"{len(res.verdicts)} figures, {len(misses)} binding misses")
        checks = cross_checks(res, spec)
        bad = [c for c in checks if not c.ok]
        step(f"second methods, {view} view", bool(checks) and not bad,
             f"{len(checks) - len(bad)} of {len(checks)} agree" + (f"; first disagreeing: {bad[0].name}: "
                                                                    f"{bad[0].detail}" if bad else ""))
        figures += [{"row": v.row, "view": view, "corner": c, "value": v.value} for c, v, _ in res.verdicts]
    command = f"python -m slope_pair signoff sar --corners {corner_set}"
    sheet = BLOCK_DIR / ("datasheet.md" if corner_set == "ci" else f"datasheet_{corner_set}_corners.md")
    intro = (f"Generated by `{command}` (corner set `{corner_set}`, nominal devices). Limits and corners come from "
             "spec/spec.yaml; `schematic` = every block from its schematic, `extracted` = the comparator pair and the "
             "DAC from the Magic C extraction of their signed-off layouts (the logic is its RTL under ngspice's "
             "d_cosim on both views). A figure is `value ok` or `value MISS`.")
    return finish(spec, sheet, figures, step, failures,
                  lambda: datasheet(spec, SimpleNamespace(cell=CELL), figures, steps, corner_set, 0, command,
                                    notes(results), intro=intro))


def main(argv=None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m slope_pair.benches.sar",
                                     description="The converter's CACE datasheet (the main job: python -m slope_pair "
                                                 "signoff sar).")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--write-cace", action="store_true", help=f"write {CACE_DATASHEET.name} and its spiceinit")
    group.add_argument("--check-cace", action="store_true", help="exit 1 when the CACE datasheet is out of date")
    args = parser.parse_args(argv)
    from .cace_datasheet import write_or_check

    try:
        wanted = cace_text(Spec())
    except SlopePairError as exc:
        print(str(exc).splitlines()[0], file=sys.stderr)
        return exc.exit_code
    return write_or_check(args.write_cace, {CACE_DATASHEET: wanted, CACE_SPICEINIT: SPICEINIT},
                          "python -m slope_pair.benches.sar --write-cace")


if __name__ == "__main__":
    import sys

    sys.exit(main())
