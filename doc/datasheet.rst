Stavra datasheet
================

Stavra is a trimmed 600 mV voltage reference for SKY130 that uses no bipolar
device. The core forms VX = 1.9 VGS_H - 0.9 VGS_L from an nfet_01v8 and an
nfet_01v8_lvt, so that the falling gate-source voltage of the first cancels
the rising difference of the two. A 32-tap res_high_po ladder after the core
trims the level in steps of about 3.1 mV without moving the temperature
coefficient, and a two-stage Miller buffer drives VREF. On the production
tester, a comparator and a successive-approximation search find the code
nearest a forced 600 mV and shift it out for the fuses. In normal mode the
fused code drives the ladder directly, and VREF needs neither clock nor reset.
EN low powers Stavra down to leakage with VREF at 0 V, and a supply monitor
holds VREF at 0 V while VDD is below about 1.42 V, so that VREF is off,
rising once from below, or right, and never high.

Each figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. Every analog block is drawn,
and every bench that holds a block simulates its layout as extracted by Magic
with capacitance only.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - VDD
     - supply
     - 1.6 V to 2.0 V
     - the only supply
   * - VSS
     - ground
     - 0 V
     -
   * - VREF
     - analog out
     - 600 mV
     - 0 to 100 uA sourced, 1 pF to 100 pF
   * - VFORCE
     - analog in
     - 600 mV
     - forced by the tester in test mode
   * - CLK
     - digital in
     - VDD
     - search and shift clock, 100 kHz
   * - RST_N
     - digital in
     - VDD
     - logic reset, active low, released on a clock edge
   * - TEST
     - digital in
     - VDD
     - high for the search, low for normal mode
   * - TRIM[4:0]
     - digital in
     - VDD
     - fuse code in normal mode
   * - SDO
     - digital out
     - VDD
     - found code, MSB first, one bit a rising edge from the edge after DONE
   * - DONE
     - digital out
     - VDD
     - high once the search has finished
   * - EN
     - digital in
     - VDD
     - high to run, low for power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
   * - supply VDD
     - 1.6
     - 2.0
     - V
   * - temperature
     - -20
     - 85
     - C
   * - VREF load current, sourced
     - 0
     - 100
     - uA
   * - VREF load capacitance
     - 1
     - 100
     - pF
   * - VREF bypass capacitance above 100 pF, behind 1 kOhm in series
     -
     - 1
     - nF
   * - CLK in test mode
     -
     - 100
     - kHz

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners of the sign-off runs, and
typical is tt. The corners are tt (1.8 V, 27 C), ss_cold (ss with high
resistors and capacitors, 1.6 V, -20 C) and ff_hot (ff with low resistors
and capacitors, 2.0 V, 85 C). Rows at 27 C run each corner's process and
supply at 27 C. Unless a row says otherwise, its figures come from the
clean-clone CI run of commit d70d2d0 (``.ci/run``, which runs ``signoff run``
on signoff/stavra.toml and signoff/stavra_drawn.toml), on the extracted core
and ladder with the bias, buffer and comparator as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - bench
   * - VREF after the on-chip search
     - 27 C, VFORCE 600 mV
     - 600.49
     - 601.38
     - 601.38
     - mV
     - trim
   * - searched code against the nearest code
     - 27 C
     - 0
     - 0
     - 0
     - LSB
     - trim
   * - VREF after the search, 10 mismatch samples
     - tt, 27 C
     - 599.13
     -
     - 601.58
     - mV
     - trim
   * - searched code against the nearest code, 10 mismatch samples
     - tt, 27 C
     - 0
     -
     - 1
     - LSB
     - trim
   * - untrimmed VREF, code 16
     - 27 C
     - 600.59
     - 601.49
     - 603.99
     - mV
     - trim
   * - untrimmed VREF, mismatch sigma
     - tt, 27 C, 10 samples
     -
     - 7.80
     -
     - mV
     - trim
   * - trim range, code 0 to code 31
     - tt, 27 C
     - 551.79
     -
     - 647.87
     - mV
     - trim_transfer (curves run)
   * - trim step
     - tt, 27 C
     -
     - 3.10
     -
     - mV
     - trim_transfer (curves run)
   * - temperature coefficient, box method
     - -20 C to 85 C, searched at 27 C
     - 25.37
     - 25.37
     - 37.78
     - ppm/C
     - tempco
   * - trimmed VREF over temperature
     - -20 C to 85 C, searched at 27 C
     - 600.41
     -
     - 602.96
     - mV
     - model (transistor side)
   * - line regulation, trimmed
     - 1.6 V to 2.0 V
     - 0.92
     - 0.92
     - 1.02
     - mV/V
     - supply (curves run)
   * - DC supply rejection
     -
     - 59.43
     - 60.80
     - 60.90
     - dB
     - psrr
   * - supply rejection at 1 kHz
     - mid code, 1 pF and 20 pF
     - 58.4
     - 59.7
     - 60.1
     - dB
     - psrr_ac (curves run)
   * - supply current, normal mode, no load
     - tt
     -
     - 15.89
     -
     - uA
     - idd
   * - VREF error 50 us after a 10 us supply ramp
     - mid code, 10 pF
     - 0.0076
     - 0.012
     - 0.018
     - %
     - startup
   * - VREF above its final value during and after the ramp
     - 10 us ramp, mid code, 10 pF
     - 0.13
     - 0.18
     - 0.18
     - %
     - startup
   * - bias start time from the zero-current state
     - bias alone
     - 0.75
     - 1.38
     - 4.44
     - us
     - bias_start (schematic)
   * - buffer phase margin, worst load
     - 0 to 100 uA, 1 pF to 20 pF
     - 94.1
     - 94.3
     - 94.8
     - deg
     - stability (schematic)
   * - buffer unity-gain frequency at the worst load
     - 100 pF, 0 uA
     - 128
     - 163
     - 208
     - kHz
     - stability (curves run, schematic)
   * - VREF move on a 0.2 V supply step, 1 us edges, and back
     - mid code, 1 pF and 20 pF, down and back at 2.0 V
     - 1.88
     - 1.99
     - 2.24
     - mV
     - supply_step
   * - settling to 1 % after a 0 to 100 uA load step, 100 ns edges
     - worst edge, 1 pF and 20 pF
     - 1.07
     - 1.29
     - 1.45
     - us
     - load_step
   * - VREF drop on the load step, peak on its release
     - 1 pF and 20 pF
     - 71.8, 86.8
     - 74.9, 98.4
     - 74.9, 106.2
     - mV
     - load_step
   * - VREF above its final value after a supply dip
     - 10 us at 0.5 V or 1.2 V, 1 us edges, 10 pF
     - 1.09
     - 1.09
     - 1.85
     - %
     - brownout
   * - VREF error 50 us after the dip
     - same
     - 0.0061
     - 0.0088
     - 0.011
     - %
     - brownout
   * - supply rejection, lowest from 10 Hz to 10 MHz
     - mid code, 1 pF and 20 pF
     - 33.10
     - 33.47
     - 33.65
     - dB
     - psrr_ac
   * - buffer phase margin with 100 pF
     - 0 and 100 uA
     - 87.2
     - 88.3
     - 89.8
     - deg
     - stability (schematic)
   * - buffer gain margin, worst load
     - 0 to 100 uA, 1 pF to 100 pF
     - 15.3
     - 17.1
     - 18.9
     - dB
     - stability (schematic)
   * - core amplifier A1 phase margin
     - with the ladder and R1, R2
     - 56.5
     - 60.9
     - 64.4
     - deg
     - core_loop
   * - output noise density
     - tt, 1 kHz, normal mode
     -
     - 1.08
     -
     - uV/rtHz
     - noise (curves run)
   * - output noise, integrated
     - tt, 10 Hz to 10 MHz
     -
     - 255
     -
     - uV rms
     - noise (curves run)
   * - model against transistors, trimmed VREF
     - -20 C to 85 C
     - 0.102
     - 0.111
     - 0.111
     - mV
     - model
   * - area, stavra_core and stavra_ladder
     - drawn
     -
     - 57,142
     -
     - um2
     - drawn configuration

Rows marked "curves run" come from ``make curves`` on commit d70d2d0, the
commit of the CI run, with the same netlists. The mismatch samples and the
noise are at tt alone.

The trim logic, from the same CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bench
   * - testbench failures, of 668 checks
     - 0
     - logic (Icarus, around the model)
   * - unknown outputs after reset, TEST low and high
     - 0
     - logic (Icarus reset test)
   * - worst setup slack, slow and fast corners, 5 % derate, CLK at 100 ns
     - 8.82 ns (slow)
     - flow (OpenROAD, sky130hd)
   * - worst hold slack, same
     - 0.124 ns (fast)
     - flow
   * - detailed routing violations
     - 0
     - flow

Test mode
---------

The tester holds VFORCE at 600 mV and raises TEST. TEST passes a two-flop
synchroniser, and on the first rising edge after it the logic enables the
comparator, sets CODE to 10000 and selects the half tap below each trial code.
Each trial lasts two clock periods. The comparator decides on the falling edge
in the second period, and the rising edge that ends the trial keeps the trial
bit if VREF was below VFORCE. Because the comparator sees the half tap, the
search rounds to the nearest code. The sequence from TEST is:

.. list-table::
   :header-rows: 1

   * - rising edges of CLK after TEST
     - event
   * - 1 and 2
     - TEST synchronised
   * - 3
     - COMP_EN high, CODE 10000, HALF high
   * - 5, 7, 9, 11
     - bits 4 to 1 decided, next trial bit set
   * - 13
     - bit 0 decided, HALF low, DONE high
   * - 14 to 18
     - SDO carries bits 4 to 0, sampled by the tester on the falling edge

TEST going low returns CODE to TRIM and removes COMP_EN at once, with or
without a clock, and a TEST low shorter than a clock period still restarts
the search. RST_N low does the same and abandons a search, and so does EN
low. A search abandoned by EN restarts from code 10000 when EN rises with
TEST high, and its first decision falls about 62.5 us after EN rises, by
which time VREF has woken.

Power-down and supply monitor
-----------------------------

With EN low the beta multiplier is held in its zero-current state with both
start-up paths cut, the core, ladder, buffer, comparator and monitor carry
no current, VREF is pulled to 0 V and the logic is held in reset while CODE
follows TRIM. The standard-cell drivers stay powered and leak. EN rising with
VDD up starts Stavra as a supply ramp does.

The supply monitor compares 16/27 of VDD with VX. VDD_OK is high only while
VDD is above the trip level, EN is high, the bias runs and VX is above about
0.6 V. While VDD_OK is low the buffer's first stage is off, X1 is held at VDD
and VREF is pulled to 0 V. VDD_OK rising is a wake-up: VREF, X1 and a
soft-start ramp are let go together after the hold, and VREF follows the
ramp at about 0.1 V/us until the tap takes over, so it rises once. A dip
below the trip level therefore returns VREF from 0 V, and a dip that stays
above it rides through on the regulation of the buffer.

The figures below come from the clean-clone CI run of commit 0a13d22, on the
extracted core and ladder with the bias, buffer (with the monitor) and
comparator as schematics. Minimum and maximum are over tt, ss_cold and
ff_hot, and over codes 0, 16 and 31 for the monitor.

.. list-table::
   :header-rows: 1
   :widths: 34 24 8 8 8 8 10

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - bench
   * - supply current, EN low
     - settled, 140 us with EN low
     - 1.1
     - 1.5
     - 71.7
     - nA
     - wake
   * - VREF error 50 us after EN rises
     - after 140 us with EN low
     - 0.0002
     - 0.0038
     - 0.0476
     - %
     - wake
   * - VREF peak above final after EN rises
     - after 140 us with EN low
     - 0.0058
     - 0.0926
     - 0.1999
     - %
     - wake
   * - largest fall of VREF after 10 % of its level
     - 10 us supply ramp
     - 0.163
     - 0.191
     - 0.236
     - %
     - startup
   * - largest fall of VREF after 10 % of its level
     - EN rising
     - 0.008
     - 0.093
     - 0.200
     - %
     - wake
   * - trip level of VDD_OK
     - VDD ramp at 10 mV/us
     - 1.419
     - 1.419
     - 1.427
     - V
     - monitor
   * - release level of VDD_OK
     - VDD ramp at 10 mV/us
     - 1.458
     - 1.459
     - 1.476
     - V
     - monitor
   * - hysteresis, release less trip
     - VDD ramp at 10 mV/us
     - 32.6
     - 40.5
     - 49.4
     - mV
     - monitor
   * - highest VREF while VDD_OK is low
     - after its first microsecond
     - 0.25
     - 0.33
     - 0.41
     - mV
     - monitor
   * - VREF peak above final on the return
     - VDD ramp at 10 mV/us
     - 0.27
     - 0.43
     - 0.43
     - %
     - monitor
   * - VREF peak above final after a dip
     - 10 us at 0 V to 1.4 V, 1 us edges
     - 0.10
     - 0.21
     - 0.26
     - %
     - brownout
   * - VREF error 50 us after a dip
     - 10 us at 0 V to 1.4 V, 1 us edges
     - 0.002
     - 0.014
     - 0.052
     - %
     - brownout
   * - VREF peak above final after a short dip
     - 1 us at 0.8 V, 1 us edges
     - 0.069
     - 0.127
     - 0.194
     - %
     - brownout

Curves
------

.. figure:: stavra_vref_temp.png

   Trimmed VREF against temperature at the three corners, transistors
   (points) and model (dashed) from the model bench, each searched at 27 C.
   ``signoff sim doc/curves/stavra_curves.toml model --corner
   tt,ss_cold,ff_hot`` on commit d70d2d0, extracted core and ladder.

.. figure:: stavra_vref_supply.png

   Trimmed VREF against supply from 1.6 V to 2.0 V at each corner's process
   and temperature. ``supply`` bench of the same configuration, commit
   d70d2d0, extracted core and ladder.

.. figure:: stavra_trim_transfer.png

   VREF at each of the 32 codes at tt, 27 C, in normal mode.
   ``trim_transfer`` bench, commit d70d2d0, extracted core and ladder.

.. figure:: stavra_startup.png

   VDD, VREF and the model's VREF for a 10 us supply ramp from 0 V, 10 pF
   load, mid code. ``startup`` and ``model`` benches, commit d70d2d0,
   extracted core and ladder.

.. figure:: stavra_buffer_loop.png

   Buffer loop gain and phase at the load of lowest phase margin at each
   corner (100 pF, no load current). ``stability`` bench over 0, 10 and
   100 uA and 1 pF, 20 pF and 100 pF, commit d70d2d0, schematic bias and
   buffer.

.. figure:: stavra_psrr.png

   Supply rejection at VREF from 10 Hz to 10 MHz in normal mode at mid code
   with 1 pF and 20 pF. ``psrr_ac`` bench, commit d70d2d0, extracted core and
   ladder.

.. figure:: stavra_supply_step.png

   VDD and the change of VREF through a 0.2 V supply step with 1 us edges
   and back (down and back at ff_hot), mid code, 1 pF and 20 pF.
   ``supply_step`` bench, commit d70d2d0, extracted core and ladder.

.. figure:: stavra_load_step.png

   VREF through a 0 to 100 uA load step with 100 ns edges and its release,
   mid code, 1 pF and 20 pF. ``load_step`` bench, commit d70d2d0, extracted
   core and ladder.

.. figure:: stavra_noise.png

   Output noise density at VREF at tt in normal mode, from .noise.
   ``noise`` bench, commit d70d2d0, extracted core and ladder.

The curves show more than the rows set.

- Supply rejection is 58 dB to 61 dB up to about 1 kHz and falls to 38 dB
  to 40 dB at 100 kHz. The lowest, 33.1 dB to 34.9 dB, lies between 1.6 MHz
  and 8.9 MHz, where the output stage alone holds VREF. With 20 pF the
  rejection rises again to 53 dB to 54 dB at 10 MHz, with 1 pF it stays near
  34 dB.
- A 0.2 V supply step moves VREF by about 2 mV at the edge, and VREF then
  sits 0.2 mV off for the 100 us of the step, which is the DC rejection.
- On a 100 uA load step VREF falls 72 mV to 75 mV and is back within 1 % in
  1.0 us to 1.5 us. On the release it rises 87 mV to 106 mV, because the
  class-AB sink reaches only 18 uA to 26 uA against the output device's
  fall, and is back within 1 % in 0.8 us to 1.0 us.
- The noise is 7.1 uV/rtHz at 10 Hz, 1.08 uV/rtHz at 1 kHz and 311 nV/rtHz at
  100 kHz, 255 uV rms from 10 Hz to 10 MHz. The largest contributors are
  the buffer's bias diode xbuffer.xnb (79 uV rms, 9.7 % of the noise power),
  its cascode xbuffer.xncr (73 uV, 8.2 %), its cascode bias diode
  xbuffer.xnc (64 uV, 6.3 %) and the folded sinks xbuffer.xnl1 and
  xbuffer.xnl2 (62 uV, 6.0 % each). The poly resistors make 78 uV rms.
  These figures are from .noise in normal mode, where nothing is clocked.
- During the supply ramp, before the buffer's hold stage can act, VREF
  follows part of VDD and falls back to 0 V. It then rises with the bias and
  settles with at most 0.18 % of overshoot. The model leaves this bump out,
  because it models the bias and buffer and not the core's own start-up.

A bypass capacitor above 100 pF must sit behind a series resistor. With
1 nF behind 1 kOhm the buffer keeps 69 deg to 94 deg of phase margin and
32 dB to 46 dB of gain margin over 0 to 100 uA at every corner, against
48 deg to 51 deg with no load and 1 nF alone (``signoff sim
signoff/stavra.toml stability --corner tt,ss_cold,ff_hot --at cload=1n --at
rser=1k,1m --at iload=0,10u,100u`` on commit d70d2d0, schematic bias and
buffer).

Layout
------

Each block is drawn on its own, with a LEF view, and placed in the macro by
that view. Sizes are those of the LEF views and areas those of signoff's LVS
figure, from ``make layout`` on the commit of the CI run below.

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area
     - matched groups
   * - stavra_bias
     - 289.8 um x 92.0 um
     - 26,742 um2
     - 1:4 pair D B B A B B D, PMOS mirror interdigitated with dummies,
       source resistor with dummy ends
   * - stavra_core
     - 284.4 um x 99.8 um
     - 28,389 um2
     - mirror row common-centroid, A1 pair D A B B A B A A B D, R1 and R2
       interleaved
   * - stavra_ladder
     - 282.4 um x 101.8 um
     - 28,753 um2
     - three rows of 133 identical units with dummy ends
   * - stavra_buffer
     - 295.9 um x 221.2 um
     - 65,551 um2
     - input pair and soft-start device D A B C C B A A B C C B A D in their
       own n-well, sinks and load mirror interdigitated
   * - stavra_comparator
     - 232.1 um x 67.8 um
     - 15,743 um2
     - preamplifier pair D A B B A B A A B D, latch mirrored about its tail

.. figure:: stavra_bias_layout.png

   stavra_bias, 289.8 um x 92.0 um.

.. figure:: stavra_core_layout.png

   stavra_core, 284.4 um x 99.8 um.

.. figure:: stavra_ladder_layout.png

   stavra_ladder, 282.4 um x 101.8 um.

.. figure:: stavra_buffer_layout.png

   stavra_buffer, 295.9 um x 221.2 um.

.. figure:: stavra_comparator_layout.png

   stavra_comparator, 232.1 um x 67.8 um.

Model
-----

model/stavra_model.sv gives VREF against code, temperature and supply:

.. code-block:: text

   VX   = VX_27 + VX_SLOPE (T - 27) + VX_CURVATURE (T - 27)^2 + VX_SUPPLY (VDD - VDD_FIT)
   VREF = VX (178 + CODE - HALF / 2) / 272.67 + OFFSET_27 + OFFSET_SLOPE (T - 27)

The ladder ratio is the count of units below the selected tap over the
272.67 units of the string. After a supply ramp VREF stays low until VDD has
been above VDD_START for BIAS_DELAY, then moves towards its level with a
first-order step of time constant SETTLE_TAU that SLEW_RATE limits. The model
bench fits each parameter from block runs at its own corner (bias, core and
ladder for VX, bias and buffer for the offset and the start-up) and compares
the model with the whole circuit's trimmed VREF over 13 temperatures. The
fits of the CI run of commit d70d2d0, on the extracted core and ladder:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - VX_27
     - 845.20
     - 848.74
     - 843.90
     - mV
   * - VX_SLOPE
     - -11.08
     - -27.76
     - 13.29
     - uV/C
   * - VX_CURVATURE
     - 0.706
     - 0.681
     - 0.773
     - uV/C2
   * - VX_SUPPLY
     - 1.13
     - 1.27
     - 1.06
     - mV/V
   * - OFFSET_27
     - 0.0100
     - -0.0078
     - 0.0308
     - mV
   * - OFFSET_SLOPE
     - -0.48
     - -0.47
     - -0.36
     - uV/C
   * - VDD_START
     - 1.369
     - 1.416
     - 1.243
     - V
   * - BIAS_DELAY
     - 6.55
     - 11.73
     - 4.55
     - us
   * - SLEW_RATE
     - 0.147
     - 0.109
     - 0.229
     - V/us
   * - SETTLE_TAU
     - 1.07
     - 1.39
     - 0.83
     - us
   * - searched code
     - 16
     - 15
     - 16
     -
   * - largest model error, at -20 C
     - 0.111
     - 0.103
     - 0.102
     - mV
   * - model's VREF within 1 % after the end of a 10 us ramp
     - 10.6
     - 19.2
     - 5.4
     - us

The error is largest at -20 C, where the quadratic fit departs most from
the simulated VX. At tt that departure was 0.08 mV of the 0.11 mV in the CI
run of commit a8eaabf, read from its model_core.log and model_points.dat. The
core and ladder have not changed since, and the fits of VX are the same. The planted fault core_resistor_size (R2 of the core entered
and drawn with 8 units in place of 18) moves the fitted VX_27 at tt from
845.3 mV to 697.1 mV and VX_SLOPE from -10 uV/C to -320 uV/C, and tempco
then reads 421 ppm/C to 470 ppm/C (``signoff sim signoff/stavra.toml tempco
model --corner tt,ss_cold,ff_hot`` on a copy of commit e477863 with the
patch applied, before the core's mirror was made common-centroid).

Trim transfer on the model
--------------------------

``make transfer`` on commit a8eaabf fits the model at the three corners and
runs it at every code, at 23 temperatures from -20 C to 85 C and at 1.6 V,
1.8 V and 2.0 V (benches/model/transfer.py, written to build/transfer). At supplies
other than the corner's own the level is extrapolated by VX_SUPPLY. The transfer was not run again on the second output stage, whose fitted
offset differs from that of a8eaabf by at most 0.03 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - code 0 to code 31 at 27 C, corner supply
     - 551.76 mV to 647.85 mV
     - 554.06 mV to 650.55 mV
     - 550.91 mV to 646.86 mV
   * - step
     - 3.100 mV
     - 3.113 mV
     - 3.095 mV
   * - 600 mV above code 0, below code 31
     - 15.6, 15.4 steps
     - 14.8, 16.2 steps
     - 15.9, 15.1 steps
   * - code nearest 600 mV at 27 C
     - 16
     - 15
     - 16
   * - VREF at that code over temperature and supply
     - 601.16 mV to 603.01 mV
     - 600.54 mV to 603.11 mV
     - 600.10 mV to 602.80 mV

No case failed. VREF rises with the code at every temperature and supply,
and none of the 69 points of temperature and supply at each corner leaves
594 mV to 606 mV. The model's ladder is the unit count, so its steps are
exactly equal. The drawn ladder's largest step error is 2.0e-4 LSB
(ladder_step_error in the drawn configuration).

Limits of this release
----------------------

- The supply current with EN low is 1.5 nA at tt but 72 nA at ff_hot, where
  the ladder's switch tree and the code drivers leak from the filtered rail
  and the lvt output device leaks into the VREF pull-downs. No row sets it
  beyond tt.
- Dips longer than the brown-out rows' 10 us, and dips with slow edges, are
  run by ``make dips``, outside CI. It was not run on the final commit.
  Scratch decks on commit 12c0035, with the monitor but before the final
  output stage and its soft start, tripped
  the monitor at every dip below the trip level. VREF came back at most
  0.67 % above its final value after 100 us and 1 ms dips to 0.8 V to
  1.0 V at tt (0.85 % at ff_hot and 0.80 % at ss_cold after 100 us at
  0.9 V), and at most 3.3 % with 20 us edges (1.2 V at tt), and was within
  0.03 % of its final value 50 us after every return.
- The class-AB sink reaches 18 uA to 26 uA on a released 100 uA load, not
  the 30 uA planned, so VREF rises 87 mV to 106 mV for about 1 us on the
  release.
- The output noise is 255 uV rms from 10 Hz to 10 MHz. No row sets it.
- The mismatch sigma of the untrimmed level, 7.80 mV from ten samples in the
  CI run, is above the plan's budget of 1 % of VCORE (6 mV at VREF). Every
  sample still trims to 599.1 mV to 601.6 mV within 1 LSB. Ten samples fix
  sigma only to about 40 %, and an earlier 30-sample run on the circuit
  before the common-centroid mirror gave 8.99 mV.
- The model leaves out the start-up bump during the ramp and the core's own
  start-up, and has no EN input, supply-monitor levels, supply-step or load
  term yet.
