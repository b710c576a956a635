* ==============================================================================
* switch_bank.spice  eight cut-off drivers and channel switches
* ==============================================================================
.include mux_switch.spice
.include cutoff_driver.spice

.subckt switch_bank in0 in1 in2 in3 in4 in5 in6 in7 com sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vneg vdd vss
* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
XD0 sel_n0 gate0 vneg vdd vss cutoff_driver
XS0 in0 com gate0 vss mux_switch
XD1 sel_n1 gate1 vneg vdd vss cutoff_driver
XS1 in1 com gate1 vss mux_switch
XD2 sel_n2 gate2 vneg vdd vss cutoff_driver
XS2 in2 com gate2 vss mux_switch
XD3 sel_n3 gate3 vneg vdd vss cutoff_driver
XS3 in3 com gate3 vss mux_switch
XD4 sel_n4 gate4 vneg vdd vss cutoff_driver
XS4 in4 com gate4 vss mux_switch
XD5 sel_n5 gate5 vneg vdd vss cutoff_driver
XS5 in5 com gate5 vss mux_switch
XD6 sel_n6 gate6 vneg vdd vss cutoff_driver
XS6 in6 com gate6 vss mux_switch
XD7 sel_n7 gate7 vneg vdd vss cutoff_driver
XS7 in7 com gate7 vss mux_switch

.ends switch_bank
