# Control logic

`pb_ctrl` (rtl/pb_ctrl.sv) runs on VIN from the 10 MHz bench clock. It synchronises EN, BIASOK and RANGE to CLK, enables the pump with the AND of the synchronised EN and BIASOK, and gates CLK into the pump clock CLKG without a runt pulse. RSTN clears it asynchronously and is released through two flip-flops. Synthesised to sky130_fd_sc_hd, it holds nine flip-flops and two AND gates.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | 10 MHz bench clock |
| RSTN | input | asynchronous clear while low |
| EN | input | enables the pump while high, asynchronous |
| BIASOK | input | high once pb_bias has its bias current and reference, asynchronous |
| RANGE | input | low selects 3.3 V, high selects 3.8 V, asynchronous |
| CLKG | output | pump clock into pb_clkgen |
| ENG | output | pump enable into pb_clkgen and pb_ota |
| RSEL | output | range select into pb_divider |

## Registers

| Register | Clock | Cleared by | Function |
|---|---|---|---|
| reset_sync[1:0] | CLK rising | RSTN | reset release, shifts in ones |
| enable_sync[1:0] | CLK rising | reset_sync[1] | synchroniser of EN |
| biasok_sync[1:0] | CLK rising | reset_sync[1] | synchroniser of BIASOK |
| range_sync[1:0] | CLK rising | reset_sync[1] | synchroniser of RANGE, drives RSEL |
| gate | CLK falling | reset_sync[1] | clock gate, samples enable_sync[1] AND biasok_sync[1], drives ENG |

## Clock gate

CLKG is CLK ANDed with the gate flip-flop. The gate flip-flop changes on the falling edge of CLK, while CLK is low, so CLKG only ever carries whole CLK pulses. ENG is the output of the same flip-flop. pb_clkgen ANDs CLKG with ENG once more, and an ENG that changed on a rising edge of CLK would cut the pulse that starts at that edge short.

After EN (or BIASOK) rises, ENG rises at the falling edge that follows the second rising edge of CLK, and the first CLKG pulse starts at the third rising edge. After EN or BIASOK falls, the last CLKG pulse starts at the second rising edge, so the pump clock stops within two cycles. RSEL follows RANGE at the second rising edge.

pb_clkgen takes no BIASOK of its own, since an asynchronous BIASOK that fell while CLKG was high would cut that pulse short inside it. ENG carries BIASOK, synchronised.

## Reset

RSTN low clears reset_sync at once, and reset_sync[1] clears every other flip-flop, so CLKG, ENG and RSEL fall without a clock edge. RSTN that falls while CLK is high cuts that CLKG pulse short. This is the one case in which pb_clkgen sees a short pulse, and the pump stops with it. After RSTN rises, reset_sync[1] rises at the second rising edge of CLK, and with EN, BIASOK and RANGE high ENG and RSEL follow at the fourth.

## Testbench

`rtl/bench/run.py` synthesises pb_ctrl with Yosys onto the kit's typical sky130_fd_sc_hd Liberty, then compiles and runs two Icarus Verilog benches on the RTL and on that gate netlist. The gate netlist runs on the kit's cell models with `-DFUNCTIONAL -DUNIT_DELAY=#1`, so every cell has 1 ns of delay. It prints `failures` and `unknowns` summed over both views, and stops with an error when a tool fails or a figure is missing.

`pb_ctrl_bench` drives pb_ctrl and feeds CLKG, ENG and RSEL into the real-number model `pb_model` with 50 uA at VOUT. It counts a failure for each of these.

| Check | Condition |
|---|---|
| Pulse width | every high time of CLKG, and of CLKG AND ENG as pb_clkgen sees it, equals CLK's 50 ns within 10 ps, every low time is at least 50 ns, and each edge lies within 5 ns after the matching CLK edge |
| Phase sweep | EN, BIASOK and RANGE each rise and fall at 200 phases, 0.25 to 99.75 ns after a rising CLK edge in steps of 0.5 ns |
| Synchroniser delay | ENG and RSEL change after exactly two rising CLK edges |
| Pump clock stop | no CLKG rising edge later than two periods after EN or BIASOK falls |
| Reset | RSTN at each of the 200 phases clears CLKG, ENG and RSEL within 5 ns, and with CLK held high and held low. Nothing rises while RSTN is low, and ENG and RSEL rise after exactly four CLK edges once it is released |
| Model | VOUT within 3% of 3.3 V 60 us after start-up, then within 3% of 3.8 V, 3.3 V and 3.8 V 60 us after each RANGE step, moving towards the new target 5 us after the step, with VPF above VOUT. VOUT falls below 97% of 3.8 V within 20 us once EN is low |

`pb_ctrl_reset` gives no flip-flop an initial value. It asserts RSTN with CLK stopped, runs CLK, releases RSTN and toggles EN, BIASOK and RANGE, and samples CLKG, ENG and RSEL every quarter period, 149 samples in all. Every sample with an x or z counts as one unknown.

The planted fault `tests/faults/clock_gate.patch` clocks the gate flip-flop on the rising edge. CLKG then carries a zero-width pulse in the RTL and a 1 ns pulse in the gate netlist each time the pump stops, its pulses in the gate netlist start 1 ns late, and ENG needs three edges.

## In the whole circuit

In the benches top, light and events, `pb_ctrl` is the subcircuit of `spice/pb_ctrl_cosim.spice`. Yosys maps the RTL onto the typical sky130_fd_sc_hd Liberty with `rtl/synth.tcl`, Icarus compiles that gate netlist with the kit's cell models into `build/pb_ctrl.vvp`, and d_cosim runs it with one input and one output vector (`rtl/pb_ctrl_cosim.sv`). An adc_bridge reads CLK, RSTN, EN, RANGE and BIASOK at VIN/2, and a dac_bridge with 0.2 ns edges drives three kit buffer cells (sky130_fd_sc_hd__buf_2) at transistor level on VIN, whose outputs are CLKG, ENG and RSEL. The two thresholds of the input bridge are equal, because the band between them reads as x, and the kit's flip-flop models take the edges 0 to x and x to 1 as two clock edges. The benches set `xtrtol=7`, since ngspice otherwise lowers trtol to 1 for the whole circuit once an XSPICE device is present. The logic's own supply current is not simulated in this form, and the buffers' is.

`make gates` runs bench top at tt, 3.8 V and 50 uA twice, once co-simulated and once with `build/pb_ctrl_gates.spice`, the same gate netlist typed out at transistor level by `python/pixelboost/gates.py` from the kit's cell netlists, with the same output buffers.

The figures below come from one run of `make gates` (schematic, with the core, the bulk stage and the drivers extracted). The two forms agree on start-up to 3 ns and on efficiency to 0.01 points. The no-load input power of the transistor-level form is 0.5 uW higher, which is the logic's own supply current.

| Figure | Co-simulated | Gate netlist at transistor level |
|---|---|---|
| t90_us | 7.891 | 7.889 |
| vout_err_pct | -0.070 to 0.176 | -0.070 to 0.176 |
| ripple_mv | 0.173 | 0.172 |
| eff_pct | 42.591 | 42.595 |
| pin_noload_mw | 0.2521 | 0.2526 |
| time points | 87,541 | 82,024 |

An earlier run of the same pair, before ENG moved to the gate flip-flop, took 4.2 CPU minutes co-simulated and about 9.4 with the gate netlist at transistor level.

## Layout flow

`flow/pb_ctrl/run.py` runs the stock OpenROAD flow of `$FLOW_HOME` (platform sky130hd) with `flow/pb_ctrl/config.mk` and `flow/pb_ctrl/constraint.sdc` in `build/flow/pb_ctrl`, or in `$SIGNOFF_DIR/pb_ctrl` under the sign-off. The flow repairs and times the slow Liberty (ss, 1.60 V, -40 C) and the fast one (ff, 1.95 V, -40 C) together, the kit's nearest to VIN of 1.62 to 1.98 V. The constraints set a 100 ns clock, 0.1 ns of uncertainty, a 5% derate early and late, and 20 ns of input and output delay on the ports other than CLK and CLKG. The script reads the flow's metrics and reports and prints `violations` (detailed routing DRC, antenna and global routing violations), `setup_slack_ns` and `hold_slack_ns`. The die is 50 um square, since the platform's power grid needs a core of about 30 um a side. The flow's `make lvs` fails as installed and is not run. `make ctrl` runs the testbench and the flow by hand.

## Results

| Figure | Value | Worst path | Command |
|---|---|---|---|
| violations | 0 | | `signoff sim signoff/pixelboost.toml ctrl_flow` |
| setup_slack_ns | 27.56 ns | gate flip-flop to ENG, launched on the falling edge, slow corner | `signoff sim signoff/pixelboost.toml ctrl_flow` |
| hold_slack_ns | 0.094 ns | enable_sync[0] to enable_sync[1], fast corner | `signoff sim signoff/pixelboost.toml ctrl_flow` |

The routed block holds 52 cells in 518 um2, 16 of them hold buffers on the asynchronous inputs. In the run of `signoff run signoff/pixelboost.toml` that CI made on commit 0ae30e4, bench ctrl_sim counted 0 failed checks (row ctrl_bench) and 0 unknown outputs after reset (row ctrl_reset), over the RTL and the gate netlist together.
