=========================
mux8 Design Review Record
=========================

1. Findings
===========

The plan was reviewed before design work against the specification, by working concrete cases through
it at the worst corner. Every finding below was fixed in the plan. The table gives the failing case,
its severity, the fix and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A ring whose starved devices are held off runs under 100 Hz at tt, so VNEG stops near -0.38 V.
     - blocker
     - The starved devices next to the output are biased from ibias, a copy of the detector's
       reference current.
     - Oscillator bench, frequency against code at tt (every corner pending); startup row.
   * - R2
     - Six inversions around the loop make a latch at power-up.
     - blocker
     - The gating NAND and four starved inverters make five inversions.
     - startup row at both ramps; oscillator bench shows phi1 toggling.
   * - R3
     - Diode-connected pump devices take nodes a and b 0.6 to 0.75 V below the p-well, which turns on
       the vertical npn that ngspice does not show.
     - major
     - Clock-driven transfer devices and slow phase edges.
     - pump_forward_bias row (regulation bench, every corner) and the pump bench.
   * - R4
     - The calibration budget left out the synchronizer and the clock phase.
     - blocker
     - Second flop on the falling edge, settling only after a failing trial, budget in periods.
     - calibration_time row at every corner; the Icarus testbench of the logic checks cal_done on the
       all-pass and all-fail paths.
   * - R5
     - With vref absent the pump runs unbounded, and with vref at 0 V the search ends at code 0 with no
       cal_fail.
     - major
     - The ring is biased from vref, and the search needs "above" and then a passing check, with
       cal_fail after 8 periods.
     - no_reference_vneg and no_reference_cal_fail rows at ff, vref at 0 V and floating, en low and high.
   * - R6
     - At ss pump-down takes 2.7 ms and the first trial fails on pump-down alone.
     - major
     - Exponential pump-down budget, 25 kHz at code 7 at ss, the wait ends on the first passing check.
     - system bench at ss prints the held code. The comparison with the lowest holding code is pending
       with the model.
   * - R7
     - At 0 C one limit cycle outlasts the regulation run, so the ripple is a fragment of pump-down.
     - major
     - The detector's sense current sets a load floor, and every regulation run holds at least two
       whole limit cycles.
     - regulation_cycles row (regulation bench prints the cycle count).
   * - R8
     - A 2 um switch has about 1.8 kOhm at ss, 0 C, 10 % under the limit.
     - major
     - W = 4.5 um.
     - on_resistance row at ss.
   * - R9
     - An NMOS switch does not pass 1.2 V at 1.62 V.
     - minor
     - Pass range 0 to 0.7 V, off range 0 to 1.2 V.
     - on_resistance bench sweeps 0.1 to 0.7 V; the walk levels end at 0.7 V.
   * - R10
     - A subthreshold 5 V detector pair moves over four hundred times across the corners.
     - major
     - A matched nfet_01v8_lvt pair near threshold with 5 V cascodes.
     - Detector bench (trip, hysteresis, delay) and the regulated_output_mismatch row.
