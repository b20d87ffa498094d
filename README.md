# osspixelboost

osspixelboost is a regulated boosted rail for the transfer-gate drivers of a CMOS image sensor, on SKY130. It takes VIN of 1.62 to 1.98 V and delivers 3.3 V or 3.8 V, chosen by the RANGE pin, at up to 50 uA into 200 pF, from -30 to 85 C. A charge-pump tripler with body biasing makes VPUMP at about three times VIN. An RC filter and a PMOS low-dropout regulator, referred to a 1.2 V reference, make VOUT from it.

```
 CLK  EN                        RANGE
  |    |                          |
+-----------+ PH1 +------------+ CA1 CB1 +--------------+ VPUMP +-----------+ VPF +---------+
| pb_clkgen |---->| pb_drivers |-------->| pb_pump_core |------>| pb_filter |---->| pb_pass |---> VOUT
+-----------+ PH2 +------------+ CA2 CB2 | pb_pump_bulk |       +-----------+     +---------+
     ^ BIASOK                            +--------------+                            ^ PG   |
     |                                                                               |      |
+---------+ IB +--------+--------------------------------------------------------------+      |
| pb_bias |--->| pb_ota |<-- FB --+------------+                                             |
+---------+    +--------+         | pb_divider |<--------------------------------------------+
  ^     ^        ^  VREF          +------------+
IBIAS  VREF -----+                      ^ RANGE
```

## Results

Every figure below comes from the schematic, with estimated wire loads on every leaf, in one run of `make test` (`signoff run signoff/pixelboost.toml`) at tt, ss_cold and ff_hot. The pump core is not drawn yet, so the ripple and efficiency rows, which the specification binds on the extracted core, are judged on the schematic and stay on the pending list. The last line of that run was SIGNOFF OPEN, since the model and the control logic are not built.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error, 3.3 V at typical (main_typ) | within 3% | 1.04% | tt, no load after the load step |
| Output error at 0 and 50 uA, both ranges (vout) | within 3% | 1.91% | ff_hot, 3.8 V, no load |
| Output error under mismatch, 8 samples (vout_mismatch) | within 3% | 1.72% | tt, 3.8 V, sample 6 |
| Output error at 5, 10 and 15 uA (vout_light) | within 3% | 0.36% | ff_hot, 3.3 V, 15 uA |
| Ripple at 50 uA (ripple) | at most 5 mV | 2.31 mV | ss_cold, 3.8 V |
| Ripple at 5, 10 and 15 uA (ripple_light) | at most 5 mV | 0.33 mV | tt, 3.8 V, 15 uA |
| Efficiency at 50 uA, 3.3 V (efficiency) | at least 30% | 34.4% | ff_hot |
| Time to 90% of 3.8 V at 50 uA (startup) | at most 40 us | 13.0 us | ff_hot |
| No-load input power (noload_power) | at most 0.5 mW | 0.217 mW | tt |
| Largest gate voltage (gate_stress) | at most 5.5 V | 4.36 V | ff_hot |
| Largest MIM voltage (mim_voltage) | at most 5.0 V | 3.87 V | ff_hot |
| Output noise, 10 Hz to 1 MHz, .noise estimate (noise) | at most 300 uV | 281 uV | ff_hot, 3.8 V, no load |
| Phase margin at 0 and 50 uA (phase_margin) | at least 45 deg | 79.6 deg | ff_hot, 3.3 V, 50 uA |
| Phase margin at 5, 10 and 15 uA (phase_margin_light) | at least 45 deg | 85.0 deg | ff_hot, 3.3 V, 5 uA |
| Phase margin of the loop through Cc (inner_margin) | at least 45 deg | 72.8 deg | ss_cold, 3.8 V, 5 uA |
| Stretch: ripple | at most 1 mV | 2.31 mV, missed | ss_cold, 3.8 V |
| Stretch: noise | at most 150 uV | 281 uV, missed | ff_hot, 3.8 V, no load |
| Model agreement, control logic bench, reset, route and slack | as specified | not built | |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V input, the only supply |
| VSS | supply | ground |
| CLK | input | 10 MHz pump clock at VIN level |
| EN | input | enables the pump while high |
| RANGE | input | low selects 3.3 V, high selects 3.8 V |
| VREF | input | 1.2 V reference |
| IBIAS | input | 1 uA bias current into the pin |
| VOUT | output | regulated rail |

## Design

Each leaf block is one xschem schematic in `cells/`, with the reason for each size written beside the device. The assembly `pb_top` in `spice/pb_top.spice` is hand-written SPICE, and EN and RANGE reach `pb_clkgen` and `pb_divider` directly until the control logic lands. The documents in `doc/` describe the pump side, the regulator and the measurement of the whole-circuit transient. The design review keeps the findings of the plan's review with the runs that cover them, and the design notes keep each design failure met.

| Block | Function |
|---|---|
| pb_clkgen | gates CLK with EN and BIASOK and makes two non-overlapping phases |
| pb_drivers | four tapered chains that drive the flying-capacitor bottom plates, complementary within a stage |
| pb_pump_core | two cross-coupled doubler stages on 5 V devices, NMOS in deep n-well, PMOS wells tied through res_high_po to the next stage's output |
| pb_pump_bulk | auxiliary stage that makes VBULK for the stage 2 PMOS wells |
| pb_filter | 40 pF reservoir, 1 kohm and 40 pF, both capacitors returned to VIN |
| pb_ota | two-stage PMOS-input error amplifier on VPF, with Cc returned to the mirror diode, a damping RC, a bleeder, a slew boost and a second-stage current limit |
| pb_pass | PMOS pass device of 50 fingers, mirrored from the PG diode |
| pb_divider | res_high_po unit divider of 143 units with the range switch at the bottom |
| pb_bias | mirror of IBIAS, and BIASOK once IBIAS flows and VREF is above about 0.9 V |

## Set-up and use

Two commands do all set-up on a fresh machine. The first prints output voltage, ripple and efficiency at typical, and the second runs the tests and the sign-off as CI does.

```
bash .ci/setup && make typ RANGE=3v3 ILOAD=50u
bash .ci/run
```

| Target | What it does |
|---|---|
| `make build` | netlists every leaf with xschem into `build/` |
| `make typ RANGE=3v3 ILOAD=50u` | the whole circuit at typical, printing `vout_v`, `ripple_mv` and `eff_pct` among its figures |
| `make corners RANGE=3v8` | the benches top, loop and noise at tt, ss_cold and ff_hot |
| `make noise` | the regulator's .noise estimate at typical |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then the pending list |

In a clean clone, `.ci/run` took 925 s on 8 cores, most of it in the 40 runs of bench top.

RANGE takes 3v3 or 3v8, and ILOAD a current from 0 to 50u. Anything else stops with an error before a simulation starts.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists of the leaf schematics |
| sky130A under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, pytest and matplotlib | measurement and tests |
| signoff | the project's sign-off |

`signoff run signoff/pixelboost.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Pending

`signoff/pending` lists what is not met or not built yet, and CI prints it. In short, the real-number model with `make fit` and `make model`, the control logic with its bench and flow, the drawn pump core, bulk stage and drivers with their configuration of kind analog, the four planted faults and the datasheet are not built. Ripple and efficiency are judged on the schematic until the drawn core is simulated, and the output overshoots after a clock stop.
