"""The SAR logic's main job (`python -m slope_pair signoff sar_logic`, `make signoff BLOCK=sar_logic`): the RTL
against the model, the flow, the SDC against the table, STA at every corner with its second method, both DRC decks,
LVS, the routed netlist against the model, the static current in SPICE (and the Liberty's figure beside it), the
layout picture and the datasheet with the block's unmet list."""
from pathlib import Path
from types import SimpleNamespace

from ..errors import SlopePairError
from ..flow import Steps, finish
from ..report import datasheet
from ..runs import run_dir
from ..signoff.render import render_png
from ..spec import Spec, record
from . import constraints as C
from . import leakage, rtlsim, sta
from .macro_signoff import MacroSignoff
from .orfs import run_flow

BLOCK_DIR = Path(__file__).resolve().parents[2] / "blocks" / "sar_logic"
NS = 1e-9


def _rows(figures: list, row: str, view: str, corner: str, value: float, detail: dict = None) -> None:
    record("sar_logic", view, corner, row, value, detail or {})
    figures.append({"row": row, "view": view, "corner": corner, "value": value, "detail": detail or {}})


def notes(flow, timing: dict, currents: list, rtl, gate) -> str:
    """The datasheet's own sections: the macro, timing per corner, static current (SPICE and Liberty)."""
    lines = ["## The macro", "",
             f"- {flow.cells} logic cells ({sum(flow.physical_cells.values())} fill, tap and antenna cells beside "
             f"them); die {flow.die_um[0]:.2f} x {flow.die_um[1]:.2f} um = {flow.die_um[0] * flow.die_um[1]:.0f} um2.",
             f"- Flow: {flow.runtime_s:.0f} s ({', '.join(f'{k} {v:.0f} s' for k, v in flow.step_runtimes_s.items())}).",
             f"- Model agreement: {rtl.summary().splitlines()[0]}; {gate.summary().splitlines()[0]}.",
             "", "## Timing per corner (routed, the flow's parasitics scaled per corner)", "",
             "| corner | Liberty | RC scale | setup slack | worst setup path | hold slack | worst hold path |"
             " slew / cap / fanout violators |",
             "|---|---|---|---|---|---|---|---|"]
    for name, t in timing.items():
        lines.append(f"| {name} | {t.liberty.stem} | {t.rc_scale:.2f} | {t.setup_slack / NS:.3f} ns | "
                     f"{t.setup_path.startpoint} -> {t.setup_path.endpoint} | {t.hold_slack / NS:.3f} ns | "
                     f"{t.hold_path.startpoint} -> {t.hold_path.endpoint} | {t.drv_violations} |")
    lines += ["", "## Static current, idle after a reset, clock stopped", "",
              "| corner | SPICE (cells' transistors) | second method (cell by cell) | Liberty (`when` states) | "
              "Liberty (default) | Liberty / SPICE |", "|---|---|---|---|---|---|"]
    for r in currents:
        lines.append(f"| {r.corner} | {r.current * 1e9:.3f} nA | {r.rebuilt * 1e9:.3f} nA | "
                     f"{r.liberty_when * 1e9:.1f} nA | {r.liberty_default * 1e9:.1f} nA | "
                     f"{r.liberty_when / r.current:.0f}x ({r.liberty_name}) |")
    lines += ["", "The kit's models have no gate leakage and no GIDL for nfet_01v8; the figures are subthreshold and "
                  "junction leakage only.", ""]
    return "\n".join(lines)


def signoff(corner_set: str = "ci", sample_form: str = "ci") -> int:
    """The main job of the logic (module docstring). The logic has no Monte Carlo: `sample_form` is refused beyond
    the CI form, and the corner set is the spec's digital_flow corners (the CI corners) whatever is asked."""
    if corner_set != "ci" or sample_form != "ci":
        raise SlopePairError("sar_logic: the logic signs off at the digital flow's corners (digital_flow.corners) "
                             "only: use --corners ci --samples ci")
    spec = Spec()
    root = run_dir("signoff/sar_logic", fresh=True)
    step, figures = Steps(), []
    steps, failures = step.steps, step.failures

    cases = rtlsim.build_cases()
    rtl = rtlsim.run_agreement(cases, run_name="signoff_rtl", source="RTL")
    _rows(figures, "sar_logic.model_disagreements", "schematic", "tt", float(len(rtl.disagreements)),
          {"conversions": rtl.conversions, "chips": rtl.chips})
    step("RTL against the model (Icarus)", rtl.agrees, rtl.summary().splitlines()[0])

    flow = run_flow(root / "flow")
    step("flow (OpenROAD flow scripts, sky130hd)", True,
         f"{flow.cells} cells, die {flow.die_um[0]:.2f} x {flow.die_um[1]:.2f} um, {flow.runtime_s:.0f} s")
    reasons = C.check_sdc(C.parse_sdc(Path(flow.sdc).read_text(errors="replace")))
    step("SDC against spec/spec.yaml digital_flow", not reasons, "; ".join(reasons) or "every value matches")

    timing = sta.run_sta(flow, root / "sta", spec, record_rows=True)
    for name, t in timing.items():
        for row, value in (("sar_logic.setup_slack", t.setup_slack), ("sar_logic.hold_slack", t.hold_slack)):
            figures.append({"row": row, "view": "extracted", "corner": name, "value": value})
        ok = spec.check("sar_logic.setup_slack", t.setup_slack).passed and \
            spec.check("sar_logic.hold_slack", t.hold_slack).passed and t.drv_violations == 0
        step(f"STA at {name} ({t.liberty.stem}, RC x{t.rc_scale:.2f})", ok,
             f"setup {t.setup_slack / NS:.3f} ns, hold {t.hold_slack / NS:.3f} ns, {t.drv_violations} slew/cap/"
             "fanout violators")
    checks = sta.check_timing(timing)
    bad = [c for c in checks if not c.ok]
    step("STA second method (worst paths rebuilt from their lines)", bool(checks) and not bad,
         f"{len(checks) - len(bad)} of {len(checks)} agree" + (f"; first: {bad[0].name}: {bad[0].detail}" if bad else ""))

    macro = MacroSignoff(flow, root / "checks")
    for name, res in (("DRC (KLayout sky130A_mr.drc, pins copied to drawing)", macro.klayout_drc()),
                      ("DRC (Magic drc(full))", macro.magic_drc())):
        step(name, res.count == 0, res.summary())
    lvs = macro.lvs()
    step("LVS (Magic extraction of the GDS + netgen against the routed netlist, kit cell SPICE)", lvs.match,
         lvs.summary())

    design, defines = rtlsim.gate_level(flow.netlist)
    gate = rtlsim.run_agreement(cases, design=design, defines=defines, run_name="signoff_gate_level",
                                source="routed netlist")
    _rows(figures, "sar_logic.model_disagreements", "extracted", "tt", float(len(gate.disagreements)),
          {"conversions": gate.conversions, "chips": gate.chips})
    step("routed netlist against the model (kit cell models, unit delay)", gate.agrees, gate.summary().splitlines()[0])

    currents = leakage.measure_corners(flow.netlist, flow.def_, run_root=root / "leakage", record=True, spec=spec)
    for r in currents:
        corner = r.corner
        figures.append({"row": leakage.ROW, "view": "extracted", "corner": corner, "value": r.current})
        # the measurement and its checks gate the step; the row is a stretch row: a miss is printed here and stands
        # on the unmet list (spec.gates), as every block's stretch rows do
        verdict = spec.check(leakage.ROW, r.current)
        step(f"static current at {corner} (SPICE, second method, Liberty)",
             r.ok and (verdict.passed or not spec.gates(leakage.ROW)),
             f"{r.current * 1e9:.3f} nA {'ok' if verdict.passed else 'MISS (on the unmet list)'} (cell by cell "
             f"{r.rebuilt * 1e9:.3f} nA; Liberty {r.liberty_when * 1e9:.1f} nA)")

    png = render_png(flow.gds, BLOCK_DIR / "layout.png", cell=C.TOP, width=1000, height=1000)
    step("layout PNG", True, str(png.relative_to(BLOCK_DIR.parent.parent)))

    block = SimpleNamespace(cell=C.TOP)
    intro = ("Generated by `python -m slope_pair signoff sar_logic`. Limits and corners come from spec/spec.yaml "
             "(`digital_flow`: the clock, the SDC's numbers, each corner's Liberty and RC scale); `schematic` = the "
             "RTL, `extracted` = the routed macro (its netlist, the flow's extracted parasitics, the kit's cell "
             "transistor netlists). A figure is `value ok` or `value MISS`.")
    return finish(spec, BLOCK_DIR / "datasheet.md", figures, step, failures,
                  lambda: datasheet(spec, block, figures, steps, "ci", 0, "python -m slope_pair signoff sar_logic",
                                    notes(flow, timing, currents, rtl, gate), intro=intro))
