=========================
mux8 Design Review Record
=========================

1. Findings
===========

The plan was reviewed before design work against the specification, by working concrete cases through
it at the worst corner. The first cut was then read against its netlists and its CI run, and the plan
was fixed again (R11 to R32, which include the five cases of a second reading of the plan as R18 to
R22). A reading of the CI waveforms and a held-out system run added R35, R36 and R38. The table gives
the failing case, its severity, the fix and the test or run that now covers it.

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
     - Second flop on the falling edge and a budget in periods. The settling period after a failing
       trial was later dropped (R19).
     - calibration_time row at every corner; the Icarus testbench of the logic checks cal_done on the
       all-pass and all-fail paths.
   * - R5
     - With vref absent the pump runs unbounded, and with vref at 0 V the search ends at code 0 with no
       cal_fail.
     - major
     - The ring is biased from vref, and the search needs "above" and then a passing check, with
       cal_fail after 8 periods.
     - no_reference_vneg and no_reference_cal_fail rows at ff, vref at 0 V, en low and high. The search
       no longer waits for "above" (R18); vref at 0 V gives no passing check and cal_fail at edge 9.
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
   * - R11
     - Pump gates shared with the plate clocks leave a and b floating while their plates fall, or short all
       three devices. The first cut moved about 1 nA at 50 kHz and put a 451 mV below the p-well.
     - blocker
     - Four phases: windows gx and gy through cross-coupled level shifters from VNEG to vdd, plate edges
       inside the window of the switch that holds the node, p2 rising before p1 falls inside gy. Each
       plate edge passes a series switch that only its own window opens.
     - pump bench at VNEG = 0, -0.5 and -0.7 V; pump_current row of the drawn pump (4.56 nA at tt,
       extracted); pump_forward_bias, pump_output and regulation rows at every corner.
   * - R12
     - Windows that rest at 0 V leave N2 conducting once VNEG passes about -0.6 V.
     - major
     - Windows swing from VNEG to vdd.
     - pump bench at VNEG = -0.7 V at every corner (3.1 nA at tt).
   * - R13
     - 135 nA at tt, 62 nA of it with the ring stopped, from inverters reading the detector's compare node
       near mid-rail.
     - major
     - Every stage that reads a slow node is current-limited or snaps: a limited 5 V first stage and 5 V
       inverters in the detector, starved tap readers and split-gate phase drivers in the ring.
     - supply_current row (35.2 nA at tt, 22.1 nA with the ring stopped, CI run at b97e0aa); the supply
       bench prints the current with the ring stopped and running.
   * - R14
     - The detector tripped at 3.5 nA at tt and 8 nA at ff, all of it drawn from VNEG.
     - major
     - Ten-device lvt stacks near threshold, 1.60 nA at tt and 3.62 nA at ff at the trip (detector bench).
     - detector_sense_typical and detector_sense_fast rows.
   * - R15
     - A strong pump with a slow detector overshoots by about 190 mV.
     - major
     - 85 fF plates on 7 pF, a detector delay of 8.2 us at tt (detector bench).
     - regulation_ripple row at every corner; detector_delay rows at tt, ss and ff.
   * - R16
     - calibration_time read 4.91 ms at ss and ff from searches that had failed.
     - major
     - cal_done_ms, vneg_v and channel_error_mv are printed only when cal_fail is low at the end of the
       run.
     - calibration_time row at every corner; post tests with a failed search.
   * - R17
     - startup read 183 us at tt with a 1 us ramp, against 31 us with a 1 ms ramp.
     - minor
     - nbias, loaded by 0.4 pF of starved gates, charged on the nanoamp of the trim legs; a 155 fF
       capacitor from vdd now lifts it with the supply edge (design notes).
     - startup row at both ramps: 30.6 and 3.6 us at ss, 14.5 and 1.0 us at tt (schematic ring).
   * - R18
     - A late or repeated reset finds the loop regulating, and a search that waits for "above" times out on
       a healthy chip.
     - major
     - The search accepts code 7 after three passing checks, whatever it finds at reset.
     - Icarus testbench: reset released at 2 ms and pulsed during operation; late_reset rows at ff (system
       run with rst_n released at 2 ms: cal_fail 0, VNEG -0.510 V, CI run at b97e0aa).
   * - R19
     - The longest path, every trial failing at its third check and the code ending at 7, took 22 periods.
     - major
     - No settling period; code 7 is accepted first, so cal_done rises by edge 18 from the first clock edge
       on every path.
     - Icarus testbench prints worst_done_periods; calibration_time row.
   * - R20
     - Scanning at 100 kHz takes more charge from VNEG than the lowest holding code delivers.
     - major
     - Rated rate 10 kHz. A channel change takes 61.8 fC at tt and 79.6 fC at ff on the extracted bank
       (bank bench), more than the 35 fC budgeted, so the rated rate loads VNEG with 0.6 to 0.8 nA; three
       attempts to reach the budget are recorded (signoff/pending).
     - scan_vneg_low and scan_vneg_high rows: the system run changes channels every 100 us from 10.0 to
       11.0 ms at every corner.
   * - R21
     - The forward-bias guard gated nothing and was read in regulation only.
     - major
     - A row of the project's own, read from supply rise.
     - pump_forward_bias row at every corner (regulation bench from supply rise, every p-well node of the
       pump and its shifters; 136, 191 and 156 mV at tt, ss and ff, CI run at b97e0aa); pump bench
       from VNEG = 0.
   * - R22
     - At ss, 0 C the reservoir's charge can carry a too-weak code through all three checks.
     - major
     - C3 kept at 7 pF, and a check passes only when below is released within its period and
       asserted in both of its halves, so a code whose below stays asserted on stored charge fails
       its first check and a code that only just outruns the load is not held (design notes, held
       code without limit cycles).
     - Icarus testbench reservoir-carry cases (no weaker code than the lowest holding one is held
       with cal_fail low; three of the seven slow loops end in cal_fail). system run at ss holds code 1
       with whole limit cycles after cal_done, and code 0 fails its trial there.
   * - R23
     - A stop at any instant can close a window while its plate still moves.
     - major
     - The ring's enable is a flop with asynchronous set, cleared only at a rising cap edge, so the ring
       stops after gx closes with no plate edge pending.
     - oscillator bench: ten stop and restart positions over one period at code 7 (stop_errors and
       restart_errors 0 at every corner).
   * - R24
     - Each window and shifter node falls from vdd to VNEG every cycle and costs 46 to 69 fC against 132 fC
       pumped.
     - major
     - Minimum transfer devices and shifters; the windows still fall straight to VNEG (33 to 56 fC a
       cycle on the schematic), which the pump bench counts in its net current. Three shifters that fall
       to vss first were built and dropped, the last because it let VNEG rise at power-up (design notes).
     - pump_current row of the drawn pump; pump_output and calibration_time rows at ss; the fall to vss
       first stays in signoff/pending with its three attempts.
   * - R25
     - A settling period and a late cal_fail let a failed search read as done.
     - major
     - cal_fail is final when cal_done rises; pump_output is averaged over at least two whole cycles from
       cal_done.
     - Icarus testbench (outputs held after cal_done); calibration_time and pump_output rows.
   * - R26
     - The ripple at code 7 with the detector delay comes to about 99 to 121 mV at ff.
     - major
     - Detector delay of 8.2 us at tt, 17.1 us at ss and 5.2 us at ff for a 10 mV overdrive, against
       one and a half code-7 periods (9.3, 16.9 and 5.7 us). ss stays 0.24 us over, with three recorded
       attempts (signoff/pending).
     - regulation_ripple row at every corner; detector_delay rows.
   * - R27
     - vref at 0.70 V drives VNEG to -0.73 V.
     - minor
     - vref rated 0.40 to 0.60 V.
     - pump_output_vref_high row, system run at ff with vref at 0.60 V (-0.610 V in the CI run at
       72baa30).
   * - R28
     - Leakage was read from runs whose search had failed, by falling back to the whole window.
     - major
     - Leakage, reduction, supply and channel error are read only when cal_fail is low and whole limit
       cycles lie in the window.
     - leakage, leakage_reduction and function_corners rows; post tests with a failed search and with no
       limit cycle.
   * - R29
     - A floating vref that settles high gives a trip out of the pump's reach.
     - major
     - A guard in the detector holds below and cuts the ring bias once vref passes 0.63 to 0.74 V over
       the corners and the crossings of process and supply, so the search ends in cal_fail with VNEG
       near 0 V. Two comparators hold it, one against the supply and one set by device ratios.
     - floating_reference rows at ss and ff from vdd/2 and from vdd; guard_assert and guard_release
       rows at every corner, and at the four crossings (make crossings).
   * - R30
     - The selected driver's nfet stack sat at VGS = \|VNEG\| and drew 6.6 nA at -0.7 V at ff.
     - major
     - Each driver's input comes through the window level shifter.
     - bank bench: 0.33 nA from VNEG at -0.7 V at ff with one channel on.
   * - R31
     - The p-well diodes were given in square metres, so the well junctions were missing.
     - major
     - Areas in um2 and um, on an equivalent of the kit's diode without its series resistance (design
       notes).
     - every VNEG figure; the design note with the diode check.
   * - R32
     - The function rows compared com with the input after the sensor's 10 kOhm.
     - minor
     - com is compared with the sensor's own source voltage.
     - function_typical and function_corners rows.
   * - R35
     - The detector's trip spread about 50 mV (one sigma) over eight samples at tt with vref at 0.60 V,
       two ff samples tripped beyond -0.70 V, and the hysteresis ran from 7.9 to 33.6 mV.
     - major
     - Reference mirrors of 0.84 x 20 um, sense mirror units of 0.42 x 4.5 um, fall trip at one
       reference current, and the hysteresis from a reference copy (design notes, spread of the trip).
       Every sample's trip now lies inside -0.645 to -0.37 V at both ends of the reference range, and
       the trip sigma at 0.60 V is 12.8 mV at tt and 13.8 mV at ff (other draws gave up to 19 mV). The
       hysteresis at 0.60 V reads 20.7 to 24.4 mV at ff, with three recorded attempts, because a
       current-ratio hysteresis follows the slope of the stacks.
     - detector_trip_vref_low, detector_trip_vref_high, detector_trip_sigma,
       detector_hysteresis_vref_low and detector_hysteresis_vref_high rows, 8 samples at tt and ff
       (the last in signoff/pending).
   * - R36
     - below bounced for 0.05 to 0.4 us after a release, so cycle counts took part cycles.
     - minor
     - The hysteresis switch no longer drives a unit's source, and a Schmitt stage holds n3 (design
       notes, bounces of below). The waveform tools refuse a cycle count over a bouncing flag.
     - below_bounces row (system bench, every corner); pytest cases of a bounce in either direction.
   * - R38
     - The ring's bias follows vref as the sense current does, and at ss, 0 C and 1.62 V with vref at
       0.40 V the search ended in cal_fail.
     - major
     - Open. A ring bias that ignores vref brought pump-down there from 3.9 to 1.0 ms, but the search
       still failed, because the limit cycle at that load (2.3 to 4.3 ms) is far longer than the
       0.5 ms check period, and the same bias broke the search at tt with vref at 0.40 V. The bias
       stays on the vref stack (design notes, ring bias against the reference).
     - pump_output_vref_low and cal_fail_vref_low rows at ss, ring_bias_cut and ring_bias_vref_spread
       rows (bias bench), all but ring_bias_cut in signoff/pending.
   * - R39
     - The datasheet rated vref from 0.40 V, where tt also ends in cal_fail, gave an unresolved 27 C
       leakage, and omitted the reset timing and the input range.
     - minor
     - Datasheet Sections 1, 3 and 4 corrected.
     - None, documents only.
