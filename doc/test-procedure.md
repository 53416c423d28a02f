# Production test procedure

Production test measures OTA1's offset and the gain of each of the eight gain codes from counts that the test controller shifts out. The tester needs a clock, DC sources on the inputs and the digital pins, and it probes no analog node.

## Taking a reading

The tester holds rst_n high, runs clk at 6.4 MHz and sets the other pins as below before it raises test_en.

| Pin | Setting |
|---|---|
| g2 g1 g0 | the code under test |
| dc_read | low for a shorted reading, high for a reading at the tester's input |
| win256 | low, for the 4096-cycle window |
| inp, inn | the tester's DC input, or 0 V for a shorted reading |

Two clocks after test_en rises the controller leaves reset. It shorts the inputs unless dc_read is high, lets the loop settle for 64 clocks, counts the ones of dout over 4096 clocks and shifts the 13-bit count out on sdo, MSB first, while sdo_valid is high for 13 clocks. done then rises and stays high. The tester reads sdo at the falling edge of clk while sdo_valid is high, and drops test_en, which resets the controller and releases the short at once. A reading takes 4175 clocks (0.65 ms). The 256-cycle window (win256 high) is 16 times coarser, and we use it only as a quick go/no-go count of the shorted inputs.

## Readings and arithmetic

Three readings are taken at every code k, 24 in all, which take about 16 ms.

| Reading | dc_read | Input at the pins (differential) | At code 0 | At code 7 |
|---|---|---|---|---|
| Shorted | low | 0 V (shorted inside) | 0 | 0 |
| Plus | high | +0.3 V / (k + 1), half of the code's full scale | +300 mV | +37.5 mV |
| Minus | high | -0.3 V / (k + 1) | -300 mV | -37.5 mV |

A count c over N clocks gives the bitstream mean m = 2c / N - 1. At DC the loop balances the currents into OTA1's summing node, and that gives

```
m = G * v / Vref + (G + 1) * Vos / Vref
```

where v is the differential input at the pins, Vref = VREFP - VREFN = 0.6 V, G the gain of the code and Vos the input offset of OTA1. The offset enters G + 1 times because the summing node sees both the input resistor (R / G) and the DAC resistor (R). With m0, m+ and m- the means of the three readings at one code, and v+ and v- the two inputs,

```
G   = Vref * (m+ - m-) / (v+ - v-)
Vos = Vref * m0 / (G + 1)
```

The offset is the same in both DC readings, so it drops out of G. The gain error of code k is G / (k + 1) - 1. We take Vos from code 7, where one count is finest. The offset referred to the pins at any code is then Vos * (1 + 1 / G), or Vref * m0 / G from that code's own shorted reading.

The G that the counts give is the loop's DC gain, which is what the part delivers. It sits a little below the ratio of the input and DAC conductances, because OTA1's summing node moves by x1 / A0 and the second integrator holds the mean of x1 at (c / b) * Vref * m. The counts therefore see G / (1 + (G + 1) * (c / b) / A0), which is 0.09% below the ratio at G = 8 with the model's A0 (a0_1) of 5000.

## Resolution

One count of 4096 moves the mean by 2 / 4096, which is 0.049% FS.

| Figure | One count |
|---|---|
| Gain, from readings at +-0.5 FS | 0.049% |
| OTA1 offset at code 0 | 0.146 mV |
| OTA1 offset at code 7 | 0.033 mV |
| Offset at the pins, code 0 | 0.293 mV |
| Offset at the pins, code 7 | 0.037 mV |

A second-order loop does not hold a window's count to exactly one bit, because the integrators' states at the start and the end of the window differ. In the worked example below every derived gain lands within about one count of the model's own.

## Worked example

benches/procedure_tb.sv takes the 24 readings from the model through the controller, reading sdo as a tester would, and benches/procedure.py does the arithmetic (`python3 benches/procedure.py`). The model was given 1.5 mV of OTA1 offset and input conductances 0.1% above nominal at even codes and 0.1% below at odd codes. Everything else is at the model's nominal values, without noise. These values are illustrative and are not extracted from the circuit. procedure.py takes other model parameters from a JSON file (`--params FILE`).

The path ratio below is g_in * (1 / g_dac + r_drive), so the DAC driver's 300 Ohm adds 0.125% to every code. The model DC gain is that ratio with OTA1's finite gain, as above.

| Code | Shorted | +0.5 FS | -0.5 FS | Path ratio | Model DC gain | Derived gain | Gap (%) | OTA1 offset (mV) | Offset at the pins (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2058 | 3085 | 1032 | 1.00225 | 1.00205 | 1.00244 | +0.039 | 1.463 | 2.923 |
| 1 | 2064 | 3087 | 1040 | 2.00050 | 1.99990 | 1.99902 | -0.044 | 1.563 | 2.345 |
| 2 | 2069 | 3094 | 1043 | 3.00675 | 3.00555 | 3.00439 | -0.038 | 1.536 | 2.048 |
| 3 | 2074 | 3097 | 1050 | 4.00099 | 3.99900 | 3.99805 | -0.024 | 1.524 | 1.905 |
| 4 | 2078 | 3104 | 1053 | 5.01126 | 5.00825 | 5.00732 | -0.018 | 1.463 | 1.755 |
| 5 | 2084 | 3108 | 1061 | 6.00149 | 5.99729 | 5.99707 | -0.004 | 1.507 | 1.759 |
| 6 | 2089 | 3115 | 1063 | 7.01576 | 7.01014 | 7.01367 | +0.050 | 1.499 | 1.713 |
| 7 | 2094 | 3117 | 1070 | 8.00199 | 7.99479 | 7.99609 | +0.016 | 1.498 | 1.685 |

At code 7 the arithmetic runs as follows.

| Step | Value |
|---|---|
| m0 = 2 * 2094 / 4096 - 1 | 0.02246 |
| m+ = 2 * 3117 / 4096 - 1 | 0.52197 |
| m- = 2 * 1070 / 4096 - 1 | -0.47754 |
| G = 0.6 * (m+ - m-) / 0.075 | 7.99609 |
| Vos = 0.6 * m0 / (G + 1) | 1.498 mV |

The derived offset is 1.498 mV against the model's 1.500 mV, with 0.033 mV a count. The largest gain gap is 0.050% at code 6, about one count. The path ratios' 0.1% steps show through, for example code 0 at +0.24% and code 1 at -0.05% from nominal.

To check the finite-gain term, the same bench was also run with nominal input conductances, 1.5 mV of offset and A0 lowered to 500. At code 7 the model's DC gain then falls 0.9% below the path ratio, and the derived gain landed 0.012% from the DC gain, with no code further off than 0.063%.

## At tt, with the circuit's parameters

The model bench writes the parameters that it took from the block runs to model_overrides.json in its run folder. We ran `signoff sim signoff/modulator.toml model --corner tt` on the extracted integ1, and then `python3 benches/procedure.py --params FILE` on that file with offset1 set to 1.46 mV, the largest OTA1 offset of the gain bench's 8 mismatch samples at tt in CI. With nominal devices the extracted OTA1 has no offset of its own. The noise density of the .noise estimate (173 nV/rtHz at G = 1) is on in these runs. The path ratios include the 189 Ohm of the DAC drivers and the reference, and OTA1's A0 is 6797 (76.6 dB).

| Code | Shorted | +0.5 FS | -0.5 FS | Path ratio | Model DC gain | Derived gain | Gap (%) | OTA1 offset (mV) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2057 | 3082 | 1033 | 1.00079 | 1.00064 | 1.00049 | -0.015 | 1.318 |
| 1 | 2063 | 3088 | 1039 | 2.00157 | 2.00113 | 2.00098 | -0.008 | 1.464 |
| 2 | 2068 | 3093 | 1044 | 3.00236 | 3.00147 | 3.00146 | -0.000 | 1.464 |
| 3 | 2073 | 3097 | 1048 | 4.00314 | 4.00167 | 4.00195 | +0.007 | 1.464 |
| 4 | 2078 | 3102 | 1054 | 5.00393 | 5.00172 | 5.00000 | -0.034 | 1.465 |
| 5 | 2083 | 3107 | 1058 | 6.00471 | 6.00162 | 6.00293 | +0.022 | 1.464 |
| 6 | 2088 | 3112 | 1064 | 7.00550 | 7.00137 | 7.00000 | -0.020 | 1.465 |
| 7 | 2093 | 3117 | 1069 | 8.00628 | 8.00098 | 8.00000 | -0.012 | 1.465 |

The offset derived at code 7 is 1.465 mV against the model's 1.460 mV, within one count (0.033 mV), and every derived gain lies within 0.034% of the model's DC gain, less than one count of 0.049%.
