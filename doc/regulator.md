# Regulator

The regulator is a PMOS low-dropout stage fed from VPF. A two-stage OTA on 5 V devices drives the gate of the pass device through a diode-connected PMOS at PG, which the pass device mirrors 50 to 1. The compensation capacitor Cc returns from VOUT to the diode of the first-stage mirror. A series RC from the first-stage output to VSS keeps the loop through Cc stable. A bleeder draws current from VOUT at light load and fades out as the pass current rises. Three comparators of one form watch the loop: a slew boost while FB is below VREF, a release while FB is above it, and a windup detector at the second stage's current limit. While the pump is disabled the regulator holds a defined state. pb_bias mirrors the 1 uA bench current into the OTA, raises BIASOK and makes the pump enable ENG.

## Cells

| cell | ports | content |
|---|---|---|
| pb_ota | VREF FB ENG PG VOUT VPF VIN IB VSS | PMOS pair (W 8, L 8) with a 2 uA tail, NMOS mirror (W 16, L 8), Cc of about 11 pF, damping of 50 kohm and 20 pF, second stage with cascode at VIN and a 3 uA limit, PG diode, bleeder, boost, release and windup comparators, hold switches |
| pb_pass | PG VPF VOUT | pfet_g5v0d10v5, 50 fingers of W 2, L 1 |
| pb_divider | VOUT FB RSEL VSS | 143 res_high_po units of about 9.2 kohm (W 1.41, L 38.5), switch at the bottom, feed-forward capacitor of about 0.8 pF |
| pb_bias | IBIAS VREF EN IB BIASOK ENG VIN VPF VSS | NMOS mirror, bias and reference detectors, NOR and NAND at VIN |

pb_bias leaves VPF unconnected in this cut. IB is a current of about 1 uA that pb_bias sinks from a PMOS diode in pb_ota. ENG is the AND of EN and BIASOK at VIN level. It enables the phase generator and the regulator together, and the control logic will deliver it once it lands.

The bleeder current is set by a current subtraction. A one-finger copy of the pass device feeds a mirror that takes 1.25 times its current away from a 0.5 uA source, and the remainder is mirrored 80 times into the bleeder. The bleeder therefore falls linearly with the pass current until it reaches zero. Nothing in the path feeds back positively, so the turn-off has no hysteresis. The copy has a PMOS cascode whose gate sits about 2 V under VPF, so that its drain stays near VPF while PG is held there.

The second stage carries at most 3 uA, set by a copy of the NMOS bias in its source. In dropout the pass device therefore draws at most about 150 uA, which the pump can deliver at ss_cold while VPUMP still rises.

## Comparators

Each comparator is a PMOS pair with a 0.55 uA tail whose one branch works against a sink of part of that tail (0.56 in the boost and release, 0.44 in the windup detector) and overflows into a diode. The sinks are copies of one reference branch, nine units of which carry a copy of the tails, so the thresholds track over the corners.

| Comparator | Inputs | Threshold | Action |
|---|---|---|---|
| boost | FB against VREF | FB about 1.5% below VREF | up to 13 uA of extra tail, up to 3 uA taken from the mirror diode, bleeder off |
| release | VREF against FB | FB about 1.5% above VREF | up to 9 uA taken from the first-stage output, which turns the pass device off and the bleeder fully on |
| windup | the limit node against VSS | limit node near 60 mV, where the second stage runs out of current | clamps the first-stage output and turns the boost off |

The release answers a load release within about a microsecond, so VOUT no longer waits for the divider and the bleeder to discharge 200 pF. The windup detector keeps the first stage and its damping capacitor off the rail while the pass device is in dropout, which a held clock or a collapsing VPUMP causes.

## Hold

While ENG is low, PG is pulled to VPF through a level-shifted switch, so the pass device is off. The first-stage output and the damping node are held at VSS, the bleeder and the boost are off. When ENG rises the loop starts from the same state as at power-up, and the boost brings FB up. The hold switch at PG has an NMOS cascode at VIN, so that VPF never reaches its logic.

## Results

All figures in this section come from `signoff sim signoff/pixelboost.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`, with pb_pump_core, pb_pump_bulk and pb_drivers extracted and the regulator's cells from the schematic. In the loop and noise benches the pump is frozen with its clock held low and VPUMP is held at its estimated loaded level through 1 GH. The gain margin is the attenuation at 1 GHz because the phase does not reach -180 deg below it.

| Corner | Range | Load (uA) | pm_deg | fc_khz | gm_db | pm_inner_deg | fc_inner_khz | ibleed_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V | 0 | 92.4 | 42.9 | 17.1 | 85.1 | 434 | 15.7 |
| tt | 3.3 V | 5 | 92.7 | 42.9 | 17.1 | 82.9 | 448 | 12.2 |
| tt | 3.3 V | 10 | 92.9 | 42.9 | 17.1 | 79.8 | 452 | 8.6 |
| tt | 3.3 V | 15 | 92.9 | 42.9 | 17.1 | 74.9 | 434 | 5.1 |
| tt | 3.3 V | 50 | 86.4 | 38.9 | 17.1 | 107.1 | 231 | 0.0 |
| tt | 3.8 V | 0 | 92.9 | 37.3 | 17.1 | 84.7 | 435 | 15.0 |
| tt | 3.8 V | 5 | 93.1 | 37.3 | 17.1 | 82.3 | 447 | 11.4 |
| tt | 3.8 V | 10 | 93.3 | 37.3 | 17.1 | 78.7 | 447 | 7.8 |
| tt | 3.8 V | 15 | 93.2 | 37.3 | 17.1 | 73.2 | 416 | 4.2 |
| tt | 3.8 V | 50 | 87.3 | 33.5 | 17.1 | 107.9 | 222 | 0.0 |
| ss_cold | 3.3 V | 0 | 94.2 | 51.6 | 16.0 | 72.0 | 771 | 15.5 |
| ss_cold | 3.3 V | 5 | 94.5 | 51.6 | 16.0 | 68.1 | 774 | 11.6 |
| ss_cold | 3.3 V | 10 | 94.6 | 51.6 | 16.0 | 63.4 | 739 | 7.7 |
| ss_cold | 3.3 V | 15 | 94.5 | 51.7 | 16.0 | 59.7 | 619 | 3.9 |
| ss_cold | 3.3 V | 50 | 87.7 | 46.1 | 16.0 | 112.7 | 317 | 0.0 |
| ss_cold | 3.8 V | 0 | 94.5 | 44.9 | 16.0 | 70.9 | 774 | 14.5 |
| ss_cold | 3.8 V | 5 | 94.7 | 44.9 | 16.0 | 66.6 | 767 | 10.6 |
| ss_cold | 3.8 V | 10 | 94.8 | 45.0 | 16.0 | 61.8 | 713 | 6.6 |
| ss_cold | 3.8 V | 15 | 94.6 | 45.1 | 16.0 | 59.8 | 544 | 2.7 |
| ss_cold | 3.8 V | 50 | 88.9 | 39.1 | 16.0 | 114.8 | 299 | 0.0 |
| ff_hot | 3.3 V | 0 | 92.0 | 37.6 | 18.0 | 86.8 | 306 | 16.8 |
| ff_hot | 3.3 V | 5 | 92.3 | 37.6 | 18.0 | 85.8 | 316 | 13.5 |
| ff_hot | 3.3 V | 10 | 92.6 | 37.6 | 18.0 | 84.3 | 324 | 10.2 |
| ff_hot | 3.3 V | 15 | 92.8 | 37.6 | 18.0 | 81.8 | 325 | 6.9 |
| ff_hot | 3.3 V | 50 | 86.5 | 36.0 | 18.0 | 100.2 | 194 | 0.0 |
| ff_hot | 3.8 V | 0 | 92.5 | 32.7 | 18.0 | 86.5 | 305 | 16.2 |
| ff_hot | 3.8 V | 5 | 92.7 | 32.7 | 18.0 | 85.4 | 315 | 12.8 |
| ff_hot | 3.8 V | 10 | 93.0 | 32.7 | 18.0 | 83.7 | 321 | 9.4 |
| ff_hot | 3.8 V | 15 | 93.0 | 32.7 | 18.0 | 80.8 | 320 | 6.1 |
| ff_hot | 3.8 V | 50 | 87.5 | 31.4 | 18.0 | 100.1 | 188 | 0.0 |

Output noise in uV rms from 10 Hz to 1 MHz, an estimate from .noise:

| Corner | 3.3 V, 0 uA | 3.8 V, 0 uA | 3.3 V, 50 uA | 3.8 V, 50 uA |
|---|---|---|---|---|
| tt | 176 | 181 | 134 | 140 |
| ss_cold | 159 | 164 | 123 | 130 |
| ff_hot | 187 | 191 | 141 | 147 |

The first-stage input pair works in moderate inversion at 1 uA a side, which keeps its gm high for its current, and Cc of about 11 pF keeps the crossover within 31 to 52 kHz. The noise row holds with its largest figure, 191 uV, at ff_hot in the 3.8 V range with no load.

## Mode changes

Bench `events` runs the whole circuit at 50 uA through every mode change once per corner. Each event is timed from its end. The peak is the largest excursion above target, and after a RANGE step it is taken against the new target once VOUT has first crossed it.

| Corner | Event | Peak above target | Within 3% after | Within 1% after |
|---|---|---|---|---|
| tt | EN high again | 0.30% | 4.50 us | 5.57 us |
| tt | first clock edge after the hold | 0.77% | 4.38 us | 5.21 us |
| tt | RANGE to 3.3 V | 2.64% | 2.44 us | 7.07 us |
| tt | load released | 3.32% | 1.04 us | 3.59 us |
| tt | load restored | none | 1.27 us | 4.72 us |
| tt | RANGE to 3.8 V | none | 2.29 us | 3.90 us |
| ss_cold | EN high again | 1.74% | 5.45 us | 9.37 us |
| ss_cold | first clock edge after the hold | 1.78% | 7.65 us | 11.54 us |
| ss_cold | RANGE to 3.3 V | 2.18% | 2.32 us | 5.28 us |
| ss_cold | load released | 2.89% | 0.00 us | 1.23 us |
| ss_cold | load restored | none | 1.08 us | 3.06 us |
| ss_cold | RANGE to 3.8 V | 0.40% | 1.90 us | 2.88 us |
| ff_hot | EN high again | none | 4.73 us | 7.03 us |
| ff_hot | first clock edge after the hold | 1.76% | 3.00 us | 9.11 us |
| ff_hot | RANGE to 3.3 V | 2.76% | 1.46 us | 9.48 us |
| ff_hot | load released | 3.64% | 1.11 us | 5.05 us |
| ff_hot | load restored | none | 1.40 us | 6.76 us |
| ff_hot | RANGE to 3.8 V | none | 2.78 us | 6.58 us |


The largest peak is 3.64% after the load release at ff_hot, and the longest return within 3% is 7.65 us after the held clock at ss_cold. The 1% times reach 11.54 us, which a loop crossing near 40 kHz does not beat.

## Cases

### Loop through Cc

In an earlier cut with a 1 uA tail, removing R1 and C2 from pb_ota made the loop through Cc cross at 2.6 to 4.0 MHz with a phase margin of -28 to -100 deg over the three corners, both ranges and both loads, while the main loop still read 97 to 99 deg. Above gm/Cc of the mirror diode the capacitor acts as a resistor, and the first-stage output and VOUT form two integrators in that loop. R1 makes the first-stage output resistive from about 160 kHz, which leaves one integrator. The row inner_margin holds that loop at 45 deg.

### Bleeder

The bleeder falls linearly with load and is off at 50 uA. The loop bench solves each load on its own and so does not prove the absence of hysteresis. That rests on the circuit, which has no positive feedback in the bleeder path, and on the light bench, which steps the load through 5, 10 and 15 uA in one run.

## Open problems

- The quiescent current from VPF in the loop bench includes the frozen pump's leakage, which reaches about 84 uA at ff_hot with no load. The running circuit's no-load input power is a row of bench top.
- Noise meets 300 uV but not the 150 uV stretch.
