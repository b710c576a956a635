* ==============================================================================
* ring_osc.spice  trimmed current-starved two-phase pump clock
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
XP1 p1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 p2 in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n2 in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starved pair at the output, about twice the bias current (sizing table)
XPS out pbias p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS out nbias n2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring_stage

* ------------------------------------------------------------------------------
* Gating stage, the NAND of the ring
* ------------------------------------------------------------------------------
.subckt ring_gate in en out pbias nbias vdd vss
XP1 p1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 p2 in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE out en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n2 in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS out pbias p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS out nbias n2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring_gate

* ------------------------------------------------------------------------------
* Phase buffer, a starved AND of two ring taps
* ------------------------------------------------------------------------------
* The AND of two taps two stages apart is high for 108 degrees of the period,
* so phi1 and phi2 never overlap high. Overlap would short vneg to vss through
* all three transfer devices.
.subckt phase_buffer in1 in2 out pbias nbias vdd vss
* starved NAND at ten to seventeen times the stage current, for a fast driver input
* The hvt pfet scales with length, not width, in weak inversion (mirror table),
* so its ratios are set by short channels and the nfet's by width.
XPA1 p1 in1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2 p1 in2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA1 n1 in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2 n0 in2 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPAS mid pbias p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAS mid nbias n0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* driver at about thirty times, near 2 us on the pumping capacitor at tt, code 4
XPB p2 mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB n2 mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBS1 out pbias p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBS2 out pbias p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBS out nbias n2 vss sky130_fd_pr__nfet_01v8 w=12.6 l=4 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78
.ends phase_buffer

* ------------------------------------------------------------------------------
* ring_osc
* ------------------------------------------------------------------------------
.subckt ring_osc en_n trim0 trim1 trim2 ibias phi1 phi2 vdd vss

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
XNCPY pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIO pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, en_n has sharp edges from the detector
XPEN en en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEN en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring, the NAND and four inverters make five inversions
XG0 o4 en o0 pbias nbias vdd vss ring_gate
XS1 o0 o1 pbias nbias vdd vss ring_stage
XS2 o1 o2 pbias nbias vdd vss ring_stage
XS3 o2 o3 pbias nbias vdd vss ring_stage
XS4 o3 o4 pbias nbias vdd vss ring_stage

* phases, o0 and o2 high together for phi1, o1 and o3 for phi2
XB1 o0 o2 phi1 pbias nbias vdd vss phase_buffer
XB2 o1 o3 phi2 pbias nbias vdd vss phase_buffer

* wire loads, estimated
CW0 o0 vss 2f
CW1 o1 vss 2f
CW2 o2 vss 2f
CW3 o3 vss 2f
CW4 o4 vss 2f
.ends ring_osc
