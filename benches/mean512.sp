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
save dout vdd inp inn vrefp vrefn xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ph1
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

* integrator states at decisions 64 to 575, written to states.txt for the bench's script
* x1 is read where ph1 falls after the clock's fall at kT, because Cs2's top plate lets go of it there, and
* x2 at kT + T/2, just before the latch decides on it. A missing fall of ph1 would be taken from the next
* cycle, so each fall's delay after kT is written too and the script checks it.
let x1_trace = v(xdut.x1p) - v(xdut.x1n)
let x2_trace = v(xdut.x2p) - v(xdut.x2n)
echo "decision sample_ns x1_v x2_v" > states.txt
let decision = 64
while decision < 576
  let clock_fall = decision * 156.25e-9
  let search_from = clock_fall - 10e-9
  let clock_rise = clock_fall + 78.125e-9
  meas tran ph1_fall when v(xdut.ph1)=$half fall=1 td=$&search_from
  meas tran x1_state find x1_trace when v(xdut.ph1)=$half fall=1 td=$&search_from
  meas tran x2_state find x2_trace at=$&clock_rise
  let sample_ns = 1e9 * (ph1_fall - clock_fall)
  echo "$&decision $&sample_ns $&x1_state $&x2_state" >> states.txt
  let decision = decision + 1
end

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
