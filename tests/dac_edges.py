"""Planted DAC code edges for the quick tests of the DAC's figures and checks (tests/test_tolerances.py,
tests/test_worst_values.py): the ideal edges of an 8-bit DAC at tt, with chosen codes moved."""
import numpy as np

from slope_pair.spec import Spec

LSB = Spec().corners["tt"].vdd / 256


def ideal_edges(moves=()) -> np.ndarray:
    """Code k's edge at k LSB (code 0 has none: NaN), each (k, x) of `moves` moved by x LSB."""
    t = np.arange(256) * LSB
    for k, x in moves:
        t[k] += x * LSB
    t[0] = np.nan
    return t
