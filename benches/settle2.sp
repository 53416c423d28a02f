settle2: integ2 steps per cycle against the ideal, at the normal clock and at a quarter of it
.include cells/integ2.spice

.param tper=156.25n
.param thigh={tper/2 - 6.125n}

* supply and references
VSUP vdd_s 0 {vdd}
RSUP vdd_s vdd 1
VREFPS vrefp_s 0 0.7
RREFP vrefp_s vrefp 100
VREFNS vrefn_s 0 0.1
RREFN vrefn_s vrefn 100

* ota2 bias as the bias cell feeds it
IBN vdd ibn 2u
RIBN vdd ibn 100meg

* x1 held at +0.1 V differential on a 0.5 V common mode
VX1P x1p_s 0 0.55
RX1P x1p_s x1p 100
VX1N x1n_s 0 0.45
RX1N x1n_s x1n 100

* non-overlapping phases, ph1d and ph2d fall 2 ns after ph1 and ph2
VPH1 ph1_s 0 pulse(0 {vdd} 1n 1n 1n {thigh} {tper})
RPH1 ph1_s ph1 50
VPH1B ph1b_s 0 pulse({vdd} 0 1n 1n 1n {thigh} {tper})
RPH1B ph1b_s ph1b 50
VPH1D ph1d_s 0 pulse(0 {vdd} 1n 1n 1n {thigh + 2n} {tper})
RPH1D ph1d_s ph1d 50
VPH1DB ph1db_s 0 pulse({vdd} 0 1n 1n 1n {thigh + 2n} {tper})
RPH1DB ph1db_s ph1db 50
VPH2 ph2_s 0 pulse(0 {vdd} {tper/2 + 1n} 1n 1n {thigh} {tper})
RPH2 ph2_s ph2 50
VPH2B ph2b_s 0 pulse({vdd} 0 {tper/2 + 1n} 1n 1n {thigh} {tper})
RPH2B ph2b_s ph2b 50
VPH2D ph2d_s 0 pulse(0 {vdd} {tper/2 + 1n} 1n 1n {thigh + 2n} {tper})
RPH2D ph2d_s ph2d 50
VPH2DB ph2db_s 0 pulse({vdd} 0 {tper/2 + 1n} 1n 1n {thigh + 2n} {tper})
RPH2DB ph2db_s ph2db 50
* wire load, removed once drawn
CWPH1 ph1 0 20f
* wire load, removed once drawn
CWPH1B ph1b 0 20f
* wire load, removed once drawn
CWPH1D ph1d 0 20f
* wire load, removed once drawn
CWPH1DB ph1db 0 20f
* wire load, removed once drawn
CWPH2 ph2 0 20f
* wire load, removed once drawn
CWPH2B ph2b 0 20f
* wire load, removed once drawn
CWPH2D ph2d 0 20f
* wire load, removed once drawn
CWPH2DB ph2db 0 20f

* q toggles every cycle, 10 ns after ph1 rises, high in even cycles
VQ q_s 0 pulse(0 {vdd} 11n 1n 1n {tper - 1n} {2*tper})
RQ q_s q 1k
VQB qb_s 0 pulse({vdd} 0 11n 1n 1n {tper - 1n} {2*tper})
RQB qb_s qb 1k

XDUT x1p x1n x2p x2n q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn vdd 0 integ2

* start x2 at -0.25 V differential and its common mode near rest, so 12 cycles stay in the swing
.ic v(x2p)=0.375 v(x2n)=0.625 v(xdut.cms)=0.3

* stand-in for the quantizer's input pair, a 4u/0.13u gate of a few fF per side, and wiring
XLOADP 0 x2p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADN 0 x2n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire load, removed once drawn
CWX2P x2p 0 10f
* wire load, removed once drawn
CWX2N x2n 0 10f

.control
set num_threads=1
save x2p x2n x1p x1n vrefp vrefn
let ncyc = 12
let bad = 0

* normal clock, then a quarter of it as the settled reference
let pass = 0
while pass < 2
  if pass = 1
    alterparam tper=625n
    reset
  end
  let tp = 156.25e-9*(1 + 3*pass)
  let tstop = tp*ncyc
  tran 0.5n $&tstop 0 0.5n
  let x2d = v(x2p) - v(x2n)
  let x2c = (v(x2p) + v(x2n))/2
  let x1d = v(x1p) - v(x1n)
  let vref = v(vrefp) - v(vrefn)

  * x2 just before ph2 opens in the last three cycles, x1 and the reference just before ph1 opens
  * A failed measure keeps its old value, so each starts from a marker that is checked below.
  let t0 = (ncyc - 2)*tp - 5e-9
  let t1 = (ncyc - 1)*tp - 5e-9
  let t2 = ncyc*tp - 5e-9
  let ts1 = (ncyc - 2)*tp + tp/2 - 5e-9
  let ts2 = (ncyc - 1)*tp + tp/2 - 5e-9
  let xa = 1e30
  let xb = 1e30
  let xc = 1e30
  let xs1 = 1e30
  let xs2 = 1e30
  let rs1 = 1e30
  let rs2 = 1e30
  let cm = 1e30
  meas tran xa find x2d at=$&t0
  meas tran xb find x2d at=$&t1
  meas tran xc find x2d at=$&t2
  meas tran xs1 find x1d at=$&ts1
  meas tran xs2 find x1d at=$&ts2
  meas tran rs1 find vref at=$&ts1
  meas tran rs2 find vref at=$&ts2
  meas tran cm find x2c at=$&t2
  if xa = 1e30 | xb = 1e30 | xc = 1e30 | xs1 = 1e30 | xs2 = 1e30 | rs1 = 1e30 | rs2 = 1e30 | cm = 1e30
    let bad = 1
  end

  * q is high in even cycles, and ncyc is even, so cycle ncyc-2 steps down and ncyc-1 steps up
  let down = xb - xa
  let up = xc - xb
  let down_ideal = (1/4)*xs1 - (1/7)*rs1
  let up_ideal = (1/4)*xs2 + (1/7)*rs2
  if pass = 0
    set down0 = "$&down"
    set up0 = "$&up"
    set downi0 = "$&down_ideal"
    set upi0 = "$&up_ideal"
    set cm0 = "$&cm"
  else
    set down1 = "$&down"
    set up1 = "$&up"
  end
  set bad = "$&bad"
  let pass = pass + 1
end

* errors in percent of the ideal step
let down0 = $down0
let up0 = $up0
let downi0 = $downi0
let upi0 = $upi0
let down1 = $down1
let up1 = $up1
let cm0 = $cm0
let e_up = 100*(up0 - upi0)/upi0
let e_dn = 100*(down0 - downi0)/downi0
let s_up = 100*(up0 - up1)/up1
let s_dn = 100*(down0 - down1)/down1
if $bad = 0
  echo "step_up = $&up0"
  echo "step_up_ideal = $&upi0"
  echo "step_down = $&down0"
  echo "step_down_ideal = $&downi0"
  echo "step_error_up_pct = $&e_up"
  echo "step_error_down_pct = $&e_dn"
  echo "settle_error_up_pct = $&s_up"
  echo "settle_error_down_pct = $&s_dn"
  echo "x2_cm = $&cm0"
else
  echo "a measure found nothing, no figures"
end
.endc
.end
