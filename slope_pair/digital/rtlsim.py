"""The SAR logic against the behavioural model: seeded cases, the testbench in Icarus Verilog, the comparison.

A case is one chip (a CI corner's converter drawn by slope_pair.model.sar.draw_chip: MIM mismatch, the comparator's
offsets, its windows, the top-plate division) with its calibration (the inputs tied at the chip's tie level, a tie
error, comparator noise drawn for every vote) and a run of conversions (an input, the extremum's kind, the skip on
or off). The model gives every expected figure with its own functions (calibration.calibrate, Chip.convert); the
testbench (blocks/sar_logic/tb/sar_logic_tb.v) drives the logic from the same numbers and models the comparator and
the DAC by the same formulas in the same order, so any difference is the logic's. Compared per case: the two
calibration codes, and per conversion the code, the comparator clocks (steps) and which bits were clocked (the
skip's decisions: the model's cap_units is exactly that bit mask). The testbench also checks the DAC's protocol
(track and hold never together, the bits cleared before the reset, sel and trim steady while the comparator is
clocked, the comparator clocked only in hold or calibration) and bounds every conversion and calibration in clock
cycles (a hang is a failure).

Hang chips: the comparator never decides (both inputs equal, 0 V differential, for ever); the logic's counted
timeout must end every step, loading 0 for a conversion bit and keeping a calibration bit (a timeout counts as
not outp), which the model gives with every trial level at +inf and `decides=False`.
"""
import argparse
import re
import shutil
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..errors import SlopePairError
from ..kit import require_tool
from ..model import calibration as cal
from ..model import sar
from ..model.sampler import MAX, MIN
from ..signoff._proc import run_logged
from ..corners import run_all, workers
from ..spec import project_spec

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DIR = ROOT / "blocks" / "sar_logic"
RTL = BLOCK_DIR / "rtl" / "sar_logic.v"
TESTBENCH = BLOCK_DIR / "tb" / "sar_logic_tb.v"
UNDER_TEST = BLOCK_DIR / "tb" / "under_test.v"
# The design the testbench compiles by default: the logic's ports (the wrapper) and the RTL.
DESIGN = (UNDER_TEST, RTL)
BUILD = ROOT / "build" / "runs" / "sar_logic_sim"

CORNERS = ("tt", "ss_cold", "ff_hot")
CASES_SEED_OFFSET = 9  # the cases' generator: the spec's seed + this (apart from the benches' draws)

# Conversions per chip and chips: 24 chips x 420 conversions (10080, the 10^4) and two hang chips.
CHIPS = 24
CONVERSIONS_PER_CHIP = 420
HANG_CHIPS = 2
HANG_CONVERSIONS = 24


@dataclass(eq=False)
class ChipCase:
    """One chip, its calibration inputs and its conversions (vin V, kind MAX/MIN, skip 0/1)."""
    corner: str
    chip: sar.Chip
    vos0_n: float
    vos0_p: float
    e_tie: float
    noise: float
    z_n: np.ndarray
    z_p: np.ndarray
    delay_ns: float
    hang: bool
    level: float
    # ("conv", vin, kind, skip) or ("recal", vos0_n, vos0_p, z_n, z_p): a calibration requested (cal_req) after the
    # chip's offsets moved (drift), with its own noise draws
    events: list = field(default_factory=list)

    @property
    def conversions(self) -> list:
        """(vin, kind, skip) of every conversion, in order."""
        return [event[1:] for event in self.events if event[0] == "conv"]


@dataclass(frozen=True)
class Expected:
    """The model's items in the testbench's order: ("cal", trim_n, trim_p) after the reset, ("conv", code, steps,
    mask), ("recal", trim_n, trim_p)."""
    items: tuple

    @property
    def trim_n(self) -> int:
        return self.items[0][1]

    @property
    def trim_p(self) -> int:
        return self.items[0][2]

    @property
    def conversions(self) -> tuple:
        return tuple(item[1:] for item in self.items if item[0] == "conv")


@dataclass(frozen=True)
class Agreement:
    """What one simulation gave: disagreements (text), counts, protocol violations, hangs, the worst cycle counts."""
    disagreements: tuple
    chips: int
    conversions: int
    violations: int
    hangs: int
    worst_conversion_cycles: int
    source: str

    @property
    def agrees(self) -> bool:
        return not self.disagreements and self.violations == 0 and self.hangs == 0

    def summary(self) -> str:
        head = (f"{self.source}: {self.chips} chips, {self.conversions} conversions, {len(self.disagreements)} "
                f"disagreements, {self.violations} protocol violations, {self.hangs} hangs, worst conversion "
                f"{self.worst_conversion_cycles} cycles")
        return head + "".join(f"\n  {d}" for d in self.disagreements[:10])


# ------------------------------------------------------------------------------------------------------ the cases
def _noise_draws(rng) -> tuple:
    """One calibration's comparator noise draws (z_n, z_p): every vote of every bit, bit 5 first."""
    z = rng.standard_normal(2 * cal.TRIM_BITS * cal.VOTES)
    return z[:cal.TRIM_BITS * cal.VOTES], z[cal.TRIM_BITS * cal.VOTES:]


def _events(rng, vdd: float, levels: np.ndarray, count: int, vos0: tuple) -> list:
    """`count` conversions, a mix: uniform inputs with random kinds; extrema-like runs (alternating kinds, each
    extremum on the right side of the previous one, so the skip's premise holds); inputs a hair from a trial level;
    the rails; skip mostly on. Now and then (1 in 200) a calibration on request after the offsets drifted."""
    out = []
    previous = vdd / 2
    kind = MAX
    vos0_n, vos0_p = vos0
    while sum(event[0] == "conv" for event in out) < count:
        if rng.random() < 0.005:
            vos0_n, vos0_p = vos0_n + rng.normal(0, 1e-3), vos0_p + rng.normal(0, 1e-3)
            out.append(("recal", float(vos0_n), float(vos0_p), *_noise_draws(rng)))
            continue
        style = rng.integers(4)
        skip = int(rng.random() < 0.85)
        if style == 0:
            vin, kind = rng.uniform(0, vdd), (MAX if rng.random() < 0.5 else MIN)
        elif style in (1, 2):
            kind = MIN if kind == MAX else MAX
            step = abs(rng.normal(0, 0.08 * vdd))
            vin = previous + step if kind == MAX else previous - step
        else:
            word = int(rng.integers(1, 256))
            vin = levels[word] + rng.choice((-1, 1)) * 10 ** rng.uniform(-9, -5)
            kind = MAX if rng.random() < 0.5 else MIN
        vin = float(min(max(vin, 0.0), vdd))
        if rng.random() < 0.01:
            vin = float(rng.choice((0.0, vdd)))
        out.append(("conv", vin, kind, skip))
        previous = vin
    return out


def build_cases(seed: int = None, chips: int = CHIPS, per_chip: int = CONVERSIONS_PER_CHIP,
                hang_chips: int = HANG_CHIPS, hang_conversions: int = HANG_CONVERSIONS) -> list:
    """The seeded cases (module docstring): chips at the CI corners in turn, then the hang chips."""
    seed = project_spec().seed + CASES_SEED_OFFSET if seed is None else seed
    rng = np.random.default_rng(seed)
    cases = []
    for index in range(chips + hang_chips):
        hang = index >= chips
        corner = CORNERS[index % len(CORNERS)]
        params = sar.today(corner).with_(seed=int(rng.integers(2 ** 31)))
        chip = sar.draw_chip(params)
        vos0_n, vos0_p = chip.vos_n, chip.vos_p
        if rng.random() < 0.15:  # now and then an offset the trim cannot reach (the search saturates)
            vos0_n += float(rng.choice((-1, 1)) * 0.02)
        if rng.random() < 0.15:
            vos0_p += float(rng.choice((-1, 1)) * 0.02)
        z_n, z_p = _noise_draws(rng)
        case = ChipCase(corner=corner, chip=chip, vos0_n=vos0_n, vos0_p=vos0_p,
                        e_tie=float(rng.normal(0, 0.2e-3)), noise=cal.REPORT_NOISE,
                        z_n=z_n, z_p=z_p, delay_ns=round(float(rng.uniform(5, 200)), 1), hang=hang,
                        level=cal.tie_level(chip.params, chip.caps, chip.hold_caps))
        case.events = _events(rng, params.vdd, chip.levels, hang_conversions if hang else per_chip,
                              (vos0_n, vos0_p))
        cases.append(case)
    return cases


class _Draws:
    """An rng stand-in that hands calibration.calibrate the case's own noise draws, in its order (bit 5 first, every
    vote drawn)."""

    def __init__(self, z):
        self._z = list(z)

    def standard_normal(self, shape=None):
        return np.float64(self._z.pop(0)) if shape in (None, ()) else np.full(shape, self._z.pop(0))


def expected(case: ChipCase, trim: cal.TrimParams = cal.TRIM) -> Expected:
    """The model's figures for one case: each half calibrated by calibration.calibrate at the tie level, then the
    conversions on the chip with the calibrated offsets, each with the previous conversion's code and kind when
    the skip is on; a requested calibration recalibrates both halves with the drifted offsets (the skip's previous
    code and kind survive it, as in the logic)."""
    params = case.chip.params
    decides = (False, False) if case.hang else cal.tie_decides(params, case.level)

    def calibrated(vos0_n, vos0_p, z_n, z_p):
        """(codes, chip with the calibrated offsets)"""
        codes, offsets = [], []
        for half, vos0, z, ok in (("n", vos0_n, z_n, decides[0]), ("p", vos0_p, z_p, decides[1])):
            code, _ = cal.calibrate(vos0, trim.weights(case.corner, half), case.noise, trim.votes, _Draws(z),
                                    case.e_tie, bits=trim.bits, decides=ok)
            codes.append(int(code))
            offsets.append(float(cal.trim_offset(vos0, int(code), trim.weights(case.corner, half))))
        chip = replace(case.chip, vos_n=offsets[0], vos_p=offsets[1])
        if case.hang:  # no decision ever: the model's timeout bit on every evaluated step
            chip = replace(chip, levels=np.full_like(chip.levels, np.inf))
        return codes, chip

    codes, chip = calibrated(case.vos0_n, case.vos0_p, case.z_n, case.z_p)
    items = [("cal", *codes)]
    prev_code, prev_kind = 0, 0
    for event in case.events:
        if event[0] == "recal":
            codes, chip = calibrated(*event[1:])
            items.append(("recal", *codes))
            continue
        _, vin, kind, skip = event
        res = chip.convert(vin, prev_code, prev_kind if skip else 0)
        code = int(res.codes)
        items.append(("conv", code, int(res.steps), int(round(float(res.cap_units)))))
        prev_code, prev_kind = code, kind
    return Expected(tuple(items))


def _e(value: float) -> str:
    return f"{float(value):.17e}"


def write_cases(cases: list, path: Path) -> Path:
    """The testbench's cases file (format: blocks/sar_logic/tb/sar_logic_tb.v)."""
    trim = cal.TRIM
    lines = []
    for case in cases:
        chip, params = case.chip, case.chip.params
        lines.append("chip " + " ".join(_e(v) for v in (params.vdd, chip.g, params.window_n_low * params.vdd,
                                                           params.window_p_high * params.vdd, case.level,
                                                           case.e_tie, case.noise, case.delay_ns))
                     + f" {int(case.hang)} {_e(case.vos0_n)} {_e(case.vos0_p)}")
        lines.append("dn " + " ".join(_e(v) for v in trim.weights(case.corner, "n")))
        lines.append("dp " + " ".join(_e(v) for v in trim.weights(case.corner, "p")))
        lines.append("zn " + " ".join(_e(v) for v in case.z_n))
        lines.append("zp " + " ".join(_e(v) for v in case.z_p))
        lines.append("lv " + " ".join(_e(v) for v in chip.levels))
        lines.append("vd " + " ".join(_e(v) for v in chip.vdac))
        for event in case.events:
            if event[0] == "conv":
                _, vin, kind, skip = event
                lines.append(f"conv {_e(vin)} {1 if kind == MAX else 0} {skip}")
            else:
                _, vos0_n, vos0_p, z_n, z_p = event
                lines.append(f"recal {_e(vos0_n)} {_e(vos0_p)} " + " ".join(_e(v) for v in (*z_n, *z_p)))
    lines.append("end")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name("." + path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


# ------------------------------------------------------------------------------------------------ the simulation
def compile_testbench(workdir: Path, design: list = None, defines: tuple = ()) -> Path:
    """Compile the testbench with the design's files (default DESIGN: the wrapper of the ports and the RTL); returns
    the compiled image. design: every Verilog file of the logic as the testbench sees it, the wrapper
    (module sar_logic_under_test) included: gate_level() gives the routed netlist's, a test a planted copy's."""
    iverilog = require_tool("iverilog")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    files = [Path(p).resolve() for p in (DESIGN if design is None else design)]
    missing = [str(p) for p in files if not p.is_file()]
    if missing:
        raise SlopePairError(f"no design file {missing[0]}")
    sources = [str(TESTBENCH)] + [str(p) for p in files]
    flags = [f"-D{d}" for d in defines]
    binary = workdir / "tb.vvp"
    binary.unlink(missing_ok=True)
    rc, _ = run_logged([iverilog, "-g2005", "-Wno-timescale", "-o", str(binary), *flags, *sources], workdir,
                       workdir / "iverilog.log")
    if rc != 0 or not binary.exists():
        raise SlopePairError(f"iverilog failed on the SAR logic testbench (log: {workdir / 'iverilog.log'})")
    return binary


def simulate(cases: list, workdir: Path, binary: Path) -> Path:
    """Run the compiled testbench on the cases, split by chip over the corner runner's workers (each chip starts
    from its own reset, so the parts are independent); returns the results of every part, in the cases' order."""
    vvp = require_tool("vvp")
    workdir = Path(workdir)
    parts = max(1, min(workers(), len(cases)))
    bounds = np.linspace(0, len(cases), parts + 1).round().astype(int)

    def run(part):
        folder = workdir / f"part{part}"
        folder.mkdir(parents=True, exist_ok=True)
        cases_file = write_cases(cases[bounds[part]:bounds[part + 1]], folder / "cases.txt")
        results = folder / "results.txt"
        results.unlink(missing_ok=True)
        rc, _ = run_logged([vvp, "-n", str(binary), f"+cases={cases_file.resolve()}", f"+results={results}"],
                           folder, folder / "vvp.log")
        if rc != 0 or not results.exists():
            raise SlopePairError(f"the SAR logic testbench did not finish (log: {folder / 'vvp.log'})")
        return results.read_text(errors="replace")

    results = workdir / "results.txt"
    results.write_text(merge_results(run_all(range(parts), run)))
    return results


# The testbench's results, one item a line (blocks/sar_logic/tb/sar_logic_tb.v): the tag and its count of numbers.
# A number is decimal; x or z (the logic drove an unknown) reads as UNKNOWN, which no model figure equals.
RESULT_FIELDS = {"cal": 2, "recal": 2, "conv": 4, "violations": 1}
UNKNOWN = -1


def _number(word: str, where: str) -> int:
    if word.isdigit():
        return int(word)
    if re.fullmatch(r"[0-9xzXZ]+", word):
        return UNKNOWN
    raise SlopePairError(f"{where}: {word!r} is not a number")


def read_result_line(line: str, where: str) -> tuple | None:
    """One results line -> (tag, numbers...), ("hang", what), ("viol", rule), ("done",), or None for a blank line;
    anything else is refused (SlopePairError naming `where`)."""
    words = line.split()
    if not words:
        return None
    tag = words[0]
    if tag in RESULT_FIELDS:
        if len(words) != 1 + RESULT_FIELDS[tag]:
            raise SlopePairError(f"{where}: `{tag}` wants {RESULT_FIELDS[tag]} numbers, the line is {line.strip()!r}")
        values = tuple(_number(w, where) for w in words[1:])
        if tag == "violations" and values[0] == UNKNOWN:
            raise SlopePairError(f"{where}: the violation count is not a number")
        return (tag, *values)
    if tag == "hang" and len(words) == 2 and words[1] in ("calibration", "conversion"):
        return ("hang", words[1])
    if tag == "viol" and len(words) == 2:
        return ("viol", words[1])
    if tag == "done" and len(words) == 1:
        return ("done",)
    raise SlopePairError(f"{where}: unreadable line {line.strip()[:80]!r}")


def merge_results(texts: list) -> str:
    """One results file from the parts' (in order): every part's items, the violations summed, `done` only if every
    part reached its end (a part that stopped early must not be hidden by the others' `done`)."""
    lines, violations, ended = [], 0, []
    for part, text in enumerate(texts):
        done = False
        for number, line in enumerate(text.splitlines(), 1):
            item = read_result_line(line, f"results of part {part}, line {number}")
            if item is None:
                continue
            if item[0] == "violations":
                violations += item[1]
            elif item[0] == "done":
                done = True
            else:
                lines.append(line)
        ended.append(done)
    lines.append(f"violations {violations}")
    if ended and all(ended):
        lines.append("done")
    return "\n".join(lines) + "\n"


def compare(cases: list, results: Path, source: str = "rtl") -> Agreement:
    """Read the testbench's results against the model's figures for the same cases, item by item: a chip's items
    start at its `cal` line (after its reset). A results file that is missing, empty or holds a line it cannot read
    is refused (SlopePairError), never read as fewer items."""
    results = Path(results)
    if not results.is_file():
        raise SlopePairError(f"no results file {results}")
    text = results.read_text(errors="replace")
    if not text.strip():
        raise SlopePairError(f"{results}: the results file is empty")
    expect = [expected(case) for case in cases]
    got, violations, hangs, finished, counts = [], 0, 0, False, 0
    for number, line in enumerate(text.splitlines(), 1):
        item = read_result_line(line, f"{results.name}, line {number}")
        if item is None:
            continue
        if item[0] in ("cal", "recal", "conv"):
            if item[0] == "cal":
                got.append([])
            elif not got:
                raise SlopePairError(f"{results.name}, line {number}: `{item[0]}` before any chip's calibration")
            got[-1].append(item)
        elif item[0] == "hang":
            hangs += 1
        elif item[0] == "violations":
            violations, counts = item[1], counts + 1
        elif item[0] == "done":
            finished = True
    if counts != 1:
        raise SlopePairError(f"{results.name}: {counts} `violations` lines, want one")
    disagreements = []
    if not finished:
        disagreements.append("the testbench did not reach the end of the cases")
    if len(got) != len(cases):
        disagreements.append(f"{len(got)} chips simulated, {len(cases)} in the cases")
    worst = conversions = 0
    for index, (case, exp, items) in enumerate(zip(cases, expect, got)):
        if len(items) != len(exp.items):
            disagreements.append(f"chip {index}: {len(items)} results, model {len(exp.items)}")
        events = [None] + list(case.events)  # the reset's calibration first
        for number, (g, e, event) in enumerate(zip(items, exp.items, events)):
            if g[0] == "conv":
                conversions += 1
                worst = max(worst, g[4])
                g = g[:4]
            if g != e:
                what = ("the reset's calibration" if event is None else
                        f"requested calibration (event {number - 1})" if event[0] == "recal" else
                        f"conversion (event {number - 1}) vin={event[1]:.6f} kind={event[2]:+d} skip={event[3]}")
                disagreements.append(f"chip {index} ({case.corner}) {what}: {g}, model {e}")
    return Agreement(tuple(disagreements), len(got), conversions, violations, hangs, worst, source)


def gate_level(netlist: Path, under_test: Path = UNDER_TEST) -> tuple:
    """(design files, defines) that simulate a routed netlist with the kit's cell models (functional, unit delay:
    the flow notes' route; timing is STA's), behind the ports' wrapper `under_test`."""
    from ..kit import require_kit

    models = require_kit().pdk / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SlopePairError(f"no routed netlist at {netlist}")
    return [under_test, netlist, models / "primitives.v", models / "sky130_fd_sc_hd.v"], ("FUNCTIONAL", "UNIT_DELAY=#1")


def run_agreement(cases: list = None, design: list = None, run_name: str = "rtl", source: str = None,
                  defines: tuple = ()) -> Agreement:
    """Cases (default: build_cases()) through the testbench with the design (default DESIGN: the RTL behind its
    ports' wrapper), compared."""
    cases = build_cases() if cases is None else cases
    workdir = BUILD / run_name
    if workdir.exists():
        shutil.rmtree(workdir)
    results = simulate(cases, workdir, compile_testbench(workdir, design, defines))
    return compare(cases, results, source or run_name)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.digital.rtlsim", description=__doc__.splitlines()[0])
    parser.add_argument("--chips", type=int, default=CHIPS)
    parser.add_argument("--per-chip", type=int, default=CONVERSIONS_PER_CHIP)
    args = parser.parse_args(argv)
    try:
        result = run_agreement(build_cases(chips=args.chips, per_chip=args.per_chip), run_name="cli")
    except SlopePairError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return exc.exit_code
    print(result.summary())
    return 0 if result.agrees else 1


if __name__ == "__main__":
    sys.exit(main())
