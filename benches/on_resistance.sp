* on_resistance.sp  selected-channel on-resistance from 0.1 to 0.7 V

.param ramp_us=100 vref_v=0.5 chan_a=0 chan_b=0 t_change_us=1000
.include rig/mux8_held.spice

* ------------------------------------------------------------------------------
* Channel 0 stepped from 0.1 to 0.7 V, 1 uA drawn from com
* ------------------------------------------------------------------------------
vsrc0 src0 0 pwl(0 0.1 200u 0.1 201u 0.2 250u 0.2 251u 0.3 300u 0.3 301u 0.4 350u 0.4 351u 0.5 400u 0.5 401u 0.6 450u 0.6 451u 0.7 500u 0.7)
vsrc1 src1 0 0
vsrc2 src2 0 0
vsrc3 src3 0 0
vsrc4 src4 0 0
vsrc5 src5 0 0
vsrc6 src6 0 0
vsrc7 src7 0 0
itest com 0 1u

.control
save v(com) v(in0)
tran 1u 500u
let drop = v(in0) - v(com)
meas tran drop_0p1 find drop at=199u
meas tran drop_0p2 find drop at=249u
meas tran drop_0p3 find drop at=299u
meas tran drop_0p4 find drop at=349u
meas tran drop_0p5 find drop at=399u
meas tran drop_0p6 find drop at=449u
meas tran drop_0p7 find drop at=499u
let ron_ohm_0p1 = drop_0p1 / 1u
let ron_ohm_0p2 = drop_0p2 / 1u
let ron_ohm_0p3 = drop_0p3 / 1u
let ron_ohm_0p4 = drop_0p4 / 1u
let ron_ohm_0p5 = drop_0p5 / 1u
let ron_ohm_0p7 = drop_0p7 / 1u
let ron_ohm = drop_0p6 / 1u
print ron_ohm_0p1 ron_ohm_0p2 ron_ohm_0p3 ron_ohm_0p4 ron_ohm_0p5 ron_ohm ron_ohm_0p7
.endc
.end
