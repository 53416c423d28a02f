* single-bit quantizer with retiming
.subckt quantizer inp inn clk ret q qb d db dout vdd vss

* clock inverter
* drives the tail and four reset gates
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half the PMOS, the reset edge is not critical
XMCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* StrongARM latch, PMOS input
* input wells on the tail
* tail switch, half the input width so it never limits the pair
XMT tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, 4u by 0.2u for an offset sigma near 4 mV
XM1 a1 inp tail tail sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair
XM2 a2 inn tail tail sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled PMOS, 1u sets the regeneration with small node capacitance
XM3 outp outn a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled PMOS
XM4 outn outp a2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled NMOS, 1u to match the PMOS pull-up
XM5 outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled NMOS
XM6 outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset while clk is low
* minimum reset switches, the reset has half a period
XMR1 a1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* minimum reset switch
XMR2 a2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* minimum reset switch
XMR3 outp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* minimum reset switch
XMR4 outn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output inverters
* A weak NMOS puts the threshold high, so the common-mode rise before the outputs split sets nothing.
* strong pull-up for a high threshold
XMIP1 setb outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-down for a high threshold
XMIN1 setb outn vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* same as the set side, so both outputs see one load
XMIP2 resetb outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as the set side
XMIN2 resetb outp vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* NAND SR latch
* minimum devices, the latch drives only two buffers, the flip-flop and its partner
XMLP1 latq setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum device
XMLP2 latq latqb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pair, minimum too, the latch has most of ph1 to settle
XMLN1 latq setb ls vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pair
XMLN2 ls latqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror of the set side
XMLP3 latqb resetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror of the set side
XMLP4 latqb latq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror of the set side
XMLN3 latqb resetb lr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror of the set side
XMLN4 lr latq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference select for Cd2
* buf_1, each drives two switch gates of integ2 (about 5 fF) and its wire
xbufq q latq vdd vss sg13g2_buf_1
xbufqb qb latqb vdd vss sg13g2_buf_1

* retiming at the rise of ph2
xretime qr qrn ret latq vdd vdd vss sg13g2_dfrbp_1

* output buffers
* buf_2 for the DAC driver gates (72 um of gate, near 100 fF) and the wire
xbufd d qr vdd vss sg13g2_buf_2
xbufdb db qrn vdd vss sg13g2_buf_2
* buf_1 for one gate and the output wire
xbufout dout qr vdd vss sg13g2_buf_1
.ends
