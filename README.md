# drystone-baseband

drystone-baseband is a second-order hybrid continuous-time/discrete-time sigma-delta modulator IP on IHP SG13G2. It digitises one 25 kHz baseband channel at 6.4 MHz (OSR 128) from a 1.08 to 1.32 V supply between -40 and 85 C, within 120 uW. The first integrator is active-RC, and its input resistor bank sets the gain G = code + 1 (1 to 8) without touching the loop, because the DAC resistor stays fixed. A 3-bit bank of cap_cmim units trims the first integrator's R * C1, and production test picks its code from the pins. The second integrator is switched-capacitor. The quantizer is a StrongARM latch with an SR latch, whose outputs q and qb select Cd2's reference in ph1, and a kit flip-flop retimes the decision at the rising edge of ph2 to drive the NRZ resistive DAC and dout. A test controller shorts the inputs and counts ones for production test.

```
                 g2 g1 g0                  t2 t1 t0
                    |                         |
 inp, inn --+--[rbank: R/G, R_dac]--vg--[cbank C1]--+
            |                        |              |
        [inshort]                 [ota1]------------+-- x1 --[integ2: Cs2 Cd2 Ci2, ota2]-- x2 --[quantizer]-- d --+-- dout
            |                        ^                              ^ q, qb                ph1 ^   ph2 ^     |    |
          short                      |                              +----------------------------------------+    |
                                     +---------[dac: inverters on VREFP/VREFN]<-----------------------------------+
 clk --[phasegen]-- ph1 ph1d ph2 ph2d (and complements)
 clk rst_n test_en win256 dc_read dout --[testctl]-- short sdo sdo_valid done
```

## Loop

With signals in units of the differential reference VREFP - VREFN (0.6 V), the loop is

```
x1(n) = x1(n-1) + a1 * (u - v(n-1))       a1 = T / (R * C1) = 0.25 at R * C1 = 625 ns
x2(n+1) = x2(n) + b * x1(n) - c * v(n)    b = Cs2 / Ci2 = 1/4,  c = Cd2 / Ci2 = 1/7
v(n+1) = sign(x2(n+1))
```

Cs2 is two 43.8 fF units, Cd2 one 50 fF unit and Ci2 seven. For a one-bit quantizer only the ratio k = c / (a1 * b) shapes the loop, and here k = 16/7 at the nominal R * C1. A model sweep at the three corners, four seeds and four tones showed SNDR at -3 dBFS falling steeply below k of about 2 and flat from there to about 2.9 (doc/sndr_vs_rc.png), so the loop sits in the middle of that plateau and the tuning bank covers it at every corner. Full scale (FS) is the positive full scale, an input of VREFP - VREFN at G = 1, so full scale is 0.6 V / G differential peak.

The tuning bank holds C1 (2.60 pF) at the nominal code 4 and steps by C1/11, from -36.4% to +27.3%. Production test captures a -3 dBFS tone at 8.1 kHz at each of the eight codes, analyses each capture with scripts/spectrum.py, and keeps the middle code of the three adjacent codes whose SNDRs sum highest (Production test procedure, Trim).

## Results

integ1 (OTA1, the resistor bank and both tuning banks) is drawn, and the benches that instantiate it simulate its Magic-extracted netlist with the rest of the modulator as schematic. stab1 and cbank build their circuits from integ1's schematic pieces, so pm_ota1, pm_ota1_cm and the tuning rows are schematic figures, as are the rows of the other blocks. The model rows come from the real-number model, whose parameters the model bench takes from block runs of the same cells at the same corner, and whose noise is an estimate from .noise. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). signoff labels the modulator's extracted rows 'met on the schematic', because its other cells are not drawn.

The figures below are from `make signoff` in the `.ci/run` of commit 2179a0c on a clean clone with shared/ beside it, an empty HOME and CI=true, on all eight cores of this machine (2727 s, 45.5 minutes, exit 0). Both verdicts are SIGNOFF PASS: integ1 (DRC, LVS, extraction, its gain row and its layout fault) and the modulator, with all 22 of its items met and the three faults caught: OTA1's small Miller capacitor by pm_ota1 (-2.4 to 1.1 deg), its small input pair by sndr_g1 at every corner (73.26 to 74.47 dB), and the controller's window one clock long by the logic bench (13 failures). The stretch row sfdr_g1 is printed and missed, which gates nothing. Mismatch rows use 8 fixed seeds. CI's time on two cores was last measured on commit aa8e06e: `taskset -c 0,1 bash .ci/run` on a clean clone took 6427 s (107.1 minutes) and exited 0. The changes since (the tuning array's pitch, the test-mode count's arithmetic and the logic bench's tolerance) add no simulation run. That is under CI's 120 minutes on two cores and over the 90 minutes set for it. The modulator's rows took 5567 s of it and its faults 808 s, where the model bench at three corners with its trim and four seeds, and the fault that reruns it, add about 11 minutes against commit 4cbc567's 96.8.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr_g1: peak SNDR at G = 1, -3 dBFS, worst of seeds 1 to 4 and four tones, at the trimmed code | 76 dB | 76.04 | 76.46 | 76.55 | model |
| dr: G = 1 full scale to the G = 8 noise floor, worst of seeds 1 to 4 | 86 dB | 91.04 | 91.41 | 90.45 | model |
| sfdr_g1 (stretch, gates nothing) | 85 dB | 78.86 | 78.96 | 79.52 | model |
| gain_error: worst gain code, 8 samples | 1% | 0.131% | 0.272% | 0.191% | integ1 extracted |
| gain_error, integ1 alone, nominal devices (signoff/integ1.toml) | 1% | 0.064% | 0.062% | 0.124% | integ1 extracted |
| mean_g1: mean at G = 1, 0.25 FS, 512 cycles | 2% FS | 0.0051% | 0.0055% | 0.0047% | integ1 extracted |
| function_tt: mean at G = 8, 0.25 FS, 512 cycles | 2% FS | 0.067% | | | integ1 extracted |
| model_agreement: model against transistors on the same 512 decisions | 1% FS | 0 | 0 | 0.39% | model, integ1 extracted |
| model_states (project row): x1 and x2 at the sample instants, rms and peak, model against transistors | 16% | 10.21% | 7.46% | 13.80% | model, integ1 extracted |
| test_count: 256-cycle shorted count, one count 0.78% FS | 1% FS | 0.78% (127) | 0 (128) | 0 (128) | integ1 extracted, controller in d_cosim |
| power_g8: modulator + controller held in reset | 120 uW | 75.7 (70.39 + 5.33) uW | | | integ1 extracted |
| startup | 100 cycles | 63 | 71 | 62 | integ1 extracted |
| pm_ota1 | 55 deg | 70.1 | 73.0 | 62.9 | schematic |
| pm_ota1_cm | 55 deg | 62.6 | 67.4 | 56.6 | schematic |
| pm_ota2, worse phase | 55 deg | 81.7 | 86.9 | 78.5 | schematic |
| rc_tune_low / rc_tune_high | -25% / +25% | -36.4% / +27.3% | -36.4% / +27.3% | -36.4% / +27.3% | schematic |
| trim_pick (project row): codes from the trim's pick to a code within 0.5 dB of the best four-seed mean | 1 | 1 (code 6) | 0 (code 2) | 0 (code 5) | model |
| ota1_offset (project row), 8 samples | 3 mV | 1.45 mV | 1.53 mV | 1.44 mV | integ1 extracted |
| quant_margin (project row): q settled ahead of the fall of ph1 | 4 ns | 75.5 ns | 72.9 ns | 76.2 ns | schematic |
| logic_bench, reset_test | 0 | 0 failures, 0 unknown outputs | | | RTL and model |
| flow_violations, flow_slack: the controller through the stock flow, slow and fast | 0, 0 ns | 0, 0.112 ns (hold, fast) | | | stock flow |
| integ1 drawn area, DRC and LVS | | 97471 um2, DRC clean, LVS match | | | layout |

sndr_g1 holds with 0.04 dB of margin at tt, 0.46 dB at ss_cold and 0.55 dB at ff_hot, and every corner's worst is bin 83 (8.1 kHz), whose third harmonic falls in band. That margin lies inside the spread over seeds: at one code and tone the SNDR of a record moves by about 2 dB with the noise seed, and the model's sweep of SNDR against R * C1 puts the worst of four seeds and four tones anywhere from 75.3 to 77.2 dB across the plateau of k. The row is met at the codes that the trim picks, but not with the 3 dB that the design review asks for, and OTA1's noise (57 nV/rtHz against its 45 nV/rtHz budget) is the next lever. dr holds with 4.5 to 5.4 dB. The flow's count of violations leaves out the 13 chip-level density and coverage markers of the flow's own DRC, which the stock fill cannot meet on a 138 um block (design notes).

The whole modulator's cost a cycle, measured with ngspice's rusage on a copy of CI's mean_g8 deck at tt shortened to 64 cycles, is 25503 timepoints and 87204 Newton iterations on the circuit of commit 4c94350, against 25444 and 86974 on that of commit 70c8798 (125.6 s of CPU then, run alone). The new run took 164 s of CPU beside CI's two-core run, so its seconds run high, and it was not repeated alone. The budget is 1.4 s a cycle.

signoff/pending lists every row that is not met and every part of the plan not built yet, with its reason: the cost a cycle of the whole modulator against its budget, CI's time on two cores against the plan's 90 minutes, the SFDR stretch row, the drawings of integ2, the quantizer and the DAC, and the I/Q pair.

## The model and its trim

model/modulator.sv is a timed real-number model in SystemVerilog, run in Icarus. Between events it solves the first integrator exactly as a linear system of two states (the summing node and OTA1's output, with OTA1 as one pole with its offset), takes x1 for the second stage when ph1 falls, and moves the switched-capacitor charge in ph2 with OTA2's finite gain and settling. The quantizer decides on x2 at the rising clock edge, with its offset, and the DAC and dout follow at the measured delay after the falling edge. Input noise is a seeded Gaussian sample of the .noise density held over each period.

The model bench (benches/model.py) takes every parameter from ngspice runs of the cells at the corner that signoff gives, with integ1 as extracted:

| Block run | Deck | Parameters |
|---|---|---|
| integ1 from its ports | benches/model_integ1.sp | R * C1 at each tuning code, the input and DAC conductances and path ratios, C1, OTA1's DC gain, bandwidth and offset, the .noise density at G = 1 and G = 8 |
| ota2 in its ph2 loop | benches/stab2.sp | OTA2's DC gain, unity-gain frequency and feedback factor |
| quantizer behind the phase generator | benches/model_quant.sp | the quantizer's offset, the DAC edge after the clock's fall, the fall of ph1 |
| dac | benches/model_dac.sp | the drivers' on-resistance with the reference's 100 Ohm |

The resistors' share of the G = 1 noise density is solved from the G = 1 and G = 8 densities and must lie within 10% of 16kTR, which shows that the rppd resistors made noise in .noise. The bench then runs the production trim on the model (one capture a code with a seed of its own, and four more seeds a code to judge the pick), reruns integ1 at the picked code, and reads sndr_g1 and sfdr_g1 as the worst over seeds 1 to 4 and bins 31, 83, 157 and 233 (3.0, 8.1, 15.3 and 22.8 kHz) of 65536 samples, and dr as the worst over the same seeds of G = 1 full scale against the G = 8 in-band floor referred to the input. Every seed's figure is printed.

| Figure (model bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Tuning code picked by the trim (R * C1) | 6 (767 ns) | 2 (645 ns) | 5 (584 ns) |
| k = c / (a1 b) at the picked code | 2.80 | 2.36 | 2.14 |
| OTA1 DC gain, bandwidth of the one-pole fit | 76.7 dB, 8.88 MHz | 77.3 dB, 8.14 MHz | 72.9 dB, 8.38 MHz |
| OTA2 DC gain, unity-gain frequency, feedback factor | 57.0 dB, 16.3 MHz, 0.677 | 58.8 dB, 18.2 MHz, 0.684 | 55.5 dB, 15.7 MHz, 0.670 |
| DAC edge after the clock's fall, drivers and reference | 2.59 ns, 189 Ohm | 3.55 ns, 229 Ohm | 2.12 ns, 174 Ohm |
| Input noise at G = 1 / G = 8 (.noise estimate) | 173 / 75 nV/rtHz | 157 / 67 nV/rtHz | 183 / 80 nV/rtHz |
| Resistors' share at G = 1, solved / 16kTR | 126.5 / 126.4 nV/rtHz | 116.9 / 116.8 nV/rtHz | 131.8 / 131.6 nV/rtHz |
| SNDR at bin 83, seeds 1 to 4 | 76.66, 77.82, 76.04, 76.57 dB | 76.46, 77.77, 77.63, 79.31 dB | 77.09, 77.68, 76.55, 77.41 dB |
| dr, seeds 1 to 4 | 91.88, 91.04, 91.45, 92.11 dB | 92.80, 91.41, 92.32, 92.72 dB | 91.34, 90.45, 90.85, 91.51 dB |
| x1 and x2 peak, per side | 0.186, 0.074 V | 0.206, 0.089 V | 0.229, 0.110 V |

Bin 83 (8.1 kHz), whose third harmonic falls in band, is the worst tone at every corner. A 65536-sample record takes about 3 s of CPU, and the bench about four minutes at one corner.

mean512 runs the transistor modulator and then the model at the deck's own tuning code from the same reset state. Beside the locked comparison of the 512-bit means, which a bitstream repeating every 8 bits cannot make fail, the project row model_states holds x1 and x2 at the sample instants (rms about the mean and peak) against the model's.

## Transistor spectrum

`make spectrum` ran the transistor modulator at tt (integ1 extracted, the other blocks schematic) with a -3 dBFS sine at G = 1 (0.4247 V differential peak) at 7812.5 Hz, bin 5 of 4096, for 200 cycles and then the 4096-cycle record (doc/spectrum_transistor.txt and doc/spectrum_transistor.png). The run simulated commit 4c94350, with the loop at k = 16/7, and took 7541 s on one core, from 12:07 to 14:12 UTC on 2026-12-25. The transistors make no noise in a transient, so the record holds the loop's quantization and distortion alone.

The record gives no SNDR. With the tone at bin 5 the window's lobes leave only 4 of the band's 16 bins for noise, and scripts/spectrum.py refuses a record that leaves fewer than half. We judge it on its third harmonic instead, which scripts/spectrum_compare.py compares with the model at tt without noise at the same tone, skip and length, with the block parameters of a model bench run at tt at the deck's own code 4 on the same cells.

| Record | Third harmonic |
|---|---|
| Transistors, 4096 cycles after 200 | -74.70 dBc |
| Model at tt without noise, the same cycles | -75.20 dBc |
| Model at tt without noise, 16 successive windows of 4096 | -80.53 to -73.72 dBc |

The transistors read 0.50 dB above the model, well inside the 6.8 dB by which the model's own harmonic moves from one window to the next, so the two agree as far as a record this short can show. An SNDR would need a longer record: 8192 cycles with the tone at bin 5 (3906.25 Hz) keeps 20 of 32 bins for noise and would take about four hours at 1.8 s a cycle.

## Layout of integ1

`make layout` runs layout/integ1.py in KLayout, which places the kit's PCells one at a time and draws its own wires into build/layout/integ1.gds (not committed). rbank, ota1 and both tuning banks each have their own file under layout/. The resistor bank is one interleaved common-centroid row of 1 x 233.2 um rppd units with dummies, the tuning banks a checkerboard of the two sides inside a ring of dummies, and OTA1's input pair eight 20 um fingers in one well (ABBABAAB). integ1 measures 351.9 x 276.2 um, and signoff's DRC and LVS pass on it. signoff's DRC does not flag Metal5 plates of the tuning array 0.54 um apart, under the 0.6 um that M5.f asks beside a line wider than 10 um, so that rule was measured on the drawn GDS of commit 1c8a811 with a KLayout space check run by hand, which found no pair under 0.6 um; CI does not run it. The design notes give the matched groups and the layout's failures.

![integ1 layout](doc/integ1_layout.png)

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the controller netlists and integ1's layout, runs the model bench at tt (block runs, the trim on the model and the SNDR records, about five minutes), and writes the worst record's spectrum to build/model_spectrum.png |
| `make test` | Builds everything from source and runs the project's own tests (the test command) |
| `make signoff` | Draws integ1, then runs `signoff run` on every configuration in signoff/ side by side (what CI runs after `make test`) |
| `make transistors` | Runs the transistor modulator at G = 8 and tt (`signoff sim signoff/modulator.toml mean_g8 --corner tt`, about 20 minutes) |
| `make crossings` | Runs the block benches and mean512 at the five crossings of the specification's ranges (sweeps/crossings.toml), outside CI |
| `make spectrum` | Runs the transistor modulator at tt with a -3 dBFS sine for 200 + 4096 cycles (about two and a half hours) and records its third harmonic against the noiseless model in doc/, failures too |
| `make datasheet-plots` | Makes the model runs and sweeps behind the datasheet's plots, and the plots in doc/ |
| `make flow` | Runs the controller through the kit's stock OpenROAD flow |
| `make overload`, `make settle2` | Run the overload and integ2 settling benches at tt, outside CI |
| `make layout`, `make layout-png` | Draw integ1, and render doc/integ1_layout.png from it |

CI (`.ci/run`) installs what it needs, runs `make test`, prints the pending list and runs `make signoff`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 OSDI models | every transistor bench |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | devices, standard cells and their Liberty |
| Icarus Verilog 13, with ngspice's ivlng for d_cosim | the model, the controller's benches, the controller in the testmode deck |
| Yosys 0.69 with read_slang | the controller's gate netlist |
| KLayout 0.30 with the kit's PCells (SG13_dev) | drawing integ1 and its picture |
| Magic and Netgen | integ1's extraction and LVS, run by signoff |
| OpenROAD flow scripts under `$FLOW_HOME` | the controller's stock flow |
| Python 3 with numpy, and pytest and matplotlib in a venv that `make` builds | the command benches, scripts, plots and tests |
| signoff | the project's sign-off command, which CI runs on every configuration |

signoff judges the design against the specification's locked rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Files and documents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level cells/modulator.spice |
| rtl/ | the test controller |
| benches/ | the ngspice testbenches of signoff/modulator.toml, and the command benches (model.py, mean512.py, power.py, logic.py, reset.py, procedure.py, with spicerun.py for their decks) |
| model/ | the real-number model (modulator.sv) and its record bench (model_bench.sv) |
| layout/ | the KLayout scripts that draw integ1 |
| flow/ | the controller's stock-flow configuration and its bench |
| scripts/ | synthesis, netlist writer, the spectrum code, the datasheet's plots and the layout picture |
| signoff/ | the configurations that CI runs, the copies of the locked limits, and the pending list |
| sweeps/ | the configuration of the runs outside CI |
| tests/ | tests of the project's scripts and measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |

doc/datasheet.md is the datasheet and doc/test-procedure.md the production test procedure, with the trim. doc/design-notes.md keeps every design failure with its cause and fix, and the records of earlier runs: the simulator's stops and the cost a cycle of the whole modulator, the runs at the five crossings, and overload. doc/design_review.rst is the design review, and doc/review.md names the run that covers each finding.
