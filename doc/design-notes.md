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

## First integrator (ota1, rbank, cbank, integ1)

- **Wide single-finger PMOS.** 80 um PSP devices with one finger gave a higher source-gate voltage than the same width in narrow fingers. Fingers are 5 um or less now.
- **DC gain of 57 dB.** The kit's lv NMOS has an intrinsic gain of only 20 to 45, even at L = 4 um. An NMOS cascode on the stage-1 loads and 2 um output NMOS gave 74 dB at tt.
- **Common-mode phase margin of 37 degrees.** A slow mirror pole at the CMFB diode drove the large load gates. The loads were split into a fixed and a controlled part, and 0.2 pF bypass capacitors went across the sense resistors.
- **Common-mode phase margin of 54.7 degrees at ff_hot.** The CMFB loop gain was halved (a 2 uA error pair, loads split 3 to 1 between fixed and controlled), which gave 60.8 degrees.
- **Differential phase margin of 57 degrees at ff_hot.** The nulling resistor went from 15 to 22 kOhm, which puts its left-half-plane zero near crossover.
- **DC gain of 68.6 dB at ff_hot.** The stage-1 cascode sat in triode with 0.09 V across it. A wider cascode, a retuned bias diode and 1 MOhm sense resistors gave 73.8 dB at the operating point.
- **Flicker noise.** Small-area loads set the in-band noise. Loads and mirrors moved to L = 4 um at the same W/L, which took the .noise estimate from 81 to 57 nV/rtHz.
- **Operating point behind open tuning switches.** The floating nodes of switched-off tuning units made gmin and source stepping fail. Each switched unit has a weak PMOS keeper to vdd.
- **Gain bench read offset as gain error.** With 2 mV added at one OTA input, error_pct read 2.2% at G = 8. The offset drove OTA1 into saturation against the bench's reset switch, and the fixed ramp lengths then put window crossings next to DAC edges. The bench now holds after the reset, times the reset phase in a first pass to scale its ramps, and refuses any crossing within 50 ns of an edge.
- **`.ic` on x1 in the gain bench.** Forcing x1 fought the CMFB and saturated stage 1. A reset switch across x1 replaced it.
- **ss_cold read 0.78% at G = 1.** The virtual-ground common mode decayed from 0.55 V for 0.4 us and starved the input tail at 1.08 V. The inputs now start low by the amount that holds it at 0.40 V across the first DAC edge.
- **Gain bench still read OTA1 offset as gain error at ss_cold.** With 2 mV added at one OTA1 input, code 0 moved from 0.044% to 0.243% (C1 = 2.60 pF). In the operating point the offset drove OTA1 into saturation against the reset switch across x1, and after release the output common mode jumped by 80 mV and pulled the virtual grounds up through C1, which took about a microsecond to settle, across the slope windows. The bench now feeds x1 back to the input difference until the ramps begin, so OTA1 starts in a closed loop at its own offset, and 2 mV moves no code by more than 0.004% at any corner.
- **OTA1's DC gain judged only at the operating point.** stab1 printed 75.2 dB at ss_cold, but over a 0.3 V swing per side the gain falls to 69.9 dB (71.7 dB at ff_hot), below the 72 dB budget. stab1 now prints the worst gain from a DC sweep of the open loop over the swing as dc_gain_db, and the operating-point figure as dc_gain_op_db. The gain was not raised, because gain_error stays below 0.26% with 8 samples at every corner.
- **Common-mode phase margin with C1 = 2.60 pF.** The larger C1 took cm_pm_deg at ff_hot from 60.8 to 58.9 degrees (G = 8, tuning code 0), under the 60 degree budget and above the 55 degree limit. Wider tuning switches (2.6 um for the 237 fF unit) changed it by under 0.05 degrees. Not mended yet.

## Layout of integ1

- **Via stacks under minimum metal area.** The kit's via stack leaves pads of 0.29 x 0.2 um on the metals it passes through, below the minimum area of every metal (Metal1 0.09 um2, Metal2 to Metal4 0.144 um2), and DRC gave M1.d to M4.d. Every block draws a 0.4 to 0.5 um square on each such metal where no wire already covers the stack.
- **A top plate cannot leave the tuning array within a tight pitch.** TopMetal1 needs 1.64 um of space, and a TopVia1 needs 0.42 um of TopMetal1 round it, so a tab from a plate down to a Metal5 island needs 15.95 um to the facing plate. The rows of the tuning array are paired so that both rows of a pair bring their tabs into one shared 16.05 um gap, at different x. The other gaps stay at the 14.32 um pitch that Metal5 sets (below), and the rows stay symmetric about the centre.
- **Metal5 plates of the tuning array closer than M5.f allows.** Each cmim's Metal5 plate is 13.72 um wide, and beside a line wider than 10 um over a run of more than 10 um Metal5 must keep 0.6 um (M5.f). A pitch of 14.26 um, taken from the TopMetal1 space alone, left 0.54 um between neighbouring plates, 53 places in all. signoff's DRC, which runs the kit's deck, passes both pitches, so the space was measured with KLayout's own space check on the drawn GDS (projection, run over 10 um, beside the part of Metal5 that a 5 um shrink and grow keeps), run by hand and not committed: 53 pairs at 0.54 um before, none after. The columns and the tight rows now sit at 14.32 um, which leaves TopMetal1 1.72 um apart; integ1 grows to 351.9 x 276.2 um, and Magic's x1p-x1n capacitance goes from 137.7 to 133.9 fF.
- **Switch-row taps on top of each other in the resistor bank.** The positive row table was counted from the second gap, so its last tap fell in the centre gap, where its mirror image also went (CntB.a1, CntB.b, CntB.h1 and V1.a). Counting from the gap after the first unit leaves the centre gap empty.
- **A second NMOS row of OTA1 reached vss only through the substrate.** LVS refused a device whose net joined the rest only through the substrate, because the row's ptap rail had no metal path to the vss rail. A Metal3 riser now joins both rails to the vss port.
- **NBL.a at the ntap rows of OTA1.** The DRC deck derives nBuLay from every wide NWell, shrunk by 1.5 um and grown by 0.5 um, and a tap whose own nBuLay crossed that derived edge left a notch under 1 um. Every ntap row now sits at least 1.3 um inside its well.
- **Outputs coupled through the tuning array.** In the checkerboard of the two banks, neighbouring bottom plates belong to x1p and x1n, and Magic extracts 133.9 fF between the two outputs (signoff's pex of integ1 as drawn now), most of it plate to plate. Narrower Metal4 bottom-plate lines took it down by only 8% when tried, so they stayed at 0.5 um. gain_error on the extracted integ1 alone is 0.064% at tt (`signoff sim signoff/integ1.toml gain --corner tt`, nominal devices), so the coupling was left as drawn.

- **Extracted OTA1 at three times its schematic's device count.** Magic extracts every gate finger as a device of its own, so OTA1's 31 transistors came out as 106 devices, and a modulator cycle with the extracted integ1 took about 45% more CPU. The input pair, tail, output PMOS, cascodes and error pair now have fewer, wider fingers (the input pair as eight single-finger 20 um PCells in a row ABBABAAB), which leaves 48 devices. cm_pm_deg at ff_hot fell from 59.2 to 56.5 degrees on the schematic, about one degree each from the output PMOS and the tail.
- **OTA1's common-mode loop out of range at ss_cold with 6 um load fingers.** In the kit's model the finger width changes a device's current, not only its parasitics. As two 6 um fingers, XMF3 and XMF4 copied XMNB's 4 um fingers with more current than the input pair gave each side at ss_cold (about 2.94 uA), so XMN3 and XMN4 turned off, d1 fell to 0.09 V and both outputs sat at vdd. XMF3 and XMF4 keep four 3 um fingers, which leaves XMN3 0.64 uA at ss_cold.

The matched groups of the drawn integ1 are these.

| Matched group | Pattern |
|---|---|
| Input and DAC resistors, both sides | One row of 34 rppd units (1 x 233.2 um, 2 um pitch), two dummies at each end. Every positive unit has its negative twin at the mirror position; the base, g0 and DAC resistors of each side have their centroid at the centre, g1 half a pitch off, g2 is the centre pair |
| Tuning banks, both sides | 9 x 6 cmim units: the 28 active units in a 7 x 4 checkerboard of the two sides inside a ring of dummies; each P unit is the image of its N unit through the centre |
| OTA1 input pair | Eight single-finger 20 um PCells in one row, ABBABAAB, in one NWell tied to the tail |
| OTA1 loads XMF3/XMF4 | ABBA |
| Sense and divider resistors | One row of 34 units (0.5 x 196.6 um): dummy, (XRSP XRSN XRSN XRSP) x 5, the 12 divider units, dummy |

## Quantizer, DAC, phase generator and input short

- **Phase generator current and simulation cost.** The kit delay cell gives only 0.34 ns at tt, so a retiming phase T/16 after ph1 took 27 such cells, and the generator drew 11.5 uA and most of the modulator's simulation time. phr now comes from an rppd and cap_cmim delay. The 15 kit delay cells of the non-overlap, which still took about 700 of the 865 timepoints of each modulator cycle, gave way to a two-section rppd and cap_cmim ladder sensed by kit inverters. With the DAC retimed at ph2 that ladder and phr are gone.
- **PMOS StrongARM at a 0.65 V input common mode, ss_cold.** It needed 25.9 ns, because almost no gate drive is left at 1.08 V and -40 C. x2 sits at 0.50 V (0.51 V at ss_cold), where the latch resolves in about 3 ns. A double-tail latch would widen the range.
- **Quantizer operating point at ss_cold.** Some sizings left the tail floating in reset with the SR latch at its balance point. The sizing that converges without a nodeset was kept.
- **Sign list in the quant bench.** `compose ... values 1 -1` was read as arithmetic. The elements are set one by one.
- **Slow ramps in the phase generator and long steps.** With the modulator's step unbounded, 5 us startup runs with a 1 us ramp stopped with 'timestep too small' as an inverter sensed gapslow or rslow, in 3 of 4 runs at tt against none of 4 with the old delay cells. Sensing both ramps with a kit delay cell brought the stops back to the old rate, but with the benches' 0.2 ns maximum step the inverters went through all 6 runs at tt and ss_cold, with 13 switching nodes against 18 and about 3% fewer timepoints, so they stay.
- **Kit delay cells short at fast and cold.** With the DAC retimed at ph2 the phase generator needs only the non-overlap, from kit cells. At ff, 1.32 V and -40 C the sd3 delay cell gives only 0.26 ns and the sd1 cell 0.09 ns, so no single cell gives the 0.3 ns lag of ph1d and ph2d. The generator uses one chain of four cells with three taps shared by both clock edges (sd3 and sd1 for the lag, two sd3 for the gap), which gives 0.38 ns of lag and 0.56 ns of non-overlap there.
- **Wrong decision for 0.1 mV at reltol 1e-4.** In the quant bench one decision in eight came out wrong at tt with the latch at 0.50 V, because 1e-4 of a 0.5 V node is 50 uV, the size of each side's input. At reltol 1e-5 every decision is right, so the quant bench sets 1e-5 itself.
- **x2 common mode still moving at ff_hot in the quant bench.** integ2's switched-capacitor CMFB closes about 27% of the remaining error a cycle at ff_hot, so after 12 cycles x2's common mode still moved by 6.9 mV across four cycles. The common-mode run now lasts 24 cycles and averages cycles 21 to 24, and a spread over 5 mV fails the bench.

## Whole modulator

- **'Timestep too small' at clock edges.** The whole modulator stopped after a few to a few hundred cycles with 'trouble with node vdd' (mean512 at ss_cold at 4.9 us, mean_g8 at tt after 465 of 576 cycles), and the moment moved with every small change of netlist or options. On the ss_cold mean512 deck we tried stricter pivoting, KLU, more Newton iterations, backward Euler and trapezoidal integration, looser reltol and abstol, a larger gmin, 10 pF and 100 pF of decoupling on vdd, ideal resistors in place of every rppd, an RC filter for the logic supply, and the analog blocks, the phase generator or the quantizer alone on an ideal supply. Each moved the stop (to between 0.7 and 16 us) without removing it. Only three runs went through the 20 us deck: a 1 mOhm supply, the phase generator and quantizer together on an ideal supply, and a maximum step of 0.2 ns. The stops came at the end of steps of about 1 ns taken across the quiet part of the cycle, and a 1 ns maximum step still stopped at 11.2 us. The modulator benches now set a 0.2 ns maximum step, which cost about a quarter more CPU per cycle on that deck because far fewer steps are rejected. The underlying cause inside the simulator or the models was not found.
- **Simulation cost of 4.2 s a cycle against the 0.7 s budget.** mean_g8 at tt, run alone for 64 cycles with `rusage`: 269 s of CPU, about 1200 timepoints a cycle at 2.9 Newton iterations each, of which the matrix factorisation took 16 s and device evaluation nearly all the rest. About three quarters of the timepoints lie at the 0.2 ns floor across the quiet part of the cycle. KLU in place of Sparse 1.3 took the same 270 s. reltol = 1e-3 took 183 s, but together with a 0.4 ns maximum step it stopped at 4.9 us with 'trouble with node vdd', so reltol stays at 1e-4, which the kit notes tie to convergence. A 0.4 ns maximum step at reltol = 1e-4 took 216 s and was not run over a whole bench. Not fixed: the cost stays at about six times the budget.
- **'Timestep too small' after the rise of ph1 at ss_cold, with the phase generator of kit cells.** With the RC ladder gone and no maximum step, mean_g8 (576 cycles), testmode and startup ran through at tt, but mean512 at ss_cold stopped at 14.145 us with 'trouble with node vdd', about 5 ns after the clock's rising edge, where ph1 starts the latch's evaluation and switches integ2 (x2 differential 1.2 mV, both latch outputs rising together). The stop is reproducible to 0.2 ns and does not move with the step history. A 1 ns maximum step stopped at 4.1 us, 0.5 ns at 14.145 us, 0.3 ns at 44.6 us, a damped 1 nF decoupling capacitor on vdd at 63.2 us (17.6 us with a 0.5 ns step), and reltol = 1e-3 at 0.44 us (34 us for mean_g8 at tt). With the 0.2 ns step the same deck ran through all 576 cycles (error_pct 0.0055%). The modulator benches keep the 0.2 ns maximum step, and the cause inside the simulator or the models is still not found.
- **Simulation cost after retiming at ph2.** mean_g8 at tt over 64 cycles, each run alone with `rusage`: the committed circuit before the change took 76818 timepoints, 223583 iterations and 222.8 s (3.48 s a cycle). After it, with the 0.2 ns step, 76867 timepoints, 214371 iterations and 263.0 s (4.11 s a cycle), because the kit delay cells, the retiming flip-flop and the q buffers add devices that every iteration evaluates. Without the step the same circuit takes 32199 timepoints, 121067 iterations and 135.8 s (2.12 s a cycle), still over the 1.4 s budget. The budget is missed and stands in the pending list.
- **Cost with the extracted integ1.** mean_g8 at tt over 64 cycles, run alone with `rusage` on the deck signoff writes (with integ1 as extracted after OTA1's fingers were cut): 77354 timepoints, 213085 iterations and 299.1 s, 4.67 s a cycle against 4.11 s on the schematic. Without the maximum step the same deck stopped at 3.99 us with 'trouble with node vdd', and mean512 at ss_cold (before the fingers were cut) at 19.61 us, again about 5 ns after the rise of ph1. maxord = 2 stopped at the same time. trtol = 1 was still running after 55 minutes of CPU, longer than the whole deck takes with the 0.2 ns step, and was stopped. The step stays.
- **testmode a third slower per cycle than the other modulator benches.** Over 64 cycles at tt the testmode deck took 107917 timepoints and 304401 iterations, against 78642 and 221884 for the same deck with the controller and its bridges replaced by a source on short. Leaving out the controller's clock or dout input, or its outputs, changed nothing (107852 to 109382 timepoints), so the cost comes with the event-driven instances themselves. The cause was not found. testmode is the longest run in CI.
- **testmode's extra timepoints: ngspice lowers trtol when XSPICE instances are present.** Over 3 us of the mean_g8 deck at tt with no maximum step (copies of the deck CI wrote at commit 6bbf0c4, run in this session), the modulator alone took 8702 timepoints. One adc_bridge on a node of its own, connected to nothing else, took it to 17260, whatever its input level; `.option trtol=7` left 17260, because ngspice overrides it for 'A' devices; trtol = 1 without the bridge gave 17264; and `set xtrtol=7` with the bridge gave 8694. With xtrtol = 7 testmode stopped with 'timestep too small' twice, once at ss_cold at 0.677 us in the supply ramp (before the 2 ns cap) and once in CI's run of commit 86b5086 at tt at 20.313 us, 0.36 ns into a falling clock edge where the steps were already short after the clock's breakpoint, with 'cause unrecorded'. The other modulator benches, which have no XSPICE instance, never stopped with trtol = 7 and the train. testmode therefore keeps ngspice's trtol of 1 and its doubled timepoints, and that run of CI was stopped.
- **The 0.2 ns maximum step replaced by a 2 ns cap and a breakpoint train.** With no maximum step the stops come where Newton fails on a long step into a fast event and never converges again, down to a 2e-19 s step. Runs on copies of CI's decks of commit 6bbf0c4 (extracted integ1), each over the bench's whole length unless it stopped: mean_g8 at tt with no maximum step stopped at 3.987 us, 2.9 ns after a rising clock edge. A probe at ss_cold put ph1's rise 3.15 ns after the edge, the latch outputs at 4.1 to 4.8 ns and the SR latch at 4.3 to 5.2 ns. Breakpoints every 1 ns from 1 to 12 ns after each rising edge took mean_g8 at tt (0.324%) and mean512 at ff_hot (0.0053%) through, but mean512 at ss_cold stopped at 13.83 us, 4.5 ns after an edge; a 1 mOhm supply stopped at 2.11 us, and at 64.30 us with that train, again 4.5 ns after an edge. Breakpoints every 1 ns from 2.5 to 9.5 ns took mean512 at ss_cold through (0.006%), and so did breakpoints every 0.5 ns from 1.5 to 11 ns (0.0061%, against 0.0059% with the 0.2 ns step). With that train and no cap, testmode at ss_cold stopped at 0.677 us, in the supply ramp, 52 ns after a falling clock edge, where at about 0.73 V the phases come late and outside the train. Accepted steps over 64 cycles at tt reach 30.7 ns across the quiet part of the cycle, and 1110 of 28136 are longer than 2 ns, so a 2 ns cap adds about 3600 timepoints (13%). With the cap, testmode at ss_cold ran through the ramp (3 us) and startup at ss_cold through its whole 22 us. The modulator benches now set a 2 ns maximum step and the board carries the train of 0.5 ns breakpoints (benches/board.spice). In CI's run of commit 3ff56d0 (41.6 minutes, verdict SIGNOFF FAIL for the modulator on this one run) startup at tt still stopped at 6.04 us, in its 10 us supply ramp at 0.72 V, 23 ns after a rising edge, where the phases and the latch come late and outside the train. The board now also puts a breakpoint every 0.5 ns through the whole supply ramp and 0.5 us after it (the ramp train), so the ramp runs at about the steps the 0.2 ns maximum step gave it. The stops are not explained; the train and the cap make them rarer, and a stop in CI shows as a run with no figure, never as a pass.
- **Gain bench at a 0.5 ns step it did not need.** `tran 0.5n` with no maximum step given limits the step to 0.5 ns, and x1 runs as straight ramps between the DAC edges. On the extracted integ1 alone (copies of CI's integ1 decks of commit 6bbf0c4) a 2 ns maximum step gave 0.0646% at tt (0.0646% at 0.5 ns), 0.0624% at ss_cold (0.0623%) and 0.1235% at ff_hot (0.1245%), at a quarter of the CPU (74 s against 304 s at tt, beside other runs); 5 ns gave 0.0655% and 10 ns 0.0706% at tt. The gain bench now sets 2 ns.
- **Controller power deck stopped at ss_cold.** With the ideal supply, the controller's deck of the power bench (benches/power_logic.sp, no maximum step and no breakpoint train) stopped with 'timestep too small' (trouble with node clk) at 0.525 us, in its 1 us supply ramp, in the one run made at ss_cold (outside CI, where the power row is judged at tt only). Not mended yet; the modulator deck's ramp train is the fix to try.
- **Gain bench at 27 runs a CI.** With 8 samples at three corners and the three nominal runs of integ1 alone, the gain bench was about 45 CPU-minutes of CI, 101 s a run at tt (rusage summed over the 32 transients of one run: 21555 timepoints, 69104 iterations). The hold under the servo went from 250 to 20 ns, because the servo makes the operating point the hold's steady state and x1 sits still until the hold ends. The first pass, which only places the ramps, runs at a 10 ns step. The deck sets reltol 1e-3, and KLU in place of Sparse 1.3. Its operating point took about 490 iterations each time, because the direct Newton attempt ends with NaN on vdd before gmin stepping solves it, so the deck sets noopiter. A run at tt then took 13922 timepoints, 46977 iterations and 35.7 s, of which KLU saves about 29 s (64.9 s without it). On integ1 alone with nominal devices the worst code moved from 0.0646 to 0.0652% at tt, 0.0624 to 0.0624% at ss_cold and 0.1235 to 0.1237% at ff_hot, no code by more than 0.0013 points, and offset_mv by under 0.001 mV. With 2 mV at one OTA1 input against a run with 1 nV on the same schematic pieces, no code moved by more than 0.0041 points at any corner. A 4 ns step in the main pass moved code 0 at ff_hot by 0.023 points and was not kept, nor were shorter averaging windows (0.02 points).
- **testmode shortened to 477 cycles.** The abort now comes nine counts into the first count instead of 30, the second entry 0.75 us after the abort instead of 1.5 us, test mode is left between the third and fourth clock edges after the shift ends, and the normal mean after it is taken over 32 cycles from 2.5 us later instead of 64 cycles from 5 us. The deck ran 551 cycles and now runs 477; its checks are the same.

- **The stops traced to a Newton attempt that ngspice never recovers from.** Two stops were captured with every node saved (copies of the decks signoff writes, run in this session). mean_g8 at tt with reltol = 1e-3 and 100 pF with 1 Ohm on vdd stopped at 6.33085 us, 2.7 ns after a rising clock edge, with the StrongARM latch regenerating (outn 0.43 V, outp 0.28 V) on 70 ps steps. mean512 at ff, 1.32 V, -40 C stopped at 3.51592 us, 0.3 ns into the clock's 1 ns rise (clk at 0.39 V), where the clock buffer's first inverter begins to switch, after steps of 0.1 and 0.2 ns from the edge's breakpoint. In both the last accepted solution holds nothing out of range. With itl4 = 50 the second run took the same 40762 iterations to the same stop as with the default of 10. ngspice's source (niiter.c, osdiload.c, read through the search tool) shows why a single failure is final: after a failed Newton attempt the node vector is left at that attempt's last iterate, and the OSDI models, unlike ngspice's own devices, which predict their next point from their stored history, start the next attempt from it, at every smaller step down to the floor. The node that the message names is the first in ngspice's order (vdd, then vrefp once an ideal source held vdd), which fits a spoiled solution rather than a local failure. Which model first returns the bad values was not found: with ideal resistors in place of every rppd, two of six runs still stopped. Fix: steps short enough through the edges that no attempt diverges. The attempts below, each recorded, look for the cheapest setting that does this.
- **Attempts at one setting for every modulator bench (R24).** Each on copies of the decks signoff writes, integ1 extracted; iterations are ngspice's rusage count.
  - The kit maintainers' settings (reltol 5e-3, vntol 5e-5, abstol 1e-11, rshunt 1e11). With the board's breakpoint train and 2 ns cap, 64 cycles of mean_g8 at tt ran through in 25804 timepoints and 69656 iterations, against 56811 and 174316 with the settings of commit 55fdd54. Without the train they stopped at 3.36 us (no maximum step), 2.58 us (2 ns cap) and, with 1 nF and 0.1 Ohm on vdd, 1.49 us, each 2.2 to 2.7 ns after a rising edge. Not kept.
  - Damped decoupling on vdd. 1 nF with 0.1 Ohm at reltol 1e-4, with neither train nor cap: mean_g8 at tt ran its 64 cycles (32645 timepoints, 121678 iterations), and mean512 at ss, 1.08 V, 85 C, slow passives ran its whole 576 cycles (error_pct 0.006%, 1130599 iterations), where the settings of commit 55fdd54 had stopped. At reltol 1e-3 the same decoupling stopped mean512 at that crossing at 11.33 us and at ff, 1.32 V, -40 C at 52.73 us. 100 pF with 1 Ohm at reltol 1e-3 stopped mean_g8 at tt at 6.33 us, and at the slow hot crossing four of six 96-cycle runs (inputs 147 to 152 mV) stopped between 1.8 and 7.1 us; 5 fF more on each of the latch's four inner nodes left four of six stopped. Not kept: the benches hold vdd with an ideal source (below), in parallel with which a decoupling cell does nothing in simulation.
  - A separate supply branch for the phase generator and the quantizer (2 Ohm from vdd, 50 pF with 1 Ohm): one 64-cycle run at tt at each reltol ran through, the one at 1e-3 where the same deck without the branch had stopped. Not screened further once the supply impedance showed the larger effect.
  - The board's supply. With 1 mOhm or an ideal source in place of the 1 Ohm, six of six 96-cycle runs at the slow hot crossing ran through at reltol 1e-3, where four of six had stopped. But mean512 then stopped at ff, 1.32 V, -40 C at 3.52 us, 0.3 ns into a clock edge, and at tt at 15.7 us. Kept: the board holds vdd with an ideal source, as a regulated supply and its decoupling hold the pin, and the power benches read the source's current.
  - Step control, screened on six runs with the ideal supply and reltol 1e-3, three of mean512 at ff, 1.32 V, -40 C over 64 cycles and three at the slow hot crossing over 96 cycles, inputs 149, 150 and 151 mV: trtol 7 (ngspice's default), two stops; trtol 7 with ideal resistors for every rppd, two; trapezoidal integration, two (the cheapest, 44k and 57k iterations); the board's train with the 2 ns cap, one (0.24 ns after an edge, ahead of the train); trtol 3, one; trtol 1, none (108k and 154k iterations against 61k and 84k at trtol 7). A clock edge of 0.1 ns in place of 1 ns left one stop of six at trtol 7 and at trtol 3, each at the very start of a clock edge.
  - trtol 1 at reltol 1e-3 over whole runs: mean512 stopped at tt at 80.39 us and at ff, 1.08 V, 85 C at 66.02 us, both at the start of a clock edge, and cost up to 3230 iterations a cycle at that crossing. A 0.2 ns maximum step at reltol 1e-3 stopped one of three 64-cycle runs at ff, 1.32 V, -40 C (5.24 us, 2 ns after an edge) at 2340 iterations a cycle. No setting at reltol 1e-3 was kept.
  - Kept: reltol 1e-4 as the configuration sets it, the ideal supply, the 2 ns cap, and breakpoint trains from the start of each rising clock edge to 11 ns after it and from the start of each falling edge to 3.5 ns after it, where the board of commit 55fdd54 began 1.5 ns after the rising edge and had none at the falling edge (R24 records that breakpoints at both edges took the fast cold crossing through). All six screening runs went through, at 2800 iterations a cycle at the fast cold crossing and 2520 at the slow hot one. The cost a cycle is therefore not cut, and simulation_cost stays open.

- **Ramp train only where the logic switches late, and the controller's power deck.** The ramp train put a breakpoint every 0.5 ns through the whole supply ramp and 0.5 us after it, 10.5 us in startup. It now runs only while VDD passes from 0.45 to 0.95 V: below, the logic does not switch, and above, the phases and the latch fall inside the clock-edge trains. startup at ss_cold ran through with it (72 cycles). The controller's power deck (benches/power_logic.sp) stopped at ss_cold in its supply ramp with no maximum step; with a 2 ns cap it runs through, and KLU in place of Sparse 1.3 took its factorisation from 652 of 800 s to 3 of 93 s, for the same 3.4228 uW at ss_cold. trtol 56 gave 3.15 uW there, so that deck keeps ngspice's 7.
- **A cheaper step control: trtol 56 (R12, R25).** On copies of the decks signoff wrote at commit df8d1bf (integ1 extracted), run in this session beside up to seven other simulations, so that iterations, not CPU seconds, compare. mean_g8 at tt over 64 and over 192 cycles gives the cost a cycle once the ramp and the start are past:
  - trtol 7, ngspice's default, as the benches of commit c3df20b ran: 147747 and 435413 iterations, 2247 a cycle.
  - trtol 56: 88152 and 252743 iterations, 1286 a cycle, 43% fewer. Inside the breakpoint trains the breakpoints, not the truncation error, bound the step. Kept.
  - Breakpoints every 1 ns in place of 0.5 ns, with trtol 56: 88387 and 253406 iterations. 10% fewer timepoints, but as many iterations. Not kept.
  - vntol 1e-5, abstol 1e-10, or both, with trtol 56: 87052, 85000 and 83644 iterations over 64 cycles. At most 5% saved, for looser tolerances. Not kept.
  - No maximum step with trtol 56: 80084 iterations over 64 cycles, 9% fewer.
  - testmode at tt with xtrtol 1, which ngspice uses when XSPICE instances are present: 243427 and 726699 iterations, 3776 a cycle, three times the figure at 56.
- **Every stop repeats to the picosecond.** A deck that stopped stopped again at the same time when it was run again, so each deck is one draw: a run that goes through shows that that deck, at that commit, goes through, and no more.
- **trtol 56 screened over whole benches.** With the 2 ns maximum step, mean512 at ff_cold (0.0053%) and ss_hot_low (0.0058%), startup at ss_cold (72 cycles) and testmode at tt and ss_cold (counts 128 and 127) ran through, but testmode at ff_hot stopped at 9.14284 us with 'timestep too small ... cause unrecorded', 2.2 ns after a rising clock edge as ph1 rose, on steps of 20 to 40 ps; itl4 = 100 stopped at the same time. Runs of 60 cycles passed that time with the controller replaced by a source on short, with adc_bridge delays of 1 ns, with xtrtol 20 and with no maximum step, which shows only that the stop moves. With no maximum step every modulator bench ran through at its corners (testmode counts 129, 128 and 128 at tt, ss_cold and ff_hot; startup 63 and 72 cycles at tt and ss_cold; mean512 0.0055% and 0.0059% at tt and ss_cold; mean_g8 0.0667% at tt) except mean512 at ff_hot, which stopped at 67.268 us, 2.5 ns after a rising edge ('trouble with node vrefp', the first node in ngspice's order once vdd is ideal).
- **Reference decoupling.** The references reach the IP through the board's 100 Ohm and nothing held them on chip: over 16 cycles of mean512 at tt both spiked by about 70 mV peak to peak at the clock edges (vrefp 0.654 to 0.726 V, vrefn 0.083 to 0.157 V), a reference error that follows the decisions. cells/dac.spice now carries 9.6 pF of cap_cmim on each reference, which held them to 8 mV peak to peak (0.694 to 0.702 V and 0.099 to 0.106 V) in the same run.
  With the decoupling, trtol 56 and no maximum step, every modulator bench of CI ran through at its corners and so did mean512 at the five crossings, except mean_g8 at tt, which stopped at 86.018 us, 2.8 ns after a rising edge, with x2 at 3 mV as the latch resolved. Saved to that moment, the run was healthy: each 64-cycle window of the bitstream read 0.25, and the cycles took 237 to 274 timepoints each to the end. With the 2 ns maximum step as well, testmode at ff_hot stopped again with 'cause unrecorded', at 43.67 us. The mean_g8 stop, like one captured earlier at ss_cold (x2 at 1.2 mV), came as the latch resolved a small input, where its two sides stay close for nanoseconds.
- **Kept: breakpoints every 0.25 ns where the latch regenerates.** Three more sources in the board's train halve the gap from 1.75 to 7.25 ns after each rising edge. With the reference decoupling, trtol 56 (xtrtol 56 in testmode), the ramp train from 0.45 to 0.95 V of VDD and no maximum step, every modulator deck of CI ran through at its corners, and mean512 at the five crossings (figures in the README). It costs about 9% more iterations than without (testmode at ff_hot 588839 against 543261 over 477 cycles). No stop was seen with this setting, but one deck is one draw, and the cause inside the simulator is still not found.

- **Modulator benches start from a supply ramp.** A DC operating point of the whole modulator did not converge, because the first integrator has no DC feedback and the latches have balance points. The benches ramp VDD over 1 us, which is how the board powers up as well.
- **Power bench past its time-out.** The power deck carried the controller's gate netlist (142 kit cells, 37 of them flip-flops), held in reset and clocked, beside the modulator. With the 0.2 ns maximum step it cost more than 50 s of CPU a cycle, and CI's run ended it at its 120-minute time-out before the 128 cycles were done. The power bench is now a command, benches/power.py, that runs two decks at the corner signoff gives: the modulator on its board over 64 cycles after 64 (benches/power_modulator.sp, with the controller's three dout gate inputs as 8.2 fF), and the controller alone, held in reset and clocked from the board's clock with dout toggling at every cycle, over 8 cycles (benches/power_logic.sp). total_uw is their sum. The two share only the supply, the clock and dout. In the CI runs of commits 94c2dde and afbada7 the modulator deck took 9 minutes and the controller deck 6, where the joint deck had not finished in 120, and power_g8 read 81.65 uW (76.30 + 5.36).
- **Overload bench reported no recovery when the loop had recovered.** After 1.3 FS for 40 cycles even the ideal loop needs about 73 cycles before a 63-bit triangular mean stays within 2% FS, and an 80-cycle window was too short. A plain 64-bit mean also settled one bit off (0.219 against 0.25). The window after the overload is now 100 cycles, and the ideal triangle's own delay is printed beside each recovery.
- **Controller power deck at ten times the timepoints it needs.** The controller alone runs through without a maximum step, and with none it took 1353 timepoints where the 0.2 ns step took 13266, for 5.27 uW against 5.36 uW at tt. The controller deck now runs without a maximum step.
- **ota1_offset failed at the crossings with a correct figure.** With nominal devices the offset is only its systematic part (0.4 uV), and signoff read 0.0004 mV as a missing unit prefix. The crossings configuration lists offset_mv under the gain bench's as_printed. No limit changed.

## Model, its block runs and the controller

- **Quantizer deck had no operating point at ss_cold.** The model's quantizer run (benches/model_quant.sp) started from a DC operating point, which converged at tt and ff_hot but not at ss_cold ('Transient op failed, timestep too small', trouble with node vrefp), because the StrongARM latch and the SR latch have balance points. The deck now ramps VDD over 300 ns under live references, as the board does, and reads decisions from the third cycle on.
- **mean512's command read its own figure as a failure.** The first version of benches/spicerun.py failed any log line that held the word "error", and the transistor deck prints error_pct, so three 18-minute runs ended after the transistors with a failure. The pattern now matches "error" only as a whole word. Their figures (0.0051, 0.0055 and 0.0044%) were the same as in CI's deck runs of commit 70c8798, which suggests that the composed deck follows the same trajectory as the deck signoff wrote. A second try then stopped on the meas line of the new pins_v figure, which ngspice prints with its from and to, so the deck now echoes it.
- **A short input pair that broke the drawn OTA instead of only adding noise.** The first try at the model fault shortened the pair to 0.3 um in layout/ota1.py alone. The gate stubs sit 1.34 um into each device, which is the middle of a 2 um gate and lands on a drain strip at 0.3 um, so the extracted OTA had shorted nodes and the integrator did not integrate (a gain of 0.002 at 10 kHz). The fault now moves the stubs to the new gate centre. At 0.3 um with all eight fingers the noise rose from 173 to 253 nV/rtHz and sndr_g1 still read 76.23 dB at tt, so the fault also halves the fingers (two a side), which gives 74.52 dB and a dynamic range of 84.3 dB.
- **Model gap at the edge of a bit.** With the pins' input taken from the log at seven digits (0.1499378 V), the model's 512-bit mean at tt was 0.2539 against the transistors' 0.25, a gap of one bit (0.39%). With the six digits that the deck echoes (0.149938 V) it was 0.25, a gap of 0. A second-order loop's count over a fixed window moves by a bit for such small changes of input or start, so model_gap_pct reads 0 or 0.39% and the 1% limit holds either way.
- **The shorted count read in half its % FS.** FS is a test count equal to its window, which over 256 cycles lies 128 counts from mid-scale, so one count is 0.78% FS. testmode divided the count's distance from mid-scale by the whole window, and printed 0.39% for the count of 127 at tt and 0.78% for 126 or 130, which lie 1.56% FS out and miss the 1% limit: the row could not see a miss of up to twice its limit. The deck now divides by 128. tests/test_testmode_count.py runs the deck's own line in ngspice on known counts (127 and 129 give 0.78125%, 126 and 130 give 1.5625% and fail the row's limit); on the old line 8 of its 14 cases failed, which is the run that shows the figure can fail. `signoff sim signoff/modulator.toml testmode --corner tt` on commit 53b23d9 reads count 127 and 0.78125% FS. The counts of CI's run of commit 7d60fbf, 128 at ss_cold and ff_hot, read 0 either way. The row holds with less than one count of margin at tt. The logic bench held each count to 1% of its window, which is 2% FS, by the same slip; it now allows 0.5% of the window (1.28 counts of 256, 20.48 of 4096). In `signoff sim signoff/modulator.toml logic --corner tt` every count stays inside (the re-entered shorted count is 127, the rest exact), with 0 failures, and the controller's window one clock long still gives 13.
- **Density markers in the controller's flow.** The flow's own KLayout check reports 13 markers on the routed controller, all of them global density and 800 um coverage rules (Activ, GatPoly, Metal1 to Metal5 at 11 to 24% against 15 to 35%). Those rules are judged on the whole chip after fill, and the stock fill cannot reach them on a 138 um block, so the flow bench prints them as drc_density_markers and counts every other rule in violations.
- **Icarus and $isunknown.** Icarus 13 returns 1 from `$isunknown` on a concatenation even when every bit is known, so the reset and logic benches test for unknowns with a reduction XOR.
- **Transistor spectrum at the wrong amplitude.** The first spectrum deck drove 0.15 V a side, 0.3 V differential peak, which is -6 dBFS and not the -3 dBFS asked for, because half of full scale was taken for -3 dB. The run was stopped after 55 minutes and started again with 0.2123 V a side (0.4247 V, -3.0 dBFS, which the record reads back as -3.00 dBFS).
- **A model check that could not fail (R31).** At 0.25 FS the bitstream repeats every 8 bits, so model_agreement read the same 512-bit mean whatever the loop's coefficients, and the model ran at the trimmed code while the deck ran code 4. mean512 now runs the model at the deck's own code (read from its t2 t1 t0 pins), writes x1 where ph1 falls and x2 at the decision for decisions 64 to 575 from the same transistor run, and the project row model_states holds the largest relative gap of their rms (about the mean) and peak to 16%. In the runs `signoff sim signoff/modulator.toml mean512 --corner C` on the circuit with the 43.8 fF Cs2 units the gaps were 10.29% at tt, 7.44% at ss_cold and 13.82% at ff_hot, each set by x1's peak. The model's x1 step per cycle is 4.5 to 5.7% smaller than the transistors', whose step matches T g / C1 within 0.3%, and it depends 20 to 28% less on the decision before last, because the one-pole OTA1 that fits the integrator's phase at 1 MHz (8.1 to 8.8 MHz) leaves part of each step's charge on the summing node into the next cycle. Scaling OTA1's bandwidth in the model did not close both parts (at tt 7.8, 6.9 and 10.2% for 1.25, 1.5 and 2 times), so the tolerance takes in this model error. The model's sample of x1 comes 0.08 to 0.18 ns ahead of the transistors' fall of ph1, worth about 0.2 mV. Rerun on the transistor states of those runs with C1 in the model 1.2 times larger and 1.2 times smaller, the row read 24.57% and 22.46% at tt, 18.43% and 23.14% at ss_cold, and 27.44% and 17.42% at ff_hot, while model_gap_pct stayed 0 (0.39% at ff_hot, one bit), so the new row fails where the locked mean does not. The reruns used only the model and the block figures read back from the runs' logs, with a script outside the project. The margin is thin at ff_hot on both sides (2.2 points under the tolerance, and 1.4 points over it with C1 divided by 1.2), and a better OTA1 in the model (a second pole or the summing node's capacitance) would let it tighten.

## Loop placement, the trim and the SNDR row

- **The loop on the edge of a cliff in k (R35).** With b = 2/7 and c = 1/7 the loop sat at k = c / (a1 b) = 2 at R * C1 = 625 ns, and the trim picked the code nearest 625 ns. We swept R * C1 in the model with each corner's block parameters, seeds 1 to 4 and bin 83 (runs outside CI, with the parameters of commit 713dbe2's model bench). The worst over the seeds fell from 76.5 to 77.2 dB on the plateau to 75.3 to 75.6 dB at 580 ns (k = 1.86) and about 72 dB at k = 1.55, and stayed flat up to about k = 2.9, then fell again slowly (75.0 dB at tt at k = 3.5). At ff_hot the bank tops out at 678 ns, k = 2.17, so most of its codes lay on the cliff. Fix: Cs2 became two 43.8 fF units (b = 1/4), which puts k at 16/7 at the nominal R * C1 and moves the plateau down in R * C1 by 12.5%, so the bank now spans it at every corner (ff_hot's codes 4 to 7 give k of 1.97 to 2.48, ss_cold's codes 0 to 5 give 1.85 to 3.12). Only the ratio Cd2 / Cs2 sets k, and a smaller Cs2 also unloads x1, so Cd2 and Ci2 stayed as they were.
- **sndr_g1 read at one seed.** At one code and tone the SNDR of a 65536-sample record spreads over about 2 dB with the noise seed, because the noise dithers the loop's own third harmonic of bin 83, which falls in band. sndr_g1, sfdr_g1 and dr are now the worst over seeds 1 to 4 (and over the four tones), each printed. The worst is 0.3 to 1 dB below the one-seed figure, which leaves sndr_g1 0.29 dB of margin at tt, 0.35 dB at ss_cold and 1.05 dB at ff_hot. In the sweep of SNDR against R * C1 that `make datasheet-plots` made (doc/sndr_vs_rc.png), the worst of four seeds and four tones lies between 75.3 and 77.2 dB across the plateau, and below 76 dB at several points at tt and ff_hot, so the row is met at the codes that the trim picks and not everywhere on the plateau. Lowering the noise gains little: with the noise density at 0.9 times the .noise estimate (b = 2/7, R * C1 of 650, 710 and 770 ns), the worst of four seeds at bin 83 rose by 0.1 to 0.9 dB at tt and ff_hot, and the noiseless loop itself gave only 77.6 to 79.7 dB there. The margin is not the 3 dB that the design review asks for, and OTA1's noise comes next.
- **The first trim rule picked an end code.** The first version of the trim averaged each code's capture with its neighbours', over two codes at the ends of the bank. At tt it picked code 7 on the strength of a 78.2 dB capture at code 6 and 77.4 dB at code 7, two codes from the nearest code whose four-seed mean lay within 0.5 dB of the best (trim_off_codes = 2). Fix: the trim takes the middle code of the three adjacent codes whose captures sum highest, so an end code is never picked on two captures. On the same captures it picks code 5, and on six tester seeds of an earlier sweep it never landed more than one code from the best.
- **The resistor-noise check could pass silent resistors (R34).** It compared the G = 1 density with 0.95 times the resistors' own 16kTR, and at ff_hot OTA1's share alone exceeds that. The bench now solves the G = 1 and G = 8 densities for the two shares, with the resistors at 8kTR (G + 1) / G^2 and OTA1 at e^2 (1 + 1/G)^2 referred to the input, and requires the resistors' share within 10% of 16kTR in power. It reads 126.46 against 126.38 nV/rtHz at tt, 116.86 against 116.80 at ss_cold and 131.84 against 131.62 at ff_hot.
- **OTA1's offset fit had the x1 / a0 term with the wrong sign.** In the model OTA1 balances at node + offset1 = x1 / a0, and the fit subtracted x1 / a0 where it must add it. About 0.06% of the offset. Fixed.
- **A figure split by stderr at ff, 1.32 V, -40 C (R42).** benches/spicerun.py and the model's runs merged ngspice's stderr into stdout, and at that crossing gmin-stepping notes on stderr landed inside a printed trim figure, so the model bench failed. Figures now come from stdout alone, failures are searched in both streams, both are logged, and a test feeds an interrupted figure. `signoff sim sweeps/crossings.toml model --corner ff_cold` then ran through: R * C1 from 337 to 659 ns over the codes, pick code 6 (613 ns), sndr_g1 77.06 dB, dr 92.32 dB, sfdr_g1 79.26 dB.
- **Model records at twice the CPU they need.** The model bench held its input over an eighth of a period, and the input's events took about 60% of a record's 5.6 s. The input is now held over half a period. The hold's images lie at multiples of 2 fs about the tone, and sampling at fs folds them onto the tone itself, so nothing lands elsewhere in band. At tt, code 4 and bin 83, seeds 1 to 6 gave 76.90, 77.75, 76.49, 77.65, 77.62 and 77.72 dB with the old hold and 76.69, 76.86, 77.41, 77.62, 76.99 and 77.28 dB with the new one, at 2.5 to 3.2 s a record. The two sets differ by no more than the seeds do, since the loop's trajectory changes with any change.
- **A transistor SNDR that said nothing (R32).** The 4096-sample transistor record with its tone at bin 5 left 4 of the band's 16 bins for noise, and its SNDR read above its own SFDR. scripts/spectrum.py now refuses any record that leaves fewer than half of the band's bins for noise, and reads a harmonic's level in dBc, which needs no noise bins. `make spectrum` compares the record's third harmonic with the noiseless model's at the same tone, skip and length: -74.70 against -75.20 dBc on commit 4c94350, where the model alone moves from -80.53 to -73.72 dBc over 16 successive windows, so the record shows agreement to within what its length allows and no more. The datasheet plot of both spectra labels a record this short with its third harmonic instead of an SNDR.
- **Overload and swings at the new point.** `make overload` at tt on the circuit with the 43.8 fF Cs2 units: after 1.3 FS for 40 cycles the 63-bit triangular mean was back within 2% FS and stayed there 78 cycles after the input returned, of which 57 are the filter's own delay, and after the gain change from code 0 to 7 it took 53 cycles (50 the filter's). During the overload x1 reached 1.05 V and x2 1.08 V differential. In the model bench at ss_cold (1.08 V) at the picked code, x1 peaks at 0.207 V and x2 at 0.090 V per side, and over ss_cold's eight codes in the sweep of SNDR against R * C1 at most 0.26 and 0.14 V, against 0.3 and 0.2 V.

## Records of earlier runs

These records were kept in the README while they were current. They describe the circuit before Cs2 became two 43.8 fF units (the loop placed at k = 16/7), and the runs they name were made on that circuit.

### Simulation cost and the simulator's stops


The whole modulator used to stop now and then with 'timestep too small', at clock edges and more often at the crossings of the specification's range. ngspice does not return to the last accepted solution after a failed Newton attempt, and the OSDI models start the next, shorter attempt from the failed one's last iterate, so one attempt that diverges ends the run whatever the step falls to. The stops captured came as the clock buffer switched, as ph1 rose or as the StrongARM latch regenerated, twice with x2 at a few mV, where the latch is slow to resolve. On this machine a run repeated gives the same result to the picosecond (two stops repeated at the same time, and CI on two and on eight cores gave the same figures), so each deck is one draw. The notes under Whole modulator record each attempt at one setting, with its result.

The modulator benches now run with one setting: reltol 1e-4, trtol 56 (xtrtol 56 in testmode, whose XSPICE instances make ngspice use xtrtol), no maximum step, an ideal source on vdd, and the board's breakpoint trains: every 0.5 ns from the start of each rising clock edge to 11 ns after it, every 0.25 ns from 1.75 to 7.25 ns after it where ph1 rises and the latch regenerates, every 0.5 ns for 3.5 ns after each falling edge, and every 0.5 ns while the ramping supply passes from 0.45 to 0.95 V. Inside the trains the breakpoints bound the step, so trtol, which only scales the truncation-error tolerance, can be eight times ngspice's 7. The DAC cell now also holds each reference with 9.6 pF of cap_cmim: the board's 100 Ohm alone let both references spike by about 70 mV peak to peak at the clock edges, and with it they move by 8 mV (Whole modulator, above). With this setting every modulator deck ran through at its corners in CI's two-core run of commit 70c8798, and mean512 at the five crossings in the sweep of that commit (Runs at the crossings, below), as they had on copies of the same decks run beforehand. Without the 0.25 ns breakpoints mean_g8 stopped at tt after 550 cycles, and with a 2 ns maximum step testmode stopped at ff_hot; the cause inside the simulator is not found, so a change to any cell or bench draws every deck again.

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

The gain bench costs about a third of what it did before commit c3df20b: 35.7 s a run at tt against 101 s (Whole modulator, gain bench at 27 runs a CI). It runs 27 times in CI.

`taskset -c 0,1 bash .ci/run` on a clean clone of commit 4cbc567, with an empty HOME and CI=true, took 5805 s (96.8 minutes) and exited 0, against CI's limit of 120 minutes. signoff ran two simulations at a time. The modulator's spec check took 5389 s of it and its three faults 380 s. During the run one other simulation (the transistor spectrum, held to another core) and a few short model runs shared the machine. Against the 83.7 minutes of commit 70c8798 it adds the model bench at three corners, the model half of mean512, the logic, reset and flow benches, and the two new faults. On all eight cores the same CI on a second clean clone (commit 604d2b6, which differs from 4cbc567 only in README.md, doc/ and signoff/pending) took 2028 s (33.8 minutes), exit 0, with the same verdicts and the same figures; for its first 11 minutes the transistor spectrum still ran on one of the cores. A third clean clone, of commit 8d4a03e (README.md, doc/ and signoff/pending changed again), took 1601 s (26.7 minutes) on all eight cores with nothing else running, exit 0, again with the same verdicts and figures. After a clean-up of the model and mean512 commands (commit a7775cf, with no change of figure), `.ci/run` on a fresh clone with shared/ beside it, an empty HOME and CI=true, on all eight cores, took 1626 s (27.1 minutes), exit 0, with both verdicts SIGNOFF PASS and the same figures. The two-core time was not measured again on it. The eight-core run is under the 90 minutes asked of CI on this machine's cores. The two-core run, at 96.8 minutes, is under CI's 120-minute limit but above the 90 minutes of the two-core target, which commit 70c8798 met at 83.7 minutes before these benches were added.

The controller idles at 5.33 uW (4.4 uA) in the power bench, with dout toggling at every cycle, against 2 uA in the supply-current budget of the plan, and the total stays 44 uW below the limit. Its deck runs with a 2 ns maximum step and KLU, with which it also runs through at ss_cold.

OTA1's input-referred noise is an estimate from .noise of the OTA alone (57 nV/rtHz averaged over 100 Hz to 25 kHz at tt), which is above the 45 nV/rtHz of the noise budget. The whole first integrator's .noise, referred to its input pins, is 173 nV/rtHz at G = 1 at tt in the model bench, of which the resistors give 126. ngspice has no periodic noise analysis, so the noise of the clocked circuit is an estimate from .noise, and the model carries it as white noise of that density.


### Runs at the crossings

The block benches and mean512 were also run at the five crossings of the specification's ranges, outside CI, by `signoff run sweeps/crossings.toml -j 6` (what `make crossings` runs, here with six workers held to six cores, beside CI's two-core run on the other two) on commit 70c8798, with integ1 extracted and nominal devices: verdict SIGNOFF PASS in 1787 s. The crossings are ss at 1.08 V and 85 C with slow passives (ss_hot_low), ff at 1.08 V and 85 C with fast passives (ff_hot_low), ff at 1.32 V and -40 C with fast passives (ff_cold), ss at 1.08 V and -40 C with fast passives (ss_cold_fastpass) and ff at 1.32 V and 85 C with slow passives (ff_hot_slowpass). Every row below held, and mean512 ran through at all five with the one setting of the modulator benches. Each run is one draw of the simulator's stops (above). Outside CI, the controller's power deck runs through at ss_cold (3.42 uW); the whole power bench was not run again at ss_cold or ff_hot, nor mean_g8. The overload and settle2 benches were not run again.

| Row | ss_hot_low | ff_hot_low | ff_cold | ss_cold_fastpass | ff_hot_slowpass |
|---|---|---|---|---|---|
| pm_ota1 (deg) | 72.5 | 62.6 | 64.7 | 67.3 | 72.2 |
| pm_ota1_cm (deg) | 62.3 | 55.8 | 63.3 | 60.6 | 63.6 |
| pm_ota2 (deg) | 77.8 | 76.6 | 86.3 | 80.9 | 82.8 |
| quant_margin (ns) | 73.7 | 75.4 | 76.4 | 72.9 | 76.2 |
| rc_tune_low / rc_tune_high (%) | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 | -36.4 / 27.3 |
| gain_error (%), integ1 extracted | 0.137 | 0.223 | 0.076 | 0.076 | 0.117 |
| startup (cycles) | 68 | 60 | 62 | 67 | 62 |
| mean_g1 (%), integ1 extracted | 0.0054 | 0.0043 | 0.0046 | 0.0046 | 0.0055 |

The phase generator gives 0.56 ns of non-overlap and 0.38 ns of lag of ph1d and ph2d at ff_cold, against 0.5 and 0.3 ns in the timing budget.

### Overload and gain changes


`make overload` runs the modulator at G = 1 with 1.3 FS for 40 cycles and then back at 0.25 FS, and later changes the gain code from 0 to 7 at 18.75 mV through the board's 1 kOhm pins. At tt (`signoff sim signoff/modulator.toml overload --corner tt` on commit c2df458, schematic) the 63-bit triangular mean of the bitstream was back within 2% FS and stayed there 76 cycles after the input returned, of which 57 cycles are the filter's own delay, so the loop itself needs about 19 cycles. After the gain change it took 53 cycles, of which 50 are the filter's. During the overload x1 reached 0.98 V and x2 1.10 V differential, and OTA1's outputs sat at their rails. The run was not repeated at the other corners.
