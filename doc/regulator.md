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

All figures are from the schematic, through `signoff sim signoff/pixelboost.toml loop --corner CORNER --at vsel=0,1 --at iload=0,5e-6,1e-5,1.5e-5,5e-5` and `signoff sim signoff/pixelboost.toml noise --corner CORNER --at vsel=0,1 --at iload=0,5e-5` at the corners tt, ss_cold and ff_hot. VPUMP is held by the bench at its estimated loaded level through 1 GH.

| figure | worst over all runs | target |
|---|---|---|
| pm_deg | 84.1 (ff_hot, 3.3 V, 50 uA) | 45 limit, 55 design |
| fc_khz | 31.5 (ff_hot, 3.8 V, 50 uA) to 58.7 (ss_cold, 3.3 V, 15 uA) | 30 to 60 |
| gm_db | 29.1 (ss_cold) | 10 design |
| pm_inner_deg | 65.8 (ss_cold, 3.3 V, 10 uA) | 45 |
| vn_uv | 277 (ff_hot, 3.8 V, no load) | 300 limit, 150 stretch |
| vout_v error | -0.09% (ff_hot, 3.8 V, 50 uA) | 3% |
| vref_biasok_v | 0.86 (ff_hot) to 0.99 (ss_cold), 0.92 at tt | about 0.9 |

gm_db is the same at every load of a corner because the phase does not reach -180 deg in the sweep. Above a few MHz the loop gain flattens at about -30 dB, and gm_db is the attenuation at 1 GHz.

Loop and currents at no load and at 50 uA:

| corner | range | load (uA) | pm_deg | fc_khz | pm_inner_deg | fc_inner_khz | ibleed_ua | iquiescent_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V | 0 | 87.4 | 47.0 | 93.5 | 486 | 13.5 | 20.3 |
| tt | 3.8 V | 0 | 88.6 | 41.1 | 92.6 | 489 | 12.7 | 20.1 |
| tt | 3.3 V | 50 | 84.6 | 42.6 | 121.8 | 278 | 0.0 | 8.3 |
| tt | 3.8 V | 50 | 86.0 | 36.9 | 122.2 | 269 | 0.0 | 9.0 |
| ss_cold | 3.3 V | 0 | 90.3 | 57.9 | 72.4 | 894 | 13.4 | 19.8 |
| ss_cold | 3.8 V | 0 | 91.2 | 50.6 | 70.9 | 895 | 12.5 | 19.5 |
| ss_cold | 3.3 V | 50 | 85.4 | 51.7 | 126.4 | 391 | 0.0 | 8.0 |
| ss_cold | 3.8 V | 50 | 87.2 | 44.0 | 128.2 | 369 | 0.0 | 8.7 |
| ff_hot | 3.3 V | 0 | 85.7 | 40.2 | 99.7 | 308 | 14.3 | 22.0 |
| ff_hot | 3.8 V | 0 | 87.1 | 35.2 | 99.2 | 310 | 13.6 | 22.0 |
| ff_hot | 3.3 V | 50 | 84.1 | 36.2 | 116.4 | 213 | 0.0 | 9.1 |
| ff_hot | 3.8 V | 50 | 85.5 | 31.5 | 116.4 | 208 | 0.0 | 9.8 |

Bleeder current in uA against load in the 3.8 V range:

| corner | 0 uA | 5 uA | 10 uA | 15 uA | 50 uA |
|---|---|---|---|---|---|
| tt | 12.7 | 9.0 | 5.2 | 1.6 | 0.0 |
| ss_cold | 12.5 | 8.4 | 4.4 | 0.6 | 0.0 |
| ff_hot | 13.6 | 10.1 | 6.6 | 3.2 | 0.0 |

Output noise in uV rms, 10 Hz to 1 MHz:

| corner | 3.3 V, 0 uA | 3.8 V, 0 uA | 3.3 V, 50 uA | 3.8 V, 50 uA |
|---|---|---|---|---|
| tt | 251 | 265 | 207 | 221 |
| ss_cold | 236 | 250 | 199 | 211 |
| ff_hot | 264 | 277 | 214 | 228 |

At tt, 3.8 V and no load the OTA gives 258 uV of the total, the divider 50 uV and pb_bias 33 uV. Within the OTA the thermal noise of the first-stage mirror leads, since the mirror works in weak inversion and the input pair in strong inversion.

## Cases

### Loop through Cc

With R1 and C2 removed from pb_ota, the loop through Cc crosses at 2.6 to 4.0 MHz with a phase margin of -28 to -100 deg over the three corners, both ranges and both loads. The main loop still reads 97 to 99 deg in the same runs, so pm_deg alone does not show the fault. Above gm/Cc of the mirror diode the capacitor acts as a resistor, and the first-stage output and VOUT form two integrators in that loop. R1 makes the first-stage output resistive from about 160 kHz, which leaves one integrator. With R1 and C2 the inner margin is at least 65.8 deg (table above).

### Bleeder

The bleeder falls by about 0.7 uA per uA of load and extrapolates to zero between 16 and 20 uA of load. The phase margin stays within 4 deg of its no-load value from 0 to 15 uA. The loop bench solves each load on its own and so does not prove the absence of hysteresis. That rests on the circuit, which has no positive feedback in the bleeder path.

### Start-up slew

While FB is far below VREF, VOUT rises at I_tail/Cc. Without the boost this is 1 uA over 3.4 pF, about 0.3 V/us, or about 11 us to 90% of 3.8 V. With the boost of about 15 uA the slope rises to about 4.7 V/us. That would need about 0.9 mA into 200 pF, so the pump's own time constant then sets the rise. The boost should turn off near 0.9 VREF. This is shown only by the top bench, which is not run yet.

## Open problems

- The crossover spans 31.5 to 58.7 kHz, close to both ends of the 30 to 60 kHz band. Temperature and the MIM corner move gm1/Cc by about 1.5 times, and the choice of output voltage by another 1.15 times.
- The quiescent current from the pump is 19.5 to 22.0 uA at no load against about 18 uA, and 8.0 to 9.8 uA at 50 uA against about 8 uA. The bleeder (12.5 to 14.3 uA) and the one-finger sense copy carry most of the excess.
- Noise meets 300 uV but not the 150 uV stretch. Lowering the mirror's share needs a larger gm1, which raises the crossover and the loop gain above it.
- The slew boost threshold, the start-up slope and the gate voltages during start-up still need the top bench.
- The loop bench holds VPF through 1 GH, which is open at the crossover. The frozen pump core replaces vpump and lpump in both decks.
