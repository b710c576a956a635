* ==============================================================================
* mux8_common.spice  mux8 with supply, reference, inputs and ADC load
* ==============================================================================
.include ../../design/mux8.spice
.param vref_ohm=100k

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
vref vref_src 0 {vref_v}
rref vref_src vref {vref_ohm}

* ------------------------------------------------------------------------------
* Inputs through the sensor impedance, and the ADC load
* ------------------------------------------------------------------------------
rin0 src0 in0 10k
rin1 src1 in1 10k
rin2 src2 in2 10k
rin3 src3 in3 10k
rin4 src4 in4 10k
rin5 src5 in5 10k
rin6 src6 in6 10k
rin7 src7 in7 10k
cadc com 0 2p

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 com vref
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 trim0 trim1 trim2 below mux8
* below leaves the block on a wire, estimated
cbelow below 0 5f
