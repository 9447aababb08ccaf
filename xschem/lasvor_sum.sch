v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lasvor_sum: the VTH0 summing pair. MP4 mirrors m x I4 from the gate line into MN6 (saturated,
gate = drain = VREF): VREF = VTH + Vov, with Vov rising with T as fast as VTH falls.
Trim: three static pins add 1, 2 and 4 units to the 33 fixed ones (units of MP1's finger):
code 4 (37 units) is the nominal die, the best code at tt, ss_cold and ff_hot (tc bench, schematic);
one LSB is 2.7% of m, about 25 ppm/C of slope (DR10); the codes span -11% to +8% of m around code 4.
Trim sets the slope; VREF at 27 C moves with it by about 9 mV a code.} -40 -520 0 0 0.3 0.3 {}
T {MP4: the fixed 33 units of m (re-centred from a tc sweep after the W 2 L 8 stacks, failures F17), pfet_01v8_lvt W 1 L 16 as MP1 (ratio by count, one draw each).} 40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=MP4[32:0]
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vdd}
T {MN6: the summing device, two stacks of two unit fingers of nfet_01v8 W 2 L 8 in series (the
finger of MN4): W/L 1/4 as before with 64 um2 of gate, four times the W 1 L 4 stacks', which cuts
MN6's flicker power by four (failures F11, F17). A four-high stack of the W 1 L 4 finger has the
same area but put zero TC at VREF 0.746 V; the W 2 L 8 finger keeps it at 0.773 V. MN4 and MN4b
are built of the same finger, so VTH6 = VTH4 over corners and temperature (DR3).} 440 -330 0 0 0.2 0.2 {}
T {Trim segments: 1, 2 and 4 units of MP4, each with a pfet_01v8 switch W 1 L 0.5 in its drain
(under 1 mV across it at 0.2 uA; off, it leaves its segment's drain to rise to VDD).} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP4s0
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=s0}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MSW0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=s0}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=t0b}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP4s1[1:0]
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 220 -60 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MSW1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=t1b}
C {lab_pin.sym} 220 90 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 220 60 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP4s2[3:0]
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -90 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 420 -60 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MSW2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 380 60 0 0 {name=l30 lab=t2b}
C {lab_pin.sym} 420 90 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 420 60 0 0 {name=l32 lab=vdd}
T {Trim inverters: trim pin high -> tNb low -> segment on. Static, so minimum devices at L 0.5
(lower leakage at ff, 85 C); the pins are held by the chip's static trim register.} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MIP0
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=t0b}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MIN0
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 310 0 0 {name=l37 lab=t0b}
C {lab_pin.sym} -20 340 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 340 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MIP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 220 270 0 0 {name=l43 lab=t1b}
C {lab_pin.sym} 220 240 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MIN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 310 0 0 {name=l45 lab=t1b}
C {lab_pin.sym} 180 340 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MIP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l50 lab=trim2}
C {lab_pin.sym} 420 270 0 0 {name=l51 lab=t2b}
C {lab_pin.sym} 420 240 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=MIN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 310 0 0 {name=l53 lab=t2b}
C {lab_pin.sym} 380 340 0 0 {name=l54 lab=trim2}
C {lab_pin.sym} 420 370 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 340 0 0 {name=l56 lab=vss}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -460 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 -440 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=trim0}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=trim1}
C {iopin.sym} -200 -380 0 0 {name=p7 lab=trim2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=MN6T[1:0]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -290 0 0 {name=mn6td lab=vref}
C {lab_pin.sym} 380 -260 0 0 {name=mn6tg lab=vref}
C {lab_pin.sym} 420 -230 0 0 {name=mn6ts lab=n6t[1:0]}
C {lab_pin.sym} 420 -260 0 0 {name=mn6tb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MN6B[1:0]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 0 {name=mn6bd lab=n6t[1:0]}
C {lab_pin.sym} 380 -150 0 0 {name=mn6bg lab=vref}
C {lab_pin.sym} 420 -120 0 0 {name=mn6bs lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=mn6bb lab=vss}
