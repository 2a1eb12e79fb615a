"""The comparator's CACE datasheet: generated from the spec table (one source of truth), its benches shared with our
driver, and CACE itself passing on the schematic (exit 0 = all pass, 2 = a spec failed, 1 = a tool error)."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from slope_pair import BUILD, REPO
from slope_pair.benches import cace_datasheet as D
from slope_pair.benches import comparator as C
from slope_pair.benches.bench import netlist_bench
from slope_pair.benches.comparator_window import WINDOW_TB
from slope_pair.errors import SlopePairError
from slope_pair.blocks import load_block
from slope_pair.kit import require_kit
from slope_pair.ngspice import PLACEHOLDER, SPICEINIT
from slope_pair.runs import run_dir
from slope_pair.spec import Spec

SPEC = Spec()
CACE_TEMPLATES = [C.OFFSET_TB, C.STATIC_TB, C.DECISION_TB]  # the benches CACE runs
TEMPLATES = CACE_TEMPLATES + [WINDOW_TB]  # every bench of the DUT
TRIM_PORTS = [f"t{h}{i}" for h in "np" for i in range(C.TRIM_PORTS)]
# Rows whose benches are being written elsewhere (the trim's step and range, the input capacitance): they have no CACE
# family yet. Remove a row from here when its family lands (the test below fails until then).
PENDING_CACE = {"cmp.input_capacitance", "cmp.trim_step", "cmp.trim_range"}


def _datasheet():
    return yaml.safe_load(D.DATASHEET.read_text())


def test_datasheet_is_the_one_the_spec_gives():
    assert D.DATASHEET.read_text() == D.text(SPEC), "run: python -m slope_pair.benches.cace_datasheet --write"
    assert D.SPICEINIT_FILE.read_text() == SPICEINIT
    proc = subprocess.run([sys.executable, "-m", "slope_pair.benches.cace_datasheet", "--check"], cwd=REPO,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


def test_every_cace_limit_equals_the_spec_rows_limit_and_corner():
    sheet = _datasheet()
    covered = set()
    for name, param in sheet["parameters"].items():
        family, corner_name = next((f, name[len(f) + 1:]) for f in D.FAMILIES if name.startswith(f + "_"))
        corner = SPEC.corners[corner_name]
        conditions = {k: str(v["typical"]) for k, v in param["conditions"].items()}
        mismatch = D.FAMILIES[family]["mismatch"]
        assert conditions["corner"] == (corner.mismatch_process if mismatch else corner.process)
        assert float(conditions["temperature"]) == corner.temp and float(conditions["vdd"]) == corner.vdd
        assert param["tool"]["ngspice"]["variables"] == D.FAMILIES[family]["variables"]
        for variable, entry in param["spec"].items():
            row = SPEC.rows[D.FAMILIES[family]["rows"][variable]]
            assert entry.get("minimum", {}).get("value") == row.min, f"{name} {variable} minimum"
            # a `below` row's strict limit reaches CACE, whose maximum is inclusive, as the largest float under it
            cace_max = None if row.max is None else D.cace_maximum(row)
            assert entry.get("maximum", {}).get("value") == cace_max, f"{name} {variable} maximum"
            assert not ({"minimum", "maximum", "typical"} & set(entry)) - {"minimum", "maximum"}
            for side in ("minimum", "maximum"):  # binding rows gate CACE, stretch rows only show their limit
                if side in entry:
                    assert entry[side].get("fail", True) is row.binding, f"{name} {variable} {side} fail"
            covered.add((row.id, corner_name))
    wanted = {(r.id, c) for r in SPEC.rows.values() if r.id.startswith("cmp.") and not r.needs
              and "schematic" in r.views for c in r.corners if c in SPEC.corner_sets["ci"]}
    assert covered == {(r, c) for r, c in wanted if r not in PENDING_CACE}
    assert not {r for r, _ in covered} & PENDING_CACE, "a pending row has its CACE family: drop it from PENDING_CACE"


def test_cace_conditions_fill_every_placeholder_of_its_bench():
    sheet = _datasheet()
    for name, param in sheet["parameters"].items():
        template = (D.CACE_DIR / "templates" / param["tool"]["ngspice"]["template"]).read_text()
        used = set(re.findall(r"CACE\\\{([A-Za-z_][A-Za-z0-9_]*)\\\}", template))
        reserved = {"PDK_ROOT", "PDK", "DUT_path", "simpath", "filename", "N"}
        assert used - reserved == set(param["conditions"]), name


def test_templates_use_only_placeholders_both_fillers_read_alike():
    # CACE reads CACE{x|y} as a condition's entry and CACE{x=y} as a default, ngspice.substitute reads `|` as a
    # default; CACE[...] is an expression only CACE evaluates. The CACE benches use plain CACE{name} only.
    for template in CACE_TEMPLATES:
        text = template.read_text()
        assert "CACE[" not in text and "CACE\\[" not in text
        for match in re.finditer(r"CACE\\\{([^\\}]*)\\\}", text):
            assert re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", match.group(1)), f"{template.name}: {match.group(0)}"
        assert "CACE{" not in text  # in a .sch every brace is escaped


def test_bench_netlists_connect_the_dut_in_port_order():
    require_kit()
    block = load_block("comparator")
    assert list(block.ports[-len(TRIM_PORTS):]) == TRIM_PORTS and block.ports[8] == "done"
    for template in TEMPLATES:
        folder = run_dir(f"schematic/netlist_check/{template.stem}")
        text = netlist_bench(template, folder, block.schematic.with_suffix(".sym")).read_text()
        lines = [l.split() for l in text.splitlines() if l.lower().startswith("x1 ")]
        assert len(lines) == 1 and lines[0][-1] == block.cell, f"{template.name}: {lines}"
        assert lines[0][1:-1] == [p.lower() for p in block.ports], f"{template.name}: {lines[0]}"
        # every trim port driven by its own named source (the offset bench alters them), from node to ground, at
        # code 32 on both halves (bit 5 at VDD, the others 0): the untrimmed code of every nominal bench
        sources = {l.split()[0]: l.split()[1:] for l in text.splitlines() if re.match(r"V(tn|tp)\d ", l)}
        assert sorted(sources) == sorted(f"V{t}" for t in TRIM_PORTS), template.name
        for port in TRIM_PORTS:
            node, ground, value = sources[f"V{port}"][:3]
            assert (node, ground) == (port, "GND"), f"{template.name}: V{port} {sources[f'V{port}']}"
            assert value == ("{vdd}" if port.endswith("5") else "0"), f"{template.name}: V{port} = {value}"
        # and placeholders survive netlisting in the form ngspice.substitute fills
        assert {m.group(1) for m in PLACEHOLDER.finditer(text)} >= {"DUT_path", "corner", "vdd", "simpath"}
    dut = C.schematic_netlist()
    subckt = [l.split() for l in dut.read_text().splitlines() if l.lower().startswith(".subckt comparator_pair")]
    assert subckt and subckt[0][2:] == list(block.ports)
    # the fingerprint's input units, found in the netlist, are those the CACE datasheet names
    assert C.mismatch_probes(dut) == C.SCHEMATIC_PROBES


CI_PARAMETERS = ["*_tt"]
SPEC_CI = Spec().corner_sets["ci"]


def test_ci_parameters_are_one_of_each_bench():
    names = list(yaml.safe_load(D.DATASHEET.read_text())["parameters"])
    corners = [f"_{c}" for c in SPEC_CI]
    benches = {n[: -len(c)] for n in names for c in corners if n.endswith(c)}
    chosen = {n[: -len("_tt")] for n in names if n.endswith("_tt")}
    assert chosen and chosen == benches, f"tt parameters {sorted(chosen)} against benches {sorted(benches)}"


@pytest.mark.slow
def test_cace_passes_on_the_schematic():
    require_kit()
    runs = run_dir("schematic/cace")
    env = dict(os.environ)
    cace = Path(sys.executable).with_name("cace")
    # CI runs the datasheet's tt parameters (one of each bench: static current, decisions, the offset Monte Carlo
    # with its calibration): the CACE path end to end in 3 of the 9 minutes the whole sheet takes on 2 cores. Every
    # corner's figures come from the plain ngspice runs of the same templates; `make cace` runs the whole sheet.
    proc = subprocess.run([str(cace), D.DATASHEET.name, "-s", "schematic", "--no-progress-bar", "--no-plot", "-j", "2",
                           "-p", *CI_PARAMETERS, "--run-path", str(runs)], cwd=D.CACE_DIR, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = runs / "cace.log"
    log.write_text(proc.stdout + proc.stderr)
    summary = sorted(runs.glob("RUN_*/summary.md"))
    print(summary[-1].read_text() if summary else proc.stdout[-4000:])
    assert proc.returncode != 1, f"CACE tool error (log: {log})"
    assert proc.returncode == 0, f"CACE: a spec failed (exit {proc.returncode}; log: {log})"
    # and its summary: every row of the tt parameters passed, the others skipped (CACE's exit code alone does not
    # say a result was evaluated)
    assert summary, f"CACE wrote no summary.md (log: {log})"
    sheet = yaml.safe_load(D.DATASHEET.read_text())
    ran = [name for name in sheet["parameters"] if name.endswith("_tt")]
    assert D.summary_failures(D.read_cace_summary(summary[-1], sheet), ran) == []
    assert (BUILD / "cace" / "comparator" / "netlist" / "schematic" / "comparator_pair.spice").is_file()


def test_mismatch_probes_found_in_a_flat_netlist_and_missing_ones_fail(tmp_path):
    # an extracted netlist has every device in the top cell, kit devices as X lines, parameters after the model
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt comparator_pair VDD VSS inp inn clk sel outp outn done\n"
                    "X0 a VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 w=5 l=1\n"
                    "X7 dn_p inp ntail VSS sky130_fd_pr__nfet_01v8 ad='0.29 * 5' w=5 l=1\n"
                    "X8 dn_n inn ntail VSS sky130_fd_pr__nfet_01v8\n+ w=5 l=1\n"
                    "X9 dp_n inn ptail VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1\n"
                    "X10 dp_p inp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1\n"
                    "X11 x inp x VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    assert C.mismatch_probes(flat) == {"probe_n1": "m.x1.x7.msky130_fd_pr__nfet_01v8",
                                       "probe_n2": "m.x1.x8.msky130_fd_pr__nfet_01v8",
                                       "probe_p1": "m.x1.x10.msky130_fd_pr__pfet_01v8_lvt",
                                       "probe_p2": "m.x1.x9.msky130_fd_pr__pfet_01v8_lvt"}
    flat.write_text(flat.read_text().replace("X9 dp_n inn", "X9 dp_n inp"))
    with pytest.raises(SlopePairError, match="probe_p2"):
        C.mismatch_probes(flat)
    # not strict: every probe on one device (a zero fingerprint, rejected by the drift's same-mismatch check)
    assert set(C.mismatch_probes(flat, strict=False).values()) == {"m.x1.x0.msky130_fd_pr__nfet_01v8"}
