regulator output noise, pump frozen
* signoff supplies vdd, vsel (0 for 3.3 V, 1 for 3.8 V) and iload
* the figure is an estimate: ngspice has no periodic noise analysis, so the pump's switching is left out
.param vpump={3*vdd - (iload + 8u)*5k}

* supplies and reference, the bench reference taken as noiseless
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vreference reference 0 1.2 ac 1
rreference reference vref 1k noisy=0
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
xota vref fb eng pg vout vpf vin ib 0 pb_ota
xpass pg vpf vout pb_pass
xdivider vout fb rsel 0 pb_divider

* load
cload vout 0 200p
iload vout 0 {iload}

.control
op
noise v(vout) vreference dec 20 10 1meg

* output noise density for the datasheet
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
.endc
.end
