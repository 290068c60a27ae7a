# ------------------------------------------------------------------
# derivatives.py  Taylor coefficients of a DC sweep, cross-checked
# ------------------------------------------------------------------

import math

import numpy as np


class DerivativeError(ValueError):
    pass


# ------------------------------------------------------------------
# stencils
# ------------------------------------------------------------------

# Seven-point central weights at offsets -3 .. +3 steps, each row already
# divided by k!. g1 and g2 are sixth order and g3 is fourth order.
OFFSETS  = np.arange(-3, 4)
POWERS   = np.arange(1, 4)
STENCILS = np.array([
    [-1.0,   9.0,  -45.0,    0.0,   45.0,  -9.0,  1.0],
    [ 2.0, -27.0,  270.0, -490.0,  270.0, -27.0,  2.0],
    [ 1.0,  -8.0,   13.0,    0.0,  -13.0,   8.0, -1.0],
]) / np.array([[60.0], [360.0], [48.0]])

# 5 grid steps (10 mV): g3 truncation 5e-4 at nVt 34 mV, noise 125x under a 1-step stencil
DEFAULT_STEPS = 5

GRID_TOLERANCE    = 1e-6
NOISE_SIGMAS      = 5.0
TRUNCATION_MARGIN = 2.0
SMOOTH_DEGREE     = 7
ROUNDING          = 16 * np.finfo(float).eps


# ------------------------------------------------------------------
# grid
# ------------------------------------------------------------------

def _sweep(v, i, count):
    """Checked ascending arrays of a uniform sweep and their spacing."""
    try:
        v = np.asarray(v, dtype=float)
        i = np.asarray(i, dtype=float)
    except (TypeError, ValueError):
        raise DerivativeError("v and i must be numeric") from None
    if v.ndim != 1 or i.ndim != 1:
        raise DerivativeError("v and i must be one-dimensional")
    if v.size != i.size:
        raise DerivativeError(f"v has {v.size} points and i has {i.size}")
    if v.size < count:
        raise DerivativeError(f"{v.size} points, fewer than the {count} needed")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise DerivativeError("non-finite value in v or i")

    # ngspice may sweep downwards
    if v[-1] < v[0]:
        v, i = v[::-1], i[::-1]
    spacing = (v[-1] - v[0]) / (v.size - 1)
    if not spacing > 0 or np.max(np.abs(np.diff(v) - spacing)) > GRID_TOLERANCE * spacing:
        raise DerivativeError("v is not a uniform grid")
    return v, i, spacing


def _index(v, spacing, at):
    j = int(round((at - v[0]) / spacing))
    if j < 0 or j >= v.size or abs(v[j] - at) > GRID_TOLERANCE * spacing:
        raise DerivativeError(f"v0 {at:g} V is not a point of the grid")
    return j


def _stencil(v, spacing, at, step):
    """Grid indices of the stencil about at, and its weights for g1 .. g3."""
    if step is None:
        multiple = DEFAULT_STEPS
    else:
        multiple = int(round(step / spacing))
        if multiple < 1 or abs(multiple * spacing - step) > GRID_TOLERANCE * spacing:
            raise DerivativeError(f"step {step:g} V is not a whole multiple of "
                                  f"the grid spacing {spacing:g} V")
    indices = _index(v, spacing, at) + OFFSETS * multiple
    if indices[0] < 0 or indices[-1] >= v.size:
        raise DerivativeError(f"stencil of +-{3 * multiple * spacing:g} V about "
                              f"{at:g} V runs past the ends of the grid")
    return indices, STENCILS / (multiple * spacing) ** POWERS[:, None]


# ------------------------------------------------------------------
# finite difference
# ------------------------------------------------------------------

def finite_difference(v, i, at=0.0, step=None):
    """g1, g2 and g3 at a grid point by seven-point central differences."""
    v, i, spacing = _sweep(v, i, OFFSETS.size)
    indices, weights = _stencil(v, spacing, at, step)
    return weights @ i[indices]


# ------------------------------------------------------------------
# polynomial fit
# ------------------------------------------------------------------

def _fit(v, i, at, half_width, degree):
    """Fit results with the window mask, scaled abscissa and g1 .. g3 weights."""
    if int(degree) != degree or degree < 3:
        raise DerivativeError(f"fit degree {degree} must be a whole number of 3 or more")
    degree = int(degree)
    v, i, spacing = _sweep(v, i, degree + 2)

    # fit over the default stencil's own span
    if half_width is None:
        half_width = 3 * DEFAULT_STEPS * spacing
    if not half_width > 0:
        raise DerivativeError(f"fit half width {half_width:g} V must be positive")
    slack = GRID_TOLERANCE * spacing
    if at - half_width < v[0] - slack or at + half_width > v[-1] + slack:
        raise DerivativeError(f"fit window of +-{half_width:g} V about {at:g} V "
                              f"runs past the ends of the grid")
    inside = np.abs(v - at) <= half_width + slack
    count  = int(np.count_nonzero(inside))
    if count < degree + 2:
        raise DerivativeError(f"{count} points in the fit window, fewer than the "
                              f"{degree + 2} a degree {degree} fit needs")

    # least squares on an abscissa scaled to [-1, 1]
    x        = (v[inside] - at) / half_width
    matrix   = np.polynomial.polynomial.polyvander(x, degree)
    inverse  = np.linalg.pinv(matrix)
    weights  = inverse[1:4] / half_width ** POWERS[:, None]
    residual = i[inside] - matrix @ (inverse @ i[inside])

    # Divide by the degrees of freedom, not the count, so that the RMS
    # estimates the noise sigma rather than understating it.
    rms = float(np.sqrt(np.sum(residual ** 2) / (count - degree - 1)))
    return weights @ i[inside], rms, inside, x, weights


def polynomial_fit(v, i, at=0.0, half_width=None, degree=5):
    """g1, g2 and g3 from a least squares polynomial, and its residual RMS."""
    values, rms, _, _, _ = _fit(v, i, at, half_width, degree)
    return values, rms


# ------------------------------------------------------------------
# cross-check
# ------------------------------------------------------------------

def _noise(i):
    """Noise sigma of a sweep from the upper quartile of its sixth differences."""
    differences = np.abs(np.diff(i, 6))

    # sixth differences of white noise have sigma sqrt(924), and |N(0, 1)|
    # has its upper quartile at 1.15
    return float(np.quantile(differences, 0.75)) / (1.15 * math.sqrt(924.0))


def agree(fd, fit, rtol, floor, label=""):
    """Fail on the first coefficient where the two routes disagree."""
    fd     = np.atleast_1d(np.asarray(fd, dtype=float))
    fit    = np.atleast_1d(np.asarray(fit, dtype=float))
    floor  = np.asarray(floor, dtype=float)
    if floor.ndim == 0:
        floor = np.full(fd.shape, float(floor))
    if fit.shape != fd.shape or floor.shape != fd.shape:
        raise DerivativeError("fd, fit and floor must have the same length")

    prefix = f"{label}: " if label else ""
    for k, (a, b, absolute) in enumerate(zip(fd, fit, floor), start=1):
        if abs(a - b) > rtol * max(abs(a), abs(b)) + absolute:
            raise DerivativeError(f"{prefix}g{k} by finite difference {a:.2e} "
                                  f"and by fit {b:.2e} disagree")


def coefficients(v, i, at=0.0, label="", rtol=0.05, floor=None):
    """Finite-difference g1 .. g3, checked against the polynomial fit."""
    fit, rms, inside, x, weights = _fit(v, i, at, None, 5)
    v, i, spacing = _sweep(v, i, OFFSETS.size)
    indices, stencils = _stencil(v, spacing, at, None)
    fd = stencils @ i[indices]

    if floor is None:
        # weights of fd - fit on each grid point
        difference = np.zeros((POWERS.size, v.size))
        difference[:, indices] += stencils
        difference[:, inside]  -= weights

        # On a smooth curve the routes differ by their truncation, which is
        # near a g3 null larger than the noise. Allow twice the difference
        # they show on a degree-7 fit of the window.
        matrix = np.polynomial.polynomial.polyvander(x, SMOOTH_DEGREE)
        smooth = np.zeros(v.size)
        smooth[inside] = matrix @ np.linalg.lstsq(matrix, i[inside], rcond=None)[0]
        truncation = np.abs(difference @ smooth)

        # Take the noise from the whole sweep with a robust statistic, not
        # from the fit residual: a glitch in the window raises the residual
        # and would hide itself behind its own floor.
        sigma = max(_noise(i), ROUNDING * float(np.max(np.abs(i))))
        floor = (TRUNCATION_MARGIN * truncation
                 + NOISE_SIGMAS * sigma * np.linalg.norm(difference, axis=1))
    else:
        floor = np.asarray(floor, dtype=float)
        if floor.shape != (POWERS.size,) or not np.all(np.isfinite(floor)) or np.any(floor < 0):
            raise DerivativeError("floor must be three finite values of zero or more")

    agree(fd, fit, rtol, floor, label)
    return {
        "g1":    float(fd[0]),
        "g2":    float(fd[1]),
        "g3":    float(fd[2]),
        "fit":   fit,
        "noise": rms,
    }
