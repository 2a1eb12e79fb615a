"""The comparator pair's benches: offset Monte Carlo with each half's trim calibration, static current, decisions
(errors, time, energy), and the drift of a calibration across corners.

Each bench is an xschem template in blocks/comparator/cace/templates/ that CACE runs too; here bench.run_bench
netlists and fills it from the spec's corner and row conditions plus the method settings below, and the functions read
back what the bench wrote. Every reported figure is measured a second, independent way, in another simulation or by
another method over the same draws, and the two are compared in slope_pair.benches.comparator_checks:

  offset sigma     bisection (a SAR in the bench, one clock    vs  fixed inputs, no feedback, on every draw: the
  (untrimmed,      cycle a step), sigma over the draws             found offset -+ 0.1 mV must decide n, p; and a
  code 32)                                                         ramp through 10 cycles (first draw a job; every
                                                                   draw in the long form)
  offset sigma     each half calibrated at vcm_mid, inputs     vs  the residual held fixed -+ 0.1 mV decides n, p;
  difference       tied (6 bits, majority of 3 a bit), then        the calibrated code c decides n at -0.1 mV and
  (calibrated)     its residual by bisection; sigma of the         c + 1 decides p at +0.1 mV (after a warm-up at c);
                   residuals' difference over the draws            every residual >= -0.1 mV; the row rebuilt here
  static current   operating point, clock low                  vs  a transient that clocks the cell four cycles and
                                                                   then idles for milliseconds (the average of the
                                                                   late idle window)
  decision time    ngspice `meas` over the vcm grid, the worst  vs  crossings found here in the written waveform
  energy           ngspice integ() of the supply current, the   vs  a second run at twice the clock period,
                   worst of four cycles (mid-rail; the pFET        integrated here from its own waveform (mid-rail);
                   half's grid points for its own row)             the waveform's trapezoid, each cycle (every point)
  systematic       bisection to 0.5 uV at each grid point       vs  fixed inputs at the found offset -+ 0.1 mV at
  offset                                                            each point; and the Monte Carlo mean
  decision errors  wrong decisions counted                      vs  errors predicted from each point's offset
  drift (reported) tt's codes held at another corner, the same  vs  the draws' mismatch fingerprints equal tt's; each
                   draws (tt's job seeds), residual bisection       residual held fixed -+ 0.1 mV decides n, p

Sign convention: Vos is the differential input (inp - inn) at which the decision flips; outp = 1 for inp - inn > Vos.
Trim: code = sum t_i 2^i per half (ports tn0..tn5, tp0..tp5); a higher code lowers the half's Vos; the untrimmed
code is 32 (bit 5 = VDD), which every nominal bench and the untrimmed offsets hold.

Numerics: a decision near its threshold is decided by a differential signal far below reltol x VDD, so ngspice's
default reltol (1e-3) moved bisection offsets by up to 2.4 mV from a reltol 1e-6 / 10 ps reference (draft pair, three
draws); 1e-4 by 0.26 mV; 3e-5 by 0.11 mV; 1e-5 by 0.04 mV (the reference's own spread). On the schematic, 3e-5 stays
within 22 uV of 1e-5 (two draws, four measurements each) and runs 30 % faster, so the benches run at 3e-5; the time
step limit matters far less once reltol is tight (25, 50 and 100 ns moved three draws' offsets by 50 uV at most and
the run time by 4 %). A cycle costs about 0.3 s of one core on the trimmed schematic (most of it in the clock edges
and regeneration); a draw of the offset bench about 16 s untrimmed (52 cycles) and 15 s for the two calibrations
(about 46 cycles: 12 to 13 decisions a calibration, a warm-up, the two code decisions, 5 residual and 3 fixed-input
cycles a half, in one transient a half that ngspice stops in every reset phase to set the next cycle's code and input;
stopping costs about 15 % over an uninterrupted transient).
"""
import math
import re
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
from ..spec import VIEWS, Corner, Spec, load_results
from ..spec import record as record_result
from .bench import check_dut, fmt, run_bench

BLOCK = "comparator"
TEMPLATES = BLOCKS / "comparator" / "cace" / "templates"
OFFSET_TB = TEMPLATES / "comparator_offset_tb.sch"
STATIC_TB = TEMPLATES / "comparator_static_tb.sch"
DECISION_TB = TEMPLATES / "comparator_decision_tb.sch"

# ---------------------------------------------------------------- method settings (CACE's datasheet uses these too)
# The SAR's clock: 1 MHz, 50 % (cmp.decision_time's reasoning); every bench runs at it but the second energy run.
CLOCK = {"t_reset": 500e-9, "t_eval": 500e-9}
# The largest time step: at 25 ns and at 10 ns ngspice, stepping over a slow evaluation near a window edge, landed the
# output latch (bistable while clk is high) in its other state in one step, and the early reset made it stick (the
# window bench at every CI corner: edges ragged, 16 to 29 of its checks failing; README "The window edges and the
# simulator's time step"); it also moved ff_hot bisections by 0.1-0.2 mV. At 5 ns and at 2 ns the edges agree to four
# digits and every check passes; 5 ns costs an offset draw about 31 % more than 25 ns (tt: 35 s against 46 s).
NUMERICS = {"reltol": 3e-5, "t_max_step": 5e-9}
# Each output drives SAR logic gates: a few fF.
LOAD = {"cload": 5e-15}
# Bisection +-12.8 mV in 9 steps: 50 uV final interval (the estimate is its centre), over 5 sigma of the ~2 mV measured.
# Fixed-input check at the found offset +-0.1 mV: four times the interval's half (25 uV); the numerical spread of one
# threshold between reltol settings is below 1 uV, the threshold's memory of the previous decision a few tens of uV at
# ff_hot (README); a sign swap or a factor of 2 of any offset above 0.1 mV fails it.
# Ramp +-10 mV in 10 cycles (2 mV a cycle): the decision flips once over the whole span (no second threshold).
OFFSET = {"bisect_span": 12.8e-3, "bisect_steps": 9, "check_delta": 0.1e-3, "ramp_span": 10e-3, "ramp_cycles": 10}
# Calibration (each half at vcm_mid, inputs tied; cmp.offset_sigma_diff's trim_bits and votes) and the residual it
# leaves. The search leaves Vos(c) in (0, step], step 0.1 .. 0.5 mV at the CI corners, so the residual is searched
# around +0.4 mV, +-0.8 mV in 5 cycles: the same 50 uV final interval as the untrimmed search; it is valid within
# -0.3 .. +1.1 mV (two intervals inside the span), a residual outside that is a failed calibration (inf). The
# residual is checked by fixed inputs at -+ check_delta like the untrimmed offsets. The drift job (fixed codes at
# another corner) searches its residual like an untrimmed offset (bisect_span, bisect_steps).
CALIBRATION = {"cal_centre": 0.4e-3, "cal_span": 0.8e-3, "cal_steps": 5}
CALIBRATION_CORNER = "tt"  # the drift figure: codes calibrated here, run at the set's other corners
TRIM_PORTS = 6  # bits a half the benches drive (ports tn0..tn5, tp0..tp5)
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

# Per draw and measurement m (untrimmed, code 32): vb bisection offset, okb search valid, nu undecided bisection cycles,
# f0 f1 f2 the fixed-input decisions at vb + d, vb - d, vb + d (1 = p, 0 = n, 0.5 = neither or both), vr ramp offset,
# okr ramp valid. Then per half h (n, p) at vcm_mid: code the calibrated code, ndec the decisions the calibration took,
# nuc its undecided ones, vres the residual offset at the code, okres its search valid, nures its undecided cycles, dc
# dc1 the decisions at c (inputs at -d) and c + 1 (+d) after a warm-up (-1: not run, at c = 0 or 63), rf0 rf1 rf2 the
# fixed-input decisions at vres + d, - d, + d. Then the draw's mismatch fingerprint: the Vth shift of one input unit
# against its partner, fpn (nFET half) and fpp (pFET half), to show that two runs drew the same mismatch.
HALF_COLUMNS = ("code", "ndec", "nuc", "vres", "okres", "nures", "dc", "dc1", "rf0", "rf1", "rf2")
OFFSET_COLUMNS = (["k"] + [f"{q}{m}" for m in range(4) for q in ("vb", "okb", "nu", "f0", "f1", "f2", "vr", "okr")]
                  + [f"{q}_{h}" for h in ("n", "p") for q in HALF_COLUMNS] + ["fpn", "fpp"])
# n_invalid: (draw, measurement) untrimmed searches that were not valid; sigma_diff: the row (calibrated residuals);
# sigma_diff_untrimmed: the same at code 32, a detail; n_invalid_cal: (draw, half) calibrations or residual searches
# that were not valid.
OFFSET_SUMMARY = ["sigma_n", "sigma_p", "sigma_diff", "sigma_n_mid", "sigma_p_mid", "sigma_n_hi", "sigma_p_lo",
                  "n_invalid", "n_samples", "sigma_diff_untrimmed", "sigma_res_n", "sigma_res_p", "n_invalid_cal"]
STATIC_COLUMNS = ["sel", "i_op", "i_op_check", "i_tran"]
DECISION_SUMMARY = ["errors", "t_worst", "energy", "decisions", "offset_systematic", "energy_p"]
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


def calibration_conditions(spec: Spec) -> dict:
    """trim_bits and votes of the calibration, from cmp.offset_sigma_diff's conditions; the benches drive 6 bits."""
    cond = spec.rows["cmp.offset_sigma_diff"].conditions
    try:
        bits, votes = int(cond["trim_bits"]), int(cond["votes"])
    except (KeyError, TypeError, ValueError):
        raise SlopePairError("cmp.offset_sigma_diff needs integer conditions trim_bits and votes") from None
    if bits != TRIM_PORTS or votes < 1 or votes % 2 == 0:
        raise SlopePairError(f"the offset bench calibrates {TRIM_PORTS} trim bits by an odd number of votes; "
                             f"cmp.offset_sigma_diff gives trim_bits {bits}, votes {votes}")
    return {"trim_bits": bits, "votes": votes}


# The input units whose Vth shifts make the fingerprint, as ngspice names them in a bench (DUT instance x1) of the
# schematic netlist; mismatch_probes() finds them in any DUT netlist (tests check it finds these in the schematic).
SCHEMATIC_PROBES = {"probe_n1": "m.x1.xn.xmn1a.msky130_fd_pr__nfet_01v8",
                    "probe_n2": "m.x1.xn.xmn2b.msky130_fd_pr__nfet_01v8",
                    "probe_p1": "m.x1.xp.xmp1a.msky130_fd_pr__pfet_01v8_lvt",
                    "probe_p2": "m.x1.xp.xmp2b.msky130_fd_pr__pfet_01v8_lvt"}
PROBE_MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_lvt"}


def _subckts(text: str) -> dict:
    """{subckt name: (ports, [(instance, nodes, master)])} of a SPICE netlist's X lines (continuations joined)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found, cell = {}, None
    for line in lines:
        fields = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "0", line).split()  # quoted expressions hold spaces
        head = fields[0].lower()
        if head == ".subckt":
            cell = fields[1].lower()
            found[cell] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif head == ".ends":
            cell = None
        elif cell and head.startswith("x"):
            words = [f.lower() for f in fields[1:] if "=" not in f]
            if words:
                found[cell][1].append((head, words[:-1], words[-1]))
    return found


def mismatch_probes(dut: Path, cell: str = "comparator_pair", instance: str = "x1", strict: bool = True) -> dict:
    """The fingerprint's devices in a DUT netlist: for each half the first input unit (its model PROBE_MODELS[half])
    whose gate is the cell's inp and the first whose gate is inn, as ngspice paths in a bench whose DUT instance is
    `instance` (probe_n1, probe_n2, probe_p1, probe_p2). Raises SlopePairError when a half has none; strict=False
    then names the first such device of any gate for every probe instead (a fingerprint of 0, which the drift's
    same-mismatch check rejects, while the offset bench still runs)."""
    subckts = _subckts(Path(dut).read_text())
    if cell not in subckts:
        raise SlopePairError(f"DUT netlist {dut} has no subckt {cell}")
    found = {}

    def walk(name, nets, path):
        ports, instances = subckts[name]
        for inst, nodes, master in instances:
            mapped = [nets.get(n, f"{'.'.join(path)}.{n}") for n in nodes]
            if master in subckts:
                walk(master, dict(zip(subckts[master][0], mapped)), path + [inst])
                continue
            for half, model in PROBE_MODELS.items():
                if master == model and len(mapped) == 4 and mapped[1] in ("inp", "inn"):
                    key = f"probe_{half}{1 if mapped[1] == 'inp' else 2}"
                    found.setdefault(key, "m." + ".".join(path + [inst]) + ".m" + model)

    top_ports = subckts[cell][0]
    walk(cell, {p: p for p in top_ports}, [instance])
    missing = sorted(set(SCHEMATIC_PROBES) - set(found))
    if missing and not strict:
        any_unit = []

        def first(name, path):
            for inst, nodes, master in subckts[name][1]:
                if master in subckts:
                    first(master, path + [inst])
                elif master in PROBE_MODELS.values() and not any_unit:
                    any_unit.append("m." + ".".join(path + [inst]) + ".m" + master)

        first(cell, [instance])
        if any_unit:
            return {key: any_unit[0] for key in SCHEMATIC_PROBES}
    if missing:
        raise SlopePairError(f"DUT netlist {dut}: no input unit for {', '.join(missing)} (gate on inp / inn, models "
                             f"{', '.join(PROBE_MODELS.values())})")
    return {key: found[key] for key in sorted(found)}


def offset_values(corner: Corner, spec: Spec, samples: int, seed: int, ramp_samples: int, probes: dict,
                  settings: dict = None, codes: tuple = None, calibrate: bool = True) -> dict:
    """Every placeholder of the offset bench. codes = None: mode 0, the untrimmed measurements and the calibration
    (calibrate=False: mode 2, the untrimmed measurements only); codes = (codes_n, codes_p), one a draw: mode 1, the
    drift job (those codes held, the residual searched)."""
    values = {**corner_values(corner, mismatch=True),
              **_values({**CLOCK, **NUMERICS, **LOAD, **(settings or OFFSET), **CALIBRATION}),
              **_values(offset_conditions(spec)), **_values(calibration_conditions(spec)),
              "samples": str(samples), "seed": str(seed), "ramp_samples": str(ramp_samples),
              "lsb_bits": str(spec.lsb_bits), **probes}
    if codes is None:
        values.update({"mode": "0" if calibrate else "2", "codes_n": "0", "codes_p": "0"})
    else:
        top = 2 ** int(values["trim_bits"]) - 1
        for half_codes in codes:
            if len(half_codes) != samples or any(int(c) != c or not 0 <= c <= top for c in half_codes):
                raise SlopePairError(f"a drift job needs {samples} codes 0..{top} a half, got {list(half_codes)}")
        values.update({"mode": "1", "codes_n": " ".join(str(int(c)) for c in codes[0]),
                       "codes_p": " ".join(str(int(c)) for c in codes[1])})
    return values


def decision_conditions(spec: Spec) -> dict:
    """vin_diff, the vcm grid, the energy point and the pFET half's energy range (energy_p_min .. energy_p_max, the
    grid points below mid-rail) from the decision rows' conditions."""
    err = spec.rows["cmp.decision_errors"].conditions
    vins = {float(spec.rows[r].conditions["vin_diff"])
            for r in ("cmp.decision_errors", "cmp.decision_time", "cmp.energy_per_decision",
                      "cmp.energy_per_decision_p")}
    if len(vins) != 1:
        raise SlopePairError(f"the decision rows disagree on vin_diff: {sorted(vins)}")
    lo, hi = (float(f) for f in err["vcm_fraction"])
    points = int(err["vcm_points"])
    energy = float(spec.rows["cmp.energy_per_decision"].conditions["vcm_fraction"])
    grid = [lo + j * (hi - lo) / (points - 1) for j in range(points)]
    if points < 2 or not any(abs(g - energy) < 1e-6 for g in grid):
        raise SlopePairError(f"cmp.energy_per_decision's vcm {energy} is not on the decision grid {lo}..{hi}/{points}")
    p_lo, p_hi = (float(f) for f in spec.rows["cmp.energy_per_decision_p"].conditions["vcm_fraction"])
    if not any(p_lo - 1e-6 <= g < min(p_hi, 0.5) - 1e-6 for g in grid):
        raise SlopePairError(f"cmp.energy_per_decision_p's range {p_lo}..{p_hi} holds no pFET-half point of the "
                             f"decision grid {lo}..{hi}/{points}")
    return {"vin_diff": vins.pop(), "vcm_min": lo, "vcm_max": hi, "vcm_points": points, "energy_vcm": energy,
            "energy_p_min": p_lo, "energy_p_max": p_hi}


def pfet_half_points(points: list, conditions: dict) -> list:
    """The decision grid's points where the pFET half decides (vcm < VDD/2, the MSB's split) within
    cmp.energy_per_decision_p's range."""
    hi = min(conditions["energy_p_max"], 0.5)
    return [p for p in points if conditions["energy_p_min"] - 1e-6 <= p["f"] < hi - 1e-6]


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


def _valid_sigma(values: np.ndarray, valid: np.ndarray) -> float:
    """Sample sigma (n - 1) of per-draw values; inf when any draw is not valid or there are fewer than two."""
    if not np.all(valid) or len(values) < 2:
        return math.inf
    return float(np.std(values, ddof=1))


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
        return _valid_sigma(self.offsets(m), self.valid(m))

    def sigma_diff_untrimmed_lsb(self, lsb: float) -> float:
        """sigma(Vos,n - Vos,p) at mid-rail, both halves untrimmed (code 32), in LSB: a detail, not the row."""
        return _valid_sigma(self.offsets(0) - self.offsets(1), self.valid(0) & self.valid(1)) / lsb

    def residuals(self, half: str) -> np.ndarray:
        """Each draw's residual offset at vcm_mid after the half's calibration (V)."""
        return self.column(f"vres_{half}")

    def codes(self, half: str) -> np.ndarray:
        return self.column(f"code_{half}").astype(int)

    def calibrated(self, half: str) -> np.ndarray:
        """Per draw: the half's residual search was valid (an undecided calibration vote is a metastable decision at a
        trial code within a few uV of zero, counted as not outp as the SAR logic would; it does not void a draw)."""
        return self.column(f"okres_{half}") > 0.5

    def sigma_residual(self, half: str) -> float:
        return _valid_sigma(self.residuals(half), self.calibrated(half))

    def sigma_diff_lsb(self, lsb: float) -> float:
        """The row cmp.offset_sigma_diff: sigma(res_n - res_p) over the draws, each half calibrated, in LSB; inf when
        any draw's residual search was not valid (a residual beyond the search's span: a failed calibration)."""
        both = self.calibrated("n") & self.calibrated("p")
        return _valid_sigma(self.residuals("n") - self.residuals("p"), both) / lsb

    def figures(self, lsb: float) -> dict:
        """The recorded figures: each half's sigma is the worse (larger) of its two common modes (untrimmed); the
        difference is that of the calibrated residuals."""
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
        """The recorded figures, as the bench's summary gives them (cmp.energy_per_decision_p: the worst cycle over the
        points pfet_half_points() picks)."""
        return {"cmp.decision_errors": self.summary["errors"], "cmp.decision_time": self.summary["t_worst"],
                "cmp.energy_per_decision": self.summary["energy"],
                "cmp.energy_per_decision_p": self.summary["energy_p"],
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
               spec: Spec, settings: dict = None, codes: tuple = None, calibrate: bool = True) -> OffsetJob:
    """One ngspice run of the offset bench: `samples` draws at `corner` (mismatch on), seeded `seed`; `settings`
    replaces OFFSET (a wider search for a pair of larger mismatch); codes = (codes_n, codes_p): the drift job;
    calibrate=False: the untrimmed measurements only (offset_values)."""
    if samples < 2:
        raise SlopePairError(f"an offset job needs at least 2 draws for a sigma, got {samples}")
    values = offset_values(corner, spec, samples, seed, samples if ramp_samples is None else ramp_samples,
                           mismatch_probes(dut, strict=False), settings, codes, calibrate)
    run = run_bench(OFFSET_TB, run_dir(folder), values, dut, _symbol())
    rows, summary = read_offset(run, samples)
    ramped = samples if ramp_samples is None else min(ramp_samples, samples)
    return OffsetJob(corner.name, 0, seed, rows, summary, run.run_dir, ramped)


def read_offset(run, samples: int) -> tuple:
    """(draw lines, summary) of an offset job (run: bench.BenchRun): every draw once in order, one summary line that
    counts them. A line missing, duplicated or garbled is a one-line error."""
    rows = ngspice.read_table(run.result_file("_samples"), OFFSET_COLUMNS)
    summary = one_summary(ngspice.read_table(run.result_file(), OFFSET_SUMMARY), run.result_file())
    where = run.result_file("_samples")
    if len(rows) != samples or integer_column(rows, "k", where) != list(range(samples)) or \
            integer_column([summary], "n_samples", run.result_file()) != [samples]:
        raise SlopePairError(f"offset bench wrote draws {integer_column(rows, 'k', where)} (summary: "
                             f"{summary['n_samples']:g}), expected 0 .. {samples - 1} once each ({where})")
    return rows, summary


def offset_bench(view: str, dut: Path, corner: Corner, samples: int, spec: Spec, ramp_samples=SHORT_RAMP_SAMPLES,
                 condition: str = "", seed: int = None, settings: dict = None, calibrate: bool = True,
                 seeds: list = None) -> OffsetResult:
    """The offset Monte Carlo at one corner, its jobs in parallel (corners.run_all). `seed` fixes a single job's seed
    (a planted-fault run that must draw what the first job of the real run drew); `seeds` instead runs one job of
    `samples` draws a seed (the first draws of each of the real run's jobs); calibrate=False: no calibration."""
    if seeds is not None:
        suffix = f"_{condition}" if condition else ""
        plans = [(corner, samples, s, ramp_samples, f"{view}/offset/{corner.name}{suffix}_job{i}")
                 for i, s in enumerate(seeds)]
    else:
        plans = offset_plans(view, corner, samples, spec, ramp_samples, condition, single=seed is not None)
    if seed is not None:
        plans = [(c, n, seed, r, f) for c, n, _, r, f in plans]
    return collect_offset(corner, run_all(plans, lambda plan: offset_job(view, dut, *plan, spec=spec,
                                                                         settings=settings, calibrate=calibrate)))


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
    return StaticResult(corner, read_static(run), run.run_dir)


def read_static(run) -> list:
    """The static bench's lines (run: bench.BenchRun): one for each sel, 0 and 1."""
    rows = ngspice.read_table(run.result_file(), STATIC_COLUMNS)
    if sorted(r["sel"] for r in rows) != [0.0, 1.0]:
        raise SlopePairError(f"static bench wrote sel {[r['sel'] for r in rows]}, expected 0 and 1 "
                             f"({run.result_file()})")
    return rows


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
    summary, cycles, points, waves = read_decision(run, conditions["vcm_points"])
    return DecisionResult(corner, summary, cycles, points, waves, run.run_dir, spec.lsb_bits, dict(clock))


def read_decision(run, n_points: int) -> tuple:
    """(summary, cycles, points, waveforms) of a decision run (run: bench.BenchRun): one summary line counting the
    decisions, each grid point once in order, its DECISION_CYCLES cycles once in order, one waveform a point. A line
    missing, duplicated or garbled is a one-line error."""
    summary = one_summary(ngspice.read_table(run.result_file(), DECISION_SUMMARY), run.result_file())
    cycles = ngspice.read_table(run.result_file("_cycles"), CYCLE_COLUMNS)
    points = ngspice.read_table(run.result_file("_points"), POINT_COLUMNS)
    waves = read_waves(run.result_file("_wave"))
    where = run.run_dir
    order = list(zip(integer_column(cycles, "j", where), integer_column(cycles, "c", where)))
    want = [(j, c) for j in range(n_points) for c in range(1, DECISION_CYCLES + 1)]
    if len(points) != n_points or integer_column(points, "j", where) != list(range(n_points)) or \
            len(waves) != len(points) or sorted(order) != want or len(set(order)) != len(order) or \
            integer_column([summary], "decisions", where) != [len(cycles)]:
        raise SlopePairError(f"decision bench wrote {len(points)} points, {len(cycles)} cycles (summary: "
                             f"{summary['decisions']:g} decisions), {len(waves)} waveforms; expected {n_points}, each "
                             f"point once with cycles 1 .. {DECISION_CYCLES} ({where})")
    return summary, cycles, points, waves


def read_waves(path: Path) -> list:
    """The blocks `wrdata` appended (a header line of vector names, then numbers), one a transient. A line that is not
    one finite number a vector, numbers before a header, a time that runs backwards or a transient of fewer than two
    points is a one-line error (a cut or garbled file never reads as a shorter waveform)."""
    path = Path(path)
    if not path.is_file():
        raise SlopePairError(f"bench wrote no waveform file {path}")
    blocks, names, rows = [], None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "time":
            if names:
                blocks.append(dict(zip(names, np.array(rows, dtype=float).T)))
            names, rows = fields, []
            continue
        if names is None:
            raise SlopePairError(f"{path}:{number}: numbers before the vector names")
        values = ngspice.number_row(path, number, line, names)
        if rows and values[0] < rows[-1][0]:
            raise SlopePairError(f"{path}:{number}: time {values[0]!r} before the line above's {rows[-1][0]!r}")
        rows.append(values)
    if names:
        blocks.append(dict(zip(names, np.array(rows, dtype=float).T)))
    if not blocks or any(len(b.get("time", ())) < 2 for b in blocks):
        raise SlopePairError(f"waveform file {path} holds no transient, or one of fewer than two points")
    return blocks


def integer_column(rows: list, column: str, where) -> list:
    """A column of bench lines (ngspice.read_table's rows) as whole numbers: an index, a count or a code that is not
    a whole number is a garbled line, a one-line error naming `where`."""
    out = []
    for row in rows:
        value = row[column]
        if value != int(value):
            raise SlopePairError(f"{where}: {column} = {value!r} is not a whole number")
        out.append(int(value))
    return out


def one_summary(rows: list, where) -> dict:
    """The single line of a bench's summary (the row CACE reads): none or two is a one-line error."""
    if len(rows) != 1:
        raise SlopePairError(f"{where}: {len(rows)} summary lines, expected 1")
    return rows[0]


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
    drift: dict = field(default_factory=dict)  # run corner name -> DriftResult (measure_comparator(drift=True))
    trim: dict = field(default_factory=dict)  # corner name -> comparator_trim.TrimResult (the trim's weights, range)
    cin: dict = field(default_factory=dict)  # corner name -> comparator_trim.CinResult (input capacitance)


def measure_comparator(view: str, dut_netlist: Path, corner_set: str = "ci", samples: int = None,
                       record: bool = True, spec: Spec = None, ramp_samples=SHORT_RAMP_SAMPLES,
                       drift: bool = False) -> ComparatorResults:
    """Run every comparator bench at every corner of `corner_set` on the DUT netlist (the view's), check each
    measured row with Spec.check and (record=True) store it with spec.record. All jobs (offset jobs, decisions, the
    second energy run, static current; one ngspice run each) share one corners.run_all pool. samples: draws a corner
    (default the spec's samples.ci); ramp_samples: draws of each offset job that also get the ramp (None = all).
    drift=True: also the drift figure (drift(); a reported figure, no spec row), after the pool, from the codes
    calibrated at CALIBRATION_CORNER. The extracted view's cmp.extraction_ratio takes the schematic figures recorded
    in build/results (the schematic view runs first in a session: sign-off and the tests)."""
    spec = spec or Spec()
    dut = check_dut(view, dut_netlist, spec, corner_set)
    samples = samples or spec.samples["ci"]
    corners = spec.corner_set(corner_set)

    jobs = []
    for corner in corners:  # longest first, so the pool ends together
        jobs += [("offset", plan) for plan in offset_plans(view, corner, samples, spec, ramp_samples)]
    jobs += [(kind, corner) for kind in ("decision", "trim", "cin", "energy", "static") for corner in corners]
    # the trim and input-capacitance benches live in comparator_trim, which builds on this module's settings
    from .comparator_trim import measure_cin, measure_trim, trim_detail, trim_range_figure

    def run_job(job):
        kind, arg = job
        if kind == "offset":
            return offset_job(view, dut, *arg, spec=spec)
        if kind in ("decision", "energy"):
            return decision_bench(view, dut, arg, spec, energy_run=kind == "energy")
        if kind == "trim":
            return measure_trim(view, dut, arg, spec)
        if kind == "cin":
            return measure_cin(view, dut, arg, spec)
        return static_bench(view, dut, arg, spec)

    done = run_all(jobs, run_job)
    offset, static, decision, energy, trim, cin = {}, {}, {}, {}, {}, {}
    for (kind, arg), result in zip(jobs, done):
        if kind == "offset":
            offset.setdefault(arg[0].name, []).append(result)
        else:
            {"decision": decision, "energy": energy, "static": static, "trim": trim, "cin": cin}[kind][arg.name] = result
    offset = {name: collect_offset(spec.corners[name], js) for name, js in offset.items()}
    drifted = {}
    if drift and CALIBRATION_CORNER in offset:
        drifted = drift_runs(view, dut, offset[CALIBRATION_CORNER],
                             [c for c in corners if c.name != CALIBRATION_CORNER], spec)

    verdicts = []
    for corner in corners:
        figures = dict(offset[corner.name].figures(spec.lsb(corner.vdd)))
        figures["cmp.static_current"] = static[corner.name].figure()
        figures.update(decision[corner.name].figures())
        figures.update(trim[corner.name].figures())
        # the trim's range over the untrimmed spread at mid-rail (m = 0: nFET half, 1: pFET half) of the same view
        figures["cmp.trim_range"] = trim_range_figure(trim[corner.name], offset[corner.name].sigma(0),
                                                      offset[corner.name].sigma(1))
        figures.update(cin[corner.name].figures())
        schematic = {}
        if view == "extracted":
            schematic = recorded_figures("schematic", corner.name, EXTRACTION_RATIO_ROWS)
            ratio = extraction_ratio({r: figures[r] for r in EXTRACTION_RATIO_ROWS}, schematic)
            if ratio is not None:  # no schematic figure recorded: the row is not measured
                figures["cmp.extraction_ratio"] = ratio
        for row_id, value in figures.items():
            row = spec.rows[row_id]
            # A row's `corners` are those CI must measure; a longer form checks every corner it runs.
            if view not in row.views:
                continue
            verdict = spec.check(row_id, value)
            verdicts.append((corner.name, verdict, row.binding))
            if record:
                if row_id in ("cmp.trim_step", "cmp.trim_range"):
                    detail = trim_detail(trim[corner.name])
                elif row_id == "cmp.input_capacitance":
                    detail = {"worst_state": [str(w) for w in cin[corner.name].worst()],
                              "run": str(cin[corner.name].run_dir)}
                else:
                    detail = _detail(row_id, corner, offset, static, decision, samples, spec, schematic, figures)
                record_result(BLOCK, view, corner.name, row_id, value, detail)
    return ComparatorResults(view, corner_set, samples, offset, static, decision, energy, verdicts, drifted, trim, cin)


# ---------------------------------------------------------------- extraction ratio
EXTRACTION_RATIO_ROWS = ("cmp.decision_time", "cmp.energy_per_decision", "cmp.energy_per_decision_p")


def extraction_ratio(extracted: dict, schematic: dict):
    """cmp.extraction_ratio: the largest extracted / schematic ratio over EXTRACTION_RATIO_ROWS at one corner; None
    (not measured) when a schematic figure is missing. A figure that is not a positive finite number gives inf (it
    can never pass), as does a ratio taken against one."""
    if any(row not in schematic or schematic[row] is None for row in EXTRACTION_RATIO_ROWS):
        return None
    worst = -math.inf
    for row in EXTRACTION_RATIO_ROWS:
        ext, sch = extracted.get(row), schematic[row]
        try:
            ext, sch = float(ext), float(sch)
        except (TypeError, ValueError):
            return math.inf
        if not (math.isfinite(ext) and math.isfinite(sch)) or ext <= 0 or sch <= 0:
            return math.inf
        worst = max(worst, ext / sch)
    return worst


def recorded_figures(view: str, corner: str, rows) -> dict:
    """{row: value} of the figures recorded (build/results) for the comparator's `view` at `corner`."""
    wanted = set(rows)
    return {r["row"]: r["value"] for r in load_results(BLOCK)
            if r["view"] == view and r["corner"] == corner and r["row"] in wanted}


# ---------------------------------------------------------------- drift: calibrated at one corner, run at another
@dataclass
class DriftResult(OffsetResult):
    """A chip calibrated at `calibrated_at` (its codes, its draws: the same job seeds, so the same mismatch) running
    at `corner`: per draw the residual offset of each half at vcm_mid with those codes held (mode 1 of the offset
    bench). `reference` is the calibration corner's OffsetResult."""
    calibrated_at: str = CALIBRATION_CORNER
    reference: OffsetResult = field(default=None, repr=False)

    def figures_drift(self, lsb: float) -> dict:
        """sigma(res_n - res_p) in LSB and in V, and each half's residual sigma (V), at the run corner."""
        diff = self.sigma_diff_lsb(lsb)
        return {"sigma_diff_lsb": diff, "sigma_diff": diff * lsb, "sigma_res_n": self.sigma_residual("n"),
                "sigma_res_p": self.sigma_residual("p")}


def drift_plans(view: str, reference: OffsetResult, corners: list) -> list:
    """(corner, draws, seed, codes, folder) of each drift job: one a reference job and run corner, with that job's
    seed (the same draws; mismatch draws do not depend on the corner, the fingerprint check shows it) and codes."""
    plans = []
    for corner in corners:
        for job in reference.jobs:
            codes = tuple([int(r[f"code_{h}"]) for r in job.samples] for h in ("n", "p"))
            plans.append((corner, len(job.samples), job.seed, codes,
                          f"{view}/drift/{corner.name}_from_{reference.corner.name}_job{job.job}"))
    return plans


def drift_runs(view: str, dut: Path, reference: OffsetResult, corners: list, spec: Spec) -> dict:
    """drift(): {run corner name: DriftResult} for every corner in `corners`, its jobs in one corners.run_all pool."""
    plans = drift_plans(view, reference, corners)

    def run(plan):
        corner, n, seed, codes, folder = plan
        return offset_job(view, dut, corner, n, seed, 0, folder, spec, codes=codes)

    done = run_all(plans, run)
    out = {}
    for (corner, *_), job in zip(plans, done):
        out.setdefault(corner.name, []).append(job)
    results = {}
    for name, jobs in out.items():
        for i, job in enumerate(jobs):
            job.job = i
        rows = [[r[c] for c in OFFSET_COLUMNS] for job in jobs for r in job.samples]
        results[name] = DriftResult(spec.corners[name], jobs, np.array(rows, dtype=float),
                                    reference.corner.name, reference)
    return results


def drift(view: str, dut_netlist: Path, reference: OffsetResult, corners=None, spec: Spec = None) -> dict:
    """The drift figure: the chips of `reference` (an OffsetResult at the calibration corner, e.g.
    measure_comparator(...).offset["tt"]), their calibrated codes held, run at each of `corners` (names or Corners;
    default every CI corner but the reference's). Returns {corner name: DriftResult}; format_drift() gives the
    datasheet's lines, DriftResult.figures_drift(lsb) the numbers."""
    require_kit()
    spec = spec or Spec()
    dut = Path(dut_netlist).resolve()
    if not dut.is_file():
        raise SlopePairError(f"no DUT netlist {dut}")
    names = corners or [c.name for c in spec.corner_set("ci") if c.name != reference.corner.name]
    run_corners = []
    for c in names:
        name = c if isinstance(c, str) else c.name
        if name not in spec.corners:
            raise SlopePairError(f"unknown corner `{name}`")
        run_corners.append(spec.corners[name])
    return drift_runs(view, dut, reference, run_corners, spec)


def format_drift(drifted: dict, spec: Spec) -> str:
    """One line a run corner: sigma(res_n - res_p) of chips calibrated elsewhere, in LSB and mV (not a spec row)."""
    lines = []
    for name, res in drifted.items():
        fig = res.figures_drift(spec.lsb(res.corner.vdd))
        lines.append(f"drift: calibrated at {res.calibrated_at}, run at {name}: sigma(Vos,n - Vos,p) = "
                     f"{fig['sigma_diff_lsb']:.4f} LSB ({fig['sigma_diff'] * 1e3:.3f} mV; residual sigma n "
                     f"{fig['sigma_res_n'] * 1e3:.3f} mV, p {fig['sigma_res_p'] * 1e3:.3f} mV), {len(res.samples)} "
                     f"draws (reported, not a spec row; cmp.offset_sigma_diff's limit is "
                     f"{spec.rows['cmp.offset_sigma_diff'].limit_text()})")
    return "\n".join(lines)


def calibration_summary(res: OffsetResult, lsb: float) -> dict:
    """The calibration's details at a corner: untrimmed difference, residual sigmas, codes and decisions a half."""
    out = {"sigma_diff_untrimmed_lsb": res.sigma_diff_untrimmed_lsb(lsb)}
    for h in ("n", "p"):
        ndec = res.column(f"ndec_{h}")
        out[f"sigma_res_{h}"] = res.sigma_residual(h)
        out[f"decisions_{h}"] = {"mean": float(np.mean(ndec)), "min": int(ndec.min()), "max": int(ndec.max())}
        out[f"codes_{h}"] = [int(c) for c in res.codes(h)]
        out[f"invalid_{h}"] = int((~res.calibrated(h)).sum())
        out[f"undecided_votes_{h}"] = int(res.column(f"nuc_{h}").sum())
    return out


def _detail(row_id, corner, offset, static, decision, samples, spec=None, schematic=None, figures=None) -> dict:
    if row_id == "cmp.extraction_ratio":
        return {"extracted": {r: figures[r] for r in EXTRACTION_RATIO_ROWS}, "schematic": schematic}
    if row_id.startswith("cmp.offset_sigma"):
        res = offset[corner.name]
        detail = {"samples": samples, "seeds": [j.seed for j in res.jobs],
                  "sigma": {name: res.sigma(m) for m, name in enumerate(MEASUREMENTS)},
                  "invalid_draws": {name: int((~res.valid(m)).sum()) for m, name in enumerate(MEASUREMENTS)},
                  "runs": [str(j.run_dir) for j in res.jobs]}
        if row_id == "cmp.offset_sigma_diff":
            detail["calibration"] = calibration_summary(res, spec.lsb(corner.vdd))
        return detail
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
    for name, off in res.offset.items():
        lsb = spec.lsb(off.corner.vdd)
        cal = calibration_summary(off, lsb)
        lines.append(f"  detail {name}: untrimmed sigma(Vos,n - Vos,p) {cal['sigma_diff_untrimmed_lsb']:.4f} LSB; "
                     f"calibrated residual sigma n {cal['sigma_res_n'] * 1e3:.3f} mV, p {cal['sigma_res_p'] * 1e3:.3f} "
                     f"mV; decisions a calibration n {cal['decisions_n']['mean']:.2f} "
                     f"({cal['decisions_n']['min']}..{cal['decisions_n']['max']}), p {cal['decisions_p']['mean']:.2f} "
                     f"({cal['decisions_p']['min']}..{cal['decisions_p']['max']}); undecided votes n "
                     f"{cal['undecided_votes_n']}, p {cal['undecided_votes_p']}")
    if res.drift:
        lines += ["  " + line for line in format_drift(res.drift, spec).splitlines()]
    return "\n".join(lines)


def datasheet_notes(results: dict, spec: Spec) -> str:
    """Markdown for the datasheet beyond the rows, from {view: ComparatorResults}: the calibration (untrimmed and
    residual spreads, decisions a calibration), the drift, the trim's weights, steps and ranges, the input capacitance
    by state, and the extracted/schematic ratios of decision time and energy."""
    from .comparator_trim import half_summary

    views = [v for v in VIEWS if v in results]
    corners = [c for c in spec.corner_set(results[views[0]].corner_set)] if views else []
    out = ["## Calibration, trim and input capacitance", "",
           "Calibration: each half at vcm = VDD/2 with the inputs tied, the procedure of the block README (6-bit "
           "search, majority of 3 with early exit), on every Monte Carlo draw; residual = the offset at the calibrated "
           "code. Untrimmed = code 32.", "",
           "| corner | view | untrimmed σ(n − p) | residual σ n / p | residual σ(n − p) | decisions a calibration n / p |",
           "|---|---|---|---|---|---|"]
    for corner in corners:
        for view in views:
            off = results[view].offset.get(corner.name)
            if off is None:
                continue
            lsb = spec.lsb(corner.vdd)
            cal = calibration_summary(off, lsb)
            diff = off.sigma_diff_lsb(lsb)
            out.append(f"| {corner.name} | {view} | {cal['sigma_diff_untrimmed_lsb']:.3f} LSB | "
                       f"{cal['sigma_res_n'] * 1e3:.3f} / {cal['sigma_res_p'] * 1e3:.3f} mV | {diff:.4f} LSB "
                       f"({diff * lsb * 1e3:.3f} mV) | {cal['decisions_n']['mean']:.1f} / "
                       f"{cal['decisions_p']['mean']:.1f} |")
    drift_lines = [f"- {view}: " + line for view in views
                   for line in format_drift(results[view].drift, spec).splitlines()]
    if drift_lines:
        out += ["", "Drift (a chip calibrated at tt running at another corner; reported, not a row):", ""] + drift_lines
    out += ["", "Trim (nominal devices, vcm = VDD/2): the bit weights d_0..d_5 (half the offset moved by flipping each "
            "bit of code 32), the largest step between adjacent codes and the range from code 32 to codes 0 / 63.", "",
            "| corner | view | half | d_0 .. d_5 (µV) | largest step | range to 0 / to 63 |", "|---|---|---|---|---|---|"]
    for corner in corners:
        for view in views:
            tr = results[view].trim.get(corner.name)
            if tr is None:
                continue
            for name, half in tr.halves.items():
                d, step, r = half_summary(half)
                out.append(f"| {corner.name} | {view} | {name} | {' '.join(f'{w * 1e6:.0f}' for w in d)} | "
                           f"{step * 1e3:.3f} mV = {step / tr.lsb:.4f} LSB | {r[0] * 1e3:.2f} / {r[63] * 1e3:.2f} mV |")
    out += ["", "Input capacitance (AC at the operating point; the larger of inp and inn), worst over common modes and "
            "sel for each state: reset (clk low), balanced (clk high, inputs equal: the evaluating pair), decided.", "",
            "| corner | view | reset | balanced | decided | worst state |", "|---|---|---|---|---|---|"]
    for corner in corners:
        for view in views:
            ci = results[view].cin.get(corner.name)
            if ci is None or not ci.states():
                continue
            by_state = ci.by_state()
            f, sel, state, cp, cn = ci.worst()
            out.append(f"| {corner.name} | {view} | {by_state.get('reset', math.nan) * 1e15:.1f} fF | "
                       f"{by_state.get('evaluating', math.nan) * 1e15:.1f} fF | {by_state.get('decided', math.nan) * 1e15:.1f}"
                       f" fF | {state}, sel {sel}, vcm {f:.2f} VDD |")
    if "schematic" in results and "extracted" in results:
        out += ["", "Extracted / schematic, per row (cmp.extraction_ratio is the largest):", "",
                "| corner | " + " | ".join(EXTRACTION_RATIO_ROWS) + " |", "|---|" + "---|" * len(EXTRACTION_RATIO_ROWS)]
        for corner in corners:
            cells = []
            for row in EXTRACTION_RATIO_ROWS:
                vals = {}
                for view in ("schematic", "extracted"):
                    vals[view] = next((v.value for c, v, _ in results[view].verdicts if c == corner.name and v.row == row),
                                      None)
                ok = all(isinstance(v, float) and math.isfinite(v) and v > 0 for v in vals.values())
                cells.append(f"{vals['extracted'] / vals['schematic']:.2f}" if ok else "-")
            out.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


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
    parser.add_argument("--drift", action="store_true",
                        help=f"also the drift figure (codes calibrated at {CALIBRATION_CORNER}, run at the other "
                             "corners); the long form always runs it")
    args = parser.parse_args(argv)
    try:
        require_kit()
        spec = Spec()
        if args.dut is None and args.view != "schematic":
            raise SlopePairError("the extracted view needs --dut (the extracted netlist)")
        dut = args.dut or schematic_netlist()
        long = args.form == "long"
        res = measure_comparator(args.view, dut, "ci", spec.samples["full" if long else "ci"], record=not args.no_record,
                                 spec=spec, ramp_samples=None if long else SHORT_RAMP_SAMPLES,
                                 drift=long or args.drift)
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
