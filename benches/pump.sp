pump bench: clock generator, drivers, pump core, bulk stage and filter at a load current
.param iload=60u
* the probes name devices of the schematic, which extraction renumbers, so run this bench with --schematic

* supply and clock
vsupply supply 0 {vdd}
rsupply supply VIN 1
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock CLKG 50

* pump
xclkgen CLKG VIN PH1 PH2 VIN 0 pb_clkgen
xdrivers PH1 PH2 CA1 CB1 CA2 CB2 VIN 0 pb_drivers
xcore VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK 0 pb_pump_core
xbulk V1 CA2 CB2 VBULK VIN 0 pb_pump_bulk
xfilter VPUMP VPF VIN 0 pb_filter
* the load steps in after the operating point, where a pump that is not yet running holds no current
iload VPUMP 0 pwl(0 0 0.5u 0 1u {iload})

.save v(VPUMP) v(V1) v(VBULK) v(VIN) i(vsupply) v(PH1) v(PH2) v(CA1) v(CB1) v(CA2) v(CB2)
+ v(xcore.TOP1A) v(xcore.TOP1B) v(xcore.TOP2A) v(xcore.TOP2B) v(xcore.WELL1) v(xcore.WELL2)
+ @m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth]
+ @m.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xcore.xm7.msky130_fd_pr__pfet_g5v0d10v5[vth]
.tran 0.5n 10u
.csparam vdd_v = {vdd}
.csparam iload_a = {iload}
.control
run
meas tran vpump_v avg v(VPUMP) from=8u to=10u
meas tran vpump_early avg v(VPUMP) from=6u to=8u
meas tran ripple pp v(VPUMP) from=9u to=10u
meas tran iin avg i(vsupply) from=8u to=10u
meas tran v1_v avg v(V1) from=8u to=10u
meas tran vbulk_v avg v(VBULK) from=8u to=10u
let iin_ua = -1e6 * iin
let pin_uw = iin_ua * vdd_v
let eff_pct = 100 * vpump_v * iload_a / (1e-6 * pin_uw)
let settle_mv = 1000 * (vpump_v - vpump_early)
let ripple_mv = 1000 * ripple
echo "iin_ua = $&iin_ua"
echo "pin_uw = $&pin_uw"
echo "eff_pct = $&eff_pct"
echo "settle_mv = $&settle_mv"
echo "ripple_mv = $&ripple_mv"
* stress on the core's MIM and switch gates over the whole run
* the two plates of a stage are kicked unequally at the phase edges, so both are read
let mim = vecmax(abs(v(xcore.TOP1A) - v(CA1)))
let next = vecmax(abs(v(xcore.TOP1B) - v(CB1)))
let mim = (mim + next + abs(mim - next)) / 2
let next = vecmax(abs(v(xcore.TOP2A) - v(CA2)))
let mim = (mim + next + abs(mim - next)) / 2
let next = vecmax(abs(v(xcore.TOP2B) - v(CB2)))
let vmim_max_v = (mim + next + abs(mim - next)) / 2
let gate = vecmax(v(xcore.TOP1A))
let next = vecmax(v(xcore.TOP1B))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(xcore.WELL1) - v(xcore.TOP1A))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(xcore.WELL1) - v(xcore.TOP1B))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(xcore.TOP2A) - v(VIN))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(xcore.TOP2B) - v(VIN))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(xcore.WELL2) - v(xcore.TOP2A))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(xcore.WELL2) - v(xcore.TOP2B))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(VPUMP) - v(xcore.TOP2A))
let gate = (gate + next + abs(gate - next)) / 2
let next = vecmax(v(VPUMP) - v(xcore.TOP2B))
let vg_max_v = (gate + next + abs(gate - next)) / 2
echo "vmim_max_v = $&vmim_max_v"
echo "vg_max_v = $&vg_max_v"
* non-overlap of the phases and the level at which the two plates of a stage cross
let half = vdd_v / 2
meas tran nonoverlap trig v(PH1) val=$&half fall=last targ v(PH2) val=$&half rise=last
let nonoverlap_ns = 1e9 * nonoverlap
echo "nonoverlap_ns = $&nonoverlap_ns"
let split = v(CA1) - v(CB1)
meas tran time1a when split=0 rise=last
meas tran cross1a_v find v(CA1) at=$&time1a
meas tran time1b when split=0 fall=last
meas tran cross1b_v find v(CA1) at=$&time1b
let split = v(CA2) - v(CB2)
meas tran time2a when split=0 rise=last
meas tran cross2a_v find v(CA2) at=$&time2a
meas tran time2b when split=0 fall=last
meas tran cross2b_v find v(CA2) at=$&time2b
* overdrive of one switch of each kind and stage, 1 ns before its plate moves
* the NMOS recharge their plate while it is low, the PMOS pass charge on while it is high, and the source is the higher terminal of a PMOS and the lower of an NMOS
meas tran rise1 when v(CA1)=$&half rise=last
meas tran fall1 when v(CA1)=$&half fall=last
meas tran rise2 when v(CA2)=$&half rise=last
meas tran fall2 when v(CA2)=$&half fall=last
let t_n1 = rise1 - 1n
let t_p1 = fall1 - 1n
let t_n2 = rise2 - 1n
let t_p2 = fall2 - 1n
let vgs = v(xcore.TOP1B) - v(xcore.TOP1A)
let vth = @m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let od = vgs - abs(vth)
meas tran overdrive_n1_v find od at=$&t_n1
let vgs = v(xcore.TOP1A) - v(xcore.TOP1B)
let vth = @m.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth]
let od = vgs - abs(vth)
meas tran overdrive_p1_v find od at=$&t_p1
let vgs = v(xcore.TOP2B) - v(xcore.TOP2A)
let vth = @m.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vth]
let od = vgs - abs(vth)
meas tran overdrive_n2_v find od at=$&t_n2
let vgs = v(xcore.TOP2A) - v(xcore.TOP2B)
let vth = @m.xcore.xm7.msky130_fd_pr__pfet_g5v0d10v5[vth]
let od = vgs - abs(vth)
meas tran overdrive_p2_v find od at=$&t_p2
meas tran vth_n1_v find @m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] at=$&t_n1
meas tran vth_p1_v find @m.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth] at=$&t_p1
meas tran vth_n2_v find @m.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vth] at=$&t_n2
meas tran vth_p2_v find @m.xcore.xm7.msky130_fd_pr__pfet_g5v0d10v5[vth] at=$&t_p2
.endc
.end
