# Stavra

Stavra is a trimmed 600 mV voltage reference for a 2.4 GHz transceiver SoC on SKY130, with no bipolar device. It runs from one supply of 1.6 V to 2.0 V over -20 C to 85 C. The core subtracts the gate-source voltages of an nfet_01v8 and an nfet_01v8_lvt with weights that cancel their temperature slopes, a 32-tap res_high_po ladder trims the level after the core, and a two-stage Miller buffer drives VREF. On the tester, a comparator and a small successive-approximation search in SystemVerilog find the trim code and shift it out for the fuses.

```
         +-------------+ IB_CORE +-------------+   VX   +---------------+  VTAP  +---------------+
 VDD --->| stavra_bias |-------->| stavra_core |------->| stavra_ladder |------->| stavra_buffer |--+--> VREF
         | beta mult., |         | VGS_H-VGS_L |        | 63 half units,|        | folded, Miller|  |
         | start-up    |-------+ | A1, R1, R2  |        | 6-level mux   |        +---------------+  |
         +-------------+ IB_BUF| +-------------+        +-------^-------+                           |
                  IB_COMP|     +-------------------------------------------> (buffer IB)            |
                         v                                         | CODE[4:0], HALF                |
 VFORCE ---------->+-------------------+  COMP   +-----------------+-+                              |
                   | stavra_comparator |-------->|    stavra_trim    |<-- CLK RST_N TEST TRIM[4:0]  |
          VREF --->| preamp and latch  |<--------| (RTL: mux, search,|--> SDO DONE                  |
          (INN)    +-------------------+ COMP_EN |  shift-out)       |                              |
             ^                                   +-------------------+                              |
             +---------------------------------------------------------------------------------------+
```

## Design

| block | file | what it is |
|---|---|---|
| stavra_bias | cells/stavra_bias.spice | cascoded constant-gm beta multiplier (nfet_01v8 1:4, res_high_po source resistor, pfet_01v8_lvt mirrors), start-up diode in series with a switch that a copy of the bias current turns off, three cascoded 0.5 uA sinks |
| stavra_core | cells/stavra_core.spice | MH (nfet_01v8) and ML (nfet_01v8_lvt) at a density ratio of 460, A1 with R1 and R2 forming VX = 1.9 VGS_H - 0.9 VGS_L = 845 mV at tt |
| stavra_ladder | cells/stavra_ladder.spice | 453 equal res_high_po units (1.08 MOhm), VCORE = 0.769 VX, taps T0 to T31 and half taps H0 to H31, six-level transmission-gate tree |
| stavra_buffer | cells/stavra_buffer.spice | unity-gain buffer, folded-cascode first stage with a degenerated pfet_01v8_lvt pair, PMOS output stage, 7.3 pF MIM Miller capacitor with a 40 kOhm nulling resistor |
| stavra_comparator | cells/stavra_comparator.spice | pfet_01v8_lvt preamplifier, second gain stage, StrongARM latch and NAND SR latch, all current removed when COMP_EN is low |
| stavra_analog | cells/stavra_analog.spice | the blocks wired together, with sky130_fd_sc_hd__buf_2 drivers between the logic and the analog blocks |
| stavra_trim | rtl/stavra_trim.sv | TEST and reset synchronisers, CODE = TRIM in normal mode, rounding search with two clock periods a trial, MSB-first shift-out |

The cells are hand-written SPICE, except stavra_ladder.spice, which cells/stavra_ladder_gen.py types out. The reasons for the sizes sit beside the devices, and the core's weights, N and divider ratio are written out as equations beside MH and ML. In normal mode (TEST low) CODE follows TRIM combinationally, so VREF needs neither clock nor reset. In test mode the search compares the half tap below each trial code with VFORCE, so the result is the code nearest 600 mV rather than the one below it.

### Ports

| port | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.6 V to 2.0 V | the only supply |
| VSS | ground | 0 V | |
| VREF | analog out | 600 mV | 0 to 100 uA sourced, 1 pF to 20 pF |
| VFORCE | analog in | 600 mV | forced by the tester in test mode |
| CLK | digital in | VDD | search and shift clock, 100 kHz |
| RST_N | digital in | VDD | logic reset, active low, released on a clock edge |
| TEST | digital in | VDD | high for the search, low for normal mode |
| TRIM[4:0] | digital in | VDD | fuse code in normal mode |
| SDO | digital out | VDD | found code, MSB first, one bit a rising edge from the edge after DONE |
| DONE | digital out | VDD | high once the search has finished |

## Results

Every figure below comes from the `signoff run signoff/stavra.toml` inside `.ci/run` on a clean clone of commit b4b60b1 (2026-12-25), on the schematic netlists: no layout is drawn or extracted yet. The whole CI run took 2 min 57 s on 8 cores (22.3 CPU minutes). Each row's value matches the earlier whole run on commit c5fd3d8 to the printed digit. Corners: tt is tt, 1.8 V, 27 C; ss_cold is ss with high resistors and capacitors, 1.6 V, -20 C; ff_hot is ff with low resistors and capacitors, 2.0 V, 85 C. The trim rows run at 27 C at every corner. The mismatch rows run ten fixed-seed samples at tt.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| vref_trimmed_tt, VREF after the on-chip search | 594 to 606 mV | 601.46 | | | met |
| vref_trimmed | 594 to 606 mV | 601.46 | 600.87 | 600.53 | met |
| trim_code_error | at most 1 LSB | 0 | 0 | 0 | met |
| vref_trimmed_mismatch, worst of 10 samples | 594 to 606 mV | 597.31 (sample 7) | | | met |
| trim_code_error_mismatch, worst of 10 samples | at most 1 LSB | 1 (samples 3, 7, 8, 10) | | | met |
| vref_untrimmed, code 10000 | reported | 601.46 | 603.98 | 600.53 | reported |
| vref_untrimmed_sigma, 10 samples | reported | 5.54 mV | | | reported |
| tempco, box over -20 C to 85 C | at most 200 ppm/C | 25.08 | 35.14 | 39.93 | met |
| tempco_tt_stretch | at most 120 ppm/C | 25.08 | | | met |
| psrr_dc | at least 26 dB | 61.23 | 59.82 | 61.52 | met |
| psrr_dc_stretch | at least 36 dB | 61.23 | 59.82 | 61.52 | met |
| idd_normal | at most 20 uA | 16.07 | | | met |
| startup, error 50 us after the ramp | at most 1 % | 0 | 1.6e-5 | 3.3e-5 | met |
| bias_startup | at most 50 us | 1.44 | 2.05 | 1.21 | met |
| buffer_pm, worst over 0 to 100 uA and 1 pF to 20 pF | at least 50 deg | 72.8 | 75.5 | 70.2 | met |
| core_loop_pm | at least 50 deg | 64.0 | 67.8 | 58.9 | met |
| model_agreement | at most 2 mV | | | | no model yet |
| logic_bench, logic_reset | 0 errors | | | | no logic bench yet |
| logic_setup_slack, logic_hold_slack, logic_route_violations | at least 0 ns, 0 | | | | no flow yet |

Printed by the same run but not rows of the specification:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| found code, read back from SDO (best code from the 32-code sweep) | 16 (16) | 15 (15) | 16 (16) |
| settling residual, largest change of VREF in the 4.9 us after a decision | 0 mV | 0 mV | 0 mV |
| start-up branch current, share of the branch current (bias_start) | 1.5e-5 % | 2.1e-7 % | 5.2e-4 % |
| bias branch current (bias_start) | 0.505 uA | 0.396 uA | 0.674 uA |

The planted fault bias_startup_wrong_gate is caught: with it bias_startup reads 100 us, the length of the run, at all three corners.

## Running it

The tools are ngspice (with d_cosim and Icarus's libvvp), Icarus Verilog, Python 3 with pytest, GNU make, and `signoff`, the project's sign-off command. The kit is sky130A under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is in signoff/pending.

The main job, the whole-circuit trim at the typical corner:

    make rtl && signoff sim signoff/stavra.toml trim --corner tt --samples 0

The tests, which are also what CI runs (unit tests of our own measurements, `signoff run` on each configuration in signoff/, and the list of open items):

    make test

`make sim BENCH=psrr CORNER=ss_cold` runs any one bench at one corner.

## Open items

signoff/pending lists every row that is not met yet and every cell and fault that is not built yet, each with its reason. CI prints it at the end of every run. doc/design_review.rst holds the review of the plan, and doc/failures.rst the design failures met so far with their fixes.
