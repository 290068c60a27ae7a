# ------------------------------------------------------------------
# dac.py  bias DAC code tables, monotonicity and DNL
# ------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

CODES  = 16
HEADER = ("code", "current_a")

# Magnitudes closer than this count as equal when the worst step is
# picked, so rounding in the table cannot move it off the lower code.
TIE_LSB = 1e-9


class DacError(ValueError):
    pass


# ------------------------------------------------------------------
# code table
# ------------------------------------------------------------------

def table_lines(path, error=None):
    """Fields of each non-blank line of a whitespace table, with its line number."""
    error = error or DacError
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: unreadable: {reason}") from None
    return [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip()]


def read_table(path):
    """Output current of each code, indexed by code, from a dac bench table."""
    path = Path(path)
    lines = table_lines(path)
    if not lines:
        raise DacError(f"{path}: empty file")
    number, fields = lines[0]
    if tuple(fields) != HEADER:
        raise DacError(f"{path}: line {number}: header is not '{' '.join(HEADER)}'")
    if len(lines) == 1:
        raise DacError(f"{path}: no data")

    currents = {}
    for number, fields in lines[1:]:
        where = f"{path}: line {number}"
        if len(fields) != 2:
            raise DacError(f"{where}: {len(fields)} fields, not a code and a current")
        try:
            code    = int(fields[0])
            current = float(fields[1])
        except ValueError:
            raise DacError(f"{where}: '{' '.join(fields)}' is not a code and a current") from None
        if not math.isfinite(current):
            raise DacError(f"{where}: current {fields[1]} is not finite")
        if not 0 <= code < CODES:
            raise DacError(f"{where}: code {code} outside 0 to {CODES - 1}")
        if code in currents:
            raise DacError(f"{where}: code {code} given twice")
        currents[code] = current

    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise DacError(f"{path}: codes missing: {' '.join(map(str, missing))}")
    return np.array([currents[code] for code in range(CODES)])


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def figures(currents):
    """Monotonic, DNL, LSB weight and worst step of one DAC."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise DacError(f"{currents.size} currents given, not one for each of {CODES} codes")
    if not np.all(np.isfinite(currents)):
        raise DacError("non-finite current")

    steps = np.diff(currents)
    mean  = (currents[-1] - currents[0]) / (CODES - 1)
    if not mean > 0:
        raise DacError(f"mean step {mean:g} A is not positive, so steps cannot be normalised")

    dnl       = steps / mean - 1
    magnitude = np.abs(dnl)
    largest   = float(np.max(magnitude))
    worst     = int(np.flatnonzero(magnitude >= largest - TIE_LSB)[0])

    return {
        "monotonic":  int(np.all(steps > 0)),
        "dnl_lsb":    largest,
        "lsb_weight": float(steps[0] / mean),
        "worst_step": worst,
    }
