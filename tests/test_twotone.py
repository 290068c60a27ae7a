# ------------------------------------------------------------------
# test_twotone.py  coherent two-tone FFT and IM3 figures
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from darsize import twotone
from darsize.twotone import TwoToneError

F1    = 190e6
F2    = 200e6
STEP  = 10e-12
START = 500e-9
STOP  = 600e-9
COUNT = 10000
AMP   = 0.1
PHI1  = 30.0
PHI2  = -70.0


# ------------------------------------------------------------------
# signals
# ------------------------------------------------------------------

def cubic(a1, a3, count=COUNT):
    t = np.arange(count) * STEP
    x = (AMP * np.cos(2 * np.pi * F1 * t + np.radians(PHI1))
         + AMP * np.cos(2 * np.pi * F2 * t + np.radians(PHI2)))
    return a1 * x + a3 * x ** 3


def grid(lead=0, count=COUNT):
    # lead 1 starts the run one step after the window start
    return START + (lead + np.arange(count)) * STEP


def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{field:.15e}" if isinstance(field, float) else field
                                     for field in row) + "\n" for row in rows))
    return path


# ------------------------------------------------------------------
# cubic closed forms
# ------------------------------------------------------------------

@pytest.mark.parametrize("a1, a3, phase", [(10.0,  2.0,    0.0),
                                           (10.0,  -2.0, 180.0),
                                           (-10.0, -2.0,   0.0),
                                           (-10.0, 2.0,  180.0)])
def test_cubic_matches_closed_form(a1, a3, phase):
    got  = twotone.im3(cubic(a1, a3), STEP, F1, F2)
    tone = twotone.dbm(abs(a1 * AMP + 9 / 4 * a3 * AMP ** 3))
    im3  = twotone.dbm(3 / 4 * abs(a3) * AMP ** 3)

    assert got["tone1_dbm"] == pytest.approx(tone, abs=0.01)
    assert got["tone2_dbm"] == pytest.approx(tone, abs=0.01)
    assert got["im3l_dbm"]  == pytest.approx(im3, abs=0.01)
    assert got["im3h_dbm"]  == pytest.approx(im3, abs=0.01)
    assert got["im3l_dbc"]  == pytest.approx(im3 - tone, abs=0.01)

    # opposite signs land on either end of the wrap
    assert -180.0 <= got["im3l_phase_deg"] < 180.0
    assert abs(got["im3l_phase_deg"]) == pytest.approx(phase, abs=1e-6)


def test_tone_phase_is_cosine_reference():
    peak, phase = twotone.tone(cubic(1.0, 0.0), STEP, F1)
    assert peak  == pytest.approx(AMP, rel=1e-9)
    assert phase == pytest.approx(PHI1, abs=1e-6)


def test_dbm_closed_form():
    # P = peak^2 / (2 R), so -30 dBm into 50 ohm is a 10 mV peak
    peak = math.sqrt(2 * 50.0 * 1e-3 * 10 ** (-30 / 10))
    assert twotone.dbm(peak) == pytest.approx(-30.0, abs=0.01)
    assert twotone.dbm(0.02) == pytest.approx(10 * math.log10(0.02 ** 2 / 100 / 1e-3), abs=0.01)
    assert twotone.dbm(0.0)  == -math.inf


# ------------------------------------------------------------------
# limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1e-5, 2e-6, -2e-6])
def test_tone_off_bin_fails(offset):
    frequency = (19 + offset) / (COUNT * STEP)
    with pytest.raises(TwoToneError, match="whole bin"):
        twotone.tone(cubic(1.0, 0.0), STEP, frequency)


def test_tone_whole_bin_passes():
    peak, _ = twotone.tone(cubic(1.0, 0.0), STEP, 19 / (COUNT * STEP))
    assert peak == pytest.approx(AMP, rel=1e-9)


@pytest.mark.parametrize("lead", [0, 1])
def test_window_grid_may_start_one_step_late(lead):
    time    = grid(lead)
    samples = twotone.window(time, time * 1e9, START, STOP, STEP)
    assert samples.size == COUNT
    assert samples[0]   == pytest.approx((START + lead * STEP) * 1e9, rel=1e-12)


# ngspice's own time points hold the step but start the grid part of a
# step after the window start
@pytest.mark.parametrize("offset", [0.4, 0.999])
def test_window_takes_a_grid_offset_by_part_of_a_step(offset):
    time    = START + (offset + np.arange(COUNT + 2)) * STEP
    samples = twotone.window(time, np.arange(time.size, dtype=float), START, STOP, STEP)
    assert samples.size == COUNT
    assert samples[0] == 0.0


def test_window_with_a_shortened_step_inside_fails():
    # the truncation error cut one step in the middle of the window
    time = START + np.arange(COUNT + 2) * STEP
    time[COUNT // 2:] -= 0.3 * STEP
    with pytest.raises(TwoToneError, match="not uniform"):
        twotone.window(time, time, START, STOP, STEP)


def cut_and_regrown(count=COUNT + 4, at=COUNT // 3):
    # ngspice cut one step by 8 for convergence and doubled it back: three
    # short steps of 1/8, 1/4 and 1/2, then the fixed step again
    steps = np.full(count, 1.0)
    steps[at:at + 3] = (0.125, 0.25, 0.5)
    return START + np.concatenate(([0.0], np.cumsum(steps))) * STEP


def test_shortened_steps_by_hand():
    assert twotone.shortened(cut_and_regrown(), START, STOP, STEP) == 3
    assert twotone.shortened(grid(0, COUNT + 2), START, STOP, STEP) == 0


def test_resampled_window_holds_a_ramp_on_the_grid():
    time = cut_and_regrown()
    samples = twotone.window(time, 2.0 * time, START, STOP, STEP, resample=True)
    assert samples.size == COUNT
    assert samples == pytest.approx(2.0 * (START + np.arange(COUNT) * STEP), rel=1e-12)


def test_resampled_window_of_a_short_run_fails():
    time = cut_and_regrown(count=COUNT - 2)
    with pytest.raises(TwoToneError, match="ends before"):
        twotone.window(time, time, START, STOP, STEP, resample=True)


def test_window_skips_earlier_samples():
    time    = np.arange(60000 + COUNT) * STEP
    samples = twotone.window(time, np.arange(time.size, dtype=float), START, STOP, STEP)
    assert samples.size == COUNT
    assert samples[0]   == 50000


@pytest.mark.parametrize("extra", [0.5, 2e-6])
def test_window_not_whole_steps_fails(extra):
    time = grid()
    with pytest.raises(TwoToneError, match="whole number of steps"):
        twotone.window(time, time, START, STOP + extra * STEP, STEP)


@pytest.mark.parametrize("lead", [0, 1])
def test_run_ending_one_sample_short_fails(lead):
    time = grid(lead, COUNT - 1)
    with pytest.raises(TwoToneError, match="ends before"):
        twotone.window(time, time, START, STOP, STEP)


def test_run_starting_two_steps_late_fails():
    time = grid(2)
    with pytest.raises(TwoToneError, match="no sample at the window start"):
        twotone.window(time, time, START, STOP, STEP)


def test_non_uniform_samples_fail():
    time = grid()
    time[COUNT // 2] += 2e-3 * STEP
    with pytest.raises(TwoToneError, match="not uniform"):
        twotone.window(time, time, START, STOP, STEP)


@pytest.mark.parametrize("f1, f2", [(F2, F2), (F2, F1), (0.0, F2), (-F1, F2)])
def test_tone_order_fails(f1, f2):
    with pytest.raises(TwoToneError, match="0 < f1 < f2"):
        twotone.im3(cubic(1.0, 0.1), STEP, f1, f2)


# ------------------------------------------------------------------
# wave files
# ------------------------------------------------------------------

def test_wave_file_round_trip(tmp_path):
    time  = np.arange(60000 + COUNT) * STEP
    value = 10.0 * np.cos(2 * np.pi * F1 * time)
    path  = write_wave(tmp_path / "twotone_load.txt", zip(time.tolist(), value.tolist()))

    times, values = twotone.read_wave(path)
    samples       = twotone.window(times, values, START, STOP, STEP)
    peak, phase   = twotone.tone(samples, STEP, F1)
    assert peak  == pytest.approx(10.0, rel=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rows, message", [
    ([(0.0, 1.0), (STEP, "abc")],        "abc"),
    ([(0.0,), (STEP,)],                  "no column 1"),
    ([(0.0, 1.0), (STEP, "nan")],        "non-finite"),
    ([(0.0, 1.0), (STEP, "inf")],        "non-finite"),
], ids=["non_number", "one_column", "nan", "inf"])
def test_broken_wave_fails(tmp_path, rows, message):
    path = write_wave(tmp_path / "twotone_load.txt", rows)
    with pytest.raises(TwoToneError, match=message):
        twotone.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(TwoToneError, match="no such file"):
        twotone.read_wave(tmp_path / "twotone_load.txt")
