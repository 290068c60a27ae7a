# ------------------------------------------------------------------
# test_twotone_spice.py  IM3 figures against an ngspice cubic
# ------------------------------------------------------------------

import pytest

from darsize import spice, twotone
from darsize.twotone import TwoToneError

F1    = 190e6
F2    = 200e6
STEP  = 10e-12
START = 500e-9
STOP  = 600e-9
AMP   = 0.02

# ngspice evaluates x^3 and pow(x, 3) as |x|^3, which is even and gives
# no IM3 at all, so the cube is written as a product.
DECK = """\
* behavioural cubic two-tone run
* ------------------------------------------------------------------
* cubic.sp  two tones through y = a1 x + a3 x^3
* ------------------------------------------------------------------

.param a1 = {a1} a3 = {a3}

* two tones in series
vs1   s1    0     sin(0 {amp} {f1})
vs2   x     s1    sin(0 {amp} {f2})

* cubic stage and load
by    y     0     v = a1*v(x) + a3*v({sense})*v({sense})*v({sense})
rload y     0     50

.options reltol=1e-6 interp
.control
tran {step} {stop} {start}
wrdata wave.txt v(y)
quit
.endc

.end
"""


def measure(folder, a1, a3, sense="x"):
    deck = folder / "cubic.sp"
    deck.write_text(DECK.format(a1=a1, a3=a3, sense=sense, amp=AMP, f1=F1, f2=F2,
                                step=STEP, stop=STOP, start=START))
    spice.run_ngspice(deck, folder)
    time, value = twotone.read_wave(folder / "wave.txt")
    samples     = twotone.window(time, value, START, STOP, STEP)
    return twotone.im3(samples, STEP, F1, F2)


# ------------------------------------------------------------------
# cubic
# ------------------------------------------------------------------

@pytest.mark.parametrize("a1, a3, phase", [(1.0,   2.0,   0.0),
                                           (1.0,  -2.0, 180.0),
                                           (-3.0, -2.0,   0.0),
                                           (-3.0,  2.0, 180.0)])
def test_cubic_matches_closed_form(tmp_path, a1, a3, phase):
    got  = measure(tmp_path, a1, a3)
    tone = twotone.dbm(abs(a1 * AMP + 9 / 4 * a3 * AMP ** 3))
    im3  = twotone.dbm(3 / 4 * abs(a3) * AMP ** 3)

    assert got["tone1_dbm"] == pytest.approx(tone, abs=0.05)
    assert got["tone2_dbm"] == pytest.approx(tone, abs=0.05)
    assert got["im3l_dbm"]  == pytest.approx(im3, abs=0.1)

    # opposite signs land on either end of the wrap
    assert abs(got["im3l_phase_deg"]) == pytest.approx(phase, abs=5.0)


def test_linear_stage_floor(tmp_path):
    got = measure(tmp_path, 1.0, 0.0)
    assert got["im3l_dbc"] <= -100.0


# ------------------------------------------------------------------
# failed runs
# ------------------------------------------------------------------

def test_unknown_node_gives_no_figures(tmp_path):
    # ngspice exits 0 here, so the missing wave file is what fails
    with pytest.raises((RuntimeError, TwoToneError)):
        measure(tmp_path, 1.0, 2.0, sense="nowhere")
