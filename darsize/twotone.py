# ------------------------------------------------------------------
# twotone.py  coherent two-tone FFT and IM3 figures
# ------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class TwoToneError(ValueError):
    pass


# ------------------------------------------------------------------
# samples
# ------------------------------------------------------------------

def read_wave(path, column=1):
    """Time and one value column of an ngspice wrdata file."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise TwoToneError(f"{path}: no such file") from None
    except OSError as error:
        raise TwoToneError(f"{path}: {error}") from None
    except ValueError as error:
        raise TwoToneError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < column + 1 or column < 1:
        raise TwoToneError(f"{path}: fewer than two rows or no column {column}")
    if not np.all(np.isfinite(data[:, [0, column]])):
        raise TwoToneError(f"{path}: non-finite sample")
    return data[:, 0], data[:, column]


def window(time, value, start, stop, step, resample=False):
    """The samples of one window of (stop - start) / step uniform steps,
    from the first sample at or after start; fail otherwise.

    The runs write ngspice's own time points, which hold the fixed step
    through the window but start it up to one step after start. Where
    ngspice shortened steps inside the window (a step it cut for
    convergence and grew back), the window fails, or with resample the
    samples are interpolated onto the grid of the first sample, as
    ngspice's interp option does for every point.
    """
    count = int(round((stop - start) / step))
    if count < 2 or abs(count * step - (stop - start)) > 1e-6 * step:
        raise TwoToneError("window is not a whole number of steps")

    first = np.flatnonzero((time >= start - 1e-3 * step) & (time <= start + step + 1e-3 * step))
    if first.size == 0:
        raise TwoToneError(f"no sample at the window start {start:g} s or one step after it")
    i = int(first[0])
    if i + count > time.size:
        raise TwoToneError("the run ends before the window does")

    if shortened(time, start, stop, step) == 0:
        return value[i:i + count]
    if not resample:
        raise TwoToneError("samples in the window are not uniform")
    grid = time[i] + np.arange(count) * step
    if time[-1] < grid[-1] - 1e-3 * step:
        raise TwoToneError("the run ends before the window does")
    return np.interp(grid, time, value)


def shortened(time, start, stop, step):
    """Steps inside the window that are not the fixed step."""
    count = int(round((stop - start) / step))
    first = np.flatnonzero(time >= start - 1e-3 * step)
    if first.size == 0:
        raise TwoToneError(f"no sample at the window start {start:g} s or one step after it")
    i = int(first[0])
    end = np.flatnonzero(time <= time[i] + (count - 1) * step + 1e-3 * step)[-1]
    steps = np.diff(time[i:end + 1])
    return int(np.count_nonzero(np.abs(steps - step) > 1e-3 * step))


# ------------------------------------------------------------------
# tones
# ------------------------------------------------------------------

# Rectangular window only: the run is sampled coherently, and any taper
# would spread the fundamentals into the IM3 bins.
def tone(samples, step, frequency):
    """Peak amplitude and phase (degrees, cosine reference) of one tone."""
    count = samples.size
    bins = frequency * count * step
    k = int(round(bins))
    if k < 1 or abs(bins - k) > 1e-6 or k >= count // 2:
        raise TwoToneError(f"{frequency:g} Hz is not a whole bin of the window")
    spectrum = np.fft.rfft(samples) / count * 2.0
    return float(np.abs(spectrum[k])), float(np.degrees(np.angle(spectrum[k])))


def dbm(peak, ohms=50.0):
    """Power of a sine of given peak amplitude into a load, in dBm."""
    if peak <= 0.0:
        return -math.inf
    return 10.0 * math.log10(peak * peak / (2.0 * ohms) / 1e-3)


def im3(samples, step, f1, f2):
    """Tone and lower IM3 figures of a two-tone window."""
    if not f2 > f1 > 0:
        raise TwoToneError("tones must satisfy 0 < f1 < f2")
    a1, p1 = tone(samples, step, f1)
    a2, p2 = tone(samples, step, f2)
    al, pl = tone(samples, step, 2 * f1 - f2)
    ah, ph = tone(samples, step, 2 * f2 - f1)

    # IM3L phase against the fundamentals, 2 p1 - p2
    phase = (pl - (2.0 * p1 - p2) + 180.0) % 360.0 - 180.0
    return {
        "tone1_dbm":     dbm(a1),
        "tone2_dbm":     dbm(a2),
        "im3l_dbm":      dbm(al),
        "im3h_dbm":      dbm(ah),
        "im3l_dbc":      dbm(al) - dbm(a1),
        "im3l_phase_deg": phase,
    }
