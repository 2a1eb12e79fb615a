"""The comparator pair's trim and input-capacitance benches, each figure with a second, independent method.

Two xschem templates in blocks/comparator/cace/templates/ (CACE runs them too), one ngspice run each a corner, nominal
devices, at the SAR clock of comparator.CLOCK:

  trim (cmp.trim_step,     each half's offset by bisection at code   vs  superposition: Vos(63), Vos(31), Vos(47)
  cmp.trim_range)          32, at 32 with each bit flipped, at 63:       predicted from Vos(32) and the weights with
                           the bit weights d_i = |Vos(32 ^ 2^i) -         the signed model Vos(c) = Vos0 - sum (2 b_i
                           Vos(32)| / 2 (signs checked), every step       - 1) d_i, and measured (31 and 47 sit at the
                           c -> c+1 from them, the ranges to 0 and 63     two largest kinds of step, k = 5 and 4)
  input capacitance        AC at the operating point (one input         vs  a transient at the SAR clock: small steps
  (cmp.input_capacitance)  driven, the other held): reset, balanced       on one input in the reset and the decided
                           (evaluating), decided +-vdecide as the         phases, the charge drawn from a charge meter,
                           transient decided; both halves, every          less a run without steps; at the balanced
                           common mode of the row; each state's           point a common-mode step (= Cpp + Cpn of AC)
                           latch nodes checked

Every check is a pure function of numbers (slope_pair.agree), fed planted numbers in tests/test_comparator_trim.py.
Cost on one core (schematic): the trim bench about 52-57 s a corner (20 searches, about 160 clock cycles), the
input-capacitance bench about 20 s.

Trim searches. One clock cycle a bisection step costs about 0.27 s on the schematic, so each search runs in a window
placed by the searches before it (comparator_trim_tb.sch): code 32 within +-span_32 of 0; code 0 (bit 5 cleared) from
msb_shift_min to msb_shift_max above Vos(32); bit i set (i < 5) below Vos(32) by its binary share of bit 5's shift,
+-bit_window x that share; the check codes within +-check_span of their superposition prediction. A search that ends at
its window's edge is not valid, so a dead, swapped-sign or far-off bit fails instead of passing. The final interval is
at most 20 uV: a repeated search of one code moves by 10-35 uV with the decision history (the threshold's memory of
the previous decision, blocks/comparator/README.md), so a finer interval buys nothing. That history noise enters a
superposition prediction about five times over (through Vos(32)), and a real bending of the trim adds to it: the
predictions missed by up to 0.18 mV (ff_hot, 10 uV searches), with either sign from run to run for the nFET half, and
grew with the trim's size (W = 0.42 to 0.63 um). The tolerance scales with the smallest weight (SUPERPOSITION_REL).

What superposition can see. With its tolerance scaled by the smallest weight, a factor of 2 on a weight of less than
about 0.1 mV is within it (the pFET half's d_0 after extraction at ss_cold is 53 uV, 0.008 LSB). The specification asks the
second method to catch a factor of 2 on the reported figure, the largest step, so the check asks exactly that: every
factor of 2 on one weight must either move a check code's prediction beyond the tolerance or leave the largest step
strictly within a factor of 2 of itself (d_0 x 2 there takes it to 0.72 of itself, d_0 / 2 to 1.14). A weight error
that could double or halve the figure and that superposition could not see fails the check.

Monotonicity is a flag, not a second method: a negative step c -> c+1 (the offset rises to the next code) is reported
by monotonic_check and in the recorded detail; the figure is the largest step either way.

Input capacitance. With the clock high the comparator's operating point is not unique: each half's latch has its two
decisions and its balanced point (an unstable equilibrium), and the output latch (NAND3 + hold NAND) holds either
output, or both, whichever half set it. A plain operating point lands where Newton's path takes it, and the extracted
netlist takes it elsewhere: there the pFET half's decided states came out at its balanced point (tt, 0.05 VDD: 483 fF
against the transient's 131 fF) or half-resolved with done low (ff_hot, 0.5 VDD: 178 and 222 fF against 135 fF), and
its balanced points as a resolved latch whose output the hold fought (0.05-0.16 V on one output; the common-mode step
from there read 6-10 % low, the charge still creeping in through the tail after 80 ns). On the schematic the decided
states came out with both outputs set or the wrong way round. So each state now starts from its own nodeset (the
outputs and both halves' latch nodes: x1.on_p/on_n, x1.op_p/op_n, names the layout keeps), the AC lines carry those
nodes, and ac_state_valid checks the state reached instead of assuming it. Reset: from the reset levels. Balanced: both
latch nodes of each half at nodeset_mid x VDD, outputs held low through r_hold, the selected half's latch unresolved;
it is the end of an evaluation that never resolves: the pFET pair there is inverted in triode (dp at ptail), an upper
bound of its evaluating capacitance. Decided: the state the clocked transient holds at the end of the same phase (the
transient runs first): where it decided, from that decision, so that the pFET half is reset with its tail off by done
as after a clocked decision; where it did not (the nFET half at 0.05 VDD, the pFET half at 0.95 VDD but at ff_hot),
from the reset levels with the outputs held low. After done the pFET half's tail node floats: the operating point puts
it at its leakage equilibrium (0.32 V at tt, 0.05 VDD, extracted) where a clocked phase leaves it higher (0.52 V falling
to 0.46 V), but its pair is below threshold either way, and the transient agrees within 1.3 %.

The transient's steps come after the decision: the slowest at the CI corners is 191 ns after the clock (pFET half, 0.95
VDD, ff_hot, extracted; 119 ns on the schematic), so the first window opens 225 ns into each phase; the bench records
when done settled in each phase, and a phase that settled after its first window opened fails the comparison
(cin_pairs).

The common-mode step runs from the balanced point, an unstable equilibrium: its latch regenerates within a few ns or
less, so any kick (the step's own, through the trim's and the layout's asymmetry, or the integrator's) grows. With
trapezoidal steps the nFET half (tt, 0.95 VDD, extracted) left the balance in both runs, opposite ways, before the
window closed (802 fF against 224 fF). The step is therefore integrated with gear, which damps that differential mode
wherever its steps are long against the regeneration time; a small step (dstep_cm) keeps the kick small, and the
latch's differential at the window's end is recorded for both runs (the cm lines). What is measured is the common-mode
response, which is what Cpp + Cpn is. Each half has its own window (the settling measured at CIN).
Charge is read from meters (a copy of the source current into a bench capacitor) rather than by integrating the printed
current: at a step's breakpoint ngspice takes a backward-Euler step, so a trapezoid of the printed current lost h/2 x
the current step (up to a third of the charge); the meter is integrated by the same rule as the DUT at every step.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from .. import BLOCKS, ngspice
from ..agree import Agreement, close, every
from ..blocks import load_block
from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import run_dir
from ..spec import VIEWS, Corner, Spec
from .bench import check_dut, fmt, run_bench
from .comparator import BLOCK, CLOCK, LOAD, NUMERICS, corner_values, integer_column, one_summary

TEMPLATES = BLOCKS / "comparator" / "cace" / "templates"
TRIM_TB = TEMPLATES / "comparator_trim_tb.sch"
CIN_TB = TEMPLATES / "comparator_cin_tb.sch"

TRIM_BITS = 6
UNTRIMMED = 32
# ---------------------------------------------------------------- method settings
# Search windows (module notes). Seen at the CI corners (schematic): |Vos(32)| <= 0.24 mV; bit 5's shift 7.8-14.4 mV
# with the W = 0.42 um trim, 10.4-18.1 mV with W = 0.63 um; each lower bit 0.9-1.48 of its binary share (the pFET
# half's bits 0 and 1 the heavy ones); predictions within 0.18 mV.
TRIM = {"bisect_resolution": 20e-6, "span_32": 5.12e-3, "msb_shift_min": 2.56e-3, "msb_shift_max": 23.04e-3,
        "bit_window": 0.9, "span_min": 0.16e-3, "check_span": 0.32e-3}
TRIM_CODES = (32, 0, 48, 40, 36, 34, 33, 63, 31, 47)  # the bench's search order, each half
CHECK_CODES = (63, 31, 47)  # measured, and predicted by superposition
HALVES = {"n": 1, "p": 0}  # half -> sel
# Input capacitance: +-10 mV steps (1 ns edges) on one input at t_first + 0, 1, 2, 3 x t_gap of each phase (inp up, inp
# down, inn up, inn down), the charge from t_before before to t_after after each step; decided at +-50 mV; AC at 1 MHz
# (the SAR clock). t_first: after the slowest decision (191 ns, module notes) with 34 ns to spare before the first
# window opens; t_gap: the last window closes 10 ns before the clock edge. An up step's charge from 5 ns before to 20,
# 60 and 245 ns after it moved by 2.5 % at most (the reset phase's floating nFET tail drifting: 187.7, 186.3, 183.2 fF,
# vcm 0.95, ss_cold, extracted; every decided state within 1.7 %), so 60 ns is settled and a step 65 ns after the
# last one adds no more than that drift. nodeset_mid: the balanced point's latch nodes start at 0.4 VDD, near where it
# settles (op nodes 0.30-0.75 V; on nodes 0.60-0.88 V where the nFET pair conducts; CI corners, both views).
# At the balanced point a 10 uV common-mode step at 20 ns, integrated by gear with steps of at most t_cm_max_step:
# - window 20 ns for the nFET half: its charge is within 0.5 % of the AC's 20 ns after the step at every CI corner and
#   view, and its latch regenerates fast (at 40 ns it had moved 10 mV at ss_cold, schematic);
# - window 100 ns for the pFET half: at 0.05 VDD its charge creeps in through the tail with 25-30 ns (ss_cold,
#   extracted: -6.5 %, -2.2 %, -0.1 % of the AC's at 60, 80, 100 ns), its latch slower to leave;
# - 5 ns steps: with 25 ns the pFET half's slow settling overshot by +2.2 to +2.5 % at 80 ns (tt, ff_hot, both views;
#   +0.1 to +0.4 % at 5 ns);
# - 10 uV: at 0.1 mV the step's kick took the nFET half (ff_hot, 0.95 VDD, extracted) off the balance within 5 ns; at
#   10 uV its latch had moved 2.4 uV at the window's end. Every latch moved at most 9 uV in the windows, but the pFET
#   half's at 0.95 VDD, ff_hot (0.9 V, alike in both runs: its pair hardly conducts there; the charge agrees within
#   2 %).
# The charge is compared as the mean of inp and inn, which cancels the first-order pull of a latch leaving the balance.
CIN = {"dstep": 10e-3, "t_step": 1e-9, "vdecide": 50e-3, "t_before": 10e-9, "t_after": 60e-9, "f_ac": 1e6,
       "t_first": 235e-9, "t_gap": 65e-9, "nodeset_mid": 0.4,
       "dstep_cm": 10e-6, "t_cm_step": 20e-9, "t_cm_after_n": 20e-9, "t_cm_after_p": 100e-9, "t_cm_max_step": 5e-9,
       "r_hold": 1e3}

# ---------------------------------------------------------------- tolerances of the second methods
EXACT = 1e-9  # the same figure rebuilt from the same numbers by another algorithm
BENCH_PRINT = 2e-5  # ngspice's printed summary (six digits) against the same figure computed here
BENCH_PRINT_ABS = 1e-9  # V, for a printed range of 0
PRINT_HALF_UNIT = 5e-6  # half a unit of the sixth printed digit, relative
STEP_PRINT_TERMS = 24  # printed offsets a step combines, at most: 2 x (6 weights + 6 references to code 32)
# Superposition: measured vs predicted within SUPERPOSITION_REL x the smallest weight + SUPERPOSITION_ABS. Seen (module
# notes) up to 0.68 of that with the W = 0.42 um trim, 0.48 with the W = 0.63 um trim (0.17 mV at ff_hot, pFET half).
# With REL below 1, a factor of 2 on any weight, up or down, moves some check code's prediction by more than the
# tolerance the altered weights give (2 d_i or d_i against REL x the new d_min + ABS) as long as d_min is above about
# 0.1 mV; below that the check asks that the error cannot move the largest step by a factor of 2 (module notes).
SUPERPOSITION_REL = 0.75
SUPERPOSITION_ABS = 50e-6
# Transient step vs AC, relative. Seen (both views, CI corners): reset -2.4 % .. +5.4 %, the largest where the nFET half
# was clocked before its reset (vcm 0.95, ss_cold): its tail node floats in reset and has not re-settled to the
# operating point's level 235-490 ns after the clock fell, so the input pair is a little more inverted than at the op.
# Decided states -0.0 % .. +1.3 %.
CIN_AGREE = 0.08
CIN_CM_AGREE = 0.05  # common-mode step from the balanced point vs AC's Cpp + Cpn, relative (seen -0.1 % .. +1.9 %)
# The balanced point's latch: the selected half's two latch nodes agreed to the six printed digits at every CI corner
# and view, where the resolved latches of the first extracted balanced points split them by 1.26 V and more; the check
# sits between, at 0.1 VDD.
LATCH_BALANCE = 0.1

# ---------------------------------------------------------------- bench columns
TRIM_COLUMNS = ["sel", "code", "centre", "span", "steps", "vos", "okb", "nu"]
TRIM_SUMMARY = ["step_max_lsb", "range_n_0", "range_n_63", "range_p_0", "range_p_63", "wrong_sign",
                "negative_steps", "invalid"]
CIN_SUMMARY = ["c_ac_max", "c_tran_max"]
CIN_AC_COLUMNS = ["f", "sel", "st", "cpp", "cnn", "cpn", "cnp", "outp", "outn", "done", "opp", "opn", "onp", "onn"]
CIN_TRAN_COLUMNS = ["f", "sel", "c", "ph", "cp_up", "cp_dn", "cp", "cn_up", "cn_dn", "cn", "outp", "outn", "t_settle"]
CIN_CM_COLUMNS = ["f", "sel", "ccp", "ccn", "outp", "outn", "latch0", "latch1"]
AC_STATES = {0: "reset", 1: "evaluating", 2: "decided +", 3: "decided -"}  # 1: the balanced point


def bits(code: int) -> list:
    """The trim bits b_0 .. b_5 of a code."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise SlopePairError(f"trim code {code} outside 0..{2 ** TRIM_BITS - 1}")
    return [(code >> i) & 1 for i in range(TRIM_BITS)]


def _symbol() -> Path:
    return load_block(BLOCK).schematic.with_suffix(".sym")


def _values(settings: dict) -> dict:
    return {k: fmt(v) for k, v in settings.items()}


def trim_conditions(spec: Spec) -> float:
    """vcm (fraction of VDD) of the trim rows; both rows must agree and name 6 bits."""
    rows = [spec.rows[r].conditions for r in ("cmp.trim_step", "cmp.trim_range")]
    fractions = {float(c["vcm_fraction"]) for c in rows}
    widths = {int(c["trim_bits"]) for c in rows}
    if len(fractions) != 1 or widths != {TRIM_BITS}:
        raise SlopePairError(f"the trim bench measures {TRIM_BITS} bits at one common mode; the trim rows give vcm "
                             f"{sorted(fractions)}, bits {sorted(widths)}")
    return fractions.pop()


def cin_conditions(spec: Spec) -> list:
    """The common modes (fractions of VDD) of cmp.input_capacitance."""
    fractions = spec.rows["cmp.input_capacitance"].conditions["vcm_fraction"]
    fractions = [float(f) for f in (fractions if isinstance(fractions, list) else [fractions])]
    if not fractions or not all(0 < f < 1 for f in fractions):
        raise SlopePairError(f"cmp.input_capacitance: vcm_fraction must be fractions of VDD in (0, 1), got {fractions}")
    return fractions


# ---------------------------------------------------------------- trim: arithmetic of the figures
def weights(vos: dict) -> list:
    """d_i = |Vos(32 ^ 2^i) - Vos(32)| / 2 from a half's offsets by code."""
    return [abs(vos[UNTRIMMED ^ (1 << i)] - vos[UNTRIMMED]) / 2 for i in range(TRIM_BITS)]


def designed_direction(i: int) -> int:
    """-1 when flipping bit i of code 32 must lower Vos (bits 0-4 are set by the flip), +1 when it must raise it (bit
    5 is cleared, code 0): a set bit lowers the offset."""
    return 1 if (UNTRIMMED >> i) & 1 else -1


def wrong_signs(vos: dict) -> list:
    """The bits whose flip does not move Vos strictly the designed way (a dead bit counts as wrong)."""
    return [i for i in range(TRIM_BITS)
            if (vos[UNTRIMMED ^ (1 << i)] - vos[UNTRIMMED]) * designed_direction(i) <= 0]


def steps(d: list) -> list:
    """step(c -> c+1) = 2 d_k - 2 sum_{j<k} d_j for c = 0..62, k the lowest 0 bit of c (the offset's fall from code c
    to c+1; negative = not monotonic)."""
    out = []
    for c in range(2 ** len(d) - 1):
        k = 0
        while (c >> k) & 1:
            k += 1
        out.append(2 * d[k] - 2 * sum(d[:k]))
    return out


@dataclass
class TrimHalf:
    name: str  # "n" or "p"
    vos: dict  # code -> offset (V)
    valid: dict  # code -> search valid

    @property
    def all_valid(self) -> bool:
        return all(self.valid.get(c, False) for c in TRIM_CODES)

    def weights(self) -> list:
        return weights(self.vos)

    def steps(self) -> list:
        return steps(self.weights())

    def ranges(self) -> dict:
        """|Vos(0) - Vos(32)| and |Vos(63) - Vos(32)|: how far the trim moves the offset each way."""
        return {0: abs(self.vos[0] - self.vos[UNTRIMMED]), 63: abs(self.vos[63] - self.vos[UNTRIMMED])}


@dataclass
class TrimResult:
    corner: Corner
    halves: dict  # "n"/"p" -> TrimHalf
    rows: list  # dicts of TRIM_COLUMNS, as the bench wrote them
    summary: dict  # the bench's own summary (TRIM_SUMMARY)
    run_dir: Path = None
    lsb_bits: int = 8

    @property
    def lsb(self) -> float:
        return self.corner.vdd / 2 ** self.lsb_bits

    @property
    def usable(self) -> bool:
        """Every search valid and every bit moving the offset the designed way."""
        return all(h.all_valid and not wrong_signs(h.vos) for h in self.halves.values())

    def largest_step(self) -> float:
        """The largest step of either half (V); inf when a search is not valid or a bit has the wrong sign."""
        if not self.usable:
            return math.inf
        return max(max(h.steps()) for h in self.halves.values())

    def figures(self) -> dict:
        return {"cmp.trim_step": self.largest_step() / self.lsb}


def trim_range_figure(trim: TrimResult, sigma_n_mid: float, sigma_p_mid: float) -> float:
    """cmp.trim_range: min over halves and directions of the range / that half's Monte Carlo sigma at mid-rail
    (OffsetResult.sigma(0) for the nFET half, sigma(1) for the pFET half). NaN when a trim search is not valid or a bit
    has the wrong sign, or a sigma is not a positive number; an infinite sigma (an offset search that failed)
    gives 0."""
    sigmas = {"n": sigma_n_mid, "p": sigma_p_mid}
    if not trim.usable or not all(isinstance(s, (int, float)) and not isinstance(s, bool) and s > 0
                                  and not math.isnan(s) for s in sigmas.values()):
        return math.nan
    return min(r / sigmas[name] for name, half in trim.halves.items() for r in half.ranges().values())


# ---------------------------------------------------------------- input capacitance: results
@dataclass
class CinResult:
    corner: Corner
    ac: list  # dicts of CIN_AC_COLUMNS
    tran: list  # dicts of CIN_TRAN_COLUMNS
    cm: list  # dicts of CIN_CM_COLUMNS
    summary: dict  # CIN_SUMMARY
    run_dir: Path = None

    def states(self) -> list:
        """(vcm fraction, sel, state name, C at inp, C at inn) of every AC state whose operating point is the state
        it stands for (ac_state_valid)."""
        return [(r["f"], int(r["sel"]), AC_STATES[int(r["st"])], r["cpp"], r["cnn"])
                for r in self.ac if ac_state_valid(r, self.corner.vdd, decided_phase(self.tran, r))]

    def figure(self) -> float:
        """cmp.input_capacitance: the largest AC capacitance over inputs, states, halves and common modes; inf when any
        state's operating point is not the state it stands for."""
        if not self.ac or len(self.states()) != len(self.ac):
            return math.inf
        return max(max(cp, cn) for _, _, _, cp, cn in self.states())

    def worst(self) -> tuple:
        return max(self.states(), key=lambda s: max(s[3], s[4]))

    def by_state(self) -> dict:
        """The largest capacitance of either input over common modes and halves of each kind of state (reset,
        evaluating, decided), as the datasheet's table gives them."""
        out = {}
        for f, sel, state, cp, cn in self.states():
            key = state.split()[0]
            out[key] = max(out.get(key, 0.0), cp, cn)
        return out

    def figures(self) -> dict:
        return {"cmp.input_capacitance": self.figure()}


def decided_phase(tran: list, row: dict):
    """The transient line an AC decided state stands for: the evaluation phase of cycle 1 (+vdecide, state 2) or 2
    (-vdecide, state 3) at the same common mode and half; None for the other states or when there is none."""
    st = int(row["st"])
    if st not in (2, 3):
        return None
    return next((t for t in tran if t["f"] == row["f"] and int(t["sel"]) == int(row["sel"])
                 and int(t["c"]) == st - 1 and int(t["ph"]) == 1), None)


def latch_split(row: dict) -> float:
    """|on_p - on_n| for the nFET half (sel 1), |op_p - op_n| for the pFET half: how far its latch has resolved."""
    return abs(row["onp"] - row["onn"]) if int(row["sel"]) == 1 else abs(row["opp"] - row["opn"])


def ac_state_valid(row: dict, vdd: float, phase: dict = None) -> bool:
    """Is an AC operating point the state it stands for? With the clock high the operating point of a latch is not
    unique (module notes), so the state reached is checked, not assumed. Reset: outputs and done low. Balanced:
    outputs and done low and the selected half's latch unresolved (latch_split below LATCH_BALANCE x VDD). Decided:
    the state the clocked transient holds at the end of the same phase (`phase`, decided_phase): where it decided,
    the output of that sign high, the other low, done high, and the half's latch as a decision leaves it (nFET half:
    resolved that way, on_p low for +vdecide; pFET half: reset by done, both op nodes low); where it did not decide
    (the nFET half at the bottom, the pFET half at the top), outputs and done low. No transient line: not valid."""
    high = {k: row[k] > vdd / 2 for k in ("outp", "outn", "done")}
    st = int(row["st"])
    if st == 0:
        return not any(high.values())
    if st == 1:
        return not any(high.values()) and latch_split(row) < LATCH_BALANCE * vdd
    if phase is None:
        return False
    decided = (phase["outp"] > vdd / 2, phase["outn"] > vdd / 2)
    if decided == (False, False):
        return not any(high.values())
    if decided != ((True, False) if st == 2 else (False, True)):
        return False  # the transient decided the wrong way, or set both outputs: no state to stand for
    if (high["outp"], high["outn"], high["done"]) != decided + (True,):
        return False
    if int(row["sel"]) == 1:
        return latch_split(row) > vdd / 2 and (row["onp"] < row["onn"]) == (st == 2)
    return max(row["opp"], row["opn"]) < vdd / 2


# ---------------------------------------------------------------- benches
def _check_view(view: str, dut: Path) -> Path:
    return check_dut(view, dut)


def measure_trim(view: str, dut: Path, corner: Corner, spec: Spec, folder: str = None) -> TrimResult:
    """The trim bench at one corner (one ngspice run, run folder `{view}/trim/{corner}` unless `folder`)."""
    dut = _check_view(view, dut)
    values = {**corner_values(corner, mismatch=False), **_values({**CLOCK, **NUMERICS, **LOAD, **TRIM}),
              "vcm_fraction": fmt(trim_conditions(spec)), "lsb_bits": str(spec.lsb_bits)}
    run = run_bench(TRIM_TB, run_dir(folder or f"{view}/trim/{corner.name}"), values, dut, _symbol())
    return read_trim(run, corner, spec.lsb_bits)


def read_trim(run, corner: Corner, lsb_bits: int = 8) -> TrimResult:
    """The trim bench's lines and its one summary line (run: bench.BenchRun), as collect_trim takes them."""
    rows = ngspice.read_table(run.result_file("_codes"), TRIM_COLUMNS)
    summary = one_summary(ngspice.read_table(run.result_file(), TRIM_SUMMARY), run.result_file())
    return collect_trim(corner, rows, summary, run.run_dir, lsb_bits)


def collect_trim(corner: Corner, rows: list, summary: dict, folder: Path = None, lsb_bits: int = 8) -> TrimResult:
    """The bench's lines as halves; every code of TRIM_CODES must appear once a half, in the bench's order, and no line
    of another half (a garbled sel)."""
    sels = integer_column(rows, "sel", folder or "trim bench")
    halves = {}
    for name, sel in HALVES.items():
        mine = [r for r, s in zip(rows, sels) if s == sel]
        codes = integer_column(mine, "code", folder or "trim bench")
        if codes != list(TRIM_CODES):
            raise SlopePairError(f"trim bench wrote codes {codes} for the {name}FET half, expected {list(TRIM_CODES)}")
        halves[name] = TrimHalf(name, {int(r["code"]): r["vos"] for r in mine},
                                {int(r["code"]): r["okb"] > 0.5 for r in mine})
    if len(rows) != len(HALVES) * len(TRIM_CODES):
        raise SlopePairError(f"trim bench wrote {len(rows)} lines of sel {sorted(set(sels))}, expected "
                             f"{len(TRIM_CODES)} for each of sel {sorted(HALVES.values())}")
    return TrimResult(corner, halves, rows, summary, folder, lsb_bits)


def measure_cin(view: str, dut: Path, corner: Corner, spec: Spec, folder: str = None) -> CinResult:
    """The input-capacitance bench at one corner (one ngspice run, run folder `{view}/cin/{corner}` unless
    `folder`)."""
    dut = _check_view(view, dut)
    if CLOCK["t_reset"] != CLOCK["t_eval"]:
        raise SlopePairError("the input-capacitance bench places its steps in equal reset and evaluation phases")
    fractions = cin_conditions(spec)
    values = {**corner_values(corner, mismatch=False), **_values({**CLOCK, **NUMERICS, **LOAD, **CIN}),
              "vcm_fractions": " ".join(fmt(f) for f in fractions)}
    run = run_bench(CIN_TB, run_dir(folder or f"{view}/cin/{corner.name}"), values, dut, _symbol())
    return read_cin(run, corner, fractions)


CIN_FRACTION_PRINT = 1e-6  # a common mode as the bench printed it (six digits) against the one it was given


def read_cin(run, corner: Corner, fractions: list) -> CinResult:
    """The input-capacitance bench's lines (run: bench.BenchRun): for every common mode of `fractions` and both halves
    each AC state once, each transient (cycle, phase) once, one common-mode line; one summary line. A line missing,
    duplicated or garbled (a common mode not asked, an index not a whole number) is a one-line error."""
    ac = ngspice.read_table(run.result_file("_ac"), CIN_AC_COLUMNS)
    tran = ngspice.read_table(run.result_file("_tran"), CIN_TRAN_COLUMNS)
    cm = ngspice.read_table(run.result_file("_cm"), CIN_CM_COLUMNS)
    summary = one_summary(ngspice.read_table(run.result_file(), CIN_SUMMARY), run.result_file())
    where = run.run_dir

    def keys(rows, columns):
        out = []
        for row, *idx in zip(rows, *(integer_column(rows, c, where) for c in columns)):
            near = [i for i, f in enumerate(fractions) if abs(row["f"] - f) <= CIN_FRACTION_PRINT]
            if len(near) != 1:
                raise SlopePairError(f"input-capacitance bench wrote a line at vcm {row['f']!r}, not one of "
                                     f"{list(fractions)} ({where})")
            out.append((near[0], *idx))
        return sorted(out)

    sels = sorted(HALVES.values())
    want = {"AC": [(f, h, st) for f in range(len(fractions)) for h in sels for st in sorted(AC_STATES)],
            "transient": [(f, h, c, ph) for f in range(len(fractions)) for h in sels for c in (1, 2) for ph in (0, 1)],
            "common-mode": [(f, h) for f in range(len(fractions)) for h in sels]}
    got = {"AC": keys(ac, ("sel", "st")), "transient": keys(tran, ("sel", "c", "ph")), "common-mode": keys(cm, ("sel",))}
    for kind, lines in got.items():
        if lines != want[kind]:
            raise SlopePairError(f"input-capacitance bench wrote {len(lines)} {kind} lines, expected {len(want[kind])}, "
                                 f"each common mode, half and state once ({where})")
    return CinResult(corner, ac, tran, cm, summary, run.run_dir)


# ---------------------------------------------------------------- checks: trim
def predict(vos32: float, d: list, code: int) -> float:
    """Superposition in the signed model: Vos(c) = Vos0 - sum_i (2 b_i(c) - 1) d_i, Vos0 taken from Vos(32)."""
    vos0 = vos32 + sum((2 * b - 1) * w for b, w in zip(bits(UNTRIMMED), d))
    return vos0 - sum((2 * b - 1) * w for b, w in zip(bits(code), d))


def superposition_tolerance(d: list) -> float:
    return SUPERPOSITION_REL * min(d) + SUPERPOSITION_ABS


def superposition_check(name: str, vos32: float, d: list, cases) -> Agreement:
    """cases: (code, measured Vos, search valid). Each measured offset within superposition_tolerance(d) of its
    superposition prediction from Vos(32) and the weights d (d_0 .. d_5). And the check must be able to see every
    weight error that matters to the figure: a factor of 2 (up or down) on any one weight must move some check code's
    prediction by more than the tolerance those altered weights give, unless it leaves the reported figure (the
    largest step) within a factor of 2 (strictly between half and twice it), so that no factor of 2 on the figure can
    hide in a weight the bench does not resolve (module notes)."""
    if len(d) != TRIM_BITS or not all(isinstance(w, (int, float)) and math.isfinite(w) and w > 0 for w in d) \
            or not math.isfinite(vos32):
        return Agreement(name, False, f"weights {d!r} or Vos(32) {vos32!r} not usable")
    tol = superposition_tolerance(d)
    largest = max(steps(d))
    items = []
    for i in range(TRIM_BITS):
        for factor in (2.0, 0.5):
            altered = [w * factor if j == i else w for j, w in enumerate(d)]
            moved = max(abs(predict(vos32, altered, c) - predict(vos32, d, c)) for c in CHECK_CODES)
            seen = moved > superposition_tolerance(altered)
            step = max(steps(altered))
            harmless = largest / 2 < step < 2 * largest
            if not seen:  # only the weight errors the predictions cannot see are listed
                items.append((f"a factor {factor:g} on d_{i} moves the predictions by {moved * 1e6:.0f} uV, within "
                              f"{superposition_tolerance(altered) * 1e6:.0f} uV, and the largest step to "
                              f"{step / largest:.2f} of itself", harmless))
    cases = list(cases)
    for code, measured, valid in cases:
        pred = predict(vos32, d, code)
        items.append((f"code {code}: measured {measured * 1e3:.4f} mV, predicted {pred * 1e3:.4f} mV",
                      bool(valid) and math.isfinite(measured) and abs(measured - pred) <= tol))
    if not cases:
        return Agreement(name, False, "no measured code to compare")
    return every(name, items, detail=f"within {tol * 1e6:.0f} uV")


def sign_check(name: str, half_vos: dict) -> Agreement:
    """Setting any bit lowers the offset: bits 0-4 set from code 32, and bit 5 cleared (code 0) raises it."""
    items = []
    for i in range(TRIM_BITS):
        shift = half_vos[UNTRIMMED ^ (1 << i)] - half_vos[UNTRIMMED]
        must = "raise" if UNTRIMMED >> i & 1 else "lower"  # clearing bit 5 raises Vos, setting bits 0-4 lowers it
        items.append((f"bit {i}: Vos moves {shift * 1e3:+.4f} mV (must {must} it)",
                      shift > 0 if must == "raise" else shift < 0))
    return every(name, items)


def monotonic_check(name: str, d: list) -> Agreement:
    """Every step c -> c+1 from the weights lowers the offset (a negative step: the code after is above the one
    before, and a binary search of the calibration can skip over the right code)."""
    return every(name, [(f"{c} -> {c + 1}: {s * 1e6:.1f} uV", s >= 0) for c, s in enumerate(steps(d))])


def rebuild_trim_step(halves_vos: dict, lsb: float) -> float:
    """cmp.trim_step rebuilt another way: every code's offset by superposition (the signed model), the largest fall
    between adjacent codes of either half, in LSB."""
    best = -math.inf
    for vos in halves_vos.values():
        d = [abs(vos[UNTRIMMED ^ (1 << i)] - vos[UNTRIMMED]) / 2 for i in range(TRIM_BITS)]
        curve = [predict(vos[UNTRIMMED], d, c) for c in range(2 ** TRIM_BITS)]
        for a, b in zip(curve, curve[1:]):
            best = a - b if a - b > best else best
    return best / lsb if halves_vos else math.nan


def trim_summary_checks(prefix: str, summary: dict, halves_vos: dict, lsb: float) -> list:
    """The numbers ngspice wrote in the summary (the row CACE reads) against the same numbers computed here from the
    bench's lines: largest step, four ranges, wrong-sign bits, negative steps."""
    summary = {key: summary.get(key, math.nan) for key in TRIM_SUMMARY}  # a number missing never agrees
    # The lines print each offset to six digits (half a unit: 5e-6 of it). A step combines up to STEP_PRINT_TERMS
    # printed offsets (d_k and the lower weights, each a difference against code 32), so the rebuilt step can be off
    # by that many half-units of the largest offset: about 2e-4 LSB, far below any step (0.03-0.1 LSB), so a factor
    # of 2 or the smallest step for the largest still fails.
    vmax = max((abs(v) for vos in halves_vos.values() for v in vos.values()), default=math.nan)
    out = [close(f"{prefix} [step_max_lsb]", summary["step_max_lsb"], rebuild_trim_step(halves_vos, lsb),
                 rel=BENCH_PRINT, abs_=STEP_PRINT_TERMS * PRINT_HALF_UNIT * vmax / lsb)]
    for name, vos in halves_vos.items():
        for code in (0, 63):
            out.append(close(f"{prefix} [range_{name}_{code}]", summary[f"range_{name}_{code}"],
                             abs(vos[code] - vos[UNTRIMMED]), rel=BENCH_PRINT, abs_=BENCH_PRINT_ABS, unit=" V"))
    wrong = sum(len(wrong_signs(v)) for v in halves_vos.values())
    negative = sum(1 for v in halves_vos.values() for s in steps(weights(v)) if s < 0)
    out.append(close(f"{prefix} [wrong_sign]", summary["wrong_sign"], float(wrong)))
    out.append(close(f"{prefix} [negative_steps]", summary["negative_steps"], float(negative)))
    return out


def trim_checks(corner: str, res: TrimResult) -> list:
    """Every agreement of a trim run: every search valid, the bits' signs, the figure rebuilt, the bench's summary,
    and the superposition predictions (the second method). Monotonicity is flagged apart (trim_flags)."""
    rows = res.rows
    out = [every(f"{corner}: trim searches valid",
                 [(f"sel {int(r['sel'])} code {int(r['code'])}", r["okb"] > 0.5) for r in rows])]
    halves_vos = {}
    for name, sel in HALVES.items():  # from the bench's own lines, not through TrimHalf
        halves_vos[name] = {int(r["code"]): r["vos"] for r in rows if int(r["sel"]) == sel}
    for name, vos in halves_vos.items():
        if set(vos) != set(TRIM_CODES):
            out.append(Agreement(f"{corner}: trim codes [{name}]", False, f"codes {sorted(vos)}"))
            continue
        d = weights(vos)
        out.append(sign_check(f"{corner}: trim bit signs [{name}]", vos))
        valid = {int(r["code"]): r["okb"] > 0.5 for r in rows if int(r["sel"]) == HALVES[name]}
        out.append(superposition_check(f"{corner}: trim superposition [{name}]", vos[UNTRIMMED], d,
                                       [(c, vos[c], valid[c]) for c in CHECK_CODES]))
    if all(set(v) == set(TRIM_CODES) for v in halves_vos.values()):
        out.append(close(f"{corner}: trim step figure vs every code", res.figures()["cmp.trim_step"],
                         rebuild_trim_step(halves_vos, res.lsb), rel=EXACT))
        out += trim_summary_checks(f"{corner}: trim bench summary vs lines", res.summary, halves_vos, res.lsb)
    return out


def trim_flags(corner: str, res: TrimResult) -> list:
    """Each half's monotonicity (a flag for the report and the recorded detail, not a second method)."""
    return [monotonic_check(f"{corner}: trim steps non-negative [{name}]", half.weights())
            for name, half in res.halves.items() if set(half.vos) == set(TRIM_CODES)]


def trim_detail(res: TrimResult) -> dict:
    """What a recorded trim figure carries: per half Vos(32), weights, smallest and largest step, negative steps,
    ranges, every search's validity; and the run folder."""
    out = {"run": str(res.run_dir)}
    for name, half in res.halves.items():
        st = half.steps()
        out[name] = {"vos32": half.vos[UNTRIMMED], "weights": half.weights(), "step_min": min(st), "step_max": max(st),
                     "negative_steps": sum(1 for s in st if s < 0), "ranges": half.ranges(),
                     "invalid_searches": [c for c in TRIM_CODES if not half.valid.get(c, False)]}
    return out


# ---------------------------------------------------------------- checks: input capacitance
def cin_tran_vs_ac_check(name: str, cases, rel: float = CIN_AGREE) -> Agreement:
    """cases: (label, transient C, AC C) of the states both methods cover (reset, decided), each within rel."""
    items = []
    for label, tran, ac in cases:
        ok = all(isinstance(v, (int, float)) and math.isfinite(v) for v in (tran, ac)) and ac > 0 \
            and abs(tran - ac) <= rel * ac
        items.append((f"{label}: transient {tran * 1e15:.2f} fF, AC {ac * 1e15:.2f} fF", ok))
    return every(name, items, detail=f"within {rel:.0%}")


def cin_figure_rebuilt(ac_rows: list, tran_rows: list, vdd: float) -> float:
    """cmp.input_capacitance rebuilt from the AC lines: the largest of Cpp and Cnn over every line, inf when any
    line's operating point is not its state."""
    best = math.nan if not ac_rows else -math.inf
    for r in ac_rows:
        if not ac_state_valid(r, vdd, decided_phase(tran_rows, r)):
            return math.inf
        for key in ("cpp", "cnn"):
            best = r[key] if r[key] > best else best
    return best


def cin_pairs(res: CinResult) -> tuple:
    """The comparable (label, transient, AC) pairs: the transient's reset phases against AC state 0, its evaluation
    phases against AC states 2 (cycle 1, +vdecide) and 3 (cycle 2, -vdecide), a phase whose done settled after its
    first step's window opened as NaN (its steps saw the phase before its state: the pair fails); and at the balanced
    point (label, common-mode C, AC's Cpp + Cpn), both taken as the mean of the two inputs (module notes)."""
    ac = {(r["f"], int(r["sel"]), int(r["st"])): r for r in res.ac}
    pairs = []
    for t in res.tran:
        st = 0 if int(t["ph"]) == 0 else 1 + int(t["c"])
        a = ac.get((t["f"], int(t["sel"]), st))
        label = f"vcm {t['f']:g} sel {int(t['sel'])} cycle {int(t['c'])} {AC_STATES[st]}"
        cp, cn = t["cp"], t["cn"]
        if not t["t_settle"] < CIN["t_first"] - CIN["t_before"]:
            # done moved after the first step's window opened: the steps saw the phase before its state
            label += f" (done settled {t['t_settle'] * 1e9:.0f} ns into the phase, inside the steps' windows)"
            cp = cn = math.nan
        pairs.append((f"{label} inp", cp, a["cpp"] if a else math.nan))
        pairs.append((f"{label} inn", cn, a["cnn"] if a else math.nan))
    cm = []
    for r in res.cm:
        a = ac.get((r["f"], int(r["sel"]), 1))
        rebuilt = (a["cpp"] + a["cpn"] + a["cnn"] + a["cnp"]) / 2 if a else math.nan
        moved = max(abs(r["latch0"]), abs(r["latch1"]))
        cm.append((f"vcm {r['f']:g} sel {int(r['sel'])} evaluating, mean of inp and inn (latch moved "
                   f"{moved * 1e3:.2g} mV)", (r["ccp"] + r["ccn"]) / 2, rebuilt))
    return pairs, cm


def cin_checks(corner: str, res: CinResult) -> list:
    """Every agreement of an input-capacitance run: every AC state is the state it stands for, the transient against
    AC in reset and decided states, the common-mode step against AC at the balanced point, the figure rebuilt from
    the AC lines, and ngspice's summary."""
    vdd = res.corner.vdd
    pairs, cm = cin_pairs(res)
    out = [every(f"{corner}: cin operating points are their states",
                 [(f"vcm {r['f']:g} sel {int(r['sel'])} {AC_STATES[int(r['st'])]}: outp {r['outp']:.3f} outn "
                   f"{r['outn']:.3f} done {r['done']:.3f} on_p/on_n {r['onp']:.3f}/{r['onn']:.3f} op_p/op_n "
                   f"{r['opp']:.3f}/{r['opn']:.3f}", ac_state_valid(r, vdd, decided_phase(res.tran, r)))
                  for r in res.ac]),
           cin_tran_vs_ac_check(f"{corner}: cin transient vs AC", pairs),
           cin_tran_vs_ac_check(f"{corner}: cin common-mode step vs AC at the balanced point", cm, rel=CIN_CM_AGREE),
           close(f"{corner}: cin figure vs AC lines", res.figure(), cin_figure_rebuilt(res.ac, res.tran, vdd),
                 rel=EXACT, unit=" F"),
           close(f"{corner}: cin bench summary vs AC lines", res.summary.get("c_ac_max", math.nan),
                 max((max(r["cpp"], r["cnn"]) for r in res.ac), default=math.nan), rel=BENCH_PRINT, unit=" F"),
           close(f"{corner}: cin bench summary vs transient lines", res.summary.get("c_tran_max", math.nan),
                 max((max(r["cp"], r["cn"]) for r in res.tran), default=math.nan), rel=BENCH_PRINT, unit=" F")]
    return out


# ---------------------------------------------------------------- report
def half_summary(half: TrimHalf) -> tuple:
    """(weights d_0..d_5, largest step, ranges {0: ..., 63: ...}) of one half, in V: what the reports print."""
    return half.weights(), max(half.steps()), half.ranges()


def format_trim(res: TrimResult) -> str:
    lines = [f"trim, {res.corner.name} (LSB {res.lsb * 1e3:.3f} mV)"]
    for name, half in res.halves.items():
        d, step, r = half_summary(half)
        lines.append(f"  {name}FET half: Vos(32) {half.vos[UNTRIMMED] * 1e3:+.4f} mV; d_0..d_5 "
                     f"{' '.join(f'{w * 1e6:.0f}' for w in d)} uV; steps {min(half.steps()) * 1e6:.0f}.."
                     f"{step * 1e6:.0f} uV (largest {step / res.lsb:.4f} LSB); range to 0 {r[0] * 1e3:.3f} mV, "
                     f"to 63 {r[63] * 1e3:.3f} mV")
        for c in CHECK_CODES:
            pred = predict(half.vos[UNTRIMMED], d, c)
            lines.append(f"    code {c}: measured {half.vos[c] * 1e3:+.4f} mV, superposition {pred * 1e3:+.4f} mV "
                         f"({(half.vos[c] - pred) * 1e6:+.0f} uV)")
    return "\n".join(lines)


def format_cin(res: CinResult) -> str:
    lines = [f"input capacitance, {res.corner.name} (AC at {CIN['f_ac'] / 1e6:g} MHz; fF at inp / inn)"]
    for f, sel, state, cp, cn in res.states():
        lines.append(f"  vcm {f:.2f} VDD sel {sel} {state:10s} {cp * 1e15:7.1f} / {cn * 1e15:7.1f}")
    if res.states():
        f, sel, state, cp, cn = res.worst()
        lines.append(f"  worst: {max(cp, cn) * 1e15:.1f} fF (vcm {f:.2f} VDD, sel {sel}, {state})")
    return "\n".join(lines)
