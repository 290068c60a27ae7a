# ------------------------------------------------------------------
# test_noise.py  noise figure, table checks and breakdown
# ------------------------------------------------------------------

import math

import pytest

from darsize import design, noise, spice
from darsize.noise import NoiseError

Z0 = 50.0

DECK = """\
* matched attenuator noise run
* ------------------------------------------------------------------
* pad.sp  {loss} dB {shape} pad between 50 ohm ports
* ------------------------------------------------------------------

* source and noiseless load
vsrc   s     0     dc 0 ac 1
rsrc   s     in    50
rload  out   0     50    noisy=0

* pad
{pad}

.control
noise v(out) vsrc lin 1 200meg 200meg 1
setplot noise1
print all
.endc

.end
"""

LOG = """\
No. of Data Rows : 1
frequency = 2.000000e+08
inoise_spectrum = 2.112986e-09
onoise.m.x1.mn = 3.000000e-10
onoise.m.x1.mn.id = 2.990000e-10
onoise.m.x1.mn.1overf = 2.449490e-11
onoise_r1 = 1.000000e-10
onoise_r1_1overf = 0.000000e+00
onoise_r1_thermal = 1.000000e-10
onoise_rsrc = 2.000000e-10
onoise_rsrc_1overf = 0.000000e+00
onoise_rsrc_thermal = 2.000000e-10
onoise_spectrum = 3.741657e-10
"""


def pad(loss_db, shape):
    k = 10.0 ** (loss_db / 20.0)
    if shape == "pi":
        shunt  = Z0 * (k + 1) / (k - 1)
        series = Z0 * (k * k - 1) / (2 * k)
        lines  = [f"rp1    in    0     {shunt:.9g}",
                  f"rs1    in    out   {series:.9g}",
                  f"rp2    out   0     {shunt:.9g}"]
    else:
        series = Z0 * (k - 1) / (k + 1)
        shunt  = Z0 * 2 * k / (k * k - 1)
        lines  = [f"rs1    in    mid   {series:.9g}",
                  f"rp1    mid   0     {shunt:.9g}",
                  f"rs2    mid   out   {series:.9g}"]
    return "\n".join(lines)


def table(**powers):
    """A contribution table from noise powers, the total their sum."""
    values = {"onoise_" + name: math.sqrt(p) for name, p in powers.items()}
    values["onoise_spectrum"] = math.sqrt(sum(powers.values()))
    return values


# ------------------------------------------------------------------
# matched attenuator
# ------------------------------------------------------------------

@pytest.mark.parametrize("loss_db, shape", [(3.0, "pi"), (10.0, "pi"),
                                            (3.0, "tee"), (10.0, "tee")])
def test_attenuator_nf_is_its_loss(tmp_path, loss_db, shape):
    deck = tmp_path / "pad.sp"
    deck.write_text(DECK.format(loss=loss_db, shape=shape, pad=pad(loss_db, shape)))
    log = spice.run_ngspice(deck, tmp_path)
    contributions = noise.parse_noise(log)

    assert noise.nf_db(contributions) == pytest.approx(loss_db, abs=0.05)

    # device totals only, load left out
    resistors = {"rsrc", "rs1", "rp1", "rp2"} if shape == "pi" else {"rsrc", "rs1", "rp1", "rs2"}
    assert set(contributions) == {"onoise_spectrum"} | {"onoise_" + r for r in resistors}


# ------------------------------------------------------------------
# log parsing
# ------------------------------------------------------------------

def test_parse_drops_generators_of_both_name_forms():
    contributions = noise.parse_noise(LOG)
    assert contributions == {"onoise_m.x1.mn":   pytest.approx(3e-10),
                             "onoise_r1":        pytest.approx(1e-10),
                             "onoise_rsrc":      pytest.approx(2e-10),
                             "onoise_spectrum":  pytest.approx(3.741657e-10)}
    assert noise.nf_db(contributions) == pytest.approx(20 * math.log10(3.741657 / 2), abs=1e-6)


def test_parse_accepts_a_repeated_print():
    assert noise.parse_noise(LOG + LOG) == noise.parse_noise(LOG)


@pytest.mark.parametrize("text", [
    LOG.replace("onoise_rsrc = 2.000000e-10\n", ""),
    LOG.replace("onoise_spectrum = 3.741657e-10\n", ""),
    LOG.replace("onoise_r1 = 1.000000e-10", "onoise_r1 = 1.0000#0e-10"),
    LOG.replace("onoise_r1 = 1.000000e-10", "onoise_r1 ="),
    LOG.replace("onoise_r1 = 1.000000e-10", "onoise_r1 = nan"),
    LOG + "onoise_r1 = 1.100000e-10\n",
], ids=["no source", "no spectrum", "garbled value", "no value", "nan value",
        "conflicting repeat"])
def test_parse_rejects_broken_log(text):
    with pytest.raises(NoiseError):
        noise.parse_noise(text)


def test_parse_source_of_another_name():
    text = LOG.replace("onoise_rsrc", "onoise_rgen")
    with pytest.raises(NoiseError):
        noise.parse_noise(text)
    assert "onoise_rgen" in noise.parse_noise(text, source="rgen")


# ------------------------------------------------------------------
# sum of squares
# ------------------------------------------------------------------

@pytest.mark.parametrize("scale, good", [(1.0101, False), (1.0099, True),
                                         (0.9899, False), (0.9901, True)])
def test_sum_of_squares_limit(scale, good):
    contributions = table(rsrc=0.25, r1=0.75)
    contributions["onoise_spectrum"] /= math.sqrt(scale)
    if good:
        assert noise.nf_db(contributions) == pytest.approx(10 * math.log10(4 / scale))
    else:
        with pytest.raises(NoiseError):
            noise.nf_db(contributions)


@pytest.mark.parametrize("value", [None, 0.0, math.nan, math.inf])
def test_nf_rejects_bad_source(value):
    contributions = table(rsrc=0.25, r1=0.75)
    if value is None:
        del contributions["onoise_rsrc"]
    else:
        contributions["onoise_rsrc"] = value
    with pytest.raises(NoiseError):
        noise.nf_db(contributions)


def test_nf_rejects_missing_spectrum():
    contributions = table(rsrc=0.25, r1=0.75)
    del contributions["onoise_spectrum"]
    with pytest.raises(NoiseError):
        noise.nf_db(contributions)


# ------------------------------------------------------------------
# breakdown
# ------------------------------------------------------------------

STAGE = {"rsrc":                                        0.20,
         "m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt":   0.30,
         "m.xdut.xm1_2.msky130_fd_pr__nfet_01v8_lvt":   0.25,
         "m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt":    0.02,
         "r.xdut.xr1_1.x0.rbody":                       0.12,
         "r.xdut.xr2.x0.rbody":                         0.04,
         "m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt":   0.07}


@pytest.mark.parametrize("order", [1, -1])
def test_breakdown_sorted_and_whole(order):
    contributions = table(**dict(list(STAGE.items())[::order]))
    shares = noise.breakdown(contributions)

    assert sum(share for _, share in shares) == pytest.approx(100.0)
    assert [share for _, share in shares] == sorted((share for _, share in shares), reverse=True)
    got = dict(shares)
    assert got["main device"]         == pytest.approx(55.0)
    assert got["source"]              == pytest.approx(20.0)
    assert got["termination"]         == pytest.approx(12.0)
    assert got["aux device"]          == pytest.approx(7.0)
    assert got["gate bias resistors"] == pytest.approx(4.0)
    assert got["other"]               == pytest.approx(2.0)
    assert shares[0][0] == "main device"


def test_breakdown_predicate_groups():
    contributions = table(rsrc=0.6, r1=0.3, r2=0.1)
    shares = noise.breakdown(contributions, {"source":  ["rsrc"],
                                             "pad":     lambda name: name in ("r1", "r2")})
    assert shares == [("source", pytest.approx(60.0)), ("pad", pytest.approx(40.0))]


def test_breakdown_rejects_partial_table():
    contributions = table(rsrc=0.6, r1=0.4)
    del contributions["onoise_r1"]
    with pytest.raises(NoiseError):
        noise.breakdown(contributions)


# ------------------------------------------------------------------
# block deck
# ------------------------------------------------------------------

def test_block_deck_keeps_the_load_noiseless_and_sets_the_code():
    data = design.load_sized()
    deck = spice.render("noise.sp.j2", source="test", code=5, **data)

    assert "noisy=0" in deck.split("rload", 1)[1].splitlines()[0]
    assert f"noise v(load) vsrc lin 1 {data['sp']['f0_hz']} {data['sp']['f0_hz']} 1" in deck
    assert ("\nxdut   in out vdd 0 iref iptat bm0 bm1 bm2 bm3 ba0 ba1 ba2 ba3 auxen ds_preamp"
            in deck)
    # code 5 with auxen high: bits 0 and 2
    control = deck.split(".control", 1)[1]
    assert "alter vsauxen dc = 1" in control
    assert [line for line in control.splitlines() if line.startswith("alter vsba")] == [
        "alter vsba0 dc = 1", "alter vsba1 dc = 0", "alter vsba2 dc = 1", "alter vsba3 dc = 0"]


# ------------------------------------------------------------------
# groups of an extracted netlist
# ------------------------------------------------------------------

EXTRACTED = """.subckt ds_preamp in out vdd vss iref iptat bm0 bm1 bm2 bm3 ba0 ba1 ba2 ba3 auxen
X0 vss xstage_gm out vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 w=10 l=0.5
X7 out xstage_ga vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 w=5 l=0.15
X2 vss in vss sky130_fd_pr__res_high_po_5p73 l=2.46
X9 xstage_gm vbm vss sky130_fd_pr__res_high_po_0p35 l=4.06
X10 xstage_gm in sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 xbias_dm vbm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X12 vdd xbias_mg iref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
X13 xbias_mhs vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30
.ends
"""


def test_netlist_groups_by_device_kind():
    groups = noise.netlist_groups(EXTRACTED)
    assert groups["main device"] == ["xdut.x0"]
    assert groups["aux device"] == ["xdut.x7"]
    assert groups["termination and damping resistors"] == ["xdut.x2"]
    assert groups["gate bias resistors"] == ["xdut.x9"]
    # the main replica has the main device's size but not its gate net
    assert groups["bias generator"] == ["xdut.x11", "xdut.x12", "xdut.x13"]


# On the RC extraction the devices sit on pieces of their nets, NET__PIECE;
# the main replica's gate piece of vbm stays in the generator, and a piece
# of a net whose name only starts like gm is no gate of the main device.
EXTRACTED_RC = """.subckt ds_preamp in out vdd vss iref iptat bm0 bm1 bm2 bm3 ba0 ba1 ba2 ba3 auxen
X2 out__label10xt37 xstage_gm__a_n3985_799t15 vss__label11xt104 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X27 out__label10xt42 xstage_ga__a_704_n646t12 vss__label11xt114 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X231 xbias_dm__a_n7248_n8720t21 vbm__a_1_2t3 vss__label11xt25 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X40 out xstage_gmx__a_1_2t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
.ends
"""


def test_netlist_groups_read_the_pieces_of_an_rc_extraction():
    groups = noise.netlist_groups(EXTRACTED_RC)
    assert groups["main device"] == ["xdut.x2"]
    assert groups["aux device"] == ["xdut.x27"]
    assert groups["bias generator"] == ["xdut.x231", "xdut.x40"]


def test_netlist_groups_without_main_device_fails():
    with pytest.raises(noise.NoiseError):
        noise.netlist_groups(EXTRACTED.replace("xstage_gm out", "xstage_gx out"))
