# mux8

mux8 is an eight-channel, low-leakage analog input multiplexer for the ADC front end of a battery
sensor chip, in SKY130, at transistor level. Each channel is one 1.8 V NMOS switch with its body at
ground. The gate of every off switch is pulled below ground to VNEG, about -0.5 V, by an on-chip super
cut-off generator: a three-transistor, three-capacitor negative charge pump, one triple-stacked cut-off
driver per channel behind a VNEG-to-vdd level shifter, a current-starved ring oscillator with its starved
devices next to the output node, and a nanoamp level detector that gates the oscillator. The pump runs
in four phases: two gate windows from VNEG to vdd and a plate clock whose edges fall inside them. At power-up a 3-bit successive-approximation
search sets the oscillator trim to the lowest code at which, in each of three clock periods in a row, the
detector reports VNEG below the trip in both halves of the period and releases at least once.

mux8 is designed for vref from 0.40 to 0.60 V. With vref at 0.40 V the search ends with cal_fail at tt
as well as at ss, so mux8 does not calibrate at the bottom of that range (Section 3). mux8 is rated for
continuous channel changes at up to 10 kHz. A change takes 61.8 fC from VNEG at tt and 79.6 fC at ff
(bank bench, extracted bank), so faster scanning can take more charge than the held trim code delivers.

The design follows Standby Power Reduction Techniques for Ultra-Low Power Processors (Sections II and IV).

## 1. Block diagram

```
 vref ---->+----------------+ below   +-----------------+<-- cal_clk, rst_n, addr[2:0], en
           | level_detector |-------->| mux8_ctrl       |--> cal_done, cal_fail
      +--->|                |    |    | cal_sar         |
      |    +----------------+    |    | chan_decoder    |
      |        | ibias           |en_n+-----------------+
      |    +----------------+<---+        | trim[2:0]  | sel_n[7:0]
      |    | ring_osc       |<------------+            |
      |    +----------------+                          |
      |        | gx, gy, cap                           |
      |    +----------------+  VNEG  +-----------------------------+
      +----| charge_pump    |------->| switch_bank                 |--> com
           +----------------+        | 8 cutoff_driver, 8 mux_switch|<-- in0 ... in7
                                     +-----------------------------+
```

The channel inputs in0 to in7 are rated from 0 to 0.6 V, the range that every bench applies. The
switch is a single NMOS device whose gate is at vdd when it is on, so its overdrive falls as the input
rises and it does not pass levels towards vdd. An off switch with its input near vdd would also see
the input plus the depth of VNEG between gate and drain, beyond the rating of the 1.8 V device.

## 2. Blocks

The circuit is hand-written SPICE, one block a file under design/. The logic is SystemVerilog under
rtl/ and runs in ngspice's d_cosim behind the kit buffers.

| Block | File | Devices |
|---|---|---|
| mux_switch | design/mux_switch.spice | nfet_01v8, W = 4.5 um, L = 0.15 um |
| cutoff_driver | design/cutoff_driver.spice | level shifter, 3 pfet_g5v0d10v5 over 3 nfet_g5v0d10v5 in the VNEG p-well |
| switch_bank | design/switch_bank.spice | 8 drivers and 8 switches, com and VNEG buses; drawn in layout/switch_bank.py |
| charge_pump | design/charge_pump.spice | 3 nfet_g5v0d10v5 in the VNEG p-well, 3 cap_mim_m3_1, 2 window shifters, 2 gated plate drivers; drawn in layout/charge_pump.py |
| level_shifter | design/level_shifter.spice | cross-coupled 5 V shifter, 0/vdd logic to VNEG/vdd |
| ring_osc | design/ring_osc.spice | starved 1.8 V ring, trim legs, phase generator, enable flop |
| level_detector | design/level_detector.spice | ten-device nfet_01v8_lvt stacks near threshold, 5 V cascodes and mirrors |
| pwell_diode | design/pwell_diode.spice | p-well to deep n-well junction without the kit's series resistance |
| mux8 | design/mux8.spice | the four leaf blocks and the kit interface buffers |
| mux8_ctrl | rtl/mux8_ctrl.sv | cal_sar and chan_decoder |

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone at commit dbe1eaf on 2026-12-24
(64 minutes of wall time on 8 cores, 345 CPU minutes of simulation). switch_bank and charge_pump are
simulated from their extracted layouts (capacitance extraction by signoff), and ring_osc and
level_detector from their schematics. Each CI run prints its own figures and leaves them in
build/signoff/mux8/spec/table.md. An empty cell is a row that the run left without a value, and
signoff/pending gives the reason.

| Row | Limit | Bench | tt | ss | ff |
|---|---|---|---|---|---|
| function_typical | at most 0.6 mV | walk | 4.6e-04 mV | | |
| function_corners | at most 0.6 mV | system | -3.3e-05 mV | -5.2e-05 mV | 4.8e-04 mV |
| pump_output | -0.70 to -0.35 V | system | -0.497 V | -0.493 V | -0.495 V |
| calibration_time | at most 10 ms | system | 7.41 ms | 8.41 ms | 7.41 ms |
| on_resistance | at most 2 kOhm | on_resistance | | 733 Ohm | |
| settling | at most 2 us | settling | 0.336 us | 0.324 us | 0.323 us |
| leakage, 70 C | at most 200 pA | leakage | 4.55 pA | 4.57 pA | 4.53 pA |
| leakage_reduction, 70 C | at least 5 | leakage | 22.3 (not a row) | 9.6 (not a row) | 63.1 |
| leakage_reduction_typical, 27 C (stretch) | at least 20 | leakage | not resolved by the transient leakage bench | | |
| supply_current | at most 100 nA (stretch 50 nA) | supply | 30.2 nA, analog part only | | |
| regulation_ripple | at most 100 mV | regulation | 47.1 mV | 46.0 mV | 69.4 mV |
| regulated_output_mismatch | -0.70 to -0.35 V | regulation, 8 samples | -0.517 to -0.496 V | | |
| startup, 1 us and 1 ms ramps | at most 200 us | startup | 12.0 and 2.1 us | 32.7 and 3.9 us | 5.9 and 2.8 us |
| pump_forward_bias (own) | at most 250 mV | regulation | 135 mV | 155 mV | 168 mV |
| pump_output_cycle_low and high (own) | -0.70 to -0.35 V | system | -0.500 and -0.495 V | -0.496 and -0.492 V | -0.497 and -0.486 V |
| scan_vneg_low and high (own) | -0.70 to -0.35 V | system | -0.517 and -0.472 V | -0.503 and -0.475 V | -0.518 and -0.454 V |
| below_bounces (own) | none shorter than 2 us | system | 0 | 0 | 0 |
| pump_output_vref_high (own) | -0.70 to -0.35 V | system, vref 0.60 V | | | -0.591 V |
| pump_output_vref_low (own) | -0.70 to -0.35 V, no cal_fail | system, vref 0.40 V | | cal_fail (pending) | |
| late_reset_vneg (own) | -0.70 to -0.35 V | late_reset | | | -0.497 V |
| detector_delay (own) | 1.5 code-7 periods | detector | 8.66 us | 17.5 us (limit 16.9) | 4.20 us |
| detector_trip_vref_low and high (own) | -0.645 to -0.37 V | detector, 8 samples | -0.417 to -0.398 V and -0.625 to -0.584 V | | -0.421 to -0.400 V and -0.631 to -0.587 V |
| detector_trip_sigma (own) | at most 15 mV | detector, 8 samples | 12.8 mV | | 13.8 mV |
| detector_hysteresis_vref_low and high (own) | 10 to 20 mV | detector, 8 samples | 10.7 to 12.9 and 16.6 to 19.7 mV | | 10.7 to 12.6 and 20.7 to 24.4 mV (pending) |
| ring_bias_vref_spread (own) | at most 2 | bias | 29 | 62 | 13 |

The search held code 1 at tt and ff, code 0 at ss, and code 1 at ff with vref at 0.60 V. With vref at
0.40 V, the bottom of the reference range, the search ends with cal_fail at code 7 at tt as well as at
ss, because the limit cycle at that load is longer than the check period (signoff/pending). CI runs this
case at ss only. At 27 C the selected input's leakage lies far below what the leakage bench's transient
mean resolves, so the figure that the bench prints for the stretch row is not given. The supply bench
splits the tt figure into 21.7 nA with the ring stopped and 46.9 nA while it runs, which it does 33 % of
the time. The longest run of the CI run was the system run at ff with vref at 0.60 V, 38.5 minutes. The
drawn blocks have rows of their own in their analog configurations: one channel's on-resistance is 350,
781 and 265 Ohm (switch_bank, tt, ss and ff), and the pump gives 4.56, 5.39 and 3.25 nA at -0.5 V with
50 kHz phases (charge_pump), both from the extracted layouts, and both configurations end in SIGNOFF
PASS. Every unmet or unmeasured row stands in signoff/pending with its reason.

The two drawn layouts are shown below (`make plots`, from the GDS that `make layout` writes).

![switch_bank layout](doc/switch_bank_layout.png)

![charge_pump layout](doc/charge_pump_layout.png)

## 4. Use

The calibration figures of Section 3 hold for the start-up timing of the benches. The supply ramps to
its level in 0.1 ms, rst_n is released 0.3 ms after the ramp starts, and the first rising edge of
cal_clk (2 kHz) follows 0.2 ms later. That edge comes 0.41 ms after the supply reaches 90 % of its
level, the point from which the calibration time is counted. The search then runs for a whole number of
cal_clk periods. Code 7 is accepted at the fifth rising edge at the earliest, and each of the three
trials that follow takes at most four periods, so cal_done rises at most 16 periods (8.0 ms) after the
first edge when code 7 passes its first three checks. It did so in the system bench at every corner,
where the search took 14 periods at tt and ff and 16 at ss. For the calibration to end within 10 ms,
rst_n must therefore be released, and cal_clk must give its first rising edge after the release, within
2.0 ms of the supply reaching 90 %. A failed check of code 7 starts its three passes again, and a code 7
accepted at the last edge of its eight-period wait gives cal_done 21 periods (10.5 ms) after the first
edge, past 10 ms at any timing.

The project needs the `signoff` command of this machine, with ngspice 45, Icarus Verilog and Yosys.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item
that failed stands in signoff/pending with its reason.

Set up and run the main job (the layouts, then the whole circuit at tt, printing its figures):

    python3 -m pip install -r requirements.txt && make main

Run the tests:

    make test

`bash .ci/run` runs the tests, then `signoff run` on every configuration in signoff/, and prints
signoff/pending. `make tables` writes the sizing tables in doc/tables/ from ngspice sweeps.
