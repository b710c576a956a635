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

With a 1 us supply ramp the first full-swing plate edge comes 90 us after the supply reaches 90 %, and
with a 1 ms ramp 2.4 us after (startup bench, tt). The ring runs from ibias, which the detector's bias
branch sets through ten lvt devices of L = 20 um in series. Their internal nodes must charge on that
branch's own nanoamps before ibias reaches its value, and during a slow ramp this happens before the
supply is up. The first cut showed the same ratio (183 us and 31 us) for the same reason, with a
longer four-device stack. Both figures are inside the 200 us limit.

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
compare node that an nfet follower clamps at vdd less one VGS. The compare current is about three times
the trip current while VNEG still carries one sense current. Wiring the reference stacks straight to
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

Each window still falls from vdd to VNEG through its shifter, and the two windows take 38 to 64 fC a
cycle from VNEG at -0.5 V (pump bench), about 40 % of the 95 fC that the plates move at tt. No
two-step fall without a static path or an off device at VGS = \|VNEG\| was found. The pump bench prints
the window charge, and the net current already counts it.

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
the start of the supply ramp). Three attempts to hold each plate edge to its own window failed, so the
pump_forward_bias row stays open:

1. A kit latch (sky130_fd_sc_hd__dlxtp_1 behind an or2) open in either window passed the held rising
   edge inside gy, where a and b are joined, and at a 5 ns step it held its output at 1.44 V with
   17 uA through it.
2. A kit latch behind a mux2 (rising edges in gx, falling edges in gy) and then a set-reset latch of
   the project's own with a 4 um keeper each flipped with no input change on a long time step of the
   whole-circuit run, trapezoidal or Gear, and caused 60 to 131 events instead of one.
3. A stronger keeper (0.5 um nfet) could not be overpowered by the series pfet reset path at ss, and
   with 0.84 um pfets in that path the pump bench passed at every corner but the whole-circuit run
   still flipped the latch (131 events over 3 ms at tt).

The pump is back to the plate drivers reading cap directly, with a single event at power-up. The next
step is in the ring: hold the phase outputs low until the bias has settled, so that the first cap edge
follows a window.

5. Cut-off drivers
==================

5.1 Crossbar charge of a channel change
---------------------------------------

With the level shifter in front of each cut-off driver, one channel change took 236 fC from VNEG at ff
(bank bench), against 35 fC in the load budget. Nearly all of it flowed within 200 ns of the change,
while the shifter output passed the window where both stacks conduct. Pfet channels of 2 um bring it
to 125 fC at ff and 64 fC at tt. Longer pfets add gate charge and gave more (164 fC at 8 um), and a
shorter nfet stack changed nothing. At the rated 10 kHz the changes load VNEG with 0.64 nA at tt and
1.25 nA at ff.

