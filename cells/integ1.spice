* integ1, first integrator: ota1, gain bank and tuning banks
.include ota1.spice
.include rbank.spice
.include cbank.spice

.subckt integ1 inp inn dacp dacn x1p x1n g0 g1 g2 t0 t1 t2 ibn vdd vss
Xamp vgp vgn x1p x1n ibn vdd vss ota1
Xres inp inn dacp dacn vgp vgn g0 g1 g2 vdd vss rbank
Xcapp vgp x1n t0 t1 t2 vdd vss cbank
Xcapn vgn x1p t0 t1 t2 vdd vss cbank
.ends integ1
