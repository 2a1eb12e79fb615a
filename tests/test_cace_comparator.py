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
from slope_pair.blocks import load_block
from slope_pair.kit import require_kit
from slope_pair.ngspice import PLACEHOLDER, SPICEINIT
from slope_pair.runs import run_dir
from slope_pair.spec import Spec

SPEC = Spec()
TEMPLATES = [C.OFFSET_TB, C.STATIC_TB, C.DECISION_TB]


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
            assert entry.get("maximum", {}).get("value") == row.max, f"{name} {variable} maximum"
            assert not ({"minimum", "maximum", "typical"} & set(entry)) - {"minimum", "maximum"}
            for side in ("minimum", "maximum"):  # binding rows gate CACE, stretch rows only show their limit
                if side in entry:
                    assert entry[side].get("fail", True) is row.binding, f"{name} {variable} {side} fail"
            covered.add((row.id, corner_name))
    wanted = {(r.id, c) for r in SPEC.rows.values() if r.id.startswith("cmp.") and not r.needs
              and "schematic" in r.views for c in r.corners if c in SPEC.corner_sets["ci"]}
    assert covered == wanted


def test_cace_conditions_fill_every_placeholder_of_its_bench():
    sheet = _datasheet()
    for name, param in sheet["parameters"].items():
        template = (D.CACE_DIR / "templates" / param["tool"]["ngspice"]["template"]).read_text()
        used = set(re.findall(r"CACE\\\{([A-Za-z_][A-Za-z0-9_]*)\\\}", template))
        reserved = {"PDK_ROOT", "PDK", "DUT_path", "simpath", "filename", "N"}
        assert used - reserved == set(param["conditions"]), name


def test_templates_use_only_placeholders_both_fillers_read_alike():
    # CACE reads CACE{x|y} as a condition's entry and CACE{x=y} as a default, ngspice.substitute reads `|` as a
    # default; CACE[...] is an expression only CACE evaluates. The benches use plain CACE{name} only.
    for template in TEMPLATES:
        text = template.read_text()
        assert "CACE[" not in text and "CACE\\[" not in text
        for match in re.finditer(r"CACE\\\{([^\\}]*)\\\}", text):
            assert re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", match.group(1)), f"{template.name}: {match.group(0)}"
        assert "CACE{" not in text  # in a .sch every brace is escaped


def test_bench_netlists_connect_the_dut_in_port_order():
    require_kit()
    block = load_block("comparator")
    for template in TEMPLATES:
        folder = run_dir(f"schematic/netlist_check/{template.stem}")
        text = netlist_bench(template, folder, block.schematic.with_suffix(".sym")).read_text()
        lines = [l.split() for l in text.splitlines() if l.lower().startswith("x1 ")]
        assert len(lines) == 1 and lines[0][-1] == block.cell, f"{template.name}: {lines}"
        assert lines[0][1:-1] == [p.lower() for p in block.ports], f"{template.name}: {lines[0]}"
        # and placeholders survive netlisting in the form ngspice.substitute fills
        assert {m.group(1) for m in PLACEHOLDER.finditer(text)} >= {"DUT_path", "corner", "vdd", "simpath"}
    dut = C.schematic_netlist().read_text().splitlines()
    subckt = [l.split() for l in dut if l.lower().startswith(".subckt comparator_pair")]
    assert subckt and subckt[0][2:] == list(block.ports)


@pytest.mark.slow
def test_cace_passes_on_the_schematic():
    require_kit()
    runs = run_dir("schematic/cace")
    env = dict(os.environ)
    cace = Path(sys.executable).with_name("cace")
    proc = subprocess.run([str(cace), D.DATASHEET.name, "-s", "schematic", "--no-progress-bar", "--no-plot", "-j", "2",
                           "--run-path", str(runs)], cwd=D.CACE_DIR, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = runs / "cace.log"
    log.write_text(proc.stdout + proc.stderr)
    summary = sorted(runs.glob("RUN_*/summary.md"))
    print(summary[-1].read_text() if summary else proc.stdout[-4000:])
    assert proc.returncode != 1, f"CACE tool error (log: {log})"
    assert proc.returncode == 0, f"CACE: a spec failed (exit {proc.returncode}; log: {log})"
    assert (BUILD / "cace" / "comparator" / "netlist" / "schematic" / "comparator_pair.spice").is_file()
