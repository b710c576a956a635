* pump.sp  charge_pump current, forward bias and charge per cycle

.include ../design/charge_pump.spice
.include ../design/pwell_diode.spice

* ------------------------------------------------------------------------------
* Supply and held output
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vneg vneg 0 0

* ------------------------------------------------------------------------------
* Ring phases, 50 kHz
* ------------------------------------------------------------------------------
* Ten slots of 2 us from the stopped state (gx = gy = 0, cap high): gy opens at
* slot 1, cap falls at 2, gy closes at 4, gx opens at 6, cap rises at 7, gx
* closes at 9. Every spacing is the shortest the ring allows, except the gaps.
vgx gxs 0 pulse(0 {vdd} 12u 20n 20n 5.98u 20u)
vgy gys 0 pulse(0 {vdd} 2u 20n 20n 5.98u 20u)
vcap caps 0 pulse({vdd} 0 4u 20n 20n 9.98u 20u)
rgx gxs gx 1k
rgy gys gy 1k
rcap caps cap 1k

xdut gx gy cap vneg vdd 0 charge_pump
* junction of the pump's drawn p-well, in um2 and um
xdpw vneg vdd pwell_diode area=33.7 perim=32

.option method=gear

* p2 as the last gx window left it; the gated plate driver floats it, and the
* operating point would set it on gmin alone
.ic v(xdut.p2)=0

.control
save i(vneg) i(vdd) v(xdut.a) v(xdut.b) v(xdut.wx) v(xdut.wy)
+ v(xdut.xlsx_outb) v(xdut.xlsx_cuta) v(xdut.xlsx_cutb)
+ v(xdut.xlsy_outb) v(xdut.xlsy_cuta) v(xdut.xlsy_cutb)
let vsup = @vdd[dc]

* ------------------------------------------------------------------------------
* Output held at 0 V
* ------------------------------------------------------------------------------
tran 2n 122u 0 5n
meas tran ineg_0 avg i(vneg) from=42u to=122u
let pump_na_0 = -ineg_0 * 1e9
let lowest_0 = vecmin(v(xdut.a))
let lowest_0 = min(lowest_0, vecmin(v(xdut.b)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.wx)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.wy)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.xlsx_outb)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.xlsx_cuta)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.xlsx_cutb)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.xlsy_outb)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.xlsy_cuta)))
let lowest_0 = min(lowest_0, vecmin(v(xdut.xlsy_cutb)))
let forward_bias_mv_0 = (0 - lowest_0) * 1e3
print pump_na_0 forward_bias_mv_0
set worst_0 = "$&forward_bias_mv_0"

* ------------------------------------------------------------------------------
* Output held at -0.5 V
* ------------------------------------------------------------------------------
alter vneg dc = -0.5
tran 2n 122u 0 5n
meas tran ineg_050 avg i(vneg) from=42u to=122u
meas tran qdd_050 integ i(vdd) from=42u to=122u
let pump_na_050 = -ineg_050 * 1e9
let supply_charge_pc = -qdd_050 / 4 * 1e12
let lowest_050 = vecmin(v(xdut.a))
let lowest_050 = min(lowest_050, vecmin(v(xdut.b)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.wx)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.wy)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.xlsx_outb)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.xlsx_cuta)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.xlsx_cutb)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.xlsy_outb)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.xlsy_cuta)))
let lowest_050 = min(lowest_050, vecmin(v(xdut.xlsy_cutb)))
let forward_bias_mv_050 = (-0.5 - lowest_050) * 1e3
print pump_na_050 forward_bias_mv_050 supply_charge_pc
set worst_050 = "$&forward_bias_mv_050"

* ------------------------------------------------------------------------------
* Output held at -0.7 V
* ------------------------------------------------------------------------------
alter vneg dc = -0.7
tran 2n 122u 0 5n
meas tran ineg_070 avg i(vneg) from=42u to=122u
let pump_na_070 = -ineg_070 * 1e9
let lowest_070 = vecmin(v(xdut.a))
let lowest_070 = min(lowest_070, vecmin(v(xdut.b)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.wx)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.wy)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.xlsx_outb)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.xlsx_cuta)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.xlsx_cutb)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.xlsy_outb)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.xlsy_cuta)))
let lowest_070 = min(lowest_070, vecmin(v(xdut.xlsy_cutb)))
let forward_bias_mv_070 = (-0.7 - lowest_070) * 1e3
print pump_na_070 forward_bias_mv_070
set worst_070 = "$&forward_bias_mv_070"

* ------------------------------------------------------------------------------
* Output held at -0.5 V, 250 kHz
* ------------------------------------------------------------------------------
* 0.4 us slots, the fastest ring at code 7, ff
alter vneg dc = -0.5
alter @vgx[pulse] = [ 0 $&vsup 2.4u 20n 20n 1.18u 4u ]
alter @vgy[pulse] = [ 0 $&vsup 0.4u 20n 20n 1.18u 4u ]
alter @vcap[pulse] = [ $&vsup 0 0.8u 20n 20n 1.98u 4u ]
tran 1n 40.4u 0 5n
meas tran ineg_250k avg i(vneg) from=8.4u to=40.4u
let pump_na_050_250khz = -ineg_250k * 1e9
let lowest_250k = vecmin(v(xdut.a))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.b)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.wx)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.wy)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.xlsx_outb)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.xlsx_cuta)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.xlsx_cutb)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.xlsy_outb)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.xlsy_cuta)))
let lowest_250k = min(lowest_250k, vecmin(v(xdut.xlsy_cutb)))
let forward_bias_mv_250khz = (-0.5 - lowest_250k) * 1e3
print pump_na_050_250khz forward_bias_mv_250khz
set worst_250khz = "$&forward_bias_mv_250khz"

* ------------------------------------------------------------------------------
* Worst forward bias of every run
* ------------------------------------------------------------------------------
let forward_bias_mv = max(max($worst_0, $worst_050), max($worst_070, $worst_250khz))
print forward_bias_mv
.endc
.end
