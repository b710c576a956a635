* settling.sp  channel change, 0.6 V through 10 kOhm into 2 pF

.param ramp_us=100 vref_v=0.5 chan_a=1 chan_b=0 t_change_us=1000
.include rig/mux8_held.spice

vsrc0 src0 0 0.6
vsrc1 src1 0 0
vsrc2 src2 0 0
vsrc3 src3 0 0
vsrc4 src4 0 0
vsrc5 src5 0 0
vsrc6 src6 0 0
vsrc7 src7 0 0

.control
save v(com) v(in0) v(xdut.vneg)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
tran 1u 1.02m 0 100n
wrdata settling.txt v(com) v(in0)
meas tran vneg_at_change find v(xdut.vneg) at=0.999m
print vneg_at_change
.endc
.end
