* leakage.sp  off-channel leakage into the selected input, cut off and grounded

.param ramp_us=100 rst_us=300 vref_v=0.5
.include rig/mux8_logic.spice
.option gmin=1e-15 abstol=1e-15

* ------------------------------------------------------------------------------
* Channel 0 at 0.6 V, the others at 0 V
* ------------------------------------------------------------------------------
visel src0 0 0.6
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

* ------------------------------------------------------------------------------
* The same switches with their off gates at ground
* ------------------------------------------------------------------------------
* A second switch bank whose vneg pin is held at vss, run alongside.
viref rsrc0 0 0.6
rrin0 rsrc0 rin0 10k
crcom rcom 0 2p
vrsel rsel 0 pwl(0 0 {ramp_us * 1u} {vdd})
xref rin0 0 0 0 0 0 0 0 rcom 0 rsel rsel rsel rsel rsel rsel rsel 0 vdd 0 switch_bank

.control
save v(vdd) v(xdut.vneg) v(below) v(cal_fail) v(cal_done) i(visel) i(viref)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall. The run ends at
* 12 ms, so that the window from 10 ms holds whole limit cycles of up to 1 ms
* (0.52 ms at ss and 70 C).
tran 1u 12m 0 100n
let isel = -i(visel)
let iref = -i(viref)
wrdata leakage.txt v(vdd) v(xdut.vneg) v(below) v(cal_fail) v(cal_done) isel iref
meas tran vneg_end find v(xdut.vneg) at=11.9m
print vneg_end
.endc
.end
