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
# transconductance from in to out that makes S21 differ from S12
STAND_IN = """
.subckt ds_preamp in out vbm vba vss
r1   in   vss  {r1}
r2   in   out  {r2}
r3   out  vss  {r3}
g1   out  vss  in  vss  {gm}
g2   out  vss  vba vss  {gaux}
.ends ds_preamp
"""


def run_bench(tmp_path, bench, r1=100.0, r2=30.0, r3=80.0, gm=0.02, gaux=0.0):
    deck = spice.render(f"{bench}.sp.j2", source="design/ds_preamp.toml", **DATA)
    deck = deck.replace("{vdd}", "0.8")
    head = f".lib {LIBRARY} tt\n.temp 27\n"
    deck = deck.replace("\nxdut", "\n" + head + "xdut", 1)
    deck = deck.replace("\n.end\n", STAND_IN.format(r1=r1, r2=r2, r3=r3, gm=gm, gaux=gaux)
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


def replica_ma(level_ua):
    aux_share = DATA["aux_replica"]["fingers"] / DATA["aux"]["fingers"]
    return DATA["drive"]["main_ma"] / DATA["main"]["fingers"] + level_ua * 1e-3 * aux_share


def test_op_bench_reads_resistor_current(tmp_path):
    idd = idd_of(run_bench(tmp_path, "op", r3=80.0))
    top = max(DATA["drive"]["aux_ua"])

    # the stand-in's DC current plus the bench replicas at the top aux level
    assert idd == pytest.approx(dc_ma() + replica_ma(top), abs=0.005)


@pytest.mark.parametrize("gaux, worst", [(2e-3, "top"), (-2e-3, "off")],
                         ids=["worst_last", "worst_first"])
def test_op_bench_takes_greatest_current(tmp_path, gaux, worst):
    log = run_bench(tmp_path, "op", r3=80.0, gaux=gaux)
    idd = idd_of(log)
    base = dc_ma()

    # aux off leaves the replica gate near 0 V; the top level lifts it
    if worst == "top":
        assert idd > base + replica_ma(max(DATA["drive"]["aux_ua"])) + 0.5
    else:
        assert idd == pytest.approx(base + DATA["drive"]["main_ma"] / DATA["main"]["fingers"],
                                    abs=0.01)


def test_missing_model_library_fails(tmp_path):
    global LIBRARY
    saved, LIBRARY = LIBRARY, tmp_path / "nokit.lib.spice"
    try:
        with pytest.raises(RuntimeError, match="ngspice failed"):
            run_bench(tmp_path, "op")
    finally:
        LIBRARY = saved
