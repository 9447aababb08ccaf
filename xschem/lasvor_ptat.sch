v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lasvor_ptat: PTAT core. Q3 (8 units) and Q2 (1 unit) run at equal emitter currents Ib = Ia;
MN1/MN2 force E2 = E3, so the delta-VBE, VT ln 8 (54 mV at 27 C), drops across MN4 in deep triode:
I4 = uCox K4 (VREF - VTH - VD/2) VD. Collectors are the substrate (vss).} -40 -420 0 0 0.3 0.3 {}
T {Q2: one pnp_05v5 3.4 x 3.4 unit, the centre of the 3x3 centroid.
Its base sits on MN4b (D2) so that both base currents see the same load.} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=e2}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=d2}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
T {Q3: N = 8 units drawn as separate instances (each its own mismatch draw),
the ring of the 3x3 centroid. N = 8 fits the 3x3 array; VT ln 8 sets VD.
Its bases are the pin b3, joined to D3 (MN4's drain) in lasvor_core: L3's break (DR11).} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 -200 0 0 {name=Q3[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l4 lab=e3}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=b3}
C {lab_pin.sym} 420 -170 0 0 {name=l6 lab=vss}
T {MN4: the resistor. Four stacks of two unit fingers of nfet_01v8 W 2 L 8 in series (the
finger and the stack of MN6 and MN4b), gate at VREF, VDS = VD = 55 mV against Vov about 0.2 V.
r = K4/K6 = 2 by count; with m (37 units at code 4) the slope (kB/q) ln 8 [m r + sqrt(m^2 r^2 - m r)]
cancels VTH's fall. 128 um2 of gate (four times the W 1 L 4 stacks') for its flicker (F17).} 440 -80 0 0 0.2 0.2 {}
T {MN4b: replica of MN4 (the same four stacks) under Q2's base, so that the base currents,
Ie/(beta+1) with beta doubling from -20 to 85 C, cancel between D2 and D3. Its triode resistance
(about 45 kohm) also carries Q2's base-current flicker; at Ia = 0.58 uA Q2's own 1/gm nearly cancels
it at E2, which took Q2/Q3 from 44% to 8% of the noise power (F17).} 40 -80 0 0 0.2 0.2 {}
T {MN2: diode of the common-gate pair on Q3's emitter. nfet_01v8_lvt W 48 L 2.45 in weak
inversion at Ib (about 0.58 uA), body to source in its own isolated p-well (G about 0.15 V lower).
Twelve W 4 fingers at a 2.74 um pitch fill the 32.9 um of the ten W 4 L 3 fingers (F21): W/L 19.6
puts G about 8 mV lower at -20 C than W 40 L 3, which pays for MN5C's cost to the knee (F24).
MN1's drain sees a fifth of the VDD move it saw (MN5C), so the shorter L costs little line;
118 um2 of gate keeps the flicker and offset of the 120 um2 before.} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN2
W=48
L=2.45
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
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=g}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=g}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=e3}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=e3}
T {MN1: the pair's other half, gate on G, source on Q2's emitter, drain on the error node A.
Equal to MN2 (W 48 L 2.45) so that E2 = E3 at Ia = Ib; its offset shifts VREF (about 4.8 times),
not the slope. Its drain-voltage offset (gds/gm about 0.008 at L 3) moves with A, so A is held
still against VDD by MN5C (F24).} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1
W=48
L=2.45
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
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=g}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=e2}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=e2}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vref}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=a}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=g}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=d3}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MN4T[3:0]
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
C {lab_pin.sym} 420 -50 0 0 {name=mn4td lab=d3}
C {lab_pin.sym} 380 -20 0 0 {name=mn4tg lab=vref}
C {lab_pin.sym} 420 10 0 0 {name=mn4ts lab=n4t[3:0]}
C {lab_pin.sym} 420 -20 0 0 {name=mn4tb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 90 0 0 {name=MN4B[3:0]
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
C {lab_pin.sym} 420 60 0 0 {name=mn4bd lab=n4t[3:0]}
C {lab_pin.sym} 380 90 0 0 {name=mn4bg lab=vref}
C {lab_pin.sym} 420 120 0 0 {name=mn4bs lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=mn4bb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MN4bT[3:0]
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
C {lab_pin.sym} 20 -50 0 0 {name=mn4btd lab=d2}
C {lab_pin.sym} -20 -20 0 0 {name=mn4btg lab=vref}
C {lab_pin.sym} 20 10 0 0 {name=mn4bts lab=n4bt[3:0]}
C {lab_pin.sym} 20 -20 0 0 {name=mn4btb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=MN4bB[3:0]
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
C {lab_pin.sym} 20 60 0 0 {name=mn4bbd lab=n4bt[3:0]}
C {lab_pin.sym} -20 90 0 0 {name=mn4bbg lab=vref}
C {lab_pin.sym} 20 120 0 0 {name=mn4bbs lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=mn4bbb lab=vss}
