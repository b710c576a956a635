* pump.sp  charge_pump current and forward bias at -0.5 V

.include ../design/charge_pump.spice

vdd vdd 0 {vdd}
* non-overlapping phases at 50 kHz, 1 us edges, through the driver impedance
vp1 p1s 0 pulse(0 {vdd} 1u 1u 1u 5.4u 20u)
vp2 p2s 0 pulse(0 {vdd} 11u 1u 1u 5.4u 20u)
rp1 p1s phi1 1k
rp2 p2s phi2 1k
vneg vneg 0 -0.5

xdut phi1 phi2 vneg vdd 0 charge_pump

.control
save i(vneg) v(xdut.a) v(xdut.b)
tran 20n 400u
meas tran ineg avg i(vneg) from=200u to=400u
meas tran amin min v(xdut.a) from=200u to=400u
meas tran bmin min v(xdut.b) from=200u to=400u
let pump_na = ineg * 1e9
let forward_bias_mv = (-0.5 - amin) * 1e3
if bmin lt amin
  let forward_bias_mv = (-0.5 - bmin) * 1e3
end
print pump_na forward_bias_mv
.endc
.end
