* ==============================================================================
* mux_switch.spice  one channel switch, input to com
* ==============================================================================
.subckt mux_switch in com gate vss
* 4.5 um keeps ss, 0 C, 1.62 V on-resistance near 0.8 kOhm at 0.6 V
* drain areas are the drawn ones, because their junctions carry the leakage left
XM com gate in vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends mux_switch
