* ==============================================================================
* level_detector.spice  near-threshold VNEG comparator with ibias output
* ==============================================================================
* Each branch is four nfet_01v8_lvt of L = 20 um in series (the longest bin),
* near 3.5 nA at 0.5 V at tt, 1.4 nA at ss and 8 nA at ff (one L = 20 um device
* scaled by four). The sense stack sits in the isolated p-well at vneg with its gates
* at vss, so it compares |VNEG| against vref on the reference stack.
.subckt level_detector vneg vref below ibias vdd vss

* ------------------------------------------------------------------------------
* Sense, reference and bias branches
* ------------------------------------------------------------------------------
* sense stack, VGS = |VNEG|
XS1 sd vss s1 vneg sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 s1 vss s2 vneg sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 s2 vss s3 vneg sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 s3 vss vneg vneg sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reference stack, VGS = vref
XR1 rd vref r1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 r1 vref r2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 r2 vref r3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 r3 vref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ring bias stack, a third copy at vref
XB1 ibias vref b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 b1 vref b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 b2 vref b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB4 b3 vref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascodes at vdd keep every lvt drain under 1.8 V
XCS x vdd sd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR pg vdd rd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Mirror and hysteresis
* ------------------------------------------------------------------------------
XPD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM x pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* extra pull-up while below is low, a fraction of the reference, for the hysteresis
XPH hy pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHS x below hy vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* first stage starved at its pull-up by a mirror of the reference, so the
* slow edge on x draws at most a few nA of crossbar current
XP1S y1s pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 y1 x y1s vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 y1 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long second stage, its input edge already under a microsecond
XP2 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output, sharp edges for the kit buffer and the ring enable
XP3 below y2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 below y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wells and wire loads
* ------------------------------------------------------------------------------
* sense p-well over deep n-well, about 10 x 170 um (this model takes SI units)
XDPW vneg vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1700e-12 perim=360e-6
* compare node, estimated
CX x vss 2f
.ends level_detector
