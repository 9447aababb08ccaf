v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lasvor_startup: with VREF low, the long pull-up holds X high and MNI pulls the gate line PG
low, which turns every mirror on; once VREF passes the sense device's trip (near VTH + 0.1 V)
MNS pulls X low and MNI lets go. The pull-up's gate is on VREF, so after release it sees
only VDD - VREF and draws a few nA: the injector costs nothing in the running state.} -40 -420 0 0 0.3 0.3 {}
T {MPU1-3: the long pull-up, three pfet_01v8 W 0.42 L 16 in series (L 48 in all; the W 0.42 L 20
bin fails BSIM's parameter check at ss). With VREF = 0 it sources about 1 uA into X.} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU1
W=0.42
L=16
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
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=su1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPU2
W=0.42
L=16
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
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=su1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=su2}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU3
W=0.42
L=16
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
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=su2}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {MNS: the sense device, one unit finger of MN6 (nfet_01v8 W 1 L 4), so its trip follows VTH
over corners and temperature; it trips about 0.1 V above VTH, 50 mV or more below VREF (DR5).} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNS
W=1
L=4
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
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=x}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
T {MNI: the injector, nfet_01v8 W 0.42 L 2, pulls PG low while X is high; its few uA through
MP1 charge VREF's 11 pF in a few us. Off (X near 0) it leaks pA into PG.} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI
W=0.42
L=2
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
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=pg}
