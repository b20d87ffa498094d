# Regulator

The regulator is a PMOS low-dropout stage fed from VPF. A two-stage OTA on 5 V devices drives the gate of the pass device through a diode-connected PMOS at PG, which the pass device mirrors 50 to 1. The compensation capacitor Cc returns from VOUT to the diode of the first-stage mirror. A series RC from the first-stage output to VSS keeps the loop through Cc stable. A bleeder draws current from VOUT at light load and fades out as the pass current rises. A comparator adds tail current while FB is well below VREF. pb_bias mirrors the 1 uA bench current into the OTA and raises BIASOK.

## Cells

| cell | ports | content |
|---|---|---|
| pb_ota | VREF FB PG VOUT VPF VIN IB VSS | PMOS pair (W 2, L 8) with 4 uA tail, NMOS mirror (W 16, L 8), Cc of about 6.8 pF, damping of 50 kohm and 20 pF, second stage with cascode at VIN and a 3 uA limit, PG diode, bleeder, slew boost |
| pb_pass | PG VPF VOUT | pfet_g5v0d10v5, 50 fingers of W 2, L 1 |
| pb_divider | VOUT FB RSEL VSS | 143 res_high_po units of about 9.2 kohm (W 1.41, L 38.5), switch at the bottom, feed-forward capacitor of about 0.8 pF |
| pb_bias | IBIAS VREF IB BIASOK VIN VPF VSS | NMOS mirror, bias and reference detectors, NOR at VIN |

pb_bias leaves VPF unconnected in this cut. IB is a current of about 1 uA that pb_bias sinks from a PMOS diode in pb_ota.

The bleeder current is set by a current subtraction. A one-finger copy of the pass device feeds a mirror that takes 1.25 times its current away from a 0.5 uA source, and the remainder is mirrored 80 times into the bleeder. The bleeder therefore falls linearly with the pass current until it reaches zero. Nothing in the path feeds back positively, so the turn-off has no hysteresis.

The second stage carries at most 3 uA, set by a copy of the NMOS bias in its source. In dropout the pass device therefore draws at most about 150 uA, which the pump can deliver at ss_cold while VPUMP still rises. Without the limit the second stage and the sense copy drew about 100 uA each in dropout and held the whole circuit at 2.5 V (design notes).

The slew boost compares FB with VREF in a second PMOS pair whose FB branch works against a sink of 80% of its tail. While FB is well below VREF that branch wins, a switch turns on, and a PMOS mirror adds about 15 uA to the main tail. The switch has a cascode at VIN because the boost mirror floats near VPF when it is off.

BIASOK is the NOR of two detector nodes at VIN. One is pulled up by a long PMOS and pulled down by a copy of IBIAS, so it is high without bias current. The other is pulled up by a 0.5 uA copy of IBIAS and pulled down by an NMOS with its gate at VREF, so it is high while VREF is low.

The divider switch has its source at VSS and its gate at RSEL, so it is driven with the full VIN and its drain sits below 0.3 V. In that bias the kit's model gives it a positive noise of 0.64 uV at the output (noise bench, tt, vsel 1, no load), and no contribution in the run is negative or nan.

## Results

All figures come from the schematic, in the run `signoff run signoff/pixelboost.toml` (benches loop and noise at tt, ss_cold and ff_hot). In both benches the pump is frozen with its clock held low and VPUMP is held at its estimated loaded level through 1 GH. The crossover stays inside 28 to 52 kHz, and the gain margin is the attenuation at 1 GHz because the phase does not reach -180 deg below it.

| Corner | Range | Load (uA) | pm_deg | fc_khz | gm_db | pm_inner_deg | fc_inner_khz | ibleed_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V | 0 | 85.7 | 41.2 | 29.4 | 100.8 | 531 | 13.5 |
| tt | 3.3 V | 5 | 86.1 | 41.3 | 29.4 | 97.0 | 547 | 9.8 |
| tt | 3.3 V | 10 | 86.3 | 41.3 | 29.4 | 93.2 | 525 | 6.1 |
| tt | 3.3 V | 15 | 85.7 | 41.4 | 29.4 | 92.9 | 401 | 2.5 |
| tt | 3.3 V | 50 | 80.7 | 36.4 | 29.4 | 133.1 | 204 | 0.0 |
| tt | 3.8 V | 0 | 87.0 | 36.1 | 29.4 | 99.8 | 536 | 12.7 |
| tt | 3.8 V | 5 | 87.3 | 36.1 | 29.4 | 95.9 | 545 | 8.9 |
| tt | 3.8 V | 10 | 87.4 | 36.2 | 29.4 | 92.4 | 505 | 5.2 |
| tt | 3.8 V | 15 | 86.3 | 36.2 | 29.4 | 95.0 | 328 | 1.6 |
| tt | 3.8 V | 50 | 82.3 | 31.5 | 29.4 | 133.2 | 194 | 0.0 |
| ss_cold | 3.3 V | 0 | 88.4 | 51.7 | 28.3 | 76.6 | 1003 | 13.4 |
| ss_cold | 3.3 V | 5 | 88.7 | 51.8 | 28.3 | 73.7 | 961 | 9.4 |
| ss_cold | 3.3 V | 10 | 88.8 | 51.9 | 28.3 | 73.9 | 823 | 5.5 |
| ss_cold | 3.3 V | 15 | 87.5 | 52.2 | 28.3 | 87.8 | 464 | 1.6 |
| ss_cold | 3.3 V | 50 | 82.4 | 44.6 | 28.2 | 140.0 | 278 | 0.0 |
| ss_cold | 3.8 V | 0 | 89.4 | 45.2 | 28.3 | 75.2 | 1001 | 12.5 |
| ss_cold | 3.8 V | 5 | 89.6 | 45.3 | 28.3 | 72.8 | 936 | 8.4 |
| ss_cold | 3.8 V | 10 | 89.6 | 45.4 | 28.3 | 74.9 | 751 | 4.4 |
| ss_cold | 3.8 V | 15 | 85.6 | 45.7 | 28.3 | 99.9 | 261 | 0.5 |
| ss_cold | 3.8 V | 50 | 84.7 | 37.6 | 28.2 | 141.5 | 253 | 0.0 |
| ff_hot | 3.3 V | 0 | 84.6 | 34.1 | 30.5 | 108.3 | 331 | 14.3 |
| ff_hot | 3.3 V | 5 | 85.0 | 34.2 | 30.5 | 106.0 | 349 | 10.8 |
| ff_hot | 3.3 V | 10 | 85.3 | 34.2 | 30.5 | 103.1 | 356 | 7.4 |
| ff_hot | 3.3 V | 15 | 85.2 | 34.2 | 30.5 | 99.9 | 332 | 4.0 |
| ff_hot | 3.3 V | 50 | 79.6 | 32.0 | 30.5 | 124.7 | 172 | 0.0 |
| ff_hot | 3.8 V | 0 | 85.9 | 29.8 | 30.5 | 107.7 | 333 | 13.6 |
| ff_hot | 3.8 V | 5 | 86.2 | 29.9 | 30.5 | 105.2 | 349 | 10.1 |
| ff_hot | 3.8 V | 10 | 86.4 | 29.9 | 30.5 | 102.2 | 351 | 6.6 |
| ff_hot | 3.8 V | 15 | 86.1 | 29.9 | 30.5 | 99.2 | 311 | 3.2 |
| ff_hot | 3.8 V | 50 | 81.1 | 28.1 | 30.5 | 124.3 | 166 | 0.0 |

Output noise in uV rms from 10 Hz to 1 MHz, an estimate from .noise:

| Corner | 3.3 V, 0 uA | 3.8 V, 0 uA | 3.3 V, 50 uA | 3.8 V, 50 uA |
|---|---|---|---|---|
| tt | 252 | 269 | 220 | 237 |
| ss_cold | 236 | 253 | 207 | 222 |
| ff_hot | 264 | 281 | 232 | 250 |


The first-stage mirror's thermal noise leads. No contribution of the run is negative or nan, the divider switch included (tt, 3.8 V, no load, read from ngspice's per-device noise table).

## Cases

### Loop through Cc

In an earlier cut with a 1 uA tail, removing R1 and C2 from pb_ota made the loop through Cc cross at 2.6 to 4.0 MHz with a phase margin of -28 to -100 deg over the three corners, both ranges and both loads, while the main loop still read 97 to 99 deg. Above gm/Cc of the mirror diode the capacitor acts as a resistor, and the first-stage output and VOUT form two integrators in that loop. R1 makes the first-stage output resistive from about 160 kHz, which leaves one integrator. With the present 50 kohm and 20 pF the inner margin is at least 72.8 deg (table above), and the row inner_margin holds it at 45 deg.

### Bleeder

The bleeder falls by about 0.73 uA for each uA of load, from 13.5 uA at no load to 2.5 uA at 15 uA (tt, 3.3 V), and is off at 50 uA. The phase margin stays within 1 deg of its no-load value from 0 to 15 uA. The loop bench solves each load on its own and so does not prove the absence of hysteresis. That rests on the circuit, which has no positive feedback in the bleeder path, and on the transient rows at 5, 10 and 15 uA, whose output error is at most 0.36% and ripple at most 0.33 mV.

### Start-up and dropout

While FB is far below VREF, VOUT can rise at I_tail/Cc, which is 0.59 V/us without the boost and 2.8 V/us with its 15 uA. In the whole circuit the pump sets the rise instead (0.8 V/us at tt in the 3.8 V range), and t90 is 6.1 to 13.0 us over the corners. The boost turns off near 0.9 VREF.

In dropout the second stage carries its 3 uA limit, so the first stage winds up its damping capacitor. The 4 uA tail discharges it in a few us once FB passes VREF. A longer dropout still leaves an overshoot, which is listed below.

## Open problems

- After a 10 us clock stop at tt in the 3.8 V range, VOUT overshoots to 4.63 V before it settles, because the first stage winds up during the stop. Two clamps on the first-stage output were tried and not kept (design notes).
- When the 50 uA load is removed, VOUT rises by up to 0.25 V, because PG follows VPF up as the pump unloads, and returns with the loop's time constant of about 5 us. It is still 1.9% high 10 to 15 us later at ff_hot and 2.5% at ff_hot with VIN of 1.62 V. That is within the 3% row but uses most of it.
- The crossover spans 28 to 52 kHz, so it leaves the planned 30 to 60 kHz band at ff_hot in the 3.8 V range at 50 uA.
- The quiescent current from VPF in the loop bench includes the frozen pump's leakage, which reaches 80 uA at ff_hot with no load. In the running circuit the no-load input power at tt is 0.22 mW.
- Noise meets 300 uV (281 uV at worst) but not the 150 uV stretch. Lowering the mirror's share needs a larger gm1, which raises the crossover and the loop gain above it.
