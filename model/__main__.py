"""make model: the model's block runs at the three locked corners, its predictions and the long
mismatch record (build/model/). Run from the project's root after make netlist layout:

    python3 -m model [--dies 10000] [--seed 1] [-j 2]

Each corner's block runs are the bench model's (signoff sim signoff/lasvor.toml model --corner C),
so they go through signoff's header and netlist; its parameter record is copied to
build/model/params_C.json. A failed run, a missing record or a failed fit exits non-zero.
"""

import argparse
import json
import os
import shutil
import subprocess
import sys

import numpy as np

from lasvor.raw import read_meas_log
from model import equations as eq
from model import params as mp
from model import yield_mc

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = os.path.join("build", "model")
VDDS = (1.62, 1.8, 1.98)
PSRR_F = (1e2, 1e3, 1e4, 1e5, 1e6)


def corner_run(corner, jobs):
    out = os.path.join(OUT, "signoff_%s" % corner)
    cmd = ["signoff", "sim", "signoff/lasvor.toml", "model", "--corner", corner,
           "-j", str(jobs), "--out", out]
    print(" ".join(cmd), flush=True)
    proc = subprocess.run(cmd, capture_output=True, text=True)
    sys.stdout.write(proc.stdout[-3000:])
    src = os.path.join(out, "spec", "model", corner, "params.json")
    if proc.returncode != 0 or not os.path.isfile(src):
        raise SystemExit("model: the bench failed at %s (exit %d); see %s"
                         % (corner, proc.returncode, out))
    dst = os.path.join(OUT, "params_%s.json" % corner)
    shutil.copy(src, dst)
    log = os.path.join(out, "spec", "model", corner, "command.log")
    try:
        with open(log, errors="replace") as f:
            figures = read_meas_log(f.read())
    except OSError as e:
        raise SystemExit("model: %s" % e)
    return mp.load(dst), figures


def bench_figure(figures, name):
    """A figure of the bench as printed; a missing one stops make model."""
    if name not in figures:
        raise SystemExit("model: the bench printed no %s" % name)
    return figures[name]


def main():
    ap = argparse.ArgumentParser(prog="python3 -m model")
    ap.add_argument("--dies", type=int, default=10000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    if a.dies < 1:
        raise SystemExit("--dies must be at least 1")
    os.makedirs(OUT, exist_ok=True)
    command = "python3 -m model --dies %d --seed %d -j %d" % (a.dies, a.seed, a.j)

    rep = ["LASVOR error-and-noise model: predictions (model, fitted to block runs on the drawn "
           "cells' extraction at each corner; Ia/Ib on the schematic leaves)",
           "made by: %s (make model)" % command, ""]
    params = {}
    for c in CORNERS:
        p, figures = corner_run(c, a.j)
        params[c] = p
        t = np.asarray(p["temp_c"])
        rep.append("corner %s (%g V, %g C): vref_err_mv %s against the extracted top cell"
                   % (c, p["vdd_v"], p["temp_op_c"], bench_figure(figures, "vref_err_mv")))
        bow6 = np.abs(eq.vth(p, t, "6") - eq.vth_line(p, t, "6")).max()
        bow4 = np.abs(eq.vth(p, t, "4") - eq.vth_line(p, t, "4")).max()
        rep.append("  box TC at the nominal code: model %.2f ppm/C, extracted top cell %.2f ppm/C; "
                   "VREF on the replicas' own sweeps (no law) %s mV from the top cell"
                   % (float(bench_figure(figures, "tc_model_ppm")),
                      float(bench_figure(figures, "tc_top_ppm")),
                      bench_figure(figures, "vref_err_replicas_mv")))
        rep.append("  MN6: VTH0 %.4f V, k %.4f mV/K (line of its table, %.2f mV off at most), "
                   "alpha %.3f at %g C; MN4: VTH0 %.4f V, k %.4f mV/K (%.2f mV off), c4 %.3f..%.3f "
                   "/V; m %.4f, r (counts) %g, n %.3f"
                   % (p["vth60_v"], p["k6_v_per_k"] * 1e3, bow6 * 1e3, p["alpha6_op"],
                      p["temp_op_c"], p["vth40_v"], p["k4_v_per_k"] * 1e3, bow4 * 1e3,
                      min(p["c4_per_v"]), max(p["c4_per_v"]), p["m_op"], p["r_counts"], p["n1"]))
        rep.append("  VREF (V) over T (C) at %s V:" % ", ".join("%g" % v for v in VDDS))
        vt = {v: eq.vref_of_t(p, v) for v in VDDS}
        for j in range(0, t.size, 3):
            rep.append("    %6.1f  %s" % (t[j], "  ".join("%.5f" % vt[v][j] for v in VDDS)))
        lr = (vt[VDDS[-1]] - vt[VDDS[0]]) / (VDDS[-1] - VDDS[0]) * 1e3
        rep.append("  line regulation (model, endpoints) %.3f..%.3f mV/V over the sweep"
                   % (lr.min(), lr.max()))
        ps = eq.psrr_db(p, PSRR_F)
        rep.append("  PSRR (model) %s" % ", ".join("%.1f dB at %g Hz" % (x, f)
                                                    for x, f in zip(ps, PSRR_F)))
        rep.append("  PSRR at 100 kHz: model %.2f dB, extracted top cell %.2f dB (bench model's "
                   "AC run)" % (eq.psrr_db(p, [1e5])[0],
                                float(bench_figure(figures, "psrr_100k_db_top"))))
        rep.append("  output noise at %g Hz: model %.3f uV/rtHz, extracted top cell %.3f uV/rtHz "
                   "(bench model's .noise run)" % (p["noise_f_hz"], eq.noise_density(p) * 1e6,
                                                   float(bench_figure(figures, "vn_1k_uv_top"))))
        rep.append("")
    with open(os.path.join(OUT, "report.txt"), "w") as f:
        f.write("\n".join(rep) + "\n")
    print("\n".join(rep))

    p = params["tt"]
    r = yield_mc.run(p, a.dies, a.seed)
    v = r["vref_nominal"]
    lines = [
        "LASVOR mismatch yield record (model; sigmas from kit-device replicas under the kit's "
        "mismatch, tt)",
        "made by: %s (make model)" % command,
        "dies: %d, numpy default_rng seed %d" % (a.dies, a.seed),
        "sigmas (bench model, tt, mm.sp: %d separate instances of each replica, the kit's "
        "mismatch switched on by '.param MC_MM_SWITCH=1' after signoff's header, its seed):"
        % p["mm_instances"],
        "  MN6 (as drawn) VGS at I6: %.3f mV" % (p["sigma_vgs6_v"] * 1e3),
        "  MN4 (as drawn) current at VREF and VD: %.3f %%" % (p["sigma_i4_rel"] * 100),
        "  one mirror unit (MP4's finger) current at PG: %.3f %%; MP4, MPc, MPa and MPb are "
        "drawn unit by unit" % (p["sigma_unit_rel"] * 100),
        "  MN1 VGS at Ia: %.3f mV (the pair's offset sqrt(2) times this)" % (p["sigma_vgs1_v"] * 1e3),
        "  Q2 unit VEB at Ia: %.4f mV (Q2 against Q3's %d units)" % (p["sigma_veb_v"] * 1e3,
                                                                       p["q3_units"]),
        "trim: each die takes the code of least box TC over -20..85 C, as the tc bench does",
        "rows: tc (box TC after trim at most %g ppm/C), vref_typical (nominal code %d, 27 C, "
        "%g to %g V)" % (yield_mc.TC_MAX, p["code"], yield_mc.VREF_TYP[0], yield_mc.VREF_TYP[1]),
        "",
        "yield tc: %.4f   yield vref_typical: %.4f   both: %.4f"
        % (r["yield_tc"], r["yield_vref"], r["yield_both"]),
        "VREF(27 C), nominal code: mean %.4f V, sigma %.2f mV, %.4f..%.4f V"
        % (v.mean(), v.std(ddof=1) * 1e3, v.min(), v.max()),
        "box TC at the nominal code: median %.1f, 99th percentile %.1f, largest %.1f ppm/C"
        % tuple(np.percentile(r["tc_nominal"], [50, 99, 100])),
        "box TC after trim: median %.1f, 99th percentile %.1f, largest %.1f ppm/C"
        % tuple(np.percentile(r["tc_best"], [50, 99, 100])),
        "best code: %s" % ", ".join("%d: %d" % (c, n) for c, n in
                                    enumerate(np.bincount(r["best_code"], minlength=8))),
    ]
    with open(os.path.join(OUT, "yield.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    # the dies themselves, for the datasheet's histograms (doc/plots.py)
    with open(os.path.join(OUT, "yield_dies.json"), "w") as f:
        json.dump({"made_by": "%s (make model): the model's mismatch record, tt" % command,
                   "vref_27c_v": [round(float(x), 7) for x in r["vref_nominal"]],
                   "tc_trimmed_ppm": [round(float(x), 4) for x in r["tc_best"]],
                   "best_code": [int(x) for x in r["best_code"]]}, f)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
