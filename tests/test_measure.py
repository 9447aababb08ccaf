"""Measurement functions against closed forms on synthetic data."""

import numpy as np
import pytest

from lasvor.measure import (box_tc_ppm, crossing_time, dc_sign, line_regulation_mv_per_v,
                            line_regulation_worst_mv_per_v, linear_fit, phase_margin,
                            psrr_db, settling_time, spot_noise, tracking_ratio,
                            vth_linear_extrapolation)

T = np.arange(-40.0, 126.0, 1.0)          # includes 27 C


def test_box_tc_line():
    v = 1.2 * (1 + 50e-6 * (T - 27))       # exactly 50 ppm/C around V(27)
    assert box_tc_ppm(T, v) == pytest.approx(50.0, rel=1e-12)


def test_box_tc_parabola():
    a, v0 = 2e-6, 0.6
    v = v0 - a * (T - 27) ** 2             # peak at 27 C, lowest at 125 C
    assert box_tc_ppm(T, v) == pytest.approx(a * 98 ** 2 / v0 / 165 * 1e6, rel=1e-12)


def test_box_tc_interpolates_27c():
    t = np.arange(-20.0, 86.0, 5.0)         # 25 and 30 C, no 27 C point
    v = 0.85 * (1 + 30e-6 * (t - 27))       # exactly 30 ppm/C around V(27)
    assert box_tc_ppm(t, v) == pytest.approx(30.0, rel=1e-12)


def test_box_tc_uses_mean_without_27c():
    t = np.array([50.0, 75.0, 100.0])
    v = np.array([1.0, 1.1, 1.2])
    assert box_tc_ppm(t, v) == pytest.approx(0.2 / 1.1 / 50 * 1e6)


@pytest.mark.parametrize("t,v", [([0, 27], [1, 1]), ([0, 27, 50], [1, np.nan, 1]),
                                 ([27, 27.2, 27.5], [1, 1, 1])])
def test_box_tc_rejects(t, v):
    with pytest.raises(ValueError):
        box_tc_ppm(t, v)


def test_line_regulation():
    vdd = np.linspace(1.8, 3.3, 31)
    v = 0.5 + 2e-3 * (vdd - 1.8)           # 2 mV/V
    assert line_regulation_mv_per_v(vdd, v) == pytest.approx(2.0, rel=1e-9)
    assert line_regulation_worst_mv_per_v(vdd, v) == pytest.approx(2.0, rel=1e-9)
    bump = v + 1e-3 * np.sin(np.pi * (vdd - 1.8) / 1.5)      # endpoints unchanged
    assert line_regulation_mv_per_v(vdd, bump) == pytest.approx(2.0, rel=1e-9)
    assert line_regulation_worst_mv_per_v(vdd, bump) > 2.0
    # window: headroom region excluded
    vdd2 = np.linspace(0, 3.3, 67)
    v2 = np.where(vdd2 < 1.8, 0.3 * vdd2, 0.54 + 2e-3 * (vdd2 - 1.8))
    assert line_regulation_mv_per_v(vdd2, v2, lo=1.8) == pytest.approx(2.0, rel=1e-9)


def test_psrr_first_order():
    k, fp, f0 = 1e-2, 1e3, 1e5
    f = np.logspace(0, 9, 9 * 7 + 1)       # 7 points/decade: 100 kHz is not a grid point
    h = k / (1 + 1j * f / fp)
    exact = -20 * np.log10(k / np.sqrt(1 + (f0 / fp) ** 2))
    assert psrr_db(f, h, f0) == pytest.approx(exact, abs=0.01)
    assert psrr_db(f, h, 1.0) == pytest.approx(40.0, abs=1e-3)
    with pytest.raises(ValueError, match="outside"):
        psrr_db(f, h, 2e9)


def test_settling_exponential():
    tau, t0, a, tol = 1e-6, 2e-6, 1.0, 0.01
    t = np.linspace(0, 20e-6, 20001)
    v = np.where(t < t0, 0.0, 1.0 - a * np.exp(-(t - t0) / tau))
    assert settling_time(t, v, t0, 1.0, tol) == pytest.approx(tau * np.log(a / tol), rel=1e-4)
    assert settling_time(t, v, 19e-6, 1.0, tol) == 0.0
    with pytest.raises(ValueError, match="not settled"):
        settling_time(t[t < 5e-6], v[t < 5e-6], t0, 1.0, tol)


def test_crossing_time():
    t = np.linspace(0, 1, 11)
    v = np.sin(2 * np.pi * t)
    assert crossing_time(t, t, 0.55) == pytest.approx(0.55)
    assert crossing_time(t, v, 0.0, rising=False) == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(ValueError, match="never crosses"):
        crossing_time(t, v, 2.0)


def test_vth_extrapolation():
    vth, n, phit, beta, vds, theta = 0.45, 1.3, 0.02585, 2e-4, 0.05, 0.01
    vgs = np.linspace(0, 1.8, 361)
    # linear-region law beta*vds*(vgs - vth - vds/2), softplus into subthreshold,
    # weak mobility degradation so that gm has a peak
    veff = 2 * n * phit * np.log1p(np.exp((vgs - vth - vds / 2) / (2 * n * phit)))
    i_d = beta * vds * veff / (1 + theta * veff)
    assert vth_linear_extrapolation(vgs, i_d, vds) == pytest.approx(vth, abs=0.005)
    with pytest.raises(ValueError, match="end of the sweep"):
        vth_linear_extrapolation(vgs[:100], i_d[:100], vds)


def test_linear_fit_and_tracking():
    tk = np.array([233.15, 300.15, 398.15])
    slope, icpt = linear_fit(tk, 0.7 - 1e-3 * tk)
    assert slope == pytest.approx(-1e-3) and icpt == pytest.approx(0.7)
    assert tracking_ratio(-2e-3, -4e-3) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        tracking_ratio(1e-3, 1e-7)


def test_phase_margin_two_pole():
    a0, p1, p2 = 1e3, 1e2, 1e5             # Hz
    f = np.logspace(-1, 9, 10 * 20 + 1)
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    # |T(fu)| = 1  ->  x = fu^2 solves x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0
    x = max(np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2]).real)
    fu = np.sqrt(x)
    pm = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    pm_m, fu_m = phase_margin(f, t)
    assert pm_m == pytest.approx(pm, abs=0.1)
    assert fu_m == pytest.approx(fu, rel=5e-3)
    assert dc_sign(f, t) == 1 and dc_sign(f, -t) == -1


def test_phase_margin_no_crossing():
    f = np.logspace(0, 6, 61)
    pm, fu = phase_margin(f, 0.5 / (1 + 1j * f / 1e3))
    assert np.isnan(pm) and fu is None
    with pytest.raises(ValueError):
        phase_margin(f, 1e9 / (1 + 1j * f / 1e3))


def test_spot_noise():
    f = np.logspace(0, 8, 81)
    s = 1e-7 * np.sqrt(1 + 1e3 / f)        # 1/f corner at 1 kHz, V/sqrt(Hz)
    assert spot_noise(f, s, 10 ** 3.05) == pytest.approx(1e-7 * np.sqrt(1 + 10 ** -0.05), rel=2e-3)
    assert spot_noise(f, s, 1e5) == pytest.approx(1e-7 * np.sqrt(1.01), rel=1e-12)
