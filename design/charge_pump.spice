* ==============================================================================
* charge_pump.spice  four-phase negative pump with reservoir
* ==============================================================================
* Each plate edge falls inside the gate window of the switch that holds its
* flying node. Inside gx, N1 holds a at vss and N3 holds b at vneg while p1
* rises and p2 falls. Inside gy, N2 joins a and b, and p2 rises before p1 falls
* so that the joined node never dips below vneg. Each plate edge passes a
* series switch that only its own window opens, so a plate cannot move while
* its flying node floats, whatever state the ring powers up in.
.include level_shifter.spice

.subckt charge_pump gx gy cap vneg vdd vss

* ------------------------------------------------------------------------------
* Gate windows, vneg to vdd
* ------------------------------------------------------------------------------
XLSX gx wx gxbb vneg vdd vss level_shifter
XLSY gy wy gybb vneg vdd vss level_shifter

* ------------------------------------------------------------------------------
* Transfer devices, isolated p-well at vneg
* ------------------------------------------------------------------------------
* minimum devices, the plate current drops under 30 mV across them
XN1 vss wx a vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XN2 a wy b vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XN3 b wx vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.1932 pd=0.7 ps=1.76

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------
* Each stage is a small inverter between two long limiters whose gates sit
* at the rails. Its switches are 0.5 um long, because the 0.15 um pfet leaks
* 2 nA at ff, 70 C. The limiters set the plate edges and bound the crossbar
* current of the p1 stage, whose input is the slow p2 plate, and keep the
* long gates off the phase input. The p1 pull-down is half the p2 pull-up,
* so p1 never falls faster than p2 rises while N2 joins a and b. The nfet
* limiters are 5 V devices, because nfet_01v8 at L = 20 um has a negative
* pclm at ss. A gated plate floats between its windows, on off devices only,
* and p2 rose by under 0.11 V in a stop of 2 ms (stop runs at tt, ss and ff).
* The window switches sit on the rail side, because next to the plate their
* gate edge coupled 0.3 V into it as the window closed.
* p2, inverse of cap, pulls up at 2.8 uA and down at 1.4 uA (tt, 1.6 and 0.8 at ss)
XP2U p2u vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
XP2P p2 cap p2g vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.0525 pd=1.76 ps=0.67
XP2N p2 cap p2w vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.0525 pd=1.76 ps=0.67
* p2 rises only inside gy and falls only inside gx
XP2G p2g gyb p2u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
XP2W p2w gx p2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
XP2D p2d vdd p2m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
XP2E p2m vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
* p1, follows cap one stage after p2, pulls up and down at 1.4 uA (tt)
XP1U p1u vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
XP1P p1 p2 p1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.0525 pd=1.76 ps=0.67
XP1N p1 p2 p1w vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.0525 pd=1.76 ps=0.67
* p1 falls only inside gy; its rise is harmless anywhere
XP1W p1w gy p1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
XP1D p1d vdd p1m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
XP1E p1m vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.0525 as=0.1218 pd=0.67 ps=1.42

* gy inverted for the p2 pull-up switch, minimum devices at the same 0.5 um
XGYP gyb gy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGYN gyb gy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Flying capacitors and reservoir
* ------------------------------------------------------------------------------
* 84.5 fF each, about 14 mV per cycle on the reservoir at -0.5 V, tt
XC1 a p1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC2 b p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* reservoir, four 29.5 um squares for 7.0 pF
XC3A vneg vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XC3B vneg vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XC3C vneg vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XC3D vneg vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

.ends charge_pump
