* integ2: switched-capacitor second integrator
.include ota2.spice

* capacitors, switches and common-mode feedback around ota2
.subckt integ2_network x1p x1n x2p x2n vgp vgn cms q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn vdd vss

* Cs2 from x1p, dumps into vgn whose Ci2 goes to x2p
* input transmission gate, x1 spans 0.15 to 0.9 V
XS1NP x1p ph1d ap vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1PP x1p ph1db ap vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bottom plate to ground in ph2, full gate drive
XS2P ap ph2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* two 43.8 fF units, 5.35 um square: Cd2 / Cs2 = 4/7 puts k = c / (a1 b) at 16/7
XCS2PA ap bp cap_cmim w=5.35u l=5.35u
XCS2PB ap bp cap_cmim w=5.35u l=5.35u

* Cd2, VREFN when q is high, VREFP when q is low
XCD2P cp bp cap_cmim w=5.72u l=5.72u
* q selects the reference and ph1d samples it, two switches in series, each about 2 kOhm
XS5DP dnp q vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5P cp ph1d dnp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS twice as wide, its source is only 0.7 V
XS6DP dpp q vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6P cp ph1db dpp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7P cp ph2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shared top plate of Cs2 and Cd2
* VREFP in ph1 opens first, with ph1, for bottom-plate sampling
XS3P bp ph1b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* to the virtual ground in ph2, near 0.2 V so NMOS alone
XS4P bp ph2 vgn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Ci2, seven units
XCI2PA vgn x2p cap_cmim w=5.72u l=5.72u
XCI2PB vgn x2p cap_cmim w=5.72u l=5.72u
XCI2PC vgn x2p cap_cmim w=5.72u l=5.72u
XCI2PD vgn x2p cap_cmim w=5.72u l=5.72u
XCI2PE vgn x2p cap_cmim w=5.72u l=5.72u
XCI2PF vgn x2p cap_cmim w=5.72u l=5.72u
XCI2PG vgn x2p cap_cmim w=5.72u l=5.72u

* mirror image from x1n into vgp
XS1NN x1n ph1d an vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1PN x1n ph1db an vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2N an ph2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCS2NA an bn cap_cmim w=5.35u l=5.35u
XCS2NB an bn cap_cmim w=5.35u l=5.35u

* Cd2 on this side takes VREFP when q is high
XCD2N cn bn cap_cmim w=5.72u l=5.72u
XS5DN dnn qb vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5N cn ph1d dnn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6DN dpn qb vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6N cn ph1db dpn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7N cn ph2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XS3N bn ph1b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4N bn ph2 vgp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCI2NA vgp x2n cap_cmim w=5.72u l=5.72u
XCI2NB vgp x2n cap_cmim w=5.72u l=5.72u
XCI2NC vgp x2n cap_cmim w=5.72u l=5.72u
XCI2ND vgp x2n cap_cmim w=5.72u l=5.72u
XCI2NE vgp x2n cap_cmim w=5.72u l=5.72u
XCI2NF vgp x2n cap_cmim w=5.72u l=5.72u
XCI2NG vgp x2n cap_cmim w=5.72u l=5.72u

* switched-capacitor common-mode feedback
* The capacitors sample (2 VREFP + VREFN)/3 = 0.5 V against the ibn voltage, which is about where
* ota2's cmfb input balances its tail, so x2 settles near 0.5 V common mode.
* The virtual grounds settle where no common-mode charge moves, VREFP less the weighted sampled
* common mode, 0.23 V for x1 at 0.5 V, which suits the PMOS input pair.
* 48 fF sense capacitors, 5.6 um square
XCCMP x2p cms cap_cmim w=5.6u l=5.6u
XCCMN x2n cms cap_cmim w=5.6u l=5.6u
* 12 fF on VREFP and 6 fF on VREFN per side, 3/8 of the sense capacitor
XCSPP tpp bcp cap_cmim w=2.78u l=2.78u
XCSNP tnp bcp cap_cmim w=1.95u l=1.95u
XCSPN tpn bcn cap_cmim w=2.78u l=2.78u
XCSNN tnn bcn cap_cmim w=1.95u l=1.95u
* Minimum-width switches, because their channel charge over the 18 fF sets the common-mode error
* (0.5 um wide ones moved x2 down by 30 mV at tt).
XM1PP tpp ph1b vrefp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2NP tpp ph2 x2p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2PP tpp ph2b x2p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3NP tnp ph1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4NP tnp ph2 x2p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4PP tnp ph2b x2p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM5NP bcp ph1 ibn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6NP bcp ph2 cms vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1PN tpn ph1b vrefp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2NN tpn ph2 x2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2PN tpn ph2b x2n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3NN tnn ph1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4NN tnn ph2 x2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4PN tnn ph2b x2n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM5NN bcn ph1 ibn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6NN bcn ph2 cms vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* virtual grounds
* wire load, removed once drawn
CWVGP vgp vss 20f
* wire load, removed once drawn
CWVGN vgn vss 20f

.ends

.subckt integ2 x1p x1n x2p x2n q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn vdd vss
XNET x1p x1n x2p x2n vgp vgn cms q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn vdd vss integ2_network
XOTA vgp vgn x2p x2n cms ibn vdd vss ota2
.ends
