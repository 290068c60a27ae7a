# ------------------------------------------------------------------
# test_bench.py  code ranking and suppression of the twotone bench
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from darsize import bench
from darsize.bench import BenchError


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
    parts = bench.in_phase(phasors)
    assert parts == {0: pytest.approx(2.0), 5: pytest.approx(-1.0), 10: pytest.approx(0.0, abs=1e-12)}


def test_bracket_by_hand():
    # parts 1, -1, -3 lie on a line through zero at code 2.5; the tie goes
    # to the lower code
    kept, found = bench.bracket({0: 1.0 + 0j, 5: -1.0 + 0j, 10: -3.0 + 0j})
    assert found == pytest.approx(2.5)
    assert kept == [2, 3]


@pytest.mark.parametrize("zero, kept", [(3.4, [3, 4]), (3.6, [4, 3])])
def test_bracket_takes_the_nearer_code_first(zero, kept):
    # parts on a line of slope -1 through zero at the given code
    found_kept, found = bench.bracket({code: (zero - code) + 0j for code in (0, 5, 10)})
    assert found == pytest.approx(zero)
    assert found_kept == kept


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_bracket_without_crossing_takes_the_least_end(order):
    # every part keeps its sign: the null lies past the end of least IM3L
    values = [5.0, 4.0, 3.0, 2.0] if order == "falling" else [2.0, 3.0, 4.0, 5.0]
    kept, found = bench.bracket({code: v + 0j for code, v in zip((0, 5, 10, 15), values)})
    assert found is None
    assert kept == ([15, 14] if order == "falling" else [0, 1])


def test_bracket_at_the_top_end_keeps_two_codes():
    kept, found = bench.bracket({0: 3.0 + 0j, 5: 2.0 + 0j, 10: 1.0 + 0j, 15: -1e-3 + 0j})
    assert 14.9 < found <= 15.0
    assert kept == [15, 14]


@pytest.mark.parametrize("phasors", [{0: 1.0}, {0: 0j, 5: 1.0, 10: -1.0},
                                     {0: 1.0, 5: complex("nan"), 10: -1.0}],
                         ids=["one_code", "first_zero", "nan"])
def test_bracket_rejects(phasors):
    with pytest.raises(BenchError):
        bench.bracket(phasors)


def test_bracket_of_four_coarse_codes_holds_the_least_of_every_code():
    # coarse runs of every code at tt: the four codes of the fit bracket the
    # code of least IM3L
    rows = np.loadtxt(CASES / "coarse_tt.txt", skiprows=4)
    every = {int(code): phasor(dbm, deg) for code, dbm, deg in rows}
    least = min(every, key=lambda code: abs(every[code]))
    kept, found = bench.bracket({code: every[code] for code in (0, 5, 10, 15)})
    assert least in kept
    assert kept[0] == least


@pytest.mark.parametrize("full, best", [
    ({4: -120.0, 5: -118.0, 6: -110.0}, 4),
    ({6: -110.0, 5: -118.0, 4: -120.0}, 4),
    ({4: -110.0, 5: -118.0, 6: -120.0}, 6),
], ids=["least_first", "least_last_in_order", "least_last_code"])
def test_suppression_takes_least_full(full, best):
    value, code = bench.suppression(-100.0, full)
    assert code == best
    assert value == pytest.approx(-100.0 - full[best])


def test_suppression_without_full_runs_fails():
    with pytest.raises(BenchError):
        bench.suppression(-100.0, {})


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
        kept, _ = bench.bracket(coarse)
        value, _ = bench.suppression(-100.0, {code: full[code] for code in kept})
        every, _ = bench.suppression(-100.0, full)
        assert value <= every


# ------------------------------------------------------------------
# environment
# ------------------------------------------------------------------

def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["twotone"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_with_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["twotone"]) == 1
    assert "cells.spice: missing" in capsys.readouterr().err


# ------------------------------------------------------------------
# full runs kept
# ------------------------------------------------------------------

@pytest.mark.parametrize("seed, count", [("", 2), (None, 2), ("10001", 1)])
def test_kept_count_by_case(seed, count):
    assert bench.kept_count({"keep": 2, "sample_keep": 1}, seed) == count


@pytest.mark.parametrize("full, seed", [({"keep": 3, "sample_keep": 1}, ""),
                                        ({"keep": 2, "sample_keep": 0}, "7"),
                                        ({"keep": True, "sample_keep": 1}, ""),
                                        ({"keep": 2}, "7")],
                         ids=["three", "none", "bool", "missing"])
def test_kept_count_rejects(full, seed):
    with pytest.raises((BenchError, KeyError)):
        bench.kept_count(full, seed)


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
    got, at = bench.bracket({3: parts[0] + 0j, 8: parts[1] + 0j})
    assert at == pytest.approx(found)
    assert got == kept


@pytest.mark.parametrize("parts, kept", [((1.0, 0.9), [15, 14]), ((1.0, 2.0), [0, 1])],
                         ids=["falling", "rising"])
def test_bracket_of_two_codes_past_both_ends_takes_the_least_end(parts, kept):
    # the lines reach zero at code 3 + 5 * 10 = 53 and at 3 - 5 = -2, past
    # either end of the codes, so the end of least IM3L is taken
    got, at = bench.bracket({3: parts[0] + 0j, 8: parts[1] + 0j})
    assert (got, at) == (kept, None)


# ------------------------------------------------------------------
# one coarse code on a mismatch sample
# ------------------------------------------------------------------

@pytest.mark.parametrize("part, found, kept", [
    (-0.5, 1.0, [1, 2]),             # over-cancelled: 24 / 1.5 = 16 fingers, code 1
    (0.25, 9.0, [9, 10]),            # short of the null: 24 / 0.75 = 32 fingers, code 9
    (-0.0625, 4.2941, [4, 5]),       # 24 / 1.0625 = 22.588 fingers, code 4.29
], ids=["over", "short", "near"])
def test_one_code_zero_by_hand(part, found, kept):
    # aux off 1 at 30 degrees; code 5 of pedestal 14 turns on 24 fingers;
    # its part along aux off is given, with a quadrature part that does not count
    turn = np.exp(1j * np.radians(30.0))
    got, at = bench.bracket_one(1.0 * turn, (part + 0.3j) * turn, 5, 14)
    assert at == pytest.approx(found, abs=1e-4)
    assert got == kept


@pytest.mark.parametrize("part", [1.0, 1.5], ids=["flat", "rising"])
def test_one_code_zero_without_fall_takes_the_lowest_codes(part):
    got, at = bench.bracket_one(1.0 + 0j, part + 0j, 5, 14)
    assert (got, at) == ([0, 1], None)


def test_one_code_zero_past_the_top_keeps_two_codes():
    # 24 fingers over 0.4: 60 fingers, code 23, past the top
    got, at = bench.bracket_one(1.0 + 0j, 0.6 + 0j, 5, 14)
    assert at == pytest.approx(23.0)
    assert got == [15, 14]


@pytest.mark.parametrize("off, phasor, pedestal", [(0j, 0.5 + 0j, 14),
                                                   (1.0 + 0j, complex("nan"), 14),
                                                   (1.0 + 0j, 0.5 + 0j, 0),
                                                   (1.0 + 0j, 0.5 + 0j, 14.0)],
                         ids=["off_zero", "nan", "no_pedestal", "pedestal_float"])
def test_one_code_zero_rejects(off, phasor, pedestal):
    with pytest.raises(BenchError):
        bench.one_code_zero(off, phasor, 5, pedestal)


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
    kept, found = bench.bracket(phasors, reference=off)
    assert kept == [0, 1]
    assert 0.0 <= found < 0.5


def test_bracket_rejects_a_zero_reference():
    with pytest.raises(BenchError):
        bench.bracket({0: 1.0 + 0j, 5: -1.0 + 0j}, reference=0j)


# ------------------------------------------------------------------
# deck of the block
# ------------------------------------------------------------------

def test_block_deck_sets_auxen_and_codes():
    from darsize import design, runs
    data = design.load_sized()
    deck = runs.block_deck(data, [None, 9], data["twotone"]["full"], "* head\n", "test")
    control = deck.split(".control", 1)[1]
    first, second = control.split("destroy all")[:2]
    assert "alter vsauxen dc = 0" in first
    assert "alter vsauxen dc = 1" in second
    # code 9: bits 0 and 3
    assert [l for l in second.splitlines() if l.startswith("alter vsba")] == [
        "alter vsba0 dc = 1", "alter vsba1 dc = 0", "alter vsba2 dc = 0", "alter vsba3 dc = 1"]
    assert "* head\n\nxdut" in deck


def test_block_deck_shunts_every_node_for_klu():
    # KLU finds the RC extraction's matrix singular without a shunt a node;
    # the shunt must stay far above any resistor of the extraction (7e12)
    from darsize import design, runs
    data = design.load_sized()
    deck = runs.block_deck(data, [None], data["twotone"]["full"], "", "test")
    options = [l for l in deck.splitlines() if l.startswith(".options")]
    assert len(options) == 1 and "klu" in options[0].split()
    shunt = [w for w in options[0].split() if w.startswith("rshunt=")]
    assert shunt and float(shunt[0].split("=")[1]) >= 1e15


@pytest.mark.parametrize("cases", [[], [16], [-1], [True], [2.0]],
                         ids=["none", "above", "below", "bool", "float"])
def test_block_deck_rejects_bad_cases(cases):
    from darsize import design, runs
    data = design.load_sized()
    with pytest.raises(ValueError):
        runs.block_deck(data, cases, data["twotone"]["full"], "", "test")
