drivers bench: the four driver chains, each plate loaded with a flying capacitor
.param period=100n edge=0.2n
* 1.5 ns lies under the non-overlap of pb_clkgen at every corner (bench pump prints nonoverlap_ns)
.param nonoverlap=1.5n

* supply
vsupply supply 0 {vdd}
rsupply supply VIN 1

* phases through the output resistance of the clock generator's last inverter
vph1 phase1 0 pulse(0 {vdd} {nonoverlap} {edge} {edge} {period/2 - nonoverlap - edge} {period})
vph2 phase2 0 pulse(0 {vdd} {period/2 + nonoverlap} {edge} {edge} {period/2 - nonoverlap - edge} {period})
rph1 phase1 PH1 1k
rph2 phase2 PH2 1k

* drivers into the flying capacitors of pb_pump_core, bottom plate on the driver
xdrivers PH1 PH2 CA1 CB1 CA2 CB2 VIN 0 pb_drivers
xca1 0 CA1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12
xcb1 0 CB1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12
xca2 0 CA2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12
xcb2 0 CB2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12

.save v(PH1) v(PH2) v(CA1) v(CB1) v(CA2) v(CB2) i(vsupply)
* a 10 ps step resolves the 0.3 ns bound; the third period is read
.tran 10p 300n 0 10p
.csparam vdd_v = {vdd}
.control
run
let low = 0.3 * vdd_v
let half = 0.5 * vdd_v
let gap_ns = 0
foreach stage 1 2
  let both = (v(CA{$stage}) lt $&low) * (v(CB{$stage}) lt $&low)
  meas tran gap_a integ both from=200n to=250n
  meas tran gap_b integ both from=250n to=300n
  let gap_ns = (gap_ns + 1e9 * gap_a + abs(gap_ns - 1e9 * gap_a)) / 2
  let gap_ns = (gap_ns + 1e9 * gap_b + abs(gap_ns - 1e9 * gap_b)) / 2
  * skew of the rising plate behind the falling one at mid-swing, and the level where they cross
  meas tran rise_a when v(CA{$stage})=$&half rise=last
  meas tran fall_b when v(CB{$stage})=$&half fall=last
  let skew_ps = 1e12 * (rise_a - fall_b)
  echo "skew{$stage}_ps = $&skew_ps"
  let split = v(CA{$stage}) - v(CB{$stage})
  meas tran cross_time when split=0 rise=last
  meas tran cross_v find v(CA{$stage}) at=$&cross_time
  echo "cross{$stage}_v = $&cross_v"
end
echo "gap_ns = $&gap_ns"
meas tran iin avg i(vsupply) from=200n to=300n
meas tran ipeak min i(vsupply) from=200n to=300n
let pin_uw = -1e6 * vdd_v * iin
* two plates rise at once, so each carries half the peak supply current
let plate_peak_ma = -1e3 * ipeak / 2
echo "pin_uw = $&pin_uw"
echo "plate_peak_ma = $&plate_peak_ma"
.endc
.end
