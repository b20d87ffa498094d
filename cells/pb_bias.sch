v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IB}
C {opin.sym} -400 -180 0 0 {name=p5 lab=BIASOK}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VIN}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VPF}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode for the 1 uA bias} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {0.5 uA to the OTA, half of IBIAS, since the OTA draws it from VPF} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=bias_missing}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VIN}
T {weak pull-up, long so that it stays under the 1 uA of M4 at every corner} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=bias_missing}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {1 uA, pulls bias_missing low once IBIAS flows} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vin_bias}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {0.5 uA into the VIN-side diode} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vin_bias}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=vin_bias}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VIN}
T {VIN-side diode} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=vref_missing}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=vin_bias}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VIN}
T {0.5 uA pull-up} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=vref_missing}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=vref_sink}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {carries 0.5 uA near VREF of 0.9 V at tt, the threshold of the detector} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vref_sink}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
T {1 uA, bounds the detector current} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 920 330 0 0 {name=l38 lab=nor}
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=bias_missing}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VIN}
T {logic at VIN} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=nor}
C {lab_pin.sym} 1220 330 0 0 {name=l42 lab=BIASOK}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=vref_missing}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=VIN}
T {logic at VIN} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=BIASOK}
C {lab_pin.sym} 1520 330 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l47 lab=bias_missing}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=VSS}
T {logic at VIN} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=BIASOK}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=vref_missing}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {logic at VIN} 40 540 0 0 0.2 0.2 {}
