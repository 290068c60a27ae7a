# ------------------------------------------------------------------
# ranking.py  trim code ranking from coarse IM3L phasors
# ------------------------------------------------------------------

import numpy as np

CODES = 16
# a null within this many codes of half-way between two codes is a tie, which
# goes to the lower code: under numpy 2.4.6 the quadratic fit puts the exact
# half of tests/test_ranking.py's by-hand case at 2.5000000000000004
TIE = 1e-9


class RankingError(ValueError):
    pass


def in_phase(phasors, reference=None):
    """In-phase part of each code's IM3L phasor, along the reference phasor
    (the aux-off IM3L), or along the lowest code's where none is given."""
    if len(phasors) < 2:
        raise RankingError("the fit needs coarse runs at two codes or more")
    codes = sorted(phasors)
    values = np.array([phasors[code] for code in codes], dtype=complex)
    along = values[0] if reference is None else complex(reference)
    if not np.all(np.isfinite(values)) or not np.isfinite(along) or abs(along) == 0.0:
        raise RankingError("a coarse IM3L phasor is not a finite number, or the reference is zero")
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
    return nearer_first(found, codes), found


def nearer_first(found, codes=CODES):
    """The two trim codes about a fractional null, the nearer first; a tie
    within TIE goes to the lower code."""
    low = min(max(int(np.floor(found)), 0), codes - 2)
    high = low + 1
    return [low, high] if (found - low) - (high - found) <= TIE else [high, low]


def second_code(off, phasor, below, above):
    """The second coarse code of a mismatch sample: above the first code
    while the first code's IM3L keeps a part in phase with the aux-off IM3L
    (the aux device has not yet cancelled the main's), else below it."""
    if not (np.isfinite(off) and np.isfinite(phasor)) or abs(off) == 0.0:
        raise RankingError("the aux-off or the coarse IM3L phasor is not a finite number, or zero")
    for code in (below, above):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise RankingError(f"second code {code!r} is not a trim code")
    part = float((phasor * np.conj(off / abs(off))).real)
    return above if part > 0.0 else below


def sample_bracket(off, phasors, pedestal, lsb=2, codes=CODES):
    """The two trim codes next to the null of a mismatch sample, the nearer
    first, and the null's fractional code, from aux off and two coarse codes.

    The in-phase part along the aux-off IM3L, over its size, is 1 at aux
    off, where the aux DAC turns on no fingers (code -pedestal / lsb), and
    bends as the aux g3 grows less than the fingers; the quadratic through
    the three points places the null. Without a real root inside the codes
    the straight line through the two codes does.
    """
    if len(phasors) != 2:
        raise RankingError("a sample's null needs coarse runs at two codes")
    if isinstance(pedestal, bool) or not isinstance(pedestal, int) or pedestal < 1:
        raise RankingError(f"aux pedestal {pedestal!r} is not a whole number of fingers")
    parts = in_phase(phasors, reference=off)
    whole = abs(complex(off))
    low, high = sorted(parts)
    xs = [-pedestal / lsb, low, high]
    ys = [1.0, parts[low] / whole, parts[high] / whole]
    fit = np.polyfit(xs, ys, 2)
    roots = [float(r.real) for r in np.roots(fit) if abs(r.imag) < 1e-12 and -1.0 < r.real < codes]
    if not roots:
        return bracket(phasors, codes, reference=off)
    outside = lambda r: max(low - r, r - high, 0.0)
    found = min(roots, key=lambda r: (outside(r), r))
    return nearer_first(found, codes), found


def suppression(off_dbm, full_dbm):
    """IM3L with aux off minus the least IM3L of the full runs, and its code.

    Only full runs are reported, and they are a subset of all codes, so the
    figure never exceeds the one a full run of every code would give.
    """
    if not full_dbm:
        raise RankingError("no full run of a code")
    best = min(full_dbm, key=lambda code: (full_dbm[code], code))
    return off_dbm - full_dbm[best], best
