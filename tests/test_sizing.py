# ------------------------------------------------------------------
# test_sizing.py  trim plan, g3 predictions, fault and search
# ------------------------------------------------------------------

import math
import tomllib

import numpy as np
import pytest

from darsize import design, sizing
from darsize.ranking import RankingError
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


def test_doubled_width_doubles_the_aux_device_only():
    cand   = design.load()
    before = {name: dict(cand[name]) for name in ("main", "aux", "aux_replica")}
    fault  = sizing.doubled_width(cand)
    assert fault["aux"]["w_um"] == 2 * before["aux"]["w_um"]
    assert fault["aux"]["fingers"] == before["aux"]["fingers"]
    assert fault["aux_replica"] == before["aux_replica"]
    assert fault["main"] == before["main"]
    assert {name: cand[name] for name in before} == before


@pytest.mark.parametrize("aux", [{"l_um": 0.15}, {"w_um": "five"}, {"w_um": None}],
                         ids=["missing", "text", "none"])
def test_doubled_width_without_aux_width_fails(aux):
    with pytest.raises(SizingError, match="aux width"):
        sizing.doubled_width({"aux": aux})


# ------------------------------------------------------------------
# doubled-width runs, the twotone bench's procedure on canned figures
# ------------------------------------------------------------------

LEVELS = [40.0 + 4.0 * code for code in range(16)]
TT     = {"name": "tt", "temp": 27.0}


def im3(dbm, degrees=0.0):
    return {"im3l_dbm": dbm,
            "im3l_phasor": 10.0 ** (dbm / 20.0) * np.exp(1j * np.radians(degrees))}


# Coarse runs of aux off and codes 0, 5, 10 and 15: the in-phase part falls
# on a line through zero at code 7.4, so the full runs take codes 7 and 8.
def line(code):
    return 1e-6 * (7.4 - code)


COARSE = {0.0: im3(-100.0, 180.0),
          **{LEVELS[c]: {"im3l_dbm": 20.0 * math.log10(abs(line(c))),
                         "im3l_phasor": complex(line(c), 0.0)} for c in (0, 5, 10, 15)}}
FULL   = {LEVELS[7]: im3(-125.0), LEVELS[8]: im3(-121.0)}


class Stage:
    """sizing.stage_two_tone answering from tables of figures by level; a
    level missing from a table gives no figure."""

    def __init__(self, coarse, full):
        self.tables = {"coarse": coarse, "full": full}
        self.calls = []

    def two_tone(self, data, folder, head, levels, accuracy, name):
        self.calls.append((name, list(levels), data["aux"]["w_um"], data["aux_replica"]["w_um"]))
        table = self.tables[name]
        return [table[level] for level in levels if level in table]


@pytest.fixture
def fault_runs(monkeypatch, tmp_path):
    def make(coarse=COARSE, full=FULL):
        fake = Stage(coarse, full)
        monkeypatch.setattr(sizing, "stage_two_tone", fake.two_tone)
        monkeypatch.setattr(sizing.twotone_runs, "corner_head", lambda corner, netlist: netlist)
        return sizing.Runs(design.load(), tmp_path, jobs=1), fake
    return make


def test_doubled_runs_aux_off_and_the_fit_codes_then_the_two_next_to_the_crossing(fault_runs):
    runs, fake = fault_runs()
    cand = design.load()
    width = cand["aux"]["w_um"]
    # aux off -100 dBm less the least full run, -125 dBm at code 7
    assert runs.doubled(cand, TT, LEVELS) == (pytest.approx(25.0), 7)
    assert fake.calls == [("coarse", [0.0, LEVELS[0], LEVELS[5], LEVELS[10], LEVELS[15]],
                           2 * width, width),
                          ("full", [LEVELS[7], LEVELS[8]], 2 * width, width)]
    assert runs.count == 2


# the better full figure at the nearer and at the farther code
@pytest.mark.parametrize("full, best", [({LEVELS[7]: im3(-126.0), LEVELS[8]: im3(-120.0)}, 7),
                                        ({LEVELS[7]: im3(-120.0), LEVELS[8]: im3(-126.0)}, 8)])
def test_doubled_best_code_in_either_order(fault_runs, full, best):
    runs, _ = fault_runs(full=full)
    value, code = runs.doubled(design.load(), TT, LEVELS)
    assert code == best
    assert value == pytest.approx(26.0)


def test_doubled_reuses_its_runs_for_the_same_levels(fault_runs):
    runs, fake = fault_runs()
    cand = design.load()
    runs.doubled(cand, TT, LEVELS)
    runs.doubled(cand, TT, LEVELS)
    assert len(fake.calls) == 2
    runs.doubled(cand, {"name": "ss", "temp": 85.0}, LEVELS)
    assert len(fake.calls) == 4


@pytest.mark.parametrize("least, want", [(-159.9, 59.9), (-160.1, sizing.CEILING_DB)])
def test_doubled_capped_at_ceiling(fault_runs, least, want):
    runs, _ = fault_runs(full={LEVELS[7]: im3(least), LEVELS[8]: im3(-120.0)})
    assert runs.doubled(design.load(), TT, LEVELS)[0] == pytest.approx(want)


@pytest.mark.parametrize("coarse, full", [
    ({k: v for k, v in COARSE.items() if k != LEVELS[15]}, FULL),
    ({**COARSE, LEVELS[5]: {"im3l_dbm": math.nan, "im3l_phasor": complex(math.nan, 0.0)}}, FULL),
    (COARSE, {LEVELS[7]: im3(-125.0), LEVELS[8]: {"im3l_dbm": math.nan}}),
    (COARSE, {LEVELS[7]: im3(-125.0)}),
], ids=["coarse_level_missing", "coarse_nan", "full_nan", "full_level_missing"])
def test_doubled_garbled_runs_fail(fault_runs, coarse, full):
    runs, _ = fault_runs(coarse=coarse, full=full)
    with pytest.raises((SizingError, RankingError)):
        runs.doubled(design.load(), TT, LEVELS)


def test_doubled_needs_a_level_a_code(fault_runs):
    runs, _ = fault_runs()
    with pytest.raises(SizingError, match="not one a code"):
        runs.doubled(design.load(), TT, LEVELS[:-1])


# ------------------------------------------------------------------
# the fault rule stays out of the search
# ------------------------------------------------------------------

CORNERS = [{"name": "tt", "temp": 27.0}, {"name": "ss", "temp": 85.0}, {"name": "ff", "temp": -40.0}]
SETS    = {"char": CORNERS, "signoff": CORNERS, "sp": CORNERS, "ratio": CORNERS[1],
           "idd": CORNERS[2], "mismatch": CORNERS[0]}
LIMITS  = {"im3": (12.0, None), "idd": (None, 3.0), "s21": (0.0, None), "s11": (None, -10.0),
           "k": (1.0, None), "mu": (1.0, None)}
SEARCH  = {"aux_g3_ratio": 1.3, "im3_margin_db": 8.0, "fault_margin_db": 3.0,
           "idd_margin_ma": 0.1, "s21_margin_db": 0.3, "stability_margin": 0.05}
CAND    = {"main": {"fingers": 35, "w_um": 10.0, "l_um": 0.5},
           "aux": {"fingers": 18, "w_um": 5.0, "l_um": 0.15},
           "aux_replica": {"fingers": 10}, "drive": {"main_ma": 2.4}}


class CheckRuns:
    """Canned figures of every run that check() asks for."""

    def __init__(self):
        self.data = {"search": SEARCH}
        self.asked = []

    def many(self, calls):
        return [function(*args) for function, args in calls]

    def characterise(self, cand, corner, seed=None):
        # LINEAR nulls at 50 uA, where the plan puts a code
        return figures(corner=corner["name"], seed=seed, temp=corner["temp"], g3=G3_OFF + LINEAR,
                       null_v=0.50, null_ua=50.0, g3_ratio=1.5, i0=np.full(7, 2.5e-3))

    def offset(self, cand, corner, found):
        return 0.0

    def im3_error(self, cand, corner):
        return 0.5

    def sp(self, cand, corner, top_ua):
        return {"s21_db": 1.0, "s11_db": -15.0, "k_min": 2.0, "mu_min": 2.0}

    def doubled(self, cand, corner, levels_ua):
        self.asked.append(corner["name"])
        return 30.0, 0


def test_check_never_runs_the_fault():
    # A design is not picked or turned away by whether the fault is caught.
    runs = CheckRuns()
    ok, found = sizing.check(runs, CAND, SETS, LIMITS)
    assert ok and runs.asked == []
    assert "doubled_db" not in found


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
