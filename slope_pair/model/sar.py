"""The 8-bit SAR: MSB-selected comparator half, capacitor DAC, comparator noise, the extrema-enhanced skip, mutants.

Conventions (every later transistor bench is compared with these):
  Comparator  inp = the held input vin, inn = the DAC output vdac. A half decides bit = 1 iff
              vin - vdac >= Vos_half + noise_half * z  (z ~ N(0, 1), one draw a decision). Vos has the sign of the
              comparator benches: the differential input inp - inn at which the decision flips. A tie (vin - vdac
              equal to the threshold exactly) decides 1, so the ideal transfer is code = floor(vin / LSB).
  Halves      The nFET half decides the MSB; sel = the register's MSB picks the half for the bits below it
              (sel = 1: nFET half). During the MSB trial that register bit holds its trial value 1, so the same
              rule sel = bit 7 of the trial word selects the nFET half for the MSB decision.
  Windows     A half decides only while its stronger input conducts: the nFET half for
              max(vin, vdac) >= window_n_low * VDD, the pFET half for min(vin, vdac) <= window_p_high * VDD (both
              inclusive); with inputs close together that is the common mode. Outside, the half gives no decision
              within the step (outp = outn = done = 0) and the SAR logic's bounded timeout loads the fixed bit
              `timeout_decision`. Ideal windows are (0, 1): always inside. The transistors follow this rule, not
              the mean of the inputs, at large differentials too (blocks/comparator/cm_window.md).
  DAC         Vdac(word) = VDD * sum_n b_n w_n with effective weights w_n (see `dac_weights`). Binary array:
              C_n = 2^n units and one termination unit (256 units for 8 bits); w_n = C_n / (C_total + C_p) with
              C_p = cp_ratio * C_total, the top-plate parasitic, which compresses the range to VDD / (1 + cp_ratio).
              Ideal: the transitions lie at k * LSB, LSB = VDD / 2^bits.
  Mismatch    Every capacitor of u unit areas is drawn as u + unit_sigma * sqrt(u) * z (area law: the sum of u
              independent unit draws), the bridge capacitor likewise at its own area. The kit's MIM model gives
              unit_sigma = 4.7e-3 / sqrt(W * L / um^2) (see `mim_unit_sigma`).
  Skip        The extrema-enhanced SAR of the thesis (section 7.2.2), its pseudo-code exactly: mode = 1 after a
              minimum (the new extremum is a maximum, >= the previous one), 0 after a maximum; extrema mode starts
              on. In extrema mode a bit whose previous value equals mode is skipped and loaded with mode (no DAC
              switching, no comparator clock); otherwise it is evaluated, and extrema mode ends when the decided
              bit equals mode. No previous extremum -> the full search. With offsets or noise the skip can give a
              code other than the full search's (it forces max >= previous code): that is the algorithm.
  Counts      steps = comparator decisions clocked; cap_units = the DAC capacitance switched, counted as the
              thesis counts it for Fig. 7.5: per evaluated step, the nominal capacitance of the bit under test,
              2^n units, whatever the array (binary or bridge).
"""
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import SlopePairError
from ..spec import project_spec as spec_table
from .sampler import MAX, MIN
from .waveform import VDD


MUTANTS = ("flipped_msb_select", "halved_msb_cap", "bit_order_swap", "stuck_bit", "comparator_polarity_swap")

# The 'stuck_bit' mutant: register bit 1 stuck at 1 (its flip-flop and the DAC line both read 1). Bit 1 because it
# toggles every 2 LSB, so any signal spanning more than a few LSB (tens of mV) crosses codes it corrupts, and the
# wrong trial levels move the upper decisions too: errors reach 2 LSB, beyond a within-1-LSB replay tolerance.
STUCK_BIT, STUCK_VALUE = 1, 1

DACS = ("binary", "bridge")

# sky130_fd_pr__cap_mim_m3_1 (models_capacitors.spice): C = Ca*W*L*(1 + AGAUSS*sw_mm_cmim/sqrt(W*L)),
# sw_mm_cmim = 4.7e-3 (models_global.spice), W and L in um.
MIM_MISMATCH = 4.7e-3
UNIT_W_UM = UNIT_L_UM = 4.0  # the DAC unit capacitor's plate, a design parameter (0.12 % per unit)


def mim_unit_sigma(w_um: float = UNIT_W_UM, l_um: float = UNIT_L_UM) -> float:
    """Relative sigma of one MIM unit capacitor of W x L um (the kit's mismatch model)."""
    return MIM_MISMATCH / np.sqrt(w_um * l_um)


# Comparator windows per CI corner: (window_n_low, window_p_high) as fractions of VDD, the edges measured at
# transistor level on the schematic, nominal devices (blocks/comparator/cm_window.md, made by
# slope_pair.benches.comparator_window: sel forced, 1/2 LSB inputs, right decision within the 500 ns step; and
# large-differential points that confirm the stronger-input rule of the module docstring). Past an edge the half
# gives no decision at all (outp = outn = done = 0). tests/test_model_sar.py reads the report and fails when an
# edge there differs from this table.
TODAY_WINDOWS = {
    "tt": (0.22891, 0.88203),
    "ss_cold": (0.30859, 0.71953),
    "ff_hot": (0.16953, 0.99609),
}

# Today's comparator offsets: blocks/comparator/datasheet_ci_corners_200_draws.md (200 draws a corner, seed 20261216),
# rows cmp.offset_sigma_n, cmp.offset_sigma_p (mV, worst of the two common modes) and cmp.offset_sigma_diff
# (LSB, Vos,n - Vos,p at mid-rail), each {corner: {view: figure as printed}}. tests/test_model_sar.py parses the
# datasheet and fails when a figure there differs from this table.
TODAY_COMPARATOR = {
    "cmp.offset_sigma_n": {"unit": "mV", "tt": {"schematic": 1.787, "extracted": 1.752},
                           "ss_cold": {"schematic": 1.713, "extracted": 1.565},
                           "ff_hot": {"schematic": 1.678, "extracted": 1.744}},
    "cmp.offset_sigma_p": {"unit": "mV", "tt": {"schematic": 1.877, "extracted": 1.978},
                           "ss_cold": {"schematic": 1.764, "extracted": 1.887},
                           "ff_hot": {"schematic": 1.768, "extracted": 2.065}},
    "cmp.offset_sigma_diff": {"unit": "LSB", "tt": {"schematic": 0.3289, "extracted": 0.3511},
                              "ss_cold": {"schematic": 0.3757, "extracted": 0.3788},
                              "ff_hot": {"schematic": 0.2915, "extracted": 0.2879}},
}
TODAY_VIEWS = ("schematic", "extracted", "worse")


@dataclass(frozen=True)
class SarParams:
    """A SAR design and the spread of its chips. Voltages in V; capacitances in unit capacitors.

    vos_n, vos_p are the offsets' means and vos_sigma_n, vos_sigma_p their chip-to-chip sigmas; unit_sigma the
    relative sigma of one unit capacitor; `seed` draws one chip (`draw_chip`). noise_n, noise_p: comparator noise,
    V rms per decision, drawn from noise_seed unless `convert` is given an rng.
    dac = 'binary' (C_n = 2^n and a termination unit) or 'bridge' (the thesis's 4+4 array, see `dac_weights`);
    bridge_error: relative error of the bridge capacitor; cp_lsb_ratio: the bridge's LSB-side top-plate parasitic
    as a fraction of its LSB sub-array (2^(bits/2) units incl. termination). cp_ratio: the output's top-plate
    parasitic as a fraction of the array's total capacitance seen from the output.
    mutant: None or one of MUTANTS.
    """
    vdd: float = VDD  # the spec's nominal supply
    bits: int = spec_table().lsb_bits
    dac: str = "binary"
    unit_sigma: float = 0.0
    cp_ratio: float = 0.0
    bridge_error: float = 0.0
    cp_lsb_ratio: float = 0.0
    vos_n: float = 0.0
    vos_p: float = 0.0
    vos_sigma_n: float = 0.0
    vos_sigma_p: float = 0.0
    noise_n: float = 0.0
    noise_p: float = 0.0
    noise_seed: int = 0
    window_n_low: float = 0.0
    window_p_high: float = 1.0
    timeout_decision: int = 0
    mutant: str = None
    seed: int = 0

    def __post_init__(self):
        if not (isinstance(self.bits, (int, np.integer)) and 2 <= self.bits <= 16):
            raise SlopePairError(f"SarParams: bits must be an integer 2..16, not {self.bits!r}")
        if self.dac not in DACS:
            raise SlopePairError(f"SarParams: dac must be one of {', '.join(DACS)}, not {self.dac!r}")
        if self.mutant is not None and self.mutant not in MUTANTS:
            raise SlopePairError(f"SarParams: unknown mutant {self.mutant!r} (known: {', '.join(MUTANTS)})")
        if not self.vdd > 0:
            raise SlopePairError(f"SarParams: vdd must be positive, not {self.vdd!r}")
        for name in ("unit_sigma", "cp_ratio", "cp_lsb_ratio", "vos_sigma_n", "vos_sigma_p", "noise_n", "noise_p"):
            if not getattr(self, name) >= 0:
                raise SlopePairError(f"SarParams: {name} must be >= 0, not {getattr(self, name)!r}")
        if not self.bridge_error > -1:
            raise SlopePairError(f"SarParams: bridge_error must be > -1, not {self.bridge_error!r}")
        if not (0 <= self.window_n_low <= 1 and 0 <= self.window_p_high <= 1):
            raise SlopePairError("SarParams: windows are fractions of VDD in 0..1")
        if self.timeout_decision not in (0, 1):
            raise SlopePairError(f"SarParams: timeout_decision must be 0 or 1, not {self.timeout_decision!r}")

    @property
    def lsb(self) -> float:
        """The ideal LSB, VDD / 2^bits."""
        return self.vdd / 2 ** self.bits

    def with_(self, **changes) -> "SarParams":
        return replace(self, **changes)


def nominal_caps(params: SarParams) -> np.ndarray:
    """The array's nominal capacitors in units, index = bit, then the termination (then, for the bridge, C_b).

    binary: C_n = 2^n, termination 1. bridge (L = bits // 2 LSB-side bits): LSB side C_n = 2^n (n < L), MSB side
    C_n = 2^(n - L), termination 1 on the LSB side, C_b = 2^L / (2^L - 1) * (1 + bridge_error).
    'halved_msb_cap' halves the MSB capacitor (also in every total).
    """
    bits = params.bits
    if params.dac == "binary":
        caps = [2.0 ** n for n in range(bits)] + [1.0]
    else:
        low = bits // 2
        caps = [2.0 ** (n if n < low else n - low) for n in range(bits)] + [1.0]
        caps.append(2.0 ** low / (2.0 ** low - 1) * (1 + params.bridge_error))
    caps = np.array(caps)
    if params.mutant == "halved_msb_cap":
        caps[bits - 1] /= 2
    return caps


def dac_weights(params: SarParams, caps: np.ndarray) -> np.ndarray:
    """Effective weight w_n of each bit (fraction of VDD): Vdac = VDD * sum_n b_n w_n.

    binary: w_n = C_n / ((1 + cp_ratio) * (sum_n C_n + C_term)).
    bridge: the LSB node sees C_L = sum_{n<L} C_n + C_term + cp_lsb_ratio * 2^L; from the output the LSB array
    and C_b in series count s = C_b C_L / (C_b + C_L); with C_M = sum_{n>=L} C_n and D = (1 + cp_ratio)(C_M + s):
        w_n = C_n / D                        (MSB side, n >= L)
        w_n = C_n * C_b / (C_b + C_L) / D    (LSB side, n < L)
    Ideal bridge (C_b = 16/15, C_L = 16, s = 1, D = 16): each LSB-side bit weighs 1/16 of its MSB-side twin and
    w_n = 2^n / 256, the binary array's weights.
    """
    bits = params.bits
    if params.dac == "binary":
        return caps[:bits] / ((1 + params.cp_ratio) * caps.sum())
    low = bits // 2
    c_b = caps[bits + 1]
    c_l = caps[:low].sum() + caps[bits] + params.cp_lsb_ratio * 2.0 ** low
    c_m = caps[low:bits].sum()
    denom = (1 + params.cp_ratio) * (c_m + c_b * c_l / (c_b + c_l))
    weights = caps[:bits] / denom
    weights[:low] *= c_b / (c_b + c_l)
    return weights


def _reverse_bits(words: np.ndarray, bits: int) -> np.ndarray:
    out = np.zeros_like(words)
    for n in range(bits):
        out |= ((words >> n) & 1) << (bits - 1 - n)
    return out


@dataclass(frozen=True, eq=False)
class Conversion:
    """codes, comparator decisions clocked (steps) and DAC capacitance switched (units) per conversion."""
    codes: np.ndarray
    steps: np.ndarray
    cap_units: np.ndarray


@dataclass(frozen=True, eq=False)
class Chip:
    """One drawn chip: its capacitors (units, layout of `nominal_caps`), its two offsets (V), and the DAC levels."""
    params: SarParams
    caps: np.ndarray
    vos_n: float
    vos_p: float
    levels: np.ndarray = field(repr=False)  # levels[word] = Vdac for the word the register drives (mutants included)

    @property
    def lsb(self) -> float:
        return self.params.lsb

    def n_half(self, words: np.ndarray) -> np.ndarray:
        """True where the nFET half decides the trial `words`: sel = the register's MSB (inverted by the mutant)."""
        sel = (np.asarray(words) >> (self.params.bits - 1)) & 1
        return sel == (0 if self.params.mutant == "flipped_msb_select" else 1)

    def force(self, words: np.ndarray) -> np.ndarray:
        """The register as it reads: the 'stuck_bit' mutant forces bit STUCK_BIT to STUCK_VALUE."""
        if self.params.mutant != "stuck_bit":
            return words
        return words | (1 << STUCK_BIT) if STUCK_VALUE else words & ~(1 << STUCK_BIT)

    def convert(self, vin, prev_code=None, prev_kind=None, rng=None) -> Conversion:
        """Convert held inputs `vin` (V, any shape); vectorised over all of them.

        prev_code, prev_kind (scalars or arrays broadcast to vin): the previous extremum's code and kind (MAX +1,
        MIN -1, 0 = none) switch on the extrema-enhanced skip; None = full search. rng: the comparator-noise
        generator (default numpy.random.default_rng(params.noise_seed)); one normal draw a conversion and bit.
        """
        vin = np.asarray(vin, dtype=float)
        return self._search(vin.ravel(), *_previous(self.params, vin, prev_code, prev_kind),
                            self._noise_draws(vin.size, rng), vin.shape)

    def _noise_draws(self, count: int, rng):
        if self.params.noise_n == 0 and self.params.noise_p == 0:
            return None
        rng = np.random.default_rng(self.params.noise_seed) if rng is None else rng
        return rng.standard_normal((count, self.params.bits))

    def _search(self, vin, prev, kind, z, shape) -> Conversion:
        p = self.params
        top = p.bits - 1
        code = np.zeros(vin.size, dtype=np.int64)
        steps = np.zeros(vin.size, dtype=np.int64)
        cap_units = np.zeros(vin.size, dtype=float)
        # Extrema mode per conversion; mode = 1 after a minimum (the new maximum is >= it), 0 after a maximum.
        extrema = kind != 0
        mode = (kind == MIN).astype(np.int64)
        for step, n in enumerate(range(top, -1, -1)):
            skipped = extrema & (((prev >> n) & 1) == mode)
            word = self.force(code | (1 << n))
            vdac = self.levels[word]
            n_half = self.n_half(word)
            threshold = vdac + np.where(n_half, self.vos_n, self.vos_p)
            if z is not None:
                threshold = threshold + np.where(n_half, p.noise_n, p.noise_p) * z[:, step]
            decided = vin >= threshold
            if p.mutant == "comparator_polarity_swap":
                decided = ~decided  # outp and outn swapped
            bit = np.where(in_window(p, n_half, vin, vdac), decided.astype(np.int64), p.timeout_decision)
            bit = np.where(skipped, mode, bit)
            evaluated = ~skipped
            extrema &= ~(evaluated & (bit == mode))
            code = self.force(code | (bit << n))
            steps += evaluated
            cap_units += evaluated * 2.0 ** n
        return Conversion(code.reshape(shape), steps.reshape(shape), cap_units.reshape(shape))


def in_window(params: SarParams, n_half, a, b) -> np.ndarray:
    """True where the selected half decides inputs a, b (V): the stronger-input rule of the module docstring, the nFET
    half while max(a, b) >= window_n_low * VDD, the pFET half while min(a, b) <= window_p_high * VDD."""
    return np.where(n_half, np.maximum(a, b) >= params.window_n_low * params.vdd,
                    np.minimum(a, b) <= params.window_p_high * params.vdd)


def _previous(params: SarParams, vin: np.ndarray, prev_code, prev_kind):
    """prev_code and prev_kind as flat int arrays the size of vin (kind 0 = no previous extremum)."""
    if prev_code is None and prev_kind is None:
        zeros = np.zeros(vin.size, dtype=np.int64)
        return zeros, zeros
    if prev_code is None or prev_kind is None:
        raise SlopePairError("convert: give both prev_code and prev_kind, or neither")
    prev = np.broadcast_to(np.asarray(prev_code), vin.shape).ravel().astype(np.int64)
    kind = np.broadcast_to(np.asarray(prev_kind), vin.shape).ravel().astype(np.int64)
    if prev.size and (prev.min() < 0 or prev.max() >= 2 ** params.bits):
        raise SlopePairError(f"convert: prev_code must be a code 0..{2 ** params.bits - 1}")
    if not np.isin(kind, (MAX, MIN, 0)).all():
        raise SlopePairError(f"convert: prev_kind must be {MAX} (max), {MIN} (min) or 0 (none)")
    return prev, kind


def draw_chip(params: SarParams, rng=None) -> Chip:
    """One chip of `params`: Vos,n, Vos,p, then every capacitor, drawn in that order from rng
    (default numpy.random.default_rng(params.seed)). With zero sigmas it is the nominal chip."""
    rng = np.random.default_rng(params.seed) if rng is None else rng
    vos_n = params.vos_n + params.vos_sigma_n * rng.standard_normal()
    vos_p = params.vos_p + params.vos_sigma_p * rng.standard_normal()
    caps = nominal_caps(params)
    caps = caps + params.unit_sigma * np.sqrt(caps) * rng.standard_normal(caps.size)
    weights = dac_weights(params, caps)
    words = np.arange(2 ** params.bits)
    if params.mutant == "bit_order_swap":
        lines = _reverse_bits(words, params.bits)  # trial bit n drives the capacitor of bit (bits - 1 - n)
    else:
        lines = words
    bit_matrix = (lines[:, None] >> np.arange(params.bits)) & 1
    levels = params.vdd * (bit_matrix @ weights)
    return Chip(params, caps, float(vos_n), float(vos_p), levels)


def as_chip(sar) -> Chip:
    """A Chip as given, or the chip SarParams draws from its own seed."""
    if isinstance(sar, Chip):
        return sar
    if isinstance(sar, SarParams):
        return draw_chip(sar)
    raise SlopePairError(f"expected SarParams or Chip, not {type(sar).__name__}")


def convert(sar, vin, prev_code=None, prev_kind=None, rng=None) -> Conversion:
    """`Chip.convert` for SarParams (its seed's chip) or a Chip."""
    return as_chip(sar).convert(vin, prev_code, prev_kind, rng)


def convert_sequence(sar, v, kind, skip: bool = True, rng=None) -> Conversion:
    """Convert a sequence of extrema (held v, kind +1/-1, time order, e.g. Events.v and Events.kind), each with the
    previous event's code and kind when `skip` (the first event: full search).

    The noise draws are fixed up front (one per event and bit), then the skip is solved as a fixed point: event i
    depends only on events before it, so iterating from the full-search codes settles after at most len(v) rounds,
    usually one or two.
    """
    chip = as_chip(sar)
    v = np.asarray(v, dtype=float).ravel()
    kind = np.asarray(kind).ravel().astype(np.int64)
    if kind.shape != v.shape:
        raise SlopePairError(f"convert_sequence: {v.size} values but {kind.size} kinds")
    if not np.isin(kind, (MAX, MIN)).all():
        raise SlopePairError(f"convert_sequence: every kind must be {MAX} (max) or {MIN} (min)")
    z = chip._noise_draws(v.size, rng)
    none = np.zeros(v.size, dtype=np.int64)
    result = chip._search(v, none, none, z, v.shape)
    if not skip or v.size < 2:
        return result
    prev_kind = np.concatenate(([0], kind[:-1]))
    for _ in range(v.size):
        prev = np.concatenate(([0], result.codes[:-1]))
        again = chip._search(v, prev, prev_kind, z, v.shape)
        if np.array_equal(again.codes, result.codes):
            return again
        result = again
    raise AssertionError("the skip's fixed point did not settle")  # impossible: each round fixes one more event


def today(corner: str, view: str = "worse") -> SarParams:
    """SarParams of today's comparator at a CI corner: that corner's VDD (spec/spec.yaml), offset sigmas from
    TODAY_COMPARATOR, windows from TODAY_WINDOWS, binary DAC of W x L = UNIT_W_UM x UNIT_L_UM MIM units.

    view: 'schematic', 'extracted' or 'worse' (the view with the larger sigma(Vos,n - Vos,p) at that corner).
    sigma(Vos,n - Vos,p) is the datasheet's mid-rail figure, in the spec's LSB at that corner's VDD; it is split into
    sigma_n, sigma_p in the ratio of the per-half rows (the halves are independent: sigma_n^2 + sigma_p^2 =
    sigma_diff^2). Offset means are 0 (the measured systematic offset is below 0.05 LSB).
    """
    if corner not in TODAY_WINDOWS:
        raise SlopePairError(f"today: unknown corner {corner!r} (known: {', '.join(TODAY_WINDOWS)})")
    if view not in TODAY_VIEWS:
        raise SlopePairError(f"today: view must be one of {', '.join(TODAY_VIEWS)}, not {view!r}")
    view = today_view(corner) if view == "worse" else view
    vdd = spec_table().corners[corner].vdd
    sigma_diff = TODAY_COMPARATOR["cmp.offset_sigma_diff"][corner][view] * spec_table().lsb(vdd)
    s_n = TODAY_COMPARATOR["cmp.offset_sigma_n"][corner][view]
    s_p = TODAY_COMPARATOR["cmp.offset_sigma_p"][corner][view]
    window_n_low, window_p_high = TODAY_WINDOWS[corner]
    return SarParams(vdd=vdd, unit_sigma=mim_unit_sigma(),
                     vos_sigma_n=sigma_diff * s_n / np.hypot(s_n, s_p),
                     vos_sigma_p=sigma_diff * s_p / np.hypot(s_n, s_p),
                     window_n_low=window_n_low, window_p_high=window_p_high)


def today_view(corner: str) -> str:
    """The view with the larger sigma(Vos,n - Vos,p) at a corner."""
    figures = TODAY_COMPARATOR["cmp.offset_sigma_diff"][corner]
    return max(("schematic", "extracted"), key=lambda view: figures[view])
