# ------------------------------------------------------------------
# test_layout.py  DAC finger order and the layout scripts
# ------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from darsize import design, layout
from darsize.layout import DUMMY, LayoutError

ROOT   = Path(__file__).resolve().parents[1]
SOURCE = f"{design.DESIGN} and {design.SIZING}"
DATA   = design.load_biased(ROOT / design.DESIGN, ROOT / design.SIZING)

# centroid distance from the row centre, in unit pitches
EVEN_DISTANCE = 1e-9
ODD_DISTANCE  = 1.0

MAIN_LIKE = {"ref": 4, "ped": 11, "b0": 2, "b1": 4, "b2": 8, "b3": 16, "pull": 1, "feed": 1}
AUX_LIKE  = {"ref": 9, "ped": 21, "b0": 2, "b1": 4, "b2": 8, "b3": 16}

# one odd branch, whose centre finger takes a dummy below it
LONE_ODD  = {"ref": 4, "ped": 11, "b0": 2, "b1": 4, "b2": 8, "b3": 16}


def offsets(order):
    """Centroid of each branch from the row centre, in unit pitches."""
    centre = (len(order) - 1) / 2.0
    slots = {}
    for slot, name in enumerate(order):
        slots.setdefault(name, []).append(slot)
    return {name: sum(s) / len(s) - centre for name, s in slots.items()}


# ------------------------------------------------------------------
# finger order
# ------------------------------------------------------------------

@pytest.mark.parametrize("dac", ["main", "aux"])
def test_every_netlist_finger_appears_once(dac):
    branches = DATA["generator"]["rows"][dac]
    order = layout.dac_orders(DATA)[dac]
    wanted = Counter({name: branch["fingers"] for name, branch in branches.items()})
    assert Counter(order) == wanted + Counter({DUMMY: 2})


@pytest.mark.parametrize("counts", [MAIN_LIKE, AUX_LIKE])
def test_dummies_only_at_both_ends(counts):
    order = layout.finger_order(counts)
    assert order[0] == order[-1] == DUMMY
    assert DUMMY not in order[1:-1]


@pytest.mark.parametrize("dac", ["main", "aux"])
def test_even_branches_share_the_row_centre(dac):
    order = layout.dac_orders(DATA)[dac]
    for name, offset in offsets(order).items():
        if order.count(name) % 2 == 0:
            assert abs(offset) <= EVEN_DISTANCE, name


def test_odd_branches_stay_near_the_centre():
    centred = offsets(layout.finger_order(MAIN_LIKE))
    assert centred["ped"] == 0.0
    assert abs(centred["pull"]) <= ODD_DISTANCE
    assert abs(centred["feed"]) <= ODD_DISTANCE
    for name, offset in offsets(layout.finger_order(AUX_LIKE)).items():
        assert abs(offset) <= (ODD_DISTANCE if AUX_LIKE.get(name, 2) % 2 else EVEN_DISTANCE), name


@pytest.mark.parametrize("counts", [{"ref": 4, "stray": 2}, {"ref": 0, "ped": 3},
                                    {"ref": 4, "ped": -1}, {"ref": 2.0}, {}])
def test_bad_branches_fail(counts):
    with pytest.raises(LayoutError):
        layout.finger_order(counts)


# ------------------------------------------------------------------
# row pairs
# ------------------------------------------------------------------

def centroids(upper, lower):
    """Centroid of each branch from the array centre: x in unit pitches,
    y in rows."""
    centre = (len(upper) - 1) / 2.0
    places = {}
    for y, row in ((0.5, upper), (-0.5, lower)):
        for slot, name in enumerate(row):
            places.setdefault(name, []).append((slot - centre, y))
    return {name: (sum(p[0] for p in spots) / len(spots), sum(p[1] for p in spots) / len(spots))
            for name, spots in places.items() if name != DUMMY}


def pair_cases():
    cases = {f"committed {dac}": layout.branch_counts(branches)
             for dac, branches in DATA["generator"]["rows"].items()}
    cases.update(main_like=MAIN_LIKE, aux_like=AUX_LIKE, lone_odd=LONE_ODD)
    return cases


@pytest.mark.parametrize("counts", pair_cases().values(), ids=pair_cases().keys())
def test_row_pair_keeps_every_finger_and_equal_rows(counts):
    upper, lower = layout.row_pair(counts)
    assert len(upper) == len(lower)
    assert upper[0] == upper[-1] == lower[0] == lower[-1] == DUMMY
    assert Counter(upper + lower) - Counter({DUMMY: len(upper + lower)}) == Counter(counts)


@pytest.mark.parametrize("counts", pair_cases().values(), ids=pair_cases().keys())
def test_row_pair_centres_every_branch(counts):
    upper, lower = layout.row_pair(counts)
    centred_odd = sorted((name for name in counts if counts[name] % 2), key=counts.get)[:2]
    for name, (x, y) in centroids(upper, lower).items():
        count = counts[name]
        if count % 2 == 0:
            assert abs(x) <= EVEN_DISTANCE and abs(y) <= EVEN_DISTANCE, name
            continue

        # An odd branch has one more finger in one row, so its centroid
        # lies half a row over its count off the centre in y.
        assert abs(abs(y) - 0.5 / count) <= EVEN_DISTANCE, name
        limit = EVEN_DISTANCE if name in centred_odd else ODD_DISTANCE / count + EVEN_DISTANCE
        assert abs(x) <= limit, name


def test_committed_pairs_centre_every_branch_in_x():
    for dac, (upper, lower) in layout.dac_row_pairs(DATA).items():
        for name, (x, _) in centroids(upper, lower).items():
            assert abs(x) <= EVEN_DISTANCE, (dac, name)


def test_lone_odd_branch_takes_a_dummy_below():
    upper, lower = layout.row_pair(LONE_ODD)
    middle = len(upper) // 2
    assert len(upper) % 2 == 1
    assert (upper[middle], lower[middle]) == ("ped", DUMMY)


def test_lower_row_mirrors_the_upper_one():
    upper, lower = layout.row_pair(AUX_LIKE)
    middle = len(upper) // 2
    assert lower[:middle] == upper[::-1][:middle]
    assert lower[middle + 1:] == upper[::-1][middle + 1:]


@pytest.mark.parametrize("counts", [{"ref": 4, "stray": 2}, {"ref": 0, "ped": 3},
                                    {"ref": 4, "ped": -1}, {"ref": 2.0}, {}])
def test_row_pair_refuses_bad_branches(counts):
    with pytest.raises(LayoutError):
        layout.row_pair(counts)


# ------------------------------------------------------------------
# scripts
# ------------------------------------------------------------------

def test_scripts_carry_the_banner_and_the_shared_procedures(tmp_path):
    paths = layout.write_layout(DATA, SOURCE, tmp_path)
    assert [path.name for path in paths] == ["procs.tcl", "ds_stage.tcl", "ds_bias.tcl", "ds_preamp.tcl"]
    for path in paths:
        lines = path.read_text().splitlines()
        assert lines[1] == f"# {path.name}  generated by darsize layout from {SOURCE}"
    for path in paths[1:]:
        assert "source [file join [file dirname [info script]] procs.tcl]" in path.read_text()
        assert "proc snapped" not in path.read_text()


def test_committed_scripts_are_current(tmp_path):
    for path in layout.write_layout(DATA, SOURCE, tmp_path):
        assert path.read_text() == (ROOT / "layout" / path.name).read_text(), path.name
