* ==============================================================================
* level_detector.spice  nanoamp VNEG level detector with ring bias
* ==============================================================================
.include pwell_diode.spice

.subckt level_detector vneg vref below ibias vdd vss

* ------------------------------------------------------------------------------
* Matched near-threshold stacks
* ------------------------------------------------------------------------------
* Every branch is ten lvt devices of L = 20 um in series, because the bin ends
* at 20 um. A run of one stack at VGS = 0.5 V gave 1.42 nA at tt, 0.58 nA at
* ss and 3.08 nA at ff, and under 3 % change from VDS = 0.3 to 1.3 V.

* sense, VGS = |vneg|, isolated p-well at vneg
xsense0    dsense   vss      sense1   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense1    sense1   vss      sense2   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense2    sense2   vss      sense3   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense3    sense3   vss      sense4   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense4    sense4   vss      sense5   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense5    sense5   vss      sense6   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense6    sense6   vss      sense7   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense7    sense7   vss      sense8   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense8    sense8   vss      sense9   vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense9    sense9   vss      vneg     vneg  sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference, VGS = vref
xref0      dref     vref     ref1     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref1      ref1     vref     ref2     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref2      ref2     vref     ref3     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref3      ref3     vref     ref4     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref4      ref4     vref     ref5     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref5      ref5     vref     ref6     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref6      ref6     vref     ref7     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref7      ref7     vref     ref8     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref8      ref8     vref     ref9     vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref9      ref9     vref     vss      vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring bias, VGS = vref
xbias0     dbias    vref     bias1    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias1     bias1    vref     bias2    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias2     bias2    vref     bias3    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias3     bias3    vref     bias4    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias4     bias4    vref     bias5    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias5     bias5    vref     bias6    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias6     bias6    vref     bias7    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias7     bias7    vref     bias8    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias8     bias8    vref     bias9    vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias9     bias9    vref     vss      vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ten 20 um devices in a row, about 215 x 5 um. The well holds nfets only,
* so its deep n-well is tied to vss. Tied to vdd, its junction was the
* largest path by which the supply ramp lifted VNEG, to +0.15 V at ss.
XDPW       vneg     vss      pwell_diode  area=1100 perim=440

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* The sense cascode gate sits at vref, so dsense rests between -0.1 and 0.3 V
* and the top sense device sees at most about 1.1 V to its p-well. L = 1 um
* gives a low VGS at nA (0.29 V at 1.4 nA for L = 0.5 um at tt in a run).
xcsense    smirror  vref     dsense   vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref      rmirror  vdd      dref     vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring bias, its gate dropped to vss by the reference guard
xcbias     ibias    enable   dbias    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Sense mirror
* ------------------------------------------------------------------------------
* Units of L = 4.5 um put about 15 um2 of gate on smirror. The sense units
* now set most of the trip spread, and longer ones slow the ss delay (16.7 us
* at L = 3.5 um, 16.9 us at 4.5 um, detector bench).
xsdiode0   smirror  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdiode1   smirror  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Six units against the three reference currents of the pull-downs put the
* fall trip where the sense current equals the reference current. With five
* units the fall trip sat at 1.2 reference currents, and at ff its samples
* reached -0.666 V with vref at 0.60 V.
xpull0     compare  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1     compare  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2     compare  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull3     compare  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull4     compare  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull5     compare  smirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* While below is high a reference copy adds about 0.6 reference currents to
* compare, so the release comes near 0.8 of the reference current. The copy
* sits on the static rmirror, where its area costs no speed, and 0.98 x 19 um
* gives 11 to 13 mV at 0.40 V and 16 to 20 mV at 0.60 V over the tt samples.
*
* The switch sits between the copy and compare, so hnode charges to vdd while
* below is low and its charge pushes compare up when below rises. Switched at
* its source, the large copy drew charge from compare instead, and below
* bounced at the assertion in a tt run.
xrhyst     hnode    rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.98 l=19   nf=1 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
xpswitch   compare  n3       hnode    vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n3 rising at a release couples through the switch's gate overlap and lifted
* compare 27 mV at vref 0.40 V, where compare recovers on tenths of a nA, and
* below turned over again for 1 us. A dummy of the switch's size on compare,
* gated by below, carries the opposite edge at each change.
xpdummy    compare  below    compare  vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Compare clamp
* ------------------------------------------------------------------------------
* A 10 mV overdrive moves compare with tenths of a nanoamp, so its swing sets
* most of the delay. While below is high the diode holds compare 50 to 70 mV
* above the first stage threshold (0.30 to 0.47 V at the 5 mV holds in corner
* runs). A follower from vdd held it at 0.70 to 0.88 V instead, and its drain
* node rose to 1.18 V at ss and had to come down first. L = 0.5 um keeps the
* diode current at the threshold small against the compare current.
xclamp     compare  compare  clampx   vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The diode carries the excess of the sense copy, which grows with |VNEG|, so
* it is limited to one reference current (two pull-down units). Past that
* compare rises toward vdd, which only happens well beyond the fall trip.
xclampl0   clampx   nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampl1   clampx   nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------
* The pfet units set most of the trip spread of the first cut, one feed unit
* against two diode units of 0.42 x 2 um. Made nine times larger, they alone
* cut the spread of the 0.60 V trip over the tt samples from 54 to 32 mV (one
* sigma). Two feed units against two diode units, each 0.84 x 20 um, now pass
* the whole reference current. rmirror is static, so only the start-up sees
* the gate load.
xrdiode0   rmirror  rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.84 l=20   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdiode1   rmirror  rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.84 l=20   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrfeed0    nmirror  rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.84 l=20   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrfeed1    nmirror  rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.84 l=20   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The gate area couples rmirror to vdd, and on a 1 us supply ramp it came
* down on one reference current, so the first pump clock came 62 us after
* the ramp at tt (startup bench). About 200 fF to vss start it on the strong
* side instead (12 us at tt, 33 us at ss).
XRC        rmirror  vss      sky130_fd_pr__cap_mim_m3_1  w=10 l=10

* Two diode units carry the reference current, so six pull-down units give
* three. L = 4 um doubles the unit area of the first cut. The drains of the
* pull-downs stay 0.42 um wide, because compare carries them. Longer units
* let compare rest lower, and with L = 8 um the tt delay was 8.78 us against
* 8.16 us at 4 um.
xndiode0   nmirror  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndiode1   nmirror  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* about 50 fF to vdd start nmirror above its level on a fast supply ramp
XNC        nmirror  vdd      sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xpulldown0 compare  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulldown1 compare  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulldown2 compare  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulldown3 compare  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulldown4 compare  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulldown5 compare  nmirror  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* The first stage is limited to one reference current. An lvt input puts its
* threshold at 0.26 to 0.40 V over the corners, close above the 0.16 to 0.18 V
* where compare rests while below is low. L = 0.25 um holds n1 under 20 mV
* with compare on the clamp at ff, where L = 0.5 um left n1 at 0.23 V and the
* next stage conducting.
* The limit units have the W/L of the rmirror units, so the two carry one
* reference current. Limit units 1.68 um wide slowed the fall edge by about
* 4 us at tt, through their drain on n1.
xlimit0    n1       rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=10   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit1    n1       rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=10   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst     n1       compare  vss      vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n2 reads the slow n1 through an lvt nfet, so n1 has to rise only to 0.38 to
* 0.45 V. The pull-up is starved from rmirror to bound the current through the
* stage while n1 passes that level. L = 2.5 um gives it four rmirror units.
xi2s       n2s      rmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p       n2       n1       n2s      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n       n2       n1       vss      vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, so that n3 holds its state while n2 is pushed back by
* the edges that follow it. A plain inverter here flipped back for 0.05 to
* 0.4 us after a release, with n2 still near its threshold. Feedback devices
* of L = 4 um put the thresholds at 0.93 and 0.76 V at tt, 0.17 V apart,
* against at most 74 mV of n2 movement after an edge in system runs.
xi3p       n3p      n2       vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3q       n3q      n2       n3p      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3pf      vss      n3       n3p      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3g       n3       guard    n3q      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n       n3m      n2       vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3m       n3       n2       n3m      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3nf      vdd      n3       n3m      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, drives the kit buffer with edges of 20 to 70 ns in corner runs
xpbelow    below    n3       vdd      vdd   sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbelow    below    n3       vss      vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reference guard
* ------------------------------------------------------------------------------
* The loop trips at VNEG = -vref, so a vref pin floating above its range
* would drive the 1.8 V gates past their rating. Two comparators watch vref,
* and either one holds the guard. In the supply comparator (guard_n) a 5 V
* pfet stack from vdd weakens as vref rises while a 5 V nfet pair at vref
* gains current, so its trip moves with vdd by 0.3 to 0.4 V/V. In the ratio
* comparator (tguard_n) a second pair meets a copy of a branch with two diode
* drops under its vref input. That trip is set by device ratios, does not
* move with vdd and rises with temperature. The supply comparator therefore
* decides when hot and at low vdd, and the ratio comparator when cold or at
* high vdd. The guard asserted between 0.63 and 0.74 V and let go between
* 0.61 and 0.72 V at the three corners and at the four crossings of process
* and supply (detector bench).
*
* The ratio branch draws from vdd at all times. With vref at 0.5 V the guard
* takes 48 pA at tt and 0.49 nA at ff, against 35 pA and 0.30 nA for a
* supply comparator alone.

* A MIM capacitor to vdd carries guard_n up with the supply, because the
* long pfet stack charges its own nodes on picoamps at ss. Left to the stack,
* guard_n started low, held below and the ring bias through the ramp, and the
* first pump clock came 227 us after a 1 us ramp and 270 us after a 1 ms
* ramp at ss (startup bench). 24.5 fF carry 40 pA on a 1 ms ramp at ss,
* against about 8 pA through the stack at vref = 0.5 V.
XGC        guard_n  vdd      sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5

* ten at the 20 um bin end, with the pair below, trip at 0.74 V at ff and
* 1.98 V and release at 0.61 V at ff and 1.62 V in the detector bench
xgp0       gp1      vref     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1       gp2      vref     gp1      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2       gp3      vref     gp2      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3       gp4      vref     gp3      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4       gp5      vref     gp4      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp5       gp6      vref     gp5      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp6       gp7      vref     gp6      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp7       gp8      vref     gp7      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp8       gp9      vref     gp8      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp9       guard_n  vref     gp9      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W = 0.42 um lifts the trip off the 0.60 V release at ff and 1.62 V
xgn0       guard_n  vref     gn1      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1       gn1      vref     vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 0.4 of the pair while the guard holds, 20 to 22 mV of hysteresis at ff
xgh0       guard_n  vref     gh1      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgh1       gh1      vref     gh2      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgh2       gh2      vref     gh3      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgh3       gh3      vref     gh4      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgh4       gh4      vref     gh5      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=12   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xghs       gh5      guard    vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ratio branch. W = 20 um, because at 4 um the branch ran on about 1 pA at
* vref = 0.5 V and tt, where gmin sets the current (DC sweeps). Two pfet
* units in series, so that each copy passes half the branch current.
xtdiode0   tdiode1  tmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtdiode1   tmirror  tmirror  tdiode1  vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinput    tmirror  vref     tsource  vss   sky130_fd_pr__nfet_g5v0d10v5  w=20   l=8    nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtdrop0    tsource  tsource  tmid     vss   sky130_fd_pr__nfet_g5v0d10v5  w=20   l=1    nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtdrop1    tmid     tmid     vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=20   l=1    nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* five copies put the ratio trip at 0.715 V at tt on the bench ramp, and one
* is dropped while the guard holds
xtcopy0    tguard_n tmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcopy1    tguard_n tmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcopy2    tguard_n tmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcopy3    tguard_n tmirror  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcopy4    tguard_n tmirror  textra   vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtswitch   textra   guard    vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* six at the 20 um bin end
xtn0       tguard_n vref     tn1      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn1       tn1      vref     tn2      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2       tn2      vref     tn3      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3       tn3      vref     tn4      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn4       tn4      vref     tn5      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn5       tn5      vref     vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tguard_n has no capacitor. The 24.5 fF of guard_n there, at half the
* current, made the ratio trip lag the 10 mV/ms bench ramp by about 60 mV at
* ss. Without it the first pump clock came 30 us after a 1 us ramp at ss.

* ratio output, L = 4 um as for the guard_n inverter
xt1p       tguard   tguard_n vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1n       tguard   tguard_n vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtor       guard_n  tguard   vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* L = 4 um keeps the crossbar current under 0.2 uA while guard_n snaps
* (60 us at ff in a ramp run)
xg1p       guard    guard_n  vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1n       guard    guard_n  vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, vdd on the ring bias cascode unless the guard holds
xg2p       enable   guard    vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n       enable   guard    vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n3 is forced low with its pull-up cut (xi3g), so below stays asserted. A
* pull-down on n1 instead added 4 % to the ff delay through the slow n1 edge.
xforce     n3       guard    vss      vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends level_detector
