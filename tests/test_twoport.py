# ------------------------------------------------------------------
# test_twoport.py  stability figures, worst case and table reader
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from darsize.twoport import (db, edwards_mu, least_over, read_sp_table,
                             rollett_k, s_from_abcd)

Z0 = 50.0


# ------------------------------------------------------------------
# reference networks and independent routes
# ------------------------------------------------------------------

def series_r(r):
    s11 = r / (r + 2 * Z0)
    s21 = 2 * Z0 / (r + 2 * Z0)
    return s11, s21, s21, s11


def l_pad(rs, rp):
    # series rs at port 1, then rp shunt at port 2, through its normalised Z matrix
    z11 = (rs + rp) / Z0
    z22 = rp / Z0
    z12 = rp / Z0
    den = (z11 + 1) * (z22 + 1) - z12 ** 2
    s11 = ((z11 - 1) * (z22 + 1) - z12 ** 2) / den
    s22 = ((z11 + 1) * (z22 - 1) - z12 ** 2) / den
    s21 = 2 * z12 / den
    return s11, s21, s21, s22


def k_from_y(s11, s12, s21, s22):
    # K is invariant under the change of parameter set, so the Y route
    # shares no arithmetic with the S-parameter formula
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    unit = np.eye(2)
    y = (unit - s) @ np.linalg.inv(unit + s)
    return ((2 * y[0, 0].real * y[1, 1].real - (y[0, 1] * y[1, 0]).real)
            / abs(y[0, 1] * y[1, 0]))


def mu_geometric(s11, s12, s21, s22, reach=3.0):
    # Distance from the centre of the load plane to the nearest load that
    # gives |Gin| >= 1, found by a radial scan and then bisection.
    theta = np.exp(1j * np.linspace(0.0, 2 * np.pi, 40001))

    def unstable(rho):
        gl  = rho * theta
        gin = s11 + s12 * s21 * gl / (1 - s22 * gl)
        return bool(np.any(np.abs(gin) >= 1.0))

    assert not unstable(0.0)
    grid = np.linspace(0.0, reach, 601)
    hits = [rho for rho in grid if unstable(rho)]
    assert hits, "no unstable load within reach"
    high = hits[0]
    low  = high - grid[1]
    for _ in range(60):
        mid = 0.5 * (low + high)
        if unstable(mid):
            high = mid
        else:
            low = mid
    return 0.5 * (low + high)


# ------------------------------------------------------------------
# db
# ------------------------------------------------------------------

def test_db_of_magnitudes():
    assert db(10.0) == pytest.approx(20.0, abs=1e-12)
    assert db(0.1) == pytest.approx(-20.0, abs=1e-12)
    assert db(0.6 + 0.8j) == pytest.approx(0.0, abs=1e-12)
    assert db(0.0) == -np.inf


# ------------------------------------------------------------------
# resistive pads
# ------------------------------------------------------------------

@pytest.mark.parametrize("r", [1.0, 10.0, 50.0, 220.0, 1e4])
def test_series_r_sits_on_both_limits(r):
    # Hand result: num and den of K both come to 8/(r+2)^2 with r = R/Z0,
    # and mu comes to (4r+4)/(4r+4), so a lone series R gives exactly 1.
    s = series_r(r)
    assert rollett_k(*s) == pytest.approx(1.0, abs=1e-12)
    assert edwards_mu(*s) == pytest.approx(1.0, abs=1e-12)
    assert k_from_y(*s) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("r", [10.0, 220.0])
def test_series_r_matches_abcd(r):
    got  = s_from_abcd(1.0, r, 0.0, 1.0, z0=Z0)
    want = series_r(r)
    np.testing.assert_allclose(got, want, rtol=0, atol=1e-14)


@pytest.mark.parametrize("rs, rp", [(10.0, 100.0), (50.0, 25.0), (3.0, 400.0)])
def test_l_pad_k_above_one(rs, rp):
    # Hand result from the Z matrix: (2 z11 z22 - z12^2)/z12^2 = 1 + 2 rs/rp
    s = l_pad(rs, rp)
    k = rollett_k(*s)
    assert k == pytest.approx(1 + 2 * rs / rp, rel=1e-12)
    assert k == pytest.approx(k_from_y(*s), rel=1e-9)
    assert k > 1


@pytest.mark.parametrize("rs, rp", [(10.0, 100.0), (50.0, 25.0), (3.0, 400.0)])
def test_l_pad_mu_matches_geometry(rs, rp):
    s = l_pad(rs, rp)
    assert s[0] != pytest.approx(s[3])
    mu = edwards_mu(*s)
    assert mu > 1
    assert mu == pytest.approx(mu_geometric(*s), rel=1e-6)


@pytest.mark.parametrize("atten_db", [1.0, 3.0, 6.0, 20.0])
def test_matched_tee_attenuator(atten_db):
    a  = 10 ** (-atten_db / 20)
    r1 = Z0 * (1 - a) / (1 + a)
    r2 = 2 * Z0 * a / (1 - a ** 2)

    # tee as series r1, shunt r2, series r1
    s = s_from_abcd(1 + r1 / r2, 2 * r1 + r1 ** 2 / r2, 1 / r2, 1 + r1 / r2, z0=Z0)
    np.testing.assert_allclose(s, (0, a, a, 0), rtol=0, atol=1e-12)

    assert rollett_k(*s) == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-12)
    assert edwards_mu(*s) == pytest.approx(1 / a ** 2, rel=1e-12)


# ------------------------------------------------------------------
# unstable cases
# ------------------------------------------------------------------

def test_negative_series_r_gives_k_below_one():
    s = l_pad(-10.0, 100.0)
    k = rollett_k(*s)
    assert k == pytest.approx(0.8, rel=1e-12)
    assert k == pytest.approx(k_from_y(*s), rel=1e-9)
    assert edwards_mu(*s) < 1


def test_high_gain_device_gives_k_below_one():
    # Low-frequency FET figures with strong feedback through S12
    s11 = 0.869 * np.exp(-1j * np.deg2rad(159))
    s12 = 0.031 * np.exp(-1j * np.deg2rad(9))
    s21 = 4.250 * np.exp(1j * np.deg2rad(61))
    s22 = 0.507 * np.exp(-1j * np.deg2rad(117))
    k   = rollett_k(s11, s12, s21, s22)
    assert k < 1
    assert k == pytest.approx(k_from_y(s11, s12, s21, s22), rel=1e-9)
    assert edwards_mu(s11, s12, s21, s22) < 1


def test_k_above_one_with_large_delta_fails_on_mu():
    # Matched ports with |S12 S21| = 1.25 give K of 1.025 but |delta| of
    # 1.25, so only mu (here 1/1.25) flags the device.
    s = (0.0, 1.0, 1.25, 0.0)
    assert rollett_k(*s) == pytest.approx(1.025, rel=1e-12)
    assert edwards_mu(*s) == pytest.approx(0.8, rel=1e-12)


def test_input_reflection_above_one_gives_negative_mu():
    s = (1.2, 0.05, 2.0, 0.3)
    assert edwards_mu(*s) < 0


# ------------------------------------------------------------------
# just past each limit
# ------------------------------------------------------------------

@pytest.mark.parametrize("target", [1.001, 0.999])
def test_k_either_side_of_one(target):
    # K = 1 + 2 rs/rp, so rs/rp of +-0.0005 lands at 1.001 and 0.999
    rp = 200.0
    s  = l_pad(rp * (target - 1) / 2, rp)
    k  = rollett_k(*s)
    assert k == pytest.approx(target, abs=1e-12)
    assert k == pytest.approx(k_from_y(*s), abs=1e-9)
    assert (k >= 1) == (target > 1)


@pytest.mark.parametrize("target", [1.001, 0.999])
def test_k_either_side_of_one_complex(target):
    # Complex S with S12 S21 = x e^(j phi) and K solved for x; the Y route checks it
    s11 = 0.35 * np.exp(1j * 0.7)
    s22 = 0.55 * np.exp(-1j * 1.9)
    phi = 2.3
    q   = s11 * s22
    e   = np.exp(1j * phi)

    # K = target  <=>  x^2 - 2 (Re(q conj e) + target) x + (1 - |s11|^2 - |s22|^2 + |q|^2) = 0
    b = -2 * ((q * np.conj(e)).real + target)
    c = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(q) ** 2
    x = min(np.roots([1.0, b, c]).real)
    s = (s11, 0.1 * e, x / 0.1, s22)

    k = rollett_k(*s)
    assert k == pytest.approx(target, abs=1e-12)
    assert k_from_y(*s) == pytest.approx(target, abs=1e-9)
    assert (k >= 1) == (target > 1)


@pytest.mark.parametrize("target", [1.001, 0.999])
def test_mu_either_side_of_one(target):
    # With S11 = 0, mu = 1/(|S22| + |S12 S21|)
    s22 = 0.4 * np.exp(-1j * np.deg2rad(60))
    s12 = 0.1 * np.exp(1j * np.deg2rad(30))
    s21 = (1 / target - 0.4) / 0.1 * np.exp(1j * np.deg2rad(140))
    s   = (0.0, s12, s21, s22)

    mu = edwards_mu(*s)
    assert mu == pytest.approx(target, abs=1e-12)
    assert mu_geometric(*s) == pytest.approx(target, abs=1e-6)
    assert (mu >= 1) == (target > 1)


def test_figures_over_frequency_keep_shape():
    freq = np.linspace(10e6, 2e9, 7)
    s11  = 0.2 * np.exp(-1j * freq / 1e9)
    s12  = 0.02 * np.exp(1j * freq / 2e9)
    s21  = 3.0 * np.exp(1j * (np.pi - freq / 1e9))
    s22  = 0.5 * np.exp(-1j * freq / 5e8)
    k    = rollett_k(s11, s12, s21, s22)
    mu   = edwards_mu(s11, s12, s21, s22)
    assert k.shape == mu.shape == freq.shape
    for i in range(freq.size):
        assert k[i] == pytest.approx(rollett_k(s11[i], s12[i], s21[i], s22[i]), rel=1e-15)
        assert mu[i] == pytest.approx(edwards_mu(s11[i], s12[i], s21[i], s22[i]), rel=1e-15)


# ------------------------------------------------------------------
# least_over
# ------------------------------------------------------------------

FREQ = np.array([10e6, 100e6, 1e9, 2e9])


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("where", ["first", "last"])
def test_least_over_picks_label(order, where):
    figures = {
        "auxen_low": (FREQ, np.array([1.30, 1.20, 1.10, 1.15])),
        "ba7":       (FREQ, np.array([1.25, 1.18, 1.12, 1.14])),
        "ba15":      (FREQ, np.array([1.40, 1.35, 1.31, 1.33])),
    }
    labels = list(figures)
    worst  = labels[0] if where == "first" else labels[-1]
    figures[worst] = (FREQ, np.array([1.09, 1.05, 1.02, 1.03]))
    if order == "reverse":
        figures = dict(reversed(list(figures.items())))

    assert least_over(figures) == (1.02, worst, 1e9)


@pytest.mark.parametrize("where", [0, -1])
def test_least_over_picks_frequency(where):
    value = np.array([1.20, 1.10, 1.05, 1.08])
    value[where] = 1.01
    figures = {"ba0": (FREQ, np.full(4, 1.5)), "ba1": (FREQ, value)}
    assert least_over(figures) == (1.01, "ba1", FREQ[where])


def test_least_over_below_one_and_lists():
    figures = {0: ([1e7, 2e9], [1.2, 0.97]), 1: ([1e7, 2e9], [0.99, 1.3])}
    assert least_over(figures) == (0.97, 0, 2e9)


@pytest.mark.parametrize("figures", [
    {},
    {"ba0": (FREQ, np.ones(3))},
    {"ba0": (FREQ[:3], np.ones(4))},
    {"ba0": (FREQ, np.array([1.0, np.nan, 1.0, 1.0]))},
    {"ba0": (FREQ, np.array([1.0, np.inf, 1.0, 1.0]))},
    {"ba0": (FREQ, np.array([1.0, -np.inf, 1.0, 1.0]))},
    {"ba0": (np.array([1e7, np.nan, 1e9, 2e9]), np.ones(4))},
    {"ba0": (np.array([]), np.array([]))},
    {"ba0": (FREQ, np.ones(4)), "ba1": (np.array([]), np.array([]))},
    {"ba0": (FREQ, np.ones(4) + 0.1j)},
    {"ba0": (FREQ, np.ones((2, 2)))},
    {"ba0": FREQ},
], ids=["empty", "short_value", "short_freq", "nan", "inf", "minus_inf",
        "nan_freq", "empty_arrays", "one_empty", "complex", "two_dim", "not_pair"])
def test_least_over_rejects(figures):
    with pytest.raises(ValueError):
        least_over(figures)


# ------------------------------------------------------------------
# read_sp_table
# ------------------------------------------------------------------

HEADER = "freq re_s11 im_s11 re_s21 im_s21 re_s12 im_s12 re_s22 im_s22"
ROWS   = ["1e7 0.1 -0.2 2.0 0.5 0.01 0.02 0.3 -0.4",
          "2e9 -0.15 0.05 1.5 -0.7 0.03 0.01 0.2 0.25"]


def write_table(tmp_path, lines, name="sp.txt"):
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read_table(tmp_path):
    table = read_sp_table(write_table(tmp_path, [HEADER] + ROWS))
    np.testing.assert_array_equal(table.freq, [1e7, 2e9])
    np.testing.assert_array_equal(table.s11, [0.1 - 0.2j, -0.15 + 0.05j])
    np.testing.assert_array_equal(table.s21, [2.0 + 0.5j, 1.5 - 0.7j])
    np.testing.assert_array_equal(table.s12, [0.01 + 0.02j, 0.03 + 0.01j])
    np.testing.assert_array_equal(table.s22, [0.3 - 0.4j, 0.2 + 0.25j])
    k = rollett_k(table.s11, table.s12, table.s21, table.s22)
    assert k[1] == pytest.approx(k_from_y(-0.15 + 0.05j, 0.03 + 0.01j,
                                          1.5 - 0.7j, 0.2 + 0.25j), rel=1e-9)


def test_read_table_columns_by_name(tmp_path):
    header = "re_s22 im_s22 freq re_s12 im_s12 re_s11 im_s11 re_s21 im_s21 extra"
    row    = "0.3 -0.4 1e7 0.01 0.02 0.1 -0.2 2.0 0.5 99"
    table  = read_sp_table(write_table(tmp_path, [header, row]))
    assert table.freq[0] == 1e7
    assert table.s11[0] == 0.1 - 0.2j
    assert table.s12[0] == 0.01 + 0.02j
    assert table.s21[0] == 2.0 + 0.5j
    assert table.s22[0] == 0.3 - 0.4j


def test_read_table_no_trailing_newline(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("\n".join([HEADER] + ROWS))
    assert read_sp_table(path).freq.size == 2


@pytest.mark.parametrize("lines, line, message", [
    ([HEADER, ROWS[0], "2e9 -0.15 0.05 1.5 abc 0.03 0.01 0.2 0.25"], 3, "not a number"),
    ([HEADER, "1e7 0.1 -0.2 2.0 0.5 0.01 0.02 0.3", ROWS[1]],       2, "8 fields"),
    ([HEADER, ROWS[0] + " 0.5", ROWS[1]],                           2, "10 fields"),
    ([HEADER, ROWS[0], "", ROWS[1]],                                3, "0 fields"),
    ([HEADER, ROWS[0], "2e9 -0.15 0.05 1.5 -0.7 0.03 nan 0.2 0.25"], 3, "not finite"),
    ([HEADER.replace(" re_s12", ""), ROWS[0]],                       1, "re_s12"),
    ([HEADER + " freq", ROWS[0] + " 1"],                             1, "twice"),
], ids=["non_number", "short_row", "long_row", "blank_line", "nan",
        "missing_column", "duplicate_column"])
def test_read_table_rejects_garbled(tmp_path, lines, line, message):
    path = write_table(tmp_path, lines)
    with pytest.raises(ValueError, match=re.escape(f"{path}:{line}:") + ".*" + message):
        read_sp_table(path)


def test_read_table_rejects_empty_file(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("")
    with pytest.raises(ValueError, match=re.escape(str(path)) + ".*empty"):
        read_sp_table(path)


def test_read_table_rejects_header_only(tmp_path):
    path = write_table(tmp_path, [HEADER])
    with pytest.raises(ValueError, match="no data rows"):
        read_sp_table(path)


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sp_table(tmp_path / "absent.txt")
