* LASVOR test fixture: tiny RC deck (no PDK).
* This deck generated tests/cases/rc_bin.raw and tests/cases/rc_ascii.raw.
* Regenerate (from tests/cases/) with:  ngspice -b make_raw.sp
* Each raw file holds two plots: a transient and an AC sweep.
* garbled.raw is rc_bin.raw cut 1000 bytes into the transient payload;
* garbled_header.raw is rc_bin.raw with its first 'No. Points:' line deleted.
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
