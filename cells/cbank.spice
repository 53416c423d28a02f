* cbank, integrating capacitor with its binary tuning bank

.subckt cbank top bot t0 t1 t2 vdd vss

* fixed 7/11 of C1
XCF1 top bot cap_cmim w=12.52u l=12.52u  ; C1/11 = 237 fF unit
XCF2 top bot cap_cmim w=12.52u l=12.52u
XCF3 top bot cap_cmim w=12.52u l=12.52u
XCF4 top bot cap_cmim w=12.52u l=12.52u
XCF5 top bot cap_cmim w=12.52u l=12.52u
XCF6 top bot cap_cmim w=12.52u l=12.52u
XCF7 top bot cap_cmim w=12.52u l=12.52u

* Switches sit on the top side, which is the virtual ground, so they see no swing and a low on-resistance.
* An open switch leaves its unit hanging from the output through the small drain capacitance, held at vdd by a
* weak PMOS keeper so that the operating point does not see a floating node.

* t0, 1 unit
XMT0a top t0 u0a vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u  ; 3.3 kOhm at ss_cold, with the unit a zero near 200 MHz, far above the loop
XMK0a u0a t0 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; weak keeper, gives the open unit a DC level for the operating point
XCT0a u0a bot cap_cmim w=12.52u l=12.52u

* t1, 2 units
XMT1a top t1 u1a vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMK1a u1a t1 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCT1a u1a bot cap_cmim w=12.52u l=12.52u
XMT1b top t1 u1b vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMK1b u1b t1 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCT1b u1b bot cap_cmim w=12.52u l=12.52u

* t2, 4 units
XMT2a top t2 u2a vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMK2a u2a t2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCT2a u2a bot cap_cmim w=12.52u l=12.52u
XMT2b top t2 u2b vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMK2b u2b t2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCT2b u2b bot cap_cmim w=12.52u l=12.52u
XMT2c top t2 u2c vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMK2c u2c t2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCT2c u2c bot cap_cmim w=12.52u l=12.52u
XMT2d top t2 u2d vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMK2d u2d t2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCT2d u2d bot cap_cmim w=12.52u l=12.52u
.ends cbank
