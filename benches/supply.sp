* supply.sp  supply current after calibration with one channel on

.param ramp_us=100 rst_us=300 vref_v=0.5
.include rig/mux8_logic.spice
.option abstol=1e-14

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
ven en_src 0 pwl(0 0 0.1m {vdd})

.control
save v(vdd) v(below) v(cal_fail) v(cal_done) i(vdd)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
tran 1u 11m 0 100n
let idd = -i(vdd)
wrdata supply.txt v(vdd) v(below) v(cal_fail) v(cal_done) idd
.endc
.end
