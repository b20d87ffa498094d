osspixelboost whole circuit through its mode changes and load steps
* part 0 runs the mode changes at 50 uA: EN off and on, a held clock and RANGE down to 3.3 V.
* part 1 steps the load off and on in the 3.3 V range, steps RANGE up and steps the load again in the 3.8 V range.
.param part=0 iload=50u
* event times of each part, where those of the other part lie beyond the end of the run
.param enable_off={part == 0 ? 25u : 1}
.param clock_hold={part == 0 ? 45u : 1}
.param range_first={part == 0 ? 1 : 0}
.param range_step={part == 0 ? 70u : 55u}
.param load_steps={part == 1 ? 25u : 1}
.param stop={part == 0 ? 85u : 100u}
.csparam stop_time={stop}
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

* pump disabled for 5 us
Ven enable_source 0 pwl(0 0 5u 0 5.005u {vdd} {enable_off} {vdd} {enable_off + 5n} 0 {enable_off + 5u} 0
+ {enable_off + 5.005u} {vdd})
Ren enable_source en 1k

* clock held high for 10 us
Vclk clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Vhold hold 0 pwl(0 0 {clock_hold} 0 {clock_hold + 1n} 1 {clock_hold + 10u} 1 {clock_hold + 10.001u} 0)
Bclk clock_held 0 v = max(v(clock_source), v(hold) * {vdd})
Rclk clock_held clk 50

* one RANGE step, down in part 0 and up in part 1
Vrange range_source 0 pwl(0 0 2u {range_first * vdd} {range_step} {range_first * vdd} {range_step + 10n}
+ {(1 - range_first) * vdd})
Rrange range_source range 1k
Btarget target 0 v = v(range_source) > {vdd / 2} ? 3.8 : 3.3

* reference and bias
Vvref reference_source 0 pwl(0 0 1n 0 2u 1.2)
Rvref reference_source vref 1k
Iibias 0 ibias pwl(0 0 2u 1u)
Ribias ibias 0 100meg

* load released and restored 15 us later with 100 ns edges, on either side of the RANGE step of part 1
Cload vout 0 200p
Vsense vout load 0
Vload_control load_control 0 pwl(0 1 {load_steps} 1 {load_steps + 100n} 0 {load_steps + 15u} 0
+ {load_steps + 15.1u} 1 {load_steps + 45u} 1 {load_steps + 45.1u} 0 {load_steps + 60u} 0 {load_steps + 60.1u} 1)
Bload load 0 i = {iload} * v(load_control) * tanh(max(v(load), 0) / 0.1)

.include ../build/top_saves.spice
Vpart part 0 {part}
.save v(vin) v(vout) v(en) v(clk) v(target) v(part) i(vvin) i(vsense)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which more than
* doubles the time points; the logic's bridges need no such step control, so the default is kept
set xtrtol=7
set wr_singlescale
set wr_vecnames
* a 2 ns largest step reads every figure of this bench as the 1 ns step of bench top does, with a quarter fewer points
tran 1n $&stop_time 0 2n
wrdata events.dat all
.endc
.end
