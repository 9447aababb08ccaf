v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lasvor_out: the output node. VREF's only drive is 1/gm6 (about 50 kohm), so the output
capacitance is the filter against supply and loop disturbances above about 300 kHz.} -40 -250 0 0 0.3 0.3 {}
T {COUT: cap_mim_m3_1 30 x 30 x 5, about 9.1 pF (11 pF with the 2 pF next stage); top plate
(c0, capm) on VREF, bottom plate (metal3) on vss. It is planned over the core's devices.} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=COUT
model=cap_mim_m3_1
W=30
L=30
MF=5
spiceprefix=X
}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vref}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
