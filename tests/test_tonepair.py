# ------------------------------------------------------------------
# test_tonepair.py  tone-pair runs: window, parts, picks and report
# ------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from darsize import tonepair
from darsize.tonepair import TonePairError


# ------------------------------------------------------------------
# coherent window
# ------------------------------------------------------------------

def test_window_of_the_table_pair_by_hand():
    # gcd(190, 200) MHz = 10 MHz, so 100 ns holds 19 and 20 cycles; 100 ns
    # is 5,000 steps of 20 ps
    assert tonepair.coherent_window(190e6, 200e6, 20e-12, 2e-6) == pytest.approx(100e-9, rel=1e-12)


def test_window_grows_to_whole_steps_by_hand():
    # 100 ns is 3,333.3 steps of 30 ps; three times it, 300 ns, is 10,000
    # steps and holds 57 and 60 cycles
    assert tonepair.coherent_window(190e6, 200e6, 30e-12, 2e-6) == pytest.approx(300e-9, rel=1e-12)


def test_window_of_a_half_megahertz_grid():
    # 194.5 and 195.5 MHz: gcd 0.5 MHz, 2 us
    assert tonepair.coherent_window(194.5e6, 195.5e6, 20e-12, 2e-6) == pytest.approx(2e-6, rel=1e-12)


def test_window_just_past_the_run_length_fails():
    with pytest.raises(TonePairError, match="no whole window within the run length"):
        tonepair.coherent_window(194.5e6, 195.5e6, 20e-12, 1.999e-6)


def test_pair_with_no_whole_window_fails_clearly():
    # gcd(194.3, 195.7) MHz = 0.1 MHz: 10 us, five times the run length
    with pytest.raises(TonePairError, match=r"shortest .* is 1e-05 s"):
        tonepair.coherent_window(194.3e6, 195.7e6, 20e-12, 2e-6)


@pytest.mark.parametrize("f1, f2", [(200e6, 190e6), (200e6, 200e6), (100e6, 200e6), (50e6, 200e6)])
def test_tones_in_the_wrong_order_or_without_a_lower_product_fail(f1, f2):
    with pytest.raises(TonePairError):
        tonepair.coherent_window(f1, f2, 20e-12, 2e-6)


@pytest.mark.parametrize("bad", [float("nan"), -190e6, 0.0, True, "190e6", None])
def test_garbled_frequency_fails(bad):
    with pytest.raises(TonePairError):
        tonepair.coherent_window(bad, 200e6, 20e-12, 2e-6)


def test_products_above_half_the_sample_rate_fail():
    with pytest.raises(TonePairError, match="half the sample rate"):
        tonepair.coherent_window(4.0e9, 4.5e9, 100e-12, 2e-6)


def test_accuracy_keeps_the_pre_roll():
    settled = tonepair.accuracy_at({"start_s": 500e-9, "stop_s": 600e-9, "step_s": 20e-12,
                                    "reltol": 1e-6}, 2e-6)
    assert settled["start_s"] == 500e-9
    assert settled["stop_s"] == pytest.approx(2.5e-6, rel=1e-12)


# ------------------------------------------------------------------
# parts and picks
# ------------------------------------------------------------------

def test_parts_along_the_aux_off_phasor():
    off = cmath.rect(2.0, math.radians(30.0))
    in_phase, quadrature = tonepair.parts(off, cmath.rect(0.5, math.radians(120.0)))
    assert in_phase == pytest.approx(0.0, abs=1e-12)
    assert quadrature == pytest.approx(0.5)
    in_phase, quadrature = tonepair.parts(off, cmath.rect(0.5, math.radians(210.0)))
    assert in_phase == pytest.approx(-0.5)
    assert quadrature == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("off", [0.0, complex("nan")])
def test_parts_of_a_zero_or_garbled_reference_fail(off):
    with pytest.raises(TonePairError):
        tonepair.parts(off, 1.0)


def test_null_between_two_codes():
    off = 1.0 + 0.0j
    null = tonepair.null_of(off, {6: -0.2 + 0.01j, 5: 0.2 + 0.03j})
    assert null["code"] == pytest.approx(5.5)
    assert null["quadrature"] == pytest.approx(0.02)
    assert tonepair.null_of(off, {5: 0.2j + 0.1, 6: 0.05}) is None


def figures(dbm, phasor):
    return {"im3l_dbm": dbm, "im3l_phasor": phasor, "tone1_dbm": -32.0}


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_best_code_is_the_least_in_either_order(order):
    off = figures(-80.0, 10 ** (-9.0) + 0j)
    runs = {5: figures(-100.0, 1e-5 + 1e-6j), 6: figures(-110.0, -1e-6 + 2e-6j)}
    result = tonepair.figures_of(off, {code: runs[code] for code in order})
    assert result["best_code"] == 6
    assert result["suppression_db"] == pytest.approx(30.0)


def test_quadrature_floor_from_the_null():
    # aux off at amplitude 1 V (10 dBm by the phasor's scale); quadrature
    # 0.01 V at the null: a floor of 40 dB
    off = figures(10.0, 1.0 + 0j)
    runs = {5: figures(0.0, 0.1 + 0.01j), 6: figures(0.0, -0.1 + 0.01j)}
    result = tonepair.figures_of(off, runs)
    assert result["null_code"] == pytest.approx(5.5)
    assert result["quadrature_floor_db"] == pytest.approx(40.0)


def test_no_full_run_fails():
    with pytest.raises(Exception):
        tonepair.figures_of(figures(-80.0, 1.0), {})


# ------------------------------------------------------------------
# study points, flow and report
# ------------------------------------------------------------------

STUDY = {"tonepair": {"longest_window_s": 2e-6,
                      "study": {"centre_mhz": 195, "spacing_mhz": 10,
                                "spacings_mhz": [1, 2, 5, 10, 20],
                                "centres_mhz": [100, 150, 195, 250]}}}


def test_study_points_are_centred_and_each_once():
    pairs = tonepair.study_pairs(STUDY)
    assert len(pairs) == 8
    assert pairs[0] == (194.5e6, 195.5e6)
    assert (190e6, 200e6) in pairs
    assert pairs[-1] == (245e6, 255e6)


def test_study_without_its_table_fails():
    with pytest.raises(TonePairError, match="tonepair.study"):
        tonepair.study_pairs({"tonepair": {"longest_window_s": 2e-6}})
    with pytest.raises(TonePairError, match="longest_window_s"):
        tonepair.plan({"twotone": {}}, 190e6, 200e6)


def fake_data():
    data = {"twotone": {"f1_hz": 190e6, "f2_hz": 200e6,
                        "coarse": {"reltol": 1e-4, "step_s": 100e-12, "start_s": 500e-9,
                                   "stop_s": 600e-9, "codes": [0, 5, 10, 15]},
                        "full": {"reltol": 1e-6, "step_s": 20e-12, "start_s": 500e-9,
                                 "stop_s": 600e-9}}}
    data.update(STUDY)
    return data


def test_flow_keeps_the_codes_next_to_the_crossing(monkeypatch, tmp_path):
    # IM3L along the aux-off phasor falls by 0.1 a code from 0.96 and crosses
    # zero at code 9.6: the full runs take codes 9 and 10, code 10 the least
    # (in-phase -0.04 against 0.06), quadrature 0.001 at both
    seen = []

    def run(data, head, case, accuracy, folder):
        seen.append((case, accuracy["step_s"], accuracy["stop_s"]))
        value = 1.0 if case is None else 0.96 - 0.1 * case + 0.001j
        return {"im3l_dbm": tonepair.dbm_of(abs(value)), "im3l_phasor": value,
                "tone1_dbm": -32.0}

    monkeypatch.setattr(tonepair, "one_run", run)
    pair = (194e6, 196e6)
    result = tonepair.run_pairs(fake_data(), "", [pair], tmp_path, jobs=1)[pair]
    full = [(case, stop) for case, step, stop in seen if step == 20e-12]
    assert sorted(case for case, _ in full if case is not None) == [9, 10]
    assert all(stop == pytest.approx(1e-6) for _, stop in full)
    assert result["best_code"] == 10
    assert result["window_s"] == pytest.approx(500e-9)
    assert result["quadrature_floor_db"] == pytest.approx(60.0, abs=0.01)


def test_table_and_plot_are_written(tmp_path):
    data = fake_data()
    results = {}
    for k, pair in enumerate(tonepair.study_pairs(data)):
        results[pair] = {"suppression_db": 30.0 - k, "best_code": 5, "off_im3l_dbm": -80.0,
                         "best_im3l_dbm": -110.0 + k, "in_phase": 1e-6 * (k - 3),
                         "quadrature": 1e-6, "quadrature_floor_db": 40.0, "window_s": 1e-7,
                         "tone1_dbm": -32.0, "null_code": None, "im3l_by_code": {5: -110.0}}
    text = tonepair.table(data, results, "darsize tonestudy", "abc1234")
    assert "commit abc1234" in text and "darsize tonestudy" in text
    # the 190/200 row is the reference: 30 - 3 = 27 dB, so the first row reads +3
    assert "     - +3.00" in text
    path = tonepair.plot(data, results, tmp_path / "study.png", "abc1234")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def write_run(folder, im3l, f1=190e6, f2=200e6):
    """A wave file of two tones of 0.2 V and a lower IM3 phasor im3l, over
    the full runs' window from 500 to 600 ns at 20 ps."""
    folder.mkdir(parents=True)
    time = 500e-9 + np.arange(5001) * 20e-12
    wave = (0.2 * np.cos(2 * np.pi * f1 * time) + 0.2 * np.cos(2 * np.pi * f2 * time)
            + abs(im3l) * np.cos(2 * np.pi * (2 * f1 - f2) * time + np.angle(im3l)))
    np.savetxt(folder / "twotone_0.txt", np.column_stack([time, wave]))


def test_collect_reads_the_full_runs(tmp_path):
    # aux off 10 uV; code 5 +1 uV in phase, 0.5 uV in quadrature; code 6
    # -2 uV in phase: code 5 is the best, 20 log(10 / 1.118) = 19.03 dB
    base = tmp_path / "190_200"
    write_run(base / "full_off", 10e-6)
    write_run(base / "full_code5", 1e-6 + 0.5e-6j)
    write_run(base / "full_code6", -2e-6 + 0.5e-6j)
    data = fake_data()
    pair = (190e6, 200e6)
    result = tonepair.collect_pairs(data, [pair], tmp_path)[pair]
    assert result["best_code"] == 5
    assert result["suppression_db"] == pytest.approx(19.03, abs=0.01)
    assert result["quadrature"] / result["in_phase"] == pytest.approx(0.5, rel=1e-3)
    assert result["null_code"] == pytest.approx(5 + 1 / 3, abs=1e-3)


def test_collect_without_an_aux_off_run_fails(tmp_path):
    write_run(tmp_path / "190_200" / "full_code5", 1e-6)
    with pytest.raises(TonePairError, match="no full aux-off run"):
        tonepair.collect_pairs(fake_data(), [(190e6, 200e6)], tmp_path)


def test_collect_of_a_garbled_run_folder_fails(tmp_path):
    write_run(tmp_path / "190_200" / "full_off", 10e-6)
    write_run(tmp_path / "190_200" / "full_codeX", 1e-6)
    with pytest.raises(TonePairError, match="not a run folder"):
        tonepair.collect_pairs(fake_data(), [(190e6, 200e6)], tmp_path)


# ------------------------------------------------------------------
# a sign-off run's model header in place of a corner's models
# ------------------------------------------------------------------

def test_sample_header_and_netlist_make_the_head(tmp_path):
    from darsize import cli
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=7\n.temp 27\n.param vdd=0.8\n")
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt ds_preamp in out\n.ends\n")
    head = cli.sample_head(header, netlist)
    assert head.index(".option seed=7") < head.index(".subckt ds_preamp")


@pytest.mark.parametrize("text, message", [(None, "no such file"),
                                           ("* tt\n.param vdd=0.8\n", "not a model header")])
def test_sample_header_missing_or_garbled_fails(tmp_path, text, message):
    from darsize import cli
    header = tmp_path / "header.spice"
    if text is not None:
        header.write_text(text)
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt ds_preamp in out\n.ends\n")
    with pytest.raises(RuntimeError, match=message):
        cli.sample_head(header, netlist)
