quantizer and phase generator timing at the second integrator's output common mode
.include cells/phasegen.spice
.include cells/quantizer.spice
.include cells/integ2.spice
.include cells/dac.spice

* latch input: drive = 0 takes x2 itself, drive = 1 the sources at vcm
.param vcm=0.50 vdif=0.1m drive=0
.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}

* 1 fF and 1 TOhm on every node give the floating switch nodes a path, as on the modulator's board.
* The 0.1 mV input is near the solver's tolerance at reltol = 1e-4 (50 uV on a 0.5 V node), where
* one decision in eight came out wrong at tt, so this bench runs at 1e-5.
.option cshunt=1e-15 rshunt=1e12 reltol=1e-5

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
xpg clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd_pg 0 phasegen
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

* second integrator, x1 held at ota1's output common mode (5/12 of the supply)
ibn vdd ibn 2u
ribn vdd ibn 100meg
vx1 x1_src 0 {5*vdd/12}
rx1p x1_src x1p 100
rx1n x1_src x1n 100
xi2 x1p x1n x2p x2n q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn vdd 0 integ2
* wire load, removed once drawn
cwq q 0 10f
* wire load, removed once drawn
cwqb qb 0 10f
.ic v(x2p)=0.5 v(x2n)=0.5 v(xi2.cms)=0.3 v(xi2.vgp)=0.23 v(xi2.vgn)=0.23

* quantizer input, x2 or +-0.1 mV at vcm from the second integrator's output impedance
vinp_src xp_src 0 pwl(0 {vcm+vdif/2} 126.25n {vcm+vdif/2} 127.25n {vcm-vdif/2} 282.50n {vcm-vdif/2} 283.50n {vcm+vdif/2} 438.75n {vcm+vdif/2} 439.75n {vcm-vdif/2} 595.00n {vcm-vdif/2} 596.00n {vcm-vdif/2} 751.25n {vcm-vdif/2} 752.25n {vcm+vdif/2} 907.50n {vcm+vdif/2} 908.50n {vcm+vdif/2} 1063.75n {vcm+vdif/2} 1064.75n {vcm-vdif/2})
vinn_src xn_src 0 pwl(0 {vcm-vdif/2} 126.25n {vcm-vdif/2} 127.25n {vcm+vdif/2} 282.50n {vcm+vdif/2} 283.50n {vcm-vdif/2} 438.75n {vcm-vdif/2} 439.75n {vcm+vdif/2} 595.00n {vcm+vdif/2} 596.00n {vcm+vdif/2} 751.25n {vcm+vdif/2} 752.25n {vcm-vdif/2} 907.50n {vcm-vdif/2} 908.50n {vcm-vdif/2} 1063.75n {vcm-vdif/2} 1064.75n {vcm+vdif/2})
rinp xp_src qinp {5k + (1 - drive)*1e12}
rinn xn_src qinn {5k + (1 - drive)*1e12}
rx2p x2p qinp {1 + drive*1e12}
rx2n x2n qinn {1 + drive*1e12}
* wire load, removed once drawn
cwxp qinp 0 10f
* wire load, removed once drawn
cwxn qinn 0 10f

xq qinp qinn ph1 ph2 q qb d db dout vdd_q 0 quantizer

* DAC drivers and resistors into the first integrator's virtual grounds
xdac d db dacp dacn vrefp vrefn vdd 0 dac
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
let missing = 0

* x2 common mode at the rise of ph1, with the latch on x2 and its decisions on Cd2
save v(ph1) v(x2p) v(x2n)
tran 0.1n 3800n
let x2cm_trace = (v(x2p) + v(x2n))/2
let cm_sum = 0
let cm_low = 1e3
let cm_high = -1e3
let edge = 21
while edge <= 24
  let tcm = -1
  meas tran tcm when v(ph1)=$&vhalf rise=$&edge
  let cm_at = -1
  if tcm > 0
    meas tran cm_at find x2cm_trace at=$&tcm
  end
  if cm_at < 0
    let missing = missing + 1
  else
    let cm_sum = cm_sum + cm_at
    if cm_at < cm_low
      let cm_low = cm_at
    end
    if cm_at > cm_high
      let cm_high = cm_at
    end
  end
  let edge = edge + 1
end
if missing > 0
  echo "quant: x2 common mode not found"
  quit 1
end
let x2_cm = cm_sum/4
let x2_cm_spread_mv = (cm_high - cm_low)*1e3
echo "x2_cm = $&x2_cm"
echo "x2_cm_spread_mv = $&x2_cm_spread_mv"
* A common mode still moving by more than 5 mV over four cycles has not settled.
if x2_cm_spread_mv > 5
  echo "quant: x2 common mode not settled"
  quit 1
end
set x2_cm = "$&x2_cm"
destroy all

* timing at that common mode
alterparam vcm = $x2_cm
alterparam drive = 1
reset
save v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(q) v(qb) v(d) v(db) i(vprobe_pg) i(vprobe_q)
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
let resolve = 0
let margin = 1
let gap = 1
let lag = 1
let d_after = 1

let k = 0
while k < cycles
  let edge = k + 1

  * phase 1 group turns on, phase 2 group has turned off before it
  * Every line counts, complements too, because each drives its own switch gates.
  let tph1 = -1
  let tph1b = -1
  let tph1d = -1
  let tph1db = -1
  let tph2f = -1
  let tph2bf = -1
  let tph2df = -1
  let tph2dbf = -1
  meas tran tph1 when v(ph1)=$&vhalf rise=$&edge
  meas tran tph1b when v(ph1b)=$&vhalf fall=$&edge
  meas tran tph1d when v(ph1d)=$&vhalf rise=$&edge
  meas tran tph1db when v(ph1db)=$&vhalf fall=$&edge
  meas tran tph2f when v(ph2)=$&vhalf fall=$&edge
  meas tran tph2bf when v(ph2b)=$&vhalf rise=$&edge
  meas tran tph2df when v(ph2d)=$&vhalf fall=$&edge
  meas tran tph2dbf when v(ph2db)=$&vhalf rise=$&edge
  if tph1 < 0 | tph1b < 0 | tph1d < 0 | tph1db < 0 | tph2f < 0 | tph2bf < 0 | tph2df < 0 | tph2dbf < 0
    let missing = missing + 1
    let k = k + 1
    continue
  end

  * phase 1 group turns off, phase 2 group turns on
  let tph1f = -1
  let tph1bf = -1
  let tph1df = -1
  let tph1dbf = -1
  let tph2 = -1
  let tph2b = -1
  let tph2d = -1
  let tph2db = -1
  meas tran tph1f when v(ph1)=$&vhalf fall=1 from=$&tph1
  meas tran tph1bf when v(ph1b)=$&vhalf rise=1 from=$&tph1
  meas tran tph1df when v(ph1d)=$&vhalf fall=1 from=$&tph1
  meas tran tph1dbf when v(ph1db)=$&vhalf rise=1 from=$&tph1
  meas tran tph2 when v(ph2)=$&vhalf rise=1 from=$&tph1
  meas tran tph2b when v(ph2b)=$&vhalf fall=1 from=$&tph1
  meas tran tph2d when v(ph2d)=$&vhalf rise=1 from=$&tph1
  meas tran tph2db when v(ph2db)=$&vhalf fall=1 from=$&tph1
  if tph1f < 0 | tph1bf < 0 | tph1df < 0 | tph1dbf < 0 | tph2 < 0 | tph2b < 0 | tph2d < 0 | tph2db < 0
    let missing = missing + 1
    let k = k + 1
    continue
  end

  * non-overlap, last line of one phase off to first line of the other on
  let off_a = max(max(tph2f, tph2bf), max(tph2df, tph2dbf))
  let on_a = min(min(tph1, tph1b), min(tph1d, tph1db))
  let off_b = max(max(tph1f, tph1bf), max(tph1df, tph1dbf))
  let on_b = min(min(tph2, tph2b), min(tph2d, tph2db))
  let gap = min(gap, min(on_a - off_a, on_b - off_b))

  * delayed phases after their own phase
  let lag = min(lag, min(tph1df - tph1f, tph2df - tph2f))

  * decision, only where it changes
  if k > 0
    if polarity[k] <> polarity[k - 1]
      let tq = -1
      let tqb = -1
      if polarity[k] > 0
        meas tran tq when v(q)=$&vhigh rise=1 from=$&tph1
        meas tran tqb when v(qb)=$&vlow fall=1 from=$&tph1
      else
        meas tran tq when v(q)=$&vlow fall=1 from=$&tph1
        meas tran tqb when v(qb)=$&vhigh rise=1 from=$&tph1
      end
      let td = -1
      meas tran td when v(d)=$&vhalf cross=1 from=$&tph1
      let tdb = -1
      meas tran tdb when v(db)=$&vhalf cross=1 from=$&tph1
      if tq < 0 | tqb < 0 | td < 0 | tdb < 0
        let missing = missing + 1
      else
        let tsettled = max(tq, tqb)
        let resolve = max(resolve, tsettled - tph1)
        let margin = min(margin, tph1f - tsettled)
        let d_after = min(d_after, min(td, tdb) - tph1f)
      end
    end
  end

  * q before ph1 falls and the retimed decision must follow the input sign
  let tcheck_q = tph1f - 1e-9
  let tcheck_d = tph2 + 20e-9
  let qlevel = -1
  let qblevel = -1
  let dlevel = -1
  let dblevel = -1
  meas tran qlevel find v(q) at=$&tcheck_q
  meas tran qblevel find v(qb) at=$&tcheck_q
  meas tran dlevel find v(d) at=$&tcheck_d
  meas tran dblevel find v(db) at=$&tcheck_d
  if qlevel < 0 | qblevel < 0 | dlevel < 0 | dblevel < 0
    let missing = missing + 1
  else
    if polarity[k] > 0
      if qlevel < 0.9*vsup | qblevel > 0.1*vsup | dlevel < 0.9*vsup | dblevel > 0.1*vsup
        let errors = errors + 1
      end
    else
      if qlevel > 0.1*vsup | qblevel < 0.9*vsup | dlevel > 0.1*vsup | dblevel < 0.9*vsup
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* supply currents over the last six cycles
let ipg = -1
let iq = -1
meas tran ipg avg i(vprobe_pg) from=332.50e-9 to=1270.00e-9
meas tran iq avg i(vprobe_q) from=332.50e-9 to=1270.00e-9

echo "sign_errors = $&errors"
if errors > 0 | missing > 0 | ipg < 0 | iq < 0
  echo "quant: $&errors wrong decisions, $&missing missing edges or measures"
  quit 1
end
let resolve_ns = resolve*1e9
let margin_ns = margin*1e9
let nonoverlap_ns = gap*1e9
let ph1d_lag_ns = lag*1e9
let d_after_ph1_fall_ns = d_after*1e9
let phasegen_ua = ipg*1e6
let quantizer_ua = iq*1e6
echo "resolve_ns = $&resolve_ns"
echo "margin_ns = $&margin_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "ph1d_lag_ns = $&ph1d_lag_ns"
echo "d_after_ph1_fall_ns = $&d_after_ph1_fall_ns"
echo "phasegen_ua = $&phasegen_ua"
echo "quantizer_ua = $&quantizer_ua"
.endc
.end
