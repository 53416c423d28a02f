* DAC reference drivers
.subckt dac d db dacp dacn vrefp vrefn vdd vss

* p side
* 64u in 8 fingers: 138 Ohm at ss_cold with only 0.7 V of gate drive, below 0.1% of R
XMP1 dacp d vrefp vrefp sg13_lv_pmos w=64u l=0.13u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
* 8u in 2 fingers: about 115 Ohm at ss_cold, close to the PMOS
XMN1 dacp d vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.7u

* n side
* same as the p side
XMP2 dacn db vrefp vrefp sg13_lv_pmos w=64u l=0.13u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
* same as the p side
XMN2 dacn db vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.7u
.ends
