* regulation.sp  limit cycle of the pump output at trim 7

.param ramp_us=100 vref_v=0.5 chan_a=0 chan_b=0 t_change_us=10000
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
* p-well nodes of the pump and its window shifters, for the forward bias
save v(vdd) v(xdut.vneg) v(below) v(xdut.xpump.a) v(xdut.xpump.b) v(xdut.xpump.wx) v(xdut.xpump.wy)
+ v(xdut.xpump.xlsx_outb) v(xdut.xpump.xlsy_outb) v(xdut.xpump.xlsx_cuta) v(xdut.xpump.xlsx_cutb)
+ v(xdut.xpump.xlsy_cuta) v(xdut.xpump.xlsy_cutb)
* steps of at most 100 ns, because longer ones across the ring's edges took
* about 15 Newton iterations each and ran slower overall
tran 1u 3m 0 100n
wrdata regulation.txt v(vdd) v(xdut.vneg) v(below) v(xdut.xpump.a) v(xdut.xpump.b) v(xdut.xpump.wx)
+ v(xdut.xpump.wy) v(xdut.xpump.xlsx_outb) v(xdut.xpump.xlsy_outb) v(xdut.xpump.xlsx_cuta)
+ v(xdut.xpump.xlsx_cutb) v(xdut.xpump.xlsy_cuta) v(xdut.xpump.xlsy_cutb)
.endc
.end
