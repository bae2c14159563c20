# Stavra

Stavra is a trimmed 600 mV voltage reference for a 2.4 GHz transceiver SoC on SKY130, with no bipolar device. It runs from one supply of 1.6 V to 2.0 V over -20 C to 85 C, and EN powers it down between bursts. The core subtracts the gate-source voltages of an nfet_01v8 and an nfet_01v8_lvt with weights that cancel their temperature slopes, a 32-tap res_high_po ladder trims the level after the core, and a two-stage Miller buffer drives VREF. On the tester, a comparator and a small successive-approximation search in SystemVerilog find the trim code and shift it out for the fuses. A supply monitor in the buffer holds VREF at 0 V while VDD is below about 1.42 V, so VREF is off, rising once from below, or right, and never high.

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
          (INN)    +-------------------+ COMP_EN |  shift-out)       |<-- EN                        |
             ^                                   +-------------------+                              |
             +---------------------------------------------------------------------------------------+

 EN also goes to the bias, the buffer (with the supply monitor, whose reference is VX) and the comparator.
```

## Design

| block | file | what it is |
|---|---|---|
| stavra_bias | cells/stavra_bias.spice | cascoded constant-gm beta multiplier (nfet_01v8 1:4, res_high_po source resistor, pfet_01v8_lvt mirrors), start-up diode in series with a switch that a copy of the bias current turns off, three cascoded 0.5 uA sinks, every gate line and output decoupled to its rail, the filtered rail VDD_FILTERED (530 kOhm, 22 pF), and the zero-current state with EN low, with both start-up paths cut in series |
| stavra_core | cells/stavra_core.spice | MH (nfet_01v8) and ML (nfet_01v8_lvt) at a density ratio of 460, A1 with R1 and R2 forming VX = 1.9 VGS_H - 0.9 VGS_L = 845 mV at tt |
| stavra_ladder | cells/stavra_ladder.spice | 371 equal res_high_po units, 272.7 in series from VX to ground (1.08 MOhm), VCORE = 0.769 VX, taps T0 to T31 and half taps H0 to H31, six-level transmission-gate tree |
| stavra_buffer | cells/stavra_buffer.spice | unity-gain buffer, folded-cascode first stage with a degenerated pfet_01v8_lvt pair, PMOS output stage, 7.3 pF MIM capacitor into the source of the NMOS cascode (indirect compensation) with X1 damped to VDD by 38 kOhm and 0.3 pF, class-AB sink driven from VREF, output hold with a supply-dip detector and a soft start, bias lines decoupled to their rails, the power-down state, and the supply monitor that makes VDD_OK |
| stavra_comparator | cells/stavra_comparator.spice | pfet_01v8_lvt preamplifier, second gain stage, StrongARM latch and NAND SR latch, all current removed unless both COMP_EN and EN are high |
| stavra_analog | cells/stavra_analog.spice | the blocks wired together, with sky130_fd_sc_hd__buf_2 drivers between the logic and the analog blocks, the ladder and its code drivers on VDD_FILTERED |
| stavra_trim | rtl/stavra_trim.sv | TEST and reset synchronisers (EN low resets as RST_N does), CODE = TRIM in normal mode, rounding search with two clock periods a trial, MSB-first shift-out |
| stavra_model | model/stavra_model.sv | real-number model of VREF against code, temperature, supply, EN and load current, with its start-up, power-down, supply monitor, restart, supply-step and load-step terms |
| flow | flow/ | stock OpenROAD flow of stavra_trim on sky130hd, slow and fast corners, 5 % derate |

The cells are hand-written SPICE, except stavra_ladder.spice, which cells/stavra_ladder_gen.py types out. The reasons for the sizes sit beside the devices, and the core's weights, N and divider ratio are written out as equations beside MH and ML. In normal mode (TEST low) CODE follows TRIM combinationally, so VREF needs neither clock nor reset. In test mode the search compares the half tap below each trial code with VFORCE, so the result is the code nearest 600 mV rather than the one below it.

### Model

model/stavra_model.sv gives VREF against code, temperature, supply, EN and load current I, in steps of 20 ns:

    VX     = VX_27 + VX_SLOPE (T - 27) + VX_CURVATURE (T - 27)^2 + VX_SUPPLY (VDD - VDD_FIT)
    LEVEL  = VX (178 + CODE - HALF / 2) / 272.67 + OFFSET_27 + OFFSET_SLOPE (T - 27)
    VREF   = V + S_FAST + S_SLOW - ROUT I - L
    dS/dt  = SUPPLY_GAIN dVDD/dt - S / SUPPLY_TAU            (once with _FAST, once with _SLOW)
    dL/dt  = (LOAD_PEAK_R - ROUT) dI/dt - L / LOAD_TAU

V moves towards LEVEL as a first-order step of time constant SETTLE_TAU, at most SLEW_RATE. The ladder ratio is the count of units below the tap over the 272.67 units of the string. VDD_OK falls when VDD drops below VDD_STOP and rises when it passes VDD_START. With EN and VDD_OK high the buffer is let go BIAS_DELAY after VDD_OK rises on a start, WAKE_DELAY after EN rises where VDD_OK was already high, or RESTART_DELAY after VDD_OK rises where the bias has run since a release with EN high and VDD never below RESTART_LEVEL. Until then, and whenever EN or VDD_OK falls, V decays to 0 V with OFF_TAU and S_FAST, S_SLOW and L are cleared.

The model bench (benches/model/model.py) fits every parameter at the corner that it runs, from its own block runs:

| term | parameters | deck | fit |
|---|---|---|---|
| core | VX_27, VX_SLOPE, VX_CURVATURE, VX_SUPPLY | model_core.spice: bias, core and ladder with the buffer and comparator as load, 13 temperatures from -20 C to 85 C and a second supply | quadratic in T, slope against VDD |
| buffer offset | OFFSET_27, OFFSET_SLOPE | model_buffer.spice: bias and buffer, 0.6 V behind 250 kOhm at the input | line in T |
| start-up | BIAS_DELAY, SLEW_RATE, SETTLE_TAU | model_start.spice: two copies of the bias and buffer under a 10 us and a 40 us ramp | release after VDD passes VDD_START, 20 % to 80 % slope, 90 % to 99 % time |
| EN | OFF_TAU, WAKE_DELAY | model_start.spice: EN of the 10 us copy low from 150 us to 180 us, 5 ns edges | 90 % to 10 % fall, release after EN rises |
| monitor | VDD_STOP, VDD_START, RESTART_DELAY, RESTART_LEVEL | model_monitor.spice: the whole analog part at code 16, VDD from the corner level to 1.2 V and back at 10 mV/us | VDD where VDD_OK crosses half VDD, release after VDD_OK rises on the return, the ramp's bottom |
| supply step | SUPPLY_GAIN_FAST, SUPPLY_TAU_FAST, SUPPLY_GAIN_SLOW, SUPPLY_TAU_SLOW | model_steps.spice: the whole analog part at code 16, 20 pF, the supply_step bench's 0.2 V step with 1 us edges | two first-order high-pass terms of VREF against VDD on the step away, each time constant picked from 24 values over 0.05 us to 4 us and 2 us to 100 us, the gains by least squares |
| load step | ROUT, LOAD_PEAK_R, LOAD_TAU | model_steps.spice: the load_step bench's 0 to 100 uA step with 100 ns edges | settled shift, largest drop, and the time constant at which the drop enters the 1 % band when the transistors' does |

The bench then runs the whole circuit's search at 27 C, sweeps the trimmed part over the 13 temperatures, runs the model in Icarus at the found code (benches/model/model_tb.sv), and prints the largest difference as model_error_mv (row model_agreement). benches/model/model_steps_tb.sv runs the model through the same supply and load steps, monitor ramp and EN edges as the transistor runs. The bench prints the largest difference on a 20 ns grid from the supply step away to the load step as model_supply_step_mv (row model_supply_step), the same over the load step as model_load_step_mv, and, for the ramp down and back and for EN falling and rising, how much later than the transistors the model's VREF passes half its level (model_ramp_fall_lag_us, model_ramp_rise_lag_us, model_en_fall_lag_us, model_en_rise_lag_us). The load-step and edge figures are printed, not rows: after the load step the transistors ring at about 6 MHz and overshoot on the release, which a first-order term does not follow. The bench also prints which blocks it simulated as extracted layout. `make transfer` runs the model bench at the three corners and then the model over all 32 codes, 23 temperatures and three supplies (benches/model/transfer.py), into build/transfer.

### Logic and flow

benches/logic/logic_tb.sv runs stavra_trim around the model, with a comparator that decides on the falling edge of CLK and is cleared while COMP_EN is low. It checks:

- the found code against the model's nearest code, for 106 targets a third of a step apart, from about two steps below code 0 to about two steps above code 31
- the five SDO bits against the found code, and HALF and COMP_EN low once DONE is high
- CODE following TRIM in normal mode for all 32 codes, in reset without a clock, out of reset without a clock and with the clock running
- TEST rising at 0.05, 0.3, 0.55 and 0.8 of a period, RST_N asserted in a search, TEST dropped in a search and raised again, TEST dropped for 0.4 of a period between two edges (after DONE and inside a search), and the clock stopped high and stopped low in a search
- EN dropped at 0.05, 0.3, 0.55 and 0.8 of a period in the second to fifth trial and raised three periods later, EN rising while TEST is high at the same phases, EN low with TEST high while TRIM steps through all 32 codes, and EN toggled every 3/8 of a period in normal mode with the clock running and stopped. With EN low DONE, COMP_EN and SDO must stay low and CODE must equal TRIM at every edge, and after EN rises the search must restart at code 16 and find the model's nearest code.

- a 10 us supply dip to 1.0 V, below VDD_STOP, in the third trial of a search: VREF must stay under 30 mV at the bottom, DONE must rise, VREF must be within 1 % of its level 50 us after TEST falls, and the next search must find the nearest code. The logic runs on through the dip here, so the code of the search through it is printed as brownout_search_code and not judged. A dip to 20 mV above VDD_STOP in a search must leave VREF up and the search must find the nearest code.

A TEST low clears the TEST synchroniser at once, as EN and RST_N clear the reset synchroniser, so that a TEST pulse shorter than a period still restarts the search. The bench has 1039 checks.

benches/logic/logic_reset_tb.sv holds every input, EN among them, at X before and during reset, drives known levels with TEST low and then high, releases the logic once by RST_N and once by EN, and counts the output bits that are unknown at any edge after the release. benches/logic/logic.py runs both in Icarus and prints bench_failures, reset_unknown_outputs and brownout_search_code.

flow/run.sh runs the kit's stock OpenROAD flow for stavra_trim on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate, with CLK timed at 100 ns, and prints the worst setup and hold slack and the router's violations. It also checks the routed netlist against the RTL with a bounded yosys proof over 38 cycles after reset.

### Supply and load edges

The output stage and the supply paths hold VREF through the supply and load edges of a transceiver.

- The Miller capacitor feeds FR, the source of the NMOS cascode XNCR (indirect compensation), so X1, the gate of the output device, follows VDD instead of VREF. 38 kOhm and 0.3 pF from X1 to VDD damp the local loop through the capacitor and XNCR, which otherwise rings near 40 MHz at 1 pF.
- The six output sinks stand at about 3 uA in weak inversion, with their gate driven from VREF through 3.2 pF, so they pull harder while VREF is above its level.
- Every mirror gate line of the bias and the buffer is decoupled to the rail that its sources sit on. The ladder's inverters and switch wells and the code drivers run from VDD_FILTERED, which the bias makes through 530 kOhm and 22 pF. The bias's start-up pull-up stack has its gates on VSS, because on VGN its gate area coupled every supply edge into the bias current.
- The output hold re-arms after a supply dip. MEM keeps the supply level, and once VDD falls about a threshold below it, DET discharges HOLD, so the output device is held off again as at power-up.

supply_step, brownout and psrr_ac hold the whole circuit at mid code, VDD behind 1 Ohm. supply_step steps VDD by 0.2 V in 1 us and back (down and back at ff_hot), brownout dips it to 0 V, 0.5 V, 0.8 V, 0.9 V, 1.0 V, 1.2 V or 1.4 V for 10 us with 1 us edges, and for 1 us to 0.8 V (row brownout_short), and psrr_ac sweeps 10 Hz to 10 MHz. wake ramps VDD with EN low, averages the supply current over the last 40 us of 140 us with EN low (idd_off), then raises EN, reads VREF and prints the time until VREF stays within 1 % (settle_us). brownout also prints the lowest VREF in the dip and the time from the return until VREF stays within 1 % (recover_us). monitor ramps VDD from the corner level to 0.8 V and back at 10 mV/us at codes 0, 16 and 31, and reads the levels at which VDD_OK falls and rises, the highest VREF while VDD_OK is low and the peak of VREF on the way back up. mode_change runs two searches with the RTL at tt, the second with EN dropped in its second trial and raised again with TEST high, and compares the two codes. startup and wake also print the largest fall of VREF after it first reaches 10 % of its final level (startup_monotonic). load_step steps a 0 to 100 uA load with 100 ns edges on the analog blocks. The stability bench runs the buffer to 100 pF, prints the gain margin and a 10 mV step response, and takes a series resistor for larger bypass capacitors. stability and psrr_ac take their operating point from 200 us of transient after a 20 us supply ramp, the state that a power-up reaches, because at ss_cold ngspice's DC iterations fail or settle with the buffer held off, and untrimmed reads its three corner levels on a power-up for the same reason (Design failures, section Layout). modes, a bench of the datasheet curves, runs one power-up through normal mode, a search, a supply held below the monitor's trip level and power-down, and averages the supply current in each. supply_step_tap steps the supply of the bias, core and ladder alone and prints the tap's move. benches/edge_figures.py works the figures out from the waveforms with the functions of benches/stavra_measure.py, which take one rule for the 0 dB crossing of both loops (the last fall).

### Power-down and supply monitor

EN low puts every block that carries current into its off state, and draws only leakage:

- The bias holds the beta multiplier in its zero-current state, with VGP and VCP at VDD and VGN and VCN at VSS. Both start-up paths are cut in series, by XPUE at the top of the pull-up stack and by XSE in the diode leg, and XSO holds the start-up switch off. The stack's gates sit at VSS, so without XPUE it would draw about 0.1 uA into XSO.
- The core and the ladder carry only the bias's current, so they stop with it.
- The comparator runs only while COMP_EN and EN are both high.
- The logic is held in reset, asserted at once and released on a clock edge, so DONE and COMP_EN are low while CODE follows TRIM.
- VDD_OK is low, which puts the buffer into its power-down state.

The buffer's power-down state is set by STOP, the inverse of VDD_OK. The first stage loses its tail and folded sinks (their gate lines TAILG and SINKG are switched), XPPD holds X1 at VDD, XNPD pulls VREF to VSS, and XNHP empties the hold capacitor XCH. Once STOP falls, a copy of the bias current charges XCH. While HOLD is low, XPH holds X1 at VDD, XNH holds VREF at VSS and XNRC holds RAMP at VSS, and all three are let go together when HOLD crosses about 0.7 V. RAMP then rises at about 0.1 V/us into XPSI, a third input device matched to XPIP on the same tail, so the first stage follows the lower of VTAP and RAMP, and VREF rises with RAMP until the tap takes over. The loop starts balanced at VSS and has nothing to wind up against, so power-up, a wake and the return from a supply dip all rise once. XNAC ties the class-AB sinks' gates to their replica until RAMP passes about 0.9 V, so the sinks keep their standing current through the rise.

The supply monitor sits in the buffer. It compares 16/27 of VDD, from a string of 27 res_high_po units (about 14 MOhm), with VX on an NMOS pair of about 0.2 uA, so it trips near VX/0.593 whatever the trim code. VX is loaded by one gate. MIM capacitors across the string (1.2 pF above the tap, 0.53 pF below) hold its ratio on fast supply edges, so a dip of 1 us is seen. While VDD_OK is low, a switch shorts half a unit at the foot of the string, which puts the release level about 18 mV higher, and the comparator's delay on a 10 mV/us ramp adds about as much again. VDD_OK is a NOR of the comparator, a check that VX is above about 0.6 V and EN_B. The check turns invalid at once and valid a few microseconds late, so that on a slow supply ramp it cannot race the comparator while VX rises. The NOR's pull-up runs from a copy of the bias current, so VDD_OK cannot be high without the bias, and with EN low the string is cut and VDD_OK is held low by gates that draw no current.

### Planted faults

| fault | patch | caught by |
|---|---|---|
| start-up switch with its gate on the wrong bias line | tests/faults/bias_startup_wrong_gate.patch | bias_startup |
| R2 of the core entered and drawn with 8 units instead of 18, so LVS still matches | tests/faults/core_resistor_size.patch | core_tempco of the drawn core (453 ppm/C at tt in a run of commit 6c3113c) |
| two tail units of the core's mirror drawn onto VX | tests/faults/core_lvs_swap.patch | LVS of stavra_core |
| search that keeps the trial bit on the wrong comparator polarity | tests/faults/search_polarity.patch | logic_bench |
| the buffer's compensation capacitor wired back to X1 | tests/faults/buffer_comp_to_x1.patch | psrr_worst (7.4 dB to 7.6 dB in a run of commit 6c3113c) |
| EN missing from the PMOS at the top of the start-up pull-up stack | tests/faults/bias_pullup_no_en.patch | idd_off |
| two units of the comparator's preamplifier pair drawn onto the wrong side | tests/faults/comparator_preamp_swap.patch | LVS of stavra_comparator |

### Layout

Every analog block is drawn. Each of layout/stavra_bias.tcl, stavra_core.tcl, stavra_ladder.tcl, stavra_buffer.tcl and stavra_comparator.tcl is a Magic script that places the kit's device generators and wires them with straight tracks to one second-metal bus, and writes the block's GDS and LEF view under build/. `make layout` runs all five, and fails if a script stops before both views are written. Every block is extracted with capacitance only, and every bench that holds a block simulates its extracted netlist. The LEF views have every port on metal and are checked by the drawn configuration's lef key.

| block | size | area | matching |
|---|---|---|---|
| stavra_bias | 289.8 um x 92.0 um | 26,742 um2 | 1:4 pair of 4/4 units D B B A B B D (A XN1, B XN2A to XN2D), its cascodes as 2/1 halves D B A A B D, PMOS mirror of 2/4 units D A B A B C B A B A D (A XP1, B XP2, C XP3), its cascodes D A B A B B A B A D, source resistor D XRS1 XRS2 XRS3 XRS4 D, decoupling and filter in rows |
| stavra_core | 284.4 um x 99.8 um | 28,389 um2 | mirror row D O O O T H L R R L H T O O O D, A1 pair D A B B A B A A B D in its own n-well on TAIL, A1 loads D n6 n6 n3 n4 n4 n3 n6 n6 D, MH and ML each in a row with end dummies, R1 and R2 interleaved D (AB)x9 AA (BA)x9 D, 1.8 pF MIM beside Rz |
| stavra_ladder | 282.4 um x 101.8 um | 28,753 um2 | three rows of 133 identical units with dummy ends, the tree in two rows under the taps, every first-level gate under its own tap |
| stavra_buffer | 295.9 um x 221.2 um | 65,551 um2 | input pair and soft-start device as four 10/1 units each, D A B C C B A A B C C B A D (A XPIN, B XPIP, C XPSI) in their own n-well on TAIL, folded sinks D XNB L R R L L R R L XNP D, cascodes D XNCL XNCR D, load mirror D L R R L D and its cascodes likewise, monitor pair D XMCT XMCX D, monitor string of 216 equal units with dummy ends (TAP after unit 128), Miller capacitors beside the amplifier rows |
| stavra_comparator | 232.1 um x 67.8 um | 15,743 um2 | preamplifier pair of 30/4 units D A B B A B A A B D (A XPIP, B XPIN) in its own n-well, loads of 0.35/45 units D (AB)x5 (BA)x5 D, tail and reference D T Q T R T Q T D, second stage D XQIP XQIN D over D XQLD XQLO D, latch mirrored about its clocked tail (PMOS row SP LPP LIP LT LIN LPN RP, NMOS row SN RDPS RLPS LNP, LNN RLNS RDNS RN) |

In the orders, D is a dummy with every terminal on its rail, which LVS drops. In the core's mirror row, R is the reference on IB, H and L feed MH and ML, T is the A1 tail and O the A1 output source. In the core's pair, A is the P side and B the VH side, and both centroids sit at the middle of the row. Sizes are those of the LEF views, areas those of signoff's LVS figure.

The core's reference and both feeds are each drawn as two 2/16 halves, so that R, H and L share the middle of the mirror row as their centroid. A 2 um device cannot reach the outer tracks of the row, so the four nets of the halves (VDD, IB, VH, VL) take the inner tracks, 0.55 um apart, and TAIL and VX the outer ones. The A1 loads n3 and n4 are split the same way into 2/8 halves. In the kit's models a 2/16 half needs about 8 mV less VSG than a 4/16 unit at the same current density, so the A1 tail and output source, which are still 4/16 units, run about 5 % below 1 uA and 3 uA.

The bias's XP1, XP2, XPC1, XPC2, XNC1 and XNC2 and the comparator's XPIP, XPIN, XRLP and XRLN are split into equal units in their schematics as well. In the buffer only the layout splits them, and LVS merges the units. The bias lines are ordered on the bus by the rail that each follows, with a first-metal VDD plane under the PMOS lines, because lines coupled to the other rail raised supply_step by more than 1 mV. The monitor's comparator tail, NOK sink and VDD_OK pull-up run at four times the current of the schematic-only design, about 0.16 uA more in all, because 15 fF to 60 fF of wire on CA, CB, NOK and VDD_OK doubled the hysteresis at 52 nA (Design failures, section Layout).

![stavra_bias](doc/stavra_bias_layout.png)
![stavra_core](doc/stavra_core_layout.png)
![stavra_ladder](doc/stavra_ladder_layout.png)
![stavra_buffer](doc/stavra_buffer_layout.png)
![stavra_comparator](doc/stavra_comparator_layout.png)

The pictures are generated by doc/plot_layout.py (`make layout-png`).

### Ports

| port | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.6 V to 2.0 V | the only supply |
| VSS | ground | 0 V | |
| VREF | analog out | 600 mV | 0 to 100 uA sourced, 1 pF to 100 pF (a larger bypass capacitor behind 1 kOhm) |
| VFORCE | analog in | 600 mV | forced by the tester in test mode |
| CLK | digital in | VDD | search and shift clock, 100 kHz |
| RST_N | digital in | VDD | logic reset, active low, released on a clock edge |
| TEST | digital in | VDD | high for the search, low for normal mode |
| TRIM[4:0] | digital in | VDD | fuse code in normal mode |
| EN | digital in | VDD | high to run, low for power-down (VREF pulled to 0 V, no bias current, logic held in reset) |
| SDO | digital out | VDD | found code, MSB first, one bit a rising edge from the edge after DONE |
| DONE | digital out | VDD | high once the search has finished |

## Results

Every figure below but the stability rows comes from `.ci/run` on a clean clone of commit d032c64 (2026-12-26) with an empty HOME, which ran the main job, the unit tests, built the five layouts and ran `signoff run` on signoff/stavra.toml and signoff/stavra_drawn.toml on 8 cores. The stability rows (buffer_pm in both configurations, buffer_pm_bypass and buffer_gain_margin) come from the same job on a clean clone of commit e9af99b, the first whose stability deck draws its 10 uA and 100 uA loads: ngspice's optran had left them out of the run of d032c64 (Design failures, section Layout). That run ended SIGNOFF PASS on both configurations in 46 min 41 s and 290 CPU-minutes of user time. Its spec check of signoff/stavra.toml passed all 38 rows in 6579 s, its four planted faults were caught in 1077 s, and signoff/stavra.toml ended SIGNOFF PASS. signoff/stavra_drawn.toml passed its LEF, extraction, LVS and DRC checks on all five blocks (15, 5, 5 and 5 items), its six rows on each block alone and its three faults, and ended SIGNOFF PASS. The whole `.ci/run` took 2 h 26 min 45 s on 8 cores and 700 CPU-minutes of user time. Every analog block is drawn, and in both configurations every bench that holds a block simulates its layout as extracted by Magic with capacitance only. signoff's own table labels most rows of signoff/stavra.toml "met on the schematic" (and "measured on the schematic" for the reported rows), and its simulation runs end with "Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_2". The cells.spice of each run folder, which we read, names each of stavra_bias, stavra_core, stavra_ladder, stavra_buffer and stavra_comparator as "extracted by Magic"; the standard cells between the logic and the analog blocks are the kit's schematics. That reading is ours, not a check of signoff's. Corners: tt is tt, 1.8 V, 27 C; ss_cold is ss with high resistors and capacitors, 1.6 V, -20 C; ff_hot is ff with low resistors and capacitors, 2.0 V, 85 C. The trim rows run at 27 C at every corner. The mismatch rows run fixed-seed samples at tt. Where a row runs several loads, depths or codes, the worst is given.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| vref_trimmed_tt, VREF after the on-chip search | 594 to 606 mV | 601.4 |  |  | all five extracted | met |
| vref_trimmed | 594 to 606 mV | 601.4 | 600.8 | 600.5 | all five extracted | met |
| trim_code_error | at most 1 LSB | 0 | 0 | 0 | all five extracted | met |
| vref_trimmed_mismatch, worst of 10 samples | 594 to 606 mV | 597.7 (sample 9) to 601.7 (sample 8) |  |  | all five extracted | met |
| trim_code_error_mismatch, worst of 10 samples | at most 1 LSB | 1 |  |  | all five extracted | met |
| vref_untrimmed, code 10000 (trim bench) | reported | 601.5 | 604 | 600.6 | all five extracted | reported |
| vref_untrimmed_sigma, 10 samples | reported | 10.06 |  |  | all five extracted | reported |
| vref_untrimmed_sigma_30 (our own stretch row), 30 samples | reported against the plan's 6 mV | 8.763 |  |  | all five extracted | reported |
| trim_range_up (our own stretch row), top code less 600 mV, untrimmed bench at -20 C at ss_cold and 85 C at ff_hot | reported | 47.92 | 52.88 | 49.72 | all five extracted | reported |
| trim_range_down (our own stretch row), 600 mV less bottom code, untrimmed bench at -20 C at ss_cold and 85 C at ff_hot | reported | 48.2 | 44 | 46.6 | all five extracted | reported |
| tempco, box over -20 C to 85 C | at most 200 ppm/C | 25.21 | 36.8 | 41.79 | all five extracted | met |
| tempco_tt_stretch | at most 120 ppm/C | 25.21 |  |  | all five extracted | met |
| psrr_dc | at least 26 dB | 60.35 | 58.86 | 60.54 | all five extracted | met |
| psrr_dc_stretch | at least 36 dB | 60.35 | 58.86 | 60.54 | all five extracted | met |
| idd_normal | at most 20 uA | 16.11 |  |  | all five extracted | met |
| startup, error 50 us after the ramp | at most 1 % | 0.01809 | 0.1048 | 0.00803 | all five extracted | met |
| startup_overshoot (our own row), 10 us ramp | at most 5 % | 0.1811 | 0.2215 | 0.1774 | all five extracted | met |
| startup_monotonic (our own row) | at most 1 % | 0.1811 | 0.2215 | 0.1774 | all five extracted | met |
| bias_startup | at most 50 us | 1.42 | 4.312 | 0.7939 | extracted bias | met |
| buffer_pm, worst over 0 to 100 uA and 1 pF to 20 pF | at least 50 deg | 93.88 | 94.43 | 93.65 | extracted bias and buffer | met |
| core_loop_pm | at least 50 deg | 60.92 | 64.42 | 56.49 | all five extracted | met |
| model_agreement, model against the whole circuit | at most 2 mV | 0.1062 | 0.1593 | 0.0873 | model against all five extracted | met |
| model_supply_step, model against the whole circuit on the supply step | at most 2 mV | 0.4757 | 1.145 | 0.24 | model against all five extracted | met |
| logic_bench, failures of 1039 checks | 0 | 0 |  |  | RTL and model | met |
| logic_reset, unknown output bits | 0 | 0 |  |  | RTL | met |
| logic_setup_slack, worst of slow and fast | at least 0 ns | 8.828 |  |  | routed sky130hd | met |
| logic_hold_slack, worst of slow and fast | at least 0 ns | 0.1179 |  |  | routed sky130hd | met |
| logic_route_violations | 0 | 0 |  |  | routed sky130hd | met |
| supply_step (our own row), 0.2 V in 1 us and back, 1 pF and 20 pF | at most 6 mV | 4.263 | 4.63 | 3.957 | all five extracted | met |
| supply_step_tap (our own stretch row), the tap's share, bias, core and ladder alone | at most 2 mV | 2.048 | 2.183 | 1.954 | extracted bias, core and ladder | printed, above 2 mV at tt and ss_cold (signoff/pending) |
| load_step_settle (our own row), 0 to 100 uA, 100 ns edges, 1 pF and 20 pF | at most 5 us | 1.564 | 1.762 | 1.306 | all five extracted | met |
| brownout_overshoot (our own row), 10 us dips to 0 V to 1.4 V, 10 pF | at most 5 % | 0.2074 | 0.2494 | 0.2449 | all five extracted | met |
| brownout_settle (our own row), 50 us after the return | at most 1 % | 0.01712 | 0.09748 | 0.00815 | all five extracted | met |
| brownout_short (our own row), 1 us dip to 0.8 V | at most 5 % | 0.1322 | 0.196 | 0.0778 | all five extracted | met |
| psrr_worst (our own row), 10 Hz to 10 MHz, 1 pF and 20 pF, no load current | at least 20 dB | 23.37 | 23.37 | 23.47 | all five extracted | met |
| buffer_pm_bypass (our own row), 100 pF, 0 to 100 uA | at least 45 deg | 87.32 | 88.93 | 86.02 | extracted bias and buffer | met |
| buffer_gain_margin (our own row), 0 to 100 uA, 1 pF to 100 pF | at least 10 dB | 16.22 | 17.03 | 15.46 | extracted bias and buffer | met |
| idd_off (our own row), EN low, settled transient | at most 50 nA | 1.72 |  |  | all five extracted | met |
| idd_off_corners, EN low | reported | 1.72 | 1.232 | 76.06 | all five extracted | reported |
| wake_settle (our own row), error 50 us after EN rises | at most 1 % | 0.00775 | 0.1162 | 8e-05 | all five extracted | met |
| wake_overshoot (our own row), after 140 us with EN low | at most 5 % | 0.1021 | 0.1977 | 0.02222 | all five extracted | met |
| startup_monotonic_wake (our own row) | at most 1 % | 0.1021 | 0.1977 | 0.02241 | all five extracted | met |
| monitor_trip (our own row), codes 0, 16 and 31 | 1.35 V to 1.50 V | 1.412 | 1.421 | 1.419 | all five extracted | met |
| monitor_hysteresis (our own row) | 20 mV to 60 mV | 49.31 to 49.33 | 55.02 to 55.05 | 42.63 to 42.65 | all five extracted | met |
| monitor_return (our own row), peak on the way back up | at most 5 % | 0.4562 | 0.3154 | 0.4302 | all five extracted | met |
| monitor_held (our own row), highest VREF while VDD_OK is low | at most 30 mV | 0.345 | 0.291 | 0.469 | all five extracted | met |
| mode_change_code_error (our own row) | at most 0 LSB | 0 |  |  | all five extracted, RTL | met |

| core_tempco (drawn configuration), the core alone | at most 200 ppm/C | 24.88 | 34.91 | 42.66 | extracted core | met |
| ladder_step_error (drawn configuration), the ladder alone | at most 1 LSB | 2.0e-4 | 1.8e-4 | 1.7e-4 | extracted ladder | met |
| bias_startup (drawn configuration), the bias alone | at most 50 us | 1.42 | 4.31 | 0.79 | extracted bias | met |
| buffer_pm (drawn configuration), the buffer alone, 0 to 100 uA, 1 pF and 20 pF | at least 50 deg | 93.9 | 94.4 | 93.6 | extracted bias and buffer | met |
| comparator_offset_sigma (drawn configuration), the comparator alone, 30 samples | at most 1.0 mV | 0.687 | | | extracted comparator | met |

The monitor's trip and release levels are the same at codes 0, 16 and 31 to within 0.2 mV, and its release level is 1.461 V at tt, 1.476 V at ss_cold and 1.462 V at ff_hot. The supply current with EN low at ff_hot, 76 nA, is leakage of the ladder's switch tree and the code drivers on the filtered rail and of the lvt output device into the VREF pull-downs. psrr_worst lies at 1.4 MHz to 5.0 MHz at every corner. The untrimmed mismatch sigma is 10.06 mV from ten samples (trim bench) and 8.76 mV from thirty (untrimmed bench), above the plan's budget of 6 mV, and every sample still trims within 1 LSB. With stavra_bias, stavra_buffer and stavra_comparator drawn, supply_step rose from 2.1 mV to 2.6 mV (CI run of 0a13d22, core and ladder extracted) to 4.0 mV to 4.6 mV, and load_step_settle from 1.1 us to 1.5 us to 1.3 us to 1.8 us, both within their rows. stability, psrr_ac and untrimmed at ss_cold read a held-off buffer in the CI run of a5cbbf8 and were mended in their decks (Design failures, section Layout).

The seven planted faults are bias_startup_wrong_gate (caught by bias_startup), search_polarity (logic_bench), buffer_comp_to_x1 (psrr_worst) and bias_pullup_no_en (idd_off) in signoff/stavra.toml, and core_lvs_swap (LVS of stavra_core), core_resistor_size (core_tempco of the drawn core) and comparator_preamp_swap (LVS of stavra_comparator) in signoff/stavra_drawn.toml. The run of d032c64 caught all four of signoff/stavra.toml (1077 s, the buffer's compensation fault taking over 7 minutes a run of psrr_ac at ss_cold and ff_hot). That run took 139 minutes on 8 cores to the end of signoff/stavra.toml, with our own runs of the model bench at the crossings and of the datasheet curves sharing the machine for its first 110 minutes; the CI run of a5cbbf8 took 84 minutes and 454 CPU-minutes of user time through its failed spec check and its faults. Both are far above the aim that signoff/pending lists.

## Running it

The tools are ngspice (with d_cosim and Icarus's libvvp), Icarus Verilog, Magic, Netgen, KLayout with its Python module, OpenROAD with the stock flow under `$FLOW_HOME` and yosys, Python 3 with pytest, GNU make, and `signoff`, the project's sign-off command. The datasheet curves also need matplotlib and pillow. The kit is sky130A under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is in signoff/pending.

The benches sit in one folder for each block (benches/bias, core, ladder, buffer and comparator), one for the whole circuit (benches/circuit), one for the logic and one for the model. The measurement module (benches/stavra_measure.py), the run helpers that the command benches share and the figure scripts of the transient benches sit at the top of benches/, where every bench reaches them.

The main job, the whole-circuit trim at the typical corner, which builds the logic and the layouts that it needs first:

    make trim

The tests, which are also what CI runs (unit tests of our own measurements, the layouts, `signoff run` on each configuration in signoff/, and the list of open items):

    make test

`make sim BENCH=psrr CORNER=ss_cold` runs any one bench at one corner. `make logic` runs the logic testbench and reset test, and `make flow` the OpenROAD flow into build/flow. `make layout` draws the five blocks into build/gds and build/lef, and `make layout-png` renders them for the docs. These targets are kept out of CI: `make crossings` repeats the Crossing runs, `make dips` runs supply dips of 100 us and 1 ms and dips with 20 us edges into build/dips, `make transfer` runs the full trim transfer on the model, and `make curves` runs the datasheet's curves, the modes bench among them, into build/curves and plots them into doc/ (`python3 doc/plot_curves.py build/curves --only wake,dips` plots the wake and dip curves alone).

## Open items

signoff/pending lists every row that is not met yet and every cell and fault that is not built yet, each with its reason, and CI prints it at the end of every run. Every row of both configurations is met. Open are, as the project's own rows of signoff/pending:

- the class-AB sink, which peaks at 17.9 uA to 25.8 uA on a released 100 uA load against the plan's 30 uA;
- the stretch row supply_step_tap, the tap's share of the supply step, which the drawn bias takes above its 2 mV at tt and ss_cold;
- the model's wake, fitted on the bias and buffer alone, which comes about 10 us before the whole circuit's at tt;
- CI time, which with all five blocks extracted is well above the aim of 30 minutes on 8 cores (180 CPU-minutes), and above 120 minutes on 2 cores.

The untrimmed mismatch sigma is above the plan's budget of 6 mV; the datasheet's last section gives it with its run. What the specification sets no row on is listed there too. The Stavra design review holds the review of the plan, of the first circuit, of the signed-off circuit and of the second plan, the Crossing runs the runs at the crossings of process, supply and temperature, and Design failures the failures met so far with their fixes.
