"""The DAC and the input sample-and-hold (blocks/dac, cell dac_sh): the hand analysis's arithmetic and the every-code
bench with its two methods.

The bench (blocks/dac/cace/templates/dac_codes_tb.sch, CACE-style placeholders) runs, at one corner and per draw:
  codes    every code k = 0..255 in its own step: both top plates reset with code 0 while the hold array's bottom plate
           tracks vin_k = k VDD / 256 (an ideal bench source), the sample (rst falls), then the code k; vdac and vhold
           settled (D_k, H_k), their levels before and after the sample, and each node's settling time
  droop    five (vin code, DAC code) states held t_droop after settling
  retrack  the top plate held at VDD while the hold's bottom plate goes from VSS to a full-scale input: the rise
  cal      the calibration tie closed, code 255: vdac and vhold, 0.5, 1 and 2 us later
  weights  by AC (every draw; the four above on the first `level_draws` draws): a 1 V AC source on the DUT's VSS
           moves every bottom plate tied to VSS; per bit the transfers to both nodes with only that bit set, against
           code 0, over the hold array's (hold minus track): weights_from_ac

DNL and INL of the DAC are those of the converter it makes with an ideal comparator: the code edges T_k, the input at
which the hold node equals the DAC's level for code k. Two independent methods, compared code by code:
  method 1 (settled levels, transient): T_k = vin_k + (H_k - D_k) / g_k, g_k = -dH/dvin at vin_k from the hold's own
           levels; DNL and INL by `endpoint_linearity` (this module)
  method 2 (capacitor ratios, AC at the operating point): T_k = VDD sum_i b_i(k) w_i; DNL and INL by
           slope_pair.model.transfer.linearity (the behavioural view's code)
Both use the endpoint fit of the model (T_1 and T_255). A factor of 2 or 1/2 on a bit's weight, or two adjacent bits
swapped, moves some code's DNL by 0.5 LSB or more in one method and not in the other; AGREE_LSB is far below that.
The bench also writes the row CACE reads (SUMMARY_COLUMNS), computed by ngspice itself.

The energy bench (dac_energy_tb.sch): one transient a code of a set, the plain SAR's trial sequence, VDD's charge
integrated; and a baseline transient without trials. The drivers bench (dac_drivers_tb.sch), for the energy's second
method: the DUT's transistors with the charge model's capacitors inserted as ideal elements, each bit set and cleared
alone and each closing group cleared at once: the drivers' own charge of each kind of event. The kick bench
(dac_kick_tb.sch) and the on-resistance bench (dac_ron_tb.sch), for the kickback (no spec row; `--kick`): an equal
charge pulled from both top plates per code, and each bottom-plate net's switch resistance, against the hand formula
g^2 (R_hold - R_eff,dac) (notes above KICK_TB).

The block's suite (measure_dac: the rows dac.*, recorded per corner and view; cross_checks; datasheet_notes):

  dac.dnl, dac.inl   reported: mean + 3 sigma over the Monte Carlo draws of each draw's worst |DNL|, |INL| from its
                     AC weights (method 2). Second: the statistic rebuilt by separate code with the level draw's own
                     (method 1) value; every code of the level draws and of the nominal run by both methods; ngspice's
                     own summary.
  dac.gain_error     reported: the draws' AC gain error of largest magnitude. Second: the settled levels' gain error
                     on each level draw and the nominal run; the worst rebuilt; ngspice's summary.
  dac.sh_pedestal    reported: |T_1 / LSB - 1| from code 1's settled levels (nominal devices). Second: T_1 rebuilt
                     from code 0's levels (the pedestals' difference) and bit 0's AC weight; ngspice's summary.
  dac.sh_droop       reported: ngspice meas of vhold - vdac at both ends of the hold time, worst of five states.
                     Second: the written waveform, each case; ngspice's summary.
  dac.settling_time  reported: ngspice's last point outside half a top-plate LSB, worst of the codes and nodes.
                     Second: the crossing in the written waveform, every code and node; ngspice's summary.
  dac.energy_per_    reported: ngspice integ of i(vdd), mean over the code set. Second: a trapezoid of the written
  conversion         current, each transient; the charge model of the DUT netlist's capacitors (CapNetwork) plus the
                     measured baseline plus the drivers' own charge of the code's events (the drivers bench), each
                     code; the residual the same for every code, and small against the drivers' term.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BLOCKS, ngspice
from ..agree import Agreement, close, every
from ..corners import run_all
from ..errors import SlopePairError
from ..kit import require_kit
from ..runs import run_dir
from ..spec import Corner, Spec
from ..spec import record as record_result
from ..xschem import netlist
from .bench import fmt, run_bench

BLOCK_DIR = BLOCKS / "dac"
XSCHEM_DIR = BLOCK_DIR / "xschem"
CELL = "dac_sh"
CODES_TB = BLOCK_DIR / "cace" / "templates" / "dac_codes_tb.sch"
ENERGY_TB = BLOCK_DIR / "cace" / "templates" / "dac_energy_tb.sch"
BITS = 8  # the template's bit sources are drawn for 8 bits (spec lsb_bits)

# ---------------------------------------------------------------- the kit's MIM model (hand analysis)
# sky130_fd_pr__cap_mim_m3_1 in the combined library (continuous/models_capacitors.spice, parameters_cap_nom.spice,
# models_global.spice): C = sw_cap_mim_ca (W + dw)(L + dw) (1 + AGAUSS sw_mm_cmim / sqrt((W + dw)(L + dw))),
# W, L in um. The dw term is the model's only edge term: 0.15 um x 2 fF/um^2 = 0.3 fF/um of (W + L).
MIM_CA = 2e-15  # F/um^2, sw_cap_mim_ca
MIM_DW = 0.15  # um, sw_cap_mim_dw
MIM_MISMATCH = 4.7e-3  # sw_mm_cmim: relative sigma x um
UNIT_W_UM = UNIT_L_UM = 1.25  # the unit the schematics draw (README: unit size)


def mim_capacitance(w_um: float = UNIT_W_UM, l_um: float = UNIT_L_UM) -> float:
    """Nominal capacitance (F) of one sky130_fd_pr__cap_mim_m3_1 of W x L um."""
    return MIM_CA * (w_um + MIM_DW) * (l_um + MIM_DW)


def mim_sigma(w_um: float = UNIT_W_UM, l_um: float = UNIT_L_UM) -> float:
    """Relative mismatch sigma of one MIM of W x L um (the kit's model, on the effective area)."""
    return MIM_MISMATCH / math.sqrt((w_um + MIM_DW) * (l_um + MIM_DW))


def conversion_events(code: int, bits: int = BITS) -> list:
    """The DAC words of one plain SAR conversion ending at `code`, in order: the trial of bit i (MSB first) sets it, a
    0 decision clears it again, and at the end every bit is cleared (the return to the reset state)."""
    word, events = np.zeros(bits, dtype=bool), []
    for i in reversed(range(bits)):
        word = word.copy()
        word[i] = True
        events.append(word)
        if not (code >> i) & 1:
            word = word.copy()
            word[i] = False
            events.append(word)
    return events + [np.zeros(bits, dtype=bool)]


def conversion_energy(code: int, unit: float, c_p: float, vdd: float, bits: int = BITS) -> float:
    """Energy (J) drawn from VDD by the binary array of dac8 in one plain SAR conversion ending at `code` and the return
    to the reset state: top plate reset to VDD with every bottom plate at VDD; a bit set puts its 2^i units at VSS; the
    trial of bit i sets it, a 0 decision clears it again; at the end every bit is cleared (the top back at VDD by
    charge, so the reset switch carries nothing). c_p: the top plate's parasitic to a fixed potential; one dummy unit
    stays at VDD. Charge drawn from VDD at each event = the change of charge on the plates tied to VDD after it."""
    caps = unit * 2.0 ** np.arange(bits)
    total = caps.sum() + unit + c_p

    def top(word):
        # charge conservation from the reset state (top = VDD, bottoms at VDD): top = VDD - VDD sum_set C_i / total
        return vdd - vdd * caps[word].sum() / total

    events = conversion_events(code, bits)
    energy, prev_word, prev_top = 0.0, np.zeros(bits, dtype=bool), vdd
    for word in events:
        t = top(word)
        at_vdd = ~word
        # plates at VDD now: their charge C (VDD - top) minus what they held before (C (Vb_before - top_before))
        before = np.where(prev_word, 0.0, vdd) - prev_top
        energy += vdd * float(np.sum(caps[at_vdd] * ((vdd - t) - before[at_vdd])))
        energy += vdd * unit * ((vdd - t) - (vdd - prev_top))  # the dummy unit, always at VDD
        prev_word, prev_top = word, t
    return energy


def average_conversion_energy(unit: float, c_p: float, vdd: float, bits: int = BITS) -> float:
    """conversion_energy averaged over the 2^bits codes (uniform input)."""
    return float(np.mean([conversion_energy(k, unit, c_p, vdd, bits) for k in range(2 ** bits)]))


# ---------------------------------------------------------------- the energy's charge model on the netlist's capacitors
# conversion_energy counts the ideal array and one top-plate parasitic. The extracted layout adds capacitance on and
# between the bottom-plate nets (measured 2.5 pJ a conversion more than that model at tt, the first extraction), so the
# energy's second method works on the DUT netlist's own capacitors: every MIM device (the kit's C = ca (W + dw)(L + dw)
# x m) and every capacitor, flattened through the subcircuits, nets named by their last hierarchical component; the top
# plates' remaining capacitance to ground (the bench's load, the reset devices' junctions) is fitted to the bench's MSB
# step. During a conversion vin = 0; the supply holds VDD, rstb and trkb (rst = trk = 0) and each bit's bottom plates
# while the bit is clear; the bench's sources hold the pins; hb and every other net stay at their level.
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3, "": 1.0}
_SUPPLY_NETS = ("VDD", "rstb", "trkb")
_FLOATING = ("vdac", "vhold")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def _spice_value(text: str) -> float:
    import re

    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnuam]?)[a-zA-Z]*", text.strip().strip("'"), re.IGNORECASE)
    if not m:
        raise SlopePairError(f"not a SPICE value: {text!r}")
    suffix = m.group(2).lower()
    return float(m.group(1)) * (1e6 if suffix == "meg" else _SPICE_SCALE[suffix])


def subckt_table(lines: list) -> dict:
    """{name: (ports, body)} of a netlist given as token lists (continuations joined, comments dropped): each
    .subckt's ports (its parameters left out) and the token lists of its lines."""
    subckts, current = {}, None
    for tok in lines:
        if tok[0].lower() == ".subckt":
            current = tok[1]
            subckts[current] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0].lower() == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(tok)
    return subckts


def netlist_capacitors(path: Path, top: str = CELL) -> dict:
    """{(net a, net b) sorted: capacitance (F)} of subckt `top` in a SPICE netlist, flattened: MIM devices and C
    elements; nets by their last hierarchical component (dac8's `bb7` and the extracted `dac_sh_swb_0.bb7` alike), a
    subcircuit's port by the net it is connected to. A capacitor between two names of one net is dropped."""
    lines, joined = Path(path).read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    subckts = subckt_table([line.split() for line in joined])
    if top not in subckts:
        raise SlopePairError(f"{path}: no subckt {top}")
    caps = {}

    def add(a, b, c):
        a, b = a.split(".")[-1], b.split(".")[-1]
        if a != b and c:
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + c

    def walk(name, nets, depth):
        if depth > 20:
            raise SlopePairError(f"{path}: subcircuits nested too deep")
        ports, body = subckts[name]
        local = dict(zip(ports, nets))
        for tok in body:
            kind = tok[0][0].upper()
            words = [t for t in tok[1:] if "=" not in t]
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            if kind == "C":
                add(local.get(words[0], words[0]), local.get(words[1], words[1]), _spice_value(words[2]))
            elif kind == "X":
                sub, pins = words[-1], [local.get(n, n) for n in words[:-1]]
                if sub == MIM_MODEL:
                    m = _spice_value(params.get("m", "1")) * _spice_value(params.get("mf", "1"))
                    add(pins[0], pins[1], m * mim_capacitance(_spice_value(params["w"]), _spice_value(params["l"])))
                elif sub in subckts:
                    walk(sub, pins, depth + 1)

    walk(top, subckts[top][0], 0)
    return caps


class CapNetwork:
    """The DAC's capacitor network during a conversion: caps {(a, b): C} over nets named bb<i> (bit i's bottom plates:
    VDD while clear, VSS while set), d<i> (the bit's input, the bench's: VDD while set), vdac and vhold (floating, at
    VDD at the sample: the reset state), the supply's nets VDD, rstb, trkb at VDD, hold at VDD (the bench's), every
    other net at 0; c_top: each top plate's further capacitance to ground."""

    def __init__(self, caps: dict, vdd: float, c_top: float, bits: int = BITS):
        self.vdd, self.bits = vdd, bits
        self.nets = sorted({n for key in caps for n in key} | set(_FLOATING) | {"VDD"})
        index = {n: i for i, n in enumerate(self.nets)}
        self.cm = np.zeros((len(self.nets), len(self.nets)))
        for (a, b), c in caps.items():
            i, j = index[a], index[b]
            self.cm[i, j] -= c
            self.cm[j, i] -= c
            self.cm[i, i] += c
            self.cm[j, j] += c
        self.fl = [index[n] for n in _FLOATING]
        for i in self.fl:
            self.cm[i, i] += c_top
        self.others = [i for i in range(len(self.nets)) if i not in self.fl]
        self.vdac = index["vdac"]
        reset = self.levels(np.zeros(bits, dtype=bool))
        reset[self.fl] = vdd
        self.q_float = (self.cm @ reset)[self.fl]  # the floating nodes' charge, conserved
        self.reset = reset

    def _bit(self, net: str, prefix: str):
        rest = net[len(prefix):]
        return int(rest) if net.startswith(prefix) and rest.isdigit() and int(rest) < self.bits else None

    def levels(self, word) -> np.ndarray:
        """Every net's level for the code word (the floating nodes solved)."""
        v = np.zeros(len(self.nets))
        for i, n in enumerate(self.nets):
            if n in _SUPPLY_NETS or n == "hold":
                v[i] = self.vdd
            elif self._bit(n, "bb") is not None:
                v[i] = 0.0 if word[self._bit(n, "bb")] else self.vdd
            elif self._bit(n, "d") is not None:
                v[i] = self.vdd if word[self._bit(n, "d")] else 0.0
        if hasattr(self, "q_float"):
            rhs = self.q_float - self.cm[np.ix_(self.fl, self.others)] @ v[self.others]
            v[self.fl] = np.linalg.solve(self.cm[np.ix_(self.fl, self.fl)], rhs)
        return v

    def supply(self, word) -> list:
        """The nets the supply holds for the code word."""
        return [i for i, n in enumerate(self.nets) if n in _SUPPLY_NETS
                or (self._bit(n, "bb") is not None and not word[self._bit(n, "bb")])]

    def transition_charge(self, before, after) -> float:
        """Charge (C) drawn from VDD when the code word goes from `before` (settled) to `after`: the change of the
        charge on the plates of the nets the supply holds after the event (a bottom plate it takes over brings the
        charge it held before)."""
        held = self.supply(after)
        return float(np.sum((self.cm @ self.levels(after))[held] - (self.cm @ self.levels(before))[held]))

    def energy(self, code: int) -> float:
        """Energy (J) drawn from VDD in one plain SAR conversion ending at `code` (conversion_energy's events), from
        the reset state (every bit clear)."""
        energy, before = 0.0, np.zeros(self.bits, dtype=bool)
        for word in conversion_events(code, self.bits):
            energy += self.vdd * self.transition_charge(before, word)
            before = word
        return energy

    def msb_step(self) -> float:
        """How far vdac falls when the MSB is set from the reset state."""
        word = np.zeros(self.bits, dtype=bool)
        word[-1] = True
        return float(self.vdd - self.levels(word)[self.vdac])


def fit_top_capacitance(caps: dict, vdd: float, msb_step: float, bits: int = BITS) -> float:
    """The top plates' capacitance to ground (besides caps) for which the network's vdac falls by msb_step when the
    MSB is set from the reset state (the energy bench's vpre - vmsb); bisection over 0 .. 10 pF."""
    lo, hi = 0.0, 10e-12
    step = lambda c: CapNetwork(caps, vdd, c, bits).msb_step()  # noqa: E731
    if not step(lo) >= msb_step >= step(hi):  # more capacitance to ground: a smaller step
        raise SlopePairError(f"fit_top_capacitance: an MSB step of {msb_step:.4g} V is outside the network's range "
                             f"({step(hi):.4g} .. {step(lo):.4g} V)")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if step(mid) > msb_step else (lo, mid)
    return (lo + hi) / 2


# ---------------------------------------------------------------- the bit drivers' own charge (energy, second method)
# The charge model above holds every capacitor of the netlist; what the energy bench measures beyond it and the
# baseline is the bit drivers' own charge: gate overlap, junction and crowbar charge, which no capacitor of the netlist
# holds. Issue 15's drivers (1, 2, 4 sp_drv on bits 5..7) made it 77-79 / 60-61 / 172-188 fJ a conversion on the
# schematic (tt / ss_cold / ff_hot; energy bench at 1 ns), 3.2-10.3 % of the model, and code dependent at ff_hot (a
# 16 fJ spread over the code set): the closing clear of a code sets its 1 bits' plates rising together, the top plate
# follows them and each driver sees another load, so its crowbar charge changes (code 248's closing clear costs 158 fJ
# of driver charge at ff_hot on the schematic, its five bits cleared one at a time 142 fJ; -1.7 fJ at tt, -4.9 fJ
# extracted at tt). Every bit is set once and cleared once in every conversion, so single toggles alone would give
# every code the same figure.
# The drivers bench (cace/templates/dac_drivers_tb.sch) measures these charges in a separate simulation, independent
# of the energy bench's code-by-code lines: the DUT's transistors with the charge model's own capacitors inserted again
# as ideal elements (driver_netlist), so that the charge of every capacitor in it is known exactly and subtracted
# (CapNetwork.transition_charge on the inserted values): what is left is the transistors' own. Its stimulus is not a
# conversion: each bit set and cleared alone (MSB first), then each closing group of the code set set and cleared at
# once (driver_schedule), every event t_event apart, with the energy bench's edges. The model of a code is then
# CapNetwork.energy + baseline + drivers_energy (its conversion's events, each priced by its measured kind). The
# capacitors enter the drivers' figure only as load (slew, hence crowbar charge): with every capacitor the model reads
# doubled / halved (inserted and subtracted alike; python -m slope_pair.benches.dac --energy --cap-scale K) the drivers'
# term of a conversion moved by -7 / +9 % (schematic ff_hot), -15 / +17 % (extracted ff_hot), +4 / -4 % (schematic tt),
# where the capacitors' own charge moves by 100 %: an error in the capacitors the model reads stays in the model's
# capacitor term and the checks see it. The extracted view's couplings to the bits' inputs and between bottom plates
# load the drivers too, so they are not lumped to VSS: every capacitor on a bottom plate or the top plate is inserted
# between the nets the bit plates' subcircuit sees (bb*, the top, VDD, VSS, d*), any other far end lumped to VSS.
DRIVERS_TB = BLOCK_DIR / "cace" / "templates" / "dac_drivers_tb.sch"
_DRIVER_NETS = ("VDD", "VSS") + tuple(f"d{i}" for i in range(BITS))


def _netlist_lines(path: Path) -> list:
    """A SPICE netlist's lines with continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _is_capacitor(tok: list) -> bool:
    """A C element, or an instance of the kit's MIM (netlist_capacitors reads exactly these)."""
    if tok[0][0] in "Cc":
        return True
    words = [t for t in tok[1:] if "=" not in t]
    return tok[0][0] in "Xx" and bool(words) and words[-1] == MIM_MODEL


def driver_netlist(dut: Path, caps: dict, out: Path, bits: int = BITS) -> dict:
    """Write to `out` the DUT netlist with every capacitor netlist_capacitors reads removed (C elements and MIM
    instances) and the capacitors `caps` (netlist_capacitors' reading, nets by their last component) that touch a
    bottom plate bb<i> or the top plate vdac inserted again as ideal C elements in the subcircuit that holds the bit
    plates (found by its MIM instances: one bb<i> net a bit, one top net). Their nets there: bb<i>, the top, and VDD,
    VSS, d0..d7 when that subcircuit has them; any other net is lumped to VSS. Returns the inserted capacitors by
    network name ({(a, b): C}, VSS for a lumped end, and the bench's load on vhold, which the drivers bench also
    carries), for CapNetwork."""
    import re

    lines = _netlist_lines(dut)
    plates, where, current = {}, None, None
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            current = tok[1]
        elif tok[0].lower() == ".ends":
            current = None
        elif current is not None and _is_capacitor(tok) and tok[0][0] in "Xx":
            for a, b in ((tok[1], tok[2]), (tok[2], tok[1])):
                m = re.fullmatch(r"(?:.*\.)?bb(\d+)", a)
                if m and int(m.group(1)) < bits:
                    i = int(m.group(1))
                    if plates.setdefault(i, (a, b)) != (a, b) or where not in (None, current):
                        raise SlopePairError(f"{dut}: bit {i}'s MIM units are not on one bottom and one top net of "
                                             f"one subcircuit ({plates[i]}, {(a, b)}; {where}, {current})")
                    where = current
    if sorted(plates) != list(range(bits)) or len({b for _, b in plates.values()}) != 1:
        raise SlopePairError(f"{dut}: bottom plates bb0..bb{bits - 1} with one top net not found (found {plates})")
    top = plates[0][1]
    local = {f"bb{i}": a for i, (a, _) in plates.items()}
    local["vdac"] = top
    seen, current = set(), None
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            current = tok[1]
            if current == where:
                seen.update(tok[2:])
        elif tok and tok[0].lower() == ".ends":
            current = None
        elif tok and current == where:
            seen.update(t for t in tok[1:] if "=" not in t)
    local.update({n: n for n in _DRIVER_NETS if n in seen})
    if "VSS" not in local:
        raise SlopePairError(f"{dut}: subcircuit {where} has no VSS net to lump the far ends on")
    inserted = {}
    for (a, b), c in caps.items():
        if not any(n == "vdac" or re.fullmatch(r"bb\d+", n) for n in (a, b)):
            continue
        a, b = (n if n in local else "VSS" for n in (a, b))
        if a != b and c:
            key = tuple(sorted((a, b)))
            inserted[key] = inserted.get(key, 0.0) + c
    text, current = [], None
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            current = tok[1]
        if tok and current is not None and tok[0].lower() not in (".subckt", ".ends") and _is_capacitor(tok):
            continue
        if tok and tok[0].lower() == ".ends" and current == where:
            text += [f"Cdrv{k} {local[a]} {local[b]} {c!r}" for k, ((a, b), c) in enumerate(sorted(inserted.items()))]
        if tok and tok[0].lower() == ".ends":
            current = None
        text.append(line)
    from ..runs import write_atomic

    write_atomic(Path(out), "\n".join(text) + "\n")
    inserted[("VSS", "vhold")] = LOAD["cload"]
    return inserted


def _word(bits_set, bits: int = BITS) -> int:
    return int(sum(1 << i for i in range(bits) if bits_set[i]))


def closing_groups(codes, bits: int = BITS) -> list:
    """The words of the multi-bit events of the codes' conversions (conversion_events), sorted: each must clear its
    bits together to the reset state (the plain SAR's closing clear of the code's 1 bits); any other multi-bit event is
    an error (the drivers bench does not measure it)."""
    groups = set()
    for code in codes:
        before = 0
        for word in (_word(w, bits) for w in conversion_events(code, bits)):
            up, down = word & ~before, before & ~word
            if bin(up | down).count("1") > 1:
                if up or word:
                    raise SlopePairError(f"code {code}: a multi-bit event {before:0{bits}b} -> {word:0{bits}b} that is "
                                         "not a clear to the reset state")
                groups.add(before)
            before = word
    return sorted(groups)


def driver_schedule(groups, settings: dict, bits: int = BITS) -> tuple:
    """(times, words, t_stop) of the drivers bench: from t0 = t_start + 3 t_gap + t_quiet, a word every t_event: each
    bit set alone and cleared (MSB first), then each group set and cleared."""
    words = []
    for i in reversed(range(bits)):
        words += [1 << i, 0]
    for group in groups:
        words += [int(group), 0]
    t0 = settings["t_start"] + 3 * settings["t_gap"] + settings["t_quiet"]
    times = [t0 + k * settings["t_event"] for k in range(len(words))]
    return times, words, times[-1] + settings["t_event"]


def driver_pwl(times, words, vdd: float, t_edge: float, bits: int = BITS) -> dict:
    """The bit sources of the schedule: {pwl_d<i>: 'pwl(...)'}, each edge t_edge long from the word's time."""
    out = {}
    for i in range(bits):
        points, level = ["0 0"], 0
        for t, word in zip(times, words):
            bit = (word >> i) & 1
            if bit != level:
                points += [f"{t!r} {level * vdd!r}", f"{t + t_edge!r} {bit * vdd!r}"]
                level = bit
        out[f"pwl_d{i}"] = f"pwl({' '.join(points)})"
    return out


def _integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y(t) from a to b, the ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def window_charges(wave: dict, times, settings: dict) -> tuple:
    """(charges, quiet current): the charge drawn from VDD (-i(vdd)) in each event's window, from t_pre before its time
    to t_pre before the next event's (the last: t_event long), less the quiet current (the mean over the t_quiet / 2
    before the first window) times the window's length."""
    t, i = wave["time"], -np.asarray(wave["i(vdd)"])
    pre, event = settings["t_pre"], settings["t_event"]
    q0, q1 = times[0] - settings["t_quiet"] / 2, times[0] - pre
    quiet = _integral(t, i, q0, q1) / (q1 - q0)
    out = []
    for k, tk in enumerate(times):
        a, b = tk - pre, (times[k + 1] if k + 1 < len(times) else tk + event) - pre
        out.append(_integral(t, i, a, b) - quiet * (b - a))
    return out, quiet


def driver_charges(words, measured, network: "CapNetwork", bits: int = BITS) -> dict:
    """The drivers' own charge (C) of each kind of event, {("set", i), ("clear", i), ("group", word)}: each event's
    measured charge less the inserted network's charge for it (transition_charge). Events from the reset state:
    a single bit set, a single bit cleared back, a group cleared back (its set is not used)."""
    if len(words) != len(measured):
        raise SlopePairError(f"{len(words)} events, {len(measured)} charges")
    mask = lambda w: np.array([(w >> i) & 1 for i in range(bits)], dtype=bool)  # noqa: E731
    out, before = {}, 0
    for word, q in zip(words, measured):
        own = q - network.transition_charge(mask(before), mask(word))
        up, down = word & ~before, before & ~word
        if up and not down and bin(up).count("1") == 1:
            out[("set", up.bit_length() - 1)] = own
        elif down and not up and bin(down).count("1") == 1:
            out[("clear", down.bit_length() - 1)] = own
        elif down and not up and word == 0:
            out[("group", before)] = own
        before = word
    return out


def drivers_energy(code: int, charges: dict, vdd: float, bits: int = BITS) -> float:
    """The drivers' own energy (J) in one plain SAR conversion ending at `code`: each event of conversion_events priced
    by its kind's measured charge (driver_charges) times VDD; a kind not measured is an error."""
    total, before = 0.0, 0
    for word in (_word(w, bits) for w in conversion_events(code, bits)):
        up, down = word & ~before, before & ~word
        if not up and not down:  # the closing clear of a code with no bit set: no toggle
            continue
        if up and not down and bin(up).count("1") == 1:
            key = ("set", up.bit_length() - 1)
        elif down and not up and bin(down).count("1") == 1:
            key = ("clear", down.bit_length() - 1)
        elif down and not up and word == 0:
            key = ("group", before)
        else:
            raise SlopePairError(f"code {code}: event {before:0{bits}b} -> {word:0{bits}b} of no measured kind")
        if key not in charges:
            raise SlopePairError(f"code {code}: the drivers' charge of {key} was not measured")
        total += charges[key]
        before = word
    return vdd * total


# ---------------------------------------------------------------- bench settings
# Step timing (bench placeholders). The hold array's bottom plate swings from VSS to vin_k through the weak gate
# (MTN/MTP, lvt, L = 1 um on purpose, README) in every step: within 1e-4 of the step after 0.79 us at ss_cold (vin =
# 0.58 VDD, where both devices are weakest; 0.28 us at tt, 0.19 us at ff_hot), so the track phase before the sample
# (t_sample - 12 ns) is 1.5 us. The code then settles in under 17 ns (measured); t_step - t_sample - 2 t_gap leaves
# 0.48 us. t_droop: a conversion's nine SAR cycles of 1 us, plus margin.
# t_code: the code follows the hold's edge after 50 ns, so that vdac is read with the hold's bottom plate at VSS and
# the code still 0 (dhold): the extracted layout couples that plate into vdac (e, module notes), which method 1 needs;
# the hold settles in 2.5 ns (README, settling).
# f_ac: in the track state the hold's bottom plate is tied to vin through the track gate, weakest at ss_cold near
# mid-rail (README: hundreds of kOhm); with the extracted layout's 0.4 pF more on that plate, 100 kHz left the AC gain
# error 1.2e-4 off the settled levels' at ss_cold; 10 kHz and 1 kHz agree within 1e-6 of each other and within 6e-6
# of the levels. The floating top plates stay floating at 1 kHz (1.3 pF is 120 MOhm against the reset devices' and the
# tie's off resistance, above 1e12 Ohm).
STEP = {"t_step": 2e-6, "t_sample": 1.5e-6, "t_gap": 10e-9, "t_code": 50e-9, "t_edge": 1e-9, "t_guard": 5e-9,
        "t_settle": 200e-9, "t_droop": 10e-6, "f_ac": 1e3}
# reltol: the top plates float, so their settled levels are known to reltol x 1 V: 1e-4 left 0.015-0.018 LSB of
# numerical DNL and INL at ss_cold against 0.0019 at 1e-5 (nominal devices). t_max_step fills the flat parts of a step.
NUMERICS = {"reltol": 1e-5, "t_max_step": 100e-9}
# The comparator pair's input capacitance in reset on each top plate (blocks/comparator/datasheet.md,
# cmp.input_capacitance: 127-182 fF in reset, schematic and extracted; the extracted worst, rounded up).
LOAD = {"cload": 180e-15}

CODE_COLUMNS = ["k", "c", "dpre", "hpre", "dpost", "hpost", "dhold", "hhold", "d", "h", "tsd", "tsh"]
DROOP_COLUMNS = ["k", "case", "cvin", "cdac", "d1", "h1", "d2", "h2"]
DROOP_CASES = [(0, 0), (128, 128), (255, 255), (0, 128), (255, 127)]  # (vin code, DAC code): the template's cvin, cdac
AC_COLUMNS = ["k", "state", "td", "th"]
RETRACK_COLUMNS = ["k", "rise"]
CAL_COLUMNS = ["k", "d1", "h1", "d2", "h2", "d3", "h3"]
# The main .data (the row CACE reads), computed by ngspice: dnl, inl (mean + 3 sample sigmas over the draws of each
# draw's worst |DNL|, |INL| from its AC weights; the draw's own with one draw), gain_error (the AC gain error of the
# largest magnitude), pedestal, settling, droop (draw 0's levels; -1 when no draw ran the transient), ndraws.
SUMMARY_COLUMNS = ["dnl", "inl", "gain_error", "pedestal", "settling", "droop", "ndraws"]

# Method agreement, per code, on DNL and INL (LSB). Measured at reltol 1e-5 (schematic): at most 0.0020 LSB with
# nominal devices at tt, ss_cold and ff_hot, 0.0030 LSB on Monte Carlo draws at tt; the floor is the transient's
# convergence on the floating top plates (reltol x 1 V = 10 uV = 0.0015 LSB; at reltol 1e-4 it was 0.018 LSB at
# ss_cold).
# A factor of 2 (or 1/2) on any bit's weight, or two adjacent bits swapped, moves some code's DNL by 0.5 LSB or more.
AGREE_LSB = 0.01


def dut_netlist(folder: str = "dac/dut") -> Path:
    """dac_sh netlisted for simulation into build/runs/<folder>/. Netlist once before running benches in parallel."""
    return netlist(XSCHEM_DIR / f"{CELL}.sch", run_dir(folder, fresh=False), lvs=False)


def corner_values(corner: Corner, mismatch: bool) -> dict:
    """Placeholders of a corner: model section (with mismatch: <process>_mm), temperature, supply."""
    return {"corner": corner.mismatch_process if mismatch else corner.process,
            "temperature": fmt(corner.temp), "vdd": fmt(corner.vdd)}


def bench_values(corner: Corner, samples: int, seed: int, level_draws: int = None, settings: dict = None,
                 write_waves: bool = False) -> dict:
    """Every placeholder of the codes bench; samples = 0: nominal devices, one pass. level_draws: the first draws
    that also run the every-code transient and the droop cases (default: all; 0: the AC weights only); every draw
    runs the AC weights. write_waves: the level draws' transients written for the second methods (settling, droop)."""
    draws = max(1, int(samples))
    level_draws = draws if level_draws is None else int(level_draws)
    if not 0 <= level_draws <= draws:
        raise SlopePairError(f"level_draws must be 0 .. {draws}, not {level_draws}")
    values = {**corner_values(corner, mismatch=samples > 0),
              **{k: fmt(v) for k, v in {**STEP, **NUMERICS, **LOAD, **(settings or {})}.items()},
              "samples": str(int(samples)), "seed": str(int(seed)), "bits": str(BITS), "level_draws": str(level_draws),
              "write_waves": "1" if write_waves else "0"}
    return values


# ---------------------------------------------------------------- arithmetic (pure functions of numbers)
def endpoint_linearity(edges: np.ndarray) -> tuple:
    """(dnl, inl, lsb_fit) from code edges (edges[k] = T_k, k = 1 .. N - 1, edges[0] unused), endpoint fit:
    lsb_fit = (T_(N-1) - T_1) / (N - 2); dnl[k] = (T_(k+1) - T_k) / lsb_fit - 1 for k = 1 .. N - 2; inl[k] =
    (T_k - T_1) / lsb_fit - (k - 1) for k = 1 .. N - 1; NaN elsewhere. Method 1's own code (method 2 uses the
    behavioural view's)."""
    t = np.asarray(edges, dtype=float)
    n = t.size
    if n < 4 or n & (n - 1):
        raise SlopePairError(f"endpoint_linearity: {n} edges, expected 2^bits")
    if not np.all(np.isfinite(t[1:])):
        raise SlopePairError("endpoint_linearity: an edge is not finite")
    lsb_fit = (t[n - 1] - t[1]) / (n - 2)
    if not lsb_fit > 0:
        raise SlopePairError("endpoint_linearity: the last edge is not above the first")
    dnl = np.full(n, np.nan)
    inl = np.full(n, np.nan)
    for k in range(1, n - 1):
        dnl[k] = (t[k + 1] - t[k]) / lsb_fit - 1
    for k in range(1, n):
        inl[k] = (t[k] - t[1]) / lsb_fit - (k - 1)
    return dnl, inl, float(lsb_fit)


def _falling_slope(vin: np.ndarray, v: np.ndarray) -> np.ndarray:
    """-dv/dvin at each vin (central difference; one-sided at the ends)."""
    s = np.empty(vin.size)
    s[1:-1] = (v[:-2] - v[2:]) / (vin[2:] - vin[:-2])
    s[0] = (v[0] - v[1]) / (vin[1] - vin[0])
    s[-1] = (v[-2] - v[-1]) / (vin[-1] - vin[-2])
    return s


def edges_from_levels(vin: np.ndarray, d: np.ndarray, h: np.ndarray, d_hold: np.ndarray = None,
                      h_hold: np.ndarray = None) -> np.ndarray:
    """Method 1: the code edges from the settled levels. vin[k] the bench's input of step k, d[k] and h[k] vdac and
    vhold settled with code k at vin[k]; d_hold[k], h_hold[k] the same after the hold and before the code (None: h
    for h_hold, no input dependence of vdac). At a fixed code, near vin_k, vhold falls as g_k (vin - vin_k) and vdac as
    e_k (vin - vin_k) (the hold's bottom plate coupling into vdac): g_k, e_k = -d(h_hold)/dvin, -d(d_hold)/dvin by
    central differences, taken before the code so that the code's own coupling into vhold (the extracted layout's
    bottom-plate wiring) does not enter them. T_k = vin_k + (h_k - d_k) / (g_k - e_k): the input at which vhold would
    equal vdac at code k."""
    vin, d, h = (np.asarray(a, dtype=float) for a in (vin, d, h))
    if not (vin.size == d.size == h.size) or vin.size < 3:
        raise SlopePairError("edges_from_levels: vin, d, h must have the same length (at least 3)")
    for extra in (d_hold, h_hold):
        if extra is not None and np.asarray(extra).size != vin.size:
            raise SlopePairError("edges_from_levels: d_hold and h_hold must have vin's length")
    g = _falling_slope(vin, h if h_hold is None else np.asarray(h_hold, dtype=float))
    if d_hold is not None:
        g = g - _falling_slope(vin, np.asarray(d_hold, dtype=float))
    if not np.all(g > 0):
        raise SlopePairError("edges_from_levels: the hold node does not fall against vdac with the input everywhere")
    edges = vin + (h - d) / g
    edges[0] = np.nan
    return edges


def weights_from_ac(td: np.ndarray, th: np.ndarray, bits: int = BITS) -> np.ndarray:
    """Method 2's bit weights from the AC transfers of the states 0 (code 0, hold), 1 (code 0, track) and 2 + i (only
    bit i, hold): w_i = ((td[2 + i] - td[0]) - (th[2 + i] - th[0])) / ((th[0] - th[1]) - (td[0] - td[1])).
    The edge is where vhold equals vdac, so each plate's move counts on both nodes: bit i's plates move vdac (its
    capacitors) and vhold (any coupling from its wiring), and the hold array's bottom plate moves vhold and vdac
    (coupling) alike; with a_i, b_i the transfers of bit i's plates to vdac, vhold and g_h, e those of the hold's
    bottom plate, g_h T = VDD sum b_i (a_i - b_i) + e T. In state 2 + i the bench also moves bit i's input d_i in
    antiphase (a bit set takes its plates to VSS and its input to VDD), so a_i and b_i hold the input's coupling too.
    The schematic has no coupling (th[2 + i] = th[0], td[0] = td[1]); the extracted layout does."""
    td, th = np.asarray(td, dtype=float), np.asarray(th, dtype=float)
    if td.size != bits + 2 or th.size != bits + 2:
        raise SlopePairError(f"weights_from_ac: {td.size} states, expected {bits + 2}")
    full = (th[0] - th[1]) - (td[0] - td[1])
    if not full > 0:
        raise SlopePairError("weights_from_ac: the hold array's transfer is not positive")
    return ((td[2:] - td[0]) - (th[2:] - th[0])) / full


def edges_from_weights(weights: np.ndarray, vdd: float) -> np.ndarray:
    """Method 2: T_k = VDD sum_i b_i(k) w_i for k = 1 .. 2^bits - 1 (edges[0] NaN)."""
    w = np.asarray(weights, dtype=float)
    codes = np.arange(2 ** w.size)
    bits = (codes[:, None] >> np.arange(w.size)) & 1
    edges = vdd * bits @ w
    edges = edges.astype(float)
    edges[0] = np.nan
    return edges


def agreement(name: str, edges_1: np.ndarray, edges_2: np.ndarray, tol_lsb: float = AGREE_LSB) -> list:
    """Method 1 against method 2 on every code's DNL and INL (each by its own code: endpoint_linearity and the
    behavioural view's linearity), within tol_lsb; and the worst |DNL| and |INL| reported (method 1) against rebuilt
    (method 2)."""
    from ..model.transfer import linearity

    edges_1, edges_2 = np.asarray(edges_1, dtype=float), np.asarray(edges_2, dtype=float)
    if edges_1.size != edges_2.size:
        return [Agreement(f"{name}: DNL and INL code by code", False, f"{edges_1.size} edges against {edges_2.size}")]
    try:
        dnl_1, inl_1, _ = endpoint_linearity(edges_1)
        lin_2 = linearity(edges_2)
    except SlopePairError as exc:
        return [Agreement(f"{name}: DNL and INL code by code", False, str(exc))]

    def pair(label, one, two, k):
        a, b = float(one[k]), float(two[k])
        return f"{label}[{k}] {a:+.4f} vs {b:+.4f}", math.isfinite(a) and math.isfinite(b) and abs(a - b) <= tol_lsb

    n = edges_1.size
    items = [pair("DNL", dnl_1, lin_2.dnl, k) for k in range(1, n - 1)]
    items += [pair("INL", inl_1, lin_2.inl, k) for k in range(1, n)]
    return [every(f"{name}: DNL and INL code by code (settled levels vs AC weights, {tol_lsb} LSB)", items),
            close(f"{name}: worst |DNL|", float(np.nanmax(np.abs(dnl_1))), lin_2.dnl_worst, abs_=tol_lsb, unit=" LSB"),
            close(f"{name}: worst |INL|", float(np.nanmax(np.abs(inl_1))), lin_2.inl_worst, abs_=tol_lsb, unit=" LSB")]


# ---------------------------------------------------------------- second methods (pure functions of numbers)
# Tolerances, each from a measurement (schematic, reltol 1e-5):
# The bench prints its meas results with six significant digits (echo), 10 uV on a top plate near VDD: 0.0015 LSB
# once referred to the input (10 uV / g / LSB at g = 0.846, LSB = 7.03 mV), so a figure taken from printed levels is
# known to about twice that.
PRINT_LSB = 0.004
# ngspice's own summary (CACE's row) is computed from unrounded numbers, ours from the printed AC transfers (six
# digits, +-5e-7 on transfers up to 0.85): the gain error sums up to ten of them over the hold's transfer, at worst
# 7e-6 (measured up to 5.1e-6, ff_hot, 30 draws); a draw's worst DNL moves by a few 1e-4 LSB (measured 2e-5 on the
# statistic at tt).
SUMMARY_LSB = 1e-3
SUMMARY_GAIN = 1e-5
# The nominal run's summary (pedestal, droop from printed levels: PRINT_LSB; settling, the worst of the printed
# times: their last digit, 1 ps) against the same figures from the bench's lines. Each row's summary column and its
# tolerance: summary_check.
SUMMARY_SETTLING = 1e-12
SUMMARY_TOLERANCES = {"dac.dnl": ("dnl", SUMMARY_LSB), "dac.inl": ("inl", SUMMARY_LSB),
                      "dac.gain_error": ("gain_error", SUMMARY_GAIN), "dac.sh_pedestal": ("pedestal", PRINT_LSB),
                      "dac.sh_droop": ("droop", PRINT_LSB), "dac.settling_time": ("settling", SUMMARY_SETTLING)}
# The reported gain error (the draws' largest magnitude) against its rebuild by separate code from the same numbers.
GAIN_EXACT = 1e-12
# Gain error, settled levels (endpoint fit of the edges) against AC weights: the INL's agreement (AGREE_LSB) over the
# 254 LSB between the fit's endpoints. Measured -3.95e-6 against +4.0e-7 (tt, nominal devices), -3.31e-5 against
# -3.06e-5 (tt, draw 0).
GAIN_AGREE = AGREE_LSB / 254
# The pedestal rebuilt from code 0's levels and the AC weight of bit 0 against the edge T_1 from code 1's levels: both
# from printed levels (PRINT_LSB).
PEDESTAL_AGREE = PRINT_LSB
# Settling: ngspice takes the last time point outside the band; the crossing found here in the written waveform lies
# between that point and the next, so the two agree within that interval (measured up to 2.05 ns: ss_cold, code 66,
# where the time step has grown after the edge), plus SETTLE_SLACK for the waveform's nine printed digits.
SETTLE_SLACK = 1e-12
# Energy: ngspice's integ against a trapezoid of the written i(vdd) (nine digits), per transient: measured at most
# 0.1 % of a conversion's charge and 1.24 fC on any transient (ff_hot; 0.76 % of the 35 fC baseline).
ENERGY_INTEG_REL = 2e-3
ENERGY_INTEG_ABS = 2e-15
# The figure (ngspice's mean of its unrounded code energies) against the mean of the printed code lines (six digits).
ENERGY_FIGURE_REL = 2e-5
# Energy against the charge model: CapNetwork on the DUT netlist's capacitors, plus the measured baseline of the reset,
# track and hold inverters, plus the bit drivers' own charge measured by the drivers bench (drivers_energy). Without
# the drivers' term the residual was their charge: 31-34 / 24-27 / 79-85 fJ at tt / ss_cold / ff_hot with issue 8's
# inverters (1.5 / 1.5 / 3.4 % of the model), 77-79 / 60-61 / 172-188 fJ with issue 15's sp_drv on bits 5..7 (up to
# 10 % at ff_hot, and code dependent there: module notes above driver_netlist). With it, measured (energy bench at
# t_max_step 1 ns, drivers bench at 0.5 ns; pytest tests/test_dac.py and make signoff BLOCK=dac): -0.2 .. +4.7 fJ on
# the schematic, -1.8 .. +1.6 fJ extracted (at most 0.24 % of the model, 3.2 % of the drivers' term).
# ENERGY_HAND_REL bounds the residual against the capacitors' model (a capacitance misread, C_p, a bit's weight); its
# spread over the code set against ENERGY_SPREAD_REL (0.9-4.4 fJ measured: the code-dependent part, a swapped bit, the
# trial order, the closing clear's charge); and, since the drivers' term is 1.9-10.3 % of the model (1.9-5.1 % but at
# ff_hot on the schematic: ENERGY_HAND_REL alone would pass it doubled or left out there), the residual against
# ENERGY_DRIVERS_REL of that term plus the integration's floor (VDD x ENERGY_INTEG_ABS; measured at most 3.2 % of the
# term): the drivers' term doubled, halved, left out or of the wrong sign fails it at every corner.
ENERGY_HAND_REL = 0.05
ENERGY_SPREAD_REL = 0.005
ENERGY_DRIVERS_REL = 0.25


def ac_linearity(draw_weights: list, vdd: float) -> list:
    """Per draw the behavioural view's linearity of the AC weights' edges (method 2)."""
    from ..model.transfer import linearity

    return [linearity(edges_from_weights(w, vdd)) for w in draw_weights]


def mean_3sigma(values) -> float:
    """mean + 3 sample sigmas (n - 1) of per-draw figures (the rows' statistic); a single value: itself."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        return math.inf
    if values.size == 1:
        return float(values[0])
    return float(np.mean(values) + 3 * np.std(values, ddof=1))


def worst_magnitude(values) -> float:
    """The value of largest magnitude (its sign kept)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        return math.inf
    return float(values[int(np.argmax(np.abs(values)))])


def statistic_check(name: str, reported: float, per_draw: list, level_worst: dict, tol: float = AGREE_LSB):
    """The reported mean + 3 sigma (over the draws' AC worst values) against the same statistic rebuilt by separate
    code (agree.sample_sigma) with each level draw's value from the settled levels (method 1) in place of its AC one.
    One draw moved by d moves the statistic by at most d (1/n + 3/sqrt(n - 1)) <= d for n >= 12."""
    from ..agree import sample_sigma

    values = [float(v) for v in per_draw]
    for k, v in level_worst.items():
        if not 0 <= k < len(values):
            return Agreement(name, False, f"level draw {k} outside {len(values)} draws")
        values[k] = float(v)
    if not values or not level_worst:
        return Agreement(name, False, "no draws, or no level draw")
    rebuilt = sum(values) / len(values) + (3 * sample_sigma(values) if len(values) > 1 else 0.0)
    return close(name, reported, rebuilt, abs_=tol, unit=" LSB")


def worst_gain_check(name: str, reported: float, gains: list):
    """The reported gain error (largest magnitude over the draws) against a rebuild by separate code; exact."""
    gains = [float(g) for g in gains]
    if not gains:
        return Agreement(name, False, "no draws")
    rebuilt = sorted(gains, key=lambda g: (abs(g), g))[-1]
    return close(name, reported, rebuilt, abs_=GAIN_EXACT)


def summary_check(name: str, row: str, figure: float, summary: dict) -> Agreement:
    """A row's figure from the bench's lines against ngspice's own summary of the same run (the row CACE reads),
    within the row's SUMMARY_TOLERANCES."""
    column, tol = SUMMARY_TOLERANCES[row]
    return close(name, figure, summary.get(column, math.nan), abs_=tol)


def gain_levels_vs_ac(name: str, edges_levels, weights, vdd: float, tol: float = GAIN_AGREE) -> Agreement:
    """A draw's gain error by the settled levels (method 1's edges, endpoint fit) against its AC weights' (method
    2), within tol."""
    lsb = vdd / 2 ** BITS
    try:
        levels = endpoint_linearity(edges_levels)[2] / lsb - 1
        ac = ac_linearity([weights], vdd)[0].lsb_fit / lsb - 1
    except SlopePairError as exc:
        return Agreement(name, False, str(exc))
    return close(name, levels, ac, abs_=tol)


def pedestal_check(name: str, reported: float, vdd: float, w0: float, h0: float, d0: float, g: float,
                   tol: float = PEDESTAL_AGREE):
    """|T_1 / LSB - 1| (method 1: code 1's settled levels) against T_1 rebuilt from code 0: at vin = 0 and code 0 the
    nodes differ by the two pedestals only, and bit 0 moves the DAC's level by VDD w_0 of input (AC weight), so
    T_1 = VDD w_0 + (h_0 - d_0) / g, g the AC's (g - e) (Draw.ac_gain)."""
    lsb = vdd / 2 ** BITS
    if not g > 0:
        return Agreement(name, False, f"g = {g!r}")
    rebuilt = abs((vdd * w0 + (h0 - d0) / g) / lsb - 1)
    return close(name, reported, rebuilt, abs_=tol, unit=" LSB")


def droop_from_wave(wave: dict, t1: float, t2: float, g: float, lsb: float) -> float:
    """The change of vhold - vdac between t1 and t2 in a written droop transient, referred to the input (LSB)."""
    t, d, h = wave["time"], wave["v(vdac)"], wave["v(vhold)"]
    if not (t[0] <= t1 < t2 <= t[-1]):
        return math.inf
    diff = np.interp([t1, t2], t, h - d)
    return float(abs(diff[1] - diff[0]) / g / lsb)


def droop_checks(name: str, reported: float, rows: list, waves: list, t1: float, t2: float, g: float, lsb: float,
                 tol: float = PRINT_LSB) -> list:
    """Each droop case as ngspice measured it (meas find at t1, t2) against the same case from its written waveform;
    the reported figure (the worst case) against the worst of the waveforms."""
    if len(rows) != len(waves) or not rows:
        return [Agreement(f"{name}: droop meas vs waveform", False, f"{len(rows)} cases, {len(waves)} waveforms")]
    items, from_waves = [], []
    for r, w in zip(rows, waves):
        meas = abs((r["h2"] - r["d2"]) - (r["h1"] - r["d1"])) / g / lsb
        wave = droop_from_wave(w, t1, t2, g, lsb)
        from_waves.append(wave)
        items.append((f"case {int(r['case'])}: meas {meas:.5f}, waveform {wave:.5f} LSB",
                      math.isfinite(wave) and abs(meas - wave) <= tol))
    return [every(f"{name}: droop meas vs waveform", items),
            close(f"{name}: droop figure vs worst waveform", reported, max(from_waves), abs_=tol, unit=" LSB")]


def settling_from_wave(t: np.ndarray, v: np.ndarray, t_post: float, t_bit: float, t_fin: float, code: int) -> tuple:
    """(time, interval): the time after t_bit at which node v last leaves the band of half a top-plate LSB
    ((v(t_post) - final) / (2 code), t_post before the node's step) around its final value, the crossing
    interpolated between the waveform's points
    (0 when it never leaves it), and the spacing of the two points the crossing lies between."""
    post, fin = np.interp([t_post, t_fin], t, v)
    band = abs(post - fin) / (2 * code)
    sel = (t >= t_bit) & (t <= t_fin)
    ts, dev = t[sel], np.abs(v[sel] - fin)
    outside = np.flatnonzero(dev > band)
    if outside.size == 0:
        return 0.0, float(ts[1] - ts[0]) if ts.size > 1 else 0.0
    i = int(outside[-1])
    if i + 1 >= ts.size:
        return float(ts[i] - t_bit), 0.0
    # linear crossing of |v - fin| = band between points i (outside) and i + 1 (inside)
    frac = (dev[i] - band) / (dev[i] - dev[i + 1])
    return float(ts[i] + frac * (ts[i + 1] - ts[i]) - t_bit), float(ts[i + 1] - ts[i])


def settling_checks(name: str, reported: float, codes: dict, wave: dict, step: dict,
                    slack: float = SETTLE_SLACK) -> list:
    """Every code's settling time of both nodes as ngspice measured it (the last point outside the band) against the
    crossing found here in the written every-code waveform, within the spacing of the points around the crossing;
    the reported figure (the worst) against the worst of the waveform's, within its crossing's spacing."""
    t = wave["time"]
    items, worst, worst_gap = [], 0.0, 0.0
    for idx, c in enumerate(codes["c"]):
        c = int(c)
        if c == 0:
            continue
        t0 = c * step["t_step"]
        t_post = t0 + step["t_sample"] + step["t_gap"] - 1e-9
        t_bit = t0 + step["t_sample"] + 2 * step["t_gap"] + step["t_code"]
        t_fin = t0 + step["t_step"] - step["t_guard"]
        # the band: vdac's step at the code (from just before it), vhold's at the hold (from before the hold)
        for node, col, t_from in (("v(vdac)", "tsd", t_bit - 1e-9), ("v(vhold)", "tsh", t_post)):
            found, gap = settling_from_wave(t, wave[node], t_from, t_bit, t_fin, c)
            if found > worst:
                worst, worst_gap = found, gap
            meas = float(codes[col][idx])
            items.append((f"code {c} {node}: meas {meas * 1e9:.3f} ns, waveform {found * 1e9:.3f} ns (points "
                          f"{gap * 1e9:.3f} ns apart)", abs(meas - found) <= gap + slack))
    return [every(f"{name}: settling meas vs waveform", items),
            close(f"{name}: settling figure vs worst waveform", reported, worst, abs_=worst_gap + slack, unit=" s")]


def trapezoid_charge(wave: dict) -> float:
    """The charge (C) the supply's current carries over a written transient (trapezoid rule)."""
    t, i = wave["time"], wave["i(vdd)"]
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def energy_checks(name: str, reported: float, rows: list, waves: list, hand: list, drivers: list,
                  integ_rel: float = ENERGY_INTEG_REL, hand_rel: float = ENERGY_HAND_REL,
                  spread_rel: float = ENERGY_SPREAD_REL, drivers_rel: float = ENERGY_DRIVERS_REL,
                  vdd: float = None) -> list:
    """The energy bench's second methods. rows: (code, q, e) of each transient, the baseline (code -1) first; waves:
    their i(vdd); hand: the charge model's energy of each code of rows[1:] (CapNetwork.energy on the DUT netlist's
    capacitors, the top plates' capacitance to ground fitted to the bench's MSB step; conversion_energy for an ideal
    array); drivers: the drivers' own energy of each code of rows[1:] (drivers_energy, the drivers bench). (1) integ
    against the waveform's trapezoid, each transient; (2) the figure against the mean of the code lines; for each code
    the residual e - baseline - hand - drivers: (3) within hand_rel of the capacitors' model, (4) the same for every
    code within spread_rel of the mean model figure, (5) within drivers_rel of the drivers' term plus VDD x
    ENERGY_INTEG_ABS (vdd: the supply; default the baseline's e / -q)."""
    if len(rows) < 2 or len(rows) != len(waves) or int(rows[0]["code"]) != -1 or len(hand) != len(rows) - 1 or \
            len(drivers) != len(rows) - 1:
        return [Agreement(f"{name}: energy bench", False, f"{len(rows)} transients, {len(waves)} waveforms, "
                                                          f"{len(hand)} model and {len(drivers)} drivers' figures")]
    items = []
    for r, w in zip(rows, waves):
        q_trap = trapezoid_charge(w)
        items.append((f"code {int(r['code'])}: integ {r['q']:.6g} C, trapezoid {q_trap:.6g} C",
                      math.isfinite(q_trap) and abs(r["q"] - q_trap) <= integ_rel * abs(q_trap) + ENERGY_INTEG_ABS))
    out = [every(f"{name}: energy integ vs trapezoid", items)]
    base = float(rows[0]["e"])
    codes = rows[1:]
    out.append(close(f"{name}: energy figure vs code lines", reported, sum(r["e"] for r in codes) / len(codes),
                     rel=ENERGY_FIGURE_REL, unit=" J"))
    residual = [r["e"] - base - h - d for r, h, d in zip(codes, hand, drivers)]
    mean_hand = sum(hand) / len(hand)
    out.append(every(f"{name}: energy vs charge model + drivers + baseline",
                     [(f"code {int(r['code'])}: {r['e']:.5g} J, model {h:.5g} + drivers {d:.4g} + baseline {base:.3g} "
                       f"J", abs(res) <= hand_rel * h) for r, h, d, res in zip(codes, hand, drivers, residual)]))
    spread = max(residual) - min(residual)
    out.append(Agreement(f"{name}: energy residual the same for every code", spread <= spread_rel * mean_hand,
                         f"residual {min(residual):.4g} .. {max(residual):.4g} J, spread {spread:.3g} J (tolerance "
                         f"{spread_rel * mean_hand:.3g} J)"))
    supply = vdd if vdd is not None else (-rows[0]["e"] / rows[0]["q"] if rows[0]["q"] else math.nan)
    floor = abs(supply) * ENERGY_INTEG_ABS
    out.append(every(f"{name}: energy residual within the drivers' term's tolerance",
                     [(f"code {int(r['code'])}: residual {res:.4g} J, drivers {d:.4g} J (tolerance "
                       f"{drivers_rel * abs(d) + floor:.3g} J)", abs(res) <= drivers_rel * abs(d) + floor)
                      for r, d, res in zip(codes, drivers, residual)]))
    return out


# ---------------------------------------------------------------- results
@dataclass
class Draw:
    """One pass of the bench (nominal devices, or one Monte Carlo draw) at a corner."""
    corner: Corner
    index: int
    codes: dict  # CODE_COLUMNS -> array by code; None for a draw that ran the AC weights only
    droop: list  # rows of DROOP_COLUMNS
    ac: dict  # AC_COLUMNS -> array by state
    retrack: dict = None  # RETRACK_COLUMNS (a level draw)
    cal: dict = None  # CAL_COLUMNS (a level draw)

    @property
    def lsb(self) -> float:
        return self.corner.vdd / 2 ** BITS

    @property
    def vin(self) -> np.ndarray:
        return self.codes["c"] * self.lsb

    def edges_levels(self) -> np.ndarray:
        return edges_from_levels(self.vin, self.codes["d"], self.codes["h"], self.codes["dhold"], self.codes["hhold"])

    def weights(self) -> np.ndarray:
        return weights_from_ac(self.ac["td"], self.ac["th"])

    def ac_gain(self) -> float:
        """g - e by AC: the hold's bottom plate's transfer to vhold less its coupling to vdac (weights_from_ac)."""
        td, th = self.ac["td"], self.ac["th"]
        return float((th[0] - th[1]) - (td[0] - td[1]))

    def edges_weights(self) -> np.ndarray:
        return edges_from_weights(self.weights(), self.corner.vdd)

    def gain(self) -> float:
        """g = C_H / (C_H + C_p) from the hold's levels before the code: the top-plate division both nodes share."""
        h = self.codes["hhold"]
        return float((h[0] - h[-1]) / (self.vin[-1] - self.vin[0]))

    def figures(self) -> dict:
        """Method 1's figures of a level draw: worst |DNL| and |INL| (LSB, endpoint fit); gain_error (LSB_fit / LSB - 1);
        offset (T_1 / LSB - 1: the sample's pedestal against the DAC's, referred to the input); settling (s, the worst
        of both nodes over the codes); droop (LSB: the worst change of vhold - vdac over t_droop among the cases,
        referred to the input by g); pedestal_h, pedestal_d (V: each node's step at its release, read at code 0 where
        nothing else moves); retrack (V: how far vhold rises above VDD when a full-scale input is re-tracked); cal_diff
        (V: |vdac - vhold| with the tie closed, at the last read); cal_level (fraction of VDD); g."""
        if self.codes is None:
            raise SlopePairError(f"draw {self.index} ran the AC weights only")
        edges = self.edges_levels()
        dnl, inl, lsb_fit = endpoint_linearity(edges)
        g = self.gain()
        c = self.codes
        droop = max(abs((r["h2"] - r["d2"]) - (r["h1"] - r["d1"])) for r in self.droop) / g / self.lsb
        vdd = self.corner.vdd
        return {"dnl": float(np.nanmax(np.abs(dnl))), "inl": float(np.nanmax(np.abs(inl))),
                "gain_error": float(lsb_fit / self.lsb - 1), "offset": float(edges[1] / self.lsb - 1),
                "settling": float(max(np.max(c["tsd"]), np.max(c["tsh"]))), "droop": float(droop),
                "pedestal_h": float(c["h"][0] - vdd), "pedestal_d": float(c["d"][0] - vdd),
                "retrack": float(self.retrack["rise"]), "cal_diff": float(abs(self.cal["d3"] - self.cal["h3"])),
                "cal_level": float(self.cal["d3"] / vdd), "g": g}


@dataclass
class CodesRun:
    corner: Corner
    samples: int
    draws: list
    run_dir: Path
    summary: dict = None  # SUMMARY_COLUMNS, as ngspice computed them (CACE's row)
    waves: list = None  # per level draw: {"time", "v(vdac)", "v(vhold)"} of the every-code transient (write_waves)
    droop_waves: list = None  # per level draw and droop case, in order

    @property
    def level_draws(self) -> list:
        return [d for d in self.draws if d.codes is not None]

    def checks(self) -> list:
        out = []
        for draw in self.draws:
            if draw.codes is None:
                continue
            out += agreement(f"{self.corner.name} draw {draw.index}", draw.edges_levels(), draw.edges_weights())
        return out


def codes_bench(dut: Path, corner: Corner, samples: int = 0, seed: int = 1, folder: str = None,
                level_draws: int = None, settings: dict = None, write_waves: bool = False) -> CodesRun:
    """One ngspice run of the codes bench at `corner`: nominal devices (samples = 0) or `samples` Monte Carlo draws
    (mismatch sections, seeded), the first `level_draws` of them (default all; 0: none) with the every-code
    transient; write_waves: their transients written too."""
    require_kit()
    folder = folder or f"dac/codes/{corner.name}_{samples}"
    values = bench_values(corner, samples, seed, level_draws, settings, write_waves)
    run = run_bench(CODES_TB, run_dir(folder), values, dut, XSCHEM_DIR / f"{CELL}.sym")
    return read_codes(run, corner, samples, int(values["level_draws"]), write_waves, settings)


def _indices(rows: list, column: str, where) -> list:
    """A column of bench lines as whole numbers (comparator.integer_column)."""
    from .comparator import integer_column

    return integer_column(rows, column, where)


def read_codes(run, corner: Corner, samples: int, n_level: int, write_waves: bool = False,
               settings: dict = None) -> CodesRun:
    """What the codes bench wrote (run: bench.BenchRun, its result_file), every line accounted for: one summary of
    max(1, samples) draws; per level draw (the first n_level) every code once in order, the droop cases once in
    DROOP_CASES' order with their codes, one re-track and one calibration line; per draw the AC states once in order;
    the waveforms one a level draw and case, the every-code one to its last code's read. A line missing, duplicated
    or garbled is a one-line error, never a figure from the lines that are left."""
    from .comparator import read_waves

    n_draws, ncodes, ncases = max(1, int(samples)), 2 ** BITS, len(DROOP_CASES)
    where = run.run_dir
    rows = ngspice.read_table(run.result_file("_codes"), CODE_COLUMNS) if n_level else []
    droop = ngspice.read_table(run.result_file("_droop"), DROOP_COLUMNS) if n_level else []
    retrack = ngspice.read_table(run.result_file("_retrack"), RETRACK_COLUMNS) if n_level else []
    cal = ngspice.read_table(run.result_file("_cal"), CAL_COLUMNS) if n_level else []
    ac = ngspice.read_table(run.result_file("_ac"), AC_COLUMNS)
    summary = ngspice.read_table(run.result_file(), SUMMARY_COLUMNS)
    if len(summary) != 1 or _indices(summary, "ndraws", where) != [n_draws] or len(rows) != n_level * ncodes or \
            len(ac) != n_draws * (BITS + 2) or len(droop) != n_level * ncases:
        raise SlopePairError(f"codes bench wrote {len(summary)} summaries, {len(rows)} code rows, {len(droop)} droop "
                             f"rows, {len(ac)} AC rows; expected 1 ({n_draws} draws), {n_level * ncodes}, "
                             f"{n_level * ncases}, {n_draws * (BITS + 2)} ({where})")
    for name, lines in (("re-track", retrack), ("calibration", cal)):
        if _indices(lines, "k", where) != list(range(n_level)):
            raise SlopePairError(f"codes bench wrote {name} lines for draws {_indices(lines, 'k', where)}, expected "
                                 f"0 .. {n_level - 1} once each ({where})")
    ac_k, row_k, droop_k = (_indices(t, "k", where) for t in (ac, rows, droop))
    draws = []
    for k in range(n_draws):
        states = [r for r, rk in zip(ac, ac_k) if rk == k]
        if _indices(states, "state", where) != list(range(BITS + 2)):
            raise SlopePairError(f"codes bench draw {k}: AC states out of order ({where})")
        codes, cases = None, []
        if k < n_level:
            mine = [r for r, rk in zip(rows, row_k) if rk == k]
            if _indices(mine, "c", where) != list(range(ncodes)):
                raise SlopePairError(f"codes bench draw {k}: codes out of order ({where})")
            codes = {col: np.array([r[col] for r in mine]) for col in CODE_COLUMNS}
            cases = [r for r, rk in zip(droop, droop_k) if rk == k]
            written = [(i, r["cvin"], r["cdac"]) for i, r in zip(_indices(cases, "case", where), cases)]
            if written != [(i, cv, cd) for i, (cv, cd) in enumerate(DROOP_CASES)]:
                raise SlopePairError(f"codes bench draw {k}: droop cases {written}, expected "
                                     f"{[(i, cv, cd) for i, (cv, cd) in enumerate(DROOP_CASES)]} ({where})")
        draws.append(Draw(corner, k, codes, cases, {col: np.array([r[col] for r in states]) for col in AC_COLUMNS},
                          retrack[k] if k < n_level else None, cal[k] if k < n_level else None))
    waves = droop_waves = None
    if write_waves and n_level:
        waves = read_waves(run.result_file("_wave"))
        droop_waves = read_waves(run.result_file("_droopwave"))
        if len(waves) != n_level or len(droop_waves) != n_level * ncases:
            raise SlopePairError(f"codes bench wrote {len(waves)} every-code and {len(droop_waves)} droop waveforms "
                                 f"for {n_level} level draws ({where})")
        step = {**STEP, **(settings or {})}
        end = ncodes * step["t_step"] - step["t_guard"]  # the last code's final read (settling_checks)
        # the droop's second read (cross_checks: t1 + t_droop)
        t2 = step["t_sample"] + 2 * step["t_gap"] + step["t_settle"] + step["t_droop"]
        for kind, found, last in (("every-code", waves, end), ("droop", droop_waves, t2)):
            short = [i for i, w in enumerate(found) if not w["time"][-1] >= last]
            if short:
                raise SlopePairError(f"codes bench: {kind} waveform {short[0]} ends at "
                                     f"{found[short[0]]['time'][-1]:.6g} s, before its last read at {last:.6g} s "
                                     f"({where})")
    return CodesRun(corner, samples, draws, where, summary[0], waves, droop_waves)


def codes_corners(dut: Path, corners: list, samples: int = 0, seed: int = 1, folder: str = "dac/codes",
                  level_draws: int = None) -> dict:
    """codes_bench at every corner, in parallel (corners.run_all; one ngspice thread each): {corner name: CodesRun}.
    The DUT netlist must exist already (dut_netlist), so the jobs do not netlist it at the same time."""
    jobs = list(corners)
    runs = run_all(jobs, lambda c: codes_bench(dut, c, samples, seed, f"{folder}/{c.name}_{samples}", level_draws))
    return {c.name: r for c, r in zip(jobs, runs)}


# ---------------------------------------------------------------- conversion energy (transistor level)
# The energy bench (cace/templates/dac_energy_tb.sch): one transient a code, the plain SAR's trial sequence as the hand
# model conversion_energy counts it (bit i set at its trial, cleared half a trial later on a 0 decision; every bit
# cleared at the end; then the reset), vin = 0 so the hold array's bottom plate never moves: the DAC alone switches,
# plus the reset, track and hold inverters, which a baseline transient without trials measures. The code set
# 8 + 16 j (j < 16): its hand-model mean is 0.085 % below the mean over all 256 codes (every bit 0 and 1 equally
# often; 17 j gave -0.68 %). t_trial 100 ns: the array settles in under 17 ns (README, settling); the charge does not
# depend on the timing once settled.
ENERGY = {"t_start": 100e-9, "t_gap": 10e-9, "t_edge": 1e-9, "t_trial": 100e-9, "t_tail": 200e-9,
          "code_first": 8, "code_step": 16, "code_count": 16}
# t_max_step: with issue 15's drivers bit 7's plates settle in a fraction of a ns, and after its edges the trapezoidal
# rule left i(vdd) alternating from point to point at the former 20 ns largest step; ngspice's `meas integ` (Simpson's
# rule on the points) and the trapezoid of the written current then parted by up to 6.7 fC, past ENERGY_INTEG_ABS.
# Measured on both views at the CI corners, 17 transients each (python -m slope_pair.benches.dac --energy --max-step S
# [--dut the C extraction --view extracted]; README, "The energy: numerics and the drivers' own charge"), at 20 / 10 /
# 5 / 2.5 / 1 / 0.5 ns: integ against the trapezoid at most 6.7 / 6.0 / 1.6 / 0.6 / 0.96 / 0.35 fC; each code's
# residual against the charge model with the drivers' term -3.8 .. +14.6 / -10.6 .. +3.1 / -1.3 .. +2.6 / -1.1 .. +5.0 /
# -1.6 .. +4.7 / -0.5 .. +4.1 fJ; the figure at 1 ns within 1.7 fJ (0.06 %, schematic ff_hot; 0.1-0.4 fJ elsewhere) of
# the 0.5 ns figure. 1 ns keeps the integration a factor 2 inside ENERGY_INTEG_ABS (2.5 ns did as well on these runs;
# 1 ns, the edge time, leaves a margin for faster drivers); a run takes 9-12 s (6-9 s at 20 ns).
ENERGY_NUMERICS = {"reltol": 1e-5, "t_max_step": 1e-9}
ENERGY_CODE_COLUMNS = ["code", "q", "e", "vpre", "vmsb"]
ENERGY_SUMMARY = ["e_mean", "e_base", "ncodes", "vpre", "vmsb"]


def energy_codes(settings: dict = None) -> list:
    """The code set of the energy bench."""
    s = {**ENERGY, **(settings or {})}
    return [int(s["code_first"] + j * s["code_step"]) for j in range(int(s["code_count"]))]


def energy_values(corner: Corner, settings: dict = None) -> dict:
    """Every placeholder of the energy bench (nominal devices)."""
    return {**corner_values(corner, mismatch=False),
            **{k: fmt(v) for k, v in {**ENERGY, **ENERGY_NUMERICS, **LOAD, **(settings or {})}.items()},
            "bits": str(BITS)}


@dataclass
class EnergyRun:
    corner: Corner
    summary: dict  # ENERGY_SUMMARY
    codes: list  # rows of ENERGY_CODE_COLUMNS, the baseline (code -1) first
    waves: list  # per transient (baseline first): {"time", "i(vdd)"}
    run_dir: Path

    def figure(self) -> float:
        """dac.energy_per_conversion: the mean over the code set of VDD x the charge drawn in one conversion cycle
        (ngspice integ), the reset, track and hold inverters included."""
        return float(self.summary["e_mean"])

    def top_parasitic(self) -> float:
        """C_p (F) of the DAC's top plate from the bench's own MSB step: g = (vpre - vmsb) / (VDD / 2) =
        C_total / (C_total + C_p) with C_total = 256 nominal units (255 and the dummy)."""
        vdd = self.corner.vdd
        step = self.summary["vpre"] - self.summary["vmsb"]
        units = 2 ** BITS * mim_capacitance()
        return float(units * (vdd / 2) / step - units)


def energy_bench(dut: Path, corner: Corner, folder: str = None, settings: dict = None) -> EnergyRun:
    """One ngspice run of the energy bench at `corner` (nominal devices)."""
    require_kit()
    folder = folder or f"dac/energy/{corner.name}"
    values = energy_values(corner, settings)
    run = run_bench(ENERGY_TB, run_dir(folder), values, dut, XSCHEM_DIR / f"{CELL}.sym")
    return read_energy(run, corner, settings)


def read_energy(run, corner: Corner, settings: dict = None) -> EnergyRun:
    """What the energy bench wrote (run: bench.BenchRun): one summary counting the code set, the baseline (code -1)
    and each code of the set once in order, one waveform a transient with the supply's current. A line missing,
    duplicated or garbled is a one-line error."""
    from .comparator import read_waves

    summary = ngspice.read_table(run.result_file(), ENERGY_SUMMARY)
    codes = ngspice.read_table(run.result_file("_codes"), ENERGY_CODE_COLUMNS)
    waves = read_waves(run.result_file("_wave"))
    want = [-1] + energy_codes(settings)
    got = _indices(codes, "code", run.run_dir)
    if len(summary) != 1 or _indices(summary, "ncodes", run.run_dir) != [len(want) - 1] or got != want or \
            len(waves) != len(want) or not all("i(vdd)" in w for w in waves):
        raise SlopePairError(f"energy bench wrote {len(summary)} summaries, codes {got}, {len(waves)} waveforms; "
                             f"expected 1 of {len(want) - 1} codes, {want}, {len(want)} with i(vdd) ({run.run_dir})")
    return EnergyRun(corner, summary[0], codes, waves, run.run_dir)


# The drivers bench (dac_drivers_tb.sch; module notes above driver_netlist): the energy bench's reset, sample and
# edges (t_start, t_gap, t_edge), then t_quiet (its second half gives the quiet current, 0.03 nA at tt, 0.2 nA at
# ff_hot) and one event every t_event = half a trial, the shortest interval of the energy bench (a plate settles in
# under 1 ns). A window starts t_pre before its event. t_max_step 0.5 ns: each event's charge moved by at most 0.16 fJ
# (schematic ff_hot, extracted tt) against 0.25 ns; the run takes 2-3 s.
DRIVERS = {"t_quiet": 100e-9, "t_event": ENERGY["t_trial"] / 2, "t_pre": 2e-9}
DRIVERS_NUMERICS = {"reltol": 1e-5, "t_max_step": 0.5e-9}
DRIVERS_SUMMARY = ["t_stop", "points"]


def drivers_settings(settings: dict = None) -> dict:
    """The drivers bench's timing: the energy bench's t_start, t_gap, t_edge (so that its edges are the same) and
    DRIVERS, updated by `settings`."""
    return {**{k: ENERGY[k] for k in ("t_start", "t_gap", "t_edge")}, **DRIVERS, **(settings or {})}


@dataclass
class DriversRun:
    corner: Corner
    inserted: dict  # the ideal capacitors in the drivers bench's DUT, by network name (driver_netlist)
    times: list
    words: list
    wave: dict  # {"time", "i(vdd)", "v(vdac)"}
    settings: dict
    run_dir: Path

    def network(self) -> CapNetwork:
        """The inserted capacitors, the top plates' remaining capacitance to ground (the bench's load, the reset and
        tie devices' junctions) fitted to this run's own MSB step (vdac before bit 7's set and before its clear)."""
        vdd, pre = self.corner.vdd, self.settings["t_pre"]
        t, v = self.wave["time"], self.wave["v(vdac)"]
        k = self.words.index(1 << (BITS - 1))
        step = float(np.interp(self.times[k] - pre, t, v) - np.interp(self.times[k + 1] - pre, t, v))
        return CapNetwork(self.inserted, vdd, fit_top_capacitance(self.inserted, vdd, step))

    def measured(self) -> tuple:
        """(each event's charge from VDD less the quiet current's, the quiet current): window_charges."""
        return window_charges(self.wave, self.times, self.settings)

    def charges(self) -> dict:
        """The drivers' own charge (C) of each kind of event (driver_charges)."""
        return driver_charges(self.words, self.measured()[0], self.network())


def drivers_bench(dut: Path, corner: Corner, folder: str = None, settings: dict = None,
                  numerics: dict = None, cap_scale: float = 1.0) -> DriversRun:
    """One ngspice run of the drivers bench at `corner` (nominal devices) on the view's DUT netlist: its transistors
    with the charge model's capacitors inserted again (driver_netlist), the energy bench's closing groups. cap_scale:
    every capacitor inserted (and so subtracted) scaled by it, to see how much the drivers' own charge depends on its
    load (1: the netlist's own)."""
    from .comparator import read_waves

    require_kit()
    folder = folder or f"dac/drivers/{corner.name}"
    s = drivers_settings(settings)
    times, words, t_stop = driver_schedule(closing_groups(energy_codes()), s)
    where = run_dir(folder)
    derived = where / f"{CELL}_drivers.spice"
    caps = {key: cap_scale * c for key, c in netlist_capacitors(dut).items()}
    inserted = driver_netlist(dut, caps, derived)
    values = {**corner_values(corner, mismatch=False),
              **{k: fmt(v) for k, v in {**s, **DRIVERS_NUMERICS, **(numerics or {}), **LOAD}.items()
                 if k in ("t_start", "t_gap", "t_edge", "reltol", "t_max_step", "cload")},
              "t_stop": fmt(t_stop), **driver_pwl(times, words, corner.vdd, s["t_edge"])}
    run = run_bench(DRIVERS_TB, where, values, derived, XSCHEM_DIR / f"{CELL}.sym")
    summary = ngspice.read_table(run.result_file(), DRIVERS_SUMMARY)
    waves = read_waves(run.result_file("_wave"))
    if len(summary) != 1 or len(waves) != 1 or not {"i(vdd)", "v(vdac)"} <= set(waves[0]) or \
            abs(waves[0]["time"][-1] - t_stop) > 1e-12 or len(waves[0]["time"]) != int(summary[0]["points"]):
        raise SlopePairError(f"drivers bench wrote {len(summary)} summaries and {len(waves)} waveforms, or stopped "
                             f"short of {t_stop:.4g} s ({where})")
    return DriversRun(corner, inserted, times, words, waves[0], s, where)


# ---------------------------------------------------------------- the energy's second method in figures (README)
def energy_report(dut: Path, view: str, corners: list, folder: str = "dac/energy_report", max_step: float = None,
                  cap_scale: float = 1.0) -> tuple:
    """The energy bench and the drivers bench at each corner (corners.run_all) and their figures as text: the figure,
    ngspice's integ against the trapezoid, the drivers' own charge of each kind of event, the drivers' term, and the
    residual of each code against the charge model (the capacitors, the baseline, the drivers' term) with and without
    the drivers' term; then energy_checks. max_step: the energy bench's largest step (default ENERGY_NUMERICS');
    cap_scale: the drivers bench's capacitors scaled (drivers_bench). Returns (text, every check agrees)."""
    import time

    settings = None if max_step is None else {"t_max_step": float(max_step)}
    jobs = [(kind, c) for c in corners for kind in ("energy", "drivers")]

    def run_job(job):
        kind, corner = job
        start = time.monotonic()
        if kind == "energy":
            out = energy_bench(dut, corner, f"{folder}/{view}/energy/{corner.name}", settings)
        else:
            out = drivers_bench(dut, corner, f"{folder}/{view}/drivers/{corner.name}", cap_scale=cap_scale)
        return out, time.monotonic() - start

    done = dict(zip(jobs, run_all(jobs, run_job)))
    step = ENERGY_NUMERICS["t_max_step"] if max_step is None else float(max_step)
    lines, ok = [f"dac_sh energy, {view} view, DUT {dut}"], True
    for corner in corners:
        (energy, t_e), (drivers, t_d) = done[("energy", corner)], done[("drivers", corner)]
        vdd, fj = corner.vdd, lambda q: q * corner.vdd * 1e15  # noqa: E731
        trap = [trapezoid_charge(w) for w in energy.waves]
        dev = [r["q"] - q for r, q in zip(energy.codes, trap)]
        inside = sum(abs(d) <= ENERGY_INTEG_REL * abs(q) + ENERGY_INTEG_ABS for d, q in zip(dev, trap))
        lines.append(f"{view} {corner.name}: energy bench (largest step {step * 1e9:g} ns, {t_e:.0f} s): figure "
                     f"{energy.figure() * 1e12:.4f} pJ; integ - trapezoid worst {max(dev, key=abs) * 1e15:+.2f} fC, "
                     f"{inside} of {len(dev)} transients within 0.2 % + 2 fC")
        charges = drivers.charges()
        groups = closing_groups(energy_codes())
        excess = {g: charges[("group", g)] - sum(charges[("clear", i)] for i in range(BITS) if (g >> i) & 1)
                  for g in groups}
        lines.append(f"  drivers bench ({t_d:.0f} s, capacitors x {cap_scale:g}): quiet current "
                     f"{drivers.measured()[1] * 1e9:.3f} nA; own charge x VDD, fJ, bit 7 .. 0: set "
                     + " / ".join(f"{fj(charges[('set', i)]):.2f}" for i in reversed(range(BITS))) + "; cleared "
                     + " / ".join(f"{fj(charges[('clear', i)]):.2f}" for i in reversed(range(BITS))))
        top = max(groups, key=lambda g: abs(excess[g]))
        lines.append(f"  closing groups against their bits' single clears: {fj(min(excess.values())):+.2f} .. "
                     f"{fj(max(excess.values())):+.2f} fJ (largest: group {top}, {fj(charges[('group', top)]):.1f} "
                     f"against {fj(charges[('group', top)] - excess[top]):.1f} fJ)")
        network = energy_network(dut, energy)
        codes = [int(r["code"]) for r in energy.codes[1:]]
        hand = [network.energy(c) for c in codes]
        drv = [drivers_energy(c, charges, vdd) for c in codes]
        base = float(energy.codes[0]["e"])
        bare = [r["e"] - base - h for r, h in zip(energy.codes[1:], hand)]
        res = [b - d for b, d in zip(bare, drv)]
        past = [c for c, b, h in zip(codes, bare, hand) if abs(b) > ENERGY_HAND_REL * h]
        lines.append(f"  drivers' term a conversion: {min(drv) * 1e15:.1f} .. {max(drv) * 1e15:.1f} fJ, mean "
                     f"{np.mean(drv) * 1e15:.1f} fJ ({min(d / h for d, h in zip(drv, hand)) * 100:.1f} .. "
                     f"{max(d / h for d, h in zip(drv, hand)) * 100:.1f} % of the capacitors' model)")
        lines.append(f"  residual (bench - baseline - capacitors - drivers): {min(res) * 1e15:+.2f} .. "
                     f"{max(res) * 1e15:+.2f} fJ, spread {(max(res) - min(res)) * 1e15:.2f} fJ (tolerance "
                     f"{ENERGY_SPREAD_REL * np.mean(hand) * 1e15:.1f}), worst against the capacitors' model "
                     f"{max(abs(x) / h for x, h in zip(res, hand)) * 100:.2f} %, against the drivers' term "
                     f"{max(abs(x) / d for x, d in zip(res, drv)) * 100:.1f} %")
        lines.append(f"  without the drivers' term: {min(bare) * 1e15:+.1f} .. {max(bare) * 1e15:+.1f} fJ; past "
                     f"{ENERGY_HAND_REL:.0%} of the capacitors' model at codes {past or 'none'}")
        for check in energy_checks(f"{view} {corner.name}", energy.figure(), energy.codes, energy.waves, hand, drv,
                                   vdd=vdd):
            ok &= check.ok
            lines.append(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
    return "\n".join(lines), ok


# ---------------------------------------------------------------- kickback (issue 15; README "Kickback"): no spec row
# At each comparator clock the selected half's input pair pulls a common-mode charge from both floating top plates; it
# returns to the supplies through each array's bottom plates and the devices that hold them, and while it flows each
# top plate lags by the current times its source impedance. To first order a top plate is its array (C_t) in series
# with R_eff = sum_i R_i (C_i / C_t)^2 (R_i: the devices holding bit i's plates; the hold's top: R_eff = R_MH), in
# parallel with its parasitic C_p to a fixed potential. For a current I pulled from the top, once the plates' own
# time constants have passed, the top sits I R_eff (C_t / (C_t + C_p))^2 = g^2 I R_eff below the ideal capacitive
# ramp: Z(s) = (1 + s R_eff C_t) / (s (C_t + C_p + s R_eff C_t C_p)) = 1 / (s C) + R_eff g^2 + O(s), C = C_t + C_p.
# The same current from both tops therefore leaves vdac - vhold moved by g^2 I (R_eff,hold - R_eff,dac): kick_hand.
# The kick bench (cace/templates/dac_kick_tb.sch) pulls q_kick from each top plate (after the sample, the hold and the
# code, vin at the code's level, each top loaded with the benches' cload) and reads vdac - vhold at the middle of the
# kick's flat part against 1 ns before it; the on-resistance bench (cace/templates/dac_ron_tb.sch) holds each bottom-
# plate net at |V_DS| = v_ds from an ideal source (operating points, every bit set, then every bit clear; hb with MH
# on) and reads R = v_ds / I. 72 fC is about 60 mV on C_total + C_p, the common-mode kick the converter's co-
# simulation showed (issue 15).
KICK_TB = BLOCK_DIR / "cace" / "templates" / "dac_kick_tb.sch"
RON_TB = BLOCK_DIR / "cace" / "templates" / "dac_ron_tb.sch"
KICK = {"t_start": 100e-9, "t_gap": 10e-9, "t_edge": 1e-9, "t_code": 170e-9, "t_kick": 400e-9, "t_kedge": 1e-9,
        "t_kflat": 9e-9, "q_kick": 72e-15, "t_post": 15e-9}
KICK_CODES = (0, 1, 31, 64, 127, 128, 191, 255)  # both ends, each MSB half's ends, the major carry, bits 5..7 alone
# t_max_step: the difference mid - pre is what counts. Measured on the schematic at tt, every code of KICK_CODES
# (python -m slope_pair.benches.dac --kick --corners tt --max-step S, the rows' mid - pre): at 100 ps within 0.005 uV
# of the 20 ps run's, at 0.5 ns 0.15 uV, at 1 ns 0.37 uV (0.05 Ohm at 7.2 uA). 100 ps: about 1 s a code (20 ps: 3.5 s).
KICK_NUMERICS = {"reltol": 1e-5, "t_max_step": 100e-12}
RON = {"v_ds": 0.05}
KICK_COLUMNS = ["code", "pre", "mid", "dmax", "dmin", "post", "dpre", "hpre"]
KICK_SUMMARY = ["ncodes", "dvmin", "dvmax"]
RON_COLUMNS = ["state", "bit", "r"]
RON_SUMMARY = ["r_hold", "v_ds"]
KICK_INSTANCE = "x1"  # the DUT's instance name in the on-resistance template
# The bench's Ohm figure (dV / I) against the hand formula on the resistances at |V_DS| = 50 mV (kick_check):
#   |bench - hand| <= KICK_HAND_REL |hand| + KICK_SPREAD_REL g^2 (R_hold + R_eff,dac) + KICK_FLOOR_OHM,
# compared only where the lumped model holds (kick_settled). The terms, each from a measurement:
#  - KICK_HAND_REL: the kick moves a bottom plate by I g (C_i / C_t) R_i, under 2 mV, where the resistances are taken
#    at 50 mV; a triode device's resistance grows as 1 / (V_ov - V_DS / 2). Measured with the on-resistance bench
#    (schematic, every net of both sides; --kick against --kick --v-ds 0.002), R at 50 mV over R at 2 mV:
#    1.0154-1.0202 (ff_hot), 1.0219-1.0257 (tt), 1.0354-1.0386 (ss_cold). A common factor moves the hand figure by the
#    same fraction: 0.05 bounds 3.9 %. (With the 2 mV resistances the formula meets the bench within 0.31 Ohm, every
#    code and CI corner on the schematic; the check keeps the 50 mV resistances and this term.)
#  - KICK_SPREAD_REL: that factor differs between the device kinds (MH's and the drivers' nFET fingers, the drivers'
#    pFETs, sp_inv's devices) by up to 0.48 % (ff_hot), 0.38 % (tt), 0.32 % (ss_cold); each side's resistance is then
#    off by a different fraction, bounded by the spread times both sides' sum: 0.01 (twice the spread).
#  - KICK_FLOOR_OHM: the numerics (mid - pre within 0.005 uV of a 20 ps step's, 0.001 Ohm at 7.2 uA) and what is left
#    of the slowest branch's settling at the kick's middle (kick_settled: at most 1e-3 of its share).
# Measured (python -m slope_pair.benches.dac --kick, schematic and C extraction at the CI corners, every code): the
# bench against the hand formula within 2.03 Ohm (schematic ss_cold, code 0: -47.5 against -49.5 Ohm, tolerance 7.4)
# and 1.94 Ohm (C extraction ss_cold, code 0: -48.3 against -50.2 Ohm, tolerance 6.8); nearest its tolerance, C
# extraction ff_hot, code 31: 11.7 against 13.6 Ohm, tolerance 3.9. On a planted imbalance (MH at four fingers: the
# bench's 227 Ohm at tt, code 0, tolerance 18.4) the formula without g^2 (327 Ohm), or with a factor of 2 on R_hold
# (660) or on R_eff,dac (42), misses by 5 to 24 times the tolerance (tests/test_dac.py).
KICK_HAND_REL = 0.05
KICK_SPREAD_REL = 0.01
KICK_FLOOR_OHM = 0.5
# kick_settled: each branch (bit i's held resistance R_i with its 2^i units; the hold's R_MH with its 2^bits units) an
# R_i C_i upper bound of its time constant (the rest of the array in series shortens it); the figure is read t_kflat
# / 2 after the kick's rise, where exp(-t / (R_i C_i)) must be at most KICK_SETTLED of the branch's share. Issue 15's
# slowest, bits 0..4 on sp_inv at ss_cold, 8.4 kOhm x 62.7 fF = 0.53 ns: 2e-4. Issue 8's bit 7 on one sp_inv, 6.4 kOhm
# x 0.50 pF = 3.2 ns at tt: 0.25, not settled; its rows are printed and not compared.
KICK_SETTLED = 1e-3


def kick_current(settings: dict = None) -> float:
    """The kick's current (A) on its flat part: q_kick over the trapezoid's length at full height (t_kflat +
    t_kedge)."""
    s = {**KICK, **(settings or {})}
    return float(s["q_kick"] / (s["t_kflat"] + s["t_kedge"]))


def r_eff(r_set, r_clear, code: int, bits: int = BITS) -> float:
    """R_eff (Ohm) of the DAC's top plate at `code`: sum_i R_i (C_i / C_t)^2, C_i = 2^i units, C_t = 2^bits units (the
    dummy unit's plate on VDD, R = 0); R_i = r_set[i] (bit i set: its plates at VSS through the nFETs) or r_clear[i]
    (clear: at VDD through the pFETs)."""
    r_set, r_clear = np.asarray(r_set, dtype=float), np.asarray(r_clear, dtype=float)
    if r_set.size != bits or r_clear.size != bits:
        raise SlopePairError(f"r_eff: {r_set.size} and {r_clear.size} resistances, expected {bits} each")
    if not 0 <= int(code) < 2 ** bits:
        raise SlopePairError(f"r_eff: code {code} outside 0 .. {2 ** bits - 1}")
    weights = (2.0 ** np.arange(bits) / 2 ** bits) ** 2
    held = np.array([r_set[i] if (int(code) >> i) & 1 else r_clear[i] for i in range(bits)])
    return float(np.sum(held * weights))


def kick_hand(r_hold: float, r_set, r_clear, code: int, g: float, bits: int = BITS) -> float:
    """The hand formula's dV / I (Ohm): g^2 (R_hold - R_eff,dac(code)) (module notes above KICK)."""
    return float(g * g * (r_hold - r_eff(r_set, r_clear, code, bits)))


def kick_ohms(dv: float, current: float) -> float:
    """The bench's figure (Ohm): the change of vdac - vhold over the kick's current."""
    if not current > 0:
        raise SlopePairError(f"kick_ohms: the kick's current is {current!r}")
    return float(dv / current)


def kick_gain(vin, hpre) -> float:
    """g from the hold's levels before the kick at the lowest and the highest input: -(dvhold / dvin)."""
    vin, hpre = np.asarray(vin, dtype=float), np.asarray(hpre, dtype=float)
    lo, hi = int(np.argmin(vin)), int(np.argmax(vin))
    if not vin[hi] > vin[lo]:
        raise SlopePairError("kick_gain: needs two codes with different inputs")
    return float((hpre[lo] - hpre[hi]) / (vin[hi] - vin[lo]))


def kick_tolerance(hand: float, r_hold: float, r_dac: float, g: float, rel: float = KICK_HAND_REL,
                   spread: float = KICK_SPREAD_REL, floor: float = KICK_FLOOR_OHM) -> float:
    """The tolerance (Ohm) of the bench's figure against the hand formula: rel |hand| + spread g^2 (R_hold +
    R_eff,dac) + floor (notes above KICK_HAND_REL)."""
    return float(rel * abs(hand) + spread * g * g * (abs(r_hold) + abs(r_dac)) + floor)


def kick_tau(r_hold: float, r_set, r_clear, code: int, unit: float, bits: int = BITS) -> float:
    """The slowest branch's R C (s) at `code`: each bit's held resistance (r_set or r_clear) with its 2^i units, the
    hold's r_hold with its 2^bits units (unit: one unit's capacitance, F)."""
    r_set, r_clear = np.asarray(r_set, dtype=float), np.asarray(r_clear, dtype=float)
    held = [r_set[i] if (int(code) >> i) & 1 else r_clear[i] for i in range(bits)]
    return float(max([r * 2 ** i * unit for i, r in enumerate(held)] + [r_hold * 2 ** bits * unit]))


def kick_settled(tau: float, settings: dict = None, limit: float = KICK_SETTLED) -> bool:
    """Whether a branch of time constant tau has settled to `limit` of its share by the kick's middle (t_kflat / 2
    after its rise)."""
    s = {**KICK, **(settings or {})}
    return bool(tau > 0 and math.exp(-(s["t_kflat"] / 2) / tau) <= limit)


def kick_check(name: str, bench: float, r_hold: float, r_set, r_clear, code: int, g: float,
               rel: float = KICK_HAND_REL, spread: float = KICK_SPREAD_REL,
               floor: float = KICK_FLOOR_OHM) -> Agreement:
    """The bench's dV / I at `code` against the hand formula on the measured resistances, within kick_tolerance."""
    hand = kick_hand(r_hold, r_set, r_clear, code, g)
    tol = kick_tolerance(hand, r_hold, r_eff(r_set, r_clear, code), g, rel, spread, floor)
    return close(name, bench, hand, abs_=tol, unit=" Ohm")


def kick_range(values) -> tuple:
    """(least, largest) of a corner's figures; inf when any is not finite or there are none."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        return math.inf, math.inf
    least = largest = values[0]
    for v in values[1:]:
        least, largest = (v if v < least else least), (v if v > largest else largest)
    return least, largest


def plate_nodes(dut: Path, instance: str = KICK_INSTANCE, top: str = CELL, bits: int = BITS):
    """ngspice's names of the bottom-plate nets inside the DUT instance: {"bb0" .. "bb<bits-1>", "hb": "x1.xdac.bb0",
    ...} (a net found by its last hierarchical component, inside whichever subcircuit holds it: dac8's bb7 and the
    extracted dac_sh_swb_0.bb7 alike); None when a plate net is split by resistors (an RC extraction: no one node is
    the switch's). A net missing or found twice is an error."""
    import re

    tokens = [re.sub(r"'[^']*'|\{[^}]*\}", "''", line).split()  # a quoted parameter value may hold spaces
              for line in _netlist_lines(dut)]
    subckts = subckt_table([tok for tok in tokens if tok and not tok[0].startswith("*")])
    if top not in subckts:
        raise SlopePairError(f"{dut}: no subckt {top}")
    wanted = {f"bb{i}" for i in range(bits)} | {"hb"}
    found, split = {}, False

    def walk(name, prefix, depth):
        nonlocal split
        if depth > 20:
            raise SlopePairError(f"{dut}: subcircuits nested too deep")
        ports, body = subckts[name]
        for tok in body:
            kind = tok[0][0].upper()
            words = [t for t in tok[1:] if "=" not in t]
            if kind == "X" and words and words[-1] in subckts:
                walk(words[-1], f"{prefix}{tok[0].lower()}.", depth + 1)
                continue
            nets = {"X": words[:-1], "R": words[:2], "C": words[:2], "D": words[:2], "M": words[:4]}.get(kind, [])
            for net in nets:
                if kind == "R" and wanted & set(net.split(".")):
                    split = True
                last = net.split(".")[-1]
                if last in wanted and net not in ports:
                    node = f"{prefix}{net.lower()}"
                    if found.setdefault(last, node) != node:
                        raise SlopePairError(f"{dut}: net {last} found twice ({found[last]}, {node})")

    walk(top, f"{instance.lower()}.", 0)
    if split:
        return None
    if set(found) != wanted:
        raise SlopePairError(f"{dut}: bottom-plate nets {', '.join(sorted(wanted - set(found)))} not found")
    return found


def kick_values(corner: Corner, codes=KICK_CODES, settings: dict = None, numerics: dict = None) -> dict:
    """Every placeholder of the kick bench (nominal devices)."""
    codes = [int(c) for c in codes]
    if not codes or any(not 0 <= c < 2 ** BITS for c in codes):
        raise SlopePairError(f"kick codes must be 0 .. {2 ** BITS - 1}: {codes}")
    s = {**KICK, **(settings or {})}
    if not s["t_start"] + 2 * s["t_gap"] + s["t_edge"] < s["t_code"] < s["t_kick"] - 100e-9:
        raise SlopePairError("kick bench: the code must follow the hold and settle 100 ns before the kick")
    return {**corner_values(corner, mismatch=False),
            **{k: fmt(v) for k, v in {**s, **KICK_NUMERICS, **(numerics or {}), **LOAD}.items()},
            "bits": str(BITS), "codes": " ".join(str(c) for c in codes)}


@dataclass
class KickRun:
    corner: Corner
    rows: list  # KICK_COLUMNS, one a code, in the bench's order
    current: float  # the kick's current on its flat part (A)
    run_dir: Path

    @property
    def codes(self) -> list:
        return [int(r["code"]) for r in self.rows]

    def dv(self) -> list:
        """Each code's change of vdac - vhold at the kick's middle (V)."""
        return [float(r["mid"] - r["pre"]) for r in self.rows]

    def ohms(self) -> list:
        return [kick_ohms(dv, self.current) for dv in self.dv()]

    def gain(self) -> float:
        lsb = self.corner.vdd / 2 ** BITS
        return kick_gain([c * lsb for c in self.codes], [r["hpre"] for r in self.rows])


@dataclass
class RonRun:
    corner: Corner
    r_set: list  # Ohm, bit 0 .. 7: every bit set, its plates at v_ds against its nFETs
    r_clear: list  # Ohm: every bit clear, at VDD - v_ds against its pFETs
    r_hold: float  # Ohm: hb at v_ds against MH
    v_ds: float
    run_dir: Path


def kick_bench(dut: Path, corner: Corner, folder: str = None, codes=KICK_CODES, settings: dict = None,
               numerics: dict = None) -> KickRun:
    """One ngspice run of the kick bench at `corner` (nominal devices), every code of `codes` in its own transient."""
    require_kit()
    folder = folder or f"dac/kick/{corner.name}"
    values = kick_values(corner, codes, settings, numerics)
    run = run_bench(KICK_TB, run_dir(folder), values, dut, XSCHEM_DIR / f"{CELL}.sym")
    return read_kick(run, corner, codes, settings)


# ngspice's echo prints six significant digits: each printed number is known to 5e-6 of itself, its range's ends
# (computed from unrounded numbers) to KICK_PRINT of the largest level and of themselves.
KICK_PRINT = 1e-5


def read_kick(run, corner: Corner, codes=KICK_CODES, settings: dict = None) -> KickRun:
    """What the kick bench wrote (run: bench.BenchRun): each code once in order, one summary counting them whose range
    is its lines' (kick_summary_agrees)."""
    rows = ngspice.read_table(run.result_file("_kick"), KICK_COLUMNS)
    summary = ngspice.read_table(run.result_file(), KICK_SUMMARY)
    want = [int(c) for c in codes]
    got = _indices(rows, "code", run.run_dir)
    if got != want or len(summary) != 1 or _indices(summary, "ncodes", run.run_dir) != [len(want)]:
        raise SlopePairError(f"kick bench wrote codes {got}, expected {want} ({run.run_dir})")
    out = KickRun(corner, rows, kick_current(settings), run.run_dir)
    if not kick_summary_agrees(rows, summary[0]):
        raise SlopePairError(f"kick bench: its summary ({summary[0]['dvmin']:.6g} .. {summary[0]['dvmax']:.6g} V) is "
                             f"not its rows' ({' .. '.join(f'{v:.6g}' for v in kick_range(out.dv()))} V) "
                             f"({run.run_dir})")
    return out


def kick_summary_agrees(rows: list, summary: dict, tol: float = KICK_PRINT) -> bool:
    """The summary's least and largest change (dvmin, dvmax, from unrounded numbers) against the rows' printed ones,
    within tol of the largest printed level plus tol of the change itself."""
    least, largest = kick_range([r["mid"] - r["pre"] for r in rows])
    digits = tol * max(max(abs(r["pre"]), abs(r["mid"])) for r in rows)
    return abs(least - summary["dvmin"]) <= digits + tol * abs(least) and \
        abs(largest - summary["dvmax"]) <= digits + tol * abs(largest)


def ron_bench(dut: Path, corner: Corner, folder: str = None, v_ds: float = None):
    """One ngspice run of the on-resistance bench at `corner` on the DUT's bottom-plate nets (plate_nodes); None when
    the nets are split by an RC extraction."""
    require_kit()
    nodes = plate_nodes(dut)
    if nodes is None:
        return None
    folder = folder or f"dac/ron/{corner.name}"
    v_ds = RON["v_ds"] if v_ds is None else float(v_ds)
    values = {**corner_values(corner, mismatch=False), "v_ds": fmt(v_ds),
              **{f"node_{name}": node for name, node in nodes.items()}}
    run = run_bench(RON_TB, run_dir(folder), values, dut, XSCHEM_DIR / f"{CELL}.sym")
    rows = ngspice.read_table(run.result_file("_ron"), RON_COLUMNS)
    summary = ngspice.read_table(run.result_file(), RON_SUMMARY)
    got = {(int(r["state"]), int(r["bit"])): float(r["r"]) for r in rows}
    if len(rows) != 2 * BITS or set(got) != {(s, i) for s in (0, 1) for i in range(BITS)} or len(summary) != 1:
        raise SlopePairError(f"on-resistance bench wrote {len(rows)} rows, expected {2 * BITS} ({run.run_dir})")
    return RonRun(corner, [got[(1, i)] for i in range(BITS)], [got[(0, i)] for i in range(BITS)],
                  float(summary[0]["r_hold"]), v_ds, run.run_dir)


def kick_corners(dut: Path, corners: list, folder: str = "dac/kick", codes=KICK_CODES, numerics: dict = None,
                 v_ds: float = None) -> dict:
    """The kick bench and the on-resistance bench at every corner (corners.run_all, one ngspice thread each):
    {corner name: (KickRun, RonRun or None)}. numerics: the kick bench's KICK_NUMERICS overridden; v_ds: the
    on-resistance bench's (default RON's)."""
    jobs = [(kind, c) for c in corners for kind in ("kick", "ron")]

    def run_job(job):
        kind, corner = job
        if kind == "kick":
            return kick_bench(dut, corner, f"{folder}/{corner.name}", codes, numerics=numerics)
        return ron_bench(dut, corner, f"{folder}/ron_{corner.name}", v_ds)

    done = run_all(jobs, run_job)
    out = {}
    for (kind, corner), result in zip(jobs, done):
        out.setdefault(corner.name, {})[kind] = result
    return {name: (pair["kick"], pair["ron"]) for name, pair in out.items()}


def kick_corner_list(spec: Spec, names: str) -> list:
    """A corner set of the spec (ci, full) or corner names joined by commas (tt,ss_cold)."""
    if names in spec.corner_sets:
        return spec.corner_set(names)
    unknown = [n for n in names.split(",") if n not in spec.corners]
    if unknown or not names:
        raise SlopePairError(f"unknown corner or corner set `{unknown[0] if unknown else names}`")
    return [spec.corners[n] for n in names.split(",")]


def kick_checks(runs: dict) -> list:
    """Every code's bench figure against the hand formula, where the resistances were measured and every branch has
    settled by the kick's middle (kick_settled)."""
    out = []
    for name, (kick, ron) in runs.items():
        if ron is None:
            continue
        g = kick.gain()
        for code, ohm in zip(kick.codes, kick.ohms()):
            if kick_settled(kick_tau(ron.r_hold, ron.r_set, ron.r_clear, code, mim_capacitance())):
                out.append(kick_check(f"{name} code {code}: dV / I vs g^2 (R_hold - R_eff,dac)", ohm, ron.r_hold,
                                      ron.r_set, ron.r_clear, code, g))
    return out


def format_kick(runs: dict, dut: Path) -> str:
    """The kick table: per corner the switches' resistances, g, and per code dV (mV), dV / I (Ohm) and the hand
    formula's R_hold - R_eff,dac and g^2 times it (Ohm); each corner's range."""
    lines = [f"dac_sh kickback, DUT {dut}"]
    for name, (kick, ron) in runs.items():
        g = kick.gain()
        lines.append(f"{name}: kick {kick.current * 1e6:.2f} uA ({KICK['q_kick'] * 1e15:.0f} fC), g = {g:.4f}")
        if ron is None:
            lines.append("  on-resistances: not measured (a plate net is split by the RC extraction)")
        else:
            lines.append(f"  on-resistance at |V_DS| = {ron.v_ds * 1e3:.0f} mV, Ohm: hold (MH) {ron.r_hold:.1f}; "
                         "bit 0..7 set (nFETs) " + " / ".join(f"{r:.1f}" for r in ron.r_set) +
                         "; clear (pFETs) " + " / ".join(f"{r:.1f}" for r in ron.r_clear))
        for code, dv, ohm in zip(kick.codes, kick.dv(), kick.ohms()):
            text = f"  code {code:3d}: dV {dv * 1e3:+8.4f} mV  dV/I {ohm:+8.1f} Ohm"
            if ron is not None:
                diff = ron.r_hold - r_eff(ron.r_set, ron.r_clear, code)
                hand = kick_hand(ron.r_hold, ron.r_set, ron.r_clear, code, g)
                text += f"  hand: R_hold - R_eff,dac {diff:+8.1f} Ohm, x g^2 {hand:+8.1f} Ohm"
                tau = kick_tau(ron.r_hold, ron.r_set, ron.r_clear, code, mim_capacitance())
                if not kick_settled(tau):
                    text += f"  (not compared: slowest R C {tau * 1e9:.2f} ns, not settled at the kick's middle)"
            lines.append(text)
        (dlo, dhi), (olo, ohi) = kick_range(kick.dv()), kick_range(kick.ohms())
        lines.append(f"  {name}: {dlo * 1e3:+.2f} .. {dhi * 1e3:+.2f} mV ({olo:+.0f} .. {ohi:+.0f} Ohm)")
    return "\n".join(lines)


# ---------------------------------------------------------------- the block's suite: every row at a corner set
BLOCK = "dac"
# Monte Carlo draws a corner (issue 8): 30 in CI, 200 in the long form. An AC-only draw costs about 0.1 s, so the
# DAC keeps the issue's 30 where the comparator's CI form holds 12 (spec monte_carlo.samples).
DAC_SAMPLES = {"ci": 30, "full": 200}
LEVEL_DRAWS = 1  # Monte Carlo draws that also run the every-code transient (the first): 30 s each
ROWS = ("dac.dnl", "dac.inl", "dac.gain_error", "dac.sh_pedestal", "dac.sh_droop", "dac.settling_time",
        "dac.energy_per_conversion")  # dac.area is the layout's (bounding box of the extracted cell)


@dataclass
class DacResults:
    view: str
    corner_set: str
    samples: int
    nominal: dict  # corner name -> CodesRun, nominal devices, every code, waveforms written
    mc: dict  # corner name -> CodesRun, `samples` draws, the first LEVEL_DRAWS with the every-code transient
    energy: dict  # corner name -> EnergyRun
    verdicts: list  # (corner, Verdict, binding)
    settings: dict = field(default_factory=dict)  # the codes bench's settings beyond STEP (t_droop)
    dut: Path = None  # the DUT netlist the benches ran
    drivers: dict = field(default_factory=dict)  # corner name -> DriversRun (the energy's second method)


def mc_figures(run: CodesRun) -> dict:
    """dac.dnl, dac.inl (mean + 3 sigma over the draws of each draw's worst |DNL|, |INL|, AC weights: method 2) and
    dac.gain_error (the draws' gain error of largest magnitude, AC weights) of a Monte Carlo run."""
    lins = ac_linearity([d.weights() for d in run.draws], run.corner.vdd)
    lsb = run.corner.vdd / 2 ** BITS
    return {"dac.dnl": mean_3sigma([x.dnl_worst for x in lins]), "dac.inl": mean_3sigma([x.inl_worst for x in lins]),
            "dac.gain_error": worst_magnitude([x.lsb_fit / lsb - 1 for x in lins])}


def nominal_figures(run: CodesRun) -> dict:
    """dac.sh_pedestal, dac.sh_droop, dac.settling_time of a nominal run (its one draw's settled levels: method 1)."""
    fig = run.draws[0].figures()
    return {"dac.sh_pedestal": abs(fig["offset"]), "dac.sh_droop": fig["droop"], "dac.settling_time": fig["settling"]}


def measure_dac(view: str, dut_netlist: Path, corner_set: str = "ci", samples: int = None, spec: Spec = None,
                record: bool = True, folder: str = "dac") -> DacResults:
    """Every DAC bench at every corner of `corner_set` on the view's DUT netlist: the codes bench with nominal devices
    (every code, droop, re-track, calibration, AC weights; waveforms for the second methods), the codes bench's
    Monte Carlo (`samples` draws, default DAC_SAMPLES["ci"]: AC weights every draw, the every-code transient on the
    first), the energy bench and the drivers bench (the energy's second method: the drivers' term); one
    corners.run_all pool. Each row measured is checked with Spec.check and (record=True) stored for the unmet list.
    Run folders build/runs/<folder>/<view>/..."""
    from .bench import check_dut

    spec = spec or Spec()
    dut = check_dut(view, dut_netlist, spec, corner_set)
    samples = int(samples or DAC_SAMPLES["ci"])
    if samples < 2:
        raise SlopePairError(f"the Monte Carlo statistic needs at least 2 draws, not {samples}")
    corners = spec.corner_set(corner_set)
    # the droop row's hold time is the spec's condition
    settings = {"t_droop": float(spec.rows["dac.sh_droop"].conditions["t_hold"])}
    root = f"{folder}/{view}"
    jobs = [(kind, c) for kind in ("mc", "nominal", "energy", "drivers") for c in corners]  # longest first

    def run_job(job):
        kind, corner = job
        if kind == "mc":
            return codes_bench(dut, corner, samples, spec.seed, f"{root}/mc/{corner.name}_{samples}",
                               min(LEVEL_DRAWS, samples), settings)
        if kind == "nominal":
            return codes_bench(dut, corner, 0, spec.seed, f"{root}/nominal/{corner.name}", None, settings,
                               write_waves=True)
        if kind == "drivers":
            return drivers_bench(dut, corner, f"{root}/drivers/{corner.name}")
        return energy_bench(dut, corner, f"{root}/energy/{corner.name}")

    done = run_all(jobs, run_job)
    by_kind = {"mc": {}, "nominal": {}, "energy": {}, "drivers": {}}
    for (kind, corner), result in zip(jobs, done):
        by_kind[kind][corner.name] = result
    verdicts = []
    for corner in corners:
        figures = {**mc_figures(by_kind["mc"][corner.name]), **nominal_figures(by_kind["nominal"][corner.name]),
                   "dac.energy_per_conversion": by_kind["energy"][corner.name].figure()}
        for row_id, value in figures.items():
            row = spec.rows[row_id]
            # a row's `corners` are those CI must measure; every corner run is checked (as the comparator's)
            if view not in row.views:
                continue
            verdict = spec.check(row_id, value)
            verdicts.append((corner.name, verdict, row.binding))
            if record:
                record_result(BLOCK, view, corner.name, row_id, value, _detail(row_id, by_kind, corner.name, samples))
    return DacResults(view, corner_set, samples, by_kind["nominal"], by_kind["mc"], by_kind["energy"], verdicts,
                      settings, dut, by_kind["drivers"])


def energy_network(dut: Path, run: "EnergyRun") -> CapNetwork:
    """The charge model of the DUT netlist's capacitors at the energy run's supply, the top plates' capacitance to
    ground fitted to the run's own MSB step."""
    caps = netlist_capacitors(dut)
    vdd = run.corner.vdd
    return CapNetwork(caps, vdd, fit_top_capacitance(caps, vdd, run.summary["vpre"] - run.summary["vmsb"]))


def _detail(row_id: str, by_kind: dict, corner: str, samples: int) -> dict:
    if row_id in ("dac.dnl", "dac.inl", "dac.gain_error"):
        run = by_kind["mc"][corner]
        lins = ac_linearity([d.weights() for d in run.draws], run.corner.vdd)
        return {"samples": samples, "level_draws": len(run.level_draws), "run": str(run.run_dir),
                "dnl_worst_per_draw": [x.dnl_worst for x in lins], "inl_worst_per_draw": [x.inl_worst for x in lins]}
    if row_id == "dac.energy_per_conversion":
        run, drivers = by_kind["energy"][corner], by_kind["drivers"][corner]
        charges = drivers.charges()
        return {"codes": energy_codes(), "baseline": run.summary["e_base"], "c_p": run.top_parasitic(),
                "drivers_mean": float(np.mean([drivers_energy(c, charges, run.corner.vdd) for c in energy_codes()])),
                "run": str(run.run_dir), "drivers_run": str(drivers.run_dir)}
    run = by_kind["nominal"][corner]
    return {"figures": run.draws[0].figures(), "run": str(run.run_dir)}


def cross_checks(res: DacResults, spec: Spec = None) -> list:
    """Every reported figure against its second method (module notes; the tolerances' measurements above)."""
    out = []
    for name, mc in res.mc.items():
        nominal, energy = res.nominal[name], res.energy[name]
        vdd, lsb = mc.corner.vdd, mc.corner.vdd / 2 ** BITS
        tag = f"{res.view} {name}"
        # DNL and INL code by code, settled levels vs AC weights: nominal devices and each Monte Carlo level draw
        out += agreement(f"{tag} nominal", nominal.draws[0].edges_levels(), nominal.draws[0].edges_weights())
        for draw in mc.level_draws:
            out += agreement(f"{tag} draw {draw.index}", draw.edges_levels(), draw.edges_weights())
        lins = ac_linearity([d.weights() for d in mc.draws], vdd)
        figures = mc_figures(mc)
        levels = {d.index: endpoint_linearity(d.edges_levels()) for d in mc.level_draws}
        for row, col, pos in (("dac.dnl", "dnl", 0), ("dac.inl", "inl", 1)):
            out.append(statistic_check(f"{tag}: {row} vs the level draws' own", figures[row],
                                       [getattr(x, f"{col}_worst") for x in lins],
                                       {k: float(np.nanmax(np.abs(v[pos]))) for k, v in levels.items()}))
            out.append(summary_check(f"{tag}: {row} vs the bench's summary", row, figures[row], mc.summary))
        # gain error: levels vs AC on every level draw; the worst rebuilt; ngspice's summary
        d_nom = nominal.draws[0]
        for label, draw in [("nominal", d_nom)] + [(f"draw {d.index}", d) for d in mc.level_draws]:
            out.append(gain_levels_vs_ac(f"{tag} {label}: gain error levels vs AC", draw.edges_levels(),
                                         draw.weights(), vdd))
        out.append(worst_gain_check(f"{tag}: dac.gain_error vs the draws", figures["dac.gain_error"],
                                    [x.lsb_fit / lsb - 1 for x in lins]))
        out.append(summary_check(f"{tag}: dac.gain_error vs the bench's summary", "dac.gain_error",
                                 figures["dac.gain_error"], mc.summary))
        # pedestal, droop, settling (nominal devices)
        nfig = nominal_figures(nominal)
        g = d_nom.gain()
        out.append(pedestal_check(f"{tag}: dac.sh_pedestal vs code 0 and the AC weight", nfig["dac.sh_pedestal"],
                                  vdd, d_nom.weights()[0], d_nom.codes["h"][0], d_nom.codes["d"][0], d_nom.ac_gain()))
        step = {**STEP, **res.settings}
        t1 = step["t_sample"] + 2 * step["t_gap"] + step["t_settle"]
        out += droop_checks(tag, nfig["dac.sh_droop"], d_nom.droop, nominal.droop_waves[:len(d_nom.droop)], t1,
                            t1 + step["t_droop"], g, lsb)
        out += settling_checks(tag, nfig["dac.settling_time"], d_nom.codes, nominal.waves[0], step)
        for row in ("dac.sh_pedestal", "dac.sh_droop", "dac.settling_time"):
            out.append(summary_check(f"{tag}: {row} vs the bench's summary", row, nfig[row], nominal.summary))
        # energy: the charge model of the DUT netlist's capacitors, plus the drivers' own charge (the drivers bench)
        network = energy_network(res.dut, energy)
        if name not in res.drivers:
            out.append(Agreement(f"{tag}: energy's drivers bench", False, "not run"))
            continue
        charges = res.drivers[name].charges()
        out += energy_checks(tag, energy.figure(), energy.codes, energy.waves,
                             [network.energy(int(r["code"])) for r in energy.codes[1:]],
                             [drivers_energy(int(r["code"]), charges, vdd) for r in energy.codes[1:]], vdd=vdd)
    return out


def format_results(res: DacResults, spec: Spec) -> str:
    """A short text table of every measured row per corner."""
    lines = [f"dac_sh, {res.view} view, corner set {res.corner_set}, {res.samples} Monte Carlo draws a corner"]
    for corner, verdict, binding in sorted(res.verdicts, key=lambda v: (v[1].row, v[0])):
        lines.append(f"  {'PASS' if verdict.passed else 'FAIL'} [{'binding' if binding else 'stretch'}] {corner}: "
                     f"{verdict.text}")
    return "\n".join(lines)


def datasheet_notes(results: dict, spec: Spec) -> str:
    """Markdown beyond the rows, from {view: DacResults}: per corner and view the nominal devices' linearity by both
    methods, g and C_p, the re-track and calibration levels, and the energy against its charge model (the netlist's
    capacitors, the drivers' own charge, the baseline)."""
    from ..spec import VIEWS

    views = [v for v in VIEWS if v in results]
    if not views:
        return ""
    corners = spec.corner_set(results[views[0]].corner_set)
    out = ["## Nominal devices, both methods, and the energy against the charge model", "",
           "Method 1: settled levels of every code (transient); method 2: bit weights by AC (the rows' Monte Carlo "
           "uses method 2 on every draw). g = C_total / (C_total + C_p) from the hold's levels.", "",
           "| corner | view | DNL / INL, levels | DNL / INL, AC | gain error | g | C_p (MSB step, as an ideal array) | "
           "re-track | "
           "calibration level | energy: bench / capacitors + drivers + baseline |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for view in views:
            res = results[view]
            if corner.name not in res.nominal:
                continue
            d0 = res.nominal[corner.name].draws[0]
            f = d0.figures()
            lin = ac_linearity([d0.weights()], corner.vdd)[0]
            en = res.energy[corner.name]
            network = energy_network(res.dut, en)
            c_p = en.top_parasitic()
            hand = np.mean([network.energy(c) for c in energy_codes()])
            charges = res.drivers[corner.name].charges()
            drv = np.mean([drivers_energy(c, charges, corner.vdd) for c in energy_codes()])
            out.append(f"| {corner.name} | {view} | {f['dnl']:.4f} / {f['inl']:.4f} LSB | {lin.dnl_worst:.4f} / "
                       f"{lin.inl_worst:.4f} LSB | {f['gain_error']:+.2e} | {f['g']:.4f} | {c_p * 1e15:.1f} fF | "
                       f"{f['retrack']:.3f} V | {f['cal_level']:.4f} VDD | {en.figure() * 1e12:.3f} / "
                       f"({hand * 1e12:.3f} + {drv * 1e12:.3f} + {en.summary['e_base'] * 1e12:.3f}) = "
                       f"{(hand + drv + en.summary['e_base']) * 1e12:.3f} pJ |")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- CACE datasheet (blocks/dac/cace/dac_sh.yaml)
# Written from spec/spec.yaml (limits, corners) and this module's bench settings, as the comparator's is
# (slope_pair.benches.cace_datasheet): one parameter a (family, CI corner), stretch rows shown with `fail: false`.
# CACE runs the quick forms: the codes bench with nominal devices (pedestal, settling, droop), a short Monte Carlo of
# CACE_SAMPLES draws on the AC weights alone (DNL, INL, gain error: its statistic over 4 draws is a smoke test; the
# figures of record come from measure_dac), and the energy bench.
CACE_DIR = BLOCK_DIR / "cace"
CACE_DATASHEET = CACE_DIR / "dac_sh.yaml"
CACE_SPICEINIT = CACE_DIR / "spiceinit"  # CACE's own .spiceinit lacks num_threads=1
CACE_SAMPLES = 4
CACE_FAMILIES = {
    "linearity_mc": {
        "template": CODES_TB, "variables": ["dnl", "inl", "gain_error", None, None, None, None],
        "rows": {"dnl": "dac.dnl", "inl": "dac.inl", "gain_error": "dac.gain_error"},
        "what": f"DNL and INL (mean + 3 sigma of each draw's worst code) and the gain error of largest magnitude, from "
                f"the bit weights by AC, a short Monte Carlo of {CACE_SAMPLES} draws (ours: 30 a corner in CI, 200 in "
                "the long form)"},
    "levels": {
        "template": CODES_TB, "variables": [None, None, None, "pedestal", "settling", "droop", None],
        "rows": {"pedestal": "dac.sh_pedestal", "settling": "dac.settling_time", "droop": "dac.sh_droop"},
        "what": "every code's settled levels with nominal devices: the sample's pedestal (|T_1 / LSB - 1|), the worst "
                "settling time of both nodes, the worst droop of vhold - vdac over the hold time"},
    "energy": {
        "template": ENERGY_TB, "variables": ["e_mean", None, None, None, None],
        "rows": {"e_mean": "dac.energy_per_conversion"},
        "what": "supply energy of a plain SAR conversion, averaged over the code set, nominal devices"},
}
CACE_PINS = {
    "VDD": ("power", "inout", "supply"), "VSS": ("ground", "inout", "ground"),
    "vin": ("signal", "input", "the input, 0 .. VDD"),
    **{f"d{i}": ("signal", "input", f"DAC code bit {i} (1: its bottom plates at VSS)") for i in range(BITS)},
    "rst": ("signal", "input", "1: both top plates at VDD; the falling edge is the sample"),
    "trk": ("signal", "input", "1: the hold array's bottom plate follows vin"),
    "hold": ("signal", "input", "1: the hold array's bottom plate at VSS"),
    "cal": ("signal", "input", "1: vdac tied to vhold (calibration)"),
    "vdac": ("signal", "output", "VDD - g VDD code / 256; to the comparator's inp"),
    "vhold": ("signal", "output", "VDD - g vin; to the comparator's inn"),
}


def cace_values(family: str, corner: Corner, spec: Spec) -> dict:
    """Every placeholder of the family's bench (not CACE's reserved names), as strings."""
    settings = {"t_droop": float(spec.rows["dac.sh_droop"].conditions["t_hold"])}
    if family == "linearity_mc":
        return bench_values(corner, CACE_SAMPLES, spec.seed, 0, settings)
    if family == "levels":
        return bench_values(corner, 0, spec.seed, 1, settings)
    return energy_values(corner)


def cace_datasheet(spec: Spec = None) -> dict:
    from .cace_datasheet import document, held_parameters

    spec = spec or Spec()
    params = held_parameters(CACE_FAMILIES, spec, lambda family, corner: cace_values(family, corner, spec),
                             CACE_SPICEINIT.name)
    return document(CELL, "8-bit MIM charge-redistribution DAC and input sample-and-hold of slope-pair", "dac",
                    CACE_PINS, params)


def cace_text(spec: Spec = None) -> str:
    from .cace_datasheet import generated_text

    return generated_text("python -m slope_pair.benches.dac --write-cace", "slope_pair/benches/dac.py",
                          CACE_DATASHEET.name, cace_datasheet(spec))


def format_draw(run: CodesRun, draw: Draw) -> str:
    """One line of a draw's figures: method 1's for a level draw, method 2's worst DNL and INL for every draw."""
    from ..model.transfer import linearity

    lin = linearity(draw.edges_weights())
    text = f"{run.corner.name} draw {draw.index}: AC weights DNL {lin.dnl_worst:.4f} INL {lin.inl_worst:.4f} LSB"
    if draw.codes is not None:
        f = draw.figures()
        text += (f"; levels DNL {f['dnl']:.4f} INL {f['inl']:.4f} LSB, gain error {f['gain_error']:+.2e}, offset "
                 f"{f['offset']:+.4f} LSB, settling {f['settling'] * 1e9:.1f} ns, droop {f['droop']:.4f} LSB, pedestal "
                 f"H/D {f['pedestal_h'] * 1e3:.2f}/{f['pedestal_d'] * 1e3:.2f} mV, re-track {f['retrack']:.3f} V, "
                 f"calibration level {f['cal_level']:.4f} VDD (|vdac - vhold| {f['cal_diff'] * 1e6:.1f} uV), g {f['g']:.4f}")
    return text


def main(argv=None) -> int:
    import argparse
    import sys

    from ..ngspice import SPICEINIT

    parser = argparse.ArgumentParser(prog="python -m slope_pair.benches.dac",
                                     description="The DAC's benches (dac_sh) at the CI corners, or its CACE datasheet.")
    parser.add_argument("--suite", action="store_true",
                        help="every row: measure_dac on the schematic (or --dut), recorded, with its second methods")
    parser.add_argument("--kick", action="store_true",
                        help="the kickback bench and the switches' on-resistance at each corner: per code the change "
                             "of vdac - vhold, dV / I and the hand formula's g^2 (R_hold - R_eff,dac); not a spec row")
    parser.add_argument("--energy", action="store_true",
                        help="the energy bench and the drivers bench at each corner, with the drivers' charge of each "
                             "kind of event and every code's residual against the charge model")
    parser.add_argument("--max-step", type=float, default=None,
                        help="the largest time step, s, of the energy bench (--energy; default 1 ns) or of the kick "
                             "bench (--kick; default 100 ps)")
    parser.add_argument("--v-ds", type=float, default=None,
                        help="--kick: |V_DS| of the on-resistance bench, V (default 0.05)")
    parser.add_argument("--cap-scale", type=float, default=1.0,
                        help="--energy: the drivers bench's capacitors scaled by this (inserted and subtracted alike)")
    parser.add_argument("--dut", type=Path,
                        help="DUT netlist for --suite, --kick and --energy (default: the schematic, netlisted)")
    parser.add_argument("--view", default="schematic",
                        help="the view --dut is (schematic or extracted; --suite records under it, --energy names it)")
    parser.add_argument("--form", choices=["ci", "full"], default="ci", help="--suite: 30 or 200 draws a corner")
    parser.add_argument("--no-record", action="store_true", help="--suite: do not store the figures in build/results")
    parser.add_argument("--samples", type=int, default=0, help="Monte Carlo draws a corner (0: nominal devices)")
    parser.add_argument("--level-draws", type=int, default=None,
                        help="draws that also run the every-code transient (default all; the rest: AC weights only)")
    parser.add_argument("--corners", default="ci",
                        help="corner set of spec/spec.yaml (default ci); for --kick and --energy also corner names, "
                             "e.g. tt,ff_hot")
    parser.add_argument("--folder", default=None,
                        help="run folder under build/runs/ (default dac/codes; dac/kick, dac/energy_report)")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--write-cace", action="store_true", help=f"write {CACE_DATASHEET.name} and its spiceinit")
    group.add_argument("--check-cace", action="store_true", help="exit 1 when the CACE datasheet is out of date")
    args = parser.parse_args(argv)
    try:
        spec = Spec()
        if args.write_cace or args.check_cace:
            from .cace_datasheet import write_or_check

            return write_or_check(args.write_cace, {CACE_DATASHEET: cace_text(spec), CACE_SPICEINIT: SPICEINIT},
                                  "python -m slope_pair.benches.dac --write-cace")
        if args.kick:
            folder = args.folder or "dac/kick"
            dut = args.dut or dut_netlist(f"{folder}/dut")
            numerics = None if args.max_step is None else {"t_max_step": args.max_step}
            runs = kick_corners(dut, kick_corner_list(spec, args.corners), folder, numerics=numerics, v_ds=args.v_ds)
            print(format_kick(runs, dut))
            checks = kick_checks(runs)
            for check in checks:
                print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
            return 0 if all(c.ok for c in checks) else 1
        if args.energy:
            folder = args.folder or "dac/energy_report"
            dut = args.dut or dut_netlist(f"{folder}/dut")
            text, ok = energy_report(dut, args.view, kick_corner_list(spec, args.corners), folder, args.max_step,
                                     args.cap_scale)
            print(text)
            return 0 if ok else 1
        args.folder = args.folder or "dac/codes"
        if args.suite:
            dut = args.dut or dut_netlist(f"{args.folder}/dut")
            res = measure_dac(args.view, dut, args.corners, DAC_SAMPLES[args.form], spec, record=not args.no_record,
                              folder=args.folder)
            print(format_results(res, spec))
            checks = cross_checks(res, spec)
            for check in checks:
                print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
            return 0 if checks and all(c.ok for c in checks) else 1
        dut = dut_netlist(f"{args.folder}/dut")
        runs = codes_corners(dut, spec.corner_set(args.corners), args.samples, spec.seed, args.folder,
                             args.level_draws)
        ok = True
        for run in runs.values():
            for draw in run.draws:
                print(format_draw(run, draw))
            for check in run.checks():
                ok &= check.ok
                print(f"  {'agree' if check.ok else 'DISAGREE'}: {check.name}: {check.detail}")
        return 0 if ok else 1
    except SlopePairError as exc:
        print(str(exc).splitlines()[0], file=sys.stderr)
        return exc.exit_code


if __name__ == "__main__":
    raise SystemExit(main())
