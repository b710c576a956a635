* ==============================================================================
* mux8.spice  eight-channel super cut-off multiplexer, analog top
* ==============================================================================
.include level_detector.spice
.include ring_osc.spice
.include charge_pump.spice
.include switch_bank.spice
.include pwell_diode.spice

.subckt mux8 vdd vss in0 in1 in2 in3 in4 in5 in6 in7 com vref sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 trim0 trim1 trim2 below

* ------------------------------------------------------------------------------
* Cut-off generator
* ------------------------------------------------------------------------------
XDET vneg vref det_below ibias vdd vss level_detector
XOSC det_below trim_b0 trim_b1 trim_b2 ibias gx gy cap vdd vss ring_osc
XPUMP gx gy cap vneg vdd vss charge_pump

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
XBANK in0 in1 in2 in3 in4 in5 in6 in7 com sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vneg vdd vss switch_bank

* ------------------------------------------------------------------------------
* Logic interface
* ------------------------------------------------------------------------------
XBS0 sel_n0 vss vss vdd vdd sel_b0 sky130_fd_sc_hd__buf_2
XBS1 sel_n1 vss vss vdd vdd sel_b1 sky130_fd_sc_hd__buf_2
XBS2 sel_n2 vss vss vdd vdd sel_b2 sky130_fd_sc_hd__buf_2
XBS3 sel_n3 vss vss vdd vdd sel_b3 sky130_fd_sc_hd__buf_2
XBS4 sel_n4 vss vss vdd vdd sel_b4 sky130_fd_sc_hd__buf_2
XBS5 sel_n5 vss vss vdd vdd sel_b5 sky130_fd_sc_hd__buf_2
XBS6 sel_n6 vss vss vdd vdd sel_b6 sky130_fd_sc_hd__buf_2
XBS7 sel_n7 vss vss vdd vdd sel_b7 sky130_fd_sc_hd__buf_2
XBT0 trim0 vss vss vdd vdd trim_b0 sky130_fd_sc_hd__buf_2
XBT1 trim1 vss vss vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
XBT2 trim2 vss vss vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
XBB det_below vss vss vdd vdd below sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Wells and wire loads
* ------------------------------------------------------------------------------
* Junctions of the drawn p-wells at vneg over deep n-well, in um2 and um. They
* stand here, because the capacitance extraction of a drawn block gives no
* well diode.
XDPWB vneg vdd pwell_diode area=224 perim=172
XDPWP vneg vdd pwell_diode area=33.7 perim=32

* vneg bus from the pump to the bank, estimated
CWNEG vneg vss 50f
* logic nets across the block, estimated
CWS0 sel_b0 vss 5f
CWS1 sel_b1 vss 5f
CWS2 sel_b2 vss 5f
CWS3 sel_b3 vss 5f
CWS4 sel_b4 vss 5f
CWS5 sel_b5 vss 5f
CWS6 sel_b6 vss 5f
CWS7 sel_b7 vss 5f
CWT0 trim_b0 vss 5f
CWT1 trim_b1 vss 5f
CWT2 trim_b2 vss 5f
.ends mux8
