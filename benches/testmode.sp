testmode: shorted-input count over 256 cycles, with the controller in d_cosim
.include cells/modulator.spice
.include benches/board.spice

* inputs held through 100 kOhm with a 50 mV residual, as a tester would leave them
xboard vdd vrefp vrefn ibias clk inp inn board vdiff=50m rsource=100k ramp=1u
xg0 g0 pin level=0
xg1 g1 pin level=0
xg2 g2 pin level=0
xt0 t0 pin level=0
xt1 t1 pin level=0
xt2 t2 pin level=1
xdut inp inn vrefp vrefn ibias clk g0 g1 g2 t0 t1 t2 short dout vdd 0 modulator
xload dout vdd 0 dout_load

* controller pins: enter, abort mid-count, enter again, leave
vrst rst_src 0 pwl 0 0 1u 0 1.001u {vdd}
rrst rst_src rst_n 1k
* test_en rises ahead of clock edge 10 and the count starts at edge 76. The abort comes nine counts in,
* after edge 84. The second entry, ahead of edge 90, counts from edge 156 to 411 and shifts on edges 412
* to 424, and test mode is left between edges 427 and 428.
vten ten_src 0 pwl 0 0 1.5u 0 1.501u {vdd} 13.25u {vdd} 13.251u 0 14u 0 14.001u {vdd} 66.875u {vdd} 66.876u 0
rten ten_src test_en 1k
xwin win256 pin level=1
xdc dc_read pin level=0

* controller in d_cosim
abridge_in [dout dc_read win256 test_en rst_n clk] [d_dout d_dc d_win d_ten d_rst d_clk] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
actl [d_dout d_dc d_win d_ten d_rst d_clk] [d_done d_valid d_sdo d_short] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/testctl_cosim.vvp"]
abridge_out [d_done d_valid d_sdo d_short] [done sdo_valid sdo short_drive] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rshort short_drive short 1k

.control
set num_threads=1
* With the controller's XSPICE instances ngspice replaces the board's trtol by xtrtol, 1 unless set, which
* doubles the timepoints a cycle. xtrtol takes the board's 56, so this deck runs with the setting of the
* other modulator benches (design notes, whole modulator).
set xtrtol=56
save dout short test_en sdo sdo_valid inp inn vrefp vrefn vdd
tran 156.25n 74.453125u 78.125n

* abort: short must follow test_en down at once
meas tran supply avg vdd from=69.375u to=74.375u
let half_supply = supply / 2
set half = "$&half_supply"
meas tran abort_at when test_en=$half fall=1
meas tran release_at when short=$half fall=1
let release_ns = 1e9 * (release_at - abort_at)

* normal mode after leaving test mode, against the input at the pins
let expected_trace = (inp - inn) / (vrefp - vrefn)
meas tran normal_expected avg expected_trace from=69.375u to=74.375u
echo "release_ns = $&release_ns"
echo "normal_expected = $&normal_expected"

* count shifted out after re-entry, MSB first
* Every signal is sampled at kT + T/2, just ahead of the clock's rising edge: sdo still holds the bit
* of the edge before, and dout the decision retimed at ph2.
linearize dout sdo sdo_valid
let bits = dout gt $half
let valid = sdo_valid gt $half
let data = sdo gt $half
let count = 0
let shifted = 0
let aborted_shifts = 0
let k = 0
while k < 428
  if valid[k] > 0
    if k < 90
      let aborted_shifts = aborted_shifts + 1
    else
      let count = 2 * count + data[k]
      let shifted = shifted + 1
    end
  end
  let k = k + 1
end
let normal_window = bits[445, 476]
let normal_mean = 2 * mean(normal_window) - 1

echo "aborted_shifts = $&aborted_shifts"
echo "normal_mean = $&normal_mean"
if shifted = 13
  * FS is a count equal to the window, 128 counts from mid-scale: one count is 0.78% FS
  let count_error_pct = 100 * abs(count - 128) / 128
  echo "count = $&count"
  echo "count_error_pct = $&count_error_pct"
else
  echo "the count was not shifted out after re-entry"
end
.endc
.end
