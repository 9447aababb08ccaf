* The start-up benches' supply and run, shared by the four one-die decks (startup.sp,
* startup_code0.sp, startup_probed.sp, startup_probed_code0.sp). Each die runs in a deck of
* its own, so that it takes its own time steps: on one ramp the dies shared one step, and the
* one held near VDD = 0 held all four (doc/failures.md F20).
* The source ramps from 0 V to {vdd} in {tramp}, through a 0 V ammeter and the supply's 10 ohm
* to the die's VDD; the die's VREF carries the 2 pF next stage. The run goes 0.5 ms past the
* ramp, steps at most tramp/200 and 0.2 us.
* The numerics of these runs, set here and in no other bench. The rows judge the injector's
* final current against 1% of I5 (about 1.4 nA) and a settling band of 1% of VREF, so the
* tolerances stay at ngspice's defaults: abstol 1 pA (at most 10 pA), reltol 1e-3 and vntol
* 1 uV (at most 10 uV). While VDD is under about 30 mV at 85 C, the midpoints of the two-high
* stacks of MN4, MN4b and MN6 float (both devices off) and Newton's iterate on them chatters at
* a few microvolts; the trapezoidal rule carries that from step to step, gear integration damps
* it (at most 1.54 times the time points of the same run at -20 C, against 2.00 under the
* trapezoidal rule; doc/failures.md F20). A looser vntol is no cure: at 5 uV the sf_hot crossing's
* 1 ms run took 74,677 time points, against 13,615 at 1 uV.
.options abstol=1e-12 reltol=1e-3 vntol=1e-6 method=gear
.csparam tr = {tramp}
.csparam vsup = {vdd}
vsrc vsrc 0 pwl(0 0 {tramp} {vdd})
vam  vsrc vsrc_a 0
rsrc vsrc_a vdd 10
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
