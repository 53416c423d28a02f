stab2: ota2 loop gain in the ph1 and ph2 configurations of integ2
.include cells/integ2.spice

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

* x1 from ota1 at its common mode
VX1 x1_s 0 0.5
RX1P x1_s x1p 100
RX1N x1_s x1n 100

* phases held static, ph1 set first
VPH1 ph1_s 0 {vdd}
RPH1 ph1_s ph1 50
VPH1B ph1b_s 0 0
RPH1B ph1b_s ph1b 50
VPH1D ph1d_s 0 {vdd}
RPH1D ph1d_s ph1d 50
VPH1DB ph1db_s 0 0
RPH1DB ph1db_s ph1db 50
VPH2 ph2_s 0 0
RPH2 ph2_s ph2 50
VPH2B ph2b_s 0 {vdd}
RPH2B ph2b_s ph2b 50
VPH2D ph2d_s 0 0
RPH2D ph2d_s ph2d 50
VPH2DB ph2db_s 0 {vdd}
RPH2DB ph2db_s ph2db 50
VQ q_s 0 {vdd}
RQ q_s q 1k
VQB qb_s 0 0
RQB qb_s qb 1k

* the integ2 network and ota2, with the loops opened at the OTA inputs and the cmfb pin
XNET x1p x1n x2p x2n vgp vgn cms q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn vdd 0 integ2_network
XOTA vgp_o vgn_o x2p x2n cms_o ibn vdd 0 ota2

* series injection, differential or common mode
VIP vgp_o vgp dc 0 ac 0.5
VIN vgn_o vgn dc 0 ac 0.5 180
VIC cms_o cms dc 0 ac 0

* DC operating point only
* Ci2 holds no DC, so 1 GOhm across it closes the differential loop, and 100 MOhm to VGSET puts the
* virtual grounds at the level the switched capacitors set in operation (VREFP less the sampled
* common mode, 0.23 V for x1 at 0.5 V). VGSET sits at 0.206 V because the path to x2 lifts the
* virtual grounds by a tenth of the difference.
RDCP vgp x2n 1g
RDCN vgn x2p 1g
VGSET vgset 0 0.206
RGSP vgp vgset 100meg
RGSN vgn vgset 100meg
* At rest the switched capacitors hold the cmfb node below x2's common mode by (2 VREFP + VREFN)/3
* minus the ibn voltage. VCMSET is set to that from the first operating point.
RSNP x2p x2cm 100meg
RSNN x2n x2cm 100meg
VCMSET x2cm cmset dc 0.2
RCMS cms cmset 100meg

* stand-in for the quantizer's input pair, a 4u/0.13u gate of a few fF per side, and wiring
XLOADP 0 x2p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADN 0 x2n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire load, removed once drawn
CWX2P x2p 0 10f
* wire load, removed once drawn
CWX2N x2n 0 10f

.control
set num_threads=1

* ph1 operating point, cmfb level taken from the first pass
op
let vsense = (2*v(vrefp) + v(vrefn))/3 - v(ibn)
alter vcmset dc = vsense
op
let x2cm = (v(x2p) + v(x2n))/2
let vgcm = (v(vgp) + v(vgn))/2
let vddv = v(vdd_s)
set vddset = "$&vddv"
let iota = -i(vsup)
echo "ph1_x2_cm = $&x2cm"
echo "ph1_supply_a = $&iota"
echo "ph1_vg_cm = $&vgcm"

* ph1 differential loop
* Phases at crossover are taken modulo 360 into (-360, 0], because the DC paths above add zeros
* far below crossover that carry the unwrapped common-mode phase past +180.
ac dec 20 1 2g
let tdm = -(v(vgp) - v(vgn))/(v(vgp_o) - v(vgn_o))
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac ph1_fu when tdb=0
meas ac ph1_ph find tph at=ph1_fu
let wrap1 = ph1_ph - 360*floor(ph1_ph/360)
let ph1_pm = 180 + wrap1 - 360*(wrap1 gt 0)
echo "ph1_pm_deg = $&ph1_pm"
set pm1 = "$&ph1_pm"

* ph1 common-mode loop
alter vip ac = 0
alter vin ac = 0
alter vic ac = 1
ac dec 20 1 2g
let tcm = -v(cms)/v(cms_o)
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac ph1_cm_fu when tcdb=0
meas ac ph1_cm_ph find tcph at=ph1_cm_fu
let wrapc1 = ph1_cm_ph - 360*floor(ph1_cm_ph/360)
let ph1_cm_pm = 180 + wrapc1 - 360*(wrapc1 gt 0)
echo "ph1_cm_pm_deg = $&ph1_cm_pm"
set cmpm1 = "$&ph1_cm_pm"

* ph2 configuration
alter vph1 dc = 0
alter vph1b dc = $vddset
alter vph1d dc = 0
alter vph1db dc = $vddset
alter vph2 dc = $vddset
alter vph2b dc = 0
alter vph2d dc = $vddset
alter vph2db dc = 0
alter vip ac = 0.5
alter vin ac = 0.5
alter vic ac = 0
op
let vsense = (2*v(vrefp) + v(vrefn))/3 - v(ibn)
alter vcmset dc = vsense
op
let x2cm = (v(x2p) + v(x2n))/2
let vgcm = (v(vgp) + v(vgn))/2
echo "ph2_x2_cm = $&x2cm"
echo "ph2_vg_cm = $&vgcm"

* ph2 differential loop
ac dec 20 1 2g
let tdm = -(v(vgp) - v(vgn))/(v(vgp_o) - v(vgn_o))
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac ph2_fu when tdb=0
meas ac ph2_ph find tph at=ph2_fu
let aol = db((v(x2p) - v(x2n))/(v(vgp_o) - v(vgn_o)))
meas ac ph2_dc_gain_db find aol at=10
let beta = mag(v(vgp) - v(vgn))/mag(v(x2p) - v(x2n))
meas ac ph2_beta find beta at=ph2_fu
let ph2_gbw = ph2_fu/ph2_beta
echo "ph2_gbw_hz = $&ph2_gbw"
let wrap2 = ph2_ph - 360*floor(ph2_ph/360)
let ph2_pm = 180 + wrap2 - 360*(wrap2 gt 0)
echo "ph2_pm_deg = $&ph2_pm"
set pm2 = "$&ph2_pm"

* ph2 common-mode loop
alter vip ac = 0
alter vin ac = 0
alter vic ac = 1
ac dec 20 1 2g
let tcm = -v(cms)/v(cms_o)
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac ph2_cm_fu when tcdb=0
meas ac ph2_cm_ph find tcph at=ph2_cm_fu
let wrapc2 = ph2_cm_ph - 360*floor(ph2_cm_ph/360)
let ph2_cm_pm = 180 + wrapc2 - 360*(wrapc2 gt 0)
echo "ph2_cm_pm_deg = $&ph2_cm_pm"
set cmpm2 = "$&ph2_cm_pm"

* worst of both phases
let pm = $pm1
let pm2 = $pm2
if pm2 lt pm
  let pm = pm2
end
let cmpm = $cmpm1
let cmpm2 = $cmpm2
if cmpm2 lt cmpm
  let cmpm = cmpm2
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
.endc
.end
