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

Results are filled in from the last whole run.

## Running it

The tools are ngspice (with d_cosim and Icarus's libvvp), Icarus Verilog, Python 3 with pytest, GNU make, and `signoff`, the project's sign-off command. The kit is sky130A under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is in signoff/pending.

The main job, the whole-circuit trim at the typical corner:

    make rtl && signoff sim signoff/stavra.toml trim --corner tt --samples 0

The tests, which are also what CI runs (unit tests of our own measurements, `signoff run` on each configuration in signoff/, and the list of open items):

    make test

`make sim BENCH=psrr CORNER=ss_cold` runs any one bench at one corner.

## Open items

signoff/pending lists every row that is not met yet and every cell and fault that is not built yet, each with its reason. CI prints it at the end of every run. doc/design_review.rst holds the review of the plan, and doc/failures.rst the design failures met so far with their fixes.
