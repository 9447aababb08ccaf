"""The long mismatch record: many dies drawn with a fixed seed, each trimmed to its best code.

One die (LASVOR architecture, sections 2 and 5):
    VD'   = VD + (n+1) VT ln((Ia/Ib)' / (Ia/Ib)) + offset(MN1, MN2) + offset(Q2, Q3)
    m'    = m(code) * mean(MP4's on units) / mean(MPc's units)
    Ia/Ib' = Ia/Ib * mean(MPa's units) / mean(MPb's units)
    MN4's law times (1 + e4), MN6's threshold plus dvth6
and VREF solves m' I4(VREF, VD') = I6(VREF) at each temperature and code, with the laws'
tables of the record (model.equations). The best code is the
one of least box TC, as the tc bench picks it; the rows are tc (after trim) and vref_typical
(the nominal code, at tt).
"""

import numpy as np

from model import equations as eq

TC_MAX = 80.0            # ppm/C, the tc row
VREF_TYP = (0.74, 0.86)  # V, the vref_typical row (nominal code, tt)
T_NOM = 27.0
NCODES = 8


def units_on(p, code):
    """MP4's conducting units at a trim code: the fixed units plus segments 1, 2, 4."""
    segs = (p["mp4_seg0"], p["mp4_seg1"], p["mp4_seg2"])
    return p["mp4_fixed"] + sum(s for b, s in enumerate(segs) if code >> b & 1)


def draw(p, n, seed):
    """The mismatch draws of n dies: a dict of arrays (the mirrors' unit errors are summed
    into their devices' relative errors)."""
    rng = np.random.default_rng(seed)
    su = p["sigma_unit_rel"]

    def mean_err(k):
        return su * rng.standard_normal((n, int(k))).mean(axis=1)

    fixed = su * rng.standard_normal((n, int(p["mp4_fixed"])))
    segs = [su * rng.standard_normal((n, int(p["mp4_seg%d" % b]))) for b in range(3)]
    d = dict(mpc=mean_err(p["mpc_units"]), mpa=mean_err(p["mpa_units"]),
             mpb=mean_err(p["mpb_units"]),
             off12=np.sqrt(2) * p["sigma_vgs1_v"] * rng.standard_normal(n),
             offq=p["sigma_veb_v"] * np.sqrt(1 + 1 / p["q3_units"]) * rng.standard_normal(n),
             e4=p["sigma_i4_rel"] * rng.standard_normal(n),
             dvth6=p["sigma_vgs6_v"] * rng.standard_normal(n))
    # the sum of the unit errors of MP4's conducting units at each code
    d["mp4_sum"] = np.stack([fixed.sum(axis=1) + sum(segs[b].sum(axis=1) for b in range(3)
                                                     if c >> b & 1) for c in range(NCODES)],
                            axis=1)
    return d


def dies_vref(p, d):
    """VREF of each die at each code and temperature: array (n, NCODES, temps)."""
    t = np.asarray(p["temp_c"], float)
    v0 = eq.vref_of_t(p)
    m4 = np.array([eq.m_of(p, j, v0[j]) for j in range(t.size)])        # m at the nominal code
    n_nom = units_on(p, int(p["code"]))
    on = np.array([units_on(p, c) for c in range(NCODES)], float)
    mcode = m4[None, :] * (on / n_nom)[:, None]                          # (codes, temps)
    m_die = (mcode[None] * ((1 + d["mp4_sum"] / on[None])[:, :, None])
             / (1 + d["mpc"])[:, None, None])
    ab = (1 + d["mpa"]) / (1 + d["mpb"])
    vd = (np.asarray(p["vd_v"])[None] + (p["n1"] + 1) * eq.vt(t)[None] * np.log(ab)[:, None]
          + (d["off12"] + d["offq"])[:, None])                            # (n, temps)
    return eq.solve_vref(p, t[None, None, :], vd[:, None, :], m_die,
                         e4=d["e4"][:, None, None], dvth6=d["dvth6"][:, None, None])


def box_tc(t, v):
    """Box TC in ppm/C along the last axis, V(27 C) interpolated (as lasvor.measure.box_tc_ppm)."""
    j = np.searchsorted(t, T_NOM)
    w = (T_NOM - t[j - 1]) / (t[j] - t[j - 1])
    v27 = v[..., j - 1] * (1 - w) + v[..., j] * w
    return (v.max(axis=-1) - v.min(axis=-1)) / (np.abs(v27) * (t[-1] - t[0])) * 1e6, v27


def run(p, n, seed, chunk=1000):
    """The record of n dies: per die its best code, TC after trim, VREF(27 C) at the nominal
    code and at the best code. Returns a dict of arrays and the yields."""
    t = np.asarray(p["temp_c"], float)
    best, tc_best, v_nom, v_best, tc_nom = [], [], [], [], []
    d_all = draw(p, n, seed)
    for s in range(0, n, chunk):
        d = {k: v[s:s + chunk] for k, v in d_all.items()}
        v = dies_vref(p, d)
        tc, v27 = box_tc(t, v)
        b = np.argmin(tc, axis=1)
        k = np.arange(b.size)
        best.append(b)
        tc_best.append(tc[k, b])
        tc_nom.append(tc[:, int(p["code"])])
        v_nom.append(v27[:, int(p["code"])])
        v_best.append(v27[k, b])
    out = {k: np.concatenate(v) for k, v in (("best_code", best), ("tc_best", tc_best),
                                             ("tc_nominal", tc_nom), ("vref_nominal", v_nom),
                                             ("vref_best", v_best))}
    out["yield_tc"] = float(np.mean(out["tc_best"] <= TC_MAX))
    out["yield_vref"] = float(np.mean((out["vref_nominal"] >= VREF_TYP[0])
                                      & (out["vref_nominal"] <= VREF_TYP[1])))
    out["yield_both"] = float(np.mean((out["tc_best"] <= TC_MAX)
                                      & (out["vref_nominal"] >= VREF_TYP[0])
                                      & (out["vref_nominal"] <= VREF_TYP[1])))
    return out
