"""`make bench-model`: the behavioural view's throughput on the committed cases (a benchmark, not a test).

    python -m slope_pair.model.bench [--repeats N]

For every case in tests/cases/model/: input samples a second and the real-time factor (case duration / run time)
of the whole `model` job (sampler, SAR, TDC, buffer, three reconstructions and their SERs), the best of N runs
(a count, so the work is fixed; the best is the run least disturbed by the rest of the machine). The last line
names the longest case, whose real-time factor is the figure the issue asks for (aim: 100x or more).
"""
import argparse
import sys
import time

from .ecg import CASES, CASES_DIR
from .pipeline import ModelConfig, run_case
from .waveform import read_case


def measure(name: str, repeats: int) -> tuple:
    """(samples, duration s, best run time s) of the model job on one committed case."""
    wave = read_case(CASES_DIR / f"{name}.csv")
    config = ModelConfig()
    run_case(wave, config)  # warm-up: imports, the spec table, numpy's first calls
    best = float("inf")
    for _ in range(repeats):
        start = time.perf_counter()
        run_case(wave, config)
        best = min(best, time.perf_counter() - start)
    return len(wave.t), wave.duration, best


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.model.bench", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--repeats", type=int, default=5, help="runs a case, the best is reported; default 5")
    args = parser.parse_args(argv)
    print(f"{'case':<20} {'samples':>8} {'duration':>9} {'run':>9} {'samples/s':>11} {'x real time':>12}")
    longest = None
    for name in CASES:
        samples, duration, best = measure(name, args.repeats)
        print(f"{name:<20} {samples:>8} {duration:>8.2f}s {1e3 * best:>7.1f}ms {samples / best:>11.3g} "
              f"{duration / best:>12.1f}")
        if longest is None or duration > longest[1]:
            longest = (name, duration, best)
    name, duration, best = longest
    print(f"longest case {name}: {duration:.2f} s of input in {1e3 * best:.1f} ms, {duration / best:.0f}x real time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
