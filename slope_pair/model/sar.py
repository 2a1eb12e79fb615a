"""The 8-bit SAR: the DAC and the hold array of issue 8, the comparator pair with its selected half, comparator
noise, the extrema-enhanced skip.

Conventions (every later transistor bench is compared with these; blocks/dac/README.md, "The input range by
construction", "The comparator's side", "Ports and behaviour"):
  Nodes       Two arrays, both top plates reset to VDD: the DAC (every bottom plate at VDD; a bit set puts its
              bottom plates at VSS) and the hold array (bottom plate at vin while tracking, at VSS after the sample).
              Each top plate carries the same fixed parasitic C_p = top_plate_cp * C_total (C_total the DAC's nominal
              capacitance seen from its top plate), so the comparator sees
                  inp = vdac'  = VDD - VDD q_D(word) / (C_D + C_p)     (q_D: the set bits' capacitance)
                  inn = vhold' = VDD - vin Q_H / (C_H + C_p)           (Q_H = C_H: every hold unit switches)
              Nominal: vdac' = VDD - g VDD word / 2^bits and vhold' = VDD - g vin with one g = C_total / (C_total +
              C_p), so both fall as vin and the code rise and the trial levels, referred to vin, carry NO gain term:
              the code edges lie at vin = VDD sum_i b_i C_i / C_H (C_H the hold array's own drawn units) and the range
              is the full 0 .. VDD whatever C_p. Chip.levels[word] is that input-referred trial level (the input at
              which vhold' = vdac'), Chip.g the hold node's division Q_H / (C_H + C_p), Chip.vdac[word] the DAC
              node's voltage (vdac' above).
  Comparator  A half decides outp = 1 iff inp - inn = vdac' - vhold' >= Vos_half + noise_half * z (z ~ N(0, 1), one
              draw a decision) and outp is the bit. Vos has the sign of the comparator benches: the differential
              input inp - inn at which the decision flips. Offsets and noise act at the comparator's inputs, so
              referred to vin they are divided by g: bit = 1 iff vin >= levels[word] + (Vos + noise z) / g. A tie
              decides 1, so the ideal transfer is code = floor(vin / LSB).
  Halves      The nFET half decides the MSB (its trial level VDD (1 - g/2) = 0.58 VDD today: sel forced to 1).
              After it sel = NOT MSB of the register (sel = 1: nFET half): the comparator's inputs fall as vin rises,
              so the nFET half works the upper half of the voltages the comparator sees, which is the lower half of
              the input codes (MSB = 0), and the pFET half the lower half of those voltages (MSB = 1).
  Windows     A half decides only while its stronger input conducts, judged on the comparator's actual input
              voltages (vdac', vhold') against the measured edges (fractions of VDD at the comparator's inputs): the
              nFET half for max(vdac', vhold') >= window_n_low * VDD, the pFET half for min(vdac', vhold') <=
              window_p_high * VDD (both inclusive); with inputs close together that is the common mode. Outside, the
              half gives no decision within the step (outp = outn = done = 0) and the SAR logic's bounded timeout
              loads the fixed bit `timeout_decision`. Ideal windows are (0, 1): always inside. The transistors
              follow this rule, not the mean of the inputs, at large differentials too
              (blocks/comparator/cm_window.md).
  DAC         Binary array: C_n = 2^n units and one dummy unit whose bottom plate stays at VDD (256 units for 8
              bits); the hold array is a second array of the same units, drawn apart, every unit on its bottom plate.
              The 4+4 bridge (the thesis's) and its hold copy are kept for comparison (see `array_charges`).
  Mismatch    Every capacitor of u unit areas is drawn as u + unit_sigma * sqrt(u) * z (area law: the sum of u
              independent unit draws), the bridge capacitor likewise at its own area, the DAC's and the hold array's
              independently. The kit's MIM model gives unit_sigma = 4.7e-3 / sqrt((W + 0.15) (L + 0.15)), W and L in
              um (the effective area; see `mim_unit_sigma`). C_p is fixed: the same on both nodes, not drawn.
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


DACS = ("binary", "bridge")

# sky130_fd_pr__cap_mim_m3_1 in the combined library (models_capacitors.spice): C = ca (W + dw)(L + dw)
# (1 + AGAUSS sw_mm_cmim / sqrt((W + dw)(L + dw))), sw_mm_cmim = 4.7e-3 (models_global.spice), dw = 0.15 um
# (sw_cap_mim_dw), W and L in um: the mismatch scales with the effective area, edge term included.
MIM_MISMATCH = 4.7e-3
MIM_DW_UM = 0.15
# The DAC's unit (blocks/dac/README.md, "The choice"): 1.25 x 1.25 um, 3.92 fF, 0.336 % a unit (the README's check: 32
# units, 40 draws of tt_mm gave 0.346 %).
UNIT_W_UM = UNIT_L_UM = 1.25

# Each top plate's parasitic C_p / C_total per CI corner, from the DAC bench's measured division g = C_total / (C_total
# + C_p) on the schematic with the comparator's input as a 180 fF capacitor on each node (blocks/dac/README.md,
# "Results": g = 0.8463 / 0.8462 / 0.8464 at tt / ss_cold / ff_hot). The top-plate wiring over the array adds about
# 30 fF by estimate (C_p / C_total about 0.21, g 0.83) until the extracted DAC is measured. g sets only where the
# comparator's inputs sit and how large its offsets and noise are referred to vin; the code edges do not move.
TODAY_DAC_G = {"tt": 0.8463, "ss_cold": 0.8462, "ff_hot": 0.8464}


def mim_unit_sigma(w_um: float = UNIT_W_UM, l_um: float = UNIT_L_UM) -> float:
    """Relative sigma of one MIM unit capacitor of W x L um (the kit's mismatch model, on the effective area)."""
    return MIM_MISMATCH / np.sqrt((w_um + MIM_DW_UM) * (l_um + MIM_DW_UM))


def cp_from_g(g: float) -> float:
    """C_p / C_total of a top plate whose division is g = C_total / (C_total + C_p)."""
    return 1.0 / g - 1.0


# Comparator windows per CI corner: (window_n_low, window_p_high) as fractions of VDD at the comparator's inputs, the
# edges measured at transistor level on the schematic, nominal devices (blocks/comparator/cm_window.md, made by
# slope_pair.benches.comparator_window: sel forced, 1/2 LSB inputs, right decision within the 500 ns step; and
# large-differential points that confirm the stronger-input rule of the module docstring). Past an edge the half
# gives no decision at all (outp = outn = done = 0). tests/test_model_sar.py reads the report and fails when an
# edge there differs from this table. The comparator's inputs span VDD (1 - g) .. VDD (0.15 .. 1.0 VDD today), so the
# nFET half's edge could bind only above vin = (1 - window_n_low) VDD / g and the pFET half's only below
# (1 - window_p_high) VDD / g; with the halves chosen right neither is reached at any CI corner.
TODAY_WINDOWS = {
    "tt": (0.23984, 0.87109),
    "ss_cold": (0.31953, 0.70859),
    "ff_hot": (0.18047, 0.98516),
}

# Today's comparator offsets: blocks/comparator/datasheet_ci_corners_200_draws.md (200 draws a corner, seed 20261216),
# rows cmp.offset_sigma_n, cmp.offset_sigma_p (mV, worst of the two common modes) and cmp.offset_sigma_diff
# (LSB, Vos,n - Vos,p at mid-rail), each {corner: {view: figure as printed}}, at the comparator's inputs.
# tests/test_model_sar.py parses the datasheet and fails when a figure there differs from this table.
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

    vos_n, vos_p are the offsets' means and vos_sigma_n, vos_sigma_p their chip-to-chip sigmas, at the comparator's
    inputs; unit_sigma the relative sigma of one unit capacitor; `seed` draws one chip (`draw_chip`). noise_n,
    noise_p: comparator noise at its inputs, V rms per decision, drawn from noise_seed unless `convert` is given an
    rng. top_plate_cp: C_p / C_total, the fixed parasitic of each top plate (the same on both nodes); it sets
    g = 1 / (1 + top_plate_cp) and no gain (module docstring).
    dac = 'binary' (C_n = 2^n and a dummy unit) or 'bridge' (the thesis's 4+4 array, see `array_charges`), the hold
    array a copy of the same kind; bridge_error: relative error of the bridge capacitor; cp_lsb_ratio: the bridge's
    LSB-side node parasitic as a fraction of its LSB sub-array (2^(bits/2) units incl. termination).
    """
    vdd: float = VDD  # the spec's nominal supply
    bits: int = spec_table().lsb_bits
    dac: str = "binary"
    unit_sigma: float = 0.0
    top_plate_cp: float = 0.0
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
    seed: int = 0

    def __post_init__(self):
        if not (isinstance(self.bits, (int, np.integer)) and 2 <= self.bits <= 16):
            raise SlopePairError(f"SarParams: bits must be an integer 2..16, not {self.bits!r}")
        if self.dac not in DACS:
            raise SlopePairError(f"SarParams: dac must be one of {', '.join(DACS)}, not {self.dac!r}")
        if not self.vdd > 0:
            raise SlopePairError(f"SarParams: vdd must be positive, not {self.vdd!r}")
        for name in ("unit_sigma", "top_plate_cp", "cp_lsb_ratio", "vos_sigma_n", "vos_sigma_p", "noise_n",
                     "noise_p"):
            if not getattr(self, name) >= 0:
                raise SlopePairError(f"SarParams: {name} must be >= 0, not {getattr(self, name)!r}")
        if not np.isfinite(self.top_plate_cp):
            raise SlopePairError(f"SarParams: top_plate_cp must be finite, not {self.top_plate_cp!r}")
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

    @property
    def g(self) -> float:
        """The nominal top-plate division C_total / (C_total + C_p) of both nodes."""
        return 1.0 / (1.0 + self.top_plate_cp)

    def with_(self, **changes) -> "SarParams":
        return replace(self, **changes)


def nominal_caps(params: SarParams, array: str = "dac") -> np.ndarray:
    """An array's nominal capacitors in units, index = bit, then the termination (then, for the bridge, C_b).

    binary: C_n = 2^n, termination 1 (the DAC's dummy). bridge (L = bits // 2 LSB-side bits): LSB side C_n = 2^n
    (n < L), MSB side C_n = 2^(n - L), termination 1 on the LSB side, C_b = 2^L / (2^L - 1) * (1 + bridge_error).
    array = 'dac' or 'hold' (the hold array: the same capacitors, every one on the hold's bottom plate).
    """
    if array not in ("dac", "hold"):
        raise SlopePairError(f"nominal_caps: array must be 'dac' or 'hold', not {array!r}")
    bits = params.bits
    if params.dac == "binary":
        caps = [2.0 ** n for n in range(bits)] + [1.0]
    else:
        low = bits // 2
        caps = [2.0 ** (n if n < low else n - low) for n in range(bits)] + [1.0]
        caps.append(2.0 ** low / (2.0 ** low - 1) * (1 + params.bridge_error))
    return np.array(caps)


def array_charges(params: SarParams, caps: np.ndarray):
    """(q, c_top): q[n] the charge each capacitor's bottom plate moves onto the top plate per volt (units; index = bit,
    then the termination), c_top the array's capacitance seen from its top plate (units), parasitic C_p excluded.

    binary: q_n = C_n, c_top = sum of every capacitor.
    bridge: the LSB node sees C_L = sum_{n<L} C_n + C_term + cp_lsb_ratio * 2^L; from the top the LSB array and C_b
    in series count s = C_b C_L / (C_b + C_L), so c_top = C_M + s (C_M = sum_{n>=L} C_n) and
        q_n = C_n                          (MSB side, n >= L)
        q_n = C_n * C_b / (C_b + C_L)      (LSB side, n < L, and the termination)
    Ideal bridge (C_b = 16/15, C_L = 16, s = 1, c_top = 16): each LSB-side bit weighs 1/16 of its MSB-side twin, and
    q / c_top are the binary array's weights.
    """
    bits = params.bits
    if params.dac == "binary":
        return caps[:bits + 1].copy(), float(caps.sum())
    low = bits // 2
    c_b = caps[bits + 1]
    c_l = caps[:low].sum() + caps[bits] + params.cp_lsb_ratio * 2.0 ** low
    q = caps[:bits + 1].copy()
    q[:low] *= c_b / (c_b + c_l)
    q[bits] *= c_b / (c_b + c_l)
    return q, float(caps[low:bits].sum() + c_b * c_l / (c_b + c_l))


def dac_weights(params: SarParams, caps: np.ndarray) -> np.ndarray:
    """The DAC's own weight w_n of each bit, q_n / c_top (`array_charges`): vdac' = VDD - g VDD sum_n b_n w_n for the
    nominal g; binary: w_n = C_n / (sum_n C_n + C_dummy)."""
    q, c_top = array_charges(params, caps)
    return q[:params.bits] / c_top


def top_plate_cp_units(params: SarParams) -> float:
    """C_p in units: top_plate_cp times the nominal DAC's capacitance seen from its top (the parasitic belongs to the
    node: a chip's drawn capacitors do not change it)."""
    return params.top_plate_cp * array_charges(params, nominal_caps(params))[1]


@dataclass(frozen=True, eq=False)
class Conversion:
    """codes, comparator decisions clocked (steps) and DAC capacitance switched (units) per conversion."""
    codes: np.ndarray
    steps: np.ndarray
    cap_units: np.ndarray


@dataclass(frozen=True, eq=False)
class Chip:
    """One drawn chip: its DAC and hold capacitors (units, layout of `nominal_caps`), its two offsets (V, at the
    comparator's inputs), the hold node's division g, and per word the register drives the input-referred trial
    level and the DAC node's voltage (module docstring)."""
    params: SarParams
    caps: np.ndarray
    hold_caps: np.ndarray
    vos_n: float
    vos_p: float
    g: float
    levels: np.ndarray = field(repr=False)  # levels[word]: vin at which vhold' = vdac'(word)
    vdac: np.ndarray = field(repr=False)  # vdac[word]: the DAC node's voltage vdac' (V), the comparator's inp

    @property
    def lsb(self) -> float:
        return self.params.lsb

    def vhold(self, vin) -> np.ndarray:
        """The hold node's voltage vhold' = VDD - g vin (V), the comparator's inn."""
        return self.params.vdd - self.g * np.asarray(vin, dtype=float)

    def n_half(self, words: np.ndarray, trial_bit) -> np.ndarray:
        """True where the nFET half decides the trial of bit `trial_bit` (scalar or array) on the register `words`:
        sel forced to 1 for the MSB trial, sel = NOT the register's MSB after it."""
        top = self.params.bits - 1
        msb = (np.asarray(words) >> top) & 1
        sel = np.where(np.asarray(trial_bit) == top, 1, 1 - msb)
        return sel == 1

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
        vhold = self.vhold(vin)
        # Extrema mode per conversion; mode = 1 after a minimum (the new maximum is >= it), 0 after a maximum.
        extrema = kind != 0
        mode = (kind == MIN).astype(np.int64)
        for step, n in enumerate(range(top, -1, -1)):
            skipped = extrema & (((prev >> n) & 1) == mode)
            word = code | (1 << n)
            n_half = self.n_half(word, n)
            # The comparator's offset and noise, at its inputs, referred to vin through the hold node's division.
            at_inputs = np.where(n_half, self.vos_n, self.vos_p)
            if z is not None:
                at_inputs = at_inputs + np.where(n_half, p.noise_n, p.noise_p) * z[:, step]
            decided = vin >= self.levels[word] + at_inputs / self.g
            bit = np.where(in_window(p, n_half, self.vdac[word], vhold), decided.astype(np.int64),
                           p.timeout_decision)
            bit = np.where(skipped, mode, bit)
            evaluated = ~skipped
            extrema &= ~(evaluated & (bit == mode))
            code = code | (bit << n)
            steps += evaluated
            cap_units += evaluated * 2.0 ** n
        return Conversion(code.reshape(shape), steps.reshape(shape), cap_units.reshape(shape))


def in_window(params: SarParams, n_half, a, b) -> np.ndarray:
    """True where the selected half decides with its inputs at a, b (V, the comparator's actual input voltages): the
    stronger-input rule of the module docstring, the nFET half while max(a, b) >= window_n_low * VDD, the pFET half
    while min(a, b) <= window_p_high * VDD."""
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
    """One chip of `params`: Vos,n, Vos,p, every DAC capacitor, then every hold capacitor, drawn in that order from rng
    (default numpy.random.default_rng(params.seed)). With zero sigmas it is the nominal chip.

    From the charge on the two floating top plates (module docstring), with q, c_top of `array_charges` and C_p of
    `top_plate_cp_units`:
        vdac'(word) = VDD - VDD q_D(word) / (c_D + C_p),    g = Q_H / (c_H + C_p),
        levels(word) = VDD (q_D(word) / Q_H) (c_H + C_p) / (c_D + C_p)
    written so that equal arrays give levels = VDD q_D(word) / Q_H exactly, whatever C_p.
    """
    rng = np.random.default_rng(params.seed) if rng is None else rng
    vos_n = params.vos_n + params.vos_sigma_n * rng.standard_normal()
    vos_p = params.vos_p + params.vos_sigma_p * rng.standard_normal()
    caps = nominal_caps(params, "dac")
    caps = caps + params.unit_sigma * np.sqrt(caps) * rng.standard_normal(caps.size)
    hold_caps = nominal_caps(params, "hold")
    hold_caps = hold_caps + params.unit_sigma * np.sqrt(hold_caps) * rng.standard_normal(hold_caps.size)
    c_p = top_plate_cp_units(params)
    q_dac, c_dac = array_charges(params, caps)
    q_hold, c_hold = array_charges(params, hold_caps)
    charge_hold = float(q_hold.sum())
    words = np.arange(2 ** params.bits)
    bit_matrix = (words[:, None] >> np.arange(params.bits)) & 1
    switched = bit_matrix @ q_dac[:params.bits]
    levels = params.vdd * (switched / charge_hold) * ((c_hold + c_p) / (c_dac + c_p))
    vdac = params.vdd - params.vdd * switched / (c_dac + c_p)
    return Chip(params, caps, hold_caps, float(vos_n), float(vos_p), charge_hold / (c_hold + c_p), levels, vdac)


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
    """SarParams of today's converter at a CI corner: that corner's VDD (spec/spec.yaml), offset sigmas from
    TODAY_COMPARATOR, windows from TODAY_WINDOWS, the binary DAC and hold arrays of W x L = UNIT_W_UM x UNIT_L_UM MIM
    units, each top plate's parasitic from TODAY_DAC_G.

    view: 'schematic', 'extracted' or 'worse' (the view with the larger sigma(Vos,n - Vos,p) at that corner).
    sigma(Vos,n - Vos,p) is the datasheet's mid-rail figure, in the spec's LSB at that corner's VDD; it is split into
    sigma_n, sigma_p in the ratio of the per-half rows (the halves are independent: sigma_n^2 + sigma_p^2 =
    sigma_diff^2). Offset means are 0 (the measured systematic offset is below 0.05 LSB). The offsets stay at the
    comparator's inputs: a conversion divides them by g.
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
    return SarParams(vdd=vdd, unit_sigma=mim_unit_sigma(), top_plate_cp=cp_from_g(TODAY_DAC_G[corner]),
                     vos_sigma_n=sigma_diff * s_n / np.hypot(s_n, s_p),
                     vos_sigma_p=sigma_diff * s_p / np.hypot(s_n, s_p),
                     window_n_low=window_n_low, window_p_high=window_p_high)


def today_view(corner: str) -> str:
    """The view with the larger sigma(Vos,n - Vos,p) at a corner."""
    figures = TODAY_COMPARATOR["cmp.offset_sigma_diff"][corner]
    return max(("schematic", "extracted"), key=lambda view: figures[view])
