pump gap bench: pump core, bulk stage and filter with the bottom plates driven from bench sources
.param iload=60u gap=0
* the probes name devices of the schematic, which extraction renumbers, so run this bench with --schematic

* supply
vsupply supply 0 {vdd}
rsupply supply VIN 1

* plates
* with gap 0 the two plates of a stage cross at mid-swing, otherwise both rest low for gap after each fall
.param width={49n - gap}
vplate1 drive1 0 pulse(0 {vdd} 0 1n 1n {width} 100n)
vplate2 drive2 0 pulse(0 {vdd} 50n 1n 1n {width} 100n)
rca1 drive1 CA1 50
rcb1 drive2 CB1 50
rca2 drive1 CA2 50
rcb2 drive2 CB2 50

* pump
xcore VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK 0 pb_pump_core
xbulk V1 CA2 CB2 VBULK VIN 0 pb_pump_bulk
xfilter VPUMP VPF VIN 0 pb_filter
* the load steps in after the operating point, where a pump that is not yet running holds no current
iload VPUMP 0 pwl(0 0 0.5u 0 1u {iload})

.save v(VPUMP) v(VIN) v(V1) v(xcore.TOP1A) v(xcore.TOP1B) v(xcore.TOP2A) v(xcore.TOP2B) i(vsupply) i(vplate1) i(vplate2) v(drive1) v(drive2)
+ @m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xcore.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xm8.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran 0.5n 10u
.csparam vdd_v = {vdd}
.csparam gap_ns = {gap * 1e9}
.control
run
meas tran vpump_v avg v(VPUMP) from=8u to=10u
meas tran icore avg i(vsupply) from=8u to=10u
let pplate = -(v(drive1) * i(vplate1) + v(drive2) * i(vplate2))
meas tran pplate_w avg pplate from=8u to=10u
let pin_uw = 1e6 * (pplate_w - icore * vdd_v)
let iin_ua = pin_uw / vdd_v
echo "gap_ns = $&gap_ns"
echo "pin_uw = $&pin_uw"
echo "iin_ua = $&iin_ua"
* reverse charge, where a channel carries current from an output back into a top plate or from a top plate back into an input
* the kit reports the channel current unsigned, so its direction comes from the node voltages
let r1 = abs(@m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]) * (v(xcore.TOP1A) gt v(VIN))
let r2 = abs(@m.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]) * (v(xcore.TOP1B) gt v(VIN))
let r3 = abs(@m.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[id]) * (v(V1) gt v(xcore.TOP1A))
let r4 = abs(@m.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]) * (v(V1) gt v(xcore.TOP1B))
let r5 = abs(@m.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[id]) * (v(xcore.TOP2A) gt v(V1))
let r6 = abs(@m.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]) * (v(xcore.TOP2B) gt v(V1))
let r7 = abs(@m.xcore.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]) * (v(VPUMP) gt v(xcore.TOP2A))
let r8 = abs(@m.xcore.xm8.msky130_fd_pr__pfet_g5v0d10v5[id]) * (v(VPUMP) gt v(xcore.TOP2B))
let reverse1 = r1 + r2 + r3 + r4
let reverse2 = r5 + r6 + r7 + r8
meas tran reverse1_a avg reverse1 from=8u to=10u
meas tran reverse2_a avg reverse2 from=8u to=10u
* average current times the 100 ns period
let reverse1_pc = reverse1_a * 1e-7 * 1e12
let reverse2_pc = reverse2_a * 1e-7 * 1e12
echo "reverse1_pc = $&reverse1_pc"
echo "reverse2_pc = $&reverse2_pc"
.endc
.end
