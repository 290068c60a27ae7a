# ------------------------------------------------------------------
# test_ranking.py  trim code ranking and suppression
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from darsize import ranking
from darsize.ranking import RankingError


CASES = Path(__file__).resolve().parent / "cases"


def phasor(dbm, degrees):
    return 10.0 ** (dbm / 20.0) * np.exp(1j * np.radians(degrees))


# ------------------------------------------------------------------
# ranking
# ------------------------------------------------------------------

def test_in_phase_by_hand():
    # parts along the first phasor; a common rotation leaves them alone
    turn = np.exp(1j * np.radians(60.0))
    phasors = {0: 2.0 * turn, 5: (-1.0 + 0.5j) * turn, 10: -3.0j * turn}
    parts = ranking.in_phase(phasors)
    assert parts == {0: pytest.approx(2.0), 5: pytest.approx(-1.0), 10: pytest.approx(0.0, abs=1e-12)}


def test_bracket_by_hand():
    # parts 1, -1, -3 lie on a line through zero at code 2.5; the tie goes
    # to the lower code
    kept, found = ranking.bracket({0: 1.0 + 0j, 5: -1.0 + 0j, 10: -3.0 + 0j})
    assert found == pytest.approx(2.5)
    assert kept == [2, 3]


@pytest.mark.parametrize("found, kept", [
    (2.5, [2, 3]),
    (2.5 + 4e-16, [2, 3]),         # a half put just above by rounding
    (2.5 - 4e-16, [2, 3]),         # and just below
    (2.5 + 2e-9, [3, 2]),          # just past the tie, above
    (2.5 - 2e-9, [2, 3]),          # and below
    (0.2, [0, 1]), (0.8, [1, 0]),
    (14.6, [15, 14]), (15.0, [15, 14]), (-0.5, [0, 1]),
])
def test_nearer_first_breaks_a_tie_to_the_lower_code(found, kept):
    assert ranking.nearer_first(found) == kept


@pytest.mark.parametrize("zero, kept", [(3.4, [3, 4]), (3.6, [4, 3])])
def test_bracket_takes_the_nearer_code_first(zero, kept):
    # parts on a line of slope -1 through zero at the given code
    found_kept, found = ranking.bracket({code: (zero - code) + 0j for code in (0, 5, 10)})
    assert found == pytest.approx(zero)
    assert found_kept == kept


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_bracket_without_crossing_takes_the_least_end(order):
    # every part keeps its sign: the null lies past the end of least IM3L
    values = [5.0, 4.0, 3.0, 2.0] if order == "falling" else [2.0, 3.0, 4.0, 5.0]
    kept, found = ranking.bracket({code: v + 0j for code, v in zip((0, 5, 10, 15), values)})
    assert found is None
    assert kept == ([15, 14] if order == "falling" else [0, 1])


def test_bracket_at_the_top_end_keeps_two_codes():
    kept, found = ranking.bracket({0: 3.0 + 0j, 5: 2.0 + 0j, 10: 1.0 + 0j, 15: -1e-3 + 0j})
    assert 14.9 < found <= 15.0
    assert kept == [15, 14]


@pytest.mark.parametrize("phasors", [{0: 1.0}, {0: 0j, 5: 1.0, 10: -1.0},
                                     {0: 1.0, 5: complex("nan"), 10: -1.0}],
                         ids=["one_code", "first_zero", "nan"])
def test_bracket_rejects(phasors):
    with pytest.raises(RankingError):
        ranking.bracket(phasors)


def test_bracket_of_four_coarse_codes_holds_the_least_of_every_code():
    # coarse runs of every code at tt: the four codes of the fit bracket the
    # code of least IM3L
    rows = np.loadtxt(CASES / "coarse_tt.txt", skiprows=4)
    every = {int(code): phasor(dbm, deg) for code, dbm, deg in rows}
    least = min(every, key=lambda code: abs(every[code]))
    kept, found = ranking.bracket({code: every[code] for code in (0, 5, 10, 15)})
    assert least in kept
    assert kept[0] == least


@pytest.mark.parametrize("full, best", [
    ({4: -120.0, 5: -118.0, 6: -110.0}, 4),
    ({6: -110.0, 5: -118.0, 4: -120.0}, 4),
    ({4: -110.0, 5: -118.0, 6: -120.0}, 6),
], ids=["least_first", "least_last_in_order", "least_last_code"])
def test_suppression_takes_least_full(full, best):
    value, code = ranking.suppression(-100.0, full)
    assert code == best
    assert value == pytest.approx(-100.0 - full[best])


def test_suppression_without_full_runs_fails():
    with pytest.raises(RankingError):
        ranking.suppression(-100.0, {})


# ------------------------------------------------------------------
# the coarse ranking only narrows the search
# ------------------------------------------------------------------

def test_reported_never_exceeds_full_search():
    # the figure comes from full runs of the kept codes only, so it never
    # passes the one a full run of every code would give
    rng = np.random.default_rng(7)
    for _ in range(200):
        full = {code: float(v) for code, v in enumerate(rng.uniform(-140.0, -100.0, 16))}
        coarse = {code: phasor(full[code] + float(rng.normal(0.0, 6.0)),
                               float(rng.uniform(-180.0, 180.0))) for code in (0, 5, 10, 15)}
        kept, _ = ranking.bracket(coarse)
        value, _ = ranking.suppression(-100.0, {code: full[code] for code in kept})
        every, _ = ranking.suppression(-100.0, full)
        assert value <= every


# ------------------------------------------------------------------
# two coarse codes on a mismatch sample
# ------------------------------------------------------------------

# parts along code 3's phasor, so the first is positive; the straight line
# through them gives the crossing, inside or past the two codes
@pytest.mark.parametrize("parts, found, kept", [
    ((4.0, -6.0), 5.0, [5, 6]),     # 3 + 5 * 4 / 10
    ((4.0, 2.0), 13.0, [13, 14]),   # 3 + 5 * 4 / 2, past code 8
    ((2.0, 7.0), 1.0, [1, 2]),      # 3 - 5 * 2 / 5, below code 3
], ids=["inside", "above", "below"])
def test_bracket_of_two_codes_by_hand(parts, found, kept):
    got, at = ranking.bracket({3: parts[0] + 0j, 8: parts[1] + 0j})
    assert at == pytest.approx(found)
    assert got == kept


@pytest.mark.parametrize("parts, kept", [((1.0, 0.9), [15, 14]), ((1.0, 2.0), [0, 1])],
                         ids=["falling", "rising"])
def test_bracket_of_two_codes_past_both_ends_takes_the_least_end(parts, kept):
    # the lines reach zero at code 3 + 5 * 10 = 53 and at 3 - 5 = -2, past
    # either end of the codes, so the end of least IM3L is taken
    got, at = ranking.bracket({3: parts[0] + 0j, 8: parts[1] + 0j})
    assert (got, at) == (kept, None)


# ------------------------------------------------------------------
# second coarse code on a mismatch sample
# ------------------------------------------------------------------

@pytest.mark.parametrize("part, second", [(0.25, 10), (-0.25, 0), (1e-9, 10), (0.0, 0)],
                         ids=["short", "over", "just_short", "at_null"])
def test_second_code_on_the_null_side(part, second):
    # aux off 1 at 30 degrees; the quadrature part does not count
    turn = np.exp(1j * np.radians(30.0))
    assert ranking.second_code(1.0 * turn, (part + 0.3j) * turn, 0, 10) == second


def test_second_code_in_both_orders_of_the_codes():
    # the code returned is the one named for its side, whatever the values
    assert ranking.second_code(1.0 + 0j, 0.5 + 0j, 10, 0) == 0
    assert ranking.second_code(1.0 + 0j, -0.5 + 0j, 10, 0) == 10


@pytest.mark.parametrize("off, phasor, below, above", [(0j, 0.5 + 0j, 0, 10),
                                                       (1.0 + 0j, complex("nan"), 0, 10),
                                                       (1.0 + 0j, 0.5 + 0j, 0, 16),
                                                       (1.0 + 0j, 0.5 + 0j, 0.0, 10)],
                         ids=["off_zero", "nan", "past_top", "code_float"])
def test_second_code_rejects(off, phasor, below, above):
    with pytest.raises(RankingError):
        ranking.second_code(off, phasor, below, above)


# Full runs of every code on five mismatch samples put the least IM3L at
# codes 10, 10, 2, 2 and 4 (samples 40, 17 and 39, the lowest of the CI of
# 484e870, and samples 3 and 36, the lowest of the CI of fafdb33); the
# in-phase parts of codes 0, 5 and 10 along aux off, over the aux-off IM3L,
# from those full runs. The straight line through the two codes took code 3
# on sample 3 (2.56).
SAMPLES = {"sample_40": ((0.3987, 0.1534, 0.0028), 10),
           "sample_17": ((0.3958, 0.1560, -0.0033), 10),
           "sample_39": ((0.1443, -0.2027, -0.4120), 2),
           "sample_3":  ((0.1646, -0.1569, -0.3445), 2),
           "sample_36": ((0.2628, -0.0335, -0.2192), 4)}


@pytest.mark.parametrize("name", list(SAMPLES))
def test_two_codes_pick_the_best_code_of_the_lowest_samples(name):
    parts, best = SAMPLES[name]
    phasors = {code: part + 0j for code, part in zip((0, 5, 10), parts)}
    second = ranking.second_code(1.0 + 0j, phasors[5], 0, 10)
    kept, _ = ranking.sample_bracket(1.0 + 0j, {5: phasors[5], second: phasors[second]}, 14)
    assert kept[0] == best


def test_sample_bracket_by_hand():
    # parts (x - 6.3)(x - 30) / 492.1, 1 at aux off (x = -7 for a pedestal
    # of 14 fingers): 89.1 / 492.1 at code 3 and -37.4 / 492.1 at code 8,
    # root at code 6.3
    kept, found = ranking.sample_bracket(2.0 + 0j, {3: 2.0 * 89.1 / 492.1 + 0j,
                                                   8: -2.0 * 37.4 / 492.1 + 0j}, 14)
    assert found == pytest.approx(6.3, abs=1e-9)
    assert kept == [6, 7]


def test_sample_bracket_in_both_orders_of_the_codes():
    one = ranking.sample_bracket(1.0 + 0j, {5: 0.2 + 0j, 10: -0.1 + 0j}, 14)
    two = ranking.sample_bracket(1.0 + 0j, {10: -0.1 + 0j, 5: 0.2 + 0j}, 14)
    assert one == two


def test_sample_bracket_without_a_root_takes_the_straight_line():
    # parts that rise from aux off: no root inside the codes
    kept, found = ranking.sample_bracket(1.0 + 0j, {5: 1.5 + 0j, 10: 2.0 + 0j}, 14)
    assert (kept, found) == ranking.bracket({5: 1.5 + 0j, 10: 2.0 + 0j}, reference=1.0 + 0j)


@pytest.mark.parametrize("phasors, pedestal", [({5: 0.2 + 0j}, 14),
                                               ({5: 0.2 + 0j, 10: complex("nan")}, 14),
                                               ({5: 0.2 + 0j, 10: -0.1 + 0j}, 0),
                                               ({5: 0.2 + 0j, 10: -0.1 + 0j}, 14.0)],
                         ids=["one_code", "nan", "no_pedestal", "pedestal_float"])
def test_sample_bracket_rejects(phasors, pedestal):
    with pytest.raises(RankingError):
        ranking.sample_bracket(1.0 + 0j, phasors, pedestal)


# ------------------------------------------------------------------
# the in-phase part along aux off
# ------------------------------------------------------------------

def test_bracket_along_aux_off_finds_the_null_at_the_bottom():
    # aux far too strong (the doubled aux at ff): code 0 nearly nulls and
    # stands at right angles to the rest, which grow in phase with aux off;
    # along code 0 the part changes sign between 10 and 15, along aux off
    # between 0 and 5
    off = 1.0 * np.exp(1j * np.pi)
    phasors = {0: 0.01 * np.exp(1j * np.pi / 2) - 0.001 * off, 5: 0.7 * off, 10: 1.8 * off,
               15: 2.9 * off + 0.5j}
    kept, found = ranking.bracket(phasors, reference=off)
    assert kept == [0, 1]
    assert 0.0 <= found < 0.5


def test_bracket_rejects_a_zero_reference():
    with pytest.raises(RankingError):
        ranking.bracket({0: 1.0 + 0j, 5: -1.0 + 0j}, reference=0j)
