# ------------------------------------------------------------------
# test_twotone_accuracy.py  bench run settings against the settled run
# ------------------------------------------------------------------

import numpy as np
import pytest

from darsize import bench, design, runs, sizing, spice

DATA    = design.load_sized()
CORNER  = {c["name"]: c for c in design.corners()}["tt"]
NETLIST = spice.render("ds_stage.spice.j2", source="test", **DATA)
LIMIT   = 1.0


@pytest.fixture(scope="module")
def null_code(tmp_path_factory):
    simulations = sizing.Runs(DATA, tmp_path_factory.mktemp("char"))
    figures = simulations.characterise(DATA, CORNER)
    levels = np.array(DATA["drive"]["aux_ua"])
    return float(levels[np.argmin(np.abs(levels - figures["null_ua"]))])


def im3l_dbm(tmp_path, level, accuracy, name):
    head = runs.corner_head(CORNER, NETLIST)
    folder = tmp_path / name
    deck = runs.twotone_deck(DATA, [level], accuracy, head, "test")
    spice.run_ngspice(spice.write(folder / "twotone.sp", deck), folder)
    return runs.analyse(DATA, folder, 0, accuracy)["im3l_dbm"]


# The full runs of the twotone bench take a 25 ps step against the settled
# run's 10 ps, and read their window from 850 ns after free steps to 550 ns;
# the settled run holds the fixed step over its whole 500 ns pre-roll. The
# stage alone, without the bias generator's hold, settles within both.
@pytest.mark.parametrize("where", ["aux_off", "null_code"])
def test_full_step_matches_settled(tmp_path, null_code, where):
    level = 0.0 if where == "aux_off" else null_code
    settled = im3l_dbm(tmp_path, level, DATA["twotone"], "settled")
    full = im3l_dbm(tmp_path, level, DATA["twotone"]["full"], "full")
    print(f"\n{where} ({level:g} uA): settled {settled:.2f} dBm, full {full:.2f} dBm")
    assert abs(full - settled) <= LIMIT


# The twotone bench reads the aux-off IM3L of the whole block from its coarse
# run; that reading stands only while it matches the full run closely.
OFF_LIMIT = 0.25
BLOCK = "".join(spice.render(f"{cell}.spice.j2", source="test", **design.load_biased())
                for cell in ("ds_stage", "ds_bias", "ds_preamp"))


# The bench's coarse runs take block_reltol (1e-5), which the RC extraction
# needs; on the schematic block they shorten about 40 steps in the window
# and read aux off 0.42 dB above the full run, where reltol 1e-4 read it
# 0.10 dB below. The bench runs only on the extracted block, whose coarse
# runs at 1e-5 shorten no step (doc/rc_extraction.rst, section 7).
@pytest.mark.xfail(strict=True, reason="listed miss: the schematic block's coarse runs at "
                                       "block_reltol read aux off 0.42 dB from the full run")
def test_coarse_aux_off_matches_full_on_the_block(tmp_path):
    head = runs.corner_head(CORNER, BLOCK)
    found = {}
    for name in ("coarse", "full"):
        accuracy = bench.block_coarse(DATA) if name == "coarse" else DATA["twotone"][name]
        folder = tmp_path / name
        deck = runs.block_deck(DATA, [None], accuracy, head, "test")
        spice.run_ngspice(spice.write(folder / "twotone.sp", deck), folder)
        found[name] = runs.analyse(DATA, folder, 0, accuracy, gate=False)["im3l_dbm"]
    print(f"\naux off: coarse {found['coarse']:.2f} dBm, full {found['full']:.2f} dBm")
    assert abs(found["coarse"] - found["full"]) <= OFF_LIMIT
