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
clean-clone CI run of commit d032c64 (``.ci/run``, which runs ``signoff run``
on signoff/stavra.toml and signoff/stavra_drawn.toml), with all five blocks
drawn and extracted by Magic with capacitance only. The stability rows come
from the clean-clone CI run of commit e9af99b, the first whose stability
deck draws its 10 uA and 100 uA loads (Design failures, section Layout).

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
     - 600.53
     - 601.39
     - 601.39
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
     - 597.71
     -
     - 601.72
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
     - 600.63
     - 601.50
     - 603.99
     - mV
     - trim
   * - untrimmed VREF, mismatch sigma
     - tt, 27 C, 10 samples
     -
     - 10.06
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
     - 25.21
     - 25.21
     - 41.79
     - ppm/C
     - tempco
   * - trimmed VREF over temperature
     - -20 C to 85 C, searched at 27 C
     - 600.46
     -
     - 603.10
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
     - 58.86
     - 60.35
     - 60.54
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
     - 16.11
     -
     - uA
     - idd
   * - VREF error 50 us after a 10 us supply ramp
     - mid code, 10 pF
     - 0.0080
     - 0.0181
     - 0.1048
     - %
     - startup
   * - VREF above its final value during and after the ramp
     - 10 us ramp, mid code, 10 pF
     - 0.18
     - 0.18
     - 0.22
     - %
     - startup
   * - bias start time from the zero-current state
     - bias alone
     - 0.79
     - 1.42
     - 4.31
     - us
     - bias_start
   * - buffer phase margin, worst load
     - 0 to 100 uA, 1 pF to 20 pF
     - 93.6
     - 93.9
     - 94.4
     - deg
     - stability (CI run of e9af99b)
   * - buffer unity-gain frequency at the worst load
     - 100 pF, 0 uA
     - 128
     - 163
     - 208
     - kHz
     - stability (curves run, schematic)
   * - VREF move on a 0.2 V supply step, 1 us edges, and back
     - mid code, 1 pF and 20 pF, down and back at 2.0 V
     - 3.96
     - 4.26
     - 4.63
     - mV
     - supply_step
   * - settling to 1 % after a 0 to 100 uA load step, 100 ns edges
     - worst edge, 1 pF and 20 pF
     - 1.31
     - 1.56
     - 1.76
     - us
     - load_step
   * - VREF drop on the load step, peak on its release
     - 1 pF and 20 pF
     - 85.9, 104.6
     - 90.5, 114.2
     - 92.2, 119.9
     - mV
     - load_step
   * - VREF above its final value after a supply dip
     - 10 us at 0.5 V or 1.2 V, 1 us edges, 10 pF
     - 0.21
     - 0.21
     - 0.25
     - %
     - brownout
   * - VREF error 50 us after the dip
     - same
     - 0.0081
     - 0.0171
     - 0.0975
     - %
     - brownout
   * - supply rejection, lowest from 10 Hz to 10 MHz
     - mid code, 1 pF and 20 pF, no load current
     - 23.37
     - 23.37
     - 23.47
     - dB
     - psrr_ac
   * - buffer phase margin with 100 pF
     - 0 and 100 uA
     - 86.0
     - 87.3
     - 88.9
     - deg
     - stability (CI run of e9af99b)
   * - buffer gain margin, worst load
     - 0 to 100 uA, 1 pF to 100 pF
     - 15.5
     - 16.2
     - 17.0
     - dB
     - stability (CI run of e9af99b)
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
     - 0.087
     - 0.106
     - 0.159
     - mV
     - model
   * - untrimmed VREF, mismatch sigma, 30 samples
     - tt, 27 C
     -
     - 8.76
     -
     - mV
     - untrimmed
   * - area, the five analog blocks
     - drawn
     -
     - 165,178
     -
     - um2
     - drawn configuration (LVS)

With 100 uA sourced the rejection near 5 MHz is lower, below 20 dB (12.3 dB
at 5.6 MHz with 20 pF at tt: a scratch copy of psrr_ac with a 100 uA current-source
load, ``signoff sim`` on commit 66bfb49, all five blocks extracted).

Rows marked "curves run" come from ``make curves`` on commit d70d2d0, before
the power-down mode and the supply monitor, with the core and ladder
extracted and the bias, buffer and comparator schematics; they were not run
again with all five blocks drawn. The mismatch samples and the noise are at
tt alone.

The trim logic, from the same CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bench
   * - testbench failures, of 1039 checks
     - 0
     - logic (Icarus, around the model)
   * - unknown outputs after reset, TEST low and high
     - 0
     - logic (Icarus reset test)
   * - worst setup slack, slow and fast corners, 5 % derate, CLK at 100 ns
     - 8.828 ns (slow)
     - flow (OpenROAD, sky130hd)
   * - worst hold slack, same
     - 0.118 ns (fast)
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

Modes
-----

Stavra has four modes. The supply currents come from the modes bench of the
datasheet curves (``signoff sim doc/curves/stavra_curves.toml modes --corner
tt,ss_cold,ff_hot`` on commit d032c64, all five blocks extracted), which
runs one power-up through normal mode, a search, a supply held at 1.38 V and
power-down, with TRIM at mid code and 10 pF on VREF.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 20 28

   * - mode
     - pins and supply
     - VREF
     - supply current, tt (ss_cold, ff_hot)
     - leaves it
   * - normal
     - EN high, TEST low, VDD above VDD_START
     - trimmed level
     - 16.18 uA (13.60, 21.80)
     - TEST high: test mode; EN low: power-down; VDD below VDD_STOP: held
   * - test
     - EN high, TEST high
     - level of the trial code, then of the found code
     - 19.77 uA (15.31, 26.70) in the search, CLK at 100 kHz
     - TEST low: normal mode at once, CODE back to TRIM
   * - held by the monitor
     - EN high, VDD below VDD_STOP until it passes VDD_START
     - 0 V, pulled down
     - 9.40 uA (7.33, 12.68) at 1.38 V: bias, core, ladder and monitor run
     - VDD above VDD_START: VREF rises once, within 1 % 8 us to 38 us after the
       supply's return (brown-out runs below)
   * - power-down
     - EN low
     - 0 V, pulled down
     - 6.3 nA (4.9, 74.2) 450 us to 550 us after EN falls;
       1.72 nA (1.23, 76.06) after a power-up straight into power-down
       (wake bench of the CI run); 24.3 nA (20.2, 99.5) 110 us to 150 us
       after EN falls
     - EN high: VREF within 1 % 14.5 us to 39.8 us after EN rises

EN is a level. EN low stops the bias at once, pulls VREF to 0 V (VREF falls
from 90 % to 10 % in 31 ns to 67 ns in the model bench's run of
bias and buffer) and holds the logic in reset; EN high starts Stavra as a
supply ramp does. The supply current is still falling 150 us after EN falls, so a
duty-cycled transceiver sees a higher average current in short power-downs
than the settled figure.

.. figure:: stavra_wake.png

   VREF after EN rises at the three corners, after 140 us with EN low, 10 pF,
   mid code. ``wake`` bench of the datasheet curves, commit d032c64, all five
   blocks extracted.

The supply monitor compares 16/27 of VDD with VX. VDD_OK is high only while
VDD is above the trip level, EN is high, the bias runs and VX is above about
0.6 V. While VDD_OK is low the buffer's first stage is off, X1 is held at VDD
and VREF is pulled to 0 V. VDD_OK rising is a wake-up: VREF, X1 and a
soft-start ramp are let go together after the hold, and VREF follows the
ramp at about 0.1 V/us until the tap takes over, so it rises once. A dip
below the trip level therefore returns VREF from 0 V, and a dip that stays
above it rides through on the regulation of the buffer.

The figures below come from the clean-clone CI run of commit d032c64, with all
five blocks extracted. Minimum and maximum are over tt, ss_cold and ff_hot,
and over codes 0, 16 and 31 for the monitor.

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
     - 1.2
     - 1.7
     - 76.1
     - nA
     - wake
   * - VREF error 50 us after EN rises
     - after 140 us with EN low
     - 0.0001
     - 0.0077
     - 0.1162
     - %
     - wake
   * - VREF peak above final after EN rises
     - after 140 us with EN low
     - 0.0222
     - 0.1021
     - 0.1977
     - %
     - wake
   * - largest fall of VREF after 10 % of its level
     - 10 us supply ramp
     - 0.177
     - 0.181
     - 0.222
     - %
     - startup
   * - largest fall of VREF after 10 % of its level
     - EN rising
     - 0.022
     - 0.102
     - 0.198
     - %
     - wake
   * - trip level of VDD_OK
     - VDD ramp at 10 mV/us
     - 1.412
     - 1.412
     - 1.421
     - V
     - monitor
   * - release level of VDD_OK
     - VDD ramp at 10 mV/us
     - 1.461
     - 1.461
     - 1.476
     - V
     - monitor
   * - hysteresis, release less trip
     - VDD ramp at 10 mV/us
     - 42.7
     - 49.3
     - 55.1
     - mV
     - monitor
   * - highest VREF while VDD_OK is low
     - after its first microsecond
     - 0.29
     - 0.34
     - 0.47
     - mV
     - monitor
   * - VREF peak above final on the return
     - VDD ramp at 10 mV/us
     - 0.32
     - 0.46
     - 0.46
     - %
     - monitor
   * - VREF peak above final after a dip
     - 10 us at 0 V to 1.4 V, 1 us edges
     - 0.21
     - 0.21
     - 0.25
     - %
     - brownout
   * - VREF error 50 us after a dip
     - 10 us at 0 V to 1.4 V, 1 us edges
     - 0.008
     - 0.017
     - 0.097
     - %
     - brownout
   * - VREF peak above final after a short dip
     - 1 us at 0.8 V, 1 us edges
     - 0.078
     - 0.132
     - 0.196
     - %
     - brownout

VREF through a 10 us dip of each depth of the brown-out rows, with 1 us
edges, 10 pF and mid code, at tt / ss_cold / ff_hot (brownout bench, CI run
of commit d032c64, all five blocks extracted). Every depth lies below the
monitor's trip level, so VREF is pulled towards 0 V and rises once after the
return. A dip that stays above the trip level rides through on the buffer's
regulation, as the 0.2 V supply step does (supply_step, 4.63 mV at most).

.. list-table::
   :header-rows: 1

   * - dip to
     - lowest VREF, mV
     - peak above final, %
     - back within 1 % after the return, us
     - error 50 us after the return, %
   * - 0 V
     - 0.4 / 1.0 / 0.2
     - 0.18 / 0.22 / 0.24
     - 21.7 / 37.6 / 12.4
     - 0.017 / 0.097 / 0.008
   * - 0.5 V
     - 0.6 / 0.9 / 0.7
     - 0.15 / 0.22 / 0.11
     - 24.6 / 33.2 / 15.3
     - 0.016 / 0.058 / 0.006
   * - 0.8 V
     - 0.6 / 0.8 / 0.3
     - 0.21 / 0.25 / 0.20
     - 12.0 / 17.6 / 8.7
     - 0.008 / 0.016 / 0.005
   * - 0.9 V
     - 0.3 / 0.5 / 0.2
     - 0.20 / 0.24 / 0.20
     - 11.9 / 17.5 / 8.3
     - 0.008 / 0.015 / 0.005
   * - 1 V
     - 0.2 / 0.2 / -0.8
     - 0.19 / 0.24 / 0.18
     - 11.9 / 17.6 / 8.2
     - 0.007 / 0.015 / 0.004
   * - 1.2 V
     - 0.1 / 0.1 / -0.9
     - 0.16 / 0.22 / 0.14
     - 11.9 / 17.6 / 8.1
     - 0.006 / 0.013 / 0.003
   * - 1.4 V
     - -0.6 / 0.1 / -1.5
     - 0.14 / 0.21 / 0.11
     - 11.8 / 17.5 / 8.0
     - 0.004 / 0.011 / 0.002

Curves
------

The curves of this section come from ``make curves`` on commit d70d2d0,
before the power-down mode and the supply monitor, with the core and ladder
extracted and the bias, buffer and comparator schematics. They were not run
again on the circuit of this release with all five blocks drawn; the
electrical table gives this release's figures. The wake-up curve (section
Modes) is of this release.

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

model/stavra_model.sv gives VREF against code, temperature, supply, EN and
load current I, in steps of 20 ns:

.. code-block:: text

   VX    = VX_27 + VX_SLOPE (T - 27) + VX_CURVATURE (T - 27)^2 + VX_SUPPLY (VDD - VDD_FIT)
   LEVEL = VX (178 + CODE - HALF / 2) / 272.67 + OFFSET_27 + OFFSET_SLOPE (T - 27)
   VREF  = V + S_FAST + S_SLOW - ROUT I - L
   dS/dt = SUPPLY_GAIN dVDD/dt - S / SUPPLY_TAU      (once with _FAST, once with _SLOW)
   dL/dt = (LOAD_PEAK_R - ROUT) dI/dt - L / LOAD_TAU

V moves towards LEVEL as a first-order step of time constant SETTLE_TAU that
SLEW_RATE limits. VDD_OK falls below VDD_STOP and rises above VDD_START. With
EN and VDD_OK high the buffer is let go BIAS_DELAY after VDD_OK rises on a
start, WAKE_DELAY after EN rises with VDD_OK already high, or RESTART_DELAY
after VDD_OK rises where the bias has kept running (EN high and VDD never
below RESTART_LEVEL since a release). Otherwise V decays to 0 V with OFF_TAU
and the supply and load terms are cleared. The model bench fits each
parameter from its own block runs at the corner (see the README, section
Model). The fits of the CI run of commit d032c64, with all five blocks
extracted:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - VX_27
     - 845.21
     - 848.78
     - 843.96
     - mV
   * - VX_SLOPE
     - -10.22
     - -27.21
     - 16.23
     - uV/C
   * - VX_CURVATURE
     - 0.722
     - 0.673
     - 0.826
     - uV/C2
   * - VX_SUPPLY
     - 1.19
     - 0.73
     - 1.11
     - mV/V
   * - OFFSET_27
     - 0.0047
     - -0.0083
     - 0.0230
     - mV
   * - OFFSET_SLOPE
     - -0.51
     - -0.66
     - -0.48
     - uV/C
   * - VDD_STOP
     - 1.4121
     - 1.4210
     - 1.4194
     - V
   * - VDD_START
     - 1.4614
     - 1.4756
     - 1.4620
     - V
   * - BIAS_DELAY
     - 13.70
     - 24.67
     - 7.08
     - us
   * - WAKE_DELAY
     - 7.20
     - 13.78
     - 4.23
     - us
   * - RESTART_DELAY
     - 4.12
     - 7.27
     - 2.60
     - us
   * - RESTART_LEVEL
     - 1.20
     - 1.20
     - 1.20
     - V
   * - SLEW_RATE
     - 0.124
     - 0.089
     - 0.183
     - V/us
   * - SETTLE_TAU
     - 1.10
     - 1.36
     - 0.86
     - us
   * - OFF_TAU
     - 0.0158
     - 0.0306
     - 0.0143
     - us
   * - SUPPLY_GAIN_FAST
     - 24.2
     - 25.6
     - 25.0
     - mV/V
   * - SUPPLY_TAU_FAST
     - 1.05
     - 2.26
     - 0.87
     - us
   * - SUPPLY_GAIN_SLOW
     - 4.49
     - -2.16
     - 4.29
     - mV/V
   * - SUPPLY_TAU_SLOW
     - 7.8
     - 100.0
     - 15.4
     - us
   * - ROUT
     - 8.35
     - 8.87
     - 12.28
     - Ohm
   * - LOAD_PEAK_R
     - 904
     - 860
     - 922
     - Ohm
   * - LOAD_TAU
     - 0.581
     - 0.672
     - 0.480
     - us
   * - searched code
     - 16
     - 15
     - 16
     -
   * - model_agreement, largest error over temperature
     - 0.106
     - 0.159
     - 0.087
     - mV
   * - model_supply_step, largest error through the supply step
     - 0.476
     - 1.145
     - 0.240
     - mV
   * - largest error through the load step (printed)
     - 98.7
     - 90.5
     - 98.3
     - mV
   * - lag on the monitor ramp down
     - -0.03
     - -0.07
     - -0.04
     - us
   * - lag on the monitor ramp's return
     - 0.17
     - -0.02
     - 0.14
     - us
   * - lag on EN falling (bias and buffer run)
     - -0.008
     - -0.005
     - -0.007
     - us
   * - lag on EN rising (bias and buffer run)
     - -0.13
     - -0.35
     - 0.19
     - us

The model's VREF differs from the transistors' by at most the
model_agreement row over temperature and the model_supply_step row through
the supply step. Through the 100 uA load step it differs by up to
99 mV within the first microsecond, because the transistors ring at
about 6 MHz and overshoot on the release, which the first-order load term
does not follow; its drop and its settling time match. The edge lags give how
much later than the transistors the model's VREF passes half its level on the
monitor ramp (down and back) and on EN falling and rising, in the model
bench's own runs.

The error over temperature is largest at -20 C, where the quadratic fit
departs most from the simulated VX. The planted fault core_resistor_size (R2
of the core entered and drawn with 8 units in place of 18) moves the fitted
VX_27 at tt from 845.3 mV to 697.1 mV and VX_SLOPE from -10 uV/C to
-320 uV/C, and tempco then reads 421 ppm/C to 470 ppm/C (``signoff sim
signoff/stavra.toml tempco model --corner tt,ss_cold,ff_hot`` on a copy of
commit e477863 with the patch applied, before the core's mirror was made
common-centroid, schematic bias, buffer and comparator).

The model leaves out the start-up bump during the ramp, and takes a dip below
RESTART_LEVEL (1.2 V) as a new start with BIAS_DELAY, although the bias may
keep running lower than that.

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

- The supply current with EN low is 1.72 nA at tt but 76.06 nA at ff_hot
  after a power-up straight into power-down (wake bench, CI run of commit
  d032c64), where the ladder's switch tree and the code drivers leak from the
  filtered rail and the lvt output device leaks into the VREF pull-downs.
  After EN falls from normal mode it is still 24.3 nA at tt 110 us to
  150 us later and 6.3 nA 450 us to 550 us later (modes bench of the
  datasheet curves). No row sets it beyond tt.
- Dips longer than the brown-out rows' 10 us, and dips with slow edges, are
  run by ``make dips``, outside CI. It was not run on the final commit.
  Scratch decks on commit 12c0035, with the monitor but before the final
  output stage and its soft start, tripped the monitor at every dip below
  the trip level. VREF came back at most 0.67 % above its final value after
  100 us and 1 ms dips to 0.8 V to 1.0 V at tt (0.85 % at ff_hot and 0.80 %
  at ss_cold after 100 us at 0.9 V), and at most 3.3 % with 20 us edges
  (1.2 V at tt), and was within 0.03 % of its final value 50 us after every
  return.
- The class-AB sink reaches 18 uA to 26 uA on a released 100 uA load, not
  the 30 uA planned, so VREF rises 103 mV to 120 mV for about
  1 us on the release (load_step, CI run of commit d032c64).
- The output noise is 255 uV rms from 10 Hz to 10 MHz (curves run of commit
  d70d2d0, extracted core and ladder, schematic bias, buffer and
  comparator). No row sets it.
- The mismatch sigma of the untrimmed level is 10.06 mV from ten samples and
  8.76 mV from thirty (rows vref_untrimmed_sigma and vref_untrimmed_sigma_30
  of the CI run of commit d032c64, all five blocks extracted), above the plan's
  budget of 1 % of VCORE (6 mV at VREF). Every sample still trims to
  597.7 mV to 601.7 mV within 1 LSB. At sf with high resistors the
  untrimmed part sits at 577.30 mV, and the top code leaves 21.97 mV, or
  2.5 sigma of the thirty-sample figure, above 600 mV for a low part
  (untrimmed at the crossing sf_high_rc, ``signoff sim
  crossings/stavra_crossings.toml untrimmed --corner sf_high_rc`` on commit
  d032c64, all five blocks extracted).
- The untrimmed and wake benches run ss_cold and ff_hot at -20 C and 85 C,
  so their code-16 levels (605.97 mV and 603.10 mV, signoff sim runs of the
  untrimmed bench on commit 5873caa, all five blocks extracted) differ from
  the trim bench's, which runs at 27 C.
- The model leaves out the start-up bump during the ramp, follows the load
  step's drop and settling but not its ringing, and restarts with
  BIAS_DELAY after any dip below RESTART_LEVEL (1.2 V), although the bias
  may keep running lower than that. It wakes about 10 us before the whole
  circuit at tt (VREF at half its level 9.6 us against 19.5 us after EN
  rises, wake bench of the curves run of commit d032c64), because
  WAKE_DELAY is fitted on the bias and buffer alone (signoff/pending).
