v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PG}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VPF}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=1 W=100 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VPF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VPF}
T {50 fingers like the PG diode, 0.15 V dropout at 50 uA at ss_cold; L of 1 um keeps the mirror ratio at low current} 40 -60 0 0 0.2 0.2 {}
