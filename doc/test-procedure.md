# Production test procedure

Production test first trims the R * C1 tuning code from the SNDR of a tone, and then measures OTA1's offset and the gain of each of the eight gain codes from counts that the test controller shifts out. The tester needs a clock, DC sources, a sine source, a capture of dout and a meter for the reference, and it probes no analog node.

## Settings

Every step runs with the part supplied and biased as below. The tester measures VREFP - VREFN at the part's pins with its own meter, and that reading is Vref in the arithmetic of the gain readings.

| Pin | Setting |
|---|---|
| vdd | 1.2 V |
| vrefp | 0.70 V |
| vrefn | 0.10 V, so Vref = VREFP - VREFN is 0.6 V nominal |
| ibias | 2 uA drawn from the pin to ground |
| clk | 6.4 MHz |
| rst_n | high |
| inp, inn | 0.40 V common mode, each driven through the board's 100 Ohm |
| t2 t1 t0 | each code in turn during the trim, then the code that the trim picks |

## Trim

R * C1 sets the first integrator's gain a1 = T / (R * C1) and with it the loop's k = c / (a1 * b) = (16/7) * R * C1 / 625 ns. The SNDR falls steeply below k of about 2 and is flat over several codes above it, while the kit's spread of R * C1 is about +-20%. A DC count does not move with R * C1, so the trim reads the SNDR itself.

1. The tester holds test_en low, so the controller stays in reset and the inputs are not shorted, and sets g2 g1 g0 to 000 (G = 1).
2. It applies a -3 dBFS sine at 8105.47 Hz, a differential peak of 0.4247 V about the 0.40 V common mode (inp at 0.40 V + 0.2124 V sin, inn at 0.40 V - 0.2124 V sin) through the board's 100 Ohm per side. The tone is bin 83 of 65536 samples at 6.4 MHz.
3. At each of the eight tuning codes it sets t2 t1 t0, lets 256 clocks pass and then captures 65536 bits of dout at the rising edge of clk. A capture takes 10.24 ms, and the eight codes with their settling clocks take about 82 ms.
4. Each capture is analysed for its SNDR as the project's spectrum code does it (scripts/spectrum.py): the bits as +-1, a 7-term Blackman-Harris window, the tone at bin 83 and the noise and distortion over the rest of the 25 kHz band, against a full-scale sine.
5. The SNDRs of each three adjacent codes are averaged (codes 0 to 2, 1 to 3, and so on to 5 to 7), and the middle code of the highest average is picked, so the pick is one of codes 1 to 6. A tie goes to the lower code.
6. The picked code is written into the part's t2 t1 t0 pins, or into the system's register that drives them, and every later reading uses it.

The average keeps the pick off the steep side of the curve below k of about 2, where one lucky capture could otherwise win, and off the ends of the bank. One capture carries one record's noise, and at a fixed code the SNDR of one record spreads over about 2 dB. Above k of about 2 the SNDR is flat over several codes, so any code there serves. For example, captures of 72.1, 74.3, 76.9, 77.4, 77.1, 77.3, 76.95 and 76.6 dB at codes 0 to 7 give averages of 74.43, 76.20, 77.13, 77.27, 77.12 and 76.95 dB for the windows centred on codes 1 to 6, and the trim picks code 4 although code 3 gave the best single capture.

The tone's third harmonic (24.3 kHz) falls in band at this frequency. The loop's own distortion, and how it moves with k, show most here, which is why this is the trim tone.

The model bench (`signoff sim signoff/modulator.toml model --corner C`) runs exactly this at each corner, with one noise seed standing for the tester's capture, and prints the pick. It also runs four more seeds at every code (seeds 1 to 4, where the tester's capture is seed 5), and its trim_pick row requires that the pick lie within one code of a code whose mean SNDR over those seeds is within 0.5 dB of the best mean. sndr_g1 is then read at the picked code as the worst of four seeds and four tones.

In CI's run of commit 7d60fbf (`signoff run signoff/modulator.toml`, model bench at each corner, integ1 extracted, the other blocks from their schematics, the .noise estimate as the noise) the trim went as follows.

| Corner | R * C1 at codes 0 to 7 (ns) | Capture SNDR at codes 0 to 7 (dB) | Pick | Best mean code | sndr_g1 at the pick (dB) |
|---|---|---|---|---|---|
| tt | 423, 480, 537, 595, 652, 709, 766, 824 | 73.31, 76.67, 77.12, 77.43, 77.36, 77.21, 78.20, 77.36 | 5 | 3 | 76.29 |
| ss_cold | 506, 575, 645, 714, 783, 852, 922, 991 | 75.70, 78.63, 77.97, 77.74, 77.20, 76.64, 77.83, 77.13 | 2 | 2 | 76.35 |
| ff_hot | 350, 397, 444, 491, 538, 584, 631, 678 | 69.87, 71.36, 72.82, 76.02, 76.61, 77.53, 77.29, 76.47 | 5 | 7 | 77.05 |

At tt the single best capture is code 6 (78.20 dB), and the windows of codes 4 to 6 and of 5 to 7 sum to the same 232.77 dB at the printed precision. The bench, which works on the unrounded figures, picked code 5. At every corner the pick lies among the codes whose four-seed mean is within 0.5 dB of the best.

## Taking a reading

The gain and offset readings go through the test controller. The tester sets the pins below before it raises test_en.

| Pin | Setting |
|---|---|
| g2 g1 g0 | the code under test |
| dc_read | low for a shorted reading, high for a reading at the tester's input |
| win256 | low, for the 4096-cycle window |
| inp, inn | the tester's DC input about the 0.40 V common mode, or, for a shorted reading, both pins driven from one 0.40 V source: the short cannot hold two sources together, and any difference between them reads as OTA1's offset |

Two clocks after test_en rises the controller leaves reset. It shorts the inputs unless dc_read is high, lets the loop settle for 64 clocks, counts the ones of dout over 4096 clocks and shifts the 13-bit count out on sdo, MSB first, while sdo_valid is high for 13 clocks. done then rises and stays high. The tester reads sdo at the falling edge of clk while sdo_valid is high, and drops test_en, which resets the controller and releases the short at once. A reading takes 4175 clocks (0.65 ms). The 256-cycle window (win256 high) is 16 times coarser, and we use it only as a quick go/no-go count of the shorted inputs.

## Readings and arithmetic

Three readings are taken at every code k, 24 in all, which take about 16 ms.

| Reading | dc_read | Input at the pins (differential) | At code 0 | At code 7 |
|---|---|---|---|---|
| Shorted | low | 0 V (both pins driven from one 0.40 V source, and shorted inside) | 0 | 0 |
| Plus | high | +0.3 V / (k + 1), half of the code's full scale | +300 mV | +37.5 mV |
| Minus | high | -0.3 V / (k + 1) | -300 mV | -37.5 mV |

A count c over N clocks gives the bitstream mean m = 2c / N - 1. At DC the loop balances the currents into OTA1's summing node, and that gives

```
m = G * v / Vref + (G + 1) * Vos / Vref
```

where v is the differential input at the pins, Vref the measured VREFP - VREFN, G the gain of the code and Vos the input offset of OTA1. The offset enters G + 1 times because the summing node sees both the input resistor (R / G) and the DAC resistor (R). With m0, m+ and m- the means of the three readings at one code, and v+ and v- the two inputs,

```
G   = Vref * (m+ - m-) / (v+ - v-)
Vos = Vref * m0 / (G + 1)
```

The offset is the same in both DC readings, so it drops out of G. The gain error of code k is G / (k + 1) - 1. We take Vos from code 7, where one count is finest. The offset referred to the pins at any code is then Vos * (1 + 1 / G), or Vref * m0 / G from that code's own shorted reading.

G is proportional to the measured Vref, so an error of the tester's meter moves every code alike. A reading 2 mV off the true 0.6 V moves every gain by 0.33%, a third of the 1% limit. Each code is therefore also reported as its step G_n / G_1, its gain over the gain of code 0, where n = k + 1 is the code's nominal gain. Vref cancels in the step, which is nominally n:

```
G_n / G_1 = [(m+ - m-) / (v+ - v-)] at code k / [(m+ - m-) / (v+ - v-)] at code 0
```

The steps check the gain network on its own, and the absolute gain of code 0 ties it to the measured reference.

The G that the counts give is the loop's DC gain, which is what the part delivers. It sits a little below the ratio of the input and DAC conductances, because OTA1's summing node moves by x1 / A0 and the second integrator holds the mean of x1 at (c / b) * Vref * m. The counts therefore see G / (1 + (G + 1) * (c / b) / A0), which is 0.10% below the ratio at G = 8 with the model's A0 (a0_1) of 5000.

## Resolution

One count of 4096 moves the mean by 2 / 4096, which is 0.049% FS.

| Figure | One count |
|---|---|
| Gain, from readings at +-0.5 FS | 0.049% |
| Step G_n / G_1, one count in either code's readings | 0.049% |
| OTA1 offset at code 0 | 0.146 mV |
| OTA1 offset at code 7 | 0.033 mV |
| Offset at the pins, code 0 | 0.293 mV |
| Offset at the pins, code 7 | 0.037 mV |

A second-order loop does not hold a window's count to exactly one bit, because the integrators' states at the start and the end of the window differ. In the worked example below every derived gain lands within about one count of the model's own. A step takes the counts of two codes, so its error can reach about two counts.

## Worked example

benches/procedure_tb.sv takes the 24 readings from the model through the controller, reading sdo as a tester would, and benches/procedure.py does the arithmetic (`python3 benches/procedure.py`). The model was given 1.5 mV of OTA1 offset and input conductances 0.1% above nominal at even codes and 0.1% below at odd codes. Everything else is at the model's nominal values, without noise. These values are illustrative and are not extracted from the circuit. procedure.py takes other model parameters from a JSON file (`--params FILE`) and another meter reading of Vref (`--vref-reading VOLTS`), and uses the model's own 0.6 V when none is given.

The path ratio below is g_in * (1 / g_dac + r_drive), so the DAC driver's 300 Ohm adds 0.125% to every code. The model DC gain is that ratio with OTA1's finite gain, as above. The model step is the model DC gain over that of code 0, and each gap is the derived figure against the model's.

| Code | Shorted | +0.5 FS | -0.5 FS | Path ratio | Model DC gain | Derived gain | Gap (%) | Model step | Derived step | Step gap (%) | OTA1 offset (mV) | Offset at the pins (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2058 | 3084 | 1032 | 1.00225 | 1.00202 | 1.00195 | -0.007 | 1.00000 | 1.00000 | +0.000 | 1.463 | 2.924 |
| 1 | 2064 | 3087 | 1040 | 2.00050 | 1.99981 | 1.99902 | -0.039 | 1.99578 | 1.99513 | -0.033 | 1.563 | 2.345 |
| 2 | 2069 | 3094 | 1043 | 3.00675 | 3.00538 | 3.00439 | -0.033 | 2.99931 | 2.99854 | -0.026 | 1.536 | 2.048 |
| 3 | 2074 | 3097 | 1050 | 4.00099 | 3.99871 | 3.99805 | -0.017 | 3.99064 | 3.99025 | -0.010 | 1.524 | 1.905 |
| 4 | 2079 | 3104 | 1053 | 5.01126 | 5.00782 | 5.00732 | -0.010 | 4.99771 | 4.99756 | -0.003 | 1.512 | 1.814 |
| 5 | 2083 | 3107 | 1060 | 6.00149 | 5.99669 | 5.99707 | +0.006 | 5.98459 | 5.98538 | +0.013 | 1.465 | 1.710 |
| 6 | 2088 | 3115 | 1063 | 7.01576 | 7.00934 | 7.01367 | +0.062 | 6.99519 | 7.00000 | +0.069 | 1.462 | 1.671 |
| 7 | 2094 | 3117 | 1070 | 8.00199 | 7.99377 | 7.99609 | +0.029 | 7.97764 | 7.98051 | +0.036 | 1.498 | 1.685 |

At code 7 the arithmetic runs as follows.

| Step | Value |
|---|---|
| m0 = 2 * 2094 / 4096 - 1 | 0.02246 |
| m+ = 2 * 3117 / 4096 - 1 | 0.52197 |
| m- = 2 * 1070 / 4096 - 1 | -0.47754 |
| G = 0.6 * (m+ - m-) / 0.075 | 7.99609 |
| Vos = 0.6 * m0 / (G + 1) | 1.498 mV |
| G_8 / G_1 = 7.99609 / 1.00195 | 7.98051 |

The derived offset is 1.498 mV against the model's 1.500 mV, with 0.033 mV a count. The largest gain gap is 0.062% at code 6, about one count, and the largest step gap is 0.069%, also at code 6. The path ratios' 0.1% steps show through, for example code 0 at +0.20% and code 1 at -0.05% from nominal.

With `--vref-reading 0.602`, as if the meter read 2 mV high, the same counts give every derived gain 0.33% higher, with gaps from +0.294% to +0.395%, and every step exactly as above.

To check the finite-gain term, the same bench was also run with nominal input conductances, 1.5 mV of offset and A0 lowered to 500. At code 7 the model's DC gain then falls 1.02% below the path ratio, and the derived gain landed 0.017% from the DC gain, with no code further off than 0.078% (code 4) and no step further off than 0.083%.

## At tt, with the circuit's parameters

The model bench writes the parameters that it took from the block runs to model_overrides.json in its run folder. We ran `signoff sim signoff/modulator.toml model --corner tt` on the circuit of commit 3076fbf (integ1 extracted, the other blocks from their schematics, the loop at k = 16/7 at code 4), and then `python3 benches/procedure.py --params FILE` on that file with offset1 set to 1.46 mV, the largest OTA1 offset of the gain bench's 8 mismatch samples at tt in CI of commit 7d60fbf. With nominal devices the extracted OTA1 has no offset of its own. The noise density of the .noise estimate (173 nV/rtHz at G = 1) is on in these runs. The path ratios include the 189 Ohm of the DAC drivers and the reference, and OTA1's A0 is 6797 (76.6 dB).

| Code | Shorted | +0.5 FS | -0.5 FS | Path ratio | Model DC gain | Derived gain | Gap (%) | Model step | Derived step | Step gap (%) | OTA1 offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2058 | 3082 | 1033 | 1.00079 | 1.00062 | 1.00049 | -0.013 | 1.00000 | 1.00000 | +0.000 | 1.464 |
| 1 | 2063 | 3088 | 1038 | 2.00157 | 2.00107 | 2.00195 | +0.044 | 1.99983 | 2.00098 | +0.057 | 1.464 |
| 2 | 2068 | 3092 | 1044 | 3.00236 | 3.00135 | 3.00000 | -0.045 | 2.99950 | 2.99854 | -0.032 | 1.465 |
| 3 | 2073 | 3097 | 1048 | 4.00314 | 4.00146 | 4.00195 | +0.012 | 3.99899 | 4.00000 | +0.025 | 1.464 |
| 4 | 2079 | 3102 | 1054 | 5.00393 | 5.00140 | 5.00000 | -0.028 | 4.99832 | 4.99756 | -0.015 | 1.514 |
| 5 | 2083 | 3107 | 1059 | 6.00471 | 6.00118 | 6.00000 | -0.020 | 5.99748 | 5.99707 | -0.007 | 1.465 |
| 6 | 2088 | 3113 | 1064 | 7.00550 | 7.00078 | 7.00342 | +0.038 | 6.99647 | 7.00000 | +0.050 | 1.464 |
| 7 | 2093 | 3117 | 1069 | 8.00628 | 8.00022 | 8.00000 | -0.003 | 7.99529 | 7.99610 | +0.010 | 1.465 |

The offset derived at code 7 is 1.465 mV against the model's 1.460 mV, within one count (0.033 mV). Every derived gain lies within 0.045% of the model's DC gain, less than one count of 0.049%, and every step within 0.057% of the model's.
