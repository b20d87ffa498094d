osspixelboost whole circuit at light loads
.param vsel=0
.include ../spice/pb_top.spice
.include ../spice/pb_ctrl_cosim.spice
.include ../build/pb_ctrl_cells.spice
.model pb_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/pb_ctrl.vvp"])

* KLU gives the same figures as the default solver in this switching run, about 15% sooner,
* but in the loop bench it ran 2.4 times slower and once found a false operating point, so it is set here alone
.options klu

xtop vin 0 clk rstn en range vref ibias vout pb_top

* supply ramp
Vvin supply 0 pwl(0 0 2u {vdd})
Rvin supply vin 0.5

* pins
Vclk clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clock_source clk 50
Vrstn reset_source 0 pwl(0 0 3u 0 3.005u {vdd})
Rrstn reset_source rstn 1k
Ven enable_source 0 pwl(0 0 5u 0 5.005u {vdd})
Ren enable_source en 1k
Vrange range_source 0 pwl(0 0 2u {vsel*vdd})
Rrange range_source range 1k
Vvref reference_source 0 pwl(0 0 1n 0 2u 1.2)
Rvref reference_source vref 1k
Iibias 0 ibias pwl(0 0 2u 1u)
Ribias ibias 0 100meg

* load of 5 uA, stepped to 10 uA at 45 us and to 15 uA at 65 us
Cload vout 0 200p
Vsense vout load 0
Vload_level load_level 0 pwl(0 5 45u 5 45.1u 10 65u 10 65.1u 15)
Bload load 0 i = 1e-6 * v(load_level) * tanh(max(v(load), 0) / 0.1)
Vtarget target 0 {3.3 + 0.5 * vsel}

.include ../build/top_saves.spice
.save v(vin) v(vout) v(en) v(clk) v(target) i(vvin) i(vsense)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which more than
* doubles the time points; the logic's bridges need no such step control, so the default is kept
set xtrtol=7
set wr_singlescale
set wr_vecnames
* a 2 ns largest step reads every figure of this bench within reading noise of a 1 ns step, with a quarter fewer points
tran 1n 85u 0 2n
wrdata light.dat all
.endc
.end
