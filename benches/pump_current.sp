* pump_current.sp  charge_pump output current at -0.5 V, ports and a, b only

.include ../design/charge_pump.spice
.include ../design/pwell_diode.spice

* ------------------------------------------------------------------------------
* Supply and held output
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vneg vneg 0 -0.5

* ------------------------------------------------------------------------------
* Ring phases, 50 kHz
* ------------------------------------------------------------------------------
* Ten slots of 2 us from the stopped state (gx = gy = 0, cap high): gy opens at
* slot 1, cap falls at 2, gy closes at 4, gx opens at 6, cap rises at 7, gx
* closes at 9.
vgx  gxs  0 pulse(0 {vdd} 12u 20n 20n 5.98u 20u)
vgy  gys  0 pulse(0 {vdd} 2u 20n 20n 5.98u 20u)
vcap caps 0 pulse({vdd} 0 4u 20n 20n 9.98u 20u)
rgx  gxs  gx  1k
rgy  gys  gy  1k
rcap caps cap 1k

xdut gx gy cap vneg vdd 0 charge_pump
* drawn p-well over deep n-well, in um2 and um
xdpw vneg vdd pwell_diode area=33.7 perim=32.0

.option method=gear

* p2 as the last gx window left it; the gated plate driver floats it, and the
* operating point would set it on gmin alone
.ic v(xdut.p2)=0

.control
save i(vneg) v(vneg) v(xdut.a) v(xdut.b)

* ------------------------------------------------------------------------------
* Four whole cycles after two to settle
* ------------------------------------------------------------------------------
tran 2n 122u 0 5n
meas tran ineg_050 avg i(vneg) from=42u to=122u
meas tran low_a min v(xdut.a) from=0 to=122u
meas tran low_b min v(xdut.b) from=0 to=122u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let pump_na_050 = -ineg_050 * 1e9
let forward_bias_mv = (-0.5 - min(low_a, low_b)) * 1e3
print pump_na_050 forward_bias_mv
.endc
.end
