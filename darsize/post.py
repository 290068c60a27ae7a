# ------------------------------------------------------------------
# post.py  bench figures from the tables a run leaves
# ------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from darsize import dac, design, twoport


class PostError(ValueError):
    pass


# ------------------------------------------------------------------
# sp bench
# ------------------------------------------------------------------

def level_tables(folder, count):
    """Read sp_level_0.txt to sp_level_{count-1}.txt; fail on a missing one."""
    folder = Path(folder)
    tables = {}
    for index in range(count):
        path = folder / f"sp_level_{index}.txt"
        if not path.is_file():
            raise PostError(f"{path}: missing table of level {index}")
        tables[index] = twoport.read_sp_table(path)
    extra = sorted(p.name for p in folder.glob("sp_level_*.txt")
                   if p.stem.removeprefix("sp_level_") not in {str(i) for i in range(count)})
    if extra:
        raise PostError(f"{folder}: tables beyond the {count} levels: {', '.join(extra)}")
    return tables


def at_frequency(table, f0):
    hits = np.flatnonzero(np.abs(table.freq - f0) <= 1e-6 * f0)
    if hits.size != 1:
        raise PostError(f"no single sweep point at {f0:g} Hz")
    return int(hits[0])


def sp_figures(tables, f0):
    """Worst S21, S11, K and mu over the levels, with where each was found."""
    if not tables:
        raise PostError("no sp tables")

    s21 = {}
    s11 = {}
    k   = {}
    mu  = {}
    for label, table in tables.items():
        i = at_frequency(table, f0)
        s21[label] = float(twoport.db(table.s21[i]))
        s11[label] = float(twoport.db(table.s11[i]))
        s = (table.s11, table.s12, table.s21, table.s22)
        k[label]  = (table.freq, twoport.rollett_k(*s))
        mu[label] = (table.freq, twoport.edwards_mu(*s))

    # worst is the least S21 and the greatest S11
    s21_label = min(s21, key=lambda label: (s21[label], str(label)))
    s11_label = max(s11, key=lambda label: (s11[label], str(label)))
    k_min, k_label, k_freq    = twoport.least_over(k)
    mu_min, mu_label, mu_freq = twoport.least_over(mu)

    return {
        "s21_db": (s21[s21_label], s21_label, f0),
        "s11_db": (s11[s11_label], s11_label, f0),
        "k_min":  (k_min, k_label, k_freq),
        "mu_min": (mu_min, mu_label, mu_freq),
    }


# the sp bench's two cases, by level
SP_CASES = ("aux off", "top trim code 15")


def post_sp(folder, data):
    levels = SP_CASES
    tables = level_tables(folder, len(levels))
    figures = sp_figures(tables, data["sp"]["f0_hz"])

    lines = []
    for name, (value, label, freq) in figures.items():
        lines.append(f"{name} = {value:.6g}")
    for name, (value, label, freq) in figures.items():
        lines.append(f"* {name} worst at level {label} ({levels[label]}), {freq / 1e6:g} MHz")
    return lines


# ------------------------------------------------------------------
# dac bench
# ------------------------------------------------------------------

DACS        = ("main", "aux")
DAC_FIGURES = ("monotonic", "dnl_lsb", "lsb_weight")


def post_dac(folder):
    folder  = Path(folder)
    results = {}
    tables  = {}
    for name in DACS:
        path = folder / f"dac_{name}.txt"
        tables[name] = dac.read_table(path)
        try:
            results[name] = dac.figures(tables[name])
        except dac.DacError as error:
            raise dac.DacError(f"{path}: {error}") from None

    lines = []
    for name in DACS:
        for figure in DAC_FIGURES:
            lines.append(f"{name}_{figure} = {results[name][figure]:.6g}")
    for name in DACS:
        step = results[name]["worst_step"]
        lines.append(f"* {name} worst step at code {step} (code {step} to {step + 1})")
        lines.append(f"* {name} currents uA by code: "
                     + " ".join(f"{current * 1e6:.6g}" for current in tables[name]))
    return lines


# ------------------------------------------------------------------
# startup bench
# ------------------------------------------------------------------

BIASES = ("vbm", "vba")

# A deviation of exactly the band counts as inside, and the subtraction
# from the final value can leave it a few ulp over, so the test allows
# one part in 1e9 of the band, far below the 1 nV that wrdata resolves.
BAND_EDGE = 1 + 1e-9


class Settling(NamedTuple):
    us:      float
    settled: bool
    last:    object
    waves:   dict


def _bias_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def number_rows(path, names):
    """Rows of floats under a header of the given names, by line."""
    path = Path(path)
    lines = dac.table_lines(path, PostError)
    if not lines or [_bias_name(field) for field in lines[0][1]] != list(names):
        raise PostError(f"{path}: header is not '{' '.join(names)}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise PostError(f"{path}: line {number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PostError(f"{path}: line {number}: '{' '.join(fields)}' is not a number") from None
    if not rows:
        raise PostError(f"{path}: no data")
    return np.array(rows)


def read_startup(folder):
    """DC bias values and the ramp transient of a startup run."""
    folder = Path(folder)
    dc = number_rows(folder / "startup_dc.txt", BIASES)
    if dc.shape[0] != 1:
        raise PostError(f"{folder / 'startup_dc.txt'}: {dc.shape[0]} rows, not one")
    finals = dict(zip(BIASES, (float(value) for value in dc[0])))

    wave  = number_rows(folder / "startup.txt", ("time",) + BIASES)
    waves = {name: wave[:, i + 1] for i, name in enumerate(BIASES)}
    return wave[:, 0], waves, finals


def _outside(deviation, band_v):
    return np.abs(deviation) > band_v * BAND_EDGE


def _last_exit(time, deviation, band_v):
    outside = np.flatnonzero(_outside(deviation, band_v))
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])

    # cross the band edge on the side of the last excursion
    edge = math.copysign(band_v, deviation[k])
    part = min(1.0, (deviation[k] - edge) / (deviation[k] - deviation[k + 1]))
    return float(time[k] + part * (time[k + 1] - time[k]))


def settle_us(time, waves, finals, band_v=2e-3):
    """Time in us after which every wave stays within band_v of its final value."""
    if not isinstance(waves, dict):
        waves = dict(enumerate(waves))
    if not isinstance(finals, dict):
        finals = dict(enumerate(finals))

    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise PostError("fewer than two time samples")
    if not waves or set(waves) != set(finals):
        raise PostError(f"waves {list(waves)} and final values {list(finals)} do not match")
    if not (math.isfinite(band_v) and band_v > 0):
        raise PostError(f"band {band_v:g} V is not a positive number")
    if not np.all(np.isfinite(time)):
        raise PostError("non-finite time")
    if not np.all(np.diff(time) > 0):
        raise PostError("time does not rise strictly")

    deviations = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise PostError(f"wave {name}: {wave.size} samples against {time.size} times")
        if not (np.all(np.isfinite(wave)) and math.isfinite(finals[name])):
            raise PostError(f"wave {name}: non-finite value")
        deviations[name] = wave - finals[name]

    # A wave outside the band at the stop time has not settled. It takes the
    # stop time with settled false, and the caller must report a failure, since
    # the stop time alone could read as within the limit.
    stop      = float(time[-1]) * 1e6
    unsettled = [name for name, d in deviations.items() if _outside(d[-1], band_v)]
    if unsettled:
        times = {name: stop if name in unsettled else _last_exit(time, d, band_v) * 1e6
                 for name, d in deviations.items()}
        return Settling(stop, False, unsettled[0], times)

    times = {name: _last_exit(time, d, band_v) * 1e6 for name, d in deviations.items()}
    last  = max(times, key=lambda name: times[name])
    return Settling(times[last], True, last, times)


def post_startup(folder):
    time, waves, finals = read_startup(folder)
    settling = settle_us(time, waves, finals)
    if not settling.settled:
        name = settling.last
        off  = waves[name][-1] - finals[name]
        raise PostError(f"{Path(folder) / 'startup.txt'}: did not settle: {name} is "
                        f"{off * 1e3:+.4g} mV from its DC value {finals[name]:.6g} V "
                        f"at the stop time {settling.us:.6g} us")

    others = ", ".join(f"{name} {settling.waves[name]:.6g} us" for name in BIASES
                       if name != settling.last)
    return [f"settle_us = {settling.us:.6g}",
            f"* {settling.last} settled last, to its DC value {finals[settling.last]:.6g} V "
            f"({others})"]


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m darsize.post")
    parser.add_argument("bench", choices=["sp", "dac", "startup"])
    parser.add_argument("folder", nargs="?", default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--design", default=str(design.DESIGN))
    parser.add_argument("--sizing", default=str(design.SIZING))
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("darsize post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        if args.bench == "sp":
            data = design.load_sized(args.design, args.sizing)
            lines = post_sp(folder, data)
        elif args.bench == "dac":
            lines = post_dac(folder)
        else:
            lines = post_startup(folder)
    except (PostError, dac.DacError, design.DesignError, ValueError, OSError) as error:
        print(f"darsize post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
