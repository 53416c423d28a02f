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

* reference decoupling
* VREFP and VREFN reach the IP through the board's 100 Ohm. Each ph1 connects the bottom plates of Cs2 and
* Cd2 to a reference, and each ph2 edge switches the DAC inverters. Without decoupling both references
* spiked by about 70 mV peak to peak at the clock edges (mean512 at tt, 16 cycles), a reference error that
* follows the decisions. 9.6 pF on each (four 40 x 40 um cap_cmim, about 6400 um2 a side) held them to
* 8 mV peak to peak in the same run, settling with 1 ns through the 100 Ohm, long before the end of a
* phase (design notes, whole modulator).
XCRP1 vrefp vss cap_cmim w=40u l=40u
XCRP2 vrefp vss cap_cmim w=40u l=40u
XCRP3 vrefp vss cap_cmim w=40u l=40u
XCRP4 vrefp vss cap_cmim w=40u l=40u
XCRN1 vrefn vss cap_cmim w=40u l=40u
XCRN2 vrefn vss cap_cmim w=40u l=40u
XCRN3 vrefn vss cap_cmim w=40u l=40u
XCRN4 vrefn vss cap_cmim w=40u l=40u
.ends
