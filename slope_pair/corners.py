"""The one corner runner: a job a (corner, condition), one run folder and one ngspice thread each."""
import os
from concurrent.futures import ThreadPoolExecutor


def workers() -> int:
    """Parallel ngspice runs: SP_JOBS if set, else the cores this process may use (2 in CI)."""
    env = os.environ.get("SP_JOBS")
    if env:
        return max(1, int(env))
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs, fn):
    """Run fn(job) for every job in parallel (ngspice is a subprocess, so threads suffice); keep input order."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs) or 1)) as pool:
        return list(pool.map(fn, jobs))
