* no_reference.sp  vref held at 0 V, with en low and then high

.param ramp_us=100 rst_us=300 vref_v=0
.include rig/mux8_logic.spice
* pin capacitance of a floating vref, estimated
cvref vref 0 100f

vsrc0 src0 0 0.6
vsrc1 src1 0 0
vsrc2 src2 0 0
vsrc3 src3 0 0
vsrc4 src4 0 0
vsrc5 src5 0 0
vsrc6 src6 0 0
vsrc7 src7 0 0
vaddr0 addr_src0 0 0
vaddr1 addr_src1 0 0
vaddr2 addr_src2 0 0
* en low for the first 3 ms, then high
ven en_src 0 pwl(0 0 3m 0 3.0001m {vdd})

.control
save v(xdut.vneg) v(cal_fail)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
tran 1u 6m 0 100n
meas tran vneg_min_v min v(xdut.vneg)
meas tran fail_v find v(cal_fail) at=5.9m
let cal_fail = fail_v gt 0.9
print cal_fail
.endc
.end
