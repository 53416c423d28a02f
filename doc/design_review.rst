Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and redoing its
arithmetic, and again later by a second reading of the plan. The table keeps each fault that held, the fix
that went into the plan or the design, and the bench or run that covers it. The latest result of each
covering run is kept in the review table beside this document.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tuning bank stepped by C1/12 reaches exactly +25.0% at code 7, so 3 fF of switch or wire
       capacitance already misses rc_tune_high, and ff_hot needs +22.2%.
     - major
     - Step C1/11 on a fixed 7/11 C1, spanning -36.4% to +27.3%.
     - cbank bench, every corner
   * - R2
     - The SR latch driving the NRZ DAC directly puts the latch's input-dependent resolution time on every
       DAC edge, which acts as jitter (0.1 ns limits a noise-free loop to 76 dB).
     - major
     - Retime the decision with a kit flip-flop at phr, T/16 after ph1 rises, and take the delay into the
       loop (a1 = 0.32, C1 = 2.03 pF).
     - quant bench margin at every corner
   * - R3
     - The NMOS gain switches and the PMOS DAC drivers drift apart from tt to ss_cold (3.9 against 1.6
       times their on-resistance), which moves the gain by 0.6 to 1.5%.
     - major
     - An always-on copy of the base switch in series with each DAC resistor, drivers below 0.1% of R at
       ss_cold, driver wells on VREFP.
     - gain bench at every corner with 8 mismatch samples
   * - R4
     - OTA1's finite gain moves the gain by (G + 1)/(2A), and a slope bench around x1 = 0 cannot see it.
     - major
     - OTA1 DC gain of 72 dB or more at every corner, and the gain bench times its slopes around x1's
       closed-loop mean.
     - gain bench, stab1 dc_gain_db
   * - R5
     - Reversing only the input cancels OTA1's offset from the input slopes but not from the DAC slope.
     - major
     - Four slopes (input and DAC state each reversed) between fixed thresholds. A missing slope fails.
     - gain bench, and one run with 2 mV added in the bench
   * - R6
     - A clock gate enabled by test_en freezes the controller, so short can stay high in normal mode after
       an abort.
     - critical
     - No clock gate. Reset while rst_n or test_en is low with a synchronised release, and short gated by
       test_en outside the registers.
     - testmode bench (abort, re-entry, normal mean after)
   * - R7
     - A tailed CMFB error pair comparing at VDD/2 has no headroom at 1.08 V and -40 C.
     - major
     - The sensed common mode drives a load directly, or a PMOS error pair compares against 0.45 to 0.5 V.
     - pm_ota1_cm and startup at ss_cold
   * - R8
     - x2 reached 0.263 V per side over 65536 samples, above its 0.25 V budget.
     - minor
     - Ci2 = 7 units (b = 2/7, c = 1/7).
     - model x2_peak, recorded transistor spectrum
   * - R9
     - OTA2 at 15 MHz and a feedback factor near 0.6 settles to about 2% in 75 ns, not 0.5%.
     - minor
     - Linear settling below 2%, with the Cs2 and Cd2 charges settling together.
     - stab2, settle2 design run
   * - R10
     - A transistor sine record does not fit CI (one to three hours).
     - major
     - function_tt is a 512-cycle mean at G = 8. The in-band spectrum is the model's, and the transistor
       spectrum is a recorded make target. The cost per cycle is measured and reported.
     - cost per cycle in the README
   * - R11
     - A 512-cycle mean moves in steps of 0.39% FS, so the model must match the transistors to about 0.2%
       FS, and comparator offset alone does not do that.
     - major
     - The model takes OTA1's offset and the input-to-DAC path ratio from block runs at the same corner and
       starts from the same reset state.
     - model_agreement (mean512's model_gap_pct) at every corner, in CI's run of commit 4cbc567
   * - S1
     - The controller always shorts the inputs before it counts, so a count at a tester-applied DC input
       (which the production procedure needs for each gain step) reads the switch divider instead.
     - major
     - A dc_read input keeps short low in test mode, with the same wait, count and shift-out.
     - logic bench: DC readings with dc_read high at G = 1 and G = 8, in CI's run of commit 4cbc567
   * - S2
     - OTA1's random offset is the main error in the shorted-input count, but the testmode row runs no
       mismatch, and the gain bench cancels offset on purpose. 8 mV at G = 1 gives 3.4 counts in 256.
     - major
     - OTA1 offset budget of 3 mV (3 sigma), printed from the gain bench's four slopes with its mismatch
       samples as a project row.
     - ota1_offset row on gain.offset_mv
   * - S3
     - With two fixed x1 thresholds, x1/A is the same in all four slopes and cancels together with the
       offset, so a 1.5% finite-gain error at ss_cold reads as zero.
     - major
     - The thresholds are mirrored about differential zero when the input is reversed, so each pair
       surrounds its own polarity's closed-loop mean.
     - gain bench

Review of the first landing
---------------------------

The schematic modulator that first met every transistor row was read block by block with its benches, one
transient at tt was plotted, and the cause of the 0.2 ns maximum step was chased on a reduced circuit. R21
to R23 came from a later reading of the change to retiming at ph2. The runs that cover them are the `signoff run`
of the modulator configuration in the `.ci/run` of commit fcc556d, the crossings run of commit c2df458, the
recorded 2 mV runs of the gain bench and the `rusage` runs of mean_g8 in the design notes. The review table
beside this document gives each result.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The modulator benches needed a 0.2 ns maximum step, so a cycle cost 4.2 s of CPU (1050 to 1200
       timepoints, most at the 0.2 ns floor). Without it the run stopped with 'timestep too small' where a
       gate sensed a slow RC ramp of the phase generator.
     - major
     - Retime the DAC at the rising edge of ph2, so the phase generator needs no delay line, and build it
       of kit cells with no RC ramp sensed by a gate. Drop the maximum step once mean_g8 and mean512 at
       ss_cold run through without it. Budget 1.4 s a cycle.
     - rusage on mean_g8 over 64 cycles at tt, CI's run time
   * - R13
     - The quant bench drove the latch at a 0.40 V common mode, but integ2 holds x2 near 0.50 V at the
       decision, where the PMOS latch is slower, so the margin was judged at an easier point.
     - major
     - The bench takes its common mode from integ2 at that corner, and the margin is to the fall of ph1.
     - quant at every corner and at the crossings
   * - R14
     - The phase generator held a hand-drawn inverter and rppd and cap_cmim delays. Its delays followed the
       passive corner while the latch followed the transistor corner, a crossing that no CI corner runs.
     - major
     - As R12, no delay line and kit cells only.
     - quant and stab2 at the crossings
   * - R15
     - The gain bench still read OTA1 offset as gain error at ss_cold: 2 mV added at one OTA1 input moved
       code 0 from 0.068% to 0.293%.
     - major
     - Mend the bench's reset disturbance so that 2 mV moves no code by more than 0.05% at any corner, and
       record that run.
     - gain at every corner, with and without 2 mV
   * - R16
     - OTA1's DC gain at the ends of a 0.3 V swing was 70.1 dB at ss_cold and 71.7 dB at ff_hot against the
       72 dB budget.
     - minor
     - stab1 prints dc gain over the swing at every corner beside gain_error. OTA1's gain is raised if
       gain_error at any corner passes 0.6%.
     - stab1 dc_gain_db, gain_error on the extracted integ1
   * - R17
     - OTA1's .noise estimate is 57 nV/rtHz against the 45 nV/rtHz budget, which leaves about 5 dB over the
       SNDR and DR limits before the loop's other losses.
     - minor
     - None now. If sndr_g1 or dr keeps less than 3 dB of margin at any corner, OTA1's flicker noise is
       lowered first.
     - the model rows at every corner
   * - R18
     - With retiming at ph2, d changes a few ns after the clock falls, which is at multiples of T, so a
       bench that samples dout at kT samples on the edge.
     - major
     - Sample dout at kT + T/2, the clock's rising edge, and align the model's 512-bit window by decision
       index.
     - mean512, mean_g8, testmode, startup
   * - R19
     - The review table and design notes were in docs/ and the design review in doc/.
     - minor
     - One folder, doc/.
     - reading
   * - R20
     - The ideal loop's SQNR at -3 dBFS depends on the tone (79.6 dB at bin 83 against 85 to 87 dB
       elsewhere), so a model bench that reports one tone can hide a miss of sndr_g1.
     - major
     - The model bench reports the worst of at least three tones spread over the band, with their bins.
     - model sndr_db at every corner, the worst of four tones
   * - R21
     - The cost argument rested on reduced runs. With a 0.2 ns step still forced a cycle costs at least 781
       timepoints, and five kit delay cells take about 400 timepoints a cycle.
     - major
     - The maximum step goes only when mean_g8 over all its cycles and mean512 at ss_cold run through
       without it. The phase generator holds as few delay cells as its timing needs.
     - rusage on mean_g8, both full runs
   * - R22
     - Cd2's charge freezes when ph1b opens the shared plate at the fall of ph1, so a margin measured to
       the fall of ph1d overstates it, and a q edge after ph1 falls would give Cd2 and the DAC different
       decisions.
     - major
     - q must settle before ph1 falls, and the quant bench measures its margin to the fall of ph1.
     - quant at every corner
   * - R23
     - The plan's SQNR figures came from 16384 samples and one tone and were about 2 dB high.
     - minor
     - Restated from 65536-sample records at several tones.
     - the model bench

Review of the corners-and-layout landings
-----------------------------------------

The landings that closed the corners and drew integ1 were read with their benches, configurations, CI
script and pending list, integ1's LVS report was read, one transient on the extracted integ1 was plotted,
and the whole modulator was run at the five crossings of the specification's range. The runs that cover
these findings are named in the review table beside this document.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The whole modulator stops with 'timestep too small' at two of the five crossings, once inside the
       breakpoint train and once 0.42 ns after a rising clock edge, ahead of it.
     - major
     - Find the cause, or one bench setting with which every modulator bench runs through at the three
       corners and the five crossings, each attempt recorded.
     - mean512 at the five crossings (sweeps/crossings.toml), every modulator bench in CI
   * - R25
     - CI needs about 60 minutes on eight cores and about six core-hours in all, so on a two-core machine
       it would take about three hours against its 120 minutes.
     - major
     - CI under 90 minutes pinned to two cores, with the cost a cycle reported against 1.4 s.
     - .ci/run, rusage on mean_g8 over 64 cycles at tt
   * - R26
     - The crossings configuration stands in signoff/, though CI runs every configuration there but it,
       and the modulator configuration lists overload and settle2, which no row uses.
     - minor
     - Sweeps outside CI live in sweeps/, and CI's configurations hold only benches that a row uses.
     - reading

Changes to the plan since the review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Change and its reason
     - Severity
     - What it touches
     - Covered by
   * - C1
     - phr comes from an rppd and cap_cmim delay (about 9 ns at tt, 13 ns at ss_cold, 7 ns at ff_hot)
       sensed by a small inverter, instead of a chain of kit delay cells. T/16 took 27 cells at 0.34 ns
       each, which cost 7 uA and most of the modulator's simulation time. The loop keeps c = b/2 for any delay, and a1 = 1/(3 + 2d/T)
       moves by under 1.5% over the corners, well inside the tuning range. Superseded by C5.
     - minor
     - phasegen, the loop's delay term in the model
     - quant bench (phr_delay_ns, margin_ns) at every corner
   * - C2
     - The controller gets a dc_read input (case S1), so a test count can be taken at a tester-applied
       DC input with short held low.
     - minor
     - testctl ports
     - logic bench
   * - C3
     - The non-overlap delays come from a two-section rppd and cap_cmim ladder sensed by kit inverters,
       instead of 15 kit delay cells. The delay cells switched about 60 internal nodes at every clock
       edge, which took most of the modulator's timepoints. The phase gates and drivers are still kit
       cells. Superseded by C5.
     - minor
     - phasegen
     - quant bench (nonoverlap_ns, ph1d_lag_ns, margin_ns) at every corner
   * - C4
     - The modulator benches set a 0.2 ns maximum transient step, because longer steps across the quiet
       part of a cycle ended in 'timestep too small'. This changes no circuit. Superseded by C6.
     - minor
     - mean512, mean_g8, testmode, power, startup
     - the same benches
   * - C5
     - The DAC is retimed at the rising edge of ph2 (R12, R14, R22). q and qb, buffered, select Cd2's
       reference in integ2, so a1 = 0.25 and C1 = 2.60 pF per side with a tuning unit of 237 fF. The phase
       generator is one chain of four kit delay cells with three taps and kit gates, with no phr and no RC
       ramp. This change had the review whose findings are R21 to R23.
     - major
     - quantizer, integ2, phasegen, cbank, the modulator's top level
     - quant, stab2, cbank, stab1, gain at every corner and at the crossings, and the modulator benches
   * - C6
     - The modulator benches set a 2 ns maximum step in place of 0.2 ns, and the board puts a breakpoint
       every 0.5 ns from 1.5 to 11 ns after each rising clock edge, where ph1 rises and the latch decides,
       so that no step there is longer than about 0.2 ns, and every 0.5 ns through the supply ramp and
       0.5 us after it. testmode runs 477 cycles in place of 551. The gain bench sets a 2 ns step in
       place of the 0.5 ns its tran line implied. This changes no circuit.
     - minor
     - board, mean512, mean_g8, testmode, power, startup, overload, gain
     - the same benches, and rusage on mean_g8 over 64 cycles at tt
   * - C7
     - The board holds vdd with an ideal source in place of 1 Ohm, and its breakpoint trains run from the
       start of each rising clock edge to 11 ns after it and from the start of each falling edge to
       3.5 ns after it. startup runs 116 cycles in place of 140, enough for its 100-cycle row and the 16
       cycles that set the final common modes. The gain bench holds for 20 ns in place of 250 ns, places
       its ramps from a first pass at a 10 ns step, and sets reltol 1e-3, KLU and noopiter for itself.
       The crossings configuration moved to sweeps/, with mean512 added and overload and settle2 moved
       there. This changes no circuit.
     - minor
     - board, power, startup, gain, the configurations
     - the same benches, the sweep and rusage on mean_g8 over 64 cycles at tt
   * - C8
     - The DAC cell carries 9.6 pF of cap_cmim on each reference (four 40 x 40 um units a side), because
       the board's 100 Ohm alone let both references spike by about 70 mV peak to peak at the clock edges,
       a reference error that follows the decisions; with it they move by 8 mV. The modulator benches set
       no maximum step and trtol 56 (xtrtol 56 in testmode, whose XSPICE instances make ngspice use it),
       the board puts a breakpoint every 0.25 ns from 1.75 to 7.25 ns after each rising clock edge, where
       the latch regenerates, and its ramp train runs only while VDD passes from 0.45 to 0.95 V (R24, R25).
     - minor
     - dac, board, mean512, mean_g8, testmode, power, startup, overload
     - the modulator benches at every corner, mean512 at the five crossings, rusage on mean_g8 over 64
       cycles at tt
