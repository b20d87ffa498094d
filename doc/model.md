# Real-number model

`model/pb_model.sv` models the pump, the filter and the regulator in real-number SystemVerilog for Icarus Verilog 13 (`iverilog -g2012`). It takes every value from a parameter file that the model bench writes for one corner from block simulations at that corner. `make model` runs it for records too long for the transistor benches, and the bench `model` of `signoff/pixelboost.toml` holds it against the whole circuit.

| Port | Direction | Function |
|---|---|---|
| clk | input | CLKG, the gated pump clock |
| enable | input | ENG |
| range_select | input | RSEL, low for 3.3 V and high for 3.8 V |
| load_a | input, real | load current at VOUT |
| vpump_v, vpf_v, vout_v | output, real | node voltages |

The parameter PARAMETER_FILE names the file and defaults to `model/typical.params`, which `make fit CORNER=tt` writes. Icarus 13 binds a string parameter of an instance only to a literal, so a bench that chooses the file passes it as a literal or a macro, as `model/pb_model_bench.sv` does.

## Equations

The pump is Vo behind Rs, delivered in packets. On every edge of clk while enable is high, the reservoir receives the charge

q = (Vo - V̄pump) Th / Rs,

where Th is the time since the previous edge (at most half a clock period) and V̄pump the mean of VPUMP over it. In steady state this gives VPUMP = Vo - Ipump Rs on average, with the ripple at 20 MHz. While no packet arrives, VPUMP falls towards VIN through Rs.

The reservoir Cres and the filter (Rf into Cf) carry the pump current to VPF:

Cres dVPUMP/dt = -(VPUMP - VPF)/Rf, Cf dVPF/dt = (VPUMP - VPF)/Rf - Ipass - Iq.

The regulator is its loop. A drive u integrates the error at FB, slew-limited, and the pass current follows it in proportion to VOUT's distance from it:

du/dt = clamp(k (VREF - β VOUT), ±SR), Id = gm (u - VOUT), k = 2π fc √(1 + (2π fc Cout / gm)²) / βc, -Sf ≤ dIpass/dt ≤ Sr.

gm is the regulator's proportional term, the pass current per volt of VOUT's error, and with Cout it places a pole at gm / (2π Cout). k gives the loop its measured crossover fc with that pole. β is the divider ratio of the selected range and βc the ratio at which fc was measured, so the crossover scales with β as in the circuit. The pass current Ipass follows the demand Id no faster than Sr on the way up and Sf on the way down, since the second stage of pb_ota moves the pass gate with a bounded current, and the boost and release comparators widen that bound on either side. Id is never negative and never above the dropout limit (VPF - VOUT)/Rdo; at that limit u is held where the pass device saturates, so the loop does not wind up. The output node is

(Cout + Cft) dVOUT/dt = Ipass - Iload - VOUT/Rdiv - Ibleed + Cft dVPF/dt,

with the bleeder Ibleed = Ib (1 - Ipass/Ioff) while positive, and Cft the coupling that gives the measured attenuation from VPF to VOUT at 20 MHz. While enable is low, Ipass, Ibleed and Iq are zero and u follows VOUT, so each enable restarts the loop from the pass device's edge of conduction. The model steps its continuous part every 1 ns.

## Proportional term

In pb_ota the first stage drives the second stage's gate through the damping resistor into its capacitor, and Cc returns VOUT's movement to the first-stage mirror. The gate therefore holds the charge on the damping capacitor, which integrates the error, and the drop across the resistor, which follows the first stage's current at once. The pass current answers a fall of VOUT in part at once and in part as the integral builds up, which the model writes as Id = gm (u - VOUT) with u the integral. The term is bounded only through the pass current's slews and its dropout limit. With both loops closed the model's output admittance is

-Ipass / VOUT = gm + gm k β / s,

whose real part is gm at every frequency. The loop run drives an AC current into VOUT at 50 uA in the 3.3 V range, sweeps 1 kHz to 10 MHz at 40 points a decade, writes the real part of -Ipass/VOUT, and the bench reads it at fc on a logarithmic frequency axis.

In the circuit that real part lies within 9% of its value at fc from 10 to 100 kHz at every corner, and above the damping network's corner it rises to 1.44 to 1.72 times that value at 1 MHz (the loop run's `admittance.dat` of `make fit` at each corner). The model takes the value at fc, where k is defined. The model bench's step, run through `pixelboost.modelsim` on `build/model/CORNER.params` with the value at 1 MHz instead and the measured slews, reads its dip -2.0% at tt, -8.8% at ss_cold and +1.1% at ff_hot against the whole circuit's, with its lowest point 0.57 to 0.78 us after the step, earlier still than with the value at fc (Step, below).

The loop run's phase at fc does not give gm. The damping zero nearly cancels the pole that gm places at VOUT in the loop gain, and the phase margin is above 90 deg at every corner (Fit, below).

## Parameters

| Name | Quantity | Source |
|---|---|---|
| vo_v, rs_ohm | Vo and Rs | least-squares line through the pump run at 0, 10, 20, 30, 40 and 60 uA |
| flying_f | C | MIM units of each flying capacitor counted in the extracted core, times the kit's unit value from an AC run, harmonic mean of the four |
| cs_f | effective Cs | Rs = N/(2f(C + Cs)) with N = 2 and f = 10 MHz |
| reservoir_f, filter_ohm, filter_f | Cres, Rf, Cf | AC run and operating point of pb_filter alone |
| divider_ohm, ratio_low, ratio_high | Rdiv and β | operating points of pb_divider alone with RSEL low and high |
| crossover_hz, crossover_ratio | fc and βc | loop run at 50 uA, 3.3 V range |
| pass_conductance_s | gm | loop run at 50 uA, 3.3 V range, real part of -Ipass/VOUT at fc, with an AC current into VOUT |
| feedthrough_f | Cft | loop run, VOUT over VPF at 20 MHz |
| slew_v_per_s | SR | regulator run, VOUT slope from 25% to 65% of 3.3 V at start-up |
| quiescent_a | Iq | regulator run at 50 uA, the current from VPUMP less the load and the divider |
| bleed_a, bleed_off_a | Ib and Ioff | regulator run at 0 and 8 uA, a line through the bleeder currents |
| dropout_ohm | Rdo | regulator run at 50 uA with its supply lowered to 3.45 V |
| pass_rise_a_per_s | Sr | regulator run, the step from no load to 50 uA, as the ramp that leaves the same charge undelivered as the pass current |
| pass_fall_a_per_s | Sf | regulator run, the release of 50 uA, as the ramp that delivers the same excess charge as the pass current |
| vin_v, clock_hz, reference_v, output_f | VIN, f, VREF, Cout | the corner, the bench clock and reference, and the specification's 200 pF |

The pump run drives pb_clkgen, pb_drivers, pb_pump_core, pb_pump_bulk and pb_filter from a 10 MHz clock through 50 ohm, with the three drawn cells extracted (capacitance only). The load at VPUMP steps every 3 us after a start-up of 7 us, and each load is read over the last 10 clock periods before the next step. The loop and regulator runs hold the regulator of the loop bench, pb_filter, pb_bias, pb_ota, pb_pass and pb_divider, fed from 3 VIN behind 5 kohm in place of the pump, so that they measure the regulator whatever the pump does. A 0 V source in series with pb_pass gives the pass current.

The regulator run is in the 3.3 V range. It starts up at 50 uA, releases the load at 25 us, takes it from no load back to 50 uA at 45 us, goes to 8 uA at 60 us, and at 85 us returns to 50 uA while its supply falls to 3.45 V. Each change of load has an edge of 100 ns. The windows are 20 to 25 us at 50 uA, 40 to 45 us at no load, 80 to 85 us at 8 uA and 95 to 100 us in dropout.

## Pass current slews

The pass current does not move at one rate. In the regulator run at tt it rises after the step from its no-load level of 17.4 uA to 44.0 uA within 0.4 us, at about 100 uA/us between 0.1 and 0.3 us, through the damping resistor's part of the proportional term. It then follows the integral and reaches its level of 52.5 uA at 50 uA 1.37 us after the step, a mean slope of 25.7 uA/us. A ramp at that slope leaves too much charge undelivered, and one at the early rate too little. Each slew is therefore the rate of the ramp that leaves the same charge undelivered,

S = ΔI² / (2Q), Q = ∫ |I1 - Ipass| dt,

where ΔI = I1 - I0 is the change between the pass current's means in the settled windows before and after the step, and the integral runs from the start of the load's edge until Ipass first reaches I1. The rise is read at the step up (I0 at no load, I1 at 50 uA) and the fall at the release (the other way round). The bench prints each slew and the time that the pass current took to reach its new level (`pass_rise_ua_per_us`, `pass_rise_us`, `pass_fall_ua_per_us`, `pass_fall_us`).

The proportional term gm now sets most of the model's dip. Since gm itself delays the demand Id, the equivalent ramp counts part of that delay twice. With both slews set to 1000 uA/us the model's dip after the reference's step reads 62.6 mV at tt, 52.8 mV at ss_cold and 71.3 mV at ff_hot, so the measured slews deepen it by 1.3 to 4.6% (the model bench's step run through `pixelboost.modelsim` on `build/model/CORNER.params` with both slews changed).

## Fit

`make fit CORNER=ss` (or tt, ff, for ss_cold, tt and ff_hot) runs the bench's own block runs without the whole-circuit reference, through `signoff sim signoff/pixelboost.toml model --out build/model/fit_CORNER --corner NAME --samples 0 --at reference=0`, and writes `build/model/CORNER.params`. At tt it also writes `model/typical.params`. It stops with an error on any other corner, and on a pump curve that does not fall with every step of the load. The figures below come from one `make fit` at each corner, with the core extracted. Cs is an effective figure, since the fitted Rs also holds the switches' resistance. The parasitic capacitance that the layout adds lies in the extracted netlist itself.

| Corner | Vo | Rs | Residual | C | Cs, effective | fc | Phase margin | gm | SR | Iq | Ib, Ioff | Dropout at 50 uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 4.780 V | 5010 ohm | 3.56 mV | 19.30 pF | 0.66 pF | 50.3 kHz | 91.7 deg | 0.592 mS | 0.513 V/us | 5.33 uA | 33.6, 25.4 uA | 54 mV |
| tt | 5.298 V | 4006 ohm | 0.27 mV | 21.82 pF | 3.15 pF | 44.5 kHz | 90.9 deg | 0.490 mS | 0.524 V/us | 5.93 uA | 30.2, 29.2 uA | 61 mV |
| ff_hot | 5.827 V | 3561 ohm | 0.17 mV | 24.48 pF | 3.60 pF | 41.6 kHz | 90.7 deg | 0.415 mS | 0.537 V/us | 6.65 uA | 29.7, 33.6 uA | 69 mV |

At ss_cold the pump's points bend downwards with load, since the switches lose overdrive as VPUMP falls, and the line leaves a residual of 3.6 mV over a span of 0.3 V.

## Agreement

The bench `model` runs the block runs above at each corner, runs the model in Icarus with 50 uA at VOUT in the 3.8 V range, and compares its VPUMP, averaged over the last 200 clock periods of 60 us, with the whole circuit. The whole circuit is `pb_top` as bench top instantiates it, in the 3.8 V range with enable at 3 us. It starts up with no load, takes 50 uA at 25 us over an edge of 100 ns, and runs to 40 us, and its VPUMP is averaged over whole clock periods from 35 to 40 us. The fit never sees 50 uA. The bench prints `agree_pct` (row model_agreement), the model's `vpump_v` (row model_headroom, at least 4.20 V), `vo_v`, `rs_ohm` and `cs_pf`, and the figures of the step below.

| Corner | Model VPUMP | Whole circuit VPUMP | Model against circuit | Drift of the reference |
|---|---|---|---|---|
| tt | 5.0620 V | 5.0680 V | -0.118% | 3.3 mV |
| ss_cold | 4.4900 V | 4.4868 V | +0.071% | 4.4 mV |
| ff_hot | 5.6134 V | 5.6087 V | +0.084% | 2.5 mV |

These figures come from `signoff sim signoff/pixelboost.toml model --corner CORNER --samples 0` at each corner, with the three drawn cells extracted, the regulator's cells from the schematic and the logic co-simulated in the whole circuit. The drift is the change of the reference's VPUMP from the 5 us before its window, while the circuit settles after the step, and is small against the 3% of row model_agreement.

With the planted fault (both stage 2 flying capacitors of one unit, in `tests/faults/pump_capacitor.patch`) the fault entry of the run of `signoff run signoff/pixelboost.toml` that CI made on commit 0ae30e4, on the model bench's run without the whole-circuit reference, read the model's VPUMP at 1.03 V at ss_cold and up to 4.63 V at the other corners, so row model_headroom fails at two corners and the fault is caught.

## Step

The bench reads the dip of VOUT after the whole circuit's step from no load to 50 uA: its settled level is the mean over the microsecond before the step, and the dip is the lowest VOUT in the 5 us after it. The model takes the same step, from no load to 50 uA over 100 ns in the 3.8 V range, at 50 us, since its own start-up overshoot takes longer to settle than the circuit's. The bench prints the circuit's `reference_dip_mv`, the model's `model_dip_mv`, and `step_pct`, the size of their difference relative to the circuit's dip, which row model_step (the project's own) holds within 15% at every corner. It also prints `reference_level_drift_mv`, the change of the circuit's level from the microsecond before, since the circuit is still settling from its start-up overshoot at 25 us.

| Corner | Sr | Sf | Whole circuit dip | Model dip | Model against circuit | Drift of the level |
|---|---|---|---|---|---|---|
| tt | 55.2 uA/us | 90.5 uA/us | 61.3 mV | 64.3 mV | +4.8% | 0.50 mV |
| ss_cold | 67.1 uA/us | 109.2 uA/us | 51.8 mV | 53.4 mV | +3.1% | 0.33 mV |
| ff_hot | 47.0 uA/us | 75.1 uA/us | 71.2 mV | 74.6 mV | +4.8% | 1.11 mV |

The figures come from the same runs as the agreement above. The model reads deep at every corner. At tt the regulator run dips 58.2 mV in the 3.3 V range and the model 63.3 mV for the same step in that range (the model bench's step run through `pixelboost.modelsim` on `model/typical.params`), while the whole circuit dips 61.3 mV in the 3.8 V range. The model's lowest point comes 0.90 to 0.95 us after the step and the circuit's 1.11 to 1.62 us after it (`model_dip_us` and `reference_dip_us`). The circuit's VOUT stays within 1.3 mV of its lowest point from 1 to 2 us after the step at tt, while its integral takes over from the proportional term.

## Run time

Row model_headroom is judged on the bench's run with `reference=0`, which stops once the model has run, and rows model_agreement and model_step on the run with the reference. The bench runs twice at each corner, and the planted fault of row model_headroom reruns only the short run. In the runs above the short run took 77 to 87 s, and the run with the reference 229 to 234 s, of which the whole circuit took 143 to 151 s, on a machine shared with other runs (file times of the run folders). The short run takes about half as long as the whole circuit alone, so the model bench costs about 1180 s in a whole sign-off, nine runs in all, against about 1630 s had the fault rerun the run with the reference, and each of the fault's reruns takes about 80 s instead of about 230 s. The reference's length is set by its windows: its level needs the circuit settled at no load by 25 us, and its VPUMP window needs 10 us at 50 uA after the step.

## Records

`make model` (CORNER=tt by default, with `make fit` first when the parameter file is missing) writes these files. It takes about 70 s of CPU.

| File | Content |
|---|---|
| build/model/load_step.csv | time_s, load_a, range, vpump_v, vout_v, each row a mean over 50 ns: load steps between 0 and 50 uA every 100 us, 1 ms in each range |
| build/model/ripple_spectrum.csv | frequency_hz, vpump_v, vout_v, amplitudes of one-sided spectra over 200 clock periods at 50 uA in the 3.8 V range, up to 100 MHz |
| doc/model_load_step.png | the load-step record |
| doc/model_ripple_spectrum.png | the ripple spectrum |

![model load steps](model_load_step.png)

![model ripple spectrum](model_ripple_spectrum.png)

## Load steps

`make model` prints the largest dip after a step from 0 to 50 uA and the largest peak after a step from 50 to 0 uA in the 3.3 V range. The circuit's figures come from part 1 of the bench events at tt, `signoff sim signoff/pixelboost.toml events --corner tt --samples 0 --at part=1`, which releases the load at 25 us and restores it at 40 us in the 3.3 V range. Each is read against VOUT's mean over the microsecond before the step, as the model bench reads its dip.

| tt, 3.3 V range | Model, `make model` | Events bench |
|---|---|---|
| Dip, 0 to 50 uA | 68.2 mV | 58.9 mV |
| Peak, 50 to 0 uA | 65.6 mV | 65.2 mV |

The model's record steps its load at once, without the edge of the events bench, which deepens its dip. With the edge, as in the model bench's step, the model's dip at tt in the 3.3 V range is 7% smaller (Step, above). The model has no release comparator, and its peak after the release follows the circuit's through gm alone.
