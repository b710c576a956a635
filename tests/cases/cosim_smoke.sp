mux8_ctrl co-simulation smoke test
* ==============================================================================
* cosim_smoke.sp  mux8_ctrl in d_cosim with bridged stimuli
* ==============================================================================
.csparam half = {vdd/2}

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------
vsupply  vdd      0  {vdd}

vclock   clk_src  0  pulse(0 {vdd} 499.95u 100n 100n 249.9u 500u)
rclock   clk_src  cal_clk  1k
vreset   rst_src  0  pwl(0 0  200u 0  201u {vdd})
rreset   rst_src  rst_n    1k
venable  en_src   0  pwl(0 0  100u 0  101u {vdd})
renable  en_src   en       1k
raddr0   vdd      addr0    1k
raddr1   0        addr1    1k
raddr2   vdd      addr2    1k

* Detector stand-in
* Low while VNEG pumps down, then toggling as in regulation. From 5.35 ms to
* 6.70 ms it stays low, so the trial of code 1 fails and the held code is 2.
vbelow   below_src 0  pwl(0 0  949.98u 0
+  950.00u 0       950.02u {vdd}  1100.00u {vdd}  1100.02u 0
+ 1200.00u 0      1200.02u {vdd}  1350.00u {vdd}  1350.02u 0
+ 1450.00u 0      1450.02u {vdd}  1600.00u {vdd}  1600.02u 0
+ 1700.00u 0      1700.02u {vdd}  1850.00u {vdd}  1850.02u 0
+ 1950.00u 0      1950.02u {vdd}  2100.00u {vdd}  2100.02u 0
+ 2200.00u 0      2200.02u {vdd}  2350.00u {vdd}  2350.02u 0
+ 2450.00u 0      2450.02u {vdd}  2600.00u {vdd}  2600.02u 0
+ 2700.00u 0      2700.02u {vdd}  2850.00u {vdd}  2850.02u 0
+ 2950.00u 0      2950.02u {vdd}  3100.00u {vdd}  3100.02u 0
+ 3200.00u 0      3200.02u {vdd}  3350.00u {vdd}  3350.02u 0
+ 3450.00u 0      3450.02u {vdd}  3600.00u {vdd}  3600.02u 0
+ 3700.00u 0      3700.02u {vdd}  3850.00u {vdd}  3850.02u 0
+ 3950.00u 0      3950.02u {vdd}  4100.00u {vdd}  4100.02u 0
+ 4200.00u 0      4200.02u {vdd}  4350.00u {vdd}  4350.02u 0
+ 4450.00u 0      4450.02u {vdd}  4600.00u {vdd}  4600.02u 0
+ 4700.00u 0      4700.02u {vdd}  4850.00u {vdd}  4850.02u 0
+ 4950.00u 0      4950.02u {vdd}  5100.00u {vdd}  5100.02u 0
+ 5200.00u 0      5200.02u {vdd}  5350.00u {vdd}  5350.02u 0
+ 6700.00u 0      6700.02u {vdd}  6850.00u {vdd}  6850.02u 0
+ 6950.00u 0      6950.02u {vdd}  7100.00u {vdd}  7100.02u 0
+ 7200.00u 0      7200.02u {vdd}  7350.00u {vdd}  7350.02u 0
+ 7450.00u 0      7450.02u {vdd}  7600.00u {vdd}  7600.02u 0
+ 7700.00u 0      7700.02u {vdd}  7850.00u {vdd}  7850.02u 0
+ 7950.00u 0      7950.02u {vdd}  8100.00u {vdd}  8100.02u 0
+ )
rbelow   below_src below  1k

cclock   cal_clk  0  5f                  $ wire load, estimated
creset   rst_n    0  5f                  $ wire load, estimated
cenable  en       0  5f                  $ wire load, estimated
caddr0   addr0    0  5f                  $ wire load, estimated
caddr1   addr1    0  5f                  $ wire load, estimated
caddr2   addr2    0  5f                  $ wire load, estimated
cbelow   below    0  5f                  $ wire load, estimated

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Both bridge thresholds sit at mid-supply. A window between them would show X
* on every slow edge, and Verilog counts 0 to X and X to 1 as two rising edges.
ainputs  [addr2 addr1 addr0 en rst_n cal_clk below]
+        [d_addr2 d_addr1 d_addr0 d_en d_rst_n d_cal_clk d_below]  to_logic
acontrol [d_addr2 d_addr1 d_addr0 d_en d_rst_n d_cal_clk d_below]
+        [d_cal_fail d_cal_done d_sel_n7 d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3
+         d_sel_n2 d_sel_n1 d_sel_n0 d_trim2 d_trim1 d_trim0]  mux8_logic
aoutputs [d_cal_fail d_cal_done d_sel_n7 d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3
+         d_sel_n2 d_sel_n1 d_sel_n0 d_trim2 d_trim1 d_trim0]
+        [cal_fail cal_done sel_n7 sel_n6 sel_n5 sel_n4 sel_n3
+         sel_n2 sel_n1 sel_n0 trim2 trim1 trim0]  to_analog

.model to_logic   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model mux8_logic d_cosim     simulation="ivlng" sim_args=["$ROOT/build/cosim/mux8_cosim.vvp"] delay=1n
.model to_analog  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100n t_fall=100n

* Buffer inputs on every output
ccal_fail  cal_fail  0  3f               $ buf_2 input, estimated
ccal_done  cal_done  0  3f               $ buf_2 input, estimated
csel_n7    sel_n7    0  3f               $ buf_2 input, estimated
csel_n6    sel_n6    0  3f               $ buf_2 input, estimated
csel_n5    sel_n5    0  3f               $ buf_2 input, estimated
csel_n4    sel_n4    0  3f               $ buf_2 input, estimated
csel_n3    sel_n3    0  3f               $ buf_2 input, estimated
csel_n2    sel_n2    0  3f               $ buf_2 input, estimated
csel_n1    sel_n1    0  3f               $ buf_2 input, estimated
csel_n0    sel_n0    0  3f               $ buf_2 input, estimated
ctrim2     trim2     0  3f               $ buf_2 input, estimated
ctrim1     trim1     0  3f               $ buf_2 input, estimated
ctrim0     trim0     0  3f               $ buf_2 input, estimated

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2)
+    v(sel_n0) v(sel_n1) v(sel_n2) v(sel_n3) v(sel_n4) v(sel_n5) v(sel_n6) v(sel_n7)
tran 1u 8.5m

meas tran done_time when v(cal_done)=$&half rise=1
meas tran trim0_v   find v(trim0) at=8.4m
meas tran trim1_v   find v(trim1) at=8.4m
meas tran trim2_v   find v(trim2) at=8.4m
meas tran fail_v    find v(cal_fail) at=8.4m

let cal_done_ms = done_time * 1e3
let held_code   = (trim0_v gt half) + 2 * (trim1_v gt half) + 4 * (trim2_v gt half)
let cal_fail    = fail_v gt half

* Selected channel
let selected = -1
let channel  = 0
while channel < 8
  meas tran sel_v find v(sel_n{$&channel}) at=8.4m
  if sel_v lt half
    let selected = channel
  end
  let channel = channel + 1
end

echo "cal_done_ms = $&cal_done_ms"
echo "held_code = $&held_code"
echo "cal_fail = $&cal_fail"
echo "selected_channel = $&selected"
.endc
.end
