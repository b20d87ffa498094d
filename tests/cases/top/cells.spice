** a pump and a regulator reduced to one device of each kind
.subckt pb_pump VIN VPUMP VSS EN
XM1 VPUMP EN VIN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 VPUMP VIN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
cw_vpump VPUMP VSS 30f m=1
.ends

.subckt pb_reg VPF VOUT VSS
XM2 VOUT PG VPF VPF sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 PG VSS VSS sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_2 W=10 L=10 MF=1 m=1
.ends
