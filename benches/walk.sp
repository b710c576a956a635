* walk.sp  calibration, then each channel in turn at its own level

.param ramp_us=100 rst_us=300 vref_v=0.5
.include rig/mux8_logic.spice

* ------------------------------------------------------------------------------
* Channel levels from 0.1 to 0.7 V, and the walk from 10.2 ms every 100 us
* ------------------------------------------------------------------------------
vsrc0 src0 0 0.1000
vsrc1 src1 0 0.1857
vsrc2 src2 0 0.2714
vsrc3 src3 0 0.3571
vsrc4 src4 0 0.4429
vsrc5 src5 0 0.5286
vsrc6 src6 0 0.6143
vsrc7 src7 0 0.7000
vaddr0 addr_src0 0 pwl(0 0 10.3m 0 10.3001m {vdd} 10.4m {vdd} 10.4001m 0 10.5m 0 10.5001m {vdd} 10.6m {vdd} 10.6001m 0 10.7m 0 10.7001m {vdd} 10.8m {vdd} 10.8001m 0 10.9m 0 10.9001m {vdd})
vaddr1 addr_src1 0 pwl(0 0 10.4m 0 10.4001m {vdd} 10.6m {vdd} 10.6001m 0 10.8m 0 10.8001m {vdd})
vaddr2 addr_src2 0 pwl(0 0 10.6m 0 10.6001m {vdd})
ven en_src 0 pwl(0 0 0.1m {vdd})

.control
save v(vdd) v(cal_fail) v(com) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(cal_done)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
tran 1u 11m 0 100n
wrdata walk.txt v(vdd) v(cal_fail) v(com) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)
meas tran done_at when v(cal_done)=0.9 rise=1
print done_at
.endc
.end
