"""The model's parameter record of one corner: a flat JSON object written by the bench
(params.json in its run folder) and read by make model. Every field must be there and finite."""

import json

import numpy as np


class ParamError(ValueError):
    """A parameter record that lacks a field or holds a value that is not a finite number."""


# scalar fields, then the per-temperature lists (all the same length as temp_c)
SCALARS = ("vdd_v", "temp_op_c", "vth60_v", "k6_v_per_k", "alpha6_op", "rms6",
           "vth_sq0_v", "k_sq_v_per_k", "vth40_v", "k4_v_per_k", "rms4",
           "r_counts", "mn4_stacks", "mn6_stacks", "mp4_fixed", "mp4_seg0", "mp4_seg1",
           "mp4_seg2", "mpc_units", "mpa_units", "mpb_units", "q3_units", "code",
           "gain_vd_per_v", "gain_m_per_v", "gain_ia_ib_per_v", "gain_i4_per_v",
           "vref_op_v", "vd_op_v", "pg_op_v", "i6_op_a", "ia_op_a", "m_op", "n1",
           "gm4_s", "gds4_s", "gm6_s", "cout_f", "sigma_vgs6_v", "sigma_i4_rel",
           "sigma_unit_rel", "sigma_vgs1_v", "sigma_veb_v", "mm_instances", "in6_a",
           "inp4_a", "vn_pg_held_v", "noise_f_hz")
LISTS = ("temp_c", "vd_v", "pg_v", "i4_a", "ic_a", "ia_ib", "impc_a",
         "vth6_v", "beta6", "alpha6", "vth4_v", "beta4", "c4_per_v")   # the laws' tables
AC = ("pg_ac_re", "pg_ac_im", "ydv_re", "ydv_im", "yn_re", "yn_im")   # one value per ac_freq_hz
TABLES = ("imp4_a",)               # one row of MP4's currents (at vr4_v) per temperature
OTHER = ("vr4_v", "ac_freq_hz") + AC


# the figures the bench prints: name -> (field, scale)
FIGURES = {
    "vth0_v": ("vth60_v", 1), "k_mv_per_k": ("k6_v_per_k", 1e3), "alpha6": ("alpha6_op", 1),
    "vth4_0_v": ("vth40_v", 1), "k4_mv_per_k": ("k4_v_per_k", 1e3),
    "r_counts": ("r_counts", 1), "m_op": ("m_op", 1), "n1": ("n1", 1),
    "gain_vd_ppm_per_v": ("gain_vd_per_v", 1e6), "gain_m_ppm_per_v": ("gain_m_per_v", 1e6),
    "gain_ia_ib_ppm_per_v": ("gain_ia_ib_per_v", 1e6),
    "sigma_vgs6_mv": ("sigma_vgs6_v", 1e3), "sigma_i4_pct": ("sigma_i4_rel", 1e2),
    "sigma_unit_pct": ("sigma_unit_rel", 1e2), "sigma_vgs1_mv": ("sigma_vgs1_v", 1e3),
    "sigma_veb_mv": ("sigma_veb_v", 1e3),
}


def _num(name, v):
    try:
        a = np.asarray(v, float)
    except (TypeError, ValueError):
        raise ParamError("field %s is not a number: %r" % (name, v))
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ParamError("field %s is empty or not finite" % name)
    return a


def check(p):
    """Raise ParamError unless every field is there, finite, and the lists agree in length."""
    if not isinstance(p, dict):
        raise ParamError("a parameter record is a JSON object")
    for k in SCALARS + LISTS + TABLES + OTHER:
        if k not in p:
            raise ParamError("parameter record lacks %s" % k)
    for k in SCALARS:
        if _num(k, p[k]).shape != ():
            raise ParamError("field %s is not a scalar" % k)
    n = _num("temp_c", p["temp_c"]).size
    if n < 3 or np.any(np.diff(_num("temp_c", p["temp_c"])) <= 0):
        raise ParamError("field temp_c is not a rising sweep of 3 or more temperatures")
    for k in LISTS:
        if _num(k, p[k]).shape != (n,):
            raise ParamError("field %s has not %d values" % (k, n))
    if _num("imp4_a", p["imp4_a"]).shape != (n, _num("vr4_v", p["vr4_v"]).size):
        raise ParamError("field imp4_a is not one row per temperature")
    nf = _num("ac_freq_hz", p["ac_freq_hz"]).size
    for k in AC:
        if _num(k, p[k]).size != nf:
            raise ParamError("field %s has not %d values" % (k, nf))
    return p


def load(path):
    with open(path) as f:
        try:
            p = json.load(f)
        except json.JSONDecodeError as e:
            raise ParamError("%s: %s" % (path, e))
    return check(p)


def save(p, path):
    check(p)
    with open(path, "w") as f:
        json.dump(p, f, indent=1, sort_keys=True)
