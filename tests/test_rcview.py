# ------------------------------------------------------------------
# test_rcview.py  the RC stand-in netlist and its null check
# ------------------------------------------------------------------

import pytest

from darsize import rcview
from darsize.rcview import RcViewError

# a block in the signoff's RC form: pieces NET__PIECE, wire resistors Rw,
# coupling capacitors Cw, devices X with their parameters
NETLIST = """\
* ds_preamp, extracted by Magic
.subckt ds_preamp in out vdd vss
X0 out__a1 in__b1 vss__c1 vss__c2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X1 vdd__d1 in__b2 vdd__d2 vdd__d3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X2 in__b2 vss__c1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw0 in in__b1 2.5
Rw1 in__b1 in__b2 1e4
Rw2 vss vss__c1 0.0024
Rw3 vss__c1 vss__c2 1.000001e4
Rw4 vdd vdd__d1 12.0
Rw5 vdd__d1 vdd__d2 7e12
Rw6 out out__a1 3.0
Rw7 vss vss__c2 5.0
Cw0 in__b1 vss__c1 1e-15
Cw1 vdd__d1 vdd__d2 2e-16
Cw2 vdd__d3 out__a1 3e-16
Cw3 in__b1 out__a1 1e-17
Cw4 in__b2 out__a1 9.99999e-18
.ends ds_preamp
"""


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------
# stand-in
# ------------------------------------------------------------------

def test_joins_the_supply_and_leaves_out_the_extremes():
    text, counts = rcview.stand_in(NETLIST)
    lines = lines_of(text)
    # every piece of vdd is the pin's node, inside a device and a capacitor
    assert "X1 vdd in__b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1" in lines
    assert "Cw2 vdd out__a1 3e-16" in lines
    # a resistor or a capacitor with both ends on vdd is gone
    assert not any(line.startswith(("Rw4", "Rw5", "Cw1")) for line in lines)
    # 10 kohm is kept, just past it is left out; 10 aF is kept, just under
    # it is left out
    assert "Rw1 in__b1 in__b2 1e4" in lines
    assert not any(line.startswith("Rw3") for line in lines)
    assert "Cw3 in__b1 out__a1 1e-17" in lines
    assert not any(line.startswith("Cw4") for line in lines)
    # the rest as written
    assert "Rw2 vss vss__c1 0.0024" in lines
    assert "X0 out__a1 in__b1 vss__c1 vss__c2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5" in lines
    assert "X2 in__b2 vss__c1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in lines
    assert counts == {"joined": 3, "opened": 1, "kept": 5, "dropped": 1}


def test_a_netlist_without_pieces_is_kept_as_written():
    plain = ".subckt ds_preamp in out vdd vss\nX0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n" \
            "C0 in vss 1e-15\n.ends\n"
    assert rcview.stand_in(plain) == (plain, {"joined": 0, "opened": 0, "kept": 0,
                                              "dropped": 0})


@pytest.mark.parametrize("text, message", [
    ("", "one .subckt"),
    (NETLIST.replace(".ends ds_preamp\n", ""), "one .subckt"),
    (NETLIST + NETLIST, "one .subckt"),
    (NETLIST.replace("in out vdd vss", "in out vss"), "vdd is not a port"),
    (NETLIST.replace("Rw2 vss vss__c1 0.0024", "Rw2 vss vss__c1 2.4m"), "unreadable value"),
    (NETLIST.replace("Rw2 vss vss__c1 0.0024", "Rw2 vss vss__c1 nan"), "not a positive"),
    (NETLIST.replace("Rw2 vss vss__c1 0.0024", "Rw2 vss vss__c1"), "two nodes and a value"),
    (NETLIST.replace("Cw0 in__b1", "+ in__b1"), "continuation"),
    (NETLIST.replace("Cw0 in__b1 vss__c1 1e-15", "L0 in__b1 vss__c1 1e-9"), "does not read"),
    (NETLIST.replace("X2 in__b2 vss__c1 sky130", "X2 sky130"), "no terminal"),
    # a piece on opened resistors only would float
    (NETLIST.replace("Rw7 vss vss__c2 5.0", "Rw7 vss vss__c2 2e4"), "no resistor up to 10000 ohm is left at vss__c2$"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(RcViewError, match=message):
        rcview.stand_in(text)


# ------------------------------------------------------------------
# null check
# ------------------------------------------------------------------

def test_null_just_inside_and_just_past_half_a_code():
    assert "0.49 codes apart" in rcview.null_line((11.49, [11, 12]), (11.0, [11, 12]))
    with pytest.raises(RcViewError, match="0.51 codes apart .*does not hold the null"):
        rcview.null_line((11.51, [12, 11]), (11.0, [11, 12]))


@pytest.mark.parametrize("full, stand", [(11.34, 11.25), (11.25, 11.34)])
def test_null_shift_in_both_orders(full, stand):
    shift, end = rcview.null_shift((full, [11, 12]), (stand, [11, 12]))
    assert shift == pytest.approx(0.09) and end is None


@pytest.mark.parametrize("full, stand", [(3.8, 4.4), (4.4, 3.8)])
def test_null_past_half_a_code_in_both_orders(full, stand):
    with pytest.raises(RcViewError, match="0.60 codes apart"):
        rcview.null_line((full, [4, 3]), (stand, [4, 3]))


def test_null_past_the_same_end_on_both():
    assert rcview.null_line((None, [15, 14]), (None, [15, 14])) == \
        "* RC stand-in: aux null past code 15 on both netlists"


@pytest.mark.parametrize("full, stand, message", [
    ((None, [15, 14]), (None, [0, 1]), "past code 15 on the full RC netlist and past code 0"),
    ((None, [15, 14]), (14.8, [15, 14]), "on the stand-in only"),
    ((14.8, [15, 14]), (None, [15, 14]), "on the full RC netlist only"),
    ((float("nan"), [11, 12]), (11.0, [11, 12]), "not a number"),
    ((11.0, [11, 12]), ("11", [11, 12]), "not a number"),
])
def test_nulls_that_cannot_be_compared_fail(full, stand, message):
    with pytest.raises(RcViewError, match=message):
        rcview.null_line(full, stand)
