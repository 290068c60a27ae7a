# ------------------------------------------------------------------
# test_sizing_acceptance.py  acceptance checks of the sizing pick
# ------------------------------------------------------------------

import math

import pytest

from darsize import design, sizing
from darsize.sizing import SizingError

SEARCH = {"null_offset_max_mv": 30.0, "im3_error_max_db": 3.0}


def found(offsets_mv=(10.0, 10.0, 10.0), errors_db=(0.5, 0.5, 0.5)):
    names = ("tt", "ss", "ff")
    return {"offset_v": {n: v * 1e-3 for n, v in zip(names, offsets_mv)},
            "im3_error_db": dict(zip(names, errors_db))}


# ------------------------------------------------------------------
# aux-off IM3L against 3/4 a3 A^3
# ------------------------------------------------------------------

def test_im3_error_by_hand():
    # a3 1 A/V^3 and 20 mV at the gate: 6 uA of IM3 current, 0.9 nW in
    # 50 ohm, -60.458 dBm
    assert sizing.im3_error_db(1.0, 0.02, -60.458) == pytest.approx(0.0, abs=1e-3)
    assert sizing.im3_error_db(-1.0, 0.02, -57.458) == pytest.approx(3.0, abs=1e-3)


def test_im3_error_grows_as_the_cube_of_the_gate_amplitude():
    # twice the gate amplitude predicts 18.06 dB more IM3L
    low = sizing.im3_error_db(0.077, 0.01, -100.0)
    high = sizing.im3_error_db(0.077, 0.02, -100.0)
    assert low - high == pytest.approx(60.0 * math.log10(2.0), abs=1e-9)


@pytest.mark.parametrize("a3, gate_v, im3l", [(0.0, 0.01, -100.0), (0.08, 0.0, -100.0),
                                              (0.08, -0.01, -100.0), (math.nan, 0.01, -100.0),
                                              (0.08, 0.01, math.inf), (0.08, 0.01, "-100")])
def test_im3_error_refuses_a_garbled_input(a3, gate_v, im3l):
    with pytest.raises(SizingError):
        sizing.im3_error_db(a3, gate_v, im3l)


# ------------------------------------------------------------------
# acceptance
# ------------------------------------------------------------------

def test_acceptance_passes_within_both_limits():
    assert sizing.acceptance(found((29.9, -29.9, 0.0), (2.99, -2.99, 0.0)), SEARCH) == []


@pytest.mark.parametrize("offsets_mv, errors_db, corner", [
    ((30.1, 10.0, 10.0), (0.5, 0.5, 0.5), "tt"),
    ((10.0, -30.1, 10.0), (0.5, 0.5, 0.5), "ss"),
    ((10.0, 10.0, 10.0), (0.5, 0.5, 3.01), "ff"),
    ((10.0, 10.0, 10.0), (-3.01, 0.5, 0.5), "tt"),
    ((math.nan, 10.0, 10.0), (0.5, 0.5, 0.5), "tt"),
])
def test_acceptance_names_the_corner_just_past_a_limit(offsets_mv, errors_db, corner):
    misses = sizing.acceptance(found(offsets_mv, errors_db), SEARCH)
    assert len(misses) == 1 and misses[0].startswith(corner + ":")


def test_acceptance_needs_every_sign_off_corner():
    partial = found()
    del partial["im3_error_db"]["ss"]
    with pytest.raises(SizingError, match="ss"):
        sizing.acceptance(partial, SEARCH)


def test_design_file_holds_the_acceptance_limits():
    search = design.load()["search"]
    assert search["null_offset_max_mv"] == 30.0
    assert search["im3_error_max_db"] == 3.0
