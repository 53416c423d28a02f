overload: recovery from an input beyond full scale at G = 1, and from a gain change G = 1 to 8
.include cells/modulator.spice
.include benches/board.spice

* Cycle plan, T = 156.25 ns, input and code edges 40 ns into the cycle: 0.25 FS until cycle 20, 1.3 FS
* until 60, 0.25 FS until 160, 18.75 mV at G = 1 until 174, then G = 8 until 250
.param period=156.25n
.param overload_on={20*period+40n} overload_off={60*period+40n}
.param small_on={160*period+40n} gain_change={174*period+40n}
.param nominal=0.15 overload=0.78 small=18.75m

* board inputs left open, the deck drives the pins through 100 Ohm itself
xboard vdd vrefp vrefn ibias clk board_inp board_inn board vdiff=0 rsource=1T ramp=1u

* differential input around 0.40 V
vinp_src inp_src 0 pwl(0 {0.4+nominal/2} {overload_on} {0.4+nominal/2} {overload_on+1n} {0.4+overload/2}
+ {overload_off} {0.4+overload/2} {overload_off+1n} {0.4+nominal/2}
+ {small_on} {0.4+nominal/2} {small_on+1n} {0.4+small/2})
vinn_src inn_src 0 pwl(0 {0.4-nominal/2} {overload_on} {0.4-nominal/2} {overload_on+1n} {0.4-overload/2}
+ {overload_off} {0.4-overload/2} {overload_off+1n} {0.4-nominal/2}
+ {small_on} {0.4-nominal/2} {small_on+1n} {0.4-small/2})
rinp inp_src inp 100
rinn inn_src inn 100

* gain code 0 to 7 with a 1 ns edge through 1 kOhm
vgain_src gain_src 0 pwl(0 0 {gain_change} 0 {gain_change+1n} {vdd})
rg0 gain_src g0 1k
rg1 gain_src g1 1k
rg2 gain_src g2 1k

xt0 t0 pin level=0
xt1 t1 pin level=0
xt2 t2 pin level=1
xshort short pin level=0
xdut inp inn vrefp vrefn ibias clk g0 g1 g2 t0 t1 t2 short dout vdd 0 modulator
xload dout vdd 0 dout_load

.control
set num_threads=1
save dout vdd inp inn vrefp vrefn xdut.x1p xdut.x1n xdut.x2p xdut.x2n
* Output starts at T/2, so the once-a-cycle samples fall on the clock's rising edge, kT + T/2, well after d
* has changed.
tran 156.25n 39.0625u 78.125n

* input at the pins, in units of the reference, each segment
let ratio = (inp - inn) / (vrefp - vrefn)
let over_u = -1
let after_u = -1
let before_u = -1
let g8_u = -1
meas tran over_u avg ratio from=4u to=9.3u
meas tran after_u avg ratio from=10u to=24.9u
meas tran before_u avg ratio from=25.2u to=27.1u
meas tran g8_u avg ratio from=27.5u to=39u
if over_u < 0 | after_u < 0 | before_u < 0 | g8_u < 0
  echo "overload: an input level was not measured"
  quit 1
end
let over_level = min(over_u, 1)
let g8_level = 8 * g8_u
set over_level = "$&over_level"
set after_level = "$&after_u"
set before_level = "$&before_u"
set g8_level = "$&g8_level"

* x1 and x2 during the overload
let x1 = xdut.x1p - xdut.x1n
let x2 = xdut.x2p - xdut.x2n
let x1_top = 10
let x1_bottom = 10
let x2_top = 10
let x2_bottom = 10
meas tran x1_top max x1 from=3.16u to=9.42u
meas tran x1_bottom min x1 from=3.16u to=9.42u
meas tran x2_top max x2 from=3.16u to=9.42u
meas tran x2_bottom min x2 from=3.16u to=9.42u
if x1_top > 5 | x1_bottom > 5 | x2_top > 5 | x2_bottom > 5
  echo "overload: x1 or x2 was not measured"
  quit 1
end
let x1_peak = max(abs(x1_top), abs(x1_bottom))
let x2_peak = max(abs(x2_top), abs(x2_bottom))
set x1_peak = "$&x1_peak"
set x2_peak = "$&x2_peak"

meas tran supply avg vdd from=2u to=39u
let half_supply = supply / 2
set half = "$&half_supply"

* bit k is dout at kT + T/2
linearize dout
let bits = 2 * (dout gt $half) - 1
let samples = length(bits)
let first_time = time[0]
let offset = abs(first_time - 78.125e-9)
if samples < 250 | offset > 1e-12
  echo "overload: $&samples samples from $&first_time s, not once a cycle from T/2"
  quit 1
end

* ideal mean of each bit, from the cycle after each input or code edge
let overload_cycle = 20
let return_cycle = 60
let small_cycle = 160
let change_cycle = 174
let run_end = 249
let index = vector(samples)
let overloaded = (index gt overload_cycle) * (index le return_cycle)
let small_g1 = (index gt small_cycle) * (index le change_cycle)
let gain8 = index gt change_cycle
let level = $after_level + overloaded * ($over_level - $after_level)
let level = level + small_g1 * ($before_level - $after_level) + gain8 * ($g8_level - $after_level)

* Each bit is weighed by a 63-bit triangle, two 32-bit running means in cascade, because a plain 32-bit
* mean moves in steps of 6.25% FS, while the triangle holds a settled second-order loop within about 0.4%.
* A segment is recovered from the cycle after which every triangle to its end lies within 2% FS of the
* segment's level, for its last 16 cycles at least. The same triangle over the ideal means gives the
* filter's own delay, printed beside it.

* Segments: 0 after the overload, from the first triangle clear of the start of the record (it still holds
* overload bits), and 1 after the gain change
let seg_first = vector(2)
let seg_last = vector(2)
let seg_level = vector(2)
let seg_edge = vector(2)
let seg_first[0] = 62
let seg_last[0] = small_cycle
let seg_level[0] = $after_level
let seg_edge[0] = return_cycle
let seg_first[1] = change_cycle + 1
let seg_last[1] = run_end
let seg_level[1] = $g8_level
let seg_edge[1] = change_cycle
let seg_ok = vector(2)
let seg_cycles = vector(2)
let seg_filter = vector(2)
let seg_final = vector(2)

let s = 0
while s < 2
  let first = seg_first[s]
  let last = seg_last[s]
  let expected = seg_level[s]
  let lastbad = first - 1
  let lastfilter = first - 1
  let k = first
  while k <= last
    let sum = 0
    let ideal = 0
    let j = k - 31
    while j <= k
      let sum = sum + mean(bits[j - 31, j])
      let ideal = ideal + mean(level[j - 31, j])
      let j = j + 1
    end
    if abs(sum / 32 - expected) ge 0.02
      let lastbad = k
    end
    if abs(ideal / 32 - expected) ge 0.02
      let lastfilter = k
    end
    let k = k + 1
  end
  let seg_ok[s] = lastbad le last - 16
  let seg_cycles[s] = lastbad + 1 - seg_edge[s]
  let seg_filter[s] = lastfilter + 1 - seg_edge[s]
  let seg_final[s] = sum / 32
  let s = s + 1
end
let overload_ok = seg_ok[0]
let overload_cycles = seg_cycles[0]
let overload_filter = seg_filter[0]
let overload_final = seg_final[0]
let gain_ok = seg_ok[1]
let gain_cycles = seg_cycles[1]
let gain_filter = seg_filter[1]
let gain_final = seg_final[1]

echo "overload_expected = $after_level"
echo "overload_final_mean = $&overload_final"
echo "gain_expected = $g8_level"
echo "gain_final_mean = $&gain_final"
echo "x1_peak_v = $x1_peak"
echo "x2_peak_v = $x2_peak"
if overload_ok = 1
  echo "overload_recovery_cycles = $&overload_cycles"
  echo "overload_filter_cycles = $&overload_filter"
else
  echo "overload: the mean was not within 2% FS for the last 16 cycles before cycle $&small_cycle"
end
if gain_ok = 1
  echo "gain_recovery_cycles = $&gain_cycles"
  echo "gain_filter_cycles = $&gain_filter"
else
  echo "overload: the mean was not within 2% FS for the last 16 cycles before cycle $&run_end after the gain change"
end
if overload_ok = 0 | gain_ok = 0
  quit 1
end
.endc
.end
