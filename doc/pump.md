# Pump side

The pump side is four leaf schematics. `pb_clkgen` gates the 10 MHz clock with ENG and BIASOK and makes two non-overlapping phases. `pb_drivers` turns each phase pair into four bottom-plate drives. `pb_pump_core` holds the two cross-coupled doubler stages, and `pb_pump_bulk` makes VBULK for the stage 2 PMOS wells. All figures below are from the schematic, with the estimated wire loads, run through `signoff sim signoff/pixelboost.toml BENCH --corner X --schematic`.

| Cell | Ports | Devices |
|---|---|---|
| pb_clkgen | CLKG ENG BIASOK PH1 PH2 VIN VSS | 32 MOS of 1.8 V |
| pb_drivers | PH1 PH2 CA1 CB1 CA2 CB2 VIN VSS | 48 MOS of 1.8 V |
| pb_pump_core | VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK VSS | 8 MOS of 5 V, 4 MIM of 22 pF, 2 res_high_po |
| pb_pump_bulk | V1 CA2 CB2 VBULK VIN VSS | 4 MOS of 5 V, 2 MIM of 3.6 pF |

## Design

The clock generator is a three-input NAND and an inverter for the AND of CLKG, ENG and BIASOK, followed by a NOR pair whose feedback runs through four inverters each. Two of these are 2 um long and set the non-overlap. When the gate closes, PH1 rests low and PH2 rests high, so CA1 and CA2 rest low and CB1 and CB2 rest high, which is a complementary state.

Each driver chain has a pull-up path of three inverters from its own phase and a pull-down path of two inverters from the other phase. The output PMOS is on only while its own phase is high and the output NMOS only while the other phase is high, so the non-overlap becomes a short time in which the plate holds its level with both output devices off. Both plates of a stage then move on the same phase edge, one through its pull-up path and the other through its pull-down path, and the sizes of the two paths were chosen so that the edges meet. Stage 2 runs in phase with stage 1 (CA2 with CA1). The core and the bulk stage are symmetric in their two plates, so antiphase is the same circuit with the plates renamed, and in phase lets a stage 1 plate pass its charge through V1 straight into the stage 2 plate that is being recharged.

The switch sizes were traded at ss_cold for VPUMP and at ff_hot for input power, because every switch adds gate and junction capacitance to the top plates and the drivers charge that capacitance on every edge. In exploratory runs, going from 20 to 30 um of NMOS, 150 to 200 um of stage 1 PMOS and 40 to 60 um of stage 2 PMOS raised VPUMP at ss_cold by about 10 mV and the VIN current at ff_hot by about 8 uA, so the smaller set was kept. The bulk stage carries only well leakage, so its switches are 2 um, and its capacitors are large enough that its crest stays above VPUMP at ff_hot with no load.

## Pump bench

The bench `pump` runs the clock generator, drivers, core, bulk stage and filter from a 10 MHz bench clock through 50 ohm with 1 ns edges, with ENG and BIASOK tied to VIN and VIN fed from vdd through 1 ohm. The load at VPUMP steps in between 0.5 and 1 us, because before the pump runs it would pull VPUMP far below ground at the operating point. VPUMP and the VIN current are averaged from 8 to 10 us. The change from the previous 2 us is printed as `settle_mv` and stays under 4 mV. A run takes about 16 s of CPU.

| Corner | iload | vpump_v | iin_ua | pin_uw | v1_v | vbulk_v | ripple_mv | nonoverlap_ns |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 4.824 | 27.6 | 44.8 | 3.216 | 4.828 | | |
| ss_cold | 50 uA | 4.547 | 175.8 | 284.8 | 3.069 | 4.673 | 27 | |
| ss_cold | 58 uA | 4.495 | 199.5 | 323.2 | 3.040 | 4.642 | | |
| ss_cold | 60 uA | 4.481 | 205.5 | 332.8 | 3.032 | 4.634 | | 3.37 |
| tt | 0 | 5.361 | 33.6 | 60.5 | 3.573 | 5.365 | | |
| tt | 60 uA | 5.089 | 211.4 | 380.5 | 3.438 | 5.219 | | 2.37 |
| ff_hot | 0 | 5.896 | 45.1 | 89.3 | 3.929 | 5.901 | | |
| ff_hot | 50 uA | 5.696 | 192.9 | 381.9 | 3.832 | 5.793 | 28 | |
| ff_hot | 58 uA | 5.664 | 216.5 | 428.7 | 3.816 | 5.776 | | |
| ff_hot | 60 uA | 5.656 | 222.5 | 440.5 | 3.812 | 5.772 | | 1.93 |

At ss_cold and 58 uA VPUMP is 0.29 V above the 4.20 V target. The output resistance there is 5.7 kohm, above the budget's 5 kohm, but the open-circuit voltage is well above the budget's 4.5 V, so the headroom holds. The ripple budget at VPUMP is 80 mV. At ff_hot and 58 uA the switching loss beyond 3 VIN times the load is 84 uW, against a budget of 120 uW. The largest gate-to-body or gate-to-output voltage of a core switch over the whole run is 3.98 V, and the largest voltage across a core MIM is 3.93 V, both at ff_hot with no load.

The two plates of a stage cross below mid-swing, because the falling plate leads the rising one by a fraction of a nanosecond. The crossing levels below are read with a 0.5 ns time step and are approximate.

| Corner | Stage 1 crossing | Stage 2 crossing |
|---|---|---|
| ss_cold | 0.62 V | 0.74 V |
| tt | 0.77 V | 0.81 V |
| ff_hot | 1.01 V | 1.01 V |

## Plate gap

The bench `pump_gap` drives the four bottom plates from two bench pulse sources through 50 ohm, with stage 2 in phase with stage 1 and no clock generator or drivers. With gap 0 the plates of a stage cross at mid-swing, and with a gap both plates rest low for that time after each fall. The input power counts the VIN current and the energy of both plate sources, and `iin_ua` is that power over vdd. Reverse charge is the channel charge per cycle that runs from an output back into a top plate or from a top plate back into an input, summed over the four switches of a stage. The kit reports the channel current without its direction, so the bench takes the direction from the node voltages.

| Corner | Gap | vpump_v | iin_ua | pin_uw | Reverse charge, stage 1 | Reverse charge, stage 2 |
|---|---|---|---|---|---|---|
| tt | 0 | 5.086 | 180.2 | 324.4 | 0.23 pC | 0.26 pC |
| tt | 3 ns | 4.986 | 260.4 | 468.6 | 0.40 pC | 9.04 pC |
| ff_hot | 0 | 5.639 | 183.4 | 363.1 | 0.80 pC | 0.85 pC |
| ff_hot | 3 ns | 5.493 | 312.0 | 617.8 | 1.35 pC | 14.90 pC |

A gap of 3 ns at ff_hot costs 255 uW, more than twice the switching budget, almost all of it through the stage 2 PMOS. Their bodies sit near their sources, so with both plates low they see a full VIN of gate drive backwards from VPUMP. The stage 1 PMOS lose far less because their bodies sit one VIN above their sources. The reverse charge with gap 0 flows during the edges themselves.

## NMOS overdrive

The bench `pump` also prints the threshold and the overdrive of one NMOS and one PMOS of each stage 1 ns before its plate moves, that is at the end of an NMOS recharge and at the end of a PMOS transfer. The threshold is the model's, with its body effect. The overdrive is vgs minus the threshold's magnitude, with the source taken as the lower terminal of an NMOS and the higher of a PMOS.

| Corner ss_cold, 60 uA | Threshold | Overdrive |
|---|---|---|
| Stage 1 NMOS, M1 | 1.255 V | 0.176 V |
| Stage 1 PMOS, M3 | 1.432 V | 0.000 V |
| Stage 2 NMOS, M5 | 1.228 V | 0.187 V |
| Stage 2 PMOS, M7 | 1.155 V | 0.260 V |

The NMOS thresholds come out lower than the design review's estimate of about 1.5 V. The stage 1 PMOS is the weak switch. Its body sits one VIN above its source and it ends each transfer in weak inversion, which leaves V1 about 0.2 V short of twice VIN. The target is still met, so the specified ties stay.

