whole circuit loss split: each block on its own branch of VIN, and the branches taken from VPF
.param vsel=0 iload=50u
.include ../spice/pb_ctrl_cosim.spice
.include ../build/pb_ctrl_cells.spice
.model pb_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/pb_ctrl.vvp"])
.options klu

* blocks as in pb_top, each VIN pin on an ammeter of its own
xctrl clk rstn en range biasok clkg eng rsel vin_ctrl 0 pb_ctrl
xclkgen clkg eng ph1 ph2 vin_clkgen 0 pb_clkgen
xdrivers ph1 ph2 ca1 cb1 ca2 cb2 vin_drivers 0 pb_drivers
xcore vin_core ca1 cb1 ca2 cb2 v1 vpump vbulk 0 pb_pump_core
xbulk v1 ca2 cb2 vbulk vin_bulk 0 pb_pump_bulk
xfilter vpump_filter vpf vin_filter 0 pb_filter
vfilter_out vpump vpump_filter 0
xbias ibias vref ib biasok vin_bias vpf 0 pb_bias
xota vref fb eng pg vout_ota vpf vin_ota ib 0 pb_ota
xpass pg vpf vout pb_pass
xdivider vout_divider fb rsel 0 pb_divider
vctrl vin vin_ctrl 0
vclkgen vin vin_clkgen 0
vdrivers vin vin_drivers 0
vcore vin vin_core 0
vbulk vin vin_bulk 0
vfilter vin vin_filter 0
vbias vin vin_bias 0
vota vin vin_ota 0
vdivider vout vout_divider 0
votaout vout vout_ota 0

* supply and pins as in bench top
vvin supply 0 pwl(0 0 2u {vdd})
rvin supply vin 0.5
vclk clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clock_source clk 50
vrstn reset_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrstn reset_source rstn 1k
ven enable_source 0 pwl(0 0 5u 0 5.005u {vdd})
ren enable_source en 1k
vrange range_source 0 pwl(0 0 2u {vsel*vdd})
rrange range_source range 1k
vvref reference_source 0 pwl(0 0 1n 0 2u 1.2)
rvref reference_source vref 1k
iibias 0 ibias pwl(0 0 2u 1u)
ribias ibias 0 100meg

* load
cload vout 0 200p
vsense vout load 0
bload load 0 i = {iload} * tanh(max(v(load), 0) / 0.1)

.save v(vin) v(vout) v(vpf) v(vpump) i(vvin) i(vsense) i(vctrl) i(vclkgen) i(vdrivers) i(vcore) i(vbulk)
+ i(vfilter) i(vbias) i(vota) i(vdivider) i(votaout) i(vfilter_out)
.save @m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm17.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xota.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xota.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm12.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm56.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xota.xm15.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm18.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm20.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm29.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xota.xm30.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm32.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm38.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm51.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xota.xm54.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set xtrtol=7
tran 1n 45u
meas tran vin_v avg v(vin) from=35u to=45u
meas tran vout_v avg v(vout) from=35u to=45u
meas tran vpf_v avg v(vpf) from=35u to=45u
meas tran vpump_v avg v(vpump) from=35u to=45u
meas tran iload_a avg i(vsense) from=35u to=45u
meas tran iin_a avg i(vvin) from=35u to=45u
let pin_uw = -1e6 * vin_v * iin_a
let pout_uw = 1e6 * vout_v * iload_a
let eff_pct = 100 * pout_uw / pin_uw
echo "vpump_v = $&vpump_v"
echo "vpf_v = $&vpf_v"
echo "pin_uw = $&pin_uw"
echo "pout_uw = $&pout_uw"
echo "eff_pct = $&eff_pct"

* input power by block
foreach block ctrl clkgen drivers core bulk filter bias ota
  meas tran iblock avg i(v{$block}) from=35u to=45u
  let block_uw = 1e6 * vin_v * iblock
  echo "vin_{$block}_uw = $&block_uw"
end

* pump side: the ideal tripler draws three times VIN for every ampere that leaves VPF
meas tran ivpump avg i(vfilter_out) from=35u to=45u
let ideal_uw = 3e6 * vin_v * ivpump
echo "ideal_pump_uw = $&ideal_uw"

* currents at VOUT, in uA
meas tran ipass avg @m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] from=35u to=45u
meas tran ibleed avg @m.xota.xm17.msky130_fd_pr__nfet_g5v0d10v5[id] from=35u to=45u
meas tran idivider avg i(vdivider) from=35u to=45u
let pass_ua = 1e6 * ipass
let bleeder_ua = 1e6 * ibleed
let divider_ua = 1e6 * idivider
echo "pass_ua = $&pass_ua"
echo "bleeder_ua = $&bleeder_ua"
echo "divider_ua = $&divider_ua"

* branches of pb_ota from VPF, in uA
foreach device 1 2 3 11 12 56 15 18 20 29 30 32 38 51 54
  meas tran idevice avg @m.xota.xm{$device}.msky130_fd_pr__pfet_g5v0d10v5[id] from=35u to=45u
  let idevice_ua = 1e6 * idevice
  echo "vpf_m{$device}_ua = $&idevice_ua"
end
.endc
.end
