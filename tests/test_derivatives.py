# ------------------------------------------------------------------
# test_derivatives.py  Taylor coefficients of a DC sweep, cross-checked
# ------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from darsize import derivatives
from darsize.derivatives import DerivativeError

STEP  = 2e-3
V     = np.arange(-30, 31) * STEP
I0    = 1e-6
N     = 1.3
VT    = 0.02585
SLOPE = N * VT
A0    = 2e-3
A1    = 20e-3
A2    = 0.1
A3    = 0.5
SIGMA = 1e-9
LABEL = "tt, vba 0.412 V"


# ------------------------------------------------------------------
# sweeps
# ------------------------------------------------------------------

def exponential(v=V):
    return I0 * np.exp(v / SLOPE)


def cubic(a3, v=V):
    return A0 + A1 * v + A2 * v ** 2 + a3 * v ** 3


def ds_null(v=V, aux=1e-4):
    # the main device's cubic cancels the aux device's g3 at 0 V
    return A0 + A1 * v + aux * np.exp(v / SLOPE) - aux / (6 * SLOPE ** 3) * v ** 3


def noisy(current):
    return current + np.random.default_rng(1).normal(0.0, SIGMA, current.size)


def fd_route(v, i, at):
    return derivatives.finite_difference(v, i, at)


def fit_route(v, i, at):
    return derivatives.polynomial_fit(v, i, at)[0]


ROUTES = pytest.mark.parametrize("route", [fd_route, fit_route], ids=["fd", "fit"])


# ------------------------------------------------------------------
# closed forms
# ------------------------------------------------------------------

@ROUTES
@pytest.mark.parametrize("at", [0.0, 0.02])
def test_exponential_matches_closed_form(route, at):
    expected = [I0 * math.exp(at / SLOPE) / SLOPE ** k / math.factorial(k) for k in (1, 2, 3)]
    assert route(V, exponential(), at) == pytest.approx(expected, rel=0.01)


@ROUTES
@pytest.mark.parametrize("a3", [A3, -A3])
@pytest.mark.parametrize("at", [0.0, 0.02])
def test_cubic_is_exact(route, a3, at):
    expected = [A1 + 2 * A2 * at + 3 * a3 * at ** 2, A2 + 3 * a3 * at, a3]
    assert route(V, cubic(a3), at) == pytest.approx(expected, rel=1e-9)


def test_coefficients_report_both_routes():
    current  = noisy(cubic(A3))
    got      = derivatives.coefficients(V, current, label=LABEL)
    fit, rms = derivatives.polynomial_fit(V, current)
    assert [got["g1"], got["g2"], got["g3"]] == list(derivatives.finite_difference(V, current))
    assert np.array_equal(got["fit"], fit)
    assert got["noise"] == rms


def test_downward_sweep_matches_upward():
    current = noisy(cubic(A3))
    up      = derivatives.coefficients(V, current, at=0.02)
    down    = derivatives.coefficients(V[::-1], current[::-1], at=0.02)
    assert down["g3"] == pytest.approx(up["g3"], rel=1e-12)


# ------------------------------------------------------------------
# noise and g3 nulls
# ------------------------------------------------------------------

@pytest.mark.parametrize("a3", [A3, -A3, 0.0])
def test_noisy_cubic_passes(a3):
    got = derivatives.coefficients(V, noisy(cubic(a3)), label=LABEL)

    # FD noise on g3 is 0.45 SIGMA / (10 mV)^3, about 5e-4
    assert got["g1"] == pytest.approx(A1, abs=1e-6)
    assert got["g2"] == pytest.approx(A2, abs=1e-4)
    assert got["g3"] == pytest.approx(a3, abs=5e-3)
    assert got["fit"] == pytest.approx([A1, A2, a3], abs=5e-3)


@pytest.mark.parametrize("sweep", [ds_null, lambda: noisy(ds_null())], ids=["clean", "noisy"])
def test_ds_null_passes(sweep):
    got = derivatives.coefficients(V, sweep(), label=LABEL)

    # the aux device alone has g3 0.22 A/V^3
    assert abs(got["g3"])     < 2e-3
    assert abs(got["fit"][2]) < 2e-3


def test_zero_floor_fails_at_null():
    with pytest.raises(DerivativeError, match=f"^{LABEL}: g3 by finite difference"):
        derivatives.coefficients(V, noisy(cubic(0.0)), label=LABEL, floor=[0.0, 0.0, 0.0])


# ------------------------------------------------------------------
# agreement limit
# ------------------------------------------------------------------

@pytest.mark.parametrize("fd, fit", [(1.0, 0.949), (0.949, 1.0), (-1.0, -0.949)])
def test_just_over_rtol_fails(fd, fit):
    message = f"{LABEL}: g3 by finite difference {fd:.2e} and by fit {fit:.2e} disagree"
    with pytest.raises(DerivativeError, match=f"^{re.escape(message)}$"):
        derivatives.agree([A1, A2, fd], [A1, A2, fit], 0.05, [0.0, 0.0, 0.0], label=LABEL)


@pytest.mark.parametrize("fd, fit", [(1.0, 0.951), (0.951, 1.0), (-1.0, -0.951)])
def test_just_under_rtol_passes(fd, fit):
    derivatives.agree([A1, A2, fd], [A1, A2, fit], 0.05, [0.0, 0.0, 0.0], label=LABEL)


@pytest.mark.parametrize("fd, fit", [(1e-6, -1e-6), (-1e-6, 1e-6)])
def test_floor_near_null(fd, fit):
    # rtol adds 5e-8 to the floor, so 1.95e-6 is the edge
    derivatives.agree([A1, A2, fd], [A1, A2, fit], 0.05, [0.0, 0.0, 1.96e-6], label=LABEL)
    with pytest.raises(DerivativeError, match=f"^{LABEL}: g3"):
        derivatives.agree([A1, A2, fd], [A1, A2, fit], 0.05, [0.0, 0.0, 1.94e-6], label=LABEL)


def test_agree_length_mismatch_fails():
    with pytest.raises(DerivativeError, match="same length"):
        derivatives.agree([A1, A2, A3], [A1, A2], 0.05, 0.0)


def test_first_disagreeing_coefficient_is_named():
    with pytest.raises(DerivativeError, match="^g2 by finite difference"):
        derivatives.agree([A1, A2, 1.0], [A1, 2 * A2, 2.0], 0.05, [0.0, 0.0, 0.0])


# ------------------------------------------------------------------
# genuine disagreement
# ------------------------------------------------------------------

def spike(at, height):
    return height * np.isclose(V, at)


def step(at, height):
    return height * (V > at)


# The spike sits on a stencil point and the step between the inner two,
# so the stencil sees them whole and the fit spreads them over its window.
@pytest.mark.parametrize("sweep", [cubic(A3), ds_null()], ids=["cubic", "ds_null"])
@pytest.mark.parametrize("glitch", [spike(0.02, 1e-5), step(0.015, 1e-4)], ids=["spike", "step"])
def test_glitch_on_stencil_fails(sweep, glitch):
    with pytest.raises(DerivativeError, match=f"^{LABEL}: g"):
        derivatives.coefficients(V, noisy(sweep) + glitch, label=LABEL)


@pytest.mark.xfail(strict=True, reason="listed miss: a glitch between stencil points moves only "
                                       "the fit, and the degree-7 truncation allowance absorbs it")
def test_glitch_off_stencil_fails():
    with pytest.raises(DerivativeError, match=f"^{LABEL}: g"):
        derivatives.coefficients(V, noisy(ds_null()) + spike(0.004, 1e-4), label=LABEL)


# ------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------

def shifted():
    v = V.copy()
    v[40] += 0.1 * STEP
    return v


def with_value(array, index, value):
    array = np.array(array, dtype=float)
    array[index] = value
    return array


@pytest.mark.parametrize("call, message", [
    (lambda: derivatives.coefficients(V, cubic(A3)[:-1]),                       "61 points and i has 60"),
    (lambda: derivatives.coefficients(V, with_value(cubic(A3), 10, math.nan)),  "non-finite"),
    (lambda: derivatives.coefficients(with_value(V, 3, math.inf), cubic(A3)),   "non-finite"),
    (lambda: derivatives.coefficients(V, ["abc"] * V.size),                     "numeric"),
    (lambda: derivatives.coefficients(shifted(), cubic(A3, shifted())),         "not a uniform grid"),
    (lambda: derivatives.coefficients(V[:5], cubic(A3, V[:5])),                 "fewer than the 7"),
    (lambda: derivatives.coefficients(V, cubic(A3), at=0.001),                  "not a point of the grid"),
    (lambda: derivatives.coefficients(V, cubic(A3), at=0.04),                   "runs past the ends"),
    (lambda: derivatives.coefficients(V, cubic(A3), floor=[0.0, 0.0]),          "floor"),
    (lambda: derivatives.finite_difference(V, cubic(A3), at=0.04),              "stencil .* runs past"),
    (lambda: derivatives.finite_difference(V, cubic(A3), at=0.2),               "not a point of the grid"),
    (lambda: derivatives.finite_difference(V, cubic(A3), step=0.003),           "whole multiple"),
    (lambda: derivatives.finite_difference(V[:5], cubic(A3, V[:5])),            "fewer than the 7"),
    (lambda: derivatives.polynomial_fit(V, cubic(A3), half_width=0.07),         "window .* runs past"),
    (lambda: derivatives.polynomial_fit(V, cubic(A3), half_width=0.004),        "fewer than the 7"),
    (lambda: derivatives.polynomial_fit(V, cubic(A3), degree=2),                "degree"),
], ids=["lengths", "nan", "inf", "text", "non_uniform", "short", "off_grid", "coefficients_past_end",
        "floor_shape", "stencil_past_end", "outside_grid", "step_not_whole", "stencil_short",
        "window_past_end", "window_short", "low_degree"])
def test_bad_input_fails(call, message):
    with pytest.raises(DerivativeError, match=message):
        call()
