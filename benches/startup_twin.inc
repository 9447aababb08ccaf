* The run and the figures of a start-up deck with one probed twin (startup_probed.sp,
* startup_probed_code0.sp): the die xprb (lasvor_probed, benches/probed.inc: the core's break
* pins apart, with an ammeter in each strap) between vdd and VREF, with .csparam nominal_die as
* in benches/startup_top.inc.
* DR5: I4, the feeders' current into D3, when the twin's own injector gate X falls through
* 0.2 V for the last time (i4_release_ua). DR24: the injector's final current, MNI's drain
* current averaged over the run's last 50 us, against I5 (MN5's drain current) in percent
* (mni_final_pct; 999 where the twin is dead). The averaging: the settled transient's current
* in a 0 V source rang from step to step under the trapezoidal rule (about +/- 2.5 nA at
* fs_hot, 85 C, where the average is pA), so one sample is no figure (doc/failures.md F19);
* these runs integrate by gear (benches/startup_ramp.inc), and the average stands.
.control
set num_threads=1
let tstop = tr + 0.5e-3
let tstep = tr / 200
if tstep gt 0.2e-6
  let tstep = 0.2e-6
end
save v(vref) i(vam) v(xprb.xsplit.xstartup.x) v.xprb.vp_i5s#branch v.xprb.vp_ic#branch v.xprb.vp_ib3#branch v.xprb.xsplit.vp_inj#branch v.xprb.vp_i5#branch
tran $&tstep $&tstop
rusage traniter tranpoints
let time_points = length(time)
let tend = tstop * 0.999
meas tran vfin find v(vref) at=$&tend
meas tran ifin find i(vam) at=$&tend
let t_rel = 0
meas tran t_rel when v(xprb.xsplit.xstartup.x)=0.2 fall=LAST
let i4 = v.xprb.vp_i5s#branch + v.xprb.vp_ic#branch + v.xprb.vp_ib3#branch
meas tran i4_release find i4 at=$&t_rel
let i4_release_ua = i4_release * 1e6
let tavg = tend - 50e-6
meas tran iinj_fin avg v.xprb.xsplit.vp_inj#branch from=$&tavg to=$&tend
meas tran i5_fin avg v.xprb.vp_i5#branch from=$&tavg to=$&tend
let mni_final_pct = abs(iinj_fin) / abs(i5_fin) * 100
let idd = ifin
if nominal_die
  let live = (vfin gt live_vref_min) and (vfin lt live_vref_max) and (idd gt live_idd_min) and (idd lt live_idd_max)
else
  let live = (vfin gt live_other_vref_min) and (vfin lt live_other_vref_max) and (idd gt live_other_idd_min) and (idd lt live_other_idd_max)
end
if live eq 0
  let mni_final_pct = 999
end
print live time_points i4_release_ua
print mni_final_pct
.endc
