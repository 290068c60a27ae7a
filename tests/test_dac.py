# ------------------------------------------------------------------
# test_dac.py  bias DAC code tables, DNL and LSB weight
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from darsize import dac, post
from darsize.dac import DacError

# sign-off limits
DNL_MAX        = 0.5
LSB_WEIGHT_MIN = 0.75
LSB_WEIGHT_MAX = 1.25
MONOTONIC_MIN  = 1

PEDESTAL = 48e-6
STEP     = 2e-6


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def from_steps(steps):
    """Currents by code from 15 steps given in units of STEP."""
    assert len(steps) == 15
    return PEDESTAL + STEP * np.concatenate(([0.0], np.cumsum(steps)))


def from_deviations(deviations):
    """Currents whose step k is STEP (1 + deviations[k]); deviations sum to zero."""
    assert math.isclose(sum(deviations.values()), 0.0, abs_tol=1e-12)
    steps = [1.0 + deviations.get(k, 0.0) for k in range(15)]
    return from_steps(steps)


def write_table(path, currents, order=None):
    order = range(16) if order is None else order
    lines = ["code current_a"] + [f"{code} {float(currents[code])!r}" for code in order]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(argv, capsys):
    try:
        code = post.main(argv)
    except SystemExit as error:
        code = error.code
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------
# just past each limit
# ------------------------------------------------------------------

@pytest.mark.parametrize("deviation, meets", [(0.49, True), (0.51, False)])
def test_dnl_limit(tmp_path, deviation, meets):
    currents = from_deviations({4: deviation, 11: -deviation})
    figures  = dac.figures(dac.read_table(write_table(tmp_path / "dac_main.txt", currents)))
    assert figures["dnl_lsb"] == pytest.approx(deviation, abs=1e-9)
    assert (figures["dnl_lsb"] <= DNL_MAX) == meets


@pytest.mark.parametrize("weight, meets", [(0.749, False), (0.751, True),
                                           (1.249, True),  (1.251, False)])
def test_lsb_weight_limits(weight, meets):
    figures = dac.figures(from_deviations({0: weight - 1, 7: 1 - weight}))
    assert figures["lsb_weight"] == pytest.approx(weight, abs=1e-9)
    assert (LSB_WEIGHT_MIN <= figures["lsb_weight"] <= LSB_WEIGHT_MAX) == meets


@pytest.mark.parametrize("step, meets", [(-0.1, False), (0.0, False), (0.01, True)])
def test_monotonic_limit(step, meets):
    figures = dac.figures(from_deviations({5: step - 1, 6: 1 - step}))
    assert figures["monotonic"] == (1 if meets else 0)
    assert (figures["monotonic"] >= MONOTONIC_MIN) == meets


# ------------------------------------------------------------------
# worst step in both orders
# ------------------------------------------------------------------

@pytest.mark.parametrize("deviations, dnl, worst", [
    ({0: 0.4, 7: -0.2, 14: -0.2},   0.4, 0),
    ({0: -0.2, 7: -0.2, 14: 0.4},   0.4, 14),
    ({3: 0.3, 9: -0.4, 12: 0.1},    0.4, 9),
    ({3: 0.4, 9: -0.3, 12: -0.1},   0.4, 3),
    ({3: -0.4, 9: 0.3, 12: 0.1},    0.4, 3),
    ({3: -0.3, 9: 0.4, 12: -0.1},   0.4, 9),
    ({4: 0.3, 10: -0.3},            0.3, 4),
    ({4: -0.3, 10: 0.3},            0.3, 4),
], ids=["first", "last", "negative_high", "positive_low", "negative_low", "positive_high",
        "tie_positive_first", "tie_negative_first"])
def test_worst_step_is_picked(deviations, dnl, worst):
    figures = dac.figures(from_deviations(deviations))
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=1e-9)
    assert figures["worst_step"] == worst


def test_descending_file_gives_same_figures(tmp_path):
    currents   = from_deviations({2: 0.35, 8: -0.15, 13: -0.2})
    ascending  = dac.read_table(write_table(tmp_path / "up.txt", currents))
    descending = dac.read_table(write_table(tmp_path / "down.txt", currents, range(15, -1, -1)))
    assert np.array_equal(ascending, currents)
    assert np.array_equal(descending, currents)
    assert dac.figures(descending) == dac.figures(ascending)


# ------------------------------------------------------------------
# hand calculation
# ------------------------------------------------------------------

# Binary DAC of identical unit fingers of 0.5 uA: a pedestal of 24 fingers,
# then branches of 2, 4, 8 and 16 fingers for bits 0 to 3. One LSB finger
# gives 0.9 of a unit, so bit 0 is 1.9 units, and the 16-finger branch
# gives 16 - 0.3 = 15.7 units.
UNIT     = 0.5e-6
BRANCHES = (1.9, 4.0, 8.0, 15.7)
BASE     = 24.0

# Full scale is 1.9 + 4 + 8 + 15.7 = 29.6 units, so the mean step is
# 29.6 / 15 units. Steps from code k to k + 1, in units:
#   k even            bit 0 on                     1.9
#   k = 1, 5, 9, 13   bit 1 on, bit 0 off          4 - 1.9 = 2.1
#   k = 3, 11         bit 2 on, bits 1, 0 off      8 - 4 - 1.9 = 2.1
#   k = 7             bit 3 on, bits 2 to 0 off    15.7 - 8 - 4 - 1.9 = 1.8
# and 8 x 1.9 + 6 x 2.1 + 1.8 = 29.6 as it must. DNL of a step s is
# 15 s / 29.6 - 1:
#   1.9  28.5 / 29.6 - 1 = -1.1 / 29.6 = -0.0371622
#   2.1  31.5 / 29.6 - 1 = +1.9 / 29.6 = +0.0641892
#   1.8  27.0 / 29.6 - 1 = -2.6 / 29.6 = -0.0878378  largest, at code 7
# LSB weight is 28.5 / 29.6 = 0.962838.
HAND_DNL        = 0.0878378378378
HAND_LSB_WEIGHT = 0.962837837838
HAND_WORST      = 7


def test_binary_fingers_match_hand_calculation(tmp_path):
    units = [BASE + sum(weight for bit, weight in enumerate(BRANCHES) if code >> bit & 1)
             for code in range(16)]
    path = write_table(tmp_path / "dac_aux.txt", [UNIT * u for u in units])
    figures = dac.figures(dac.read_table(path))
    assert figures["dnl_lsb"] == pytest.approx(HAND_DNL, abs=1e-9)
    assert figures["lsb_weight"] == pytest.approx(HAND_LSB_WEIGHT, abs=1e-9)
    assert figures["worst_step"] == HAND_WORST
    assert figures["monotonic"] == 1


# ------------------------------------------------------------------
# broken tables
# ------------------------------------------------------------------

def good_lines():
    return ["code current_a"] + [f"{code} {float(current)!r}"
                                 for code, current in enumerate(from_steps([1.0] * 15))]


def replace(index, text):
    def edit(lines):
        lines[index] = text
        return lines
    return edit


def drop(index):
    def edit(lines):
        del lines[index]
        return lines
    return edit


@pytest.mark.parametrize("edit, message", [
    (replace(4, "3 abc"),              "is not a code and a current"),
    (replace(4, "3.5 5e-05"),          "is not a code and a current"),
    (replace(4, "3 5e-05 1"),          "3 fields"),
    (replace(0, "code current"),       "header"),
    (drop(0),                          "header"),
    (drop(9),                          "codes missing: 8"),
    (replace(9, "7 6.4e-05"),          "code 7 given twice"),
    (replace(9, "16 6.4e-05"),         "code 16 outside"),
    (replace(1, "-1 4.8e-05"),         "code -1 outside"),
    (replace(6, "5 nan"),              "not finite"),
    (replace(6, "5 inf"),              "not finite"),
    (lambda lines: lines[:1],          "no data"),
    (lambda lines: [],                 "empty file"),
], ids=["garbled_current", "fractional_code", "extra_field", "bad_header", "no_header",
        "missing_code", "duplicate_code", "code_high", "code_low", "nan", "inf",
        "no_data", "empty"])
def test_broken_table_fails(tmp_path, edit, message):
    path = tmp_path / "dac_main.txt"
    path.write_text("\n".join(edit(good_lines())) + "\n")
    with pytest.raises(DacError, match=message) as caught:
        dac.read_table(path)
    assert str(path) in str(caught.value)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "dac_main.txt"
    with pytest.raises(DacError, match="no such file") as caught:
        dac.read_table(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("currents, message", [
    (from_steps([1.0] * 15)[:15],                 "15 currents"),
    (np.append(from_steps([1.0] * 15), 80e-6),    "17 currents"),
    (np.where(np.arange(16) == 3, np.nan, 1e-6),  "non-finite"),
    (np.full(16, 50e-6),                          "not positive"),
    (from_steps([1.0] * 15)[::-1],                "not positive"),
], ids=["short", "long", "nan", "flat", "falling"])
def test_figures_refuse_bad_currents(currents, message):
    with pytest.raises(DacError, match=message):
        dac.figures(currents)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def write_run(folder):
    write_table(folder / "dac_main.txt", from_deviations({3: 0.1234, 9: -0.1234}))
    write_table(folder / "dac_aux.txt", from_deviations({0: -0.0124, 6: 0.2, 12: -0.1876}))
    return folder


def test_main_prints_both_dacs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = write_run(tmp_path)
    argv   = ["dac", str(folder), "--design", str(tmp_path / "absent.toml")]
    code, out, err = run_main(argv, capsys)
    assert code == 0
    assert err == ""

    lines = out.splitlines()
    assert lines[:6] == ["main_monotonic = 1", "main_dnl_lsb = 0.1234", "main_lsb_weight = 1",
                         "aux_monotonic = 1", "aux_dnl_lsb = 0.2", "aux_lsb_weight = 0.9876"]
    assert all(line.startswith("* ") for line in lines[6:])
    assert "* main worst step at code 3 (code 3 to 4)" in lines
    assert "* aux worst step at code 6 (code 6 to 7)" in lines
    currents = [line for line in lines if line.startswith("* main currents uA")]
    assert currents[0].split(": ")[1].split()[:2] == ["48", "50"]


@pytest.mark.parametrize("table", ["dac_main.txt", "dac_aux.txt"])
def test_main_fails_on_missing_table(tmp_path, capsys, table):
    folder = write_run(tmp_path)
    (folder / table).unlink()
    code, out, err = run_main(["dac", str(folder)], capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("darsize post:") and table in err


def test_main_fails_on_flat_dac(tmp_path, capsys):
    folder = write_run(tmp_path)
    write_table(folder / "dac_aux.txt", np.full(16, 50e-6))
    code, out, err = run_main(["dac", str(folder)], capsys)
    assert code == 1
    assert out == ""
    assert "dac_aux.txt" in err and "not positive" in err
