"""A block's views and its main job. BlockViews builds each view (layout, checks, extraction) once, in its own
run folder, for the CLI and the tests alike."""
import functools
import sys

from .blocks import load_block
from .errors import SlopePairError
from .report import datasheet
from .runs import write_atomic
from .kit import require_kit
from .runs import run_dir
from .signoff.render import render_png
from .signoff.drc import klayout_drc, magic_drc
from .signoff.layout import build_layout
from .signoff.lvs import check_lvs
from .signoff.pex import pex_block
from .spec import Spec, check_release, format_unmet, load_results, record, unmet_list, unverified_figures
from .xschem import netlist


class BlockViews:
    """Lazily built, cached views and check results of one block's layout, in one run folder (build/runs/<run_root>/:
    layout/, drc/, lvs/, pex/, schematic/). `blocks` is the blocks folder the block is read from: the repository's
    blocks/ by default, or a copy of it (its own layout script, and the layout_lib.tcl beside it, are then run).
    """

    def __init__(self, block_name: str, run_root: str, blocks=None):
        require_kit()  # raises NoKit (`nokit`) before anything is built
        self.block = load_block(block_name, blocks)
        self.run_root = run_root

    def folder(self, key):
        return run_dir(f"{self.run_root}/{key}", fresh=False)

    @functools.cache
    def schematic_netlist(self, lvs):
        # one folder a kind: both netlists are named <cell>.spice
        return netlist(self.block.schematic, self.folder("schematic/lvs" if lvs else "schematic"), lvs=lvs)

    @functools.cache
    def layout(self):
        return build_layout(self.block, run_dir(f"{self.run_root}/layout", fresh=True))

    @functools.cache
    def magic_drc(self):
        built = self.layout()
        return magic_drc(built.mag_dir, built.cell, self.folder("drc"))

    @functools.cache
    def klayout_drc(self):
        built = self.layout()
        return klayout_drc(built.gds, built.cell, self.folder("drc"))

    @functools.cache
    def lvs(self):
        return check_lvs(self.block, self.layout(), self.folder("lvs"))

    @functools.cache
    def pex(self, mode):
        return pex_block(self.block, self.layout(), self.folder("pex"), mode)


class Steps:
    """A main job's sign-off steps: each printed as it ends (`[ok]` or `[FAIL]`), kept for the datasheet (`steps`:
    name -> outcome), the failing ones listed (`failures`). Called as step(name, ok, text)."""

    def __init__(self):
        self.steps, self.failures = {}, []

    def __call__(self, name: str, ok: bool, text: str) -> None:
        self.steps[name] = text
        print(f"[{'ok' if ok else 'FAIL'}] {name}: {text}", flush=True)
        if not ok:
            self.failures.append(name)


def _suite(block_name: str, long_form: bool):
    """The block's bench suite: (measure(view, dut_netlist, corner_set, samples, spec) -> results with verdicts,
    cross_checks(results, spec) -> the second methods' agreements, notes({view: results}, spec) -> the datasheet's
    own markdown sections, draws(spec) -> the Monte Carlo draws a corner the suite runs in that form, verifies: the
    stretch rows each second method's kind confirms, whose figures stand unverified where it disagrees)."""
    if block_name == "comparator":
        from .benches.comparator import SHORT_RAMP_SAMPLES, datasheet_notes, measure_comparator
        from .benches.comparator_checks import cross_checks

        ramps = None if long_form else SHORT_RAMP_SAMPLES  # the long form ramps every draw

        def measure(view, dut, corner_set, samples, spec):
            # sign-off reports the drift figure (calibrated at tt, run at the other corners) in every form
            return measure_comparator(view, dut, corner_set, samples, spec=spec, ramp_samples=ramps, drift=True)

        from .benches.comparator_checks import VERIFIES

        return (measure, cross_checks, datasheet_notes, lambda spec: spec.samples["full" if long_form else "ci"],
                VERIFIES)
    if block_name == "dac":
        from .benches.dac import DAC_SAMPLES, cross_checks, datasheet_notes, measure_dac

        def measure(view, dut, corner_set, samples, spec):
            # the DAC's own draw counts (issue 8: 30 a corner in CI, 200 in the long form; an AC draw costs 0.1 s)
            return measure_dac(view, dut, corner_set, DAC_SAMPLES["full" if long_form else "ci"], spec=spec)

        # every DAC second method must agree: none leaves a figure unverified
        return measure, cross_checks, datasheet_notes, lambda spec: DAC_SAMPLES["full" if long_form else "ci"], {}
    raise SlopePairError(f"block `{block_name}` has no bench suite yet")


def signoff(block_name: str, corner_set: str = "ci", sample_form: str = "ci") -> int:
    """The main job: benches on the schematic, layout, DRC (both decks), LVS, C extraction, the same benches on the
    extracted netlist, then the datasheet and layout PNG in the block's folder and the unmet list. Returns the exit
    status: non-zero when a sign-off gate fails or a measured binding row misses (Spec.gates). The SAR logic, a
    standard-cell macro, has its own main job (slope_pair.digital.signoff), and so has the converter assembled
    (slope_pair.benches.sar.signoff)."""
    if block_name == "sar_logic":
        from .digital.signoff import signoff as logic_signoff

        return logic_signoff(corner_set, sample_form)
    if block_name == "sar":
        from .benches.sar import signoff as converter_signoff

        return converter_signoff(corner_set, sample_form)
    spec = Spec()
    views = BlockViews(block_name, f"signoff/{block_name}")
    block = views.block
    measure, cross_checks, notes, draws, verifies = _suite(block_name, long_form=sample_form == "full")
    samples = draws(spec)
    step = Steps()
    steps, failures = step.steps, step.failures

    results, unverified = {}, {}
    for view, dut in (("schematic", lambda: views.schematic_netlist(False)), ("extracted", lambda: views.pex("c"))):
        if view == "extracted":
            for deck, check in (("Magic drc(full)", views.magic_drc), ("KLayout sky130A_mr.drc", views.klayout_drc)):
                res = check()
                step(f"DRC ({deck})", res.count == 0, res.summary())
            lvs = views.lvs()
            step("LVS (Magic extraction + netgen, pins and sizes)", lvs.match, lvs.summary())
        res = measure(view, dut(), corner_set, samples, spec)
        results[view] = res
        misses = [v for _, v, _ in res.verdicts if not v.passed and spec.gates(v.row)]
        step(f"benches, {view} view ({corner_set} corners, {samples} draws)", not misses,
             f"{len(res.verdicts)} figures, {len(misses)} binding misses")
        checks = cross_checks(res, spec)
        disagree = [c for c in checks if not c.ok]
        # a disagreement that confirms only stretch rows leaves their figures unverified (on the unmet list); any
        # other fails the step (tests/test_comparator_benches.py holds the same rule)
        doubted_here, hard = unverified_figures(spec, view, checks, verifies)
        unverified.update({(row, view, corner): why for (row, corner), why in doubted_here.items()})
        doubted = sorted({f"{row} at {corner}" for row, corner in doubted_here})
        step(f"second methods, {view} view", bool(checks) and not hard,
             f"{len(checks) - len(disagree)} of {len(checks)} agree"
             + (f"; first disagreeing: {disagree[0].name}: {disagree[0].detail}" if disagree else "")
             + (f"; unverified: {', '.join(doubted)}" if doubted else ""))

    built = views.layout()
    png = render_png(built.gds, block.folder / "layout.png", cell=built.cell, width=900, height=1100)
    step("layout PNG", True, str(png.relative_to(block.folder.parent.parent)))

    # The datasheet and its unmet list show this run's figures only (build/results may hold other forms' runs).
    figures = [{"row": v.row, "view": view, "corner": corner, "value": v.value,
                "detail": {"unverified": unverified[(v.row, view, corner)]} if (v.row, view, corner) in unverified
                else {}} for view, res in results.items() for corner, v, _ in res.verdicts]
    area_row = f"{block_name}.area"
    if area_row in spec.rows:  # the laid-out cell's bounding box, two readers (slope_pair.signoff.area)
        from .signoff.area import area_um2, mag_bbox_um, magic_bbox_um

        work = views.folder("area")
        work.mkdir(parents=True, exist_ok=True)
        by_magic, by_mag = magic_bbox_um(built, work), mag_bbox_um(built.mag_dir / f"{built.cell}.mag")
        size = max(by_magic[2] - by_magic[0], by_magic[3] - by_magic[1])
        agree = all(abs(a - b) <= 1e-6 * size for a, b in zip(by_magic, by_mag))
        value = area_um2(by_magic)
        step("area (Magic's box of the GDS vs the .mag rectangles)", agree,
             f"{by_magic[2] - by_magic[0]:.2f} x {by_magic[3] - by_magic[1]:.2f} um = {value:.0f} um2")
        for corner in spec.rows[area_row].corners:
            record(block_name, "extracted", corner, area_row, value, {"bbox_um": list(by_magic)})
            figures.append({"row": area_row, "view": "extracted", "corner": corner, "value": value})
    # The CI form is the block's datasheet; a long form writes its own short report beside it.
    suffix = "" if (corner_set, sample_form) == ("ci", "ci") else f"_{corner_set}_corners_{samples}_draws"
    sheet = block.folder / f"datasheet{suffix}.md"
    command = f"python -m slope_pair signoff {block_name} --corners {corner_set} --samples {sample_form}"
    return finish(spec, sheet, figures, step, failures,
                  lambda: datasheet(spec, block, figures, steps, corner_set, samples, command, notes(results, spec)))


def finish(spec: Spec, sheet, figures: list, step, failures: list, sheet_text) -> int:
    """Every main job's end: the release rule as a step, the datasheet (sheet_text() after that step), the unmet list
    of this run's figures, and the exit status (non-zero when a step failed)."""
    try:
        check_release(spec, figures)
    except SlopePairError as exc:
        step("release", False, str(exc))
    write_atomic(sheet, sheet_text())
    print(f"datasheet: {sheet}")
    print(format_unmet(unmet_list(spec, figures)))
    if failures:
        print("signoff FAILED: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


def print_unmet() -> int:
    """The unmet list from the stored results; fails when the table names a release the list does not allow."""
    spec = Spec()
    results = load_results()
    print(format_unmet(unmet_list(spec, results)))
    check_release(spec, results)
    return 0
