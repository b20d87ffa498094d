Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification and the plan. A second reading of the plan added three cases. Each row gives the
failing case, its severity, the fix taken or the reason for none, and the test or run that covers
it. Figures come from the schematic, through ``signoff sim`` on the named bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A dead time in which both bottom plates of a stage rest at one level turns the switches on
       backwards (about 2 to 3 pC per gap at ff_hot), which costs efficiency and headroom.
     - serious
     - The two plates of a stage are driven in complementary phase. The non-overlap of pb_clkgen
       serves break-before-make inside each driver, so a plate holds its level while both of its
       output devices are off.
     - Run 1 below. Rows efficiency and ripple.
   * - The specified NMOS body ties leave little overdrive at ss_cold, so Rs rises and VPUMP may
       fall under the 3.8 V headroom chain.
     - serious
     - The ties stay as specified. Switches are sized at ss_cold with their body-effect threshold,
       flying capacitors are 22 pF, and the pass device is sized for 0.15 V of dropout.
     - Run 2 below. Rows vout and startup at ss_cold with vsel 1.
   * - With PG as a high-impedance node and the divider's current alone at no load, the loop has a
       third pole and a second pole inside the crossover.
     - serious
     - The OTA's second stage drives a diode at PG that the pass device mirrors, and a bleeder
       holds at least 10 uA in the pass device at light load.
     - Run 3 below. Row phase_margin.
   * - Start-up is limited by the OTA's slew (I_tail/Cc), which puts t90 at 29 to 70 us.
     - serious
     - A slew boost of about 15 uA of tail current while FB is below about 0.9 VREF.
     - Run 4 below. Row startup.
   * - A late reference or bias current puts VPF across the pass device's gate and drain.
     - serious
     - pb_bias raises BIASOK only when IBIAS flows and VREF is above about 0.9 V, and the pump
       clock runs only while EN and BIASOK are both high.
     - Run 5 below. Row gate_stress, and row biasok_level, which reports the VREF level at
       which BIASOK rises (bench ``biasok``).
   * - A timer-only READY output would claim regulation that it cannot see.
     - serious
     - There is no READY output. A power-good output needs a comparator and a clock-loss detector.
     - Run 6 below, for the clock stop. Row ctrl_bench, whose bench requires CLKG to stop within
       two cycles of EN or BIASOK falling.
   * - Transistor-level logic makes the whole-circuit runs too slow for CI.
     - serious
     - No counter, a 60 us run, and the logic co-simulated on its gate netlist through d_cosim,
       with kit buffer cells at transistor level on its outputs.
     - Run 7 below, and ``make gates``, which runs bench top at tt once co-simulated and once
       with the gate netlist at transistor level (the logic document gives both).
   * - The loop through the compensation capacitor (VOUT, Cc, mirror diode, first-stage output,
       second stage, PG, pass device) has two integrators and almost no margin, which the main
       loop's margin does not show.
     - serious
     - A series RC of 100 kohm and 10 pF from the first-stage output to VSS. The loop bench breaks
       the Cc path in series with the OTA's VOUT pin and prints its margin.
     - Row inner_margin.
   * - A bleeder that senses its own current can cycle on and off between 5 and 15 uA of load,
       where no bench looked.
     - serious
     - The bleeder current is a copy of the pass current subtracted from a fixed current, so it
       falls linearly with load and has no positive feedback.
     - Rows phase_margin_light, vout_light and ripple_light.
   * - Ripple and efficiency are bound on the extracted core, but the core's wiring is only
       estimated until it is drawn.
     - serious
     - The core, the bulk stage and the drivers are drawn in Magic, and every whole-circuit bench
       runs their extracted netlists with capacitance.
     - Rows ripple and efficiency, and the analog configurations of the three cells.

Runs of the serious findings
----------------------------

Each run was made once, outside CI, on the schematic with estimated wire loads.

1. Plate gap (bench ``pump_gap``, 60 uA). With complementary plates the pump takes 326 uW at tt
   and 368 uW at ff_hot, with a reverse charge of 0.30 and 0.71 pC per cycle (tt) and 0.88 and
   1.71 pC (ff_hot) in stages 1 and 2. A gap of 3 ns raises the input power to 585 uW (tt) and
   814 uW (ff_hot), the stage 2 reverse charge to 16.6 and 26.5 pC, and lowers VPUMP by 0.13 and
   0.20 V. The full tables are in the pump's document.
2. NMOS overdrive (bench ``pump``, ss_cold, 60 uA). VPUMP is 4.485 V. At the end of a recharge or
   transfer the overdrive is 0.169 V (stage 1 NMOS), 0.000 V (stage 1 PMOS), 0.196 V (stage 2
   NMOS) and 0.268 V (stage 2 PMOS), with model thresholds of 1.26, 1.43, 1.23 and 1.15 V. The
   3.8 V range holds at ss_cold (row vout, -0.06 to 0.63%), so the specified ties stay.
3. Loop (bench ``loop`` in ``signoff run``, tt). The phase margin is 85.7 and 87.0 deg at no load
   and 80.7 and 82.3 deg at 50 uA (3.3 and 3.8 V), with crossovers of 31 to 41 kHz and a gain
   margin of 29.4 dB at 1 GHz, where the phase has not reached -180 deg. In ``top`` at tt with no
   load, the largest line of VOUT from 35 to 45 us above 1 MHz is 1.5 uV at 20 MHz, so no tone in
   the MHz range was found.
4. Start-up slew (bench ``top``, tt, 3.8 V, 50 uA). With the boost t90 is 6.8 us, and without it
   (the boost mirror's drain moved to VPF in a copy) 13.3 us. The steepest slope of VOUT is 0.80
   and 0.73 V/us, against I_tail/Cc of 2.8 V/us with the boost and 0.59 V/us without it, so with
   the boost the pump, not the OTA, sets the rise.
5. Late reference (bench ``top``, tt, 50 uA, VREF stepped from 0 to 1.2 V at 30 us). BIASOK keeps
   the pump off until the reference is present. The largest gate voltage is 3.96 V in both ranges
   and the largest MIM voltage 3.50 V. VOUT reaches 90% at 33.0 us (3.3 V) and 33.7 us (3.8 V)
   after EN.
6. Clock stop (bench ``top``, tt, 3.8 V, 50 uA, CLK held high from 25 to 35 us). VOUT falls from
   3.80 V to 1.68 V while the clock is held and is back within 3% at 38.0 us, with no gate above
   4.57 V. The loop winds up during the stop, and VOUT then overshoots to 4.63 V at 41.9 us.
   That overshoot was the windup of the first stage, which the hold and the windup comparator
   now remove (findings of the first landing below).
7. CPU time (bench ``top``, tt, 3.3 V, 50 uA, run by hand with ngspice's ``rusage``). The 60 us
   run took 138.7 s of analysis time with 79,955 accepted points and 342,356 iterations, against
   the 5 CPU minute budget. ``make test`` (pytest and the whole ``signoff run``) took 15.6 minutes on 8 cores.

Resolution of the second reading
--------------------------------

The three cases of the second reading of the plan were taken into the design as follows.

.. list-table::
   :header-rows: 1

   * - Case
     - Resolution
   * - Loop through the compensation capacitor
     - Fixed. The damping RC is in pb_ota and the row inner_margin holds the loop through Cc at
       45 deg at every corner, in both ranges, at 0, 5, 10, 15 and 50 uA. Its worst margin is
       72.8 deg.
   * - Bleeder between 5 and 15 uA
     - Fixed. The bleeder falls linearly with the pass current, and the rows phase_margin_light,
       vout_light and ripple_light hold 5, 10 and 15 uA at every corner.
   * - Ripple and efficiency on the extracted core
     - Fixed. Both rows are judged with the core, the bulk stage and the drivers extracted.

Findings of the first landing
-----------------------------

Four faults were found in runs of bench ``top`` and variants of it on the schematic after the
first landing. Each was fixed at its cause, and no limit was eased. The figures in the last
column come from one run of ``signoff run signoff/pixelboost.toml`` with the core, the bulk
stage and the drivers extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Covered by
   * - With 50 uA and the 3.8 V range at tt, EN low for 5 us drove VOUT to 4.21 V on restart,
       10.7% over target, and a 10 us clock stop to 4.63 V. The first stage and its damping
       capacitor wound up to a rail while the pump was off or the pass device in dropout.
     - While ENG is low the regulator holds PG at VPF and the first-stage output and damping node
       at VSS, so each enable restarts as at power-up. A windup comparator at the second stage's
       current limit clamps the first stage while the pass device is in dropout.
     - Rows events_peak and events_recovery (bench ``events``). After EN the peak is at most
       2.09% and the return within 3% at most 5.57 us, after the held clock 2.28% and 7.60 us.
   * - Removing 50 uA lifted VOUT by 4.6 to 6.2% at every corner, and only the divider and the
       bleeder discharged the 200 pF, so VOUT needed about 13 us to return within 1%.
     - A release comparator, the mirror image of the slew boost, takes up to 9 uA from the
       first-stage output once FB is about 1.5% above VREF, which turns the pass device off and
       the bleeder fully on.
     - Rows events_peak and events_recovery. The release peaks at 3.74% at ff_hot and is back
       within 3% after at most 1.16 us and within 1% after at most 4.97 us.
   * - Efficiency at ff_hot was 34.4% against 30% and noise 281 uV against 300 uV before the
       drawn parasitics were added.
     - The drivers' output stages were made smaller with a slow NMOS turn-on, which took the
       switching loss at ff_hot and 58 uA from 122.7 to 103.0 uW (loss bench, schematic). The
       first-stage tail went from 4 to 2 uA with a moderate-inversion input pair and Cc of
       8.2 pF, which repaid the current of the new comparators and lowered the noise.
     - Row efficiency, 30.48% at ff_hot with the drawn cells extracted. Row noise, 211 uV at
       ff_hot in the 3.8 V range with no load.
   * - The worst ripple, 2.31 mV at ss_cold in the 3.8 V range, was start-up settling, which the
       straight line removed from the window left in.
     - Ripple is read over whole clock periods with nothing removed, and the drift of VOUT over
       the window has a row of its own, settling, at 1 mV.
     - Rows ripple and settling. The worst ripple is 0.36 mV and the worst drift 0.34 mV, both at
       ff_hot in the 3.8 V range.

Findings on the plan's additions
--------------------------------

Three findings on the plan's later additions bear on this cut. The others concern the model,
which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Covered by
   * - The events bench could not produce usable figures. After a RANGE step down VOUT starts
       15.2% above the new target, and recovery counted from the start of an EN-low or held-clock
       event holds the event itself.
     - Each event is timed from its end. After a RANGE step the peak is taken against the new
       target and only once VOUT has first crossed it.
     - Bench ``events`` at every corner, with each event's peak and return times printed. Its
       post has pytest cases on synthetic waveforms with known events.
   * - A 1% recovery in 10 us is beyond a loop that crosses near 30 kHz.
     - The row holds the return within 3% to 10 us, and the 1% time is printed with no bound.
     - Row events_recovery. The 1% times reach 11.50 us, after the held clock at ss_cold.
   * - CI could not hold 30 minutes with the new runs, since ``top`` ran 40 times.
     - ``events`` runs in two parts per corner, each of which visits both ranges, and the light
       loads are load steps in one run per range and corner (bench ``light``).
     - The CI time, recorded in the README.

Corner crossings
----------------

The supply crossings were run once on the schematic, with ``signoff sim`` and ``--at vdd``, at
ff_hot with VIN of 1.62 V and at ss_cold with VIN of 1.98 V. No row was missed.

.. list-table::
   :header-rows: 1

   * - Run
     - ff_hot, 1.62 V
     - ss_cold, 1.98 V
   * - ``pump`` at 58 uA, VPUMP and input power
     - 4.572 V, 349 uW
     - 5.580 V, 434 uW
   * - ``loop``, worst phase margin and inner margin
     - 80.3 and 109.3 deg
     - 82.0 and 71.3 deg
   * - ``top`` at 50 uA, worst output error (3.3 and 3.8 V)
     - 2.20% and 2.50%, in the no-load window
     - 0.38% and 0.49%
   * - ``top``, efficiency at 3.3 V and t90 at 3.8 V
     - 44.9% and 14.0 us
     - 36.2% and 5.9 us
   * - ``top``, largest gate and MIM voltages
     - 3.82 and 3.22 V
     - 4.24 and 3.84 V

The output error at ff_hot with 1.62 V came from the slow return after the load was removed at
45 us, which the release comparator now shortens. The supply crossings were not rerun after the
mode changes.

The crossings of devices against passives have corners of their own in
``benches/crossings.toml``, outside ``signoff/``, and ``make crossings`` runs top, loop and noise
at both. The figures below come from that run on the design as it stands, with the core, the bulk
stage and the drivers extracted. Every row of those benches was met.

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold devices, fast passives
     - ff_hot devices, slow passives
   * - ``top``, efficiency at 3.3 V
     - 43.24%
     - 31.15%
   * - ``top``, worst output error (3.3 and 3.8 V)
     - 0.03% and 0.08%
     - 0.13% and 0.18%
   * - ``top``, ripple and drift at 3.8 V
     - 0.49 and 0.46 mV
     - 0.08 and 0.06 mV
   * - ``top``, t90 at 3.8 V
     - 8.8 us
     - 6.3 us
   * - ``top``, largest gate and MIM voltages
     - 3.83 and 3.16 V
     - 4.24 and 3.81 V
   * - ``loop``, worst phase margin and inner margin
     - 84.0 and 66.2 deg
     - 79.5 and 93.6 deg
   * - ``noise``, worst, 3.8 V, no load
     - 192 uV
     - 208 uV

The first run of ``make crossings`` after the mode changes, with Cc of 11 pF, missed row settling
at the slow-device crossing in the 3.8 V range (1.20 mV against 1 mV), because VOUT overshot by
1.7% on leaving dropout at the end of start-up. Cc of 8.2 pF with a smaller input pair fixed it,
as the design notes record.

Findings on the model
---------------------

Two findings on the plan's model concern its planted fault and its agreement.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Covered by
   * - The planted fault on a flying capacitor was too weak. One stage 2 capacitor of one unit
       instead of twelve lowers VPUMP at 58 uA and ss_cold by only about 0.13 V, still above
       4.20 V, and row model_agreement cannot see a fault that the fit and its reference share.
     - The fault sizes both stage 2 capacitors one unit, in the schematic and the layout script
       alike, and the project's own row model_headroom holds the model's VPUMP at 50 uA to the
       4.20 V headroom budget.
     - The fault entry fault_pump_capacitor of ``signoff run``, which the run that CI made on
       commit 0ae30e4 reports as caught by row model_headroom, with the model's VPUMP at 1.03 V
       at ss_cold (4.63 V at ff_hot, where the fault leaves headroom).
   * - The model's agreement was nearly circular, since its output at 50 uA came from a line
       fitted to the same bench at the neighbouring loads, and its regulator came from no
       simulation at the corner.
     - The reference is the whole circuit at 50 uA, which the fit never sees. The regulator's
       crossover, proportional term, slew, quiescent current, bleeder and dropout come from a loop run
       and a regulator transient at the same corner. A pytest recovers a known Vo and Rs within
       0.5%, and cs_pf is printed as an effective figure.
     - Row model_agreement (bench ``model``) at every corner, at most 0.16% (ss_cold) in the run of
       ``signoff run signoff/pixelboost.toml`` that CI makes, and the pytest of the model, which
       recovers Vo and Rs within 0.02%.

Findings on the drawn core, the model and the logic
---------------------------------------------------

Six findings came from runs of the whole circuit with the pump core, the bulk stage and the drivers
extracted, from the sign-off run that CI made and from a fresh clone, and the plan's review added a
seventh on the run time of CI. Each was fixed at its cause and no limit was eased. The figures in
the last column come from the run of ``signoff run signoff/pixelboost.toml`` that ``.ci/run`` made
on commit 0ae30e4 in a clean clone, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Covered by
   * - A load step from 0 to 50 uA with 100 ns edges dipped VOUT by 3.2 to 3.8% in the 3.3 V
       range, and its release lifted VOUT by 2.1 to 3.7%, so the TX high level of a sensor's row
       depended on the row before. The events bench did not show the dip.
     - pb_ota reaches its second stage through a damping resistor of 90 kohm with 14 pF, so that
       the first stage's and Cc's current move M9 at once, a resistor from VIN feeds the second
       stage 1 to 2 uA so that M9 changes its current by less than a factor of 2 over a step, and
       the bleeder's gain is 1. The capacitor into the second stage that the plan proposed was
       tried and helped little (design notes). Bench events steps the load both ways in both
       ranges in its part 1 and prints each step's dip and peak.
     - Row events_load_band (the project's own, 3%), worst 2.17% at ff_hot in the 3.3 V range;
       bench step on the regulator alone, 1.39 to 2.22% (regulator document).
   * - The efficiency at ff_hot, 50 uA, 3.3 V stood at 30.80% against 30%, with most of the
       circuit still schematic, and every microampere from VPF costs three times VIN.
     - Bench power splits the input power by block and branch. The pump switches went from 250,
       120 and 20 um to 120, 60 and 14 um with wider fingers, and pb_ota's IB, NMOS bias and
       comparator tails and the divider's current were cut. pb_ota and the divider now take 7.7
       instead of 11.9 uA from VPF at ff_hot.
     - Row efficiency, 35.17% at ff_hot; the pump document's table of input power by block at
       three corners (bench power).
   * - CI took 53 minutes and 4.75 CPU hours, about 2.4 hours on a machine of 2 cores. Each of the
       30 loop runs ended with a 241-point DC sweep of the reference that depends on neither load
       nor range, and the longest single run, events, took 12 minutes.
     - The sweep is bench biasok, once per corner. Events runs in two parts of at most 4.5
       minutes. The extracted core is 20 devices instead of 82, events and light run with a 2 ns
       largest step after a trial showed their figures unmoved, fault_pump_capacitor reruns only
       the model bench's run without its reference, and pytest runs beside the sign-offs.
     - ``time .ci/run`` in a clean clone: 1193 s and 133.3 CPU minutes, with the CPU table by
       bench in the README.
   * - The model's dip after a step from 0 to 50 uA was 32% smaller than the circuit's (83
       against 123 mV at tt), since one pass-current slew served both directions.
     - The model takes a rising and a falling slew of the pass current from its regulator run and
       a proportional conductance from an admittance sweep of its loop run, and its reference
       steps from no load to 50 uA.
     - Row model_step (the project's own, 15%), worst 6.2% at tt.
   * - The integrated noise read 138 to 164 uV at 50 uA and 179 to 211 uV at no load, against the
       stretch row of 150 uV.
     - ``make noise-split`` splits the noise by source (regulator document). The bleeder's gain of
       1 removed most of the no-load excess, and the worst case moved to 50 uA, where IB's noise
       reaches VOUT through the limit device of the second stage. Three attempts are recorded in
       the design notes, and none is kept.
     - Row noise, 189 uV at ff_hot, 3.8 V, 50 uA; the stretch row stays missed, which gates
       nothing.
   * - ``make typ RANGE=3v8 ILOAD=20u`` printed its figures and ended in make's Error 1, since the
       efficiency row stands at 50 uA in the 3.3 V range; at no load it would fail the same way.
     - ``make typ`` and ``make corners`` end in an error only when a simulation fails or a figure
       is missing, and keep their errors for conditions outside the specification; rows are
       judged by ``signoff run`` in ``make test``. The README says what each target's exit status
       means.
     - pytest cases of python/pixelboost/measured.py on run folders with figures, a crashed run,
       a missing figure and a garbled line.
   * - CI was over its limit before the new rows were added (plan finding 16).
     - CI is held to 20 minutes on 8 cores and 2.5 CPU hours, with a CPU table by bench in the
       README before each addition.
     - ``time .ci/run`` as above, 19 min 53 s and 2.22 CPU hours; the margin to 20 minutes is
       small, and the runs of bench light end last.
