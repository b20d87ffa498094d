v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PH1}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=PH2}
C {opin.sym} -400 -340 0 0 {name=p3 lab=CA1}
C {opin.sym} -400 -310 0 0 {name=p4 lab=CB1}
C {opin.sym} -400 -280 0 0 {name=p5 lab=CA2}
C {opin.sym} -400 -250 0 0 {name=p6 lab=CB2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VIN}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M01N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=UP1_CA1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input stage, light load on the phase} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M01P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=UP1_CA1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=PH1}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=VIN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VIN}
T {pull-up of M01N, 2.4 times wider for balanced edges} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M02N L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=UP2_CA1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=UP1_CA1}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {taper of about two and a half} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M02P L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=UP2_CA1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=UP1_CA1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VIN}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VIN}
T {pull-up of M02N, 2.4 times wider for balanced edges} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M03N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=UPGATE_CA1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=UP2_CA1}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {drives the output PMOS gate} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M03P L=0.15 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 lab=UPGATE_CA1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=UP2_CA1}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VIN}
T {pull-up of M03N, 2.4 times wider for balanced edges} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M04N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=DOWN1_CA1}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=PH2}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {pull-down path, two stages timed to the three of the pull-up} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M04P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l29 lab=DOWN1_CA1}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=PH2}
C {lab_pin.sym} 440 230 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VIN}
T {pull-up of M04N, 2.4 times wider for balanced edges} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=M05N L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=DOWNGATE_CA1}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=DOWN1_CA1}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {turns the output NMOS off well inside the non-overlap} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=M05P L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l37 lab=DOWNGATE_CA1}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=DOWN1_CA1}
C {lab_pin.sym} 1280 230 0 0 {name=l39 lab=VIN}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VIN}
T {weak on purpose, so the falling plate starts just after the rising one and V1 is not drawn back into a top plate} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=M06 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l41 lab=CA1}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=UPGATE_CA1}
C {lab_pin.sym} 1700 230 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VIN}
T {16 um, predriver power at ff_hot traded against VPUMP at ss_cold, on only while its own phase is high} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M07 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=CA1}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=DOWNGATE_CA1}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=VSS}
T {7 um, on only while the other phase is high} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M11N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l51 lab=UP1_CB1}
C {lab_pin.sym} 400 520 0 0 {name=l52 lab=PH2}
C {lab_pin.sym} 440 550 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=l54 lab=VSS}
T {as M01N} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=M11P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l55 lab=UP1_CB1}
C {lab_pin.sym} 820 520 0 0 {name=l56 lab=PH2}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} 860 520 0 0 {name=l58 lab=VIN}
T {as M01P} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M12N L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l59 lab=UP2_CB1}
C {lab_pin.sym} 1240 520 0 0 {name=l60 lab=UP1_CB1}
C {lab_pin.sym} 1280 550 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l62 lab=VSS}
T {as M02N} 1300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=M12P L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l63 lab=UP2_CB1}
C {lab_pin.sym} 1660 520 0 0 {name=l64 lab=UP1_CB1}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 1700 520 0 0 {name=l66 lab=VIN}
T {as M02P} 1720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M13N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l67 lab=UPGATE_CB1}
C {lab_pin.sym} 2080 520 0 0 {name=l68 lab=UP2_CB1}
C {lab_pin.sym} 2120 550 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l70 lab=VSS}
T {as M03N} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M13P L=0.15 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=UPGATE_CB1}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=UP2_CB1}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 20 780 0 0 {name=l74 lab=VIN}
T {as M03P} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M14N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l75 lab=DOWN1_CB1}
C {lab_pin.sym} 400 780 0 0 {name=l76 lab=PH1}
C {lab_pin.sym} 440 810 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 440 780 0 0 {name=l78 lab=VSS}
T {as M04N} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M14P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l79 lab=DOWN1_CB1}
C {lab_pin.sym} 820 780 0 0 {name=l80 lab=PH1}
C {lab_pin.sym} 860 750 0 0 {name=l81 lab=VIN}
C {lab_pin.sym} 860 780 0 0 {name=l82 lab=VIN}
T {as M04P} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=M15N L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l83 lab=DOWNGATE_CB1}
C {lab_pin.sym} 1240 780 0 0 {name=l84 lab=DOWN1_CB1}
C {lab_pin.sym} 1280 810 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1280 780 0 0 {name=l86 lab=VSS}
T {as M05N} 1300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=M15P L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l87 lab=DOWNGATE_CB1}
C {lab_pin.sym} 1660 780 0 0 {name=l88 lab=DOWN1_CB1}
C {lab_pin.sym} 1700 750 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 1700 780 0 0 {name=l90 lab=VIN}
T {as M05P} 1720 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=M16 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l91 lab=CB1}
C {lab_pin.sym} 2080 780 0 0 {name=l92 lab=UPGATE_CB1}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=VIN}
C {lab_pin.sym} 2120 780 0 0 {name=l94 lab=VIN}
T {as M06} 2140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M17 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l95 lab=CB1}
C {lab_pin.sym} -20 1040 0 0 {name=l96 lab=DOWNGATE_CB1}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l98 lab=VSS}
T {as M07} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M21N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l101 lab=UP1_CA2}
C {lab_pin.sym} 820 1040 0 0 {name=l102 lab=PH1}
C {lab_pin.sym} 860 1070 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 860 1040 0 0 {name=l104 lab=VSS}
T {as M01N} 880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=M21P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l105 lab=UP1_CA2}
C {lab_pin.sym} 1240 1040 0 0 {name=l106 lab=PH1}
C {lab_pin.sym} 1280 1010 0 0 {name=l107 lab=VIN}
C {lab_pin.sym} 1280 1040 0 0 {name=l108 lab=VIN}
T {as M01P} 1300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M22N L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l109 lab=UP2_CA2}
C {lab_pin.sym} 1660 1040 0 0 {name=l110 lab=UP1_CA2}
C {lab_pin.sym} 1700 1070 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1700 1040 0 0 {name=l112 lab=VSS}
T {as M02N} 1720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=M22P L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l113 lab=UP2_CA2}
C {lab_pin.sym} 2080 1040 0 0 {name=l114 lab=UP1_CA2}
C {lab_pin.sym} 2120 1010 0 0 {name=l115 lab=VIN}
C {lab_pin.sym} 2120 1040 0 0 {name=l116 lab=VIN}
T {as M02P} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M23N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l117 lab=UPGATE_CA2}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=UP2_CA2}
C {lab_pin.sym} 20 1330 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l120 lab=VSS}
T {as M03N} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M23P L=0.15 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l121 lab=UPGATE_CA2}
C {lab_pin.sym} 400 1300 0 0 {name=l122 lab=UP2_CA2}
C {lab_pin.sym} 440 1270 0 0 {name=l123 lab=VIN}
C {lab_pin.sym} 440 1300 0 0 {name=l124 lab=VIN}
T {as M03P} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=M24N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l125 lab=DOWN1_CA2}
C {lab_pin.sym} 820 1300 0 0 {name=l126 lab=PH2}
C {lab_pin.sym} 860 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 860 1300 0 0 {name=l128 lab=VSS}
T {as M04N} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=M24P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l129 lab=DOWN1_CA2}
C {lab_pin.sym} 1240 1300 0 0 {name=l130 lab=PH2}
C {lab_pin.sym} 1280 1270 0 0 {name=l131 lab=VIN}
C {lab_pin.sym} 1280 1300 0 0 {name=l132 lab=VIN}
T {as M04P} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=M25N L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l133 lab=DOWNGATE_CA2}
C {lab_pin.sym} 1660 1300 0 0 {name=l134 lab=DOWN1_CA2}
C {lab_pin.sym} 1700 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1700 1300 0 0 {name=l136 lab=VSS}
T {as M05N} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=M25P L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l137 lab=DOWNGATE_CA2}
C {lab_pin.sym} 2080 1300 0 0 {name=l138 lab=DOWN1_CA2}
C {lab_pin.sym} 2120 1270 0 0 {name=l139 lab=VIN}
C {lab_pin.sym} 2120 1300 0 0 {name=l140 lab=VIN}
T {as M05P} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M26 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l141 lab=CA2}
C {lab_pin.sym} -20 1560 0 0 {name=l142 lab=UPGATE_CA2}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=VIN}
C {lab_pin.sym} 20 1560 0 0 {name=l144 lab=VIN}
T {as M06} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=M27 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l145 lab=CA2}
C {lab_pin.sym} 400 1560 0 0 {name=l146 lab=DOWNGATE_CA2}
C {lab_pin.sym} 440 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 440 1560 0 0 {name=l148 lab=VSS}
T {as M07} 460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=M31N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l151 lab=UP1_CB2}
C {lab_pin.sym} 1240 1560 0 0 {name=l152 lab=PH2}
C {lab_pin.sym} 1280 1590 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1280 1560 0 0 {name=l154 lab=VSS}
T {as M01N} 1300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=M31P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 0 {name=l155 lab=UP1_CB2}
C {lab_pin.sym} 1660 1560 0 0 {name=l156 lab=PH2}
C {lab_pin.sym} 1700 1530 0 0 {name=l157 lab=VIN}
C {lab_pin.sym} 1700 1560 0 0 {name=l158 lab=VIN}
T {as M01P} 1720 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=M32N L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l159 lab=UP2_CB2}
C {lab_pin.sym} 2080 1560 0 0 {name=l160 lab=UP1_CB2}
C {lab_pin.sym} 2120 1590 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 2120 1560 0 0 {name=l162 lab=VSS}
T {as M02N} 2140 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M32P L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l163 lab=UP2_CB2}
C {lab_pin.sym} -20 1820 0 0 {name=l164 lab=UP1_CB2}
C {lab_pin.sym} 20 1790 0 0 {name=l165 lab=VIN}
C {lab_pin.sym} 20 1820 0 0 {name=l166 lab=VIN}
T {as M02P} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=M33N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l167 lab=UPGATE_CB2}
C {lab_pin.sym} 400 1820 0 0 {name=l168 lab=UP2_CB2}
C {lab_pin.sym} 440 1850 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 440 1820 0 0 {name=l170 lab=VSS}
T {as M03N} 460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1820 0 0 {name=M33P L=0.15 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1850 0 0 {name=l171 lab=UPGATE_CB2}
C {lab_pin.sym} 820 1820 0 0 {name=l172 lab=UP2_CB2}
C {lab_pin.sym} 860 1790 0 0 {name=l173 lab=VIN}
C {lab_pin.sym} 860 1820 0 0 {name=l174 lab=VIN}
T {as M03P} 880 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=M34N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l175 lab=DOWN1_CB2}
C {lab_pin.sym} 1240 1820 0 0 {name=l176 lab=PH1}
C {lab_pin.sym} 1280 1850 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1280 1820 0 0 {name=l178 lab=VSS}
T {as M04N} 1300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1820 0 0 {name=M34P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 0 {name=l179 lab=DOWN1_CB2}
C {lab_pin.sym} 1660 1820 0 0 {name=l180 lab=PH1}
C {lab_pin.sym} 1700 1790 0 0 {name=l181 lab=VIN}
C {lab_pin.sym} 1700 1820 0 0 {name=l182 lab=VIN}
T {as M04P} 1720 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=M35N L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l183 lab=DOWNGATE_CB2}
C {lab_pin.sym} 2080 1820 0 0 {name=l184 lab=DOWN1_CB2}
C {lab_pin.sym} 2120 1850 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2120 1820 0 0 {name=l186 lab=VSS}
T {as M05N} 2140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M35P L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l187 lab=DOWNGATE_CB2}
C {lab_pin.sym} -20 2080 0 0 {name=l188 lab=DOWN1_CB2}
C {lab_pin.sym} 20 2050 0 0 {name=l189 lab=VIN}
C {lab_pin.sym} 20 2080 0 0 {name=l190 lab=VIN}
T {as M05P} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=M36 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l191 lab=CB2}
C {lab_pin.sym} 400 2080 0 0 {name=l192 lab=UPGATE_CB2}
C {lab_pin.sym} 440 2050 0 0 {name=l193 lab=VIN}
C {lab_pin.sym} 440 2080 0 0 {name=l194 lab=VIN}
T {as M06} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=M37 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 0 {name=l195 lab=CB2}
C {lab_pin.sym} 820 2080 0 0 {name=l196 lab=DOWNGATE_CB2}
C {lab_pin.sym} 860 2110 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 860 2080 0 0 {name=l198 lab=VSS}
T {as M07} 880 2020 0 0 0.2 0.2 {}
