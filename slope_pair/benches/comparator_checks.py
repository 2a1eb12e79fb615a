"""The comparator's second methods: each reported figure against the same figure rebuilt from an independent
simulation or method (slope_pair.benches.comparator's module notes list them).

Every check is a pure function of numbers returning slope_pair.agree.Agreement, so tests/test_agreement.py feeds each
one planted numbers just inside and just past its tolerance; `cross_checks()` gathers the numbers from a run. The
rebuilt figures aggregate (sigma, worst over common modes, cycles or points) with their own code, not the code that
made the reported figure, so a min taken for a max, a factor of 2 or a swapped sign shows as a disagreement.
"""
import math

import numpy as np

from ..agree import Agreement, close, every, sample_sigma
from .comparator_trim import cin_checks, trim_checks, trim_flags
from .comparator import (DECISION, DECISION_CYCLES, MARGINAL, MEASUREMENTS, NUMERIC_SLACK, OFFSET, ComparatorResults,
                         HALF_COLUMNS, OffsetResult, calibration_conditions, decision_conditions, pfet_half_points)

# Tolerances, each tight enough to catch a factor of 2, a swapped sign or edge, and min for max.
EXACT = 1e-9  # a figure recomputed here from the same verified numbers: floating-point agreement
BENCH_PRINT = 2e-5  # a figure ngspice printed (six significant digits) against the same figure computed here
STATIC_GMIN_AGREE = 0.01  # op at gmin vs gmin_check: within 1 % of the row's limit
STATIC_AGREE = 0.02  # op vs the clocked-then-idle transient, relative (seen within 0.3 %)
TIME_AGREE = 2e-12  # s, ngspice meas vs waveform crossings
ENERGY_WINDOW_AGREE = 0.005  # ngspice integ vs trapezoid here over the same window, relative
# Worst cycle at the SAR clock vs worst cycle at twice its period, relative. Seen: +0.2 to +0.5 % at tt and ss_cold
# (the floating nFET tail recharges further in the longer reset), +1.2 % (extracted) and +2.6 % (schematic) at ff_hot
# (the latched cell leaks about 12 nA through the longer evaluation). The spread between cycles (1.2-4 %) is below
# this tolerance, so a best cycle taken for the worst is caught by the exact check against the bench's own cycles.
ENERGY_SECOND_AGREE = 0.035
SYSTEMATIC_MC_SIGMAS = 4  # nominal offset vs the Monte Carlo mean: 4 standard errors ...
SYSTEMATIC_MC_FLOOR = 0.3e-3  # ... plus the two searches' resolutions (V)
# The systematic offset's figure (ngspice's, in LSB) against the grid's printed offsets: six digits, and a floor for a
# figure of 0 (LSB).
SYSTEMATIC_PRINT_FLOOR = 1e-6
# The calibration leaves Vos(c) in (0, step]: a residual below -check_delta (the fixed-input checks' margin, beyond the
# threshold's memory of the previous decision) means the search went the wrong way.
RESIDUAL_FLOOR = -OFFSET["check_delta"]
# A draw beyond the trim's reach ends at code 0 with its offset raised by the whole trim (clearing bit 5): about the
# trim bench's range to code 0 at that corner, give or take the draw's own trim capacitor and pair mismatch (a few %).
# A stuck or dead bit 5 raises it by about nothing, a dead lower bit not at all (code 0 clears only bit 5).
RAN_OUT_FRACTION = 0.75
# The fingerprints of two runs that drew the same mismatch agree to ngspice's printed digits (six significant).
FINGERPRINT_AGREE = 2e-5
HALVES = ("n", "p")
# Decisions expected at Vos - d (after a p decision) and Vos + d (after an n decision). The first of the three cycles,
# at Vos + d straight after the operating point, is a warm-up and is not judged: the first decision after a long idle
# differs from a clocked one (at ff_hot by more than 0.1 mV for some nFET-half draws; README).
FIXED_INPUT_PATTERN = (0.0, 1.0)


# ---------------------------------------------------------------- waveform helpers
def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level (linear interpolation between the written points)."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def integrate(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Integral of y over [t0, t1]: the running trapezoid sum, interpolated at the ends. (Interpolating y itself at
    the ends would not do: at the 25 ns steps of a quiet reset phase the trapezoid method makes the supply current
    ring +-3 uA from point to point while the charge, its integral, stays exact.)"""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        return math.nan
    running = np.concatenate(([0.0], np.cumsum((t[1:] - t[:-1]) * (y[1:] + y[:-1]) / 2)))
    return float(np.interp(t1, t, running) - np.interp(t0, t, running))


def cycle_energies(wave: dict, vdd: float, clock: dict, cycles: int = DECISION_CYCLES) -> list:
    """VDD x supply charge of each decision cycle c = 1..cycles, mid-reset to mid-reset, from a written waveform."""
    tper = clock["t_reset"] + clock["t_eval"]
    t, i = wave["time"], -wave["i(vdd)"]  # current drawn from VDD, positive
    out = []
    for c in range(1, cycles + 1):
        t0 = c * tper + clock["t_reset"] / 2
        out.append(vdd * integrate(t, i, t0, t0 + tper))
    return out


def decision_times(wave: dict, vdd: float, clock: dict, cycles: int = DECISION_CYCLES) -> list:
    """Clock rise (50 %) to done rise (50 %) of each cycle c = 1..cycles, found in the written waveform; a cycle
    without a done rise in its high phase counts as the whole high phase (as the bench counts it)."""
    tper = clock["t_reset"] + clock["t_eval"]
    t = wave["time"]
    out = []
    for c in range(1, cycles + 1):
        clk = crossings(t, wave["v(clk)"], vdd / 2, rising=True)
        clk = clk[(clk > c * tper) & (clk < (c + 1) * tper)]
        if not len(clk):
            out.append(math.nan)
            continue
        done = crossings(t, wave["v(done)"], vdd / 2, rising=True)
        done = done[(done > clk[0]) & (done < (c + 1) * tper - 1e-9)]
        out.append(float(done[0] - clk[0]) if len(done) else clock["t_eval"])
    return out


def _worst_cycle(values) -> float:
    """The largest of a list of cycle energies, by a plain loop (not max(), which the figure under test used); nan when
    the list is empty or any value is not finite."""
    best = -math.inf
    for v in values:
        if not math.isfinite(v):
            return math.nan
        best = v if v > best else best
    return best if values else math.nan


# ---------------------------------------------------------------- offset
def fixed_input_check(name: str, cases) -> Agreement:
    """cases: (label, search valid, f0, f1, f2). Each valid search's offset, held fixed +- d with no feedback after a
    warm-up cycle (f0, not judged), must decide n at Vos - d and p at Vos + d; an invalid search fails here too."""
    return every(name, [(label, bool(valid) and (f1, f2) == FIXED_INPUT_PATTERN)
                        for label, valid, f0, f1, f2 in cases], detail=f"at Vos +- {OFFSET['check_delta'] * 1e3:g} mV")


def _paired_diff_sigma(a: list, b: list, ok_a: list, ok_b: list, lsb: float) -> float:
    """sigma(a - b) draw by draw in LSB; inf on an invalid draw, unequal lengths or fewer than two draws."""
    if all(ok_a) and all(ok_b) and len(a) == len(b) == len(ok_a) == len(ok_b):
        return sample_sigma([x - y for x, y in zip(a, b)]) / lsb
    return math.inf


def rebuild_offset_figures(offsets: dict, valid: dict, residuals: dict, calibrated: dict, lsb: float) -> dict:
    """The three offset rows from the draws, with this module's own sigma and aggregation: offsets / valid (m -> list
    of untrimmed offsets / valid flags) give each half the larger sigma of its two common modes; residuals /
    calibrated (half 'n', 'p' -> list of residual offsets after calibration / valid flags) give the difference row,
    taken draw by draw. An invalid draw or fewer than two draws gives inf."""

    def sigma(m):
        return sample_sigma(offsets[m]) if offsets[m] and all(valid[m]) else math.inf

    def worse(a, b):
        return a if a >= b else b

    return {"cmp.offset_sigma_n": worse(sigma(0), sigma(2)), "cmp.offset_sigma_p": worse(sigma(1), sigma(3)),
            "cmp.offset_sigma_diff": _paired_diff_sigma(residuals["n"], residuals["p"], calibrated["n"],
                                                        calibrated["p"], lsb)}


def offset_figure_checks(prefix: str, reported: dict, offsets: dict, valid: dict, residuals: dict, calibrated: dict,
                         lsb: float, rel: float = EXACT) -> list:
    """Each reported offset row against the same row rebuilt from the draws (every untrimmed offset and residual
    verified by its fixed-input check, every residual by its sign and the code decisions), within `rel`."""
    rebuilt = rebuild_offset_figures(offsets, valid, residuals, calibrated, lsb)
    if set(reported) != set(rebuilt):
        return [Agreement(f"{prefix}", False, f"reported rows {sorted(reported)}, rebuilt {sorted(rebuilt)}")]
    return [close(f"{prefix} [{row}]", reported[row], rebuilt[row], rel=rel) for row in sorted(rebuilt)]


def bench_summary_checks(prefix: str, summary: dict, offsets: dict, valid: dict, residuals: dict, calibrated: dict,
                         lsb: float) -> list:
    """The sigmas ngspice wrote in a job's summary (the row CACE reads) against the same job's draws rebuilt here."""
    rebuilt = rebuild_offset_figures(offsets, valid, residuals, calibrated, lsb)
    pairs = [("sigma_n", rebuilt["cmp.offset_sigma_n"]), ("sigma_p", rebuilt["cmp.offset_sigma_p"]),
             ("sigma_diff", rebuilt["cmp.offset_sigma_diff"]),
             ("sigma_diff_untrimmed", _paired_diff_sigma(offsets[0], offsets[1], valid[0], valid[1], lsb))]
    pairs += [(f"sigma_{name}", sample_sigma(offsets[m]) if all(valid[m]) else math.inf)
              for m, name in enumerate(MEASUREMENTS)]
    pairs += [(f"sigma_res_{h}", sample_sigma(residuals[h]) if all(calibrated[h]) else math.inf) for h in HALVES]
    return [close(f"{prefix} [{key}]", summary[key], value, rel=BENCH_PRINT) for key, value in pairs]


def code_decision_check(name: str, cases, max_code: int) -> Agreement:
    """cases: (label, code c, decision at c with the inputs at -d, decision at c + 1 with +d), decisions 1 = p, 0 = n,
    0.5 = neither or both, -1 = not run. The calibration claims Vos(c) > 0 > Vos(c + 1): c must decide n and c + 1 p,
    after a warm-up at c. At c = 0 (a code the search never tried) the first is not run, at the last code the second;
    a decision run where it should not be, or missing where it should, fails."""
    items = []
    for label, code, at_c, at_next in cases:
        code = int(code)
        want_c = -1.0 if code == 0 else 0.0
        want_next = -1.0 if code == max_code else 1.0
        ok = 0 <= code <= max_code and at_c == want_c and at_next == want_next
        items.append((f"{label}: code {code}, decisions {at_c:g} / {at_next:g}", ok))
    return every(name, items, detail=f"n at c, p at c + 1, inputs -+ {OFFSET['check_delta'] * 1e3:g} mV")


def residual_sign_check(name: str, cases, ranges: dict = None) -> Agreement:
    """cases: (label, calibration and search valid, residual, code, untrimmed offset of that half at the same common
    mode, half). The search leaves Vos(c) in (0, step] wherever the trim reaches zero: every residual must be valid
    and at least RESIDUAL_FLOOR. The one exception is code 0, the code the search never tried: a draw whose offset lies
    below the trim's reach ends there with Vos(0) < 0, and that is right only when the trim really ran out, i.e. code
    0 raised the offset by at least RAN_OUT_FRACTION of the trim's range to code 0 at that corner (ranges: half ->
    |Vos(0) - Vos(32)| of the trim bench). A stuck or dead bit 5 moves it by about nothing and fails; without
    ranges every negative residual fails."""
    items = []
    for label, ok, vres, code, untrimmed, half in cases:
        text = f"{label}: {vres * 1e3:.3f} mV"
        good = bool(ok) and vres >= RESIDUAL_FLOOR
        if bool(ok) and not good and int(code) == 0 and ranges and half in ranges:
            shift, reach = vres - untrimmed, RAN_OUT_FRACTION * ranges[half]
            text += f" at code 0, raised by {shift * 1e3:.3f} mV (trim ran out if >= {reach * 1e3:.3f} mV)"
            good = math.isfinite(shift) and shift >= reach > 0
        items.append((text, good))
    return every(name, items, detail=f"residual >= {RESIDUAL_FLOOR * 1e3:g} mV")


def fingerprint_check(name: str, cases) -> Agreement:
    """cases: (label, fingerprint of one run, fingerprint of the other, for the same draw): two runs drew the same
    mismatch when every fingerprint (a Vth shift difference, V) agrees to FINGERPRINT_AGREE; a zero fingerprint (no
    mismatch drawn) fails."""
    return every(name, [(f"{label}: {a * 1e3:.5f} / {b * 1e3:.5f} mV",
                         a != 0 and abs(a - b) <= FINGERPRINT_AGREE * abs(a)) for label, a, b in cases])


def ramp_check(name: str, cases, step: float, interval: float) -> Agreement:
    """cases: (label, bisection offset, valid, ramp offset, ramp valid). Every ramped draw whose bisection offset lies
    inside the ramp's span must have flipped once, at the bisection offset within half a ramp step, half the bisection
    interval and the numerical slack."""
    limit = step / 2 + interval / 2 + NUMERIC_SLACK
    items = []
    for label, vb, ok_b, vr, ok_r in cases:
        if not ok_b:
            items.append((f"{label}: bisection not valid", False))
        elif abs(vb) >= OFFSET["ramp_span"] - step:
            continue  # outside what the ramp can see
        else:
            items.append((f"{label}: bisection {vb * 1e3:.3f} mV, ramp {vr * 1e3:.3f} mV",
                          bool(ok_r) and abs(vb - vr) <= limit))
    return every(name, items, detail=f"within {limit * 1e3:.3f} mV")


def _draw_columns(rows: list) -> tuple:
    """(offsets, valid, residuals, calibrated): the untrimmed offsets and flags by measurement m, the residuals and
    flags by half, from the rows as the bench wrote them (not through OffsetResult, whose accessors make the reported
    figure). A half counts when its residual search was valid."""
    return ({m: [float(r[f"vb{m}"]) for r in rows] for m in range(4)},
            {m: [r[f"okb{m}"] > 0.5 for r in rows] for m in range(4)},
            {h: [float(r[f"vres_{h}"]) for r in rows] for h in HALVES},
            {h: [r[f"okres_{h}"] > 0.5 for r in rows] for h in HALVES})


def calibration_checks(corner: str, res: OffsetResult, max_code: int, trim_ranges: dict = None) -> list:
    """The calibration's second methods over every draw and half: the residual held fixed -+ check_delta decides n, p
    (as the untrimmed offsets), the decisions at c and c + 1, and the residual's sign (trim_ranges: half -> the trim
    bench's range to code 0 at this corner, for draws beyond the trim's reach)."""
    untrimmed = {h: f"vb{MEASUREMENTS.index(f'{h}_mid')}" for h in HALVES}  # where each half calibrates
    cases = [(f"{h} job {job.job} draw {int(r['k'])}", h, r[untrimmed[h]], {q: r[f"{q}_{h}"] for q in HALF_COLUMNS})
             for job in res.jobs for r in job.samples for h in HALVES]
    return [
        fixed_input_check(f"{corner}: calibration residual fixed inputs",
                          [(label, q["okres"] > 0.5, q["rf0"], q["rf1"], q["rf2"]) for label, _, _, q in cases]),
        code_decision_check(f"{corner}: calibration code decisions",
                            [(label, q["code"], q["dc"], q["dc1"]) for label, _, _, q in cases], max_code),
        residual_sign_check(f"{corner}: calibration residual sign",
                            [(label, q["okres"] > 0.5, q["vres"], q["code"], vb, h) for label, h, vb, q in cases],
                            trim_ranges),
    ]


def offset_checks(corner: str, res: OffsetResult, lsb: float, max_code: int = 63, trim_ranges: dict = None) -> list:
    """The fixed-input check of every draw, the calibration's checks, the reported rows against the rows rebuilt from
    the bench's own lines, the bench's summary of each job against that job's lines, and the ramped draws."""
    rows = [r for job in res.jobs for r in job.samples]
    fixed = [(f"{meas} job {job.job} draw {int(r['k'])}", r[f"okb{m}"] > 0.5, r[f"f0{m}"], r[f"f1{m}"], r[f"f2{m}"])
             for job in res.jobs for r in job.samples for m, meas in enumerate(MEASUREMENTS)]
    out = [fixed_input_check(f"{corner}: offset fixed inputs", fixed)]
    out += calibration_checks(corner, res, max_code, trim_ranges)
    out += offset_figure_checks(f"{corner}: offset figure vs verified draws", res.figures(lsb), *_draw_columns(rows),
                                lsb)
    for job in res.jobs:
        out += bench_summary_checks(f"{corner}: offset bench summary vs draws [job {job.job}]", job.summary,
                                    *_draw_columns(job.samples), lsb)
    ramped = [(f"{meas} job {job.job} draw {int(r['k'])}", r[f"vb{m}"], r[f"okb{m}"] > 0.5, r[f"vr{m}"],
               r[f"okr{m}"] > 0.5)
              for job in res.jobs for r in job.samples[:job.ramp_samples] for m, meas in enumerate(MEASUREMENTS)]
    step = 2 * OFFSET["ramp_span"] / OFFSET["ramp_cycles"]
    interval = 2 * OFFSET["bisect_span"] / 2 ** OFFSET["bisect_steps"]
    out.append(ramp_check(f"{corner}: offset ramp", ramped, step, interval))
    return out


# ---------------------------------------------------------------- static current
def static_checks(corner: str, rows: list, reported: float, limit: float) -> list:
    """rows: dicts sel, i_op, i_op_check, i_tran. Each current drawn from VDD must be positive; the operating point must
    not move with gmin; the clocked-then-idle transient must agree with the operating point; and the reported figure
    (the worse sel) must equal the worse sel rebuilt from the transient's own numbers."""
    out = [every(f"{corner}: static current drawn from VDD is positive",
                 [(f"sel {int(r['sel'])} {key} {r[key]:.3e} A", r[key] > 0) for r in rows for key in ("i_op", "i_tran")])]
    out.append(every(f"{corner}: static op vs gmin check",
                     [(f"sel {int(r['sel'])}: {r['i_op']:.3e} / {r['i_op_check']:.3e} A",
                       abs(r["i_op_check"] - r["i_op"]) <= STATIC_GMIN_AGREE * limit) for r in rows]))
    out += [close(f"{corner}: static op vs clocked transient [sel {int(r['sel'])}]", r["i_op"], r["i_tran"],
                  rel=STATIC_AGREE, unit=" A") for r in rows]
    rebuilt = -math.inf
    for r in rows:  # the worse of the two sel states, by the transient
        rebuilt = r["i_tran"] if r["i_tran"] > rebuilt else rebuilt
    if not rows:
        rebuilt = math.nan
    out.append(close(f"{corner}: static figure vs worst transient", reported, rebuilt, rel=STATIC_AGREE, unit=" A"))
    return out


# ---------------------------------------------------------------- decision time, energy, errors, systematic offset
def decision_time_checks(corner: str, reported_worst: float, meas: list, found: list) -> list:
    """meas / found: the bench's and the waveform's decision time of every cycle. Each cycle must agree, and the
    reported worst must be the worst found in the waveforms."""
    out = [every(f"{corner}: decision time meas vs waveform",
                 [(f"cycle {i}: {a * 1e9:.3f} / {b * 1e9:.3f} ns", abs(a - b) <= TIME_AGREE)
                  for i, (a, b) in enumerate(zip(meas, found))] if len(meas) == len(found) else [])]
    worst = max(found) if found and all(math.isfinite(v) for v in found) else math.nan
    out.append(close(f"{corner}: decision time worst vs waveform worst", reported_worst, worst, abs_=TIME_AGREE,
                     unit=" s"))
    return out


def energy_checks(corner: str, reported: float, bench_cycles: list, wave_cycles: list, second_cycles: list) -> list:
    """reported: the figure (worst cycle at the energy point); bench_cycles: the bench's four cycle energies there;
    wave_cycles: the same four integrated here from the same waveform; second_cycles: the four cycles of the second
    run at twice the clock period, integrated here from its waveform. Each window must agree; the reported figure must
    be the worst of the bench's cycles and the worst of the second run's."""
    out = [every(f"{corner}: energy integral vs trapezoid",
                 [(f"cycle {c + 1}: {a:.4g} / {b:.4g} J", abs(a - b) <= ENERGY_WINDOW_AGREE * abs(a))
                  for c, (a, b) in enumerate(zip(bench_cycles, wave_cycles))]
                 if len(bench_cycles) == len(wave_cycles) else [])]

    out.append(close(f"{corner}: energy figure vs worst bench cycle", reported, _worst_cycle(bench_cycles),
                     rel=BENCH_PRINT, unit=" J"))
    out.append(close(f"{corner}: energy figure vs worst cycle at twice the period", reported,
                     _worst_cycle(second_cycles), rel=ENERGY_SECOND_AGREE, unit=" J"))
    return out


def energy_p_checks(corner: str, reported: float, bench: list, wave: list) -> list:
    """cmp.energy_per_decision_p. bench: (point label, the bench's four cycle energies) for each grid point where the
    pFET half decides; wave: the same points' four cycles integrated here from their waveforms. Each cycle must agree
    within ENERGY_WINDOW_AGREE; the figure (the bench's summary) must be the worst bench cycle over the points,
    rebuilt here, to the printed digits, and the worst waveform cycle within ENERGY_WINDOW_AGREE."""
    pairs = []
    for (label, cycles), (_, found) in zip(bench, wave):
        pairs += [(f"{label} cycle {c + 1}", a, b) for c, (a, b) in enumerate(zip(cycles, found))]
    complete = len(bench) == len(wave) and all(len(c) == len(f) for (_, c), (_, f) in zip(bench, wave))
    out = [every(f"{corner}: energy p integral vs trapezoid",
                 [(f"{label}: {a:.4g} / {b:.4g} J", abs(a - b) <= ENERGY_WINDOW_AGREE * abs(a))
                  for label, a, b in pairs] if complete else [])]

    out.append(close(f"{corner}: energy p figure vs worst bench cycle", reported,
                     _worst_cycle([a for _, a, _ in pairs]), rel=BENCH_PRINT, unit=" J"))
    out.append(close(f"{corner}: energy p figure vs worst waveform cycle", reported,
                     _worst_cycle([b for _, _, b in pairs]), rel=ENERGY_WINDOW_AGREE, unit=" J"))
    return out


def drift_checks(corner: str, res, lsb: float) -> list:
    """A DriftResult: every draw drew the reference run's mismatch (fingerprints, draw by draw), every drift residual
    held fixed -+ check_delta decides n, p, and the drift figure rebuilt from those residuals."""
    ref_rows = [r for job in res.reference.jobs for r in job.samples]
    rows = [r for job in res.jobs for r in job.samples]
    same = [(f"{key} draw {i}", ref[key], mine[key]) for i, (ref, mine) in enumerate(zip(ref_rows, rows))
            for key in ("fpn", "fpp")] if len(ref_rows) == len(rows) else []
    out = [fingerprint_check(f"{corner}: drift same mismatch as {res.calibrated_at}", same)]
    out.append(fixed_input_check(f"{corner}: drift residual fixed inputs",
                                 [(f"{h} draw {i}", r[f"okres_{h}"] > 0.5, r[f"rf0_{h}"], r[f"rf1_{h}"], r[f"rf2_{h}"])
                                  for i, r in enumerate(rows) for h in HALVES]))
    codes_held = [(f"{h} draw {i}", ref[f"code_{h}"] == mine[f"code_{h}"])
                  for i, (ref, mine) in enumerate(zip(ref_rows, rows)) for h in HALVES]
    out.append(every(f"{corner}: drift codes held", codes_held if len(ref_rows) == len(rows) else []))
    residuals = {h: [float(r[f"vres_{h}"]) for r in rows] for h in HALVES}
    ok = {h: [r[f"okres_{h}"] > 0.5 for r in rows] for h in HALVES}
    out.append(close(f"{corner}: drift figure vs verified residuals", res.figures_drift(lsb)["sigma_diff_lsb"],
                     _paired_diff_sigma(residuals["n"], residuals["p"], ok["n"], ok["p"], lsb), rel=EXACT))
    return out


def systematic_checks(corner: str, reported_lsb: float, points: list, lsb: float) -> list:
    """points: dicts vos, okb, f0, f1, f2 of the grid. The reported figure must be the largest |offset| of the grid in
    LSB (a search that did not settle counts as 1000 LSB, as the bench counts it), and each point's offset, held fixed
    +- check_delta with no feedback after a warm-up cycle, must decide n, then p."""
    out = [every(f"{corner}: systematic offset fixed inputs",
                 [(f"vcm {p['f']:.3f}: {p['vos'] * 1e6:.1f} uV", p["okb"] > 0.5 and
                   (p["f1"], p["f2"]) == FIXED_INPUT_PATTERN) for p in points],
                 detail=f"at Vos +- {DECISION['check_delta'] * 1e6:g} uV")]
    rebuilt = math.nan
    if points:
        rebuilt = 0.0
        for p in points:
            size = abs(p["vos"]) / lsb if p["okb"] > 0.5 else 1000.0
            rebuilt = size if size > rebuilt else rebuilt
    out.append(close(f"{corner}: systematic offset vs grid rebuilt", reported_lsb, rebuilt, rel=BENCH_PRINT,
                     abs_=SYSTEMATIC_PRINT_FLOOR, unit=" LSB"))
    return out


def systematic_vs_monte_carlo(corner: str, cases: list) -> Agreement:
    """cases: (measurement, nominal offset, Monte Carlo offsets of that measurement). The nominal offset (one
    mismatch-free search) and the Monte Carlo mean at the same common mode and half differ by the mean's standard
    error (SYSTEMATIC_MC_SIGMAS of them allowed) plus the two searches' resolutions: this catches a swapped sign or a
    factor of 2 of any offset above a few mV."""
    items = []
    for label, nominal, draws in cases:
        if len(draws) < 2 or not math.isfinite(nominal):
            items.append((f"{label}: no nominal offset or too few draws", False))
            continue
        mean = sum(draws) / len(draws)
        tol = SYSTEMATIC_MC_SIGMAS * sample_sigma(draws) / math.sqrt(len(draws)) + SYSTEMATIC_MC_FLOOR
        items.append((f"{label}: nominal {nominal * 1e3:.3f} mV, mean {mean * 1e3:.3f} mV (tol {tol * 1e3:.2f})",
                      abs(nominal - mean) <= tol))
    return every(f"{corner}: systematic offset vs Monte Carlo mean", items)


def decision_error_check(corner: str, reported: float, points: list, cycles: list, vin: float) -> list:
    """Wrong or missing decisions counted vs predicted from each grid point's nominal offset: +vin is wrong when
    Vos >= vin, -vin when Vos <= -vin; a point whose search did not settle predicts every decision wrong. Points within
    MARGINAL of the threshold are left out of both. The reported figure must be the count over all cycles."""
    counted = predicted = 0
    items = []
    for p in points:
        mine = [c for c in cycles if int(c["j"]) == int(p["j"])]
        wrong = sum(1 for c in mine if c["ok"] < 0.5)
        if p["okb"] < 0.5:
            expect = len(mine)
        elif abs(abs(p["vos"]) - vin) < MARGINAL:
            continue
        else:
            expect = sum(1 for c in mine if (c["sign"] > 0 and p["vos"] >= vin) or (c["sign"] < 0 and p["vos"] <= -vin))
        counted += wrong
        predicted += expect
        items.append((f"vcm {p['f']:.3f}: {wrong} wrong, {expect} predicted", wrong == expect and len(mine) > 0))
    total = sum(1 for c in cycles if c["ok"] < 0.5)
    return [every(f"{corner}: decision errors vs prediction", items),
            close(f"{corner}: decision errors figure vs count", reported, float(total) if cycles else math.nan)]


# ---------------------------------------------------------------- a whole run
def cross_checks(res: ComparatorResults, spec) -> list:
    """Every agreement of a run, per corner (a list of Agreement named `<corner>: <check>`)."""
    limit = spec.rows["cmp.static_current"].max
    conditions = decision_conditions(spec)
    out = []
    max_code = 2 ** calibration_conditions(spec)["trim_bits"] - 1
    trim = getattr(res, "trim", {})
    for name, off in res.offset.items():
        ranges = {h: half.ranges()[0] for h, half in trim[name].halves.items()} \
            if name in trim and trim[name].usable else None
        out += offset_checks(name, off, spec.lsb(spec.corners[name].vdd), max_code, ranges)
    for name, dr in getattr(res, "drift", {}).items():
        out += drift_checks(name, dr, spec.lsb(spec.corners[name].vdd))
    for name, st in res.static.items():
        out += static_checks(name, st.rows, st.figure(), limit)
    for name, tr in getattr(res, "trim", {}).items():
        # trim_flags: the offset falls with the code at every code (the issue's monotonic trim) -- a check here
        out += trim_checks(name, tr) + trim_flags(name, tr)
    for name, ci in getattr(res, "cin", {}).items():
        out += cin_checks(name, ci)
    for name, dec in res.decision.items():
        vdd = dec.corner.vdd
        meas, found = [], []
        for point, wave in zip(dec.points, dec.waves):
            mine = [c for c in dec.cycles if int(c["j"]) == int(point["j"])]
            meas += [c["td"] for c in sorted(mine, key=lambda c: c["c"])]
            found += decision_times(wave, vdd, dec.clock)
        out += decision_time_checks(name, dec.figures()["cmp.decision_time"], meas, found)
        point = [p for p in dec.points if abs(p["f"] - conditions["energy_vcm"]) < 1e-6]
        energy_run = res.energy.get(name)
        if len(point) == 1 and energy_run is not None:
            wave = dec.waves[dec.points.index(point[0])]
            bench_cycles = [point[0][f"e{c}"] for c in range(1, DECISION_CYCLES + 1)]
            second = cycle_energies(energy_run.waves[0], vdd, energy_run.clock)
            out += energy_checks(name, dec.figures()["cmp.energy_per_decision"], bench_cycles,
                                 cycle_energies(wave, vdd, dec.clock), second)
        else:
            out.append(Agreement(f"{name}: energy", False, "no single energy point or no second energy run"))
        mine = pfet_half_points(dec.points, conditions)
        bench = [(f"vcm {p['f']:.3f}", [p[f"e{c}"] for c in range(1, DECISION_CYCLES + 1)]) for p in mine]
        wave = [(f"vcm {p['f']:.3f}", cycle_energies(dec.waves[dec.points.index(p)], vdd, dec.clock)) for p in mine]
        out += energy_p_checks(name, dec.figures()["cmp.energy_per_decision_p"], bench, wave)
        out += systematic_checks(name, dec.figures()["cmp.offset_systematic"], dec.points, dec.lsb)
        out += decision_error_check(name, dec.figures()["cmp.decision_errors"], dec.points, dec.cycles,
                                    conditions["vin_diff"])
        if name in res.offset:
            off = res.offset[name]
            cases = []
            for m, fraction in ((0, 0.5), (2, 0.75), (3, 0.25)):  # the half the MSB selects there
                draws = [float(v) for v in off.offsets(m)] if off.valid(m).all() else []
                cases.append((MEASUREMENTS[m], dec.nominal_offset(fraction), draws))
            out.append(systematic_vs_monte_carlo(name, cases))
    return out


# The stretch rows each second method confirms. A disagreement of one of these leaves its rows' figures recorded but
# unverified (slope_pair.spec.mark_unverified): the unmet list holds them until the method agrees. Every other method
# (those behind the binding offset rows and the shared Monte Carlo draws) must agree, or the run fails.
VERIFIES = {
    "systematic offset fixed inputs": ("cmp.offset_systematic",),
    "systematic offset vs grid rebuilt": ("cmp.offset_systematic",),
    "systematic offset vs Monte Carlo mean": ("cmp.offset_systematic",),
    "decision errors vs prediction": ("cmp.decision_errors",),
    "decision errors figure vs count": ("cmp.decision_errors",),
    "decision time meas vs waveform": ("cmp.decision_time", "cmp.extraction_ratio"),
    "decision time worst vs waveform worst": ("cmp.decision_time", "cmp.extraction_ratio"),
    "energy integral vs trapezoid": ("cmp.energy_per_decision", "cmp.extraction_ratio"),
    "energy figure vs worst bench cycle": ("cmp.energy_per_decision", "cmp.extraction_ratio"),
    "energy figure vs worst cycle at twice the period": ("cmp.energy_per_decision", "cmp.extraction_ratio"),
    "energy p integral vs trapezoid": ("cmp.energy_per_decision_p", "cmp.extraction_ratio"),
    "energy p figure vs worst bench cycle": ("cmp.energy_per_decision_p", "cmp.extraction_ratio"),
    "energy p figure vs worst waveform cycle": ("cmp.energy_per_decision_p", "cmp.extraction_ratio"),
    "static current drawn from VDD is positive": ("cmp.static_current",),
    "static op vs gmin check": ("cmp.static_current",),
    "static op vs clocked transient": ("cmp.static_current",),
    "static figure vs worst transient": ("cmp.static_current",),
    "trim searches valid": ("cmp.trim_step", "cmp.trim_range"),
    "trim bit signs": ("cmp.trim_step", "cmp.trim_range"),
    "trim superposition": ("cmp.trim_step",),
    "trim step figure vs every code": ("cmp.trim_step",),
    "trim bench summary vs lines": ("cmp.trim_step", "cmp.trim_range"),
    "trim steps non-negative": ("cmp.trim_step",),
    "cin operating points are their states": ("cmp.input_capacitance",),
    "cin transient vs AC": ("cmp.input_capacitance",),
    "cin common-mode step vs AC at the balanced point": ("cmp.input_capacitance",),
    "cin figure vs AC lines": ("cmp.input_capacitance",),
    "cin bench summary vs AC lines": ("cmp.input_capacitance",),
    "cin bench summary vs transient lines": ("cmp.input_capacitance",),
}


def check_kind(name: str) -> str:
    """A check's kind: its name without the corner and any [part] ('offset fixed inputs', ...)."""
    return name.split(": ", 1)[1].split(" [", 1)[0]
