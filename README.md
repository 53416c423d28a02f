# drystone-baseband

drystone-baseband is a second-order hybrid continuous-time/discrete-time sigma-delta modulator IP on IHP SG13G2. It digitises one 25 kHz baseband channel at 6.4 MHz (OSR 128) from a 1.08 to 1.32 V supply between -40 and 85 C, within 120 uW. The first integrator is active-RC, and its input resistor bank sets the gain G = code + 1 (1 to 8) without touching the loop, because the DAC resistor stays fixed. The second integrator is switched-capacitor, the quantizer is a StrongARM latch with an SR latch and a retiming flip-flop, and an NRZ resistive DAC closes the loop. A test controller shorts the inputs and counts ones for production test.

```
                 g2 g1 g0                  t2 t1 t0
                    |                         |
 inp, inn --+--[rbank: R/G, R_dac]--vg--[cbank C1]--+
            |                        |              |
        [inshort]                 [ota1]------------+-- x1 --[integ2: Cs2 Cd2 Ci2, ota2]-- x2 --[quantizer]-- d --+-- dout
            |                        ^                                                     ph1 ^   phr ^          |
          short                      +---------[dac: inverters on VREFP/VREFN]<---------------------------------+
 clk --[phasegen]-- ph1 ph1d ph2 ph2d phr (and complements)
 clk rst_n test_en win256 dc_read dout --[testctl]-- short sdo sdo_valid done
```

## Results

The figures below come from the schematic (nothing is drawn yet), at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). They are from `signoff run signoff/modulator.toml` in the `.ci/run` of commit afbada7 on a clean clone, with an empty HOME (57 minutes in all, verdict SIGNOFF OPEN). Mismatch rows use 8 fixed seeds. signoff/pending lists every row that is not met or not built, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function_tt: mean at G = 8, 0.25 FS, 512 cycles | 2% FS | 0.067% | | | schematic |
| mean_g1: mean at G = 1, 0.25 FS, 512 cycles | 2% FS | 0.005% | 0.006% | 0.005% | schematic |
| gain_error: worst gain code, 8 samples | 1% | 0.158% | 0.360% | 0.192% | schematic |
| pm_ota1 | 55 deg | 71.3 | 72.1 | 64.9 | schematic |
| pm_ota1_cm | 55 deg | 65.8 | 68.8 | 60.8 | schematic |
| pm_ota2, worse phase | 55 deg | 81.6 | 86.7 | 78.6 | schematic |
| test_count: 256-cycle shorted count | 1% FS | 0 (128 of 256) | 0 (128 of 256) | 0 (128 of 256) | schematic |
| power_g8: modulator + controller held in reset | 120 uW | 81.65 uW (76.30 + 5.36) | | | schematic |
| startup | 100 cycles | 63 | 71 | 64 | schematic |
| rc_tune_low / rc_tune_high | -25% / +25% | -36.4% / +27.3% | -36.4% / +27.3% | -36.4% / +27.3% | schematic |
| ota1_offset (project row), 8 samples | 3 mV | 1.42 mV | 1.36 mV | 1.42 mV | schematic |
| quant_margin (project row) | 4 ns | 8.73 ns | 11.18 ns | 7.21 ns | schematic |
| sndr_g1, dr, sfdr_g1, model_agreement | | not built | | | model |
| logic_bench, reset_test, flow rows | | not built | | | logic |

The whole modulator costs about 4.2 s of CPU per clock cycle at tt: mean_g8 run alone for 64 cycles with ngspice's `rusage` (the schematic deck that signoff wrote for commit 4769a06, shortened to 10 us, outside CI) took 269 s, about 1200 timepoints a cycle at 2.9 Newton iterations each. That is six times the 0.7 s budget. About three quarters of the timepoints sit at the floor of the 0.2 ns maximum step that the modulator benches need (design notes), and device evaluation takes nearly all of the time. In the CI run named above, with eight simulations sharing the machine's eight cores, mean_g8's 576 cycles took 39 minutes (4.0 s a cycle) and testmode's 551 cycles 51 to 52 minutes (about 5.6 s a cycle, with the controller in d_cosim). The power bench runs the controller's gate netlist in a transient of its own (benches/power.py), because beside the modulator it cost over 50 s a cycle and ran past a 120-minute time-out in an earlier CI run; in the run above its modulator deck took 9 minutes and its controller deck 6.

The controller idles at 5.36 uW (4.5 uA) in that bench, with dout toggling at every cycle, against 2 uA in the supply-current budget of the plan; the total stays 38 uW below the limit.

OTA1's input-referred noise is an estimate from .noise of the OTA alone (57 nV/rtHz averaged over 100 Hz to 25 kHz at tt), which is above the 45 nV/rtHz of the noise budget. ngspice has no periodic noise analysis, so the noise of the clocked circuit has not been simulated.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the controller netlists and runs the modulator at G = 8 and tt (`signoff sim signoff/modulator.toml mean_g8 --corner tt`), printing its figures |
| `make test` | Builds everything from source and runs the project's own tests |
| `make signoff` | Runs `signoff run` on every configuration in signoff/ (this is what CI runs after `make test`) |

The test command is `make test`. CI (`.ci/run`) installs what it needs, runs `make test`, prints the pending list and runs `make signoff`.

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
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| tests/ | tests of the project's scripts |
| doc/ | design review, review table and design notes |
