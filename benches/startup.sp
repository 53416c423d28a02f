startup: supply ramp of 10 us under live references
.include cells/modulator.spice
.include benches/board.spice

xboard vdd vrefp vrefn ibias clk inp inn board vdiff=0 ramp=10u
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
save dout xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran 156.25n 18.203125u 78.125n

* once a cycle at the clock's rising edge, the end of ph2, where both integrators have settled
linearize dout xdut.x1p xdut.x1n xdut.x2p xdut.x2n
let cm1 = (xdut.x1p + xdut.x1n) / 2
let cm2 = (xdut.x2p + xdut.x2n) / 2
let samples = length(cm1)
let final1 = mean(cm1[samples - 16, samples - 1])
let final2 = mean(cm2[samples - 16, samples - 1])
let high = maximum(dout)
let bits = dout gt high / 2

* last cycle with either common mode 20 mV or more from its final value
let held = 0
let k = 0
while k < samples
  if abs(cm1[k] - final1) ge 0.02 | abs(cm2[k] - final2) ge 0.02
    let held = k + 1
  end
  let k = k + 1
end

* first dout change after that
let toggle = -1
let k = held + 1
while k < samples
  if bits[k] ne bits[k - 1]
    let toggle = k
    let k = samples
  end
  let k = k + 1
end

echo "cm1_final = $&final1"
echo "cm2_final = $&final2"
if held lt samples - 16 & toggle gt 0
  let cycles = toggle
  echo "cycles = $&cycles"
else
  echo "the common modes did not hold, or dout did not toggle, before the last 16 cycles"
end
.endc
.end
