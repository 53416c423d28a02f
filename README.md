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

RESULTS_TABLE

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
| benches/ | ngspice testbenches, one per bench of signoff/modulator.toml |
| scripts/ | the controller's synthesis script and its netlist writer |
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| tests/ | tests of the project's scripts |
| doc/, docs/ | design review, review table and design notes |
