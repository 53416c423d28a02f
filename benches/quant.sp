quantizer and phase generator timing
.include cells/phasegen.spice
.include cells/quantizer.spice
.include cells/dac.spice

.param vcm=0.40 vdif=0.1m
.csparam vhalf={vdd/2}
.csparam vsup={vdd}

* supply and references
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 1
vrefp_board vrefp_board 0 0.70
rrefp vrefp_board vrefp 100
vrefn_board vrefn_board 0 0.10
rrefn vrefn_board vrefn 100

* per-block supply current probes
vprobe_pg vdd vdd_pg 0
vprobe_q vdd vdd_q 0

* clock
vclock clk_board 0 pulse(0 {vdd} 20.0n 1n 1n 77.125n 156.25n)
rclock clk_board clk 50
* wire load, removed once drawn
cclk clk 0 20f

* phase generator
xpg clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd_pg 0 phasegen
* switch gates of the second integrator, estimated at 30 fF a phase
cg1 ph1 0 30f
cg1b ph1b 0 30f
cg1d ph1d 0 30f
cg1db ph1db 0 30f
cg2 ph2 0 30f
cg2b ph2b 0 30f
cg2d ph2d 0 30f
cg2db ph2db 0 30f
* wire load, removed once drawn
cw1 ph1 0 20f
* wire load, removed once drawn
cw1b ph1b 0 20f
* wire load, removed once drawn
cw1d ph1d 0 20f
* wire load, removed once drawn
cw1db ph1db 0 20f
* wire load, removed once drawn
cw2 ph2 0 20f
* wire load, removed once drawn
cw2b ph2b 0 20f
* wire load, removed once drawn
cw2d ph2d 0 20f
* wire load, removed once drawn
cw2db ph2db 0 20f
* wire load, removed once drawn
cwr phr 0 20f

* quantizer input, +-0.1 mV from the second integrator's output impedance
vinp_src xp_src 0 pwl(0 {vcm+vdif/2} 126.25n {vcm+vdif/2} 127.25n {vcm-vdif/2} 282.50n {vcm-vdif/2} 283.50n {vcm+vdif/2} 438.75n {vcm+vdif/2} 439.75n {vcm-vdif/2} 595.00n {vcm-vdif/2} 596.00n {vcm-vdif/2} 751.25n {vcm-vdif/2} 752.25n {vcm+vdif/2} 907.50n {vcm+vdif/2} 908.50n {vcm+vdif/2} 1063.75n {vcm+vdif/2} 1064.75n {vcm-vdif/2})
vinn_src xn_src 0 pwl(0 {vcm-vdif/2} 126.25n {vcm-vdif/2} 127.25n {vcm+vdif/2} 282.50n {vcm+vdif/2} 283.50n {vcm-vdif/2} 438.75n {vcm-vdif/2} 439.75n {vcm+vdif/2} 595.00n {vcm+vdif/2} 596.00n {vcm+vdif/2} 751.25n {vcm+vdif/2} 752.25n {vcm-vdif/2} 907.50n {vcm-vdif/2} 908.50n {vcm-vdif/2} 1063.75n {vcm-vdif/2} 1064.75n {vcm+vdif/2})
rinp xp_src x2p 5k
rinn xn_src x2n 5k
* wire load, removed once drawn
cwxp x2p 0 10f
* wire load, removed once drawn
cwxn x2n 0 10f

xq x2p x2n ph1 phr d db dout vdd_q 0 quantizer

* decision loads: DAC drivers, Cd2 switches, DAC resistors into the virtual ground
xdac d db dacp dacn vrefp vrefn vdd 0 dac
cswd d 0 20f
cswdb db 0 20f
* wire load, removed once drawn
cwd d 0 10f
* wire load, removed once drawn
cwdb db 0 10f
rdacp dacp vgp 240k
rdacn dacn vgn 240k
vgp vgp 0 0.40
vgn vgn 0 0.40
* wire load, removed once drawn
cwdacp dacp 0 10f
* wire load, removed once drawn
cwdacn dacn 0 10f

* output load
xoutload doutload dout vdd 0 sg13g2_buf_1
cdout dout 0 20f

.control
set num_threads=1
save v(clk) v(ph1) v(ph1d) v(ph2) v(ph2d) v(phr) v(xq.q) v(d) v(db) i(vprobe_pg) i(vprobe_q) i(vrefp_board) i(vrefn_board)
tran 0.1n 1270.00n

* input signs, one a cycle
let polarity = vector(8)
let polarity[0] = 1
let polarity[1] = -1
let polarity[2] = 1
let polarity[3] = -1
let polarity[4] = -1
let polarity[5] = 1
let polarity[6] = 1
let polarity[7] = -1
let cycles = length(polarity)
let errors = 0
let missing = 0
let resolve = 0
let margin = 1
let gap = 1
let lag = 1
let delay_sum = 0

let k = 0
while k < cycles
  let edge = k + 1
  let tph1 = -1
  meas tran tph1 when v(ph1)=$&vhalf rise=$&edge
  if tph1 < 0
    let missing = missing + 1
    let k = k + 1
    continue
  end
  let tphr = -1
  meas tran tphr when v(phr)=$&vhalf rise=1 from=$&tph1
  let tph2d = -1
  meas tran tph2d when v(ph2d)=$&vhalf fall=$&edge
  let tph2 = -1
  meas tran tph2 when v(ph2)=$&vhalf fall=$&edge
  let tph1f = -1
  meas tran tph1f when v(ph1)=$&vhalf fall=1 from=$&tph1
  let tph1df = -1
  meas tran tph1df when v(ph1d)=$&vhalf fall=1 from=$&tph1
  let tph2r = -1
  meas tran tph2r when v(ph2)=$&vhalf rise=1 from=$&tph1
  if tphr < 0 | tph2d < 0 | tph2 < 0 | tph1f < 0 | tph1df < 0 | tph2r < 0
    let missing = missing + 1
  else
    let delay_sum = delay_sum + tphr - tph1
    let gap_a = tph1 - tph2d
    let gap_b = tph2r - tph1df
    let lag_a = tph2d - tph2
    let lag_b = tph1df - tph1f
    if gap_a < gap
      let gap = gap_a
    end
    if gap_b < gap
      let gap = gap_b
    end
    if lag_a < lag
      let lag = lag_a
    end
    if lag_b < lag
      let lag = lag_b
    end

    * decision time, only where the decision changes
    if k > 0
      if polarity[k] <> polarity[k - 1]
        let tq = -1
        meas tran tq when v(xq.q)=$&vhalf cross=1 from=$&tph1
        if tq < 0 | tq > tphr
          let missing = missing + 1
        else
          if tq - tph1 > resolve
            let resolve = tq - tph1
          end
          if tphr - tq < margin
            let margin = tphr - tq
          end
        end
      end
    end

    * retimed decision must follow the input sign
    let tcheck = tphr + 20e-9
    let dlevel = -1
    meas tran dlevel find v(d) at=$&tcheck
    let dblevel = -1
    meas tran dblevel find v(db) at=$&tcheck
    if polarity[k] > 0
      if dlevel < 0.9*vsup | dblevel > 0.1*vsup | dblevel < 0
        let errors = errors + 1
      end
    else
      if dlevel > 0.1*vsup | dblevel < 0.9*vsup | dlevel < 0
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* supply currents over the last six cycles
let tstart = 332.50e-9
let tstop = 1270.00e-9
meas tran ipg avg i(vprobe_pg) from=$&tstart to=$&tstop
meas tran iq avg i(vprobe_q) from=$&tstart to=$&tstop
meas tran irefp avg i(vrefp_board) from=$&tstart to=$&tstop

echo "sign_errors = $&errors"
if errors > 0 | missing > 0
  echo "quant: $&errors wrong decisions, $&missing missing edges"
  quit 1
end
let resolve_ns = resolve*1e9
let margin_ns = margin*1e9
let nonoverlap_ns = gap*1e9
let ph1d_lag_ns = lag*1e9
let phr_delay_ns = delay_sum/cycles*1e9
let phasegen_ua = ipg*1e6
let quantizer_ua = iq*1e6
let vrefp_ua = -irefp*1e6
echo "resolve_ns = $&resolve_ns"
echo "margin_ns = $&margin_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "ph1d_lag_ns = $&ph1d_lag_ns"
echo "phr_delay_ns = $&phr_delay_ns"
echo "phasegen_ua = $&phasegen_ua"
echo "quantizer_ua = $&quantizer_ua"
echo "vrefp_ua = $&vrefp_ua"
.endc
.end
