* bank.sp  switch_bank load on VNEG, held and while channels change

.include ../design/switch_bank.spice
.include ../design/pwell_diode.spice

vdd vdd 0 {vdd}
vneg vneg 0 -0.5
vsrc0 src0 0 0.6
rin0 src0 in0 10k
rin1 0 in1 10k
rin2 0 in2 10k
rin3 0 in3 10k
rin4 0 in4 10k
rin5 0 in5 10k
rin6 0 in6 10k
rin7 0 in7 10k
cadc com 0 2p

* channel 0 selected, then channels 0 and 1 swap every 100 us from 1 ms
vsel0 sel0s 0 pwl(0 {vdd} 10u 0 1m 0 1.0001m {vdd} 1.1m {vdd} 1.1001m 0 1.2m 0 1.2001m {vdd}
+ 1.3m {vdd} 1.3001m 0 1.4m 0 1.4001m {vdd} 1.5m {vdd} 1.5001m 0)
vsel1 sel1s 0 pwl(0 {vdd} 1m {vdd} 1.0001m 0 1.1m 0 1.1001m {vdd} 1.2m {vdd} 1.2001m 0
+ 1.3m 0 1.3001m {vdd} 1.4m {vdd} 1.4001m 0 1.5m 0 1.5001m {vdd})
rsel0 sel0s sel_n0 1k
rsel1 sel1s sel_n1 1k
csel0 sel_n0 0 5f
csel1 sel_n1 0 5f

xdut in0 in1 in2 in3 in4 in5 in6 in7 com sel_n0 sel_n1 vdd vdd vdd vdd vdd vdd vneg vdd 0 switch_bank
* junction of the bank's drawn p-well, in um2 and um
xdpw vneg vdd pwell_diode area=224 perim=172

.control
save i(vneg) i(vdd) v(xdut.gate0) v(xdut.gate1)

* held, one channel on
* steps of at most 5 ns, because the change charge read several fC apart
* between step limits of 1 us, 20 ns and 5 ns
tran 1u 1.6m 0 5n
meas tran load_050_a avg i(vneg) from=0.5m to=0.95m
let vneg_load_na_050 = load_050_a * 1e9
* five changes between 1.0 and 1.45 ms, less the held load
meas tran change_a avg i(vneg) from=0.95m to=1.45m
let change_fc = (change_a - load_050_a) * 0.5m / 5 * 1e15
meas tran gate0_low min v(xdut.gate0) from=1.01m to=1.09m
meas tran gate0_high max v(xdut.gate0) from=1.11m to=1.19m
print vneg_load_na_050 change_fc gate0_low gate0_high

* held at -0.7 V
alter vneg dc = -0.7
tran 1u 1m
meas tran load_070_a avg i(vneg) from=0.5m to=0.95m
let vneg_load_na_070 = load_070_a * 1e9
print vneg_load_na_070
.endc
.end
