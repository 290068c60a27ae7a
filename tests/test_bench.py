# ------------------------------------------------------------------
# test_bench.py  code ranking and suppression of the twotone bench
# ------------------------------------------------------------------

import numpy as np
import pytest

from darsize import bench
from darsize.bench import BenchError


# ------------------------------------------------------------------
# ranking
# ------------------------------------------------------------------

@pytest.mark.parametrize("coarse, kept", [
    ({0: -90.0, 1: -95.0, 2: -99.0, 3: -97.0}, [2, 3, 1]),
    ({0: -99.0, 1: -97.0, 2: -95.0, 3: -90.0}, [0, 1, 2]),
    ({0: -90.0, 1: -95.0, 2: -95.0, 3: -80.0}, [1, 2, 0]),
], ids=["best_inside", "best_first", "tie_to_lower_code"])
def test_rank_keeps_least_coarse(coarse, kept):
    assert bench.rank(coarse, 3) == kept


@pytest.mark.parametrize("coarse, keep", [({}, 3), ({0: -90.0}, 0)], ids=["empty", "keep_none"])
def test_rank_rejects(coarse, keep):
    with pytest.raises(BenchError):
        bench.rank(coarse, keep)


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

def reported(coarse, full, keep=3):
    kept = bench.rank(coarse, keep)
    return bench.suppression(-100.0, {code: full[code] for code in kept})


def test_differing_ranks_never_report_better():
    # the coarse run puts code 7 last of the kept, the full runs find code 2
    # best, which the coarse run did not keep
    full   = {0: -108.0, 1: -114.0, 2: -131.0, 3: -117.0, 4: -112.0, 5: -119.0, 6: -121.0, 7: -125.0}
    coarse = {0: -105.0, 1: -110.0, 2: -111.0, 3: -118.0, 4: -108.0, 5: -117.0, 6: -119.0, 7: -116.0}
    assert bench.rank(coarse, 3) == [6, 3, 5]
    value, code = reported(coarse, full)
    every, best = bench.suppression(-100.0, full)
    assert (code, best) == (6, 2)
    assert value < every


def test_reported_never_exceeds_full_search():
    rng = np.random.default_rng(7)
    for _ in range(200):
        full = {code: float(v) for code, v in enumerate(rng.uniform(-140.0, -100.0, 16))}
        coarse = {code: v + float(rng.normal(0.0, 6.0)) for code, v in full.items()}
        value, _ = reported(coarse, full)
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
