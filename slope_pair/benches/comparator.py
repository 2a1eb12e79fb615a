"""The comparator pair's benches: offset Monte Carlo, static current, decisions (errors, time, energy).

Each bench is an xschem template in blocks/comparator/cace/templates/ that CACE runs too; here bench.run_bench
netlists and fills it from the spec's corner and row conditions plus the method settings below, and the functions read
back what the bench wrote. Every reported figure has a second, independent measurement (see `cross_checks()`):

  offset          bisection (a SAR in the bench, one clock cycle a step)  vs  a slow ramp through many cycles
  static current  operating point                                          vs  transient average after clocking
  decision time   ngspice `meas` (clk rise 50 % to done rise 50 %)          vs  crossings found here in the waveform
  energy          ngspice integ() of the supply current over one cycle     vs  mean supply current over 4 cycles x T
                  (the worst of 4 cycles)                                      (and each cycle by trapezoid here)
  decision errors wrong decisions counted                                  vs  errors predicted from the bisection
                                                                               offset at each grid point

Sign convention: Vos is the differential input (inp - inn) at which the decision flips; outp = 1 for inp - inn > Vos.

Numerics: a decision near its threshold is decided by a differential signal far below reltol x VDD, so ngspice's
default reltol (1e-3) moved bisection offsets by up to 2.4 mV from a reltol 1e-6 / 10 ps reference (draft pair, three
draws); 1e-4 by 0.26 mV; 3e-5 by 0.11 mV; 1e-5 by 0.04 mV (the reference's own spread). On the schematic, 3e-5 stays
within 22 uV of 1e-5 (two draws, four measurements each) and runs 30 % faster, so the benches run at 3e-5; the time
step limit matters far less once reltol is tight. A cycle still costs about 0.16 s (some 250 time points).
"""
import math
import re
import time
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BLOCKS, ngspice
from ..blocks import load_block
from ..corners import run_all
from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import run_dir, write_atomic
from ..spec import VIEWS, Corner, Spec
from ..spec import record as record_result
from .bench import fmt, run_bench

BLOCK = "comparator"
TEMPLATES = BLOCKS / "comparator" / "cace" / "templates"
OFFSET_TB = TEMPLATES / "comparator_offset_tb.sch"
STATIC_TB = TEMPLATES / "comparator_static_tb.sch"
DECISION_TB = TEMPLATES / "comparator_decision_tb.sch"

# ---------------------------------------------------------------- method settings (CACE's datasheet uses these too)
# The SAR's clock: 1 MHz, 50 % (cmp.decision_time's reasoning); every bench runs at it.
CLOCK = {"t_reset": 500e-9, "t_eval": 500e-9}
NUMERICS = {"reltol": 3e-5, "t_max_step": 25e-9}
# Each output drives SAR logic gates: a few fF.
LOAD = {"cload": 5e-15}
# Bisection +-25.6 mV in 10 steps: 50 uV final interval (the estimate is its centre), 8 sigma of a 3 mV half.
# Ramp +-8 mV in 16 cycles: 1 mV a cycle, so ramp and bisection agree to half a step plus the bisection's interval.
OFFSET = {"bisect_span": 25.6e-3, "bisect_steps": 10, "ramp_span": 8e-3, "ramp_cycles": 16}
# A ramp costs 17 clock cycles a measurement against 11 for a bisection: the short form (the spec's samples.ci draws a
# corner) ramps the first draw of each job, the long form (samples.full) every draw.
SHORT_RAMP_SAMPLES = 1
DRAWS_PER_JOB = 25  # at least two jobs a corner (both CI cores busy), at most this many draws a job
# Decisions: each grid point's offset by bisection +-8 mV in 7 steps (62.5 uV), enough to predict +-1 mV decisions.
DECISION = {"bisect_span": 8e-3, "bisect_steps": 7}
DECISION_CYCLES = 4  # +vin, -vin, +vin, -vin after a warm-up cycle
MSB_THRESHOLD = 0.5  # sel = 1 (nFET half) for vcm >= 0.5 VDD
# Static current: inputs at mid-rail; gmin far below the default 1e-12 S (which adds about 50 pA here at ss_cold),
# checked at a ten times larger value. 1e-14 is as low as the operating point converges at every corner: below it
# ngspice's gmin and source stepping fail at ss_cold and its transient-op fallback returns a state 800 nA off.
STATIC = {"vcm_fraction": 0.5, "gmin": 1e-14, "gmin_check": 1e-13, "t_static_end": 20e-6, "t_average_from": 10e-6}
# The bisection elements of the shared drawing stay idle in the static bench but their parameters need values.
IDLE_BISECT = {"bisect_span": OFFSET["bisect_span"], "bisect_steps": OFFSET["bisect_steps"]}

# Agreement the cross-checks require (tight enough to catch a factor of 2, a swapped sign or edge, min for max).
NUMERIC_SLACK = 0.15e-3  # V: numerical spread of one threshold at reltol 3e-5, with margin
STATIC_AGREE = 0.02  # op vs transient average (from the op, clock held low), relative; seen: within 0.2 %
STATIC_FLOOR = 0.0  # ... with no absolute floor: both agree down to the pA of ss_cold
GMIN_AGREE = 0.01  # op at gmin vs gmin_check: within 1 % of the row's limit
TIME_AGREE = 2e-12  # s, meas vs waveform crossings
ENERGY_WINDOW_AGREE = 0.005  # ngspice integ vs trapezoid over the same window, relative
ENERGY_AVERAGE_AGREE = 0.10  # worst single cycle vs mean over the 4 cycles, relative
# A grid point whose |Vos| is within half the bisection interval + the slack of vin_diff is not predicted either way.
MARGINAL = DECISION["bisect_span"] / 2 ** DECISION["bisect_steps"] + NUMERIC_SLACK

OFFSET_COLUMNS = ["k"] + [f"{q}{m}" for m in range(4) for q in ("vb", "vr", "okb", "okr", "nu")]
OFFSET_SUMMARY = ["sigma_n", "sigma_p", "sigma_diff", "sigma_n_mid", "sigma_p_mid", "sigma_n_hi", "sigma_p_lo",
                  "n_invalid", "n_samples"]  # n_invalid: (draw, measurement) searches that were not valid
STATIC_COLUMNS = ["sel", "i_op", "i_op_check", "i_tran"]
DECISION_SUMMARY = ["errors", "t_worst", "energy", "decisions", "offset_systematic"]
CYCLE_COLUMNS = ["j", "f", "vsel", "c", "sign", "dp", "dn", "ok", "tclk", "tdone", "td"]
POINT_COLUMNS = ["j", "f", "vsel", "vos", "okb", "nu", "e1", "e2", "e3", "e4"]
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
    seconds: float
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
        return {"cmp.offset_sigma_n": max(self.sigma(0), self.sigma(2)),
                "cmp.offset_sigma_p": max(self.sigma(1), self.sigma(3)),
                "cmp.offset_sigma_diff": self.sigma_diff_lsb(lsb)}

    def ramp_pairs(self, m: int):
        """(bisection, ramp) offsets of the draws whose ramp ran and flipped once inside its span."""
        keep = (self.column(f"okr{m}") > 0.5) & self.valid(m)
        return self.offsets(m)[keep], self.column(f"vr{m}")[keep]


@dataclass
class StaticResult:
    corner: Corner
    rows: list  # dicts of STATIC_COLUMNS, one a sel
    run_dir: Path
    seconds: float

    def figure(self) -> float:
        return max(r["i_op"] for r in self.rows)


@dataclass
class DecisionResult:
    corner: Corner
    summary: dict
    cycles: list
    points: list
    waves: list = field(repr=False)  # per grid point: dict of numpy columns from the _wave file
    run_dir: Path = None
    seconds: float = 0.0
    lsb_bits: int = 8

    def figures(self) -> dict:
        return {"cmp.decision_errors": self.summary["errors"], "cmp.decision_time": self.summary["t_worst"],
                "cmp.energy_per_decision": self.summary["energy"],
                "cmp.offset_systematic": self.summary["offset_systematic"]}

    def systematic_offset_lsb(self) -> float:
        """The same figure from the grid points in Python: largest |nominal offset| / LSB; inf if a search failed."""
        if any(p["okb"] < 0.5 for p in self.points):
            return math.inf
        return max(abs(p["vos"]) for p in self.points) / (self.corner.vdd / 2 ** self.lsb_bits)

    def nominal_offset(self, fraction: float) -> float:
        """The grid point's nominal offset at vcm = fraction x VDD (the half the MSB selects there)."""
        point = min(self.points, key=lambda p: abs(p["f"] - fraction))
        if abs(point["f"] - fraction) > 1e-6:
            raise SlopePairError(f"the decision grid has no point at vcm = {fraction} VDD")
        return point["vos"] if point["okb"] > 0.5 else math.inf


# ---------------------------------------------------------------- benches
def offset_job(view: str, dut: Path, corner: Corner, samples: int, seed: int, ramp_samples: int, folder: str,
               spec: Spec) -> OffsetJob:
    """One ngspice run of the offset bench: `samples` draws at `corner` (mismatch on), seeded `seed`."""
    if samples < 2:
        raise SlopePairError(f"an offset job needs at least 2 draws for a sigma, got {samples}")
    values = {**corner_values(corner, mismatch=True), **_values({**CLOCK, **NUMERICS, **LOAD, **OFFSET}),
              **_values(offset_conditions(spec)), "samples": str(samples), "seed": str(seed),
              "ramp_samples": str(samples if ramp_samples is None else ramp_samples),
              "lsb_bits": str(spec.lsb_bits)}
    start = time.time()
    run = run_bench(OFFSET_TB, run_dir(folder), values, dut, _symbol())
    rows = ngspice.read_table(run.result_file("_samples"), OFFSET_COLUMNS)
    summary = ngspice.read_table(run.result_file(), OFFSET_SUMMARY)[0]
    if len(rows) != samples:
        raise SlopePairError(f"offset bench wrote {len(rows)} draws, expected {samples} ({run.result_file('_samples')})")
    ramped = samples if ramp_samples is None else min(ramp_samples, samples)
    return OffsetJob(corner.name, 0, seed, rows, summary, run.run_dir, time.time() - start, ramped)


def offset_bench(view: str, dut: Path, corner: Corner, samples: int, spec: Spec, ramp_samples=SHORT_RAMP_SAMPLES,
                 condition: str = "", seed: int = None) -> OffsetResult:
    """The offset Monte Carlo at one corner, its jobs in parallel (corners.run_all). `seed` fixes a single job's seed
    (a planted-fault run that must draw what the first job of the real run drew)."""
    plans = offset_plans(view, corner, samples, spec, ramp_samples, condition, single=seed is not None)
    if seed is not None:
        plans = [(c, n, seed, r, f) for c, n, _, r, f in plans]
    return collect_offset(corner, run_all(plans, lambda plan: offset_job(view, dut, *plan, spec=spec)))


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
    start = time.time()
    run = run_bench(STATIC_TB, run_dir(f"{view}/static/{corner.name}"), values, dut, _symbol())
    if "Transient op started" in run.log:
        raise SlopePairError(f"static bench at {corner.name}: the operating point did not converge (ngspice fell back "
                             f"to a transient op); raise gmin (log: {run.run_dir})")
    rows = ngspice.read_table(run.result_file(), STATIC_COLUMNS)
    if sorted(r["sel"] for r in rows) != [0.0, 1.0]:
        raise SlopePairError(f"static bench wrote sel {[r['sel'] for r in rows]}, expected 0 and 1")
    return StaticResult(corner, rows, run.run_dir, time.time() - start)


def decision_bench(view: str, dut: Path, corner: Corner, spec: Spec) -> DecisionResult:
    values = {**corner_values(corner, mismatch=False), **_values({**CLOCK, **NUMERICS, **LOAD, **DECISION}),
              **_values(decision_conditions(spec)), "lsb_bits": str(spec.lsb_bits)}
    start = time.time()
    run = run_bench(DECISION_TB, run_dir(f"{view}/decision/{corner.name}"), values, dut, _symbol())
    summary = ngspice.read_table(run.result_file(), DECISION_SUMMARY)[0]
    cycles = ngspice.read_table(run.result_file("_cycles"), CYCLE_COLUMNS)
    points = ngspice.read_table(run.result_file("_points"), POINT_COLUMNS)
    waves = read_waves(run.result_file("_wave"))
    if len(waves) != len(points) or len(cycles) != len(points) * DECISION_CYCLES:
        raise SlopePairError(f"decision bench wrote {len(points)} points, {len(cycles)} cycles, {len(waves)} waveforms")
    return DecisionResult(corner, summary, cycles, points, waves, run.run_dir, time.time() - start, spec.lsb_bits)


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
    return blocks


# ---------------------------------------------------------------- the mis-sized input pair (a planted fault)
_FET = re.compile(r"sky130_fd_pr__[np]fet_01v8(?:_lvt|_hvt)?\b")


# Shortest channel each input-pair device type has a model for (the kit's bins).
_MIN_L = {"sky130_fd_pr__nfet_01v8": 0.15, "sky130_fd_pr__pfet_01v8": 0.15, "sky130_fd_pr__pfet_01v8_lvt": 0.35,
          "sky130_fd_pr__pfet_01v8_hvt": 0.15}


def shrink_input_pair(netlist: Path, out: Path, factor: float = 4.0) -> tuple:
    """Copy a DUT netlist with every FET whose gate is `inp` or `inn` given gate area / factor^2 (so the input pair's
    mismatch sigma x factor): L / factor, held at the device's shortest modelled L, and W making up the rest.
    Returns (path, number of devices changed)."""
    lines = []
    for line in Path(netlist).read_text().splitlines():  # join continuation lines: W and L may sit on either
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    changed = 0
    for i, line in enumerate(lines):
        fields = line.split()
        fet = _FET.search(line)
        if not (fields and fields[0][0] in "xXmM" and len(fields) > 5 and fet and fields[2] in ("inp", "inn")):
            continue
        sizes = dict(re.findall(r"\b([WL])=([0-9.eE+-]+)(?=\s|$)", line))
        if set(sizes) != {"W", "L"}:
            raise SlopePairError(f"input-pair FET without numeric W and L in {netlist}: {fields[0]}")
        w, l = float(sizes["W"]), float(sizes["L"])
        new_l = max(l / factor, _MIN_L[fet.group(0)])
        new_w = w * l / (factor ** 2 * new_l)
        new = re.sub(r"\bW=[0-9.eE+-]+(?=\s|$)", f"W={new_w:.6g}", line)
        lines[i] = re.sub(r"\bL=[0-9.eE+-]+(?=\s|$)", f"L={new_l:.6g}", new)
        changed += 1
    if not changed:
        raise SlopePairError(f"no input-pair FET (gate inp/inn) found in {netlist}")
    write_atomic(Path(out), "\n".join(lines) + "\n")
    return Path(out), changed


# ---------------------------------------------------------------- cross-checks
def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level (linear interpolation between the written points)."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def integrate(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Integral of y over [t0, t1]: the running trapezoid sum, interpolated at the ends. (Interpolating y itself at
    the ends would not do: at the 25 ns steps of a quiet reset phase the trapezoid method makes the supply current
    ring +-3 uA from point to point while the charge, its integral, stays exact.)"""
    running = np.concatenate(([0.0], np.cumsum((t[1:] - t[:-1]) * (y[1:] + y[:-1]) / 2)))
    return float(np.interp(t1, t, running) - np.interp(t0, t, running))


def offset_checks(res: OffsetResult) -> list:
    """Per ramped draw and measurement: |bisection - ramp| within half a ramp step + half the bisection interval +
    the numerical slack. Returns (measurement, draw, bisection, ramp, limit, ok) tuples."""
    step = 2 * OFFSET["ramp_span"] / OFFSET["ramp_cycles"]
    interval = 2 * OFFSET["bisect_span"] / 2 ** OFFSET["bisect_steps"]
    limit = step / 2 + interval / 2 + NUMERIC_SLACK
    out = []
    for m, name in enumerate(MEASUREMENTS):
        keep = (res.column(f"okr{m}") > 0.5) & res.valid(m)
        for k, b, r in zip(res.column("k")[keep], res.offsets(m)[keep], res.column(f"vr{m}")[keep]):
            out.append((name, int(k), float(b), float(r), limit, abs(b - r) <= limit))
    return out


def ramp_misses(res: OffsetResult) -> list:
    """Ramped draws whose bisection offset lies inside the ramp's span (less a step) but whose ramp did not flip
    exactly once inside it: a ramp that should have measured and did not. (measurement, job, draw, bisection)."""
    step = 2 * OFFSET["ramp_span"] / OFFSET["ramp_cycles"]
    out = []
    for i, job in enumerate(res.jobs):
        for r in job.samples[:job.ramp_samples]:
            for m, name in enumerate(MEASUREMENTS):
                if r[f"okb{m}"] > 0.5 and abs(r[f"vb{m}"]) < OFFSET["ramp_span"] - step and r[f"okr{m}"] < 0.5:
                    out.append((name, i, int(r["k"]), r[f"vb{m}"]))
    return out


def static_checks(res: StaticResult, limit: float) -> list:
    """(sel, op, op at gmin_check, transient average, ok_gmin, ok_transient); `limit` is the row's max."""
    out = []
    for r in res.rows:
        ok_gmin = abs(r["i_op_check"] - r["i_op"]) <= GMIN_AGREE * limit
        ok_tran = abs(r["i_tran"] - r["i_op"]) <= STATIC_AGREE * abs(r["i_op"]) + STATIC_FLOOR * limit
        out.append((int(r["sel"]), r["i_op"], r["i_op_check"], r["i_tran"], ok_gmin, ok_tran))
    return out


def decision_time_checks(res: DecisionResult) -> list:
    """Per decided cycle: the bench's td vs clk-rise and done-rise crossings found here. (j, c, meas, python, ok)."""
    half = res.corner.vdd / 2
    tper = CLOCK["t_reset"] + CLOCK["t_eval"]
    out = []
    for cyc in res.cycles:
        j, c = int(cyc["j"]), int(cyc["c"])
        wave = res.waves[j]
        t = wave["time"]
        clk = crossings(t, wave["v(clk)"], half, rising=True)
        clk = clk[(clk > c * tper) & (clk < (c + 1) * tper)]
        end = (c + 1) * tper - 1e-9
        done = crossings(t, wave["v(done)"], half, rising=True)
        done = done[(done > clk[0]) & (done < end)] if len(clk) else done[:0]
        python = float(done[0] - clk[0]) if len(done) else CLOCK["t_eval"]
        out.append((j, c, cyc["td"], python, abs(python - cyc["td"]) <= TIME_AGREE))
    return out


def energy_checks(res: DecisionResult, energy_vcm: float) -> dict:
    """At the energy point: each cycle's ngspice integral vs a trapezoid here over the same window, and the figure
    (worst cycle) vs the mean supply current over the four cycles x T x VDD."""
    tper = CLOCK["t_reset"] + CLOCK["t_eval"]
    vdd = res.corner.vdd
    point = [p for p in res.points if abs(p["f"] - energy_vcm) < 1e-6]
    if len(point) != 1:
        return {"ok": False, "why": f"no single grid point at vcm {energy_vcm}"}
    point = point[0]
    wave = res.waves[int(point["j"])]
    t, i = wave["time"], -wave["i(vdd)"]
    windows = []
    for c in range(1, DECISION_CYCLES + 1):
        t0 = c * tper + CLOCK["t_reset"] / 2
        python = vdd * integrate(t, i, t0, t0 + tper)
        windows.append((c, point[f"e{c}"], python,
                        abs(python - point[f"e{c}"]) <= ENERGY_WINDOW_AGREE * abs(point[f"e{c}"])))
    t0 = tper + CLOCK["t_reset"] / 2
    t1 = t0 + DECISION_CYCLES * tper
    mean_current = integrate(t, i, t0, t1) / (t1 - t0)
    average = mean_current * tper * vdd
    ok_avg = abs(res.summary["energy"] - average) <= ENERGY_AVERAGE_AGREE * average
    return {"ok": all(w[3] for w in windows) and ok_avg, "windows": windows, "figure": res.summary["energy"],
            "average": average, "ok_average": ok_avg, "point": point["f"]}


def decision_error_checks(res: DecisionResult, vin: float) -> dict:
    """Wrong or missing decisions counted vs predicted from each grid point's bisection offset (nominal devices):
    +vin is wrong when Vos >= vin, -vin when Vos <= -vin; a point whose search hit its end (a half that does not
    decide) predicts every decision wrong. Points within MARGINAL of the threshold are left out of both counts."""
    counted = predicted = skipped = 0
    per_point = []
    for p in res.points:
        j = int(p["j"])
        mine = [c for c in res.cycles if int(c["j"]) == j]
        wrong = sum(1 for c in mine if c["ok"] < 0.5)
        if p["okb"] < 0.5:
            expect = len(mine)
        elif abs(abs(p["vos"]) - vin) < MARGINAL:
            skipped += 1
            per_point.append((p["f"], p["vos"], wrong, None))
            continue
        else:
            expect = sum(1 for c in mine if (c["sign"] > 0 and p["vos"] >= vin) or (c["sign"] < 0 and p["vos"] <= -vin))
        counted += wrong
        predicted += expect
        per_point.append((p["f"], p["vos"], wrong, expect))
    ok = all(e is None or w == e for _, _, w, e in per_point)
    return {"ok": ok, "counted": counted, "predicted": predicted, "skipped": skipped, "points": per_point}


# ---------------------------------------------------------------- the whole comparator at a corner set
@dataclass
class ComparatorResults:
    view: str
    corner_set: str
    samples: int
    offset: dict  # corner name -> OffsetResult
    static: dict
    decision: dict
    verdicts: list  # (corner, Verdict, binding)
    seconds: float


def measure_comparator(view: str, dut_netlist: Path, corner_set: str = "ci", samples: int = None,
                       record: bool = True, spec: Spec = None, ramp_samples=SHORT_RAMP_SAMPLES) -> ComparatorResults:
    """Run every comparator bench at every corner of `corner_set` on the DUT netlist (the view's), check each
    measured row with Spec.check and (record=True) store it with spec.record. All jobs (offset jobs, decisions, static
    current; one ngspice run each) share one corners.run_all pool. samples: draws a corner (default the spec's
    samples.ci); ramp_samples: draws of each offset job that also get the ramp (None = all)."""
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
    start = time.time()

    jobs = []
    for corner in corners:  # longest first, so the pool ends together
        jobs += [("offset", plan) for plan in offset_plans(view, corner, samples, spec, ramp_samples)]
    jobs += [("decision", corner) for corner in corners] + [("static", corner) for corner in corners]

    def run_job(job):
        kind, arg = job
        if kind == "offset":
            return offset_job(view, dut, *arg, spec=spec)
        if kind == "decision":
            return decision_bench(view, dut, arg, spec)
        return static_bench(view, dut, arg, spec)

    done = run_all(jobs, run_job)
    offset, static, decision = {}, {}, {}
    for (kind, arg), result in zip(jobs, done):
        if kind == "offset":
            offset.setdefault(arg[0].name, []).append(result)
        elif kind == "decision":
            decision[arg.name] = result
        else:
            static[arg.name] = result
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
                _record(view, corner.name, row_id, value, detail)
    return ComparatorResults(view, corner_set, samples, offset, static, decision, verdicts, time.time() - start)


def _record(view, corner, row_id, value, detail):
    # spec.record stores a float; an invalid search is +inf, which json writes as Infinity and reads back as inf.
    record_result(BLOCK, view, corner, row_id, value, detail)


def _detail(row_id, corner, offset, static, decision, samples) -> dict:
    if row_id.startswith("cmp.offset"):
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
    lines = [f"comparator_pair, {res.view} view, corner set {res.corner_set}, {res.samples} draws a corner, "
             f"{res.seconds:.0f} s"]
    for corner, verdict, binding in sorted(res.verdicts, key=lambda v: (not v[2], v[1].row, v[0])):
        lines.append(f"  {'PASS' if verdict.passed else 'FAIL'} [{'binding' if binding else 'stretch'}] {corner}: "
                     f"{verdict.text}")
    return "\n".join(lines)


def cross_checks(res: ComparatorResults, spec: Spec) -> dict:
    """Every second-method agreement, per corner: {check name: (ok, detail)}."""
    limit = spec.rows["cmp.static_current"].max
    vin = decision_conditions(spec)["vin_diff"]
    energy_vcm = decision_conditions(spec)["energy_vcm"]
    out = {}
    for name, off in res.offset.items():
        pairs = offset_checks(off)
        worst = max((abs(b - r) for _, _, b, r, _, _ in pairs), default=math.nan)
        misses = ramp_misses(off)
        out[f"{name}: offset bisection vs ramp"] = (bool(pairs) and all(p[5] for p in pairs) and not misses,
                                                    f"{len(pairs)} pairs, worst {worst * 1e3:.3f} mV, "
                                                    f"{len(misses)} ramps without a clean flip inside their span")
        sums = []
        for job in off.jobs:  # each measurement whose draws were all valid in this job: the bench's sigma vs numpy
            for key, m in (("sigma_n_mid", 0), ("sigma_p_mid", 1), ("sigma_n_hi", 2), ("sigma_p_lo", 3)):
                if all(r[f"okb{m}"] > 0.5 for r in job.samples):
                    mine = np.array([r[f"vb{m}"] for r in job.samples])
                    sums.append((job.summary[key], float(np.std(mine, ddof=1))))
        out[f"{name}: offset sigma, bench vs python"] = (all(abs(a - b) <= 1e-4 * b + 1e-9 for a, b in sums),
                                                         f"{len(sums)} sigmas compared")
    for name, st in res.static.items():
        rows = static_checks(st, limit)
        out[f"{name}: static op vs transient"] = (all(r[5] for r in rows), "; ".join(
            f"sel {r[0]}: op {r[1]:.3e} A, tran {r[3]:.3e} A" for r in rows))
        out[f"{name}: static op vs gmin check"] = (all(r[4] for r in rows), "; ".join(
            f"sel {r[0]}: {r[1]:.3e} / {r[2]:.3e} A" for r in rows))
    for name, dec in res.decision.items():
        times = decision_time_checks(dec)
        out[f"{name}: decision time meas vs waveform"] = (all(t[4] for t in times), f"{len(times)} cycles, worst "
                                                          f"{max(abs(t[2] - t[3]) for t in times) * 1e12:.2f} ps")
        energy = energy_checks(dec, energy_vcm)
        out[f"{name}: energy integral vs average"] = (energy["ok"], f"figure {energy.get('figure', math.nan):.4g} J, "
                                                      f"4-cycle average {energy.get('average', math.nan):.4g} J")
        errors = decision_error_checks(dec, vin)
        out[f"{name}: decision errors vs bisection"] = (errors["ok"], f"counted {errors['counted']}, predicted "
                                                        f"{errors['predicted']}, {errors['skipped']} marginal points")
        mine = dec.systematic_offset_lsb()
        bench = dec.summary["offset_systematic"]
        same = (math.isinf(mine) and bench >= 999) or abs(mine - bench) <= 1e-4 * max(mine, 1e-3)
        out[f"{name}: systematic offset, bench vs python"] = (same, f"bench {bench:.4g} LSB, python {mine:.4g} LSB")
        if name in res.offset:
            rows = systematic_offset_checks(dec, res.offset[name])
            out[f"{name}: systematic offset vs Monte Carlo mean"] = (all(r[4] for r in rows), "; ".join(
                f"{label}: nominal {nom * 1e3:.3f} mV, MC mean {mean * 1e3:.3f} mV (tol {tol * 1e3:.2f})"
                for label, nom, mean, tol, _ in rows))
    return out


def systematic_offset_checks(dec: DecisionResult, off: OffsetResult) -> list:
    """The decision bench's nominal offset (one mismatch-free search) against the offset bench's Monte Carlo mean
    at the same common mode and half: they differ by the mean's standard error (4 sigma / sqrt(N) allowed) plus the
    two searches' resolutions. Catches a swapped sign or a factor of 2 of any offset above ~1-4 mV.
    Rows: (measurement, nominal, MC mean, tolerance, ok)."""
    rows = []
    for m, fraction in ((0, 0.5), (2, 0.75), (3, 0.25)):  # n_mid, n_hi, p_lo: the half the MSB selects there
        nominal = dec.nominal_offset(fraction)
        if not off.valid(m).all() or math.isinf(nominal):
            rows.append((MEASUREMENTS[m], nominal, math.inf, 0.0, False))
            continue
        values = off.offsets(m)
        mean = float(np.mean(values))
        tol = 4 * float(np.std(values, ddof=1)) / math.sqrt(len(values)) + 0.3e-3
        rows.append((MEASUREMENTS[m], nominal, mean, tol, abs(nominal - mean) <= tol))
    return rows


def schematic_netlist() -> Path:
    """The comparator schematic netlisted for simulation into build/runs/schematic/dut/."""
    from .. import xschem

    block = load_block(BLOCK)
    return xschem.netlist(block.schematic, run_dir("schematic/dut"), lvs=False)


def main(argv=None) -> int:
    import argparse
    import sys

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
        for name, (ok, detail) in checks.items():
            print(f"  {'agree' if ok else 'DISAGREE'}: {name}: {detail}")
        failed = [v for _, v, binding in res.verdicts if binding and not v.passed]
        return 1 if failed or not all(ok for ok, _ in checks.values()) else 0
    except SlopePairError as exc:
        print(str(exc).splitlines()[0], file=sys.stderr)
        return exc.exit_code


if __name__ == "__main__":
    raise SystemExit(main())
