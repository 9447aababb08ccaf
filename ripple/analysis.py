"""VREF's ripple against the rail's, from a transient over whole clock periods.

Every waveform is taken as the piecewise-linear curve through ngspice's time points (no
resampling), so the Fourier coefficients are exact integrals of that curve and nothing aliases.
Before the figures, a least-squares polynomial through the period means is taken out of each
waveform (the slow drift of the reference's last settling would otherwise leak into the
clock's bins); the drift it removed is reported.

    harmonic amplitude  |c_k| = |(2/T) * integral over T of v(t) exp(-j 2 pi k f t) dt|,
                        T = n / f, so a sinusoid of peak A at k f gives A
    rejection_k         20 log10(|rail_k| / |vref_k|), dB, positive when VREF moves less
    ripple peak         max |v - drift|;  peak to peak  max(v - drift) - min(v - drift)

Raises ValueError on a vector that is short, not finite, or too sparse for the window.
"""

import numpy as np

MIN_POINTS_PER_PERIOD = 20
MIN_PERIODS = 4
# A line through the period means left the settling tail's curvature in the window: as a step
# between the window's ends it leaked into every harmonic as 1/k (123 nV at 1 MHz on a flat
# rail, tt). Degree 6 brings a flat rail's tones under 1 nV at 1 to 3 MHz.
DRIFT_DEGREE = 6


def window(t, v, t0, period, n):
    """The samples of v on [t0, t0 + n*period], the ends interpolated; (t, v)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v has non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not non-decreasing")
    if n < MIN_PERIODS or period <= 0:
        raise ValueError("the window needs at least %d periods" % MIN_PERIODS)
    t1 = t0 + n * period
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise ValueError("window %.6g to %.6g s lies outside the record %.6g to %.6g s"
                         % (t0, t1, t[0], t[-1]))
    edges = t0 + period * np.arange(n + 1)
    edges[-1] = t1
    inside = t[(t > t0) & (t < t1)]
    tw = np.union1d(inside, edges)
    vw = np.interp(tw, t, v)
    if tw.size < MIN_POINTS_PER_PERIOD * n:
        raise ValueError("%d points over %d periods: fewer than %d a period"
                         % (tw.size, n, MIN_POINTS_PER_PERIOD))
    return tw, vw


def _segment_integrals(t, w):
    """For each segment [t_i, t_i+1]: (int exp(-j w t) dt, int s exp(-j w t) dt), s = t - t_i."""
    h = np.diff(t)
    a = 1j * w * h
    e0 = np.exp(-1j * w * t[:-1])
    small = np.abs(a) < 1e-3
    i0 = np.where(small, h * (1 - a / 2 + a * a / 6), -np.expm1(-a) / np.where(small, 1, 1j * w))
    i1 = np.where(small, h * h * (0.5 - a / 3 + a * a / 8),
                  (-np.expm1(-a) - a * np.exp(-a)) / np.where(small, 1, (1j * w) ** 2))
    return e0 * i0, e0 * i1


def fourier(t, v, f, k):
    """Complex amplitude c_k of the piecewise-linear v over [t[0], t[-1]] (whole periods)."""
    T = t[-1] - t[0]
    if k == 0:
        return np.sum(np.diff(t) * (v[:-1] + v[1:]) / 2) / T
    w = 2 * np.pi * k * f
    j0, j1 = _segment_integrals(t, w)
    slope = np.diff(v) / np.diff(t)
    return 2 / T * np.sum(v[:-1] * j0 + slope * j1)


def detrend(t, v, period, n):
    """v less the least-squares polynomial through its period means, and the polynomial's rise
    over the window. Whole periods of a periodic ripple give equal means, so only the slow drift
    (the reference's settling tail) is taken out. t must hold each period's edges (window()
    puts them in). Degree: drift_degree(n)."""
    h = np.diff(t)
    area = h * (v[:-1] + v[1:]) / 2
    k = np.minimum(((t[:-1] + h / 2 - t[0]) / period).astype(int), n - 1)
    means = np.bincount(k, area, n) / np.bincount(k, h, n)
    span = n * period
    x = 2 * (np.arange(n) + 0.5) / n - 1
    c = np.polynomial.legendre.legfit(x, means, drift_degree(n))
    curve = np.polynomial.legendre.legval(2 * (t - t[0]) / span - 1, c)
    leg = np.polynomial.legendre.legval
    return v - curve, float(leg(1.0, c) - leg(-1.0, c))


def drift_degree(n):
    """DRIFT_DEGREE, or n // 4 for a short window."""
    return min(DRIFT_DEGREE, n // 4)


def ripple(t, v, t0, period, n, harmonics=(1, 2, 3)):
    """Figures of one waveform over n periods from t0: a dict with mean, drift (the removed
    line's rise), peak and pp (about the line), and amp[k] (peak amplitude at k f)."""
    tw, vw = window(t, v, t0, period, n)
    mean = fourier(tw, vw, 1 / period, 0)
    r, drift = detrend(tw, vw, period, n)
    amp = {k: abs(fourier(tw, r, 1 / period, k)) for k in harmonics}
    return {"mean": mean, "drift": drift, "peak": float(np.max(np.abs(r))),
            "pp": float(np.max(r) - np.min(r)), "amp": amp, "points": int(tw.size)}


def rejection_db(rail_amp, vref_amp):
    """20 log10(rail / vref); ValueError when either amplitude is zero."""
    if not (rail_amp > 0 and vref_amp > 0):
        raise ValueError("an amplitude is zero (rail %g, vref %g)" % (rail_amp, vref_amp))
    return 20 * np.log10(rail_amp / vref_amp)
