* oscillator.sp  ring_osc frequency against trim code

.include ../design/ring_osc.spice
.include ../design/level_detector.spice

* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vref vrefs 0 0.5
rref vrefs vref 100k
* the detector, vneg held above its trip level
vnegs negs 0 0
rnegs negs vneg 100k
xdet vneg vref det_below ibias vdd 0 level_detector
ven en_ns 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
ren en_ns en_n 1k
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
* pumping capacitors with their flying nodes near vneg
xc1 phi1 fly1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 phi2 fly2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vfly1 fly1 0 -0.5
vfly2 fly2 0 -0.5

xdut en_n t0 t1 t2 ibias phi1 phi2 vdd 0 ring_osc

.control
save v(phi1) v(phi2) i(vdd)
let vsup = @vdd[dc]

* code 0
tran 50n 1.5m
meas tran ta when v(phi1)=0.9 rise=2
meas tran tb when v(phi1)=0.9 rise=5
let freq_khz_0 = 3 / (tb - ta) / 1e3
meas tran idd_0 avg i(vdd) from=ta to=tb
print freq_khz_0

* code 4
alter vt2 dc = vsup
tran 50n 400u
meas tran ta when v(phi1)=0.9 rise=3
meas tran tb when v(phi1)=0.9 rise=9
let freq_khz_4 = 6 / (tb - ta) / 1e3
meas tran idd_4 avg i(vdd) from=ta to=tb
let idd_na_4 = -idd_4 * 1e9
meas tran rise10 when v(phi1)=0.18 rise=4
meas tran rise90 when v(phi1)=1.62 rise=4
let edge_us_4 = (rise90 - rise10) * 1e6
print freq_khz_4 idd_na_4 edge_us_4

* code 7
alter vt0 dc = vsup
alter vt1 dc = vsup
tran 50n 300u
meas tran ta when v(phi1)=0.9 rise=3
meas tran tb when v(phi1)=0.9 rise=9
let freq_khz_7 = 6 / (tb - ta) / 1e3
print freq_khz_7
.endc
.end
