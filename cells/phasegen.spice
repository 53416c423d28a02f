* two-phase non-overlapping clock generator
.subckt phasegen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd vss

* clock input
xclkin clkn clk vdd vss sg13g2_inv_1
xearly early clkn vdd vss sg13g2_inv_1

* delay ladder
* Two rppd and cap_cmim sections replace the chain of kit delay cells, so only the two inverters that
* sense the ladder switch between the clock edge and the phase edges.
XRlag clkn lagslow vss rppd w=0.5e-6 l=64e-6 b=0 m=1  ; 33 kOhm, sets the ph1d lag, 1.9 ns at tt
XClag lagslow vss cap_cmim w=5u l=5u  ; 38 fF, small to keep the ladder's current low
XRgap lagslow gapslow vss rppd w=0.5e-6 l=100e-6 b=0 m=1  ; 51 kOhm, sets the non-overlap, 3.1 ns at ff hot or cold
XCgap gapslow vss cap_cmim w=6u l=6u  ; 54 fF, small to keep the ladder's current low
xmid mid lagslow vdd vss sg13g2_inv_1
xlate late gapslow vdd vss sg13g2_inv_1

* phase gates
xgate1 ph1n early late vdd vss sg13g2_nand2_1
xgate1d ph1dn mid late vdd vss sg13g2_nand2_1
xgate2 ph2p early late vdd vss sg13g2_nor2_1
xgate2d ph2dp mid late vdd vss sg13g2_nor2_1

* phase drivers
* Each complement is driven from its own phase instead of through a buffer, which saves a switching node.
xph1 ph1 ph1n vdd vss sg13g2_inv_2  ; drive 2 for the switch gates and wiring on each phase
xph1b ph1b ph1 vdd vss sg13g2_inv_2
xph1d ph1d ph1dn vdd vss sg13g2_inv_2
xph1db ph1db ph1d vdd vss sg13g2_inv_2
xph2b ph2b ph2p vdd vss sg13g2_inv_2
xph2 ph2 ph2b vdd vss sg13g2_inv_2
xph2db ph2db ph2dp vdd vss sg13g2_inv_2
xph2d ph2d ph2db vdd vss sg13g2_inv_2

* retiming phase
XRdly ph1b rslow vss rppd w=0.5e-6 l=210e-6 b=0 m=1  ; 108 kOhm, puts phr near T/16 after ph1
XCdly rslow vss cap_cmim w=8.2u l=8.2u  ; 100 fF, less area than a longer rppd
* A narrow hand-drawn inverter senses rslow, because a kit cell draws crowbar current for several ns
* on this ramp. Two kit inverters after it give phr a sharp edge.
XMsn rsense rslow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; narrow for little crowbar current
XMsp rsense rslow vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u  ; 1.5 times the NMOS for a mid-supply threshold
xsharp rsharp rsense vdd vss sg13g2_inv_1
xphr phr rsharp vdd vss sg13g2_inv_2  ; drive 2 for the flip-flop clock and its wiring
.ends phasegen
