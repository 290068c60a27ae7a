# ------------------------------------------------------------------
# test_views.py  rendered netlist and bench decks
# ------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from darsize import cli, design

ROOT   = Path(__file__).resolve().parents[1]
SOURCE = f"{design.DESIGN} and {design.SIZING}"
DATA   = design.load_sized(ROOT / design.DESIGN, ROOT / design.SIZING)
RULE   = "* " + "-" * 66


def netlist(tmp_path, data=DATA):
    [path] = cli.write_netlist(data, SOURCE, tmp_path)
    return path.read_text()


def resized():
    data = copy.deepcopy(DATA)
    data["main"].update(fingers=12, rows=3)
    data["aux"].update(fingers=4, rows=2)
    data["coupling"]["main"]["units"] = 2
    return design.check(data)


# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

def test_netlist_is_deterministic(tmp_path):
    assert netlist(tmp_path / "first") == netlist(tmp_path / "second")


def test_netlist_title_and_banner(tmp_path):
    lines = netlist(tmp_path).splitlines()
    assert lines[0].startswith("* ds_preamp ")
    assert lines[1] == lines[3] == RULE
    assert "darsize netlist" in lines[2]
    assert lines[2].endswith(SOURCE)


def test_netlist_has_no_multiplier(tmp_path):
    text = netlist(tmp_path)
    assert not re.search(r"\bm\s*=", text, flags=re.IGNORECASE)


@pytest.mark.parametrize("data", [DATA, resized()], ids=["committed", "resized"])
def test_netlist_repeats_instances(tmp_path, data):
    lines = netlist(tmp_path, data).splitlines()

    def count(prefix):
        return sum(line.startswith(prefix) for line in lines)

    assert count("xm1_") == data["main"]["fingers"]
    assert count("xm2_") == data["aux"]["fingers"]
    assert count("xc1_") == data["coupling"]["main"]["units"]


# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------

def test_benches_name_cell_and_supply(tmp_path):
    paths = cli.write_benches(DATA, SOURCE, tmp_path)
    assert sorted(path.name for path in paths) == sorted(f"{bench}.sp" for bench in cli.BENCHES)
    for path in paths:
        text = path.read_text()
        assert re.search(r"^x\S+(\s+\S+)+\s+ds_preamp\s*$", text, flags=re.MULTILINE), path.name
        assert re.search(r"^v\S*\s+vdd\s+0\s+\{vdd\}\s*$", text, flags=re.MULTILINE), path.name


# ------------------------------------------------------------------
# committed views
# ------------------------------------------------------------------

def test_committed_netlist_is_current(tmp_path):
    assert netlist(tmp_path) == (ROOT / "cells" / "ds_preamp.spice").read_text()


def test_committed_benches_are_current(tmp_path):
    fresh = {path.name: path.read_text() for path in cli.write_benches(DATA, SOURCE, tmp_path)}
    kept  = {path.name: path.read_text() for path in (ROOT / "benches").glob("*.sp")}
    assert kept == fresh
