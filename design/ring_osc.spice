* ==============================================================================
* ring_osc.spice  trimmed current-starved ring and three-phase generator
* ==============================================================================
* Every stage keeps two stacked devices at each rail and puts its starved pair
* next to the output. With the input low the nfet stack floats a little above
* vss, so the off path of every stage is reverse-biased by the stack effect.
* The starved devices are biased from ibias rather than held off, because the
* kit's off current alone would clock the ring under 100 Hz.

* ------------------------------------------------------------------------------
* Starved inverter stage
* ------------------------------------------------------------------------------
.subckt ring_stage in out pbias nbias vdd vss
* rail stacks, short enough to stay out of the delay, long enough to cut leakage
XP1 p1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 p2 in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n2 in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starved pair at the output, near six and five times the bias diodes at tt
* (a run of the mirror devices), for code 4 near 170 kHz at ff
XPS out pbias p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS out nbias n2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends ring_stage

* ------------------------------------------------------------------------------
* Gating stage, the NAND of the ring
* ------------------------------------------------------------------------------
.subckt ring_gate in en out pbias nbias vdd vss
XP1 p1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 p2 in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE out en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n2 in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS out pbias p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS out nbias n2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends ring_gate

* ------------------------------------------------------------------------------
* Tap reader
* ------------------------------------------------------------------------------
* The reader is starved like a ring stage, so it draws no more crossbar current
* from a slow tap than the stage that the tap drives. Its output carries far
* less capacitance than a tap, so its edges are sharper. Starved pfets avoid
* L = 0.5 and 0.6 um, because that hvt model bin fails its parameter check at ss.
.subckt tap_reader in out pbias nbias vdd vss
* starved pair at the rails, 5.1 and 4.2 times the bias diodes (mirror table
* and a run of the mirror devices)
XPS p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 p2 in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 out in p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 out in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_reader

* second inverter, ten times the bias diodes on each side (mirror table)
.subckt phase_inv in out pbias nbias vdd vss
XPS1 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XP1 out in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 out in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_inv

* ------------------------------------------------------------------------------
* Split-gate phase driver
* ------------------------------------------------------------------------------
* The output pfet and nfet have their own gate nodes, each made by its own copy
* of the phase logic. The pfet's copy is starved at its pull-down and trips
* high, the nfet's copy is starved at its pull-up and trips low, so either
* output device turns off at once and on slowly, and the two are never on
* together. The output is the inverse of the logic.
.subckt phase_nand a b out pbias nbias vdd vss
* pfet gate, nfet side starved at ten times the bias diode (mirror table)
XAPA gp a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAPB gp b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XANA gp a na1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XANB na1 b na2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XANS na2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* nfet gate, pfet side starved at ten times the bias diode (mirror table)
XBPS1 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPS2 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPA gn a pb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPB gn b pb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBNA gn a nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBNB nb1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output pair, minimum devices, 10 to 25 ns into 10 fF at tt
XOP out gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON out gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_nand

.subckt phase_buf in out pbias nbias vdd vss
* pfet gate, nfet side starved as in phase_nand
XAP gp in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN gp in na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XANS na nbias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* nfet gate, pfet side starved as in phase_nand
XBPS1 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPS2 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP gn in pb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN gn in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output pair, minimum devices, 10 to 25 ns into 10 fF at tt
XOP out gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON out gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_buf

* ------------------------------------------------------------------------------
* ring_osc
* ------------------------------------------------------------------------------
.subckt ring_osc en_n trim0 trim1 trim2 ibias gx gy cap vdd vss

* reference diode, carries the detector's ibias, five times a leg (mirror table)
XPREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim legs, base leg plus 1, 2 and 4, summed into the nbias diode
XPL0 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL1 leg1 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL2A leg2 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL2B leg2 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL4A leg4 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL4B leg4 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL4C leg4 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL4D leg4 ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg switches, source near 0.4 V so a full gate drive leaves them hard on
XSW1 nbias trim0 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2 nbias trim1 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4 nbias trim2 leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diodes, same size as the legs
XNDIO nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nbias carries about 0.4 pF of starved gates, which the legs alone charged
* in 180 us after a 1 us supply ramp at ss (startup bench). The supply edge
* now lifts it through 155 fF to about its working level, and the diode
* drains any excess within microseconds.
XKICK nbias vdd sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
XNCPY pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIO pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, set at once by en_n low and cleared only by a rising cap edge
* A cap edge comes two slots before o4 rises, so a stop always ends with o0
* held high, gx just closed, gy low and cap high. A restart resumes from there.
* D is gy rather than tied low. With D low, a set released while cap was high
* raced through both latches at the falling cap edge in one run and cleared en
* in slot 7. gy is high at every falling cap edge and low at every rising one.
XEN cap gy en_n vss vss vdd vdd en sky130_fd_sc_hd__dfstp_1

* ring, the NAND and four inverters make five inversions
XG0 o4 en o0 pbias nbias vdd vss ring_gate
XS1 o0 o1 pbias nbias vdd vss ring_stage
XS2 o1 o2 pbias nbias vdd vss ring_stage
XS3 o2 o3 pbias nbias vdd vss ring_stage
XS4 o3 o4 pbias nbias vdd vss ring_stage

* phases, gx = NOR(o1, o4) in slots 1 to 3, gy = AND(o1, o4) in slots 6 to 8,
* cap = o2 from slot 2 to slot 7
XR1 o1 o1b pbias nbias vdd vss tap_reader
XR2 o2 o2b pbias nbias vdd vss tap_reader
XR4 o4 o4b pbias nbias vdd vss tap_reader
XI1 o1b o1t pbias nbias vdd vss phase_inv
XI2 o2b o2t pbias nbias vdd vss tap_reader
XI4 o4b o4t pbias nbias vdd vss phase_inv
XDX o1b o4b gx pbias nbias vdd vss phase_nand
XDY o1t o4t gy pbias nbias vdd vss phase_nand
XDC o2t cap pbias nbias vdd vss phase_buf

* wire loads, estimated
CW0 o0 vss 2f
CW1 o1 vss 2f
CW2 o2 vss 2f
CW3 o3 vss 2f
CW4 o4 vss 2f
.ends ring_osc
