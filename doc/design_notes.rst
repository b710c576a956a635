===================
mux8 Design Notes
===================

Each note gives a design failure met while building the circuit, its cause and its fix.

1. Ring oscillator
==================

1.1 Ring in the megahertz range
-------------------------------

The first oscillator bench biased the ring from an nfet_01v8_lvt of W = 1 um, L = 2 um with its gate at
vref. That device passes microamps at 0.5 V, so the ring ran at 2 to 7 MHz and one run of the bench took
3.5 CPU minutes. The bias device belongs to the level detector, which sizes it for 1 to 2 nA, and the
bench now takes ibias at that level.

1.2 Phase buffers that never reached the rail
---------------------------------------------

The first phase driver mirrored the bias diode (pfet_01v8_hvt, W = 0.42 um, L = 4 um) with W = 12.6 um
at the same length for thirty times the current, and phi1 reached only 0.59 V. In weak inversion the hvt
pfet of this kit barely scales with width (W = 12.6 um gives 2.75 times the current of W = 0.42 um, see
the mirror table), while a shorter channel raises the current strongly (L = 0.5 um gives 17 times). The
nfet scales with width as expected. The pfet ratios are now set by channel length, the nfet ratios by
width, and phi1 swings rail to rail with a 1 us edge at tt, code 4.

1.3 Pump output stuck near -0.2 V
---------------------------------

With phi1 and phi2 taken from two adjacent ring stages, phi2 followed the inverse of phi1 one stage
delay later, so both phases were high together once per period. N1, N2 and N3 then conducted at the
same time and shorted vneg to vss, and after 1 ms at trim 7 the pump output stood at -0.20 V at tt.
Each phase is now a starved AND of two taps two stages apart (o0 with o2, o1 with o3), which is high
for 108 degrees of the period, so the phases never overlap high. The same settling run then held VNEG
at -0.49 V after 1 ms.

1.4 Whole-circuit runs too slow for CI
--------------------------------------

With the ring biased at the full detector current (about 3.7 nA at tt) it ran near 400 kHz at code 7,
and 1 ms of the whole circuit took 4 CPU minutes. The ring's reference diode was shortened to L = 1 um,
so each trim leg carries about a fifth of ibias, and 1 ms of the same bench took 66 CPU seconds.

1.5 Phase generator edges and crossbar charge
---------------------------------------------

The first sharpening stage after each tap was starved on both sides with wide starved drains on its
output, and gave edges of 240 to 390 ns and 74 nA of supply at tt. The tap readers, starved at six to
nine times the ring current, took about 70 fC of crossbar charge a tap edge. The readers now run at
the ring-stage current with small output nodes, and each phase leaves through a split-gate driver:
two copies of its gate logic drive the output pfet and nfet separately, one starved at its pull-down
and one at its pull-up, so the output devices are never on together.

1.6 Unbalanced starved pair
---------------------------

With the starved pfet at 16.8 times the bias diode and the nfet at about four times, rising tap edges
were five times faster than falling ones and the margin from gy to the cap edge fell to a third of a
stage delay. The starved pfet and nfet are now balanced.

1.7 hvt pfet bins that stop the simulator
-----------------------------------------

pfet_01v8_hvt at L = 0.5 or 0.6 um stops ngspice with a fatal model-parameter error at ss (negative
Dsub or Pclm), which signoff's start-up file turns into a warning. The starved pfets are 0.8 to 1 um
long, and the hvt pfet at 0.42 x 0.15 um, whose copy ratio moves from 133 to 1462 over the corners, is
never used as a mirror.

1.8 Enable flop cleared at the wrong edge
-----------------------------------------

With the enable flop's D tied low, en_n rising while cap was high cleared the enable at the falling
cap edge, forced o0 high early, and gx rose 0.1 us after gy fell. The run used the default time step,
so part of it may be an artefact. D is now gy, which is high at every falling cap edge and low at
every rising one, so the enable can only clear at a rising cap edge, two stage delays before o4 rises.

1.9 Edges measured on a coarse time step
----------------------------------------

Without a maximum time step, phase edges of 10 to 25 ns read up to 240 ns, and 13 false order errors
came from a slot taken from the start-up periods, while the bias was still settling. The oscillator
bench runs with a 5 ns maximum step, takes each slot from its own period and starts after three
periods.

1.10 Slow start after a fast supply ramp
----------------------------------------

With a 1 us supply ramp the first full-swing plate edge came 187 us after the supply reached 90 % at
ss, and 203 us once the plate drivers were gated, against 3.3 us with a 1 ms ramp (startup bench).
The first cut showed the same ratio (183 us and 31 us at tt). The bias came up within 20 us, but
nbias, which carries about 0.4 pF of starved gates, rose at 2.3 mV/us on the nanoamp of the trim
legs and reached its working level only after 180 us. A 155 fF capacitor from vdd now lifts nbias
with the supply edge, and the first plate edge comes 30.6 us after a 1 us ramp and 3.6 us after a
1 ms ramp at ss, and 14.5 and 1.0 us at tt.

1.11 Phase intervals over mismatch
----------------------------------

In one of eight mismatch samples at tt the cap fall came 1.41 slots before gy closed, against the two
whole slots of the phase contract (oscillator bench, code 7). The phase generator's own path delays
leave that interval at 1.81 slots nominal at tt, 1.98 at ss and 1.73 at ff, and the rising tap edges,
set by starved pfets of 0.42 x 0.9 um, spread it by about 0.3 slot. The falling edges, set by the
2.4 x 4 um starved nfets, spread by about 3 %. Three attempts were run, and the ring is unchanged:

1. Starved pfets as three fingers of 0.42 x 2.7 um left no sample failing, but code 7 ran 19 % slower
   (132 kHz at tt), which puts code 4 under 150 kHz at ff.
2. Fingers of 0.42 x 2.2 um and the phase generator's starved pfets as two 0.42 x 2 um devices left
   one sample at 1.45 slots.
3. Two more tap readers in the o4 path closed both windows later, and no sample failed at tt. The
   added delay is 0.2 slot at ss and 0.7 at ff, so the gap after gy fell to 0.94 slot at ff, two stop
   runs failed at ff, and with fingers of L = 2 um the code-0 run at ss printed no figures.

1.12 Enable flop held between its states
----------------------------------------

At ff the first stop run of the oscillator bench raised en_n about 40 ns before a rising cap edge,
inside the kit flop's recovery window. Its master latch settled at 0.87 and 0.83 V and stayed there
for the whole 11 us stop, and the flop drew 45 uA from vdd (idd_stopped_na). Gear integration at 5 ns
steps damps the latch's regeneration, whose time constant is tens of picoseconds, so the run holds a
balanced state that a real latch leaves at once. With Gear (backward differentiation), a step many
times the latch's regeneration time damps its growing mode instead of following it. The stop and
restart checks pass in that run, and the latch's slave held en low throughout.

The bench read the stopped current from that first stop alone, so the printed figure was not the
chip's. It now reads it from the stop requested furthest ahead of the next cap rise, which releases
the set almost a whole period before the clock edge. In a rerun at ff (signoff sim, schematic ring_osc)
that gave 13.2 nA, and the metastable stop still passed its stop and restart checks.

2. Switch bank
==============

2.1 Microamps into VNEG from the p-well diode
---------------------------------------------

The p-well to deep n-well junction of the drivers was first given as area = 480 and perim = 104, and
VNEG drew 9.1 uA at every corner. It was then taken for a unit error and given in square metres, which
scales the junction to nothing. The kit's diode does take square microns and microns (its cj is scaled
by 1e-12): a run of the diode alone at 70 C gives 0.135 pF at tt and 0.104 pF at ff for 480 um2.

The real cause is the diode's series resistance, which the kit divides by the area. For a few hundred
square microns it is about 2e-12 Ohm, and the matrix becomes ill-conditioned. An operating point of
the diode alone from -0.5 V to 1.8 V shows 3.8 pA in the junction and exactly 0 A in the source that
feeds the well, and behind the 100 kOhm of a bench source the node went singular and read microamps.
Every p-well junction is now the equivalent of design/pwell_diode.spice, which keeps the kit's
junction, sidewall, saturation, breakdown and temperature parameters and its corner switches and drops
the series resistance. With it the same operating point reads 1.47 pA at ff, 70 C, and the capacitance
is unchanged. The check is kept as the well diode of every block.

3. Level detector
=================

3.1 Channel length out of the model bins
----------------------------------------

The first branch stacks used nfet_01v8_lvt of L = 40 um, and ngspice stopped with "could not find a
valid modelname". The longest bin of that device is 20.2 um, so each branch is four devices of
L = 20 um in series.

3.2 Slow compare node
---------------------

The first detector of the second cut drove a compare node of 4.4 to 7.6 fF over 0.8 to 1.4 V on about
0.3 nA of overdrive, and took 39 us at tt against 17 us. The sense current now enters a pfet diode and
is mirrored five times (six with the hysteresis unit) against three mirrored reference units, into a
compare node. The compare current is about three times the trip current while VNEG still carries one
sense current. Wiring the reference stacks straight to
the compare node doubled the fall delay with their internal capacitance, and a fourth unit of compare
current added gate load and made it slower.

3.3 Conduction near the trip
----------------------------

The Schmitt trigger of the first detector read the first stage's output with no current limit, and held
near the trip it drew 14 nA at tt and 68 nA at ss. Plain 1.8 V inverters on the slow stage outputs
took 1.5 to 2.2 pC an edge. The first stage is now a 5 V nfet limited to one reference current,
followed by two 5 V inverters, whose current at mid-rail is tens of nA at most, and the 1.8 V output
inverter.

3.4 Bench holds that flipped the output
---------------------------------------

A triangle at 1 V/ms showed 74 mV of hysteresis, mostly lag in the compare node, and holds 2 mV inside
the triangle's trips flipped the output. The triangle now moves at 25 mV/ms near the trips, and the
holds sit 5 mV inside them.

3.5 Follower drain swing
------------------------

With the compare node held at vdd less one VGS by an nfet follower, the follower's drain drifted up to
1.18 V at ss between trips and had to come down about 0.44 V before compare moved, about 10 us of the
25 us delay at ss. A 5 V diode of L = 0.5 um now clamps compare 50 to 70 mV above the first stage's
threshold. Its current is capped at one reference current by two mirror units, paid for by halving the
reference feed, and the first stage reads compare through an nfet_01v8_lvt of L = 0.25 um. The delay
for a 10 mV overdrive is now 8.2 us at tt, 17.1 us at ss and 5.2 us at ff (detector bench), against
9.3, 16.9 and 5.7 us for one and a half code-7 periods. The three attempts recorded for ss:

1. A faster second stage alone gave 19.1 us at ss.
2. An uncapped 5 V diode clamp gave 18.8 us at ss, drew 2.1 nA more at tt and cut the hysteresis to
   9.9 mV at ss.
3. A capped clamp with an lvt first stage gave 16.7 us at ss but drew 0.3 to 0.8 nA more at every
   corner, and with a weaker cap 17.9 us. The build kept is the capped clamp with half the feed.

A cascode used as a clamp bounded its source and not the compare node, and an lvt diode clamp put
10 fF on compare. The sense stack alone lags about 9 us at ss, which sets the floor.

3.6 Reference guard against the supply
--------------------------------------

The guard compares a stack of ten 5 V pfets of L = 20 um from vdd against two 5 V nfets, all gated
by vref. It asserted at 0.709, 0.653 and 0.718 V and let go at 0.694, 0.635 and 0.700 V at tt, ss and
ff (detector bench). A 5 V nfet against the lvt reference stack spread 220 mV over the corners,
because the two device types track poorly with temperature. The pfet current depends on vdd less
vref, so the trip moves by 0.3 to 0.4 V per volt of supply: at ss with 1.98 V it asserts only at
0.79 V, and at ff with 1.62 V it lets go at 0.60 V. Left to the pfet stack, which charges its own
nodes on picoamps at ss, guard_n started low and held below and the ring bias through the supply
ramp, and the first pump clock came 227 us after a 1 us ramp and 270 us after a 1 ms ramp at ss
(startup bench). A 24.5 fF capacitor to vdd now carries guard_n up with the supply, and the guard
trips moved by under 8 mV (0.660 and 0.628 V at ss).

At the crossings of process and supply this single comparator missed twice (make crossings): at ss
with 1.98 V it asserted at 0.795 V, and at ff with 1.62 V it let go at 0.596 V, inside the rated range,
so a chip there would end its search in cal_fail. DC sweeps of single branches at eleven settings of
corner, supply and temperature ruled out the simple cures. The lvt reference copy against the 5 V pair
spread from under 0.45 V at 70 C to 0.78 V at ss and 0 C. A branch of two diode drops under a 5 V
input device does not follow vdd, but its trip rises with temperature, from 0.59 V at 0 C to 0.82 V at
70 C. At W = 4 um that branch ran on about 1 pA, where the default gmin set its current and hid the
temperature slope. The guard now holds on either of two comparators. The supply comparator decides
when hot and at low supply, and a ratio comparator, a second pair against five pfet copies of the
diode-drop branch at W = 20 um, decides when cold or at high supply. Three attempts were run:

1. The ratio comparator with 24.5 fF on its node and a 9-pfet stack over a 0.64 um pair lagged the
   10 mV/ms bench ramp by 40 to 65 mV (46 mV of apparent hysteresis at tt, 102 mV at ss with 1.98 V).
2. Without the capacitor and at twice the current, with 13 pfets over a 0.42 um pair, it let go at
   0.594 V at ff with 1.62 V.
3. With 10 pfets it asserts between 0.626 and 0.738 V and lets go between 0.606 and 0.718 V at tt,
   ss, ff and the four crossings (detector bench). This is the guard in the design.

The margins are 6 mV at the release (ff with 1.62 V) and 12 mV at the assert (ff with 1.98 V), and the
trip spreads about 8 mV over the eight mismatch samples at tt (0.703 to 0.728 V), against 1.2 mV for the
single comparator. The ratio branch draws from vdd at all times, and the guard takes 46 pA at tt with
vref at 0.5 V against 35 pA before (guard_idd_na). Settings off the corners' own temperatures (ss at
70 C, ff at 0 C) were not run.

3.7 Spread of the trip over mismatch
------------------------------------

Over eight fixed-seed samples the first detector tripped from -0.736 to -0.577 V with vref at 0.60 V
at tt (54 mV, one sigma) and from -0.758 to -0.579 V at ff (detector bench). The kit models only
threshold mismatch, so each group was enlarged ninefold in a run of its own at tt. The reference
pfets (two diode units and one feed unit of 0.42 x 2 um) took the sigma to 32 mV, the nfet mirror to
50 mV, the sense mirror to 49 mV, and the first stage and clamp left it at 55 mV. Trips beyond 70 mV
from -vref were read on the fast part of the triangle, which also inflated the hysteresis of those
samples to 28 to 37 mV. The bench now prints the hysteresis at 0.40 and 0.60 V only from trips on
the slow part.

The reference pfets are now two diode and two feed units of 0.84 x 20 um, the nfet mirror has two
diode units of 0.42 x 4 um, and the sense mirror has two diode and six pull units of 0.42 x 4.5 um.
The six pulls put the fall trip where the sense current equals the reference current. The sixth sense
unit that gave the hysteresis is replaced by a 0.98 x 19 um copy on rmirror, which a switch joins to
compare while below is high. The detector bench with 8 samples gave the figures below, before the
Schmitt stage of Section 3.9 was added.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - fall trip, vref 0.40 V
     - -0.423 to -0.392 V
     - -0.427 to -0.392 V
   * - fall trip, vref 0.60 V
     - -0.636 to -0.573 V (19 mV sigma)
     - -0.644 to -0.573 V (22 mV sigma)
   * - hysteresis at 0.40 V
     - 9.9 to 13.7 mV
     - 10.0 to 13.0 mV
   * - hysteresis at 0.60 V
     - 16.6 to 20.8 mV
     - 21.1 to 25.3 mV

A second draw of samples (seed 2) gave 13 mV at tt and 15 mV at ff at 0.60 V. On the design with the
Schmitt stage and the compare dummy of Section 3.9, whose devices shift the fixed draws, the same
bench gives a trip sigma of 12.8 mV at tt and 13.8 mV at ff at 0.60 V, falling trips from -0.421 to
-0.398 V at 0.40 V and from -0.631 to -0.584 V at 0.60 V, and hysteresis from 10.7 to 12.9 mV at
0.40 V and from 16.6 to 19.7 mV at 0.60 V at tt, but 20.7 to 24.4 mV at 0.60 V at ff. The sigma
therefore sits near 15 mV and moves by a few millivolts from one draw to the next. The delay was 8.21, 16.9 and
4.69 us at tt, ss and ff. The hysteresis is a current ratio, so it follows the slope of the stacks,
which at ff is twice as steep at 0.40 V as at 0.60 V. The nominal ff run already gives 11.8 and
23.1 mV, and 10 to 20 mV at both ends of the reference range needs a hysteresis of another kind.
The attempts:

1. Reference units made larger with the same single feed and the same ratios gave 17 mV at tt, with
   the hysteresis spread from 8.7 to 14.8 mV by the small sixth sense unit.
2. A pull-down unit switched at its source from n3 moved the hysteresis to the static side, but the
   switch's channel charge pulled compare down at every assertion, and below bounced (no hysteresis
   in 6 of 8 samples). The large rmirror copy switched at its source drew charge from compare the same
   way, and the tt delay rose to 11.2 us. The switch now sits between the copy and compare, and the
   precharged node pushes compare up instead.
3. With the fall trip at 1.2 reference currents one ff sample tripped at -0.666 V. Four diode and
   eleven pull units (fall trip at 1.09) with a 16 um nfet mirror took 11.2 us at tt. Pull-downs of
   2 um against diode units of 8 um ran fast but drifted the trip 17 mV deeper at ff. Each fall in
   trip current slowed the ss delay (19.2 us at 0.89 reference currents).

The large rmirror then followed vdd through its gate area on a 1 us ramp and came down on one
reference current, and the first pump clock came 62 us after the ramp at tt (startup bench). About
200 fF from rmirror to vss and 50 fF from nmirror to vdd start both mirrors on their strong side
(12.3, 32.7 and 4.9 us at tt, ss and ff).

3.8 Supply ramp coupled into VNEG
---------------------------------

During the supply ramp VNEG rose with vdd to +0.15 V at ss, about 9 % of the supply, through the
p-well junctions, and once the ring started within microseconds of the ramp, the first cycles took a
0.10 V below vss while the p-well stood at +0.15 V: 250.1 mV of forward bias (regulation bench). The
detector's sense well holds nfets only, so its deep n-well, the largest of the three junctions, is
now tied to vss, and the same run reads 190.7 mV.

3.9 Bounces of below after a release
------------------------------------

In system runs below fell at the release trip, rose again 0.05 to 0.2 us later and fell once more
(8 such pairs in the first 1.3 ms of the system bench at tt with vref at 0.60 V, none in 5.4 ms at
0.50 V on the same design). The ring's restart played no part, because the first window edge came
about 0.5 us after the release. The hysteresis unit's switch, then at the unit's source, caused it.
As n3 rose, the switch's channel charge went onto the unit's source, which rose 45 mV above vdd and
drove the unit harder for a moment, so compare rose 24 mV against the release. n1 fell back 50 mV,
and n2, which was still passing the threshold of a plain inverter on its starved pull-up, turned n3
over again. A Schmitt trigger in place of that inverter alone left 2 bounces in the same window,
because the kick then lifted n2 by 0.25 V, past its upper threshold. A dummy pfet on the unit's
source, driven from below, took the charge back and cleared the bounces, but slowed the tt delay by
0.66 us.

The hysteresis is now a reference copy whose switch sits between the copy and compare (Section 3.7),
and the Schmitt trigger stays, with thresholds 0.17 V apart at tt, to hold n3 while n2 is pushed back
by the edges that follow it. With vref at 0.40 V, where compare recovers on tenths of a nanoamp,
that switch still bounced below: n3 rising coupled through the switch's gate overlap and lifted
compare 27 mV at the release, n2 came back 0.17 V to the upper threshold, and below rose again for
1.0 us and fell after 0.6 us (system bench at tt, 2 pairs in 2.6 ms, 16 pulses in 10 ms). A dummy
pfet of the switch's size on compare, gated by below, now carries the opposite edge, and compare no
longer moves at either edge. In the system bench at tt with vref at 0.40 V (to 2.6 ms), 0.50 and
0.60 V (to 1.3 ms) no pulse of below was shorter than 2 us, and n2 moved back by at most 74 mV after
an edge. The dummy moved the detector delay from 8.60 to 8.66 us at tt and from 4.77 to 4.20 us at
ff, and left 17.5 us at ss. The waveform tools refuse a cycle count over a flag with a pulse shorter
than 2 us, and the system bench prints their number (below_short_pulses).

3.10 Ring bias against the reference
------------------------------------

The ring's bias is a third lvt stack at vref, so the pump's rate follows vref as the sense current
does. The bias bench reads ibias at vref 0.40, 0.50 and 0.60 V of 0.19, 1.44 and 5.58 nA at tt,
0.051, 0.58 and 3.20 nA at ss and 0.67, 3.11 and 8.93 nA at ff, a spread of 29, 62 and 13 times. At
ss with vref at 0.40 V the system bench ends its search in cal_fail at code 7, with VNEG at -0.405 V
only at 3.86 ms.

A bias that ignored vref set the sink's gates at 4/14 of vdd, from a divider of fourteen
pfet_01v8_lvt diodes with MIM capacitors to carry it through the ramp, and cut the branch with vref
through a wide lvt cascode. It held ibias within 11 % from 0.40 to 0.60 V (bias bench) and brought
the pump-down at ss with vref at 0.40 V from 3.9 to 1.0 ms, and the no-reference, floating-reference,
startup and oscillator benches still held. The search there still ended in cal_fail, because the
loop's limit cycle at that load, 2.3 ms before and 4.3 ms with the new bias, is far longer than the
0.5 ms check period, and a check needs a release in every period. Near the trip VNEG rises by about
15 mV/ms, so crossing the 17.9 mV hysteresis alone took about 1.2 ms. The same bias broke the search
at tt with vref at 0.40 V, which held code 6 before. The detector's delay grows as vref falls, and a
ring that does not slow down with it overshot by about 70 mV, so the limit cycle reached 1.3 ms. At
ss with vref at 0.60 V it held code 7 against code 0 before, because the sense load grows with vref
while the bias did not, and because the corners pair the supply with the process it ran the ring 0.49,
1.24 and 2.05 times as fast as before at ss, tt and ff. A 5 V stack driven by the supply would need
about 500 devices in series for 0.5 nA, and a threshold-difference loop of lvt against nfet_01v8
settled reliably only at 3 to 5 nA a branch. The ring bias therefore stays on the vref stack, which
keeps the ring in step with the detector's speed and its sense load. With the detector of Section 3.7,
whose hysteresis at 0.40 V is 10.7 to 12.9 mV, the search at ss with vref at 0.40 V still ended in
cal_fail at code 7 (CI run at dbe1eaf). The bias that ignored vref beside that detector brought VNEG
to the trip at 1.15 ms, but below then stayed asserted to 6.25 ms while VNEG overshot to -0.47 V, and
the search again ended in cal_fail at code 7 (system bench at ss, signoff sim on dbe1eaf with that
bias). A series ceiling, a five-device stack at 4/14 of vdd over the vref stack, read 0.188, 1.03 and
1.80 nA at tt and 0.049, 0.275 and 0.417 nA at ss at vref 0.40, 0.50 and 0.60 V (bias bench only),
which keeps the low end but takes the trim margin at ss with 0.60 V. The cure for the ss case lies
in the search's acceptance rule or in the VNEG load at that corner, not in the ring.

4. Charge pump
==============

4.1 Plate drivers coupling into the plates
------------------------------------------

The first plate drivers were long-channel inverters with about 150 fF of gate on the cap phase. A
20 ns edge of cap pulled p2 down by 0.46 V, and a and b went 320 mV below VNEG with VNEG at 0 V. The
long devices now sit at the rails with their gates tied to the rails, where they limit the current,
and small switches drive the plates.

4.2 Shifter cut nodes below the p-well
--------------------------------------

The cross-coupled nfet of a window shifter turns off after its cut device and leaves about 0.5 fC of
channel charge on the node between them, which then went 190 to 470 mV below VNEG. A 12.5 fF MIM
capacitor on each cut node holds it within about 0.1 V (pump bench, every corner).

4.3 Contention in the window shifters
-------------------------------------

With the cut devices driven straight from the logic phase, a 20 ns input edge held both sides of the
shifter conducting for nanoseconds. Driving both sides from inverters cut the VNEG charge of a flip
pair from 25 to 16 fC. A plain cross-coupled shifter, whose pull-ups overpower the pull-downs, cost
69 fC a cycle and was not used.

4.4 Gate windows that do not fall to vss first
----------------------------------------------

Each window falls from vdd to VNEG through its cross-coupled shifter, and the two take 33 to 56 fC a
cycle from VNEG at -0.5 V (schematic, device currents), about 40 % of what the plates move. The net
current of the pump bench already counts that charge. Three window shifters that fall to vss first
were built and dropped:

1. The latch of the old shifter, fed from gx or cap, took 32 fC, because its logic-gated cut device
   conducts at VGS = \|VNEG\| (3 nA at tt, 32 nA at ff for one minimum 5 V nfet).
2. Park nodes from pfet stacks with a gyb cut in the vss path took 23 fC, but the node between the
   cut and the park device was left isolated and dipped 457 mV below VNEG at VNEG = 0 V.
3. A park node that swings from VNEG to vdd enables each window's path to vss, the other window
   takes it on to VNEG, and dummy nfets cancel the dip that the falling window couples into the held
   nodes. It took 22 to 36 fC a cycle, and the extracted pump gave 5.95 nA at tt and 5.10 nA at ff
   against 4.56 and 3.25 nA. In the whole circuit at ff, though, the ring's phases sat near 0.7 V for
   about 30 us while the bias came up after the supply ramp, the park keeper's pfets and the
   p-well nfets that hold the parked window at VNEG were on together, and VNEG rose to +0.54 V with
   a at vss (regulation bench, 535 mV of forward bias).

The pump keeps the cross-coupled shifters.

4.5 Leaky short devices
-----------------------

pfet_01v8_hvt at W = 0.42 um, L = 0.5 um leaked 70 nA at ss, 0 C with 1.62 V across it, which gave
3.4 pC a cycle from vdd in the plate drivers, and nfet_01v8 at L = 20 um failed its operating point at
ss. The hvt pfets of the shifters are 1 um long and the current limiters are 5 V nfets.

4.6 Forward bias at power-up
----------------------------

At power-up the ring's phases sit at intermediate levels for about 20 us while the detector's bias
stacks charge, and the first cap edge of the running ring came with both windows closed. p2 then fell
with b floating, and b went 0.58 to 0.61 V below the p-well (regulation bench, tt, about 122 us after
the start of the supply ramp). Three latches that were to hold each plate edge to its own window
failed first:

1. A kit latch (sky130_fd_sc_hd__dlxtp_1 behind an or2) open in either window passed the held rising
   edge inside gy, where a and b are joined, and at a 5 ns step it held its output at 1.44 V with
   17 uA through it.
2. A kit latch behind a mux2 (rising edges in gx, falling edges in gy) and then a set-reset latch of
   the project's own with a 4 um keeper each flipped with no input change on a long time step of the
   whole-circuit run, trapezoidal or Gear, and caused 60 to 131 events instead of one.
3. A stronger keeper (0.5 um nfet) could not be overpowered by the series pfet reset path at ss, and
   with 0.84 um pfets in that path the pump bench passed at every corner but the whole-circuit run
   still flipped the latch (131 events over 3 ms at tt).

Each plate stage now passes its edge through a series switch that only the matching window opens: p2
rises only inside gy and falls only inside gx, and p1 falls only inside gy, while its rise, which
cannot forward-bias a, stays free. The switches hold no state, so a plate moves only while its flying
node is held, whatever state the ring powers up in. The regulation bench, from supply rise through
regulation with both drawn blocks extracted, reads 182 mV at tt, 157 mV at ss and 190 mV at ff. The
worst event at tt is a lift of the p-well by 0.1 V during the supply ramp, with a held at vss.

4.7 Window switches next to the plate
-------------------------------------

Placed next to the plate, a window switch coupled its own gate edge into the plate as the window
closed. p1 went 0.33 V below vss at the fall of gy, and a followed it to 0.31 V below VNEG (pump
bench, ss, -0.7 V). On the rail side the edge reaches only the small node between the switch and the
stage's input device. A plate that a closed window leaves floating forms, with its flying node, a
pair whose only capacitance to ground is the plate's bottom plate and wiring, so charge that a driven
plate would absorb moves the pair. On the schematic, which has no bottom-plate load once the layout
carries it, the regulation bench read 338 mV at tt and 332 mV at ss. With the 13 to 14 fF of plate
wiring that the extracted pump carries it reads 182 and 157 mV.

In a stop of 2 ms a floating p2 rose by under 0.11 V (stop runs at tt, ss and ff). The pump benches
start with p2 at 0 V, as the last gx window leaves it, because the operating point would set it on
gmin alone and then read a first-cycle dip of up to 0.24 V.

5. Cut-off drivers
==================

5.1 Crossbar charge of a channel change
---------------------------------------

With the level shifter in front of each cut-off driver, one channel change took 236 fC from VNEG at ff
(bank bench), against 35 fC in the load budget. Nearly all of it flowed within 200 ns of the change,
while the shifter output passed the window where both stacks conduct. Pfet channels of 2 um bring it
to 125 fC at ff and 64 fC at tt. Longer pfets add gate charge and gave more (164 fC at 8 um), and a
shorter nfet stack changed nothing.

The pfet stack now takes its gates from the shifter's logic node inbb (0 to vdd) rather than from the
shifted output, which takes the pfet gate charge off VNEG, and is 1 um long so that the switch gate
rises no slower. On the extracted bank a change takes 61.8 fC at tt and 79.6 fC at ff (bank bench,
5 ns steps; with 1 us steps the same netlist read 66 and 61 fC, so the bench holds its steps). A
0.5 um nfet stack saved 4 fC more but leaked 7 pA more at ff. A discharge to vss first through the
shifter's second output gave nothing, because that output collapses by charge sharing with its cut
capacitor as soon as the cut device opens. A staged driver, whose shifter input is delayed by three
inverters with a 4 um nfet, took about 25 to 30 fC on the schematic but does not fit the 10.4 um
channel pitch. At the rated 10 kHz the changes load VNEG with 0.6 nA at tt and 0.8 nA at ff.

6. Layout
=========

6.1 Switch bank
---------------

The side strips of the n-well ring first overlapped the corner contacts of the top and bottom strips
(licon.1, licon.3), and li over the switch's source and drain ended flush with the last contact
(li.5). The drive net of each channel first carried 5.1 fF, mostly the poly gate bars of both stacks
and their extensions over the wells. With the bars on the gate end caps it carries 4.1 fF. The
extracted bank then reads 82 fC a change at tt and 86 fC at ff (bank bench), against 55 fC on the
schematic without wire loads. The drawn p-well is 224 um2 with 172 um of perimeter, against the 480 um2
estimated before.

6.2 Charge pump
---------------

The 1.8 V n-well first sat 3.0 um from the deep n-well, against 4.5 um (nwell.7). Poly contacts beside
p diffusion need 0.235 um (licon.9 with psdm.5a), the overlapping n-tap strips doubled contacts at the
corners, and two rail contacts sat off their li (ct.4). In the mirrored window shifter the inputs were
first picked by drawn position, which swapped inb and inbb and shorted them in LVS. The p-well tap's
li first merged with the vneg sources, so a tap tied to vss could not be drawn for the planted fault.
It now reaches vneg through the metal-1 rail only. With the window switches, a gx track 0.47 um above
the p1 strap coupled 1.5 fF into p1 and cut p1 to vss from 4.0 to 2.9 fF; vss shield lines between
the straps and the window tracks bring the coupling to 0.4 fF and p1 to vss to 5.3 fF. The drawn
p-well is 33.7 um2 with 32 um of perimeter.

6.3 Reservoir placement
-----------------------

The reservoir was to sit over the switch bank on metal 3 and metal 4. The bank uses both layers above
its lower 13 um for the vneg plate, the cut-node capacitors and their tops, which leaves room for about
2 pF against 7 pF. The reservoir fills the bottom of the pump cell instead, with its vss bottom plate
over nothing that switches.

7. Simulation
=============

7.1 Steps across the ring's edges
---------------------------------

With the step limit that tran 1u implies, the whole-circuit runs took about 15 Newton iterations a
time point and rejected about 30 % of their steps while the ring ran. The ring alone took 2 to 4 at
a limit of 20 to 100 ns. A limit of 100 ns cut a 0.3 ms window of the regulation deck from about 58 s
to 34 s at tt; 50 ns was no faster and 200 ns slower. The trapezoidal rule was a further quarter
faster, and Gear stays, because the trapezoidal rule rang on logic edges. The switch bank accounts for
about a third of the time of each iteration, and the 3 ms regulation run with both drawn blocks
extracted took 3.8 minutes at tt.

7.2 Leakage against gmin
------------------------

ngspice puts gmin across every junction, and at 1e-12 S it would exceed the real leakage, so the
leakage bench sets gmin = 1e-15. Two runs of the leakage bench at tt and 70 C with both drawn blocks
extracted, one at 1e-15 and one at 1e-16, gave 4.714 and 4.707 pA of summed leakage, and a reduction of
21.57 and 21.60. The figure moves by 0.15 %, so 1e-15 is far enough below the junctions.

7.3 Time-step control with the logic in XSPICE
----------------------------------------------

ngspice cuts trtol from 7 to 1 for the whole circuit wherever an XSPICE device stands, and in the
whole-circuit benches those are only the logic's bridges and its d_cosim instance. At trtol = 1 the
first 2 ms of the system bench at ff took 103 115 time points and 447 s. The control variable xtrtol
keeps the default of 7 (the configuration's start-up file sets it), and the same window took 39 806
points and 299 s, with the mean VNEG over its last 0.2 ms 0.6 mV apart. The leakage bench at ff and
70 C took 24.5 minutes and read 4.46 pA and a reduction of 64.1, against 5.01 pA and 57.1 at trtol = 1.
The 11 % that the time step moves the picoamp mean is far inside the leakage and reduction limits.
A looser reltol (2e-3), a larger vntol, more Newton iterations a step (itl4 = 25) and longer step
limits (300 ns, none) gained 12 % at most or ran slower.

Device bypass took a further third off the 2 ms window but is not used. It turned the leakage at ff
into -1.24 pA with xtrtol and -0.89 pA at trtol = 1, because it keeps device currents that are stale
by less than its tolerances, and the picoamp mean over whole limit cycles is a small remainder of the
displacement current that the VNEG ripple couples into com. It also moved the detector delay at ss
from 17.14 to 16.23 us, so no nanoamp figure was trusted to it.

7.4 One run holding up the CI run
---------------------------------

In the CI run at b13ab05 every run but one had ended 59 minutes in. The system run at ff with vref
at 0.60 V started 28 minutes in, because signoff dispatches the rows of the project's own after the
specification's, and took 69 minutes, so the CI run took 99. At 0.60 V the sense current at the trip
is about three times that at 0.50 V, the held code ran the ring about 80 % of the time against about
40 % at 0.50 V, and the run's cost follows the ring's edges. The row reads only the calibrated pump
output, so its run now ends at 10 ms, the end of the calibration window of the specification,
instead of running the channel scan to 11.6 ms. The system bench prints channel_error_mv only from a
run that reaches the settled channel at 11.5 ms. The 10 ms run (signoff sim at ff, after the CI run)
took 59 minutes and read -0.611 V over 18 whole limit cycles, against -0.610 V in the 11.6 ms run.
With the detector's trip at one reference current (Section 3.7) the same row's run took 38.5 minutes
in the CI run at dbe1eaf and read -0.591 V over 28 whole limit cycles, and that CI run took 64 minutes.

8. Calibration logic
====================

8.1 Held code without limit cycles
----------------------------------

In the CI run at 72baa30 the search at tt held code 0. From cal_done at 8.41 ms to the end of the
system run at 11.6 ms, VNEG stayed between -0.48 and -0.51 V with the ring running, and below was
asserted only once (9.43 to 9.65 ms), so the run held no whole limit cycle and pump_output, its cycle
rows and the scan rows had no value at tt. The cause was the check. It passed when its period saw
below both asserted and released, and a single edge of below inside a period gives both levels. Code
0 pumped only about 15 % more than the load at tt, so its pump-down from the release trip took 0.4 to
1.5 ms (0.42, 0.69 and 1.52 ms in a rerun of the system bench at tt on the same design), and with
one edge in each period it passed three checks in a row. The CI run at b97e0aa, at trtol = 1, held
code 1 there, so the held code depended on where the edges fell against the clock.

A check now passes when below was asserted in each half of its period and released at some time in
it. A code is held only if it pumps VNEG back to the trip in less than about half a period, which
the stronger neighbour of a code that only just outruns the load does at once (code 1 took 0.09 ms at
tt). A check that asks for a rising and a falling edge of below inside one period was not built,
because the rise from the bottom of the ripple to the release trip alone took 0.42 ms at ss with the
ring stopped, so that check would leave every code at ss close to failing. The release is still
required within the period, so a code carried by the reservoir's charge still fails. In the system
bench (signoff sim, extracted switch_bank and charge_pump, schematic ring_osc and level_detector)
the search now holds code 1 at tt (cal_done 7.91 ms, 20 whole limit cycles after it, pump_output
-0.507 V) and code 1 at ss (7.41 ms, 8 cycles, -0.508 V), where code 0 had passed with pump-down
times of 0.34 to 0.37 ms before. The Icarus testbench gains cases in which a code outruns the load
by 30 mV of the reservoir in 0.8 ms, with limit cycles of about 1 ms; the former check held code 0
in one of them.

At ss and 70 C the leakage bench's held code cycled every 0.52 ms, and the 1 ms window from 10 to
11 ms held no whole cycle from its first edge, so that run gave no leakage figure. The bench now runs
to 12 ms.
