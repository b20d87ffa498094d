v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ENG}
C {opin.sym} -400 -210 0 0 {name=p4 lab=PG}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VPF}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VIN}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VPF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VPF}
T {diode for the 0.5 uA from pb_bias, long for matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VPF}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VPF}
T {tail 2 uA, four times M1; the hold and the windup clamp keep the first stage out of the rails, so it needs no more} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VPF}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VPF}
T {about 0.12 uA into the NMOS bias diode} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=bias_n}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=bias_n}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {NMOS bias diode, the unit of every NMOS current source of W 1 and L 8} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=stage1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=FB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=tail}
T {input pair, moderate inversion for gm1 at 1 uA, still well under the mirror gm; 48 um2 for flicker noise} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VREF}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=tail}
T {input pair, as M5} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M7 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {mirror diode, weak inversion for a high gm at Cc; 128 um2 for its flicker noise, which dominates} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=M8 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {mirror output, as M7} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 600 330 0 0 {name=l34 lab=mirror}
T {Cc about 8.2 pF, sets the crossover beta gm1/(2 pi Cc) inside 30 to 60 kHz} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R1 W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l35 lab=stage1}
C {lab_pin.sym} 900 330 0 0 {name=l36 lab=damping}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=VSS}
T {90 kohm, the second stage's drive from the first stage above the corner of R1 and C2; more gives a faster answer to a load step and less margin in the loop through Cc} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C2 model=cap_mim_m3_1 W=84 L=84 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=damping}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=VSS}
T {14 pF, a short for R1 from 130 kHz; with 10 pF the first stage left dropout at start-up so slowly that VOUT still drifted 1.2 mV in the ripple window at ff_hot} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=M9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l40 lab=cascode}
C {lab_pin.sym} 1520 330 0 0 {name=l41 lab=limit}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=stage1}
C {lab_pin.sym} 1520 300 0 0 {name=l43 lab=VSS}
T {second stage, about 1 uA from R2 plus 1/50 of the pass current; 16 um2 for flicker noise} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M27 L=4 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l44 lab=limit}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 20 600 0 0 {name=l47 lab=VSS}
T {about 4.5 uA, 36 times M4, bounds the second stage so that the pass device carries no more than about 150 uA} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l48 lab=PG}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=cascode}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=VIN}
C {lab_pin.sym} 320 600 0 0 {name=l51 lab=VSS}
T {cascode at VIN, keeps VPF off M9} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l52 lab=VPF}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=PG}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 620 600 0 0 {name=l55 lab=VPF}
T {PG diode, one finger of the pass device} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l56 lab=VPF}
C {lab_pin.sym} 920 630 0 0 {name=l57 lab=sense_top}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 920 600 0 0 {name=l59 lab=VPF}
T {pass current sense, one finger of the pass device} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M55 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l60 lab=sense_top}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=sense}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=sense_bias}
C {lab_pin.sym} 1220 600 0 0 {name=l63 lab=sense_top}
T {cascode, keeps M12's drain near VPF while PG is at VPF and no current flows} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=M56 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l64 lab=VPF}
C {lab_pin.sym} 1520 630 0 0 {name=l65 lab=sense_stack}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=sense_stack}
C {lab_pin.sym} 1520 600 0 0 {name=l67 lab=VPF}
T {two diodes set the cascode gate about 2 V under VPF} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M57 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l68 lab=sense_stack}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=sense_bias}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=sense_bias}
C {lab_pin.sym} 20 900 0 0 {name=l71 lab=sense_stack}
T {second diode of the stack} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=M58 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l72 lab=sense_bias}
C {lab_pin.sym} 320 930 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l74 lab=bias_n}
C {lab_pin.sym} 320 900 0 0 {name=l75 lab=VSS}
T {about 0.06 uA through the stack} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=M13 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l76 lab=sense}
C {lab_pin.sym} 620 930 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=sense}
C {lab_pin.sym} 620 900 0 0 {name=l79 lab=VSS}
T {sense diode, long for flicker noise} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 900 0 0 {name=M14 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l80 lab=bleed}
C {lab_pin.sym} 920 930 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l82 lab=sense}
C {lab_pin.sym} 920 900 0 0 {name=l83 lab=VSS}
T {subtracts 0.8 times the sense current, so the bleeder falls by about 1 uA per uA of pass current} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=M15 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l84 lab=VPF}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=bleed}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=IB}
C {lab_pin.sym} 1220 900 0 0 {name=l87 lab=VPF}
T {0.5 uA, the bleeder's full scale over its gain; off above about 30 uA of pass current} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=M16 L=1 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l88 lab=bleed}
C {lab_pin.sym} 1520 930 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1480 900 0 0 {name=l90 lab=bleed}
C {lab_pin.sym} 1520 900 0 0 {name=l91 lab=VSS}
T {bleeder diode, 1/62.5 of M17; a bleeder gain above 1 put a pole of the sense path inside the loop through Cc} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M17 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=VOUT}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=bleed}
C {lab_pin.sym} 20 1200 0 0 {name=l95 lab=VSS}
T {bleeder, 62.5 times M16, about 19 uA at no load} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=M18 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l96 lab=VPF}
C {lab_pin.sym} 320 1230 0 0 {name=l97 lab=detect_ref}
C {lab_pin.sym} 280 1200 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 320 1200 0 0 {name=l99 lab=VPF}
T {copy of the boost and release tails} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M19 L=4 W=9 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l100 lab=detect_ref}
C {lab_pin.sym} 620 1230 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=detect_ref}
C {lab_pin.sym} 620 1200 0 0 {name=l103 lab=VSS}
T {nine units, so that five units sink 0.56 of a tail at every corner} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1200 0 0 {name=M20 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l104 lab=VPF}
C {lab_pin.sym} 920 1230 0 0 {name=l105 lab=boost_tail}
C {lab_pin.sym} 880 1200 0 0 {name=l106 lab=IB}
C {lab_pin.sym} 920 1200 0 0 {name=l107 lab=VPF}
T {boost tail, 0.27 uA; a slower start costs less than the current at 50 uA} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M21 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l108 lab=boost_tail}
C {lab_pin.sym} 1220 1230 0 0 {name=l109 lab=boost}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=FB}
C {lab_pin.sym} 1220 1200 0 0 {name=l111 lab=boost_tail}
T {boost pair, wide for weak inversion and a sharp threshold} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1200 0 0 {name=M22 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l112 lab=boost_tail}
C {lab_pin.sym} 1520 1230 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l114 lab=VREF}
C {lab_pin.sym} 1520 1200 0 0 {name=l115 lab=boost_tail}
T {boost pair, as M21} 1540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=M23 L=4 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l116 lab=boost}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=detect_ref}
C {lab_pin.sym} 20 1500 0 0 {name=l119 lab=VSS}
T {0.56 of the tail, so that the boost starts with FB about 1.5% below VREF} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1500 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l120 lab=boost}
C {lab_pin.sym} 320 1530 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 280 1500 0 0 {name=l122 lab=boost}
C {lab_pin.sym} 320 1500 0 0 {name=l123 lab=VSS}
T {boost diode, takes the FB side's current above 0.56 of the tail} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=M25 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l124 lab=mirror}
C {lab_pin.sym} 620 1530 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 580 1500 0 0 {name=l126 lab=boost}
C {lab_pin.sym} 620 1500 0 0 {name=l127 lab=VSS}
T {up to 3 uA from the mirror diode, which M8 then no longer takes from stage1} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1500 0 0 {name=M26 L=0.5 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l128 lab=boost_switch}
C {lab_pin.sym} 920 1530 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 880 1500 0 0 {name=l130 lab=boost}
C {lab_pin.sym} 920 1500 0 0 {name=l131 lab=VSS}
T {up to 5 uA into the boost diode M29; half the width of a full mirror so that the boost diode's node moves fast on its 0.27 uA tail} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=M28 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l132 lab=boost_mirror}
C {lab_pin.sym} 1220 1530 0 0 {name=l133 lab=boost_switch}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=VIN}
C {lab_pin.sym} 1220 1500 0 0 {name=l135 lab=VSS}
T {cascode at VIN; with the boost off boost_mirror floats near VPF} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1500 0 0 {name=M29 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l136 lab=VPF}
C {lab_pin.sym} 1520 1530 0 0 {name=l137 lab=boost_mirror}
C {lab_pin.sym} 1480 1500 0 0 {name=l138 lab=boost_mirror}
C {lab_pin.sym} 1520 1500 0 0 {name=l139 lab=VPF}
T {boost diode at VPF} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=M30 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l140 lab=VPF}
C {lab_pin.sym} 20 1830 0 0 {name=l141 lab=tail}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=boost_mirror}
C {lab_pin.sym} 20 1800 0 0 {name=l143 lab=VPF}
T {up to 13 uA of extra tail, five times M29, which charges C2 at a restart from the held state} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1800 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l144 lab=bleed}
C {lab_pin.sym} 320 1830 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 280 1800 0 0 {name=l146 lab=boost}
C {lab_pin.sym} 320 1800 0 0 {name=l147 lab=VSS}
T {turns the bleeder off while the boost runs} 340 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=M32 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l148 lab=VPF}
C {lab_pin.sym} 620 1830 0 0 {name=l149 lab=release_tail}
C {lab_pin.sym} 580 1800 0 0 {name=l150 lab=IB}
C {lab_pin.sym} 620 1800 0 0 {name=l151 lab=VPF}
T {release tail, 0.27 uA} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1800 0 0 {name=M33 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l152 lab=release_tail}
C {lab_pin.sym} 920 1830 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 880 1800 0 0 {name=l154 lab=FB}
C {lab_pin.sym} 920 1800 0 0 {name=l155 lab=release_tail}
T {release pair, as M21} 940 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=M34 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l156 lab=release_tail}
C {lab_pin.sym} 1220 1830 0 0 {name=l157 lab=release}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=VREF}
C {lab_pin.sym} 1220 1800 0 0 {name=l159 lab=release_tail}
T {release pair, as M21} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1800 0 0 {name=M35 L=4 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l160 lab=release}
C {lab_pin.sym} 1520 1830 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1480 1800 0 0 {name=l162 lab=detect_ref}
C {lab_pin.sym} 1520 1800 0 0 {name=l163 lab=VSS}
T {0.56 of the tail, so that the release starts with FB about 1.5% above VREF} 1540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l164 lab=release}
C {lab_pin.sym} 20 2130 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l166 lab=release}
C {lab_pin.sym} 20 2100 0 0 {name=l167 lab=VSS}
T {release diode} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2100 0 0 {name=M37 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l168 lab=stage1}
C {lab_pin.sym} 320 2130 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 280 2100 0 0 {name=l170 lab=release}
C {lab_pin.sym} 320 2100 0 0 {name=l171 lab=VSS}
T {up to 5 uA from stage1, which turns the pass device off and the bleeder fully on} 340 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2100 0 0 {name=M38 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l172 lab=VPF}
C {lab_pin.sym} 620 2130 0 0 {name=l173 lab=windup_tail}
C {lab_pin.sym} 580 2100 0 0 {name=l174 lab=IB}
C {lab_pin.sym} 620 2100 0 0 {name=l175 lab=VPF}
T {windup tail, 0.27 uA} 640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2100 0 0 {name=M39 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l176 lab=windup_tail}
C {lab_pin.sym} 920 2130 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 880 2100 0 0 {name=l178 lab=limit}
C {lab_pin.sym} 920 2100 0 0 {name=l179 lab=windup_tail}
T {eight units against one, balanced with limit near 60 mV, where M27 runs out of current} 940 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2100 0 0 {name=M40 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l180 lab=windup_tail}
C {lab_pin.sym} 1220 2130 0 0 {name=l181 lab=windup}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l183 lab=windup_tail}
T {reference side with its gate at VSS} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2100 0 0 {name=M41 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l184 lab=windup}
C {lab_pin.sym} 1520 2130 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1480 2100 0 0 {name=l186 lab=detect_ref}
C {lab_pin.sym} 1520 2100 0 0 {name=l187 lab=VSS}
T {0.44 of the tail; limit below 40 mV in regulation keeps this side under it} 1540 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=M42 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l188 lab=windup}
C {lab_pin.sym} 20 2430 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=windup}
C {lab_pin.sym} 20 2400 0 0 {name=l191 lab=VSS}
T {windup diode} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2400 0 0 {name=M43 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l192 lab=stage1}
C {lab_pin.sym} 320 2430 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 280 2400 0 0 {name=l194 lab=windup}
C {lab_pin.sym} 320 2400 0 0 {name=l195 lab=VSS}
T {clamp, takes the first stage's current once the second stage is at its limit} 340 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2400 0 0 {name=M44 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l196 lab=boost}
C {lab_pin.sym} 620 2430 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 580 2400 0 0 {name=l198 lab=windup}
C {lab_pin.sym} 620 2400 0 0 {name=l199 lab=VSS}
T {turns the boost off at the limit, where it would only load VPF} 640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2400 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l200 lab=VIN}
C {lab_pin.sym} 920 2430 0 0 {name=l201 lab=hold}
C {lab_pin.sym} 880 2400 0 0 {name=l202 lab=ENG}
C {lab_pin.sym} 920 2400 0 0 {name=l203 lab=VIN}
T {logic at VIN} 940 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l204 lab=hold}
C {lab_pin.sym} 1220 2430 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1180 2400 0 0 {name=l206 lab=ENG}
C {lab_pin.sym} 1220 2400 0 0 {name=l207 lab=VSS}
T {logic at VIN} 1240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2400 0 0 {name=M47 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l208 lab=stage1}
C {lab_pin.sym} 1520 2430 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1480 2400 0 0 {name=l210 lab=hold}
C {lab_pin.sym} 1520 2400 0 0 {name=l211 lab=VSS}
T {holds stage1 at its start level} 1540 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2700 0 0 {name=M48 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l212 lab=damping}
C {lab_pin.sym} 20 2730 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} -20 2700 0 0 {name=l214 lab=hold}
C {lab_pin.sym} 20 2700 0 0 {name=l215 lab=VSS}
T {holds C2 at its start level} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2700 0 0 {name=M49 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l216 lab=bleed}
C {lab_pin.sym} 320 2730 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 280 2700 0 0 {name=l218 lab=hold}
C {lab_pin.sym} 320 2700 0 0 {name=l219 lab=VSS}
T {bleeder off while held} 340 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2700 0 0 {name=M50 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l220 lab=boost}
C {lab_pin.sym} 620 2730 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 580 2700 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 620 2700 0 0 {name=l223 lab=VSS}
T {boost off while held, so that it does not drain VPF} 640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2700 0 0 {name=M51 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l224 lab=VPF}
C {lab_pin.sym} 920 2730 0 0 {name=l225 lab=pg_hold}
C {lab_pin.sym} 880 2700 0 0 {name=l226 lab=pg_hold}
C {lab_pin.sym} 920 2700 0 0 {name=l227 lab=VPF}
T {level shift diode, holds the gate of M54 one Vgs under VPF} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2700 0 0 {name=M52 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l228 lab=pg_hold}
C {lab_pin.sym} 1220 2730 0 0 {name=l229 lab=pg_switch}
C {lab_pin.sym} 1180 2700 0 0 {name=l230 lab=VIN}
C {lab_pin.sym} 1220 2700 0 0 {name=l231 lab=VSS}
T {cascode at VIN, keeps VPF off M53} 1240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2700 0 0 {name=M53 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l232 lab=pg_switch}
C {lab_pin.sym} 1520 2730 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1480 2700 0 0 {name=l234 lab=hold}
C {lab_pin.sym} 1520 2700 0 0 {name=l235 lab=VSS}
T {3 to 6 uA while held, long so that the level shift draws little at ff_hot} 1540 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3000 0 0 {name=M54 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l236 lab=VPF}
C {lab_pin.sym} 20 3030 0 0 {name=l237 lab=PG}
C {lab_pin.sym} -20 3000 0 0 {name=l238 lab=pg_hold}
C {lab_pin.sym} 20 3000 0 0 {name=l239 lab=VPF}
T {holds PG at VPF, so that the pass device is off} 40 2940 0 0 0.2 0.2 {}
C {capa.sym} 300 3000 0 0 {name=cw_stage1 value=5f}
C {lab_pin.sym} 300 2970 0 0 {name=l240 lab=stage1}
C {lab_pin.sym} 300 3030 0 0 {name=l241 lab=VSS}
T {route of stage1} 340 2940 0 0 0.2 0.2 {}
C {capa.sym} 600 3000 0 0 {name=cw_mirror value=5f}
C {lab_pin.sym} 600 2970 0 0 {name=l242 lab=mirror}
C {lab_pin.sym} 600 3030 0 0 {name=l243 lab=VSS}
T {route of mirror} 640 2940 0 0 0.2 0.2 {}
C {capa.sym} 900 3000 0 0 {name=cw_pg value=10f}
C {lab_pin.sym} 900 2970 0 0 {name=l244 lab=PG}
C {lab_pin.sym} 900 3030 0 0 {name=l245 lab=VSS}
T {route of PG} 940 2940 0 0 0.2 0.2 {}
C {capa.sym} 1200 3000 0 0 {name=cw_tail value=5f}
C {lab_pin.sym} 1200 2970 0 0 {name=l246 lab=tail}
C {lab_pin.sym} 1200 3030 0 0 {name=l247 lab=VSS}
T {route of tail} 1240 2940 0 0 0.2 0.2 {}
C {capa.sym} 1500 3000 0 0 {name=cw_detect_ref value=5f}
C {lab_pin.sym} 1500 2970 0 0 {name=l248 lab=detect_ref}
C {lab_pin.sym} 1500 3030 0 0 {name=l249 lab=VSS}
T {route of detect_ref} 1540 2940 0 0 0.2 0.2 {}
C {capa.sym} 0 3300 0 0 {name=cw_boost_tail value=2f}
C {lab_pin.sym} 0 3270 0 0 {name=l250 lab=boost_tail}
C {lab_pin.sym} 0 3330 0 0 {name=l251 lab=VSS}
T {route of boost_tail} 40 3240 0 0 0.2 0.2 {}
C {capa.sym} 300 3300 0 0 {name=cw_boost value=5f}
C {lab_pin.sym} 300 3270 0 0 {name=l252 lab=boost}
C {lab_pin.sym} 300 3330 0 0 {name=l253 lab=VSS}
T {route of boost} 340 3240 0 0 0.2 0.2 {}
C {capa.sym} 600 3300 0 0 {name=cw_boost_switch value=2f}
C {lab_pin.sym} 600 3270 0 0 {name=l254 lab=boost_switch}
C {lab_pin.sym} 600 3330 0 0 {name=l255 lab=VSS}
T {route of boost_switch} 640 3240 0 0 0.2 0.2 {}
C {capa.sym} 900 3300 0 0 {name=cw_boost_mirror value=5f}
C {lab_pin.sym} 900 3270 0 0 {name=l256 lab=boost_mirror}
C {lab_pin.sym} 900 3330 0 0 {name=l257 lab=VSS}
T {route of boost_mirror} 940 3240 0 0 0.2 0.2 {}
C {capa.sym} 1200 3300 0 0 {name=cw_release_tail value=2f}
C {lab_pin.sym} 1200 3270 0 0 {name=l258 lab=release_tail}
C {lab_pin.sym} 1200 3330 0 0 {name=l259 lab=VSS}
T {route of release_tail} 1240 3240 0 0 0.2 0.2 {}
C {capa.sym} 1500 3300 0 0 {name=cw_release value=5f}
C {lab_pin.sym} 1500 3270 0 0 {name=l260 lab=release}
C {lab_pin.sym} 1500 3330 0 0 {name=l261 lab=VSS}
T {route of release} 1540 3240 0 0 0.2 0.2 {}
C {capa.sym} 0 3600 0 0 {name=cw_windup_tail value=2f}
C {lab_pin.sym} 0 3570 0 0 {name=l262 lab=windup_tail}
C {lab_pin.sym} 0 3630 0 0 {name=l263 lab=VSS}
T {route of windup_tail} 40 3540 0 0 0.2 0.2 {}
C {capa.sym} 300 3600 0 0 {name=cw_windup value=5f}
C {lab_pin.sym} 300 3570 0 0 {name=l264 lab=windup}
C {lab_pin.sym} 300 3630 0 0 {name=l265 lab=VSS}
T {route of windup} 340 3540 0 0 0.2 0.2 {}
C {capa.sym} 600 3600 0 0 {name=cw_hold value=10f}
C {lab_pin.sym} 600 3570 0 0 {name=l266 lab=hold}
C {lab_pin.sym} 600 3630 0 0 {name=l267 lab=VSS}
T {route of hold} 640 3540 0 0 0.2 0.2 {}
C {capa.sym} 900 3600 0 0 {name=cw_pg_hold value=5f}
C {lab_pin.sym} 900 3570 0 0 {name=l268 lab=pg_hold}
C {lab_pin.sym} 900 3630 0 0 {name=l269 lab=VSS}
T {route of pg_hold} 940 3540 0 0 0.2 0.2 {}
C {capa.sym} 1200 3600 0 0 {name=cw_pg_switch value=2f}
C {lab_pin.sym} 1200 3570 0 0 {name=l270 lab=pg_switch}
C {lab_pin.sym} 1200 3630 0 0 {name=l271 lab=VSS}
T {route of pg_switch} 1240 3540 0 0 0.2 0.2 {}
C {capa.sym} 1500 3600 0 0 {name=cw_sense_top value=2f}
C {lab_pin.sym} 1500 3570 0 0 {name=l272 lab=sense_top}
C {lab_pin.sym} 1500 3630 0 0 {name=l273 lab=VSS}
T {route of sense_top} 1540 3540 0 0 0.2 0.2 {}
C {capa.sym} 0 3900 0 0 {name=cw_sense_stack value=2f}
C {lab_pin.sym} 0 3870 0 0 {name=l274 lab=sense_stack}
C {lab_pin.sym} 0 3930 0 0 {name=l275 lab=VSS}
T {route of sense_stack} 40 3840 0 0 0.2 0.2 {}
C {capa.sym} 300 3900 0 0 {name=cw_sense_bias value=5f}
C {lab_pin.sym} 300 3870 0 0 {name=l276 lab=sense_bias}
C {lab_pin.sym} 300 3930 0 0 {name=l277 lab=VSS}
T {route of sense_bias} 340 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 3900 0 0 {name=R2 W=0.69 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3870 0 0 {name=l278 lab=VIN}
C {lab_pin.sym} 600 3930 0 0 {name=l279 lab=cascode}
C {lab_pin.sym} 580 3900 0 0 {name=l280 lab=VSS}
T {about 500 kohm from VIN to the second stage, whose drop is the Vgs of M10 whatever VIN; its 1 to 2 uA keep M9 within a factor of 2 of its current over a load step from no load, and its thermal noise is a quarter of a 1 uA transistor source's} 640 3840 0 0 0.2 0.2 {}