# Review table

Each finding of the design review is listed with what covers it now and its latest result. Figures come from the `signoff run` of both configurations in the `.ci/run` of commit 6bbf0c4 on a clean clone unless another run is named, with nominal devices unless samples are named. integ1 is drawn, and gain, ota1_offset, mean512, mean_g8, testmode, startup and power simulate its extracted netlist. stab1, stab2, cbank and quant simulate schematics. Rows R6, R12, R24 and R25 name the runs of commit 70c8798 that they quote, R15 and R26 those of commit c3df20b, and R8, R11, R17, R20, R23 and S1 quote the two-core CI of commit 4cbc567, whose transistor figures equal those of commit 70c8798. Runs named "signoff sim" were made with `signoff sim signoff/modulator.toml BENCH` on the same circuits while designing, outside CI.

| Id | Covered by | Latest result |
|---|---|---|
| R1 | cbank bench at every corner (rc_tune_low, rc_tune_high) | -36.4% and +27.3% at every corner (schematic pieces of integ1, with 237 fF units, C1 = 2.61 pF at tt), and at the five crossings on commit c2df458. The cbank bench does not simulate the drawn banks, whose wiring adds to the fixed part of C1. |
| R2 | quant bench, retiming flip-flop now at the rise of ph2 (C5) | The DAC edge no longer follows the latch. margin_ns 75.5 / 72.9 / 76.2 ns (tt / ss_cold / ff_hot). |
| R3 | gain bench at every corner with 8 mismatch samples (gain_error), the DAC resistors' own copy of the base switch | In CI's run of commit 7d60fbf (eight cores), with Cs2 as two 43.8 fF units: worst sample 0.122% (tt), 0.377% (ss_cold, sample 1), 0.180% (ff_hot) on the extracted integ1. integ1 alone with nominal devices (signoff/integ1.toml, SIGNOFF PASS): 0.064% / 0.063% / 0.123%. The ss_cold sample rose from 0.198% to 0.380% when the DAC cell got its reference decoupling (commit 70c8798); the cause was not examined. |
| R4 | gain bench thresholds around x1's closed-loop mean, stab1 dc_gain_db | see R16 |
| R5 | gain bench with four slopes, and the 2 mV run of R15 | see R15 |
| R6 | testmode bench: abort mid-count, re-entry, count, exit and normal mean | In the two-core CI of commit 70c8798, at every corner the test aborted mid-count shifts nothing out, short is released 1.72 to 1.73 ns after test_en falls, and the re-entered count is 128 of 256. The normal mean over the 32 cycles after exit is 0.0625 / 0.0625 / 0.125 against 0.059 / 0.061 / 0.057 expected (tt / ss_cold / ff_hot): within one count of 32 at tt and ss_cold, and 1.1 counts off at ff_hot. |
| R7 | stab1 cm_pm_deg at ss_cold, startup at ss_cold | cm_pm_deg 67.3 at ss_cold, startup 72 cycles at ss_cold. After OTA1 got fewer, wider fingers the thinnest common-mode margin is 55.8 degrees at ff_hot_low (`signoff sim signoff/crossings.toml stab1` at each crossing on the circuit of commit 6bbf0c4), above the 55 degree limit and below the 60 degree budget. |
| R8 | model x1_peak, x2_peak | Over the 65536-sample records at -3 dBFS at the trimmed code, x1 peaks at 0.194 / 0.207 / 0.227 V and x2 at 0.078 / 0.090 / 0.106 V per side (tt / ss_cold / ff_hot, CI of commit 7d60fbf), against 0.3 and 0.2 V. ss_cold runs at 1.08 V, and over its eight codes the sweep of SNDR against R * C1 gives at most 0.26 and 0.14 V. Ci2 is 7 units in integ2, Cs2 two 43.8 fF units. |
| R9 | stab2 in both phases, settle2 | pm_ota2 81.6 / 86.7 / 78.6 degrees, worse phase ph2. settle2 at tt (signoff sim, because `signoff run` skips benches that no row uses): step errors -0.36% and -0.27%. |
| R10 | measured cost per cycle in the README, CI's run time | see R12 |
| R11 | model_agreement | mean512 runs the transistor deck and then the model at the pins' DC input and the deck's own code, with OTA1's offset and the path ratios from block runs at that corner, both integrators empty at time zero and decisions 64 to 575 in both: model_gap_pct 0 / 0 / 0.39% (tt / ss_cold / ff_hot, CI of commit 7d60fbf). One bit of 512 is 0.39%, so the gap is a bit either way. The comparison that can fail is R31's. |
| R12 | rusage on mean_g8 over 64 and 192 cycles at tt; mean512 at every corner and crossing | Not met. With the benches of commit 70c8798 (trtol 56, no maximum step, 0.25 ns breakpoints where the latch regenerates, reference decoupling) the 64-cycle deck took 86974 iterations and 125.6 s of CPU (1.96 s a cycle) beside CI's two runs, against 174316 iterations and 273.6 s with the benches of commit 55fdd54; past the start a cycle costs 1264 iterations and about 1.7 s (192 cycles: 248726 iterations, 340.2 s), against 1.4 s. Listed as simulation_cost with that figure (README, design notes). |
| R13 | quant bench at integ2's common mode at each corner | x2 common mode taken from integ2 in the same deck: 0.503 / 0.515 / 0.488 V (tt / ss_cold / ff_hot, signoff sim). |
| R14 | quant and stab2 at the crossings | kit cells only in the phase generator. quant_margin at least 72.9 ns and pm_ota2 at least 76.6 degrees at the five crossings (crossings run). |
| R15 | gain bench with and without 2 mV at one OTA1 input (`--at vos_test=2m`) | No code moved by more than 0.0035% at tt, ss_cold and ff_hot (signoff sim on the merged first integrator, nominal devices). The bench now holds OTA1 in a servo loop until the ramps, so its offset no longer disturbs the slopes. With the gain deck of commit c3df20b (20 ns hold, reltol 1e-3, KLU, noopiter), 2 mV against 1 nV on the same schematic pieces moved no code by more than 0.0017, 0.0008 and 0.0041 points at tt, ss_cold and ff_hot (`signoff sim signoff/modulator.toml gain --samples 0 --at vos_test=...`, this session). |
| R16 | stab1 dc_gain_db over a 0.3 V swing per side, beside gain_error | dc_gain_db 75.3 / 75.5 / 71.9 dB over the swing (tt / ss_cold / ff_hot, `signoff sim` of stab1 after OTA1 got fewer fingers), below the 72 dB budget only at ff_hot. gain_error on the extracted integ1 stays under 0.6% at every corner (R3), so OTA1's gain was not raised. |
| R17 | the model rows | sndr_g1 76.29 / 76.35 / 77.05 dB and dr 90.95 / 91.41 / 90.50 dB as the worst over seeds 1 to 4 at the trimmed code (CI of commit 7d60fbf), with the .noise estimate of integ1 (173 nV/rtHz at G = 1 at tt). sndr_g1 has 0.29 to 1.05 dB of margin, less than the 3 dB asked, so OTA1's noise is to come down next (R27). |
| R18 | mean512, mean_g8, testmode, startup and overload sample at kT + T/2 | In each deck saving starts at T/2, so the once-a-cycle grid falls on the clock's rising edge. mean_g1 and function_tt as in the README. |
| R19 | reading | The review table, the design notes and the design review are in doc/. |
| R20 | model sndr_db | The worst of bins 31, 83, 157 and 233 at -3 dBFS and of seeds 1 to 4, each printed: bin 83 (8.1 kHz) at every corner, 76.29 dB at tt (seed 4). |
| R21 | rusage on mean_g8, mean512 at ss_cold | as R12. The phase generator holds four kit delay cells, the fewest that give 0.3 ns of lag and 0.5 ns of non-overlap at ff, 1.32 V and -40 C. OTA1 has 48 extracted devices in place of 106. |
| R22 | quant margin_ns to the fall of ph1, q as it reaches integ2 | as R2 |
| R23 | model bench | Every record is 65536 samples, at four tones. |
| R24 | every modulator bench at its corners in CI, mean512 at the five crossings (sweeps/crossings.toml), the attempts in the design notes | Met by runs, cause not found. With one setting (reltol 1e-4, trtol 56, xtrtol 56 in testmode, no maximum step, the board's breakpoint trains with 0.25 ns where the latch regenerates, and the DAC cell's reference decoupling) every modulator deck of CI ran through at its corners in the two-core CI of commit 70c8798, and mean512 at the five crossings in the sweep of commit 70c8798 (SIGNOFF PASS, 1787 s): ss_hot_low 0.0054%, ff_hot_low 0.0043%, ff_cold 0.0046%, ss_cold_fastpass 0.0046%, ff_hot_slowpass 0.0055%. A run repeats to the picosecond, so each deck is one draw: without the 0.25 ns breakpoints mean_g8 stopped at tt, and with a 2 ns maximum step testmode stopped at ff_hot (design notes). The controller's power deck now runs through at ss_cold with a 2 ns cap and KLU. |
| R25 | .ci/run pinned to two cores on a clean clone, rusage on mean_g8 at tt | Met at commit 70c8798 and missed since the model benches came. `taskset -c 0,1 bash .ci/run` on a clean clone of commit 70c8798 took 83.7 minutes (5023 s, exit 0), its first 43 minutes beside other simulations on the other six cores, the crossings sweep among them; on all eight cores it took 22.5 minutes (1349 s) with the same verdicts and figures. With the model, the controller's benches and two more faults, the two-core run of commit 4cbc567 took 96.8 minutes (5805 s, exit 0), under the 120-minute limit and over the 90 minutes asked of this fix. On all eight cores commit 604d2b6 took 33.8 minutes (2028 s, exit 0, the spectrum run sharing a core for 11 minutes) and commit 8d4a03e 26.7 minutes (1601 s, exit 0, nothing else running), with the same figures. The cost a cycle is still over its budget (R12). With the trim on the model, four seeds and the model_states row, `taskset -c 0,1 bash .ci/run` on a clean clone of commit aa8e06e took 107.1 minutes (6427 s, exit 0), and `.ci/run` on all eight cores of commit 7d60fbf 34.6 minutes (2074 s, exit 0, the transistor spectrum on one core throughout), with the same figures: under 120 minutes on two cores, over the 90 minutes asked. |
| R26 | reading | signoff/ holds only the modulator and integ1 configurations, which CI runs; the crossings, overload and settle2 live in sweeps/crossings.toml with make targets. overload and settle2 are no longer listed in signoff/modulator.toml. |
| R27 | the .noise of integ1 in the model bench, the model's sndr_g1 at every corner | Not met yet. The first integrator's .noise at G = 1 is 173 / 157 / 183 nV/rtHz at its input pins (tt / ss_cold / ff_hot, model bench in CI's run of commit 7d60fbf), of which the resistors give 126.5 / 116.9 / 131.8 nV/rtHz as solved from both densities, and OTA1 alone is still 57 nV/rtHz against 45. sndr_g1 holds with 0.29 to 1.05 dB of margin. OTA1 is not redesigned yet. |
| R28 | stab1 at the three corners in CI and at the five crossings (sweeps/crossings.toml) | Not met yet. cm_pm_deg is 56.6 at ff_hot (CI of commit 7d60fbf) and was 55.8 at ff_hot_low (crossings sweep of commit 70c8798), against the 60 degree budget and above the 55 degree limit. |
| R29 | a closed-loop row on the extracted integ1 | No run covers it yet. stab1's figures are schematic. |
| R30 | the production trim (Production test procedure, Trim) run on the model at every corner by the model bench, and the project row trim_pick | The trim captures a -3 dBFS tone at bin 83 at each code and keeps the middle code of the three adjacent codes whose SNDRs sum highest. Picks 5 / 2 / 5 (709 / 645 / 584 ns, tt / ss_cold / ff_hot), each within the codes whose four-seed mean lies within 0.5 dB of the best (trim_off_codes 0 / 0 / 0), and sndr_g1 is read there. doc/sndr_vs_code.png plots the SNDR against code at each corner. |
| R31 | the project row model_states (mean512 at every corner), the one-off runs with C1 off by 20% in the design notes | mean512 runs the model at the deck's own code 4. model_states reads 10.29 / 7.44 / 13.82% (tt / ss_cold / ff_hot) against 16%, each set by the peak of x1, and model_agreement 0 / 0 / 0.39% (CI of commit 7d60fbf). With C1 in the model 1.2 times larger or smaller, rerun on the same transistor states, model_states read 17.4 to 27.4% at the three corners while model_gap_pct stayed 0 (0.39% at ff_hot), as the design notes record. The model's x1 step per cycle is 4.5 to 5.7% smaller than the transistors', which the 16% tolerance takes in. |
| R32 | the spectrum tests (refusal of a record with fewer than half of the band's bins for noise, harmonic levels), make spectrum | scripts/spectrum.py refuses a record that leaves fewer than half of the band's bins for noise, and reads a harmonic in dBc without that rule (tests at the boundary, 21 of 43 bins refused and 22 of 44 accepted). `make spectrum` on commit 4c94350 (7541 s, exit 0): the 4096-sample transistor record gives no SNDR, and its third harmonic reads -74.70 dBc against -75.20 dBc for the noiseless model on the same cycles, 0.50 dB apart, while the model's own harmonic moves from -80.53 to -73.72 dBc over 16 successive windows. The README and datasheet give no SNDR for the record. |
| R33 | the procedure bench (`python3 benches/procedure.py`) and its tests | The settings table gives VREFP 0.70 V, VREFN 0.10 V, 2 uA at ibias and the 0.40 V input common mode, and the shorted reading is taken at 0.40 V. Each code is reported as G_k / G_1 beside the absolute gain with the tester's reading of the reference. In the worked example every step lies within 0.069% of the model's, and a reference reading 2 mV off moves every absolute gain by 0.33% and no step. |
| R34 | the model bench at every corner | The resistors' share of the G = 1 density, solved from the G = 1 and G = 8 densities, is 126.46 / 116.86 / 131.84 nV/rtHz against 126.38 / 116.80 / 131.62 nV/rtHz from 16kTR, within 0.2%, against the 10% the bench allows. The unit tests show silent resistors read a share of zero and half the resistors' noise half the share. |
| R35 | the model bench at every corner (seeds 1 to 4, bins 31, 83, 157, 233), the sweep of SNDR against R * C1 (doc/sndr_vs_rc.png) | Cs2 is two 43.8 fF units, so k = 16/7 at the nominal R * C1, and the bank spans the plateau of SNDR in k at every corner. sndr_g1 76.29 / 76.35 / 77.05 dB, worst at bin 83 (seeds 4, 1 and 3), sfdr_g1 78.55 / 78.76 / 80.22 dB, dr 90.95 / 91.41 / 90.50 dB. The margin of sndr_g1 is 0.29 dB at tt, and the sweep shows the worst of four seeds and four tones between 75.3 and 77.2 dB across the plateau, so the margin lies within the spread over seeds. The stretch row stays printed and missed with this analysis in the pending list. |
| R36 to R41 | the I/Q pair, not built | The I/Q pair is not built yet and stands in the pending list (modulator_iq). No run covers these findings. |
| R42 | tests of benches/spicerun.py on an interrupted figure and on errors written to stderr, the model bench at ff, 1.32 V, -40 C with fast passives | Figures come from stdout alone, failures are searched in both streams, and both are logged. `signoff sim sweeps/crossings.toml model --corner ff_cold` ran through: pick code 6 (613 ns), sndr_g1 77.06 dB, dr 92.32 dB, sfdr_g1 79.26 dB. |
| S1 | logic bench with a DC reading | Readings with dc_read high at +0.25 FS and -0.5 FS at G = 1 (2560 of 4096 and 64 of 256) and at +0.5 FS and -0.25 FS at G = 8 (3073 of 4096 and 96 of 256), each within 1% FS of (1 + u) / 2 of the window and equal to the bench's own tally of dout: failures = 0. |
| S2 | project row ota1_offset, 8 samples at every corner | worst sample 1.46 / 1.47 / 1.44 mV against 3 mV, on the extracted integ1 (two-core CI of commit 70c8798). With 8 samples this is not a 3-sigma bound. |
| S3 | gain bench thresholds mirrored about differential zero for the reversed input | in the bench. gain_error as under R3. |
