"""The model's parameters from block runs at one corner (LASVOR architecture, section 7).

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
    """MN6's saturation law b6/2 (V - VTH0 + k T)^alpha, b6 = b0 (T/T0)^-mu, fitted in log
    current over I_op/WIN6 .. I_op*WIN6 at each temperature (its own current). alpha free, or
    fixed (2 for the square law). Returns dict vth0_v, k_v_per_k, beta0, mu, alpha, rms."""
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


def fit_triode_law(temp_c, vg, i4, vd, v_op):
    """MN4's triode law b4 (V - VTH40 + k4 T - VD/2) VD at the core's VD, b4 = b40 (T/T0)^-mu4,
    fitted over v_op +- WIN4 at each temperature. Returns dict vth0_v, k_v_per_k, beta0, mu, rms."""
    tk, v, i, d = [], [], [], []
    for j, t in enumerate(temp_c):
        sel = np.abs(vg - v_op[j]) < WIN4
        if sel.sum() < 5:
            raise FitError("MN4's sweep has %d points near %g V at %g C" % (sel.sum(), v_op[j], t))
        tk.append(np.full(sel.sum(), t + eq.ZERO_C))
        v.append(vg[sel])
        i.append(i4[j][sel])
        d.append(np.full(sel.sum(), vd[j]))
    tk, v, i, d = (np.concatenate(a) for a in (tk, v, i, d))

    def model(q):
        vth0, k, lb, mu = q
        return np.exp(lb) * (tk / eq.T0) ** (-mu) * (v - (vth0 - k * tk) - d / 2) * d

    r = least_squares(lambda q: model(q) / i - 1, [0.78, 7.5e-4, np.log(8e-5), 1.5])
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if not r.success or rms > RESID_MAX:
        raise FitError("MN4's law does not fit (rms %.3g)" % rms)
    return dict(vth0_v=r.x[0], k_v_per_k=r.x[1], beta0=float(np.exp(r.x[2])), mu=r.x[3], rms=rms)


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

    # MN6's law at its own current I6 = m I4, m at a first VREF (a 0.78 V guess, then the
    # threshold line plus the closed form's Vov), refined once with the fitted laws
    v_guess = np.full(t.size, 0.78)
    for _ in range(2):
        m = np.array([eq.m_of(p, j, v_guess[j]) for j in range(t.size)])
        s6 = fit_sat_law(t, dev["vg"], dev["i6"], m * core["i4"])
        v_guess = np.array([np.interp(m[j] * core["i4"][j], dev["i6"][j], dev["vg"])
                            for j in range(t.size)])
    sq = fit_sat_law(t, dev["vg"], dev["i6"], m * core["i4"], alpha=2.0)
    s4 = fit_triode_law(t, dev["vg"], dev["i4"], core["vd"], v_guess)
    p.update(vth60_v=s6["vth0_v"], k6_v_per_k=s6["k_v_per_k"], beta60=s6["beta0"],
             mu6=s6["mu"], alpha6=s6["alpha"], rms6=s6["rms"],
             vth_sq0_v=sq["vth0_v"], k_sq_v_per_k=sq["k_v_per_k"],
             vth40_v=s4["vth0_v"], k4_v_per_k=s4["k_v_per_k"], beta40=s4["beta0"],
             mu4=s4["mu"], rms4=s4["rms"])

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
             pg_op_v=float(core["pg"][jop]), i6_op_a=float(mop * core["i4"][jop]),
             ia_op_a=float(core["ia"][jop]), m_op=float(mop))
    p["n1"] = slope_factor(dev["vg"], dev["i1"][jop], core["ia"][jop], t[jop])
    return p
