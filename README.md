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

The figures below come from the schematic (nothing is drawn yet), at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). They are from `signoff run signoff/modulator.toml` in the `.ci/run` of commit fcc556d on a clean clone with an empty HOME (63 minutes in all on this machine's eight cores, verdict SIGNOFF OPEN). Mismatch rows use 8 fixed seeds. signoff/pending lists every row that is not met or not built, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function_tt: mean at G = 8, 0.25 FS, 512 cycles | 2% FS | 0.067% | | | schematic |
| mean_g1: mean at G = 1, 0.25 FS, 512 cycles | 2% FS | 0.0051% | 0.0055% | 0.0048% | schematic |
| gain_error: worst gain code, 8 samples | 1% | 0.132% | 0.256% | 0.162% | schematic |
| pm_ota1 | 55 deg | 68.6 | 69.1 | 62.2 | schematic |
| pm_ota1_cm | 55 deg | 63.9 | 67.5 | 58.9 | schematic |
| pm_ota2, worse phase | 55 deg | 81.6 | 86.7 | 78.6 | schematic |
| test_count: 256-cycle shorted count | 1% FS | 0 (128 of 256) | 0.39% (129 of 256) | 0.39% (129 of 256) | schematic |
| power_g8: modulator + controller held in reset | 120 uW | 79.0 (73.73 + 5.27) uW | | | schematic |
| startup | 100 cycles | 62 | 74 | 62 | schematic |
| rc_tune_low / rc_tune_high | -25% / +25% | -36.4% / +27.3% | -36.4% / +27.3% | -36.4% / +27.3% | schematic |
| ota1_offset (project row), 8 samples | 3 mV | 1.41 mV | 1.36 mV | 1.41 mV | schematic |
| quant_margin (project row): q settled ahead of the fall of ph1 | 4 ns | 75.5 ns | 72.9 ns | 76.2 ns | schematic |
| sndr_g1, dr, sfdr_g1, model_agreement | | not built | | | model |
| logic_bench, reset_test, flow rows | | not built | | | logic |

The block benches were also run once at the crossings of the specification's ranges, outside CI (`make crossings`, signoff/crossings.toml, `signoff run` on commit c2df458 held to three cores, 23 minutes of bench time, verdict SIGNOFF PASS). The five crossings are ss at 1.08 V and 85 C with slow passives (ss_hot_low), ff at 1.08 V and 85 C with fast passives (ff_hot_low), ff at 1.32 V and -40 C with fast passives (ff_cold), ss at 1.08 V and -40 C with fast passives (ss_cold_fastpass) and ff at 1.32 V and 85 C with slow passives (ff_hot_slowpass). Every row held at every crossing, on the schematic with nominal devices.

| Row | ss_hot_low | ff_hot_low | ff_cold | ss_cold_fastpass | ff_hot_slowpass |
|---|---|---|---|---|---|
| pm_ota1 (deg) | 71.8 | 62.3 | 61.5 | 65.8 | 70.8 |
| pm_ota1_cm (deg) | 63.3 | 57.6 | 66.1 | 61.7 | 65.0 |
| pm_ota2 (deg) | 77.8 | 76.6 | 86.3 | 80.9 | 82.8 |
| quant_margin (ns) | 73.7 | 75.4 | 76.4 | 72.9 | 76.2 |
| rc_tune_low / rc_tune_high (%) | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 |
| gain_error (%) | 0.136 | 0.153 | 0.072 | 0.083 | 0.086 |
| startup (cycles) | 66 | 62 | 62 | 69 | 62 |

The phase generator gives 0.56 ns of non-overlap and 0.38 ns of lag of ph1d and ph2d at ff_cold, against 0.5 and 0.3 ns in the timing budget.

### Overload and gain changes

`make overload` runs the modulator at G = 1 with 1.3 FS for 40 cycles and then back at 0.25 FS, and later changes the gain code from 0 to 7 at 18.75 mV through the board's 1 kOhm pins. At tt (`signoff sim signoff/modulator.toml overload --corner tt` on commit c2df458, schematic) the 63-bit triangular mean of the bitstream was back within 2% FS and stayed there 76 cycles after the input returned, of which 57 cycles are the filter's own delay, so the loop itself needs about 19 cycles. After the gain change it took 53 cycles, of which 50 are the filter's. During the overload x1 reached 0.98 V and x2 1.10 V differential, and OTA1's outputs sat at their rails. The run was not repeated at the other corners.

### Simulation cost

The cost of a modulator cycle is measured on mean_g8 at tt over 64 cycles, run alone with ngspice's `rusage` on a copy of the deck that signoff writes, shortened to 10 us (outside CI). Before the DAC was retimed at ph2 (commit 43f252f), it took 76818 timepoints, 223583 Newton iterations and 222.8 s of CPU, 3.48 s a cycle. The circuit of commit fcc556d, with the 0.2 ns maximum step that its benches keep, takes 76867 timepoints, 214371 iterations and 263.0 s, 4.11 s a cycle, because the kit delay cells, the retiming flip-flop and the q buffers add devices that every iteration evaluates. Without the maximum step it takes 32199 timepoints, 121067 iterations and 135.8 s, 2.12 s a cycle, but mean512 at ss_cold then stops with 'timestep too small' after 90 cycles. Three further attempts (a 0.3 to 1 ns maximum step, a damped 1 nF decoupling capacitor on the supply, reltol = 1e-3) each stopped too (design notes, whole modulator). The budget of 1.4 s a cycle is therefore missed, and the best figure that runs every bench through is 4.11 s a cycle. signoff/pending lists it as simulation_cost. In CI's run named above, with eight simulations sharing the machine's eight cores, the whole run took 63 minutes.

The controller idles at 5.27 (4.4 uA) uW in the power bench, with dout toggling at every cycle, against 2 uA in the supply-current budget of the plan, and the total stays 41 uW below the limit. Its deck runs without a maximum step, which took the controller's share of the power bench from 13266 to 1353 timepoints.

OTA1's input-referred noise is an estimate from .noise of the OTA alone (57 nV/rtHz averaged over 100 Hz to 25 kHz at tt), which is above the 45 nV/rtHz of the noise budget. ngspice has no periodic noise analysis, so the noise of the clocked circuit has not been simulated.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the controller netlists and runs the modulator at G = 8 and tt (`signoff sim signoff/modulator.toml mean_g8 --corner tt`), printing its figures |
| `make test` | Builds everything from source and runs the project's own tests |
| `make signoff` | Runs `signoff run` on every configuration in signoff/ but the crossings (this is what CI runs after `make test`) |
| `make crossings` | Runs the block benches at the five corner crossings (signoff/crossings.toml), outside CI |
| `make overload` | Runs the overload and gain-change bench at tt, outside CI |

The test command is `make test`. CI (`.ci/run`) installs what it needs, runs `make test`, prints the pending list and runs `make signoff`. The crossings stay outside CI because they add about 23 minutes of bench time, most of it five start-up runs.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 OSDI models | every transistor bench |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | devices, standard cells and their Liberty |
| Icarus Verilog 13 with ngspice's ivlng | the controller in d_cosim |
| Yosys 0.69 with read_slang | the controller's gate netlist |
| Python 3 with numpy and pytest (in a venv made by `make`) | scripts and their tests |
| signoff | the project's sign-off command; CI runs it on every configuration |

signoff judges the design against the specification's locked rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and CI prints that list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level cells/modulator.spice |
| rtl/ | the test controller in SystemVerilog |
| benches/ | ngspice testbenches, one per bench of signoff/modulator.toml, except power: benches/power.py runs two decks, the modulator's and the controller's, and adds their power |
| scripts/ | the controller's synthesis script and its netlist writer |
| signoff/ | the configurations (modulator, crossings), the copies of the locked limits, and the pending list |
| tests/ | tests of the project's scripts, and the planted faults |
| doc/ | design review, review table and design notes |
