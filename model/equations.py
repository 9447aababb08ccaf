"""LASVOR's equations (LASVOR architecture, sections 1, 2 and 5).

    I4 = b4 (VREF - VTH4 - VD/2) VD [1 + c4 (VREF - VTH4)]   MN4 in deep triode, gate on VREF
    I6 = m I4 = b6/2 (VREF - VTH6)^alpha6                    MN6 saturated, gate = drain = VREF
    VD = VT ln N + (n+1) VT ln(Ia/Ib) + offset               the PNP pair through MN1/MN2

VTH4, b4, c4, VTH6, b6 and alpha6 are fitted at each temperature of the sweep on the kit-device
replicas at their own bias (model.fit) and held as tables over p['temp_c'], linear between
points: the kit's threshold is not a line in T over -20..85 C, and the triode and saturation
currents curve apart. c4 is the triode law's own curvature at VD (positive where the current
bends up). The threshold line VTH0 - k T is a linear fit of the tables, a figure only.

With alpha = 2, c4 = 0 and VTH4 = VTH6 the pair of laws has the closed form

    Vov = VD [m r + sqrt(m^2 r^2 - m r)],  r = b4/b6 = K4/K6

and VREF = VTH0 - k T + c T with c = (kB/q) ln N [m r + sqrt(m^2 r^2 - m r)]: zero TC where c = k.

Small signal at VREF (sections 4 and 5):

    vref/vdd = [gm4 (1 - H_pg) + Y_dv] / (gm6 + gds4 + j w C_n)      PSRR, every loop closed
    v_n = sqrt(i_n6^2 + i_n4p^2 + gm4^2 v_n,pg^2) / |gm6 + gds4 - m dI4/dVREF + j w C_n|
                                                                      noise, PG's with VREF held
"""

import numpy as np

KB_Q = 1.380649e-23 / 1.602176634e-19      # V/K
T0 = 300.15                                 # K, reference of the closed form's mobility law
ZERO_C = 273.15


def vt(temp_c):
    """Thermal voltage kT/q at temp_c (C)."""
    return KB_Q * (np.asarray(temp_c, float) + ZERO_C)


def closed_form_g(x):
    """g(x) = x + sqrt(x^2 - x), x = m r: Vov = VD g(m r). Needs x >= 1 (a real root)."""
    x = np.asarray(x, float)
    if np.any(x < 1):
        raise ValueError("m r = %s < 1: no operating point" % np.min(x))
    return x + np.sqrt(x * x - x)


def closed_form_vov(vd, m, r):
    """Vov = VD [m r + sqrt(m^2 r^2 - m r)] (square laws, one threshold)."""
    return np.asarray(vd, float) * closed_form_g(np.asarray(m, float) * r)


def slope_c(n_ratio, m, r):
    """c = (kB/q) ln N [m r + sqrt(m^2 r^2 - m r)] in V/K: Vov's slope with VD = VT ln N."""
    return KB_Q * np.log(n_ratio) * closed_form_g(m * r)


def zero_tc_mr(n_ratio, k):
    """The m r at which c = k (zero TC): g(m r) = k / ((kB/q) ln N), solved for m r."""
    g = k / (KB_Q * np.log(n_ratio))
    if g < 1:
        raise ValueError("k = %g V/K is below (kB/q) ln N: no zero-TC m r" % k)
    # g = x + sqrt(x^2 - x)  =>  (g - x)^2 = x^2 - x  =>  x = g^2 / (2 g - 1)
    return g * g / (2 * g - 1)


def m_sensitivity(x):
    """d ln Vov / d ln m = x g'(x) / g(x) (about 1.155 at m r = 2.4)."""
    x = np.asarray(x, float)
    s = np.sqrt(x * x - x)
    return x * (1 + (2 * x - 1) / (2 * s)) / closed_form_g(x)


def line_gain(vov, mr, dm_rel, dab_rel, vd, temp_c, n):
    """dVREF/dVDD (V/V) of section 5:
        Vov (S_m dm/m + (n+1) (VT/VD) d(Ia/Ib)/(Ia/Ib)),  S_m = m_sensitivity(m r),
    with dm_rel and dab_rel the relative drifts per volt of m and Ia/Ib. The second term is
    VD's drift (n+1) VT d ln(Ia/Ib) through S_VD = d ln Vov / d ln VD = 1."""
    return vov * (m_sensitivity(mr) * dm_rel + (n + 1) * vt(temp_c) / vd * dab_rel)


def at_t(p, key, temp_c):
    """The table p[key] over p['temp_c'] at temp_c (C), linear between points."""
    return np.interp(np.asarray(temp_c, float), p["temp_c"], p[key])


def vth(p, temp_c, which):
    """VTH4 or VTH6 (which = '4' or '6') at temp_c."""
    return at_t(p, "vth%s_v" % which, temp_c)


def beta(p, temp_c, which):
    """b4 or b6 at temp_c."""
    return at_t(p, "beta%s" % which, temp_c)


def vth_line(p, temp_c, which):
    """The threshold line VTH0 - k T (T in kelvin), the linear fit of VTH's table."""
    tk = np.asarray(temp_c, float) + ZERO_C
    return p["vth%s0_v" % which] - p["k%s_v_per_k" % which] * tk


def triode(v, vd, vth4, b4, c4):
    """b4 (V - VTH4 - VD/2) VD [1 + c4 (V - VTH4)]."""
    return b4 * (v - vth4 - vd / 2) * vd * (1 + c4 * (v - vth4))


def saturation(v, vth6, b6, alpha6):
    """b6/2 (V - VTH6)^alpha6, 0 below threshold."""
    return 0.5 * b6 * np.maximum(v - vth6, 0.0) ** alpha6


def i4_law(p, v, vd, temp_c):
    """MN4's triode law at temp_c."""
    return triode(v, vd, vth(p, temp_c, "4"), beta(p, temp_c, "4"), at_t(p, "c4_per_v", temp_c))


def i6_law(p, v, temp_c, dvth=0.0):
    """MN6's saturation law at temp_c, threshold offset dvth."""
    return saturation(v, vth(p, temp_c, "6") + dvth, beta(p, temp_c, "6"),
                      at_t(p, "alpha6", temp_c))


def gm4_law(p, v, vd, temp_c):
    """dI4/dVREF of MN4's law: b4 VD [1 + c4 (2 (V - VTH4) - VD/2)]."""
    x = v - vth(p, temp_c, "4")
    return beta(p, temp_c, "4") * vd * (1 + at_t(p, "c4_per_v", temp_c) * (2 * x - vd / 2))


def gm6_law(p, v, temp_c):
    """dI6/dVREF of MN6's law: alpha6 I6 / (V - VTH6)."""
    return at_t(p, "alpha6", temp_c) * i6_law(p, v, temp_c) / (v - vth(p, temp_c, "6"))


def solve_vref(p, temp_c, vd, m, e4=0.0, dvth6=0.0, iters=40):
    """VREF from m I4(VREF, VD) = I6(VREF): the larger root (the live state), elementwise
    (numpy broadcasting). The root is bracketed on a grid of Vov6 from 10 mV to 0.6 V (the last
    grid point where m I4 still exceeds I6), then bisected. e4 is a relative error of MN4's law
    and dvth6 a threshold offset of MN6 (mismatch)."""
    temp_c, vd, m, e4, dvth6 = np.broadcast_arrays(*(np.asarray(a, float)
                                                     for a in (temp_c, vd, m, e4, dvth6)))
    vth4, b4, c4 = vth(p, temp_c, "4"), beta(p, temp_c, "4"), at_t(p, "c4_per_v", temp_c)
    base = vth(p, temp_c, "6") + dvth6
    b6, a6 = beta(p, temp_c, "6"), at_t(p, "alpha6", temp_c)

    def f(v):
        return m * (1 + e4) * triode(v, vd, vth4, b4, c4) - saturation(v, base, b6, a6)

    grid = np.linspace(0.01, 0.6, 60)
    fg = np.array([f(base + g) for g in grid])          # (grid, ...)
    pos = fg > 0
    if np.any(~pos.any(axis=0)) or np.any(pos[-1]):
        raise ValueError("no live root of m I4 = I6 for Vov6 in 10 mV..0.6 V (m %s..%s, VD "
                         "%s..%s V)" % (m.min(), m.max(), vd.min(), vd.max()))
    last = pos.shape[0] - 1 - np.argmax(pos[::-1], axis=0)   # last grid index with f > 0
    lo, hi = base + grid[last], base + grid[last + 1]
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        up = f(mid) > 0
        lo = np.where(up, mid, lo)
        hi = np.where(up, hi, mid)
    return 0.5 * (lo + hi)


def m_of(p, j, vref):
    """m at temperature index j with MP4's drain at vref: the mirror's array ratio (MP4 at its
    drain, MPc at D3) times the share Ic/I4 of the core."""
    i4arr = np.interp(vref, p["vr4_v"], p["imp4_a"][j])
    return i4arr / p["impc_a"][j] * p["ic_a"][j] / p["i4_a"][j]


def vref_of_t(p, vdd=None):
    """The model's VREF over the sweep p['temp_c'] at the nominal code, at the corner's supply
    or at vdd (through the supply gains of VD and m). m follows VREF through MP4's drain."""
    temp = np.asarray(p["temp_c"], float)
    dv = 0.0 if vdd is None else vdd - p["vdd_v"]
    vd = np.asarray(p["vd_v"], float) * (1 + p["gain_vd_per_v"] * dv)
    v = np.full(temp.shape, 0.78)
    for _ in range(4):
        m = np.array([m_of(p, j, v[j]) for j in range(temp.size)]) * (1 + p["gain_m_per_v"] * dv)
        v = solve_vref(p, temp, vd, m)
    return v


def vref_closed_form(p):
    """The first, simple form: VTH6's line plus the closed-form Vov, r from the finger counts."""
    temp = np.asarray(p["temp_c"], float)
    v = np.full(temp.shape, 0.78)
    for _ in range(3):
        m = np.array([m_of(p, j, v[j]) for j in range(temp.size)])
        v = p["vth_sq0_v"] - p["k_sq_v_per_k"] * (temp + ZERO_C) + closed_form_vov(
            p["vd_v"], m, p["r_counts"])
    return v


def _interp_ac(p, key, freq):
    """p[key + '_re'] + j p[key + '_im'] at freq, interpolated in log frequency."""
    lf, lx = np.log10(np.asarray(freq, float)), np.log10(p["ac_freq_hz"])
    return np.interp(lf, lx, p[key + "_re"]) + 1j * np.interp(lf, lx, p[key + "_im"])


def self_bias_g(p):
    """The self-bias loop's conductance at VREF, g_sb = m dI4/dVREF (section 4; b4 VD in deep
    triode with c4 = 0): VREF -> MN4 -> the mirror (m) -> MP4 -> VREF, positive. At the
    operating point of the corner's temperature."""
    return p["m_op"] * gm4_law(p, p["vref_op_v"], p["vd_op_v"], p["temp_op_c"])


def psrr_transfer(gm4, h_pg, y_dv, g_n, c_n, freq):
    """vref/vdd from the balance of VREF's node, PG given (every loop closed):
        vref (g_n + j w C_n) = gm4 (vdd - vpg) + Y_dv vdd,   vpg = H_pg vdd
        vref/vdd = [gm4 (1 - H_pg) + Y_dv] / (g_n + j w C_n)
    g_n = gm6 + gds4; C_n all the capacitance on VREF; Y_dv the direct admittance from VDD
    into VREF with PG following VDD: gds4, and capacitance, most of it the start-up's gates on
    VREF over their n-well, then the routes and MP4's drain junctions and gate-drain overlap."""
    w = 2 * np.pi * np.asarray(freq, float)
    return (gm4 * (1 - h_pg) + y_dv) / (g_n + 1j * w * c_n)


def psrr_db(p, freq):
    """PSRR (positive dB) of VREF against VDD, psrr_transfer with H_pg from the probed core;
    Y_dv and C_n from the extracted core and start-up with VREF and PG held at their operating
    point (C_n = Im Y_n / w plus the output MIM and the 2 pF next stage); gm4 and gds4 from
    MP4's replica, gm6 from MN6's law."""
    f = np.asarray(freq, float)
    c_n = np.imag(_interp_ac(p, "yn", f)) / (2 * np.pi * f) + p["cout_f"]
    h = psrr_transfer(p["gm4_s"], _interp_ac(p, "pg_ac", f), _interp_ac(p, "ydv", f),
                      p["gm6_s"] + p["gds4_s"], c_n, f)
    return -20 * np.log10(np.abs(h))


def output_noise(i_n6, i_n4p, gm4, vn_pg, g_n, g_sb, c_n, freq):
    """Output noise density (V/rtHz) at freq: the drain-current noise of MN6 and MP4 and PG's
    noise with VREF held (the self-bias loop open, so the loop is counted once, in Z):
        S_vref = (i_n6^2 + i_n4p^2 + gm4^2 v_n,pg^2) |Z|^2,  Z = 1 / (g_n - g_sb + j w C_n)"""
    y = g_n - g_sb + 2j * np.pi * np.asarray(freq, float) * c_n
    if np.any(np.real(y) <= 0):
        raise ValueError("the self-bias loop's gain is not below 1: no noise estimate")
    return np.sqrt(i_n6 ** 2 + i_n4p ** 2 + (gm4 * vn_pg) ** 2) / np.abs(y)


def noise_density(p):
    """output_noise at the noise row's frequency (p['noise_f_hz']) from .noise of the blocks:
    MN6 and MP4 replicas at the operating point, PG on the extracted core with VREF held;
    g_sb = m dI4/dVREF; C_n as in psrr_db."""
    f = p["noise_f_hz"]
    c_n = np.imag(_interp_ac(p, "yn", f)) / (2 * np.pi * f) + p["cout_f"]
    return output_noise(p["in6_a"], p["inp4_a"], p["gm4_s"], p["vn_pg_held_v"],
                        p["gm6_s"] + p["gds4_s"], self_bias_g(p), c_n, f)
