# ------------------------------------------------------------------
# test_sizing_acceptance.py  null and IM3 predictions against transients
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from darsize import design, runs, sizing, spice

DATA    = design.load_sized()
CORNERS = {c["name"]: c for c in design.corners()}
OFFSETS = (-0.030, -0.015, 0.0, 0.015, 0.030)
NULL_MV = 30.0
IM3_DB  = 3.0
NETLIST = spice.render("ds_stage.spice.j2", source="test", **DATA)


@pytest.fixture(scope="module")
def simulations(tmp_path_factory):
    return sizing.Runs(DATA, tmp_path_factory.mktemp("acceptance"))


def transient(simulations, corner, iaux_ua, tag):
    folder = simulations.root / "twotone" / f"{corner['name']}_{tag}"
    figures, _ = runs.run_twotone(DATA, corner, iaux_ua, NETLIST, folder)
    return figures


# ------------------------------------------------------------------
# null within 30 mV of the transient IM3L minimum
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_null_prediction(simulations, name):
    corner = CORNERS[name]
    figures = simulations.characterise(DATA, corner)
    predicted = figures["null_v"]
    assert predicted is not None

    vba = [predicted + offset for offset in OFFSETS]
    levels = [float(np.interp(v, figures["vba"], figures["code_ua"])) for v in vba]
    results = simulations.many([(transient, (simulations, corner, level, f"null_{k}"))
                                for k, level in enumerate(levels)])
    found = sizing.transient_null(vba, [r["im3l_phasor"] for r in results])

    error_mv = (found - predicted) * 1e3
    print(f"\n{name}: predicted null {predicted:.4f} V, transient minimum {found:.4f} V, "
          f"error {error_mv:+.1f} mV; IM3L dBc over the sweep "
          + ", ".join(f"{r['im3l_dbc']:.1f}" for r in results))
    assert abs(error_mv) <= NULL_MV


# ------------------------------------------------------------------
# aux-off IM3L within 3 dB of 3/4 a3 A^3
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_im3_prediction(simulations, name):
    corner = CORNERS[name]
    figures = simulations.characterise(DATA, corner)
    result = transient(simulations, corner, 0.0, "off")

    # IM3L current into the 50 ohm load, from the loaded coefficient
    a3 = figures["g3_off"]
    amplitude = result["gate_v"]
    current = 0.75 * abs(a3) * amplitude ** 3
    predicted_dbm = 10.0 * math.log10(current ** 2 * 50.0 / 2.0 / 1e-3)

    error_db = result["im3l_dbm"] - predicted_dbm
    print(f"\n{name}: a3 {a3:.4f} A/V^3, gate amplitude {amplitude * 1e3:.2f} mV, "
          f"predicted IM3L {predicted_dbm:.2f} dBm, transient {result['im3l_dbm']:.2f} dBm, "
          f"error {error_db:+.2f} dB")
    assert abs(error_db) <= IM3_DB
