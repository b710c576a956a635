* late_reset.sp  reset released at 2 ms, with the loop already regulating

.param ramp_us=100 rst_us=2000 vref_v=0.5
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

* channel 0 (0.6 V) throughout
vaddr0 addr_src0 0 0
vaddr1 addr_src1 0 0
vaddr2 addr_src2 0 0
ven en_src 0 pwl(0 0 0.1m {vdd})

.control
save v(vdd) v(xdut.vneg) v(below) v(cal_done) v(cal_fail) v(com) v(src0) v(trim0) v(trim1) v(trim2)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
tran 1u 13m 0 100n
wrdata late_reset.txt v(vdd) v(xdut.vneg) v(below) v(cal_done) v(cal_fail) v(com) v(src0)
meas tran trim0_v find v(trim0) at=12.9m
meas tran trim1_v find v(trim1) at=12.9m
meas tran trim2_v find v(trim2) at=12.9m
let held_code = (trim0_v gt 0.9) + 2 * (trim1_v gt 0.9) + 4 * (trim2_v gt 0.9)
print held_code
.endc
.end
