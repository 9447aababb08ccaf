* LASVOR bench vref: VREF at the nominal code, from a transient in which VDD ramps up from zero
* so that the start-up acts (an operating point may find the live state by itself).
.include benches/powerup.inc
.control
set num_threads=1
tran 0.2u 300u
meas tran vfin find v(vref) at=299u
meas tran ifin avg i(vsrc) from=250u to=299u
let idd = -ifin
* DR6: a dead or stuck core prints a failing figure, never a pass
let live = (vfin gt live_vref_min) and (vfin lt live_vref_max) and (idd gt live_idd_min) and (idd lt live_idd_max)
if live
  let vref_v = vfin
else
  let vref_v = -1
end
print live
print vref_v
.endc
.end
