# ------------------------------------------------------------------
# test_bias.py  bias generator sizing rules and records
# ------------------------------------------------------------------

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from darsize import bias, design
from darsize.bias import BiasError

ROOT = Path(__file__).resolve().parents[1]
DATA = design.load(ROOT / design.DESIGN)
SEARCH = DATA["generator"]["search"]


def edited(dotted, key, value):
    data = copy.deepcopy(DATA)
    design.table_of(data, dotted)[key] = value
    return data


# ------------------------------------------------------------------
# design checks, each naming its field
# ------------------------------------------------------------------

def test_committed_generator_passes():
    bias.check(copy.deepcopy(DATA))


def test_missing_generator_fails():
    data = copy.deepcopy(DATA)
    del data["generator"]
    with pytest.raises(BiasError, match=r"\[generator\]"):
        bias.check(data)


def test_missing_search_key_fails():
    data = copy.deepcopy(DATA)
    del data["generator"]["search"]["dnl_sigma_max"]
    with pytest.raises(BiasError, match=r"\[generator.search\] has no key dnl_sigma_max"):
        bias.check(data)


@pytest.mark.parametrize("bits, codes", [([2, 4, 8], 8), ([2, 4, 8, 16, 32], 32)])
def test_code_count_other_than_16_fails(bits, codes):
    with pytest.raises(BiasError, match=rf"\[generator\] bits give {codes} codes"):
        bias.check(edited("generator", "bits", bits))


def test_width_below_kit_least_fails():
    with pytest.raises(BiasError, match=r"\[generator.switch.nfet\] w_um 0.4 is below"):
        bias.check(edited("generator.switch.nfet", "w_um", 0.4))


def test_mirror_length_under_035_fails():
    data = copy.deepcopy(DATA)
    data["generator"]["unit"] = {"model": "sky130_fd_pr__pfet_01v8_lvt", "w_um": 16.0, "l_um": 0.3}
    with pytest.raises(BiasError, match=r"\[generator.unit\] l_um 0.3"):
        bias.check(data)


def test_search_length_under_035_fails():
    with pytest.raises(BiasError, match=r"unit_l_um holds a length under 0.35"):
        bias.check(edited("generator.search", "unit_l_um", [0.3, 1.0]))


def test_nfet_mirror_input_at_its_least_passes():
    bias.check(edited("generator.aux.input", "l_um", 0.15))


# ------------------------------------------------------------------
# mismatch coefficient and unit candidates
# ------------------------------------------------------------------

def kit(tmp_path, text):
    path = tmp_path / bias.GLOBAL_FILE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_coefficient_is_read(tmp_path):
    root = kit(tmp_path, "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    assert bias.coefficient("sky130_fd_pr__pfet_01v8_lvt", root) == pytest.approx(10.89e-3)


def test_coefficient_of_other_model_fails(tmp_path):
    root = kit(tmp_path, "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    with pytest.raises(BiasError, match="no mismatch coefficient"):
        bias.coefficient("sky130_fd_pr__pfet_01v8_lvt", root)


def test_coefficient_without_kit_fails(tmp_path):
    with pytest.raises(BiasError):
        bias.coefficient("sky130_fd_pr__pfet_01v8_lvt", tmp_path)


def test_candidates_least_area_first_then_shortest():
    units = bias.candidates({"unit_model": "sky130_fd_pr__pfet_01v8_lvt", "unit_least_w_um": 0.0,
                             "unit_l_um": [2.0, 0.5], "unit_area_um2": [16.0, 8.0]})
    assert [(u["w_um"], u["l_um"]) for u in units] == [(16.0, 0.5), (4.0, 2.0),
                                                      (32.0, 0.5), (8.0, 2.0)]


def test_candidates_drop_widths_below_the_kits_least():
    units = bias.candidates({"unit_model": "sky130_fd_pr__pfet_01v8_lvt", "unit_least_w_um": 0.0,
                             "unit_l_um": [1.0, 2.0], "unit_area_um2": [0.6]})
    assert [(u["w_um"], u["l_um"]) for u in units] == [(0.6, 1.0)]


def test_candidates_drop_widths_below_the_layouts_least():
    search = {"unit_model": "sky130_fd_pr__pfet_01v8_lvt", "unit_l_um": [1.0, 2.0],
              "unit_area_um2": [12.6, 25.0]}
    units = bias.candidates(dict(search, unit_least_w_um=12.6))
    assert [(u["w_um"], u["l_um"]) for u in units] == [(12.6, 1.0), (25.0, 1.0)]
    units = bias.candidates(dict(search, unit_least_w_um=12.5))
    assert [(u["w_um"], u["l_um"]) for u in units] == [(12.6, 1.0), (25.0, 1.0), (12.5, 2.0)]


# ------------------------------------------------------------------
# predicted sigma, by hand
# ------------------------------------------------------------------

def test_predicted_sigma_by_hand():
    # unit: 20 /V * 10.89 mV um / 4 um = 0.05445 of its current
    # DNL: sqrt(30) * 0.05445 / 2 = 0.149117 LSB
    # main: 0.05445 * sqrt(1/4 + 1/27) = 0.029172, with no replica term
    dnl, main = bias.predicted_sigma(20.0, 16.0, 10.89e-3, 4, 27)
    assert dnl == pytest.approx(0.149117, rel=1e-5)
    assert main == pytest.approx(0.029172, rel=1e-4)

    # a replica term of 8 /V * 2.5 mV = 0.02 adds in quadrature: 0.035370
    _, main = bias.predicted_sigma(20.0, 16.0, 10.89e-3, 4, 27, 8.0, 2.5e-3)
    assert main == pytest.approx(0.035370, rel=1e-4)


@pytest.mark.parametrize("code, fingers", [(0, 0), (1, 2), (5, 10), (8, 16), (15, 30)])
def test_code_fingers(code, fingers):
    assert bias.code_fingers(code) == fingers


# ------------------------------------------------------------------
# aux DAC from the trim plan
# ------------------------------------------------------------------

TRIM = {"low_null_ua": 47.78, "high_null_ua": 97.81, "lsb_ua": 3.9}


def test_plan_aux_spans_with_a_spare_lsb():
    plan = bias.plan_aux(TRIM, 10.0, 18, 10, (4, 16))
    # 9 reference fingers: 2.0 uA a finger, LSB 4.0, pedestal floor(43.78 / 2) = 21
    assert (plan["reference"], plan["pedestal"]) == (9, 21)
    assert plan["lsb_ua"] == pytest.approx(4.0)
    assert plan["low_ua"] <= TRIM["low_null_ua"] - plan["lsb_ua"]
    assert plan["top_ua"] >= TRIM["high_null_ua"] + plan["lsb_ua"]


def test_plan_aux_just_past_the_top_fails():
    # 9 fingers tops out at (21 + 30) * 2.0 = 102.0 uA, one LSB over 98.0
    bias.plan_aux(dict(TRIM, high_null_ua=98.0), 10.0, 18, 10, (9, 9))
    with pytest.raises(BiasError, match="spans"):
        bias.plan_aux(dict(TRIM, high_null_ua=98.01), 10.0, 18, 10, (9, 9))


def test_plan_aux_prefers_the_finer_lsb_in_either_order():
    # 8 fingers give an LSB of 4.5 uA, 9 give 4.0; both span a narrow plan
    narrow = {"low_null_ua": 60.0, "high_null_ua": 80.0, "lsb_ua": 3.9}
    assert bias.plan_aux(narrow, 10.0, 18, 10, (8, 9))["reference"] == 9
    assert bias.plan_aux(narrow, 10.0, 18, 10, (9, 9))["reference"] == 9
    assert bias.plan_aux(narrow, 10.0, 18, 10, (8, 8))["reference"] == 8


# ------------------------------------------------------------------
# samples
# ------------------------------------------------------------------

def bent(lsb_weight=1.0, step=2e-6, start=50e-6):
    """A code table whose first step is lsb_weight of the mean step."""
    first = lsb_weight * step
    steps = np.full(15, (15 * step - first) / 14)
    steps[0] = first
    return np.concatenate(([start], start + np.cumsum(steps)))


def rows(changes=None, count=4, main_ma=2.4, spread=0.0):
    """Sample figures; changes maps (sample, DAC) to an LSB weight or a table."""
    data = {"generator": {"nominal_code": 8}}
    tables = []
    for k in range(count):
        sample = {}
        for name in ("main", "aux"):
            change = (changes or {}).get((k, name), 1.0)
            current = bent(change) if np.isscalar(change) else np.asarray(change)
            if name == "main":
                current = current / current[8] * main_ma * 1e-3 * (1.0 + spread * (k - (count - 1) / 2))
            sample[name] = current
        tables.append(sample)
    return bias.sample_figures(tables, data)


def test_step_dnl_of_a_straight_table_is_zero():
    assert np.allclose(bias.step_dnl(bent()), 0.0)


def test_step_dnl_of_a_flat_table_fails():
    with pytest.raises(BiasError, match="not positive"):
        bias.step_dnl(np.full(16, 1e-6))


def test_clean_samples_pass():
    worst, broken = bias.judge_samples(rows(), SEARCH)
    assert broken is None
    assert worst["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert worst["main_sigma"] == pytest.approx(0.0, abs=1e-9)


def test_one_sample_fails():
    with pytest.raises(BiasError, match="two samples"):
        bias.judge_samples(rows(count=1), SEARCH)


@pytest.mark.parametrize("where", [(0, "aux"), (3, "main")])
def test_lsb_weight_just_past_the_margin_fails(where):
    low = 0.75 + SEARCH["lsb_margin"]
    ok = rows({where: low + 0.002})
    assert bias.judge_samples(ok, SEARCH)[1] is None
    broken = rows({where: low - 0.002})
    assert "LSB weight" in bias.judge_samples(broken, SEARCH)[1]


def test_high_lsb_weight_just_past_the_margin_fails():
    high = 1.25 - SEARCH["lsb_margin"]
    assert bias.judge_samples(rows({(1, "aux"): high - 0.002}), SEARCH)[1] is None
    assert "LSB weight" in bias.judge_samples(rows({(1, "aux"): high + 0.002}), SEARCH)[1]


def test_main_sigma_just_past_its_bound_fails():
    bound = SEARCH["main_sigma_max"]
    # four samples at -1.5, -0.5, 0.5, 1.5 steps: sample sigma is steps * sqrt(5/3)
    per_step = bound / math.sqrt(5.0 / 3.0)
    assert bias.judge_samples(rows(spread=per_step * 0.99), SEARCH)[1] is None
    assert "main current sigma" in bias.judge_samples(rows(spread=per_step * 1.01), SEARCH)[1]


def test_worst_dnl_is_the_greatest_in_either_order():
    big, small = 1.08, 1.04
    first = bias.judge_samples(rows({(0, "main"): big, (3, "aux"): small}), SEARCH)[0]
    last = bias.judge_samples(rows({(0, "aux"): small, (3, "main"): big}), SEARCH)[0]
    assert first["dnl_lsb"] == pytest.approx(last["dnl_lsb"])
    assert first["dnl_lsb"] > bias.judge_samples(rows({(0, "aux"): small}), SEARCH)[0]["dnl_lsb"]
    assert first["lsb_most"] == pytest.approx(1.08)


def test_non_monotonic_sample_fails():
    falling = bent()
    falling[5] = falling[4] - 1e-7
    assert "monotonic" in bias.judge_samples(rows({(2, "aux"): falling}), SEARCH)[1]


def test_dnl_sigma_just_past_its_bound_fails():
    bound = SEARCH["dnl_sigma_max"]

    # the first step of one sample of four moves by d LSB: sigma d / 2
    def spread(d):
        return rows({(0, "main"): bent(1.0 + d)})
    ok = bias.judge_samples(spread(2 * bound * 0.97), dict(SEARCH, dnl_margin=-1, lsb_margin=-1))
    bad = bias.judge_samples(spread(2 * bound * 1.03), dict(SEARCH, dnl_margin=-1, lsb_margin=-1))
    assert ok[1] is None
    assert "sigma of DNL" in bad[1]


# ------------------------------------------------------------------
# dac deck
# ------------------------------------------------------------------

def test_dac_deck_keeps_plain_ops(monkeypatch):
    monkeypatch.setattr(bias.spice, "model_header", lambda corner, seed=None: "")
    data = design.load_biased(ROOT / design.DESIGN, ROOT / design.SIZING)
    deck = bias.dac_deck(data, design.corners()[0])
    assert "\nxdut" in deck and "noopiter" not in deck


# ------------------------------------------------------------------
# reference pins
# ------------------------------------------------------------------

def test_pins_are_read(tmp_path):
    path = tmp_path / "dac_pins.txt"
    path.write_text("iref iptat\n0.4312 0.5521\n")
    assert bias.read_pins(path) == {"iref": 0.4312, "iptat": 0.5521}


@pytest.mark.parametrize("text", ["iref iptat\n0.43\n", "iref iptat\n0.43 x\n",
                                  "iptat iref\n0.43 0.55\n", "iref iptat\n0.43 nan\n", ""])
def test_garbled_pins_fail(tmp_path, text):
    garbled_fails(tmp_path / "dac_pins.txt", text, bias.read_pins)


def garbled_fails(path, text, reader):
    path.write_text(text)
    with pytest.raises(BiasError):
        reader(path)


def test_missing_pins_fail(tmp_path):
    with pytest.raises(BiasError):
        bias.read_pins(tmp_path / "dac_pins.txt")


@pytest.mark.parametrize("pin", ["iref", "iptat"])
def test_pin_just_under_the_least_is_caught(pin):
    pins = {"tt": {"iref": 0.45, "iptat": 0.55}, "ss_cold": {"iref": 0.45, "iptat": 0.55}}
    pins["ss_cold"][pin] = 0.201
    assert bias.low_pins(pins, 0.2) == []
    pins["ss_cold"][pin] = 0.199
    assert bias.low_pins(pins, 0.2) == ["ss_cold"]


# ------------------------------------------------------------------
# sizing record
# ------------------------------------------------------------------

FOUND = {"unit": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w_um": 16.0, "l_um": 1.0},
         "main_pedestal": 10,
         "aux": {"reference": 9, "pedestal": 21, "lsb_ua": 4.0, "low_ua": 42.0, "top_ua": 102.0},
         "predicted": {"dnl_sigma_lsb": 0.12, "main_sigma": 0.038},
         "sampled": {"dnl_sigma": 0.11, "dnl_lsb": 0.2, "lsb_least": 0.95, "lsb_most": 1.1,
                     "main_sigma": 0.04, "main_ma": (2.2, 2.6)},
         "samples": 40, "ranges": {"tt": [1e-3, 2.4e-3, 3.6e-3]},
         "pins": {"tt": {"iref": 0.47, "iptat": 0.55}},
         "stand_in": {"reference": 9, "pedestal": 21}, "attempts": 2,
         "null_codes": {"tt": 4.31, "ss": 11.2, "tt_s1": 3.9, "tt_s2": 5.02},
         "doubled": {"tt": (11.96, 0), "ss": (31.3, 0), "ff": (17.54, 1)}}


def test_record_is_replaced_not_repeated(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text("[trim]\nlsb_ua = 3.9\n")
    bias.write_record(path, bias.record_text(FOUND))
    changed = copy.deepcopy(FOUND)
    changed["main_pedestal"] = 12
    bias.write_record(path, bias.record_text(changed))
    record = design.read_toml(path, "missing")
    assert record["generator"]["main"]["pedestal"] == 12
    assert record["generator"]["range"]["tt"] == {"main_ma": [1.0, 2.4, 3.6], "iref_v": 0.47,
                                                  "iptat_v": 0.55}
    assert record["trim"]["lsb_ua"] == 3.9
    assert record["generator"]["nulls"] == {"tt": 4.31, "ss": 11.2, "samples": [3.9, 5.02]}
    assert record["generator"]["doubled_aux"] == {"tt_db": 12.0, "tt_code": 0, "ss_db": 31.3,
                                                  "ss_code": 0, "ff_db": 17.5, "ff_code": 1}
    assert path.read_text().count(bias.RECORD_TITLE) == 1


def test_record_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BiasError):
        bias.write_record(tmp_path / "none.toml", bias.record_text(FOUND))


# ------------------------------------------------------------------
# aux trim on the real DAC
# ------------------------------------------------------------------

STRAIGHT = 0.3 + 0.01 * np.arange(16)


@pytest.mark.parametrize("null_v, code", [(0.355, 5.5), (0.3, 0.0), (0.45, 15.0),
                                          (0.29, -1.0), (0.46, 16.0)])
def test_null_code_by_hand(null_v, code):
    # a straight table of 10 mV a code from 0.3 V, and straight on past its ends
    assert bias.null_code(STRAIGHT, null_v) == pytest.approx(code)


@pytest.mark.parametrize("table", [STRAIGHT[:15], STRAIGHT[::-1],
                                   np.where(np.arange(16) == 7, np.nan, STRAIGHT),
                                   np.where(np.arange(16) == 8, STRAIGHT[7], STRAIGHT)],
                         ids=["short", "falling", "nan", "flat_step"])
def test_garbled_gate_table_fails(table):
    with pytest.raises(BiasError):
        bias.null_code(table, 0.35)


def test_missing_null_fails():
    with pytest.raises(BiasError, match="no null"):
        bias.null_code(STRAIGHT, None)


def test_shares_by_hand():
    # pedestal 21 and code 5 are 21 + 10 fingers, over 9 reference fingers
    assert bias.shares({"tt": 5.0}, 9, 21) == {"tt": pytest.approx(31 / 9)}


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_plan_reference_finest_lsb_in_either_order(order):
    # shares 2.5 and 5.0: 10 reference fingers give pedestal 23 and hold
    # 50 fingers under code 14 (51); 11 would need 55 under 53
    shares = {"a": 2.5, "b": 5.0} if order == "low_first" else {"b": 5.0, "a": 2.5}
    assert bias.plan_reference(shares, (4, 16)) == (10, 23)


def test_plan_reference_just_past_the_top_takes_a_coarser_lsb():
    assert bias.plan_reference({"a": 2.5, "b": 5.1}, (4, 16)) == (10, 23)
    assert bias.plan_reference({"a": 2.5, "b": 5.11}, (4, 16)) == (9, 20)


@pytest.mark.parametrize("shares", [{}, {"a": 0.0}, {"a": float("nan")}, {"a": 2}],
                         ids=["empty", "zero", "nan", "not_float"])
def test_plan_reference_garbled_fails(shares):
    with pytest.raises(BiasError):
        bias.plan_reference(shares, (4, 16))


def test_plan_reference_out_of_reach_fails():
    with pytest.raises(BiasError, match="no aux reference"):
        bias.plan_reference({"a": 0.1, "b": 10.0}, (4, 16))


def test_outside_names_nulls_within_an_lsb_of_either_end():
    codes = {"a": 0.99, "b": 1.0, "c": 14.0, "d": 14.01, "e": -2.0}
    assert bias.outside(codes) == ["a", "d", "e"]


def test_gate_table_is_read(tmp_path):
    path = tmp_path / "dac_vba.txt"
    path.write_text("code vba_v\n" + "".join(f"{k} {v}\n" for k, v in enumerate(STRAIGHT)))
    assert bias.read_gate_table(path) == pytest.approx(STRAIGHT)


@pytest.mark.parametrize("text", ["code vba_v\n0 0.3\n",
                                  "code vba\n" + "".join(f"{k} 0.3\n" for k in range(16)),
                                  "code vba_v\n" + "".join(f"{k} x\n" for k in range(16)),
                                  "code vba_v\n" + "".join(f"{15 - k} 0.3\n" for k in range(16))],
                         ids=["one_row", "header", "not_number", "codes_reversed"])
def test_garbled_gate_table_file_fails(tmp_path, text):
    garbled_fails(tmp_path / "dac_vba.txt", text, bias.read_gate_table)


def test_missing_gate_table_fails(tmp_path):
    with pytest.raises(BiasError, match="no such file"):
        bias.read_gate_table(tmp_path / "dac_vba.txt")


# ------------------------------------------------------------------
# doubled aux width on the real DAC's codes
# ------------------------------------------------------------------

MAP = {"vba": np.array([0.40, 0.45, 0.50]), "code_ua": np.array([20.0, 50.0, 120.0])}


def test_stand_in_levels_by_hand():
    # 0.425 V lies halfway between 20 and 50 uA, 0.48 V at 0.6 of 50 to 120 uA
    assert bias.stand_in_levels([0.425, 0.48], MAP, "tt") == pytest.approx([35.0, 92.0])


@pytest.mark.parametrize("vba", [[0.399, 0.45], [0.45, 0.501]], ids=["below", "above"])
def test_stand_in_levels_outside_the_characterised_bias_fail(vba):
    with pytest.raises(BiasError, match="leaves the characterised"):
        bias.stand_in_levels(vba, MAP, "tt")
