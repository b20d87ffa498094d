v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -270 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=RSEL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rtop[90:0] W=1.41 L=86.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT,top[1:90]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top[1:90],FB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {91 units of about 20.7 kohm from VOUT to FB, which then sits at 52/143 of 3.3 V or 42/133 of 3.8 V, 1.2 V exactly; 2.95 Mohm in all, since every microampere from VOUT costs three times VIN} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=Rbottom[41:0] W=1.41 L=86.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l4 lab=FB,bottom[1:41]}
C {lab_pin.sym} 0 330 0 0 {name=l5 lab=bottom[1:41],tap}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=VSS}
T {42 units from FB to the tap, the bottom of the 3.8 V string} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rshunted[9:0] W=1.41 L=86.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=tap,shunt[1:9]}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=shunt[1:9],VSS}
C {lab_pin.sym} -20 600 0 0 {name=l9 lab=VSS}
T {10 units below the tap, shunted by M1 for 3.8 V} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l10 lab=tap}
C {lab_pin.sym} 620 630 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l12 lab=RSEL}
C {lab_pin.sym} 620 600 0 0 {name=l13 lab=VSS}
T {shunts the lowest 10 units for 3.8 V; source at VSS so that its gate drive is the full VIN} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l14 lab=VOUT}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=FB}
T {feed-forward 0.8 pF, zero near 110 kHz; a larger one spreads the crossover with the resistor corner} 640 -60 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=cw_fb value=10f}
C {lab_pin.sym} 600 270 0 0 {name=l16 lab=FB}
C {lab_pin.sym} 600 330 0 0 {name=l17 lab=VSS}
T {route of FB to the OTA} 640 240 0 0 0.2 0.2 {}
