* LASVOR bench tc_mc: box TC over -20..85 C at the nominal die's code, run once per mismatch seed
* The nominal die (benches/nominal.inc), VDD through 10 ohm, the 2 pF next stage on VREF,
* a DC temperature sweep. Box TC = (max VREF - min VREF) / (VREF(27 C) * 105 C), VREF(27 C)
* interpolated between the 25 and 30 C points, as lasvor.measure.box_tc_ppm (the tc bench) does.
* DR8: Ia/Ib, the drain currents of MPa (8 units, into node A) and MPb (8 units, into node G),
* at 27 C. At DC node A joins only MPa's drains, MN1's drain, MN5's gate and capacitors, and
* node G only MPb's drains and MN1/MN2's gates and MN2's drain: Ia = Id(MN1), Ib = Id(MN2)
* (the models have no gate current). The MPa/MPb instances themselves ("xmpa[0]" ...) cannot
* be named in an @-vector: ngspice reads the bracket as the parameter's.
* DR6: VREF at 27 C within the live window (benches/nominal.inc) and above its floor at every
* sweep point, the supply current at 27 C within the nominal window, and a complete sweep;
* else tc_ppm = 9999.
.include spice/lasvor_core.spice
.include spice/lasvor.spice
.include benches/nominal.inc
vsrc vsrc 0 dc {vdd}
rsrc vsrc vdd 10
xdut vdd 0 vref lasvor_nominal
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.control
set num_threads=1
set tlo = -20
set thi = 85
set tstep = 5
save v(vref) vsrc#branch @m.xdut.xdut.xcore.xptat.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xdut.xcore.xptat.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
dc temp $tlo $thi $tstep
let npts = length(v(vref))
let nwant = ($thi - ($tlo)) / $tstep + 1
let ia = @m.xdut.xdut.xcore.xptat.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let ib = @m.xdut.xdut.xcore.xptat.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
meas dc v27 find v(vref) at=27
meas dc i27 find i(vsrc) at=27
meas dc ia27 find ia at=27
meas dc ib27 find ib at=27
let idd27 = -i27
let vmx = vecmax(v(vref))
let vmn = vecmin(v(vref))
let live = (npts eq nwant) and (v27 gt live_vref_min) and (v27 lt live_vref_max) and (vmn gt live_vref_min) and (idd27 gt live_idd_min) and (idd27 lt live_idd_max)
if live
  let tc_ppm = (vmx - vmn) / (v27 * ($thi - ($tlo))) * 1e6
else
  let tc_ppm = 9999
end
let ia_ib_ratio = ia27 / ib27
let vref_27c_v = v27
let idd_27c_ua = idd27 * 1e6
print live
print tc_ppm
print ia_ib_ratio
print vref_27c_v
print idd_27c_ua
.endc
.end
