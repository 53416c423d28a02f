model_dac: on-resistance of the DAC drivers, with the reference's 100 Ohm
.param itest=0

Vsup vdd 0 {vdd}
Vrp refp 0 0.7
Rrp refp vrefp 100
Vrn refn 0 0.1
Rrn refn vrefn 100

* d low: dacp on VREFP through the PMOS, dacn on VREFN through the NMOS
Vd d 0 0
Vdb db 0 {vdd}
Xdac d db dacp dacn vrefp vrefn vdd 0 dac

* test currents out of each output, as the DAC resistors draw them
Ip dacp 0 {itest}
In 0 dacn {itest}

.control
set num_threads=1
op
let vp0 = v(dacp)
let vn0 = v(dacn)
set vp = "$&vp0"
set vn = "$&vn0"
alterparam itest=2u
reset
op
let r_high = ($vp - v(dacp)) / 2u
let r_low = (v(dacn) - $vn) / 2u
echo "r_high_ohm = $&r_high"
echo "r_low_ohm = $&r_low"
.endc
.end
