"""Known mutants of the project's gates, each applied to a fresh clone and run through `make test`: a mutant is killed
when the test command fails, and survives when it passes. One survivor means a gate lets a real fault through.

    python -m slope_pair.mutants [--only NAME ...] [--parallel N] [--report FILE]

Each mutant is a literal text edit (file, old text, new text) of the committed tree; a mutant whose old text is not
found is reported as `stale` and fails the run, so the list cannot rot silently when the code moves. Clones go to
build/mutants/<name>/ (one run folder a worker); each clone's tests run with `pytest -x` (PYTEST_ADDOPTS), so a killed
mutant stops at its first failing test, and without tests/test_mutants.py (which fails in any mutated clone). Bounded by counts: every mutant runs once, `--parallel` at a time.
"""
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, REPO
from .errors import SlopePairError
from .runs import write_atomic

OFFSET_TB = "blocks/comparator/cace/templates/comparator_offset_tb.sch"
STATIC_TB = "blocks/comparator/cace/templates/comparator_static_tb.sch"
DECISION_TB = "blocks/comparator/cace/templates/comparator_decision_tb.sch"
MODEL = "slope_pair/model/"


@dataclass(frozen=True)
class Mutant:
    name: str
    what: str
    edits: tuple  # (path relative to the repo, old text, new text, count of occurrences to replace)


MUTANTS = (
    Mutant("offset_sigma_min_for_max", "1. each half's offset sigma aggregated over its common modes with min, not max",
           (("slope_pair/benches/comparator.py", 'max(self.sigma(0), self.sigma(2))', 'min(self.sigma(0), self.sigma(2))', 1),
            ("slope_pair/benches/comparator.py", 'max(self.sigma(1), self.sigma(3))', 'min(self.sigma(1), self.sigma(3))', 1))),
    Mutant("offset_draws_doubled_in_bench", "1. every draw's offset reported 2x by the bench (figures, summary and lines)",
           ((OFFSET_TB, "    let vb[m] = x\n", "    let vb[m] = 2 * x\n", 1),)),
    Mutant("offset_draws_read_doubled", "1. every draw's offset read back 2x (the reported figures follow)",
           (("slope_pair/benches/comparator.py", 'return self.column(f"vb{m}")', 'return 2 * self.column(f"vb{m}")', 1),)),
    Mutant("static_sign_flipped", "2. the static current's sign flipped in the bench (op, gmin check and transient)",
           ((STATIC_TB, "let iop = -i(vdd)", "let iop = i(vdd)", 1),
            (STATIC_TB, "let iop2 = -i(vdd)", "let iop2 = i(vdd)", 1),
            (STATIC_TB, "let itr = -(qb - qa) / (tend - tfrom)", "let itr = (qb - qa) / (tend - tfrom)", 1))),
    Mutant("decision_time_min_for_max", "3. the worst decision time taken as the minimum (reads 0 s)",
           ((DECISION_TB, "    if td > tdw\n", "    if td < tdw\n", 1),)),
    Mutant("energy_best_for_worst", "4. the energy window's worst cycle taken as the best",
           ((DECISION_TB, "    if e2 > emid\n", "    if e2 < emid\n", 1),
            (DECISION_TB, "    if e3 > emid\n", "    if e3 < emid\n", 1),
            (DECISION_TB, "    if e4 > emid\n", "    if e4 < emid\n", 1))),
    Mutant("gates_false", "5. Spec.gates() returning False",
           (("slope_pair/spec.py", "        return row.binding and row.out_of_reach is None",
             "        return False", 1),)),
    Mutant("binding_row_declared_unmet", "5. a binding row declared `unmet:`",
           (("spec/spec.yaml", "  - id: cmp.offset_sigma_n\n",
             "  - id: cmp.offset_sigma_n\n    unmet: declared unmet to waive it\n", 1),)),
    Mutant("derived_limit_eased_2x", "6. a derived stretch limit eased by 2x (decision time 250 ns -> 500 ns)",
           (("spec/spec.yaml", "limit: {at_most: 250.0e-9}", "limit: {at_most: 500.0e-9}", 1),)),
    Mutant("derived_limit_eased_5e-7", "6. a derived stretch limit eased by 5e-7 relative (sigma_diff 0.1667)",
           (("spec/spec.yaml", "limit: {at_most: 0.1667}", "limit: {at_most: 0.16670008335}", 1),)),
    Mutant("binding_limit_eased_5e-7", "6. the binding offset limits eased by 5e-7 relative (3 mV per half)",
           (("spec/spec.yaml", "limit: {below: 3.0e-3}", "limit: {below: 3.0000015e-3}", 2),)),
    Mutant("below_inclusive", "the specification's `below` checked inclusively (a figure equal to the limit passes)",
           (("slope_pair/spec.py", "            return value < self.max", "            return value <= self.max", 1),)),
    Mutant("lvs_first_final_result", "7. the LVS verdict read from the first `Final result` line, not the last",
           (("slope_pair/signoff/lvs.py", "    elif finals[-1] != MATCH_LINE:\n        reasons.append(f\"final result: {finals[-1]}\")",
             "    elif finals[0] != MATCH_LINE:\n        reasons.append(f\"final result: {finals[0]}\")", 1),)),
    Mutant("lvs_port_order_removed", "7. the LVS port-order check removed",
           (("slope_pair/signoff/lvs.py",
             '    reasons += port_order_reasons(layout_spice, block.cell, block.ports, "layout")\n'
             '    reasons += port_order_reasons(schematic_spice, block.cell, block.ports, "schematic")\n', "", 1),)),
    Mutant("klayout_feol_offgrid_off", "8. KLayout's FEOL and off-grid checks switched off",
           (("slope_pair/signoff/drc.py", '{"feol": 1, "beol": 1, "offgrid": 1,', '{"feol": 0, "beol": 1, "offgrid": 0,', 1),)),
    # The behavioural view: each a fault the model's agreement with the thesis or with itself must catch.
    Mutant("model_skip_mode_inverted", "model: the skip's mode taken from the wrong extremum (max for min)",
           ((MODEL + "sar.py", "mode = (kind == MIN).astype(np.int64)", "mode = (kind == MAX).astype(np.int64)", 1),)),
    Mutant("model_select_inverted", "model: the MSB selects the wrong comparator half in the model itself",
           ((MODEL + "sar.py", 'return sel == (0 if self.params.mutant == "flipped_msb_select" else 1)',
             'return sel == (1 if self.params.mutant == "flipped_msb_select" else 0)', 1),)),
    Mutant("model_bezier_flattened", "model: the Bezier segment's voltage polynomial cut to a lower order",
           ((MODEL + "reconstruct.py", "(ve[k + 1] - ve[k]) * s * s * (3.0 - 2.0 * s)",
             "(ve[k + 1] - ve[k]) * s * (3.0 - 2.0 * s)", 1),)),
    Mutant("model_ser_10log", "model: SER in dB as 10 log10 of the amplitude ratio (half the figure)",
           ((MODEL + "reconstruct.py", "ser_db=20.0 * float(np.log10(ratio))", "ser_db=10.0 * float(np.log10(ratio))", 1),)),
    Mutant("model_tdc_rounds", "model: the TDC counter rounds instead of counting whole periods",
           ((MODEL + "tdc.py", "periods = np.floor(dt * f + _FLOOR_EPS)", "periods = np.round(dt * f)", 1),)),
    Mutant("model_prominence_halved", "model: the ideal sampler's minimum prominence halved",
           ((MODEL + "sampler.py", "DEFAULT_MIN_PROMINENCE_V = 0.05", "DEFAULT_MIN_PROMINENCE_V = 0.025", 1),)),
    Mutant("model_endpoint_fit_off_by_one", "model: the endpoint-fit LSB divided by one step too many",
           ((MODEL + "transfer.py", "lsb_fit = (t[-1] - t[0]) / (size - 2)", "lsb_fit = (t[-1] - t[0]) / (size - 1)", 1),)),
    Mutant("model_buffer_full_keeps_writing", "model: a full buffer overwrites instead of dropping the newest",
           ((MODEL + "buffer.py", "        if self.full:\n            self._dropped_since_read += 1",
             "        if False:\n            self._dropped_since_read += 1", 1),)),
    Mutant("model_case_seed_changed", "model: a committed case's generator seed changed",
           ((MODEL + "ecg.py", "seed=1101,", "seed=1111,", 1),)),
    Mutant("model_range_best_for_worst", "model: the linearity report's worst input range taken as the best chip's",
           ((MODEL + "transfer.py", "mc.input_range.min():.4f", "mc.input_range.max():.4f", 1),)),
    Mutant("model_sigma_population", "model: the Monte Carlo's 3 sigma from the population formula (ddof 0)",
           ((MODEL + "transfer.py", "3 * np.std(values, ddof=1)", "3 * np.std(values, ddof=0)", 1),)),
)


def apply(mutant: Mutant, root: Path) -> None:
    """Apply a mutant's edits to the tree at root; raises SlopePairError when an old text is not there (stale)."""
    for path, old, new, count in mutant.edits:
        file = Path(root) / path
        text = file.read_text()
        if text.count(old) != count:
            raise SlopePairError(f"mutant {mutant.name} is stale: {path} holds {text.count(old)} of {old.strip()!r}, "
                                 f"expected {count}")
        write_atomic(file, text.replace(old, new))


def run_one(mutant: Mutant, jobs: int) -> tuple:
    """(name, verdict, detail): clone the committed tree, apply the mutant, run `make setup test`."""
    clone = BUILD / "mutants" / mutant.name
    if clone.exists():
        shutil.rmtree(clone)
    clone.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "clone", "--quiet", str(REPO), str(clone)], check=True, stdin=subprocess.DEVNULL)
    try:
        apply(mutant, clone)
    except SlopePairError as exc:
        return mutant.name, "stale", str(exc)
    # tests/test_mutants.py checks that every mutant still applies to the tree, so in a mutated clone it fails by
    # construction: it is left out, and a mutant counts as killed only by the gates' own tests.
    env = dict(os.environ, SP_JOBS=str(jobs), TMPDIR="/tmp",
               PYTEST_ADDOPTS="-x -p no:cacheprovider --ignore=tests/test_mutants.py")
    log = clone / "build" / "mutant.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        proc = subprocess.run(["make", "--no-print-directory", "setup", "test"], cwd=clone, env=env,
                              stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    first = next((l.strip() for l in text.splitlines() if l.startswith("FAILED ") or l.startswith("ERROR ")), "")
    verdict = "killed" if proc.returncode != 0 else "SURVIVED"
    return mutant.name, verdict, first or f"make exit {proc.returncode}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.mutants", description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="*", help="run these mutants only")
    parser.add_argument("--parallel", type=int, default=4, help="mutants at a time (default 4)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time in each clone (SP_JOBS)")
    parser.add_argument("--report", type=Path, help="write the table here too (markdown)")
    parser.add_argument("--list", action="store_true", help="list the mutants and exit")
    args = parser.parse_args(argv)
    chosen = [m for m in MUTANTS if not args.only or m.name in args.only]
    if args.list:
        for m in MUTANTS:
            print(f"{m.name}: {m.what}")
        return 0
    if args.only and len(chosen) != len(args.only):
        print(f"unknown mutant in {args.only}", file=sys.stderr)
        return 2
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO, capture_output=True,
                           text=True).stdout.strip()
    if dirty:
        print("uncommitted changes: the mutants run on the committed tree; commit first", file=sys.stderr)
        return 2
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
        rows = list(pool.map(lambda m: run_one(m, args.jobs), chosen))
    whats = {m.name: m.what for m in MUTANTS}
    lines = [f"Mutants of commit {head}, each applied to a fresh clone and run through `make test` (pytest -x):", "",
             "| mutant | what | verdict | first failing test |", "|---|---|---|---|"]
    lines += [f"| {name} | {whats[name]} | {verdict} | {detail.replace('|', '/')} |" for name, verdict, detail in rows]
    text = "\n".join(lines) + "\n"
    print(text)
    if args.report:
        write_atomic(args.report, text)
    return 0 if all(v == "killed" for _, v, _ in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
