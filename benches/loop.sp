regulator loop gain by voltage injection, pump frozen
* signoff supplies vdd, vsel (0 for 3.3 V, 1 for 3.8 V) and iload
.param vpump={3*vdd - (iload + 8u)*5k}
.csparam iload_a={iload}

* supplies and reference
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vreference reference 0 1.2
rreference reference vref 1k
ibias vin ibias 1u
vselect select 0 {vsel*vdd}
rselect select rsel 50
venable enable 0 {vdd}
renable enable eng 50

* pump frozen with its clock held low, VPUMP held at its loaded level through a short at DC that is open from 10 Hz
.include ../spice/pb_top.spice
vclock clock 0 0
rclock clock clk 50
xpump clk eng vpump vpf vin 0 pb_pump
vpump pump 0 {vpump}
lpump pump vpump 1G

* regulator
xbias ibias vref ib biasok vin vpf 0 pb_bias
xota vref fb_ota eng pg vout_ota vpf vin ib 0 pb_ota
xpass pg vpf vout pb_pass
xdivider vout fb rsel 0 pb_divider

* injections at the OTA's FB input and in series with its VOUT pin
vinject fb_ota fb dc 0 ac 1
vinner vout_ota vout dc 0 ac 0

* load
cload vout 0 200p
iload vout 0 {iload}

.control
op
let vout_v = v(vout)
let vpf_v = v(vpf)
* quiescent current drawn from the pump, the load left out
let iquiescent_ua = (-i(vpump) - iload_a)*1e6
let ibleed_ua = -i(vinner)*1e6
echo "vout_v = $&vout_v"
echo "vpf_v = $&vpf_v"
echo "iquiescent_ua = $&iquiescent_ua"
echo "ibleed_ua = $&ibleed_ua"

* main loop
ac dec 40 10 1g
let t = -v(fb)/v(fb_ota)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac fc when tdb=0 fall=1
meas ac phase_fc find tph at=fc
* the phase is taken in (-360, 0] at the crossover, since the supply held by lpump turns it by 180 deg under 100 Hz
let turns = ceil(phase_fc/360)
let tph = tph - 360*turns
let pm_deg = 180 + phase_fc - 360*turns
let fc_khz = fc/1e3
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"

* loop gain curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop.dat tdb tph

* gain margin at the first phase crossover above fc; with none up to 1 GHz, where the loop gain has flattened, the attenuation there
let n = length(tph)
let k = 0
let gm_db = -tdb[n-1]
while k < n
  if frequency[k] > fc
    if tph[k] < -180
      let gm_db = -tdb[k]
      let k = n
    end
  end
  let k = k + 1
end
echo "gm_db = $&gm_db"

* loop through Cc, main loop closed
alter vinject acmag=0
alter vinner acmag=1
ac dec 40 10 1g
let ti = -v(vout)/v(vout_ota)
let tidb = db(ti)
let tiph = cph(ti)*180/pi
meas ac fci when tidb=0 fall=1
meas ac phase_fci find tiph at=fci
let pm_inner_deg = 180 + phase_fci - 360*ceil(phase_fci/360)
let fc_inner_khz = fci/1e3
echo "pm_inner_deg = $&pm_inner_deg"
echo "fc_inner_khz = $&fc_inner_khz"

.endc
.end
