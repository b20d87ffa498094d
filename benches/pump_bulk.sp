pump bulk bench: bulk stage from a bench V1 with the stage 2 plates driven, VBULK unloaded
* supply
vsupply supply 0 {vdd}
rsupply supply VIN 1

* stage 1 output
* 5 kohm is about the output resistance of stage 1 at 10 MHz
vfirst first 0 {2 * vdd}
rfirst first V1 5k

* plates
* A and B cross at mid-swing through about the drivers' on-resistance
vphasea drivea 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vphaseb driveb 0 pulse({vdd} 0 0 1n 1n 49n 100n)
rca2 drivea CA2 100
rcb2 driveb CB2 100

xbulk V1 CA2 CB2 VBULK VIN 0 pb_pump_bulk

.save v(VBULK) v(V1) v(VIN)
.tran 0.2n 6u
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
.endc
.end
