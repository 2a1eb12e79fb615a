"""Without the kit, the main job and the test run say `nokit` and exit non-zero."""
import os
import subprocess
import sys

from slope_pair import REPO


def _run(args, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))  # an empty folder: no sky130A
    return subprocess.run(args, cwd=REPO, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_main_job_without_kit_reports_nokit(tmp_path):
    proc = _run([sys.executable, "-m", "slope_pair", "signoff", "comparator"], tmp_path)
    assert proc.returncode != 0
    assert proc.stderr.strip().startswith("nokit")
    assert len(proc.stderr.strip().splitlines()) == 1


def test_test_run_without_kit_reports_nokit(tmp_path):
    proc = _run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_spec.py"], tmp_path)
    assert proc.returncode != 0
    assert "nokit" in proc.stdout + proc.stderr


def test_unset_pdk_root_reports_nokit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = subprocess.run([sys.executable, "-m", "slope_pair", "signoff", "comparator"], cwd=REPO, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode != 0 and proc.stderr.startswith("nokit")
