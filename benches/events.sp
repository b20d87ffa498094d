osspixelboost whole circuit through its mode changes
.param iload=50u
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

* reset released after the supply ramp
Vrstn reset_source 0 pwl(0 0 3u 0 3.005u {vdd})
Rrstn reset_source rstn 1k

* pump disabled from 25 to 30 us
Ven enable_source 0 pwl(0 0 5u 0 5.005u {vdd} 25u {vdd} 25.005u 0 30u 0 30.005u {vdd})
Ren enable_source en 1k

* clock held high from 45 to 55 us
Vclk clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Vhold hold 0 pwl(0 0 45u 0 45.001u 1 55u 1 55.001u 0)
Bclk clock_held 0 v = max(v(clock_source), v(hold) * {vdd})
Rclk clock_held clk 50

* 3.8 V range, down to 3.3 V at 70 us and back at 120 us
Vrange range_source 0 pwl(0 0 2u {vdd} 70u {vdd} 70.01u 0 120u 0 120.01u {vdd})
Rrange range_source range 1k
Btarget target 0 v = v(range_source) > {vdd / 2} ? 3.8 : 3.3

* reference and bias
Vvref reference_source 0 pwl(0 0 1n 0 2u 1.2)
Rvref reference_source vref 1k
Iibias 0 ibias pwl(0 0 2u 1u)
Ribias ibias 0 100meg

* load released at 90 us and restored at 105 us
Cload vout 0 200p
Vsense vout load 0
Vload_control load_control 0 pwl(0 1 90u 1 90.1u 0 105u 0 105.1u 1)
Bload load 0 i = {iload} * v(load_control) * tanh(max(v(load), 0) / 0.1)

.include ../build/top_saves.spice
.save v(vin) v(vout) v(en) v(clk) v(target) i(vvin) i(vsense)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which more than
* doubles the time points; the logic's bridges need no such step control, so the default is kept
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n 140u
wrdata events.dat all
.endc
.end
