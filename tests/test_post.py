# ------------------------------------------------------------------
# test_post.py  sp bench figures from level tables
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from darsize import design, post
from darsize.post import PostError
from darsize.twoport import SP_COLUMNS, SpTable, s_from_abcd

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / design.DESIGN
DATA   = design.load(DESIGN)
LEVELS = len(post.SP_CASES)
F0     = DATA["sp"]["f0_hz"]
FREQS  = (F0 / 2, F0, 2 * F0)
Z0     = 50.0
NAMES  = ("s21_db", "s11_db", "k_min", "mu_min")


# ------------------------------------------------------------------
# resistive networks
# ------------------------------------------------------------------

def series_r(r):
    return s_from_abcd(1.0, r * Z0, 0.0, 1.0, z0=Z0)


def shunt_r(r):
    return s_from_abcd(1.0, 0.0, 1.0 / (r * Z0), 1.0, z0=Z0)


def pad(r):
    # Series r Z0 then a shunt of Z0 (1 + 1/r) matches port 2, so S22 = 0
    # and mu reduces to (1 - |S11|) / |S21|^2.
    rs = r * Z0
    rp = Z0 * (1 + 1 / r)
    return s_from_abcd(1 + rs / rp, rs, 1 / rp, 1.0, z0=Z0)


# closed forms of S21 dB, S11 dB, K and mu
CLOSED = {
    series_r: lambda r: (20 * math.log10(2 / (r + 2)), 20 * math.log10(r / (r + 2)), 1.0, 1.0),
    shunt_r:  lambda r: (20 * math.log10(2 * r / (2 * r + 1)),
                         20 * math.log10(1 / (2 * r + 1)), 1.0, 1.0),
    pad:      lambda r: (-20 * math.log10(1 + r), 40 * math.log10(r / (1 + r)),
                         1 + 2 * r ** 2 / (1 + r), 1 + 2 * r),
}


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def table(networks):
    s = [[complex(value) for value in network] for network in networks]
    s11, s12, s21, s22 = (np.array(column) for column in zip(*s))
    return SpTable(freq=np.array(FREQS), s11=s11, s12=s12, s21=s21, s22=s22)


def write_table(path, networks, freqs=FREQS):
    # laid out as wrdata writes it, scale column first
    lines = [" ".join(("frequency",) + SP_COLUMNS)]
    for freq, (s11, s12, s21, s22) in zip(freqs, networks):
        fields = [freq, freq]
        for value in (s11, s21, s12, s22):
            fields += [complex(value).real, complex(value).imag]
        lines.append(" ".join(repr(float(field)) for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, network=None):
    network = network or pad(1.0)
    for index in range(LEVELS):
        write_table(folder / f"sp_level_{index}.txt", [network] * len(FREQS))
    return folder


def run_main(argv, capsys):
    try:
        code = post.main(argv)
    except SystemExit as error:
        code = error.code
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------
# figures of known networks
# ------------------------------------------------------------------

@pytest.mark.parametrize("network, r", [(series_r, 0.4), (series_r, 3.0),
                                        (shunt_r, 0.5), (shunt_r, 2.0),
                                        (pad, 0.5), (pad, 2.0)])
def test_figures_match_closed_form(tmp_path, network, r):
    lines = post.post_sp(write_run(tmp_path, network(r)), DATA)
    got   = dict(line.split(" = ") for line in lines if not line.startswith("*"))
    assert list(got) == list(NAMES)
    for name, want in zip(NAMES, CLOSED[network](r)):
        assert float(got[name]) == pytest.approx(want, rel=1e-5, abs=1e-9)

    places = [line for line in lines if line.startswith("*")]
    assert [line.split()[1] for line in places] == list(NAMES)


# ------------------------------------------------------------------
# worst pick over levels and frequency
# ------------------------------------------------------------------

# Larger r costs S21 and S11 and raises K and mu, so the worst level of
# S21 and S11 holds the largest r and that of K and mu the least.
RATIOS = (0.8, 1.0, 1.5)


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("name", NAMES)
def test_worst_level_is_picked(name, where):
    ratios = list(RATIOS)
    worst  = 2.5 if name in ("s21_db", "s11_db") else 0.5
    ratios = [worst] + ratios if where == "first" else ratios + [worst]
    tables = {label: table([pad(r)] * len(FREQS)) for label, r in enumerate(ratios)}

    # K and mu worst off f0, in the worst level only
    if name in ("k_min", "mu_min"):
        label = 0 if where == "first" else len(ratios) - 1
        tables[label] = table([pad(1.2), pad(1.2), pad(worst)])

    value, label, freq = post.sp_figures(tables, F0)[name]
    assert label == (0 if where == "first" else len(ratios) - 1)
    assert value == pytest.approx(CLOSED[pad](worst)[NAMES.index(name)], rel=1e-12)
    assert freq == (F0 if name in ("s21_db", "s11_db") else FREQS[-1])


# ------------------------------------------------------------------
# broken runs
# ------------------------------------------------------------------

def drop_level(folder):
    (folder / "sp_level_1.txt").unlink()


def extra_level(folder):
    write_table(folder / f"sp_level_{LEVELS}.txt", [pad(1.0)] * len(FREQS))


def no_f0(folder):
    write_table(folder / "sp_level_1.txt", [pad(1.0)] * 2, freqs=(FREQS[0], FREQS[2]))


def edit_line(number, change):
    def edit(folder):
        path  = folder / "sp_level_1.txt"
        lines = path.read_text().splitlines()
        lines[number] = change(lines[number])
        path.write_text("\n".join(lines) + "\n")
    return edit


def non_number(line):
    return re.sub(r"\S+$", "abc", line)


def short_row(line):
    return line.rsplit(" ", 1)[0]


def missing_column(line):
    return line.replace(" im_s22", " other")


@pytest.mark.parametrize("edit, message", [
    (drop_level,                     "missing table of level 1"),
    (extra_level,                    f"sp_level_{LEVELS}.txt"),
    (no_f0,                          "no single sweep point"),
    (edit_line(2, non_number),       "is not a number"),
    (edit_line(2, short_row),        "9 fields"),
    (edit_line(0, missing_column),   "missing column im_s22"),
], ids=["missing_level", "extra_level", "no_f0", "non_number", "short_row",
        "missing_column"])
def test_broken_run_fails(tmp_path, capsys, edit, message):
    folder = write_run(tmp_path)
    edit(folder)
    with pytest.raises((PostError, ValueError), match=message):
        post.post_sp(folder, DATA)

    code, out, err = run_main(["sp", str(folder), "--design", str(DESIGN)], capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("darsize post:") and message in err


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_main(["sp", "--design", str(DESIGN)], capsys)
    assert code not in (0, None)
    assert out == ""
    assert "SIGNOFF_DIR" in err


def test_main_without_folder_returns_one(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sp", "--design", str(DESIGN)]) == 1


@pytest.mark.parametrize("route", ["argument", "environment"])
def test_main_prints_figures(tmp_path, monkeypatch, capsys, route):
    folder = write_run(tmp_path, pad(1.0))
    argv   = ["sp", "--design", str(DESIGN)]
    if route == "argument":
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        argv.insert(1, str(folder))
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))

    code, out, err = run_main(argv, capsys)
    assert code == 0
    assert err == ""
    figures = [line for line in out.splitlines() if not line.startswith("*")]
    assert figures == ["s21_db = -6.0206", "s11_db = -12.0412", "k_min = 2", "mu_min = 3"]
