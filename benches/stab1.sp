stab1: loop gain of ota1 in the first integrator, differential and common mode
.include cells/integ1.spice

.param gcode=0 tcode=0
.param vdm=0 idm=0 vcm=0 icm=0

* supply and bias
Vsup sup 0 {vdd}
Rsup sup vdd 1
Ibias vdd ibn 2u
Rbias vdd ibn 100meg

* inputs at 0.40 V through the source resistance
Vin cmin 0 0.4
Rinp cmin inp 100
Rinn cmin inn 100

* DAC outputs, reference 100 Ohm plus driver, held at mid-reference for a valid operating point
Vdac dacmid 0 0.4
Rdacp dacmid dacp 250
Rdacn dacmid dacn 250

* gain and tuning codes through 1 kOhm
Vg0 vg0 0 {vdd*(gcode-2*floor(gcode/2))}
Vg1 vg1 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vg2 vg2 0 {vdd*floor(gcode/4)}
Rg0 vg0 g0 1k
Rg1 vg1 g1 1k
Rg2 vg2 g2 1k
Vt0 vt0 0 {vdd*(tcode-2*floor(tcode/2))}
Vt1 vt1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt2 vt2 0 {vdd*floor(tcode/4)}
Rt0 vt0 t0 1k
Rt1 vt1 t1 1k
Rt2 vt2 t2 1k

* first integrator, opened at the amplifier inputs and at its common-mode sense node
Xamp ginp ginn x1p x1n ibn cms cmg vdd 0 ota1_split
Xres inp inn dacp dacn vgp vgn g0 g1 g2 vdd 0 rbank
Xcapp vgp x1n t0 t1 t2 vdd 0 cbank
Xcapn vgn x1p t0 t1 t2 vdd 0 cbank
* wire load, removed once drawn
Cwgp vgp 0 20f
* wire load, removed once drawn
Cwgn vgn 0 20f

* injection probes, zero at DC
Vzp ginp vgp dc 0 ac {vdm}
Vzn ginn vgn dc 0 ac {vdm} 180
Izp 0 ginp dc 0 ac {idm}
Izn 0 ginn dc 0 ac {idm} 180
Vzc cmg cms dc 0 ac {vcm}
Izc 0 cmg dc 0 ac {icm}

* stage-2 sampling load in its sampling phase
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

.control
set num_threads=1
save v(vgp) v(vgn) v(ginp) v(ginn) v(x1p) v(x1n) v(cms) v(cmg) i(vzp) i(vzn) i(vzc)

let pmdm = 1000
let pmcm = 1000
let gainmin = 1000
let okall = 1

foreach code 0 7
  foreach tune 0 7
    alterparam gcode=$code
    alterparam tcode=$tune

    * differential loop, voltage then current injection
    alterparam vdm=1
    alterparam idm=0
    alterparam vcm=0
    alterparam icm=0
    reset
    ac dec 20 0.1 1g
    let tv = -(v(vgp)-v(vgn))/(v(ginp)-v(ginn))
    let adm = (v(x1p)-v(x1n))/(v(ginp)-v(ginn))
    set pv = $curplot
    alterparam vdm=0
    alterparam idm=1
    reset
    ac dec 20 0.1 1g
    let iz = i(vzp)-i(vzn)
    let ti = iz/(2-iz)
    let tv = {$pv}.tv
    let tl = (tv*ti-1)/(tv+ti+2)
    let adc = db({$pv}.adm[0])
    let gainmin = min(gainmin, adc)

    * last crossing of unity, searched from the top
    let mag = mag(tl)
    let ph = cph(tl)*180/pi
    let k = length(mag)-1
    let found = 0
    while k > 0
      if found = 0
        if mag[k-1] >= 1
          if mag[k] < 1
            let frac = ln(mag[k-1])/(ln(mag[k-1])-ln(mag[k]))
            let pm = 180 + ph[k-1] + frac*(ph[k]-ph[k-1])
            let fu = frequency[k-1]*exp(frac*ln(frequency[k]/frequency[k-1]))
            let found = 1
          end
        end
      end
      let k = k - 1
    end
    if found = 1
      let pmdm = min(pmdm, pm)
      echo "differential G=$code tune=$tune: pm $&pm deg at $&fu Hz, dc gain $&adc dB"
    else
      let okall = 0
      echo "differential G=$code tune=$tune: no unity crossing"
    end

    * common-mode loop
    alterparam idm=0
    alterparam vcm=1
    reset
    ac dec 20 0.1 1g
    let tvc = -v(cms)/v(cmg)
    set pv = $curplot
    alterparam vcm=0
    alterparam icm=1
    reset
    ac dec 20 0.1 1g
    let ic = i(vzc)
    let ti = ic/(1-ic)
    let tv = {$pv}.tvc
    let tl = (tv*ti-1)/(tv+ti+2)
    let mag = mag(tl)
    let ph = cph(tl)*180/pi
    let k = length(mag)-1
    let found = 0
    while k > 0
      if found = 0
        if mag[k-1] >= 1
          if mag[k] < 1
            let frac = ln(mag[k-1])/(ln(mag[k-1])-ln(mag[k]))
            let pm = 180 + ph[k-1] + frac*(ph[k]-ph[k-1])
            let fu = frequency[k-1]*exp(frac*ln(frequency[k]/frequency[k-1]))
            let found = 1
          end
        end
      end
      let k = k - 1
    end
    if found = 1
      let pmcm = min(pmcm, pm)
      let lowgain = db(tl[0])
      echo "common mode G=$code tune=$tune: pm $&pm deg at $&fu Hz, loop gain $&lowgain dB at 0.1 Hz"
    else
      let okall = 0
      echo "common mode G=$code tune=$tune: no unity crossing"
    end
    alterparam icm=0
  end
end

* DC gain over a 0.3 V swing of each output
* The loop is open at DC, because only C1 closes it, so a sweep of the probe moves x1 along the OTA's own curve.
* A coarse sweep finds where either output reaches 0.3 V from the balanced common mode, a fine one gives the slope.
alterparam gcode=0
alterparam tcode=0
alterparam vdm=0
alterparam idm=0
alterparam vcm=0
alterparam icm=0
reset
op
let cmout = (v(x1p)+v(x1n))/2
set cmv = "$&cmout"
dc vzp -20m 20m 10u
let cm0 = $cmv
let dev = v(x1p) - cm0
let vin_low = 1
let vin_high = 1
meas dc vin_low when dev=-0.3
meas dc vin_high when dev=0.3
if vin_low = 1
  let okall = 0
  echo "dc sweep: the low end of the swing was not reached"
  let vin_low = -10u
end
if vin_high = 1
  let okall = 0
  echo "dc sweep: the high end of the swing was not reached"
  let vin_high = 10u
end
let step = (vin_high - vin_low)/1000
let from = vin_low - 5*step
let to = vin_high + 5*step
set fromv = "$&from"
set tov = "$&to"
set stepv = "$&step"
dc vzp $fromv $tov $stepv
let cm0 = $cmv
let devp = v(x1p) - cm0
let devn = v(x1n) - cm0
let x1d = v(x1p) - v(x1n)
let vind = v(ginp) - v(ginn)
let aol = deriv(x1d)/deriv(vind)
let n = length(aol)
let k = 1
let gainswing = 1000
let inside = 0
while k < n - 1
  if abs(devp[k]) <= 0.3
    if abs(devn[k]) <= 0.3
      let gainswing = min(gainswing, db(abs(aol[k])))
      let inside = inside + 1
    end
  end
  let k = k + 1
end
if inside < 900
  let okall = 0
  echo "dc sweep: only $&inside points inside the swing"
end
echo "dc gain over the swing: $&gainswing dB, $&gainmin dB at the operating point, output common mode $cmv V"

if okall = 1
  echo "pm_deg = $&pmdm"
  echo "cm_pm_deg = $&pmcm"
  echo "dc_gain_db = $&gainswing"
  echo "dc_gain_op_db = $&gainmin"
end
.endc
.end
