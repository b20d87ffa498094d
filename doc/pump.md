# Pump side

The pump side is four leaf schematics. `pb_clkgen` gates the 10 MHz clock with ENG and makes two non-overlapping phases. `pb_drivers` turns each phase pair into four bottom-plate drives. `pb_pump_core` holds the two cross-coupled doubler stages, and `pb_pump_bulk` makes VBULK for the stage 2 PMOS wells. The figures of the sections on the pump bench, the plate gap and the overdrive come from the schematic of the cut before the layout, with estimated wire loads, the larger drivers and the earlier switches (250 um and 120 um of PMOS), run through `signoff sim signoff/pixelboost.toml BENCH --corner X --schematic`. The sections on the switch sizes and the layout give the figures of the drawn cells.

| Cell | Ports | Devices |
|---|---|---|
| pb_clkgen | CLKG ENG PH1 PH2 VIN VSS | 30 MOS of 1.8 V |
| pb_drivers | PH1 PH2 CA1 CB1 CA2 CB2 VIN VSS | 48 MOS of 1.8 V |
| pb_pump_core | VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK VSS | 8 MOS of 5 V, 4 MIM of 22 pF, 2 res_high_po |
| pb_pump_bulk | V1 CA2 CB2 VBULK VIN VSS | 4 MOS of 5 V, 2 MIM of 3.6 pF |

## Design

The clock generator is a two-input NAND and an inverter for the AND of CLKG and ENG, followed by a NOR pair whose feedback runs through four inverters each. Two of these are 2 um long and set the non-overlap. When the gate closes, PH1 rests low and PH2 rests high, so CA1 and CA2 rest low and CB1 and CB2 rest high, which is a complementary state.

Each driver chain has a pull-up path of three inverters from its own phase and a pull-down path of two inverters from the other phase. The output PMOS is on only while its own phase is high and the output NMOS only while the other phase is high, so the non-overlap becomes a short time in which the plate holds its level with both output devices off. Both plates of a stage then move on the same phase edge, one through its pull-up path and the other through its pull-down path, and the sizes of the two paths were chosen so that the edges meet. Stage 2 runs in phase with stage 1 (CA2 with CA1). The core and the bulk stage are symmetric in their two plates, so antiphase is the same circuit with the plates renamed, and in phase lets a stage 1 plate pass its charge through V1 straight into the stage 2 plate that is being recharged.

The switch sizes were traded at ss_cold for VPUMP and at ff_hot for input power, because every switch adds gate and junction capacitance to the top plates and the drivers charge that capacitance on every edge. The NMOS are 14 um, the stage 1 PMOS 120 um and the stage 2 PMOS 60 um, all at L = 0.5 um. An earlier set of 150 um and 40 um of PMOS made start-up of the whole circuit slow at ss_cold in the 3.8 V range, because the stage 2 PMOS worked in saturation while VPUMP rose under load. The set of 250 um and 120 um replaced it together with changes to the regulator (design notes), and gave way to the present one, as the next section describes. The bulk stage carries only well leakage, so its switches are 2 um, and its capacitors are large enough that its crest stays above VPUMP at ff_hot with no load.

## Switch sizes

With the core, the bulk stage and the drivers extracted, the switches' gate and junction capacitance on the top plates was the largest switching loss at ff_hot, so the switches were made smaller and drawn with wider fingers. The runs below use a copy of bench pump with a 0.05 ns step and without the device probes, which extraction renames, at 58 uA. It runs as a bench of a configuration that adds it to `signoff/pixelboost.toml`, through `signoff sim CONFIG BENCH --corner X --at iload=5.8e-5 --samples 0`, with the three drawn cells extracted. VPUMP at ss_cold is the mean from 18 to 20 us of a 20 us copy, by which time it no longer moves, and the input power at ff_hot the mean from 8 to 10 us of the 10 us copy. Each stage 1 PMOS is five fingers, each stage 2 PMOS three and each NMOS one, except in the first row, whose fingers are 10 um.

| Stage 1 PMOS | Stage 2 PMOS | NMOS | VPUMP at ss_cold | Input power at ff_hot |
|---|---|---|---|---|
| 250 um | 120 um | 20 um | 4.4901 V | 501.99 uW |
| 100 um | 60 um | 20 um | 4.4695 V | 457.09 uW |
| 120 um | 60 um | 20 um | 4.4813 V | 461.06 uW |
| 140 um | 60 um | 20 um | 4.4873 V | not run |
| 120 um, chosen | 60 um | 14 um, chosen | 4.4785 V | 456.63 uW |

The stage 1 PMOS sets VPUMP at ss_cold, since it ends each transfer in weak inversion with its body one VIN above its source. Narrower, it also slows VPUMP's approach, and at 100 um VPUMP still rose by 14.4 mV over the last 2 us of the 10 us run. The chosen set settles 8.8 mV below the earlier one and takes 40.9 uW (8.2%) less at ff_hot. In the 10 us run at ss_cold its VPUMP from 8 to 10 us is 4.4804 V against 4.4900 V. Runs of the core's schematic with the earlier layout's wire loads moved VPUMP at ss_cold by under 2 mV as the stage 2 PMOS went from 50 to 80 um, so it is 60 um. The NMOS went to 14 um afterwards, since that saved 4.4 uW for 2.8 mV, which with the present regulator lifts the efficiency at ff_hot above 35% (section Input power by block). The largest gate and MIM voltages of the copy at ff_hot, read then on one plate of each stage, rose from 3.84 and 3.79 V to 3.87 and 3.81 V. With no load at ff_hot, bench pump on the schematics reads 3.96 V from gate to terminal and 3.93 V across a MIM, over both plates of each stage (`signoff sim signoff/pixelboost.toml pump --corner ff_hot --at iload=0 --schematic`), within the 5.5 V and 5.0 V limits.

The whole circuit was run with each set in bench top, through `signoff sim CONFIG top --corner X --samples 0 --at vsel=N -j 1` with the three drawn cells extracted, where vsel 0 selects the 3.3 V range and 1 the 3.8 V range. Start-up at ss_cold in the 3.8 V range, where the 40 um stage 2 PMOS once made it slow, takes 0.9 us longer.

| Figure | Corner and range | Earlier set | Chosen set |
|---|---|---|---|
| eff_pct | ff_hot, 3.3 V | 30.80% | 33.13% |
| pin_noload_mw | ff_hot, 3.3 V | 0.332 mW | 0.293 mW |
| vg_max_v | ff_hot, 3.3 V | 4.326 V | 4.357 V |
| vmim_max_v | ff_hot, 3.3 V | 3.840 V | 3.866 V |
| t90_us | ss_cold, 3.8 V | 10.36 us | 11.25 us |
| ripple_mv | ss_cold, 3.8 V | 0.199 mV | 0.443 mV |
| drift_mv | ss_cold, 3.8 V | 0.167 mV | 0.405 mV |

The drift of VOUT over the ripple window at ss_cold in the 3.8 V range more than doubles, though it stays under the 1 mV of row settling. With the stage 1 PMOS at 140 um it read 0.367 mV, so a wider stage 1 switch did not restore it. At the crossing of slow devices and fast passives in the 3.8 V range (`signoff sim benches/crossings.toml top --corner ss_cold_passives_fast --samples 0 --at vsel=1 -j 1`) the chosen set reads 0.63 mV of drift and 0.65 mV of ripple, against 0.46 and 0.49 mV in the design review's run of the earlier set. The model's VPUMP at 50 uA, row model_headroom, reads 4.471 V at ss_cold (`signoff sim signoff/pixelboost.toml model --corner ss_cold --samples 0 --at reference=0`).

The committed bench pump on the schematics, which hold no wire loads (`signoff sim signoff/pixelboost.toml pump --corner ss_cold,ff_hot --at iload=5.8e-5 --schematic`), reads 4.449 V at ss_cold against 4.472 V, and 409.6 uW at ff_hot against 450.5 uW. Its 0.5 ns step and 10 us run catch VPUMP at ss_cold while it still rises by 16.9 mV over the last 2 us.

## Input power by block

Bench power runs the whole circuit as bench top does at 50 uA in the 3.3 V range, with each block's VIN pin on an ammeter of its own, the current that the filter takes from the core on another, and each branch of pb_ota from VPF read from its device's drain current, all averaged from 35 to 45 us. Every microampere that leaves VPF costs three times VIN at the input through an ideal tripler, so the branches from VPF are given at that cost, and what the drivers and the core take beyond it is the pump's switching loss. The figures come from `signoff sim signoff/pixelboost.toml power --corner tt,ss_cold,ff_hot --samples 0 --at vsel=0`, with pb_pump_core, pb_pump_bulk and pb_drivers extracted and the other blocks from the schematic, in uW. The logic itself runs in Icarus and draws nothing in this run; its three output buffers are at transistor level.

| Share of the input power | ff_hot | tt | ss_cold |
|---|---|---|---|
| load, 50 uA at VOUT | 297.0 | 270.0 | 243.0 |
| divider | 7.6 | 6.2 | 5.0 |
| bleeder | 0.0 | 0.0 | 0.0 |
| first-stage tail (M2) | 12.2 | 9.5 | 7.2 |
| IB diode (M1) and NMOS bias (M3) | 4.4 | 3.5 | 2.8 |
| PG diode (M11) | 5.7 | 5.3 | 4.9 |
| pass current sense and its cascode bias (M12, M56) | 6.3 | 5.7 | 5.2 |
| bleeder source (M15) | 3.0 | 2.4 | 1.9 |
| comparators and their reference (M18, M20, M29, M30, M32, M38) | 6.8 | 5.2 | 4.0 |
| rest of VPF (hold switches, pass current beyond its load, leakage) | 0.3 | -0.1 | 0.0 |
| drivers beyond twice the core (plate parasitics, switch gates, reverse charge) | 109.5 | 72.8 | 54.0 |
| core beyond VIN times the current from VPF | -0.1 | 0.0 | 0.0 |
| bulk stage and filter returns | 0.0 | 0.0 | 0.0 |
| clock generator | 9.4 | 6.5 | 5.0 |
| logic output buffers | 0.5 | 0.3 | 0.3 |
| pb_bias from VIN | 2.9 | 2.1 | 1.5 |
| pb_ota from VIN (R2 and the hold logic) | 3.5 | 3.2 | 2.9 |
| sum | 468.9 | 392.7 | 337.7 |
| input power of the bench | 468.7 | 392.8 | 337.7 |
| efficiency | 35.16% | 41.98% | 48.82% |

The drivers' share splits further in the loss bench (design notes), which feeds each driver chain's predriver and output stage from supplies of their own, at ff_hot and 58 uA (`signoff sim build/loss/loss.toml loss --corner ff_hot`): the predrivers take 10.4 uW, the output stages 87.2 uW beyond twice the core's current, of which 3.9 uW flows while both output devices of a chain conduct, and the clock generator 8.2 uW. The extracted bottom plates, about 173 fF each to VSS, account for about 27 uW of the output stages' share, and the switches' gates and junctions, the top plates' wiring and the charge that flows backwards through the switches during the edges for the rest.

Before the changes that this table guided, the same bench read 535.5 uW and 30.79% at ff_hot: the drivers then took 399.6 uW against 231.2 uW of twice the core, and pb_ota 9.0 uA and the divider 2.8 uA from VPF. The cuts were the smaller pump switches with wider fingers (section Switch sizes), the comparator tails, IB and the NMOS bias of pb_ota (regulator document), and a divider of 2.25 times the resistance. The answer to load steps added R2 (2.8 uW from VIN at ff_hot) and took nothing from VPF at 50 uA.

## Pump bench

The bench `pump` runs the clock generator, drivers, core, bulk stage and filter from a 10 MHz bench clock through 50 ohm with 1 ns edges, with ENG tied to VIN and VIN fed from vdd through 1 ohm. The load at VPUMP steps in between 0.5 and 1 us, because before the pump runs it would pull VPUMP far below ground at the operating point. VPUMP and the VIN current are averaged from 8 to 10 us, and the change from the previous 2 us, printed as `settle_mv`, stays under 2 mV. A run takes about 16 s of CPU. The figures below come from `signoff sim signoff/pixelboost.toml pump --corner tt,ss_cold,ff_hot --at iload=0,5.8e-5,6e-5` on the schematic.

| Corner | iload | vpump_v | iin_ua | pin_uw | v1_v | vbulk_v | ripple_mv | nonoverlap_ns |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 uA | 4.798 | 37.6 | 60.9 | 3.201 | 4.815 | 8 | 3.42 |
| ss_cold | 58 uA | 4.497 | 208.0 | 336.9 | 3.041 | 4.642 | 40 | 3.37 |
| ss_cold | 60 uA | 4.485 | 213.8 | 346.4 | 3.034 | 4.635 | 42 | 3.37 |
| tt | 0 uA | 5.329 | 47.6 | 85.7 | 3.556 | 5.348 | 8 | 2.38 |
| tt | 58 uA | 5.081 | 217.3 | 391.2 | 3.432 | 5.210 | 39 | 2.38 |
| tt | 60 uA | 5.072 | 223.2 | 401.7 | 3.427 | 5.206 | 40 | 2.38 |
| ff_hot | 0 uA | 5.846 | 69.1 | 136.7 | 3.905 | 5.873 | 14 | 1.92 |
| ff_hot | 58 uA | 5.637 | 233.5 | 462.3 | 3.799 | 5.757 | 37 | 1.93 |
| ff_hot | 60 uA | 5.626 | 240.5 | 476.2 | 3.794 | 5.750 | 39 | 1.92 |

At ss_cold and 58 uA VPUMP is 0.30 V above the 4.20 V target, and its ripple is half of the 80 mV budget. At ff_hot and 58 uA the switching loss beyond 3 VIN times the load is 118 uW, just inside the 120 uW budget. The largest voltage across a core MIM and the largest gate-to-terminal voltage of a core switch, read then on one plate of each stage, are 3.91 V and 3.92 V, both at ff_hot with no load.

The two plates of a stage cross below mid-swing, because the falling plate leads the rising one by a fraction of a nanosecond. The crossing levels below are read with a 0.5 ns time step and are approximate.

| Corner, 60 uA | Stage 1 crossing | Stage 2 crossing |
|---|---|---|
| ss_cold | 0.45 V | 0.67 V |
| tt | 0.73 V | 0.74 V |
| ff_hot | 0.97 V | 1.01 V |

## Plate gap

The bench `pump_gap` drives the four bottom plates from two bench pulse sources through 50 ohm, with stage 2 in phase with stage 1 and no clock generator or drivers. With gap 0 the plates of a stage cross at mid-swing, and with a gap both plates rest low for that time after each fall. The input power counts the VIN current and the energy of both plate sources, and `iin_ua` is that power over vdd. Reverse charge is the channel charge per cycle that runs from an output back into a top plate or from a top plate back into an input, summed over the four switches of a stage. The kit reports the channel current without its direction, so the bench takes the direction from the node voltages. The figures come from `signoff sim signoff/pixelboost.toml pump_gap --corner tt,ff_hot --at gap=0,3e-9` at 60 uA.

| Corner | Gap | vpump_v | iin_ua | pin_uw | Reverse charge, stage 1 | Reverse charge, stage 2 |
|---|---|---|---|---|---|---|
| tt | 0 ns | 5.064 | 181.3 | 326.4 | 0.30 pC | 0.71 pC |
| tt | 3 ns | 4.931 | 325.0 | 584.9 | 0.58 pC | 16.64 pC |
| ff_hot | 0 ns | 5.607 | 186.0 | 368.3 | 0.88 pC | 1.71 pC |
| ff_hot | 3 ns | 5.409 | 411.1 | 813.9 | 2.17 pC | 26.50 pC |

A gap of 3 ns at ff_hot costs 446 uW, almost four times the switching budget, nearly all of it backwards through the stage 2 PMOS. Their bodies sit near their sources, so with both plates low they see a full VIN of gate drive backwards from VPUMP. The stage 1 PMOS lose far less because their bodies sit one VIN above their sources. The reverse charge with gap 0 flows during the edges themselves.

## NMOS overdrive

The bench `pump` also prints the threshold and the overdrive of one NMOS and one PMOS of each stage 1 ns before its plate moves, that is at the end of an NMOS recharge and at the end of a PMOS transfer. The threshold is the model's, with its body effect. The overdrive is vgs minus the threshold's magnitude, with the source taken as the lower terminal of an NMOS and the higher of a PMOS.

| Corner ss_cold, 60 uA | Threshold | Overdrive |
|---|---|---|
| Stage 1 NMOS, M1 | 1.255 V | 0.169 V |
| Stage 1 PMOS, M3 | 1.433 V | -0.009 V |
| Stage 2 NMOS, M5 | 1.227 V | 0.196 V |
| Stage 2 PMOS, M7 | 1.155 V | 0.268 V |

The NMOS thresholds come out lower than the design review's estimate of about 1.5 V. The stage 1 PMOS is the weak switch. Its body sits one VIN above its source and it ends each transfer in weak inversion, which leaves V1 about 0.2 V short of twice VIN. The target is still met, so the specified ties stay.

## Layout

The core, the bulk stage and the drivers are drawn by the Magic scripts `layout/pb_pump_core.tcl`, `layout/pb_pump_bulk.tcl` and `layout/pb_drivers.tcl`, which place the kit's device generators and draw wires, wells, taps and guard rings by hand. `make layout` runs them into `build/layout`. Each cell has a configuration of kind analog in `signoff/` with DRC, LVS, extraction of capacitance and one row on the block alone.

| Cell | Size | Area | Row of its own configuration |
|---|---|---|---|
| pb_pump_core | 316.1 um by 198.8 um | 62,837 um2 | pump_core_vpump, VPUMP at 58 uA, at least 4.20 V |
| pb_pump_bulk | 81.7 um by 63.2 um | 5,165 um2 | pump_bulk_crest, VBULK shortfall under V1 plus VIN, at most 50 mV |
| pb_drivers | 47.0 um by 32.0 um | 1,503 um2 | drivers_gap, time both plates of a stage spend below 30% of VIN, at most 0.3 ns |

The two halves of each stage are mirror images about the cell's centre line, and so are the wires from the drivers to the two plates of a stage. Each flying capacitor is twelve kit MIM units with its met3 bottom plate on the driver and its top plate on the switch node. The stage 1 NMOS bodies sit at VSS and the stage 2 NMOS bodies at VIN in their own isolated p-well. The deep n-wells are tied to VIN, which keeps every junction reverse-biased from the first edge of VIN. The PMOS wells WELL1 and WELL2 are separate n-wells, each tied through five res_high_po segments of 40 um. Plate wires carry 6 mA at the peak of a plate edge and are sized for it. The switches stack up the column between the capacitors, stage 1 NMOS, stage 1 PMOS, stage 2 NMOS, stage 2 PMOS and the well resistors, with each stage 1 PMOS in five fingers of 24 um, each stage 2 PMOS in three of 20 um and each NMOS in one of 14 um.

Magic extracts one device for each finger, so the extracted core holds 20 MOS devices against 82 when the switches were fingers of 10 um, and 8 in the schematic (`signoff extract signoff/pb_pump_core.toml`). A 15 us cut of bench top at tt shows what that costs. It is a copy of `benches/top.sp` that stops at 15 us and ends with `rusage all`, run as for the switch sizes with `--corner tt --samples 0 -j 1`, and every run below took about 20,350 time points. Each pair of runs ran side by side while other simulations shared the machine.

| Core in the run | MOS devices of the core | Analysis time |
|---|---|---|
| drawn, earlier switches in fingers of 10 um | 82 | 48.4 and 49.6 s |
| drawn, present switches | 20 | 35.0 and 37.2 s beside the earlier core, 32.5 s beside the schematic |
| schematic, without wire loads | 8 | 30.2 s |

![pb_pump_core](pb_pump_core.png)

Extraction adds the capacitance below, read from the extracted netlist that `signoff extract signoff/pb_pump_core.toml` writes (capacitance only).

| Node | Added capacitance |
|---|---|
| CA1, CB1, to VSS | 172.3 fF each |
| CA2, CB2, to VSS | 174.0 fF each |
| TOP1A, TOP1B | 79.7 and 78.2 fF |
| TOP2A, TOP2B | 60.6 and 62.0 fF |
| V1 | 66.9 fF |
| VPUMP | 37.2 fF |
| VBULK | 1.5 fF |
| WELL1, WELL2 | 81.2 and 49.3 fF |
| across each flying capacitor | about 1.0 pF |

The last row is not a real parasitic. Magic counts the met4 over met3 overlap under each MIM top plate as wire capacitance, about 82 fF for each unit, although the kit's MIM model already holds it. The capacitance stays in the extracted netlist because the sign-off extracts it, and it is listed as a tool fault in the pending list. On the earlier core, a rerun without it gave 4.483 V at ss_cold in bench pump_core against 4.501 V with it. Row pump_core_vpump of the drawn core with 14 um NMOS reads 4.494 V at ss_cold, 5.097 V at tt and 5.648 V at ff_hot (`signoff run signoff/pb_pump_core.toml`).

With the earlier switches, the whole circuit at 50 uA, before and after extraction, from bench top in `signoff sim signoff/pixelboost.toml top --schematic --corner tt,ss_cold,ff_hot --samples 0` (the three cells from their schematics, which hold no wire loads) and in `signoff run signoff/pixelboost.toml` (the three cells extracted):

| Corner | Efficiency at 3.3 V, schematic | Efficiency at 3.3 V, extracted | Ripple at 3.3 V, schematic | Ripple at 3.3 V, extracted | Ripple at 3.8 V, schematic | Ripple at 3.8 V, extracted |
|---|---|---|---|---|---|---|
| tt | 41.81% | 37.44% | 0.04 mV | 0.04 mV | 0.16 mV | 0.15 mV |
| ss_cold | 48.42% | 43.91% | 0.05 mV | 0.05 mV | 0.24 mV | 0.17 mV |
| ff_hot | 35.71% | 30.48% | 0.05 mV | 0.05 mV | 0.37 mV | 0.36 mV |

Extraction costs 4.4 to 5.2 points of efficiency, since the drivers charge the plates' capacitance to VSS on every edge and the core's switch nodes carry their wiring. The ripple changes little, because the filter and the regulator remove most of it, and its larger figures at 3.8 V are the drift of VOUT through the window.

The drivers add 12.7 fF to each plate and about 15.8 fF to PH1 and PH2. The loss bench (design notes) found the switch capacitance of the core the largest loss at ff_hot, about 69 uW, and the drivers' output stages were made smaller and slower to turn on before they were drawn, which brought the switching loss at ff_hot and 58 uA from 122.7 to 103.0 uW (schematic, 0.02 ns step).

Bench top runs with a time step of up to 1 ns, which reads the efficiency about half a point low. At ff_hot in the 3.3 V range with the drivers extracted it gave 30.58% against 31.18% with a 0.1 ns step (runs of a copy of bench top with the step changed), in an earlier cut of the regulator. The row judges the bench as it runs in CI.
