# Design notes

Each design failure met so far, with its cause and fix. Figures come from the schematic unless a row says otherwise.

## Pump side

| Failure | Cause | Fix |
|---|---|---|
| VPUMP at -11.8 V at the operating point of the first pump run | the load current source had no path while the pump was not running | the load steps in after 0.5 us |
| `.meas ... param=` printed failed | ngspice with ngbehavior hsa cannot substitute the number into the line | figures computed with `let` in the control block |
| Files named `mim2` and `stress` appeared and the stress figures were wrong | `>` inside `let` is taken as output redirection | maxima written as (a + b + abs(a - b)) / 2 |
| Bench pump read the largest gate voltage 91 mV low at tt and 58 uA (3.513 against 3.605 V) | it read the MIMs and gates of one plate of each stage, and at the phase edge in which CB1 moves first CA1 floats and is kicked about 160 mV above VIN | both plates of each stage are read (`signoff sim signoff/pixelboost.toml pump --corner tt --at iload=5.8e-5 --schematic`) |
| Reverse charge read twice the forward charge, then zero | the kit's `[id]` probe carries no sign for the direction of the channel current | direction taken from the node voltages |
| VPUMP at -1.07 V after the symbols were written | `cells/symbols.py` wrote input pins first, and xschem takes a subcircuit's port order from its symbol, so `pb_pump_core` and `pb_pump_bulk` lost the architecture's port order | the pin boxes now follow the schematic's port order, and every netlist's `.subckt` line was checked |
| VBULK a few tens of mV below VPUMP at ff_hot with no load in an exploratory run | the bulk stage had 0.8 pF capacitors and 4 um switches, so its top-plate parasitics took a larger share of its swing than in stage 2 | capacitors of 3.6 pF and switches of 2 um |
| The first pump run took about 90 s of CPU | a print step of 0.1 ns also capped the time step | a print step of 0.5 ns, which moved VPUMP by a few mV |
| Magic stopped on the first run of `layout/pb_pump_bulk.tcl` with `wrong # args` | a helper procedure of the script was named `port`, which replaced Magic's own `port` command that `port make` needs | the helper is named `pin` |
| Magic's full DRC of the generated devices alone gave mcon.2 and met1.1 errors | with guard-ring vias on all four sides at 100%, the generator puts mcon arrays that collide at the ring corners | ring vias at 100% on the left and right sides, and 60% (narrow devices) or 90% (wide PMOS) on the top and bottom |
| Magic's full DRC of the first bulk stage layout gave subcell-overlap, mcon.2 and met1.1 errors at its PMOS pair and hvntm.2 between its NMOS | each pair shared one guard-ring side by overlapping the two generated rings, whose contact arrays do not line up, and the n+ diffusions of the NMOS pair came closer than the 0.7 um spacing of their implant | each device keeps its own ring 0.8 um from its twin, and the n-wells of a PMOS pair are joined by drawn n-well |
| Magic's full DRC of the first pump core layout gave met2.2 and met2.3a errors beside the V1 riser | the via1 landings on the V1 contacts of the stage 1 PMOS and stage 2 NMOS stood 0.05 um out of their bars, next to a riser 2 um wide | riser widened to 2.8 um, so that it takes in the landings |
| At ss_cold the falling plate of stage 1 led the rising one by 180 ps and the two crossed at 0.20 V (loss bench, schematic) | the two-inverter pull-down path turned the output NMOS on before the three-inverter pull-up path turned on the other plate's PMOS, so a stage 1 PMOS whose gate had not yet risen passed V1 back into the falling top plate | the inverter into the output NMOS gate has a 0.6 um pull-up, so the NMOS turns on just after the other plate's PMOS, and stage 1 crosses at 0.76 V at ss_cold and 1.07 V at ff_hot |
| Bench pump reads 455.2 uW at ff_hot and 58 uA for the circuit that the loss bench reads at 447.5 uW, and it ranked two sets of driver sizes the other way round from runs at 0.1 and 0.02 ns steps | the 0.5 ns print step of bench pump does not resolve plate edges of about 0.3 ns | driver sizes compared in the loss bench at 0.02 ns |
| Bench pump_gap reads 12 uW of switching loss at ff_hot and 58 uA, while the loss bench finds 84 uW beyond the ideal in the drivers' output stages alone | the pulse sources of pump_gap take charge back on their falling ramps, so the top-plate parasitics cost them almost nothing | none in pump_gap; the loss bench feeds every block from DC supplies |
| LVS found every port of the drawn drivers shorted to the substrate after a second `make layout` | `load pb_drivers` read the previous run's .mag from build/layout, and the script painted the new cell over it | the script renames Magic's empty start cell instead of loading one |
| Magic's DRC flagged PMOS diffusion more than 15 um from an n-tap (LU.3) | the only n-tap row ran under VIN, 25 um above the short PMOS at the bottom of the well | n-tap strips along both edges of every chain |
| With stage 1 PMOS of 100 um and stage 2 PMOS of 60 um, VPUMP at ss_cold and 58 uA settled 20.6 mV below that of the earlier 250 um and 120 um, and in the 10 us of bench pump it still rose by 14.4 mV over the last 2 us (copy of bench pump at 0.05 ns, core extracted) | the stage 1 PMOS ends each transfer in weak inversion with its body one VIN above its source, so its width sets VPUMP at ss_cold and how fast VPUMP approaches it, while the stage 2 PMOS moved VPUMP by under 2 mV from 50 to 80 um | stage 1 PMOS 120 um, which settles 8.8 mV below the earlier switches. In the whole circuit at ss_cold in the 3.8 V range it starts up in 11.25 us against 10.36 us with the earlier switches (bench top, drawn cells extracted) |
| The core drawn with a stage 1 PMOS of six 20 um fingers did not match its schematic, and its extracted nets came out unnamed | with an even number of fingers the innermost contact of each stage 1 PMOS is a top-plate contact, and its via1 lands under the V1 riser | five fingers of 24 um. Every switch has an odd number of fingers, so the innermost contact is V1 or VPUMP |
| Magic's and KLayout's DRC gave met1.2 and m1.2 errors at the ring corners of the stage 2 PMOS once they were three fingers | with guard-ring vias at 90% on the top and bottom of so narrow a device, the generator ends the top and bottom met1 of the ring 0.085 um from its sides | ring vias at 80% on the top and bottom of the stage 2 PMOS |

The loss bench is `benches/loss.sp`, which feeds the clock generator's sections, each driver chain's predriver and output stage, the core, the bulk stage and the filter from supplies of their own. `python3 benches/loss_split.py` writes its split netlists and a configuration from the built schematics, and `signoff sim build/loss/loss.toml loss --corner ff_hot` (or ss_cold) runs it at 58 uA with a 0.02 ns step. Bench pump figures come from `signoff sim signoff/pixelboost.toml pump --corner ff_hot --at iload=5.8e-5`, and the pump_gap figure from the same command with pump_gap. The switch-size runs used a copy of bench pump with a 0.05 ns step and without its device probes, as a bench of a configuration that adds it to `signoff/pixelboost.toml`, through `signoff sim CONFIG BENCH --corner X --at iload=5.8e-5 --samples 0`, and the pump document gives their figures.

## Regulator

| Failure | Cause | Fix |
|---|---|---|
| bleeder off at no load (tt, 3.8 V, 0.2 nA) | the sense device (W 0.5, L 0.5) and the PG diode did not scale from the pass device (W 50, L 0.5) at low current, because of narrow-width effects and drain-induced barrier lowering | pass device of 50 fingers of W 2 and L 1, PG diode and sense device one finger each |
| noise of 326 to 406 uV at every corner | the first-stage mirror (W 8, L 2), about 250 uV from each device at tt, 3.8 V, no load, mostly flicker noise | mirror W 16 and L 8, second-stage device and sense mirror longer |
| crossover of 29 to 70 kHz with a 4 pF feed-forward capacitor | the feed-forward zero moves with the resistor corner and adds the most gain at ss_cold | feed-forward capacitor 0.8 pF, Cc retuned |
| FB tied to RSEL in the loop bench | the symbol writer placed input pins first, and xschem takes the port order from the symbol, so pb_divider came out as RSEL VOUT FB VSS | symbols written in port order |
| gate of the boost switch 5.4 V below its drain at ff_hot | the boost mirror floats near VPF when the boost is off | cascode with its gate at VIN above the switch |
| pm_deg of 458 at ss_cold, 3.8 V, 50 uA | below 100 Hz the supply held by the 1 GH inductor turns the loop phase by 180 deg, so the unwrapped phase was offset by one turn | phase taken in (-360, 0] at the crossover |
| VOUT rose to 4.21 V (10.7% over target) after EN was low for 5 us (top variant, tt, 3.8 V, 50 uA) | with the pump stopped the loop went into dropout, the first stage and its damping capacitor ran to a rail, and on restart the pass device was driven fully on | ENG, the AND of EN and BIASOK made in pb_bias, holds PG at VPF, the first-stage output and the damping node at VSS, and the bleeder and boost off while low, so each enable restarts as at power-up |
| Removing 50 uA lifted VOUT by 4.6 to 6.2% at every corner, and it needed about 13 us to return within 1% | PG follows VPF up as the pump unloads, and only the divider and the bleeder discharged the 200 pF | a release pair, the mirror image of the boost pair, pulls up to 9 uA from the first-stage output once FB is about 1.5% above VREF, which turns the pass device off and the bleeder fully on |
| With PG held at VPF the sense copy of the pass device (M12) carried no current, and its drain fell to VSS through the sense diode | M12 then had its gate at VPF and its drain near VSS, up to about 5.9 V at ff_hot against the 5.5 V gate limit | a PMOS cascode whose gate two diodes hold about 2 V under VPF keeps the drain of M12 near VPF |
| Efficiency at ff_hot, 3.3 V, 50 uA fell to 29.87% (top, ff_hot, core, bulk stage and drivers extracted) | the windup and release detectors added about 2 uA from VPF, which the pump supplies at three times VIN | first-stage tail 4 uA to 2 uA. With the input pair unchanged and Cc 4.9 pF the efficiency rose to 30.46%, but noise rose to 305.6 uV at ff_hot, 3.8 V, no load, since the pair's gm fell. The pair went to W 8 in moderate inversion with Cc 11 pF, after which the worst noise was 191 uV and the efficiency 30.49% (noise and top at ff_hot) |
| With Cc of 11 pF, VOUT drifted 1.20 mV over the ripple window at the crossing of slow devices and fast passives, 3.8 V, 50 uA (make crossings), against the 1 mV settling row | on leaving dropout at the end of start-up the first stage slews Cc and the damping node by about 0.18 V with its 2 uA tail, and VOUT overshot by 1.7% and then settled at the loop's rate | Cc of 8.2 pF with the input pair at W 6, which keeps the crossover under 60 kHz. In trials at that crossing the drift was 0.60 mV with Cc 9.5 pF, 0.10 mV with 8 pF at W 8 (crossover about 71 kHz at ss_cold), 0.35 mV with 8 pF at W 6 and 0.58 mV with 8.45 pF at W 6 |

## Whole circuit

| Failure | Cause | Fix |
|---|---|---|
| The first whole-circuit run wrote 1.2 GB of waveforms | `save all` kept every node, the 286 inner nodes of the divider and the three body nodes of each MOS among them | `make build` types out a save list of the MOS and MIM nodes alone (`python3 -m pixelboost.saves`), 82 nodes and 130 MB |
| VOUT held at 2.54 V at ss_cold, 3.8 V range and 50 uA, and at 3.25 V even after the load was removed (top, ss_cold, vsel 1) | in dropout the OTA's second stage and the sense copy of the pass device had no current limit and drew about 100 uA each from VPF, so the pump never rose far enough to leave dropout | a 3 uA limit in the second stage's source (M27 of pb_ota) |
| Wider stage 1 NMOS switches (60 and 100 um) left that latch unchanged | the switches were not the cause | none kept; the attempt is recorded here |
| With the limit in place, the same run rose slowly, overshot to 4.3 V and settled only after 45 us | the stage 2 PMOS (40 um) worked in saturation with little overdrive while VPUMP rose under load, and the first stage wound up its damping capacitor, which a 1 uA tail discharged in about 9 us | stage 2 PMOS 120 um and stage 1 PMOS 250 um, first-stage tail 4 uA with Cc 6.8 pF |
| Inner phase margin of 39.6 deg at ss_cold with no load after the tail went to 4 uA | the mirror diode's gm doubled, which doubled the gain of the loop through Cc | damping resistor 50 kohm and capacitor 20 pF, the same corner at half the resistance; 56.7 deg with 70 kohm, 72.8 deg with 50 kohm |
| A clamp on the first-stage output, turned on by the limit node, changed nothing | the limit node rose to only 0.4 V, under the clamp's threshold | not kept |
| VOUT overshoots to 4.63 V at 41.9 us after a 10 us clock stop (top, tt, 3.8 V, clock held from 25 to 35 us) | the first stage winds up its damping capacitor while the loop is in dropout | a windup detector compares the second stage's limit node with a fixed level and, once the limit is reached, clamps the first-stage output and turns the boost off. Bench events holds the peak after a held clock to 2.28% at every corner (signoff run) |

## Simulator settings

Two ngspice settings were tried for the whole-circuit transients, a largest time step above the 1 ns print step and `.options bypass=1`, on bench top at tt and ff_hot in both ranges. Each trial ran a copy of `benches/top.sp` that differs in that one setting and ends with `rusage all`, as a bench of a configuration that includes `signoff/pixelboost.toml`, through `signoff sim CONFIG BENCH --corner X --samples 0 --at vsel=N -j 1`, with the core, the bulk stage and the drivers extracted. A setting was to be kept only if no figure moved from the present run by more than reading noise (efficiency 0.1 point, vout_err 0.02 points, ripple and drift 10%, t90 2%, gate and MIM voltages 10 mV). Neither was kept, and the benches still run `tran 1n` with ngspice's default bypass.

| Setting | Result |
|---|---|
| largest step 4 ns (`tran 1n 60u 0 4n`) | 32% fewer time points, but the efficiency moved by 0.10 to 0.12 point at tt and fell by 0.20 and 0.22 point at ff_hot |
| largest step 2 ns | 20% fewer time points and the same efficiency as with 4 ns within 0.02 point |
| `.options bypass=1` | 4 to 17% less analysis time at the same number of time points, but ripple rose from 0.040 to 0.141 mV at tt, 3.3 V, drift moved by 24 to 74%, and the no-load vout_err rose by 0.014 to 0.022 points |
| largest step 0.5 ns, as a check of the present step | 49 to 61% more time points, efficiency 0.56 point lower at tt, 3.3 V and 0.09 point higher at ff_hot, 3.3 V, ripple 12 to 23% and drift 16 to 54% higher |

The check at 0.5 ns shows that the present 1 ns step leaves the efficiency uncertain by about half a point at tt, more than the reading noise above, although at ff_hot, where row efficiency is nearest its limit, the finer step reads higher. The analysis times were taken while other simulations shared the machine, so the time points are the firmer measure of cost. Efficiency, vout_err and t90 are in percent and microseconds, ripple and drift in mV, the gate and MIM voltages in V and the analysis time in seconds.

| Condition | Largest step | eff_pct | vout_err_pct, load | vout_err_pct, no load | ripple_mv | drift_mv | t90_us | vg_max_v | vmim_max_v | Time points | Analysis time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V | 1 ns (present) | 37.30 | -0.034 | 0.142 | 0.040 | 0.019 | 6.87 | 3.693 | 3.500 | 97,805 | 240 |
| tt, 3.3 V | 4 ns | 37.40 | -0.034 | 0.142 | 0.040 | 0.020 | 6.87 | 3.695 | 3.501 | 66,918 | 167 |
| tt, 3.3 V | 2 ns | 37.40 | -0.034 | 0.142 | 0.036 | 0.016 | 6.87 | 3.693 | 3.501 | 78,362 | 238 |
| tt, 3.3 V | 1 ns, bypass=1 | 37.31 | -0.023 | 0.163 | 0.141 | 0.028 | 6.89 | 3.693 | 3.500 | 97,821 | 201 |
| tt, 3.3 V | 0.5 ns | 36.74 | -0.034 | 0.142 | 0.049 | 0.029 | 6.87 | 3.685 | 3.491 | 157,322 | 448 |
| tt, 3.8 V | 1 ns (present) | 42.59 | -0.070 | 0.176 | 0.173 | 0.152 | 7.89 | 3.801 | 3.498 | 97,807 | 218 |
| tt, 3.8 V | 4 ns | 42.71 | -0.070 | 0.176 | 0.171 | 0.150 | 7.89 | 3.801 | 3.500 | 66,928 | 186 |
| tt, 3.8 V | 2 ns | 42.70 | -0.070 | 0.176 | 0.179 | 0.158 | 7.89 | 3.801 | 3.499 | 78,384 | 274 |
| tt, 3.8 V | 1 ns, bypass=1 | 42.60 | -0.063 | 0.196 | 0.311 | 0.234 | 7.91 | 3.801 | 3.498 | 97,794 | 199 |
| ff_hot, 3.3 V | 1 ns (present) | 30.80 | -0.067 | 0.230 | 0.056 | 0.040 | 5.79 | 4.326 | 3.840 | 106,673 | 247 |
| ff_hot, 3.3 V | 4 ns | 30.60 | -0.067 | 0.230 | 0.059 | 0.042 | 5.78 | 4.324 | 3.843 | 72,848 | 176 |
| ff_hot, 3.3 V | 2 ns | 30.62 | -0.067 | 0.230 | 0.056 | 0.039 | 5.79 | 4.325 | 3.843 | 84,703 | 273 |
| ff_hot, 3.3 V | 1 ns, bypass=1 | 30.81 | -0.060 | 0.246 | 0.100 | 0.069 | 5.80 | 4.327 | 3.841 | 106,690 | 217 |
| ff_hot, 3.3 V | 0.5 ns | 30.89 | -0.067 | 0.230 | 0.063 | 0.046 | 5.79 | 4.327 | 3.841 | 158,789 | 456 |
| ff_hot, 3.8 V | 1 ns (present) | 35.17 | -0.109 | 0.287 | 0.396 | 0.375 | 6.58 | 4.326 | 3.839 | 106,662 | 230 |
| ff_hot, 3.8 V | 4 ns | 34.95 | -0.109 | 0.287 | 0.399 | 0.377 | 6.58 | 4.325 | 3.842 | 72,834 | 190 |
| ff_hot, 3.8 V | 2 ns | 34.97 | -0.109 | 0.287 | 0.395 | 0.373 | 6.58 | 4.325 | 3.842 | 84,694 | 292 |
| ff_hot, 3.8 V | 1 ns, bypass=1 | 35.18 | -0.101 | 0.300 | 0.331 | 0.287 | 6.60 | 4.328 | 3.840 | 106,667 | 222 |

The same 2 ns largest step was then tried on benches events and light alone, which read no efficiency, at ff_hot (both parts of events and both ranges of light), against the sign-off run of the same commit at 1 ns (`signoff sim CONFIG BENCH --corner ff_hot --samples 0`, with a copy of each deck that differs in its `tran` line). Events took 26% fewer time points (91,985 against 125,324 in part 0 and 118,811 against 156,368 in part 1), and its peaks, recovery times, load-step excursions and gate and MIM voltages moved by less than 0.01 point, 0.01 us and 5 mV. Light took 24% fewer, its output error moved by less than 0.001 point, and its ripple and drift by 7% (0.265 against 0.286 mV and 0.258 against 0.277 mV at 3.8 V), within the 10% of reading noise. Both benches now run with a 2 ns largest step, and bench top, which reads the efficiency, keeps 1 ns.

## Load steps and quiescent current

Figures in this section come from bench step (the regulator alone, VPUMP from 3 VIN behind 5 kohm), bench loop and bench noise through `signoff sim signoff/pixelboost.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`, on the schematic of pb_ota, and from benches top and events with the core, the bulk stage and the drivers extracted. The trials ran the same benches on copies of the pb_ota netlist with one change each, and none of those copies is kept.

| Failure | Cause | Fix |
|---|---|---|
| A load step of 50 uA with 100 ns edges dipped VOUT by 2.98 to 3.84% and its release lifted VOUT by 2.68 to 3.72% (bench step on the regulator of commit 7f2eab1, worst at ff_hot in the 3.3 V range) | the first stage reached the second stage's gate only by charging the 20 pF damping capacitor from its 2 uA tail, about 1.3 us for the 0.12 V that M9 needed between 0.34 and 1 uA, while 200 pF lost 0.25 V/us | damping of 90 kohm and 14 pF, so that the first stage's and Cc's current move M9 through R1 at once; R2 of about 500 kohm feeds 1 to 2 uA from VIN into the second stage, so that M9 changes its current by less than a factor of 2 over a step; the bleeder's gain is 1 (M14 W 1.6, M16 W 1.28). Bench step then reads 1.38 to 2.22% for the dips and 1.45 to 2.06% for the releases, and bench events 1.36 to 2.17% over every load step in both ranges (the run that CI made on commit 0ae30e4) |
| A capacitor from VOUT into the second stage's cascode node, whose current the pass mirror multiplies, barely moved the dip: 3.77% without, 3.54% with 2 pF and 3.68% with 4 pF, and 4.0 to 5.1% with 8 to 24 pF, which also slowed start-up (trials at ff_hot, 3.3 V) | at no load the second stage carries 0.34 uA, so the node falls by about 50 mV before M10's current triples, and that fall is taken from VOUT's own dip; a larger capacitor multiplied the output capacitance that the main loop sees | not kept |
| With the damping capacitor at 5 pF the loop through Cc kept 24 to 36 deg of margin at ss_cold between 5 and 15 uA (trials) | at light load the sense copy and the bleeder, with a gain of 2 from the pass current and poles near 2 to 3 MHz at their sub-microampere currents, lie inside the loop through Cc and raised its crossover to 1 to 1.3 MHz | bleeder gain 1, after which the margin at the same corner was 78 deg with 10 pF and 58 deg with the final 14 pF and 90 kohm |
| The added second-stage current, taken first from a mirror of the NMOS bias with a gain of 8, raised the noise to 294 uV at ff_hot, 3.8 V, no load (trial) | the mirror gave its 0.12 uA reference's shot noise a gain of 8 straight into PG, which the pass mirror multiplies by 50 | a resistor from VIN to the cascode node, whose drop is the Vgs of M10 whatever VIN, and whose thermal noise is a quarter of a 1 uA transistor source's: 175 uV in the same trial |
| With the damping capacitor at 10 pF VOUT drifted 1.19 mV over the ripple window at ff_hot in the 3.8 V range (bench top, against the 1 mV settling row) | at the end of start-up the boost comparator stayed partly on for about 10 us while VOUT approached from below at the loop's rate, and its pull on the mirror diode held VOUT low | 14 pF with 90 kohm: 0.375 mV, as before the change |
| With the comparator tails at 0.18 uA the pass device's gate reached 5.21 V from its drain at ff_hot during start-up (bench top and events) | the boost's extra tail fell with the comparator tail, and the pass device turned on about 0.3 us later while VPF rose | tails of 0.27 uA, the boost mirror M30 five times M29 and M26 at half width: 4.38 V |
| IB halved through a diode of W 2 gave a 1.8 uA tail at ff_hot instead of 2.3 uA, and 0.37 uA through a diode of L 2 (trials) | the mirror devices of W 8 and L 4 do not match a diode of another width or length | the diode keeps W 4 and L 4 at 0.5 uA and the mirror devices doubled their widths |
| Half of the sense copy (M12 of W 1) cut 0.5 uA at 50 uA but left the bleeder at 8 to 10 uA with no load and the loop through Cc at 24 deg (trial) | the narrow copy does not scale from the pass device's fingers | not kept |

The quiescent current that pb_ota and pb_bias take from VPF at ff_hot, 50 uA, 3.3 V fell from 9.0 uA to 6.5 uA (bench power): IB from 1.1 to 0.57 uA, the NMOS bias from 0.43 to 0.17 uA, the comparators and their reference from 2.7 to 1.1 uA. The divider's units are 2.25 times as long, 2.95 Mohm in all, which takes 1.6 uA less at ff_hot and raises the noise at the worst case by 2.5 uV (bench noise, ff_hot, 3.8 V, 50 uA).

Three attempts on the noise stretch row, at its worst case (ff_hot, 3.8 V, 50 uA, 188 uV with the regulator above), in trials of bench noise: pb_bias's IBIAS mirror at 16 times the area read 182 uV; the NMOS bias at four times its current read 223 uV, since it took more of IB's noise; the NMOS bias from a 1.8 Mohm resistor from VIN instead of IB read 162 uV, and 157 uV with the larger IBIAS mirror, but then the second stage's limit moved by a factor of 3 with VIN and corner and at ss_cold fell under the second stage's current at 50 uA, so that a load step dipped VOUT by 27%. None is kept. The stretch row, which gates nothing, stays missed, and the regulator document gives its worst figure and the split by source.

## Logic

Figures in this section come from `python3 rtl/bench/run.py` on the RTL and on the unit-delay gate netlist. model/pb_model.sv was not on this branch yet, so these runs used a placeholder of the model kept outside the repository. The pulse, synchroniser and reset checks do not read the model.

| Failure | Cause | Fix |
|---|---|---|
| CLKG AND ENG, the clock that pb_clkgen passes, carried a pulse of zero width in the RTL and of 1 ns in the gate netlist at every stop of the pump, 804 failed checks in each view | ENG was the AND of the two synchronisers, which falls at the rising edge of CLK that starts the last CLKG pulse, and pb_clkgen ANDs CLKG with ENG again | ENG is taken from the clock-gate flip-flop, which changes only while CLK is low |
| The reset test counted every sample as unknown while CLKG, ENG and RSEL all read 0 | `$isunknown` of a concatenation returned true in Icarus Verilog 13 | the test compares the XOR reduction of the outputs with 1'bx |
| On the gate netlist CLKG rose while RSTN was low, when RSTN fell less than 1 ns before a rising edge of CLK | the clear passes through three cells of 1 ns each before CLKG falls, so the pulse starts and is then cut | the pulse checks allow 5 ns after RSTN falls, the same bound as for CLK edges; a cut pulse at reset is a property of the asynchronous clear and is described in the logic's document |

## Measurement

| Failure | Cause | Fix |
|---|---|---|
| A run that stops exactly at the end of the no-load window was rejected as too short. | Time is a rounded floating-point number, and `wrdata` keeps nine digits of it, so the last sample can read just short of the window end. | A window counts as covered within one part in 10^8 of its end time. |
| Start-up read 13 to 40 us from a time near zero at some corners | EN and VIN/2 both start at zero and cross at random while VIN ramps, so the first EN edge was found before the supply was up | EN edges count only once VIN has reached half its largest value |
| Drift of the light-load windows read 1 to 3 mV at ss_cold | the first windows ended 5 us after each load step, while VOUT was still settling from the step | the windows are the last 5 us before each next step, 15 to 20 us after it |
| The events figures of a RANGE step read against the old target | the target node moves with the range pin, and its mean over a window that holds the step lies between the two targets | each window takes the median of the target node, which is the target after the step |
| Ripple of 2.31 mV at ss_cold, 3.8 V, 50 uA was start-up settling | VOUT was still coming down from a start-up overshoot through the window, and removing a straight line left that curve in | ripple is read over whole clock periods with nothing removed, and the drift of VOUT over the window is a figure with a row of its own (settling) |
| With KLU set for every bench, the loop bench at ss_cold, 3.3 V, 5 uA found an operating point with VOUT at 0.73 V and VPF at 1.23 V, and its inner-loop measure found nothing (CI run) | the circuit has more than one DC solution once the hold and comparator paths exist, and the sparse solver's Newton path ended in another one, which the default solver did not reach at any of the 30 loop runs | KLU is set in the transient benches alone, where it gave the same figures as the default solver sooner |
| CI took about 41 minutes on 8 cores, over the 30 minute goal | KLU slowed the loop bench from 25 to 61 CPU minutes, and the events runs started last, after the light-load runs | KLU in the transient benches alone, and the mode-change rows placed before the light-load rows so that the events runs start earlier. The next two CI runs took 1826 s and 1695 s, and the light-load runs now finish last |

## Datasheet

| Failure | Cause | Fix |
|---|---|---|
| The curve run of the loop and noise benches started four ngspice processes at once | `signoff sim` uses every core of the machine unless told otherwise | `make datasheet` runs it with `-j 2` |
| The Where column of the loop and noise rows read "No. of Data Rows" | the line printed above a figure was also taken from a deck's own log, which holds ngspice's lines | that context is read from a post script's output (`post.log`) alone |
| The core_area row came out with no worst figure | a figure of the layout itself has no line in `spec/values.csv` | its value is taken from `report.json` and its place from the sign-off table |
| Every row of the models configuration reads "met on the schematic" in the sign-off table, although the whole-circuit benches run the drawn cells extracted | the sign-off labels the rows of a configuration of kind models by the configuration and not by the netlists that its runs use | the datasheet takes only the status word from the table and gives each row's view from the configuration |

## Logic in the whole circuit

| Failure | Cause | Fix |
|---|---|---|
| With the gate netlist in d_cosim, CLKG, ENG and RSEL stayed low, while the RTL in the same deck ran and raised ENG one clock edge after EN | the input bridge reads x between its two thresholds, and each clock edge then reached the cells as 0 to x and x to 1, which the kit's flip-flop models take as two edges (the gate netlist went to x, the RTL shifted twice) | both thresholds of the input bridge at VIN/2, so no input passes through x |
| Bench top at tt, 3.8 V, 50 uA took 10.3 CPU minutes with the logic co-simulated against about 4 without it, with 184,326 time points against 81,423 | ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present | `set xtrtol=7` in the transient benches, which keeps the default step control: 4.3 CPU minutes and the same figures to the fourth digit |

## Model

Figures in this section come from the model bench, `signoff sim signoff/pixelboost.toml model --corner X --samples 0`, with the pump core, bulk stage and drivers extracted and the other blocks from the schematic, or from `make fit` and `python3 -m pytest tests/test_model.py` where a row says so.

| Failure | Cause | Fix |
|---|---|---|
| The pump fit read no column clk from its own run | `wrdata` with named vectors writes headers such as `v(clk)`, which the reader does not take as node names | the decks write `wrdata FILE all` after a `.save` list, as the other benches do |
| The loop run's search for a phase of -135 deg found none up to 100 MHz (tt) | the loop phase falls to -103 deg near 100 kHz and then rises again, since above about 300 kHz the loop gain flattens at about -20 dB through the feed-forward capacitor | the second pole is the one that, with an integrator, gives the measured phase at the measured crossover, and the integrator gain is raised so that the model crosses at the measured frequency |
| A loop deck run by hand outside signoff stopped on a BSIM4 check of a negative Vsat | signoff sets `ngbehavior=hsa` through its own `.spiceinit`, found through SPICE_USERINIT_DIR, and the kit's models need it | the bench runs ngspice only inside signoff's command, where that variable is set |
| iverilog refused to pass the bench's file name to the model (`Unable to bind variable`) | Icarus 13 binds a string parameter of an instance only to a literal, not to a parameter of the level above | the bench passes the file name as a macro, `-DPARAMETER_FILE="..."`, which expands to a literal |
| The model test read Rs 0.3% to 0.6% high at 57.5 uA (known Vo and Rs, `python3 -m pytest tests/test_model.py`) | the half-period mean that sizes each packet was a left sum of a falling ramp, and the bench sampled outputs up to one step stale | the mean is a trapezoid sum, and the bench brings the model up to date before each sample, half a step from any clock edge. The test then read Rs 0.02% from its known value |
| The pump fit at ss_cold had a residual of 4.7 mV and a drift of 9.9 mV inside its windows | VPUMP settles with a time constant of about 0.7 us at ss_cold, and the first window ended 5 us into start-up and the others 2.5 us after each step | start-up of 7 us and steps of 3 us |
| Under the planted fault of the stage 2 capacitors the model bench stopped at ss_cold on a pump curve that does not fall with load | VPUMP never passes 2.5 V with the load still off, so the first fit point lies below the second; the regulator runs were fed from the fitted pump and could not start either | the bench fits its line anyway and prints a note, and the loop and regulator runs are fed from 3 VIN behind 5 kohm, which measures the regulator whatever the pump does. `make fit` still stops on such a curve |
| `make fit` stopped at once with "another run is using build/signoff/pixelboost.sim.model" while a model bench ran | signoff sim keeps one run to each output folder | `make fit` gives signoff sim a folder of its own, `build/model/fit_CORNER` |
| The model's peak after a release of 50 uA at tt was 90.2 mV against 114.3 mV in the events bench, and its dip after 50 uA was applied 82.2 mV against 122.6 mV (`make model`, means over 500 ns, and `signoff sim signoff/pixelboost.toml events --corner tt --samples 0`). The model document had put the dip at about 0.5 V, which the record of the same command does not show | the model's pass current followed the loop's demand at once, through a conductance at VOUT, while in the circuit the second stage of pb_ota moves the pass gate with a bounded current | the pass current slews at most at Sp, the released load over the time to the VOUT peak in the regulator run (51.9 uA/us at tt). The dip stays short, since the circuit raises its pass current more slowly than it lowers it and the regulator run holds no clean step up from no load |
| In the first CI run of the model bench, row model_agreement read 308 to 513% at every corner, although the same bench had read 0.13% at tt in the working copy | ngspice lowercases the model line, so the path to the compiled logic in a clone under a folder with capitals did not exist, and d_cosim only warned and ran the whole circuit without its logic | the bench links the compiled logic into its run folder under a lowercase name, and counts a co-simulation that cannot load its logic as a failed run |
| The model's dip after a step from 0 to 50 uA was 83.0 mV at tt against 122.6 mV in the events bench (`make model`) | one slew, read from the release, served both directions, while the circuit's pass current rises at about 23 uA/us until the boost comparator of pb_ota takes effect, and falls faster | the regulator run steps from no load to 50 uA, and the model has a slew in each direction, each read as the ramp that leaves the same charge undelivered as the pass current (26.3 uA/us up and 44.7 uA/us down at tt). Row model_step holds the model's dip within 15% of the whole circuit's, and the model reads 4.1 to 9.7% shallow at the three corners |
| Read as the mean slope of the pass current to its new level, the rise was 33.4 uA/us at tt, and the model dips 91 to 101 mV with rises of 32 to 35 uA/us, against 121.5 mV in the regulator run (the model in Icarus on the bench's tt parameters, both ranges) | the circuit's rise is slow and then fast, and a linear ramp with the same end delivers more charge early | the slew is the ramp of equal undelivered charge, S = ΔI²/(2Q) |
| With the step at 20 us, the whole circuit's VOUT was still falling by 3.5 mV/us in the microsecond before it, about 11 mV above its target (the reference deck run by hand with the bench's header and netlists, tt) | VOUT overshoots to 3.90 V when the circuit starts up with no load, and returns at the loop's rate | the step is at 25 us, where VOUT falls by 0.45 to 1.27 mV/us at the three corners, and the bench prints that drift |
| The model's VOUT stood 18 mV above its target at 25 us, falling by about 5 mV/us, when the model took the step at the circuit's time (tt) | the model has no release comparator, so its start-up overshoot, above 4.1 V, decays at the rate of its loop | the model takes the same step at 50 us, where it stands within 0.1 mV of its target |
| The first model bench run with the step stopped with "the record does not cover 24 to 30 us" | each row of the model's record stands at the middle of its interval, so the record ended half a nanosecond short of the end of the search | the model runs a clock period past the search |
| The test of the model with known parameters read Rs 0.57% high in the 3.8 V range with a rise slew of 25 uA/us in its file (`python3 -m pytest tests/test_model.py`) | with the slower rise the model's start-up overshoot decays later, and VPUMP still moved in the test's first window | the test's file keeps 50 uA/us up and 40 uA/us down, and a test of its own checks that each slew acts on its own direction |
| The bleeder's figures moved by 0.7% at tt (Ib 51.37 to 51.71 uA) when the light load of the regulator run followed 50 uA instead of no load | its window, 15 to 20 us after the step, approached the level from the other side and had not quite settled | the light window is 20 to 25 us after its step (Ib 51.50 uA at tt) |
| With pb_ota's damping of 90 kohm and 14 pF the model's second pole went to its bound of 100 fc (4.2 to 5.0 MHz), a conductance of 5.2 to 6.3 mS, and its dip after the reference's step rested on the slews alone: 44.3 mV against 51.8 mV at ss_cold (14.6%, against the 15% of row model_step), 56.8 against 61.3 mV at tt and 68.3 against 71.2 mV at ff_hot. After the dip the model's VOUT stood 20 mV above its level 2 us after the step in the 3.3 V range, while the regulator run's was still 56 mV below (model bench at each corner before this change, and the model through `pixelboost.modelsim` on its tt parameter file) | the second pole was the one that gives the loop run's phase at fc, and the damping zero nearly cancels it in the loop gain, so the phase margin of 90.7 to 91.7 deg no longer carries the conductance from VOUT to the pass current | the model's gm is measured as the real part of the regulator's output admittance at fc in the loop run, 0.41 to 0.59 mS, and k follows from fc and gm. The model then dips 3.1 to 4.8% deeper than the whole circuit at the three corners, and its VOUT returns within 10 mV of its level 8.2 us after the step at tt in the 3.8 V range, where the whole circuit's takes about 10 us |
