* ==============================================================================
* cutoff_driver.spice  triple-stacked gate driver, vdd or VNEG
* ==============================================================================
.include level_shifter.spice

.subckt cutoff_driver in out vneg vdd vss

* ------------------------------------------------------------------------------
* Input level shifter
* ------------------------------------------------------------------------------
* Both stacks take their gates from VNEG to vdd, so the selected driver's nfet
* stack sits at VGS = 0 rather than at |VNEG| with its gates at vss.
XLS in drive vneg vdd vss level_shifter

* ------------------------------------------------------------------------------
* Stacks
* ------------------------------------------------------------------------------
* pfet stack, weaker than the nfet stack for break-before-make. Two microns
* of length cut the crossbar charge of each change to about a half (bank bench).
* Junctions are the drawn ones. The nodes between stacked gates carry no
* contact, and each of their two devices takes half of the shared diffusion.
XP1 p1  drive vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
XP2 p2  drive p1  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
XP3 out drive p2  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.0525 pd=1.42 ps=0.67

* nfet stack in the isolated p-well at vneg, off at VGS = 0 behind the shifter
XN3 out drive n2   vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
XN2 n2  drive n1   vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
XN1 n1  drive vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
.ends cutoff_driver
