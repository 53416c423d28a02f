cbank: integrating capacitance of the tuning bank at codes 0 and 7 against code 4
.include cells/integ1.spice

.param tcode=4

Vsup sup 0 {vdd}
Rsup sup vdd 1

* top held at the virtual-ground level, bottom driven as the amplifier output would be
Vtop top 0 dc 0.4
Vbot bot 0 dc 0.5 ac 1

* tuning code through 1 kOhm
Vt0 vt0 0 {vdd*(tcode-2*floor(tcode/2))}
Vt1 vt1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt2 vt2 0 {vdd*floor(tcode/4)}
Rt0 vt0 t0 1k
Rt1 vt1 t1 1k
Rt2 vt2 t2 1k

Xbank top bot t0 t1 t2 vdd 0 cbank

.control
set num_threads=1
save i(vtop)

* the current into the held top plate is what the integrator integrates
foreach code 0 4 7
  alterparam tcode=$code
  reset
  ac lin 1 1meg 1meg
  let cint = mag(i(vtop))/(2*pi*1e6)
  set c$code = "$&cint"
  echo "code $code: $&cint F"
end

let low = 100*($c0/$c4 - 1)
let high = 100*($c7/$c4 - 1)
echo "low_pct = $&low"
echo "high_pct = $&high"
.endc
.end
