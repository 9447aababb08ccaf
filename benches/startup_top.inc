* The run and the figures of a start-up deck with one top die (startup.sp, startup_code0.sp):
* the die xdut (lasvor, the top cell: its flat extraction once drawn) between vdd and VREF,
* with .csparam nominal_die = 1 at the nominal code and 0 at another code (the live window of
* such a code, benches/nominal.inc).
* startup_us: from the SOURCE's own crossing of 1.62 V, before its 10 ohm (DR4), to the last
* moment VREF lies outside 1% of its final value; the final state must be live, else 9999.
* DR12: peak_pct, VREF's peak above its final value, and how far the gate line PG sits below
* its final value at release (pg_release_below_final_mv). DR5: VREF at release, when the
* injector's gate X falls through 0.2 V for the last time, and the release margin, VREF's final
* value less that (release_margin_mv). time_points: the run's accepted time points (DR28).
.control
set num_threads=1
let tstop = tr + 0.5e-3
let tstep = tr / 200
if tstep gt 0.2e-6
  let tstep = 0.2e-6
end
save v(vsrc) v(vref) v(vdd) v(xdut.pg) v(xdut.xstartup.x) i(vam)
tran $&tstep $&tstop
rusage traniter tranpoints
* the waveforms, for the datasheet's curve (doc/plots.py)
write startup.raw v(vsrc) v(vdd) v(vref) v(xdut.pg)
let time_points = length(time)
let tcross = tr * 1.62 / vsup
let tend = tstop * 0.999
meas tran vfin find v(vref) at=$&tend
meas tran pgfin find v(xdut.pg) at=$&tend
meas tran ifin find i(vam) at=$&tend
meas tran vpeak max v(vref)
let lo = vfin * 0.99
let hi = vfin * 1.01
* a failed meas keeps its old value: start both at the crossing, so a band never left counts 0
let tlo = tcross
let thi = tcross
meas tran tlo when v(vref)=$&lo cross=LAST
meas tran thi when v(vref)=$&hi cross=LAST
let tset = tlo
if thi gt tlo
  let tset = thi
end
* release: the injector's gate X falls through 0.2 V for the last time
let t_rel = 0
meas tran t_rel when v(xdut.xstartup.x)=0.2 fall=LAST
meas tran vref_release_v find v(vref) at=$&t_rel
meas tran pg_release_v find v(xdut.pg) at=$&t_rel
let release_margin_mv = (vfin - vref_release_v) * 1000
let pg_release_below_final_mv = (pgfin - pg_release_v) * 1000
let peak_pct = (vpeak / vfin - 1) * 100
let idd = ifin
if nominal_die
  let live = (vfin gt live_vref_min) and (vfin lt live_vref_max) and (idd gt live_idd_min) and (idd lt live_idd_max)
else
  let live = (vfin gt live_other_vref_min) and (vfin lt live_other_vref_max) and (idd gt live_other_idd_min) and (idd lt live_other_idd_max)
end
let settle_us = (tset - tcross) * 1e6
if settle_us lt 0
  let settle_us = 0
end
if live
  let startup_us = settle_us
else
  let startup_us = 9999
  let peak_pct = 999
end
print live time_points vref_release_v release_margin_mv pg_release_below_final_mv
print peak_pct
print startup_us
.endc
