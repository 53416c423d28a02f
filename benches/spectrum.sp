spectrum: bitstream of a -3 dBFS sine at G = 1, 4096 cycles after 200
.include cells/modulator.spice
.include benches/board.spice

* The board's own DC input is left on two spare nodes, and the sine is driven here through the same 100 Ohm
* per side about the same 0.40 V. 0.2123 V a side is 0.4247 V differential peak, -3 dB from the 0.6 V full
* scale at G = 1. At 7812.5 Hz it is bin 5 of 4096 samples, so the record holds exactly five periods and the
* third harmonic falls in band.
xboard vdd vrefp vrefn ibias clk board_inp board_inn board vdiff=0 ramp=1u
vinp_src inp_src 0 sin(0.4 0.2123 7812.5)
rinp inp_src inp 100
vinn_src inn_src 0 sin(0.4 -0.2123 7812.5)
rinn inn_src inn 100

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
save dout vdd
tran 156.25n 671.328125u 78.125n

meas tran supply avg vdd from=10u to=671u
let half_supply = supply / 2
set half = "$&half_supply"

* dout sampled at kT + T/2, the clock's rising edge
* Saving starts at T/2, so the grid of linearize falls on those edges.
linearize dout
let bits = dout gt $half
let record = 2 * bits[201, 4296] - 1
let samples = length(record)
echo "samples = $&samples"

* record, one bit a line (+1 or -1), in the run folder
let index = 0
while index < samples
  let sample = record[index]
  if index = 0
    echo "$&sample" > spectrum_bits.txt
  else
    echo "$&sample" >> spectrum_bits.txt
  end
  let index = index + 1
end
.endc
.end
