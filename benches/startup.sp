* LASVOR bench startup: start-up from a VDD ramp of {tramp} (the row runs 10 us and 1 ms at both
* temperature ends of every corner). Timed from the SOURCE's own crossing of 1.62 V, before its
* 10 ohm (DR4), to the last moment VREF lies outside 1% of its final value; the run goes 0.5 ms
* past the ramp and the final state must be live, else the figure fails (DR4, DR6).
* Two dies of the whole reference (lasvor, the top cell): the nominal code (the figure) and
* code 0 (trim2..0 low, the die whose VREF sits lowest above the release point).
* DR12: VREF's peak above its final value, in percent, for both dies (peak_pct, the larger),
* and how far the gate line PG sits below its final value at release. DR5: VREF at release, when
* the injector's gate X falls through 0.2 V for the last time, and I4, the feeders' current into
* D3, at that moment, read on a twin of each die with the core's break pins apart
* (benches/probed.inc). DR24: the injector's final current, MNI's drain current averaged over
* the run's last 50 us against I5 (MN5's drain current) on the same twins, in percent
* (mni_final_pct, the larger of the two codes; 999 where the die is dead). startup_us, peak_pct
* and mni_final_pct are judged.
.include spice/lasvor_core.spice
.include spice/lasvor.spice
.include benches/nominal.inc
.include benches/probed.inc
.csparam tr = {tramp}
.csparam vsup = {vdd}
vsrc vsrc 0 pwl(0 0 {tramp} {vdd})
vam  vsrc vsrc_a 0
rsrc vsrc_a vdd 10
xtrim vdd 0 t0 t1 t2 nominal_trim
xdut vdd 0 vref t0 t1 t2 lasvor
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
rsrc0 vsrc vdd0 10
xdut0 vdd0 0 vref0 0 0 0 lasvor
xload0 vref0 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
* the probed twins, for I4 only, read at the release of the die of their code
rsrcp vsrc vddp 10
xtrimp vddp 0 t0p t1p t2p nominal_trim
xprb vddp 0 vrefp t0p t1p t2p lasvor_probed
xloadp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
rsrcp0 vsrc vddp0 10
xprb0 vddp0 0 vrefp0 0 0 0 lasvor_probed
xloadp0 vrefp0 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.control
set num_threads=1
let tstop = tr + 0.5e-3
let tstep = tr / 200
if tstep gt 0.2e-6
  let tstep = 0.2e-6
end
save v(vsrc) v(vref) v(vref0) v(vdd) v(xdut.pg) v(xdut.xstartup.x) v(xdut0.xstartup.x) v.xprb.vp_i5s#branch v.xprb.vp_ic#branch v.xprb.vp_ib3#branch v.xprb0.vp_i5s#branch v.xprb0.vp_ic#branch v.xprb0.vp_ib3#branch v.xprb.xsplit.vp_inj#branch v.xprb0.xsplit.vp_inj#branch v.xprb.vp_i5#branch v.xprb0.vp_i5#branch i(vam)
tran $&tstep $&tstop
* the waveforms, for the datasheet's curve (doc/plots.py)
write startup.raw v(vsrc) v(vdd) v(vref) v(vref0) v(xdut.pg)
let tcross = tr * 1.62 / vsup
let tend = tstop * 0.999
meas tran vfin find v(vref) at=$&tend
meas tran vfin0 find v(vref0) at=$&tend
meas tran pgfin find v(xdut.pg) at=$&tend
meas tran ifin find i(vam) at=$&tend
meas tran vpeak max v(vref)
meas tran vpeak0 max v(vref0)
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
let t_rel0 = 0
meas tran t_rel when v(xdut.xstartup.x)=0.2 fall=LAST
meas tran t_rel0 when v(xdut0.xstartup.x)=0.2 fall=LAST
let i4 = v.xprb.vp_i5s#branch + v.xprb.vp_ic#branch + v.xprb.vp_ib3#branch
let i40 = v.xprb0.vp_i5s#branch + v.xprb0.vp_ic#branch + v.xprb0.vp_ib3#branch
meas tran vref_release_v find v(vref) at=$&t_rel
meas tran pg_release_v find v(xdut.pg) at=$&t_rel
meas tran vref_release_code0_v find v(vref0) at=$&t_rel0
meas tran i4_release find i4 at=$&t_rel
meas tran i4_release_code0 find i40 at=$&t_rel0
let i4_release_ua = i4_release * 1e6
let i4_release_code0_ua = i4_release_code0 * 1e6
let release_margin_code0_mv = (vfin0 - vref_release_code0_v) * 1000
let pg_release_below_final_mv = (pgfin - pg_release_v) * 1000
let peak_code4_pct = (vpeak / vfin - 1) * 100
let peak_code0_pct = (vpeak0 / vfin0 - 1) * 100
let peak_pct = max(peak_code4_pct, peak_code0_pct)
* averaged over the run's last 50 us: the settled transient's current in a 0 V source rings from
* step to step under the trapezoidal rule (about +/- 2.5 nA at fs_hot, 85 C, where the average is
* pA), so one sample is no figure (failures F19)
let tavg = tend - 50e-6
meas tran iinj_fin avg v.xprb.xsplit.vp_inj#branch from=$&tavg to=$&tend
meas tran iinj_fin0 avg v.xprb0.xsplit.vp_inj#branch from=$&tavg to=$&tend
meas tran i5_fin avg v.xprb.vp_i5#branch from=$&tavg to=$&tend
meas tran i5_fin0 avg v.xprb0.vp_i5#branch from=$&tavg to=$&tend
let mni_final_code4_pct = abs(iinj_fin) / abs(i5_fin) * 100
let mni_final_code0_pct = abs(iinj_fin0) / abs(i5_fin0) * 100
let mni_final_pct = max(mni_final_code4_pct, mni_final_code0_pct)
let idd = ifin
let live = (vfin gt live_vref_min) and (vfin lt live_vref_max) and (idd gt live_idd_min) and (idd lt live_idd_max)
let settle_us = (tset - tcross) * 1e6
if settle_us lt 0
  let settle_us = 0
end
if live
  let startup_us = settle_us
else
  let startup_us = 9999
  let mni_final_pct = 999
end
print live vref_release_v i4_release_ua vref_release_code0_v i4_release_code0_ua release_margin_code0_mv
print peak_code4_pct peak_code0_pct peak_pct pg_release_below_final_mv
print mni_final_code4_pct mni_final_code0_pct mni_final_pct
print startup_us
.endc
.end
