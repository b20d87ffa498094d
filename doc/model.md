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

The regulator is its loop. A drive u integrates the error at FB, slew-limited, and the pass device turns it into current through a transconductance that places the second pole at VOUT:

du/dt = clamp(k (VREF - β VOUT), ±SR), k = 2π fc √(1 + (fc/p2)²) / βc, Id = gm (u - VOUT), gm = 2π p2 Cout, |dIpass/dt| ≤ Sp.

β is the divider ratio of the selected range and βc the ratio at which fc was measured, so the crossover scales with β as in the circuit. The pass current Ipass follows the demand Id no faster than Sp, since the second stage of pb_ota moves the pass gate with a bounded current. Id is never negative and never above the dropout limit (VPF - VOUT)/Rdo; at that limit u is held where the pass device saturates, so the loop does not wind up. The output node is

(Cout + Cft) dVOUT/dt = Ipass - Iload - VOUT/Rdiv - Ibleed + Cft dVPF/dt,

with the bleeder Ibleed = Ib (1 - Ipass/Ioff) while positive, and Cft the coupling that gives the measured attenuation from VPF to VOUT at 20 MHz. While enable is low, Ipass, Ibleed and Iq are zero and u follows VOUT, so each enable restarts the loop from the pass device's edge of conduction. The model steps its continuous part every 1 ns.

## Parameters

| Name | Quantity | Source |
|---|---|---|
| vo_v, rs_ohm | Vo and Rs | least-squares line through the pump run at 0, 10, 20, 30, 40 and 60 uA |
| flying_f | C | MIM units of each flying capacitor counted in the extracted core, times the kit's unit value from an AC run, harmonic mean of the four |
| cs_f | effective Cs | Rs = N/(2f(C + Cs)) with N = 2 and f = 10 MHz |
| reservoir_f, filter_ohm, filter_f | Cres, Rf, Cf | AC run and operating point of pb_filter alone |
| divider_ohm, ratio_low, ratio_high | Rdiv and β | operating points of pb_divider alone with RSEL low and high |
| crossover_hz, crossover_ratio | fc and βc | loop run at 50 uA, 3.3 V range |
| second_pole_hz | p2 | the pole that gives the loop run's phase at fc, with an integrator |
| feedthrough_f | Cft | loop run, VOUT over VPF at 20 MHz |
| slew_v_per_s | SR | regulator run, VOUT slope from 25% to 65% of 3.3 V at start-up |
| quiescent_a | Iq | regulator run at 50 uA, the current from VPUMP less the load and the divider |
| bleed_a, bleed_off_a | Ib and Ioff | regulator run at 0 and 8 uA, a line through the bleeder currents |
| dropout_ohm | Rdo | regulator run at 50 uA with its supply lowered to 3.45 V |
| pass_slew_a_per_s | Sp | regulator run, the released 50 uA over the time from the release to the VOUT peak |
| vin_v, clock_hz, reference_v, output_f | VIN, f, VREF, Cout | the corner, the bench clock and reference, and the specification's 200 pF |

The pump run drives pb_clkgen, pb_drivers, pb_pump_core, pb_pump_bulk and pb_filter from a 10 MHz clock through 50 ohm, with the three drawn cells extracted (capacitance only). The load at VPUMP steps every 3 us after a start-up of 7 us, and each load is read over the last 10 clock periods before the next step. The loop and regulator runs hold the regulator of the loop bench, pb_filter, pb_bias, pb_ota, pb_pass and pb_divider, fed from 3 VIN behind 5 kohm in place of the pump, so that they measure the regulator whatever the pump does.

## Fit

`make fit CORNER=ss` (or tt, ff, for ss_cold, tt and ff_hot) runs the bench's own block runs without the whole-circuit reference, through `signoff sim signoff/pixelboost.toml model --out build/model/fit_CORNER --corner NAME --samples 0 --at reference=0`, and writes `build/model/CORNER.params`. At tt it also writes `model/typical.params`. It stops with an error on any other corner, and on a pump curve that does not fall with every step of the load. The figures below come from one `make fit` at each corner, with the core extracted. Cs is an effective figure, since the fitted Rs also holds the switches' resistance. The parasitic capacitance that the layout adds lies in the extracted netlist itself.

| Corner | Vo | Rs | Residual | C | Cs, effective | fc | Phase margin | p2 | SR | Iq | Ib, Ioff | Dropout at 50 uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 4.785 V | 5028 ohm | 3.50 mV | 19.29 pF | 0.59 pF | 52.6 kHz | 81.6 deg | 354 kHz | 0.547 V/us | 8.45 uA | 64.2, 20.6 uA | 53 mV |
| tt | 5.302 V | 4026 ohm | 0.46 mV | 21.82 pF | 3.02 pF | 44.2 kHz | 80.7 deg | 269 kHz | 0.512 V/us | 8.45 uA | 51.4, 23.3 uA | 63 mV |
| ff_hot | 5.827 V | 3560 ohm | 0.21 mV | 24.48 pF | 3.61 pF | 39.8 kHz | 81.3 deg | 260 kHz | 0.616 V/us | 9.02 uA | 47.0, 27.1 uA | 71 mV |

At ss_cold the pump's points bend downwards with load, since the switches lose overdrive as VPUMP falls, and the line leaves a residual of 3.5 mV over a span of 0.3 V.

## Agreement

The bench `model` runs the block runs above at each corner, runs the model in Icarus with 50 uA at VOUT in the 3.8 V range, and compares its VPUMP, averaged over the last 200 clock periods of 60 us, with the whole circuit. The whole circuit is `pb_top` as bench top instantiates it, at 50 uA in the 3.8 V range, run for 30 us with enable at 3 us, and its VPUMP is averaged over whole clock periods from 25 to 30 us. The fit never sees 50 uA. The bench prints `agree_pct` (row model_agreement), the model's `vpump_v` (row model_headroom, at least 4.20 V), `vo_v`, `rs_ohm` and `cs_pf`. One run takes about 3.6 CPU minutes.

| Corner | Model VPUMP | Whole circuit VPUMP | Model against circuit |
|---|---|---|---|
| tt | 5.0519 V | 5.0588 V | -0.135% |
| ss_cold | 4.4744 V | 4.4724 V | +0.044% |
| ff_hot | 5.6050 V | 5.6010 V | +0.072% |

These rows come from the model bench in one run of `signoff run signoff/pixelboost.toml` (the run that `make test` makes in CI), with the three drawn cells extracted and the logic co-simulated in the whole circuit. The reference still drifts by 2 to 5 mV over its last 5 us, while VOUT settles from its start-up overshoot, which is small against the 3% of row model_agreement.

With the planted fault (both stage 2 flying capacitors of one unit, in `tests/faults/pump_capacitor.patch`) the fault entry of the same sign-off run read the model's VPUMP at 0.867 V at ss_cold, 3.19 V at tt and 4.45 V at ff_hot, so row model_headroom fails at two corners and the fault is caught. At ss_cold the pump never passed 2.5 V. Every figure of the bench was printed under the fault.

## Records

`make model` (CORNER=tt by default, with `make fit` first when the parameter file is missing) writes these files. It takes about 90 s of CPU.

| File | Content |
|---|---|
| build/model/load_step.csv | time_s, load_a, range, vpump_v, vout_v, each row a mean over 50 ns: load steps between 0 and 50 uA every 100 us, 1 ms in each range |
| build/model/ripple_spectrum.csv | frequency_hz, vpump_v, vout_v, amplitudes of one-sided spectra over 200 clock periods at 50 uA in the 3.8 V range, up to 100 MHz |
| doc/model_load_step.png | the load-step record |
| doc/model_ripple_spectrum.png | the ripple spectrum |

![model load steps](model_load_step.png)

![model ripple spectrum](model_ripple_spectrum.png)

## Load steps

`make model` prints the largest dip after a step from 0 to 50 uA and the largest peak after a step from 50 to 0 uA in the 3.3 V range. The circuit's figures come from the bench events at tt, `signoff sim signoff/pixelboost.toml events --corner tt --samples 0`, with the load released at 90 us and restored at 105 us, as the bench stood before it was split into two parts. Its part 1 now makes the same steps in the 3.3 V range at 25 and 40 us.

| tt, 3.3 V range | Model, `make model` | Events bench |
|---|---|---|
| Dip, 0 to 50 uA | 83.0 mV | 122.6 mV |
| Peak, 50 to 0 uA | 106.1 mV | 114.3 mV |

The model's regulator has no boost, release or windup comparator of pb_ota. Its pass current slews at one rate Sp in both directions, which the release sets. The circuit raises its pass current more slowly than it lowers it, so the model's dip is 32% smaller than the circuit's, and the datasheet's load-step plot reads optimistic by that much on a rising load. A second measured figure, a step up from no load in the regulator run, would set the rate of rise on its own.
