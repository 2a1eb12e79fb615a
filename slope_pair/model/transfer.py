"""The SAR's static transfer: code edges, DNL and INL (endpoint fit), input range, and their Monte Carlo statistics.

Arrays are indexed by code: edges[k] = T_k, the input at which the output steps from code k - 1 to k
(k = 1 .. 2^bits - 1; edges[0] is NaN); dnl[k] for k = 1 .. 2^bits - 2 and inl[k] for k = 1 .. 2^bits - 1
(NaN elsewhere). Linearity uses the ENDPOINT fit: the line through T_1 and T_last, LSB_fit = (T_last - T_1) / (N - 2)
with N = 2^bits (254 steps for 8 bits), so INL[1] = INL[N - 1] = 0.

`python -m slope_pair.model.transfer` prints, per CI corner, what today's comparator figures imply for the converter.
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from ..errors import SlopePairError
from .sar import (TODAY_COMPARATOR, TODAY_DAC_G, TODAY_VIEWS, TODAY_WINDOWS, UNIT_L_UM, UNIT_W_UM, Chip, SarParams,
                  as_chip, draw_chip, mim_unit_sigma, spec_table, today, today_view)

# Inputs are considered from 32 LSB below ground to 32 LSB above VDD (the held input never leaves the rails by
# more); both methods report an edge beyond that span at its end.
RAMP_MARGIN_LSB = 32
METHODS = ("exact", "ramp")


def code_edges(sar, method: str = "exact", points_per_lsb: int = 64, rng=None) -> np.ndarray:
    """Code edges T_k (V) of a chip (or of the chip SarParams draws), without comparator noise for 'exact'.

    exact: from the decision thresholds, no conversion run. Each trial word w is decided by the half the select
      rule picks (the nFET half for the MSB trial, sel = NOT MSB after it) at the input-referred threshold
      levels(w) + Vos(half) / g, its window and timeout folded in (a single step in vin as long as that is
      possible; otherwise a SlopePairError asks for 'ramp'). The thresholds split the input axis down the search
      tree into each code's interval within `input_span`, and T_k = inf{vin : code(vin) >= k}. Where the
      thresholds are consistent this is T_k = levels(k) + Vos(half of k's trial) / g, the threshold of the decision
      that separates k - 1 from k (the nFET half's for k <= 2^(bits-1), the pFET half's above); missing codes
      come out with T_(k+1) = T_k.
    ramp: code density of a ramp through `convert` across `input_span` with points_per_lsb points per ideal LSB
      (each at the middle of its step): T_k = start + step * #(points with code < k); within half a step of the
      exact edges for a monotonic transfer. Takes noise (rng) and any transfer, monotonic or not.
    """
    chip = as_chip(sar)
    if method == "exact":
        return _edges_exact(chip)
    if method == "ramp":
        return _edges_ramp(chip, points_per_lsb, rng)
    raise SlopePairError(f"code_edges: method must be one of {', '.join(METHODS)}, not {method!r}")


def _decision_thresholds(chip: Chip, word: np.ndarray, trial_bit: int, lo: np.ndarray,
                         hi: np.ndarray) -> np.ndarray:
    """The threshold theta of each trial word's decision (bit = 1 iff vin >= theta) for vin in its node's [lo, hi).

    The selected half decides vin >= t = levels + Vos / g inside its window and gives the timeout bit outside. The
    window is the stronger input's (sar module docstring), judged on the comparator's inputs: vdac' (fixed for the
    word) and vhold' = VDD - g vin (falling as vin rises). The nFET half decides while max(vdac', vhold') >= W_n:
    always when vdac' >= W_n, else for vin <= u = (VDD - W_n) / g; the pFET half while min(vdac', vhold') <= W_p:
    always when vdac' <= W_p, else for vin >= l = (VDD - W_p) / g. With the window [l, u] (the other side infinite):
      timeout 0: the ones are [max(t, l), u]: one rising step at max(t, l) when u lies at or above the node's top
        (+inf when the ones miss the node); ones that end inside the node make two steps.
      timeout 1: the zeros are [l, min(t, u)): one rising step at min(t, u) when l lies at or below the node's
        bottom (-inf when the zeros miss the node); zeros that start inside the node make two steps.
    """
    p = chip.params
    vdac = chip.vdac[word]
    n_half = chip.n_half(word, trial_bit)
    t = chip.levels[word] + np.where(n_half, chip.vos_n, chip.vos_p) / chip.g
    w_n, w_p = p.window_n_low * p.vdd, p.window_p_high * p.vdd
    upper = np.where(n_half & (vdac < w_n), (p.vdd - w_n) / chip.g, np.inf)
    lower = np.where(~n_half & (vdac > w_p), (p.vdd - w_p) / chip.g, -np.inf)
    live = lo < hi
    if p.timeout_decision == 0:
        start = np.maximum(t, lower)
        missed = (start > upper) | (start >= hi) | (upper < lo)
        theta = np.where(missed, np.inf, start)
        split = ~missed & (upper < hi)
    else:
        stop = np.minimum(t, upper)
        missed = (lower >= stop) | (stop <= lo) | (lower >= hi)
        theta = np.where(missed, -np.inf, stop)
        split = ~missed & (lower > lo)
    if np.any(split & live):
        raise SlopePairError("code_edges: a comparator window splits a decision into two steps (the transfer is "
                             "not monotonic); use method='ramp'")
    return theta


def input_span(params: SarParams):
    """(lowest, highest) input the edges are sought in: RAMP_MARGIN_LSB LSB beyond each rail."""
    return -RAMP_MARGIN_LSB * params.lsb, params.vdd + RAMP_MARGIN_LSB * params.lsb


def _edges_exact(chip: Chip) -> np.ndarray:
    p = chip.params
    low, high = input_span(p)
    prefix = np.zeros(1, dtype=np.int64)
    lo = np.array([low])
    hi = np.array([high])
    for n in range(p.bits - 1, -1, -1):
        theta = _decision_thresholds(chip, prefix | (1 << n), n, lo, hi)
        prefix = np.concatenate((prefix, prefix | (1 << n)))
        lo, hi = np.concatenate((lo, np.maximum(lo, theta))), np.concatenate((np.minimum(hi, theta), hi))
    order = np.argsort(prefix)
    lo, hi = lo[order], hi[order]
    # Every decision is one rising step, so the codes follow each other in vin and T_k is where the first
    # non-empty code >= k begins.
    start = np.where(lo < hi, lo, high)
    edges = np.minimum.accumulate(start[::-1])[::-1]
    edges[0] = np.nan
    return edges


def ramp_inputs(params: SarParams, points_per_lsb: int) -> np.ndarray:
    """The ramp of the 'ramp' method: points at the middles of steps of LSB / points_per_lsb."""
    if not (isinstance(points_per_lsb, (int, np.integer)) and points_per_lsb >= 1):
        raise SlopePairError(f"code_edges: points_per_lsb must be a positive integer, not {points_per_lsb!r}")
    step = params.lsb / points_per_lsb
    count = (2 ** params.bits + 2 * RAMP_MARGIN_LSB) * points_per_lsb
    return input_span(params)[0] + (np.arange(count) + 0.5) * step


def _edges_ramp(chip: Chip, points_per_lsb: int, rng) -> np.ndarray:
    p = chip.params
    vin = ramp_inputs(p, points_per_lsb)
    step = p.lsb / points_per_lsb
    counts = np.bincount(chip.convert(vin, rng=rng).codes, minlength=2 ** p.bits)
    edges = np.empty(2 ** p.bits)
    edges[0] = np.nan
    edges[1:] = input_span(p)[0] + step * np.cumsum(counts)[:-1]
    return edges


@dataclass(frozen=True, eq=False)
class Linearity:
    """DNL and INL (LSB, endpoint fit) indexed by code; lsb_fit (V); missing = codes of zero or negative width."""
    dnl: np.ndarray
    inl: np.ndarray
    lsb_fit: float
    missing: np.ndarray

    @property
    def dnl_worst(self) -> float:
        return float(np.nanmax(np.abs(self.dnl)))

    @property
    def inl_worst(self) -> float:
        return float(np.nanmax(np.abs(self.inl)))


def linearity(edges: np.ndarray) -> Linearity:
    """DNL and INL from edges (edges[k] = T_k, k = 1 .. N - 1, N = 2^bits) with the ENDPOINT fit:
    LSB_fit = (T_(N-1) - T_1) / (N - 2); DNL[k] = (T_(k+1) - T_k) / LSB_fit - 1 for k = 1 .. N - 2, and -1 for a code
    of zero or negative width (missing; a negative width is a non-monotonic transfer); INL[k] = (T_k - T_1) / LSB_fit
    - (k - 1) for k = 1 .. N - 1.
    """
    edges = np.asarray(edges, dtype=float)
    size = edges.size
    if size < 4 or size & (size - 1):
        raise SlopePairError(f"linearity: edges must have 2^bits entries (edges[k] = T_k), not {size}")
    t = edges[1:]
    lsb_fit = (t[-1] - t[0]) / (size - 2)
    if not (np.all(np.isfinite(t)) and lsb_fit > 0):
        raise SlopePairError("linearity: the edges must be finite with T_last > T_1")
    widths = np.diff(t)
    dnl = np.full(size, np.nan)
    dnl[1:-1] = np.maximum(widths / lsb_fit - 1, -1.0)
    inl = np.full(size, np.nan)
    inl[1:] = (t - t[0]) / lsb_fit - np.arange(size - 1)
    return Linearity(dnl, inl, float(lsb_fit), np.flatnonzero(widths <= 0) + 1)


def input_range(edges: np.ndarray, vdd: float) -> float:
    """The fraction of VDD over which the output tracks the input:
    (min(T_last + LSB_fit, VDD) - max(T_1 - LSB_fit, 0)) / VDD, LSB_fit of the endpoint fit. Ideal: 1.0, and the
    top plates' parasitic keeps it there (both nodes share g: no gain term, sar module docstring)."""
    edges = np.asarray(edges, dtype=float)
    lsb_fit = linearity(edges).lsb_fit
    return float((min(edges[-1] + lsb_fit, vdd) - max(edges[1] - lsb_fit, 0.0)) / vdd)


def spec_limits():
    """(DNL low, high), (INL low, high) of spec rows adc.dnl and adc.inl (the binding rows)."""
    rows = spec_table().rows
    return (rows["adc.dnl"].min, rows["adc.dnl"].max), (rows["adc.inl"].min, rows["adc.inl"].max)


@dataclass(frozen=True, eq=False)
class MonteCarlo:
    """Per-chip figures of `chips` chips drawn from `seed` (arrays of length chips). DNL and INL in LSB (endpoint
    fit), input_range in VDD; vos_n, vos_p in V at the comparator's inputs."""
    params: SarParams
    chips: int
    seed: int
    method: str
    vos_n: np.ndarray
    vos_p: np.ndarray
    dnl_min: np.ndarray
    dnl_max: np.ndarray
    inl_min: np.ndarray
    inl_max: np.ndarray
    dnl_mid: np.ndarray  # DNL of code 2^(bits-1) (128), where the halves hand over (`handover_code`)
    input_range: np.ndarray

    @property
    def dnl_worst(self) -> np.ndarray:
        """max |DNL| over the codes, per chip."""
        return np.maximum(np.abs(self.dnl_min), np.abs(self.dnl_max))

    @property
    def inl_worst(self) -> np.ndarray:
        return np.maximum(np.abs(self.inl_min), np.abs(self.inl_max))

    def mean_3sigma(self, values: np.ndarray):
        """(mean, 3 * sample sigma) of a per-chip figure (the spec's statistic)."""
        return float(np.mean(values)), float(3 * np.std(values, ddof=1))

    def dnl_yield(self) -> float:
        """Fraction of chips with every DNL within spec row adc.dnl."""
        return float(np.mean(self._passes("adc.dnl", self.dnl_min, self.dnl_max)))

    def binding_yield(self) -> float:
        """Fraction of chips with every DNL and every INL within the binding rows adc.dnl and adc.inl."""
        return float(np.mean(self._passes("adc.dnl", self.dnl_min, self.dnl_max)
                             & self._passes("adc.inl", self.inl_min, self.inl_max)))

    @staticmethod
    def _passes(row_id: str, lowest: np.ndarray, highest: np.ndarray) -> np.ndarray:
        """Per chip: the row's own limit test (spec Row.passes) holds for its lowest and its highest code."""
        row = spec_table().rows[row_id]
        return np.array([row.passes(low) and row.passes(high) for low, high in zip(lowest, highest)], dtype=bool)


def monte_carlo(params: SarParams, chips: int = 2000, seed: int = None, method: str = "exact",
                points_per_lsb: int = 16) -> MonteCarlo:
    """Draw `chips` chips of `params` (offsets ~ N(vos, vos_sigma) per half, every capacitor with unit_sigma) from
    numpy.random.default_rng(seed) (default: spec/spec.yaml's monte_carlo.seed) and measure each one's edges.
    'exact' leaves comparator noise out; 'ramp' (points_per_lsb points an LSB) converts with noise from the same rng.
    """
    seed = spec_table().seed if seed is None else seed
    if not (isinstance(chips, (int, np.integer)) and chips >= 2):
        raise SlopePairError(f"monte_carlo: chips must be an integer >= 2, not {chips!r}")
    rng = np.random.default_rng(seed)
    mid = handover_code(params.bits)
    figures = {name: np.empty(chips) for name in
               ("vos_n", "vos_p", "dnl_min", "dnl_max", "inl_min", "inl_max", "dnl_mid", "input_range")}
    for i in range(chips):
        chip = draw_chip(params, rng)
        edges = code_edges(chip, method, points_per_lsb, rng)
        lin = linearity(edges)
        figures["vos_n"][i], figures["vos_p"][i] = chip.vos_n, chip.vos_p
        figures["dnl_min"][i], figures["dnl_max"][i] = np.nanmin(lin.dnl), np.nanmax(lin.dnl)
        figures["inl_min"][i], figures["inl_max"][i] = np.nanmin(lin.inl), np.nanmax(lin.inl)
        figures["dnl_mid"][i] = lin.dnl[mid]
        figures["input_range"][i] = input_range(edges, params.vdd)
    return MonteCarlo(params, chips, seed, method, **figures)


def handover_code(bits: int) -> int:
    """The code whose width holds the halves' offset difference: code 2^(bits-1) (128), its lower edge decided by the
    nFET half (the MSB trial), its upper edge by the pFET half (the first code with MSB = 1 above the trial's):
    width LSB + (Vos,p - Vos,n) / g."""
    return 2 ** (bits - 1)


def offset_only_dnl_yield(sigma_diff_lsb: float, dnl_limit: float = 0.5) -> float:
    """P(|N(0, sigma)| <= limit): the DNL yield the mid-scale step alone would give (no DAC mismatch, no fit)."""
    return math.erf(dnl_limit / (sigma_diff_lsb * math.sqrt(2)))


REPORT_COLUMNS = ("corner", "view", "VDD", "sigma_diff", "at vin", "worst |DNL| mean +- 3s",
                  "worst |INL| mean +- 3s", "range worst", "DNL yield", "binding yield", "offset-only")


def report_row(corner: str, view: str, sigma_lsb: float, mc: MonteCarlo) -> tuple:
    """One corner's cells of the report (REPORT_COLUMNS) from its chips `mc`: each chip's worst |DNL| and worst |INL|
    as mean +- 3 sigma over the chips, the narrowest input range of any chip, the yields; sigma_lsb is the
    comparator's sigma(Vos,n - Vos,p) at its inputs, in LSB."""
    params = mc.params
    at_vin = sigma_lsb / params.g  # the comparator's offset difference referred to vin
    dnl_mean, dnl_3s = mc.mean_3sigma(mc.dnl_worst)
    inl_mean, inl_3s = mc.mean_3sigma(mc.inl_worst)
    return (corner, view, f"{params.vdd:.2f} V",
            f"{sigma_lsb * params.lsb * 1e3:.2f} mV = {sigma_lsb:.4f} LSB", f"{at_vin:.4f} LSB",
            f"{dnl_mean:.3f} +- {dnl_3s:.3f} LSB", f"{inl_mean:.3f} +- {inl_3s:.3f} LSB",
            f"{mc.input_range.min():.4f} VDD", f"{100 * mc.dnl_yield():.1f} %",
            f"{100 * mc.binding_yield():.1f} %", f"{100 * offset_only_dnl_yield(at_vin, spec_limits()[0][1]):.1f} %")


def report(corners=None, chips: int = 2000, seed: int = None, view: str = "worse") -> str:
    """What today's comparator figures (TODAY_COMPARATOR) imply for the converter, one block per CI corner."""
    seed = spec_table().seed if seed is None else seed
    corners = list(TODAY_WINDOWS) if corners is None else corners
    (d_lo, d_hi), (i_lo, i_hi) = spec_limits()
    lines = [
        f"SAR transfer from today's comparator figures (blocks/comparator/datasheet_ci_corners_200_draws.md), "
        f"{chips} chips a corner, seed {seed}, exact edges (no noise), endpoint fit.",
        f"DAC and hold: binary, 256 MIM units of {UNIT_W_UM:g} x {UNIT_L_UM:g} um each, drawn apart, sigma(dC/C) = "
        f"{100 * mim_unit_sigma():.3f} % a unit; top plates divided by g = {TODAY_DAC_G} (blocks/dac/README.md); "
        f"offsets at the comparator's inputs, means 0, referred to vin by 1/g; comparator windows {TODAY_WINDOWS} "
        f"(blocks/comparator/cm_window.md).",
        f"Yields: DNL = every DNL within [{d_lo:g}, {d_hi:g}] LSB (adc.dnl); binding = that and every INL within "
        f"[{i_lo:g}, {i_hi:g}] LSB (adc.inl).",
        "",
    ]
    header = REPORT_COLUMNS
    rows = []
    for corner in corners:
        chosen = today_view(corner) if view == "worse" else view
        params = today(corner, chosen)
        sigma_lsb = TODAY_COMPARATOR["cmp.offset_sigma_diff"][corner][chosen]
        rows.append(report_row(corner, chosen, sigma_lsb, monte_carlo(params, chips, seed)))
    widths = [max(len(str(r[i])) for r in rows + [header]) for i in range(len(header))]
    for row in [header] + rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append("")
    lines.append(f"sigma_diff: sigma(Vos,n - Vos,p) at the comparator's inputs; at vin: divided by g. offset-only = "
                 f"P(|N(0, sigma_diff / g)| <= {d_hi:g} LSB): the hand-over step (code "
                 f"{handover_code(spec_table().lsb_bits)}) alone, for comparison.")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.model.transfer", description=report.__doc__)
    parser.add_argument("--chips", type=int, default=2000, help="chips a corner (default 2000)")
    parser.add_argument("--seed", type=int, default=None, help="default: spec/spec.yaml monte_carlo.seed")
    parser.add_argument("--view", choices=TODAY_VIEWS, default="worse",
                        help="comparator view whose figures to use (default: the worse of the two per corner)")
    parser.add_argument("--corner", action="append", choices=list(TODAY_WINDOWS), help="repeatable; default all CI")
    args = parser.parse_args(argv)
    try:
        print(report(args.corner, args.chips, args.seed, args.view))
    except SlopePairError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return exc.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
