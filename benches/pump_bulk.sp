pump bulk bench: bulk stage from a bench V1 with the stage 2 plates driven, VBULK unloaded
* between the on-resistances of the drivers' output NMOS and PMOS, 95 and 163 ohm at tt
.param rdrive=150

* supply
vsupply supply 0 {vdd}
rsupply supply VIN 1

* stage 1 output
* 5 kohm is about the output resistance of stage 1 at 10 MHz
vfirst first 0 {2 * vdd}
rfirst first V1 5k

* plates
* A and B cross at mid-swing, as from pb_drivers
vphasea drivea 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vphaseb driveb 0 pulse({vdd} 0 0 1n 1n 49n 100n)
rca2 drivea CA2 {rdrive}
rcb2 driveb CB2 {rdrive}

xbulk V1 CA2 CB2 VBULK VIN 0 pb_pump_bulk

.save v(VBULK) v(V1) v(VIN) v(drivea) v(CA2)
.tran 0.2n 6u
.csparam rdrive = {rdrive}
.control
run
meas tran vbulk_v avg v(VBULK) from=4u to=6u
meas tran vbulk_early avg v(VBULK) from=2u to=4u
meas tran v1_v avg v(V1) from=4u to=6u
meas tran vin_v avg v(VIN) from=4u to=6u
let shortfall_mv = 1000 * (v1_v + vin_v - vbulk_v)
let settle_mv = 1000 * (vbulk_v - vbulk_early)
echo "shortfall_mv = $&shortfall_mv"
echo "settle_mv = $&settle_mv"
* plate current, peak over the whole run with start-up
let plate = abs(v(drivea) - v(CA2)) / rdrive
meas tran plate_peak max plate
let plate_peak_ma = 1000 * plate_peak
echo "plate_peak_ma = $&plate_peak_ma"
.endc
.end
