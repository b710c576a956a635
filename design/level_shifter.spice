* ==============================================================================
* level_shifter.spice  logic to VNEG-to-vdd gate level shifter
* ==============================================================================
* The cross-coupled nfets sit in the isolated p-well at vneg, so an off nfet
* always has its gate at vneg. Each pull-down is cut by a series nfet gated
* from the logic side, so the pfet never fights a fully-on nfet and little
* charge goes from vdd into vneg while the shifter flips. Both sides are driven
* from inverters, because a slow input edge would hold the cut open. inbb, the
* second inverter's output, is brought out for loads that swing 0 to vdd.
.subckt level_shifter in out inbb vneg vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* The hvt pfet is 1 um long, because its 0.5 um bin leaks 70 nA at ss, 0 C.
XPI inb in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT inbb inb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT inbb inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-ups, n-well at vdd
* ------------------------------------------------------------------------------
* minimum devices, no contention to overcome
XPA out inb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB outb inbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-downs, isolated p-well at vneg
* ------------------------------------------------------------------------------
* series cut devices, gated from the logic side
XNSA out inb cuta vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSB outb inbb cutb vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cross-coupled pair, minimum size for the least charge per flip
XNA cuta outb vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB cutb out vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Cut-node capacitors
* ------------------------------------------------------------------------------
* A cross-coupled nfet turns off after its cut device and leaves about
* 0.5 fC of channel charge on the isolated node between them. 12.5 fF holds
* that node within about 0.1 V of vneg, where it would otherwise swing 0.2 to
* 0.4 V below the p-well.
XKA cuta vneg sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XKB cutb vneg sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends level_shifter
