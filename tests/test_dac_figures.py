"""The DAC's reported figures from synthetic bench output (no simulator): each draw's figures (Draw.figures: the
datasheet's notes and the nominal rows), the Monte Carlo rows (mc_figures), the nominal rows (nominal_figures), the
energy row (EnergyRun.figure), the droop check's worst case and the CI form's draw count. Every worst value is fed
unequal values in both orders, the largest of magnitude of either sign, so that min for max, a dropped abs, a flipped
sign or the last value for the worst fails here."""
import itertools
import math
import statistics
from pathlib import Path

import numpy as np
import pytest

from slope_pair.benches import dac as D
from slope_pair.spec import Spec

SPEC = Spec()
TT = SPEC.corners["tt"]
VDD = TT.vdd
LSB = VDD / 256
G = 0.846
CODES = np.arange(256)


def _edges(gain_error=0.0, offset=0.0, moves=()):
    """Code edges T_k (V) of a converter whose LSB is LSB x (1 + gain_error), its first edge offset by `offset` LSB,
    and each (k, x) of moves shifting T_k by x LSB (never k = 1 or 255, the endpoints)."""
    t = (CODES * (1 + gain_error) + offset) * LSB
    for k, x in moves:
        t[k] += x * LSB
    t = t.astype(float)
    t[0] = np.nan
    return t


def _draw(edges, droop_changes=(0.001,), tsd=None, tsh=None, ped_h=-2e-3, ped_d=-3e-3, rise=1.95, cal=(1.71, 1.70),
          index=0):
    """A level draw whose settled levels give `edges` by method 1 (edges_from_levels: vhold falls as g vin, vdac at
    code k sits g (T_k - vin_k) below it), droop cases whose vhold - vdac moves by droop_changes (V), settling times
    tsd, tsh per code, the nodes' pedestals, the re-track's rise and the calibration's last vdac, vhold."""
    vin = CODES * LSB
    h_hold = VDD + ped_h - G * vin
    d_hold = np.full(256, VDD + ped_d)
    h = h_hold.copy()
    d = h - G * (np.nan_to_num(edges) - vin)
    d[0] = VDD + ped_d
    codes = {"k": np.zeros(256), "c": CODES.astype(float), "dpre": d_hold, "hpre": h_hold, "dpost": d_hold,
             "hpost": h_hold, "dhold": d_hold, "hhold": h_hold, "d": d, "h": h,
             "tsd": np.full(256, 1e-9) if tsd is None else np.asarray(tsd, dtype=float),
             "tsh": np.full(256, 1e-9) if tsh is None else np.asarray(tsh, dtype=float)}
    droop = [{"k": 0.0, "case": float(i), "cvin": 0.0, "cdac": 0.0, "d1": 1.5, "h1": 1.52, "d2": 1.5,
              "h2": 1.52 + x} for i, x in enumerate(droop_changes)]
    ac = _ac(np.full(8, 1.0))
    return D.Draw(TT, index, codes, droop, ac, {"k": 0.0, "rise": rise},
                  {"k": 0.0, "d1": 1.7, "h1": 1.7, "d2": 1.7, "h2": 1.7, "d3": cal[0], "h3": cal[1]})


def _ac(scale):
    """AC transfers (states 0, 1, 2 + i) whose weights_from_ac are w_i = 2^i / 256 x scale[i]."""
    w = 2.0 ** np.arange(8) / 256 * np.asarray(scale, dtype=float)
    td = np.concatenate(([0.0, 0.0], w))
    th = np.concatenate(([0.0, -1.0], np.zeros(8)))
    return {"k": np.zeros(10), "state": np.arange(10.0), "td": td, "th": th}


def _expected_dnl_inl(edges):
    """Worst |DNL| and |INL| of edges written out code by code (the endpoint fit), for the expectations."""
    fit = (edges[255] - edges[1]) / 254
    dnl = [(edges[k + 1] - edges[k]) / fit - 1 for k in range(1, 255)]
    inl = [(edges[k] - edges[1]) / fit - (k - 1) for k in range(1, 256)]
    return max(abs(x) for x in dnl), max(abs(x) for x in inl)


# ------------------------------------------------------------------------------------------------ Draw.figures
def test_draw_figures_of_a_planted_draw_are_its_figures_written_out():
    edges = _edges(gain_error=2e-3, offset=0.3, moves=[(100, 0.2), (101, -0.35)])
    tsd, tsh = np.full(256, 3e-9), np.full(256, 2e-9)
    tsd[40], tsh[90] = 11e-9, 7e-9
    draw = _draw(edges, droop_changes=(0.4e-3, -1.1e-3, 0.7e-3), tsd=tsd, tsh=tsh)
    f = draw.figures()
    dnl, inl = _expected_dnl_inl(edges)
    assert f["dnl"] == pytest.approx(dnl, rel=1e-9) and f["inl"] == pytest.approx(inl, rel=1e-9)
    assert dnl == pytest.approx(0.55 / 1.002, rel=1e-9) and inl == pytest.approx(0.35 / 1.002, rel=1e-9)
    assert f["dnl"] != f["inl"]
    assert f["gain_error"] == pytest.approx(2e-3, rel=1e-6)
    assert f["offset"] == pytest.approx(0.3 + 2e-3, rel=1e-9)  # T_1 / LSB - 1
    assert f["settling"] == 11e-9
    assert f["droop"] == pytest.approx(1.1e-3 / G / LSB, rel=1e-9)
    assert f["pedestal_h"] == pytest.approx(-2e-3, abs=1e-12) and f["pedestal_d"] == pytest.approx(-3e-3, abs=1e-12)
    assert f["retrack"] == 1.95 and f["cal_diff"] == pytest.approx(0.01, rel=1e-9)
    assert f["cal_level"] == pytest.approx(1.71 / VDD, rel=1e-12) and f["g"] == pytest.approx(G, rel=1e-9)


@pytest.mark.parametrize("changes", list(itertools.permutations((0.4e-3, -1.1e-3, 0.7e-3))))
def test_droop_is_the_case_of_largest_magnitude_in_every_order(changes):
    # the worst case moves vhold - vdac down: its abs is what makes it the worst, and the best is 0.4 mV
    f = _draw(_edges(), droop_changes=changes).figures()
    assert f["droop"] == pytest.approx(1.1e-3 / G / LSB, rel=1e-9)


@pytest.mark.parametrize("changes", list(itertools.permutations((-0.4e-3, 1.1e-3, -0.7e-3))))
def test_droop_rising_worst_case_in_every_order(changes):
    f = _draw(_edges(), droop_changes=changes).figures()
    assert f["droop"] == pytest.approx(1.1e-3 / G / LSB, rel=1e-9)


@pytest.mark.parametrize("moves", [[(100, 0.2), (180, -0.35)], [(100, -0.35), (180, 0.2)],
                                   [(60, 0.45), (200, 0.1)], [(60, 0.1), (200, -0.45)]])
def test_draw_dnl_and_inl_are_the_worst_codes_in_both_orders(moves):
    edges = _edges(moves=moves)
    f = _draw(edges).figures()
    dnl, inl = _expected_dnl_inl(edges)
    assert f["dnl"] == pytest.approx(dnl, rel=1e-9) and f["inl"] == pytest.approx(inl, rel=1e-9)
    worst = max(abs(x) for _, x in moves)
    assert f["inl"] == pytest.approx(worst, rel=1e-9)  # an endpoint fit unmoved: INL at k is the move itself
    assert f["dnl"] >= worst - 1e-9


@pytest.mark.parametrize("gain_error, offset", [(2e-3, 0.3), (-2e-3, 0.3), (2e-3, -0.3), (-1.5e-3, -0.25)])
def test_draw_gain_error_and_offset_keep_their_signs(gain_error, offset):
    f = _draw(_edges(gain_error=gain_error, offset=offset)).figures()
    assert f["gain_error"] == pytest.approx(gain_error, rel=1e-6)
    assert f["offset"] == pytest.approx(offset + gain_error, rel=1e-9)


@pytest.mark.parametrize("slow_node", ["vdac", "vhold"])
def test_draw_settling_is_the_slowest_code_of_either_node(slow_node):
    tsd, tsh = np.full(256, 3e-9), np.full(256, 2e-9)
    (tsd if slow_node == "vdac" else tsh)[77] = 13e-9
    (tsh if slow_node == "vdac" else tsd)[201] = 9e-9
    assert _draw(_edges(), tsd=tsd, tsh=tsh).figures()["settling"] == 13e-9
    # and in the other order of the codes
    assert _draw(_edges(), tsd=tsd[::-1].copy(), tsh=tsh[::-1].copy()).figures()["settling"] == 13e-9


def test_draw_pedestals_retrack_and_calibration_keep_their_signs():
    f = _draw(_edges(), ped_h=3e-3, ped_d=-1e-3, rise=2.05, cal=(1.69, 1.72)).figures()
    assert f["pedestal_h"] == pytest.approx(3e-3, abs=1e-12) and f["pedestal_d"] == pytest.approx(-1e-3, abs=1e-12)
    assert f["retrack"] == 2.05 and f["cal_diff"] == pytest.approx(0.03, rel=1e-9)
    assert f["cal_level"] == pytest.approx(1.69 / VDD, rel=1e-12)


def test_an_ac_only_draw_has_no_level_figures():
    draw = D.Draw(TT, 3, None, [], _ac(np.ones(8)))
    with pytest.raises(D.SlopePairError, match="AC weights only"):
        draw.figures()


# ------------------------------------------------------------------------------------------------ mc_figures
def _mc_run(scales, level=None):
    draws = [D.Draw(TT, k, None, [], _ac(s)) for k, s in enumerate(scales)]
    if level is not None:
        draws[0] = level
    return D.CodesRun(TT, len(draws), draws, Path("none"), {})


def _weights_expected(scale):
    """(worst |DNL|, worst |INL|, gain error) of the AC weights w_i = 2^i / 256 x scale[i], written out code by code."""
    w = 2.0 ** np.arange(8) / 256 * np.asarray(scale, dtype=float)
    edges = np.array([VDD * sum(w[i] for i in range(8) if (k >> i) & 1) for k in range(256)])
    dnl, inl = _expected_dnl_inl(edges)
    return dnl, inl, (edges[255] - edges[1]) / 254 / LSB - 1


SCALES = [np.array([1, 1, 1, 1, 1, 1, 1, 1.004]),  # the MSB 0.4 % heavy: gain error and a mid-scale DNL
          np.array([1.03, 1, 1, 1, 0.99, 1, 1, 0.997]),
          np.array([1, 1, 1.02, 1, 1, 1.002, 1, 0.994])]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_mc_figures_are_mean_plus_3_sigma_and_the_largest_gain_error_in_every_order(order):
    scales = [SCALES[i] for i in order]
    figures = D.mc_figures(_mc_run(scales))
    expected = [_weights_expected(s) for s in scales]
    for row, i in (("dac.dnl", 0), ("dac.inl", 1)):
        values = [e[i] for e in expected]
        assert figures[row] == pytest.approx(statistics.mean(values) + 3 * statistics.stdev(values), rel=1e-9)
    gains = [e[2] for e in expected]
    worst = max(gains, key=abs)
    assert worst < 0 < max(gains)  # the largest magnitude is negative: a max() or a dropped sign fails
    assert figures["dac.gain_error"] == pytest.approx(worst, rel=1e-9)


def test_mc_figures_take_every_draw_and_not_the_level_draws_levels():
    edges = _edges(moves=[(100, 0.4)])  # a level draw whose settled levels are far off its AC weights
    level = _draw(edges)
    level.ac = _ac(SCALES[0])
    figures = D.mc_figures(_mc_run(SCALES, level))
    assert figures == D.mc_figures(_mc_run(SCALES))


# ------------------------------------------------------------------------------------------------ nominal_figures
@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_nominal_figures_are_the_pedestal_magnitude_worst_droop_and_settling(offset):
    tsd, tsh = np.full(256, 3e-9), np.full(256, 2e-9)
    tsh[12] = 8e-9
    draw = _draw(_edges(offset=offset), droop_changes=(0.2e-3, -0.9e-3, 0.5e-3), tsd=tsd, tsh=tsh)
    run = D.CodesRun(TT, 0, [draw], Path("none"), {})
    figures = D.nominal_figures(run)
    assert figures["dac.sh_pedestal"] == pytest.approx(0.3, rel=1e-9)  # |T_1 / LSB - 1|, either sign
    assert figures["dac.sh_droop"] == pytest.approx(0.9e-3 / G / LSB, rel=1e-9)
    assert figures["dac.settling_time"] == 8e-9
    for row, value in figures.items():
        assert SPEC.check(row, value).value == value


# ------------------------------------------------------------------------------------------------ EnergyRun.figure
@pytest.mark.parametrize("reverse", [False, True])
def test_energy_figure_is_the_benchs_mean_over_the_code_set(reverse):
    codes = [{"code": -1.0, "q": -2e-14, "e": 3.6e-14, "vpre": 1.8, "vmsb": 1.0}]
    lines = [{"code": float(c), "q": -(1.2 + 0.01 * j) * 1e-12, "e": (2.16 + 0.018 * j) * 1e-12, "vpre": 1.8,
              "vmsb": 1.0} for j, c in enumerate(D.energy_codes())]
    codes += lines[::-1] if reverse else lines
    mean = sum(r["e"] for r in lines) / len(lines)
    summary = {"e_mean": mean, "e_base": 3.6e-14, "ncodes": 16.0, "vpre": 1.8, "vmsb": 1.02}
    run = D.EnergyRun(TT, summary, codes, [], Path("none"))
    assert run.figure() == mean and run.figure() not in (max(r["e"] for r in lines), min(r["e"] for r in lines))
    # the top plate's parasitic from the MSB step: g = (vpre - vmsb) / (VDD / 2) = C_total / (C_total + C_p)
    units = 256 * D.mim_capacitance()
    assert run.top_parasitic() == pytest.approx(units * (VDD / 2) / 0.78 - units, rel=1e-12)


# ------------------------------------------------------------------------------------------------ the droop check
def _droop_wave(change):
    """A hold transient whose vhold - vdac moves by `change` (V) from t1 to t2, and the bench's row of it."""
    t = np.linspace(0, 12e-6, 601)
    t1, t2 = 1.72e-6, 11.72e-6
    h = 1.52 + np.clip((t - t1) / (t2 - t1), 0, 1) * change
    row = {"case": 0.0, "d1": 1.5, "h1": 1.52, "d2": 1.5, "h2": 1.52 + change}
    return row, {"time": t, "v(vdac)": np.full(t.size, 1.5), "v(vhold)": h}, t1, t2


@pytest.mark.parametrize("changes", list(itertools.permutations((0.2e-3, -0.9e-3, 0.5e-3))))
def test_droop_check_compares_the_figure_with_the_worst_case_not_the_last(changes):
    cases = [_droop_wave(x) for x in changes]
    rows, waves, t1, t2 = [c[0] for c in cases], [c[1] for c in cases], cases[0][2], cases[0][3]
    worst = 0.9e-3 / G / LSB
    checks = D.droop_checks("x", worst, rows, waves, t1, t2, G, LSB)
    assert all(c.ok for c in checks), [c.detail for c in checks]
    for other in (0.2e-3, 0.5e-3):  # a better case's figure, by more than the tolerance
        assert not D.droop_checks("x", other / G / LSB, rows, waves, t1, t2, G, LSB)[1].ok


# ------------------------------------------------------------------------------------------------ the CI form
def test_the_ci_monte_carlo_is_30_draws_a_corner_and_the_long_form_200():
    # the DAC's README (Monte Carlo: 30 draws a corner in CI, 200 in `make signoff-long BLOCK=dac`)
    assert D.DAC_SAMPLES == {"ci": 30, "full": 200}
    from slope_pair.flow import _suite

    assert _suite("dac", long_form=False)[3](SPEC) == 30 and _suite("dac", long_form=True)[3](SPEC) == 200
    assert "30 a corner in CI" in D.CACE_FAMILIES["linearity_mc"]["what"]
