"""The model's equations against hand values, and its inputs that must fail."""

import json

import numpy as np
import pytest

from model import equations as eq
from model import params as mp
from model import yield_mc
from model.fit import FitError, fit_sat_law, fit_sat_point, fit_triode_point, threshold_line
from lasvor.raw import RawError, read_raw

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_closed_form_hand_value():
    # m r = 2.4, VD = 54 mV: Vov = 0.054 (2.4 + sqrt(5.76 - 2.4)) = 0.054 * 4.23303 V
    assert eq.closed_form_vov(0.054, 1.2, 2.0) == pytest.approx(0.054 * 4.233030, rel=1e-6)


def test_closed_form_is_a_root_of_both_laws():
    # b4 (Vov - VD/2) VD m = b6/2 Vov^2 with b4 = r b6 (one threshold, square laws)
    vd, m, r = 0.05, 1.1, 2.2
    vov = eq.closed_form_vov(vd, m, r)
    assert m * r * (vov - vd / 2) * vd == pytest.approx(0.5 * vov ** 2, rel=1e-12)


def test_closed_form_needs_mr_above_one():
    with pytest.raises(ValueError):
        eq.closed_form_vov(0.05, 0.4, 2.0)


def test_zero_tc_condition_c_equals_k():
    k = 0.76e-3
    x = eq.zero_tc_mr(8, k)
    assert eq.slope_c(8, x, 1.0) == pytest.approx(k, rel=1e-12)
    assert 2.0 < x < 3.0                      # about 2.4 at N = 8 (section 1)


def test_m_sensitivity_section5():
    # d ln Vov / d ln m at m r = 2.4 is the line-gain formula's 1.155 (section 5)
    assert eq.m_sensitivity(2.4) == pytest.approx(1.155, abs=2e-3)
    h = 1e-6
    num = (np.log(eq.closed_form_vov(0.05, 2.4 * (1 + h), 1.0))
           - np.log(eq.closed_form_vov(0.05, 2.4 * (1 - h), 1.0))) / (2 * h)
    assert eq.m_sensitivity(2.4) == pytest.approx(num, rel=1e-6)


def test_line_gain_formula():
    # 1.155 Vov (dm/m + (n+1) (VT/VD) d(Ia/Ib)/(Ia/Ib)) per volt, each term by hand
    vov, vd, n = 0.23, 0.054, 1.5
    vt27 = eq.vt(27.0)
    assert vt27 == pytest.approx(0.025865, rel=1e-4)
    g_m = eq.line_gain(vov, 2.4, 1e-3, 0.0, vd, 27.0, n)
    assert g_m == pytest.approx(1.155 * 0.23 * 1e-3, rel=2e-3)
    g_ab = eq.line_gain(vov, 2.4, 0.0, 1e-3, vd, 27.0, n)
    assert g_ab == pytest.approx(0.23 * 2.5 * vt27 / vd * 1e-3, rel=1e-9)
    assert g_ab > 0 and eq.line_gain(vov, 2.4, 0.0, -1e-3, vd, 27.0, n) == pytest.approx(-g_ab)


def _square_law_params(bow=0.0):
    # square laws with one threshold and b4 = 2 b6, as tables over -20..85 C: VTH = 0.78 V -
    # 0.76 mV/K T + bow (T - 300.15 K)^2, b = b0 (T/T0)^-1.5
    t = np.arange(-20.0, 86.0, 5.0)
    tk = t + 273.15
    vth = 0.78 - 0.76e-3 * tk + bow * (tk - eq.T0) ** 2
    b = (tk / eq.T0) ** -1.5
    return dict(temp_c=t.tolist(), vth6_v=vth.tolist(), beta6=(4e-5 * b).tolist(),
                alpha6=[2.0] * t.size, vth4_v=vth.tolist(), beta4=(8e-5 * b).tolist(),
                c4_per_v=[0.0] * t.size)


def test_solve_vref_reduces_to_closed_form():
    p = _square_law_params()
    t = np.array([-20.0, 27.0, 85.0])
    vd = eq.vt(t) * np.log(8)
    v = eq.solve_vref(p, t, vd, 1.2)
    want = 0.78 - 0.76e-3 * (t + 273.15) + eq.closed_form_vov(vd, 1.2, 2.0)
    assert v == pytest.approx(want, abs=1e-9)


def test_threshold_table_carries_its_curvature():
    # a bowed threshold (+2 uV/K^2 about T0 = 27 C: 4.42 mV at -20 C, 6.61 mV at 85 C) moves
    # VREF by the bow itself at the table's points
    p = _square_law_params(bow=2e-6)
    t = np.array([-20.0, 25.0, 85.0])
    vd = eq.vt(t) * np.log(8)
    v = eq.solve_vref(p, t, vd, 1.2)
    want = (0.78 - 0.76e-3 * (t + 273.15) + 2e-6 * (t + 273.15 - eq.T0) ** 2
            + eq.closed_form_vov(vd, 1.2, 2.0))
    assert v == pytest.approx(want, abs=1e-9)
    assert (v - (0.78 - 0.76e-3 * (t + 273.15) + eq.closed_form_vov(vd, 1.2, 2.0)))[0] == \
        pytest.approx(4.418e-3, rel=1e-4)


def test_triode_law_hand_value():
    # b4 = 1e-4, V - VTH4 = 0.2, VD = 0.05, c4 = 0.5 /V:
    # 1e-4 (0.2 - 0.025) 0.05 (1 + 0.1) = 9.625e-7 A; dI/dV = 1e-4 0.05 (1 + 0.5 (0.4 - 0.025))
    assert eq.triode(0.8, 0.05, 0.6, 1e-4, 0.5) == pytest.approx(9.625e-7, rel=1e-12)
    assert eq.triode(0.8, 0.05, 0.6, 1e-4, -0.5) == pytest.approx(7.875e-7, rel=1e-12)
    p = dict(temp_c=[0.0, 50.0], vth4_v=[0.6, 0.6], beta4=[1e-4, 1e-4], c4_per_v=[0.5, 0.5])
    assert eq.gm4_law(p, 0.8, 0.05, 25.0) == pytest.approx(5e-6 * 1.1875, rel=1e-12)
    h = 1e-6
    num = (eq.i4_law(p, 0.8 + h, 0.05, 25.0) - eq.i4_law(p, 0.8 - h, 0.05, 25.0)) / (2 * h)
    assert eq.gm4_law(p, 0.8, 0.05, 25.0) == pytest.approx(num, rel=1e-8)


def test_tables_interpolate_linearly_in_t():
    p = dict(temp_c=[0.0, 10.0, 20.0], vth6_v=[0.60, 0.59, 0.57])
    assert eq.vth(p, 15.0, "6") == pytest.approx(0.58, abs=1e-12)
    assert eq.vth(p, [0.0, 5.0], "6") == pytest.approx([0.60, 0.595], abs=1e-12)


def test_solve_vref_gain_of_mn6_offset():
    # a higher MN6 threshold raises VREF through the positive self-bias loop (VREF -> MN4 ->
    # I4 -> MP4 -> VREF, section 4): dVREF/dVTH6 = 1 / (1 - m r VD / Vov), about 2.3
    p = _square_law_params()
    vd, m = 0.054, 1.2
    v0 = eq.solve_vref(p, 27.0, vd, m)
    v1 = eq.solve_vref(p, 27.0, vd, m, dvth6=1e-6)
    vov = eq.closed_form_vov(vd, m, 2.0)
    assert (v1 - v0) / 1e-6 == pytest.approx(1 / (1 - m * 2.0 * vd / vov), rel=1e-3)


def test_psrr_transfer_hand_value():
    # 100 kHz, w = 6.2832e5: num = 10 uS (1 - 0.999) + 10 nS + j w 100 fF = 20 + j 62.83 nS,
    # den = 10 uS + j w 10 pF = 10 + j 6.283 uS: |H| = 65.94 nS / 11.81 uS, 45.06 dB
    w = 2 * np.pi * 1e5
    h = eq.psrr_transfer(10e-6, 0.999, 10e-9 + 1j * w * 100e-15, 10e-6, 10e-12, 1e5)
    assert -20 * np.log10(abs(h)) == pytest.approx(45.062, abs=0.01)
    # PG that follows VDD exactly leaves only the direct path
    h1 = eq.psrr_transfer(10e-6, 1.0, 10e-9, 10e-6, 0.0, 1e5)
    assert h1 == pytest.approx(1e-3, rel=1e-12)


def test_self_bias_g_hand_value():
    # m dI4/dVREF at the operating point: with c4 = 0, m b4 VD = 1.1 * 1e-4 * 0.05 = 5.5 uS
    # (b4 between the table's points 0.9e-4 and 1.1e-4); with c4 = 0.5 /V, V - VTH4 = 0.2 V,
    # times 1 + 0.5 (0.4 - 0.025) = 1.1875
    p = dict(m_op=1.1, temp_op_c=25.0, vref_op_v=0.8, vd_op_v=0.05, temp_c=[20.0, 30.0],
             vth4_v=[0.6, 0.6], beta4=[0.9e-4, 1.1e-4], c4_per_v=[0.0, 0.0])
    assert eq.self_bias_g(p) == pytest.approx(5.5e-6, rel=1e-12)
    p["c4_per_v"] = [0.5, 0.5]
    assert eq.self_bias_g(p) == pytest.approx(5.5e-6 * 1.1875, rel=1e-12)


def test_output_noise_hand_value():
    # sqrt(2^2 + 1^2 + (10 uS * 0.2 uV)^2) pA = 3 pA into 1 / (10 uS - 6 uS): 0.75 uV/rtHz;
    # the loop's conductance subtracts (0.1875 uV were it added)
    assert eq.output_noise(2e-12, 1e-12, 10e-6, 0.2e-6, 10e-6, 6e-6, 0.0, 1e3) == \
        pytest.approx(0.75e-6, rel=1e-12)
    # 10 pF at 1 kHz adds j 62.8 nS to 4 uS: |Z| falls by 0.012 %
    assert eq.output_noise(2e-12, 1e-12, 10e-6, 0.2e-6, 10e-6, 6e-6, 10e-12, 1e3) == \
        pytest.approx(0.75e-6 / np.hypot(1, 2 * np.pi * 1e3 * 10e-12 / 4e-6), rel=1e-12)


def test_output_noise_loop_gain_one_raises():
    with pytest.raises(ValueError):
        eq.output_noise(2e-12, 1e-12, 10e-6, 0.2e-6, 10e-6, 10e-6, 0.0, 1e3)


def test_solve_vref_no_root_raises():
    with pytest.raises(ValueError):
        eq.solve_vref(_square_law_params(), 27.0, 0.054, 0.3)


def test_sat_law_fit_recovers_known_law():
    t = np.arange(-20.0, 86.0, 5.0)
    vg = np.arange(0.4, 1.0, 0.002)
    tk = t[:, None] + 273.15
    i6 = 0.5 * 5e-5 * (tk / eq.T0) ** -1.4 * np.maximum(vg - (0.77 - 0.78e-3 * tk), 1e-9) ** 2.15
    iop = np.full(t.size, 1.2e-6)
    s = fit_sat_law(t, vg, i6, iop)
    assert s["vth0_v"] == pytest.approx(0.77, abs=1e-6)
    assert s["k_v_per_k"] == pytest.approx(0.78e-3, rel=1e-5)
    assert s["alpha"] == pytest.approx(2.15, rel=1e-5)


def test_sat_point_fit_recovers_known_law():
    vg = np.arange(0.2, 1.0, 0.002)
    i6 = 0.5 * 5.2e-5 * np.maximum(vg - 0.531, 0) ** 2.19
    s = fit_sat_point(vg, i6, 1.2e-6, 25.0)
    assert s["vth_v"] == pytest.approx(0.531, abs=1e-6)
    assert s["beta"] == pytest.approx(5.2e-5, rel=1e-4)
    assert s["alpha"] == pytest.approx(2.19, rel=1e-5)


def test_triode_point_fit_recovers_known_law():
    # the curvature's sign and size come back (c4 = +0.3 /V, and -0.3 /V)
    vg = np.arange(0.2, 1.0, 0.002)
    for c4 in (0.3, -0.3):
        i4 = eq.triode(vg, 0.055, 0.567, 1.1e-4, c4)
        s = fit_triode_point(vg, i4, 0.055, 0.774, 25.0)
        assert s["vth_v"] == pytest.approx(0.567, abs=1e-6)
        assert s["beta"] == pytest.approx(1.1e-4, rel=1e-5)
        assert s["c4"] == pytest.approx(c4, abs=1e-5)


def test_threshold_line_of_a_table():
    t = np.arange(-20.0, 86.0, 5.0)
    vth0, k = threshold_line(t, 0.69 - 0.55e-3 * (t + 273.15))
    assert vth0 == pytest.approx(0.69, abs=1e-9) and k == pytest.approx(0.55e-3, rel=1e-9)


def test_triode_point_fit_nan_raises():
    vg = np.arange(0.2, 1.0, 0.002)
    with pytest.raises(FitError):
        fit_triode_point(vg, np.full(vg.size, np.nan), 0.055, 0.774, 25.0)


def test_sat_law_fit_nan_raises():
    t = np.arange(-20.0, 86.0, 5.0)
    vg = np.arange(0.4, 1.0, 0.002)
    i6 = np.full((t.size, vg.size), np.nan)
    with pytest.raises(FitError):
        fit_sat_law(t, vg, i6, np.full(t.size, 1e-6))


def _record():
    with open(CASES / "model_params.json") as f:
        return json.load(f)


def test_record_case_is_complete():
    mp.check(_record())


def test_record_lacking_a_field_raises():
    p = _record()
    del p["sigma_unit_rel"]
    with pytest.raises(mp.ParamError, match="sigma_unit_rel"):
        mp.check(p)


def test_record_with_nan_raises(tmp_path):
    p = _record()
    p["vd_v"][3] = float("nan")
    with pytest.raises(mp.ParamError, match="vd_v"):
        mp.check(p)
    bad = tmp_path / "p.json"
    bad.write_text(json.dumps(_record())[:-40])
    with pytest.raises(mp.ParamError):
        mp.load(bad)


def test_record_short_list_raises():
    p = _record()
    p["i4_a"] = p["i4_a"][:-1]
    with pytest.raises(mp.ParamError, match="i4_a"):
        mp.check(p)


def test_record_garbled_law_tables_raise():
    # a table cut short, a text value, a scalar where a table belongs, a record of the former
    # threshold lines only (no tables), temperatures out of order
    p = _record()
    p["vth6_v"] = p["vth6_v"][:-2]
    with pytest.raises(mp.ParamError, match="vth6_v"):
        mp.check(p)
    p = _record()
    p["c4_per_v"][5] = "0.3"
    p["c4_per_v"][6] = "x"
    with pytest.raises(mp.ParamError, match="c4_per_v"):
        mp.check(p)
    p = _record()
    p["alpha6"] = 2.19
    with pytest.raises(mp.ParamError, match="alpha6"):
        mp.check(p)
    p = _record()
    for k in ("vth6_v", "beta6", "vth4_v", "beta4"):
        del p[k]
    p.update(beta60=5e-5, mu6=1.5, beta40=1e-4, mu4=1.5)
    with pytest.raises(mp.ParamError, match="vth6_v"):
        mp.check(p)
    p = _record()
    p["temp_c"] = p["temp_c"][::-1]
    with pytest.raises(mp.ParamError, match="temp_c"):
        mp.check(p)


def test_model_on_record_case():
    # the committed tt record: VREF near 0.774 V, flat to a few mV, PSRR and noise finite
    p = _record()
    v = eq.vref_of_t(p)
    assert 0.76 < v.min() and v.max() < 0.79 and v.max() - v.min() < 0.005
    # a cup, as the extracted top cell's (0.7748, 0.7737, 0.7748 V at -20, 25, 85 C, tc
    # bench): both ends above the middle by 0.5 to 2 mV
    t = np.asarray(p["temp_c"])
    mid = v[np.argmin(np.abs(t - 25))]
    assert 0.5e-3 < v[0] - mid < 2e-3 and 0.5e-3 < v[-1] - mid < 2e-3
    assert 20 < eq.psrr_db(p, [1e5])[0] < 120
    assert 0.1e-6 < eq.noise_density(p) < 10e-6


def test_yield_record_fixed_seed():
    p = _record()
    a = yield_mc.run(p, 200, 7)
    b = yield_mc.run(p, 200, 7)
    assert np.array_equal(a["tc_best"], b["tc_best"])
    assert np.all(a["tc_best"] <= a["tc_nominal"] + 1e-12)    # trim never worsens the box


def test_raw_cut_short_raises(raw_dir):
    with pytest.raises(RawError):
        read_raw(raw_dir / "garbled.raw")


LOOPS_LEAF = """.subckt lasvor_loops vdd vss pg a g
XMPa[1] a pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1
XMPa[0] a pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1
+ m=1
XMPb[2] g pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1
XMPb[1] g pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1
XMPb[0] g pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1
.ends
"""
SUM_LEAF = """.subckt lasvor_sum vdd vss pg vref
XMN6T[0] vref vref n6t[0] vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1
XMN6B[0] n6t[0] vref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1
XMP4[0] vref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1
.ends
"""


def test_line_replicas_follow_the_leaves(tmp_path):
    from model.netlist import line_replicas
    (tmp_path / "lasvor_loops.spice").write_text(LOOPS_LEAF)
    (tmp_path / "lasvor_sum.spice").write_text(SUM_LEAF)
    text = line_replicas(str(tmp_path))
    # one mirror unit, renamed so that @m.xrepa.xu...[gds] reaches it, continuation joined
    assert ".subckt rep_mirror_unit a pg vdd\nxu a pg vdd vdd sky130_fd_pr__pfet_01v8_lvt" in text
    assert "m=1" in text.split(".ends rep_mirror_unit")[0]
    # MN6 whole: both devices of its stack, and nothing of MP4
    mn6 = text.split(".subckt rep_mn6 vref vss\n")[1].split(".ends rep_mn6")[0]
    assert mn6.count("sky130_fd_pr__nfet_01v8") == 2 and "XMP4" not in mn6
    # the unit counts, as the leaves have them
    assert ".csparam n_mpa = 2\n" in text and ".csparam n_mpb = 3\n" in text


def test_line_replicas_need_the_leaf_instances(tmp_path):
    from model.netlist import NetlistError, line_replicas
    (tmp_path / "lasvor_loops.spice").write_text(LOOPS_LEAF.replace("XMPa", "XMPx"))
    (tmp_path / "lasvor_sum.spice").write_text(SUM_LEAF)
    with pytest.raises(NetlistError):
        line_replicas(str(tmp_path))
