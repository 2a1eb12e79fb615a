"""Each comparator half's 6-bit offset trim and the calibration the SAR logic runs (blocks/comparator/README.md).

Conventions (those of sar.py; voltages in V):
  Offset      Vos is the differential input inp - inn at which a half's decision flips: outp = 1 iff
              inp - inn > Vos + noise * z (z ~ N(0, 1), a fresh draw a decision).
  Trim        Each half has a trim code c = 0 .. 2^bits - 1 (bits t0..t5: ports tn0..tn5, tp0..tp5). Bit i moves a
              capacitance difference between the half's two integrating nodes, worth d_i of offset:
                  Vos(c) = Vos0 - sum_i (2 b_i - 1) d_i          (b_i = bit i of c)
              so a higher code lowers Vos (the half says outp more readily). Code UNTRIMMED_CODE (32) is the reset
              value. Vos0 is the formula's reference, the offset mismatch gives the half; a chip drawn by
              sar.draw_chip carries Vos0 in its vos_n, vos_p. d_i per half and corner: TRIM_WEIGHTS_MV.
  Step        Without noise the search below leaves a residual Vos(code) in [0, step) for any Vos0 the trim reaches,
              step = 2 * max(d_0, max_i (d_i - sum_{j<i} d_j))  (`trim_step`). The tables have d_i > sum_{j<i} d_j
              for every i, so Vos(c) falls strictly with c, step is the largest gap between adjacent codes and the
              search finds exactly the largest code whose tied-input decision is outn. A table with some
              d_i < sum_{j<i} d_j (truly sub-binary, redundant) keeps the same residual bound, but the code found
              need not be the largest one deciding outn.
  Calibration Inputs tied at the DAC's calibration level: the DAC's tie joins vdac and vhold with code CAL_CODE
              (255) on the DAC, so both sit at VDD (1 - g 255/512) = 0.58 VDD, the level where the halves hand
              over (`tie_level`; blocks/dac/README.md, "Calibration path"), not at mid-rail. inp - inn = -e_tie (the
              tie's residual difference, the same for both halves). For the nFET half (sel = 1) and then the pFET
              half (sel = 0):
                  code = 0
                  for i = bits - 1 down to 0:
                      code |= 1 << i                      # try the bit
                      clock until one outcome has a majority of `votes` (odd; against noise): two equal
                      decisions end a step of 3, a third only on a split
                      if the majority is outp: code &= ~(1 << i)   # Vos(code) < -e_tie, too far: drop the bit
                  store code (held until the next calibration)
              bits * (votes + 1) / 2 to bits * votes decisions a half (12 to 18 for 6 bits and 3 votes); the early
              stop never changes the majority. A half whose window (sar.in_window) excludes the tie level gives no
              decision (outp = outn = 0), which the search counts as not outp: it keeps every bit (code 2^bits - 1).
              Noise-free, a decision says
              outp iff -e_tie > Vos(code), so the search calibrates Vos0 + e_tie: each half's residual is biased by
              +step/2 on average (it lies in [0, step) before e_tie, a tie keeps the bit), and e_tie moves both
              halves alike, so it cancels in Vos,n - Vos,p.
  Drift       A chip keeps the codes of its last calibration. Calibrated at one corner and run at another (same Vos0:
              the mismatch is taken as corner-independent), its offset is Vos0 - sum_i (2 b_i - 1) d_i(run corner):
              with weights scaled by k from the calibration corner, (1 - k) Vos0 + k * residual.

`python -m slope_pair.model.calibration` prints the trim's steps and ranges and the residual sigma(Vos,n - Vos,p) per
CI corner (calibrated there, and calibrated at tt then run there).
"""
import argparse
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import SlopePairError
from .sar import TODAY_COMPARATOR, Chip, SarParams, array_charges, in_window, nominal_caps, spec_table, \
    top_plate_cp_units

TRIM_BITS = 6
VOTES = 3
UNTRIMMED_CODE = 1 << (TRIM_BITS - 1)  # 32: the register's reset value
HALVES = ("n", "p")
# The DAC's code during the calibration, with vdac tied to vhold (blocks/dac/README.md, "Calibration path"): the two
# arrays share the DAC's step, so both inputs sit at VDD (1 - g 255/512), the DAC's mid-code level, measured 0.5802 /
# 0.5798 / 0.5804 VDD at tt / ss_cold / ff_hot. That is where the halves hand over (the MSB trial at VDD (1 - g/2)),
# so the calibration nulls each half's offset where the hand-over step is made.
CAL_CODE = 255

# Trim weights d_i in mV, bit 0 first, one table per CI corner: measured on the schematic by the trim bench
# (slope_pair.benches.comparator_trim, nominal devices, vcm = VDD/2): half the offset moved by flipping each bit of
# code 32 alone. The pFET half's bits 0 and 1 are those of its final sizing (A0 0.63/0.185, A1 0.63/0.22), measured the
# same way by the bench's deck on the sized schematic. The datasheet's trim section prints the bench's current figures;
# tests/test_model_calibration.py checks every table falls with the code at every step (no gap, no overlap).
# A known approximation: the SAR calibrates with the inputs at the tie level (0.58 VDD, CAL_CODE), not at the VDD/2
# these were measured at; a weight follows its half's gm/Id and node capacitance, which move with the common mode,
# so the tables stand until the trim bench measures them at the tie level.
TRIM_WEIGHTS_MV_TT = {
    "n": (0.258, 0.418, 0.885, 1.785, 3.576, 7.198),
    "p": (0.216, 0.428, 0.948, 1.890, 3.773, 7.563),
}
TRIM_WEIGHTS_MV_SS_COLD = {
    "n": (0.203, 0.328, 0.627, 1.277, 2.587, 5.197),
    "p": (0.105, 0.213, 0.660, 1.330, 2.669, 5.339),
}
TRIM_WEIGHTS_MV_FF_HOT = {
    "n": (0.326, 0.523, 1.123, 2.265, 4.511, 9.032),
    "p": (0.289, 0.574, 1.115, 2.218, 4.414, 8.873),
}
TRIM_WEIGHTS_MV = {"tt": TRIM_WEIGHTS_MV_TT, "ss_cold": TRIM_WEIGHTS_MV_SS_COLD, "ff_hot": TRIM_WEIGHTS_MV_FF_HOT}

# The report's assumptions, until the comparator's datasheet carries them: the untrimmed offset sigma of each half
# (the 200-draw datasheet gives 1.6 .. 2.1 mV) and the comparator's input-referred noise a decision.
REPORT_SIGMA = 2.0e-3
REPORT_NOISE = 0.3e-3
SIGMA_DIFF_ROW = "cmp.offset_sigma_diff"  # the residual's spec row (0.1667 LSB)


def check_weights(weights, bits: int = TRIM_BITS) -> np.ndarray:
    """The weights d_i (V, bit 0 first) as a float array: exactly `bits` of them, each finite and positive."""
    if not (isinstance(bits, (int, np.integer)) and not isinstance(bits, bool) and 1 <= bits <= 16):
        raise SlopePairError(f"trim: bits must be an integer 1..16, not {bits!r}")
    try:
        w = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise SlopePairError(f"trim: weights must be numbers, not {weights!r}") from None
    if w.ndim != 1 or w.size != bits:
        raise SlopePairError(f"trim: {bits} weights needed (one a bit), got shape {w.shape}")
    if not (np.all(np.isfinite(w)) and np.all(w > 0)):
        raise SlopePairError(f"trim: every weight must be finite and positive, not {w.tolist()}")
    return w


def _check_offsets(vos0, name: str = "vos0") -> np.ndarray:
    try:
        vos0 = np.asarray(vos0, dtype=float)
    except (TypeError, ValueError):
        raise SlopePairError(f"trim: {name} must be numbers (V)") from None
    if not np.all(np.isfinite(vos0)):
        raise SlopePairError(f"trim: {name} must be finite (V), got NaN or inf")
    return vos0


def trim_offset(vos0, code, weights, bits: int = TRIM_BITS) -> np.ndarray:
    """Vos(code) = Vos0 - sum_i (2 b_i - 1) d_i, broadcast over vos0 and code."""
    w = check_weights(weights, bits)
    vos0 = _check_offsets(vos0)
    code = np.asarray(code)
    if not (np.issubdtype(code.dtype, np.integer) and np.all((code >= 0) & (code < 2 ** bits))):
        raise SlopePairError(f"trim: a code is an integer 0..{2 ** bits - 1}")
    b = (code.astype(np.int64)[..., None] >> np.arange(bits)) & 1
    return vos0 - ((2 * b - 1) * w).sum(axis=-1)


def trim_levels(weights, bits: int = TRIM_BITS) -> np.ndarray:
    """Vos(c) - Vos0 for every code c = 0 .. 2^bits - 1 (falls with c for the tables)."""
    return trim_offset(0.0, np.arange(2 ** bits), weights, bits=bits)


def trim_step(weights, bits: int = TRIM_BITS) -> float:
    """The residual bound of the search, 2 * max(d_0, max_i (d_i - sum_{j<i} d_j)) (module docstring); for weights
    with d_i > sum_{j<i} d_j it is the largest gap between the offsets of adjacent codes."""
    w = check_weights(weights, bits)
    below = np.concatenate(([0.0], np.cumsum(w)[:-1]))
    return float(2 * max(w[0], np.max(w - below)))


def trim_range(weights, bits: int = TRIM_BITS):
    """(up, down): how far the trim moves Vos from the untrimmed code, to code 0 (+) and to the last code (-), V."""
    levels = trim_levels(weights, bits)
    untrimmed = levels[1 << (bits - 1)]
    return float(levels[0] - untrimmed), float(untrimmed - levels[-1])


def _check_votes(votes):
    if not (isinstance(votes, (int, np.integer)) and not isinstance(votes, bool) and votes >= 1 and votes % 2 == 1):
        raise SlopePairError(f"calibrate: votes must be an odd integer >= 1, not {votes!r}")


def _check_level(value, name: str, low: float = 0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not (
            math.isfinite(value) and value >= low):
        bound = f" >= {low:g}" if low > -math.inf else ""
        raise SlopePairError(f"calibrate: {name} must be a finite number{bound} (V), not {value!r}")


def calibrate(vos0, weights, noise: float = 0.0, votes: int = VOTES, rng=None, e_tie: float = 0.0, *,
              bits: int = TRIM_BITS, decides: bool = True):
    """Run the calibration (module docstring) on one half of every chip: vos0 (V, any shape, one a chip).

    noise: V rms a decision; rng: its generator (default numpy.random.default_rng(0)), one normal draw a chip and
    decision, bit by bit from the top and vote by vote; no draw at all when noise = 0. e_tie: the tied inputs' error
    (V, the same for both halves). decides: False when the half's window excludes the tie level (no decision: every
    clock counts as not outp). Returns (code, decisions): the stored codes (int, shape of vos0) and the comparator
    clocks each chip took (bits * (votes + 1) / 2 without noise, up to bits * votes).
    """
    w = check_weights(weights, bits)
    vos0 = _check_offsets(vos0)
    _check_votes(votes)
    _check_level(noise, "noise")
    _check_level(e_tie, "e_tie", low=-math.inf)
    if noise > 0 and rng is None:
        rng = np.random.default_rng(0)
    code = np.zeros(vos0.shape, dtype=np.int64)
    decisions = np.zeros(vos0.shape, dtype=np.int64)
    for i in range(bits - 1, -1, -1):
        trial = code | (1 << i)
        vos = trim_offset(vos0, trial, w, bits)
        need = votes // 2 + 1  # a majority: the step ends once one outcome has it (the rest cannot change it)
        ups = np.zeros(vos0.shape, dtype=np.int64)
        downs = np.zeros(vos0.shape, dtype=np.int64)
        for _ in range(votes):
            active = (ups < need) & (downs < need)
            # every chip draws every vote, used or not, so the draws do not depend on which chips stopped early
            z = rng.standard_normal(vos0.shape) if noise > 0 else 0.0
            outp = ((0.0 - e_tie) > vos + noise * z) & decides
            ups += outp & active
            downs += ~outp & active
            decisions += active
        code = np.where(ups >= need, code, trial)  # a majority of outp: the bit went too far
    return code, decisions


def residual(vos0, cal_weights, run_weights=None, noise: float = 0.0, votes: int = VOTES, rng=None,
             e_tie: float = 0.0, *, bits: int = TRIM_BITS, decides: bool = True) -> np.ndarray:
    """The offset a half runs with after calibration: calibrated with cal_weights, run with run_weights (default
    the same; another corner's table gives the drift), Vos0 unchanged."""
    code, _ = calibrate(vos0, cal_weights, noise, votes, rng, e_tie, bits=bits, decides=decides)
    run = cal_weights if run_weights is None else run_weights
    return trim_offset(vos0, code, run, bits)


def out_of_range(vos0, weights, bits: int = TRIM_BITS) -> np.ndarray:
    """True where no code brings Vos0 into [0, step): Vos(0) < 0 (the search ends at code 0) or Vos(last) >= step
    (it ends at the last code). Pass Vos0 + e_tie when the inputs' tie has an error."""
    levels = trim_levels(weights, bits)
    vos0 = _check_offsets(vos0)
    return (vos0 + levels[0] < 0) | (vos0 + levels[-1] >= trim_step(weights, bits))


@dataclass(frozen=True)
class TrimParams:
    """The trim of both halves: bits, votes a step, and weights_mv[corner][half] = d_0 .. d_(bits-1) in mV."""
    bits: int = TRIM_BITS
    votes: int = VOTES
    weights_mv: dict = field(default_factory=lambda: TRIM_WEIGHTS_MV)

    def __post_init__(self):
        _check_votes(self.votes)
        if not isinstance(self.weights_mv, dict) or not self.weights_mv:
            raise SlopePairError("TrimParams: weights_mv must map corner -> {'n': weights, 'p': weights}")
        for corner, table in self.weights_mv.items():
            if not (isinstance(table, dict) and set(table) == set(HALVES)):
                raise SlopePairError(f"TrimParams: corner {corner!r} needs exactly the halves 'n' and 'p'")
            for half in HALVES:
                try:
                    check_weights(table[half], self.bits)
                except SlopePairError as exc:
                    raise SlopePairError(f"TrimParams: {corner} {half}: {exc}") from None

    def weights(self, corner: str, half: str) -> np.ndarray:
        """d_i in V of one half ('n' or 'p') at one corner."""
        if corner not in self.weights_mv:
            raise SlopePairError(f"trim: no weights for corner {corner!r} (known: {', '.join(self.weights_mv)})")
        if half not in HALVES:
            raise SlopePairError(f"trim: half must be 'n' or 'p', not {half!r}")
        return 1e-3 * check_weights(self.weights_mv[corner][half], self.bits)

    def with_(self, **changes) -> "TrimParams":
        return replace(self, **changes)


TRIM = TrimParams()


def calibrate_pair(vos0_n, vos0_p, corner: str = "tt", run_corner: str = None, trim: TrimParams = TRIM,
                   noise_n: float = 0.0, noise_p: float = 0.0, rng=None, e_tie: float = 0.0, decides=(True, True)):
    """(Vos,n, Vos,p) after calibrating both halves at `corner` (nFET half first, then pFET, one rng for both), run
    at run_corner (default: the same). vos0_n, vos0_p: V, any shapes (one a chip). decides: (nFET, pFET), whether
    each half decides at the tie level (`tie_decides`)."""
    run_corner = corner if run_corner is None else run_corner
    if noise_n > 0 or noise_p > 0:
        rng = np.random.default_rng(0) if rng is None else rng
    results = []
    for half, vos0, noise, decides_half in (("n", vos0_n, noise_n, decides[0]), ("p", vos0_p, noise_p, decides[1])):
        results.append(residual(vos0, trim.weights(corner, half), trim.weights(run_corner, half), noise,
                                trim.votes, rng, e_tie, bits=trim.bits, decides=bool(decides_half)))
    return results[0], results[1]


def tie_level(params: SarParams, caps=None, hold_caps=None, code: int = CAL_CODE) -> float:
    """The comparator's common mode (V) in calibration: vdac tied to vhold, both top plates reset to VDD with the
    hold's bottom plate at VSS, then `code` on the DAC. The two nodes share the DAC's step:
        V = VDD - VDD q_D(code) / (c_D + c_H + 2 C_p)
    (q, c of sar.array_charges, C_p of sar.top_plate_cp_units); nominal VDD (1 - g code / 2^(bits+1)), 0.578 VDD at
    g = 0.846. caps, hold_caps: a chip's drawn arrays (default: nominal)."""
    if not isinstance(params, SarParams):
        raise SlopePairError(f"tie_level: expected SarParams, not {type(params).__name__}")
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 2 ** params.bits):
        raise SlopePairError(f"tie_level: code must be an integer 0..{2 ** params.bits - 1}, not {code!r}")
    caps = nominal_caps(params, "dac") if caps is None else caps
    hold_caps = nominal_caps(params, "hold") if hold_caps is None else hold_caps
    q_dac, c_dac = array_charges(params, caps)
    _, c_hold = array_charges(params, hold_caps)
    switched = float(((code >> np.arange(params.bits)) & 1) @ q_dac[:params.bits])
    return params.vdd - params.vdd * switched / (c_dac + c_hold + 2 * top_plate_cp_units(params))


def tie_decides(params: SarParams, level: float):
    """(nFET, pFET): whether each half decides with both inputs at `level` (V), by its window (sar.in_window)."""
    return tuple(bool(in_window(params, n_half, level, level)) for n_half in (True, False))


def calibrated_offsets(params: SarParams, vos_n, vos_p, corner: str = "tt", run_corner: str = None,
                       trim: TrimParams = TRIM, rng=None, e_tie: float = 0.0, level: float = None):
    """A SAR's calibrated (vos_n, vos_p) from its drawn (untrimmed, Vos0) offsets, with the comparator noise of
    `params` (noise_n, noise_p; rng default numpy.random.default_rng(params.noise_seed)), the inputs tied at `level`
    (V; default the nominal `tie_level`), where a half outside its window keeps every trim bit. Floats for scalar
    input. Build the chip with dataclasses.replace(chip, vos_n=..., vos_p=...) or use `calibrate_chip`."""
    if not isinstance(params, SarParams):
        raise SlopePairError(f"calibrated_offsets: expected SarParams, not {type(params).__name__}")
    rng = np.random.default_rng(params.noise_seed) if rng is None else rng
    level = tie_level(params) if level is None else level
    vos_n, vos_p = calibrate_pair(vos_n, vos_p, corner, run_corner, trim, params.noise_n, params.noise_p, rng, e_tie,
                                  tie_decides(params, level))
    if vos_n.ndim == 0 and vos_p.ndim == 0:
        return float(vos_n), float(vos_p)
    return vos_n, vos_p


def calibrate_chip(chip: Chip, corner: str = "tt", run_corner: str = None, trim: TrimParams = TRIM, rng=None,
                   e_tie: float = 0.0) -> Chip:
    """The chip with its offsets calibrated (its drawn vos_n, vos_p taken as Vos0) with its inputs tied at its own
    arrays' tie level; capacitors and levels kept."""
    if not isinstance(chip, Chip):
        raise SlopePairError(f"calibrate_chip: expected a Chip, not {type(chip).__name__}")
    level = tie_level(chip.params, chip.caps, chip.hold_caps)
    vos_n, vos_p = calibrated_offsets(chip.params, chip.vos_n, chip.vos_p, corner, run_corner, trim, rng, e_tie,
                                      level)
    return replace(chip, vos_n=vos_n, vos_p=vos_p)


# ------------------------------------------------------------------------------------------------ the report
@dataclass(frozen=True, eq=False)
class CornerFigures:
    """One corner's figures for the same chips: offset differences Vos,n - Vos,p (V, one a chip)."""
    corner: str
    vdd: float
    untrimmed: np.ndarray   # both halves at UNTRIMMED_CODE
    calibrated: np.ndarray  # calibrated at this corner
    drift: np.ndarray       # calibrated at tt, run here (at tt: the calibrated chips themselves)
    out_of_range: int       # chips with a half the trim cannot bring into [0, step) (`out_of_range`)

    @property
    def lsb(self) -> float:
        return spec_table().lsb(self.vdd)


def corner_figures(chips: int = 2000, seed: int = None, sigma: float = REPORT_SIGMA, noise: float = REPORT_NOISE,
                   e_tie: float = 0.0, trim: TrimParams = TRIM, corners=None):
    """Draw Vos0 of both halves for `chips` chips (N(0, sigma) each, nFET half first, from
    numpy.random.default_rng(seed), default the spec's monte_carlo.seed), the same at every corner, and calibrate
    them with comparator noise `noise` from the same generator: at tt, then at each other corner. Returns
    [CornerFigures] in the order of `corners` (default: every corner of trim.weights_mv)."""
    seed = spec_table().seed if seed is None else seed
    if not (isinstance(chips, (int, np.integer)) and not isinstance(chips, bool) and chips >= 2):
        raise SlopePairError(f"calibration report: chips must be an integer >= 2, not {chips!r}")
    _check_level(sigma, "sigma")
    _check_level(noise, "noise")
    _check_level(e_tie, "e_tie", low=-math.inf)
    corners = list(trim.weights_mv) if corners is None else list(corners)
    for corner in ["tt"] + corners:
        if corner not in spec_table().corners or corner not in trim.weights_mv:
            raise SlopePairError(f"calibration report: no trim weights or spec corner {corner!r} "
                                 f"(known: {', '.join(trim.weights_mv)})")
    rng = np.random.default_rng(seed)
    vos0 = {"n": sigma * rng.standard_normal(chips), "p": sigma * rng.standard_normal(chips)}

    def codes_at(corner):
        return {half: calibrate(vos0[half], trim.weights(corner, half), noise, trim.votes, rng, e_tie,
                                bits=trim.bits)[0] for half in HALVES}

    def difference(codes, corner):
        vos = {half: trim_offset(vos0[half], codes[half], trim.weights(corner, half), trim.bits) for half in HALVES}
        return vos["n"] - vos["p"]

    codes = {"tt": codes_at("tt")}
    for corner in corners:
        if corner not in codes:
            codes[corner] = codes_at(corner)
    figures = []
    for corner in corners:
        untrimmed = {half: np.full(chips, UNTRIMMED_CODE) for half in HALVES}
        out = (out_of_range(vos0["n"] + e_tie, trim.weights(corner, "n"), trim.bits)
               | out_of_range(vos0["p"] + e_tie, trim.weights(corner, "p"), trim.bits))
        figures.append(CornerFigures(corner, spec_table().corners[corner].vdd, difference(untrimmed, corner),
                                     difference(codes[corner], corner), difference(codes["tt"], corner),
                                     int(out.sum())))
    return figures


def _tie_summary(corner: str) -> str:
    """'0.5785 VDD at tt (n, p decide)': the nominal tie level of today's converter at a corner, and which halves
    decide there."""
    from .sar import TODAY_WINDOWS, today

    if corner not in TODAY_WINDOWS:
        return f"no converter at {corner}"
    params = today(corner)
    level = tie_level(params)
    deciding = [half for half, ok in zip(HALVES, tie_decides(params, level)) if ok]
    return f"{level / params.vdd:.4f} VDD at {corner} (deciding: {', '.join(deciding) or 'neither half'})"


def _sigma(values: np.ndarray) -> float:
    return float(np.std(values, ddof=1))


def _table(header, rows):
    widths = [max(len(str(r[i])) for r in rows + [header]) for i in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]


def report(chips: int = 2000, seed: int = None, sigma: float = REPORT_SIGMA, noise: float = REPORT_NOISE,
           e_tie: float = 0.0, trim: TrimParams = TRIM) -> str:
    """The trim's steps and ranges, and sigma(Vos,n - Vos,p) untrimmed, calibrated and drifted, per CI corner, for the
    same drawn chips."""
    seed = spec_table().seed if seed is None else seed
    rows_spec = spec_table().rows
    limit = rows_spec[SIGMA_DIFF_ROW].max
    dnl_limit = rows_spec["adc.dnl"].max
    figures = corner_figures(chips, seed, sigma, noise, e_tie, trim)
    lines = [
        f"Offset trim ({trim.bits} bits a half) and calibration ({trim.votes} votes a step), {chips} chips, "
        f"seed {seed}: "
        f"Vos0 ~ N(0, {sigma * 1e3:.2f} mV) a half, the same at every corner; comparator noise "
        f"{noise * 1e3:.2f} mV rms a decision; e_tie {e_tie * 1e3:g} mV.",
        "Weights: TRIM_WEIGHTS_MV (measured on the schematic at each corner by the trim bench, at VDD/2); inputs "
        f"tied at the DAC's calibration level (code {CAL_CODE}): "
        + ", ".join(_tie_summary(fig.corner) for fig in figures) + ".",
        "",
        f"Trim: step = residual bound (cmp.trim_step <= {rows_spec['cmp.trim_step'].max:g} LSB); range = the smaller "
        f"reach from code {UNTRIMMED_CODE} (cmp.trim_range >= {rows_spec['cmp.trim_range'].min:g} sigma), in units of "
        f"the {sigma * 1e3:.2f} mV above and of the datasheet's sigma (worse view):",
    ]
    rows = []
    for fig in figures:
        cells = [fig.corner, f"{fig.vdd:.2f} V", f"{fig.lsb * 1e3:.3f} mV"]
        for half in HALVES:
            w = trim.weights(fig.corner, half)
            step = trim_step(w, trim.bits)
            reach = min(trim_range(w, trim.bits))
            sheet = max(TODAY_COMPARATOR[f"cmp.offset_sigma_{half}"][fig.corner][view]
                        for view in ("schematic", "extracted")) * 1e-3
            cells.append(f"{step * 1e3:.3f} mV = {step / fig.lsb:.4f} LSB")
            in_sigma = f"{reach / sigma:.2f}" if sigma > 0 else "-"
            cells.append(f"+-{reach * 1e3:.2f} mV = {in_sigma} | {reach / sheet:.2f} sigma")
        rows.append(tuple(cells))
    lines += _table(("corner", "VDD", "LSB", "step n", "range n", "step p", "range p"), rows)
    lines += ["", f"sigma(Vos,n - Vos,p) ({SIGMA_DIFF_ROW} <= {limit:g} LSB), the calibrated difference's mean, and "
                  f"the chips with |Vos,n - Vos,p| > {dnl_limit:g} LSB (adc.dnl); drift = calibrated at tt, run at "
                  "the corner:"]
    rows = []
    for fig in figures:
        def cell(values):
            s = _sigma(values)
            return f"{s * 1e3:.3f} mV = {s / fig.lsb:.4f} LSB"

        def beyond(values):
            return f"{100 * np.mean(np.abs(values) > dnl_limit * fig.lsb):.2f} %"

        rows.append((fig.corner, cell(fig.untrimmed), beyond(fig.untrimmed), cell(fig.calibrated),
                     f"{np.mean(fig.calibrated) / fig.lsb:+.4f} LSB", beyond(fig.calibrated), cell(fig.drift),
                     beyond(fig.drift), f"{fig.out_of_range} of {chips}"))
    lines += _table(("corner", "untrimmed (code 32)", "> 0.5", "calibrated here", "mean", "> 0.5", "drift from tt",
                     "> 0.5", "out of range"), rows)
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.model.calibration", description=report.__doc__)
    parser.add_argument("--chips", type=int, default=2000, help="chips (default 2000)")
    parser.add_argument("--seed", type=int, default=None, help="default: spec/spec.yaml monte_carlo.seed")
    parser.add_argument("--sigma-mv", type=float, default=REPORT_SIGMA * 1e3,
                        help=f"untrimmed offset sigma a half, mV (default {REPORT_SIGMA * 1e3:g})")
    parser.add_argument("--noise-mv", type=float, default=REPORT_NOISE * 1e3,
                        help=f"comparator noise, mV rms a decision (default {REPORT_NOISE * 1e3:g})")
    parser.add_argument("--e-tie-mv", type=float, default=0.0, help="tied inputs' error, mV (default 0)")
    parser.add_argument("--votes", type=int, default=VOTES, help=f"votes a step, odd (default {VOTES})")
    args = parser.parse_args(argv)
    try:
        print(report(args.chips, args.seed, args.sigma_mv * 1e-3, args.noise_mv * 1e-3, args.e_tie_mv * 1e-3,
                     TRIM.with_(votes=args.votes)))
    except SlopePairError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return exc.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
