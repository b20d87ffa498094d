v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLKG}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=ENG}
C {opin.sym} -400 -310 0 0 {name=p4 lab=PH1}
C {opin.sym} -400 -280 0 0 {name=p5 lab=PH2}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VIN}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=GATED_INVERSE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKG}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {NAND of the gated clock and ENG, light load on CLKG} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=GATED_INVERSE}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ENG}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=VIN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VIN}
T {as M1} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=GATED_INVERSE}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=CLKG}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=STACK1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {stack of two, 1.5 um wide for a fast falling edge} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=STACK1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ENG}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {as M4} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=GATED}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=GATED_INVERSE}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {completes the AND, drives one NOR input} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M7P L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l29 lab=GATED}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=GATED_INVERSE}
C {lab_pin.sym} 440 230 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VIN}
T {pull-up of M7N, 2.4 times wider for balanced edges} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l33 lab=SERIES1}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=GATED_INVERSE}
C {lab_pin.sym} 860 230 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VIN}
T {NOR of the inverted clock and PH2, series PMOS twice wide} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l37 lab=SET1}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=PH2}
C {lab_pin.sym} 1280 230 0 0 {name=l39 lab=SERIES1}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VIN}
T {as M8} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=SET1}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=GATED_INVERSE}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VSS}
T {parallel pull-down of the NOR} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=SET1}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=PH2}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=VSS}
T {as M10} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M12N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=DELAY1A}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=SET1}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
T {2 um long, with its partner sets about 2.4 ns of non-overlap at tt} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=M12P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l53 lab=DELAY1A}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=SET1}
C {lab_pin.sym} 440 490 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=VIN}
T {as narrow as M12N so that both edges are slow} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M13N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=DELAY1B}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=DELAY1A}
C {lab_pin.sym} 860 550 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=VSS}
T {as M12N} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M13P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l61 lab=DELAY1B}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=DELAY1A}
C {lab_pin.sym} 1280 490 0 0 {name=l63 lab=VIN}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=VIN}
T {as M12P} 1300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M14N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=DELAY1C}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=DELAY1B}
C {lab_pin.sym} 1700 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=VSS}
T {restores the edge after the slow pair} 1720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=M14P L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l69 lab=DELAY1C}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=DELAY1B}
C {lab_pin.sym} 2120 490 0 0 {name=l71 lab=VIN}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=VIN}
T {pull-up of M14N, 2.4 times wider for balanced edges} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M15N L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=PH1}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=DELAY1C}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=VSS}
T {drives four driver inputs and the other NOR} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=M15P L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l77 lab=PH1}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=DELAY1C}
C {lab_pin.sym} 440 750 0 0 {name=l79 lab=VIN}
C {lab_pin.sym} 440 780 0 0 {name=l80 lab=VIN}
T {pull-up of M15N, 2.3 times wider for balanced edges} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l81 lab=SERIES2}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=GATED}
C {lab_pin.sym} 860 750 0 0 {name=l83 lab=VIN}
C {lab_pin.sym} 860 780 0 0 {name=l84 lab=VIN}
T {NOR of the clock and PH1, as M8} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l85 lab=SET2}
C {lab_pin.sym} 1240 780 0 0 {name=l86 lab=PH1}
C {lab_pin.sym} 1280 750 0 0 {name=l87 lab=SERIES2}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=VIN}
T {as M8} 1300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l89 lab=SET2}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=GATED}
C {lab_pin.sym} 1700 810 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 780 0 0 {name=l92 lab=VSS}
T {as M10} 1720 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=SET2}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=PH1}
C {lab_pin.sym} 2120 810 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 780 0 0 {name=l96 lab=VSS}
T {as M10} 2140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M20N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=DELAY2A}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=SET2}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=VSS}
T {as M12N} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=M20P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l101 lab=DELAY2A}
C {lab_pin.sym} 400 1040 0 0 {name=l102 lab=SET2}
C {lab_pin.sym} 440 1010 0 0 {name=l103 lab=VIN}
C {lab_pin.sym} 440 1040 0 0 {name=l104 lab=VIN}
T {as M12P} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M21N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l105 lab=DELAY2B}
C {lab_pin.sym} 820 1040 0 0 {name=l106 lab=DELAY2A}
C {lab_pin.sym} 860 1070 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 860 1040 0 0 {name=l108 lab=VSS}
T {as M12N} 880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=M21P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l109 lab=DELAY2B}
C {lab_pin.sym} 1240 1040 0 0 {name=l110 lab=DELAY2A}
C {lab_pin.sym} 1280 1010 0 0 {name=l111 lab=VIN}
C {lab_pin.sym} 1280 1040 0 0 {name=l112 lab=VIN}
T {as M12P} 1300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M22N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l113 lab=DELAY2C}
C {lab_pin.sym} 1660 1040 0 0 {name=l114 lab=DELAY2B}
C {lab_pin.sym} 1700 1070 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 1040 0 0 {name=l116 lab=VSS}
T {as M14N} 1720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=M22P L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l117 lab=DELAY2C}
C {lab_pin.sym} 2080 1040 0 0 {name=l118 lab=DELAY2B}
C {lab_pin.sym} 2120 1010 0 0 {name=l119 lab=VIN}
C {lab_pin.sym} 2120 1040 0 0 {name=l120 lab=VIN}
T {as M14P} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M23N L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=PH2}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=DELAY2C}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=VSS}
T {as M15N} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M23P L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l125 lab=PH2}
C {lab_pin.sym} 400 1300 0 0 {name=l126 lab=DELAY2C}
C {lab_pin.sym} 440 1270 0 0 {name=l127 lab=VIN}
C {lab_pin.sym} 440 1300 0 0 {name=l128 lab=VIN}
T {as M15P} 460 1240 0 0 0.2 0.2 {}
C {capa.sym} 840 1300 0 0 {name=cw_ph1 value=20f}
C {lab_pin.sym} 840 1270 0 0 {name=l129 lab=PH1}
C {lab_pin.sym} 840 1330 0 0 {name=l130 lab=VSS}
T {phase route to the drivers} 880 1240 0 0 0.2 0.2 {}
C {capa.sym} 1260 1300 0 0 {name=cw_ph2 value=20f}
C {lab_pin.sym} 1260 1270 0 0 {name=l131 lab=PH2}
C {lab_pin.sym} 1260 1330 0 0 {name=l132 lab=VSS}
T {phase route to the drivers} 1300 1240 0 0 0.2 0.2 {}
