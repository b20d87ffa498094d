reference level at which BIASOK rises
* signoff supplies vdd, and the bench runs once per corner, since the level depends on neither load nor range
.param vpump={3*vdd - 8u*5k}

* supplies, reference and bias current through the loop bench's source impedances
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vreference reference 0 1.2
rreference reference vref 1k
ibias vin ibias 1u
vpump pump 0 {vpump}
rfilter pump vpf 1k

* pb_bias, its IB drawn by a copy of the bias diode of pb_ota (M1)
xbias ibias vref ib biasok vin vpf 0 pb_bias
xdiode ib ib vpf vpf sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
dc vreference 0 1.2 0.005
let biasok_level = v(biasok)/v(vin)
meas dc vref_biasok_v when biasok_level=0.5 rise=1
.endc
.end
