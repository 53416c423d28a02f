# Review table

Each finding of the design review (see the design review) is listed with what covers it now and the latest result. Figures come from the schematic (nothing is drawn yet), in the `signoff run` of `.ci/run` on a clean clone of commit afbada7 unless another run is named, with nominal devices unless samples are named.

| Id | Covered by | Latest result |
|---|---|---|
| R1 | cbank bench at every corner (rc_tune_low, rc_tune_high) | -36.4% and +27.3% at every corner (signoff sim) |
| R2 | quant bench margin_ns at every corner (project row quant_margin, at least 4 ns) | margin_ns 8.73 / 11.18 / 7.21 ns and phr_delay_ns 9.45 / 13.01 / 7.67 ns (tt / ss_cold / ff_hot) |
| R3 | gain bench at every corner with 8 mismatch samples (gain_error), and the DAC resistors' own copy of the base switch in rbank | worst 0.158% (tt), 0.360% (ss_cold), 0.192% (ff_hot). The gain bench at ss_cold was run once outside CI with nominal devices while designing (0.097%). The crossing of slow transistors with fast resistors has not been run. |
| R4 | gain bench with thresholds around x1's closed-loop mean, stab1 dc_gain_db | dc_gain_db 75.8 / 75.2 / 73.8 dB at the operating point (tt / ss_cold / ff_hot). A DC sweep outside CI gave 72.8 / 70.1 / 71.7 dB at the ends of a 0.3 V per-side swing, so the 72 dB budget is missed at the swing ends at ss_cold and ff_hot. |
| R5 | gain bench with four slopes, and one run with 2 mV added at one OTA1 input (a copy of the deck, not committed) | At tt every code stays within 0.02% of its value without the added offset. At ss_cold codes 5 to 7 stay within 0.01%, but code 0 moves from 0.068% to 0.293%, because the bench's reset disturbance decays more slowly there. Still open in the bench. |
| R6 | testmode bench: abort mid-count, re-entry, count, exit and normal mean | At every corner the test aborted mid-count shifts nothing out, short is released 1.6 to 1.7 ns after test_en falls, and the re-entered count is 128 of 256 (count_error_pct 0). The normal mean over the 64 cycles after exit is 0.031 / 0.063 / 0.031 against 0.059 / 0.061 / 0.057 expected (tt / ss_cold / ff_hot), within one count of 64. |
| R7 | stab1 cm_pm_deg at ss_cold, startup at ss_cold | cm_pm_deg 68.8 at ss_cold. startup settles both common modes and toggles dout after 71 cycles at ss_cold (63 at tt, 64 at ff_hot), against 100. |
| R8 | model x1_peak, x2_peak | not built (the model comes later). Ci2 is 7 units in integ2. |
| R9 | stab2 in both phases, settle2 | pm_ota2 81.6 / 86.7 / 78.6 degrees (tt / ss_cold / ff_hot), worse phase ph2. settle2 at tt (an earlier `signoff sim` run, because `signoff run` skips settle2 as no row uses it): step errors -0.36% and -0.27%, linear settling error -0.13% and -0.25%. |
| R10 | measured cost per cycle in the README, CI's run time | 4.2 s of CPU per cycle at tt (mean_g8 alone over 64 cycles with `rusage`, outside CI), 4.0 s over its 576 cycles in the CI run, six times the 0.7 s budget, reported in the README. The CI run took 57 minutes on eight cores; testmode, the longest bench, took 51 to 52 minutes. Not met: the cost stays over budget (design notes). |
| R11 | model_agreement | not built (the model comes later) |
| S1 | logic bench with a DC reading | dc_read is in rtl/testctl.sv. The logic bench is not built yet, so no run covers it. |
| S2 | project row ota1_offset on gain.offset_mv, 8 samples at every corner | worst sample 1.42 mV (tt), 1.36 mV (ss_cold), 1.42 mV (ff_hot), against 3 mV. The row names all three corners and judged every sample at each in the CI run of afbada7 (in the run before, of 94c2dde, it named no corners and judged the tt samples only). The row holds every sample to 3 mV, which with 8 samples is not a 3-sigma bound. |
| S3 | gain bench thresholds mirrored about differential zero for the reversed input | in the bench. gain_error as under R3. |
