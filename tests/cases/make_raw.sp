* LASVOR test fixture: tiny RC deck (no PDK).
* tests/conftest.py runs it once a test session in a temporary folder (ngspice -b make_raw.sp),
* writing rc_bin.raw and rc_ascii.raw, each with two plots: a transient and an AC sweep.
* From rc_bin.raw it then makes garbled.raw (cut 1000 bytes into the transient payload) and
* garbled_header.raw (its first 'No. Points:' line deleted). No waveform is committed.
vdd vdd 0 dc 0 pulse(0 1 0 1n 1n 1 2) ac 1
r1 vdd out 1k
c1 out 0 1n
.control
set noaskquit
tran 0.1u 5u 0 0.1u
ac dec 5 1k 100meg
set filetype=binary
write rc_bin.raw tran1.all ac1.all
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all
quit
.endc
.end
