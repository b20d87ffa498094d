pump loss bench: the pump side at a load current, each block and driver stage on its own supply
.param iload=58u
* written by benches/loss_split.py from the built netlists
.include build/loss/pb_clkgen_split.spice
.include build/loss/pb_drivers_split.spice

* supplies
vgate VGATE 0 {vdd}
vnor1 VNOR1 0 {vdd}
vdelay1 VDELAY1 0 {vdd}
vout1 VOUT1 0 {vdd}
vnor2 VNOR2 0 {vdd}
vdelay2 VDELAY2 0 {vdd}
vout2 VOUT2 0 {vdd}
vprea1 VPRE_A1 0 {vdd}
vpreb1 VPRE_B1 0 {vdd}
vprea2 VPRE_A2 0 {vdd}
vpreb2 VPRE_B2 0 {vdd}
vouta1 VOUT_A1 0 {vdd}
voutb1 VOUT_B1 0 {vdd}
vouta2 VOUT_A2 0 {vdd}
voutb2 VOUT_B2 0 {vdd}
vreta1 VRET_A1 0 0
vretb1 VRET_B1 0 0
vreta2 VRET_A2 0 0
vretb2 VRET_B2 0 0
vcore score 0 {vdd}
rcore score VCORE 1
vbulk sbulk 0 {vdd}
rbulk sbulk VBULKIN 1
vfilter sfilter 0 {vdd}
rfilter sfilter VFILTER 1

* clock
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock CLKG 50

* pump
xclkgen CLKG VGATE PH1 PH2 0 VGATE VNOR1 VDELAY1 VOUT1 VNOR2 VDELAY2 VOUT2 pb_clkgen_split
xdrivers PH1 PH2 CA1 CB1 CA2 CB2 0 VPRE_A1 VOUT_A1 VRET_A1 VPRE_B1 VOUT_B1 VRET_B1
+ VPRE_A2 VOUT_A2 VRET_A2 VPRE_B2 VOUT_B2 VRET_B2 pb_drivers_split
xcore VCORE CA1 CB1 CA2 CB2 V1 VPUMP VBULK 0 pb_pump_core
xbulk V1 CA2 CB2 VBULK VBULKIN 0 pb_pump_bulk
xfilter VPUMP VPF VFILTER 0 pb_filter
iload VPUMP 0 pwl(0 0 0.5u 0 1u {iload})

.save v(VPUMP) v(CA1) v(CB1) v(CA2) v(CB2)
+ i(vgate) i(vnor1) i(vdelay1) i(vout1) i(vnor2) i(vdelay2) i(vout2) i(vcore) i(vbulk) i(vfilter)
+ i(vprea1) i(vpreb1) i(vprea2) i(vpreb2) i(vouta1) i(voutb1) i(vouta2) i(voutb2)
+ i(vreta1) i(vretb1) i(vreta2) i(vretb2)
* the plate edges take about 0.3 ns, and a 0.5 ns step moves the input power by about 10 uW
.tran 0.02n 10u 0 0.02n
.csparam vdd_v = {vdd}
.csparam iload_a = {iload}
.control
run
meas tran vpump_v avg v(VPUMP) from=8u to=10u
let ideal_uw = 3e6 * vdd_v * iload_a
echo "ideal_uw = $&ideal_uw"

* clock generator by section
let clkgen_uw = 0
foreach section gate nor1 delay1 out1 nor2 delay2 out2
  meas tran isection avg i(v{$section}) from=8u to=10u
  let section_uw = -1e6 * vdd_v * isection
  echo "clkgen_{$section}_uw = $&section_uw"
  let clkgen_uw = clkgen_uw + section_uw
end
echo "clkgen_uw = $&clkgen_uw"

* core, bulk stage and filter from VIN
meas tran icore avg i(vcore) from=8u to=10u
meas tran ibulk avg i(vbulk) from=8u to=10u
meas tran ifilter avg i(vfilter) from=8u to=10u
let core_uw = -1e6 * vdd_v * icore
let bulk_uw = -1e6 * vdd_v * ibulk
let filter_uw = -1e6 * vdd_v * ifilter
echo "core_uw = $&core_uw"
echo "bulk_uw = $&bulk_uw"
echo "filter_uw = $&filter_uw"

* each chain: predriver, output stage, and the current that both output devices carry at once
let predriver_uw = 0
let output_uw = 0
let both_on_uw = 0
foreach chain a1 b1 a2 b2
  meas tran ipre avg i(vpre{$chain}) from=8u to=10u
  meas tran iout avg i(vout{$chain}) from=8u to=10u
  let pre_uw = -1e6 * vdd_v * ipre
  let out_uw = -1e6 * vdd_v * iout
  let up = -i(vout{$chain})
  let down = i(vret{$chain})
  let up = (up + abs(up)) / 2
  let down = (down + abs(down)) / 2
  let both = (up + down - abs(up - down)) / 2
  meas tran iboth avg both from=8u to=10u
  let both_uw = 1e6 * vdd_v * iboth
  echo "predriver_{$chain}_uw = $&pre_uw"
  echo "output_{$chain}_uw = $&out_uw"
  echo "both_on_{$chain}_uw = $&both_uw"
  let predriver_uw = predriver_uw + pre_uw
  let output_uw = output_uw + out_uw
  let both_on_uw = both_on_uw + both_uw
end
echo "predriver_uw = $&predriver_uw"
echo "output_uw = $&output_uw"
echo "both_on_uw = $&both_on_uw"
* the plates of an ideal pump carry twice the charge that the core draws from VIN
let output_excess_uw = output_uw - 2 * core_uw
echo "output_excess_uw = $&output_excess_uw"
let pin_uw = clkgen_uw + predriver_uw + output_uw + core_uw + bulk_uw + filter_uw
let switching_uw = pin_uw - ideal_uw
echo "pin_uw = $&pin_uw"
echo "switching_uw = $&switching_uw"

* skew of the rising plate behind the falling one at mid-swing, and the level where they cross
let half = vdd_v / 2
foreach stage 1 2
  meas tran rise_a when v(CA{$stage})=$&half rise=last
  meas tran fall_b when v(CB{$stage})=$&half fall=last
  let skew_ps = 1e12 * (rise_a - fall_b)
  echo "skew{$stage}_ps = $&skew_ps"
  let split = v(CA{$stage}) - v(CB{$stage})
  meas tran cross_time when split=0 rise=last
  meas tran cross_v find v(CA{$stage}) at=$&cross_time
  echo "cross{$stage}_v = $&cross_v"
end
.endc
.end
