# ------------------------------------------------------------------
# test_bench.py  sign-off environment, kept runs, runs side by side and block deck
# ------------------------------------------------------------------

import numpy as np
import pytest

from darsize import bench, design
from darsize.bench import BenchError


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
# ranking of a mismatch sample
# ------------------------------------------------------------------

@pytest.mark.parametrize("part5, second, kept", [(0.1534, 10, [10, 11]), (-0.2027, 0, [2, 1])],
                         ids=["null_above", "null_below"])
def test_sample_ranks_on_a_second_code_on_the_null_side(monkeypatch, part5, second, kept):
    # parts of sample 40 and sample 39 of the CI of 484e870, over aux off
    parts = {None: 1.0, 5: part5, 10: 0.0028, 0: 0.1443}
    asked = []

    def two_tone(data, folder, head, cases, accuracy, name, jobs=None):
        asked.append((name, list(cases)))
        return [{"im3l_phasor": parts[c] + 0j, "im3l_dbm": -100.0} for c in cases]

    monkeypatch.setattr(bench, "two_tone", two_tone)
    data = {"twotone": {"coarse": {"sample_code": 5, "sample_second": [0, 10],
                                   "reltol": 1e-4, "block_reltol": 1e-5}},
            "generator": {"aux": {"pedestal": 14}}}
    _, coarse_dbm, got, _ = bench.ranked_codes(data, "run", "* head\n", sample=True)
    assert asked == [("coarse", [None, 5]), ("coarse_second", [second])]
    assert sorted(coarse_dbm) == sorted([5, second])
    assert got == kept


def test_block_coarse_takes_the_block_reltol():
    data = {"twotone": {"coarse": {"reltol": 1e-4, "block_reltol": 1e-5, "step_s": 1e-10}}}
    assert bench.block_coarse(data) == {"reltol": 1e-5, "block_reltol": 1e-5, "step_s": 1e-10}
    assert data["twotone"]["coarse"]["reltol"] == 1e-4


# ------------------------------------------------------------------
# the null on the signoff's own netlist at tt
# ------------------------------------------------------------------

RC_NETLIST = """\
.subckt ds_preamp in out vdd vss
X0 out in vss__c1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X1 vdd__d1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Rw0 vss vss__c1 0.5
Rw1 vdd vdd__d1 7e12
.ends
"""


def fake_block(monkeypatch, tmp_path, corner, seed, stand_null, full_null):
    """A sign-off environment and two_tone runs whose in-phase part falls
    on a straight line through each netlist's null, 1 at aux off."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RC_NETLIST)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", corner),
                        ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, str(value))
    asked = []

    def two_tone(data, folder, head, cases, accuracy, name, jobs=None):
        null = full_null if str(netlist) in head else stand_null
        asked.append((name, "full" if str(netlist) in head else "stand-in", list(cases)))
        parts = [1.0 if c is None else (null - c) / 20.0 for c in cases]
        return [{"im3l_phasor": p + 0j, "im3l_dbm": -100.0 + 20 * np.log10(abs(p) + 1e-9),
                 "tone1_dbm": -28.0, "shortened_steps": 0} for p in parts]

    monkeypatch.setattr(bench, "two_tone", two_tone)
    return asked


def test_twotone_places_the_null_on_both_netlists_at_tt(tmp_path, monkeypatch):
    asked = fake_block(monkeypatch, tmp_path, "tt", "", 11.2, 11.6)
    lines = bench.twotone_bench(design.load_biased())
    assert ("full_netlist", "full", [None, 0, 5, 10, 15]) in asked
    assert ("coarse", "stand-in", [None, 0, 5, 10, 15]) in asked
    assert ("full", "stand-in", [11, 12]) in asked
    assert not any(who == "full" and name != "full_netlist" for name, who, _ in asked)
    assert any("RC stand-in: aux null at code 11.20, full RC netlist 11.60, 0.40 codes apart"
               in line for line in lines)
    assert "* RC stand-in: aux-off IM3L -100.00 dBm, full RC netlist -100.00 dBm (coarse runs)" \
        in lines
    # the stand-in in the run folder, with vdd's pieces joined
    assert "vdd__d1" not in (tmp_path / bench.STAND_IN).read_text()


@pytest.mark.parametrize("corner, seed", [("ss", ""), ("tt", "10001")])
def test_no_null_check_off_tt_or_on_a_sample(tmp_path, monkeypatch, corner, seed):
    asked = fake_block(monkeypatch, tmp_path, corner, seed, 11.2, 13.0)
    lines = bench.twotone_bench(design.load_biased())
    assert not any(who == "full" for _, who, _ in asked)
    assert not any("RC stand-in" in line for line in lines)


def test_twotone_fails_where_the_stand_in_moves_the_null(tmp_path, monkeypatch, capsys):
    fake_block(monkeypatch, tmp_path, "tt", "", 11.2, 11.8)
    assert bench.main(["twotone"]) == 1
    assert "0.60 codes apart" in capsys.readouterr().err


# ------------------------------------------------------------------
# runs side by side
# ------------------------------------------------------------------

@pytest.mark.parametrize("count, jobs, groups", [
    (5, 2, [[0, 2, 4], [1, 3]]),
    (2, 2, [[0], [1]]),
    (2, 1, [[0, 1]]),
    (1, 2, [[0]]),
    (3, 5, [[0], [1], [2]])],
    ids=["corner_coarse", "full_pair", "one_run", "one_case", "more_jobs_than_cases"])
def test_case_groups(count, jobs, groups):
    assert bench.case_groups(count, jobs) == groups


@pytest.mark.parametrize("jobs", [0, -1, True, 1.5, "2"])
def test_case_groups_rejects(jobs):
    with pytest.raises(BenchError):
        bench.case_groups(2, jobs)


@pytest.mark.parametrize("jobs", [1, 2, 3])
def test_split_runs_keep_the_order_of_the_cases(tmp_path, monkeypatch, jobs):
    # each fake run reads its cases back from its own deck
    def block_deck(data, cases, accuracy, head, source):
        return " ".join("off" if c is None else str(c) for c in cases) + "\n"

    def analyse(data, folder, index, accuracy, gate=True):
        words = (folder / "twotone.sp").read_text().split()
        return {"case": None if words[index] == "off" else int(words[index]), "folder": folder.name}

    monkeypatch.setattr(bench.runs, "block_deck", block_deck)
    monkeypatch.setattr(bench.runs, "analyse", analyse)
    monkeypatch.setattr(bench.spice, "run_ngspice", lambda deck, folder: "")
    cases = [None, 0, 5, 10, 15]
    found = bench.two_tone({}, tmp_path, "", cases, {}, "coarse", jobs=jobs)
    assert [f["case"] for f in bench.two_tone({}, tmp_path / "swapped", "", cases[::-1], {},
                                              "coarse", jobs=jobs)] == cases[::-1]
    assert [f["case"] for f in found] == cases
    folders = {f["folder"] for f in found}
    assert folders == ({"coarse"} if jobs == 1 else {f"part_{k + 1}" for k in range(jobs)})


def test_two_tone_without_cases_fails(tmp_path):
    with pytest.raises(BenchError, match="no two-tone case"):
        bench.two_tone({}, tmp_path, "", [], {}, "full")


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


@pytest.mark.parametrize("deck", ["twotone", "op", "sp", "dac", "startup", "noise"])
def test_block_decks_shunt_every_node_for_klu(deck):
    # KLU finds the RC extraction's matrix singular without a shunt a node;
    # the shunt must stay far above any resistor of the extraction (7e12);
    # ngspice 45 runs no noise analysis on KLU
    from darsize import design, runs, spice
    data = design.load_biased()
    if deck == "twotone":
        text = runs.block_deck(data, [None], data["twotone"]["full"], "", "test")
    else:
        text = spice.render(f"{deck}.sp.j2", source="test", code=5, **data)
    words = [w for l in text.splitlines() if l.startswith(".options") for w in l.split()]
    assert ("klu" in words) == (deck != "noise")
    shunt = [w for w in words if w.startswith("rshunt=")]
    assert len(shunt) == 1 and float(shunt[0].split("=")[1]) >= 1e15


@pytest.mark.parametrize("cases", [[], [16], [-1], [True], [2.0]],
                         ids=["none", "above", "below", "bool", "float"])
def test_block_deck_rejects_bad_cases(cases):
    from darsize import design, runs
    data = design.load_sized()
    with pytest.raises(ValueError):
        runs.block_deck(data, cases, data["twotone"]["full"], "", "test")
