* two-phase non-overlapping clock generator
.subckt phasegen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss

* clock input
xclkin early clk vdd vss sg13g2_buf_1

* delay chain
* Every phase edge follows one of three taps of a single chain. The early tap ends a phase, the middle
* tap ends its delayed copy, and the late tap starts the other phase, so one chain serves both clock
* edges. At ff, 1.32 V and -40 C the sd3 cell gives 0.26 ns and the sd1 cell 0.09 ns.
xlag1 lag1 early vdd vss sg13g2_dlygate4sd3_1
xlag2 mid lag1 vdd vss sg13g2_dlygate4sd1_1  ; lag 0.35 ns at ff cold
xgap1 gap1 mid vdd vss sg13g2_dlygate4sd3_1
xgap2 late gap1 vdd vss sg13g2_dlygate4sd3_1  ; non-overlap 0.5 ns at ff cold, less one gate

* phase gates
* drive 2, each output is a phase line with its switch gates
xgate1 ph1b early late vdd vss sg13g2_nand2_2
xgate1d ph1db mid late vdd vss sg13g2_nand2_2
xgate2 ph2 early late vdd vss sg13g2_nor2_2
xgate2d ph2d mid late vdd vss sg13g2_nor2_2

* complements
xph1 ph1 ph1b vdd vss sg13g2_inv_2
xph1d ph1d ph1db vdd vss sg13g2_inv_2
xph2b ph2b ph2 vdd vss sg13g2_inv_2
xph2db ph2db ph2d vdd vss sg13g2_inv_2
.ends phasegen
