# drystone-baseband

drystone-baseband is a second-order hybrid continuous-time/discrete-time sigma-delta modulator IP on IHP SG13G2. It digitises one 25 kHz baseband channel at 6.4 MHz (OSR 128) from a 1.08 to 1.32 V supply between -40 and 85 C, within 120 uW. The first integrator is active-RC, and its input resistor bank sets the gain G = code + 1 (1 to 8) without touching the loop, because the DAC resistor stays fixed. The second integrator is switched-capacitor. The quantizer is a StrongARM latch with an SR latch, whose outputs q and qb select Cd2's reference in ph1, and a kit flip-flop retimes the decision at the rising edge of ph2 to drive the NRZ resistive DAC and dout. A test controller shorts the inputs and counts ones for production test.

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

## Results

integ1 (OTA1, the resistor bank and both tuning banks) is drawn, and the benches that instantiate it simulate its Magic-extracted netlist with the rest of the modulator as schematic: gain_error, ota1_offset, mean_g1, function_tt, test_count, startup, power_g8 and the model bench's block runs. stab1 and cbank build their circuits from integ1's schematic pieces (stab1 needs OTA1's common-mode loop opened, which the drawn cell does not bring out), so pm_ota1, pm_ota1_cm and the tuning rows are schematic figures, as are the rows of the other blocks. The model rows come from the real-number model, whose parameters the model bench takes from block runs at the same corner (below). The figures are at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). They are from `make signoff` in the `.ci/run` of commit 4cbc567 on a clean clone with an empty HOME, held to two of this machine's eight cores with `taskset -c 0,1` (5805 s, 96.8 minutes, exit 0; verdicts SIGNOFF PASS for integ1 and SIGNOFF PASS for the modulator, with all 20 of its spec items met and the four planted faults caught: OTA1's small Miller capacitor by pm_ota1, its small input pair by the model's sndr_g1 at every corner (73.96 to 75.18 dB), the open DAC switch in the layout by LVS, and the controller's window one clock long by the logic bench, with 15 failures). The stretch row sfdr_g1 is printed and missed (80.06 to 80.86 dB against 85 dB), which gates nothing. signoff labels the modulator's extracted rows 'met on the schematic', because its other cells are not drawn; their decks hold integ1 as Magic extracted it. Mismatch rows use 8 fixed seeds. signoff/pending lists every row that is not met or not built, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function_tt: mean at G = 8, 0.25 FS, 512 cycles | 2% FS | 0.067% | | | integ1 extracted |
| mean_g1: mean at G = 1, 0.25 FS, 512 cycles | 2% FS | 0.0051% | 0.0055% | 0.0044% | integ1 extracted |
| gain_error: worst gain code, 8 samples | 1% | 0.123% | 0.380% | 0.180% | integ1 extracted |
| gain_error, integ1 alone, nominal devices (signoff/integ1.toml) | 1% | 0.065% | 0.063% | 0.123% | integ1 extracted |
| pm_ota1 | 55 deg | 69.9 | 73.1 | 62.7 | schematic |
| pm_ota1_cm | 55 deg | 62.5 | 67.3 | 56.5 | schematic |
| pm_ota2, worse phase | 55 deg | 81.6 | 86.7 | 78.6 | schematic |
| test_count: 256-cycle shorted count | 1% FS | 0 (128 of 256) | 0 (128 of 256) | 0 (128 of 256) | integ1 extracted |
| power_g8: modulator + controller held in reset | 120 uW | 75.8 (70.45 + 5.33) uW | | | integ1 extracted |
| startup | 100 cycles | 63 | 72 | 62 | integ1 extracted |
| rc_tune_low / rc_tune_high | -25% / +25% | -36.4% / +27.3% | -36.4% / +27.3% | -36.4% / +27.3% | schematic |
| ota1_offset (project row), 8 samples | 3 mV | 1.46 mV | 1.47 mV | 1.44 mV | integ1 extracted |
| quant_margin (project row): q settled ahead of the fall of ph1 | 4 ns | 75.5 ns | 72.9 ns | 76.2 ns | schematic |
| integ1 drawn area (integ1.area_um2), DRC and LVS | | 97338 um2 (351.4 x 276.2 um), DRC clean, LVS match | | | layout |
| sndr_g1: peak SNDR at G = 1, -3 dBFS, worst of four tones | 76 dB | 77.05 | 77.45 | 77.73 | model (noise estimated) |
| dr: G = 1 full scale to the G = 8 noise floor | 86 dB | 91.46 | 92.43 | 90.69 | model (noise estimated) |
| sfdr_g1 (stretch, gates nothing) | 85 dB | 80.06 | 80.21 | 80.86 | model |
| model_agreement: model against transistors on the same 512 decisions | 1% FS | 0 | 0 | 0 | model, integ1 extracted |
| logic_bench: controller bench around the model | 0 failures | 0 of 110 checks | | | RTL and model |
| reset_test: unknown outputs after reset | 0 | 0 of 13304 samples | | | RTL |
| flow_violations: routing, antenna and DRC | 0 | 0 | | | stock flow |
| flow_slack: worst setup and hold, slow and fast | 0 ns | 0.112 ns (hold, fast) | | | stock flow |

Every transistor figure is the same as in CI's two-core run of commit 70c8798, since no cell or transistor deck changed, and the decks that mean512 and power now compose themselves gave the same figures as the decks that signoff wrote before. The worst gain sample at ss_cold (0.380%, sample 1) rose from 0.198% when the DAC cell got its reference decoupling, which the gain bench instantiates; the cause was not examined, and the row keeps 0.62 points of margin.

The block benches and mean512 were also run at the five crossings of the specification's ranges, outside CI, by `signoff run sweeps/crossings.toml -j 6` (what `make crossings` runs, here with six workers held to six cores, beside CI's two-core run on the other two) on commit 70c8798, with integ1 extracted and nominal devices: verdict SIGNOFF PASS in 1787 s. The crossings are ss at 1.08 V and 85 C with slow passives (ss_hot_low), ff at 1.08 V and 85 C with fast passives (ff_hot_low), ff at 1.32 V and -40 C with fast passives (ff_cold), ss at 1.08 V and -40 C with fast passives (ss_cold_fastpass) and ff at 1.32 V and 85 C with slow passives (ff_hot_slowpass). Every row below held, and mean512 ran through at all five with the one setting of the modulator benches. Each run is one draw of the simulator's stops (below). Outside CI, the controller's power deck now runs through at ss_cold (3.42 uW, design notes); the whole power bench was not run again at ss_cold or ff_hot, nor mean_g8. The overload and settle2 benches were not run again.

| Row | ss_hot_low | ff_hot_low | ff_cold | ss_cold_fastpass | ff_hot_slowpass |
|---|---|---|---|---|---|
| pm_ota1 (deg) | 72.5 | 62.6 | 64.7 | 67.3 | 72.2 |
| pm_ota1_cm (deg) | 62.3 | 55.8 | 63.3 | 60.6 | 63.6 |
| pm_ota2 (deg) | 77.8 | 76.6 | 86.3 | 80.9 | 82.8 |
| quant_margin (ns) | 73.7 | 75.4 | 76.4 | 72.9 | 76.2 |
| rc_tune_low / rc_tune_high (%) | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 |
| gain_error (%), integ1 extracted | 0.137 | 0.223 | 0.076 | 0.076 | 0.117 |
| startup (cycles) | 68 | 60 | 62 | 67 | 62 |
| mean_g1: mean at G = 1, 0.25 FS, 512 cycles | 2% FS | 0.0051% | 0.0055% | 0.0044% | integ1 extracted |

The phase generator gives 0.56 ns of non-overlap and 0.38 ns of lag of ph1d and ph2d at ff_cold, against 0.5 and 0.3 ns in the timing budget.

### The model

model/modulator.sv is a timed real-number model of the modulator in SystemVerilog, run in Icarus (`iverilog -g2012`). It follows the loop equations. Between events the first integrator is solved exactly as a linear system of two states, the summing node and OTA1's output, with OTA1 as one pole of DC gain a0_1 and unity-gain frequency gbw1_hz, its offset at the input, and the input and DAC conductances of the code in use. The quantizer decides on x2 at the rising clock edge. The sample of x1 for the second stage is taken when ph1 falls, and the DAC and dout follow at the measured delay after the falling edge. The second integrator is the switched-capacitor difference equation with b = 2/7, c = 1/7, OTA2's finite gain and its incomplete settling in ph2. Input noise enters as a seeded Gaussian sample held over each period.

The model bench (`signoff sim signoff/modulator.toml model`, benches/model.py) takes every parameter from ngspice runs of the cells at the corner that signoff gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with integ1 as extracted. It writes no cache.

| Block run | Deck | Parameters |
|---|---|---|
| integ1 from its ports, DAC pins held by a DC servo through 1 GH | benches/model_integ1.sp | trim search: the G = 1 transfer at 10 kHz at each tuning code, and the code whose R * C1 lies nearest 625 ns; the input conductance at DC; the path ratio of each code (input against DAC transfer); C1; OTA1's DC gain (the transfer at 1 Hz) and bandwidth (the phase at 1 MHz); OTA1's offset (the summing node in the operating point); the .noise density at G = 1 and 8 |
| ota2 in its ph2 loop | benches/stab2.sp | OTA2's DC gain, unity-gain frequency and feedback factor |
| quantizer behind the phase generator, dac and dout's load | benches/model_quant.sp | the quantizer's offset (a 6 mV ramp over 21 decisions, 0.25 mV a step), the DAC edge after the clock's fall, the fall of ph1 |
| dac | benches/model_dac.sp | the drivers' on-resistance with the reference's 100 Ohm |

The noise density is an estimate: the .noise output of integ1 referred to the input pins, averaged in power over 100 Hz to 25 kHz with flicker included, and added as white noise of that density. The bench checks that the figure at G = 1 is above the resistors' own 16kTR, so that the rppd resistors made noise. It leaves out the second stage's kT/C noise, which the first integrator's gain makes small in band.

The bench then runs four 65536-sample records at G = 1 and -3 dBFS, at bins 31, 83, 157 and 233 (3.0, 8.1, 15.3 and 22.8 kHz), and prints the worst SNDR and SFDR with each tone's, and one at G = 8 with a -60 dBFS tone for the noise floor. The spectra are analysed by scripts/spectrum.py (numpy, a 7-term Blackman-Harris window), which has its own tests. The dynamic range is G = 1 full scale against the G = 8 in-band floor referred to the input, divided by the square of code 7's path ratio.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rc_code (tuning code picked) | 4 (651.8 ns) | 2 (644.7 ns) | 6 (631.5 ns) |
| OTA1 DC gain, bandwidth (in the loaded integrator) | 76.7 dB, 8.39 MHz | 77.3 dB, 8.13 MHz | 72.9 dB, 8.63 MHz |
| OTA2 DC gain, unity-gain frequency / feedback factor | 57.0 dB, 16.4 MHz / 0.661 | 58.8 dB, 18.2 MHz / 0.667 | 55.5 dB, 15.7 MHz / 0.655 |
| DAC edge after the clock's fall | 2.59 ns | 3.55 ns | 2.12 ns |
| Drivers and reference, each side | 189 Ohm | 229 Ohm | 174 Ohm |
| Input noise at G = 1 / G = 8 (estimate) | 173 / 75 nV/rtHz | 157 / 67 nV/rtHz | 183 / 80 nV/rtHz |
| SNDR at bins 31, 83, 157, 233 | 80.3, 77.1, 79.8, 80.3 dB | 80.4, 77.5, 80.9, 80.7 dB | 79.0, 77.7, 79.7, 80.1 dB |
| x1 and x2 peak, per side | 0.201 V, 0.109 V | 0.202 V, 0.112 V | 0.207 V, 0.114 V |

The path ratios of the extracted bank agree with G to better than 2 ppm at every corner with nominal devices. OTA1's fitted bandwidth is that of a one-pole OTA giving the integrator's phase at 1 MHz, so it takes in OTA1's second pole and the summing node's capacitance, and it reads well below the 20 MHz of the budget. OTA1's offset is zero with nominal devices, and the quantizer's reads -0.005 mV, inside its 0.25 mV step.

sndr_g1 holds with 1.05 dB of margin at tt, 1.45 dB at ss_cold and 1.73 dB at ff_hot, against the 3 dB the design review asks for before OTA1's flicker noise must come down (R17). The worst tone is bin 83 at every corner, whose third harmonic falls in band; it also sets the SFDR (80.1 dB at tt), which misses the 85 dB stretch row. dr holds with 4.7 to 6.4 dB of margin.

A 65536-sample record takes 6 to 8 s of CPU, against about 1.7 s for one cycle of the transistor modulator. mean512 measures both in one run: in CI's run of commit 4cbc567 at tt the transistors took 1.791 s of CPU a cycle and the model 6.29 s for 65536 samples at -3 dBFS, a ratio of 18653 a sample (16755 at ss_cold, with 1.860 s and 7.28 s).

### Test controller

The controller (rtl/testctl.sv) has three command benches, each with no analog corner, so their rows stand at tt.

| Bench | What it runs | Result |
|---|---|---|
| logic (benches/logic_tb.sv, benches/logic.py) | The controller in Icarus, driven by the model's bitstream at its nominal parameters: shorted counts over 256 and 4096 clocks, readings with dc_read high at +0.25 FS and -0.5 FS at G = 1 and at +0.5 FS and -0.25 FS at G = 8, a test aborted mid-count and entered again, test mode left mid-shift, and the framing of sdo_valid, short and done, each count also against the bench's own tally of dout over the window | failures = 0 of 110 checks |
| reset (benches/reset_tb.sv, benches/reset.py) | Two controllers start with every register unknown, leave reset into a test or with test_en low, and every output is sampled 1 ns after each clock edge | unknown_outputs = 0 of 13304 samples |
| flow (flow/, `make flow`) | The kit's stock OpenROAD flow, CORNERS = slow fast (1.08 V at 125 C, 1.32 V at -40 C), 6.4 MHz with a 5% derate, to the finish stage and the flow's own KLayout DRC | 0 violations; setup slack 66.57 / 67.39 ns, hold slack 0.342 / 0.112 ns (slow / fast); 192 cells on 137.7 x 137.7 um; about a minute on two cores |

The flow's DRC also reports 13 global density and 800 um coverage markers (Activ, GatPoly, Metal1 to Metal5 at 11 to 24% against minimums of 15 to 35%). Those rules are judged on the whole chip after its fill, and the stock fill cannot reach them on a block of this size, so the bench prints them as drc_density_markers and leaves them out of violations, which counts every other rule. The kit has no slow Liberty at 85 C, so the slow corner is at 125 C.

The planted logic fault (tests/faults/testctl_window_off_by_one.patch) makes the count run 257 or 4097 clocks, and the logic bench fails 15 checks with it. In the RTL the gate of short by test_en makes no difference, because dropping test_en resets short's register in the same instant, so no RTL bench can see the gate go missing. It matters in the gate netlist, where the reset takes time to reach the register.

### Transistor spectrum

`make spectrum` ran the transistor modulator at tt (integ1 extracted, the rest schematic) with a -3 dBFS sine at G = 1 (0.4247 V differential peak) at 7812.5 Hz, bin 5 of 4096, for 200 cycles and then the 4096-cycle record, which scripts/spectrum.py analysed (doc/spectrum_transistor.txt and doc/spectrum_transistor.png). The run took 7897 s, from 05:00 to 07:12 UTC on 2026-12-25, on one core held for it for most of the run. It started 16 s before commit 959ee43 was made, and it simulated that commit's cells and benches, so its record names the commit before with uncommitted changes. The transistors make no noise in a transient, so this is the loop's quantization and distortion alone.

| Record | SNDR | SFDR |
|---|---|---|
| Transistors, 4096 cycles after 200 | 78.36 dB | 78.16 dB (third harmonic, 23.4 kHz) |
| Model at tt, same tone and length, no noise | 75.58 dB | 75.53 dB |
| Model at tt, same tone and length, with the .noise estimate | 80.10 dB | 80.36 dB |

The two model rows are one-off runs outside the benches, through benches/model.py's compile_model and run_model with the parameters that the model bench's run at tt wrote (model_parameters.json of `make`'s run), with the same 200 cycles skipped.

With a tone at bin 5 the window's lobe leaves only four bins of the band (20.3 to 25 kHz) for noise, and the third harmonic is the largest part of what is left, so these figures are coarse: the noiseless model and the transistors differ by 2.8 dB on the same spur, and the estimated noise in the model dithers that spur down. The model's rows use 65536-sample records. A longer transistor record would cost about 1.8 s a cycle, two hours for every 4000 cycles.

![transistor spectrum](doc/spectrum_transistor.png)

### Layout of integ1

integ1 is drawn: ota1, the resistor bank with its switches and DAC resistors, and both tuning banks. `make layout` runs layout/integ1.py in KLayout, which places the kit's PCells (library SG13_dev) one at a time and draws its own wires. It writes build/layout/integ1.gds, which is not committed. The three blocks sit side by side, each in its own file under layout/: rbank (74.6 x 249.7 um), ota1 (119.0 x 207.5 um) and both tuning banks in one cell (129.8 x 103.6 um). integ1 joins them across on Metal3 and along on Metal4, and its supply rails run below them. The virtual grounds reach the tuning banks over the top of ota1. integ1 measures 351.4 x 276.2 um (`make layout` on commit 6bbf0c4), and its drawn area is 97338 um2 (signoff's integ1.area_um2 in CI's run named above), with DRC clean and LVS matched.

| Matched group | Pattern |
|---|---|
| Input and DAC resistors, both sides | One row of 34 rppd units (1 x 233.2 um, 2 um pitch), two dummies at each end. Every positive unit has its negative twin at the mirror position; the base, g0 and DAC resistors of each side have their centroid at the centre, g1 half a pitch off, g2 is the centre pair |
| Tuning banks, both sides | 9 x 6 cmim units: the 28 active units in a 7 x 4 checkerboard of the two sides inside a ring of dummies; each P unit is the image of its N unit through the centre |
| OTA1 input pair | Eight single-finger 20 um PCells in one row, ABBABAAB, in one NWell tied to the tail |
| OTA1 loads XMF3/XMF4 | ABBA |
| Sense and divider resistors | One row of 34 units (0.5 x 196.6 um): dummy, (XRSP XRSN XRSN XRSP) x 5, the 12 divider units, dummy |

The picture below is made from the GDS by `make layout-png` (scripts/layout_png.py), and is committed.

![integ1 layout](doc/integ1_layout.png)

### Overload and gain changes

`make overload` runs the modulator at G = 1 with 1.3 FS for 40 cycles and then back at 0.25 FS, and later changes the gain code from 0 to 7 at 18.75 mV through the board's 1 kOhm pins. At tt (`signoff sim signoff/modulator.toml overload --corner tt` on commit c2df458, schematic) the 63-bit triangular mean of the bitstream was back within 2% FS and stayed there 76 cycles after the input returned, of which 57 cycles are the filter's own delay, so the loop itself needs about 19 cycles. After the gain change it took 53 cycles, of which 50 are the filter's. During the overload x1 reached 0.98 V and x2 1.10 V differential, and OTA1's outputs sat at their rails. The run was not repeated at the other corners.

### Simulation cost and the simulator's stops

The whole modulator used to stop now and then with 'timestep too small', at clock edges and more often at the crossings of the specification's range. ngspice does not return to the last accepted solution after a failed Newton attempt, and the OSDI models start the next, shorter attempt from the failed one's last iterate, so one attempt that diverges ends the run whatever the step falls to. The stops captured came as the clock buffer switched, as ph1 rose or as the StrongARM latch regenerated, twice with x2 at a few mV, where the latch is slow to resolve. On this machine a run repeated gives the same result to the picosecond (two stops repeated at the same time, and CI on two and on eight cores gave the same figures), so each deck is one draw. The design notes (whole modulator) record each attempt at one setting, with its result.

The modulator benches now run with one setting: reltol 1e-4, trtol 56 (xtrtol 56 in testmode, whose XSPICE instances make ngspice use xtrtol), no maximum step, an ideal source on vdd, and the board's breakpoint trains: every 0.5 ns from the start of each rising clock edge to 11 ns after it, every 0.25 ns from 1.75 to 7.25 ns after it where ph1 rises and the latch regenerates, every 0.5 ns for 3.5 ns after each falling edge, and every 0.5 ns while the ramping supply passes from 0.45 to 0.95 V. Inside the trains the breakpoints bound the step, so trtol, which only scales the truncation-error tolerance, can be eight times ngspice's 7. The DAC cell now also holds each reference with 9.6 pF of cap_cmim: the board's 100 Ohm alone let both references spike by about 70 mV peak to peak at the clock edges, and with it they move by 8 mV (design notes). With this setting every modulator deck ran through at its corners in CI's two-core run of commit 70c8798, and mean512 at the five crossings in the sweep of that commit (figures under Results), as they had on copies of the same decks run beforehand. Without the 0.25 ns breakpoints mean_g8 stopped at tt after 550 cycles, and with a 2 ns maximum step testmode stopped at ff_hot; the cause inside the simulator is not found, so a change to any cell or bench draws every deck again.

The cost of a modulator cycle is measured on mean_g8 at tt with ngspice's `rusage` on a copy of the deck that signoff writes, shortened to 64 cycles (outside CI). Rows run beside other simulations say so; their timepoints and iterations compare, their CPU seconds run high.

| Circuit and setting | Maximum step | Timepoints | Iterations | CPU | A cycle |
|---|---|---|---|---|---|
| Before the DAC was retimed at ph2 (commit 43f252f), schematic | 0.2 ns | 76818 | 223583 | 222.8 s | 3.48 s |
| Retimed at ph2 (commit fcc556d), schematic | 0.2 ns | 76867 | 214371 | 263.0 s | 4.11 s |
| Retimed at ph2 (commit fcc556d), schematic | none | 32199 | 121067 | 135.8 s | 2.12 s |
| integ1 extracted, OTA1 with fewer fingers (commit 6bbf0c4) | 0.2 ns | 77354 | 213085 | 299.1 s | 4.67 s |
| The deck of commit 6bbf0c4 with the board's breakpoint train of commit 3ff56d0 | none | 37777 | 133648 | 190.8 s | 2.98 s |
| The same with the 2 ns step, as the benches of commit 3ff56d0 run | 2 ns | 40884 | 139978 | 193.0 s | 3.02 s |
| The same with the ramp train of commit 86b5086 too, as the benches of commit 55fdd54 run | 2 ns | 56817 | 174222 | 273.0 s | 4.27 s |
| The benches of commit 55fdd54, run again later | 2 ns | 56811 | 174316 | 273.6 s | 4.28 s |
| Ideal supply and trains at both clock edges, as the benches of commit c3df20b run (beside six other runs) | 2 ns | 57208 | 172252 | 364.9 s | 5.70 s |
| The deck of commit df8d1bf at trtol 7, ngspice's default (beside five other runs) | 2 ns | 45552 | 147747 | 226.6 s | 3.54 s |
| The same at trtol 56 (beside five other runs) | 2 ns | 25676 | 88152 | 123.0 s | 1.92 s |
| The benches of commit 70c8798: trtol 56, no maximum step, 0.25 ns breakpoints where the latch regenerates, reference decoupling (beside CI's two runs) | none | 25444 | 86974 | 125.6 s | 1.96 s |

The first 64 cycles carry the supply ramp and the start. Over 192 cycles the benches of commit 70c8798 took 248726 iterations and 340.2 s (for its first two minutes sharing a core with the 64-cycle run), so each cycle past the start costs 1264 iterations and about 1.7 s, against 2247 iterations a cycle at trtol 7 and the 1.4 s budget, which is still missed. No transistor cell or deck changed since, so the cost a cycle was not measured again. signoff/pending keeps simulation_cost with that figure.

The gain bench costs about a third of what it did before commit c3df20b: 35.7 s a run at tt against 101 s (design notes, gain bench). It runs 27 times in CI.

`taskset -c 0,1 bash .ci/run` on a clean clone of commit 4cbc567, with an empty HOME and CI=true, took 5805 s (96.8 minutes) and exited 0, against CI's limit of 120 minutes. signoff ran two simulations at a time. The modulator's spec check took 5389 s of it and its three faults 380 s. During the run one other simulation (the transistor spectrum, held to another core) and a few short model runs shared the machine. Against the 83.7 minutes of commit 70c8798 it adds the model bench at three corners, the model half of mean512, the logic, reset and flow benches, and the two new faults. On all eight cores the same CI on a second clean clone (commit 604d2b6, which differs from 4cbc567 only in README.md, doc/ and signoff/pending) took 2028 s (33.8 minutes), exit 0, with the same verdicts and the same figures; for its first 11 minutes the transistor spectrum still ran on one of the cores. A third clean clone, of commit 8d4a03e (README.md, doc/ and signoff/pending changed again), took 1601 s (26.7 minutes) on all eight cores with nothing else running, exit 0, again with the same verdicts and figures. After a clean-up of the model and mean512 commands (commit a7775cf, with no change of figure), `.ci/run` on a fresh clone with shared/ beside it, an empty HOME and CI=true, on all eight cores, took 1626 s (27.1 minutes), exit 0, with both verdicts SIGNOFF PASS and the same figures. The two-core time was not measured again on it. The eight-core run is under the 90 minutes asked of CI on this machine's cores. The two-core run, at 96.8 minutes, is under CI's 120-minute limit but above the 90 minutes of the two-core target, which commit 70c8798 met at 83.7 minutes before these benches were added.

The controller idles at 5.33 uW (4.4 uA) in the power bench, with dout toggling at every cycle, against 2 uA in the supply-current budget of the plan, and the total stays 44 uW below the limit. Its deck runs with a 2 ns maximum step and KLU, with which it also runs through at ss_cold (design notes).

OTA1's input-referred noise is an estimate from .noise of the OTA alone (57 nV/rtHz averaged over 100 Hz to 25 kHz at tt), which is above the 45 nV/rtHz of the noise budget. The whole first integrator's .noise, referred to its input pins, is 173 nV/rtHz at G = 1 at tt in the model bench, of which the resistors give 126. ngspice has no periodic noise analysis, so the noise of the clocked circuit is an estimate from .noise, and the model carries it as white noise of that density.

## Commands

| Command | What it does |
|---|---|
| `make` | The main job: builds the controller netlists and integ1's layout, runs the model bench at tt (the block runs, the trim search and five 65536-sample records, a few minutes), prints SNDR and DR, and writes the worst tone's spectrum to build/model_spectrum.png |
| `make transistors` | Runs the transistor modulator at G = 8 and tt (`signoff sim signoff/modulator.toml mean_g8 --corner tt`, about 20 minutes) |
| `make test` | Builds everything from source and runs the project's own tests |
| `make signoff` | Draws integ1, then runs `signoff run` on every configuration in signoff/, integ1 and the modulator side by side (this is what CI runs after `make test`) |
| `make crossings` | Runs the block benches and mean512 at the five corner crossings (sweeps/crossings.toml), outside CI |
| `make spectrum` | Runs the transistor modulator at tt with a -3 dBFS sine at G = 1 for 200 + 4096 cycles (about two hours), analyses the record with scripts/spectrum.py and writes doc/spectrum_transistor.png and doc/spectrum_transistor.txt, failures too |
| `make flow` | Runs the controller through the stock OpenROAD flow (`signoff sim signoff/modulator.toml flow`) |
| `make datasheet-plots` | Makes the recorded runs for the datasheet's plots and the plots in doc/ (scripts/datasheet_plots.py, about 40 minutes) |
| `make overload` | Runs the overload and gain-change bench at tt (sweeps/crossings.toml), outside CI |
| `make settle2` | Runs integ2's settling bench at tt (sweeps/crossings.toml), outside CI |
| `make layout` | Draws integ1 with KLayout into build/layout/integ1.gds (never committed) |
| `make layout-png` | Renders that GDS to doc/integ1_layout.png |

The test command is `make test`. CI (`.ci/run`) installs what it needs, runs `make test`, prints the pending list and runs `make signoff`. The sweeps in sweeps/ stay outside CI, because mean512 alone takes about 18 CPU-minutes at each crossing.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 OSDI models | every transistor bench |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | devices, standard cells and their Liberty |
| Icarus Verilog 13 with ngspice's ivlng | the controller in d_cosim |
| Yosys 0.69 with read_slang | the controller's gate netlist |
| KLayout 0.30 with the kit's PCell library (SG13_dev) | drawing integ1 and its picture |
| Magic and Netgen | integ1's extraction and LVS, run by signoff |
| Icarus Verilog 13 | the model, the controller's bench and its reset test |
| OpenROAD flow scripts under `$FLOW_HOME` (OpenROAD 26Q2) | the controller's stock flow |
| Python 3 with numpy (the model, mean512 and power benches), and pytest and matplotlib in a venv made by `make` | scripts, plots and their tests |
| signoff | the project's sign-off command; CI runs it on every configuration |

signoff judges the design against the specification's locked rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and CI prints that list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level cells/modulator.spice |
| rtl/ | the test controller in SystemVerilog |
| benches/ | ngspice testbenches, one per bench of signoff/modulator.toml, and the command benches: power.py (the modulator's and the controller's decks), model.py (block decks model_*.sp and stab2.sp, then the model), mean512.py (the transistor deck, then the model), logic.py and reset.py (Icarus benches of the controller), with spicerun.py for their decks; procedure.py runs the production procedure's worked example |
| model/ | the real-number model of the modulator (modulator.sv) and the bench that runs one record (model_bench.sv) |
| flow/ | the stock OpenROAD flow's configuration and constraints for the controller, and flow/run.py, the flow bench |
| layout/ | the KLayout scripts that draw integ1: one file per block (rbank, ota1, both tuning banks), integ1.py joining them, and kit.py with the layers and drawing calls |
| scripts/ | the controller's synthesis script, its netlist writer, the layout picture script, the spectrum code (spectrum.py) and the datasheet's plots (datasheet_plots.py) |
| signoff/ | the configurations that CI runs (modulator, integ1), the copies of the locked limits, and the pending list |
| sweeps/ | the configuration of the runs outside CI: the five crossings, and the benches that no row uses (overload, settle2) |
| tests/ | tests of the project's scripts and measurements (their inputs in tests/cases/), and the planted faults: two circuit faults (OTA1's Miller capacitor, caught by pm_ota1, and its input pair, caught by the model's sndr_g1), a layout fault and a logic fault |
| doc/ | the datasheet, the production test procedure, design review, review table, design notes, and the plots (each made by a committed script from recorded runs) |
