pump core bench: plates driven from bench sources, bulk stage, reservoir and load at VPUMP
.param iload=58u
* between the on-resistances of the drivers' output NMOS and PMOS, 95 and 163 ohm at tt
.param rdrive=150

* supply
vsupply supply 0 {vdd}
rsupply supply VIN 1

* plates
* A and B of a stage cross at mid-swing and stage 2 runs in phase with stage 1, as from pb_drivers
vphasea drivea 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vphaseb driveb 0 pulse({vdd} 0 0 1n 1n 49n 100n)
rca1 drivea CA1 {rdrive}
rcb1 driveb CB1 {rdrive}
rca2 drivea CA2 {rdrive}
rcb2 driveb CB2 {rdrive}

* pump
xcore VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK 0 pb_pump_core
xbulk V1 CA2 CB2 VBULK VIN 0 pb_pump_bulk

* reservoir of pb_filter, returned to VIN
xreservoir VPUMP VIN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
* the load steps in after the operating point, where a pump that is not yet running holds no current
iload VPUMP 0 pwl(0 0 0.5u 0 1u {iload})

.save v(VPUMP) v(V1) v(VBULK) v(drivea) v(CA1) v(CA2)
.tran 0.2n 10u
.csparam rdrive = {rdrive}
.control
run
meas tran vpump_v avg v(VPUMP) from=8u to=10u
meas tran vpump_early avg v(VPUMP) from=6u to=8u
meas tran v1_v avg v(V1) from=8u to=10u
meas tran vbulk_v avg v(VBULK) from=8u to=10u
meas tran ripple pp v(VPUMP) from=9u to=10u
let settle_mv = 1000 * (vpump_v - vpump_early)
let ripple_mv = 1000 * ripple
echo "settle_mv = $&settle_mv"
echo "ripple_mv = $&ripple_mv"
* plate currents, peak over the whole run with start-up, rms once settled
let plate1 = abs(v(drivea) - v(CA1)) / rdrive
let plate2 = abs(v(drivea) - v(CA2)) / rdrive
meas tran plate1_peak max plate1
meas tran plate2_peak max plate2
meas tran plate2_rms rms plate2 from=8u to=10u
let plate1_peak_ma = 1000 * plate1_peak
let plate2_peak_ma = 1000 * plate2_peak
let plate2_rms_ma = 1000 * plate2_rms
echo "plate1_peak_ma = $&plate1_peak_ma"
echo "plate2_peak_ma = $&plate2_peak_ma"
echo "plate2_rms_ma = $&plate2_rms_ma"
.endc
.end
