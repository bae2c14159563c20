Design failures
===============

Each failure met while building the circuit and its layout, with its cause,
its fix and the number of attempts it took, at the corner named. Runs made in
scratch decks are not repeatable from the repository and are marked so.

Which netlist a figure comes from follows the circuit of the day its entry was
written, read from this file's history against the commits that drew each
block:

- Bias, Core, Buffer and comparator, and Whole circuit and benches: schematic
  runs of every block, except the untrimmed mismatch sigma of 8.99 mV, the
  three entries on the buffer's output hold and the three on scratch copies
  and ladder_alone, which ran with the core and ladder extracted.
- Model and planted faults, Curves and flow, Supply and load edges, and Power-down,
  wake and supply monitor: the core and ladder extracted, the bias, buffer and
  comparator schematics.
- Layout: the block that an entry names is extracted. The core and ladder
  entries ran with the other three blocks as schematics, the bias and
  comparator entries with the buffer a schematic, and the buffer entries with
  all five blocks extracted.
- Model of every mode: all five blocks extracted.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - Bias current moved 8 %/V at tt and 10 %/V at ss_cold (scratch)
     - The VDS of the PMOS mirror followed VDD.
     - PMOS cascodes, with VCP made from a copy gated by VCN so that start-up
       cannot deadlock.
     - 1
   * - NMOS cascode bias too low, XN1 in triode (23 %/V, scratch)
     - The quarter-current VCN diode (W=0.5, L=2) sat at the unit's own VGS.
       L=27 was refused by ngspice, because the model bins stop at L=20.
     - Two W=0.6, L=20 devices in series.
     - 3
   * - False operating point, VCP at 0.18 V (scratch)
     - nfet_01v8 at W=0.42 with L from 8 um to 20 um fails a DC sweep at ss,
       -20 C.
     - W=0.6.
     - 1
   * - VCP too low at ss_cold (scratch)
     - pfet_01v8_lvt at W=0.42, L=14 needs 0.99 V of VSG from narrow-width
       effect.
     - W=1, L=16.
     - 1
   * - bias_start began with VGP kicked to 2.7 V
     - uic left the model's internal nodes at 0 V.
     - .ic without uic.
     - 1
   * - bias_start load current alternated between 0.26 uA and 0.75 uA
     - Trapezoidal ringing on the diode loads.
     - method=gear in the bench.
     - 1
   * - At ff, 2.0 V, 27 C, VREF sat near VDD for 370 us after a 10 us supply
       ramp, so the normal-mode sweep named code 27 as best, 11 codes from
       the searched code 16 (whole signoff run on the circuit before commit
       c5fd3d8, trim at ff_hot)
     - The ramp coupled VGN up to 0.47 V while VCN, VGP and VCP held every
       cascode off. XSC, gated by VGN alone, sank more than the pull-up stack,
       so the start-up switch turned off with no current in the loop.
     - XSC senses through a cascode gated by VCN, so it conducts only once
       the loop's cascode bias is up. Checked with a scratch copy of the
       startup deck at ff, tt and ss, -20 C, 27 C and 85 C, 1.6 V and 2.0 V,
       and with 1 us and 200 us ramps at three of those points.
     - 1
   * - Start time read 0.0002 us
     - The first sample above 90 % was the charging spike at t = 0.
     - The start time is the last sample below 90 % of the settled current.
     - 1

Core
----

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - VX tempco 195 ppm/C at tt with the real bias, 20 ppm/C with an ideal
       current (scratch)
     - The beta multiplier's current rises with temperature and VX follows
       the absolute current.
     - R2/R1 from 18/15 to 18/20 (13/15 and 14/15 gave 53 and 60 ppm/C at the
       worst corner).
     - 3
   * - Mismatch sigma of VX 9.2 mV (scratch, tt_mm, 40 seeds)
     - pfet_01v8_lvt has a large A_VT, the NMOS load was in weak inversion and
       the mirrors were small.
     - Larger pair, 4/8 load devices and 4/16 mirror units. The core's own
       part is now 3.3 mV.
     - 4
   * - Untrimmed VREF mismatch sigma 8.99 mV over 30 samples at tt on the
       extracted core and ladder, above the plan's 6 mV (1 % of VCORE)
       budget (signoff sim trim, 30 samples, commit 654413b)
     - Not yet split by contributor. The schematics gave 5.54 mV over 10
       samples, and the extraction has the same devices and sizes.
     - None yet. Every sample still trims to within 597.1 mV to 602.6 mV and
       1 LSB, and a part 3 sigma low at sf keeps about 1 mV of trim range.
       After the mirror's reference and feeds were split into halves, the
       CI run of commit a8eaabf gave 6.56 mV over its ten samples, which ten
       samples cannot tell from 8.99 mV.
     - 0
   * - Loop gain 5 dB and tempco 157 ppm/C at ff_hot (scratch)
     - A 1/16 load needed 0.78 V of VGS against a tail at 0.81 V, which
       starved the input pair.
     - 4/8 load, which leaves 0.18 V at ff_hot.
     - 1

Buffer and comparator
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - VREF followed VDD at power-up, to 1.41 V at tt, 1.10 V at ss_cold and
       1.56 V at ff_hot with a 10 us ramp, and to 0.86 V at tt with a 1 ms
       ramp (review finding R11, startup bench with overshoot_pct)
     - XPO was fully on while the buffer's bias was zero, so VREF followed
       VDD until the bias came up and then slewed down on the 3 uA sink.
     - XPH holds X1 at VDD until a unit copy of the bias current has charged
       0.2 pF on HOLD, and XNH holds VREF low over the same time. Worst
       overshoot 0.45 % (ss_cold, 1 ms ramp).
     - 1
   * - With X1 held alone, VREF still reached 700 mV (15.6 %) at ss_cold with
       a 10 us ramp (scratch)
     - X1 rising with VDD lifts VREF through the Miller capacitor, about 0.42
       of the step against 10 pF.
     - XNH clamps VREF, driven by HOLD_B.
     - 1
   * - The hold switch moved VREF by -3.8 mV and PSRR by 0.9 dB at ff_hot, or
       released X1 too early in a 1 us ramp (5.6 % and 131 % overshoot at
       ff_hot) (scratch)
     - An lvt XPH (w=4 l=0.5) leaks 63 nA into X1 at ff_hot, and a long, narrow
       lvt device is too slow to pull X1 to VDD.
     - pfet_01v8 at w=1 l=0.5, which leaks femtoamps and keeps X1 within
       21 mV of VDD at release. Phase margin moves by 0.003 degrees.
     - 6
   * - Buffer offset 35 mV at ff_hot (scratch)
     - The output PMOS (W=60, L=0.5) sat at 81 mV of VSG with 3 uA and pushed
       the load mirror into triode.
     - Output device sized against the mirror.
     - 2
   * - Buffer phase margin 57 degrees at ff_hot, 0 uA, 20 pF
     - The second pole sat near 330 kHz and a nulling resistor under 1/gm2
       left a right-half-plane zero. A larger resistor cut the gain margin at
       100 uA, 1 pF, and at 60 kOhm the loop oscillated.
     - 56 kOhm source degeneration halves gm1, so Cc falls from 14.5 pF to
       7.3 pF with Rz = 40 kOhm. Worst margin now 70 degrees.
     - 4
   * - Buffer load regulation -6 mV to -14 mV at 100 uA (scratch)
     - The degenerated first stage had too little gain with a simple PMOS
       mirror.
     - Cascoded load mirror, at 0.5 uA more bias current.
     - 2
   * - Comparator decided wrong and kicked VREF by 2.5 mV (scratch)
     - The latch loaded the preamplifier directly, and unequal SR-gate loads
       gave it a systematic offset above its input.
     - Second gain stage before the latch, balanced inverter loads, NAND SR
       latch.
     - 2
   * - Comparator disabled current 300 nA at ff_hot (scratch)
     - pfet_01v8 at L=0.15 leaks 54 nA/um at 85 C.
     - L=0.35 on every pfet_01v8 of the comparator.
     - 1
   * - Comparator current 40 % low at ss_cold (scratch)
     - A pfet_01v8 switch in the IB line barely conducts with its source at
       VDD - VSG.
     - nfet_01v8_lvt switch gated by EN.
     - 1
   * - Decision delay 256 ns at ss_cold (scratch)
     - pfet_01v8 latch inputs were nearly off.
     - pfet_01v8_lvt latch inputs, 2.9 ns.
     - 1

Whole circuit and benches
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - The search ran one period early and SDO read 00000 while CODE held
       10000
     - The adc_bridge reports an unknown between its two thresholds, and
       Icarus counts 0 to x and x to 1 as two rising edges, so the TEST
       synchroniser and every trial took half their time.
     - One threshold at VDD/2 on every logic input bridge.
     - 1
   * - trim and the tempco search stopped on a control-language error
     - ngspice reads > and < in a control expression as redirection.
     - gt and lt.
     - 1
   * - psrr stopped with "no assignment found"
     - alter needs "dc =", and a vector made after one operating point is not
       seen after the next, because it belongs to that analysis' plot.
     - alter ... dc = with the values carried in shell variables.
     - 2
   * - In a clean clone under a path with capitals the tempco search read
       code 0 and the row still printed a tempco (25.09 ppm/C at tt), from the
       untrimmed part
     - ngspice lower-cases the path in d_cosim's sim_args, so Icarus could not
       open the compiled RTL when the clone's path had capitals; ngspice still
       exited 0 and SDO read 00000.
     - benches/circuit/tempco.py copies the compiled RTL into its run folder and names
       it relative, fails on "Unable to open", and fails unless DONE ended
       high. Checked with a copy of the tree under a folder whose name has
       capitals: code 16, 25.08 ppm/C at tt.
     - 1
   * - The ladder was built for VX = 1.10 V, and VX is 845 mV
     - The core's slope cancellation with a = 1.9 lands lower than the plan's
       estimate.
     - Top resistor recounted from 145 to 63 units, VCORE = 0.769 VX.
     - 1
   * - Scratch copies of the signoff decks, run by hand, stopped on BSIM4's
       "Pclm is not positive"
     - ngspice read the kit's models without the compatibility settings that
       signoff gives it.
     - A local .spiceinit with ngbehavior=hsa and ng_nomodcheck beside the
       scratch decks.
     - 3
   * - ladder_alone lost its loop counter after the first code
     - Each op makes a new plot, and a vector belongs to its plot.
     - The loop runs on a shell variable.
     - 1
   * - ladder_alone tap voltages were rounded to 1 uV
     - echo prints six digits.
     - The taps are printed with numdgt set to 9.
     - 1

Model and planted faults
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - The model's start-up fit gave a start supply of 0.42 V and a negative
       bias delay at tt
     - Early in the ramp, before the hold stage can act, VREF of the bias and
       buffer follows part of the supply to about 0.18 V, and the first 10 %
       crossing caught that bump.
     - The fit takes the last crossings of 10 %, 20 %, 80 %, 90 % and 99 %.
       The start supply became 1.41 V and the delay 5.5 us at tt.
     - 1
   * - The resistor fault, drawn as a one-letter slip in the R1 and R2 order
       of the core layout (BA to AA, then BA to DA), was not a clean wrong
       size
     - The string joins alternate ends by each unit's place in its string, so
       a string with an odd count ends on the wrong side and leaves a unit
       hanging. LVS saw 4 or 5 resistors against 3.
     - Dropped as a fault. It also showed that LVS compares the merged length
       of series resistors (L = 1500 against 1350), so a layout slip in R1 or
       R2 is the layout's to catch.
     - 2
   * - The resistor fault with R1 and R2 counts swapped (18 and 20) in both
       schematic and layout failed no row
     - b rose only from 0.90 to 1.11. tempco read 116 ppm/C to 166 ppm/C,
       under 200 ppm/C, and the search still reached code 2.
     - R2 entered and drawn with 8 units (b = 0.4). LVS and DRC pass, VX at
       27 C falls from 845.3 mV to 697.1 mV at tt with its slope from -10 to
       -320 uV/C, and tempco reads 421 ppm/C to 470 ppm/C.
     - 2
   * - The first clean-clone CI run after the common-centroid core was merged
       ended SIGNOFF FAIL on faults, because the resistor fault's patch did
       not apply
     - Its layout hunk had been made against the core layout before the
       merge, and the dry run of the patch had been made on a clone that did
       not yet hold the merge.
     - The patch was made again against the merged layout. With it LVS
       passes and tempco reads 454 ppm/C at tt.
     - 1

Curves and flow
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - The noise bench stopped before its analysis, then saved no noise data
     - .noise needs an input source with an AC value, and a save of v(vref)
       leaves the noise vectors out.
     - ac 1 on the supply source and no save line.
     - 2
   * - No noise by device
     - ngspice writes the contributions only with one summary point a decade,
       into the noise2 plot.
     - noise ... 1 and print all of that plot, read by read_noise_totals.
     - 1
   * - The PSRR measure at 10 MHz failed out of its interval
     - The last point of the sweep lands a rounding error short of 10 MHz.
     - The deck takes the last point by its index.
     - 1
   * - The 32 levels of trim_transfer reached signoff as no figures
     - The names were echoed with quotes in them.
     - Names vref_mv_code0 to vref_mv_code31.
     - 1
   * - The flow's equivalence proof could not find the netlist module, then
       found a mismatch at cycle 7
     - Flattening dropped the netlist module, and with one reset cycle the
       registers behind the reset synchroniser started from different free
       states on the two sides.
     - The netlist is read before the RTL, and the proof holds two reset
       cycles, starts from zero and skips them.
     - 3

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - stavra_core: 21 Magic LU.2 errors
     - The middle of ML's 50 um fingers lay more than 15 um from a tap.
     - A substrate tap column at each end of the ML row.
     - 1
   * - stavra_core: mcon and li spacing errors (ct.2, mcon.2, then li.3)
     - The new tap columns started inside the bus tap strip, and then left a
       0.14 um gap in li beside it.
     - The columns start at the strip's edge, with their li run into the
       strip's.
     - 2
   * - stavra_core: the MH and ML feeds (xph, xpl) were not common-centroid
       with each other (mirror row D O O O T H R L T O O O D), and the A1
       loads n3 and n4 sat side by side
     - Each feed, the reference and each load was a single unit, and a single
       unit cannot share a centroid with another. Six m2 tracks at 0.6 um do
       not fit over the contacts of a 2 um half.
     - The reference and both feeds as two 2/16 halves each (H L R R L H),
       and the loads as two 2/8 halves each (n3 n4 n4 n3). The nets of the
       halves take the inner tracks of their row at 0.55 um, which a 2 um
       device reaches, and a first-metal strap takes each half's gate out to
       the row's gate track. The tail and output source units now run about
       5 % low, from the halves' narrower width.
     - 1
   * - stavra_ladder: LVS found 149 nets in the layout against 144
     - The PMOS gate tracks of CODE0 to CODE4 were not joined to their NMOS
       gate tracks. Only HALF had its join.
     - Five metal2 joins at the left end of the tree.
     - 1
   * - stavra_comparator: Magic DRC errors on m1, m2 and m3 spacing and LU.3
     - S/D via pads sat too close to the gate contacts of the 0.42 um and
       0.5 um devices, the NREF S/D track of the tail row ran 0.135 um from
       its gate track, and the 30 um pair units had p-diffusion more than
       15 um from an n-tap.
     - Vias moved clear of the gates, the tail row's tracks at +-0.27 um and
       +-0.81 um with 0.42 um risers, and an n-tap column between every two
       pair units.
     - 1
   * - stavra_comparator: an m2 notch between two NREF vias on one riser
     - Two levels of the same net close together on a riser.
     - m2 filled between close levels of the same net. DRC clean at the
       third attempt, LVS clean at the first.
     - 2
   * - stavra_comparator: the dummy load resistors had one end floating in
       the extracted netlist (LVS drops dummies, so it passed)
     - Their straps stopped 0.5 um short of the top head.
     - Straps run to the head.
     - 1
   * - stavra_bias: bias_start found no vector for the start-up switch's
       drain current on the extracted bias
     - signoff's extraction numbers the devices afresh, so XSW lost its name.
       A gate-attribute label did not reach the extracted netlist, and a
       netlist extracted by the layout script itself kept the name but left
       the block off signoff's own extraction.
     - bias_start reads VSTART_OFF, a labelled net, in place of the switch's
       current, and the bias is judged on signoff's extraction. bias_startup
       1.42 us, 4.31 us and 0.79 us at tt, ss_cold and ff_hot (signoff sim
       of commit 40e5816).
     - 5
   * - stavra_bias: supply_step at tt rose from 2.31 mV on the schematic to
       3.61 mV with the first layout (limit 6 mV), and supply_step_tap from
       1.89 mV to above its stretch limit of 2 mV
     - Bias lines coupled 15 fF to 22 fF to the other rail, mostly through a
       bus in alphabetical order. Scratch netlists with one group of
       couplings removed gave 2.96 mV, 3.15 mV and 3.09 mV.
     - Bus ordered by the rail each line follows, a first-metal VDD plane
       under the PMOS lines, source and drain tracks ordered by rail, rows
       aligned on their risers and a VDD shield under the PMOS gate tracks:
       3.01 mV, 3.19 mV, 3.08 mV and then 2.81 mV. supply_step_tap stayed at
       2.05 mV (tt) and 2.18 mV (ss_cold) against its 2 mV stretch limit.
       VGP keeps about 15 fF to VSS; without it, in a scratch netlist, tt gave
       1.91 mV.
     - 5
   * - stavra_buffer: every stability run failed with "loop gain never
       falls through 0 dB" and singular-matrix warnings
     - The straps of the monitor string's dummy resistors formed nets of
       their own, which floated.
     - The dummies are strapped onto the string ends next to them.
     - 1
   * - stavra_buffer: startup at ss_cold 9.06 % against 1 % with the first
       layout, VREF rising about 20 us later than on the schematic
     - Wire on the monitor's slow nodes (RVS, VDD_OK) delayed VDD_OK.
     - Those nodes linked row to row off the bus: 0.20 %, and 0.097 % with
       the final layout.
     - 2
   * - stavra_buffer: monitor_hysteresis at tt, code 16, 176.3 mV with the
       first layout against 20 mV to 60 mV (39.9 mV on the schematic with
       the wire loads removed)
     - 15 fF to 60 fF of wire on CA, CB, NOK and VDD_OK, which 26 nA to
       52 nA drive. The delay of the comparator and the output gate on the
       10 mV/us ramp grew from 0.7 us and 1.9 us (falling and rising supply)
       to 2.5 us and 5.1 us. Copies of the extracted deck with the wire on
       CA, CB and NOK removed gave about 55 mV.
     - Layout: comparator nodes linked row to row off the bus (120.0 mV), one
       riser per net and the STOP inverter beside the gate (105.2 mV), the
       comparator and output gate in two short rows of their own (94.4 mV).
       Circuit: XMTL, XMN2 and XMOS four times wider, about 0.2 uA of tail,
       0.1 uA of NOK sink and 0.2 uA of pull-up: 49.0 mV at tt (42.4 mV to
       54.7 mV over the corners, signoff sim runs of the buffer's branch).
       Three times wider gave 56.7 mV, too close to the limit.
     - 5
   * - stavra_bias: the start-up fault's layout stopped building, and Magic
       exited with status 0, so make kept the old GDS and the fault failed
       the extraction match instead of the bench
     - The gate-track order check raised an error for a net that the patched
       row no longer had.
     - The order takes only the nets that a row has. bias_startup_wrong_gate
       then gave 100 us at tt, and bias_pullup_no_en 108 nA.
     - 1
   * - The clean-clone CI run of commit a5cbbf8 found no 0 dB crossing in
       buffer_pm, buffer_pm_bypass and buffer_gain_margin at ss_cold, and
       printed psrr_worst 50.5 dB and trim_range_up -599.9 mV there
     - ngspice's DC iterations failed at ss_cold, and its default fallback,
       10 us of transient, stopped before the monitor's delayed check (13 nA
       into 80 fF) had charged RVS, so the buffer sat held off. The schematic
       buffer with the wider monitor does the same. At the bottom code of
       untrimmed the DC iterations converged with the buffer held.
     - stability and psrr_ac take their operating point from 200 us of
       transient after a 20 us supply ramp (optran with the DC iterations
       skipped, because gmin stepping ended in a state with 27 dB of loop
       gain when tried first), and untrimmed reads its corner levels on a
       power-up: buffer_pm 88.9 deg to 95.7 deg at ss_cold (1 pF and 100 pF,
       no load), psrr_worst 23.4 dB, trim_range_up 52.9 mV, and at tt the same
       figures as before (signoff sim runs). A nodeset on RVS, RVD and VDD_OK
       did not steer the DC iterations.
     - 3
   * - From commit 5873caa the 10 uA and 100 uA cases of stability ran with
       no load current, so buffer_pm, buffer_pm_bypass and
       buffer_gain_margin read the unloaded buffer at every load (the CI run
       of d032c64 among them). Found when a copy of psrr_ac with a 100 uA
       current source read the same rejection as with none.
     - ngspice 45's optran leaves out an independent current source that has
       a DC value alone; voltage sources and a current source with a PWL are
       kept (scratch check deck: 1 V behind 1 kOhm into 100 uA reads 1.0 V after
       optran and op, 0.9 V with the PWL).
     - ILOAD has a flat PWL as well. At tt, extracted bias and buffer:
       buffer_pm 93.9 deg to 98.3 deg, buffer_pm_bypass 87.3 deg to
       97.5 deg, buffer_gain_margin 16.2 dB at 20 pF and 100 uA against
       22.6 dB unloaded (``signoff sim signoff/stavra.toml stability --corner
       tt`` on the fixed deck).
     - 1

Supply and load edges
---------------------

The benches supply_step, load_step, brownout and psrr_ac and the 100 pF cases
of stability were first run on the circuit of commit d85e8b5, the signed-off
first release, with ``signoff sim signoff/stavra.toml BENCH --corner
tt,ss_cold,ff_hot``. The core and ladder are the extracted layouts there, and
the bias, buffer and comparator are schematics. That is attempt 1 of each row
below. Attempt 2, the first output stage merged with the bias and ladder
supply paths, met every one of them at every corner (supply_step 1.6 mV to
2.0 mV, load_step_settle 1.0 us to 1.5 us, brownout_overshoot at most 2.3 %,
psrr_worst 30.5 dB to 32.6 dB). Attempt 3 is the circuit of the README's
results: the second output stage, and the ladder without its VCORE
capacitor.

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - supply_step: VREF moved 111.8 mV and 121.3 mV at tt (20 pF, 1 pF),
       119.3 mV and 131.8 mV at ss_cold, 105.8 mV and 109.6 mV at ff_hot,
       against at most 6 mV
     - XCC1 to XCC4 hold X1 to VREF, so the output device's VSG takes the
       whole step, and 2 uA moves X1 back at about 0.27 V/us.
     - See the attempts that follow.
     - 1
   * - load_step_settle: 7.2 us at tt, 8.9 us at ss_cold and 5.1 us at
       ff_hot with 20 pF, 5.0 us, 6.2 us and 3.9 us with 1 pF, against at
       most 5 us. VREF fell 307 mV to 369 mV on the step and rose 271 mV to
       386 mV on the release.
     - The Miller capacitor holds X1 to VREF, so VREF must move by the
       output device's change of VSG, and the 3 uA class-A sink discharges a
       released load at 0.15 V/us with 20 pF.
     - See the attempts that follow.
     - 1
   * - brownout_overshoot: VREF peaked 43.3 % and 59.6 % above its final
       level at tt after dips to 0.5 V and 1.2 V, 15.9 % and 42.5 % at
       ss_cold, 61.9 % and 71.4 % at ff_hot, against at most 5 %
     - HOLD has no discharge path, so XCH keeps it high through a dip and XPH
       no longer holds the output device off when VDD returns. The 1.2 V dip
       leaves the bias running, so its return edge is a supply step.
     - See the attempts that follow.
     - 1
   * - psrr_worst: 1.0 dB and 1.2 dB at tt (20 pF, 1 pF), 0.8 dB and 1.3 dB
       at ss_cold, 1.1 dB and 1.0 dB at ff_hot, against at least 20 dB
     - Above the buffer's unity-gain frequency the supply reaches VREF
       through the Miller capacitor's hold on X1.
     - See the attempts that follow.
     - 1
   * - buffer_pm_bypass: 40.1 deg at tt, 42.9 deg at ss_cold and 38.1 deg
       at ff_hot with 100 pF and no load, against at least 45 deg
     - The output pole at 3 uA and 100 pF falls near the unity-gain
       frequency of the Miller loop.
     - See the attempts that follow.
     - 1
   * - Indirect compensation with the plan's damping of X1 (19 kOhm and
       1 pF to VDD): a released load at ss_cold with 20 pF settled in 4.1 us
       to 4.7 us (scratch decks of bias and buffer)
     - The extra capacitance on X1 slows the output device's gate. With no
       damping at all the gain margin was 4.1 dB at ss_cold and a load step
       rang for 20 us.
     - 38 kOhm and 0.3 pF, 1.3 us, gain margin at least 14.5 dB.
     - 4
   * - Class-AB sink driven from X1 through a capacitor: load-on settling
       3.7 us to 4.5 us, about 1.8 mV added to the supply step, 1.46 V of
       release overshoot at 1 pF and 12 dB of gain margin (scratch decks)
     - X1's DC level moves with the load, so the sink's gate recovered
       slowly after a step and dragged X1 with it, and X1 follows VDD.
     - The sink's gate NAB takes its AC drive from FR, whose level depends
       neither on the load nor on VDD, with its DC from NBIAS through
       2 MOhm. The sink then peaks at 10 uA to 16 uA, not the 30 uA the plan
       asks for.
     - 6
   * - Overshoot after a dip to 0.5 V stayed high with a hold discharge
       alone (scratch decks)
     - HOLD already followed VDD down through XPS conducting in reverse. On
       the return XPH was too weak with HOLD at 0.5 V, and XPS, driven by
       the lagging IB line, recharged HOLD in about 0.5 us.
     - A dip detector with no standing current: a 1 pF node MEM remembers
       the supply, and when VDD falls about a threshold below it, DET
       discharges HOLD. XPS is halved and XCH made 0.5 pF for about 3 us of
       hold, and XPI made weak so that OUT is released before X1. The tries
       met a detector node that drained at ff_hot (19.5 %), a 0.3 us hold
       (121 %), a hold that released X1 before OUT (12 % at tt), a node that
       drained in 100 us dips (11.7 % at ff_hot), and an operating point at
       VDD = 0 that failed at ss_cold with w=0.42, l=20 devices.
     - 6
   * - The buffer alone moved VREF 5.8 mV to 7.4 mV on the supply step with
       the first release's bias (scratch decks, 1.4 mV to 1.8 mV with an
       ideal bias current)
     - The bias's IB_BUF current swung 9 % to 16 % on a 1 us edge, and the
       weak NCAS diode turned that into a 20 mV to 25 mV move of NCAS, which
       reaches VREF through FR and the Miller capacitor.
     - Decoupling of the bias's own gate lines and outputs (next rows).
       Larger NCAS capacitors, an RC filter on IB and stacked diodes were
       tried in the buffer first and fell short.
     - 4
   * - The ladder's tap moved 13.0 mV at tt, 13.8 mV at ss_cold and 11.9 mV
       at ff_hot on the 0.2 V step with the bias, core and ladder alone
       (supply_step_tap)
     - Split in a scratch deck at tt: the ladder's own VDD (inverters and
       switch wells) moved the tap 9.0 mV, the bias and core 4.9 mV and the
       code drivers 0.16 mV.
     - The ladder's VDD port and the code drivers take a rail filtered by
       530 kOhm, the bias's gate lines and outputs are decoupled to their
       rails, and 8.9 pF of MIM holds VCORE. The tap then moves 1.09 mV to
       1.12 mV. Without the VCORE capacitor it moved 1.82 mV to 1.98 mV.
     - 1
   * - The bias's output currents bumped 12 % to 16 % on the step
     - The start-up pull-up stack had its gates on VGN, and its 350 fF of
       gate area over channels tied to VDD coupled the edge into VGN. MIM
       decoupling of 20 pF on each line still left 2.9 %.
     - The stack's gates go to VSS. It then supplies 108 nA at tt
       (172 nA at ff_hot) into XSC, which holds VSTART_OFF 10 mV to 16 mV
       above VSS, so XSW stays off. The bump falls to 1.2 %.
     - 2
   * - With the planned 11 pF on the filtered rail, trim at tt read a code
       error of 1 LSB: the normal-mode sweep chose code 15, the search 16
     - A code change draws about 1.6 pC from the rail as four complement
       lines rise, so the rail drooped 150 mV and the tap was still 0.28 mV
       off when the sweep read it 9.8 us later.
     - 22 pF at the same resistance. The tap is 0.12 mV off at 10 us and
       0.08 mV at 15 us.
     - 1
   * - IB_BUF still moved 1.6 % at ss_cold with 4 decoupling units
     - The buffer's reference diode has the least gate area of the three
       lines.
     - 8 units, 1.2 %.
     - 1
   * - stavra_ladder: DRC capm.2b_a and capm.11 on the new VCORE capacitors
     - The MIM row sat 1.1 um from the VCORE lane in metal3.
     - The row moved up 0.5 um.
     - 1
   * - Class-AB sink: the plan's 30 uA while VREF is above its target was not
       reached. The sink driven from FR peaked at 10 uA to 16 uA on a
       released 100 uA load
     - At 1 pF the release overshoot is a spike of about 100 ns, which only
       a capacitive drive is fast enough to follow, and a stronger sink
       shortens the spike, so its own peak stays near 20 uA. A drive with
       gain comes from X1, and X1 follows VDD.
     - The sinks run in weak inversion (w=8, l=1) with their gate driven from
       OUT through 3.2 pF and biased from a replica through 2 MOhm: 17.9 uA
       to 25.8 uA, with the release peak down from 125 mV to 149 mV to
       87 mV to 106 mV. Tried and dropped: a sink switched by XPO's current,
       which ran in a 1 MHz limit cycle at 20 pF; a comparator on a copy of
       the load current, which tripped at idle or, cascoded, never at
       ff_hot; a separate comparator of OUT against INP, which never switched
       at 1 pF; 0.5 pF from X1, which reached 32 uA to 38 uA but took
       psrr_worst to 13.4 dB and supply_step to 5.1 mV; an NMOS follower of
       X1 (psrr_worst 17.1 dB); and a faster restore of the sink gate, which
       slowed settling to 3.4 us to 4.3 us. The 30 uA stays open in
       signoff/pending.
     - 8
   * - Dips of medium depth (0.8 V to 1.1 V for 10 us, 10 pF) overshoot
       1.9 % to 7.9 % at tt, 4.1 % to 9.0 % at ss_cold and 2.0 % to 21.8 %
       at ff_hot, worst at 0.8 V (``signoff sim signoff/stavra.toml brownout
       --corner tt,ss_cold,ff_hot --at vdip=0.8,0.9,1.0,1.1`` on the merged
       circuit, no row sets these depths)
     - The bias keeps running, so the dip detector does not trip, or only
       pulses, and the loop pulls X1 down at full current while VREF droops
       20 mV to 60 mV. On the 1 us return X1 follows about 75 % of the rise,
       so the output device is overdriven. At ss_cold MEM sits 0.3 V below
       VDD and the detector never trips above about 0.8 V.
     - Not fixed. A clamp from VDD to X1 behind an RC changed nothing, since
       the overshoot starts within 0.3 us of the return, and a stronger
       detector with a slower HOLD recharge left HOLD 0.6 V below VDD after
       every dip. A detector against a fixed level, or a limit on how fast
       the first stage pulls X1 down, are the next steps. Open in
       signoff/pending.
     - 2
   * - startup_overshoot with a 1 ms ramp: 6.4 % at tt (limit 5 %, 0.32 %
       on the first release), with the first and second output stages alike
       (scratch copy of the startup deck with more nodes saved)
     - The 8.9 pF on VCORE. The bias now starts near VDD = 0.96 V on a slow
       ramp, and there A1 charges VX with VCORE's capacitor behind 250 kOhm
       of the string, so VX overshot to 0.92 V (final 0.845 V) for about
       15 us and the buffer followed the tap. Without the capacitor the peak
       is the final level, and with 2.6 pF it was 1 %.
     - The VCORE capacitor is taken out, and the ladder is drawn as in the
       first release. The tap then moves 1.8 mV to 2.0 mV on the supply step
       of supply_step_tap, against its 2 mV share.
     - 1
   * - trim at tt read a code error of 1 LSB on the merged circuit (found 16,
       best 15, helper's run of the trim bench)
     - The normal-mode sweep read VREF 9.8 us after each code change, while
       the filtered rail was still recovering from the change, so the
       reference sweep, not the search, picked the wrong best code.
     - The sweep dwells 15 us a code, as long as the search gives a trial
       before its decision. Code error 0 at every corner in the CI run.
     - 1
   * - The first signoff run on the merged circuit failed its spec check
       with every edge row met
     - The edge rows still stood in signoff/pending, and signoff fails a
       pending row under which nothing fails.
     - The rows were taken off the list.
     - 1
   * - ``make curves`` stopped at the plot: no pm_deg in the stability run's
       run.log
     - The margins moved from the deck's .control block to
       benches/edge_figures.py, which prints into post.log.
     - doc/plot_curves.py reads post.log.
     - 1

Power-down, wake and supply monitor
-----------------------------------

The start-up rows below are the largest fall of VREF after it first reaches
10 % of its final value (row startup_monotonic), on the startup and wake
benches at tt unless a corner is named. The first-release circuit fell by
38.2 % at tt on the startup bench (commit 3000fa6).

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - VREF fell back after the hold let go: 37.5 % with the first stage
       cut by STOP and HOLD inverted, 53 % with a weaker XPH and a slower
       hold, 14 % with the tail cut to three units, 15 % with a soft-start
       ramp into a small third input device (w=4) (helper's scratch runs)
     - Released straight against the settled tap, the loop slewed. Cc lifted
       FR until XNCR turned off and nothing pulled X1 down, VREF overshot,
       and the class-AB sinks, driven through XCAB, pulled it back. With the
       weaker hold X1 was let go about 0.7 us before VREF. The small third
       device's mismatch with XPIP sent X1 to the rail.
     - RAMP (0.1 uA into 1 pF) drives XPSI, matched to XPIP and on its tail,
       so the first stage follows the lower of VTAP and RAMP. X1, VREF and
       RAMP are released together when HOLD crosses about 0.7 V, so the loop
       starts balanced at VSS. Falls of 0.16 %, 0.13 % and 0.14 % at tt,
       ss_cold and ff_hot on the startup bench, and at most 0.07 % on wake
       (helper's signoff sim runs).
     - 5
   * - Restart with the bias running (VDD_OK held low for 30 us) overshot
       1.65 % at ss_cold, and 5.9 % to 9.2 % once NAB was clamped to VSS
       (helper's scratch runs)
     - The class-AB sinks, driven through XCAB from the rising VREF, drew
       up to 417 uA, so VREF lagged RAMP. Clamped to VSS, nothing pulled
       VREF down at the end of the rise.
     - XNAC ties NAB to NABR until RAMP passes about 0.9 V, so the sinks
       stay at their standing current through the rise. At most 0.073 %.
     - 2
   * - A TEST low between two clock edges went unseen: when TEST returned,
       DONE came back at once with the old code, and inside a search the
       search carried on (found by the first mode_change deck, which read a
       code of 0 after the wake)
     - The TEST synchroniser was cleared only through the reset synchroniser,
       so a TEST pulse shorter than a period never reached it.
     - TEST low clears its synchroniser at once, released on clock edges as
       the reset is. A logic bench case drops TEST for 0.4 of a period after
       DONE and inside a search. Flow slack and the equivalence proof rerun.
     - 1
   * - The mode_change post stopped with "no value printed for vdd_v"
     - With v(vdd) saved, $&vdd expanded to the node's vector and echo
       failed.
     - v(vdd) is not saved.
     - 1
   * - VDD_OK rose again at 0.8 V to 0.95 V on the monitor ramp down
       (helper's monitor runs)
     - The second stage's pfet_01v8 lost to its 26 nA sink at low VDD, so
       NOK fell. Its pfet_01v8_lvt replacement at w=0.42 l=0.5 then leaked
       more than 13 nA at ff_hot, held NOK high and kept VDD_OK low.
     - pfet_01v8_lvt at w=0.42 l=2, which wins at 0.8 V and leaks 0.7 nA at
       ff_hot.
     - 2
   * - Monitor hysteresis 65 mV to 87 mV, then 26 mV to 31 mV
     - The string's own capacitance and the gate delay added lag on the
       10 mV/us ramp. Larger speed-up capacitors brought the lag down but
       left little margin above 20 mV.
     - 1.2 pF above the tap and 0.53 pF below it, with half a unit shorted
       while VDD_OK is low: 29 mV to 42 mV.
     - 3
   * - VDD_OK glitched high at 0.97 V (tt) and 1.17 V (ss_cold) on a slow
       supply ramp up (review R32), and with the first fix the start-up
       overshot 5.15 % at ss_cold
     - VX rises through the reference check and past the divider's tap within
       a few microseconds of the bias starting, and the two decisions raced.
       A 0.3 pF delay on the check (10 us to 20 us) removed the glitch but
       released VREF late, after the tap had settled.
     - The check turns invalid at once and valid after 13 nA has charged
       80 fF, a few microseconds. No glitch on a 1 ms ramp, and the start-up
       rows met at every corner.
     - 2
   * - A pfet_01v8_lvt with l=32 stopped the simulation
     - The kit has no model bin for it.
     - Two l=16 devices in series.
     - 1
   * - The first signoff run on the merged circuit found the buffer held off
       with VDD up in its operating point: psrr_dc read 108 dB and psrr_worst
       57 dB at ff_hot, buffer_pm gave no value at ff_hot, tempco read
       9549 ppm/C at tt and 274091 ppm/C at ff_hot, and model_agreement
       580 mV at tt. The transient that follows the operating point in the
       stability bench stayed there for 60 us, so the state was stable.
     - The tail and the folded sinks were switched on their gate lines. With
       STOP half way, XTGU and XTGS both conducted and fed VDD into IB, which
       starved the monitor, which held VDD_OK half way (0.77 V at ff_hot).
       The transient benches started from VDD = 0 and never met the state.
     - XPTS and XNSS cut the tail and the sinks in series, and the gate lines
       stay on IB and NBIAS, so nothing in power-down pulls on a bias line.
       psrr_dc 59.4 dB to 60.9 dB, buffer_pm at ff_hot 87.4 deg to 98.1 deg,
       tempco 25.4 ppm/C at tt and 37.5 ppm/C at ff_hot (signoff sim runs).
     - 1
   * - The CI run of commit 4e9203a failed tempco at ss_cold (4752 ppm/C)
       and model_agreement at ss_cold (297 mV): the temperature sweeps'
       operating points at 40 C and above left VREF at 0.30 V to 0.36 V
     - Each temperature of the sweep was an operating point, which found the
       soft-start ramp at 0.40 V and the hold at 1.35 V (VDD 1.6 V), with
       VREF following the ramp. A transient from that point charged the ramp
       to VDD within 100 us and VREF came back to 603.6 mV, so the state does
       not hold. A nodeset at VDD on both nodes, and a gate capacitor for
       the ramp's MIM capacitor, each left some temperatures on the ramp.
     - The temperature sweeps of the tempco and model benches run 60 us of
       transient at each temperature from its operating point and read the
       mean of the last 5 us. The nodeset and the gate capacitor stay.
     - 3

Model of every mode
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Failure
     - Cause
     - Fix
     - Attempts
   * - One first-order high-pass term left 0.19 mV rms between the model
       and the transistors on the supply step at tt (model bench's own step,
       dry fits on its logged run)
     - VREF's answer to a 1 us supply edge has a fast part of about 1 us and
       a slow tail of about 13 us, and one time constant sits between them.
     - Two terms, each with its time constant picked from a grid and the two
       gains by least squares: 0.044 mV rms on the same run.
     - 2
   * - A high-pass fit of the load step, as for the supply, did not follow
       the transistors (dry fits at tt)
     - The transistors ring at about 6 MHz after the 100 ns load edge and
       overshoot on the release, which no sum of first-order terms follows.
     - ROUT from the settled shift, LOAD_PEAK_R from the largest drop and
       LOAD_TAU from the 1 % settling time, so that the model's drop and
       settling match. The largest difference, about 90 mV to 99 mV at the
       edge, is printed as model_load_step_mv and sets no row.
     - 2
   * - The model bench did not finish within signoff's 30 minutes at ss_cold
       and ff_hot while a CI run shared the machine
     - The monitor ramp and the steps added two decks of the whole analog
       part of 300 us each to the bench's seven.
     - The steps' dwells, the EN run and the monitor ramp (to 1.2 V in place
       of 0.8 V) were shortened by about a third, and the bench's time-out
       is 90 minutes.
     - 1
   * - On the monitor ramp's return the model released VREF 17.4 us after
       the transistors at ss_cold (dry fit on the bench's logged run)
     - The model waited BIAS_DELAY, fitted on a power-up ramp where the bias
       and VX start from zero, while on the return the bias had kept running
       and only the hold's delay remained.
     - RESTART_DELAY, fitted on the ramp's return, applies where the bias
       has run since a release with EN high and VDD above the ramp's bottom
       (RESTART_LEVEL). The return then lags by -0.02 us.
     - 1
   * - The model bench at the six crossings did not finish within 30 minutes
       (run at the lowest priority beside a CI run)
     - The crossing configuration's model bench lacked the 90-minute
       time-out of signoff/stavra.toml.
     - The crossing and curve configurations take the same time-out.
     - 1
   * - The model wakes earlier than the whole circuit: VREF reaches half its
       level 19.5 us after EN rises at tt in the wake bench (curves run
       of commit d032c64), while the model's WAKE_DELAY is 7.2 us at tt
     - WAKE_DELAY is fitted on the bias and buffer with VX driven from a
       source, and model_en_rise_lag_us compares the model with that run. In
       the whole circuit the monitor also waits for the core's VX to pass its
       check after EN rises.
     - Not fixed: the wake is to be fitted on the whole analog part, as the
       monitor's restart is. Open in signoff/pending.
     - 1

