* ==============================================================================
* cutoff_driver.spice  triple-stacked gate driver, vdd or VNEG
* ==============================================================================
.include level_shifter.spice

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
.subckt cutoff_driver in out vneg vdd vss
XLS in drive inbb vneg vdd vss level_shifter

* Junctions are the drawn ones. The nodes between stacked gates carry no
* contact, and each of their two devices takes half of the shared diffusion.

* pfet stack, gated from the logic side
* Its gates swing 0 to vdd, so they take no charge from VNEG when a channel
* changes. At 1 um the switch gate still rises a little sooner than it did
* behind the 2 um stack gated from VNEG, at every corner.
XP1 p1  inbb vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
XP2 p2  inbb p1  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
XP3 out inbb p2  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.0525 pd=1.42 ps=0.67

* nfet stack in the isolated p-well at vneg, off at VGS = 0 behind the shifter
* 0.5 um takes about 4 fC less from VNEG at each change, but the selected
* stack then leaks about 7 pA more at ff, 70 C.
XN3 out drive n2   vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
XN2 n2  drive n1   vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
XN1 n1  drive vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
.ends cutoff_driver
