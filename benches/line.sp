* LASVOR bench line: line regulation from 1.62 to 1.98 V at the nominal code (the row runs
* at both temperature ends of every corner). DC sweep of the source behind its 10 ohm; the
* start-up is in the deck, so the zero-current state is no DC solution, and the live window
* is checked at 1.8 V. DR2: prints m = I6/I4 and Ia/Ib at both ends and their drift.
.include benches/nominal.inc
.include benches/probed.inc
vsrc vsrc 0 {vdd}
rsrc vsrc vdd 10
xdut vdd 0 vref lasvor_probed_nominal
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.control
set num_threads=1
save v(vref) i(vsrc) v.xdut.xdut.vp_ia#branch v.xdut.xdut.vp_ib#branch v.xdut.xdut.vp_i5s#branch v.xdut.xdut.vp_ic#branch @m.xdut.xdut.xdut.xsum.xmn6.msky130_fd_pr__nfet_01v8[id]
dc vsrc 1.62 1.98 0.01
let m = @m.xdut.xdut.xdut.xsum.xmn6.msky130_fd_pr__nfet_01v8[id] / (v.xdut.xdut.vp_i5s#branch + v.xdut.xdut.vp_ic#branch)
let iab = v.xdut.xdut.vp_ia#branch / v.xdut.xdut.vp_ib#branch
meas dc v_lo find v(vref) at=1.62
meas dc v_hi find v(vref) at=1.98
meas dc v_mid find v(vref) at=1.8
meas dc i_mid find i(vsrc) at=1.8
meas dc m_lo find m at=1.62
meas dc m_hi find m at=1.98
meas dc iab_lo find iab at=1.62
meas dc iab_hi find iab at=1.98
let m_drift_pct = (m_hi / m_lo - 1) * 100
let iab_drift_pct = (iab_hi / iab_lo - 1) * 100
let dvref_dvdd_mv_per_v = (v_hi - v_lo) / 0.36 * 1000
let idd = -i_mid
let live = (v_mid gt live_vref_min) and (v_mid lt live_vref_max) and (idd gt live_idd_min) and (idd lt live_idd_max)
if live
  let line_mv_per_v = abs(dvref_dvdd_mv_per_v)
else
  let line_mv_per_v = 999
end
print live m_lo m_hi m_drift_pct iab_lo iab_hi iab_drift_pct dvref_dvdd_mv_per_v
print line_mv_per_v
.endc
.end
