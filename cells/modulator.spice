* drystone-baseband modulator top level
.include inshort.spice
.include integ1.spice
.include dac.spice
.include integ2.spice
.include quantizer.spice
.include phasegen.spice
.include bias.spice

.subckt modulator inp inn vrefp vrefn ibias clk g0 g1 g2 t0 t1 t2 short dout vdd vss

* input short for test mode
xshort inp inn short vdd vss inshort

* first integrator and its DAC
xinteg1 inp inn dacp dacn x1p x1n g0 g1 g2 t0 t1 t2 ibn1 vdd vss integ1
xdac d db dacp dacn vrefp vrefn vdd vss dac

* second integrator
xinteg2 x1p x1n x2p x2n q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vrefp vrefn ibn2 vdd vss integ2

* quantizer and clock phases
xquant x2p x2n ph1 ph2 q qb d db dout vdd vss quantizer
xphase clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss phasegen

* bias
xbias ibias ibn1 ibn2 vdd vss bias

* wire loads, removed once drawn
cw_dacp dacp vss 10f
cw_dacn dacn vss 10f
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 10f
cw_x2n x2n vss 10f
cw_q q vss 10f
cw_qb qb vss 10f
cw_d d vss 10f
cw_db db vss 10f
cw_ibn1 ibn1 vss 10f
cw_ibn2 ibn2 vss 10f
cw_clk clk vss 20f
cw_ph1 ph1 vss 20f
cw_ph1b ph1b vss 20f
cw_ph1d ph1d vss 20f
cw_ph1db ph1db vss 20f
cw_ph2 ph2 vss 20f
cw_ph2b ph2b vss 20f
cw_ph2d ph2d vss 20f
cw_ph2db ph2db vss 20f
.ends modulator
