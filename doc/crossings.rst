Crossing runs
=============

We ran each block's shortest bench once, outside CI, at the crossings of
process, supply, temperature and passives that the specification's ranges
allow, and the start-up bench at the shortest and longest supply ramps.
Nothing stopped working and no row was missed, so no block was mended and no
crossing became a row of its own.

The crossing corners are in crossings/stavra_crossings.toml, and `make
crossings` (crossings/run.sh) runs every case below into build/crossings. The
runs were made on commit a8eaabf, whose cells and benches are the ones
committed here. The core and the ladder are the extracted layouts in every run,
with the core's reference, MH and ML feeds and A1 loads n3 and n4 drawn as
common-centroid halves, and the bias, buffer and comparator are schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.6 V
     - -20 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.6 V
     - 85 C
     - typical
   * - ff_hot_high_rc
     - ff
     - 2.0 V
     - 85 C
     - high
   * - ss_hot_high_vdd
     - ss
     - 2.0 V
     - 85 C
     - typical
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

Blocks
------

Command: ``signoff sim crossings/stavra_crossings.toml BENCH --corner
ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc,ss_hot_high_vdd,sf,fs -j 2``,
and for stability also ``--at iload=0,10u,100u --at cload=1p,20p``. The
buffer's margin is the worst of the six loads. trim runs the whole circuit
with the search at the corner's own temperature, not at 27 C as its rows do.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - limit
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
     - ss_hot_high_vdd
     - sf
     - fs
   * - start time, us (bias_start)
     - 50
     - 1.75
     - 1.41
     - 1.37
     - 1.42
     - 1.43
     - 1.46
   * - start-up branch share, % (bias_start)
     -
     - 1.5e-7
     - 5.3e-4
     - 7.5e-4
     - 2.0e-4
     - 4.5e-5
     - 4.7e-6
   * - VX tempco, ppm/C (core_alone)
     - 200
     - 43.4
     - 27.9
     - 43.8
     - 22.1
     - 26.2
     - 23.5
   * - VX at 27 C, mV (core_alone)
     -
     - 869.0
     - 832.4
     - 824.2
     - 858.0
     - 820.0
     - 870.3
   * - A1 phase margin, deg (core_loop)
     - 50
     - 59.1
     - 59.7
     - 62.3
     - 58.8
     - 61.0
     - 60.9
   * - ladder step error, LSB (ladder_alone)
     - 1
     - 1.3e-4
     - 1.2e-4
     - 2.2e-4
     - 1.9e-4
     - 2.0e-4
     - 1.9e-4
   * - buffer phase margin, worst load, deg (stability)
     - 50
     - 70.4
     - 73.4
     - 76.0
     - 73.7
     - 73.5
     - 71.8
   * - DC PSRR, dB (psrr)
     - 26
     - 60.4
     - 59.6
     - 60.1
     - 61.2
     - 60.2
     - 61.3
   * - VREF after the search, mV (trim)
     - 594 to 606
     - 599.63
     - 599.39
     - 601.72
     - 599.27
     - 601.51
     - 600.12
   * - found code (best code) (trim)
     - 1 LSB
     - 10 (10)
     - 18 (18)
     - 21 (20)
     - 12 (12)
     - 22 (21)
     - 10 (10)
   * - untrimmed VREF at code 16, mV (trim)
     -
     - 618.77
     - 593.28
     - 586.60
     - 611.88
     - 583.47
     - 619.27

The search lands one code above the best one at sf and at ff_hot_high_rc,
which the 1 LSB row allows. At sf code 22 gives 601.51 mV, and with a step
near 3.0 mV code 21 lies near 598.5 mV, so 600 mV falls within about
0.01 mV of the half tap that the comparator judges and either code is as
good. At ff_hot_high_rc code 21 gives 601.72 mV and code 20 lies near
598.7 mV, so the half tap is about 0.2 mV above 600 mV, yet the comparator
judged it below. Both codes are inside 594 mV to 606 mV there. In the
earlier runs on commit 1bcea14, with single mirror units in the core, the
search at ff_hot_high_rc found code 20 (598.93 mV) and the VX tempco at fs
was 35.7 ppm/C.

Start-up ramps
--------------

Command: ``signoff sim signoff/stavra.toml startup --corner tt,ss_cold,ff_hot
-j 2 --at t_ramp=1u`` and the same with ``t_ramp=1m``. The error is taken
50 us after the end of the ramp and the overshoot is the peak of VREF over
the whole run, both against the final VREF at mid code.

.. list-table::
   :header-rows: 1

   * - ramp
     - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - 1 us
     - overshoot, %
     - 5
     - 3.3e-5
     - 0
     - 1.7e-5
   * - 1 us
     - error 50 us after the ramp, %
     - 1
     - 0
     - 0
     - 5.0e-5
   * - 1 ms
     - overshoot, %
     - 5
     - 0.32
     - 0.44
     - 0.27
   * - 1 ms
     - error 50 us after the ramp, %
     - 1
     - 0
     - 0
     - 0

TEST phase of the search
------------------------

Review finding R27 showed that a trim bench reading the search at fixed times
misreads the code when TEST rises on a CLK edge, because the synchroniser then
may pass TEST one period earlier. The trim bench now times the decisions from
the rise of COMP_EN and the shift-out from the rise of DONE, as a tester does.
We ran it with TEST rising at four phases of CLK, whose rising edges fall on
multiples of 10 us, so t_test = 580u lands on an edge. Command: ``signoff sim
signoff/stavra.toml trim --corner tt,ss_cold,ff_hot -j 2 --samples 0 --at
t_test=580u,582.5u,585u,587u``. The core and the ladder are the extracted
layouts, and the bias, buffer and comparator are schematics.

We ran it twice. On commit 05bf56f TEST entered the synchroniser's data input.
On commit 33806fa TEST low clears the synchroniser at once, and its release
falls on the same edge as the clock in the 580u run. The found code (best code
in brackets) and the rise of COMP_EN were the same at the three corners.

.. list-table::
   :header-rows: 1

   * - commit
     - t_test
     - COMP_EN rises
     - tt
     - ss_cold
     - ff_hot
   * - 05bf56f
     - 580 us (CLK edge)
     - 600 us
     - 16 (16)
     - 15 (15)
     - 16 (16)
   * - 05bf56f
     - 582.5 us, 585 us, 587 us
     - 610 us
     - 16 (16)
     - 15 (15)
     - 16 (16)
   * - 33806fa
     - 580 us (CLK edge)
     - 610 us
     - 16 (16)
     - 15 (15)
     - 16 (16)
   * - 33806fa
     - 582.5 us, 585 us, 587 us
     - 610 us
     - 16 (16)
     - 15 (15)
     - 16 (16)

On the earlier commit the edge started the search one period early at every
corner, which is the case of R27, and on the later one the edge lost the race
to the clear. Both latencies read the best code. VREF after the search is the
same at every phase and on both commits (601.38 mV, 600.76 mV and 600.49 mV).

Highest forced level
--------------------

Review finding R8 asks for the input pairs at their least headroom: slow and
cold, with VFORCE and the taps at their highest. The trim bench sweeps every
code in normal mode, so the buffer drives the top tap, and the search then
runs with VFORCE at 650 mV. Command: ``signoff sim
crossings/stavra_crossings.toml trim --corner ss_cold_low_rc,ss_cold_high_rc
-j 2 --at vforce=0.65``, where ss_cold_high_rc is ss, 1.6 V, -20 C with high
resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low_rc
     - ss_cold_high_rc
   * - VREF at code 31, mV
     - 666.61
     - 652.82
   * - VREF after the search, mV
     - 650.66
     - 649.70
   * - found code (best code)
     - 26 (26)
     - 30 (30)

Both searches land on the best code, and the buffer follows the top tap at
both resistor corners. With high resistors the top tap is 652.8 mV, so 650 mV
is close to the highest level that the search can reach there.

Model at the crossings
----------------------

The model bench fitted the model and compared it with the transistors at the
six crossings (``signoff sim crossings/stavra_crossings.toml model --corner
ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc,ss_hot_high_vdd,sf,fs -j 6`` on
commit d032c64, all five blocks extracted, at the lowest priority beside a
CI run). A first run on the same commit stopped at signoff's 30 minutes at
every crossing, because the crossing configuration lacked the model bench's
90-minute time-out (Design failures, section Model of every mode).

.. list-table::
   :header-rows: 1

   * - crossing
     - searched code
     - model_agreement, mV
     - model_supply_step, mV
     - load step, mV (printed)
     - lag on the monitor's return, us
     - lag on EN rising, us
     - VDD_STOP, V
     - VDD_START, V
   * - ss_cold_low_rc
     - 10
     - 0.164
     - 0.493
     - 72.5
     - 0.07
     - -0.28
     - 1.4550
     - 1.5010
   * - ff_hot_low_vdd
     - 19
     - 0.126
     - 0.331
     - 112.1
     - 0.19
     - 0.06
     - 1.3965
     - 1.4425
   * - ff_hot_high_rc
     - 20
     - 0.102
     - 0.427
     - 117.9
     - 0.25
     - 0.27
     - 1.3785
     - 1.4274
   * - ss_hot_high_vdd
     - 13
     - 0.121
     - 0.440
     - 103.8
     - 0.15
     - -0.07
     - 1.4366
     - 1.4849
   * - sf
     - 21
     - 0.119
     - 0.514
     - 95.2
     - 0.20
     - -0.23
     - 1.3663
     - 1.4203
   * - fs
     - 10
     - 0.133
     - 0.465
     - 103.7
     - 0.16
     - -0.04
     - 1.4575
     - 1.5025

model_agreement and model_supply_step stay under their 2 mV at every
crossing. The load-step figure is printed, not a row: the
transistors ring after the 100 ns edge, which the model's first-order term
does not follow. The EN lag compares the model with the bias and buffer run
that fits it, not with the whole circuit (Stavra datasheet, section Limits of
this release).
