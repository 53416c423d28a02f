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
   * - R27
     - OTA1's .noise estimate, 57 nV/rtHz, gives 114 nV/rtHz at the input at G = 1 against the resistors'
       126 nV/rtHz, so the resistors do not dominate as the specification's noise plan has them.
     - major
     - Lower OTA1's in-band noise to 45 nV/rtHz within the power limit, and redraw its input pair.
     - the .noise of integ1 in the model bench, sndr_g1 at every corner
   * - R28
     - OTA1's common-mode phase margin is 56.5 degrees at ff_hot and 55.8 at the fast-hot-low crossing
       against the 60 degree budget, and its DC gain over the swing 71.9 dB at ff_hot against 72.
     - minor
     - Bring the common-mode loop to 60 degrees and the gain over the swing to 72 dB at every corner and
       crossing.
     - stab1 at the corners and crossings
   * - R29
     - stab1 and cbank judge schematic pieces of integ1, while the drawn cell adds about 100 fF between x1p
       and x1n, and no run shows the drawn loop stable.
     - major
     - A closed-loop run on the extracted integ1 from its ports, read as a phase margin.
     - a project row on the extracted integ1

Review of the model, logic and datasheet landings
-------------------------------------------------

The landings of the real-number model, the controller's benches and flow, the production procedure and the
datasheet were read, the model's loop equations were checked against the cells, and the records at tt were
analysed again by a separate spectrum code. R42 came from runs of the model bench at the five crossings in a
copy of the project. The review table beside this document gives the runs that cover each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - sndr_g1 held only at the tuning code that the model bench picked from integ1's transfer at 10 kHz,
       and no production step set that code: every reading of the procedure is a DC count, which does not
       move with R * C1. With code 4 at ff_hot the model gave 74.2 dB at bin 83.
     - major
     - A trim from the pins written in the procedure (a tone captured at every code, the best window of
       three codes kept), run on the model at every corner, with sndr_g1 read at the code it picks.
     - the model bench's trim and trim_pick at every corner, the procedure's trim step
   * - R31
     - The model-against-transistor check could not fail: at 0.25 FS the bitstream repeats every 8 bits, so
       the 512-bit mean is 0.25 whatever the model's coefficients, and the model ran at another code than
       the deck.
     - major
     - The model at the deck's code, and a project row on x1 and x2 at the sample instants (rms and peak)
       against the model's, shown once to fail with C1 off by 20%.
     - mean512's model_states row at every corner
   * - R32
     - The transistor spectrum's SNDR counted 4 noise bins of the 16 in band and read above its own SFDR.
     - minor
     - The spectrum code refuses a record that leaves fewer than half of the band's bins for noise, and the
       transistor record is compared with the noiseless model on its third harmonic.
     - the spectrum tests, make spectrum
   * - R33
     - The procedure never specified VREFP, VREFN, ibias or the input common mode, and a 2 mV error of the
       reference moves every derived gain by 0.33%.
     - minor
     - A settings table, and each gain step reported as G_k / G_1, in which the reference cancels.
     - the procedure bench
   * - R34
     - The check that the rppd resistors made noise compared the G = 1 density with 0.95 times 16kTR, which
       OTA1's share alone exceeds at ff_hot, so silent resistors would pass there.
     - minor
     - Solve the G = 1 and G = 8 densities for the resistors' share and hold it within 10% of 16kTR.
     - the model bench at every corner
   * - R35
     - sndr_g1 depended on the noise seed (76.21 to 78.34 dB over 12 seeds at tt), and the loop sat at
       k = c / (a1 b) = 2, on the edge of a steep fall of SNDR below it.
     - major
     - sndr_g1, dr and sfdr_g1 as the worst over four fixed seeds and four tones, and the loop placed where
       SNDR is flat in k, chosen from a model sweep at the three corners.
     - the model bench at every corner, the sweep of SNDR against R * C1
   * - R42
     - At ff, 1.32 V, -40 C with fast passives the model bench failed, because ngspice's gmin-stepping notes
       on stderr landed inside a printed figure when both streams shared one pipe.
     - major
     - Keep stderr apart: figures from stdout only, failures searched in both, both logged.
     - a test of the command benches' parser, the model bench at that crossing

Review of the I/Q variant plan
------------------------------

The plan of an I/Q pair that shares the second integrator by interleaving was read with the single-channel
plan and the landed cells, and its cases were worked in a behavioural model of two interleaved loops. The
pair is not built yet, so these findings are covered by nothing so far.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Crosstalk is set by OTA2's settling of the swap between x2_I and x2_Q and enters at the second
       integrator's input, where the loop divides it by only about 10 dB at 22.8 kHz.
     - major
     - Settle the swap to 0.3% at every corner with the isolation switches included.
     - settle_iq, model_iq's crosstalk at bin 233
   * - R37
     - mean_iq cannot fail: at plus and minus 0.25 FS the means stay exact whatever OTA2 does.
     - major
     - Inputs at plus and minus 0.5 FS, and each channel's x2 held against model_iq.
     - mean_iq at every corner
   * - R38
     - The pair's cost (about 3.3 s a cycle) takes two-core CI over its 120 minutes, and the breakpoint
       train sits where only the single channel's latch regenerates.
     - major
     - Measure the cost first, run the x2 comparison over about 192 cycles, and put fine trains after both
       clock edges.
     - rusage on the pair's deck, two-core CI
   * - R39
     - I and Q are sampled half a period apart, which gives a -44 dBc image at 25 kHz when paired sample by
       sample.
     - minor
     - The datasheet states the skew and the half-sample delay that the decimator applies to I.
     - model_iq
   * - R40
     - The quantizer's window against the swap of OTA2's output is misstated, and the fast-cold crossing is
       not run.
     - minor
     - Bound the largest input that the swap can overturn, below 1 mV, at the corners and the crossing.
     - quant_iq
   * - R41
     - The cell list does not work as written: two OTA1s on one bias branch, no port for the mux output,
       and dout_q changes after the controller's sampling edge.
     - major
     - A bias_iq cell, the mux output as a port, and the controller sampling the selected channel where it
       is stable.
     - the logic bench with dout_q, the flow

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
   * - C9
     - Cs2 is two 43.8 fF units in place of two 50 fF units, so b = Cs2 / Ci2 = 1/4 with c = 1/7 and
       k = c / (a1 b) = 16/7 at a1 = 0.25 (R35). A model sweep showed SNDR falling steeply below k of
       about 2 and flat from there to about 2.9, and the tuning bank now spans that plateau at every
       corner. The production trim picks the code from a tone captured at each code (R30). The model
       bench holds its input over half a period in place of an eighth, which halves its CPU and moves
       nothing in band, because the hold's images fall on the tone itself.
     - major
     - integ2, the sampling load of x1 in stab1, gain and model_integ1, the model, the procedure
     - every modulator bench, stab2 and the model bench at every corner
   * - C10
     - testmode divided the shorted count's distance from mid-scale by the whole window, printing half
       its % FS; one count is 0.78% FS.
     - major
     - testmode
     - tests/test_testmode_count.py; testmode at every corner
   * - C11
     - The datasheet had ibias's current into the pin and dout's delay from the DAC edge; the procedure
       drove a shorted reading from two sources the short cannot hold together.
     - minor
     - datasheet, test procedure, inshort comment
     - no run; documents only
