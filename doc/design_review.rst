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
     - model_agreement at every corner
   * - S1
     - The controller always shorts the inputs before it counts, so a count at a tester-applied DC input
       (which the production procedure needs for each gain step) reads the switch divider instead.
     - major
     - A dc_read input keeps short low in test mode, with the same wait, count and shift-out.
     - logic bench (a DC reading), not built yet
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
       moves by under 1.5% over the corners, well inside the tuning range. This change has not had a
       review of its own yet.
     - minor
     - phasegen, the loop's delay term in the model
     - quant bench (phr_delay_ns, margin_ns) at every corner
   * - C2
     - The controller gets a dc_read input (case S1), so a test count can be taken at a tester-applied
       DC input with short held low.
     - minor
     - testctl ports
     - logic bench, not built yet
   * - C3
     - The non-overlap delays come from a two-section rppd and cap_cmim ladder sensed by kit inverters,
       instead of 15 kit delay cells. The delay cells switched about 60 internal nodes at every clock
       edge, which took most of the modulator's timepoints. The phase gates and drivers are still kit
       cells. This change has not had a review of its own yet.
     - minor
     - phasegen
     - quant bench (nonoverlap_ns, ph1d_lag_ns, margin_ns) at every corner
   * - C4
     - The modulator benches set a 0.2 ns maximum transient step, because longer steps across the quiet
       part of a cycle ended in 'timestep too small'. This changes no circuit.
     - minor
     - mean512, mean_g8, testmode, power, startup
     - the same benches
