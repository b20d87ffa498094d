v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -240 0 0 {name=p3 lab=PG}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VPF}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VIN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VPF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VPF}
T {diode for the 1 uA from pb_bias, long for matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VPF}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VPF}
T {tail 4 uA, four times M1, so that the first stage recovers from dropout within a few us} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VPF}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VPF}
T {0.25 uA into the NMOS bias diode} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=bias_n}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=bias_n}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {NMOS bias diode at 0.25 uA} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=stage1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=FB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=tail}
T {input pair, strong inversion so that gm1 stays under the mirror gm; 32 um2 for flicker noise} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=58 L=58 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 600 330 0 0 {name=l34 lab=mirror}
T {Cc about 6.8 pF, sets the crossover beta gm1/(2 pi Cc) inside 30 to 60 kHz} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l35 lab=stage1}
C {lab_pin.sym} 900 330 0 0 {name=l36 lab=damping}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=VSS}
T {50 kohm, sets the inner loop through Cc to one integrator above 1/(2 pi R1 C2), low enough for 45 deg at ss_cold} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=damping}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=VSS}
T {20 pF, a short for R1 from 160 kHz} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=M9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l40 lab=cascode}
C {lab_pin.sym} 1520 330 0 0 {name=l41 lab=limit}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=stage1}
C {lab_pin.sym} 1520 300 0 0 {name=l43 lab=VSS}
T {second stage, 0.3 to 1 uA, 1/50 of the pass current; 16 um2 for flicker noise} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=cascode}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=VIN}
C {lab_pin.sym} 20 600 0 0 {name=l47 lab=VSS}
T {cascode at VIN, keeps VPF off M9} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l48 lab=VPF}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 320 600 0 0 {name=l51 lab=VPF}
T {PG diode, one finger of the pass device} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l52 lab=VPF}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=sense}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 620 600 0 0 {name=l55 lab=VPF}
T {pass current sense, one finger of the pass device} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=M13 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l56 lab=sense}
C {lab_pin.sym} 920 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 920 600 0 0 {name=l59 lab=VSS}
T {sense diode, long for flicker noise} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M14 L=8 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l60 lab=bleed}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=sense}
C {lab_pin.sym} 1220 600 0 0 {name=l63 lab=VSS}
T {subtracts 1.25 times the sense current, so the bleeder falls by about 3 uA per uA of pass current} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=M15 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l64 lab=VPF}
C {lab_pin.sym} 1520 630 0 0 {name=l65 lab=bleed}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1520 600 0 0 {name=l67 lab=VPF}
T {0.5 uA, the bleeder's full scale over its gain} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l68 lab=bleed}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=bleed}
C {lab_pin.sym} 20 900 0 0 {name=l71 lab=VSS}
T {bleeder diode} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=M17 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l72 lab=VOUT}
C {lab_pin.sym} 320 930 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l74 lab=bleed}
C {lab_pin.sym} 320 900 0 0 {name=l75 lab=VSS}
T {bleeder, 80 times M16, 12 to 15 uA at no load} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=M18 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l76 lab=VPF}
C {lab_pin.sym} 620 930 0 0 {name=l77 lab=compare_tail}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 620 900 0 0 {name=l79 lab=VPF}
T {comparator tail 0.25 uA} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 900 0 0 {name=M19 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l80 lab=compare_tail}
C {lab_pin.sym} 920 930 0 0 {name=l81 lab=boost_sense}
C {lab_pin.sym} 880 900 0 0 {name=l82 lab=FB}
C {lab_pin.sym} 920 900 0 0 {name=l83 lab=compare_tail}
T {comparator pair on FB} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=M20 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l84 lab=compare_tail}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=VREF}
C {lab_pin.sym} 1220 900 0 0 {name=l87 lab=compare_tail}
T {comparator pair on VREF} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=M21 L=4 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l88 lab=boost_sense}
C {lab_pin.sym} 1520 930 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1480 900 0 0 {name=l90 lab=bias_n}
C {lab_pin.sym} 1520 900 0 0 {name=l91 lab=VSS}
T {0.2 uA, 80% of the comparator tail, so boost_sense rises while FB is below about 0.9 VREF} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=boost_switch}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=boost_sink}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=boost_sense}
C {lab_pin.sym} 20 1200 0 0 {name=l95 lab=VSS}
T {boost switch} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1200 0 0 {name=M26 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l96 lab=boost_mirror}
C {lab_pin.sym} 320 1230 0 0 {name=l97 lab=boost_switch}
C {lab_pin.sym} 280 1200 0 0 {name=l98 lab=VIN}
C {lab_pin.sym} 320 1200 0 0 {name=l99 lab=VSS}
T {cascode at VIN; with the boost off boost_mirror floats near VPF, which M22 alone would see from its gate} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M23 L=4 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l100 lab=boost_sink}
C {lab_pin.sym} 620 1230 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=bias_n}
C {lab_pin.sym} 620 1200 0 0 {name=l103 lab=VSS}
T {7 uA, 28 times M4} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1200 0 0 {name=M24 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l104 lab=VPF}
C {lab_pin.sym} 920 1230 0 0 {name=l105 lab=boost_mirror}
C {lab_pin.sym} 880 1200 0 0 {name=l106 lab=boost_mirror}
C {lab_pin.sym} 920 1200 0 0 {name=l107 lab=VPF}
T {boost diode} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M25 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l108 lab=VPF}
C {lab_pin.sym} 1220 1230 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=boost_mirror}
C {lab_pin.sym} 1220 1200 0 0 {name=l111 lab=VPF}
T {about 15 uA of extra tail while the boost is on} 1240 1140 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=cw_stage1 value=5f}
C {lab_pin.sym} 1500 1170 0 0 {name=l112 lab=stage1}
C {lab_pin.sym} 1500 1230 0 0 {name=l113 lab=VSS}
T {route of stage1} 1540 1140 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=cw_mirror value=5f}
C {lab_pin.sym} 0 1470 0 0 {name=l114 lab=mirror}
C {lab_pin.sym} 0 1530 0 0 {name=l115 lab=VSS}
T {route of mirror} 40 1440 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=cw_pg value=10f}
C {lab_pin.sym} 300 1470 0 0 {name=l116 lab=PG}
C {lab_pin.sym} 300 1530 0 0 {name=l117 lab=VSS}
T {route of PG} 340 1440 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=cw_tail value=5f}
C {lab_pin.sym} 600 1470 0 0 {name=l118 lab=tail}
C {lab_pin.sym} 600 1530 0 0 {name=l119 lab=VSS}
T {route of tail} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1800 0 0 {name=M27 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l120 lab=limit}
C {lab_pin.sym} 920 1830 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 880 1800 0 0 {name=l122 lab=bias_n}
C {lab_pin.sym} 920 1800 0 0 {name=l123 lab=VSS}
T {3 uA, 12 times M4, bounds the second stage so that dropout draws no more than 150 uA through the pass device} 940 1740 0 0 0.2 0.2 {}
