"""Figures of merit of a voltage reference, computed from simulated vectors.

Plain numpy functions. Every one checks its input and raises
ValueError rather than return a number it cannot stand behind.
Units: volts, amperes, seconds, hertz, degrees C unless a name says otherwise.
"""

import numpy as np


def _vec(x, name, n_min=2):
    """1-D finite real float array; a complex array must have zero imaginary part
    (ngspice stores the frequency of an AC plot as complex)."""
    a = np.asarray(x)
    if np.iscomplexobj(a):
        if np.any(a.imag != 0):
            raise ValueError("%s must be real" % name)
        a = a.real
    a = np.asarray(a, float).ravel()
    if a.size < n_min:
        raise ValueError("%s needs at least %d points, got %d" % (name, n_min, a.size))
    if not np.all(np.isfinite(a)):
        raise ValueError("%s has non-finite values" % name)
    return a


def _pair(x, y, xname, yname, n_min=2, complex_y=False):
    x = _vec(x, xname, n_min)
    if complex_y:
        y = np.asarray(y, complex).ravel()
        if not np.all(np.isfinite(y)):
            raise ValueError("%s has non-finite values" % yname)
    else:
        y = _vec(y, yname, n_min)
    if x.size != y.size:
        raise ValueError("%s and %s differ in length (%d, %d)"
                         % (xname, yname, x.size, y.size))
    return x, y


def _freq_axis(freq):
    f = _vec(freq, "freq")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    return f


def _loginterp(f, y, f0, what):
    """10**interp(log10 f0) of log10 y over log10 f; f0 must lie in the sweep."""
    if not f[0] <= f0 <= f[-1]:
        raise ValueError("f0 = %g Hz outside the sweep %g..%g Hz" % (f0, f[0], f[-1]))
    if np.any(y <= 0):
        raise ValueError("%s must be > 0 for log interpolation" % what)
    return 10 ** np.interp(np.log10(f0), np.log10(f), np.log10(y))


# --------------------------------------------------------------- temperature

def box_tc_ppm(temp_c, v, t_nom=27.0):
    """Box-method temperature coefficient in ppm/C.

        TC = (Vmax - Vmin) / (V(Tnom) * (Tmax - Tmin)) * 1e6

    V(Tnom) is v interpolated linearly at Tnom (27 C) when Tnom lies inside
    the swept range (as ngspice's `meas ... find v at=27` reads it in the
    tc_mc deck), else the mean of v. Vmax/Vmin are over the whole sweep,
    whatever temperature they occur at.
    """
    t, v = _pair(temp_c, v, "temp_c", "v", n_min=3)
    span = t.max() - t.min()
    if span < 1.0:
        raise ValueError("temperature span %.3g C < 1 C" % span)
    if t.min() <= t_nom <= t.max():
        order = np.argsort(t)
        v_nom = np.interp(t_nom, t[order], v[order])
    else:
        v_nom = v.mean()
    if v_nom == 0:
        raise ValueError("V(Tnom) is 0")
    return (v.max() - v.min()) / (abs(v_nom) * span) * 1e6


# --------------------------------------------------------------- supply

def _supply_window(vdd, v, lo, hi):
    x, y = _pair(vdd, v, "vdd", "v")
    keep = np.ones(x.size, bool)
    if lo is not None:
        keep &= x >= lo
    if hi is not None:
        keep &= x <= hi
    x, y = x[keep], y[keep]
    if x.size < 2 or x.max() - x.min() <= 0:
        raise ValueError("line regulation needs >= 2 distinct vdd points in the window")
    return x, y


def line_regulation_mv_per_v(vdd, v, lo=None, hi=None):
    """Line regulation in mV/V, endpoint definition (the headline figure).

        LR = |V(VDDmax) - V(VDDmin)| / (VDDmax - VDDmin) * 1e3

    over the sweep points with lo <= vdd <= hi (default: whole sweep).
    """
    x, y = _supply_window(vdd, v, lo, hi)
    i, j = np.argmin(x), np.argmax(x)
    return abs(y[j] - y[i]) / (x[j] - x[i]) * 1e3


def line_regulation_worst_mv_per_v(vdd, v, lo=None, hi=None):
    """Line regulation in mV/V, box definition (never below the endpoint one).

        LR_box = (max V - min V) / (VDDmax - VDDmin) * 1e3

    over the sweep points with lo <= vdd <= hi; catches a non-monotonic V(VDD)
    whose endpoints happen to agree.
    """
    x, y = _supply_window(vdd, v, lo, hi)
    return (y.max() - y.min()) / (x.max() - x.min()) * 1e3


def psrr_db(freq, h, f0):
    """Power-supply rejection in dB at f0 (positive = rejection).

        PSRR(f0) = -20 log10 |H(f0)|,  H = V(vref)/V(vdd), VDD source 'ac 1'

    |H| is interpolated linearly in log|H| versus log f between sweep points.
    """
    f = _freq_axis(freq)
    _, h = _pair(f, h, "freq", "h", complex_y=True)
    return -20 * np.log10(_loginterp(f, np.abs(h), f0, "|h|"))


# --------------------------------------------------------------- transient

def _time_pair(t, v):
    t, v = _pair(t, v, "t", "v")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must be non-decreasing")
    return t, v


def _cross(t0, t1, v0, v1, level):
    """Time where the segment (t0,v0)-(t1,v1) reaches level (linear)."""
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settling_time(t, v, t_start, v_final, tol_rel=0.01):
    """Settling time to a +-tol_rel*|v_final| band, measured from t_start.

        ts = t_last - t_start,  t_last = last time |v - v_final| = tol_rel*|v_final|
        after which v stays inside the band up to the end of the record.

    The band edge crossing is linearly interpolated. Returns 0.0 when v is
    inside the band from t_start on. Raises ValueError when v is outside the
    band at the end of the record (not settled).
    """
    t, v = _time_pair(t, v)
    if not t[0] <= t_start < t[-1]:
        raise ValueError("t_start %g outside the record %g..%g" % (t_start, t[0], t[-1]))
    band = tol_rel * abs(v_final)
    if band <= 0:
        raise ValueError("tol_rel * |v_final| must be > 0")
    keep = t > t_start                  # record from t_start on, v(t_start) interpolated
    v = np.concatenate(([np.interp(t_start, t, v)], v[keep]))
    t = np.concatenate(([t_start], t[keep]))
    out = np.abs(v - v_final) > band
    if out[-1]:
        raise ValueError("v not settled: |v - v_final| = %g > band %g at the end"
                         % (abs(v[-1] - v_final), band))
    if not out.any():
        return 0.0
    k = np.nonzero(out)[0][-1]          # last sample outside; k+1 is inside
    edge = v_final + band * np.sign(v[k] - v_final)
    return _cross(t[k], t[k + 1], v[k], v[k + 1], edge) - t_start


def crossing_time(t, v, level, rising=True):
    """First time v crosses level, linearly interpolated.

        rising:  v[i] < level <= v[i+1];   falling: v[i] > level >= v[i+1]
    """
    t, v = _time_pair(t, v)
    if rising:
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if idx.size == 0:
        raise ValueError("v never crosses %g %s" % (level, "rising" if rising else "falling"))
    i = idx[0]
    return _cross(t[i], t[i + 1], v[i], v[i + 1], level)


# --------------------------------------------------------------- devices

def vth_linear_extrapolation(vgs, id, vds):
    """Threshold voltage by linear extrapolation at the gm peak (ELR), linear region.

        gm = d id / d vgs (numpy.gradient),  k = argmax gm
        VTH = vgs[k] - id[k] / gm[k] - vds / 2

    Use a fine vgs sweep at small vds. For a PMOS pass magnitudes |vgs|, |id|, |vds|.
    Raises ValueError if the gm peak sits at either end of the sweep.
    """
    x, y = _pair(vgs, id, "vgs", "id", n_min=5)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("vgs has repeated points")
    gm = np.gradient(y, x)
    k = int(np.argmax(gm))
    if k == 0 or k == x.size - 1:
        raise ValueError("gm peak at the end of the sweep (vgs = %g); widen the sweep" % x[k])
    return x[k] - y[k] / gm[k] - vds / 2


def linear_fit(x, y):
    """Least-squares line y = slope * x + intercept; returns (slope, intercept).
    E.g. VTH(T) in kelvin extrapolated to 0 K is the intercept."""
    x, y = _pair(x, y, "x", "y")
    if x.max() == x.min():
        raise ValueError("x has no spread")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def tracking_ratio(dvref, dvth):
    """Tracking ratio  r = dVREF / dVTH  (e.g. change across corners or temperature)."""
    if not (np.isfinite(dvref) and np.isfinite(dvth)):
        raise ValueError("non-finite input")
    if abs(dvth) < 1e-6:
        raise ValueError("|dvth| = %g V < 1 uV: ratio undefined" % abs(dvth))
    return dvref / dvth


# --------------------------------------------------------------- loop / noise

def phase_margin(freq, t_complex):
    """Phase margin of a loop from its return ratio T(f).

    Convention: T = -(returned / injected), so a negative-feedback loop has T
    real and positive at low frequency (phase 0) and its phase falls with f.
    fu is the first frequency where |T| falls through 1 (interpolated in
    log|T| versus log f); the phase is unwrapped from the lowest frequency and
    interpolated versus log f:

        PM = 180 + angle(T(fu))  [deg]

    Returns (pm_deg, fu_hz). If |T| < 1 everywhere returns (nan, None); if |T|
    never falls through 1 within the sweep raises ValueError. Check
    dc_sign(freq, T) == +1 first: for a positive-feedback T the number is meaningless.
    """
    f = _freq_axis(freq)
    _, t = _pair(f, t_complex, "freq", "t_complex", complex_y=True)
    mag = np.abs(t)
    if np.all(mag < 1):
        return float("nan"), None
    down = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if down.size == 0:
        raise ValueError("|T| never falls through 1 inside the sweep (|T| > 1 at %g Hz)"
                         % f[-1])
    i = down[0]
    if mag[i + 1] <= 0:
        raise ValueError("|T| is 0 at %g Hz" % f[i + 1])
    lf, lm = np.log10(f[i:i + 2]), np.log10(mag[i:i + 2])
    lfu = lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])
    phase = np.degrees(np.unwrap(np.angle(t)))
    ph_u = np.interp(lfu, lf, phase[i:i + 2])
    return float(180 + ph_u), float(10 ** lfu)


def dc_sign(freq, t_complex, f=1.0):
    """Sign (+1 / -1) of Re T at the sweep point nearest f (1 Hz): +1 means
    negative feedback with the T = -(returned/injected) convention."""
    fr = _freq_axis(freq)
    _, t = _pair(fr, t_complex, "freq", "t_complex", complex_y=True)
    re = t[np.argmin(np.abs(np.log10(fr) - np.log10(f)))].real
    if re == 0:
        raise ValueError("Re T is 0 near %g Hz: sign undefined" % f)
    return 1 if re > 0 else -1


def spot_noise(freq, onoise_density, f0):
    """Noise density at f0 by log-log interpolation:

        S(f0) = 10**interp(log10 f0, log10 f, log10 S)

    Works for V/sqrt(Hz) (ngspice onoise_spectrum) or V^2/Hz alike.
    """
    f = _freq_axis(freq)
    _, s = _pair(f, onoise_density, "freq", "onoise_density")
    return float(_loginterp(f, s, f0, "noise density"))
