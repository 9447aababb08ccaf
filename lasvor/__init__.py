"""LASVOR measurement library: ngspice raw/log readers and reference figures of merit."""

from .raw import Plot, RawError, read_meas_log, read_raw
from .measure import (box_tc_ppm, crossing_time, dc_sign, line_regulation_mv_per_v,
                      line_regulation_worst_mv_per_v, linear_fit, phase_margin,
                      psrr_db, settling_time, spot_noise, tracking_ratio,
                      vth_linear_extrapolation)
