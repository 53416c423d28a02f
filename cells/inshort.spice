* input short switch
.subckt inshort inp inn short vdd vss

* gate inverter
* minimum devices, it only drives the PMOS gate
XMIP shortb short vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum devices, it only drives the PMOS gate
XMIN shortb short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* transmission gate
* 10u: about 0.9 kOhm at ss_cold with the source at 0.40 V, so a 50 mV residual behind about 100 kOhm a side,
* as the test-mode bench drives the pins, drops to about 0.2 mV; it cannot hold low-impedance sources together
XMN inp short inn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
* 2u: nearly off at a 0.40 V common mode, it helps only toward the top of the input range
XMP inp shortb inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
