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
     - Run 5 below. Row gate_stress.
   * - A timer-only READY output would claim regulation that it cannot see.
     - serious
     - There is no READY output. A power-good output needs a comparator and a clock-loss detector.
     - Run 6 below, for the clock stop.
   * - Transistor-level logic makes the whole-circuit runs too slow for CI.
     - serious
     - No counter, a 60 us run, and the logic co-simulated on its gate netlist once it lands.
     - Run 7 below.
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
     - Not built yet. The core keeps its estimated wire loads, and both rows stay on the pending
       list until the whole-circuit bench runs the extracted core.
     - Pending list.
