mean512: bitstream mean at G = 1, 0.25 FS, 512 cycles after 64
.include cells/modulator.spice
.include benches/board.spice

xboard vdd vrefp vrefn ibias clk inp inn board vdiff=150m ramp=1u
xg0 g0 pin level=0
xg1 g1 pin level=0
xg2 g2 pin level=0
xt0 t0 pin level=0
xt1 t1 pin level=0
xt2 t2 pin level=1
xshort short pin level=0
xdut inp inn vrefp vrefn ibias clk g0 g1 g2 t0 t1 t2 short dout vdd 0 modulator
xload dout vdd 0 dout_load

.control
set num_threads=1
save dout vdd inp inn vrefp vrefn
tran 156.25n 90.078125u 78.125n

* input at the pins, in units of the reference
let expected_trace = (inp - inn) / (vrefp - vrefn)
meas tran expected avg expected_trace from=10u to=90u
meas tran supply avg vdd from=10u to=90u
let half_supply = supply / 2
set half = "$&half_supply"
set expected = "$&expected"
echo "expected = $expected"
let pins_trace = inp - inn
meas tran pins avg pins_trace from=10u to=90u
echo "pins_v = $&pins"

* dout sampled at kT + T/2, the clock's rising edge, where the controller counts
* Saving starts at T/2, so the grid of linearize falls on those edges.
linearize dout
let bits = dout gt $half
let window = bits[65, 576]
let mean = 2 * mean(window) - 1
let error_pct = 100 * abs(mean - $expected)
echo "mean = $&mean"
echo "error_pct = $&error_pct"
.endc
.end
