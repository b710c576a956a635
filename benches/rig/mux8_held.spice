* ==============================================================================
* mux8_held.spice  mux8 with the logic held in reset at trim 7
* ==============================================================================
* Sources stand in for the held logic, whose outputs are static in reset.
* Channel chan_a is on until t_change_us, then chan_b.

.include mux8_common.spice

vtrim0 trim_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rtrim0 trim_src trim0 1k
rtrim1 trim_src trim1 1k
rtrim2 trim_src trim2 1k
vsel0 sel_src0 0 pwl(0 {vdd} 1u {(chan_a == 0) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 0) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 0) ? 0 : vdd})
vsel1 sel_src1 0 pwl(0 {vdd} 1u {(chan_a == 1) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 1) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 1) ? 0 : vdd})
vsel2 sel_src2 0 pwl(0 {vdd} 1u {(chan_a == 2) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 2) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 2) ? 0 : vdd})
vsel3 sel_src3 0 pwl(0 {vdd} 1u {(chan_a == 3) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 3) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 3) ? 0 : vdd})
vsel4 sel_src4 0 pwl(0 {vdd} 1u {(chan_a == 4) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 4) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 4) ? 0 : vdd})
vsel5 sel_src5 0 pwl(0 {vdd} 1u {(chan_a == 5) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 5) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 5) ? 0 : vdd})
vsel6 sel_src6 0 pwl(0 {vdd} 1u {(chan_a == 6) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 6) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 6) ? 0 : vdd})
vsel7 sel_src7 0 pwl(0 {vdd} 1u {(chan_a == 7) ? 0 : vdd} {t_change_us * 1u} {(chan_a == 7) ? 0 : vdd} {t_change_us * 1u + 100n} {(chan_b == 7) ? 0 : vdd})
rsel0 sel_src0 sel_n0 1k
rsel1 sel_src1 sel_n1 1k
rsel2 sel_src2 sel_n2 1k
rsel3 sel_src3 sel_n3 1k
rsel4 sel_src4 sel_n4 1k
rsel5 sel_src5 sel_n5 1k
rsel6 sel_src6 sel_n6 1k
rsel7 sel_src7 sel_n7 1k
