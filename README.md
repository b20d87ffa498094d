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

RESULTS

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

Each leaf block is one xschem schematic in `cells/`, with the reason for each size written beside the device. The assembly `pb_top` in `spice/pb_top.spice` is hand-written SPICE, and EN and RANGE reach `pb_clkgen` and `pb_divider` directly until the control logic lands. The pump is described in `doc/pump.md`, the regulator in `doc/regulator.md`, the measurement of the whole-circuit bench in `doc/measurement.md`, the findings of the plan's review in `doc/design_review.rst` and the design failures met in `doc/design_notes.md`.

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

PENDING
