* startup.sp  supply ramp to the first full-swing pump clock edge

.param ramp_us=100 vref_v=0.5 chan_a=0 chan_b=0 t_change_us=10000
.param stop_time={(ramp_us + 400) * 1u}
.include rig/mux8_held.spice

vsrc0 src0 0 0.6
vsrc1 src1 0 0
vsrc2 src2 0 0
vsrc3 src3 0 0
vsrc4 src4 0 0
vsrc5 src5 0 0
vsrc6 src6 0 0
vsrc7 src7 0 0

.tran 200n {stop_time}

.control
save v(vdd) v(xdut.xpump.p1)
run
wrdata startup.txt v(vdd) v(xdut.xpump.p1)
.endc
.end
