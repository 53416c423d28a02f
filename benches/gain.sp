gain: gain codes of the first integrator from four integration slopes
.include cells/integ1.spice
.include cells/dac.spice

.param gcode=0 pol=1
.param vdiff={0.15/(gcode+1)}
* hold under the servo (th, also in the first-pass measures), then reset phase up to tr, fast ramp tf and slow ramp ts
* The servo makes the operating point the hold's steady state, so nothing moves before th and a short hold will do.
.param th=20n tr=2u tf=320n ts=530n

* supply and bias
Vsup sup 0 {vdd}
Rsup sup vdd 1
Ibias vdd ibn 2u
Rbias vdd ibn 100meg

* references
Vrp refp 0 0.70
Vrn refn 0 0.10
Rrp refp vrefp 100
Rrn refn vrefn 100

* inputs, 0.25 of the code's full scale after the reset phase
* Both DAC outputs sit at VREFP in the operating point, so the inputs start low by the amount that keeps the
* virtual grounds at 0.40 V across the first DAC edge. Otherwise their common mode decays for microseconds at G = 1.
.param vstart={0.4-0.3/(gcode+1)}
Vinp pinp 0 pwl(0 {vstart} {th} {vstart} {th+1n} 0.4 {tr} 0.4 {tr+1n} {0.4+pol*vdiff/2})
Vinn pinn 0 pwl(0 {vstart} {th} {vstart} {th+1n} 0.4 {tr} 0.4 {tr+1n} {0.4-pol*vdiff/2})

* servo for the operating point and the hold
* Until th the bench feeds x1 back to the input difference, so OTA1 sits in a closed loop at its own offset
* instead of saturating, and nothing has to recover when the ramps begin. The common mode is left alone.
Vservo servo 0 pwl(0 1 {th} 1 {th+1n} 0)
Bsinp sinp 0 v=v(pinp) - v(servo)*(v(x1p)-v(x1n))/2
Bsinn sinn 0 v=v(pinn) + v(servo)*(v(x1p)-v(x1n))/2
Rinp sinp inp 100
Rinn sinn inn 100

* DAC state: both inputs low for the operating point and the hold, then reset phase, fast ramp, slow ramp
.param dfirst={vdd*(1+pol)/2} dfast={vdd*(1-pol)/2}
Vd sd 0 pwl(0 0 {th} 0 {th+1n} {dfirst} {tr} {dfirst} {tr+1n} {dfast} {tr+tf} {dfast} {tr+tf+1n} {dfirst})
Vdb sdb 0 pwl(0 0 {th} 0 {th+1n} {vdd-dfirst} {tr} {vdd-dfirst} {tr+1n} {vdd-dfast} {tr+tf} {vdd-dfast} {tr+tf+1n} {vdd-dfirst})
Rd sd d 1k
Rdb sdb db 1k

* gain code through 1 kOhm, tuning at the nominal code 4
Vg0 vg0 0 {vdd*(gcode-2*floor(gcode/2))}
Vg1 vg1 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vg2 vg2 0 {vdd*floor(gcode/4)}
Rg0 vg0 g0 1k
Rg1 vg1 g1 1k
Rg2 vg2 g2 1k
Vt2 vt2 0 {vdd}
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 vt2 t2 1k

Xdac d db dacp dacn vrefp vrefn vdd 0 dac
* vos_test adds an offset at one OTA1 input, to show that the four slopes cancel it. With it at zero the
* bench runs the integ1 cell itself; otherwise it wires integ1's own pieces with the source in series.
.param vos_test=0
.if (vos_test == 0)
Xint inp inn dacp dacn x1p x1n g0 g1 g2 0 0 t2 ibn vdd 0 integ1
.else
Xamp vgpos vgn x1p x1n ibn vdd 0 ota1
Vostest vgpos vgp dc {vos_test}
Xres inp inn dacp dacn vgp vgn g0 g1 g2 vdd 0 rbank
Xcapp vgp x1n 0 0 t2 vdd 0 cbank
Xcapn vgn x1p 0 0 t2 vdd 0 cbank
* wire load, removed once drawn
Cwgp vgp 0 20f
* wire load, removed once drawn
Cwgn vgn 0 20f
.endif
* wire load, removed once drawn
Cwdp dacp 0 10f
* wire load, removed once drawn
Cwdn dacn 0 10f

* stage-2 sampling load
XSNP x1p vdd sp 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sampling switch, as in stage 2
XSPP x1p 0 sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSP sp 0 cap_cmim w=7.59u l=7.59u  ; Cs2 = 87.6 fF
XSNN x1n vdd sn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN x1n 0 sn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSN sn 0 cap_cmim w=7.59u l=7.59u
* wire load, removed once drawn
Cwxp x1p 0 10f
* wire load, removed once drawn
Cwxn x1n 0 10f

* reltol 1e-3 for this deck moves no code's error by more than 0.002% against 1e-4. The direct Newton attempt
* at the operating point ends in NaN on this circuit before gmin stepping solves it, so noopiter skips the attempt.
.option reltol=1e-3 noopiter klu

.control
set num_threads=1
save v(x1p) v(x1n) v(inp) v(inn) v(vrefp) v(vrefn)
let errmax = 0
let offmax = 0
let okall = 1

* Each ramp spans 0.45 V of x1 centred on its window, so a window stays 0.175 V clear of both DAC edges.
* OTA1's offset tilts every slope, so a first pass times the reset phase to reach the fast ramp's start
* level, or starts the fast ramp early from further down, and scales the ramp lengths to the measured slope.
* That way the offset can't push a window against an edge.
* The ramp ratios 5/4 and 3/4 follow from 0.25 FS.
let span = 0.45
let xstart = 0.075 - span/2

foreach code 0 1 2 3 4 5 6 7
  alterparam gcode=$code

  foreach pol 1 -1
    alterparam pol=$pol
    alterparam tr=2u
    reset
    * first pass at a 10 ns step, since it only places the ramps
    tran 0.5n 250n 0 10n
    let x1 = $pol*(v(x1p)-v(x1n))
    let xh = -1
    let xa = -1
    let xb = -1
    meas tran xh find x1 at=20n
    meas tran xa find x1 at=150n
    meas tran xb find x1 at=250n
    let sr = (xb - xa)/100n
    let trn = 250n + (xstart - xb)/sr
    if trn < 40n
      let trn = 40n
    end
    let xtr = xh + sr*(trn - 20n)
    let tfn = (xstart + span - xtr)/(-1.25*sr)
    let tsn = span/(-0.75*sr)
    if sr > -0.4e6
      let okall = 0
      echo "code $code polarity $pol: reset-phase slope $&sr V/s, too slow"
      let trn = 70n
      let tfn = 100n
      let tsn = 100n
    end
    let edge1 = trn
    let edge2 = trn + tfn
    let edge3 = trn + tfn + tsn
    let tstop = edge3 + 5n
    let uto = edge1 + 20n
    set trv = "$&trn"
    set tfv = "$&tfn"
    set tsv = "$&tsn"
    set e2v = "$&edge2"
    set e3v = "$&edge3"
    set stopv = "$&tstop"
    set uv = "$&uto"
    alterparam tr=$trv
    alterparam tf=$tfv
    alterparam ts=$tsv
    reset
    * 2 ns maximum step: x1 runs as straight ramps between the DAC edges (design notes, gain bench cost)
    tran 0.5n $stopv 0 2n

    * the window is crossed upwards on the fast ramp and downwards on the slow one, in pol-scaled x1
    let x1 = $pol*(v(x1p)-v(x1n))
    let vin = v(inp)-v(inn)
    let vref = v(vrefp)-v(vrefn)
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when x1=0.025 rise=1 td=$trv
    meas tran tb when x1=0.125 rise=1 td=$trv
    meas tran tc when x1=0.125 fall=1 td=$e2v
    meas tran td when x1=0.025 fall=1 td=$e2v
    meas tran uin avg vin from=$uv to=$e3v
    meas tran rin avg vref from=$uv to=$e3v

    * every crossing found and at least 50 ns clear of the edges
    let edge1 = $trv
    let edge2 = $e2v
    let edge3 = $e3v
    if ta < edge1 + 50n
      let okall = 0
    end
    if tb > edge2 - 50n
      let okall = 0
    end
    if tc < edge2 + 50n
      let okall = 0
    end
    if td > edge3 - 50n
      let okall = 0
    end
    if tb <= ta
      let okall = 0
      let tb = ta + 1
    end
    if td <= tc
      let okall = 0
      let td = tc + 1
    end
    let sfast = $pol*0.1/(tb-ta)
    let sslow = -$pol*0.1/(td-tc)
    if $pol > 0
      set sfp = "$&sfast"
      set ssp = "$&sslow"
      set up = "$&uin"
      set rp = "$&rin"
    else
      set sfn = "$&sfast"
      set ssn = "$&sslow"
      set un = "$&uin"
      set rn = "$&rin"
    end
    echo "code $code polarity $pol: ramps from $trv $tfv $tsv s, crossings $&ta $&tb $&tc $&td s"
  end

  * s1 (+in, DAC up), s2 (+in, DAC down), s3 (-in, DAC up), s4 (-in, DAC down)
  * input term flips with the input, DAC term with the state, offset with neither
  let s1 = $sfp
  let s2 = $ssp
  let s3 = $ssn
  let s4 = $sfn
  let up = $up
  let un = $un
  let vr = ($rp + $rn)/2
  let a = (s1 + s2 - s3 - s4)/(2*(up - un))
  let b = (s1 - s2 + s3 - s4)/(4*vr)
  let gmeas = a/b
  let c = (s1 + s2 + s3 + s4 - 2*a*(up + un))/4
  let vos = -c/(b*($code + 2))
  let err = 100*abs(gmeas/($code + 1) - 1)
  let errmax = max(errmax, err)
  let offmax = max(offmax, abs(vos)*1000)
  echo "code $code: gain $&gmeas, error $&err %, offset $&vos V"
  echo "slopes $&s1 $&s2 $&s3 $&s4 inputs $&up $&un ref $&vr"
end

if okall = 1
  echo "error_pct = $&errmax"
  echo "offset_mv = $&offmax"
else
  echo "a ramp missed its window, no figures"
end
.endc
.end
