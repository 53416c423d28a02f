* board around the modulator, shared by the modulator benches

* Simulator settings of every modulator bench. Without a maximum step, mean512 at ss_cold stops with
* 'timestep too small' where the latch evaluates after the rise of ph1, so each bench's tran line sets a
* maximum step of 0.2 ns (design notes, whole modulator). 1 fF and 1 TOhm on every node give the floating
* switch nodes a path.
.option cshunt=1e-15 rshunt=1e12

.subckt board vdd vrefp vrefn ibias clk inp inn params: vdiff=0 rsource=100 ramp=0
* supply
vsupply supply 0 pwl 0 {ramp > 0 ? 0 : vdd} {ramp > 0 ? ramp : 1n} {vdd}
rsupply supply vdd 1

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
