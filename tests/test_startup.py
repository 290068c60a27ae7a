# ------------------------------------------------------------------
# test_startup.py  gate bias settling after the supply ramp
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from darsize import post
from darsize.post import PostError

BAND    = 2e-3
VBM     = 0.62
VBA     = 0.48
STEPS_S = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-6


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

def approach(time, final, tau):
    return final * (1 - np.exp(-time / tau))


def write_run(folder, time, vbm, vba, finals=(VBM, VBA), names=("vbm", "vba")):
    # laid out as echo and wrdata write them
    (folder / "startup_dc.txt").write_text(f"vbm vba\n{finals[0]!r} {finals[1]!r}\n")
    lines = [" ".join(("time",) + names)]
    lines += [f" {t:.8e}  {m:.8e}  {a:.8e} " for t, m, a in zip(time, vbm, vba)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    return folder


def two_approaches(folder, tau_vbm, tau_vba):
    time = np.linspace(0, 10e-6, 10001)
    return write_run(folder, time, approach(time, VBM, tau_vbm), approach(time, VBA, tau_vba))


def run_main(argv, capsys):
    try:
        code = post.main(argv)
    except SystemExit as error:
        code = error.code
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------
# settling of single waves
# ------------------------------------------------------------------

# V = 0.8 V and tau = 1 us: the wave is 2 mV short at tau ln(0.8 / 2e-3),
# ln 400 = 5.99146, so 5.99146 us.
def test_exponential_matches_hand_figure():
    time     = np.linspace(0, 12e-6, 12001)
    settling = post.settle_us(time, [approach(time, 0.8, 1e-6)], [0.8])
    assert settling.settled
    assert settling.us == pytest.approx(5.99146, rel=2e-3)


# In band by 1 us, out again at 3 us by 5 mV, back at 4 us: the exit
# crosses 2 mV at 3 + 3 / 5 = 3.6 us.
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_late_exit_sets_the_figure(sign):
    wave = np.array([0, 0.599, 0.6, 0.6 + sign * 5e-3, 0.6, 0.6005, 0.6])
    settling = post.settle_us(STEPS_S, [wave], [0.6])
    assert settling.settled
    assert settling.us == pytest.approx(3.6, abs=1e-9)


# Settled by the first step, the crossing at 0.598 / 0.6 = 0.996667 us,
# then one excursion at 4 us. At 1.9 mV it stays in the band; at 2.1 mV
# the exit at 4 + 0.1 / 2.1 = 4.047619 us sets the figure.
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("excursion, want", [(1.9e-3, 0.996667), (2.1e-3, 4.047619)],
                         ids=["inside", "outside"])
def test_last_excursion_at_the_band(sign, excursion, want):
    wave = np.array([0, 0.6, 0.6, 0.6, 0.6 + sign * excursion, 0.6, 0.6])
    settling = post.settle_us(STEPS_S, [wave], [0.6])
    assert settling.settled
    assert settling.us == pytest.approx(want, abs=1e-6)


def test_wave_always_in_band_gives_zero():
    wave = np.array([0.6, 0.601, 0.599, 0.602, 0.598, 0.6, 0.6])
    settling = post.settle_us(STEPS_S, {"vbm": wave}, {"vbm": 0.6})
    assert settling.settled
    assert settling.us == 0.0


@pytest.mark.parametrize("off", [2.1e-3, -2.1e-3, 0.05])
def test_wave_ending_outside_does_not_settle(off):
    wave = np.array([0, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6 + off])
    settling = post.settle_us(STEPS_S, {"vbm": wave, "vba": np.full(7, 0.4)},
                              {"vbm": 0.6, "vba": 0.4})
    assert not settling.settled
    assert settling.us == pytest.approx(6.0)
    assert settling.last == "vbm"


# ------------------------------------------------------------------
# the bias that settles last, in both orders
# ------------------------------------------------------------------

# Hand figures tau ln(V / 2 mV): vbm 1 us ln 310 = 5.73657 us, and
# vba 0.5 us ln 240 = 2.74040 us; swapped, vbm 0.5 us ln 310 = 2.86829 us
# and vba 1 us ln 240 = 5.48064 us.
@pytest.mark.parametrize("tau_vbm, tau_vba, last, want", [
    (1e-6,   0.5e-6, "vbm", 5.73657),
    (0.5e-6, 1e-6,   "vba", 5.48064),
], ids=["vbm_last", "vba_last"])
def test_last_bias_is_named(tmp_path, capsys, tau_vbm, tau_vba, last, want):
    folder   = two_approaches(tmp_path, tau_vbm, tau_vba)
    time, waves, finals = post.read_startup(folder)
    settling = post.settle_us(time, waves, finals)
    assert settling.settled
    assert settling.last == last
    assert settling.us == pytest.approx(want, rel=2e-3)
    assert settling.us == max(settling.waves.values())

    code, out, err = run_main(["startup", str(folder)], capsys)
    assert code == 0
    assert err == ""
    lines = out.splitlines()
    assert lines[0] == f"settle_us = {settling.us:.6g}"
    assert lines[1].startswith(f"* {last} settled last")
    assert len(lines) == 2


# ------------------------------------------------------------------
# refused inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("time, waves, finals, message", [
    ([0.0],                [[0.6]],                   [0.6],        "fewer than two"),
    ([0.0, 1e-6, 2e-6],    [[0.0, 0.6]],              [0.6],        "2 samples against 3"),
    ([0.0, 1e-6, 1e-6],    [[0.0, 0.6, 0.6]],         [0.6],        "rise strictly"),
    ([0.0, 2e-6, 1e-6],    [[0.0, 0.6, 0.6]],         [0.6],        "rise strictly"),
    ([0.0, 1e-6, np.nan],  [[0.0, 0.6, 0.6]],         [0.6],        "non-finite"),
    ([0.0, 1e-6, 2e-6],    [[0.0, np.inf, 0.6]],      [0.6],        "non-finite"),
    ([0.0, 1e-6, 2e-6],    [[0.0, 0.6, 0.6]],         [np.nan],     "non-finite"),
    ([0.0, 1e-6, 2e-6],    [[0.0, 0.6, 0.6]],         [0.6, 0.4],   "do not match"),
], ids=["one_sample", "length", "repeated_time", "falling_time", "nan_time", "inf_wave",
        "nan_final", "extra_final"])
def test_bad_waves_are_refused(time, waves, finals, message):
    with pytest.raises(PostError, match=message):
        post.settle_us(np.array(time), [np.array(wave) for wave in waves], finals)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def test_main_prints_settling(tmp_path, monkeypatch, capsys):
    time = STEPS_S
    vbm  = np.array([0, 0.3, 0.61, 0.615, VBM, VBM, VBM])
    vba  = np.array([0, 0.47, VBA, VBA, VBA, VBA, VBA])
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, time, vbm, vba,
                                                    names=("v(vbm)", "v(vba)"))))
    code, out, err = run_main(["startup", "--design", str(tmp_path / "absent.toml")], capsys)
    assert code == 0
    assert err == ""

    # vbm leaves the band last at 3 + 3 / 5 = 3.6 us; vba enters at
    # 1 + 8 / 10 = 1.8 us
    assert out.splitlines() == ["settle_us = 3.6",
                                "* vbm settled last, to its DC value 0.62 V (vba 1.8 us)"]


def unsettled(folder):
    write_run(folder, STEPS_S, np.full(7, VBM), np.array([0, 0.2, 0.4, 0.45, VBA, VBA, 0.47]))


def drop(name):
    def edit(folder):
        (folder / name).unlink()
    return edit


def edit_line(name, number, text):
    def edit(folder):
        path  = folder / name
        lines = path.read_text().splitlines()
        lines[number] = text
        path.write_text("\n".join(lines) + "\n")
    return edit


def append_line(name, text):
    def edit(folder):
        path = folder / name
        path.write_text(path.read_text() + text + "\n")
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop("startup.txt"),                                  "startup.txt: no such file"),
    (drop("startup_dc.txt"),                               "startup_dc.txt: no such file"),
    (edit_line("startup.txt", 3, " 3.0e-06  0.6x  0.4 "),  "line 4: .* is not a number"),
    (edit_line("startup.txt", 3, " 3.0e-06  0.6 "),        "line 4: 2 fields"),
    (edit_line("startup.txt", 0, "time vba vbm"),          "header"),
    (edit_line("startup_dc.txt", 1, "0.62"),               "line 2: 1 fields"),
    (edit_line("startup_dc.txt", 1, "0.62 abc"),           "is not a number"),
    (append_line("startup_dc.txt", "0.62 0.48"),           "2 rows, not one"),
    (edit_line("startup.txt", 3, " 1.0e-06  0.6  0.48 "),  "rise strictly"),
    (lambda folder: unsettled(folder),                     "did not settle: vba"),
], ids=["no_wave", "no_dc", "garbled_value", "short_row", "swapped_header", "short_dc",
        "garbled_dc", "two_dc_rows", "time_back", "unsettled"])
def test_broken_run_fails(tmp_path, capsys, edit, message):
    folder = two_approaches(tmp_path, 1e-6, 0.5e-6)
    edit(folder)
    code, out, err = run_main(["startup", str(folder)], capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("darsize post:")
    assert re.search(message, err)
