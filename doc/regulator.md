# Regulator

The regulator is a PMOS low-dropout stage fed from VPF. A two-stage OTA on 5 V devices drives the gate of the pass device through a diode-connected PMOS at PG, which the pass device mirrors 50 to 1. The compensation capacitor Cc returns from VOUT to the diode of the first-stage mirror. A series RC from the first-stage output to VSS keeps the loop through Cc stable. A bleeder draws current from VOUT at light load and fades out as the pass current rises. Three comparators of one form watch the loop: a slew boost while FB is below VREF, a release while FB is above it, and a windup detector at the second stage's current limit. While the pump is disabled the regulator holds a defined state. pb_bias mirrors the 1 uA bench current into the OTA and raises BIASOK. The pump enable ENG comes from pb_ctrl.

## Cells

| cell | ports | content |
|---|---|---|
| pb_ota | VREF FB ENG PG VOUT VPF VIN IB VSS | PMOS pair (W 6, L 8) with a 2 uA tail, NMOS mirror (W 16, L 8), Cc of about 8.2 pF, damping of 90 kohm and 14 pF, second stage with cascode at VIN, a feed of 1 to 2 uA from VIN and a limit of about 4.5 uA, PG diode, bleeder, boost, release and windup comparators, hold switches |
| pb_pass | PG VPF VOUT | pfet_g5v0d10v5, 50 fingers of W 2, L 1 |
| pb_divider | VOUT FB RSEL VSS | 143 res_high_po units of about 20.7 kohm (W 1.41, L 86.6), switch at the bottom, feed-forward capacitor of about 0.8 pF |
| pb_bias | IBIAS VREF IB BIASOK VIN VPF VSS | NMOS mirror, bias and reference detectors, NOR at VIN |

pb_bias leaves VPF unconnected in this cut. IB is a current of about 0.5 uA, half of IBIAS, that pb_bias sinks from a PMOS diode in pb_ota. ENG comes from pb_ctrl, which synchronises EN and BIASOK to CLK. It enables the phase generator and the regulator together.

The bleeder current is set by a current subtraction. A one-finger copy of the pass device feeds a mirror that takes 0.8 times its current away from a 0.5 uA source, and the remainder is mirrored 62.5 times into the bleeder, so that the bleeder falls by about 1 uA for each microampere of pass current and is off above about 30 uA. The bleeder therefore falls linearly with the pass current until it reaches zero. Nothing in the path feeds back positively, so the turn-off has no hysteresis. The copy has a PMOS cascode whose gate sits about 2 V under VPF, so that its drain stays near VPF while PG is held there.

The second stage carries at most about 4.5 uA, set by a copy of the NMOS bias in its source, of which 1 to 2 uA come from R2. In dropout the pass device therefore draws at most about 150 uA, which the pump can deliver at ss_cold while VPUMP still rises.

## Comparators

Each comparator is a PMOS pair with a 0.27 uA tail whose one branch works against a sink of part of that tail (0.56 in the boost and release, 0.44 in the windup detector) and overflows into a diode. The sinks are copies of one reference branch, nine units of which carry a copy of the tails, so the thresholds track over the corners.

| Comparator | Inputs | Threshold | Action |
|---|---|---|---|
| boost | FB against VREF | FB about 1.5% below VREF | up to 13 uA of extra tail, up to 1.7 uA taken from the mirror diode, bleeder off |
| release | VREF against FB | FB about 1.5% above VREF | up to 5 uA taken from the first-stage output, which turns the pass device off and the bleeder fully on |
| windup | the limit node against VSS | limit node near 60 mV, where the second stage runs out of current | clamps the first-stage output and turns the boost off |

The release ends a RANGE step down and an overshoot, so VOUT does not wait for the divider and the bleeder to discharge 200 pF. The windup detector keeps the first stage and its damping capacitor off the rail while the pass device is in dropout, which a held clock or a collapsing VPUMP causes.

## Hold

While ENG is low, PG is pulled to VPF through a level-shifted switch, so the pass device is off. The first-stage output and the damping node are held at VSS, the bleeder and the boost are off. When ENG rises the loop starts from the same state as at power-up, and the boost brings FB up. The hold switch at PG has an NMOS cascode at VIN, so that VPF never reaches its logic.

## Load steps

A sensor steps the load between 0 and 50 uA on every row with edges of about 100 ns, and VOUT must stay within 3% of target. The loop crosses near 40 kHz, so the answer within the first microsecond comes from the path through the damping resistor. A falling VOUT pulls current out of the mirror diode through Cc, and the first stage's own current follows FB. Both reach the second stage's gate through R1 at once, as a voltage of up to about 0.1 V, before C2 has moved. M9 then needs to change its current by less than a factor of 2, since R2 feeds it 1 to 2 uA from VIN beside the PG diode's current: with no load the pass device carries about 17 uA, and 1/50 of that alone would have had to triple. R2 connects VIN to the cascode node, whose level is VIN less the Vgs of M10, so its current does not follow VIN. The bleeder, whose gain is 1, lets go of its 15 uA over the same microsecond.

Bench step runs the regulator alone, with VPUMP from 3 VIN behind 5 kohm, through a step from no load to 50 uA, its release and a second step, and bench events runs the whole circuit through the same steps in both ranges (part 1). The figures below come from `signoff sim signoff/pixelboost.toml step --corner tt,ss_cold,ff_hot --samples 0` on the schematic, in percent of target.

| Corner | Range | Dip after the step | Peak after the release |
|---|---|---|---|
| tt | 3.3 V | 1.83 | 1.89 |
| tt | 3.8 V | 1.69 | 1.63 |
| ss_cold | 3.3 V | 1.46 | 1.64 |
| ss_cold | 3.8 V | 1.38 | 1.45 |
| ff_hot | 3.3 V | 2.22 | 2.06 |
| ff_hot | 3.8 V | 2.02 | 1.75 |

The same bench on the regulator before these changes read dips of 2.98 to 3.84% and peaks of 2.68 to 3.72%. The design notes give the trials on the way, including the capacitor into the second stage that the plan proposed, which helped little.

## Results

All figures in this section come from the run of `signoff run signoff/pixelboost.toml` that CI made on commit 0ae30e4, with pb_pump_core, pb_pump_bulk and pb_drivers extracted and the regulator's cells from the schematic. In the loop and noise benches the pump is frozen with its clock held low and VPUMP is held at its estimated loaded level through 1 GH. The gain margin is the attenuation at 1 GHz because the phase does not reach -180 deg below it.

| Corner | Range | Load (uA) | pm_deg | fc_khz | gm_db | pm_inner_deg | fc_inner_khz | ibleed_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V | 0 | 93.0 | 44.9 | 17.6 | 74.3 | 928 | 15.9 |
| tt | 3.3 V | 5 | 93.1 | 44.9 | 17.6 | 73.8 | 946 | 13.2 |
| tt | 3.3 V | 10 | 93.2 | 44.9 | 17.6 | 73.1 | 949 | 10.5 |
| tt | 3.3 V | 15 | 93.3 | 44.8 | 17.6 | 72.1 | 930 | 7.9 |
| tt | 3.3 V | 50 | 90.2 | 42.3 | 17.6 | 105.6 | 535 | 0.0 |
| tt | 3.8 V | 0 | 94.6 | 39.6 | 17.6 | 74.2 | 930 | 15.6 |
| tt | 3.8 V | 5 | 94.7 | 39.6 | 17.6 | 73.6 | 945 | 12.9 |
| tt | 3.8 V | 10 | 94.8 | 39.6 | 17.6 | 72.7 | 944 | 10.1 |
| tt | 3.8 V | 15 | 94.9 | 39.5 | 17.6 | 71.7 | 917 | 7.4 |
| tt | 3.8 V | 50 | 91.9 | 37.0 | 17.6 | 106.7 | 517 | 0.0 |
| ss_cold | 3.3 V | 0 | 95.1 | 51.2 | 16.6 | 59.0 | 1393 | 15.5 |
| ss_cold | 3.3 V | 5 | 95.2 | 51.2 | 16.6 | 58.6 | 1387 | 12.5 |
| ss_cold | 3.3 V | 10 | 95.3 | 51.2 | 16.6 | 58.5 | 1346 | 9.6 |
| ss_cold | 3.3 V | 15 | 95.3 | 51.1 | 16.6 | 59.3 | 1250 | 6.6 |
| ss_cold | 3.3 V | 50 | 91.6 | 48.0 | 16.6 | 104.4 | 716 | 0.0 |
| ss_cold | 3.8 V | 0 | 96.5 | 45.2 | 16.6 | 58.5 | 1390 | 15.0 |
| ss_cold | 3.8 V | 5 | 96.6 | 45.1 | 16.6 | 58.1 | 1376 | 12.0 |
| ss_cold | 3.8 V | 10 | 96.7 | 45.1 | 16.6 | 58.0 | 1321 | 8.9 |
| ss_cold | 3.8 V | 15 | 96.7 | 45.1 | 16.6 | 59.3 | 1203 | 5.9 |
| ss_cold | 3.8 V | 50 | 93.3 | 41.6 | 16.6 | 106.3 | 680 | 0.0 |
| ff_hot | 3.3 V | 0 | 92.0 | 41.7 | 18.5 | 84.2 | 646 | 16.9 |
| ff_hot | 3.3 V | 5 | 92.2 | 41.7 | 18.5 | 83.9 | 666 | 14.4 |
| ff_hot | 3.3 V | 10 | 92.4 | 41.6 | 18.5 | 83.3 | 679 | 11.9 |
| ff_hot | 3.3 V | 15 | 92.5 | 41.6 | 18.5 | 82.4 | 684 | 9.5 |
| ff_hot | 3.3 V | 50 | 89.7 | 38.9 | 18.5 | 106.3 | 413 | 0.0 |
| ff_hot | 3.8 V | 0 | 93.6 | 36.7 | 18.5 | 84.3 | 649 | 16.7 |
| ff_hot | 3.8 V | 5 | 93.8 | 36.7 | 18.5 | 83.9 | 667 | 14.1 |
| ff_hot | 3.8 V | 10 | 94.0 | 36.6 | 18.5 | 83.3 | 679 | 11.6 |
| ff_hot | 3.8 V | 15 | 94.0 | 36.6 | 18.5 | 82.2 | 681 | 9.1 |
| ff_hot | 3.8 V | 50 | 91.4 | 34.1 | 18.5 | 107.2 | 402 | 0.0 |

Output noise in uV rms from 10 Hz to 1 MHz, an estimate from .noise:

| Corner | 3.3 V, 0 uA | 3.8 V, 0 uA | 3.3 V, 50 uA | 3.8 V, 50 uA |
|---|---|---|---|---|
| tt | 166 | 172 | 176 | 182 |
| ss_cold | 154 | 160 | 163 | 168 |
| ff_hot | 173 | 179 | 183 | 189 |

The first-stage input pair works in moderate inversion at 1 uA a side, which keeps its gm high for its current. Cc of about 8.2 pF keeps the crossover within 30 to 60 kHz at every condition and lets the first stage slew Cc quickly when the pass device leaves dropout at the end of start-up (design notes). The noise row holds with its largest figure, 189 uV, at ff_hot in the 3.8 V range at 50 uA. The phase margin is at least 89.7 deg and the margin of the loop through Cc at least 58.0 deg, at ss_cold in the 3.8 V range at 10 uA, where the bleeder's path still lies inside that loop.

## Noise by source

`make noise-split` runs bench noise with ngspice's summary of each device (schematic, .noise estimate) at ff_hot in the 3.8 V range at 50 and 0 uA, and at tt and ss_cold in the 3.8 V range at no load. It is not part of CI. `python3 -m pixelboost.noise_split` adds each device's power from 10 Hz to 1 MHz into its group, and the powers of all devices add up to the bench's total within 0.1%. Each cell gives the group's noise in uV rms and its share of the total power. The worst case of the twelve conditions of bench noise is ff_hot, 3.8 V, 50 uA.

| Source | ff_hot, 3.8 V, 50 uA | ff_hot, 3.8 V, 0 uA | tt, 3.8 V, 0 uA | ss_cold, 3.8 V, 0 uA |
|---|---|---|---|---|
| input pair | 47.2 (6.3%) | 48.5 (7.7%) | 46.6 (7.7%) | 43.3 (7.8%) |
| first-stage mirror | 106.1 (31.8%) | 110.3 (39.6%) | 109.2 (42.5%) | 105.1 (45.8%) |
| tail | 11.8 (0.4%) | 15.0 (0.7%) | 14.1 (0.7%) | 12.2 (0.6%) |
| damping resistor | 28.5 (2.3%) | 34.9 (4.0%) | 32.9 (3.9%) | 29.5 (3.6%) |
| second stage | 47.4 (6.4%) | 57.3 (10.7%) | 46.7 (7.8%) | 36.3 (5.5%) |
| PG diode and pass device | 31.8 (2.9%) | 26.6 (2.3%) | 20.9 (1.6%) | 15.7 (1.0%) |
| bleeder | 0.1 (0.0%) | 44.9 (6.6%) | 37.4 (5.0%) | 29.7 (3.7%) |
| comparators | 6.9 (0.1%) | 7.2 (0.2%) | 2.0 (0.0%) | 2.2 (0.0%) |
| hold switches | 0.7 (0.0%) | 0.9 (0.0%) | 0.4 (0.0%) | 0.3 (0.0%) |
| divider resistors | 57.4 (9.3%) | 58.4 (11.1%) | 57.9 (12.0%) | 57.5 (13.7%) |
| range switch | 0.6 (0.0%) | 0.6 (0.0%) | 0.6 (0.0%) | 0.6 (0.0%) |
| bias | 119.7 (40.5%) | 72.7 (17.2%) | 72.7 (18.8%) | 66.5 (18.3%) |
| filter resistor | 0.1 (0.0%) | 0.1 (0.0%) | 0.0 (0.0%) | 0.0 (0.0%) |
| pump | 0.6 (0.0%) | 0.5 (0.0%) | 0.0 (0.0%) | 0.0 (0.0%) |
| rest | 0.0 (0.0%) | 0.0 (0.0%) | 0.0 (0.0%) | 0.0 (0.0%) |
| total | 188.1 | 175.2 | 167.4 | 155.3 |

| Group | Devices |
|---|---|
| input pair | pb_ota M5, M6 |
| first-stage mirror | pb_ota M7, M8 |
| tail | pb_ota M2 |
| damping resistor | pb_ota R1 |
| second stage | pb_ota M9, its cascode M10, its limit M27 and its feed R2 |
| PG diode and pass device | pb_ota M11, pb_pass M1 |
| bleeder | pb_ota M12 to M17 and M55 to M58, the sense copy, its cascode, the subtraction and the bleeder |
| comparators | pb_ota M18 to M26 and M28 to M44 |
| hold switches | pb_ota M45 to M54 |
| divider resistors | the 143 units of pb_divider |
| range switch | pb_divider M1 |
| bias | pb_bias, and pb_ota M1, M3 and M4 |
| filter resistor | pb_filter R1 |
| pump | the rest of the frozen pump |
| rest | the bench's source resistors |

The bleeder's gain of 1 took most of its noise away at no load, where it had been 27% of the power, and the worst case moved to 50 uA. There the bias makes 40% of the power: IB's noise reaches the NMOS bias diode M4, whose voltage sets the triode resistance of the limit device M27 in the second stage's source, and so reaches PG through M9. The first-stage mirror makes most of the rest. The stretch row of 150 uV needs about a third of the power at the worst case removed. The three attempts on it (design notes) were a larger IBIAS mirror in pb_bias (182 uV), the NMOS bias at four times its current (223 uV) and the NMOS bias from a resistor from VIN (162 uV, with the limit current then moving by a factor of 3 with VIN and corner), and none is kept.

The res_high_po units make thermal noise, and the kit's model gives them no flicker term. No resistor reads zero noise, and no device reads a negative power at these four conditions. The range switch, a fully-on nfet_g5v0d10v5, adds 0.6 uV of positive power, so these figures show no sign of the kit's negative thermal noise for such switches.

## BIASOK level

Bench `biasok` sweeps VREF from 0 to 1.2 V in steps of 5 mV and prints `vref_biasok_v`, the level at which BIASOK crosses half of VIN. It holds pb_bias alone, fed through the source impedances of the loop bench, with its IB drawn by a copy of the bias diode of pb_ota. The level depends on neither load nor range, so the bench runs once per corner. The figures come from `signoff sim signoff/pixelboost.toml biasok --corner tt,ss_cold,ff_hot --samples 0` on the schematic.

| Corner | vref_biasok_v |
|---|---|
| tt | 0.923 V |
| ss_cold | 0.993 V |
| ff_hot | 0.857 V |

## Mode changes

Bench `events` runs the whole circuit through every mode change and load step at every corner, in two runs that its parameter `part` selects. Part 0 holds EN off and on, a held clock and RANGE down at 50 uA, and part 1 steps the load from 50 uA to 0 and back with 100 ns edges in the 3.3 V range, then steps RANGE up and steps the load again in the 3.8 V range. Each event is timed from its end. The peak is the largest excursion above target, and after a RANGE step it is taken against the new target once VOUT has first crossed it. After a load step the dip below target is given too, up to the next event. The figures come from the same run of `signoff run signoff/pixelboost.toml`, one run for each corner and part, with pb_pump_core, pb_pump_bulk and pb_drivers extracted.

| Corner | Part | Event | Dip below target | Peak above target | Within 3% after | Within 1% after |
|---|---|---|---|---|---|---|
| tt | 0 | EN high again |  | none | 5.93 us | 8.88 us |
| tt | 0 | first clock edge after the hold |  | 0.03% | 4.22 us | 5.66 us |
| tt | 0 | RANGE to 3.3 V |  | none | 3.53 us | 6.62 us |
| tt | 1 | load released, 3.3 V | 0.10% | 1.98% | 0.00 us | 4.09 us |
| tt | 1 | load restored, 3.3 V | 1.79% | none | 0.00 us | 4.89 us |
| tt | 1 | RANGE to 3.8 V |  | none | 4.04 us | 7.28 us |
| tt | 1 | load released, 3.8 V | 0.12% | 1.60% | 0.00 us | 4.06 us |
| tt | 1 | load restored, 3.8 V | 1.62% | none | 0.00 us | 5.15 us |
| ss_cold | 0 | EN high again |  | 0.26% | 6.17 us | 7.35 us |
| ss_cold | 0 | first clock edge after the hold |  | none | 7.81 us | 9.44 us |
| ss_cold | 0 | RANGE to 3.3 V |  | none | 4.67 us | 6.39 us |
| ss_cold | 1 | load released, 3.3 V | 0.11% | 1.81% | 0.00 us | 3.53 us |
| ss_cold | 1 | load restored, 3.3 V | 1.45% | none | 0.00 us | 4.14 us |
| ss_cold | 1 | RANGE to 3.8 V |  | none | 3.66 us | 5.85 us |
| ss_cold | 1 | load released, 3.8 V | 0.09% | 1.49% | 0.00 us | 3.28 us |
| ss_cold | 1 | load restored, 3.8 V | 1.36% | none | 0.00 us | 4.31 us |
| ff_hot | 0 | EN high again |  | none | 6.48 us | 11.01 us |
| ff_hot | 0 | first clock edge after the hold |  | 0.77% | 2.99 us | 3.83 us |
| ff_hot | 0 | RANGE to 3.3 V |  | none | 3.92 us | 7.07 us |
| ff_hot | 1 | load released, 3.3 V | 0.12% | 2.15% | 0.00 us | 4.27 us |
| ff_hot | 1 | load restored, 3.3 V | 2.17% | none | 0.00 us | 5.55 us |
| ff_hot | 1 | RANGE to 3.8 V |  | none | 4.43 us | 9.20 us |
| ff_hot | 1 | load released, 3.8 V | 0.29% | 1.63% | 0.00 us | 4.27 us |
| ff_hot | 1 | load restored, 3.8 V | 1.93% | none | 0.00 us | 5.90 us |

The largest peak is 2.15% after the load release at ff_hot in the 3.3 V range, and the longest return within 3% is 7.81 us after the held clock at ss_cold. The 1% times reach 11.01 us, which a loop crossing near 40 kHz does not beat. Every load step stays within 3% of target: the restores dip VOUT by 1.44 to 2.17% and the releases lift it by 1.49 to 2.15% (row events_load_band).

## Cases

### Loop through Cc

In an earlier cut with a 1 uA tail, removing R1 and C2 from pb_ota made the loop through Cc cross at 2.6 to 4.0 MHz with a phase margin of -28 to -100 deg over the three corners, both ranges and both loads, while the main loop still read 97 to 99 deg. Above gm/Cc of the mirror diode the capacitor acts as a resistor, and the first-stage output and VOUT form two integrators in that loop. R1 makes the first-stage output resistive from about 160 kHz, which leaves one integrator. The row inner_margin holds that loop at 45 deg.

### Bleeder

The bleeder falls linearly with load and is off at 50 uA. The loop bench solves each load on its own and so does not prove the absence of hysteresis. That rests on the circuit, which has no positive feedback in the bleeder path, and on the light bench, which steps the load through 5, 10 and 15 uA in one run.

## Open problems

- The quiescent current from VPF in the loop bench includes the frozen pump's leakage, which reaches about 84 uA at ff_hot with no load. The running circuit's no-load input power is a row of bench top.
- Noise meets 300 uV but not the 150 uV stretch. At its worst case, 50 uA, the bias and the first-stage mirror make most of it (noise by source).
- VOUT drifts 0.80 mV over the ripple window at ss_cold in the 3.8 V range, against the 1 mV of row settling, since the regulator leaves dropout at the end of start-up at about 20 us there.
