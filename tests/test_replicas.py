# ------------------------------------------------------------------
# test_replicas.py  main replica comparison figures and rules
# ------------------------------------------------------------------

import pytest

from darsize import replicas
from darsize.replicas import ReplicaError

LEAST_PIN_V = 0.2

# a tt run of the hold closure, as ngspice prints it
LOG = """Circuit: * ds_bias main replica closure bench
replica main_a 0.00243359
replica vdd_v 0.8
replica iref_v 0.46936
replica iptat_v 0.550768
replica dm_v 0.486509
replica vba_v 0.547598
replica vbm_v 0.654411
"""


def counts(pedestal, code, iref_ua, reference, device, replica):
    return {"generator": {"iref_ua": iref_ua, "bits": [2, 4, 8, 16], "nominal_code": code,
                          "main": {"pedestal": pedestal, "reference": reference,
                                   "replica": replica}},
            "main": {"fingers": device}}


# ------------------------------------------------------------------
# printed figures
# ------------------------------------------------------------------

def test_every_figure_is_read():
    figures = replicas.read_figures(LOG)
    assert figures["main_a"] == pytest.approx(2.43359e-3)
    assert figures["dm_v"] == pytest.approx(0.486509)
    assert set(figures) == set(replicas.FIGURES)


@pytest.mark.parametrize("name", replicas.FIGURES)
def test_missing_figure_fails(name):
    log = "".join(line + "\n" for line in LOG.splitlines() if f" {name} " not in line)
    with pytest.raises(ReplicaError, match=f"no figure {name}"):
        replicas.read_figures(log)


@pytest.mark.parametrize("value", ["0.46.936", "", "nan", "$&iref_v"])
def test_garbled_figure_fails(value):
    with pytest.raises(ReplicaError, match="iref_v"):
        replicas.read_figures(LOG.replace("iref_v 0.46936", f"iref_v {value}"))


# ------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------

# vdd 0.8 V: branch Vsd of 0.35 and 0.15 V, the least on either side
@pytest.mark.parametrize("dm_v, vba_v, least, branch",
                         [(0.65, 0.45, 0.15, "main_out"), (0.45, 0.65, 0.15, "aux_out")],
                         ids=["main_least", "aux_least"])
def test_least_vsd_is_the_smallest_branch(dm_v, vba_v, least, branch):
    vsd = replicas.branch_vsd({"vdd_v": 0.8, "iref_v": 0.5, "iptat_v": 0.55,
                               "dm_v": dm_v, "vba_v": vba_v})
    assert vsd["main_ref"] == pytest.approx(0.30)
    assert vsd["aux_ref"] == pytest.approx(0.25)
    assert vsd[branch] == pytest.approx(least)
    assert vsd["least"] == pytest.approx(least)


# 2.5 mA against 2.0 mA is +25 %, 2.0 mA against 2.5 mA is -20 %
@pytest.mark.parametrize("measured, ideal, error", [(2.5e-3, 2.0e-3, 0.25),
                                                    (2.0e-3, 2.5e-3, -0.20)])
def test_error_is_measured_over_ideal(measured, ideal, error):
    assert replicas.main_error(measured, ideal) == pytest.approx(error)


def test_error_needs_a_positive_ideal():
    with pytest.raises(ReplicaError):
        replicas.main_error(2.0e-3, 0.0)


@pytest.mark.parametrize("iref_v, iptat_v, holds", [(0.201, 0.5, True), (0.199, 0.5, False),
                                                    (0.5, 0.201, True), (0.5, 0.199, False)],
                         ids=["iref_above", "iref_below", "iptat_above", "iptat_below"])
def test_pin_rule_just_past_its_limit(iref_v, iptat_v, holds):
    assert replicas.pins_hold(iref_v, iptat_v, LEAST_PIN_V) is holds


# Code 5 turns on the 2 and 8 finger bits: (7 + 10) fingers at 10 uA / 4
# is 42.5 uA, times 35 device fingers over 2 replica fingers, 743.75 uA.
def test_ideal_main_current_by_hand():
    data = counts(pedestal=7, code=5, iref_ua=10.0, reference=4, device=35, replica=2)
    assert replicas.ideal_main_a(data) == pytest.approx(743.75e-6)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def test_failed_run_fails_the_command(tmp_path, monkeypatch, capsys):
    def run_one(data, variant, corner, folder, source):
        if variant == "native":
            raise ReplicaError(f"{folder}: no figure dm_v printed")
        figures = replicas.read_figures(LOG)
        return dict(figures, **replicas.branch_vsd(figures), main_ma=2.43, error_pc=7.0,
                    pins="holds")

    monkeypatch.setattr(replicas, "run_one", run_one)
    monkeypatch.setattr(replicas.design, "corners", lambda: [{"name": "tt"}])
    doc = tmp_path / "replicas.rst"
    data = counts(pedestal=10, code=8, iref_ua=10.0, reference=4, device=35, replica=1)
    code = replicas.command(data, tmp_path, 1, doc, "darsize replicas", "design", "sizing")
    out, err = capsys.readouterr()
    assert code == 1
    assert "native at tt" in err and "no figure dm_v" in err
    assert "run failed" in out
    assert not doc.exists()
