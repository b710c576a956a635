* system.sp  supply rise, calibration search, then a channel change at 10.2 ms

.param ramp_us=100 rst_us=300 vref_v=0.5
.include rig/mux8_logic.spice

* ------------------------------------------------------------------------------
* Channels and select
* ------------------------------------------------------------------------------
vsrc0 src0 0 0.6
vsrc1 src1 0 0
vsrc2 src2 0 0
vsrc3 src3 0 0
vsrc4 src4 0 0
vsrc5 src5 0 0
vsrc6 src6 0 0
vsrc7 src7 0 0
* channel 1 (0 V) until 10.2 ms, then channel 0 (0.6 V)
vaddr0 addr_src0 0 pwl(0 0 0.1m {vdd} 10.2m {vdd} 10.2001m 0)
vaddr1 addr_src1 0 0
vaddr2 addr_src2 0 0
ven en_src 0 pwl(0 0 0.1m {vdd})

.control
save v(vdd) v(xdut.vneg) v(below) v(cal_done) v(com) v(in0) v(trim0) v(trim1) v(trim2) v(cal_fail)
tran 1u 11m
wrdata system.txt v(vdd) v(xdut.vneg) v(below) v(cal_done) v(com) v(in0)
meas tran trim0_v find v(trim0) at=10.9m
meas tran trim1_v find v(trim1) at=10.9m
meas tran trim2_v find v(trim2) at=10.9m
meas tran fail_v find v(cal_fail) at=10.9m
let held_code = (trim0_v gt 0.9) + 2 * (trim1_v gt 0.9) + 4 * (trim2_v gt 0.9)
let cal_fail = fail_v gt 0.9
print held_code cal_fail
.endc
.end
