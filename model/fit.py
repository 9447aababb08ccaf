"""The model's parameters from block runs at one corner (LASVOR architecture, section 7).

MN6's and MN4's laws are fitted at each temperature of the sweep on the replicas at their own
bias (MN6 at I6 = m I4, MN4 at VREF and the core's VD) and kept as tables over temperature;
the threshold lines VTH0 - k T are linear fits of the tables, for the report.

Inputs (arrays over the temperature sweep unless named): the probed core's VD, PG, I4 and Ic;
the leaf die's Ia and Ib; the same over the supply sweep at the corner's temperature; the
replicas' sweeps (MN6 and MN4 in VGS, MN4 at the core's VD; MP4 at two drain voltages and MPc
at D3, both at the core's PG; MN1 as a diode). Nothing here reads the top cell's VREF.
"""

import numpy as np
from scipy.optimize import least_squares

from model import equations as eq


class FitError(ValueError):
    """A fit that cannot be trusted (too few points, no convergence, a bad residual)."""


WIN6 = 1.5          # MN6's law is fitted over I6/WIN6 .. I6*WIN6 at each temperature
WIN4 = 0.04         # MN4's law over VREF +- WIN4 (V) at each temperature
RESID_MAX = 0.02    # largest rms relative residual a law may keep


def _finite(name, a):
    a = np.asarray(a, float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise FitError("%s is empty or not finite" % name)
    return a


def fit_sat_law(temp_c, vg, i6, i_op, alpha=None):
    """MN6's law with one threshold line over the sweep, b6/2 (V - VTH0 + k T)^alpha,
    b6 = b0 (T/T0)^-mu, fitted in log current over I_op/WIN6 .. I_op*WIN6 at each temperature
    (its own current): with alpha = 2, the square law of the closed form. alpha free, or fixed.
    Returns dict vth0_v, k_v_per_k, beta0, mu, alpha, rms."""
    tk, v, i = [], [], []
    for j, t in enumerate(temp_c):
        sel = (i6[j] > i_op[j] / WIN6) & (i6[j] < i_op[j] * WIN6)
        if sel.sum() < 5:
            raise FitError("MN6's sweep has %d points near %g A at %g C" % (sel.sum(), i_op[j], t))
        tk.append(np.full(sel.sum(), t + eq.ZERO_C))
        v.append(vg[sel])
        i.append(i6[j][sel])
    tk, v, i = (np.concatenate(a) for a in (tk, v, i))

    def model(q):
        vth0, k, lb, mu = q[:4]
        a = q[4] if alpha is None else alpha
        ov = np.maximum(v - (vth0 - k * tk), 1e-4)
        return np.log(0.5 * np.exp(lb) * (tk / eq.T0) ** (-mu)) + a * np.log(ov)

    q0 = [0.78, 7.5e-4, np.log(4e-5), 1.5] + ([2.0] if alpha is None else [])
    r = least_squares(lambda q: model(q) - np.log(i), q0)
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if not r.success or rms > RESID_MAX:
        raise FitError("MN6's law does not fit (rms %.3g)" % rms)
    return dict(vth0_v=r.x[0], k_v_per_k=r.x[1], beta0=float(np.exp(r.x[2])), mu=r.x[3],
                alpha=float(r.x[4]) if alpha is None else float(alpha), rms=rms)


def fit_sat_point(vg, i6, i_op, temp_c):
    """MN6's saturation law b6/2 (V - VTH6)^alpha6 at one temperature, fitted in log current
    over I_op/WIN6 .. I_op*WIN6. Returns dict vth_v, beta, alpha, rms."""
    i6 = _finite("MN6's sweep at %g C" % temp_c, i6)
    sel = (i6 > i_op / WIN6) & (i6 < i_op * WIN6)
    if sel.sum() < 5:
        raise FitError("MN6's sweep has %d points near %g A at %g C" % (sel.sum(), i_op, temp_c))
    v, i = vg[sel], i6[sel]
    v_op = np.interp(np.log(i_op), np.log(i), v)

    def model(q):
        return np.log(0.5 * np.exp(q[1])) + q[2] * np.log(np.maximum(v - q[0], 1e-4))

    q0 = [v_op - 0.25, np.log(2 * i_op / 0.25 ** 2), 2.0]
    r = least_squares(lambda q: model(q) - np.log(i), q0)
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if not r.success or rms > RESID_MAX or not v_op - 0.6 < r.x[0] < v_op - 0.02:
        raise FitError("MN6's law does not fit at %g C (rms %.3g, VTH %.4f V)"
                       % (temp_c, rms, r.x[0]))
    return dict(vth_v=float(r.x[0]), beta=float(np.exp(r.x[1])), alpha=float(r.x[2]), rms=rms)


def fit_triode_point(vg, i4, vd, v_op, temp_c):
    """MN4's triode law b4 (V - VTH4 - VD/2) VD [1 + c4 (V - VTH4)] at one temperature and the
    core's VD, fitted in relative current over v_op +- WIN4. Returns dict vth_v, beta, c4, rms."""
    i4 = _finite("MN4's sweep at %g C" % temp_c, i4)
    sel = np.abs(vg - v_op) < WIN4
    if sel.sum() < 5:
        raise FitError("MN4's sweep has %d points near %g V at %g C" % (sel.sum(), v_op, temp_c))
    v, i = vg[sel], i4[sel]
    i_op = np.interp(v_op, v, i)

    def model(q):
        return eq.triode(v, vd, q[0], np.exp(q[1]), q[2])

    q0 = [v_op - 0.2, np.log(i_op / (0.2 * vd)), 0.0]
    r = least_squares(lambda q: model(q) / i - 1, q0)
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if not r.success or rms > RESID_MAX or not v_op - 0.6 < r.x[0] < v_op - 0.02:
        raise FitError("MN4's law does not fit at %g C (rms %.3g, VTH %.4f V)"
                       % (temp_c, rms, r.x[0]))
    if 1 + r.x[2] * 0.8 <= 0:
        raise FitError("MN4's law turns negative within 0.8 V above VTH4 at %g C (c4 %.3g /V)"
                       % (temp_c, r.x[2]))
    return dict(vth_v=float(r.x[0]), beta=float(np.exp(r.x[1])), c4=float(r.x[2]), rms=rms)


def threshold_line(temp_c, vth):
    """VTH0 and k of the line VTH0 - k T (T in kelvin) fitted to a threshold table."""
    slope, vth0 = np.polyfit(np.asarray(temp_c, float) + eq.ZERO_C, vth, 1)
    return float(vth0), float(-slope)


def replica_vref(p, dev):
    """VREF on the replicas' own sweeps, no law: the larger crossing of m I4 (MN4's replica at
    the core's VD) and I6 (MN6's replica) at each temperature, m at that VREF. Separates the
    laws' error from m's and VD's."""
    vg, out = dev["vg"], []
    for j in range(len(p["temp_c"])):
        v = 0.78
        for _ in range(6):
            f = eq.m_of(p, j, v) * dev["i4"][j] - dev["i6"][j]
            k = np.nonzero((f[:-1] > 0) & (f[1:] <= 0))[0]
            if k.size == 0:
                raise FitError("the replicas have no live crossing at %g C" % p["temp_c"][j])
            k = k[-1]
            v = vg[k] + (vg[k + 1] - vg[k]) * f[k] / (f[k] - f[k + 1])
        out.append(v)
    return np.array(out)


def slope_factor(vg, i1, i_op, temp_c):
    """MN1's weak-inversion slope factor n = dVGS / (VT d ln I) at its own current."""
    li = np.log(np.maximum(i1, 1e-30))
    j = int(np.argmin(np.abs(li - np.log(i_op))))
    if j < 2 or j > vg.size - 3:
        raise FitError("MN1's sweep does not reach %g A inside its ends" % i_op)
    dv_dli = (vg[j + 2] - vg[j - 2]) / (li[j + 2] - li[j - 2])
    return float(dv_dli / eq.vt(temp_c))


def fit_corner(core, dev, vdd, temp, corner, counts):
    """All parameters of one corner (a flat dict of numbers and lists, model.params)."""
    t = _finite("temperature sweep", core["temp"])
    for k in ("vd", "pg", "i4", "ic", "ia", "ib"):
        _finite(k, core[k])
    if np.any(core["i4"] <= 0) or np.any(core["ic"] <= 0):
        raise FitError("the probed core carries no current (I4 %g A)" % core["i4"].min())
    p = dict(corner=corner, vdd_v=vdd, temp_op_c=temp, temp_c=t.tolist(),
             vd_v=core["vd"].tolist(), pg_v=core["pg"].tolist(), i4_a=core["i4"].tolist(),
             ic_a=core["ic"].tolist(), ia_ib=(core["ia"] / core["ib"]).tolist(),
             vr4_v=dev["vr4"].tolist(), imp4_a=dev["imp4"].tolist(), impc_a=dev["impc"].tolist())
    p.update(counts)
    p["r_counts"] = counts["mn4_stacks"] / counts["mn6_stacks"]

    # the replicas' bias: I6 = m I4 (the core's I4), m at a first VREF (a 0.78 V guess, then
    # MN6's replica VGS at that current), refined once
    v_guess = np.full(t.size, 0.78)
    for _ in range(2):
        m = np.array([eq.m_of(p, j, v_guess[j]) for j in range(t.size)])
        v_guess = np.array([np.interp(m[j] * core["i4"][j], dev["i6"][j], dev["vg"])
                            for j in range(t.size)])
    sq = fit_sat_law(t, dev["vg"], dev["i6"], m * core["i4"], alpha=2.0)
    s6 = [fit_sat_point(dev["vg"], dev["i6"][j], m[j] * core["i4"][j], t[j])
          for j in range(t.size)]
    s4 = [fit_triode_point(dev["vg"], dev["i4"][j], core["vd"][j], v_guess[j], t[j])
          for j in range(t.size)]
    p.update(vth6_v=[s["vth_v"] for s in s6], beta6=[s["beta"] for s in s6],
             alpha6=[s["alpha"] for s in s6], rms6=max(s["rms"] for s in s6),
             vth4_v=[s["vth_v"] for s in s4], beta4=[s["beta"] for s in s4],
             c4_per_v=[s["c4"] for s in s4], rms4=max(s["rms"] for s in s4),
             vth_sq0_v=sq["vth0_v"], k_sq_v_per_k=sq["k_v_per_k"])
    p["vth60_v"], p["k6_v_per_k"] = threshold_line(t, p["vth6_v"])
    p["vth40_v"], p["k4_v_per_k"] = threshold_line(t, p["vth4_v"])

    # supply gains at the corner's temperature (relative drift per volt, end points)
    vs = _finite("supply sweep", core["vsup"])
    span = vs[-1] - vs[0]
    share = core["ic_v"] / core["i4_v"]
    p["gain_vd_per_v"] = float((core["vd_v"][-1] - core["vd_v"][0]) / span / np.mean(core["vd_v"]))
    p["gain_m_per_v"] = float((share[-1] - share[0]) / span / np.mean(share))
    ab = core["ia_v"] / core["ib_v"]
    p["gain_ia_ib_per_v"] = float((ab[-1] - ab[0]) / span / np.mean(ab))
    p["gain_i4_per_v"] = float((core["i4_v"][-1] - core["i4_v"][0]) / span / np.mean(core["i4_v"]))

    # the operating point at the corner's temperature (for the mismatch replicas, PSRR, noise)
    vm = eq.vref_of_t(p)
    jop = int(np.argmin(np.abs(t - temp)))
    mop = eq.m_of(p, jop, vm[jop])
    p.update(vref_op_v=float(vm[jop]), vd_op_v=float(core["vd"][jop]),
             alpha6_op=float(eq.at_t(p, "alpha6", temp)),
             pg_op_v=float(core["pg"][jop]), i6_op_a=float(mop * core["i4"][jop]),
             ia_op_a=float(core["ia"][jop]), m_op=float(mop))
    p["n1"] = slope_factor(dev["vg"], dev["i1"][jop], core["ia"][jop], t[jop])
    return p
