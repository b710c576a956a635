* bank_on_resistance.sp  channel 0 on-resistance of the switch bank

.include ../design/switch_bank.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vneg  vneg 0 -0.5
vin0  in0 0 0.6
vin1  in1 0 0
vin2  in2 0 0
vin3  in3 0 0
vin4  in4 0 0
vin5  in5 0 0
vin6  in6 0 0
vin7  in7 0 0

* ------------------------------------------------------------------------------
* Channel select, channel 0 low after 1 us
* ------------------------------------------------------------------------------
vsel0 sels0 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
vsel  sels  0 {vdd}
rsel0 sels0 sel_n0 1k
rsel1 sels  sel_n1 1k
rsel2 sels  sel_n2 1k
rsel3 sels  sel_n3 1k
rsel4 sels  sel_n4 1k
rsel5 sels  sel_n5 1k
rsel6 sels  sel_n6 1k
rsel7 sels  sel_n7 1k

* ------------------------------------------------------------------------------
* Test current out of com, ADC input load
* ------------------------------------------------------------------------------
itest com 0 1u
cadc  com 0 2p

xdut in0 in1 in2 in3 in4 in5 in6 in7 com sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vneg vdd 0 switch_bank

.control
save v(in0) v(com)
tran 10n 20u
meas tran com_v find v(com) at=19u
let ron_ohm = (v(in0)[length(v(in0)) - 1] - com_v) / 1u
print ron_ohm
.endc
.end
