v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=V1}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=CA2}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=CB2}
C {opin.sym} -400 -310 0 0 {name=p4 lab=VBULK}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VIN}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=V1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TOPB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TOPA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {2 um, enough for the well leakage, and small switches keep the crest high, body at VIN as in stage 2} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=V1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=TOPA}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=TOPB}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VIN}
T {as M1} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=TOPA}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=TOPB}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=VBULK}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VBULK}
T {2 um as M1, body at its own output, the highest node} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=TOPB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=TOPA}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VBULK}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VBULK}
T {as M3} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=TOPA}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=CA2}
T {3.6 pF in two units, so that its crest stays above that of stage 2 even at no load, sees two VIN} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 lab=TOPB}
C {lab_pin.sym} 2100 30 0 0 {name=l20 lab=CB2}
T {as C1} 2140 -60 0 0 0.2 0.2 {}
