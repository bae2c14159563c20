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

Each figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. The core and the ladder are
drawn, and every bench that holds them simulates the layout as extracted by
Magic with capacitance only. The bias, buffer and comparator are schematics.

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
     - 0 to 100 uA sourced, 1 pF to 20 pF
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
     - 20
     - pF
   * - CLK in test mode
     -
     - 100
     - kHz

@ELECTRICAL@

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
without a clock. RST_N low does the same and abandons a search.

Curves
------

.. figure:: stavra_vref_temp.png

   Trimmed VREF against temperature at the three corners, transistors
   (points) and model (dashed) from the model bench, each searched at 27 C.
   ``signoff sim doc/curves/stavra_curves.toml model --corner
   tt,ss_cold,ff_hot`` on commit 02bc914, extracted core and ladder.

.. figure:: stavra_vref_supply.png

   Trimmed VREF against supply from 1.6 V to 2.0 V at each corner's process
   and temperature. ``supply`` bench of the same configuration, commit
   02bc914, extracted core and ladder.

.. figure:: stavra_trim_transfer.png

   VREF at each of the 32 codes at tt, 27 C, in normal mode.
   ``trim_transfer`` bench, commit 02bc914, extracted core and ladder.

.. figure:: stavra_startup.png

   VDD, VREF and the model's VREF for a 10 us supply ramp from 0 V, 10 pF
   load, mid code. ``startup`` and ``model`` benches, commit 02bc914,
   extracted core and ladder.

.. figure:: stavra_buffer_loop.png

   Buffer loop gain and phase at the load of lowest phase margin at each
   corner (20 pF, no load current). ``stability`` bench over 0, 10 and
   100 uA and 1 pF and 20 pF, commit 02bc914, schematic bias and buffer.

.. figure:: stavra_psrr.png

   Supply rejection at VREF from 10 Hz to 10 MHz in normal mode at the
   trimmed code with 10 pF. ``psrr_ac`` bench, commit 02bc914, extracted core
   and ladder.

.. figure:: stavra_noise.png

   Output noise density at VREF at tt in normal mode, from .noise.
   ``noise`` bench, commit 02bc914, extracted core and ladder.

@CURVE_FIGURES@

Layout
------

.. figure:: stavra_core_layout.png

   stavra_core, @CORE_SIZE@.

.. figure:: stavra_ladder_layout.png

   stavra_ladder, 282.4 um x 101.8 um, 28,753 um2.

@MODEL@
