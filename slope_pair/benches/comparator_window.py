"""Each comparator half's common-mode window: the vcm edge where the half, forced by `sel`, stops deciding.

The MSB picks the nFET half (sel = 1) for the upper half of the range and the pFET half (sel = 0) for the lower half.
Outside its window a half's input pair is starved and the decision does not come in time. The behavioural SAR model
needs the edge and what the outputs do past it. A flipped MSB select (the upper half decided by the pFET half, the
lower half by the nFET half) must then give codes more than 1 LSB away from the model.

Method (bench blocks/comparator/cace/templates/comparator_window_tb.sch, one ngspice run a corner and half, nominal
devices, the SAR clock comparator.CLOCK, the decision benches' numerics and load):
  - A point at common mode vcm (a fraction of VDD) runs a warm-up cycle and then four judged cycles with inputs
    +vin, -vin, +vin, -vin apart, vin = 1/2 LSB = VDD/512. The signs alternate, so each decision follows an opposite
    one, the case where the previous decision's memory hurts most. The point *works* (step edge) when all four
    decisions are right 1 ns before the clock falls: the decision arrives within the SAR step. It works *fast* when,
    in addition, done rises within cmp.decision_time's limit (250 ns) of the clock edge.
  - Scan the whole range in scan_points steps of 0.025 VDD, from the rail where the half is strong (f_in: VDD for
    the nFET half, 0 for the pFET half) to the rail where its pair starves (f_out). The scan shows the window
    reaches the strong rail and has one edge: no point past the first failure works again.
  - Bisect each edge between the scan's last working and first failing points, bisect_steps halvings
    (0.025 / 16 = 0.16 % VDD). The edge is the centre of the final interval.
  - The second, independent method is a ramp in the same deck. vcm starts ramp_margin inside the inner edge and
    steps by ramp_step every two cycles (one +vin and one -vin decision a level) to ramp_margin outside the outer
    edge. It is one continuous transient, so each level has a history at a neighbouring vcm and not an operating
    point. Its waveform is read here: vcm at each clock rise, the outputs 1 ns before the clock falls, done's
    crossing. These are found here, not by ngspice meas. The ramp's edge must agree with the bisection within
    RAMP_AGREE. Every ramp level at least CHECK_DISTANCE inside an edge must work and every level at least that far
    outside must fail. A swapped sense, an edge off by a factor of 2 or a second edge fails these checks.
  - Large differential (the SAR's early steps: the held input on one side, a DAC level up to VDD/2 away on the
    other). The behavioural model's rule (rule_decides): the nFET half decides iff max(inp, inn) >= its edge E, the
    pFET half iff min(inp, inn) <= E, whatever the other input. After the bisections the same deck runs the points
    of large_specs, placed from its own step edge E (the one the report commits): the strong input LARGE_MARGIN
    inside or outside E, the weak one at the starved rail or halfway to it, and a mid-range control. A point runs
    like a window point, but the inputs swap every cycle (the strong one on inp in two judged cycles, on inn in the
    other two), so both decisions are judged. A point with an input outside the rails is not run (the SAR never
    sees one). Every point run must decide exactly when the rule says so, or the report is not written.
Cost: about 35 s of one core a corner and half; the six runs take about 2 minutes on two cores.

Past the step edge, the outcome of each failing cycle is kept: `none` (outp = outn = 0 at the end of the high phase,
so done never rose), `wrong` (the opposite output high) or `both`.
"""
import math
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from .. import BLOCKS, ngspice
from ..agree import Agreement, close, every
from ..corners import run_all, workers
from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import run_dir, write_atomic
from ..spec import Corner, Spec
from .bench import fmt, run_bench
from .comparator import (CLOCK, LOAD, NUMERICS, TEMPLATES, _symbol, _values, corner_values, integer_column,
                         one_summary, read_waves, schematic_netlist)
from .comparator_checks import crossings

WINDOW_TB = TEMPLATES / "comparator_window_tb.sch"
REPORT = BLOCKS / "comparator" / "cm_window.md"
COMMAND = "python -m slope_pair.benches.comparator_window --write"

# The half each `sel` forces and its scan: from the rail where it is strong to the rail where its pair starves.
HALVES = {"n": {"sel": 1, "f_in": 1.0, "f_out": 0.0, "name": "nFET half (sel = 1)"},
          "p": {"sel": 0, "f_in": 0.0, "f_out": 1.0, "name": "pFET half (sel = 0)"}}
# 41 points: 0.025 VDD apart. 4 halvings: 0.16 % VDD final interval, below the 0.5 % asked of the edge.
# Ramp: 0.25 % VDD a level, from 2 % inside to 2 % outside (about 17 levels, 35 cycles).
WINDOW = {"scan_points": 41, "bisect_steps": 4, "ramp_margin": 0.02, "ramp_step": 0.0025}
JUDGED_CYCLES = 4
# The ramp's edge against the bisection's: two ramp levels. The ramp's own resolution (one level) plus the bisection's
# interval (0.16 %), with room for the ramp's different history. A factor of 2 or a swapped sense is tens of percent.
RAMP_AGREE = 2 * WINDOW["ramp_step"]
# Ramp levels this far inside an edge must work, this far outside must fail (fraction of VDD).
CHECK_DISTANCE = 0.01
READ_BEFORE_FALL = 1e-9  # the outputs are read this long before the clock falls (the bench's tend)
SLOW_FIT_FROM = 100e-9  # decision times above this enter the doubling fit (the exponential tail near the edge)

SUMMARY_COLUMNS = ["ss", "si", "so", "nrs", "fs", "fi", "fo", "nrf", "nlev", "rs"]
CYCLE_COLUMNS = ["phase", "j", "k", "f", "c", "sign", "dp", "dn", "ok", "td"]
POINT_COLUMNS = ["phase", "j", "k", "f", "step", "fast"]
EDGE_STATES = {0: "every scan point worked (no edge before the rail)", 1: "bracketed",
               2: "the scan's first point (the strong rail) failed"}
EDGES = ("step", "fast")
# Large differential: the strong input this far inside and outside the step edge (fraction of VDD, 2.6 LSB). An
# exploratory scan of the strong input in 0.005 VDD steps (weak input at the rail and halfway) found the
# large-differential edge within 0.005 VDD of E at all three CI corners, so 0.01 leaves a factor of two; it is also
# below every corner's time-doubling step (0.016-0.025 VDD), so the check pins the rule to well within one doubling.
LARGE_MARGIN = 0.01
LARGE_COLUMNS = ["k", "hi", "lo", "go"]
LARGE_KEY = "cm_window_large_differential"  # the report's yaml key
LARGE_INPUT_AGREE = 1e-5  # the deck writes the inputs with six digits


def half_vin(spec: Spec, vdd: float) -> float:
    """The differential input: 1/2 LSB (VDD / 512 for 8 bits)."""
    return spec.lsb(vdd) / 2


def t_fast(spec: Spec) -> float:
    """The fast edge's limit: cmp.decision_time's (250 ns)."""
    return spec.rows["cmp.decision_time"].max


def outcome(sign: float, dp: float, dn: float, half: float) -> str:
    """One decision read at the end of the high phase: right, wrong, none (no output high) or both."""
    p, n = dp > half, dn > half
    if p and n:
        return "both"
    if not (p or n):
        return "none"
    return "right" if p == (sign > 0) else "wrong"


# ---------------------------------------------------------------- large differential
@dataclass(frozen=True)
class LargeSpec:
    """A large-differential point: its inputs are linear in the step edge E (fractions of VDD), hi = a * E + b for
    the higher input and likewise for the lower; the deck puts hi on inp in +vin cycles and on inn in -vin ones."""
    label: str
    hi: tuple  # (a, b)
    lo: tuple  # (a, b)

    def inputs(self, edge: float) -> tuple:
        return self.hi[0] * edge + self.hi[1], self.lo[0] * edge + self.lo[1]


def large_specs(half: str, margin: float = LARGE_MARGIN) -> list:
    """The large-differential points of a half: the strong input (the higher for the nFET half, the lower for the
    pFET half) `margin` inside the edge (`inside_*`) or outside it (`outside_*`), the weak input at the starved rail
    (`*_rail`, the largest differential) or halfway between the strong input and that rail (`*_mid`); and `control`,
    both inputs well inside the window (0.9 and 0.5 VDD for the nFET half, 0.1 and 0.5 for the pFET half)."""
    cfg = HALVES[half]
    rail, out = cfg["f_out"], 1 if cfg["f_out"] > cfg["f_in"] else -1  # out: the direction that starves the half
    specs = []
    for side, shift in (("inside", -out * margin), ("outside", out * margin)):
        strong = (1.0, shift)
        for weak_name, weak in (("rail", (0.0, rail)), ("mid", (0.5, (shift + rail) / 2))):
            hi, lo = (strong, weak) if half == "n" else (weak, strong)
            specs.append(LargeSpec(f"{side}_{weak_name}", hi, lo))
    control = ((0.0, 0.9), (0.0, 0.5)) if half == "n" else ((0.0, 0.5), (0.0, 0.1))
    specs.append(LargeSpec("control", *control))
    return specs


def rule_decides(half: str, a: float, b: float, edge: float) -> bool:
    """The behavioural model's rule (slope_pair.model.sar.in_window, the one copy) for one half with its edge at
    `edge`: the nFET half decides iff max(a, b) >= edge, the pFET half iff min(a, b) <= edge (inputs and edge as
    fractions of VDD). The report is refused when the transistors disagree with it, so the model's rule is checked."""
    from ..model.sar import SarParams, in_window

    params = SarParams(vdd=1.0, window_n_low=edge if half == "n" else 0.0, window_p_high=edge if half == "p" else 1.0)
    return bool(in_window(params, half == "n", a, b))


@dataclass
class LargePoint:
    label: str
    hi: float  # fractions of VDD, as the deck applied them
    lo: float
    ran: bool  # False: an input outside the rails, not simulated
    strong_inp: list = field(default_factory=list)  # outcome() of the cycles with the strong input on inp
    strong_inn: list = field(default_factory=list)  # ... and on inn
    times: list = field(default_factory=list)  # clock rise to done rise of each judged cycle (s)

    def verdict(self) -> str:
        """`decides` (every judged cycle right 1 ns before the clock falls), `none` (no output high in any),
        `skipped`, or the counts of the outcomes."""
        if not self.ran:
            return "skipped"
        counts = Counter(self.strong_inp + self.strong_inn)
        if set(counts) == {"right"}:
            return "decides"
        return "none" if set(counts) == {"none"} else failure_text(counts)


# ---------------------------------------------------------------- results
@dataclass
class Edge:
    state: int  # EDGE_STATES
    works: float  # last working vcm (fraction of VDD)
    fails: float  # first failing vcm
    reentries: int  # scan points past the first failure that worked again

    @property
    def fraction(self) -> float:
        """The edge: the centre of the final bisection interval; NaN unless bracketed."""
        return (self.works + self.fails) / 2 if self.state == 1 else math.nan


@dataclass
class RampLevel:
    vcm: float  # fraction of VDD, v(cm) at the level's first clock rise
    outcomes: list  # outcome() of its two cycles (+vin, then -vin)
    times: list  # clk rise to done rise of each cycle (s), t_eval when done did not rise

    def works(self, limit: float) -> bool:
        return all(o == "right" for o in self.outcomes) and all(t <= limit for t in self.times)


@dataclass
class WindowResult:
    corner: Corner
    half: str
    vin: float
    t_fast: float
    edges: dict  # "step" / "fast" -> Edge
    points: list  # dicts of POINT_COLUMNS (phase 0 scan, 1 step bisection, 2 fast bisection)
    cycles: list  # dicts of CYCLE_COLUMNS
    ramp: list  # RampLevel, inside to outside
    run_dir: Path
    seconds: float
    clock: dict = field(default_factory=lambda: dict(CLOCK))
    large: list = field(default_factory=list)  # LargePoint, in large_specs order
    large_specs: list = field(default_factory=list)  # the LargeSpec each was made from

    @property
    def direction(self) -> int:
        """+1 when the half starves towards VDD (pFET half), -1 towards ground (nFET half)."""
        return 1 if HALVES[self.half]["f_out"] > HALVES[self.half]["f_in"] else -1

    def limit(self, edge: str) -> float:
        return self.t_fast if edge == "fast" else self.clock["t_eval"] - READ_BEFORE_FALL

    def ramp_edge(self, edge: str) -> float:
        """The ramp's edge: between its last working level and its first failing one; NaN if the ramp does not start
        working or never fails."""
        limit = self.limit(edge)
        for i, level in enumerate(self.ramp):
            if not level.works(limit):
                return (self.ramp[i - 1].vcm + level.vcm) / 2 if i > 0 else math.nan
        return math.nan

    def ramp_reentries(self, edge: str) -> int:
        """Ramp levels past the ramp's first failure that work again."""
        limit = self.limit(edge)
        flags = [level.works(limit) for level in self.ramp]
        if False not in flags:
            return 0
        return sum(flags[flags.index(False):])

    def failures(self) -> Counter:
        """Outcomes of the failing cycles past the step edge: the scan's failing points, the ramp's failing levels."""
        half = self.corner.vdd / 2
        scan = {int(p["j"]) for p in self.points if p["phase"] == 0 and p["step"] < 0.5}
        counts = Counter(outcome(c["sign"], c["dp"], c["dn"], half) for c in self.cycles
                         if c["phase"] == 0 and int(c["j"]) in scan)
        limit = self.limit("step")
        for level in self.ramp:
            if not level.works(limit):
                counts.update(level.outcomes)
        counts.pop("right", None)  # a failing point may still get one sign right
        return counts

    def doubling(self) -> float:
        """The vcm step (fraction of VDD, towards the rail) that doubles the decision time near the edge: a
        least-squares line through log2 of the ramp's working decision times above SLOW_FIT_FROM; NaN with fewer
        than 3 levels. In weak inversion the tail current, and so 1/time, falls by a constant factor a step."""
        fit = [(level.vcm, math.log2(max(level.times))) for level in self.ramp
               if level.works(self.limit("step")) and max(level.times) > SLOW_FIT_FROM]
        if len(fit) < 3:
            return math.nan
        slope = np.polyfit([v for v, _ in fit], [y for _, y in fit], 1)[0]  # doublings per VDD
        return float(self.direction / slope) if slope else math.nan

    def edge_time(self) -> float:
        """The slowest decision at the step edge's last working bisection point (s)."""
        works = self.edges["step"].works
        times = [c["td"] for c in self.cycles if c["phase"] in (0, 1) and abs(c["f"] - works) < 1e-6]
        return max(times) if times else math.nan


# ---------------------------------------------------------------- bench
def window_bench(dut: Path, corner: Corner, half: str, spec: Spec, folder: str = None,
                 large: list = None) -> WindowResult:
    """One ngspice run: scan, bisections, large-differential points (`large`, default large_specs(half)) and ramp of
    one half (`n` or `p`) at one corner, nominal devices."""
    if half not in HALVES:
        raise SlopePairError(f"unknown comparator half `{half}` (n or p)")
    cfg = HALVES[half]
    large = large_specs(half) if large is None else list(large)
    vin = half_vin(spec, corner.vdd)
    values = {**corner_values(corner, mismatch=False),
              **_values({**CLOCK, **NUMERICS, **LOAD, **WINDOW}),
              "vin_diff": fmt(vin), "t_fast": fmt(t_fast(spec)), "sel": fmt(cfg["sel"]),
              "f_in": fmt(cfg["f_in"]), "f_out": fmt(cfg["f_out"])}
    if large:
        values.update({"ld_points": fmt(len(large)),
                       # compose reads a bare negative value as a subtraction from the value before it
                       **{f"ld_{side}_{part}": " ".join(f"({fmt(float(getattr(s, side)[i]) + 0.0)})" for s in large)
                          for side in ("hi", "lo") for i, part in enumerate("ab")}})
    start = time.perf_counter()
    run = run_bench(WINDOW_TB, run_dir(folder or f"cmwindow/{corner.name}_{half}"), values, dut, _symbol())
    seconds = time.perf_counter() - start
    summary, points, cycles = read_window(run)
    edges = {"step": Edge(int(summary["ss"]), summary["si"], summary["so"], int(summary["nrs"])),
             "fast": Edge(int(summary["fs"]), summary["fi"], summary["fo"], int(summary["nrf"]))}
    ramp = []
    if int(summary["nlev"]) > 0:
        waves = read_waves(run.result_file("_ramp"))
        ramp = ramp_levels(waves[0], corner.vdd, int(summary["nlev"]), CLOCK)
    points_ld = []
    if large and edges["step"].state == 1:
        points_ld = large_points(ngspice.read_table(run.result_file("_ld"), LARGE_COLUMNS), large, points, cycles,
                                 half, corner.vdd)
    return WindowResult(corner, half, vin, t_fast(spec), edges, points, cycles, ramp, run.run_dir, seconds,
                        large=points_ld, large_specs=large)


def read_window(run) -> tuple:
    """(summary, points, cycles) of a window run (run: bench.BenchRun): one summary line; the scan's points once each
    in order; after each point's line, no more and no fewer than its JUDGED_CYCLES cycles, in order, with its phase,
    index and common mode. A line missing, duplicated or garbled is a one-line error."""
    where = run.run_dir
    summary = one_summary(ngspice.read_table(run.result_file(), SUMMARY_COLUMNS), run.result_file())
    points = ngspice.read_table(run.result_file("_points"), POINT_COLUMNS)
    cycles = ngspice.read_table(run.result_file("_cycles"), CYCLE_COLUMNS)
    scan = [j for j, phase in zip(integer_column(points, "j", where), integer_column(points, "phase", where))
            if phase == 0]
    made = [(int(p["phase"]), int(p["j"]), int(p["k"]), p["f"], c) for p in points
            for c in range(1, JUDGED_CYCLES + 1)]
    read = list(zip(integer_column(cycles, "phase", where), integer_column(cycles, "j", where),
                    integer_column(cycles, "k", where), (c["f"] for c in cycles), integer_column(cycles, "c", where)))
    if scan != list(range(WINDOW["scan_points"])) or read != made:
        raise SlopePairError(f"window bench wrote scan points {scan} and {len(cycles)} cycles for {len(points)} "
                             f"points; expected 0 .. {WINDOW['scan_points'] - 1} and {JUDGED_CYCLES} cycles a point, "
                             f"in order ({where})")
    integer_column([summary], "nlev", where)
    return summary, points, cycles


def large_points(rows: list, specs: list, points: list, cycles: list, half: str, vdd: float) -> list:
    """The large-differential points (phase 3) from the deck's _ld rows (k hi lo go) and their cycles."""
    written = integer_column(rows, "k", "window bench's large-differential lines")
    if written != list(range(len(specs))):
        raise SlopePairError(f"window bench wrote large-differential points {written}, expected 0..{len(specs) - 1}")
    ran = {int(p["k"]) for p in points if p["phase"] == 3}
    out = []
    for row, spec in zip(rows, specs):
        k = int(row["k"])
        point = LargePoint(spec.label, row["hi"], row["lo"], row["go"] > 0.5)
        if point.ran != (k in ran):
            raise SlopePairError(f"window bench: large-differential point {k} ran = {point.ran} but "
                                 f"{'wrote no' if point.ran else 'wrote a'} result")
        for c in (c for c in cycles if c["phase"] == 3 and int(c["k"]) == k):
            # +vin cycles put hi on inp; the strong input is hi for the nFET half, lo for the pFET half
            strong_on_inp = (c["sign"] > 0) == (half == "n")
            (point.strong_inp if strong_on_inp else point.strong_inn).append(
                outcome(c["sign"], c["dp"], c["dn"], vdd / 2))
            point.times.append(c["td"])
        out.append(point)
    return out


def ramp_levels(wave: dict, vdd: float, levels: int, clock: dict) -> list:
    """The ramp's levels read from its waveform: level k holds cycles 2k+1 (+vin) and 2k+2 (-vin)."""
    tper = clock["t_reset"] + clock["t_eval"]
    t, half = wave["time"], vdd / 2
    clk_rises = crossings(t, wave["v(clk)"], half, rising=True)
    done_rises = crossings(t, wave["v(done)"], half, rising=True)
    out = []
    for k in range(levels):
        vcm, outcomes, times = math.nan, [], []
        for c, sign in ((2 * k + 1, 1.0), (2 * k + 2, -1.0)):
            rise = clk_rises[(clk_rises > c * tper) & (clk_rises < (c + 1) * tper)]
            if not len(rise):
                raise SlopePairError(f"ramp waveform has no clock rise in cycle {c}")
            tend = (c + 1) * tper - READ_BEFORE_FALL
            if tend > t[-1]:
                raise SlopePairError(f"ramp waveform ends at {t[-1]:.4g} s, before cycle {c} is read")
            if c == 2 * k + 1:
                vcm = float(_at(t, wave["v(cm)"], rise[0])) / vdd
            dp, dn = _at(t, wave["v(outp)"], tend), _at(t, wave["v(outn)"], tend)
            outcomes.append(outcome(sign, dp, dn, half))
            done = done_rises[(done_rises > rise[0]) & (done_rises < tend)]
            times.append(float(done[0] - rise[0]) if len(done) else clock["t_eval"])
        out.append(RampLevel(vcm, outcomes, times))
    return out


def _at(t, v, when) -> float:
    return float(np.interp(when, t, v))


# ---------------------------------------------------------------- checks
def window_checks(res: WindowResult) -> list:
    """The second method and the sanity of each edge (a list of Agreement named `<corner> <half>: <check>`)."""
    name = f"{res.corner.name} {res.half}"
    out = []
    for edge_name in EDGES:
        edge = res.edges[edge_name]
        label = f"{name}: {edge_name} edge"
        out.append(Agreement(f"{label} bracketed by the scan", edge.state == 1, EDGE_STATES.get(edge.state, "?")))
        out.append(Agreement(f"{label}: one edge in the scan", edge.reentries == 0,
                             f"{edge.reentries} scan points past the first failure worked again"))
        out.append(close(f"{label}: ramp vs bisection", res.ramp_edge(edge_name), edge.fraction, abs_=RAMP_AGREE,
                         unit=" VDD"))
        out.append(Agreement(f"{label}: one edge in the ramp", res.ramp_reentries(edge_name) == 0,
                             f"{res.ramp_reentries(edge_name)} ramp levels past the first failure worked again"))
        out.append(inside_outside_check(f"{label}: ramp levels inside work, outside fail", res, edge_name))
    return out


def inside_outside_check(name: str, res: WindowResult, edge_name: str) -> Agreement:
    """Every ramp level at least CHECK_DISTANCE inside the bisection's edge works, every one as far outside fails;
    there must be at least one of each."""
    edge, limit, d = res.edges[edge_name].fraction, res.limit(edge_name), res.direction
    inside = [(f"{lv.vcm:.4f} VDD inside", lv.works(limit)) for lv in res.ramp if d * (edge - lv.vcm) >= CHECK_DISTANCE]
    outside = [(f"{lv.vcm:.4f} VDD outside", not lv.works(limit)) for lv in res.ramp
               if d * (lv.vcm - edge) >= CHECK_DISTANCE]
    if not inside or not outside:
        return Agreement(name, False, f"{len(inside)} levels inside and {len(outside)} outside the edge "
                                      f"by {CHECK_DISTANCE} VDD or more")
    return every(name, inside + outside, detail=f"{CHECK_DISTANCE} VDD or more from the edge")


def large_checks(res: WindowResult) -> list:
    """The stronger-input rule at large differential (Agreements named `<corner> <half> large: <check>`): each point
    simulated decides exactly when rule_decides says so, with the run's own step edge; the deck applied the inputs
    large_specs asked for and skipped exactly those with an input outside the rails."""
    name = f"{res.corner.name} {res.half} large"
    edge = res.edges["step"].fraction
    if not res.large or len(res.large) != len(res.large_specs):
        return [Agreement(f"{name}: points", False, f"{len(res.large)} large-differential points for "
                                                    f"{len(res.large_specs)} asked")]
    designed = []
    for point, spec in zip(res.large, res.large_specs):
        hi, lo = spec.inputs(edge)
        in_rails = all(-1e-9 <= v <= 1 + 1e-9 for v in (hi, lo))
        designed.append((point.label, point.label == spec.label and point.ran == in_rails
                         and abs(point.hi - hi) <= LARGE_INPUT_AGREE and abs(point.lo - lo) <= LARGE_INPUT_AGREE))
    out = [every(f"{name}: inputs as designed", designed, f"E = {edge:.5f} VDD")]
    for point in res.large:
        if not point.ran:
            continue
        expected = rule_decides(res.half, point.hi, point.lo, edge)
        verdict = point.verdict()
        out.append(Agreement(f"{name}: {point.label} follows the rule", (verdict == "decides") == expected,
                             f"inputs {point.hi:.4f} / {point.lo:.4f} VDD: {verdict}, the rule says "
                             f"{'decides' if expected else 'no decision'}"))
    return out


def large_table(results: list) -> dict:
    """{corner: {half: {label: {...}}}}: the large-differential sub-block of the report (fractions of VDD)."""
    table = {}
    for res in results:
        edge = res.edges["step"].fraction
        rows = {}
        for point in res.large:
            expected = rule_decides(res.half, point.hi, point.lo, edge)
            strong, weak = (point.hi, point.lo) if res.half == "n" else (point.lo, point.hi)
            row = {"strong": round(strong, 5), "weak": round(weak, 5), "verdict": point.verdict(),
                   "rule": "decides" if expected else "none"}
            if point.ran:
                row["matches"] = (point.verdict() == "decides") == expected
                if point.verdict() == "decides":
                    row["t_max_ns"] = round(max(point.times) * 1e9, 1)
            rows[point.label] = row
        table.setdefault(res.corner.name, {})[res.half] = rows
    return table


# ---------------------------------------------------------------- all corners
def measure_windows(dut: Path, corners: list, spec: Spec, halves=("n", "p"), prefix: str = "cmwindow") -> list:
    """Every (corner, half) window, one ngspice run each in the corners.run_all pool (SP_JOBS sets its size)."""
    require_kit()
    dut = Path(dut).resolve()
    if not dut.is_file():
        raise SlopePairError(f"no DUT netlist {dut}")
    jobs = [(corner, half) for corner in corners for half in halves]
    return run_all(jobs, lambda job: window_bench(dut, job[0], job[1], spec, f"{prefix}/{job[0].name}_{job[1]}"))


def failure_text(counts: Counter) -> str:
    if not counts:
        return "-"
    return ", ".join(f"{kind} {n}" for kind, n in counts.most_common())


def edge_table(results: list) -> dict:
    """{corner: {half: {...}}}: the machine-readable block of the report (fractions of VDD)."""
    table = {}
    for res in results:
        step, fast = res.edges["step"], res.edges["fast"]
        counts = res.failures()
        table.setdefault(res.corner.name, {})[res.half] = {
            "edge": round(step.fraction, 5), "works_at": round(step.works, 5), "fails_at": round(step.fails, 5),
            "edge_250ns": round(fast.fraction, 5),
            "ramp_edge": round(res.ramp_edge("step"), 5),
            "time_doubling": round(res.doubling(), 5),
            "failure": counts.most_common(1)[0][0] if counts else "-",
        }
    return table


def format_report(results: list, checks: list, seconds: float, spec: Spec, parallel: int) -> str:
    """The committed report (blocks/comparator/cm_window.md); `parallel` ngspice runs were run at a time. `checks` are
    window_checks; the large-differential checks are made here, and any disagreeing one refuses the report."""
    bad = [c for res in results for c in large_checks(res) if not c.ok]
    if bad:
        raise SlopePairError(f"no report: {bad[0].name}: {bad[0].detail}")
    corners = sorted({r.corner.name for r in results}, key=lambda n: list(spec.corners).index(n))
    by = {(r.corner.name, r.half): r for r in results}
    lines = [
        "# Comparator halves: common-mode window (schematic, nominal devices)",
        "",
        f"Made by `{COMMAND}` (module `slope_pair/benches/comparator_window.py`, bench "
        "`cace/templates/comparator_window_tb.sch`; the method is in the module's docstring). Each half is forced by "
        "`sel` whatever the MSB. The clock is the SAR's: 500 ns reset, then 500 ns evaluate. The inputs are "
        "+-1/2 LSB apart (VDD/512), with alternating signs. A point *works* when four decisions in a row are right "
        "1 ns before the clock falls. The *250 ns edge* also needs done within cmp.decision_time's 250 ns. "
        "The edge is the centre of the final bisection interval (0.16 % VDD). *works at* / *fails at* are its ends.",
        "",
        "| corner | half | edge (VDD) | edge (V) | works at / fails at (VDD) | 250 ns edge (VDD) | ramp edge (VDD) "
        "| decision time at *works at* | time x2 every | past the edge | checks |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in corners:
        for half in ("n", "p"):
            res = by.get((name, half))
            if res is None:
                continue
            step, fast = res.edges["step"], res.edges["fast"]
            mine = [c for c in checks if c.name.startswith(f"{name} {half}:")]
            lines.append(
                f"| {name} | {half} | **{step.fraction:.4f}** | {step.fraction * res.corner.vdd:.3f} | "
                f"{step.works:.4f} / {step.fails:.4f} | {fast.fraction:.4f} | {res.ramp_edge('step'):.4f} | "
                f"{res.edge_time() * 1e9:.0f} ns | {res.doubling() * res.corner.vdd * 1e3:.1f} mV | "
                f"{failure_text(res.failures())} | "
                f"{sum(c.ok for c in mine)} of {len(mine)} agree |")
    lines += [
        "",
        "*time x2 every*: near the edge the decision time doubles each time vcm moves this far towards the rail "
        "(a fit to the ramp's decisions above 100 ns). The tail current is in weak inversion there, so the edge moves "
        "by this step for each halving of the time allowed.",
        "",
        "*past the edge* counts the failing cycles of the scan's failing points and the ramp's failing levels. "
        "`none`: outp = outn = 0 and done = 0 at the end of the high phase. The comparator never decided, so a SAR "
        "that forces a decision on a timeout sees both outputs low. `wrong`: the opposite output is high.",
        "",
        "What the model needs: the nFET half decides right for vcm >= its edge, and the pFET half for vcm <= its edge. "
        "The scan (0.025 VDD steps from the strong rail) found every point between the strong rail and the edge "
        "working, and no point past the edge working again. Past the edge the outputs stay low (see *past the edge*).",
        "",
        "Hand check: with the tail near the rail, the input pair's |Vgs| at the edge is about vcm (nFET half) or "
        "VDD - vcm (pFET half):",
        "",
        "| corner | nFET half: vcm at edge | pFET half: VDD - vcm at edge |",
        "|---|---|---|",
    ]
    for name in corners:
        n, p = by.get((name, "n")), by.get((name, "p"))
        nv = f"{n.edges['step'].fraction * n.corner.vdd:.3f} V" if n else "-"
        vsg = (1 - p.edges["step"].fraction) * p.corner.vdd if p else math.nan
        lines.append(f"| {name} | {nv} | {vsg:.3f} V |")
    lines += [
        "",
        "At the edge the pair is in weak inversion (|Vgs| near or below its threshold), which is why the decision "
        "time grows exponentially there (*time x2 every*).",
        "",
        "A flipped MSB select (upper half decided by the pFET half, lower half by the nFET half) gives no decision "
        "only past an edge: "
        + "; ".join(f"{name}: vcm < {by[(name, 'n')].edges['step'].fraction:.3f} VDD or vcm > "
                    f"{by[(name, 'p')].edges['step'].fraction:.3f} VDD" for name in corners
                    if (name, "n") in by and (name, "p") in by) + ".",
    ]
    lines += [
        "",
        "Second method (each edge, all in `checks`): one continuous transient ramps vcm 0.25 % VDD every two cycles, "
        "from 2 % inside the inner edge to 2 % outside the outer one. Its waveform is read in Python (vcm at each "
        f"clock rise, outputs and done crossings). The ramp's edge must be within {RAMP_AGREE:.3g} VDD of the "
        "bisection's. "
        f"Every ramp level {CHECK_DISTANCE} VDD or more inside must work, and every level as far outside must fail. "
        "There must be a single edge in both the scan and the ramp.",
        "",
    ]
    lines += large_section(results, corners, by)
    lines += [
        "",
        f"Run time: {seconds:.0f} s wall for the {len(results)} runs ({parallel} at a time, one ngspice thread each), "
        f"{sum(r.seconds for r in results):.0f} s of ngspice in all.",
        "",
        "```yaml",
        "# fractions of VDD; vin = 1/2 LSB; edge: decided right within the 500 ns step; edge_250ns: and in 250 ns",
        yaml.safe_dump({"cm_window": edge_table(results)}, sort_keys=False, default_flow_style=None).rstrip(),
        f"# large differential: strong / weak inputs (fractions of VDD), the strong one {LARGE_MARGIN} VDD inside or "
        "outside",
        "# the edge above; verdict: decides (every judged cycle right), none (no output high in any), skipped",
        "# (an input outside the rails) or the outcome counts; rule: what rule_decides predicts; t_max_ns: the slowest",
        "# decision",
        yaml.safe_dump({LARGE_KEY: {"margin": LARGE_MARGIN, "corners": large_table(results)}}, sort_keys=False,
                       default_flow_style=None, width=120).rstrip(),
        "```",
        "",
    ]
    return "\n".join(lines)


def large_section(results: list, corners: list, by: dict) -> list:
    """The report's large-differential section: the rule, each point, and how the vcm rule would have fared."""
    lines = [
        "## Large differential: the stronger input decides",
        "",
        "In a SAR's early steps the inputs are far apart (the held input on one side, a DAC level up to VDD/2 away on "
        "the other), and their mean says little. The behavioural model's rule: the nFET half decides iff max(inp, inn) "
        ">= its edge E (the table above), the pFET half iff min(inp, inn) <= E; otherwise no decision. Each point "
        "runs like a window point (warm-up, then four judged cycles) with the inputs swapped every cycle, so the "
        "strong input is on inp in two judged cycles and on inn in the other two. *inside* / *outside*: the strong "
        f"input {LARGE_MARGIN} VDD inside or outside E; *rail* / *mid*: the weak input at the rail that starves the "
        "half, or halfway between it and the strong input; *control*: both inputs well inside the window. A point "
        "with an input outside the rails is not run (*skipped*).",
        "",
        "| corner | half | E (VDD) | point | strong / weak (VDD) | strong on inp | strong on inn | verdict "
        "| slowest decision | rule | follows |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    vcm_wrong, run, weak_effect, failing = 0, 0, [], Counter()
    for name in corners:
        for half in ("n", "p"):
            res = by.get((name, half))
            if res is None:
                continue
            edge = res.edges["step"].fraction
            times = {}
            for point in res.large:
                strong, weak = (point.hi, point.lo) if half == "n" else (point.lo, point.hi)
                rule = rule_decides(half, point.hi, point.lo, edge)
                verdict = point.verdict()
                slowest = f"{max(point.times) * 1e9:.0f} ns" if verdict == "decides" else "-"
                follows = "-" if not point.ran else ("yes" if (verdict == "decides") == rule else "**no**")
                lines.append(f"| {name} | {half} | {edge:.4f} | {point.label} | {strong:.4f} / {weak:.4f} | "
                             f"{failure_text(Counter(point.strong_inp))} | {failure_text(Counter(point.strong_inn))} | "
                             f"{verdict} | {slowest} | {'decides' if rule else 'none'} | {follows} |")
                if point.ran:
                    run += 1
                    vcm = (point.hi + point.lo) / 2
                    vcm_wrong += (verdict == "decides") != rule_decides(half, vcm, vcm, edge)
                    if verdict == "decides":
                        times[point.label] = max(point.times)
                    else:
                        failing.update(point.strong_inp + point.strong_inn)
            for side in ("inside", "outside"):
                if f"{side}_rail" in times and f"{side}_mid" in times:
                    weak_effect.append(abs(times[f"{side}_rail"] - times[f"{side}_mid"]))
    lines += [
        "",
        f"Every point run follows the rule (the report is not written otherwise). The vcm rule of the window table "
        f"(decide iff (inp + inn) / 2 is inside the window) would have got {vcm_wrong} of these {run} points wrong."
        + (f" Moving the weak input from the rail to halfway changed the slowest decision by at most "
           f"{max(weak_effect) * 1e9:.0f} ns, as expected when the weak input's transistor carries a negligible "
           "share of the tail current." if weak_effect else "")
        + (f" The judged cycles of the points that do not decide: {failure_text(failing)}"
           + (" (no output high: the SAR logic's timeout forces the bit)." if set(failing) == {"none"} else ".")
           if failing else ""),
    ]
    return lines


def committed_edges(path: Path = REPORT) -> dict:
    """The machine-readable block of the committed report: {corner: {half: {edge, works_at, ...}}}."""
    return _report_block(path, "cm_window")


def committed_large(path: Path = REPORT) -> dict:
    """The report's large-differential block: {margin, corners: {corner: {half: {point: {strong, weak, verdict, rule,
    matches, t_max_ns}}}}} (a skipped point has no matches or t_max_ns)."""
    return _report_block(path, LARGE_KEY)


def _report_block(path: Path, key: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"no window report {path}")
    text = path.read_text()
    start = text.find("```yaml\n")
    end = text.find("```", start + 8)
    if start < 0 or end < 0:
        raise SlopePairError(f"{path}: no ```yaml block")
    try:
        data = yaml.safe_load(text[start + 8:end])
    except yaml.YAMLError as exc:
        raise SlopePairError(f"{path}: the yaml block does not parse: {str(exc).splitlines()[0]}") from None
    if not isinstance(data, dict) or not isinstance(data.get(key), dict):
        raise SlopePairError(f"{path}: the yaml block holds no `{key}` mapping")
    return data[key]


def format_results(results: list, checks: list) -> str:
    lines = []
    for res in results:
        step, fast = res.edges["step"], res.edges["fast"]
        lines.append(f"{res.corner.name} {res.half}: edge {step.fraction:.4f} VDD ({step.works:.4f} works, "
                     f"{step.fails:.4f} fails), 250 ns edge {fast.fraction:.4f}, ramp {res.ramp_edge('step'):.4f}; "
                     f"past the edge: {failure_text(res.failures())}; {res.seconds:.0f} s")
        lines += [f"  large {p.label}: {p.hi:.4f} / {p.lo:.4f} VDD: {p.verdict()}" for p in res.large]
    for check in checks:
        lines.append(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
    return "\n".join(lines)


def main(argv=None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m slope_pair.benches.comparator_window",
                                     description="Measure each comparator half's common-mode window (schematic).")
    parser.add_argument("--corners", nargs="+", help="corner names (default: the CI corners)")
    parser.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(BLOCKS.parent)} "
                                                              "(the CI corners only, every check agreeing)")
    parser.add_argument("--runs", default="cmwindow", help="run folders under build/runs/RUNS/ (default cmwindow)")
    args = parser.parse_args(argv)
    try:
        require_kit()
        spec = Spec()
        names = args.corners or spec.corner_sets["ci"]
        unknown = [n for n in names if n not in spec.corners]
        if unknown:
            raise SlopePairError(f"unknown corner `{unknown[0]}`")
        if args.write and list(names) != list(spec.corner_sets["ci"]):
            raise SlopePairError("--write reports the CI corners; leave out --corners")
        dut = schematic_netlist(f"{args.runs}/dut")
        start = time.perf_counter()
        results = measure_windows(dut, [spec.corners[n] for n in names], spec, prefix=args.runs)
        seconds = time.perf_counter() - start
        checks = [c for res in results for c in window_checks(res)]
        large = [c for res in results for c in large_checks(res)]
        print(format_results(results, checks + large))
        print(f"{len(results)} runs in {seconds:.0f} s")
        if not all(c.ok for c in checks + large):
            return 1
        if args.write:
            parallel = min(workers(), len(results))
            write_atomic(REPORT, format_report(results, checks, seconds, spec, parallel))
            print(f"wrote {REPORT}")
        return 0
    except SlopePairError as exc:
        print(str(exc).splitlines()[0], file=sys.stderr)
        return exc.exit_code


if __name__ == "__main__":
    raise SystemExit(main())
