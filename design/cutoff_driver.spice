* ==============================================================================
* cutoff_driver.spice  triple-stacked gate driver, vdd or VNEG
* ==============================================================================
* The nfet stack sits in the isolated p-well at vneg. A selected channel has
* its nfet gates at 0 V over sources at vneg, so that stack conducts at
* VGS = |VNEG|; four-micron channels keep it in the tens of pA at ff, 70 C.
.subckt cutoff_driver in out vneg vdd vss
* pfet stack, weaker than the nfet stack for break-before-make
XP1 p1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 p2 in p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 out in p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet stack, long channels against the on-channel leakage into vneg
XN3 out in n2 vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n2 in n1 vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 n1 in vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cutoff_driver
