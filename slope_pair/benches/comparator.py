"""The comparator pair's benches: offset Monte Carlo, static current, decisions (errors, time, energy).

Each bench is an xschem template in blocks/comparator/cace/templates/ that CACE runs too; here bench.run_bench
netlists and fills it from the spec's corner and row conditions plus the method settings below, and the functions read
back what the bench wrote. Every reported figure is measured a second, independent way, in another simulation or by
another method over the same draws, and the two are compared in slope_pair.benches.comparator_checks:

  offset sigma     bisection (a SAR in the bench, one clock    vs  fixed inputs, no feedback, on every draw: the
                   cycle a step), sigma over the draws             found offset -+ 0.1 mV must decide n, p; and a
                                                                   ramp through 10 cycles (first draw a job; every
                                                                   draw in the long form)
  static current   operating point, clock low                  vs  a transient that clocks the cell four cycles and
                                                                   then idles for milliseconds (the average of the
                                                                   late idle window)
  decision time    ngspice `meas` over the vcm grid, the worst  vs  crossings found here in the written waveform
  energy           ngspice integ() of the supply current, the   vs  a second run at twice the clock period,
                   worst of four cycles                             integrated here from its own waveform
  systematic       bisection to 0.5 uV at each grid point       vs  fixed inputs at the found offset -+ 0.1 mV at
  offset                                                            each point; and the Monte Carlo mean
  decision errors  wrong decisions counted                      vs  errors predicted from each point's offset

Sign convention: Vos is the differential input (inp - inn) at which the decision flips; outp = 1 for inp - inn > Vos.

Numerics: a decision near its threshold is decided by a differential signal far below reltol x VDD, so ngspice's
default reltol (1e-3) moved bisection offsets by up to 2.4 mV from a reltol 1e-6 / 10 ps reference (draft pair, three
draws); 1e-4 by 0.26 mV; 3e-5 by 0.11 mV; 1e-5 by 0.04 mV (the reference's own spread). On the schematic, 3e-5 stays
within 22 uV of 1e-5 (two draws, four measurements each) and runs 30 % faster, so the benches run at 3e-5; the time
step limit matters far less once reltol is tight (25, 50 and 100 ns moved three draws' offsets by 50 uV at most and
the run time by 4 %). A cycle costs about 0.1 s on the schematic (most of it in the clock edges and regeneration).
"""
import math
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BLOCKS, ngspice
from ..blocks import load_block
from ..corners import run_all
from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import run_dir
from ..spec import VIEWS, Corner, Spec
from ..spec import record as record_result
from .bench import fmt, run_bench

BLOCK = "comparator"
TEMPLATES = BLOCKS / "comparator" / "cace" / "templates"
OFFSET_TB = TEMPLATES / "comparator_offset_tb.sch"
STATIC_TB = TEMPLATES / "comparator_static_tb.sch"
DECISION_TB = TEMPLATES / "comparator_decision_tb.sch"

# ---------------------------------------------------------------- method settings (CACE's datasheet uses these too)
# The SAR's clock: 1 MHz, 50 % (cmp.decision_time's reasoning); every bench runs at it but the second energy run.
CLOCK = {"t_reset": 500e-9, "t_eval": 500e-9}
NUMERICS = {"reltol": 3e-5, "t_max_step": 25e-9}
# Each output drives SAR logic gates: a few fF.
LOAD = {"cload": 5e-15}
# Bisection +-12.8 mV in 9 steps: 50 uV final interval (the estimate is its centre), over 5 sigma of the ~2 mV measured.
# Fixed-input check at the found offset +-0.1 mV: four times the interval's half (25 uV); the numerical spread of one
# threshold between reltol settings is below 1 uV, the threshold's memory of the previous decision a few tens of uV at
# ff_hot (README); a sign swap or a factor of 2 of any offset above 0.1 mV fails it.
# Ramp +-10 mV in 10 cycles (2 mV a cycle): the decision flips once over the whole span (no second threshold).
OFFSET = {"bisect_span": 12.8e-3, "bisect_steps": 9, "check_delta": 0.1e-3, "ramp_span": 10e-3, "ramp_cycles": 10}
# The planted mis-sized input pair has sigma x 4 (about 7 mV): its searches need a wider span.
FAULT_OFFSET = {**OFFSET, "bisect_span": 51.2e-3, "bisect_steps": 11}
# A measurement costs 10 clock cycles of bisection, 3 of fixed inputs and 11 of ramp: the short form (the spec's
# samples.ci draws a corner) ramps the first draw of each job, the long form (samples.full) every draw.
SHORT_RAMP_SAMPLES = 1
DRAWS_PER_JOB = 25  # at least two jobs a corner (both CI cores busy), at most this many draws a job
# Decisions over the vcm grid; each grid point's nominal offset by bisection +-4 mV in 14 steps (0.49 uV final
# interval: finer than the figure it gives, which on the symmetric schematic is a few uV, and at the numerical spread
# of a threshold, 0.2-0.7 uV between reltol 3e-5, 1e-5 and 3e-6), then checked by fixed inputs at the offset -+ 0.1 mV:
# at ff_hot the threshold moves with the previous decision by more than 20 uV (a -+20 uV check failed at 4 of 19
# points), so the check uses the offset bench's margin. `search` 0 skips both (the energy run).
DECISION = {"bisect_span": 4e-3, "bisect_steps": 14, "check_delta": 0.1e-3, "search": 1}
DECISION_CYCLES = 4  # +vin, -vin, +vin, -vin after a warm-up cycle
# The second energy measurement: the same four decisions at the energy point with twice the clock period.
ENERGY_CLOCK = {"t_reset": 1000e-9, "t_eval": 1000e-9}
# Static current: inputs at mid-rail; gmin far below the default 1e-12 S (which adds about 50 pA here at ss_cold),
# checked at a ten times larger value. 1e-14 is as low as the operating point converges at every corner: below it
# ngspice's gmin and source stepping fail at ss_cold and its transient-op fallback returns a state 800 nA off.
# The second method clocks the cell four cycles, then idles with the clock low to t_idle_end and averages the supply
# current from t_average_from: after clocking, the clocked half's tail node re-settles through pA leakage roughly
# logarithmically in time (ss_cold: 3.4, 1.41, 1.272, 1.269 pA at 1, 10, 100 ms, 1 s against 1.273 pA by op), so the
# window is the last 0.9 s of a 1 s idle (within 0.3 % of the op at every CI corner, both views).
STATIC = {"vcm_fraction": 0.5, "gmin": 1e-14, "gmin_check": 1e-13, "t_idle_end": 1.0, "t_average_from": 0.1,
          "t_idle_max_step": 1e-3}
# The bisection elements of the shared drawing stay idle in the static bench but their parameters need values.
IDLE_BISECT = {"bisect_span": OFFSET["bisect_span"], "bisect_steps": OFFSET["bisect_steps"]}

# Numerical spread of one threshold at reltol 3e-5, with margin (see the module notes).
NUMERIC_SLACK = 0.15e-3
# A grid point whose |Vos| is within the bisection interval + the slack of vin_diff is not predicted either way.
MARGINAL = 2 * DECISION["bisect_span"] / 2 ** DECISION["bisect_steps"] + NUMERIC_SLACK

# Per draw and measurement m: vb bisection offset, okb search valid, nu undecided bisection cycles, f0 f1 f2 the
# fixed-input decisions at vb + d, vb - d, vb + d (1 = p, 0 = n, 0.5 = neither or both), vr ramp offset, okr ramp valid.
OFFSET_COLUMNS = ["k"] + [f"{q}{m}" for m in range(4) for q in ("vb", "okb", "nu", "f0", "f1", "f2", "vr", "okr")]
OFFSET_SUMMARY = ["sigma_n", "sigma_p", "sigma_diff", "sigma_n_mid", "sigma_p_mid", "sigma_n_hi", "sigma_p_lo",
                  "n_invalid", "n_samples"]  # n_invalid: (draw, measurement) searches that were not valid
STATIC_COLUMNS = ["sel", "i_op", "i_op_check", "i_tran"]
DECISION_SUMMARY = ["errors", "t_worst", "energy", "decisions", "offset_systematic"]
CYCLE_COLUMNS = ["j", "f", "vsel", "c", "sign", "dp", "dn", "ok", "tclk", "tdone", "td"]
POINT_COLUMNS = ["j", "f", "vsel", "vos", "okb", "nu", "f0", "f1", "f2", "e1", "e2", "e3", "e4"]
MEASUREMENTS = ("n_mid", "p_mid", "n_hi", "p_lo")  # m = 0..3 in the offset bench


def _symbol() -> Path:
    block = load_block(BLOCK)
    return block.schematic.with_suffix(".sym")


def _values(settings: dict) -> dict:
    return {k: fmt(v) for k, v in settings.items()}


def corner_values(corner: Corner, mismatch: bool) -> dict:
    """Placeholders of a corner: model section (with mismatch: <process>_mm), temperature, supply."""
    return {"corner": corner.mismatch_process if mismatch else corner.process,
            "temperature": fmt(corner.temp), "vdd": fmt(corner.vdd)}


def job_seed(spec_seed: int, corner_name: str, job: int) -> int:
    """Seed of one offset job: the spec's seed plus an offset fixed by the corner's name and the job number, so every
    job draws differently and every run of a job draws the same."""
    return spec_seed + (zlib.crc32(corner_name.encode()) % 9973) * 16 + job


def offset_conditions(spec: Spec) -> dict:
    """vcm_mid, vcm_n_hi, vcm_p_lo (fractions of VDD) from the offset rows' conditions."""
    n = [float(f) for f in spec.rows["cmp.offset_sigma_n"].conditions["vcm_fraction"]]
    p = [float(f) for f in spec.rows["cmp.offset_sigma_p"].conditions["vcm_fraction"]]
    d = float(spec.rows["cmp.offset_sigma_diff"].conditions["vcm_fraction"])
    common = sorted(set(n) & set(p))
    if len(n) != 2 or len(p) != 2 or common != [d]:
        raise SlopePairError("the offset bench measures each half at the shared mid-rail point and one more common "
                             f"mode; spec rows give n {n}, p {p}, diff {d}")
    return {"vcm_mid": d, "vcm_n_hi": [f for f in n if f != d][0], "vcm_p_lo": [f for f in p if f != d][0]}


def decision_conditions(spec: Spec) -> dict:
    """vin_diff, the vcm grid and the energy point from the decision rows' conditions."""
    err = spec.rows["cmp.decision_errors"].conditions
    vins = {float(spec.rows[r].conditions["vin_diff"])
            for r in ("cmp.decision_errors", "cmp.decision_time", "cmp.energy_per_decision")}
    if len(vins) != 1:
        raise SlopePairError(f"the decision rows disagree on vin_diff: {sorted(vins)}")
    lo, hi = (float(f) for f in err["vcm_fraction"])
    points = int(err["vcm_points"])
    energy = float(spec.rows["cmp.energy_per_decision"].conditions["vcm_fraction"])
    grid = [lo + j * (hi - lo) / (points - 1) for j in range(points)]
    if points < 2 or not any(abs(g - energy) < 1e-6 for g in grid):
        raise SlopePairError(f"cmp.energy_per_decision's vcm {energy} is not on the decision grid {lo}..{hi}/{points}")
    return {"vin_diff": vins.pop(), "vcm_min": lo, "vcm_max": hi, "vcm_points": points, "energy_vcm": energy}


# ---------------------------------------------------------------- results
@dataclass
class OffsetJob:
    corner: str
    job: int
    seed: int
    samples: list  # dicts of OFFSET_COLUMNS
    summary: dict  # the bench's own summary (OFFSET_SUMMARY)
    run_dir: Path
    ramp_samples: int = 0  # the first draws of the job that also ran the ramp


@dataclass
class OffsetResult:
    corner: Corner
    jobs: list
    samples: np.ndarray = field(repr=False)  # rows x OFFSET_COLUMNS

    def column(self, name: str) -> np.ndarray:
        return self.samples[:, OFFSET_COLUMNS.index(name)]

    def offsets(self, m: int) -> np.ndarray:
        return self.column(f"vb{m}")

    def valid(self, m: int) -> np.ndarray:
        return self.column(f"okb{m}") > 0.5

    def sigma(self, m: int) -> float:
        """Sample sigma (n - 1) of the bisection offsets; inf when any draw's search was not valid."""
        if not self.valid(m).all() or len(self.samples) < 2:
            return math.inf
        return float(np.std(self.offsets(m), ddof=1))

    def sigma_diff_lsb(self, lsb: float) -> float:
        if not (self.valid(0).all() and self.valid(1).all()) or len(self.samples) < 2:
            return math.inf
        return float(np.std(self.offsets(0) - self.offsets(1), ddof=1) / lsb)

    def figures(self, lsb: float) -> dict:
        """The recorded figures: each half's sigma is the worse (larger) of its two common modes."""
        return {"cmp.offset_sigma_n": max(self.sigma(0), self.sigma(2)),
                "cmp.offset_sigma_p": max(self.sigma(1), self.sigma(3)),
                "cmp.offset_sigma_diff": self.sigma_diff_lsb(lsb)}


@dataclass
class StaticResult:
    corner: Corner
    rows: list  # dicts of STATIC_COLUMNS, one a sel
    run_dir: Path

    def figure(self) -> float:
        """The recorded figure: the larger current of the two sel states, by operating point."""
        return max(r["i_op"] for r in self.rows)


@dataclass
class DecisionResult:
    corner: Corner
    summary: dict
    cycles: list
    points: list
    waves: list = field(repr=False)  # per grid point: dict of numpy columns from the _wave file
    run_dir: Path = None
    lsb_bits: int = 8
    clock: dict = field(default_factory=lambda: dict(CLOCK))

    def figures(self) -> dict:
        return {"cmp.decision_errors": self.summary["errors"], "cmp.decision_time": self.summary["t_worst"],
                "cmp.energy_per_decision": self.summary["energy"],
                "cmp.offset_systematic": self.summary["offset_systematic"]}

    @property
    def lsb(self) -> float:
        return self.corner.vdd / 2 ** self.lsb_bits

    def nominal_offset(self, fraction: float) -> float:
        """The grid point's nominal offset at vcm = fraction x VDD (the half the MSB selects there)."""
        point = min(self.points, key=lambda p: abs(p["f"] - fraction))
        if abs(point["f"] - fraction) > 1e-6:
            raise SlopePairError(f"the decision grid has no point at vcm = {fraction} VDD")
        return point["vos"] if point["okb"] > 0.5 else math.inf


# ---------------------------------------------------------------- benches
def offset_job(view: str, dut: Path, corner: Corner, samples: int, seed: int, ramp_samples: int, folder: str,
               spec: Spec, settings: dict = None) -> OffsetJob:
    """One ngspice run of the offset bench: `samples` draws at `corner` (mismatch on), seeded `seed`; `settings`
    replaces OFFSET (the planted fault's wider search)."""
    if samples < 2:
        raise SlopePairError(f"an offset job needs at least 2 draws for a sigma, got {samples}")
    values = {**corner_values(corner, mismatch=True), **_values({**CLOCK, **NUMERICS, **LOAD, **(settings or OFFSET)}),
              **_values(offset_conditions(spec)), "samples": str(samples), "seed": str(seed),
              "ramp_samples": str(samples if ramp_samples is None else ramp_samples),
              "lsb_bits": str(spec.lsb_bits)}
    run = run_bench(OFFSET_TB, run_dir(folder), values, dut, _symbol())
    rows = ngspice.read_table(run.result_file("_samples"), OFFSET_COLUMNS)
    summary = ngspice.read_table(run.result_file(), OFFSET_SUMMARY)[0]
    if len(rows) != samples or [int(r["k"]) for r in rows] != list(range(samples)):
        raise SlopePairError(f"offset bench wrote {len(rows)} draws, expected {samples} ({run.result_file('_samples')})")
    ramped = samples if ramp_samples is None else min(ramp_samples, samples)
    return OffsetJob(corner.name, 0, seed, rows, summary, run.run_dir, ramped)


def offset_bench(view: str, dut: Path, corner: Corner, samples: int, spec: Spec, ramp_samples=SHORT_RAMP_SAMPLES,
                 condition: str = "", seed: int = None, settings: dict = None) -> OffsetResult:
    """The offset Monte Carlo at one corner, its jobs in parallel (corners.run_all). `seed` fixes a single job's seed
    (a planted-fault run that must draw what the first job of the real run drew)."""
    plans = offset_plans(view, corner, samples, spec, ramp_samples, condition, single=seed is not None)
    if seed is not None:
        plans = [(c, n, seed, r, f) for c, n, _, r, f in plans]
    return collect_offset(corner, run_all(plans, lambda plan: offset_job(view, dut, *plan, spec=spec,
                                                                         settings=settings)))


def offset_plans(view, corner, samples, spec, ramp_samples, condition="", single=False):
    """(corner, draws, seed, ramp_samples, run folder) of each job: at least two a corner, DRAWS_PER_JOB at most."""
    jobs = 1 if single or samples < 4 else max(2, math.ceil(samples / DRAWS_PER_JOB))
    counts = [samples // jobs + (1 if i < samples % jobs else 0) for i in range(jobs)]
    suffix = f"_{condition}" if condition else ""
    return [(corner, n, job_seed(spec.seed, corner.name, i), ramp_samples,
             f"{view}/offset/{corner.name}{suffix}_job{i}") for i, n in enumerate(counts)]


def collect_offset(corner: Corner, jobs: list) -> OffsetResult:
    for i, job in enumerate(jobs):
        job.job = i
    rows = [[r[c] for c in OFFSET_COLUMNS] for job in jobs for r in job.samples]
    return OffsetResult(corner, jobs, np.array(rows, dtype=float))


def static_bench(view: str, dut: Path, corner: Corner, spec: Spec) -> StaticResult:
    values = {**corner_values(corner, mismatch=False), **_values({**CLOCK, **NUMERICS, **LOAD, **IDLE_BISECT, **STATIC})}
    run = run_bench(STATIC_TB, run_dir(f"{view}/static/{corner.name}"), values, dut, _symbol())
    if "Transient op started" in run.log:
        raise SlopePairError(f"static bench at {corner.name}: the operating point did not converge (ngspice fell back "
                             f"to a transient op); raise gmin (log: {run.run_dir})")
    rows = ngspice.read_table(run.result_file(), STATIC_COLUMNS)
    if sorted(r["sel"] for r in rows) != [0.0, 1.0]:
        raise SlopePairError(f"static bench wrote sel {[r['sel'] for r in rows]}, expected 0 and 1")
    return StaticResult(corner, rows, run.run_dir)


def decision_bench(view: str, dut: Path, corner: Corner, spec: Spec, energy_run: bool = False) -> DecisionResult:
    """The decisions over the vcm grid at the SAR clock; energy_run=True: the second energy measurement, the same
    decisions at the energy point only, at ENERGY_CLOCK, without the offset search."""
    conditions = decision_conditions(spec)
    clock, method, folder = CLOCK, DECISION, f"{view}/decision/{corner.name}"
    if energy_run:
        point = conditions["energy_vcm"]
        conditions = {**conditions, "vcm_min": point, "vcm_max": point, "vcm_points": 1}
        clock, method, folder = ENERGY_CLOCK, {**DECISION, "search": 0}, f"{view}/energy/{corner.name}"
    values = {**corner_values(corner, mismatch=False), **_values({**clock, **NUMERICS, **LOAD, **method}),
              **_values(conditions), "lsb_bits": str(spec.lsb_bits)}
    run = run_bench(DECISION_TB, run_dir(folder), values, dut, _symbol())
    summary = ngspice.read_table(run.result_file(), DECISION_SUMMARY)[0]
    cycles = ngspice.read_table(run.result_file("_cycles"), CYCLE_COLUMNS)
    points = ngspice.read_table(run.result_file("_points"), POINT_COLUMNS)
    waves = read_waves(run.result_file("_wave"))
    if len(points) != conditions["vcm_points"] or len(waves) != len(points) or \
            len(cycles) != len(points) * DECISION_CYCLES:
        raise SlopePairError(f"decision bench wrote {len(points)} points, {len(cycles)} cycles, {len(waves)} waveforms")
    return DecisionResult(corner, summary, cycles, points, waves, run.run_dir, spec.lsb_bits, dict(clock))


def read_waves(path: Path) -> list:
    """The blocks `wrdata` appended (a header line of vector names, then numbers), one a transient."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"bench wrote no waveform file {path}")
    blocks, names, rows = [], None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "time":
            if names:
                blocks.append(dict(zip(names, np.array(rows, dtype=float).T)))
            names, rows = fields, []
        else:
            rows.append([float(f) for f in fields])
    if names:
        blocks.append(dict(zip(names, np.array(rows, dtype=float).T)))
    if not blocks or any(len(b["time"]) < 2 for b in blocks):
        raise SlopePairError(f"waveform file {path} holds no transient")
    return blocks


# ---------------------------------------------------------------- the whole comparator at a corner set
@dataclass
class ComparatorResults:
    view: str
    corner_set: str
    samples: int
    offset: dict  # corner name -> OffsetResult
    static: dict
    decision: dict
    energy: dict  # corner name -> DecisionResult of the second energy run
    verdicts: list  # (corner, Verdict, binding)


def measure_comparator(view: str, dut_netlist: Path, corner_set: str = "ci", samples: int = None,
                       record: bool = True, spec: Spec = None, ramp_samples=SHORT_RAMP_SAMPLES) -> ComparatorResults:
    """Run every comparator bench at every corner of `corner_set` on the DUT netlist (the view's), check each
    measured row with Spec.check and (record=True) store it with spec.record. All jobs (offset jobs, decisions, the
    second energy run, static current; one ngspice run each) share one corners.run_all pool. samples: draws a corner
    (default the spec's samples.ci); ramp_samples: draws of each offset job that also get the ramp (None = all)."""
    require_kit()
    if view not in VIEWS:
        raise SlopePairError(f"unknown view `{view}` (one of {', '.join(VIEWS)})")
    spec = spec or Spec()
    dut = Path(dut_netlist).resolve()
    if not dut.is_file():
        raise SlopePairError(f"no DUT netlist {dut}")
    if corner_set not in spec.corner_sets:
        raise SlopePairError(f"unknown corner set `{corner_set}`")
    samples = samples or spec.samples["ci"]
    corners = spec.corner_set(corner_set)

    jobs = []
    for corner in corners:  # longest first, so the pool ends together
        jobs += [("offset", plan) for plan in offset_plans(view, corner, samples, spec, ramp_samples)]
    jobs += [(kind, corner) for kind in ("decision", "energy", "static") for corner in corners]

    def run_job(job):
        kind, arg = job
        if kind == "offset":
            return offset_job(view, dut, *arg, spec=spec)
        if kind in ("decision", "energy"):
            return decision_bench(view, dut, arg, spec, energy_run=kind == "energy")
        return static_bench(view, dut, arg, spec)

    done = run_all(jobs, run_job)
    offset, static, decision, energy = {}, {}, {}, {}
    for (kind, arg), result in zip(jobs, done):
        if kind == "offset":
            offset.setdefault(arg[0].name, []).append(result)
        else:
            {"decision": decision, "energy": energy, "static": static}[kind][arg.name] = result
    offset = {name: collect_offset(spec.corners[name], js) for name, js in offset.items()}

    verdicts = []
    for corner in corners:
        figures = dict(offset[corner.name].figures(spec.lsb(corner.vdd)))
        figures["cmp.static_current"] = static[corner.name].figure()
        figures.update(decision[corner.name].figures())
        for row_id, value in figures.items():
            row = spec.rows[row_id]
            # A row's `corners` are those CI must measure; a longer form checks every corner it runs.
            if view not in row.views:
                continue
            verdict = spec.check(row_id, value)
            verdicts.append((corner.name, verdict, row.binding))
            if record:
                detail = _detail(row_id, corner, offset, static, decision, samples)
                record_result(BLOCK, view, corner.name, row_id, value, detail)
    return ComparatorResults(view, corner_set, samples, offset, static, decision, energy, verdicts)


def _detail(row_id, corner, offset, static, decision, samples) -> dict:
    if row_id.startswith("cmp.offset_sigma"):
        res = offset[corner.name]
        return {"samples": samples, "seeds": [j.seed for j in res.jobs],
                "sigma": {name: res.sigma(m) for m, name in enumerate(MEASUREMENTS)},
                "invalid_draws": {name: int((~res.valid(m)).sum()) for m, name in enumerate(MEASUREMENTS)},
                "runs": [str(j.run_dir) for j in res.jobs]}
    if row_id == "cmp.static_current":
        res = static[corner.name]
        return {"rows": res.rows, "run": str(res.run_dir)}
    res = decision[corner.name]
    return {"summary": res.summary, "run": str(res.run_dir)}


def format_results(res: ComparatorResults, spec: Spec) -> str:
    """A short text table of every measured row per corner (binding rows first)."""
    lines = [f"comparator_pair, {res.view} view, corner set {res.corner_set}, {res.samples} draws a corner"]
    for corner, verdict, binding in sorted(res.verdicts, key=lambda v: (not v[2], v[1].row, v[0])):
        lines.append(f"  {'PASS' if verdict.passed else 'FAIL'} [{'binding' if binding else 'stretch'}] {corner}: "
                     f"{verdict.text}")
    return "\n".join(lines)


def schematic_netlist(folder: str = "schematic/dut") -> Path:
    """The comparator schematic netlisted for simulation into build/runs/<folder>/ (a bench's own folder: a rebuild
    empties it)."""
    from .. import xschem

    block = load_block(BLOCK)
    return xschem.netlist(block.schematic, run_dir(folder), lvs=False)


def main(argv=None) -> int:
    import argparse
    import sys

    from .comparator_checks import cross_checks

    parser = argparse.ArgumentParser(prog="python -m slope_pair.benches.comparator",
                                     description="Run the comparator pair's benches at the CI corners and check them.")
    parser.add_argument("--view", choices=VIEWS, default="schematic")
    parser.add_argument("--dut", type=Path, help="DUT netlist (default for the schematic view: the schematic, netlisted)")
    parser.add_argument("--form", choices=["short", "long"], default="short",
                        help="short: the spec's samples.ci draws a corner, one ramped draw a job; "
                             "long: samples.full draws, every draw ramped")
    parser.add_argument("--no-record", action="store_true", help="do not store the figures in build/results")
    args = parser.parse_args(argv)
    try:
        require_kit()
        spec = Spec()
        if args.dut is None and args.view != "schematic":
            raise SlopePairError("the extracted view needs --dut (the extracted netlist)")
        dut = args.dut or schematic_netlist()
        long = args.form == "long"
        res = measure_comparator(args.view, dut, "ci", spec.samples["full" if long else "ci"], record=not args.no_record,
                                 spec=spec, ramp_samples=None if long else SHORT_RAMP_SAMPLES)
        print(format_results(res, spec))
        checks = cross_checks(res, spec)
        for check in checks:
            print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
        failed = [v for _, v, _ in res.verdicts if spec.gates(v.row) and not v.passed]
        return 1 if failed or not all(c.ok for c in checks) else 0
    except SlopePairError as exc:
        print(str(exc).splitlines()[0], file=sys.stderr)
        return exc.exit_code


if __name__ == "__main__":
    raise SystemExit(main())
