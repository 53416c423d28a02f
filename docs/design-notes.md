# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. They are grouped by block.

## Second integrator (ota2, integ2)

- **x2 pinned at 0.07 V.** The first CMFB acted on a second-stage sink with cross-coupled first-stage loads. That left only 15 dB in the first stage, and the width-ratioed mirrors in weak inversion were 30% off. We moved to current-source loads and set the common mode through the tail.
- **Positive common-mode feedback.** Any gate in the first stage reaches the output through two inversions, so a capacitively sensed cmfb fed straight to the tail closes a positive loop. The cmfb voltage now passes through its own NMOS-into-PMOS-diode inverter before it steers the tail.
- **Virtual-ground common mode walking away.** With the p and n bottom plates shorted together in ph2, nothing set the common mode of the virtual grounds, and charge injection moved it cycle by cycle. The bottom plates now go to vss in ph2 and the top plates to VREFP in ph1, which holds the virtual grounds near 0.23 V.
- **x2 common mode low (0.44 V at tt, 0.36 V at ff_hot).** The bias-branch devices MN1 and MNC ran 30% above nominal because their drains sit near 0.75 V. The tail became one fixed unit plus two units steered by the cmfb branch.
- **CMFB charge injection.** 0.5 um switches injecting onto 12 fF caps pulled x2 down by about 30 mV. We use 0.15 um switches and 18 fF sampling caps.
- **stab2 ran ph2 with every switch off.** The deck read the supply from `v(vdd_s)` while the AC plot was current, where it is 0. The DC value is now kept in a control variable.
- **ph2 operating point moved at 85 C.** The 1 GOhm DC paths of the stability bench let junction leakage shift it. They are 100 MOhm now.
- **settle2 printed zeros when a measure failed.** Each measure now starts from a checked marker, and the figures are left out when one fails.
