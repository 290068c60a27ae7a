# ------------------------------------------------------------------
# test_benches.py  op and sp benches on networks of known figures
# ------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from darsize import design, post, spice

DATA    = design.load()
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
Z0      = 50.0

# stand-in for the block: shunt, series and shunt resistors, and a
# transconductance from in to out that makes S21 differ from S12; a supply
# current from vdd set by the top trim bit (gaux) or by auxen low (goff);
# 40 kohm from vdd to each reference pin feeds its bench sink
STAND_IN = """
.subckt ds_preamp in out vdd vss iref iptat bm0 bm1 bm2 bm3 ba0 ba1 ba2 ba3 auxen
r1   in   vss  {r1}
r2   in   out  {r2}
r3   out  vss  {r3}
g1   out  vss  in  vss  {gm}
g2   vdd  vss  ba3 vss  {gaux}
g3   vdd  vss  vdd auxen {goff}
r4   vdd  iref  40k
r5   vdd  iptat 40k
.ends ds_preamp
"""


def run_bench(tmp_path, bench, r1=100.0, r2=30.0, r3=80.0, gm=0.02, gaux=0.0, goff=0.0):
    deck = spice.render(f"{bench}.sp.j2", source="design/ds_preamp.toml", **DATA)
    deck = deck.replace("{vdd}", "0.8")
    head = f".lib {LIBRARY} tt\n.temp 27\n"
    deck = deck.replace("\nxdut", "\n" + head + "xdut", 1)
    deck = deck.replace("\n.end\n", STAND_IN.format(r1=r1, r2=r2, r3=r3, gm=gm, gaux=gaux, goff=goff)
                        + "\n.end\n")
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    return spice.run_ngspice(path, tmp_path)


def closed_form_s(r1, r2, r3, gm):
    y = np.array([[1 / r1 + 1 / r2, -1 / r2],
                  [-1 / r2 + gm,    1 / r2 + 1 / r3]])
    unit = np.eye(2)
    return (unit - Z0 * y) @ np.linalg.inv(unit + Z0 * y)


# ------------------------------------------------------------------
# sp bench
# ------------------------------------------------------------------

def test_sp_bench_matches_closed_form(tmp_path):
    run_bench(tmp_path, "sp")
    lines = post.post_sp(tmp_path, DATA)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in lines if " = " in line}

    s = closed_form_s(100.0, 30.0, 80.0, 0.02)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    from darsize import twoport
    assert figures["s21_db"] == pytest.approx(float(twoport.db(s21)), abs=0.01)
    assert figures["s11_db"] == pytest.approx(float(twoport.db(s11)), abs=0.01)
    assert figures["k_min"]  == pytest.approx(float(twoport.rollett_k(s11, s12, s21, s22)), rel=2e-3)
    assert figures["mu_min"] == pytest.approx(float(twoport.edwards_mu(s11, s12, s21, s22)), rel=2e-3)

    # the inverting stand-in puts S21 near 180 degrees, a swapped port would not
    table = post.twoport.read_sp_table(tmp_path / "sp_level_0.txt")
    i = post.at_frequency(table, DATA["sp"]["f0_hz"])
    assert table.s21[i] == pytest.approx(s21, abs=2e-3)
    assert table.s12[i] == pytest.approx(s12, abs=2e-3)


# ------------------------------------------------------------------
# op bench
# ------------------------------------------------------------------

def idd_of(log):
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("idd_ma")]
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def dc_ma(r1=100.0, r2=30.0, r3=80.0, gm=0.02, vdd=0.8):
    # the input DC block leaves r1 and r2 as a divider from the drain
    return (vdd / (r1 + r2) + vdd / r3 + gm * vdd * r1 / (r1 + r2)) * 1e3


# the two bench sinks draw their reference currents out of the pins, from vdd
SINKS_MA = (DATA["generator"]["iref_ua"] + DATA["generator"]["iptat_ua"]) * 1e-3


def test_op_bench_reads_resistor_current(tmp_path):
    idd = idd_of(run_bench(tmp_path, "op", r3=80.0))
    assert idd == pytest.approx(dc_ma() + SINKS_MA, abs=0.002)


@pytest.mark.parametrize("gaux, goff, worst", [(2e-3, 0.0, "top"), (0.0, 2e-3, "off")],
                         ids=["worst_last", "worst_first"])
def test_op_bench_takes_greatest_current(tmp_path, gaux, goff, worst):
    # 2 mS times the 0.8 V rail: 1.6 mA more at codes 8 to 15, or with auxen low
    idd = idd_of(run_bench(tmp_path, "op", r3=80.0, gaux=gaux, goff=goff))
    assert idd == pytest.approx(dc_ma() + SINKS_MA + 1.6, abs=0.003)


def test_missing_model_library_fails(tmp_path):
    global LIBRARY
    saved, LIBRARY = LIBRARY, tmp_path / "nokit.lib.spice"
    try:
        with pytest.raises(RuntimeError, match="ngspice failed"):
            run_bench(tmp_path, "op")
    finally:
        LIBRARY = saved
