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

integ1 (OTA1, the resistor bank and both tuning banks) is drawn, and the benches that instantiate it simulate its Magic-extracted netlist with the rest of the modulator as schematic: gain_error, ota1_offset, mean_g1, function_tt, test_count, startup and power_g8. stab1 and cbank build their circuits from integ1's schematic pieces (stab1 needs OTA1's common-mode loop opened, which the drawn cell does not bring out), so pm_ota1, pm_ota1_cm and the tuning rows are schematic figures, as are the rows of the other blocks. The figures are at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). They are from `make signoff` in the `.ci/run` of commit 70c8798 on a clean clone with an empty HOME, held to two of this machine's eight cores with `taskset -c 0,1` (5023 s, 83.7 minutes; verdicts SIGNOFF PASS for integ1 and SIGNOFF OPEN for the modulator, whose 7 open items of 20 are the pending model and logic rows, with the planted Miller fault and the layout fault both caught). For its first 43 minutes the other six cores ran other simulations: the last copies of the crossing decks, then the crossings sweep below. signoff labels the modulator's extracted rows 'met on the schematic', because its other cells are not drawn; their decks hold integ1 as Magic extracted it. Mismatch rows use 8 fixed seeds. signoff/pending lists every row that is not met or not built, with its reason.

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
| sndr_g1, dr, sfdr_g1, model_agreement | | not built | | | model |
| logic_bench, reset_test, flow rows | | not built | | | logic |

Against CI's run of commit c3df20b, mean512 moved by at most 0.0009 points, mean_g8 by one bit of 512 (0.25 against 0.246), and the counts and startup cycles not at all. The worst gain sample at ss_cold rose from 0.198% to 0.380% (sample 1) with the reference decoupling in the DAC cell, which the gain bench instantiates; the cause was not examined, and the row keeps 0.62 points of margin. power_g8 rose by 0.13 uW (75.65 to 75.78).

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

The first 64 cycles carry the supply ramp and the start. Over 192 cycles the benches of commit 70c8798 took 248726 iterations and 340.2 s (for its first two minutes sharing a core with the 64-cycle run), so each cycle past the start costs 1264 iterations and about 1.7 s, against 2247 iterations a cycle at trtol 7 and the 1.4 s budget, which is still missed. signoff/pending keeps simulation_cost with that figure.

The gain bench costs about a third of what it did before commit c3df20b: 35.7 s a run at tt against 101 s (design notes, gain bench). It runs 27 times in CI.

`taskset -c 0,1 bash .ci/run` on a clean clone of commit 70c8798, with an empty HOME, took 5023 s (83.7 minutes) and exited 0, against the 90 minutes asked for and CI's limit of 120. signoff ran two simulations at a time. For its first 43 minutes the other six cores ran other simulations (the last copies of the crossing decks, then the crossings sweep), and later for about 8 minutes two cost runs, so the figure is not from a quiet machine. The modulator's 47 runs add up to 9908 s of bench time, measured from each run folder's files: mean512 1111 to 1250 s a corner, testmode 848 to 986 s, mean_g8 984 s, startup about 280 s and power 315 s. On all eight cores, with nothing else running, the same CI on a second clean clone took 1349 s (22.5 minutes), with the same verdicts and figures. The CI of commit c3df20b took 106.5 minutes on six cores, and its 563 minutes of bench time would have needed about four and a half hours on two.

The controller idles at 5.33 uW (4.4 uA) in the power bench, with dout toggling at every cycle, against 2 uA in the supply-current budget of the plan, and the total stays 44 uW below the limit. Its deck runs with a 2 ns maximum step and KLU, with which it also runs through at ss_cold (design notes).

OTA1's input-referred noise is an estimate from .noise of the OTA alone (57 nV/rtHz averaged over 100 Hz to 25 kHz at tt), which is above the 45 nV/rtHz of the noise budget. ngspice has no periodic noise analysis, so the noise of the clocked circuit has not been simulated.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the controller netlists and runs the modulator at G = 8 and tt (`signoff sim signoff/modulator.toml mean_g8 --corner tt`), printing its figures |
| `make test` | Builds everything from source and runs the project's own tests |
| `make signoff` | Draws integ1, then runs `signoff run` on every configuration in signoff/, integ1 and the modulator side by side (this is what CI runs after `make test`) |
| `make crossings` | Runs the block benches and mean512 at the five corner crossings (sweeps/crossings.toml), outside CI |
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
| Python 3 with numpy and pytest (in a venv made by `make`) | scripts and their tests |
| signoff | the project's sign-off command; CI runs it on every configuration |

signoff judges the design against the specification's locked rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and CI prints that list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level cells/modulator.spice |
| rtl/ | the test controller in SystemVerilog |
| benches/ | ngspice testbenches, one per bench of signoff/modulator.toml, except power: benches/power.py runs two decks, the modulator's and the controller's, and adds their power |
| layout/ | the KLayout scripts that draw integ1: one file per block (rbank, ota1, both tuning banks), integ1.py joining them, and kit.py with the layers and drawing calls |
| scripts/ | the controller's synthesis script, its netlist writer and the layout picture script |
| signoff/ | the configurations that CI runs (modulator, integ1), the copies of the locked limits, and the pending list |
| sweeps/ | the configuration of the runs outside CI: the five crossings, and the benches that no row uses (overload, settle2) |
| tests/ | tests of the project's scripts (their inputs in tests/cases/), and the planted faults (a circuit fault and a layout fault) |
| doc/ | design review, review table, design notes and the layout picture |
