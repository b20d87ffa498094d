v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VPF}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VPUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VIN}
T {reservoir 40 pF, 80 mV ripple at 58 uA and 20 MHz; returned to VIN so that it sees at most 2 VIN} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=1.41 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=VPUMP}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VPF}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=VSS}
T {1 kohm, 12 dB at 20 MHz with C2, 60 mV drop at 60 uA} 330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l6 lab=VPF}
C {lab_pin.sym} 600 30 0 0 {name=l7 lab=VIN}
T {filter 40 pF, returned to VIN like the reservoir} 630 -60 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=cw_vpump value=30f}
C {lab_pin.sym} 900 -30 0 0 {name=l8 lab=VPUMP}
C {lab_pin.sym} 900 30 0 0 {name=l9 lab=VSS}
T {route from the pump core} 930 -60 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=cw_vpf value=30f}
C {lab_pin.sym} 1100 -30 0 0 {name=l10 lab=VPF}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=VSS}
T {route to the pass device and OTA} 1130 -60 0 0 0.2 0.2 {}
