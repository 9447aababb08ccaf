* Test deck for ripple/run.py's small-signal check: the vectors and prints of its AC deck with
* a known answer. VREF is the rail divided by 100 through 99 kohm and 1 kohm, the rail the
* regulator through 1 ohm into 1 kohm less VREF's branch, LASVOR's feeder 3 uA: the rejection is
* 20 log10(100) = 40 dB at every frequency; VREF's operating point is about 0.018 V, not live.
vreg vreg 0 dc 1.8 ac 1
rsup vreg vdd 1
rl vdd 0 1k
vlas vdd vddl 0
ilas vddl 0 dc 3u
rtop vdd vref 99k
rbot vref 0 1k
.control
set num_threads=1
op
let vref_op = v(vref)
let ilas_op = i(vlas)
print vref_op ilas_op
ac lin 5 1e6 5e6
write ripple_ac.raw v(vref) v(vdd)
ac lin 1 100e3 100e3
write ripple_ac_row.raw v(vref) v(vdd)
.endc
.end
