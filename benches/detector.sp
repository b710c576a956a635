* detector.sp  level_detector trip levels, hysteresis and ibias

.include ../design/level_detector.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 100k
* slow triangle on vneg, 0 to -0.8 V and back at 1 V/ms
vneg neg_src 0 pwl(0 0 0.1m 0 0.9m -0.8 1.7m 0)
rneg neg_src vneg 100k
* the ring's reference diode on ibias
xring ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kit buffer on below, as in mux8
xbuf below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_2
cload below 0 5f

xdut vneg vref below ibias vdd 0 level_detector

.control
save v(vneg) v(below) i(vneg) i(vdd)
tran 1u 1.7m
meas tran trip_fall_v find v(vneg) when v(below)=0.9 rise=1
meas tran trip_rise_v find v(vneg) when v(below)=0.9 fall=1
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1e3
meas tran sense_a find i(vneg) when v(vneg)=-0.5 fall=1
let sense_na = sense_a * 1e9
print trip_fall_v trip_rise_v hysteresis_mv sense_na
.endc
.end
