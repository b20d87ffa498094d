v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=CA1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=CB1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=CA2}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=CB2}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=V1}
C {opin.sym} -400 -220 0 0 {name=p7 lab=VPUMP}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=VBULK}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TOP1B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TOP1A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {14 um in one finger for about 0.7 kohm at ss_cold with its source one VIN above the body; against 20 um it lowers VPUMP at ss_cold by 3 mV and saves 4.4 uW at ff_hot of top-plate load} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=TOP1A}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=TOP1B}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {as M1} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 L=0.5 W=120 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=TOP1A}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=TOP1B}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=V1}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=WELL1}
T {120 um in five fingers of 24 um, the weakest switch of the pump with its body one VIN above the source, and VPUMP at ss_cold settles 12 mV lower at 100 um and 6 mV higher at 140 um} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=M4 L=0.5 W=120 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=TOP1B}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=TOP1A}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=V1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=WELL1}
T {as M3} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=VPUMP}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=WELL1}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=VSS}
T {about 190 kohm to limit the well current at start-up} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l20 lab=TOP1A}
C {lab_pin.sym} 2100 30 0 0 {name=l21 lab=CA1}
T {22 pF in 12 units of 30 um, about 5 kohm of Rs from the capacitors alone at cap low} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=TOP1B}
C {lab_pin.sym} 0 290 0 0 {name=l23 lab=CB1}
T {as C1} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 260 0 0 {name=M5 L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l24 lab=V1}
C {lab_pin.sym} 400 260 0 0 {name=l25 lab=TOP2B}
C {lab_pin.sym} 440 290 0 0 {name=l26 lab=TOP2A}
C {lab_pin.sym} 440 260 0 0 {name=l27 lab=VIN}
T {as M1 with its body at VIN in its own deep n-well} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 260 0 0 {name=M6 L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l28 lab=V1}
C {lab_pin.sym} 820 260 0 0 {name=l29 lab=TOP2A}
C {lab_pin.sym} 860 290 0 0 {name=l30 lab=TOP2B}
C {lab_pin.sym} 860 260 0 0 {name=l31 lab=VIN}
T {as M5} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 260 0 0 {name=M7 L=0.5 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l32 lab=TOP2A}
C {lab_pin.sym} 1240 260 0 0 {name=l33 lab=TOP2B}
C {lab_pin.sym} 1280 230 0 0 {name=l34 lab=VPUMP}
C {lab_pin.sym} 1280 260 0 0 {name=l35 lab=WELL2}
T {60 um in three fingers of 20 um, since VPUMP at ss_cold moves under 2 mV from 50 to 80 um, and at 40 um it worked in saturation while VPUMP rose under load at start-up} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 260 0 0 {name=M8 L=0.5 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l36 lab=TOP2B}
C {lab_pin.sym} 1660 260 0 0 {name=l37 lab=TOP2A}
C {lab_pin.sym} 1700 230 0 0 {name=l38 lab=VPUMP}
C {lab_pin.sym} 1700 260 0 0 {name=l39 lab=WELL2}
T {as M7} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l40 lab=VBULK}
C {lab_pin.sym} 2100 290 0 0 {name=l41 lab=WELL2}
C {lab_pin.sym} 2080 260 0 0 {name=l42 lab=VSS}
T {as R1} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l43 lab=TOP2A}
C {lab_pin.sym} 0 550 0 0 {name=l44 lab=CA2}
T {as C1, sees two VIN} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 520 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l45 lab=TOP2B}
C {lab_pin.sym} 420 550 0 0 {name=l46 lab=CB2}
T {as C3} 460 460 0 0 0.2 0.2 {}
