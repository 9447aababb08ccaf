* Test deck for ripple/run.py's reading and analysis: the vectors of ripple/ripple.sp with
* known tones. The rail carries 1 mV at 1 MHz (through 1 ohm into 1 kohm), VREF 10 uV at
* 1 MHz and 5 uV at 2 MHz on 0.77 V, and LASVOR's feeder 3 uA, so the rejection is
* 20 log10(0.999 mV / 10 uV) = 39.99 dB at 1 MHz. Three outputs shift a 1-in-3 pattern up by
* one bit, 10 ns after each rising edge of a 1 MHz clock from 120 us (ripple/run.py's T_QUIET).
vreg vreg 0 sin(1.8 1m 1meg)
rsup vreg vdd 1
rl vdd 0 1k
vlas vdd vddl 0
ilas vddl 0 dc 3u
bref vref 0 v = 0.77 + 10u * sin(6.283185307179586e6 * time) + 5u * sin(1.2566370614359172e7 * time)
rref vref 0 1meg
vq0 q_0_ 0 pulse(0 1.8 120.01u 1n 1n 0.998u 3u)
vq1 q_1_ 0 pulse(0 1.8 121.01u 1n 1n 0.998u 3u)
vq2 q_2_ 0 pulse(0 1.8 122.01u 1n 1n 0.998u 3u)
.control
set num_threads=1
save v(vref) v(vdd) i(vreg) i(vlas) v(q_2_) v(q_1_) v(q_0_)
tran 10n 140u 0 10n
write ripple.raw
.endc
.end
