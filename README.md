# mux8

mux8 is an eight-channel, low-leakage analog input multiplexer for the ADC front end of a battery
sensor chip, in SKY130, at transistor level. Each channel is one 1.8 V NMOS switch with its body at
ground. The gate of every off switch is pulled below ground to VNEG, about -0.5 V, by an on-chip super
cut-off generator: a three-transistor, three-capacitor negative charge pump, one triple-stacked cut-off
driver per channel, a current-starved ring oscillator with its starved devices next to the output node,
and a nanoamp level detector that gates the oscillator. At power-up a 3-bit successive-approximation
search sets the oscillator trim to the lowest code that holds VNEG below the threshold.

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
      |        | phi1, phi2                            |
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
| cutoff_driver | design/cutoff_driver.spice | 3 pfet_g5v0d10v5 over 3 nfet_g5v0d10v5 in the VNEG p-well |
| switch_bank | design/switch_bank.spice | 8 drivers and 8 switches, com and VNEG buses |
| charge_pump | design/charge_pump.spice | 3 nfet_g5v0d10v5 in the VNEG p-well, 3 cap_mim_m3_1 |
| ring_osc | design/ring_osc.spice | starved 1.8 V ring, trim legs, phase buffers |
| level_detector | design/level_detector.spice | nfet_01v8_lvt pair near threshold, 5 V cascodes and mirror |
| mux8 | design/mux8.spice | the four leaf blocks and the kit interface buffers |
| mux8_ctrl | rtl/mux8_ctrl.sv | cal_sar and chan_decoder |

## 3. Results

The figures below come from `signoff sim` runs of the schematic (no layout is extracted yet) on
2026-12-22, one bench at one corner. The figures of the CI run of `signoff run` are printed by
`.ci/run` and left in build/signoff/mux8/spec/table.md.

| Row | Limit | Bench | Corner | Value (schematic) |
|---|---|---|---|---|
| function_typical | at most 0.6 mV | walk | tt | 1.1e-06 mV |
| function_corners | at most 0.6 mV | system | tt | 1e-08 mV |
| pump_output | -0.70 to -0.35 V | system | tt | -0.502 V |
| calibration_time | at most 10 ms | system | tt | 6.91 ms (held code 6) |
| on_resistance | at most 2 kOhm | on_resistance | ss | 733 Ohm |
| settling | at most 2 us | settling | tt | 0.198 us |
| leakage_reduction_typical (stretch) | at least 20 | leakage | tt, 27 C | 204 |
| leakage (27 C, not the row's 70 C) | at most 200 pA | leakage | tt, 27 C | 0.036 pA |
| supply_current | at most 100 nA | supply | tt | 135 nA, unmet |
| startup | at most 200 us | startup | tt, 1 us and 1 ms ramps | 183 us and 31 us |
| regulation ripple | at most 100 mV | regulation | tt | 26 mV over 22 limit cycles |
| pump_forward_bias (own row) | at most 250 mV | regulation | tt | 451 mV, unmet |
| no_reference_vneg, floating_reference_vneg (own rows) | at least -0.1 V | no_reference, floating_reference | ff | 0.0 V, cal_fail raised in both |

At tt the loop regulates VNEG at -0.50 V with 26 mV of ripple. At tt and 70 C the pump cannot reach the
detector's trip level, so VNEG stays near -0.49 V without limit cycles and the search ends with cal_fail.
The pump delivers only about 1 nA at 50 kHz and -0.5 V (pump bench, tt), because its flying nodes are
unclamped while both phases are low, and its nodes then reach 0.45 V below the p-well. Both faults stand
in signoff/pending.

## 4. Use

The project needs the `signoff` command of this machine, with ngspice 45, Icarus Verilog and Yosys.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item
that failed stands in signoff/pending with its reason.

Set up and run the main job (the whole circuit at tt, printing its figures):

    python3 -m pip install -r requirements.txt && make main

Run the tests:

    make test

`bash .ci/run` runs the tests, then `signoff run` on every configuration in signoff/, and prints
signoff/pending. `make tables` writes the sizing tables in doc/tables/ from ngspice sweeps.
