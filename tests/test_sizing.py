# ------------------------------------------------------------------
# test_sizing.py  trim plan, g3 predictions and search helpers
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from darsize import sizing
from darsize.sizing import SizingError

G3_OFF  = -0.08
VBA     = np.linspace(0.30, 0.60, 7)
CODE_UA = np.linspace(10.0, 70.0, 7)
# aux_g3 = 0.002 (code - 10), so the loaded g3 nulls at 50 uA
LINEAR  = 0.02 * np.arange(7)
PEAKED  = np.array([0.0, 0.03, 0.06, 0.09, 0.11, 0.10, 0.08])


def figures(aux_g3=LINEAR, **extra):
    return {"corner": "tt", "vba": VBA, "code_ua": CODE_UA, "g3_off": G3_OFF,
            "aux_g3": aux_g3, **extra}


def ptat(temp):
    return (temp + 273.15) / 300.15


# ------------------------------------------------------------------
# row splits
# ------------------------------------------------------------------

@pytest.mark.parametrize("fingers, rows", [(35, 5), (36, 3), (30, 3), (28, 4), (29, None)])
def test_main_rows(fingers, rows):
    assert sizing.main_rows(fingers) == rows


@pytest.mark.parametrize("fingers, rows", [(16, 1), (18, 2), (17, None), (34, None)])
def test_aux_rows(fingers, rows):
    assert sizing.aux_rows(fingers) == rows


# ------------------------------------------------------------------
# doubled-width fault
# ------------------------------------------------------------------

@pytest.mark.parametrize("low, caught", [(8.95, True), (9.0, True), (9.05, False)])
@pytest.mark.parametrize("where", ["first", "last"])
def test_fault_caught_at_margin(low, caught, where):
    others  = [("tt", 18.0), ("ff", 24.0)]
    corners = [("ss", low)] + others if where == "first" else others + [("ss", low)]
    assert sizing.fault_caught(dict(corners), im3_min=12, margin=3) is caught


def test_fault_caught_without_corners_fails():
    with pytest.raises(SizingError, match="no doubled-width prediction"):
        sizing.fault_caught({}, im3_min=12, margin=3)


# ------------------------------------------------------------------
# trim plan
# ------------------------------------------------------------------

# LSB by hand: 15.5 / 13, 7.66 / 13, 2.3 / 13 and 0 rounded up to 0.1
@pytest.mark.parametrize("nulls, lsb", [([40.05, 55.55], 1.2),
                                        ([12.34, 20.0, 16.1], 0.6),
                                        ([3.1, 5.4], 0.2),
                                        ([1.0, 1.0], 0.1)])
def test_plan_spans_nulls(nulls, lsb):
    plan   = sizing.plan_trim(nulls)
    levels = plan["levels_ua"]
    assert plan["lsb_ua"] == pytest.approx(lsb)
    assert len(levels) == 16
    assert levels[0] == plan["pedestal_ua"] > 0.0
    assert np.diff(levels) == pytest.approx(lsb)
    assert levels[0] <= min(nulls) - lsb + 1e-9
    assert levels[-1] >= max(nulls) + lsb - 1e-9
    assert (plan["low_null_ua"], plan["high_null_ua"]) == (min(nulls), max(nulls))


# The pedestal is floored to 0.1 uA after the LSB is rounded up; where that
# leaves the top code short, the plan takes the next LSB up.
def test_plan_spans_nulls_with_little_slack():
    nulls  = [40.05, 55.649]
    plan   = sizing.plan_trim(nulls)
    levels = plan["levels_ua"]
    lsb    = plan["lsb_ua"]
    assert lsb >= 1.2
    assert levels[0] <= min(nulls) - lsb + 1e-9
    assert levels[-1] >= max(nulls) + lsb - 1e-9


def test_plan_ignores_null_order():
    assert sizing.plan_trim([52.7, 41.3]) == sizing.plan_trim([41.3, 52.7])


@pytest.mark.parametrize("nulls", [[40.0, None], [None], []], ids=["none", "only_none", "empty"])
def test_plan_without_null_fails(nulls):
    with pytest.raises(SizingError, match="no g3 null"):
        sizing.plan_trim(nulls)


@pytest.mark.parametrize("nulls", [[0.15, 0.2], [0.05, 0.6]])
def test_plan_below_zero_fails(nulls):
    with pytest.raises(SizingError, match="trim range would start"):
        sizing.plan_trim(nulls)


# ------------------------------------------------------------------
# g3 at the codes and suppression
# ------------------------------------------------------------------

def test_g3_at_codes_follows_peak():
    # grid codes read the curve, 45 uA lies halfway between two of them
    got = sizing.g3_at_codes(figures(PEAKED), [10.0, 40.0, 45.0, 70.0])
    assert got == pytest.approx([G3_OFF, G3_OFF + 0.09, G3_OFF + 0.10, G3_OFF + 0.08])


def test_suppression_at_best_code():
    levels     = [35.0, 41.0, 47.0, 54.0, 61.0]
    db, best   = sizing.suppression_db(figures(), levels)
    least      = abs(G3_OFF + 0.002 * (47.0 - 10.0))
    assert best == 2
    assert db == pytest.approx(20 * math.log10(abs(G3_OFF) / least))


def test_doubled_aux_moves_null_down():
    levels       = list(np.arange(11.0, 70.0, 4.0))
    db, best     = sizing.suppression_db(figures(), levels)
    db2, best2   = sizing.suppression_db(figures(), levels, aux_scale=2.0)
    assert (levels[best], levels[best2]) == (51.0, 31.0)
    assert db2 == pytest.approx(20 * math.log10(abs(G3_OFF) / abs(G3_OFF + 0.004 * 21.0)))


@pytest.mark.parametrize("levels, best", [([52.0, 60.0, 66.0], 0), ([66.0, 60.0, 52.0], 2),
                                          ([30.0, 40.0, 47.0], 2), ([47.0, 40.0, 30.0], 0)])
def test_best_code_first_or_last(levels, best):
    assert sizing.suppression_db(figures(), levels)[1] == best


@pytest.mark.parametrize("level", [9.9, 70.1])
def test_code_outside_characterised_bias_fails(level):
    with pytest.raises(SizingError, match="outside the characterised aux bias"):
        sizing.suppression_db(figures(), [30.0, level])


def test_suppression_ceiling_at_exact_null():
    assert sizing.suppression_db(figures(), [30.0, 50.0, 60.0]) == (sizing.CEILING_DB, 1)


# ------------------------------------------------------------------
# supply current at the top code
# ------------------------------------------------------------------

def test_idd_top():
    stage = figures(i0=np.linspace(8e-3, 11e-3, 7), temp=85.0)
    data  = {"drive": {"main_ma": 6.0}, "main": {"fingers": 24}, "aux": {"fingers": 8},
             "aux_replica": {"fingers": 2}}
    top   = 57.0
    want  = (8.0 + 3.0 * (top - 10.0) / 60.0) + 6.0 / 24 + top * ptat(85.0) * 2 / 8 * 1e-3
    assert sizing.idd_top_ma(stage, [35.0, top, 20.0], data) == pytest.approx(want)


# ------------------------------------------------------------------
# least passing width
# ------------------------------------------------------------------

@pytest.mark.parametrize("threshold, least", [(1, 2), (6, 6), (7, 8), (10, 10), (11, None)])
def test_least_passing(threshold, least):
    assert sizing.least_passing([2, 4, 6, 8, 10], lambda x: x >= threshold) == least


# ------------------------------------------------------------------
# figures of one characterised corner
# ------------------------------------------------------------------

# aux off first, then the aux bias sweep
IREP = np.array([0.0, 1.0, 1.5, 2.2, 3.0, 4.0, 5.2, 6.5]) * 1e-6


def run(aux_g3=PEAKED, irep=IREP):
    g = np.zeros((len(VBA) + 1, 3))
    g[:, 0] = 0.05
    g[0, 2]  = G3_OFF
    g[1:, 2] = G3_OFF + aux_g3
    return {"corner": "ss", "seed": None, "vba": np.concatenate(([0.0], VBA)), "g": g,
            "irep": irep, "i0": np.linspace(7e-3, 10e-3, len(VBA) + 1)}


def test_analyse_null_and_ratio():
    got = sizing.analyse(run(), aux_fingers=8, temp=85.0, replica_fingers=2)

    # g3 rises through zero from -0.02 at 0.40 V to 0.01 at 0.45 V
    part      = 0.02 / 0.03
    null_irep = 2.2e-6 + (3.0e-6 - 2.2e-6) * part
    assert got["null_v"] == pytest.approx(0.40 + 0.05 * part)
    assert got["null_ua"] == pytest.approx(null_irep * 8 / 2 / ptat(85.0) * 1e6)
    assert got["g3_ratio"] == pytest.approx(0.11 / 0.08)
    assert got["g3_off"] == G3_OFF
    assert got["code_ua"] == pytest.approx(IREP[1:] * 8 / 2 / ptat(85.0) * 1e6)
    assert len(got["vba"]) == len(got["i0"]) == len(VBA)


def test_analyse_flat_replica_fails():
    irep = IREP.copy()
    irep[4] = irep[3]
    with pytest.raises(SizingError, match="does not rise"):
        sizing.analyse(run(irep=irep), aux_fingers=8, temp=27.0, replica_fingers=2)


def test_analyse_without_null():
    got = sizing.analyse(run(aux_g3=PEAKED / 2), aux_fingers=8, temp=27.0, replica_fingers=2)
    assert got["null_v"] is None and got["null_ua"] is None


# ------------------------------------------------------------------
# transient null
# ------------------------------------------------------------------

@pytest.mark.parametrize("quadrature", [0.0, 2e-7], ids=["in_phase", "with_quadrature"])
def test_transient_null_finds_least_im3(quadrature):
    vba = np.array([0.50, 0.515, 0.53, 0.545, 0.56])
    phasors = (vba - 0.5371) * 1e-4 + 1j * quadrature
    assert sizing.transient_null(vba, phasors) == pytest.approx(0.5371, abs=1e-4)


def test_transient_null_at_edge_fails():
    vba = np.array([0.50, 0.515, 0.53, 0.545, 0.56])
    with pytest.raises(SizingError, match="edge"):
        sizing.transient_null(vba, (vba - 0.60) * 1e-4 + 0j)


@pytest.mark.parametrize("vba, phasors", [
    ([0.50, 0.51], [1e-6, -1e-6]),
    ([0.50, 0.52, 0.51], [1e-6, 0.0, -1e-6]),
    ([0.50, 0.51, 0.52], [1e-6, float("nan"), -1e-6]),
    ([0.50, 0.51, 0.52], [1e-6, 0.0]),
], ids=["two_runs", "not_rising", "nan", "short_phasors"])
def test_transient_null_rejects(vba, phasors):
    with pytest.raises(SizingError):
        sizing.transient_null(vba, phasors)
