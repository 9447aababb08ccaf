* LASVOR bench iq: supply current at the nominal code, averaged over the last 50 us of a
* 300 us transient in which VDD ramps up from zero (a failed operating point could leave the
* core off and read a low current as a pass).
.include benches/powerup.inc
.control
set num_threads=1
tran 0.2u 300u
meas tran vfin find v(vref) at=299u
meas tran ifin avg i(vsrc) from=250u to=299u
let idd = -ifin
* DR6: the live window is checked on VREF alone here, since the current is the figure
let live = (vfin gt live_vref_min) and (vfin lt live_vref_max)
if live
  let idd_ua = idd * 1e6
else
  let idd_ua = 999
end
print live
print idd_ua
.endc
.end
