* no_reference.sp  vref at 0 V, then floating, with en low and high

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

* vref held at 0 V
tran 1u 6m
meas tran grounded_min min v(xdut.vneg)
meas tran grounded_fail find v(cal_fail) at=5.9m

* vref floating behind a teraohm
alter rref = 1e12
tran 1u 6m
meas tran floating_min min v(xdut.vneg)
meas tran floating_fail find v(cal_fail) at=5.9m

let vneg_min_v = grounded_min
if floating_min lt grounded_min
  let vneg_min_v = floating_min
end
let cal_fail = (grounded_fail gt 0.9) * (floating_fail gt 0.9)
print vneg_min_v cal_fail
.endc
.end
