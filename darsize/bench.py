# ------------------------------------------------------------------
# bench.py  sign-off command benches: twotone and noise
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from darsize import design, noise, runs, sizing, spice, twotone

CODES = 16


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# ranking
# ------------------------------------------------------------------

def in_phase(phasors, reference=None):
    """In-phase part of each code's IM3L phasor, along the reference phasor
    (the aux-off IM3L), or along the lowest code's where none is given."""
    if len(phasors) < 2:
        raise BenchError("the fit needs coarse runs at two codes or more")
    codes = sorted(phasors)
    values = np.array([phasors[code] for code in codes], dtype=complex)
    along = values[0] if reference is None else complex(reference)
    if not np.all(np.isfinite(values)) or not np.isfinite(along) or abs(along) == 0.0:
        raise BenchError("a coarse IM3L phasor is not a finite number, or the reference is zero")
    unit = along / abs(along)
    return {code: float((value * np.conj(unit)).real) for code, value in zip(codes, values)}


def straight_zero(parts, low, high):
    """Code where the straight line through two codes' parts crosses zero."""
    return low + (high - low) * parts[low] / (parts[low] - parts[high])


def crossing(parts):
    """Fractional code where the in-phase part first changes sign, from the
    quadratic through the two coarse codes about the change and the next
    one out, or the straight line when there are only two; None when the
    part keeps its sign over every coarse code."""
    codes = sorted(parts)
    for k, (low, high) in enumerate(zip(codes, codes[1:])):
        if (parts[low] > 0.0) != (parts[high] > 0.0):
            if len(codes) == 2:
                return straight_zero(parts, low, high)
            third = codes[k + 2] if k + 2 < len(codes) else codes[k - 1]
            xs = [low, high, third]
            fit = np.polyfit(xs, [parts[x] for x in xs], 2)
            roots = [float(r.real) for r in np.roots(fit)
                     if abs(r.imag) < 1e-12 and low - 1e-9 <= r.real <= high + 1e-9]
            # a straight line between the two when the quadratic gives no root there
            straight = straight_zero(parts, low, high)
            return min(roots, key=lambda r: abs(r - straight)) if roots else straight
    return None


def bracket(phasors, codes=CODES, reference=None):
    """The two trim codes next to the in-phase crossing, the nearer first.
    Without a crossing the null lies past an end: the end where the coarse
    IM3L is least and its neighbour. The in-phase part is taken along the
    aux-off IM3L where it is given: with the aux device far too strong the
    lowest code's IM3L can stand at right angles to the rest, and a part
    along it changes sign where no null lies."""
    parts = in_phase(phasors, reference)
    found = crossing(parts)
    ends = sorted(phasors)
    if found is None and len(ends) == 2 and parts[ends[0]] != parts[ends[1]]:
        # two codes: the straight line through them, past their ends
        found = straight_zero(parts, *ends)
        if not -1.0 < found < codes:
            found = None
    if found is None:
        if abs(phasors[ends[-1]]) < abs(phasors[ends[0]]):
            return [codes - 1, codes - 2], None
        return [0, 1], None
    low = min(max(int(np.floor(found)), 0), codes - 2)
    pair = [low, low + 1]
    return sorted(pair, key=lambda code: (abs(code - found), code)), found


def one_code_zero(off, phasor, code, pedestal, lsb=2):
    """Fractional code of the null from aux off and one code.

    The aux device's g3 grows about as its current, the fingers of the aux
    DAC that the code turns on (the pedestal and lsb fingers a code), so the
    in-phase part of IM3L along the aux-off phasor falls on a line from its
    aux-off value at no fingers; the line crosses zero at the null's
    fingers. None when the part has not fallen at the code.
    """
    if not (np.isfinite(off) and np.isfinite(phasor)) or abs(off) == 0.0:
        raise BenchError("the aux-off or the coarse IM3L phasor is not a finite number, or zero")
    if isinstance(pedestal, bool) or not isinstance(pedestal, int) or pedestal < 1:
        raise BenchError(f"aux pedestal {pedestal!r} is not a whole number of fingers")
    whole = abs(off)
    part = float((phasor * np.conj(off / whole)).real)
    if part >= whole:
        return None
    fingers = (pedestal + lsb * code) * whole / (whole - part)
    return (fingers - pedestal) / lsb


def bracket_one(off, phasor, code, pedestal, codes=CODES):
    """The two trim codes next to the null that aux off and one code place,
    the nearer first; the lowest codes when the part has not fallen."""
    found = one_code_zero(off, phasor, code, pedestal)
    if found is None or found < 0.0:
        return [0, 1], found
    low = min(int(np.floor(found)), codes - 2)
    return sorted([low, low + 1], key=lambda c: (abs(c - found), c)), found


def suppression(off_dbm, full_dbm):
    """IM3L with aux off minus the least IM3L of the full runs, and its code.

    Only full runs are reported, and they are a subset of all codes, so the
    figure never exceeds the one a full run of every code would give.
    """
    if not full_dbm:
        raise BenchError("no full run of a code")
    best = min(full_dbm, key=lambda code: (full_dbm[code], code))
    return off_dbm - full_dbm[best], best


# ------------------------------------------------------------------
# sign-off environment
# ------------------------------------------------------------------

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (folder, header, netlist):
        if not Path(path).exists():
            raise BenchError(f"{path}: missing")
    head = f".include {header}\n.include {netlist}\n"
    return Path(folder), head


def two_tone(data, folder, head, cases, accuracy, name):
    """Settled runs of the block, one a case (None: aux off, else a trim
    code), in one ngspice run; figures a case."""
    folder = Path(folder) / name
    deck = runs.block_deck(data, cases, accuracy, head, "darsize bench")
    spice.run_ngspice(spice.write(folder / "twotone.sp", deck), folder)
    return [runs.analyse(data, folder, index, accuracy, gate=False)
            for index in range(len(cases))]


def ranked_codes(data, folder, head, sample=False, off=True):
    """Coarse runs of aux off (unless off is false) and of the fit's codes,
    or on a mismatch sample of aux off and one code: the aux-off figures or
    None, the coarse IM3L by code, the two codes next to the null, the
    nearer first, and the null's fractional code."""
    coarse = data["twotone"]["coarse"]
    if sample:
        # one code: the null from it and aux off, in fingers of the aux DAC
        code = coarse["sample_code"]
        figures = two_tone(data, folder, head, [None, code], coarse, "coarse")
        kept, found = bracket_one(figures[0]["im3l_phasor"], figures[1]["im3l_phasor"], code,
                                  data["generator"]["aux"]["pedestal"])
        return figures[0], {code: figures[1]["im3l_dbm"]}, kept, found
    codes = list(coarse["codes"])
    cases = ([None] if off else []) + codes
    figures = two_tone(data, folder, head, cases, coarse, "coarse")
    by_code = figures[1:] if off else figures
    coarse_dbm = {code: f["im3l_dbm"] for code, f in zip(codes, by_code)}
    kept, found = bracket({code: f["im3l_phasor"] for code, f in zip(codes, by_code)},
                          reference=figures[0]["im3l_phasor"] if off else None)
    return (figures[0] if off else None), coarse_dbm, kept, found


def kept_count(full, seed):
    """Full runs a case: the sign-off corners take both codes next to the
    crossing, a mismatch sample (SIGNOFF_SEED set) the nearer one."""
    count = full["sample_keep"] if seed else full["keep"]
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= 2:
        raise BenchError(f"full runs kept {count!r}: one or two codes next to the crossing")
    return count


# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------

def twotone_bench(data):
    folder, head = environment()
    seed = os.environ.get("SIGNOFF_SEED")
    off, coarse_dbm, kept, found = ranked_codes(data, folder, head, sample=bool(seed))
    kept = kept[:kept_count(data["twotone"]["full"], seed)]

    full = two_tone(data, folder, head, kept, data["twotone"]["full"], "full")
    off_dbm = off["im3l_dbm"]
    full_dbm = {code: f["im3l_dbm"] for code, f in zip(kept, full)}
    value, best = suppression(off_dbm, full_dbm)
    limit = sizing.limits_of()["im3"][0]

    lines = [f"im3_supp_db = {value:.4f}",
             f"im3_ok = {1 if value >= limit else 0}",
             f"best_code = {best}",
             f"* aux off IM3L {off_dbm:.2f} dBm (coarse run), tone {off['tone1_dbm']:.2f} dBm",
             "* coarse IM3L by code: " + ", ".join(f"{c} {v:.1f}" for c, v in coarse_dbm.items()),
             "* in-phase part crosses zero at code "
             + (f"{found:.2f}" if found is not None else "none: the null lies past an end"),
             "* full IM3L of the kept codes: " + ", ".join(f"{c} {v:.2f}"
                                                           for c, v in full_dbm.items())]
    return lines


def noise_bench(data):
    folder, head = environment()
    _, coarse_dbm, kept, found = ranked_codes(data, folder, head)
    best = kept[0]

    deck = spice.render("noise.sp.j2", source="darsize bench", code=best, **data)
    deck = deck.replace("\nxdut", "\n" + head + "\nxdut", 1)
    run = folder / "noise"
    log = spice.run_ngspice(spice.write(run / "noise.sp", deck), run)
    contributions = noise.parse_noise(log)
    value = noise.nf_db(contributions)

    lines = [f"nf_db = {value:.4f}",
             f"* noise at trim code {best}, share of output noise power:"]
    groups = noise.netlist_groups(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    for group, share in noise.breakdown(contributions, groups):
        lines.append(f"*   {group} {share:.1f} %")
    return lines


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m darsize.bench")
    parser.add_argument("bench", choices=["twotone", "noise"])
    parser.add_argument("--design", default=str(design.DESIGN))
    parser.add_argument("--sizing", default=str(design.SIZING))
    args = parser.parse_args(argv)
    try:
        data = design.load_biased(args.design, args.sizing)
        lines = twotone_bench(data) if args.bench == "twotone" else noise_bench(data)
    except (BenchError, design.DesignError, sizing.SizingError, twotone.TwoToneError,
            noise.NoiseError, RuntimeError, OSError, ValueError) as error:
        print(f"darsize bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
