"""Post script of the noise bench (DR8): the output noise at 1 kHz by device group.

Reads noise.raw (the noise1 plot the deck wrote in $SIGNOFF_DIR) and prints, for each group
of the plan's noise budget (architecture, section 5), its share of the output noise power
at 1 kHz and its density in uV/rtHz. ngspice names each device's contribution
onoise.m.<device> or onoise_q.<device> (its total), with the mechanisms as further suffixes,
which are skipped here.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from lasvor.raw import read_raw                       # noqa: E402
from lasvor.measure import spot_noise                 # noqa: E402

GROUPS = [                       # (figure name, pattern on the device path)
    ("mpa_mpb", r"xloops\.xmp[ab]\["),
    ("mirror_mp1_mpc_mp4", r"(xloops\.xmp1\[|xloops\.xmpc\[|xsum\.xmp4)"),
    ("mn1_mn2", r"xptat\.xmn[12]\."),
    ("mn4_mn4b", r"xptat\.xmn4"),
    ("q2_q3", r"xptat\.xq[23]"),
    ("mn6", r"xsum\.xmn6[tb]"),
    ("mn5_mn5l", r"xloops\.xmn5l?\."),
    ("startup", r"xstartup\."),
]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    plots = [p for p in read_raw(os.path.join(run_dir, "noise.raw")) if "noise spectral" in p.plotname.lower()]
    if not plots:
        raise SystemExit("noise.raw has no noise spectral density plot")
    plot = plots[0]
    freq = plot.vec("frequency")
    total = spot_noise(freq, plot.vec("onoise_spectrum"), 1e3) ** 2
    # a device's total: MOS as onoise.m.<path>.msky130_fd_pr__<model>, bipolar as
    # onoise_q.<path>.qsky130_fd_pr__<model>; its mechanisms carry one more suffix
    total_re = re.compile(r"onoise[._][mq]\..*\.[mq]sky130_fd_pr__"
                          r"(nfet_01v8(_lvt)?|pfet_01v8(_lvt)?|pnp_05v5_w\d+p\d+l\d+p\d+)$")
    devices = [n for n in plot.names if total_re.match(n)]
    if not devices:
        raise SystemExit("noise.raw holds no per-device contribution")
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for dev in devices:
        p = spot_noise(freq, plot.vec(dev), 1e3) ** 2
        for name, pattern in GROUPS:
            if re.search(pattern, dev):
                shares[name] += p
                break
        else:
            shares["other"] += p
    for name, p in shares.items():
        print("noise_%s_uv = %.4g" % (name, np.sqrt(p) * 1e6))
        print("noise_%s_pct = %.3g" % (name, 100.0 * p / total))


if __name__ == "__main__":
    main()
