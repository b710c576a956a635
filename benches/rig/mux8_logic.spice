* ==============================================================================
* mux8_logic.spice  mux8 with its logic in d_cosim
* ==============================================================================
* The bench defines the sources src0..src7, addr_src0..2 and en_src, and the
* parameters ramp_us and rst_us. The logic reaches the analog top only through
* the kit buffers inside mux8.

.include mux8_common.spice

* ------------------------------------------------------------------------------
* Bench clock and reset
* ------------------------------------------------------------------------------
vclock clk_src 0 pulse(0 {vdd} {rst_us * 1u + 200u} 100n 100n 249.9u 500u)
rclock clk_src cal_clk 1k
vreset rst_src 0 pwl(0 0 {rst_us * 1u} 0 {rst_us * 1u + 1u} {vdd})
rreset rst_src rst_n 1k
renable en_src en 1k
raddr0 addr_src0 addr0 1k
raddr1 addr_src1 addr1 1k
raddr2 addr_src2 addr2 1k
* input pins, estimated
cclock cal_clk 0 5f
creset rst_n 0 5f
cenable en 0 5f
caddr0 addr0 0 5f
caddr1 addr1 0 5f
caddr2 addr2 0 5f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Both bridge thresholds sit at mid-supply, so a slow edge never shows X.
ainputs [addr2 addr1 addr0 en rst_n cal_clk below]
+ [d_addr2 d_addr1 d_addr0 d_en d_rst_n d_cal_clk d_below] to_logic
acontrol [d_addr2 d_addr1 d_addr0 d_en d_rst_n d_cal_clk d_below]
+ [d_cal_fail d_cal_done d_sel_n7 d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3
+ d_sel_n2 d_sel_n1 d_sel_n0 d_trim2 d_trim1 d_trim0] mux8_logic
aoutputs [d_cal_fail d_cal_done d_sel_n7 d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3
+ d_sel_n2 d_sel_n1 d_sel_n0 d_trim2 d_trim1 d_trim0]
+ [cal_fail cal_done sel_n7 sel_n6 sel_n5 sel_n4 sel_n3
+ sel_n2 sel_n1 sel_n0 trim2 trim1 trim0] to_analog

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model mux8_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mux8_cosim.vvp"] delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100n t_fall=100n

* status outputs, pad load estimated
ccal_fail cal_fail 0 3f
ccal_done cal_done 0 3f
