power_logic: supply power of the test controller, held in reset and clocked
* Run by benches/power.py, which places the corner's header, the kit's cells and the controller's netlist
* (build/testctl.spice, synthesised by the Makefile) ahead of this text. Supply, clock and pins are the
* board's: VDD from an ideal source whose current is read, 6.4 MHz with 1 ns edges through 50 Ohm, pins
* through 1 kOhm.

* A 2 ns maximum step on tran: with none this deck stopped with 'timestep too small' at ss_cold in its
* supply ramp. trtol stays at ngspice's 7, not the modulator board's 56, which gave 3.15 uW against 3.42 uW
* there. KLU in place of Sparse 1.3: with 6760 equations the factorisation took 652 of 800 s at ss_cold, and
* 3 of 93 s with KLU, for the same figure (design notes, whole modulator).
.option klu

vsupply vdd 0 pwl 0 0 1u {vdd}
vclk_src clk_src 0 pulse 0 {vdd} 78.125n 1n 1n 77.125n 156.25n
rclk clk_src clk 50

* normal operation: rst_n high, test_en low, so the controller sits in reset and short stays low
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vten ten_src 0 0
rten ten_src test_en 1k
vwin win_src 0 {vdd}
rwin win_src win256 1k
vdc dc_src 0 0
rdc dc_src dc_read 1k
* dout toggling at every clock, the busiest a bitstream can be, changing 4 ns after the clock starts to
* fall, as the output retimed at ph2 does
vdout dout_src 0 pulse 0 {vdd} 160.25n 1n 1n 155.25n 312.5n
rdout dout_src dout 1k

xctl clk rst_n test_en win256 dc_read dout short sdo sdo_valid done vdd 0 testctl
cshort short 0 10f
csdo sdo 0 10f
cvalid sdo_valid 0 10f
cdone done 0 10f

.control
set num_threads=1
save vdd i(vsupply)
tran 156.25n 2.5u 0 2n
* 8 cycles from 0.25 us after the ramp ends: four periods of dout
let supply_current = -i(vsupply)
meas tran current avg supply_current from=1.25u to=2.5u
meas tran level avg vdd from=1.25u to=2.5u
let logic_uw = 1e6 * current * level
echo "logic_uw = $&logic_uw"
.endc
.end
