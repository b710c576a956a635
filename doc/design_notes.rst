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

2. Switch bank
==============

2.1 Microamps into VNEG from the p-well diode
---------------------------------------------

The p-well to deep n-well junction of the drivers was first given as area = 480 and perim = 104, in the
micron units of the kit's MOSFETs, and VNEG drew 9.1 uA at every corner. The parasitic diode model
takes its area and perimeter in SI units, and with 480e-12 m2 and 104e-6 m the bank draws 0.38 nA from
VNEG at ff, 70 C.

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

3. Level detector
=================

3.1 Channel length out of the model bins
----------------------------------------

The first branch stacks used nfet_01v8_lvt of L = 40 um, and ngspice stopped with "could not find a
valid modelname". The longest bin of that device is 20.2 um, so each branch is four devices of
L = 20 um in series.
