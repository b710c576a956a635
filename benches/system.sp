* system.sp  supply rise, calibration search, scanning, then a settled channel

.param ramp_us=100 rst_us=300 vref_v=0.5 tstop_ms=11.6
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

* channel 1 (0 V) through the search, a scan of every channel at 10 kHz from
* 10.0 to 11.0 ms, then channel 0 (0.6 V) to the end
vaddr0 addr_src0 0 pwl(0 0 0.1m 0 0.1001m {vdd} 10.0m {vdd} 10.0001m 0 10.1m 0 10.1001m {vdd}
+ 10.2m {vdd} 10.2001m 0 10.3m 0 10.3001m {vdd} 10.4m {vdd} 10.4001m 0 10.5m 0 10.5001m {vdd}
+ 10.6m {vdd} 10.6001m 0 10.7m 0 10.7001m {vdd} 10.8m {vdd} 10.8001m 0 10.9m 0 10.9001m {vdd}
+ 11.0m {vdd} 11.0001m 0)
vaddr1 addr_src1 0 pwl(0 0 10.2m 0 10.2001m {vdd} 10.4m {vdd} 10.4001m 0 10.6m 0 10.6001m {vdd}
+ 10.8m {vdd} 10.8001m 0)
vaddr2 addr_src2 0 pwl(0 0 10.4m 0 10.4001m {vdd} 10.8m {vdd} 10.8001m 0)
ven en_src 0 pwl(0 0 0.1m {vdd})

* run length in ms, shorter where a row needs no scan and no settled channel
vtstop tstop_level 0 {tstop_ms}

.control
save v(vdd) v(xdut.vneg) v(below) v(cal_done) v(cal_fail) v(com) v(src0) v(trim0) v(trim1) v(trim2)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
let tstop = @vtstop[dc] * 1e-3
let tread = tstop - 0.1e-3
tran 1u $&tstop 0 100n
wrdata system.txt v(vdd) v(xdut.vneg) v(below) v(cal_done) v(cal_fail) v(com) v(src0)
meas tran trim0_v find v(trim0) at=$&tread
meas tran trim1_v find v(trim1) at=$&tread
meas tran trim2_v find v(trim2) at=$&tread
let held_code = (trim0_v gt 0.9) + 2 * (trim1_v gt 0.9) + 4 * (trim2_v gt 0.9)
print held_code
.endc
.end
