"""The one agreement checker: a reported figure against the same figure rebuilt by a second, independent method.

Every cross-check of the benches is a pure function of numbers, built from these primitives, so each can be fed
planted numbers just inside and just past its tolerance (tests/test_agreement.py). A check never passes on NaN,
infinity or an empty set.
"""
import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Agreement:
    name: str
    ok: bool
    detail: str


def _finite(*values) -> bool:
    """Every value a finite number (a string or a bool is not a figure)."""
    return all(isinstance(v, (int, float, np.floating, np.integer)) and not isinstance(v, bool) and math.isfinite(v)
               for v in values)


def close(name: str, reported, rebuilt, rel: float = 0.0, abs_: float = 0.0, unit: str = "") -> Agreement:
    """|reported - rebuilt| <= rel x |rebuilt| + abs_ (both finite)."""
    if not _finite(reported, rebuilt):
        return Agreement(name, False, f"reported {reported!r}, rebuilt {rebuilt!r}: not finite")
    tol = rel * abs(rebuilt) + abs_
    diff = abs(reported - rebuilt)
    return Agreement(name, diff <= tol, f"reported {reported:.6g}{unit}, rebuilt {rebuilt:.6g}{unit}, "
                                        f"difference {diff:.3g}{unit} (tolerance {tol:.3g}{unit})")


def every(name: str, items, detail: str = "") -> Agreement:
    """All of a list of (label, ok) hold; an empty list fails (a check that saw nothing proves nothing)."""
    items = list(items)
    if not items:
        return Agreement(name, False, "no cases to compare" + (f" ({detail})" if detail else ""))
    bad = [label for label, ok in items if not ok]
    text = f"{len(items) - len(bad)} of {len(items)} agree" + (f"; first disagreeing: {bad[0]}" if bad else "")
    return Agreement(name, not bad, text + (f" ({detail})" if detail else ""))


def sample_sigma(values) -> float:
    """Sample standard deviation (n - 1), written out here rather than taken from numpy, so that a rebuilt figure does
    not share code with the reported one; inf for fewer than two values or any non-finite one."""
    values = [float(v) for v in values]
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        return math.inf
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
