regulator alone through load steps of 50 uA with 100 ns edges, fed from the budget's pump
* signoff supplies vdd and vsel (0 for 3.3 V, 1 for 3.8 V); VPUMP is 3 VIN behind 5 kohm, so that the
* bench measures the regulator's answer in a few seconds of CPU, and bench events measures the whole circuit
.param vsel=0

* supplies, reference and bias
vsupply vsupply 0 pwl(0 0 2u {vdd})
rsupply vsupply vin 1
vreference reference 0 pwl(0 0 2u 1.2)
rreference reference vref 1k
ibias 0 ibias pwl(0 0 2u 1u)
ribias ibias 0 100meg
venable enable 0 pwl(0 0 3u 0 3.005u {vdd})
renable enable eng 1k
vselect select 0 {vsel * vdd}
rselect select rsel 50
vpump pump 0 pwl(0 0 2u {3 * vdd})
rpump pump vpump 5k

* regulator
xbias ibias vref ib biasok vin vpf 0 pb_bias
xfilter vpump vpf vin 0 pb_filter
xota vref fb eng pg vout vpf vin ib 0 pb_ota
xpass pg vpf vout pb_pass
xdivider vout fb rsel 0 pb_divider

* load: none, 50 uA at 40 us, none at 55 us, 50 uA at 70 us
cload vout 0 200p
vsense vout load 0
vlevel level 0 pwl(0 0 40u 0 40.1u 1 55u 1 55.1u 0 70u 0 70.1u 1)
bload load 0 i = 50u * v(level) * tanh(max(v(load), 0) / 0.1)
vtarget target 0 {3.3 + 0.5 * vsel}

.control
set num_threads=1
save v(vout) v(target) i(vpump) i(vsense)
tran 5n 80u 0 5n
meas tran target_v avg v(target) from=1u to=2u
meas tran before_v avg v(vout) from=38u to=40u
meas tran step_low min v(vout) from=40u to=55u
meas tran step_high max v(vout) from=40u to=55u
meas tran release_low min v(vout) from=55u to=70u
meas tran release_high max v(vout) from=55u to=70u
meas tran again_low min v(vout) from=70u to=80u
meas tran again_high max v(vout) from=70u to=80u
meas tran drawn avg i(vpump) from=53u to=55u
let step_dip_pct = 100 * (target_v - step_low) / target_v
let release_peak_pct = 100 * (release_high - target_v) / target_v
let release_dip_pct = 100 * (target_v - release_low) / target_v
let again_dip_pct = 100 * (target_v - again_low) / target_v
let quiescent_ua = -1e6 * drawn - 50
echo "step_dip_pct = $&step_dip_pct"
echo "release_peak_pct = $&release_peak_pct"
echo "release_dip_pct = $&release_dip_pct"
echo "again_dip_pct = $&again_dip_pct"
echo "quiescent_ua = $&quiescent_ua"
.endc
.end
