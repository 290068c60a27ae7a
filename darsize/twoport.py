# ------------------------------------------------------------------
# twoport.py  two-port stability figures and S-parameter tables
# ------------------------------------------------------------------

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

SP_COLUMNS = ("freq",
              "re_s11", "im_s11",
              "re_s21", "im_s21",
              "re_s12", "im_s12",
              "re_s22", "im_s22")


class SpTable(NamedTuple):
    freq: np.ndarray
    s11:  np.ndarray
    s12:  np.ndarray
    s21:  np.ndarray
    s22:  np.ndarray


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def _complex(*values):
    return np.broadcast_arrays(*(np.asarray(v, dtype=complex) for v in values))


def db(x):
    """20 log10 |x|, -inf at zero."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def rollett_k(s11, s12, s21, s22):
    """Rollett K over frequency."""
    s11, s12, s21, s22 = _complex(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    num   = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    den   = 2.0 * np.abs(s12 * s21)

    # A unilateral point divides by zero, and K is then infinite.
    with np.errstate(divide="ignore", invalid="ignore"):
        return num / den


def edwards_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of port 1 over frequency."""
    s11, s12, s21, s22 = _complex(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    num   = 1.0 - np.abs(s11) ** 2
    den   = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return num / den


def s_from_abcd(a, b, c, d, z0=50.0):
    """S11, S12, S21, S22 of an ABCD matrix in a z0 system."""
    a, b, c, d = _complex(a, b, c, d)
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2.0 * (a * d - b * c) / den
    s21 = 2.0 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return s11, s12, s21, s22


# ------------------------------------------------------------------
# worst case over labels
# ------------------------------------------------------------------

def least_over(figures):
    """(least value, label, freq) over every label and frequency."""
    if not figures:
        raise ValueError("least_over: no figures given")

    least = None
    for label, pair in figures.items():
        try:
            freq, value = pair
        except (TypeError, ValueError):
            raise ValueError(f"least_over: {label!r} is not a (freq, value) pair") from None

        freq  = np.asarray(freq)
        value = np.asarray(value)
        if np.iscomplexobj(freq) or np.iscomplexobj(value):
            raise ValueError(f"least_over: {label!r} holds complex numbers")
        freq  = freq.astype(float)
        value = value.astype(float)

        # checks
        if freq.ndim != 1 or value.ndim != 1:
            raise ValueError(f"least_over: {label!r} is not one-dimensional")
        if freq.size != value.size:
            raise ValueError(f"least_over: {label!r} has {freq.size} frequencies "
                             f"and {value.size} values")
        if value.size == 0:
            raise ValueError(f"least_over: {label!r} is empty")
        if not np.all(np.isfinite(freq)):
            raise ValueError(f"least_over: {label!r} has a non-finite frequency")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"least_over: {label!r} has a non-finite value")

        i = int(np.argmin(value))
        if least is None or value[i] < least[0]:
            least = (float(value[i]), label, float(freq[i]))

    return least


# ------------------------------------------------------------------
# table reader
# ------------------------------------------------------------------

def read_sp_table(path):
    """Read a whitespace-separated S-parameter table with a header line."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a plain text table") from None

    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header = lines[0].split()
    if not header:
        raise ValueError(f"{path}:1: blank header line")
    for name in header:
        if header.count(name) > 1:
            raise ValueError(f"{path}:1: column {name!r} appears twice")
    missing = [name for name in SP_COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}:1: missing column {', '.join(missing)}")
    where = {name: header.index(name) for name in SP_COLUMNS}

    # rows
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{lineno}: {len(fields)} fields, "
                             f"header has {len(header)}")
        row = []
        for name, field in zip(header, fields):
            try:
                number = float(field)
            except ValueError:
                raise ValueError(f"{path}:{lineno}: {name} {field!r} "
                                 f"is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{path}:{lineno}: {name} {field!r} is not finite")
            row.append(number)
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    data = np.array(rows)
    column = {name: data[:, where[name]] for name in SP_COLUMNS}
    return SpTable(freq=column["freq"],
                   s11=column["re_s11"] + 1j * column["im_s11"],
                   s12=column["re_s12"] + 1j * column["im_s12"],
                   s21=column["re_s21"] + 1j * column["im_s21"],
                   s22=column["re_s22"] + 1j * column["im_s22"])
