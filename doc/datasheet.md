# drystone-baseband datasheet

drystone-baseband is a second-order hybrid continuous-time/discrete-time sigma-delta modulator for one 25 kHz baseband channel on IHP SG13G2. It samples at 6.4 MHz (OSR 128) and gives a one-bit stream, dout, whose mean follows the input. The first integrator is active-RC, and its input resistor bank sets the gain G = code + 1 (1 to 8) while the DAC resistor stays fixed, so the loop does not change with the gain. A 3-bit tuning bank trims the first integrator's R * C1 against process. The second integrator is switched-capacitor, the quantizer a StrongARM latch, and a kit flip-flop retimes each decision at the start of ph2 to drive the NRZ resistive DAC. A test controller shorts the inputs, counts the ones of dout over 4096 or 256 clocks and shifts the count out, for production test.

The figures below come from three kinds of run, and each says which:

- **model**: the timed real-number SystemVerilog model (model/modulator.sv), whose parameters the model bench takes from ngspice runs of the cells at the same corner. Its noise is an estimate from .noise of the first integrator, because ngspice's devices make no noise in a transient.
- **extracted**: transistor runs in which integ1 (OTA1, the resistor bank and the tuning banks) is the netlist that Magic extracted from its layout, and every other block is a schematic.
- **schematic**: transistor runs of schematic blocks only.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | analog in | Differential input, common mode 0.40 V. Full scale is 0.6 V / G differential peak |
| vrefp, vrefn | analog in | References, 0.70 V and 0.10 V. Full scale is VREFP - VREFN |
| ibias | analog in | Bias current, 2 uA drawn from the pin to ground |
| clk | in | Sampling clock, 6.4 MHz, from 0 to VDD |
| g2 g1 g0 | in | Gain code, G = code + 1 |
| t2 t1 t0 | in | R * C1 tuning code, 4 nominal, set by the production trim (Production test and trim) |
| short | in | Shorts the inputs through a transmission gate (driven by the test controller) |
| dout | out | Bitstream, 1 for a positive decision. It changes shortly after clk falls and is read at the rising edge of clk |
| vdd, vss | supply | 1.08 to 1.32 V |

The test controller (rtl/testctl.sv) sits beside the modulator.

| Pin | Direction | Function |
|---|---|---|
| clk, dout | in | From the modulator's clock and output |
| rst_n | in | Reset, active low |
| test_en | in | Starts a test. Dropping it resets the controller and releases short at once |
| win256 | in | 256-clock window instead of 4096 |
| dc_read | in | Keeps the inputs unshorted, for a reading at a tester-applied input |
| short | out | To the modulator's short pin |
| sdo, sdo_valid | out | The 13-bit count, MSB first, while sdo_valid is high |
| done | out | High after the shift |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 6.4 MHz |
| Signal band | 25 kHz |
| Gain | 1 to 8 in steps of 1 |

The corners simulated are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). The block benches and mean512 also ran at five crossings of these ranges (README).

## Results

Every figure is from CI's `signoff run` of commit 2179a0c unless another run is named. Transistor figures are the worst over the corners and, where samples are named, over 8 fixed-seed mismatch samples. Model figures are the worst over seeds 1 to 4 and, for SNDR and SFDR, over tones at bins 31, 83, 157 and 233 of 65536 samples (3.0, 8.1, 15.3 and 22.8 kHz), at the tuning code that the production trim picks.

| Parameter | Condition | Specification | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Peak SNDR | G = 1, -3 dBFS, worst of four seeds and four tones | at least 76 dB | 76.04 dB | 76.46 dB | 76.55 dB | model, noise estimated |
| Dynamic range | G = 1 full scale to the G = 8 floor, worst of four seeds | at least 86 dB | 91.04 dB | 91.41 dB | 90.45 dB | model, noise estimated |
| SFDR | G = 1, -3 dBFS, worst of four seeds and four tones | 85 dB (stretch) | 78.86 dB | 78.96 dB | 79.52 dB | model |
| Gain error, worst code | untrimmed, 8 samples | at most 1% | 0.131% | 0.272% | 0.191% | integ1 extracted |
| Bitstream mean error | G = 1, 0.25 FS, 512 cycles | at most 2% FS | 0.0051% | 0.0055% | 0.0047% | integ1 extracted |
| Bitstream mean error | G = 8, 0.25 FS, 512 cycles | at most 2% FS | 0.067% | | | integ1 extracted |
| Model against transistors | mean of the same 512 decisions | at most 1% FS | 0 | 0 | 0.39% | model and integ1 extracted |
| Model against transistors | x1 and x2 at the sample instants, rms and peak, largest gap | 16% (project) | 10.2% | 7.5% | 13.8% | model and integ1 extracted |
| Shorted test count | 256 clocks, from mid-scale, one count 0.78% FS | at most 1% FS | 0.78% (127) | 0 (128) | 0 (128) | integ1 extracted, controller in d_cosim |
| Supply power | G = 8, controller held in reset | at most 120 uW | 75.7 uW | | | integ1 extracted |
| Start-up | supply ramp to settled output common modes | at most 100 cycles | 63 | 71 | 62 | integ1 extracted |
| OTA1 phase margin | loaded loop, worst code | at least 55 deg | 70.1 deg | 73.0 deg | 62.9 deg | schematic |
| OTA1 common-mode phase margin | loaded loop | at least 55 deg | 62.6 deg | 67.4 deg | 56.6 deg | schematic |
| OTA2 phase margin | worse of ph1 and ph2 | at least 55 deg | 81.7 deg | 86.9 deg | 78.5 deg | schematic |
| Tuning range of C1 | codes 0 and 7 against code 4 | -25% / +25% | -36.4% / +27.3% | -36.4% / +27.3% | -36.4% / +27.3% | schematic |
| Tuning code picked by the trim | middle of the best three adjacent captures | | 6 (767 ns) | 2 (645 ns) | 5 (584 ns) | model bench, integ1 extracted |
| OTA1 offset | 8 samples | | 1.45 mV | 1.53 mV | 1.44 mV | integ1 extracted |
| Input noise, averaged over 100 Hz to 25 kHz | G = 1 / G = 8, at the pins | | 173 / 75 nV/rtHz | 157 / 67 nV/rtHz | 183 / 80 nV/rtHz | .noise of integ1 extracted, estimate |
| x1 and x2 peak, per side | G = 1, -3 dBFS | 0.3 V and 0.2 V (budget) | 0.186 / 0.074 V | 0.206 / 0.089 V | 0.229 / 0.110 V | model |
| Controller bench | around the model | 0 failures | 0 | | | RTL and model |
| Controller reset test | unknown outputs after reset | 0 | 0 | | | RTL |
| Controller flow | routing, antenna and DRC violations, chip-level density markers left out; worst slack | 0; at least 0 ns | 0; 0.112 ns | | | stock OpenROAD flow, slow and fast corners |
| integ1 area | drawn, DRC clean, LVS matched | | 97471 um2 | | | layout |

Bin 83 is the worst tone at every corner, because its third harmonic (24.3 kHz) falls in band, and it also sets the SFDR, which misses the 85 dB stretch row. The peak SNDR holds with 0.04 dB of margin at tt, 0.46 dB at ss_cold and 0.55 dB at ff_hot. That is inside the spread over seeds, which is about 2 dB for one record at one code and tone, so the figure should be read as at the limit rather than above it. The dynamic range is G = 1 full scale against the in-band noise floor at G = 8 under a -60 dBFS tone, referred to the input. The noise in both is the .noise estimate, averaged in power over 100 Hz to 25 kHz with flicker included, of which the resistors give 126 nV/rtHz at G = 1 at tt.

The flow's own KLayout check also reports 13 global density and 800 um coverage markers on the routed controller (Activ, GatPoly and Metal1 to Metal5 at 11 to 24% against minimums of 15 to 35%). Those rules are judged on the whole chip after its fill, and the stock fill cannot reach them on a 138 um block, so they are printed apart and not counted as violations.

## Plots

The plots from `make datasheet-plots` (all below but the transistor spectrum) were made on the cells and model of commit 7d60fbf. Its integ1 placed the tuning array's columns and tight rows at a 14.26 um pitch, where they now sit at 14.32 um, so where a plot and the table above differ, the table (commit 2179a0c) holds for the circuit as it is now.

SNDR against R * C1 at G = 1 and -3 dBFS at the three corners, from the model with each corner's parameters (the runs build/signoff/plots_model_C of `make datasheet-plots`, on the cells and model of commit 7d60fbf, integ1 extracted, the other blocks from their schematics), with C1 set for each R * C1. Each point is the worst of seeds 1 to 4 and the four tones, and the ticks mark each corner's tuning codes. SNDR falls steeply below k of about 2 and lies between about 75.3 and 77.2 dB from there to 1000 ns, so any code on that plateau serves, and the worst of four seeds crosses the 76 dB limit at several points of it. The noise is the .noise estimate.

![SNDR against R * C1](sndr_vs_rc.png)

SNDR at G = 1, -3 dBFS and bin 83 against tuning code at each corner, from the same model bench runs, as the production trim sees it: the tester's capture (one noise seed) and the mean of seeds 1 to 4 at each code, with a star at the picked code. The untrimmed code 4 lies at 651, 783 and 538 ns at tt, ss_cold and ff_hot, where the means are 77.4, 77.2 and 76.8 dB.

![SNDR against tuning code](sndr_vs_code.png)

SNDR against input amplitude, model at tt, at the seed of the bench's worst record (`make datasheet-plots`). The dynamic range on this plot is G = 1 full scale over the input at which the G = 8 SNDR curve crosses 0 dB, interpolated between sweep points, which differs from the table's definition above.

![SNDR against amplitude](sndr_vs_amplitude.png)

Output spectrum of the model at tt, G = 1, -3 dBFS, the bench's worst record (bin 83):

![model spectrum](spectrum_model.png)

Output spectrum of the transistor modulator at tt (integ1 extracted, the other blocks schematic), G = 1, -3 dBFS at 7812.5 Hz, 4096 cycles after 200, from `make spectrum` on commit 4c94350. The record is too short for an SNDR, because only 4 of the band's 16 bins are left for noise, so it is judged on its third harmonic. That reads -74.7 dBc, against -75.2 dBc for the noiseless model at tt on the same cycles and -80.5 to -73.7 dBc over 16 successive model windows. The transistors make no noise in a transient.

![transistor spectrum](spectrum_transistor.png)

Gain error of each code at the three corners, transistor gain bench with 8 mismatch samples, integ1 extracted:

![gain codes](gain_codes.png)

Supply power at G = 8 and tt, from the power bench (integ1 extracted), against the supply-current budget:

![power](power.png)

The drawn integ1 (351.9 x 276.2 um, commit 1c8a811). signoff's DRC does not flag a Metal5 space under the 0.6 um that M5.f asks beside a line wider than 10 um, so that rule was measured on this GDS with a KLayout space check run by hand, which found no pair under 0.6 um; CI does not run it.

![integ1 layout](integ1_layout.png)

## Production test and trim

The production test procedure (the Production test procedure document beside this one) first trims R * C1. At G = 1 the tester applies a -3 dBFS sine at 8105.47 Hz, captures 65536 bits of dout at each of the eight tuning codes, computes each capture's SNDR, and keeps the middle code of the three adjacent codes whose SNDRs sum highest, about 82 ms in all. The model bench runs that trim at each corner and picks code 6 at tt, 2 at ss_cold and 5 at ff_hot. At ss_cold and ff_hot the pick lies among the codes whose four-seed mean is within 0.5 dB of the best; at tt it lies one code from them (code 6's mean is 0.56 dB below code 4's), which the trim_pick row allows. The procedure then derives OTA1's offset from a shorted count and each gain step from counts at plus and minus half of that code's full scale, all over 4096 clocks, where one count is 0.049% of full scale. Each step is reported as G_k / G_1, in which the reference cancels, beside the absolute gain with the tester's reading of VREFP - VREFN.
