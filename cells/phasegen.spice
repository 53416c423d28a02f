* two-phase non-overlapping clock generator
.subckt phasegen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd vss

* clock input
xclkin clkbuf clk vdd vss sg13g2_buf_1

* clock delay line
* 5 cells keep ph1d and ph2d at least 1 ns behind ph1 and ph2 at ff and -40 C
xdla1 dla1 clkbuf vdd vss sg13g2_dlygate4sd3_1
xdla2 dla2 dla1 vdd vss sg13g2_dlygate4sd3_1
xdla3 dla3 dla2 vdd vss sg13g2_dlygate4sd3_1
xdla4 dla4 dla3 vdd vss sg13g2_dlygate4sd3_1
xdla5 clk1 dla4 vdd vss sg13g2_dlygate4sd3_1
* 10 more cells keep ph2 off until 2 ns after ph1d falls at ff and -40 C, and the same for ph1
xdlb1 dlb1 clk1 vdd vss sg13g2_dlygate4sd3_1
xdlb2 dlb2 dlb1 vdd vss sg13g2_dlygate4sd3_1
xdlb3 dlb3 dlb2 vdd vss sg13g2_dlygate4sd3_1
xdlb4 dlb4 dlb3 vdd vss sg13g2_dlygate4sd3_1
xdlb5 dlb5 dlb4 vdd vss sg13g2_dlygate4sd3_1
xdlb6 dlb6 dlb5 vdd vss sg13g2_dlygate4sd3_1
xdlb7 dlb7 dlb6 vdd vss sg13g2_dlygate4sd3_1
xdlb8 dlb8 dlb7 vdd vss sg13g2_dlygate4sd3_1
xdlb9 dlb9 dlb8 vdd vss sg13g2_dlygate4sd3_1
xdlb10 clk2 dlb9 vdd vss sg13g2_dlygate4sd3_1

* phase gates
xgate1 ph1n clkbuf clk2 vdd vss sg13g2_nand2_1
xgate1d ph1dn clk1 clk2 vdd vss sg13g2_nand2_1
xgate2 ph2p clkbuf clk2 vdd vss sg13g2_nor2_1
xgate2d ph2dp clk1 clk2 vdd vss sg13g2_nor2_1

* phase drivers
xph1 ph1 ph1n vdd vss sg13g2_inv_2
xph1b ph1b ph1n vdd vss sg13g2_buf_2
xph1d ph1d ph1dn vdd vss sg13g2_inv_2
xph1db ph1db ph1dn vdd vss sg13g2_buf_2
xph2 ph2 ph2p vdd vss sg13g2_buf_2
xph2b ph2b ph2p vdd vss sg13g2_inv_2
xph2d ph2d ph2dp vdd vss sg13g2_buf_2
xph2db ph2db ph2dp vdd vss sg13g2_inv_2

* retiming phase
* An RC delay sets phr because kit delay cells give only 0.34 ns each at tt, and the 30 of them that
* T/16 takes cost 7 uA and most of the modulator's simulation time.
xrin rdrive ph1n vdd vss sg13g2_inv_1
XRdly rdrive rslow vss rppd w=0.5e-6 l=200e-6 b=0 m=1
XCdly rslow vss cap_cmim w=8.2u l=8.2u
xrth rsharp rslow vdd vss sg13g2_dlygate4sd3_1
xphr phr rsharp vdd vss sg13g2_buf_2
.ends phasegen
