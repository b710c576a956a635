* ==============================================================================
* charge_pump.spice  three-transistor negative pump with reservoir
* ==============================================================================
* Every transfer device is a switch clocked from a phase, so that its channel
* rather than its junction carries the displacement current of the slow
* clock edges. N1 and N3 conduct while phi1 is high, N2 while phi2 is high.
.subckt charge_pump phi1 phi2 vneg vdd vss

* ------------------------------------------------------------------------------
* Transfer devices, isolated p-well at vneg
* ------------------------------------------------------------------------------
* one micron of length holds the off-phase reverse current near 0.1 nA at tt
XN1 vss phi1 a vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 a phi2 b vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 b phi1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Pumping capacitors and reservoir
* ------------------------------------------------------------------------------
* 0.22 pF each, 15 mV per cycle on the reservoir at -0.5 V
XC1 a phi1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XC2 b phi2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* reservoir, four 30 um squares for about 7 pF, forty times C1
XC3A vneg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3B vneg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3C vneg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3D vneg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Wells and wire loads
* ------------------------------------------------------------------------------
* p-well over deep n-well, about 20 x 10 um (this model takes SI units)
XDPW vneg vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=200e-12 perim=60e-6
* bottom plates, estimated at 15 % of each capacitor
CB1 phi1 vss 33f
CB2 phi2 vss 33f
* flying nodes, estimated
CA a vss 3f
CBN b vss 3f
.ends charge_pump
