power_modulator: supply power of the modulator at G = 8, 0.25 of its full scale
* Run by benches/power.py, which places the corner's header, the cells' netlist, the modulator's top level
* and benches/board.spice ahead of this text. The test controller runs in its own transient
* (benches/power_logic.sp); here its three dout gate inputs stand as a capacitance.

xboard vdd vrefp vrefn ibias clk inp inn board vdiff=18.75m ramp=1u
xg0 g0 pin level=1
xg1 g1 pin level=1
xg2 g2 pin level=1
xt0 t0 pin level=0
xt1 t1 pin level=0
xt2 t2 pin level=1
xshort short pin level=0
xdut inp inn vrefp vrefn ibias clk g0 g1 g2 t0 t1 t2 short dout vdd 0 modulator
xload dout vdd 0 dout_load
* the controller's dout inputs: nand3_1 B, and4_1 B and a21o_1 A1, 3.0 + 2.5 + 2.7 fF in the kit's Liberty at tt
cctl_dout dout 0 8.2f

.control
set num_threads=1
save vdd i(v.xboard.vsupply)
tran 156.25n 20u 0
* 64 cycles after 64; the board's supply source delivers the current
let supply_current = -i(v.xboard.vsupply)
meas tran current avg supply_current from=10u to=20u
meas tran supply avg vdd from=10u to=20u
let modulator_uw = 1e6 * current * supply
echo "modulator_uw = $&modulator_uw"
.endc
.end
