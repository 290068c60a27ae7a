# ------------------------------------------------------------------
# test_sourceres.py  source resistance of the stage's devices
# ------------------------------------------------------------------

import pytest

from darsize import cli, sourceres
from darsize.rcview import RcViewError

# two main fingers with sources vss__s1 and vss__s2 on 2 ohm each to a
# strap vss__a, 1 ohm from the strap to the pin; one aux finger with its
# source vss__s3 on 4 ohm to vss__b, 0.5 ohm from there to the strap; a
# bias device on vss that is neither; a resistor of another net
NETLIST = """\
* ds_preamp, extracted by Magic
.subckt ds_preamp in out vdd vss
X0 out__d1 xstage_gm__g1 vss__s1 vss__w sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X1 vss__s2 xstage_gm__g2 out__d2 vss__w sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X2 out__d3 xstage_ga vss__s3 vss__w sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X3 xbias_mx xbias_mg vss__s4 vss__w sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=1
X4 xstage_gm vss__w sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw0 vss__s1 vss__a 2.0
Rw1 vss__s2 vss__a 2.0
Rw2 vss__a vss 1.0
Rw3 vss__s3 vss__b 4.0
Rw4 vss__b vss__a 0.5
Rw5 vss__s4 vss 7.0
Rw6 vss__w vss 100.0
Rw7 out out__d1 3.0
C0 vss__a out__d1 1e-15
.ends ds_preamp
"""


def test_hand_calculation():
    # main: 0.5 A a finger, 2 ohm each, 1 A through 1 ohm: 1 + 0.5 * 2
    # common: no current past the strap toward the aux source: 1 ohm
    # aux: 4 + 0.5 + 1
    found = sourceres.resistances(NETLIST)
    assert found["main"] == pytest.approx(2.0, rel=1e-12)
    assert found["common"] == pytest.approx(1.0, rel=1e-12)
    assert found["aux"] == pytest.approx(5.5, rel=1e-12)


def test_terminals_are_drain_or_source_on_vss_only():
    _, terminals = sourceres.network(NETLIST)
    assert terminals == {"main": ["vss__s1", "vss__s2"], "aux": ["vss__s3"]}


def test_common_resistance_is_reciprocal():
    swapped = sourceres.resistances(NETLIST, {"aux": "xstage_ga", "main": "xstage_gm"})
    assert swapped["common"] == pytest.approx(1.0, rel=1e-12)


def test_a_source_just_past_a_strap_adds_its_ohms():
    found = sourceres.resistances(NETLIST.replace("Rw3 vss__s3 vss__b 4.0",
                                                  "Rw3 vss__s3 vss__b 4.01"))
    assert found["aux"] == pytest.approx(5.51, rel=1e-12)
    assert found["main"] == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "one .subckt"),
    (NETLIST.replace("in out vdd vss", "in out vdd"), "vss is not a port"),
    (NETLIST.replace("Rw2 vss__a vss 1.0", "Rw2 vss__a vss 1,0"), "unreadable value"),
    (NETLIST.replace("Rw2 vss__a vss 1.0", "Rw2 vss__a vss 0"), "not a positive"),
    (NETLIST.replace("Rw2 vss__a vss 1.0", "Rw2 vss__a vss"), "two nodes and a value"),
    (NETLIST.replace("C0 vss__a", "+ vss__a"), "continuation"),
    (NETLIST.replace("xstage_ga vss__s3", "xstage_gx vss__s3"), "no aux device"),
    # the strap cut from the pin: the main and aux sources float
    (NETLIST.replace("Rw2 vss__a vss 1.0", "Rw2 vss__a out 1.0"), "reach the pin"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(RcViewError, match=message):
        sourceres.resistances(text)


def test_command_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "ds_preamp.spice"
    path.write_text(NETLIST)
    assert sourceres.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "main_own_ohm = 2.0000" in out and "aux_own_ohm = 5.5000" in out
    assert "common_ohm = 1.0000" in out


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["sourceres", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "darsize sourceres" in capsys.readouterr().err
