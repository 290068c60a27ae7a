# ------------------------------------------------------------------
# post.py  bench figures from the tables a run leaves
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from darsize import design, twoport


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


def post_sp(folder, data):
    levels = [0] + list(data["drive"]["aux_ua"])
    tables = level_tables(folder, len(levels))
    figures = sp_figures(tables, data["sp"]["f0_hz"])

    lines = []
    for name, (value, label, freq) in figures.items():
        lines.append(f"{name} = {value:.6g}")
    for name, (value, label, freq) in figures.items():
        lines.append(f"* {name} worst at level {label} (aux {levels[label]:g} uA at 27 C), {freq / 1e6:g} MHz")
    return lines


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m darsize.post")
    parser.add_argument("bench", choices=["sp"])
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
        data = design.load_sized(args.design, args.sizing)
        lines = post_sp(folder, data)
    except (PostError, design.DesignError, ValueError, OSError) as error:
        print(f"darsize post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
