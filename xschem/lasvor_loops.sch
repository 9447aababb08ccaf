v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lasvor_loops: the three op-amp-free feedback loops with the MN5 branch. MN5 follows A onto D3 (L1, d3f)
and its drain current sets the gate line PG through the diode MP1 (L2, mn5d); PG feeds MPa (A), MPb (G),
MPc (D3, L3, d3i) and, in lasvor_sum, MP4. Mirror unit: pfet_01v8_lvt W 1 L 16 (ratios by count).
The split nets mn5d, d3f, d3i let a bench open each loop at this cell's edge.} -40 -500 0 0 0.3 0.3 {}
T {MN5: source follower A -> D3 through the level shifter MN5L, drain to the gate line.
nfet_01v8 W 18 L 2 (two fingers) in weak inversion at I5: a low current density, so its VGS falls
faster with T. W/L 9, 4.5 times W 4 L 2, so that A came down with G when MN1/MN2 went to W 40 L 3
(the VGS of both falling 56 to 61 mV at -20 C and 73 to 77 mV at 85 C: DR27, DR30, F21); MN1/MN2
at W 48 L 2.45 then put G about 8 mV lower still, for MN5C's cost to the knee (F24).
MN5L: a diode of nfet_01v8 W 80 L 0.5 (8 fingers) under MN5's source: the regular threshold lifts A
to G's level, raised by twice Ia and Ib, and the low density gives A G's slope in T.
A = D3 + VGS(MN5L) + VGS(MN5) then follows G = D3 + VEB(Q3) + VGS(MN2) within 0.09 V from -20
to 85 C at every corner and crossing (-0.081 to +0.038 V at 1.62 V, extracted), so MPa and MPb see equal drain voltages and Ia/Ib holds against VDD (DR18, DR25, F9, F17).
MN5C: nfet_01v8_lvt W 6 L 0.5, gate on A, between MN5's drain (n5d) and the gate line: a
self-cascode. Alone, MN5's drain on PG moved its VGS, and A with it, by -7 mV/V of VDD (DIBL at
L 2), and MN1 turned that into 0.30 mV/V of VREF at 85 C. The lvt threshold leaves MN5 0.07 to
0.10 V across it (the pair acts as one long device); A moves a fifth as much, -0.5 mV from 1.62 to
1.98 V, and the 85 C line falls by about 0.2 mV/V (F24).} 40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MN5
W=18
L=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MN5L
W=80
L=0.5
nf=8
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
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=n5d}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -200 0 0 {name=MN5C
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -280 -230 0 0 {name=l1c lab=mn5d}
C {lab_pin.sym} -320 -200 0 0 {name=l2c lab=a}
C {lab_pin.sym} -280 -170 0 0 {name=l3d lab=n5d}
C {lab_pin.sym} -280 -200 0 0 {name=l4c lab=vss}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=n5s}
C {lab_pin.sym} 220 -290 0 0 {name=l3b lab=n5s}
C {lab_pin.sym} 180 -260 0 0 {name=l2b lab=n5s}
C {lab_pin.sym} 220 -230 0 0 {name=l3c lab=d3f}
C {lab_pin.sym} 220 -260 0 0 {name=l4b lab=vss}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vss}
T {MP1: diode of the gate line, 4 units, carries I5 (about 0.2 uA, an eighth of I4).
pfet_01v8_lvt: |VGS| about 0.7 V leaves PG near 0.85 V at ss_cold, 1.62 V, so MN5 stays saturated;
L 16 gives the gds that keeps m and Ia/Ib within 0.1% over 1.62 to 1.98 V (DR2).} 440 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -260 0 0 {name=MP1[3:0]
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
C {lab_pin.sym} 420 -290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -260 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 420 -260 0 0 {name=l8 lab=vdd}
T {MPa: Ia into the error node A, 16 units (4 x MP1, 0.58 uA), matched to MPb: Ia/Ib is a slope term
(1% of it is about 13 ppm/C), so MPa and MPb get the matching that m gets (DR8). Twice the first
8 units: the PNP pair's and MN1/MN2's noise fall with the current (F17, DR22, DR25).} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPa[15:0]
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
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=vdd}
T {MPb: Ib into G (MN2 and Q3), 16 units.} 440 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MPb[15:0]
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
C {lab_pin.sym} 420 -90 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=g}
C {lab_pin.sym} 420 -60 0 0 {name=l16 lab=vdd}
T {MPc: the injection branch into D3, 28 units = 7 x MP1, so it carries 87.5% of I4: L2's return
(MPc's share, negative, against the self-bias path through MP4 and MN4, positive) stays above 1
(F7; DR1 asks for at least 75%), and its supply drift cancels most of MP4's in m.} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 140 0 0 {name=MPc[27:0]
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
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=d3i}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vdd}
T {CB: PG-to-VDD bypass, cap_mim_m3_1 30 x 30 x 2 (about 3.6 pF), bottom plate (c1, metal3) on VDD.
It is 40x or more the 80 fF budget of PG to ground, so PG follows VDD at 100 kHz (DR7),
and it is the compensation of the PG pole (1/gm(MP1) against the mirror gates).} 440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 140 0 0 {name=CB
model=cap_mim_m3_1
W=30
L=30
MF=2
spiceprefix=X
}
C {lab_pin.sym} 400 110 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 400 170 0 0 {name=l22 lab=vdd}
T {CA: compensation at the error node A, five cap_mim_m3_1 10 x 10 (about 1 pF) to vss:
the dominant pole of L1 sits at A (high impedance, ro of MPa against MN1). Twice Ia doubles MN1's
gm and L3's crossover; five units bring it back, L3 61 deg or more at the crossings (DR25, F17).} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CA
model=cap_mim_m3_1
W=10
L=10
MF=5
spiceprefix=X
}
C {lab_pin.sym} 0 290 0 0 {name=l23 lab=a}
C {lab_pin.sym} 0 350 0 0 {name=l24 lab=vss}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 -420 0 0 {name=p4 lab=mn5d}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=a}
C {iopin.sym} -200 -380 0 0 {name=p6 lab=g}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=d3f}
C {iopin.sym} -200 -340 0 0 {name=p8 lab=d3i}
