model_quant: quantizer offset and the DAC edge after the clock, through the phase generator

* supply, references and clock as the board gives them
* The supply ramps up under the live references, as on the board, because the latch has no DC solution.
Vsup vdd 0 pwl 0 0 300n {vdd}
Vrp refp 0 0.7
Rrp refp vrefp 100
Vrn refn 0 0.1
Rrn refn vrefn 100
Vclk clk_src 0 pulse 0 {vdd} 78.125n 1n 1n 77.125n 156.25n
Rclk clk_src clk 50

* x2 at integ2's common mode, ramped from -3 mV to +3 mV differential over 24 cycles
Vxp x2p 0 pwl 0 {0.5-1.5m} 3.75u {0.5+1.5m}
Vxn x2n 0 pwl 0 {0.5+1.5m} 3.75u {0.5-1.5m}

Xphase clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 phasegen
Xquant x2p x2n ph1 ph2 q qb d db dout vdd 0 quantizer
Xdac d db dacp dacn vrefp vrefn vdd 0 dac

* loads: Cd2's switch gates, the DAC resistors to the virtual grounds, dout's buffer
Cq q 0 20f
Cqb qb 0 20f
Rdp dacp vg 240k
Rdn dacn vg 240k
Vvg vg 0 0.4
Xload dout_load_out dout vdd 0 sg13g2_buf_1
Cload dout_load_out 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(ph1) v(dacp) v(dout) v(x2p) v(x2n)
tran 0.1n 3.75u

let supply = v(vdd)[length(v(vdd))-1]

* last DAC edge and last fall of ph1, each after a falling clock edge
meas tran dac_edge when v(dacp)=0.4 cross=LAST
meas tran ph1_fall when v(ph1)=supply/2 fall=LAST
let dac_ns = 1e9*(dac_edge - 156.25e-9*floor(dac_edge/156.25e-9))
let sample_ns = 1e9*(ph1_fall - 156.25e-9*floor(ph1_fall/156.25e-9))
echo "dac_ns = $&dac_ns"
echo "sample_ns = $&sample_ns"

* decisions, read where the controller reads them
linearize v(dout) v(x2p) v(x2n)
let k = 3
while k < 24
  let tread = k*156.25e-9 + 78.125e-9
  let index = floor(tread/0.1e-9)
  let bit = v(dout)[index] gt 0.6
  let tdecide = tread - 156.25e-9 + 3e-9
  let dindex = floor(tdecide/0.1e-9)
  let x2 = v(x2p)[dindex] - v(x2n)[dindex]
  echo "decision $&k x2 $&x2 bit $&bit"
  let k = k + 1
end
.endc
.end
