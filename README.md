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

mux8 is rated for vref from 0.40 to 0.60 V and for continuous channel changes at up to 10 kHz. A
change takes 61.8 fC from VNEG at tt and 79.6 fC at ff (bank bench, extracted bank), so faster
scanning can take more charge than the held trim code delivers.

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

The figures below come from one run of `.ci/run` on a clean clone at commit b13ab05 on 2026-12-23
(99 minutes of wall time on 8 cores). switch_bank and charge_pump are simulated from their extracted
layouts (capacitance extraction by signoff), and ring_osc and level_detector from their schematics.
Each CI run prints its own figures and leaves them in build/signoff/mux8/spec/table.md. An empty cell
is a row that the run left without a value, and signoff/pending gives the reason.

| Row | Limit | Bench | tt | ss | ff |
|---|---|---|---|---|---|
| function_typical | at most 0.6 mV | walk | 9.1e-05 mV | | |
| function_corners | at most 0.6 mV | system | -3.2e-05 mV | -5.0e-05 mV | -4.0e-05 mV |
| pump_output | -0.70 to -0.35 V | system | -0.507 V | -0.508 V | -0.506 V |
| calibration_time | at most 10 ms | system | 7.91 ms | 7.41 ms | 7.41 ms |
| on_resistance | at most 2 kOhm | on_resistance | | 733 Ohm | |
| settling | at most 2 us | settling | 0.330 us | 0.323 us | 0.325 us |
| leakage, 70 C | at most 200 pA | leakage | 4.53 pA | 4.61 pA | 4.55 pA |
| leakage_reduction, 70 C | at least 5 | leakage | 22.4 (not a row) | 9.6 (not a row) | 62.8 |
| leakage_reduction_typical, 27 C (stretch) | at least 20 | leakage | 953 (0.0076 pA) | | |
| supply_current | at most 100 nA (stretch 50 nA) | supply | 33.7 nA, analog part only | | |
| regulation_ripple | at most 100 mV | regulation | 55.0 mV | 45.0 mV | 53.6 mV |
| regulated_output_mismatch | -0.70 to -0.35 V | regulation, 8 samples | -0.538 to -0.485 V | | |
| startup, 1 us and 1 ms ramps | at most 200 us | startup | 14.1 and 2.1 us | 37.2 and 3.9 us | 6.0 and 2.8 us |
| pump_forward_bias (own) | at most 250 mV | regulation | 134 mV | 150 mV | 154 mV |
| pump_output_cycle_low and high (own) | -0.70 to -0.35 V | system | -0.511 and -0.504 V | -0.509 and -0.505 V | -0.510 and -0.500 V |
| scan_vneg_low and high (own) | -0.70 to -0.35 V | system | -0.531 and -0.482 V | -0.525 and -0.485 V | -0.529 and -0.446 V |
| pump_output_vref_high (own) | -0.70 to -0.35 V | system, vref 0.60 V | | | -0.610 V |
| late_reset_vneg (own) | -0.70 to -0.35 V | late_reset | | | -0.510 V |
| detector_delay (own) | 1.5 code-7 periods | detector | 8.16 us | 17.14 us (limit 16.9) | 5.13 us |

The search held code 1 at every corner, and at ff with vref at 0.60 V. The supply bench splits the
tt figure into 22.5 nA with the ring stopped and 50.5 nA while it runs, which it does 38 % of the
time. The pump_output_vref_high figure comes from the system run to 11.6 ms. That run was the longest
of the CI run, about 69 minutes, and the row's run now ends at 10 ms, the end of the calibration
window (-0.611 V in 59 minutes, own run of `signoff sim` at ff on the commit that follows b13ab05). The drawn blocks have rows of their own in their analog configurations: one channel's
on-resistance is 350, 781 and 265 Ohm (switch_bank, tt, ss and ff), and the pump gives 4.56, 5.39
and 3.25 nA at -0.5 V with 50 kHz phases (charge_pump), both from the extracted layouts. Every unmet
or unmeasured row stands in signoff/pending with its reason.

The two drawn layouts are shown below (`make plots`, from the GDS that `make layout` writes).

![switch_bank layout](doc/switch_bank_layout.png)

![charge_pump layout](doc/charge_pump_layout.png)

## 4. Use

The project needs the `signoff` command of this machine, with ngspice 45, Icarus Verilog and Yosys.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item
that failed stands in signoff/pending with its reason.

Set up and run the main job (the layouts, then the whole circuit at tt, printing its figures):

    python3 -m pip install -r requirements.txt && make main

Run the tests:

    make test

`bash .ci/run` runs the tests, then `signoff run` on every configuration in signoff/, and prints
signoff/pending. `make tables` writes the sizing tables in doc/tables/ from ngspice sweeps.
