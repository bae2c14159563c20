Design review
=============

The plan's review, "Design review of the Stavra plan", was made from the
specification and the plan alone, with cases worked from the kit's model
parameters and no simulation. The table keeps each finding with its failing
case, the fix now in the design, and what covers it. Findings R11 to R14
come from the section "Review of the first circuit" of the same review, which
read the first circuit's netlists, a clean clone's CI run and runs outside CI
at more ramps, loads, crossings and seeds. "Run" means the covering
bench has been run on the current circuit by the run named in the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A truncating search returns code 15 (598.4 mV) at tt where code 16
       (601.5 mV) is nearer, and with 1 mV to 1.5 mV of comparator offset the
       three-sigma error reaches 6.4 mV to 7.6 mV against 6 mV.
     - serious
     - The search compares the half tap below each trial code, so it rounds.
       The string has 63 half-unit segments and a sixth mux level driven by
       HALF. The whole comparator is budgeted at 1 mV sigma.
     - trim rows vref_trimmed, trim_code_error; mismatch rows
       vref_trimmed_mismatch, trim_code_error_mismatch (ten seeds)
     - run
   * - R2
     - A diode-connected start-up stack leaks about 0.6 uA a square at ff_hot,
       2.0 V, comparable with the branch, while three diodes never start at
       ss_cold, 1.6 V.
     - serious
     - The diode stays, in series with an NMOS switch that a mirrored copy of
       the bias current turns off once the loop runs.
     - bias_start (row bias_startup, start-up share printed), startup, psrr,
       planted fault bias_startup_wrong_gate
     - run
   * - R3
     - A cascoded beta multiplier with pfet_01v8 mirrors needs 1.72 V at ss,
       1.6 V, -20 C.
     - serious
     - pfet_01v8_lvt mirrors, about 1.35 V with cascodes.
     - bias_start and startup at ss_cold
     - run
   * - R4
     - TEST rising in the CLK-low half lets the stale SR latch make the first
       decision while VREF still slews, and a reset released near an edge can
       corrupt the bit pointer.
     - serious
     - Two-flop synchroniser on TEST, reset asserted asynchronously and
       released on a clock edge, COMP_EN raised on the first edge with the
       first decision one and a half periods later, the SR latch cleared while
       COMP_EN is low, CODE following TRIM combinationally in normal mode.
     - trim (TEST raised in the CLK-low half); the logic bench with TEST
       rising at four phases of CLK, RST_N asserted in a search, TEST dropped
       and raised again in a search, the clock stopped high and low in a
       search, and the Icarus reset test at both levels of TEST
     - run: trim, logic_bench and logic_reset in the CI run named in the
       README
   * - R5
     - Half a clock period (5 us) is too short to settle 50 mV to 0.1 mV, which
       takes 4.9 us at tt, 6 us at ss_cold and 10.4 us at 50 degrees of margin.
     - serious
     - Each trial lasts two clock periods, so the decision comes 15 us after
       the code change. The buffer is budgeted at 65 degrees at 20 pF.
     - trim (settling residual at each decision), stability (row buffer_pm)
     - run
   * - R6
     - A1's output device carries 3 uA less its load, so at ss_cold it keeps
       0.19 uA to 0.48 uA and its gm spreads 4 to 13 times.
     - serious
     - A1's whole DC load is at most 1 uA at tt, so its output device keeps at
       least 1 uA at ss_cold. The nulling resistor is sized from the ss_cold gm.
     - core_loop (row core_loop_pm at every corner)
     - run
   * - R7
     - The slope-cancelled core voltage is 1.0 V to 1.2 V, not 650 mV, and the
       R1 current also flows into ML.
     - minor
     - The top of the string divides VX to VCORE, and N is sized with the R1
       current included.
     - tempco, trim (vref_untrimmed)
     - run
   * - R8
     - With the n-well at VDD, an input pair's VSG at ss_cold is about 0.69 V,
       which leaves 0.11 V of headroom instead of 0.20 V.
     - minor
     - Each input pair sits in its own n-well tied to its source, and the
       tails are not cascoded.
     - crossing run at slow and cold with VFORCE and the taps at their highest
     - run: doc/crossings.rst, VFORCE at 650 mV at ss, 1.6 V, -20 C with
       low and with high resistors
   * - R9
     - The CI sum is 45 CPU minutes, and a 490 us trim run stays in budget only
       with a set maximum time step.
     - minor
     - Every transient sets its maximum step, and each fault is aimed at a
       short bench. The best code comes from a normal-mode sweep of the 32
       codes, 10 us each, inside the trim transient. The plan's 32 operating
       points were not possible because d_cosim does not evaluate in an
       operating point.
     - CI run time, recorded in the README
     - run: 5 min 3 s on 8 cores for the whole of .ci/run, with the
       extracted core and ladder
   * - R10
     - A bottom resistor, 31 units and a top segment make 33 segments, not 34.
     - minor
     - The string is counted out with its half units: 177.5 units, 63 half
       units and 0.66 of a unit below VCORE.
     - trim (sweep of all 32 codes)
     - run
   * - R11
     - With a 10 us supply ramp and 10 pF on VREF, VREF peaks at 1.41 V at
       tt, 1.10 V at ss_cold and 1.56 V at ff_hot, and a 1 ms ramp at tt
       still takes it to 0.86 V. The buffer's output PMOS is fully on while
       the buffer's bias is zero, so VREF follows VDD until the bias comes up.
     - serious
     - XPH holds the buffer's X1 at VDD, so XPO stays off, until a unit copy
       of the buffer's bias current has charged 0.2 pF on HOLD, and XNH holds
       VREF low over the same time. Both are off once the bias runs and cost
       no idle current.
     - startup (overshoot_pct, row startup_overshoot at most 5 % at the 10 us
       ramp, every corner); crossing runs at 1 us and 1 ms ramps
     - run: startup in the CI run named in the README, and the 1 us and
       1 ms ramps in doc/crossings.rst
   * - R12
     - Supply rejection is 60 dB to 62 dB at DC but 1 dB to 7 dB from
       100 kHz to 1 MHz, where the buffer loop (150 kHz to 230 kHz unity gain
       at 10 pF) no longer holds VREF. No row sets it.
     - minor
     - None in this release. The datasheet plots PSRR against frequency at
       the three corners.
     - datasheet PSRR curve (psrr_ac bench of doc/curves/stavra_curves.toml)
     - run: ``make curves`` on commit 02bc914, 0.9 dB to 1.3 dB at worst near
       300 kHz, in doc/datasheet.rst
   * - R13
     - Output noise is about 1.1 uV/rtHz at 1 kHz and 246 uV rms from 10 Hz
       to 10 MHz at tt, from .noise in normal mode. No row sets it.
     - minor
     - None in this release. The datasheet gives the density, the integrated
       figure and the largest contributors.
     - datasheet noise curve (noise bench of doc/curves/stavra_curves.toml)
     - run: ``make curves`` on commit 02bc914, 1.08 uV/rtHz at 1 kHz and
       244 uV rms at tt, contributors in doc/datasheet.rst
   * - R14
     - doc/failures.rst named temporary folders of the machine that ran it.
     - minor
     - The note now describes the case, a clone under a path with capitals.
     - doc/failures.rst
     - run: the note was rewritten
