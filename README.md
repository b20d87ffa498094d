# osspixelboost

osspixelboost is a regulated boosted rail for the transfer-gate drivers of a CMOS image sensor, on SKY130. It takes VIN of 1.62 to 1.98 V and delivers 3.3 V or 3.8 V, chosen by the RANGE pin, at up to 50 uA into 200 pF, from -30 to 85 C. A charge-pump tripler with body biasing makes VPUMP at about three times VIN. An RC filter and a PMOS low-dropout regulator, referred to a 1.2 V reference, make VOUT from it.

```
 CLK RSTN EN RANGE
  |   |   |   |
+---------------+ CLKG, ENG +-----------+ PH1, PH2 +------------+ CA1..CB2 +--------------+ VPUMP +-----------+
|    pb_ctrl    |---------->| pb_clkgen |--------->| pb_drivers |--------->| pb_pump_core |------>| pb_filter |
+---------------+           +-----------+          +------------+          | pb_pump_bulk |       +-----------+
  | RSEL   ^ BIASOK   | ENG                                                +--------------+             | VPF
  |        |          v                                                                                 v
  |   +---------+ IB +--------+ PG  +---------+                                                         |
  |   | pb_bias |--->| pb_ota |---->| pb_pass |<--------------------------------------------------------+
  |   +---------+    +--------+     +---------+
  |    ^     ^        ^    ^ FB          |
  |  IBIAS  VREF    VREF   |             +---> VOUT
  |                   +------------+     |
  +------------------>| pb_divider |<----+
                      +------------+
```

## Results

The whole circuit runs with pb_pump_core, pb_pump_bulk and pb_drivers extracted from their Magic layouts (capacitance only) and the other blocks from the schematic. The figures below come from one run of `signoff run signoff/pixelboost.toml`, the run that `make test` made in CI on commit 0ae30e4 in a clean clone, at tt, ss_cold and ff_hot, with 8 mismatch samples at tt for vout_mismatch. The control logic runs co-simulated in every whole-circuit bench. The loop and noise benches freeze the pump, so their figures are the schematic regulator's. The model rows come from the model in Icarus with its parameters from block runs at the same corner, and the logic rows from Icarus and the stock OpenROAD flow. Its last line is SIGNOFF PASS, and the four planted faults are caught.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error at typical, 3.3 V (main_typ) | within 3% | 0.15% | tt, no load |
| Output error at 0 and 50 uA, both ranges (vout) | within 3% | 0.22% | ff_hot, 3.8 V, no load |
| Output error under mismatch, 8 samples (vout_mismatch) | within 3% | 0.59% | tt, 3.8 V, sample 1 |
| Output error at 5, 10 and 15 uA (vout_light) | within 3% | 0.13% | ff_hot, 3.8 V |
| Ripple at 50 uA over whole clock periods (ripple) | at most 5 mV | 0.83 mV | ss_cold, 3.8 V |
| Drift of VOUT over the ripple window (settling) | at most 1 mV | 0.80 mV | ss_cold, 3.8 V |
| Ripple at 5, 10 and 15 uA (ripple_light) | at most 5 mV | 0.27 mV | ff_hot, 3.8 V |
| Drift at 5, 10 and 15 uA (settling_light) | at most 1 mV | 0.26 mV | ff_hot, 3.8 V |
| Efficiency at 50 uA, 3.3 V (efficiency) | at least 30% | 35.17% | ff_hot |
| Time to 90% at 50 uA (startup) | at most 40 us | 10.7 us | ss_cold, 3.8 V |
| No-load input power (noload_power) | at most 0.5 mW at tt | 0.202 mW | tt, 3.3 V |
| Largest gate voltage (gate_stress, events_gate_stress) | at most 5.5 V | 4.59 V | ff_hot, events part 0 |
| Largest MIM voltage (mim_voltage, events_mim_voltage) | at most 5.0 V | 3.88 V | ff_hot |
| Peak above target after a mode change or load step (events_peak) | at most 5% | 2.15% | ff_hot, load release |
| Return within 3% after a mode change or load step (events_recovery) | at most 10 us | 7.81 us | ss_cold, part 0 |
| Excursion from target after a load step of 50 uA, either way (events_load_band, the project's own) | at most 3% | 2.17% | ff_hot, 3.3 V, load applied |
| Output noise, 10 Hz to 1 MHz, .noise estimate (noise) | at most 300 uV | 189 uV | ff_hot, 3.8 V, 50 uA |
| Phase margin at 0 and 50 uA (phase_margin) | at least 45 deg | 89.7 deg | ff_hot, 3.3 V, 50 uA |
| Phase margin at 5, 10 and 15 uA (phase_margin_light) | at least 45 deg | 92.2 deg | ff_hot, 3.3 V, 5 uA |
| Phase margin of the loop through Cc (inner_margin) | at least 45 deg | 58.0 deg | ss_cold, 3.8 V, 10 uA |
| Stretch: ripple | at most 1 mV | 0.83 mV, met | ss_cold, 3.8 V |
| Stretch: noise | at most 150 uV | 189 uV, missed | ff_hot, 3.8 V, 50 uA |
| Model against the whole circuit, VPUMP at 50 uA (model_agreement) | at most 3% | 0.16% | ss_cold |
| Model's VPUMP at 50 uA, headroom budget (model_headroom, the project's own) | at least 4.20 V | 4.495 V | ss_cold |
| Model's dip after a step to 50 uA against the whole circuit's (model_step, the project's own) | at most 15% | 6.2% | tt |
| Failed checks of the logic bench (ctrl_bench) | 0 | 0 | RTL and gate netlist |
| Unknown outputs after reset (ctrl_reset) | 0 | 0 | RTL and gate netlist |
| Routing violations of the stock flow (ctrl_route) | 0 | 0 | sky130hd |
| Setup slack, slow and fast Liberty, 5% derate (ctrl_setup) | at least 0 ns | 27.57 ns | slow, ENG output |
| Hold slack, slow and fast Liberty, 5% derate (ctrl_hold) | at least 0 ns | 0.094 ns | fast, EN synchroniser |

Row biasok_level reports the VREF at which BIASOK rises, 0.857 to 0.993 V over the corners, with no limit. The drift at ss_cold in the 3.8 V range has the least margin of any row: there the smaller pump switches bring VPUMP up more slowly, the regulator leaves dropout at about 20 us with VOUT 0.26% above target, and it is still settling in the window from 35 to 45 us.

The three drawn cells each have a configuration of kind analog with DRC, LVS, extraction and one row on the block alone, all on the extracted layout. The figures come from `signoff run signoff/CELL.toml` in the same CI run, whose last line is SIGNOFF PASS for each.

| Row | Limit | Worst | Where |
|---|---|---|---|
| VPUMP at 58 uA, plates driven at VIN level (pump_core_vpump) | at least 4.20 V | 4.494 V | ss_cold |
| VBULK below V1 plus VIN at no load (pump_bulk_crest) | at most 50 mV | 22.3 mV | ff_hot |
| Time both plates of a stage spend below 30% of VIN (drivers_gap) | at most 0.3 ns | 0 ns | every corner |

The corner crossings, slow devices against fast passives and fast devices against slow passives, are run by `make crossings` outside CI, and the design review records them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V input, the only supply |
| VSS | supply | ground |
| CLK | input | 10 MHz pump clock at VIN level |
| RSTN | input | clears the control logic while low, released on the second CLK edge |
| EN | input | enables the pump while high |
| RANGE | input | low selects 3.3 V, high selects 3.8 V |
| VREF | input | 1.2 V reference |
| IBIAS | input | 1 uA bias current into the pin |
| VOUT | output | regulated rail |

## Design

Each leaf block is one xschem schematic in `cells/`, with the reason for each size written beside the device. The assembly `pb_top` in `spice/pb_top.spice` is hand-written SPICE. The control logic `pb_ctrl` in `rtl/` is SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells. In the whole-circuit benches its gate netlist runs in Icarus through d_cosim, and its three outputs leave through kit buffer cells at transistor level, so the analog blocks see real edges at VIN level. `make gates` runs the top bench at tt with the same gate netlist at transistor level instead. The core, the bulk stage and the drivers are drawn by short Magic scripts in `layout/`, which `make build` runs. The documents in `doc/` describe the pump side, the regulator, the control logic, the real-number model and the measurement of the whole-circuit transient, and `doc/datasheet.md` is the datasheet that `make datasheet` builds. The design review keeps the findings of the plan's review with the runs that cover them, and the design notes keep each design failure met.

| Block | Function |
|---|---|
| pb_ctrl | releases RSTN through two flip-flops, synchronises EN, BIASOK and RANGE, gates CLK into CLKG with a falling-edge flip-flop, and makes ENG and RSEL |
| pb_clkgen | holds its phases while ENG is low and makes two non-overlapping phases from CLKG |
| pb_drivers | four tapered chains that drive the flying-capacitor bottom plates, complementary within a stage |
| pb_pump_core | two cross-coupled doubler stages on 5 V devices (PMOS of 120 and 60 um, NMOS of 14 um), NMOS in deep n-well, PMOS wells tied through res_high_po to the next stage's output |
| pb_pump_bulk | auxiliary stage that makes VBULK for the stage 2 PMOS wells |
| pb_filter | 40 pF reservoir, 1 kohm and 40 pF, both capacitors returned to VIN |
| pb_ota | two-stage PMOS-input error amplifier on VPF, with Cc returned to the mirror diode, a damping RC through which a load step reaches the second stage at once, a feed from VIN into the second stage, a bleeder, a second-stage current limit, boost, release and windup comparators, and a hold state while ENG is low |
| pb_pass | PMOS pass device of 50 fingers, mirrored from the PG diode |
| pb_divider | res_high_po divider of 143 units of about 20.7 kohm, drawn as three bus-indexed instances, with the range switch at the bottom |
| pb_bias | mirror of IBIAS, and BIASOK once IBIAS flows and VREF is above about 0.9 V |

## Set-up and use

Two commands do all set-up on a fresh machine. The first prints output voltage, ripple and efficiency at typical, and the second runs the tests and the sign-off as CI does.

```
bash .ci/setup && make typ RANGE=3v3 ILOAD=50u
bash .ci/run
```

| Target | What it does | Exit status |
|---|---|---|
| `make build` | netlists every leaf with xschem into `build/` and draws the layouts | non-zero when a tool fails or writes no subcircuit, module, save list or GDS |
| `make layout` | runs the Magic scripts of `layout/` into `build/layout/CELL.mag` and GDS | non-zero when Magic fails or writes no GDS |
| `make pictures` | writes the layout pictures `doc/CELL.png` with KLayout | that of KLayout |
| `make ctrl` | the control logic's Icarus bench and reset test, then its stock OpenROAD flow | non-zero when a tool stops or a report can't be read; failures, violations and slack are printed as figures |
| `make crossings` | the benches top, loop and noise at the two crossings of devices against passives | that of `signoff sim`, 1 when a row is missed or gets no figure at a crossing |
| `make gates` | the top bench at tt, 3.8 V and 50 uA, once with the logic co-simulated and once with its gate netlist at transistor level | that of `signoff sim`, 1 when a row of bench top is missed or gets no figure there |
| `make typ RANGE=3v3 ILOAD=50u` | the whole circuit at typical into `build/typ`, printing `vout_v`, `ripple_mv` and `eff_pct` among its figures | 0 once every row of bench top has its figures at that condition, met or missed; non-zero when a simulation fails, a figure is missing or the condition is outside the specification |
| `make corners RANGE=3v8` | the benches top, loop and noise at tt, ss_cold and ff_hot into `build/corners` | as for `make typ`, over the three benches and corners |
| `make noise` | the regulator's .noise estimate at typical | that of `signoff sim`, 1 when the noise row is missed or gets no figure |
| `make noise-split` | the output noise of bench noise split by device group, at ff_hot in the 3.8 V range at 0 and 50 uA and at tt and ss_cold at no load, as a table | non-zero when a run fails or its split can't be read |
| `make fit CORNER=ss` | the pump blocks at six loads and the regulator runs at ss_cold (or tt, ff for tt and ff_hot), the line Vo - Iout Rs with the effective Cs, and the model's parameter file `build/model/CORNER.params` | 0 once the parameter file is written |
| `make model` | the real-number model in Icarus for a 2 ms load-step record and a ripple spectrum at tt (CORNER as for fit), with their plots | non-zero when the fit, a record or a plot fails |
| `make test` | pytest beside `signoff run` on each configuration in `signoff/`, then the pending list | 0 when pytest passes and every configuration ends in SIGNOFF PASS or SIGNOFF OPEN |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run, the drawn cells' runs and the model's records, running only what is missing | non-zero when an input is missing or the datasheet can't be written; a sign-off that did not pass shows in its rows, not in the status |


In a clean clone with an empty HOME and nothing else running, `.ci/run` on commit fe4fc81 took 1244 s on 8 cores (20 min 44 s) and 137.7 CPU minutes (2.30 CPU hours, user plus sys from `time`). That is within the 2.5 CPU hours of the CI budget and 44 s over its 20 minutes. Commit db23e6e, whose benches differ from those of fe4fc81 only in bench pump, which CI does not run, took 1188 s and 131.8 CPU minutes in the same way, so the wall time moves by about a minute from run to run. The rows of `signoff/pixelboost.toml` took 1114 s and its three planted faults 120 s after them, while pytest and the three drawn cells' configurations ran beside it. The whole-circuit transient time summed over the runs is 2505 us, over the 2000 us of the CI budget, and stands in `signoff/pending`.

The table gives the CPU time of the run on fe4fc81 by bench, as the runs that the sign-off made times the mean time of one run, read from the file times of each run folder under `build/signoff/NAME/`. Each run is one ngspice or Python process, so its time is its CPU time. Setup, `make build`, extraction, DRC and LVS are left out, and they make up most of the difference from the total of `time`.

| Bench or step | Runs | Minutes a run | CPU minutes |
|---|---|---|---|
| top, 6 corner runs and 16 mismatch samples | 22 | 3.15 | 69.4 |
| events, parts 0 and 1 at each corner | 6 | 3.90 | 23.4 |
| light | 6 | 4.29 | 25.8 |
| model, with and without the whole-circuit reference | 6 | 1.88 | 11.3 |
| loop | 30 | 0.03 | 1.0 |
| noise | 12 | 0.02 | 0.3 |
| biasok | 3 | under 0.01 | 0.0 |
| ctrl_sim and ctrl_flow | 2 | 0.55 and 1.02 | 1.6 |
| pump_core, pump_bulk and drivers of the drawn cells | 9 | 0.23, 0.03 and 0.21 | 1.4 |
| fault_layout_via | 1 | 0.14 | 0.1 |
| fault_compensation, 12 loop runs | 12 | 0.04 | 0.5 |
| fault_clock_gate | 1 | 0.57 | 0.6 |
| fault_pump_capacitor, the model bench without its reference | 3 | 0.93 | 2.8 |
| pytest | 1 | 1.5 | 1.5 |
| Total of the table | | | 139.7 |

The table's total is above the 137.7 CPU minutes of `time`, since a run's file times also hold the time it waited for a core while the drawn cells' configurations ran beside the models configuration. The longest single run is part 1 of events at ff_hot, 4.87 minutes, and the last runs to end are those of light, so the number of runs sets the wall time.

RANGE takes 3v3 or 3v8, and ILOAD a current from 0 to 50u. Anything else stops with an error before a simulation starts.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists of the leaf schematics |
| Magic | layout scripts, and extraction inside the sign-off |
| Netgen | LVS inside the sign-off |
| KLayout | layout pictures |
| Icarus Verilog 13 | the control logic's bench and reset test, the real-number model, and the logic's gate netlist inside ngspice through d_cosim |
| Yosys | synthesis of the control logic onto sky130_fd_sc_hd |
| OpenROAD flow scripts under FLOW_HOME | place and route of the control logic, platform sky130hd |
| sky130A under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, pytest and matplotlib | measurement and tests |
| signoff | the project's sign-off |

`signoff run signoff/pixelboost.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Pending

`signoff/pending` lists what is not met or not built yet, and CI prints it. Every part of the specification is built. One row starting with 'tool:' records that the sign-off's extraction counts the metal overlap under each MIM capacitor twice. Row ci_transient_budget records that CI runs more whole-circuit transient time than its budget allows.
