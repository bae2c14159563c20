Design review
=============

The plan's review, "Design review of the Stavra plan", was made from the
specification and the plan alone, with cases worked from the kit's model
parameters and no simulation. The table keeps each finding with its failing
case, the fix now in the design, and what covers it. Findings R11 to R14
come from the section "Review of the first circuit" of the same review, which
read the first circuit's netlists, a clean clone's CI run and runs outside CI
at more ramps, loads, crossings and seeds. Findings R15 to R21 come from its
section "Review of the signed-off circuit", which read the circuit of commit
d85e8b5 under supply steps, brown-outs, load steps and larger load
capacitors, and R22 to R26 from its section "Review of the second plan",
which read the plan of the second release with short trial runs of the
buffer. R27 comes from its section "Runs after the review", R28 from its
section "Review of the landed output stage", R29 to R33 from its section
"Review of the supply-monitor plan" and R34 and R35 from its section "Runs
after the monitor review". "Run" means the
covering bench has been run on the current circuit by the run named in the
README's results.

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
     - run: Crossing runs, VFORCE at 650 mV at ss, 1.6 V, -20 C with
       low and with high resistors
   * - R9
     - The CI sum is 45 CPU minutes, and a 490 us trim run stays in budget only
       with a set maximum time step.
     - minor
     - Every transient sets its maximum step, and each fault is aimed at a
       short bench. The best code comes from a normal-mode sweep of the 32
       codes, 15 us each (10 us before the filtered rail), inside the trim transient. The plan's 32 operating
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
       1 ms ramps in the Crossing runs
   * - R12
     - Supply rejection is 60 dB to 62 dB at DC but 1 dB to 7 dB from
       100 kHz to 1 MHz, where the buffer loop (150 kHz to 230 kHz unity gain
       at 10 pF) no longer holds VREF. No row sets it.
     - minor
     - None in this release. The datasheet plots PSRR against frequency at
       the three corners.
     - datasheet PSRR curve (psrr_ac bench of the datasheet curves)
     - run: ``make curves`` on commit 02bc914 gave 0.9 dB to 1.3 dB at worst
       near 300 kHz. The second release's output stage and supply paths
       raise the lowest to 33.1 dB to 34.9 dB (row psrr_worst), in
       the Stavra datasheet
   * - R13
     - Output noise is about 1.1 uV/rtHz at 1 kHz and 246 uV rms from 10 Hz
       to 10 MHz at tt, from .noise in normal mode. No row sets it.
     - minor
     - None in this release. The datasheet gives the density, the integrated
       figure and the largest contributors.
     - datasheet noise curve (noise bench of the datasheet curves)
     - run: ``make curves`` on commit d70d2d0, 1.08 uV/rtHz at 1 kHz and
       255 uV rms at tt, contributors in the Stavra datasheet
   * - R14
     - Design failures named temporary folders of the machine that ran it.
     - minor
     - The note now describes the case, a clone under a path with capitals.
     - Design failures
     - run: the note was rewritten
   * - R15
     - VDD from 1.8 V to 0.5 V and back with 1 us edges and 10 pF on VREF
       takes VREF to 1.042 V at tt (+73 %) and 1.221 V at ff_hot (+103 %),
       because HOLD has no discharge path and XPH no longer holds the output
       device off when VDD returns.
     - serious
     - HOLD is discharged whenever VDD falls below the level at which the
       beta multiplier stops.
     - brownout (rows brownout_overshoot and brownout_settle, dips to 0.5 V
       and 1.2 V at every corner)
     - run: brownout_overshoot 0.08 % to 1.8 % and brownout_settle at most 0.011 % at every corner. Dips of 0.8 V to 1.1 V, which no row sets, still overshoot up to 21.8 % (signoff/pending)
   * - R16
     - A 0.2 V supply step in 1 us moves VREF by about 115 mV at tt, because
       the Miller capacitor holds X1 to VREF and XPO's VSG takes the step.
     - serious
     - Indirect compensation into the source of the NMOS cascode XNCR, so
       that X1 follows VDD.
     - supply_step (row supply_step at most 6 mV, 1 pF and 20 pF), psrr_ac
       (row psrr_worst at least 20 dB from 10 Hz to 10 MHz), planted fault
       buffer_comp_to_x1
     - run: supply_step 1.9 mV to 2.2 mV and psrr_worst 33.1 dB to 34.9 dB at every corner, and the planted fault is caught
   * - R17
     - A 0 to 100 uA load step in 100 ns with 20 pF moves VREF by about
       330 mV at tt and takes 5 us to 9 us to recover, because the Miller
       capacitor holds X1 to VREF and the 3 uA class-A sink discharges
       slowly.
     - serious
     - Indirect compensation and a class-AB sink that reaches at least
       30 uA while VREF is above its target.
     - load_step (row load_step_settle at most 5 us, 1 pF and 20 pF, peaks
       printed)
     - run: load_step_settle 1.0 us to 1.5 us at every corner. The class-AB sink peaks at 17.9 uA to 25.8 uA, short of the plan's 30 uA (signoff/pending)
   * - R18
     - 100 pF on VREF leaves 40 deg of phase margin at tt, and 1 nF 14 deg.
     - serious
     - Stable to 100 pF at every corner, and the datasheet gives the series
       resistor for a larger capacitor.
     - stability at 100 pF (row buffer_pm_bypass at least 45 deg)
     - run: 86 deg to 98 deg at 100 pF at every corner (CI run of e9af99b), and 70 deg at tt with 1 nF behind 1 kOhm
   * - R19
     - The model moves 0.15 mV under the supply step that moves the
       transistors about 115 mV, and has no brown-out threshold and no load
       input.
     - serious
     - VDD_STOP, a high-pass supply term and a load input, each fitted at the
       same corner.
     - row model_supply_step and the logic bench's brown-out and EN cases,
       which the power-down mode brings
     - run: model_supply_step 0.48 mV, 1.14 mV and 0.24 mV and
       model_agreement 0.11 mV, 0.16 mV and 0.09 mV at tt, ss_cold and
       ff_hot (CI run of d032c64, all five blocks extracted), and the logic
       bench's brown-out and EN cases (1039 checks, 0 failures). The model's
       wake comes about 10 us before the whole circuit's at tt, which stays
       open in signoff/pending
   * - R20
     - At sf with high resistors the untrimmed level at mid code is
       577.3 mV, so the top code leaves about 2.9 sigma of the mismatch sigma
       of 8.99 mV.
     - minor
     - The matched devices grow when the core is redrawn, or the sigma stays
       listed with its yield at that crossing.
     - untrimmed sigma printed beside the ten-sample row, crossing runs
     - run: 8.76 mV over 30 samples with all five blocks drawn (CI run of
       d032c64), above the 6 mV budget; at sf with high resistors the top
       code leaves 21.97 mV, 2.5 sigma, for a low part (untrimmed at the
       crossing sf_high_rc on commit d032c64). Both stand in the datasheet's
       limits
   * - R21
     - The 0 dB crossing of the loop-gain decks took the last crossing for
       the buffer and the first for the core, and several figures were worked
       out in .control blocks that no test reaches.
     - minor
     - The margins, settling times, departures, peaks and the worst supply
       rejection are worked out by benches/edge_figures.py with the functions
       of benches/stavra_measure.py, which take the last fall through 0 dB
       for both loops and have known-answer tests. The document repairs
       follow with the power-down mode.
     - unit tests in CI, and the documents
     - run: the measurements' unit tests in every CI run; every figure of
       the README, the datasheet and the notes under doc/ names its run,
       Design failures says which netlist each section's figures come from,
       and documents are cited by title and section
   * - R22
     - Indirect compensation as first written gives -2.8 dB of gain margin at
       tt with 1 pF and no load, and VREF oscillates at 11 MHz to 15 MHz.
     - serious
     - A series RC from X1 to VDD damps the local loop through Cc, FR, XNCR
       and X1.
     - stability (rows buffer_pm and buffer_gain_margin from 1 pF to 100 pF,
       small-step response printed)
     - run: buffer_pm 93.6 deg to 98.6 deg and buffer_gain_margin 15.5 dB to 28.3 dB over every load and corner (CI run of e9af99b)
   * - R23
     - With the damped output stage alone a 0.2 V step still moves VREF by
       12 mV to 15 mV, and the tap alone by 6 mV to 10 mV.
     - serious
     - Mirror gate lines of the bias and the buffer decoupled to their own
       rails, an RC-filtered rail for the ladder's inverters, switch wells
       and code drivers, and a capacitor on VCORE.
     - supply_step, psrr_ac, supply_step_tap (printed)
     - run: supply_step as under R16, and the tap's own move 1.8 mV to 2.0 mV (supply_step_tap, printed). The capacitor on VCORE was taken out again, because it made VX overshoot on a 1 ms supply ramp
   * - R24
     - A dip to 1.2 V leaves the bias running, so a hold that re-arms when
       the bias stops never fires, and VREF overshoots 5.3 % to 7.9 %.
     - serious
     - The hold re-arms below the level at which the bias stops, and the dip
       to 1.2 V is a supply step that the supply-path measures cover.
     - brownout at 1.2 V
     - run: 1.1 % to 1.8 % after the dip to 1.2 V at every corner
   * - R25
     - The buffer draws 9.13 uA at tt, so a 5 uA standing output current
       would leave 0.1 uA of the 18 uA budget.
     - serious
     - The standing output current stays at 3 uA, and the buffer at or below
       10 uA.
     - idd (row idd_normal)
     - run: idd_normal 15.89 uA at tt. The buffer draws 9.2 uA (scratch deck at tt)
   * - R26
     - With EN low and VGN at VSS the start-up pull-up stack draws 108 nA at
       tt against 50 nA for the whole part.
     - serious
     - Both start-up paths cut in series by EN.
     - row idd_off (wake bench) and the planted fault bias_pullup_no_en
     - run: idd_off 1.5 nA at tt, and 108 nA with the planted fault
   * - R27
     - The trim bench reads the decisions and SDO at fixed times, so a TEST
       edge on a CLK rising edge shifts the search by one period and the bench
       reads a code 15 to 16 LSB off while the product trims right.
     - minor
     - The trim bench times its reads from COMP_EN's and DONE's rise, as a
       tester does.
     - trim bench
     - run: TEST at 580 us (on a CLK rising edge), 582.5 us, 585 us and
       587 us at tt, ss_cold and ff_hot in the crossing runs of commits
       05bf56f and 33806fa, and the found code equals the best code in all
       24 runs (Crossing runs, section TEST phase of the search)
   * - R28
     - Dips of VDD to 0.8 V to 1.0 V for 10 us bring VREF back 6.2 % to
       8.9 % high at tt and ss_cold and up to 24.3 % at ff_hot, because the
       bias keeps part of its current, the dip detector does not trip, and
       the first stage winds X1 down while VREF droops.
     - serious
     - A supply monitor in the buffer compares 16/27 of VDD with VX (trip
       about 1.42 V, release about 36 mV higher at tt), and VDD_OK low puts
       the output stage into its power-down state.
     - brownout_overshoot and brownout_settle at 0 V, 0.5 V, 0.8 V, 0.9 V,
       1.0 V, 1.2 V and 1.4 V, brownout_short, monitor_trip,
       monitor_hysteresis
     - run
   * - R29
     - The restart after a trip overshoots 3.5 % to 5.5 % on the monitor
       ramp's slow return, because the first stage winds up against the
       settled tap while the hold keeps X1 at VDD.
     - serious
     - VDD_OK low takes the first stage's tail and sinks away. On the wake
       X1, VREF and a soft-start ramp are let go together, and the first
       stage follows the lower of the tap and the ramp, so the loop starts
       balanced at VSS.
     - monitor_return at codes 0, 16 and 31
     - run
   * - R30
     - VDD_OK low as first planned does not hold VREF, because XNH's gate
       comes from HOLD_B, whose driver needs the bias.
     - serious
     - STOP pulls VREF to VSS directly through XNPD, and XPPD holds X1 at VDD
       with the first stage off. HOLD_B is now an inverter of HOLD.
     - monitor_held at codes 0, 16 and 31
     - run
   * - R31
     - A regulation-floor row measured with the monitor in place reads the
       trip level and cannot fail.
     - serious
     - No floor row. The trip window's lower bound clears the floor by about
       0.3 V, and the brown-out rows at 0.8 V to 1.4 V catch a trip level set
       too low.
     - brownout_overshoot at 0.8 V to 1.4 V
     - run
   * - R32
     - EN low leaves HOLD and VDD_OK undefined, so a wake starts with XPH off
       and overshoots as at R11; a monitor referenced to VX reads high while
       VX is still near 0 V.
     - serious
     - EN low forces VDD_OK low through gates that draw no current, and STOP
       empties XCH. VDD_OK also needs a copy of the bias current and a check
       that VX is above about 0.6 V, which turns valid a few microseconds
       late.
     - wake_settle and wake_overshoot after 140 us with EN low, monitor_trip
     - run
   * - R33
     - A resistive divider within 0.3 uA has an RC of about 2 us and would
       miss dips of 1 us; eight depths at three corners add about 30 CPU
       minutes.
     - minor
     - 1.2 pF and 0.53 pF across the string hold its ratio on fast edges, and
       the brown-out bench stops 100 us after the return.
     - brownout_short, and the CI time in the README
     - run
   * - R34
     - Start-up is not monotonic: VREF jumps to 0.45 V to 0.57 V when the
       hold lets go and falls back by 0.15 V to 0.25 V (38 % at tt).
     - minor
     - The soft start of R29 also serves power-up.
     - startup_monotonic on the startup and wake benches
     - run
   * - R35
     - A monitor referenced to the tap would trip at a level set by the trim
       code, 1.31 V to 1.53 V over the codes.
     - minor
     - The monitor takes VX on one gate, above the trim.
     - monitor_trip and monitor_hysteresis at codes 0, 16 and 31
     - run
