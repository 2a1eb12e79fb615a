"""`make mutants`: every patch under tests/patches/, each planted into a fresh clone of the committed tree (its product,
not a copy), then the clone's tests: killed when a test fails, SURVIVED when none does.

    python tests/mutants.py [--only NAME ...] [--parallel N] [--jobs N] [--report FILE] [--list]

Two stages a patch, each `pytest -x` (a killed patch stops at its first failing test):
  1. the quick tests (`-m "not slow"`, no simulator);
  2. when the quick tests leave it alive, the tests its `Gate:` line names (with their parameters where it gives
     them) and the files of the tests that plant it (`Planted by:`), slow tests included (the whole suite when it names none): in a planted clone the tests that
     plant it into a copy find it there already and pass, and the clean-design tests beside them must fail.
When both leave it alive, the clone's unmet list: a second method that confirms only stretch rows and disagrees
leaves them unverified there (listed, not killed: CI prints it, and no release is cut while it stands).
The report names the stage and the first failing test (or the unmet entry). tests/test_patches.py (every patch applies to the product) is
left out of both: in a planted clone it fails by construction. A patch that does not apply is `stale` and fails the
run. One clone a worker (build/mutants/<name>/), `--parallel` at a time, each with SP_JOBS ngspice runs; counts only.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from planting import PlantError, all_patches, plant, read_patch  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
BOOKKEEPING = "tests/test_patches.py"


def _pytest(clone: Path, args: list, log: Path, jobs: int) -> tuple:
    env = dict(os.environ, SP_JOBS=str(jobs), TMPDIR="/tmp", OPENBLAS_NUM_THREADS="1")
    env.pop("PYTEST_ADDOPTS", None)
    cmd = [str(REPO / "build" / "venv" / "bin" / "python"), "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider",
           f"--ignore={BOOKKEEPING}"] + args
    with open(log, "w") as handle:
        proc = subprocess.run(cmd, cwd=clone, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    first = next((l.strip() for l in text.splitlines() if l.startswith(("FAILED ", "ERROR "))), "")
    return proc.returncode, first or f"pytest exit {proc.returncode}"


def run_one(name: str, jobs: int) -> tuple:
    """(name, verdict, stage, detail)."""
    clone = REPO / "build" / "mutants" / name.replace("/", "__")
    if clone.exists():
        shutil.rmtree(clone)
    clone.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "clone", "--quiet", str(REPO), str(clone)], check=True, stdin=subprocess.DEVNULL)
    try:
        patch = plant(name, clone)
    except PlantError as exc:
        return name, "stale", "-", str(exc)
    (clone / "build").mkdir(exist_ok=True)
    rc, first = _pytest(clone, ["-m", "not slow"], clone / "build" / "quick.log", jobs)
    if rc == 5:
        return name, "ERROR", "quick", "pytest ran no test"
    if rc != 0:
        return name, "killed", "quick", first
    # The tests its `Gate:` line names (each function with all its parameters), and the whole files of the tests that
    # plant it: in a planted clone those find the bug already there and pass, and the clean-design tests beside them
    # are what must fail.
    gate_tests = re.findall(r"tests/test_\w+\.py::test_\w+(?:\[[^\]]*\])?", patch.gate)
    named = sorted(set(gate_tests) | {t.split("::")[0] for t in patch.planted_by if t.startswith("tests/")})
    rc, first = _pytest(clone, named or ["tests"], clone / "build" / "named.log", jobs)
    if rc == 5:
        return name, "ERROR", "named", "pytest ran no test"
    stage = "named" if named else "suite"
    if rc != 0:
        return name, "killed", stage, first
    # A second method that confirms only stretch rows (slope_pair.benches.comparator_checks.VERIFIES) and disagrees
    # leaves those rows unverified: the suite passes and the unmet list, which CI prints, holds them (no release while
    # it does). Only the second method its `Gate:` line names counts, on the view it names: a clean tree's run may
    # leave another unverified (the CI run's list says which).
    unmet = subprocess.run([str(REPO / "build" / "venv" / "bin" / "python"), "-m", "slope_pair", "unmet"], cwd=clone,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    methods = [m.split("-", 1) for m in re.findall(r"\[([^\]]*)\]", " ".join(gate_tests)) if "-" in m]
    listed = [l.strip() for l in unmet.stdout.splitlines() if "unverified" in l
              and any(f"{view}/" in l and f"({kind}:" in l for view, kind in methods)]
    if listed:
        return name, "listed", "unmet", listed[0]
    return name, "SURVIVED", stage, first


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python tests/mutants.py", description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="*", help="run these patches only (names as --list prints them)")
    parser.add_argument("--parallel", type=int, default=4, help="patches at a time (default 4)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time in each clone (SP_JOBS)")
    parser.add_argument("--report", type=Path, help="write the table here too (markdown)")
    parser.add_argument("--list", action="store_true", help="list the patches and exit")
    args = parser.parse_args(argv)
    names = all_patches()
    if args.list:
        for name in names:
            print(f"{name}: {read_patch(name).what}")
        return 0
    chosen = [n for n in names if not args.only or n in args.only]
    if args.only and len(chosen) != len(args.only):
        print(f"unknown patch in {args.only}", file=sys.stderr)
        return 2
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO, capture_output=True,
                           text=True).stdout.strip()
    if dirty:
        print("uncommitted changes: the patches run on the committed tree; commit first", file=sys.stderr)
        return 2
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
        rows = list(pool.map(lambda n: run_one(n, args.jobs), chosen))
    whats = {n: read_patch(n).what for n in names}
    if args.only and args.report and args.report.is_file():
        # A rerun of some patches: their rows replace the report's, the others stay as that run left them.
        old = [l for l in args.report.read_text().splitlines() if l.startswith("| ") and not l.startswith("| patch |")]
        kept = {}
        for line in old:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) >= 5 and cells[0] not in args.only:  # a `what` written before its bars were escaped
                kept[cells[0]] = (cells[0], cells[-3], cells[-2], cells[-1])
        rows = sorted(list(kept.values()) + rows)
        base = next((l for l in args.report.read_text().splitlines() if l.startswith("Patches of commit")), "")
        base_head = base[len("Patches of commit "):base.find(" (`make mutants`)")] if base else "?"
        head = f"{base_head} (rows {', '.join(args.only)} rerun at {head})"
    killed = sum(v == "killed" for _, v, _, _ in rows)
    listed = sum(v == "listed" for _, v, _, _ in rows)
    quick = sum(v == "killed" and s == "quick" for _, v, s, _ in rows)
    lines = [f"Patches of commit {head} (`make mutants`), each planted into a fresh clone's product; stage quick = "
             f"`pytest -m 'not slow' -x`, named = the tests its header names, suite = every test:", "",
             f"{killed} of {len(rows)} killed, {quick} of them by a quick test; {listed} listed on the unmet list "
             f"(a stretch row's second method disagreeing: its rows stand unverified).", "",
             "| patch | what | verdict | stage | first failing test |", "|---|---|---|---|---|"]
    lines += [f"| {n} | {whats[n].replace('|', '/')} | {v} | {s} | {d.replace('|', '/')} |" for n, v, s, d in rows]
    missing = sorted(set(names) - {n for n, _, _, _ in rows}) if not args.only or args.report else []
    if missing:
        lines += ["", f"Not run: {', '.join(missing)}"]
    text = "\n".join(lines) + "\n"
    print(text)
    if args.report:
        tmp = args.report.with_name(args.report.name + ".tmp")
        tmp.write_text(text)
        tmp.replace(args.report)
    return 0 if killed + listed == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
