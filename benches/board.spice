* board around the modulator, shared by the modulator benches

* Simulator settings of every modulator bench. 1 fF and 1 TOhm on every node give the floating switch nodes
* a path. The board's breakpoint trains below keep the steps short through the clock edges and the supply
* ramp, and the benches set no maximum step (design notes, whole modulator). Inside those trains the
* breakpoints, not the truncation error, bound the step, so trtol, which scales only the truncation-error
* tolerance, is 56 in place of ngspice's 7: it takes about 40% of the iterations off a cycle, while Newton
* still converges to reltol 1e-4. testmode, whose XSPICE instances make ngspice use xtrtol instead, sets
* xtrtol to the same 56.
.option cshunt=1e-15 rshunt=1e12 trtol=56

.subckt board vdd vrefp vrefn ibias clk inp inn params: vdiff=0 rsource=100 ramp=0
* supply
* An ideal source holds vdd, as a regulated supply and its decoupling hold the pin, and the power bench reads
* its current. Behind 1 Ohm the modulator stopped far more often with 'timestep too small' (design notes).
vsupply vdd 0 pwl 0 {ramp > 0 ? 0 : vdd} {ramp > 0 ? ramp : 1n} {vdd}

* references
vrefp_src refp_src 0 0.7
rrefp refp_src vrefp 100
vrefn_src refn_src 0 0.1
rrefn refn_src vrefn 100

* bias current sink
ibias_src ibias 0 2u
rbias_shunt ibias 0 100Meg

* clock, first rising edge at half a period
vclk_src clk_src 0 pulse 0 {vdd} 78.125n 1n 1n 77.125n 156.25n
rclk clk_src clk 50

* breakpoint trains
* A breakpoint every 0.5 ns from the start of each rising clock edge to 11 ns after it, where the clock
* buffer, the phase gates and the latch switch in turn, and from the start of each falling edge to 3.5 ns
* after it, where ph2 rises and the flip-flop retimes the decision. Each source puts four breakpoints 0.5 ns
* apart on its own 1 kOhm load. After each one ngspice restarts at first order with a tenth of the gap, so
* no step there is longer than about 0.2 ns. A failed Newton attempt inside a long step into one of these
* edges is never recovered from (design notes). From 1.75 to 7.25 ns after the rising edge, where ph1 rises
* and the latch regenerates, slowly when x2 is small, three more sources halve the gap to 0.25 ns.
vbk0 bk0 0 pulse 0 1 78.125n 0.5n 0.5n 0.5n 156.25n
rbk0 bk0 0 1k
vbk1 bk1 0 pulse 0 1 79.625n 0.5n 0.5n 0.5n 156.25n
rbk1 bk1 0 1k
vbk2 bk2 0 pulse 0 1 81.625n 0.5n 0.5n 0.5n 156.25n
rbk2 bk2 0 1k
vbk3 bk3 0 pulse 0 1 83.625n 0.5n 0.5n 0.5n 156.25n
rbk3 bk3 0 1k
vbk4 bk4 0 pulse 0 1 85.625n 0.5n 0.5n 0.5n 156.25n
rbk4 bk4 0 1k
vbk5 bk5 0 pulse 0 1 87.625n 0.5n 0.5n 0.5n 156.25n
rbk5 bk5 0 1k
vbk6 bk6 0 pulse 0 1 79.875n 0.5n 0.5n 0.5n 156.25n
rbk6 bk6 0 1k
vbk7 bk7 0 pulse 0 1 81.875n 0.5n 0.5n 0.5n 156.25n
rbk7 bk7 0 1k
vbk8 bk8 0 pulse 0 1 83.875n 0.5n 0.5n 0.5n 156.25n
rbk8 bk8 0 1k
vbkf0 bkf0 0 pulse 0 1 156.25n 0.5n 0.5n 0.5n 156.25n
rbkf0 bkf0 0 1k
vbkf1 bkf1 0 pulse 0 1 158.25n 0.5n 0.5n 0.5n 156.25n
rbkf1 bkf1 0 1k

* ramp train
* A breakpoint every 0.5 ns while the ramping supply passes from 0.45 to 0.95 V. There, at about 0.7 V, the
* phases and the latch come tens of nanoseconds after the clock edge, outside the trains above; below it
* the logic does not switch, and above it the edges fall inside the trains (design notes, whole modulator).
vbkr bkr 0 pulse 0 1 {ramp > 0 ? ramp * 0.45 / vdd : 0} 0.5n 0.5n 0.5n 2n {ramp > 0 ? ramp * 0.5 / vdd / 2n : 1}
rbkr bkr 0 1k

* differential input around 0.40 V
vinp_src inp_src 0 {0.4 + vdiff / 2}
rinp inp_src inp {rsource}
vinn_src inn_src 0 {0.4 - vdiff / 2}
rinn inn_src inn {rsource}
.ends board

* digital pin through 1 kOhm
.subckt pin out params: level=0
vlevel drive 0 {level * vdd}
rdrive drive out 1k
.ends pin

* dout load
.subckt dout_load dout vdd vss
xload buffered dout vdd vss sg13g2_buf_1
cload dout vss 20f
.ends dout_load
