* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.param vdd=1.8
.param vsel=1
+ iload=50u
.include cells.spice

.SUBCKT pb_top VIN VSS EN VOUT
Xpump VIN VPUMP VSS EN pb_pump
XReg VPUMP VOUT VSS pb_reg
.ends pb_top

xtop vin 0 en vout pb_top

Vvin supply 0 pwl(0 0 2u {vdd})
Rvin supply vin 0.5
Ven enable_source 0 pwl(0 0 5u 0 5.1u {vdd})
Ren enable_source en 1k
Cload vout 0 200p
Vsense vout load 0
Vload_control load_control 0 pwl(0 1 45u 1 45.1u 0)
Bload load 0 i = {iload} * v(load_control) * tanh(max(v(load), 0) / 0.1)
Vtarget target 0 {3.3 + 0.5 * vsel}

.control
set wr_singlescale
set wr_vecnames
save all
tran 1n 60u
wrdata top.dat all
.endc
.end
