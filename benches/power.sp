power: supply power at G = 8 with the test controller idle
.include cells/modulator.spice
.include benches/board.spice

* A step longer than about 1 ns across the quiet part of a cycle can end in 'timestep too small',
* so the maximum step is 0.2 ns. 1 fF and 1 TOhm on every node give the floating switch nodes a path.
.option cshunt=1e-15 rshunt=1e12
.include build/testctl.spice

xboard vdd vrefp vrefn ibias clk inp inn board vdiff=18.75m ramp=1u
xg0 g0 pin level=1
xg1 g1 pin level=1
xg2 g2 pin level=1
xt0 t0 pin level=0
xt1 t1 pin level=0
xt2 t2 pin level=1
xdut inp inn vrefp vrefn ibias clk g0 g1 g2 t0 t1 t2 short dout vdd 0 modulator
xload dout vdd 0 dout_load

* test controller in kit cells, held in reset and clocked
xrst rst_n pin level=0
xten test_en pin level=0
xwin win256 pin level=1
xdc dc_read pin level=0
xctl clk rst_n test_en win256 dc_read dout short sdo sdo_valid done vdd 0 testctl
csdo sdo 0 10f
cvalid sdo_valid 0 10f
cdone done 0 10f

.control
set num_threads=1
save vdd xboard.supply
tran 156.25n 20u 0 0.2n
let supply_current = xboard.supply - vdd
meas tran current avg supply_current from=10u to=20u
meas tran supply avg xboard.supply from=10u to=20u
let total_uw = 1e6 * current * supply
let current_ua = 1e6 * current
echo "current_ua = $&current_ua"
echo "total_uw = $&total_uw"
.endc
.end
