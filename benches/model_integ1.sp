model_integ1: first-integrator parameters from its ports, at one tuning code
.include cells/integ1.spice

.param gcode=0 tcode=TUNE vd=0 kin=0 kdac=0

* supply and bias
Vsup vdd 0 {vdd}
Ibias vdd ibn 2u
Rbias vdd ibn 100meg

* inputs at the pins, 0.40 V common mode
Vip inp 0 dc {0.4+vd/2} ac {kin/2}
Vin inn 0 dc {0.4-vd/2} ac {kin/2} 180

* DC servo through the DAC pins
* The loop is open at DC, so the DAC pins follow x1 through 1 GH and hold x1 near balance in the operating
* point. Above a few uHz the inductors are open and 1 F returns each pin to its reference, so AC and noise
* see the circuit's own DAC path.
Esp servop 0 vol='0.4 + 0.5*(v(x1n)-v(x1p))'
Esn servon 0 vol='0.4 + 0.5*(v(x1p)-v(x1n))'
Lsp servop dacp 1e9
Lsn servon dacn 1e9
Vdp drefp 0 dc 0.4 ac {kdac/2}
Vdn drefn 0 dc 0.4 ac {kdac/2} 180
Csp dacp drefp 1
Csn dacn drefn 1

* codes
Vg0 g0 0 {vdd*(gcode-2*floor(gcode/2))}
Vg1 g1 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vg2 g2 0 {vdd*floor(gcode/4)}
Vt0 t0 0 {vdd*(tcode-2*floor(tcode/2))}
Vt1 t1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt2 t2 0 {vdd*floor(tcode/4)}

* stage-2 sampling load, as in stab1
XSNP x1p vdd sp 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP x1p 0 sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSP sp 0 cap_cmim w=7.59u l=7.59u
XSNN x1n vdd sn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN x1n 0 sn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSN sn 0 cap_cmim w=7.59u l=7.59u

Xdut inp inn dacp dacn x1p x1n g0 g1 g2 t0 t1 t2 ibn vdd 0 integ1

.control
set num_threads=1

* trim search: the G = 1 transfer at 10 kHz at each tuning code
foreach tune 0 1 2 3 4 5 6 7
  alterparam tcode=$tune
  alterparam kin=1
  reset
  ac lin 1 10k 10k
  let htrim = mag(v(x1p) - v(x1n))
  echo "trim_h10k_$tune = $&htrim"
end
alterparam kin=0
alterparam tcode=TUNE
reset

* offset and input conductance at G = 1
op
let vg = v(xdut.vgp) - v(xdut.vgn)
let x1 = v(x1p) - v(x1n)
echo "summing_v = $&vg"
echo "x1_v = $&x1"
alterparam vd=20m
reset
op
let ip = -i(vip) + i(vin)
set ipos = "$&ip"
let vgpos = v(xdut.vgp) - v(xdut.vgn)
set vgp1 = "$&vgpos"
alterparam vd=-20m
reset
op
let ineg = -i(vip) + i(vin)
let vgneg = v(xdut.vgp) - v(xdut.vgn)
let gin = ($ipos - ineg) / (0.04 - ($vgp1 - vgneg))
echo "g_in_dc = $&gin"
alterparam vd=0

* each gain code: input and DAC transfers
foreach code 0 1 2 3 4 5 6 7
  alterparam gcode=$code
  alterparam kin=1
  alterparam kdac=0
  reset
  ac lin 1 10k 10k
  let hin = v(x1p) - v(x1n)
  set hpl = $curplot
  alterparam kin=0
  alterparam kdac=1
  reset
  ac lin 1 10k 10k
  let hdac = v(x1p) - v(x1n)
  let ratio = mag({$hpl}.hin / hdac)
  let hmag = mag({$hpl}.hin)
  let ratio_ppm = 1e6*(ratio - $code - 1)
  echo "ratio_$code = $&ratio"
  echo "ratio_ppm_$code = $&ratio_ppm"
  echo "h10k_$code = $&hmag"
end

* OTA1 gain and bandwidth, from the G = 1 input transfer at 1 Hz and 1 MHz
alterparam gcode=0
alterparam kin=1
alterparam kdac=0
reset
ac lin 1 1 1
let hlow = mag(v(x1p) - v(x1n))
echo "h1_hz = $&hlow"
reset
ac lin 1 1meg 1meg
let hhigh = v(x1p) - v(x1n)
let hre = real(hhigh)
let him = imag(hhigh)
echo "h1meg_re = $&hre"
echo "h1meg_im = $&him"

* input-referred noise at G = 1 and G = 8
alterparam kin=0
reset
noise v(x1p,x1n) vip dec 20 100 25k
setplot previous
wrdata noise_g1.txt inoise_spectrum
alterparam gcode=7
reset
noise v(x1p,x1n) vip dec 20 100 25k
setplot previous
wrdata noise_g8.txt inoise_spectrum
.endc
.end
